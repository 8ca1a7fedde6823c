# irqsync_dff_x1

**Function.** rising-edge D flip-flop, no reset (single drive). Q <= D at posedge CLK.

## Pins

| pin | LEF direction | LEF use | Verilog | Metal1 pin shape (um) |
|---|---|---|---|---|
| Q | OUTPUT | SIGNAL | output | (0.135, 1.160) - (0.345, 2.790) |
| CLK | INPUT | SIGNAL | input | (7.880, 1.535) - (8.505, 1.825) |
| D | INPUT | SIGNAL | input | (4.310, 1.160) - (5.150, 2.790) |
| VDD | INOUT | POWER | not in model (supply) | (0.000, 2.080) - (10.080, 4.000) |
| VSS | INOUT | GROUND | not in model (supply) | (0.000, -0.220) - (10.080, 1.420) |

## Schematic

- Subckt `irqsync_dff_x1 CLK D Q VDD VSS`: 24 transistors (12 NMOS, 12 PMOS), total W 5.16 um NMOS / 7.74 um PMOS.
- Median Wp/Wn of the complementary pairs: 1.5.
- CDL header: Sizing unit NMOS 0.25u / PMOS 0.375u: PMOS/NMOS ratio 1.5 in every stage.
- CDL header: Schematic bench at typ (50 ps slew, 5 fF): clk->Q rise 193.7 ps, fall 175.4 ps (fall 9 % faster); tau 37.3 ps against 64.1 ps for sg13g2_dfrbp_1 in the same bench.

## Size

10.080 x 3.780 um = 38.102 um2 (21 sites of CoreSite 0.48 um), from `irqsync_dff_x1.lef`.

## Timing and power at typ (mos_tt, 1.20 V, 25 C)

From `irqsync_dff_x1__typ_1p20V_25C.lib` (time 1ns, capacitance 1 pf, leakage 1pW).

| pin | direction | capacitance | function |
|---|---|---|---|
| CLK | input | 0.00215295 | - |
| D | input | 0.00569364 | - |
| Q | output | - | IQ1 |

Leakage (cell_leakage_power): 267.436.

| arc | type | table | at index_1 | over index_2 (1-D: index_1) | values |
|---|---|---|---|---|---|
|  -> CLK | internal_power | rise_power | - | - | 0.00717547 |
|  -> CLK | internal_power | fall_power | - | - | 0.00998569 |
| CLK -> D | setup_rising | rise_constraint | 0.05 | 0.05, 0.3 | 0.0046875, -0.0804687 |
| CLK -> D | setup_rising | fall_constraint | 0.05 | 0.05, 0.3 | 0.034375, -0.0203125 |
| CLK -> D | hold_rising | rise_constraint | 0.05 | 0.05, 0.3 | -0.0179687, 0.0367188 |
| CLK -> D | hold_rising | fall_constraint | 0.05 | 0.05, 0.3 | 0.0476563, 0.125781 |
| CLK -> Q | rising_edge | cell_rise | 0.02 | 0.001, 0.005, 0.02 | 0.18223, 0.20815, 0.27799 |
| CLK -> Q | rising_edge | rise_transition | 0.02 | 0.001, 0.005, 0.02 | 0.03349, 0.05585, 0.13769 |
| CLK -> Q | rising_edge | cell_fall | 0.02 | 0.001, 0.005, 0.02 | 0.15083, 0.17758, 0.24321 |
| CLK -> Q | rising_edge | fall_transition | 0.02 | 0.001, 0.005, 0.02 | 0.03297, 0.05429, 0.1181 |
| CLK -> Q | internal_power | rise_power | 0.02 | 0.001, 0.005, 0.02 | 0.0178429, 0.0179002, 0.0180281 |
| CLK -> Q | internal_power | fall_power | 0.02 | 0.001, 0.005, 0.02 | 0.0167728, 0.0169139, 0.0170878 |

## Metastability (tau, MTBF)

- `build/char/irqsync_dff_x1__slow.json`: vdd = 1.08, temp = 125, stages = 1, clkq_rise = 3.465e-10, clkq_fall = 2.963e-10, tran_rise = 8.622e-11, tran_fall = 8.625e-11, setup_rise = -3.906e-12, setup_fall = 5e-11, hold_rise = -2.188e-11, hold_fall = 7.422e-11, energy_static = 1.364e-14, energy_toggling = 3.244e-14, e_clk_rise = 5.752e-15, e_clk_fall = 7.887e-15, leakage = 1.616e-09, cap_clk = 1.933e-15, cap_d = 4.632e-15, max_toggle = 1.45e+09, tau = 8.519e-11, T0 = 5.705e-10
- `build/char/irqsync_dff_x1__slow.json[tau_rise]`: balance = -1.375e-11, bracket = 7.296e-17, tau = 8.519e-11, tau_stderr = 6.002e-13, a = -1.872e-09, r2 = 0.9999, n_fit = 4, fit_upto = 3.162e-14, resid_rms = 1.093e-12, resid_max = 1.731e-12, T0 = 5.705e-10
- `build/char/irqsync_dff_x1__typ.json`: vdd = 1.2, temp = 25, stages = 1, clkq_rise = 2.225e-10, clkq_fall = 1.916e-10, tran_rise = 5.597e-11, tran_fall = 5.425e-11, setup_rise = 3.906e-12, setup_fall = 3.438e-11, hold_rise = -1.797e-11, hold_fall = 4.766e-11, energy_static = 1.716e-14, energy_toggling = 4.095e-14, e_clk_rise = 7.175e-15, e_clk_fall = 9.986e-15, leakage = 2.674e-10, cap_clk = 2.153e-15, cap_d = 5.694e-15, max_toggle = 2.236e+09, tau = 4.497e-11, T0 = 9.002e-10
- `build/char/irqsync_dff_x1__typ.json[tau_rise]`: balance = -1.496e-12, bracket = 7.296e-17, tau = 4.497e-11, tau_stderr = 3.104e-13, a = -9.677e-10, r2 = 0.9999, n_fit = 4, fit_upto = 3.162e-14, resid_rms = 5.651e-13, resid_max = 7.24e-13, T0 = 9.002e-10

![clock-to-Q vs ln offset](irqsync_dff_x1.png)

Clock-to-Q against ln(offset) from `build/char/irqsync_dff_x1__typ.json[tau_rise]`.

From `reports/performance.md`:

| cell | area (um²) | clk→Q rise / fall (ps) | setup rise / fall (ps) | hold rise / fall (ps) | async (ps) | energy static / toggling (fJ) | leakage (pW) |
|---|---|---|---|---|---|---|---|
| irqsync_dff_x1 | 38.10 | 222.5 / 191.6 | 3.9 / 34.4 | -18.0 / 47.7 | –: – / – / – | 17.16 / 40.95 | 267 |

| cell | constraints from | own setup rise / fall (ps) | x1's (in the Liberty) (ps) |
|---|---|---|---|
| irqsync_dff_x2 | irqsync_dff_x1 | 5.5 / 33.6 | 4.7 / 34.4 |

| cell | area (um²) | clk→Q rise / fall (ps) | setup rise / fall (ps) | hold rise / fall (ps) | async (ps) | energy static / toggling (fJ) | leakage (pW) |
|---|---|---|---|---|---|---|---|
| irqsync_dff_x1 | 38.10 | 346.5 / 296.3 | -3.9 / 50.0 | -21.9 / 74.2 | –: – / – / – | 13.64 / 32.44 | 1616 |

| cell | constraints from | own setup rise / fall (ps) | x1's (in the Liberty) (ps) |
|---|---|---|---|
| irqsync_dff_x2 | irqsync_dff_x1 | -3.1 / 49.2 | -3.9 / 50.0 |

| cell | area (um²) | clk→Q rise / fall (ps) | setup rise / fall (ps) | hold rise / fall (ps) | async (ps) | energy static / toggling (fJ) | leakage (pW) |
|---|---|---|---|---|---|---|---|
| irqsync_dff_x1 | 38.10 | 153.1 / 131.6 | 4.7 / 26.6 | -15.6 / 31.3 | –: – / – / – | 21.29 / 51.81 | 445 |

| cell | constraints from | own setup rise / fall (ps) | x1's (in the Liberty) (ps) |
|---|---|---|---|
| irqsync_dff_x2 | irqsync_dff_x1 | 5.5 / 25.8 | 4.7 / 26.6 |
