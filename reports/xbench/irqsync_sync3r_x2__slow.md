# Independent bench, fixed list: irqsync_sync3r_x2 at slow

Liberty: `cells/irqsync_sync3r_x2/irqsync_sync3r_x2__slow_1p08V_125C.lib`
sha256: `50e1afffe0ed2852a8497282ae9b4f43d4cc55fcc50296d52fcd03f1ccea585f`
Run: `python -m irqsync.verify.xbench --cells irqsync_sync2r_x1 irqsync_sync2r_x2 irqsync_sync2s_x1 irqsync_sync2s_x2 irqsync_sync3r_x1 irqsync_sync3r_x1_dh irqsync_sync3r_x2 irqsync_sync3s_x1 irqsync_sync3s_x2 irqsync_togglesync --corners slow --jobs 4 --report reports/xbench --run-dir /tmp/xbfull/rA` at commit 30a6bd2f3cc2a68dc6e4262cf0e4b17c822c5838, 2026-12-17
Points: 60, 60 OK, 0 FAIL

Values in SI units (s, F, J, W); slope: d(clock-to-Q excess)/d(time) at a search's answer; conditions: how many, the best and the worst (worst-over-conditions entries).

| entry | at | Liberty | simulated | slope | error | limit | verdict | conditions |
|---|---|---|---|---|---|---|---|---|
| `(cell) leakage_power when !CLK&!D&!Q&!RESET_B` | - | 4.474060e-09 | 4.474130e-09 | - | -7.004000e-14 | 9.048260e-11 | OK |  |
| `(cell) leakage_power when !CLK&!D&!Q&RESET_B` | - | 5.532390e-09 | 5.532424e-09 | - | -3.447000e-14 | 1.116485e-10 | OK |  |
| `(cell) leakage_power when !CLK&!D&Q&RESET_B` | - | 5.221360e-09 | 5.221360e-09 | - | 3.700000e-16 | 1.054272e-10 | OK |  |
| `(cell) leakage_power when !CLK&D&!Q&!RESET_B` | - | 5.018980e-09 | 5.018966e-09 | - | 1.372000e-14 | 1.013793e-10 | OK |  |
| `(cell) leakage_power when !CLK&D&!Q&RESET_B` | - | 5.819500e-09 | 5.819505e-09 | - | -4.670000e-15 | 1.173901e-10 | OK |  |
| `(cell) leakage_power when !CLK&D&Q&RESET_B` | - | 5.508460e-09 | 5.508488e-09 | - | -2.843000e-14 | 1.111698e-10 | OK |  |
| `(cell) leakage_power when CLK&!D&!Q&!RESET_B` | - | 4.315910e-09 | 4.315979e-09 | - | -6.916000e-14 | 8.731958e-11 | OK |  |
| `(cell) leakage_power when CLK&!D&!Q&RESET_B` | - | 5.956640e-09 | 5.956678e-09 | - | -3.763000e-14 | 1.201336e-10 | OK |  |
| `(cell) leakage_power when CLK&!D&Q&RESET_B` | - | 5.776330e-09 | 5.776348e-09 | - | -1.787000e-14 | 1.165270e-10 | OK |  |
| `(cell) leakage_power when CLK&D&!Q&!RESET_B` | - | 4.860830e-09 | 4.860854e-09 | - | -2.428000e-14 | 9.821709e-11 | OK |  |
| `(cell) leakage_power when CLK&D&!Q&RESET_B` | - | 6.039290e-09 | 6.039326e-09 | - | -3.625000e-14 | 1.217865e-10 | OK |  |
| `(cell) leakage_power when CLK&D&Q&RESET_B` | - | 5.858990e-09 | 5.859012e-09 | - | -2.242000e-14 | 1.181802e-10 | OK |  |
| `(cell) cell_leakage_power` | - | 5.365230e-09 | 5.365256e-09 | - | -2.592750e-14 | 1.083051e-10 | OK |  |
| `CLK capacitance` | - | 2.774940e-15 | 2.777269e-15 | - | -2.328519e-18 | 1.033181e-16 | OK | 108; best 20 ps fall CLK=1 D=1 RESET_B=0 IQ1=0 IQ2=0 IQ3=0 = 2.168000e-15; worst 400 ps rise CLK=0 D=1 RESET_B=1 IQ1=0 IQ2=1 IQ3=0 = 2.777269e-15 |
| `CLK capacitance rise` | - | 2.774940e-15 | 2.777269e-15 | - | -2.328519e-18 | 1.033181e-16 | OK | 54; best 20 ps rise CLK=0 D=0 RESET_B=0 IQ1=0 IQ2=0 IQ3=0 = 2.174463e-15; worst 400 ps rise CLK=0 D=1 RESET_B=1 IQ1=0 IQ2=1 IQ3=0 = 2.777269e-15 |
| `CLK capacitance fall` | - | 2.742730e-15 | 2.751565e-15 | - | -8.834815e-18 | 1.025469e-16 | OK | 54; best 20 ps fall CLK=1 D=1 RESET_B=0 IQ1=0 IQ2=0 IQ3=0 = 2.168000e-15; worst 400 ps fall CLK=1 D=1 RESET_B=1 IQ1=0 IQ2=1 IQ3=1 = 2.751565e-15 |
| `CLK max_transition` | - | 4.000000e-10 | 4.000000e-10 | - | 5.169879e-26 | 2.200000e-11 | OK |  |
| `CLK minimum_period` | - | 1.138020e-09 | 1.136740e-09 | - | 1.279703e-12 | 3.910221e-11 | OK |  |
| `CLK min_pulse_width rise @ (5e-11)` | 0 | 2.313640e-10 | 2.479340e-10 | - | -1.656997e-11 | 1.752523e-11 | OK | 2; best new 1 = 2.313640e-10; worst new 0 = 2.479340e-10 |
| `CLK min_pulse_width fall @ (5e-11)` | 0 | 5.661620e-10 | 5.644961e-10 | - | 1.665878e-12 | 3.322481e-11 | OK | 2; best new 1 = 5.644961e-10; worst new 1 = 5.644961e-10 |
| `CLK internal_power rise when !RESET_B\|(!((IQ2)^(IQ3))) @ (4e-10)` | 2 | 2.290930e-14 | 2.290901e-14 | - | 2.881600e-19 | 1.116360e-15 | OK |  |
| `CLK internal_power fall when !RESET_B\|(!((IQ2)^(IQ3))) @ (4e-10)` | 2 | 3.294480e-14 | 3.291385e-14 | - | 3.095328e-17 | 1.516554e-15 | OK |  |
| `CLK internal_power fall when !(!RESET_B\|(!((IQ2)^(IQ3)))) @ (4e-10)` | 2 | 6.725970e-14 | 6.726577e-14 | - | -6.075000e-18 | 2.890631e-15 | OK |  |
| `D capacitance` | - | 3.268660e-14 | 3.269120e-14 | - | -4.603704e-18 | 1.000736e-15 | OK | 108; best 20 ps rise CLK=1 D=0 RESET_B=1 IQ1=1 IQ2=0 IQ3=1 = 4.232343e-15; worst 400 ps rise CLK=0 D=0 RESET_B=1 IQ1=0 IQ2=1 IQ3=0 = 3.269120e-14 |
| `D capacitance rise` | - | 3.268660e-14 | 3.269120e-14 | - | -4.603704e-18 | 1.000736e-15 | OK | 54; best 20 ps rise CLK=1 D=0 RESET_B=1 IQ1=1 IQ2=0 IQ3=1 = 4.232343e-15; worst 400 ps rise CLK=0 D=0 RESET_B=1 IQ1=0 IQ2=1 IQ3=0 = 3.269120e-14 |
| `D capacitance fall` | - | 2.828490e-14 | 2.828491e-14 | - | -7.407407e-21 | 8.685472e-16 | OK | 54; best 20 ps fall CLK=1 D=1 RESET_B=1 IQ1=0 IQ2=1 IQ3=1 = 4.246278e-15; worst 400 ps fall CLK=0 D=1 RESET_B=1 IQ1=1 IQ2=1 IQ3=1 = 2.828491e-14 |
| `D max_transition` | - | 3.446770e-10 | 3.462237e-10 | - | -1.546724e-12 | 1.931119e-11 | OK |  |
| `D<-CLK setup_rising constraint rise @ (3e-10, 3e-10)` | 1,1 | -1.875000e-11 | -1.956055e-11 | inf | 8.105469e-13 | 5.978027e-12 | OK |  |
| `D<-CLK setup_rising constraint fall @ (3e-10, 3e-10)` | 1,1 | 5.312500e-11 | 5.312500e-11 | inf | 0.000000e+00 | 7.656250e-12 | OK |  |
| `D<-CLK hold_rising constraint rise @ (3e-10, 3e-10)` | 1,1 | 4.218750e-11 | 4.218750e-11 | inf | 0.000000e+00 | 7.109375e-12 | OK |  |
| `D<-CLK hold_rising constraint fall @ (3e-10, 3e-10)` | 1,1 | -3.906250e-11 | -3.906250e-11 | inf | -6.462349e-27 | 6.953125e-12 | OK |  |
| `D internal_power rise when !CLK&RESET_B @ (4e-10)` | 2 | 3.029830e-15 | 3.030322e-15 | - | -4.920500e-19 | 3.212129e-16 | OK |  |
| `D internal_power fall when !CLK&RESET_B @ (4e-10)` | 2 | 3.537380e-14 | 3.537313e-14 | - | 6.680000e-19 | 1.614925e-15 | OK |  |
| `D internal_power rise when !CLK&!RESET_B @ (4e-10)` | 2 | -1.014330e-15 | -1.016493e-15 | - | 2.162760e-18 | 2.406597e-16 | OK |  |
| `D internal_power fall when !CLK&!RESET_B @ (4e-10)` | 2 | 4.067260e-15 | 4.069289e-15 | - | -2.028800e-18 | 3.627716e-16 | OK |  |
| `D internal_power rise when CLK&RESET_B @ (4e-10)` | 2 | -1.006360e-15 | -1.007924e-15 | - | 1.564175e-18 | 2.403170e-16 | OK |  |
| `D internal_power fall when CLK&RESET_B @ (4e-10)` | 2 | 4.072700e-15 | 4.073942e-15 | - | -1.242250e-18 | 3.629577e-16 | OK |  |
| `D internal_power rise when CLK&!RESET_B @ (4e-10)` | 2 | -1.014510e-15 | -1.005312e-15 | - | -9.198480e-18 | 2.402125e-16 | OK |  |
| `D internal_power fall when CLK&!RESET_B @ (4e-10)` | 2 | 4.067060e-15 | 4.071805e-15 | - | -4.745200e-18 | 3.628722e-16 | OK |  |
| `RESET_B capacitance` | - | 2.160410e-15 | 2.160657e-15 | - | -2.474074e-19 | 8.481972e-17 | OK | 108; best 20 ps fall CLK=0 D=1 RESET_B=1 IQ1=1 IQ2=1 IQ3=1 = 2.104620e-15; worst 400 ps fall CLK=1 D=0 RESET_B=1 IQ1=0 IQ2=0 IQ3=1 = 2.160657e-15 |
| `RESET_B capacitance rise` | - | 2.160360e-15 | 2.160028e-15 | - | 3.322222e-19 | 8.480083e-17 | OK | 12; best 20 ps rise CLK=0 D=1 RESET_B=0 IQ1=0 IQ2=0 IQ3=0 = 2.109269e-15; worst 400 ps rise CLK=1 D=0 RESET_B=0 IQ1=0 IQ2=0 IQ3=0 = 2.160028e-15 |
| `RESET_B capacitance fall` | - | 2.160410e-15 | 2.160657e-15 | - | -2.474074e-19 | 8.481972e-17 | OK | 96; best 20 ps fall CLK=0 D=1 RESET_B=1 IQ1=1 IQ2=1 IQ3=1 = 2.104620e-15; worst 400 ps fall CLK=1 D=0 RESET_B=1 IQ1=0 IQ2=0 IQ3=1 = 2.160657e-15 |
| `RESET_B max_transition` | - | 4.000000e-10 | 4.000000e-10 | - | 5.169879e-26 | 2.200000e-11 | OK |  |
| `RESET_B<-CLK recovery_rising constraint rise @ (3e-10, 3e-10)` | 1,1 | 7.517580e-10 | 7.488242e-10 | inf | 2.933808e-12 | 4.244121e-11 | OK |  |
| `RESET_B<-CLK removal_rising constraint rise @ (3e-10, 3e-10)` | 1,1 | -7.500980e-10 | -7.481447e-10 | - | -1.953278e-12 | 4.240724e-11 | OK |  |
| `RESET_B min_pulse_width fall @ (5e-11)` | 0 | 5.795080e-10 | 6.090258e-10 | - | -2.951780e-11 | 3.545129e-11 | OK | 2; best CLK=1 = 4.783041e-10; worst CLK=0 = 6.090258e-10 |
| `RESET_B internal_power rise when !CLK&!IQ1&!IQ2&!IQ3 @ (4e-10)` | 2 | 2.277240e-14 | 2.277331e-14 | - | -9.120000e-19 | 1.110932e-15 | OK |  |
| `RESET_B internal_power fall when !CLK&!IQ1&!IQ2&!IQ3 @ (4e-10)` | 2 | 4.087540e-14 | 4.087870e-14 | - | -3.302000e-18 | 1.835148e-15 | OK |  |
| `RESET_B internal_power rise when CLK&!IQ1&!IQ2&!IQ3 @ (4e-10)` | 2 | -2.498430e-16 | -1.581577e-16 | - | -9.168532e-17 | 2.063263e-16 | OK |  |
| `RESET_B internal_power fall when CLK&!IQ1&!IQ2&!IQ3 @ (4e-10)` | 2 | 1.129140e-14 | 1.128994e-14 | - | 1.458000e-18 | 6.515977e-16 | OK |  |
| `Q max_capacitance` | - | 8.034480e-14 | 8.098403e-14 | - | -6.392282e-16 | 4.149201e-15 | OK |  |
| `Q<-CLK rising_edge delay rise @ (4e-10, 1e-13)` | 2,3 | 9.392330e-10 | 9.389333e-10 | - | 2.996667e-13 | 3.016800e-11 | OK |  |
| `Q<-CLK rising_edge transition rise @ (4e-10, 1e-13)` | 2,3 | 4.855000e-10 | 4.854000e-10 | - | 1.000000e-13 | 1.556200e-11 | OK |  |
| `Q<-CLK rising_edge delay fall @ (4e-10, 1e-13)` | 2,3 | 8.675330e-10 | 8.674667e-10 | - | 6.633333e-14 | 2.802400e-11 | OK |  |
| `Q<-CLK rising_edge transition fall @ (4e-10, 1e-13)` | 2,3 | 4.210000e-10 | 4.210000e-10 | - | -9.305782e-25 | 1.363000e-11 | OK |  |
| `Q<-RESET_B clear delay fall @ (2e-11, 1e-15)` | 0,0 | 8.241300e-10 | 8.241000e-10 | - | 3.000000e-14 | 2.672300e-11 | OK | 2; best CLK=1 = 7.401000e-10; worst CLK=0 = 8.241000e-10 |
| `Q<-RESET_B clear transition fall @ (2e-11, 1e-15)` | 0,0 | 6.117000e-11 | 6.110000e-11 | - | 7.000000e-14 | 2.833000e-12 | OK | 2; best CLK=1 = 6.070000e-11; worst CLK=0 = 6.110000e-11 |
| `Q<-CLK internal_power rise @ (4e-10, 1e-13)` | 2,3 | 2.764040e-14 | 2.761884e-14 | - | 2.156000e-17 | 1.304754e-15 | OK |  |
| `Q<-CLK internal_power fall @ (4e-10, 1e-13)` | 2,3 | 2.683230e-14 | 2.681273e-14 | - | 1.957200e-17 | 1.272509e-15 | OK |  |
| `Q<-RESET_B internal_power fall @ (2e-11, 1e-15)` | 0,0 | 1.792100e-13 | 1.791677e-13 | - | 4.232000e-17 | 7.366707e-15 | OK | 2; best CLK=1 = 1.484050e-13; worst CLK=0 = 1.791677e-13 |
