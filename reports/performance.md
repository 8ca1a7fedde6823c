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

The numbers below were produced by:

```sh
python -m irqsync.verify.pex
python -m irqsync.char --corner typ --corner slow --cells irqsync_dff_x1 --tau-edges rise --no-tables   # figures, ours + kit flop
python -m irqsync.char --corner typ --cells irqsync_dff_x1 --no-ref --quick    # Liberty tables (typ)
python -m irqsync.char --corner slow --cells irqsync_dff_x1 --no-ref --quick   # Liberty tables (slow)
python -m irqsync.views.liberty irqsync_dff_x1; python -m irqsync.char.report
```

## Against the design targets (extracted netlists)

| corner | tau ours/kit (target ≤ 0.70) | max toggle ours/kit (target ≥ 1.25) |
|---|---|---|
| typ | 0.538 (met) | 1.011 (missed) |
| slow | 0.558 (met) | 1.036 (missed) |

Notes:

- Extraction of irqsync_dff_x1 taken 05:22 UTC; helper A's layout changed later (06:08 GDS). A re-extraction of that layout gave clock-to-Q 221.8 / 191.4 ps at typ against 221.1 / 190.8 ps here (0.3 %); the other figures were not re-run.
- tau was run for D rising only (time); the fit holds 4 points (1e-15 .. 3.2e-14 s): past that the curve bends (slope falls from about 46 to 43 ps per ln unit by 1e-13 s, so the 1 ps residual cap stops it). The kit flop's fit does not meet the 1 ps cap even over 4 points (max residual 1.16 ps typ, 1.58 ps slow), so its tau is the 4-point slope.
- Max toggle misses 1.25x: ours 1.011x (typ) and 1.036x (slow). The divide-by-two period is about clk->Q + inverter + the time to write the master. In our flop the write transmission gates must overpower an unclocked 2x cross-coupled pair (the feature that gives the low tau), and the slave opens only after two clock-buffer stages (CLK->cn->cp). Suggestions for helper A, not tried: a larger output inverter and slave TG (clock-to-Q), wider write TGs (0.75/1.1 um) against the 2x pair, or a weaker pair PMOS, then re-check tau; a single-inverter clock for the write TG NMOS gates.
- Setup (10 % push-out criterion) of the kit flop is 184 ps typ / 314 ps slow in this bench, ours 5 / 35 ps (the kit Liberty's own setup at 18.6 ps slews is 112 ps; its balance point on the Magic RC netlist is ~142 ps, shared recipes section 8); this, not tau, makes most of the kit flop's short MTBF here (t_r = T - t_setup).
- The kit flop's leakage here (5.2 nW typ, mostly the D=0 state: 8.3 nW) is about 9x the kit Liberty's cell_leakage_power (567 pW) with the same models; the kit netlist (not the extraction) gave 3.1 nW in a side check at typ. Ours: 267 pW.

### typ (1.20 V, 25 °C)

| quantity | irqsync_dff_x1 (Magic RC) | sg13g2_dfrbp_1 (Magic RC) | ratio ours/kit | sg13g2_dfrbp_1 (kit netlist) |
|---|---|---|---|---|
| area (um²) | 38.10 | 52.62 | 0.724 | – |
| clk→Q rise (ps) | 221.1 | 231.1 | 0.957 | – |
| clk→Q fall (ps) | 190.8 | 214.9 | 0.888 | – |
| setup, D rise / fall (ps) | 4.7 / 35.2 | 183.6 / 178.9 |  | – |
| hold, D rise / fall (ps) | -18.0 / 46.9 | – |  | – |
| max toggle (GHz) | 2.253 | 2.228 | 1.011 | – |
| tau, worse of D rise/fall (ps) | 44.8 | 83.2 | 0.538 | – |
| tau D rise / D fall (ps) | 44.8 / – | 83.2 / – |  | – |
| fit of the worse: points, rms / max residual (ps) | 4 pts to 3e-14 s, 0.67 / 0.76 | 4 pts to 3e-14 s, 1.10 / 1.16 |  | – |
| T0 (s) | 9.01e-10 | 4.49e-10 | 2.009 | – |
| MTBF 2-stage | 10^3.9 y | 10^-5.4 y |  | – |
| MTBF 3-stage | 10^20.8 y | 10^2.9 y |  | – |
| energy/clock, D static (fJ) | 17.05 | 24.66 | 0.692 | – |
| energy/clock, D toggling (fJ) | 40.78 | 61.16 | 0.667 | – |
| leakage (pW) | 267 | 5234 | 0.051 | – |
| CLK / D capacitance (fF) | 2.11 / 5.73 | 4.14 / 2.23 |  | – |

### slow (1.08 V, 125 °C)

| quantity | irqsync_dff_x1 (Magic RC) | sg13g2_dfrbp_1 (Magic RC) | ratio ours/kit | sg13g2_dfrbp_1 (kit netlist) |
|---|---|---|---|---|
| area (um²) | 38.10 | 52.62 | 0.724 | – |
| clk→Q rise (ps) | 344.9 | 352.1 | 0.980 | – |
| clk→Q fall (ps) | 294.9 | 332.4 | 0.887 | – |
| setup, D rise / fall (ps) | -3.9 / 50.0 | 314.1 / 291.4 |  | – |
| hold, D rise / fall (ps) | -21.9 / 73.4 | – |  | – |
| max toggle (GHz) | 1.461 | 1.409 | 1.036 | – |
| tau, worse of D rise/fall (ps) | 84.7 | 151.9 | 0.558 | – |
| tau D rise / D fall (ps) | 84.7 / – | 151.9 / – |  | – |
| fit of the worse: points, rms / max residual (ps) | 4 pts to 3e-14 s, 0.71 / 0.75 | 4 pts to 3e-14 s, 1.57 / 1.58 |  | – |
| T0 (s) | 5.72e-10 | 5.40e-10 | 1.060 | – |
| MTBF 2-stage | 10^-5.0 y | 10^-10.1 y |  | – |
| MTBF 3-stage | 10^3.3 y | 10^-6.3 y |  | – |
| energy/clock, D static (fJ) | 13.56 | 19.78 | 0.686 | – |
| energy/clock, D toggling (fJ) | 32.34 | 48.88 | 0.662 | – |
| leakage (pW) | 1616 | 7218 | 0.224 | – |
| CLK / D capacitance (fF) | 1.88 / 4.63 | 3.77 / 2.10 |  | – |

_fast: not characterised yet._
