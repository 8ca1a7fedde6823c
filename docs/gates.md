# The gates and what each one checks

Every gate of `make test` (the tests `.ci/run` runs) checks a fixed list: the same items on every
commit, chosen by rule, never by the commit's hash, its count or the date. A draw from a seed is a
score, `make xcheck SEED=<any text>`, run apart from CI; it gates nothing, and each miss it prints
is a ready row for `reports/not_met.md`.

Work a run shares is done once in it (`tests/runstore.py`; the specification's CI section): each
cell's Magic extraction, once per GDS content (a damaged copy under the cell's own name gets its
own, `tests/test_runstore.py`); each figure of the independent bench's fixed list, each part of the
DRC sheet, each step of the block's flow, the LVS batches; a function check that a fault test's
undamaged baseline and its gate both need. Either ngspice runner answers a deck it ran before from
its first run, and runs again when the deck's text or a file it includes differs
(`tests/test_deck_once.py`). The tests that judge those parts are handed out after them.

The gates that re-simulate Liberty numbers are listed here, with their list and why. The layout,
netlist and model gates (DRC, LVS, XOR, grid, pin access, extracted function, models, macro, block)
already run on every cell: their test files say what they build.

The no-Metal2 gate (`tests/test_metal1_only.py`, `irqsync.verify.grid.above_metal1`) reads every
cell of the registry from `build/gds`: a single-height cell with a shape on Via1, Metal2 or any layer
above (any purpose) must be named on the not-met row "no Metal2 in a row cell", and a cell without
one must not be. A copy of `irqsync_fill_2` with one rectangle beside its VSS rail fails on each of
those twelve layers and passes with the rectangle on Metal1.

The edge rule (`tests/test_edges.py`, `docs/specification.md`, Cell edges) holds every cell of the
registry in `build/gds` to the least distance from its side edges that `irqsync.kit.edges` derives
from the kit's space rules and a scan of every kit CORE cell, and to the kit's common NWell / pSD
edge; planted copies one grid inside the limit (GatPoly and Activ, either side) fail and the same
copies at the limit pass.

The abutment array (`tests/test_signoff.py::test_drc_sheet`, `irqsync/verify/abut.py`, plan held by
`tests/test_abut.py`) is a fixed list too: every cell of the registry, every kit cell that is no
logic (fillers, decaps, ties, antenna) and, per layer and side, the kit cell that comes nearest that
edge (row layers, and device layers where it comes within the space rule); every orientation of ours against both of the neighbour's orientations of its row, on both
sides, and every pair of side edges of our cells of one height once. The kit's deck checks it in
three parts (`drc.Part`, `tests/test_signoff.py::test_drc_sheet_part`), each on a worker of its own:
a run of the array's row pairs, placed on the rows it has in the whole array together with the row
pair on each side of that run, so the rows two parts meet at lie in both parts' sheets and no seam
falls between parts; a part judges the markers that touch its own rows. Planted: two row pairs
split into two parts whose meeting rows each hold a copy of `irqsync_fill_2` with a Metal2 island
a quarter of Mn.b inside its VSS edge report M2.b in both parts, and report nothing when each pair
is checked without its neighbour (`test_a_seam_at_a_part_boundary_is_checked`). Over all parts
(`test_drc_sheet`), planted copies of `irqsync_sync2r_x1`: GatPoly 0.05 um from the right edge and
one grid inside the limit at the left edge must fail there (Gat.b), at the limit must pass, as every
other cell must.

The house gates hold the tree's architecture and each cell's geometry, on fixed lists:
- **Geometry fingerprints** (`tests/test_fingerprints.py`, `irqsync/verify/fingerprint.py`): every
  cell of the registry, built from source, equals its committed text fingerprint
  `tests/cases/fingerprints/<cell>.txt` (per layer and purpose: shape count, merged area, bounding
  box, a digest of the merged region; the labels with their positions). A refactor proves "same
  geometry" by leaving them unchanged; a deliberate change rewrites them with `make fingerprints`
  in the same commit. Planted copies with one shape moved by one database unit (Metal1 of
  `irqsync_dff_x1`, Activ of `irqsync_sync2r_x1`, GatPoly of `irqsync_redge`) and a renamed label
  fail; an empty cell, a cell that does not build, a missing, stale or garbled fingerprint file
  fail; the drawing order alone changes nothing.
- **Plans that read like their circuits** (`tests/test_plan_sketch.py`): every transistor of the
  Metal1-only plans (`irqsync_dff_x1`, `_x2`, `irqsync_sync2r_x1`) carries its CDL line's name, the
  two name sets equal; the column sketch in each plan function's docstring is the one generated
  from the plan (a doctest; a sketch with two columns exchanged fails); the CDL check names the
  CDL line of a W changed past its 0.1 nm rounding on either side, a deleted, an extra and a
  re-gated transistor, and passes a change inside the rounding.
- **Imports run downward** (`tests/test_architecture.py`): every import of `irqsync/` (module
  level and inside functions) goes plumbing (`paths`, `cdl`) -> kit -> `extract` -> layout ->
  cells -> char / views -> macro / block; no product module imports `irqsync.verify`,
  `irqsync_xbench`, `irqsync.notmet`, `irqsync.release` or the tests; the repository root is
  defined once in the tree; planted module texts with an upward or a checker import fail.
- **It installs** (`tests/test_install.py`): a wheel built offline from a copy of the tree,
  installed (not editable) into a fresh venv, imports every module of `irqsync` and
  `irqsync_xbench` from there; the copy with its package list cut to the top package fails.

Planted faults are recipes under `tests/planted/` that a test applies to a copy (the table
"Planted faults and the checks that catch them" below says which check catches each and which
case just inside passes); each module opens with "Deliberate test bug" and a damaged copy says what
it is (a GDS library name, a first CDL or Liberty comment line, a JSON key). The product has no way
in for them: `tests/test_planted.py` holds every environment variable `irqsync/` reads to the
machine's places and core counts (the kit comes from `$PDK_ROOT` alone; a test that needs a changed
kit file points `PDK_ROOT` at a copy of the kit tree) and finds no fault maker defined there.

## Planted faults and the checks that catch them

Each is a recipe under `tests/planted/` applied to a copy; the undamaged copy passes the same check
first, so a catch is due to the fault alone. LVS is the project's (`irqsync/verify/lvs.py`:
positional batch, the section LVS below); its W/L tolerance is the deck's, relative 1e-6.

| fault (recipe) | caught by | just inside, passes |
|---|---|---|
| Metal1 space cut to M1.b - 0.01 um (`layout.squeeze_metal1`, `irqsync_dff_x1`) | kit DRC, metal1 table: M1.b (`test_ci_damage.py`) | the same island at M1.b |
| the only contact of a gate node removed (`layout.remove_only_gate_contact`) | LVS: a schematic pin without a layout net (`test_ci_damage.py`) | the undamaged cell |
| a reset input's contacts removed (`layout.remove_pin_contacts`, `rstsync2_l/_h`) | LVS (`test_faults.py`) | the undamaged cell |
| D and CLK labels swapped (`layout.swap_pin_labels`, `irqsync_sync2r_x1`) | LVS (`test_faults.py`); extracted simulation (`test_ci_damage.py`) | the undamaged cell |
| an inner node cut (`layout.cut_inner_metal1`, `irqsync_sync2r_x1`) | LVS and extracted simulation (`test_ci_damage.py`) | the undamaged cell |
| a LEF pin moved off its shape (`irqsync_tiehi`) | LEF against the layout (`test_views.py`) | the committed LEF |
| a Liberty delay or transition table halved (`liberty_text.halve_liberty_delay`) | re-simulation (`test_resim.py`), the independent bench's report check (`test_xbench.py`) | a value within the tolerance |
| a transistor's W or L x (1 +- 1.1e-6), one NMOS and one PMOS of a cell of every family (`cdl_faults.scale_param`) | LVS alone: the deck's circuit compare (`test_lvs_limits.py`) | x (1 +- 0.9e-6) |
| two ports swapped in a `.SUBCKT` line: output/input, two inputs, VDD/VSS, the line reversed, every cell with devices (`cdl_faults.swap_ports`, `reverse_ports`) | LVS alone: the positional wrapper (`test_lvs_limits.py`); the deck's name-bound compare passes them | the Verilog order |
| two parallel fingers 100 nm narrower / wider, same total (`cdl_faults.unequal_fingers`, six cells) | LVS alone: the finger compare (`test_lvs_limits.py`); the deck combines fingers and passes it | equal fingers |
| VDD/VSS swapped in a device-less cell's `.SUBCKT` line (fill, tap) | not by LVS (nothing inside takes the binding): a listed miss in `reports/not_met.md`; the port-order test fails it by its text | - |
| a GatPoly shape moved inside the edge limit (`edge_shape.move_nearest`) | the grid checker's edge rule (`test_edges.py`), kit DRC in the abutment array (`test_signoff.py`) | the shape at the limit |
| a kit file changed, garbled or removed (`kit_tree.kit_copy`, PDK_ROOT pointed at the copy) | the kit reader: derived geometry follows, one error line (`test_rules.py`, `test_edges.py`, `test_abut.py`) | the unchanged copy |
| pyproject's package list cut to the top package (`pyproject_text.top_package_only`) | the install check: a wheel of a tree copy in a fresh venv, every module of `irqsync` and `irqsync_xbench` imported (`test_install.py`) | the committed pyproject.toml |

## LVS (`irqsync/verify/lvs.py`; `tests/test_signoff.py::test_lvs`, `tests/test_lvs_limits.py`)

Every cell with devices goes through one run of the kit's KLayout LVS deck (`run_lvs.py`, deep
mode) in a batch: each cell sits in a wrapper whose netlist instantiates it by position in its
Verilog module's port order, then VDD VSS (the kit's own CDL follows that convention, and so does
every `cells/<name>/<name>.cdl`, held by `test_cdl_takes_the_verilog_port_order`). A cell passes
when

- its circuit matches, with every net and pin paired (the deck reports a circuit as matched when a
  schematic pin finds no layout net; it catches that only for the top cell's ports);
- its wrapper matches and every wrapper net pairs with the schematic net of its own name: the deck
  pairs nets by connectivity, names only break ties, so two ports swapped in a `.SUBCKT` line would
  otherwise match;
- its transistors agree finger by finger (`fingers_agree`: each gate of the layout, GatPoly over
  Activ, W from the edges that face source and drain, against each CDL finger, in order of size):
  the deck combines parallel devices, so 400n + 600n in place of 500n + 500n would pass it.

**W and L tolerance.** The kit deck sets no tolerance for MOS devices (its runset gives one to
inductors, 5 %, and diodes, 1 %, only), so KLayout's built-in compare applies. Found by bisection on
`irqsync_sync2r_x1`: relative 1e-6 on W and on L (W 500.00049n passes, 500.00051n fails; L
130.000129n passes, 130.000131n fails). The finger compare uses the same 1e-6. Planted
(`tests/planted/cdl_faults.py`, on a copy of the CDL): for the first NMOS and the first PMOS of one
cell of every family (`FIXED` in the test), W and L times 1 +- 1.1e-6 fail (the deck's circuit
compare; the row engine's CDL check reads them as the cell's own CDL), times 1 +- 0.9e-6 pass; for every cell with devices, an output swapped with an input, the
first two inputs swapped, VDD with VSS, and the whole port list reversed fail (the positional
wrapper; the cell's own circuit still matches, which is what the deck alone would have said); on
the six cells with parallel fingers, two fingers 100 nm narrower / wider fail (the finger compare).
A cell without devices (fill, tap) extracts to nothing: its VDD / VSS swap passes LVS and is a
listed miss in `reports/not_met.md` (the port-order test fails it by its text).

## The independent bench's fixed list (`tests/test_xbench.py`)

The independent bench (`irqsync_xbench/`, no code shared with `irqsync/char`) on every entry
of every clocked cell's Liberty at every corner is hours of one core, so its fixed list runs as its
own target, `make xbench`, which writes the committed report `reports/xbench/<cell>__<corner>.md`
(and its summary `reports/xbench.md`). CI holds the report to the committed files and re-simulates
a fixed part of it.

- **Which points** (`irqsync_xbench/fixed.py`, `fixed`): every entry (every table, every
  `when` group, every scalar) at one index point fixed by its kind:
  - an entry whose Liberty value is the worst over conditions (pin capacitance, min_pulse_width,
    an output's async arc: delay, transition and energy) at its table's first point, fastest slew
    and smallest load. There the conditions lie furthest apart (`irqsync_sync2r_x1` typ before Cells v2, at
    bfc5a4c: D pin 4 vs 42 fF with CLK high / low, async delay 378 vs 422 ps, async pulse 228 vs
    299 ps), so a
    best case written in place of the worst shows. These are the points that decide a worst case.
  - every other entry at its table's last point, slowest slew and largest load: the largest number
    the table states, the one a worst-case path reads.
- **What the report holds**: per cell and corner the sha256 of the Liberty it checked, the run
  (command, commit, date) and per point the Liberty value, the simulated value, the slope a search
  measured, the error, the limit and the verdict; for a worst-over-conditions entry the number of
  conditions and the best and worst of them.
- **What CI checks** (no simulation unless said):
  - a report file for every clocked cell at every corner; its hash equal to the committed
    Liberty's (a Liberty changed since the report fails: run `make xbench` again); its points
    exactly the fixed list of that Liberty; each stored verdict what `compare.judge` says again on
    the stored numbers; every point outside tolerance listed in `reports/not_met.md` (a row whose
    figure starts "independent bench", naming the cell, the corner and the point's label in
    backquotes);
  - re-simulated on a fresh extraction, for every cell: at typ the first output's clock arc at its
    fixed point (delay, transition and energy from one run), at every corner the first leakage
    state. Each must reproduce the report's value within 0.2 % and pass. The arc and the DC run are
    the cheap cost classes; the searches and the pin runs (minutes per cell at slow) are the
    report's alone;
  - the damage "a max taken for a min", built from the report's best and worst conditions, on
    every worst-over-conditions point of every cell and corner whose spread is more than twice its
    limit: the damaged Liberty fails, the committed one passes;
  - the checker itself on damaged copies: a removed, emptied or garbled report, a report of another
    Liberty (a delay halved), a missing point, a stored value just past its limit on either side
    (and just inside, which passes), a miss not on the list, a miss listed for another corner.

## The characteriser's own re-runs

- **Re-simulation at fixed points** (`tests/test_resim.py`, `irqsync/verify/resim.py`): every arc of
  every characterised cell at every corner (the clock arcs, rise and fall, and the async arc), at
  one point between the index points: slew a third along the slew axis, load half along the load
  axis, in index space (73.3 ps, 12.5 fF). The characteriser's own benches, a fresh extraction;
  delay and output transition each within 10 % of the tables' bilinear interpolation (the
  specification's limit: what STA reads between index points).
- **Records** (`tests/test_liberty_record.py`): every committed Liberty rendered again from its
  committed record, byte for byte; and for every cell (every label) the typ record's delay,
  transition and energy tables at one index point (100 ps, 5 fF) measured again, within
  `record.REL`. The slow and fast records, the leakage states and the searched tables are checked in
  the committed Liberty by the independent bench's fixed list at every corner instead: one record
  re-run costs 10-30 s of one core (22 s on average over nine), 63 of them most of CI's budget.

## Reported figures (`tests/test_xbench_figures.py`)

The figures of `reports/performance.md` and the datasheets at typ, re-derived by the independent
bench (`figures.fixed_cells`): `irqsync_dff_x1` (clock-to-Q, setup, max toggle held and cycled,
energy, tau, T0, MTBF, the ratios to the kit flop), every synchroniser of the report (a plain chain
of two or more stages: clock-to-Q, setup, energy), `irqsync_dff_x2` (the same three) and the kit's
`sg13g2_dfrbp_1` (tau and max toggle: what the targets divide by). Each cell's figures are damaged
(x2, x0.5, swapped pairs, the better edge taken for the worse) and each damage that moves its
number past twice its limit must fail. A figure the bench does not reproduce within its limit is a
listed miss: a row of `reports/not_met.md` whose figure starts "independent bench" and names the
cell, the corner and the figure as `key [site]` (e.g. `T0 [datasheet]`); an unlisted miss fails,
and so does a listed figure that passes again (its row is stale). Not re-derived: the pulse and handshake cells'
(`irqsync_togglesync`, `irqsync_redge`, `irqsync_reqack_req`, `irqsync_reqack_ack`), which are no
plain chain for this bench (a row of `reports/not_met.md`).

## The kit flop (`tests/test_xbench_kit.py`)

The fixture `tests/cases/xbench/kit_sg13g2_dfrbp_1__<corner>.json` is judged in full (every row,
three corners) against the kit Liberty's bands; at every corner the first row of each cost class
(an arc, a pin or leakage run, a search) is simulated again and must reproduce the fixture. Three
kit energy groups are left out of the band check (`KIT_HISTORY`): the kit's numbers there follow its
characteriser's input sequence, not a settled state (a row of `reports/not_met.md`).

## The score (`make xcheck SEED=<any text>`)

`irqsync_xbench/xcheck.py`: from the seed, two cell-corner pairs with one point per entry at
a drawn index position other than the fixed one, and one synchroniser's reported figures; the same
judge as the gates. It prints the points checked and the points outside tolerance and writes each
miss as a row for `reports/not_met.md` into `build/xcheck/not_met_rows.md`. Exit 0 whatever it
finds (2 on bad input).
