# Independent bench, fixed list: irqsync_sync2r_x1 at slow

Liberty: `cells/irqsync_sync2r_x1/irqsync_sync2r_x1__slow_1p08V_125C.lib`
sha256: `39073c18aff528b8cfb5d2d166826087c317298096bcbf5d150715389b6790c2`
Run: `python -m irqsync_xbench --cells irqsync_sync2r_x1 --corners typ slow fast --jobs 8 --report reports/xbench` at commit 003bb9d791c57ef5e0529c2b3edbcf0cce5164e3 (with uncommitted changes), 2026-12-20
Points: 60, 58 OK, 2 FAIL

Values in SI units (s, F, J, W); slope: d(clock-to-Q excess)/d(time) at a search's answer; conditions: how many, the best and the worst (worst-over-conditions entries).

| entry | at | Liberty | simulated | slope | error | limit | verdict | conditions |
|---|---|---|---|---|---|---|---|---|
| `(cell) leakage_power when !CLK&!D&!Q&!RESET_B` | - | 2.732130e-09 | 2.732122e-09 | - | 7.560000e-15 | 5.564245e-11 | OK |  |
| `(cell) leakage_power when !CLK&!D&!Q&RESET_B` | - | 3.552200e-09 | 3.552203e-09 | - | -3.160000e-15 | 7.204406e-11 | OK |  |
| `(cell) leakage_power when !CLK&!D&Q&RESET_B` | - | 3.463950e-09 | 3.463953e-09 | - | -2.580000e-15 | 7.027905e-11 | OK |  |
| `(cell) leakage_power when !CLK&D&!Q&!RESET_B` | - | 2.766770e-09 | 2.766772e-09 | - | -2.080000e-15 | 5.633544e-11 | OK |  |
| `(cell) leakage_power when !CLK&D&!Q&RESET_B` | - | 3.585710e-09 | 3.585718e-09 | - | -8.260000e-15 | 7.271437e-11 | OK |  |
| `(cell) leakage_power when !CLK&D&Q&RESET_B` | - | 3.497460e-09 | 3.497462e-09 | - | -2.280000e-15 | 7.094925e-11 | OK |  |
| `(cell) leakage_power when CLK&!D&!Q&!RESET_B` | - | 2.437880e-09 | 2.437879e-09 | - | 1.400000e-15 | 4.975757e-11 | OK |  |
| `(cell) leakage_power when CLK&!D&!Q&RESET_B` | - | 3.129170e-09 | 3.129167e-09 | - | 2.840000e-15 | 6.358334e-11 | OK |  |
| `(cell) leakage_power when CLK&!D&Q&RESET_B` | - | 3.116690e-09 | 3.116684e-09 | - | 6.020000e-15 | 6.333368e-11 | OK |  |
| `(cell) leakage_power when CLK&D&!Q&!RESET_B` | - | 2.472520e-09 | 2.472526e-09 | - | -6.080000e-15 | 5.045052e-11 | OK |  |
| `(cell) leakage_power when CLK&D&!Q&RESET_B` | - | 3.072220e-09 | 3.072216e-09 | - | 3.940000e-15 | 6.244432e-11 | OK |  |
| `(cell) leakage_power when CLK&D&Q&RESET_B` | - | 3.059730e-09 | 3.059735e-09 | - | -4.500000e-15 | 6.219469e-11 | OK |  |
| `(cell) cell_leakage_power` | - | 3.073870e-09 | 3.073870e-09 | - | 2.350000e-16 | 6.247740e-11 | OK |  |
| `CLK capacitance` | - | 7.034270e-15 | 7.046269e-15 | - | -1.199852e-17 | 2.313881e-16 | OK | 60; best 20 ps rise CLK=0 D=0 RESET_B=0 IQ1=0 IQ2=0 = 5.390991e-15; worst 400 ps fall CLK=1 D=0 RESET_B=1 IQ1=1 IQ2=1 = 7.046269e-15 |
| `CLK capacitance rise` | - | 7.024800e-15 | 7.030565e-15 | - | -5.764815e-18 | 2.309169e-16 | OK | 30; best 20 ps rise CLK=0 D=0 RESET_B=0 IQ1=0 IQ2=0 = 5.390991e-15; worst 400 ps rise CLK=0 D=0 RESET_B=1 IQ1=0 IQ2=0 = 7.030565e-15 |
| `CLK capacitance fall` | - | 7.034270e-15 | 7.046269e-15 | - | -1.199852e-17 | 2.313881e-16 | OK | 30; best 20 ps fall CLK=1 D=0 RESET_B=0 IQ1=0 IQ2=0 = 5.500185e-15; worst 400 ps fall CLK=1 D=0 RESET_B=1 IQ1=1 IQ2=1 = 7.046269e-15 |
| `CLK max_transition` | - | 4.000000e-10 | 4.000000e-10 | - | 5.169879e-26 | 2.200000e-11 | OK |  |
| `CLK minimum_period` | - | 1.294270e-09 | 1.305484e-09 | - | -1.121419e-11 | 4.416453e-11 | OK |  |
| `CLK min_pulse_width rise @ (5e-11)` | 0 | 1.359050e-10 | 1.359693e-10 | - | -6.431510e-14 | 1.179847e-11 | OK | 2; best new 1 = 1.078363e-10; worst new 0 = 1.359693e-10 |
| `CLK min_pulse_width fall @ (5e-11)` | 0 | 6.353350e-10 | 6.397699e-10 | - | -4.434902e-12 | 3.770380e-11 | OK | 2; best new 1 = 6.362220e-10; worst new 0 = 6.397699e-10 |
| `CLK internal_power rise when !RESET_B\|(!((IQ1)^(IQ2))) @ (4e-10)` | 2 | 7.460460e-15 | 7.464818e-15 | - | -4.357800e-18 | 4.985927e-16 | OK |  |
| `CLK internal_power fall when !RESET_B\|(!((IQ1)^(IQ2))) @ (4e-10)` | 2 | 2.619870e-14 | 2.617039e-14 | - | 2.831280e-17 | 1.246815e-15 | OK |  |
| `CLK internal_power fall when !(!RESET_B\|(!((IQ1)^(IQ2)))) @ (4e-10)` | 2 | 6.531150e-14 | 6.531378e-14 | - | -2.283000e-18 | 2.812551e-15 | OK |  |
| `D capacitance` | - | 2.225440e-15 | 2.225454e-15 | - | -1.370370e-20 | 8.676361e-17 | OK | 60; best 20 ps rise CLK=0 D=0 RESET_B=1 IQ1=1 IQ2=1 = 2.171370e-15; worst 400 ps fall CLK=0 D=1 RESET_B=0 IQ1=0 IQ2=0 = 2.225454e-15 |
| `D capacitance rise` | - | 2.222560e-15 | 2.224667e-15 | - | -2.106667e-18 | 8.674000e-17 | OK | 30; best 20 ps rise CLK=0 D=0 RESET_B=1 IQ1=1 IQ2=1 = 2.171370e-15; worst 400 ps rise CLK=0 D=0 RESET_B=0 IQ1=0 IQ2=0 = 2.224667e-15 |
| `D capacitance fall` | - | 2.225440e-15 | 2.225454e-15 | - | -1.370370e-20 | 8.676361e-17 | OK | 30; best 20 ps fall CLK=0 D=1 RESET_B=1 IQ1=0 IQ2=1 = 2.179815e-15; worst 400 ps fall CLK=0 D=1 RESET_B=0 IQ1=0 IQ2=0 = 2.225454e-15 |
| `D max_transition` | - | 4.000000e-10 | 4.000000e-10 | - | 5.169879e-26 | 2.200000e-11 | OK |  |
| `D<-CLK setup_rising constraint rise @ (3e-10, 3e-10)` | 1,1 | 4.484370e-10 | 4.447322e-10 | inf | 3.704832e-12 | 2.723661e-11 | OK |  |
| `D<-CLK setup_rising constraint fall @ (3e-10, 3e-10)` | 1,1 | 4.031250e-10 | 4.010083e-10 | inf | 2.116699e-12 | 2.505042e-11 | OK |  |
| `D<-CLK hold_rising constraint rise @ (3e-10, 3e-10)` | 1,1 | -4.093750e-10 | -4.370825e-10 | inf | 2.770752e-11 | 2.685413e-11 | FAIL |  |
| `D<-CLK hold_rising constraint fall @ (3e-10, 3e-10)` | 1,1 | -3.750000e-10 | -3.941406e-10 | inf | 1.914062e-11 | 2.470703e-11 | OK |  |
| `D internal_power rise when !CLK&RESET_B @ (4e-10)` | 2 | 2.775520e-14 | 2.775670e-14 | - | -1.502000e-18 | 1.310268e-15 | OK |  |
| `D internal_power fall when !CLK&RESET_B @ (4e-10)` | 2 | 3.163530e-14 | 3.163528e-14 | - | 2.100000e-20 | 1.465411e-15 | OK |  |
| `D internal_power rise when !CLK&!RESET_B @ (4e-10)` | 2 | 4.326240e-15 | 4.309016e-15 | - | 1.722360e-17 | 3.723607e-16 | OK |  |
| `D internal_power fall when !CLK&!RESET_B @ (4e-10)` | 2 | 6.030960e-15 | 6.034986e-15 | - | -4.026000e-18 | 4.413994e-16 | OK |  |
| `D internal_power rise when CLK&RESET_B @ (4e-10)` | 2 | 4.227900e-15 | 4.165484e-15 | - | 6.241560e-17 | 3.666194e-16 | OK |  |
| `D internal_power fall when CLK&RESET_B @ (4e-10)` | 2 | 6.029900e-15 | 6.035286e-15 | - | -5.385700e-18 | 4.414114e-16 | OK |  |
| `D internal_power rise when CLK&!RESET_B @ (4e-10)` | 2 | 4.324670e-15 | 4.354031e-15 | - | -2.936080e-17 | 3.741612e-16 | OK |  |
| `D internal_power fall when CLK&!RESET_B @ (4e-10)` | 2 | 6.030410e-15 | 6.059848e-15 | - | -2.943760e-17 | 4.423939e-16 | OK |  |
| `RESET_B capacitance` | - | 2.178810e-15 | 2.178972e-15 | - | -1.622222e-19 | 8.536917e-17 | OK | 60; best 20 ps rise CLK=0 D=1 RESET_B=0 IQ1=0 IQ2=0 = 2.120630e-15; worst 400 ps fall CLK=1 D=0 RESET_B=1 IQ1=0 IQ2=0 = 2.178972e-15 |
| `RESET_B capacitance rise` | - | 2.178810e-15 | 2.176685e-15 | - | 2.124815e-18 | 8.530056e-17 | OK | 12; best 20 ps rise CLK=0 D=1 RESET_B=0 IQ1=0 IQ2=0 = 2.120630e-15; worst 400 ps rise CLK=1 D=0 RESET_B=0 IQ1=0 IQ2=0 = 2.176685e-15 |
| `RESET_B capacitance fall` | - | 2.178480e-15 | 2.178972e-15 | - | -4.922222e-19 | 8.536917e-17 | OK | 48; best 20 ps fall CLK=0 D=1 RESET_B=1 IQ1=1 IQ2=0 = 2.122657e-15; worst 400 ps fall CLK=1 D=0 RESET_B=1 IQ1=0 IQ2=0 = 2.178972e-15 |
| `RESET_B max_transition` | - | 4.000000e-10 | 4.000000e-10 | - | 5.169879e-26 | 2.200000e-11 | OK |  |
| `RESET_B<-CLK recovery_rising constraint rise @ (3e-10, 3e-10)` | 1,1 | 7.312500e-10 | 7.264404e-10 | inf | 4.809570e-12 | 4.132202e-11 | OK |  |
| `RESET_B<-CLK removal_rising constraint rise @ (3e-10, 3e-10)` | 1,1 | -7.301760e-10 | -7.253706e-10 | - | -4.805375e-12 | 4.126853e-11 | OK |  |
| `RESET_B min_pulse_width fall @ (5e-11)` | 0 | 6.547530e-10 | 6.547530e-10 | - | 0.000000e+00 | 3.773765e-11 | OK | 2; best CLK=1 = 5.410820e-10; worst CLK=0 = 6.547530e-10 |
| `RESET_B internal_power rise when !CLK&!IQ1&!IQ2 @ (4e-10)` | 2 | 3.498050e-14 | 3.515870e-14 | - | -1.781980e-16 | 1.606348e-15 | OK |  |
| `RESET_B internal_power fall when !CLK&!IQ1&!IQ2 @ (4e-10)` | 2 | 2.729520e-14 | 2.732238e-14 | - | -2.718000e-17 | 1.292895e-15 | OK |  |
| `RESET_B internal_power rise when CLK&!IQ1&!IQ2 @ (4e-10)` | 2 | -7.566370e-17 | 1.295309e-16 | - | -2.051946e-16 | 2.051812e-16 | FAIL |  |
| `RESET_B internal_power fall when CLK&!IQ1&!IQ2 @ (4e-10)` | 2 | 6.648310e-15 | 6.666008e-15 | - | -1.769840e-17 | 4.666403e-16 | OK |  |
| `Q max_capacitance` | - | 4.325650e-14 | 4.366550e-14 | - | -4.090019e-16 | 2.283275e-15 | OK |  |
| `Q<-CLK rising_edge delay rise @ (4e-10, 1e-13)` | 2,3 | 9.871000e-10 | 9.864200e-10 | - | 6.800000e-13 | 3.159260e-11 | OK |  |
| `Q<-CLK rising_edge transition rise @ (4e-10, 1e-13)` | 2,3 | 8.843000e-10 | 8.842000e-10 | - | 1.000000e-13 | 2.752600e-11 | OK |  |
| `Q<-CLK rising_edge delay fall @ (4e-10, 1e-13)` | 2,3 | 8.067000e-10 | 8.064833e-10 | - | 2.166667e-13 | 2.619450e-11 | OK |  |
| `Q<-CLK rising_edge transition fall @ (4e-10, 1e-13)` | 2,3 | 5.386000e-10 | 5.386000e-10 | - | -6.203855e-25 | 1.715800e-11 | OK |  |
| `Q<-RESET_B clear delay fall @ (2e-11, 1e-15)` | 0,0 | 5.201500e-10 | 5.200000e-10 | - | 1.500000e-13 | 1.760000e-11 | OK | 2; best CLK=1 = 5.008200e-10; worst CLK=0 = 5.200000e-10 |
| `Q<-RESET_B clear transition fall @ (2e-11, 1e-15)` | 0,0 | 5.367000e-11 | 5.368000e-11 | - | -1.000000e-14 | 2.610400e-12 | OK | 2; best CLK=0 = 5.360000e-11; worst CLK=1 = 5.368000e-11 |
| `Q<-CLK internal_power rise @ (4e-10, 1e-13)` | 2,3 | 1.542240e-14 | 1.540080e-14 | - | 2.160000e-17 | 8.160320e-16 | OK |  |
| `Q<-CLK internal_power fall @ (4e-10, 1e-13)` | 2,3 | 1.583690e-14 | 1.578118e-14 | - | 5.572400e-17 | 8.312470e-16 | OK |  |
| `Q<-RESET_B internal_power fall @ (2e-11, 1e-15)` | 0,0 | 8.680250e-14 | 8.663512e-14 | - | 1.673840e-16 | 3.665405e-15 | OK | 2; best CLK=1 = 7.422689e-14; worst CLK=0 = 8.663512e-14 |
