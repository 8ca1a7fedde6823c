# irqsync_dff_x1

**Function.** rising-edge D flip-flop, no reset (single drive). Q <= D at posedge CLK.

## Pins

| pin | LEF direction | LEF use | Verilog | Metal1 pin shape (um) |
|---|---|---|---|---|
| Q | OUTPUT | SIGNAL | output | (-0.145, 1.160) - (0.345, 2.790) |
| CLK | INPUT | SIGNAL | input | (7.880, 1.600) - (8.380, 1.780) |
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
| CLK | input | 0.00210565 | - |
| D | input | 0.00573408 | - |
| Q | output | - | IQ1 |

Leakage (cell_leakage_power): 267.42.

| arc | type | table | at index_1 | over index_2 (1-D: index_1) | values |
|---|---|---|---|---|---|
|  -> CLK | internal_power | rise_power | - | - | 0.0071984 |
|  -> CLK | internal_power | fall_power | - | - | 0.00985416 |
| CLK -> D | setup_rising | rise_constraint | 0.05 | 0.05, 0.3 | 0.0046875, -0.0796875 |
| CLK -> D | setup_rising | fall_constraint | 0.05 | 0.05, 0.3 | 0.0351563, -0.01875 |
| CLK -> D | hold_rising | rise_constraint | 0.05 | 0.05, 0.3 | -0.0179687, 0.0351562 |
| CLK -> D | hold_rising | fall_constraint | 0.05 | 0.05, 0.3 | 0.046875, 0.124219 |
| CLK -> Q | rising_edge | cell_rise | 0.02 | 0.001, 0.005, 0.02 | 0.18168, 0.20761, 0.27749 |
| CLK -> Q | rising_edge | rise_transition | 0.02 | 0.001, 0.005, 0.02 | 0.0315, 0.05459, 0.13711 |
| CLK -> Q | rising_edge | cell_fall | 0.02 | 0.001, 0.005, 0.02 | 0.15041, 0.17738, 0.24307 |
| CLK -> Q | rising_edge | fall_transition | 0.02 | 0.001, 0.005, 0.02 | 0.03141, 0.05336, 0.11748 |
| CLK -> Q | internal_power | rise_power | 0.02 | 0.001, 0.005, 0.02 | 0.0178322, 0.017895, 0.0180246 |
| CLK -> Q | internal_power | fall_power | 0.02 | 0.001, 0.005, 0.02 | 0.0168132, 0.0169585, 0.0171376 |

## Metastability (tau, MTBF)

- `build/char/irqsync_dff_x1__slow.json`: vdd = 1.08, temp = 125, stages = 1, clkq_rise = 3.449e-10, clkq_fall = 2.949e-10, tran_rise = 8.514e-11, tran_fall = 8.551e-11, setup_rise = -3.906e-12, setup_fall = 5e-11, energy_static = 1.356e-14, energy_toggling = 3.234e-14, e_clk_rise = 5.789e-15, e_clk_fall = 7.768e-15, leakage = 1.616e-09, cap_clk = 1.884e-15, cap_d = 4.634e-15, max_toggle = 1.461e+09, tau = 8.469e-11, T0 = 5.717e-10, hold_rise = -2.188e-11, hold_fall = 7.344e-11
- `build/char/irqsync_dff_x1__slow.json[tau_rise]`: balance = -1.261e-11, bracket = 7.296e-17, tau = 8.469e-11, tau_stderr = 3.891e-13, a = -1.861e-09, r2 = 1, n_fit = 4, fit_upto = 3.162e-14, resid_rms = 7.082e-13, resid_max = 7.51e-13, T0 = 5.717e-10
- `build/char/irqsync_dff_x1__typ.json`: vdd = 1.2, temp = 25, stages = 1, clkq_rise = 2.211e-10, clkq_fall = 1.908e-10, tran_rise = 5.449e-11, tran_fall = 5.34e-11, setup_rise = 4.688e-12, setup_fall = 3.516e-11, hold_rise = -1.797e-11, hold_fall = 4.688e-11, energy_static = 1.705e-14, energy_toggling = 4.078e-14, e_clk_rise = 7.198e-15, e_clk_fall = 9.854e-15, leakage = 2.674e-10, cap_clk = 2.106e-15, cap_d = 5.734e-15, max_toggle = 2.253e+09, tau = 4.478e-11, T0 = 9.012e-10
- `build/char/irqsync_dff_x1__typ.json[tau_rise]`: balance = -7.717e-13, bracket = 7.296e-17, tau = 4.478e-11, tau_stderr = 3.66e-13, a = -9.638e-10, r2 = 0.9999, n_fit = 4, fit_upto = 3.162e-14, resid_rms = 6.662e-13, resid_max = 7.57e-13, T0 = 9.012e-10

![clock-to-Q vs ln offset](irqsync_dff_x1.png)

Clock-to-Q against ln(offset) from `build/char/irqsync_dff_x1__typ.json[tau_rise]`.
