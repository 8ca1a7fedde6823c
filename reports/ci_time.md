# CI wall time on 2 cores

Measured 2026-12-18 at commit 083d94c: a fresh clone, an empty HOME, two cores:

```sh
git clone <repo> /tmp/ci && cd /tmp/ci && mkdir /tmp/emptyhome && \
  HOME=/tmp/emptyhome taskset -c 0,1 bash -c 'time bash .ci/run'
```

**real 57 min 10 s** (user 110 min 55 s), including the venv and `make cells`; pytest 3382.59 s
(0:56:22). Result: 2091 passed, 0 failed; the not-met list printed last.

The same at commit cb6a1a6 (083d94c plus one test of `tests/test_lvs_limits.py`, 96 cases that take
under a second, and text), the next hour: **real 60 min 18 s** (user 116 min 59 s), pytest 3570.46 s
(0:59:30), 2187 passed, 0 failed. The checks both commits share took 5 to 17 % longer in the second
run (`xbench_figures` 1889.8 s, the block 390.9 s against 334.7 s); the tests this machine runs
are CPU-bound (user time over two cores is 58.5 min), so only less work makes room. The row "CI
wall time" of `reports/not_met.md` holds this.

What 083d94c changes in the time: every cell's LVS is one deck run (`signoff: lvs` 26.2 s for 26
cells, one run per cell before); the planted CDL faults add one more (`lvs_limits:
planted_cdl_fault`, 278 cases, 77.8 s); the abutment array holds the narrow-Metal1 kit copy too
(`signoff: drc_sheet` 867 s against 767 s at 7dcfbfe, which also varies with the machine). The
previous measurement, 7dcfbfe: 56 min 18 s, 1751 passed. The margin to the 60-minute limit is small
on a machine this slow.

The same at commit e3bf003 (the bench as its own package, the plumbing in one home, the
fingerprint, architecture, install and plan-sketch tests added), 2026-12-18: **real 53 min 24 s**
(user 103 min 37 s), pytest 3161.27 s (0:52:41), 2332 passed, 0 failed (`signoff: drc_sheet`
748.9 s, `xbench_figures` dff_x1 651.2 s, the block's setup 362.5 s).

Every gate runs its fixed list (`docs/gates.md`); no test is drawn from the commit.

## The ten slowest tests (`pytest --durations=10`, seconds of one worker)

| seconds | phase | test |
|---|---|---|
| 866.98 | call | `tests/test_signoff.py::test_drc_sheet` |
| 667.01 | call | `tests/test_xbench_figures.py::test_figures_match_the_committed_report[irqsync_dff_x1]` |
| 334.68 | setup | `tests/test_block.py::test_block_drc_clean` |
| 137.41 | call | `tests/test_xbench_figures.py::test_figures_match_the_committed_report[irqsync_sync3s_x2]` |
| 129.36 | call | `tests/test_xbench_figures.py::test_figures_match_the_committed_report[irqsync_sync3s_x1]` |
| 128.52 | call | `tests/test_xbench_figures.py::test_figures_match_the_committed_report[irqsync_sync3r_x2]` |
| 119.34 | call | `tests/test_xbench_figures.py::test_figures_match_the_committed_report[irqsync_sync3r_x1]` |
| 118.16 | call | `tests/test_xbench_figures.py::test_figures_match_the_committed_report[irqsync_sync3r_x1_dh]` |
| 84.82 | call | `tests/test_xbench.py::test_fixed_subset_simulates_to_the_report[irqsync_redge]` |
| 83.50 | call | `tests/test_resim.py::test_resimulated_arcs_match_liberty[irqsync_reqack_ack]` |
