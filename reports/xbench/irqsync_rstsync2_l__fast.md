# Independent bench, fixed list: irqsync_rstsync2_l at fast

Liberty: `cells/irqsync_rstsync2_l/irqsync_rstsync2_l__fast_1p32V_m40C.lib`
sha256: `c0336016ae39dae1c6e6476a124f39ad957019b69b579c0033b7ffade1db794e`
Run: `python -m irqsync.verify.xbench --cells irqsync_dff_x1 irqsync_dff_x2 irqsync_redge irqsync_reqack_ack irqsync_reqack_req irqsync_rstsync2_h irqsync_rstsync2_l irqsync_rstsync3_h irqsync_rstsync3_l --jobs 4 --report reports/xbench --run-dir /tmp/xbfull/r1` at commit 2f4e867507813fb13b5aeed24563eedf9477a0f4, 2026-12-17
Points: 35, 35 OK, 0 FAIL

Values in SI units (s, F, J, W); slope: d(clock-to-Q excess)/d(time) at a search's answer; conditions: how many, the best and the worst (worst-over-conditions entries).

| entry | at | Liberty | simulated | slope | error | limit | verdict | conditions |
|---|---|---|---|---|---|---|---|---|
| `(cell) leakage_power when !CLK&!RST_B&!RST_SYNC_B` | - | 1.368960e-09 | 1.368979e-09 | - | -1.860000e-14 | 2.837957e-11 | OK |  |
| `(cell) leakage_power when !CLK&RST_B&!RST_SYNC_B` | - | 1.391530e-09 | 1.391520e-09 | - | 1.042000e-14 | 2.883039e-11 | OK |  |
| `(cell) leakage_power when !CLK&RST_B&RST_SYNC_B` | - | 1.342290e-09 | 1.342284e-09 | - | 5.760000e-15 | 2.784568e-11 | OK |  |
| `(cell) leakage_power when CLK&!RST_B&!RST_SYNC_B` | - | 1.307570e-09 | 1.307584e-09 | - | -1.447600e-14 | 2.715169e-11 | OK |  |
| `(cell) leakage_power when CLK&RST_B&!RST_SYNC_B` | - | 1.104030e-09 | 1.104021e-09 | - | 8.532000e-15 | 2.308043e-11 | OK |  |
| `(cell) leakage_power when CLK&RST_B&RST_SYNC_B` | - | 1.029450e-09 | 1.029436e-09 | - | 1.394400e-14 | 2.158872e-11 | OK |  |
| `(cell) cell_leakage_power` | - | 1.257310e-09 | 1.257304e-09 | - | 5.930000e-15 | 2.614608e-11 | OK |  |
| `CLK capacitance` | - | 3.097400e-15 | 3.101697e-15 | - | -4.296970e-18 | 1.130509e-16 | OK | 24; best 20 ps rise CLK=0 RST_B=0 IQ1=0 IQ2=0 = 2.467076e-15; worst 20 ps fall CLK=1 RST_B=1 IQ1=1 IQ2=1 = 3.101697e-15 |
| `CLK capacitance rise` | - | 3.085400e-15 | 3.086462e-15 | - | -1.062121e-18 | 1.125939e-16 | OK | 12; best 20 ps rise CLK=0 RST_B=0 IQ1=0 IQ2=0 = 2.467076e-15; worst 400 ps rise CLK=0 RST_B=1 IQ1=0 IQ2=0 = 3.086462e-15 |
| `CLK capacitance fall` | - | 3.097400e-15 | 3.101697e-15 | - | -4.296970e-18 | 1.130509e-16 | OK | 12; best 100 ps fall CLK=1 RST_B=0 IQ1=0 IQ2=0 = 2.522970e-15; worst 20 ps fall CLK=1 RST_B=1 IQ1=1 IQ2=1 = 3.101697e-15 |
| `CLK max_transition` | - | 4.000000e-10 | 4.000000e-10 | - | 5.169879e-26 | 2.200000e-11 | OK |  |
| `CLK minimum_period` | - | 3.997400e-10 | 3.990371e-10 | - | 7.029219e-13 | 1.697111e-11 | OK |  |
| `CLK min_pulse_width rise @ (5e-11)` | 0 | 9.716800e-11 | 9.712423e-11 | - | 4.376667e-14 | 9.856212e-12 | OK | 1; best release = 9.712423e-11; worst release = 9.712423e-11 |
| `CLK min_pulse_width fall @ (5e-11)` | 0 | 2.023110e-10 | 2.017623e-10 | - | 5.486805e-13 | 1.508812e-11 | OK | 1; best release = 2.017623e-10; worst release = 2.017623e-10 |
| `CLK internal_power rise when !RST_B\|(!((IQ1)^(IQ2))) @ (4e-10)` | 2 | 1.941420e-14 | 1.941257e-14 | - | 1.628800e-18 | 9.765028e-16 | OK |  |
| `CLK internal_power fall when !RST_B\|(!((IQ1)^(IQ2))) @ (4e-10)` | 2 | 3.242580e-14 | 3.232694e-14 | - | 9.885920e-17 | 1.493078e-15 | OK |  |
| `CLK internal_power fall when !(!RST_B\|(!((IQ1)^(IQ2)))) @ (4e-10)` | 2 | 6.753530e-14 | 6.753608e-14 | - | -7.840000e-19 | 2.901443e-15 | OK |  |
| `RST_B capacitance` | - | 2.371950e-15 | 2.372758e-15 | - | -8.075758e-19 | 9.118273e-17 | OK | 24; best 20 ps fall CLK=1 RST_B=1 IQ1=0 IQ2=0 = 2.323545e-15; worst 400 ps fall CLK=0 RST_B=1 IQ1=1 IQ2=1 = 2.372758e-15 |
| `RST_B capacitance rise` | - | 2.371950e-15 | 2.369932e-15 | - | 2.018182e-18 | 9.109795e-17 | OK | 6; best 100 ps rise CLK=1 RST_B=0 IQ1=0 IQ2=0 = 2.349977e-15; worst 20 ps rise CLK=1 RST_B=0 IQ1=0 IQ2=0 = 2.369932e-15 |
| `RST_B capacitance fall` | - | 2.370590e-15 | 2.372758e-15 | - | -2.167576e-18 | 9.118273e-17 | OK | 18; best 20 ps fall CLK=1 RST_B=1 IQ1=0 IQ2=0 = 2.323545e-15; worst 400 ps fall CLK=0 RST_B=1 IQ1=1 IQ2=1 = 2.372758e-15 |
| `RST_B max_transition` | - | 4.000000e-10 | 4.000000e-10 | - | 5.169879e-26 | 2.200000e-11 | OK |  |
| `RST_B<-CLK recovery_rising constraint rise @ (3e-10, 3e-10)` | 1,1 | 3.518550e-10 | 3.511895e-10 | inf | 6.655117e-13 | 2.255947e-11 | OK |  |
| `RST_B<-CLK removal_rising constraint rise @ (3e-10, 3e-10)` | 1,1 | -3.500000e-10 | -3.506641e-10 | - | 6.640625e-13 | 2.253320e-11 | OK |  |
| `RST_B min_pulse_width fall @ (5e-11)` | 0 | 1.945640e-10 | 1.972771e-10 | - | -2.713141e-12 | 1.486386e-11 | OK | 2; best CLK=1 = 1.565800e-10; worst CLK=0 = 1.972771e-10 |
| `RST_B internal_power rise when !CLK&!IQ1&!IQ2 @ (4e-10)` | 2 | 6.393060e-14 | 6.393064e-14 | - | -3.600000e-20 | 2.757225e-15 | OK |  |
| `RST_B internal_power fall when !CLK&!IQ1&!IQ2 @ (4e-10)` | 2 | 7.792110e-14 | 7.792224e-14 | - | -1.140000e-18 | 3.316890e-15 | OK |  |
| `RST_B internal_power rise when CLK&!IQ1&!IQ2 @ (4e-10)` | 2 | 2.857720e-16 | 4.916248e-16 | - | -2.058528e-16 | 2.196650e-16 | OK |  |
| `RST_B internal_power fall when CLK&!IQ1&!IQ2 @ (4e-10)` | 2 | 1.504540e-14 | 1.504747e-14 | - | -2.072000e-18 | 8.018989e-16 | OK |  |
| `RST_SYNC_B max_capacitance` | - | 1.000000e-13 | 1.000000e-13 | - | 0.000000e+00 | 5.100000e-15 | OK |  |
| `RST_SYNC_B<-CLK rising_edge delay rise @ (4e-10, 1e-13)` | 2,3 | 5.332830e-10 | 5.324100e-10 | - | 8.730000e-13 | 1.797230e-11 | OK |  |
| `RST_SYNC_B<-CLK rising_edge transition rise @ (4e-10, 1e-13)` | 2,3 | 3.908600e-10 | 3.908000e-10 | - | 6.000000e-14 | 1.272400e-11 | OK |  |
| `RST_SYNC_B<-RST_B clear delay fall @ (2e-11, 1e-15)` | 0,0 | 2.830600e-10 | 2.831000e-10 | - | -4.000000e-14 | 1.049300e-11 | OK | 2; best CLK=1 = 2.519700e-10; worst CLK=0 = 2.831000e-10 |
| `RST_SYNC_B<-RST_B clear transition fall @ (2e-11, 1e-15)` | 0,0 | 2.346000e-11 | 2.350000e-11 | - | -4.000000e-14 | 1.705000e-12 | OK | 2; best CLK=1 = 2.338000e-11; worst CLK=0 = 2.350000e-11 |
| `RST_SYNC_B<-CLK internal_power rise @ (4e-10, 1e-13)` | 2,3 | 3.363890e-14 | 3.356100e-14 | - | 7.790000e-17 | 1.542440e-15 | OK |  |
| `RST_SYNC_B<-RST_B internal_power fall @ (2e-11, 1e-15)` | 0,0 | 1.728460e-13 | 1.728725e-13 | - | -2.648000e-17 | 7.114899e-15 | OK | 2; best CLK=1 = 1.346690e-13; worst CLK=0 = 1.728725e-13 |
