# irqsync_sync3r_x1

**Function.** 3-stage synchroniser, asynchronous active-low reset. RESET_B=0 clears every stage (Q=0) without a clock; else Q = D delayed by 3 rising CLK edges.

## Pins

| pin | LEF direction | LEF use | Verilog | Metal1 pin shape (um) |
|---|---|---|---|---|
| Q | OUTPUT | SIGNAL | output | (0.135, 1.160) - (0.345, 2.790) |
| CLK | INPUT | SIGNAL | input | (25.570, 1.535) - (26.070, 1.825) |
| D | INPUT | SIGNAL | input | (20.670, 1.160) - (21.510, 2.790) |
| RESET_B | INPUT | SIGNAL | input | (24.375, 1.535) - (25.050, 1.825) |
| VDD | INOUT | POWER | not in model (supply) | (0.000, 2.080) - (28.320, 4.000) |
| VSS | INOUT | GROUND | not in model (supply) | (0.000, -0.220) - (28.320, 1.420) |

## Schematic

- Subckt `irqsync_sync3r_x1 CLK D RESET_B Q VDD VSS`: 71 transistors (37 NMOS, 34 PMOS), total W 16.68 um NMOS / 23.22 um PMOS.
- Median Wp/Wn of the complementary pairs: 1.5.
- CDL header: Sizing unit NMOS 0.25u / PMOS 0.375u: PMOS/NMOS ratio 1.5 in every inverter and TG but the cp driver (2.4).
- CDL header: Pair, write TGs, data and output inverters 2x unit (0.5u / 0.75u); slave 0.36u / 0.54u; NOR2 0.5u NMOS, 0.75u series PMOS (1.5 per device, 0.75 as a series pair); cp inverter 0.5u / 1.2u (its rise opens the slave TGs' NMOS: Q rise); rst inverter 0.36u / 0.54u; rst pull-downs 0.5u.
- CDL header: Schematic bench at typ (50 ps 20-80 % clock slew, 5 fF on Q), Q after the last edge: clk->Q rise 237.0 ps, fall 210.5 ps (fall 11 % faster).

## Size

28.320 x 3.780 um = 107.050 um2 (59 sites of CoreSite 0.48 um), from `irqsync_sync3r_x1.lef`.

## Timing and power at typ (mos_tt, 1.20 V, 25 C)

From `irqsync_sync3r_x1__typ_1p20V_25C.lib` (time 1ns, capacitance 1 pf, leakage 1pW).

| pin | direction | capacitance | function |
|---|---|---|---|
| CLK | input | 0.00293539 | - |
| D | input | 0.0429783 | - |
| RESET_B | input | 0.0022765 | - |
| Q | output | - | IQ3 |

Leakage (cell_leakage_power): 917.246.

| arc | type | table | at index_1 | over index_2 (1-D: index_1) | values |
|---|---|---|---|---|---|
|  -> CLK | internal_power when !RESET_B|(!((IQ2)^(IQ3))) | rise_power | - | 0.02, 0.1, 0.4 | 0.0209191, 0.0208672, 0.0208745 |
|  -> CLK | internal_power when !RESET_B|(!((IQ2)^(IQ3))) | fall_power | - | 0.02, 0.1, 0.4 | 0.0254763, 0.025435, 0.02542 |
|  -> CLK | internal_power when !(!RESET_B|(!((IQ2)^(IQ3)))) | rise_power | - | - | 0 |
|  -> CLK | internal_power when !(!RESET_B|(!((IQ2)^(IQ3)))) | fall_power | - | 0.02, 0.1, 0.4 | 0.0254763, 0.025435, 0.02542 |
| CLK -> D | setup_rising | rise_constraint | 0.05 | 0.05 | -0.025 |
| CLK -> D | setup_rising | fall_constraint | 0.05 | 0.05 | 0.0109375 |
| CLK -> D | hold_rising | rise_constraint | 0.05 | 0.05 | 0.0390625 |
| CLK -> D | hold_rising | fall_constraint | 0.05 | 0.05 | -0.0046875 |
| CLK -> RESET_B | recovery_rising | rise_constraint | 0.05 | 0.05 | 0.40166 |
| CLK -> RESET_B | removal_rising | rise_constraint | 0.05 | 0.05 | -0.401465 |
| CLK -> Q | rising_edge | cell_rise | 0.02 | 0.001, 0.005, 0.02 | 0.236867, 0.263267, 0.333167 |
| CLK -> Q | rising_edge | rise_transition | 0.02 | 0.001, 0.005, 0.02 | 0.034, 0.0565, 0.1375 |
| CLK -> Q | rising_edge | cell_fall | 0.02 | 0.001, 0.005, 0.02 | 0.191567, 0.217867, 0.282867 |
| CLK -> Q | rising_edge | fall_transition | 0.02 | 0.001, 0.005, 0.02 | 0.0325, 0.0534, 0.1172 |
| RESET_B -> Q | clear | cell_fall | 0.02 | 0.001, 0.005, 0.02 | 0.47327, 0.50146, 0.56797 |
| RESET_B -> Q | clear | fall_transition | 0.02 | 0.001, 0.005, 0.02 | 0.03678, 0.05743, 0.11922 |
| CLK -> Q | internal_power | rise_power | 0.02 | 0.001, 0.005, 0.02 | 0.0316721, 0.0317191, 0.0318346 |
| CLK -> Q | internal_power | fall_power | 0.02 | 0.001, 0.005, 0.02 | 0.0304427, 0.0305714, 0.0307529 |
| RESET_B -> Q | internal_power | fall_power | 0.02 | 0.001, 0.005, 0.02 | 0.209578, 0.209618, 0.209776 |

## Metastability (tau, MTBF)

Tau was not run on this cell. Its stages are the irqsync_dff_x1 stage (plus, in a synchroniser, one reset/set NMOS on a master node, which adds capacitance there); that flop's tau: 22.4 ps (`build/char/irqsync_dff_x1__fast.json`), 85.0 ps (`build/char/irqsync_dff_x1__slow.json`), 44.5 ps (`build/char/irqsync_dff_x1__typ.json`); see `irqsync_dff_x1.md`.

From `reports/performance.md`:

| cell | area (um²) | clk→Q rise / fall (ps) | setup rise / fall (ps) | hold rise / fall (ps) | async (ps) | energy static / toggling (fJ) | leakage (pW) |
|---|---|---|---|---|---|---|---|
| irqsync_sync3r_x1 | 107.05 | 277.5 / 232.1 | -25.0 / 10.9 | 39.1 / -4.7 | RESET_B: 473.3 / 401.7 / -401.5 | 47.55 / 162.96 | 917 |

| cell | constraints from | own setup rise / fall (ps) | x1's (in the Liberty) (ps) |
|---|---|---|---|
| irqsync_sync3r_x2 | irqsync_sync3r_x1 | -25.0 / 10.9 | -25.0 / 10.9 |

| cell | area (um²) | clk→Q rise / fall (ps) | setup rise / fall (ps) | hold rise / fall (ps) | async (ps) | energy static / toggling (fJ) | leakage (pW) |
|---|---|---|---|---|---|---|---|
| irqsync_sync3r_x1 | 107.05 | 434.5 / 361.3 | -46.9 / 17.2 | 68.8 / -6.2 | RESET_B: 790.8 / 630.2 / -628.9 | 36.52 / 118.48 | 5127 |

| cell | constraints from | own setup rise / fall (ps) | x1's (in the Liberty) (ps) |
|---|---|---|---|
| irqsync_sync3r_x2 | irqsync_sync3r_x1 | -46.9 / 16.4 | -46.9 / 17.2 |

| cell | area (um²) | clk→Q rise / fall (ps) | setup rise / fall (ps) | hold rise / fall (ps) | async (ps) | energy static / toggling (fJ) | leakage (pW) |
|---|---|---|---|---|---|---|---|
| irqsync_sync3r_x1 | 107.05 | 190.7 / 159.7 | -15.6 / 9.4 | 25.0 / -3.1 | RESET_B: 314.3 / 268.4 / -267.0 | 67.38 / 223.49 | 1645 |

| cell | constraints from | own setup rise / fall (ps) | x1's (in the Liberty) (ps) |
|---|---|---|---|
| irqsync_sync3r_x2 | irqsync_sync3r_x1 | -15.6 / 8.6 | -15.6 / 9.4 |
