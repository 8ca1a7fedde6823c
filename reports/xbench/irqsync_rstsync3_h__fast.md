# Independent bench, fixed list: irqsync_rstsync3_h at fast

Liberty: `cells/irqsync_rstsync3_h/irqsync_rstsync3_h__fast_1p32V_m40C.lib`
sha256: `bc7516d6cd91da4f5b90ed3b922e680ae2ce74362246a757f7fdd9d78812410f`
Run: `python -m irqsync.verify.xbench --cells irqsync_dff_x1 irqsync_dff_x2 irqsync_redge irqsync_reqack_ack irqsync_reqack_req irqsync_rstsync2_h irqsync_rstsync2_l irqsync_rstsync3_h irqsync_rstsync3_l --jobs 4 --report reports/xbench --run-dir /tmp/xbfull/r1` at commit 2f4e867507813fb13b5aeed24563eedf9477a0f4, 2026-12-17
Points: 35, 35 OK, 0 FAIL

Values in SI units (s, F, J, W); slope: d(clock-to-Q excess)/d(time) at a search's answer; conditions: how many, the best and the worst (worst-over-conditions entries).

| entry | at | Liberty | simulated | slope | error | limit | verdict | conditions |
|---|---|---|---|---|---|---|---|---|
| `(cell) leakage_power when !CLK&!RST&!RST_SYNC` | - | 1.848420e-09 | 1.848438e-09 | - | -1.824000e-14 | 3.796876e-11 | OK |  |
| `(cell) leakage_power when !CLK&!RST&RST_SYNC` | - | 1.841440e-09 | 1.841431e-09 | - | 8.760000e-15 | 3.782862e-11 | OK |  |
| `(cell) leakage_power when !CLK&RST&RST_SYNC` | - | 1.504220e-09 | 1.504195e-09 | - | 2.456000e-14 | 3.108391e-11 | OK |  |
| `(cell) leakage_power when CLK&!RST&!RST_SYNC` | - | 1.430840e-09 | 1.430831e-09 | - | 8.840000e-15 | 2.961662e-11 | OK |  |
| `(cell) leakage_power when CLK&!RST&RST_SYNC` | - | 1.449550e-09 | 1.449543e-09 | - | 6.960000e-15 | 2.999086e-11 | OK |  |
| `(cell) leakage_power when CLK&RST&RST_SYNC` | - | 1.442780e-09 | 1.442780e-09 | - | 2.000000e-16 | 2.985560e-11 | OK |  |
| `(cell) cell_leakage_power` | - | 1.586210e-09 | 1.586203e-09 | - | 6.846667e-15 | 3.272406e-11 | OK |  |
| `CLK capacitance` | - | 3.128930e-15 | 3.133061e-15 | - | -4.130606e-18 | 1.139918e-16 | OK | 30; best 20 ps fall CLK=1 RST=1 IQ1=1 IQ2=1 IQ3=1 = 2.534106e-15; worst 400 ps fall CLK=1 RST=0 IQ1=0 IQ2=0 IQ3=0 = 3.133061e-15 |
| `CLK capacitance rise` | - | 3.123310e-15 | 3.123311e-15 | - | -6.060606e-22 | 1.136993e-16 | OK | 15; best 100 ps rise CLK=0 RST=1 IQ1=1 IQ2=1 IQ3=1 = 2.538871e-15; worst 20 ps rise CLK=0 RST=0 IQ1=0 IQ2=0 IQ3=1 = 3.123311e-15 |
| `CLK capacitance fall` | - | 3.128930e-15 | 3.133061e-15 | - | -4.130606e-18 | 1.139918e-16 | OK | 15; best 20 ps fall CLK=1 RST=1 IQ1=1 IQ2=1 IQ3=1 = 2.534106e-15; worst 400 ps fall CLK=1 RST=0 IQ1=0 IQ2=0 IQ3=0 = 3.133061e-15 |
| `CLK max_transition` | - | 4.000000e-10 | 4.000000e-10 | - | 5.169879e-26 | 2.200000e-11 | OK |  |
| `CLK minimum_period` | - | 4.804690e-10 | 4.781710e-10 | - | 2.297974e-12 | 1.934513e-11 | OK |  |
| `CLK min_pulse_width rise @ (5e-11)` | 0 | 1.137700e-10 | 1.134597e-10 | - | 3.103073e-13 | 1.067298e-11 | OK | 1; best release = 1.134597e-10; worst release = 1.134597e-10 |
| `CLK min_pulse_width fall @ (5e-11)` | 0 | 2.424320e-10 | 2.412720e-10 | - | 1.160050e-12 | 1.706360e-11 | OK | 1; best release = 2.412720e-10; worst release = 2.412720e-10 |
| `CLK internal_power rise when RST\|(!((IQ2)^(IQ3))) @ (4e-10)` | 2 | 2.889250e-14 | 2.889076e-14 | - | 1.742500e-18 | 1.355630e-15 | OK |  |
| `CLK internal_power fall when RST\|(!((IQ2)^(IQ3))) @ (4e-10)` | 2 | 4.987620e-14 | 4.973644e-14 | - | 1.397616e-16 | 2.189458e-15 | OK |  |
| `CLK internal_power fall when !(RST\|(!((IQ2)^(IQ3)))) @ (4e-10)` | 2 | 8.124670e-14 | 8.124917e-14 | - | -2.468000e-18 | 3.449967e-15 | OK |  |
| `RST capacitance` | - | 1.212230e-14 | 1.213394e-14 | - | -1.163939e-17 | 3.840182e-16 | OK | 30; best 20 ps fall CLK=1 RST=1 IQ1=1 IQ2=1 IQ3=1 = 9.961061e-15; worst 400 ps rise CLK=0 RST=0 IQ1=0 IQ2=0 IQ3=0 = 1.213394e-14 |
| `RST capacitance rise` | - | 1.212230e-14 | 1.213394e-14 | - | -1.163939e-17 | 3.840182e-16 | OK | 24; best 100 ps rise CLK=1 RST=0 IQ1=1 IQ2=1 IQ3=1 = 1.010235e-14; worst 400 ps rise CLK=0 RST=0 IQ1=0 IQ2=0 IQ3=0 = 1.213394e-14 |
| `RST capacitance fall` | - | 1.161820e-14 | 1.161856e-14 | - | -3.606061e-19 | 3.685568e-16 | OK | 6; best 20 ps fall CLK=1 RST=1 IQ1=1 IQ2=1 IQ3=1 = 9.961061e-15; worst 20 ps fall CLK=0 RST=1 IQ1=1 IQ2=1 IQ3=1 = 1.161856e-14 |
| `RST max_transition` | - | 4.000000e-10 | 4.000000e-10 | - | 5.169879e-26 | 2.200000e-11 | OK |  |
| `RST<-CLK recovery_rising constraint fall @ (3e-10, 3e-10)` | 1,1 | 3.430660e-10 | 3.417487e-10 | inf | 1.317291e-12 | 2.208744e-11 | OK |  |
| `RST<-CLK removal_rising constraint fall @ (3e-10, 3e-10)` | 1,1 | -3.416990e-10 | -3.410414e-10 | - | -6.575773e-13 | 2.205207e-11 | OK |  |
| `RST min_pulse_width rise @ (5e-11)` | 0 | 2.229170e-10 | 2.234818e-10 | - | -5.647789e-13 | 1.617409e-11 | OK | 2; best CLK=1 = 1.619209e-10; worst CLK=0 = 2.234818e-10 |
| `RST internal_power rise when !CLK&IQ1&IQ2&IQ3 @ (4e-10)` | 2 | 9.502610e-14 | 9.502192e-14 | - | 4.184000e-18 | 4.000877e-15 | OK |  |
| `RST internal_power fall when !CLK&IQ1&IQ2&IQ3 @ (4e-10)` | 2 | 8.254830e-14 | 8.254831e-14 | - | -1.200000e-20 | 3.501932e-15 | OK |  |
| `RST internal_power rise when CLK&IQ1&IQ2&IQ3 @ (4e-10)` | 2 | -2.277150e-15 | -2.276881e-15 | - | -2.688000e-19 | 2.910752e-16 | OK |  |
| `RST internal_power fall when CLK&IQ1&IQ2&IQ3 @ (4e-10)` | 2 | 2.282900e-15 | 2.283745e-15 | - | -8.452000e-19 | 2.913498e-16 | OK |  |
| `RST_SYNC max_capacitance` | - | 1.000000e-13 | 1.000000e-13 | - | 0.000000e+00 | 5.100000e-15 | OK |  |
| `RST_SYNC<-CLK rising_edge delay fall @ (4e-10, 1e-13)` | 2,3 | 5.055000e-10 | 5.051333e-10 | - | 3.666667e-13 | 1.715400e-11 | OK |  |
| `RST_SYNC<-CLK rising_edge transition fall @ (4e-10, 1e-13)` | 2,3 | 3.221000e-10 | 3.220000e-10 | - | 1.000000e-13 | 1.066000e-11 | OK |  |
| `RST_SYNC<-RST preset delay rise @ (2e-11, 1e-15)` | 0,0 | 2.208900e-10 | 2.209000e-10 | - | -1.000000e-14 | 8.627000e-12 | OK | 2; best CLK=1 = 1.552000e-10; worst CLK=0 = 2.209000e-10 |
| `RST_SYNC<-RST preset transition rise @ (2e-11, 1e-15)` | 0,0 | 2.691000e-11 | 2.710000e-11 | - | -1.900000e-13 | 1.813000e-12 | OK | 2; best CLK=0 = 2.570000e-11; worst CLK=1 = 2.710000e-11 |
| `RST_SYNC<-CLK internal_power fall @ (4e-10, 1e-13)` | 2,3 | 3.931240e-14 | 3.922657e-14 | - | 8.582800e-17 | 1.769063e-15 | OK |  |
| `RST_SYNC<-RST internal_power rise @ (2e-11, 1e-15)` | 0,0 | 2.677750e-13 | 2.676630e-13 | - | 1.120000e-16 | 1.090652e-14 | OK | 2; best CLK=1 = 1.688504e-13; worst CLK=0 = 2.676630e-13 |
