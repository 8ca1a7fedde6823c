# Independent bench, fixed list: irqsync_dff_x2 at fast

Liberty: `cells/irqsync_dff_x2/irqsync_dff_x2__fast_1p32V_m40C.lib`
sha256: `7821df5e1c1901a2d0955ebe8c548fc63b9ec2f64a0387998352cc7703fe138d`
Run: `python -m irqsync.verify.xbench --cells irqsync_dff_x1 irqsync_dff_x2 --corners fast --report reports/xbench --jobs 2 --run-dir /tmp/xb_fast` at commit 688d8f5a005f4fff5dcbf6f7fcd250088b4426cb, 2026-12-17
Points: 38, 38 OK, 0 FAIL

Values in SI units (s, F, J, W); slope: d(clock-to-Q excess)/d(time) at a search's answer; conditions: how many, the best and the worst (worst-over-conditions entries).

| entry | at | Liberty | simulated | slope | error | limit | verdict | conditions |
|---|---|---|---|---|---|---|---|---|
| `(cell) leakage_power when !CLK&!D&!Q` | - | 1.075940e-09 | 1.075936e-09 | - | 4.436000e-15 | 2.251871e-11 | OK |  |
| `(cell) leakage_power when !CLK&!D&Q` | - | 9.333630e-10 | 9.333394e-10 | - | 2.360400e-14 | 1.966679e-11 | OK |  |
| `(cell) leakage_power when !CLK&D&!Q` | - | 1.144760e-09 | 1.144703e-09 | - | 5.652800e-14 | 2.389407e-11 | OK |  |
| `(cell) leakage_power when !CLK&D&Q` | - | 9.496120e-10 | 9.496122e-10 | - | -2.240000e-16 | 1.999224e-11 | OK |  |
| `(cell) leakage_power when CLK&!D&!Q` | - | 8.613780e-10 | 8.613215e-10 | - | 5.648400e-14 | 1.822643e-11 | OK |  |
| `(cell) leakage_power when CLK&!D&Q` | - | 7.006420e-10 | 7.006329e-10 | - | 9.100000e-15 | 1.501266e-11 | OK |  |
| `(cell) leakage_power when CLK&D&!Q` | - | 8.587050e-10 | 8.587235e-10 | - | -1.849200e-14 | 1.817447e-11 | OK |  |
| `(cell) leakage_power when CLK&D&Q` | - | 6.887920e-10 | 6.887261e-10 | - | 6.589600e-14 | 1.477452e-11 | OK |  |
| `(cell) cell_leakage_power` | - | 9.016500e-10 | 9.016243e-10 | - | 2.566650e-14 | 1.903249e-11 | OK |  |
| `CLK capacitance` | - | 4.487410e-15 | 4.503098e-15 | - | -1.568848e-17 | 1.550930e-16 | OK | 24; best 20 ps rise CLK=0 D=0 IQ1=1 = 4.365152e-15; worst 100 ps rise CLK=0 D=1 IQ1=1 = 4.503098e-15 |
| `CLK capacitance rise` | - | 4.487410e-15 | 4.503098e-15 | - | -1.568848e-17 | 1.550930e-16 | OK | 12; best 20 ps rise CLK=0 D=0 IQ1=1 = 4.365152e-15; worst 100 ps rise CLK=0 D=1 IQ1=1 = 4.503098e-15 |
| `CLK capacitance fall` | - | 4.486620e-15 | 4.499773e-15 | - | -1.315273e-17 | 1.549932e-16 | OK | 12; best 100 ps fall CLK=1 D=0 IQ1=0 = 4.470280e-15; worst 20 ps fall CLK=1 D=1 IQ1=1 = 4.499773e-15 |
| `CLK max_transition` | - | 4.000000e-10 | 4.000000e-10 | - | 5.169879e-26 | 2.200000e-11 | OK |  |
| `CLK minimum_period` | - | 3.072920e-10 | 3.028771e-10 | - | 4.414878e-12 | 1.408631e-11 | OK |  |
| `CLK min_pulse_width rise @ (5e-11)` | 0 | 8.333330e-11 | 8.333333e-11 | - | -3.333333e-17 | 9.166667e-12 | OK | 2; best new 1 = 8.333333e-11; worst new 1 = 8.333333e-11 |
| `CLK min_pulse_width fall @ (5e-11)` | 0 | 1.455890e-10 | 1.437684e-10 | - | 1.820600e-12 | 1.228972e-11 | OK | 2; best new 1 = 1.338610e-10; worst new 0 = 1.437684e-10 |
| `CLK internal_power rise when !((D)^(IQ1)) @ (4e-10)` | 2 | 9.761680e-15 | 9.768429e-15 | - | -6.749000e-18 | 5.907372e-16 | OK |  |
| `CLK internal_power fall when !((D)^(IQ1)) @ (4e-10)` | 2 | 2.283390e-14 | 2.284385e-14 | - | -9.954000e-18 | 1.113754e-15 | OK |  |
| `CLK internal_power fall when !(!((D)^(IQ1))) @ (4e-10)` | 2 | 5.446740e-14 | 5.446643e-14 | - | 9.660000e-19 | 2.378657e-15 | OK |  |
| `D capacitance` | - | 2.439600e-15 | 2.452583e-15 | - | -1.298333e-17 | 9.357750e-17 | OK | 24; best 20 ps rise CLK=0 D=0 IQ1=1 = 2.384106e-15; worst 20 ps rise CLK=0 D=0 IQ1=0 = 2.452583e-15 |
| `D capacitance rise` | - | 2.437590e-15 | 2.452583e-15 | - | -1.499333e-17 | 9.357750e-17 | OK | 12; best 20 ps rise CLK=0 D=0 IQ1=1 = 2.384106e-15; worst 20 ps rise CLK=0 D=0 IQ1=0 = 2.452583e-15 |
| `D capacitance fall` | - | 2.439600e-15 | 2.445788e-15 | - | -6.187879e-18 | 9.337364e-17 | OK | 12; best 20 ps fall CLK=1 D=1 IQ1=0 = 2.392386e-15; worst 100 ps fall CLK=1 D=1 IQ1=0 = 2.445788e-15 |
| `D max_transition` | - | 4.000000e-10 | 4.000000e-10 | - | 5.169879e-26 | 2.200000e-11 | OK |  |
| `D<-CLK setup_rising constraint rise @ (3e-10, 3e-10)` | 1,1 | 1.843750e-10 | 1.838403e-10 | inf | 5.346680e-13 | 1.419202e-11 | OK |  |
| `D<-CLK setup_rising constraint fall @ (3e-10, 3e-10)` | 1,1 | 2.000000e-10 | 1.983594e-10 | inf | 1.640625e-12 | 1.491797e-11 | OK |  |
| `D<-CLK hold_rising constraint rise @ (3e-10, 3e-10)` | 1,1 | -1.765630e-10 | -1.781487e-10 | inf | 1.585695e-12 | 1.390743e-11 | OK |  |
| `D<-CLK hold_rising constraint fall @ (3e-10, 3e-10)` | 1,1 | -1.953130e-10 | -1.953130e-10 | inf | -2.584939e-26 | 1.476565e-11 | OK |  |
| `D internal_power rise when !CLK @ (4e-10)` | 2 | 3.416000e-14 | 3.415790e-14 | - | 2.096000e-18 | 1.566316e-15 | OK |  |
| `D internal_power fall when !CLK @ (4e-10)` | 2 | 4.789550e-14 | 4.789336e-14 | - | 2.138000e-18 | 2.115734e-15 | OK |  |
| `D internal_power rise when CLK @ (4e-10)` | 2 | 7.933780e-15 | 7.909090e-15 | - | 2.468980e-17 | 5.163636e-16 | OK |  |
| `D internal_power fall when CLK @ (4e-10)` | 2 | 1.196880e-14 | 1.197172e-14 | - | -2.920200e-18 | 6.788688e-16 | OK |  |
| `Q max_capacitance` | - | 1.000000e-13 | 1.000000e-13 | - | 0.000000e+00 | 5.100000e-15 | OK |  |
| `Q<-CLK rising_edge delay rise @ (4e-10, 1e-13)` | 2,3 | 3.239770e-10 | 3.231400e-10 | - | 8.370000e-13 | 1.169420e-11 | OK |  |
| `Q<-CLK rising_edge transition rise @ (4e-10, 1e-13)` | 2,3 | 1.926700e-10 | 1.924900e-10 | - | 1.800000e-13 | 6.774700e-12 | OK |  |
| `Q<-CLK rising_edge delay fall @ (4e-10, 1e-13)` | 2,3 | 3.055070e-10 | 3.049000e-10 | - | 6.070000e-13 | 1.114700e-11 | OK |  |
| `Q<-CLK rising_edge transition fall @ (4e-10, 1e-13)` | 2,3 | 1.313900e-10 | 1.309000e-10 | - | 4.900000e-13 | 4.927000e-12 | OK |  |
| `Q<-CLK internal_power rise @ (4e-10, 1e-13)` | 2,3 | 2.559480e-14 | 2.542584e-14 | - | 1.689600e-16 | 1.217034e-15 | OK |  |
| `Q<-CLK internal_power fall @ (4e-10, 1e-13)` | 2,3 | 2.616200e-14 | 2.604650e-14 | - | 1.154960e-16 | 1.241860e-15 | OK |  |
