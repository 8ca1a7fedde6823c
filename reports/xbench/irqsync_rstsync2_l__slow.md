# Independent bench, fixed list: irqsync_rstsync2_l at slow

Liberty: `cells/irqsync_rstsync2_l/irqsync_rstsync2_l__slow_1p08V_125C.lib`
sha256: `a0bb65f416aeba1a3b759892eb90524561bdad8df3122e87e0c272d5b04bd22f`
Run: `python -m irqsync.verify.xbench --cells irqsync_dff_x1 irqsync_dff_x2 irqsync_redge irqsync_reqack_ack irqsync_reqack_req irqsync_rstsync2_h irqsync_rstsync2_l irqsync_rstsync3_h irqsync_rstsync3_l --jobs 4 --report reports/xbench --run-dir /tmp/xbfull/r1` at commit 2f4e867507813fb13b5aeed24563eedf9477a0f4, 2026-12-17
Points: 35, 35 OK, 0 FAIL

Values in SI units (s, F, J, W); slope: d(clock-to-Q excess)/d(time) at a search's answer; conditions: how many, the best and the worst (worst-over-conditions entries).

| entry | at | Liberty | simulated | slope | error | limit | verdict | conditions |
|---|---|---|---|---|---|---|---|---|
| `(cell) leakage_power when !CLK&!RST_B&!RST_SYNC_B` | - | 3.781990e-09 | 3.781982e-09 | - | 8.200000e-15 | 7.663964e-11 | OK |  |
| `(cell) leakage_power when !CLK&RST_B&!RST_SYNC_B` | - | 4.095960e-09 | 4.095958e-09 | - | 2.220000e-15 | 8.291916e-11 | OK |  |
| `(cell) leakage_power when !CLK&RST_B&RST_SYNC_B` | - | 3.962800e-09 | 3.962801e-09 | - | -8.000000e-16 | 8.025602e-11 | OK |  |
| `(cell) leakage_power when CLK&!RST_B&!RST_SYNC_B` | - | 3.623840e-09 | 3.623837e-09 | - | 2.600000e-15 | 7.347675e-11 | OK |  |
| `(cell) leakage_power when CLK&RST_B&!RST_SYNC_B` | - | 4.192570e-09 | 4.192587e-09 | - | -1.700000e-14 | 8.485174e-11 | OK |  |
| `(cell) leakage_power when CLK&RST_B&RST_SYNC_B` | - | 3.785950e-09 | 3.785925e-09 | - | 2.512000e-14 | 7.671850e-11 | OK |  |
| `(cell) cell_leakage_power` | - | 3.907180e-09 | 3.907182e-09 | - | -1.610000e-15 | 7.914363e-11 | OK |  |
| `CLK capacitance` | - | 2.799180e-15 | 2.801944e-15 | - | -2.764444e-18 | 1.040583e-16 | OK | 24; best 20 ps rise CLK=0 RST_B=0 IQ1=0 IQ2=0 = 2.198269e-15; worst 400 ps rise CLK=0 RST_B=1 IQ1=0 IQ2=0 = 2.801944e-15 |
| `CLK capacitance rise` | - | 2.799180e-15 | 2.801944e-15 | - | -2.764444e-18 | 1.040583e-16 | OK | 12; best 20 ps rise CLK=0 RST_B=0 IQ1=0 IQ2=0 = 2.198269e-15; worst 400 ps rise CLK=0 RST_B=1 IQ1=0 IQ2=0 = 2.801944e-15 |
| `CLK capacitance fall` | - | 2.793870e-15 | 2.800685e-15 | - | -6.815185e-18 | 1.040206e-16 | OK | 12; best 20 ps fall CLK=1 RST_B=0 IQ1=0 IQ2=0 = 2.244380e-15; worst 400 ps fall CLK=1 RST_B=1 IQ1=1 IQ2=1 = 2.800685e-15 |
| `CLK max_transition` | - | 4.000000e-10 | 4.000000e-10 | - | 5.169879e-26 | 2.200000e-11 | OK |  |
| `CLK minimum_period` | - | 9.388020e-10 | 9.376779e-10 | - | 1.124064e-12 | 3.313034e-11 | OK |  |
| `CLK min_pulse_width rise @ (5e-11)` | 0 | 1.870930e-10 | 1.865562e-10 | - | 5.367914e-13 | 1.437376e-11 | OK | 1; best release = 1.865562e-10; worst release = 1.865562e-10 |
| `CLK min_pulse_width fall @ (5e-11)` | 0 | 4.679360e-10 | 4.671798e-10 | - | 7.562000e-13 | 2.835899e-11 | OK | 1; best release = 4.671798e-10; worst release = 4.671798e-10 |
| `CLK internal_power rise when !RST_B\|(!((IQ1)^(IQ2))) @ (4e-10)` | 2 | 1.190150e-14 | 1.190069e-14 | - | 8.144000e-19 | 6.760274e-16 | OK |  |
| `CLK internal_power fall when !RST_B\|(!((IQ1)^(IQ2))) @ (4e-10)` | 2 | 1.868990e-14 | 1.862203e-14 | - | 6.787400e-17 | 9.448810e-16 | OK |  |
| `CLK internal_power fall when !(!RST_B\|(!((IQ1)^(IQ2)))) @ (4e-10)` | 2 | 3.917370e-14 | 3.917635e-14 | - | -2.652000e-18 | 1.767054e-15 | OK |  |
| `RST_B capacitance` | - | 2.177040e-15 | 2.176935e-15 | - | 1.048148e-19 | 8.530806e-17 | OK | 24; best 20 ps fall CLK=0 RST_B=1 IQ1=1 IQ2=0 = 2.123417e-15; worst 400 ps fall CLK=1 RST_B=1 IQ1=0 IQ2=0 = 2.176935e-15 |
| `RST_B capacitance rise` | - | 2.177040e-15 | 2.174861e-15 | - | 2.178889e-18 | 8.524583e-17 | OK | 6; best 100 ps rise CLK=0 RST_B=0 IQ1=0 IQ2=0 = 2.160139e-15; worst 400 ps rise CLK=1 RST_B=0 IQ1=0 IQ2=0 = 2.174861e-15 |
| `RST_B capacitance fall` | - | 2.174830e-15 | 2.176935e-15 | - | -2.105185e-18 | 8.530806e-17 | OK | 18; best 20 ps fall CLK=0 RST_B=1 IQ1=1 IQ2=0 = 2.123417e-15; worst 400 ps fall CLK=1 RST_B=1 IQ1=0 IQ2=0 = 2.176935e-15 |
| `RST_B max_transition` | - | 4.000000e-10 | 4.000000e-10 | - | 5.169879e-26 | 2.200000e-11 | OK |  |
| `RST_B<-CLK recovery_rising constraint rise @ (3e-10, 3e-10)` | 1,1 | 6.609370e-10 | 6.600300e-10 | inf | 9.069820e-13 | 3.800150e-11 | OK |  |
| `RST_B<-CLK removal_rising constraint rise @ (3e-10, 3e-10)` | 1,1 | -6.587890e-10 | -6.587890e-10 | - | 0.000000e+00 | 3.793945e-11 | OK |  |
| `RST_B min_pulse_width fall @ (5e-11)` | 0 | 5.053550e-10 | 5.116385e-10 | - | -6.283469e-12 | 3.058192e-11 | OK | 2; best CLK=1 = 4.173864e-10; worst CLK=0 = 5.116385e-10 |
| `RST_B internal_power rise when !CLK&!IQ1&!IQ2 @ (4e-10)` | 2 | 3.750720e-14 | 3.750527e-14 | - | 1.932000e-18 | 1.700211e-15 | OK |  |
| `RST_B internal_power fall when !CLK&!IQ1&!IQ2 @ (4e-10)` | 2 | 4.752420e-14 | 4.752551e-14 | - | -1.308000e-18 | 2.101020e-15 | OK |  |
| `RST_B internal_power rise when CLK&!IQ1&!IQ2 @ (4e-10)` | 2 | -2.703700e-16 | -8.312447e-17 | - | -1.872455e-16 | 2.033250e-16 | OK |  |
| `RST_B internal_power fall when CLK&!IQ1&!IQ2 @ (4e-10)` | 2 | 8.805060e-15 | 8.807195e-15 | - | -2.134800e-18 | 5.522878e-16 | OK |  |
| `RST_SYNC_B max_capacitance` | - | 4.068230e-14 | 4.113596e-14 | - | -4.536614e-16 | 2.156798e-15 | OK |  |
| `RST_SYNC_B<-CLK rising_edge delay rise @ (4e-10, 1e-13)` | 2,3 | 1.164250e-09 | 1.163840e-09 | - | 4.100000e-13 | 3.691520e-11 | OK |  |
| `RST_SYNC_B<-CLK rising_edge transition rise @ (4e-10, 1e-13)` | 2,3 | 9.383600e-10 | 9.383000e-10 | - | 6.000000e-14 | 2.914900e-11 | OK |  |
| `RST_SYNC_B<-RST_B clear delay fall @ (2e-11, 1e-15)` | 0,0 | 7.112000e-10 | 7.111000e-10 | - | 1.000000e-13 | 2.333300e-11 | OK | 2; best CLK=1 = 6.543700e-10; worst CLK=0 = 7.111000e-10 |
| `RST_SYNC_B<-RST_B clear transition fall @ (2e-11, 1e-15)` | 0,0 | 5.487000e-11 | 5.490000e-11 | - | -3.000000e-14 | 2.647000e-12 | OK | 2; best CLK=1 = 5.458000e-11; worst CLK=0 = 5.490000e-11 |
| `RST_SYNC_B<-CLK internal_power rise @ (4e-10, 1e-13)` | 2,3 | 2.059990e-14 | 2.060964e-14 | - | -9.740000e-18 | 1.024386e-15 | OK |  |
| `RST_SYNC_B<-RST_B internal_power fall @ (2e-11, 1e-15)` | 0,0 | 1.149920e-13 | 1.149984e-13 | - | -6.400000e-18 | 4.799936e-15 | OK | 2; best CLK=1 = 9.375026e-14; worst CLK=0 = 1.149984e-13 |
