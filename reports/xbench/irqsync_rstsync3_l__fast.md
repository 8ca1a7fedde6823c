# Independent bench, fixed list: irqsync_rstsync3_l at fast

Liberty: `cells/irqsync_rstsync3_l/irqsync_rstsync3_l__fast_1p32V_m40C.lib`
sha256: `b38d6b48f8264181256dd95b72a00c05d9bb33fc7fe5eeaad68caf81b6afbf89`
Run: `python -m irqsync.verify.xbench --cells irqsync_dff_x1 irqsync_dff_x2 irqsync_redge irqsync_reqack_ack irqsync_reqack_req irqsync_rstsync2_h irqsync_rstsync2_l irqsync_rstsync3_h irqsync_rstsync3_l --jobs 4 --report reports/xbench --run-dir /tmp/xbfull/r1` at commit 2f4e867507813fb13b5aeed24563eedf9477a0f4, 2026-12-17
Points: 35, 35 OK, 0 FAIL

Values in SI units (s, F, J, W); slope: d(clock-to-Q excess)/d(time) at a search's answer; conditions: how many, the best and the worst (worst-over-conditions entries).

| entry | at | Liberty | simulated | slope | error | limit | verdict | conditions |
|---|---|---|---|---|---|---|---|---|
| `(cell) leakage_power when !CLK&!RST_B&!RST_SYNC_B` | - | 1.863010e-09 | 1.863020e-09 | - | -1.028000e-14 | 3.826041e-11 | OK |  |
| `(cell) leakage_power when !CLK&RST_B&!RST_SYNC_B` | - | 1.928560e-09 | 1.928555e-09 | - | 4.800000e-15 | 3.957110e-11 | OK |  |
| `(cell) leakage_power when !CLK&RST_B&RST_SYNC_B` | - | 1.887840e-09 | 1.887835e-09 | - | 5.040000e-15 | 3.875670e-11 | OK |  |
| `(cell) leakage_power when CLK&!RST_B&!RST_SYNC_B` | - | 1.801630e-09 | 1.801665e-09 | - | -3.536000e-14 | 3.703331e-11 | OK |  |
| `(cell) leakage_power when CLK&RST_B&!RST_SYNC_B` | - | 1.536340e-09 | 1.536341e-09 | - | -5.200000e-16 | 3.172681e-11 | OK |  |
| `(cell) leakage_power when CLK&RST_B&RST_SYNC_B` | - | 1.470270e-09 | 1.470275e-09 | - | -5.400000e-15 | 3.040551e-11 | OK |  |
| `(cell) cell_leakage_power` | - | 1.747940e-09 | 1.747949e-09 | - | -8.620000e-15 | 3.595897e-11 | OK |  |
| `CLK capacitance` | - | 3.095810e-15 | 3.099924e-15 | - | -4.114242e-18 | 1.129977e-16 | OK | 30; best 20 ps fall CLK=1 RST_B=0 IQ1=0 IQ2=0 IQ3=0 = 2.502598e-15; worst 400 ps fall CLK=1 RST_B=1 IQ1=1 IQ2=1 IQ3=1 = 3.099924e-15 |
| `CLK capacitance rise` | - | 3.091050e-15 | 3.091098e-15 | - | -4.848485e-20 | 1.127330e-16 | OK | 15; best 100 ps rise CLK=0 RST_B=0 IQ1=0 IQ2=0 IQ3=0 = 2.506348e-15; worst 20 ps rise CLK=0 RST_B=1 IQ1=1 IQ2=1 IQ3=1 = 3.091098e-15 |
| `CLK capacitance fall` | - | 3.095810e-15 | 3.099924e-15 | - | -4.114242e-18 | 1.129977e-16 | OK | 15; best 20 ps fall CLK=1 RST_B=0 IQ1=0 IQ2=0 IQ3=0 = 2.502598e-15; worst 400 ps fall CLK=1 RST_B=1 IQ1=1 IQ2=1 IQ3=1 = 3.099924e-15 |
| `CLK max_transition` | - | 4.000000e-10 | 4.000000e-10 | - | 5.169879e-26 | 2.200000e-11 | OK |  |
| `CLK minimum_period` | - | 4.869790e-10 | 4.854368e-10 | - | 1.542155e-12 | 1.956311e-11 | OK |  |
| `CLK min_pulse_width rise @ (5e-11)` | 0 | 1.137700e-10 | 1.134597e-10 | - | 3.103073e-13 | 1.067298e-11 | OK | 1; best release = 1.134597e-10; worst release = 1.134597e-10 |
| `CLK min_pulse_width fall @ (5e-11)` | 0 | 2.465820e-10 | 2.459987e-10 | - | 5.832672e-13 | 1.729994e-11 | OK | 1; best release = 2.459987e-10; worst release = 2.459987e-10 |
| `CLK internal_power rise when !RST_B\|(!((IQ2)^(IQ3))) @ (4e-10)` | 2 | 2.989910e-14 | 2.989736e-14 | - | 1.736900e-18 | 1.395895e-15 | OK |  |
| `CLK internal_power fall when !RST_B\|(!((IQ2)^(IQ3))) @ (4e-10)` | 2 | 4.927250e-14 | 4.919923e-14 | - | 7.326860e-17 | 2.167969e-15 | OK |  |
| `CLK internal_power fall when !(!RST_B\|(!((IQ2)^(IQ3)))) @ (4e-10)` | 2 | 8.023080e-14 | 8.023330e-14 | - | -2.496000e-18 | 3.409332e-15 | OK |  |
| `RST_B capacitance` | - | 2.372440e-15 | 2.373879e-15 | - | -1.438788e-18 | 9.121636e-17 | OK | 30; best 20 ps rise CLK=1 RST_B=0 IQ1=0 IQ2=0 IQ3=0 = 2.322076e-15; worst 20 ps fall CLK=0 RST_B=1 IQ1=0 IQ2=0 IQ3=0 = 2.373879e-15 |
| `RST_B capacitance rise` | - | 2.369300e-15 | 2.369083e-15 | - | 2.166667e-19 | 9.107250e-17 | OK | 6; best 20 ps rise CLK=1 RST_B=0 IQ1=0 IQ2=0 IQ3=0 = 2.322076e-15; worst 400 ps rise CLK=1 RST_B=0 IQ1=0 IQ2=0 IQ3=0 = 2.369083e-15 |
| `RST_B capacitance fall` | - | 2.372440e-15 | 2.373879e-15 | - | -1.438788e-18 | 9.121636e-17 | OK | 24; best 20 ps fall CLK=1 RST_B=1 IQ1=1 IQ2=1 IQ3=1 = 2.328871e-15; worst 20 ps fall CLK=0 RST_B=1 IQ1=0 IQ2=0 IQ3=0 = 2.373879e-15 |
| `RST_B max_transition` | - | 4.000000e-10 | 4.000000e-10 | - | 5.169879e-26 | 2.200000e-11 | OK |  |
| `RST_B<-CLK recovery_rising constraint rise @ (3e-10, 3e-10)` | 1,1 | 4.133790e-10 | 4.119518e-10 | inf | 1.427155e-12 | 2.559759e-11 | OK |  |
| `RST_B<-CLK removal_rising constraint rise @ (3e-10, 3e-10)` | 1,1 | -4.114260e-10 | -4.114260e-10 | - | 0.000000e+00 | 2.557130e-11 | OK |  |
| `RST_B min_pulse_width fall @ (5e-11)` | 0 | 2.240070e-10 | 2.240070e-10 | - | 0.000000e+00 | 1.620035e-11 | OK | 2; best CLK=1 = 1.793222e-10; worst CLK=0 = 2.240070e-10 |
| `RST_B internal_power rise when !CLK&!IQ1&!IQ2&!IQ3 @ (4e-10)` | 2 | 7.698730e-14 | 7.698728e-14 | - | 1.600000e-20 | 3.279491e-15 | OK |  |
| `RST_B internal_power fall when !CLK&!IQ1&!IQ2&!IQ3 @ (4e-10)` | 2 | 9.482460e-14 | 9.482576e-14 | - | -1.164000e-18 | 3.993031e-15 | OK |  |
| `RST_B internal_power rise when CLK&!IQ1&!IQ2&!IQ3 @ (4e-10)` | 2 | 1.737520e-16 | 3.782183e-16 | - | -2.044663e-16 | 2.151287e-16 | OK |  |
| `RST_B internal_power fall when CLK&!IQ1&!IQ2&!IQ3 @ (4e-10)` | 2 | 1.928160e-14 | 1.928269e-14 | - | -1.092000e-18 | 9.713077e-16 | OK |  |
| `RST_SYNC_B max_capacitance` | - | 1.000000e-13 | 1.000000e-13 | - | 0.000000e+00 | 5.100000e-15 | OK |  |
| `RST_SYNC_B<-CLK rising_edge delay rise @ (4e-10, 1e-13)` | 2,3 | 5.685000e-10 | 5.677333e-10 | - | 7.666667e-13 | 1.903200e-11 | OK |  |
| `RST_SYNC_B<-CLK rising_edge transition rise @ (4e-10, 1e-13)` | 2,3 | 3.909000e-10 | 3.908000e-10 | - | 1.000000e-13 | 1.272400e-11 | OK |  |
| `RST_SYNC_B<-RST_B clear delay fall @ (2e-11, 1e-15)` | 0,0 | 3.180800e-10 | 3.181000e-10 | - | -2.000000e-14 | 1.154300e-11 | OK | 2; best CLK=1 = 2.766000e-10; worst CLK=0 = 3.181000e-10 |
| `RST_SYNC_B<-RST_B clear transition fall @ (2e-11, 1e-15)` | 0,0 | 2.374000e-11 | 2.380000e-11 | - | -6.000000e-14 | 1.714000e-12 | OK | 2; best CLK=1 = 2.360000e-11; worst CLK=0 = 2.380000e-11 |
| `RST_SYNC_B<-CLK internal_power rise @ (4e-10, 1e-13)` | 2,3 | 4.100580e-14 | 4.079592e-14 | - | 2.098800e-16 | 1.831837e-15 | OK |  |
| `RST_SYNC_B<-RST_B internal_power fall @ (2e-11, 1e-15)` | 0,0 | 2.759550e-13 | 2.759922e-13 | - | -3.720000e-17 | 1.123969e-14 | OK | 2; best CLK=1 = 2.110403e-13; worst CLK=0 = 2.759922e-13 |
