# Independent bench, fixed list: irqsync_sync3s_x2 at slow

Liberty: `cells/irqsync_sync3s_x2/irqsync_sync3s_x2__slow_1p08V_125C.lib`
sha256: `79f2174bd7932656dd75b1abad5d83a660bc7b205c228359bc11f569d3ad9925`
Run: `python -m irqsync.verify.xbench --cells irqsync_sync2r_x1 irqsync_sync2r_x2 irqsync_sync2s_x1 irqsync_sync2s_x2 irqsync_sync3r_x1 irqsync_sync3r_x1_dh irqsync_sync3r_x2 irqsync_sync3s_x1 irqsync_sync3s_x2 irqsync_togglesync --corners slow --jobs 4 --report reports/xbench --run-dir /tmp/xbfull/rA` at commit 30a6bd2f3cc2a68dc6e4262cf0e4b17c822c5838, 2026-12-17
Points: 60, 60 OK, 0 FAIL

Values in SI units (s, F, J, W); slope: d(clock-to-Q excess)/d(time) at a search's answer; conditions: how many, the best and the worst (worst-over-conditions entries).

| entry | at | Liberty | simulated | slope | error | limit | verdict | conditions |
|---|---|---|---|---|---|---|---|---|
| `(cell) leakage_power when !CLK&!D&!Q&SET_B` | - | 5.606610e-09 | 5.606620e-09 | - | -1.020000e-14 | 1.131324e-10 | OK |  |
| `(cell) leakage_power when !CLK&!D&Q&!SET_B` | - | 5.288270e-09 | 5.288288e-09 | - | -1.804000e-14 | 1.067658e-10 | OK |  |
| `(cell) leakage_power when !CLK&!D&Q&SET_B` | - | 5.295580e-09 | 5.295596e-09 | - | -1.640000e-14 | 1.069119e-10 | OK |  |
| `(cell) leakage_power when !CLK&D&!Q&SET_B` | - | 5.782760e-09 | 5.782773e-09 | - | -1.252000e-14 | 1.166555e-10 | OK |  |
| `(cell) leakage_power when !CLK&D&Q&!SET_B` | - | 4.908660e-09 | 4.908670e-09 | - | -1.020000e-14 | 9.917340e-11 | OK |  |
| `(cell) leakage_power when !CLK&D&Q&SET_B` | - | 5.471720e-09 | 5.471740e-09 | - | -2.035000e-14 | 1.104348e-10 | OK |  |
| `(cell) leakage_power when CLK&!D&!Q&SET_B` | - | 6.030870e-09 | 6.030885e-09 | - | -1.497000e-14 | 1.216177e-10 | OK |  |
| `(cell) leakage_power when CLK&!D&Q&!SET_B` | - | 5.130120e-09 | 5.130157e-09 | - | -3.660000e-14 | 1.036031e-10 | OK |  |
| `(cell) leakage_power when CLK&!D&Q&SET_B` | - | 5.702640e-09 | 5.702668e-09 | - | -2.811000e-14 | 1.150534e-10 | OK |  |
| `(cell) leakage_power when CLK&D&!Q&SET_B` | - | 6.113520e-09 | 6.113544e-09 | - | -2.385000e-14 | 1.232709e-10 | OK |  |
| `(cell) leakage_power when CLK&D&Q&!SET_B` | - | 4.750500e-09 | 4.750515e-09 | - | -1.500000e-14 | 9.601030e-11 | OK |  |
| `(cell) leakage_power when CLK&D&Q&SET_B` | - | 5.785300e-09 | 5.785320e-09 | - | -2.024000e-14 | 1.167064e-10 | OK |  |
| `(cell) cell_leakage_power` | - | 5.488880e-09 | 5.488898e-09 | - | -1.804000e-14 | 1.107780e-10 | OK |  |
| `CLK capacitance` | - | 2.799390e-15 | 2.799935e-15 | - | -5.451852e-19 | 1.039981e-16 | OK | 108; best 20 ps fall CLK=1 D=0 SET_B=0 IQ1=1 IQ2=1 IQ3=1 = 2.191509e-15; worst 400 ps rise CLK=0 D=1 SET_B=1 IQ1=0 IQ2=1 IQ3=1 = 2.799935e-15 |
| `CLK capacitance rise` | - | 2.799390e-15 | 2.799935e-15 | - | -5.451852e-19 | 1.039981e-16 | OK | 54; best 20 ps rise CLK=0 D=1 SET_B=0 IQ1=1 IQ2=1 IQ3=1 = 2.198343e-15; worst 400 ps rise CLK=0 D=1 SET_B=1 IQ1=0 IQ2=1 IQ3=1 = 2.799935e-15 |
| `CLK capacitance fall` | - | 2.767060e-15 | 2.775880e-15 | - | -8.819630e-18 | 1.032764e-16 | OK | 54; best 20 ps fall CLK=1 D=0 SET_B=0 IQ1=1 IQ2=1 IQ3=1 = 2.191509e-15; worst 400 ps fall CLK=1 D=1 SET_B=1 IQ1=0 IQ2=1 IQ3=1 = 2.775880e-15 |
| `CLK max_transition` | - | 4.000000e-10 | 4.000000e-10 | - | 5.169879e-26 | 2.200000e-11 | OK |  |
| `CLK minimum_period` | - | 1.134110e-09 | 1.132833e-09 | - | 1.276648e-12 | 3.898500e-11 | OK |  |
| `CLK min_pulse_width rise @ (5e-11)` | 0 | 2.313640e-10 | 2.479340e-10 | - | -1.656997e-11 | 1.752189e-11 | OK | 2; best new 1 = 2.319354e-10; worst new 0 = 2.479340e-10 |
| `CLK min_pulse_width fall @ (5e-11)` | 0 | 5.689290e-10 | 5.664237e-10 | - | 2.505302e-12 | 3.344835e-11 | OK | 2; best new 1 = 5.647535e-10; worst new 0 = 5.664237e-10 |
| `CLK internal_power rise when !SET_B\|(!((IQ2)^(IQ3))) @ (4e-10)` | 2 | 2.298800e-14 | 2.298792e-14 | - | 8.012000e-20 | 1.119517e-15 | OK |  |
| `CLK internal_power fall when !SET_B\|(!((IQ2)^(IQ3))) @ (4e-10)` | 2 | 3.314290e-14 | 3.311232e-14 | - | 3.058168e-17 | 1.524493e-15 | OK |  |
| `CLK internal_power fall when !(!SET_B\|(!((IQ2)^(IQ3)))) @ (4e-10)` | 2 | 6.759020e-14 | 6.759658e-14 | - | -6.379000e-18 | 2.903863e-15 | OK |  |
| `D capacitance` | - | 3.260190e-14 | 3.260648e-14 | - | -4.581481e-18 | 9.981944e-16 | OK | 108; best 20 ps rise CLK=1 D=0 SET_B=1 IQ1=1 IQ2=0 IQ3=1 = 4.241889e-15; worst 400 ps rise CLK=0 D=0 SET_B=1 IQ1=0 IQ2=1 IQ3=0 = 3.260648e-14 |
| `D capacitance rise` | - | 3.260190e-14 | 3.260648e-14 | - | -4.581481e-18 | 9.981944e-16 | OK | 54; best 20 ps rise CLK=1 D=0 SET_B=1 IQ1=1 IQ2=0 IQ3=1 = 4.241889e-15; worst 400 ps rise CLK=0 D=0 SET_B=1 IQ1=0 IQ2=1 IQ3=0 = 3.260648e-14 |
| `D capacitance fall` | - | 2.815070e-14 | 2.815046e-14 | - | 2.370370e-19 | 8.645139e-16 | OK | 54; best 20 ps fall CLK=1 D=1 SET_B=1 IQ1=0 IQ2=1 IQ3=1 = 4.255750e-15; worst 400 ps fall CLK=0 D=1 SET_B=1 IQ1=0 IQ2=1 IQ3=1 = 2.815046e-14 |
| `D max_transition` | - | 3.407000e-10 | 3.421763e-10 | - | -1.476260e-12 | 1.910881e-11 | OK |  |
| `D<-CLK setup_rising constraint rise @ (3e-10, 3e-10)` | 1,1 | -2.031250e-11 | -2.193848e-11 | inf | 1.625977e-12 | 6.096924e-12 | OK |  |
| `D<-CLK setup_rising constraint fall @ (3e-10, 3e-10)` | 1,1 | 5.625000e-11 | 5.538086e-11 | inf | 8.691406e-13 | 7.769043e-12 | OK |  |
| `D<-CLK hold_rising constraint rise @ (3e-10, 3e-10)` | 1,1 | 4.375000e-11 | 4.290039e-11 | inf | 8.496094e-13 | 7.145020e-12 | OK |  |
| `D<-CLK hold_rising constraint fall @ (3e-10, 3e-10)` | 1,1 | -4.218750e-11 | -4.218750e-11 | inf | 0.000000e+00 | 7.109375e-12 | OK |  |
| `D internal_power rise when !CLK&SET_B @ (4e-10)` | 2 | 2.832170e-15 | 2.832442e-15 | - | -2.717500e-19 | 3.132977e-16 | OK |  |
| `D internal_power fall when !CLK&SET_B @ (4e-10)` | 2 | 3.621260e-14 | 3.621186e-14 | - | 7.400000e-19 | 1.648474e-15 | OK |  |
| `D internal_power rise when !CLK&!SET_B @ (4e-10)` | 2 | -1.016600e-15 | -1.018769e-15 | - | 2.169400e-18 | 2.407508e-16 | OK |  |
| `D internal_power fall when !CLK&!SET_B @ (4e-10)` | 2 | 4.072050e-15 | 4.074084e-15 | - | -2.034000e-18 | 3.629634e-16 | OK |  |
| `D internal_power rise when CLK&SET_B @ (4e-10)` | 2 | -1.008810e-15 | -1.010879e-15 | - | 2.068515e-18 | 2.404351e-16 | OK |  |
| `D internal_power fall when CLK&SET_B @ (4e-10)` | 2 | 4.076360e-15 | 4.077332e-15 | - | -9.721000e-19 | 3.630933e-16 | OK |  |
| `D internal_power rise when CLK&!SET_B @ (4e-10)` | 2 | -1.016780e-15 | -1.007640e-15 | - | -9.140000e-18 | 2.403056e-16 | OK |  |
| `D internal_power fall when CLK&!SET_B @ (4e-10)` | 2 | 4.071860e-15 | 4.076579e-15 | - | -4.718800e-18 | 3.630632e-16 | OK |  |
| `SET_B capacitance` | - | 2.176690e-15 | 2.177481e-15 | - | -7.914815e-19 | 8.532444e-17 | OK | 108; best 20 ps fall CLK=0 D=0 SET_B=1 IQ1=0 IQ2=0 IQ3=1 = 2.122222e-15; worst 400 ps fall CLK=1 D=0 SET_B=1 IQ1=1 IQ2=1 IQ3=0 = 2.177481e-15 |
| `SET_B capacitance rise` | - | 2.176520e-15 | 2.176241e-15 | - | 2.792593e-19 | 8.528722e-17 | OK | 12; best 20 ps rise CLK=0 D=1 SET_B=0 IQ1=1 IQ2=1 IQ3=1 = 2.124963e-15; worst 400 ps rise CLK=1 D=0 SET_B=0 IQ1=1 IQ2=1 IQ3=1 = 2.176241e-15 |
| `SET_B capacitance fall` | - | 2.176690e-15 | 2.177481e-15 | - | -7.914815e-19 | 8.532444e-17 | OK | 96; best 20 ps fall CLK=0 D=0 SET_B=1 IQ1=0 IQ2=0 IQ3=1 = 2.122222e-15; worst 400 ps fall CLK=1 D=0 SET_B=1 IQ1=1 IQ2=1 IQ3=0 = 2.177481e-15 |
| `SET_B max_transition` | - | 4.000000e-10 | 4.000000e-10 | - | 5.169879e-26 | 2.200000e-11 | OK |  |
| `SET_B<-CLK recovery_rising constraint rise @ (3e-10, 3e-10)` | 1,1 | 7.356450e-10 | 7.346797e-10 | inf | 9.653477e-13 | 4.173398e-11 | OK |  |
| `SET_B<-CLK removal_rising constraint rise @ (3e-10, 3e-10)` | 1,1 | -7.351560e-10 | -7.332261e-10 | - | -1.929931e-12 | 4.166130e-11 | OK |  |
| `SET_B min_pulse_width fall @ (5e-11)` | 0 | 6.307620e-10 | 6.448965e-10 | - | -1.413452e-11 | 3.724483e-11 | OK | 2; best CLK=1 = 4.990222e-10; worst CLK=0 = 6.448965e-10 |
| `SET_B internal_power rise when !CLK&IQ1&IQ2&IQ3 @ (4e-10)` | 2 | 2.974270e-14 | 2.974363e-14 | - | -9.320000e-19 | 1.389745e-15 | OK |  |
| `SET_B internal_power fall when !CLK&IQ1&IQ2&IQ3 @ (4e-10)` | 2 | 4.714820e-14 | 4.715258e-14 | - | -4.384000e-18 | 2.086103e-15 | OK |  |
| `SET_B internal_power rise when CLK&IQ1&IQ2&IQ3 @ (4e-10)` | 2 | -2.504580e-16 | -1.586660e-16 | - | -9.179196e-17 | 2.063466e-16 | OK |  |
| `SET_B internal_power fall when CLK&IQ1&IQ2&IQ3 @ (4e-10)` | 2 | 1.085720e-14 | 1.085578e-14 | - | 1.418000e-18 | 6.342313e-16 | OK |  |
| `Q max_capacitance` | - | 8.029890e-14 | 8.095990e-14 | - | -6.609954e-16 | 4.147995e-15 | OK |  |
| `Q<-CLK rising_edge delay rise @ (4e-10, 1e-13)` | 2,3 | 9.403330e-10 | 9.399667e-10 | - | 3.663333e-13 | 3.019900e-11 | OK |  |
| `Q<-CLK rising_edge transition rise @ (4e-10, 1e-13)` | 2,3 | 4.857000e-10 | 4.856000e-10 | - | 1.000000e-13 | 1.556800e-11 | OK |  |
| `Q<-CLK rising_edge delay fall @ (4e-10, 1e-13)` | 2,3 | 8.678330e-10 | 8.678333e-10 | - | -3.333333e-16 | 2.803500e-11 | OK |  |
| `Q<-CLK rising_edge transition fall @ (4e-10, 1e-13)` | 2,3 | 4.213000e-10 | 4.212000e-10 | - | 1.000000e-13 | 1.363600e-11 | OK |  |
| `Q<-SET_B preset delay rise @ (2e-11, 1e-15)` | 0,0 | 7.934000e-10 | 7.934000e-10 | - | 7.237830e-25 | 2.580200e-11 | OK | 2; best CLK=1 = 6.464000e-10; worst CLK=0 = 7.934000e-10 |
| `Q<-SET_B preset transition rise @ (2e-11, 1e-15)` | 0,0 | 5.814000e-11 | 5.820000e-11 | - | -6.000000e-14 | 2.746000e-12 | OK | 2; best CLK=0 = 5.750000e-11; worst CLK=1 = 5.820000e-11 |
| `Q<-CLK internal_power rise @ (4e-10, 1e-13)` | 2,3 | 2.773220e-14 | 2.771064e-14 | - | 2.156000e-17 | 1.308426e-15 | OK |  |
| `Q<-CLK internal_power fall @ (4e-10, 1e-13)` | 2,3 | 2.691570e-14 | 2.689524e-14 | - | 2.046000e-17 | 1.275810e-15 | OK |  |
| `Q<-SET_B internal_power rise @ (2e-11, 1e-15)` | 0,0 | 2.044920e-13 | 2.045066e-13 | - | -1.464000e-17 | 8.380266e-15 | OK | 2; best CLK=1 = 1.466597e-13; worst CLK=0 = 2.045066e-13 |
