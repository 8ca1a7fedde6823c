# Independent bench, fixed list: irqsync_sync2r_x1 at fast

Liberty: `cells/irqsync_sync2r_x1/irqsync_sync2r_x1__fast_1p32V_m40C.lib`
sha256: `b6eef9c7356f193368020efb187c2c9c30a372e28e62308fc7a059626bf580d6`
Run: `python -m irqsync.verify.xbench --cells irqsync_sync2r_x1 --corners typ slow fast --jobs 6 --report reports/xbench` at commit bfc5a4c887a653a3ec5b9b2ded283d2bb7299856 (with uncommitted changes), 2026-12-18
Points: 60, 60 OK, 0 FAIL

Values in SI units (s, F, J, W); slope: d(clock-to-Q excess)/d(time) at a search's answer; conditions: how many, the best and the worst (worst-over-conditions entries).

| entry | at | Liberty | simulated | slope | error | limit | verdict | conditions |
|---|---|---|---|---|---|---|---|---|
| `(cell) leakage_power when !CLK&!D&!Q&!RESET_B` | - | 1.737570e-09 | 1.737573e-09 | - | -2.760000e-15 | 3.575146e-11 | OK |  |
| `(cell) leakage_power when !CLK&!D&!Q&RESET_B` | - | 1.912960e-09 | 1.912979e-09 | - | -1.898000e-14 | 3.925958e-11 | OK |  |
| `(cell) leakage_power when !CLK&!D&Q&RESET_B` | - | 1.834320e-09 | 1.834331e-09 | - | -1.074000e-14 | 3.768661e-11 | OK |  |
| `(cell) leakage_power when !CLK&D&!Q&!RESET_B` | - | 1.680840e-09 | 1.680854e-09 | - | -1.368000e-14 | 3.461707e-11 | OK |  |
| `(cell) leakage_power when !CLK&D&!Q&RESET_B` | - | 1.857810e-09 | 1.857841e-09 | - | -3.126000e-14 | 3.815683e-11 | OK |  |
| `(cell) leakage_power when !CLK&D&Q&RESET_B` | - | 1.779170e-09 | 1.779187e-09 | - | -1.708000e-14 | 3.658374e-11 | OK |  |
| `(cell) leakage_power when CLK&!D&!Q&!RESET_B` | - | 1.622740e-09 | 1.622747e-09 | - | -7.280000e-15 | 3.345495e-11 | OK |  |
| `(cell) leakage_power when CLK&!D&!Q&RESET_B` | - | 1.392410e-09 | 1.392422e-09 | - | -1.246000e-14 | 2.884845e-11 | OK |  |
| `(cell) leakage_power when CLK&!D&Q&RESET_B` | - | 1.324440e-09 | 1.324467e-09 | - | -2.721000e-14 | 2.748934e-11 | OK |  |
| `(cell) leakage_power when CLK&D&!Q&!RESET_B` | - | 1.566010e-09 | 1.566014e-09 | - | -3.680000e-15 | 3.232027e-11 | OK |  |
| `(cell) leakage_power when CLK&D&!Q&RESET_B` | - | 1.331870e-09 | 1.331887e-09 | - | -1.732600e-14 | 2.763775e-11 | OK |  |
| `(cell) leakage_power when CLK&D&Q&RESET_B` | - | 1.263910e-09 | 1.263903e-09 | - | 6.898000e-15 | 2.627806e-11 | OK |  |
| `(cell) cell_leakage_power` | - | 1.608670e-09 | 1.608684e-09 | - | -1.379650e-14 | 3.317368e-11 | OK |  |
| `CLK capacitance` | - | 9.239240e-15 | 9.317348e-15 | - | -7.810848e-17 | 2.995205e-16 | OK | 60; best 20 ps rise CLK=0 D=1 RESET_B=0 IQ1=0 IQ2=0 = 7.260864e-15; worst 20 ps fall CLK=1 D=0 RESET_B=1 IQ1=1 IQ2=0 = 9.317348e-15 |
| `CLK capacitance rise` | - | 9.209770e-15 | 9.227348e-15 | - | -1.757848e-17 | 2.968205e-16 | OK | 30; best 20 ps rise CLK=0 D=1 RESET_B=0 IQ1=0 IQ2=0 = 7.260864e-15; worst 100 ps rise CLK=0 D=0 RESET_B=1 IQ1=0 IQ2=0 = 9.227348e-15 |
| `CLK capacitance fall` | - | 9.239240e-15 | 9.317348e-15 | - | -7.810848e-17 | 2.995205e-16 | OK | 30; best 100 ps fall CLK=1 D=1 RESET_B=0 IQ1=0 IQ2=0 = 7.296311e-15; worst 20 ps fall CLK=1 D=0 RESET_B=1 IQ1=1 IQ2=0 = 9.317348e-15 |
| `CLK max_transition` | - | 4.000000e-10 | 4.000000e-10 | - | 5.169879e-26 | 2.200000e-11 | OK |  |
| `CLK minimum_period` | - | 5.104170e-10 | 5.112064e-10 | - | -7.893883e-13 | 2.033619e-11 | OK |  |
| `CLK min_pulse_width rise @ (5e-11)` | 0 | 8.333330e-11 | 8.333333e-11 | - | -3.333333e-17 | 9.166667e-12 | OK | 2; best new 1 = 8.333333e-11; worst new 1 = 8.333333e-11 |
| `CLK min_pulse_width fall @ (5e-11)` | 0 | 2.521160e-10 | 2.509408e-10 | - | 1.175181e-12 | 1.754704e-11 | OK | 2; best new 1 = 2.497656e-10; worst new 0 = 2.509408e-10 |
| `CLK internal_power rise when !RESET_B\|(!((IQ1)^(IQ2))) @ (4e-10)` | 2 | 1.925710e-14 | 1.925933e-14 | - | -2.230200e-18 | 9.703732e-16 | OK |  |
| `CLK internal_power fall when !RESET_B\|(!((IQ1)^(IQ2))) @ (4e-10)` | 2 | 4.585610e-14 | 4.582080e-14 | - | 3.529860e-17 | 2.032832e-15 | OK |  |
| `CLK internal_power fall when !(!RESET_B\|(!((IQ1)^(IQ2)))) @ (4e-10)` | 2 | 1.072310e-13 | 1.072497e-13 | - | -1.867000e-17 | 4.489987e-15 | OK |  |
| `D capacitance` | - | 2.438780e-15 | 2.438826e-15 | - | -4.575758e-20 | 9.316477e-17 | OK | 60; best 20 ps fall CLK=1 D=1 RESET_B=0 IQ1=0 IQ2=0 = 2.359818e-15; worst 100 ps fall CLK=1 D=1 RESET_B=1 IQ1=1 IQ2=0 = 2.438826e-15 |
| `D capacitance rise` | - | 2.433700e-15 | 2.434523e-15 | - | -8.227273e-19 | 9.303568e-17 | OK | 30; best 20 ps rise CLK=0 D=0 RESET_B=1 IQ1=1 IQ2=1 = 2.371917e-15; worst 100 ps rise CLK=0 D=0 RESET_B=0 IQ1=0 IQ2=0 = 2.434523e-15 |
| `D capacitance fall` | - | 2.438780e-15 | 2.438826e-15 | - | -4.575758e-20 | 9.316477e-17 | OK | 30; best 20 ps fall CLK=1 D=1 RESET_B=0 IQ1=0 IQ2=0 = 2.359818e-15; worst 100 ps fall CLK=1 D=1 RESET_B=1 IQ1=1 IQ2=0 = 2.438826e-15 |
| `D max_transition` | - | 4.000000e-10 | 4.000000e-10 | - | 5.169879e-26 | 2.200000e-11 | OK |  |
| `D<-CLK setup_rising constraint rise @ (3e-10, 3e-10)` | 1,1 | 2.234370e-10 | 2.217414e-10 | inf | 1.695555e-12 | 1.608707e-11 | OK |  |
| `D<-CLK setup_rising constraint fall @ (3e-10, 3e-10)` | 1,1 | 2.046870e-10 | 2.019343e-10 | inf | 2.752684e-12 | 1.509672e-11 | OK |  |
| `D<-CLK hold_rising constraint rise @ (3e-10, 3e-10)` | 1,1 | -2.187500e-10 | -2.193115e-10 | inf | 5.615234e-13 | 1.596558e-11 | OK |  |
| `D<-CLK hold_rising constraint fall @ (3e-10, 3e-10)` | 1,1 | -2.000000e-10 | -2.000000e-10 | inf | -2.584939e-26 | 1.500000e-11 | OK |  |
| `D internal_power rise when !CLK&RESET_B @ (4e-10)` | 2 | 3.927740e-14 | 3.928033e-14 | - | -2.929000e-18 | 1.771213e-15 | OK |  |
| `D internal_power fall when !CLK&RESET_B @ (4e-10)` | 2 | 4.710260e-14 | 4.710140e-14 | - | 1.205000e-18 | 2.084056e-15 | OK |  |
| `D internal_power rise when !CLK&!RESET_B @ (4e-10)` | 2 | 8.121220e-15 | 8.109420e-15 | - | 1.180000e-17 | 5.243768e-16 | OK |  |
| `D internal_power fall when !CLK&!RESET_B @ (4e-10)` | 2 | 1.119520e-14 | 1.119866e-14 | - | -3.455600e-18 | 6.479462e-16 | OK |  |
| `D internal_power rise when CLK&RESET_B @ (4e-10)` | 2 | 7.995750e-15 | 7.938701e-15 | - | 5.704890e-17 | 5.175480e-16 | OK |  |
| `D internal_power fall when CLK&RESET_B @ (4e-10)` | 2 | 1.118640e-14 | 1.118945e-14 | - | -3.048600e-18 | 6.475779e-16 | OK |  |
| `D internal_power rise when CLK&!RESET_B @ (4e-10)` | 2 | 8.126400e-15 | 8.165190e-15 | - | -3.879000e-17 | 5.266076e-16 | OK |  |
| `D internal_power fall when CLK&!RESET_B @ (4e-10)` | 2 | 1.119500e-14 | 1.122479e-14 | - | -2.979160e-17 | 6.489917e-16 | OK |  |
| `RESET_B capacitance` | - | 2.396300e-15 | 2.396917e-15 | - | -6.166667e-19 | 9.190750e-17 | OK | 60; best 20 ps rise CLK=0 D=1 RESET_B=0 IQ1=0 IQ2=0 = 2.338250e-15; worst 400 ps fall CLK=0 D=0 RESET_B=1 IQ1=1 IQ2=0 = 2.396917e-15 |
| `RESET_B capacitance rise` | - | 2.396300e-15 | 2.396152e-15 | - | 1.484848e-19 | 9.188455e-17 | OK | 12; best 20 ps rise CLK=0 D=1 RESET_B=0 IQ1=0 IQ2=0 = 2.338250e-15; worst 400 ps rise CLK=0 D=1 RESET_B=0 IQ1=0 IQ2=0 = 2.396152e-15 |
| `RESET_B capacitance fall` | - | 2.395770e-15 | 2.396917e-15 | - | -1.146667e-18 | 9.190750e-17 | OK | 48; best 20 ps fall CLK=1 D=0 RESET_B=1 IQ1=1 IQ2=1 = 2.338939e-15; worst 400 ps fall CLK=0 D=0 RESET_B=1 IQ1=1 IQ2=0 = 2.396917e-15 |
| `RESET_B max_transition` | - | 4.000000e-10 | 4.000000e-10 | - | 5.169879e-26 | 2.200000e-11 | OK |  |
| `RESET_B<-CLK recovery_rising constraint rise @ (3e-10, 3e-10)` | 1,1 | 3.914060e-10 | 3.900132e-10 | inf | 1.392822e-12 | 2.450066e-11 | OK |  |
| `RESET_B<-CLK removal_rising constraint rise @ (3e-10, 3e-10)` | 1,1 | -3.898440e-10 | -3.891488e-10 | - | -6.951906e-13 | 2.445744e-11 | OK |  |
| `RESET_B min_pulse_width fall @ (5e-11)` | 0 | 1.465820e-10 | 1.462875e-10 | - | 2.945057e-13 | 1.231437e-11 | OK | 2; best CLK=1 = 1.163093e-10; worst CLK=0 = 1.462875e-10 |
| `RESET_B internal_power rise when !CLK&!IQ1&!IQ2 @ (4e-10)` | 2 | 5.768380e-14 | 5.790404e-14 | - | -2.202440e-16 | 2.516162e-15 | OK |  |
| `RESET_B internal_power fall when !CLK&!IQ1&!IQ2 @ (4e-10)` | 2 | 4.696150e-14 | 4.697563e-14 | - | -1.413200e-17 | 2.079025e-15 | OK |  |
| `RESET_B internal_power rise when CLK&!IQ1&!IQ2 @ (4e-10)` | 2 | 6.427400e-16 | 8.670169e-16 | - | -2.242769e-16 | 2.346807e-16 | OK |  |
| `RESET_B internal_power fall when CLK&!IQ1&!IQ2 @ (4e-10)` | 2 | 1.251730e-14 | 1.253510e-14 | - | -1.779620e-17 | 7.014038e-16 | OK |  |
| `Q max_capacitance` | - | 1.000000e-13 | 1.000000e-13 | - | 0.000000e+00 | 5.100000e-15 | OK |  |
| `Q<-CLK rising_edge delay rise @ (4e-10, 1e-13)` | 2,3 | 4.163000e-10 | 4.155000e-10 | - | 8.000000e-13 | 1.446500e-11 | OK |  |
| `Q<-CLK rising_edge transition rise @ (4e-10, 1e-13)` | 2,3 | 3.688000e-10 | 3.688000e-10 | - | 1.085675e-24 | 1.206400e-11 | OK |  |
| `Q<-CLK rising_edge delay fall @ (4e-10, 1e-13)` | 2,3 | 3.413000e-10 | 3.408333e-10 | - | 4.666667e-13 | 1.222500e-11 | OK |  |
| `Q<-CLK rising_edge transition fall @ (4e-10, 1e-13)` | 2,3 | 2.253000e-10 | 2.252000e-10 | - | 1.000000e-13 | 7.756000e-12 | OK |  |
| `Q<-RESET_B clear delay fall @ (2e-11, 1e-15)` | 0,0 | 2.186100e-10 | 2.186000e-10 | - | 1.000000e-14 | 8.558000e-12 | OK | 2; best CLK=1 = 2.082400e-10; worst CLK=0 = 2.186000e-10 |
| `Q<-RESET_B clear transition fall @ (2e-11, 1e-15)` | 0,0 | 2.315000e-11 | 2.324000e-11 | - | -9.000000e-14 | 1.697200e-12 | OK | 2; best CLK=0 = 2.320000e-11; worst CLK=1 = 2.324000e-11 |
| `Q<-CLK internal_power rise @ (4e-10, 1e-13)` | 2,3 | 3.117050e-14 | 3.074940e-14 | - | 4.211000e-16 | 1.429976e-15 | OK |  |
| `Q<-CLK internal_power fall @ (4e-10, 1e-13)` | 2,3 | 3.166570e-14 | 3.138894e-14 | - | 2.767600e-16 | 1.455558e-15 | OK |  |
| `Q<-RESET_B internal_power fall @ (2e-11, 1e-15)` | 0,0 | 1.192090e-13 | 1.192274e-13 | - | -1.841600e-17 | 4.969097e-15 | OK | 2; best CLK=1 = 1.024711e-13; worst CLK=0 = 1.192274e-13 |
