# Independent bench, fixed list: irqsync_dff_x1 at fast

Liberty: `cells/irqsync_dff_x1/irqsync_dff_x1__fast_1p32V_m40C.lib`
sha256: `90480a1b1454682f287a9c8c5a297fb4e6f211a3ef400614813eb20242210aae`
Run: `python -m irqsync.verify.xbench --cells irqsync_dff_x1 irqsync_dff_x2 irqsync_redge irqsync_reqack_ack irqsync_reqack_req irqsync_rstsync2_h irqsync_rstsync2_l irqsync_rstsync3_h irqsync_rstsync3_l --jobs 4 --report reports/xbench --run-dir /tmp/xbfull/r1` at commit 2f4e867507813fb13b5aeed24563eedf9477a0f4, 2026-12-17
Points: 38, 38 OK, 0 FAIL

Values in SI units (s, F, J, W); slope: d(clock-to-Q excess)/d(time) at a search's answer; conditions: how many, the best and the worst (worst-over-conditions entries).

| entry | at | Liberty | simulated | slope | error | limit | verdict | conditions |
|---|---|---|---|---|---|---|---|---|
| `(cell) leakage_power when !CLK&!D&!Q` | - | 6.490590e-10 | 6.490616e-10 | - | -2.556000e-15 | 1.398123e-11 | OK |  |
| `(cell) leakage_power when !CLK&!D&Q` | - | 6.342480e-10 | 6.342405e-10 | - | 7.536000e-15 | 1.368481e-11 | OK |  |
| `(cell) leakage_power when !CLK&D&!Q` | - | 5.643980e-10 | 5.643863e-10 | - | 1.167200e-14 | 1.228773e-11 | OK |  |
| `(cell) leakage_power when !CLK&D&Q` | - | 5.056630e-10 | 5.056471e-10 | - | 1.588000e-14 | 1.111294e-11 | OK |  |
| `(cell) leakage_power when CLK&!D&!Q` | - | 4.771600e-10 | 4.771791e-10 | - | -1.907600e-14 | 1.054358e-11 | OK |  |
| `(cell) leakage_power when CLK&!D&Q` | - | 4.969510e-10 | 4.969518e-10 | - | -7.520000e-16 | 1.093904e-11 | OK |  |
| `(cell) leakage_power when CLK&D&!Q` | - | 4.766470e-10 | 4.766632e-10 | - | -1.622000e-14 | 1.053326e-11 | OK |  |
| `(cell) leakage_power when CLK&D&Q` | - | 4.175540e-10 | 4.175670e-10 | - | -1.295200e-14 | 9.351339e-12 | OK |  |
| `(cell) cell_leakage_power` | - | 5.277100e-10 | 5.277121e-10 | - | -2.058500e-15 | 1.155424e-11 | OK |  |
| `CLK capacitance` | - | 3.683760e-15 | 3.696053e-15 | - | -1.229303e-17 | 1.308816e-16 | OK | 24; best 20 ps rise CLK=0 D=0 IQ1=1 = 3.562955e-15; worst 100 ps rise CLK=0 D=1 IQ1=1 = 3.696053e-15 |
| `CLK capacitance rise` | - | 3.682890e-15 | 3.696053e-15 | - | -1.316303e-17 | 1.308816e-16 | OK | 12; best 20 ps rise CLK=0 D=0 IQ1=1 = 3.562955e-15; worst 100 ps rise CLK=0 D=1 IQ1=1 = 3.696053e-15 |
| `CLK capacitance fall` | - | 3.683760e-15 | 3.678023e-15 | - | 5.737273e-18 | 1.303407e-16 | OK | 12; best 100 ps fall CLK=1 D=1 IQ1=0 = 3.661841e-15; worst 100 ps fall CLK=1 D=0 IQ1=1 = 3.678023e-15 |
| `CLK max_transition` | - | 4.000000e-10 | 4.000000e-10 | - | 5.169879e-26 | 2.200000e-11 | OK |  |
| `CLK minimum_period` | - | 1.731770e-10 | 1.753184e-10 | - | -2.141389e-12 | 1.025955e-11 | OK |  |
| `CLK min_pulse_width rise @ (5e-11)` | 0 | 8.333330e-11 | 8.333333e-11 | - | -3.333333e-17 | 9.166667e-12 | OK | 2; best new 1 = 8.333333e-11; worst new 1 = 8.333333e-11 |
| `CLK min_pulse_width fall @ (5e-11)` | 0 | 8.748370e-11 | 8.726450e-11 | - | 2.191956e-13 | 9.363225e-12 | OK | 2; best new 1 = 8.333333e-11; worst new 0 = 8.726450e-11 |
| `CLK internal_power rise when !((D)^(IQ1)) @ (4e-10)` | 2 | 1.134090e-14 | 1.134621e-14 | - | -5.305200e-18 | 6.538482e-16 | OK |  |
| `CLK internal_power fall when !((D)^(IQ1)) @ (4e-10)` | 2 | 1.729000e-14 | 1.728995e-14 | - | 4.600000e-20 | 8.915982e-16 | OK |  |
| `CLK internal_power fall when !(!((D)^(IQ1))) @ (4e-10)` | 2 | 3.467980e-14 | 3.468069e-14 | - | -8.900000e-19 | 1.587228e-15 | OK |  |
| `D capacitance` | - | 5.145380e-14 | 5.145886e-14 | - | -5.063636e-18 | 1.563766e-15 | OK | 24; best 20 ps fall CLK=1 D=1 IQ1=0 = 4.369621e-15; worst 400 ps rise CLK=0 D=0 IQ1=0 = 5.145886e-14 |
| `D capacitance rise` | - | 5.145380e-14 | 5.145886e-14 | - | -5.063636e-18 | 1.563766e-15 | OK | 12; best 20 ps rise CLK=1 D=0 IQ1=1 = 4.431689e-15; worst 400 ps rise CLK=0 D=0 IQ1=0 = 5.145886e-14 |
| `D capacitance fall` | - | 4.215860e-14 | 4.215856e-14 | - | 3.939394e-20 | 1.284757e-15 | OK | 12; best 20 ps fall CLK=1 D=1 IQ1=0 = 4.369621e-15; worst 400 ps fall CLK=0 D=1 IQ1=1 = 4.215856e-14 |
| `D max_transition` | - | 1.882490e-10 | 1.808796e-10 | - | 7.369384e-12 | 1.104398e-11 | OK |  |
| `D<-CLK setup_rising constraint rise @ (3e-10, 3e-10)` | 1,1 | 1.125000e-10 | 1.115430e-10 | inf | 9.570312e-13 | 1.057715e-11 | OK |  |
| `D<-CLK setup_rising constraint fall @ (3e-10, 3e-10)` | 1,1 | 1.328120e-10 | 1.328120e-10 | inf | 0.000000e+00 | 1.164060e-11 | OK |  |
| `D<-CLK hold_rising constraint rise @ (3e-10, 3e-10)` | 1,1 | -8.125000e-11 | -7.761719e-11 | 2.950000e-01 | -3.632812e-12 | 1.057577e-11 | OK |  |
| `D<-CLK hold_rising constraint fall @ (3e-10, 3e-10)` | 1,1 | -1.218750e-10 | -1.209033e-10 | inf | -9.716797e-13 | 1.104517e-11 | OK |  |
| `D internal_power rise when !CLK @ (4e-10)` | 2 | 1.780230e-14 | 1.779875e-14 | - | 3.552000e-18 | 9.119499e-16 | OK |  |
| `D internal_power fall when !CLK @ (4e-10)` | 2 | 9.335760e-14 | 9.335601e-14 | - | 1.590000e-18 | 3.934240e-15 | OK |  |
| `D internal_power rise when CLK @ (4e-10)` | 2 | 4.078650e-16 | 4.061719e-16 | - | 1.693080e-18 | 2.162469e-16 | OK |  |
| `D internal_power fall when CLK @ (4e-10)` | 2 | 8.497140e-15 | 8.495645e-15 | - | 1.494600e-18 | 5.398258e-16 | OK |  |
| `Q max_capacitance` | - | 1.000000e-13 | 1.000000e-13 | - | 0.000000e+00 | 5.100000e-15 | OK |  |
| `Q<-CLK rising_edge delay rise @ (4e-10, 1e-13)` | 2,3 | 4.491470e-10 | 4.481000e-10 | - | 1.047000e-12 | 1.544300e-11 | OK |  |
| `Q<-CLK rising_edge transition rise @ (4e-10, 1e-13)` | 2,3 | 3.909900e-10 | 3.909000e-10 | - | 9.000000e-14 | 1.272700e-11 | OK |  |
| `Q<-CLK rising_edge delay fall @ (4e-10, 1e-13)` | 2,3 | 4.027870e-10 | 4.023333e-10 | - | 4.536667e-13 | 1.407000e-11 | OK |  |
| `Q<-CLK rising_edge transition fall @ (4e-10, 1e-13)` | 2,3 | 3.218900e-10 | 3.218000e-10 | - | 9.000000e-14 | 1.065400e-11 | OK |  |
| `Q<-CLK internal_power rise @ (4e-10, 1e-13)` | 2,3 | 2.385640e-14 | 2.375340e-14 | - | 1.030000e-16 | 1.150136e-15 | OK |  |
| `Q<-CLK internal_power fall @ (4e-10, 1e-13)` | 2,3 | 2.279930e-14 | 2.266862e-14 | - | 1.306760e-16 | 1.106745e-15 | OK |  |
