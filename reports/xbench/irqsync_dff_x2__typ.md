# Independent bench, fixed list: irqsync_dff_x2 at typ

Liberty: `cells/irqsync_dff_x2/irqsync_dff_x2__typ_1p20V_25C.lib`
sha256: `6933952c738fa5b6a70d61cc0699a0f44937c3cbf7a17821f0930deda25e9326`
Run: `python -m irqsync.verify.xbench --cells irqsync_dff_x1 irqsync_dff_x2 --corners typ --report reports/xbench --jobs 2 --run-dir /tmp/xb_typ` at commit a2087c4c7c134a29bc2c74b5b62365e2906e94e6, 2026-12-18
Points: 38, 37 OK, 1 FAIL

Values in SI units (s, F, J, W); slope: d(clock-to-Q excess)/d(time) at a search's answer; conditions: how many, the best and the worst (worst-over-conditions entries).

| entry | at | Liberty | simulated | slope | error | limit | verdict | conditions |
|---|---|---|---|---|---|---|---|---|
| `(cell) leakage_power when !CLK&!D&!Q` | - | 4.935960e-10 | 4.935572e-10 | - | 3.876000e-14 | 1.087114e-11 | OK |  |
| `(cell) leakage_power when !CLK&!D&Q` | - | 4.789940e-10 | 4.789726e-10 | - | 2.144000e-14 | 1.057945e-11 | OK |  |
| `(cell) leakage_power when !CLK&D&!Q` | - | 5.421030e-10 | 5.420773e-10 | - | 2.568000e-14 | 1.184155e-11 | OK |  |
| `(cell) leakage_power when !CLK&D&Q` | - | 4.269860e-10 | 4.269907e-10 | - | -4.720000e-15 | 9.539814e-12 | OK |  |
| `(cell) leakage_power when CLK&!D&!Q` | - | 4.274170e-10 | 4.274171e-10 | - | -8.000000e-17 | 9.548342e-12 | OK |  |
| `(cell) leakage_power when CLK&!D&Q` | - | 3.674540e-10 | 3.674756e-10 | - | -2.164000e-14 | 8.349513e-12 | OK |  |
| `(cell) leakage_power when CLK&D&!Q` | - | 4.433910e-10 | 4.433830e-10 | - | 8.040000e-15 | 9.867659e-12 | OK |  |
| `(cell) leakage_power when CLK&D&Q` | - | 3.486110e-10 | 3.486022e-10 | - | 8.840000e-15 | 7.972043e-12 | OK |  |
| `(cell) cell_leakage_power` | - | 4.410690e-10 | 4.410595e-10 | - | 9.540000e-15 | 9.821189e-12 | OK |  |
| `CLK capacitance` | - | 4.284030e-15 | 4.291175e-15 | - | -7.145000e-18 | 1.487353e-16 | OK | 24; best 20 ps rise CLK=0 D=0 IQ1=1 = 4.169000e-15; worst 20 ps fall CLK=1 D=0 IQ1=1 = 4.291175e-15 |
| `CLK capacitance rise` | - | 4.271280e-15 | 4.275367e-15 | - | -4.086667e-18 | 1.482610e-16 | OK | 12; best 20 ps rise CLK=0 D=0 IQ1=1 = 4.169000e-15; worst 400 ps rise CLK=0 D=0 IQ1=0 = 4.275367e-15 |
| `CLK capacitance fall` | - | 4.284030e-15 | 4.291175e-15 | - | -7.145000e-18 | 1.487353e-16 | OK | 12; best 100 ps fall CLK=1 D=0 IQ1=0 = 4.252933e-15; worst 20 ps fall CLK=1 D=0 IQ1=1 = 4.291175e-15 |
| `CLK max_transition` | - | 4.000000e-10 | 4.000000e-10 | - | 5.169879e-26 | 2.200000e-11 | OK |  |
| `CLK minimum_period` | - | 4.479170e-10 | 4.397708e-10 | - | 8.146162e-12 | 1.819313e-11 | OK |  |
| `CLK min_pulse_width rise @ (5e-11)` | 0 | 1.013180e-10 | 1.199504e-10 | - | -1.863243e-11 | 1.099752e-11 | FAIL | 2; best new 1 = 8.638476e-11; worst new 0 = 1.199504e-10 |
| `CLK min_pulse_width fall @ (5e-11)` | 0 | 2.119950e-10 | 2.075450e-10 | - | 4.449969e-12 | 1.587230e-11 | OK | 2; best new 1 = 1.891889e-10; worst new 0 = 2.075450e-10 |
| `CLK internal_power rise when !((D)^(IQ1)) @ (4e-10)` | 2 | 6.180160e-15 | 6.168930e-15 | - | 1.123000e-17 | 4.467572e-16 | OK |  |
| `CLK internal_power fall when !((D)^(IQ1)) @ (4e-10)` | 2 | 1.633600e-14 | 1.634544e-14 | - | -9.440000e-18 | 8.538176e-16 | OK |  |
| `CLK internal_power fall when !(!((D)^(IQ1))) @ (4e-10)` | 2 | 3.977690e-14 | 3.977682e-14 | - | 8.000000e-20 | 1.791073e-15 | OK |  |
| `D capacitance` | - | 2.336290e-15 | 2.336517e-15 | - | -2.266667e-19 | 9.009550e-17 | OK | 24; best 20 ps rise CLK=0 D=0 IQ1=1 = 2.280550e-15; worst 400 ps rise CLK=0 D=0 IQ1=1 = 2.336517e-15 |
| `D capacitance rise` | - | 2.334200e-15 | 2.336517e-15 | - | -2.316667e-18 | 9.009550e-17 | OK | 12; best 20 ps rise CLK=0 D=0 IQ1=1 = 2.280550e-15; worst 400 ps rise CLK=0 D=0 IQ1=1 = 2.336517e-15 |
| `D capacitance fall` | - | 2.336290e-15 | 2.336325e-15 | - | -3.500000e-20 | 9.008975e-17 | OK | 12; best 20 ps fall CLK=1 D=1 IQ1=0 = 2.289575e-15; worst 400 ps fall CLK=0 D=1 IQ1=1 = 2.336325e-15 |
| `D max_transition` | - | 4.000000e-10 | 4.000000e-10 | - | 5.169879e-26 | 2.200000e-11 | OK |  |
| `D<-CLK setup_rising constraint rise @ (3e-10, 3e-10)` | 1,1 | 2.500000e-10 | 2.494141e-10 | inf | 5.859375e-13 | 1.747070e-11 | OK |  |
| `D<-CLK setup_rising constraint fall @ (3e-10, 3e-10)` | 1,1 | 2.671880e-10 | 2.635918e-10 | inf | 3.596194e-12 | 1.817959e-11 | OK |  |
| `D<-CLK hold_rising constraint rise @ (3e-10, 3e-10)` | 1,1 | -2.375000e-10 | -2.380762e-10 | inf | 5.761719e-13 | 1.690381e-11 | OK |  |
| `D<-CLK hold_rising constraint fall @ (3e-10, 3e-10)` | 1,1 | -2.562500e-10 | -2.562500e-10 | inf | 0.000000e+00 | 1.781250e-11 | OK |  |
| `D internal_power rise when !CLK @ (4e-10)` | 2 | 2.598250e-14 | 2.598276e-14 | - | -2.600000e-19 | 1.239310e-15 | OK |  |
| `D internal_power fall when !CLK @ (4e-10)` | 2 | 3.574060e-14 | 3.573894e-14 | - | 1.660000e-18 | 1.629558e-15 | OK |  |
| `D internal_power rise when CLK @ (4e-10)` | 2 | 5.418440e-15 | 5.364954e-15 | - | 5.348600e-17 | 4.145982e-16 | OK |  |
| `D internal_power fall when CLK @ (4e-10)` | 2 | 8.562030e-15 | 8.565084e-15 | - | -3.054000e-18 | 5.426034e-16 | OK |  |
| `Q max_capacitance` | - | 1.000000e-13 | 1.000000e-13 | - | 0.000000e+00 | 5.100000e-15 | OK |  |
| `Q<-CLK rising_edge delay rise @ (4e-10, 1e-13)` | 2,3 | 4.763070e-10 | 4.756000e-10 | - | 7.070000e-13 | 1.626800e-11 | OK |  |
| `Q<-CLK rising_edge transition rise @ (4e-10, 1e-13)` | 2,3 | 2.973200e-10 | 2.972000e-10 | - | 1.200000e-13 | 9.916000e-12 | OK |  |
| `Q<-CLK rising_edge delay fall @ (4e-10, 1e-13)` | 2,3 | 4.490070e-10 | 4.486000e-10 | - | 4.070000e-13 | 1.545800e-11 | OK |  |
| `Q<-CLK rising_edge transition fall @ (4e-10, 1e-13)` | 2,3 | 1.923800e-10 | 1.921000e-10 | - | 2.800000e-13 | 6.763000e-12 | OK |  |
| `Q<-CLK internal_power rise @ (4e-10, 1e-13)` | 2,3 | 1.867200e-14 | 1.860960e-14 | - | 6.240000e-17 | 9.443840e-16 | OK |  |
| `Q<-CLK internal_power fall @ (4e-10, 1e-13)` | 2,3 | 1.920830e-14 | 1.910988e-14 | - | 9.842000e-17 | 9.643952e-16 | OK |  |
