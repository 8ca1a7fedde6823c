# CI wall time on 2 cores

Measured 2026-12-17 at commit f361268: a fresh clone, an empty HOME, two cores:

```sh
git clone <repo> /tmp/ci && cd /tmp/ci && mkdir /tmp/emptyhome && \
  HOME=/tmp/emptyhome taskset -c 0,1 bash -c 'time bash .ci/run'
```

The machine's other six cores were idle but for short commands. The landing commit differs from f361268 by this file only. Every gate runs its fixed list (`docs/gates.md`); no test is drawn from the commit.

**real 47 min 15 s**, including the venv and `make cells`; pytest 2786.56 s (0:46:26). Result: 1696 passed, 0 failed; the not-met list printed last. (The run before, 55afd2a: 38 min 34 s, 1667 passed; the slowest tests took 10-45 % longer here, e.g. the DRC sheet 180.7 s against 125.1 s, the block's DRC set-up 335.8 s against 298.4 s.)

## The ten slowest tests (`pytest --durations=10`, seconds of one worker)

| seconds | phase | test |
|---|---|---|
| 635.08 | call | `tests/test_xbench_figures.py::test_figures_match_the_committed_report[irqsync_dff_x1]` |
| 335.83 | setup | `tests/test_block.py::test_block_drc_clean` |
| 180.72 | call | `tests/test_signoff.py::test_drc_sheet` |
| 136.53 | call | `tests/test_xbench_figures.py::test_figures_match_the_committed_report[irqsync_sync3r_x1]` |
| 128.84 | call | `tests/test_resim.py::test_resimulated_arcs_match_liberty[irqsync_togglesync]` |
| 127.51 | call | `tests/test_xbench_figures.py::test_figures_match_the_committed_report[irqsync_sync3r_x2]` |
| 125.72 | call | `tests/test_xbench_figures.py::test_figures_match_the_committed_report[irqsync_sync3s_x2]` |
| 121.90 | call | `tests/test_xbench_figures.py::test_figures_match_the_committed_report[irqsync_sync3s_x1]` |
| 118.98 | call | `tests/test_xbench_figures.py::test_figures_match_the_committed_report[irqsync_sync3r_x1_dh]` |
| 78.26 | call | `tests/test_resim.py::test_resimulated_arcs_match_liberty[irqsync_reqack_ack]` |

## Checks over 60 s (seconds summed over both workers)

| check | cells | passed | failed | seconds |
|---|---|---|---|---|
| xbench_figures: figures_match_the_committed_report | 16 | 16 | 0 | 1643.7 |
| resim: resimulated_arcs_match_liberty | 19 | 19 | 0 | 622.8 |
| xbench: fixed_subset_simulates_to_the_report | 19 | 19 | 0 | 530.3 |
| liberty_record: record_rerun_matches | 21 | 21 | 0 | 522.6 |
| function: extracted_function | 38 | 38 | 0 | 435.2 |
| block: block_drc_clean | 1 | 1 | 0 | 335.8 |
| signoff: drc_sheet | 1 | 1 | 0 | 180.7 |
| signoff: lvs | 26 | 26 | 0 | 175.0 |
| function: schematic_function | 19 | 19 | 0 | 145.2 |
| macro: drc_zero | 3 | 3 | 0 | 111.3 |
| montecarlo: small_run_on_the_extracted_flop | 1 | 1 | 0 | 67.6 |
