# CI wall time on 2 cores

Measured 2026-12-18 at commit 13f778a: a fresh clone, an empty HOME, two cores:

```sh
git clone <repo> /tmp/ci && cd /tmp/ci && mkdir /tmp/emptyhome && \
  HOME=/tmp/emptyhome taskset -c 0,1 bash -c 'time bash .ci/run'
```

The machine's other six cores ran other work for part of the run (a pytest subset of 4 workers for 7 minutes). The landing commit differs from 13f778a by this file, two rows of `reports/not_met.md`, a sentence of `reports/flop_sizing.md` (and so of `reports/performance.md`) and one of `docs/gates.md`. Every gate runs its fixed list (`docs/gates.md`); no test is drawn from the commit. The previous clean run, of 067f5ac, took 34 min 36 s.

**real 30 min 5 s**, including the venv and `make cells`; pytest 1775.65 s (0:29:35). Result: 1698 passed, 0 failed; the not-met list printed last.

## The ten slowest tests (`pytest --durations=10`, seconds of one worker)

| seconds | phase | test |
|---|---|---|
| 415.02 | call | `tests/test_xbench_figures.py::test_figures_match_the_committed_report[irqsync_dff_x1]` |
| 208.81 | setup | `tests/test_block.py::test_block_drc_clean` |
| 86.51 | call | `tests/test_xbench_figures.py::test_figures_match_the_committed_report[irqsync_sync3r_x2]` |
| 85.94 | call | `tests/test_signoff.py::test_drc_sheet` |
| 85.73 | call | `tests/test_xbench_figures.py::test_figures_match_the_committed_report[irqsync_sync3s_x2]` |
| 84.84 | call | `tests/test_xbench_figures.py::test_figures_match_the_committed_report[irqsync_sync3s_x1]` |
| 81.12 | call | `tests/test_xbench_figures.py::test_figures_match_the_committed_report[irqsync_sync3r_x1]` |
| 79.27 | call | `tests/test_xbench_figures.py::test_figures_match_the_committed_report[irqsync_sync3r_x1_dh]` |
| 74.96 | call | `tests/test_resim.py::test_resimulated_arcs_match_liberty[irqsync_togglesync]` |
| 50.92 | call | `tests/test_resim.py::test_resimulated_arcs_match_liberty[irqsync_reqack_ack]` |

## Checks over 60 s (seconds summed over both workers)

| check | cells | passed | failed | seconds |
|---|---|---|---|---|
| xbench_figures: figures_match_the_committed_report | 16 | 16 | 0 | 1068.4 |
| resim: resimulated_arcs_match_liberty | 19 | 19 | 0 | 396.3 |
| xbench: fixed_subset_simulates_to_the_report | 19 | 19 | 0 | 378.3 |
| liberty_record: record_rerun_matches | 21 | 21 | 0 | 345.3 |
| function: extracted_function | 38 | 38 | 0 | 303.3 |
| block: block_drc_clean | 1 | 1 | 0 | 208.8 |
| function: schematic_function | 19 | 19 | 0 | 100.9 |
| signoff: drc_sheet | 1 | 1 | 0 | 85.9 |
| signoff: lvs | 26 | 26 | 0 | 84.2 |
