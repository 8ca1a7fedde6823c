# Independent bench, fixed list: irqsync_sync2r_x1 at typ

Liberty: `cells/irqsync_sync2r_x1/irqsync_sync2r_x1__typ_1p20V_25C.lib`
sha256: `1565fd10cbcd6971becf55c23f1da25f9486a4ff21a8a26875afeaebeaf9872f`
Run: `python -m irqsync_xbench --cells irqsync_sync2r_x1 --corners typ slow fast --jobs 8 --report reports/xbench` at commit 003bb9d791c57ef5e0529c2b3edbcf0cce5164e3 (with uncommitted changes), 2026-12-20
Points: 60, 59 OK, 1 FAIL

Values in SI units (s, F, J, W); slope: d(clock-to-Q excess)/d(time) at a search's answer; conditions: how many, the best and the worst (worst-over-conditions entries).

| entry | at | Liberty | simulated | slope | error | limit | verdict | conditions |
|---|---|---|---|---|---|---|---|---|
| `(cell) leakage_power when !CLK&!D&!Q&!RESET_B` | - | 6.550830e-10 | 6.551005e-10 | - | -1.752000e-14 | 1.410201e-11 | OK |  |
| `(cell) leakage_power when !CLK&!D&!Q&RESET_B` | - | 7.904290e-10 | 7.904351e-10 | - | -6.080000e-15 | 1.680870e-11 | OK |  |
| `(cell) leakage_power when !CLK&!D&Q&RESET_B` | - | 7.578030e-10 | 7.578082e-10 | - | -5.160000e-15 | 1.615616e-11 | OK |  |
| `(cell) leakage_power when !CLK&D&!Q&!RESET_B` | - | 6.544060e-10 | 6.544141e-10 | - | -8.120000e-15 | 1.408828e-11 | OK |  |
| `(cell) leakage_power when !CLK&D&!Q&RESET_B` | - | 7.834310e-10 | 7.834367e-10 | - | -5.740000e-15 | 1.666873e-11 | OK |  |
| `(cell) leakage_power when !CLK&D&Q&RESET_B` | - | 7.508040e-10 | 7.508048e-10 | - | -8.400000e-16 | 1.601610e-11 | OK |  |
| `(cell) leakage_power when CLK&!D&!Q&!RESET_B` | - | 5.754930e-10 | 5.755033e-10 | - | -1.032000e-14 | 1.251007e-11 | OK |  |
| `(cell) leakage_power when CLK&!D&!Q&RESET_B` | - | 5.954880e-10 | 5.954876e-10 | - | 3.600000e-16 | 1.290975e-11 | OK |  |
| `(cell) leakage_power when CLK&!D&Q&RESET_B` | - | 5.672390e-10 | 5.672416e-10 | - | -2.620000e-15 | 1.234483e-11 | OK |  |
| `(cell) leakage_power when CLK&D&!Q&!RESET_B` | - | 5.748130e-10 | 5.748042e-10 | - | 8.800000e-15 | 1.249608e-11 | OK |  |
| `(cell) leakage_power when CLK&D&!Q&RESET_B` | - | 5.806700e-10 | 5.806696e-10 | - | 3.800000e-16 | 1.261339e-11 | OK |  |
| `(cell) leakage_power when CLK&D&Q&RESET_B` | - | 5.524240e-10 | 5.524278e-10 | - | -3.800000e-15 | 1.204856e-11 | OK |  |
| `(cell) cell_leakage_power` | - | 6.531740e-10 | 6.531778e-10 | - | -3.805000e-15 | 1.406356e-11 | OK |  |
| `CLK capacitance` | - | 7.416930e-15 | 7.429358e-15 | - | -1.242833e-17 | 2.428807e-16 | OK | 60; best 20 ps rise CLK=0 D=0 RESET_B=0 IQ1=0 IQ2=0 = 5.722717e-15; worst 400 ps fall CLK=1 D=1 RESET_B=1 IQ1=0 IQ2=1 = 7.429358e-15 |
| `CLK capacitance rise` | - | 7.380700e-15 | 7.386875e-15 | - | -6.175000e-18 | 2.416062e-16 | OK | 30; best 20 ps rise CLK=0 D=0 RESET_B=0 IQ1=0 IQ2=0 = 5.722717e-15; worst 400 ps rise CLK=0 D=0 RESET_B=1 IQ1=0 IQ2=0 = 7.386875e-15 |
| `CLK capacitance fall` | - | 7.416930e-15 | 7.429358e-15 | - | -1.242833e-17 | 2.428807e-16 | OK | 30; best 100 ps fall CLK=1 D=1 RESET_B=0 IQ1=0 IQ2=0 = 5.848508e-15; worst 400 ps fall CLK=1 D=1 RESET_B=1 IQ1=0 IQ2=1 = 7.429358e-15 |
| `CLK max_transition` | - | 4.000000e-10 | 4.000000e-10 | - | 5.169879e-26 | 2.200000e-11 | OK |  |
| `CLK minimum_period` | - | 7.682290e-10 | 7.712014e-10 | - | -2.972412e-12 | 2.813604e-11 | OK |  |
| `CLK min_pulse_width rise @ (5e-11)` | 0 | 9.163410e-11 | 9.334755e-11 | - | -1.713447e-12 | 9.667377e-12 | OK | 2; best new 1 = 8.333333e-11; worst new 0 = 9.334755e-11 |
| `CLK min_pulse_width fall @ (5e-11)` | 0 | 3.766280e-10 | 3.779977e-10 | - | -1.369731e-12 | 2.446807e-11 | OK | 2; best new 1 = 3.752583e-10; worst new 0 = 3.779977e-10 |
| `CLK internal_power rise when !RESET_B\|(!((IQ1)^(IQ2))) @ (4e-10)` | 2 | 9.564080e-15 | 9.566504e-15 | - | -2.424000e-18 | 5.826602e-16 | OK |  |
| `CLK internal_power fall when !RESET_B\|(!((IQ1)^(IQ2))) @ (4e-10)` | 2 | 3.249030e-14 | 3.247398e-14 | - | 1.631800e-17 | 1.498959e-15 | OK |  |
| `CLK internal_power fall when !(!RESET_B\|(!((IQ1)^(IQ2)))) @ (4e-10)` | 2 | 7.871830e-14 | 7.873578e-14 | - | -1.748000e-17 | 3.349431e-15 | OK |  |
| `D capacitance` | - | 2.321170e-15 | 2.321750e-15 | - | -5.800000e-19 | 8.965250e-17 | OK | 60; best 20 ps rise CLK=0 D=0 RESET_B=1 IQ1=1 IQ2=1 = 2.265267e-15; worst 400 ps rise CLK=0 D=0 RESET_B=0 IQ1=0 IQ2=0 = 2.321750e-15 |
| `D capacitance rise` | - | 2.319390e-15 | 2.321750e-15 | - | -2.360000e-18 | 8.965250e-17 | OK | 30; best 20 ps rise CLK=0 D=0 RESET_B=1 IQ1=1 IQ2=1 = 2.265267e-15; worst 400 ps rise CLK=0 D=0 RESET_B=0 IQ1=0 IQ2=0 = 2.321750e-15 |
| `D capacitance fall` | - | 2.321170e-15 | 2.321175e-15 | - | -5.000000e-21 | 8.963525e-17 | OK | 30; best 20 ps fall CLK=0 D=1 RESET_B=1 IQ1=0 IQ2=1 = 2.268583e-15; worst 400 ps fall CLK=0 D=1 RESET_B=0 IQ1=0 IQ2=0 = 2.321175e-15 |
| `D max_transition` | - | 4.000000e-10 | 4.000000e-10 | - | 5.169879e-26 | 2.200000e-11 | OK |  |
| `D<-CLK setup_rising constraint rise @ (3e-10, 3e-10)` | 1,1 | 2.921880e-10 | 2.884746e-10 | inf | 3.713381e-12 | 1.942373e-11 | OK |  |
| `D<-CLK setup_rising constraint fall @ (3e-10, 3e-10)` | 1,1 | 2.671880e-10 | 2.641912e-10 | inf | 2.996828e-12 | 1.820956e-11 | OK |  |
| `D<-CLK hold_rising constraint rise @ (3e-10, 3e-10)` | 1,1 | -2.828120e-10 | -2.852583e-10 | inf | 2.446288e-12 | 1.926291e-11 | OK |  |
| `D<-CLK hold_rising constraint fall @ (3e-10, 3e-10)` | 1,1 | -2.578130e-10 | -2.619573e-10 | inf | 4.144290e-12 | 1.809786e-11 | OK |  |
| `D internal_power rise when !CLK&RESET_B @ (4e-10)` | 2 | 3.184560e-14 | 3.184602e-14 | - | -4.200000e-19 | 1.473841e-15 | OK |  |
| `D internal_power fall when !CLK&RESET_B @ (4e-10)` | 2 | 3.746720e-14 | 3.746604e-14 | - | 1.160000e-18 | 1.698642e-15 | OK |  |
| `D internal_power rise when !CLK&!RESET_B @ (4e-10)` | 2 | 5.641400e-15 | 5.626152e-15 | - | 1.524800e-17 | 4.250461e-16 | OK |  |
| `D internal_power fall when !CLK&!RESET_B @ (4e-10)` | 2 | 7.896300e-15 | 7.899684e-15 | - | -3.384000e-18 | 5.159874e-16 | OK |  |
| `D internal_power rise when CLK&RESET_B @ (4e-10)` | 2 | 5.497430e-15 | 5.426004e-15 | - | 7.142600e-17 | 4.170402e-16 | OK |  |
| `D internal_power fall when CLK&RESET_B @ (4e-10)` | 2 | 7.893350e-15 | 7.896513e-15 | - | -3.163000e-18 | 5.158605e-16 | OK |  |
| `D internal_power rise when CLK&!RESET_B @ (4e-10)` | 2 | 5.639930e-15 | 5.667408e-15 | - | -2.747800e-17 | 4.266963e-16 | OK |  |
| `D internal_power fall when CLK&!RESET_B @ (4e-10)` | 2 | 7.896430e-15 | 7.923480e-15 | - | -2.705000e-17 | 5.169392e-16 | OK |  |
| `RESET_B capacitance` | - | 2.275100e-15 | 2.275100e-15 | - | 0.000000e+00 | 8.825300e-17 | OK | 60; best 20 ps rise CLK=0 D=1 RESET_B=0 IQ1=0 IQ2=0 = 2.214633e-15; worst 20 ps fall CLK=0 D=0 RESET_B=1 IQ1=0 IQ2=0 = 2.275100e-15 |
| `RESET_B capacitance rise` | - | 2.272320e-15 | 2.271758e-15 | - | 5.616667e-19 | 8.815275e-17 | OK | 12; best 20 ps rise CLK=0 D=1 RESET_B=0 IQ1=0 IQ2=0 = 2.214633e-15; worst 400 ps rise CLK=0 D=1 RESET_B=0 IQ1=0 IQ2=0 = 2.271758e-15 |
| `RESET_B capacitance fall` | - | 2.275100e-15 | 2.275100e-15 | - | 0.000000e+00 | 8.825300e-17 | OK | 48; best 20 ps fall CLK=1 D=0 RESET_B=1 IQ1=1 IQ2=1 = 2.227800e-15; worst 20 ps fall CLK=0 D=0 RESET_B=1 IQ1=0 IQ2=0 = 2.275100e-15 |
| `RESET_B max_transition` | - | 4.000000e-10 | 4.000000e-10 | - | 5.169879e-26 | 2.200000e-11 | OK |  |
| `RESET_B<-CLK recovery_rising constraint rise @ (3e-10, 3e-10)` | 1,1 | 4.983400e-10 | 4.967801e-10 | inf | 1.559906e-12 | 2.983900e-11 | OK |  |
| `RESET_B<-CLK removal_rising constraint rise @ (3e-10, 3e-10)` | 1,1 | -4.960940e-10 | -4.960940e-10 | - | 0.000000e+00 | 2.980470e-11 | OK |  |
| `RESET_B min_pulse_width fall @ (5e-11)` | 0 | 3.319660e-10 | 3.326160e-10 | - | -6.499734e-13 | 2.163080e-11 | OK | 2; best CLK=1 = 2.689186e-10; worst CLK=0 = 3.326160e-10 |
| `RESET_B internal_power rise when !CLK&!IQ1&!IQ2 @ (4e-10)` | 2 | 4.260410e-14 | 4.281708e-14 | - | -2.129800e-16 | 1.912683e-15 | OK |  |
| `RESET_B internal_power fall when !CLK&!IQ1&!IQ2 @ (4e-10)` | 2 | 3.417870e-14 | 3.419748e-14 | - | -1.878000e-17 | 1.567899e-15 | OK |  |
| `RESET_B internal_power rise when CLK&!IQ1&!IQ2 @ (4e-10)` | 2 | -6.282590e-17 | 1.504046e-16 | - | -2.132305e-16 | 2.060162e-16 | FAIL |  |
| `RESET_B internal_power fall when CLK&!IQ1&!IQ2 @ (4e-10)` | 2 | 8.712560e-15 | 8.729142e-15 | - | -1.658200e-17 | 5.491657e-16 | OK |  |
| `Q max_capacitance` | - | 6.870260e-14 | 6.900035e-14 | - | -2.977537e-16 | 3.550018e-15 | OK |  |
| `Q<-CLK rising_edge delay rise @ (4e-10, 1e-13)` | 2,3 | 6.513000e-10 | 6.504200e-10 | - | 8.800000e-13 | 2.151260e-11 | OK |  |
| `Q<-CLK rising_edge transition rise @ (4e-10, 1e-13)` | 2,3 | 5.732000e-10 | 5.732000e-10 | - | -2.067952e-24 | 1.819600e-11 | OK |  |
| `Q<-CLK rising_edge delay fall @ (4e-10, 1e-13)` | 2,3 | 5.253000e-10 | 5.249333e-10 | - | 3.666667e-13 | 1.774800e-11 | OK |  |
| `Q<-CLK rising_edge transition fall @ (4e-10, 1e-13)` | 2,3 | 3.280000e-10 | 3.279000e-10 | - | 1.000000e-13 | 1.083700e-11 | OK |  |
| `Q<-RESET_B clear delay fall @ (2e-11, 1e-15)` | 0,0 | 3.212500e-10 | 3.212000e-10 | - | 5.000000e-14 | 1.163600e-11 | OK | 2; best CLK=1 = 3.086200e-10; worst CLK=0 = 3.212000e-10 |
| `Q<-RESET_B clear transition fall @ (2e-11, 1e-15)` | 0,0 | 3.434000e-11 | 3.440000e-11 | - | -6.000000e-14 | 2.032000e-12 | OK | 2; best CLK=0 = 3.430000e-11; worst CLK=1 = 3.440000e-11 |
| `Q<-CLK internal_power rise @ (4e-10, 1e-13)` | 2,3 | 1.975200e-14 | 1.968120e-14 | - | 7.080000e-17 | 9.872480e-16 | OK |  |
| `Q<-CLK internal_power fall @ (4e-10, 1e-13)` | 2,3 | 2.014310e-14 | 2.008104e-14 | - | 6.206000e-17 | 1.003242e-15 | OK |  |
| `Q<-RESET_B internal_power fall @ (2e-11, 1e-15)` | 0,0 | 9.797960e-14 | 9.798960e-14 | - | -1.000000e-17 | 4.119584e-15 | OK | 2; best CLK=1 = 8.338668e-14; worst CLK=0 = 9.798960e-14 |
