# Independent bench, fixed list: irqsync_redge at typ

Liberty: `cells/irqsync_redge/irqsync_redge__typ_1p20V_25C.lib`
sha256: `64815f1035aae725cc69fa43a484ee7a6ab9dd8182e50d281b8fadfb1074800f`
Run: `python -m irqsync.verify.xbench --cells irqsync_dff_x1 irqsync_dff_x2 irqsync_redge irqsync_reqack_ack irqsync_reqack_req irqsync_rstsync2_h irqsync_rstsync2_l irqsync_rstsync3_h irqsync_rstsync3_l --jobs 4 --report reports/xbench --run-dir /tmp/xbfull/r1` at commit 2f4e867507813fb13b5aeed24563eedf9477a0f4, 2026-12-17
Points: 60, 60 OK, 0 FAIL

Values in SI units (s, F, J, W); slope: d(clock-to-Q excess)/d(time) at a search's answer; conditions: how many, the best and the worst (worst-over-conditions entries).

| entry | at | Liberty | simulated | slope | error | limit | verdict | conditions |
|---|---|---|---|---|---|---|---|---|
| `(cell) leakage_power when !CLK&!D&!P&!RESET_B` | - | 9.356730e-10 | 9.356526e-10 | - | 2.040000e-14 | 1.971305e-11 | OK |  |
| `(cell) leakage_power when !CLK&!D&!P&RESET_B` | - | 1.009740e-09 | 1.009749e-09 | - | -9.080000e-15 | 2.119498e-11 | OK |  |
| `(cell) leakage_power when !CLK&!D&P&RESET_B` | - | 1.062680e-09 | 1.062688e-09 | - | -8.020000e-15 | 2.225376e-11 | OK |  |
| `(cell) leakage_power when !CLK&D&!P&!RESET_B` | - | 9.992320e-10 | 9.992434e-10 | - | -1.136000e-14 | 2.098487e-11 | OK |  |
| `(cell) leakage_power when !CLK&D&!P&RESET_B` | - | 1.002490e-09 | 1.002502e-09 | - | -1.156000e-14 | 2.105003e-11 | OK |  |
| `(cell) leakage_power when !CLK&D&P&RESET_B` | - | 1.055430e-09 | 1.055445e-09 | - | -1.536000e-14 | 2.210891e-11 | OK |  |
| `(cell) leakage_power when CLK&!D&!P&!RESET_B` | - | 8.932390e-10 | 8.932567e-10 | - | -1.772000e-14 | 1.886513e-11 | OK |  |
| `(cell) leakage_power when CLK&!D&!P&RESET_B` | - | 9.723080e-10 | 9.723140e-10 | - | -5.960000e-15 | 2.044628e-11 | OK |  |
| `(cell) leakage_power when CLK&!D&P&RESET_B` | - | 1.059620e-09 | 1.059634e-09 | - | -1.396000e-14 | 2.219268e-11 | OK |  |
| `(cell) leakage_power when CLK&D&!P&!RESET_B` | - | 9.567970e-10 | 9.568069e-10 | - | -9.920000e-15 | 2.013614e-11 | OK |  |
| `(cell) leakage_power when CLK&D&!P&RESET_B` | - | 9.604820e-10 | 9.604822e-10 | - | -2.000000e-16 | 2.020964e-11 | OK |  |
| `(cell) leakage_power when CLK&D&P&RESET_B` | - | 1.047790e-09 | 1.047802e-09 | - | -1.238000e-14 | 2.195605e-11 | OK |  |
| `(cell) cell_leakage_power` | - | 9.962900e-10 | 9.962980e-10 | - | -8.010000e-15 | 2.092596e-11 | OK |  |
| `CLK capacitance` | - | 2.942770e-15 | 2.947925e-15 | - | -5.155000e-18 | 1.084378e-16 | OK | 108; best 20 ps rise CLK=0 D=0 RESET_B=0 IQ1=0 IQ2=0 IQ3=0 = 2.321542e-15; worst 400 ps fall CLK=1 D=1 RESET_B=1 IQ1=0 IQ2=0 IQ3=1 = 2.947925e-15 |
| `CLK capacitance rise` | - | 2.932910e-15 | 2.940325e-15 | - | -7.415000e-18 | 1.082098e-16 | OK | 54; best 20 ps rise CLK=0 D=0 RESET_B=0 IQ1=0 IQ2=0 IQ3=0 = 2.321542e-15; worst 20 ps rise CLK=0 D=1 RESET_B=1 IQ1=0 IQ2=0 IQ3=0 = 2.940325e-15 |
| `CLK capacitance fall` | - | 2.942770e-15 | 2.947925e-15 | - | -5.155000e-18 | 1.084378e-16 | OK | 54; best 20 ps fall CLK=1 D=1 RESET_B=0 IQ1=0 IQ2=0 IQ3=0 = 2.335133e-15; worst 400 ps fall CLK=1 D=1 RESET_B=1 IQ1=0 IQ2=0 IQ3=1 = 2.947925e-15 |
| `CLK max_transition` | - | 4.000000e-10 | 4.000000e-10 | - | 5.169879e-26 | 2.200000e-11 | OK |  |
| `CLK minimum_period` | - | 7.369790e-10 | 7.369790e-10 | - | 0.000000e+00 | 2.710937e-11 | OK |  |
| `CLK min_pulse_width rise @ (5e-11)` | 0 | 1.566570e-10 | 1.576830e-10 | - | -1.026027e-12 | 1.290953e-11 | OK | 1; best new 1 = 1.576830e-10; worst new 1 = 1.576830e-10 |
| `CLK min_pulse_width fall @ (5e-11)` | 0 | 3.683270e-10 | 3.676486e-10 | - | 6.783805e-13 | 2.338243e-11 | OK | 1; best new 1 = 3.676486e-10; worst new 1 = 3.676486e-10 |
| `CLK internal_power rise when !RESET_B\|(!(((IQ1&!IQ2))^((IQ2&!IQ3)))) @ (4e-10)` | 2 | 2.877650e-14 | 2.881390e-14 | - | -3.740200e-17 | 1.352556e-15 | OK |  |
| `CLK internal_power fall when !RESET_B\|(!(((IQ1&!IQ2))^((IQ2&!IQ3)))) @ (4e-10)` | 2 | 4.089940e-14 | 4.085426e-14 | - | 4.514200e-17 | 1.834170e-15 | OK |  |
| `CLK internal_power fall when !(!RESET_B\|(!(((IQ1&!IQ2))^((IQ2&!IQ3))))) @ (4e-10)` | 2 | 8.992390e-14 | 8.992549e-14 | - | -1.595000e-18 | 3.797020e-15 | OK |  |
| `D capacitance` | - | 4.293710e-14 | 4.294217e-14 | - | -5.066667e-18 | 1.308265e-15 | OK | 108; best 20 ps fall CLK=1 D=1 RESET_B=1 IQ1=1 IQ2=0 IQ3=0 = 4.244058e-15; worst 400 ps rise CLK=0 D=0 RESET_B=1 IQ1=0 IQ2=0 IQ3=0 = 4.294217e-14 |
| `D capacitance rise` | - | 4.293710e-14 | 4.294217e-14 | - | -5.066667e-18 | 1.308265e-15 | OK | 54; best 20 ps rise CLK=0 D=0 RESET_B=0 IQ1=0 IQ2=0 IQ3=0 = 4.267658e-15; worst 400 ps rise CLK=0 D=0 RESET_B=1 IQ1=0 IQ2=0 IQ3=0 = 4.294217e-14 |
| `D capacitance fall` | - | 3.468860e-14 | 3.468858e-14 | - | 1.666667e-20 | 1.060657e-15 | OK | 54; best 20 ps fall CLK=1 D=1 RESET_B=1 IQ1=1 IQ2=0 IQ3=0 = 4.244058e-15; worst 400 ps fall CLK=0 D=1 RESET_B=1 IQ1=1 IQ2=1 IQ3=1 = 3.468858e-14 |
| `D max_transition` | - | 2.368420e-10 | 2.312999e-10 | - | 5.542072e-12 | 1.356500e-11 | OK |  |
| `D<-CLK setup_rising constraint rise @ (3e-10, 3e-10)` | 1,1 | 1.875000e-11 | 1.712891e-11 | inf | 1.621094e-12 | 5.856445e-12 | OK |  |
| `D<-CLK setup_rising constraint fall @ (3e-10, 3e-10)` | 1,1 | 6.718750e-11 | 6.541504e-11 | inf | 1.772461e-12 | 8.270752e-12 | OK |  |
| `D<-CLK hold_rising constraint rise @ (3e-10, 3e-10)` | 1,1 | -4.687500e-12 | -3.110352e-12 | inf | -1.577148e-12 | 5.155518e-12 | OK |  |
| `D<-CLK hold_rising constraint fall @ (3e-10, 3e-10)` | 1,1 | -5.937500e-11 | -5.762695e-11 | inf | -1.748047e-12 | 7.881348e-12 | OK |  |
| `D internal_power rise when !CLK&RESET_B @ (4e-10)` | 2 | 7.613900e-15 | 7.609326e-15 | - | 4.574000e-18 | 5.043730e-16 | OK |  |
| `D internal_power fall when !CLK&RESET_B @ (4e-10)` | 2 | 5.715620e-14 | 5.715288e-14 | - | 3.320000e-18 | 2.486115e-15 | OK |  |
| `D internal_power rise when !CLK&!RESET_B @ (4e-10)` | 2 | -9.609600e-16 | -9.636000e-16 | - | 2.640000e-18 | 2.385440e-16 | OK |  |
| `D internal_power fall when !CLK&!RESET_B @ (4e-10)` | 2 | 5.479160e-15 | 5.481576e-15 | - | -2.416000e-18 | 4.192630e-16 | OK |  |
| `D internal_power rise when CLK&RESET_B @ (4e-10)` | 2 | -9.444630e-16 | -9.477271e-16 | - | 3.264150e-18 | 2.379091e-16 | OK |  |
| `D internal_power fall when CLK&RESET_B @ (4e-10)` | 2 | 5.488810e-15 | 5.488745e-15 | - | 6.550000e-20 | 4.195498e-16 | OK |  |
| `D internal_power rise when CLK&!RESET_B @ (4e-10)` | 2 | -9.609960e-16 | -9.526104e-16 | - | -8.385600e-18 | 2.381044e-16 | OK |  |
| `D internal_power fall when CLK&!RESET_B @ (4e-10)` | 2 | 5.479140e-15 | 5.483640e-15 | - | -4.500000e-18 | 4.193456e-16 | OK |  |
| `RESET_B capacitance` | - | 2.268900e-15 | 2.276142e-15 | - | -7.241667e-18 | 8.828425e-17 | OK | 108; best 20 ps rise CLK=0 D=1 RESET_B=0 IQ1=0 IQ2=0 IQ3=0 = 2.216233e-15; worst 20 ps fall CLK=1 D=0 RESET_B=1 IQ1=0 IQ2=0 IQ3=0 = 2.276142e-15 |
| `RESET_B capacitance rise` | - | 2.268900e-15 | 2.267542e-15 | - | 1.358333e-18 | 8.802625e-17 | OK | 12; best 20 ps rise CLK=0 D=1 RESET_B=0 IQ1=0 IQ2=0 IQ3=0 = 2.216233e-15; worst 400 ps rise CLK=1 D=0 RESET_B=0 IQ1=0 IQ2=0 IQ3=0 = 2.267542e-15 |
| `RESET_B capacitance fall` | - | 2.267970e-15 | 2.276142e-15 | - | -8.171667e-18 | 8.828425e-17 | OK | 96; best 20 ps fall CLK=0 D=1 RESET_B=1 IQ1=0 IQ2=1 IQ3=0 = 2.219292e-15; worst 20 ps fall CLK=1 D=0 RESET_B=1 IQ1=0 IQ2=0 IQ3=0 = 2.276142e-15 |
| `RESET_B max_transition` | - | 4.000000e-10 | 4.000000e-10 | - | 5.169879e-26 | 2.200000e-11 | OK |  |
| `RESET_B<-CLK recovery_rising constraint rise @ (3e-10, 3e-10)` | 1,1 | 5.349610e-10 | 5.341524e-10 | inf | 8.085633e-13 | 3.170762e-11 | OK |  |
| `RESET_B<-CLK removal_rising constraint rise @ (3e-10, 3e-10)` | 1,1 | -5.326170e-10 | -5.334237e-10 | - | 8.067320e-13 | 3.167119e-11 | OK |  |
| `RESET_B min_pulse_width fall @ (5e-11)` | 0 | 3.417810e-10 | 3.411234e-10 | - | 6.576414e-13 | 2.205617e-11 | OK | 2; best CLK=1 = 2.628640e-10; worst CLK=0 = 3.411234e-10 |
| `RESET_B internal_power rise when !CLK&!IQ1&!IQ2&!IQ3 @ (4e-10)` | 2 | 2.934350e-14 | 2.934468e-14 | - | -1.180000e-18 | 1.373787e-15 | OK |  |
| `RESET_B internal_power fall when !CLK&!IQ1&!IQ2&!IQ3 @ (4e-10)` | 2 | 5.165750e-14 | 5.165796e-14 | - | -4.600000e-19 | 2.266318e-15 | OK |  |
| `RESET_B internal_power rise when CLK&!IQ1&!IQ2&!IQ3 @ (4e-10)` | 2 | -3.310410e-16 | -2.336490e-16 | - | -9.739200e-17 | 2.093460e-16 | OK |  |
| `RESET_B internal_power fall when CLK&!IQ1&!IQ2&!IQ3 @ (4e-10)` | 2 | 1.447090e-14 | 1.446966e-14 | - | 1.240000e-18 | 7.787864e-16 | OK |  |
| `P max_capacitance` | - | 4.890390e-14 | 4.893170e-14 | - | -2.779891e-17 | 2.546585e-15 | OK |  |
| `P<-CLK rising_edge delay rise @ (4e-10, 1e-13)` | 2,3 | 1.041970e-09 | 1.040610e-09 | - | 1.360000e-12 | 3.321830e-11 | OK |  |
| `P<-CLK rising_edge transition rise @ (4e-10, 1e-13)` | 2,3 | 7.701000e-10 | 7.701000e-10 | - | -1.654361e-24 | 2.410300e-11 | OK |  |
| `P<-CLK rising_edge delay fall @ (4e-10, 1e-13)` | 2,3 | 1.023930e-09 | 1.023033e-09 | - | 8.966667e-13 | 3.269100e-11 | OK |  |
| `P<-CLK rising_edge transition fall @ (4e-10, 1e-13)` | 2,3 | 7.875000e-10 | 7.874000e-10 | - | 1.000000e-13 | 2.462200e-11 | OK |  |
| `P<-RESET_B clear delay fall @ (2e-11, 1e-15)` | 0,0 | 5.969500e-10 | 5.970000e-10 | - | -5.000000e-14 | 1.991000e-11 | OK | 2; best CLK=1 = 5.348400e-10; worst CLK=0 = 5.970000e-10 |
| `P<-RESET_B clear transition fall @ (2e-11, 1e-15)` | 0,0 | 2.878000e-11 | 2.890000e-11 | - | -1.200000e-13 | 1.867000e-12 | OK | 2; best CLK=1 = 2.881000e-11; worst CLK=0 = 2.890000e-11 |
| `P<-CLK internal_power rise @ (4e-10, 1e-13)` | 2,3 | 4.253280e-14 | 4.247880e-14 | - | 5.400000e-17 | 1.899152e-15 | OK |  |
| `P<-CLK internal_power fall @ (4e-10, 1e-13)` | 2,3 | 3.591170e-14 | 3.576012e-14 | - | 1.515800e-16 | 1.630405e-15 | OK |  |
| `P<-RESET_B internal_power fall @ (2e-11, 1e-15)` | 0,0 | 1.940770e-13 | 1.940964e-13 | - | -1.940000e-17 | 7.963856e-15 | OK | 2; best CLK=1 = 1.227876e-13; worst CLK=0 = 1.940964e-13 |
