# irqsync_sync3r_x1_dh

**Function.** 3-stage synchroniser on two rows (double height, the circuit of irqsync_sync3r_x1), asynchronous active-low reset. RESET_B=0 clears every stage (Q=0) without a clock; else Q = D delayed by 3 rising CLK edges.

## Pins

| pin | LEF direction | LEF use | Verilog | Metal1 pin shape (um) |
|---|---|---|---|---|
| Q | OUTPUT | SIGNAL | output | (16.935, 4.770) - (17.145, 6.400) |
| CLK | INPUT | SIGNAL | input | (9.690, 1.535) - (10.190, 1.825) |
| D | INPUT | SIGNAL | input | (4.790, 1.160) - (5.630, 2.790) |
| RESET_B | INPUT | SIGNAL | input | (8.535, 1.535) - (9.170, 1.825) |
| VDD | INOUT | POWER | not in model (supply) | (0.000, 2.080) - (18.240, 5.480) |
| VSS | INOUT | GROUND | not in model (supply) | (0.000, -0.220) - (18.240, 7.780) |

## Schematic

- Subckt `irqsync_sync3r_x1_dh Q CLK D RESET_B VDD VSS`: 71 transistors (37 NMOS, 34 PMOS), total W 16.68 um NMOS / 23.22 um PMOS.
- Median Wp/Wn of the complementary pairs: 1.5.
- CDL header: Sizing as irqsync_sync3r_x1: PMOS/NMOS ratio 1.5 in every inverter and TG but the cp driver (2.4).
- CDL header: Extracted (Magic RC) bench at typ (50 ps slews, 5 fF on Q), build/char/*__typ.json: clk->Q rise 282.2 ps, fall 238.9 ps (irqsync_sync3r_x1: 277.4 / 232.0 ps; the longer cross-row wiring of q1, cn, cp and rst).

## Size

18.240 x 7.560 um = 137.894 um2 (38 sites of CoreSite 0.48 um), from `irqsync_sync3r_x1_dh.lef`.

## Timing and power at typ (mos_tt, 1.20 V, 25 C)

From `irqsync_sync3r_x1_dh__typ_1p20V_25C.lib` (time 1ns, capacitance 1 pf, leakage 1pW).

| pin | direction | capacitance | max_transition (in) / max_capacitance (out) | function |
|---|---|---|---|---|
| CLK | input | 0.00294367 | 0.4 | - |
| D | input | 0.0430747 | 0.235559 | - |
| RESET_B | input | 0.00226802 | 0.4 | - |
| Q | output | - | 0.0645257 | IQ3 |

Leakage (cell_leakage_power): 917.229.

Minimum clock period (minimum_period): 0.755208.

| arc | type | table | at index_1 | over index_2 (1-D: index_1) | values |
|---|---|---|---|---|---|
| CLK -> CLK | min_pulse_width | rise_constraint | - | 0.05, 0.3 | 0.156657, 0.5 |
| CLK -> CLK | min_pulse_width | fall_constraint | - | 0.05, 0.3 | 0.375244, 0.5 |
|  -> CLK | internal_power when !RESET_B|(!((IQ2)^(IQ3))) | rise_power | - | 0.02, 0.1, 0.4 | 0.0286076, 0.0285193, 0.0285412 |
|  -> CLK | internal_power when !RESET_B|(!((IQ2)^(IQ3))) | fall_power | - | 0.02, 0.1, 0.4 | 0.043494, 0.0435007, 0.0436251 |
|  -> CLK | internal_power when !(!RESET_B|(!((IQ2)^(IQ3)))) | rise_power | - | - | 0 |
|  -> CLK | internal_power when !(!RESET_B|(!((IQ2)^(IQ3)))) | fall_power | - | 0.02, 0.1, 0.4 | 0.0887093, 0.0886993, 0.0890461 |
| CLK -> D | setup_rising | rise_constraint | 0.05 | 0.05, 0.3 | -0.0265625, -0.129687 |
| CLK -> D | setup_rising | fall_constraint | 0.05 | 0.05, 0.3 | 0.009375, -0.075 |
| CLK -> D | hold_rising | rise_constraint | 0.05 | 0.05, 0.3 | 0.040625, 0.14375 |
| CLK -> D | hold_rising | fall_constraint | 0.05 | 0.05, 0.3 | -0.003125, 0.0828125 |
|  -> D | internal_power when !CLK&RESET_B | rise_power | - | 0.02, 0.1, 0.4 | 0.000664802, 0.0014717, 0.00766633 |
|  -> D | internal_power when !CLK&RESET_B | fall_power | - | 0.02, 0.1, 0.4 | 0.0212198, 0.0290032, 0.0571756 |
|  -> D | internal_power when !CLK&!RESET_B | rise_power | - | 0.02, 0.1, 0.4 | -0.00146485, -0.00148354, -0.000967204 |
|  -> D | internal_power when !CLK&!RESET_B | fall_power | - | 0.02, 0.1, 0.4 | 0.0045307, 0.00494248, 0.00548077 |
|  -> D | internal_power when CLK&RESET_B | rise_power | - | 0.02, 0.1, 0.4 | -0.00145157, -0.0014856, -0.000961561 |
|  -> D | internal_power when CLK&RESET_B | fall_power | - | 0.02, 0.1, 0.4 | 0.00453065, 0.00495569, 0.00548416 |
|  -> D | internal_power when CLK&!RESET_B | rise_power | - | 0.02, 0.1, 0.4 | -0.00146118, -0.00148418, -0.000967242 |
|  -> D | internal_power when CLK&!RESET_B | fall_power | - | 0.02, 0.1, 0.4 | 0.0045274, 0.00494393, 0.00548075 |
| CLK -> RESET_B | recovery_rising | rise_constraint | 0.05 | 0.05, 0.3 | 0.417773, 0.441211 |
| CLK -> RESET_B | removal_rising | rise_constraint | 0.05 | 0.05, 0.3 | -0.416406, -0.439648 |
| RESET_B -> RESET_B | min_pulse_width | fall_constraint | - | 0.05, 0.3 | 0.346143, 0.5 |
|  -> RESET_B | internal_power when !CLK&!IQ1&!IQ2&!IQ3 | rise_power | - | 0.02, 0.1, 0.4 | 0.0305116, 0.0303723, 0.0303323 |
|  -> RESET_B | internal_power when !CLK&!IQ1&!IQ2&!IQ3 | fall_power | - | 0.02, 0.1, 0.4 | 0.0527688, 0.0527118, 0.0528153 |
|  -> RESET_B | internal_power when CLK&!IQ1&!IQ2&!IQ3 | rise_power | - | 0.02, 0.1, 0.4 | -0.000243728, -0.00036937, -0.000331925 |
|  -> RESET_B | internal_power when CLK&!IQ1&!IQ2&!IQ3 | fall_power | - | 0.02, 0.1, 0.4 | 0.0156687, 0.0156368, 0.0157948 |
|  -> RESET_B | internal_power when !(!IQ1&!IQ2&!IQ3) | rise_power | - | - | 0 |
|  -> RESET_B | internal_power when !(!IQ1&!IQ2&!IQ3) | fall_power | - | - | 0 |
| CLK -> Q | rising_edge | cell_rise | 0.02 | 0.001, 0.005, 0.02, 0.1 | 0.242467, 0.268767, 0.338367, 0.669567 |
| CLK -> Q | rising_edge | rise_transition | 0.02 | 0.001, 0.005, 0.02, 0.1 | 0.0323, 0.0554, 0.1383, 0.6085 |
| CLK -> Q | rising_edge | cell_fall | 0.02 | 0.001, 0.005, 0.02, 0.1 | 0.199067, 0.225767, 0.290467, 0.565267 |
| CLK -> Q | rising_edge | fall_transition | 0.02 | 0.001, 0.005, 0.02, 0.1 | 0.0317, 0.0536, 0.1183, 0.4733 |
| RESET_B -> Q | clear | cell_fall | 0.02 | 0.001, 0.005, 0.02, 0.1 | 0.49178, 0.52018, 0.58544, 0.8613 |
| RESET_B -> Q | clear | fall_transition | 0.02 | 0.001, 0.005, 0.02, 0.1 | 0.03613, 0.05717, 0.12029, 0.4736 |
| CLK -> Q | internal_power | rise_power | 0.02 | 0.001, 0.005, 0.02, 0.1 | 0.0314609, 0.0315148, 0.0315865, 0.0317544 |
| CLK -> Q | internal_power | fall_power | 0.02 | 0.001, 0.005, 0.02, 0.1 | 0.0305768, 0.0306961, 0.0308128, 0.0309356 |
| RESET_B -> Q | internal_power | fall_power | 0.02 | 0.001, 0.005, 0.02, 0.1 | 0.212449, 0.21252, 0.212328, 0.212508 |

## Metastability (tau, MTBF)

Tau was not run on this cell. Its stages are the synchronisers' own flop stage (`irqsync.cells.flop.stage`, on in-cell Metal2), not irqsync_dff_x1's Metal1-only stage, so no measured tau applies; the not-met list holds this figure (stage-1 tau).

From `reports/performance.md`:

| cell | area (um²) | clk→Q rise / fall (ps) | setup rise / fall (ps) | hold rise / fall (ps) | async (ps) | energy static / toggling (fJ) | leakage (pW) |
|---|---|---|---|---|---|---|---|
| irqsync_sync3r_x1_dh | 137.89 | 282.3 / 239.3 | -26.6 / 9.4 | 40.6 / -3.1 | RESET_B: 491.8 / 417.8 / -416.4 | 47.14 / 179.50 | 917 |

| cell | area (um²) | clk→Q rise / fall (ps) | setup rise / fall (ps) | hold rise / fall (ps) | async (ps) | energy static / toggling (fJ) | leakage (pW) |
|---|---|---|---|---|---|---|---|
| irqsync_sync3r_x1_dh | 137.89 | 443.8 / 374.0 | -53.1 / 10.9 | 73.4 / 0.0 | RESET_B: 821.0 / 656.5 / -655.5 | 37.13 / 140.32 | 5128 |

| cell | area (um²) | clk→Q rise / fall (ps) | setup rise / fall (ps) | hold rise / fall (ps) | async (ps) | energy static / toggling (fJ) | leakage (pW) |
|---|---|---|---|---|---|---|---|
| irqsync_sync3r_x1_dh | 137.89 | 193.0 / 163.7 | -17.2 / 7.8 | 26.6 / -3.1 | RESET_B: 326.3 / 277.1 / -275.3 | 58.98 / 228.88 | 1645 |
