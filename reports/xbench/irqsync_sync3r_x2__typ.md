# Independent bench, fixed list: irqsync_sync3r_x2 at typ

Liberty: `cells/irqsync_sync3r_x2/irqsync_sync3r_x2__typ_1p20V_25C.lib`
sha256: `7d0dd8b601232b07433509a382ea31666e6ac1deed8ce07dc8a3ec56d4e985d7`
Run: `python -m irqsync.verify.xbench --cells irqsync_sync2r_x1 irqsync_sync2r_x2 irqsync_sync2s_x1 irqsync_sync2s_x2 irqsync_sync3r_x1 irqsync_sync3r_x1_dh irqsync_sync3r_x2 irqsync_sync3s_x1 irqsync_sync3s_x2 irqsync_togglesync --corners typ --jobs 2 --report reports/xbench --run-dir /tmp/xbfull/rB` at commit 35715bdcda152b079d4a7be87b112826adec623d, 2026-12-17
Points: 60, 58 OK, 2 FAIL

Values in SI units (s, F, J, W); slope: d(clock-to-Q excess)/d(time) at a search's answer; conditions: how many, the best and the worst (worst-over-conditions entries).

| entry | at | Liberty | simulated | slope | error | limit | verdict | conditions |
|---|---|---|---|---|---|---|---|---|
| `(cell) leakage_power when !CLK&!D&!Q&!RESET_B` | - | 9.024590e-10 | 9.024973e-10 | - | -3.832000e-14 | 1.904995e-11 | OK |  |
| `(cell) leakage_power when !CLK&!D&!Q&RESET_B` | - | 1.034710e-09 | 1.034722e-09 | - | -1.217000e-14 | 2.169444e-11 | OK |  |
| `(cell) leakage_power when !CLK&!D&Q&RESET_B` | - | 9.762650e-10 | 9.763102e-10 | - | -4.525000e-14 | 2.052620e-11 | OK |  |
| `(cell) leakage_power when !CLK&D&!Q&!RESET_B` | - | 9.660150e-10 | 9.660624e-10 | - | -4.740000e-14 | 2.032125e-11 | OK |  |
| `(cell) leakage_power when !CLK&D&!Q&RESET_B` | - | 1.027470e-09 | 1.027501e-09 | - | -3.132000e-14 | 2.155003e-11 | OK |  |
| `(cell) leakage_power when !CLK&D&Q&RESET_B` | - | 9.690270e-10 | - | - | - | - | FAIL | TimestepTooSmall: /tmp/xbfull/rB/runs/irqsync_sync3r_x2/typ/tmpoj573q3v/leak_alt_10yk3gzw: timestep too small |
| `(cell) leakage_power when CLK&!D&!Q&!RESET_B` | - | 8.600100e-10 | 8.600609e-10 | - | -5.088000e-14 | 1.820122e-11 | OK |  |
| `(cell) leakage_power when CLK&!D&!Q&RESET_B` | - | 9.999090e-10 | 9.999148e-10 | - | -5.820000e-15 | 2.099830e-11 | OK |  |
| `(cell) leakage_power when CLK&!D&Q&RESET_B` | - | 9.533880e-10 | 9.533974e-10 | - | -9.360000e-15 | 2.006795e-11 | OK |  |
| `(cell) leakage_power when CLK&D&!Q&!RESET_B` | - | 9.235880e-10 | 9.235919e-10 | - | -3.880000e-15 | 1.947184e-11 | OK |  |
| `(cell) leakage_power when CLK&D&!Q&RESET_B` | - | 9.880840e-10 | 9.881141e-10 | - | -3.011000e-14 | 2.076228e-11 | OK |  |
| `(cell) leakage_power when CLK&D&Q&RESET_B` | - | 9.415680e-10 | 9.415849e-10 | - | -1.692000e-14 | 1.983170e-11 | OK |  |
| `(cell) cell_leakage_power` | - | 9.618750e-10 | - | - | - | - | FAIL | TimestepTooSmall: /tmp/xbfull/rB/runs/irqsync_sync3r_x2/typ/tmp8b0yy9x2/leak_alt_wb3bhxlv: timestep too small |
| `CLK capacitance` | - | 2.918550e-15 | 2.923583e-15 | - | -5.033333e-18 | 1.077075e-16 | OK | 108; best 20 ps rise CLK=0 D=0 RESET_B=0 IQ1=0 IQ2=0 IQ3=0 = 2.297850e-15; worst 400 ps fall CLK=1 D=1 RESET_B=1 IQ1=0 IQ2=0 IQ3=1 = 2.923583e-15 |
| `CLK capacitance rise` | - | 2.908550e-15 | 2.915750e-15 | - | -7.200000e-18 | 1.074725e-16 | OK | 54; best 20 ps rise CLK=0 D=0 RESET_B=0 IQ1=0 IQ2=0 IQ3=0 = 2.297850e-15; worst 20 ps rise CLK=0 D=1 RESET_B=1 IQ1=0 IQ2=0 IQ3=0 = 2.915750e-15 |
| `CLK capacitance fall` | - | 2.918550e-15 | 2.923583e-15 | - | -5.033333e-18 | 1.077075e-16 | OK | 54; best 20 ps fall CLK=1 D=1 RESET_B=0 IQ1=0 IQ2=0 IQ3=0 = 2.311558e-15; worst 400 ps fall CLK=1 D=1 RESET_B=1 IQ1=0 IQ2=0 IQ3=1 = 2.923583e-15 |
| `CLK max_transition` | - | 4.000000e-10 | 4.000000e-10 | - | 5.169879e-26 | 2.200000e-11 | OK |  |
| `CLK minimum_period` | - | 7.369790e-10 | 7.360126e-10 | - | 9.663898e-13 | 2.708038e-11 | OK |  |
| `CLK min_pulse_width rise @ (5e-11)` | 0 | 1.525070e-10 | 1.627024e-10 | - | -1.019542e-11 | 1.313512e-11 | OK | 2; best new 1 = 1.540363e-10; worst new 0 = 1.627024e-10 |
| `CLK min_pulse_width fall @ (5e-11)` | 0 | 3.669430e-10 | 3.655884e-10 | - | 1.354598e-12 | 2.327942e-11 | OK | 2; best new 1 = 3.655884e-10; worst new 1 = 3.655884e-10 |
| `CLK internal_power rise when !RESET_B\|(!((IQ2)^(IQ3))) @ (4e-10)` | 2 | 2.885960e-14 | 2.885865e-14 | - | 9.536000e-19 | 1.354346e-15 | OK |  |
| `CLK internal_power fall when !RESET_B\|(!((IQ2)^(IQ3))) @ (4e-10)` | 2 | 4.264040e-14 | 4.259871e-14 | - | 4.169000e-17 | 1.903948e-15 | OK |  |
| `CLK internal_power fall when !(!RESET_B\|(!((IQ2)^(IQ3)))) @ (4e-10)` | 2 | 8.741650e-14 | 8.742096e-14 | - | -4.460000e-18 | 3.696838e-15 | OK |  |
| `D capacitance` | - | 4.293880e-14 | 4.294392e-14 | - | -5.116667e-18 | 1.308317e-15 | OK | 108; best 20 ps fall CLK=1 D=1 RESET_B=1 IQ1=1 IQ2=0 IQ3=0 = 4.244067e-15; worst 400 ps rise CLK=0 D=0 RESET_B=1 IQ1=0 IQ2=0 IQ3=0 = 4.294392e-14 |
| `D capacitance rise` | - | 4.293880e-14 | 4.294392e-14 | - | -5.116667e-18 | 1.308317e-15 | OK | 54; best 20 ps rise CLK=0 D=0 RESET_B=0 IQ1=0 IQ2=0 IQ3=0 = 4.267667e-15; worst 400 ps rise CLK=0 D=0 RESET_B=1 IQ1=0 IQ2=0 IQ3=0 = 4.294392e-14 |
| `D capacitance fall` | - | 3.468980e-14 | 3.468983e-14 | - | -3.333333e-20 | 1.060695e-15 | OK | 54; best 20 ps fall CLK=1 D=1 RESET_B=1 IQ1=1 IQ2=0 IQ3=0 = 4.244067e-15; worst 400 ps fall CLK=0 D=1 RESET_B=1 IQ1=1 IQ2=1 IQ3=1 = 3.468983e-14 |
| `D max_transition` | - | 2.368600e-10 | 2.313211e-10 | - | 5.538890e-12 | 1.356606e-11 | OK |  |
| `D<-CLK setup_rising constraint rise @ (3e-10, 3e-10)` | 1,1 | 1.875000e-11 | 1.793945e-11 | inf | 8.105469e-13 | 5.896973e-12 | OK |  |
| `D<-CLK setup_rising constraint fall @ (3e-10, 3e-10)` | 1,1 | 6.718750e-11 | 6.541504e-11 | inf | 1.772461e-12 | 8.270752e-12 | OK |  |
| `D<-CLK hold_rising constraint rise @ (3e-10, 3e-10)` | 1,1 | -4.687500e-12 | -3.898926e-12 | inf | -7.885742e-13 | 5.194946e-12 | OK |  |
| `D<-CLK hold_rising constraint fall @ (3e-10, 3e-10)` | 1,1 | -5.937500e-11 | -5.762695e-11 | inf | -1.748047e-12 | 7.881348e-12 | OK |  |
| `D internal_power rise when !CLK&RESET_B @ (4e-10)` | 2 | 7.603190e-15 | 7.602688e-15 | - | 5.015000e-19 | 5.041075e-16 | OK |  |
| `D internal_power fall when !CLK&RESET_B @ (4e-10)` | 2 | 5.715150e-14 | 5.715030e-14 | - | 1.200000e-18 | 2.486012e-15 | OK |  |
| `D internal_power rise when !CLK&!RESET_B @ (4e-10)` | 2 | -9.610010e-16 | -9.636528e-16 | - | 2.651800e-18 | 2.385461e-16 | OK |  |
| `D internal_power fall when !CLK&!RESET_B @ (4e-10)` | 2 | 5.479090e-15 | 5.481516e-15 | - | -2.426000e-18 | 4.192606e-16 | OK |  |
| `D internal_power rise when CLK&RESET_B @ (4e-10)` | 2 | -9.553790e-16 | -9.579288e-16 | - | 2.549800e-18 | 2.383172e-16 | OK |  |
| `D internal_power fall when CLK&RESET_B @ (4e-10)` | 2 | 5.482460e-15 | 5.483221e-15 | - | -7.615000e-19 | 4.193289e-16 | OK |  |
| `D internal_power rise when CLK&!RESET_B @ (4e-10)` | 2 | -9.610390e-16 | -9.526488e-16 | - | -8.390200e-18 | 2.381060e-16 | OK |  |
| `D internal_power fall when CLK&!RESET_B @ (4e-10)` | 2 | 5.479080e-15 | 5.483580e-15 | - | -4.500000e-18 | 4.193432e-16 | OK |  |
| `RESET_B capacitance` | - | 2.256380e-15 | 2.263600e-15 | - | -7.220000e-18 | 8.790800e-17 | OK | 108; best 20 ps rise CLK=0 D=1 RESET_B=0 IQ1=0 IQ2=0 IQ3=0 = 2.204100e-15; worst 20 ps fall CLK=1 D=0 RESET_B=1 IQ1=0 IQ2=0 IQ3=0 = 2.263600e-15 |
| `RESET_B capacitance rise` | - | 2.256380e-15 | 2.255025e-15 | - | 1.355000e-18 | 8.765075e-17 | OK | 12; best 20 ps rise CLK=0 D=1 RESET_B=0 IQ1=0 IQ2=0 IQ3=0 = 2.204100e-15; worst 400 ps rise CLK=1 D=0 RESET_B=0 IQ1=0 IQ2=0 IQ3=0 = 2.255025e-15 |
| `RESET_B capacitance fall` | - | 2.255450e-15 | 2.263600e-15 | - | -8.150000e-18 | 8.790800e-17 | OK | 96; best 20 ps fall CLK=0 D=1 RESET_B=1 IQ1=0 IQ2=1 IQ3=0 = 2.207350e-15; worst 20 ps fall CLK=1 D=0 RESET_B=1 IQ1=0 IQ2=0 IQ3=0 = 2.263600e-15 |
| `RESET_B max_transition` | - | 4.000000e-10 | 4.000000e-10 | - | 5.169879e-26 | 2.200000e-11 | OK |  |
| `RESET_B<-CLK recovery_rising constraint rise @ (3e-10, 3e-10)` | 1,1 | 5.334960e-10 | 5.326886e-10 | inf | 8.074188e-13 | 3.163443e-11 | OK |  |
| `RESET_B<-CLK removal_rising constraint rise @ (3e-10, 3e-10)` | 1,1 | -5.326170e-10 | -5.318103e-10 | - | -8.067320e-13 | 3.159051e-11 | OK |  |
| `RESET_B min_pulse_width fall @ (5e-11)` | 0 | 3.417810e-10 | 3.555915e-10 | - | -1.381047e-11 | 2.277957e-11 | OK | 2; best CLK=1 = 2.694404e-10; worst CLK=0 = 3.555915e-10 |
| `RESET_B internal_power rise when !CLK&!IQ1&!IQ2&!IQ3 @ (4e-10)` | 2 | 2.921160e-14 | 2.921274e-14 | - | -1.140000e-18 | 1.368510e-15 | OK |  |
| `RESET_B internal_power fall when !CLK&!IQ1&!IQ2&!IQ3 @ (4e-10)` | 2 | 5.160220e-14 | 5.160270e-14 | - | -5.000000e-19 | 2.264108e-15 | OK |  |
| `RESET_B internal_power rise when CLK&!IQ1&!IQ2&!IQ3 @ (4e-10)` | 2 | -3.193690e-16 | -2.219754e-16 | - | -9.739360e-17 | 2.088790e-16 | OK |  |
| `RESET_B internal_power fall when CLK&!IQ1&!IQ2&!IQ3 @ (4e-10)` | 2 | 1.446200e-14 | 1.446078e-14 | - | 1.220000e-18 | 7.784312e-16 | OK |  |
| `Q max_capacitance` | - | 1.000000e-13 | 1.000000e-13 | - | 0.000000e+00 | 5.100000e-15 | OK |  |
| `Q<-CLK rising_edge delay rise @ (4e-10, 1e-13)` | 2,3 | 6.439330e-10 | 6.433333e-10 | - | 5.996667e-13 | 2.130000e-11 | OK |  |
| `Q<-CLK rising_edge transition rise @ (4e-10, 1e-13)` | 2,3 | 3.142000e-10 | 3.141000e-10 | - | 1.000000e-13 | 1.042300e-11 | OK |  |
| `Q<-CLK rising_edge delay fall @ (4e-10, 1e-13)` | 2,3 | 5.915330e-10 | 5.911667e-10 | - | 3.663333e-13 | 1.973500e-11 | OK |  |
| `Q<-CLK rising_edge transition fall @ (4e-10, 1e-13)` | 2,3 | 2.560000e-10 | 2.558000e-10 | - | 2.000000e-13 | 8.674000e-12 | OK |  |
| `Q<-RESET_B clear delay fall @ (2e-11, 1e-15)` | 0,0 | 4.940100e-10 | 4.940000e-10 | - | 1.000000e-14 | 1.682000e-11 | OK | 2; best CLK=1 = 4.346000e-10; worst CLK=0 = 4.940000e-10 |
| `Q<-RESET_B clear transition fall @ (2e-11, 1e-15)` | 0,0 | 3.932000e-11 | 3.940000e-11 | - | -8.000000e-14 | 2.182000e-12 | OK | 2; best CLK=1 = 3.900000e-11; worst CLK=0 = 3.940000e-11 |
| `Q<-CLK internal_power rise @ (4e-10, 1e-13)` | 2,3 | 3.503400e-14 | 3.500160e-14 | - | 3.240000e-17 | 1.600064e-15 | OK |  |
| `Q<-CLK internal_power fall @ (4e-10, 1e-13)` | 2,3 | 3.379030e-14 | 3.376140e-14 | - | 2.890000e-17 | 1.550456e-15 | OK |  |
| `Q<-RESET_B internal_power fall @ (2e-11, 1e-15)` | 0,0 | 2.136500e-13 | 2.136708e-13 | - | -2.080000e-17 | 8.746832e-15 | OK | 2; best CLK=1 = 1.703028e-13; worst CLK=0 = 2.136708e-13 |
