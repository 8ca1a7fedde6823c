# Independent bench, fixed list: irqsync_rstsync3_h at typ

Liberty: `cells/irqsync_rstsync3_h/irqsync_rstsync3_h__typ_1p20V_25C.lib`
sha256: `b9b8ff4851303d0463d987c2e81e61732f1808a0b3f2dc04c53ef92c22ee3662`
Run: `python -m irqsync.verify.xbench --cells irqsync_dff_x1 irqsync_dff_x2 irqsync_redge irqsync_reqack_ack irqsync_reqack_req irqsync_rstsync2_h irqsync_rstsync2_l irqsync_rstsync3_h irqsync_rstsync3_l --jobs 4 --report reports/xbench --run-dir /tmp/xbfull/r1` at commit 2f4e867507813fb13b5aeed24563eedf9477a0f4, 2026-12-17
Points: 35, 35 OK, 0 FAIL

Values in SI units (s, F, J, W); slope: d(clock-to-Q excess)/d(time) at a search's answer; conditions: how many, the best and the worst (worst-over-conditions entries).

| entry | at | Liberty | simulated | slope | error | limit | verdict | conditions |
|---|---|---|---|---|---|---|---|---|
| `(cell) leakage_power when !CLK&!RST&!RST_SYNC` | - | 9.309750e-10 | 9.309780e-10 | - | -3.000000e-15 | 1.961956e-11 | OK |  |
| `(cell) leakage_power when !CLK&!RST&RST_SYNC` | - | 9.266140e-10 | 9.266103e-10 | - | 3.720000e-15 | 1.953221e-11 | OK |  |
| `(cell) leakage_power when !CLK&RST&RST_SYNC` | - | 8.562720e-10 | 8.562659e-10 | - | 6.120000e-15 | 1.812532e-11 | OK |  |
| `(cell) leakage_power when CLK&!RST&!RST_SYNC` | - | 8.009490e-10 | 8.009465e-10 | - | 2.520000e-15 | 1.701893e-11 | OK |  |
| `(cell) leakage_power when CLK&!RST&RST_SYNC` | - | 8.484500e-10 | 8.484390e-10 | - | 1.104000e-14 | 1.796878e-11 | OK |  |
| `(cell) leakage_power when CLK&RST&RST_SYNC` | - | 8.138230e-10 | 8.138267e-10 | - | -3.680000e-15 | 1.727653e-11 | OK |  |
| `(cell) cell_leakage_power` | - | 8.628470e-10 | 8.628444e-10 | - | 2.620000e-15 | 1.825689e-11 | OK |  |
| `CLK capacitance` | - | 2.976330e-15 | 2.981533e-15 | - | -5.203333e-18 | 1.094460e-16 | OK | 30; best 20 ps fall CLK=1 RST=1 IQ1=1 IQ2=1 IQ3=1 = 2.367083e-15; worst 400 ps fall CLK=1 RST=0 IQ1=0 IQ2=0 IQ3=1 = 2.981533e-15 |
| `CLK capacitance rise` | - | 2.967150e-15 | 2.969092e-15 | - | -1.941667e-18 | 1.090728e-16 | OK | 15; best 100 ps rise CLK=0 RST=1 IQ1=1 IQ2=1 IQ3=1 = 2.405108e-15; worst 400 ps rise CLK=0 RST=0 IQ1=0 IQ2=0 IQ3=0 = 2.969092e-15 |
| `CLK capacitance fall` | - | 2.976330e-15 | 2.981533e-15 | - | -5.203333e-18 | 1.094460e-16 | OK | 15; best 20 ps fall CLK=1 RST=1 IQ1=1 IQ2=1 IQ3=1 = 2.367083e-15; worst 400 ps fall CLK=1 RST=0 IQ1=0 IQ2=0 IQ3=1 = 2.981533e-15 |
| `CLK max_transition` | - | 4.000000e-10 | 4.000000e-10 | - | 5.169879e-26 | 2.200000e-11 | OK |  |
| `CLK minimum_period` | - | 7.239580e-10 | 7.230018e-10 | - | 9.562172e-13 | 2.669005e-11 | OK |  |
| `CLK min_pulse_width rise @ (5e-11)` | 0 | 1.538900e-10 | 1.544009e-10 | - | -5.108516e-13 | 1.277902e-11 | OK | 1; best release = 1.544009e-10; worst release = 1.544009e-10 |
| `CLK min_pulse_width fall @ (5e-11)` | 0 | 3.641760e-10 | 3.635009e-10 | - | 6.751375e-13 | 2.317504e-11 | OK | 1; best release = 3.635009e-10; worst release = 3.635009e-10 |
| `CLK internal_power rise when RST\|(!((IQ2)^(IQ3))) @ (4e-10)` | 2 | 2.264020e-14 | 2.263887e-14 | - | 1.333000e-18 | 1.105555e-15 | OK |  |
| `CLK internal_power fall when RST\|(!((IQ2)^(IQ3))) @ (4e-10)` | 2 | 3.763980e-14 | 3.752475e-14 | - | 1.150500e-16 | 1.700990e-15 | OK |  |
| `CLK internal_power fall when !(RST\|(!((IQ2)^(IQ3)))) @ (4e-10)` | 2 | 6.102080e-14 | 6.102432e-14 | - | -3.520000e-18 | 2.640973e-15 | OK |  |
| `RST capacitance` | - | 1.179030e-14 | 1.180183e-14 | - | -1.153333e-17 | 3.740550e-16 | OK | 30; best 20 ps fall CLK=1 RST=1 IQ1=1 IQ2=1 IQ3=1 = 9.679750e-15; worst 400 ps rise CLK=0 RST=0 IQ1=0 IQ2=0 IQ3=1 = 1.180183e-14 |
| `RST capacitance rise` | - | 1.179030e-14 | 1.180183e-14 | - | -1.153333e-17 | 3.740550e-16 | OK | 24; best 100 ps rise CLK=1 RST=0 IQ1=1 IQ2=1 IQ3=1 = 9.852750e-15; worst 400 ps rise CLK=0 RST=0 IQ1=0 IQ2=0 IQ3=1 = 1.180183e-14 |
| `RST capacitance fall` | - | 1.122460e-14 | 1.121267e-14 | - | 1.193333e-17 | 3.563800e-16 | OK | 6; best 20 ps fall CLK=1 RST=1 IQ1=1 IQ2=1 IQ3=1 = 9.679750e-15; worst 400 ps fall CLK=0 RST=1 IQ1=1 IQ2=1 IQ3=1 = 1.121267e-14 |
| `RST max_transition` | - | 4.000000e-10 | 4.000000e-10 | - | 5.169879e-26 | 2.200000e-11 | OK |  |
| `RST<-CLK recovery_rising constraint fall @ (3e-10, 3e-10)` | 1,1 | 4.543950e-10 | 4.529038e-10 | inf | 1.491242e-12 | 2.764519e-11 | OK |  |
| `RST<-CLK removal_rising constraint fall @ (3e-10, 3e-10)` | 1,1 | -4.529300e-10 | -4.521855e-10 | - | -7.444766e-13 | 2.760928e-11 | OK |  |
| `RST min_pulse_width rise @ (5e-11)` | 0 | 3.003420e-10 | 3.015925e-10 | - | -1.250534e-12 | 2.007963e-11 | OK | 2; best CLK=1 = 2.144222e-10; worst CLK=0 = 3.015925e-10 |
| `RST internal_power rise when !CLK&IQ1&IQ2&IQ3 @ (4e-10)` | 2 | 6.472660e-14 | 6.472308e-14 | - | 3.520000e-18 | 2.788923e-15 | OK |  |
| `RST internal_power fall when !CLK&IQ1&IQ2&IQ3 @ (4e-10)` | 2 | 6.159300e-14 | 6.159300e-14 | - | 0.000000e+00 | 2.663720e-15 | OK |  |
| `RST internal_power rise when CLK&IQ1&IQ2&IQ3 @ (4e-10)` | 2 | -1.888420e-15 | -1.888152e-15 | - | -2.680000e-19 | 2.755261e-16 | OK |  |
| `RST internal_power fall when CLK&IQ1&IQ2&IQ3 @ (4e-10)` | 2 | 1.892530e-15 | 1.893528e-15 | - | -9.980000e-19 | 2.757411e-16 | OK |  |
| `RST_SYNC max_capacitance` | - | 6.485460e-14 | 6.519584e-14 | - | -3.412421e-16 | 3.359792e-15 | OK |  |
| `RST_SYNC<-CLK rising_edge delay fall @ (4e-10, 1e-13)` | 2,3 | 7.205000e-10 | 7.203333e-10 | - | 1.666667e-13 | 2.361000e-11 | OK |  |
| `RST_SYNC<-CLK rising_edge transition fall @ (4e-10, 1e-13)` | 2,3 | 4.725000e-10 | 4.724000e-10 | - | 1.000000e-13 | 1.517200e-11 | OK |  |
| `RST_SYNC<-RST preset delay rise @ (2e-11, 1e-15)` | 0,0 | 3.183400e-10 | 3.183000e-10 | - | 4.000000e-14 | 1.154900e-11 | OK | 2; best CLK=1 = 2.270000e-10; worst CLK=0 = 3.183000e-10 |
| `RST_SYNC<-RST preset transition rise @ (2e-11, 1e-15)` | 0,0 | 3.615000e-11 | 3.630000e-11 | - | -1.500000e-13 | 2.089000e-12 | OK | 2; best CLK=0 = 3.440000e-11; worst CLK=1 = 3.630000e-11 |
| `RST_SYNC<-CLK internal_power fall @ (4e-10, 1e-13)` | 2,3 | 3.088460e-14 | 3.087528e-14 | - | 9.320000e-18 | 1.435011e-15 | OK |  |
| `RST_SYNC<-RST internal_power rise @ (2e-11, 1e-15)` | 0,0 | 2.086850e-13 | 2.085900e-13 | - | 9.500000e-17 | 8.543600e-15 | OK | 2; best CLK=1 = 1.322856e-13; worst CLK=0 = 2.085900e-13 |
