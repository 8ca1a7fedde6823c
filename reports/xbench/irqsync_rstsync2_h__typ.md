# Independent bench, fixed list: irqsync_rstsync2_h at typ

Liberty: `cells/irqsync_rstsync2_h/irqsync_rstsync2_h__typ_1p20V_25C.lib`
sha256: `63a6ff91c62fc101dfb12c9c906b4ece6bd95ea8e73505de202de3a0efb3c14c`
Run: `python -m irqsync.verify.xbench --cells irqsync_dff_x1 irqsync_dff_x2 irqsync_redge irqsync_reqack_ack irqsync_reqack_req irqsync_rstsync2_h irqsync_rstsync2_l irqsync_rstsync3_h irqsync_rstsync3_l --jobs 4 --report reports/xbench --run-dir /tmp/xbfull/r1` at commit 2f4e867507813fb13b5aeed24563eedf9477a0f4, 2026-12-17
Points: 35, 35 OK, 0 FAIL

Values in SI units (s, F, J, W); slope: d(clock-to-Q excess)/d(time) at a search's answer; conditions: how many, the best and the worst (worst-over-conditions entries).

| entry | at | Liberty | simulated | slope | error | limit | verdict | conditions |
|---|---|---|---|---|---|---|---|---|
| `(cell) leakage_power when !CLK&!RST&!RST_SYNC` | - | 6.658340e-10 | 6.658375e-10 | - | -3.520000e-15 | 1.431675e-11 | OK |  |
| `(cell) leakage_power when !CLK&!RST&RST_SYNC` | - | 6.674690e-10 | 6.674851e-10 | - | -1.612000e-14 | 1.434970e-11 | OK |  |
| `(cell) leakage_power when !CLK&RST&RST_SYNC` | - | 6.278930e-10 | 6.279036e-10 | - | -1.060000e-14 | 1.355807e-11 | OK |  |
| `(cell) leakage_power when CLK&!RST&!RST_SYNC` | - | 5.605760e-10 | 5.606246e-10 | - | -4.864000e-14 | 1.221249e-11 | OK |  |
| `(cell) leakage_power when CLK&!RST&RST_SYNC` | - | 6.140660e-10 | 6.140863e-10 | - | -2.026000e-14 | 1.328173e-11 | OK |  |
| `(cell) leakage_power when CLK&RST&RST_SYNC` | - | 5.854390e-10 | 5.854640e-10 | - | -2.504000e-14 | 1.270928e-11 | OK |  |
| `(cell) cell_leakage_power` | - | 6.202130e-10 | 6.202335e-10 | - | -2.053000e-14 | 1.340467e-11 | OK |  |
| `CLK capacitance` | - | 2.940610e-15 | 2.945767e-15 | - | -5.156667e-18 | 1.083730e-16 | OK | 24; best 20 ps rise CLK=0 RST=1 IQ1=1 IQ2=1 = 2.315383e-15; worst 400 ps fall CLK=1 RST=0 IQ1=0 IQ2=0 = 2.945767e-15 |
| `CLK capacitance rise` | - | 2.927390e-15 | 2.929650e-15 | - | -2.260000e-18 | 1.078895e-16 | OK | 12; best 20 ps rise CLK=0 RST=1 IQ1=1 IQ2=1 = 2.315383e-15; worst 400 ps rise CLK=0 RST=0 IQ1=0 IQ2=1 = 2.929650e-15 |
| `CLK capacitance fall` | - | 2.940610e-15 | 2.945767e-15 | - | -5.156667e-18 | 1.083730e-16 | OK | 12; best 100 ps fall CLK=1 RST=1 IQ1=1 IQ2=1 = 2.382692e-15; worst 400 ps fall CLK=1 RST=0 IQ1=0 IQ2=0 = 2.945767e-15 |
| `CLK max_transition` | - | 4.000000e-10 | 4.000000e-10 | - | 5.169879e-26 | 2.200000e-11 | OK |  |
| `CLK minimum_period` | - | 6.002600e-10 | 5.985408e-10 | - | 1.719156e-12 | 2.295623e-11 | OK |  |
| `CLK min_pulse_width rise @ (5e-11)` | 0 | 1.372880e-10 | 1.375781e-10 | - | -2.900562e-13 | 1.187890e-11 | OK | 1; best release = 1.375781e-10; worst release = 1.375781e-10 |
| `CLK min_pulse_width fall @ (5e-11)` | 0 | 3.019210e-10 | 3.019210e-10 | - | 0.000000e+00 | 2.022030e-11 | OK | 1; best release = 3.019210e-10; worst release = 3.019210e-10 |
| `CLK internal_power rise when RST\|(!((IQ1)^(IQ2))) @ (4e-10)` | 2 | 1.459390e-14 | 1.459271e-14 | - | 1.192000e-18 | 7.837083e-16 | OK |  |
| `CLK internal_power fall when RST\|(!((IQ1)^(IQ2))) @ (4e-10)` | 2 | 2.465980e-14 | 2.450456e-14 | - | 1.552360e-16 | 1.180183e-15 | OK |  |
| `CLK internal_power fall when !(RST\|(!((IQ1)^(IQ2)))) @ (4e-10)` | 2 | 5.144100e-14 | 5.144268e-14 | - | -1.680000e-18 | 2.257707e-15 | OK |  |
| `RST capacitance` | - | 8.715330e-15 | 8.723917e-15 | - | -8.586667e-18 | 2.817175e-16 | OK | 24; best 20 ps fall CLK=1 RST=1 IQ1=1 IQ2=1 = 6.943950e-15; worst 400 ps rise CLK=0 RST=0 IQ1=0 IQ2=1 = 8.723917e-15 |
| `RST capacitance rise` | - | 8.715330e-15 | 8.723917e-15 | - | -8.586667e-18 | 2.817175e-16 | OK | 18; best 100 ps rise CLK=1 RST=0 IQ1=1 IQ2=1 = 7.071583e-15; worst 400 ps rise CLK=0 RST=0 IQ1=0 IQ2=1 = 8.723917e-15 |
| `RST capacitance fall` | - | 8.439750e-15 | 8.430917e-15 | - | 8.833333e-18 | 2.729275e-16 | OK | 6; best 20 ps fall CLK=1 RST=1 IQ1=1 IQ2=1 = 6.943950e-15; worst 400 ps fall CLK=0 RST=1 IQ1=1 IQ2=1 = 8.430917e-15 |
| `RST max_transition` | - | 4.000000e-10 | 4.000000e-10 | - | 5.169879e-26 | 2.200000e-11 | OK |  |
| `RST<-CLK recovery_rising constraint fall @ (3e-10, 3e-10)` | 1,1 | 3.943360e-10 | 3.936373e-10 | inf | 6.987000e-13 | 2.468187e-11 | OK |  |
| `RST<-CLK removal_rising constraint fall @ (3e-10, 3e-10)` | 1,1 | -3.931640e-10 | -3.931640e-10 | - | 0.000000e+00 | 2.465820e-11 | OK |  |
| `RST min_pulse_width rise @ (5e-11)` | 0 | 2.763510e-10 | 2.781706e-10 | - | -1.819573e-12 | 1.890853e-11 | OK | 2; best CLK=1 = 2.144855e-10; worst CLK=0 = 2.781706e-10 |
| `RST internal_power rise when !CLK&IQ1&IQ2 @ (4e-10)` | 2 | 5.688730e-14 | 5.688456e-14 | - | 2.740000e-18 | 2.475382e-15 | OK |  |
| `RST internal_power fall when !CLK&IQ1&IQ2 @ (4e-10)` | 2 | 5.171290e-14 | 5.171292e-14 | - | -2.000000e-20 | 2.268517e-15 | OK |  |
| `RST internal_power rise when CLK&IQ1&IQ2 @ (4e-10)` | 2 | -1.473380e-15 | -1.473108e-15 | - | -2.720000e-19 | 2.589243e-16 | OK |  |
| `RST internal_power fall when CLK&IQ1&IQ2 @ (4e-10)` | 2 | 1.476970e-15 | 1.480800e-15 | - | -3.830000e-18 | 2.592320e-16 | OK |  |
| `RST_SYNC max_capacitance` | - | 6.485340e-14 | 6.520907e-14 | - | -3.556739e-16 | 3.360454e-15 | OK |  |
| `RST_SYNC<-CLK rising_edge delay fall @ (4e-10, 1e-13)` | 2,3 | 6.956930e-10 | 6.953900e-10 | - | 3.030000e-13 | 2.286170e-11 | OK |  |
| `RST_SYNC<-CLK rising_edge transition fall @ (4e-10, 1e-13)` | 2,3 | 4.726100e-10 | 4.725000e-10 | - | 1.100000e-13 | 1.517500e-11 | OK |  |
| `RST_SYNC<-RST preset delay rise @ (2e-11, 1e-15)` | 0,0 | 2.922300e-10 | 2.922000e-10 | - | 3.000000e-14 | 1.076600e-11 | OK | 2; best CLK=1 = 2.267100e-10; worst CLK=0 = 2.922000e-10 |
| `RST_SYNC<-RST preset transition rise @ (2e-11, 1e-15)` | 0,0 | 3.616000e-11 | 3.629000e-11 | - | -1.300000e-13 | 2.088700e-12 | OK | 2; best CLK=0 = 3.520000e-11; worst CLK=1 = 3.629000e-11 |
| `RST_SYNC<-CLK internal_power fall @ (4e-10, 1e-13)` | 2,3 | 2.530480e-14 | 2.519616e-14 | - | 1.086400e-16 | 1.207846e-15 | OK |  |
| `RST_SYNC<-RST internal_power rise @ (2e-11, 1e-15)` | 0,0 | 1.281900e-13 | 1.281072e-13 | - | 8.280000e-17 | 5.324288e-15 | OK | 2; best CLK=1 = 8.601288e-14; worst CLK=0 = 1.281072e-13 |
