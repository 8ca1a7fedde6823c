# Independent bench, fixed list: irqsync_rstsync2_h at slow

Liberty: `cells/irqsync_rstsync2_h/irqsync_rstsync2_h__slow_1p08V_125C.lib`
sha256: `5fefafe54c33c9de38ccd112f7b1103a014ef3abf4f61ac24ea9ee9e4daefc24`
Run: `python -m irqsync.verify.xbench --cells irqsync_dff_x1 irqsync_dff_x2 irqsync_redge irqsync_reqack_ack irqsync_reqack_req irqsync_rstsync2_h irqsync_rstsync2_l irqsync_rstsync3_h irqsync_rstsync3_l --jobs 4 --report reports/xbench --run-dir /tmp/xbfull/r1` at commit 2f4e867507813fb13b5aeed24563eedf9477a0f4, 2026-12-17
Points: 35, 35 OK, 0 FAIL

Values in SI units (s, F, J, W); slope: d(clock-to-Q excess)/d(time) at a search's answer; conditions: how many, the best and the worst (worst-over-conditions entries).

| entry | at | Liberty | simulated | slope | error | limit | verdict | conditions |
|---|---|---|---|---|---|---|---|---|
| `(cell) leakage_power when !CLK&!RST&!RST_SYNC` | - | 3.287390e-09 | 3.287394e-09 | - | -3.640000e-15 | 6.674787e-11 | OK |  |
| `(cell) leakage_power when !CLK&!RST&RST_SYNC` | - | 3.504610e-09 | 3.504631e-09 | - | -2.132000e-14 | 7.109263e-11 | OK |  |
| `(cell) leakage_power when !CLK&RST&RST_SYNC` | - | 3.694680e-09 | 3.694675e-09 | - | 5.400000e-15 | 7.489349e-11 | OK |  |
| `(cell) leakage_power when CLK&!RST&!RST_SYNC` | - | 3.110550e-09 | 3.110567e-09 | - | -1.740000e-14 | 6.321135e-11 | OK |  |
| `(cell) leakage_power when CLK&!RST&RST_SYNC` | - | 3.714760e-09 | 3.714760e-09 | - | -4.400000e-16 | 7.529521e-11 | OK |  |
| `(cell) leakage_power when CLK&RST&RST_SYNC` | - | 3.536530e-09 | 3.536541e-09 | - | -1.100000e-14 | 7.173082e-11 | OK |  |
| `(cell) cell_leakage_power` | - | 3.474750e-09 | 3.474761e-09 | - | -1.140000e-14 | 7.049523e-11 | OK |  |
| `CLK capacitance` | - | 2.790130e-15 | 2.793898e-15 | - | -3.768148e-18 | 1.038169e-16 | OK | 24; best 20 ps rise CLK=0 RST=1 IQ1=1 IQ2=1 = 2.192000e-15; worst 400 ps fall CLK=1 RST=0 IQ1=0 IQ2=1 = 2.793898e-15 |
| `CLK capacitance rise` | - | 2.790130e-15 | 2.792185e-15 | - | -2.055185e-18 | 1.037656e-16 | OK | 12; best 20 ps rise CLK=0 RST=1 IQ1=1 IQ2=1 = 2.192000e-15; worst 400 ps rise CLK=0 RST=0 IQ1=0 IQ2=1 = 2.792185e-15 |
| `CLK capacitance fall` | - | 2.787030e-15 | 2.793898e-15 | - | -6.868148e-18 | 1.038169e-16 | OK | 12; best 20 ps fall CLK=1 RST=1 IQ1=1 IQ2=1 = 2.237963e-15; worst 400 ps fall CLK=1 RST=0 IQ1=0 IQ2=1 = 2.793898e-15 |
| `CLK max_transition` | - | 4.000000e-10 | 4.000000e-10 | - | 5.169879e-26 | 2.200000e-11 | OK |  |
| `CLK minimum_period` | - | 9.375000e-10 | 9.363770e-10 | - | 1.123047e-12 | 3.309131e-11 | OK |  |
| `CLK min_pulse_width rise @ (5e-11)` | 0 | 2.050780e-10 | 2.050780e-10 | - | 2.584939e-26 | 1.534488e-11 | OK | 1; best release = 2.050780e-10; worst release = 2.050780e-10 |
| `CLK min_pulse_width fall @ (5e-11)` | 0 | 4.720870e-10 | 4.713276e-10 | - | 7.594430e-13 | 2.876694e-11 | OK | 1; best release = 4.713276e-10; worst release = 4.713276e-10 |
| `CLK internal_power rise when RST\|(!((IQ1)^(IQ2))) @ (4e-10)` | 2 | 1.157080e-14 | 1.157041e-14 | - | 3.892000e-19 | 6.628164e-16 | OK |  |
| `CLK internal_power fall when RST\|(!((IQ1)^(IQ2))) @ (4e-10)` | 2 | 1.902060e-14 | 1.889479e-14 | - | 1.258092e-16 | 9.557916e-16 | OK |  |
| `CLK internal_power fall when !(RST\|(!((IQ1)^(IQ2)))) @ (4e-10)` | 2 | 3.957660e-14 | 3.957930e-14 | - | -2.700000e-18 | 1.783172e-15 | OK |  |
| `RST capacitance` | - | 8.357370e-15 | 8.365861e-15 | - | -8.491111e-18 | 2.709758e-16 | OK | 24; best 20 ps fall CLK=1 RST=1 IQ1=1 IQ2=1 = 6.731315e-15; worst 400 ps rise CLK=0 RST=0 IQ1=0 IQ2=1 = 8.365861e-15 |
| `RST capacitance rise` | - | 8.357370e-15 | 8.365861e-15 | - | -8.491111e-18 | 2.709758e-16 | OK | 18; best 100 ps rise CLK=1 RST=0 IQ1=1 IQ2=1 = 6.902019e-15; worst 400 ps rise CLK=0 RST=0 IQ1=0 IQ2=1 = 8.365861e-15 |
| `RST capacitance fall` | - | 7.987440e-15 | 7.978676e-15 | - | 8.764074e-18 | 2.593603e-16 | OK | 6; best 20 ps fall CLK=1 RST=1 IQ1=1 IQ2=1 = 6.731315e-15; worst 400 ps fall CLK=0 RST=1 IQ1=1 IQ2=1 = 7.978676e-15 |
| `RST max_transition` | - | 4.000000e-10 | 4.000000e-10 | - | 5.169879e-26 | 2.200000e-11 | OK |  |
| `RST<-CLK recovery_rising constraint fall @ (3e-10, 3e-10)` | 1,1 | 5.276370e-10 | 5.252285e-10 | inf | 2.408524e-12 | 3.126142e-11 | OK |  |
| `RST<-CLK removal_rising constraint fall @ (3e-10, 3e-10)` | 1,1 | -5.259770e-10 | -5.243739e-10 | - | -1.603089e-12 | 3.121870e-11 | OK |  |
| `RST min_pulse_width rise @ (5e-11)` | 0 | 4.770020e-10 | 4.777653e-10 | - | -7.632828e-13 | 2.888826e-11 | OK | 2; best CLK=1 = 3.677405e-10; worst CLK=0 = 4.777653e-10 |
| `RST internal_power rise when !CLK&IQ1&IQ2 @ (4e-10)` | 2 | 4.347630e-14 | 4.347410e-14 | - | 2.196000e-18 | 1.938964e-15 | OK |  |
| `RST internal_power fall when !CLK&IQ1&IQ2 @ (4e-10)` | 2 | 3.961210e-14 | 3.961051e-14 | - | 1.588000e-18 | 1.784420e-15 | OK |  |
| `RST internal_power rise when CLK&IQ1&IQ2 @ (4e-10)` | 2 | -1.195600e-15 | -1.195322e-15 | - | -2.776000e-19 | 2.478129e-16 | OK |  |
| `RST internal_power fall when CLK&IQ1&IQ2 @ (4e-10)` | 2 | 1.211480e-15 | 1.215065e-15 | - | -3.584800e-18 | 2.486026e-16 | OK |  |
| `RST_SYNC max_capacitance` | - | 4.099200e-14 | 4.139164e-14 | - | -3.996382e-16 | 2.169582e-15 | OK |  |
| `RST_SYNC<-CLK rising_edge delay fall @ (4e-10, 1e-13)` | 2,3 | 1.059530e-09 | 1.059510e-09 | - | 2.000000e-14 | 3.378530e-11 | OK |  |
| `RST_SYNC<-CLK rising_edge transition fall @ (4e-10, 1e-13)` | 2,3 | 7.861100e-10 | 7.860000e-10 | - | 1.100000e-13 | 2.458000e-11 | OK |  |
| `RST_SYNC<-RST preset delay rise @ (2e-11, 1e-15)` | 0,0 | 5.220500e-10 | 5.221000e-10 | - | -5.000000e-14 | 1.766300e-11 | OK | 2; best CLK=1 = 4.141400e-10; worst CLK=0 = 5.221000e-10 |
| `RST_SYNC<-RST preset transition rise @ (2e-11, 1e-15)` | 0,0 | 5.693000e-11 | 5.700000e-11 | - | -7.000000e-14 | 2.710000e-12 | OK | 2; best CLK=0 = 5.620000e-11; worst CLK=1 = 5.700000e-11 |
| `RST_SYNC<-CLK internal_power fall @ (4e-10, 1e-13)` | 2,3 | 2.003180e-14 | 2.003540e-14 | - | -3.604000e-18 | 1.001416e-15 | OK |  |
| `RST_SYNC<-RST internal_power rise @ (2e-11, 1e-15)` | 0,0 | 1.114160e-13 | 1.113502e-13 | - | 6.584000e-17 | 4.654006e-15 | OK | 2; best CLK=1 = 7.726050e-14; worst CLK=0 = 1.113502e-13 |
