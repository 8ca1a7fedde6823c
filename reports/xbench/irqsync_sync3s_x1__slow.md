# Independent bench, fixed list: irqsync_sync3s_x1 at slow

Liberty: `cells/irqsync_sync3s_x1/irqsync_sync3s_x1__slow_1p08V_125C.lib`
sha256: `8e99df881214b8739faf05f3285b81138d642733c956273c0e8983bf3f75541e`
Run: `python -m irqsync.verify.xbench --cells irqsync_sync2r_x1 irqsync_sync2r_x2 irqsync_sync2s_x1 irqsync_sync2s_x2 irqsync_sync3r_x1 irqsync_sync3r_x1_dh irqsync_sync3r_x2 irqsync_sync3s_x1 irqsync_sync3s_x2 irqsync_togglesync --corners slow --jobs 4 --report reports/xbench --run-dir /tmp/xbfull/rA` at commit 30a6bd2f3cc2a68dc6e4262cf0e4b17c822c5838, 2026-12-17
Points: 60, 60 OK, 0 FAIL

Values in SI units (s, F, J, W); slope: d(clock-to-Q excess)/d(time) at a search's answer; conditions: how many, the best and the worst (worst-over-conditions entries).

| entry | at | Liberty | simulated | slope | error | limit | verdict | conditions |
|---|---|---|---|---|---|---|---|---|
| `(cell) leakage_power when !CLK&!D&!Q&SET_B` | - | 5.288690e-09 | 5.288714e-09 | - | -2.410000e-14 | 1.067743e-10 | OK |  |
| `(cell) leakage_power when !CLK&!D&Q&!SET_B` | - | 5.210460e-09 | 5.210457e-09 | - | 3.240000e-15 | 1.052091e-10 | OK |  |
| `(cell) leakage_power when !CLK&!D&Q&SET_B` | - | 5.217760e-09 | 5.217772e-09 | - | -1.187000e-14 | 1.053554e-10 | OK |  |
| `(cell) leakage_power when !CLK&D&!Q&SET_B` | - | 5.464890e-09 | 5.464913e-09 | - | -2.313000e-14 | 1.102983e-10 | OK |  |
| `(cell) leakage_power when !CLK&D&Q&!SET_B` | - | 4.830840e-09 | 4.830846e-09 | - | -6.480000e-15 | 9.761693e-11 | OK |  |
| `(cell) leakage_power when !CLK&D&Q&SET_B` | - | 5.393930e-09 | 5.393952e-09 | - | -2.227000e-14 | 1.088790e-10 | OK |  |
| `(cell) leakage_power when CLK&!D&!Q&SET_B` | - | 5.712960e-09 | 5.712969e-09 | - | -9.420000e-15 | 1.152594e-10 | OK |  |
| `(cell) leakage_power when CLK&!D&Q&!SET_B` | - | 5.052310e-09 | 5.052317e-09 | - | -6.680000e-15 | 1.020463e-10 | OK |  |
| `(cell) leakage_power when CLK&!D&Q&SET_B` | - | 5.624830e-09 | 5.624845e-09 | - | -1.466000e-14 | 1.134969e-10 | OK |  |
| `(cell) leakage_power when CLK&D&!Q&SET_B` | - | 5.795610e-09 | 5.795634e-09 | - | -2.370000e-14 | 1.169127e-10 | OK |  |
| `(cell) leakage_power when CLK&D&Q&!SET_B` | - | 4.672690e-09 | 4.672703e-09 | - | -1.316000e-14 | 9.445406e-11 | OK |  |
| `(cell) leakage_power when CLK&D&Q&SET_B` | - | 5.707480e-09 | 5.707500e-09 | - | -1.976000e-14 | 1.151500e-10 | OK |  |
| `(cell) cell_leakage_power` | - | 5.331040e-09 | 5.331052e-09 | - | -1.183250e-14 | 1.076210e-10 | OK |  |
| `CLK capacitance` | - | 2.773490e-15 | 2.776907e-15 | - | -3.417407e-18 | 1.033072e-16 | OK | 108; best 20 ps fall CLK=1 D=0 SET_B=0 IQ1=1 IQ2=1 IQ3=1 = 2.166611e-15; worst 400 ps rise CLK=0 D=1 SET_B=1 IQ1=1 IQ2=1 IQ3=0 = 2.776907e-15 |
| `CLK capacitance rise` | - | 2.773490e-15 | 2.776907e-15 | - | -3.417407e-18 | 1.033072e-16 | OK | 54; best 20 ps rise CLK=0 D=1 SET_B=0 IQ1=1 IQ2=1 IQ3=1 = 2.173213e-15; worst 400 ps rise CLK=0 D=1 SET_B=1 IQ1=1 IQ2=1 IQ3=0 = 2.776907e-15 |
| `CLK capacitance fall` | - | 2.741140e-15 | 2.749963e-15 | - | -8.822963e-18 | 1.024989e-16 | OK | 54; best 20 ps fall CLK=1 D=0 SET_B=0 IQ1=1 IQ2=1 IQ3=1 = 2.166611e-15; worst 400 ps fall CLK=1 D=1 SET_B=1 IQ1=0 IQ2=1 IQ3=1 = 2.749963e-15 |
| `CLK max_transition` | - | 4.000000e-10 | 4.000000e-10 | - | 5.169879e-26 | 2.200000e-11 | OK |  |
| `CLK minimum_period` | - | 1.134110e-09 | 1.132833e-09 | - | 1.276648e-12 | 3.898500e-11 | OK |  |
| `CLK min_pulse_width rise @ (5e-11)` | 0 | 2.313640e-10 | 2.313640e-10 | - | 2.584939e-26 | 1.668181e-11 | OK | 2; best new 1 = 2.296499e-10; worst new 0 = 2.313640e-10 |
| `CLK min_pulse_width fall @ (5e-11)` | 0 | 5.689290e-10 | 5.672588e-10 | - | 1.670202e-12 | 3.348637e-11 | OK | 2; best new 1 = 5.647535e-10; worst new 0 = 5.672588e-10 |
| `CLK internal_power rise when !SET_B\|(!((IQ2)^(IQ3))) @ (4e-10)` | 2 | 2.301160e-14 | 2.301158e-14 | - | 1.732000e-20 | 1.120463e-15 | OK |  |
| `CLK internal_power fall when !SET_B\|(!((IQ2)^(IQ3))) @ (4e-10)` | 2 | 3.315050e-14 | 3.311990e-14 | - | 3.060332e-17 | 1.524796e-15 | OK |  |
| `CLK internal_power fall when !(!SET_B\|(!((IQ2)^(IQ3)))) @ (4e-10)` | 2 | 6.761730e-14 | 6.762370e-14 | - | -6.400500e-18 | 2.904948e-15 | OK |  |
| `D capacitance` | - | 3.262260e-14 | 3.262731e-14 | - | -4.714815e-18 | 9.988194e-16 | OK | 108; best 20 ps rise CLK=1 D=0 SET_B=1 IQ1=1 IQ2=0 IQ3=1 = 4.260778e-15; worst 400 ps rise CLK=0 D=0 SET_B=1 IQ1=0 IQ2=1 IQ3=0 = 3.262731e-14 |
| `D capacitance rise` | - | 3.262260e-14 | 3.262731e-14 | - | -4.714815e-18 | 9.988194e-16 | OK | 54; best 20 ps rise CLK=1 D=0 SET_B=1 IQ1=1 IQ2=0 IQ3=1 = 4.260778e-15; worst 400 ps rise CLK=0 D=0 SET_B=1 IQ1=0 IQ2=1 IQ3=0 = 3.262731e-14 |
| `D capacitance fall` | - | 2.817130e-14 | 2.817111e-14 | - | 1.888889e-19 | 8.651333e-16 | OK | 54; best 20 ps fall CLK=1 D=1 SET_B=1 IQ1=0 IQ2=0 IQ3=0 = 4.274935e-15; worst 400 ps fall CLK=0 D=1 SET_B=1 IQ1=0 IQ2=1 IQ3=1 = 2.817111e-14 |
| `D max_transition` | - | 3.410890e-10 | 3.426306e-10 | - | -1.541648e-12 | 1.913153e-11 | OK |  |
| `D<-CLK setup_rising constraint rise @ (3e-10, 3e-10)` | 1,1 | -2.031250e-11 | -2.193848e-11 | inf | 1.625977e-12 | 6.096924e-12 | OK |  |
| `D<-CLK setup_rising constraint fall @ (3e-10, 3e-10)` | 1,1 | 5.625000e-11 | 5.538086e-11 | inf | 8.691406e-13 | 7.769043e-12 | OK |  |
| `D<-CLK hold_rising constraint rise @ (3e-10, 3e-10)` | 1,1 | 4.375000e-11 | 4.290039e-11 | inf | 8.496094e-13 | 7.145020e-12 | OK |  |
| `D<-CLK hold_rising constraint fall @ (3e-10, 3e-10)` | 1,1 | -4.218750e-11 | -4.218750e-11 | inf | 0.000000e+00 | 7.109375e-12 | OK |  |
| `D internal_power rise when !CLK&SET_B @ (4e-10)` | 2 | 2.829030e-15 | 2.829307e-15 | - | -2.770500e-19 | 3.131723e-16 | OK |  |
| `D internal_power fall when !CLK&SET_B @ (4e-10)` | 2 | 3.621730e-14 | 3.621668e-14 | - | 6.205000e-19 | 1.648667e-15 | OK |  |
| `D internal_power rise when !CLK&!SET_B @ (4e-10)` | 2 | -1.019400e-15 | -1.021574e-15 | - | 2.174160e-18 | 2.408630e-16 | OK |  |
| `D internal_power fall when !CLK&!SET_B @ (4e-10)` | 2 | 4.080100e-15 | 4.082141e-15 | - | -2.040800e-18 | 3.632856e-16 | OK |  |
| `D internal_power rise when CLK&SET_B @ (4e-10)` | 2 | -1.011850e-15 | -1.013909e-15 | - | 2.059265e-18 | 2.405564e-16 | OK |  |
| `D internal_power fall when CLK&SET_B @ (4e-10)` | 2 | 4.084180e-15 | 4.085157e-15 | - | -9.767000e-19 | 3.634063e-16 | OK |  |
| `D internal_power rise when CLK&!SET_B @ (4e-10)` | 2 | -1.019590e-15 | -1.010447e-15 | - | -9.143080e-18 | 2.404179e-16 | OK |  |
| `D internal_power fall when CLK&!SET_B @ (4e-10)` | 2 | 4.079910e-15 | 4.084636e-15 | - | -4.725600e-18 | 3.633854e-16 | OK |  |
| `SET_B capacitance` | - | 2.204630e-15 | 2.205306e-15 | - | -6.755556e-19 | 8.615917e-17 | OK | 108; best 20 ps fall CLK=0 D=0 SET_B=1 IQ1=0 IQ2=0 IQ3=1 = 2.149324e-15; worst 400 ps fall CLK=1 D=0 SET_B=1 IQ1=1 IQ2=1 IQ3=0 = 2.205306e-15 |
| `SET_B capacitance rise` | - | 2.204500e-15 | 2.204176e-15 | - | 3.240741e-19 | 8.612528e-17 | OK | 12; best 20 ps rise CLK=0 D=1 SET_B=0 IQ1=1 IQ2=1 IQ3=1 = 2.152093e-15; worst 400 ps rise CLK=1 D=0 SET_B=0 IQ1=1 IQ2=1 IQ3=1 = 2.204176e-15 |
| `SET_B capacitance fall` | - | 2.204630e-15 | 2.205306e-15 | - | -6.755556e-19 | 8.615917e-17 | OK | 96; best 20 ps fall CLK=0 D=0 SET_B=1 IQ1=0 IQ2=0 IQ3=1 = 2.149324e-15; worst 400 ps fall CLK=1 D=0 SET_B=1 IQ1=1 IQ2=1 IQ3=0 = 2.205306e-15 |
| `SET_B max_transition` | - | 4.000000e-10 | 4.000000e-10 | - | 5.169879e-26 | 2.200000e-11 | OK |  |
| `SET_B<-CLK recovery_rising constraint rise @ (3e-10, 3e-10)` | 1,1 | 7.356450e-10 | 7.346797e-10 | inf | 9.653477e-13 | 4.173398e-11 | OK |  |
| `SET_B<-CLK removal_rising constraint rise @ (3e-10, 3e-10)` | 1,1 | -7.351560e-10 | -7.332261e-10 | - | -1.929931e-12 | 4.166130e-11 | OK |  |
| `SET_B min_pulse_width fall @ (5e-11)` | 0 | 6.307620e-10 | 6.298786e-10 | - | 8.834078e-13 | 3.649393e-11 | OK | 2; best CLK=1 = 4.846004e-10; worst CLK=0 = 6.298786e-10 |
| `SET_B internal_power rise when !CLK&IQ1&IQ2&IQ3 @ (4e-10)` | 2 | 2.973860e-14 | 2.973953e-14 | - | -9.280000e-19 | 1.389581e-15 | OK |  |
| `SET_B internal_power fall when !CLK&IQ1&IQ2&IQ3 @ (4e-10)` | 2 | 4.719630e-14 | 4.720064e-14 | - | -4.344000e-18 | 2.088026e-15 | OK |  |
| `SET_B internal_power rise when CLK&IQ1&IQ2&IQ3 @ (4e-10)` | 2 | -2.577730e-16 | -1.659820e-16 | - | -9.179099e-17 | 2.066393e-16 | OK |  |
| `SET_B internal_power fall when CLK&IQ1&IQ2&IQ3 @ (4e-10)` | 2 | 1.087400e-14 | 1.087263e-14 | - | 1.370000e-18 | 6.349052e-16 | OK |  |
| `Q max_capacitance` | - | 4.063950e-14 | 4.111199e-14 | - | -4.724883e-16 | 2.155599e-15 | OK |  |
| `Q<-CLK rising_edge delay rise @ (4e-10, 1e-13)` | 2,3 | 1.226730e-09 | 1.226367e-09 | - | 3.633333e-13 | 3.879100e-11 | OK |  |
| `Q<-CLK rising_edge transition rise @ (4e-10, 1e-13)` | 2,3 | 9.384000e-10 | 9.383000e-10 | - | 1.000000e-13 | 2.914900e-11 | OK |  |
| `Q<-CLK rising_edge delay fall @ (4e-10, 1e-13)` | 2,3 | 1.089430e-09 | 1.089333e-09 | - | 9.666667e-14 | 3.468000e-11 | OK |  |
| `Q<-CLK rising_edge transition fall @ (4e-10, 1e-13)` | 2,3 | 7.861000e-10 | 7.861000e-10 | - | 3.412120e-24 | 2.458300e-11 | OK |  |
| `Q<-SET_B preset delay rise @ (2e-11, 1e-15)` | 0,0 | 7.649600e-10 | 7.649000e-10 | - | 6.000000e-14 | 2.494700e-11 | OK | 2; best CLK=1 = 6.186000e-10; worst CLK=0 = 7.649000e-10 |
| `Q<-SET_B preset transition rise @ (2e-11, 1e-15)` | 0,0 | 5.839000e-11 | 5.840000e-11 | - | -1.000000e-14 | 2.752000e-12 | OK | 2; best CLK=0 = 5.730000e-11; worst CLK=1 = 5.840000e-11 |
| `Q<-CLK internal_power rise @ (4e-10, 1e-13)` | 2,3 | 2.548910e-14 | 2.549124e-14 | - | -2.140000e-18 | 1.219650e-15 | OK |  |
| `Q<-CLK internal_power fall @ (4e-10, 1e-13)` | 2,3 | 2.458070e-14 | 2.457756e-14 | - | 3.140000e-18 | 1.183102e-15 | OK |  |
| `Q<-SET_B internal_power rise @ (2e-11, 1e-15)` | 0,0 | 2.010730e-13 | 2.010884e-13 | - | -1.544000e-17 | 8.243538e-15 | OK | 2; best CLK=1 = 1.432555e-13; worst CLK=0 = 2.010884e-13 |
