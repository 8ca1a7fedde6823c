# Independent bench, fixed list: irqsync_sync2r_x1 at slow

Liberty: `cells/irqsync_sync2r_x1/irqsync_sync2r_x1__slow_1p08V_125C.lib`
sha256: `1b8c4ae0c4f8d467042405c241927353f5aee99a795d80cd87402db9c5bf0911`
Run: `python -m irqsync.verify.xbench --cells irqsync_sync2r_x1 irqsync_sync2r_x2 irqsync_sync2s_x1 irqsync_sync2s_x2 irqsync_sync3r_x1 irqsync_sync3r_x1_dh irqsync_sync3r_x2 irqsync_sync3s_x1 irqsync_sync3s_x2 irqsync_togglesync --corners slow --jobs 4 --report reports/xbench --run-dir /tmp/xbfull/rA` at commit 30a6bd2f3cc2a68dc6e4262cf0e4b17c822c5838, 2026-12-17
Points: 60, 60 OK, 0 FAIL

Values in SI units (s, F, J, W); slope: d(clock-to-Q excess)/d(time) at a search's answer; conditions: how many, the best and the worst (worst-over-conditions entries).

| entry | at | Liberty | simulated | slope | error | limit | verdict | conditions |
|---|---|---|---|---|---|---|---|---|
| `(cell) leakage_power when !CLK&!D&!Q&!RESET_B` | - | 2.921680e-09 | 2.921646e-09 | - | 3.376000e-14 | 5.943292e-11 | OK |  |
| `(cell) leakage_power when !CLK&!D&!Q&RESET_B` | - | 3.721280e-09 | 3.721279e-09 | - | 6.800000e-16 | 7.542559e-11 | OK |  |
| `(cell) leakage_power when !CLK&!D&Q&RESET_B` | - | 3.650340e-09 | 3.650337e-09 | - | 3.180000e-15 | 7.400674e-11 | OK |  |
| `(cell) leakage_power when !CLK&D&!Q&!RESET_B` | - | 3.466600e-09 | 3.466586e-09 | - | 1.384000e-14 | 7.033172e-11 | OK |  |
| `(cell) leakage_power when !CLK&D&!Q&RESET_B` | - | 4.008760e-09 | 4.008752e-09 | - | 8.440000e-15 | 8.117503e-11 | OK |  |
| `(cell) leakage_power when !CLK&D&Q&RESET_B` | - | 3.937800e-09 | 3.937781e-09 | - | 1.902000e-14 | 7.975562e-11 | OK |  |
| `(cell) leakage_power when CLK&!D&!Q&!RESET_B` | - | 2.763530e-09 | 2.763519e-09 | - | 1.088000e-14 | 5.627038e-11 | OK |  |
| `(cell) leakage_power when CLK&!D&!Q&RESET_B` | - | 3.948610e-09 | 3.948605e-09 | - | 5.260000e-15 | 7.997209e-11 | OK |  |
| `(cell) leakage_power when CLK&!D&Q&RESET_B` | - | 4.008390e-09 | 4.008395e-09 | - | -5.160000e-15 | 8.116790e-11 | OK |  |
| `(cell) leakage_power when CLK&D&!Q&!RESET_B` | - | 3.308440e-09 | 3.308451e-09 | - | -1.148000e-14 | 6.716903e-11 | OK |  |
| `(cell) leakage_power when CLK&D&!Q&RESET_B` | - | 4.031260e-09 | 4.031260e-09 | - | 1.600000e-16 | 8.162520e-11 | OK |  |
| `(cell) leakage_power when CLK&D&Q&RESET_B` | - | 4.091050e-09 | 4.091044e-09 | - | 5.680000e-15 | 8.282089e-11 | OK |  |
| `(cell) cell_leakage_power` | - | 3.654810e-09 | 3.654805e-09 | - | 5.355000e-15 | 7.409609e-11 | OK |  |
| `CLK capacitance` | - | 2.799330e-15 | 2.811000e-15 | - | -1.167000e-17 | 1.043300e-16 | OK | 60; best 20 ps rise CLK=0 D=0 RESET_B=0 IQ1=0 IQ2=0 = 2.198556e-15; worst 400 ps fall CLK=1 D=0 RESET_B=1 IQ1=1 IQ2=1 = 2.811000e-15 |
| `CLK capacitance rise` | - | 2.799330e-15 | 2.799944e-15 | - | -6.144444e-19 | 1.039983e-16 | OK | 30; best 20 ps rise CLK=0 D=0 RESET_B=0 IQ1=0 IQ2=0 = 2.198556e-15; worst 400 ps rise CLK=0 D=0 RESET_B=1 IQ1=1 IQ2=0 = 2.799944e-15 |
| `CLK capacitance fall` | - | 2.796940e-15 | 2.811000e-15 | - | -1.406000e-17 | 1.043300e-16 | OK | 30; best 20 ps fall CLK=1 D=0 RESET_B=0 IQ1=0 IQ2=0 = 2.244574e-15; worst 400 ps fall CLK=1 D=0 RESET_B=1 IQ1=1 IQ2=1 = 2.811000e-15 |
| `CLK max_transition` | - | 4.000000e-10 | 4.000000e-10 | - | 5.169879e-26 | 2.200000e-11 | OK |  |
| `CLK minimum_period` | - | 9.348960e-10 | 9.433036e-10 | - | -8.407594e-12 | 3.329911e-11 | OK |  |
| `CLK min_pulse_width rise @ (5e-11)` | 0 | 2.036950e-10 | 2.036950e-10 | - | 0.000000e+00 | 1.527929e-11 | OK | 2; best new 1 = 1.861026e-10; worst new 0 = 2.036950e-10 |
| `CLK min_pulse_width fall @ (5e-11)` | 0 | 4.720870e-10 | 4.713276e-10 | - | 7.594430e-13 | 2.877113e-11 | OK | 2; best new 1 = 4.652520e-10; worst new 0 = 4.713276e-10 |
| `CLK internal_power rise when !RESET_B\|(!((IQ1)^(IQ2))) @ (4e-10)` | 2 | 1.173320e-14 | 1.173224e-14 | - | 9.602000e-19 | 6.692896e-16 | OK |  |
| `CLK internal_power fall when !RESET_B\|(!((IQ1)^(IQ2))) @ (4e-10)` | 2 | 1.521120e-14 | 1.515502e-14 | - | 5.618460e-17 | 8.062006e-16 | OK |  |
| `CLK internal_power fall when !(!RESET_B\|(!((IQ1)^(IQ2)))) @ (4e-10)` | 2 | 4.538570e-14 | 4.539175e-14 | - | -6.052000e-18 | 2.015670e-15 | OK |  |
| `D capacitance` | - | 3.272480e-14 | 3.272981e-14 | - | -5.014815e-18 | 1.001894e-15 | OK | 60; best 20 ps rise CLK=1 D=0 RESET_B=1 IQ1=1 IQ2=1 = 4.259194e-15; worst 400 ps rise CLK=0 D=0 RESET_B=1 IQ1=0 IQ2=0 = 3.272981e-14 |
| `D capacitance rise` | - | 3.272480e-14 | 3.272981e-14 | - | -5.014815e-18 | 1.001894e-15 | OK | 30; best 20 ps rise CLK=1 D=0 RESET_B=1 IQ1=1 IQ2=1 = 4.259194e-15; worst 400 ps rise CLK=0 D=0 RESET_B=1 IQ1=0 IQ2=0 = 3.272981e-14 |
| `D capacitance fall` | - | 2.831020e-14 | 2.830981e-14 | - | 3.851852e-19 | 8.692944e-16 | OK | 30; best 20 ps fall CLK=1 D=1 RESET_B=1 IQ1=0 IQ2=1 = 4.273204e-15; worst 400 ps fall CLK=0 D=1 RESET_B=1 IQ1=0 IQ2=1 = 2.830981e-14 |
| `D max_transition` | - | 3.498080e-10 | 3.469497e-10 | - | 2.858299e-12 | 1.934749e-11 | OK |  |
| `D<-CLK setup_rising constraint rise @ (3e-10, 3e-10)` | 1,1 | 1.250000e-11 | 1.089844e-11 | inf | 1.601563e-12 | 5.544922e-12 | OK |  |
| `D<-CLK setup_rising constraint fall @ (3e-10, 3e-10)` | 1,1 | 7.500000e-11 | 7.410156e-11 | inf | 8.984375e-13 | 8.705078e-12 | OK |  |
| `D<-CLK hold_rising constraint rise @ (3e-10, 3e-10)` | 1,1 | 9.375000e-12 | 1.017090e-11 | inf | -7.958984e-13 | 5.508545e-12 | OK |  |
| `D<-CLK hold_rising constraint fall @ (3e-10, 3e-10)` | 1,1 | -6.250000e-11 | -6.162109e-11 | inf | -8.789063e-13 | 8.081055e-12 | OK |  |
| `D internal_power rise when !CLK&RESET_B @ (4e-10)` | 2 | 3.022860e-15 | 3.021962e-15 | - | 8.985000e-19 | 3.208785e-16 | OK |  |
| `D internal_power fall when !CLK&RESET_B @ (4e-10)` | 2 | 3.537500e-14 | 3.537354e-14 | - | 1.463000e-18 | 1.614941e-15 | OK |  |
| `D internal_power rise when !CLK&!RESET_B @ (4e-10)` | 2 | -1.022010e-15 | -1.024233e-15 | - | 2.223120e-18 | 2.409693e-16 | OK |  |
| `D internal_power fall when !CLK&!RESET_B @ (4e-10)` | 2 | 4.075390e-15 | 4.077464e-15 | - | -2.074400e-18 | 3.630986e-16 | OK |  |
| `D internal_power rise when CLK&RESET_B @ (4e-10)` | 2 | -1.013990e-15 | -1.015222e-15 | - | 1.232140e-18 | 2.406089e-16 | OK |  |
| `D internal_power fall when CLK&RESET_B @ (4e-10)` | 2 | 4.081800e-15 | 4.080815e-15 | - | 9.849000e-19 | 3.632326e-16 | OK |  |
| `D internal_power rise when CLK&!RESET_B @ (4e-10)` | 2 | -1.022200e-15 | -1.013092e-15 | - | -9.108160e-18 | 2.405237e-16 | OK |  |
| `D internal_power fall when CLK&!RESET_B @ (4e-10)` | 2 | 4.075200e-15 | 4.081990e-15 | - | -6.789600e-18 | 3.632796e-16 | OK |  |
| `RESET_B capacitance` | - | 2.178900e-15 | 2.178861e-15 | - | 3.888889e-20 | 8.536583e-17 | OK | 60; best 20 ps rise CLK=0 D=1 RESET_B=0 IQ1=0 IQ2=0 = 2.122787e-15; worst 20 ps fall CLK=1 D=1 RESET_B=1 IQ1=0 IQ2=0 = 2.178861e-15 |
| `RESET_B capacitance rise` | - | 2.178900e-15 | 2.176722e-15 | - | 2.177778e-18 | 8.530167e-17 | OK | 12; best 20 ps rise CLK=0 D=1 RESET_B=0 IQ1=0 IQ2=0 = 2.122787e-15; worst 400 ps rise CLK=1 D=0 RESET_B=0 IQ1=0 IQ2=0 = 2.176722e-15 |
| `RESET_B capacitance fall` | - | 2.178870e-15 | 2.178861e-15 | - | 8.888889e-21 | 8.536583e-17 | OK | 48; best 20 ps fall CLK=0 D=1 RESET_B=1 IQ1=1 IQ2=0 = 2.125093e-15; worst 20 ps fall CLK=1 D=1 RESET_B=1 IQ1=0 IQ2=0 = 2.178861e-15 |
| `RESET_B max_transition` | - | 4.000000e-10 | 4.000000e-10 | - | 5.169879e-26 | 2.200000e-11 | OK |  |
| `RESET_B<-CLK recovery_rising constraint rise @ (3e-10, 3e-10)` | 1,1 | 6.228520e-10 | 6.219748e-10 | inf | 8.772281e-13 | 3.609874e-11 | OK |  |
| `RESET_B<-CLK removal_rising constraint rise @ (3e-10, 3e-10)` | 1,1 | -6.206050e-10 | -6.214805e-10 | - | 8.754727e-13 | 3.607402e-11 | OK |  |
| `RESET_B min_pulse_width fall @ (5e-11)` | 0 | 5.140790e-10 | 5.140790e-10 | - | 0.000000e+00 | 3.070395e-11 | OK | 2; best CLK=1 = 4.107414e-10; worst CLK=0 = 5.140790e-10 |
| `RESET_B internal_power rise when !CLK&!IQ1&!IQ2 @ (4e-10)` | 2 | 1.739680e-14 | 1.739729e-14 | - | -4.880000e-19 | 8.958915e-16 | OK |  |
| `RESET_B internal_power fall when !CLK&!IQ1&!IQ2 @ (4e-10)` | 2 | 3.228360e-14 | 3.228406e-14 | - | -4.620000e-19 | 1.491362e-15 | OK |  |
| `RESET_B internal_power rise when CLK&!IQ1&!IQ2 @ (4e-10)` | 2 | -2.689420e-16 | -1.765012e-16 | - | -9.244084e-17 | 2.070600e-16 | OK |  |
| `RESET_B internal_power fall when CLK&!IQ1&!IQ2 @ (4e-10)` | 2 | 8.515850e-15 | 8.514828e-15 | - | 1.022000e-18 | 5.405931e-16 | OK |  |
| `Q max_capacitance` | - | 4.068030e-14 | 4.113797e-14 | - | -4.576650e-16 | 2.156898e-15 | OK |  |
| `Q<-CLK rising_edge delay rise @ (4e-10, 1e-13)` | 2,3 | 1.163100e-09 | 1.162670e-09 | - | 4.300000e-13 | 3.688010e-11 | OK |  |
| `Q<-CLK rising_edge transition rise @ (4e-10, 1e-13)` | 2,3 | 9.383000e-10 | 9.383000e-10 | - | 2.274747e-24 | 2.914900e-11 | OK |  |
| `Q<-CLK rising_edge delay fall @ (4e-10, 1e-13)` | 2,3 | 1.057800e-09 | 1.057733e-09 | - | 6.666667e-14 | 3.373200e-11 | OK |  |
| `Q<-CLK rising_edge transition fall @ (4e-10, 1e-13)` | 2,3 | 7.861000e-10 | 7.860000e-10 | - | 1.000000e-13 | 2.458000e-11 | OK |  |
| `Q<-RESET_B clear delay fall @ (2e-11, 1e-15)` | 0,0 | 7.065900e-10 | 7.065000e-10 | - | 9.000000e-14 | 2.319500e-11 | OK | 2; best CLK=1 = 6.487600e-10; worst CLK=0 = 7.065000e-10 |
| `Q<-RESET_B clear transition fall @ (2e-11, 1e-15)` | 0,0 | 5.493000e-11 | 5.500000e-11 | - | -7.000000e-14 | 2.650000e-12 | OK | 2; best CLK=1 = 5.457000e-11; worst CLK=0 = 5.500000e-11 |
| `Q<-CLK internal_power rise @ (4e-10, 1e-13)` | 2,3 | 2.066470e-14 | 2.067768e-14 | - | -1.298000e-17 | 1.027107e-15 | OK |  |
| `Q<-CLK internal_power fall @ (4e-10, 1e-13)` | 2,3 | 1.995990e-14 | 1.996456e-14 | - | -4.656000e-18 | 9.985822e-16 | OK |  |
| `Q<-RESET_B internal_power fall @ (2e-11, 1e-15)` | 0,0 | 1.097670e-13 | 1.097734e-13 | - | -6.360000e-18 | 4.590934e-15 | OK | 2; best CLK=1 = 9.269208e-14; worst CLK=0 = 1.097734e-13 |
