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

- Subckt `irqsync_dff_x1 CLK D Q VDD VSS`: 24 transistors (12 NMOS, 12 PMOS), total W 5.54 um NMOS / 7.83 um PMOS.
- Median Wp/Wn of the complementary pairs: 1.5.
- CDL header: Pair, write TGs, data inverter and output inverter 2x unit (0.5u / 0.75u), PMOS/NMOS ratio 1.5; slave input TG and sb->f inverter 0.36u / 0.54u.
- CDL header: Sized for toggle rate (reports/flop_sizing.md): the loop CLK -> cn -> cp -> slave TG -> s -> Q -> D -> master write is shortened by a strong clock input inverter (0.72u / 0.75u, ratio 1.04: a wider PMOS would need a second finger), the cp inverter at 0.5u / 0.75u and a light s: slave inverter s->sb 0.30u / 0.33u (ratio 1.1), feedback TG 0.30u / 0.42u (ratio 1.4).
- CDL header: Extracted (Magic RC) at typ: max toggle 1.31x, tau 0.54x of sg13g2_dfrbp_1 figures (1.07x / 0.54x with the clock buffer and slave at 0.36u / 0.54u); clk->Q (50 ps slew, 5 fF) rise 182.4 ps, fall 161.7 ps.

## Size

10.080 x 3.780 um = 38.102 um2 (21 sites of CoreSite 0.48 um), from `irqsync_dff_x1.lef`.

## Timing and power at typ (mos_tt, 1.20 V, 25 C)

From `irqsync_dff_x1__typ_1p20V_25C.lib` (time 1ns, capacitance 1 pf, leakage 1pW).

| pin | direction | capacitance | max_transition (in) / max_capacitance (out) | function |
|---|---|---|---|---|
| CLK | input | 0.00351275 | 0.4 | - |
| D | input | 0.0424156 | 0.232518 | - |
| Q | output | - | 0.0646893 | IQ1 |

Leakage (cell_leakage_power): 318.624.

Minimum clock period (minimum_period): 0.238281.

| arc | type | table | at index_1 | over index_2 (1-D: index_1) | values |
|---|---|---|---|---|---|
| CLK -> CLK | min_pulse_width | rise_constraint | - | 0.05, 0.3 | 0.0930176, 0.5 |
| CLK -> CLK | min_pulse_width | fall_constraint | - | 0.05, 0.3 | 0.12207, 0.5 |
|  -> CLK | internal_power when !((D)^(IQ1)) | rise_power | - | 0.02, 0.1, 0.4 | 0.0078282, 0.00739312, 0.00784328 |
|  -> CLK | internal_power when !((D)^(IQ1)) | fall_power | - | 0.02, 0.1, 0.4 | 0.0119668, 0.0118104, 0.0122995 |
|  -> CLK | internal_power when !(!((D)^(IQ1))) | rise_power | - | - | 0 |
|  -> CLK | internal_power when !(!((D)^(IQ1))) | fall_power | - | 0.02, 0.1, 0.4 | 0.0232441, 0.0231542, 0.0251207 |
| CLK -> D | setup_rising | rise_constraint | 0.05 | 0.05, 0.3 | 0.025, -0.0375 |
| CLK -> D | setup_rising | fall_constraint | 0.05 | 0.05, 0.3 | 0.046875, 0.009375 |
| CLK -> D | hold_rising | rise_constraint | 0.05 | 0.05, 0.3 | 0.028125, 0.0859375 |
| CLK -> D | hold_rising | fall_constraint | 0.05 | 0.05, 0.3 | -0.025, 0.0078125 |
|  -> D | internal_power when !CLK | rise_power | - | 0.02, 0.1, 0.4 | 0.000457724, 0.0013214, 0.00747394 |
|  -> D | internal_power when !CLK | fall_power | - | 0.02, 0.1, 0.4 | 0.0210133, 0.0287792, 0.0568744 |
|  -> D | internal_power when CLK | rise_power | - | 0.02, 0.1, 0.4 | -0.00145777, -0.00148417, -0.000967949 |
|  -> D | internal_power when CLK | fall_power | - | 0.02, 0.1, 0.4 | 0.00452291, 0.00493876, 0.00547912 |
| CLK -> Q | rising_edge | cell_rise | 0.02 | 0.001, 0.005, 0.02, 0.1 | 0.144273, 0.168283, 0.236723, 0.567703 |
| CLK -> Q | rising_edge | rise_transition | 0.02 | 0.001, 0.005, 0.02, 0.1 | 0.0284, 0.05159, 0.13654, 0.60816 |
| CLK -> Q | rising_edge | cell_fall | 0.02 | 0.001, 0.005, 0.02, 0.1 | 0.123233, 0.148753, 0.211523, 0.484843 |
| CLK -> Q | rising_edge | fall_transition | 0.02 | 0.001, 0.005, 0.02, 0.1 | 0.02954, 0.05078, 0.11598, 0.47238 |
| CLK -> Q | internal_power | rise_power | 0.02 | 0.001, 0.005, 0.02, 0.1 | 0.0170404, 0.0171178, 0.0172614, 0.0174048 |
| CLK -> Q | internal_power | fall_power | 0.02 | 0.001, 0.005, 0.02, 0.1 | 0.0167476, 0.0169129, 0.0170797, 0.0171547 |

## Metastability (tau, MTBF)

- `build/char/irqsync_dff_x1__fast.json`: vdd = 1.32, temp = -40, stages = 1, clkq_rise = 1.256e-10, clkq_fall = 1.112e-10, tran_rise = 3.48e-11, tran_fall = 3.374e-11, setup_rise = 1.953e-11, setup_fall = 3.594e-11, hold_rise = 1.875e-11, hold_fall = -2.188e-11, energy_static = 2.373e-14, energy_toggling = 5.2e-14, leakage = 5.277e-10, cap_d = 5.145e-14, cap_clk = 3.684e-15, max_toggle = 4.006e+09, tau = 2.239e-11, T0 = 1.538e-09
- `build/char/irqsync_dff_x1__fast.json[tau_rise]`: balance = 1.479e-11, bracket = 4.56e-18, tau = 2.237e-11, tau_stderr = 2.077e-13, a = -4.579e-10, r2 = 0.9997, n_fit = 6, fit_from = 1e-14, fit_upto = 4.642e-13, resid_rms = 5.446e-13, resid_max = 6.643e-13, T0 = 2.567e-09
- `build/char/irqsync_dff_x1__fast.json[tau_fall]`: balance = 2.673e-11, bracket = 4.56e-18, tau = 2.239e-11, tau_stderr = 1.665e-13, a = -4.698e-10, r2 = 0.9998, n_fit = 6, fit_from = 4.642e-15, fit_upto = 2.154e-13, resid_rms = 4.365e-13, resid_max = 8.422e-13, T0 = 1.538e-09
- `build/char/irqsync_dff_x1__slow.json`: vdd = 1.08, temp = 125, stages = 1, clkq_rise = 2.79e-10, clkq_fall = 2.467e-10, tran_rise = 8.069e-11, tran_fall = 8.168e-11, setup_rise = 3.438e-11, setup_fall = 6.875e-11, hold_rise = 4.375e-11, hold_fall = -3.125e-11, energy_static = 1.557e-14, energy_toggling = 3.295e-14, leakage = 1.853e-09, cap_d = 3.22e-14, cap_clk = 3.362e-15, max_toggle = 1.802e+09, tau = 8.502e-11, T0 = 3.136e-10
- `build/char/irqsync_dff_x1__slow.json[tau_rise]`: balance = 1.809e-11, bracket = 4.56e-18, tau = 8.292e-11, tau_stderr = 6.499e-13, a = -1.821e-09, r2 = 0.9999, n_fit = 4, fit_from = 4.642e-14, fit_upto = 4.642e-13, resid_rms = 7.887e-13, resid_max = 8.46e-13, T0 = 5.767e-10
- `build/char/irqsync_dff_x1__slow.json[tau_fall]`: balance = 4.59e-11, bracket = 4.56e-18, tau = 8.502e-11, tau_stderr = 8.122e-14, a = -1.92e-09, r2 = 1, n_fit = 9, fit_from = 1e-16, fit_upto = 4.642e-14, resid_rms = 4.259e-13, resid_max = 7.509e-13, T0 = 3.136e-10
- `build/char/irqsync_dff_x1__typ.json`: vdd = 1.2, temp = 25, stages = 1, clkq_rise = 1.814e-10, clkq_fall = 1.616e-10, tran_rise = 5.159e-11, tran_fall = 5.077e-11, setup_rise = 2.5e-11, setup_fall = 4.609e-11, hold_rise = 2.812e-11, hold_fall = -2.5e-11, energy_static = 1.947e-14, energy_toggling = 4.155e-14, leakage = 3.186e-10, cap_d = 4.242e-14, cap_clk = 3.513e-15, max_toggle = 2.721e+09, tau = 4.453e-11, T0 = 4.117e-10
- `build/char/irqsync_dff_x1__typ.json[tau_rise]`: balance = 1.736e-11, bracket = 4.56e-18, tau = 4.451e-11, tau_stderr = 1.344e-13, a = -9.857e-10, r2 = 1, n_fit = 7, fit_from = 1e-16, fit_upto = 1e-14, resid_rms = 4.613e-13, resid_max = 7.425e-13, T0 = 4.826e-10
- `build/char/irqsync_dff_x1__typ.json[tau_fall]`: balance = 3.296e-11, bracket = 4.56e-18, tau = 4.453e-11, tau_stderr = 1.078e-13, a = -9.932e-10, r2 = 1, n_fit = 9, fit_from = 1e-16, fit_upto = 4.642e-14, resid_rms = 5.653e-13, resid_max = 9.718e-13, T0 = 4.117e-10

![clock-to-Q vs ln offset](irqsync_dff_x1.png)

Clock-to-Q against ln(offset) from `build/char/irqsync_dff_x1__typ.json[tau_rise]`.

From `reports/performance.md`:

| cell | area (um²) | clk→Q rise / fall (ps) | setup rise / fall (ps) | hold rise / fall (ps) | async (ps) | energy static / toggling (fJ) | leakage (pW) |
|---|---|---|---|---|---|---|---|
| irqsync_dff_x1 | 38.10 | 181.4 / 161.6 | 25.0 / 46.1 | 28.1 / -25.0 | –: – / – / – | 19.47 / 41.55 | 319 |

| cell | constraints from | own setup rise / fall (ps) | x1's (in the Liberty) (ps) |
|---|---|---|---|
| irqsync_dff_x2 | irqsync_dff_x1 | 25.8 / 44.5 | 25.0 / 46.9 |

| cell | area (um²) | clk→Q rise / fall (ps) | setup rise / fall (ps) | hold rise / fall (ps) | async (ps) | energy static / toggling (fJ) | leakage (pW) |
|---|---|---|---|---|---|---|---|
| irqsync_dff_x1 | 38.10 | 279.0 / 246.7 | 34.4 / 68.8 | 43.8 / -31.3 | –: – / – / – | 15.57 / 32.95 | 1853 |

| cell | constraints from | own setup rise / fall (ps) | x1's (in the Liberty) (ps) |
|---|---|---|---|
| irqsync_dff_x2 | irqsync_dff_x1 | 35.9 / 66.4 | 34.4 / 68.8 |

| cell | area (um²) | clk→Q rise / fall (ps) | setup rise / fall (ps) | hold rise / fall (ps) | async (ps) | energy static / toggling (fJ) | leakage (pW) |
|---|---|---|---|---|---|---|---|
| irqsync_dff_x1 | 38.10 | 125.6 / 111.2 | 19.5 / 35.9 | 18.8 / -21.9 | –: – / – / – | 23.73 / 52.00 | 528 |

| cell | constraints from | own setup rise / fall (ps) | x1's (in the Liberty) (ps) |
|---|---|---|---|
| irqsync_dff_x2 | irqsync_dff_x1 | 20.3 / 34.4 | 20.3 / 35.9 |

Monte Carlo spread of tau (local mismatch, typ), from `reports/montecarlo.md`:

| flop | netlist | method | samples (seeds) | tau nominal (ps) | mean (ps) | sigma (ps) | mean + 3 sigma (ps) | median, min / max (ps) | fits with a residual > 1 ps: their share; the others' mean / sigma (ps) | median T0 (s) | MTBF 2-stage: nominal / mean / +3 sigma | MTBF 3-stage: nominal / mean / +3 sigma |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| irqsync_dff_x1 | 4ca6c28, extracted (build/E) | offsets 1e-15, 2.15e-15, 4.64e-15, 1e-14 s, balance to 1e-17 s | 190 (1..200), 10 without tau | 44.07 | 40.70 | 7.65 | 63.66 | 42.33, 14.27 / 74.02 | 64%; 43.64 / 2.64 | 8.79e-10 | 10^4.3 y / 10^5.7 y / 10^-1.8 y | 10^21.8 y / 10^24.6 y / 10^10.3 y |

![tau histogram, Monte Carlo](irqsync_dff_x1_mc_tau.svg)
