# Independent bench, fixed list: irqsync_dff_x1 at typ

Liberty: `cells/irqsync_dff_x1/irqsync_dff_x1__typ_1p20V_25C.lib`
sha256: `43a9cb05e27611a0e6164fadfb37c87e3ade80493b501a02c4bad8e824a14cb6`
Run: `python -m irqsync.verify.xbench --cells irqsync_dff_x1 irqsync_dff_x2 --corners typ --report reports/xbench --jobs 2 --run-dir /tmp/xb_typ` at commit a2087c4c7c134a29bc2c74b5b62365e2906e94e6, 2026-12-18
Points: 38, 38 OK, 0 FAIL

Values in SI units (s, F, J, W); slope: d(clock-to-Q excess)/d(time) at a search's answer; conditions: how many, the best and the worst (worst-over-conditions entries).

| entry | at | Liberty | simulated | slope | error | limit | verdict | conditions |
|---|---|---|---|---|---|---|---|---|
| `(cell) leakage_power when !CLK&!D&!Q` | - | 4.279970e-10 | 4.280053e-10 | - | -8.320000e-15 | 9.560106e-12 | OK |  |
| `(cell) leakage_power when !CLK&!D&Q` | - | 4.456270e-10 | 4.456318e-10 | - | -4.760000e-15 | 9.912635e-12 | OK |  |
| `(cell) leakage_power when !CLK&D&!Q` | - | 4.765040e-10 | 4.765127e-10 | - | -8.680000e-15 | 1.053025e-11 | OK |  |
| `(cell) leakage_power when !CLK&D&Q` | - | 3.936240e-10 | 3.936400e-10 | - | -1.596000e-14 | 8.872799e-12 | OK |  |
| `(cell) leakage_power when CLK&!D&!Q` | - | 3.618100e-10 | 3.618184e-10 | - | -8.360000e-15 | 8.236367e-12 | OK |  |
| `(cell) leakage_power when CLK&!D&Q` | - | 3.340960e-10 | 3.341095e-10 | - | -1.352000e-14 | 7.682190e-12 | OK |  |
| `(cell) leakage_power when CLK&D&!Q` | - | 3.777930e-10 | 3.778098e-10 | - | -1.680000e-14 | 8.556196e-12 | OK |  |
| `(cell) leakage_power when CLK&D&Q` | - | 3.152440e-10 | 3.152464e-10 | - | -2.360000e-15 | 7.304927e-12 | OK |  |
| `(cell) cell_leakage_power` | - | 3.915870e-10 | 3.915967e-10 | - | -9.720000e-15 | 8.831934e-12 | OK |  |
| `CLK capacitance` | - | 4.316720e-15 | 4.316575e-15 | - | 1.450000e-19 | 1.494972e-16 | OK | 24; best 20 ps rise CLK=0 D=0 IQ1=1 = 4.189850e-15; worst 20 ps fall CLK=1 D=1 IQ1=1 = 4.316575e-15 |
| `CLK capacitance rise` | - | 4.292260e-15 | 4.296367e-15 | - | -4.106667e-18 | 1.488910e-16 | OK | 12; best 20 ps rise CLK=0 D=0 IQ1=1 = 4.189850e-15; worst 400 ps rise CLK=0 D=0 IQ1=0 = 4.296367e-15 |
| `CLK capacitance fall` | - | 4.316720e-15 | 4.316575e-15 | - | 1.450000e-19 | 1.494972e-16 | OK | 12; best 100 ps fall CLK=1 D=0 IQ1=0 = 4.273767e-15; worst 20 ps fall CLK=1 D=1 IQ1=1 = 4.316575e-15 |
| `CLK max_transition` | - | 4.000000e-10 | 4.000000e-10 | - | 5.169879e-26 | 2.200000e-11 | OK |  |
| `CLK minimum_period` | - | 4.479170e-10 | 4.501387e-10 | - | -2.221680e-12 | 1.850416e-11 | OK |  |
| `CLK min_pulse_width rise @ (5e-11)` | 0 | 1.013180e-10 | 1.016419e-10 | - | -3.238802e-13 | 1.008209e-11 | OK | 2; best new 1 = 9.614932e-11; worst new 0 = 1.016419e-10 |
| `CLK min_pulse_width fall @ (5e-11)` | 0 | 2.119950e-10 | 2.125512e-10 | - | -5.562461e-13 | 1.639679e-11 | OK | 2; best new 1 = 1.875202e-10; worst new 0 = 2.125512e-10 |
| `CLK internal_power rise when !((D)^(IQ1)) @ (4e-10)` | 2 | 6.273430e-15 | 6.262308e-15 | - | 1.112200e-17 | 4.504923e-16 | OK |  |
| `CLK internal_power fall when !((D)^(IQ1)) @ (4e-10)` | 2 | 1.624670e-14 | 1.625604e-14 | - | -9.340000e-18 | 8.502416e-16 | OK |  |
| `CLK internal_power fall when !(!((D)^(IQ1))) @ (4e-10)` | 2 | 3.969200e-14 | 3.969084e-14 | - | 1.160000e-18 | 1.787634e-15 | OK |  |
| `D capacitance` | - | 2.337060e-15 | 2.337267e-15 | - | -2.066667e-19 | 9.011800e-17 | OK | 24; best 20 ps rise CLK=0 D=0 IQ1=1 = 2.281300e-15; worst 400 ps rise CLK=0 D=0 IQ1=1 = 2.337267e-15 |
| `D capacitance rise` | - | 2.334960e-15 | 2.337267e-15 | - | -2.306667e-18 | 9.011800e-17 | OK | 12; best 20 ps rise CLK=0 D=0 IQ1=1 = 2.281300e-15; worst 400 ps rise CLK=0 D=0 IQ1=1 = 2.337267e-15 |
| `D capacitance fall` | - | 2.337060e-15 | 2.337092e-15 | - | -3.166667e-20 | 9.011275e-17 | OK | 12; best 20 ps fall CLK=1 D=1 IQ1=0 = 2.290325e-15; worst 400 ps fall CLK=0 D=1 IQ1=1 = 2.337092e-15 |
| `D max_transition` | - | 4.000000e-10 | 4.000000e-10 | - | 5.169879e-26 | 2.200000e-11 | OK |  |
| `D<-CLK setup_rising constraint rise @ (3e-10, 3e-10)` | 1,1 | 2.500000e-10 | 2.494141e-10 | inf | 5.859375e-13 | 1.747070e-11 | OK |  |
| `D<-CLK setup_rising constraint fall @ (3e-10, 3e-10)` | 1,1 | 2.671880e-10 | 2.641912e-10 | inf | 2.996828e-12 | 1.820956e-11 | OK |  |
| `D<-CLK hold_rising constraint rise @ (3e-10, 3e-10)` | 1,1 | -2.375000e-10 | -2.375000e-10 | inf | 0.000000e+00 | 1.687500e-11 | OK |  |
| `D<-CLK hold_rising constraint fall @ (3e-10, 3e-10)` | 1,1 | -2.562500e-10 | -2.562500e-10 | inf | 0.000000e+00 | 1.781250e-11 | OK |  |
| `D internal_power rise when !CLK @ (4e-10)` | 2 | 2.596500e-14 | 2.596536e-14 | - | -3.600000e-19 | 1.238614e-15 | OK |  |
| `D internal_power fall when !CLK @ (4e-10)` | 2 | 3.574570e-14 | 3.574398e-14 | - | 1.720000e-18 | 1.629759e-15 | OK |  |
| `D internal_power rise when CLK @ (4e-10)` | 2 | 5.403560e-15 | 5.350230e-15 | - | 5.333000e-17 | 4.140092e-16 | OK |  |
| `D internal_power fall when CLK @ (4e-10)` | 2 | 8.570360e-15 | 8.573448e-15 | - | -3.088000e-18 | 5.429379e-16 | OK |  |
| `Q max_capacitance` | - | 6.854070e-14 | 6.884753e-14 | - | -3.068308e-16 | 3.542377e-15 | OK |  |
| `Q<-CLK rising_edge delay rise @ (4e-10, 1e-13)` | 2,3 | 6.462970e-10 | 6.454600e-10 | - | 8.370000e-13 | 2.136380e-11 | OK |  |
| `Q<-CLK rising_edge transition rise @ (4e-10, 1e-13)` | 2,3 | 5.741900e-10 | 5.742000e-10 | - | -1.000000e-14 | 1.822600e-11 | OK |  |
| `Q<-CLK rising_edge delay fall @ (4e-10, 1e-13)` | 2,3 | 5.223470e-10 | 5.219333e-10 | - | 4.136667e-13 | 1.765800e-11 | OK |  |
| `Q<-CLK rising_edge transition fall @ (4e-10, 1e-13)` | 2,3 | 3.286600e-10 | 3.286000e-10 | - | 6.000000e-14 | 1.085800e-11 | OK |  |
| `Q<-CLK internal_power rise @ (4e-10, 1e-13)` | 2,3 | 1.538280e-14 | 1.529280e-14 | - | 9.000000e-17 | 8.117120e-16 | OK |  |
| `Q<-CLK internal_power fall @ (4e-10, 1e-13)` | 2,3 | 1.537330e-14 | 1.529052e-14 | - | 8.278000e-17 | 8.116208e-16 | OK |  |
