# Independent bench, fixed list: irqsync_sync3r_x1 at typ

Liberty: `cells/irqsync_sync3r_x1/irqsync_sync3r_x1__typ_1p20V_25C.lib`
sha256: `a454426267185ba1903df32f57f2e95b0e7bf69a4ab8b3b36d879c9bb30ca781`
Run: `python -m irqsync.verify.xbench --cells irqsync_sync2r_x1 irqsync_sync2r_x2 irqsync_sync2s_x1 irqsync_sync2s_x2 irqsync_sync3r_x1 irqsync_sync3r_x1_dh irqsync_sync3r_x2 irqsync_sync3s_x1 irqsync_sync3s_x2 irqsync_togglesync --corners typ --jobs 2 --report reports/xbench --run-dir /tmp/xbfull/rB` at commit 35715bdcda152b079d4a7be87b112826adec623d, 2026-12-17
Points: 60, 60 OK, 0 FAIL

Values in SI units (s, F, J, W); slope: d(clock-to-Q excess)/d(time) at a search's answer; conditions: how many, the best and the worst (worst-over-conditions entries).

| entry | at | Liberty | simulated | slope | error | limit | verdict | conditions |
|---|---|---|---|---|---|---|---|---|
| `(cell) leakage_power when !CLK&!D&!Q&!RESET_B` | - | 8.481410e-10 | 8.481812e-10 | - | -4.024000e-14 | 1.796362e-11 | OK |  |
| `(cell) leakage_power when !CLK&!D&!Q&RESET_B` | - | 9.804070e-10 | 9.804104e-10 | - | -3.440000e-15 | 2.060821e-11 | OK |  |
| `(cell) leakage_power when !CLK&!D&Q&RESET_B` | - | 9.509960e-10 | 9.509974e-10 | - | -1.420000e-15 | 2.001995e-11 | OK |  |
| `(cell) leakage_power when !CLK&D&!Q&!RESET_B` | - | 9.117010e-10 | 9.116825e-10 | - | 1.852000e-14 | 1.923365e-11 | OK |  |
| `(cell) leakage_power when !CLK&D&!Q&RESET_B` | - | 9.731800e-10 | 9.731869e-10 | - | -6.860000e-15 | 2.046374e-11 | OK |  |
| `(cell) leakage_power when !CLK&D&Q&RESET_B` | - | 9.437690e-10 | 9.437647e-10 | - | 4.310000e-15 | 1.987529e-11 | OK |  |
| `(cell) leakage_power when CLK&!D&!Q&!RESET_B` | - | 8.057020e-10 | 8.056937e-10 | - | 8.320000e-15 | 1.711387e-11 | OK |  |
| `(cell) leakage_power when CLK&!D&!Q&RESET_B` | - | 9.456010e-10 | 9.455940e-10 | - | 7.000000e-15 | 1.991188e-11 | OK |  |
| `(cell) leakage_power when CLK&!D&Q&RESET_B` | - | 9.281190e-10 | 9.281112e-10 | - | 7.800000e-15 | 1.956222e-11 | OK |  |
| `(cell) leakage_power when CLK&D&!Q&!RESET_B` | - | 8.692650e-10 | 8.692524e-10 | - | 1.260000e-14 | 1.838505e-11 | OK |  |
| `(cell) leakage_power when CLK&D&!Q&RESET_B` | - | 9.337780e-10 | 9.337747e-10 | - | 3.340000e-15 | 1.967549e-11 | OK |  |
| `(cell) leakage_power when CLK&D&Q&RESET_B` | - | 9.162920e-10 | 9.162952e-10 | - | -3.250000e-15 | 1.932591e-11 | OK |  |
| `(cell) cell_leakage_power` | - | 9.172460e-10 | 9.172454e-10 | - | 6.400000e-16 | 1.934491e-11 | OK |  |
| `CLK capacitance` | - | 2.945430e-15 | 2.950467e-15 | - | -5.036667e-18 | 1.085140e-16 | OK | 108; best 20 ps rise CLK=0 D=0 RESET_B=0 IQ1=0 IQ2=0 IQ3=0 = 2.323942e-15; worst 400 ps fall CLK=1 D=1 RESET_B=1 IQ1=0 IQ2=0 IQ3=1 = 2.950467e-15 |
| `CLK capacitance rise` | - | 2.935390e-15 | 2.942625e-15 | - | -7.235000e-18 | 1.082788e-16 | OK | 54; best 20 ps rise CLK=0 D=0 RESET_B=0 IQ1=0 IQ2=0 IQ3=0 = 2.323942e-15; worst 20 ps rise CLK=0 D=1 RESET_B=1 IQ1=0 IQ2=0 IQ3=0 = 2.942625e-15 |
| `CLK capacitance fall` | - | 2.945430e-15 | 2.950467e-15 | - | -5.036667e-18 | 1.085140e-16 | OK | 54; best 20 ps fall CLK=1 D=1 RESET_B=0 IQ1=0 IQ2=0 IQ3=0 = 2.337525e-15; worst 400 ps fall CLK=1 D=1 RESET_B=1 IQ1=0 IQ2=0 IQ3=1 = 2.950467e-15 |
| `CLK max_transition` | - | 4.000000e-10 | 4.000000e-10 | - | 5.169879e-26 | 2.200000e-11 | OK |  |
| `CLK minimum_period` | - | 7.369790e-10 | 7.350462e-10 | - | 1.932780e-12 | 2.705139e-11 | OK |  |
| `CLK min_pulse_width rise @ (5e-11)` | 0 | 1.525070e-10 | 1.530168e-10 | - | -5.097711e-13 | 1.270005e-11 | OK | 2; best new 1 = 1.519972e-10; worst new 0 = 1.530168e-10 |
| `CLK min_pulse_width fall @ (5e-11)` | 0 | 3.669430e-10 | 3.655884e-10 | - | 1.354598e-12 | 2.327942e-11 | OK | 2; best new 1 = 3.655884e-10; worst new 1 = 3.655884e-10 |
| `CLK internal_power rise when !RESET_B\|(!((IQ2)^(IQ3))) @ (4e-10)` | 2 | 2.885580e-14 | 2.885483e-14 | - | 9.720000e-19 | 1.354193e-15 | OK |  |
| `CLK internal_power fall when !RESET_B\|(!((IQ2)^(IQ3))) @ (4e-10)` | 2 | 4.264930e-14 | 4.260761e-14 | - | 4.168600e-17 | 1.904305e-15 | OK |  |
| `CLK internal_power fall when !(!RESET_B\|(!((IQ2)^(IQ3)))) @ (4e-10)` | 2 | 8.743570e-14 | 8.743996e-14 | - | -4.265000e-18 | 3.697599e-15 | OK |  |
| `D capacitance` | - | 4.297830e-14 | 4.298333e-14 | - | -5.033333e-18 | 1.309500e-15 | OK | 108; best 20 ps fall CLK=1 D=1 RESET_B=1 IQ1=1 IQ2=0 IQ3=0 = 4.272708e-15; worst 400 ps rise CLK=0 D=0 RESET_B=1 IQ1=0 IQ2=0 IQ3=0 = 4.298333e-14 |
| `D capacitance rise` | - | 4.297830e-14 | 4.298333e-14 | - | -5.033333e-18 | 1.309500e-15 | OK | 54; best 20 ps rise CLK=0 D=0 RESET_B=0 IQ1=0 IQ2=0 IQ3=0 = 4.296133e-15; worst 400 ps rise CLK=0 D=0 RESET_B=1 IQ1=0 IQ2=0 IQ3=0 = 4.298333e-14 |
| `D capacitance fall` | - | 3.472790e-14 | 3.472792e-14 | - | -1.666667e-20 | 1.061837e-15 | OK | 54; best 20 ps fall CLK=1 D=1 RESET_B=1 IQ1=1 IQ2=0 IQ3=0 = 4.272708e-15; worst 400 ps fall CLK=0 D=1 RESET_B=1 IQ1=1 IQ2=1 IQ3=1 = 3.472792e-14 |
| `D max_transition` | - | 2.373250e-10 | 2.318310e-10 | - | 5.493956e-12 | 1.359155e-11 | OK |  |
| `D<-CLK setup_rising constraint rise @ (3e-10, 3e-10)` | 1,1 | 1.875000e-11 | 1.793945e-11 | inf | 8.105469e-13 | 5.896973e-12 | OK |  |
| `D<-CLK setup_rising constraint fall @ (3e-10, 3e-10)` | 1,1 | 6.718750e-11 | 6.541504e-11 | inf | 1.772461e-12 | 8.270752e-12 | OK |  |
| `D<-CLK hold_rising constraint rise @ (3e-10, 3e-10)` | 1,1 | -4.687500e-12 | -3.898926e-12 | inf | -7.885742e-13 | 5.194946e-12 | OK |  |
| `D<-CLK hold_rising constraint fall @ (3e-10, 3e-10)` | 1,1 | -5.937500e-11 | -5.762695e-11 | inf | -1.748047e-12 | 7.881348e-12 | OK |  |
| `D internal_power rise when !CLK&RESET_B @ (4e-10)` | 2 | 7.594100e-15 | 7.593609e-15 | - | 4.910000e-19 | 5.037444e-16 | OK |  |
| `D internal_power fall when !CLK&RESET_B @ (4e-10)` | 2 | 5.718120e-14 | 5.717998e-14 | - | 1.215000e-18 | 2.487199e-15 | OK |  |
| `D internal_power rise when !CLK&!RESET_B @ (4e-10)` | 2 | -9.672160e-16 | -9.698748e-16 | - | 2.658800e-18 | 2.387950e-16 | OK |  |
| `D internal_power fall when !CLK&!RESET_B @ (4e-10)` | 2 | 5.493590e-15 | 5.496012e-15 | - | -2.422000e-18 | 4.198405e-16 | OK |  |
| `D internal_power rise when CLK&RESET_B @ (4e-10)` | 2 | -9.615680e-16 | -9.641231e-16 | - | 2.555050e-18 | 2.385649e-16 | OK |  |
| `D internal_power fall when CLK&RESET_B @ (4e-10)` | 2 | 5.496980e-15 | 5.497749e-15 | - | -7.690000e-19 | 4.199100e-16 | OK |  |
| `D internal_power rise when CLK&!RESET_B @ (4e-10)` | 2 | -9.672520e-16 | -9.588672e-16 | - | -8.384800e-18 | 2.383547e-16 | OK |  |
| `D internal_power fall when CLK&!RESET_B @ (4e-10)` | 2 | 5.493560e-15 | 5.498064e-15 | - | -4.504000e-18 | 4.199226e-16 | OK |  |
| `RESET_B capacitance` | - | 2.277430e-15 | 2.284658e-15 | - | -7.228333e-18 | 8.853975e-17 | OK | 108; best 20 ps rise CLK=0 D=1 RESET_B=0 IQ1=0 IQ2=0 IQ3=0 = 2.224517e-15; worst 20 ps fall CLK=1 D=0 RESET_B=1 IQ1=0 IQ2=0 IQ3=0 = 2.284658e-15 |
| `RESET_B capacitance rise` | - | 2.277430e-15 | 2.276050e-15 | - | 1.380000e-18 | 8.828150e-17 | OK | 12; best 20 ps rise CLK=0 D=1 RESET_B=0 IQ1=0 IQ2=0 IQ3=0 = 2.224517e-15; worst 400 ps rise CLK=1 D=0 RESET_B=0 IQ1=0 IQ2=0 IQ3=0 = 2.276050e-15 |
| `RESET_B capacitance fall` | - | 2.276500e-15 | 2.284658e-15 | - | -8.158333e-18 | 8.853975e-17 | OK | 96; best 20 ps fall CLK=0 D=1 RESET_B=1 IQ1=0 IQ2=1 IQ3=0 = 2.227617e-15; worst 20 ps fall CLK=1 D=0 RESET_B=1 IQ1=0 IQ2=0 IQ3=0 = 2.284658e-15 |
| `RESET_B max_transition` | - | 4.000000e-10 | 4.000000e-10 | - | 5.169879e-26 | 2.200000e-11 | OK |  |
| `RESET_B<-CLK recovery_rising constraint rise @ (3e-10, 3e-10)` | 1,1 | 5.334960e-10 | 5.326886e-10 | inf | 8.074188e-13 | 3.163443e-11 | OK |  |
| `RESET_B<-CLK removal_rising constraint rise @ (3e-10, 3e-10)` | 1,1 | -5.326170e-10 | -5.318103e-10 | - | -8.067320e-13 | 3.159051e-11 | OK |  |
| `RESET_B min_pulse_width fall @ (5e-11)` | 0 | 3.417810e-10 | 3.411234e-10 | - | 6.576414e-13 | 2.205617e-11 | OK | 2; best CLK=1 = 2.654946e-10; worst CLK=0 = 3.411234e-10 |
| `RESET_B internal_power rise when !CLK&!IQ1&!IQ2&!IQ3 @ (4e-10)` | 2 | 2.920320e-14 | 2.920434e-14 | - | -1.140000e-18 | 1.368174e-15 | OK |  |
| `RESET_B internal_power fall when !CLK&!IQ1&!IQ2&!IQ3 @ (4e-10)` | 2 | 5.162170e-14 | 5.162220e-14 | - | -5.000000e-19 | 2.264888e-15 | OK |  |
| `RESET_B internal_power rise when CLK&!IQ1&!IQ2&!IQ3 @ (4e-10)` | 2 | -3.297210e-16 | -2.323284e-16 | - | -9.739260e-17 | 2.092931e-16 | OK |  |
| `RESET_B internal_power fall when CLK&!IQ1&!IQ2&!IQ3 @ (4e-10)` | 2 | 1.447820e-14 | 1.447698e-14 | - | 1.220000e-18 | 7.790792e-16 | OK |  |
| `Q max_capacitance` | - | 6.462590e-14 | 6.502083e-14 | - | -3.949252e-16 | 3.351041e-15 | OK |  |
| `Q<-CLK rising_edge delay rise @ (4e-10, 1e-13)` | 2,3 | 8.279330e-10 | 8.272333e-10 | - | 6.996667e-13 | 2.681700e-11 | OK |  |
| `Q<-CLK rising_edge transition rise @ (4e-10, 1e-13)` | 2,3 | 6.079000e-10 | 6.079000e-10 | - | 9.305782e-25 | 1.923700e-11 | OK |  |
| `Q<-CLK rising_edge delay fall @ (4e-10, 1e-13)` | 2,3 | 7.192330e-10 | 7.189667e-10 | - | 2.663333e-13 | 2.356900e-11 | OK |  |
| `Q<-CLK rising_edge transition fall @ (4e-10, 1e-13)` | 2,3 | 4.725000e-10 | 4.725000e-10 | - | 2.067952e-25 | 1.517500e-11 | OK |  |
| `Q<-RESET_B clear delay fall @ (2e-11, 1e-15)` | 0,0 | 4.751000e-10 | 4.751000e-10 | - | 3.101927e-25 | 1.625300e-11 | OK | 2; best CLK=1 = 4.166000e-10; worst CLK=0 = 4.751000e-10 |
| `Q<-RESET_B clear transition fall @ (2e-11, 1e-15)` | 0,0 | 3.538000e-11 | 3.540000e-11 | - | -2.000000e-14 | 2.062000e-12 | OK | 2; best CLK=1 = 3.510000e-11; worst CLK=0 = 3.540000e-11 |
| `Q<-CLK internal_power rise @ (4e-10, 1e-13)` | 2,3 | 3.211800e-14 | 3.208920e-14 | - | 2.880000e-17 | 1.483568e-15 | OK |  |
| `Q<-CLK internal_power fall @ (4e-10, 1e-13)` | 2,3 | 3.074200e-14 | 3.073320e-14 | - | 8.800000e-18 | 1.429328e-15 | OK |  |
| `Q<-RESET_B internal_power fall @ (2e-11, 1e-15)` | 0,0 | 2.099160e-13 | 2.099376e-13 | - | -2.160000e-17 | 8.597504e-15 | OK | 2; best CLK=1 = 1.667220e-13; worst CLK=0 = 2.099376e-13 |
