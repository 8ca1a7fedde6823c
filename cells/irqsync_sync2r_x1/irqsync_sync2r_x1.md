# irqsync_sync2r_x1

**Function.** 2-stage synchroniser, asynchronous active-low reset. RESET_B=0 clears every stage (Q=0) without a clock; else Q = D delayed by 2 rising CLK edges.

## Pins

| pin | LEF direction | LEF use | Verilog | Metal1 pin shape (um) |
|---|---|---|---|---|
| Q | OUTPUT | SIGNAL | output | (0.135, 0.740) - (0.345, 2.840) |
| CLK | INPUT | SIGNAL | input | (26.245, 1.535) - (26.745, 1.825) |
| D | INPUT | SIGNAL | input | (23.050, 1.535) - (23.570, 1.825) |
| RESET_B | INPUT | SIGNAL | input | (24.090, 1.535) - (24.590, 1.825) |
| VDD | INOUT | POWER | not in model (supply) | (0.000, 2.080) - (28.800, 4.000) |
| VSS | INOUT | GROUND | not in model (supply) | (0.000, -0.220) - (28.800, 1.420) |

## Schematic

- Subckt `irqsync_sync2r_x1 Q CLK D RESET_B VDD VSS`: 62 transistors (37 NMOS, 25 PMOS), total W 19.38 um NMOS / 15.18 um PMOS.
- Median Wp/Wn of the complementary pairs: 1.32.
- CDL header: no PMOS/NMOS ratio or rise/fall statement yet.

## Size

28.800 x 3.780 um = 108.864 um2 (60 sites of CoreSite 0.48 um), from `irqsync_sync2r_x1.lef`.

## Timing and power at typ (mos_tt, 1.20 V, 25 C)

From `irqsync_sync2r_x1__typ_1p20V_25C.lib` (time 1ns, capacitance 1 pf, leakage 1pW).

| pin | direction | capacitance | max_transition (in) / max_capacitance (out) | function |
|---|---|---|---|---|
| CLK | input | 0.00878208 | 0.4 | - |
| D | input | 0.002327 | 0.4 | - |
| RESET_B | input | 0.00229736 | 0.4 | - |
| Q | output | - | 0.0686972 | IQ2 |

Leakage (cell_leakage_power): 786.923.

Minimum clock period (minimum_period): 0.769531.

| arc | type | table | at index_1 | over index_2 (1-D: index_1) | values |
|---|---|---|---|---|---|
| CLK -> CLK | min_pulse_width | rise_constraint | - | 0.05, 0.3 | 0.0833333, 0.5 |
| CLK -> CLK | min_pulse_width | fall_constraint | - | 0.05, 0.3 | 0.378011, 0.5 |
|  -> CLK | internal_power when !RESET_B|(!((IQ1)^(IQ2))) | rise_power | - | 0.02, 0.1, 0.4 | 0.0134563, 0.0129465, 0.0135786 |
|  -> CLK | internal_power when !RESET_B|(!((IQ1)^(IQ2))) | fall_power | - | 0.02, 0.1, 0.4 | 0.0340376, 0.0337188, 0.0340673 |
|  -> CLK | internal_power when !(!RESET_B|(!((IQ1)^(IQ2)))) | rise_power | - | - | 0 |
|  -> CLK | internal_power when !(!RESET_B|(!((IQ1)^(IQ2)))) | fall_power | - | 0.02, 0.1, 0.4 | 0.079167, 0.0786574, 0.079591 |
| CLK -> D | setup_rising | rise_constraint | 0.05 | 0.05, 0.3 | 0.215625, 0.196875 |
| CLK -> D | setup_rising | fall_constraint | 0.05 | 0.05, 0.3 | 0.192188, 0.171875 |
| CLK -> D | hold_rising | rise_constraint | 0.05 | 0.05, 0.3 | -0.196875, -0.185938 |
| CLK -> D | hold_rising | fall_constraint | 0.05 | 0.05, 0.3 | -0.173437, -0.1625 |
|  -> D | internal_power when !CLK&RESET_B | rise_power | - | 0.02, 0.1, 0.4 | 0.0295556, 0.0293605, 0.0298247 |
|  -> D | internal_power when !CLK&RESET_B | fall_power | - | 0.02, 0.1, 0.4 | 0.0338086, 0.0336946, 0.0351565 |
|  -> D | internal_power when !CLK&!RESET_B | rise_power | - | 0.02, 0.1, 0.4 | 0.00560633, 0.00540097, 0.00564653 |
|  -> D | internal_power when !CLK&!RESET_B | fall_power | - | 0.02, 0.1, 0.4 | 0.00775451, 0.007626, 0.00790007 |
|  -> D | internal_power when CLK&RESET_B | rise_power | - | 0.02, 0.1, 0.4 | 0.00547818, 0.00527966, 0.00550307 |
|  -> D | internal_power when CLK&RESET_B | fall_power | - | 0.02, 0.1, 0.4 | 0.00774371, 0.0076169, 0.00789715 |
|  -> D | internal_power when CLK&!RESET_B | rise_power | - | 0.02, 0.1, 0.4 | 0.00561056, 0.00540629, 0.00564479 |
|  -> D | internal_power when CLK&!RESET_B | fall_power | - | 0.02, 0.1, 0.4 | 0.00775291, 0.00762683, 0.00790021 |
| CLK -> RESET_B | recovery_rising | rise_constraint | 0.05 | 0.05, 0.3 | 0.411914, 0.423633 |
| CLK -> RESET_B | removal_rising | rise_constraint | 0.05 | 0.05, 0.3 | -0.409766, -0.423047 |
| RESET_B -> RESET_B | min_pulse_width | fall_constraint | - | 0.05, 0.3 | 0.221826, 0.5 |
|  -> RESET_B | internal_power when !CLK&!IQ1&!IQ2 | rise_power | - | 0.02, 0.1, 0.4 | 0.0449474, 0.0447725, 0.0447363 |
|  -> RESET_B | internal_power when !CLK&!IQ1&!IQ2 | fall_power | - | 0.02, 0.1, 0.4 | 0.0355354, 0.0353834, 0.0359633 |
|  -> RESET_B | internal_power when CLK&!IQ1&!IQ2 | rise_power | - | 0.02, 0.1, 0.4 | -5.71048e-05, -0.00020058, -6.8576e-05 |
|  -> RESET_B | internal_power when CLK&!IQ1&!IQ2 | fall_power | - | 0.02, 0.1, 0.4 | 0.00895577, 0.00888574, 0.00915375 |
|  -> RESET_B | internal_power when !(!IQ1&!IQ2) | rise_power | - | - | 0 |
|  -> RESET_B | internal_power when !(!IQ1&!IQ2) | fall_power | - | - | 0 |
| CLK -> Q | rising_edge | cell_rise | 0.02 | 0.001, 0.005, 0.02, 0.1 | 0.1278, 0.15057, 0.21631, 0.52722 |
| CLK -> Q | rising_edge | rise_transition | 0.02 | 0.001, 0.005, 0.02, 0.1 | 0.02894, 0.05101, 0.13032, 0.57329 |
| CLK -> Q | rising_edge | cell_fall | 0.02 | 0.001, 0.005, 0.02, 0.1 | 0.13319, 0.15621, 0.20977, 0.4045 |
| CLK -> Q | rising_edge | fall_transition | 0.02 | 0.001, 0.005, 0.02, 0.1 | 0.03233, 0.04887, 0.09526, 0.32802 |
| RESET_B -> Q | clear | cell_fall | 0.02 | 0.001, 0.005, 0.02, 0.1 | 0.3322, 0.35528, 0.40783, 0.6029 |
| RESET_B -> Q | clear | fall_transition | 0.02 | 0.001, 0.005, 0.02, 0.1 | 0.03444, 0.0505, 0.096, 0.32818 |
| CLK -> Q | internal_power | rise_power | 0.02 | 0.001, 0.005, 0.02, 0.1 | 0.0212702, 0.0213757, 0.0214046, 0.0216348 |
| CLK -> Q | internal_power | fall_power | 0.02 | 0.001, 0.005, 0.02, 0.1 | 0.0223099, 0.0224486, 0.0224929, 0.0226294 |
| RESET_B -> Q | internal_power | fall_power | 0.02 | 0.001, 0.005, 0.02, 0.1 | 0.0938008, 0.0938789, 0.0938178, 0.0940555 |

## Metastability (tau, MTBF)

Tau was not run on this cell by the characteriser. Its stage is irqsync_dff_x1's Metal1-only stage with its own cp inverter, a reset NMOS and a lighter far write stack; that stage cut to one (`irqsync.cells.sync.sync_m1r_plan(1)`) was run by `python -m irqsync.char.sizing --sync2r --tau` (`reports/flop_sizing.md`); the not-met list holds this figure (stage-1 tau).

From `reports/performance.md`:

| cell | area (um²) | clk→Q rise / fall (ps) | setup rise / fall (ps) | hold rise / fall (ps) | async (ps) | energy static / toggling (fJ) | leakage (pW) |
|---|---|---|---|---|---|---|---|
| irqsync_sync2r_x1 | 108.86 | 164.0 / 169.2 | 215.6 / 192.2 | -196.9 / -173.4 | RESET_B: 332.2 / 411.9 / -409.8 | 47.11 / 139.07 | 787 |

| cell | constraints from | own setup rise / fall (ps) | x1's (in the Liberty) (ps) |
|---|---|---|---|
| irqsync_sync2r_x2 | irqsync_sync2r_x1 | -8.6 / 18.8 | -7.8 / 18.8 |

| cell | area (um²) | clk→Q rise / fall (ps) | setup rise / fall (ps) | hold rise / fall (ps) | async (ps) | energy static / toggling (fJ) | leakage (pW) |
|---|---|---|---|---|---|---|---|
| irqsync_sync2r_x1 | 108.86 | 251.4 / 257.6 | 370.3 / 328.1 | -335.9 / -295.3 | RESET_B: 536.3 / 672.7 / -672.1 | 37.70 / 114.11 | 3735 |

| cell | constraints from | own setup rise / fall (ps) | x1's (in the Liberty) (ps) |
|---|---|---|---|
| irqsync_sync2r_x2 | irqsync_sync2r_x1 | -24.2 / 25.8 | -23.4 / 26.6 |

| cell | area (um²) | clk→Q rise / fall (ps) | setup rise / fall (ps) | hold rise / fall (ps) | async (ps) | energy static / toggling (fJ) | leakage (pW) |
|---|---|---|---|---|---|---|---|
| irqsync_sync2r_x1 | 108.86 | 114.8 / 115.3 | 151.6 / 134.4 | -140.6 / -123.4 | RESET_B: 218.6 / 283.0 / -281.9 | 58.11 / 175.67 | 1609 |

| cell | constraints from | own setup rise / fall (ps) | x1's (in the Liberty) (ps) |
|---|---|---|---|
| irqsync_sync2r_x2 | irqsync_sync2r_x1 | -4.7 / 14.1 | -4.7 / 14.1 |
