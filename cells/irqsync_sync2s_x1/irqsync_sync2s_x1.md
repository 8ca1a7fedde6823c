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

- Subckt `irqsync_sync2s_x1 Q CLK D SET_B VDD VSS`: 50 transistors (26 NMOS, 24 PMOS), total W 11.74 um NMOS / 16.56 um PMOS.
- Median Wp/Wn of the complementary pairs: 1.5.
- CDL header: Sizing unit NMOS 0.25u / PMOS 0.375u: PMOS/NMOS ratio 1.5 in every inverter and TG but the cp driver (2.4).
- CDL header: Pair, write TGs, data and output inverters 2x unit (0.5u / 0.75u); slave 0.36u / 0.54u; NOR2 0.5u NMOS, 0.75u series PMOS (1.5 per device, 0.75 as a series pair); cp inverter 0.5u / 1.2u (its rise opens the slave TGs' NMOS: Q rise); set inverter 0.36u / 0.54u; set pull-downs 0.5u.
- CDL header: Schematic bench at typ (50 ps 20-80 % clock slew, 5 fF on Q), Q after the last edge: clk->Q rise 210.1 ps, fall 196.4 ps (fall 7 % faster).

## Size

21.120 x 3.780 um = 79.834 um2 (44 sites of CoreSite 0.48 um), from `irqsync_sync2s_x1.lef`.

## Timing and power at typ (mos_tt, 1.20 V, 25 C)

From `irqsync_sync2s_x1__typ_1p20V_25C.lib` (time 1ns, capacitance 1 pf, leakage 1pW).

| pin | direction | capacitance | max_transition (in) / max_capacitance (out) | function |
|---|---|---|---|---|
| CLK | input | 0.00292131 | 0.4 | - |
| D | input | 0.0429544 | 0.237474 | - |
| SET_B | input | 0.00229802 | 0.4 | - |
| Q | output | - | 0.0646307 | IQ2 |

Leakage (cell_leakage_power): 648.394.

Minimum clock period (minimum_period): 0.598958.

| arc | type | table | at index_1 | over index_2 (1-D: index_1) | values |
|---|---|---|---|---|---|
| CLK -> CLK | min_pulse_width | rise_constraint | - | 0.05, 0.3 | 0.135905, 0.5 |
| CLK -> CLK | min_pulse_width | fall_constraint | - | 0.05, 0.3 | 0.303304, 0.5 |
|  -> CLK | internal_power when !SET_B|(!((IQ1)^(IQ2))) | rise_power | - | 0.02, 0.1, 0.4 | 0.0148788, 0.0148359, 0.0148857 |
|  -> CLK | internal_power when !SET_B|(!((IQ1)^(IQ2))) | fall_power | - | 0.02, 0.1, 0.4 | 0.0196387, 0.0196201, 0.0197752 |
|  -> CLK | internal_power when !(!SET_B|(!((IQ1)^(IQ2)))) | rise_power | - | - | 0 |
|  -> CLK | internal_power when !(!SET_B|(!((IQ1)^(IQ2)))) | fall_power | - | 0.02, 0.1, 0.4 | 0.0587607, 0.0587102, 0.0594564 |
| CLK -> D | setup_rising | rise_constraint | 0.05 | 0.05, 0.3 | -0.009375, -0.103125 |
| CLK -> D | setup_rising | fall_constraint | 0.05 | 0.05, 0.3 | 0.0203125, -0.0515625 |
| CLK -> D | hold_rising | rise_constraint | 0.05 | 0.05, 0.3 | 0.021875, 0.117188 |
| CLK -> D | hold_rising | fall_constraint | 0.05 | 0.05, 0.3 | -0.0140625, 0.0578125 |
|  -> D | internal_power when !CLK&SET_B | rise_power | - | 0.02, 0.1, 0.4 | 0.000380449, 0.00123023, 0.00728722 |
|  -> D | internal_power when !CLK&SET_B | fall_power | - | 0.02, 0.1, 0.4 | 0.0222835, 0.0300046, 0.0581452 |
|  -> D | internal_power when !CLK&!SET_B | rise_power | - | 0.02, 0.1, 0.4 | -0.00151688, -0.00148193, -0.00096716 |
|  -> D | internal_power when !CLK&!SET_B | fall_power | - | 0.02, 0.1, 0.4 | 0.00449376, 0.00496109, 0.0054874 |
|  -> D | internal_power when CLK&SET_B | rise_power | - | 0.02, 0.1, 0.4 | -0.00150856, -0.00148276, -0.00096205 |
|  -> D | internal_power when CLK&SET_B | fall_power | - | 0.02, 0.1, 0.4 | 0.00449914, 0.00496333, 0.00549194 |
|  -> D | internal_power when CLK&!SET_B | rise_power | - | 0.02, 0.1, 0.4 | -0.0015109, -0.0014827, -0.000967222 |
|  -> D | internal_power when CLK&!SET_B | fall_power | - | 0.02, 0.1, 0.4 | 0.00448891, 0.00496273, 0.00548736 |
| CLK -> SET_B | recovery_rising | rise_constraint | 0.05 | 0.05, 0.3 | 0.309375, 0.350391 |
| CLK -> SET_B | removal_rising | rise_constraint | 0.05 | 0.05, 0.3 | -0.306836, -0.35 |
| SET_B -> SET_B | min_pulse_width | fall_constraint | - | 0.05, 0.3 | 0.310156, 0.5 |
|  -> SET_B | internal_power when !CLK&IQ1&IQ2 | rise_power | - | 0.02, 0.1, 0.4 | 0.0311021, 0.0309327, 0.0309445 |
|  -> SET_B | internal_power when !CLK&IQ1&IQ2 | fall_power | - | 0.02, 0.1, 0.4 | 0.0461009, 0.0459944, 0.0463144 |
|  -> SET_B | internal_power when CLK&IQ1&IQ2 | rise_power | - | 0.02, 0.1, 0.4 | -0.00026803, -0.000413969, -0.000301854 |
|  -> SET_B | internal_power when CLK&IQ1&IQ2 | fall_power | - | 0.02, 0.1, 0.4 | 0.0102604, 0.0102325, 0.0104703 |
|  -> SET_B | internal_power when !(IQ1&IQ2) | rise_power | - | - | 0 |
|  -> SET_B | internal_power when !(IQ1&IQ2) | fall_power | - | - | 0 |
| CLK -> Q | rising_edge | cell_rise | 0.02 | 0.001, 0.005, 0.02, 0.1 | 0.20133, 0.22717, 0.29656, 0.62756 |
| CLK -> Q | rising_edge | rise_transition | 0.02 | 0.001, 0.005, 0.02, 0.1 | 0.03051, 0.05416, 0.13751, 0.60801 |
| CLK -> Q | rising_edge | cell_fall | 0.02 | 0.001, 0.005, 0.02, 0.1 | 0.1736, 0.20073, 0.26564, 0.54011 |
| CLK -> Q | rising_edge | fall_transition | 0.02 | 0.001, 0.005, 0.02, 0.1 | 0.03149, 0.05368, 0.11834, 0.4726 |
| SET_B -> Q | preset | cell_rise | 0.02 | 0.001, 0.005, 0.02, 0.1 | 0.39229, 0.41805, 0.4835, 0.81388 |
| SET_B -> Q | preset | rise_transition | 0.02 | 0.001, 0.005, 0.02, 0.1 | 0.03693, 0.05555, 0.13555, 0.60726 |
| CLK -> Q | internal_power | rise_power | 0.02 | 0.001, 0.005, 0.02, 0.1 | 0.0258464, 0.0259192, 0.025984, 0.0261396 |
| CLK -> Q | internal_power | fall_power | 0.02 | 0.001, 0.005, 0.02, 0.1 | 0.0249671, 0.0251022, 0.0252235, 0.0253334 |
| SET_B -> Q | internal_power | rise_power | 0.02 | 0.001, 0.005, 0.02, 0.1 | 0.146777, 0.14674, 0.146454, 0.146627 |

## Metastability (tau, MTBF)

Tau was not run on this cell. Its stages are the synchronisers' own flop stage (`irqsync.cells.flop.stage`, on in-cell Metal2), not irqsync_dff_x1's Metal1-only stage, so no measured tau applies; the not-met list holds this figure (stage-1 tau).

From `reports/performance.md`:

| cell | area (um²) | clk→Q rise / fall (ps) | setup rise / fall (ps) | hold rise / fall (ps) | async (ps) | energy static / toggling (fJ) | leakage (pW) |
|---|---|---|---|---|---|---|---|
| irqsync_sync2s_x1 | 79.83 | 240.6 / 214.1 | -9.4 / 20.3 | 21.9 / -14.1 | SET_B: 392.3 / 309.4 / -306.8 | 35.19 / 109.71 | 648 |

| cell | constraints from | own setup rise / fall (ps) | x1's (in the Liberty) (ps) |
|---|---|---|---|
| irqsync_sync2s_x2 | irqsync_sync2s_x1 | -9.4 / 19.5 | -9.4 / 20.3 |

| cell | area (um²) | clk→Q rise / fall (ps) | setup rise / fall (ps) | hold rise / fall (ps) | async (ps) | energy static / toggling (fJ) | leakage (pW) |
|---|---|---|---|---|---|---|---|
| irqsync_sync2s_x1 | 79.83 | 375.8 / 332.1 | -25.0 / 28.1 | 43.8 / -18.8 | SET_B: 678.0 / 480.8 / -479.5 | 27.79 / 86.15 | 3783 |

| cell | constraints from | own setup rise / fall (ps) | x1's (in the Liberty) (ps) |
|---|---|---|---|
| irqsync_sync2s_x2 | irqsync_sync2s_x1 | -25.0 / 27.3 | -25.0 / 28.1 |

| cell | area (um²) | clk→Q rise / fall (ps) | setup rise / fall (ps) | hold rise / fall (ps) | async (ps) | energy static / toggling (fJ) | leakage (pW) |
|---|---|---|---|---|---|---|---|
| irqsync_sync2s_x1 | 79.83 | 165.9 / 147.1 | -4.7 / 15.6 | 14.1 / -10.9 | SET_B: 264.9 / 208.3 / -207.2 | 44.08 / 139.53 | 1142 |

| cell | constraints from | own setup rise / fall (ps) | x1's (in the Liberty) (ps) |
|---|---|---|---|
| irqsync_sync2s_x2 | irqsync_sync2s_x1 | -4.7 / 14.8 | -4.7 / 15.6 |
