# Independent bench, fixed list: irqsync_dff_x2 at typ

Liberty: `cells/irqsync_dff_x2/irqsync_dff_x2__typ_1p20V_25C.lib`
sha256: `e0f8f028ee825d253ec44da14975237e6f6542dd6fd6a34d127772ffc50ab4ed`
Run: `python -m irqsync.verify.xbench --cells irqsync_dff_x1 irqsync_dff_x2 --corners typ --report reports/xbench --jobs 2 --run-dir /tmp/xb_typ` at commit 688d8f5a005f4fff5dcbf6f7fcd250088b4426cb, 2026-12-17
Points: 38, 37 OK, 1 FAIL

Values in SI units (s, F, J, W); slope: d(clock-to-Q excess)/d(time) at a search's answer; conditions: how many, the best and the worst (worst-over-conditions entries).

| entry | at | Liberty | simulated | slope | error | limit | verdict | conditions |
|---|---|---|---|---|---|---|---|---|
| `(cell) leakage_power when !CLK&!D&!Q` | - | 4.936170e-10 | 4.935828e-10 | - | 3.420000e-14 | 1.087166e-11 | OK |  |
| `(cell) leakage_power when !CLK&!D&Q` | - | 4.790150e-10 | 4.790238e-10 | - | -8.800000e-15 | 1.058048e-11 | OK |  |
| `(cell) leakage_power when !CLK&D&!Q` | - | 5.421240e-10 | 5.421328e-10 | - | -8.760000e-15 | 1.184266e-11 | OK |  |
| `(cell) leakage_power when !CLK&D&Q` | - | 4.270080e-10 | 4.269907e-10 | - | 1.728000e-14 | 9.539814e-12 | OK |  |
| `(cell) leakage_power when CLK&!D&!Q` | - | 4.274340e-10 | 4.274086e-10 | - | 2.544000e-14 | 9.548171e-12 | OK |  |
| `(cell) leakage_power when CLK&!D&Q` | - | 3.674760e-10 | 3.674970e-10 | - | -2.100000e-14 | 8.349940e-12 | OK |  |
| `(cell) leakage_power when CLK&D&!Q` | - | 4.434210e-10 | 4.434000e-10 | - | 2.100000e-14 | 9.868000e-12 | OK |  |
| `(cell) leakage_power when CLK&D&Q` | - | 3.486410e-10 | 3.485851e-10 | - | 5.588000e-14 | 7.971702e-12 | OK |  |
| `(cell) cell_leakage_power` | - | 4.410920e-10 | 4.410776e-10 | - | 1.440500e-14 | 9.821552e-12 | OK |  |
| `CLK capacitance` | - | 4.284030e-15 | 4.291175e-15 | - | -7.145000e-18 | 1.487353e-16 | OK | 24; best 20 ps rise CLK=0 D=0 IQ1=1 = 4.168992e-15; worst 20 ps fall CLK=1 D=0 IQ1=1 = 4.291175e-15 |
| `CLK capacitance rise` | - | 4.271280e-15 | 4.275367e-15 | - | -4.086667e-18 | 1.482610e-16 | OK | 12; best 20 ps rise CLK=0 D=0 IQ1=1 = 4.168992e-15; worst 400 ps rise CLK=0 D=0 IQ1=0 = 4.275367e-15 |
| `CLK capacitance fall` | - | 4.284030e-15 | 4.291175e-15 | - | -7.145000e-18 | 1.487353e-16 | OK | 12; best 100 ps fall CLK=1 D=0 IQ1=0 = 4.252933e-15; worst 20 ps fall CLK=1 D=0 IQ1=1 = 4.291175e-15 |
| `CLK max_transition` | - | 4.000000e-10 | 4.000000e-10 | - | 5.169879e-26 | 2.200000e-11 | OK |  |
| `CLK minimum_period` | - | 4.466150e-10 | 4.399591e-10 | - | 6.655887e-12 | 1.819877e-11 | OK |  |
| `CLK min_pulse_width rise @ (5e-11)` | 0 | 1.013180e-10 | 1.199504e-10 | - | -1.863243e-11 | 1.099752e-11 | FAIL | 2; best new 1 = 8.638476e-11; worst new 0 = 1.199504e-10 |
| `CLK min_pulse_width fall @ (5e-11)` | 0 | 2.106120e-10 | 2.078362e-10 | - | 2.775828e-12 | 1.590201e-11 | OK | 2; best new 1 = 1.889605e-10; worst new 0 = 2.078362e-10 |
| `CLK internal_power rise when !((D)^(IQ1)) @ (4e-10)` | 2 | 6.178510e-15 | 6.168972e-15 | - | 9.538000e-18 | 4.467589e-16 | OK |  |
| `CLK internal_power fall when !((D)^(IQ1)) @ (4e-10)` | 2 | 1.623350e-14 | 1.634460e-14 | - | -1.111000e-16 | 8.537840e-16 | OK |  |
| `CLK internal_power fall when !(!((D)^(IQ1))) @ (4e-10)` | 2 | 3.967580e-14 | 3.977586e-14 | - | -1.000600e-16 | 1.791034e-15 | OK |  |
| `D capacitance` | - | 2.336280e-15 | 2.336517e-15 | - | -2.366667e-19 | 9.009550e-17 | OK | 24; best 20 ps rise CLK=0 D=0 IQ1=1 = 2.280558e-15; worst 400 ps rise CLK=0 D=0 IQ1=1 = 2.336517e-15 |
| `D capacitance rise` | - | 2.334220e-15 | 2.336517e-15 | - | -2.296667e-18 | 9.009550e-17 | OK | 12; best 20 ps rise CLK=0 D=0 IQ1=1 = 2.280558e-15; worst 400 ps rise CLK=0 D=0 IQ1=1 = 2.336517e-15 |
| `D capacitance fall` | - | 2.336280e-15 | 2.336308e-15 | - | -2.833333e-20 | 9.008925e-17 | OK | 12; best 20 ps fall CLK=1 D=1 IQ1=0 = 2.289542e-15; worst 400 ps fall CLK=0 D=1 IQ1=1 = 2.336308e-15 |
| `D max_transition` | - | 4.000000e-10 | 4.000000e-10 | - | 5.169879e-26 | 2.200000e-11 | OK |  |
| `D<-CLK setup_rising constraint rise @ (3e-10, 3e-10)` | 1,1 | 2.500000e-10 | 2.488281e-10 | inf | 1.171875e-12 | 1.744141e-11 | OK |  |
| `D<-CLK setup_rising constraint fall @ (3e-10, 3e-10)` | 1,1 | 2.656250e-10 | 2.632324e-10 | inf | 2.392578e-12 | 1.816162e-11 | OK |  |
| `D<-CLK hold_rising constraint rise @ (3e-10, 3e-10)` | 1,1 | -2.375000e-10 | -2.375000e-10 | inf | 0.000000e+00 | 1.687500e-11 | OK |  |
| `D<-CLK hold_rising constraint fall @ (3e-10, 3e-10)` | 1,1 | -2.546880e-10 | -2.558672e-10 | inf | 1.179200e-12 | 1.779336e-11 | OK |  |
| `D internal_power rise when !CLK @ (4e-10)` | 2 | 2.596760e-14 | 2.597220e-14 | - | -4.600000e-18 | 1.238888e-15 | OK |  |
| `D internal_power fall when !CLK @ (4e-10)` | 2 | 3.573090e-14 | 3.573138e-14 | - | -4.800000e-19 | 1.629255e-15 | OK |  |
| `D internal_power rise when CLK @ (4e-10)` | 2 | 5.405150e-15 | 5.354862e-15 | - | 5.028800e-17 | 4.141945e-16 | OK |  |
| `D internal_power fall when CLK @ (4e-10)` | 2 | 8.555660e-15 | 8.560914e-15 | - | -5.254000e-18 | 5.424366e-16 | OK |  |
| `Q max_capacitance` | - | 1.000000e-13 | 1.000000e-13 | - | 0.000000e+00 | 5.100000e-15 | OK |  |
| `Q<-CLK rising_edge delay rise @ (4e-10, 1e-13)` | 2,3 | 4.762970e-10 | 4.756000e-10 | - | 6.970000e-13 | 1.626800e-11 | OK |  |
| `Q<-CLK rising_edge transition rise @ (4e-10, 1e-13)` | 2,3 | 2.973100e-10 | 2.972000e-10 | - | 1.100000e-13 | 9.916000e-12 | OK |  |
| `Q<-CLK rising_edge delay fall @ (4e-10, 1e-13)` | 2,3 | 4.489970e-10 | 4.486000e-10 | - | 3.970000e-13 | 1.545800e-11 | OK |  |
| `Q<-CLK rising_edge transition fall @ (4e-10, 1e-13)` | 2,3 | 1.924000e-10 | 1.921000e-10 | - | 3.000000e-13 | 6.763000e-12 | OK |  |
| `Q<-CLK internal_power rise @ (4e-10, 1e-13)` | 2,3 | 1.867200e-14 | 1.860960e-14 | - | 6.240000e-17 | 9.443840e-16 | OK |  |
| `Q<-CLK internal_power fall @ (4e-10, 1e-13)` | 2,3 | 1.924300e-14 | 1.910988e-14 | - | 1.331200e-16 | 9.643952e-16 | OK |  |
