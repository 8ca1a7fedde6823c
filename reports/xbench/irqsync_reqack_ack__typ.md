# Independent bench, fixed list: irqsync_reqack_ack at typ

Liberty: `cells/irqsync_reqack_ack/irqsync_reqack_ack__typ_1p20V_25C.lib`
sha256: `f324a61839eb55216386414d39e4874634c2bdff02f617f8f40edc80badc81e1`
Run: `python -m irqsync.verify.xbench --cells irqsync_dff_x1 irqsync_dff_x2 irqsync_redge irqsync_reqack_ack irqsync_reqack_req irqsync_rstsync2_h irqsync_rstsync2_l irqsync_rstsync3_h irqsync_rstsync3_l --jobs 4 --report reports/xbench --run-dir /tmp/xbfull/r1` at commit 2f4e867507813fb13b5aeed24563eedf9477a0f4, 2026-12-17
Points: 74, 74 OK, 0 FAIL

Values in SI units (s, F, J, W); slope: d(clock-to-Q excess)/d(time) at a search's answer; conditions: how many, the best and the worst (worst-over-conditions entries).

| entry | at | Liberty | simulated | slope | error | limit | verdict | conditions |
|---|---|---|---|---|---|---|---|---|
| `(cell) leakage_power when !ACK&!CLK&!REQ&!RESET_B&!VALID` | - | 9.357040e-10 | 9.356771e-10 | - | 2.692000e-14 | 1.971354e-11 | OK |  |
| `(cell) leakage_power when !ACK&!CLK&!REQ&RESET_B&!VALID` | - | 1.043670e-09 | 1.043662e-09 | - | 7.800000e-15 | 2.187324e-11 | OK |  |
| `(cell) leakage_power when !ACK&!CLK&!REQ&RESET_B&VALID` | - | 1.062710e-09 | 1.062694e-09 | - | 1.634000e-14 | 2.225387e-11 | OK |  |
| `(cell) leakage_power when !ACK&!CLK&REQ&!RESET_B&!VALID` | - | 9.992700e-10 | 9.992434e-10 | - | 2.664000e-14 | 2.098487e-11 | OK |  |
| `(cell) leakage_power when !ACK&!CLK&REQ&RESET_B&!VALID` | - | 1.036420e-09 | 1.036395e-09 | - | 2.452000e-14 | 2.172791e-11 | OK |  |
| `(cell) leakage_power when !ACK&!CLK&REQ&RESET_B&VALID` | - | 1.055450e-09 | 1.055433e-09 | - | 1.688000e-14 | 2.210866e-11 | OK |  |
| `(cell) leakage_power when !ACK&CLK&!REQ&!RESET_B&!VALID` | - | 8.932710e-10 | 8.932471e-10 | - | 2.388000e-14 | 1.886494e-11 | OK |  |
| `(cell) leakage_power when !ACK&CLK&!REQ&RESET_B&!VALID` | - | 9.771270e-10 | 9.771005e-10 | - | 2.646000e-14 | 2.054201e-11 | OK |  |
| `(cell) leakage_power when !ACK&CLK&!REQ&RESET_B&VALID` | - | 1.059640e-09 | 1.059628e-09 | - | 1.186000e-14 | 2.219256e-11 | OK |  |
| `(cell) leakage_power when !ACK&CLK&REQ&!RESET_B&!VALID` | - | 9.568300e-10 | 9.568133e-10 | - | 1.672000e-14 | 2.013627e-11 | OK |  |
| `(cell) leakage_power when !ACK&CLK&REQ&RESET_B&!VALID` | - | 9.653040e-10 | 9.652801e-10 | - | 2.388000e-14 | 2.030560e-11 | OK |  |
| `(cell) leakage_power when !ACK&CLK&REQ&RESET_B&VALID` | - | 1.047820e-09 | 1.047797e-09 | - | 2.254000e-14 | 2.195595e-11 | OK |  |
| `(cell) leakage_power when ACK&!CLK&!REQ&RESET_B&!VALID` | - | 9.928150e-10 | 9.927933e-10 | - | 2.167000e-14 | 2.085587e-11 | OK |  |
| `(cell) leakage_power when ACK&!CLK&REQ&RESET_B&!VALID` | - | 9.855610e-10 | 9.855459e-10 | - | 1.510000e-14 | 2.071092e-11 | OK |  |
| `(cell) leakage_power when ACK&CLK&!REQ&RESET_B&!VALID` | - | 9.699390e-10 | 9.699259e-10 | - | 1.311000e-14 | 2.039852e-11 | OK |  |
| `(cell) leakage_power when ACK&CLK&REQ&RESET_B&!VALID` | - | 9.581160e-10 | 9.580936e-10 | - | 2.238000e-14 | 2.016187e-11 | OK |  |
| `(cell) cell_leakage_power` | - | 9.962280e-10 | 9.962081e-10 | - | 1.985625e-14 | 2.092416e-11 | OK |  |
| `CLK capacitance` | - | 2.942770e-15 | 2.947925e-15 | - | -5.155000e-18 | 1.084378e-16 | OK | 108; best 20 ps rise CLK=0 REQ=0 RESET_B=0 IQ1=0 IQ2=0 IQ3=0 = 2.321542e-15; worst 400 ps fall CLK=1 REQ=1 RESET_B=1 IQ1=0 IQ2=0 IQ3=1 = 2.947925e-15 |
| `CLK capacitance rise` | - | 2.932910e-15 | 2.940325e-15 | - | -7.415000e-18 | 1.082098e-16 | OK | 54; best 20 ps rise CLK=0 REQ=0 RESET_B=0 IQ1=0 IQ2=0 IQ3=0 = 2.321542e-15; worst 20 ps rise CLK=0 REQ=1 RESET_B=1 IQ1=0 IQ2=0 IQ3=0 = 2.940325e-15 |
| `CLK capacitance fall` | - | 2.942770e-15 | 2.947925e-15 | - | -5.155000e-18 | 1.084378e-16 | OK | 54; best 20 ps fall CLK=1 REQ=1 RESET_B=0 IQ1=0 IQ2=0 IQ3=0 = 2.335133e-15; worst 400 ps fall CLK=1 REQ=1 RESET_B=1 IQ1=0 IQ2=0 IQ3=1 = 2.947925e-15 |
| `CLK max_transition` | - | 4.000000e-10 | 4.000000e-10 | - | 5.169879e-26 | 2.200000e-11 | OK |  |
| `CLK minimum_period` | - | 7.382810e-10 | 7.373136e-10 | - | 9.674070e-13 | 2.711941e-11 | OK |  |
| `CLK min_pulse_width rise @ (5e-11)` | 0 | 1.566570e-10 | 1.576830e-10 | - | -1.026027e-12 | 1.290950e-11 | OK | 2; best new 1 = 1.576830e-10; worst new 1 = 1.576830e-10 |
| `CLK min_pulse_width fall @ (5e-11)` | 0 | 3.683270e-10 | 3.676486e-10 | - | 6.783805e-13 | 2.338243e-11 | OK | 2; best new 0 = 3.669702e-10; worst new 1 = 3.676486e-10 |
| `CLK internal_power rise when !RESET_B\|(!((IQ2)^(IQ3))&!(((IQ1&!IQ2))^((IQ2&!IQ3)))) @ (4e-10)` | 2 | 2.560880e-14 | 2.560499e-14 | - | 3.807500e-18 | 1.224200e-15 | OK |  |
| `CLK internal_power fall when !RESET_B\|(!((IQ2)^(IQ3))&!(((IQ1&!IQ2))^((IQ2&!IQ3)))) @ (4e-10)` | 2 | 3.469090e-14 | 3.463591e-14 | - | 5.499250e-17 | 1.585436e-15 | OK |  |
| `CLK internal_power fall when !(!RESET_B\|(!((IQ2)^(IQ3))&!(((IQ1&!IQ2))^((IQ2&!IQ3))))) @ (4e-10)` | 2 | 8.508700e-14 | 8.508685e-14 | - | 1.480000e-19 | 3.603474e-15 | OK |  |
| `REQ capacitance` | - | 4.293610e-14 | 4.294117e-14 | - | -5.066667e-18 | 1.308235e-15 | OK | 108; best 20 ps fall CLK=1 REQ=1 RESET_B=1 IQ1=1 IQ2=0 IQ3=0 = 4.243250e-15; worst 400 ps rise CLK=0 REQ=0 RESET_B=1 IQ1=0 IQ2=0 IQ3=0 = 4.294117e-14 |
| `REQ capacitance rise` | - | 4.293610e-14 | 4.294117e-14 | - | -5.066667e-18 | 1.308235e-15 | OK | 54; best 20 ps rise CLK=0 REQ=0 RESET_B=0 IQ1=0 IQ2=0 IQ3=0 = 4.266850e-15; worst 400 ps rise CLK=0 REQ=0 RESET_B=1 IQ1=0 IQ2=0 IQ3=0 = 4.294117e-14 |
| `REQ capacitance fall` | - | 3.468770e-14 | 3.468767e-14 | - | 3.333333e-20 | 1.060630e-15 | OK | 54; best 20 ps fall CLK=1 REQ=1 RESET_B=1 IQ1=1 IQ2=0 IQ3=0 = 4.243250e-15; worst 400 ps fall CLK=0 REQ=1 RESET_B=1 IQ1=1 IQ2=1 IQ3=1 = 3.468767e-14 |
| `REQ max_transition` | - | 2.368300e-10 | 2.312867e-10 | - | 5.543328e-12 | 1.356433e-11 | OK |  |
| `REQ<-CLK setup_rising constraint rise @ (3e-10, 3e-10)` | 1,1 | 1.875000e-11 | 1.712891e-11 | inf | 1.621094e-12 | 5.856445e-12 | OK |  |
| `REQ<-CLK setup_rising constraint fall @ (3e-10, 3e-10)` | 1,1 | 6.718750e-11 | 6.541504e-11 | inf | 1.772461e-12 | 8.270752e-12 | OK |  |
| `REQ<-CLK hold_rising constraint rise @ (3e-10, 3e-10)` | 1,1 | -4.687500e-12 | -3.110352e-12 | inf | -1.577148e-12 | 5.155518e-12 | OK |  |
| `REQ<-CLK hold_rising constraint fall @ (3e-10, 3e-10)` | 1,1 | -5.937500e-11 | -5.762695e-11 | inf | -1.748047e-12 | 7.881348e-12 | OK |  |
| `REQ internal_power rise when !CLK&RESET_B @ (4e-10)` | 2 | 7.614200e-15 | 7.609640e-15 | - | 4.560500e-18 | 5.043856e-16 | OK |  |
| `REQ internal_power fall when !CLK&RESET_B @ (4e-10)` | 2 | 5.715560e-14 | 5.715232e-14 | - | 3.275000e-18 | 2.486093e-15 | OK |  |
| `REQ internal_power rise when !CLK&!RESET_B @ (4e-10)` | 2 | -9.607080e-16 | -9.633480e-16 | - | 2.640000e-18 | 2.385339e-16 | OK |  |
| `REQ internal_power fall when !CLK&!RESET_B @ (4e-10)` | 2 | 5.478790e-15 | 5.481204e-15 | - | -2.414000e-18 | 4.192482e-16 | OK |  |
| `REQ internal_power rise when CLK&RESET_B @ (4e-10)` | 2 | -9.441840e-16 | -9.473938e-16 | - | 3.209850e-18 | 2.378958e-16 | OK |  |
| `REQ internal_power fall when CLK&RESET_B @ (4e-10)` | 2 | 5.488450e-15 | 5.488403e-15 | - | 4.750000e-20 | 4.195361e-16 | OK |  |
| `REQ internal_power rise when CLK&!RESET_B @ (4e-10)` | 2 | -9.607440e-16 | -9.523584e-16 | - | -8.385600e-18 | 2.380943e-16 | OK |  |
| `REQ internal_power fall when CLK&!RESET_B @ (4e-10)` | 2 | 5.478780e-15 | 5.483280e-15 | - | -4.500000e-18 | 4.193312e-16 | OK |  |
| `RESET_B capacitance` | - | 2.269580e-15 | 2.276825e-15 | - | -7.245000e-18 | 8.830475e-17 | OK | 108; best 20 ps rise CLK=0 REQ=1 RESET_B=0 IQ1=0 IQ2=0 IQ3=0 = 2.216900e-15; worst 20 ps fall CLK=1 REQ=0 RESET_B=1 IQ1=0 IQ2=0 IQ3=0 = 2.276825e-15 |
| `RESET_B capacitance rise` | - | 2.269580e-15 | 2.268225e-15 | - | 1.355000e-18 | 8.804675e-17 | OK | 12; best 20 ps rise CLK=0 REQ=1 RESET_B=0 IQ1=0 IQ2=0 IQ3=0 = 2.216900e-15; worst 400 ps rise CLK=1 REQ=0 RESET_B=0 IQ1=0 IQ2=0 IQ3=0 = 2.268225e-15 |
| `RESET_B capacitance fall` | - | 2.268650e-15 | 2.276825e-15 | - | -8.175000e-18 | 8.830475e-17 | OK | 96; best 20 ps fall CLK=0 REQ=1 RESET_B=1 IQ1=0 IQ2=1 IQ3=0 = 2.219950e-15; worst 20 ps fall CLK=1 REQ=0 RESET_B=1 IQ1=0 IQ2=0 IQ3=0 = 2.276825e-15 |
| `RESET_B max_transition` | - | 4.000000e-10 | 4.000000e-10 | - | 5.169879e-26 | 2.200000e-11 | OK |  |
| `RESET_B<-CLK recovery_rising constraint rise @ (3e-10, 3e-10)` | 1,1 | 5.349610e-10 | 5.341524e-10 | inf | 8.085633e-13 | 3.170762e-11 | OK |  |
| `RESET_B<-CLK removal_rising constraint rise @ (3e-10, 3e-10)` | 1,1 | -5.326170e-10 | -5.334237e-10 | - | 8.067320e-13 | 3.167119e-11 | OK |  |
| `RESET_B min_pulse_width fall @ (5e-11)` | 0 | 3.417810e-10 | 3.411234e-10 | - | 6.576414e-13 | 2.205617e-11 | OK | 2; best CLK=1 = 2.654946e-10; worst CLK=0 = 3.411234e-10 |
| `RESET_B internal_power rise when !CLK&!IQ1&!IQ2&!IQ3 @ (4e-10)` | 2 | 2.934340e-14 | 2.934450e-14 | - | -1.100000e-18 | 1.373780e-15 | OK |  |
| `RESET_B internal_power fall when !CLK&!IQ1&!IQ2&!IQ3 @ (4e-10)` | 2 | 5.165880e-14 | 5.165928e-14 | - | -4.800000e-19 | 2.266371e-15 | OK |  |
| `RESET_B internal_power rise when CLK&!IQ1&!IQ2&!IQ3 @ (4e-10)` | 2 | -3.313870e-16 | -2.339952e-16 | - | -9.739180e-17 | 2.093598e-16 | OK |  |
| `RESET_B internal_power fall when CLK&!IQ1&!IQ2&!IQ3 @ (4e-10)` | 2 | 1.447150e-14 | 1.447032e-14 | - | 1.180000e-18 | 7.788128e-16 | OK |  |
| `ACK max_capacitance` | - | 6.085290e-14 | 6.098010e-14 | - | -1.272017e-16 | 3.149005e-15 | OK |  |
| `ACK<-CLK rising_edge delay rise @ (4e-10, 1e-13)` | 2,3 | 8.447330e-10 | 8.440333e-10 | - | 6.996667e-13 | 2.732100e-11 | OK |  |
| `ACK<-CLK rising_edge transition rise @ (4e-10, 1e-13)` | 2,3 | 6.317000e-10 | 6.316000e-10 | - | 1.000000e-13 | 1.994800e-11 | OK |  |
| `ACK<-CLK rising_edge delay fall @ (4e-10, 1e-13)` | 2,3 | 7.358330e-10 | 7.346667e-10 | - | 1.166333e-12 | 2.404000e-11 | OK |  |
| `ACK<-CLK rising_edge transition fall @ (4e-10, 1e-13)` | 2,3 | 4.879000e-10 | 4.861000e-10 | - | 1.800000e-12 | 1.558300e-11 | OK |  |
| `ACK<-RESET_B clear delay fall @ (2e-11, 1e-15)` | 0,0 | 4.991400e-10 | 4.991000e-10 | - | 4.000000e-14 | 1.697300e-11 | OK | 2; best CLK=1 = 4.400000e-10; worst CLK=0 = 4.991000e-10 |
| `ACK<-RESET_B clear transition fall @ (2e-11, 1e-15)` | 0,0 | 5.877000e-11 | 5.890000e-11 | - | -1.300000e-13 | 2.767000e-12 | OK | 2; best CLK=1 = 5.830000e-11; worst CLK=0 = 5.890000e-11 |
| `ACK<-CLK internal_power rise @ (4e-10, 1e-13)` | 2,3 | 3.684240e-14 | 3.679320e-14 | - | 4.920000e-17 | 1.671728e-15 | OK |  |
| `ACK<-CLK internal_power fall @ (4e-10, 1e-13)` | 2,3 | 3.424780e-14 | 3.387012e-14 | - | 3.776800e-16 | 1.554805e-15 | OK |  |
| `ACK<-RESET_B internal_power fall @ (2e-11, 1e-15)` | 0,0 | 2.174290e-13 | 2.174376e-13 | - | -8.600000e-18 | 8.897504e-15 | OK | 2; best CLK=1 = 1.740888e-13; worst CLK=0 = 2.174376e-13 |
| `VALID max_capacitance` | - | 4.880320e-14 | 4.883832e-14 | - | -3.511632e-17 | 2.541916e-15 | OK |  |
| `VALID<-CLK rising_edge delay rise @ (4e-10, 1e-13)` | 2,3 | 1.042370e-09 | 1.040960e-09 | - | 1.410000e-12 | 3.322880e-11 | OK |  |
| `VALID<-CLK rising_edge transition rise @ (4e-10, 1e-13)` | 2,3 | 7.706000e-10 | 7.706000e-10 | - | 1.033976e-24 | 2.411800e-11 | OK |  |
| `VALID<-CLK rising_edge delay fall @ (4e-10, 1e-13)` | 2,3 | 1.030330e-09 | 1.029433e-09 | - | 8.966667e-13 | 3.288300e-11 | OK |  |
| `VALID<-CLK rising_edge transition fall @ (4e-10, 1e-13)` | 2,3 | 7.882000e-10 | 7.881000e-10 | - | 1.000000e-13 | 2.464300e-11 | OK |  |
| `VALID<-RESET_B clear delay fall @ (2e-11, 1e-15)` | 0,0 | 5.974000e-10 | 5.974000e-10 | - | 1.344168e-24 | 1.992200e-11 | OK | 2; best CLK=1 = 5.352800e-10; worst CLK=0 = 5.974000e-10 |
| `VALID<-RESET_B clear transition fall @ (2e-11, 1e-15)` | 0,0 | 2.922000e-11 | 2.930000e-11 | - | -8.000000e-14 | 1.879000e-12 | OK | 2; best CLK=1 = 2.926000e-11; worst CLK=0 = 2.930000e-11 |
| `VALID<-CLK internal_power rise @ (4e-10, 1e-13)` | 2,3 | 4.262400e-14 | 4.256880e-14 | - | 5.520000e-17 | 1.902752e-15 | OK |  |
| `VALID<-CLK internal_power fall @ (4e-10, 1e-13)` | 2,3 | 3.637970e-14 | 3.623172e-14 | - | 1.479800e-16 | 1.649269e-15 | OK |  |
| `VALID<-RESET_B internal_power fall @ (2e-11, 1e-15)` | 0,0 | 1.940840e-13 | 1.941036e-13 | - | -1.960000e-17 | 7.964144e-15 | OK | 2; best CLK=1 = 1.227936e-13; worst CLK=0 = 1.941036e-13 |
