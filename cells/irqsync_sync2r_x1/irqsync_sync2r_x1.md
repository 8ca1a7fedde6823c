# irqsync_sync2r_x1

**Function.** 2-stage synchroniser, asynchronous active-low reset. RESET_B=0 clears every stage (Q=0) without a clock; else Q = D delayed by 2 rising CLK edges.

## Pins

| pin | LEF direction | LEF use | Verilog | Metal1 pin shape (um) |
|---|---|---|---|---|
| Q | OUTPUT | SIGNAL | output | (0.135, 1.160) - (0.345, 2.790) |
| CLK | INPUT | SIGNAL | input | (17.390, 1.535) - (17.890, 1.825) |
| D | INPUT | SIGNAL | input | (12.490, 1.160) - (13.330, 2.790) |
| RESET_B | INPUT | SIGNAL | input | (16.215, 1.535) - (16.870, 1.825) |
| VDD | INOUT | POWER | not in model (supply) | (0.000, 2.080) - (20.160, 4.000) |
| VSS | INOUT | GROUND | not in model (supply) | (0.000, -0.220) - (20.160, 1.420) |

## Schematic

- Subckt `irqsync_sync2r_x1 CLK D RESET_B Q VDD VSS`: 50 transistors (26 NMOS, 24 PMOS), total W 11.74 um NMOS / 16.56 um PMOS.
- Median Wp/Wn of the complementary pairs: 1.5.
- CDL header: Sizing unit NMOS 0.25u / PMOS 0.375u: PMOS/NMOS ratio 1.5 in every inverter and TG but the cp driver (2.4).
- CDL header: Pair, write TGs, data and output inverters 2x unit (0.5u / 0.75u); slave 0.36u / 0.54u; NOR2 0.5u NMOS, 0.75u series PMOS (1.5 per device, 0.75 as a series pair); cp inverter 0.5u / 1.2u (its rise opens the slave TGs' NMOS: Q rise); rst inverter 0.36u / 0.54u; rst pull-downs 0.5u.
- CDL header: Schematic bench at typ (50 ps 20-80 % clock slew, 5 fF on Q), Q after the last edge: clk->Q rise 210.1 ps, fall 196.6 ps (fall 6 % faster).

## Size

20.160 x 3.780 um = 76.205 um2 (42 sites of CoreSite 0.48 um), from `irqsync_sync2r_x1.lef`.

## Timing and power at typ (mos_tt, 1.20 V, 25 C)

From `irqsync_sync2r_x1__typ_1p20V_25C.lib` (time 1ns, capacitance 1 pf, leakage 1pW).

| pin | direction | capacitance | max_transition (in) / max_capacitance (out) | function |
|---|---|---|---|---|
| CLK | input | 0.00294772 | 0.4 | - |
| D | input | 0.0429802 | 0.240337 | - |
| RESET_B | input | 0.00227718 | 0.4 | - |
| Q | output | - | 0.0646446 | IQ2 |

Leakage (cell_leakage_power): 648.87.

Minimum clock period (minimum_period): 0.604167.

| arc | type | table | at index_1 | over index_2 (1-D: index_1) | values |
|---|---|---|---|---|---|
| CLK -> CLK | min_pulse_width | rise_constraint | - | 0.05, 0.3 | 0.135905, 0.5 |
| CLK -> CLK | min_pulse_width | fall_constraint | - | 0.05, 0.3 | 0.301921, 0.5 |
|  -> CLK | internal_power when !RESET_B|(!((IQ1)^(IQ2))) | rise_power | - | 0.02, 0.1, 0.4 | 0.0148268, 0.0147841, 0.014834 |
|  -> CLK | internal_power when !RESET_B|(!((IQ1)^(IQ2))) | fall_power | - | 0.02, 0.1, 0.4 | 0.0195282, 0.0195109, 0.0196657 |
|  -> CLK | internal_power when !(!RESET_B|(!((IQ1)^(IQ2)))) | rise_power | - | - | 0 |
|  -> CLK | internal_power when !(!RESET_B|(!((IQ1)^(IQ2)))) | fall_power | - | 0.02, 0.1, 0.4 | 0.0585261, 0.0584764, 0.0592258 |
| CLK -> D | setup_rising | rise_constraint | 0.05 | 0.05, 0.3 | -0.0078125, -0.103125 |
| CLK -> D | setup_rising | fall_constraint | 0.05 | 0.05, 0.3 | 0.01875, -0.053125 |
| CLK -> D | hold_rising | rise_constraint | 0.05 | 0.05, 0.3 | 0.021875, 0.117188 |
| CLK -> D | hold_rising | fall_constraint | 0.05 | 0.05, 0.3 | -0.0125, 0.0609375 |
|  -> D | internal_power when !CLK&RESET_B | rise_power | - | 0.02, 0.1, 0.4 | 0.000553493, 0.00143205, 0.0075993 |
|  -> D | internal_power when !CLK&RESET_B | fall_power | - | 0.02, 0.1, 0.4 | 0.0212943, 0.0290468, 0.0571478 |
|  -> D | internal_power when !CLK&!RESET_B | rise_power | - | 0.02, 0.1, 0.4 | -0.00152224, -0.0014808, -0.000967672 |
|  -> D | internal_power when !CLK&!RESET_B | fall_power | - | 0.02, 0.1, 0.4 | 0.00450504, 0.00496496, 0.00549192 |
|  -> D | internal_power when CLK&RESET_B | rise_power | - | 0.02, 0.1, 0.4 | -0.00150888, -0.00148301, -0.000962684 |
|  -> D | internal_power when CLK&RESET_B | fall_power | - | 0.02, 0.1, 0.4 | 0.00450471, 0.00496838, 0.00549656 |
|  -> D | internal_power when CLK&!RESET_B | rise_power | - | 0.02, 0.1, 0.4 | -0.00151625, -0.00148175, -0.000967728 |
|  -> D | internal_power when CLK&!RESET_B | fall_power | - | 0.02, 0.1, 0.4 | 0.00450038, 0.00496674, 0.0054919 |
| CLK -> RESET_B | recovery_rising | rise_constraint | 0.05 | 0.05, 0.3 | 0.316699, 0.350391 |
| CLK -> RESET_B | removal_rising | rise_constraint | 0.05 | 0.05, 0.3 | -0.315137, -0.34834 |
| RESET_B -> RESET_B | min_pulse_width | fall_constraint | - | 0.05, 0.3 | 0.299251, 0.5 |
|  -> RESET_B | internal_power when !CLK&!IQ1&!IQ2 | rise_power | - | 0.02, 0.1, 0.4 | 0.0225074, 0.0223387, 0.0223317 |
|  -> RESET_B | internal_power when !CLK&!IQ1&!IQ2 | fall_power | - | 0.02, 0.1, 0.4 | 0.0407744, 0.0406785, 0.0408635 |
|  -> RESET_B | internal_power when CLK&!IQ1&!IQ2 | rise_power | - | 0.02, 0.1, 0.4 | -0.000271347, -0.0004148, -0.000313768 |
|  -> RESET_B | internal_power when CLK&!IQ1&!IQ2 | fall_power | - | 0.02, 0.1, 0.4 | 0.0108155, 0.0107528, 0.0109809 |
|  -> RESET_B | internal_power when !(!IQ1&!IQ2) | rise_power | - | - | 0 |
|  -> RESET_B | internal_power when !(!IQ1&!IQ2) | fall_power | - | - | 0 |
| CLK -> Q | rising_edge | cell_rise | 0.02 | 0.001, 0.005, 0.02, 0.1 | 0.20108, 0.22689, 0.29618, 0.62714 |
| CLK -> Q | rising_edge | rise_transition | 0.02 | 0.001, 0.005, 0.02, 0.1 | 0.03046, 0.05405, 0.13735, 0.60798 |
| CLK -> Q | rising_edge | cell_fall | 0.02 | 0.001, 0.005, 0.02, 0.1 | 0.17373, 0.20087, 0.26569, 0.54002 |
| CLK -> Q | rising_edge | fall_transition | 0.02 | 0.001, 0.005, 0.02, 0.1 | 0.0315, 0.05364, 0.11816, 0.47252 |
| RESET_B -> Q | clear | cell_fall | 0.02 | 0.001, 0.005, 0.02, 0.1 | 0.42156, 0.44962, 0.51428, 0.78928 |
| RESET_B -> Q | clear | fall_transition | 0.02 | 0.001, 0.005, 0.02, 0.1 | 0.03501, 0.05622, 0.11915, 0.47268 |
| CLK -> Q | internal_power | rise_power | 0.02 | 0.001, 0.005, 0.02, 0.1 | 0.0257695, 0.0258424, 0.0259062, 0.0260616 |
| CLK -> Q | internal_power | fall_power | 0.02 | 0.001, 0.005, 0.02, 0.1 | 0.0248993, 0.0250342, 0.0251557, 0.0252658 |
| RESET_B -> Q | internal_power | fall_power | 0.02 | 0.001, 0.005, 0.02, 0.1 | 0.130418, 0.130494, 0.130356, 0.130552 |

## Metastability (tau, MTBF)

Tau was not run on this cell. Its stages are the synchronisers' own flop stage (`irqsync.cells.flop.stage`, on in-cell Metal2), not irqsync_dff_x1's Metal1-only stage, so no measured tau applies; the not-met list holds this figure (stage-1 tau).

From `reports/performance.md`:

| cell | area (um²) | clk→Q rise / fall (ps) | setup rise / fall (ps) | hold rise / fall (ps) | async (ps) | energy static / toggling (fJ) | leakage (pW) |
|---|---|---|---|---|---|---|---|
| irqsync_sync2r_x1 | 76.20 | 240.3 / 214.2 | -7.8 / 18.8 | 21.9 / -12.5 | RESET_B: 421.6 / 316.7 / -315.1 | 35.10 / 109.26 | 649 |

| cell | constraints from | own setup rise / fall (ps) | x1's (in the Liberty) (ps) |
|---|---|---|---|
| irqsync_sync2r_x2 | irqsync_sync2r_x1 | -8.6 / 18.8 | -7.8 / 18.8 |

| cell | area (um²) | clk→Q rise / fall (ps) | setup rise / fall (ps) | hold rise / fall (ps) | async (ps) | energy static / toggling (fJ) | leakage (pW) |
|---|---|---|---|---|---|---|---|
| irqsync_sync2r_x1 | 76.20 | 375.3 / 332.3 | -23.4 / 26.6 | 43.8 / -15.6 | RESET_B: 706.6 / 493.9 / -492.8 | 27.71 / 85.75 | 3655 |

| cell | constraints from | own setup rise / fall (ps) | x1's (in the Liberty) (ps) |
|---|---|---|---|
| irqsync_sync2r_x2 | irqsync_sync2r_x1 | -24.2 / 25.8 | -23.4 / 26.6 |

| cell | area (um²) | clk→Q rise / fall (ps) | setup rise / fall (ps) | hold rise / fall (ps) | async (ps) | energy static / toggling (fJ) | leakage (pW) |
|---|---|---|---|---|---|---|---|
| irqsync_sync2r_x1 | 76.20 | 165.7 / 147.2 | -4.7 / 14.1 | 14.1 / -10.9 | RESET_B: 281.2 / 212.7 / -212.2 | 43.97 / 139.00 | 1145 |

| cell | constraints from | own setup rise / fall (ps) | x1's (in the Liberty) (ps) |
|---|---|---|---|
| irqsync_sync2r_x2 | irqsync_sync2r_x1 | -4.7 / 14.1 | -4.7 / 14.1 |
