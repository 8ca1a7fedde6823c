# Independent bench, fixed list: irqsync_sync3s_x2 at fast

Liberty: `cells/irqsync_sync3s_x2/irqsync_sync3s_x2__fast_1p32V_m40C.lib`
sha256: `7cbabc034db45c09d45d568ada3f91a7d5f7c37e5079a2229db6d1d8d0d11cb7`
Run: `python -m irqsync.verify.xbench --cells irqsync_sync2r_x1 irqsync_sync2r_x2 irqsync_sync2s_x1 irqsync_sync2s_x2 irqsync_sync3r_x1 irqsync_sync3r_x1_dh irqsync_sync3r_x2 irqsync_sync3s_x1 irqsync_sync3s_x2 irqsync_togglesync --corners fast --jobs 2 --report reports/xbench --run-dir /tmp/xbfull/rC` at commit 35715bdcda152b079d4a7be87b112826adec623d, 2026-12-17
Points: 60, 60 OK, 0 FAIL

Values in SI units (s, F, J, W); slope: d(clock-to-Q excess)/d(time) at a search's answer; conditions: how many, the best and the worst (worst-over-conditions entries).

| entry | at | Liberty | simulated | slope | error | limit | verdict | conditions |
|---|---|---|---|---|---|---|---|---|
| `(cell) leakage_power when !CLK&!D&!Q&SET_B` | - | 1.956840e-09 | 1.956858e-09 | - | -1.842000e-14 | 4.013717e-11 | OK |  |
| `(cell) leakage_power when !CLK&!D&Q&!SET_B` | - | 1.821170e-09 | 1.821189e-09 | - | -1.948000e-14 | 3.742379e-11 | OK |  |
| `(cell) leakage_power when !CLK&!D&Q&SET_B` | - | 1.873510e-09 | 1.873523e-09 | - | -1.319000e-14 | 3.847046e-11 | OK |  |
| `(cell) leakage_power when !CLK&D&!Q&SET_B` | - | 1.844480e-09 | 1.844510e-09 | - | -2.992000e-14 | 3.789020e-11 | OK |  |
| `(cell) leakage_power when !CLK&D&Q&!SET_B` | - | 1.741770e-09 | 1.741799e-09 | - | -2.940000e-14 | 3.583599e-11 | OK |  |
| `(cell) leakage_power when !CLK&D&Q&SET_B` | - | 1.761150e-09 | 1.761180e-09 | - | -2.964000e-14 | 3.622359e-11 | OK |  |
| `(cell) leakage_power when CLK&!D&!Q&SET_B` | - | 1.585190e-09 | 1.585208e-09 | - | -1.780000e-14 | 3.270416e-11 | OK |  |
| `(cell) leakage_power when CLK&!D&Q&!SET_B` | - | 1.759780e-09 | 1.759766e-09 | - | 1.408000e-14 | 3.619532e-11 | OK |  |
| `(cell) leakage_power when CLK&!D&Q&SET_B` | - | 1.496930e-09 | 1.496925e-09 | - | 4.790000e-15 | 3.093850e-11 | OK |  |
| `(cell) leakage_power when CLK&D&!Q&SET_B` | - | 1.545230e-09 | 1.545241e-09 | - | -1.051000e-14 | 3.190481e-11 | OK |  |
| `(cell) leakage_power when CLK&D&Q&!SET_B` | - | 1.680390e-09 | 1.680371e-09 | - | 1.944000e-14 | 3.460741e-11 | OK |  |
| `(cell) leakage_power when CLK&D&Q&SET_B` | - | 1.456970e-09 | 1.456992e-09 | - | -2.224000e-14 | 3.013984e-11 | OK |  |
| `(cell) cell_leakage_power` | - | 1.710280e-09 | 1.710297e-09 | - | -1.685750e-14 | 3.520594e-11 | OK |  |
| `CLK capacitance` | - | 3.095720e-15 | 3.100773e-15 | - | -5.052727e-18 | 1.130232e-16 | OK | 108; best 20 ps rise CLK=0 D=1 SET_B=0 IQ1=1 IQ2=1 IQ3=1 = 2.466924e-15; worst 400 ps fall CLK=1 D=0 SET_B=1 IQ1=1 IQ2=0 IQ3=1 = 3.100773e-15 |
| `CLK capacitance rise` | - | 3.083480e-15 | 3.090992e-15 | - | -7.512424e-18 | 1.127298e-16 | OK | 54; best 20 ps rise CLK=0 D=1 SET_B=0 IQ1=1 IQ2=1 IQ3=1 = 2.466924e-15; worst 20 ps rise CLK=0 D=1 SET_B=1 IQ1=1 IQ2=1 IQ3=1 = 3.090992e-15 |
| `CLK capacitance fall` | - | 3.095720e-15 | 3.100773e-15 | - | -5.052727e-18 | 1.130232e-16 | OK | 54; best 20 ps fall CLK=1 D=0 SET_B=0 IQ1=1 IQ2=1 IQ3=1 = 2.502470e-15; worst 400 ps fall CLK=1 D=0 SET_B=1 IQ1=1 IQ2=0 IQ3=1 = 3.100773e-15 |
| `CLK max_transition` | - | 4.000000e-10 | 4.000000e-10 | - | 5.169879e-26 | 2.200000e-11 | OK |  |
| `CLK minimum_period` | - | 4.843750e-10 | 4.820679e-10 | - | 2.307129e-12 | 1.946204e-11 | OK |  |
| `CLK min_pulse_width rise @ (5e-11)` | 0 | 1.123860e-10 | 1.186034e-10 | - | -6.217359e-12 | 1.093017e-11 | OK | 2; best new 1 = 1.143710e-10; worst new 0 = 1.186034e-10 |
| `CLK min_pulse_width fall @ (5e-11)` | 0 | 2.424320e-10 | 2.418520e-10 | - | 5.800250e-13 | 1.709260e-11 | OK | 2; best new 1 = 2.412720e-10; worst new 0 = 2.418520e-10 |
| `CLK internal_power rise when !SET_B\|(!((IQ2)^(IQ3))) @ (4e-10)` | 2 | 3.689910e-14 | 3.689929e-14 | - | -1.945200e-19 | 1.675972e-15 | OK |  |
| `CLK internal_power fall when !SET_B\|(!((IQ2)^(IQ3))) @ (4e-10)` | 2 | 5.653010e-14 | 5.647664e-14 | - | 5.345516e-17 | 2.459066e-15 | OK |  |
| `CLK internal_power fall when !(!SET_B\|(!((IQ2)^(IQ3)))) @ (4e-10)` | 2 | 1.166810e-13 | 1.166838e-13 | - | -2.825500e-18 | 4.867353e-15 | OK |  |
| `D capacitance` | - | 5.207090e-14 | 5.207561e-14 | - | -4.706061e-18 | 1.582268e-15 | OK | 108; best 20 ps rise CLK=1 D=0 SET_B=1 IQ1=0 IQ2=1 IQ3=1 = 4.337061e-15; worst 400 ps rise CLK=0 D=0 SET_B=1 IQ1=0 IQ2=1 IQ3=0 = 5.207561e-14 |
| `D capacitance rise` | - | 5.207090e-14 | 5.207561e-14 | - | -4.706061e-18 | 1.582268e-15 | OK | 54; best 20 ps rise CLK=1 D=0 SET_B=1 IQ1=0 IQ2=1 IQ3=1 = 4.337061e-15; worst 400 ps rise CLK=0 D=0 SET_B=1 IQ1=0 IQ2=1 IQ3=0 = 5.207561e-14 |
| `D capacitance fall` | - | 4.269450e-14 | 4.269462e-14 | - | -1.212121e-19 | 1.300839e-15 | OK | 54; best 20 ps fall CLK=1 D=1 SET_B=1 IQ1=0 IQ2=1 IQ3=1 = 4.368144e-15; worst 400 ps fall CLK=0 D=1 SET_B=1 IQ1=0 IQ2=1 IQ3=1 = 4.269462e-14 |
| `D max_transition` | - | 1.901360e-10 | 1.821625e-10 | - | 7.973491e-12 | 1.110813e-11 | OK |  |
| `D<-CLK setup_rising constraint rise @ (3e-10, 3e-10)` | 1,1 | 4.531250e-11 | 4.360840e-11 | inf | 1.704102e-12 | 7.180420e-12 | OK |  |
| `D<-CLK setup_rising constraint fall @ (3e-10, 3e-10)` | 1,1 | 7.500000e-11 | 7.500000e-11 | inf | 0.000000e+00 | 8.750000e-12 | OK |  |
| `D<-CLK hold_rising constraint rise @ (3e-10, 3e-10)` | 1,1 | -3.593750e-11 | -3.510010e-11 | inf | -8.374023e-13 | 6.755005e-12 | OK |  |
| `D<-CLK hold_rising constraint fall @ (3e-10, 3e-10)` | 1,1 | -7.031250e-11 | -6.942139e-11 | inf | -8.911133e-13 | 8.471069e-12 | OK |  |
| `D internal_power rise when !CLK&SET_B @ (4e-10)` | 2 | 1.755030e-14 | 1.754862e-14 | - | 1.675500e-18 | 9.019450e-16 | OK |  |
| `D internal_power fall when !CLK&SET_B @ (4e-10)` | 2 | 9.495960e-14 | 9.495818e-14 | - | 1.423500e-18 | 3.998327e-15 | OK |  |
| `D internal_power rise when !CLK&!SET_B @ (4e-10)` | 2 | 4.118940e-16 | 4.086614e-16 | - | 3.232560e-18 | 2.163465e-16 | OK |  |
| `D internal_power fall when !CLK&!SET_B @ (4e-10)` | 2 | 8.502380e-15 | 8.505262e-15 | - | -2.881600e-18 | 5.402105e-16 | OK |  |
| `D internal_power rise when CLK&SET_B @ (4e-10)` | 2 | 4.162970e-16 | 4.133804e-16 | - | 2.916560e-18 | 2.165352e-16 | OK |  |
| `D internal_power fall when CLK&SET_B @ (4e-10)` | 2 | 8.504690e-15 | 8.505623e-15 | - | -9.329500e-19 | 5.402249e-16 | OK |  |
| `D internal_power rise when CLK&!SET_B @ (4e-10)` | 2 | 4.116900e-16 | 4.207355e-16 | - | -9.045480e-18 | 2.168294e-16 | OK |  |
| `D internal_power fall when CLK&!SET_B @ (4e-10)` | 2 | 8.502230e-15 | 8.506964e-15 | - | -4.734400e-18 | 5.402786e-16 | OK |  |
| `SET_B capacitance` | - | 2.374270e-15 | 2.377833e-15 | - | -3.563333e-18 | 9.133500e-17 | OK | 108; best 20 ps fall CLK=0 D=0 SET_B=1 IQ1=0 IQ2=0 IQ3=0 = 2.323773e-15; worst 20 ps fall CLK=0 D=1 SET_B=1 IQ1=1 IQ2=1 IQ3=1 = 2.377833e-15 |
| `SET_B capacitance rise` | - | 2.374270e-15 | 2.371894e-15 | - | 2.376061e-18 | 9.115682e-17 | OK | 12; best 20 ps rise CLK=0 D=1 SET_B=0 IQ1=1 IQ2=1 IQ3=1 = 2.324356e-15; worst 400 ps rise CLK=1 D=0 SET_B=0 IQ1=1 IQ2=1 IQ3=1 = 2.371894e-15 |
| `SET_B capacitance fall` | - | 2.372770e-15 | 2.377833e-15 | - | -5.063333e-18 | 9.133500e-17 | OK | 96; best 20 ps fall CLK=0 D=0 SET_B=1 IQ1=0 IQ2=0 IQ3=0 = 2.323773e-15; worst 20 ps fall CLK=0 D=1 SET_B=1 IQ1=1 IQ2=1 IQ3=1 = 2.377833e-15 |
| `SET_B max_transition` | - | 4.000000e-10 | 4.000000e-10 | - | 5.169879e-26 | 2.200000e-11 | OK |  |
| `SET_B<-CLK recovery_rising constraint rise @ (3e-10, 3e-10)` | 1,1 | 3.884770e-10 | 3.877829e-10 | inf | 6.941227e-13 | 2.438914e-11 | OK |  |
| `SET_B<-CLK removal_rising constraint rise @ (3e-10, 3e-10)` | 1,1 | -3.881840e-10 | -3.874901e-10 | - | -6.938937e-13 | 2.437451e-11 | OK |  |
| `SET_B min_pulse_width fall @ (5e-11)` | 0 | 2.469080e-10 | 2.527432e-10 | - | -5.835219e-12 | 1.763716e-11 | OK | 2; best CLK=1 = 1.903064e-10; worst CLK=0 = 2.527432e-10 |
| `SET_B internal_power rise when !CLK&IQ1&IQ2&IQ3 @ (4e-10)` | 2 | 4.911160e-14 | 4.911304e-14 | - | -1.442000e-18 | 2.164522e-15 | OK |  |
| `SET_B internal_power fall when !CLK&IQ1&IQ2&IQ3 @ (4e-10)` | 2 | 7.386980e-14 | 7.387030e-14 | - | -5.020000e-19 | 3.154812e-15 | OK |  |
| `SET_B internal_power rise when CLK&IQ1&IQ2&IQ3 @ (4e-10)` | 2 | 2.102400e-16 | 3.118949e-16 | - | -1.016549e-16 | 2.124758e-16 | OK |  |
| `SET_B internal_power fall when CLK&IQ1&IQ2&IQ3 @ (4e-10)` | 2 | 1.821820e-14 | 1.821712e-14 | - | 1.078000e-18 | 9.286849e-16 | OK |  |
| `Q max_capacitance` | - | 1.000000e-13 | 1.000000e-13 | - | 0.000000e+00 | 5.100000e-15 | OK |  |
| `Q<-CLK rising_edge delay rise @ (4e-10, 1e-13)` | 2,3 | 4.533330e-10 | 4.524667e-10 | - | 8.663333e-13 | 1.557400e-11 | OK |  |
| `Q<-CLK rising_edge transition rise @ (4e-10, 1e-13)` | 2,3 | 2.035000e-10 | 2.034000e-10 | - | 1.000000e-13 | 7.102000e-12 | OK |  |
| `Q<-CLK rising_edge delay fall @ (4e-10, 1e-13)` | 2,3 | 4.197330e-10 | 4.194000e-10 | - | 3.330000e-13 | 1.458200e-11 | OK |  |
| `Q<-CLK rising_edge transition fall @ (4e-10, 1e-13)` | 2,3 | 1.744000e-10 | 1.742000e-10 | - | 2.000000e-13 | 6.226000e-12 | OK |  |
| `Q<-SET_B preset delay rise @ (2e-11, 1e-15)` | 0,0 | 3.131400e-10 | 3.131000e-10 | - | 4.000000e-14 | 1.139300e-11 | OK | 2; best CLK=1 = 2.494000e-10; worst CLK=0 = 3.131000e-10 |
| `Q<-SET_B preset transition rise @ (2e-11, 1e-15)` | 0,0 | 2.673000e-11 | 2.690000e-11 | - | -1.700000e-13 | 1.807000e-12 | OK | 2; best CLK=0 = 2.610000e-11; worst CLK=1 = 2.690000e-11 |
| `Q<-CLK internal_power rise @ (4e-10, 1e-13)` | 2,3 | 4.484830e-14 | 4.491828e-14 | - | -6.998000e-17 | 1.996731e-15 | OK |  |
| `Q<-CLK internal_power fall @ (4e-10, 1e-13)` | 2,3 | 4.322330e-14 | 4.300032e-14 | - | 2.229800e-16 | 1.920013e-15 | OK |  |
| `Q<-SET_B internal_power rise @ (2e-11, 1e-15)` | 0,0 | 3.057870e-13 | 3.058348e-13 | - | -4.776000e-17 | 1.243339e-14 | OK | 2; best CLK=1 = 2.138572e-13; worst CLK=0 = 3.058348e-13 |
