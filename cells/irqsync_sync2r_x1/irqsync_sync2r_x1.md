# irqsync_sync2r_x1

**Function.** 2-stage synchroniser, asynchronous active-low reset. RESET_B=0 clears every stage (Q=0) without a clock; else Q = D delayed by 2 rising CLK edges.

## Pins

| pin | LEF direction | LEF use | Verilog | Metal1 pin shape (um) |
|---|---|---|---|---|
| Q | OUTPUT | SIGNAL | output | (0.135, 0.740) - (0.345, 2.840) |
| CLK | INPUT | SIGNAL | input | (24.580, 1.535) - (25.080, 1.825) |
| D | INPUT | SIGNAL | input | (21.500, 1.535) - (22.020, 1.825) |
| RESET_B | INPUT | SIGNAL | input | (22.540, 1.535) - (23.040, 1.825) |
| VDD | INOUT | POWER | not in model (supply) | (0.000, 2.080) - (27.360, 4.000) |
| VSS | INOUT | GROUND | not in model (supply) | (0.000, -0.220) - (27.360, 1.420) |

## Schematic

- Subckt `irqsync_sync2r_x1 Q CLK D RESET_B VDD VSS`: 58 transistors (35 NMOS, 23 PMOS), total W 16.73 um NMOS / 12.87 um PMOS.
- Median Wp/Wn of the complementary pairs: 1.25.
- CDL header: Ratio PMOS/NMOS ratio of the output inverter 1.11 (0.8u / 0.72u), chosen by simulation for balanced rise and fall: clock-to-Q rise / fall at slow (100 ps CLK slew, 10 fF) of the extracted cell 322.4 / 323.1 ps, against 344.4 / 313.7 ps with a 0.6u PMOS (0.83) and 312.9 / 329.8 ps with 1.0u (1.39).
- CDL header: The other inverters keep the flop's ratios (data inverters 1.8 and 1.6, slave inverters 1.1, cp inverters 1.3 and 1.25, q1 inverter 1.39: a 0.7u PMOS there left clock-to-Q as it was; rst inverter 1.5); the master pairs 1.2 (stage 1, for tau) and 1.08 (stage 2): a stronger pair PMOS slows the NMOS-stack write.

## Size

27.360 x 3.780 um = 103.421 um2 (57 sites of CoreSite 0.48 um), from `irqsync_sync2r_x1.lef`.

## Timing and power at typ (mos_tt, 1.20 V, 25 C)

From `irqsync_sync2r_x1__typ_1p20V_25C.lib` (time 1ns, capacitance 1 pf, leakage 1pW).

| pin | direction | capacitance | max_transition (in) / max_capacitance (out) | function |
|---|---|---|---|---|
| CLK | input | 0.00741693 | 0.4 | - |
| D | input | 0.00232117 | 0.4 | - |
| RESET_B | input | 0.0022751 | 0.4 | - |
| Q | output | - | 0.0687026 | IQ2 |

Leakage (cell_leakage_power): 653.174.

Minimum clock period (minimum_period): 0.768229.

| arc | type | table | at index_1 | over index_2 (1-D: index_1) | values |
|---|---|---|---|---|---|
| CLK -> CLK | min_pulse_width | rise_constraint | - | 0.05, 0.3 | 0.0916341, 0.5 |
| CLK -> CLK | min_pulse_width | fall_constraint | - | 0.05, 0.3 | 0.376628, 0.5 |
|  -> CLK | internal_power when !RESET_B|(!((IQ1)^(IQ2))) | rise_power | - | 0.02, 0.1, 0.4 | 0.00955747, 0.00912514, 0.00956408 |
|  -> CLK | internal_power when !RESET_B|(!((IQ1)^(IQ2))) | fall_power | - | 0.02, 0.1, 0.4 | 0.0323443, 0.0321284, 0.0324903 |
|  -> CLK | internal_power when !(!RESET_B|(!((IQ1)^(IQ2)))) | rise_power | - | - | 0 |
|  -> CLK | internal_power when !(!RESET_B|(!((IQ1)^(IQ2)))) | fall_power | - | 0.02, 0.1, 0.4 | 0.0780009, 0.0776431, 0.0787183 |
| CLK -> D | setup_rising | rise_constraint | 0.05 | 0.05, 0.3 | 0.220312, 0.198438 |
| CLK -> D | setup_rising | fall_constraint | 0.05 | 0.05, 0.3 | 0.198438, 0.176563 |
| CLK -> D | hold_rising | rise_constraint | 0.05 | 0.05, 0.3 | -0.20625, -0.190625 |
| CLK -> D | hold_rising | fall_constraint | 0.05 | 0.05, 0.3 | -0.184375, -0.170313 |
|  -> D | internal_power when !CLK&RESET_B | rise_power | - | 0.02, 0.1, 0.4 | 0.0315259, 0.0313298, 0.0318456 |
|  -> D | internal_power when !CLK&RESET_B | fall_power | - | 0.02, 0.1, 0.4 | 0.0359141, 0.0358063, 0.0374672 |
|  -> D | internal_power when !CLK&!RESET_B | rise_power | - | 0.02, 0.1, 0.4 | 0.00560201, 0.00539641, 0.0056414 |
|  -> D | internal_power when !CLK&!RESET_B | fall_power | - | 0.02, 0.1, 0.4 | 0.00775043, 0.00762241, 0.0078963 |
|  -> D | internal_power when CLK&RESET_B | rise_power | - | 0.02, 0.1, 0.4 | 0.00547298, 0.00527583, 0.00549743 |
|  -> D | internal_power when CLK&RESET_B | fall_power | - | 0.02, 0.1, 0.4 | 0.00773987, 0.00761308, 0.00789335 |
|  -> D | internal_power when CLK&!RESET_B | rise_power | - | 0.02, 0.1, 0.4 | 0.00560556, 0.00540082, 0.00563993 |
|  -> D | internal_power when CLK&!RESET_B | fall_power | - | 0.02, 0.1, 0.4 | 0.00774908, 0.00762312, 0.00789643 |
| CLK -> RESET_B | recovery_rising | rise_constraint | 0.05 | 0.05, 0.3 | 0.391406, 0.40166 |
| CLK -> RESET_B | removal_rising | rise_constraint | 0.05 | 0.05, 0.3 | -0.389844, -0.401465 |
| RESET_B -> RESET_B | min_pulse_width | fall_constraint | - | 0.05, 0.3 | 0.331966, 0.5 |
|  -> RESET_B | internal_power when !CLK&!IQ1&!IQ2 | rise_power | - | 0.02, 0.1, 0.4 | 0.0428257, 0.0426389, 0.0426041 |
|  -> RESET_B | internal_power when !CLK&!IQ1&!IQ2 | fall_power | - | 0.02, 0.1, 0.4 | 0.0340657, 0.0339058, 0.0341787 |
|  -> RESET_B | internal_power when CLK&!IQ1&!IQ2 | rise_power | - | 0.02, 0.1, 0.4 | -6.15907e-05, -0.000207347, -6.28259e-05 |
|  -> RESET_B | internal_power when CLK&!IQ1&!IQ2 | fall_power | - | 0.02, 0.1, 0.4 | 0.00850517, 0.00843472, 0.00871256 |
|  -> RESET_B | internal_power when !(!IQ1&!IQ2) | rise_power | - | - | 0 |
|  -> RESET_B | internal_power when !(!IQ1&!IQ2) | fall_power | - | - | 0 |
| CLK -> Q | rising_edge | cell_rise | 0.02 | 0.001, 0.005, 0.02, 0.1 | 0.13351, 0.15627, 0.22188, 0.53278 |
| CLK -> Q | rising_edge | rise_transition | 0.02 | 0.001, 0.005, 0.02, 0.1 | 0.02892, 0.05095, 0.13037, 0.57327 |
| CLK -> Q | rising_edge | cell_fall | 0.02 | 0.001, 0.005, 0.02, 0.1 | 0.13831, 0.16129, 0.21475, 0.40939 |
| CLK -> Q | rising_edge | fall_transition | 0.02 | 0.001, 0.005, 0.02, 0.1 | 0.03229, 0.04884, 0.09521, 0.32796 |
| RESET_B -> Q | clear | cell_fall | 0.02 | 0.001, 0.005, 0.02, 0.1 | 0.32125, 0.3443, 0.39661, 0.59164 |
| RESET_B -> Q | clear | fall_transition | 0.02 | 0.001, 0.005, 0.02, 0.1 | 0.03434, 0.05056, 0.09579, 0.32819 |
| CLK -> Q | internal_power | rise_power | 0.02 | 0.001, 0.005, 0.02, 0.1 | 0.0190362, 0.0191423, 0.0192822, 0.0195108 |
| CLK -> Q | internal_power | fall_power | 0.02 | 0.001, 0.005, 0.02, 0.1 | 0.0197984, 0.0199354, 0.0201158, 0.0202537 |
| RESET_B -> Q | internal_power | fall_power | 0.02 | 0.001, 0.005, 0.02, 0.1 | 0.0979796, 0.0980548, 0.0978314, 0.0980893 |

## Metastability (tau, MTBF)

Stage 1's tau, run by the characteriser on the whole extracted cell and read at `q1`, the net where stage 2 reads stage 1 (the flop's method); MTBF = exp(t_r / tau) / (T0 f_clk f_data) with f_clk = 500 MHz, f_data = 100 MHz and t_r = T - t_setup (T = 2 ns; t_setup the cell's worse D setup, which bounds stage 2's own setup from q1 from above, since D passes the input inverters first).

- `build/char/irqsync_sync2r_x1__fast.json`: vdd = 1.32, temp = -40, stages = 2, clkq_rise = 1.186e-10, clkq_fall = 1.189e-10, tran_rise = 3.443e-11, tran_fall = 3.249e-11, setup_rise = 1.563e-10, setup_fall = 1.406e-10, hold_rise = -1.484e-10, hold_fall = -1.328e-10, energy_static = 5.103e-14, energy_toggling = 1.647e-13, leakage = 1.342e-09, cap_d = 2.433e-15, cap_clk = 7.855e-15, cap_async = 2.39e-15, tau = 2.205e-11, T0 = 5.494e-09
- `build/char/irqsync_sync2r_x1__fast.json[tau_rise]`: balance = 1.546e-10, bracket = 4.56e-18, tau = 2.154e-11, tau_stderr = 1.139e-13, a = -4.46e-10, r2 = 0.9999, n_fit = 7, fit_from = 2.154e-15, fit_upto = 2.154e-13, resid_rms = 3.91e-13, resid_max = 6.211e-13, T0 = 2.028e-09
- `build/char/irqsync_sync2r_x1__fast.json[tau_fall]`: balance = 1.39e-10, bracket = 4.56e-18, tau = 2.205e-11, tau_stderr = 1.06e-13, a = -4.346e-10, r2 = 0.9998, n_fit = 9, fit_from = 1e-15, fit_upto = 4.642e-13, resid_rms = 5.555e-13, resid_max = 9.367e-13, T0 = 5.494e-09
- `build/char/irqsync_sync2r_x1__slow.json`: vdd = 1.08, temp = 125, stages = 2, clkq_rise = 2.616e-10, clkq_fall = 2.668e-10, tran_rise = 7.975e-11, tran_fall = 7.735e-11, setup_rise = 3.875e-10, setup_fall = 3.484e-10, hold_rise = -3.609e-10, hold_fall = -3.234e-10, energy_static = 3.304e-14, energy_toggling = 1.08e-13, leakage = 3.074e-09, cap_d = 2.225e-15, cap_clk = 7.034e-15, cap_async = 2.179e-15, tau = 8.222e-11, T0 = 1.024e-09
- `build/char/irqsync_sync2r_x1__slow.json[tau_rise]`: balance = 3.79e-10, bracket = 4.56e-18, tau = 8.143e-11, tau_stderr = 1.329e-13, a = -1.797e-09, r2 = 1, n_fit = 8, fit_from = 2.154e-16, fit_upto = 4.642e-14, resid_rms = 5.725e-13, resid_max = 9.75e-13, T0 = 5.22e-10
- `build/char/irqsync_sync2r_x1__slow.json[tau_fall]`: balance = 3.508e-10, bracket = 4.56e-18, tau = 8.222e-11, tau_stderr = 9.462e-14, a = -1.759e-09, r2 = 1, n_fit = 9, fit_from = 1e-16, fit_upto = 4.642e-14, resid_rms = 4.961e-13, resid_max = 8.978e-13, T0 = 1.024e-09
- `build/char/irqsync_sync2r_x1__typ.json`: vdd = 1.2, temp = 25, stages = 2, clkq_rise = 1.698e-10, clkq_fall = 1.744e-10, tran_rise = 5.096e-11, tran_fall = 4.884e-11, setup_rise = 2.203e-10, setup_fall = 1.984e-10, hold_rise = -2.062e-10, hold_fall = -1.844e-10, energy_static = 4.142e-14, energy_toggling = 1.296e-13, leakage = 6.532e-10, cap_d = 2.321e-15, cap_clk = 7.417e-15, cap_async = 2.275e-15, tau = 4.383e-11, T0 = 1.21e-09
- `build/char/irqsync_sync2r_x1__typ.json[tau_rise]`: balance = 2.174e-10, bracket = 4.56e-18, tau = 4.337e-11, tau_stderr = 1.081e-13, a = -9.618e-10, r2 = 1, n_fit = 8, fit_from = 1e-16, fit_upto = 2.154e-14, resid_rms = 4.656e-13, resid_max = 9.054e-13, T0 = 4.692e-10
- `build/char/irqsync_sync2r_x1__typ.json[tau_fall]`: balance = 1.961e-10, bracket = 4.56e-18, tau = 4.383e-11, tau_stderr = 1.194e-13, a = -9.303e-10, r2 = 1, n_fit = 7, fit_from = 1e-16, fit_upto = 1e-14, resid_rms = 4.098e-13, resid_max = 7.443e-13, T0 = 1.21e-09

![clock-to-Q vs ln offset](irqsync_sync2r_x1.png)

Clock-to-Q against ln(offset) from `build/char/irqsync_sync2r_x1__typ.json[tau_rise]`.

From `reports/performance.md`:

| cell | area (um²) | clk→Q rise / fall (ps) | setup rise / fall (ps) | hold rise / fall (ps) | async (ps) | energy static / toggling (fJ) | leakage (pW) |
|---|---|---|---|---|---|---|---|
| irqsync_sync2r_x1 | 103.42 | 169.8 / 174.4 | 220.3 / 198.4 | -206.2 / -184.4 | RESET_B: 321.2 / 391.4 / -389.8 | 41.42 / 129.60 | 653 |

| synchroniser | read at | tau D rise / D fall (ps) | tau, worse of D rise/fall (ps) | T0 (s) | tau ours/kit (target ≤ 0.5) | MTBF 2-stage |
|---|---|---|---|---|---|---|
| irqsync_sync2r_x1 | `q1` | 43.4 / 43.8 | 43.8 | 1.21e-09 | 0.533 (missed) | 10^2.4 y |

| cell | constraints from | own setup rise / fall (ps) | x1's (in the Liberty) (ps) |
|---|---|---|---|
| irqsync_sync2r_x2 | irqsync_sync2r_x1 | -8.6 / 18.8 | -7.8 / 18.8 |

| cell | area (um²) | clk→Q rise / fall (ps) | setup rise / fall (ps) | hold rise / fall (ps) | async (ps) | energy static / toggling (fJ) | leakage (pW) |
|---|---|---|---|---|---|---|---|
| irqsync_sync2r_x1 | 103.42 | 261.6 / 266.8 | 387.5 / 348.4 | -360.9 / -323.4 | RESET_B: 520.1 / 650.7 / -648.8 | 33.04 / 108.03 | 3074 |

| synchroniser | read at | tau D rise / D fall (ps) | tau, worse of D rise/fall (ps) | T0 (s) | tau ours/kit (target ≤ 0.5) | MTBF 2-stage |
|---|---|---|---|---|---|---|
| irqsync_sync2r_x1 | `q1` | 81.4 / 82.2 | 82.2 | 1.02e-09 | 0.542 (missed) | 10^-6.7 y |

| cell | constraints from | own setup rise / fall (ps) | x1's (in the Liberty) (ps) |
|---|---|---|---|
| irqsync_sync2r_x2 | irqsync_sync2r_x1 | -24.2 / 25.8 | -23.4 / 26.6 |

| cell | area (um²) | clk→Q rise / fall (ps) | setup rise / fall (ps) | hold rise / fall (ps) | async (ps) | energy static / toggling (fJ) | leakage (pW) |
|---|---|---|---|---|---|---|---|
| irqsync_sync2r_x1 | 103.42 | 118.6 / 118.9 | 156.2 / 140.6 | -148.4 / -132.8 | RESET_B: 211.5 / 271.3 / -270.3 | 51.03 / 164.69 | 1342 |

| synchroniser | read at | tau D rise / D fall (ps) | tau, worse of D rise/fall (ps) | T0 (s) | tau ours/kit (target ≤ 0.5) | MTBF 2-stage |
|---|---|---|---|---|---|---|
| irqsync_sync2r_x1 | `q1` | 21.5 / 22.0 | 22.0 | 5.49e-09 | 0.501 | 10^20.4 y |

| cell | constraints from | own setup rise / fall (ps) | x1's (in the Liberty) (ps) |
|---|---|---|---|
| irqsync_sync2r_x2 | irqsync_sync2r_x1 | -4.7 / 14.1 | -4.7 / 14.1 |
