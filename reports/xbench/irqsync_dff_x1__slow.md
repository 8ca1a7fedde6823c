# Independent bench, fixed list: irqsync_dff_x1 at slow

Liberty: `cells/irqsync_dff_x1/irqsync_dff_x1__slow_1p08V_125C.lib`
sha256: `6cd22da26a4dc3a0fde9d2505196d00e1d1007688eb7ea242e707ec61bb50e7a`
Run: `python -m irqsync.verify.xbench --cells irqsync_dff_x1 irqsync_dff_x2 irqsync_redge irqsync_reqack_ack irqsync_reqack_req irqsync_rstsync2_h irqsync_rstsync2_l irqsync_rstsync3_h irqsync_rstsync3_l --jobs 4 --report reports/xbench --run-dir /tmp/xbfull/r1` at commit 2f4e867507813fb13b5aeed24563eedf9477a0f4, 2026-12-17
Points: 38, 38 OK, 0 FAIL

Values in SI units (s, F, J, W); slope: d(clock-to-Q excess)/d(time) at a search's answer; conditions: how many, the best and the worst (worst-over-conditions entries).

| entry | at | Liberty | simulated | slope | error | limit | verdict | conditions |
|---|---|---|---|---|---|---|---|---|
| `(cell) leakage_power when !CLK&!D&!Q` | - | 1.579300e-09 | 1.579317e-09 | - | -1.748000e-14 | 3.258635e-11 | OK |  |
| `(cell) leakage_power when !CLK&!D&Q` | - | 1.783980e-09 | 1.783977e-09 | - | 2.520000e-15 | 3.667955e-11 | OK |  |
| `(cell) leakage_power when !CLK&D&!Q` | - | 2.042490e-09 | 2.042501e-09 | - | -1.140000e-14 | 4.185003e-11 | OK |  |
| `(cell) leakage_power when !CLK&D&Q` | - | 1.822830e-09 | 1.822839e-09 | - | -9.120000e-15 | 3.745678e-11 | OK |  |
| `(cell) leakage_power when CLK&!D&!Q` | - | 1.523990e-09 | 1.524006e-09 | - | -1.636000e-14 | 3.148013e-11 | OK |  |
| `(cell) leakage_power when CLK&!D&Q` | - | 2.189270e-09 | 2.189272e-09 | - | -2.320000e-15 | 4.478545e-11 | OK |  |
| `(cell) leakage_power when CLK&D&!Q` | - | 2.068910e-09 | 2.068919e-09 | - | -9.280000e-15 | 4.237839e-11 | OK |  |
| `(cell) leakage_power when CLK&D&Q` | - | 1.809660e-09 | 1.809651e-09 | - | 8.760000e-15 | 3.719302e-11 | OK |  |
| `(cell) cell_leakage_power` | - | 1.852560e-09 | 1.852561e-09 | - | -5.850000e-16 | 3.805121e-11 | OK |  |
| `CLK capacitance` | - | 3.361650e-15 | 3.363194e-15 | - | -1.544444e-18 | 1.208958e-16 | OK | 24; best 20 ps rise CLK=0 D=0 IQ1=1 = 3.267769e-15; worst 20 ps fall CLK=1 D=0 IQ1=1 = 3.363194e-15 |
| `CLK capacitance rise` | - | 3.349560e-15 | 3.352704e-15 | - | -3.143704e-18 | 1.205811e-16 | OK | 12; best 20 ps rise CLK=0 D=0 IQ1=1 = 3.267769e-15; worst 400 ps rise CLK=0 D=1 IQ1=0 = 3.352704e-15 |
| `CLK capacitance fall` | - | 3.361650e-15 | 3.363194e-15 | - | -1.544444e-18 | 1.208958e-16 | OK | 12; best 100 ps fall CLK=1 D=1 IQ1=0 = 3.335185e-15; worst 20 ps fall CLK=1 D=0 IQ1=1 = 3.363194e-15 |
| `CLK max_transition` | - | 4.000000e-10 | 4.000000e-10 | - | 5.169879e-26 | 2.200000e-11 | OK |  |
| `CLK minimum_period` | - | 3.541670e-10 | 3.608402e-10 | - | -6.673180e-12 | 1.582521e-11 | OK |  |
| `CLK min_pulse_width rise @ (5e-11)` | 0 | 1.428220e-10 | 1.423179e-10 | - | 5.041130e-13 | 1.214522e-11 | OK | 2; best new 1 = 1.326483e-10; worst new 0 = 1.423179e-10 |
| `CLK min_pulse_width fall @ (5e-11)` | 0 | 1.857100e-10 | 1.846386e-10 | - | 1.071422e-12 | 1.439586e-11 | OK | 2; best new 1 = 1.653530e-10; worst new 0 = 1.846386e-10 |
| `CLK internal_power rise when !((D)^(IQ1)) @ (4e-10)` | 2 | 6.029140e-15 | 6.027448e-15 | - | 1.692400e-18 | 4.410979e-16 | OK |  |
| `CLK internal_power fall when !((D)^(IQ1)) @ (4e-10)` | 2 | 9.370110e-15 | 9.370112e-15 | - | -2.400000e-21 | 5.748045e-16 | OK |  |
| `CLK internal_power fall when !(!((D)^(IQ1))) @ (4e-10)` | 2 | 1.882540e-14 | 1.882602e-14 | - | -6.200000e-19 | 9.530408e-16 | OK |  |
| `D capacitance` | - | 3.220280e-14 | 3.220769e-14 | - | -4.885185e-18 | 9.862306e-16 | OK | 24; best 20 ps fall CLK=1 D=1 IQ1=0 = 4.256093e-15; worst 400 ps rise CLK=0 D=0 IQ1=0 = 3.220769e-14 |
| `D capacitance rise` | - | 3.220280e-14 | 3.220769e-14 | - | -4.885185e-18 | 9.862306e-16 | OK | 12; best 20 ps rise CLK=1 D=0 IQ1=1 = 4.336370e-15; worst 400 ps rise CLK=0 D=0 IQ1=0 = 3.220769e-14 |
| `D capacitance fall` | - | 2.783110e-14 | 2.783111e-14 | - | -1.111111e-20 | 8.549333e-16 | OK | 12; best 20 ps fall CLK=1 D=1 IQ1=0 = 4.256093e-15; worst 400 ps fall CLK=0 D=1 IQ1=1 = 2.783111e-14 |
| `D max_transition` | - | 3.370730e-10 | 3.384641e-10 | - | -1.391116e-12 | 1.892321e-11 | OK |  |
| `D<-CLK setup_rising constraint rise @ (3e-10, 3e-10)` | 1,1 | 9.531250e-11 | 9.531250e-11 | inf | 0.000000e+00 | 9.765625e-12 | OK |  |
| `D<-CLK setup_rising constraint fall @ (3e-10, 3e-10)` | 1,1 | 1.515630e-10 | 1.505449e-10 | 4.301000e+00 | 1.018067e-12 | 1.264350e-11 | OK |  |
| `D<-CLK hold_rising constraint rise @ (3e-10, 3e-10)` | 1,1 | -3.125000e-12 | -1.552734e-12 | 4.200000e-01 | -1.572266e-12 | 5.077637e-12 | OK |  |
| `D<-CLK hold_rising constraint fall @ (3e-10, 3e-10)` | 1,1 | -1.140620e-10 | -1.140620e-10 | inf | 0.000000e+00 | 1.070310e-11 | OK |  |
| `D internal_power rise when !CLK @ (4e-10)` | 2 | 2.913720e-15 | 2.911394e-15 | - | 2.326200e-18 | 3.164558e-16 | OK |  |
| `D internal_power fall when !CLK @ (4e-10)` | 2 | 3.517470e-14 | 3.517360e-14 | - | 1.098000e-18 | 1.606944e-15 | OK |  |
| `D internal_power rise when CLK @ (4e-10)` | 2 | -1.024940e-15 | -1.026073e-15 | - | 1.133440e-18 | 2.410429e-16 | OK |  |
| `D internal_power fall when CLK @ (4e-10)` | 2 | 4.062800e-15 | 4.061745e-15 | - | 1.055000e-18 | 3.624698e-16 | OK |  |
| `Q max_capacitance` | - | 4.076680e-14 | 4.110392e-14 | - | -3.371209e-16 | 2.155196e-15 | OK |  |
| `Q<-CLK rising_edge delay rise @ (4e-10, 1e-13)` | 2,3 | 1.030700e-09 | 1.030090e-09 | - | 6.100000e-13 | 3.290270e-11 | OK |  |
| `Q<-CLK rising_edge transition rise @ (4e-10, 1e-13)` | 2,3 | 9.386200e-10 | 9.386000e-10 | - | 2.000000e-14 | 2.915800e-11 | OK |  |
| `Q<-CLK rising_edge delay fall @ (4e-10, 1e-13)` | 2,3 | 9.328470e-10 | 9.326333e-10 | - | 2.136667e-13 | 2.997900e-11 | OK |  |
| `Q<-CLK rising_edge transition fall @ (4e-10, 1e-13)` | 2,3 | 7.859500e-10 | 7.859000e-10 | - | 5.000000e-14 | 2.457700e-11 | OK |  |
| `Q<-CLK internal_power rise @ (4e-10, 1e-13)` | 2,3 | 1.375060e-14 | 1.373868e-14 | - | 1.192000e-17 | 7.495472e-16 | OK |  |
| `Q<-CLK internal_power fall @ (4e-10, 1e-13)` | 2,3 | 1.336910e-14 | 1.334416e-14 | - | 2.494400e-17 | 7.337662e-16 | OK |  |
