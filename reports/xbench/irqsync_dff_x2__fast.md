# Independent bench, fixed list: irqsync_dff_x2 at fast

Liberty: `cells/irqsync_dff_x2/irqsync_dff_x2__fast_1p32V_m40C.lib`
sha256: `e93caecf71596be5ce6bd5a14461bbb0ffcc9ec92a37ac6497c4b43d291d780f`
Run: `python -m irqsync.verify.xbench --cells irqsync_dff_x1 irqsync_dff_x2 --corners fast --report reports/xbench --jobs 2 --run-dir /tmp/xb_fast` at commit a2087c4c7c134a29bc2c74b5b62365e2906e94e6, 2026-12-18
Points: 38, 38 OK, 0 FAIL

Values in SI units (s, F, J, W); slope: d(clock-to-Q excess)/d(time) at a search's answer; conditions: how many, the best and the worst (worst-over-conditions entries).

| entry | at | Liberty | simulated | slope | error | limit | verdict | conditions |
|---|---|---|---|---|---|---|---|---|
| `(cell) leakage_power when !CLK&!D&!Q` | - | 1.075920e-09 | 1.075931e-09 | - | -1.081200e-14 | 2.251862e-11 | OK |  |
| `(cell) leakage_power when !CLK&!D&Q` | - | 9.333440e-10 | 9.333253e-10 | - | 1.872800e-14 | 1.966651e-11 | OK |  |
| `(cell) leakage_power when !CLK&D&!Q` | - | 1.144750e-09 | 1.144764e-09 | - | -1.445600e-14 | 2.389529e-11 | OK |  |
| `(cell) leakage_power when !CLK&D&Q` | - | 9.495880e-10 | 9.495325e-10 | - | 5.550400e-14 | 1.999065e-11 | OK |  |
| `(cell) leakage_power when CLK&!D&!Q` | - | 8.613400e-10 | 8.613965e-10 | - | -5.649200e-14 | 1.822793e-11 | OK |  |
| `(cell) leakage_power when CLK&!D&Q` | - | 7.006140e-10 | 7.006470e-10 | - | -3.302400e-14 | 1.501294e-11 | OK |  |
| `(cell) leakage_power when CLK&D&!Q` | - | 8.586790e-10 | 8.587281e-10 | - | -4.911200e-14 | 1.817456e-11 | OK |  |
| `(cell) leakage_power when CLK&D&Q` | - | 6.887680e-10 | 6.887917e-10 | - | -2.370800e-14 | 1.477583e-11 | OK |  |
| `(cell) cell_leakage_power` | - | 9.016250e-10 | 9.016395e-10 | - | -1.454650e-14 | 1.903279e-11 | OK |  |
| `CLK capacitance` | - | 4.487410e-15 | 4.503098e-15 | - | -1.568848e-17 | 1.550930e-16 | OK | 24; best 20 ps rise CLK=0 D=0 IQ1=1 = 4.365174e-15; worst 100 ps rise CLK=0 D=1 IQ1=1 = 4.503098e-15 |
| `CLK capacitance rise` | - | 4.487410e-15 | 4.503098e-15 | - | -1.568848e-17 | 1.550930e-16 | OK | 12; best 20 ps rise CLK=0 D=0 IQ1=1 = 4.365174e-15; worst 100 ps rise CLK=0 D=1 IQ1=1 = 4.503098e-15 |
| `CLK capacitance fall` | - | 4.486620e-15 | 4.501985e-15 | - | -1.536485e-17 | 1.550595e-16 | OK | 12; best 100 ps fall CLK=1 D=0 IQ1=0 = 4.470280e-15; worst 20 ps fall CLK=1 D=1 IQ1=1 = 4.501985e-15 |
| `CLK max_transition` | - | 4.000000e-10 | 4.000000e-10 | - | 5.169879e-26 | 2.200000e-11 | OK |  |
| `CLK minimum_period` | - | 3.072920e-10 | 3.028771e-10 | - | 4.414878e-12 | 1.408631e-11 | OK |  |
| `CLK min_pulse_width rise @ (5e-11)` | 0 | 8.333330e-11 | 8.333333e-11 | - | -3.333333e-17 | 9.166667e-12 | OK | 2; best new 1 = 8.333333e-11; worst new 1 = 8.333333e-11 |
| `CLK min_pulse_width fall @ (5e-11)` | 0 | 1.469730e-10 | 1.429900e-10 | - | 3.983030e-12 | 1.214950e-11 | OK | 2; best new 1 = 1.334650e-10; worst new 0 = 1.429900e-10 |
| `CLK internal_power rise when !((D)^(IQ1)) @ (4e-10)` | 2 | 9.761620e-15 | 9.768396e-15 | - | -6.776000e-18 | 5.907358e-16 | OK |  |
| `CLK internal_power fall when !((D)^(IQ1)) @ (4e-10)` | 2 | 2.283490e-14 | 2.284491e-14 | - | -1.001000e-17 | 1.113796e-15 | OK |  |
| `CLK internal_power fall when !(!((D)^(IQ1))) @ (4e-10)` | 2 | 5.446870e-14 | 5.446775e-14 | - | 9.460000e-19 | 2.378710e-15 | OK |  |
| `D capacitance` | - | 2.440530e-15 | 2.452598e-15 | - | -1.206848e-17 | 9.357795e-17 | OK | 24; best 20 ps rise CLK=0 D=0 IQ1=1 = 2.384114e-15; worst 20 ps rise CLK=0 D=0 IQ1=0 = 2.452598e-15 |
| `D capacitance rise` | - | 2.437580e-15 | 2.452598e-15 | - | -1.501848e-17 | 9.357795e-17 | OK | 12; best 20 ps rise CLK=0 D=0 IQ1=1 = 2.384114e-15; worst 20 ps rise CLK=0 D=0 IQ1=0 = 2.452598e-15 |
| `D capacitance fall` | - | 2.440530e-15 | 2.445765e-15 | - | -5.235152e-18 | 9.337295e-17 | OK | 12; best 20 ps fall CLK=1 D=1 IQ1=0 = 2.392402e-15; worst 100 ps fall CLK=1 D=1 IQ1=0 = 2.445765e-15 |
| `D max_transition` | - | 4.000000e-10 | 4.000000e-10 | - | 5.169879e-26 | 2.200000e-11 | OK |  |
| `D<-CLK setup_rising constraint rise @ (3e-10, 3e-10)` | 1,1 | 1.843750e-10 | 1.843750e-10 | inf | 0.000000e+00 | 1.421875e-11 | OK |  |
| `D<-CLK setup_rising constraint fall @ (3e-10, 3e-10)` | 1,1 | 2.000000e-10 | 1.983594e-10 | inf | 1.640625e-12 | 1.491797e-11 | OK |  |
| `D<-CLK hold_rising constraint rise @ (3e-10, 3e-10)` | 1,1 | -1.765630e-10 | -1.781487e-10 | inf | 1.585695e-12 | 1.390743e-11 | OK |  |
| `D<-CLK hold_rising constraint fall @ (3e-10, 3e-10)` | 1,1 | -1.953130e-10 | -1.953130e-10 | inf | -2.584939e-26 | 1.476565e-11 | OK |  |
| `D internal_power rise when !CLK @ (4e-10)` | 2 | 3.417070e-14 | 3.416879e-14 | - | 1.906000e-18 | 1.566752e-15 | OK |  |
| `D internal_power fall when !CLK @ (4e-10)` | 2 | 4.790390e-14 | 4.790174e-14 | - | 2.156000e-18 | 2.116070e-15 | OK |  |
| `D internal_power rise when CLK @ (4e-10)` | 2 | 7.945100e-15 | 7.921162e-15 | - | 2.393840e-17 | 5.168465e-16 | OK |  |
| `D internal_power fall when CLK @ (4e-10)` | 2 | 1.197350e-14 | 1.197636e-14 | - | -2.860000e-18 | 6.790544e-16 | OK |  |
| `Q max_capacitance` | - | 1.000000e-13 | 1.000000e-13 | - | 0.000000e+00 | 5.100000e-15 | OK |  |
| `Q<-CLK rising_edge delay rise @ (4e-10, 1e-13)` | 2,3 | 3.239570e-10 | 3.231500e-10 | - | 8.070000e-13 | 1.169450e-11 | OK |  |
| `Q<-CLK rising_edge transition rise @ (4e-10, 1e-13)` | 2,3 | 1.926700e-10 | 1.924900e-10 | - | 1.800000e-13 | 6.774700e-12 | OK |  |
| `Q<-CLK rising_edge delay fall @ (4e-10, 1e-13)` | 2,3 | 3.055170e-10 | 3.049000e-10 | - | 6.170000e-13 | 1.114700e-11 | OK |  |
| `Q<-CLK rising_edge transition fall @ (4e-10, 1e-13)` | 2,3 | 1.313800e-10 | 1.309000e-10 | - | 4.800000e-13 | 4.927000e-12 | OK |  |
| `Q<-CLK internal_power rise @ (4e-10, 1e-13)` | 2,3 | 2.562250e-14 | 2.542584e-14 | - | 1.966600e-16 | 1.217034e-15 | OK |  |
| `Q<-CLK internal_power fall @ (4e-10, 1e-13)` | 2,3 | 2.616200e-14 | 2.604637e-14 | - | 1.156280e-16 | 1.241855e-15 | OK |  |
