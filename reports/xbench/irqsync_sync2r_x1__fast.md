# Independent bench, fixed list: irqsync_sync2r_x1 at fast

Liberty: `cells/irqsync_sync2r_x1/irqsync_sync2r_x1__fast_1p32V_m40C.lib`
sha256: `d50f5c6e6ec249a39581d88e001d242c751573cd0ce41cc5b6d9fa69356ee431`
Run: `python -m irqsync_xbench --cells irqsync_sync2r_x1 --corners typ slow fast --jobs 8 --report reports/xbench` at commit 003bb9d791c57ef5e0529c2b3edbcf0cce5164e3 (with uncommitted changes), 2026-12-20
Points: 60, 60 OK, 0 FAIL

Values in SI units (s, F, J, W); slope: d(clock-to-Q excess)/d(time) at a search's answer; conditions: how many, the best and the worst (worst-over-conditions entries).

| entry | at | Liberty | simulated | slope | error | limit | verdict | conditions |
|---|---|---|---|---|---|---|---|---|
| `(cell) leakage_power when !CLK&!D&!Q&!RESET_B` | - | 1.444770e-09 | 1.444785e-09 | - | -1.488000e-14 | 2.989570e-11 | OK |  |
| `(cell) leakage_power when !CLK&!D&!Q&RESET_B` | - | 1.638150e-09 | 1.638152e-09 | - | -1.680000e-15 | 3.376303e-11 | OK |  |
| `(cell) leakage_power when !CLK&!D&Q&RESET_B` | - | 1.559510e-09 | 1.559507e-09 | - | 3.260000e-15 | 3.219013e-11 | OK |  |
| `(cell) leakage_power when !CLK&D&!Q&!RESET_B` | - | 1.388040e-09 | 1.388031e-09 | - | 8.520000e-15 | 2.876063e-11 | OK |  |
| `(cell) leakage_power when !CLK&D&!Q&RESET_B` | - | 1.581240e-09 | 1.581245e-09 | - | -5.160000e-15 | 3.262490e-11 | OK |  |
| `(cell) leakage_power when !CLK&D&Q&RESET_B` | - | 1.502600e-09 | 1.502613e-09 | - | -1.342000e-14 | 3.105227e-11 | OK |  |
| `(cell) leakage_power when CLK&!D&!Q&!RESET_B` | - | 1.329940e-09 | 1.329955e-09 | - | -1.544000e-14 | 2.759911e-11 | OK |  |
| `(cell) leakage_power when CLK&!D&!Q&RESET_B` | - | 1.159840e-09 | 1.159847e-09 | - | -6.578000e-15 | 2.419693e-11 | OK |  |
| `(cell) leakage_power when CLK&!D&Q&RESET_B` | - | 1.091880e-09 | 1.091883e-09 | - | -2.616000e-15 | 2.283765e-11 | OK |  |
| `(cell) leakage_power when CLK&D&!Q&!RESET_B` | - | 1.273210e-09 | 1.273224e-09 | - | -1.382000e-14 | 2.646448e-11 | OK |  |
| `(cell) leakage_power when CLK&D&!Q&RESET_B` | - | 1.099310e-09 | 1.099309e-09 | - | 8.000000e-16 | 2.298618e-11 | OK |  |
| `(cell) leakage_power when CLK&D&Q&RESET_B` | - | 1.031350e-09 | 1.031335e-09 | - | 1.466200e-14 | 2.162671e-11 | OK |  |
| `(cell) cell_leakage_power` | - | 1.341650e-09 | 1.341657e-09 | - | -7.196000e-15 | 2.783314e-11 | OK |  |
| `CLK capacitance` | - | 7.855000e-15 | 7.860985e-15 | - | -5.984848e-18 | 2.558295e-16 | OK | 60; best 20 ps rise CLK=0 D=0 RESET_B=0 IQ1=0 IQ2=0 = 6.110568e-15; worst 20 ps fall CLK=1 D=1 RESET_B=1 IQ1=0 IQ2=1 = 7.860985e-15 |
| `CLK capacitance rise` | - | 7.776590e-15 | 7.786061e-15 | - | -9.470606e-18 | 2.535818e-16 | OK | 30; best 20 ps rise CLK=0 D=0 RESET_B=0 IQ1=0 IQ2=0 = 6.110568e-15; worst 100 ps rise CLK=0 D=0 RESET_B=1 IQ1=1 IQ2=0 = 7.786061e-15 |
| `CLK capacitance fall` | - | 7.855000e-15 | 7.860985e-15 | - | -5.984848e-18 | 2.558295e-16 | OK | 30; best 100 ps fall CLK=1 D=1 RESET_B=0 IQ1=0 IQ2=0 = 6.203909e-15; worst 20 ps fall CLK=1 D=1 RESET_B=1 IQ1=0 IQ2=1 = 7.860985e-15 |
| `CLK max_transition` | - | 4.000000e-10 | 4.000000e-10 | - | 5.169879e-26 | 2.200000e-11 | OK |  |
| `CLK minimum_period` | - | 5.156250e-10 | 5.164185e-10 | - | -7.934570e-13 | 2.049255e-11 | OK |  |
| `CLK min_pulse_width rise @ (5e-11)` | 0 | 8.333330e-11 | 8.333333e-11 | - | -3.333333e-17 | 9.166667e-12 | OK | 2; best new 1 = 8.333333e-11; worst new 1 = 8.333333e-11 |
| `CLK min_pulse_width fall @ (5e-11)` | 0 | 2.548830e-10 | 2.542932e-10 | - | 5.897523e-13 | 1.771466e-11 | OK | 2; best new 0 = 2.531137e-10; worst new 1 = 2.542932e-10 |
| `CLK internal_power rise when !RESET_B\|(!((IQ1)^(IQ2))) @ (4e-10)` | 2 | 1.380650e-14 | 1.380811e-14 | - | -1.606400e-18 | 7.523243e-16 | OK |  |
| `CLK internal_power fall when !RESET_B\|(!((IQ1)^(IQ2))) @ (4e-10)` | 2 | 4.373880e-14 | 4.370224e-14 | - | 3.655680e-17 | 1.948090e-15 | OK |  |
| `CLK internal_power fall when !(!RESET_B\|(!((IQ1)^(IQ2)))) @ (4e-10)` | 2 | 1.064440e-13 | 1.064591e-13 | - | -1.508900e-17 | 4.458364e-15 | OK |  |
| `D capacitance` | - | 2.432950e-15 | 2.432985e-15 | - | -3.484848e-20 | 9.298955e-17 | OK | 60; best 20 ps fall CLK=1 D=1 RESET_B=0 IQ1=0 IQ2=0 = 2.355705e-15; worst 100 ps fall CLK=1 D=1 RESET_B=1 IQ1=1 IQ2=0 = 2.432985e-15 |
| `D capacitance rise` | - | 2.427870e-15 | 2.428682e-15 | - | -8.118182e-19 | 9.286045e-17 | OK | 30; best 20 ps rise CLK=0 D=0 RESET_B=1 IQ1=1 IQ2=1 = 2.366424e-15; worst 100 ps rise CLK=0 D=0 RESET_B=0 IQ1=0 IQ2=0 = 2.428682e-15 |
| `D capacitance fall` | - | 2.432950e-15 | 2.432985e-15 | - | -3.484848e-20 | 9.298955e-17 | OK | 30; best 20 ps fall CLK=1 D=1 RESET_B=0 IQ1=0 IQ2=0 = 2.355705e-15; worst 100 ps fall CLK=1 D=1 RESET_B=1 IQ1=1 IQ2=0 = 2.432985e-15 |
| `D max_transition` | - | 4.000000e-10 | 4.000000e-10 | - | 5.169879e-26 | 2.200000e-11 | OK |  |
| `D<-CLK setup_rising constraint rise @ (3e-10, 3e-10)` | 1,1 | 2.281250e-10 | 2.264185e-10 | inf | 1.706543e-12 | 1.632092e-11 | OK |  |
| `D<-CLK setup_rising constraint fall @ (3e-10, 3e-10)` | 1,1 | 2.109370e-10 | 2.087153e-10 | inf | 2.221678e-12 | 1.543577e-11 | OK |  |
| `D<-CLK hold_rising constraint rise @ (3e-10, 3e-10)` | 1,1 | -2.234370e-10 | -2.245674e-10 | inf | 1.130370e-12 | 1.622837e-11 | OK |  |
| `D<-CLK hold_rising constraint fall @ (3e-10, 3e-10)` | 1,1 | -2.078130e-10 | -2.078130e-10 | inf | 0.000000e+00 | 1.539065e-11 | OK |  |
| `D internal_power rise when !CLK&RESET_B @ (4e-10)` | 2 | 4.226810e-14 | 4.226940e-14 | - | -1.303000e-18 | 1.890776e-15 | OK |  |
| `D internal_power fall when !CLK&RESET_B @ (4e-10)` | 2 | 5.053690e-14 | 5.053521e-14 | - | 1.690000e-18 | 2.221408e-15 | OK |  |
| `D internal_power rise when !CLK&!RESET_B @ (4e-10)` | 2 | 8.116070e-15 | 8.103995e-15 | - | 1.207520e-17 | 5.241598e-16 | OK |  |
| `D internal_power fall when !CLK&!RESET_B @ (4e-10)` | 2 | 1.119060e-14 | 1.119409e-14 | - | -3.488400e-18 | 6.477635e-16 | OK |  |
| `D internal_power rise when CLK&RESET_B @ (4e-10)` | 2 | 7.989400e-15 | 7.932520e-15 | - | 5.687980e-17 | 5.173008e-16 | OK |  |
| `D internal_power fall when CLK&RESET_B @ (4e-10)` | 2 | 1.118200e-14 | 1.118486e-14 | - | -2.858300e-18 | 6.473943e-16 | OK |  |
| `D internal_power rise when CLK&!RESET_B @ (4e-10)` | 2 | 8.120310e-15 | 8.154630e-15 | - | -3.432000e-17 | 5.261852e-16 | OK |  |
| `D internal_power fall when CLK&!RESET_B @ (4e-10)` | 2 | 1.119050e-14 | 1.121853e-14 | - | -2.803480e-17 | 6.487414e-16 | OK |  |
| `RESET_B capacitance` | - | 2.390100e-15 | 2.389455e-15 | - | 6.454545e-19 | 9.168364e-17 | OK | 60; best 20 ps fall CLK=1 D=0 RESET_B=1 IQ1=1 IQ2=1 = 2.315409e-15; worst 20 ps fall CLK=0 D=1 RESET_B=1 IQ1=0 IQ2=1 = 2.389455e-15 |
| `RESET_B capacitance rise` | - | 2.373910e-15 | 2.373621e-15 | - | 2.887879e-19 | 9.120864e-17 | OK | 12; best 20 ps rise CLK=0 D=1 RESET_B=0 IQ1=0 IQ2=0 = 2.317205e-15; worst 400 ps rise CLK=0 D=1 RESET_B=0 IQ1=0 IQ2=0 = 2.373621e-15 |
| `RESET_B capacitance fall` | - | 2.390100e-15 | 2.389455e-15 | - | 6.454545e-19 | 9.168364e-17 | OK | 48; best 20 ps fall CLK=1 D=0 RESET_B=1 IQ1=1 IQ2=1 = 2.315409e-15; worst 20 ps fall CLK=0 D=1 RESET_B=1 IQ1=0 IQ2=1 = 2.389455e-15 |
| `RESET_B max_transition` | - | 4.000000e-10 | 4.000000e-10 | - | 5.169879e-26 | 2.200000e-11 | OK |  |
| `RESET_B<-CLK recovery_rising constraint rise @ (3e-10, 3e-10)` | 1,1 | 3.767580e-10 | 3.753881e-10 | inf | 1.369934e-12 | 2.376940e-11 | OK |  |
| `RESET_B<-CLK removal_rising constraint rise @ (3e-10, 3e-10)` | 1,1 | -3.749020e-10 | -3.749020e-10 | - | 0.000000e+00 | 2.374510e-11 | OK |  |
| `RESET_B min_pulse_width fall @ (5e-11)` | 0 | 2.163740e-10 | 2.174933e-10 | - | -1.119334e-12 | 1.587467e-11 | OK | 2; best CLK=1 = 1.827940e-10; worst CLK=0 = 2.174933e-10 |
| `RESET_B internal_power rise when !CLK&!IQ1&!IQ2 @ (4e-10)` | 2 | 5.516720e-14 | 5.537268e-14 | - | -2.054800e-16 | 2.414907e-15 | OK |  |
| `RESET_B internal_power fall when !CLK&!IQ1&!IQ2 @ (4e-10)` | 2 | 4.471420e-14 | 4.472787e-14 | - | -1.367000e-17 | 1.989115e-15 | OK |  |
| `RESET_B internal_power rise when CLK&!IQ1&!IQ2 @ (4e-10)` | 2 | 6.685070e-16 | 8.907987e-16 | - | -2.222917e-16 | 2.356319e-16 | OK |  |
| `RESET_B internal_power fall when CLK&!IQ1&!IQ2 @ (4e-10)` | 2 | 1.197030e-14 | 1.198712e-14 | - | -1.682460e-17 | 6.794850e-16 | OK |  |
| `Q max_capacitance` | - | 1.000000e-13 | 1.000000e-13 | - | 0.000000e+00 | 5.100000e-15 | OK |  |
| `Q<-CLK rising_edge delay rise @ (4e-10, 1e-13)` | 2,3 | 4.293000e-10 | 4.284800e-10 | - | 8.200000e-13 | 1.485440e-11 | OK |  |
| `Q<-CLK rising_edge transition rise @ (4e-10, 1e-13)` | 2,3 | 3.688000e-10 | 3.688000e-10 | - | -5.686867e-25 | 1.206400e-11 | OK |  |
| `Q<-CLK rising_edge delay fall @ (4e-10, 1e-13)` | 2,3 | 3.542000e-10 | 3.536333e-10 | - | 5.666667e-13 | 1.260900e-11 | OK |  |
| `Q<-CLK rising_edge transition fall @ (4e-10, 1e-13)` | 2,3 | 2.252000e-10 | 2.252000e-10 | - | 4.394397e-25 | 7.756000e-12 | OK |  |
| `Q<-RESET_B clear delay fall @ (2e-11, 1e-15)` | 0,0 | 2.115200e-10 | 2.115000e-10 | - | 2.000000e-14 | 8.345000e-12 | OK | 2; best CLK=1 = 2.031200e-10; worst CLK=0 = 2.115000e-10 |
| `Q<-RESET_B clear transition fall @ (2e-11, 1e-15)` | 0,0 | 2.308000e-11 | 2.316000e-11 | - | -8.000000e-14 | 1.694800e-12 | OK | 2; best CLK=0 = 2.310000e-11; worst CLK=1 = 2.316000e-11 |
| `Q<-CLK internal_power rise @ (4e-10, 1e-13)` | 2,3 | 2.771210e-14 | 2.744148e-14 | - | 2.706200e-16 | 1.297659e-15 | OK |  |
| `Q<-CLK internal_power fall @ (4e-10, 1e-13)` | 2,3 | 2.794800e-14 | 2.785570e-14 | - | 9.230400e-17 | 1.314228e-15 | OK |  |
| `Q<-RESET_B internal_power fall @ (2e-11, 1e-15)` | 0,0 | 1.238470e-13 | 1.238458e-13 | - | 1.168000e-18 | 5.153833e-15 | OK | 2; best CLK=1 = 1.056144e-13; worst CLK=0 = 1.238458e-13 |
