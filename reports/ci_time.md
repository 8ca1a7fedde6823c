# CI wall time on 2 cores

Measured 2026-12-17 at commit 067f5ac: a fresh clone, an empty HOME, two cores:

```sh
git clone <repo> /tmp/ci && cd /tmp/ci && mkdir /tmp/emptyhome && \
  HOME=/tmp/emptyhome taskset -c 0,1 bash -c 'time bash .ci/run'
```

The machine's other six cores ran an ORFS block for its first 4 minutes and were idle after. The landing commit differs from 067f5ac by this file and one row of `reports/not_met.md`. Every gate runs its fixed list (`docs/gates.md`); no test is drawn from the commit.

**real 34 min 36 s**, including the venv and `make cells`; pytest 2038.08 s (0:33:58). Result: 1696 passed, 0 failed; the not-met list printed last. A clean run of f361268 (the same tests, before a change of words and of the engine's internals) took 47 min 15 s on the same machine: the spread between runs of one suite is that large here.

## The ten slowest tests (`pytest --durations=10`, seconds of one worker)

| seconds | phase | test |
|---|---|---|
| 503.03 | call | `tests/test_xbench_figures.py::test_figures_match_the_committed_report[irqsync_dff_x1]` |
| 272.00 | setup | `tests/test_block.py::test_block_drc_clean` |
| 112.72 | call | `tests/test_signoff.py::test_drc_sheet` |
| 101.96 | call | `tests/test_xbench_figures.py::test_figures_match_the_committed_report[irqsync_sync3r_x2]` |
| 101.30 | call | `tests/test_xbench_figures.py::test_figures_match_the_committed_report[irqsync_sync3s_x2]` |
| 100.81 | call | `tests/test_xbench_figures.py::test_figures_match_the_committed_report[irqsync_sync3s_x1]` |
| 94.80 | call | `tests/test_xbench_figures.py::test_figures_match_the_committed_report[irqsync_sync3r_x1]` |
| 94.29 | call | `tests/test_xbench_figures.py::test_figures_match_the_committed_report[irqsync_sync3r_x1_dh]` |
| 55.99 | call | `tests/test_resim.py::test_resimulated_arcs_match_liberty[irqsync_reqack_ack]` |
| 52.73 | call | `tests/test_xbench_figures.py::test_figures_match_the_committed_report[irqsync_sync2s_x1]` |

## Checks over 60 s (seconds summed over both workers)

| check | cells | passed | failed | seconds |
|---|---|---|---|---|
| xbench_figures: figures_match_the_committed_report | 16 | 16 | 0 | 1268.5 |
| xbench: fixed_subset_simulates_to_the_report | 19 | 19 | 0 | 389.7 |
| liberty_record: record_rerun_matches | 21 | 21 | 0 | 387.7 |
| resim: resimulated_arcs_match_liberty | 19 | 19 | 0 | 386.8 |
| function: extracted_function | 38 | 38 | 0 | 333.1 |
| block: block_drc_clean | 1 | 1 | 0 | 272.0 |
| signoff: lvs | 26 | 26 | 0 | 152.9 |
| function: schematic_function | 19 | 19 | 0 | 114.2 |
| signoff: drc_sheet | 1 | 1 | 0 | 112.7 |
| macro: drc_zero | 3 | 3 | 0 | 60.4 |
