# Independent bench, fixed list: irqsync_dff_x2 at typ

Liberty: `cells/irqsync_dff_x2/irqsync_dff_x2__typ_1p20V_25C.lib`
sha256: `342f0a4a1c15a87dfa074a70837f8413f6289d2b187c5fba6f1f1a6a34fff442`
Run: `python -m irqsync.verify.xbench --cells irqsync_dff_x1 irqsync_dff_x2 irqsync_redge irqsync_reqack_ack irqsync_reqack_req irqsync_rstsync2_h irqsync_rstsync2_l irqsync_rstsync3_h irqsync_rstsync3_l --jobs 4 --report reports/xbench --run-dir /tmp/xbfull/r1` at commit 2f4e867507813fb13b5aeed24563eedf9477a0f4, 2026-12-17
Points: 38, 36 OK, 2 FAIL

Values in SI units (s, F, J, W); slope: d(clock-to-Q excess)/d(time) at a search's answer; conditions: how many, the best and the worst (worst-over-conditions entries).

| entry | at | Liberty | simulated | slope | error | limit | verdict | conditions |
|---|---|---|---|---|---|---|---|---|
| `(cell) leakage_power when !CLK&!D&!Q` | - | 3.746290e-10 | 3.761898e-10 | - | -1.560800e-12 | 8.523796e-12 | OK |  |
| `(cell) leakage_power when !CLK&!D&Q` | - | 3.619080e-10 | 3.619675e-10 | - | -5.952000e-14 | 8.239350e-12 | OK |  |
| `(cell) leakage_power when !CLK&D&!Q` | - | 3.986660e-10 | 4.000938e-10 | - | -1.427800e-12 | 9.001876e-12 | OK |  |
| `(cell) leakage_power when !CLK&D&Q` | - | 3.118960e-10 | 3.151740e-10 | - | -3.278000e-12 | 7.303480e-12 | OK |  |
| `(cell) leakage_power when CLK&!D&!Q` | - | 3.300870e-10 | 3.335316e-10 | - | -3.444600e-12 | 7.670632e-12 | OK |  |
| `(cell) leakage_power when CLK&!D&Q` | - | 3.806590e-10 | 3.793147e-10 | - | 1.344280e-12 | 8.586294e-12 | OK |  |
| `(cell) leakage_power when CLK&D&!Q` | - | 3.936180e-10 | 3.974293e-10 | - | -3.811320e-12 | 8.948586e-12 | OK |  |
| `(cell) leakage_power when CLK&D&Q` | - | 2.934100e-10 | 2.942543e-10 | - | -8.442800e-13 | 6.885086e-12 | OK |  |
| `(cell) cell_leakage_power` | - | 3.556090e-10 | 3.572444e-10 | - | -1.635380e-12 | 8.144888e-12 | OK |  |
| `CLK capacitance` | - | 3.500830e-15 | 3.500900e-15 | - | -7.000000e-20 | 1.250270e-16 | OK | 24; best 20 ps rise CLK=0 D=0 IQ1=1 = 3.403692e-15; worst 20 ps fall CLK=1 D=1 IQ1=0 = 3.500900e-15 |
| `CLK capacitance rise` | - | 3.492320e-15 | 3.495517e-15 | - | -3.196667e-18 | 1.248655e-16 | OK | 12; best 20 ps rise CLK=0 D=0 IQ1=1 = 3.403692e-15; worst 400 ps rise CLK=0 D=1 IQ1=1 = 3.495517e-15 |
| `CLK capacitance fall` | - | 3.500830e-15 | 3.500900e-15 | - | -7.000000e-20 | 1.250270e-16 | OK | 12; best 100 ps fall CLK=1 D=0 IQ1=0 = 3.474917e-15; worst 20 ps fall CLK=1 D=1 IQ1=0 = 3.500900e-15 |
| `CLK max_transition` | - | 4.000000e-10 | 4.000000e-10 | - | 5.169879e-26 | 2.200000e-11 | OK |  |
| `CLK minimum_period` | - | 2.382810e-10 | 2.388197e-10 | - | -5.387488e-13 | 1.216459e-11 | OK |  |
| `CLK min_pulse_width rise @ (5e-11)` | 0 | 9.301760e-11 | 1.097420e-10 | - | -1.672445e-11 | 1.048710e-11 | FAIL | 2; best new 1 = 8.872287e-11; worst new 0 = 1.097420e-10 |
| `CLK min_pulse_width fall @ (5e-11)` | 0 | 1.220700e-10 | 1.203986e-10 | - | 1.671414e-12 | 1.101993e-11 | OK | 2; best new 1 = 1.125124e-10; worst new 0 = 1.203986e-10 |
| `CLK internal_power rise when !((D)^(IQ1)) @ (4e-10)` | 2 | 7.841480e-15 | 7.841028e-15 | - | 4.520000e-19 | 5.136411e-16 | OK |  |
| `CLK internal_power fall when !((D)^(IQ1)) @ (4e-10)` | 2 | 1.230850e-14 | 1.230846e-14 | - | 4.000000e-20 | 6.923384e-16 | OK |  |
| `CLK internal_power fall when !(!((D)^(IQ1))) @ (4e-10)` | 2 | 2.512930e-14 | 2.513010e-14 | - | -8.000000e-19 | 1.205204e-15 | OK |  |
| `D capacitance` | - | 4.240380e-14 | 4.240867e-14 | - | -4.866667e-18 | 1.292260e-15 | OK | 24; best 20 ps fall CLK=1 D=1 IQ1=0 = 4.242358e-15; worst 400 ps rise CLK=0 D=0 IQ1=0 = 4.240867e-14 |
| `D capacitance rise` | - | 4.240380e-14 | 4.240867e-14 | - | -4.866667e-18 | 1.292260e-15 | OK | 12; best 20 ps rise CLK=1 D=0 IQ1=0 = 4.362217e-15; worst 400 ps rise CLK=0 D=0 IQ1=0 = 4.240867e-14 |
| `D capacitance fall` | - | 3.417170e-14 | 3.417167e-14 | - | 3.333333e-20 | 1.045150e-15 | OK | 12; best 20 ps fall CLK=1 D=1 IQ1=0 = 4.242358e-15; worst 400 ps fall CLK=0 D=1 IQ1=1 = 3.417167e-14 |
| `D max_transition` | - | 2.323340e-10 | 2.266095e-10 | - | 5.724538e-12 | 1.333047e-11 | OK |  |
| `D<-CLK setup_rising constraint rise @ (3e-10, 3e-10)` | 1,1 | 1.078130e-10 | 1.068633e-10 | inf | 9.497078e-13 | 1.034316e-11 | OK |  |
| `D<-CLK setup_rising constraint fall @ (3e-10, 3e-10)` | 1,1 | 1.406250e-10 | 1.386230e-10 | inf | 2.001953e-12 | 1.193115e-11 | OK |  |
| `D<-CLK hold_rising constraint rise @ (3e-10, 3e-10)` | 1,1 | -4.531250e-11 | -5.553711e-11 | 4.250000e-01 | 1.022461e-11 | 8.953326e-12 | FAIL |  |
| `D<-CLK hold_rising constraint fall @ (3e-10, 3e-10)` | 1,1 | -1.218750e-10 | -1.199316e-10 | inf | -1.943359e-12 | 1.099658e-11 | OK |  |
| `D internal_power rise when !CLK @ (4e-10)` | 2 | 7.475560e-15 | 7.472550e-15 | - | 3.010000e-18 | 4.989020e-16 | OK |  |
| `D internal_power fall when !CLK @ (4e-10)` | 2 | 5.686970e-14 | 5.686836e-14 | - | 1.340000e-18 | 2.474734e-15 | OK |  |
| `D internal_power rise when CLK @ (4e-10)` | 2 | -9.654370e-16 | -9.668850e-16 | - | 1.448000e-18 | 2.386754e-16 | OK |  |
| `D internal_power fall when CLK @ (4e-10)` | 2 | 5.473700e-15 | 5.472396e-15 | - | 1.304000e-18 | 4.188958e-16 | OK |  |
| `Q max_capacitance` | - | 1.000000e-13 | 1.000000e-13 | - | 0.000000e+00 | 5.100000e-15 | OK |  |
| `Q<-CLK rising_edge delay rise @ (4e-10, 1e-13)` | 2,3 | 4.944570e-10 | 4.936400e-10 | - | 8.170000e-13 | 1.680920e-11 | OK |  |
| `Q<-CLK rising_edge transition rise @ (4e-10, 1e-13)` | 2,3 | 3.142500e-10 | 3.141300e-10 | - | 1.200000e-13 | 1.042390e-11 | OK |  |
| `Q<-CLK rising_edge delay fall @ (4e-10, 1e-13)` | 2,3 | 4.665870e-10 | 4.662333e-10 | - | 3.536667e-13 | 1.598700e-11 | OK |  |
| `Q<-CLK rising_edge transition fall @ (4e-10, 1e-13)` | 2,3 | 2.550000e-10 | 2.548000e-10 | - | 2.000000e-13 | 8.644000e-12 | OK |  |
| `Q<-CLK internal_power rise @ (4e-10, 1e-13)` | 2,3 | 2.062920e-14 | 2.063760e-14 | - | -8.400000e-18 | 1.025504e-15 | OK |  |
| `Q<-CLK internal_power fall @ (4e-10, 1e-13)` | 2,3 | 2.007910e-14 | 2.000964e-14 | - | 6.946000e-17 | 1.000386e-15 | OK |  |
