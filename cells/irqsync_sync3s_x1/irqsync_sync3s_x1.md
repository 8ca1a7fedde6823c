# irqsync_sync3s_x1

**Function.** 3-stage synchroniser, asynchronous active-low set. SET_B=0 presets every stage (Q=1) without a clock; else Q = D delayed by 3 rising CLK edges.

## Pins

| pin | LEF direction | LEF use | Verilog | Metal1 pin shape (um) |
|---|---|---|---|---|
| Q | OUTPUT | SIGNAL | output | (0.135, 1.160) - (0.345, 2.790) |
| CLK | INPUT | SIGNAL | input | (26.785, 1.535) - (27.285, 1.825) |
| D | INPUT | SIGNAL | input | (21.380, 1.160) - (22.220, 2.790) |
| SET_B | INPUT | SIGNAL | input | (25.615, 1.535) - (26.265, 1.825) |
| VDD | INOUT | POWER | not in model (supply) | (0.000, 2.080) - (29.760, 4.000) |
| VSS | INOUT | GROUND | not in model (supply) | (0.000, -0.220) - (29.760, 1.420) |

## Schematic

- Subckt `irqsync_sync3s_x1 Q CLK D SET_B VDD VSS`: 71 transistors (37 NMOS, 34 PMOS), total W 16.68 um NMOS / 23.22 um PMOS.
- Median Wp/Wn of the complementary pairs: 1.5.
- CDL header: Sizing unit NMOS 0.25u / PMOS 0.375u: PMOS/NMOS ratio 1.5 in every inverter and TG but the cp driver (2.4).
- CDL header: Pair, write TGs, data and output inverters 2x unit (0.5u / 0.75u); slave 0.36u / 0.54u; NOR2 0.5u NMOS, 0.75u series PMOS (1.5 per device, 0.75 as a series pair); cp inverter 0.5u / 1.2u (its rise opens the slave TGs' NMOS: Q rise); set inverter 0.36u / 0.54u; set pull-downs 0.5u.
- CDL header: Schematic bench at typ (50 ps 20-80 % clock slew, 5 fF on Q), Q after the last edge: clk->Q rise 237.0 ps, fall 210.3 ps (fall 11 % faster).

## Size

29.760 x 3.780 um = 112.493 um2 (62 sites of CoreSite 0.48 um), from `irqsync_sync3s_x1.lef`.

## Timing and power at typ (mos_tt, 1.20 V, 25 C)

From `irqsync_sync3s_x1__typ_1p20V_25C.lib` (time 1ns, capacitance 1 pf, leakage 1pW).

| pin | direction | capacitance | max_transition (in) / max_capacitance (out) | function |
|---|---|---|---|---|
| CLK | input | 0.00291713 | 0.4 | - |
| D | input | 0.0429594 | 0.234603 | - |
| SET_B | input | 0.00230052 | 0.4 | - |
| Q | output | - | 0.0646108 | IQ3 |

Leakage (cell_leakage_power): 916.693.

Minimum clock period (minimum_period): 0.734375.

| arc | type | table | at index_1 | over index_2 (1-D: index_1) | values |
|---|---|---|---|---|---|
| CLK -> CLK | min_pulse_width | rise_constraint | - | 0.05, 0.3 | 0.152507, 0.5 |
| CLK -> CLK | min_pulse_width | fall_constraint | - | 0.05, 0.3 | 0.366943, 0.5 |
|  -> CLK | internal_power when !SET_B|(!((IQ2)^(IQ3))) | rise_power | - | 0.02, 0.1, 0.4 | 0.0290485, 0.0289619, 0.0289855 |
|  -> CLK | internal_power when !SET_B|(!((IQ2)^(IQ3))) | fall_power | - | 0.02, 0.1, 0.4 | 0.0427135, 0.0427197, 0.0428799 |
|  -> CLK | internal_power when !(!SET_B|(!((IQ2)^(IQ3)))) | rise_power | - | - | 0 |
|  -> CLK | internal_power when !(!SET_B|(!((IQ2)^(IQ3)))) | fall_power | - | 0.02, 0.1, 0.4 | 0.0873961, 0.0873863, 0.0878232 |
| CLK -> D | setup_rising | rise_constraint | 0.05 | 0.05, 0.3 | -0.025, -0.126562 |
| CLK -> D | setup_rising | fall_constraint | 0.05 | 0.05, 0.3 | 0.0125, -0.06875 |
| CLK -> D | hold_rising | rise_constraint | 0.05 | 0.05, 0.3 | 0.0390625, 0.142187 |
| CLK -> D | hold_rising | fall_constraint | 0.05 | 0.05, 0.3 | -0.00625, 0.078125 |
|  -> D | internal_power when !CLK&SET_B | rise_power | - | 0.02, 0.1, 0.4 | 0.000466365, 0.00123474, 0.00728242 |
|  -> D | internal_power when !CLK&SET_B | fall_power | - | 0.02, 0.1, 0.4 | 0.0222902, 0.0300127, 0.0581718 |
|  -> D | internal_power when !CLK&!SET_B | rise_power | - | 0.02, 0.1, 0.4 | -0.00145706, -0.00148345, -0.00096788 |
|  -> D | internal_power when !CLK&!SET_B | fall_power | - | 0.02, 0.1, 0.4 | 0.00449736, 0.00495881, 0.00549337 |
|  -> D | internal_power when CLK&SET_B | rise_power | - | 0.02, 0.1, 0.4 | -0.00144974, -0.0014839, -0.0009621 |
|  -> D | internal_power when CLK&SET_B | fall_power | - | 0.02, 0.1, 0.4 | 0.00450394, 0.00497057, 0.00549668 |
|  -> D | internal_power when CLK&!SET_B | rise_power | - | 0.02, 0.1, 0.4 | -0.00145282, -0.00148406, -0.000967924 |
|  -> D | internal_power when CLK&!SET_B | fall_power | - | 0.02, 0.1, 0.4 | 0.00449406, 0.00496025, 0.00549335 |
| CLK -> SET_B | recovery_rising | rise_constraint | 0.05 | 0.05, 0.3 | 0.382617, 0.422168 |
| CLK -> SET_B | removal_rising | rise_constraint | 0.05 | 0.05, 0.3 | -0.379883, -0.419727 |
| SET_B -> SET_B | min_pulse_width | fall_constraint | - | 0.05, 0.3 | 0.36141, 0.5 |
|  -> SET_B | internal_power when !CLK&IQ1&IQ2&IQ3 | rise_power | - | 0.02, 0.1, 0.4 | 0.0382408, 0.0380962, 0.0380505 |
|  -> SET_B | internal_power when !CLK&IQ1&IQ2&IQ3 | fall_power | - | 0.02, 0.1, 0.4 | 0.0580663, 0.0579949, 0.0582144 |
|  -> SET_B | internal_power when CLK&IQ1&IQ2&IQ3 | rise_power | - | 0.02, 0.1, 0.4 | -0.000254127, -0.00038471, -0.000326801 |
|  -> SET_B | internal_power when CLK&IQ1&IQ2&IQ3 | fall_power | - | 0.02, 0.1, 0.4 | 0.0137701, 0.0137693, 0.0139495 |
|  -> SET_B | internal_power when !(IQ1&IQ2&IQ3) | rise_power | - | - | 0 |
|  -> SET_B | internal_power when !(IQ1&IQ2&IQ3) | fall_power | - | - | 0 |
| CLK -> Q | rising_edge | cell_rise | 0.02 | 0.001, 0.005, 0.02, 0.1 | 0.238467, 0.264567, 0.333867, 0.664967 |
| CLK -> Q | rising_edge | rise_transition | 0.02 | 0.001, 0.005, 0.02, 0.1 | 0.0317, 0.0549, 0.1376, 0.608 |
| CLK -> Q | rising_edge | cell_fall | 0.02 | 0.001, 0.005, 0.02, 0.1 | 0.192567, 0.218967, 0.282967, 0.557167 |
| CLK -> Q | rising_edge | fall_transition | 0.02 | 0.001, 0.005, 0.02, 0.1 | 0.0307, 0.0524, 0.1173, 0.4725 |
| SET_B -> Q | preset | cell_rise | 0.02 | 0.001, 0.005, 0.02, 0.1 | 0.44727, 0.47294, 0.53832, 0.8688 |
| SET_B -> Q | preset | rise_transition | 0.02 | 0.001, 0.005, 0.02, 0.1 | 0.03732, 0.05574, 0.13557, 0.6073 |
| CLK -> Q | internal_power | rise_power | 0.02 | 0.001, 0.005, 0.02, 0.1 | 0.0318641, 0.0319178, 0.0319921, 0.03216 |
| CLK -> Q | internal_power | fall_power | 0.02 | 0.001, 0.005, 0.02, 0.1 | 0.0306511, 0.0307759, 0.0308988, 0.0310193 |
| SET_B -> Q | internal_power | rise_power | 0.02 | 0.001, 0.005, 0.02, 0.1 | 0.23543, 0.235396, 0.235057, 0.235206 |

## Metastability (tau, MTBF)

Tau was not run on this cell. Its stages are the synchronisers' own flop stage (`irqsync.cells.flop.stage`, on in-cell Metal2), not irqsync_dff_x1's Metal1-only stage, so no measured tau applies; the not-met list holds this figure (stage-1 tau).

From `reports/performance.md`:

| cell | area (um²) | clk→Q rise / fall (ps) | setup rise / fall (ps) | hold rise / fall (ps) | async (ps) | energy static / toggling (fJ) | leakage (pW) |
|---|---|---|---|---|---|---|---|
| irqsync_sync3s_x1 | 112.49 | 278.0 / 232.4 | -25.0 / 12.5 | 39.1 / -6.2 | SET_B: 447.3 / 382.6 / -379.9 | 46.56 / 178.69 | 917 |

| cell | constraints from | own setup rise / fall (ps) | x1's (in the Liberty) (ps) |
|---|---|---|---|
| irqsync_sync3s_x2 | irqsync_sync3s_x1 | -25.8 / 12.5 | -25.0 / 12.5 |

| cell | area (um²) | clk→Q rise / fall (ps) | setup rise / fall (ps) | hold rise / fall (ps) | async (ps) | energy static / toggling (fJ) | leakage (pW) |
|---|---|---|---|---|---|---|---|
| irqsync_sync3s_x1 | 112.49 | 435.8 / 362.0 | -50.0 / 15.6 | 70.3 / -6.2 | SET_B: 765.0 / 597.9 / -597.4 | 36.68 / 139.71 | 5331 |

| cell | constraints from | own setup rise / fall (ps) | x1's (in the Liberty) (ps) |
|---|---|---|---|
| irqsync_sync3s_x2 | irqsync_sync3s_x1 | -50.8 / 15.6 | -50.0 / 15.6 |

| cell | area (um²) | clk→Q rise / fall (ps) | setup rise / fall (ps) | hold rise / fall (ps) | async (ps) | energy static / toggling (fJ) | leakage (pW) |
|---|---|---|---|---|---|---|---|
| irqsync_sync3s_x1 | 112.49 | 190.5 / 159.6 | -15.6 / 9.4 | 25.0 / -4.7 | SET_B: 301.4 / 256.6 / -255.4 | 58.25 / 227.97 | 1646 |

| cell | constraints from | own setup rise / fall (ps) | x1's (in the Liberty) (ps) |
|---|---|---|---|
| irqsync_sync3s_x2 | irqsync_sync3s_x1 | -16.4 / 9.4 | -15.6 / 9.4 |
