# Independent bench, fixed list: irqsync_sync2r_x1 at typ

Liberty: `cells/irqsync_sync2r_x1/irqsync_sync2r_x1__typ_1p20V_25C.lib`
sha256: `b821be5a5294112ef155cac8d6c8053f4f07c75bfc1ac7d9742623bc10f8cc7e`
Run: `python -m irqsync.verify.xbench --cells irqsync_sync2r_x1 irqsync_sync2r_x2 irqsync_sync2s_x1 irqsync_sync2s_x2 irqsync_sync3r_x1 irqsync_sync3r_x1_dh irqsync_sync3r_x2 irqsync_sync3s_x1 irqsync_sync3s_x2 irqsync_togglesync --corners typ --jobs 2 --report reports/xbench --run-dir /tmp/xbfull/rB` at commit 35715bdcda152b079d4a7be87b112826adec623d, 2026-12-17
Points: 60, 60 OK, 0 FAIL

Values in SI units (s, F, J, W); slope: d(clock-to-Q excess)/d(time) at a search's answer; conditions: how many, the best and the worst (worst-over-conditions entries).

| entry | at | Liberty | simulated | slope | error | limit | verdict | conditions |
|---|---|---|---|---|---|---|---|---|
| `(cell) leakage_power when !CLK&!D&!Q&!RESET_B` | - | 6.052480e-10 | 6.052417e-10 | - | 6.280000e-15 | 1.310483e-11 | OK |  |
| `(cell) leakage_power when !CLK&!D&!Q&RESET_B` | - | 7.027530e-10 | 7.027488e-10 | - | 4.200000e-15 | 1.505498e-11 | OK |  |
| `(cell) leakage_power when !CLK&!D&Q&RESET_B` | - | 6.733440e-10 | 6.733300e-10 | - | 1.398000e-14 | 1.446660e-11 | OK |  |
| `(cell) leakage_power when !CLK&D&!Q&!RESET_B` | - | 6.688030e-10 | 6.687856e-10 | - | 1.744000e-14 | 1.437571e-11 | OK |  |
| `(cell) leakage_power when !CLK&D&!Q&RESET_B` | - | 6.956190e-10 | 6.956227e-10 | - | -3.720000e-15 | 1.491245e-11 | OK |  |
| `(cell) leakage_power when !CLK&D&Q&RESET_B` | - | 6.662050e-10 | 6.661857e-10 | - | 1.930000e-14 | 1.432371e-11 | OK |  |
| `(cell) leakage_power when CLK&!D&!Q&!RESET_B` | - | 5.628140e-10 | 5.627861e-10 | - | 2.792000e-14 | 1.225572e-11 | OK |  |
| `(cell) leakage_power when CLK&!D&!Q&RESET_B` | - | 6.609740e-10 | 6.609689e-10 | - | 5.120000e-15 | 1.421938e-11 | OK |  |
| `(cell) leakage_power when CLK&!D&Q&RESET_B` | - | 6.434920e-10 | 6.434800e-10 | - | 1.198000e-14 | 1.386960e-11 | OK |  |
| `(cell) leakage_power when CLK&D&!Q&!RESET_B` | - | 6.263680e-10 | 6.263448e-10 | - | 2.320000e-14 | 1.352690e-11 | OK |  |
| `(cell) leakage_power when CLK&D&!Q&RESET_B` | - | 6.491520e-10 | 6.491447e-10 | - | 7.260000e-15 | 1.398289e-11 | OK |  |
| `(cell) leakage_power when CLK&D&Q&RESET_B` | - | 6.316650e-10 | 6.316568e-10 | - | 8.220000e-15 | 1.363314e-11 | OK |  |
| `(cell) cell_leakage_power` | - | 6.488700e-10 | 6.488580e-10 | - | 1.201500e-14 | 1.397716e-11 | OK |  |
| `CLK capacitance` | - | 2.947720e-15 | 2.954292e-15 | - | -6.571667e-18 | 1.086288e-16 | OK | 60; best 20 ps rise CLK=0 D=0 RESET_B=0 IQ1=0 IQ2=0 = 2.321950e-15; worst 400 ps fall CLK=1 D=0 RESET_B=1 IQ1=1 IQ2=1 = 2.954292e-15 |
| `CLK capacitance rise` | - | 2.934090e-15 | 2.936383e-15 | - | -2.293333e-18 | 1.080915e-16 | OK | 30; best 20 ps rise CLK=0 D=0 RESET_B=0 IQ1=0 IQ2=0 = 2.321950e-15; worst 400 ps rise CLK=0 D=1 RESET_B=1 IQ1=1 IQ2=1 = 2.936383e-15 |
| `CLK capacitance fall` | - | 2.947720e-15 | 2.954292e-15 | - | -6.571667e-18 | 1.086288e-16 | OK | 30; best 100 ps fall CLK=1 D=1 RESET_B=0 IQ1=0 IQ2=0 = 2.378200e-15; worst 400 ps fall CLK=1 D=0 RESET_B=1 IQ1=1 IQ2=1 = 2.954292e-15 |
| `CLK max_transition` | - | 4.000000e-10 | 4.000000e-10 | - | 5.169879e-26 | 2.200000e-11 | OK |  |
| `CLK minimum_period` | - | 6.041670e-10 | 6.050296e-10 | - | -8.626305e-13 | 2.315089e-11 | OK |  |
| `CLK min_pulse_width rise @ (5e-11)` | 0 | 1.359050e-10 | 1.368768e-10 | - | -9.718320e-13 | 1.184384e-11 | OK | 2; best new 1 = 1.278017e-10; worst new 0 = 1.368768e-10 |
| `CLK min_pulse_width fall @ (5e-11)` | 0 | 3.019210e-10 | 3.012945e-10 | - | 6.265008e-13 | 2.006472e-11 | OK | 2; best new 1 = 3.012945e-10; worst new 1 = 3.012945e-10 |
| `CLK internal_power rise when !RESET_B\|(!((IQ1)^(IQ2))) @ (4e-10)` | 2 | 1.483400e-14 | 1.483273e-14 | - | 1.266000e-18 | 7.933094e-16 | OK |  |
| `CLK internal_power fall when !RESET_B\|(!((IQ1)^(IQ2))) @ (4e-10)` | 2 | 1.966570e-14 | 1.959234e-14 | - | 7.336400e-17 | 9.836934e-16 | OK |  |
| `CLK internal_power fall when !(!RESET_B\|(!((IQ1)^(IQ2)))) @ (4e-10)` | 2 | 5.922580e-14 | 5.922948e-14 | - | -3.680000e-18 | 2.569179e-15 | OK |  |
| `D capacitance` | - | 4.298020e-14 | 4.298525e-14 | - | -5.050000e-18 | 1.309557e-15 | OK | 60; best 20 ps fall CLK=1 D=1 RESET_B=1 IQ1=1 IQ2=0 = 4.270492e-15; worst 400 ps rise CLK=0 D=0 RESET_B=1 IQ1=0 IQ2=0 = 4.298525e-14 |
| `D capacitance rise` | - | 4.298020e-14 | 4.298525e-14 | - | -5.050000e-18 | 1.309557e-15 | OK | 30; best 20 ps rise CLK=0 D=0 RESET_B=0 IQ1=0 IQ2=0 = 4.294567e-15; worst 400 ps rise CLK=0 D=0 RESET_B=1 IQ1=0 IQ2=0 = 4.298525e-14 |
| `D capacitance fall` | - | 3.470660e-14 | 3.470625e-14 | - | 3.500000e-19 | 1.061188e-15 | OK | 30; best 20 ps fall CLK=1 D=1 RESET_B=1 IQ1=1 IQ2=0 = 4.270492e-15; worst 400 ps fall CLK=0 D=1 RESET_B=1 IQ1=0 IQ2=1 = 3.470625e-14 |
| `D max_transition` | - | 2.403370e-10 | 2.318486e-10 | - | 8.488394e-12 | 1.359243e-11 | OK |  |
| `D<-CLK setup_rising constraint rise @ (3e-10, 3e-10)` | 1,1 | 4.375000e-11 | 4.205078e-11 | inf | 1.699219e-12 | 7.102539e-12 | OK |  |
| `D<-CLK setup_rising constraint fall @ (3e-10, 3e-10)` | 1,1 | 8.281250e-11 | 8.190186e-11 | inf | 9.106445e-13 | 9.095093e-12 | OK |  |
| `D<-CLK hold_rising constraint rise @ (3e-10, 3e-10)` | 1,1 | -2.968750e-11 | -2.968750e-11 | inf | 6.462349e-27 | 6.484375e-12 | OK |  |
| `D<-CLK hold_rising constraint fall @ (3e-10, 3e-10)` | 1,1 | -7.656250e-11 | -7.566162e-11 | inf | -9.008789e-13 | 8.783081e-12 | OK |  |
| `D internal_power rise when !CLK&RESET_B @ (4e-10)` | 2 | 7.599300e-15 | 7.597914e-15 | - | 1.386000e-18 | 5.039166e-16 | OK |  |
| `D internal_power fall when !CLK&RESET_B @ (4e-10)` | 2 | 5.714780e-14 | 5.714589e-14 | - | 1.910000e-18 | 2.485836e-15 | OK |  |
| `D internal_power rise when !CLK&!RESET_B @ (4e-10)` | 2 | -9.676720e-16 | -9.703884e-16 | - | 2.716400e-18 | 2.388155e-16 | OK |  |
| `D internal_power fall when !CLK&!RESET_B @ (4e-10)` | 2 | 5.491920e-15 | 5.494392e-15 | - | -2.472000e-18 | 4.197757e-16 | OK |  |
| `D internal_power rise when CLK&RESET_B @ (4e-10)` | 2 | -9.626840e-16 | -9.634998e-16 | - | 8.158000e-19 | 2.385400e-16 | OK |  |
| `D internal_power fall when CLK&RESET_B @ (4e-10)` | 2 | 5.496560e-15 | 5.494851e-15 | - | 1.709000e-18 | 4.197940e-16 | OK |  |
| `D internal_power rise when CLK&!RESET_B @ (4e-10)` | 2 | -9.677280e-16 | -9.594000e-16 | - | -8.328000e-18 | 2.383760e-16 | OK |  |
| `D internal_power fall when CLK&!RESET_B @ (4e-10)` | 2 | 5.491900e-15 | 5.498856e-15 | - | -6.956000e-18 | 4.199542e-16 | OK |  |
| `RESET_B capacitance` | - | 2.277180e-15 | 2.277175e-15 | - | 5.000000e-21 | 8.831525e-17 | OK | 60; best 20 ps rise CLK=0 D=1 RESET_B=0 IQ1=0 IQ2=0 = 2.217408e-15; worst 20 ps fall CLK=0 D=0 RESET_B=1 IQ1=0 IQ2=0 = 2.277175e-15 |
| `RESET_B capacitance rise` | - | 2.272580e-15 | 2.272183e-15 | - | 3.966667e-19 | 8.816550e-17 | OK | 12; best 20 ps rise CLK=0 D=1 RESET_B=0 IQ1=0 IQ2=0 = 2.217408e-15; worst 400 ps rise CLK=0 D=1 RESET_B=0 IQ1=0 IQ2=0 = 2.272183e-15 |
| `RESET_B capacitance fall` | - | 2.277180e-15 | 2.277175e-15 | - | 5.000000e-21 | 8.831525e-17 | OK | 48; best 20 ps fall CLK=0 D=1 RESET_B=1 IQ1=1 IQ2=0 = 2.229208e-15; worst 20 ps fall CLK=0 D=0 RESET_B=1 IQ1=0 IQ2=0 = 2.277175e-15 |
| `RESET_B max_transition` | - | 4.000000e-10 | 4.000000e-10 | - | 5.169879e-26 | 2.200000e-11 | OK |  |
| `RESET_B<-CLK recovery_rising constraint rise @ (3e-10, 3e-10)` | 1,1 | 4.514650e-10 | 4.507217e-10 | inf | 7.433320e-13 | 2.753608e-11 | OK |  |
| `RESET_B<-CLK removal_rising constraint rise @ (3e-10, 3e-10)` | 1,1 | -4.496090e-10 | -4.503509e-10 | - | 7.418820e-13 | 2.751754e-11 | OK |  |
| `RESET_B min_pulse_width fall @ (5e-11)` | 0 | 2.992510e-10 | 2.986266e-10 | - | 6.244148e-13 | 1.993133e-11 | OK | 2; best CLK=1 = 2.280677e-10; worst CLK=0 = 2.986266e-10 |
| `RESET_B internal_power rise when !CLK&!IQ1&!IQ2 @ (4e-10)` | 2 | 2.233170e-14 | 2.233230e-14 | - | -6.000000e-19 | 1.093292e-15 | OK |  |
| `RESET_B internal_power fall when !CLK&!IQ1&!IQ2 @ (4e-10)` | 2 | 4.086350e-14 | 4.086396e-14 | - | -4.600000e-19 | 1.834558e-15 | OK |  |
| `RESET_B internal_power rise when CLK&!IQ1&!IQ2 @ (4e-10)` | 2 | -3.137680e-16 | -2.156413e-16 | - | -9.812674e-17 | 2.086257e-16 | OK |  |
| `RESET_B internal_power fall when CLK&!IQ1&!IQ2 @ (4e-10)` | 2 | 1.098090e-14 | 1.098006e-14 | - | 8.400000e-19 | 6.392024e-16 | OK |  |
| `Q max_capacitance` | - | 6.464460e-14 | 6.502859e-14 | - | -3.839883e-16 | 3.351429e-15 | OK |  |
| `Q<-CLK rising_edge delay rise @ (4e-10, 1e-13)` | 2,3 | 7.822000e-10 | 7.815000e-10 | - | 7.000000e-13 | 2.544500e-11 | OK |  |
| `Q<-CLK rising_edge transition rise @ (4e-10, 1e-13)` | 2,3 | 6.080000e-10 | 6.079000e-10 | - | 1.000000e-13 | 1.923700e-11 | OK |  |
| `Q<-CLK rising_edge delay fall @ (4e-10, 1e-13)` | 2,3 | 6.943000e-10 | 6.940333e-10 | - | 2.666667e-13 | 2.282100e-11 | OK |  |
| `Q<-CLK rising_edge transition fall @ (4e-10, 1e-13)` | 2,3 | 4.726000e-10 | 4.725000e-10 | - | 1.000000e-13 | 1.517500e-11 | OK |  |
| `Q<-RESET_B clear delay fall @ (2e-11, 1e-15)` | 0,0 | 4.215600e-10 | 4.215000e-10 | - | 6.000000e-14 | 1.464500e-11 | OK | 2; best CLK=1 = 3.780300e-10; worst CLK=0 = 4.215000e-10 |
| `Q<-RESET_B clear transition fall @ (2e-11, 1e-15)` | 0,0 | 3.501000e-11 | 3.500000e-11 | - | 1.000000e-14 | 2.050000e-12 | OK | 2; best CLK=1 = 3.480000e-11; worst CLK=0 = 3.500000e-11 |
| `Q<-CLK internal_power rise @ (4e-10, 1e-13)` | 2,3 | 2.626320e-14 | 2.620080e-14 | - | 6.240000e-17 | 1.248032e-15 | OK |  |
| `Q<-CLK internal_power fall @ (4e-10, 1e-13)` | 2,3 | 2.521330e-14 | 2.511024e-14 | - | 1.030600e-16 | 1.204410e-15 | OK |  |
| `Q<-RESET_B internal_power fall @ (2e-11, 1e-15)` | 0,0 | 1.304180e-13 | 1.304352e-13 | - | -1.720000e-17 | 5.417408e-15 | OK | 2; best CLK=1 = 1.059622e-13; worst CLK=0 = 1.304352e-13 |
