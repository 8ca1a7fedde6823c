# irqsync_sync2s_x2

**Function.** 2-stage synchroniser, asynchronous active-low set. SET_B=0 presets every stage (Q=1) without a clock; else Q = D delayed by 2 rising CLK edges.

## Pins

| pin | LEF direction | LEF use | Verilog | Metal1 pin shape (um) |
|---|---|---|---|---|
| Q | OUTPUT | SIGNAL | output | (0.365, 1.160) - (1.035, 2.790) |
| CLK | INPUT | SIGNAL | input | (18.795, 1.535) - (19.295, 1.825) |
| D | INPUT | SIGNAL | input | (13.540, 1.160) - (14.380, 2.790) |
| SET_B | INPUT | SIGNAL | input | (17.775, 1.535) - (18.275, 1.825) |
| VDD | INOUT | POWER | not in model (supply) | (0.000, 2.080) - (21.600, 4.000) |
| VSS | INOUT | GROUND | not in model (supply) | (0.000, -0.220) - (21.600, 1.420) |

## Schematic

- Subckt `irqsync_sync2s_x2 Q CLK D SET_B VDD VSS`: 52 transistors (27 NMOS, 25 PMOS), total W 12.24 um NMOS / 17.31 um PMOS.
- Median Wp/Wn of the complementary pairs: 1.5.
- CDL header: Sizing unit NMOS 0.25u / PMOS 0.375u: PMOS/NMOS ratio 1.5 in every inverter and TG but the cp driver (2.4).
- CDL header: Pair, write TGs, data and output inverters 2x unit (0.5u / 0.75u); slave 0.36u / 0.54u; NOR2 0.5u NMOS, 0.75u series PMOS (1.5 per device, 0.75 as a series pair); cp inverter 0.5u / 1.2u (its rise opens the slave TGs' NMOS: Q rise); set inverter 0.36u / 0.54u; set pull-downs 0.5u.
- CDL header: Schematic bench at typ (50 ps 20-80 % clock slew, 5 fF on Q), Q after the last edge: clk->Q rise 212.4 ps, fall 210.4 ps (fall 1 % faster).

## Size

21.600 x 3.780 um = 81.648 um2 (45 sites of CoreSite 0.48 um), from `irqsync_sync2s_x2.lef`.

## Timing and power at typ (mos_tt, 1.20 V, 25 C)

From `irqsync_sync2s_x2__typ_1p20V_25C.lib` (time 1ns, capacitance 1 pf, leakage 1pW).

| pin | direction | capacitance | max_transition (in) / max_capacitance (out) | function |
|---|---|---|---|---|
| CLK | input | 0.00292672 | 0.4 | - |
| D | input | 0.0429392 | 0.237279 | - |
| SET_B | input | 0.00227826 | 0.4 | - |
| Q | output | - | 0.1 | IQ2 |

Leakage (cell_leakage_power): 683.412.

Minimum clock period (minimum_period): 0.598958.

| arc | type | table | at index_1 | over index_2 (1-D: index_1) | values |
|---|---|---|---|---|---|
| CLK -> CLK | min_pulse_width | rise_constraint | - | 0.05, 0.3 | 0.135905, 0.5 |
| CLK -> CLK | min_pulse_width | fall_constraint | - | 0.05, 0.3 | 0.303304, 0.5 |
|  -> CLK | internal_power when !SET_B|(!((IQ1)^(IQ2))) | rise_power | - | 0.02, 0.1, 0.4 | 0.0148774, 0.0148345, 0.0148834 |
|  -> CLK | internal_power when !SET_B|(!((IQ1)^(IQ2))) | fall_power | - | 0.02, 0.1, 0.4 | 0.0196328, 0.0196139, 0.0197685 |
|  -> CLK | internal_power when !(!SET_B|(!((IQ1)^(IQ2)))) | rise_power | - | - | 0 |
|  -> CLK | internal_power when !(!SET_B|(!((IQ1)^(IQ2)))) | fall_power | - | 0.02, 0.1, 0.4 | 0.0587379, 0.0586871, 0.0594352 |
| CLK -> D | setup_rising | rise_constraint | 0.05 | 0.05, 0.3 | -0.009375, -0.103125 |
| CLK -> D | setup_rising | fall_constraint | 0.05 | 0.05, 0.3 | 0.0203125, -0.0515625 |
| CLK -> D | hold_rising | rise_constraint | 0.05 | 0.05, 0.3 | 0.021875, 0.117188 |
| CLK -> D | hold_rising | fall_constraint | 0.05 | 0.05, 0.3 | -0.0140625, 0.0578125 |
|  -> D | internal_power when !CLK&SET_B | rise_power | - | 0.02, 0.1, 0.4 | 0.000383452, 0.00123377, 0.00729159 |
|  -> D | internal_power when !CLK&SET_B | fall_power | - | 0.02, 0.1, 0.4 | 0.0222722, 0.0299929, 0.0581322 |
|  -> D | internal_power when !CLK&!SET_B | rise_power | - | 0.02, 0.1, 0.4 | -0.00151452, -0.00147881, -0.000963851 |
|  -> D | internal_power when !CLK&!SET_B | fall_power | - | 0.02, 0.1, 0.4 | 0.00448926, 0.00495548, 0.0054821 |
|  -> D | internal_power when CLK&SET_B | rise_power | - | 0.02, 0.1, 0.4 | -0.0015058, -0.00147965, -0.000958723 |
|  -> D | internal_power when CLK&SET_B | fall_power | - | 0.02, 0.1, 0.4 | 0.00449424, 0.0049578, 0.00548668 |
|  -> D | internal_power when CLK&!SET_B | rise_power | - | 0.02, 0.1, 0.4 | -0.00150846, -0.00147959, -0.000963911 |
|  -> D | internal_power when CLK&!SET_B | fall_power | - | 0.02, 0.1, 0.4 | 0.00448433, 0.00495715, 0.00548208 |
| CLK -> SET_B | recovery_rising | rise_constraint | 0.05 | 0.05, 0.3 | 0.309375, 0.350391 |
| CLK -> SET_B | removal_rising | rise_constraint | 0.05 | 0.05, 0.3 | -0.306836, -0.35 |
| SET_B -> SET_B | min_pulse_width | fall_constraint | - | 0.05, 0.3 | 0.310156, 0.5 |
|  -> SET_B | internal_power when !CLK&IQ1&IQ2 | rise_power | - | 0.02, 0.1, 0.4 | 0.0310909, 0.0309209, 0.0309325 |
|  -> SET_B | internal_power when !CLK&IQ1&IQ2 | fall_power | - | 0.02, 0.1, 0.4 | 0.0460879, 0.0459816, 0.0463006 |
|  -> SET_B | internal_power when CLK&IQ1&IQ2 | rise_power | - | 0.02, 0.1, 0.4 | -0.00026789, -0.000413956, -0.000301409 |
|  -> SET_B | internal_power when CLK&IQ1&IQ2 | fall_power | - | 0.02, 0.1, 0.4 | 0.0102512, 0.0102232, 0.010461 |
|  -> SET_B | internal_power when !(IQ1&IQ2) | rise_power | - | - | 0 |
|  -> SET_B | internal_power when !(IQ1&IQ2) | fall_power | - | - | 0 |
| CLK -> Q | rising_edge | cell_rise | 0.02 | 0.001, 0.005, 0.02, 0.1 | 0.21084, 0.22836, 0.27163, 0.44357 |
| CLK -> Q | rising_edge | rise_transition | 0.02 | 0.001, 0.005, 0.02, 0.1 | 0.03241, 0.04569, 0.08839, 0.31433 |
| CLK -> Q | rising_edge | cell_fall | 0.02 | 0.001, 0.005, 0.02, 0.1 | 0.19514, 0.21435, 0.2593, 0.41222 |
| CLK -> Q | rising_edge | fall_transition | 0.02 | 0.001, 0.005, 0.02, 0.1 | 0.03711, 0.05067, 0.0877, 0.25634 |
| SET_B -> Q | preset | cell_rise | 0.02 | 0.001, 0.005, 0.02, 0.1 | 0.40845, 0.42533, 0.46444, 0.63328 |
| SET_B -> Q | preset | rise_transition | 0.02 | 0.001, 0.005, 0.02, 0.1 | 0.03628, 0.04661, 0.08574, 0.31186 |
| CLK -> Q | internal_power | rise_power | 0.02 | 0.001, 0.005, 0.02, 0.1 | 0.0286212, 0.0286618, 0.0287844, 0.0291276 |
| CLK -> Q | internal_power | fall_power | 0.02 | 0.001, 0.005, 0.02, 0.1 | 0.0277758, 0.0278059, 0.0280298, 0.0283837 |
| SET_B -> Q | internal_power | rise_power | 0.02 | 0.001, 0.005, 0.02, 0.1 | 0.150954, 0.150851, 0.15044, 0.150656 |

## Metastability (tau, MTBF)

Tau was not run on this cell. Its stages are the synchronisers' own flop stage (`irqsync.cells.flop.stage`, on in-cell Metal2), not irqsync_dff_x1's Metal1-only stage, so no measured tau applies; the not-met list holds this figure (stage-1 tau).

From `reports/performance.md`:

| cell | area (um²) | clk→Q rise / fall (ps) | setup rise / fall (ps) | hold rise / fall (ps) | async (ps) | energy static / toggling (fJ) | leakage (pW) |
|---|---|---|---|---|---|---|---|
| irqsync_sync2s_x2 | 81.65 | 241.8 / 227.7 | -9.4 / 19.5 | 21.9 / -14.1 | SET_B: 408.4 / 309.4 / -306.8 | 35.18 / 112.54 | 683 |

| cell | constraints from | own setup rise / fall (ps) | x1's (in the Liberty) (ps) |
|---|---|---|---|
| irqsync_sync2s_x2 | irqsync_sync2s_x1 | -9.4 / 19.5 | -9.4 / 20.3 |

| cell | area (um²) | clk→Q rise / fall (ps) | setup rise / fall (ps) | hold rise / fall (ps) | async (ps) | energy static / toggling (fJ) | leakage (pW) |
|---|---|---|---|---|---|---|---|
| irqsync_sync2s_x2 | 81.65 | 378.4 / 351.8 | -25.0 / 27.3 | 43.8 / -18.8 | SET_B: 706.7 / 480.8 / -479.5 | 27.78 / 88.27 | 3941 |

| cell | constraints from | own setup rise / fall (ps) | x1's (in the Liberty) (ps) |
|---|---|---|---|
| irqsync_sync2s_x2 | irqsync_sync2s_x1 | -25.0 / 27.3 | -25.0 / 28.1 |

| cell | area (um²) | clk→Q rise / fall (ps) | setup rise / fall (ps) | hold rise / fall (ps) | async (ps) | energy static / toggling (fJ) | leakage (pW) |
|---|---|---|---|---|---|---|---|
| irqsync_sync2s_x2 | 81.65 | 166.8 / 155.8 | -4.7 / 14.8 | 14.1 / -10.9 | SET_B: 276.9 / 208.3 / -207.2 | 44.07 / 143.54 | 1206 |

| cell | constraints from | own setup rise / fall (ps) | x1's (in the Liberty) (ps) |
|---|---|---|---|
| irqsync_sync2s_x2 | irqsync_sync2s_x1 | -4.7 / 14.8 | -4.7 / 15.6 |
