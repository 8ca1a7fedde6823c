# Independent bench, fixed list: irqsync_rstsync3_l at slow

Liberty: `cells/irqsync_rstsync3_l/irqsync_rstsync3_l__slow_1p08V_125C.lib`
sha256: `b541aead10690c77d93b3a7c3244f798910fda6df9185bfe2a4453321c803256`
Run: `python -m irqsync.verify.xbench --cells irqsync_dff_x1 irqsync_dff_x2 irqsync_redge irqsync_reqack_ack irqsync_reqack_req irqsync_rstsync2_h irqsync_rstsync2_l irqsync_rstsync3_h irqsync_rstsync3_l --jobs 4 --report reports/xbench --run-dir /tmp/xbfull/r1` at commit 2f4e867507813fb13b5aeed24563eedf9477a0f4, 2026-12-17
Points: 35, 35 OK, 0 FAIL

Values in SI units (s, F, J, W); slope: d(clock-to-Q excess)/d(time) at a search's answer; conditions: how many, the best and the worst (worst-over-conditions entries).

| entry | at | Liberty | simulated | slope | error | limit | verdict | conditions |
|---|---|---|---|---|---|---|---|---|
| `(cell) leakage_power when !CLK&!RST_B&!RST_SYNC_B` | - | 5.016500e-09 | 5.016513e-09 | - | -1.252000e-14 | 1.013303e-10 | OK |  |
| `(cell) leakage_power when !CLK&RST_B&!RST_SYNC_B` | - | 5.483110e-09 | 5.483119e-09 | - | -9.320000e-15 | 1.106624e-10 | OK |  |
| `(cell) leakage_power when !CLK&RST_B&RST_SYNC_B` | - | 5.499880e-09 | 5.499887e-09 | - | -7.040000e-15 | 1.109977e-10 | OK |  |
| `(cell) leakage_power when CLK&!RST_B&!RST_SYNC_B` | - | 4.858350e-09 | 4.858368e-09 | - | -1.812000e-14 | 9.816736e-11 | OK |  |
| `(cell) leakage_power when CLK&RST_B&!RST_SYNC_B` | - | 5.574560e-09 | 5.574575e-09 | - | -1.480000e-14 | 1.124915e-10 | OK |  |
| `(cell) leakage_power when CLK&RST_B&RST_SYNC_B` | - | 5.317880e-09 | 5.317891e-09 | - | -1.084000e-14 | 1.073578e-10 | OK |  |
| `(cell) cell_leakage_power` | - | 5.291710e-09 | 5.291725e-09 | - | -1.544000e-14 | 1.068345e-10 | OK |  |
| `CLK capacitance` | - | 2.800100e-15 | 2.802500e-15 | - | -2.400000e-18 | 1.040750e-16 | OK | 30; best 20 ps fall CLK=1 RST_B=0 IQ1=0 IQ2=0 IQ3=0 = 2.191935e-15; worst 400 ps rise CLK=0 RST_B=1 IQ1=1 IQ2=0 IQ3=0 = 2.802500e-15 |
| `CLK capacitance rise` | - | 2.800100e-15 | 2.802500e-15 | - | -2.400000e-18 | 1.040750e-16 | OK | 15; best 20 ps rise CLK=0 RST_B=0 IQ1=0 IQ2=0 IQ3=0 = 2.254380e-15; worst 400 ps rise CLK=0 RST_B=1 IQ1=1 IQ2=0 IQ3=0 = 2.802500e-15 |
| `CLK capacitance fall` | - | 2.767090e-15 | 2.773963e-15 | - | -6.872963e-18 | 1.032189e-16 | OK | 15; best 20 ps fall CLK=1 RST_B=0 IQ1=0 IQ2=0 IQ3=0 = 2.191935e-15; worst 400 ps fall CLK=1 RST_B=1 IQ1=1 IQ2=1 IQ3=1 = 2.773963e-15 |
| `CLK max_transition` | - | 4.000000e-10 | 4.000000e-10 | - | 5.169879e-26 | 2.200000e-11 | OK |  |
| `CLK minimum_period` | - | 1.138020e-09 | 1.137380e-09 | - | 6.398516e-13 | 3.912140e-11 | OK |  |
| `CLK min_pulse_width rise @ (5e-11)` | 0 | 2.313640e-10 | 2.296499e-10 | - | 1.714134e-12 | 1.658298e-11 | OK | 1; best release = 2.296499e-10; worst release = 2.296499e-10 |
| `CLK min_pulse_width fall @ (5e-11)` | 0 | 5.661620e-10 | 5.661620e-10 | - | 0.000000e+00 | 3.330810e-11 | OK | 1; best release = 5.661620e-10; worst release = 5.661620e-10 |
| `CLK internal_power rise when !RST_B\|(!((IQ2)^(IQ3))) @ (4e-10)` | 2 | 1.862690e-14 | 1.862813e-14 | - | -1.234300e-18 | 9.451254e-16 | OK |  |
| `CLK internal_power fall when !RST_B\|(!((IQ2)^(IQ3))) @ (4e-10)` | 2 | 2.876060e-14 | 2.871056e-14 | - | 5.003930e-17 | 1.348422e-15 | OK |  |
| `CLK internal_power fall when !(!RST_B\|(!((IQ2)^(IQ3)))) @ (4e-10)` | 2 | 4.686180e-14 | 4.686584e-14 | - | -4.044000e-18 | 2.074634e-15 | OK |  |
| `RST_B capacitance` | - | 2.173250e-15 | 2.173352e-15 | - | -1.018519e-19 | 8.520056e-17 | OK | 30; best 20 ps fall CLK=0 RST_B=1 IQ1=1 IQ2=0 IQ3=0 = 2.114574e-15; worst 400 ps rise CLK=1 RST_B=0 IQ1=0 IQ2=0 IQ3=0 = 2.173352e-15 |
| `RST_B capacitance rise` | - | 2.173250e-15 | 2.173352e-15 | - | -1.018519e-19 | 8.520056e-17 | OK | 6; best 20 ps rise CLK=1 RST_B=0 IQ1=0 IQ2=0 IQ3=0 = 2.123639e-15; worst 400 ps rise CLK=1 RST_B=0 IQ1=0 IQ2=0 IQ3=0 = 2.173352e-15 |
| `RST_B capacitance fall` | - | 2.171310e-15 | 2.171315e-15 | - | -4.814815e-21 | 8.513944e-17 | OK | 24; best 20 ps fall CLK=0 RST_B=1 IQ1=1 IQ2=0 IQ3=0 = 2.114574e-15; worst 400 ps fall CLK=1 RST_B=1 IQ1=0 IQ2=0 IQ3=0 = 2.171315e-15 |
| `RST_B max_transition` | - | 4.000000e-10 | 4.000000e-10 | - | 5.169879e-26 | 2.200000e-11 | OK |  |
| `RST_B<-CLK recovery_rising constraint rise @ (3e-10, 3e-10)` | 1,1 | 7.957030e-10 | 7.916539e-10 | inf | 4.049072e-12 | 4.458270e-11 | OK |  |
| `RST_B<-CLK removal_rising constraint rise @ (3e-10, 3e-10)` | 1,1 | -7.932620e-10 | -7.912413e-10 | - | -2.020722e-12 | 4.456206e-11 | OK |  |
| `RST_B min_pulse_width fall @ (5e-11)` | 0 | 5.707850e-10 | 5.749678e-10 | - | -4.182754e-12 | 3.374839e-11 | OK | 2; best CLK=1 = 4.754182e-10; worst CLK=0 = 5.749678e-10 |
| `RST_B internal_power rise when !CLK&!IQ1&!IQ2&!IQ3 @ (4e-10)` | 2 | 4.522250e-14 | 4.522230e-14 | - | 2.000000e-19 | 2.008892e-15 | OK |  |
| `RST_B internal_power fall when !CLK&!IQ1&!IQ2&!IQ3 @ (4e-10)` | 2 | 5.873370e-14 | 5.874584e-14 | - | -1.214400e-17 | 2.549834e-15 | OK |  |
| `RST_B internal_power rise when CLK&!IQ1&!IQ2&!IQ3 @ (4e-10)` | 2 | -2.583420e-16 | -7.269480e-17 | - | -1.856472e-16 | 2.029078e-16 | OK |  |
| `RST_B internal_power fall when CLK&!IQ1&!IQ2&!IQ3 @ (4e-10)` | 2 | 1.158750e-14 | 1.158905e-14 | - | -1.548000e-18 | 6.635619e-16 | OK |  |
| `RST_SYNC_B max_capacitance` | - | 4.065990e-14 | 4.112882e-14 | - | -4.689191e-16 | 2.156441e-15 | OK |  |
| `RST_SYNC_B<-CLK rising_edge delay rise @ (4e-10, 1e-13)` | 2,3 | 1.226600e-09 | 1.226333e-09 | - | 2.666667e-13 | 3.879000e-11 | OK |  |
| `RST_SYNC_B<-CLK rising_edge transition rise @ (4e-10, 1e-13)` | 2,3 | 9.384000e-10 | 9.383000e-10 | - | 1.000000e-13 | 2.914900e-11 | OK |  |
| `RST_SYNC_B<-RST_B clear delay fall @ (2e-11, 1e-15)` | 0,0 | 7.972300e-10 | 7.972000e-10 | - | 3.000000e-14 | 2.591600e-11 | OK | 2; best CLK=1 = 7.166000e-10; worst CLK=0 = 7.972000e-10 |
| `RST_SYNC_B<-RST_B clear transition fall @ (2e-11, 1e-15)` | 0,0 | 5.541000e-11 | 5.540000e-11 | - | 1.000000e-14 | 2.662000e-12 | OK | 2; best CLK=1 = 5.490000e-11; worst CLK=0 = 5.540000e-11 |
| `RST_SYNC_B<-CLK internal_power rise @ (4e-10, 1e-13)` | 2,3 | 2.530220e-14 | 2.530440e-14 | - | -2.200000e-18 | 1.212176e-15 | OK |  |
| `RST_SYNC_B<-RST_B internal_power fall @ (2e-11, 1e-15)` | 0,0 | 1.832530e-13 | 1.832458e-13 | - | 7.240000e-18 | 7.529830e-15 | OK | 2; best CLK=1 = 1.468130e-13; worst CLK=0 = 1.832458e-13 |
