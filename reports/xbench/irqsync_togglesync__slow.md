# Independent bench, fixed list: irqsync_togglesync at slow

Liberty: `cells/irqsync_togglesync/irqsync_togglesync__slow_1p08V_125C.lib`
sha256: `a95eaab011d18b8371b03e1f740524ff8fe5590e938eb751c9fb6b2c8a478b4b`
Run: `python -m irqsync.verify.xbench --cells irqsync_sync2r_x1 irqsync_sync2r_x2 irqsync_sync2s_x1 irqsync_sync2s_x2 irqsync_sync3r_x1 irqsync_sync3r_x1_dh irqsync_sync3r_x2 irqsync_sync3s_x1 irqsync_sync3s_x2 irqsync_togglesync --corners slow --jobs 4 --report reports/xbench --run-dir /tmp/xbfull/rA` at commit 30a6bd2f3cc2a68dc6e4262cf0e4b17c822c5838, 2026-12-17
Points: 60, 60 OK, 0 FAIL

Values in SI units (s, F, J, W); slope: d(clock-to-Q excess)/d(time) at a search's answer; conditions: how many, the best and the worst (worst-over-conditions entries).

| entry | at | Liberty | simulated | slope | error | limit | verdict | conditions |
|---|---|---|---|---|---|---|---|---|
| `(cell) leakage_power when !CLK&!P&!RESET_B&!T` | - | 4.847110e-09 | 4.847098e-09 | - | 1.168000e-14 | 9.794197e-11 | OK |  |
| `(cell) leakage_power when !CLK&!P&!RESET_B&T` | - | 5.392030e-09 | 5.392000e-09 | - | 2.956000e-14 | 1.088400e-10 | OK |  |
| `(cell) leakage_power when !CLK&!P&RESET_B&!T` | - | 5.937860e-09 | 5.937853e-09 | - | 7.310000e-15 | 1.197571e-10 | OK |  |
| `(cell) leakage_power when !CLK&!P&RESET_B&T` | - | 6.224850e-09 | 6.224859e-09 | - | -9.180000e-15 | 1.254972e-10 | OK |  |
| `(cell) leakage_power when !CLK&P&RESET_B&!T` | - | 6.022240e-09 | 6.022217e-09 | - | 2.257000e-14 | 1.214443e-10 | OK |  |
| `(cell) leakage_power when !CLK&P&RESET_B&T` | - | 6.309190e-09 | 6.309168e-09 | - | 2.197000e-14 | 1.271834e-10 | OK |  |
| `(cell) leakage_power when CLK&!P&!RESET_B&!T` | - | 4.688960e-09 | 4.688964e-09 | - | -3.640000e-15 | 9.477927e-11 | OK |  |
| `(cell) leakage_power when CLK&!P&!RESET_B&T` | - | 5.233880e-09 | 5.233869e-09 | - | 1.100000e-14 | 1.056774e-10 | OK |  |
| `(cell) leakage_power when CLK&!P&RESET_B&!T` | - | 6.225400e-09 | 6.225377e-09 | - | 2.296000e-14 | 1.255075e-10 | OK |  |
| `(cell) leakage_power when CLK&!P&RESET_B&T` | - | 6.308050e-09 | 6.308028e-09 | - | 2.164000e-14 | 1.271606e-10 | OK |  |
| `(cell) leakage_power when CLK&P&RESET_B&!T` | - | 6.713940e-09 | 6.713917e-09 | - | 2.334000e-14 | 1.352783e-10 | OK |  |
| `(cell) leakage_power when CLK&P&RESET_B&T` | - | 6.796590e-09 | 6.796561e-09 | - | 2.877000e-14 | 1.369312e-10 | OK |  |
| `(cell) cell_leakage_power` | - | 5.891680e-09 | 5.891659e-09 | - | 2.066500e-14 | 1.188332e-10 | OK |  |
| `CLK capacitance` | - | 2.799760e-15 | 2.803333e-15 | - | -3.573333e-18 | 1.041000e-16 | OK | 108; best 20 ps fall CLK=1 T=1 RESET_B=0 IQ1=0 IQ2=0 IQ3=0 = 2.192167e-15; worst 400 ps rise CLK=0 T=1 RESET_B=1 IQ1=1 IQ2=1 IQ3=0 = 2.803333e-15 |
| `CLK capacitance rise` | - | 2.799760e-15 | 2.803333e-15 | - | -3.573333e-18 | 1.041000e-16 | OK | 54; best 20 ps rise CLK=0 T=0 RESET_B=0 IQ1=0 IQ2=0 IQ3=0 = 2.198824e-15; worst 400 ps rise CLK=0 T=1 RESET_B=1 IQ1=1 IQ2=1 IQ3=0 = 2.803333e-15 |
| `CLK capacitance fall` | - | 2.766930e-15 | 2.775731e-15 | - | -8.801481e-18 | 1.032719e-16 | OK | 54; best 20 ps fall CLK=1 T=1 RESET_B=0 IQ1=0 IQ2=0 IQ3=0 = 2.192167e-15; worst 400 ps fall CLK=1 T=1 RESET_B=1 IQ1=0 IQ2=1 IQ3=1 = 2.775731e-15 |
| `CLK max_transition` | - | 4.000000e-10 | 4.000000e-10 | - | 5.169879e-26 | 2.200000e-11 | OK |  |
| `CLK minimum_period` | - | 1.141930e-09 | 1.140647e-09 | - | 1.282758e-12 | 3.921942e-11 | OK |  |
| `CLK min_pulse_width rise @ (5e-11)` | 0 | 2.548830e-10 | 2.542932e-10 | - | 5.897523e-13 | 1.782082e-11 | OK | 2; best new 1 = 2.466265e-10; worst new 0 = 2.542932e-10 |
| `CLK min_pulse_width fall @ (5e-11)` | 0 | 5.689290e-10 | 5.680939e-10 | - | 8.351008e-13 | 3.340469e-11 | OK | 2; best new 0 = 5.664237e-10; worst new 1 = 5.680939e-10 |
| `CLK internal_power rise when !RESET_B\|(!(((IQ1^IQ2))^((IQ2^IQ3)))) @ (4e-10)` | 2 | 2.997480e-14 | 2.997440e-14 | - | 3.990000e-19 | 1.398976e-15 | OK |  |
| `CLK internal_power fall when !RESET_B\|(!(((IQ1^IQ2))^((IQ2^IQ3)))) @ (4e-10)` | 2 | 4.363210e-14 | 4.360109e-14 | - | 3.101392e-17 | 1.944043e-15 | OK |  |
| `CLK internal_power fall when !(!RESET_B\|(!(((IQ1^IQ2))^((IQ2^IQ3))))) @ (4e-10)` | 2 | 5.420820e-14 | 5.421438e-14 | - | -6.180000e-18 | 2.368575e-15 | OK |  |
| `T capacitance` | - | 3.272080e-14 | 3.272556e-14 | - | -4.755556e-18 | 1.001767e-15 | OK | 108; best 20 ps rise CLK=1 T=0 RESET_B=1 IQ1=1 IQ2=0 IQ3=1 = 4.259898e-15; worst 400 ps rise CLK=0 T=0 RESET_B=1 IQ1=0 IQ2=1 IQ3=0 = 3.272556e-14 |
| `T capacitance rise` | - | 3.272080e-14 | 3.272556e-14 | - | -4.755556e-18 | 1.001767e-15 | OK | 54; best 20 ps rise CLK=1 T=0 RESET_B=1 IQ1=1 IQ2=0 IQ3=1 = 4.259898e-15; worst 400 ps rise CLK=0 T=0 RESET_B=1 IQ1=0 IQ2=1 IQ3=0 = 3.272556e-14 |
| `T capacitance fall` | - | 2.831850e-14 | 2.831852e-14 | - | -1.851852e-20 | 8.695556e-16 | OK | 54; best 20 ps fall CLK=1 T=1 RESET_B=1 IQ1=0 IQ2=0 IQ3=0 = 4.273648e-15; worst 400 ps fall CLK=0 T=1 RESET_B=1 IQ1=1 IQ2=1 IQ3=1 = 2.831852e-14 |
| `T max_transition` | - | 3.453400e-10 | 3.469605e-10 | - | -1.620474e-12 | 1.934802e-11 | OK |  |
| `T<-CLK setup_rising constraint rise @ (3e-10, 3e-10)` | 1,1 | -2.031250e-11 | -2.031250e-11 | inf | 3.231174e-27 | 6.015625e-12 | OK |  |
| `T<-CLK setup_rising constraint fall @ (3e-10, 3e-10)` | 1,1 | 5.312500e-11 | 5.226074e-11 | inf | 8.642578e-13 | 7.613037e-12 | OK |  |
| `T<-CLK hold_rising constraint rise @ (3e-10, 3e-10)` | 1,1 | 4.375000e-11 | 4.290039e-11 | inf | 8.496094e-13 | 7.145020e-12 | OK |  |
| `T<-CLK hold_rising constraint fall @ (3e-10, 3e-10)` | 1,1 | -3.906250e-11 | -3.822021e-11 | inf | -8.422852e-13 | 6.911011e-12 | OK |  |
| `T internal_power rise when !CLK&RESET_B @ (4e-10)` | 2 | 3.024880e-15 | 3.025292e-15 | - | -4.119500e-19 | 3.210117e-16 | OK |  |
| `T internal_power fall when !CLK&RESET_B @ (4e-10)` | 2 | 3.539570e-14 | 3.539491e-14 | - | 7.925000e-19 | 1.615796e-15 | OK |  |
| `T internal_power rise when !CLK&!RESET_B @ (4e-10)` | 2 | -1.018530e-15 | -1.020687e-15 | - | 2.157480e-18 | 2.408275e-16 | OK |  |
| `T internal_power fall when !CLK&!RESET_B @ (4e-10)` | 2 | 4.078980e-15 | 4.081007e-15 | - | -2.026800e-18 | 3.632403e-16 | OK |  |
| `T internal_power rise when CLK&RESET_B @ (4e-10)` | 2 | -1.010010e-15 | -1.011692e-15 | - | 1.681620e-18 | 2.404677e-16 | OK |  |
| `T internal_power fall when CLK&RESET_B @ (4e-10)` | 2 | 4.084980e-15 | 4.086088e-15 | - | -1.108200e-18 | 3.634435e-16 | OK |  |
| `T internal_power rise when CLK&!RESET_B @ (4e-10)` | 2 | -1.018710e-15 | -1.009517e-15 | - | -9.192960e-18 | 2.403807e-16 | OK |  |
| `T internal_power fall when CLK&!RESET_B @ (4e-10)` | 2 | 4.078780e-15 | 4.083523e-15 | - | -4.743200e-18 | 3.633409e-16 | OK |  |
| `RESET_B capacitance` | - | 2.175880e-15 | 2.176083e-15 | - | -2.033333e-19 | 8.528250e-17 | OK | 108; best 20 ps fall CLK=0 T=1 RESET_B=1 IQ1=1 IQ2=1 IQ3=1 = 2.119648e-15; worst 400 ps fall CLK=1 T=0 RESET_B=1 IQ1=0 IQ2=0 IQ3=1 = 2.176083e-15 |
| `RESET_B capacitance rise` | - | 2.175860e-15 | 2.175509e-15 | - | 3.507407e-19 | 8.526528e-17 | OK | 12; best 20 ps rise CLK=0 T=1 RESET_B=0 IQ1=0 IQ2=0 IQ3=0 = 2.124315e-15; worst 400 ps rise CLK=1 T=0 RESET_B=0 IQ1=0 IQ2=0 IQ3=0 = 2.175509e-15 |
| `RESET_B capacitance fall` | - | 2.175880e-15 | 2.176083e-15 | - | -2.033333e-19 | 8.528250e-17 | OK | 96; best 20 ps fall CLK=0 T=1 RESET_B=1 IQ1=1 IQ2=1 IQ3=1 = 2.119648e-15; worst 400 ps fall CLK=1 T=0 RESET_B=1 IQ1=0 IQ2=0 IQ3=1 = 2.176083e-15 |
| `RESET_B max_transition` | - | 4.000000e-10 | 4.000000e-10 | - | 5.169879e-26 | 2.200000e-11 | OK |  |
| `RESET_B<-CLK recovery_rising constraint rise @ (3e-10, 3e-10)` | 1,1 | 7.532230e-10 | 7.512648e-10 | inf | 1.958161e-12 | 4.256324e-11 | OK |  |
| `RESET_B<-CLK removal_rising constraint rise @ (3e-10, 3e-10)` | 1,1 | -7.517580e-10 | -7.507801e-10 | - | -9.779359e-13 | 4.253900e-11 | OK |  |
| `RESET_B min_pulse_width fall @ (5e-11)` | 0 | 5.795080e-10 | 5.803514e-10 | - | -8.433656e-13 | 3.401757e-11 | OK | 2; best CLK=1 = 4.715572e-10; worst CLK=0 = 5.803514e-10 |
| `RESET_B internal_power rise when !CLK&!IQ1&!IQ2&!IQ3 @ (4e-10)` | 2 | 2.289070e-14 | 2.289152e-14 | - | -8.180000e-19 | 1.115661e-15 | OK |  |
| `RESET_B internal_power fall when !CLK&!IQ1&!IQ2&!IQ3 @ (4e-10)` | 2 | 4.093100e-14 | 4.093459e-14 | - | -3.592000e-18 | 1.837384e-15 | OK |  |
| `RESET_B internal_power rise when CLK&!IQ1&!IQ2&!IQ3 @ (4e-10)` | 2 | -2.564700e-16 | -1.647847e-16 | - | -9.168527e-17 | 2.065914e-16 | OK |  |
| `RESET_B internal_power fall when CLK&!IQ1&!IQ2&!IQ3 @ (4e-10)` | 2 | 1.130280e-14 | 1.130139e-14 | - | 1.410000e-18 | 6.520556e-16 | OK |  |
| `P max_capacitance` | - | 4.085330e-14 | 4.109440e-14 | - | -2.410966e-16 | 2.154720e-15 | OK |  |
| `P<-CLK rising_edge delay rise @ (4e-10, 1e-13)` | 2,3 | 1.516170e-09 | 1.515400e-09 | - | 7.700000e-13 | 4.746200e-11 | OK |  |
| `P<-CLK rising_edge transition rise @ (4e-10, 1e-13)` | 2,3 | 9.389000e-10 | 9.389000e-10 | - | -6.203855e-25 | 2.916700e-11 | OK |  |
| `P<-CLK rising_edge delay fall @ (4e-10, 1e-13)` | 2,3 | 1.371630e-09 | 1.371133e-09 | - | 4.966667e-13 | 4.313400e-11 | OK |  |
| `P<-CLK rising_edge transition fall @ (4e-10, 1e-13)` | 2,3 | 7.872000e-10 | 7.872000e-10 | - | -3.205325e-24 | 2.461600e-11 | OK |  |
| `P<-RESET_B clear delay fall @ (2e-11, 1e-15)` | 0,0 | 1.113760e-09 | 1.113800e-09 | - | -4.000000e-14 | 3.541400e-11 | OK | 2; best CLK=1 = 1.024200e-09; worst CLK=0 = 1.113800e-09 |
| `P<-RESET_B clear transition fall @ (2e-11, 1e-15)` | 0,0 | 5.089000e-11 | 5.093000e-11 | - | -4.000000e-14 | 2.527900e-12 | OK | 2; best CLK=0 = 5.090000e-11; worst CLK=1 = 5.093000e-11 |
| `P<-CLK internal_power rise @ (4e-10, 1e-13)` | 2,3 | 3.819640e-14 | 3.820068e-14 | - | -4.280000e-18 | 1.728027e-15 | OK |  |
| `P<-CLK internal_power fall @ (4e-10, 1e-13)` | 2,3 | 3.477280e-14 | 3.401795e-14 | - | 7.548520e-16 | 1.560718e-15 | OK |  |
| `P<-RESET_B internal_power fall @ (2e-11, 1e-15)` | 0,0 | 1.659840e-13 | 1.659917e-13 | - | -7.680000e-18 | 6.839667e-15 | OK | 2; best CLK=1 = 1.109646e-13; worst CLK=0 = 1.659917e-13 |
