# Independent bench, fixed list: irqsync_rstsync3_h at slow

Liberty: `cells/irqsync_rstsync3_h/irqsync_rstsync3_h__slow_1p08V_125C.lib`
sha256: `10afcc746225450c13b2db3a495abfc0294a285c812136180ffaa41177f35b1b`
Run: `python -m irqsync.verify.xbench --cells irqsync_dff_x1 irqsync_dff_x2 irqsync_redge irqsync_reqack_ack irqsync_reqack_req irqsync_rstsync2_h irqsync_rstsync2_l irqsync_rstsync3_h irqsync_rstsync3_l --jobs 4 --report reports/xbench --run-dir /tmp/xbfull/r1` at commit 2f4e867507813fb13b5aeed24563eedf9477a0f4, 2026-12-17
Points: 35, 35 OK, 0 FAIL

Values in SI units (s, F, J, W); slope: d(clock-to-Q excess)/d(time) at a search's answer; conditions: how many, the best and the worst (worst-over-conditions entries).

| entry | at | Liberty | simulated | slope | error | limit | verdict | conditions |
|---|---|---|---|---|---|---|---|---|
| `(cell) leakage_power when !CLK&!RST&!RST_SYNC` | - | 4.598630e-09 | 4.598645e-09 | - | -1.540000e-14 | 9.297291e-11 | OK |  |
| `(cell) leakage_power when !CLK&!RST&RST_SYNC` | - | 4.891850e-09 | 4.891851e-09 | - | -6.400000e-16 | 9.883701e-11 | OK |  |
| `(cell) leakage_power when !CLK&RST&RST_SYNC` | - | 5.152740e-09 | 5.152725e-09 | - | 1.464000e-14 | 1.040545e-10 | OK |  |
| `(cell) leakage_power when CLK&!RST&!RST_SYNC` | - | 4.416640e-09 | 4.416637e-09 | - | 2.680000e-15 | 8.933275e-11 | OK |  |
| `(cell) leakage_power when CLK&!RST&RST_SYNC` | - | 5.096830e-09 | 5.096833e-09 | - | -2.840000e-15 | 1.029367e-10 | OK |  |
| `(cell) leakage_power when CLK&RST&RST_SYNC` | - | 4.994580e-09 | 4.994568e-09 | - | 1.200000e-14 | 1.008914e-10 | OK |  |
| `(cell) cell_leakage_power` | - | 4.858540e-09 | 4.858543e-09 | - | -3.260000e-15 | 9.817087e-11 | OK |  |
| `CLK capacitance` | - | 2.828150e-15 | 2.831019e-15 | - | -2.868519e-18 | 1.049306e-16 | OK | 30; best 20 ps fall CLK=1 RST=1 IQ1=1 IQ2=1 IQ3=1 = 2.223111e-15; worst 400 ps rise CLK=0 RST=0 IQ1=0 IQ2=0 IQ3=0 = 2.831019e-15 |
| `CLK capacitance rise` | - | 2.828150e-15 | 2.831019e-15 | - | -2.868519e-18 | 1.049306e-16 | OK | 15; best 20 ps rise CLK=0 RST=1 IQ1=1 IQ2=1 IQ3=1 = 2.287241e-15; worst 400 ps rise CLK=0 RST=0 IQ1=0 IQ2=0 IQ3=0 = 2.831019e-15 |
| `CLK capacitance fall` | - | 2.799010e-15 | 2.805954e-15 | - | -6.943704e-18 | 1.041786e-16 | OK | 15; best 20 ps fall CLK=1 RST=1 IQ1=1 IQ2=1 IQ3=1 = 2.223111e-15; worst 400 ps fall CLK=1 RST=0 IQ1=0 IQ2=0 IQ3=1 = 2.805954e-15 |
| `CLK max_transition` | - | 4.000000e-10 | 4.000000e-10 | - | 5.169879e-26 | 2.200000e-11 | OK |  |
| `CLK minimum_period` | - | 1.127600e-09 | 1.125057e-09 | - | 2.543125e-12 | 3.875171e-11 | OK |  |
| `CLK min_pulse_width rise @ (5e-11)` | 0 | 2.327470e-10 | 2.327470e-10 | - | 0.000000e+00 | 1.674863e-11 | OK | 1; best release = 2.327470e-10; worst release = 2.327470e-10 |
| `CLK min_pulse_width fall @ (5e-11)` | 0 | 5.661620e-10 | 5.653291e-10 | - | 8.329391e-13 | 3.339031e-11 | OK | 1; best release = 5.653291e-10; worst release = 5.653291e-10 |
| `CLK internal_power rise when RST\|(!((IQ2)^(IQ3))) @ (4e-10)` | 2 | 1.803040e-14 | 1.802981e-14 | - | 5.911000e-19 | 9.211924e-16 | OK |  |
| `CLK internal_power fall when RST\|(!((IQ2)^(IQ3))) @ (4e-10)` | 2 | 2.908080e-14 | 2.898797e-14 | - | 9.282780e-17 | 1.359519e-15 | OK |  |
| `CLK internal_power fall when !(RST\|(!((IQ2)^(IQ3)))) @ (4e-10)` | 2 | 4.709960e-14 | 4.710355e-14 | - | -3.952000e-18 | 2.084142e-15 | OK |  |
| `RST capacitance` | - | 1.118470e-14 | 1.119620e-14 | - | -1.150370e-17 | 3.558861e-16 | OK | 30; best 20 ps fall CLK=1 RST=1 IQ1=1 IQ2=1 IQ3=1 = 9.401574e-15; worst 400 ps rise CLK=0 RST=0 IQ1=0 IQ2=0 IQ3=1 = 1.119620e-14 |
| `RST capacitance rise` | - | 1.118470e-14 | 1.119620e-14 | - | -1.150370e-17 | 3.558861e-16 | OK | 24; best 20 ps rise CLK=1 RST=0 IQ1=0 IQ2=1 IQ3=1 = 9.531944e-15; worst 400 ps rise CLK=0 RST=0 IQ1=0 IQ2=0 IQ3=1 = 1.119620e-14 |
| `RST capacitance fall` | - | 1.060070e-14 | 1.058880e-14 | - | 1.190370e-17 | 3.376639e-16 | OK | 6; best 20 ps fall CLK=1 RST=1 IQ1=1 IQ2=1 IQ3=1 = 9.401574e-15; worst 400 ps fall CLK=0 RST=1 IQ1=1 IQ2=1 IQ3=1 = 1.058880e-14 |
| `RST max_transition` | - | 4.000000e-10 | 4.000000e-10 | - | 5.169879e-26 | 2.200000e-11 | OK |  |
| `RST<-CLK recovery_rising constraint fall @ (3e-10, 3e-10)` | 1,1 | 6.257810e-10 | 6.178654e-10 | inf | 7.915648e-12 | 3.589327e-11 | OK |  |
| `RST<-CLK removal_rising constraint fall @ (3e-10, 3e-10)` | 1,1 | -6.239260e-10 | -6.177795e-10 | - | -6.146470e-12 | 3.588898e-11 | OK |  |
| `RST min_pulse_width rise @ (5e-11)` | 0 | 5.140790e-10 | 5.148712e-10 | - | -7.922492e-13 | 3.074356e-11 | OK | 2; best CLK=1 = 3.682877e-10; worst CLK=0 = 5.148712e-10 |
| `RST internal_power rise when !CLK&IQ1&IQ2&IQ3 @ (4e-10)` | 2 | 5.143220e-14 | 5.143111e-14 | - | 1.088000e-18 | 2.257244e-15 | OK |  |
| `RST internal_power fall when !CLK&IQ1&IQ2&IQ3 @ (4e-10)` | 2 | 4.741760e-14 | 4.741524e-14 | - | 2.360000e-18 | 2.096610e-15 | OK |  |
| `RST internal_power rise when CLK&IQ1&IQ2&IQ3 @ (4e-10)` | 2 | -1.529400e-15 | -1.529118e-15 | - | -2.820000e-19 | 2.611647e-16 | OK |  |
| `RST internal_power fall when CLK&IQ1&IQ2&IQ3 @ (4e-10)` | 2 | 1.550480e-15 | 1.551798e-15 | - | -1.318000e-18 | 2.620719e-16 | OK |  |
| `RST_SYNC max_capacitance` | - | 4.099260e-14 | 4.135662e-14 | - | -3.640235e-16 | 2.167831e-15 | OK |  |
| `RST_SYNC<-CLK rising_edge delay fall @ (4e-10, 1e-13)` | 2,3 | 1.090900e-09 | 1.090733e-09 | - | 1.666667e-13 | 3.472200e-11 | OK |  |
| `RST_SYNC<-CLK rising_edge transition fall @ (4e-10, 1e-13)` | 2,3 | 7.860000e-10 | 7.860000e-10 | - | -4.446096e-24 | 2.458000e-11 | OK |  |
| `RST_SYNC<-RST preset delay rise @ (2e-11, 1e-15)` | 0,0 | 5.628300e-10 | 5.629000e-10 | - | -7.000000e-14 | 1.888700e-11 | OK | 2; best CLK=1 = 4.144000e-10; worst CLK=0 = 5.629000e-10 |
| `RST_SYNC<-RST preset transition rise @ (2e-11, 1e-15)` | 0,0 | 5.696000e-11 | 5.710000e-11 | - | -1.400000e-13 | 2.713000e-12 | OK | 2; best CLK=0 = 5.570000e-11; worst CLK=1 = 5.710000e-11 |
| `RST_SYNC<-CLK internal_power fall @ (4e-10, 1e-13)` | 2,3 | 2.458610e-14 | 2.458177e-14 | - | 4.328000e-18 | 1.183271e-15 | OK |  |
| `RST_SYNC<-RST internal_power rise @ (2e-11, 1e-15)` | 0,0 | 1.801550e-13 | 1.800835e-13 | - | 7.148000e-17 | 7.403341e-15 | OK | 2; best CLK=1 = 1.185743e-13; worst CLK=0 = 1.800835e-13 |
