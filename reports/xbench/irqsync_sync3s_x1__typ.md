# Independent bench, fixed list: irqsync_sync3s_x1 at typ

Liberty: `cells/irqsync_sync3s_x1/irqsync_sync3s_x1__typ_1p20V_25C.lib`
sha256: `3941e7a88b67efadf3fc1c9175183b287a0ffbfe4c202aec8e3128f696e69a1d`
Run: `python -m irqsync.verify.xbench --cells irqsync_sync2r_x1 irqsync_sync2r_x2 irqsync_sync2s_x1 irqsync_sync2s_x2 irqsync_sync3r_x1 irqsync_sync3r_x1_dh irqsync_sync3r_x2 irqsync_sync3s_x1 irqsync_sync3s_x2 irqsync_togglesync --corners typ --jobs 2 --report reports/xbench --run-dir /tmp/xbfull/rB` at commit 35715bdcda152b079d4a7be87b112826adec623d, 2026-12-17
Points: 60, 60 OK, 0 FAIL

Values in SI units (s, F, J, W); slope: d(clock-to-Q excess)/d(time) at a search's answer; conditions: how many, the best and the worst (worst-over-conditions entries).

| entry | at | Liberty | simulated | slope | error | limit | verdict | conditions |
|---|---|---|---|---|---|---|---|---|
| `(cell) leakage_power when !CLK&!D&!Q&SET_B` | - | 9.921620e-10 | 9.921882e-10 | - | -2.620000e-14 | 2.084376e-11 | OK |  |
| `(cell) leakage_power when !CLK&!D&Q&!SET_B` | - | 9.189480e-10 | 9.189493e-10 | - | -1.320000e-15 | 1.937899e-11 | OK |  |
| `(cell) leakage_power when !CLK&!D&Q&SET_B` | - | 9.627500e-10 | 9.627793e-10 | - | -2.929000e-14 | 2.025559e-11 | OK |  |
| `(cell) leakage_power when !CLK&D&!Q&SET_B` | - | 9.672860e-10 | 9.673009e-10 | - | -1.489000e-14 | 2.034602e-11 | OK |  |
| `(cell) leakage_power when !CLK&D&Q&!SET_B` | - | 8.317450e-10 | 8.317567e-10 | - | -1.172000e-14 | 1.763513e-11 | OK |  |
| `(cell) leakage_power when !CLK&D&Q&SET_B` | - | 9.378700e-10 | 9.378839e-10 | - | -1.394000e-14 | 1.975768e-11 | OK |  |
| `(cell) leakage_power when CLK&!D&!Q&SET_B` | - | 9.573620e-10 | 9.573851e-10 | - | -2.311000e-14 | 2.014770e-11 | OK |  |
| `(cell) leakage_power when CLK&!D&Q&!SET_B` | - | 8.765160e-10 | 8.765185e-10 | - | -2.520000e-15 | 1.853037e-11 | OK |  |
| `(cell) leakage_power when CLK&!D&Q&SET_B` | - | 9.163320e-10 | 9.163511e-10 | - | -1.908000e-14 | 1.932702e-11 | OK |  |
| `(cell) leakage_power when CLK&D&!Q&SET_B` | - | 9.455370e-10 | 9.455519e-10 | - | -1.488000e-14 | 1.991104e-11 | OK |  |
| `(cell) leakage_power when CLK&D&Q&!SET_B` | - | 7.892980e-10 | 7.892927e-10 | - | 5.320000e-15 | 1.678585e-11 | OK |  |
| `(cell) leakage_power when CLK&D&Q&SET_B` | - | 9.045110e-10 | 9.045294e-10 | - | -1.843000e-14 | 1.909059e-11 | OK |  |
| `(cell) cell_leakage_power` | - | 9.166930e-10 | 9.167073e-10 | - | -1.425500e-14 | 1.933415e-11 | OK |  |
| `CLK capacitance` | - | 2.917130e-15 | 2.922383e-15 | - | -5.253333e-18 | 1.076715e-16 | OK | 108; best 20 ps rise CLK=0 D=1 SET_B=0 IQ1=1 IQ2=1 IQ3=1 = 2.296758e-15; worst 400 ps fall CLK=1 D=0 SET_B=1 IQ1=0 IQ2=0 IQ3=1 = 2.922383e-15 |
| `CLK capacitance rise` | - | 2.907280e-15 | 2.914575e-15 | - | -7.295000e-18 | 1.074373e-16 | OK | 54; best 20 ps rise CLK=0 D=1 SET_B=0 IQ1=1 IQ2=1 IQ3=1 = 2.296758e-15; worst 20 ps rise CLK=0 D=1 SET_B=1 IQ1=0 IQ2=0 IQ3=0 = 2.914575e-15 |
| `CLK capacitance fall` | - | 2.917130e-15 | 2.922383e-15 | - | -5.253333e-18 | 1.076715e-16 | OK | 54; best 20 ps fall CLK=1 D=0 SET_B=0 IQ1=1 IQ2=1 IQ3=1 = 2.310350e-15; worst 400 ps fall CLK=1 D=0 SET_B=1 IQ1=0 IQ2=0 IQ3=1 = 2.922383e-15 |
| `CLK max_transition` | - | 4.000000e-10 | 4.000000e-10 | - | 5.169879e-26 | 2.200000e-11 | OK |  |
| `CLK minimum_period` | - | 7.343750e-10 | 7.334106e-10 | - | 9.643555e-13 | 2.700232e-11 | OK |  |
| `CLK min_pulse_width rise @ (5e-11)` | 0 | 1.525070e-10 | 1.535265e-10 | - | -1.019542e-12 | 1.273457e-11 | OK | 2; best new 1 = 1.525070e-10; worst new 0 = 1.535265e-10 |
| `CLK min_pulse_width fall @ (5e-11)` | 0 | 3.669430e-10 | 3.662657e-10 | - | 6.772992e-13 | 2.331329e-11 | OK | 2; best new 0 = 3.649111e-10; worst new 1 = 3.662657e-10 |
| `CLK internal_power rise when !SET_B\|(!((IQ2)^(IQ3))) @ (4e-10)` | 2 | 2.898550e-14 | 2.898461e-14 | - | 8.944000e-19 | 1.359384e-15 | OK |  |
| `CLK internal_power fall when !SET_B\|(!((IQ2)^(IQ3))) @ (4e-10)` | 2 | 4.287990e-14 | 4.283863e-14 | - | 4.127160e-17 | 1.913545e-15 | OK |  |
| `CLK internal_power fall when !(!SET_B\|(!((IQ2)^(IQ3)))) @ (4e-10)` | 2 | 8.782320e-14 | 8.782779e-14 | - | -4.590000e-18 | 3.713112e-15 | OK |  |
| `D capacitance` | - | 4.295940e-14 | 4.296417e-14 | - | -4.766667e-18 | 1.308925e-15 | OK | 108; best 20 ps fall CLK=1 D=1 SET_B=1 IQ1=1 IQ2=0 IQ3=0 = 4.272008e-15; worst 400 ps rise CLK=0 D=0 SET_B=1 IQ1=0 IQ2=1 IQ3=0 = 4.296417e-14 |
| `D capacitance rise` | - | 4.295940e-14 | 4.296417e-14 | - | -4.766667e-18 | 1.308925e-15 | OK | 54; best 20 ps rise CLK=1 D=0 SET_B=1 IQ1=0 IQ2=0 IQ3=0 = 4.296100e-15; worst 400 ps rise CLK=0 D=0 SET_B=1 IQ1=0 IQ2=1 IQ3=0 = 4.296417e-14 |
| `D capacitance fall` | - | 3.465500e-14 | 3.465483e-14 | - | 1.666667e-19 | 1.059645e-15 | OK | 54; best 20 ps fall CLK=1 D=1 SET_B=1 IQ1=1 IQ2=0 IQ3=0 = 4.272008e-15; worst 400 ps fall CLK=0 D=1 SET_B=1 IQ1=0 IQ2=1 IQ3=1 = 3.465483e-14 |
| `D max_transition` | - | 2.346030e-10 | 2.290106e-10 | - | 5.592353e-12 | 1.345053e-11 | OK |  |
| `D<-CLK setup_rising constraint rise @ (3e-10, 3e-10)` | 1,1 | 1.875000e-11 | 1.712891e-11 | inf | 1.621094e-12 | 5.856445e-12 | OK |  |
| `D<-CLK setup_rising constraint fall @ (3e-10, 3e-10)` | 1,1 | 6.875000e-11 | 6.697266e-11 | inf | 1.777344e-12 | 8.348633e-12 | OK |  |
| `D<-CLK hold_rising constraint rise @ (3e-10, 3e-10)` | 1,1 | -4.687500e-12 | -3.110352e-12 | inf | -1.577148e-12 | 5.155518e-12 | OK |  |
| `D<-CLK hold_rising constraint fall @ (3e-10, 3e-10)` | 1,1 | -6.093750e-11 | -6.006104e-11 | inf | -8.764648e-13 | 8.003052e-12 | OK |  |
| `D internal_power rise when !CLK&SET_B @ (4e-10)` | 2 | 7.282420e-15 | 7.281106e-15 | - | 1.313500e-18 | 4.912443e-16 | OK |  |
| `D internal_power fall when !CLK&SET_B @ (4e-10)` | 2 | 5.817180e-14 | 5.817060e-14 | - | 1.200000e-18 | 2.526824e-15 | OK |  |
| `D internal_power rise when !CLK&!SET_B @ (4e-10)` | 2 | -9.678800e-16 | -9.705384e-16 | - | 2.658400e-18 | 2.388215e-16 | OK |  |
| `D internal_power fall when !CLK&!SET_B @ (4e-10)` | 2 | 5.493370e-15 | 5.495796e-15 | - | -2.426000e-18 | 4.198318e-16 | OK |  |
| `D internal_power rise when CLK&SET_B @ (4e-10)` | 2 | -9.621000e-16 | -9.649101e-16 | - | 2.810100e-18 | 2.385964e-16 | OK |  |
| `D internal_power fall when CLK&SET_B @ (4e-10)` | 2 | 5.496680e-15 | 5.497227e-15 | - | -5.470000e-19 | 4.198891e-16 | OK |  |
| `D internal_power rise when CLK&!SET_B @ (4e-10)` | 2 | -9.679240e-16 | -9.595752e-16 | - | -8.348800e-18 | 2.383830e-16 | OK |  |
| `D internal_power fall when CLK&!SET_B @ (4e-10)` | 2 | 5.493350e-15 | 5.497836e-15 | - | -4.486000e-18 | 4.199134e-16 | OK |  |
| `SET_B capacitance` | - | 2.300520e-15 | 2.307592e-15 | - | -7.071667e-18 | 8.922775e-17 | OK | 108; best 20 ps rise CLK=0 D=1 SET_B=0 IQ1=1 IQ2=1 IQ3=1 = 2.247567e-15; worst 20 ps fall CLK=1 D=0 SET_B=1 IQ1=1 IQ2=1 IQ3=1 = 2.307592e-15 |
| `SET_B capacitance rise` | - | 2.300520e-15 | 2.299017e-15 | - | 1.503333e-18 | 8.897050e-17 | OK | 12; best 20 ps rise CLK=0 D=1 SET_B=0 IQ1=1 IQ2=1 IQ3=1 = 2.247567e-15; worst 400 ps rise CLK=1 D=0 SET_B=0 IQ1=1 IQ2=1 IQ3=1 = 2.299017e-15 |
| `SET_B capacitance fall` | - | 2.299530e-15 | 2.307592e-15 | - | -8.061667e-18 | 8.922775e-17 | OK | 96; best 20 ps fall CLK=1 D=0 SET_B=1 IQ1=0 IQ2=0 IQ3=0 = 2.253975e-15; worst 20 ps fall CLK=1 D=0 SET_B=1 IQ1=1 IQ2=1 IQ3=1 = 2.307592e-15 |
| `SET_B max_transition` | - | 4.000000e-10 | 4.000000e-10 | - | 5.169879e-26 | 2.200000e-11 | OK |  |
| `SET_B<-CLK recovery_rising constraint rise @ (3e-10, 3e-10)` | 1,1 | 5.291020e-10 | 5.274940e-10 | inf | 1.607972e-12 | 3.137470e-11 | OK |  |
| `SET_B<-CLK removal_rising constraint rise @ (3e-10, 3e-10)` | 1,1 | -5.276370e-10 | -5.268342e-10 | - | -8.028414e-13 | 3.134171e-11 | OK |  |
| `SET_B min_pulse_width fall @ (5e-11)` | 0 | 3.614100e-10 | 3.614100e-10 | - | 0.000000e+00 | 2.307050e-11 | OK | 2; best CLK=1 = 2.730198e-10; worst CLK=0 = 3.614100e-10 |
| `SET_B internal_power rise when !CLK&IQ1&IQ2&IQ3 @ (4e-10)` | 2 | 3.805050e-14 | 3.805164e-14 | - | -1.140000e-18 | 1.722066e-15 | OK |  |
| `SET_B internal_power fall when !CLK&IQ1&IQ2&IQ3 @ (4e-10)` | 2 | 5.821440e-14 | 5.821494e-14 | - | -5.400000e-19 | 2.528598e-15 | OK |  |
| `SET_B internal_power rise when CLK&IQ1&IQ2&IQ3 @ (4e-10)` | 2 | -3.268010e-16 | -2.293176e-16 | - | -9.748340e-17 | 2.091727e-16 | OK |  |
| `SET_B internal_power fall when CLK&IQ1&IQ2&IQ3 @ (4e-10)` | 2 | 1.394950e-14 | 1.394832e-14 | - | 1.180000e-18 | 7.579328e-16 | OK |  |
| `Q max_capacitance` | - | 6.461080e-14 | 6.502174e-14 | - | -4.109445e-16 | 3.351087e-15 | OK |  |
| `Q<-CLK rising_edge delay rise @ (4e-10, 1e-13)` | 2,3 | 8.287330e-10 | 8.280667e-10 | - | 6.663333e-13 | 2.684200e-11 | OK |  |
| `Q<-CLK rising_edge transition rise @ (4e-10, 1e-13)` | 2,3 | 6.080000e-10 | 6.080000e-10 | - | -1.137373e-24 | 1.924000e-11 | OK |  |
| `Q<-CLK rising_edge delay fall @ (4e-10, 1e-13)` | 2,3 | 7.194330e-10 | 7.192333e-10 | - | 1.996667e-13 | 2.357700e-11 | OK |  |
| `Q<-CLK rising_edge transition fall @ (4e-10, 1e-13)` | 2,3 | 4.725000e-10 | 4.725000e-10 | - | 2.067952e-25 | 1.517500e-11 | OK |  |
| `Q<-SET_B preset delay rise @ (2e-11, 1e-15)` | 0,0 | 4.472700e-10 | 4.472000e-10 | - | 7.000000e-14 | 1.541600e-11 | OK | 2; best CLK=1 = 3.565000e-10; worst CLK=0 = 4.472000e-10 |
| `Q<-SET_B preset transition rise @ (2e-11, 1e-15)` | 0,0 | 3.732000e-11 | 3.740000e-11 | - | -8.000000e-14 | 2.122000e-12 | OK | 2; best CLK=0 = 3.590000e-11; worst CLK=1 = 3.740000e-11 |
| `Q<-CLK internal_power rise @ (4e-10, 1e-13)` | 2,3 | 3.226560e-14 | 3.223680e-14 | - | 2.880000e-17 | 1.489472e-15 | OK |  |
| `Q<-CLK internal_power fall @ (4e-10, 1e-13)` | 2,3 | 3.087820e-14 | 3.086952e-14 | - | 8.680000e-18 | 1.434781e-15 | OK |  |
| `Q<-SET_B internal_power rise @ (2e-11, 1e-15)` | 0,0 | 2.354300e-13 | 2.354592e-13 | - | -2.920000e-17 | 9.618368e-15 | OK | 2; best CLK=1 = 1.635696e-13; worst CLK=0 = 2.354592e-13 |
