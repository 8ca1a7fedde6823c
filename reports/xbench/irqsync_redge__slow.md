# Independent bench, fixed list: irqsync_redge at slow

Liberty: `cells/irqsync_redge/irqsync_redge__slow_1p08V_125C.lib`
sha256: `1ca2d81016def571a8b70a9923168e8ae903e4c194d189f2004e02e002dc24c6`
Run: `python -m irqsync.verify.xbench --cells irqsync_dff_x1 irqsync_dff_x2 irqsync_redge irqsync_reqack_ack irqsync_reqack_req irqsync_rstsync2_h irqsync_rstsync2_l irqsync_rstsync3_h irqsync_rstsync3_l --jobs 4 --report reports/xbench --run-dir /tmp/xbfull/r1` at commit 2f4e867507813fb13b5aeed24563eedf9477a0f4, 2026-12-17
Points: 60, 58 OK, 2 FAIL

Values in SI units (s, F, J, W); slope: d(clock-to-Q excess)/d(time) at a search's answer; conditions: how many, the best and the worst (worst-over-conditions entries).

| entry | at | Liberty | simulated | slope | error | limit | verdict | conditions |
|---|---|---|---|---|---|---|---|---|
| `(cell) leakage_power when !CLK&!D&!P&!RESET_B` | - | 4.668140e-09 | 4.668134e-09 | - | 6.320000e-15 | 9.436267e-11 | OK |  |
| `(cell) leakage_power when !CLK&!D&!P&RESET_B` | - | 5.561840e-09 | 5.561843e-09 | - | -3.400000e-15 | 1.122369e-10 | OK |  |
| `(cell) leakage_power when !CLK&!D&P&RESET_B` | - | 5.558300e-09 | 5.558310e-09 | - | -9.640000e-15 | 1.121662e-10 | OK |  |
| `(cell) leakage_power when !CLK&D&!P&!RESET_B` | - | 5.213060e-09 | 5.213068e-09 | - | -8.200000e-15 | 1.052614e-10 | OK |  |
| `(cell) leakage_power when !CLK&D&!P&RESET_B` | - | 5.848880e-09 | 5.848893e-09 | - | -1.318000e-14 | 1.179779e-10 | OK |  |
| `(cell) leakage_power when !CLK&D&P&RESET_B` | - | 5.845350e-09 | 5.845362e-09 | - | -1.230000e-14 | 1.179072e-10 | OK |  |
| `(cell) leakage_power when CLK&!D&!P&!RESET_B` | - | 4.509990e-09 | 4.510001e-09 | - | -1.116000e-14 | 9.120002e-11 | OK |  |
| `(cell) leakage_power when CLK&!D&!P&RESET_B` | - | 6.005880e-09 | 6.005894e-09 | - | -1.386000e-14 | 1.211179e-10 | OK |  |
| `(cell) leakage_power when CLK&!D&P&RESET_B` | - | 6.184640e-09 | 6.184640e-09 | - | 2.000000e-17 | 1.246928e-10 | OK |  |
| `(cell) leakage_power when CLK&D&!P&!RESET_B` | - | 5.054910e-09 | 5.054925e-09 | - | -1.488000e-14 | 1.020985e-10 | OK |  |
| `(cell) leakage_power when CLK&D&!P&RESET_B` | - | 6.088540e-09 | 6.088540e-09 | - | 4.000000e-16 | 1.227708e-10 | OK |  |
| `(cell) leakage_power when CLK&D&P&RESET_B` | - | 6.267300e-09 | 6.267308e-09 | - | -8.040000e-15 | 1.263462e-10 | OK |  |
| `(cell) cell_leakage_power` | - | 5.567230e-09 | 5.567243e-09 | - | -1.316000e-14 | 1.123449e-10 | OK |  |
| `CLK capacitance` | - | 2.799080e-15 | 2.803000e-15 | - | -3.920000e-18 | 1.040900e-16 | OK | 108; best 20 ps fall CLK=1 D=1 RESET_B=0 IQ1=0 IQ2=0 IQ3=0 = 2.191565e-15; worst 400 ps rise CLK=0 D=1 RESET_B=1 IQ1=0 IQ2=1 IQ3=0 = 2.803000e-15 |
| `CLK capacitance rise` | - | 2.799080e-15 | 2.803000e-15 | - | -3.920000e-18 | 1.040900e-16 | OK | 54; best 20 ps rise CLK=0 D=0 RESET_B=0 IQ1=0 IQ2=0 IQ3=0 = 2.198157e-15; worst 400 ps rise CLK=0 D=1 RESET_B=1 IQ1=0 IQ2=1 IQ3=0 = 2.803000e-15 |
| `CLK capacitance fall` | - | 2.766320e-15 | 2.775130e-15 | - | -8.809630e-18 | 1.032539e-16 | OK | 54; best 20 ps fall CLK=1 D=1 RESET_B=0 IQ1=0 IQ2=0 IQ3=0 = 2.191565e-15; worst 400 ps fall CLK=1 D=1 RESET_B=1 IQ1=0 IQ2=1 IQ3=1 = 2.775130e-15 |
| `CLK max_transition` | - | 4.000000e-10 | 4.000000e-10 | - | 5.169879e-26 | 2.200000e-11 | OK |  |
| `CLK minimum_period` | - | 1.140620e-09 | 1.139979e-09 | - | 6.408672e-13 | 3.919937e-11 | OK |  |
| `CLK min_pulse_width rise @ (5e-11)` | 0 | 2.410480e-10 | 2.393112e-10 | - | 1.736831e-12 | 1.704381e-11 | OK | 1; best new 1 = 2.393112e-10; worst new 1 = 2.393112e-10 |
| `CLK min_pulse_width fall @ (5e-11)` | 0 | 5.689290e-10 | 5.680939e-10 | - | 8.351008e-13 | 3.340469e-11 | OK | 1; best new 1 = 5.680939e-10; worst new 1 = 5.680939e-10 |
| `CLK internal_power rise when !RESET_B\|(!(((IQ1&!IQ2))^((IQ2&!IQ3)))) @ (4e-10)` | 2 | 2.284680e-14 | 2.287632e-14 | - | -2.952348e-17 | 1.115053e-15 | OK |  |
| `CLK internal_power fall when !RESET_B\|(!(((IQ1&!IQ2))^((IQ2&!IQ3)))) @ (4e-10)` | 2 | 3.162630e-14 | 3.159152e-14 | - | 3.478152e-17 | 1.463661e-15 | OK |  |
| `CLK internal_power fall when !(!RESET_B\|(!(((IQ1&!IQ2))^((IQ2&!IQ3))))) @ (4e-10)` | 2 | 6.923470e-14 | 6.923808e-14 | - | -3.384500e-18 | 2.969523e-15 | OK |  |
| `D capacitance` | - | 3.268510e-14 | 3.268972e-14 | - | -4.622222e-18 | 1.000692e-15 | OK | 108; best 20 ps rise CLK=1 D=0 RESET_B=1 IQ1=1 IQ2=0 IQ3=1 = 4.232333e-15; worst 400 ps rise CLK=0 D=0 RESET_B=1 IQ1=0 IQ2=1 IQ3=0 = 3.268972e-14 |
| `D capacitance rise` | - | 3.268510e-14 | 3.268972e-14 | - | -4.622222e-18 | 1.000692e-15 | OK | 54; best 20 ps rise CLK=1 D=0 RESET_B=1 IQ1=1 IQ2=0 IQ3=1 = 4.232333e-15; worst 400 ps rise CLK=0 D=0 RESET_B=1 IQ1=0 IQ2=1 IQ3=0 = 3.268972e-14 |
| `D capacitance fall` | - | 2.828380e-14 | 2.828380e-14 | - | 3.703704e-21 | 8.685139e-16 | OK | 54; best 20 ps fall CLK=1 D=1 RESET_B=1 IQ1=0 IQ2=1 IQ3=1 = 4.246269e-15; worst 400 ps fall CLK=0 D=1 RESET_B=1 IQ1=1 IQ2=1 IQ3=1 = 2.828380e-14 |
| `D max_transition` | - | 3.446490e-10 | 3.462545e-10 | - | -1.605471e-12 | 1.931272e-11 | OK |  |
| `D<-CLK setup_rising constraint rise @ (3e-10, 3e-10)` | 1,1 | -2.031250e-11 | -2.031250e-11 | inf | 3.231174e-27 | 6.015625e-12 | OK |  |
| `D<-CLK setup_rising constraint fall @ (3e-10, 3e-10)` | 1,1 | 5.312500e-11 | 5.226074e-11 | inf | 8.642578e-13 | 7.613037e-12 | OK |  |
| `D<-CLK hold_rising constraint rise @ (3e-10, 3e-10)` | 1,1 | 4.375000e-11 | 4.290039e-11 | inf | 8.496094e-13 | 7.145020e-12 | OK |  |
| `D<-CLK hold_rising constraint fall @ (3e-10, 3e-10)` | 1,1 | -3.906250e-11 | -3.822021e-11 | inf | -8.422852e-13 | 6.911011e-12 | OK |  |
| `D internal_power rise when !CLK&RESET_B @ (4e-10)` | 2 | 3.043770e-15 | 3.039544e-15 | - | 4.226100e-18 | 3.215818e-16 | OK |  |
| `D internal_power fall when !CLK&RESET_B @ (4e-10)` | 2 | 3.538060e-14 | 3.537726e-14 | - | 3.337000e-18 | 1.615091e-15 | OK |  |
| `D internal_power rise when !CLK&!RESET_B @ (4e-10)` | 2 | -1.013970e-15 | -1.016132e-15 | - | 2.162040e-18 | 2.406453e-16 | OK |  |
| `D internal_power fall when !CLK&!RESET_B @ (4e-10)` | 2 | 4.067630e-15 | 4.069656e-15 | - | -2.026000e-18 | 3.627862e-16 | OK |  |
| `D internal_power rise when CLK&RESET_B @ (4e-10)` | 2 | -9.922660e-16 | -9.960247e-16 | - | 3.758735e-18 | 2.398410e-16 | OK |  |
| `D internal_power fall when CLK&RESET_B @ (4e-10)` | 2 | 4.080840e-15 | 4.080290e-15 | - | 5.500500e-19 | 3.632116e-16 | OK |  |
| `D internal_power rise when CLK&!RESET_B @ (4e-10)` | 2 | -1.014150e-15 | -1.004958e-15 | - | -9.191640e-18 | 2.401983e-16 | OK |  |
| `D internal_power fall when CLK&!RESET_B @ (4e-10)` | 2 | 4.067430e-15 | 4.072172e-15 | - | -4.742400e-18 | 3.628869e-16 | OK |  |
| `RESET_B capacitance` | - | 2.172930e-15 | 2.173120e-15 | - | -1.903704e-19 | 8.519361e-17 | OK | 108; best 20 ps fall CLK=0 D=1 RESET_B=1 IQ1=1 IQ2=1 IQ3=1 = 2.116824e-15; worst 400 ps fall CLK=1 D=0 RESET_B=1 IQ1=0 IQ2=0 IQ3=1 = 2.173120e-15 |
| `RESET_B capacitance rise` | - | 2.172900e-15 | 2.172556e-15 | - | 3.444444e-19 | 8.517667e-17 | OK | 12; best 20 ps rise CLK=0 D=1 RESET_B=0 IQ1=0 IQ2=0 IQ3=0 = 2.121426e-15; worst 400 ps rise CLK=1 D=0 RESET_B=0 IQ1=0 IQ2=0 IQ3=0 = 2.172556e-15 |
| `RESET_B capacitance fall` | - | 2.172930e-15 | 2.173120e-15 | - | -1.903704e-19 | 8.519361e-17 | OK | 96; best 20 ps fall CLK=0 D=1 RESET_B=1 IQ1=1 IQ2=1 IQ3=1 = 2.116824e-15; worst 400 ps fall CLK=1 D=0 RESET_B=1 IQ1=0 IQ2=0 IQ3=1 = 2.173120e-15 |
| `RESET_B max_transition` | - | 4.000000e-10 | 4.000000e-10 | - | 5.169879e-26 | 2.200000e-11 | OK |  |
| `RESET_B<-CLK recovery_rising constraint rise @ (3e-10, 3e-10)` | 1,1 | 7.532230e-10 | 7.512648e-10 | inf | 1.958161e-12 | 4.256324e-11 | OK |  |
| `RESET_B<-CLK removal_rising constraint rise @ (3e-10, 3e-10)` | 1,1 | -7.517580e-10 | -7.498021e-10 | - | -1.955872e-12 | 4.249011e-11 | OK |  |
| `RESET_B min_pulse_width fall @ (5e-11)` | 0 | 5.795080e-10 | 5.795080e-10 | - | 0.000000e+00 | 3.397540e-11 | OK | 2; best CLK=1 = 4.654912e-10; worst CLK=0 = 5.795080e-10 |
| `RESET_B internal_power rise when !CLK&!IQ1&!IQ2&!IQ3 @ (4e-10)` | 2 | 2.287670e-14 | 2.287753e-14 | - | -8.320000e-19 | 1.115101e-15 | OK |  |
| `RESET_B internal_power fall when !CLK&!IQ1&!IQ2&!IQ3 @ (4e-10)` | 2 | 4.092250e-14 | 4.092606e-14 | - | -3.560000e-18 | 1.837042e-15 | OK |  |
| `RESET_B internal_power rise when CLK&!IQ1&!IQ2&!IQ3 @ (4e-10)` | 2 | -2.590060e-16 | -1.673200e-16 | - | -9.168597e-17 | 2.066928e-16 | OK |  |
| `RESET_B internal_power fall when CLK&!IQ1&!IQ2&!IQ3 @ (4e-10)` | 2 | 1.129890e-14 | 1.129745e-14 | - | 1.452000e-18 | 6.518979e-16 | OK |  |
| `P max_capacitance` | - | 2.740860e-14 | - | - | - | - | FAIL | BenchError: irqsync_redge P: not at rest around the fall within 3 runs: /tmp/xbfull/r1/runs/irqsync_redge/slow/tmpo_bobmb8/async1_alt_ddfl9rmx |
| `P<-CLK rising_edge delay rise @ (4e-10, 1e-13)` | 2,3 | 1.569570e-09 | 1.568700e-09 | - | 8.700000e-13 | 4.906100e-11 | OK |  |
| `P<-CLK rising_edge transition rise @ (4e-10, 1e-13)` | 2,3 | 1.193300e-09 | 1.193200e-09 | - | 1.000000e-13 | 3.679600e-11 | OK |  |
| `P<-CLK rising_edge delay fall @ (4e-10, 1e-13)` | 2,3 | 1.606030e-09 | 1.612633e-09 | - | -6.603333e-12 | 5.037900e-11 | OK |  |
| `P<-CLK rising_edge transition fall @ (4e-10, 1e-13)` | 2,3 | 1.332800e-09 | 1.332800e-09 | - | 1.447566e-24 | 4.098400e-11 | OK |  |
| `P<-RESET_B clear delay fall @ (2e-11, 1e-15)` | 0,0 | 9.896700e-10 | 9.897000e-10 | - | -3.000000e-14 | 3.169100e-11 | OK | 2; best CLK=1 = 9.007500e-10; worst CLK=0 = 9.897000e-10 |
| `P<-RESET_B clear transition fall @ (2e-11, 1e-15)` | 0,0 | 4.769000e-11 | 4.770000e-11 | - | -1.000000e-14 | 2.431000e-12 | OK | 2; best CLK=1 = 4.769000e-11; worst CLK=0 = 4.770000e-11 |
| `P<-CLK internal_power rise @ (4e-10, 1e-13)` | 2,3 | 3.360640e-14 | 3.362688e-14 | - | -2.048000e-17 | 1.545075e-15 | OK |  |
| `P<-CLK internal_power fall @ (4e-10, 1e-13)` | 2,3 | 3.086130e-14 | 2.842528e-14 | - | 2.436024e-15 | 1.337011e-15 | FAIL |  |
| `P<-RESET_B internal_power fall @ (2e-11, 1e-15)` | 0,0 | 1.611180e-13 | 1.611252e-13 | - | -7.200000e-18 | 6.645008e-15 | OK | 2; best CLK=1 = 1.062263e-13; worst CLK=0 = 1.611252e-13 |
