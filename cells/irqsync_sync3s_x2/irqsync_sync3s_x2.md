# irqsync_sync3s_x2

**Function.** 3-stage synchroniser, asynchronous active-low set. SET_B=0 presets every stage (Q=1) without a clock; else Q = D delayed by 3 rising CLK edges.

## Pins

| pin | LEF direction | LEF use | Verilog | Metal1 pin shape (um) |
|---|---|---|---|---|
| Q | OUTPUT | SIGNAL | output | (0.245, 1.160) - (0.915, 2.790) |
| CLK | INPUT | SIGNAL | input | (27.210, 1.535) - (27.710, 1.825) |
| D | INPUT | SIGNAL | input | (21.955, 1.160) - (22.795, 2.790) |
| SET_B | INPUT | SIGNAL | input | (26.190, 1.535) - (26.690, 1.825) |
| VDD | INOUT | POWER | not in model (supply) | (0.000, 2.080) - (29.760, 4.000) |
| VSS | INOUT | GROUND | not in model (supply) | (0.000, -0.220) - (29.760, 1.420) |

## Schematic

- Subckt `irqsync_sync3s_x2 Q CLK D SET_B VDD VSS`: 73 transistors (38 NMOS, 35 PMOS), total W 17.18 um NMOS / 23.97 um PMOS.
- Median Wp/Wn of the complementary pairs: 1.5.
- CDL header: Sizing unit NMOS 0.25u / PMOS 0.375u: PMOS/NMOS ratio 1.5 in every inverter and TG but the cp driver (2.4).
- CDL header: Pair, write TGs, data and output inverters 2x unit (0.5u / 0.75u); slave 0.36u / 0.54u; NOR2 0.5u NMOS, 0.75u series PMOS (1.5 per device, 0.75 as a series pair); cp inverter 0.5u / 1.2u (its rise opens the slave TGs' NMOS: Q rise); set inverter 0.36u / 0.54u; set pull-downs 0.5u.
- CDL header: Schematic bench at typ (50 ps 20-80 % clock slew, 5 fF on Q), Q after the last edge: clk->Q rise 239.1 ps, fall 224.6 ps (fall 6 % faster).

## Size

29.760 x 3.780 um = 112.493 um2 (62 sites of CoreSite 0.48 um), from `irqsync_sync3s_x2.lef`.

## Timing and power at typ (mos_tt, 1.20 V, 25 C)

From `irqsync_sync3s_x2__typ_1p20V_25C.lib` (time 1ns, capacitance 1 pf, leakage 1pW).

| pin | direction | capacitance | max_transition (in) / max_capacitance (out) | function |
|---|---|---|---|---|
| CLK | input | 0.00294306 | 0.4 | - |
| D | input | 0.0429383 | 0.234347 | - |
| SET_B | input | 0.00227254 | 0.4 | - |
| Q | output | - | 0.1 | IQ3 |

Leakage (cell_leakage_power): 951.687.

Minimum clock period (minimum_period): 0.734375.

| arc | type | table | at index_1 | over index_2 (1-D: index_1) | values |
|---|---|---|---|---|---|
| CLK -> CLK | min_pulse_width | rise_constraint | - | 0.05, 0.3 | 0.152507, 0.5 |
| CLK -> CLK | min_pulse_width | fall_constraint | - | 0.05, 0.3 | 0.366943, 0.5 |
|  -> CLK | internal_power when !SET_B|(!((IQ2)^(IQ3))) | rise_power | - | 0.02, 0.1, 0.4 | 0.0290193, 0.0289327, 0.0289559 |
|  -> CLK | internal_power when !SET_B|(!((IQ2)^(IQ3))) | fall_power | - | 0.02, 0.1, 0.4 | 0.0427038, 0.0427099, 0.0428698 |
|  -> CLK | internal_power when !(!SET_B|(!((IQ2)^(IQ3)))) | rise_power | - | - | 0 |
|  -> CLK | internal_power when !(!SET_B|(!((IQ2)^(IQ3)))) | fall_power | - | 0.02, 0.1, 0.4 | 0.0873609, 0.087351, 0.087789 |
| CLK -> D | setup_rising | rise_constraint | 0.05 | 0.05, 0.3 | -0.025, -0.126562 |
| CLK -> D | setup_rising | fall_constraint | 0.05 | 0.05, 0.3 | 0.0125, -0.06875 |
| CLK -> D | hold_rising | rise_constraint | 0.05 | 0.05, 0.3 | 0.0390625, 0.142187 |
| CLK -> D | hold_rising | fall_constraint | 0.05 | 0.05, 0.3 | -0.00625, 0.078125 |
|  -> D | internal_power when !CLK&SET_B | rise_power | - | 0.02, 0.1, 0.4 | 0.000469, 0.00123802, 0.00728594 |
|  -> D | internal_power when !CLK&SET_B | fall_power | - | 0.02, 0.1, 0.4 | 0.0222848, 0.030007, 0.0581653 |
|  -> D | internal_power when !CLK&!SET_B | rise_power | - | 0.02, 0.1, 0.4 | -0.00145501, -0.0014804, -0.000964294 |
|  -> D | internal_power when !CLK&!SET_B | fall_power | - | 0.02, 0.1, 0.4 | 0.00448819, 0.00494816, 0.00548357 |
|  -> D | internal_power when CLK&SET_B | rise_power | - | 0.02, 0.1, 0.4 | -0.0014474, -0.00148088, -0.000958485 |
|  -> D | internal_power when CLK&SET_B | fall_power | - | 0.02, 0.1, 0.4 | 0.0044945, 0.00495999, 0.0054869 |
|  -> D | internal_power when CLK&!SET_B | rise_power | - | 0.02, 0.1, 0.4 | -0.00145072, -0.00148103, -0.000964336 |
|  -> D | internal_power when CLK&!SET_B | fall_power | - | 0.02, 0.1, 0.4 | 0.00448481, 0.00494962, 0.00548354 |
| CLK -> SET_B | recovery_rising | rise_constraint | 0.05 | 0.05, 0.3 | 0.382617, 0.422168 |
| CLK -> SET_B | removal_rising | rise_constraint | 0.05 | 0.05, 0.3 | -0.379883, -0.419727 |
| SET_B -> SET_B | min_pulse_width | fall_constraint | - | 0.05, 0.3 | 0.36141, 0.5 |
|  -> SET_B | internal_power when !CLK&IQ1&IQ2&IQ3 | rise_power | - | 0.02, 0.1, 0.4 | 0.0382455, 0.0381009, 0.0380552 |
|  -> SET_B | internal_power when !CLK&IQ1&IQ2&IQ3 | fall_power | - | 0.02, 0.1, 0.4 | 0.0580075, 0.0579358, 0.0581548 |
|  -> SET_B | internal_power when CLK&IQ1&IQ2&IQ3 | rise_power | - | 0.02, 0.1, 0.4 | -0.000245638, -0.000375972, -0.00031781 |
|  -> SET_B | internal_power when CLK&IQ1&IQ2&IQ3 | fall_power | - | 0.02, 0.1, 0.4 | 0.0137494, 0.0137483, 0.0139286 |
|  -> SET_B | internal_power when !(IQ1&IQ2&IQ3) | rise_power | - | - | 0 |
|  -> SET_B | internal_power when !(IQ1&IQ2&IQ3) | fall_power | - | - | 0 |
| CLK -> Q | rising_edge | cell_rise | 0.02 | 0.001, 0.005, 0.02, 0.1 | 0.247767, 0.265467, 0.308767, 0.480767 |
| CLK -> Q | rising_edge | rise_transition | 0.02 | 0.001, 0.005, 0.02, 0.1 | 0.0335, 0.0465, 0.089, 0.3143 |
| CLK -> Q | rising_edge | cell_fall | 0.02 | 0.001, 0.005, 0.02, 0.1 | 0.213467, 0.232367, 0.276767, 0.429367 |
| CLK -> Q | rising_edge | fall_transition | 0.02 | 0.001, 0.005, 0.02, 0.1 | 0.036, 0.0496, 0.0867, 0.2561 |
| SET_B -> Q | preset | cell_rise | 0.02 | 0.001, 0.005, 0.02, 0.1 | 0.46305, 0.47991, 0.51901, 0.688 |
| SET_B -> Q | preset | rise_transition | 0.02 | 0.001, 0.005, 0.02, 0.1 | 0.0366, 0.04679, 0.08592, 0.3119 |
| CLK -> Q | internal_power | rise_power | 0.02 | 0.001, 0.005, 0.02, 0.1 | 0.0345989, 0.0346109, 0.0346794, 0.0350112 |
| CLK -> Q | internal_power | fall_power | 0.02 | 0.001, 0.005, 0.02, 0.1 | 0.0334325, 0.0334626, 0.0336818, 0.0340552 |
| SET_B -> Q | internal_power | rise_power | 0.02 | 0.001, 0.005, 0.02, 0.1 | 0.239479, 0.239377, 0.238915, 0.2391 |

## Metastability (tau, MTBF)

Tau was not run on this cell. Its stages are the synchronisers' own flop stage (`irqsync.cells.flop.stage`, on in-cell Metal2), not irqsync_dff_x1's Metal1-only stage, so no measured tau applies; the not-met list holds this figure (stage-1 tau).

From `reports/performance.md`:

| cell | area (um²) | clk→Q rise / fall (ps) | setup rise / fall (ps) | hold rise / fall (ps) | async (ps) | energy static / toggling (fJ) | leakage (pW) |
|---|---|---|---|---|---|---|---|
| irqsync_sync3s_x2 | 112.49 | 279.0 / 245.8 | -25.8 / 12.5 | 39.1 / -6.2 | SET_B: 463.0 / 382.6 / -379.9 | 46.52 / 181.43 | 952 |

| cell | constraints from | own setup rise / fall (ps) | x1's (in the Liberty) (ps) |
|---|---|---|---|
| irqsync_sync3s_x2 | irqsync_sync3s_x1 | -25.8 / 12.5 | -25.0 / 12.5 |

| cell | area (um²) | clk→Q rise / fall (ps) | setup rise / fall (ps) | hold rise / fall (ps) | async (ps) | energy static / toggling (fJ) | leakage (pW) |
|---|---|---|---|---|---|---|---|
| irqsync_sync3s_x2 | 112.49 | 437.9 / 381.4 | -50.8 / 15.6 | 70.3 / -6.2 | SET_B: 793.4 / 597.9 / -597.4 | 36.65 / 141.79 | 5489 |

| cell | constraints from | own setup rise / fall (ps) | x1's (in the Liberty) (ps) |
|---|---|---|---|
| irqsync_sync3s_x2 | irqsync_sync3s_x1 | -50.8 / 15.6 | -50.0 / 15.6 |

| cell | area (um²) | clk→Q rise / fall (ps) | setup rise / fall (ps) | hold rise / fall (ps) | async (ps) | energy static / toggling (fJ) | leakage (pW) |
|---|---|---|---|---|---|---|---|
| irqsync_sync3s_x2 | 112.49 | 191.2 / 168.2 | -16.4 / 9.4 | 25.0 / -4.7 | SET_B: 313.1 / 256.6 / -255.4 | 58.21 / 232.00 | 1710 |

| cell | constraints from | own setup rise / fall (ps) | x1's (in the Liberty) (ps) |
|---|---|---|---|
| irqsync_sync3s_x2 | irqsync_sync3s_x1 | -16.4 / 9.4 | -15.6 / 9.4 |
