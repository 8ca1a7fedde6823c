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
| CLK | input | 0.0026514 | - |
| D | input | 0.00450704 | - |
| RESET_B | input | 0.00205451 | - |
| Q | output | - | IQ3 |

Leakage (cell_leakage_power): 5374.45.

| arc | type | table | at index_1 | over index_2 (1-D: index_1) | values |
|---|---|---|---|---|---|
|  -> CLK | internal_power | rise_power | - | - | 0.0211676 |
|  -> CLK | internal_power | fall_power | - | - | 0.0251926 |
| CLK -> D | setup_rising | rise_constraint | 0.05 | 0.05 | -0.025 |
| CLK -> D | setup_rising | fall_constraint | 0.05 | 0.05 | 0.0109375 |
| CLK -> D | hold_rising | rise_constraint | 0.05 | 0.05 | -0.0046875 |
| CLK -> D | hold_rising | fall_constraint | 0.05 | 0.05 | 0.0390625 |
| CLK -> RESET_B | recovery_rising | rise_constraint | 0.05 | 0.05 | 0.40166 |
| CLK -> RESET_B | removal_rising | rise_constraint | 0.05 | 0.05 | -0.401465 |
| CLK -> Q | rising_edge | cell_rise | 0.02 | 0.001, 0.005, 0.02 | 0.23674, 0.26311, 0.33307 |
| CLK -> Q | rising_edge | rise_transition | 0.02 | 0.001, 0.005, 0.02 | 0.03393, 0.05642, 0.13751 |
| CLK -> Q | rising_edge | cell_fall | 0.02 | 0.001, 0.005, 0.02 | 0.19146, 0.21774, 0.28277 |
| CLK -> Q | rising_edge | fall_transition | 0.02 | 0.001, 0.005, 0.02 | 0.0325, 0.05343, 0.11717 |
| RESET_B -> Q | clear | cell_fall | 0.02 | 0.001, 0.005, 0.02 | 0.41443, 0.44249, 0.50897 |
| RESET_B -> Q | clear | fall_transition | 0.02 | 0.001, 0.005, 0.02 | 0.03639, 0.05708, 0.119 |
| CLK -> Q | internal_power | rise_power | 0.02 | 0.001, 0.005, 0.02 | 0.0316586, 0.0317057, 0.0318209 |
| CLK -> Q | internal_power | fall_power | 0.02 | 0.001, 0.005, 0.02 | 0.0304242, 0.0305532, 0.0307345 |
| RESET_B -> Q | internal_power | fall_power | 0.02 | 0.001, 0.005, 0.02 | 0.166098, 0.166141, 0.1663 |

## Metastability (tau, MTBF)

Tau was not run on this cell. Its stages are the irqsync_dff_x1 stage (plus, in a synchroniser, one reset/set NMOS on a master node, which adds capacitance there); that flop's tau: 85.2 ps (`build/char/irqsync_dff_x1__slow.json`), 45.0 ps (`build/char/irqsync_dff_x1__typ.json`); see `irqsync_dff_x1.md`.

From `reports/performance.md`:

| cell | area (um²) | clk→Q rise / fall (ps) | setup rise / fall (ps) | hold rise / fall (ps) | async (ps) | energy static / toggling (fJ) | leakage (pW) |
|---|---|---|---|---|---|---|---|
| irqsync_sync3r_x1 | 107.05 | 277.4 / 232.0 | -25.0 / 10.9 | -4.7 / 39.1 | RESET_B: 414.4 / 401.7 / -401.5 | 47.55 / 162.96 | 5374 |

| cell | constraints from | own setup rise / fall (ps) | x1's (in the Liberty) (ps) |
|---|---|---|---|
| irqsync_sync3r_x2 | irqsync_sync3r_x1 | -25.0 / 10.9 | -25.0 / 10.9 |

| cell | area (um²) | clk→Q rise / fall (ps) | setup rise / fall (ps) | hold rise / fall (ps) | async (ps) | energy static / toggling (fJ) | leakage (pW) |
|---|---|---|---|---|---|---|---|
| irqsync_sync3r_x1 | 107.05 | 430.2 / 360.0 | -46.9 / 17.2 | -6.2 / 68.8 | RESET_B: 708.8 / 630.2 / -628.9 | 36.52 / 118.48 | 8655 |

| cell | constraints from | own setup rise / fall (ps) | x1's (in the Liberty) (ps) |
|---|---|---|---|
| irqsync_sync3r_x2 | irqsync_sync3r_x1 | -46.9 / 16.4 | -46.9 / 17.2 |

| cell | area (um²) | clk→Q rise / fall (ps) | setup rise / fall (ps) | hold rise / fall (ps) | async (ps) | energy static / toggling (fJ) | leakage (pW) |
|---|---|---|---|---|---|---|---|
| irqsync_sync3r_x1 | 107.05 | 190.7 / 159.7 | -15.6 / 9.4 | -3.1 / 25.0 | RESET_B: 272.2 / 268.4 / -267.0 | 67.38 / 223.49 | 5887 |

| cell | constraints from | own setup rise / fall (ps) | x1's (in the Liberty) (ps) |
|---|---|---|---|
| irqsync_sync3r_x2 | irqsync_sync3r_x1 | -15.6 / 8.6 | -15.6 / 9.4 |
