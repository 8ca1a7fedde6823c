# irqsync_dff_x1

**Function.** rising-edge D flip-flop, no reset (single drive). Q <= D at posedge CLK.

## Pins

| pin | LEF direction | LEF use | Verilog | Metal1 pin shape (um) |
|---|---|---|---|---|
| Q | OUTPUT | SIGNAL | output | (2.535, 0.740) - (2.745, 2.840) |
| CLK | INPUT | SIGNAL | input | (0.375, 1.535) - (0.845, 1.825) |
| D | INPUT | SIGNAL | input | (11.175, 1.535) - (11.695, 1.825) |
| VDD | INOUT | POWER | not in model (supply) | (0.000, 2.080) - (12.480, 4.000) |
| VSS | INOUT | GROUND | not in model (supply) | (0.000, -0.220) - (12.480, 1.420) |

## Schematic

- Subckt `irqsync_dff_x1 Q CLK D VDD VSS`: 26 transistors (15 NMOS, 11 PMOS), total W 8.89 um NMOS / 6.88 um PMOS.
- Median Wp/Wn of the complementary pairs: 1.11.
- CDL header: PMOS/NMOS ratio about 1.1: a stronger pair PMOS slows the NMOS-stack write.
- CDL header: Extracted (Magic RC) at typ: clk->Q (50 ps slew, 5 fF) rise 168.6 ps, fall 175.0 ps.

## Size

12.480 x 3.780 um = 47.174 um2 (26 sites of CoreSite 0.48 um), from `irqsync_dff_x1.lef`.

## Timing and power at typ (mos_tt, 1.20 V, 25 C)

From `irqsync_dff_x1__typ_1p20V_25C.lib` (time 1ns, capacitance 1 pf, leakage 1pW).

| pin | direction | capacitance | max_transition (in) / max_capacitance (out) | function |
|---|---|---|---|---|
| CLK | input | 0.00431672 | 0.4 | - |
| D | input | 0.00233706 | 0.4 | - |
| Q | output | - | 0.0685407 | IQ1 |

Leakage (cell_leakage_power): 391.587.

Minimum clock period (minimum_period): 0.447917.

| arc | type | table | at index_1 | over index_2 (1-D: index_1) | values |
|---|---|---|---|---|---|
| CLK -> CLK | min_pulse_width | rise_constraint | - | 0.05, 0.3 | 0.101318, 0.5 |
| CLK -> CLK | min_pulse_width | fall_constraint | - | 0.05, 0.3 | 0.211995, 0.5 |
|  -> CLK | internal_power when !((D)^(IQ1)) | rise_power | - | 0.02, 0.1, 0.4 | 0.00608899, 0.00559237, 0.00627343 |
|  -> CLK | internal_power when !((D)^(IQ1)) | fall_power | - | 0.02, 0.1, 0.4 | 0.0157059, 0.0155586, 0.0162467 |
|  -> CLK | internal_power when !(!((D)^(IQ1))) | rise_power | - | - | 0 |
|  -> CLK | internal_power when !(!((D)^(IQ1))) | fall_power | - | 0.02, 0.1, 0.4 | 0.0375155, 0.0373901, 0.039692 |
| CLK -> D | setup_rising | rise_constraint | 0.05 | 0.05, 0.3 | 0.170313, 0.154687 |
| CLK -> D | setup_rising | fall_constraint | 0.05 | 0.05, 0.3 | 0.217187, 0.175 |
| CLK -> D | hold_rising | rise_constraint | 0.05 | 0.05, 0.3 | -0.135937, -0.140625 |
| CLK -> D | hold_rising | fall_constraint | 0.05 | 0.05, 0.3 | -0.16875, -0.164063 |
|  -> D | internal_power when !CLK | rise_power | - | 0.02, 0.1, 0.4 | 0.0257399, 0.0255643, 0.025965 |
|  -> D | internal_power when !CLK | fall_power | - | 0.02, 0.1, 0.4 | 0.0344329, 0.0343033, 0.0357457 |
|  -> D | internal_power when CLK | rise_power | - | 0.02, 0.1, 0.4 | 0.00540645, 0.00524753, 0.00540356 |
|  -> D | internal_power when CLK | fall_power | - | 0.02, 0.1, 0.4 | 0.00842988, 0.00828592, 0.00857036 |
| CLK -> Q | rising_edge | cell_rise | 0.02 | 0.001, 0.005, 0.02, 0.1 | 0.132793, 0.155353, 0.220583, 0.531563 |
| CLK -> Q | rising_edge | rise_transition | 0.02 | 0.001, 0.005, 0.02, 0.1 | 0.02983, 0.05181, 0.13123, 0.57418 |
| CLK -> Q | rising_edge | cell_fall | 0.02 | 0.001, 0.005, 0.02, 0.1 | 0.139443, 0.162183, 0.214823, 0.409553 |
| CLK -> Q | rising_edge | fall_transition | 0.02 | 0.001, 0.005, 0.02, 0.1 | 0.03321, 0.0496, 0.09591, 0.32861 |
| CLK -> Q | internal_power | rise_power | 0.02 | 0.001, 0.005, 0.02, 0.1 | 0.014498, 0.0146002, 0.0148112, 0.0150192 |
| CLK -> Q | internal_power | fall_power | 0.02 | 0.001, 0.005, 0.02, 0.1 | 0.0148993, 0.0150307, 0.0151408, 0.0152748 |

## Metastability (tau, MTBF)

- `build/char/irqsync_dff_x1__fast.json`: vdd = 1.32, temp = -40, stages = 1, clkq_rise = 1.181e-10, clkq_fall = 1.193e-10, tran_rise = 3.498e-11, tran_fall = 3.3e-11, setup_rise = 1.172e-10, setup_fall = 1.484e-10, hold_rise = -9.844e-11, hold_fall = -1.203e-10, energy_static = 2.618e-14, energy_toggling = 7.423e-14, leakage = 8.025e-10, cap_d = 2.455e-15, cap_clk = 4.541e-15, max_toggle = 3.557e+09, tau = 2.421e-11, T0 = 1.958e-09
- `build/char/irqsync_dff_x1__fast.json[tau_rise]`: balance = 1.136e-10, bracket = 4.56e-18, tau = 2.401e-11, tau_stderr = 1.413e-13, a = -5.254e-10, r2 = 0.9998, n_fit = 7, fit_from = 1e-15, fit_upto = 1e-13, resid_rms = 4.85e-13, resid_max = 9.964e-13, T0 = 6.242e-10
- `build/char/irqsync_dff_x1__fast.json[tau_fall]`: balance = 1.331e-10, bracket = 4.56e-18, tau = 2.421e-11, tau_stderr = 3.655e-13, a = -5.022e-10, r2 = 0.9993, n_fit = 5, fit_from = 4.642e-14, fit_upto = 1e-12, resid_rms = 6.872e-13, resid_max = 9.22e-13, T0 = 1.958e-09
- `build/char/irqsync_dff_x1__slow.json`: vdd = 1.08, temp = 125, stages = 1, clkq_rise = 2.592e-10, clkq_fall = 2.672e-10, tran_rise = 8.097e-11, tran_fall = 7.855e-11, setup_rise = 2.797e-10, setup_fall = 3.719e-10, hold_rise = -2.109e-10, hold_fall = -2.828e-10, energy_static = 1.716e-14, energy_toggling = 4.851e-14, leakage = 1.863e-09, cap_d = 2.241e-15, cap_clk = 4.108e-15, max_toggle = 1.508e+09, tau = 8.995e-11, T0 = 4.852e-10
- `build/char/irqsync_dff_x1__slow.json[tau_rise]`: balance = 2.657e-10, bracket = 4.56e-18, tau = 8.952e-11, tau_stderr = 1.249e-13, a = -2.046e-09, r2 = 1, n_fit = 8, fit_from = 1e-16, fit_upto = 2.154e-14, resid_rms = 5.379e-13, resid_max = 8.783e-13, T0 = 2.378e-10
- `build/char/irqsync_dff_x1__slow.json[tau_fall]`: balance = 3.283e-10, bracket = 4.56e-18, tau = 8.995e-11, tau_stderr = 6.059e-14, a = -1.991e-09, r2 = 1, n_fit = 10, fit_from = 1e-16, fit_upto = 1e-13, resid_rms = 3.778e-13, resid_max = 6.827e-13, T0 = 4.852e-10
- `build/char/irqsync_dff_x1__typ.json`: vdd = 1.2, temp = 25, stages = 1, clkq_rise = 1.686e-10, clkq_fall = 1.75e-10, tran_rise = 5.181e-11, tran_fall = 4.958e-11, setup_rise = 1.703e-10, setup_fall = 2.172e-10, hold_rise = -1.359e-10, hold_fall = -1.688e-10, energy_static = 2.145e-14, energy_toggling = 5.938e-14, leakage = 3.916e-10, cap_d = 2.337e-15, cap_clk = 4.317e-15, max_toggle = 2.435e+09, tau = 4.741e-11, T0 = 2.25e-10
- `build/char/irqsync_dff_x1__typ.json[tau_rise]`: balance = 1.62e-10, bracket = 4.56e-18, tau = 4.741e-11, tau_stderr = 1.492e-13, a = -1.086e-09, r2 = 1, n_fit = 7, fit_from = 1e-16, fit_upto = 1e-14, resid_rms = 5.121e-13, resid_max = 8.189e-13, T0 = 2.25e-10
- `build/char/irqsync_dff_x1__typ.json[tau_fall]`: balance = 1.91e-10, bracket = 4.56e-18, tau = 4.728e-11, tau_stderr = 1.667e-13, a = -1.027e-09, r2 = 1, n_fit = 6, fit_from = 1e-14, fit_upto = 4.642e-13, resid_rms = 4.369e-13, resid_max = 7.442e-13, T0 = 7.44e-10

![clock-to-Q vs ln offset](irqsync_dff_x1.png)

Clock-to-Q against ln(offset) from `build/char/irqsync_dff_x1__typ.json[tau_rise]`.

From `reports/performance.md`:

| cell | area (um²) | clk→Q rise / fall (ps) | setup rise / fall (ps) | hold rise / fall (ps) | async (ps) | energy static / toggling (fJ) | leakage (pW) |
|---|---|---|---|---|---|---|---|
| irqsync_dff_x1 | 47.17 | 168.6 / 175.0 | 170.3 / 217.2 | -135.9 / -168.8 | –: – / – / – | 21.45 / 59.38 | 392 |

| cell | constraints from | own setup rise / fall (ps) | x1's (in the Liberty) (ps) |
|---|---|---|---|
| irqsync_dff_x2 | irqsync_dff_x1 | 170.3 / 210.9 | 170.3 / 217.2 |

| cell | area (um²) | clk→Q rise / fall (ps) | setup rise / fall (ps) | hold rise / fall (ps) | async (ps) | energy static / toggling (fJ) | leakage (pW) |
|---|---|---|---|---|---|---|---|
| irqsync_dff_x1 | 47.17 | 259.2 / 267.2 | 279.7 / 371.9 | -210.9 / -282.8 | –: – / – / – | 17.16 / 48.51 | 1863 |

| cell | constraints from | own setup rise / fall (ps) | x1's (in the Liberty) (ps) |
|---|---|---|---|
| irqsync_dff_x2 | irqsync_dff_x1 | 280.5 / 363.3 | 279.7 / 371.9 |

| cell | area (um²) | clk→Q rise / fall (ps) | setup rise / fall (ps) | hold rise / fall (ps) | async (ps) | energy static / toggling (fJ) | leakage (pW) |
|---|---|---|---|---|---|---|---|
| irqsync_dff_x1 | 47.17 | 118.1 / 119.3 | 117.2 / 148.4 | -98.4 / -120.3 | –: – / – / – | 26.18 / 74.23 | 802 |

| cell | constraints from | own setup rise / fall (ps) | x1's (in the Liberty) (ps) |
|---|---|---|---|
| irqsync_dff_x2 | irqsync_dff_x1 | 117.2 / 144.5 | 117.2 / 148.4 |

Monte Carlo spread of tau (local mismatch, typ), from `reports/montecarlo.md`:

| flop | netlist | method | samples (seeds) | tau nominal (ps) | mean (ps) | sigma (ps) | mean + 3 sigma (ps) | median, min / max (ps) | fits with a residual > 1 ps: their share; the others' mean / sigma (ps) | median T0 (s) | MTBF 2-stage: nominal / mean / +3 sigma | MTBF 3-stage: nominal / mean / +3 sigma |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| irqsync_dff_x1 | a2087c4 (edge rule) | offsets 1e-15, 2.15e-15, 4.64e-15, 1e-14 s, balance to 1e-17 s | 198 (1..200), 2 without tau | 46.88 | 45.25 | 6.04 | 63.38 | 46.09, 12.66 / 62.83 | 40%; 46.52 / 2.53 | 2.76e-10 | 10^1.9 y / 10^2.5 y / 10^-2.4 y | 10^16.8 y / 10^17.9 y / 10^8.6 y |

![tau histogram, Monte Carlo](irqsync_dff_x1_mc_tau.svg)
