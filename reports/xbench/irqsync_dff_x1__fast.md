# Independent bench, fixed list: irqsync_dff_x1 at fast

Liberty: `cells/irqsync_dff_x1/irqsync_dff_x1__fast_1p32V_m40C.lib`
sha256: `62fa8f16e94657a71630834442f9320342513b2c0faf45582b81433e0acb4079`
Run: `python -m irqsync.verify.xbench --cells irqsync_dff_x1 irqsync_dff_x2 --corners fast --report reports/xbench --jobs 2 --run-dir /tmp/xb_fast` at commit 688d8f5a005f4fff5dcbf6f7fcd250088b4426cb, 2026-12-17
Points: 38, 38 OK, 0 FAIL

Values in SI units (s, F, J, W); slope: d(clock-to-Q excess)/d(time) at a search's answer; conditions: how many, the best and the worst (worst-over-conditions entries).

| entry | at | Liberty | simulated | slope | error | limit | verdict | conditions |
|---|---|---|---|---|---|---|---|---|
| `(cell) leakage_power when !CLK&!D&!Q` | - | 9.316840e-10 | 9.316934e-10 | - | -9.356000e-15 | 1.963387e-11 | OK |  |
| `(cell) leakage_power when !CLK&!D&Q` | - | 8.793370e-10 | 8.793357e-10 | - | 1.312000e-15 | 1.858671e-11 | OK |  |
| `(cell) leakage_power when !CLK&D&!Q` | - | 1.000510e-09 | 1.000513e-09 | - | -3.008000e-15 | 2.101026e-11 | OK |  |
| `(cell) leakage_power when !CLK&D&Q` | - | 8.955820e-10 | 8.955849e-10 | - | -2.888000e-15 | 1.891170e-11 | OK |  |
| `(cell) leakage_power when CLK&!D&!Q` | - | 7.171170e-10 | 7.171262e-10 | - | -9.168000e-15 | 1.534252e-11 | OK |  |
| `(cell) leakage_power when CLK&!D&Q` | - | 6.466120e-10 | 6.466262e-10 | - | -1.415600e-14 | 1.393252e-11 | OK |  |
| `(cell) leakage_power when CLK&D&!Q` | - | 7.144440e-10 | 7.144344e-10 | - | 9.576000e-15 | 1.528869e-11 | OK |  |
| `(cell) leakage_power when CLK&D&Q` | - | 6.347660e-10 | 6.347719e-10 | - | -5.896000e-15 | 1.369544e-11 | OK |  |
| `(cell) cell_leakage_power` | - | 8.025070e-10 | 8.025107e-10 | - | -3.698000e-15 | 1.705021e-11 | OK |  |
| `CLK capacitance` | - | 4.540990e-15 | 4.531288e-15 | - | 9.702121e-18 | 1.559386e-16 | OK | 24; best 20 ps rise CLK=0 D=1 IQ1=1 = 4.383811e-15; worst 20 ps fall CLK=1 D=1 IQ1=1 = 4.531288e-15 |
| `CLK capacitance rise` | - | 4.530070e-15 | 4.524879e-15 | - | 5.191212e-18 | 1.557464e-16 | OK | 12; best 20 ps rise CLK=0 D=1 IQ1=1 = 4.383811e-15; worst 100 ps rise CLK=0 D=1 IQ1=1 = 4.524879e-15 |
| `CLK capacitance fall` | - | 4.540990e-15 | 4.531288e-15 | - | 9.702121e-18 | 1.559386e-16 | OK | 12; best 100 ps fall CLK=1 D=1 IQ1=0 = 4.491462e-15; worst 20 ps fall CLK=1 D=1 IQ1=1 = 4.531288e-15 |
| `CLK max_transition` | - | 4.000000e-10 | 4.000000e-10 | - | 5.169879e-26 | 2.200000e-11 | OK |  |
| `CLK minimum_period` | - | 3.072920e-10 | 3.066613e-10 | - | 6.306969e-13 | 1.419984e-11 | OK |  |
| `CLK min_pulse_width rise @ (5e-11)` | 0 | 8.333330e-11 | 8.333333e-11 | - | -3.333333e-17 | 9.166667e-12 | OK | 2; best new 1 = 8.333333e-11; worst new 1 = 8.333333e-11 |
| `CLK min_pulse_width fall @ (5e-11)` | 0 | 1.455890e-10 | 1.457499e-10 | - | -1.608779e-13 | 1.268369e-11 | OK | 2; best new 1 = 1.328703e-10; worst new 0 = 1.457499e-10 |
| `CLK internal_power rise when !((D)^(IQ1)) @ (4e-10)` | 2 | 9.872850e-15 | 9.882886e-15 | - | -1.003620e-17 | 5.953154e-16 | OK |  |
| `CLK internal_power fall when !((D)^(IQ1)) @ (4e-10)` | 2 | 2.272210e-14 | 2.273212e-14 | - | -1.001600e-17 | 1.109285e-15 | OK |  |
| `CLK internal_power fall when !(!((D)^(IQ1))) @ (4e-10)` | 2 | 5.426990e-14 | 5.426810e-14 | - | 1.796000e-18 | 2.370724e-15 | OK |  |
| `D capacitance` | - | 2.472020e-15 | 2.448652e-15 | - | 2.336848e-17 | 9.345955e-17 | OK | 24; best 20 ps rise CLK=0 D=0 IQ1=1 = 2.387053e-15; worst 100 ps fall CLK=1 D=1 IQ1=0 = 2.448652e-15 |
| `D capacitance rise` | - | 2.472020e-15 | 2.443848e-15 | - | 2.817152e-17 | 9.331545e-17 | OK | 12; best 20 ps rise CLK=0 D=0 IQ1=1 = 2.387053e-15; worst 100 ps rise CLK=0 D=0 IQ1=0 = 2.443848e-15 |
| `D capacitance fall` | - | 2.458450e-15 | 2.448652e-15 | - | 9.798485e-18 | 9.345955e-17 | OK | 12; best 20 ps fall CLK=1 D=1 IQ1=0 = 2.394864e-15; worst 100 ps fall CLK=1 D=1 IQ1=0 = 2.448652e-15 |
| `D max_transition` | - | 4.000000e-10 | 4.000000e-10 | - | 5.169879e-26 | 2.200000e-11 | OK |  |
| `D<-CLK setup_rising constraint rise @ (3e-10, 3e-10)` | 1,1 | 1.843750e-10 | 1.838403e-10 | inf | 5.346680e-13 | 1.419202e-11 | OK |  |
| `D<-CLK setup_rising constraint fall @ (3e-10, 3e-10)` | 1,1 | 2.000000e-10 | 1.983594e-10 | inf | 1.640625e-12 | 1.491797e-11 | OK |  |
| `D<-CLK hold_rising constraint rise @ (3e-10, 3e-10)` | 1,1 | -1.765630e-10 | -1.776201e-10 | inf | 1.057130e-12 | 1.388101e-11 | OK |  |
| `D<-CLK hold_rising constraint fall @ (3e-10, 3e-10)` | 1,1 | -1.953130e-10 | -1.947698e-10 | inf | -5.432133e-13 | 1.473849e-11 | OK |  |
| `D internal_power rise when !CLK @ (4e-10)` | 2 | 3.405510e-14 | 3.405772e-14 | - | -2.616000e-18 | 1.562309e-15 | OK |  |
| `D internal_power fall when !CLK @ (4e-10)` | 2 | 4.780690e-14 | 4.781938e-14 | - | -1.247600e-17 | 2.112775e-15 | OK |  |
| `D internal_power rise when CLK @ (4e-10)` | 2 | 7.943970e-15 | 7.873760e-15 | - | 7.020960e-17 | 5.149504e-16 | OK |  |
| `D internal_power fall when CLK @ (4e-10)` | 2 | 1.192960e-14 | 1.193249e-14 | - | -2.889800e-18 | 6.772996e-16 | OK |  |
| `Q max_capacitance` | - | 1.000000e-13 | 1.000000e-13 | - | 0.000000e+00 | 5.100000e-15 | OK |  |
| `Q<-CLK rising_edge delay rise @ (4e-10, 1e-13)` | 2,3 | 4.300070e-10 | 4.291800e-10 | - | 8.270000e-13 | 1.487540e-11 | OK |  |
| `Q<-CLK rising_edge transition rise @ (4e-10, 1e-13)` | 2,3 | 3.694500e-10 | 3.694000e-10 | - | 5.000000e-14 | 1.208200e-11 | OK |  |
| `Q<-CLK rising_edge delay fall @ (4e-10, 1e-13)` | 2,3 | 3.563270e-10 | 3.557333e-10 | - | 5.936667e-13 | 1.267200e-11 | OK |  |
| `Q<-CLK rising_edge transition fall @ (4e-10, 1e-13)` | 2,3 | 2.258000e-10 | 2.257000e-10 | - | 1.000000e-13 | 7.771000e-12 | OK |  |
| `Q<-CLK internal_power rise @ (4e-10, 1e-13)` | 2,3 | 2.147510e-14 | 2.125332e-14 | - | 2.217800e-16 | 1.050133e-15 | OK |  |
| `Q<-CLK internal_power fall @ (4e-10, 1e-13)` | 2,3 | 2.125150e-14 | 2.118481e-14 | - | 6.668800e-17 | 1.047392e-15 | OK |  |
