# Monte Carlo spread of tau (typ, local mismatch)

The kit's `mos_tt_mismatch` section of `cornerMOSlv.lib` (typical mean; every sg13_lv_nmos / sg13_lv_pmos instance draws its own agauss delvto, factuo, w and l, so the two transistors of a pair differ as neighbours do); one sample is one ngspice seed (`.options seed=N`), the same seed for every run of the sample. Netlists: Magic RC extractions made as in irqsync.char (`irqsync.verify.pex`). Per sample (`irqsync/char/montecarlo.py`): the D-rise capture bench of `measure.tau` (50 ps slews, 5 fF, metastability options, 2 ps max step) with a shorter lead-in, the balance offset bracketed around the nominal one and searched to the method's tolerance (bisection, with secant probes from the captures' clock-to-Q once it grows), clock-to-Q at the method's offsets past it, and `measure.fit_tau` (the longest run of offsets with residuals under 1 ps, at least 4: with 4 offsets, a line through all 4). 'tau nominal' is the same search on `mos_tt` on the same bench. MTBF = exp(t_r / tau) / (T0 f_clk f_data), f_clk 500 MHz, f_data 100 MHz, t_r as in `reports/performance.md`; '+3 sigma' uses tau = mean + 3 sigma with the samples' median T0. A sample 'without tau': a probe at the smallest offset past the balance it found did not capture (capture not monotonic in the offset there). A fit with a residual over 1 ps: clock-to-Q is not one line in ln(offset) over the offsets (a kink between two of them); such samples stay in mean and sigma, and the column beside gives the others alone.

| flop | netlist | method | samples (seeds) | tau nominal (ps) | mean (ps) | sigma (ps) | mean + 3 sigma (ps) | median, min / max (ps) | fits with a residual > 1 ps: their share; the others' mean / sigma (ps) | median T0 (s) | MTBF 2-stage: nominal / mean / +3 sigma | MTBF 3-stage: nominal / mean / +3 sigma |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| irqsync_dff_x1 | a2087c4 (edge rule) | offsets 1e-15, 2.15e-15, 4.64e-15, 1e-14 s, balance to 1e-17 s | 198 (1..200), 2 without tau | 46.88 | 45.25 | 6.04 | 63.38 | 46.09, 12.66 / 62.83 | 40%; 46.52 / 2.53 | 2.76e-10 | 10^1.9 y / 10^2.5 y / 10^-2.4 y | 10^16.8 y / 10^17.9 y / 10^8.6 y |
| sg13g2_dfrbp_1 | kit GDS, extracted | offsets 1e-15, 2.15e-15, 4.64e-15, 1e-14 s, balance to 1e-17 s | 200 (1..200) | 82.40 | 81.38 | 4.81 | 95.81 | 81.49, 58.88 / 95.31 | 24%; 81.70 / 3.54 | 5e-10 | 10^-5.3 y / 10^-5.2 y / 10^-6.7 y | 10^3.1 y / 10^3.3 y / 10^0.5 y |

- irqsync_dff_x1 (offsets 1e-15, 2.15e-15, 4.64e-15, 1e-14 s, balance to 1e-17 s), the 119 fits with every residual under 1 ps: mean + 3 sigma 54.12 ps, MTBF 2-stage 10^-0.3 y, 3-stage 10^12.6 y.
- irqsync_dff_x1 (offsets 1e-15, 2.15e-15, 4.64e-15, 1e-14 s, balance to 1e-17 s): 22.4 ngspice runs per sample on average (files irqsync_dff_x1__mismatch.json); MTBF with t_setup 217.19 ps and clock-to-Q 175.00 ps from `build/char/irqsync_dff_x1__typ.json`, whose own tau (measure.tau on the char bench) is 47.41 ps.
- sg13g2_dfrbp_1 (offsets 1e-15, 2.15e-15, 4.64e-15, 1e-14 s, balance to 1e-17 s), the 152 fits with every residual under 1 ps: mean + 3 sigma 92.32 ps, MTBF 2-stage 10^-6.4 y, 3-stage 10^1.1 y.
- sg13g2_dfrbp_1 (offsets 1e-15, 2.15e-15, 4.64e-15, 1e-14 s, balance to 1e-17 s): 21.8 ngspice runs per sample on average (files sg13g2_dfrbp_1__mismatch.json); MTBF with t_setup 183.59 ps and clock-to-Q 230.83 ps from `build/char/sg13g2_dfrbp_1__typ.json`, whose own tau (measure.tau on the char bench) is 82.18 ps.

![tau histograms](../cells/irqsync_dff_x1/irqsync_dff_x1_mc_tau.svg)

Reproduce (one flop; a run that stops resumes from its JSON; `--first-seed` and `--out build/montecarlo/<flop>__mismatch_<part>.json` split the seeds over processes, merged by the report when their method is the same):

```sh
OMP_NUM_THREADS=1 PDK=ihp-sg13g2 taskset -c <cores> .venv/bin/python -m irqsync.char.montecarlo --cell <flop> [--netlist <extraction>] --samples 200 --jobs <n> [--tol 1e-17 --offsets 1e-15 2.154e-15 4.642e-15 1e-14]
.venv/bin/python -m irqsync.char.montecarlo --report [--commit irqsync_dff_x1=<text>]
```
