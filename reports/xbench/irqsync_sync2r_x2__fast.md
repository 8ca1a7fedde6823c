# Independent bench, fixed list: irqsync_sync2r_x2 at fast

Liberty: `cells/irqsync_sync2r_x2/irqsync_sync2r_x2__fast_1p32V_m40C.lib`
sha256: `e6d0fbd6360ee15319cae9c3b102a7135a384f59b5320fc7c59e1a8e1d6495d2`
Run: `python -m irqsync.verify.xbench --cells irqsync_sync2r_x1 irqsync_sync2r_x2 irqsync_sync2s_x1 irqsync_sync2s_x2 irqsync_sync3r_x1 irqsync_sync3r_x1_dh irqsync_sync3r_x2 irqsync_sync3s_x1 irqsync_sync3s_x2 irqsync_togglesync --corners fast --jobs 2 --report reports/xbench --run-dir /tmp/xbfull/rC` at commit 35715bdcda152b079d4a7be87b112826adec623d, 2026-12-17
Points: 60, 60 OK, 0 FAIL

Values in SI units (s, F, J, W); slope: d(clock-to-Q excess)/d(time) at a search's answer; conditions: how many, the best and the worst (worst-over-conditions entries).

| entry | at | Liberty | simulated | slope | error | limit | verdict | conditions |
|---|---|---|---|---|---|---|---|---|
| `(cell) leakage_power when !CLK&!D&!Q&!RESET_B` | - | 1.333800e-09 | 1.333867e-09 | - | -6.660000e-14 | 2.767733e-11 | OK |  |
| `(cell) leakage_power when !CLK&!D&!Q&RESET_B` | - | 1.403680e-09 | 1.403721e-09 | - | -4.100000e-14 | 2.907442e-11 | OK |  |
| `(cell) leakage_power when !CLK&!D&Q&RESET_B` | - | 1.320350e-09 | 1.320406e-09 | - | -5.570200e-14 | 2.740811e-11 | OK |  |
| `(cell) leakage_power when !CLK&D&!Q&!RESET_B` | - | 1.333290e-09 | 1.333262e-09 | - | 2.796000e-14 | 2.766524e-11 | OK |  |
| `(cell) leakage_power when !CLK&D&!Q&RESET_B` | - | 1.299240e-09 | 1.299282e-09 | - | -4.154400e-14 | 2.698563e-11 | OK |  |
| `(cell) leakage_power when !CLK&D&Q&RESET_B` | - | 1.215910e-09 | 1.216004e-09 | - | -9.393200e-14 | 2.532008e-11 | OK |  |
| `(cell) leakage_power when CLK&!D&!Q&!RESET_B` | - | 1.272400e-09 | 1.272495e-09 | - | -9.465200e-14 | 2.644989e-11 | OK |  |
| `(cell) leakage_power when CLK&!D&!Q&RESET_B` | - | 1.121440e-09 | 1.121478e-09 | - | -3.833600e-14 | 2.342957e-11 | OK |  |
| `(cell) leakage_power when CLK&!D&Q&RESET_B` | - | 1.043370e-09 | 1.043392e-09 | - | -2.215200e-14 | 2.186784e-11 | OK |  |
| `(cell) leakage_power when CLK&D&!Q&!RESET_B` | - | 1.271890e-09 | 1.271876e-09 | - | 1.442800e-14 | 2.643751e-11 | OK |  |
| `(cell) leakage_power when CLK&D&!Q&RESET_B` | - | 1.081490e-09 | 1.081544e-09 | - | -5.424400e-14 | 2.263088e-11 | OK |  |
| `(cell) leakage_power when CLK&D&Q&RESET_B` | - | 1.003410e-09 | 1.003503e-09 | - | -9.261000e-14 | 2.107005e-11 | OK |  |
| `(cell) cell_leakage_power` | - | 1.225020e-09 | 1.225069e-09 | - | -4.903200e-14 | 2.550138e-11 | OK |  |
| `CLK capacitance` | - | 3.069790e-15 | 3.077220e-15 | - | -7.429697e-18 | 1.123166e-16 | OK | 60; best 20 ps rise CLK=0 D=1 RESET_B=0 IQ1=0 IQ2=0 = 2.440848e-15; worst 20 ps fall CLK=1 D=1 RESET_B=1 IQ1=0 IQ2=1 = 3.077220e-15 |
| `CLK capacitance rise` | - | 3.058560e-15 | 3.059689e-15 | - | -1.129394e-18 | 1.117907e-16 | OK | 30; best 20 ps rise CLK=0 D=1 RESET_B=0 IQ1=0 IQ2=0 = 2.440848e-15; worst 400 ps rise CLK=0 D=0 RESET_B=1 IQ1=0 IQ2=0 = 3.059689e-15 |
| `CLK capacitance fall` | - | 3.069790e-15 | 3.077220e-15 | - | -7.429697e-18 | 1.123166e-16 | OK | 30; best 100 ps fall CLK=1 D=1 RESET_B=0 IQ1=0 IQ2=0 = 2.485083e-15; worst 20 ps fall CLK=1 D=1 RESET_B=1 IQ1=0 IQ2=1 = 3.077220e-15 |
| `CLK max_transition` | - | 4.000000e-10 | 4.000000e-10 | - | 5.169879e-26 | 2.200000e-11 | OK |  |
| `CLK minimum_period` | - | 3.971350e-10 | 3.999385e-10 | - | -2.803547e-12 | 1.699816e-11 | OK |  |
| `CLK min_pulse_width rise @ (5e-11)` | 0 | 1.013180e-10 | 1.071344e-10 | - | -5.816444e-12 | 1.035672e-11 | OK | 2; best new 1 = 9.798017e-11; worst new 0 = 1.071344e-10 |
| `CLK min_pulse_width fall @ (5e-11)` | 0 | 1.995440e-10 | 1.979044e-10 | - | 1.639556e-12 | 1.489522e-11 | OK | 2; best new 1 = 1.973579e-10; worst new 0 = 1.979044e-10 |
| `CLK internal_power rise when !RESET_B\|(!((IQ1)^(IQ2))) @ (4e-10)` | 2 | 1.913830e-14 | 1.913679e-14 | - | 1.514200e-18 | 9.654714e-16 | OK |  |
| `CLK internal_power fall when !RESET_B\|(!((IQ1)^(IQ2))) @ (4e-10)` | 2 | 2.596880e-14 | 2.587647e-14 | - | 9.232960e-17 | 1.235059e-15 | OK |  |
| `CLK internal_power fall when !(!RESET_B\|(!((IQ1)^(IQ2)))) @ (4e-10)` | 2 | 7.858930e-14 | 7.859102e-14 | - | -1.718000e-18 | 3.343641e-15 | OK |  |
| `D capacitance` | - | 5.201960e-14 | 5.202477e-14 | - | -5.172727e-18 | 1.580743e-15 | OK | 60; best 20 ps rise CLK=1 D=0 RESET_B=1 IQ1=1 IQ2=1 = 4.321432e-15; worst 400 ps rise CLK=0 D=0 RESET_B=1 IQ1=0 IQ2=0 = 5.202477e-14 |
| `D capacitance rise` | - | 5.201960e-14 | 5.202477e-14 | - | -5.172727e-18 | 1.580743e-15 | OK | 30; best 20 ps rise CLK=1 D=0 RESET_B=1 IQ1=1 IQ2=1 = 4.321432e-15; worst 400 ps rise CLK=0 D=0 RESET_B=1 IQ1=0 IQ2=0 = 5.202477e-14 |
| `D capacitance fall` | - | 4.263080e-14 | 4.263076e-14 | - | 4.242424e-20 | 1.298923e-15 | OK | 30; best 20 ps fall CLK=1 D=1 RESET_B=1 IQ1=1 IQ2=0 = 4.353780e-15; worst 400 ps fall CLK=0 D=1 RESET_B=1 IQ1=0 IQ2=1 = 4.263076e-14 |
| `D max_transition` | - | 1.945390e-10 | 1.842127e-10 | - | 1.032633e-11 | 1.121063e-11 | OK |  |
| `D<-CLK setup_rising constraint rise @ (3e-10, 3e-10)` | 1,1 | 6.406250e-11 | 6.318115e-11 | inf | 8.813477e-13 | 8.159058e-12 | OK |  |
| `D<-CLK setup_rising constraint fall @ (3e-10, 3e-10)` | 1,1 | 8.906250e-11 | 8.722168e-11 | inf | 1.840820e-12 | 9.361084e-12 | OK |  |
| `D<-CLK hold_rising constraint rise @ (3e-10, 3e-10)` | 1,1 | -5.625000e-11 | -5.538086e-11 | inf | -8.691406e-13 | 7.769043e-12 | OK |  |
| `D<-CLK hold_rising constraint fall @ (3e-10, 3e-10)` | 1,1 | -8.281250e-11 | -8.281250e-11 | inf | 0.000000e+00 | 9.140625e-12 | OK |  |
| `D internal_power rise when !CLK&RESET_B @ (4e-10)` | 2 | 1.797070e-14 | 1.796893e-14 | - | 1.771000e-18 | 9.187572e-16 | OK |  |
| `D internal_power fall when !CLK&RESET_B @ (4e-10)` | 2 | 9.366500e-14 | 9.366268e-14 | - | 2.321000e-18 | 3.946507e-15 | OK |  |
| `D internal_power rise when !CLK&!RESET_B @ (4e-10)` | 2 | 4.164650e-16 | 4.131706e-16 | - | 3.294440e-18 | 2.165268e-16 | OK |  |
| `D internal_power fall when !CLK&!RESET_B @ (4e-10)` | 2 | 8.495030e-15 | 8.497962e-15 | - | -2.932000e-18 | 5.399185e-16 | OK |  |
| `D internal_power rise when CLK&RESET_B @ (4e-10)` | 2 | 4.191170e-16 | 4.192099e-16 | - | -9.289000e-20 | 2.167684e-16 | OK |  |
| `D internal_power fall when CLK&RESET_B @ (4e-10)` | 2 | 8.498890e-15 | 8.497127e-15 | - | 1.762900e-18 | 5.398851e-16 | OK |  |
| `D internal_power rise when CLK&!RESET_B @ (4e-10)` | 2 | 4.162250e-16 | 4.252618e-16 | - | -9.036760e-18 | 2.170105e-16 | OK |  |
| `D internal_power fall when CLK&!RESET_B @ (4e-10)` | 2 | 8.494860e-15 | 8.502542e-15 | - | -7.682400e-18 | 5.401017e-16 | OK |  |
| `RESET_B capacitance` | - | 2.395420e-15 | 2.383235e-15 | - | 1.218515e-17 | 9.149705e-17 | OK | 60; best 20 ps rise CLK=0 D=1 RESET_B=0 IQ1=0 IQ2=0 = 2.330212e-15; worst 400 ps fall CLK=0 D=1 RESET_B=1 IQ1=1 IQ2=0 = 2.383235e-15 |
| `RESET_B capacitance rise` | - | 2.382300e-15 | 2.382205e-15 | - | 9.545455e-20 | 9.146614e-17 | OK | 12; best 20 ps rise CLK=0 D=1 RESET_B=0 IQ1=0 IQ2=0 = 2.330212e-15; worst 400 ps rise CLK=0 D=1 RESET_B=0 IQ1=0 IQ2=0 = 2.382205e-15 |
| `RESET_B capacitance fall` | - | 2.395420e-15 | 2.383235e-15 | - | 1.218515e-17 | 9.149705e-17 | OK | 48; best 20 ps fall CLK=1 D=0 RESET_B=1 IQ1=1 IQ2=1 = 2.331727e-15; worst 400 ps fall CLK=0 D=1 RESET_B=1 IQ1=1 IQ2=0 = 2.383235e-15 |
| `RESET_B max_transition` | - | 4.000000e-10 | 4.000000e-10 | - | 5.169879e-26 | 2.200000e-11 | OK |  |
| `RESET_B<-CLK recovery_rising constraint rise @ (3e-10, 3e-10)` | 1,1 | 3.313480e-10 | 3.306985e-10 | inf | 6.494906e-13 | 2.153493e-11 | OK |  |
| `RESET_B<-CLK removal_rising constraint rise @ (3e-10, 3e-10)` | 1,1 | -3.300780e-10 | -3.300780e-10 | - | 0.000000e+00 | 2.150390e-11 | OK |  |
| `RESET_B min_pulse_width fall @ (5e-11)` | 0 | 2.000160e-10 | 2.120475e-10 | - | -1.203152e-11 | 1.560238e-11 | OK | 2; best CLK=1 = 1.584526e-10; worst CLK=0 = 2.120475e-10 |
| `RESET_B internal_power rise when !CLK&!IQ1&!IQ2 @ (4e-10)` | 2 | 2.908880e-14 | 2.908957e-14 | - | -7.660000e-19 | 1.363583e-15 | OK |  |
| `RESET_B internal_power fall when !CLK&!IQ1&!IQ2 @ (4e-10)` | 2 | 5.298940e-14 | 5.298988e-14 | - | -4.820000e-19 | 2.319595e-15 | OK |  |
| `RESET_B internal_power rise when CLK&!IQ1&!IQ2 @ (4e-10)` | 2 | 2.999790e-16 | 4.023360e-16 | - | -1.023570e-16 | 2.160934e-16 | OK |  |
| `RESET_B internal_power fall when CLK&!IQ1&!IQ2 @ (4e-10)` | 2 | 1.461000e-14 | 1.460943e-14 | - | 5.700000e-19 | 7.843772e-16 | OK |  |
| `Q max_capacitance` | - | 1.000000e-13 | 1.000000e-13 | - | 0.000000e+00 | 5.100000e-15 | OK |  |
| `Q<-CLK rising_edge delay rise @ (4e-10, 1e-13)` | 2,3 | 4.176000e-10 | 4.167500e-10 | - | 8.500000e-13 | 1.450250e-11 | OK |  |
| `Q<-CLK rising_edge transition rise @ (4e-10, 1e-13)` | 2,3 | 2.034000e-10 | 2.032400e-10 | - | 1.600000e-13 | 7.097200e-12 | OK |  |
| `Q<-CLK rising_edge delay fall @ (4e-10, 1e-13)` | 2,3 | 3.984000e-10 | 3.979000e-10 | - | 5.000000e-13 | 1.393700e-11 | OK |  |
| `Q<-CLK rising_edge transition fall @ (4e-10, 1e-13)` | 2,3 | 1.745000e-10 | 1.741000e-10 | - | 4.000000e-13 | 6.223000e-12 | OK |  |
| `Q<-RESET_B clear delay fall @ (2e-11, 1e-15)` | 0,0 | 2.940200e-10 | 2.940000e-10 | - | 2.000000e-14 | 1.082000e-11 | OK | 2; best CLK=1 = 2.617300e-10; worst CLK=0 = 2.940000e-10 |
| `Q<-RESET_B clear transition fall @ (2e-11, 1e-15)` | 0,0 | 2.596000e-11 | 2.600000e-11 | - | -4.000000e-14 | 1.780000e-12 | OK | 2; best CLK=1 = 2.579000e-11; worst CLK=0 = 2.600000e-11 |
| `Q<-CLK internal_power rise @ (4e-10, 1e-13)` | 2,3 | 3.777050e-14 | 3.760812e-14 | - | 1.623800e-16 | 1.704325e-15 | OK |  |
| `Q<-CLK internal_power fall @ (4e-10, 1e-13)` | 2,3 | 3.614400e-14 | 3.604564e-14 | - | 9.836400e-17 | 1.641825e-15 | OK |  |
| `Q<-RESET_B internal_power fall @ (2e-11, 1e-15)` | 0,0 | 1.704340e-13 | 1.704608e-13 | - | -2.684000e-17 | 7.018434e-15 | OK | 2; best CLK=1 = 1.381604e-13; worst CLK=0 = 1.704608e-13 |
