# Independent bench, fixed list: irqsync_dff_x2 at slow

Liberty: `cells/irqsync_dff_x2/irqsync_dff_x2__slow_1p08V_125C.lib`
sha256: `cf9f40d33efc1299a53244d7a500633ed955b92cda048156fde27cd0443eac90`
Run: `python -m irqsync.verify.xbench --cells irqsync_dff_x1 irqsync_dff_x2 --corners slow --report reports/xbench --jobs 2 --run-dir /tmp/xb_slow` at commit a2087c4c7c134a29bc2c74b5b62365e2906e94e6, 2026-12-18
Points: 38, 36 OK, 2 FAIL

Values in SI units (s, F, J, W); slope: d(clock-to-Q excess)/d(time) at a search's answer; conditions: how many, the best and the worst (worst-over-conditions entries).

| entry | at | Liberty | simulated | slope | error | limit | verdict | conditions |
|---|---|---|---|---|---|---|---|---|
| `(cell) leakage_power when !CLK&!D&!Q` | - | 2.252900e-09 | 2.252881e-09 | - | 1.892000e-14 | 4.605762e-11 | OK |  |
| `(cell) leakage_power when !CLK&!D&Q` | - | 2.258150e-09 | 2.258153e-09 | - | -2.560000e-15 | 4.616305e-11 | OK |  |
| `(cell) leakage_power when !CLK&D&!Q` | - | 2.535750e-09 | 2.535770e-09 | - | -1.980000e-14 | 5.171540e-11 | OK |  |
| `(cell) leakage_power when !CLK&D&Q` | - | 1.924630e-09 | 1.924612e-09 | - | 1.816000e-14 | 3.949224e-11 | OK |  |
| `(cell) leakage_power when CLK&!D&!Q` | - | 2.077640e-09 | 2.077602e-09 | - | 3.752000e-14 | 4.255205e-11 | OK |  |
| `(cell) leakage_power when CLK&!D&Q` | - | 1.855040e-09 | 1.855037e-09 | - | 2.840000e-15 | 3.810074e-11 | OK |  |
| `(cell) leakage_power when CLK&D&!Q` | - | 2.158930e-09 | 2.158964e-09 | - | -3.428000e-14 | 4.417929e-11 | OK |  |
| `(cell) leakage_power when CLK&D&Q` | - | 1.708210e-09 | 1.708217e-09 | - | -6.560000e-15 | 3.516433e-11 | OK |  |
| `(cell) cell_leakage_power` | - | 2.096410e-09 | 2.096404e-09 | - | 5.530000e-15 | 4.292809e-11 | OK |  |
| `CLK capacitance` | - | 4.086610e-15 | 4.100222e-15 | - | -1.361222e-17 | 1.430067e-16 | OK | 24; best 20 ps rise CLK=0 D=0 IQ1=1 = 3.967500e-15; worst 20 ps fall CLK=1 D=1 IQ1=0 = 4.100222e-15 |
| `CLK capacitance rise` | - | 4.076870e-15 | 4.080704e-15 | - | -3.833704e-18 | 1.424211e-16 | OK | 12; best 20 ps rise CLK=0 D=0 IQ1=1 = 3.967500e-15; worst 400 ps rise CLK=0 D=1 IQ1=0 = 4.080704e-15 |
| `CLK capacitance fall` | - | 4.086610e-15 | 4.100222e-15 | - | -1.361222e-17 | 1.430067e-16 | OK | 12; best 100 ps fall CLK=1 D=1 IQ1=1 = 4.059519e-15; worst 20 ps fall CLK=1 D=1 IQ1=0 = 4.100222e-15 |
| `CLK max_transition` | - | 4.000000e-10 | 4.000000e-10 | - | 5.169879e-26 | 2.200000e-11 | OK |  |
| `CLK minimum_period` | - | 7.565100e-10 | 7.417853e-10 | - | 1.472473e-11 | 2.725356e-11 | OK |  |
| `CLK min_pulse_width rise @ (5e-11)` | 0 | 1.566570e-10 | 1.869248e-10 | - | -3.026778e-11 | 1.434624e-11 | FAIL | 2; best new 1 = 1.233111e-10; worst new 0 = 1.869248e-10 |
| `CLK min_pulse_width fall @ (5e-11)` | 0 | 3.558760e-10 | 3.485208e-10 | - | 7.355184e-12 | 2.310172e-11 | OK | 2; best new 1 = 3.144195e-10; worst new 0 = 3.485208e-10 |
| `CLK internal_power rise when !((D)^(IQ1)) @ (4e-10)` | 2 | 4.619640e-15 | 4.620542e-15 | - | -9.024000e-19 | 3.848217e-16 | OK |  |
| `CLK internal_power fall when !((D)^(IQ1)) @ (4e-10)` | 2 | 1.243680e-14 | 1.252957e-14 | - | -9.276600e-17 | 7.011826e-16 | OK |  |
| `CLK internal_power fall when !(!((D)^(IQ1))) @ (4e-10)` | 2 | 3.126510e-14 | 3.135078e-14 | - | -8.568000e-17 | 1.454031e-15 | OK |  |
| `D capacitance` | - | 2.240600e-15 | 2.240602e-15 | - | -1.851852e-21 | 8.721806e-17 | OK | 24; best 20 ps rise CLK=0 D=0 IQ1=1 = 2.182528e-15; worst 400 ps fall CLK=1 D=1 IQ1=0 = 2.240602e-15 |
| `D capacitance rise` | - | 2.239790e-15 | 2.239861e-15 | - | -7.111111e-20 | 8.719583e-17 | OK | 12; best 20 ps rise CLK=0 D=0 IQ1=1 = 2.182528e-15; worst 400 ps rise CLK=1 D=0 IQ1=1 = 2.239861e-15 |
| `D capacitance fall` | - | 2.240600e-15 | 2.240602e-15 | - | -1.851852e-21 | 8.721806e-17 | OK | 12; best 20 ps fall CLK=1 D=1 IQ1=0 = 2.196093e-15; worst 400 ps fall CLK=1 D=1 IQ1=0 = 2.240602e-15 |
| `D max_transition` | - | 4.000000e-10 | 4.000000e-10 | - | 5.169879e-26 | 2.200000e-11 | OK |  |
| `D<-CLK setup_rising constraint rise @ (3e-10, 3e-10)` | 1,1 | 3.625000e-10 | 3.618262e-10 | inf | 6.738281e-13 | 2.309131e-11 | OK |  |
| `D<-CLK setup_rising constraint fall @ (3e-10, 3e-10)` | 1,1 | 4.000000e-10 | 3.964844e-10 | inf | 3.515625e-12 | 2.482422e-11 | OK |  |
| `D<-CLK hold_rising constraint rise @ (3e-10, 3e-10)` | 1,1 | -3.359380e-10 | -3.405095e-10 | inf | 4.571536e-12 | 2.202548e-11 | OK |  |
| `D<-CLK hold_rising constraint fall @ (3e-10, 3e-10)` | 1,1 | -3.703120e-10 | -3.771113e-10 | inf | 6.799313e-12 | 2.385557e-11 | OK |  |
| `D internal_power rise when !CLK @ (4e-10)` | 2 | 2.119580e-14 | 2.120121e-14 | - | -5.410000e-18 | 1.048048e-15 | OK |  |
| `D internal_power fall when !CLK @ (4e-10)` | 2 | 2.949250e-14 | 2.949367e-14 | - | -1.166000e-18 | 1.379747e-15 | OK |  |
| `D internal_power rise when CLK @ (4e-10)` | 2 | 4.142620e-15 | 4.099394e-15 | - | 4.322620e-17 | 3.639758e-16 | OK |  |
| `D internal_power fall when CLK @ (4e-10)` | 2 | 6.567720e-15 | 6.573917e-15 | - | -6.196800e-18 | 4.629567e-16 | OK |  |
| `Q max_capacitance` | - | 8.563770e-14 | 8.606190e-14 | - | -4.241995e-16 | 4.403095e-15 | OK |  |
| `Q<-CLK rising_edge delay rise @ (4e-10, 1e-13)` | 2,3 | 7.136370e-10 | 7.130100e-10 | - | 6.270000e-13 | 2.339030e-11 | OK |  |
| `Q<-CLK rising_edge transition rise @ (4e-10, 1e-13)` | 2,3 | 4.590800e-10 | 4.590000e-10 | - | 8.000000e-14 | 1.477000e-11 | OK |  |
| `Q<-CLK rising_edge delay fall @ (4e-10, 1e-13)` | 2,3 | 6.741770e-10 | 6.737333e-10 | - | 4.436667e-13 | 2.221200e-11 | OK |  |
| `Q<-CLK rising_edge transition fall @ (4e-10, 1e-13)` | 2,3 | 3.106400e-10 | 3.104000e-10 | - | 2.400000e-13 | 1.031200e-11 | OK |  |
| `Q<-CLK internal_power rise @ (4e-10, 1e-13)` | 2,3 | 1.452060e-14 | 1.443636e-14 | - | 8.424000e-17 | 7.774544e-16 | OK |  |
| `Q<-CLK internal_power fall @ (4e-10, 1e-13)` | 2,3 | 1.564510e-14 | 1.484881e-14 | - | 7.962880e-16 | 7.939525e-16 | FAIL |  |
