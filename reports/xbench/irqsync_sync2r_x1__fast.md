# Independent bench, fixed list: irqsync_sync2r_x1 at fast

Liberty: `cells/irqsync_sync2r_x1/irqsync_sync2r_x1__fast_1p32V_m40C.lib`
sha256: `8962c943ecf00b1be26e032541331b39f8bd8afafa6c82fb214d5d3837d8a84b`
Run: `python -m irqsync.verify.xbench --cells irqsync_sync2r_x1 irqsync_sync2r_x2 irqsync_sync2s_x1 irqsync_sync2s_x2 irqsync_sync3r_x1 irqsync_sync3r_x1_dh irqsync_sync3r_x2 irqsync_sync3s_x1 irqsync_sync3s_x2 irqsync_togglesync --corners fast --jobs 2 --report reports/xbench --run-dir /tmp/xbfull/rC` at commit 35715bdcda152b079d4a7be87b112826adec623d, 2026-12-17
Points: 60, 60 OK, 0 FAIL

Values in SI units (s, F, J, W); slope: d(clock-to-Q excess)/d(time) at a search's answer; conditions: how many, the best and the worst (worst-over-conditions entries).

| entry | at | Liberty | simulated | slope | error | limit | verdict | conditions |
|---|---|---|---|---|---|---|---|---|
| `(cell) leakage_power when !CLK&!D&!Q&!RESET_B` | - | 1.238050e-09 | 1.238014e-09 | - | 3.559600e-14 | 2.576029e-11 | OK |  |
| `(cell) leakage_power when !CLK&!D&!Q&RESET_B` | - | 1.307920e-09 | 1.307895e-09 | - | 2.499400e-14 | 2.715790e-11 | OK |  |
| `(cell) leakage_power when !CLK&!D&Q&RESET_B` | - | 1.272150e-09 | 1.272128e-09 | - | 2.224200e-14 | 2.644256e-11 | OK |  |
| `(cell) leakage_power when !CLK&D&!Q&!RESET_B` | - | 1.237530e-09 | 1.237503e-09 | - | 2.670000e-14 | 2.575007e-11 | OK |  |
| `(cell) leakage_power when !CLK&D&!Q&RESET_B` | - | 1.203520e-09 | 1.203512e-09 | - | 7.888000e-15 | 2.507024e-11 | OK |  |
| `(cell) leakage_power when !CLK&D&Q&RESET_B` | - | 1.167740e-09 | 1.167733e-09 | - | 7.346000e-15 | 2.435465e-11 | OK |  |
| `(cell) leakage_power when CLK&!D&!Q&!RESET_B` | - | 1.176660e-09 | 1.176630e-09 | - | 2.982000e-14 | 2.453260e-11 | OK |  |
| `(cell) leakage_power when CLK&!D&!Q&RESET_B` | - | 1.025700e-09 | 1.025658e-09 | - | 4.152000e-14 | 2.151317e-11 | OK |  |
| `(cell) leakage_power when CLK&!D&Q&RESET_B` | - | 9.951800e-10 | 9.951526e-10 | - | 2.738000e-14 | 2.090305e-11 | OK |  |
| `(cell) leakage_power when CLK&D&!Q&!RESET_B` | - | 1.176150e-09 | 1.176119e-09 | - | 3.092400e-14 | 2.452238e-11 | OK |  |
| `(cell) leakage_power when CLK&D&!Q&RESET_B` | - | 9.857490e-10 | 9.857184e-10 | - | 3.055200e-14 | 2.071437e-11 | OK |  |
| `(cell) leakage_power when CLK&D&Q&RESET_B` | - | 9.552230e-10 | 9.552153e-10 | - | 7.706000e-15 | 2.010431e-11 | OK |  |
| `(cell) cell_leakage_power` | - | 1.145130e-09 | 1.145107e-09 | - | 2.338900e-14 | 2.390213e-11 | OK |  |
| `CLK capacitance` | - | 3.096910e-15 | 3.104333e-15 | - | -7.423333e-18 | 1.131300e-16 | OK | 60; best 20 ps rise CLK=0 D=1 RESET_B=0 IQ1=0 IQ2=0 = 2.467159e-15; worst 20 ps fall CLK=1 D=1 RESET_B=1 IQ1=0 IQ2=1 = 3.104333e-15 |
| `CLK capacitance rise` | - | 3.085670e-15 | 3.086803e-15 | - | -1.133030e-18 | 1.126041e-16 | OK | 30; best 20 ps rise CLK=0 D=1 RESET_B=0 IQ1=0 IQ2=0 = 2.467159e-15; worst 400 ps rise CLK=0 D=0 RESET_B=1 IQ1=0 IQ2=0 = 3.086803e-15 |
| `CLK capacitance fall` | - | 3.096910e-15 | 3.104333e-15 | - | -7.423333e-18 | 1.131300e-16 | OK | 30; best 100 ps fall CLK=1 D=1 RESET_B=0 IQ1=0 IQ2=0 = 2.512038e-15; worst 20 ps fall CLK=1 D=1 RESET_B=1 IQ1=0 IQ2=1 = 3.104333e-15 |
| `CLK max_transition` | - | 4.000000e-10 | 4.000000e-10 | - | 5.169879e-26 | 2.200000e-11 | OK |  |
| `CLK minimum_period` | - | 3.971350e-10 | 3.992377e-10 | - | -2.102660e-12 | 1.697713e-11 | OK |  |
| `CLK min_pulse_width rise @ (5e-11)` | 0 | 1.013180e-10 | 1.016419e-10 | - | -3.238802e-13 | 1.008209e-11 | OK | 2; best new 1 = 9.736989e-11; worst new 0 = 1.016419e-10 |
| `CLK min_pulse_width fall @ (5e-11)` | 0 | 1.995440e-10 | 1.989975e-10 | - | 5.465188e-13 | 1.494987e-11 | OK | 2; best new 1 = 1.973579e-10; worst new 0 = 1.989975e-10 |
| `CLK internal_power rise when !RESET_B\|(!((IQ1)^(IQ2))) @ (4e-10)` | 2 | 1.913390e-14 | 1.913229e-14 | - | 1.611000e-18 | 9.652916e-16 | OK |  |
| `CLK internal_power fall when !RESET_B\|(!((IQ1)^(IQ2))) @ (4e-10)` | 2 | 2.597470e-14 | 2.588239e-14 | - | 9.230940e-17 | 1.235296e-15 | OK |  |
| `CLK internal_power fall when !(!RESET_B\|(!((IQ1)^(IQ2)))) @ (4e-10)` | 2 | 7.860190e-14 | 7.860359e-14 | - | -1.691000e-18 | 3.344144e-15 | OK |  |
| `D capacitance` | - | 5.205610e-14 | 5.206129e-14 | - | -5.187879e-18 | 1.581839e-15 | OK | 60; best 20 ps rise CLK=0 D=0 RESET_B=0 IQ1=0 IQ2=0 = 4.353417e-15; worst 400 ps rise CLK=0 D=0 RESET_B=1 IQ1=0 IQ2=0 = 5.206129e-14 |
| `D capacitance rise` | - | 5.205610e-14 | 5.206129e-14 | - | -5.187879e-18 | 1.581839e-15 | OK | 30; best 20 ps rise CLK=0 D=0 RESET_B=0 IQ1=0 IQ2=0 = 4.353417e-15; worst 400 ps rise CLK=0 D=0 RESET_B=1 IQ1=0 IQ2=0 = 5.206129e-14 |
| `D capacitance fall` | - | 4.266660e-14 | 4.266652e-14 | - | 8.484848e-20 | 1.299995e-15 | OK | 30; best 20 ps fall CLK=1 D=1 RESET_B=1 IQ1=1 IQ2=0 = 4.383682e-15; worst 400 ps fall CLK=0 D=1 RESET_B=1 IQ1=0 IQ2=1 = 4.266652e-14 |
| `D max_transition` | - | 1.949270e-10 | 1.846799e-10 | - | 1.024706e-11 | 1.123400e-11 | OK |  |
| `D<-CLK setup_rising constraint rise @ (3e-10, 3e-10)` | 1,1 | 6.406250e-11 | 6.318115e-11 | inf | 8.813477e-13 | 8.159058e-12 | OK |  |
| `D<-CLK setup_rising constraint fall @ (3e-10, 3e-10)` | 1,1 | 8.906250e-11 | 8.722168e-11 | inf | 1.840820e-12 | 9.361084e-12 | OK |  |
| `D<-CLK hold_rising constraint rise @ (3e-10, 3e-10)` | 1,1 | -5.625000e-11 | -5.538086e-11 | inf | -8.691406e-13 | 7.769043e-12 | OK |  |
| `D<-CLK hold_rising constraint fall @ (3e-10, 3e-10)` | 1,1 | -8.281250e-11 | -8.281250e-11 | inf | 0.000000e+00 | 9.140625e-12 | OK |  |
| `D internal_power rise when !CLK&RESET_B @ (4e-10)` | 2 | 1.796020e-14 | 1.795844e-14 | - | 1.765000e-18 | 9.183374e-16 | OK |  |
| `D internal_power fall when !CLK&RESET_B @ (4e-10)` | 2 | 9.368770e-14 | 9.368545e-14 | - | 2.251000e-18 | 3.947418e-15 | OK |  |
| `D internal_power rise when !CLK&!RESET_B @ (4e-10)` | 2 | 4.069770e-16 | 4.036692e-16 | - | 3.307800e-18 | 2.161468e-16 | OK |  |
| `D internal_power fall when !CLK&!RESET_B @ (4e-10)` | 2 | 8.511860e-15 | 8.514818e-15 | - | -2.958400e-18 | 5.405927e-16 | OK |  |
| `D internal_power rise when CLK&RESET_B @ (4e-10)` | 2 | 4.096800e-16 | 4.097564e-16 | - | -7.638000e-20 | 2.163903e-16 | OK |  |
| `D internal_power fall when CLK&RESET_B @ (4e-10)` | 2 | 8.515760e-15 | 8.513980e-15 | - | 1.779800e-18 | 5.405592e-16 | OK |  |
| `D internal_power rise when CLK&!RESET_B @ (4e-10)` | 2 | 4.067370e-16 | 4.157736e-16 | - | -9.036600e-18 | 2.166309e-16 | OK |  |
| `D internal_power fall when CLK&!RESET_B @ (4e-10)` | 2 | 8.511700e-15 | 8.519386e-15 | - | -7.685600e-18 | 5.407754e-16 | OK |  |
| `RESET_B capacitance` | - | 2.386570e-15 | 2.374485e-15 | - | 1.208515e-17 | 9.123455e-17 | OK | 60; best 20 ps rise CLK=0 D=1 RESET_B=0 IQ1=0 IQ2=0 = 2.321758e-15; worst 400 ps fall CLK=0 D=1 RESET_B=1 IQ1=1 IQ2=0 = 2.374485e-15 |
| `RESET_B capacitance rise` | - | 2.373730e-15 | 2.373727e-15 | - | 2.727273e-21 | 9.121182e-17 | OK | 12; best 20 ps rise CLK=0 D=1 RESET_B=0 IQ1=0 IQ2=0 = 2.321758e-15; worst 400 ps rise CLK=0 D=1 RESET_B=0 IQ1=0 IQ2=0 = 2.373727e-15 |
| `RESET_B capacitance fall` | - | 2.386570e-15 | 2.374485e-15 | - | 1.208515e-17 | 9.123455e-17 | OK | 48; best 20 ps fall CLK=1 D=0 RESET_B=1 IQ1=1 IQ2=1 = 2.323212e-15; worst 400 ps fall CLK=0 D=1 RESET_B=1 IQ1=1 IQ2=0 = 2.374485e-15 |
| `RESET_B max_transition` | - | 4.000000e-10 | 4.000000e-10 | - | 5.169879e-26 | 2.200000e-11 | OK |  |
| `RESET_B<-CLK recovery_rising constraint rise @ (3e-10, 3e-10)` | 1,1 | 3.313480e-10 | 3.306985e-10 | inf | 6.494906e-13 | 2.153493e-11 | OK |  |
| `RESET_B<-CLK removal_rising constraint rise @ (3e-10, 3e-10)` | 1,1 | -3.300780e-10 | -3.300780e-10 | - | 0.000000e+00 | 2.150390e-11 | OK |  |
| `RESET_B min_pulse_width fall @ (5e-11)` | 0 | 2.000160e-10 | 1.994691e-10 | - | 5.468875e-13 | 1.497346e-11 | OK | 2; best CLK=1 = 1.546243e-10; worst CLK=0 = 1.994691e-10 |
| `RESET_B internal_power rise when !CLK&!IQ1&!IQ2 @ (4e-10)` | 2 | 2.910110e-14 | 2.910184e-14 | - | -7.420000e-19 | 1.364074e-15 | OK |  |
| `RESET_B internal_power fall when !CLK&!IQ1&!IQ2 @ (4e-10)` | 2 | 5.300460e-14 | 5.300519e-14 | - | -5.940000e-19 | 2.320208e-15 | OK |  |
| `RESET_B internal_power rise when CLK&!IQ1&!IQ2 @ (4e-10)` | 2 | 3.021320e-16 | 4.044902e-16 | - | -1.023582e-16 | 2.161796e-16 | OK |  |
| `RESET_B internal_power fall when CLK&!IQ1&!IQ2 @ (4e-10)` | 2 | 1.462820e-14 | 1.462778e-14 | - | 4.220000e-19 | 7.851111e-16 | OK |  |
| `Q max_capacitance` | - | 1.000000e-13 | 1.000000e-13 | - | 0.000000e+00 | 5.100000e-15 | OK |  |
| `Q<-CLK rising_edge delay rise @ (4e-10, 1e-13)` | 2,3 | 5.327000e-10 | 5.318100e-10 | - | 8.900000e-13 | 1.795430e-11 | OK |  |
| `Q<-CLK rising_edge transition rise @ (4e-10, 1e-13)` | 2,3 | 3.909000e-10 | 3.908000e-10 | - | 1.000000e-13 | 1.272400e-11 | OK |  |
| `Q<-CLK rising_edge delay fall @ (4e-10, 1e-13)` | 2,3 | 4.834000e-10 | 4.830333e-10 | - | 3.666667e-13 | 1.649100e-11 | OK |  |
| `Q<-CLK rising_edge transition fall @ (4e-10, 1e-13)` | 2,3 | 3.220000e-10 | 3.219000e-10 | - | 1.000000e-13 | 1.065700e-11 | OK |  |
| `Q<-RESET_B clear delay fall @ (2e-11, 1e-15)` | 0,0 | 2.811800e-10 | 2.812000e-10 | - | -2.000000e-14 | 1.043600e-11 | OK | 2; best CLK=1 = 2.497600e-10; worst CLK=0 = 2.812000e-10 |
| `Q<-RESET_B clear transition fall @ (2e-11, 1e-15)` | 0,0 | 2.349000e-11 | 2.360000e-11 | - | -1.100000e-13 | 1.708000e-12 | OK | 2; best CLK=1 = 2.339000e-11; worst CLK=0 = 2.360000e-11 |
| `Q<-CLK internal_power rise @ (4e-10, 1e-13)` | 2,3 | 3.390950e-14 | 3.383292e-14 | - | 7.658000e-17 | 1.553317e-15 | OK |  |
| `Q<-CLK internal_power fall @ (4e-10, 1e-13)` | 2,3 | 3.236320e-14 | 3.223334e-14 | - | 1.298560e-16 | 1.489334e-15 | OK |  |
| `Q<-RESET_B internal_power fall @ (2e-11, 1e-15)` | 0,0 | 1.650450e-13 | 1.650713e-13 | - | -2.628000e-17 | 6.802851e-15 | OK | 2; best CLK=1 = 1.330837e-13; worst CLK=0 = 1.650713e-13 |
