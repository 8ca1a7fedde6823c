# irqsync_dff_x2

**Function.** rising-edge D flip-flop, no reset (double drive). Q <= D at posedge CLK.

## Pins

| pin | LEF direction | LEF use | Verilog | Metal1 pin shape (um) |
|---|---|---|---|---|
| Q | OUTPUT | SIGNAL | output | (2.230, 0.740) - (2.900, 2.840) |
| CLK | INPUT | SIGNAL | input | (0.120, 1.535) - (0.520, 1.825) |
| D | INPUT | SIGNAL | input | (11.360, 1.535) - (11.880, 1.825) |
| VDD | INOUT | POWER | not in model (supply) | (0.000, 2.080) - (12.960, 4.000) |
| VSS | INOUT | GROUND | not in model (supply) | (0.000, -0.220) - (12.960, 1.420) |

## Schematic

- Subckt `irqsync_dff_x2 Q CLK D VDD VSS`: 28 transistors (16 NMOS, 12 PMOS), total W 9.61 um NMOS / 7.68 um PMOS.
- Median Wp/Wn of the complementary pairs: 1.11.
- CDL header: PMOS/NMOS ratio about 1.1: a stronger pair PMOS slows the NMOS-stack write.
- CDL header: Extracted (Magic RC) at typ: clk->Q (50 ps slew, 5 fF) rise 172.3 ps, fall 191.7 ps.

## Size

12.960 x 3.780 um = 48.989 um2 (27 sites of CoreSite 0.48 um), from `irqsync_dff_x2.lef`.

## Timing and power at typ (mos_tt, 1.20 V, 25 C)

From `irqsync_dff_x2__typ_1p20V_25C.lib` (time 1ns, capacitance 1 pf, leakage 1pW).

| pin | direction | capacitance | max_transition (in) / max_capacitance (out) | function |
|---|---|---|---|---|
| CLK | input | 0.00428403 | 0.4 | - |
| D | input | 0.00233629 | 0.4 | - |
| Q | output | - | 0.1 | IQ1 |

Leakage (cell_leakage_power): 441.069.

Minimum clock period (minimum_period): 0.447917.

| arc | type | table | at index_1 | over index_2 (1-D: index_1) | values |
|---|---|---|---|---|---|
| CLK -> CLK | min_pulse_width | rise_constraint | - | 0.05, 0.3 | 0.101318, 0.5 |
| CLK -> CLK | min_pulse_width | fall_constraint | - | 0.05, 0.3 | 0.211995, 0.5 |
|  -> CLK | internal_power when !((D)^(IQ1)) | rise_power | - | 0.02, 0.1, 0.4 | 0.00600378, 0.00551741, 0.00618016 |
|  -> CLK | internal_power when !((D)^(IQ1)) | fall_power | - | 0.02, 0.1, 0.4 | 0.0158002, 0.0156527, 0.016336 |
|  -> CLK | internal_power when !(!((D)^(IQ1))) | rise_power | - | - | 0 |
|  -> CLK | internal_power when !(!((D)^(IQ1))) | fall_power | - | 0.02, 0.1, 0.4 | 0.0375892, 0.037467, 0.0397769 |
| CLK -> D | setup_rising | rise_constraint | 0.05 | 0.05, 0.3 | 0.170313, 0.154687 |
| CLK -> D | setup_rising | fall_constraint | 0.05 | 0.05, 0.3 | 0.217187, 0.175 |
| CLK -> D | hold_rising | rise_constraint | 0.05 | 0.05, 0.3 | -0.135937, -0.140625 |
| CLK -> D | hold_rising | fall_constraint | 0.05 | 0.05, 0.3 | -0.16875, -0.164063 |
|  -> D | internal_power when !CLK | rise_power | - | 0.02, 0.1, 0.4 | 0.0257587, 0.0255826, 0.0259825 |
|  -> D | internal_power when !CLK | fall_power | - | 0.02, 0.1, 0.4 | 0.0344285, 0.0342985, 0.0357406 |
|  -> D | internal_power when CLK | rise_power | - | 0.02, 0.1, 0.4 | 0.00542143, 0.00526228, 0.00541844 |
|  -> D | internal_power when CLK | fall_power | - | 0.02, 0.1, 0.4 | 0.00842195, 0.00827768, 0.00856203 |
| CLK -> Q | rising_edge | cell_rise | 0.02 | 0.001, 0.005, 0.02, 0.1 | 0.143663, 0.158993, 0.199393, 0.360893 |
| CLK -> Q | rising_edge | rise_transition | 0.02 | 0.001, 0.005, 0.02, 0.1 | 0.03152, 0.04343, 0.08396, 0.2973 |
| CLK -> Q | rising_edge | cell_fall | 0.02 | 0.001, 0.005, 0.02, 0.1 | 0.162353, 0.178783, 0.217283, 0.335963 |
| CLK -> Q | rising_edge | fall_transition | 0.02 | 0.001, 0.005, 0.02, 0.1 | 0.04063, 0.0506, 0.07888, 0.19238 |
| CLK -> Q | internal_power | rise_power | 0.02 | 0.001, 0.005, 0.02, 0.1 | 0.0175546, 0.0176177, 0.0178586, 0.018336 |
| CLK -> Q | internal_power | fall_power | 0.02 | 0.001, 0.005, 0.02, 0.1 | 0.0186611, 0.0185646, 0.0187085, 0.0190872 |

## Metastability (tau, MTBF)

- `build/char/irqsync_dff_x2__fast.json`: vdd = 1.32, temp = -40, stages = 1, clkq_rise = 1.208e-10, clkq_fall = 1.294e-10, tran_rise = 3.004e-11, tran_fall = 3.345e-11, setup_rise = 1.172e-10, setup_fall = 1.445e-10, hold_rise = -9.844e-11, hold_fall = -1.203e-10, energy_static = 2.621e-14, energy_toggling = 7.931e-14, leakage = 9.016e-10, cap_d = 2.441e-15, cap_clk = 4.487e-15, max_toggle = 3.416e+09, tau = 2.649e-11, T0 = 8.812e-10
- `build/char/irqsync_dff_x2__fast.json[tau_rise]`: balance = 1.142e-10, bracket = 4.56e-18, tau = 2.571e-11, tau_stderr = 1.47e-13, a = -5.836e-10, r2 = 0.9998, n_fit = 7, fit_from = 1e-16, fit_upto = 1e-14, resid_rms = 5.047e-13, resid_max = 8.05e-13, T0 = 2.788e-10
- `build/char/irqsync_dff_x2__fast.json[tau_fall]`: balance = 1.336e-10, bracket = 4.56e-18, tau = 2.649e-11, tau_stderr = 9.798e-14, a = -5.706e-10, r2 = 0.9999, n_fit = 6, fit_from = 1e-16, fit_upto = 4.642e-15, resid_rms = 2.569e-13, resid_max = 3.7e-13, T0 = 8.812e-10
- `build/char/irqsync_dff_x2__slow.json`: vdd = 1.08, temp = 125, stages = 1, clkq_rise = 2.66e-10, clkq_fall = 2.927e-10, tran_rise = 6.841e-11, tran_fall = 7.915e-11, setup_rise = 2.805e-10, setup_fall = 3.633e-10, hold_rise = -2.109e-10, hold_fall = -2.828e-10, energy_static = 1.715e-14, energy_toggling = 5.114e-14, leakage = 2.096e-09, cap_d = 2.241e-15, cap_clk = 4.087e-15, max_toggle = 1.464e+09, tau = 9.135e-11, T0 = 4.42e-10
- `build/char/irqsync_dff_x2__slow.json[tau_rise]`: balance = 2.678e-10, bracket = 4.56e-18, tau = 9.023e-11, tau_stderr = 1.598e-13, a = -2.083e-09, r2 = 1, n_fit = 7, fit_from = 1e-16, fit_upto = 1e-14, resid_rms = 5.487e-13, resid_max = 8.439e-13, T0 = 1.88e-10
- `build/char/irqsync_dff_x2__slow.json[tau_fall]`: balance = 3.3e-10, bracket = 4.56e-18, tau = 9.135e-11, tau_stderr = 9.985e-14, a = -2.031e-09, r2 = 1, n_fit = 9, fit_from = 1e-16, fit_upto = 4.642e-14, resid_rms = 5.235e-13, resid_max = 8.782e-13, T0 = 4.42e-10
- `build/char/irqsync_dff_x2__typ.json`: vdd = 1.2, temp = 25, stages = 1, clkq_rise = 1.723e-10, clkq_fall = 1.917e-10, tran_rise = 4.344e-11, tran_fall = 5.059e-11, setup_rise = 1.703e-10, setup_fall = 2.109e-10, hold_rise = -1.359e-10, hold_fall = -1.688e-10, energy_static = 2.145e-14, energy_toggling = 6.292e-14, leakage = 4.411e-10, cap_d = 2.336e-15, cap_clk = 4.284e-15, max_toggle = 2.314e+09, tau = 4.714e-11, T0 = 2.183e-10
- `build/char/irqsync_dff_x2__typ.json[tau_rise]`: balance = 1.631e-10, bracket = 4.56e-18, tau = 4.714e-11, tau_stderr = 1.511e-13, a = -1.081e-09, r2 = 0.9999, n_fit = 7, fit_from = 2.154e-16, fit_upto = 2.154e-14, resid_rms = 5.186e-13, resid_max = 8.332e-13, T0 = 2.183e-10
- `build/char/irqsync_dff_x2__typ.json[tau_fall]`: balance = 1.921e-10, bracket = 4.56e-18, tau = 4.544e-11, tau_stderr = 1.83e-13, a = -9.687e-10, r2 = 0.9999, n_fit = 7, fit_from = 1e-14, fit_upto = 1e-12, resid_rms = 6.28e-13, resid_max = 8.911e-13, T0 = 1.1e-09

![clock-to-Q vs ln offset](irqsync_dff_x2.png)

Clock-to-Q against ln(offset) from `build/char/irqsync_dff_x2__typ.json[tau_rise]`.

From `reports/performance.md`:

| cell | area (um²) | clk→Q rise / fall (ps) | setup rise / fall (ps) | hold rise / fall (ps) | async (ps) | energy static / toggling (fJ) | leakage (pW) |
|---|---|---|---|---|---|---|---|
| irqsync_dff_x2 | 48.99 | 172.3 / 191.7 | 170.3 / 210.9 | -135.9 / -168.8 | –: – / – / – | 21.45 / 62.92 | 441 |

| cell | constraints from | own setup rise / fall (ps) | x1's (in the Liberty) (ps) |
|---|---|---|---|
| irqsync_dff_x2 | irqsync_dff_x1 | 170.3 / 210.9 | 170.3 / 217.2 |

| cell | area (um²) | clk→Q rise / fall (ps) | setup rise / fall (ps) | hold rise / fall (ps) | async (ps) | energy static / toggling (fJ) | leakage (pW) |
|---|---|---|---|---|---|---|---|
| irqsync_dff_x2 | 48.99 | 266.0 / 292.7 | 280.5 / 363.3 | -210.9 / -282.8 | –: – / – / – | 17.15 / 51.14 | 2096 |

| cell | constraints from | own setup rise / fall (ps) | x1's (in the Liberty) (ps) |
|---|---|---|---|
| irqsync_dff_x2 | irqsync_dff_x1 | 280.5 / 363.3 | 279.7 / 371.9 |

| cell | area (um²) | clk→Q rise / fall (ps) | setup rise / fall (ps) | hold rise / fall (ps) | async (ps) | energy static / toggling (fJ) | leakage (pW) |
|---|---|---|---|---|---|---|---|
| irqsync_dff_x2 | 48.99 | 120.8 / 129.4 | 117.2 / 144.5 | -98.4 / -120.3 | –: – / – / – | 26.21 / 79.31 | 902 |

| cell | constraints from | own setup rise / fall (ps) | x1's (in the Liberty) (ps) |
|---|---|---|---|
| irqsync_dff_x2 | irqsync_dff_x1 | 117.2 / 144.5 | 117.2 / 148.4 |
