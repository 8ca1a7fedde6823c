# irqsync_sync2r_x2

**Function.** 2-stage synchroniser, asynchronous active-low reset. RESET_B=0 clears every stage (Q=0) without a clock; else Q = D delayed by 2 rising CLK edges.

## Pins

| pin | LEF direction | LEF use | Verilog | Metal1 pin shape (um) |
|---|---|---|---|---|
| Q | OUTPUT | SIGNAL | output | (0.180, 1.160) - (0.850, 2.790) |
| CLK | INPUT | SIGNAL | input | (17.900, 1.535) - (18.400, 1.825) |
| D | INPUT | SIGNAL | input | (13.000, 1.160) - (13.840, 2.790) |
| RESET_B | INPUT | SIGNAL | input | (16.695, 1.535) - (17.380, 1.825) |
| VDD | INOUT | POWER | not in model (supply) | (0.000, 2.080) - (20.640, 4.000) |
| VSS | INOUT | GROUND | not in model (supply) | (0.000, -0.220) - (20.640, 1.420) |

## Schematic

- Subckt `irqsync_sync2r_x2 Q CLK D RESET_B VDD VSS`: 52 transistors (27 NMOS, 25 PMOS), total W 12.24 um NMOS / 17.31 um PMOS.
- Median Wp/Wn of the complementary pairs: 1.5.
- CDL header: Sizing unit NMOS 0.25u / PMOS 0.375u: PMOS/NMOS ratio 1.5 in every inverter and TG but the cp driver (2.4).
- CDL header: Pair, write TGs, data and output inverters 2x unit (0.5u / 0.75u); slave 0.36u / 0.54u; NOR2 0.5u NMOS, 0.75u series PMOS (1.5 per device, 0.75 as a series pair); cp inverter 0.5u / 1.2u (its rise opens the slave TGs' NMOS: Q rise); rst inverter 0.36u / 0.54u; rst pull-downs 0.5u.
- CDL header: Schematic bench at typ (50 ps 20-80 % clock slew, 5 fF on Q), Q after the last edge: clk->Q rise 212.4 ps, fall 210.7 ps (fall 1 % faster).

## Size

20.640 x 3.780 um = 78.019 um2 (43 sites of CoreSite 0.48 um), from `irqsync_sync2r_x2.lef`.

## Timing and power at typ (mos_tt, 1.20 V, 25 C)

From `irqsync_sync2r_x2__typ_1p20V_25C.lib` (time 1ns, capacitance 1 pf, leakage 1pW).

| pin | direction | capacitance | max_transition (in) / max_capacitance (out) | function |
|---|---|---|---|---|
| CLK | input | 0.00292059 | 0.4 | - |
| D | input | 0.0429444 | 0.239865 | - |
| RESET_B | input | 0.00228586 | 0.4 | - |
| Q | output | - | 0.1 | IQ2 |

Leakage (cell_leakage_power): 693.491.

Minimum clock period (minimum_period): 0.604167.

| arc | type | table | at index_1 | over index_2 (1-D: index_1) | values |
|---|---|---|---|---|---|
| CLK -> CLK | min_pulse_width | rise_constraint | - | 0.05, 0.3 | 0.135905, 0.5 |
| CLK -> CLK | min_pulse_width | fall_constraint | - | 0.05, 0.3 | 0.301921, 0.5 |
|  -> CLK | internal_power when !RESET_B|(!((IQ1)^(IQ2))) | rise_power | - | 0.02, 0.1, 0.4 | 0.0148318, 0.014789, 0.014838 |
|  -> CLK | internal_power when !RESET_B|(!((IQ1)^(IQ2))) | fall_power | - | 0.02, 0.1, 0.4 | 0.0195245, 0.0195069, 0.019661 |
|  -> CLK | internal_power when !(!RESET_B|(!((IQ1)^(IQ2)))) | rise_power | - | - | 0 |
|  -> CLK | internal_power when !(!RESET_B|(!((IQ1)^(IQ2)))) | fall_power | - | 0.02, 0.1, 0.4 | 0.0585123, 0.0584624, 0.0592131 |
| CLK -> D | setup_rising | rise_constraint | 0.05 | 0.05, 0.3 | -0.0078125, -0.103125 |
| CLK -> D | setup_rising | fall_constraint | 0.05 | 0.05, 0.3 | 0.01875, -0.053125 |
| CLK -> D | hold_rising | rise_constraint | 0.05 | 0.05, 0.3 | 0.021875, 0.117188 |
| CLK -> D | hold_rising | fall_constraint | 0.05 | 0.05, 0.3 | -0.0125, 0.0609375 |
|  -> D | internal_power when !CLK&RESET_B | rise_power | - | 0.02, 0.1, 0.4 | 0.000559941, 0.00143941, 0.00760767 |
|  -> D | internal_power when !CLK&RESET_B | fall_power | - | 0.02, 0.1, 0.4 | 0.0212784, 0.0290308, 0.0571303 |
|  -> D | internal_power when !CLK&!RESET_B | rise_power | - | 0.02, 0.1, 0.4 | -0.00151627, -0.00147443, -0.00096049 |
|  -> D | internal_power when !CLK&!RESET_B | fall_power | - | 0.02, 0.1, 0.4 | 0.00448999, 0.00494966, 0.00547748 |
|  -> D | internal_power when CLK&RESET_B | rise_power | - | 0.02, 0.1, 0.4 | -0.00150319, -0.0014766, -0.000955541 |
|  -> D | internal_power when CLK&RESET_B | fall_power | - | 0.02, 0.1, 0.4 | 0.00449001, 0.00495301, 0.00548209 |
|  -> D | internal_power when CLK&!RESET_B | rise_power | - | 0.02, 0.1, 0.4 | -0.00151031, -0.00147536, -0.000960546 |
|  -> D | internal_power when CLK&!RESET_B | fall_power | - | 0.02, 0.1, 0.4 | 0.00448531, 0.00495143, 0.00547746 |
| CLK -> RESET_B | recovery_rising | rise_constraint | 0.05 | 0.05, 0.3 | 0.316699, 0.350391 |
| CLK -> RESET_B | removal_rising | rise_constraint | 0.05 | 0.05, 0.3 | -0.315137, -0.34834 |
| RESET_B -> RESET_B | min_pulse_width | fall_constraint | - | 0.05, 0.3 | 0.299251, 0.5 |
|  -> RESET_B | internal_power when !CLK&!IQ1&!IQ2 | rise_power | - | 0.02, 0.1, 0.4 | 0.0225043, 0.0223353, 0.0223285 |
|  -> RESET_B | internal_power when !CLK&!IQ1&!IQ2 | fall_power | - | 0.02, 0.1, 0.4 | 0.0407627, 0.0406665, 0.0408508 |
|  -> RESET_B | internal_power when CLK&!IQ1&!IQ2 | rise_power | - | 0.02, 0.1, 0.4 | -0.000273872, -0.000417422, -0.000316054 |
|  -> RESET_B | internal_power when CLK&!IQ1&!IQ2 | fall_power | - | 0.02, 0.1, 0.4 | 0.0107995, 0.0107367, 0.0109652 |
|  -> RESET_B | internal_power when !(!IQ1&!IQ2) | rise_power | - | - | 0 |
|  -> RESET_B | internal_power when !(!IQ1&!IQ2) | fall_power | - | - | 0 |
| CLK -> Q | rising_edge | cell_rise | 0.02 | 0.001, 0.005, 0.02, 0.1 | 0.21051, 0.22805, 0.27128, 0.44311 |
| CLK -> Q | rising_edge | rise_transition | 0.02 | 0.001, 0.005, 0.02, 0.1 | 0.0323, 0.04556, 0.08823, 0.31417 |
| CLK -> Q | rising_edge | cell_fall | 0.02 | 0.001, 0.005, 0.02, 0.1 | 0.19523, 0.21448, 0.25942, 0.41214 |
| CLK -> Q | rising_edge | fall_transition | 0.02 | 0.001, 0.005, 0.02, 0.1 | 0.03705, 0.05059, 0.08755, 0.25612 |
| RESET_B -> Q | clear | cell_fall | 0.02 | 0.001, 0.005, 0.02, 0.1 | 0.4405, 0.45989, 0.5041, 0.65746 |
| RESET_B -> Q | clear | fall_transition | 0.02 | 0.001, 0.005, 0.02, 0.1 | 0.03901, 0.05213, 0.08865, 0.25654 |
| CLK -> Q | internal_power | rise_power | 0.02 | 0.001, 0.005, 0.02, 0.1 | 0.0285284, 0.0285688, 0.0286924, 0.0290364 |
| CLK -> Q | internal_power | fall_power | 0.02 | 0.001, 0.005, 0.02, 0.1 | 0.0277092, 0.0277372, 0.027961, 0.0283154 |
| RESET_B -> Q | internal_power | fall_power | 0.02 | 0.001, 0.005, 0.02, 0.1 | 0.134191, 0.134152, 0.134005, 0.134425 |

## Metastability (tau, MTBF)

Tau was not run on this cell. Its stages are the synchronisers' own flop stage (`irqsync.cells.flop.stage`, on in-cell Metal2), not irqsync_dff_x1's Metal1-only stage, so no measured tau applies; the not-met list holds this figure (stage-1 tau).

From `reports/performance.md`:

| cell | area (um²) | clk→Q rise / fall (ps) | setup rise / fall (ps) | hold rise / fall (ps) | async (ps) | energy static / toggling (fJ) | leakage (pW) |
|---|---|---|---|---|---|---|---|
| irqsync_sync2r_x2 | 78.02 | 241.5 / 227.8 | -8.6 / 18.8 | 21.9 / -12.5 | RESET_B: 440.5 / 316.7 / -315.1 | 35.10 / 112.09 | 693 |

| cell | constraints from | own setup rise / fall (ps) | x1's (in the Liberty) (ps) |
|---|---|---|---|
| irqsync_sync2r_x2 | irqsync_sync2r_x1 | -8.6 / 18.8 | -7.8 / 18.8 |

| cell | area (um²) | clk→Q rise / fall (ps) | setup rise / fall (ps) | hold rise / fall (ps) | async (ps) | energy static / toggling (fJ) | leakage (pW) |
|---|---|---|---|---|---|---|---|
| irqsync_sync2r_x2 | 78.02 | 377.9 / 352.0 | -24.2 / 25.8 | 43.8 / -15.6 | RESET_B: 737.9 / 493.9 / -492.8 | 27.72 / 87.87 | 3893 |

| cell | constraints from | own setup rise / fall (ps) | x1's (in the Liberty) (ps) |
|---|---|---|---|
| irqsync_sync2r_x2 | irqsync_sync2r_x1 | -24.2 / 25.8 | -23.4 / 26.6 |

| cell | area (um²) | clk→Q rise / fall (ps) | setup rise / fall (ps) | hold rise / fall (ps) | async (ps) | energy static / toggling (fJ) | leakage (pW) |
|---|---|---|---|---|---|---|---|
| irqsync_sync2r_x2 | 78.02 | 166.6 / 155.9 | -4.7 / 14.1 | 14.1 / -10.9 | RESET_B: 294.0 / 212.7 / -212.2 | 43.97 / 143.02 | 1225 |

| cell | constraints from | own setup rise / fall (ps) | x1's (in the Liberty) (ps) |
|---|---|---|---|
| irqsync_sync2r_x2 | irqsync_sync2r_x1 | -4.7 / 14.1 | -4.7 / 14.1 |
