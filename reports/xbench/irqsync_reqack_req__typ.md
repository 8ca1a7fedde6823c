# Independent bench, fixed list: irqsync_reqack_req at typ

Liberty: `cells/irqsync_reqack_req/irqsync_reqack_req__typ_1p20V_25C.lib`
sha256: `71485366aa788747cabb517edfd8a8da20b7845af74faeacdbcc29e0c06d54ae`
Run: `python -m irqsync.verify.xbench --cells irqsync_dff_x1 irqsync_dff_x2 irqsync_redge irqsync_reqack_ack irqsync_reqack_req irqsync_rstsync2_h irqsync_rstsync2_l irqsync_rstsync3_h irqsync_rstsync3_l --jobs 4 --report reports/xbench --run-dir /tmp/xbfull/r1` at commit 2f4e867507813fb13b5aeed24563eedf9477a0f4, 2026-12-17
Points: 114, 114 OK, 0 FAIL

Values in SI units (s, F, J, W); slope: d(clock-to-Q excess)/d(time) at a search's answer; conditions: how many, the best and the worst (worst-over-conditions entries).

| entry | at | Liberty | simulated | slope | error | limit | verdict | conditions |
|---|---|---|---|---|---|---|---|---|
| `(cell) leakage_power when !ACK&!ACK_S&!CLK&!REQ&!RESET_B&!SEND` | - | 8.481430e-10 | 8.481450e-10 | - | -2.000000e-15 | 1.796290e-11 | OK |  |
| `(cell) leakage_power when !ACK&!ACK_S&!CLK&!REQ&!RESET_B&SEND` | - | 9.117040e-10 | 9.116952e-10 | - | 8.800000e-15 | 1.923390e-11 | OK |  |
| `(cell) leakage_power when !ACK&!ACK_S&!CLK&!REQ&RESET_B&!SEND` | - | 9.561090e-10 | 9.561173e-10 | - | -8.340000e-15 | 2.012235e-11 | OK |  |
| `(cell) leakage_power when !ACK&!ACK_S&!CLK&!REQ&RESET_B&SEND` | - | 9.860050e-10 | 9.860081e-10 | - | -3.080000e-15 | 2.072016e-11 | OK |  |
| `(cell) leakage_power when !ACK&!ACK_S&!CLK&REQ&RESET_B&!SEND` | - | 9.637300e-10 | 9.637676e-10 | - | -3.758000e-14 | 2.027535e-11 | OK |  |
| `(cell) leakage_power when !ACK&!ACK_S&!CLK&REQ&RESET_B&SEND` | - | 9.195640e-10 | 9.195449e-10 | - | 1.906000e-14 | 1.939090e-11 | OK |  |
| `(cell) leakage_power when !ACK&!ACK_S&CLK&!REQ&!RESET_B&!SEND` | - | 8.057040e-10 | 8.057022e-10 | - | 1.800000e-15 | 1.711404e-11 | OK |  |
| `(cell) leakage_power when !ACK&!ACK_S&CLK&!REQ&!RESET_B&SEND` | - | 8.692680e-10 | 8.692694e-10 | - | -1.440000e-15 | 1.838539e-11 | OK |  |
| `(cell) leakage_power when !ACK&!ACK_S&CLK&!REQ&RESET_B&!SEND` | - | 8.895740e-10 | 8.895572e-10 | - | 1.676000e-14 | 1.879114e-11 | OK |  |
| `(cell) leakage_power when !ACK&!ACK_S&CLK&!REQ&RESET_B&SEND` | - | 9.531330e-10 | 9.531213e-10 | - | 1.170000e-14 | 2.006243e-11 | OK |  |
| `(cell) leakage_power when !ACK&!ACK_S&CLK&REQ&RESET_B&!SEND` | - | 9.726020e-10 | 9.725987e-10 | - | 3.320000e-15 | 2.045197e-11 | OK |  |
| `(cell) leakage_power when !ACK&!ACK_S&CLK&REQ&RESET_B&SEND` | - | 8.853960e-10 | 8.853860e-10 | - | 9.960000e-15 | 1.870772e-11 | OK |  |
| `(cell) leakage_power when !ACK&ACK_S&!CLK&!REQ&RESET_B&!SEND` | - | 9.266960e-10 | 9.267196e-10 | - | -2.362000e-14 | 1.953439e-11 | OK |  |
| `(cell) leakage_power when !ACK&ACK_S&!CLK&!REQ&RESET_B&SEND` | - | 9.566030e-10 | 9.566055e-10 | - | -2.500000e-15 | 2.013211e-11 | OK |  |
| `(cell) leakage_power when !ACK&ACK_S&!CLK&REQ&RESET_B&!SEND` | - | 9.343220e-10 | 9.343118e-10 | - | 1.016000e-14 | 1.968624e-11 | OK |  |
| `(cell) leakage_power when !ACK&ACK_S&!CLK&REQ&RESET_B&SEND` | - | 8.901630e-10 | 8.901380e-10 | - | 2.496000e-14 | 1.880276e-11 | OK |  |
| `(cell) leakage_power when !ACK&ACK_S&CLK&!REQ&RESET_B&!SEND` | - | 8.720820e-10 | 8.720731e-10 | - | 8.880000e-15 | 1.844146e-11 | OK |  |
| `(cell) leakage_power when !ACK&ACK_S&CLK&!REQ&RESET_B&SEND` | - | 9.356510e-10 | 9.356341e-10 | - | 1.694000e-14 | 1.971268e-11 | OK |  |
| `(cell) leakage_power when !ACK&ACK_S&CLK&REQ&RESET_B&!SEND` | - | 9.551200e-10 | 9.551035e-10 | - | 1.654000e-14 | 2.010207e-11 | OK |  |
| `(cell) leakage_power when !ACK&ACK_S&CLK&REQ&RESET_B&SEND` | - | 8.679140e-10 | 8.679079e-10 | - | 6.140000e-15 | 1.835816e-11 | OK |  |
| `(cell) leakage_power when ACK&!ACK_S&!CLK&!REQ&!RESET_B&!SEND` | - | 9.117040e-10 | 9.117037e-10 | - | 2.800000e-16 | 1.923407e-11 | OK |  |
| `(cell) leakage_power when ACK&!ACK_S&!CLK&!REQ&!RESET_B&SEND` | - | 9.752670e-10 | 9.752540e-10 | - | 1.296000e-14 | 2.050508e-11 | OK |  |
| `(cell) leakage_power when ACK&!ACK_S&!CLK&!REQ&RESET_B&!SEND` | - | 9.488890e-10 | 9.488964e-10 | - | -7.400000e-15 | 1.997793e-11 | OK |  |
| `(cell) leakage_power when ACK&!ACK_S&!CLK&!REQ&RESET_B&SEND` | - | 9.787890e-10 | 9.787946e-10 | - | -5.640000e-15 | 2.057589e-11 | OK |  |
| `(cell) leakage_power when ACK&!ACK_S&!CLK&REQ&RESET_B&!SEND` | - | 9.565060e-10 | 9.565102e-10 | - | -4.220000e-15 | 2.013020e-11 | OK |  |
| `(cell) leakage_power when ACK&!ACK_S&!CLK&REQ&RESET_B&SEND` | - | 9.123490e-10 | 9.123266e-10 | - | 2.242000e-14 | 1.924653e-11 | OK |  |
| `(cell) leakage_power when ACK&!ACK_S&CLK&!REQ&!RESET_B&!SEND` | - | 8.692670e-10 | 8.692588e-10 | - | 8.240000e-15 | 1.838518e-11 | OK |  |
| `(cell) leakage_power when ACK&!ACK_S&CLK&!REQ&!RESET_B&SEND` | - | 9.328260e-10 | 9.328176e-10 | - | 8.400000e-15 | 1.965635e-11 | OK |  |
| `(cell) leakage_power when ACK&!ACK_S&CLK&!REQ&RESET_B&!SEND` | - | 8.777480e-10 | 8.777309e-10 | - | 1.706000e-14 | 1.855462e-11 | OK |  |
| `(cell) leakage_power when ACK&!ACK_S&CLK&!REQ&RESET_B&SEND` | - | 9.413090e-10 | 9.412897e-10 | - | 1.928000e-14 | 1.982579e-11 | OK |  |
| `(cell) leakage_power when ACK&!ACK_S&CLK&REQ&RESET_B&!SEND` | - | 9.607810e-10 | 9.607909e-10 | - | -9.860000e-15 | 2.021582e-11 | OK |  |
| `(cell) leakage_power when ACK&!ACK_S&CLK&REQ&RESET_B&SEND` | - | 8.735670e-10 | 8.735732e-10 | - | -6.180000e-15 | 1.847146e-11 | OK |  |
| `(cell) leakage_power when ACK&ACK_S&!CLK&!REQ&RESET_B&!SEND` | - | 9.194830e-10 | 9.194883e-10 | - | -5.300000e-15 | 1.938977e-11 | OK |  |
| `(cell) leakage_power when ACK&ACK_S&!CLK&!REQ&RESET_B&SEND` | - | 9.493930e-10 | 9.493897e-10 | - | 3.280000e-15 | 1.998779e-11 | OK |  |
| `(cell) leakage_power when ACK&ACK_S&!CLK&REQ&RESET_B&!SEND` | - | 9.271050e-10 | 9.271089e-10 | - | -3.900000e-15 | 1.954218e-11 | OK |  |
| `(cell) leakage_power when ACK&ACK_S&!CLK&REQ&RESET_B&SEND` | - | 8.829510e-10 | 8.829468e-10 | - | 4.200000e-15 | 1.865894e-11 | OK |  |
| `(cell) leakage_power when ACK&ACK_S&CLK&!REQ&RESET_B&!SEND` | - | 8.602620e-10 | 8.602785e-10 | - | -1.650000e-14 | 1.820557e-11 | OK |  |
| `(cell) leakage_power when ACK&ACK_S&CLK&!REQ&RESET_B&SEND` | - | 9.238220e-10 | 9.238126e-10 | - | 9.440000e-15 | 1.947625e-11 | OK |  |
| `(cell) leakage_power when ACK&ACK_S&CLK&REQ&RESET_B&!SEND` | - | 9.432880e-10 | 9.432804e-10 | - | 7.600000e-15 | 1.986561e-11 | OK |  |
| `(cell) leakage_power when ACK&ACK_S&CLK&REQ&RESET_B&SEND` | - | 8.560810e-10 | 8.560882e-10 | - | -7.160000e-15 | 1.812176e-11 | OK |  |
| `(cell) cell_leakage_power` | - | 9.175220e-10 | 9.175187e-10 | - | 3.336500e-15 | 1.935037e-11 | OK |  |
| `CLK capacitance` | - | 2.945520e-15 | 2.953075e-15 | - | -7.555000e-18 | 1.085922e-16 | OK | 216; best 20 ps rise CLK=0 ACK=0 SEND=0 RESET_B=0 IQ1=0 IQ2=0 IQ3=0 = 2.323942e-15; worst 400 ps fall CLK=1 ACK=0 SEND=0 RESET_B=1 IQ1=1 IQ2=1 IQ3=1 = 2.953075e-15 |
| `CLK capacitance rise` | - | 2.945000e-15 | 2.942400e-15 | - | 2.600000e-18 | 1.082720e-16 | OK | 108; best 20 ps rise CLK=0 ACK=0 SEND=0 RESET_B=0 IQ1=0 IQ2=0 IQ3=0 = 2.323942e-15; worst 20 ps rise CLK=0 ACK=1 SEND=1 RESET_B=1 IQ1=0 IQ2=0 IQ3=1 = 2.942400e-15 |
| `CLK capacitance fall` | - | 2.945520e-15 | 2.953075e-15 | - | -7.555000e-18 | 1.085922e-16 | OK | 108; best 100 ps fall CLK=1 ACK=0 SEND=1 RESET_B=0 IQ1=0 IQ2=0 IQ3=0 = 2.379933e-15; worst 400 ps fall CLK=1 ACK=0 SEND=0 RESET_B=1 IQ1=1 IQ2=1 IQ3=1 = 2.953075e-15 |
| `CLK max_transition` | - | 4.000000e-10 | 4.000000e-10 | - | 5.169879e-26 | 2.200000e-11 | OK |  |
| `CLK minimum_period` | - | 7.356770e-10 | 7.308501e-10 | - | 4.826863e-12 | 2.692550e-11 | OK |  |
| `CLK min_pulse_width rise @ (5e-11)` | 0 | 1.538900e-10 | 1.549117e-10 | - | -1.021703e-12 | 1.279852e-11 | OK | 2; best new 1 = 1.523574e-10; worst new 0 = 1.549117e-10 |
| `CLK min_pulse_width fall @ (5e-11)` | 0 | 3.683270e-10 | 3.656135e-10 | - | 2.713522e-12 | 2.328067e-11 | OK | 2; best new 0 = 3.642567e-10; worst new 1 = 3.656135e-10 |
| `CLK internal_power rise when !RESET_B\|(!((IQ1)^(IQ2))&!((SEND)^(IQ3))) @ (4e-10)` | 2 | 1.867790e-14 | 1.867670e-14 | - | 1.204000e-18 | 9.470678e-16 | OK |  |
| `CLK internal_power fall when !RESET_B\|(!((IQ1)^(IQ2))&!((SEND)^(IQ3))) @ (4e-10)` | 2 | 2.409740e-14 | 2.402516e-14 | - | 7.224100e-17 | 1.161006e-15 | OK |  |
| `CLK internal_power fall when !(!RESET_B\|(!((IQ1)^(IQ2))&!((SEND)^(IQ3)))) @ (4e-10)` | 2 | 7.171030e-14 | 7.171481e-14 | - | -4.515000e-18 | 3.068593e-15 | OK |  |
| `ACK capacitance` | - | 4.297830e-14 | 4.298350e-14 | - | -5.200000e-18 | 1.309505e-15 | OK | 216; best 20 ps fall CLK=1 ACK=1 SEND=0 RESET_B=1 IQ1=1 IQ2=0 IQ3=0 = 4.272700e-15; worst 400 ps rise CLK=0 ACK=0 SEND=1 RESET_B=1 IQ1=0 IQ2=0 IQ3=0 = 4.298350e-14 |
| `ACK capacitance rise` | - | 4.297830e-14 | 4.298350e-14 | - | -5.200000e-18 | 1.309505e-15 | OK | 108; best 20 ps rise CLK=0 ACK=0 SEND=0 RESET_B=0 IQ1=0 IQ2=0 IQ3=0 = 4.296133e-15; worst 400 ps rise CLK=0 ACK=0 SEND=1 RESET_B=1 IQ1=0 IQ2=0 IQ3=0 = 4.298350e-14 |
| `ACK capacitance fall` | - | 3.472830e-14 | 3.472833e-14 | - | -3.333333e-20 | 1.061850e-15 | OK | 108; best 20 ps fall CLK=1 ACK=1 SEND=0 RESET_B=1 IQ1=1 IQ2=0 IQ3=0 = 4.272700e-15; worst 400 ps fall CLK=0 ACK=1 SEND=0 RESET_B=1 IQ1=1 IQ2=1 IQ3=1 = 3.472833e-14 |
| `ACK max_transition` | - | 2.403620e-10 | 2.320204e-10 | - | 8.341595e-12 | 1.360102e-11 | OK |  |
| `ACK<-CLK setup_rising constraint rise @ (3e-10, 3e-10)` | 1,1 | 1.875000e-11 | 1.793945e-11 | inf | 8.105469e-13 | 5.896973e-12 | OK |  |
| `ACK<-CLK setup_rising constraint fall @ (3e-10, 3e-10)` | 1,1 | 6.718750e-11 | 6.630127e-11 | inf | 8.862305e-13 | 8.315063e-12 | OK |  |
| `ACK<-CLK hold_rising constraint rise @ (3e-10, 3e-10)` | 1,1 | -4.687500e-12 | -3.898926e-12 | inf | -7.885742e-13 | 5.194946e-12 | OK |  |
| `ACK<-CLK hold_rising constraint fall @ (3e-10, 3e-10)` | 1,1 | -5.937500e-11 | -5.762695e-11 | inf | -1.748047e-12 | 7.881348e-12 | OK |  |
| `ACK internal_power rise when !CLK&RESET_B @ (4e-10)` | 2 | 7.593310e-15 | 7.592137e-15 | - | 1.172500e-18 | 5.036855e-16 | OK |  |
| `ACK internal_power fall when !CLK&RESET_B @ (4e-10)` | 2 | 5.717580e-14 | 5.717446e-14 | - | 1.335000e-18 | 2.486979e-15 | OK |  |
| `ACK internal_power rise when !CLK&!RESET_B @ (4e-10)` | 2 | -9.671920e-16 | -9.685134e-16 | - | 1.321400e-18 | 2.387405e-16 | OK |  |
| `ACK internal_power fall when !CLK&!RESET_B @ (4e-10)` | 2 | 5.493660e-15 | 5.494866e-15 | - | -1.206000e-18 | 4.197946e-16 | OK |  |
| `ACK internal_power rise when CLK&RESET_B @ (4e-10)` | 2 | -9.624530e-16 | -9.644788e-16 | - | 2.025850e-18 | 2.385792e-16 | OK |  |
| `ACK internal_power fall when CLK&RESET_B @ (4e-10)` | 2 | 5.498860e-15 | 5.497760e-15 | - | 1.099750e-18 | 4.199104e-16 | OK |  |
| `ACK internal_power rise when CLK&!RESET_B @ (4e-10)` | 2 | -9.672250e-16 | -9.656760e-16 | - | -1.549000e-18 | 2.386270e-16 | OK |  |
| `ACK internal_power fall when CLK&!RESET_B @ (4e-10)` | 2 | 5.493650e-15 | 5.495898e-15 | - | -2.248000e-18 | 4.198359e-16 | OK |  |
| `SEND capacitance` | - | 4.292710e-14 | 4.293225e-14 | - | -5.150000e-18 | 1.307967e-15 | OK | 216; best 20 ps fall CLK=1 ACK=0 SEND=1 RESET_B=1 IQ1=0 IQ2=0 IQ3=1 = 4.255108e-15; worst 400 ps rise CLK=0 ACK=1 SEND=0 RESET_B=1 IQ1=0 IQ2=0 IQ3=0 = 4.293225e-14 |
| `SEND capacitance rise` | - | 4.292710e-14 | 4.293225e-14 | - | -5.150000e-18 | 1.307967e-15 | OK | 108; best 20 ps rise CLK=0 ACK=0 SEND=0 RESET_B=0 IQ1=0 IQ2=0 IQ3=0 = 4.279508e-15; worst 400 ps rise CLK=0 ACK=1 SEND=0 RESET_B=1 IQ1=0 IQ2=0 IQ3=0 = 4.293225e-14 |
| `SEND capacitance fall` | - | 3.467580e-14 | 3.467700e-14 | - | -1.200000e-18 | 1.060310e-15 | OK | 108; best 20 ps fall CLK=1 ACK=0 SEND=1 RESET_B=1 IQ1=0 IQ2=0 IQ3=1 = 4.255108e-15; worst 400 ps fall CLK=0 ACK=0 SEND=1 RESET_B=1 IQ1=1 IQ2=1 IQ3=1 = 3.467700e-14 |
| `SEND max_transition` | - | 2.368190e-10 | 2.314203e-10 | - | 5.398735e-12 | 1.357101e-11 | OK |  |
| `SEND<-CLK setup_rising constraint rise @ (3e-10, 3e-10)` | 1,1 | 2.031250e-11 | 1.868652e-11 | inf | 1.625977e-12 | 5.934326e-12 | OK |  |
| `SEND<-CLK setup_rising constraint fall @ (3e-10, 3e-10)` | 1,1 | 7.656250e-11 | 7.476074e-11 | inf | 1.801758e-12 | 8.738037e-12 | OK |  |
| `SEND<-CLK hold_rising constraint rise @ (3e-10, 3e-10)` | 1,1 | 4.062500e-11 | 4.146973e-11 | 3.360000e-01 | -8.447266e-13 | 8.561582e-12 | OK |  |
| `SEND<-CLK hold_rising constraint fall @ (3e-10, 3e-10)` | 1,1 | -5.781250e-11 | -5.606934e-11 | inf | -1.743164e-12 | 7.803467e-12 | OK |  |
| `SEND internal_power rise when !CLK&RESET_B @ (4e-10)` | 2 | 7.612090e-15 | 7.610525e-15 | - | 1.564750e-18 | 5.044210e-16 | OK |  |
| `SEND internal_power fall when !CLK&RESET_B @ (4e-10)` | 2 | 5.709330e-14 | 5.709287e-14 | - | 4.275000e-19 | 2.483715e-15 | OK |  |
| `SEND internal_power rise when !CLK&!RESET_B @ (4e-10)` | 2 | -9.666580e-16 | -9.679968e-16 | - | 1.338800e-18 | 2.387199e-16 | OK |  |
| `SEND internal_power fall when !CLK&!RESET_B @ (4e-10)` | 2 | 5.480340e-15 | 5.479128e-15 | - | 1.212000e-18 | 4.191651e-16 | OK |  |
| `SEND internal_power rise when CLK&RESET_B @ (4e-10)` | 2 | -9.608980e-16 | -9.639698e-16 | - | 3.071750e-18 | 2.385588e-16 | OK |  |
| `SEND internal_power fall when CLK&RESET_B @ (4e-10)` | 2 | 5.483850e-15 | 5.482023e-15 | - | 1.827000e-18 | 4.192809e-16 | OK |  |
| `SEND internal_power rise when CLK&!RESET_B @ (4e-10)` | 2 | -9.666920e-16 | -9.651774e-16 | - | -1.514600e-18 | 2.386071e-16 | OK |  |
| `SEND internal_power fall when CLK&!RESET_B @ (4e-10)` | 2 | 5.480330e-15 | 5.480154e-15 | - | 1.760000e-19 | 4.192062e-16 | OK |  |
| `RESET_B capacitance` | - | 2.284630e-15 | 2.284633e-15 | - | -3.333333e-21 | 8.853900e-17 | OK | 216; best 20 ps rise CLK=0 ACK=1 SEND=1 RESET_B=0 IQ1=0 IQ2=0 IQ3=0 = 2.224142e-15; worst 20 ps fall CLK=1 ACK=0 SEND=0 RESET_B=1 IQ1=0 IQ2=0 IQ3=0 = 2.284633e-15 |
| `RESET_B capacitance rise` | - | 2.278390e-15 | 2.278425e-15 | - | -3.500000e-20 | 8.835275e-17 | OK | 24; best 20 ps rise CLK=0 ACK=1 SEND=1 RESET_B=0 IQ1=0 IQ2=0 IQ3=0 = 2.224142e-15; worst 400 ps rise CLK=1 ACK=0 SEND=0 RESET_B=0 IQ1=0 IQ2=0 IQ3=0 = 2.278425e-15 |
| `RESET_B capacitance fall` | - | 2.284630e-15 | 2.284633e-15 | - | -3.333333e-21 | 8.853900e-17 | OK | 192; best 20 ps fall CLK=0 ACK=1 SEND=1 RESET_B=1 IQ1=1 IQ2=0 IQ3=0 = 2.225150e-15; worst 20 ps fall CLK=1 ACK=0 SEND=0 RESET_B=1 IQ1=0 IQ2=0 IQ3=0 = 2.284633e-15 |
| `RESET_B max_transition` | - | 4.000000e-10 | 4.000000e-10 | - | 5.169879e-26 | 2.200000e-11 | OK |  |
| `RESET_B<-CLK recovery_rising constraint rise @ (3e-10, 3e-10)` | 1,1 | 5.334960e-10 | 5.326886e-10 | inf | 8.074188e-13 | 3.163443e-11 | OK |  |
| `RESET_B<-CLK removal_rising constraint rise @ (3e-10, 3e-10)` | 1,1 | -5.309570e-10 | -5.317624e-10 | - | 8.054352e-13 | 3.158812e-11 | OK |  |
| `RESET_B min_pulse_width fall @ (5e-11)` | 0 | 3.352380e-10 | 3.430684e-10 | - | -7.830356e-12 | 2.215342e-11 | OK | 2; best CLK=1 = 2.641123e-10; worst CLK=0 = 3.430684e-10 |
| `RESET_B internal_power rise when !CLK&!IQ1&!IQ2&!IQ3 @ (4e-10)` | 2 | 3.456620e-14 | 3.456681e-14 | - | -6.100000e-19 | 1.582672e-15 | OK |  |
| `RESET_B internal_power fall when !CLK&!IQ1&!IQ2&!IQ3 @ (4e-10)` | 2 | 6.613490e-14 | 6.613518e-14 | - | -2.800000e-19 | 2.845407e-15 | OK |  |
| `RESET_B internal_power rise when CLK&!IQ1&!IQ2&!IQ3 @ (4e-10)` | 2 | -3.302470e-16 | -2.823657e-16 | - | -4.788130e-17 | 2.112946e-16 | OK |  |
| `RESET_B internal_power fall when CLK&!IQ1&!IQ2&!IQ3 @ (4e-10)` | 2 | 1.437340e-14 | 1.437120e-14 | - | 2.200000e-18 | 7.748480e-16 | OK |  |
| `ACK_S max_capacitance` | - | 6.434750e-14 | 6.475965e-14 | - | -4.121460e-16 | 3.337982e-15 | OK |  |
| `ACK_S<-CLK rising_edge delay rise @ (4e-10, 1e-13)` | 2,3 | 8.324000e-10 | 8.317500e-10 | - | 6.500000e-13 | 2.695250e-11 | OK |  |
| `ACK_S<-CLK rising_edge transition rise @ (4e-10, 1e-13)` | 2,3 | 6.096000e-10 | 6.095000e-10 | - | 1.000000e-13 | 1.928500e-11 | OK |  |
| `ACK_S<-CLK rising_edge delay fall @ (4e-10, 1e-13)` | 2,3 | 7.249000e-10 | 7.247333e-10 | - | 1.666667e-13 | 2.374200e-11 | OK |  |
| `ACK_S<-CLK rising_edge transition fall @ (4e-10, 1e-13)` | 2,3 | 4.739000e-10 | 4.738000e-10 | - | 1.000000e-13 | 1.521400e-11 | OK |  |
| `ACK_S<-RESET_B clear delay fall @ (2e-11, 1e-15)` | 0,0 | 4.779200e-10 | 4.779000e-10 | - | 2.000000e-14 | 1.633700e-11 | OK | 2; best CLK=1 = 4.183200e-10; worst CLK=0 = 4.779000e-10 |
| `ACK_S<-RESET_B clear transition fall @ (2e-11, 1e-15)` | 0,0 | 3.693000e-11 | 3.700000e-11 | - | -7.000000e-14 | 2.110000e-12 | OK | 2; best CLK=1 = 3.673000e-11; worst CLK=0 = 3.700000e-11 |
| `ACK_S<-CLK internal_power rise @ (4e-10, 1e-13)` | 2,3 | 3.242040e-14 | 3.238320e-14 | - | 3.720000e-17 | 1.495328e-15 | OK |  |
| `ACK_S<-CLK internal_power fall @ (4e-10, 1e-13)` | 2,3 | 3.119110e-14 | 3.118212e-14 | - | 8.980000e-18 | 1.447285e-15 | OK |  |
| `ACK_S<-RESET_B internal_power fall @ (2e-11, 1e-15)` | 0,0 | 1.483160e-13 | 1.483368e-13 | - | -2.080000e-17 | 6.133472e-15 | OK | 2; best CLK=1 = 1.137785e-13; worst CLK=0 = 1.483368e-13 |
| `REQ max_capacitance` | - | 6.463530e-14 | 6.500860e-14 | - | -3.732951e-16 | 3.350430e-15 | OK |  |
| `REQ<-CLK rising_edge delay rise @ (4e-10, 1e-13)` | 2,3 | 8.293930e-10 | 8.287467e-10 | - | 6.463333e-13 | 2.686240e-11 | OK |  |
| `REQ<-CLK rising_edge transition rise @ (4e-10, 1e-13)` | 2,3 | 6.079800e-10 | 6.079400e-10 | - | 4.000000e-14 | 1.923820e-11 | OK |  |
| `REQ<-CLK rising_edge delay fall @ (4e-10, 1e-13)` | 2,3 | 7.190930e-10 | 7.188500e-10 | - | 2.430000e-13 | 2.356550e-11 | OK |  |
| `REQ<-CLK rising_edge transition fall @ (4e-10, 1e-13)` | 2,3 | 4.724300e-10 | 4.724000e-10 | - | 3.000000e-14 | 1.517200e-11 | OK |  |
| `REQ<-RESET_B clear delay fall @ (2e-11, 1e-15)` | 0,0 | 4.774200e-10 | 4.774300e-10 | - | -1.000000e-14 | 1.632290e-11 | OK | 2; best CLK=1 = 4.059400e-10; worst CLK=0 = 4.774300e-10 |
| `REQ<-RESET_B clear transition fall @ (2e-11, 1e-15)` | 0,0 | 3.446000e-11 | 3.451000e-11 | - | -5.000000e-14 | 2.035300e-12 | OK | 2; best CLK=1 = 3.440000e-11; worst CLK=0 = 3.451000e-11 |
| `REQ<-CLK internal_power rise @ (4e-10, 1e-13)` | 2,3 | 3.239520e-14 | 3.236160e-14 | - | 3.360000e-17 | 1.494464e-15 | OK |  |
| `REQ<-CLK internal_power fall @ (4e-10, 1e-13)` | 2,3 | 3.070690e-14 | 3.069840e-14 | - | 8.500000e-18 | 1.427936e-15 | OK |  |
| `REQ<-RESET_B internal_power fall @ (2e-11, 1e-15)` | 0,0 | 8.567150e-14 | 8.568972e-14 | - | -1.822000e-17 | 3.627589e-15 | OK | 2; best CLK=1 = 6.039048e-14; worst CLK=0 = 8.568972e-14 |
