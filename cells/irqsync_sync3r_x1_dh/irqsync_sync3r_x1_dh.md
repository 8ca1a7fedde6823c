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

- Subckt `irqsync_sync3r_x1_dh CLK D RESET_B Q VDD VSS`: 71 transistors (37 NMOS, 34 PMOS), total W 16.68 um NMOS / 23.22 um PMOS.
- Median Wp/Wn of the complementary pairs: 1.5.
- CDL header: Sizing as irqsync_sync3r_x1: PMOS/NMOS ratio 1.5 in every inverter and TG but the cp driver (2.4).
- CDL header: Extracted (Magic RC) bench at typ (50 ps slews, 5 fF on Q), build/char/*__typ.json: clk->Q rise 282.2 ps, fall 238.9 ps (irqsync_sync3r_x1: 277.4 / 232.0 ps; the longer cross-row wiring of q1, cn, cp and rst).

## Size

18.240 x 7.560 um = 137.894 um2 (38 sites of CoreSite 0.48 um), from `irqsync_sync3r_x1_dh.lef`.

## Timing and power at typ (mos_tt, 1.20 V, 25 C)

From `irqsync_sync3r_x1_dh__typ_1p20V_25C.lib` (time 1ns, capacitance 1 pf, leakage 1pW).

| pin | direction | capacitance | function |
|---|---|---|---|
| CLK | input | 0.00293518 | - |
| D | input | 0.0430747 | - |
| RESET_B | input | 0.00226705 | - |
| Q | output | - | IQ3 |

Leakage (cell_leakage_power): 917.229.

| arc | type | table | at index_1 | over index_2 (1-D: index_1) | values |
|---|---|---|---|---|---|
|  -> CLK | internal_power when !RESET_B|(!((IQ2)^(IQ3))) | rise_power | - | 0.02, 0.1, 0.4 | 0.020614, 0.0205608, 0.0205639 |
|  -> CLK | internal_power when !RESET_B|(!((IQ2)^(IQ3))) | fall_power | - | 0.02, 0.1, 0.4 | 0.0265601, 0.0265223, 0.0265069 |
|  -> CLK | internal_power when !(!RESET_B|(!((IQ2)^(IQ3)))) | rise_power | - | - | 0 |
|  -> CLK | internal_power when !(!RESET_B|(!((IQ2)^(IQ3)))) | fall_power | - | 0.02, 0.1, 0.4 | 0.0265601, 0.0265223, 0.0265069 |
| CLK -> D | setup_rising | rise_constraint | 0.05 | 0.05 | -0.0265625 |
| CLK -> D | setup_rising | fall_constraint | 0.05 | 0.05 | 0.009375 |
| CLK -> D | hold_rising | rise_constraint | 0.05 | 0.05 | 0.040625 |
| CLK -> D | hold_rising | fall_constraint | 0.05 | 0.05 | -0.003125 |
| CLK -> RESET_B | recovery_rising | rise_constraint | 0.05 | 0.05 | 0.417773 |
| CLK -> RESET_B | removal_rising | rise_constraint | 0.05 | 0.05 | -0.416406 |
| CLK -> Q | rising_edge | cell_rise | 0.02 | 0.001, 0.005, 0.02 | 0.241567, 0.268067, 0.338367 |
| CLK -> Q | rising_edge | rise_transition | 0.02 | 0.001, 0.005, 0.02 | 0.0346, 0.0569, 0.1383 |
| CLK -> Q | rising_edge | cell_fall | 0.02 | 0.001, 0.005, 0.02 | 0.197967, 0.224667, 0.290467 |
| CLK -> Q | rising_edge | fall_transition | 0.02 | 0.001, 0.005, 0.02 | 0.0334, 0.0545, 0.1183 |
| RESET_B -> Q | clear | cell_fall | 0.02 | 0.001, 0.005, 0.02 | 0.48991, 0.51829, 0.58544 |
| RESET_B -> Q | clear | fall_transition | 0.02 | 0.001, 0.005, 0.02 | 0.03776, 0.0584, 0.12029 |
| CLK -> Q | internal_power | rise_power | 0.02 | 0.001, 0.005, 0.02 | 0.0314144, 0.0314615, 0.0315781 |
| CLK -> Q | internal_power | fall_power | 0.02 | 0.001, 0.005, 0.02 | 0.0305161, 0.0306282, 0.0308044 |
| RESET_B -> Q | internal_power | fall_power | 0.02 | 0.001, 0.005, 0.02 | 0.212102, 0.212164, 0.212327 |

## Metastability (tau, MTBF)

Tau was not run on this cell. Its stages are the irqsync_dff_x1 stage (plus, in a synchroniser, one reset/set NMOS on a master node, which adds capacitance there); that flop's tau: 22.4 ps (`build/char/irqsync_dff_x1__fast.json`), 85.0 ps (`build/char/irqsync_dff_x1__slow.json`), 44.5 ps (`build/char/irqsync_dff_x1__typ.json`); see `irqsync_dff_x1.md`.

From `reports/performance.md`:

| cell | area (um²) | clk→Q rise / fall (ps) | setup rise / fall (ps) | hold rise / fall (ps) | async (ps) | energy static / toggling (fJ) | leakage (pW) |
|---|---|---|---|---|---|---|---|
| irqsync_sync3r_x1_dh | 137.89 | 282.3 / 239.0 | -26.6 / 9.4 | 40.6 / -3.1 | RESET_B: 489.9 / 417.8 / -416.4 | 62.45 / 176.54 | 917 |

| cell | area (um²) | clk→Q rise / fall (ps) | setup rise / fall (ps) | hold rise / fall (ps) | async (ps) | energy static / toggling (fJ) | leakage (pW) |
|---|---|---|---|---|---|---|---|
| irqsync_sync3r_x1_dh | 137.89 | 443.4 / 373.4 | -50.0 / 15.6 | 71.9 / -6.2 | RESET_B: 819.0 / 656.5 / -655.5 | 40.31 / 119.00 | 5128 |

| cell | area (um²) | clk→Q rise / fall (ps) | setup rise / fall (ps) | hold rise / fall (ps) | async (ps) | energy static / toggling (fJ) | leakage (pW) |
|---|---|---|---|---|---|---|---|
| irqsync_sync3r_x1_dh | 137.89 | 193.5 / 163.7 | -17.2 / 7.8 | 26.6 / -3.1 | RESET_B: 324.4 / 277.1 / -275.3 | 68.98 / 206.59 | 1645 |
