# Independent bench, fixed list: irqsync_sync3r_x1_dh at typ

Liberty: `cells/irqsync_sync3r_x1_dh/irqsync_sync3r_x1_dh__typ_1p20V_25C.lib`
sha256: `be7d4bca4eaddc937a63ff1fba16335d1fa9fd6359b06a54bf875242fdc37eea`
Run: `python -m irqsync.verify.xbench --cells irqsync_sync2r_x1 irqsync_sync2r_x2 irqsync_sync2s_x1 irqsync_sync2s_x2 irqsync_sync3r_x1 irqsync_sync3r_x1_dh irqsync_sync3r_x2 irqsync_sync3s_x1 irqsync_sync3s_x2 irqsync_togglesync --corners typ --jobs 2 --report reports/xbench --run-dir /tmp/xbfull/rB` at commit 35715bdcda152b079d4a7be87b112826adec623d, 2026-12-17
Points: 60, 60 OK, 0 FAIL

Values in SI units (s, F, J, W); slope: d(clock-to-Q excess)/d(time) at a search's answer; conditions: how many, the best and the worst (worst-over-conditions entries).

| entry | at | Liberty | simulated | slope | error | limit | verdict | conditions |
|---|---|---|---|---|---|---|---|---|
| `(cell) leakage_power when !CLK&!D&!Q&!RESET_B` | - | 8.480970e-10 | 8.480970e-10 | - | 0.000000e+00 | 1.796194e-11 | OK |  |
| `(cell) leakage_power when !CLK&!D&!Q&RESET_B` | - | 9.803420e-10 | 9.803050e-10 | - | 3.698000e-14 | 2.060610e-11 | OK |  |
| `(cell) leakage_power when !CLK&!D&Q&RESET_B` | - | 9.509410e-10 | 9.509356e-10 | - | 5.380000e-15 | 2.001871e-11 | OK |  |
| `(cell) leakage_power when !CLK&D&!Q&!RESET_B` | - | 9.116230e-10 | 9.116226e-10 | - | 4.000000e-16 | 1.923245e-11 | OK |  |
| `(cell) leakage_power when !CLK&D&!Q&RESET_B` | - | 9.733860e-10 | 9.734409e-10 | - | -5.493000e-14 | 2.046882e-11 | OK |  |
| `(cell) leakage_power when !CLK&D&Q&RESET_B` | - | 9.439790e-10 | 9.439897e-10 | - | -1.072000e-14 | 1.987979e-11 | OK |  |
| `(cell) leakage_power when CLK&!D&!Q&!RESET_B` | - | 8.056060e-10 | 8.057082e-10 | - | -1.022000e-13 | 1.711416e-11 | OK |  |
| `(cell) leakage_power when CLK&!D&!Q&RESET_B` | - | 9.455390e-10 | 9.455987e-10 | - | -5.974000e-14 | 1.991197e-11 | OK |  |
| `(cell) leakage_power when CLK&!D&Q&RESET_B` | - | 9.280720e-10 | 9.280698e-10 | - | 2.170000e-15 | 1.956140e-11 | OK |  |
| `(cell) leakage_power when CLK&D&!Q&!RESET_B` | - | 8.692170e-10 | 8.692682e-10 | - | -5.124000e-14 | 1.838536e-11 | OK |  |
| `(cell) leakage_power when CLK&D&!Q&RESET_B` | - | 9.337030e-10 | 9.337531e-10 | - | -5.006000e-14 | 1.967506e-11 | OK |  |
| `(cell) leakage_power when CLK&D&Q&RESET_B` | - | 9.162440e-10 | 9.162561e-10 | - | -1.213000e-14 | 1.932512e-11 | OK |  |
| `(cell) cell_leakage_power` | - | 9.172290e-10 | 9.172538e-10 | - | -2.475750e-14 | 1.934508e-11 | OK |  |
| `CLK capacitance` | - | 2.943670e-15 | 2.948817e-15 | - | -5.146667e-18 | 1.084645e-16 | OK | 108; best 20 ps rise CLK=0 D=0 RESET_B=0 IQ1=0 IQ2=0 IQ3=0 = 2.323658e-15; worst 400 ps fall CLK=1 D=0 RESET_B=1 IQ1=1 IQ2=0 IQ3=1 = 2.948817e-15 |
| `CLK capacitance rise` | - | 2.935180e-15 | 2.942575e-15 | - | -7.395000e-18 | 1.082772e-16 | OK | 54; best 20 ps rise CLK=0 D=0 RESET_B=0 IQ1=0 IQ2=0 IQ3=0 = 2.323658e-15; worst 20 ps rise CLK=0 D=1 RESET_B=1 IQ1=0 IQ2=0 IQ3=0 = 2.942575e-15 |
| `CLK capacitance fall` | - | 2.943670e-15 | 2.948817e-15 | - | -5.146667e-18 | 1.084645e-16 | OK | 54; best 20 ps fall CLK=1 D=1 RESET_B=0 IQ1=0 IQ2=0 IQ3=0 = 2.336292e-15; worst 400 ps fall CLK=1 D=0 RESET_B=1 IQ1=1 IQ2=0 IQ3=1 = 2.948817e-15 |
| `CLK max_transition` | - | 4.000000e-10 | 4.000000e-10 | - | 5.169879e-26 | 2.200000e-11 | OK |  |
| `CLK minimum_period` | - | 7.552080e-10 | 7.542274e-10 | - | 9.806312e-13 | 2.762682e-11 | OK |  |
| `CLK min_pulse_width rise @ (5e-11)` | 0 | 1.566570e-10 | 1.576830e-10 | - | -1.026027e-12 | 1.295073e-11 | OK | 2; best new 1 = 1.551180e-10; worst new 0 = 1.576830e-10 |
| `CLK min_pulse_width fall @ (5e-11)` | 0 | 3.752440e-10 | 3.745602e-10 | - | 6.837844e-13 | 2.372801e-11 | OK | 2; best new 1 = 3.745602e-10; worst new 1 = 3.745602e-10 |
| `CLK internal_power rise when !RESET_B\|(!((IQ2)^(IQ3))) @ (4e-10)` | 2 | 2.854120e-14 | 2.854026e-14 | - | 9.448000e-19 | 1.341610e-15 | OK |  |
| `CLK internal_power fall when !RESET_B\|(!((IQ2)^(IQ3))) @ (4e-10)` | 2 | 4.362510e-14 | 4.358348e-14 | - | 4.161720e-17 | 1.943339e-15 | OK |  |
| `CLK internal_power fall when !(!RESET_B\|(!((IQ2)^(IQ3)))) @ (4e-10)` | 2 | 8.904610e-14 | 8.905053e-14 | - | -4.430000e-18 | 3.762021e-15 | OK |  |
| `D capacitance` | - | 4.307470e-14 | 4.307975e-14 | - | -5.050000e-18 | 1.312392e-15 | OK | 108; best 20 ps fall CLK=1 D=1 RESET_B=1 IQ1=1 IQ2=0 IQ3=0 = 4.263775e-15; worst 400 ps rise CLK=0 D=0 RESET_B=1 IQ1=0 IQ2=0 IQ3=0 = 4.307975e-14 |
| `D capacitance rise` | - | 4.307470e-14 | 4.307975e-14 | - | -5.050000e-18 | 1.312392e-15 | OK | 54; best 20 ps rise CLK=1 D=0 RESET_B=1 IQ1=1 IQ2=0 IQ3=1 = 4.281525e-15; worst 400 ps rise CLK=0 D=0 RESET_B=1 IQ1=0 IQ2=0 IQ3=0 = 4.307975e-14 |
| `D capacitance fall` | - | 3.470980e-14 | 3.470975e-14 | - | 5.000000e-20 | 1.061293e-15 | OK | 54; best 20 ps fall CLK=1 D=1 RESET_B=1 IQ1=1 IQ2=0 IQ3=0 = 4.263775e-15; worst 400 ps fall CLK=0 D=1 RESET_B=1 IQ1=1 IQ2=1 IQ3=1 = 3.470975e-14 |
| `D max_transition` | - | 2.355590e-10 | 2.298584e-10 | - | 5.700566e-12 | 1.349292e-11 | OK |  |
| `D<-CLK setup_rising constraint rise @ (3e-10, 3e-10)` | 1,1 | 1.718750e-11 | 1.476318e-11 | inf | 2.424316e-12 | 5.738159e-12 | OK |  |
| `D<-CLK setup_rising constraint fall @ (3e-10, 3e-10)` | 1,1 | 6.562500e-11 | 6.297363e-11 | inf | 2.651367e-12 | 8.148682e-12 | OK |  |
| `D<-CLK hold_rising constraint rise @ (3e-10, 3e-10)` | 1,1 | -1.562500e-12 | -1.562500e-12 | inf | 8.077936e-28 | 5.078125e-12 | OK |  |
| `D<-CLK hold_rising constraint fall @ (3e-10, 3e-10)` | 1,1 | -5.781250e-11 | -5.606934e-11 | inf | -1.743164e-12 | 7.803467e-12 | OK |  |
| `D internal_power rise when !CLK&RESET_B @ (4e-10)` | 2 | 7.666330e-15 | 7.665735e-15 | - | 5.950000e-19 | 5.066294e-16 | OK |  |
| `D internal_power fall when !CLK&RESET_B @ (4e-10)` | 2 | 5.717560e-14 | 5.717429e-14 | - | 1.315000e-18 | 2.486971e-15 | OK |  |
| `D internal_power rise when !CLK&!RESET_B @ (4e-10)` | 2 | -9.672040e-16 | -9.699516e-16 | - | 2.747600e-18 | 2.387981e-16 | OK |  |
| `D internal_power fall when !CLK&!RESET_B @ (4e-10)` | 2 | 5.480770e-15 | 5.483256e-15 | - | -2.486000e-18 | 4.193302e-16 | OK |  |
| `D internal_power rise when CLK&RESET_B @ (4e-10)` | 2 | -9.615610e-16 | -9.641679e-16 | - | 2.606900e-18 | 2.385667e-16 | OK |  |
| `D internal_power fall when CLK&RESET_B @ (4e-10)` | 2 | 5.484160e-15 | 5.484961e-15 | - | -8.015000e-19 | 4.193985e-16 | OK |  |
| `D internal_power rise when CLK&!RESET_B @ (4e-10)` | 2 | -9.672420e-16 | -9.588312e-16 | - | -8.410800e-18 | 2.383532e-16 | OK |  |
| `D internal_power fall when CLK&!RESET_B @ (4e-10)` | 2 | 5.480750e-15 | 5.485260e-15 | - | -4.510000e-18 | 4.194104e-16 | OK |  |
| `RESET_B capacitance` | - | 2.268020e-15 | 2.275242e-15 | - | -7.221667e-18 | 8.825725e-17 | OK | 108; best 20 ps rise CLK=0 D=1 RESET_B=0 IQ1=0 IQ2=0 IQ3=0 = 2.215700e-15; worst 20 ps fall CLK=1 D=0 RESET_B=1 IQ1=0 IQ2=0 IQ3=0 = 2.275242e-15 |
| `RESET_B capacitance rise` | - | 2.268020e-15 | 2.266742e-15 | - | 1.278333e-18 | 8.800225e-17 | OK | 12; best 20 ps rise CLK=0 D=1 RESET_B=0 IQ1=0 IQ2=0 IQ3=0 = 2.215700e-15; worst 400 ps rise CLK=1 D=0 RESET_B=0 IQ1=0 IQ2=0 IQ3=0 = 2.266742e-15 |
| `RESET_B capacitance fall` | - | 2.267050e-15 | 2.275242e-15 | - | -8.191667e-18 | 8.825725e-17 | OK | 96; best 20 ps fall CLK=0 D=1 RESET_B=1 IQ1=0 IQ2=1 IQ3=0 = 2.217508e-15; worst 20 ps fall CLK=1 D=0 RESET_B=1 IQ1=0 IQ2=0 IQ3=0 = 2.275242e-15 |
| `RESET_B max_transition` | - | 4.000000e-10 | 4.000000e-10 | - | 5.169879e-26 | 2.200000e-11 | OK |  |
| `RESET_B<-CLK recovery_rising constraint rise @ (3e-10, 3e-10)` | 1,1 | 5.496090e-10 | 5.496090e-10 | inf | 0.000000e+00 | 3.248045e-11 | OK |  |
| `RESET_B<-CLK removal_rising constraint rise @ (3e-10, 3e-10)` | 1,1 | -5.475590e-10 | -5.483774e-10 | - | 8.184055e-13 | 3.241887e-11 | OK |  |
| `RESET_B min_pulse_width fall @ (5e-11)` | 0 | 3.461430e-10 | 3.454820e-10 | - | 6.610492e-13 | 2.227410e-11 | OK | 2; best CLK=1 = 2.767328e-10; worst CLK=0 = 3.454820e-10 |
| `RESET_B internal_power rise when !CLK&!IQ1&!IQ2&!IQ3 @ (4e-10)` | 2 | 3.033230e-14 | 3.033354e-14 | - | -1.240000e-18 | 1.413342e-15 | OK |  |
| `RESET_B internal_power fall when !CLK&!IQ1&!IQ2&!IQ3 @ (4e-10)` | 2 | 5.281530e-14 | 5.281584e-14 | - | -5.400000e-19 | 2.312634e-15 | OK |  |
| `RESET_B internal_power rise when CLK&!IQ1&!IQ2&!IQ3 @ (4e-10)` | 2 | -3.319250e-16 | -2.345640e-16 | - | -9.736100e-17 | 2.093826e-16 | OK |  |
| `RESET_B internal_power fall when CLK&!IQ1&!IQ2&!IQ3 @ (4e-10)` | 2 | 1.579480e-14 | 1.579362e-14 | - | 1.180000e-18 | 8.317448e-16 | OK |  |
| `Q max_capacitance` | - | 6.452570e-14 | 6.494233e-14 | - | -4.166272e-16 | 3.347116e-15 | OK |  |
| `Q<-CLK rising_edge delay rise @ (4e-10, 1e-13)` | 2,3 | 8.346330e-10 | 8.340333e-10 | - | 5.996667e-13 | 2.702100e-11 | OK |  |
| `Q<-CLK rising_edge transition rise @ (4e-10, 1e-13)` | 2,3 | 6.085000e-10 | 6.085000e-10 | - | 1.654361e-24 | 1.925500e-11 | OK |  |
| `Q<-CLK rising_edge delay fall @ (4e-10, 1e-13)` | 2,3 | 7.289330e-10 | 7.286667e-10 | - | 2.663333e-13 | 2.386000e-11 | OK |  |
| `Q<-CLK rising_edge transition fall @ (4e-10, 1e-13)` | 2,3 | 4.732000e-10 | 4.732000e-10 | - | 2.171349e-24 | 1.519600e-11 | OK |  |
| `Q<-RESET_B clear delay fall @ (2e-11, 1e-15)` | 0,0 | 4.917800e-10 | 4.918000e-10 | - | -2.000000e-14 | 1.675400e-11 | OK | 2; best CLK=1 = 4.337000e-10; worst CLK=0 = 4.918000e-10 |
| `Q<-RESET_B clear transition fall @ (2e-11, 1e-15)` | 0,0 | 3.613000e-11 | 3.620000e-11 | - | -7.000000e-14 | 2.086000e-12 | OK | 2; best CLK=1 = 3.580000e-11; worst CLK=0 = 3.620000e-11 |
| `Q<-CLK internal_power rise @ (4e-10, 1e-13)` | 2,3 | 3.186600e-14 | 3.183000e-14 | - | 3.600000e-17 | 1.473200e-15 | OK |  |
| `Q<-CLK internal_power fall @ (4e-10, 1e-13)` | 2,3 | 3.079600e-14 | 3.079596e-14 | - | 4.000000e-20 | 1.431838e-15 | OK |  |
| `Q<-RESET_B internal_power fall @ (2e-11, 1e-15)` | 0,0 | 2.124490e-13 | 2.124708e-13 | - | -2.180000e-17 | 8.698832e-15 | OK | 2; best CLK=1 = 1.697352e-13; worst CLK=0 = 2.124708e-13 |
