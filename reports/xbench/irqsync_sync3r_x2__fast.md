# Independent bench, fixed list: irqsync_sync3r_x2 at fast

Liberty: `cells/irqsync_sync3r_x2/irqsync_sync3r_x2__fast_1p32V_m40C.lib`
sha256: `dd55c0c5a54dbd32ea3a1e1a8e608c4e82edcf174d977e37ea80103cec594de9`
Run: `python -m irqsync.verify.xbench --cells irqsync_sync2r_x1 irqsync_sync2r_x2 irqsync_sync2s_x1 irqsync_sync2s_x2 irqsync_sync3r_x1 irqsync_sync3r_x1_dh irqsync_sync3r_x2 irqsync_sync3s_x1 irqsync_sync3s_x2 irqsync_togglesync --corners fast --jobs 2 --report reports/xbench --run-dir /tmp/xbfull/rC` at commit 35715bdcda152b079d4a7be87b112826adec623d, 2026-12-17
Points: 60, 60 OK, 0 FAIL

Values in SI units (s, F, J, W); slope: d(clock-to-Q excess)/d(time) at a search's answer; conditions: how many, the best and the worst (worst-over-conditions entries).

| entry | at | Liberty | simulated | slope | error | limit | verdict | conditions |
|---|---|---|---|---|---|---|---|---|
| `(cell) leakage_power when !CLK&!D&!Q&!RESET_B` | - | 1.827860e-09 | 1.827877e-09 | - | -1.660000e-14 | 3.755753e-11 | OK |  |
| `(cell) leakage_power when !CLK&!D&!Q&RESET_B` | - | 1.951690e-09 | 1.951721e-09 | - | -3.098000e-14 | 4.003442e-11 | OK |  |
| `(cell) leakage_power when !CLK&!D&Q&RESET_B` | - | 1.868360e-09 | 1.868365e-09 | - | -4.630000e-15 | 3.836729e-11 | OK |  |
| `(cell) leakage_power when !CLK&D&!Q&!RESET_B` | - | 1.827350e-09 | 1.827380e-09 | - | -3.028000e-14 | 3.754761e-11 | OK |  |
| `(cell) leakage_power when !CLK&D&!Q&RESET_B` | - | 1.846990e-09 | 1.847008e-09 | - | -1.802000e-14 | 3.794016e-11 | OK |  |
| `(cell) leakage_power when !CLK&D&Q&RESET_B` | - | 1.763650e-09 | 1.763657e-09 | - | -6.620000e-15 | 3.627313e-11 | OK |  |
| `(cell) leakage_power when CLK&!D&!Q&!RESET_B` | - | 1.766470e-09 | 1.766510e-09 | - | -3.980000e-14 | 3.633020e-11 | OK |  |
| `(cell) leakage_power when CLK&!D&!Q&RESET_B` | - | 1.580050e-09 | 1.580080e-09 | - | -2.960000e-14 | 3.260159e-11 | OK |  |
| `(cell) leakage_power when CLK&!D&Q&RESET_B` | - | 1.501980e-09 | 1.502017e-09 | - | -3.678000e-14 | 3.104034e-11 | OK |  |
| `(cell) leakage_power when CLK&D&!Q&!RESET_B` | - | 1.765950e-09 | 1.765979e-09 | - | -2.916000e-14 | 3.631958e-11 | OK |  |
| `(cell) leakage_power when CLK&D&!Q&RESET_B` | - | 1.540090e-09 | 1.540083e-09 | - | 6.730000e-15 | 3.180167e-11 | OK |  |
| `(cell) leakage_power when CLK&D&Q&RESET_B` | - | 1.462020e-09 | 1.462047e-09 | - | -2.652000e-14 | 3.024093e-11 | OK |  |
| `(cell) cell_leakage_power` | - | 1.725200e-09 | 1.725227e-09 | - | -2.685500e-14 | 3.550454e-11 | OK |  |
| `CLK capacitance` | - | 3.071080e-15 | 3.076167e-15 | - | -5.086667e-18 | 1.122850e-16 | OK | 108; best 20 ps rise CLK=0 D=1 RESET_B=0 IQ1=0 IQ2=0 IQ3=0 = 2.443045e-15; worst 400 ps fall CLK=1 D=0 RESET_B=1 IQ1=1 IQ2=0 IQ3=1 = 3.076167e-15 |
| `CLK capacitance rise` | - | 3.060090e-15 | 3.066326e-15 | - | -6.235758e-18 | 1.119898e-16 | OK | 54; best 20 ps rise CLK=0 D=1 RESET_B=0 IQ1=0 IQ2=0 IQ3=0 = 2.443045e-15; worst 20 ps rise CLK=0 D=1 RESET_B=1 IQ1=1 IQ2=1 IQ3=1 = 3.066326e-15 |
| `CLK capacitance fall` | - | 3.071080e-15 | 3.076167e-15 | - | -5.086667e-18 | 1.122850e-16 | OK | 54; best 20 ps fall CLK=1 D=1 RESET_B=0 IQ1=0 IQ2=0 IQ3=0 = 2.478636e-15; worst 400 ps fall CLK=1 D=0 RESET_B=1 IQ1=1 IQ2=0 IQ3=1 = 3.076167e-15 |
| `CLK max_transition` | - | 4.000000e-10 | 4.000000e-10 | - | 5.169879e-26 | 2.200000e-11 | OK |  |
| `CLK minimum_period` | - | 4.856770e-10 | 4.849069e-10 | - | 7.700602e-13 | 1.954721e-11 | OK |  |
| `CLK min_pulse_width rise @ (5e-11)` | 0 | 1.123860e-10 | 1.186034e-10 | - | -6.217359e-12 | 1.093017e-11 | OK | 2; best new 1 = 1.143710e-10; worst new 0 = 1.186034e-10 |
| `CLK min_pulse_width fall @ (5e-11)` | 0 | 2.424320e-10 | 2.406919e-10 | - | 1.740075e-12 | 1.703460e-11 | OK | 2; best new 1 = 2.406919e-10; worst new 1 = 2.406919e-10 |
| `CLK internal_power rise when !RESET_B\|(!((IQ2)^(IQ3))) @ (4e-10)` | 2 | 3.677910e-14 | 3.678759e-14 | - | -8.486880e-18 | 1.671503e-15 | OK |  |
| `CLK internal_power fall when !RESET_B\|(!((IQ2)^(IQ3))) @ (4e-10)` | 2 | 5.625630e-14 | 5.620236e-14 | - | 5.393796e-17 | 2.448094e-15 | OK |  |
| `CLK internal_power fall when !(!RESET_B\|(!((IQ2)^(IQ3)))) @ (4e-10)` | 2 | 1.162520e-13 | 1.162539e-13 | - | -1.868500e-18 | 4.850155e-15 | OK |  |
| `D capacitance` | - | 5.201140e-14 | 5.201659e-14 | - | -5.190909e-18 | 1.580498e-15 | OK | 108; best 20 ps rise CLK=1 D=0 RESET_B=1 IQ1=0 IQ2=1 IQ3=1 = 4.327258e-15; worst 400 ps rise CLK=0 D=0 RESET_B=1 IQ1=0 IQ2=0 IQ3=0 = 5.201659e-14 |
| `D capacitance rise` | - | 5.201140e-14 | 5.201659e-14 | - | -5.190909e-18 | 1.580498e-15 | OK | 54; best 20 ps rise CLK=1 D=0 RESET_B=1 IQ1=0 IQ2=1 IQ3=1 = 4.327258e-15; worst 400 ps rise CLK=0 D=0 RESET_B=1 IQ1=0 IQ2=0 IQ3=0 = 5.201659e-14 |
| `D capacitance fall` | - | 4.265140e-14 | 4.265144e-14 | - | -3.939394e-20 | 1.299543e-15 | OK | 54; best 20 ps fall CLK=1 D=1 RESET_B=1 IQ1=0 IQ2=1 IQ3=1 = 4.356273e-15; worst 400 ps fall CLK=0 D=1 RESET_B=1 IQ1=0 IQ2=1 IQ3=1 = 4.265144e-14 |
| `D max_transition` | - | 1.920630e-10 | 1.842808e-10 | - | 7.782189e-12 | 1.121404e-11 | OK |  |
| `D<-CLK setup_rising constraint rise @ (3e-10, 3e-10)` | 1,1 | 4.531250e-11 | 4.446045e-11 | inf | 8.520508e-13 | 7.223022e-12 | OK |  |
| `D<-CLK setup_rising constraint fall @ (3e-10, 3e-10)` | 1,1 | 7.500000e-11 | 7.410156e-11 | inf | 8.984375e-13 | 8.705078e-12 | OK |  |
| `D<-CLK hold_rising constraint rise @ (3e-10, 3e-10)` | 1,1 | -3.593750e-11 | -3.593750e-11 | inf | 0.000000e+00 | 6.796875e-12 | OK |  |
| `D<-CLK hold_rising constraint fall @ (3e-10, 3e-10)` | 1,1 | -6.875000e-11 | -6.786133e-11 | inf | -8.886719e-13 | 8.393066e-12 | OK |  |
| `D internal_power rise when !CLK&RESET_B @ (4e-10)` | 2 | 1.796570e-14 | 1.796403e-14 | - | 1.671500e-18 | 9.185611e-16 | OK |  |
| `D internal_power fall when !CLK&RESET_B @ (4e-10)` | 2 | 9.369620e-14 | 9.369476e-14 | - | 1.445000e-18 | 3.947790e-15 | OK |  |
| `D internal_power rise when !CLK&!RESET_B @ (4e-10)` | 2 | 4.160310e-16 | 4.128062e-16 | - | 3.224760e-18 | 2.165122e-16 | OK |  |
| `D internal_power fall when !CLK&!RESET_B @ (4e-10)` | 2 | 8.497200e-15 | 8.500087e-15 | - | -2.887200e-18 | 5.400035e-16 | OK |  |
| `D internal_power rise when CLK&RESET_B @ (4e-10)` | 2 | 4.201900e-16 | 4.173649e-16 | - | 2.825140e-18 | 2.166946e-16 | OK |  |
| `D internal_power fall when CLK&RESET_B @ (4e-10)` | 2 | 8.499480e-15 | 8.500586e-15 | - | -1.105500e-18 | 5.400234e-16 | OK |  |
| `D internal_power rise when CLK&!RESET_B @ (4e-10)` | 2 | 4.158320e-16 | 4.248922e-16 | - | -9.060160e-18 | 2.169957e-16 | OK |  |
| `D internal_power fall when CLK&!RESET_B @ (4e-10)` | 2 | 8.497050e-15 | 8.501803e-15 | - | -4.753200e-18 | 5.400721e-16 | OK |  |
| `RESET_B capacitance` | - | 2.358420e-15 | 2.362667e-15 | - | -4.246667e-18 | 9.088000e-17 | OK | 108; best 20 ps rise CLK=0 D=1 RESET_B=0 IQ1=0 IQ2=0 IQ3=0 = 2.305523e-15; worst 20 ps fall CLK=0 D=0 RESET_B=1 IQ1=0 IQ2=0 IQ3=0 = 2.362667e-15 |
| `RESET_B capacitance rise` | - | 2.357980e-15 | 2.356583e-15 | - | 1.396667e-18 | 9.069750e-17 | OK | 12; best 20 ps rise CLK=0 D=1 RESET_B=0 IQ1=0 IQ2=0 IQ3=0 = 2.305523e-15; worst 20 ps rise CLK=0 D=0 RESET_B=0 IQ1=0 IQ2=0 IQ3=0 = 2.356583e-15 |
| `RESET_B capacitance fall` | - | 2.358420e-15 | 2.362667e-15 | - | -4.246667e-18 | 9.088000e-17 | OK | 96; best 20 ps fall CLK=0 D=1 RESET_B=1 IQ1=1 IQ2=1 IQ3=1 = 2.315879e-15; worst 20 ps fall CLK=0 D=0 RESET_B=1 IQ1=0 IQ2=0 IQ3=0 = 2.362667e-15 |
| `RESET_B max_transition` | - | 4.000000e-10 | 4.000000e-10 | - | 5.169879e-26 | 2.200000e-11 | OK |  |
| `RESET_B<-CLK recovery_rising constraint rise @ (3e-10, 3e-10)` | 1,1 | 3.914060e-10 | 3.900132e-10 | inf | 1.392822e-12 | 2.450066e-11 | OK |  |
| `RESET_B<-CLK removal_rising constraint rise @ (3e-10, 3e-10)` | 1,1 | -3.898440e-10 | -3.891488e-10 | - | -6.951906e-13 | 2.445744e-11 | OK |  |
| `RESET_B min_pulse_width fall @ (5e-11)` | 0 | 2.283690e-10 | 2.346284e-10 | - | -6.259421e-12 | 1.673142e-11 | OK | 2; best CLK=1 = 1.805698e-10; worst CLK=0 = 2.346284e-10 |
| `RESET_B internal_power rise when !CLK&!IQ1&!IQ2&!IQ3 @ (4e-10)` | 2 | 3.765520e-14 | 3.765590e-14 | - | -7.040000e-19 | 1.706236e-15 | OK |  |
| `RESET_B internal_power fall when !CLK&!IQ1&!IQ2&!IQ3 @ (4e-10)` | 2 | 6.612830e-14 | 6.612540e-14 | - | 2.900000e-18 | 2.845016e-15 | OK |  |
| `RESET_B internal_power rise when CLK&!IQ1&!IQ2&!IQ3 @ (4e-10)` | 2 | 1.961550e-16 | 2.978125e-16 | - | -1.016575e-16 | 2.119125e-16 | OK |  |
| `RESET_B internal_power fall when CLK&!IQ1&!IQ2&!IQ3 @ (4e-10)` | 2 | 1.885010e-14 | 1.884901e-14 | - | 1.094000e-18 | 9.539602e-16 | OK |  |
| `Q max_capacitance` | - | 1.000000e-13 | 1.000000e-13 | - | 0.000000e+00 | 5.100000e-15 | OK |  |
| `Q<-CLK rising_edge delay rise @ (4e-10, 1e-13)` | 2,3 | 4.528330e-10 | 4.519333e-10 | - | 8.996667e-13 | 1.555800e-11 | OK |  |
| `Q<-CLK rising_edge transition rise @ (4e-10, 1e-13)` | 2,3 | 2.034000e-10 | 2.033000e-10 | - | 1.000000e-13 | 7.099000e-12 | OK |  |
| `Q<-CLK rising_edge delay fall @ (4e-10, 1e-13)` | 2,3 | 4.195330e-10 | 4.192000e-10 | - | 3.330000e-13 | 1.457600e-11 | OK |  |
| `Q<-CLK rising_edge transition fall @ (4e-10, 1e-13)` | 2,3 | 1.743000e-10 | 1.741000e-10 | - | 2.000000e-13 | 6.223000e-12 | OK |  |
| `Q<-RESET_B clear delay fall @ (2e-11, 1e-15)` | 0,0 | 3.291500e-10 | 3.292000e-10 | - | -5.000000e-14 | 1.187600e-11 | OK | 2; best CLK=1 = 2.867000e-10; worst CLK=0 = 3.292000e-10 |
| `Q<-RESET_B clear transition fall @ (2e-11, 1e-15)` | 0,0 | 2.622000e-11 | 2.630000e-11 | - | -8.000000e-14 | 1.789000e-12 | OK | 2; best CLK=1 = 2.600000e-11; worst CLK=0 = 2.630000e-11 |
| `Q<-CLK internal_power rise @ (4e-10, 1e-13)` | 2,3 | 4.471760e-14 | 4.478100e-14 | - | -6.340000e-17 | 1.991240e-15 | OK |  |
| `Q<-CLK internal_power fall @ (4e-10, 1e-13)` | 2,3 | 4.310330e-14 | 4.288086e-14 | - | 2.224400e-16 | 1.915234e-15 | OK |  |
| `Q<-RESET_B internal_power fall @ (2e-11, 1e-15)` | 0,0 | 2.707600e-13 | 2.707954e-13 | - | -3.536000e-17 | 1.103181e-14 | OK | 2; best CLK=1 = 2.143865e-13; worst CLK=0 = 2.707954e-13 |
