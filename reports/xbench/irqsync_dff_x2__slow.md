# Independent bench, fixed list: irqsync_dff_x2 at slow

Liberty: `cells/irqsync_dff_x2/irqsync_dff_x2__slow_1p08V_125C.lib`
sha256: `5b62ca45fbe1d3b38c7abc1260a9bbbe1a27d13ea995a06377004c32189238ef`
Run: `python -m irqsync.verify.xbench --cells irqsync_dff_x1 irqsync_dff_x2 --corners slow --report reports/xbench --jobs 4 --run-dir /tmp/xb_slow` at commit 688d8f5a005f4fff5dcbf6f7fcd250088b4426cb, 2026-12-17
Points: 38, 37 OK, 1 FAIL

Values in SI units (s, F, J, W); slope: d(clock-to-Q excess)/d(time) at a search's answer; conditions: how many, the best and the worst (worst-over-conditions entries).

| entry | at | Liberty | simulated | slope | error | limit | verdict | conditions |
|---|---|---|---|---|---|---|---|---|
| `(cell) leakage_power when !CLK&!D&!Q` | - | 2.252910e-09 | 2.252884e-09 | - | 2.568000e-14 | 4.605769e-11 | OK |  |
| `(cell) leakage_power when !CLK&!D&Q` | - | 2.258150e-09 | 2.258149e-09 | - | 6.800000e-16 | 4.616299e-11 | OK |  |
| `(cell) leakage_power when !CLK&D&!Q` | - | 2.535770e-09 | 2.535767e-09 | - | 3.440000e-15 | 5.171533e-11 | OK |  |
| `(cell) leakage_power when !CLK&D&Q` | - | 1.924640e-09 | 1.924646e-09 | - | -6.400000e-15 | 3.949293e-11 | OK |  |
| `(cell) leakage_power when CLK&!D&!Q` | - | 2.077650e-09 | 2.077633e-09 | - | 1.728000e-14 | 4.255265e-11 | OK |  |
| `(cell) leakage_power when CLK&!D&Q` | - | 1.855050e-09 | 1.855040e-09 | - | 9.600000e-15 | 3.810081e-11 | OK |  |
| `(cell) leakage_power when CLK&D&!Q` | - | 2.158940e-09 | 2.158968e-09 | - | -2.752000e-14 | 4.417935e-11 | OK |  |
| `(cell) leakage_power when CLK&D&Q` | - | 1.708220e-09 | 1.708198e-09 | - | 2.180000e-14 | 3.516396e-11 | OK |  |
| `(cell) cell_leakage_power` | - | 2.096410e-09 | 2.096411e-09 | - | -6.800000e-16 | 4.292821e-11 | OK |  |
| `CLK capacitance` | - | 4.086610e-15 | 4.099426e-15 | - | -1.281593e-17 | 1.429828e-16 | OK | 24; best 20 ps rise CLK=0 D=0 IQ1=1 = 3.967500e-15; worst 20 ps fall CLK=1 D=1 IQ1=0 = 4.099426e-15 |
| `CLK capacitance rise` | - | 4.076870e-15 | 4.080704e-15 | - | -3.833704e-18 | 1.424211e-16 | OK | 12; best 20 ps rise CLK=0 D=0 IQ1=1 = 3.967500e-15; worst 400 ps rise CLK=0 D=1 IQ1=0 = 4.080704e-15 |
| `CLK capacitance fall` | - | 4.086610e-15 | 4.099426e-15 | - | -1.281593e-17 | 1.429828e-16 | OK | 12; best 100 ps fall CLK=1 D=1 IQ1=1 = 4.059519e-15; worst 20 ps fall CLK=1 D=1 IQ1=0 = 4.099426e-15 |
| `CLK max_transition` | - | 4.000000e-10 | 4.000000e-10 | - | 5.169879e-26 | 2.200000e-11 | OK |  |
| `CLK minimum_period` | - | 7.539060e-10 | 7.421506e-10 | - | 1.175537e-11 | 2.726452e-11 | OK |  |
| `CLK min_pulse_width rise @ (5e-11)` | 0 | 1.566570e-10 | 1.987241e-10 | - | -4.206709e-11 | 1.493731e-11 | FAIL | 2; best new 0 = 1.869248e-10; worst new 1 = 1.987241e-10 |
| `CLK min_pulse_width fall @ (5e-11)` | 0 | 3.544920e-10 | 3.484839e-10 | - | 6.008147e-12 | 2.309987e-11 | OK | 2; best new 1 = 3.144377e-10; worst new 0 = 3.484839e-10 |
| `CLK internal_power rise when !((D)^(IQ1)) @ (4e-10)` | 2 | 4.621980e-15 | 4.620542e-15 | - | 1.437600e-18 | 3.848217e-16 | OK |  |
| `CLK internal_power fall when !((D)^(IQ1)) @ (4e-10)` | 2 | 1.251930e-14 | 1.252886e-14 | - | -9.564000e-18 | 7.011546e-16 | OK |  |
| `CLK internal_power fall when !(!((D)^(IQ1))) @ (4e-10)` | 2 | 3.134740e-14 | 3.134997e-14 | - | -2.570000e-18 | 1.453999e-15 | OK |  |
| `D capacitance` | - | 2.240610e-15 | 2.240611e-15 | - | -1.111111e-21 | 8.721833e-17 | OK | 24; best 20 ps rise CLK=0 D=0 IQ1=1 = 2.182519e-15; worst 400 ps fall CLK=1 D=1 IQ1=0 = 2.240611e-15 |
| `D capacitance rise` | - | 2.239780e-15 | 2.239861e-15 | - | -8.111111e-20 | 8.719583e-17 | OK | 12; best 20 ps rise CLK=0 D=0 IQ1=1 = 2.182519e-15; worst 400 ps rise CLK=1 D=0 IQ1=1 = 2.239861e-15 |
| `D capacitance fall` | - | 2.240610e-15 | 2.240611e-15 | - | -1.111111e-21 | 8.721833e-17 | OK | 12; best 20 ps fall CLK=1 D=1 IQ1=0 = 2.196093e-15; worst 400 ps fall CLK=1 D=1 IQ1=0 = 2.240611e-15 |
| `D max_transition` | - | 4.000000e-10 | 4.000000e-10 | - | 5.169879e-26 | 2.200000e-11 | OK |  |
| `D<-CLK setup_rising constraint rise @ (3e-10, 3e-10)` | 1,1 | 3.625000e-10 | 3.618262e-10 | inf | 6.738281e-13 | 2.309131e-11 | OK |  |
| `D<-CLK setup_rising constraint fall @ (3e-10, 3e-10)` | 1,1 | 4.000000e-10 | 3.964844e-10 | inf | 3.515625e-12 | 2.482422e-11 | OK |  |
| `D<-CLK hold_rising constraint rise @ (3e-10, 3e-10)` | 1,1 | -3.343750e-10 | -3.408936e-10 | inf | 6.518555e-12 | 2.204468e-11 | OK |  |
| `D<-CLK hold_rising constraint fall @ (3e-10, 3e-10)` | 1,1 | -3.703120e-10 | -3.764314e-10 | inf | 6.119381e-12 | 2.382157e-11 | OK |  |
| `D internal_power rise when !CLK @ (4e-10)` | 2 | 2.119250e-14 | 2.119279e-14 | - | -2.860000e-19 | 1.047711e-15 | OK |  |
| `D internal_power fall when !CLK @ (4e-10)` | 2 | 2.948830e-14 | 2.948692e-14 | - | 1.384000e-18 | 1.379477e-15 | OK |  |
| `D internal_power rise when CLK @ (4e-10)` | 2 | 4.136450e-15 | 4.090765e-15 | - | 4.568540e-17 | 3.636306e-16 | OK |  |
| `D internal_power fall when CLK @ (4e-10)` | 2 | 6.566020e-15 | 6.570407e-15 | - | -4.386800e-18 | 4.628163e-16 | OK |  |
| `Q max_capacitance` | - | 8.563820e-14 | 8.606627e-14 | - | -4.280683e-16 | 4.403313e-15 | OK |  |
| `Q<-CLK rising_edge delay rise @ (4e-10, 1e-13)` | 2,3 | 7.136370e-10 | 7.130100e-10 | - | 6.270000e-13 | 2.339030e-11 | OK |  |
| `Q<-CLK rising_edge transition rise @ (4e-10, 1e-13)` | 2,3 | 4.590900e-10 | 4.590000e-10 | - | 9.000000e-14 | 1.477000e-11 | OK |  |
| `Q<-CLK rising_edge delay fall @ (4e-10, 1e-13)` | 2,3 | 6.741570e-10 | 6.737333e-10 | - | 4.236667e-13 | 2.221200e-11 | OK |  |
| `Q<-CLK rising_edge transition fall @ (4e-10, 1e-13)` | 2,3 | 3.106200e-10 | 3.104000e-10 | - | 2.200000e-13 | 1.031200e-11 | OK |  |
| `Q<-CLK internal_power rise @ (4e-10, 1e-13)` | 2,3 | 1.452060e-14 | 1.440720e-14 | - | 1.134000e-16 | 7.762880e-16 | OK |  |
| `Q<-CLK internal_power fall @ (4e-10, 1e-13)` | 2,3 | 1.562100e-14 | 1.484881e-14 | - | 7.721880e-16 | 7.939525e-16 | OK |  |
