# Independent bench, fixed list: irqsync_dff_x1 at typ

Liberty: `cells/irqsync_dff_x1/irqsync_dff_x1__typ_1p20V_25C.lib`
sha256: `895cfa06ad433fa77191e65d78b5dd570a356abd93ec41721fc1d9ac1290ddfe`
Run: `python -m irqsync.verify.xbench --cells irqsync_dff_x1 irqsync_dff_x2 irqsync_redge irqsync_reqack_ack irqsync_reqack_req irqsync_rstsync2_h irqsync_rstsync2_l irqsync_rstsync3_h irqsync_rstsync3_l --jobs 4 --report reports/xbench --run-dir /tmp/xbfull/r1` at commit 2f4e867507813fb13b5aeed24563eedf9477a0f4, 2026-12-17
Points: 38, 38 OK, 0 FAIL

Values in SI units (s, F, J, W); slope: d(clock-to-Q excess)/d(time) at a search's answer; conditions: how many, the best and the worst (worst-over-conditions entries).

| entry | at | Liberty | simulated | slope | error | limit | verdict | conditions |
|---|---|---|---|---|---|---|---|---|
| `(cell) leakage_power when !CLK&!D&!Q` | - | 3.230650e-10 | 3.230675e-10 | - | -2.480000e-15 | 7.461350e-12 | OK |  |
| `(cell) leakage_power when !CLK&!D&Q` | - | 3.393920e-10 | 3.394007e-10 | - | -8.680000e-15 | 7.788014e-12 | OK |  |
| `(cell) leakage_power when !CLK&D&!Q` | - | 3.472020e-10 | 3.472039e-10 | - | -1.920000e-15 | 7.944078e-12 | OK |  |
| `(cell) leakage_power when !CLK&D&Q` | - | 2.894610e-10 | 2.894620e-10 | - | -9.600000e-16 | 6.789239e-12 | OK |  |
| `(cell) leakage_power when CLK&!D&!Q` | - | 2.785460e-10 | 2.785590e-10 | - | -1.300000e-14 | 6.571180e-12 | OK |  |
| `(cell) leakage_power when CLK&!D&Q` | - | 3.582140e-10 | 3.582146e-10 | - | -6.400000e-16 | 8.164293e-12 | OK |  |
| `(cell) leakage_power when CLK&D&!Q` | - | 3.421070e-10 | 3.421242e-10 | - | -1.720000e-14 | 7.842484e-12 | OK |  |
| `(cell) leakage_power when CLK&D&Q` | - | 2.710010e-10 | 2.710058e-10 | - | -4.840000e-15 | 6.420117e-12 | OK |  |
| `(cell) cell_leakage_power` | - | 3.186240e-10 | 3.186297e-10 | - | -5.715000e-15 | 7.372594e-12 | OK |  |
| `CLK capacitance` | - | 3.512750e-15 | 3.512833e-15 | - | -8.333333e-20 | 1.253850e-16 | OK | 24; best 20 ps rise CLK=0 D=0 IQ1=1 = 3.414642e-15; worst 20 ps fall CLK=1 D=1 IQ1=0 = 3.512833e-15 |
| `CLK capacitance rise` | - | 3.505340e-15 | 3.508567e-15 | - | -3.226667e-18 | 1.252570e-16 | OK | 12; best 20 ps rise CLK=0 D=0 IQ1=1 = 3.414642e-15; worst 400 ps rise CLK=0 D=1 IQ1=0 = 3.508567e-15 |
| `CLK capacitance fall` | - | 3.512750e-15 | 3.512833e-15 | - | -8.333333e-20 | 1.253850e-16 | OK | 12; best 100 ps fall CLK=1 D=0 IQ1=0 = 3.486817e-15; worst 20 ps fall CLK=1 D=1 IQ1=0 = 3.512833e-15 |
| `CLK max_transition` | - | 4.000000e-10 | 4.000000e-10 | - | 5.169879e-26 | 2.200000e-11 | OK |  |
| `CLK minimum_period` | - | 2.382810e-10 | 2.433648e-10 | - | -5.083825e-12 | 1.230094e-11 | OK |  |
| `CLK min_pulse_width rise @ (5e-11)` | 0 | 9.301760e-11 | 9.357345e-11 | - | -5.558467e-13 | 9.678672e-12 | OK | 2; best new 1 = 8.764496e-11; worst new 0 = 9.357345e-11 |
| `CLK min_pulse_width fall @ (5e-11)` | 0 | 1.220700e-10 | 1.219758e-10 | - | 9.416927e-14 | 1.109879e-11 | OK | 2; best new 1 = 1.125124e-10; worst new 0 = 1.219758e-10 |
| `CLK internal_power rise when !((D)^(IQ1)) @ (4e-10)` | 2 | 7.843280e-15 | 7.842846e-15 | - | 4.340000e-19 | 5.137138e-16 | OK |  |
| `CLK internal_power fall when !((D)^(IQ1)) @ (4e-10)` | 2 | 1.229950e-14 | 1.229946e-14 | - | 4.000000e-20 | 6.919784e-16 | OK |  |
| `CLK internal_power fall when !(!((D)^(IQ1))) @ (4e-10)` | 2 | 2.512070e-14 | 2.512146e-14 | - | -7.600000e-19 | 1.204858e-15 | OK |  |
| `D capacitance` | - | 4.241560e-14 | 4.242067e-14 | - | -5.066667e-18 | 1.292620e-15 | OK | 24; best 20 ps fall CLK=1 D=1 IQ1=0 = 4.251950e-15; worst 400 ps rise CLK=0 D=0 IQ1=0 = 4.242067e-14 |
| `D capacitance rise` | - | 4.241560e-14 | 4.242067e-14 | - | -5.066667e-18 | 1.292620e-15 | OK | 12; best 20 ps rise CLK=1 D=0 IQ1=0 = 4.373275e-15; worst 400 ps rise CLK=0 D=0 IQ1=0 = 4.242067e-14 |
| `D capacitance fall` | - | 3.418340e-14 | 3.418342e-14 | - | -1.666667e-20 | 1.045502e-15 | OK | 12; best 20 ps fall CLK=1 D=1 IQ1=0 = 4.251950e-15; worst 400 ps fall CLK=0 D=1 IQ1=1 = 3.418342e-14 |
| `D max_transition` | - | 2.325180e-10 | 2.268063e-10 | - | 5.711710e-12 | 1.334031e-11 | OK |  |
| `D<-CLK setup_rising constraint rise @ (3e-10, 3e-10)` | 1,1 | 1.078130e-10 | 1.059136e-10 | inf | 1.899416e-12 | 1.029568e-11 | OK |  |
| `D<-CLK setup_rising constraint fall @ (3e-10, 3e-10)` | 1,1 | 1.406250e-10 | 1.396240e-10 | inf | 1.000977e-12 | 1.198120e-11 | OK |  |
| `D<-CLK hold_rising constraint rise @ (3e-10, 3e-10)` | 1,1 | -4.531250e-11 | -4.360840e-11 | 2.800000e-01 | -1.704102e-12 | 8.966134e-12 | OK |  |
| `D<-CLK hold_rising constraint fall @ (3e-10, 3e-10)` | 1,1 | -1.218750e-10 | -1.209033e-10 | inf | -9.716797e-13 | 1.104517e-11 | OK |  |
| `D internal_power rise when !CLK @ (4e-10)` | 2 | 7.473940e-15 | 7.471062e-15 | - | 2.878000e-18 | 4.988425e-16 | OK |  |
| `D internal_power fall when !CLK @ (4e-10)` | 2 | 5.687440e-14 | 5.687304e-14 | - | 1.360000e-18 | 2.474922e-15 | OK |  |
| `D internal_power rise when CLK @ (4e-10)` | 2 | -9.679490e-16 | -9.693372e-16 | - | 1.388200e-18 | 2.387735e-16 | OK |  |
| `D internal_power fall when CLK @ (4e-10)` | 2 | 5.479120e-15 | 5.477862e-15 | - | 1.258000e-18 | 4.191145e-16 | OK |  |
| `Q max_capacitance` | - | 6.468930e-14 | 6.499297e-14 | - | -3.036725e-16 | 3.349649e-15 | OK |  |
| `Q<-CLK rising_edge delay rise @ (4e-10, 1e-13)` | 2,3 | 6.782570e-10 | 6.773700e-10 | - | 8.870000e-13 | 2.232110e-11 | OK |  |
| `Q<-CLK rising_edge transition rise @ (4e-10, 1e-13)` | 2,3 | 6.081700e-10 | 6.081000e-10 | - | 7.000000e-14 | 1.924300e-11 | OK |  |
| `Q<-CLK rising_edge delay fall @ (4e-10, 1e-13)` | 2,3 | 5.946370e-10 | 5.942333e-10 | - | 4.036667e-13 | 1.982700e-11 | OK |  |
| `Q<-CLK rising_edge transition fall @ (4e-10, 1e-13)` | 2,3 | 4.724100e-10 | 4.724000e-10 | - | 1.000000e-14 | 1.517200e-11 | OK |  |
| `Q<-CLK internal_power rise @ (4e-10, 1e-13)` | 2,3 | 1.768320e-14 | 1.764120e-14 | - | 4.200000e-17 | 9.056480e-16 | OK |  |
| `Q<-CLK internal_power fall @ (4e-10, 1e-13)` | 2,3 | 1.701230e-14 | 1.697508e-14 | - | 3.722000e-17 | 8.790032e-16 | OK |  |
