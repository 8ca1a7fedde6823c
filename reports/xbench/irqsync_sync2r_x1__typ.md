# Independent bench, fixed list: irqsync_sync2r_x1 at typ

Liberty: `cells/irqsync_sync2r_x1/irqsync_sync2r_x1__typ_1p20V_25C.lib`
sha256: `d4b67cae14cc67d385f02871ea68880cca21f975b9041d2b6ce9e54d1cc407eb`
Run: `python -m irqsync.verify.xbench --cells irqsync_sync2r_x1 --corners typ slow fast --jobs 6 --report reports/xbench` at commit bfc5a4c887a653a3ec5b9b2ded283d2bb7299856 (with uncommitted changes), 2026-12-18
Points: 60, 59 OK, 1 FAIL

Values in SI units (s, F, J, W); slope: d(clock-to-Q excess)/d(time) at a search's answer; conditions: how many, the best and the worst (worst-over-conditions entries).

| entry | at | Liberty | simulated | slope | error | limit | verdict | conditions |
|---|---|---|---|---|---|---|---|---|
| `(cell) leakage_power when !CLK&!D&!Q&!RESET_B` | - | 7.831540e-10 | 7.831602e-10 | - | -6.200000e-15 | 1.666320e-11 | OK |  |
| `(cell) leakage_power when !CLK&!D&!Q&RESET_B` | - | 9.437480e-10 | 9.437560e-10 | - | -8.020000e-15 | 1.987512e-11 | OK |  |
| `(cell) leakage_power when !CLK&!D&Q&RESET_B` | - | 9.111220e-10 | 9.111273e-10 | - | -5.300000e-15 | 1.922255e-11 | OK |  |
| `(cell) leakage_power when !CLK&D&!Q&!RESET_B` | - | 7.824740e-10 | 7.824802e-10 | - | -6.160000e-15 | 1.664960e-11 | OK |  |
| `(cell) leakage_power when !CLK&D&!Q&RESET_B` | - | 9.409370e-10 | 9.409550e-10 | - | -1.804000e-14 | 1.981910e-11 | OK |  |
| `(cell) leakage_power when !CLK&D&Q&RESET_B` | - | 9.083120e-10 | 9.083226e-10 | - | -1.060000e-14 | 1.916645e-11 | OK |  |
| `(cell) leakage_power when CLK&!D&!Q&!RESET_B` | - | 7.035620e-10 | 7.035822e-10 | - | -2.020000e-14 | 1.507164e-11 | OK |  |
| `(cell) leakage_power when CLK&!D&!Q&RESET_B` | - | 7.132510e-10 | 7.132598e-10 | - | -8.840000e-15 | 1.526520e-11 | OK |  |
| `(cell) leakage_power when CLK&!D&Q&RESET_B` | - | 6.850070e-10 | 6.850210e-10 | - | -1.402000e-14 | 1.470042e-11 | OK |  |
| `(cell) leakage_power when CLK&D&!Q&!RESET_B` | - | 7.028820e-10 | 7.028789e-10 | - | 3.120000e-15 | 1.505758e-11 | OK |  |
| `(cell) leakage_power when CLK&D&!Q&RESET_B` | - | 6.984380e-10 | 6.984621e-10 | - | -2.410000e-14 | 1.496924e-11 | OK |  |
| `(cell) leakage_power when CLK&D&Q&RESET_B` | - | 6.701930e-10 | 6.702043e-10 | - | -1.126000e-14 | 1.440409e-11 | OK |  |
| `(cell) cell_leakage_power` | - | 7.869230e-10 | 7.869341e-10 | - | -1.113500e-14 | 1.673868e-11 | OK |  |
| `CLK capacitance` | - | 8.782080e-15 | 8.798333e-15 | - | -1.625333e-17 | 2.839500e-16 | OK | 60; best 20 ps rise CLK=0 D=0 RESET_B=0 IQ1=0 IQ2=0 = 6.735267e-15; worst 400 ps fall CLK=1 D=0 RESET_B=1 IQ1=1 IQ2=0 = 8.798333e-15 |
| `CLK capacitance rise` | - | 8.744670e-15 | 8.751667e-15 | - | -6.996667e-18 | 2.825500e-16 | OK | 30; best 20 ps rise CLK=0 D=0 RESET_B=0 IQ1=0 IQ2=0 = 6.735267e-15; worst 400 ps rise CLK=0 D=0 RESET_B=1 IQ1=1 IQ2=0 = 8.751667e-15 |
| `CLK capacitance fall` | - | 8.782080e-15 | 8.798333e-15 | - | -1.625333e-17 | 2.839500e-16 | OK | 30; best 100 ps fall CLK=1 D=1 RESET_B=0 IQ1=0 IQ2=0 = 6.872225e-15; worst 400 ps fall CLK=1 D=0 RESET_B=1 IQ1=1 IQ2=0 = 8.798333e-15 |
| `CLK max_transition` | - | 4.000000e-10 | 4.000000e-10 | - | 5.169879e-26 | 2.200000e-11 | OK |  |
| `CLK minimum_period` | - | 7.695310e-10 | 7.705228e-10 | - | -9.918211e-13 | 2.811568e-11 | OK |  |
| `CLK min_pulse_width rise @ (5e-11)` | 0 | 8.333330e-11 | 8.426921e-11 | - | -9.359057e-13 | 9.322343e-12 | OK | 2; best new 1 = 8.333333e-11; worst new 0 = 8.426921e-11 |
| `CLK min_pulse_width fall @ (5e-11)` | 0 | 3.780110e-10 | 3.773251e-10 | - | 6.859461e-13 | 2.449836e-11 | OK | 2; best new 1 = 3.725234e-10; worst new 0 = 3.773251e-10 |
| `CLK internal_power rise when !RESET_B\|(!((IQ1)^(IQ2))) @ (4e-10)` | 2 | 1.357860e-14 | 1.358157e-14 | - | -2.970000e-18 | 7.432628e-16 | OK |  |
| `CLK internal_power fall when !RESET_B\|(!((IQ1)^(IQ2))) @ (4e-10)` | 2 | 3.406730e-14 | 3.405246e-14 | - | 1.484200e-17 | 1.562098e-15 | OK |  |
| `CLK internal_power fall when !(!RESET_B\|(!((IQ1)^(IQ2)))) @ (4e-10)` | 2 | 7.959100e-14 | 7.961310e-14 | - | -2.210000e-17 | 3.384524e-15 | OK |  |
| `D capacitance` | - | 2.327000e-15 | 2.327575e-15 | - | -5.750000e-19 | 8.982725e-17 | OK | 60; best 20 ps rise CLK=0 D=0 RESET_B=1 IQ1=1 IQ2=1 = 2.271025e-15; worst 400 ps rise CLK=0 D=0 RESET_B=0 IQ1=0 IQ2=0 = 2.327575e-15 |
| `D capacitance rise` | - | 2.325210e-15 | 2.327575e-15 | - | -2.365000e-18 | 8.982725e-17 | OK | 30; best 20 ps rise CLK=0 D=0 RESET_B=1 IQ1=1 IQ2=1 = 2.271025e-15; worst 400 ps rise CLK=0 D=0 RESET_B=0 IQ1=0 IQ2=0 = 2.327575e-15 |
| `D capacitance fall` | - | 2.327000e-15 | 2.326992e-15 | - | 8.333333e-21 | 8.980975e-17 | OK | 30; best 20 ps fall CLK=0 D=1 RESET_B=1 IQ1=0 IQ2=1 = 2.274308e-15; worst 400 ps fall CLK=0 D=1 RESET_B=0 IQ1=0 IQ2=0 = 2.326992e-15 |
| `D max_transition` | - | 4.000000e-10 | 4.000000e-10 | - | 5.169879e-26 | 2.200000e-11 | OK |  |
| `D<-CLK setup_rising constraint rise @ (3e-10, 3e-10)` | 1,1 | 2.906250e-10 | 2.856836e-10 | inf | 4.941406e-12 | 1.928418e-11 | OK |  |
| `D<-CLK setup_rising constraint fall @ (3e-10, 3e-10)` | 1,1 | 2.609370e-10 | 2.585591e-10 | inf | 2.377928e-12 | 1.792795e-11 | OK |  |
| `D<-CLK hold_rising constraint rise @ (3e-10, 3e-10)` | 1,1 | -2.781250e-10 | -2.805566e-10 | inf | 2.431641e-12 | 1.902783e-11 | OK |  |
| `D<-CLK hold_rising constraint fall @ (3e-10, 3e-10)` | 1,1 | -2.500000e-10 | -2.541016e-10 | inf | 4.101562e-12 | 1.770508e-11 | OK |  |
| `D internal_power rise when !CLK&RESET_B @ (4e-10)` | 2 | 2.982470e-14 | 2.982531e-14 | - | -6.100000e-19 | 1.393012e-15 | OK |  |
| `D internal_power fall when !CLK&RESET_B @ (4e-10)` | 2 | 3.515650e-14 | 3.515583e-14 | - | 6.700000e-19 | 1.606233e-15 | OK |  |
| `D internal_power rise when !CLK&!RESET_B @ (4e-10)` | 2 | 5.646530e-15 | 5.631720e-15 | - | 1.481000e-17 | 4.252688e-16 | OK |  |
| `D internal_power fall when !CLK&!RESET_B @ (4e-10)` | 2 | 7.900070e-15 | 7.903440e-15 | - | -3.370000e-18 | 5.161376e-16 | OK |  |
| `D internal_power rise when CLK&RESET_B @ (4e-10)` | 2 | 5.503070e-15 | 5.431281e-15 | - | 7.178900e-17 | 4.172512e-16 | OK |  |
| `D internal_power fall when CLK&RESET_B @ (4e-10)` | 2 | 7.897150e-15 | 7.900455e-15 | - | -3.305000e-18 | 5.160182e-16 | OK |  |
| `D internal_power rise when CLK&!RESET_B @ (4e-10)` | 2 | 5.644790e-15 | 5.677452e-15 | - | -3.266200e-17 | 4.270981e-16 | OK |  |
| `D internal_power fall when CLK&!RESET_B @ (4e-10)` | 2 | 7.900210e-15 | 7.929252e-15 | - | -2.904200e-17 | 5.171701e-16 | OK |  |
| `RESET_B capacitance` | - | 2.297360e-15 | 2.297358e-15 | - | 1.666667e-21 | 8.892075e-17 | OK | 60; best 20 ps rise CLK=0 D=1 RESET_B=0 IQ1=0 IQ2=0 = 2.236083e-15; worst 20 ps fall CLK=0 D=0 RESET_B=1 IQ1=0 IQ2=0 = 2.297358e-15 |
| `RESET_B capacitance rise` | - | 2.294780e-15 | 2.292442e-15 | - | 2.338333e-18 | 8.877325e-17 | OK | 12; best 20 ps rise CLK=0 D=1 RESET_B=0 IQ1=0 IQ2=0 = 2.236083e-15; worst 400 ps rise CLK=1 D=0 RESET_B=0 IQ1=0 IQ2=0 = 2.292442e-15 |
| `RESET_B capacitance fall` | - | 2.297360e-15 | 2.297358e-15 | - | 1.666667e-21 | 8.892075e-17 | OK | 48; best 20 ps fall CLK=1 D=1 RESET_B=1 IQ1=1 IQ2=0 = 2.241175e-15; worst 20 ps fall CLK=0 D=0 RESET_B=1 IQ1=0 IQ2=0 = 2.297358e-15 |
| `RESET_B max_transition` | - | 4.000000e-10 | 4.000000e-10 | - | 5.169879e-26 | 2.200000e-11 | OK |  |
| `RESET_B<-CLK recovery_rising constraint rise @ (3e-10, 3e-10)` | 1,1 | 5.217770e-10 | 5.201805e-10 | inf | 1.596527e-12 | 3.100902e-11 | OK |  |
| `RESET_B<-CLK removal_rising constraint rise @ (3e-10, 3e-10)` | 1,1 | -5.193360e-10 | -5.193360e-10 | - | 0.000000e+00 | 3.096680e-11 | OK |  |
| `RESET_B min_pulse_width fall @ (5e-11)` | 0 | 2.218260e-10 | 2.229539e-10 | - | -1.127853e-12 | 1.614769e-11 | OK | 2; best CLK=1 = 1.688169e-10; worst CLK=0 = 2.229539e-10 |
| `RESET_B internal_power rise when !CLK&!IQ1&!IQ2 @ (4e-10)` | 2 | 4.473630e-14 | 4.494954e-14 | - | -2.132400e-16 | 1.997982e-15 | OK |  |
| `RESET_B internal_power fall when !CLK&!IQ1&!IQ2 @ (4e-10)` | 2 | 3.596330e-14 | 3.598296e-14 | - | -1.966000e-17 | 1.639318e-15 | OK |  |
| `RESET_B internal_power rise when CLK&!IQ1&!IQ2 @ (4e-10)` | 2 | -6.857600e-17 | 1.472875e-16 | - | -2.158635e-16 | 2.058915e-16 | FAIL |  |
| `RESET_B internal_power fall when CLK&!IQ1&!IQ2 @ (4e-10)` | 2 | 9.153750e-15 | 9.171720e-15 | - | -1.797000e-17 | 5.668688e-16 | OK |  |
| `Q max_capacitance` | - | 6.869720e-14 | 6.899811e-14 | - | -3.009132e-16 | 3.549906e-15 | OK |  |
| `Q<-CLK rising_edge delay rise @ (4e-10, 1e-13)` | 2,3 | 6.353000e-10 | 6.345300e-10 | - | 7.700000e-13 | 2.103590e-11 | OK |  |
| `Q<-CLK rising_edge transition rise @ (4e-10, 1e-13)` | 2,3 | 5.733000e-10 | 5.733000e-10 | - | 2.481542e-24 | 1.819900e-11 | OK |  |
| `Q<-CLK rising_edge delay fall @ (4e-10, 1e-13)` | 2,3 | 5.097000e-10 | 5.093333e-10 | - | 3.666667e-13 | 1.728000e-11 | OK |  |
| `Q<-CLK rising_edge transition fall @ (4e-10, 1e-13)` | 2,3 | 3.281000e-10 | 3.280000e-10 | - | 1.000000e-13 | 1.084000e-11 | OK |  |
| `Q<-RESET_B clear delay fall @ (2e-11, 1e-15)` | 0,0 | 3.322000e-10 | 3.322000e-10 | - | 1.499265e-24 | 1.196600e-11 | OK | 2; best CLK=1 = 3.167700e-10; worst CLK=0 = 3.322000e-10 |
| `Q<-RESET_B clear transition fall @ (2e-11, 1e-15)` | 0,0 | 3.444000e-11 | 3.449000e-11 | - | -5.000000e-14 | 2.034700e-12 | OK | 2; best CLK=0 = 3.430000e-11; worst CLK=1 = 3.449000e-11 |
| `Q<-CLK internal_power rise @ (4e-10, 1e-13)` | 2,3 | 2.204640e-14 | 2.198160e-14 | - | 6.480000e-17 | 1.079264e-15 | OK |  |
| `Q<-CLK internal_power fall @ (4e-10, 1e-13)` | 2,3 | 2.269240e-14 | 2.256204e-14 | - | 1.303600e-16 | 1.102482e-15 | OK |  |
| `Q<-RESET_B internal_power fall @ (2e-11, 1e-15)` | 0,0 | 9.380080e-14 | 9.363228e-14 | - | 1.685200e-16 | 3.945291e-15 | OK | 2; best CLK=1 = 8.111880e-14; worst CLK=0 = 9.363228e-14 |
