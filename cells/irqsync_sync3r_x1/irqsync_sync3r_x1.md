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

- Subckt `irqsync_sync3r_x1 Q CLK D RESET_B VDD VSS`: 71 transistors (37 NMOS, 34 PMOS), total W 16.68 um NMOS / 23.22 um PMOS.
- Median Wp/Wn of the complementary pairs: 1.5.
- CDL header: Sizing unit NMOS 0.25u / PMOS 0.375u: PMOS/NMOS ratio 1.5 in every inverter and TG but the cp driver (2.4).
- CDL header: Pair, write TGs, data and output inverters 2x unit (0.5u / 0.75u); slave 0.36u / 0.54u; NOR2 0.5u NMOS, 0.75u series PMOS (1.5 per device, 0.75 as a series pair); cp inverter 0.5u / 1.2u (its rise opens the slave TGs' NMOS: Q rise); rst inverter 0.36u / 0.54u; rst pull-downs 0.5u.
- CDL header: Schematic bench at typ (50 ps 20-80 % clock slew, 5 fF on Q), Q after the last edge: clk->Q rise 237.0 ps, fall 210.5 ps (fall 11 % faster).

## Size

28.320 x 3.780 um = 107.050 um2 (59 sites of CoreSite 0.48 um), from `irqsync_sync3r_x1.lef`.

## Timing and power at typ (mos_tt, 1.20 V, 25 C)

From `irqsync_sync3r_x1__typ_1p20V_25C.lib` (time 1ns, capacitance 1 pf, leakage 1pW).

| pin | direction | capacitance | max_transition (in) / max_capacitance (out) | function |
|---|---|---|---|---|
| CLK | input | 0.00294543 | 0.4 | - |
| D | input | 0.0429783 | 0.237325 | - |
| RESET_B | input | 0.00227743 | 0.4 | - |
| Q | output | - | 0.0646259 | IQ3 |

Leakage (cell_leakage_power): 917.246.

Minimum clock period (minimum_period): 0.736979.

| arc | type | table | at index_1 | over index_2 (1-D: index_1) | values |
|---|---|---|---|---|---|
| CLK -> CLK | min_pulse_width | rise_constraint | - | 0.05, 0.3 | 0.152507, 0.5 |
| CLK -> CLK | min_pulse_width | fall_constraint | - | 0.05, 0.3 | 0.366943, 0.5 |
|  -> CLK | internal_power when !RESET_B|(!((IQ2)^(IQ3))) | rise_power | - | 0.02, 0.1, 0.4 | 0.0289167, 0.0288305, 0.0288558 |
|  -> CLK | internal_power when !RESET_B|(!((IQ2)^(IQ3))) | fall_power | - | 0.02, 0.1, 0.4 | 0.0424804, 0.042488, 0.0426493 |
|  -> CLK | internal_power when !(!RESET_B|(!((IQ2)^(IQ3)))) | rise_power | - | - | 0 |
|  -> CLK | internal_power when !(!RESET_B|(!((IQ2)^(IQ3)))) | fall_power | - | 0.02, 0.1, 0.4 | 0.087004, 0.086996, 0.0874357 |
| CLK -> D | setup_rising | rise_constraint | 0.05 | 0.05, 0.3 | -0.025, -0.126562 |
| CLK -> D | setup_rising | fall_constraint | 0.05 | 0.05, 0.3 | 0.0109375, -0.071875 |
| CLK -> D | hold_rising | rise_constraint | 0.05 | 0.05, 0.3 | 0.0390625, 0.142187 |
| CLK -> D | hold_rising | fall_constraint | 0.05 | 0.05, 0.3 | -0.0046875, 0.08125 |
|  -> D | internal_power when !CLK&RESET_B | rise_power | - | 0.02, 0.1, 0.4 | 0.000640968, 0.00143753, 0.0075941 |
|  -> D | internal_power when !CLK&RESET_B | fall_power | - | 0.02, 0.1, 0.4 | 0.021307, 0.0290605, 0.0571812 |
|  -> D | internal_power when !CLK&!RESET_B | rise_power | - | 0.02, 0.1, 0.4 | -0.00146236, -0.0014813, -0.000967216 |
|  -> D | internal_power when !CLK&!RESET_B | fall_power | - | 0.02, 0.1, 0.4 | 0.00450587, 0.00495787, 0.00549359 |
|  -> D | internal_power when CLK&RESET_B | rise_power | - | 0.02, 0.1, 0.4 | -0.00144941, -0.00148327, -0.000961568 |
|  -> D | internal_power when CLK&RESET_B | fall_power | - | 0.02, 0.1, 0.4 | 0.00450587, 0.00497088, 0.00549698 |
|  -> D | internal_power when CLK&!RESET_B | rise_power | - | 0.02, 0.1, 0.4 | -0.00145826, -0.00148202, -0.000967252 |
|  -> D | internal_power when CLK&!RESET_B | fall_power | - | 0.02, 0.1, 0.4 | 0.00450282, 0.00495938, 0.00549356 |
| CLK -> RESET_B | recovery_rising | rise_constraint | 0.05 | 0.05, 0.3 | 0.40166, 0.426563 |
| CLK -> RESET_B | removal_rising | rise_constraint | 0.05 | 0.05, 0.3 | -0.401465, -0.424707 |
| RESET_B -> RESET_B | min_pulse_width | fall_constraint | - | 0.05, 0.3 | 0.341781, 0.5 |
|  -> RESET_B | internal_power when !CLK&!IQ1&!IQ2&!IQ3 | rise_power | - | 0.02, 0.1, 0.4 | 0.0294094, 0.0292651, 0.0292032 |
|  -> RESET_B | internal_power when !CLK&!IQ1&!IQ2&!IQ3 | fall_power | - | 0.02, 0.1, 0.4 | 0.0515587, 0.0514954, 0.0516217 |
|  -> RESET_B | internal_power when CLK&!IQ1&!IQ2&!IQ3 | rise_power | - | 0.02, 0.1, 0.4 | -0.000251647, -0.000380743, -0.000329721 |
|  -> RESET_B | internal_power when CLK&!IQ1&!IQ2&!IQ3 | fall_power | - | 0.02, 0.1, 0.4 | 0.014341, 0.0143048, 0.0144782 |
|  -> RESET_B | internal_power when !(!IQ1&!IQ2&!IQ3) | rise_power | - | - | 0 |
|  -> RESET_B | internal_power when !(!IQ1&!IQ2&!IQ3) | fall_power | - | - | 0 |
| CLK -> Q | rising_edge | cell_rise | 0.02 | 0.001, 0.005, 0.02, 0.1 | 0.237867, 0.263967, 0.333167, 0.664167 |
| CLK -> Q | rising_edge | rise_transition | 0.02 | 0.001, 0.005, 0.02, 0.1 | 0.0317, 0.0548, 0.1375, 0.608 |
| CLK -> Q | rising_edge | cell_fall | 0.02 | 0.001, 0.005, 0.02, 0.1 | 0.192567, 0.218967, 0.282867, 0.556967 |
| CLK -> Q | rising_edge | fall_transition | 0.02 | 0.001, 0.005, 0.02, 0.1 | 0.0307, 0.0524, 0.1172, 0.4724 |
| RESET_B -> Q | clear | cell_fall | 0.02 | 0.001, 0.005, 0.02, 0.1 | 0.4751, 0.50331, 0.56797, 0.8432 |
| RESET_B -> Q | clear | fall_transition | 0.02 | 0.001, 0.005, 0.02, 0.1 | 0.03538, 0.05647, 0.11922, 0.4728 |
| CLK -> Q | internal_power | rise_power | 0.02 | 0.001, 0.005, 0.02, 0.1 | 0.031715, 0.031769, 0.0318428, 0.03201 |
| CLK -> Q | internal_power | fall_power | 0.02 | 0.001, 0.005, 0.02, 0.1 | 0.0305146, 0.0306392, 0.0307613, 0.0308816 |
| RESET_B -> Q | internal_power | fall_power | 0.02 | 0.001, 0.005, 0.02, 0.1 | 0.209916, 0.20999, 0.209777, 0.209954 |

## Metastability (tau, MTBF)

Tau was not run on this cell. Its stages are the synchronisers' own flop stage (`irqsync.cells.flop.stage`, on in-cell Metal2), not irqsync_dff_x1's Metal1-only stage, so no measured tau applies; the not-met list holds this figure (stage-1 tau).

From `reports/performance.md`:

| cell | area (um²) | clk→Q rise / fall (ps) | setup rise / fall (ps) | hold rise / fall (ps) | async (ps) | energy static / toggling (fJ) | leakage (pW) |
|---|---|---|---|---|---|---|---|
| irqsync_sync3r_x1 | 107.05 | 277.5 / 232.4 | -25.0 / 10.9 | 39.1 / -4.7 | RESET_B: 475.1 / 401.7 / -401.5 | 46.36 / 177.86 | 917 |

| cell | constraints from | own setup rise / fall (ps) | x1's (in the Liberty) (ps) |
|---|---|---|---|
| irqsync_sync3r_x2 | irqsync_sync3r_x1 | -25.0 / 10.9 | -25.0 / 10.9 |

| cell | area (um²) | clk→Q rise / fall (ps) | setup rise / fall (ps) | hold rise / fall (ps) | async (ps) | energy static / toggling (fJ) | leakage (pW) |
|---|---|---|---|---|---|---|---|
| irqsync_sync3r_x1 | 107.05 | 434.8 / 361.9 | -48.4 / 14.1 | 70.3 / -3.1 | RESET_B: 792.7 / 630.2 / -628.9 | 36.52 / 139.01 | 5127 |

| cell | constraints from | own setup rise / fall (ps) | x1's (in the Liberty) (ps) |
|---|---|---|---|
| irqsync_sync3r_x2 | irqsync_sync3r_x1 | -49.2 / 13.3 | -48.4 / 14.1 |

| cell | area (um²) | clk→Q rise / fall (ps) | setup rise / fall (ps) | hold rise / fall (ps) | async (ps) | energy static / toggling (fJ) | leakage (pW) |
|---|---|---|---|---|---|---|---|
| irqsync_sync3r_x1 | 107.05 | 190.1 / 159.6 | -15.6 / 9.4 | 25.0 / -3.1 | RESET_B: 316.2 / 268.4 / -267.0 | 58.02 / 226.98 | 1645 |

| cell | constraints from | own setup rise / fall (ps) | x1's (in the Liberty) (ps) |
|---|---|---|---|
| irqsync_sync3r_x2 | irqsync_sync3r_x1 | -15.6 / 8.6 | -15.6 / 9.4 |
