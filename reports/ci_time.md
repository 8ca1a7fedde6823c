# CI wall time on 2 cores

Measured 2026-12-17 at commit 55afd2a: a fresh clone, an empty HOME, two cores:

```sh
git clone <repo> /tmp/ci && cd /tmp/ci && mkdir /tmp/emptyhome && \
  HOME=/tmp/emptyhome CI=true taskset -c 0,1 bash -c 'time bash .ci/run'
```

The machine's other six cores ran a second clean clone of the same commit (`taskset -c 2-7`, 15 min 40 s, 1667 passed, 0 failed) for its first 16 minutes and were idle after. The landing commit differs from 55afd2a by this file only. Every gate runs its fixed list (`docs/gates.md`); no test is drawn from the commit.

**real 38 min 34 s**, including the venv and `make cells`; pytest 2279.27 s (0:37:59). Result: 1667 passed, 0 failed; the not-met list printed last.

## The ten slowest tests (`pytest --durations=10`, seconds of one worker)

| seconds | phase | test |
|---|---|---|
| 634.17 | call | `tests/test_xbench_figures.py::test_figures_match_the_committed_report[irqsync_dff_x1]` |
| 298.44 | setup | `tests/test_block.py::test_block_drc_clean` |
| 125.07 | call | `tests/test_signoff.py::test_drc_sheet` |
| 116.02 | call | `tests/test_xbench_figures.py::test_figures_match_the_committed_report[irqsync_sync3r_x2]` |
| 105.12 | call | `tests/test_xbench_figures.py::test_figures_match_the_committed_report[irqsync_sync3s_x2]` |
| 103.92 | call | `tests/test_xbench_figures.py::test_figures_match_the_committed_report[irqsync_sync3r_x1_dh]` |
| 103.31 | call | `tests/test_xbench_figures.py::test_figures_match_the_committed_report[irqsync_sync3r_x1]` |
| 102.40 | call | `tests/test_xbench_figures.py::test_figures_match_the_committed_report[irqsync_sync3s_x1]` |
| 62.50 | call | `tests/test_resim.py::test_resimulated_arcs_match_liberty[irqsync_reqack_ack]` |
| 57.10 | call | `tests/test_xbench_figures.py::test_figures_match_the_committed_report[irqsync_sync2s_x2]` |

## Checks over 60 s (seconds summed over both workers)

| check | cells | passed | failed | seconds |
|---|---|---|---|---|
| xbench_figures: figures_match_the_committed_report | 16 | 16 | 0 | 1461.9 |
| xbench: fixed_subset_simulates_to_the_report | 19 | 19 | 0 | 462.3 |
| resim: resimulated_arcs_match_liberty | 19 | 19 | 0 | 414.4 |
| liberty_record: record_rerun_matches | 21 | 21 | 0 | 399.7 |
| function: extracted_function | 38 | 38 | 0 | 366.7 |
| block: block_drc_clean | 1 | 1 | 0 | 298.4 |
| signoff: lvs | 26 | 26 | 0 | 181.4 |
| signoff: drc_sheet | 1 | 1 | 0 | 125.1 |
| function: schematic_function | 19 | 19 | 0 | 122.2 |
| macro: drc_zero | 3 | 3 | 0 | 76.9 |
