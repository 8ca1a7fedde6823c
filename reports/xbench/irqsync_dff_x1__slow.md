# Independent bench, fixed list: irqsync_dff_x1 at slow

Liberty: `cells/irqsync_dff_x1/irqsync_dff_x1__slow_1p08V_125C.lib`
sha256: `afc82ec2210c6b188d14ae9a75f5f5766fd1303ba877881f8c72c4aa77b7bbcf`
Run: `python -m irqsync.verify.xbench --cells irqsync_dff_x1 irqsync_dff_x2 --corners slow --report reports/xbench --jobs 2 --run-dir /tmp/xb_slow` at commit a2087c4c7c134a29bc2c74b5b62365e2906e94e6, 2026-12-18
Points: 38, 37 OK, 1 FAIL

Values in SI units (s, F, J, W); slope: d(clock-to-Q excess)/d(time) at a search's answer; conditions: how many, the best and the worst (worst-over-conditions entries).

| entry | at | Liberty | simulated | slope | error | limit | verdict | conditions |
|---|---|---|---|---|---|---|---|---|
| `(cell) leakage_power when !CLK&!D&!Q` | - | 1.911950e-09 | 1.911957e-09 | - | -7.480000e-15 | 3.923915e-11 | OK |  |
| `(cell) leakage_power when !CLK&!D&Q` | - | 2.132030e-09 | 2.132034e-09 | - | -4.480000e-15 | 4.364069e-11 | OK |  |
| `(cell) leakage_power when !CLK&D&!Q` | - | 2.194790e-09 | 2.194798e-09 | - | -7.600000e-15 | 4.489595e-11 | OK |  |
| `(cell) leakage_power when !CLK&D&Q` | - | 1.798510e-09 | 1.798516e-09 | - | -6.440000e-15 | 3.697033e-11 | OK |  |
| `(cell) leakage_power when CLK&!D&!Q` | - | 1.736700e-09 | 1.736706e-09 | - | -5.880000e-15 | 3.573412e-11 | OK |  |
| `(cell) leakage_power when CLK&!D&Q` | - | 1.728920e-09 | 1.728927e-09 | - | -6.640000e-15 | 3.557853e-11 | OK |  |
| `(cell) leakage_power when CLK&D&!Q` | - | 1.817990e-09 | 1.818003e-09 | - | -1.288000e-14 | 3.736006e-11 | OK |  |
| `(cell) leakage_power when CLK&D&Q` | - | 1.582090e-09 | 1.582092e-09 | - | -2.000000e-15 | 3.264184e-11 | OK |  |
| `(cell) cell_leakage_power` | - | 1.862870e-09 | 1.862879e-09 | - | -9.175000e-15 | 3.825758e-11 | OK |  |
| `CLK capacitance` | - | 4.107560e-15 | 4.121213e-15 | - | -1.365296e-17 | 1.436364e-16 | OK | 24; best 20 ps rise CLK=0 D=0 IQ1=1 = 3.987657e-15; worst 20 ps fall CLK=1 D=1 IQ1=0 = 4.121213e-15 |
| `CLK capacitance rise` | - | 4.097570e-15 | 4.101389e-15 | - | -3.818889e-18 | 1.430417e-16 | OK | 12; best 20 ps rise CLK=0 D=0 IQ1=1 = 3.987657e-15; worst 400 ps rise CLK=0 D=0 IQ1=0 = 4.101389e-15 |
| `CLK capacitance fall` | - | 4.107560e-15 | 4.121213e-15 | - | -1.365296e-17 | 1.436364e-16 | OK | 12; best 100 ps fall CLK=1 D=1 IQ1=1 = 4.080333e-15; worst 20 ps fall CLK=1 D=1 IQ1=0 = 4.121213e-15 |
| `CLK max_transition` | - | 4.000000e-10 | 4.000000e-10 | - | 5.169879e-26 | 2.200000e-11 | OK |  |
| `CLK minimum_period` | - | 7.565100e-10 | 7.574916e-10 | - | -9.816484e-13 | 2.772475e-11 | OK |  |
| `CLK min_pulse_width rise @ (5e-11)` | 0 | 1.566570e-10 | 1.561440e-10 | - | 5.130133e-13 | 1.280913e-11 | OK | 2; best new 1 = 1.171550e-10; worst new 0 = 1.561440e-10 |
| `CLK min_pulse_width fall @ (5e-11)` | 0 | 3.558760e-10 | 3.565447e-10 | - | -6.686531e-13 | 2.373632e-11 | OK | 2; best new 1 = 3.124135e-10; worst new 0 = 3.565447e-10 |
| `CLK internal_power rise when !((D)^(IQ1)) @ (4e-10)` | 2 | 4.696540e-15 | 4.695165e-15 | - | 1.375000e-18 | 3.878066e-16 | OK |  |
| `CLK internal_power fall when !((D)^(IQ1)) @ (4e-10)` | 2 | 1.244940e-14 | 1.245629e-14 | - | -6.888000e-18 | 6.982515e-16 | OK |  |
| `CLK internal_power fall when !(!((D)^(IQ1))) @ (4e-10)` | 2 | 3.129000e-14 | 3.128895e-14 | - | 1.050000e-18 | 1.451558e-15 | OK |  |
| `D capacitance` | - | 2.241370e-15 | 2.241370e-15 | - | -3.703704e-22 | 8.724111e-17 | OK | 24; best 20 ps rise CLK=0 D=0 IQ1=1 = 2.183278e-15; worst 400 ps fall CLK=1 D=1 IQ1=0 = 2.241370e-15 |
| `D capacitance rise` | - | 2.240590e-15 | 2.240620e-15 | - | -3.037037e-20 | 8.721861e-17 | OK | 12; best 20 ps rise CLK=0 D=0 IQ1=1 = 2.183278e-15; worst 400 ps rise CLK=1 D=0 IQ1=1 = 2.240620e-15 |
| `D capacitance fall` | - | 2.241370e-15 | 2.241370e-15 | - | -3.703704e-22 | 8.724111e-17 | OK | 12; best 20 ps fall CLK=1 D=1 IQ1=0 = 2.196843e-15; worst 400 ps fall CLK=1 D=1 IQ1=0 = 2.241370e-15 |
| `D max_transition` | - | 4.000000e-10 | 4.000000e-10 | - | 5.169879e-26 | 2.200000e-11 | OK |  |
| `D<-CLK setup_rising constraint rise @ (3e-10, 3e-10)` | 1,1 | 3.625000e-10 | 3.618262e-10 | inf | 6.738281e-13 | 2.309131e-11 | OK |  |
| `D<-CLK setup_rising constraint fall @ (3e-10, 3e-10)` | 1,1 | 4.000000e-10 | 3.985938e-10 | inf | 1.406250e-12 | 2.492969e-11 | OK |  |
| `D<-CLK hold_rising constraint rise @ (3e-10, 3e-10)` | 1,1 | -3.359380e-10 | -3.398565e-10 | inf | 3.918459e-12 | 2.199282e-11 | OK |  |
| `D<-CLK hold_rising constraint fall @ (3e-10, 3e-10)` | 1,1 | -3.703120e-10 | -3.777912e-10 | inf | 7.479244e-12 | 2.388956e-11 | OK |  |
| `D internal_power rise when !CLK @ (4e-10)` | 2 | 2.118600e-14 | 2.118647e-14 | - | -4.680000e-19 | 1.047459e-15 | OK |  |
| `D internal_power fall when !CLK @ (4e-10)` | 2 | 2.949740e-14 | 2.949599e-14 | - | 1.412000e-18 | 1.379840e-15 | OK |  |
| `D internal_power rise when CLK @ (4e-10)` | 2 | 4.133520e-15 | 4.087098e-15 | - | 4.642200e-17 | 3.634839e-16 | OK |  |
| `D internal_power fall when CLK @ (4e-10)` | 2 | 6.576300e-15 | 6.580294e-15 | - | -3.994200e-18 | 4.632118e-16 | OK |  |
| `Q max_capacitance` | - | 4.310220e-14 | 4.350677e-14 | - | -4.045698e-16 | 2.275338e-15 | OK |  |
| `Q<-CLK rising_edge delay rise @ (4e-10, 1e-13)` | 2,3 | 9.777470e-10 | 9.771100e-10 | - | 6.370000e-13 | 3.131330e-11 | OK |  |
| `Q<-CLK rising_edge transition rise @ (4e-10, 1e-13)` | 2,3 | 8.856200e-10 | 8.856000e-10 | - | 2.000000e-14 | 2.756800e-11 | OK |  |
| `Q<-CLK rising_edge delay fall @ (4e-10, 1e-13)` | 2,3 | 8.000670e-10 | 7.998833e-10 | - | 1.836667e-13 | 2.599650e-11 | OK |  |
| `Q<-CLK rising_edge transition fall @ (4e-10, 1e-13)` | 2,3 | 5.396500e-10 | 5.396000e-10 | - | 5.000000e-14 | 1.718800e-11 | OK |  |
| `Q<-CLK internal_power rise @ (4e-10, 1e-13)` | 2,3 | 1.195130e-14 | 1.189620e-14 | - | 5.510000e-17 | 6.758480e-16 | OK |  |
| `Q<-CLK internal_power fall @ (4e-10, 1e-13)` | 2,3 | 1.276150e-14 | 1.189134e-14 | - | 8.701600e-16 | 6.756536e-16 | FAIL |  |
