# Independent bench, fixed list: irqsync_sync3r_x1_dh at fast

Liberty: `cells/irqsync_sync3r_x1_dh/irqsync_sync3r_x1_dh__fast_1p32V_m40C.lib`
sha256: `a5583d4610f8e0bf24223c07a3d12b3a2d8c125055378a952e6f00aafb3fd350`
Run: `python -m irqsync.verify.xbench --cells irqsync_sync2r_x1 irqsync_sync2r_x2 irqsync_sync2s_x1 irqsync_sync2s_x2 irqsync_sync3r_x1 irqsync_sync3r_x1_dh irqsync_sync3r_x2 irqsync_sync3s_x1 irqsync_sync3s_x2 irqsync_togglesync --corners fast --jobs 2 --report reports/xbench --run-dir /tmp/xbfull/rC` at commit 35715bdcda152b079d4a7be87b112826adec623d, 2026-12-17
Points: 60, 60 OK, 0 FAIL

Values in SI units (s, F, J, W); slope: d(clock-to-Q excess)/d(time) at a search's answer; conditions: how many, the best and the worst (worst-over-conditions entries).

| entry | at | Liberty | simulated | slope | error | limit | verdict | conditions |
|---|---|---|---|---|---|---|---|---|
| `(cell) leakage_power when !CLK&!D&!Q&!RESET_B` | - | 1.731990e-09 | 1.732162e-09 | - | -1.720800e-13 | 3.564324e-11 | OK |  |
| `(cell) leakage_power when !CLK&!D&!Q&RESET_B` | - | 1.855830e-09 | 1.855863e-09 | - | -3.291000e-14 | 3.811726e-11 | OK |  |
| `(cell) leakage_power when !CLK&!D&Q&RESET_B` | - | 1.820050e-09 | 1.820094e-09 | - | -4.355000e-14 | 3.740187e-11 | OK |  |
| `(cell) leakage_power when !CLK&D&!Q&!RESET_B` | - | 1.731460e-09 | 1.731515e-09 | - | -5.528000e-14 | 3.563031e-11 | OK |  |
| `(cell) leakage_power when !CLK&D&!Q&RESET_B` | - | 1.751890e-09 | 1.751968e-09 | - | -7.835000e-14 | 3.603937e-11 | OK |  |
| `(cell) leakage_power when !CLK&D&Q&RESET_B` | - | 1.716100e-09 | 1.716093e-09 | - | 6.940000e-15 | 3.532186e-11 | OK |  |
| `(cell) leakage_power when CLK&!D&!Q&!RESET_B` | - | 1.670640e-09 | 1.670673e-09 | - | -3.252000e-14 | 3.441345e-11 | OK |  |
| `(cell) leakage_power when CLK&!D&!Q&RESET_B` | - | 1.484160e-09 | 1.484208e-09 | - | -4.800000e-14 | 3.068416e-11 | OK |  |
| `(cell) leakage_power when CLK&!D&Q&RESET_B` | - | 1.453640e-09 | 1.453732e-09 | - | -9.184000e-14 | 3.007464e-11 | OK |  |
| `(cell) leakage_power when CLK&D&!Q&!RESET_B` | - | 1.670060e-09 | 1.670100e-09 | - | -3.964000e-14 | 3.440199e-11 | OK |  |
| `(cell) leakage_power when CLK&D&!Q&RESET_B` | - | 1.444200e-09 | 1.444283e-09 | - | -8.295000e-14 | 2.988566e-11 | OK |  |
| `(cell) leakage_power when CLK&D&Q&RESET_B` | - | 1.413670e-09 | 1.413829e-09 | - | -1.589000e-13 | 2.927658e-11 | OK |  |
| `(cell) cell_leakage_power` | - | 1.645310e-09 | 1.645377e-09 | - | -6.659000e-14 | 3.390753e-11 | OK |  |
| `CLK capacitance` | - | 3.097670e-15 | 3.102939e-15 | - | -5.269394e-18 | 1.130882e-16 | OK | 108; best 20 ps rise CLK=0 D=1 RESET_B=0 IQ1=0 IQ2=0 IQ3=0 = 2.468879e-15; worst 400 ps fall CLK=1 D=0 RESET_B=1 IQ1=1 IQ2=0 IQ3=1 = 3.102939e-15 |
| `CLK capacitance rise` | - | 3.088860e-15 | 3.093144e-15 | - | -4.283939e-18 | 1.127943e-16 | OK | 54; best 20 ps rise CLK=0 D=1 RESET_B=0 IQ1=0 IQ2=0 IQ3=0 = 2.468879e-15; worst 20 ps rise CLK=0 D=1 RESET_B=1 IQ1=1 IQ2=1 IQ3=1 = 3.093144e-15 |
| `CLK capacitance fall` | - | 3.097670e-15 | 3.102939e-15 | - | -5.269394e-18 | 1.130882e-16 | OK | 54; best 20 ps fall CLK=1 D=1 RESET_B=0 IQ1=0 IQ2=0 IQ3=0 = 2.503659e-15; worst 400 ps fall CLK=1 D=0 RESET_B=1 IQ1=1 IQ2=0 IQ3=1 = 3.102939e-15 |
| `CLK max_transition` | - | 4.000000e-10 | 4.000000e-10 | - | 5.169879e-26 | 2.200000e-11 | OK |  |
| `CLK minimum_period` | - | 4.960940e-10 | 4.953158e-10 | - | 7.781984e-13 | 1.985947e-11 | OK |  |
| `CLK min_pulse_width rise @ (5e-11)` | 0 | 1.151530e-10 | 1.154172e-10 | - | -2.642281e-13 | 1.077086e-11 | OK | 2; best new 1 = 1.146880e-10; worst new 0 = 1.154172e-10 |
| `CLK min_pulse_width fall @ (5e-11)` | 0 | 2.479650e-10 | 2.467963e-10 | - | 1.168695e-12 | 1.733982e-11 | OK | 2; best new 1 = 2.462120e-10; worst new 0 = 2.467963e-10 |
| `CLK internal_power rise when !RESET_B\|(!((IQ2)^(IQ3))) @ (4e-10)` | 2 | 3.639000e-14 | 3.639623e-14 | - | -6.230640e-18 | 1.655849e-15 | OK |  |
| `CLK internal_power fall when !RESET_B\|(!((IQ2)^(IQ3))) @ (4e-10)` | 2 | 5.740140e-14 | 5.734761e-14 | - | 5.378616e-17 | 2.493905e-15 | OK |  |
| `CLK internal_power fall when !(!RESET_B\|(!((IQ2)^(IQ3)))) @ (4e-10)` | 2 | 1.179480e-13 | 1.179501e-13 | - | -2.068500e-18 | 4.918003e-15 | OK |  |
| `D capacitance` | - | 5.224970e-14 | 5.225492e-14 | - | -5.224242e-18 | 1.587648e-15 | OK | 108; best 20 ps rise CLK=0 D=0 RESET_B=0 IQ1=0 IQ2=0 IQ3=0 = 4.338477e-15; worst 400 ps rise CLK=0 D=0 RESET_B=1 IQ1=0 IQ2=0 IQ3=0 = 5.225492e-14 |
| `D capacitance rise` | - | 5.224970e-14 | 5.225492e-14 | - | -5.224242e-18 | 1.587648e-15 | OK | 54; best 20 ps rise CLK=0 D=0 RESET_B=0 IQ1=0 IQ2=0 IQ3=0 = 4.338477e-15; worst 400 ps rise CLK=0 D=0 RESET_B=1 IQ1=0 IQ2=0 IQ3=0 = 5.225492e-14 |
| `D capacitance fall` | - | 4.269200e-14 | 4.269212e-14 | - | -1.212121e-19 | 1.300764e-15 | OK | 54; best 20 ps fall CLK=1 D=1 RESET_B=1 IQ1=1 IQ2=0 IQ3=0 = 4.368598e-15; worst 400 ps fall CLK=0 D=1 RESET_B=1 IQ1=0 IQ2=1 IQ3=1 = 4.269212e-14 |
| `D max_transition` | - | 1.908790e-10 | 1.831686e-10 | - | 7.710432e-12 | 1.115843e-11 | OK |  |
| `D<-CLK setup_rising constraint rise @ (3e-10, 3e-10)` | 1,1 | 4.375000e-11 | 4.205078e-11 | inf | 1.699219e-12 | 7.102539e-12 | OK |  |
| `D<-CLK setup_rising constraint fall @ (3e-10, 3e-10)` | 1,1 | 7.343750e-11 | 7.254150e-11 | inf | 8.959961e-13 | 8.627075e-12 | OK |  |
| `D<-CLK hold_rising constraint rise @ (3e-10, 3e-10)` | 1,1 | -3.437500e-11 | -3.354004e-11 | inf | -8.349609e-13 | 6.677002e-12 | OK |  |
| `D<-CLK hold_rising constraint fall @ (3e-10, 3e-10)` | 1,1 | -6.718750e-11 | -6.630127e-11 | inf | -8.862305e-13 | 8.315063e-12 | OK |  |
| `D internal_power rise when !CLK&RESET_B @ (4e-10)` | 2 | 1.812030e-14 | 1.811855e-14 | - | 1.749000e-18 | 9.247420e-16 | OK |  |
| `D internal_power fall when !CLK&RESET_B @ (4e-10)` | 2 | 9.384860e-14 | 9.384712e-14 | - | 1.484000e-18 | 3.953885e-15 | OK |  |
| `D internal_power rise when !CLK&!RESET_B @ (4e-10)` | 2 | 4.138710e-16 | 4.105174e-16 | - | 3.353640e-18 | 2.164207e-16 | OK |  |
| `D internal_power fall when !CLK&!RESET_B @ (4e-10)` | 2 | 8.502790e-15 | 8.505750e-15 | - | -2.960000e-18 | 5.402300e-16 | OK |  |
| `D internal_power rise when CLK&RESET_B @ (4e-10)` | 2 | 4.180580e-16 | 4.151557e-16 | - | 2.902325e-18 | 2.166062e-16 | OK |  |
| `D internal_power fall when CLK&RESET_B @ (4e-10)` | 2 | 8.505120e-15 | 8.506275e-15 | - | -1.154700e-18 | 5.402510e-16 | OK |  |
| `D internal_power rise when CLK&!RESET_B @ (4e-10)` | 2 | 4.136710e-16 | 4.227366e-16 | - | -9.065600e-18 | 2.169095e-16 | OK |  |
| `D internal_power fall when CLK&!RESET_B @ (4e-10)` | 2 | 8.502660e-15 | 8.507413e-15 | - | -4.753200e-18 | 5.402965e-16 | OK |  |
| `RESET_B capacitance` | - | 2.371760e-15 | 2.374515e-15 | - | -2.755152e-18 | 9.123545e-17 | OK | 108; best 20 ps rise CLK=0 D=1 RESET_B=0 IQ1=0 IQ2=0 IQ3=0 = 2.318167e-15; worst 20 ps fall CLK=0 D=0 RESET_B=1 IQ1=0 IQ2=0 IQ3=0 = 2.374515e-15 |
| `RESET_B capacitance rise` | - | 2.369810e-15 | 2.369470e-15 | - | 3.403030e-19 | 9.108409e-17 | OK | 12; best 20 ps rise CLK=0 D=1 RESET_B=0 IQ1=0 IQ2=0 IQ3=0 = 2.318167e-15; worst 20 ps rise CLK=0 D=0 RESET_B=0 IQ1=0 IQ2=0 IQ3=0 = 2.369470e-15 |
| `RESET_B capacitance fall` | - | 2.371760e-15 | 2.374515e-15 | - | -2.755152e-18 | 9.123545e-17 | OK | 96; best 20 ps fall CLK=0 D=1 RESET_B=1 IQ1=1 IQ2=1 IQ3=1 = 2.326977e-15; worst 20 ps fall CLK=0 D=0 RESET_B=1 IQ1=0 IQ2=0 IQ3=0 = 2.374515e-15 |
| `RESET_B max_transition` | - | 4.000000e-10 | 4.000000e-10 | - | 5.169879e-26 | 2.200000e-11 | OK |  |
| `RESET_B<-CLK recovery_rising constraint rise @ (3e-10, 3e-10)` | 1,1 | 4.031250e-10 | 4.017139e-10 | inf | 1.411133e-12 | 2.508569e-11 | OK |  |
| `RESET_B<-CLK removal_rising constraint rise @ (3e-10, 3e-10)` | 1,1 | -4.014650e-10 | -4.007607e-10 | - | -7.042695e-13 | 2.503804e-11 | OK |  |
| `RESET_B min_pulse_width fall @ (5e-11)` | 0 | 2.294600e-10 | 2.294600e-10 | - | 2.584939e-26 | 1.647300e-11 | OK | 2; best CLK=1 = 1.844386e-10; worst CLK=0 = 2.294600e-10 |
| `RESET_B internal_power rise when !CLK&!IQ1&!IQ2&!IQ3 @ (4e-10)` | 2 | 3.906110e-14 | 3.906184e-14 | - | -7.360000e-19 | 1.762473e-15 | OK |  |
| `RESET_B internal_power fall when !CLK&!IQ1&!IQ2&!IQ3 @ (4e-10)` | 2 | 6.757040e-14 | 6.757496e-14 | - | -4.558000e-18 | 2.902998e-15 | OK |  |
| `RESET_B internal_power rise when CLK&!IQ1&!IQ2&!IQ3 @ (4e-10)` | 2 | 1.531810e-16 | 2.549184e-16 | - | -1.017374e-16 | 2.101967e-16 | OK |  |
| `RESET_B internal_power fall when CLK&!IQ1&!IQ2&!IQ3 @ (4e-10)` | 2 | 2.043370e-14 | 2.043261e-14 | - | 1.090000e-18 | 1.017304e-15 | OK |  |
| `Q max_capacitance` | - | 1.000000e-13 | 1.000000e-13 | - | 0.000000e+00 | 5.100000e-15 | OK |  |
| `Q<-CLK rising_edge delay rise @ (4e-10, 1e-13)` | 2,3 | 5.730330e-10 | 5.721333e-10 | - | 8.996667e-13 | 1.916400e-11 | OK |  |
| `Q<-CLK rising_edge transition rise @ (4e-10, 1e-13)` | 2,3 | 3.913000e-10 | 3.912000e-10 | - | 1.000000e-13 | 1.273600e-11 | OK |  |
| `Q<-CLK rising_edge delay fall @ (4e-10, 1e-13)` | 2,3 | 5.112330e-10 | 5.108667e-10 | - | 3.663333e-13 | 1.732600e-11 | OK |  |
| `Q<-CLK rising_edge transition fall @ (4e-10, 1e-13)` | 2,3 | 3.226000e-10 | 3.226000e-10 | - | -5.169879e-25 | 1.067800e-11 | OK |  |
| `Q<-RESET_B clear delay fall @ (2e-11, 1e-15)` | 0,0 | 3.263000e-10 | 3.263000e-10 | - | 1.240771e-24 | 1.178900e-11 | OK | 2; best CLK=1 = 2.851000e-10; worst CLK=0 = 3.263000e-10 |
| `Q<-RESET_B clear transition fall @ (2e-11, 1e-15)` | 0,0 | 2.424000e-11 | 2.430000e-11 | - | -6.000000e-14 | 1.729000e-12 | OK | 2; best CLK=1 = 2.400000e-11; worst CLK=0 = 2.430000e-11 |
| `Q<-CLK internal_power rise @ (4e-10, 1e-13)` | 2,3 | 4.085930e-14 | 4.074180e-14 | - | 1.175000e-16 | 1.829672e-15 | OK |  |
| `Q<-CLK internal_power fall @ (4e-10, 1e-13)` | 2,3 | 3.927500e-14 | 3.913061e-14 | - | 1.443920e-16 | 1.765224e-15 | OK |  |
| `Q<-RESET_B internal_power fall @ (2e-11, 1e-15)` | 0,0 | 2.681450e-13 | 2.681831e-13 | - | -3.808000e-17 | 1.092732e-14 | OK | 2; best CLK=1 = 2.127919e-13; worst CLK=0 = 2.681831e-13 |
