# Independent bench, fixed list: irqsync_togglesync at typ

Liberty: `cells/irqsync_togglesync/irqsync_togglesync__typ_1p20V_25C.lib`
sha256: `04b6baca5e78f192d4b538e40774c9cf1c04fd4ac829563ff3b95401d35d7fd9`
Run: `python -m irqsync.verify.xbench --cells irqsync_sync2r_x1 irqsync_sync2r_x2 irqsync_sync2s_x1 irqsync_sync2s_x2 irqsync_sync3r_x1 irqsync_sync3r_x1_dh irqsync_sync3r_x2 irqsync_sync3s_x1 irqsync_sync3s_x2 irqsync_togglesync --corners typ --jobs 2 --report reports/xbench --run-dir /tmp/xbfull/rB` at commit 35715bdcda152b079d4a7be87b112826adec623d, 2026-12-17
Points: 60, 60 OK, 0 FAIL

Values in SI units (s, F, J, W); slope: d(clock-to-Q excess)/d(time) at a search's answer; conditions: how many, the best and the worst (worst-over-conditions entries).

| entry | at | Liberty | simulated | slope | error | limit | verdict | conditions |
|---|---|---|---|---|---|---|---|---|
| `(cell) leakage_power when !CLK&!P&!RESET_B&!T` | - | 9.837000e-10 | 9.836867e-10 | - | 1.332000e-14 | 2.067373e-11 | OK |  |
| `(cell) leakage_power when !CLK&!P&!RESET_B&T` | - | 1.047260e-09 | 1.047265e-09 | - | -4.720000e-15 | 2.194529e-11 | OK |  |
| `(cell) leakage_power when !CLK&!P&RESET_B&!T` | - | 1.104870e-09 | 1.104855e-09 | - | 1.512000e-14 | 2.309710e-11 | OK |  |
| `(cell) leakage_power when !CLK&!P&RESET_B&T` | - | 1.097590e-09 | 1.097575e-09 | - | 1.465000e-14 | 2.295151e-11 | OK |  |
| `(cell) leakage_power when !CLK&P&RESET_B&!T` | - | 1.112340e-09 | 1.112336e-09 | - | 3.990000e-15 | 2.324672e-11 | OK |  |
| `(cell) leakage_power when !CLK&P&RESET_B&T` | - | 1.105060e-09 | 1.105070e-09 | - | -9.980000e-15 | 2.310140e-11 | OK |  |
| `(cell) leakage_power when CLK&!P&!RESET_B&!T` | - | 9.412630e-10 | 9.412247e-10 | - | 3.832000e-14 | 1.982449e-11 | OK |  |
| `(cell) leakage_power when CLK&!P&!RESET_B&T` | - | 1.004830e-09 | 1.004786e-09 | - | 4.444000e-14 | 2.109571e-11 | OK |  |
| `(cell) leakage_power when CLK&!P&RESET_B&!T` | - | 1.044290e-09 | 1.044274e-09 | - | 1.604000e-14 | 2.188548e-11 | OK |  |
| `(cell) leakage_power when CLK&!P&RESET_B&T` | - | 1.032460e-09 | 1.032440e-09 | - | 1.975000e-14 | 2.164880e-11 | OK |  |
| `(cell) leakage_power when CLK&P&RESET_B&!T` | - | 1.115240e-09 | 1.115205e-09 | - | 3.509000e-14 | 2.330410e-11 | OK |  |
| `(cell) leakage_power when CLK&P&RESET_B&T` | - | 1.103410e-09 | 1.103429e-09 | - | -1.877000e-14 | 2.306858e-11 | OK |  |
| `(cell) cell_leakage_power` | - | 1.057690e-09 | 1.057679e-09 | - | 1.118750e-14 | 2.215358e-11 | OK |  |
| `CLK capacitance` | - | 2.943440e-15 | 2.948358e-15 | - | -4.918333e-18 | 1.084508e-16 | OK | 108; best 20 ps rise CLK=0 T=0 RESET_B=0 IQ1=0 IQ2=0 IQ3=0 = 2.322208e-15; worst 400 ps fall CLK=1 T=1 RESET_B=1 IQ1=0 IQ2=1 IQ3=1 = 2.948358e-15 |
| `CLK capacitance rise` | - | 2.933600e-15 | 2.941025e-15 | - | -7.425000e-18 | 1.082307e-16 | OK | 54; best 20 ps rise CLK=0 T=0 RESET_B=0 IQ1=0 IQ2=0 IQ3=0 = 2.322208e-15; worst 20 ps rise CLK=0 T=1 RESET_B=1 IQ1=0 IQ2=0 IQ3=0 = 2.941025e-15 |
| `CLK capacitance fall` | - | 2.943440e-15 | 2.948358e-15 | - | -4.918333e-18 | 1.084508e-16 | OK | 54; best 20 ps fall CLK=1 T=1 RESET_B=0 IQ1=0 IQ2=0 IQ3=0 = 2.335783e-15; worst 400 ps fall CLK=1 T=1 RESET_B=1 IQ1=0 IQ2=1 IQ3=1 = 2.948358e-15 |
| `CLK max_transition` | - | 4.000000e-10 | 4.000000e-10 | - | 5.169879e-26 | 2.200000e-11 | OK |  |
| `CLK minimum_period` | - | 7.382810e-10 | 7.373136e-10 | - | 9.674070e-13 | 2.711941e-11 | OK |  |
| `CLK min_pulse_width rise @ (5e-11)` | 0 | 1.635740e-10 | 1.640924e-10 | - | -5.184172e-13 | 1.326093e-11 | OK | 2; best new 1 = 1.609819e-10; worst new 0 = 1.640924e-10 |
| `CLK min_pulse_width fall @ (5e-11)` | 0 | 3.683270e-10 | 3.676486e-10 | - | 6.783805e-13 | 2.338243e-11 | OK | 2; best new 1 = 3.676486e-10; worst new 1 = 3.676486e-10 |
| `CLK internal_power rise when !RESET_B\|(!(((IQ1^IQ2))^((IQ2^IQ3)))) @ (4e-10)` | 2 | 3.781800e-14 | 3.781696e-14 | - | 1.039200e-18 | 1.712678e-15 | OK |  |
| `CLK internal_power fall when !RESET_B\|(!(((IQ1^IQ2))^((IQ2^IQ3)))) @ (4e-10)` | 2 | 5.658310e-14 | 5.654115e-14 | - | 4.195000e-17 | 2.461646e-15 | OK |  |
| `CLK internal_power fall when !(!RESET_B\|(!(((IQ1^IQ2))^((IQ2^IQ3))))) @ (4e-10)` | 2 | 7.030150e-14 | 7.030621e-14 | - | -4.715000e-18 | 3.012249e-15 | OK |  |
| `T capacitance` | - | 4.297520e-14 | 4.298033e-14 | - | -5.133333e-18 | 1.309410e-15 | OK | 108; best 20 ps fall CLK=1 T=1 RESET_B=1 IQ1=1 IQ2=0 IQ3=0 = 4.271608e-15; worst 400 ps rise CLK=0 T=0 RESET_B=1 IQ1=0 IQ2=0 IQ3=0 = 4.298033e-14 |
| `T capacitance rise` | - | 4.297520e-14 | 4.298033e-14 | - | -5.133333e-18 | 1.309410e-15 | OK | 54; best 20 ps rise CLK=0 T=0 RESET_B=0 IQ1=0 IQ2=0 IQ3=0 = 4.295108e-15; worst 400 ps rise CLK=0 T=0 RESET_B=1 IQ1=0 IQ2=0 IQ3=0 = 4.298033e-14 |
| `T capacitance fall` | - | 3.472590e-14 | 3.472592e-14 | - | -1.666667e-20 | 1.061777e-15 | OK | 54; best 20 ps fall CLK=1 T=1 RESET_B=1 IQ1=1 IQ2=0 IQ3=0 = 4.271608e-15; worst 400 ps fall CLK=0 T=1 RESET_B=1 IQ1=1 IQ2=1 IQ3=1 = 3.472592e-14 |
| `T max_transition` | - | 2.372960e-10 | 2.317992e-10 | - | 5.496752e-12 | 1.358996e-11 | OK |  |
| `T<-CLK setup_rising constraint rise @ (3e-10, 3e-10)` | 1,1 | 1.875000e-11 | 1.712891e-11 | inf | 1.621094e-12 | 5.856445e-12 | OK |  |
| `T<-CLK setup_rising constraint fall @ (3e-10, 3e-10)` | 1,1 | 6.718750e-11 | 6.541504e-11 | inf | 1.772461e-12 | 8.270752e-12 | OK |  |
| `T<-CLK hold_rising constraint rise @ (3e-10, 3e-10)` | 1,1 | -4.687500e-12 | -3.110352e-12 | inf | -1.577148e-12 | 5.155518e-12 | OK |  |
| `T<-CLK hold_rising constraint fall @ (3e-10, 3e-10)` | 1,1 | -5.937500e-11 | -5.762695e-11 | inf | -1.748047e-12 | 7.881348e-12 | OK |  |
| `T internal_power rise when !CLK&RESET_B @ (4e-10)` | 2 | 7.594220e-15 | 7.593715e-15 | - | 5.045000e-19 | 5.037486e-16 | OK |  |
| `T internal_power fall when !CLK&RESET_B @ (4e-10)` | 2 | 5.717850e-14 | 5.717730e-14 | - | 1.200000e-18 | 2.487092e-15 | OK |  |
| `T internal_power rise when !CLK&!RESET_B @ (4e-10)` | 2 | -9.671960e-16 | -9.698328e-16 | - | 2.636800e-18 | 2.387933e-16 | OK |  |
| `T internal_power fall when !CLK&!RESET_B @ (4e-10)` | 2 | 5.492590e-15 | 5.494992e-15 | - | -2.402000e-18 | 4.197997e-16 | OK |  |
| `T internal_power rise when CLK&RESET_B @ (4e-10)` | 2 | -9.615110e-16 | -9.640783e-16 | - | 2.567350e-18 | 2.385631e-16 | OK |  |
| `T internal_power fall when CLK&RESET_B @ (4e-10)` | 2 | 5.496020e-15 | 5.496750e-15 | - | -7.300000e-19 | 4.198700e-16 | OK |  |
| `T internal_power rise when CLK&!RESET_B @ (4e-10)` | 2 | -9.672320e-16 | -9.588468e-16 | - | -8.385200e-18 | 2.383539e-16 | OK |  |
| `T internal_power fall when CLK&!RESET_B @ (4e-10)` | 2 | 5.492570e-15 | 5.497068e-15 | - | -4.498000e-18 | 4.198827e-16 | OK |  |
| `RESET_B capacitance` | - | 2.271860e-15 | 2.279100e-15 | - | -7.240000e-18 | 8.837300e-17 | OK | 108; best 20 ps rise CLK=0 T=1 RESET_B=0 IQ1=0 IQ2=0 IQ3=0 = 2.219125e-15; worst 20 ps fall CLK=1 T=0 RESET_B=1 IQ1=0 IQ2=0 IQ3=0 = 2.279100e-15 |
| `RESET_B capacitance rise` | - | 2.271860e-15 | 2.270500e-15 | - | 1.360000e-18 | 8.811500e-17 | OK | 12; best 20 ps rise CLK=0 T=1 RESET_B=0 IQ1=0 IQ2=0 IQ3=0 = 2.219125e-15; worst 400 ps rise CLK=1 T=0 RESET_B=0 IQ1=0 IQ2=0 IQ3=0 = 2.270500e-15 |
| `RESET_B capacitance fall` | - | 2.270930e-15 | 2.279100e-15 | - | -8.170000e-18 | 8.837300e-17 | OK | 96; best 20 ps fall CLK=0 T=1 RESET_B=1 IQ1=0 IQ2=1 IQ3=0 = 2.222200e-15; worst 20 ps fall CLK=1 T=0 RESET_B=1 IQ1=0 IQ2=0 IQ3=0 = 2.279100e-15 |
| `RESET_B max_transition` | - | 4.000000e-10 | 4.000000e-10 | - | 5.169879e-26 | 2.200000e-11 | OK |  |
| `RESET_B<-CLK recovery_rising constraint rise @ (3e-10, 3e-10)` | 1,1 | 5.349610e-10 | 5.341524e-10 | inf | 8.085633e-13 | 3.170762e-11 | OK |  |
| `RESET_B<-CLK removal_rising constraint rise @ (3e-10, 3e-10)` | 1,1 | -5.326170e-10 | -5.334237e-10 | - | 8.067320e-13 | 3.167119e-11 | OK |  |
| `RESET_B min_pulse_width fall @ (5e-11)` | 0 | 3.417810e-10 | 3.417810e-10 | - | 0.000000e+00 | 2.208905e-11 | OK | 2; best CLK=1 = 2.661522e-10; worst CLK=0 = 3.417810e-10 |
| `RESET_B internal_power rise when !CLK&!IQ1&!IQ2&!IQ3 @ (4e-10)` | 2 | 2.936090e-14 | 2.936214e-14 | - | -1.240000e-18 | 1.374486e-15 | OK |  |
| `RESET_B internal_power fall when !CLK&!IQ1&!IQ2&!IQ3 @ (4e-10)` | 2 | 5.166680e-14 | 5.166732e-14 | - | -5.200000e-19 | 2.266693e-15 | OK |  |
| `RESET_B internal_power rise when CLK&!IQ1&!IQ2&!IQ3 @ (4e-10)` | 2 | -3.282790e-16 | -2.308866e-16 | - | -9.739240e-17 | 2.092355e-16 | OK |  |
| `RESET_B internal_power fall when CLK&!IQ1&!IQ2&!IQ3 @ (4e-10)` | 2 | 1.447530e-14 | 1.447410e-14 | - | 1.200000e-18 | 7.789640e-16 | OK |  |
| `P max_capacitance` | - | 6.480410e-14 | 6.500148e-14 | - | -1.973848e-16 | 3.350074e-15 | OK |  |
| `P<-CLK rising_edge delay rise @ (4e-10, 1e-13)` | 2,3 | 1.005370e-09 | 1.004050e-09 | - | 1.320000e-12 | 3.212150e-11 | OK |  |
| `P<-CLK rising_edge transition rise @ (4e-10, 1e-13)` | 2,3 | 6.076000e-10 | 6.076000e-10 | - | 6.203855e-25 | 1.922800e-11 | OK |  |
| `P<-CLK rising_edge delay fall @ (4e-10, 1e-13)` | 2,3 | 8.949330e-10 | 8.931333e-10 | - | 1.799667e-12 | 2.879400e-11 | OK |  |
| `P<-CLK rising_edge transition fall @ (4e-10, 1e-13)` | 2,3 | 4.732000e-10 | 4.731000e-10 | - | 1.000000e-13 | 1.519300e-11 | OK |  |
| `P<-RESET_B clear delay fall @ (2e-11, 1e-15)` | 0,0 | 6.731800e-10 | 6.732000e-10 | - | -2.000000e-14 | 2.219600e-11 | OK | 2; best CLK=1 = 6.106100e-10; worst CLK=0 = 6.732000e-10 |
| `P<-RESET_B clear transition fall @ (2e-11, 1e-15)` | 0,0 | 3.195000e-11 | 3.200000e-11 | - | -5.000000e-14 | 1.960000e-12 | OK | 2; best CLK=1 = 3.198000e-11; worst CLK=0 = 3.200000e-11 |
| `P<-CLK internal_power rise @ (4e-10, 1e-13)` | 2,3 | 4.811400e-14 | 4.806720e-14 | - | 4.680000e-17 | 2.122688e-15 | OK |  |
| `P<-CLK internal_power fall @ (4e-10, 1e-13)` | 2,3 | 4.306930e-14 | 4.301052e-14 | - | 5.878000e-17 | 1.920421e-15 | OK |  |
| `P<-RESET_B internal_power fall @ (2e-11, 1e-15)` | 0,0 | 2.001780e-13 | 2.001972e-13 | - | -1.920000e-17 | 8.207888e-15 | OK | 2; best CLK=1 = 1.287168e-13; worst CLK=0 = 2.001972e-13 |
