# Independent bench, fixed list: irqsync_sync3r_x1 at slow

Liberty: `cells/irqsync_sync3r_x1/irqsync_sync3r_x1__slow_1p08V_125C.lib`
sha256: `31459582d10bcd53d6c4892ea15b8cd09b05ce77749655b24f15119b07f31dc8`
Run: `python -m irqsync.verify.xbench --cells irqsync_sync2r_x1 irqsync_sync2r_x2 irqsync_sync2s_x1 irqsync_sync2s_x2 irqsync_sync3r_x1 irqsync_sync3r_x1_dh irqsync_sync3r_x2 irqsync_sync3s_x1 irqsync_sync3s_x2 irqsync_togglesync --corners slow --jobs 4 --report reports/xbench --run-dir /tmp/xbfull/rA` at commit 30a6bd2f3cc2a68dc6e4262cf0e4b17c822c5838, 2026-12-17
Points: 60, 59 OK, 1 FAIL

Values in SI units (s, F, J, W); slope: d(clock-to-Q excess)/d(time) at a search's answer; conditions: how many, the best and the worst (worst-over-conditions entries).

| entry | at | Liberty | simulated | slope | error | limit | verdict | conditions |
|---|---|---|---|---|---|---|---|---|
| `(cell) leakage_power when !CLK&!D&!Q&!RESET_B` | - | 4.156200e-09 | 4.156187e-09 | - | 1.332000e-14 | 8.412373e-11 | OK |  |
| `(cell) leakage_power when !CLK&!D&!Q&RESET_B` | - | 5.214520e-09 | 5.214521e-09 | - | -5.300000e-16 | 1.052904e-10 | OK |  |
| `(cell) leakage_power when !CLK&!D&Q&RESET_B` | - | 5.143590e-09 | 5.143586e-09 | - | 3.870000e-15 | 1.038717e-10 | OK |  |
| `(cell) leakage_power when !CLK&D&!Q&!RESET_B` | - | 4.701110e-09 | 4.701117e-09 | - | -6.880000e-15 | 9.502234e-11 | OK |  |
| `(cell) leakage_power when !CLK&D&!Q&RESET_B` | - | 5.501660e-09 | 5.501666e-09 | - | -6.340000e-15 | 1.110333e-10 | OK |  |
| `(cell) leakage_power when !CLK&D&Q&RESET_B` | - | 5.430700e-09 | 5.430702e-09 | - | -1.970000e-15 | 1.096140e-10 | OK |  |
| `(cell) leakage_power when CLK&!D&!Q&!RESET_B` | - | 3.998050e-09 | 3.998065e-09 | - | -1.496000e-14 | 8.096130e-11 | OK |  |
| `(cell) leakage_power when CLK&!D&!Q&RESET_B` | - | 5.638780e-09 | 5.638777e-09 | - | 2.530000e-15 | 1.137755e-10 | OK |  |
| `(cell) leakage_power when CLK&!D&Q&RESET_B` | - | 5.698560e-09 | 5.698569e-09 | - | -8.700000e-15 | 1.149714e-10 | OK |  |
| `(cell) leakage_power when CLK&D&!Q&!RESET_B` | - | 4.542960e-09 | 4.542958e-09 | - | 1.560000e-15 | 9.185917e-11 | OK |  |
| `(cell) leakage_power when CLK&D&!Q&RESET_B` | - | 5.721430e-09 | 5.721426e-09 | - | 3.640000e-15 | 1.154285e-10 | OK |  |
| `(cell) leakage_power when CLK&D&Q&RESET_B` | - | 5.781220e-09 | 5.781210e-09 | - | 9.700000e-15 | 1.166242e-10 | OK |  |
| `(cell) cell_leakage_power` | - | 5.127400e-09 | 5.127399e-09 | - | 1.270000e-15 | 1.035480e-10 | OK |  |
| `CLK capacitance` | - | 2.801790e-15 | 2.807065e-15 | - | -5.274815e-18 | 1.042119e-16 | OK | 108; best 20 ps fall CLK=1 D=1 RESET_B=0 IQ1=0 IQ2=0 IQ3=0 = 2.193861e-15; worst 400 ps rise CLK=0 D=1 RESET_B=1 IQ1=0 IQ2=1 IQ3=0 = 2.807065e-15 |
| `CLK capacitance rise` | - | 2.801790e-15 | 2.807065e-15 | - | -5.274815e-18 | 1.042119e-16 | OK | 54; best 20 ps rise CLK=0 D=0 RESET_B=0 IQ1=0 IQ2=0 IQ3=0 = 2.200556e-15; worst 400 ps rise CLK=0 D=1 RESET_B=1 IQ1=0 IQ2=1 IQ3=0 = 2.807065e-15 |
| `CLK capacitance fall` | - | 2.769590e-15 | 2.778435e-15 | - | -8.845185e-18 | 1.033531e-16 | OK | 54; best 20 ps fall CLK=1 D=1 RESET_B=0 IQ1=0 IQ2=0 IQ3=0 = 2.193861e-15; worst 400 ps fall CLK=1 D=1 RESET_B=1 IQ1=0 IQ2=1 IQ3=1 = 2.778435e-15 |
| `CLK max_transition` | - | 4.000000e-10 | 4.000000e-10 | - | 5.169879e-26 | 2.200000e-11 | OK |  |
| `CLK minimum_period` | - | 1.138020e-09 | 1.136100e-09 | - | 1.919555e-12 | 3.908301e-11 | OK |  |
| `CLK min_pulse_width rise @ (5e-11)` | 0 | 2.313640e-10 | 2.307926e-10 | - | 5.713781e-13 | 1.664904e-11 | OK | 2; best new 1 = 2.290785e-10; worst new 0 = 2.307926e-10 |
| `CLK min_pulse_width fall @ (5e-11)` | 0 | 5.661620e-10 | 5.644961e-10 | - | 1.665878e-12 | 3.322481e-11 | OK | 2; best new 1 = 5.644961e-10; worst new 1 = 5.644961e-10 |
| `CLK internal_power rise when !RESET_B\|(!((IQ2)^(IQ3))) @ (4e-10)` | 2 | 2.290580e-14 | 2.290555e-14 | - | 2.474000e-19 | 1.116222e-15 | OK |  |
| `CLK internal_power fall when !RESET_B\|(!((IQ2)^(IQ3))) @ (4e-10)` | 2 | 3.295150e-14 | 3.292058e-14 | - | 3.092056e-17 | 1.516823e-15 | OK |  |
| `CLK internal_power fall when !(!RESET_B\|(!((IQ2)^(IQ3)))) @ (4e-10)` | 2 | 6.727560e-14 | 6.728164e-14 | - | -6.037500e-18 | 2.891266e-15 | OK |  |
| `D capacitance` | - | 3.272320e-14 | 3.272796e-14 | - | -4.762963e-18 | 1.001839e-15 | OK | 108; best 20 ps rise CLK=1 D=0 RESET_B=1 IQ1=1 IQ2=0 IQ3=1 = 4.260917e-15; worst 400 ps rise CLK=0 D=0 RESET_B=1 IQ1=0 IQ2=1 IQ3=0 = 3.272796e-14 |
| `D capacitance rise` | - | 3.272320e-14 | 3.272796e-14 | - | -4.762963e-18 | 1.001839e-15 | OK | 54; best 20 ps rise CLK=1 D=0 RESET_B=1 IQ1=1 IQ2=0 IQ3=1 = 4.260917e-15; worst 400 ps rise CLK=0 D=0 RESET_B=1 IQ1=0 IQ2=1 IQ3=0 = 3.272796e-14 |
| `D capacitance fall` | - | 2.832040e-14 | 2.832037e-14 | - | 2.962963e-20 | 8.696111e-16 | OK | 54; best 20 ps fall CLK=1 D=1 RESET_B=1 IQ1=0 IQ2=0 IQ3=0 = 4.274694e-15; worst 400 ps fall CLK=0 D=1 RESET_B=1 IQ1=1 IQ2=1 IQ3=1 = 2.832037e-14 |
| `D max_transition` | - | 3.453810e-10 | 3.469954e-10 | - | -1.614365e-12 | 1.934977e-11 | OK |  |
| `D<-CLK setup_rising constraint rise @ (3e-10, 3e-10)` | 1,1 | -1.875000e-11 | -1.956055e-11 | inf | 8.105469e-13 | 5.978027e-12 | OK |  |
| `D<-CLK setup_rising constraint fall @ (3e-10, 3e-10)` | 1,1 | 5.312500e-11 | 5.312500e-11 | inf | 0.000000e+00 | 7.656250e-12 | OK |  |
| `D<-CLK hold_rising constraint rise @ (3e-10, 3e-10)` | 1,1 | 4.218750e-11 | 4.218750e-11 | inf | 0.000000e+00 | 7.109375e-12 | OK |  |
| `D<-CLK hold_rising constraint fall @ (3e-10, 3e-10)` | 1,1 | -3.906250e-11 | -3.906250e-11 | inf | -6.462349e-27 | 6.953125e-12 | OK |  |
| `D internal_power rise when !CLK&RESET_B @ (4e-10)` | 2 | 3.023370e-15 | 3.023835e-15 | - | -4.653000e-19 | 3.209534e-16 | OK |  |
| `D internal_power fall when !CLK&RESET_B @ (4e-10)` | 2 | 3.539640e-14 | 3.539574e-14 | - | 6.555000e-19 | 1.615830e-15 | OK |  |
| `D internal_power rise when !CLK&!RESET_B @ (4e-10)` | 2 | -1.019590e-15 | -1.021767e-15 | - | 2.177480e-18 | 2.408707e-16 | OK |  |
| `D internal_power fall when !CLK&!RESET_B @ (4e-10)` | 2 | 4.078750e-15 | 4.080780e-15 | - | -2.030000e-18 | 3.632312e-16 | OK |  |
| `D internal_power rise when CLK&RESET_B @ (4e-10)` | 2 | -1.011400e-15 | -1.012971e-15 | - | 1.571150e-18 | 2.405188e-16 | OK |  |
| `D internal_power fall when CLK&RESET_B @ (4e-10)` | 2 | 4.084410e-15 | 4.085654e-15 | - | -1.243500e-18 | 3.634261e-16 | OK |  |
| `D internal_power rise when CLK&!RESET_B @ (4e-10)` | 2 | -1.019770e-15 | -1.010578e-15 | - | -9.192400e-18 | 2.404231e-16 | OK |  |
| `D internal_power fall when CLK&!RESET_B @ (4e-10)` | 2 | 4.078540e-15 | 4.083286e-15 | - | -4.745600e-18 | 3.633314e-16 | OK |  |
| `RESET_B capacitance` | - | 2.181430e-15 | 2.181620e-15 | - | -1.903704e-19 | 8.544861e-17 | OK | 108; best 20 ps fall CLK=0 D=1 RESET_B=1 IQ1=1 IQ2=1 IQ3=1 = 2.125019e-15; worst 400 ps fall CLK=1 D=1 RESET_B=1 IQ1=0 IQ2=1 IQ3=0 = 2.181620e-15 |
| `RESET_B capacitance rise` | - | 2.181430e-15 | 2.181056e-15 | - | 3.744444e-19 | 8.543167e-17 | OK | 12; best 20 ps rise CLK=0 D=1 RESET_B=0 IQ1=0 IQ2=0 IQ3=0 = 2.129685e-15; worst 400 ps rise CLK=1 D=0 RESET_B=0 IQ1=0 IQ2=0 IQ3=0 = 2.181056e-15 |
| `RESET_B capacitance fall` | - | 2.181430e-15 | 2.181620e-15 | - | -1.903704e-19 | 8.544861e-17 | OK | 96; best 20 ps fall CLK=0 D=1 RESET_B=1 IQ1=1 IQ2=1 IQ3=1 = 2.125019e-15; worst 400 ps fall CLK=1 D=1 RESET_B=1 IQ1=0 IQ2=1 IQ3=0 = 2.181620e-15 |
| `RESET_B max_transition` | - | 4.000000e-10 | 4.000000e-10 | - | 5.169879e-26 | 2.200000e-11 | OK |  |
| `RESET_B<-CLK recovery_rising constraint rise @ (3e-10, 3e-10)` | 1,1 | 7.517580e-10 | 7.498021e-10 | inf | 1.955872e-12 | 4.249011e-11 | OK |  |
| `RESET_B<-CLK removal_rising constraint rise @ (3e-10, 3e-10)` | 1,1 | -7.500980e-10 | -7.481447e-10 | - | -1.953278e-12 | 4.240724e-11 | OK |  |
| `RESET_B min_pulse_width fall @ (5e-11)` | 0 | 5.795080e-10 | 5.795080e-10 | - | 0.000000e+00 | 3.397540e-11 | OK | 2; best CLK=1 = 4.707990e-10; worst CLK=0 = 5.795080e-10 |
| `RESET_B internal_power rise when !CLK&!IQ1&!IQ2&!IQ3 @ (4e-10)` | 2 | 2.276480e-14 | 2.276575e-14 | - | -9.520000e-19 | 1.110630e-15 | OK |  |
| `RESET_B internal_power fall when !CLK&!IQ1&!IQ2&!IQ3 @ (4e-10)` | 2 | 4.089130e-14 | 4.089463e-14 | - | -3.332000e-18 | 1.835785e-15 | OK |  |
| `RESET_B internal_power rise when CLK&!IQ1&!IQ2&!IQ3 @ (4e-10)` | 2 | -2.587130e-16 | -1.670271e-16 | - | -9.168587e-17 | 2.066811e-16 | OK |  |
| `RESET_B internal_power fall when CLK&!IQ1&!IQ2&!IQ3 @ (4e-10)` | 2 | 1.130410e-14 | 1.130258e-14 | - | 1.522000e-18 | 6.521031e-16 | OK |  |
| `Q max_capacitance` | - | 4.065580e-14 | - | - | - | - | FAIL | TimestepTooSmall: /tmp/xbfull/rA/runs/irqsync_sync3r_x1/slow/tmpqheeogdy/async0_alt_8r6z_kcn: timestep too small |
| `Q<-CLK rising_edge delay rise @ (4e-10, 1e-13)` | 2,3 | 1.225530e-09 | 1.225133e-09 | - | 3.966667e-13 | 3.875400e-11 | OK |  |
| `Q<-CLK rising_edge transition rise @ (4e-10, 1e-13)` | 2,3 | 9.384000e-10 | 9.383000e-10 | - | 1.000000e-13 | 2.914900e-11 | OK |  |
| `Q<-CLK rising_edge delay fall @ (4e-10, 1e-13)` | 2,3 | 1.089030e-09 | 1.088967e-09 | - | 6.333333e-14 | 3.466900e-11 | OK |  |
| `Q<-CLK rising_edge transition fall @ (4e-10, 1e-13)` | 2,3 | 7.860000e-10 | 7.859000e-10 | - | 1.000000e-13 | 2.457700e-11 | OK |  |
| `Q<-RESET_B clear delay fall @ (2e-11, 1e-15)` | 0,0 | 7.927100e-10 | 7.927000e-10 | - | 1.000000e-14 | 2.578100e-11 | OK | 2; best CLK=1 = 7.110000e-10; worst CLK=0 = 7.927000e-10 |
| `Q<-RESET_B clear transition fall @ (2e-11, 1e-15)` | 0,0 | 5.548000e-11 | 5.550000e-11 | - | -2.000000e-14 | 2.665000e-12 | OK | 2; best CLK=1 = 5.490000e-11; worst CLK=0 = 5.550000e-11 |
| `Q<-CLK internal_power rise @ (4e-10, 1e-13)` | 2,3 | 2.537140e-14 | 2.537352e-14 | - | -2.120000e-18 | 1.214941e-15 | OK |  |
| `Q<-CLK internal_power fall @ (4e-10, 1e-13)` | 2,3 | 2.446820e-14 | 2.446535e-14 | - | 2.852000e-18 | 1.178614e-15 | OK |  |
| `Q<-RESET_B internal_power fall @ (2e-11, 1e-15)` | 0,0 | 1.761800e-13 | 1.761728e-13 | - | 7.160000e-18 | 7.246914e-15 | OK | 2; best CLK=1 = 1.455980e-13; worst CLK=0 = 1.761728e-13 |
