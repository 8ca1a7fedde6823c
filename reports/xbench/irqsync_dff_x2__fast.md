# Independent bench, fixed list: irqsync_dff_x2 at fast

Liberty: `cells/irqsync_dff_x2/irqsync_dff_x2__fast_1p32V_m40C.lib`
sha256: `11b111a7c4b39da039b6bded9d8bffbac2b084ff4c8a8302384c577c42d922f0`
Run: `python -m irqsync.verify.xbench --cells irqsync_dff_x1 irqsync_dff_x2 irqsync_redge irqsync_reqack_ack irqsync_reqack_req irqsync_rstsync2_h irqsync_rstsync2_l irqsync_rstsync3_h irqsync_rstsync3_l --jobs 4 --report reports/xbench --run-dir /tmp/xbfull/r1` at commit 2f4e867507813fb13b5aeed24563eedf9477a0f4, 2026-12-17
Points: 38, 38 OK, 0 FAIL

Values in SI units (s, F, J, W); slope: d(clock-to-Q excess)/d(time) at a search's answer; conditions: how many, the best and the worst (worst-over-conditions entries).

| entry | at | Liberty | simulated | slope | error | limit | verdict | conditions |
|---|---|---|---|---|---|---|---|---|
| `(cell) leakage_power when !CLK&!D&!Q` | - | 7.413760e-10 | 7.400724e-10 | - | 1.303612e-12 | 1.580145e-11 | OK |  |
| `(cell) leakage_power when !CLK&!D&Q` | - | 6.789910e-10 | 6.814619e-10 | - | -2.470880e-12 | 1.462924e-11 | OK |  |
| `(cell) leakage_power when !CLK&D&!Q` | - | 6.568230e-10 | 6.598054e-10 | - | -2.982432e-12 | 1.419611e-11 | OK |  |
| `(cell) leakage_power when !CLK&D&Q` | - | 5.505150e-10 | 5.523015e-10 | - | -1.786464e-12 | 1.204603e-11 | OK |  |
| `(cell) leakage_power when CLK&!D&!Q` | - | 5.694710e-10 | 5.690949e-10 | - | 3.761000e-13 | 1.238190e-11 | OK |  |
| `(cell) leakage_power when CLK&!D&Q` | - | 5.417690e-10 | 5.424298e-10 | - | -6.608440e-13 | 1.184860e-11 | OK |  |
| `(cell) leakage_power when CLK&D&!Q` | - | 5.690030e-10 | 5.735969e-10 | - | -4.593892e-12 | 1.247194e-11 | OK |  |
| `(cell) leakage_power when CLK&D&Q` | - | 4.624020e-10 | 4.643108e-10 | - | -1.908792e-12 | 1.028622e-11 | OK |  |
| `(cell) cell_leakage_power` | - | 5.962940e-10 | 5.978842e-10 | - | -1.590199e-12 | 1.295768e-11 | OK |  |
| `CLK capacitance` | - | 3.686910e-15 | 3.684508e-15 | - | 2.402424e-18 | 1.305352e-16 | OK | 24; best 20 ps rise CLK=0 D=0 IQ1=1 = 3.552144e-15; worst 100 ps rise CLK=0 D=0 IQ1=1 = 3.684508e-15 |
| `CLK capacitance rise` | - | 3.671410e-15 | 3.684508e-15 | - | -1.309758e-17 | 1.305352e-16 | OK | 12; best 20 ps rise CLK=0 D=0 IQ1=1 = 3.552144e-15; worst 100 ps rise CLK=0 D=0 IQ1=1 = 3.684508e-15 |
| `CLK capacitance fall` | - | 3.686910e-15 | 3.665864e-15 | - | 2.104636e-17 | 1.299759e-16 | OK | 12; best 100 ps fall CLK=1 D=1 IQ1=0 = 3.649561e-15; worst 100 ps fall CLK=1 D=0 IQ1=1 = 3.665864e-15 |
| `CLK max_transition` | - | 4.000000e-10 | 4.000000e-10 | - | 5.169879e-26 | 2.200000e-11 | OK |  |
| `CLK minimum_period` | - | 1.731770e-10 | 1.735880e-10 | - | -4.110448e-13 | 1.020764e-11 | OK |  |
| `CLK min_pulse_width rise @ (5e-11)` | 0 | 8.333330e-11 | 8.333333e-11 | - | -3.333333e-17 | 9.166667e-12 | OK | 2; best new 1 = 8.333333e-11; worst new 1 = 8.333333e-11 |
| `CLK min_pulse_width fall @ (5e-11)` | 0 | 8.748370e-11 | 8.628171e-11 | - | 1.201988e-12 | 9.314086e-12 | OK | 2; best new 1 = 8.431613e-11; worst new 0 = 8.628171e-11 |
| `CLK internal_power rise when !((D)^(IQ1)) @ (4e-10)` | 2 | 1.133750e-14 | 1.134273e-14 | - | -5.233600e-18 | 6.537093e-16 | OK |  |
| `CLK internal_power fall when !((D)^(IQ1)) @ (4e-10)` | 2 | 1.730040e-14 | 1.730038e-14 | - | 1.800000e-20 | 8.920153e-16 | OK |  |
| `CLK internal_power fall when !(!((D)^(IQ1))) @ (4e-10)` | 2 | 3.469000e-14 | 3.469092e-14 | - | -9.200000e-19 | 1.587637e-15 | OK |  |
| `D capacitance` | - | 5.144200e-14 | 5.144712e-14 | - | -5.121212e-18 | 1.563414e-15 | OK | 24; best 20 ps fall CLK=1 D=1 IQ1=0 = 4.359402e-15; worst 400 ps rise CLK=0 D=0 IQ1=0 = 5.144712e-14 |
| `D capacitance rise` | - | 5.144200e-14 | 5.144712e-14 | - | -5.121212e-18 | 1.563414e-15 | OK | 12; best 20 ps rise CLK=1 D=0 IQ1=1 = 4.468947e-15; worst 400 ps rise CLK=0 D=0 IQ1=0 = 5.144712e-14 |
| `D capacitance fall` | - | 4.214640e-14 | 4.214636e-14 | - | 3.636364e-20 | 1.284391e-15 | OK | 12; best 20 ps fall CLK=1 D=1 IQ1=0 = 4.359402e-15; worst 400 ps fall CLK=0 D=1 IQ1=1 = 4.214636e-14 |
| `D max_transition` | - | 1.878010e-10 | 1.807376e-10 | - | 7.063409e-12 | 1.103688e-11 | OK |  |
| `D<-CLK setup_rising constraint rise @ (3e-10, 3e-10)` | 1,1 | 1.125000e-10 | 1.115430e-10 | inf | 9.570312e-13 | 1.057715e-11 | OK |  |
| `D<-CLK setup_rising constraint fall @ (3e-10, 3e-10)` | 1,1 | 1.328120e-10 | 1.318232e-10 | inf | 9.887688e-13 | 1.159116e-11 | OK |  |
| `D<-CLK hold_rising constraint rise @ (3e-10, 3e-10)` | 1,1 | -8.125000e-11 | -8.760742e-11 | 8.120000e-01 | 6.357422e-12 | 9.996135e-12 | OK |  |
| `D<-CLK hold_rising constraint fall @ (3e-10, 3e-10)` | 1,1 | -1.218750e-10 | -1.209033e-10 | inf | -9.716797e-13 | 1.104517e-11 | OK |  |
| `D internal_power rise when !CLK @ (4e-10)` | 2 | 1.780250e-14 | 1.779881e-14 | - | 3.686000e-18 | 9.119526e-16 | OK |  |
| `D internal_power fall when !CLK @ (4e-10)` | 2 | 9.335110e-14 | 9.334954e-14 | - | 1.558000e-18 | 3.933982e-15 | OK |  |
| `D internal_power rise when CLK @ (4e-10)` | 2 | 4.112310e-16 | 4.094726e-16 | - | 1.758420e-18 | 2.163789e-16 | OK |  |
| `D internal_power fall when CLK @ (4e-10)` | 2 | 8.491260e-15 | 8.489712e-15 | - | 1.548000e-18 | 5.395885e-16 | OK |  |
| `Q max_capacitance` | - | 1.000000e-13 | 1.000000e-13 | - | 0.000000e+00 | 5.100000e-15 | OK |  |
| `Q<-CLK rising_edge delay rise @ (4e-10, 1e-13)` | 2,3 | 3.340170e-10 | 3.330100e-10 | - | 1.007000e-12 | 1.199030e-11 | OK |  |
| `Q<-CLK rising_edge transition rise @ (4e-10, 1e-13)` | 2,3 | 2.032200e-10 | 2.031200e-10 | - | 1.000000e-13 | 7.093600e-12 | OK |  |
| `Q<-CLK rising_edge delay fall @ (4e-10, 1e-13)` | 2,3 | 3.172470e-10 | 3.167000e-10 | - | 5.470000e-13 | 1.150100e-11 | OK |  |
| `Q<-CLK rising_edge transition fall @ (4e-10, 1e-13)` | 2,3 | 1.735600e-10 | 1.733000e-10 | - | 2.600000e-13 | 6.199000e-12 | OK |  |
| `Q<-CLK internal_power rise @ (4e-10, 1e-13)` | 2,3 | 2.780580e-14 | 2.756952e-14 | - | 2.362800e-16 | 1.302781e-15 | OK |  |
| `Q<-CLK internal_power fall @ (4e-10, 1e-13)` | 2,3 | 2.663560e-14 | 2.650375e-14 | - | 1.318480e-16 | 1.260150e-15 | OK |  |
