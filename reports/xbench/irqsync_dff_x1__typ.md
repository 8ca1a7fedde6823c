# Independent bench, fixed list: irqsync_dff_x1 at typ

Liberty: `cells/irqsync_dff_x1/irqsync_dff_x1__typ_1p20V_25C.lib`
sha256: `9938acf39474ba1340a72d80dd2986716027d0708b275f11a0d6e634133bd16b`
Run: `python -m irqsync.verify.xbench --cells irqsync_dff_x1 irqsync_dff_x2 --corners typ --report reports/xbench --jobs 2 --run-dir /tmp/xb_typ` at commit 688d8f5a005f4fff5dcbf6f7fcd250088b4426cb, 2026-12-17
Points: 38, 38 OK, 0 FAIL

Values in SI units (s, F, J, W); slope: d(clock-to-Q excess)/d(time) at a search's answer; conditions: how many, the best and the worst (worst-over-conditions entries).

| entry | at | Liberty | simulated | slope | error | limit | verdict | conditions |
|---|---|---|---|---|---|---|---|---|
| `(cell) leakage_power when !CLK&!D&!Q` | - | 4.280010e-10 | 4.280011e-10 | - | -1.200000e-16 | 9.560022e-12 | OK |  |
| `(cell) leakage_power when !CLK&!D&Q` | - | 4.456320e-10 | 4.456366e-10 | - | -4.560000e-15 | 9.912731e-12 | OK |  |
| `(cell) leakage_power when !CLK&D&!Q` | - | 4.765080e-10 | 4.765170e-10 | - | -9.000000e-15 | 1.053034e-11 | OK |  |
| `(cell) leakage_power when !CLK&D&Q` | - | 3.936330e-10 | 3.936338e-10 | - | -8.400000e-16 | 8.872677e-12 | OK |  |
| `(cell) leakage_power when CLK&!D&!Q` | - | 3.618230e-10 | 3.618269e-10 | - | -3.880000e-15 | 8.236538e-12 | OK |  |
| `(cell) leakage_power when CLK&!D&Q` | - | 3.341050e-10 | 3.341069e-10 | - | -1.880000e-15 | 7.682138e-12 | OK |  |
| `(cell) leakage_power when CLK&D&!Q` | - | 3.778050e-10 | 3.777970e-10 | - | 8.040000e-15 | 8.555939e-12 | OK |  |
| `(cell) leakage_power when CLK&D&Q` | - | 3.152610e-10 | 3.152605e-10 | - | 4.800000e-16 | 7.305210e-12 | OK |  |
| `(cell) cell_leakage_power` | - | 3.915960e-10 | 3.915975e-10 | - | -1.470000e-15 | 8.831949e-12 | OK |  |
| `CLK capacitance` | - | 4.317110e-15 | 4.317100e-15 | - | 1.000000e-20 | 1.495130e-16 | OK | 24; best 20 ps rise CLK=0 D=0 IQ1=1 = 4.190133e-15; worst 20 ps fall CLK=1 D=1 IQ1=1 = 4.317100e-15 |
| `CLK capacitance rise` | - | 4.292570e-15 | 4.296692e-15 | - | -4.121667e-18 | 1.489008e-16 | OK | 12; best 20 ps rise CLK=0 D=0 IQ1=1 = 4.190133e-15; worst 400 ps rise CLK=0 D=0 IQ1=0 = 4.296692e-15 |
| `CLK capacitance fall` | - | 4.317110e-15 | 4.317100e-15 | - | 1.000000e-20 | 1.495130e-16 | OK | 12; best 100 ps fall CLK=1 D=0 IQ1=0 = 4.274092e-15; worst 20 ps fall CLK=1 D=1 IQ1=1 = 4.317100e-15 |
| `CLK max_transition` | - | 4.000000e-10 | 4.000000e-10 | - | 5.169879e-26 | 2.200000e-11 | OK |  |
| `CLK minimum_period` | - | 4.466150e-10 | 4.488336e-10 | - | -2.218629e-12 | 1.846501e-11 | OK |  |
| `CLK min_pulse_width rise @ (5e-11)` | 0 | 1.013180e-10 | 1.016419e-10 | - | -3.238802e-13 | 1.008209e-11 | OK | 2; best new 1 = 9.614932e-11; worst new 0 = 1.016419e-10 |
| `CLK min_pulse_width fall @ (5e-11)` | 0 | 2.106120e-10 | 2.117223e-10 | - | -1.110331e-12 | 1.634369e-11 | OK | 2; best new 1 = 1.872950e-10; worst new 0 = 2.117223e-10 |
| `CLK internal_power rise when !((D)^(IQ1)) @ (4e-10)` | 2 | 6.275480e-15 | 6.264954e-15 | - | 1.052600e-17 | 4.505982e-16 | OK |  |
| `CLK internal_power fall when !((D)^(IQ1)) @ (4e-10)` | 2 | 1.635630e-14 | 1.625772e-14 | - | 9.858000e-17 | 8.503088e-16 | OK |  |
| `CLK internal_power fall when !(!((D)^(IQ1))) @ (4e-10)` | 2 | 3.972420e-14 | 3.962832e-14 | - | 9.588000e-17 | 1.785133e-15 | OK |  |
| `D capacitance` | - | 2.338920e-15 | 2.339250e-15 | - | -3.300000e-19 | 9.017750e-17 | OK | 24; best 20 ps rise CLK=0 D=0 IQ1=1 = 2.283175e-15; worst 400 ps rise CLK=0 D=0 IQ1=1 = 2.339250e-15 |
| `D capacitance rise` | - | 2.336980e-15 | 2.339250e-15 | - | -2.270000e-18 | 9.017750e-17 | OK | 12; best 20 ps rise CLK=0 D=0 IQ1=1 = 2.283175e-15; worst 400 ps rise CLK=0 D=0 IQ1=1 = 2.339250e-15 |
| `D capacitance fall` | - | 2.338920e-15 | 2.338950e-15 | - | -3.000000e-20 | 9.016850e-17 | OK | 12; best 20 ps fall CLK=1 D=1 IQ1=0 = 2.292017e-15; worst 400 ps fall CLK=0 D=1 IQ1=1 = 2.338950e-15 |
| `D max_transition` | - | 4.000000e-10 | 4.000000e-10 | - | 5.169879e-26 | 2.200000e-11 | OK |  |
| `D<-CLK setup_rising constraint rise @ (3e-10, 3e-10)` | 1,1 | 2.500000e-10 | 2.488281e-10 | inf | 1.171875e-12 | 1.744141e-11 | OK |  |
| `D<-CLK setup_rising constraint fall @ (3e-10, 3e-10)` | 1,1 | 2.656250e-10 | 2.632324e-10 | inf | 2.392578e-12 | 1.816162e-11 | OK |  |
| `D<-CLK hold_rising constraint rise @ (3e-10, 3e-10)` | 1,1 | -2.375000e-10 | -2.375000e-10 | inf | 0.000000e+00 | 1.687500e-11 | OK |  |
| `D<-CLK hold_rising constraint fall @ (3e-10, 3e-10)` | 1,1 | -2.546880e-10 | -2.558672e-10 | inf | 1.179200e-12 | 1.779336e-11 | OK |  |
| `D internal_power rise when !CLK @ (4e-10)` | 2 | 2.589140e-14 | 2.589288e-14 | - | -1.480000e-18 | 1.235715e-15 | OK |  |
| `D internal_power fall when !CLK @ (4e-10)` | 2 | 3.567850e-14 | 3.567642e-14 | - | 2.080000e-18 | 1.627057e-15 | OK |  |
| `D internal_power rise when CLK @ (4e-10)` | 2 | 5.417920e-15 | 5.357304e-15 | - | 6.061600e-17 | 4.142922e-16 | OK |  |
| `D internal_power fall when CLK @ (4e-10)` | 2 | 8.527070e-15 | 8.528058e-15 | - | -9.880000e-19 | 5.411223e-16 | OK |  |
| `Q max_capacitance` | - | 6.854030e-14 | 6.884088e-14 | - | -3.005833e-16 | 3.542044e-15 | OK |  |
| `Q<-CLK rising_edge delay rise @ (4e-10, 1e-13)` | 2,3 | 6.463070e-10 | 6.455100e-10 | - | 7.970000e-13 | 2.136530e-11 | OK |  |
| `Q<-CLK rising_edge transition rise @ (4e-10, 1e-13)` | 2,3 | 5.742000e-10 | 5.741000e-10 | - | 1.000000e-13 | 1.822300e-11 | OK |  |
| `Q<-CLK rising_edge delay fall @ (4e-10, 1e-13)` | 2,3 | 5.223270e-10 | 5.219333e-10 | - | 3.936667e-13 | 1.765800e-11 | OK |  |
| `Q<-CLK rising_edge transition fall @ (4e-10, 1e-13)` | 2,3 | 3.286600e-10 | 3.286000e-10 | - | 6.000000e-14 | 1.085800e-11 | OK |  |
| `Q<-CLK internal_power rise @ (4e-10, 1e-13)` | 2,3 | 1.534440e-14 | 1.529400e-14 | - | 5.040000e-17 | 8.117600e-16 | OK |  |
| `Q<-CLK internal_power fall @ (4e-10, 1e-13)` | 2,3 | 1.537370e-14 | 1.529100e-14 | - | 8.270000e-17 | 8.116400e-16 | OK |  |
