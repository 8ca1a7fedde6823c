# Independent bench, fixed list: irqsync_sync2r_x2 at slow

Liberty: `cells/irqsync_sync2r_x2/irqsync_sync2r_x2__slow_1p08V_125C.lib`
sha256: `404b9ab096a4347e68efcc702052e18dbb1af8511f1241bb34b961a0512d15ed`
Run: `python -m irqsync.verify.xbench --cells irqsync_sync2r_x1 irqsync_sync2r_x2 irqsync_sync2s_x1 irqsync_sync2s_x2 irqsync_sync3r_x1 irqsync_sync3r_x1_dh irqsync_sync3r_x2 irqsync_sync3s_x1 irqsync_sync3s_x2 irqsync_togglesync --corners slow --jobs 4 --report reports/xbench --run-dir /tmp/xbfull/rA` at commit 30a6bd2f3cc2a68dc6e4262cf0e4b17c822c5838, 2026-12-17
Points: 60, 58 OK, 2 FAIL

Values in SI units (s, F, J, W); slope: d(clock-to-Q excess)/d(time) at a search's answer; conditions: how many, the best and the worst (worst-over-conditions entries).

| entry | at | Liberty | simulated | slope | error | limit | verdict | conditions |
|---|---|---|---|---|---|---|---|---|
| `(cell) leakage_power when !CLK&!D&!Q&!RESET_B` | - | 3.239550e-09 | 3.239636e-09 | - | -8.604000e-14 | 6.579272e-11 | OK |  |
| `(cell) leakage_power when !CLK&!D&!Q&RESET_B` | - | 4.039160e-09 | 4.039175e-09 | - | -1.516000e-14 | 8.178350e-11 | OK |  |
| `(cell) leakage_power when !CLK&!D&Q&RESET_B` | - | 3.728130e-09 | 3.728152e-09 | - | -2.190000e-14 | 7.556304e-11 | OK |  |
| `(cell) leakage_power when !CLK&D&!Q&!RESET_B` | - | 3.784460e-09 | 3.784484e-09 | - | -2.416000e-14 | 7.668968e-11 | OK |  |
| `(cell) leakage_power when !CLK&D&!Q&RESET_B` | - | 4.326600e-09 | 4.326619e-09 | - | -1.932000e-14 | 8.753239e-11 | OK |  |
| `(cell) leakage_power when !CLK&D&Q&RESET_B` | - | 4.015560e-09 | 4.015599e-09 | - | -3.930000e-14 | 8.131199e-11 | OK |  |
| `(cell) leakage_power when CLK&!D&!Q&!RESET_B` | - | 3.081400e-09 | 3.081446e-09 | - | -4.628000e-14 | 6.262893e-11 | OK |  |
| `(cell) leakage_power when CLK&!D&!Q&RESET_B` | - | 4.266480e-09 | 4.266541e-09 | - | -6.054000e-14 | 8.633081e-11 | OK |  |
| `(cell) leakage_power when CLK&!D&Q&RESET_B` | - | 4.086170e-09 | 4.086179e-09 | - | -9.460000e-15 | 8.272359e-11 | OK |  |
| `(cell) leakage_power when CLK&D&!Q&!RESET_B` | - | 3.626320e-09 | 3.626318e-09 | - | 1.840000e-15 | 7.352636e-11 | OK |  |
| `(cell) leakage_power when CLK&D&!Q&RESET_B` | - | 4.349140e-09 | 4.349196e-09 | - | -5.564000e-14 | 8.798391e-11 | OK |  |
| `(cell) leakage_power when CLK&D&Q&RESET_B` | - | 4.168830e-09 | 4.168854e-09 | - | -2.400000e-14 | 8.437708e-11 | OK |  |
| `(cell) cell_leakage_power` | - | 3.892650e-09 | 3.892683e-09 | - | -3.333000e-14 | 7.885367e-11 | OK |  |
| `CLK capacitance` | - | 2.772270e-15 | 2.783861e-15 | - | -1.159111e-17 | 1.035158e-16 | OK | 60; best 20 ps rise CLK=0 D=0 RESET_B=0 IQ1=0 IQ2=0 = 2.172250e-15; worst 400 ps fall CLK=1 D=0 RESET_B=1 IQ1=1 IQ2=1 = 2.783861e-15 |
| `CLK capacitance rise` | - | 2.772270e-15 | 2.776343e-15 | - | -4.072593e-18 | 1.032903e-16 | OK | 30; best 20 ps rise CLK=0 D=0 RESET_B=0 IQ1=0 IQ2=0 = 2.172250e-15; worst 400 ps rise CLK=0 D=0 RESET_B=1 IQ1=1 IQ2=0 = 2.776343e-15 |
| `CLK capacitance fall` | - | 2.769790e-15 | 2.783861e-15 | - | -1.407111e-17 | 1.035158e-16 | OK | 30; best 20 ps fall CLK=1 D=1 RESET_B=0 IQ1=0 IQ2=0 = 2.217722e-15; worst 400 ps fall CLK=1 D=0 RESET_B=1 IQ1=1 IQ2=1 = 2.783861e-15 |
| `CLK max_transition` | - | 4.000000e-10 | 4.000000e-10 | - | 5.169879e-26 | 2.200000e-11 | OK |  |
| `CLK minimum_period` | - | 9.348960e-10 | 9.455456e-10 | - | -1.064962e-11 | 3.336637e-11 | OK |  |
| `CLK min_pulse_width rise @ (5e-11)` | 0 | 2.036950e-10 | 2.223869e-10 | - | -1.869190e-11 | 1.622792e-11 | FAIL | 2; best new 1 = 1.883017e-10; worst new 0 = 2.223869e-10 |
| `CLK min_pulse_width fall @ (5e-11)` | 0 | 4.720870e-10 | 4.690492e-10 | - | 3.037772e-12 | 2.845246e-11 | OK | 2; best new 1 = 4.660115e-10; worst new 0 = 4.690492e-10 |
| `CLK internal_power rise when !RESET_B\|(!((IQ1)^(IQ2))) @ (4e-10)` | 2 | 1.173700e-14 | 1.173604e-14 | - | 9.586000e-19 | 6.694417e-16 | OK |  |
| `CLK internal_power fall when !RESET_B\|(!((IQ1)^(IQ2))) @ (4e-10)` | 2 | 1.520810e-14 | 1.515188e-14 | - | 5.622020e-17 | 8.060752e-16 | OK |  |
| `CLK internal_power fall when !(!RESET_B\|(!((IQ1)^(IQ2)))) @ (4e-10)` | 2 | 4.537540e-14 | 4.538155e-14 | - | -6.146000e-18 | 2.015262e-15 | OK |  |
| `D capacitance` | - | 3.269050e-14 | 3.269537e-14 | - | -4.870370e-18 | 1.000861e-15 | OK | 60; best 20 ps rise CLK=1 D=0 RESET_B=1 IQ1=1 IQ2=1 = 4.228741e-15; worst 400 ps rise CLK=0 D=0 RESET_B=1 IQ1=0 IQ2=0 = 3.269537e-14 |
| `D capacitance rise` | - | 3.269050e-14 | 3.269537e-14 | - | -4.870370e-18 | 1.000861e-15 | OK | 30; best 20 ps rise CLK=1 D=0 RESET_B=1 IQ1=1 IQ2=1 = 4.228741e-15; worst 400 ps rise CLK=0 D=0 RESET_B=1 IQ1=0 IQ2=0 = 3.269537e-14 |
| `D capacitance fall` | - | 2.827680e-14 | 2.827639e-14 | - | 4.111111e-19 | 8.682917e-16 | OK | 30; best 20 ps fall CLK=1 D=1 RESET_B=1 IQ1=0 IQ2=1 = 4.242898e-15; worst 400 ps fall CLK=0 D=1 RESET_B=1 IQ1=0 IQ2=1 = 2.827639e-14 |
| `D max_transition` | - | 3.490920e-10 | 3.462022e-10 | - | 2.889793e-12 | 1.931011e-11 | OK |  |
| `D<-CLK setup_rising constraint rise @ (3e-10, 3e-10)` | 1,1 | 1.250000e-11 | 1.089844e-11 | inf | 1.601563e-12 | 5.544922e-12 | OK |  |
| `D<-CLK setup_rising constraint fall @ (3e-10, 3e-10)` | 1,1 | 7.500000e-11 | 7.410156e-11 | inf | 8.984375e-13 | 8.705078e-12 | OK |  |
| `D<-CLK hold_rising constraint rise @ (3e-10, 3e-10)` | 1,1 | 9.375000e-12 | 1.017090e-11 | inf | -7.958984e-13 | 5.508545e-12 | OK |  |
| `D<-CLK hold_rising constraint fall @ (3e-10, 3e-10)` | 1,1 | -6.250000e-11 | -6.162109e-11 | inf | -8.789063e-13 | 8.081055e-12 | OK |  |
| `D internal_power rise when !CLK&RESET_B @ (4e-10)` | 2 | 3.029490e-15 | 3.028598e-15 | - | 8.919000e-19 | 3.211439e-16 | OK |  |
| `D internal_power fall when !CLK&RESET_B @ (4e-10)` | 2 | 3.536150e-14 | 3.536009e-14 | - | 1.409000e-18 | 1.614404e-15 | OK |  |
| `D internal_power rise when !CLK&!RESET_B @ (4e-10)` | 2 | -1.015930e-15 | -1.018138e-15 | - | 2.207600e-18 | 2.407255e-16 | OK |  |
| `D internal_power fall when !CLK&!RESET_B @ (4e-10)` | 2 | 4.063980e-15 | 4.066049e-15 | - | -2.068800e-18 | 3.626420e-16 | OK |  |
| `D internal_power rise when CLK&RESET_B @ (4e-10)` | 2 | -1.008130e-15 | -1.009358e-15 | - | 1.228010e-18 | 2.403743e-16 | OK |  |
| `D internal_power fall when CLK&RESET_B @ (4e-10)` | 2 | 4.070160e-15 | 4.069175e-15 | - | 9.846000e-19 | 3.627670e-16 | OK |  |
| `D internal_power rise when CLK&!RESET_B @ (4e-10)` | 2 | -1.016110e-15 | -1.007010e-15 | - | -9.099640e-18 | 2.402804e-16 | OK |  |
| `D internal_power fall when CLK&!RESET_B @ (4e-10)` | 2 | 4.063780e-15 | 4.070563e-15 | - | -6.783200e-18 | 3.628225e-16 | OK |  |
| `RESET_B capacitance` | - | 2.187600e-15 | 2.187565e-15 | - | 3.518519e-20 | 8.562694e-17 | OK | 60; best 20 ps rise CLK=0 D=1 RESET_B=0 IQ1=0 IQ2=0 = 2.131222e-15; worst 20 ps fall CLK=1 D=1 RESET_B=1 IQ1=0 IQ2=0 = 2.187565e-15 |
| `RESET_B capacitance rise` | - | 2.187600e-15 | 2.185417e-15 | - | 2.183333e-18 | 8.556250e-17 | OK | 12; best 20 ps rise CLK=0 D=1 RESET_B=0 IQ1=0 IQ2=0 = 2.131222e-15; worst 400 ps rise CLK=1 D=0 RESET_B=0 IQ1=0 IQ2=0 = 2.185417e-15 |
| `RESET_B capacitance fall` | - | 2.187570e-15 | 2.187565e-15 | - | 5.185185e-21 | 8.562694e-17 | OK | 48; best 20 ps fall CLK=0 D=1 RESET_B=1 IQ1=1 IQ2=0 = 2.133435e-15; worst 20 ps fall CLK=1 D=1 RESET_B=1 IQ1=0 IQ2=0 = 2.187565e-15 |
| `RESET_B max_transition` | - | 4.000000e-10 | 4.000000e-10 | - | 5.169879e-26 | 2.200000e-11 | OK |  |
| `RESET_B<-CLK recovery_rising constraint rise @ (3e-10, 3e-10)` | 1,1 | 6.228520e-10 | 6.219748e-10 | inf | 8.772281e-13 | 3.609874e-11 | OK |  |
| `RESET_B<-CLK removal_rising constraint rise @ (3e-10, 3e-10)` | 1,1 | -6.206050e-10 | -6.206050e-10 | - | 0.000000e+00 | 3.603025e-11 | OK |  |
| `RESET_B min_pulse_width fall @ (5e-11)` | 0 | 5.140790e-10 | 5.536915e-10 | - | -3.961246e-11 | 3.268457e-11 | FAIL | 2; best CLK=1 = 4.205936e-10; worst CLK=0 = 5.536915e-10 |
| `RESET_B internal_power rise when !CLK&!IQ1&!IQ2 @ (4e-10)` | 2 | 1.739420e-14 | 1.739464e-14 | - | -4.420000e-19 | 8.957857e-16 | OK |  |
| `RESET_B internal_power fall when !CLK&!IQ1&!IQ2 @ (4e-10)` | 2 | 3.227390e-14 | 3.227434e-14 | - | -4.420000e-19 | 1.490974e-15 | OK |  |
| `RESET_B internal_power rise when CLK&!IQ1&!IQ2 @ (4e-10)` | 2 | -2.704210e-16 | -1.779789e-16 | - | -9.244213e-17 | 2.071192e-16 | OK |  |
| `RESET_B internal_power fall when CLK&!IQ1&!IQ2 @ (4e-10)` | 2 | 8.503540e-15 | 8.502532e-15 | - | 1.007800e-18 | 5.401013e-16 | OK |  |
| `Q max_capacitance` | - | 8.037580e-14 | 8.102284e-14 | - | -6.470443e-16 | 4.151142e-15 | OK |  |
| `Q<-CLK rising_edge delay rise @ (4e-10, 1e-13)` | 2,3 | 8.773000e-10 | 8.769300e-10 | - | 3.700000e-13 | 2.830790e-11 | OK |  |
| `Q<-CLK rising_edge transition rise @ (4e-10, 1e-13)` | 2,3 | 4.855000e-10 | 4.854000e-10 | - | 1.000000e-13 | 1.556200e-11 | OK |  |
| `Q<-CLK rising_edge delay fall @ (4e-10, 1e-13)` | 2,3 | 8.361000e-10 | 8.360333e-10 | - | 6.666667e-14 | 2.708100e-11 | OK |  |
| `Q<-CLK rising_edge transition fall @ (4e-10, 1e-13)` | 2,3 | 4.212000e-10 | 4.212000e-10 | - | -1.757759e-24 | 1.363600e-11 | OK |  |
| `Q<-RESET_B clear delay fall @ (2e-11, 1e-15)` | 0,0 | 7.378700e-10 | 7.378000e-10 | - | 7.000000e-14 | 2.413400e-11 | OK | 2; best CLK=1 = 6.772100e-10; worst CLK=0 = 7.378000e-10 |
| `Q<-RESET_B clear transition fall @ (2e-11, 1e-15)` | 0,0 | 6.075000e-11 | 6.070000e-11 | - | 5.000000e-14 | 2.821000e-12 | OK | 2; best CLK=1 = 6.041000e-11; worst CLK=0 = 6.070000e-11 |
| `Q<-CLK internal_power rise @ (4e-10, 1e-13)` | 2,3 | 2.296400e-14 | 2.295756e-14 | - | 6.440000e-18 | 1.118302e-15 | OK |  |
| `Q<-CLK internal_power fall @ (4e-10, 1e-13)` | 2,3 | 2.231170e-14 | 2.230481e-14 | - | 6.892000e-18 | 1.092192e-15 | OK |  |
| `Q<-RESET_B internal_power fall @ (2e-11, 1e-15)` | 0,0 | 1.128100e-13 | 1.128071e-13 | - | 2.920000e-18 | 4.712283e-15 | OK | 2; best CLK=1 = 9.545666e-14; worst CLK=0 = 1.128071e-13 |
