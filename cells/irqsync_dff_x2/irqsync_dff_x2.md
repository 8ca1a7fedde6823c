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

- Subckt `irqsync_dff_x2 CLK D Q VDD VSS`: 26 transistors (13 NMOS, 13 PMOS), total W 5.66 um NMOS / 8.49 um PMOS.
- Median Wp/Wn of the complementary pairs: 1.5.
- CDL header: Sizing unit NMOS 0.25u / PMOS 0.375u: PMOS/NMOS ratio 1.5 in every stage.
- CDL header: Schematic bench at typ (50 ps slew, 5 fF): clk->Q rise 195.7 ps, fall 189.2 ps (fall 3 % faster).

## Size

10.560 x 3.780 um = 39.917 um2 (22 sites of CoreSite 0.48 um), from `irqsync_dff_x2.lef`.

## Timing and power at typ (mos_tt, 1.20 V, 25 C)

From `irqsync_dff_x2__typ_1p20V_25C.lib` (time 1ns, capacitance 1 pf, leakage 1pW).

| pin | direction | capacitance | function |
|---|---|---|---|
| CLK | input | 0.00213871 | - |
| D | input | 0.00567875 | - |
| Q | output | - | IQ1 |

Leakage (cell_leakage_power): 307.266.

| arc | type | table | at index_1 | over index_2 (1-D: index_1) | values |
|---|---|---|---|---|---|
|  -> CLK | internal_power | rise_power | - | - | 0.00717722 |
|  -> CLK | internal_power | fall_power | - | - | 0.00998298 |
| CLK -> D | setup_rising | rise_constraint | 0.05 | 0.05, 0.3 | 0.0046875, -0.0804687 |
| CLK -> D | setup_rising | fall_constraint | 0.05 | 0.05, 0.3 | 0.034375, -0.0203125 |
| CLK -> D | hold_rising | rise_constraint | 0.05 | 0.05, 0.3 | -0.0179687, 0.0367188 |
| CLK -> D | hold_rising | fall_constraint | 0.05 | 0.05, 0.3 | 0.0476563, 0.125781 |
| CLK -> Q | rising_edge | cell_rise | 0.02 | 0.001, 0.005, 0.02 | 0.19122, 0.2088, 0.25276 |
| CLK -> Q | rising_edge | rise_transition | 0.02 | 0.001, 0.005, 0.02 | 0.0346, 0.0474, 0.08846 |
| CLK -> Q | rising_edge | cell_fall | 0.02 | 0.001, 0.005, 0.02 | 0.17156, 0.1907, 0.23665 |
| CLK -> Q | rising_edge | fall_transition | 0.02 | 0.001, 0.005, 0.02 | 0.03771, 0.05141, 0.08723 |
| CLK -> Q | internal_power | rise_power | 0.02 | 0.001, 0.005, 0.02 | 0.020576, 0.020601, 0.0207436 |
| CLK -> Q | internal_power | fall_power | 0.02 | 0.001, 0.005, 0.02 | 0.0195224, 0.0195792, 0.0198756 |

## Metastability (tau, MTBF)

Tau was not run on this cell. Its stages are the irqsync_dff_x1 stage (plus, in a synchroniser, one reset/set NMOS on a master node, which adds capacitance there); that flop's tau: 85.2 ps (`build/char/irqsync_dff_x1__slow.json`), 45.0 ps (`build/char/irqsync_dff_x1__typ.json`); see `irqsync_dff_x1.md`.

From `reports/performance.md`:

| cell | area (um²) | clk→Q rise / fall (ps) | setup rise / fall (ps) | hold rise / fall (ps) | async (ps) | energy static / toggling (fJ) | leakage (pW) |
|---|---|---|---|---|---|---|---|
| irqsync_dff_x2 | 39.92 | 222.9 / 204.6 | 5.5 / 33.6 | -18.0 / 47.7 | –: – / – / – | 17.16 / 43.75 | 307 |

| cell | constraints from | own setup rise / fall (ps) | x1's (in the Liberty) (ps) |
|---|---|---|---|
| irqsync_dff_x2 | irqsync_dff_x1 | 5.5 / 33.6 | 4.7 / 34.4 |

| cell | area (um²) | clk→Q rise / fall (ps) | setup rise / fall (ps) | hold rise / fall (ps) | async (ps) | energy static / toggling (fJ) | leakage (pW) |
|---|---|---|---|---|---|---|---|
| irqsync_dff_x2 | 39.92 | 348.2 / 315.1 | -3.1 / 49.2 | -21.9 / 74.2 | –: – / – / – | 13.64 / 34.55 | 1814 |

| cell | constraints from | own setup rise / fall (ps) | x1's (in the Liberty) (ps) |
|---|---|---|---|
| irqsync_dff_x2 | irqsync_dff_x1 | -3.1 / 49.2 | -3.9 / 50.0 |

| cell | area (um²) | clk→Q rise / fall (ps) | setup rise / fall (ps) | hold rise / fall (ps) | async (ps) | energy static / toggling (fJ) | leakage (pW) |
|---|---|---|---|---|---|---|---|
| irqsync_dff_x2 | 39.92 | 153.5 / 139.7 | 5.5 / 25.8 | -15.6 / 31.3 | –: – / – / – | 21.32 / 55.85 | 517 |

| cell | constraints from | own setup rise / fall (ps) | x1's (in the Liberty) (ps) |
|---|---|---|---|
| irqsync_dff_x2 | irqsync_dff_x1 | 5.5 / 25.8 | 4.7 / 26.6 |
