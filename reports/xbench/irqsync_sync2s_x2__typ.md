# Independent bench, fixed list: irqsync_sync2s_x2 at typ

Liberty: `cells/irqsync_sync2s_x2/irqsync_sync2s_x2__typ_1p20V_25C.lib`
sha256: `702aefb8ae88eb645652bfdaf472b9940266e9f21616dde3fa0885ea19472b01`
Run: `python -m irqsync.verify.xbench --cells irqsync_sync2r_x1 irqsync_sync2r_x2 irqsync_sync2s_x1 irqsync_sync2s_x2 irqsync_sync3r_x1 irqsync_sync3r_x1_dh irqsync_sync3r_x2 irqsync_sync3s_x1 irqsync_sync3s_x2 irqsync_togglesync --corners typ --jobs 2 --report reports/xbench --run-dir /tmp/xbfull/rB` at commit 35715bdcda152b079d4a7be87b112826adec623d, 2026-12-17
Points: 60, 60 OK, 0 FAIL

Values in SI units (s, F, J, W); slope: d(clock-to-Q excess)/d(time) at a search's answer; conditions: how many, the best and the worst (worst-over-conditions entries).

| entry | at | Liberty | simulated | slope | error | limit | verdict | conditions |
|---|---|---|---|---|---|---|---|---|
| `(cell) leakage_power when !CLK&!D&!Q&SET_B` | - | 7.688770e-10 | 7.688826e-10 | - | -5.600000e-15 | 1.637765e-11 | OK |  |
| `(cell) leakage_power when !CLK&!D&Q&!SET_B` | - | 7.016260e-10 | 7.015316e-10 | - | 9.436000e-14 | 1.503063e-11 | OK |  |
| `(cell) leakage_power when !CLK&!D&Q&SET_B` | - | 7.104670e-10 | 7.104546e-10 | - | 1.240000e-14 | 1.520909e-11 | OK |  |
| `(cell) leakage_power when !CLK&D&!Q&SET_B` | - | 7.440750e-10 | 7.440832e-10 | - | -8.160000e-15 | 1.588166e-11 | OK |  |
| `(cell) leakage_power when !CLK&D&Q&!SET_B` | - | 6.144160e-10 | 6.143566e-10 | - | 5.944000e-14 | 1.328713e-11 | OK |  |
| `(cell) leakage_power when !CLK&D&Q&SET_B` | - | 6.856590e-10 | 6.856062e-10 | - | 5.280000e-14 | 1.471212e-11 | OK |  |
| `(cell) leakage_power when CLK&!D&!Q&SET_B` | - | 7.270960e-10 | 7.270898e-10 | - | 6.160000e-15 | 1.554180e-11 | OK |  |
| `(cell) leakage_power when CLK&!D&Q&!SET_B` | - | 6.591890e-10 | 6.591079e-10 | - | 8.108000e-14 | 1.418216e-11 | OK |  |
| `(cell) leakage_power when CLK&!D&Q&SET_B` | - | 6.570620e-10 | 6.570062e-10 | - | 5.582000e-14 | 1.414012e-11 | OK |  |
| `(cell) leakage_power when CLK&D&!Q&SET_B` | - | 7.152680e-10 | 7.152700e-10 | - | -2.020000e-15 | 1.530540e-11 | OK |  |
| `(cell) leakage_power when CLK&D&Q&!SET_B` | - | 5.719800e-10 | 5.718988e-10 | - | 8.124000e-14 | 1.243798e-11 | OK |  |
| `(cell) leakage_power when CLK&D&Q&SET_B` | - | 6.452320e-10 | 6.451991e-10 | - | 3.286000e-14 | 1.390398e-11 | OK |  |
| `(cell) cell_leakage_power` | - | 6.834120e-10 | 6.833739e-10 | - | 3.811500e-14 | 1.466748e-11 | OK |  |
| `CLK capacitance` | - | 2.926720e-15 | 2.931267e-15 | - | -4.546667e-18 | 1.079380e-16 | OK | 60; best 20 ps rise CLK=0 D=0 SET_B=0 IQ1=1 IQ2=1 = 2.301617e-15; worst 400 ps fall CLK=1 D=0 SET_B=1 IQ1=0 IQ2=0 = 2.931267e-15 |
| `CLK capacitance rise` | - | 2.913160e-15 | 2.915417e-15 | - | -2.256667e-18 | 1.074625e-16 | OK | 30; best 20 ps rise CLK=0 D=0 SET_B=0 IQ1=1 IQ2=1 = 2.301617e-15; worst 400 ps rise CLK=0 D=1 SET_B=1 IQ1=1 IQ2=1 = 2.915417e-15 |
| `CLK capacitance fall` | - | 2.926720e-15 | 2.931267e-15 | - | -4.546667e-18 | 1.079380e-16 | OK | 30; best 100 ps fall CLK=1 D=0 SET_B=0 IQ1=1 IQ2=1 = 2.368267e-15; worst 400 ps fall CLK=1 D=0 SET_B=1 IQ1=0 IQ2=0 = 2.931267e-15 |
| `CLK max_transition` | - | 4.000000e-10 | 4.000000e-10 | - | 5.169879e-26 | 2.200000e-11 | OK |  |
| `CLK minimum_period` | - | 5.989580e-10 | 6.066850e-10 | - | -7.727048e-12 | 2.320055e-11 | OK |  |
| `CLK min_pulse_width rise @ (5e-11)` | 0 | 1.359050e-10 | 1.468595e-10 | - | -1.095452e-11 | 1.234527e-11 | OK | 2; best new 1 = 1.386919e-10; worst new 0 = 1.468595e-10 |
| `CLK min_pulse_width fall @ (5e-11)` | 0 | 3.033040e-10 | 3.014213e-10 | - | 1.882744e-12 | 2.016067e-11 | OK | 2; best new 1 = 3.007937e-10; worst new 0 = 3.014213e-10 |
| `CLK internal_power rise when !SET_B\|(!((IQ1)^(IQ2))) @ (4e-10)` | 2 | 1.488340e-14 | 1.488214e-14 | - | 1.258000e-18 | 7.952857e-16 | OK |  |
| `CLK internal_power fall when !SET_B\|(!((IQ1)^(IQ2))) @ (4e-10)` | 2 | 1.976850e-14 | 1.969576e-14 | - | 7.273800e-17 | 9.878305e-16 | OK |  |
| `CLK internal_power fall when !(!SET_B\|(!((IQ1)^(IQ2)))) @ (4e-10)` | 2 | 5.943520e-14 | 5.943849e-14 | - | -3.290000e-18 | 2.577540e-15 | OK |  |
| `D capacitance` | - | 4.293920e-14 | 4.294408e-14 | - | -4.883333e-18 | 1.308322e-15 | OK | 60; best 20 ps fall CLK=1 D=1 SET_B=1 IQ1=1 IQ2=0 = 4.250033e-15; worst 400 ps rise CLK=0 D=0 SET_B=1 IQ1=1 IQ2=0 = 4.294408e-14 |
| `D capacitance rise` | - | 4.293920e-14 | 4.294408e-14 | - | -4.883333e-18 | 1.308322e-15 | OK | 30; best 20 ps rise CLK=1 D=0 SET_B=1 IQ1=0 IQ2=0 = 4.274192e-15; worst 400 ps rise CLK=0 D=0 SET_B=1 IQ1=1 IQ2=0 = 4.294408e-14 |
| `D capacitance fall` | - | 3.461170e-14 | 3.460975e-14 | - | 1.950000e-18 | 1.058292e-15 | OK | 30; best 20 ps fall CLK=1 D=1 SET_B=1 IQ1=1 IQ2=0 = 4.250033e-15; worst 400 ps fall CLK=0 D=1 SET_B=1 IQ1=0 IQ2=0 = 3.460975e-14 |
| `D max_transition` | - | 2.372790e-10 | 2.287066e-10 | - | 8.572377e-12 | 1.343533e-11 | OK |  |
| `D<-CLK setup_rising constraint rise @ (3e-10, 3e-10)` | 1,1 | 4.218750e-11 | 4.134033e-11 | inf | 8.471680e-13 | 7.067017e-12 | OK |  |
| `D<-CLK setup_rising constraint fall @ (3e-10, 3e-10)` | 1,1 | 8.437500e-11 | 8.437500e-11 | inf | 0.000000e+00 | 9.218750e-12 | OK |  |
| `D<-CLK hold_rising constraint rise @ (3e-10, 3e-10)` | 1,1 | -2.968750e-11 | -2.885986e-11 | inf | -8.276367e-13 | 6.442993e-12 | OK |  |
| `D<-CLK hold_rising constraint fall @ (3e-10, 3e-10)` | 1,1 | -7.812500e-11 | -7.722168e-11 | inf | -9.033203e-13 | 8.861084e-12 | OK |  |
| `D internal_power rise when !CLK&SET_B @ (4e-10)` | 2 | 7.291590e-15 | 7.289493e-15 | - | 2.097000e-18 | 4.915797e-16 | OK |  |
| `D internal_power fall when !CLK&SET_B @ (4e-10)` | 2 | 5.813220e-14 | 5.813031e-14 | - | 1.890000e-18 | 2.525212e-15 | OK |  |
| `D internal_power rise when !CLK&!SET_B @ (4e-10)` | 2 | -9.638510e-16 | -9.665640e-16 | - | 2.713000e-18 | 2.386626e-16 | OK |  |
| `D internal_power fall when !CLK&!SET_B @ (4e-10)` | 2 | 5.482100e-15 | 5.484576e-15 | - | -2.476000e-18 | 4.193830e-16 | OK |  |
| `D internal_power rise when CLK&SET_B @ (4e-10)` | 2 | -9.587230e-16 | -9.606828e-16 | - | 1.959800e-18 | 2.384273e-16 | OK |  |
| `D internal_power fall when CLK&SET_B @ (4e-10)` | 2 | 5.486680e-15 | 5.484858e-15 | - | 1.822000e-18 | 4.193943e-16 | OK |  |
| `D internal_power rise when CLK&!SET_B @ (4e-10)` | 2 | -9.639110e-16 | -9.555984e-16 | - | -8.312600e-18 | 2.382239e-16 | OK |  |
| `D internal_power fall when CLK&!SET_B @ (4e-10)` | 2 | 5.482080e-15 | 5.489028e-15 | - | -6.948000e-18 | 4.195611e-16 | OK |  |
| `SET_B capacitance` | - | 2.278260e-15 | 2.277783e-15 | - | 4.766667e-19 | 8.833350e-17 | OK | 60; best 20 ps rise CLK=0 D=1 SET_B=0 IQ1=1 IQ2=1 = 2.219908e-15; worst 20 ps fall CLK=0 D=1 SET_B=1 IQ1=1 IQ2=0 = 2.277783e-15 |
| `SET_B capacitance rise` | - | 2.274120e-15 | 2.273950e-15 | - | 1.700000e-19 | 8.821850e-17 | OK | 12; best 20 ps rise CLK=0 D=1 SET_B=0 IQ1=1 IQ2=1 = 2.219908e-15; worst 400 ps rise CLK=0 D=1 SET_B=0 IQ1=1 IQ2=1 = 2.273950e-15 |
| `SET_B capacitance fall` | - | 2.278260e-15 | 2.277783e-15 | - | 4.766667e-19 | 8.833350e-17 | OK | 48; best 20 ps fall CLK=1 D=0 SET_B=1 IQ1=0 IQ2=0 = 2.228000e-15; worst 20 ps fall CLK=0 D=1 SET_B=1 IQ1=1 IQ2=0 = 2.277783e-15 |
| `SET_B max_transition` | - | 4.000000e-10 | 4.000000e-10 | - | 5.169879e-26 | 2.200000e-11 | OK |  |
| `SET_B<-CLK recovery_rising constraint rise @ (3e-10, 3e-10)` | 1,1 | 4.500000e-10 | 4.500000e-10 | inf | -5.169879e-26 | 2.750000e-11 | OK |  |
| `SET_B<-CLK removal_rising constraint rise @ (3e-10, 3e-10)` | 1,1 | -4.496090e-10 | -4.488671e-10 | - | -7.418820e-13 | 2.744336e-11 | OK |  |
| `SET_B min_pulse_width fall @ (5e-11)` | 0 | 3.101560e-10 | 3.202829e-10 | - | -1.012695e-11 | 2.101415e-11 | OK | 2; best CLK=1 = 2.481284e-10; worst CLK=0 = 3.202829e-10 |
| `SET_B internal_power rise when !CLK&IQ1&IQ2 @ (4e-10)` | 2 | 3.093250e-14 | 3.093312e-14 | - | -6.200000e-19 | 1.437325e-15 | OK |  |
| `SET_B internal_power fall when !CLK&IQ1&IQ2 @ (4e-10)` | 2 | 4.630060e-14 | 4.630110e-14 | - | -5.000000e-19 | 2.052044e-15 | OK |  |
| `SET_B internal_power rise when CLK&IQ1&IQ2 @ (4e-10)` | 2 | -3.014090e-16 | -2.032466e-16 | - | -9.816236e-17 | 2.081299e-16 | OK |  |
| `SET_B internal_power fall when CLK&IQ1&IQ2 @ (4e-10)` | 2 | 1.046100e-14 | 1.046024e-14 | - | 7.560000e-19 | 6.184098e-16 | OK |  |
| `Q max_capacitance` | - | 1.000000e-13 | 1.000000e-13 | - | 0.000000e+00 | 5.100000e-15 | OK |  |
| `Q<-CLK rising_edge delay rise @ (4e-10, 1e-13)` | 2,3 | 5.991000e-10 | 5.983333e-10 | - | 7.666667e-13 | 1.995000e-11 | OK |  |
| `Q<-CLK rising_edge transition rise @ (4e-10, 1e-13)` | 2,3 | 3.143000e-10 | 3.142000e-10 | - | 1.000000e-13 | 1.042600e-11 | OK |  |
| `Q<-CLK rising_edge delay fall @ (4e-10, 1e-13)` | 2,3 | 5.666000e-10 | 5.663500e-10 | - | 2.500000e-13 | 1.899050e-11 | OK |  |
| `Q<-CLK rising_edge transition fall @ (4e-10, 1e-13)` | 2,3 | 2.564000e-10 | 2.562100e-10 | - | 1.900000e-13 | 8.686300e-12 | OK |  |
| `Q<-SET_B preset delay rise @ (2e-11, 1e-15)` | 0,0 | 4.084500e-10 | 4.084000e-10 | - | 5.000000e-14 | 1.425200e-11 | OK | 2; best CLK=1 = 3.365500e-10; worst CLK=0 = 4.084000e-10 |
| `Q<-SET_B preset transition rise @ (2e-11, 1e-15)` | 0,0 | 3.628000e-11 | 3.639000e-11 | - | -1.100000e-13 | 2.091700e-12 | OK | 2; best CLK=0 = 3.590000e-11; worst CLK=1 = 3.639000e-11 |
| `Q<-CLK internal_power rise @ (4e-10, 1e-13)` | 2,3 | 2.937480e-14 | 2.924520e-14 | - | 1.296000e-16 | 1.369808e-15 | OK |  |
| `Q<-CLK internal_power fall @ (4e-10, 1e-13)` | 2,3 | 2.827370e-14 | 2.819400e-14 | - | 7.970000e-17 | 1.327760e-15 | OK |  |
| `Q<-SET_B internal_power rise @ (2e-11, 1e-15)` | 0,0 | 1.509540e-13 | 1.509768e-13 | - | -2.280000e-17 | 6.239072e-15 | OK | 2; best CLK=1 = 1.086073e-13; worst CLK=0 = 1.509768e-13 |
