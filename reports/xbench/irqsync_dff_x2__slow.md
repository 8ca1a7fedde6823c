# Independent bench, fixed list: irqsync_dff_x2 at slow

Liberty: `cells/irqsync_dff_x2/irqsync_dff_x2__slow_1p08V_125C.lib`
sha256: `cb576d58a08ff774b9fa3f4ce77305b8f74a32a93368b1b6bc768e44bdca6b8f`
Run: `python -m irqsync.verify.xbench --cells irqsync_dff_x1 irqsync_dff_x2 irqsync_redge irqsync_reqack_ack irqsync_reqack_req irqsync_rstsync2_h irqsync_rstsync2_l irqsync_rstsync3_h irqsync_rstsync3_l --jobs 4 --report reports/xbench --run-dir /tmp/xbfull/r1` at commit 2f4e867507813fb13b5aeed24563eedf9477a0f4, 2026-12-17
Points: 38, 36 OK, 2 FAIL

Values in SI units (s, F, J, W); slope: d(clock-to-Q excess)/d(time) at a search's answer; conditions: how many, the best and the worst (worst-over-conditions entries).

| entry | at | Liberty | simulated | slope | error | limit | verdict | conditions |
|---|---|---|---|---|---|---|---|---|
| `(cell) leakage_power when !CLK&!D&!Q` | - | 1.894890e-09 | 1.897374e-09 | - | -2.484240e-12 | 3.894748e-11 | OK |  |
| `(cell) leakage_power when !CLK&!D&Q` | - | 1.859500e-09 | 1.861080e-09 | - | -1.579760e-12 | 3.822160e-11 | OK |  |
| `(cell) leakage_power when !CLK&D&!Q` | - | 2.358130e-09 | 2.359026e-09 | - | -8.956400e-13 | 4.818051e-11 | OK |  |
| `(cell) leakage_power when !CLK&D&Q` | - | 1.898350e-09 | 1.897892e-09 | - | 4.584400e-13 | 3.895783e-11 | OK |  |
| `(cell) leakage_power when CLK&!D&!Q` | - | 1.839540e-09 | 1.841976e-09 | - | -2.435640e-12 | 3.783951e-11 | OK |  |
| `(cell) leakage_power when CLK&!D&Q` | - | 2.264810e-09 | 2.264587e-09 | - | 2.228000e-13 | 4.629174e-11 | OK |  |
| `(cell) leakage_power when CLK&D&!Q` | - | 2.384450e-09 | 2.385899e-09 | - | -1.449280e-12 | 4.871799e-11 | OK |  |
| `(cell) leakage_power when CLK&D&Q` | - | 1.885250e-09 | 1.886143e-09 | - | -8.933200e-13 | 3.872287e-11 | OK |  |
| `(cell) cell_leakage_power` | - | 2.048110e-09 | 2.049247e-09 | - | -1.137080e-12 | 4.198494e-11 | OK |  |
| `CLK capacitance` | - | 3.349620e-15 | 3.351176e-15 | - | -1.555926e-18 | 1.205353e-16 | OK | 24; best 20 ps rise CLK=0 D=0 IQ1=1 = 3.251148e-15; worst 20 ps fall CLK=1 D=0 IQ1=1 = 3.351176e-15 |
| `CLK capacitance rise` | - | 3.337810e-15 | 3.340954e-15 | - | -3.143704e-18 | 1.202286e-16 | OK | 12; best 20 ps rise CLK=0 D=0 IQ1=1 = 3.251148e-15; worst 400 ps rise CLK=0 D=1 IQ1=0 = 3.340954e-15 |
| `CLK capacitance fall` | - | 3.349620e-15 | 3.351176e-15 | - | -1.555926e-18 | 1.205353e-16 | OK | 12; best 100 ps fall CLK=1 D=1 IQ1=0 = 3.323278e-15; worst 20 ps fall CLK=1 D=0 IQ1=1 = 3.351176e-15 |
| `CLK max_transition` | - | 4.000000e-10 | 4.000000e-10 | - | 5.169879e-26 | 2.200000e-11 | OK |  |
| `CLK minimum_period` | - | 3.541670e-10 | 3.421553e-10 | - | 1.201172e-11 | 1.526466e-11 | OK |  |
| `CLK min_pulse_width rise @ (5e-11)` | 0 | 1.428220e-10 | 1.684258e-10 | - | -2.560380e-11 | 1.342129e-11 | FAIL | 2; best new 1 = 1.365161e-10; worst new 0 = 1.684258e-10 |
| `CLK min_pulse_width fall @ (5e-11)` | 0 | 1.857100e-10 | 1.830314e-10 | - | 2.678555e-12 | 1.429950e-11 | OK | 2; best new 1 = 1.658887e-10; worst new 0 = 1.830314e-10 |
| `CLK internal_power rise when !((D)^(IQ1)) @ (4e-10)` | 2 | 6.028430e-15 | 6.026702e-15 | - | 1.727600e-18 | 4.410681e-16 | OK |  |
| `CLK internal_power fall when !((D)^(IQ1)) @ (4e-10)` | 2 | 9.378200e-15 | 9.378202e-15 | - | -1.600000e-21 | 5.751281e-16 | OK |  |
| `CLK internal_power fall when !(!((D)^(IQ1))) @ (4e-10)` | 2 | 1.883360e-14 | 1.883423e-14 | - | -6.280000e-19 | 9.533691e-16 | OK |  |
| `D capacitance` | - | 3.219110e-14 | 3.219611e-14 | - | -5.011111e-18 | 9.858833e-16 | OK | 24; best 20 ps fall CLK=1 D=1 IQ1=0 = 4.244778e-15; worst 400 ps rise CLK=0 D=0 IQ1=0 = 3.219611e-14 |
| `D capacitance rise` | - | 3.219110e-14 | 3.219611e-14 | - | -5.011111e-18 | 9.858833e-16 | OK | 12; best 20 ps rise CLK=1 D=0 IQ1=0 = 4.325509e-15; worst 400 ps rise CLK=0 D=0 IQ1=0 = 3.219611e-14 |
| `D capacitance fall` | - | 2.782010e-14 | 2.782009e-14 | - | 7.407407e-21 | 8.546028e-16 | OK | 12; best 20 ps fall CLK=1 D=1 IQ1=0 = 4.244778e-15; worst 400 ps fall CLK=0 D=1 IQ1=1 = 2.782009e-14 |
| `D max_transition` | - | 3.368560e-10 | 3.382095e-10 | - | -1.353478e-12 | 1.891047e-11 | OK |  |
| `D<-CLK setup_rising constraint rise @ (3e-10, 3e-10)` | 1,1 | 9.531250e-11 | 9.624268e-11 | inf | -9.301758e-13 | 9.812134e-12 | OK |  |
| `D<-CLK setup_rising constraint fall @ (3e-10, 3e-10)` | 1,1 | 1.515630e-10 | 1.490178e-10 | 4.828000e+00 | 2.545168e-12 | 1.255445e-11 | OK |  |
| `D<-CLK hold_rising constraint rise @ (3e-10, 3e-10)` | 1,1 | -3.125000e-12 | -1.020020e-11 | 4.940000e-01 | 7.075195e-12 | 5.510010e-12 | FAIL |  |
| `D<-CLK hold_rising constraint fall @ (3e-10, 3e-10)` | 1,1 | -1.140620e-10 | -1.131025e-10 | inf | -9.594719e-13 | 1.065513e-11 | OK |  |
| `D internal_power rise when !CLK @ (4e-10)` | 2 | 2.915890e-15 | 2.913462e-15 | - | 2.428000e-18 | 3.165385e-16 | OK |  |
| `D internal_power fall when !CLK @ (4e-10)` | 2 | 3.517170e-14 | 3.517058e-14 | - | 1.122000e-18 | 1.606823e-15 | OK |  |
| `D internal_power rise when CLK @ (4e-10)` | 2 | -1.022730e-15 | -1.023919e-15 | - | 1.189380e-18 | 2.409568e-16 | OK |  |
| `D internal_power fall when CLK @ (4e-10)` | 2 | 4.058520e-15 | 4.057425e-15 | - | 1.095000e-18 | 3.622970e-16 | OK |  |
| `Q max_capacitance` | - | 8.055940e-14 | 8.102822e-14 | - | -4.688202e-16 | 4.151411e-15 | OK |  |
| `Q<-CLK rising_edge delay rise @ (4e-10, 1e-13)` | 2,3 | 7.450070e-10 | 7.443900e-10 | - | 6.170000e-13 | 2.433170e-11 | OK |  |
| `Q<-CLK rising_edge transition rise @ (4e-10, 1e-13)` | 2,3 | 4.855600e-10 | 4.856000e-10 | - | -4.000000e-14 | 1.556800e-11 | OK |  |
| `Q<-CLK rising_edge delay fall @ (4e-10, 1e-13)` | 2,3 | 7.108370e-10 | 7.106333e-10 | - | 2.036667e-13 | 2.331900e-11 | OK |  |
| `Q<-CLK rising_edge transition fall @ (4e-10, 1e-13)` | 2,3 | 4.197100e-10 | 4.196000e-10 | - | 1.100000e-13 | 1.358800e-11 | OK |  |
| `Q<-CLK internal_power rise @ (4e-10, 1e-13)` | 2,3 | 1.609420e-14 | 1.606284e-14 | - | 3.136000e-17 | 8.425136e-16 | OK |  |
| `Q<-CLK internal_power fall @ (4e-10, 1e-13)` | 2,3 | 1.571780e-14 | 1.570136e-14 | - | 1.643600e-17 | 8.280546e-16 | OK |  |
