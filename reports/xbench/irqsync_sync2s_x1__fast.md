# Independent bench, fixed list: irqsync_sync2s_x1 at fast

Liberty: `cells/irqsync_sync2s_x1/irqsync_sync2s_x1__fast_1p32V_m40C.lib`
sha256: `82e966b5758ec00b3bc3d14624f3bbaef0507a162c34e1c8191ef289ac37d9eb`
Run: `python -m irqsync.verify.xbench --cells irqsync_sync2r_x1 irqsync_sync2r_x2 irqsync_sync2s_x1 irqsync_sync2s_x2 irqsync_sync3r_x1 irqsync_sync3r_x1_dh irqsync_sync3r_x2 irqsync_sync3s_x1 irqsync_sync3s_x2 irqsync_togglesync --corners fast --jobs 2 --report reports/xbench --run-dir /tmp/xbfull/rC` at commit 35715bdcda152b079d4a7be87b112826adec623d, 2026-12-17
Points: 60, 60 OK, 0 FAIL

Values in SI units (s, F, J, W); slope: d(clock-to-Q excess)/d(time) at a search's answer; conditions: how many, the best and the worst (worst-over-conditions entries).

| entry | at | Liberty | simulated | slope | error | limit | verdict | conditions |
|---|---|---|---|---|---|---|---|---|
| `(cell) leakage_power when !CLK&!D&!Q&SET_B` | - | 1.313020e-09 | 1.313011e-09 | - | 8.872000e-15 | 2.726022e-11 | OK |  |
| `(cell) leakage_power when !CLK&!D&Q&!SET_B` | - | 1.266930e-09 | 1.266920e-09 | - | 1.050000e-14 | 2.633839e-11 | OK |  |
| `(cell) leakage_power when !CLK&!D&Q&SET_B` | - | 1.277240e-09 | 1.277236e-09 | - | 4.040000e-15 | 2.654472e-11 | OK |  |
| `(cell) leakage_power when !CLK&D&!Q&SET_B` | - | 1.200970e-09 | 1.200989e-09 | - | -1.906400e-14 | 2.501978e-11 | OK |  |
| `(cell) leakage_power when !CLK&D&Q&!SET_B` | - | 1.187530e-09 | 1.187542e-09 | - | -1.196000e-14 | 2.475084e-11 | OK |  |
| `(cell) leakage_power when !CLK&D&Q&SET_B` | - | 1.165180e-09 | 1.165180e-09 | - | -4.340000e-16 | 2.430361e-11 | OK |  |
| `(cell) leakage_power when CLK&!D&!Q&SET_B` | - | 1.030790e-09 | 1.030774e-09 | - | 1.632200e-14 | 2.161547e-11 | OK |  |
| `(cell) leakage_power when CLK&!D&Q&!SET_B` | - | 1.205540e-09 | 1.205526e-09 | - | 1.409600e-14 | 2.511052e-11 | OK |  |
| `(cell) leakage_power when CLK&!D&Q&SET_B` | - | 9.900770e-10 | 9.900862e-10 | - | -9.196000e-15 | 2.080172e-11 | OK |  |
| `(cell) leakage_power when CLK&D&!Q&SET_B` | - | 9.908300e-10 | 9.908267e-10 | - | 3.350000e-15 | 2.081653e-11 | OK |  |
| `(cell) leakage_power when CLK&D&Q&!SET_B` | - | 1.126150e-09 | 1.126154e-09 | - | -3.776000e-15 | 2.352308e-11 | OK |  |
| `(cell) leakage_power when CLK&D&Q&SET_B` | - | 9.501160e-10 | 9.501072e-10 | - | 8.776000e-15 | 2.000214e-11 | OK |  |
| `(cell) cell_leakage_power` | - | 1.142030e-09 | 1.142029e-09 | - | 7.105000e-16 | 2.384059e-11 | OK |  |
| `CLK capacitance` | - | 3.070560e-15 | 3.077977e-15 | - | -7.417273e-18 | 1.123393e-16 | OK | 60; best 20 ps rise CLK=0 D=1 SET_B=0 IQ1=1 IQ2=1 = 2.441568e-15; worst 20 ps fall CLK=1 D=1 SET_B=1 IQ1=0 IQ2=1 = 3.077977e-15 |
| `CLK capacitance rise` | - | 3.059300e-15 | 3.060477e-15 | - | -1.177273e-18 | 1.118143e-16 | OK | 30; best 20 ps rise CLK=0 D=1 SET_B=0 IQ1=1 IQ2=1 = 2.441568e-15; worst 400 ps rise CLK=0 D=0 SET_B=1 IQ1=1 IQ2=1 = 3.060477e-15 |
| `CLK capacitance fall` | - | 3.070560e-15 | 3.077977e-15 | - | -7.417273e-18 | 1.123393e-16 | OK | 30; best 100 ps fall CLK=1 D=0 SET_B=0 IQ1=1 IQ2=1 = 2.496909e-15; worst 20 ps fall CLK=1 D=1 SET_B=1 IQ1=0 IQ2=1 = 3.077977e-15 |
| `CLK max_transition` | - | 4.000000e-10 | 4.000000e-10 | - | 5.169879e-26 | 2.200000e-11 | OK |  |
| `CLK minimum_period` | - | 3.945310e-10 | 4.001218e-10 | - | -5.590819e-12 | 1.700365e-11 | OK |  |
| `CLK min_pulse_width rise @ (5e-11)` | 0 | 1.013180e-10 | 1.016419e-10 | - | -3.238802e-13 | 1.008209e-11 | OK | 2; best new 1 = 9.736989e-11; worst new 0 = 1.016419e-10 |
| `CLK min_pulse_width fall @ (5e-11)` | 0 | 2.009280e-10 | 1.998328e-10 | - | 1.095200e-12 | 1.499164e-11 | OK | 2; best new 1 = 1.965472e-10; worst new 0 = 1.998328e-10 |
| `CLK internal_power rise when !SET_B\|(!((IQ1)^(IQ2))) @ (4e-10)` | 2 | 1.919490e-14 | 1.919367e-14 | - | 1.228800e-18 | 9.677468e-16 | OK |  |
| `CLK internal_power fall when !SET_B\|(!((IQ1)^(IQ2))) @ (4e-10)` | 2 | 2.610320e-14 | 2.601122e-14 | - | 9.197520e-17 | 1.240449e-15 | OK |  |
| `CLK internal_power fall when !(!SET_B\|(!((IQ1)^(IQ2)))) @ (4e-10)` | 2 | 7.886340e-14 | 7.886452e-14 | - | -1.122000e-18 | 3.354581e-15 | OK |  |
| `D capacitance` | - | 5.208950e-14 | 5.209455e-14 | - | -5.045455e-18 | 1.582836e-15 | OK | 60; best 20 ps rise CLK=1 D=0 SET_B=1 IQ1=0 IQ2=1 = 4.344091e-15; worst 400 ps rise CLK=0 D=0 SET_B=1 IQ1=1 IQ2=0 = 5.209455e-14 |
| `D capacitance rise` | - | 5.208950e-14 | 5.209455e-14 | - | -5.045455e-18 | 1.582836e-15 | OK | 30; best 20 ps rise CLK=1 D=0 SET_B=1 IQ1=0 IQ2=1 = 4.344091e-15; worst 400 ps rise CLK=0 D=0 SET_B=1 IQ1=1 IQ2=0 = 5.209455e-14 |
| `D capacitance fall` | - | 4.268330e-14 | 4.268114e-14 | - | 2.163636e-18 | 1.300434e-15 | OK | 30; best 20 ps fall CLK=1 D=1 SET_B=1 IQ1=1 IQ2=0 = 4.374591e-15; worst 400 ps fall CLK=0 D=1 SET_B=1 IQ1=0 IQ2=0 = 4.268114e-14 |
| `D max_transition` | - | 1.925070e-10 | 1.821714e-10 | - | 1.033563e-11 | 1.110857e-11 | OK |  |
| `D<-CLK setup_rising constraint rise @ (3e-10, 3e-10)` | 1,1 | 6.406250e-11 | 6.318115e-11 | inf | 8.813477e-13 | 8.159058e-12 | OK |  |
| `D<-CLK setup_rising constraint fall @ (3e-10, 3e-10)` | 1,1 | 8.906250e-11 | 8.906250e-11 | inf | 1.292470e-26 | 9.453125e-12 | OK |  |
| `D<-CLK hold_rising constraint rise @ (3e-10, 3e-10)` | 1,1 | -5.625000e-11 | -5.538086e-11 | inf | -8.691406e-13 | 7.769043e-12 | OK |  |
| `D<-CLK hold_rising constraint fall @ (3e-10, 3e-10)` | 1,1 | -8.437500e-11 | -8.437500e-11 | inf | 0.000000e+00 | 9.218750e-12 | OK |  |
| `D internal_power rise when !CLK&SET_B @ (4e-10)` | 2 | 1.755180e-14 | 1.754927e-14 | - | 2.532000e-18 | 9.019707e-16 | OK |  |
| `D internal_power fall when !CLK&SET_B @ (4e-10)` | 2 | 9.492930e-14 | 9.492698e-14 | - | 2.325000e-18 | 3.997079e-15 | OK |  |
| `D internal_power rise when !CLK&!SET_B @ (4e-10)` | 2 | 4.079840e-16 | 4.046724e-16 | - | 3.311600e-18 | 2.161869e-16 | OK |  |
| `D internal_power fall when !CLK&!SET_B @ (4e-10)` | 2 | 8.506590e-15 | 8.509538e-15 | - | -2.948400e-18 | 5.403815e-16 | OK |  |
| `D internal_power rise when CLK&SET_B @ (4e-10)` | 2 | 4.108510e-16 | 4.099574e-16 | - | 8.936500e-19 | 2.163983e-16 | OK |  |
| `D internal_power fall when CLK&SET_B @ (4e-10)` | 2 | 8.510460e-15 | 8.508680e-15 | - | 1.779600e-18 | 5.403472e-16 | OK |  |
| `D internal_power rise when CLK&!SET_B @ (4e-10)` | 2 | 4.077400e-16 | 4.167702e-16 | - | -9.030200e-18 | 2.166708e-16 | OK |  |
| `D internal_power fall when CLK&!SET_B @ (4e-10)` | 2 | 8.506420e-15 | 8.514106e-15 | - | -7.685600e-18 | 5.405642e-16 | OK |  |
| `SET_B capacitance` | - | 2.407300e-15 | 2.395697e-15 | - | 1.160303e-17 | 9.187091e-17 | OK | 60; best 20 ps rise CLK=0 D=1 SET_B=0 IQ1=1 IQ2=1 = 2.342735e-15; worst 400 ps fall CLK=0 D=0 SET_B=1 IQ1=0 IQ2=0 = 2.395697e-15 |
| `SET_B capacitance rise` | - | 2.395340e-15 | 2.394871e-15 | - | 4.687879e-19 | 9.184614e-17 | OK | 12; best 20 ps rise CLK=0 D=1 SET_B=0 IQ1=1 IQ2=1 = 2.342735e-15; worst 400 ps rise CLK=0 D=1 SET_B=0 IQ1=1 IQ2=1 = 2.394871e-15 |
| `SET_B capacitance fall` | - | 2.407300e-15 | 2.395697e-15 | - | 1.160303e-17 | 9.187091e-17 | OK | 48; best 20 ps fall CLK=1 D=0 SET_B=1 IQ1=0 IQ2=0 = 2.342795e-15; worst 400 ps fall CLK=0 D=0 SET_B=1 IQ1=0 IQ2=0 = 2.395697e-15 |
| `SET_B max_transition` | - | 4.000000e-10 | 4.000000e-10 | - | 5.169879e-26 | 2.200000e-11 | OK |  |
| `SET_B<-CLK recovery_rising constraint rise @ (3e-10, 3e-10)` | 1,1 | 3.313480e-10 | 3.300490e-10 | inf | 1.298981e-12 | 2.150245e-11 | OK |  |
| `SET_B<-CLK removal_rising constraint rise @ (3e-10, 3e-10)` | 1,1 | -3.300780e-10 | -3.294295e-10 | - | -6.484984e-13 | 2.147148e-11 | OK |  |
| `SET_B min_pulse_width fall @ (5e-11)` | 0 | 2.131020e-10 | 2.125449e-10 | - | 5.571109e-13 | 1.562724e-11 | OK | 2; best CLK=1 = 1.618478e-10; worst CLK=0 = 2.125449e-10 |
| `SET_B internal_power rise when !CLK&IQ1&IQ2 @ (4e-10)` | 2 | 3.993530e-14 | 3.993601e-14 | - | -7.060000e-19 | 1.797440e-15 | OK |  |
| `SET_B internal_power fall when !CLK&IQ1&IQ2 @ (4e-10)` | 2 | 5.931470e-14 | 5.931532e-14 | - | -6.220000e-19 | 2.572613e-15 | OK |  |
| `SET_B internal_power rise when CLK&IQ1&IQ2 @ (4e-10)` | 2 | 3.322630e-16 | 4.345796e-16 | - | -1.023166e-16 | 2.173832e-16 | OK |  |
| `SET_B internal_power fall when CLK&IQ1&IQ2 @ (4e-10)` | 2 | 1.402760e-14 | 1.402724e-14 | - | 3.560000e-19 | 7.610898e-16 | OK |  |
| `Q max_capacitance` | - | 1.000000e-13 | 1.000000e-13 | - | 0.000000e+00 | 5.100000e-15 | OK |  |
| `Q<-CLK rising_edge delay rise @ (4e-10, 1e-13)` | 2,3 | 5.330000e-10 | 5.321333e-10 | - | 8.666667e-13 | 1.796400e-11 | OK |  |
| `Q<-CLK rising_edge transition rise @ (4e-10, 1e-13)` | 2,3 | 3.909000e-10 | 3.908000e-10 | - | 1.000000e-13 | 1.272400e-11 | OK |  |
| `Q<-CLK rising_edge delay fall @ (4e-10, 1e-13)` | 2,3 | 4.835000e-10 | 4.830900e-10 | - | 4.100000e-13 | 1.649270e-11 | OK |  |
| `Q<-CLK rising_edge transition fall @ (4e-10, 1e-13)` | 2,3 | 3.221000e-10 | 3.220100e-10 | - | 9.000000e-14 | 1.066030e-11 | OK |  |
| `Q<-SET_B preset delay rise @ (2e-11, 1e-15)` | 0,0 | 2.648800e-10 | 2.648000e-10 | - | 8.000000e-14 | 9.944000e-12 | OK | 2; best CLK=1 = 2.140100e-10; worst CLK=0 = 2.648000e-10 |
| `Q<-SET_B preset transition rise @ (2e-11, 1e-15)` | 0,0 | 2.757000e-11 | 2.770000e-11 | - | -1.300000e-13 | 1.831000e-12 | OK | 2; best CLK=0 = 2.710000e-11; worst CLK=1 = 2.770000e-11 |
| `Q<-CLK internal_power rise @ (4e-10, 1e-13)` | 2,3 | 3.399920e-14 | 3.392268e-14 | - | 7.652000e-17 | 1.556907e-15 | OK |  |
| `Q<-CLK internal_power fall @ (4e-10, 1e-13)` | 2,3 | 3.244320e-14 | 3.231400e-14 | - | 1.292040e-16 | 1.492560e-15 | OK |  |
| `Q<-SET_B internal_power rise @ (2e-11, 1e-15)` | 0,0 | 1.868100e-13 | 1.868460e-13 | - | -3.600000e-17 | 7.673840e-15 | OK | 2; best CLK=1 = 1.326415e-13; worst CLK=0 = 1.868460e-13 |
