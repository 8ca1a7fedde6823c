# Independent bench, fixed list: irqsync_sync2s_x2 at fast

Liberty: `cells/irqsync_sync2s_x2/irqsync_sync2s_x2__fast_1p32V_m40C.lib`
sha256: `999aa9c456dc63835bd8f041251367bba84ef07bb80a408d0935564127d27393`
Run: `python -m irqsync.verify.xbench --cells irqsync_sync2r_x1 irqsync_sync2r_x2 irqsync_sync2s_x1 irqsync_sync2s_x2 irqsync_sync3r_x1 irqsync_sync3r_x1_dh irqsync_sync3r_x2 irqsync_sync3s_x1 irqsync_sync3s_x2 irqsync_togglesync --corners fast --jobs 2 --report reports/xbench --run-dir /tmp/xbfull/rC` at commit 35715bdcda152b079d4a7be87b112826adec623d, 2026-12-17
Points: 60, 60 OK, 0 FAIL

Values in SI units (s, F, J, W); slope: d(clock-to-Q excess)/d(time) at a search's answer; conditions: how many, the best and the worst (worst-over-conditions entries).

| entry | at | Liberty | simulated | slope | error | limit | verdict | conditions |
|---|---|---|---|---|---|---|---|---|
| `(cell) leakage_power when !CLK&!D&!Q&SET_B` | - | 1.408820e-09 | 1.408823e-09 | - | -2.800000e-15 | 2.917646e-11 | OK |  |
| `(cell) leakage_power when !CLK&!D&Q&!SET_B` | - | 1.315220e-09 | 1.315156e-09 | - | 6.426800e-14 | 2.730311e-11 | OK |  |
| `(cell) leakage_power when !CLK&!D&Q&SET_B` | - | 1.325530e-09 | 1.325485e-09 | - | 4.540000e-14 | 2.750969e-11 | OK |  |
| `(cell) leakage_power when !CLK&D&!Q&SET_B` | - | 1.296750e-09 | 1.296742e-09 | - | 7.872000e-15 | 2.693484e-11 | OK |  |
| `(cell) leakage_power when !CLK&D&Q&!SET_B` | - | 1.235830e-09 | 1.235794e-09 | - | 3.596800e-14 | 2.571588e-11 | OK |  |
| `(cell) leakage_power when !CLK&D&Q&SET_B` | - | 1.213470e-09 | 1.213411e-09 | - | 5.940600e-14 | 2.526821e-11 | OK |  |
| `(cell) leakage_power when CLK&!D&!Q&SET_B` | - | 1.126590e-09 | 1.126595e-09 | - | -4.722000e-15 | 2.353189e-11 | OK |  |
| `(cell) leakage_power when CLK&!D&Q&!SET_B` | - | 1.253840e-09 | 1.253769e-09 | - | 7.086800e-14 | 2.607538e-11 | OK |  |
| `(cell) leakage_power when CLK&!D&Q&SET_B` | - | 1.038370e-09 | 1.038323e-09 | - | 4.730800e-14 | 2.176645e-11 | OK |  |
| `(cell) leakage_power when CLK&D&!Q&SET_B` | - | 1.086640e-09 | 1.086658e-09 | - | -1.818800e-14 | 2.273316e-11 | OK |  |
| `(cell) leakage_power when CLK&D&Q&!SET_B` | - | 1.174440e-09 | 1.174351e-09 | - | 8.893200e-14 | 2.448702e-11 | OK |  |
| `(cell) leakage_power when CLK&D&Q&SET_B` | - | 9.984170e-10 | 9.983557e-10 | - | 6.126800e-14 | 2.096711e-11 | OK |  |
| `(cell) cell_leakage_power` | - | 1.206160e-09 | 1.206122e-09 | - | 3.821500e-14 | 2.512244e-11 | OK |  |
| `CLK capacitance` | - | 3.075980e-15 | 3.083402e-15 | - | -7.421515e-18 | 1.125020e-16 | OK | 60; best 20 ps rise CLK=0 D=1 SET_B=0 IQ1=1 IQ2=1 = 2.446841e-15; worst 20 ps fall CLK=1 D=1 SET_B=1 IQ1=0 IQ2=1 = 3.083402e-15 |
| `CLK capacitance rise` | - | 3.064730e-15 | 3.065894e-15 | - | -1.163939e-18 | 1.119768e-16 | OK | 30; best 20 ps rise CLK=0 D=1 SET_B=0 IQ1=1 IQ2=1 = 2.446841e-15; worst 400 ps rise CLK=0 D=0 SET_B=1 IQ1=1 IQ2=1 = 3.065894e-15 |
| `CLK capacitance fall` | - | 3.075980e-15 | 3.083402e-15 | - | -7.421515e-18 | 1.125020e-16 | OK | 30; best 100 ps fall CLK=1 D=0 SET_B=0 IQ1=1 IQ2=1 = 2.502326e-15; worst 20 ps fall CLK=1 D=1 SET_B=1 IQ1=0 IQ2=1 = 3.083402e-15 |
| `CLK max_transition` | - | 4.000000e-10 | 4.000000e-10 | - | 5.169879e-26 | 2.200000e-11 | OK |  |
| `CLK minimum_period` | - | 3.945310e-10 | 4.008207e-10 | - | -6.289671e-12 | 1.702462e-11 | OK |  |
| `CLK min_pulse_width rise @ (5e-11)` | 0 | 1.013180e-10 | 1.071344e-10 | - | -5.816444e-12 | 1.035672e-11 | OK | 2; best new 1 = 1.016419e-10; worst new 0 = 1.071344e-10 |
| `CLK min_pulse_width fall @ (5e-11)` | 0 | 2.009280e-10 | 1.987376e-10 | - | 2.190400e-12 | 1.493688e-11 | OK | 2; best new 1 = 1.970948e-10; worst new 0 = 1.987376e-10 |
| `CLK internal_power rise when !SET_B\|(!((IQ1)^(IQ2))) @ (4e-10)` | 2 | 1.919170e-14 | 1.919050e-14 | - | 1.196800e-18 | 9.676201e-16 | OK |  |
| `CLK internal_power fall when !SET_B\|(!((IQ1)^(IQ2))) @ (4e-10)` | 2 | 2.609480e-14 | 2.600283e-14 | - | 9.196600e-17 | 1.240113e-15 | OK |  |
| `CLK internal_power fall when !(!SET_B\|(!((IQ1)^(IQ2)))) @ (4e-10)` | 2 | 7.883870e-14 | 7.883997e-14 | - | -1.270000e-18 | 3.353599e-15 | OK |  |
| `D capacitance` | - | 5.207330e-14 | 5.207826e-14 | - | -4.957576e-18 | 1.582348e-15 | OK | 60; best 20 ps rise CLK=1 D=0 SET_B=1 IQ1=1 IQ2=1 = 4.330758e-15; worst 400 ps rise CLK=0 D=0 SET_B=1 IQ1=1 IQ2=0 = 5.207826e-14 |
| `D capacitance rise` | - | 5.207330e-14 | 5.207826e-14 | - | -4.957576e-18 | 1.582348e-15 | OK | 30; best 20 ps rise CLK=1 D=0 SET_B=1 IQ1=1 IQ2=1 = 4.330758e-15; worst 400 ps rise CLK=0 D=0 SET_B=1 IQ1=1 IQ2=0 = 5.207826e-14 |
| `D capacitance fall` | - | 4.266740e-14 | 4.266530e-14 | - | 2.096970e-18 | 1.299959e-15 | OK | 30; best 20 ps fall CLK=1 D=1 SET_B=1 IQ1=1 IQ2=0 = 4.363720e-15; worst 400 ps fall CLK=0 D=1 SET_B=1 IQ1=0 IQ2=0 = 4.266530e-14 |
| `D max_transition` | - | 1.923700e-10 | 1.820276e-10 | - | 1.034240e-11 | 1.110138e-11 | OK |  |
| `D<-CLK setup_rising constraint rise @ (3e-10, 3e-10)` | 1,1 | 6.406250e-11 | 6.318115e-11 | inf | 8.813477e-13 | 8.159058e-12 | OK |  |
| `D<-CLK setup_rising constraint fall @ (3e-10, 3e-10)` | 1,1 | 8.906250e-11 | 8.906250e-11 | inf | 1.292470e-26 | 9.453125e-12 | OK |  |
| `D<-CLK hold_rising constraint rise @ (3e-10, 3e-10)` | 1,1 | -5.625000e-11 | -5.538086e-11 | inf | -8.691406e-13 | 7.769043e-12 | OK |  |
| `D<-CLK hold_rising constraint fall @ (3e-10, 3e-10)` | 1,1 | -8.437500e-11 | -8.437500e-11 | inf | 0.000000e+00 | 9.218750e-12 | OK |  |
| `D internal_power rise when !CLK&SET_B @ (4e-10)` | 2 | 1.755720e-14 | 1.755465e-14 | - | 2.553000e-18 | 9.021859e-16 | OK |  |
| `D internal_power fall when !CLK&SET_B @ (4e-10)` | 2 | 9.491160e-14 | 9.490929e-14 | - | 2.313000e-18 | 3.996371e-15 | OK |  |
| `D internal_power rise when !CLK&!SET_B @ (4e-10)` | 2 | 4.122240e-16 | 4.089202e-16 | - | 3.303840e-18 | 2.163568e-16 | OK |  |
| `D internal_power fall when !CLK&!SET_B @ (4e-10)` | 2 | 8.500380e-15 | 8.503321e-15 | - | -2.941200e-18 | 5.401328e-16 | OK |  |
| `D internal_power rise when CLK&SET_B @ (4e-10)` | 2 | 4.151180e-16 | 4.142365e-16 | - | 8.815400e-19 | 2.165695e-16 | OK |  |
| `D internal_power fall when CLK&SET_B @ (4e-10)` | 2 | 8.504290e-15 | 8.502506e-15 | - | 1.783900e-18 | 5.401002e-16 | OK |  |
| `D internal_power rise when CLK&!SET_B @ (4e-10)` | 2 | 4.119800e-16 | 4.210061e-16 | - | -9.026080e-18 | 2.168402e-16 | OK |  |
| `D internal_power fall when CLK&!SET_B @ (4e-10)` | 2 | 8.500210e-15 | 8.507888e-15 | - | -7.678400e-18 | 5.403155e-16 | OK |  |
| `SET_B capacitance` | - | 2.387560e-15 | 2.375856e-15 | - | 1.170394e-17 | 9.127568e-17 | OK | 60; best 20 ps fall CLK=0 D=0 SET_B=1 IQ1=0 IQ2=0 = 2.323348e-15; worst 400 ps fall CLK=0 D=0 SET_B=1 IQ1=0 IQ2=0 = 2.375856e-15 |
| `SET_B capacitance rise` | - | 2.375590e-15 | 2.375121e-15 | - | 4.687879e-19 | 9.125364e-17 | OK | 12; best 20 ps rise CLK=0 D=1 SET_B=0 IQ1=1 IQ2=1 = 2.323591e-15; worst 400 ps rise CLK=0 D=1 SET_B=0 IQ1=1 IQ2=1 = 2.375121e-15 |
| `SET_B capacitance fall` | - | 2.387560e-15 | 2.375856e-15 | - | 1.170394e-17 | 9.127568e-17 | OK | 48; best 20 ps fall CLK=0 D=0 SET_B=1 IQ1=0 IQ2=0 = 2.323348e-15; worst 400 ps fall CLK=0 D=0 SET_B=1 IQ1=0 IQ2=0 = 2.375856e-15 |
| `SET_B max_transition` | - | 4.000000e-10 | 4.000000e-10 | - | 5.169879e-26 | 2.200000e-11 | OK |  |
| `SET_B<-CLK recovery_rising constraint rise @ (3e-10, 3e-10)` | 1,1 | 3.313480e-10 | 3.300490e-10 | inf | 1.298981e-12 | 2.150245e-11 | OK |  |
| `SET_B<-CLK removal_rising constraint rise @ (3e-10, 3e-10)` | 1,1 | -3.300780e-10 | -3.294295e-10 | - | -6.484984e-13 | 2.147148e-11 | OK |  |
| `SET_B min_pulse_width fall @ (5e-11)` | 0 | 2.131020e-10 | 2.203444e-10 | - | -7.242442e-12 | 1.601722e-11 | OK | 2; best CLK=1 = 1.702045e-10; worst CLK=0 = 2.203444e-10 |
| `SET_B internal_power rise when !CLK&IQ1&IQ2 @ (4e-10)` | 2 | 3.991860e-14 | 3.991937e-14 | - | -7.740000e-19 | 1.796775e-15 | OK |  |
| `SET_B internal_power fall when !CLK&IQ1&IQ2 @ (4e-10)` | 2 | 5.929920e-14 | 5.929981e-14 | - | -6.120000e-19 | 2.571992e-15 | OK |  |
| `SET_B internal_power rise when CLK&IQ1&IQ2 @ (4e-10)` | 2 | 3.331240e-16 | 4.354396e-16 | - | -1.023156e-16 | 2.174176e-16 | OK |  |
| `SET_B internal_power fall when CLK&IQ1&IQ2 @ (4e-10)` | 2 | 1.401680e-14 | 1.401642e-14 | - | 3.800000e-19 | 7.606568e-16 | OK |  |
| `Q max_capacitance` | - | 1.000000e-13 | 1.000000e-13 | - | 0.000000e+00 | 5.100000e-15 | OK |  |
| `Q<-CLK rising_edge delay rise @ (4e-10, 1e-13)` | 2,3 | 4.180000e-10 | 4.171333e-10 | - | 8.666667e-13 | 1.451400e-11 | OK |  |
| `Q<-CLK rising_edge transition rise @ (4e-10, 1e-13)` | 2,3 | 2.036000e-10 | 2.033000e-10 | - | 3.000000e-13 | 7.099000e-12 | OK |  |
| `Q<-CLK rising_edge delay fall @ (4e-10, 1e-13)` | 2,3 | 3.985000e-10 | 3.980300e-10 | - | 4.700000e-13 | 1.394090e-11 | OK |  |
| `Q<-CLK rising_edge transition fall @ (4e-10, 1e-13)` | 2,3 | 1.746000e-10 | 1.742900e-10 | - | 3.100000e-13 | 6.228700e-12 | OK |  |
| `Q<-SET_B preset delay rise @ (2e-11, 1e-15)` | 0,0 | 2.768900e-10 | 2.769000e-10 | - | -1.000000e-14 | 1.030700e-11 | OK | 2; best CLK=1 = 2.263100e-10; worst CLK=0 = 2.769000e-10 |
| `Q<-SET_B preset transition rise @ (2e-11, 1e-15)` | 0,0 | 2.646000e-11 | 2.658000e-11 | - | -1.200000e-13 | 1.797400e-12 | OK | 2; best CLK=0 = 2.630000e-11; worst CLK=1 = 2.658000e-11 |
| `Q<-CLK internal_power rise @ (4e-10, 1e-13)` | 2,3 | 3.788000e-14 | 3.771636e-14 | - | 1.636400e-16 | 1.708654e-15 | OK |  |
| `Q<-CLK internal_power fall @ (4e-10, 1e-13)` | 2,3 | 3.622490e-14 | 3.612655e-14 | - | 9.834800e-17 | 1.645062e-15 | OK |  |
| `Q<-SET_B internal_power rise @ (2e-11, 1e-15)` | 0,0 | 1.929810e-13 | 1.930196e-13 | - | -3.864000e-17 | 7.920786e-15 | OK | 2; best CLK=1 = 1.389115e-13; worst CLK=0 = 1.930196e-13 |
