# Independent bench, fixed list: irqsync_reqack_ack at slow

Liberty: `cells/irqsync_reqack_ack/irqsync_reqack_ack__slow_1p08V_125C.lib`
sha256: `87ddc1652324238c194a2a3b2da8b2f8e9d03397a53d64e4ee3258a8e5937bdc`
Run: `python -m irqsync.verify.xbench --cells irqsync_dff_x1 irqsync_dff_x2 irqsync_redge irqsync_reqack_ack irqsync_reqack_req irqsync_rstsync2_h irqsync_rstsync2_l irqsync_rstsync3_h irqsync_rstsync3_l --jobs 4 --report reports/xbench --run-dir /tmp/xbfull/r1` at commit 2f4e867507813fb13b5aeed24563eedf9477a0f4, 2026-12-17
Points: 74, 67 OK, 7 FAIL

Values in SI units (s, F, J, W); slope: d(clock-to-Q excess)/d(time) at a search's answer; conditions: how many, the best and the worst (worst-over-conditions entries).

| entry | at | Liberty | simulated | slope | error | limit | verdict | conditions |
|---|---|---|---|---|---|---|---|---|
| `(cell) leakage_power when !ACK&!CLK&!REQ&!RESET_B&!VALID` | - | 4.874610e-09 | 4.874589e-09 | - | 2.136000e-14 | 9.849177e-11 | OK |  |
| `(cell) leakage_power when !ACK&!CLK&!REQ&RESET_B&!VALID` | - | 5.666410e-09 | 5.666383e-09 | - | 2.692000e-14 | 1.143277e-10 | OK |  |
| `(cell) leakage_power when !ACK&!CLK&!REQ&RESET_B&VALID` | - | 5.758930e-09 | 5.758920e-09 | - | 1.036000e-14 | 1.161784e-10 | OK |  |
| `(cell) leakage_power when !ACK&!CLK&REQ&!RESET_B&!VALID` | - | 5.417190e-09 | 5.417190e-09 | - | -3.600000e-16 | 1.093438e-10 | OK |  |
| `(cell) leakage_power when !ACK&!CLK&REQ&RESET_B&!VALID` | - | 5.945300e-09 | 5.945269e-09 | - | 3.068000e-14 | 1.199054e-10 | OK |  |
| `(cell) leakage_power when !ACK&!CLK&REQ&RESET_B&VALID` | - | 6.037780e-09 | 6.037782e-09 | - | -1.580000e-15 | 1.217556e-10 | OK |  |
| `(cell) leakage_power when !ACK&CLK&!REQ&!RESET_B&!VALID` | - | 4.715700e-09 | 4.715675e-09 | - | 2.472000e-14 | 9.531351e-11 | OK |  |
| `(cell) leakage_power when !ACK&CLK&!REQ&RESET_B&!VALID` | - | 5.882750e-09 | 5.882739e-09 | - | 1.106000e-14 | 1.186548e-10 | OK |  |
| `(cell) leakage_power when !ACK&CLK&!REQ&RESET_B&VALID` | - | 6.379450e-09 | 6.379428e-09 | - | 2.230000e-14 | 1.285886e-10 | OK |  |
| `(cell) leakage_power when !ACK&CLK&REQ&!RESET_B&!VALID` | - | 5.258280e-09 | 5.258261e-09 | - | 1.920000e-14 | 1.061652e-10 | OK |  |
| `(cell) leakage_power when !ACK&CLK&REQ&RESET_B&!VALID` | - | 5.963070e-09 | 5.963049e-09 | - | 2.118000e-14 | 1.202610e-10 | OK |  |
| `(cell) leakage_power when !ACK&CLK&REQ&RESET_B&VALID` | - | 6.459770e-09 | 6.459770e-09 | - | 2.000000e-17 | 1.301954e-10 | OK |  |
| `(cell) leakage_power when ACK&!CLK&!REQ&RESET_B&!VALID` | - | 5.607560e-09 | 5.806017e-09 | - | -1.984568e-10 | 1.171203e-10 | FAIL |  |
| `(cell) leakage_power when ACK&!CLK&REQ&RESET_B&!VALID` | - | 5.894580e-09 | 6.084837e-09 | - | -1.902566e-10 | 1.226967e-10 | FAIL |  |
| `(cell) leakage_power when ACK&CLK&!REQ&RESET_B&!VALID` | - | 6.162540e-09 | 6.355184e-09 | - | -1.926441e-10 | 1.281037e-10 | FAIL |  |
| `(cell) leakage_power when ACK&CLK&REQ&RESET_B&!VALID` | - | 6.245200e-09 | 6.435511e-09 | - | -1.903113e-10 | 1.297102e-10 | FAIL |  |
| `(cell) cell_leakage_power` | - | 5.766820e-09 | 5.815038e-09 | - | -4.821769e-11 | 1.173008e-10 | OK |  |
| `CLK capacitance` | - | 2.799090e-15 | 2.802926e-15 | - | -3.835926e-18 | 1.040878e-16 | OK | 108; best 20 ps fall CLK=1 REQ=1 RESET_B=0 IQ1=0 IQ2=0 IQ3=0 = 2.191565e-15; worst 400 ps rise CLK=0 REQ=1 RESET_B=1 IQ1=0 IQ2=1 IQ3=0 = 2.802926e-15 |
| `CLK capacitance rise` | - | 2.799090e-15 | 2.802926e-15 | - | -3.835926e-18 | 1.040878e-16 | OK | 54; best 20 ps rise CLK=0 REQ=0 RESET_B=0 IQ1=0 IQ2=0 IQ3=0 = 2.198157e-15; worst 400 ps rise CLK=0 REQ=1 RESET_B=1 IQ1=0 IQ2=1 IQ3=0 = 2.802926e-15 |
| `CLK capacitance fall` | - | 2.766320e-15 | 2.775130e-15 | - | -8.809630e-18 | 1.032539e-16 | OK | 54; best 20 ps fall CLK=1 REQ=1 RESET_B=0 IQ1=0 IQ2=0 IQ3=0 = 2.191565e-15; worst 400 ps fall CLK=1 REQ=1 RESET_B=1 IQ1=0 IQ2=1 IQ3=1 = 2.775130e-15 |
| `CLK max_transition` | - | 4.000000e-10 | 4.000000e-10 | - | 5.169879e-26 | 2.200000e-11 | OK |  |
| `CLK minimum_period` | - | 1.141930e-09 | 1.140647e-09 | - | 1.282758e-12 | 3.921942e-11 | OK |  |
| `CLK min_pulse_width rise @ (5e-11)` | 0 | 2.410480e-10 | 2.393112e-10 | - | 1.736831e-12 | 1.704357e-11 | OK | 2; best new 0 = 2.387322e-10; worst new 1 = 2.393112e-10 |
| `CLK min_pulse_width fall @ (5e-11)` | 0 | 5.689290e-10 | 5.680939e-10 | - | 8.351008e-13 | 3.340469e-11 | OK | 2; best new 0 = 5.672588e-10; worst new 1 = 5.680939e-10 |
| `CLK internal_power rise when !RESET_B\|(!((IQ2)^(IQ3))&!(((IQ1&!IQ2))^((IQ2&!IQ3)))) @ (4e-10)` | 2 | 2.035100e-14 | 2.034711e-14 | - | 3.891800e-18 | 1.013884e-15 | OK |  |
| `CLK internal_power fall when !RESET_B\|(!((IQ2)^(IQ3))&!(((IQ1&!IQ2))^((IQ2&!IQ3)))) @ (4e-10)` | 2 | 2.685740e-14 | 2.681510e-14 | - | 4.229870e-17 | 1.272604e-15 | OK |  |
| `CLK internal_power fall when !(!RESET_B\|(!((IQ2)^(IQ3))&!(((IQ1&!IQ2))^((IQ2&!IQ3))))) @ (4e-10)` | 2 | 6.552940e-14 | 6.553134e-14 | - | -1.943600e-18 | 2.821254e-15 | OK |  |
| `REQ capacitance` | - | 3.268410e-14 | 3.268880e-14 | - | -4.696296e-18 | 1.000664e-15 | OK | 108; best 20 ps rise CLK=1 REQ=0 RESET_B=1 IQ1=1 IQ2=0 IQ3=1 = 4.231528e-15; worst 400 ps rise CLK=0 REQ=0 RESET_B=1 IQ1=0 IQ2=1 IQ3=0 = 3.268880e-14 |
| `REQ capacitance rise` | - | 3.268410e-14 | 3.268880e-14 | - | -4.696296e-18 | 1.000664e-15 | OK | 54; best 20 ps rise CLK=1 REQ=0 RESET_B=1 IQ1=1 IQ2=0 IQ3=1 = 4.231528e-15; worst 400 ps rise CLK=0 REQ=0 RESET_B=1 IQ1=0 IQ2=1 IQ3=0 = 3.268880e-14 |
| `REQ capacitance fall` | - | 2.828290e-14 | 2.828287e-14 | - | 2.962963e-20 | 8.684861e-16 | OK | 54; best 20 ps fall CLK=1 REQ=1 RESET_B=1 IQ1=0 IQ2=1 IQ3=1 = 4.245454e-15; worst 400 ps fall CLK=0 REQ=1 RESET_B=1 IQ1=1 IQ2=1 IQ3=1 = 2.828287e-14 |
| `REQ max_transition` | - | 3.446300e-10 | 3.461733e-10 | - | -1.543256e-12 | 1.930866e-11 | OK |  |
| `REQ<-CLK setup_rising constraint rise @ (3e-10, 3e-10)` | 1,1 | -2.031250e-11 | -2.031250e-11 | inf | 3.231174e-27 | 6.015625e-12 | OK |  |
| `REQ<-CLK setup_rising constraint fall @ (3e-10, 3e-10)` | 1,1 | 5.312500e-11 | 5.226074e-11 | inf | 8.642578e-13 | 7.613037e-12 | OK |  |
| `REQ<-CLK hold_rising constraint rise @ (3e-10, 3e-10)` | 1,1 | 4.218750e-11 | 4.303467e-11 | inf | -8.471680e-13 | 7.151733e-12 | OK |  |
| `REQ<-CLK hold_rising constraint fall @ (3e-10, 3e-10)` | 1,1 | -3.906250e-11 | -3.822021e-11 | inf | -8.422852e-13 | 6.911011e-12 | OK |  |
| `REQ internal_power rise when !CLK&RESET_B @ (4e-10)` | 2 | 3.044230e-15 | 3.040165e-15 | - | 4.065100e-18 | 3.216066e-16 | OK |  |
| `REQ internal_power fall when !CLK&RESET_B @ (4e-10)` | 2 | 3.538030e-14 | 3.537718e-14 | - | 3.118000e-18 | 1.615087e-15 | OK |  |
| `REQ internal_power rise when !CLK&!RESET_B @ (4e-10)` | 2 | -1.013390e-15 | -1.015550e-15 | - | 2.159920e-18 | 2.406220e-16 | OK |  |
| `REQ internal_power fall when !CLK&!RESET_B @ (4e-10)` | 2 | 4.067710e-15 | 4.069732e-15 | - | -2.021600e-18 | 3.627893e-16 | OK |  |
| `REQ internal_power rise when CLK&RESET_B @ (4e-10)` | 2 | -9.918260e-16 | -9.953812e-16 | - | 3.555190e-18 | 2.398152e-16 | OK |  |
| `REQ internal_power fall when CLK&RESET_B @ (4e-10)` | 2 | 4.080730e-15 | 4.080371e-15 | - | 3.590500e-19 | 3.632148e-16 | OK |  |
| `REQ internal_power rise when CLK&!RESET_B @ (4e-10)` | 2 | -1.013570e-15 | -1.004377e-15 | - | -9.192680e-18 | 2.401751e-16 | OK |  |
| `REQ internal_power fall when CLK&!RESET_B @ (4e-10)` | 2 | 4.067520e-15 | 4.072248e-15 | - | -4.728000e-18 | 3.628899e-16 | OK |  |
| `RESET_B capacitance` | - | 2.173600e-15 | 2.173796e-15 | - | -1.962963e-19 | 8.521389e-17 | OK | 108; best 20 ps fall CLK=0 REQ=1 RESET_B=1 IQ1=1 IQ2=1 IQ3=1 = 2.117491e-15; worst 400 ps fall CLK=1 REQ=0 RESET_B=1 IQ1=0 IQ2=0 IQ3=1 = 2.173796e-15 |
| `RESET_B capacitance rise` | - | 2.173580e-15 | 2.173231e-15 | - | 3.485185e-19 | 8.519694e-17 | OK | 12; best 20 ps rise CLK=0 REQ=1 RESET_B=0 IQ1=0 IQ2=0 IQ3=0 = 2.122083e-15; worst 400 ps rise CLK=1 REQ=0 RESET_B=0 IQ1=0 IQ2=0 IQ3=0 = 2.173231e-15 |
| `RESET_B capacitance fall` | - | 2.173600e-15 | 2.173796e-15 | - | -1.962963e-19 | 8.521389e-17 | OK | 96; best 20 ps fall CLK=0 REQ=1 RESET_B=1 IQ1=1 IQ2=1 IQ3=1 = 2.117491e-15; worst 400 ps fall CLK=1 REQ=0 RESET_B=1 IQ1=0 IQ2=0 IQ3=1 = 2.173796e-15 |
| `RESET_B max_transition` | - | 4.000000e-10 | 4.000000e-10 | - | 5.169879e-26 | 2.200000e-11 | OK |  |
| `RESET_B<-CLK recovery_rising constraint rise @ (3e-10, 3e-10)` | 1,1 | 7.532230e-10 | 7.512648e-10 | inf | 1.958161e-12 | 4.256324e-11 | OK |  |
| `RESET_B<-CLK removal_rising constraint rise @ (3e-10, 3e-10)` | 1,1 | -7.517580e-10 | -7.498021e-10 | - | -1.955872e-12 | 4.249011e-11 | OK |  |
| `RESET_B min_pulse_width fall @ (5e-11)` | 0 | 5.795080e-10 | 5.795080e-10 | - | 0.000000e+00 | 3.397540e-11 | OK | 2; best CLK=1 = 4.707990e-10; worst CLK=0 = 5.795080e-10 |
| `RESET_B internal_power rise when !CLK&!IQ1&!IQ2&!IQ3 @ (4e-10)` | 2 | 2.287690e-14 | 2.287780e-14 | - | -9.020000e-19 | 1.115112e-15 | OK |  |
| `RESET_B internal_power fall when !CLK&!IQ1&!IQ2&!IQ3 @ (4e-10)` | 2 | 4.092390e-14 | 4.092741e-14 | - | -3.510000e-18 | 1.837096e-15 | OK |  |
| `RESET_B internal_power rise when CLK&!IQ1&!IQ2&!IQ3 @ (4e-10)` | 2 | -2.589310e-16 | -1.672458e-16 | - | -9.168522e-17 | 2.066898e-16 | OK |  |
| `RESET_B internal_power fall when CLK&!IQ1&!IQ2&!IQ3 @ (4e-10)` | 2 | 1.129980e-14 | 1.129837e-14 | - | 1.434000e-18 | 6.519346e-16 | OK |  |
| `ACK max_capacitance` | - | 3.735280e-14 | - | - | - | - | FAIL | TimestepTooSmall: /tmp/xbfull/r1/runs/irqsync_reqack_ack/slow/tmph8fdqpob/async0_alt_pyaqxjxl: timestep too small |
| `ACK<-CLK rising_edge delay rise @ (4e-10, 1e-13)` | 2,3 | 1.251030e-09 | 1.250733e-09 | - | 2.966667e-13 | 3.952200e-11 | OK |  |
| `ACK<-CLK rising_edge transition rise @ (4e-10, 1e-13)` | 2,3 | 9.732000e-10 | 9.732000e-10 | - | -2.274747e-24 | 3.019600e-11 | OK |  |
| `ACK<-CLK rising_edge delay fall @ (4e-10, 1e-13)` | 2,3 | 1.115030e-09 | 1.113867e-09 | - | 1.163333e-12 | 3.541600e-11 | OK |  |
| `ACK<-CLK rising_edge transition fall @ (4e-10, 1e-13)` | 2,3 | 8.105000e-10 | 8.075000e-10 | - | 3.000000e-12 | 2.522500e-11 | OK |  |
| `ACK<-RESET_B clear delay fall @ (2e-11, 1e-15)` | 0,0 | 8.303700e-10 | 8.303000e-10 | - | 7.000000e-14 | 2.690900e-11 | OK | 2; best CLK=1 = 7.474000e-10; worst CLK=0 = 8.303000e-10 |
| `ACK<-RESET_B clear transition fall @ (2e-11, 1e-15)` | 0,0 | 9.079000e-11 | 9.090000e-11 | - | -1.100000e-13 | 3.727000e-12 | OK | 2; best CLK=1 = 8.970000e-11; worst CLK=0 = 9.090000e-11 |
| `ACK<-CLK internal_power rise @ (4e-10, 1e-13)` | 2,3 | 2.904120e-14 | 2.905416e-14 | - | -1.296000e-17 | 1.362166e-15 | OK |  |
| `ACK<-CLK internal_power fall @ (4e-10, 1e-13)` | 2,3 | 2.720760e-14 | 2.691446e-14 | - | 2.931360e-16 | 1.276579e-15 | OK |  |
| `ACK<-RESET_B internal_power fall @ (2e-11, 1e-15)` | 0,0 | 1.821070e-13 | 1.821161e-13 | - | -9.080000e-18 | 7.484643e-15 | OK | 2; best CLK=1 = 1.514257e-13; worst CLK=0 = 1.821161e-13 |
| `VALID max_capacitance` | - | 2.730810e-14 | - | - | - | - | FAIL | BenchError: irqsync_reqack_ack VALID: not at rest around the fall within 3 runs: /tmp/xbfull/r1/runs/irqsync_reqack_ack/slow/tmp_361dxvw/async1_83cxqe8_ |
| `VALID<-CLK rising_edge delay rise @ (4e-10, 1e-13)` | 2,3 | 1.570170e-09 | 1.569300e-09 | - | 8.700000e-13 | 4.907900e-11 | OK |  |
| `VALID<-CLK rising_edge transition rise @ (4e-10, 1e-13)` | 2,3 | 1.194200e-09 | 1.194100e-09 | - | 1.000000e-13 | 3.682300e-11 | OK |  |
| `VALID<-CLK rising_edge delay fall @ (4e-10, 1e-13)` | 2,3 | 1.616430e-09 | 1.623033e-09 | - | -6.603333e-12 | 5.069100e-11 | OK |  |
| `VALID<-CLK rising_edge transition fall @ (4e-10, 1e-13)` | 2,3 | 1.334000e-09 | 1.333900e-09 | - | 1.000000e-13 | 4.101700e-11 | OK |  |
| `VALID<-RESET_B clear delay fall @ (2e-11, 1e-15)` | 0,0 | 9.904000e-10 | 9.904000e-10 | - | 6.203855e-25 | 3.171200e-11 | OK | 2; best CLK=1 = 9.014700e-10; worst CLK=0 = 9.904000e-10 |
| `VALID<-RESET_B clear transition fall @ (2e-11, 1e-15)` | 0,0 | 4.843000e-11 | 4.843000e-11 | - | -1.247233e-24 | 2.452900e-12 | OK | 2; best CLK=0 = 4.840000e-11; worst CLK=1 = 4.843000e-11 |
| `VALID<-CLK internal_power rise @ (4e-10, 1e-13)` | 2,3 | 3.367870e-14 | 3.369924e-14 | - | -2.054000e-17 | 1.547970e-15 | OK |  |
| `VALID<-CLK internal_power fall @ (4e-10, 1e-13)` | 2,3 | 3.125820e-14 | 2.880868e-14 | - | 2.449524e-15 | 1.352347e-15 | FAIL |  |
| `VALID<-RESET_B internal_power fall @ (2e-11, 1e-15)` | 0,0 | 1.611230e-13 | 1.611306e-13 | - | -7.600000e-18 | 6.645224e-15 | OK | 2; best CLK=1 = 1.062311e-13; worst CLK=0 = 1.611306e-13 |
