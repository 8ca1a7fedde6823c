# Independent bench, fixed list: irqsync_dff_x1 at slow

Liberty: `cells/irqsync_dff_x1/irqsync_dff_x1__slow_1p08V_125C.lib`
sha256: `d1d3feae5f804ada915cb0ba5f9f540c9ccb3a4127ad721eb39c76b15d417e01`
Run: `python -m irqsync.verify.xbench --cells irqsync_dff_x1 irqsync_dff_x2 --corners slow --report reports/xbench --jobs 4 --run-dir /tmp/xb_slow` at commit 688d8f5a005f4fff5dcbf6f7fcd250088b4426cb, 2026-12-17
Points: 38, 37 OK, 1 FAIL

Values in SI units (s, F, J, W); slope: d(clock-to-Q excess)/d(time) at a search's answer; conditions: how many, the best and the worst (worst-over-conditions entries).

| entry | at | Liberty | simulated | slope | error | limit | verdict | conditions |
|---|---|---|---|---|---|---|---|---|
| `(cell) leakage_power when !CLK&!D&!Q` | - | 1.911960e-09 | 1.911957e-09 | - | 2.520000e-15 | 3.923915e-11 | OK |  |
| `(cell) leakage_power when !CLK&!D&Q` | - | 2.132030e-09 | 2.132025e-09 | - | 5.240000e-15 | 4.364050e-11 | OK |  |
| `(cell) leakage_power when !CLK&D&!Q` | - | 2.194800e-09 | 2.194798e-09 | - | 2.400000e-15 | 4.489595e-11 | OK |  |
| `(cell) leakage_power when !CLK&D&Q` | - | 1.798520e-09 | 1.798521e-09 | - | -7.600000e-16 | 3.697042e-11 | OK |  |
| `(cell) leakage_power when CLK&!D&!Q` | - | 1.736710e-09 | 1.736706e-09 | - | 4.120000e-15 | 3.573412e-11 | OK |  |
| `(cell) leakage_power when CLK&!D&Q` | - | 1.728930e-09 | 1.728934e-09 | - | -4.200000e-15 | 3.557868e-11 | OK |  |
| `(cell) leakage_power when CLK&D&!Q` | - | 1.818000e-09 | 1.818007e-09 | - | -7.200000e-15 | 3.736014e-11 | OK |  |
| `(cell) leakage_power when CLK&D&Q` | - | 1.582100e-09 | 1.582095e-09 | - | 4.760000e-15 | 3.264190e-11 | OK |  |
| `(cell) cell_leakage_power` | - | 1.862880e-09 | 1.862880e-09 | - | -3.900000e-16 | 3.825761e-11 | OK |  |
| `CLK capacitance` | - | 4.107860e-15 | 4.120824e-15 | - | -1.296407e-17 | 1.436247e-16 | OK | 24; best 20 ps rise CLK=0 D=0 IQ1=1 = 3.987944e-15; worst 20 ps fall CLK=1 D=1 IQ1=0 = 4.120824e-15 |
| `CLK capacitance rise` | - | 4.097880e-15 | 4.101704e-15 | - | -3.823704e-18 | 1.430511e-16 | OK | 12; best 20 ps rise CLK=0 D=0 IQ1=1 = 3.987944e-15; worst 400 ps rise CLK=0 D=0 IQ1=0 = 4.101704e-15 |
| `CLK capacitance fall` | - | 4.107860e-15 | 4.120824e-15 | - | -1.296407e-17 | 1.436247e-16 | OK | 12; best 100 ps fall CLK=1 D=1 IQ1=1 = 4.080639e-15; worst 20 ps fall CLK=1 D=1 IQ1=0 = 4.120824e-15 |
| `CLK max_transition` | - | 4.000000e-10 | 4.000000e-10 | - | 5.169879e-26 | 2.200000e-11 | OK |  |
| `CLK minimum_period` | - | 7.539060e-10 | 7.558652e-10 | - | -1.959228e-12 | 2.767596e-11 | OK |  |
| `CLK min_pulse_width rise @ (5e-11)` | 0 | 1.566570e-10 | 1.561440e-10 | - | 5.130133e-13 | 1.280914e-11 | OK | 2; best new 1 = 1.171550e-10; worst new 0 = 1.561440e-10 |
| `CLK min_pulse_width fall @ (5e-11)` | 0 | 3.544920e-10 | 3.551596e-10 | - | -6.675719e-13 | 2.366707e-11 | OK | 2; best new 1 = 3.117674e-10; worst new 0 = 3.551596e-10 |
| `CLK internal_power rise when !((D)^(IQ1)) @ (4e-10)` | 2 | 4.696900e-15 | 4.695511e-15 | - | 1.389400e-18 | 3.878204e-16 | OK |  |
| `CLK internal_power fall when !((D)^(IQ1)) @ (4e-10)` | 2 | 1.244620e-14 | 1.245305e-14 | - | -6.848000e-18 | 6.981219e-16 | OK |  |
| `CLK internal_power fall when !(!((D)^(IQ1))) @ (4e-10)` | 2 | 3.123710e-14 | 3.123608e-14 | - | 1.016000e-18 | 1.449443e-15 | OK |  |
| `D capacitance` | - | 2.243330e-15 | 2.243333e-15 | - | -3.333333e-21 | 8.730000e-17 | OK | 24; best 20 ps rise CLK=0 D=0 IQ1=1 = 2.185093e-15; worst 400 ps fall CLK=1 D=1 IQ1=0 = 2.243333e-15 |
| `D capacitance rise` | - | 2.242530e-15 | 2.242565e-15 | - | -3.481481e-20 | 8.727694e-17 | OK | 12; best 20 ps rise CLK=0 D=0 IQ1=1 = 2.185093e-15; worst 400 ps rise CLK=1 D=0 IQ1=1 = 2.242565e-15 |
| `D capacitance fall` | - | 2.243330e-15 | 2.243333e-15 | - | -3.333333e-21 | 8.730000e-17 | OK | 12; best 20 ps fall CLK=1 D=1 IQ1=0 = 2.198713e-15; worst 400 ps fall CLK=1 D=1 IQ1=0 = 2.243333e-15 |
| `D max_transition` | - | 4.000000e-10 | 4.000000e-10 | - | 5.169879e-26 | 2.200000e-11 | OK |  |
| `D<-CLK setup_rising constraint rise @ (3e-10, 3e-10)` | 1,1 | 3.625000e-10 | 3.611523e-10 | inf | 1.347656e-12 | 2.305762e-11 | OK |  |
| `D<-CLK setup_rising constraint fall @ (3e-10, 3e-10)` | 1,1 | 4.000000e-10 | 3.971875e-10 | inf | 2.812500e-12 | 2.485938e-11 | OK |  |
| `D<-CLK hold_rising constraint rise @ (3e-10, 3e-10)` | 1,1 | -3.343750e-10 | -3.395898e-10 | inf | 5.214844e-12 | 2.197949e-11 | OK |  |
| `D<-CLK hold_rising constraint fall @ (3e-10, 3e-10)` | 1,1 | -3.703120e-10 | -3.764314e-10 | inf | 6.119381e-12 | 2.382157e-11 | OK |  |
| `D internal_power rise when !CLK @ (4e-10)` | 2 | 2.112540e-14 | 2.112583e-14 | - | -4.260000e-19 | 1.045033e-15 | OK |  |
| `D internal_power fall when !CLK @ (4e-10)` | 2 | 2.943850e-14 | 2.943707e-14 | - | 1.426000e-18 | 1.377483e-15 | OK |  |
| `D internal_power rise when CLK @ (4e-10)` | 2 | 4.140470e-15 | 4.094037e-15 | - | 4.643300e-17 | 3.637615e-16 | OK |  |
| `D internal_power fall when CLK @ (4e-10)` | 2 | 6.539320e-15 | 6.543315e-15 | - | -3.995000e-18 | 4.617326e-16 | OK |  |
| `Q max_capacitance` | - | 4.310100e-14 | 4.350694e-14 | - | -4.059417e-16 | 2.275347e-15 | OK |  |
| `Q<-CLK rising_edge delay rise @ (4e-10, 1e-13)` | 2,3 | 9.777270e-10 | 9.770600e-10 | - | 6.670000e-13 | 3.131180e-11 | OK |  |
| `Q<-CLK rising_edge transition rise @ (4e-10, 1e-13)` | 2,3 | 8.856200e-10 | 8.856000e-10 | - | 2.000000e-14 | 2.756800e-11 | OK |  |
| `Q<-CLK rising_edge delay fall @ (4e-10, 1e-13)` | 2,3 | 8.000370e-10 | 7.998333e-10 | - | 2.036667e-13 | 2.599500e-11 | OK |  |
| `Q<-CLK rising_edge transition fall @ (4e-10, 1e-13)` | 2,3 | 5.396500e-10 | 5.396000e-10 | - | 5.000000e-14 | 1.718800e-11 | OK |  |
| `Q<-CLK internal_power rise @ (4e-10, 1e-13)` | 2,3 | 1.195020e-14 | 1.189728e-14 | - | 5.292000e-17 | 6.758912e-16 | OK |  |
| `Q<-CLK internal_power fall @ (4e-10, 1e-13)` | 2,3 | 1.273570e-14 | 1.189166e-14 | - | 8.440360e-16 | 6.756666e-16 | FAIL |  |
