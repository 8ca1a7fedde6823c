# Monte Carlo spread of tau (`irqsync/char/montecarlo.py`, `reports/montecarlo.md`)

The kit's `mos_tt_mismatch` models (local mismatch, one ngspice seed per sample) on the Magic RC
extractions, typ; per sample the balance offset from the nominal one (bisection with secant probes),
clock-to-Q at 4 offsets in the flop's linear region and `measure.fit_tau`. 200 samples each
(18 Dec, `irqsync_dff_x1` as drawn at a2087c4, the edge rule's layout): `irqsync_dff_x1` mean 45.3 ps,
sigma 6.0 ps over 198 samples (2 without a tau; the 119 fits with every residual under 1 ps: 46.5 /
2.5 ps), `sg13g2_dfrbp_1` 81.4 / 4.8 ps (the same numbers as its run of 17 Dec, seeds 1..200); mean +
3 sigma, MTBF and the histogram in the report and the dff_x1 datasheet. Full run, per flop:
`python -m irqsync.char.montecarlo --cell <flop> --samples 200 --jobs <n>`, then `--report`; CI runs
`tests/test_montecarlo.py` (a nominal search and 2 samples, ~2 min on one core).
