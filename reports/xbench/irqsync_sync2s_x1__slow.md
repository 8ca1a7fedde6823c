# Independent bench, fixed list: irqsync_sync2s_x1 at slow

Liberty: `cells/irqsync_sync2s_x1/irqsync_sync2s_x1__slow_1p08V_125C.lib`
sha256: `21d7ef36fe878a5cc177b4418ef93ec30edaae46996e660303ca36ac0862a568`
Run: `python -m irqsync.verify.xbench --cells irqsync_sync2r_x1 irqsync_sync2r_x2 irqsync_sync2s_x1 irqsync_sync2s_x2 irqsync_sync3r_x1 irqsync_sync3r_x1_dh irqsync_sync3r_x2 irqsync_sync3s_x1 irqsync_sync3s_x2 irqsync_togglesync --corners slow --jobs 4 --report reports/xbench --run-dir /tmp/xbfull/rA` at commit 30a6bd2f3cc2a68dc6e4262cf0e4b17c822c5838, 2026-12-17
Points: 60, 60 OK, 0 FAIL

Values in SI units (s, F, J, W); slope: d(clock-to-Q excess)/d(time) at a search's answer; conditions: how many, the best and the worst (worst-over-conditions entries).

| entry | at | Liberty | simulated | slope | error | limit | verdict | conditions |
|---|---|---|---|---|---|---|---|---|
| `(cell) leakage_power when !CLK&!D&!Q&SET_B` | - | 3.795390e-09 | 3.795391e-09 | - | -1.080000e-15 | 7.690782e-11 | OK |  |
| `(cell) leakage_power when !CLK&!D&Q&!SET_B` | - | 3.749940e-09 | 3.749928e-09 | - | 1.152000e-14 | 7.599857e-11 | OK |  |
| `(cell) leakage_power when !CLK&!D&Q&SET_B` | - | 3.724450e-09 | 3.724459e-09 | - | -8.840000e-15 | 7.548918e-11 | OK |  |
| `(cell) leakage_power when !CLK&D&!Q&SET_B` | - | 3.971910e-09 | 3.971925e-09 | - | -1.464000e-14 | 8.043849e-11 | OK |  |
| `(cell) leakage_power when !CLK&D&Q&!SET_B` | - | 3.370320e-09 | 3.370339e-09 | - | -1.872000e-14 | 6.840677e-11 | OK |  |
| `(cell) leakage_power when !CLK&D&Q&SET_B` | - | 3.900950e-09 | 3.900952e-09 | - | -1.900000e-15 | 7.901904e-11 | OK |  |
| `(cell) leakage_power when CLK&!D&!Q&SET_B` | - | 4.022720e-09 | 4.022721e-09 | - | -8.200000e-16 | 8.145442e-11 | OK |  |
| `(cell) leakage_power when CLK&!D&Q&!SET_B` | - | 3.591790e-09 | 3.591784e-09 | - | 5.920000e-15 | 7.283568e-11 | OK |  |
| `(cell) leakage_power when CLK&!D&Q&SET_B` | - | 3.934590e-09 | 3.934594e-09 | - | -4.440000e-15 | 7.969189e-11 | OK |  |
| `(cell) leakage_power when CLK&D&!Q&SET_B` | - | 4.105370e-09 | 4.105378e-09 | - | -8.080000e-15 | 8.310756e-11 | OK |  |
| `(cell) leakage_power when CLK&D&Q&!SET_B` | - | 3.212170e-09 | 3.212172e-09 | - | -1.640000e-15 | 6.524343e-11 | OK |  |
| `(cell) leakage_power when CLK&D&Q&SET_B` | - | 4.017240e-09 | 4.017253e-09 | - | -1.278000e-14 | 8.134506e-11 | OK |  |
| `(cell) cell_leakage_power` | - | 3.783070e-09 | 3.783075e-09 | - | -4.625000e-15 | 7.666149e-11 | OK |  |
| `CLK capacitance` | - | 2.773120e-15 | 2.783574e-15 | - | -1.045407e-17 | 1.035072e-16 | OK | 60; best 20 ps rise CLK=0 D=0 SET_B=0 IQ1=1 IQ2=1 = 2.172954e-15; worst 400 ps fall CLK=1 D=0 SET_B=1 IQ1=1 IQ2=0 = 2.783574e-15 |
| `CLK capacitance rise` | - | 2.773120e-15 | 2.773417e-15 | - | -2.966667e-19 | 1.032025e-16 | OK | 30; best 20 ps rise CLK=0 D=0 SET_B=0 IQ1=1 IQ2=1 = 2.172954e-15; worst 400 ps rise CLK=0 D=1 SET_B=1 IQ1=1 IQ2=1 = 2.773417e-15 |
| `CLK capacitance fall` | - | 2.770190e-15 | 2.783574e-15 | - | -1.338407e-17 | 1.035072e-16 | OK | 30; best 20 ps fall CLK=1 D=1 SET_B=0 IQ1=1 IQ2=1 = 2.218231e-15; worst 400 ps fall CLK=1 D=0 SET_B=1 IQ1=1 IQ2=0 = 2.783574e-15 |
| `CLK max_transition` | - | 4.000000e-10 | 4.000000e-10 | - | 5.169879e-26 | 2.200000e-11 | OK |  |
| `CLK minimum_period` | - | 9.270830e-10 | 9.460364e-10 | - | -1.895345e-11 | 3.338109e-11 | OK |  |
| `CLK min_pulse_width rise @ (5e-11)` | 0 | 2.036950e-10 | 2.036950e-10 | - | 0.000000e+00 | 1.527911e-11 | OK | 2; best new 1 = 1.883017e-10; worst new 0 = 2.036950e-10 |
| `CLK min_pulse_width fall @ (5e-11)` | 0 | 4.734700e-10 | 4.734700e-10 | - | 0.000000e+00 | 2.887552e-11 | OK | 2; best new 1 = 4.643437e-10; worst new 0 = 4.734700e-10 |
| `CLK internal_power rise when !SET_B\|(!((IQ1)^(IQ2))) @ (4e-10)` | 2 | 1.177510e-14 | 1.177415e-14 | - | 9.454000e-19 | 6.709662e-16 | OK |  |
| `CLK internal_power fall when !SET_B\|(!((IQ1)^(IQ2))) @ (4e-10)` | 2 | 1.530590e-14 | 1.525000e-14 | - | 5.590040e-17 | 8.100000e-16 | OK |  |
| `CLK internal_power fall when !(!SET_B\|(!((IQ1)^(IQ2)))) @ (4e-10)` | 2 | 4.559610e-14 | 4.560192e-14 | - | -5.820000e-18 | 2.024077e-15 | OK |  |
| `D capacitance` | - | 3.261630e-14 | 3.262111e-14 | - | -4.811111e-18 | 9.986333e-16 | OK | 60; best 20 ps rise CLK=1 D=0 SET_B=1 IQ1=1 IQ2=1 = 4.249935e-15; worst 400 ps rise CLK=0 D=0 SET_B=1 IQ1=1 IQ2=0 = 3.262111e-14 |
| `D capacitance rise` | - | 3.261630e-14 | 3.262111e-14 | - | -4.811111e-18 | 9.986333e-16 | OK | 30; best 20 ps rise CLK=1 D=0 SET_B=1 IQ1=1 IQ2=1 = 4.249935e-15; worst 400 ps rise CLK=0 D=0 SET_B=1 IQ1=1 IQ2=0 = 3.262111e-14 |
| `D capacitance fall` | - | 2.815230e-14 | 2.815139e-14 | - | 9.111111e-19 | 8.645417e-16 | OK | 30; best 20 ps fall CLK=1 D=1 SET_B=1 IQ1=0 IQ2=1 = 4.263954e-15; worst 400 ps fall CLK=0 D=1 SET_B=1 IQ1=0 IQ2=0 = 2.815139e-14 |
| `D max_transition` | - | 3.452770e-10 | 3.423060e-10 | - | 2.970972e-12 | 1.911530e-11 | OK |  |
| `D<-CLK setup_rising constraint rise @ (3e-10, 3e-10)` | 1,1 | 1.093750e-11 | 1.013916e-11 | inf | 7.983398e-13 | 5.506958e-12 | OK |  |
| `D<-CLK setup_rising constraint fall @ (3e-10, 3e-10)` | 1,1 | 7.812500e-11 | 7.722168e-11 | inf | 9.033203e-13 | 8.861084e-12 | OK |  |
| `D<-CLK hold_rising constraint rise @ (3e-10, 3e-10)` | 1,1 | 1.093750e-11 | 1.013916e-11 | inf | 7.983398e-13 | 5.506958e-12 | OK |  |
| `D<-CLK hold_rising constraint fall @ (3e-10, 3e-10)` | 1,1 | -6.562500e-11 | -6.474121e-11 | inf | -8.837891e-13 | 8.237061e-12 | OK |  |
| `D internal_power rise when !CLK&SET_B @ (4e-10)` | 2 | 2.828970e-15 | 2.827518e-15 | - | 1.451700e-18 | 3.131007e-16 | OK |  |
| `D internal_power fall when !CLK&SET_B @ (4e-10)` | 2 | 3.620080e-14 | 3.619941e-14 | - | 1.387000e-18 | 1.647977e-15 | OK |  |
| `D internal_power rise when !CLK&!SET_B @ (4e-10)` | 2 | -1.021400e-15 | -1.023626e-15 | - | 2.226160e-18 | 2.409450e-16 | OK |  |
| `D internal_power fall when !CLK&!SET_B @ (4e-10)` | 2 | 4.072700e-15 | 4.074775e-15 | - | -2.075200e-18 | 3.629910e-16 | OK |  |
| `D internal_power rise when CLK&SET_B @ (4e-10)` | 2 | -1.013590e-15 | -1.016304e-15 | - | 2.714300e-18 | 2.406522e-16 | OK |  |
| `D internal_power fall when CLK&SET_B @ (4e-10)` | 2 | 4.077940e-15 | 4.076368e-15 | - | 1.571800e-18 | 3.630547e-16 | OK |  |
| `D internal_power rise when CLK&!SET_B @ (4e-10)` | 2 | -1.021600e-15 | -1.012474e-15 | - | -9.125920e-18 | 2.404990e-16 | OK |  |
| `D internal_power fall when CLK&!SET_B @ (4e-10)` | 2 | 4.072510e-15 | 4.079300e-15 | - | -6.790400e-18 | 3.631720e-16 | OK |  |
| `SET_B capacitance` | - | 2.200320e-15 | 2.200231e-15 | - | 8.851852e-20 | 8.600694e-17 | OK | 60; best 20 ps rise CLK=0 D=1 SET_B=0 IQ1=1 IQ2=1 = 2.143731e-15; worst 20 ps fall CLK=1 D=1 SET_B=1 IQ1=1 IQ2=1 = 2.200231e-15 |
| `SET_B capacitance rise` | - | 2.200320e-15 | 2.198296e-15 | - | 2.023704e-18 | 8.594889e-17 | OK | 12; best 20 ps rise CLK=0 D=1 SET_B=0 IQ1=1 IQ2=1 = 2.143731e-15; worst 400 ps rise CLK=0 D=1 SET_B=0 IQ1=1 IQ2=1 = 2.198296e-15 |
| `SET_B capacitance fall` | - | 2.200240e-15 | 2.200231e-15 | - | 8.518519e-21 | 8.600694e-17 | OK | 48; best 20 ps fall CLK=0 D=0 SET_B=1 IQ1=0 IQ2=0 = 2.150120e-15; worst 20 ps fall CLK=1 D=1 SET_B=1 IQ1=1 IQ2=1 = 2.200231e-15 |
| `SET_B max_transition` | - | 4.000000e-10 | 4.000000e-10 | - | 5.169879e-26 | 2.200000e-11 | OK |  |
| `SET_B<-CLK recovery_rising constraint rise @ (3e-10, 3e-10)` | 1,1 | 6.199220e-10 | 6.190471e-10 | inf | 8.749391e-13 | 3.595235e-11 | OK |  |
| `SET_B<-CLK removal_rising constraint rise @ (3e-10, 3e-10)` | 1,1 | -6.189450e-10 | -6.180708e-10 | - | -8.741758e-13 | 3.590354e-11 | OK |  |
| `SET_B min_pulse_width fall @ (5e-11)` | 0 | 5.478840e-10 | 5.478840e-10 | - | 0.000000e+00 | 3.239420e-11 | OK | 2; best CLK=1 = 4.276371e-10; worst CLK=0 = 5.478840e-10 |
| `SET_B internal_power rise when !CLK&IQ1&IQ2 @ (4e-10)` | 2 | 2.421930e-14 | 2.421976e-14 | - | -4.560000e-19 | 1.168790e-15 | OK |  |
| `SET_B internal_power fall when !CLK&IQ1&IQ2 @ (4e-10)` | 2 | 3.764940e-14 | 3.764993e-14 | - | -5.340000e-19 | 1.705997e-15 | OK |  |
| `SET_B internal_power rise when CLK&IQ1&IQ2 @ (4e-10)` | 2 | -2.622490e-16 | -1.697289e-16 | - | -9.252014e-17 | 2.067892e-16 | OK |  |
| `SET_B internal_power fall when CLK&IQ1&IQ2 @ (4e-10)` | 2 | 8.099540e-15 | 8.098510e-15 | - | 1.030400e-18 | 5.239404e-16 | OK |  |
| `Q max_capacitance` | - | 4.066210e-14 | 4.113621e-14 | - | -4.741126e-16 | 2.156811e-15 | OK |  |
| `Q<-CLK rising_edge delay rise @ (4e-10, 1e-13)` | 2,3 | 1.163800e-09 | 1.163433e-09 | - | 3.666667e-13 | 3.690300e-11 | OK |  |
| `Q<-CLK rising_edge transition rise @ (4e-10, 1e-13)` | 2,3 | 9.384000e-10 | 9.384000e-10 | - | 0.000000e+00 | 2.915200e-11 | OK |  |
| `Q<-CLK rising_edge delay fall @ (4e-10, 1e-13)` | 2,3 | 1.058000e-09 | 1.057950e-09 | - | 5.000000e-14 | 3.373850e-11 | OK |  |
| `Q<-CLK rising_edge transition fall @ (4e-10, 1e-13)` | 2,3 | 7.861000e-10 | 7.861000e-10 | - | 1.033976e-25 | 2.458300e-11 | OK |  |
| `Q<-SET_B preset delay rise @ (2e-11, 1e-15)` | 0,0 | 6.780200e-10 | 6.780000e-10 | - | 2.000000e-14 | 2.234000e-11 | OK | 2; best CLK=1 = 5.607800e-10; worst CLK=0 = 6.780000e-10 |
| `Q<-SET_B preset transition rise @ (2e-11, 1e-15)` | 0,0 | 5.787000e-11 | 5.795000e-11 | - | -8.000000e-14 | 2.738500e-12 | OK | 2; best CLK=0 = 5.740000e-11; worst CLK=1 = 5.795000e-11 |
| `Q<-CLK internal_power rise @ (4e-10, 1e-13)` | 2,3 | 2.072520e-14 | 2.073708e-14 | - | -1.188000e-17 | 1.029483e-15 | OK |  |
| `Q<-CLK internal_power fall @ (4e-10, 1e-13)` | 2,3 | 2.001590e-14 | 2.002061e-14 | - | -4.708000e-18 | 1.000824e-15 | OK |  |
| `Q<-SET_B internal_power rise @ (2e-11, 1e-15)` | 0,0 | 1.258060e-13 | 1.258189e-13 | - | -1.292000e-17 | 5.232757e-15 | OK | 2; best CLK=1 = 9.165215e-14; worst CLK=0 = 1.258189e-13 |
