# Independent bench, fixed list: irqsync_rstsync2_h at fast

Liberty: `cells/irqsync_rstsync2_h/irqsync_rstsync2_h__fast_1p32V_m40C.lib`
sha256: `3242cb6836d52dac8c46e7a5ab5f982b9b0ada0e9729bc9522b1361062341b99`
Run: `python -m irqsync.verify.xbench --cells irqsync_dff_x1 irqsync_dff_x2 irqsync_redge irqsync_reqack_ack irqsync_reqack_req irqsync_rstsync2_h irqsync_rstsync2_l irqsync_rstsync3_h irqsync_rstsync3_l --jobs 4 --report reports/xbench --run-dir /tmp/xbfull/r1` at commit 2f4e867507813fb13b5aeed24563eedf9477a0f4, 2026-12-17
Points: 35, 35 OK, 0 FAIL

Values in SI units (s, F, J, W); slope: d(clock-to-Q excess)/d(time) at a search's answer; conditions: how many, the best and the worst (worst-over-conditions entries).

| entry | at | Liberty | simulated | slope | error | limit | verdict | conditions |
|---|---|---|---|---|---|---|---|---|
| `(cell) leakage_power when !CLK&!RST&!RST_SYNC` | - | 1.314790e-09 | 1.314802e-09 | - | -1.170800e-14 | 2.729603e-11 | OK |  |
| `(cell) leakage_power when !CLK&!RST&RST_SYNC` | - | 1.304390e-09 | 1.304403e-09 | - | -1.327600e-14 | 2.708807e-11 | OK |  |
| `(cell) leakage_power when !CLK&RST&RST_SYNC` | - | 1.068480e-09 | 1.068499e-09 | - | -1.947600e-14 | 2.236999e-11 | OK |  |
| `(cell) leakage_power when CLK&!RST&!RST_SYNC` | - | 1.001950e-09 | 1.001962e-09 | - | -1.197200e-14 | 2.103924e-11 | OK |  |
| `(cell) leakage_power when CLK&!RST&RST_SYNC` | - | 1.017230e-09 | 1.017231e-09 | - | -6.100000e-16 | 2.134461e-11 | OK |  |
| `(cell) leakage_power when CLK&RST&RST_SYNC` | - | 1.007050e-09 | 1.007060e-09 | - | -1.020800e-14 | 2.114120e-11 | OK |  |
| `(cell) cell_leakage_power` | - | 1.118980e-09 | 1.118993e-09 | - | -1.287500e-14 | 2.337986e-11 | OK |  |
| `CLK capacitance` | - | 3.092640e-15 | 3.096992e-15 | - | -4.352424e-18 | 1.129098e-16 | OK | 24; best 20 ps rise CLK=0 RST=1 IQ1=1 IQ2=1 = 2.460902e-15; worst 20 ps fall CLK=1 RST=0 IQ1=0 IQ2=1 = 3.096992e-15 |
| `CLK capacitance rise` | - | 3.078390e-15 | 3.080439e-15 | - | -2.049394e-18 | 1.124132e-16 | OK | 12; best 20 ps rise CLK=0 RST=1 IQ1=1 IQ2=1 = 2.460902e-15; worst 400 ps rise CLK=0 RST=0 IQ1=1 IQ2=1 = 3.080439e-15 |
| `CLK capacitance fall` | - | 3.092640e-15 | 3.096992e-15 | - | -4.352424e-18 | 1.129098e-16 | OK | 12; best 100 ps fall CLK=1 RST=1 IQ1=1 IQ2=1 = 2.516773e-15; worst 20 ps fall CLK=1 RST=0 IQ1=0 IQ2=1 = 3.096992e-15 |
| `CLK max_transition` | - | 4.000000e-10 | 4.000000e-10 | - | 5.169879e-26 | 2.200000e-11 | OK |  |
| `CLK minimum_period` | - | 3.945310e-10 | 3.931333e-10 | - | 1.397705e-12 | 1.679400e-11 | OK |  |
| `CLK min_pulse_width rise @ (5e-11)` | 0 | 1.013180e-10 | 1.022522e-10 | - | -9.341651e-13 | 1.011261e-11 | OK | 1; best release = 1.022522e-10; worst release = 1.022522e-10 |
| `CLK min_pulse_width fall @ (5e-11)` | 0 | 1.995440e-10 | 1.989975e-10 | - | 5.465188e-13 | 1.494987e-11 | OK | 1; best release = 1.989975e-10; worst release = 1.989975e-10 |
| `CLK internal_power rise when RST\|(!((IQ1)^(IQ2))) @ (4e-10)` | 2 | 1.874450e-14 | 1.874294e-14 | - | 1.564800e-18 | 9.497174e-16 | OK |  |
| `CLK internal_power fall when RST\|(!((IQ1)^(IQ2))) @ (4e-10)` | 2 | 3.258270e-14 | 3.239426e-14 | - | 1.884436e-16 | 1.495770e-15 | OK |  |
| `CLK internal_power fall when !(RST\|(!((IQ1)^(IQ2)))) @ (4e-10)` | 2 | 6.813350e-14 | 6.813418e-14 | - | -6.760000e-19 | 2.925367e-15 | OK |  |
| `RST capacitance` | - | 8.984550e-15 | 8.993182e-15 | - | -8.631818e-18 | 2.897955e-16 | OK | 24; best 20 ps fall CLK=1 RST=1 IQ1=1 IQ2=1 = 7.133803e-15; worst 400 ps rise CLK=0 RST=0 IQ1=0 IQ2=0 = 8.993182e-15 |
| `RST capacitance rise` | - | 8.984550e-15 | 8.993182e-15 | - | -8.631818e-18 | 2.897955e-16 | OK | 18; best 100 ps rise CLK=1 RST=0 IQ1=1 IQ2=1 = 7.260553e-15; worst 400 ps rise CLK=0 RST=0 IQ1=0 IQ2=0 = 8.993182e-15 |
| `RST capacitance fall` | - | 8.776820e-15 | 8.729773e-15 | - | 4.704727e-17 | 2.818932e-16 | OK | 6; best 20 ps fall CLK=1 RST=1 IQ1=1 IQ2=1 = 7.133803e-15; worst 20 ps fall CLK=0 RST=1 IQ1=1 IQ2=1 = 8.729773e-15 |
| `RST max_transition` | - | 4.000000e-10 | 4.000000e-10 | - | 5.169879e-26 | 2.200000e-11 | OK |  |
| `RST<-CLK recovery_rising constraint fall @ (3e-10, 3e-10)` | 1,1 | 2.991210e-10 | 2.984967e-10 | inf | 6.243133e-13 | 1.992483e-11 | OK |  |
| `RST<-CLK removal_rising constraint fall @ (3e-10, 3e-10)` | 1,1 | -2.968750e-10 | -2.974976e-10 | - | 6.225586e-13 | 1.987488e-11 | OK |  |
| `RST min_pulse_width rise @ (5e-11)` | 0 | 2.065590e-10 | 2.071110e-10 | - | -5.519992e-13 | 1.535555e-11 | OK | 2; best CLK=1 = 1.618471e-10; worst CLK=0 = 2.071110e-10 |
| `RST internal_power rise when !CLK&IQ1&IQ2 @ (4e-10)` | 2 | 9.252430e-14 | 9.252104e-14 | - | 3.256000e-18 | 3.900842e-15 | OK |  |
| `RST internal_power fall when !CLK&IQ1&IQ2 @ (4e-10)` | 2 | 6.992690e-14 | 6.992687e-14 | - | 3.200000e-20 | 2.997075e-15 | OK |  |
| `RST internal_power rise when CLK&IQ1&IQ2 @ (4e-10)` | 2 | -1.775250e-15 | -1.774991e-15 | - | -2.592000e-19 | 2.709996e-16 | OK |  |
| `RST internal_power fall when CLK&IQ1&IQ2 @ (4e-10)` | 2 | 1.779840e-15 | 1.784112e-15 | - | -4.272000e-18 | 2.713645e-16 | OK |  |
| `RST_SYNC max_capacitance` | - | 1.000000e-13 | 1.000000e-13 | - | 0.000000e+00 | 5.100000e-15 | OK |  |
| `RST_SYNC<-CLK rising_edge delay fall @ (4e-10, 1e-13)` | 2,3 | 4.844930e-10 | 4.840700e-10 | - | 4.230000e-13 | 1.652210e-11 | OK |  |
| `RST_SYNC<-CLK rising_edge transition fall @ (4e-10, 1e-13)` | 2,3 | 3.220900e-10 | 3.219900e-10 | - | 1.000000e-13 | 1.065970e-11 | OK |  |
| `RST_SYNC<-RST preset delay rise @ (2e-11, 1e-15)` | 0,0 | 2.025100e-10 | 2.025000e-10 | - | 1.000000e-14 | 8.075000e-12 | OK | 2; best CLK=1 = 1.550700e-10; worst CLK=0 = 2.025000e-10 |
| `RST_SYNC<-RST preset transition rise @ (2e-11, 1e-15)` | 0,0 | 2.693000e-11 | 2.709000e-11 | - | -1.600000e-13 | 1.812700e-12 | OK | 2; best CLK=0 = 2.620000e-11; worst CLK=1 = 2.709000e-11 |
| `RST_SYNC<-CLK internal_power fall @ (4e-10, 1e-13)` | 2,3 | 3.246580e-14 | 3.233063e-14 | - | 1.351720e-16 | 1.493225e-15 | OK |  |
| `RST_SYNC<-RST internal_power rise @ (2e-11, 1e-15)` | 0,0 | 1.644560e-13 | 1.643532e-13 | - | 1.028000e-16 | 6.774128e-15 | OK | 2; best CLK=1 = 1.099584e-13; worst CLK=0 = 1.643532e-13 |
