# irqsync_sync2s_x1

**Function.** 2-stage synchroniser, asynchronous active-low set. SET_B=0 presets every stage (Q=1) without a clock; else Q = D delayed by 2 rising CLK edges.

## Pins

| pin | LEF direction | LEF use | Verilog | Metal1 pin shape (um) |
|---|---|---|---|---|
| Q | OUTPUT | SIGNAL | output | (0.135, 1.160) - (0.385, 2.790) |
| CLK | INPUT | SIGNAL | input | (18.145, 1.535) - (18.645, 1.825) |
| D | INPUT | SIGNAL | input | (12.890, 1.160) - (13.730, 2.790) |
| SET_B | INPUT | SIGNAL | input | (17.125, 1.535) - (17.625, 1.825) |
| VDD | INOUT | POWER | not in model (supply) | (0.000, 2.080) - (21.120, 4.000) |
| VSS | INOUT | GROUND | not in model (supply) | (0.000, -0.220) - (21.120, 1.420) |

## Schematic

- Subckt `irqsync_sync2s_x1 CLK D SET_B Q VDD VSS`: 50 transistors (26 NMOS, 24 PMOS), total W 11.74 um NMOS / 16.56 um PMOS.
- Median Wp/Wn of the complementary pairs: 1.5.
- CDL header: Sizing unit NMOS 0.25u / PMOS 0.375u: PMOS/NMOS ratio 1.5 in every inverter and TG but the cp driver (2.4).
- CDL header: Pair, write TGs, data and output inverters 2x unit (0.5u / 0.75u); slave 0.36u / 0.54u; NOR2 0.5u NMOS, 0.75u series PMOS (1.5 per device, 0.75 as a series pair); cp inverter 0.5u / 1.2u (its rise opens the slave TGs' NMOS: Q rise); set inverter 0.36u / 0.54u; set pull-downs 0.5u.
- CDL header: Schematic bench at typ (50 ps 20-80 % clock slew, 5 fF on Q), Q after the last edge: clk->Q rise 210.1 ps, fall 196.4 ps (fall 7 % faster).

## Size

21.120 x 3.780 um = 79.834 um2 (44 sites of CoreSite 0.48 um), from `irqsync_sync2s_x1.lef`.

## Timing and power at typ (mos_tt, 1.20 V, 25 C)

From `irqsync_sync2s_x1__typ_1p20V_25C.lib` (time 1ns, capacitance 1 pf, leakage 1pW).

| pin | direction | capacitance | function |
|---|---|---|---|
| CLK | input | 0.00290903 | - |
| D | input | 0.0429544 | - |
| SET_B | input | 0.00229802 | - |
| Q | output | - | IQ2 |

Leakage (cell_leakage_power): 648.394.

| arc | type | table | at index_1 | over index_2 (1-D: index_1) | values |
|---|---|---|---|---|---|
|  -> CLK | internal_power when !SET_B|(!((IQ1)^(IQ2))) | rise_power | - | 0.02, 0.1, 0.4 | 0.0153612, 0.015314, 0.0153884 |
|  -> CLK | internal_power when !SET_B|(!((IQ1)^(IQ2))) | fall_power | - | 0.02, 0.1, 0.4 | 0.0198426, 0.0198208, 0.0198338 |
|  -> CLK | internal_power when !(!SET_B|(!((IQ1)^(IQ2)))) | rise_power | - | - | 0 |
|  -> CLK | internal_power when !(!SET_B|(!((IQ1)^(IQ2)))) | fall_power | - | 0.02, 0.1, 0.4 | 0.0198426, 0.0198208, 0.0198338 |
| CLK -> D | setup_rising | rise_constraint | 0.05 | 0.05 | -0.009375 |
| CLK -> D | setup_rising | fall_constraint | 0.05 | 0.05 | 0.0203125 |
| CLK -> D | hold_rising | rise_constraint | 0.05 | 0.05 | 0.021875 |
| CLK -> D | hold_rising | fall_constraint | 0.05 | 0.05 | -0.0140625 |
| CLK -> SET_B | recovery_rising | rise_constraint | 0.05 | 0.05 | 0.309375 |
| CLK -> SET_B | removal_rising | rise_constraint | 0.05 | 0.05 | -0.306836 |
| CLK -> Q | rising_edge | cell_rise | 0.02 | 0.001, 0.005, 0.02 | 0.20067, 0.22663, 0.29656 |
| CLK -> Q | rising_edge | rise_transition | 0.02 | 0.001, 0.005, 0.02 | 0.03302, 0.05557, 0.13751 |
| CLK -> Q | rising_edge | cell_fall | 0.02 | 0.001, 0.005, 0.02 | 0.17256, 0.1996, 0.26564 |
| CLK -> Q | rising_edge | fall_transition | 0.02 | 0.001, 0.005, 0.02 | 0.03294, 0.05465, 0.11834 |
| SET_B -> Q | preset | cell_rise | 0.02 | 0.001, 0.005, 0.02 | 0.3894, 0.41583, 0.4835 |
| SET_B -> Q | preset | rise_transition | 0.02 | 0.001, 0.005, 0.02 | 0.03964, 0.05751, 0.13554 |
| CLK -> Q | internal_power | rise_power | 0.02 | 0.001, 0.005, 0.02 | 0.0257934, 0.025853, 0.025976 |
| CLK -> Q | internal_power | fall_power | 0.02 | 0.001, 0.005, 0.02 | 0.0249226, 0.0250414, 0.0252155 |
| SET_B -> Q | internal_power | rise_power | 0.02 | 0.001, 0.005, 0.02 | 0.146489, 0.146431, 0.146453 |

## Metastability (tau, MTBF)

Tau was not run on this cell. Its stages are the irqsync_dff_x1 stage (plus, in a synchroniser, one reset/set NMOS on a master node, which adds capacitance there); that flop's tau: 22.4 ps (`build/char/irqsync_dff_x1__fast.json`), 85.0 ps (`build/char/irqsync_dff_x1__slow.json`), 44.5 ps (`build/char/irqsync_dff_x1__typ.json`); see `irqsync_dff_x1.md`.

From `reports/performance.md`:

| cell | area (um²) | clk→Q rise / fall (ps) | setup rise / fall (ps) | hold rise / fall (ps) | async (ps) | energy static / toggling (fJ) | leakage (pW) |
|---|---|---|---|---|---|---|---|
| irqsync_sync2s_x1 | 79.83 | 240.9 / 213.7 | -9.4 / 20.3 | 21.9 / -14.1 | SET_B: 389.4 / 309.4 / -306.8 | 36.49 / 107.34 | 648 |

| cell | constraints from | own setup rise / fall (ps) | x1's (in the Liberty) (ps) |
|---|---|---|---|
| irqsync_sync2s_x2 | irqsync_sync2s_x1 | -9.4 / 19.5 | -9.4 / 20.3 |

| cell | area (um²) | clk→Q rise / fall (ps) | setup rise / fall (ps) | hold rise / fall (ps) | async (ps) | energy static / toggling (fJ) | leakage (pW) |
|---|---|---|---|---|---|---|---|
| irqsync_sync2s_x1 | 79.83 | 375.5 / 331.5 | -23.4 / 28.1 | 43.8 / -18.8 | SET_B: 675.4 / 480.8 / -479.5 | 29.60 / 86.14 | 3783 |

| cell | constraints from | own setup rise / fall (ps) | x1's (in the Liberty) (ps) |
|---|---|---|---|
| irqsync_sync2s_x2 | irqsync_sync2s_x1 | -24.2 / 28.1 | -23.4 / 28.1 |

| cell | area (um²) | clk→Q rise / fall (ps) | setup rise / fall (ps) | hold rise / fall (ps) | async (ps) | energy static / toggling (fJ) | leakage (pW) |
|---|---|---|---|---|---|---|---|
| irqsync_sync2s_x1 | 79.83 | 166.9 / 147.4 | -4.7 / 15.6 | 14.1 / -10.9 | SET_B: 261.7 / 208.3 / -207.2 | 45.60 / 139.53 | 1142 |

| cell | constraints from | own setup rise / fall (ps) | x1's (in the Liberty) (ps) |
|---|---|---|---|
| irqsync_sync2s_x2 | irqsync_sync2s_x1 | -4.7 / 14.8 | -4.7 / 15.6 |
