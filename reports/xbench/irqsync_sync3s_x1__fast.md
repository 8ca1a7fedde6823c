# Independent bench, fixed list: irqsync_sync3s_x1 at fast

Liberty: `cells/irqsync_sync3s_x1/irqsync_sync3s_x1__fast_1p32V_m40C.lib`
sha256: `6d856828aaa82b7d52ee7b765a667a3faf02fb0ea65690e00d99dd858042effb`
Run: `python -m irqsync.verify.xbench --cells irqsync_sync2r_x1 irqsync_sync2r_x2 irqsync_sync2s_x1 irqsync_sync2s_x2 irqsync_sync3r_x1 irqsync_sync3r_x1_dh irqsync_sync3r_x2 irqsync_sync3s_x1 irqsync_sync3s_x2 irqsync_togglesync --corners fast --jobs 2 --report reports/xbench --run-dir /tmp/xbfull/rC` at commit 35715bdcda152b079d4a7be87b112826adec623d, 2026-12-17
Points: 60, 60 OK, 0 FAIL

Values in SI units (s, F, J, W); slope: d(clock-to-Q excess)/d(time) at a search's answer; conditions: how many, the best and the worst (worst-over-conditions entries).

| entry | at | Liberty | simulated | slope | error | limit | verdict | conditions |
|---|---|---|---|---|---|---|---|---|
| `(cell) leakage_power when !CLK&!D&!Q&SET_B` | - | 1.861020e-09 | 1.861044e-09 | - | -2.358000e-14 | 3.822087e-11 | OK |  |
| `(cell) leakage_power when !CLK&!D&Q&!SET_B` | - | 1.772920e-09 | 1.772921e-09 | - | -1.040000e-15 | 3.645842e-11 | OK |  |
| `(cell) leakage_power when !CLK&!D&Q&SET_B` | - | 1.825240e-09 | 1.825271e-09 | - | -3.092000e-14 | 3.750542e-11 | OK |  |
| `(cell) leakage_power when !CLK&D&!Q&SET_B` | - | 1.748720e-09 | 1.748724e-09 | - | -3.790000e-15 | 3.597448e-11 | OK |  |
| `(cell) leakage_power when !CLK&D&Q&!SET_B` | - | 1.693530e-09 | 1.693540e-09 | - | -1.020000e-14 | 3.487080e-11 | OK |  |
| `(cell) leakage_power when !CLK&D&Q&SET_B` | - | 1.712930e-09 | 1.712943e-09 | - | -1.288000e-14 | 3.525886e-11 | OK |  |
| `(cell) leakage_power when CLK&!D&!Q&SET_B` | - | 1.489380e-09 | 1.489398e-09 | - | -1.824000e-14 | 3.078796e-11 | OK |  |
| `(cell) leakage_power when CLK&!D&Q&!SET_B` | - | 1.711530e-09 | 1.711549e-09 | - | -1.896000e-14 | 3.523098e-11 | OK |  |
| `(cell) leakage_power when CLK&!D&Q&SET_B` | - | 1.448670e-09 | 1.448682e-09 | - | -1.152000e-14 | 2.997363e-11 | OK |  |
| `(cell) leakage_power when CLK&D&!Q&SET_B` | - | 1.449430e-09 | 1.449442e-09 | - | -1.184000e-14 | 2.998884e-11 | OK |  |
| `(cell) leakage_power when CLK&D&Q&!SET_B` | - | 1.632130e-09 | 1.632156e-09 | - | -2.624000e-14 | 3.364312e-11 | OK |  |
| `(cell) leakage_power when CLK&D&Q&SET_B` | - | 1.408720e-09 | 1.408721e-09 | - | -1.490000e-15 | 2.917443e-11 | OK |  |
| `(cell) cell_leakage_power` | - | 1.646180e-09 | 1.646199e-09 | - | -1.922500e-14 | 3.392398e-11 | OK |  |
| `CLK capacitance` | - | 3.069800e-15 | 3.074856e-15 | - | -5.056061e-18 | 1.122457e-16 | OK | 108; best 20 ps rise CLK=0 D=1 SET_B=0 IQ1=1 IQ2=1 IQ3=1 = 2.441795e-15; worst 400 ps fall CLK=1 D=0 SET_B=1 IQ1=1 IQ2=0 IQ3=1 = 3.074856e-15 |
| `CLK capacitance rise` | - | 3.057610e-15 | 3.065061e-15 | - | -7.450606e-18 | 1.119518e-16 | OK | 54; best 20 ps rise CLK=0 D=1 SET_B=0 IQ1=1 IQ2=1 IQ3=1 = 2.441795e-15; worst 20 ps rise CLK=0 D=1 SET_B=1 IQ1=1 IQ2=1 IQ3=1 = 3.065061e-15 |
| `CLK capacitance fall` | - | 3.069800e-15 | 3.074856e-15 | - | -5.056061e-18 | 1.122457e-16 | OK | 54; best 20 ps fall CLK=1 D=0 SET_B=0 IQ1=1 IQ2=1 IQ3=1 = 2.477439e-15; worst 400 ps fall CLK=1 D=0 SET_B=1 IQ1=1 IQ2=0 IQ3=1 = 3.074856e-15 |
| `CLK max_transition` | - | 4.000000e-10 | 4.000000e-10 | - | 5.169879e-26 | 2.200000e-11 | OK |  |
| `CLK minimum_period` | - | 4.843750e-10 | 4.828369e-10 | - | 1.538086e-12 | 1.948511e-11 | OK |  |
| `CLK min_pulse_width rise @ (5e-11)` | 0 | 1.123860e-10 | 1.136656e-10 | - | -1.279556e-12 | 1.068328e-11 | OK | 2; best new 0 = 1.129602e-10; worst new 1 = 1.136656e-10 |
| `CLK min_pulse_width fall @ (5e-11)` | 0 | 2.424320e-10 | 2.418520e-10 | - | 5.800250e-13 | 1.709260e-11 | OK | 2; best new 1 = 2.412720e-10; worst new 0 = 2.418520e-10 |
| `CLK internal_power rise when !SET_B\|(!((IQ2)^(IQ3))) @ (4e-10)` | 2 | 3.693500e-14 | 3.693506e-14 | - | -5.728000e-20 | 1.677402e-15 | OK |  |
| `CLK internal_power fall when !SET_B\|(!((IQ2)^(IQ3))) @ (4e-10)` | 2 | 5.654330e-14 | 5.648978e-14 | - | 5.351984e-17 | 2.459591e-15 | OK |  |
| `CLK internal_power fall when !(!SET_B\|(!((IQ2)^(IQ3)))) @ (4e-10)` | 2 | 1.167230e-13 | 1.167252e-13 | - | -2.240500e-18 | 4.869010e-15 | OK |  |
| `D capacitance` | - | 5.209210e-14 | 5.209682e-14 | - | -4.718182e-18 | 1.582905e-15 | OK | 108; best 20 ps rise CLK=1 D=0 SET_B=1 IQ1=1 IQ2=1 IQ3=0 = 4.355174e-15; worst 400 ps rise CLK=0 D=0 SET_B=1 IQ1=0 IQ2=1 IQ3=0 = 5.209682e-14 |
| `D capacitance rise` | - | 5.209210e-14 | 5.209682e-14 | - | -4.718182e-18 | 1.582905e-15 | OK | 54; best 20 ps rise CLK=1 D=0 SET_B=1 IQ1=1 IQ2=1 IQ3=0 = 4.355174e-15; worst 400 ps rise CLK=0 D=0 SET_B=1 IQ1=0 IQ2=1 IQ3=0 = 5.209682e-14 |
| `D capacitance fall` | - | 4.271560e-14 | 4.271568e-14 | - | -8.181818e-20 | 1.301470e-15 | OK | 54; best 20 ps fall CLK=1 D=1 SET_B=1 IQ1=1 IQ2=1 IQ3=0 = 4.395106e-15; worst 400 ps fall CLK=0 D=1 SET_B=1 IQ1=0 IQ2=1 IQ3=1 = 4.271568e-14 |
| `D max_transition` | - | 1.903350e-10 | 1.823656e-10 | - | 7.969384e-12 | 1.111828e-11 | OK |  |
| `D<-CLK setup_rising constraint rise @ (3e-10, 3e-10)` | 1,1 | 4.531250e-11 | 4.360840e-11 | inf | 1.704102e-12 | 7.180420e-12 | OK |  |
| `D<-CLK setup_rising constraint fall @ (3e-10, 3e-10)` | 1,1 | 7.500000e-11 | 7.500000e-11 | inf | 0.000000e+00 | 8.750000e-12 | OK |  |
| `D<-CLK hold_rising constraint rise @ (3e-10, 3e-10)` | 1,1 | -3.593750e-11 | -3.510010e-11 | inf | -8.374023e-13 | 6.755005e-12 | OK |  |
| `D<-CLK hold_rising constraint fall @ (3e-10, 3e-10)` | 1,1 | -7.031250e-11 | -6.942139e-11 | inf | -8.911133e-13 | 8.471069e-12 | OK |  |
| `D internal_power rise when !CLK&SET_B @ (4e-10)` | 2 | 1.754600e-14 | 1.754430e-14 | - | 1.698500e-18 | 9.017721e-16 | OK |  |
| `D internal_power fall when !CLK&SET_B @ (4e-10)` | 2 | 9.496800e-14 | 9.496653e-14 | - | 1.474500e-18 | 3.998661e-15 | OK |  |
| `D internal_power rise when !CLK&!SET_B @ (4e-10)` | 2 | 4.069050e-16 | 4.036718e-16 | - | 3.233160e-18 | 2.161469e-16 | OK |  |
| `D internal_power fall when !CLK&!SET_B @ (4e-10)` | 2 | 8.513590e-15 | 8.516482e-15 | - | -2.891600e-18 | 5.406593e-16 | OK |  |
| `D internal_power rise when CLK&SET_B @ (4e-10)` | 2 | 4.112670e-16 | 4.083512e-16 | - | 2.915760e-18 | 2.163340e-16 | OK |  |
| `D internal_power fall when CLK&SET_B @ (4e-10)` | 2 | 8.515870e-15 | 8.516797e-15 | - | -9.267500e-19 | 5.406719e-16 | OK |  |
| `D internal_power rise when CLK&!SET_B @ (4e-10)` | 2 | 4.067000e-16 | 4.157459e-16 | - | -9.045880e-18 | 2.166298e-16 | OK |  |
| `D internal_power fall when CLK&!SET_B @ (4e-10)` | 2 | 8.513450e-15 | 8.518184e-15 | - | -4.734400e-18 | 5.407274e-16 | OK |  |
| `SET_B capacitance` | - | 2.402250e-15 | 2.405485e-15 | - | -3.234848e-18 | 9.216455e-17 | OK | 108; best 20 ps fall CLK=0 D=0 SET_B=1 IQ1=0 IQ2=0 IQ3=0 = 2.350682e-15; worst 20 ps fall CLK=0 D=1 SET_B=1 IQ1=1 IQ2=1 IQ3=1 = 2.405485e-15 |
| `SET_B capacitance rise` | - | 2.402250e-15 | 2.399826e-15 | - | 2.424242e-18 | 9.199477e-17 | OK | 12; best 20 ps rise CLK=0 D=1 SET_B=0 IQ1=1 IQ2=1 IQ3=1 = 2.351500e-15; worst 400 ps rise CLK=1 D=0 SET_B=0 IQ1=1 IQ2=1 IQ3=1 = 2.399826e-15 |
| `SET_B capacitance fall` | - | 2.400700e-15 | 2.405485e-15 | - | -4.784848e-18 | 9.216455e-17 | OK | 96; best 20 ps fall CLK=0 D=0 SET_B=1 IQ1=0 IQ2=0 IQ3=0 = 2.350682e-15; worst 20 ps fall CLK=0 D=1 SET_B=1 IQ1=1 IQ2=1 IQ3=1 = 2.405485e-15 |
| `SET_B max_transition` | - | 4.000000e-10 | 4.000000e-10 | - | 5.169879e-26 | 2.200000e-11 | OK |  |
| `SET_B<-CLK recovery_rising constraint rise @ (3e-10, 3e-10)` | 1,1 | 3.884770e-10 | 3.884770e-10 | inf | 0.000000e+00 | 2.442385e-11 | OK |  |
| `SET_B<-CLK removal_rising constraint rise @ (3e-10, 3e-10)` | 1,1 | -3.881840e-10 | -3.874901e-10 | - | -6.938937e-13 | 2.437451e-11 | OK |  |
| `SET_B min_pulse_width fall @ (5e-11)` | 0 | 2.469080e-10 | 2.463245e-10 | - | 5.835219e-13 | 1.731622e-11 | OK | 2; best CLK=1 = 1.838876e-10; worst CLK=0 = 2.463245e-10 |
| `SET_B internal_power rise when !CLK&IQ1&IQ2&IQ3 @ (4e-10)` | 2 | 4.910650e-14 | 4.910796e-14 | - | -1.460000e-18 | 2.164318e-15 | OK |  |
| `SET_B internal_power fall when !CLK&IQ1&IQ2&IQ3 @ (4e-10)` | 2 | 7.394180e-14 | 7.394237e-14 | - | -5.740000e-19 | 3.157695e-15 | OK |  |
| `SET_B internal_power rise when CLK&IQ1&IQ2&IQ3 @ (4e-10)` | 2 | 1.990710e-16 | 3.007257e-16 | - | -1.016547e-16 | 2.120290e-16 | OK |  |
| `SET_B internal_power fall when CLK&IQ1&IQ2&IQ3 @ (4e-10)` | 2 | 1.824330e-14 | 1.824214e-14 | - | 1.164000e-18 | 9.296854e-16 | OK |  |
| `Q max_capacitance` | - | 1.000000e-13 | 1.000000e-13 | - | 0.000000e+00 | 5.100000e-15 | OK |  |
| `Q<-CLK rising_edge delay rise @ (4e-10, 1e-13)` | 2,3 | 5.685330e-10 | 5.677667e-10 | - | 7.663333e-13 | 1.903300e-11 | OK |  |
| `Q<-CLK rising_edge transition rise @ (4e-10, 1e-13)` | 2,3 | 3.909000e-10 | 3.908000e-10 | - | 1.000000e-13 | 1.272400e-11 | OK |  |
| `Q<-CLK rising_edge delay fall @ (4e-10, 1e-13)` | 2,3 | 5.046330e-10 | 5.042333e-10 | - | 3.996667e-13 | 1.712700e-11 | OK |  |
| `Q<-CLK rising_edge transition fall @ (4e-10, 1e-13)` | 2,3 | 3.220000e-10 | 3.219000e-10 | - | 1.000000e-13 | 1.065700e-11 | OK |  |
| `Q<-SET_B preset delay rise @ (2e-11, 1e-15)` | 0,0 | 3.014200e-10 | 3.014000e-10 | - | 2.000000e-14 | 1.104200e-11 | OK | 2; best CLK=1 = 2.372000e-10; worst CLK=0 = 3.014000e-10 |
| `Q<-SET_B preset transition rise @ (2e-11, 1e-15)` | 0,0 | 2.791000e-11 | 2.810000e-11 | - | -1.900000e-13 | 1.843000e-12 | OK | 2; best CLK=0 = 2.690000e-11; worst CLK=1 = 2.810000e-11 |
| `Q<-CLK internal_power rise @ (4e-10, 1e-13)` | 2,3 | 4.144800e-14 | 4.124076e-14 | - | 2.072400e-16 | 1.849630e-15 | OK |  |
| `Q<-CLK internal_power fall @ (4e-10, 1e-13)` | 2,3 | 3.930100e-14 | 3.922367e-14 | - | 7.733200e-17 | 1.768947e-15 | OK |  |
| `Q<-SET_B internal_power rise @ (2e-11, 1e-15)` | 0,0 | 2.997800e-13 | 2.998274e-13 | - | -4.744000e-17 | 1.219310e-14 | OK | 2; best CLK=1 = 2.076598e-13; worst CLK=0 = 2.998274e-13 |
