# Independent bench, fixed list: irqsync_sync2r_x1 at slow

Liberty: `cells/irqsync_sync2r_x1/irqsync_sync2r_x1__slow_1p08V_125C.lib`
sha256: `0d73aa2a4054e99be1ebcdf5419de51abc5c892551331651d32df0c8dc042b71`
Run: `python -m irqsync.verify.xbench --cells irqsync_sync2r_x1 --corners typ slow fast --jobs 6 --report reports/xbench` at commit bfc5a4c887a653a3ec5b9b2ded283d2bb7299856 (with uncommitted changes), 2026-12-18
Points: 60, 59 OK, 1 FAIL

Values in SI units (s, F, J, W); slope: d(clock-to-Q excess)/d(time) at a search's answer; conditions: how many, the best and the worst (worst-over-conditions entries).

| entry | at | Liberty | simulated | slope | error | limit | verdict | conditions |
|---|---|---|---|---|---|---|---|---|
| `(cell) leakage_power when !CLK&!D&!Q&!RESET_B` | - | 3.290710e-09 | 3.290734e-09 | - | -2.408000e-14 | 6.681468e-11 | OK |  |
| `(cell) leakage_power when !CLK&!D&!Q&RESET_B` | - | 4.383940e-09 | 4.383952e-09 | - | -1.220000e-14 | 8.867904e-11 | OK |  |
| `(cell) leakage_power when !CLK&!D&Q&RESET_B` | - | 4.295690e-09 | 4.295702e-09 | - | -1.216000e-14 | 8.691404e-11 | OK |  |
| `(cell) leakage_power when !CLK&D&!Q&!RESET_B` | - | 3.325370e-09 | 3.325374e-09 | - | -4.000000e-15 | 6.750748e-11 | OK |  |
| `(cell) leakage_power when !CLK&D&!Q&RESET_B` | - | 4.480950e-09 | 4.480959e-09 | - | -9.420000e-15 | 9.061919e-11 | OK |  |
| `(cell) leakage_power when !CLK&D&Q&RESET_B` | - | 4.392700e-09 | 4.392714e-09 | - | -1.370000e-14 | 8.885427e-11 | OK |  |
| `(cell) leakage_power when CLK&!D&!Q&!RESET_B` | - | 2.996470e-09 | 2.996482e-09 | - | -1.160000e-14 | 6.092963e-11 | OK |  |
| `(cell) leakage_power when CLK&!D&!Q&RESET_B` | - | 3.691880e-09 | 3.691891e-09 | - | -1.144000e-14 | 7.483783e-11 | OK |  |
| `(cell) leakage_power when CLK&!D&Q&RESET_B` | - | 3.679390e-09 | 3.679403e-09 | - | -1.340000e-14 | 7.458807e-11 | OK |  |
| `(cell) leakage_power when CLK&D&!Q&!RESET_B` | - | 3.031120e-09 | 3.031129e-09 | - | -9.080000e-15 | 6.162258e-11 | OK |  |
| `(cell) leakage_power when CLK&D&!Q&RESET_B` | - | 3.634930e-09 | 3.634944e-09 | - | -1.412000e-14 | 7.369888e-11 | OK |  |
| `(cell) leakage_power when CLK&D&Q&RESET_B` | - | 3.622440e-09 | 3.622453e-09 | - | -1.284000e-14 | 7.344906e-11 | OK |  |
| `(cell) cell_leakage_power` | - | 3.735470e-09 | 3.735478e-09 | - | -8.170000e-15 | 7.570956e-11 | OK |  |
| `CLK capacitance` | - | 8.320170e-15 | 8.327167e-15 | - | -6.996667e-18 | 2.698150e-16 | OK | 60; best 20 ps rise CLK=0 D=0 RESET_B=0 IQ1=0 IQ2=0 = 6.333398e-15; worst 400 ps rise CLK=0 D=0 RESET_B=1 IQ1=0 IQ2=0 = 8.327167e-15 |
| `CLK capacitance rise` | - | 8.320170e-15 | 8.327167e-15 | - | -6.996667e-18 | 2.698150e-16 | OK | 30; best 20 ps rise CLK=0 D=0 RESET_B=0 IQ1=0 IQ2=0 = 6.333398e-15; worst 400 ps rise CLK=0 D=0 RESET_B=1 IQ1=0 IQ2=0 = 8.327167e-15 |
| `CLK capacitance fall` | - | 8.297970e-15 | 8.306519e-15 | - | -8.548519e-18 | 2.691956e-16 | OK | 30; best 100 ps fall CLK=1 D=1 RESET_B=0 IQ1=0 IQ2=0 = 6.506648e-15; worst 400 ps fall CLK=1 D=0 RESET_B=1 IQ1=1 IQ2=1 = 8.306519e-15 |
| `CLK max_transition` | - | 4.000000e-10 | 4.000000e-10 | - | 5.169879e-26 | 2.200000e-11 | OK |  |
| `CLK minimum_period` | - | 1.264320e-09 | 1.273969e-09 | - | -9.648625e-12 | 4.321906e-11 | OK |  |
| `CLK min_pulse_width rise @ (5e-11)` | 0 | 1.137700e-10 | 1.156116e-10 | - | -1.841576e-12 | 1.078058e-11 | OK | 2; best new 1 = 9.839651e-11; worst new 0 = 1.156116e-10 |
| `CLK min_pulse_width fall @ (5e-11)` | 0 | 6.215010e-10 | 6.250057e-10 | - | -3.504691e-12 | 3.710939e-11 | OK | 2; best new 1 = 6.162440e-10; worst new 0 = 6.250057e-10 |
| `CLK internal_power rise when !RESET_B\|(!((IQ1)^(IQ2))) @ (4e-10)` | 2 | 1.058180e-14 | 1.058710e-14 | - | -5.303200e-18 | 6.234841e-16 | OK |  |
| `CLK internal_power fall when !RESET_B\|(!((IQ1)^(IQ2))) @ (4e-10)` | 2 | 2.718580e-14 | 2.716359e-14 | - | 2.221240e-17 | 1.286544e-15 | OK |  |
| `CLK internal_power fall when !(!RESET_B\|(!((IQ1)^(IQ2)))) @ (4e-10)` | 2 | 6.488660e-14 | 6.489004e-14 | - | -3.445000e-18 | 2.795602e-15 | OK |  |
| `D capacitance` | - | 2.231280e-15 | 2.231287e-15 | - | -7.037037e-21 | 8.693861e-17 | OK | 60; best 20 ps rise CLK=0 D=0 RESET_B=1 IQ1=1 IQ2=1 = 2.176731e-15; worst 400 ps fall CLK=1 D=1 RESET_B=1 IQ1=1 IQ2=0 = 2.231287e-15 |
| `D capacitance rise` | - | 2.228380e-15 | 2.230491e-15 | - | -2.110741e-18 | 8.691472e-17 | OK | 30; best 20 ps rise CLK=0 D=0 RESET_B=1 IQ1=1 IQ2=1 = 2.176731e-15; worst 400 ps rise CLK=0 D=0 RESET_B=0 IQ1=0 IQ2=0 = 2.230491e-15 |
| `D capacitance fall` | - | 2.231280e-15 | 2.231287e-15 | - | -7.037037e-21 | 8.693861e-17 | OK | 30; best 20 ps fall CLK=0 D=1 RESET_B=1 IQ1=0 IQ2=1 = 2.184981e-15; worst 400 ps fall CLK=1 D=1 RESET_B=1 IQ1=1 IQ2=0 = 2.231287e-15 |
| `D max_transition` | - | 4.000000e-10 | 4.000000e-10 | - | 5.169879e-26 | 2.200000e-11 | OK |  |
| `D<-CLK setup_rising constraint rise @ (3e-10, 3e-10)` | 1,1 | 4.375000e-10 | 4.323730e-10 | inf | 5.126953e-12 | 2.661865e-11 | OK |  |
| `D<-CLK setup_rising constraint fall @ (3e-10, 3e-10)` | 1,1 | 3.875000e-10 | 3.847266e-10 | inf | 2.773437e-12 | 2.423633e-11 | OK |  |
| `D<-CLK hold_rising constraint rise @ (3e-10, 3e-10)` | 1,1 | -4.093750e-10 | -4.207422e-10 | inf | 1.136719e-11 | 2.603711e-11 | OK |  |
| `D<-CLK hold_rising constraint fall @ (3e-10, 3e-10)` | 1,1 | -3.625000e-10 | -3.739551e-10 | inf | 1.145508e-11 | 2.369775e-11 | OK |  |
| `D internal_power rise when !CLK&RESET_B @ (4e-10)` | 2 | 2.541050e-14 | 2.541251e-14 | - | -2.008000e-18 | 1.216500e-15 | OK |  |
| `D internal_power fall when !CLK&RESET_B @ (4e-10)` | 2 | 2.910090e-14 | 2.910141e-14 | - | -5.100000e-19 | 1.364056e-15 | OK |  |
| `D internal_power rise when !CLK&!RESET_B @ (4e-10)` | 2 | 4.331070e-15 | 4.314762e-15 | - | 1.630800e-17 | 3.725905e-16 | OK |  |
| `D internal_power fall when !CLK&!RESET_B @ (4e-10)` | 2 | 6.034860e-15 | 6.038874e-15 | - | -4.014000e-18 | 4.415550e-16 | OK |  |
| `D internal_power rise when CLK&RESET_B @ (4e-10)` | 2 | 4.232710e-15 | 4.170720e-15 | - | 6.199030e-17 | 3.668288e-16 | OK |  |
| `D internal_power fall when CLK&RESET_B @ (4e-10)` | 2 | 6.033820e-15 | 6.039417e-15 | - | -5.596700e-18 | 4.415767e-16 | OK |  |
| `D internal_power rise when CLK&!RESET_B @ (4e-10)` | 2 | 4.329310e-15 | 4.364896e-15 | - | -3.558560e-17 | 3.745958e-16 | OK |  |
| `D internal_power fall when CLK&!RESET_B @ (4e-10)` | 2 | 6.034310e-15 | 6.065928e-15 | - | -3.161800e-17 | 4.426371e-16 | OK |  |
| `RESET_B capacitance` | - | 2.201430e-15 | 2.201491e-15 | - | -6.074074e-20 | 8.604472e-17 | OK | 60; best 20 ps fall CLK=0 D=1 RESET_B=1 IQ1=1 IQ2=0 = 2.140926e-15; worst 400 ps fall CLK=1 D=0 RESET_B=1 IQ1=0 IQ2=0 = 2.201491e-15 |
| `RESET_B capacitance rise` | - | 2.201430e-15 | 2.199269e-15 | - | 2.161481e-18 | 8.597806e-17 | OK | 12; best 20 ps rise CLK=0 D=1 RESET_B=0 IQ1=0 IQ2=0 = 2.142963e-15; worst 400 ps rise CLK=1 D=0 RESET_B=0 IQ1=0 IQ2=0 = 2.199269e-15 |
| `RESET_B capacitance fall` | - | 2.201190e-15 | 2.201491e-15 | - | -3.007407e-19 | 8.604472e-17 | OK | 48; best 20 ps fall CLK=0 D=1 RESET_B=1 IQ1=1 IQ2=0 = 2.140926e-15; worst 400 ps fall CLK=1 D=0 RESET_B=1 IQ1=0 IQ2=0 = 2.201491e-15 |
| `RESET_B max_transition` | - | 4.000000e-10 | 4.000000e-10 | - | 5.169879e-26 | 2.200000e-11 | OK |  |
| `RESET_B<-CLK recovery_rising constraint rise @ (3e-10, 3e-10)` | 1,1 | 7.649410e-10 | 7.550586e-10 | inf | 9.882352e-12 | 4.275293e-11 | OK |  |
| `RESET_B<-CLK removal_rising constraint rise @ (3e-10, 3e-10)` | 1,1 | -7.633790e-10 | -7.544959e-10 | - | -8.883134e-12 | 4.272479e-11 | OK |  |
| `RESET_B min_pulse_width fall @ (5e-11)` | 0 | 3.614100e-10 | 3.634289e-10 | - | -2.018930e-12 | 2.317145e-11 | OK | 2; best CLK=1 = 2.779609e-10; worst CLK=0 = 3.634289e-10 |
| `RESET_B internal_power rise when !CLK&!IQ1&!IQ2 @ (4e-10)` | 2 | 3.629820e-14 | 3.648370e-14 | - | -1.854960e-16 | 1.659348e-15 | OK |  |
| `RESET_B internal_power fall when !CLK&!IQ1&!IQ2 @ (4e-10)` | 2 | 2.842180e-14 | 2.845076e-14 | - | -2.896400e-17 | 1.338031e-15 | OK |  |
| `RESET_B internal_power rise when CLK&!IQ1&!IQ2 @ (4e-10)` | 2 | -7.486480e-17 | 1.329009e-16 | - | -2.077657e-16 | 2.053160e-16 | FAIL |  |
| `RESET_B internal_power fall when CLK&!IQ1&!IQ2 @ (4e-10)` | 2 | 6.993420e-15 | 7.012516e-15 | - | -1.909560e-17 | 4.805006e-16 | OK |  |
| `Q max_capacitance` | - | 4.324780e-14 | 4.366330e-14 | - | -4.154958e-16 | 2.283165e-15 | OK |  |
| `Q<-CLK rising_edge delay rise @ (4e-10, 1e-13)` | 2,3 | 9.664000e-10 | 9.658400e-10 | - | 5.600000e-13 | 3.097520e-11 | OK |  |
| `Q<-CLK rising_edge transition rise @ (4e-10, 1e-13)` | 2,3 | 8.843000e-10 | 8.843000e-10 | - | 5.169879e-25 | 2.752900e-11 | OK |  |
| `Q<-CLK rising_edge delay fall @ (4e-10, 1e-13)` | 2,3 | 7.867000e-10 | 7.864333e-10 | - | 2.666667e-13 | 2.559300e-11 | OK |  |
| `Q<-CLK rising_edge transition fall @ (4e-10, 1e-13)` | 2,3 | 5.387000e-10 | 5.387000e-10 | - | 6.203855e-25 | 1.716100e-11 | OK |  |
| `Q<-RESET_B clear delay fall @ (2e-11, 1e-15)` | 0,0 | 5.362700e-10 | 5.362000e-10 | - | 7.000000e-14 | 1.808600e-11 | OK | 2; best CLK=1 = 5.146000e-10; worst CLK=0 = 5.362000e-10 |
| `Q<-RESET_B clear transition fall @ (2e-11, 1e-15)` | 0,0 | 5.381000e-11 | 5.383000e-11 | - | -2.000000e-14 | 2.614900e-12 | OK | 2; best CLK=0 = 5.380000e-11; worst CLK=1 = 5.383000e-11 |
| `Q<-CLK internal_power rise @ (4e-10, 1e-13)` | 2,3 | 1.715800e-14 | 1.714176e-14 | - | 1.624000e-17 | 8.856704e-16 | OK |  |
| `Q<-CLK internal_power fall @ (4e-10, 1e-13)` | 2,3 | 1.774380e-14 | 1.766059e-14 | - | 8.320800e-17 | 9.064237e-16 | OK |  |
| `Q<-RESET_B internal_power fall @ (2e-11, 1e-15)` | 0,0 | 7.655820e-14 | 7.642372e-14 | - | 1.344840e-16 | 3.256949e-15 | OK | 2; best CLK=1 = 6.635326e-14; worst CLK=0 = 7.642372e-14 |
