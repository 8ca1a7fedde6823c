# irqsync_dff_x2

**Function.** rising-edge D flip-flop, no reset (double drive). Q <= D at posedge CLK.

## Pins

| pin | LEF direction | LEF use | Verilog | Metal1 pin shape (um) |
|---|---|---|---|---|
| Q | OUTPUT | SIGNAL | output | (0.310, 1.160) - (0.980, 2.790) |
| CLK | INPUT | SIGNAL | input | (8.520, 1.535) - (9.020, 1.825) |
| D | INPUT | SIGNAL | input | (4.950, 1.160) - (5.790, 2.790) |
| VDD | INOUT | POWER | not in model (supply) | (0.000, 2.080) - (10.560, 4.000) |
| VSS | INOUT | GROUND | not in model (supply) | (0.000, -0.220) - (10.560, 1.420) |

## Schematic

- Subckt `irqsync_dff_x2 CLK D Q VDD VSS`: 26 transistors (13 NMOS, 13 PMOS), total W 6.04 um NMOS / 8.58 um PMOS.
- Median Wp/Wn of the complementary pairs: 1.5.
- CDL header: Pair, write TGs, data inverter 2x unit (0.5u / 0.75u), PMOS/NMOS ratio 1.5; slave input TG and sb->f inverter 0.36u / 0.54u.
- CDL header: Sized for toggle rate (reports/flop_sizing.md): the loop CLK -> cn -> cp -> slave TG -> s -> Q -> D -> master write is shortened by a strong clock input inverter (0.72u / 0.75u, ratio 1.04: a wider PMOS would need a second finger), the cp inverter at 0.5u / 0.75u and a light s: slave inverter s->sb 0.30u / 0.33u (ratio 1.1), feedback TG 0.30u / 0.42u (ratio 1.4).
- CDL header: Extracted (Magic RC) at typ: max toggle 1.31x, tau 0.54x of sg13g2_dfrbp_1, irqsync_dff_x1's figures (1.07x / 0.54x with the clock buffer and slave at 0.36u / 0.54u); its own clk->Q (50 ps slew, 5 fF) rise 184.3 ps, fall 176.0 ps.

## Size

10.560 x 3.780 um = 39.917 um2 (22 sites of CoreSite 0.48 um), from `irqsync_dff_x2.lef`.

## Timing and power at typ (mos_tt, 1.20 V, 25 C)

From `irqsync_dff_x2__typ_1p20V_25C.lib` (time 1ns, capacitance 1 pf, leakage 1pW).

| pin | direction | capacitance | max_transition (in) / max_capacitance (out) | function |
|---|---|---|---|---|
| CLK | input | 0.00350083 | 0.4 | - |
| D | input | 0.0424038 | 0.232334 | - |
| Q | output | - | 0.1 | IQ1 |

Leakage (cell_leakage_power): 355.609.

Minimum clock period (minimum_period): 0.238281.

| arc | type | table | at index_1 | over index_2 (1-D: index_1) | values |
|---|---|---|---|---|---|
| CLK -> CLK | min_pulse_width | rise_constraint | - | 0.05, 0.3 | 0.0930176, 0.5 |
| CLK -> CLK | min_pulse_width | fall_constraint | - | 0.05, 0.3 | 0.12207, 0.5 |
|  -> CLK | internal_power when !((D)^(IQ1)) | rise_power | - | 0.02, 0.1, 0.4 | 0.0078245, 0.00739496, 0.00784148 |
|  -> CLK | internal_power when !((D)^(IQ1)) | fall_power | - | 0.02, 0.1, 0.4 | 0.0119796, 0.0118218, 0.0123085 |
|  -> CLK | internal_power when !(!((D)^(IQ1))) | rise_power | - | - | 0 |
|  -> CLK | internal_power when !(!((D)^(IQ1))) | fall_power | - | 0.02, 0.1, 0.4 | 0.0232586, 0.0231666, 0.0251293 |
| CLK -> D | setup_rising | rise_constraint | 0.05 | 0.05, 0.3 | 0.025, -0.0375 |
| CLK -> D | setup_rising | fall_constraint | 0.05 | 0.05, 0.3 | 0.046875, 0.009375 |
| CLK -> D | hold_rising | rise_constraint | 0.05 | 0.05, 0.3 | 0.028125, 0.0859375 |
| CLK -> D | hold_rising | fall_constraint | 0.05 | 0.05, 0.3 | -0.025, 0.0078125 |
|  -> D | internal_power when !CLK | rise_power | - | 0.02, 0.1, 0.4 | 0.000462183, 0.00132413, 0.00747556 |
|  -> D | internal_power when !CLK | fall_power | - | 0.02, 0.1, 0.4 | 0.0210055, 0.028774, 0.0568697 |
|  -> D | internal_power when CLK | rise_power | - | 0.02, 0.1, 0.4 | -0.00145554, -0.0014822, -0.000965437 |
|  -> D | internal_power when CLK | fall_power | - | 0.02, 0.1, 0.4 | 0.00451933, 0.00493271, 0.0054737 |
| CLK -> Q | rising_edge | cell_rise | 0.02 | 0.001, 0.005, 0.02, 0.1 | 0.154093, 0.170503, 0.212293, 0.383413 |
| CLK -> Q | rising_edge | rise_transition | 0.02 | 0.001, 0.005, 0.02, 0.1 | 0.03064, 0.04314, 0.08597, 0.31423 |
| CLK -> Q | rising_edge | cell_fall | 0.02 | 0.001, 0.005, 0.02, 0.1 | 0.144823, 0.163083, 0.206073, 0.356633 |
| CLK -> Q | rising_edge | fall_transition | 0.02 | 0.001, 0.005, 0.02, 0.1 | 0.03557, 0.04821, 0.08451, 0.25493 |
| CLK -> Q | internal_power | rise_power | 0.02 | 0.001, 0.005, 0.02, 0.1 | 0.0198186, 0.0198737, 0.0200824, 0.0204192 |
| CLK -> Q | internal_power | fall_power | 0.02 | 0.001, 0.005, 0.02, 0.1 | 0.0194761, 0.0195503, 0.0198821, 0.0201983 |

## Metastability (tau, MTBF)

Tau was not run on this cell. Its stages are the irqsync_dff_x1 stage (plus, in a synchroniser, one reset/set NMOS on a master node, which adds capacitance there); that flop's tau: 22.4 ps (`build/char/irqsync_dff_x1__fast.json`), 85.0 ps (`build/char/irqsync_dff_x1__slow.json`), 44.5 ps (`build/char/irqsync_dff_x1__typ.json`); see `irqsync_dff_x1.md`.

From `reports/performance.md`:

| cell | area (um²) | clk→Q rise / fall (ps) | setup rise / fall (ps) | hold rise / fall (ps) | async (ps) | energy static / toggling (fJ) | leakage (pW) |
|---|---|---|---|---|---|---|---|
| irqsync_dff_x2 | 39.92 | 183.7 / 176.0 | 25.8 / 44.5 | 28.1 / -25.0 | –: – / – / – | 19.48 / 44.35 | 356 |

| cell | constraints from | own setup rise / fall (ps) | x1's (in the Liberty) (ps) |
|---|---|---|---|
| irqsync_dff_x2 | irqsync_dff_x1 | 25.8 / 44.5 | 25.0 / 46.9 |

| cell | area (um²) | clk→Q rise / fall (ps) | setup rise / fall (ps) | hold rise / fall (ps) | async (ps) | energy static / toggling (fJ) | leakage (pW) |
|---|---|---|---|---|---|---|---|
| irqsync_dff_x2 | 39.92 | 283.5 / 267.6 | 35.9 / 66.4 | 43.8 / -31.3 | –: – / – / – | 15.58 / 35.08 | 2048 |

| cell | constraints from | own setup rise / fall (ps) | x1's (in the Liberty) (ps) |
|---|---|---|---|
| irqsync_dff_x2 | irqsync_dff_x1 | 35.9 / 66.4 | 34.4 / 68.8 |

| cell | area (um²) | clk→Q rise / fall (ps) | setup rise / fall (ps) | hold rise / fall (ps) | async (ps) | energy static / toggling (fJ) | leakage (pW) |
|---|---|---|---|---|---|---|---|
| irqsync_dff_x2 | 39.92 | 127.2 / 120.2 | 20.3 / 34.4 | 18.8 / -21.9 | –: – / – / – | 23.75 / 55.97 | 596 |

| cell | constraints from | own setup rise / fall (ps) | x1's (in the Liberty) (ps) |
|---|---|---|---|
| irqsync_dff_x2 | irqsync_dff_x1 | 20.3 / 34.4 | 20.3 / 35.9 |
