# Independent bench, fixed list: irqsync_dff_x1 at fast

Liberty: `cells/irqsync_dff_x1/irqsync_dff_x1__fast_1p32V_m40C.lib`
sha256: `3303c108cff3fce25713b8d0270a79dafbcda34c8e7c2c9a27c6657792c88dce`
Run: `python -m irqsync.verify.xbench --cells irqsync_dff_x1 irqsync_dff_x2 --corners fast --report reports/xbench --jobs 2 --run-dir /tmp/xb_fast` at commit a2087c4c7c134a29bc2c74b5b62365e2906e94e6, 2026-12-18
Points: 38, 38 OK, 0 FAIL

Values in SI units (s, F, J, W); slope: d(clock-to-Q excess)/d(time) at a search's answer; conditions: how many, the best and the worst (worst-over-conditions entries).

| entry | at | Liberty | simulated | slope | error | limit | verdict | conditions |
|---|---|---|---|---|---|---|---|---|
| `(cell) leakage_power when !CLK&!D&!Q` | - | 9.316750e-10 | 9.316886e-10 | - | -1.360400e-14 | 1.963377e-11 | OK |  |
| `(cell) leakage_power when !CLK&!D&Q` | - | 8.793230e-10 | 8.793443e-10 | - | -2.126800e-14 | 1.858689e-11 | OK |  |
| `(cell) leakage_power when !CLK&D&!Q` | - | 1.000510e-09 | 1.000508e-09 | - | 1.744000e-15 | 2.101017e-11 | OK |  |
| `(cell) leakage_power when !CLK&D&Q` | - | 8.955720e-10 | 8.955729e-10 | - | -8.760000e-16 | 1.891146e-11 | OK |  |
| `(cell) leakage_power when CLK&!D&!Q` | - | 7.171060e-10 | 7.171122e-10 | - | -6.176000e-15 | 1.534224e-11 | OK |  |
| `(cell) leakage_power when CLK&!D&Q` | - | 6.466070e-10 | 6.466124e-10 | - | -5.428000e-15 | 1.393225e-11 | OK |  |
| `(cell) leakage_power when CLK&D&!Q` | - | 7.144390e-10 | 7.144578e-10 | - | -1.878800e-14 | 1.528916e-11 | OK |  |
| `(cell) leakage_power when CLK&D&Q` | - | 6.347570e-10 | 6.347582e-10 | - | -1.168000e-15 | 1.369516e-11 | OK |  |
| `(cell) cell_leakage_power` | - | 8.024980e-10 | 8.025068e-10 | - | -8.820500e-15 | 1.705014e-11 | OK |  |
| `CLK capacitance` | - | 4.541390e-15 | 4.548167e-15 | - | -6.776667e-18 | 1.564450e-16 | OK | 24; best 20 ps rise CLK=0 D=0 IQ1=1 = 4.381636e-15; worst 20 ps fall CLK=1 D=1 IQ1=1 = 4.548167e-15 |
| `CLK capacitance rise` | - | 4.527850e-15 | 4.524568e-15 | - | 3.281818e-18 | 1.557370e-16 | OK | 12; best 20 ps rise CLK=0 D=0 IQ1=1 = 4.381636e-15; worst 100 ps rise CLK=0 D=1 IQ1=1 = 4.524568e-15 |
| `CLK capacitance fall` | - | 4.541390e-15 | 4.548167e-15 | - | -6.776667e-18 | 1.564450e-16 | OK | 12; best 100 ps fall CLK=1 D=1 IQ1=0 = 4.491129e-15; worst 20 ps fall CLK=1 D=1 IQ1=1 = 4.548167e-15 |
| `CLK max_transition` | - | 4.000000e-10 | 4.000000e-10 | - | 5.169879e-26 | 2.200000e-11 | OK |  |
| `CLK minimum_period` | - | 3.072920e-10 | 3.079227e-10 | - | -6.306969e-13 | 1.423768e-11 | OK |  |
| `CLK min_pulse_width rise @ (5e-11)` | 0 | 8.333330e-11 | 8.333333e-11 | - | -3.333333e-17 | 9.166667e-12 | OK | 2; best new 1 = 8.333333e-11; worst new 1 = 8.333333e-11 |
| `CLK min_pulse_width fall @ (5e-11)` | 0 | 1.469730e-10 | 1.454966e-10 | - | 1.476448e-12 | 1.261312e-11 | OK | 2; best new 1 = 1.329636e-10; worst new 0 = 1.454966e-10 |
| `CLK internal_power rise when !((D)^(IQ1)) @ (4e-10)` | 2 | 9.869280e-15 | 9.883705e-15 | - | -1.442460e-17 | 5.953482e-16 | OK |  |
| `CLK internal_power fall when !((D)^(IQ1)) @ (4e-10)` | 2 | 2.286070e-14 | 2.274254e-14 | - | 1.181560e-16 | 1.109702e-15 | OK |  |
| `CLK internal_power fall when !(!((D)^(IQ1))) @ (4e-10)` | 2 | 5.445620e-14 | 5.434783e-14 | - | 1.083680e-16 | 2.373913e-15 | OK |  |
| `D capacitance` | - | 2.454720e-15 | 2.446492e-15 | - | 8.227576e-18 | 9.339477e-17 | OK | 24; best 20 ps rise CLK=0 D=0 IQ1=1 = 2.384871e-15; worst 100 ps fall CLK=1 D=1 IQ1=0 = 2.446492e-15 |
| `D capacitance rise` | - | 2.443640e-15 | 2.441780e-15 | - | 1.859697e-18 | 9.325341e-17 | OK | 12; best 20 ps rise CLK=0 D=0 IQ1=1 = 2.384871e-15; worst 100 ps rise CLK=0 D=0 IQ1=0 = 2.441780e-15 |
| `D capacitance fall` | - | 2.454720e-15 | 2.446492e-15 | - | 8.227576e-18 | 9.339477e-17 | OK | 12; best 20 ps fall CLK=1 D=1 IQ1=0 = 2.393182e-15; worst 100 ps fall CLK=1 D=1 IQ1=0 = 2.446492e-15 |
| `D max_transition` | - | 4.000000e-10 | 4.000000e-10 | - | 5.169879e-26 | 2.200000e-11 | OK |  |
| `D<-CLK setup_rising constraint rise @ (3e-10, 3e-10)` | 1,1 | 1.843750e-10 | 1.843750e-10 | inf | 0.000000e+00 | 1.421875e-11 | OK |  |
| `D<-CLK setup_rising constraint fall @ (3e-10, 3e-10)` | 1,1 | 2.000000e-10 | 1.989062e-10 | inf | 1.093750e-12 | 1.494531e-11 | OK |  |
| `D<-CLK hold_rising constraint rise @ (3e-10, 3e-10)` | 1,1 | -1.765630e-10 | -1.781487e-10 | inf | 1.585695e-12 | 1.390743e-11 | OK |  |
| `D<-CLK hold_rising constraint fall @ (3e-10, 3e-10)` | 1,1 | -1.953130e-10 | -1.953130e-10 | inf | -2.584939e-26 | 1.476565e-11 | OK |  |
| `D internal_power rise when !CLK @ (4e-10)` | 2 | 3.414520e-14 | 3.415289e-14 | - | -7.688000e-18 | 1.566116e-15 | OK |  |
| `D internal_power fall when !CLK @ (4e-10)` | 2 | 4.791470e-14 | 4.791224e-14 | - | 2.462000e-18 | 2.116490e-15 | OK |  |
| `D internal_power rise when CLK @ (4e-10)` | 2 | 7.930600e-15 | 7.903474e-15 | - | 2.712640e-17 | 5.161389e-16 | OK |  |
| `D internal_power fall when CLK @ (4e-10)` | 2 | 1.198580e-14 | 1.198652e-14 | - | -7.174000e-19 | 6.794607e-16 | OK |  |
| `Q max_capacitance` | - | 1.000000e-13 | 1.000000e-13 | - | 0.000000e+00 | 5.100000e-15 | OK |  |
| `Q<-CLK rising_edge delay rise @ (4e-10, 1e-13)` | 2,3 | 4.300470e-10 | 4.292700e-10 | - | 7.770000e-13 | 1.487810e-11 | OK |  |
| `Q<-CLK rising_edge transition rise @ (4e-10, 1e-13)` | 2,3 | 3.694500e-10 | 3.694000e-10 | - | 5.000000e-14 | 1.208200e-11 | OK |  |
| `Q<-CLK rising_edge delay fall @ (4e-10, 1e-13)` | 2,3 | 3.563470e-10 | 3.557333e-10 | - | 6.136667e-13 | 1.267200e-11 | OK |  |
| `Q<-CLK rising_edge transition fall @ (4e-10, 1e-13)` | 2,3 | 2.258000e-10 | 2.257000e-10 | - | 1.000000e-13 | 7.771000e-12 | OK |  |
| `Q<-CLK internal_power rise @ (4e-10, 1e-13)` | 2,3 | 2.142890e-14 | 2.120844e-14 | - | 2.204600e-16 | 1.048338e-15 | OK |  |
| `Q<-CLK internal_power fall @ (4e-10, 1e-13)` | 2,3 | 2.125070e-14 | 2.118415e-14 | - | 6.654800e-17 | 1.047366e-15 | OK |  |
