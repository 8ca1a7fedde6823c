# irqsync-macro

Metastability-hardened synchroniser cells for the IHP SG13G2 open PDK (3.78 um rows, 0.48 um site),
and a tiler that builds a synchroniser bank of 1..64 channels from them.

## Set-up (a fresh machine of kind `chip`, with `$PDK_ROOT/ihp-sg13g2`)

```sh
make          # main job: creates .venv, installs the pinned packages, builds every cell into build/gds, writes the kit reports, merges the library views (lib/) and builds the default bank macro (64x2, reset low, build/macro)
make test     # the tests: grid checker, rule reader, kit DRC / LVS / XOR sign-off and the fault tests
```

`.ci/run` calls `make test`, then prints the list of figures not yet met and exits with the tests' status.
Every gate checks a fixed list, the same on every commit (`docs/gates.md`); `reports/ci_time.md` gives its time on 2 cores.

**Figures not yet met** (`reports/not_met.md`): one table of every figure or gate not yet met, with
cell(s), corner, measured value, target, how to reproduce it (or who measured it) and the issue.
`.ci/run` prints it at its very end, after the test summary (`python -m irqsync.notmet`). Its
clock-to-Q rows are held to the committed Liberty by `tests/test_notmet.py` (slow corner, 100 ps
clock slew, 10 fF against the kit's `sg13g2_dfrbpq_1`, `_x2` cells 20 fF against `sg13g2_dfrbpq_2`:
a cell that misses must have its row and value, one that meets must have none; `python -m
irqsync.notmet --clkq` prints the rows); a commit that meets another figure removes its row. Nothing is
skipped or xfailed: `tests/conftest.py` fails the run on any skip or xfail, and a missing tool is
one error line (`require`). `make release VERSION=x.y.z` tags HEAD `vx.y.z` only when the list as
committed in HEAD holds no row; otherwise it prints one line with the count and exits 1.

Other targets: `make cells`, `make drc`, `make lvs`, `make xor`, `make grid`, `make fingerprints`, `make reports`, `make pex`, `make char` (full characterisation, all cores; hours), `make lib` (merged views), `make datasheets`, `make macro CHANNELS=64 DEPTH=2 RESET=low`, `make block` (ORFS), `make xbench JOBS=n` (the independent bench's fixed list into `reports/xbench/`; hours), `make xcheck SEED=<text>` (the score: extra drawn points, gates nothing), `make ci-seconds` (the order `make test` hands work out in, from its last run), `make clean`. `docs/gates.md` says what each gate of `make test` checks.

## Where things are

| folder | what |
|---|---|
| `irqsync/paths.py`, `cdl.py`, `extract.py` | plumbing: the tree's folders (the one repository root), the one CDL reader, Magic RC extraction; imports run downward, plumbing -> kit -> extract -> layout -> cells -> char/views -> macro/block, and no product module imports `verify/` (`tests/test_architecture.py`) |
| `irqsync/kit/` | kit rules read from the kit's own files (`rules.py`), kit cell geometry measured from its GDS/LEF (`facts.py`), the edge rule from the space rules and a scan of the kit's cells (`edges.py`), Metal2 pitch derived from the rules (`m2pitch.py`) |
| `irqsync/layout/` | the 3.78 um row canvas on `klayout.db`: rails, wells, pSD, ties, diffusion columns, gates, contacts, Metal1; the row engine (`rowplan.py`: a plan of named elements, `Contact`, `Gate` of `Mos` named as in the CDL, `Pad`, `Route`, `Pin`, ..., and `sketch` of its columns); Via1 landings on pins (`landing.py`) |
| `irqsync/cells/` | cell generators, one module per family (`physical.py`: tap, tie, fill; `flop.py`: flops and synchronisers) |
| `irqsync/verify/` | checks only: grid checker, pin access, kit DRC sheet with the abutment array as a placer makes it (`abut.py`), kit LVS (one positional batch, finger by finger), XOR against every kit cell, the block's sign-off (`block.py`) |
| `irqsync_xbench/` | the independent bench, a package beside the one it checks: every Liberty entry type and the reported figures re-simulated by code that shares nothing with `irqsync/char` (`python -m irqsync_xbench --help`) |
| `irqsync/char/` | ngspice benches on Magic RC extractions: clock-to-Q, setup, max toggle, tau, energy, leakage; the functional check against a cycle model (`function.py`) |
| `irqsync/views/` | LEF, Liberty, datasheet, merge into `lib/`, `reports/cells.md` |
| `irqsync/macro/`, `irqsync/block/` | the tiler (bank macro) and the ORFS block flow |
| `cells/<name>/` | each cell's hand-written CDL schematic (and, later, its LEF, Liberty, Verilog, datasheet) |
| `reports/` | short committed reports: `kit_facts.md`, `m2_pitch.md`, `edges.md` (the edge rule's numbers) |
| `docs/` | `specification.md` (the limits the cells are held to, with reason and source), `gates.md` (what each gate of `make test` checks), `cells.md`, `xbench.md`, `macro.md`, `montecarlo.md` (the internals: see the end of this page) |
| `tests/` | pytest; `tests/cases/` holds inputs we write (`fingerprints/`: every cell's geometry per layer, held by `test_fingerprints.py`; a deliberate geometry change rewrites them with `make fingerprints` in the same commit), `tests/fixtures/` files copied from elsewhere at test time, `tests/planted/` the deliberate test bugs (recipes the tests apply to copies; nothing in `irqsync/` reads them) |

## Packages and what each does

| package | role |
|---|---|
| `klayout` (PyPI, `klayout.db`) | draws every cell (the 3.78 um canvas), reads the kit GDS for kit facts and the XOR |
| `PDKMaster` + `c4m-pdk-ihpsg13g2` | a second, independent source of the SG13G2 rule values: a test checks every value we could take from it equals the kit JSON's |
| `c4m-flexcell` | installed and evaluated, not used for layout: its SG13G2 canvas is 5.31 um tall and cannot reach 3.78 um (measured: at 3.78 um every canvas setting tried gave kit DRC errors or no room for a row), so `irqsync/layout/canvas.py` on `klayout.db` stands in for it |
| `numpy`, `scipy`, `matplotlib` | characterisation fits (tau) and plots |
| `liberty-parser` (`liberty.parser`) | the independent bench's Liberty reader (`irqsync_xbench/liberty.py`); our own writer and the older checks use none of it |
| `pytest`, `pytest-xdist` | the test runner, parallel across cores |

The kit's own tools are used where they lie: KLayout DRC/LVS decks (`run_drc.py`, `run_lvs.py`, run with
`$PYTHON_EXE`), ngspice with the kit's models, Magic/netgen. No kit file is copied into the repository;
no rule value, layer number or pitch is typed into the code (see `irqsync/kit/rules.py`).

## Cells

Every cell lives in `cells/<name>/`: the hand-written CDL `<name>.cdl`, and the views written from it and
from the layout — `<name>.lef`, `<name>.v` (behavioural model with `specify`), `<name>__<corner>.lib`
where characterised (rendered from the committed measurement record `<name>__<corner>.char.json` that
`python -m irqsync.char` writes; `tests/test_liberty_record.py` re-renders every Liberty byte for byte and
measures a fixed part of every cell's typ record again, `docs/gates.md`: `irqsync/char/record.py`;
a changed method alone is measured again into the records with `python -m irqsync.char --refresh
arcs|pulses|constraints|pins|clk_power|energy|leakage [--cells ...] [--corner ...]`, an `_x2` cell
taking its bisected tables from its `_x1`), and the one-page datasheet `<name>.md`. The generator is in `irqsync/cells/`
(`physical.py` tap/tie/fill, `flop.py` the flop stage, `sync.py` the synchroniser chains, `special.py`
reset synchronisers, `pulse.py` toggle synchroniser and edge detector, `reqack.py` the req/ack pair); `reports/cells.md` lists each cell's width,
area, transistor count and PMOS/NMOS ratio beside the kit's nearest cell.

| family | cells | circuit |
|---|---|---|
| flop | `irqsync_dff_x1`, `_x2` | Cells v2, Metal1-only: unclocked cross-coupled master pair written by two NMOS stacks (clock device on cn, data device on db = inv(D) or dt = inv(db)), so D sees one small gate; slave TG, slave inverter with a clocked keeper (an NMOS and a PMOS stack, each in a row of its own); output inverter |
| synchroniser | `irqsync_sync2r/3r/2s/3s_x1/_x2` | one shared clock generator (cn = NOR(CLK, rst)) and 2 or 3 flop stages; asynchronous reset/set by one NMOS per stage on a master node while the generator holds every master closed, so no device sits in the pair's loop. `irqsync_sync2r_x1` is Cells v2 (Metal1-only) on the v3 stage: stage 1 the flop's stage sized for tau, stage 2 reading stage 1 directly (no input buffer of its own), each with its own cp = inv(cn) inverter, cn along the top edge and rst along the bottom (`sync.sync_m1r_plan`); 57 sites (two `sg13g2_dfrbpq_1` are 54) |
| reset synchroniser | `irqsync_rstsync2/3_l`, `_h` | asynchronous assert, release on the 2nd/3rd CLK edge |
| pulse | `irqsync_togglesync`, `irqsync_redge` | 3-stage chain; output gate left of stage 3: togglesync P = XOR(q2, q3) as a TG mux with local inverters, redge P = NOR2(!q2, q3) |
| handshake | `irqsync_reqack_req`, `irqsync_reqack_ack` | four-phase req/ack pair, one cell per clock: req = REQ flop (REQ <= SEND) + 2-stage ACK synchroniser (ACK_S); ack = redge's circuit with q3 out as ACK (REQ -> 2 stages -> ACK flop) and VALID = q2 AND NOT ACK |
| double height | `irqsync_sync3r_x1_dh` | the circuit of `irqsync_sync3r_x1` on two rows (7.56 um): VSS on both outer rails, VDD in the middle, for two rows of a flipped-row block; row 0 stage 1 + clock generator, row 1 (turned by 180 deg) stages 2 and 3, q1/cn/cp/rst joined by Metal2 verticals (`doubleheight.py`) |
| physical | `irqsync_tap`, `irqsync_tiehi`, `irqsync_tielo`, `irqsync_fill_1/2/4/8` | ties under the rails in every cell, so taps are for row ends |

## Input capacitance

How every pin's capacitance is measured, and the method on the kit's own flop (each Liberty's header cites this section):

- *Input capacitance*, the same on every pin: the charge a driver delivers over the pin's ramp and
0.3 ns after it, over VDD, at each table slew (0.02 / 0.1 / 0.4 ns), in every state of the other
inputs and the stored values; `capacitance` is the worst of all, `rise_`/`fall_capacitance` the
worst of each edge. The synchronisers' D pins are large: with CLK low, D writes the unclocked master
pair through its transmission gates and must overpower it, so a slow D ramp delivers more charge
(`irqsync_sync2s_x1`, not yet redrawn, typ 16 / 22 / 43 fF at 0.02 / 0.1 / 0.4 ns, its committed
record); the cells redrawn for Cells v2 (`irqsync_dff_x1`, `_x2`, `irqsync_sync2r_x1`) see one
inverter's gate. The method on
the kit's `sg13g2_dfrbp_1` (`python -m irqsync.char.pincap --corner typ`, fF):

| pin | kit Liberty capacitance (rise / fall) | ours, kit netlist (rise / fall) | ours, kit GDS extracted |
|---|---|---|---|
| CLK | 2.80 (2.97 / 2.54) | 3.75 / 3.75 | 4.25 / 4.25 |
| D | 1.55 (1.42 / 1.68) | 1.72 / 1.72 | 2.43 / 2.43 |
| RESET_B | 5.13 (5.21 / 5.07) | 4.41 / 4.67 | 8.61 / 8.86 |

On the kit's own netlist it reads 0.86-1.34x the kit Liberty (the worst state, where the kit's
figure is nearer a typical one); the extraction adds the pins' wiring.

## More (in `docs/`)

The README's former sections, under their old names (code comments cite them as "README, <name>"):

| section | where |
|---|---|
| Layout engine, Double height, Verilog models, Liberty: how each entry is measured (delay, setup / hold, leakage, internal power, ...) | `docs/cells.md` |
| The independent bench | `docs/xbench.md` |
| The tiler (reset mapping, floorplan, routing, into an OpenROAD block / the block, Liberty, sign-off, measured), Gray pointer synchroniser, four-phase req/ack pair | `docs/macro.md` |
| Monte Carlo spread of tau | `docs/montecarlo.md` |
| Cell edges (the edge rule) and the limits the cells are held to | `docs/specification.md` |
| What each gate of `make test` checks; planted faults and the check that catches each, with the case just inside that passes | `docs/gates.md` |
