# CI wall time on 2 cores

Measured 2026-12-18 at commit 7dcfbfe: a fresh clone, an empty HOME, two cores:

```sh
git clone <repo> /tmp/ci && cd /tmp/ci && mkdir /tmp/emptyhome && \
  HOME=/tmp/emptyhome taskset -c 0,1 bash -c 'time bash .ci/run'
```

**real 56 min 18 s** (user 109 min 0 s), including the venv and `make cells`; pytest 3331.84 s
(0:55:31). Result: 1751 passed, 0 failed; the not-met list printed last. The landing commit differs
from 7dcfbfe by this file and by a test-ordering hook in `tests/conftest.py` taken out again: it
put the DRC check first in the collection, but pytest-xdist's `loadgroup` hands out the larger test
groups first (its scope reordering), so in this run the check started 16 minutes in; without the
hook the order is xdist's as before. An earlier clean run of 6ba51cd (the larger abutment array)
took 56 min 20 s.

The machine ran slower than for the previous measurement (13f778a, 30 min 5 s): checks this change
does not touch took 1.5 to 1.8 times their time then (`resim` 616 s against 396 s, `function:
extracted_function` 542 s against 303 s, `liberty_record` 564 s against 345 s, the block 341 s
against 209 s). What this change adds is the kit DRC of the abutment array as a placer makes it
(`signoff: drc_sheet`, 767 s against 86 s; alone on two idle cores the same check takes 9 min 22 s
and `make drc` without the planted copies 7 min 48 s), and the flop's figures (`irqsync_dff_x1`,
638 s against 415 s). The margin to the 60-minute limit is small on a machine this slow.

Every gate runs its fixed list (`docs/gates.md`); no test is drawn from the commit.

## The ten slowest tests (`pytest --durations=10`, seconds of one worker)

| seconds | phase | test |
|---|---|---|
| 767.32 | call | `tests/test_signoff.py::test_drc_sheet` |
| 637.92 | call | `tests/test_xbench_figures.py::test_figures_match_the_committed_report[irqsync_dff_x1]` |
| 340.57 | setup | `tests/test_block.py::test_block_drc_clean` |
| 192.87 | call | `tests/test_xbench_figures.py::test_figures_match_the_committed_report[irqsync_sync3s_x2]` |
| 130.59 | call | `tests/test_xbench_figures.py::test_figures_match_the_committed_report[irqsync_sync3r_x2]` |
| 129.89 | call | `tests/test_xbench_figures.py::test_figures_match_the_committed_report[irqsync_sync3s_x1]` |
| 123.10 | call | `tests/test_xbench_figures.py::test_figures_match_the_committed_report[irqsync_sync3r_x1]` |
| 122.00 | call | `tests/test_xbench_figures.py::test_figures_match_the_committed_report[irqsync_sync3r_x1_dh]` |
| 87.01 | call | `tests/test_resim.py::test_resimulated_arcs_match_liberty[irqsync_reqack_ack]` |
| 76.12 | call | `tests/test_xbench_figures.py::test_figures_match_the_committed_report[irqsync_sync2r_x1]` |

## Checks over 60 s (seconds summed over both workers)

| check | cells | passed | failed | seconds |
|---|---|---|---|---|
| xbench_figures: figures_match_the_committed_report | 16 | 16 | 0 | 1700.8 |
| signoff: drc_sheet | 1 | 1 | 0 | 767.3 |
| xbench: fixed_subset_simulates_to_the_report | 19 | 19 | 0 | 656.7 |
| resim: resimulated_arcs_match_liberty | 19 | 19 | 0 | 616.2 |
| liberty_record: record_rerun_matches | 21 | 21 | 0 | 564.3 |
| function: extracted_function | 38 | 38 | 0 | 542.2 |
| block: block_drc_clean | 1 | 1 | 0 | 340.6 |
| function: schematic_function | 19 | 19 | 0 | 237.4 |
| signoff: lvs | 26 | 26 | 0 | 138.7 |
| macro: drc_zero | 3 | 3 | 0 | 80.3 |
| montecarlo: small_run_on_the_extracted_flop | 1 | 1 | 0 | 71.4 |
