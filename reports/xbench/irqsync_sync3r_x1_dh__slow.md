# Independent bench, fixed list: irqsync_sync3r_x1_dh at slow

Liberty: `cells/irqsync_sync3r_x1_dh/irqsync_sync3r_x1_dh__slow_1p08V_125C.lib`
sha256: `1eb131adf557bf840e20e7a4df2ee2d5bd821d8e090c35d876ac1ffbedfeca7c`
Run: `python -m irqsync.verify.xbench --cells irqsync_sync2r_x1 irqsync_sync2r_x2 irqsync_sync2s_x1 irqsync_sync2s_x2 irqsync_sync3r_x1 irqsync_sync3r_x1_dh irqsync_sync3r_x2 irqsync_sync3s_x1 irqsync_sync3s_x2 irqsync_togglesync --corners slow --jobs 4 --report reports/xbench --run-dir /tmp/xbfull/rA` at commit 30a6bd2f3cc2a68dc6e4262cf0e4b17c822c5838, 2026-12-17
Points: 60, 60 OK, 0 FAIL

Values in SI units (s, F, J, W); slope: d(clock-to-Q excess)/d(time) at a search's answer; conditions: how many, the best and the worst (worst-over-conditions entries).

| entry | at | Liberty | simulated | slope | error | limit | verdict | conditions |
|---|---|---|---|---|---|---|---|---|
| `(cell) leakage_power when !CLK&!D&!Q&!RESET_B` | - | 4.156170e-09 | 4.156075e-09 | - | 9.456000e-14 | 8.412151e-11 | OK |  |
| `(cell) leakage_power when !CLK&!D&!Q&RESET_B` | - | 5.214480e-09 | 5.214505e-09 | - | -2.541000e-14 | 1.052901e-10 | OK |  |
| `(cell) leakage_power when !CLK&!D&Q&RESET_B` | - | 5.143520e-09 | 5.143564e-09 | - | -4.399000e-14 | 1.038713e-10 | OK |  |
| `(cell) leakage_power when !CLK&D&!Q&!RESET_B` | - | 4.701090e-09 | 4.701074e-09 | - | 1.632000e-14 | 9.502147e-11 | OK |  |
| `(cell) leakage_power when !CLK&D&!Q&RESET_B` | - | 5.502650e-09 | 5.502644e-09 | - | 5.720000e-15 | 1.110529e-10 | OK |  |
| `(cell) leakage_power when !CLK&D&Q&RESET_B` | - | 5.431710e-09 | 5.431714e-09 | - | -4.470000e-15 | 1.096343e-10 | OK |  |
| `(cell) leakage_power when CLK&!D&!Q&!RESET_B` | - | 3.997980e-09 | 3.998007e-09 | - | -2.664000e-14 | 8.096013e-11 | OK |  |
| `(cell) leakage_power when CLK&!D&!Q&RESET_B` | - | 5.638690e-09 | 5.638724e-09 | - | -3.374000e-14 | 1.137745e-10 | OK |  |
| `(cell) leakage_power when CLK&!D&Q&RESET_B` | - | 5.698500e-09 | 5.698537e-09 | - | -3.711000e-14 | 1.149707e-10 | OK |  |
| `(cell) leakage_power when CLK&D&!Q&!RESET_B` | - | 4.542900e-09 | 4.542960e-09 | - | -5.952000e-14 | 9.185919e-11 | OK |  |
| `(cell) leakage_power when CLK&D&!Q&RESET_B` | - | 5.721360e-09 | 5.721376e-09 | - | -1.560000e-14 | 1.154275e-10 | OK |  |
| `(cell) leakage_power when CLK&D&Q&RESET_B` | - | 5.781170e-09 | 5.781161e-09 | - | 9.110000e-15 | 1.166232e-10 | OK |  |
| `(cell) cell_leakage_power` | - | 5.127520e-09 | 5.127528e-09 | - | -8.397500e-15 | 1.035506e-10 | OK |  |
| `CLK capacitance` | - | 2.800980e-15 | 2.804954e-15 | - | -3.973704e-18 | 1.041486e-16 | OK | 108; best 20 ps fall CLK=1 D=1 RESET_B=0 IQ1=0 IQ2=0 IQ3=0 = 2.190361e-15; worst 400 ps rise CLK=0 D=1 RESET_B=1 IQ1=0 IQ2=1 IQ3=0 = 2.804954e-15 |
| `CLK capacitance rise` | - | 2.800980e-15 | 2.804954e-15 | - | -3.973704e-18 | 1.041486e-16 | OK | 54; best 20 ps rise CLK=0 D=0 RESET_B=0 IQ1=0 IQ2=0 IQ3=0 = 2.200259e-15; worst 400 ps rise CLK=0 D=1 RESET_B=1 IQ1=0 IQ2=1 IQ3=0 = 2.804954e-15 |
| `CLK capacitance fall` | - | 2.762260e-15 | 2.771019e-15 | - | -8.758519e-18 | 1.031306e-16 | OK | 54; best 20 ps fall CLK=1 D=1 RESET_B=0 IQ1=0 IQ2=0 IQ3=0 = 2.190361e-15; worst 400 ps fall CLK=1 D=1 RESET_B=1 IQ1=0 IQ2=1 IQ3=1 = 2.771019e-15 |
| `CLK max_transition` | - | 4.000000e-10 | 4.000000e-10 | - | 5.169879e-26 | 2.200000e-11 | OK |  |
| `CLK minimum_period` | - | 1.166670e-09 | 1.164717e-09 | - | 1.953129e-12 | 3.994151e-11 | OK |  |
| `CLK min_pulse_width rise @ (5e-11)` | 0 | 2.396650e-10 | 2.390871e-10 | - | 5.778633e-13 | 1.707228e-11 | OK | 2; best new 1 = 2.344642e-10; worst new 0 = 2.390871e-10 |
| `CLK min_pulse_width fall @ (5e-11)` | 0 | 5.827640e-10 | 5.810722e-10 | - | 1.691819e-12 | 3.405361e-11 | OK | 2; best new 1 = 5.793804e-10; worst new 0 = 5.810722e-10 |
| `CLK internal_power rise when !RESET_B\|(!((IQ2)^(IQ3))) @ (4e-10)` | 2 | 2.265610e-14 | 2.265614e-14 | - | -3.632000e-20 | 1.106245e-15 | OK |  |
| `CLK internal_power fall when !RESET_B\|(!((IQ2)^(IQ3))) @ (4e-10)` | 2 | 3.377740e-14 | 3.374649e-14 | - | 3.091432e-17 | 1.549859e-15 | OK |  |
| `CLK internal_power fall when !(!RESET_B\|(!((IQ2)^(IQ3)))) @ (4e-10)` | 2 | 6.867260e-14 | 6.867867e-14 | - | -6.071500e-18 | 2.947147e-15 | OK |  |
| `D capacitance` | - | 3.274500e-14 | 3.274972e-14 | - | -4.722222e-18 | 1.002492e-15 | OK | 108; best 20 ps rise CLK=1 D=0 RESET_B=1 IQ1=1 IQ2=0 IQ3=1 = 4.244130e-15; worst 400 ps rise CLK=0 D=0 RESET_B=1 IQ1=0 IQ2=1 IQ3=0 = 3.274972e-14 |
| `D capacitance rise` | - | 3.274500e-14 | 3.274972e-14 | - | -4.722222e-18 | 1.002492e-15 | OK | 54; best 20 ps rise CLK=1 D=0 RESET_B=1 IQ1=1 IQ2=0 IQ3=1 = 4.244130e-15; worst 400 ps rise CLK=0 D=0 RESET_B=1 IQ1=0 IQ2=1 IQ3=0 = 3.274972e-14 |
| `D capacitance fall` | - | 2.829610e-14 | 2.829611e-14 | - | -1.111111e-20 | 8.688833e-16 | OK | 54; best 20 ps fall CLK=1 D=1 RESET_B=1 IQ1=0 IQ2=1 IQ3=1 = 4.259648e-15; worst 400 ps fall CLK=0 D=1 RESET_B=1 IQ1=1 IQ2=1 IQ3=1 = 2.829611e-14 |
| `D max_transition` | - | 3.433600e-10 | 3.449892e-10 | - | -1.629183e-12 | 1.924946e-11 | OK |  |
| `D<-CLK setup_rising constraint rise @ (3e-10, 3e-10)` | 1,1 | -2.343750e-11 | -2.507324e-11 | inf | 1.635742e-12 | 6.253662e-12 | OK |  |
| `D<-CLK setup_rising constraint fall @ (3e-10, 3e-10)` | 1,1 | 5.000000e-11 | 4.914063e-11 | inf | 8.593750e-13 | 7.457031e-12 | OK |  |
| `D<-CLK hold_rising constraint rise @ (3e-10, 3e-10)` | 1,1 | 4.687500e-11 | 4.602051e-11 | inf | 8.544922e-13 | 7.301025e-12 | OK |  |
| `D<-CLK hold_rising constraint fall @ (3e-10, 3e-10)` | 1,1 | -3.593750e-11 | -3.593750e-11 | inf | 0.000000e+00 | 6.796875e-12 | OK |  |
| `D internal_power rise when !CLK&RESET_B @ (4e-10)` | 2 | 3.048560e-15 | 3.049615e-15 | - | -1.054900e-18 | 3.219846e-16 | OK |  |
| `D internal_power fall when !CLK&RESET_B @ (4e-10)` | 2 | 3.535670e-14 | 3.535607e-14 | - | 6.320000e-19 | 1.614243e-15 | OK |  |
| `D internal_power rise when !CLK&!RESET_B @ (4e-10)` | 2 | -1.020700e-15 | -1.022936e-15 | - | 2.236040e-18 | 2.409174e-16 | OK |  |
| `D internal_power fall when !CLK&!RESET_B @ (4e-10)` | 2 | 4.067600e-15 | 4.069688e-15 | - | -2.088400e-18 | 3.627875e-16 | OK |  |
| `D internal_power rise when CLK&RESET_B @ (4e-10)` | 2 | -1.012500e-15 | -1.014106e-15 | - | 1.606365e-18 | 2.405643e-16 | OK |  |
| `D internal_power fall when CLK&RESET_B @ (4e-10)` | 2 | 4.073270e-15 | 4.074547e-15 | - | -1.277050e-18 | 3.629819e-16 | OK |  |
| `D internal_power rise when CLK&!RESET_B @ (4e-10)` | 2 | -1.020880e-15 | -1.011658e-15 | - | -9.222400e-18 | 2.404663e-16 | OK |  |
| `D internal_power fall when CLK&!RESET_B @ (4e-10)` | 2 | 4.067410e-15 | 4.072151e-15 | - | -4.740800e-18 | 3.628860e-16 | OK |  |
| `RESET_B capacitance` | - | 2.171980e-15 | 2.172056e-15 | - | -7.555556e-20 | 8.516167e-17 | OK | 108; best 20 ps fall CLK=0 D=1 RESET_B=1 IQ1=1 IQ2=1 IQ3=1 = 2.111843e-15; worst 400 ps fall CLK=1 D=0 RESET_B=1 IQ1=0 IQ2=0 IQ3=1 = 2.172056e-15 |
| `RESET_B capacitance rise` | - | 2.171980e-15 | 2.171704e-15 | - | 2.762963e-19 | 8.515111e-17 | OK | 12; best 20 ps rise CLK=0 D=1 RESET_B=0 IQ1=0 IQ2=0 IQ3=0 = 2.120278e-15; worst 400 ps rise CLK=1 D=0 RESET_B=0 IQ1=0 IQ2=0 IQ3=0 = 2.171704e-15 |
| `RESET_B capacitance fall` | - | 2.171550e-15 | 2.172056e-15 | - | -5.055556e-19 | 8.516167e-17 | OK | 96; best 20 ps fall CLK=0 D=1 RESET_B=1 IQ1=1 IQ2=1 IQ3=1 = 2.111843e-15; worst 400 ps fall CLK=1 D=0 RESET_B=1 IQ1=0 IQ2=0 IQ3=1 = 2.172056e-15 |
| `RESET_B max_transition` | - | 4.000000e-10 | 4.000000e-10 | - | 5.169879e-26 | 2.200000e-11 | OK |  |
| `RESET_B<-CLK recovery_rising constraint rise @ (3e-10, 3e-10)` | 1,1 | 7.781250e-10 | 7.751294e-10 | inf | 2.995605e-12 | 4.375647e-11 | OK |  |
| `RESET_B<-CLK removal_rising constraint rise @ (3e-10, 3e-10)` | 1,1 | -7.766600e-10 | -7.746652e-10 | - | -1.994781e-12 | 4.373326e-11 | OK |  |
| `RESET_B min_pulse_width fall @ (5e-11)` | 0 | 5.860510e-10 | 5.894449e-10 | - | -3.393909e-12 | 3.447225e-11 | OK | 2; best CLK=1 = 4.893246e-10; worst CLK=0 = 5.894449e-10 |
| `RESET_B internal_power rise when !CLK&!IQ1&!IQ2&!IQ3 @ (4e-10)` | 2 | 2.367460e-14 | 2.367554e-14 | - | -9.440000e-19 | 1.147022e-15 | OK |  |
| `RESET_B internal_power fall when !CLK&!IQ1&!IQ2&!IQ3 @ (4e-10)` | 2 | 4.189890e-14 | 4.190470e-14 | - | -5.802000e-18 | 1.876188e-15 | OK |  |
| `RESET_B internal_power rise when CLK&!IQ1&!IQ2&!IQ3 @ (4e-10)` | 2 | -2.545740e-16 | -1.629622e-16 | - | -9.161177e-17 | 2.065185e-16 | OK |  |
| `RESET_B internal_power fall when CLK&!IQ1&!IQ2&!IQ3 @ (4e-10)` | 2 | 1.237780e-14 | 1.237631e-14 | - | 1.486000e-18 | 6.950526e-16 | OK |  |
| `Q max_capacitance` | - | 4.056230e-14 | 4.105235e-14 | - | -4.900528e-16 | 2.152618e-15 | OK |  |
| `Q<-CLK rising_edge delay rise @ (4e-10, 1e-13)` | 2,3 | 1.235730e-09 | 1.235433e-09 | - | 2.966667e-13 | 3.906300e-11 | OK |  |
| `Q<-CLK rising_edge transition rise @ (4e-10, 1e-13)` | 2,3 | 9.391000e-10 | 9.390000e-10 | - | 1.000000e-13 | 2.917000e-11 | OK |  |
| `Q<-CLK rising_edge delay fall @ (4e-10, 1e-13)` | 2,3 | 1.103630e-09 | 1.103467e-09 | - | 1.633333e-13 | 3.510400e-11 | OK |  |
| `Q<-CLK rising_edge transition fall @ (4e-10, 1e-13)` | 2,3 | 7.869000e-10 | 7.869000e-10 | - | -2.067952e-25 | 2.460700e-11 | OK |  |
| `Q<-RESET_B clear delay fall @ (2e-11, 1e-15)` | 0,0 | 8.210200e-10 | 8.210000e-10 | - | 2.000000e-14 | 2.663000e-11 | OK | 2; best CLK=1 = 7.394000e-10; worst CLK=0 = 8.210000e-10 |
| `Q<-RESET_B clear transition fall @ (2e-11, 1e-15)` | 0,0 | 5.669000e-11 | 5.680000e-11 | - | -1.100000e-13 | 2.704000e-12 | OK | 2; best CLK=1 = 5.610000e-11; worst CLK=0 = 5.680000e-11 |
| `Q<-CLK internal_power rise @ (4e-10, 1e-13)` | 2,3 | 2.516830e-14 | 2.516940e-14 | - | -1.100000e-18 | 1.206776e-15 | OK |  |
| `Q<-CLK internal_power fall @ (4e-10, 1e-13)` | 2,3 | 2.451960e-14 | 2.451697e-14 | - | 2.628000e-18 | 1.180679e-15 | OK |  |
| `Q<-RESET_B internal_power fall @ (2e-11, 1e-15)` | 0,0 | 1.783270e-13 | 1.783156e-13 | - | 1.144000e-17 | 7.332622e-15 | OK | 2; best CLK=1 = 1.480874e-13; worst CLK=0 = 1.783156e-13 |
