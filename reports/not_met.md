# Figures and gates not yet met

One row per figure or gate not yet met, with its measured value, its target and who measured it.
`.ci/run` prints this table at its very end, after the test summary (`python -m irqsync.notmet`), and
`make release VERSION=x.y.z` refuses to tag while it holds a row. Nothing else is skipped or xfailed:
a skipped or xfailed test fails the run (`tests/conftest.py`).

The clock-to-Q rows are held to the committed files by `tests/test_notmet.py`: for every cell with a
CLK arc in its slow Liberty, the worst CLK->output delay (rise or fall, every output; bilinear in the
cell_rise/cell_fall tables at 100 ps clock slew) is computed from `cells/<cell>/<cell>__slow_1p08V_125C.lib`
and the kit Liberty `sg13g2_stdcell_slow_1p08V_125C.lib` (`_x1` and single-drive cells at 10 fF
against `sg13g2_dfrbpq_1`, `_x2` cells at 20 fF against `sg13g2_dfrbpq_2`: issue 17, point 2). A cell
that misses the target must have a row with that value (within 0.05 ps), a cell that meets it must
have none; `python -m irqsync.notmet --clkq` prints the rows the committed Liberty calls for.
Other rows are kept by hand: whoever meets a figure removes its row in the same commit.

| figure or gate | cell(s) | corner / condition | measured | target | how to reproduce / source | issue |
|---|---|---|---|---|---|---|
| clock-to-Q | irqsync_dff_x1 | slow_1p08V_125C, CLK slew 100 ps, 10 fF | 338.1 ps (1.03x) | <= 328.2 ps (sg13g2_dfrbpq_1, kit Liberty) | `python -m irqsync.notmet --clkq` (committed Liberty, bilinear) | 17 |
| clock-to-Q | irqsync_dff_x2 | slow_1p08V_125C, CLK slew 100 ps, 20 fF | 372.6 ps (1.06x) | <= 350.8 ps (sg13g2_dfrbpq_2, kit Liberty) | `python -m irqsync.notmet --clkq` (committed Liberty, bilinear) | 17 |
| clock-to-Q | irqsync_redge | slow_1p08V_125C, CLK slew 100 ps, 10 fF | 661.0 ps (2.01x) | <= 328.2 ps (sg13g2_dfrbpq_1, kit Liberty) | `python -m irqsync.notmet --clkq` (committed Liberty, bilinear) | 17 |
| clock-to-Q | irqsync_reqack_ack | slow_1p08V_125C, CLK slew 100 ps, 10 fF | 661.6 ps (2.02x) | <= 328.2 ps (sg13g2_dfrbpq_1, kit Liberty) | `python -m irqsync.notmet --clkq` (committed Liberty, bilinear) | 17 |
| clock-to-Q | irqsync_reqack_req | slow_1p08V_125C, CLK slew 100 ps, 10 fF | 496.1 ps (1.51x) | <= 328.2 ps (sg13g2_dfrbpq_1, kit Liberty) | `python -m irqsync.notmet --clkq` (committed Liberty, bilinear) | 17 |
| clock-to-Q | irqsync_rstsync2_h | slow_1p08V_125C, CLK slew 100 ps, 10 fF | 392.2 ps (1.20x) | <= 328.2 ps (sg13g2_dfrbpq_1, kit Liberty) | `python -m irqsync.notmet --clkq` (committed Liberty, bilinear) | 17 |
| clock-to-Q | irqsync_rstsync2_l | slow_1p08V_125C, CLK slew 100 ps, 10 fF | 435.1 ps (1.33x) | <= 328.2 ps (sg13g2_dfrbpq_1, kit Liberty) | `python -m irqsync.notmet --clkq` (committed Liberty, bilinear) | 17 |
| clock-to-Q | irqsync_rstsync3_h | slow_1p08V_125C, CLK slew 100 ps, 10 fF | 419.9 ps (1.28x) | <= 328.2 ps (sg13g2_dfrbpq_1, kit Liberty) | `python -m irqsync.notmet --clkq` (committed Liberty, bilinear) | 17 |
| clock-to-Q | irqsync_rstsync3_l | slow_1p08V_125C, CLK slew 100 ps, 10 fF | 490.4 ps (1.49x) | <= 328.2 ps (sg13g2_dfrbpq_1, kit Liberty) | `python -m irqsync.notmet --clkq` (committed Liberty, bilinear) | 17 |
| clock-to-Q | irqsync_sync2r_x1 | slow_1p08V_125C, CLK slew 100 ps, 10 fF | 434.1 ps (1.32x) | <= 328.2 ps (sg13g2_dfrbpq_1, kit Liberty) | `python -m irqsync.notmet --clkq` (committed Liberty, bilinear) | 17 |
| clock-to-Q | irqsync_sync2r_x2 | slow_1p08V_125C, CLK slew 100 ps, 20 fF | 469.3 ps (1.34x) | <= 350.8 ps (sg13g2_dfrbpq_2, kit Liberty) | `python -m irqsync.notmet --clkq` (committed Liberty, bilinear) | 17 |
| clock-to-Q | irqsync_sync2s_x1 | slow_1p08V_125C, CLK slew 100 ps, 10 fF | 434.6 ps (1.32x) | <= 328.2 ps (sg13g2_dfrbpq_1, kit Liberty) | `python -m irqsync.notmet --clkq` (committed Liberty, bilinear) | 17 |
| clock-to-Q | irqsync_sync2s_x2 | slow_1p08V_125C, CLK slew 100 ps, 20 fF | 469.9 ps (1.34x) | <= 350.8 ps (sg13g2_dfrbpq_2, kit Liberty) | `python -m irqsync.notmet --clkq` (committed Liberty, bilinear) | 17 |
| clock-to-Q | irqsync_sync3r_x1 | slow_1p08V_125C, CLK slew 100 ps, 10 fF | 489.4 ps (1.49x) | <= 328.2 ps (sg13g2_dfrbpq_1, kit Liberty) | `python -m irqsync.notmet --clkq` (committed Liberty, bilinear) | 17 |
| clock-to-Q | irqsync_sync3r_x1_dh | slow_1p08V_125C, CLK slew 100 ps, 10 fF | 497.3 ps (1.52x) | <= 328.2 ps (sg13g2_dfrbpq_1, kit Liberty) | `python -m irqsync.notmet --clkq` (committed Liberty, bilinear) | 17 |
| clock-to-Q | irqsync_sync3r_x2 | slow_1p08V_125C, CLK slew 100 ps, 20 fF | 524.3 ps (1.49x) | <= 350.8 ps (sg13g2_dfrbpq_2, kit Liberty) | `python -m irqsync.notmet --clkq` (committed Liberty, bilinear) | 17 |
| clock-to-Q | irqsync_sync3s_x1 | slow_1p08V_125C, CLK slew 100 ps, 10 fF | 490.3 ps (1.49x) | <= 328.2 ps (sg13g2_dfrbpq_1, kit Liberty) | `python -m irqsync.notmet --clkq` (committed Liberty, bilinear) | 17 |
| clock-to-Q | irqsync_sync3s_x2 | slow_1p08V_125C, CLK slew 100 ps, 20 fF | 525.2 ps (1.50x) | <= 350.8 ps (sg13g2_dfrbpq_2, kit Liberty) | `python -m irqsync.notmet --clkq` (committed Liberty, bilinear) | 17 |
| clock-to-Q | irqsync_togglesync | slow_1p08V_125C, CLK slew 100 ps, 10 fF | 785.4 ps (2.39x) | <= 328.2 ps (sg13g2_dfrbpq_1, kit Liberty) | `python -m irqsync.notmet --clkq` (committed Liberty, bilinear) | 17 |
| stage-1 tau | every synchroniser, reset synchroniser, pulse and handshake cell (17, `irqsync_sync3r_x1_dh` included) | typ, slow; extracted | not measured: no report gives a synchroniser's own tau (`reports/performance.md`: "tau and max toggle run on the flop only", `irqsync_dff_x1`) | <= 0.5x `sg13g2_dfrbp_1`'s tau in the same run, with MTBF at 100/250/500/1000 MHz | `reports/performance.md` (read for this list) | 14, 17 |
| models run in Verilator | reset/set synchronisers, reset synchronisers, default bank wrapper | Verilator 5.046 `--binary --timing`, random data, reset release | 16 of 48 model x simulator runs fail (stay at the reset value); flops clocked from `$recrem`'s delayed signals | 0 wrong cycles in Icarus (plain, `-gspecify`) and Verilator | issue 14 (filed by a session, tried as a new user) | 14 |
| merged Verilog keeps the time unit | `lib/irqsync.v` | any bench reading it before other files | 26 `` `timescale `` lines (first at line 6) | no `` `timescale `` that changes a following file's unit | `grep -c timescale lib/irqsync.v` (run for this list); issue 14 | 14 |
| hold sense | every clocked cell | typ, slow | rise and fall swapped: `irqsync_dff_x1` typ D rising needs +27.4 ps, Liberty rise_constraint -25.0 ps; D falling -24.7 ps, fall_constraint +28.1 ps | within 3 % or 3 ps of the independent bench | issue 14 (independent ngspice bench, filed by a session) | 14 |
| D pin capacitance | every clocked cell | typ, slow | read 2.0-2.85x the Liberty's: `irqsync_dff_x1` typ 12.6 vs 6.1 fF, `irqsync_sync2r_x1` 12.8 vs 4.5 fF | measured like the other pins, worst state, at the table slews | issue 14 (independent bench) | 14 |
| leakage settled | every cell with reset or set | typ, slow | 5-8x high: `irqsync_sync2r_x1` typ 5088 pW in the Liberty, 643 pW settled at 100 us; slow 7231 vs 3615 pW | a longer wait changes it by < 2 % | issue 14 (independent bench) | 14 |
| internal_power at slow clock slews | every clocked cell | 0.4 ns clock slew | 1.8-2.8x high: `irqsync_sync2r_x1` slow 0.0572 pJ in the table, 0.0204 pJ measured | the 0.4 ns row within 20 % of the 0.1 ns row unless measured otherwise | issue 14 (independent bench) | 14 |
| CLK internal_power counted once | every clocked cell | every corner | the CLK pin's scalar power (no `when`) adds 0.0076 pJ to every edge: +45 % on an edge that switches Q | CLK power with the `when` that keeps it off the Q arc's edges | issue 14 (independent bench) | 14 |
| async arc is the worse case | every cell with reset or set | typ, slow | RESET_B/SET_B->Q tables equal the CLK-high case; CLK low is 8-19 % slower (`irqsync_sync2s_x1` SET_B->Q 0.379 vs 0.453 ns) | the worse of CLK high and CLK low | issue 14 (independent bench) | 14 |
| bank Liberty area and power | `irqsync_bank_64x2l` | every corner | `area : 9986.452` (the leaves' sum) against LEF 49.44 x 241.92 = 11960.5 um2; no leakage/internal power | area = LEF SIZE; power groups from the leaf Liberty | issue 14; the same area read in `build/macro/irqsync_bank_64x2l__typ_1p20V_25C.lib` (`make`, this machine) | 14, 20 |
| min_pulse_width, minimum_period | every clocked cell | every corner | 0 of 78 committed Liberty files have either | CLK high/low and the async pin's pulse, measured | `grep -l min_pulse_width cells/*/*.lib` (run for this list); issue 15 | 15 |
| max_transition, max_capacitance from a measured limit | every characterised cell | every corner | the table edges (`default_max_transition : 0.4`, output `max_capacitance : 0.02`), no measured limit | limits from a stated degradation criterion | committed Liberty (read for this list); issue 15 | 15 |
| leakage per state | every characterised cell | every corner | 2 states (both CLK high) per flop/synchroniser, 0 for the reset synchronisers | one per input state and stored value, like the kit | `grep -c 'leakage_power ()' cells/*/*__slow_1p08V_125C.lib` (run for this list); issues 14, 15 | 15 |
| internal_power on D and the async pin; constraint tables | every clocked cell | every corner | no input pin but CLK has internal_power (read with `parse_liberty` over `cells/*/*.lib`, for this list); the synchronisers', pulse, handshake and reset synchronisers' setup/hold/recovery/removal are one value (`constraint_1x1`), the flops' 2x2 (the kit's 4x4) | internal_power on every input; tables over D slew x CLK slew | committed Liberty (read for this list); issue 15 | 15 |
| independent bench in CI | every characterised cell and entry type | every corner | none: `irqsync/verify/resim.py` re-simulates clock-to-Q and transition only, with `irqsync.char.measure` | a second bench sharing no code, every entry type, damage cases that fail | issue 15 | 15 |
| no Metal2 in a row cell | every logic cell | layout | 19 cells carry Metal2 and Via1 (18 of 25 single-height cells, and `irqsync_sync3r_x1_dh`) | 0 single-height cells with a shape on Metal2 or above | `grep -l 'LAYER Metal2' cells/*/*.lef` (19 files, run for this list); issue 16 | 16 |
| block on the platform's own PDN | `irqsync_sync2r_x1` (and every cell with in-cell Metal2) | ORFS, platform `pdn.tcl` (TopMetal1/TopMetal2 stripes) | kit LVS fails: `cn` shorted to VSS in the 5 of 8 instances under a TopMetal1 stripe (32-bit, 8-deep Gray FIFO) | LVS match with every cell type under a stripe | issue 16 (filed by a session, tried as a new user) | 16 |
| pins on the platform's tracks | every logic cell | ORFS `MAKE_TRACKS` as installed | the library needs its own `irqsync/block/make_tracks.tcl` (the platform's Metal2 pitch gave an M1.b at a `irqsync_sync3r_x1` pin) | every pin reachable on the platform's grid | README (the block); issue 16 | 16 |
| LEF antenna and abutment entries | every cell | LEF | 0 `ANTENNA*` entries, 0 `SHAPE ABUTMENT` in the committed LEF | ANTENNAGATEAREA / ANTENNADIFFAREA per signal pin, SHAPE ABUTMENT on rails | `grep -c ANTENNA cells/*/*.lef` (run for this list); issue 16 | 16 |
| pSD between kit fillers | `irqsync_fill_1` between two `sg13g2_fill_1` | MX/R0, MX/MY, MY/R180 | pSD islands 0.62 x 0.36 um (0.22 um2) at both seams | pSD.k 0.25 um2 | issue 16 (independent abutment array) | 16 |
| every gate at its limit | grid, pins, Liberty re-simulation, XOR, LEF equality, block | test cases | one failing case on one side: height +1 grid only; pins shifted a quarter pitch, not 1 grid unit in x and y; re-simulation damaged by -50 % only; a mirrored `sg13g2_nand2_1` under our name passes the XOR; the committed-LEF check never fed a damaged LEF | a failing case just past each limit, on each side, and a passing one just inside | issue 18 (read as a reviewer, filed by a session) | 18 |
| block slack is a gate | the block | 0.30 ns clock | worst setup slack -0.856 ns (typ), -1.409 ns (slow), and the flow named no slack problem; `irqsync_sync3r_x1_dh` vanished from `6_final.def` | a negative setup or hold slack fails the block | issue 18 | 18 |
| block constraints from one spec, per-corner RC | the block | typ, slow | SDC values are literals typed again in `irqsync/macro/compare.py`; STA reads one SPEF for typ and slow | one spec file; typ/slow/fast with nom/max/min RC | issue 18 | 18 |
| hygiene and a fresh machine | the repository | `make test`, `make lib`, `pip install .`, `.ci/run` | `make test` rewrote `reports/block.md`; `PDK=nokit` silently ignored; a wrong `PDK_ROOT` gives a 28-line traceback from `make lib`; GDS not byte-identical between builds; `pip install .` installs only `irqsync/__init__.py`; `.ci/run` installs and checks no tool; `.gitignore` lacks `*.spef`, `*.def`, `*.log`; limits in seconds (e.g. `tests/test_macro.py::test_build_time` < 60 s) | each fixed, with a test | issue 19 (filed by a session); `.gitignore` and the test read for this list | 19 |
| imports run downward | `irqsync/` | code | `char/` imports `verify/drc.py` (ROOT) and `verify/pex.py`; `layout/rowplan.py`, `cells/doubleheight.py` import `verify/access.py`; `parse_liberty` lives in `views/datasheet.py` | kit -> layout -> cells -> char/views -> macro/block, verify reads all | issue 19; `grep -rn 'from irqsync.verify' irqsync/char` (run for this list) | 19 |
| README read in five minutes | `README.md` | – | 22,700 bytes at e4ae236; links to `../shared/recipes.md`, outside a clone | what the library is, set-up with run times, targets, the ORFS recipe, the cell table; internals in `docs/` | `wc -c README.md` (run for this list); issue 19 | 19 |
| IR drop of the 64-channel bank in a block | `irqsync_bank_64x2l` | typ, ring-only PDN, 340 um core | worst IR drop 182 mV (15 % of 1.2 V); the bank counted as 0 W | < 5 % of VDD, bank power in the analysis | issue 20 (filed by a session, tried as a new user) | 20 |
| the 64-channel bank in a block in CI | `irqsync_bank_64x2l` | typ, slow | not run: the CI block holds a 2x2 bank; bank power against ngspice not measured | placed, routed, timed, signed off; power within 15 % of ngspice | issue 20; `tests/test_block.py` | 20 |
| six Liberty corners | every characterised cell | typ/fast/slow at 1.5 V | 3 of the kit's 6 corners (no `typ_1p50V_25C`, `fast_1p65V_m40C`, `slow_1p35V_125C`) | all 6, OpenSTA reads each | `ls cells/*/*.lib` (run for this list); issue 21 | 21 |
| library growth | reset synchronisers; drop-ins; symbols | – | rstsync in one drive (no `_x2`, `_x4`); no drop-in RTL for pulp `sync`, `prim_flop_2sync`, `la_dsync`/`la_drsync`/`la_rsync`; no xschem symbols, no power-pin Verilog, no layout images in the datasheets | as issue 21 lists | issue 21 | 21 |
