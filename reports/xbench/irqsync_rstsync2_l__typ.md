# Independent bench, fixed list: irqsync_rstsync2_l at typ

Liberty: `cells/irqsync_rstsync2_l/irqsync_rstsync2_l__typ_1p20V_25C.lib`
sha256: `5c403ac61e6fcf0d71d911f1ee744872f06aea7082dada0ec0e5fbd740e6c193`
Run: `python -m irqsync.verify.xbench --cells irqsync_dff_x1 irqsync_dff_x2 irqsync_redge irqsync_reqack_ack irqsync_reqack_req irqsync_rstsync2_h irqsync_rstsync2_l irqsync_rstsync3_h irqsync_rstsync3_l --jobs 4 --report reports/xbench --run-dir /tmp/xbfull/r1` at commit 2f4e867507813fb13b5aeed24563eedf9477a0f4, 2026-12-17
Points: 35, 35 OK, 0 FAIL

Values in SI units (s, F, J, W); slope: d(clock-to-Q excess)/d(time) at a search's answer; conditions: how many, the best and the worst (worst-over-conditions entries).

| entry | at | Liberty | simulated | slope | error | limit | verdict | conditions |
|---|---|---|---|---|---|---|---|---|
| `(cell) leakage_power when !CLK&!RST_B&!RST_SYNC_B` | - | 7.458740e-10 | 7.459015e-10 | - | -2.752000e-14 | 1.591803e-11 | OK |  |
| `(cell) leakage_power when !CLK&RST_B&!RST_SYNC_B` | - | 7.548030e-10 | 7.548032e-10 | - | -1.800000e-16 | 1.609606e-11 | OK |  |
| `(cell) leakage_power when !CLK&RST_B&RST_SYNC_B` | - | 6.941300e-10 | 6.941342e-10 | - | -4.240000e-15 | 1.488268e-11 | OK |  |
| `(cell) leakage_power when CLK&!RST_B&!RST_SYNC_B` | - | 7.034350e-10 | 7.034437e-10 | - | -8.720000e-15 | 1.506887e-11 | OK |  |
| `(cell) leakage_power when CLK&RST_B&!RST_SYNC_B` | - | 7.010910e-10 | 7.011021e-10 | - | -1.110000e-14 | 1.502204e-11 | OK |  |
| `(cell) leakage_power when CLK&RST_B&RST_SYNC_B` | - | 5.888690e-10 | 5.888682e-10 | - | 8.000000e-16 | 1.277736e-11 | OK |  |
| `(cell) cell_leakage_power` | - | 6.980330e-10 | 6.980422e-10 | - | -9.160000e-15 | 1.496084e-11 | OK |  |
| `CLK capacitance` | - | 2.946620e-15 | 2.951767e-15 | - | -5.146667e-18 | 1.085530e-16 | OK | 24; best 20 ps rise CLK=0 RST_B=0 IQ1=0 IQ2=0 = 2.321667e-15; worst 400 ps fall CLK=1 RST_B=1 IQ1=1 IQ2=1 = 2.951767e-15 |
| `CLK capacitance rise` | - | 2.933790e-15 | 2.936317e-15 | - | -2.526667e-18 | 1.080895e-16 | OK | 12; best 20 ps rise CLK=0 RST_B=0 IQ1=0 IQ2=0 = 2.321667e-15; worst 400 ps rise CLK=0 RST_B=1 IQ1=0 IQ2=0 = 2.936317e-15 |
| `CLK capacitance fall` | - | 2.946620e-15 | 2.951767e-15 | - | -5.146667e-18 | 1.085530e-16 | OK | 12; best 100 ps fall CLK=1 RST_B=0 IQ1=0 IQ2=0 = 2.388908e-15; worst 400 ps fall CLK=1 RST_B=1 IQ1=1 IQ2=1 = 2.951767e-15 |
| `CLK max_transition` | - | 4.000000e-10 | 4.000000e-10 | - | 5.169879e-26 | 2.200000e-11 | OK |  |
| `CLK minimum_period` | - | 6.067710e-10 | 6.067710e-10 | - | 0.000000e+00 | 2.320313e-11 | OK |  |
| `CLK min_pulse_width rise @ (5e-11)` | 0 | 1.276040e-10 | 1.276509e-10 | - | -4.688438e-14 | 1.138254e-11 | OK | 1; best release = 1.276509e-10; worst release = 1.276509e-10 |
| `CLK min_pulse_width fall @ (5e-11)` | 0 | 3.046870e-10 | 3.034297e-10 | - | 1.257323e-12 | 2.017148e-11 | OK | 1; best release = 3.034297e-10; worst release = 3.034297e-10 |
| `CLK internal_power rise when !RST_B\|(!((IQ1)^(IQ2))) @ (4e-10)` | 2 | 1.504020e-14 | 1.503897e-14 | - | 1.228000e-18 | 8.015589e-16 | OK |  |
| `CLK internal_power fall when !RST_B\|(!((IQ1)^(IQ2))) @ (4e-10)` | 2 | 2.443880e-14 | 2.435632e-14 | - | 8.248000e-17 | 1.174253e-15 | OK |  |
| `CLK internal_power fall when !(!RST_B\|(!((IQ1)^(IQ2)))) @ (4e-10)` | 2 | 5.114880e-14 | 5.115048e-14 | - | -1.680000e-18 | 2.246019e-15 | OK |  |
| `RST_B capacitance` | - | 2.270820e-15 | 2.274283e-15 | - | -3.463333e-18 | 8.822850e-17 | OK | 24; best 20 ps fall CLK=0 RST_B=1 IQ1=1 IQ2=0 = 2.227475e-15; worst 20 ps fall CLK=0 RST_B=1 IQ1=0 IQ2=0 = 2.274283e-15 |
| `RST_B capacitance rise` | - | 2.270820e-15 | 2.268492e-15 | - | 2.328333e-18 | 8.805475e-17 | OK | 6; best 100 ps rise CLK=0 RST_B=0 IQ1=0 IQ2=0 = 2.254592e-15; worst 400 ps rise CLK=1 RST_B=0 IQ1=0 IQ2=0 = 2.268492e-15 |
| `RST_B capacitance fall` | - | 2.270150e-15 | 2.274283e-15 | - | -4.133333e-18 | 8.822850e-17 | OK | 18; best 20 ps fall CLK=0 RST_B=1 IQ1=1 IQ2=0 = 2.227475e-15; worst 20 ps fall CLK=0 RST_B=1 IQ1=0 IQ2=0 = 2.274283e-15 |
| `RST_B max_transition` | - | 4.000000e-10 | 4.000000e-10 | - | 5.169879e-26 | 2.200000e-11 | OK |  |
| `RST_B<-CLK recovery_rising constraint rise @ (3e-10, 3e-10)` | 1,1 | 4.778320e-10 | 4.770681e-10 | inf | 7.639313e-13 | 2.885340e-11 | OK |  |
| `RST_B<-CLK removal_rising constraint rise @ (3e-10, 3e-10)` | 1,1 | -4.761720e-10 | -4.761720e-10 | - | 0.000000e+00 | 2.880860e-11 | OK |  |
| `RST_B min_pulse_width fall @ (5e-11)` | 0 | 2.927080e-10 | 2.964238e-10 | - | -3.715819e-12 | 1.982119e-11 | OK | 2; best CLK=1 = 2.320163e-10; worst CLK=0 = 2.964238e-10 |
| `RST_B internal_power rise when !CLK&!IQ1&!IQ2 @ (4e-10)` | 2 | 4.897540e-14 | 4.897536e-14 | - | 4.000000e-20 | 2.159014e-15 | OK |  |
| `RST_B internal_power fall when !CLK&!IQ1&!IQ2 @ (4e-10)` | 2 | 5.990350e-14 | 5.990448e-14 | - | -9.800000e-19 | 2.596179e-15 | OK |  |
| `RST_B internal_power rise when CLK&!IQ1&!IQ2 @ (4e-10)` | 2 | -3.189060e-16 | -1.209720e-16 | - | -1.979340e-16 | 2.048389e-16 | OK |  |
| `RST_B internal_power fall when CLK&!IQ1&!IQ2 @ (4e-10)` | 2 | 1.133480e-14 | 1.133678e-14 | - | -1.984000e-18 | 6.534714e-16 | OK |  |
| `RST_SYNC_B max_capacitance` | - | 6.464410e-14 | 6.502462e-14 | - | -3.805236e-16 | 3.351231e-15 | OK |  |
| `RST_SYNC_B<-CLK rising_edge delay rise @ (4e-10, 1e-13)` | 2,3 | 7.829830e-10 | 7.823600e-10 | - | 6.230000e-13 | 2.547080e-11 | OK |  |
| `RST_SYNC_B<-CLK rising_edge transition rise @ (4e-10, 1e-13)` | 2,3 | 6.079700e-10 | 6.080000e-10 | - | -3.000000e-14 | 1.924000e-11 | OK |  |
| `RST_SYNC_B<-RST_B clear delay fall @ (2e-11, 1e-15)` | 0,0 | 4.245700e-10 | 4.245000e-10 | - | 7.000000e-14 | 1.473500e-11 | OK | 2; best CLK=1 = 3.815400e-10; worst CLK=0 = 4.245000e-10 |
| `RST_SYNC_B<-RST_B clear transition fall @ (2e-11, 1e-15)` | 0,0 | 3.496000e-11 | 3.500000e-11 | - | -4.000000e-14 | 2.050000e-12 | OK | 2; best CLK=1 = 3.481000e-11; worst CLK=0 = 3.500000e-11 |
| `RST_SYNC_B<-CLK internal_power rise @ (4e-10, 1e-13)` | 2,3 | 2.611920e-14 | 2.605320e-14 | - | 6.600000e-17 | 1.242128e-15 | OK |  |
| `RST_SYNC_B<-RST_B internal_power fall @ (2e-11, 1e-15)` | 0,0 | 1.367680e-13 | 1.367844e-13 | - | -1.640000e-17 | 5.671376e-15 | OK | 2; best CLK=1 = 1.072313e-13; worst CLK=0 = 1.367844e-13 |
