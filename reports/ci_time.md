# CI wall time on 2 cores

A clean clone, an empty HOME, two cores (the specification's "CI: the test suite on two cores"):

```sh
git clone <repo> /tmp/ci && cd /tmp/ci && mkdir /tmp/emptyhome && \
  HOME=/tmp/emptyhome taskset -c 0,1 bash -c 'time bash .ci/run'
```

## a113981 and c7ba1d0 side by side, 2026-12-19 23:48 to 2026-12-20 01:08 UTC

Two clean clones at the same time, each with an empty HOME of its own and two cores of its own:
a113981 (before the work is done once a run) on cores 0-1, c7ba1d0 (after) on cores 2-3, the
machine's other four cores idle. The command above, with a pytest plug-in kept outside the clones
on `PYTHONPATH` (`PYTEST_ADDOPTS="-p cpuplug"`) that records each test's CPU seconds: user and
system time of the worker and of its finished children, from the test's setup to its teardown.
The tables below are read from the two runs' JUnit files.

| | a113981 (before) | c7ba1d0 (after) |
|---|---|---|
| real | **78 min 37 s** | **74 min 37 s** |
| user | 151 min 39 s | 144 min 26 s |
| sys | 3 min 22 s | 2 min 35 s |
| pytest | 4638.72 s | 4404.62 s |
| result | 2332 passed, 0 failed | 2444 passed, 0 failed |
| tests' CPU s (sum) | 9180 | 8696 |

Both trees were clean after the run. `pytest --collect-only -q tests` collects 2332 test ids at
a113981 and 2444 at c7ba1d0, every id of a113981 among them.

Neither run is within the 60-minute limit, nor near the aim of 30. The same work ran at about
2.2 times the CPU seconds it took a day earlier on this machine: a113981 took 35 min 32 s (user
67 min 34 s, 2332 passed) with the same command on 2026-12-19, and
`test_figure_is_measured[irqsync_dff_x1-tau_rise]` took 66.4 CPU seconds in the run of 61e2b5e
that wrote `tests/cases/ci/seconds.tsv` (2026-12-19) and 145.7 s alone on an idle core of this
machine on 2026-12-20. At the day-earlier speed the after run's 8696 CPU seconds come to about
33 minutes of pytest on two workers: the work left is over the aim of 30 on either day.

What the work done once a run saved: 5 % of the tests' CPU seconds (9180 to 8696). The
extractions, LVS batches and decks that several tests shared were a small part of the run; the
rest is simulation and deck runs that each gate judges in full on its fixed list (the independent
bench's figures, its fixed Liberty subset, the re-simulation, the record re-run, the extracted
function) and the kit's DRC deck. The order did what it is for: the after run's two workers
ended within about a minute of each other (CPU seconds over two workers 4348 s, pytest 4405 s).

The specification's 5 minutes a test was not met on this day either: three parts of the DRC
sheet took 497, 458 and 318 s (226, 201 and 144 CPU seconds in the 2026-12-19 run that wrote
`tests/cases/ci/seconds.tsv`). More parts were tried in a copy with `DRC_PARTS` changed, all
parts and the judging test on cores 2-7 (`pytest -n 6 --dist loadgroup
tests/test_signoff.py::test_drc_sheet_part tests/test_signoff.py::test_drc_sheet`, 2026-12-20):
six parts, longest 307 s, 1459 CPU seconds together; eight parts, longest 291 s, 1876 CPU
seconds together; three parts took 1255. Each part's run of the kit deck costs about 65 s for the
main tables whatever the part's size, and the maximal rule set's time summed over the parts rose
from 1023 s (six) to 1305 s (eight): more parts add CPU seconds to every run, so the count stays
three, and the row "Longest single test" of `reports/not_met.md` holds the figure.

The same clone of c7ba1d0 run again on cores 0-1 alone (2026-12-20 01:34 to 02:51 UTC, a
plug-in outside the clone logging every ngspice run of both runners with its deck's digest):
**real 77 min 11 s** (user 149 min 42 s), pytest 4558.78 s, 2443 passed and 1 failed:
`tests/test_runstore.py::test_extraction_keyed_by_the_gds_content`, whose damaged copy (one Metal1
shape moved by one database unit, below the manufacturing grid) reads into Magic as the same
layout, and whose check compared the two netlists' text, which Magic orders differently from run to
run: it passed whenever the order differed. The test now moves the shape by one manufacturing grid
and compares the netlists' lines in an order-free form. Of the run's 1192 ngspice runs (6424 s),
4 decks (3 s) ran twice, on two workers: no deck left to share.

### CPU seconds per test module

| module | tests before | tests after | CPU s before | CPU s after |
|---|---:|---:|---:|---:|
| `xbench_figures` | 119 | 200 | 2154 | 2323 |
| `signoff` | 60 | 64 | 1589 | 1358 |
| `function` | 97 | 97 | 901 | 981 |
| `xbench` | 55 | 55 | 937 | 858 |
| `resim` | 30 | 30 | 885 | 761 |
| `liberty_record` | 115 | 115 | 798 | 773 |
| `block` | 15 | 20 | 512 | 355 |
| `models` | 79 | 79 | 275 | 259 |
| `macro` | 39 | 39 | 283 | 213 |
| `lvs_limits` | 412 | 412 | 152 | 115 |
| `montecarlo` | 7 | 7 | 125 | 100 |
| `ci_damage` | 6 | 6 | 101 | 120 |
| `xbench_kit` | 8 | 8 | 72 | 77 |
| `gray` | 25 | 25 | 57 | 73 |
| `liberty_entries` | 137 | 137 | 58 | 53 |
| `faults` | 3 | 3 | 42 | 46 |
| `reqack` | 18 | 18 | 40 | 35 |
| `liberty_limits` | 13 | 13 | 32 | 33 |
| `xbench_sim` | 15 | 15 | 30 | 19 |
| `xbench_liberty` | 256 | 256 | 22 | 22 |
| `bank_liberty` | 39 | 39 | 13 | 28 |
| `char` | 145 | 145 | 23 | 12 |
| `notmet` | 36 | 36 | 16 | 15 |
| `install` | 4 | 4 | 10 | 11 |
| `access` | 47 | 47 | 9 | 11 |
| `views` | 53 | 53 | 10 | 10 |
| `fingerprints` | 41 | 41 | 10 | 8 |
| `grid` | 86 | 86 | 5 | 5 |
| `verilog` | 121 | 121 | 4 | 4 |
| `metal1_only` | 20 | 20 | 4 | 3 |
| `architecture` | 80 | 80 | 3 | 4 |
| `planted` | 22 | 22 | 3 | 3 |
| `edges` | 27 | 27 | 2 | 2 |
| `runstore` | 0 | 8 | 0 | 4 |
| `doubleheight` | 6 | 6 | 1 | 1 |
| `deck_once` | 0 | 2 | 0 | 1 |
| `rules` | 31 | 31 | 0 | 0 |
| `tau_fit` | 4 | 4 | 0 | 0 |
| `plan_sketch` | 19 | 19 | 0 | 0 |
| `abut` | 14 | 20 | 0 | 0 |
| `constraint_donor` | 8 | 8 | 0 | 0 |
| `cellreport` | 3 | 3 | 0 | 0 |
| `search_widen` | 13 | 13 | 0 | 0 |
| `ci_order` | 0 | 6 | 0 | 0 |
| `report_rows` | 4 | 4 | 0 | 0 |
| all | 2332 | 2444 | 9180 | 8696 |

### The ten slowest tests, before (a113981)

| wall s | CPU s | test |
|---:|---:|---|
| 1138.5 | 1481.4 | `tests/test_signoff.py::test_drc_sheet` |
| 839.0 | 764.7 | `tests/test_xbench_figures.py::test_figures_match_the_committed_report[irqsync_dff_x1]` |
| 441.3 | 511.4 | `tests/test_block.py::test_block_drc_clean` |
| 190.5 | 190.3 | `tests/test_xbench_figures.py::test_figures_match_the_committed_report[irqsync_sync3s_x2]` |
| 186.4 | 186.3 | `tests/test_xbench_figures.py::test_figures_match_the_committed_report[irqsync_sync3r_x2]` |
| 183.9 | 183.8 | `tests/test_xbench_figures.py::test_figures_match_the_committed_report[irqsync_sync3s_x1]` |
| 173.8 | 173.7 | `tests/test_xbench_figures.py::test_figures_match_the_committed_report[irqsync_sync3r_x1]` |
| 168.2 | 168.2 | `tests/test_xbench_figures.py::test_figures_match_the_committed_report[irqsync_sync3r_x1_dh]` |
| 131.7 | 89.0 | `tests/test_xbench.py::test_fixed_subset_simulates_to_the_report[irqsync_reqack_ack]` |
| 131.0 | 110.1 | `tests/test_lvs_limits.py::test_planted_cdl_fault[irqsync_dff_x1__MNC1_w_pastup]` |

### The ten slowest tests, after (c7ba1d0)

| wall s | CPU s | test |
|---:|---:|---|
| 496.6 | 489.1 | `tests/test_signoff.py::test_drc_sheet_part[1]` |
| 457.9 | 451.0 | `tests/test_signoff.py::test_drc_sheet_part[2]` |
| 318.2 | 314.7 | `tests/test_signoff.py::test_drc_sheet_part[0]` |
| 246.4 | 245.7 | `tests/test_block.py::test_block_step_runs[flow]` |
| 159.2 | 158.6 | `tests/test_xbench_figures.py::test_figure_is_measured[sg13g2_dfrbp_1-tau_rise]` |
| 152.4 | 152.3 | `tests/test_xbench_figures.py::test_figure_is_measured[sg13g2_dfrbp_1-tau_fall]` |
| 133.5 | 129.1 | `tests/test_xbench_figures.py::test_figure_is_measured[irqsync_dff_x1-tau_rise]` |
| 122.7 | 122.0 | `tests/test_xbench_figures.py::test_figure_is_measured[irqsync_dff_x1-tau_fall]` |
| 105.1 | 105.0 | `tests/test_resim.py::test_resimulated_arcs_match_liberty[irqsync_reqack_ack]` |
| 97.4 | 95.3 | `tests/test_block.py::test_block_step_runs[drc]` |

## Earlier runs

The command above.

Measured 2026-12-18 at commit 083d94c: **real 57 min 10 s** (user 110 min 55 s), including the venv and `make cells`; pytest 3382.59 s
(0:56:22). Result: 2091 passed, 0 failed; the not-met list printed last.

The same at commit cb6a1a6 (083d94c plus one test of `tests/test_lvs_limits.py`, 96 cases that take
under a second, and text), the next hour: **real 60 min 18 s** (user 116 min 59 s), pytest 3570.46 s
(0:59:30), 2187 passed, 0 failed. The checks both commits share took 5 to 17 % longer in the second
run (`xbench_figures` 1889.8 s, the block 390.9 s against 334.7 s); the tests this machine runs
are CPU-bound (user time over two cores is 58.5 min), so only less work makes room. The row "CI
wall time" of `reports/not_met.md` held this.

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

The same at commit a113981, 2026-12-19, the machine's other cores running other work: **real 35 min 32 s** (user 67 min 34 s), pytest
2097.67 s, 2332 passed, 0 failed (`signoff: drc_sheet` 482.5 s, `xbench_figures` dff_x1 445.9 s,
the block's setup 214.0 s).

Every gate runs its fixed list (`docs/gates.md`); no test is drawn from the commit.

### The ten slowest tests at 083d94c (`pytest --durations=10`, seconds of one worker)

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
