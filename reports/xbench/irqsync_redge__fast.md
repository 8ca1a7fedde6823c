# Independent bench, fixed list: irqsync_redge at fast

Liberty: `cells/irqsync_redge/irqsync_redge__fast_1p32V_m40C.lib`
sha256: `f7713d6fb7a8a83b4c86d23731afed35b20748a356d1b4dc7bd15c4a50e8d60f`
Run: `python -m irqsync.verify.xbench --cells irqsync_dff_x1 irqsync_dff_x2 irqsync_redge irqsync_reqack_ack irqsync_reqack_req irqsync_rstsync2_h irqsync_rstsync2_l irqsync_rstsync3_h irqsync_rstsync3_l --jobs 4 --report reports/xbench --run-dir /tmp/xbfull/r1` at commit 2f4e867507813fb13b5aeed24563eedf9477a0f4, 2026-12-17
Points: 60, 60 OK, 0 FAIL

Values in SI units (s, F, J, W); slope: d(clock-to-Q excess)/d(time) at a search's answer; conditions: how many, the best and the worst (worst-over-conditions entries).

| entry | at | Liberty | simulated | slope | error | limit | verdict | conditions |
|---|---|---|---|---|---|---|---|---|
| `(cell) leakage_power when !CLK&!D&!P&!RESET_B` | - | 1.867330e-09 | 1.867330e-09 | - | -8.000000e-17 | 3.834660e-11 | OK |  |
| `(cell) leakage_power when !CLK&!D&!P&RESET_B` | - | 1.911310e-09 | 1.911310e-09 | - | 1.600000e-16 | 3.922620e-11 | OK |  |
| `(cell) leakage_power when !CLK&!D&P&RESET_B` | - | 2.027670e-09 | 2.027665e-09 | - | 4.800000e-15 | 4.155330e-11 | OK |  |
| `(cell) leakage_power when !CLK&D&!P&!RESET_B` | - | 1.866810e-09 | 1.866817e-09 | - | -6.600000e-15 | 3.833633e-11 | OK |  |
| `(cell) leakage_power when !CLK&D&!P&RESET_B` | - | 1.806570e-09 | 1.806570e-09 | - | -4.000000e-17 | 3.713140e-11 | OK |  |
| `(cell) leakage_power when !CLK&D&P&RESET_B` | - | 1.922920e-09 | 1.922906e-09 | - | 1.396000e-14 | 3.945812e-11 | OK |  |
| `(cell) leakage_power when CLK&!D&!P&!RESET_B` | - | 1.805940e-09 | 1.805941e-09 | - | -8.400000e-16 | 3.711882e-11 | OK |  |
| `(cell) leakage_power when CLK&!D&!P&RESET_B` | - | 1.538070e-09 | 1.538067e-09 | - | 3.360000e-15 | 3.176133e-11 | OK |  |
| `(cell) leakage_power when CLK&!D&P&RESET_B` | - | 1.671330e-09 | 1.671333e-09 | - | -2.520000e-15 | 3.442665e-11 | OK |  |
| `(cell) leakage_power when CLK&D&!P&!RESET_B` | - | 1.805420e-09 | 1.805408e-09 | - | 1.244000e-14 | 3.710815e-11 | OK |  |
| `(cell) leakage_power when CLK&D&!P&RESET_B` | - | 1.498110e-09 | 1.498118e-09 | - | -7.940000e-15 | 3.096236e-11 | OK |  |
| `(cell) leakage_power when CLK&D&P&RESET_B` | - | 1.631370e-09 | 1.631405e-09 | - | -3.450000e-14 | 3.362809e-11 | OK |  |
| `(cell) cell_leakage_power` | - | 1.779400e-09 | 1.779406e-09 | - | -5.650000e-15 | 3.658811e-11 | OK |  |
| `CLK capacitance` | - | 3.095470e-15 | 3.100500e-15 | - | -5.030000e-18 | 1.130150e-16 | OK | 108; best 20 ps rise CLK=0 D=1 RESET_B=0 IQ1=0 IQ2=0 IQ3=0 = 2.466758e-15; worst 400 ps fall CLK=1 D=0 RESET_B=1 IQ1=1 IQ2=0 IQ3=1 = 3.100500e-15 |
| `CLK capacitance rise` | - | 3.086600e-15 | 3.091765e-15 | - | -5.165152e-18 | 1.127530e-16 | OK | 54; best 20 ps rise CLK=0 D=1 RESET_B=0 IQ1=0 IQ2=0 IQ3=0 = 2.466758e-15; worst 20 ps rise CLK=0 D=0 RESET_B=1 IQ1=1 IQ2=0 IQ3=1 = 3.091765e-15 |
| `CLK capacitance fall` | - | 3.095470e-15 | 3.100500e-15 | - | -5.030000e-18 | 1.130150e-16 | OK | 54; best 20 ps fall CLK=1 D=1 RESET_B=0 IQ1=0 IQ2=0 IQ3=0 = 2.502220e-15; worst 400 ps fall CLK=1 D=0 RESET_B=1 IQ1=1 IQ2=0 IQ3=1 = 3.100500e-15 |
| `CLK max_transition` | - | 4.000000e-10 | 4.000000e-10 | - | 5.169879e-26 | 2.200000e-11 | OK |  |
| `CLK minimum_period` | - | 4.856770e-10 | 4.856770e-10 | - | 0.000000e+00 | 1.957031e-11 | OK |  |
| `CLK min_pulse_width rise @ (5e-11)` | 0 | 1.165360e-10 | 1.166812e-10 | - | -1.452396e-13 | 1.085430e-11 | OK | 1; best new 1 = 1.166812e-10; worst new 1 = 1.166812e-10 |
| `CLK min_pulse_width fall @ (5e-11)` | 0 | 2.424320e-10 | 2.418520e-10 | - | 5.800250e-13 | 1.709260e-11 | OK | 1; best new 1 = 2.418520e-10; worst new 1 = 2.418520e-10 |
| `CLK internal_power rise when !RESET_B\|(!(((IQ1&!IQ2))^((IQ2&!IQ3)))) @ (4e-10)` | 2 | 3.669100e-14 | 3.672457e-14 | - | -3.356876e-17 | 1.668983e-15 | OK |  |
| `CLK internal_power fall when !RESET_B\|(!(((IQ1&!IQ2))^((IQ2&!IQ3)))) @ (4e-10)` | 2 | 5.406530e-14 | 5.400776e-14 | - | 5.753828e-17 | 2.360310e-15 | OK |  |
| `CLK internal_power fall when !(!RESET_B\|(!(((IQ1&!IQ2))^((IQ2&!IQ3))))) @ (4e-10)` | 2 | 1.193190e-13 | 1.193181e-13 | - | 8.835000e-19 | 4.972725e-15 | OK |  |
| `D capacitance` | - | 5.200940e-14 | 5.201455e-14 | - | -5.145455e-18 | 1.580436e-15 | OK | 108; best 20 ps rise CLK=0 D=0 RESET_B=0 IQ1=0 IQ2=0 IQ3=0 = 4.327288e-15; worst 400 ps rise CLK=0 D=0 RESET_B=1 IQ1=0 IQ2=0 IQ3=0 = 5.201455e-14 |
| `D capacitance rise` | - | 5.200940e-14 | 5.201455e-14 | - | -5.145455e-18 | 1.580436e-15 | OK | 54; best 20 ps rise CLK=0 D=0 RESET_B=0 IQ1=0 IQ2=0 IQ3=0 = 4.327288e-15; worst 400 ps rise CLK=0 D=0 RESET_B=1 IQ1=0 IQ2=0 IQ3=0 = 5.201455e-14 |
| `D capacitance fall` | - | 4.265000e-14 | 4.265008e-14 | - | -7.575758e-20 | 1.299502e-15 | OK | 54; best 20 ps fall CLK=1 D=1 RESET_B=1 IQ1=0 IQ2=0 IQ3=1 = 4.356258e-15; worst 400 ps fall CLK=0 D=1 RESET_B=1 IQ1=0 IQ2=1 IQ3=1 = 4.265008e-14 |
| `D max_transition` | - | 1.920520e-10 | 1.842694e-10 | - | 7.782624e-12 | 1.121347e-11 | OK |  |
| `D<-CLK setup_rising constraint rise @ (3e-10, 3e-10)` | 1,1 | 4.531250e-11 | 4.360840e-11 | inf | 1.704102e-12 | 7.180420e-12 | OK |  |
| `D<-CLK setup_rising constraint fall @ (3e-10, 3e-10)` | 1,1 | 7.343750e-11 | 7.343750e-11 | inf | 0.000000e+00 | 8.671875e-12 | OK |  |
| `D<-CLK hold_rising constraint rise @ (3e-10, 3e-10)` | 1,1 | -3.593750e-11 | -3.510010e-11 | inf | -8.374023e-13 | 6.755005e-12 | OK |  |
| `D<-CLK hold_rising constraint fall @ (3e-10, 3e-10)` | 1,1 | -6.718750e-11 | -6.807373e-11 | inf | 8.862305e-13 | 8.403687e-12 | OK |  |
| `D internal_power rise when !CLK&RESET_B @ (4e-10)` | 2 | 1.797490e-14 | 1.796903e-14 | - | 5.872000e-18 | 9.187611e-16 | OK |  |
| `D internal_power fall when !CLK&RESET_B @ (4e-10)` | 2 | 9.369960e-14 | 9.369593e-14 | - | 3.673500e-18 | 3.947837e-15 | OK |  |
| `D internal_power rise when !CLK&!RESET_B @ (4e-10)` | 2 | 4.160680e-16 | 4.128564e-16 | - | 3.211600e-18 | 2.165143e-16 | OK |  |
| `D internal_power fall when !CLK&!RESET_B @ (4e-10)` | 2 | 8.497280e-15 | 8.500140e-15 | - | -2.860000e-18 | 5.400056e-16 | OK |  |
| `D internal_power rise when CLK&RESET_B @ (4e-10)` | 2 | 4.296540e-16 | 4.270768e-16 | - | 2.577240e-18 | 2.170831e-16 | OK |  |
| `D internal_power fall when CLK&RESET_B @ (4e-10)` | 2 | 8.505090e-15 | 8.505918e-15 | - | -8.283000e-19 | 5.402367e-16 | OK |  |
| `D internal_power rise when CLK&!RESET_B @ (4e-10)` | 2 | 4.158700e-16 | 4.249384e-16 | - | -9.068360e-18 | 2.169975e-16 | OK |  |
| `D internal_power fall when CLK&!RESET_B @ (4e-10)` | 2 | 8.497130e-15 | 8.501882e-15 | - | -4.752400e-18 | 5.400753e-16 | OK |  |
| `RESET_B capacitance` | - | 2.372240e-15 | 2.374970e-15 | - | -2.729697e-18 | 9.124909e-17 | OK | 108; best 20 ps rise CLK=0 D=1 RESET_B=0 IQ1=0 IQ2=0 IQ3=0 = 2.317848e-15; worst 20 ps fall CLK=0 D=0 RESET_B=1 IQ1=0 IQ2=0 IQ3=0 = 2.374970e-15 |
| `RESET_B capacitance rise` | - | 2.370530e-15 | 2.369091e-15 | - | 1.439091e-18 | 9.107273e-17 | OK | 12; best 20 ps rise CLK=0 D=1 RESET_B=0 IQ1=0 IQ2=0 IQ3=0 = 2.317848e-15; worst 20 ps rise CLK=0 D=0 RESET_B=0 IQ1=0 IQ2=0 IQ3=0 = 2.369091e-15 |
| `RESET_B capacitance fall` | - | 2.372240e-15 | 2.374970e-15 | - | -2.729697e-18 | 9.124909e-17 | OK | 96; best 20 ps fall CLK=0 D=1 RESET_B=1 IQ1=1 IQ2=1 IQ3=1 = 2.327894e-15; worst 20 ps fall CLK=0 D=0 RESET_B=1 IQ1=0 IQ2=0 IQ3=0 = 2.374970e-15 |
| `RESET_B max_transition` | - | 4.000000e-10 | 4.000000e-10 | - | 5.169879e-26 | 2.200000e-11 | OK |  |
| `RESET_B<-CLK recovery_rising constraint rise @ (3e-10, 3e-10)` | 1,1 | 3.914060e-10 | 3.907096e-10 | inf | 6.964109e-13 | 2.453548e-11 | OK |  |
| `RESET_B<-CLK removal_rising constraint rise @ (3e-10, 3e-10)` | 1,1 | -3.898440e-10 | -3.898440e-10 | - | -5.169879e-26 | 2.449220e-11 | OK |  |
| `RESET_B min_pulse_width fall @ (5e-11)` | 0 | 2.283690e-10 | 2.278000e-10 | - | 5.690383e-13 | 1.639000e-11 | OK | 2; best CLK=1 = 1.754484e-10; worst CLK=0 = 2.278000e-10 |
| `RESET_B internal_power rise when !CLK&!IQ1&!IQ2&!IQ3 @ (4e-10)` | 2 | 3.780230e-14 | 3.780302e-14 | - | -7.180000e-19 | 1.712121e-15 | OK |  |
| `RESET_B internal_power fall when !CLK&!IQ1&!IQ2&!IQ3 @ (4e-10)` | 2 | 6.618850e-14 | 6.618922e-14 | - | -7.220000e-19 | 2.847569e-15 | OK |  |
| `RESET_B internal_power rise when CLK&!IQ1&!IQ2&!IQ3 @ (4e-10)` | 2 | 1.820840e-16 | 2.837498e-16 | - | -1.016658e-16 | 2.113500e-16 | OK |  |
| `RESET_B internal_power fall when CLK&!IQ1&!IQ2&!IQ3 @ (4e-10)` | 2 | 1.886080e-14 | 1.885970e-14 | - | 1.102000e-18 | 9.543879e-16 | OK |  |
| `P max_capacitance` | - | 7.444470e-14 | 7.448442e-14 | - | -3.972481e-17 | 3.824221e-15 | OK |  |
| `P<-CLK rising_edge delay rise @ (4e-10, 1e-13)` | 2,3 | 6.999670e-10 | 6.986300e-10 | - | 1.337000e-12 | 2.295890e-11 | OK |  |
| `P<-CLK rising_edge transition rise @ (4e-10, 1e-13)` | 2,3 | 4.919000e-10 | 4.918000e-10 | - | 1.000000e-13 | 1.575400e-11 | OK |  |
| `P<-CLK rising_edge delay fall @ (4e-10, 1e-13)` | 2,3 | 7.036330e-10 | 7.026333e-10 | - | 9.996667e-13 | 2.307900e-11 | OK |  |
| `P<-CLK rising_edge transition fall @ (4e-10, 1e-13)` | 2,3 | 5.303000e-10 | 5.302000e-10 | - | 1.000000e-13 | 1.690600e-11 | OK |  |
| `P<-RESET_B clear delay fall @ (2e-11, 1e-15)` | 0,0 | 3.950300e-10 | 3.952000e-10 | - | -1.700000e-13 | 1.385600e-11 | OK | 2; best CLK=1 = 3.512500e-10; worst CLK=0 = 3.952000e-10 |
| `P<-RESET_B clear transition fall @ (2e-11, 1e-15)` | 0,0 | 1.921000e-11 | 1.930000e-11 | - | -9.000000e-14 | 1.579000e-12 | OK | 2; best CLK=1 = 1.928000e-11; worst CLK=0 = 1.930000e-11 |
| `P<-CLK internal_power rise @ (4e-10, 1e-13)` | 2,3 | 5.431140e-14 | 5.403288e-14 | - | 2.785200e-16 | 2.361315e-15 | OK |  |
| `P<-CLK internal_power fall @ (4e-10, 1e-13)` | 2,3 | 4.578260e-14 | 4.560072e-14 | - | 1.818800e-16 | 2.024029e-15 | OK |  |
| `P<-RESET_B internal_power fall @ (2e-11, 1e-15)` | 0,0 | 2.456630e-13 | 2.456916e-13 | - | -2.860000e-17 | 1.002766e-14 | OK | 2; best CLK=1 = 1.539239e-13; worst CLK=0 = 2.456916e-13 |
