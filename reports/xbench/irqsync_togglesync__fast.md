# Independent bench, fixed list: irqsync_togglesync at fast

Liberty: `cells/irqsync_togglesync/irqsync_togglesync__fast_1p32V_m40C.lib`
sha256: `b9d9a27562304b0191952da7410fd6e934243d872c49016e4dcdfd5418c33aed`
Run: `python -m irqsync.verify.xbench --cells irqsync_sync2r_x1 irqsync_sync2r_x2 irqsync_sync2s_x1 irqsync_sync2s_x2 irqsync_sync3r_x1 irqsync_sync3r_x1_dh irqsync_sync3r_x2 irqsync_sync3s_x1 irqsync_sync3s_x2 irqsync_togglesync --corners fast --jobs 2 --report reports/xbench --run-dir /tmp/xbfull/rC` at commit 35715bdcda152b079d4a7be87b112826adec623d, 2026-12-17
Points: 60, 60 OK, 0 FAIL

Values in SI units (s, F, J, W); slope: d(clock-to-Q excess)/d(time) at a search's answer; conditions: how many, the best and the worst (worst-over-conditions entries).

| entry | at | Liberty | simulated | slope | error | limit | verdict | conditions |
|---|---|---|---|---|---|---|---|---|
| `(cell) leakage_power when !CLK&!P&!RESET_B&!T` | - | 1.947610e-09 | 1.947565e-09 | - | 4.504000e-14 | 3.995130e-11 | OK |  |
| `(cell) leakage_power when !CLK&!P&!RESET_B&T` | - | 1.947100e-09 | 1.947034e-09 | - | 6.568000e-14 | 3.994069e-11 | OK |  |
| `(cell) leakage_power when !CLK&!P&RESET_B&!T` | - | 2.072010e-09 | 2.071960e-09 | - | 4.989000e-14 | 4.243920e-11 | OK |  |
| `(cell) leakage_power when !CLK&!P&RESET_B&T` | - | 1.967200e-09 | 1.967178e-09 | - | 2.215000e-14 | 4.034356e-11 | OK |  |
| `(cell) leakage_power when !CLK&P&RESET_B&!T` | - | 2.058030e-09 | 2.057987e-09 | - | 4.308000e-14 | 4.215974e-11 | OK |  |
| `(cell) leakage_power when !CLK&P&RESET_B&T` | - | 1.953230e-09 | 1.953231e-09 | - | -1.060000e-15 | 4.006462e-11 | OK |  |
| `(cell) leakage_power when CLK&!P&!RESET_B&!T` | - | 1.886230e-09 | 1.886267e-09 | - | -3.680000e-14 | 3.872534e-11 | OK |  |
| `(cell) leakage_power when CLK&!P&!RESET_B&T` | - | 1.885700e-09 | 1.885756e-09 | - | -5.596000e-14 | 3.871512e-11 | OK |  |
| `(cell) leakage_power when CLK&!P&RESET_B&!T` | - | 1.687690e-09 | 1.687667e-09 | - | 2.281000e-14 | 3.475334e-11 | OK |  |
| `(cell) leakage_power when CLK&!P&RESET_B&T` | - | 1.647730e-09 | 1.647666e-09 | - | 6.442000e-14 | 3.395331e-11 | OK |  |
| `(cell) leakage_power when CLK&P&RESET_B&!T` | - | 1.704330e-09 | 1.704322e-09 | - | 8.370000e-15 | 3.508643e-11 | OK |  |
| `(cell) leakage_power when CLK&P&RESET_B&T` | - | 1.664370e-09 | 1.664340e-09 | - | 3.018000e-14 | 3.428680e-11 | OK |  |
| `(cell) cell_leakage_power` | - | 1.868440e-09 | 1.868414e-09 | - | 2.565000e-14 | 3.836829e-11 | OK |  |
| `CLK capacitance` | - | 3.096160e-15 | 3.101197e-15 | - | -5.036970e-18 | 1.130359e-16 | OK | 108; best 20 ps rise CLK=0 T=1 RESET_B=0 IQ1=0 IQ2=0 IQ3=0 = 2.467402e-15; worst 400 ps fall CLK=1 T=0 RESET_B=1 IQ1=1 IQ2=0 IQ3=1 = 3.101197e-15 |
| `CLK capacitance rise` | - | 3.087670e-15 | 3.091477e-15 | - | -3.807273e-18 | 1.127443e-16 | OK | 54; best 20 ps rise CLK=0 T=1 RESET_B=0 IQ1=0 IQ2=0 IQ3=0 = 2.467402e-15; worst 20 ps rise CLK=0 T=1 RESET_B=1 IQ1=1 IQ2=1 IQ3=1 = 3.091477e-15 |
| `CLK capacitance fall` | - | 3.096160e-15 | 3.101197e-15 | - | -5.036970e-18 | 1.130359e-16 | OK | 54; best 20 ps fall CLK=1 T=1 RESET_B=0 IQ1=0 IQ2=0 IQ3=0 = 2.502871e-15; worst 400 ps fall CLK=1 T=0 RESET_B=1 IQ1=1 IQ2=0 IQ3=1 = 3.101197e-15 |
| `CLK max_transition` | - | 4.000000e-10 | 4.000000e-10 | - | 5.169879e-26 | 2.200000e-11 | OK |  |
| `CLK minimum_period` | - | 4.869790e-10 | 4.854368e-10 | - | 1.542155e-12 | 1.956311e-11 | OK |  |
| `CLK min_pulse_width rise @ (5e-11)` | 0 | 1.179200e-10 | 1.187224e-10 | - | -8.023750e-13 | 1.098817e-11 | OK | 2; best new 0 = 1.179694e-10; worst new 1 = 1.187224e-10 |
| `CLK min_pulse_width fall @ (5e-11)` | 0 | 2.424320e-10 | 2.418520e-10 | - | 5.800250e-13 | 1.709260e-11 | OK | 2; best new 1 = 2.418520e-10; worst new 1 = 2.418520e-10 |
| `CLK internal_power rise when !RESET_B\|(!(((IQ1^IQ2))^((IQ2^IQ3)))) @ (4e-10)` | 2 | 4.829390e-14 | 4.829654e-14 | - | -2.644120e-18 | 2.131862e-15 | OK |  |
| `CLK internal_power fall when !RESET_B\|(!(((IQ1^IQ2))^((IQ2^IQ3)))) @ (4e-10)` | 2 | 7.493450e-14 | 7.488027e-14 | - | 5.422904e-17 | 3.195211e-15 | OK |  |
| `CLK internal_power fall when !(!RESET_B\|(!(((IQ1^IQ2))^((IQ2^IQ3))))) @ (4e-10)` | 2 | 9.320510e-14 | 9.320766e-14 | - | -2.558500e-18 | 3.928306e-15 | OK |  |
| `T capacitance` | - | 5.204950e-14 | 5.205462e-14 | - | -5.121212e-18 | 1.581639e-15 | OK | 108; best 20 ps rise CLK=1 T=0 RESET_B=1 IQ1=0 IQ2=1 IQ3=1 = 4.354955e-15; worst 400 ps rise CLK=0 T=0 RESET_B=1 IQ1=0 IQ2=0 IQ3=0 = 5.205462e-14 |
| `T capacitance rise` | - | 5.204950e-14 | 5.205462e-14 | - | -5.121212e-18 | 1.581639e-15 | OK | 54; best 20 ps rise CLK=1 T=0 RESET_B=1 IQ1=0 IQ2=1 IQ3=1 = 4.354955e-15; worst 400 ps rise CLK=0 T=0 RESET_B=1 IQ1=0 IQ2=0 IQ3=0 = 5.205462e-14 |
| `T capacitance fall` | - | 4.268980e-14 | 4.268992e-14 | - | -1.242424e-19 | 1.300698e-15 | OK | 54; best 20 ps fall CLK=1 T=1 RESET_B=1 IQ1=0 IQ2=1 IQ3=1 = 4.387152e-15; worst 400 ps fall CLK=0 T=1 RESET_B=1 IQ1=0 IQ2=1 IQ3=1 = 4.268992e-14 |
| `T max_transition` | - | 1.923870e-10 | 1.847628e-10 | - | 7.624158e-12 | 1.123814e-11 | OK |  |
| `T<-CLK setup_rising constraint rise @ (3e-10, 3e-10)` | 1,1 | 4.531250e-11 | 4.360840e-11 | inf | 1.704102e-12 | 7.180420e-12 | OK |  |
| `T<-CLK setup_rising constraint fall @ (3e-10, 3e-10)` | 1,1 | 7.343750e-11 | 7.343750e-11 | inf | 0.000000e+00 | 8.671875e-12 | OK |  |
| `T<-CLK hold_rising constraint rise @ (3e-10, 3e-10)` | 1,1 | -3.593750e-11 | -3.510010e-11 | inf | -8.374023e-13 | 6.755005e-12 | OK |  |
| `T<-CLK hold_rising constraint fall @ (3e-10, 3e-10)` | 1,1 | -6.718750e-11 | -6.807373e-11 | inf | 8.862305e-13 | 8.403687e-12 | OK |  |
| `T internal_power rise when !CLK&RESET_B @ (4e-10)` | 2 | 1.795400e-14 | 1.795230e-14 | - | 1.703000e-18 | 9.180919e-16 | OK |  |
| `T internal_power fall when !CLK&RESET_B @ (4e-10)` | 2 | 9.373160e-14 | 9.373002e-14 | - | 1.584500e-18 | 3.949201e-15 | OK |  |
| `T internal_power rise when !CLK&!RESET_B @ (4e-10)` | 2 | 4.078470e-16 | 4.046420e-16 | - | 3.204960e-18 | 2.161857e-16 | OK |  |
| `T internal_power fall when !CLK&!RESET_B @ (4e-10)` | 2 | 8.513010e-15 | 8.515874e-15 | - | -2.864400e-18 | 5.406350e-16 | OK |  |
| `T internal_power rise when CLK&RESET_B @ (4e-10)` | 2 | 4.120930e-16 | 4.092483e-16 | - | 2.844655e-18 | 2.163699e-16 | OK |  |
| `T internal_power fall when CLK&RESET_B @ (4e-10)` | 2 | 8.515380e-15 | 8.516444e-15 | - | -1.063650e-18 | 5.406577e-16 | OK |  |
| `T internal_power rise when CLK&!RESET_B @ (4e-10)` | 2 | 4.076490e-16 | 4.167108e-16 | - | -9.061800e-18 | 2.166684e-16 | OK |  |
| `T internal_power fall when CLK&!RESET_B @ (4e-10)` | 2 | 8.512860e-15 | 8.517617e-15 | - | -4.756800e-18 | 5.407047e-16 | OK |  |
| `RESET_B capacitance` | - | 2.375380e-15 | 2.377939e-15 | - | -2.559394e-18 | 9.133818e-17 | OK | 108; best 20 ps rise CLK=0 T=1 RESET_B=0 IQ1=0 IQ2=0 IQ3=0 = 2.320432e-15; worst 20 ps fall CLK=0 T=0 RESET_B=1 IQ1=0 IQ2=0 IQ3=0 = 2.377939e-15 |
| `RESET_B capacitance rise` | - | 2.373480e-15 | 2.372068e-15 | - | 1.411818e-18 | 9.116205e-17 | OK | 12; best 20 ps rise CLK=0 T=1 RESET_B=0 IQ1=0 IQ2=0 IQ3=0 = 2.320432e-15; worst 20 ps rise CLK=0 T=0 RESET_B=0 IQ1=0 IQ2=0 IQ3=0 = 2.372068e-15 |
| `RESET_B capacitance fall` | - | 2.375380e-15 | 2.377939e-15 | - | -2.559394e-18 | 9.133818e-17 | OK | 96; best 20 ps fall CLK=0 T=1 RESET_B=1 IQ1=1 IQ2=1 IQ3=1 = 2.330833e-15; worst 20 ps fall CLK=0 T=0 RESET_B=1 IQ1=0 IQ2=0 IQ3=0 = 2.377939e-15 |
| `RESET_B max_transition` | - | 4.000000e-10 | 4.000000e-10 | - | 5.169879e-26 | 2.200000e-11 | OK |  |
| `RESET_B<-CLK recovery_rising constraint rise @ (3e-10, 3e-10)` | 1,1 | 3.914060e-10 | 3.907096e-10 | inf | 6.964109e-13 | 2.453548e-11 | OK |  |
| `RESET_B<-CLK removal_rising constraint rise @ (3e-10, 3e-10)` | 1,1 | -3.898440e-10 | -3.898440e-10 | - | -5.169879e-26 | 2.449220e-11 | OK |  |
| `RESET_B min_pulse_width fall @ (5e-11)` | 0 | 2.283690e-10 | 2.283690e-10 | - | 2.584939e-26 | 1.641845e-11 | OK | 2; best CLK=1 = 1.777246e-10; worst CLK=0 = 2.283690e-10 |
| `RESET_B internal_power rise when !CLK&!IQ1&!IQ2&!IQ3 @ (4e-10)` | 2 | 3.782150e-14 | 3.782222e-14 | - | -7.240000e-19 | 1.712889e-15 | OK |  |
| `RESET_B internal_power fall when !CLK&!IQ1&!IQ2&!IQ3 @ (4e-10)` | 2 | 6.619870e-14 | 6.619985e-14 | - | -1.148000e-18 | 2.847994e-15 | OK |  |
| `RESET_B internal_power rise when CLK&!IQ1&!IQ2&!IQ3 @ (4e-10)` | 2 | 1.853090e-16 | 2.869680e-16 | - | -1.016590e-16 | 2.114787e-16 | OK |  |
| `RESET_B internal_power fall when CLK&!IQ1&!IQ2&!IQ3 @ (4e-10)` | 2 | 1.886620e-14 | 1.886511e-14 | - | 1.090000e-18 | 9.546044e-16 | OK |  |
| `P max_capacitance` | - | 1.000000e-13 | 1.000000e-13 | - | 0.000000e+00 | 5.100000e-15 | OK |  |
| `P<-CLK rising_edge delay rise @ (4e-10, 1e-13)` | 2,3 | 6.826670e-10 | 6.809000e-10 | - | 1.767000e-12 | 2.242700e-11 | OK |  |
| `P<-CLK rising_edge transition rise @ (4e-10, 1e-13)` | 2,3 | 3.901000e-10 | 3.900000e-10 | - | 1.000000e-13 | 1.270000e-11 | OK |  |
| `P<-CLK rising_edge delay fall @ (4e-10, 1e-13)` | 2,3 | 6.186330e-10 | 6.174333e-10 | - | 1.199667e-12 | 2.052300e-11 | OK |  |
| `P<-CLK rising_edge transition fall @ (4e-10, 1e-13)` | 2,3 | 3.224000e-10 | 3.223000e-10 | - | 1.000000e-13 | 1.066900e-11 | OK |  |
| `P<-RESET_B clear delay fall @ (2e-11, 1e-15)` | 0,0 | 4.428700e-10 | 4.429000e-10 | - | -3.000000e-14 | 1.528700e-11 | OK | 2; best CLK=1 = 3.987700e-10; worst CLK=0 = 4.429000e-10 |
| `P<-RESET_B clear transition fall @ (2e-11, 1e-15)` | 0,0 | 2.126000e-11 | 2.136000e-11 | - | -1.000000e-13 | 1.640800e-12 | OK | 2; best CLK=0 = 2.130000e-11; worst CLK=1 = 2.136000e-11 |
| `P<-CLK internal_power rise @ (4e-10, 1e-13)` | 2,3 | 6.101830e-14 | 6.082692e-14 | - | 1.913800e-16 | 2.633077e-15 | OK |  |
| `P<-CLK internal_power fall @ (4e-10, 1e-13)` | 2,3 | 5.474370e-14 | 5.467519e-14 | - | 6.850800e-17 | 2.387008e-15 | OK |  |
| `P<-RESET_B internal_power fall @ (2e-11, 1e-15)` | 0,0 | 2.532450e-13 | 2.532737e-13 | - | -2.868000e-17 | 1.033095e-14 | OK | 2; best CLK=1 = 1.613476e-13; worst CLK=0 = 2.532737e-13 |
