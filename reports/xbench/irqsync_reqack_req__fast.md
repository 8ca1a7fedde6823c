# Independent bench, fixed list: irqsync_reqack_req at fast

Liberty: `cells/irqsync_reqack_req/irqsync_reqack_req__fast_1p32V_m40C.lib`
sha256: `a86a26956d7c1e725adf23d668c6cd17a90f53a82be58b5172d73985c41fbe34`
Run: `python -m irqsync.verify.xbench --cells irqsync_dff_x1 irqsync_dff_x2 irqsync_redge irqsync_reqack_ack irqsync_reqack_req irqsync_rstsync2_h irqsync_rstsync2_l irqsync_rstsync3_h irqsync_rstsync3_l --jobs 4 --report reports/xbench --run-dir /tmp/xbfull/r1` at commit 2f4e867507813fb13b5aeed24563eedf9477a0f4, 2026-12-17
Points: 114, 114 OK, 0 FAIL

Values in SI units (s, F, J, W); slope: d(clock-to-Q excess)/d(time) at a search's answer; conditions: how many, the best and the worst (worst-over-conditions entries).

| entry | at | Liberty | simulated | slope | error | limit | verdict | conditions |
|---|---|---|---|---|---|---|---|---|
| `(cell) leakage_power when !ACK&!ACK_S&!CLK&!REQ&!RESET_B&!SEND` | - | 1.732120e-09 | 1.732116e-09 | - | 4.120000e-15 | 3.564232e-11 | OK |  |
| `(cell) leakage_power when !ACK&!ACK_S&!CLK&!REQ&!RESET_B&SEND` | - | 1.731590e-09 | 1.731591e-09 | - | -5.200000e-16 | 3.563181e-11 | OK |  |
| `(cell) leakage_power when !ACK&!ACK_S&!CLK&!REQ&RESET_B&!SEND` | - | 1.836440e-09 | 1.836464e-09 | - | -2.386000e-14 | 3.772928e-11 | OK |  |
| `(cell) leakage_power when !ACK&!ACK_S&!CLK&!REQ&RESET_B&SEND` | - | 1.753990e-09 | 1.753999e-09 | - | -8.840000e-15 | 3.607998e-11 | OK |  |
| `(cell) leakage_power when !ACK&!ACK_S&!CLK&REQ&RESET_B&!SEND` | - | 1.822630e-09 | 1.822618e-09 | - | 1.162000e-14 | 3.745237e-11 | OK |  |
| `(cell) leakage_power when !ACK&!ACK_S&!CLK&REQ&RESET_B&SEND` | - | 1.696250e-09 | 1.696218e-09 | - | 3.218000e-14 | 3.492436e-11 | OK |  |
| `(cell) leakage_power when !ACK&!ACK_S&CLK&!REQ&!RESET_B&!SEND` | - | 1.670730e-09 | 1.670720e-09 | - | 9.960000e-15 | 3.441440e-11 | OK |  |
| `(cell) leakage_power when !ACK&!ACK_S&CLK&!REQ&!RESET_B&SEND` | - | 1.670200e-09 | 1.670195e-09 | - | 5.320000e-15 | 3.440389e-11 | OK |  |
| `(cell) leakage_power when !ACK&!ACK_S&CLK&!REQ&RESET_B&!SEND` | - | 1.449510e-09 | 1.449509e-09 | - | 8.400000e-16 | 2.999018e-11 | OK |  |
| `(cell) leakage_power when !ACK&!ACK_S&CLK&!REQ&RESET_B&SEND` | - | 1.448990e-09 | 1.448969e-09 | - | 2.072000e-14 | 2.997939e-11 | OK |  |
| `(cell) leakage_power when !ACK&!ACK_S&CLK&REQ&RESET_B&!SEND` | - | 1.471580e-09 | 1.471573e-09 | - | 7.040000e-15 | 3.043146e-11 | OK |  |
| `(cell) leakage_power when !ACK&!ACK_S&CLK&REQ&RESET_B&SEND` | - | 1.392170e-09 | 1.392172e-09 | - | -2.320000e-15 | 2.884345e-11 | OK |  |
| `(cell) leakage_power when !ACK&ACK_S&!CLK&!REQ&RESET_B&!SEND` | - | 1.800670e-09 | 1.800669e-09 | - | 5.800000e-16 | 3.701339e-11 | OK |  |
| `(cell) leakage_power when !ACK&ACK_S&!CLK&!REQ&RESET_B&SEND` | - | 1.718230e-09 | 1.718219e-09 | - | 1.108000e-14 | 3.536438e-11 | OK |  |
| `(cell) leakage_power when !ACK&ACK_S&!CLK&REQ&RESET_B&!SEND` | - | 1.786860e-09 | 1.786841e-09 | - | 1.890000e-14 | 3.673682e-11 | OK |  |
| `(cell) leakage_power when !ACK&ACK_S&!CLK&REQ&RESET_B&SEND` | - | 1.660490e-09 | 1.660486e-09 | - | 3.920000e-15 | 3.420972e-11 | OK |  |
| `(cell) leakage_power when !ACK&ACK_S&CLK&!REQ&RESET_B&!SEND` | - | 1.418980e-09 | 1.418956e-09 | - | 2.422000e-14 | 2.937912e-11 | OK |  |
| `(cell) leakage_power when !ACK&ACK_S&CLK&!REQ&RESET_B&SEND` | - | 1.418470e-09 | 1.418427e-09 | - | 4.288000e-14 | 2.936854e-11 | OK |  |
| `(cell) leakage_power when !ACK&ACK_S&CLK&REQ&RESET_B&!SEND` | - | 1.441050e-09 | 1.441052e-09 | - | -1.920000e-15 | 2.982104e-11 | OK |  |
| `(cell) leakage_power when !ACK&ACK_S&CLK&REQ&RESET_B&SEND` | - | 1.361650e-09 | 1.361619e-09 | - | 3.106000e-14 | 2.823238e-11 | OK |  |
| `(cell) leakage_power when ACK&!ACK_S&!CLK&!REQ&!RESET_B&!SEND` | - | 1.731600e-09 | 1.731565e-09 | - | 3.456000e-14 | 3.563131e-11 | OK |  |
| `(cell) leakage_power when ACK&!ACK_S&!CLK&!REQ&!RESET_B&SEND` | - | 1.731080e-09 | 1.731061e-09 | - | 1.880000e-14 | 3.562122e-11 | OK |  |
| `(cell) leakage_power when ACK&!ACK_S&!CLK&!REQ&RESET_B&!SEND` | - | 1.731790e-09 | 1.731773e-09 | - | 1.666000e-14 | 3.563547e-11 | OK |  |
| `(cell) leakage_power when ACK&!ACK_S&!CLK&!REQ&RESET_B&SEND` | - | 1.649390e-09 | 1.649390e-09 | - | 5.000000e-16 | 3.398779e-11 | OK |  |
| `(cell) leakage_power when ACK&!ACK_S&!CLK&REQ&RESET_B&!SEND` | - | 1.717950e-09 | 1.717960e-09 | - | -1.020000e-14 | 3.535920e-11 | OK |  |
| `(cell) leakage_power when ACK&!ACK_S&!CLK&REQ&RESET_B&SEND` | - | 1.591640e-09 | 1.591633e-09 | - | 7.100000e-15 | 3.283266e-11 | OK |  |
| `(cell) leakage_power when ACK&!ACK_S&CLK&!REQ&!RESET_B&!SEND` | - | 1.670210e-09 | 1.670185e-09 | - | 2.456000e-14 | 3.440371e-11 | OK |  |
| `(cell) leakage_power when ACK&!ACK_S&CLK&!REQ&!RESET_B&SEND` | - | 1.669690e-09 | 1.669681e-09 | - | 8.800000e-15 | 3.439362e-11 | OK |  |
| `(cell) leakage_power when ACK&!ACK_S&CLK&!REQ&RESET_B&!SEND` | - | 1.409550e-09 | 1.409545e-09 | - | 4.500000e-15 | 2.919091e-11 | OK |  |
| `(cell) leakage_power when ACK&!ACK_S&CLK&!REQ&RESET_B&SEND` | - | 1.409040e-09 | 1.409027e-09 | - | 1.260000e-14 | 2.918055e-11 | OK |  |
| `(cell) leakage_power when ACK&!ACK_S&CLK&REQ&RESET_B&!SEND` | - | 1.431620e-09 | 1.431609e-09 | - | 1.136000e-14 | 2.963217e-11 | OK |  |
| `(cell) leakage_power when ACK&!ACK_S&CLK&REQ&RESET_B&SEND` | - | 1.352220e-09 | 1.352209e-09 | - | 1.068000e-14 | 2.804419e-11 | OK |  |
| `(cell) leakage_power when ACK&ACK_S&!CLK&!REQ&RESET_B&!SEND` | - | 1.696020e-09 | 1.695988e-09 | - | 3.186000e-14 | 3.491976e-11 | OK |  |
| `(cell) leakage_power when ACK&ACK_S&!CLK&!REQ&RESET_B&SEND` | - | 1.613630e-09 | 1.613630e-09 | - | -4.000000e-17 | 3.327260e-11 | OK |  |
| `(cell) leakage_power when ACK&ACK_S&!CLK&REQ&RESET_B&!SEND` | - | 1.682180e-09 | 1.682170e-09 | - | 9.620000e-15 | 3.464341e-11 | OK |  |
| `(cell) leakage_power when ACK&ACK_S&!CLK&REQ&RESET_B&SEND` | - | 1.555880e-09 | 1.555872e-09 | - | 7.880000e-15 | 3.211744e-11 | OK |  |
| `(cell) leakage_power when ACK&ACK_S&CLK&!REQ&RESET_B&!SEND` | - | 1.379030e-09 | 1.378999e-09 | - | 3.062000e-14 | 2.857999e-11 | OK |  |
| `(cell) leakage_power when ACK&ACK_S&CLK&!REQ&RESET_B&SEND` | - | 1.378510e-09 | 1.378494e-09 | - | 1.552000e-14 | 2.856989e-11 | OK |  |
| `(cell) leakage_power when ACK&ACK_S&CLK&REQ&RESET_B&!SEND` | - | 1.401090e-09 | 1.401051e-09 | - | 3.870000e-14 | 2.902103e-11 | OK |  |
| `(cell) leakage_power when ACK&ACK_S&CLK&REQ&RESET_B&SEND` | - | 1.321700e-09 | 1.321687e-09 | - | 1.277600e-14 | 2.743374e-11 | OK |  |
| `(cell) cell_leakage_power` | - | 1.585160e-09 | 1.585149e-09 | - | 1.134590e-14 | 3.270297e-11 | OK |  |
| `CLK capacitance` | - | 3.097960e-15 | 3.103356e-15 | - | -5.396061e-18 | 1.131007e-16 | OK | 216; best 20 ps rise CLK=0 ACK=0 SEND=1 RESET_B=0 IQ1=0 IQ2=0 IQ3=0 = 2.469136e-15; worst 400 ps fall CLK=1 ACK=0 SEND=1 RESET_B=1 IQ1=1 IQ2=0 IQ3=0 = 3.103356e-15 |
| `CLK capacitance rise` | - | 3.093260e-15 | 3.093258e-15 | - | 2.424242e-21 | 1.127977e-16 | OK | 108; best 20 ps rise CLK=0 ACK=0 SEND=1 RESET_B=0 IQ1=0 IQ2=0 IQ3=0 = 2.469136e-15; worst 20 ps rise CLK=0 ACK=1 SEND=1 RESET_B=1 IQ1=1 IQ2=1 IQ3=1 = 3.093258e-15 |
| `CLK capacitance fall` | - | 3.097960e-15 | 3.103356e-15 | - | -5.396061e-18 | 1.131007e-16 | OK | 108; best 100 ps fall CLK=1 ACK=0 SEND=1 RESET_B=0 IQ1=0 IQ2=0 IQ3=0 = 2.513773e-15; worst 400 ps fall CLK=1 ACK=0 SEND=1 RESET_B=1 IQ1=1 IQ2=0 IQ3=0 = 3.103356e-15 |
| `CLK max_transition` | - | 4.000000e-10 | 4.000000e-10 | - | 5.169879e-26 | 2.200000e-11 | OK |  |
| `CLK minimum_period` | - | 4.843750e-10 | 4.843750e-10 | - | 0.000000e+00 | 1.953125e-11 | OK |  |
| `CLK min_pulse_width rise @ (5e-11)` | 0 | 1.137700e-10 | 1.141770e-10 | - | -4.069870e-13 | 1.070885e-11 | OK | 2; best new 1 = 1.134597e-10; worst new 0 = 1.141770e-10 |
| `CLK min_pulse_width fall @ (5e-11)` | 0 | 2.424320e-10 | 2.412720e-10 | - | 1.160050e-12 | 1.706360e-11 | OK | 2; best new 1 = 2.401119e-10; worst new 0 = 2.412720e-10 |
| `CLK internal_power rise when !RESET_B\|(!((IQ1)^(IQ2))&!((SEND)^(IQ3))) @ (4e-10)` | 2 | 2.387890e-14 | 2.387886e-14 | - | 3.950000e-20 | 1.155154e-15 | OK |  |
| `CLK internal_power fall when !RESET_B\|(!((IQ1)^(IQ2))&!((SEND)^(IQ3))) @ (4e-10)` | 2 | 3.145680e-14 | 3.136515e-14 | - | 9.164970e-17 | 1.454606e-15 | OK |  |
| `CLK internal_power fall when !(!RESET_B\|(!((IQ1)^(IQ2))&!((SEND)^(IQ3)))) @ (4e-10)` | 2 | 9.490490e-14 | 9.490679e-14 | - | -1.890000e-18 | 3.996272e-15 | OK |  |
| `ACK capacitance` | - | 5.206050e-14 | 5.205818e-14 | - | 2.318182e-18 | 1.581745e-15 | OK | 216; best 20 ps rise CLK=1 ACK=0 SEND=0 RESET_B=1 IQ1=1 IQ2=1 IQ3=0 = 4.355848e-15; worst 400 ps rise CLK=0 ACK=0 SEND=1 RESET_B=1 IQ1=0 IQ2=0 IQ3=0 = 5.205818e-14 |
| `ACK capacitance rise` | - | 5.206050e-14 | 5.205818e-14 | - | 2.318182e-18 | 1.581745e-15 | OK | 108; best 20 ps rise CLK=1 ACK=0 SEND=0 RESET_B=1 IQ1=1 IQ2=1 IQ3=0 = 4.355848e-15; worst 400 ps rise CLK=0 ACK=0 SEND=1 RESET_B=1 IQ1=0 IQ2=0 IQ3=0 = 5.205818e-14 |
| `ACK capacitance fall` | - | 4.269280e-14 | 4.269280e-14 | - | -3.030303e-21 | 1.300784e-15 | OK | 108; best 20 ps fall CLK=1 ACK=1 SEND=1 RESET_B=1 IQ1=1 IQ2=0 IQ3=0 = 4.384227e-15; worst 400 ps fall CLK=0 ACK=1 SEND=0 RESET_B=1 IQ1=1 IQ2=1 IQ3=1 = 4.269280e-14 |
| `ACK max_transition` | - | 1.945960e-10 | 1.847616e-10 | - | 9.834386e-12 | 1.123808e-11 | OK |  |
| `ACK<-CLK setup_rising constraint rise @ (3e-10, 3e-10)` | 1,1 | 4.531250e-11 | 4.446045e-11 | inf | 8.520508e-13 | 7.223022e-12 | OK |  |
| `ACK<-CLK setup_rising constraint fall @ (3e-10, 3e-10)` | 1,1 | 7.500000e-11 | 7.410156e-11 | inf | 8.984375e-13 | 8.705078e-12 | OK |  |
| `ACK<-CLK hold_rising constraint rise @ (3e-10, 3e-10)` | 1,1 | -3.593750e-11 | -3.593750e-11 | inf | 0.000000e+00 | 6.796875e-12 | OK |  |
| `ACK<-CLK hold_rising constraint fall @ (3e-10, 3e-10)` | 1,1 | -6.875000e-11 | -6.786133e-11 | inf | -8.886719e-13 | 8.393066e-12 | OK |  |
| `ACK internal_power rise when !CLK&RESET_B @ (4e-10)` | 2 | 1.797110e-14 | 1.794951e-14 | - | 2.159150e-17 | 9.179803e-16 | OK |  |
| `ACK internal_power fall when !CLK&RESET_B @ (4e-10)` | 2 | 9.372160e-14 | 9.371996e-14 | - | 1.641250e-18 | 3.948798e-15 | OK |  |
| `ACK internal_power rise when !CLK&!RESET_B @ (4e-10)` | 2 | 4.075520e-16 | 4.059442e-16 | - | 1.607780e-18 | 2.162378e-16 | OK |  |
| `ACK internal_power fall when !CLK&!RESET_B @ (4e-10)` | 2 | 8.514020e-15 | 8.515452e-15 | - | -1.432000e-18 | 5.406181e-16 | OK |  |
| `ACK internal_power rise when CLK&RESET_B @ (4e-10)` | 2 | 4.094400e-16 | 4.086144e-16 | - | 8.255850e-19 | 2.163446e-16 | OK |  |
| `ACK internal_power fall when CLK&RESET_B @ (4e-10)` | 2 | 8.518470e-15 | 8.517455e-15 | - | 1.014900e-18 | 5.406982e-16 | OK |  |
| `ACK internal_power rise when CLK&!RESET_B @ (4e-10)` | 2 | 4.073550e-16 | 4.086713e-16 | - | -1.316340e-18 | 2.163469e-16 | OK |  |
| `ACK internal_power fall when CLK&!RESET_B @ (4e-10)` | 2 | 8.513880e-15 | 8.516257e-15 | - | -2.377200e-18 | 5.406503e-16 | OK |  |
| `SEND capacitance` | - | 5.199970e-14 | 5.200008e-14 | - | -3.757576e-19 | 1.580002e-15 | OK | 216; best 20 ps rise CLK=1 ACK=0 SEND=0 RESET_B=1 IQ1=0 IQ2=1 IQ3=1 = 4.339326e-15; worst 400 ps rise CLK=0 ACK=1 SEND=0 RESET_B=1 IQ1=0 IQ2=0 IQ3=0 = 5.200008e-14 |
| `SEND capacitance rise` | - | 5.199970e-14 | 5.200008e-14 | - | -3.757576e-19 | 1.580002e-15 | OK | 108; best 20 ps rise CLK=1 ACK=0 SEND=0 RESET_B=1 IQ1=0 IQ2=1 IQ3=1 = 4.339326e-15; worst 400 ps rise CLK=0 ACK=1 SEND=0 RESET_B=1 IQ1=0 IQ2=0 IQ3=0 = 5.200008e-14 |
| `SEND capacitance fall` | - | 4.262990e-14 | 4.263152e-14 | - | -1.615152e-18 | 1.298945e-15 | OK | 108; best 20 ps fall CLK=1 ACK=1 SEND=1 RESET_B=1 IQ1=0 IQ2=0 IQ3=1 = 4.368242e-15; worst 400 ps fall CLK=0 ACK=0 SEND=1 RESET_B=1 IQ1=1 IQ2=1 IQ3=1 = 4.263152e-14 |
| `SEND max_transition` | - | 1.919260e-10 | 1.842683e-10 | - | 7.657687e-12 | 1.121342e-11 | OK |  |
| `SEND<-CLK setup_rising constraint rise @ (3e-10, 3e-10)` | 1,1 | 4.531250e-11 | 4.446045e-11 | inf | 8.520508e-13 | 7.223022e-12 | OK |  |
| `SEND<-CLK setup_rising constraint fall @ (3e-10, 3e-10)` | 1,1 | 7.968750e-11 | 7.878174e-11 | inf | 9.057617e-13 | 8.939087e-12 | OK |  |
| `SEND<-CLK hold_rising constraint rise @ (3e-10, 3e-10)` | 1,1 | -1.250000e-11 | -1.009766e-11 | 3.580000e-01 | -2.402344e-12 | 5.504883e-12 | OK |  |
| `SEND<-CLK hold_rising constraint fall @ (3e-10, 3e-10)` | 1,1 | -6.718750e-11 | -6.718750e-11 | inf | 0.000000e+00 | 8.359375e-12 | OK |  |
| `SEND internal_power rise when !CLK&RESET_B @ (4e-10)` | 2 | 1.799000e-14 | 1.798495e-14 | - | 5.049500e-18 | 9.193980e-16 | OK |  |
| `SEND internal_power fall when !CLK&RESET_B @ (4e-10)` | 2 | 9.362230e-14 | 9.362213e-14 | - | 1.697500e-19 | 3.944885e-15 | OK |  |
| `SEND internal_power rise when !CLK&!RESET_B @ (4e-10)` | 2 | 4.102050e-16 | 4.085737e-16 | - | 1.631340e-18 | 2.163429e-16 | OK |  |
| `SEND internal_power fall when !CLK&!RESET_B @ (4e-10)` | 2 | 8.499510e-15 | 8.498061e-15 | - | 1.449000e-18 | 5.399224e-16 | OK |  |
| `SEND internal_power rise when CLK&RESET_B @ (4e-10)` | 2 | 4.144660e-16 | 4.112324e-16 | - | 3.233612e-18 | 2.164493e-16 | OK |  |
| `SEND internal_power fall when CLK&RESET_B @ (4e-10)` | 2 | 8.501880e-15 | 8.500065e-15 | - | 1.815075e-18 | 5.400026e-16 | OK |  |
| `SEND internal_power rise when CLK&!RESET_B @ (4e-10)` | 2 | 4.100060e-16 | 4.112744e-16 | - | -1.268380e-18 | 2.164510e-16 | OK |  |
| `SEND internal_power fall when CLK&!RESET_B @ (4e-10)` | 2 | 8.499360e-15 | 8.498846e-15 | - | 5.136000e-19 | 5.399539e-16 | OK |  |
| `RESET_B capacitance` | - | 2.399170e-15 | 2.383250e-15 | - | 1.592000e-17 | 9.149750e-17 | OK | 216; best 20 ps rise CLK=0 ACK=1 SEND=1 RESET_B=0 IQ1=0 IQ2=0 IQ3=0 = 2.322227e-15; worst 20 ps fall CLK=0 ACK=0 SEND=0 RESET_B=1 IQ1=0 IQ2=0 IQ3=0 = 2.383250e-15 |
| `RESET_B capacitance rise` | - | 2.379110e-15 | 2.379523e-15 | - | -4.127273e-19 | 9.138568e-17 | OK | 24; best 20 ps rise CLK=0 ACK=1 SEND=1 RESET_B=0 IQ1=0 IQ2=0 IQ3=0 = 2.322227e-15; worst 20 ps rise CLK=1 ACK=0 SEND=1 RESET_B=0 IQ1=0 IQ2=0 IQ3=0 = 2.379523e-15 |
| `RESET_B capacitance fall` | - | 2.399170e-15 | 2.383250e-15 | - | 1.592000e-17 | 9.149750e-17 | OK | 192; best 20 ps fall CLK=0 ACK=1 SEND=1 RESET_B=1 IQ1=1 IQ2=1 IQ3=1 = 2.335803e-15; worst 20 ps fall CLK=0 ACK=0 SEND=0 RESET_B=1 IQ1=0 IQ2=0 IQ3=0 = 2.383250e-15 |
| `RESET_B max_transition` | - | 4.000000e-10 | 4.000000e-10 | - | 5.169879e-26 | 2.200000e-11 | OK |  |
| `RESET_B<-CLK recovery_rising constraint rise @ (3e-10, 3e-10)` | 1,1 | 3.899410e-10 | 3.892457e-10 | inf | 6.952664e-13 | 2.446229e-11 | OK |  |
| `RESET_B<-CLK removal_rising constraint rise @ (3e-10, 3e-10)` | 1,1 | -3.881840e-10 | -3.888779e-10 | - | 6.938937e-13 | 2.444389e-11 | OK |  |
| `RESET_B min_pulse_width fall @ (5e-11)` | 0 | 2.250980e-10 | 2.290634e-10 | - | -3.965380e-12 | 1.645317e-11 | OK | 2; best CLK=1 = 1.769470e-10; worst CLK=0 = 2.290634e-10 |
| `RESET_B internal_power rise when !CLK&!IQ1&!IQ2&!IQ3 @ (4e-10)` | 2 | 4.443110e-14 | 4.443179e-14 | - | -6.940000e-19 | 1.977272e-15 | OK |  |
| `RESET_B internal_power fall when !CLK&!IQ1&!IQ2&!IQ3 @ (4e-10)` | 2 | 8.530500e-14 | 8.531305e-14 | - | -8.052000e-18 | 3.612522e-15 | OK |  |
| `RESET_B internal_power rise when CLK&!IQ1&!IQ2&!IQ3 @ (4e-10)` | 2 | 1.850680e-16 | 2.350610e-16 | - | -4.999298e-17 | 2.094024e-16 | OK |  |
| `RESET_B internal_power fall when CLK&!IQ1&!IQ2&!IQ3 @ (4e-10)` | 2 | 1.874490e-14 | 1.874311e-14 | - | 1.791000e-18 | 9.497244e-16 | OK |  |
| `ACK_S max_capacitance` | - | 1.000000e-13 | 1.000000e-13 | - | 0.000000e+00 | 5.100000e-15 | OK |  |
| `ACK_S<-CLK rising_edge delay rise @ (4e-10, 1e-13)` | 2,3 | 5.711000e-10 | 5.702900e-10 | - | 8.100000e-13 | 1.910870e-11 | OK |  |
| `ACK_S<-CLK rising_edge transition rise @ (4e-10, 1e-13)` | 2,3 | 3.921000e-10 | 3.920000e-10 | - | 1.000000e-13 | 1.276000e-11 | OK |  |
| `ACK_S<-CLK rising_edge delay fall @ (4e-10, 1e-13)` | 2,3 | 5.082000e-10 | 5.078333e-10 | - | 3.666667e-13 | 1.723500e-11 | OK |  |
| `ACK_S<-CLK rising_edge transition fall @ (4e-10, 1e-13)` | 2,3 | 3.230000e-10 | 3.230000e-10 | - | 1.033976e-24 | 1.069000e-11 | OK |  |
| `ACK_S<-RESET_B clear delay fall @ (2e-11, 1e-15)` | 0,0 | 3.183100e-10 | 3.183000e-10 | - | 1.000000e-14 | 1.154900e-11 | OK | 2; best CLK=1 = 2.758400e-10; worst CLK=0 = 3.183000e-10 |
| `ACK_S<-RESET_B clear transition fall @ (2e-11, 1e-15)` | 0,0 | 2.476000e-11 | 2.480000e-11 | - | -4.000000e-14 | 1.744000e-12 | OK | 2; best CLK=1 = 2.465000e-11; worst CLK=0 = 2.480000e-11 |
| `ACK_S<-CLK internal_power rise @ (4e-10, 1e-13)` | 2,3 | 4.160380e-14 | 4.143216e-14 | - | 1.716400e-16 | 1.857286e-15 | OK |  |
| `ACK_S<-CLK internal_power fall @ (4e-10, 1e-13)` | 2,3 | 3.969930e-14 | 3.959815e-14 | - | 1.011480e-16 | 1.783926e-15 | OK |  |
| `ACK_S<-RESET_B internal_power fall @ (2e-11, 1e-15)` | 0,0 | 1.873500e-13 | 1.873806e-13 | - | -3.060000e-17 | 7.695224e-15 | OK | 2; best CLK=1 = 1.428966e-13; worst CLK=0 = 1.873806e-13 |
| `REQ max_capacitance` | - | 1.000000e-13 | 1.000000e-13 | - | 0.000000e+00 | 5.100000e-15 | OK |  |
| `REQ<-CLK rising_edge delay rise @ (4e-10, 1e-13)` | 2,3 | 5.690830e-10 | 5.682767e-10 | - | 8.063333e-13 | 1.904830e-11 | OK |  |
| `REQ<-CLK rising_edge transition rise @ (4e-10, 1e-13)` | 2,3 | 3.908900e-10 | 3.908300e-10 | - | 6.000000e-14 | 1.272490e-11 | OK |  |
| `REQ<-CLK rising_edge delay fall @ (4e-10, 1e-13)` | 2,3 | 5.043830e-10 | 5.039800e-10 | - | 4.030000e-13 | 1.711940e-11 | OK |  |
| `REQ<-CLK rising_edge transition fall @ (4e-10, 1e-13)` | 2,3 | 3.219900e-10 | 3.218900e-10 | - | 1.000000e-13 | 1.065670e-11 | OK |  |
| `REQ<-RESET_B clear delay fall @ (2e-11, 1e-15)` | 0,0 | 3.185400e-10 | 3.185900e-10 | - | -5.000000e-14 | 1.155770e-11 | OK | 2; best CLK=1 = 2.680400e-10; worst CLK=0 = 3.185900e-10 |
| `REQ<-RESET_B clear transition fall @ (2e-11, 1e-15)` | 0,0 | 2.306000e-11 | 2.316000e-11 | - | -1.000000e-13 | 1.694800e-12 | OK | 2; best CLK=1 = 2.308000e-11; worst CLK=0 = 2.316000e-11 |
| `REQ<-CLK internal_power rise @ (4e-10, 1e-13)` | 2,3 | 4.163020e-14 | 4.143612e-14 | - | 1.940800e-16 | 1.857445e-15 | OK |  |
| `REQ<-CLK internal_power fall @ (4e-10, 1e-13)` | 2,3 | 3.909590e-14 | 3.901748e-14 | - | 7.841600e-17 | 1.760699e-15 | OK |  |
| `REQ<-RESET_B internal_power fall @ (2e-11, 1e-15)` | 0,0 | 1.079750e-13 | 1.080004e-13 | - | -2.542000e-17 | 4.520017e-15 | OK | 2; best CLK=1 = 7.590053e-14; worst CLK=0 = 1.080004e-13 |
