# Independent bench, fixed list: irqsync_rstsync3_l at typ

Liberty: `cells/irqsync_rstsync3_l/irqsync_rstsync3_l__typ_1p20V_25C.lib`
sha256: `7a817d85a8b5d192652ceb89716cc42dc4807c74e2e723611e1e3b38c074a1cf`
Run: `python -m irqsync.verify.xbench --cells irqsync_dff_x1 irqsync_dff_x2 irqsync_redge irqsync_reqack_ack irqsync_reqack_req irqsync_rstsync2_h irqsync_rstsync2_l irqsync_rstsync3_h irqsync_rstsync3_l --jobs 4 --report reports/xbench --run-dir /tmp/xbfull/r1` at commit 2f4e867507813fb13b5aeed24563eedf9477a0f4, 2026-12-17
Points: 35, 35 OK, 0 FAIL

Values in SI units (s, F, J, W); slope: d(clock-to-Q excess)/d(time) at a search's answer; conditions: how many, the best and the worst (worst-over-conditions entries).

| entry | at | Liberty | simulated | slope | error | limit | verdict | conditions |
|---|---|---|---|---|---|---|---|---|
| `(cell) leakage_power when !CLK&!RST_B&!RST_SYNC_B` | - | 9.887780e-10 | 9.887920e-10 | - | -1.396000e-14 | 2.077584e-11 | OK |  |
| `(cell) leakage_power when !CLK&RST_B&!RST_SYNC_B` | - | 1.013930e-09 | 1.013924e-09 | - | 6.120000e-15 | 2.127848e-11 | OK |  |
| `(cell) leakage_power when !CLK&RST_B&RST_SYNC_B` | - | 9.590350e-10 | 9.590335e-10 | - | 1.480000e-15 | 2.018067e-11 | OK |  |
| `(cell) leakage_power when CLK&!RST_B&!RST_SYNC_B` | - | 9.463370e-10 | 9.463300e-10 | - | 7.040000e-15 | 1.992660e-11 | OK |  |
| `(cell) leakage_power when CLK&RST_B&!RST_SYNC_B` | - | 9.354610e-10 | 9.354899e-10 | - | -2.892000e-14 | 1.970980e-11 | OK |  |
| `(cell) leakage_power when CLK&RST_B&RST_SYNC_B` | - | 8.290200e-10 | 8.290111e-10 | - | 8.880000e-15 | 1.758022e-11 | OK |  |
| `(cell) cell_leakage_power` | - | 9.454260e-10 | 9.454301e-10 | - | -4.060000e-15 | 1.990860e-11 | OK |  |
| `CLK capacitance` | - | 2.940800e-15 | 2.945958e-15 | - | -5.158333e-18 | 1.083788e-16 | OK | 30; best 20 ps fall CLK=1 RST_B=0 IQ1=0 IQ2=0 IQ3=0 = 2.335517e-15; worst 400 ps fall CLK=1 RST_B=1 IQ1=1 IQ2=1 IQ3=1 = 2.945958e-15 |
| `CLK capacitance rise` | - | 2.937490e-15 | 2.940667e-15 | - | -3.176667e-18 | 1.082200e-16 | OK | 15; best 100 ps rise CLK=0 RST_B=0 IQ1=0 IQ2=0 IQ3=0 = 2.372625e-15; worst 20 ps rise CLK=0 RST_B=1 IQ1=0 IQ2=0 IQ3=0 = 2.940667e-15 |
| `CLK capacitance fall` | - | 2.940800e-15 | 2.945958e-15 | - | -5.158333e-18 | 1.083788e-16 | OK | 15; best 20 ps fall CLK=1 RST_B=0 IQ1=0 IQ2=0 IQ3=0 = 2.335517e-15; worst 400 ps fall CLK=1 RST_B=1 IQ1=1 IQ2=1 IQ3=1 = 2.945958e-15 |
| `CLK max_transition` | - | 4.000000e-10 | 4.000000e-10 | - | 5.169879e-26 | 2.200000e-11 | OK |  |
| `CLK minimum_period` | - | 7.369790e-10 | 7.360126e-10 | - | 9.663898e-13 | 2.708038e-11 | OK |  |
| `CLK min_pulse_width rise @ (5e-11)` | 0 | 1.525070e-10 | 1.525070e-10 | - | 0.000000e+00 | 1.262535e-11 | OK | 1; best release = 1.525070e-10; worst release = 1.525070e-10 |
| `CLK min_pulse_width fall @ (5e-11)` | 0 | 3.710940e-10 | 3.697329e-10 | - | 1.361084e-12 | 2.348665e-11 | OK | 1; best release = 3.697329e-10; worst release = 3.697329e-10 |
| `CLK internal_power rise when !RST_B\|(!((IQ2)^(IQ3))) @ (4e-10)` | 2 | 2.348120e-14 | 2.347989e-14 | - | 1.310000e-18 | 1.139196e-15 | OK |  |
| `CLK internal_power fall when !RST_B\|(!((IQ2)^(IQ3))) @ (4e-10)` | 2 | 3.741830e-14 | 3.735704e-14 | - | 6.126200e-17 | 1.694282e-15 | OK |  |
| `CLK internal_power fall when !(!RST_B\|(!((IQ2)^(IQ3)))) @ (4e-10)` | 2 | 6.088400e-14 | 6.088752e-14 | - | -3.520000e-18 | 2.635501e-15 | OK |  |
| `RST_B capacitance` | - | 2.268410e-15 | 2.270817e-15 | - | -2.406667e-18 | 8.812450e-17 | OK | 30; best 20 ps rise CLK=1 RST_B=0 IQ1=0 IQ2=0 IQ3=0 = 2.218450e-15; worst 20 ps fall CLK=1 RST_B=1 IQ1=1 IQ2=0 IQ3=0 = 2.270817e-15 |
| `RST_B capacitance rise` | - | 2.268410e-15 | 2.268450e-15 | - | -4.000000e-20 | 8.805350e-17 | OK | 6; best 20 ps rise CLK=1 RST_B=0 IQ1=0 IQ2=0 IQ3=0 = 2.218450e-15; worst 400 ps rise CLK=1 RST_B=0 IQ1=0 IQ2=0 IQ3=0 = 2.268450e-15 |
| `RST_B capacitance fall` | - | 2.267040e-15 | 2.270817e-15 | - | -3.776667e-18 | 8.812450e-17 | OK | 24; best 20 ps fall CLK=1 RST_B=1 IQ1=1 IQ2=1 IQ3=1 = 2.220608e-15; worst 20 ps fall CLK=1 RST_B=1 IQ1=1 IQ2=0 IQ3=0 = 2.270817e-15 |
| `RST_B max_transition` | - | 4.000000e-10 | 4.000000e-10 | - | 5.169879e-26 | 2.200000e-11 | OK |  |
| `RST_B<-CLK recovery_rising constraint rise @ (3e-10, 3e-10)` | 1,1 | 5.627930e-10 | 5.619627e-10 | inf | 8.303070e-13 | 3.309813e-11 | OK |  |
| `RST_B<-CLK removal_rising constraint rise @ (3e-10, 3e-10)` | 1,1 | -5.608400e-10 | -5.616688e-10 | - | 8.287812e-13 | 3.308344e-11 | OK |  |
| `RST_B min_pulse_width fall @ (5e-11)` | 0 | 3.352380e-10 | 3.365431e-10 | - | -1.305059e-12 | 2.182715e-11 | OK | 2; best CLK=1 = 2.686800e-10; worst CLK=0 = 3.365431e-10 |
| `RST_B internal_power rise when !CLK&!IQ1&!IQ2&!IQ3 @ (4e-10)` | 2 | 5.902780e-14 | 5.902716e-14 | - | 6.400000e-19 | 2.561086e-15 | OK |  |
| `RST_B internal_power fall when !CLK&!IQ1&!IQ2&!IQ3 @ (4e-10)` | 2 | 7.367930e-14 | 7.368024e-14 | - | -9.400000e-19 | 3.147210e-15 | OK |  |
| `RST_B internal_power rise when CLK&!IQ1&!IQ2&!IQ3 @ (4e-10)` | 2 | -3.316900e-16 | -1.352520e-16 | - | -1.964380e-16 | 2.054101e-16 | OK |  |
| `RST_B internal_power fall when CLK&!IQ1&!IQ2&!IQ3 @ (4e-10)` | 2 | 1.482550e-14 | 1.482660e-14 | - | -1.100000e-18 | 7.930640e-16 | OK |  |
| `RST_SYNC_B max_capacitance` | - | 6.462590e-14 | 6.502515e-14 | - | -3.992517e-16 | 3.351258e-15 | OK |  |
| `RST_SYNC_B<-CLK rising_edge delay rise @ (4e-10, 1e-13)` | 2,3 | 8.287000e-10 | 8.280333e-10 | - | 6.666667e-13 | 2.684100e-11 | OK |  |
| `RST_SYNC_B<-CLK rising_edge transition rise @ (4e-10, 1e-13)` | 2,3 | 6.080000e-10 | 6.080000e-10 | - | 2.171349e-24 | 1.924000e-11 | OK |  |
| `RST_SYNC_B<-RST_B clear delay fall @ (2e-11, 1e-15)` | 0,0 | 4.780700e-10 | 4.781000e-10 | - | -3.000000e-14 | 1.634300e-11 | OK | 2; best CLK=1 = 4.201000e-10; worst CLK=0 = 4.781000e-10 |
| `RST_SYNC_B<-RST_B clear transition fall @ (2e-11, 1e-15)` | 0,0 | 3.533000e-11 | 3.540000e-11 | - | -7.000000e-14 | 2.062000e-12 | OK | 2; best CLK=1 = 3.500000e-11; worst CLK=0 = 3.540000e-11 |
| `RST_SYNC_B<-CLK internal_power rise @ (4e-10, 1e-13)` | 2,3 | 3.197640e-14 | 3.194280e-14 | - | 3.360000e-17 | 1.477712e-15 | OK |  |
| `RST_SYNC_B<-RST_B internal_power fall @ (2e-11, 1e-15)` | 0,0 | 2.184860e-13 | 2.185080e-13 | - | -2.200000e-17 | 8.940320e-15 | OK | 2; best CLK=1 = 1.681668e-13; worst CLK=0 = 2.185080e-13 |
