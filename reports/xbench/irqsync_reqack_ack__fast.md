# Independent bench, fixed list: irqsync_reqack_ack at fast

Liberty: `cells/irqsync_reqack_ack/irqsync_reqack_ack__fast_1p32V_m40C.lib`
sha256: `9e6beef62410914b05a987693009a916118ad6102120a49e3171dfec265318cb`
Run: `python -m irqsync.verify.xbench --cells irqsync_dff_x1 irqsync_dff_x2 irqsync_redge irqsync_reqack_ack irqsync_reqack_req irqsync_rstsync2_h irqsync_rstsync2_l irqsync_rstsync3_h irqsync_rstsync3_l --jobs 4 --report reports/xbench --run-dir /tmp/xbfull/r1` at commit 2f4e867507813fb13b5aeed24563eedf9477a0f4, 2026-12-17
Points: 74, 74 OK, 0 FAIL

Values in SI units (s, F, J, W); slope: d(clock-to-Q excess)/d(time) at a search's answer; conditions: how many, the best and the worst (worst-over-conditions entries).

| entry | at | Liberty | simulated | slope | error | limit | verdict | conditions |
|---|---|---|---|---|---|---|---|---|
| `(cell) leakage_power when !ACK&!CLK&!REQ&!RESET_B&!VALID` | - | 1.867360e-09 | 1.867321e-09 | - | 3.916000e-14 | 3.834642e-11 | OK |  |
| `(cell) leakage_power when !ACK&!CLK&!REQ&RESET_B&!VALID` | - | 1.971710e-09 | 1.971678e-09 | - | 3.194000e-14 | 4.043356e-11 | OK |  |
| `(cell) leakage_power when !ACK&!CLK&!REQ&RESET_B&VALID` | - | 2.027700e-09 | 2.027660e-09 | - | 4.008000e-14 | 4.155320e-11 | OK |  |
| `(cell) leakage_power when !ACK&!CLK&REQ&!RESET_B&!VALID` | - | 1.866850e-09 | 1.866826e-09 | - | 2.416000e-14 | 3.833652e-11 | OK |  |
| `(cell) leakage_power when !ACK&!CLK&REQ&RESET_B&!VALID` | - | 1.866970e-09 | 1.866947e-09 | - | 2.272000e-14 | 3.833895e-11 | OK |  |
| `(cell) leakage_power when !ACK&!CLK&REQ&RESET_B&VALID` | - | 1.922940e-09 | 1.922908e-09 | - | 3.198000e-14 | 3.945816e-11 | OK |  |
| `(cell) leakage_power when !ACK&CLK&!REQ&!RESET_B&!VALID` | - | 1.805980e-09 | 1.805963e-09 | - | 1.672000e-14 | 3.711927e-11 | OK |  |
| `(cell) leakage_power when !ACK&CLK&!REQ&RESET_B&!VALID` | - | 1.584760e-09 | 1.584716e-09 | - | 4.390000e-14 | 3.269432e-11 | OK |  |
| `(cell) leakage_power when !ACK&CLK&!REQ&RESET_B&VALID` | - | 1.671360e-09 | 1.671335e-09 | - | 2.550000e-14 | 3.442669e-11 | OK |  |
| `(cell) leakage_power when !ACK&CLK&REQ&!RESET_B&!VALID` | - | 1.805460e-09 | 1.805464e-09 | - | -4.320000e-15 | 3.710929e-11 | OK |  |
| `(cell) leakage_power when !ACK&CLK&REQ&RESET_B&!VALID` | - | 1.544810e-09 | 1.544793e-09 | - | 1.730000e-14 | 3.189585e-11 | OK |  |
| `(cell) leakage_power when !ACK&CLK&REQ&RESET_B&VALID` | - | 1.631400e-09 | 1.631377e-09 | - | 2.256000e-14 | 3.362755e-11 | OK |  |
| `(cell) leakage_power when ACK&!CLK&!REQ&RESET_B&!VALID` | - | 1.881160e-09 | 1.881126e-09 | - | 3.394000e-14 | 3.862252e-11 | OK |  |
| `(cell) leakage_power when ACK&!CLK&REQ&RESET_B&!VALID` | - | 1.776420e-09 | 1.776381e-09 | - | 3.858000e-14 | 3.652763e-11 | OK |  |
| `(cell) leakage_power when ACK&CLK&!REQ&RESET_B&!VALID` | - | 1.514780e-09 | 1.514736e-09 | - | 4.403000e-14 | 3.129472e-11 | OK |  |
| `(cell) leakage_power when ACK&CLK&REQ&RESET_B&!VALID` | - | 1.474820e-09 | 1.474781e-09 | - | 3.944000e-14 | 3.049561e-11 | OK |  |
| `(cell) cell_leakage_power` | - | 1.763410e-09 | 1.763376e-09 | - | 3.423062e-14 | 3.626752e-11 | OK |  |
| `CLK capacitance` | - | 3.095470e-15 | 3.100500e-15 | - | -5.030000e-18 | 1.130150e-16 | OK | 108; best 20 ps rise CLK=0 REQ=1 RESET_B=0 IQ1=0 IQ2=0 IQ3=0 = 2.466758e-15; worst 400 ps fall CLK=1 REQ=0 RESET_B=1 IQ1=1 IQ2=0 IQ3=1 = 3.100500e-15 |
| `CLK capacitance rise` | - | 3.086600e-15 | 3.095477e-15 | - | -8.877273e-18 | 1.128643e-16 | OK | 54; best 20 ps rise CLK=0 REQ=1 RESET_B=0 IQ1=0 IQ2=0 IQ3=0 = 2.466758e-15; worst 20 ps rise CLK=0 REQ=1 RESET_B=1 IQ1=1 IQ2=1 IQ3=0 = 3.095477e-15 |
| `CLK capacitance fall` | - | 3.095470e-15 | 3.100500e-15 | - | -5.030000e-18 | 1.130150e-16 | OK | 54; best 20 ps fall CLK=1 REQ=1 RESET_B=0 IQ1=0 IQ2=0 IQ3=0 = 2.502220e-15; worst 400 ps fall CLK=1 REQ=0 RESET_B=1 IQ1=1 IQ2=0 IQ3=1 = 3.100500e-15 |
| `CLK max_transition` | - | 4.000000e-10 | 4.000000e-10 | - | 5.169879e-26 | 2.200000e-11 | OK |  |
| `CLK minimum_period` | - | 4.869790e-10 | 4.854368e-10 | - | 1.542155e-12 | 1.956311e-11 | OK |  |
| `CLK min_pulse_width rise @ (5e-11)` | 0 | 1.165360e-10 | 1.166812e-10 | - | -1.452396e-13 | 1.085429e-11 | OK | 2; best new 0 = 1.151991e-10; worst new 1 = 1.166812e-10 |
| `CLK min_pulse_width fall @ (5e-11)` | 0 | 2.424320e-10 | 2.418520e-10 | - | 5.800250e-13 | 1.709260e-11 | OK | 2; best new 1 = 2.418520e-10; worst new 1 = 2.418520e-10 |
| `CLK internal_power rise when !RESET_B\|(!((IQ2)^(IQ3))&!(((IQ1&!IQ2))^((IQ2&!IQ3)))) @ (4e-10)` | 2 | 3.264350e-14 | 3.263930e-14 | - | 4.201550e-18 | 1.505572e-15 | OK |  |
| `CLK internal_power fall when !RESET_B\|(!((IQ2)^(IQ3))&!(((IQ1&!IQ2))^((IQ2&!IQ3)))) @ (4e-10)` | 2 | 4.571040e-14 | 4.564093e-14 | - | 6.946785e-17 | 2.025637e-15 | OK |  |
| `CLK internal_power fall when !(!RESET_B\|(!((IQ2)^(IQ3))&!(((IQ1&!IQ2))^((IQ2&!IQ3))))) @ (4e-10)` | 2 | 1.129530e-13 | 1.129498e-13 | - | 3.160800e-18 | 4.717994e-15 | OK |  |
| `REQ capacitance` | - | 5.200840e-14 | 5.201356e-14 | - | -5.160606e-18 | 1.580407e-15 | OK | 108; best 20 ps rise CLK=1 REQ=0 RESET_B=1 IQ1=0 IQ2=1 IQ3=1 = 4.326455e-15; worst 400 ps rise CLK=0 REQ=0 RESET_B=1 IQ1=0 IQ2=0 IQ3=0 = 5.201356e-14 |
| `REQ capacitance rise` | - | 5.200840e-14 | 5.201356e-14 | - | -5.160606e-18 | 1.580407e-15 | OK | 54; best 20 ps rise CLK=1 REQ=0 RESET_B=1 IQ1=0 IQ2=1 IQ3=1 = 4.326455e-15; worst 400 ps rise CLK=0 REQ=0 RESET_B=1 IQ1=0 IQ2=0 IQ3=0 = 5.201356e-14 |
| `REQ capacitance fall` | - | 4.264900e-14 | 4.264909e-14 | - | -9.090909e-20 | 1.299473e-15 | OK | 54; best 20 ps fall CLK=1 REQ=1 RESET_B=1 IQ1=0 IQ2=0 IQ3=1 = 4.355455e-15; worst 400 ps fall CLK=0 REQ=1 RESET_B=1 IQ1=0 IQ2=1 IQ3=1 = 4.264909e-14 |
| `REQ max_transition` | - | 1.920420e-10 | 1.842600e-10 | - | 7.782001e-12 | 1.121300e-11 | OK |  |
| `REQ<-CLK setup_rising constraint rise @ (3e-10, 3e-10)` | 1,1 | 4.531250e-11 | 4.360840e-11 | inf | 1.704102e-12 | 7.180420e-12 | OK |  |
| `REQ<-CLK setup_rising constraint fall @ (3e-10, 3e-10)` | 1,1 | 7.343750e-11 | 7.343750e-11 | inf | 0.000000e+00 | 8.671875e-12 | OK |  |
| `REQ<-CLK hold_rising constraint rise @ (3e-10, 3e-10)` | 1,1 | -3.593750e-11 | -3.510010e-11 | inf | -8.374023e-13 | 6.755005e-12 | OK |  |
| `REQ<-CLK hold_rising constraint fall @ (3e-10, 3e-10)` | 1,1 | -6.718750e-11 | -6.807373e-11 | inf | 8.862305e-13 | 8.403687e-12 | OK |  |
| `REQ internal_power rise when !CLK&RESET_B @ (4e-10)` | 2 | 1.797520e-14 | 1.796942e-14 | - | 5.776000e-18 | 9.187770e-16 | OK |  |
| `REQ internal_power fall when !CLK&RESET_B @ (4e-10)` | 2 | 9.369890e-14 | 9.369518e-14 | - | 3.716000e-18 | 3.947807e-15 | OK |  |
| `REQ internal_power rise when !CLK&!RESET_B @ (4e-10)` | 2 | 4.163850e-16 | 4.131732e-16 | - | 3.211800e-18 | 2.165269e-16 | OK |  |
| `REQ internal_power fall when !CLK&!RESET_B @ (4e-10)` | 2 | 8.496840e-15 | 8.499704e-15 | - | -2.864400e-18 | 5.399882e-16 | OK |  |
| `REQ internal_power rise when CLK&RESET_B @ (4e-10)` | 2 | 4.299880e-16 | 4.274424e-16 | - | 2.545600e-18 | 2.170977e-16 | OK |  |
| `REQ internal_power fall when CLK&RESET_B @ (4e-10)` | 2 | 8.504660e-15 | 8.505499e-15 | - | -8.392000e-19 | 5.402200e-16 | OK |  |
| `REQ internal_power rise when CLK&!RESET_B @ (4e-10)` | 2 | 4.161870e-16 | 4.252552e-16 | - | -9.068160e-18 | 2.170102e-16 | OK |  |
| `REQ internal_power fall when CLK&!RESET_B @ (4e-10)` | 2 | 8.496690e-15 | 8.501447e-15 | - | -4.756800e-18 | 5.400579e-16 | OK |  |
| `RESET_B capacitance` | - | 2.375220e-15 | 2.375644e-15 | - | -4.239394e-19 | 9.126932e-17 | OK | 108; best 20 ps rise CLK=0 REQ=1 RESET_B=0 IQ1=0 IQ2=0 IQ3=0 = 2.318220e-15; worst 20 ps fall CLK=0 REQ=0 RESET_B=1 IQ1=0 IQ2=0 IQ3=0 = 2.375644e-15 |
| `RESET_B capacitance rise` | - | 2.375220e-15 | 2.369773e-15 | - | 5.447273e-18 | 9.109318e-17 | OK | 12; best 20 ps rise CLK=0 REQ=1 RESET_B=0 IQ1=0 IQ2=0 IQ3=0 = 2.318220e-15; worst 20 ps rise CLK=0 REQ=0 RESET_B=0 IQ1=0 IQ2=0 IQ3=0 = 2.369773e-15 |
| `RESET_B capacitance fall` | - | 2.372920e-15 | 2.375644e-15 | - | -2.723939e-18 | 9.126932e-17 | OK | 96; best 20 ps fall CLK=0 REQ=1 RESET_B=1 IQ1=1 IQ2=1 IQ3=1 = 2.328545e-15; worst 20 ps fall CLK=0 REQ=0 RESET_B=1 IQ1=0 IQ2=0 IQ3=0 = 2.375644e-15 |
| `RESET_B max_transition` | - | 4.000000e-10 | 4.000000e-10 | - | 5.169879e-26 | 2.200000e-11 | OK |  |
| `RESET_B<-CLK recovery_rising constraint rise @ (3e-10, 3e-10)` | 1,1 | 3.914060e-10 | 3.907096e-10 | inf | 6.964109e-13 | 2.453548e-11 | OK |  |
| `RESET_B<-CLK removal_rising constraint rise @ (3e-10, 3e-10)` | 1,1 | -3.898440e-10 | -3.898440e-10 | - | -5.169879e-26 | 2.449220e-11 | OK |  |
| `RESET_B min_pulse_width fall @ (5e-11)` | 0 | 2.283690e-10 | 2.278000e-10 | - | 5.690383e-13 | 1.639000e-11 | OK | 2; best CLK=1 = 1.771556e-10; worst CLK=0 = 2.278000e-10 |
| `RESET_B internal_power rise when !CLK&!IQ1&!IQ2&!IQ3 @ (4e-10)` | 2 | 3.780210e-14 | 3.780282e-14 | - | -7.200000e-19 | 1.712113e-15 | OK |  |
| `RESET_B internal_power fall when !CLK&!IQ1&!IQ2&!IQ3 @ (4e-10)` | 2 | 6.619000e-14 | 6.619074e-14 | - | -7.400000e-19 | 2.847630e-15 | OK |  |
| `RESET_B internal_power rise when CLK&!IQ1&!IQ2&!IQ3 @ (4e-10)` | 2 | 1.816580e-16 | 2.833208e-16 | - | -1.016628e-16 | 2.113328e-16 | OK |  |
| `RESET_B internal_power fall when CLK&!IQ1&!IQ2&!IQ3 @ (4e-10)` | 2 | 1.886170e-14 | 1.886056e-14 | - | 1.144000e-18 | 9.544222e-16 | OK |  |
| `ACK max_capacitance` | - | 9.812110e-14 | 9.816924e-14 | - | -4.814470e-17 | 5.008462e-15 | OK |  |
| `ACK<-CLK rising_edge delay rise @ (4e-10, 1e-13)` | 2,3 | 5.793330e-10 | 5.785333e-10 | - | 7.996667e-13 | 1.935600e-11 | OK |  |
| `ACK<-CLK rising_edge transition rise @ (4e-10, 1e-13)` | 2,3 | 4.071000e-10 | 4.070000e-10 | - | 1.000000e-13 | 1.321000e-11 | OK |  |
| `ACK<-CLK rising_edge delay fall @ (4e-10, 1e-13)` | 2,3 | 5.163330e-10 | 5.148667e-10 | - | 1.466333e-12 | 1.744600e-11 | OK |  |
| `ACK<-CLK rising_edge transition fall @ (4e-10, 1e-13)` | 2,3 | 3.335000e-10 | 3.318000e-10 | - | 1.700000e-12 | 1.095400e-11 | OK |  |
| `ACK<-RESET_B clear delay fall @ (2e-11, 1e-15)` | 0,0 | 3.327300e-10 | 3.328000e-10 | - | -7.000000e-14 | 1.198400e-11 | OK | 2; best CLK=1 = 2.905000e-10; worst CLK=0 = 3.328000e-10 |
| `ACK<-RESET_B clear transition fall @ (2e-11, 1e-15)` | 0,0 | 4.146000e-11 | 4.100000e-11 | - | 4.600000e-13 | 2.230000e-12 | OK | 2; best CLK=1 = 4.050000e-11; worst CLK=0 = 4.100000e-11 |
| `ACK<-CLK internal_power rise @ (4e-10, 1e-13)` | 2,3 | 4.788300e-14 | 4.768104e-14 | - | 2.019600e-16 | 2.107242e-15 | OK |  |
| `ACK<-CLK internal_power fall @ (4e-10, 1e-13)` | 2,3 | 4.374410e-14 | 4.305246e-14 | - | 6.916400e-16 | 1.922098e-15 | OK |  |
| `ACK<-RESET_B internal_power fall @ (2e-11, 1e-15)` | 0,0 | 2.747690e-13 | 2.748610e-13 | - | -9.196000e-17 | 1.119444e-14 | OK | 2; best CLK=1 = 2.185418e-13; worst CLK=0 = 2.748610e-13 |
| `VALID max_capacitance` | - | 7.434670e-14 | 7.439470e-14 | - | -4.800441e-17 | 3.819735e-15 | OK |  |
| `VALID<-CLK rising_edge delay rise @ (4e-10, 1e-13)` | 2,3 | 7.001670e-10 | 6.988400e-10 | - | 1.327000e-12 | 2.296520e-11 | OK |  |
| `VALID<-CLK rising_edge transition rise @ (4e-10, 1e-13)` | 2,3 | 4.922000e-10 | 4.921000e-10 | - | 1.000000e-13 | 1.576300e-11 | OK |  |
| `VALID<-CLK rising_edge delay fall @ (4e-10, 1e-13)` | 2,3 | 7.077330e-10 | 7.067333e-10 | - | 9.996667e-13 | 2.320200e-11 | OK |  |
| `VALID<-CLK rising_edge transition fall @ (4e-10, 1e-13)` | 2,3 | 5.307000e-10 | 5.307000e-10 | - | -3.101927e-25 | 1.692100e-11 | OK |  |
| `VALID<-RESET_B clear delay fall @ (2e-11, 1e-15)` | 0,0 | 3.953200e-10 | 3.954000e-10 | - | -8.000000e-14 | 1.386200e-11 | OK | 2; best CLK=1 = 3.515400e-10; worst CLK=0 = 3.954000e-10 |
| `VALID<-RESET_B clear transition fall @ (2e-11, 1e-15)` | 0,0 | 1.950000e-11 | 1.956000e-11 | - | -6.000000e-14 | 1.586800e-12 | OK | 2; best CLK=0 = 1.950000e-11; worst CLK=1 = 1.956000e-11 |
| `VALID<-CLK internal_power rise @ (4e-10, 1e-13)` | 2,3 | 5.442100e-14 | 5.414244e-14 | - | 2.785600e-16 | 2.365698e-15 | OK |  |
| `VALID<-CLK internal_power fall @ (4e-10, 1e-13)` | 2,3 | 4.642840e-14 | 4.616357e-14 | - | 2.648320e-16 | 2.046543e-15 | OK |  |
| `VALID<-RESET_B internal_power fall @ (2e-11, 1e-15)` | 0,0 | 2.456700e-13 | 2.456995e-13 | - | -2.952000e-17 | 1.002798e-14 | OK | 2; best CLK=1 = 1.539305e-13; worst CLK=0 = 2.456995e-13 |
