# Independent bench, fixed list: irqsync_sync2s_x1 at typ

Liberty: `cells/irqsync_sync2s_x1/irqsync_sync2s_x1__typ_1p20V_25C.lib`
sha256: `0d55b68d0f6091564fef98879bc893e2231131d744c63300cb1da3403a04fbe8`
Run: `python -m irqsync.verify.xbench --cells irqsync_sync2r_x1 irqsync_sync2r_x2 irqsync_sync2s_x1 irqsync_sync2s_x2 irqsync_sync3r_x1 irqsync_sync3r_x1_dh irqsync_sync3r_x2 irqsync_sync3s_x1 irqsync_sync3s_x2 irqsync_togglesync --corners typ --jobs 2 --report reports/xbench --run-dir /tmp/xbfull/rB` at commit 35715bdcda152b079d4a7be87b112826adec623d, 2026-12-17
Points: 60, 60 OK, 0 FAIL

Values in SI units (s, F, J, W); slope: d(clock-to-Q excess)/d(time) at a search's answer; conditions: how many, the best and the worst (worst-over-conditions entries).

| entry | at | Liberty | simulated | slope | error | limit | verdict | conditions |
|---|---|---|---|---|---|---|---|---|
| `(cell) leakage_power when !CLK&!D&!Q&SET_B` | - | 7.145230e-10 | 7.145399e-10 | - | -1.688000e-14 | 1.529080e-11 | OK |  |
| `(cell) leakage_power when !CLK&!D&Q&!SET_B` | - | 6.762740e-10 | 6.762608e-10 | - | 1.316000e-14 | 1.452522e-11 | OK |  |
| `(cell) leakage_power when !CLK&!D&Q&SET_B` | - | 6.851150e-10 | 6.851230e-10 | - | -8.020000e-15 | 1.470246e-11 | OK |  |
| `(cell) leakage_power when !CLK&D&!Q&SET_B` | - | 6.897260e-10 | 6.897331e-10 | - | -7.060000e-15 | 1.479466e-11 | OK |  |
| `(cell) leakage_power when !CLK&D&Q&!SET_B` | - | 5.890580e-10 | 5.890613e-10 | - | -3.280000e-15 | 1.278123e-11 | OK |  |
| `(cell) leakage_power when !CLK&D&Q&SET_B` | - | 6.603140e-10 | 6.603247e-10 | - | -1.072000e-14 | 1.420649e-11 | OK |  |
| `(cell) leakage_power when CLK&!D&!Q&SET_B` | - | 6.727390e-10 | 6.727504e-10 | - | -1.142000e-14 | 1.445501e-11 | OK |  |
| `(cell) leakage_power when CLK&!D&Q&!SET_B` | - | 6.338360e-10 | 6.338352e-10 | - | 8.000000e-16 | 1.367670e-11 | OK |  |
| `(cell) leakage_power when CLK&!D&Q&SET_B` | - | 6.317130e-10 | 6.317012e-10 | - | 1.176000e-14 | 1.363402e-11 | OK |  |
| `(cell) leakage_power when CLK&D&!Q&SET_B` | - | 6.609150e-10 | 6.609220e-10 | - | -6.960000e-15 | 1.421844e-11 | OK |  |
| `(cell) leakage_power when CLK&D&Q&!SET_B` | - | 5.466230e-10 | 5.466266e-10 | - | -3.640000e-15 | 1.193253e-11 | OK |  |
| `(cell) leakage_power when CLK&D&Q&SET_B` | - | 6.198890e-10 | 6.198880e-10 | - | 9.800000e-16 | 1.339776e-11 | OK |  |
| `(cell) cell_leakage_power` | - | 6.483940e-10 | 6.483972e-10 | - | -3.190000e-15 | 1.396794e-11 | OK |  |
| `CLK capacitance` | - | 2.921310e-15 | 2.925842e-15 | - | -4.531667e-18 | 1.077753e-16 | OK | 60; best 20 ps rise CLK=0 D=0 SET_B=0 IQ1=1 IQ2=1 = 2.296350e-15; worst 400 ps fall CLK=1 D=0 SET_B=1 IQ1=0 IQ2=0 = 2.925842e-15 |
| `CLK capacitance rise` | - | 2.907720e-15 | 2.910000e-15 | - | -2.280000e-18 | 1.073000e-16 | OK | 30; best 20 ps rise CLK=0 D=0 SET_B=0 IQ1=1 IQ2=1 = 2.296350e-15; worst 400 ps rise CLK=0 D=1 SET_B=1 IQ1=1 IQ2=1 = 2.910000e-15 |
| `CLK capacitance fall` | - | 2.921310e-15 | 2.925842e-15 | - | -4.531667e-18 | 1.077753e-16 | OK | 30; best 100 ps fall CLK=1 D=0 SET_B=0 IQ1=1 IQ2=1 = 2.362842e-15; worst 400 ps fall CLK=1 D=0 SET_B=1 IQ1=0 IQ2=0 = 2.925842e-15 |
| `CLK max_transition` | - | 4.000000e-10 | 4.000000e-10 | - | 5.169879e-26 | 2.200000e-11 | OK |  |
| `CLK minimum_period` | - | 5.989580e-10 | 6.066850e-10 | - | -7.727048e-12 | 2.320055e-11 | OK |  |
| `CLK min_pulse_width rise @ (5e-11)` | 0 | 1.359050e-10 | 1.368768e-10 | - | -9.718320e-13 | 1.184384e-11 | OK | 2; best new 1 = 1.278017e-10; worst new 0 = 1.368768e-10 |
| `CLK min_pulse_width fall @ (5e-11)` | 0 | 3.033040e-10 | 3.026764e-10 | - | 6.275813e-13 | 2.025315e-11 | OK | 2; best new 1 = 3.001661e-10; worst new 0 = 3.026764e-10 |
| `CLK internal_power rise when !SET_B\|(!((IQ1)^(IQ2))) @ (4e-10)` | 2 | 1.488570e-14 | 1.488445e-14 | - | 1.246000e-18 | 7.953782e-16 | OK |  |
| `CLK internal_power fall when !SET_B\|(!((IQ1)^(IQ2))) @ (4e-10)` | 2 | 1.977520e-14 | 1.970244e-14 | - | 7.275600e-17 | 9.880978e-16 | OK |  |
| `CLK internal_power fall when !(!SET_B\|(!((IQ1)^(IQ2)))) @ (4e-10)` | 2 | 5.945640e-14 | 5.945961e-14 | - | -3.210000e-18 | 2.578384e-15 | OK |  |
| `D capacitance` | - | 4.295440e-14 | 4.295933e-14 | - | -4.933333e-18 | 1.308780e-15 | OK | 60; best 20 ps fall CLK=1 D=1 SET_B=1 IQ1=1 IQ2=0 = 4.261050e-15; worst 400 ps rise CLK=0 D=0 SET_B=1 IQ1=1 IQ2=0 = 4.295933e-14 |
| `D capacitance rise` | - | 4.295440e-14 | 4.295933e-14 | - | -4.933333e-18 | 1.308780e-15 | OK | 30; best 20 ps rise CLK=1 D=0 SET_B=1 IQ1=0 IQ2=0 = 4.285342e-15; worst 400 ps rise CLK=0 D=0 SET_B=1 IQ1=1 IQ2=0 = 4.295933e-14 |
| `D capacitance fall` | - | 3.462610e-14 | 3.462425e-14 | - | 1.850000e-18 | 1.058727e-15 | OK | 30; best 20 ps fall CLK=1 D=1 SET_B=1 IQ1=1 IQ2=0 = 4.261050e-15; worst 400 ps fall CLK=0 D=1 SET_B=1 IQ1=0 IQ2=0 = 3.462425e-14 |
| `D max_transition` | - | 2.374740e-10 | 2.288763e-10 | - | 8.597668e-12 | 1.344382e-11 | OK |  |
| `D<-CLK setup_rising constraint rise @ (3e-10, 3e-10)` | 1,1 | 4.218750e-11 | 4.134033e-11 | inf | 8.471680e-13 | 7.067017e-12 | OK |  |
| `D<-CLK setup_rising constraint fall @ (3e-10, 3e-10)` | 1,1 | 8.437500e-11 | 8.437500e-11 | inf | 0.000000e+00 | 9.218750e-12 | OK |  |
| `D<-CLK hold_rising constraint rise @ (3e-10, 3e-10)` | 1,1 | -2.968750e-11 | -2.885986e-11 | inf | -8.276367e-13 | 6.442993e-12 | OK |  |
| `D<-CLK hold_rising constraint fall @ (3e-10, 3e-10)` | 1,1 | -7.812500e-11 | -7.722168e-11 | inf | -9.033203e-13 | 8.861084e-12 | OK |  |
| `D internal_power rise when !CLK&SET_B @ (4e-10)` | 2 | 7.287220e-15 | 7.285113e-15 | - | 2.107000e-18 | 4.914045e-16 | OK |  |
| `D internal_power fall when !CLK&SET_B @ (4e-10)` | 2 | 5.814520e-14 | 5.814333e-14 | - | 1.870000e-18 | 2.525733e-15 | OK |  |
| `D internal_power rise when !CLK&!SET_B @ (4e-10)` | 2 | -9.671600e-16 | -9.698820e-16 | - | 2.722000e-18 | 2.387953e-16 | OK |  |
| `D internal_power fall when !CLK&!SET_B @ (4e-10)` | 2 | 5.487400e-15 | 5.489868e-15 | - | -2.468000e-18 | 4.195947e-16 | OK |  |
| `D internal_power rise when CLK&SET_B @ (4e-10)` | 2 | -9.620500e-16 | -9.640179e-16 | - | 1.967900e-18 | 2.385607e-16 | OK |  |
| `D internal_power fall when CLK&SET_B @ (4e-10)` | 2 | 5.491940e-15 | 5.490111e-15 | - | 1.829000e-18 | 4.196044e-16 | OK |  |
| `D internal_power rise when CLK&!SET_B @ (4e-10)` | 2 | -9.672220e-16 | -9.589080e-16 | - | -8.314000e-18 | 2.383563e-16 | OK |  |
| `D internal_power fall when CLK&!SET_B @ (4e-10)` | 2 | 5.487360e-15 | 5.494308e-15 | - | -6.948000e-18 | 4.197723e-16 | OK |  |
| `SET_B capacitance` | - | 2.298020e-15 | 2.297317e-15 | - | 7.033333e-19 | 8.891950e-17 | OK | 60; best 20 ps rise CLK=0 D=1 SET_B=0 IQ1=1 IQ2=1 = 2.239067e-15; worst 20 ps fall CLK=1 D=1 SET_B=1 IQ1=1 IQ2=1 = 2.297317e-15 |
| `SET_B capacitance rise` | - | 2.293870e-15 | 2.293700e-15 | - | 1.700000e-19 | 8.881100e-17 | OK | 12; best 20 ps rise CLK=0 D=1 SET_B=0 IQ1=1 IQ2=1 = 2.239067e-15; worst 400 ps rise CLK=0 D=1 SET_B=0 IQ1=1 IQ2=1 = 2.293700e-15 |
| `SET_B capacitance fall` | - | 2.298020e-15 | 2.297317e-15 | - | 7.033333e-19 | 8.891950e-17 | OK | 48; best 20 ps fall CLK=1 D=0 SET_B=1 IQ1=0 IQ2=0 = 2.247233e-15; worst 20 ps fall CLK=1 D=1 SET_B=1 IQ1=1 IQ2=1 = 2.297317e-15 |
| `SET_B max_transition` | - | 4.000000e-10 | 4.000000e-10 | - | 5.169879e-26 | 2.200000e-11 | OK |  |
| `SET_B<-CLK recovery_rising constraint rise @ (3e-10, 3e-10)` | 1,1 | 4.500000e-10 | 4.500000e-10 | inf | -5.169879e-26 | 2.750000e-11 | OK |  |
| `SET_B<-CLK removal_rising constraint rise @ (3e-10, 3e-10)` | 1,1 | -4.496090e-10 | -4.488671e-10 | - | -7.418820e-13 | 2.744336e-11 | OK |  |
| `SET_B min_pulse_width fall @ (5e-11)` | 0 | 3.101560e-10 | 3.101560e-10 | - | 0.000000e+00 | 2.050780e-11 | OK | 2; best CLK=1 = 2.373685e-10; worst CLK=0 = 3.101560e-10 |
| `SET_B internal_power rise when !CLK&IQ1&IQ2 @ (4e-10)` | 2 | 3.094450e-14 | 3.094512e-14 | - | -6.200000e-19 | 1.437805e-15 | OK |  |
| `SET_B internal_power fall when !CLK&IQ1&IQ2 @ (4e-10)` | 2 | 4.631440e-14 | 4.631490e-14 | - | -5.000000e-19 | 2.052596e-15 | OK |  |
| `SET_B internal_power rise when CLK&IQ1&IQ2 @ (4e-10)` | 2 | -3.018540e-16 | -2.036911e-16 | - | -9.816288e-17 | 2.081476e-16 | OK |  |
| `SET_B internal_power fall when CLK&IQ1&IQ2 @ (4e-10)` | 2 | 1.047030e-14 | 1.046951e-14 | - | 7.920000e-19 | 6.187803e-16 | OK |  |
| `Q max_capacitance` | - | 6.463070e-14 | 6.501678e-14 | - | -3.860764e-16 | 3.350839e-15 | OK |  |
| `Q<-CLK rising_edge delay rise @ (4e-10, 1e-13)` | 2,3 | 7.826000e-10 | 7.820333e-10 | - | 5.666667e-13 | 2.546100e-11 | OK |  |
| `Q<-CLK rising_edge transition rise @ (4e-10, 1e-13)` | 2,3 | 6.080000e-10 | 6.080000e-10 | - | -1.137373e-24 | 1.924000e-11 | OK |  |
| `Q<-CLK rising_edge delay fall @ (4e-10, 1e-13)` | 2,3 | 6.945000e-10 | 6.941700e-10 | - | 3.300000e-13 | 2.282510e-11 | OK |  |
| `Q<-CLK rising_edge transition fall @ (4e-10, 1e-13)` | 2,3 | 4.726000e-10 | 4.725000e-10 | - | 1.000000e-13 | 1.517500e-11 | OK |  |
| `Q<-SET_B preset delay rise @ (2e-11, 1e-15)` | 0,0 | 3.922900e-10 | 3.922000e-10 | - | 9.000000e-14 | 1.376600e-11 | OK | 2; best CLK=1 = 3.201100e-10; worst CLK=0 = 3.922000e-10 |
| `Q<-SET_B preset transition rise @ (2e-11, 1e-15)` | 0,0 | 3.693000e-11 | 3.704000e-11 | - | -1.100000e-13 | 2.111200e-12 | OK | 2; best CLK=0 = 3.620000e-11; worst CLK=1 = 3.704000e-11 |
| `Q<-CLK internal_power rise @ (4e-10, 1e-13)` | 2,3 | 2.633880e-14 | 2.627520e-14 | - | 6.360000e-17 | 1.251008e-15 | OK |  |
| `Q<-CLK internal_power fall @ (4e-10, 1e-13)` | 2,3 | 2.528110e-14 | 2.517792e-14 | - | 1.031800e-16 | 1.207117e-15 | OK |  |
| `Q<-SET_B internal_power rise @ (2e-11, 1e-15)` | 0,0 | 1.467770e-13 | 1.467996e-13 | - | -2.260000e-17 | 6.071984e-15 | OK | 2; best CLK=1 = 1.043858e-13; worst CLK=0 = 1.467996e-13 |
