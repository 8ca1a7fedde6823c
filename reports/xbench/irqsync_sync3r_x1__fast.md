# Independent bench, fixed list: irqsync_sync3r_x1 at fast

Liberty: `cells/irqsync_sync3r_x1/irqsync_sync3r_x1__fast_1p32V_m40C.lib`
sha256: `fac6b3ea8e46d974eec38a81ee44150cb85eef2a424e7d524440bb2e1bb22428`
Run: `python -m irqsync.verify.xbench --cells irqsync_sync2r_x1 irqsync_sync2r_x2 irqsync_sync2s_x1 irqsync_sync2s_x2 irqsync_sync3r_x1 irqsync_sync3r_x1_dh irqsync_sync3r_x2 irqsync_sync3s_x1 irqsync_sync3s_x2 irqsync_togglesync --corners fast --jobs 2 --report reports/xbench --run-dir /tmp/xbfull/rC` at commit 35715bdcda152b079d4a7be87b112826adec623d, 2026-12-17
Points: 60, 60 OK, 0 FAIL

Values in SI units (s, F, J, W); slope: d(clock-to-Q excess)/d(time) at a search's answer; conditions: how many, the best and the worst (worst-over-conditions entries).

| entry | at | Liberty | simulated | slope | error | limit | verdict | conditions |
|---|---|---|---|---|---|---|---|---|
| `(cell) leakage_power when !CLK&!D&!Q&!RESET_B` | - | 1.732110e-09 | 1.732116e-09 | - | -5.880000e-15 | 3.564232e-11 | OK |  |
| `(cell) leakage_power when !CLK&!D&!Q&RESET_B` | - | 1.855950e-09 | 1.855949e-09 | - | 9.600000e-16 | 3.811898e-11 | OK |  |
| `(cell) leakage_power when !CLK&!D&Q&RESET_B` | - | 1.820170e-09 | 1.820169e-09 | - | 5.500000e-16 | 3.740339e-11 | OK |  |
| `(cell) leakage_power when !CLK&D&!Q&!RESET_B` | - | 1.731590e-09 | 1.731596e-09 | - | -5.800000e-15 | 3.563192e-11 | OK |  |
| `(cell) leakage_power when !CLK&D&!Q&RESET_B` | - | 1.751280e-09 | 1.751276e-09 | - | 3.660000e-15 | 3.602553e-11 | OK |  |
| `(cell) leakage_power when !CLK&D&Q&RESET_B` | - | 1.715480e-09 | 1.715482e-09 | - | -2.230000e-15 | 3.530964e-11 | OK |  |
| `(cell) leakage_power when CLK&!D&!Q&!RESET_B` | - | 1.670720e-09 | 1.670711e-09 | - | 9.200000e-15 | 3.441422e-11 | OK |  |
| `(cell) leakage_power when CLK&!D&!Q&RESET_B` | - | 1.484310e-09 | 1.484291e-09 | - | 1.851000e-14 | 3.068583e-11 | OK |  |
| `(cell) leakage_power when CLK&!D&Q&RESET_B` | - | 1.453790e-09 | 1.453772e-09 | - | 1.790000e-14 | 3.007544e-11 | OK |  |
| `(cell) leakage_power when CLK&D&!Q&!RESET_B` | - | 1.670210e-09 | 1.670225e-09 | - | -1.504000e-14 | 3.440450e-11 | OK |  |
| `(cell) leakage_power when CLK&D&!Q&RESET_B` | - | 1.444350e-09 | 1.444359e-09 | - | -8.850000e-15 | 2.988718e-11 | OK |  |
| `(cell) leakage_power when CLK&D&Q&RESET_B` | - | 1.413830e-09 | 1.413831e-09 | - | -1.210000e-15 | 2.927662e-11 | OK |  |
| `(cell) cell_leakage_power` | - | 1.645320e-09 | 1.645315e-09 | - | 5.147500e-15 | 3.390630e-11 | OK |  |
| `CLK capacitance` | - | 3.097960e-15 | 3.103053e-15 | - | -5.093030e-18 | 1.130916e-16 | OK | 108; best 20 ps rise CLK=0 D=1 RESET_B=0 IQ1=0 IQ2=0 IQ3=0 = 2.469136e-15; worst 400 ps fall CLK=1 D=0 RESET_B=1 IQ1=1 IQ2=0 IQ3=1 = 3.103053e-15 |
| `CLK capacitance rise` | - | 3.087110e-15 | 3.093197e-15 | - | -6.086970e-18 | 1.127959e-16 | OK | 54; best 20 ps rise CLK=0 D=1 RESET_B=0 IQ1=0 IQ2=0 IQ3=0 = 2.469136e-15; worst 20 ps rise CLK=0 D=1 RESET_B=1 IQ1=1 IQ2=1 IQ3=1 = 3.093197e-15 |
| `CLK capacitance fall` | - | 3.097960e-15 | 3.103053e-15 | - | -5.093030e-18 | 1.130916e-16 | OK | 54; best 20 ps fall CLK=1 D=1 RESET_B=0 IQ1=0 IQ2=0 IQ3=0 = 2.504614e-15; worst 400 ps fall CLK=1 D=0 RESET_B=1 IQ1=1 IQ2=0 IQ3=1 = 3.103053e-15 |
| `CLK max_transition` | - | 4.000000e-10 | 4.000000e-10 | - | 5.169879e-26 | 2.200000e-11 | OK |  |
| `CLK minimum_period` | - | 4.856770e-10 | 4.849069e-10 | - | 7.700602e-13 | 1.954721e-11 | OK |  |
| `CLK min_pulse_width rise @ (5e-11)` | 0 | 1.123860e-10 | 1.129602e-10 | - | -5.741552e-13 | 1.064801e-11 | OK | 2; best new 1 = 1.129602e-10; worst new 1 = 1.129602e-10 |
| `CLK min_pulse_width fall @ (5e-11)` | 0 | 2.424320e-10 | 2.406919e-10 | - | 1.740075e-12 | 1.703460e-11 | OK | 2; best new 1 = 2.406919e-10; worst new 1 = 2.406919e-10 |
| `CLK internal_power rise when !RESET_B\|(!((IQ2)^(IQ3))) @ (4e-10)` | 2 | 3.677480e-14 | 3.678339e-14 | - | -8.594560e-18 | 1.671336e-15 | OK |  |
| `CLK internal_power fall when !RESET_B\|(!((IQ2)^(IQ3))) @ (4e-10)` | 2 | 5.626630e-14 | 5.621240e-14 | - | 5.390332e-17 | 2.448496e-15 | OK |  |
| `CLK internal_power fall when !(!RESET_B\|(!((IQ2)^(IQ3)))) @ (4e-10)` | 2 | 1.162690e-13 | 1.162712e-13 | - | -2.193500e-18 | 4.850848e-15 | OK |  |
| `D capacitance` | - | 5.205290e-14 | 5.205803e-14 | - | -5.130303e-18 | 1.581741e-15 | OK | 108; best 20 ps rise CLK=1 D=0 RESET_B=1 IQ1=1 IQ2=1 IQ3=0 = 4.355902e-15; worst 400 ps rise CLK=0 D=0 RESET_B=1 IQ1=0 IQ2=0 IQ3=0 = 5.205803e-14 |
| `D capacitance rise` | - | 5.205290e-14 | 5.205803e-14 | - | -5.130303e-18 | 1.581741e-15 | OK | 54; best 20 ps rise CLK=1 D=0 RESET_B=1 IQ1=1 IQ2=1 IQ3=0 = 4.355902e-15; worst 400 ps rise CLK=0 D=0 RESET_B=1 IQ1=0 IQ2=0 IQ3=0 = 5.205803e-14 |
| `D capacitance fall` | - | 4.269210e-14 | 4.269220e-14 | - | -9.696970e-20 | 1.300766e-15 | OK | 54; best 20 ps fall CLK=1 D=1 RESET_B=1 IQ1=0 IQ2=1 IQ3=1 = 4.391053e-15; worst 400 ps fall CLK=0 D=1 RESET_B=1 IQ1=0 IQ2=1 IQ3=1 = 4.269220e-14 |
| `D max_transition` | - | 1.924050e-10 | 1.847649e-10 | - | 7.640069e-12 | 1.123825e-11 | OK |  |
| `D<-CLK setup_rising constraint rise @ (3e-10, 3e-10)` | 1,1 | 4.531250e-11 | 4.446045e-11 | inf | 8.520508e-13 | 7.223022e-12 | OK |  |
| `D<-CLK setup_rising constraint fall @ (3e-10, 3e-10)` | 1,1 | 7.500000e-11 | 7.410156e-11 | inf | 8.984375e-13 | 8.705078e-12 | OK |  |
| `D<-CLK hold_rising constraint rise @ (3e-10, 3e-10)` | 1,1 | -3.593750e-11 | -3.593750e-11 | inf | 0.000000e+00 | 6.796875e-12 | OK |  |
| `D<-CLK hold_rising constraint fall @ (3e-10, 3e-10)` | 1,1 | -6.875000e-11 | -6.786133e-11 | inf | -8.886719e-13 | 8.393066e-12 | OK |  |
| `D internal_power rise when !CLK&RESET_B @ (4e-10)` | 2 | 1.795380e-14 | 1.795215e-14 | - | 1.651500e-18 | 9.180859e-16 | OK |  |
| `D internal_power fall when !CLK&RESET_B @ (4e-10)` | 2 | 9.373510e-14 | 9.373366e-14 | - | 1.438000e-18 | 3.949346e-15 | OK |  |
| `D internal_power rise when !CLK&!RESET_B @ (4e-10)` | 2 | 4.076030e-16 | 4.043675e-16 | - | 3.235520e-18 | 2.161747e-16 | OK |  |
| `D internal_power fall when !CLK&!RESET_B @ (4e-10)` | 2 | 8.514010e-15 | 8.516904e-15 | - | -2.894000e-18 | 5.406762e-16 | OK |  |
| `D internal_power rise when CLK&RESET_B @ (4e-10)` | 2 | 4.118000e-16 | 4.089692e-16 | - | 2.830835e-18 | 2.163588e-16 | OK |  |
| `D internal_power fall when CLK&RESET_B @ (4e-10)` | 2 | 8.516330e-15 | 8.517447e-15 | - | -1.116850e-18 | 5.406979e-16 | OK |  |
| `D internal_power rise when CLK&!RESET_B @ (4e-10)` | 2 | 4.074020e-16 | 4.164640e-16 | - | -9.061960e-18 | 2.166586e-16 | OK |  |
| `D internal_power fall when CLK&!RESET_B @ (4e-10)` | 2 | 8.513870e-15 | 8.518620e-15 | - | -4.750000e-18 | 5.407448e-16 | OK |  |
| `RESET_B capacitance` | - | 2.379550e-15 | 2.383432e-15 | - | -3.881818e-18 | 9.150295e-17 | OK | 108; best 20 ps rise CLK=0 D=1 RESET_B=0 IQ1=0 IQ2=0 IQ3=0 = 2.325917e-15; worst 20 ps fall CLK=0 D=0 RESET_B=1 IQ1=0 IQ2=0 IQ3=0 = 2.383432e-15 |
| `RESET_B capacitance rise` | - | 2.379050e-15 | 2.377644e-15 | - | 1.406061e-18 | 9.132932e-17 | OK | 12; best 20 ps rise CLK=0 D=1 RESET_B=0 IQ1=0 IQ2=0 IQ3=0 = 2.325917e-15; worst 20 ps rise CLK=0 D=0 RESET_B=0 IQ1=0 IQ2=0 IQ3=0 = 2.377644e-15 |
| `RESET_B capacitance fall` | - | 2.379550e-15 | 2.383432e-15 | - | -3.881818e-18 | 9.150295e-17 | OK | 96; best 20 ps fall CLK=0 D=1 RESET_B=1 IQ1=1 IQ2=1 IQ3=1 = 2.336106e-15; worst 20 ps fall CLK=0 D=0 RESET_B=1 IQ1=0 IQ2=0 IQ3=0 = 2.383432e-15 |
| `RESET_B max_transition` | - | 4.000000e-10 | 4.000000e-10 | - | 5.169879e-26 | 2.200000e-11 | OK |  |
| `RESET_B<-CLK recovery_rising constraint rise @ (3e-10, 3e-10)` | 1,1 | 3.914060e-10 | 3.900132e-10 | inf | 1.392822e-12 | 2.450066e-11 | OK |  |
| `RESET_B<-CLK removal_rising constraint rise @ (3e-10, 3e-10)` | 1,1 | -3.898440e-10 | -3.891488e-10 | - | -6.951906e-13 | 2.445744e-11 | OK |  |
| `RESET_B min_pulse_width fall @ (5e-11)` | 0 | 2.283690e-10 | 2.278000e-10 | - | 5.690383e-13 | 1.639000e-11 | OK | 2; best CLK=1 = 1.777246e-10; worst CLK=0 = 2.278000e-10 |
| `RESET_B internal_power rise when !CLK&!IQ1&!IQ2&!IQ3 @ (4e-10)` | 2 | 3.764370e-14 | 3.764442e-14 | - | -7.200000e-19 | 1.705777e-15 | OK |  |
| `RESET_B internal_power fall when !CLK&!IQ1&!IQ2&!IQ3 @ (4e-10)` | 2 | 6.615460e-14 | 6.615028e-14 | - | 4.318000e-18 | 2.846011e-15 | OK |  |
| `RESET_B internal_power rise when CLK&!IQ1&!IQ2&!IQ3 @ (4e-10)` | 2 | 1.834310e-16 | 2.850890e-16 | - | -1.016580e-16 | 2.114036e-16 | OK |  |
| `RESET_B internal_power fall when CLK&!IQ1&!IQ2&!IQ3 @ (4e-10)` | 2 | 1.886950e-14 | 1.886841e-14 | - | 1.090000e-18 | 9.547364e-16 | OK |  |
| `Q max_capacitance` | - | 1.000000e-13 | 1.000000e-13 | - | 0.000000e+00 | 5.100000e-15 | OK |  |
| `Q<-CLK rising_edge delay rise @ (4e-10, 1e-13)` | 2,3 | 5.679330e-10 | 5.671333e-10 | - | 7.996667e-13 | 1.901400e-11 | OK |  |
| `Q<-CLK rising_edge transition rise @ (4e-10, 1e-13)` | 2,3 | 3.909000e-10 | 3.909000e-10 | - | 2.171349e-24 | 1.272700e-11 | OK |  |
| `Q<-CLK rising_edge delay fall @ (4e-10, 1e-13)` | 2,3 | 5.044330e-10 | 5.040667e-10 | - | 3.663333e-13 | 1.712200e-11 | OK |  |
| `Q<-CLK rising_edge transition fall @ (4e-10, 1e-13)` | 2,3 | 3.220000e-10 | 3.220000e-10 | - | -1.137373e-24 | 1.066000e-11 | OK |  |
| `Q<-RESET_B clear delay fall @ (2e-11, 1e-15)` | 0,0 | 3.162300e-10 | 3.163000e-10 | - | -7.000000e-14 | 1.148900e-11 | OK | 2; best CLK=1 = 2.744000e-10; worst CLK=0 = 3.163000e-10 |
| `Q<-RESET_B clear transition fall @ (2e-11, 1e-15)` | 0,0 | 2.379000e-11 | 2.380000e-11 | - | -1.000000e-14 | 1.714000e-12 | OK | 2; best CLK=1 = 2.360000e-11; worst CLK=0 = 2.380000e-11 |
| `Q<-CLK internal_power rise @ (4e-10, 1e-13)` | 2,3 | 4.127240e-14 | 4.106256e-14 | - | 2.098400e-16 | 1.842502e-15 | OK |  |
| `Q<-CLK internal_power fall @ (4e-10, 1e-13)` | 2,3 | 3.913650e-14 | 3.905972e-14 | - | 7.677600e-17 | 1.762389e-15 | OK |  |
| `Q<-RESET_B internal_power fall @ (2e-11, 1e-15)` | 0,0 | 2.653860e-13 | 2.654230e-13 | - | -3.696000e-17 | 1.081692e-14 | OK | 2; best CLK=1 = 2.092398e-13; worst CLK=0 = 2.654230e-13 |
