# CI wall time on 2 cores (issue 7)

Measured 2026-12-16 on the 8-core session machine, **shared with four other engineers' jobs**
(load average 10-20 during both runs, some of them pinned to the same cores 0-1), so these are
noisy upper bounds, not a quiet-machine figure.

Reproduce:
```sh
git clone <repo> /tmp/h5ci && cd /tmp/h5ci && PDK=ihp-sg13g2 /usr/bin/time -f "WALL %e s" taskset -c 0,1 bash .ci/run
```
(`.ci/run` = `make test`: creates `.venv`, builds every cell, `pytest -n $(nproc)`; `nproc` is 2 under taskset.)

## Run at commit 6f2f99d (issue 14: re-characterised Liberty, three-simulator models, no skips)

`git clone /work/main /tmp/cc && cd /tmp/cc && HOME=/tmp/emptyhome CI=true taskset -c 0,1 bash .ci/run`,
the session's other jobs finished (other cores idle).

**real 15 min 3 s** including venv creation and `make cells`; pytest 871 s. Result: 1170 passed,
0 failed (no skip or xfail: they fail the run now), exit 0, the not-met list printed last.
Checks over 40 s (summed over both workers):

| check | cells | seconds |
|---|---|---|
| function: extracted_function (typ and slow) | 38 | 311.5 |
| block: block_drc_clean (ORFS + kit DRC/LVS, 26 cells of ours + bank) | 1 | 238.1 |
| liberty_record: one_cell_rerun_matches_its_record (now with leakage states, pin charges, CLK power) | 1 | 206.1 |
| signoff: lvs | 26 | 138.2 |
| function: schematic_function | 19 | 132.4 |
| signoff: drc_sheet | 1 | 107.4 |
| macro: drc_zero (1x2, 64x2, 64x3) | 3 | 106.3 |
| resim: resimulated_arc_matches_liberty | 19 | 43.0 |

## Run at commit f8dcf97 (fresh clone, 14:49-15:08 UTC, the session's last code change)

`git clone /work/main /tmp/c4 && cd /tmp/c4 && time taskset -c 0,1 bash .ci/run`, with the other
engineers finished (the machine's other cores mostly idle).

**real 19 min 13 s** including venv creation and `make cells`; pytest 1118 s.
Result: 876 passed, 0 failed, 5 skipped. Checks over 40 s (summed over both workers):

| check | cells | seconds |
|---|---|---|
| function: extracted_function (typ and slow) | 38 | 579.2 |
| block: block_drc_clean (ORFS + kit DRC/LVS, 26 cells of ours + bank) | 1 | 363.7 |
| signoff: lvs | 26 | 228.6 |
| function: schematic_function | 19 | 207.4 |
| signoff: drc_sheet | 1 | 162.6 |
| macro: drc_zero (1x2, 64x2, 64x3) | 3 | 86.8 |
| liberty_record: one_cell_rerun_matches_its_record | 1 | 84.7 |
| montecarlo: small_run_on_the_extracted_flop | 1 | 53.5 |
| gray: drc_zero_4x2 | 1 | 43.2 |
| resim: resimulated_arc_matches_liberty | 19 | 41.6 |

The one-cell re-characterisation depends on the draw: its slowest (cell, corner), sync3r_x1 slow,
took 419 s on one core, so a landing that draws it should take a few minutes longer. That is still
well inside 60 minutes. The same tree on 8 cores (`bash .ci/run`, f8dcf97): 9 min 26 s, 876 passed.

## Run at commit 1ae65a8 (fresh clone, 09:44-09:58 UTC)

**WALL 801.8 s (13.4 min)** including venv creation and `make cells`; pytest itself 758 s.
Result: 526 passed, 1 failed, 8 skipped, 2 xfailed. The failure is
`test_verilog::test_merged_views_of_the_repository` (`lib/irqsync__fast_1p32V_m40C.lib stale: make lib`):
a Liberty was committed without re-running `make lib` — a real catch, not a timing issue.

Checks over 10 s (seconds = sum of test durations over both workers, from the summary table):

| check | cells | seconds |
|---|---|---|
| function: extracted_function (Magic RC extraction + ngspice, typ and slow) | 32 | 417.7 |
| block: block_drc_clean (ORFS block flow + kit DRC/LVS) | 1 | 271.5 |
| function: schematic_function (typ) | 16 | 192.9 |
| signoff: drc_sheet | 1 | 134.1 |
| signoff: lvs | 23 | 95.5 |
| macro: drc_zero | 3 | 82.9 |
| faults: named_fault_caught_by_lvs | 3 | 40.4 |
| function: fault_d_clk_swapped_on_first_flop | 2 | 31.4 |
| ci_damage: swapped_inputs_caught_by_extracted_simulation | 1 | 25.5 |
| signoff: lvs_wrapper_detects | 5 | 16.0 |
| char: resimulated_clk_to_q_matches_liberty | 1 | 14.0 |
| ci_damage: only_contact_of_a_node_removed_caught_by_lvs | 1 | 14.0 |
| macro: lvs_matches | 3 | 13.2 |
| char: every_cell_extracts_with_its_pins | 1 | 12.3 |
| ci_damage: metal1_space_below_m1_b_caught_by_drc | 1 | 10.1 |

resim: resimulated_arc_matches_liberty ran for 1 cell (only irqsync_dff_x1 had a timing Liberty at
that commit); it picks up every `cells/*/*__*.lib` with delay arcs, ~1-5 s per cell.

## Earlier run at commit 5368a0a (08:30-09:38 UTC), stopped unfinished: the ngspice thread trap

The same command on a clone of 5368a0a had done 117 tests after 67 min and was stopped (SIGINT,
summary printed): `function: schematic_function` 16 tests 3064 s, `function: extracted_function`
14 tests 2933 s, `ci_damage: swapped_inputs_caught_by_extracted_simulation` 515 s — about 190 s per
functional bench instead of ~10 s.

Cause: ngspice sets its OpenMP thread count from its own `num_threads` variable (default: the cores
it may use), ignoring `OMP_NUM_THREADS=1`; under `taskset -c 0,1` with other runs on those cores the
second thread spins. One bench deck (irqsync_sync2r_x1 schematic, typ):

| how | wall | user CPU |
|---|---|---|
| `taskset -c 0 ngspice -b -r out.raw tb.sp` | 10.9 s | 9.3 s |
| `taskset -c 0,1 ngspice ...` | 82.9 s | 63.4 s |
| `taskset -c 0,1`, `OMP_WAIT_POLICY=PASSIVE` | 6.0 s | 9.1 s |
| `taskset -c 0,1`, `set num_threads=1` in .spiceinit | 7.5 s | 7.4 s |

Fix (commit 1ae65a8): `irqsync/char/spice.py` writes `set num_threads=1` at the head of every run's
`.spiceinit`; the bench's results are unchanged (same delays to 0.1 ps, same bits).

## Run at commit 7f9144c (fresh clone, 8 cores, 10:37-10:44 UTC, quiet machine)

`time bash .ci/run` in a fresh clone: **real 6 min 54 s**; pytest 370.8 s, 635 passed, 0 failed, 5 skipped,
3 xfailed (strict: the bank in the block, and the block's timing of the reset synchronisers and togglesync).
This run has every cell in the ORFS block with Liberty and the re-simulation of all 16 characterised cells;
a 2-core time for it was not measured this session (the 2-core run above, at 1ae65a8, had fewer of both).
