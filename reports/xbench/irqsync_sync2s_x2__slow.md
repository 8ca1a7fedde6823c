# Independent bench, fixed list: irqsync_sync2s_x2 at slow

Liberty: `cells/irqsync_sync2s_x2/irqsync_sync2s_x2__slow_1p08V_125C.lib`
sha256: `01da77442a84788eb7194e8ea9218a28ce3d415577ac7b3c2a0359c5919dc841`
Run: `python -m irqsync.verify.xbench --cells irqsync_sync2r_x1 irqsync_sync2r_x2 irqsync_sync2s_x1 irqsync_sync2s_x2 irqsync_sync3r_x1 irqsync_sync3r_x1_dh irqsync_sync3r_x2 irqsync_sync3s_x1 irqsync_sync3s_x2 irqsync_togglesync --corners slow --jobs 4 --report reports/xbench --run-dir /tmp/xbfull/rA` at commit 30a6bd2f3cc2a68dc6e4262cf0e4b17c822c5838, 2026-12-17
Points: 60, 59 OK, 1 FAIL

Values in SI units (s, F, J, W); slope: d(clock-to-Q excess)/d(time) at a search's answer; conditions: how many, the best and the worst (worst-over-conditions entries).

| entry | at | Liberty | simulated | slope | error | limit | verdict | conditions |
|---|---|---|---|---|---|---|---|---|
| `(cell) leakage_power when !CLK&!D&!Q&SET_B` | - | 4.113300e-09 | 4.113299e-09 | - | 1.200000e-15 | 8.326598e-11 | OK |  |
| `(cell) leakage_power when !CLK&!D&Q&!SET_B` | - | 3.827780e-09 | 3.827707e-09 | - | 7.316000e-14 | 7.755414e-11 | OK |  |
| `(cell) leakage_power when !CLK&!D&Q&SET_B` | - | 3.802290e-09 | 3.802281e-09 | - | 8.520000e-15 | 7.704563e-11 | OK |  |
| `(cell) leakage_power when !CLK&D&!Q&SET_B` | - | 4.289790e-09 | 4.289783e-09 | - | 7.320000e-15 | 8.679565e-11 | OK |  |
| `(cell) leakage_power when !CLK&D&Q&!SET_B` | - | 3.448170e-09 | 3.448131e-09 | - | 3.888000e-14 | 6.996262e-11 | OK |  |
| `(cell) leakage_power when !CLK&D&Q&SET_B` | - | 3.978780e-09 | 3.978751e-09 | - | 2.868000e-14 | 8.057503e-11 | OK |  |
| `(cell) leakage_power when CLK&!D&!Q&SET_B` | - | 4.340630e-09 | 4.340626e-09 | - | 4.160000e-15 | 8.781252e-11 | OK |  |
| `(cell) leakage_power when CLK&!D&Q&!SET_B` | - | 3.669630e-09 | 3.669598e-09 | - | 3.192000e-14 | 7.439196e-11 | OK |  |
| `(cell) leakage_power when CLK&!D&Q&SET_B` | - | 4.012430e-09 | 4.012438e-09 | - | -7.600000e-15 | 8.124875e-11 | OK |  |
| `(cell) leakage_power when CLK&D&!Q&SET_B` | - | 4.423280e-09 | 4.423292e-09 | - | -1.228000e-14 | 8.946585e-11 | OK |  |
| `(cell) leakage_power when CLK&D&Q&!SET_B` | - | 3.290010e-09 | 3.289995e-09 | - | 1.464000e-14 | 6.679991e-11 | OK |  |
| `(cell) leakage_power when CLK&D&Q&SET_B` | - | 4.095090e-09 | 4.095079e-09 | - | 1.080000e-14 | 8.290158e-11 | OK |  |
| `(cell) cell_leakage_power` | - | 3.940930e-09 | 3.940915e-09 | - | 1.495000e-14 | 7.981830e-11 | OK |  |
| `CLK capacitance` | - | 2.778540e-15 | 2.788991e-15 | - | -1.045074e-17 | 1.036697e-16 | OK | 60; best 20 ps rise CLK=0 D=0 SET_B=0 IQ1=1 IQ2=1 = 2.178222e-15; worst 400 ps fall CLK=1 D=0 SET_B=1 IQ1=1 IQ2=0 = 2.788991e-15 |
| `CLK capacitance rise` | - | 2.778540e-15 | 2.780667e-15 | - | -2.126667e-18 | 1.034200e-16 | OK | 30; best 20 ps rise CLK=0 D=0 SET_B=0 IQ1=1 IQ2=1 = 2.178222e-15; worst 400 ps rise CLK=0 D=1 SET_B=1 IQ1=1 IQ2=0 = 2.780667e-15 |
| `CLK capacitance fall` | - | 2.775610e-15 | 2.788991e-15 | - | -1.338074e-17 | 1.036697e-16 | OK | 30; best 20 ps fall CLK=1 D=1 SET_B=0 IQ1=1 IQ2=1 = 2.223713e-15; worst 400 ps fall CLK=1 D=0 SET_B=1 IQ1=1 IQ2=0 = 2.788991e-15 |
| `CLK max_transition` | - | 4.000000e-10 | 4.000000e-10 | - | 5.169879e-26 | 2.200000e-11 | OK |  |
| `CLK minimum_period` | - | 9.270830e-10 | 9.477088e-10 | - | -2.062581e-11 | 3.343126e-11 | OK |  |
| `CLK min_pulse_width rise @ (5e-11)` | 0 | 2.036950e-10 | 2.223869e-10 | - | -1.869190e-11 | 1.622811e-11 | FAIL | 2; best new 1 = 2.086429e-10; worst new 0 = 2.223869e-10 |
| `CLK min_pulse_width fall @ (5e-11)` | 0 | 4.734700e-10 | 4.711884e-10 | - | 2.281570e-12 | 2.875990e-11 | OK | 2; best new 1 = 4.643437e-10; worst new 0 = 4.711884e-10 |
| `CLK internal_power rise when !SET_B\|(!((IQ1)^(IQ2))) @ (4e-10)` | 2 | 1.177370e-14 | 1.177275e-14 | - | 9.530000e-19 | 6.709099e-16 | OK |  |
| `CLK internal_power fall when !SET_B\|(!((IQ1)^(IQ2))) @ (4e-10)` | 2 | 1.530090e-14 | 1.524502e-14 | - | 5.587560e-17 | 8.098010e-16 | OK |  |
| `CLK internal_power fall when !(!SET_B\|(!((IQ1)^(IQ2)))) @ (4e-10)` | 2 | 4.557910e-14 | 4.558488e-14 | - | -5.783000e-18 | 2.023395e-15 | OK |  |
| `D capacitance` | - | 3.260220e-14 | 3.260704e-14 | - | -4.837037e-18 | 9.982111e-16 | OK | 60; best 20 ps rise CLK=1 D=0 SET_B=1 IQ1=1 IQ2=1 = 4.238676e-15; worst 400 ps rise CLK=0 D=0 SET_B=1 IQ1=1 IQ2=0 = 3.260704e-14 |
| `D capacitance rise` | - | 3.260220e-14 | 3.260704e-14 | - | -4.837037e-18 | 9.982111e-16 | OK | 30; best 20 ps rise CLK=1 D=0 SET_B=1 IQ1=1 IQ2=1 = 4.238676e-15; worst 400 ps rise CLK=0 D=0 SET_B=1 IQ1=1 IQ2=0 = 3.260704e-14 |
| `D capacitance fall` | - | 2.813920e-14 | 2.813824e-14 | - | 9.592593e-19 | 8.641472e-16 | OK | 30; best 20 ps fall CLK=1 D=1 SET_B=1 IQ1=0 IQ2=1 = 4.253009e-15; worst 400 ps fall CLK=0 D=1 SET_B=1 IQ1=0 IQ2=0 = 2.813824e-14 |
| `D max_transition` | - | 3.449850e-10 | 3.420400e-10 | - | 2.944958e-12 | 1.910200e-11 | OK |  |
| `D<-CLK setup_rising constraint rise @ (3e-10, 3e-10)` | 1,1 | 1.093750e-11 | 1.013916e-11 | inf | 7.983398e-13 | 5.506958e-12 | OK |  |
| `D<-CLK setup_rising constraint fall @ (3e-10, 3e-10)` | 1,1 | 7.812500e-11 | 7.722168e-11 | inf | 9.033203e-13 | 8.861084e-12 | OK |  |
| `D<-CLK hold_rising constraint rise @ (3e-10, 3e-10)` | 1,1 | 1.093750e-11 | 1.013916e-11 | inf | 7.983398e-13 | 5.506958e-12 | OK |  |
| `D<-CLK hold_rising constraint fall @ (3e-10, 3e-10)` | 1,1 | -6.562500e-11 | -6.474121e-11 | inf | -8.837891e-13 | 8.237061e-12 | OK |  |
| `D internal_power rise when !CLK&SET_B @ (4e-10)` | 2 | 2.832400e-15 | 2.830950e-15 | - | 1.450000e-18 | 3.132380e-16 | OK |  |
| `D internal_power fall when !CLK&SET_B @ (4e-10)` | 2 | 3.619120e-14 | 3.618988e-14 | - | 1.318000e-18 | 1.647595e-15 | OK |  |
| `D internal_power rise when !CLK&!SET_B @ (4e-10)` | 2 | -1.018690e-15 | -1.020902e-15 | - | 2.212400e-18 | 2.408361e-16 | OK |  |
| `D internal_power fall when !CLK&!SET_B @ (4e-10)` | 2 | 4.068470e-15 | 4.070542e-15 | - | -2.071600e-18 | 3.628217e-16 | OK |  |
| `D internal_power rise when CLK&SET_B @ (4e-10)` | 2 | -1.010650e-15 | -1.013362e-15 | - | 2.712110e-18 | 2.405345e-16 | OK |  |
| `D internal_power fall when CLK&SET_B @ (4e-10)` | 2 | 4.073930e-15 | 4.072356e-15 | - | 1.574000e-18 | 3.628942e-16 | OK |  |
| `D internal_power rise when CLK&!SET_B @ (4e-10)` | 2 | -1.018880e-15 | -1.009765e-15 | - | -9.114560e-18 | 2.403906e-16 | OK |  |
| `D internal_power fall when CLK&!SET_B @ (4e-10)` | 2 | 4.068270e-15 | 4.075056e-15 | - | -6.786000e-18 | 3.630022e-16 | OK |  |
| `SET_B capacitance` | - | 2.180570e-15 | 2.180481e-15 | - | 8.851852e-20 | 8.541444e-17 | OK | 60; best 20 ps rise CLK=0 D=1 SET_B=0 IQ1=1 IQ2=1 = 2.124574e-15; worst 20 ps fall CLK=1 D=1 SET_B=1 IQ1=1 IQ2=1 = 2.180481e-15 |
| `SET_B capacitance rise` | - | 2.180570e-15 | 2.178556e-15 | - | 2.014444e-18 | 8.535667e-17 | OK | 12; best 20 ps rise CLK=0 D=1 SET_B=0 IQ1=1 IQ2=1 = 2.124574e-15; worst 400 ps rise CLK=0 D=1 SET_B=0 IQ1=1 IQ2=1 = 2.178556e-15 |
| `SET_B capacitance fall` | - | 2.180480e-15 | 2.180481e-15 | - | -1.481481e-21 | 8.541444e-17 | OK | 48; best 20 ps fall CLK=0 D=0 SET_B=1 IQ1=0 IQ2=0 = 2.131046e-15; worst 20 ps fall CLK=1 D=1 SET_B=1 IQ1=1 IQ2=1 = 2.180481e-15 |
| `SET_B max_transition` | - | 4.000000e-10 | 4.000000e-10 | - | 5.169879e-26 | 2.200000e-11 | OK |  |
| `SET_B<-CLK recovery_rising constraint rise @ (3e-10, 3e-10)` | 1,1 | 6.199220e-10 | 6.190471e-10 | inf | 8.749391e-13 | 3.595235e-11 | OK |  |
| `SET_B<-CLK removal_rising constraint rise @ (3e-10, 3e-10)` | 1,1 | -6.189450e-10 | -6.180708e-10 | - | -8.741758e-13 | 3.590354e-11 | OK |  |
| `SET_B min_pulse_width fall @ (5e-11)` | 0 | 5.478840e-10 | 5.675318e-10 | - | -1.964782e-11 | 3.337659e-11 | OK | 2; best CLK=1 = 4.471889e-10; worst CLK=0 = 5.675318e-10 |
| `SET_B internal_power rise when !CLK&IQ1&IQ2 @ (4e-10)` | 2 | 2.421020e-14 | 2.421068e-14 | - | -4.840000e-19 | 1.168427e-15 | OK |  |
| `SET_B internal_power fall when !CLK&IQ1&IQ2 @ (4e-10)` | 2 | 3.763790e-14 | 3.763849e-14 | - | -5.860000e-19 | 1.705539e-15 | OK |  |
| `SET_B internal_power rise when CLK&IQ1&IQ2 @ (4e-10)` | 2 | -2.618340e-16 | -1.693135e-16 | - | -9.252046e-17 | 2.067725e-16 | OK |  |
| `SET_B internal_power fall when CLK&IQ1&IQ2 @ (4e-10)` | 2 | 8.092070e-15 | 8.091036e-15 | - | 1.034000e-18 | 5.236414e-16 | OK |  |
| `Q max_capacitance` | - | 8.032490e-14 | 8.099847e-14 | - | -6.735691e-16 | 4.149923e-15 | OK |  |
| `Q<-CLK rising_edge delay rise @ (4e-10, 1e-13)` | 2,3 | 8.781000e-10 | 8.777333e-10 | - | 3.666667e-13 | 2.833200e-11 | OK |  |
| `Q<-CLK rising_edge transition rise @ (4e-10, 1e-13)` | 2,3 | 4.856000e-10 | 4.856000e-10 | - | -1.033976e-25 | 1.556800e-11 | OK |  |
| `Q<-CLK rising_edge delay fall @ (4e-10, 1e-13)` | 2,3 | 8.363000e-10 | 8.361800e-10 | - | 1.200000e-13 | 2.708540e-11 | OK |  |
| `Q<-CLK rising_edge transition fall @ (4e-10, 1e-13)` | 2,3 | 4.215000e-10 | 4.214000e-10 | - | 1.000000e-13 | 1.364200e-11 | OK |  |
| `Q<-SET_B preset delay rise @ (2e-11, 1e-15)` | 0,0 | 7.067100e-10 | 7.066000e-10 | - | 1.100000e-13 | 2.319800e-11 | OK | 2; best CLK=1 = 5.891300e-10; worst CLK=0 = 7.066000e-10 |
| `Q<-SET_B preset transition rise @ (2e-11, 1e-15)` | 0,0 | 5.778000e-11 | 5.785000e-11 | - | -7.000000e-14 | 2.735500e-12 | OK | 2; best CLK=0 = 5.750000e-11; worst CLK=1 = 5.785000e-11 |
| `Q<-CLK internal_power rise @ (4e-10, 1e-13)` | 2,3 | 2.303750e-14 | 2.303100e-14 | - | 6.500000e-18 | 1.121240e-15 | OK |  |
| `Q<-CLK internal_power fall @ (4e-10, 1e-13)` | 2,3 | 2.236820e-14 | 2.236108e-14 | - | 7.124000e-18 | 1.094443e-15 | OK |  |
| `Q<-SET_B internal_power rise @ (2e-11, 1e-15)` | 0,0 | 1.293160e-13 | 1.293289e-13 | - | -1.292000e-17 | 5.373157e-15 | OK | 2; best CLK=1 = 9.513558e-14; worst CLK=0 = 1.293289e-13 |
