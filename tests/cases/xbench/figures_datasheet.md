# irqsync_dff_x1

Frozen excerpt of cells/irqsync_dff_x1/irqsync_dff_x1.md (commit b80acdd) for tests/test_xbench_figures.py.

## Metastability (tau, MTBF)

- `build/char/irqsync_dff_x1__slow.json`: vdd = 1.08, temp = 125, stages = 1, clkq_rise = 2.791e-10, clkq_fall = 2.462e-10, tran_rise = 8.166e-11, tran_fall = 8.219e-11, setup_rise = 3.438e-11, setup_fall = 6.875e-11, hold_rise = 4.375e-11, hold_fall = -3.125e-11, energy_static = 1.557e-14, energy_toggling = 3.295e-14, leakage = 1.853e-09, cap_d = 3.22e-14, cap_clk = 3.35e-15, max_toggle = 1.802e+09, tau = 8.502e-11, T0 = 3.136e-10
- `build/char/irqsync_dff_x1__slow.json[tau_rise]`: balance = 1.809e-11, bracket = 4.56e-18, tau = 8.292e-11, tau_stderr = 6.499e-13, a = -1.821e-09, r2 = 0.9999, n_fit = 4, fit_from = 4.642e-14, fit_upto = 4.642e-13, resid_rms = 7.887e-13, resid_max = 8.46e-13, T0 = 5.767e-10
- `build/char/irqsync_dff_x1__slow.json[tau_fall]`: balance = 4.59e-11, bracket = 4.56e-18, tau = 8.502e-11, tau_stderr = 8.122e-14, a = -1.92e-09, r2 = 1, n_fit = 9, fit_from = 1e-16, fit_upto = 4.642e-14, resid_rms = 4.259e-13, resid_max = 7.509e-13, T0 = 3.136e-10
- `build/char/irqsync_dff_x1__typ.json`: vdd = 1.2, temp = 25, stages = 1, clkq_rise = 1.824e-10, clkq_fall = 1.617e-10, tran_rise = 5.303e-11, tran_fall = 5.156e-11, setup_rise = 2.5e-11, setup_fall = 4.688e-11, hold_rise = 2.812e-11, hold_fall = -2.5e-11, energy_static = 1.947e-14, energy_toggling = 4.155e-14, leakage = 3.186e-10, cap_d = 4.242e-14, cap_clk = 3.505e-15, max_toggle = 2.721e+09, tau = 4.453e-11, T0 = 4.117e-10
- `build/char/irqsync_dff_x1__typ.json[tau_rise]`: balance = 1.736e-11, bracket = 4.56e-18, tau = 4.451e-11, tau_stderr = 1.344e-13, a = -9.857e-10, r2 = 1, n_fit = 7, fit_from = 1e-16, fit_upto = 1e-14, resid_rms = 4.613e-13, resid_max = 7.425e-13, T0 = 4.826e-10
- `build/char/irqsync_dff_x1__typ.json[tau_fall]`: balance = 3.296e-11, bracket = 4.56e-18, tau = 4.453e-11, tau_stderr = 1.078e-13, a = -9.932e-10, r2 = 1, n_fit = 9, fit_from = 1e-16, fit_upto = 4.642e-14, resid_rms = 5.653e-13, resid_max = 9.718e-13, T0 = 4.117e-10
