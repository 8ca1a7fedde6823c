# Independent bench, fixed list: irqsync_sync2r_x2 at typ

Liberty: `cells/irqsync_sync2r_x2/irqsync_sync2r_x2__typ_1p20V_25C.lib`
sha256: `23ba3f84137c67714671b7b6df35b012fc4acb2d4448474e9afc8bf0c72f50d9`
Run: `python -m irqsync.verify.xbench --cells irqsync_sync2r_x1 irqsync_sync2r_x2 irqsync_sync2s_x1 irqsync_sync2s_x2 irqsync_sync3r_x1 irqsync_sync3r_x1_dh irqsync_sync3r_x2 irqsync_sync3s_x1 irqsync_sync3s_x2 irqsync_togglesync --corners typ --jobs 2 --report reports/xbench --run-dir /tmp/xbfull/rB` at commit 35715bdcda152b079d4a7be87b112826adec623d, 2026-12-17
Points: 60, 59 OK, 1 FAIL

Values in SI units (s, F, J, W); slope: d(clock-to-Q excess)/d(time) at a search's answer; conditions: how many, the best and the worst (worst-over-conditions entries).

| entry | at | Liberty | simulated | slope | error | limit | verdict | conditions |
|---|---|---|---|---|---|---|---|---|
| `(cell) leakage_power when !CLK&!D&!Q&!RESET_B` | - | 6.595520e-10 | 6.596153e-10 | - | -6.328000e-14 | 1.419231e-11 | OK |  |
| `(cell) leakage_power when !CLK&!D&!Q&RESET_B` | - | 7.570580e-10 | 7.570627e-10 | - | -4.720000e-15 | 1.614125e-11 | OK |  |
| `(cell) leakage_power when !CLK&!D&Q&RESET_B` | - | 6.986160e-10 | 6.986774e-10 | - | -6.144000e-14 | 1.497355e-11 | OK |  |
| `(cell) leakage_power when !CLK&D&!Q&!RESET_B` | - | 7.231170e-10 | 7.230995e-10 | - | 1.752000e-14 | 1.546199e-11 | OK |  |
| `(cell) leakage_power when !CLK&D&!Q&RESET_B` | - | 7.499100e-10 | 7.499175e-10 | - | -7.500000e-15 | 1.599835e-11 | OK |  |
| `(cell) leakage_power when !CLK&D&Q&RESET_B` | - | 6.914640e-10 | 6.915215e-10 | - | -5.748000e-14 | 1.483043e-11 | OK |  |
| `(cell) leakage_power when CLK&!D&!Q&!RESET_B` | - | 6.171110e-10 | 6.171448e-10 | - | -3.376000e-14 | 1.334290e-11 | OK |  |
| `(cell) leakage_power when CLK&!D&!Q&RESET_B` | - | 7.152720e-10 | 7.152977e-10 | - | -2.568000e-14 | 1.530595e-11 | OK |  |
| `(cell) leakage_power when CLK&!D&Q&RESET_B` | - | 6.687500e-10 | 6.687941e-10 | - | -4.408000e-14 | 1.437588e-11 | OK |  |
| `(cell) leakage_power when CLK&D&!Q&!RESET_B` | - | 6.806720e-10 | 6.806801e-10 | - | -8.080000e-15 | 1.461360e-11 | OK |  |
| `(cell) leakage_power when CLK&D&!Q&RESET_B` | - | 7.034480e-10 | 7.035141e-10 | - | -6.610000e-14 | 1.507028e-11 | OK |  |
| `(cell) leakage_power when CLK&D&Q&RESET_B` | - | 6.569290e-10 | 6.569827e-10 | - | -5.372000e-14 | 1.413965e-11 | OK |  |
| `(cell) cell_leakage_power` | - | 6.934910e-10 | 6.935256e-10 | - | -3.461000e-14 | 1.487051e-11 | OK |  |
| `CLK capacitance` | - | 2.920590e-15 | 2.927183e-15 | - | -6.593333e-18 | 1.078155e-16 | OK | 60; best 20 ps rise CLK=0 D=0 RESET_B=0 IQ1=0 IQ2=0 = 2.295642e-15; worst 400 ps fall CLK=1 D=0 RESET_B=1 IQ1=1 IQ2=1 = 2.927183e-15 |
| `CLK capacitance rise` | - | 2.906990e-15 | 2.909250e-15 | - | -2.260000e-18 | 1.072775e-16 | OK | 30; best 20 ps rise CLK=0 D=0 RESET_B=0 IQ1=0 IQ2=0 = 2.295642e-15; worst 400 ps rise CLK=0 D=0 RESET_B=1 IQ1=0 IQ2=0 = 2.909250e-15 |
| `CLK capacitance fall` | - | 2.920590e-15 | 2.927183e-15 | - | -6.593333e-18 | 1.078155e-16 | OK | 30; best 100 ps fall CLK=1 D=1 RESET_B=0 IQ1=0 IQ2=0 = 2.351242e-15; worst 400 ps fall CLK=1 D=0 RESET_B=1 IQ1=1 IQ2=1 = 2.927183e-15 |
| `CLK max_transition` | - | 4.000000e-10 | 4.000000e-10 | - | 5.169879e-26 | 2.200000e-11 | OK |  |
| `CLK minimum_period` | - | 6.041670e-10 | 6.067549e-10 | - | -2.587891e-12 | 2.320265e-11 | OK |  |
| `CLK min_pulse_width rise @ (5e-11)` | 0 | 1.359050e-10 | 1.459520e-10 | - | -1.004700e-11 | 1.229760e-11 | OK | 2; best new 1 = 1.287092e-10; worst new 0 = 1.459520e-10 |
| `CLK min_pulse_width fall @ (5e-11)` | 0 | 3.019210e-10 | 3.012945e-10 | - | 6.265008e-13 | 2.006472e-11 | OK | 2; best new 0 = 3.000415e-10; worst new 1 = 3.012945e-10 |
| `CLK internal_power rise when !RESET_B\|(!((IQ1)^(IQ2))) @ (4e-10)` | 2 | 1.483800e-14 | 1.483676e-14 | - | 1.244000e-18 | 7.934702e-16 | OK |  |
| `CLK internal_power fall when !RESET_B\|(!((IQ1)^(IQ2))) @ (4e-10)` | 2 | 1.966100e-14 | 1.958774e-14 | - | 7.326000e-17 | 9.835096e-16 | OK |  |
| `CLK internal_power fall when !(!RESET_B\|(!((IQ1)^(IQ2)))) @ (4e-10)` | 2 | 5.921310e-14 | 5.921667e-14 | - | -3.570000e-18 | 2.568667e-15 | OK |  |
| `D capacitance` | - | 4.294440e-14 | 4.294950e-14 | - | -5.100000e-18 | 1.308485e-15 | OK | 60; best 20 ps fall CLK=1 D=1 RESET_B=1 IQ1=1 IQ2=0 = 4.240067e-15; worst 400 ps rise CLK=0 D=0 RESET_B=1 IQ1=0 IQ2=0 = 4.294950e-14 |
| `D capacitance rise` | - | 4.294440e-14 | 4.294950e-14 | - | -5.100000e-18 | 1.308485e-15 | OK | 30; best 20 ps rise CLK=0 D=0 RESET_B=0 IQ1=0 IQ2=0 = 4.264208e-15; worst 400 ps rise CLK=0 D=0 RESET_B=1 IQ1=0 IQ2=0 = 4.294950e-14 |
| `D capacitance fall` | - | 3.467210e-14 | 3.467167e-14 | - | 4.333333e-19 | 1.060150e-15 | OK | 30; best 20 ps fall CLK=1 D=1 RESET_B=1 IQ1=1 IQ2=0 = 4.240067e-15; worst 400 ps fall CLK=0 D=1 RESET_B=1 IQ1=0 IQ2=1 = 3.467167e-14 |
| `D max_transition` | - | 2.398650e-10 | 2.313567e-10 | - | 8.508311e-12 | 1.356783e-11 | OK |  |
| `D<-CLK setup_rising constraint rise @ (3e-10, 3e-10)` | 1,1 | 4.375000e-11 | 4.205078e-11 | inf | 1.699219e-12 | 7.102539e-12 | OK |  |
| `D<-CLK setup_rising constraint fall @ (3e-10, 3e-10)` | 1,1 | 8.281250e-11 | 8.190186e-11 | inf | 9.106445e-13 | 9.095093e-12 | OK |  |
| `D<-CLK hold_rising constraint rise @ (3e-10, 3e-10)` | 1,1 | -2.968750e-11 | -2.968750e-11 | inf | 6.462349e-27 | 6.484375e-12 | OK |  |
| `D<-CLK hold_rising constraint fall @ (3e-10, 3e-10)` | 1,1 | -7.656250e-11 | -7.566162e-11 | inf | -9.008789e-13 | 8.783081e-12 | OK |  |
| `D internal_power rise when !CLK&RESET_B @ (4e-10)` | 2 | 7.607670e-15 | 7.606287e-15 | - | 1.383000e-18 | 5.042515e-16 | OK |  |
| `D internal_power fall when !CLK&RESET_B @ (4e-10)` | 2 | 5.713030e-14 | 5.712831e-14 | - | 1.990000e-18 | 2.485132e-15 | OK |  |
| `D internal_power rise when !CLK&!RESET_B @ (4e-10)` | 2 | -9.604900e-16 | -9.631956e-16 | - | 2.705600e-18 | 2.385278e-16 | OK |  |
| `D internal_power fall when !CLK&!RESET_B @ (4e-10)` | 2 | 5.477480e-15 | 5.479944e-15 | - | -2.464000e-18 | 4.191978e-16 | OK |  |
| `D internal_power rise when CLK&RESET_B @ (4e-10)` | 2 | -9.555410e-16 | -9.563385e-16 | - | 7.975000e-19 | 2.382535e-16 | OK |  |
| `D internal_power fall when CLK&RESET_B @ (4e-10)` | 2 | 5.482090e-15 | 5.480379e-15 | - | 1.711000e-18 | 4.192152e-16 | OK |  |
| `D internal_power rise when CLK&!RESET_B @ (4e-10)` | 2 | -9.605460e-16 | -9.522264e-16 | - | -8.319600e-18 | 2.380891e-16 | OK |  |
| `D internal_power fall when CLK&!RESET_B @ (4e-10)` | 2 | 5.477460e-15 | 5.484396e-15 | - | -6.936000e-18 | 4.193758e-16 | OK |  |
| `RESET_B capacitance` | - | 2.285860e-15 | 2.285858e-15 | - | 1.666667e-21 | 8.857575e-17 | OK | 60; best 20 ps rise CLK=0 D=1 RESET_B=0 IQ1=0 IQ2=0 = 2.225817e-15; worst 20 ps fall CLK=0 D=0 RESET_B=1 IQ1=0 IQ2=0 = 2.285858e-15 |
| `RESET_B capacitance rise` | - | 2.281280e-15 | 2.280883e-15 | - | 3.966667e-19 | 8.842650e-17 | OK | 12; best 20 ps rise CLK=0 D=1 RESET_B=0 IQ1=0 IQ2=0 = 2.225817e-15; worst 400 ps rise CLK=0 D=1 RESET_B=0 IQ1=0 IQ2=0 = 2.280883e-15 |
| `RESET_B capacitance fall` | - | 2.285860e-15 | 2.285858e-15 | - | 1.666667e-21 | 8.857575e-17 | OK | 48; best 20 ps fall CLK=1 D=0 RESET_B=1 IQ1=1 IQ2=1 = 2.237617e-15; worst 20 ps fall CLK=0 D=0 RESET_B=1 IQ1=0 IQ2=0 = 2.285858e-15 |
| `RESET_B max_transition` | - | 4.000000e-10 | 4.000000e-10 | - | 5.169879e-26 | 2.200000e-11 | OK |  |
| `RESET_B<-CLK recovery_rising constraint rise @ (3e-10, 3e-10)` | 1,1 | 4.514650e-10 | 4.507217e-10 | inf | 7.433320e-13 | 2.753608e-11 | OK |  |
| `RESET_B<-CLK removal_rising constraint rise @ (3e-10, 3e-10)` | 1,1 | -4.496090e-10 | -4.496090e-10 | - | 0.000000e+00 | 2.748045e-11 | OK |  |
| `RESET_B min_pulse_width fall @ (5e-11)` | 0 | 2.992510e-10 | 3.217299e-10 | - | -2.247893e-11 | 2.108650e-11 | FAIL | 2; best CLK=1 = 2.336874e-10; worst CLK=0 = 3.217299e-10 |
| `RESET_B internal_power rise when !CLK&!IQ1&!IQ2 @ (4e-10)` | 2 | 2.232850e-14 | 2.232912e-14 | - | -6.200000e-19 | 1.093165e-15 | OK |  |
| `RESET_B internal_power fall when !CLK&!IQ1&!IQ2 @ (4e-10)` | 2 | 4.085080e-14 | 4.085124e-14 | - | -4.400000e-19 | 1.834050e-15 | OK |  |
| `RESET_B internal_power rise when CLK&!IQ1&!IQ2 @ (4e-10)` | 2 | -3.160540e-16 | -2.179256e-16 | - | -9.812836e-17 | 2.087170e-16 | OK |  |
| `RESET_B internal_power fall when CLK&!IQ1&!IQ2 @ (4e-10)` | 2 | 1.096520e-14 | 1.096438e-14 | - | 8.240000e-19 | 6.385750e-16 | OK |  |
| `Q max_capacitance` | - | 1.000000e-13 | 1.000000e-13 | - | 0.000000e+00 | 5.100000e-15 | OK |  |
| `Q<-CLK rising_edge delay rise @ (4e-10, 1e-13)` | 2,3 | 5.986000e-10 | 5.978400e-10 | - | 7.600000e-13 | 1.993520e-11 | OK |  |
| `Q<-CLK rising_edge transition rise @ (4e-10, 1e-13)` | 2,3 | 3.142000e-10 | 3.141400e-10 | - | 6.000000e-14 | 1.042420e-11 | OK |  |
| `Q<-CLK rising_edge delay fall @ (4e-10, 1e-13)` | 2,3 | 5.665000e-10 | 5.662333e-10 | - | 2.666667e-13 | 1.898700e-11 | OK |  |
| `Q<-CLK rising_edge transition fall @ (4e-10, 1e-13)` | 2,3 | 2.562000e-10 | 2.559000e-10 | - | 3.000000e-13 | 8.677000e-12 | OK |  |
| `Q<-RESET_B clear delay fall @ (2e-11, 1e-15)` | 0,0 | 4.405000e-10 | 4.405000e-10 | - | 1.809458e-24 | 1.521500e-11 | OK | 2; best CLK=1 = 3.957200e-10; worst CLK=0 = 4.405000e-10 |
| `Q<-RESET_B clear transition fall @ (2e-11, 1e-15)` | 0,0 | 3.901000e-11 | 3.910000e-11 | - | -9.000000e-14 | 2.173000e-12 | OK | 2; best CLK=1 = 3.878000e-11; worst CLK=0 = 3.910000e-11 |
| `Q<-CLK internal_power rise @ (4e-10, 1e-13)` | 2,3 | 2.928360e-14 | 2.915520e-14 | - | 1.284000e-16 | 1.366208e-15 | OK |  |
| `Q<-CLK internal_power fall @ (4e-10, 1e-13)` | 2,3 | 2.820490e-14 | 2.812560e-14 | - | 7.930000e-17 | 1.325024e-15 | OK |  |
| `Q<-RESET_B internal_power fall @ (2e-11, 1e-15)` | 0,0 | 1.341910e-13 | 1.342092e-13 | - | -1.820000e-17 | 5.568368e-15 | OK | 2; best CLK=1 = 1.094846e-13; worst CLK=0 = 1.342092e-13 |
