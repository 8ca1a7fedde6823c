# Independent bench, fixed list: irqsync_sync3s_x2 at typ

Liberty: `cells/irqsync_sync3s_x2/irqsync_sync3s_x2__typ_1p20V_25C.lib`
sha256: `6da22161315882036ddf8b5168e44be6e57d4e614d3e0f1bb8797e64b805ace5`
Run: `python -m irqsync.verify.xbench --cells irqsync_sync2r_x1 irqsync_sync2r_x2 irqsync_sync2s_x1 irqsync_sync2s_x2 irqsync_sync3r_x1 irqsync_sync3r_x1_dh irqsync_sync3r_x2 irqsync_sync3s_x1 irqsync_sync3s_x2 irqsync_togglesync --corners typ --jobs 2 --report reports/xbench --run-dir /tmp/xbfull/rB` at commit 35715bdcda152b079d4a7be87b112826adec623d, 2026-12-17
Points: 60, 60 OK, 0 FAIL

Values in SI units (s, F, J, W); slope: d(clock-to-Q excess)/d(time) at a search's answer; conditions: how many, the best and the worst (worst-over-conditions entries).

| entry | at | Liberty | simulated | slope | error | limit | verdict | conditions |
|---|---|---|---|---|---|---|---|---|
| `(cell) leakage_power when !CLK&!D&!Q&SET_B` | - | 1.046510e-09 | 1.046536e-09 | - | -2.566000e-14 | 2.193071e-11 | OK |  |
| `(cell) leakage_power when !CLK&!D&Q&!SET_B` | - | 9.442690e-10 | 9.442858e-10 | - | -1.676000e-14 | 1.988572e-11 | OK |  |
| `(cell) leakage_power when !CLK&!D&Q&SET_B` | - | 9.880710e-10 | 9.881003e-10 | - | -2.931000e-14 | 2.076201e-11 | OK |  |
| `(cell) leakage_power when !CLK&D&!Q&SET_B` | - | 1.021620e-09 | 1.021645e-09 | - | -2.463000e-14 | 2.143289e-11 | OK |  |
| `(cell) leakage_power when !CLK&D&Q&!SET_B` | - | 8.570550e-10 | 8.570594e-10 | - | -4.440000e-15 | 1.814119e-11 | OK |  |
| `(cell) leakage_power when !CLK&D&Q&SET_B` | - | 9.631790e-10 | 9.632082e-10 | - | -2.917000e-14 | 2.026416e-11 | OK |  |
| `(cell) leakage_power when CLK&!D&!Q&SET_B` | - | 1.011710e-09 | 1.011721e-09 | - | -1.084000e-14 | 2.123442e-11 | OK |  |
| `(cell) leakage_power when CLK&!D&Q&!SET_B` | - | 9.018360e-10 | 9.018493e-10 | - | -1.332000e-14 | 1.903699e-11 | OK |  |
| `(cell) leakage_power when CLK&!D&Q&SET_B` | - | 9.416520e-10 | 9.416574e-10 | - | -5.430000e-15 | 1.983315e-11 | OK |  |
| `(cell) leakage_power when CLK&D&!Q&SET_B` | - | 9.998900e-10 | 9.999031e-10 | - | -1.312000e-14 | 2.099806e-11 | OK |  |
| `(cell) leakage_power when CLK&D&Q&!SET_B` | - | 8.146190e-10 | 8.146315e-10 | - | -1.252000e-14 | 1.729263e-11 | OK |  |
| `(cell) leakage_power when CLK&D&Q&SET_B` | - | 9.298280e-10 | 9.298514e-10 | - | -2.341000e-14 | 1.959703e-11 | OK |  |
| `(cell) cell_leakage_power` | - | 9.516870e-10 | 9.517040e-10 | - | -1.696750e-14 | 2.003408e-11 | OK |  |
| `CLK capacitance` | - | 2.943060e-15 | 2.948292e-15 | - | -5.231667e-18 | 1.084488e-16 | OK | 108; best 20 ps rise CLK=0 D=1 SET_B=0 IQ1=1 IQ2=1 IQ3=1 = 2.321892e-15; worst 400 ps fall CLK=1 D=0 SET_B=1 IQ1=0 IQ2=0 IQ3=1 = 2.948292e-15 |
| `CLK capacitance rise` | - | 2.933160e-15 | 2.940475e-15 | - | -7.315000e-18 | 1.082142e-16 | OK | 54; best 20 ps rise CLK=0 D=1 SET_B=0 IQ1=1 IQ2=1 IQ3=1 = 2.321892e-15; worst 20 ps rise CLK=0 D=1 SET_B=1 IQ1=0 IQ2=0 IQ3=0 = 2.940475e-15 |
| `CLK capacitance fall` | - | 2.943060e-15 | 2.948292e-15 | - | -5.231667e-18 | 1.084488e-16 | OK | 54; best 20 ps fall CLK=1 D=0 SET_B=0 IQ1=1 IQ2=1 IQ3=1 = 2.335367e-15; worst 400 ps fall CLK=1 D=0 SET_B=1 IQ1=0 IQ2=0 IQ3=1 = 2.948292e-15 |
| `CLK max_transition` | - | 4.000000e-10 | 4.000000e-10 | - | 5.169879e-26 | 2.200000e-11 | OK |  |
| `CLK minimum_period` | - | 7.343750e-10 | 7.324463e-10 | - | 1.928711e-12 | 2.697339e-11 | OK |  |
| `CLK min_pulse_width rise @ (5e-11)` | 0 | 1.525070e-10 | 1.627024e-10 | - | -1.019542e-11 | 1.313739e-11 | OK | 2; best new 1 = 1.540363e-10; worst new 0 = 1.627024e-10 |
| `CLK min_pulse_width fall @ (5e-11)` | 0 | 3.669430e-10 | 3.662657e-10 | - | 6.772992e-13 | 2.331329e-11 | OK | 2; best new 0 = 3.642338e-10; worst new 1 = 3.662657e-10 |
| `CLK internal_power rise when !SET_B\|(!((IQ2)^(IQ3))) @ (4e-10)` | 2 | 2.895590e-14 | 2.895499e-14 | - | 9.092000e-19 | 1.358200e-15 | OK |  |
| `CLK internal_power fall when !SET_B\|(!((IQ2)^(IQ3))) @ (4e-10)` | 2 | 4.286980e-14 | 4.282852e-14 | - | 4.128280e-17 | 1.913141e-15 | OK |  |
| `CLK internal_power fall when !(!SET_B\|(!((IQ2)^(IQ3)))) @ (4e-10)` | 2 | 8.778900e-14 | 8.779359e-14 | - | -4.590000e-18 | 3.711744e-15 | OK |  |
| `D capacitance` | - | 4.293830e-14 | 4.294292e-14 | - | -4.616667e-18 | 1.308287e-15 | OK | 108; best 20 ps fall CLK=1 D=1 SET_B=1 IQ1=1 IQ2=0 IQ3=0 = 4.253292e-15; worst 400 ps rise CLK=0 D=0 SET_B=1 IQ1=0 IQ2=1 IQ3=0 = 4.294292e-14 |
| `D capacitance rise` | - | 4.293830e-14 | 4.294292e-14 | - | -4.616667e-18 | 1.308287e-15 | OK | 54; best 20 ps rise CLK=1 D=0 SET_B=1 IQ1=0 IQ2=0 IQ3=0 = 4.277183e-15; worst 400 ps rise CLK=0 D=0 SET_B=1 IQ1=0 IQ2=1 IQ3=0 = 4.294292e-14 |
| `D capacitance fall` | - | 3.463420e-14 | 3.463400e-14 | - | 2.000000e-19 | 1.059020e-15 | OK | 54; best 20 ps fall CLK=1 D=1 SET_B=1 IQ1=1 IQ2=0 IQ3=0 = 4.253292e-15; worst 400 ps fall CLK=0 D=1 SET_B=1 IQ1=0 IQ2=1 IQ3=1 = 3.463400e-14 |
| `D max_transition` | - | 2.343470e-10 | 2.287350e-10 | - | 5.612037e-12 | 1.343675e-11 | OK |  |
| `D<-CLK setup_rising constraint rise @ (3e-10, 3e-10)` | 1,1 | 1.875000e-11 | 1.712891e-11 | inf | 1.621094e-12 | 5.856445e-12 | OK |  |
| `D<-CLK setup_rising constraint fall @ (3e-10, 3e-10)` | 1,1 | 6.875000e-11 | 6.697266e-11 | inf | 1.777344e-12 | 8.348633e-12 | OK |  |
| `D<-CLK hold_rising constraint rise @ (3e-10, 3e-10)` | 1,1 | -4.687500e-12 | -3.110352e-12 | inf | -1.577148e-12 | 5.155518e-12 | OK |  |
| `D<-CLK hold_rising constraint fall @ (3e-10, 3e-10)` | 1,1 | -6.093750e-11 | -6.006104e-11 | inf | -8.764648e-13 | 8.003052e-12 | OK |  |
| `D internal_power rise when !CLK&SET_B @ (4e-10)` | 2 | 7.285940e-15 | 7.284631e-15 | - | 1.308500e-18 | 4.913853e-16 | OK |  |
| `D internal_power fall when !CLK&SET_B @ (4e-10)` | 2 | 5.816530e-14 | 5.816415e-14 | - | 1.150000e-18 | 2.526566e-15 | OK |  |
| `D internal_power rise when !CLK&!SET_B @ (4e-10)` | 2 | -9.642940e-16 | -9.669516e-16 | - | 2.657600e-18 | 2.386781e-16 | OK |  |
| `D internal_power fall when !CLK&!SET_B @ (4e-10)` | 2 | 5.483570e-15 | 5.485992e-15 | - | -2.422000e-18 | 4.194397e-16 | OK |  |
| `D internal_power rise when CLK&SET_B @ (4e-10)` | 2 | -9.584850e-16 | -9.612961e-16 | - | 2.811150e-18 | 2.384518e-16 | OK |  |
| `D internal_power fall when CLK&SET_B @ (4e-10)` | 2 | 5.486900e-15 | 5.487453e-15 | - | -5.530000e-19 | 4.194981e-16 | OK |  |
| `D internal_power rise when CLK&!SET_B @ (4e-10)` | 2 | -9.643360e-16 | -9.559848e-16 | - | -8.351200e-18 | 2.382394e-16 | OK |  |
| `D internal_power fall when CLK&!SET_B @ (4e-10)` | 2 | 5.483540e-15 | 5.488032e-15 | - | -4.492000e-18 | 4.195213e-16 | OK |  |
| `SET_B capacitance` | - | 2.272540e-15 | 2.279617e-15 | - | -7.076667e-18 | 8.838850e-17 | OK | 108; best 20 ps rise CLK=0 D=1 SET_B=0 IQ1=1 IQ2=1 IQ3=1 = 2.220433e-15; worst 20 ps fall CLK=1 D=0 SET_B=1 IQ1=1 IQ2=1 IQ3=1 = 2.279617e-15 |
| `SET_B capacitance rise` | - | 2.272540e-15 | 2.271075e-15 | - | 1.465000e-18 | 8.813225e-17 | OK | 12; best 20 ps rise CLK=0 D=1 SET_B=0 IQ1=1 IQ2=1 IQ3=1 = 2.220433e-15; worst 400 ps rise CLK=1 D=0 SET_B=0 IQ1=1 IQ2=1 IQ3=1 = 2.271075e-15 |
| `SET_B capacitance fall` | - | 2.271600e-15 | 2.279617e-15 | - | -8.016667e-18 | 8.838850e-17 | OK | 96; best 20 ps fall CLK=1 D=0 SET_B=1 IQ1=0 IQ2=0 IQ3=0 = 2.227175e-15; worst 20 ps fall CLK=1 D=0 SET_B=1 IQ1=1 IQ2=1 IQ3=1 = 2.279617e-15 |
| `SET_B max_transition` | - | 4.000000e-10 | 4.000000e-10 | - | 5.169879e-26 | 2.200000e-11 | OK |  |
| `SET_B<-CLK recovery_rising constraint rise @ (3e-10, 3e-10)` | 1,1 | 5.291020e-10 | 5.274940e-10 | inf | 1.607972e-12 | 3.137470e-11 | OK |  |
| `SET_B<-CLK removal_rising constraint rise @ (3e-10, 3e-10)` | 1,1 | -5.276370e-10 | -5.268342e-10 | - | -8.028414e-13 | 3.134171e-11 | OK |  |
| `SET_B min_pulse_width fall @ (5e-11)` | 0 | 3.614100e-10 | 3.688127e-10 | - | -7.402742e-12 | 2.344064e-11 | OK | 2; best CLK=1 = 2.806528e-10; worst CLK=0 = 3.688127e-10 |
| `SET_B internal_power rise when !CLK&IQ1&IQ2&IQ3 @ (4e-10)` | 2 | 3.805520e-14 | 3.805638e-14 | - | -1.180000e-18 | 1.722255e-15 | OK |  |
| `SET_B internal_power fall when !CLK&IQ1&IQ2&IQ3 @ (4e-10)` | 2 | 5.815480e-14 | 5.815530e-14 | - | -5.000000e-19 | 2.526212e-15 | OK |  |
| `SET_B internal_power rise when CLK&IQ1&IQ2&IQ3 @ (4e-10)` | 2 | -3.178100e-16 | -2.203272e-16 | - | -9.748280e-17 | 2.088131e-16 | OK |  |
| `SET_B internal_power fall when CLK&IQ1&IQ2&IQ3 @ (4e-10)` | 2 | 1.392860e-14 | 1.392738e-14 | - | 1.220000e-18 | 7.570952e-16 | OK |  |
| `Q max_capacitance` | - | 1.000000e-13 | 1.000000e-13 | - | 0.000000e+00 | 5.100000e-15 | OK |  |
| `Q<-CLK rising_edge delay rise @ (4e-10, 1e-13)` | 2,3 | 6.446330e-10 | 6.440667e-10 | - | 5.663333e-13 | 2.132200e-11 | OK |  |
| `Q<-CLK rising_edge transition rise @ (4e-10, 1e-13)` | 2,3 | 3.143000e-10 | 3.142000e-10 | - | 1.000000e-13 | 1.042600e-11 | OK |  |
| `Q<-CLK rising_edge delay fall @ (4e-10, 1e-13)` | 2,3 | 5.917330e-10 | 5.914333e-10 | - | 2.996667e-13 | 1.974300e-11 | OK |  |
| `Q<-CLK rising_edge transition fall @ (4e-10, 1e-13)` | 2,3 | 2.561000e-10 | 2.560000e-10 | - | 1.000000e-13 | 8.680000e-12 | OK |  |
| `Q<-SET_B preset delay rise @ (2e-11, 1e-15)` | 0,0 | 4.630500e-10 | 4.630000e-10 | - | 5.000000e-14 | 1.589000e-11 | OK | 2; best CLK=1 = 3.728000e-10; worst CLK=0 = 4.630000e-10 |
| `Q<-SET_B preset transition rise @ (2e-11, 1e-15)` | 0,0 | 3.660000e-11 | 3.670000e-11 | - | -1.000000e-13 | 2.101000e-12 | OK | 2; best CLK=0 = 3.570000e-11; worst CLK=1 = 3.670000e-11 |
| `Q<-CLK internal_power rise @ (4e-10, 1e-13)` | 2,3 | 3.514440e-14 | 3.511560e-14 | - | 2.880000e-17 | 1.604624e-15 | OK |  |
| `Q<-CLK internal_power fall @ (4e-10, 1e-13)` | 2,3 | 3.389060e-14 | 3.386172e-14 | - | 2.888000e-17 | 1.554469e-15 | OK |  |
| `Q<-SET_B internal_power rise @ (2e-11, 1e-15)` | 0,0 | 2.394790e-13 | 2.395080e-13 | - | -2.900000e-17 | 9.780320e-15 | OK | 2; best CLK=1 = 1.677228e-13; worst CLK=0 = 2.395080e-13 |
