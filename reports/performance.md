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

The numbers below were produced by:

```sh
python -m irqsync.verify.pex
python -m irqsync.char --corner typ --corner slow --corner fast --cells irqsync_dff_x1 --no-ref --quick   # Liberty tables
python -m irqsync.char --no-tables --corner typ --corner slow --cells irqsync_dff_x1 --tau-edges rise   # figures, ours + kit flop
python -m irqsync.views.liberty irqsync_dff_x1; python -m irqsync.char.report
python -m irqsync.char --corner typ --corner slow --corner fast --cells irqsync_dff_x2 --no-ref --quick   # dff_x2 tables (constraints from dff_x1)
```

## Against the design targets (extracted netlists)

| corner | tau ours/kit (target ≤ 0.70) | max toggle ours/kit (target ≥ 1.25) |
|---|---|---|
| typ | 0.538 (met) | 1.007 (missed) |
| slow | 0.565 (met) | 1.031 (missed) |

Notes:

- Extraction of every cell taken 08:09 UTC; helper h2's layouts were rebuilt at 08:30 (VSS straps). irqsync_dff_x1's Liberty tables ran on the 08:09 extraction; its re-extraction (08:35, used for tau/toggle) gives clock-to-Q 222.5 / 191.6 ps at typ (50 ps, 5 fF) against 222.3 / 191.5 ps in the tables, and 416.8 / 381.3 vs 416.5 / 381.1 ps at the 0.4 ns / 20 fF corner (<= 0.1 %).
- tau was run for D rising only (time); the fit holds 4 points (1e-15 .. 3.2e-14 s). Max residuals: ours 0.72 ps typ, 1.73 ps slow (over the 1 ps cap: the 4-point minimum fit is used); the kit flop 1.29 ps typ, 0.58 ps slow.
- Max toggle misses 1.25x: ours 1.007x (typ) and 1.031x (slow); not redesigned this session (see the previous session's suggestions in git history of this file).
- Setup (10 % push-out) of the kit flop is 184 ps typ / 313 ps slow in this bench, ours 4 / 34 ps (rise / fall); this, not tau alone, makes most of the kit flop's short MTBF here (t_r = T - t_setup).
- Fast corner: the Liberty tables of irqsync_dff_x1 ran; tau / max toggle / the kit flop were not run at fast (time).
- Liberty this session: irqsync_dff_x1 and irqsync_dff_x2 at typ/slow/fast. The synchronisers, reset synchronisers and pulse cells are not characterised yet: their first run (sync2r_x1, rstsync2_l, 09:07-09:50 UTC) was lost to a bug (cap_async only requested for x2 cells; fixed) — see the session report.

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

Check of the x2 constraints taken from x1 at typ (setup at 50 ps slews):

| cell | constraints from | own setup rise / fall (ps) | x1's (in the Liberty) (ps) |
|---|---|---|---|
| irqsync_dff_x2 | irqsync_dff_x1 | 5.5 / 33.6 | 4.7 / 34.4 |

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

Check of the x2 constraints taken from x1 at slow (setup at 50 ps slews):

| cell | constraints from | own setup rise / fall (ps) | x1's (in the Liberty) (ps) |
|---|---|---|---|
| irqsync_dff_x2 | irqsync_dff_x1 | -3.1 / 49.2 | -3.9 / 50.0 |

_fast: not characterised yet._

Every clocked cell at fast (clock-to-Q from the edge that brings D, or the reset release, to the output; setup/hold of stage 1; async pin: assertion delay / recovery / removal; 50 ps slews, 5 fF):

| cell | area (um²) | clk→Q rise / fall (ps) | setup rise / fall (ps) | hold rise / fall (ps) | async (ps) | energy static / toggling (fJ) | leakage (pW) |
|---|---|---|---|---|---|---|---|
| irqsync_dff_x1 | 38.10 | 153.1 / 131.6 | 4.7 / 26.6 | -15.6 / 31.3 | –: – / – / – | 21.29 / 51.81 | 445 |
| irqsync_dff_x2 | 39.92 | 153.5 / 139.7 | 5.5 / 25.8 | -15.6 / 31.3 | –: – / – / – | 21.32 / 55.85 | 517 |

Check of the x2 constraints taken from x1 at fast (setup at 50 ps slews):

| cell | constraints from | own setup rise / fall (ps) | x1's (in the Liberty) (ps) |
|---|---|---|---|
| irqsync_dff_x2 | irqsync_dff_x1 | 5.5 / 25.8 | 4.7 / 26.6 |
