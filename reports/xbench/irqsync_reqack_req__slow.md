# Independent bench, fixed list: irqsync_reqack_req at slow

Liberty: `cells/irqsync_reqack_req/irqsync_reqack_req__slow_1p08V_125C.lib`
sha256: `203f83fbe05cc390d632c82ac5053bef6b17b7ee51b6e3c755084ea9e5a6a7c8`
Run: `python -m irqsync.verify.xbench --cells irqsync_dff_x1 irqsync_dff_x2 irqsync_redge irqsync_reqack_ack irqsync_reqack_req irqsync_rstsync2_h irqsync_rstsync2_l irqsync_rstsync3_h irqsync_rstsync3_l --jobs 4 --report reports/xbench --run-dir /tmp/xbfull/r1` at commit 2f4e867507813fb13b5aeed24563eedf9477a0f4, 2026-12-17
Points: 114, 114 OK, 0 FAIL

Values in SI units (s, F, J, W); slope: d(clock-to-Q excess)/d(time) at a search's answer; conditions: how many, the best and the worst (worst-over-conditions entries).

| entry | at | Liberty | simulated | slope | error | limit | verdict | conditions |
|---|---|---|---|---|---|---|---|---|
| `(cell) leakage_power when !ACK&!ACK_S&!CLK&!REQ&!RESET_B&!SEND` | - | 4.156200e-09 | 4.156192e-09 | - | 7.920000e-15 | 8.412384e-11 | OK |  |
| `(cell) leakage_power when !ACK&!ACK_S&!CLK&!REQ&!RESET_B&SEND` | - | 4.701110e-09 | 4.701104e-09 | - | 6.080000e-15 | 9.502208e-11 | OK |  |
| `(cell) leakage_power when !ACK&!ACK_S&!CLK&!REQ&RESET_B&!SEND` | - | 4.958480e-09 | 4.958488e-09 | - | -8.440000e-15 | 1.001698e-10 | OK |  |
| `(cell) leakage_power when !ACK&!ACK_S&!CLK&!REQ&RESET_B&SEND` | - | 5.458160e-09 | 5.458140e-09 | - | 1.982000e-14 | 1.101628e-10 | OK |  |
| `(cell) leakage_power when !ACK&!ACK_S&!CLK&REQ&RESET_B&!SEND` | - | 5.099730e-09 | 5.099727e-09 | - | 3.480000e-15 | 1.029945e-10 | OK |  |
| `(cell) leakage_power when !ACK&!ACK_S&!CLK&REQ&RESET_B&SEND` | - | 5.175050e-09 | 5.175064e-09 | - | -1.408000e-14 | 1.045013e-10 | OK |  |
| `(cell) leakage_power when !ACK&!ACK_S&CLK&!REQ&!RESET_B&!SEND` | - | 3.998050e-09 | 3.998048e-09 | - | 2.320000e-15 | 8.096095e-11 | OK |  |
| `(cell) leakage_power when !ACK&!ACK_S&CLK&!REQ&!RESET_B&SEND` | - | 4.542970e-09 | 4.542974e-09 | - | -3.560000e-15 | 9.185947e-11 | OK |  |
| `(cell) leakage_power when !ACK&!ACK_S&CLK&!REQ&RESET_B&!SEND` | - | 5.180660e-09 | 5.180647e-09 | - | 1.286000e-14 | 1.046129e-10 | OK |  |
| `(cell) leakage_power when !ACK&!ACK_S&CLK&!REQ&RESET_B&SEND` | - | 5.725580e-09 | 5.725583e-09 | - | -3.280000e-15 | 1.155117e-10 | OK |  |
| `(cell) leakage_power when !ACK&!ACK_S&CLK&REQ&RESET_B&!SEND` | - | 5.856800e-09 | 5.856801e-09 | - | -5.800000e-16 | 1.181360e-10 | OK |  |
| `(cell) leakage_power when !ACK&!ACK_S&CLK&REQ&RESET_B&SEND` | - | 5.477190e-09 | 5.477189e-09 | - | 7.800000e-16 | 1.105438e-10 | OK |  |
| `(cell) leakage_power when !ACK&ACK_S&!CLK&!REQ&RESET_B&!SEND` | - | 4.887550e-09 | 4.887531e-09 | - | 1.864000e-14 | 9.875063e-11 | OK |  |
| `(cell) leakage_power when !ACK&ACK_S&!CLK&!REQ&RESET_B&SEND` | - | 5.387240e-09 | 5.387240e-09 | - | -3.400000e-16 | 1.087448e-10 | OK |  |
| `(cell) leakage_power when !ACK&ACK_S&!CLK&REQ&RESET_B&!SEND` | - | 5.028800e-09 | 5.028796e-09 | - | 4.100000e-15 | 1.015759e-10 | OK |  |
| `(cell) leakage_power when !ACK&ACK_S&!CLK&REQ&RESET_B&SEND` | - | 5.104130e-09 | 5.104129e-09 | - | 8.600000e-16 | 1.030826e-10 | OK |  |
| `(cell) leakage_power when !ACK&ACK_S&CLK&!REQ&RESET_B&!SEND` | - | 5.240440e-09 | 5.240460e-09 | - | -1.970000e-14 | 1.058092e-10 | OK |  |
| `(cell) leakage_power when !ACK&ACK_S&CLK&!REQ&RESET_B&SEND` | - | 5.785360e-09 | 5.785376e-09 | - | -1.586000e-14 | 1.167075e-10 | OK |  |
| `(cell) leakage_power when !ACK&ACK_S&CLK&REQ&RESET_B&!SEND` | - | 5.916590e-09 | 5.916582e-09 | - | 7.640000e-15 | 1.193316e-10 | OK |  |
| `(cell) leakage_power when !ACK&ACK_S&CLK&REQ&RESET_B&SEND` | - | 5.536970e-09 | 5.536970e-09 | - | 8.000000e-17 | 1.117394e-10 | OK |  |
| `(cell) leakage_power when ACK&!ACK_S&!CLK&!REQ&!RESET_B&!SEND` | - | 4.701120e-09 | 4.701132e-09 | - | -1.200000e-14 | 9.502264e-11 | OK |  |
| `(cell) leakage_power when ACK&!ACK_S&!CLK&!REQ&!RESET_B&SEND` | - | 5.246030e-09 | 5.246061e-09 | - | -3.112000e-14 | 1.059212e-10 | OK |  |
| `(cell) leakage_power when ACK&!ACK_S&!CLK&!REQ&RESET_B&!SEND` | - | 5.245670e-09 | 5.245651e-09 | - | 1.928000e-14 | 1.059130e-10 | OK |  |
| `(cell) leakage_power when ACK&!ACK_S&!CLK&!REQ&RESET_B&SEND` | - | 5.745240e-09 | 5.745239e-09 | - | 1.260000e-15 | 1.159048e-10 | OK |  |
| `(cell) leakage_power when ACK&!ACK_S&!CLK&REQ&RESET_B&!SEND` | - | 5.386860e-09 | 5.386861e-09 | - | -1.260000e-15 | 1.087372e-10 | OK |  |
| `(cell) leakage_power when ACK&!ACK_S&!CLK&REQ&RESET_B&SEND` | - | 5.462140e-09 | 5.462111e-09 | - | 2.920000e-14 | 1.102422e-10 | OK |  |
| `(cell) leakage_power when ACK&!ACK_S&CLK&!REQ&!RESET_B&!SEND` | - | 4.542960e-09 | 4.542934e-09 | - | 2.640000e-14 | 9.185867e-11 | OK |  |
| `(cell) leakage_power when ACK&!ACK_S&CLK&!REQ&!RESET_B&SEND` | - | 5.087890e-09 | 5.087891e-09 | - | -8.000000e-16 | 1.027578e-10 | OK |  |
| `(cell) leakage_power when ACK&!ACK_S&CLK&!REQ&RESET_B&!SEND` | - | 5.263310e-09 | 5.263317e-09 | - | -7.360000e-15 | 1.062663e-10 | OK |  |
| `(cell) leakage_power when ACK&!ACK_S&CLK&!REQ&RESET_B&SEND` | - | 5.808240e-09 | 5.808219e-09 | - | 2.106000e-14 | 1.171644e-10 | OK |  |
| `(cell) leakage_power when ACK&!ACK_S&CLK&REQ&RESET_B&!SEND` | - | 5.939460e-09 | 5.939446e-09 | - | 1.404000e-14 | 1.197889e-10 | OK |  |
| `(cell) leakage_power when ACK&!ACK_S&CLK&REQ&RESET_B&SEND` | - | 5.559840e-09 | 5.559846e-09 | - | -6.480000e-15 | 1.121969e-10 | OK |  |
| `(cell) leakage_power when ACK&ACK_S&!CLK&!REQ&RESET_B&!SEND` | - | 5.174740e-09 | 5.174731e-09 | - | 9.100000e-15 | 1.044946e-10 | OK |  |
| `(cell) leakage_power when ACK&ACK_S&!CLK&!REQ&RESET_B&SEND` | - | 5.674330e-09 | 5.674334e-09 | - | -3.500000e-15 | 1.144867e-10 | OK |  |
| `(cell) leakage_power when ACK&ACK_S&!CLK&REQ&RESET_B&!SEND` | - | 5.315930e-09 | 5.315934e-09 | - | -3.880000e-15 | 1.073187e-10 | OK |  |
| `(cell) leakage_power when ACK&ACK_S&!CLK&REQ&RESET_B&SEND` | - | 5.391220e-09 | 5.391215e-09 | - | 4.720000e-15 | 1.088243e-10 | OK |  |
| `(cell) leakage_power when ACK&ACK_S&CLK&!REQ&RESET_B&!SEND` | - | 5.323100e-09 | 5.323099e-09 | - | 1.400000e-15 | 1.074620e-10 | OK |  |
| `(cell) leakage_power when ACK&ACK_S&CLK&!REQ&RESET_B&SEND` | - | 5.868020e-09 | 5.868027e-09 | - | -6.640000e-15 | 1.183605e-10 | OK |  |
| `(cell) leakage_power when ACK&ACK_S&CLK&REQ&RESET_B&!SEND` | - | 5.999240e-09 | 5.999228e-09 | - | 1.226000e-14 | 1.209846e-10 | OK |  |
| `(cell) leakage_power when ACK&ACK_S&CLK&REQ&RESET_B&SEND` | - | 5.619630e-09 | 5.619625e-09 | - | 4.980000e-15 | 1.133925e-10 | OK |  |
| `(cell) cell_leakage_power` | - | 5.289300e-09 | 5.289299e-09 | - | 1.485000e-15 | 1.067860e-10 | OK |  |
| `CLK capacitance` | - | 2.806370e-15 | 2.809194e-15 | - | -2.824444e-18 | 1.042758e-16 | OK | 216; best 20 ps rise CLK=0 ACK=0 SEND=0 RESET_B=0 IQ1=0 IQ2=0 IQ3=0 = 2.200556e-15; worst 400 ps rise CLK=0 ACK=1 SEND=1 RESET_B=1 IQ1=0 IQ2=0 IQ3=0 = 2.809194e-15 |
| `CLK capacitance rise` | - | 2.806370e-15 | 2.809194e-15 | - | -2.824444e-18 | 1.042758e-16 | OK | 108; best 20 ps rise CLK=0 ACK=0 SEND=0 RESET_B=0 IQ1=0 IQ2=0 IQ3=0 = 2.200556e-15; worst 400 ps rise CLK=0 ACK=1 SEND=1 RESET_B=1 IQ1=0 IQ2=0 IQ3=0 = 2.809194e-15 |
| `CLK capacitance fall` | - | 2.769500e-15 | 2.778324e-15 | - | -8.824074e-18 | 1.033497e-16 | OK | 108; best 20 ps fall CLK=1 ACK=0 SEND=0 RESET_B=0 IQ1=0 IQ2=0 IQ3=0 = 2.248083e-15; worst 400 ps fall CLK=1 ACK=1 SEND=1 RESET_B=1 IQ1=0 IQ2=1 IQ3=1 = 2.778324e-15 |
| `CLK max_transition` | - | 4.000000e-10 | 4.000000e-10 | - | 5.169879e-26 | 2.200000e-11 | OK |  |
| `CLK minimum_period` | - | 1.136720e-09 | 1.133523e-09 | - | 3.196719e-12 | 3.900570e-11 | OK |  |
| `CLK min_pulse_width rise @ (5e-11)` | 0 | 2.341310e-10 | 2.341310e-10 | - | 0.000000e+00 | 1.682256e-11 | OK | 2; best new 1 = 2.295427e-10; worst new 0 = 2.341310e-10 |
| `CLK min_pulse_width fall @ (5e-11)` | 0 | 5.675460e-10 | 5.658780e-10 | - | 1.668041e-12 | 3.329390e-11 | OK | 2; best new 1 = 5.650439e-10; worst new 0 = 5.658780e-10 |
| `CLK internal_power rise when !RESET_B\|(!((IQ1)^(IQ2))&!((SEND)^(IQ3))) @ (4e-10)` | 2 | 1.482460e-14 | 1.482398e-14 | - | 6.226000e-19 | 7.929591e-16 | OK |  |
| `CLK internal_power fall when !RESET_B\|(!((IQ1)^(IQ2))&!((SEND)^(IQ3))) @ (4e-10)` | 2 | 1.872030e-14 | 1.866534e-14 | - | 5.496060e-17 | 9.466136e-16 | OK |  |
| `CLK internal_power fall when !(!RESET_B\|(!((IQ1)^(IQ2))&!((SEND)^(IQ3)))) @ (4e-10)` | 2 | 5.536110e-14 | 5.536755e-14 | - | -6.450000e-18 | 2.414702e-15 | OK |  |
| `ACK capacitance` | - | 3.272330e-14 | 3.272852e-14 | - | -5.218519e-18 | 1.001856e-15 | OK | 216; best 20 ps rise CLK=1 ACK=0 SEND=0 RESET_B=1 IQ1=1 IQ2=1 IQ3=0 = 4.260917e-15; worst 400 ps rise CLK=0 ACK=0 SEND=1 RESET_B=1 IQ1=0 IQ2=0 IQ3=0 = 3.272852e-14 |
| `ACK capacitance rise` | - | 3.272330e-14 | 3.272852e-14 | - | -5.218519e-18 | 1.001856e-15 | OK | 108; best 20 ps rise CLK=1 ACK=0 SEND=0 RESET_B=1 IQ1=1 IQ2=1 IQ3=0 = 4.260917e-15; worst 400 ps rise CLK=0 ACK=0 SEND=1 RESET_B=1 IQ1=0 IQ2=0 IQ3=0 = 3.272852e-14 |
| `ACK capacitance fall` | - | 2.832050e-14 | 2.832046e-14 | - | 3.703704e-20 | 8.696139e-16 | OK | 108; best 20 ps fall CLK=1 ACK=1 SEND=0 RESET_B=1 IQ1=0 IQ2=0 IQ3=1 = 4.274694e-15; worst 400 ps fall CLK=0 ACK=1 SEND=0 RESET_B=1 IQ1=1 IQ2=1 IQ3=1 = 2.832046e-14 |
| `ACK max_transition` | - | 3.499040e-10 | 3.470080e-10 | - | 2.895963e-12 | 1.935040e-11 | OK |  |
| `ACK<-CLK setup_rising constraint rise @ (3e-10, 3e-10)` | 1,1 | -2.031250e-11 | -2.031250e-11 | inf | 3.231174e-27 | 6.015625e-12 | OK |  |
| `ACK<-CLK setup_rising constraint fall @ (3e-10, 3e-10)` | 1,1 | 5.468750e-11 | 5.295410e-11 | inf | 1.733398e-12 | 7.647705e-12 | OK |  |
| `ACK<-CLK hold_rising constraint rise @ (3e-10, 3e-10)` | 1,1 | 4.218750e-11 | 4.218750e-11 | inf | 0.000000e+00 | 7.109375e-12 | OK |  |
| `ACK<-CLK hold_rising constraint fall @ (3e-10, 3e-10)` | 1,1 | -3.906250e-11 | -3.906250e-11 | inf | -6.462349e-27 | 6.953125e-12 | OK |  |
| `ACK internal_power rise when !CLK&RESET_B @ (4e-10)` | 2 | 3.023400e-15 | 3.022969e-15 | - | 4.307250e-19 | 3.209188e-16 | OK |  |
| `ACK internal_power fall when !CLK&RESET_B @ (4e-10)` | 2 | 3.539420e-14 | 3.539317e-14 | - | 1.027250e-18 | 1.615727e-15 | OK |  |
| `ACK internal_power rise when !CLK&!RESET_B @ (4e-10)` | 2 | -1.019080e-15 | -1.020176e-15 | - | 1.096100e-18 | 2.408070e-16 | OK |  |
| `ACK internal_power fall when !CLK&!RESET_B @ (4e-10)` | 2 | 4.079270e-15 | 4.080278e-15 | - | -1.007800e-18 | 3.632111e-16 | OK |  |
| `ACK internal_power rise when CLK&RESET_B @ (4e-10)` | 2 | -1.010720e-15 | -1.013499e-15 | - | 2.779067e-18 | 2.405400e-16 | OK |  |
| `ACK internal_power fall when CLK&RESET_B @ (4e-10)` | 2 | 4.086370e-15 | 4.085508e-15 | - | 8.623000e-19 | 3.634203e-16 | OK |  |
| `ACK internal_power rise when CLK&!RESET_B @ (4e-10)` | 2 | -1.019270e-15 | -1.016831e-15 | - | -2.438660e-18 | 2.406733e-16 | OK |  |
| `ACK internal_power fall when CLK&!RESET_B @ (4e-10)` | 2 | 4.079070e-15 | 4.081444e-15 | - | -2.374200e-18 | 3.632578e-16 | OK |  |
| `SEND capacitance` | - | 3.267980e-14 | 3.268491e-14 | - | -5.107407e-18 | 1.000547e-15 | OK | 216; best 20 ps rise CLK=1 ACK=0 SEND=0 RESET_B=1 IQ1=0 IQ2=1 IQ3=1 = 4.244148e-15; worst 400 ps rise CLK=0 ACK=1 SEND=0 RESET_B=1 IQ1=0 IQ2=0 IQ3=0 = 3.268491e-14 |
| `SEND capacitance rise` | - | 3.267980e-14 | 3.268491e-14 | - | -5.107407e-18 | 1.000547e-15 | OK | 108; best 20 ps rise CLK=1 ACK=0 SEND=0 RESET_B=1 IQ1=0 IQ2=1 IQ3=1 = 4.244148e-15; worst 400 ps rise CLK=0 ACK=1 SEND=0 RESET_B=1 IQ1=0 IQ2=0 IQ3=0 = 3.268491e-14 |
| `SEND capacitance fall` | - | 2.827930e-14 | 2.827963e-14 | - | -3.296296e-19 | 8.683889e-16 | OK | 108; best 20 ps fall CLK=1 ACK=0 SEND=1 RESET_B=1 IQ1=1 IQ2=0 IQ3=0 = 4.258120e-15; worst 400 ps fall CLK=0 ACK=0 SEND=1 RESET_B=1 IQ1=1 IQ2=1 IQ3=1 = 2.827963e-14 |
| `SEND max_transition` | - | 3.445980e-10 | 3.461407e-10 | - | -1.542728e-12 | 1.930704e-11 | OK |  |
| `SEND<-CLK setup_rising constraint rise @ (3e-10, 3e-10)` | 1,1 | -1.718750e-11 | -1.718750e-11 | inf | 3.231174e-27 | 5.859375e-12 | OK |  |
| `SEND<-CLK setup_rising constraint fall @ (3e-10, 3e-10)` | 1,1 | 7.187500e-11 | 7.098145e-11 | 4.912000e+00 | 8.935547e-13 | 8.650864e-12 | OK |  |
| `SEND<-CLK hold_rising constraint rise @ (3e-10, 3e-10)` | 1,1 | 1.062500e-10 | 1.071973e-10 | 4.850000e-01 | -9.472656e-13 | 1.139079e-11 | OK |  |
| `SEND<-CLK hold_rising constraint fall @ (3e-10, 3e-10)` | 1,1 | -3.437500e-11 | -3.437500e-11 | inf | -6.462349e-27 | 6.718750e-12 | OK |  |
| `SEND internal_power rise when !CLK&RESET_B @ (4e-10)` | 2 | 3.030660e-15 | 3.029765e-15 | - | 8.948250e-19 | 3.211906e-16 | OK |  |
| `SEND internal_power fall when !CLK&RESET_B @ (4e-10)` | 2 | 3.532810e-14 | 3.532731e-14 | - | 7.870000e-19 | 1.613093e-15 | OK |  |
| `SEND internal_power rise when !CLK&!RESET_B @ (4e-10)` | 2 | -1.019210e-15 | -1.020332e-15 | - | 1.122160e-18 | 2.408133e-16 | OK |  |
| `SEND internal_power fall when !CLK&!RESET_B @ (4e-10)` | 2 | 4.068010e-15 | 4.066994e-15 | - | 1.016200e-18 | 3.626798e-16 | OK |  |
| `SEND internal_power rise when CLK&RESET_B @ (4e-10)` | 2 | -1.010590e-15 | -1.013659e-15 | - | 3.068840e-18 | 2.405464e-16 | OK |  |
| `SEND internal_power fall when CLK&RESET_B @ (4e-10)` | 2 | 4.074130e-15 | 4.072228e-15 | - | 1.902250e-18 | 3.628891e-16 | OK |  |
| `SEND internal_power rise when CLK&!RESET_B @ (4e-10)` | 2 | -1.019410e-15 | -1.017002e-15 | - | -2.408020e-18 | 2.406801e-16 | OK |  |
| `SEND internal_power fall when CLK&!RESET_B @ (4e-10)` | 2 | 4.067820e-15 | 4.068155e-15 | - | -3.348000e-19 | 3.627262e-16 | OK |  |
| `RESET_B capacitance` | - | 2.183300e-15 | 2.183398e-15 | - | -9.814815e-20 | 8.550194e-17 | OK | 216; best 20 ps fall CLK=0 ACK=1 SEND=1 RESET_B=1 IQ1=1 IQ2=0 IQ3=0 = 2.125556e-15; worst 400 ps rise CLK=1 ACK=0 SEND=0 RESET_B=0 IQ1=0 IQ2=0 IQ3=0 = 2.183398e-15 |
| `RESET_B capacitance rise` | - | 2.183300e-15 | 2.183398e-15 | - | -9.814815e-20 | 8.550194e-17 | OK | 24; best 20 ps rise CLK=0 ACK=1 SEND=1 RESET_B=0 IQ1=0 IQ2=0 IQ3=0 = 2.129685e-15; worst 400 ps rise CLK=1 ACK=0 SEND=0 RESET_B=0 IQ1=0 IQ2=0 IQ3=0 = 2.183398e-15 |
| `RESET_B capacitance fall` | - | 2.181460e-15 | 2.181630e-15 | - | -1.696296e-19 | 8.544889e-17 | OK | 192; best 20 ps fall CLK=0 ACK=1 SEND=1 RESET_B=1 IQ1=1 IQ2=0 IQ3=0 = 2.125556e-15; worst 400 ps fall CLK=1 ACK=0 SEND=0 RESET_B=1 IQ1=0 IQ2=1 IQ3=0 = 2.181630e-15 |
| `RESET_B max_transition` | - | 4.000000e-10 | 4.000000e-10 | - | 5.169879e-26 | 2.200000e-11 | OK |  |
| `RESET_B<-CLK recovery_rising constraint rise @ (3e-10, 3e-10)` | 1,1 | 7.502930e-10 | 7.483394e-10 | inf | 1.953583e-12 | 4.241697e-11 | OK |  |
| `RESET_B<-CLK removal_rising constraint rise @ (3e-10, 3e-10)` | 1,1 | -7.484370e-10 | -7.474617e-10 | - | -9.753414e-13 | 4.237308e-11 | OK |  |
| `RESET_B min_pulse_width fall @ (5e-11)` | 0 | 5.686040e-10 | 5.836312e-10 | - | -1.502724e-11 | 3.418156e-11 | OK | 2; best CLK=1 = 4.692572e-10; worst CLK=0 = 5.836312e-10 |
| `RESET_B internal_power rise when !CLK&!IQ1&!IQ2&!IQ3 @ (4e-10)` | 2 | 2.694920e-14 | 2.694970e-14 | - | -4.990000e-19 | 1.277988e-15 | OK |  |
| `RESET_B internal_power fall when !CLK&!IQ1&!IQ2&!IQ3 @ (4e-10)` | 2 | 5.248970e-14 | 5.249137e-14 | - | -1.675000e-18 | 2.299655e-15 | OK |  |
| `RESET_B internal_power rise when CLK&!IQ1&!IQ2&!IQ3 @ (4e-10)` | 2 | -2.591690e-16 | -2.141388e-16 | - | -4.503019e-17 | 2.085656e-16 | OK |  |
| `RESET_B internal_power fall when CLK&!IQ1&!IQ2&!IQ3 @ (4e-10)` | 2 | 1.121830e-14 | 1.121664e-14 | - | 1.663000e-18 | 6.486655e-16 | OK |  |
| `ACK_S max_capacitance` | - | 4.039110e-14 | 4.086806e-14 | - | -4.769594e-16 | 2.143403e-15 | OK |  |
| `ACK_S<-CLK rising_edge delay rise @ (4e-10, 1e-13)` | 2,3 | 1.232700e-09 | 1.232360e-09 | - | 3.400000e-13 | 3.897080e-11 | OK |  |
| `ACK_S<-CLK rising_edge transition rise @ (4e-10, 1e-13)` | 2,3 | 9.407000e-10 | 9.407000e-10 | - | 1.447566e-24 | 2.922100e-11 | OK |  |
| `ACK_S<-CLK rising_edge delay fall @ (4e-10, 1e-13)` | 2,3 | 1.098000e-09 | 1.097933e-09 | - | 6.666667e-14 | 3.493800e-11 | OK |  |
| `ACK_S<-CLK rising_edge transition fall @ (4e-10, 1e-13)` | 2,3 | 7.881000e-10 | 7.881000e-10 | - | 1.137373e-24 | 2.464300e-11 | OK |  |
| `ACK_S<-RESET_B clear delay fall @ (2e-11, 1e-15)` | 0,0 | 7.966700e-10 | 7.966000e-10 | - | 7.000000e-14 | 2.589800e-11 | OK | 2; best CLK=1 = 7.130400e-10; worst CLK=0 = 7.966000e-10 |
| `ACK_S<-RESET_B clear transition fall @ (2e-11, 1e-15)` | 0,0 | 5.807000e-11 | 5.810000e-11 | - | -3.000000e-14 | 2.743000e-12 | OK | 2; best CLK=1 = 5.769000e-11; worst CLK=0 = 5.810000e-11 |
| `ACK_S<-CLK internal_power rise @ (4e-10, 1e-13)` | 2,3 | 2.560140e-14 | 2.560464e-14 | - | -3.240000e-18 | 1.224186e-15 | OK |  |
| `ACK_S<-CLK internal_power fall @ (4e-10, 1e-13)` | 2,3 | 2.483200e-14 | 2.483093e-14 | - | 1.072000e-18 | 1.193237e-15 | OK |  |
| `ACK_S<-RESET_B internal_power fall @ (2e-11, 1e-15)` | 0,0 | 1.239300e-13 | 1.239278e-13 | - | 2.160000e-18 | 5.157114e-15 | OK | 2; best CLK=1 = 9.897671e-14; worst CLK=0 = 1.239278e-13 |
| `REQ max_capacitance` | - | 4.067330e-14 | 4.109980e-14 | - | -4.265018e-16 | 2.154990e-15 | OK |  |
| `REQ<-CLK rising_edge delay rise @ (4e-10, 1e-13)` | 2,3 | 1.227600e-09 | 1.227307e-09 | - | 2.933333e-13 | 3.881920e-11 | OK |  |
| `REQ<-CLK rising_edge transition rise @ (4e-10, 1e-13)` | 2,3 | 9.383500e-10 | 9.383300e-10 | - | 2.000000e-14 | 2.914990e-11 | OK |  |
| `REQ<-CLK rising_edge delay fall @ (4e-10, 1e-13)` | 2,3 | 1.088850e-09 | 1.088750e-09 | - | 1.000000e-13 | 3.466250e-11 | OK |  |
| `REQ<-CLK rising_edge transition fall @ (4e-10, 1e-13)` | 2,3 | 7.859400e-10 | 7.859000e-10 | - | 4.000000e-14 | 2.457700e-11 | OK |  |
| `REQ<-RESET_B clear delay fall @ (2e-11, 1e-15)` | 0,0 | 7.917800e-10 | 7.917600e-10 | - | 2.000000e-14 | 2.575280e-11 | OK | 2; best CLK=1 = 6.909900e-10; worst CLK=0 = 7.917600e-10 |
| `REQ<-RESET_B clear transition fall @ (2e-11, 1e-15)` | 0,0 | 5.421000e-11 | 5.424000e-11 | - | -3.000000e-14 | 2.627200e-12 | OK | 2; best CLK=1 = 5.406000e-11; worst CLK=0 = 5.424000e-11 |
| `REQ<-CLK internal_power rise @ (4e-10, 1e-13)` | 2,3 | 2.558200e-14 | 2.557440e-14 | - | 7.600000e-18 | 1.222976e-15 | OK |  |
| `REQ<-CLK internal_power fall @ (4e-10, 1e-13)` | 2,3 | 2.443120e-14 | 2.443759e-14 | - | -6.392000e-18 | 1.177504e-15 | OK |  |
| `REQ<-RESET_B internal_power fall @ (2e-11, 1e-15)` | 0,0 | 7.086150e-14 | 7.086679e-14 | - | -5.292000e-18 | 3.034672e-15 | OK | 2; best CLK=1 = 5.207652e-14; worst CLK=0 = 7.086679e-14 |
