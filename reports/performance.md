# Performance: irqsync_dff_x1 against sg13g2_dfrbp_1

Measured with ngspice and the kit's models (`cornerMOSlv.lib`, `.spiceinit`) on Magic RC extractions
of both layouts (`python -m irqsync.verify.pex`; with `--ref-sch` the reference also on its kit
netlist, last column). Reproduce everything (all cells, three corners, both D edges for tau):

```sh
make pex char        # = python -m irqsync.verify.pex; python -m irqsync.char; python -m irqsync.char.report
```

Bench (irqsync/char/bench.py, measure.py): 50 ps 20-80 % input slews, 5 fF on Q; clock-to-Q at 50 %.
Setup / hold: bisection (1 ps) to where clock-to-Q grows 10 %. Max toggle: Q → kit `sg13g2_inv_1` →
D, highest clock that still divides by two (bisection, 2 ps in period; clock ramps shortened to a
quarter period above 1.2 GHz). Tau: balance offset by bisection to 1e-16 s (metastability options
reltol 1e-6, 2 ps max step throughout), clock-to-Q at 11 offsets 1e-15 .. 1e-10 s past it,
`scipy.stats.linregress` of clock-to-Q against ln(offset) on the longest run of small offsets whose
residuals all stay under 1 ps (the linear region); the worse of the D edges run is used.
T0 = 2 exp(a / tau) (both sides of the balance point). MTBF = exp(t_r / tau) / (T0 f_clk f_data) with
f_clk = 500 MHz, f_data = 100 MHz, t_r = (N-1)(T - t_setup) - (N-2) t_clk→Q.
Energy: supply energy per clock at 500 MHz, no load, over 4 cycles. Leakage: supply power with CLK high,
averaged over Q = 0 and Q = 1.

Liberty tables (every clocked cell, `python -m irqsync.char --quick --no-ref`): clock-to-Q, transition
and internal energy over 3 clock slews x 3 loads; the async pin's assertion arc over 3 slews x 3 loads;
setup/hold (flops: 2 x 2 slews) and recovery/removal, bisection to 2 ps. Capture benches clock at
1.50 ns (longer for slow ramps), ngspice max step 10 ps (timing options). To fit the
run time: a synchroniser's D and a reset synchroniser's release are asynchronous by design, so their
constraints are one value at 50 ps slews, not a table; an `_x2` cell (its CDL differs from the `_x1`
only in the output inverter) takes the `_x1`'s constraint tables and has its own nominal setup measured
as a check (table below); tau and max toggle run on the flop only.

## Against the design targets (extracted netlists)

| corner | tau ours/kit (target ≤ 0.70) | max toggle ours/kit (target ≥ 1.25) |
|---|---|---|
| typ | 0.538 (met) | 1.007 (missed) |
| slow | 0.565 (met) | 1.031 (missed) |

### typ (1.20 V, 25 °C)

| quantity | irqsync_dff_x1 (Magic RC) | sg13g2_dfrbp_1 (Magic RC) | ratio ours/kit | sg13g2_dfrbp_1 (kit netlist) |
|---|---|---|---|---|
| area (um²) | 38.10 | 52.62 | 0.724 | – |
| clk→Q rise (ps) | 222.5 | 231.4 | 0.961 | – |
| clk→Q fall (ps) | 191.6 | 215.7 | 0.888 | – |
| setup, D rise / fall (ps) | 3.9 / 34.4 | 183.6 / 178.1 |  | – |
| hold, D rise / fall (ps) | -18.0 / 47.7 | – |  | – |
| max toggle (GHz) | 2.236 | 2.220 | 1.007 | – |
| tau, worse of D rise/fall (ps) | 45.0 | 83.5 | 0.538 | – |
| tau D rise / D fall (ps) | 45.0 / – | 83.5 / – |  | – |
| fit of the worse: points, rms / max residual (ps) | 4 pts to 3e-14 s, 0.57 / 0.72 | 4 pts to 3e-14 s, 0.91 / 1.29 |  | – |
| T0 (s) | 9.00e-10 | 4.23e-10 | 2.130 | – |
| MTBF 2-stage | 10^3.8 y | 10^-5.4 y |  | – |
| MTBF 3-stage | 10^20.7 y | 10^2.9 y |  | – |
| energy/clock, D static (fJ) | 17.16 | 24.63 | 0.697 | – |
| energy/clock, D toggling (fJ) | 40.95 | 61.15 | 0.670 | – |
| leakage (pW) | 267 | 5218 | 0.051 | – |
| CLK / D capacitance (fF) | 2.15 / 5.69 | 4.13 / 2.23 |  | – |

Every clocked cell at typ (clock-to-Q from the edge that brings D, or the reset release, to the output; setup/hold of stage 1; async pin: assertion delay / recovery / removal; 50 ps slews, 5 fF):

| cell | area (um²) | clk→Q rise / fall (ps) | setup rise / fall (ps) | hold rise / fall (ps) | async (ps) | energy static / toggling (fJ) | leakage (pW) |
|---|---|---|---|---|---|---|---|
| irqsync_dff_x1 | 38.10 | 222.5 / 191.6 | 3.9 / 34.4 | -18.0 / 47.7 | –: – / – / – | 17.16 / 40.95 | 267 |
| irqsync_dff_x2 | 39.92 | 222.9 / 204.6 | 5.5 / 33.6 | -18.0 / 47.7 | –: – / – / – | 17.16 / 43.75 | 307 |
| irqsync_redge | 114.31 | 381.0 / 345.8 | -25.0 / – | -4.7 / – | RESET_B: 533.8 / 403.1 / -401.5 | 48.12 / 168.68 | 5447 |
| irqsync_rstsync2_h | 79.83 | – / 214.6 | – / – | – / – | RST: 223.0 / 283.0 / -281.9 | 35.70 / – | 5137 |
| irqsync_rstsync2_l | 79.83 | 241.2 / – | – / – | – / – | RST_B: 379.3 / 363.6 / -363.3 | 35.22 / – | 5102 |
| irqsync_rstsync3_h | 112.49 | – / 232.8 | – / – | – / – | RST: 223.2 / 347.5 / -345.0 | 47.16 / – | 5440 |
| irqsync_rstsync3_l | 110.68 | 278.0 / – | – / – | – / – | RST_B: 417.9 / 450.0 / -447.9 | 46.38 / – | 5384 |
| irqsync_sync2r_x1 | 76.20 | 240.6 / 213.9 | -7.8 / 18.8 | -12.5 / 21.9 | RESET_B: 375.8 / 317.0 / -316.4 | 36.40 / 106.88 | 5088 |
| irqsync_sync2r_x2 | 78.02 | 241.6 / 227.4 | -8.6 / 18.8 | -12.5 / 21.9 | RESET_B: 393.5 / 317.0 / -316.4 | 36.75 / 108.99 | 5128 |
| irqsync_sync2s_x1 | 79.83 | 240.9 / 213.7 | -9.4 / 20.3 | -14.1 / 21.9 | SET_B: 316.8 / 308.2 / -306.6 | 36.49 / 107.34 | 5089 |
| irqsync_sync2s_x2 | 81.65 | 241.9 / 227.3 | -9.4 / 19.5 | -14.1 / 21.9 | SET_B: 333.5 / 308.2 / -306.6 | 38.39 / 112.55 | 5129 |
| irqsync_sync3r_x1 | 107.05 | 277.4 / 232.0 | -25.0 / 10.9 | -4.7 / 39.1 | RESET_B: 414.4 / 401.7 / -401.5 | 47.55 / 162.96 | 5374 |
| irqsync_sync3r_x2 | 108.86 | 278.3 / 245.4 | -25.0 / 10.9 | -4.7 / 39.1 | RESET_B: 432.6 / 401.7 / -401.5 | 56.09 / 165.06 | 5414 |
| irqsync_sync3s_x1 | 112.49 | 278.0 / 232.0 | -25.0 / 12.5 | -6.2 / 39.1 | SET_B: 353.4 / 382.6 / -379.9 | 46.56 / 161.21 | 5375 |
| irqsync_sync3s_x2 | 112.49 | 278.8 / 245.3 | -25.8 / 12.5 | -6.2 / 39.1 | SET_B: 369.7 / 382.6 / -379.9 | 54.24 / 177.90 | 5415 |
| irqsync_togglesync | 123.38 | 460.0 / 410.9 | -25.0 / 10.9 | -4.7 / 39.1 | RESET_B: 609.0 / 403.1 / -401.5 | 56.32 / 187.05 | 5533 |

Check of the x2 constraints taken from x1 at typ (setup at 50 ps slews):

| cell | constraints from | own setup rise / fall (ps) | x1's (in the Liberty) (ps) |
|---|---|---|---|
| irqsync_dff_x2 | irqsync_dff_x1 | 5.5 / 33.6 | 4.7 / 34.4 |
| irqsync_sync2r_x2 | irqsync_sync2r_x1 | -8.6 / 18.8 | -7.8 / 18.8 |
| irqsync_sync2s_x2 | irqsync_sync2s_x1 | -9.4 / 19.5 | -9.4 / 20.3 |
| irqsync_sync3r_x2 | irqsync_sync3r_x1 | -25.0 / 10.9 | -25.0 / 10.9 |
| irqsync_sync3s_x2 | irqsync_sync3s_x1 | -25.8 / 12.5 | -25.0 / 12.5 |

### slow (1.08 V, 125 °C)

| quantity | irqsync_dff_x1 (Magic RC) | sg13g2_dfrbp_1 (Magic RC) | ratio ours/kit | sg13g2_dfrbp_1 (kit netlist) |
|---|---|---|---|---|
| area (um²) | 38.10 | 52.62 | 0.724 | – |
| clk→Q rise (ps) | 346.5 | 352.0 | 0.984 | – |
| clk→Q fall (ps) | 296.3 | 332.5 | 0.891 | – |
| setup, D rise / fall (ps) | -3.9 / 50.0 | 313.3 / 291.4 |  | – |
| hold, D rise / fall (ps) | -21.9 / 74.2 | – |  | – |
| max toggle (GHz) | 1.450 | 1.406 | 1.031 | – |
| tau, worse of D rise/fall (ps) | 85.2 | 150.9 | 0.565 | – |
| tau D rise / D fall (ps) | 85.2 / – | 150.9 / – |  | – |
| fit of the worse: points, rms / max residual (ps) | 4 pts to 3e-14 s, 1.09 / 1.73 | 4 pts to 3e-14 s, 0.57 / 0.58 |  | – |
| T0 (s) | 5.70e-10 | 5.65e-10 | 1.010 | – |
| MTBF 2-stage | 10^-5.0 y | 10^-10.1 y |  | – |
| MTBF 3-stage | 10^3.2 y | 10^-6.3 y |  | – |
| energy/clock, D static (fJ) | 13.64 | 19.69 | 0.693 | – |
| energy/clock, D toggling (fJ) | 32.44 | 48.79 | 0.665 | – |
| leakage (pW) | 1616 | 7233 | 0.223 | – |
| CLK / D capacitance (fF) | 1.93 / 4.63 | 3.76 / 2.09 |  | – |

Every clocked cell at slow (clock-to-Q from the edge that brings D, or the reset release, to the output; setup/hold of stage 1; async pin: assertion delay / recovery / removal; 50 ps slews, 5 fF):

| cell | area (um²) | clk→Q rise / fall (ps) | setup rise / fall (ps) | hold rise / fall (ps) | async (ps) | energy static / toggling (fJ) | leakage (pW) |
|---|---|---|---|---|---|---|---|
| irqsync_dff_x1 | 38.10 | 346.5 / 296.3 | -3.9 / 50.0 | -21.9 / 74.2 | –: – / – / – | 13.64 / 32.44 | 1616 |
| irqsync_dff_x2 | 39.92 | 348.2 / 315.1 | -3.1 / 49.2 | -21.9 / 74.2 | –: – / – / – | 13.64 / 34.55 | 1814 |
| irqsync_redge | 114.31 | 595.5 / 543.8 | -46.9 / – | -6.2 / – | RESET_B: 899.3 / 631.6 / -630.6 | 47.91 / 137.93 | 10888 |
| irqsync_rstsync2_h | 79.83 | – / 332.8 | – / – | – / – | RST: 410.9 / 435.4 / -433.0 | 28.19 / – | 6898 |
| irqsync_rstsync2_l | 79.83 | 375.3 / – | – / – | – / – | RST_B: 652.1 / 556.9 / -555.9 | 31.92 / – | 7524 |
| irqsync_rstsync3_h | 112.49 | – / 361.4 | – / – | – / – | RST: 411.1 / 533.5 / -531.0 | 37.15 / – | 8254 |
| irqsync_rstsync3_l | 110.68 | 431.2 / – | – / – | – / – | RST_B: 714.4 / 694.6 / -692.0 | 42.62 / – | 9090 |
| irqsync_sync2r_x1 | 76.20 | 374.3 / 331.6 | -23.4 / 26.6 | -17.2 / 43.8 | RESET_B: 646.4 / 494.5 / -492.2 | 27.71 / 82.23 | 7231 |
| irqsync_sync2r_x2 | 78.02 | 376.8 / 351.3 | -24.2 / 25.8 | -17.2 / 43.8 | RESET_B: 674.9 / 494.5 / -492.2 | 27.72 / 83.82 | 7429 |
| irqsync_sync2s_x1 | 79.83 | 374.7 / 331.4 | -23.4 / 28.1 | -18.8 / 43.8 | SET_B: 557.9 / 480.5 / -478.5 | 29.60 / 86.14 | 7232 |
| irqsync_sync2s_x2 | 81.65 | 377.3 / 351.1 | -24.2 / 28.1 | -18.8 / 43.8 | SET_B: 586.3 / 480.5 / -478.5 | 29.86 / 88.27 | 7430 |
| irqsync_sync3r_x1 | 107.05 | 430.2 / 360.0 | -46.9 / 17.2 | -6.2 / 68.8 | RESET_B: 708.8 / 630.2 / -628.9 | 36.52 / 118.48 | 8655 |
| irqsync_sync3r_x2 | 108.86 | 432.3 / 379.5 | -46.9 / 16.4 | -6.2 / 68.8 | RESET_B: 737.9 / 630.2 / -628.9 | 39.80 / 119.53 | 8853 |
| irqsync_sync3s_x1 | 112.49 | 431.1 / 360.0 | -46.9 / 18.8 | -9.4 / 68.8 | SET_B: 615.7 / 597.9 / -597.4 | 44.07 / 133.64 | 8656 |
| irqsync_sync3s_x2 | 112.49 | 433.1 / 379.4 | -47.7 / 18.8 | -9.4 / 68.8 | SET_B: 643.7 / 597.9 / -597.4 | 44.31 / 135.19 | 8854 |
| irqsync_togglesync | 123.38 | 728.1 / 645.8 | -46.9 / 17.2 | -6.2 / 68.8 | RESET_B: 1022.3 / 631.6 / -630.6 | 36.65 / 125.34 | 9521 |

Check of the x2 constraints taken from x1 at slow (setup at 50 ps slews):

| cell | constraints from | own setup rise / fall (ps) | x1's (in the Liberty) (ps) |
|---|---|---|---|
| irqsync_dff_x2 | irqsync_dff_x1 | -3.1 / 49.2 | -3.9 / 50.0 |
| irqsync_sync2r_x2 | irqsync_sync2r_x1 | -24.2 / 25.8 | -23.4 / 26.6 |
| irqsync_sync2s_x2 | irqsync_sync2s_x1 | -24.2 / 28.1 | -23.4 / 28.1 |
| irqsync_sync3r_x2 | irqsync_sync3r_x1 | -46.9 / 16.4 | -46.9 / 17.2 |
| irqsync_sync3s_x2 | irqsync_sync3s_x1 | -47.7 / 18.8 | -46.9 / 18.8 |

_fast: not characterised yet._

Every clocked cell at fast (clock-to-Q from the edge that brings D, or the reset release, to the output; setup/hold of stage 1; async pin: assertion delay / recovery / removal; 50 ps slews, 5 fF):

| cell | area (um²) | clk→Q rise / fall (ps) | setup rise / fall (ps) | hold rise / fall (ps) | async (ps) | energy static / toggling (fJ) | leakage (pW) |
|---|---|---|---|---|---|---|---|
| irqsync_dff_x1 | 38.10 | 153.1 / 131.6 | 4.7 / 26.6 | -15.6 / 31.3 | –: – / – / – | 21.29 / 51.81 | 445 |
| irqsync_dff_x2 | 39.92 | 153.5 / 139.7 | 5.5 / 25.8 | -15.6 / 31.3 | –: – / – / – | 21.32 / 55.85 | 517 |
| irqsync_redge | 114.31 | 258.0 / 236.2 | -15.6 / – | -3.1 / – | RESET_B: 350.4 / 269.8 / -267.0 | 60.20 / 215.08 | 5983 |
| irqsync_rstsync2_h | 79.83 | – / 147.9 | – / – | – / – | RST: 150.7 / 190.7 / -189.0 | 47.72 / – | 5508 |
| irqsync_rstsync2_l | 79.83 | 167.1 / – | – / – | – / – | RST_B: 249.6 / 246.4 / -245.4 | 47.41 / – | 5471 |
| irqsync_rstsync3_h | 112.49 | – / 160.2 | – / – | – / – | RST: 150.9 / 233.2 / -232.1 | 77.97 / – | 5998 |
| irqsync_rstsync3_l | 110.68 | 191.1 / – | – / – | – / – | RST_B: 274.3 / 303.5 / -301.9 | 77.96 / – | 5953 |
| irqsync_sync2r_x1 | 76.20 | 166.7 / 147.4 | -4.7 / 14.1 | -10.9 / 14.1 | RESET_B: 247.3 / 213.3 / -210.9 | 47.14 / 139.00 | 5403 |
| irqsync_sync2r_x2 | 78.02 | 167.4 / 156.0 | -4.7 / 14.1 | -10.9 / 14.1 | RESET_B: 259.4 / 213.3 / -210.9 | 48.15 / 143.01 | 5475 |
| irqsync_sync2s_x1 | 79.83 | 166.9 / 147.4 | -4.7 / 15.6 | -10.9 / 14.1 | SET_B: 210.1 / 209.8 / -207.0 | 45.60 / 139.53 | 5404 |
| irqsync_sync2s_x2 | 81.65 | 167.6 / 155.9 | -4.7 / 14.8 | -10.9 / 14.1 | SET_B: 222.5 / 209.8 / -207.0 | 46.09 / 143.54 | 5476 |
| irqsync_sync3r_x1 | 107.05 | 190.7 / 159.7 | -15.6 / 9.4 | -3.1 / 25.0 | RESET_B: 272.2 / 268.4 / -267.0 | 67.38 / 223.49 | 5887 |
| irqsync_sync3r_x2 | 108.86 | 191.3 / 168.2 | -15.6 / 8.6 | -3.1 / 25.0 | RESET_B: 284.5 / 268.4 / -267.0 | 67.91 / 226.59 | 5959 |
| irqsync_sync3s_x1 | 112.49 | 191.0 / 159.7 | -15.6 / 9.4 | -4.7 / 25.0 | SET_B: 233.4 / 256.6 / -255.4 | 59.75 / 208.69 | 5888 |
| irqsync_sync3s_x2 | 112.49 | 191.6 / 168.2 | -16.4 / 9.4 | -4.7 / 25.0 | SET_B: 245.6 / 256.6 / -255.4 | 70.45 / 231.98 | 5960 |
| irqsync_togglesync | 123.38 | 309.6 / 277.2 | -15.6 / 7.8 | -3.1 / 25.0 | RESET_B: 397.2 / 269.8 / -267.0 | 58.22 / 216.04 | 6133 |

Check of the x2 constraints taken from x1 at fast (setup at 50 ps slews):

| cell | constraints from | own setup rise / fall (ps) | x1's (in the Liberty) (ps) |
|---|---|---|---|
| irqsync_dff_x2 | irqsync_dff_x1 | 5.5 / 25.8 | 4.7 / 26.6 |
| irqsync_sync2r_x2 | irqsync_sync2r_x1 | -4.7 / 14.1 | -4.7 / 14.1 |
| irqsync_sync2s_x2 | irqsync_sync2s_x1 | -4.7 / 14.8 | -4.7 / 15.6 |
| irqsync_sync3r_x2 | irqsync_sync3r_x1 | -15.6 / 8.6 | -15.6 / 9.4 |
| irqsync_sync3s_x2 | irqsync_sync3s_x1 | -16.4 / 9.4 | -15.6 / 9.4 |
