# Performance: irqsync_dff_x1 against sg13g2_dfrbp_1

Frozen excerpt of reports/performance.md (commit b80acdd) for tests/test_xbench_figures.py: the format the reader must understand.

## Against the design targets (extracted netlists)

| corner | tau ours/kit (target ≤ 0.70) | max toggle ours/kit (target ≥ 1.25) |
|---|---|---|
| typ | 0.542 (met) | 1.307 (met) |
| slow | 0.560 (met) | 1.329 (met) |
| fast (no target) | 0.509 | 1.313 |

### typ (1.20 V, 25 °C)

| quantity | irqsync_dff_x1 (Magic RC) | sg13g2_dfrbp_1 (Magic RC) | ratio ours/kit | sg13g2_dfrbp_1 (kit netlist) |
|---|---|---|---|---|
| area (um²) | 38.10 | 52.62 | 0.724 | – |
| clk→Q rise (ps) | 182.4 | 231.5 | 0.788 | – |
| clk→Q fall (ps) | 161.7 | 215.8 | 0.749 | – |
| setup, D rise / fall (ps) | 25.0 / 46.9 | 183.6 / 178.1 |  | – |
| hold, D rise / fall (ps) | 28.1 / -25.0 | – |  | – |
| max toggle (GHz) | 2.721 | 2.082 | 1.307 | – |
| max toggle, cycled rule (GHz) | 3.377 | 2.314 | 1.460 | – |
| tau, worse of D rise/fall (ps) | 44.5 | 82.2 | 0.542 | – |
| tau D rise / D fall (ps) | 44.5 / 44.5 | 82.2 / 75.0 |  | – |
| fit of the worse: points, rms / max residual (ps) | 9 pts 1e-16 .. 5e-14 s, 0.57 / 0.97 | 7 pts 5e-16 .. 5e-14 s, 0.52 / 0.78 |  | – |
| T0 (s) | 4.12e-10 | 4.95e-10 | 0.832 | – |
| MTBF 2-stage | 10^4.2 y | 10^-5.3 y |  | – |
| MTBF 3-stage | 10^21.5 y | 10^3.1 y |  | – |
| energy/clock, D static (fJ) | 19.47 | 24.63 | 0.791 | – |
| energy/clock, D toggling (fJ) | 41.55 | 61.15 | 0.679 | – |
| leakage (pW) | 319 | 489 | 0.652 | – |
| CLK / D capacitance (fF) | 3.51 / 42.42 | 4.25 / 2.43 |  | – |

Every clocked cell at typ (clock-to-Q from the edge that brings D, or the reset release, to the output; setup/hold of stage 1; async pin: assertion delay / recovery / removal; 50 ps slews, 5 fF):

| cell | area (um²) | clk→Q rise / fall (ps) | setup rise / fall (ps) | hold rise / fall (ps) | async (ps) | energy static / toggling (fJ) | leakage (pW) |
|---|---|---|---|---|---|---|---|
| irqsync_dff_x1 | 38.10 | 182.4 / 161.7 | 25.0 / 46.9 | 28.1 / -25.0 | –: – / – / – | 19.47 / 41.55 | 319 |
| irqsync_reqack_ack | 114.31 | 296.4 / 250.6 | -25.0 / 10.9 | 39.1 / -4.7 | RESET_B: 497.6 / 403.1 / -401.5 | 58.73 / 168.99 | 985 |
| irqsync_reqack_ack | 114.31 | 381.4 / 352.1 | – / – | – / – | RESET_B: 596.8 / – / – | 58.73 / 168.99 | 996 |
| irqsync_rstsync3_h | 112.49 | – / 232.9 | – / – | – / – | RST: 315.4 / 347.5 / -345.0 | 47.16 / – | 863 |
| irqsync_sync2r_x1 | 76.20 | 240.6 / 213.9 | -7.8 / 18.8 | 21.9 / -12.5 | RESET_B: 419.6 / 316.7 / -315.1 | 36.40 / 106.88 | 649 |
| irqsync_togglesync | 123.38 | 460.0 / 411.0 | -25.0 / 10.9 | 39.1 / -4.7 | RESET_B: 672.0 / 403.1 / -401.5 | 56.32 / 187.05 | 1058 |

### slow (1.08 V, 125 °C)

| quantity | irqsync_dff_x1 (Magic RC) | sg13g2_dfrbp_1 (Magic RC) | ratio ours/kit | sg13g2_dfrbp_1 (kit netlist) |
|---|---|---|---|---|
| area (um²) | 38.10 | 52.62 | 0.724 | – |
| clk→Q rise (ps) | 279.1 | 352.0 | 0.793 | – |
| clk→Q fall (ps) | 246.2 | 332.5 | 0.741 | – |
| setup, D rise / fall (ps) | 34.4 / 68.8 | 313.3 / 291.4 |  | – |
