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

Other targets: `make cells`, `make drc`, `make lvs`, `make xor`, `make grid`, `make reports`, `make pex`, `make char` (full characterisation, all cores; hours), `make lib` (merged views), `make datasheets`, `make macro CHANNELS=64 DEPTH=2 RESET=low`, `make block` (ORFS), `make xbench JOBS=n` (the independent bench's fixed list into `reports/xbench/`; hours), `make xcheck SEED=<text>` (the score: extra drawn points, gates nothing), `make clean`. `docs/gates.md` says what each gate of `make test` checks.

## Where things are

| folder | what |
|---|---|
| `irqsync/kit/` | kit rules read from the kit's own files (`rules.py`), kit cell geometry measured from its GDS/LEF (`facts.py`), the edge rule from the space rules and a scan of the kit's cells (`edges.py`), Metal2 pitch derived from the rules (`m2pitch.py`) |
| `irqsync/layout/` | the 3.78 um row canvas on `klayout.db`: rails, wells, pSD, ties, diffusion columns, gates, contacts, Metal1 |
| `irqsync/cells/` | cell generators, one module per family (`physical.py`: tap, tie, fill; `flop.py`: flops and synchronisers) |
| `irqsync/verify/` | grid checker, kit DRC sheet with the abutment array as a placer makes it (`abut.py`), kit LVS, XOR against every kit cell, damage helpers for fault tests; `xbench/`: the independent bench (every Liberty entry type and the reported figures re-simulated by code that shares nothing with `irqsync/char`) |
| `irqsync/char/` | ngspice benches on Magic RC extractions: clock-to-Q, setup, max toggle, tau, energy, leakage; the functional check against a cycle model (`function.py`) |
| `irqsync/views/` | LEF, Liberty, datasheet, merge into `lib/`, `reports/cells.md` |
| `irqsync/macro/`, `irqsync/block/` | the tiler (bank macro) and the ORFS block flow |
| `cells/<name>/` | each cell's hand-written CDL schematic (and, later, its LEF, Liberty, Verilog, datasheet) |
| `reports/` | short committed reports: `kit_facts.md`, `m2_pitch.md`, `edges.md` (the edge rule's numbers) |
| `docs/` | `specification.md` (the limits the cells are held to, with reason and source), `gates.md` (what each gate of `make test` checks) |
| `tests/` | pytest; `tests/cases/` holds inputs we write, `tests/fixtures/` files copied from elsewhere at test time |

## Packages and what each does

| package | role |
|---|---|
| `klayout` (PyPI, `klayout.db`) | draws every cell (the 3.78 um canvas), reads the kit GDS for kit facts and the XOR |
| `PDKMaster` + `c4m-pdk-ihpsg13g2` | a second, independent source of the SG13G2 rule values: a test checks every value we could take from it equals the kit JSON's |
| `c4m-flexcell` | installed and evaluated, not used for layout: its SG13G2 canvas is 5.31 um tall and cannot reach 3.78 um (measured: at 3.78 um every canvas setting tried gave kit DRC errors or no room for a row), so `irqsync/layout/canvas.py` on `klayout.db` stands in for it |
| `numpy`, `scipy`, `matplotlib` | characterisation fits (tau) and plots |
| `liberty-parser` (`liberty.parser`) | the independent bench's Liberty reader (`irqsync/verify/xbench/liberty.py`); our own writer and the older checks use none of it |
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
| synchroniser | `irqsync_sync2r/3r/2s/3s_x1/_x2` | one shared clock generator (cn = NOR(CLK, rst)) and 2 or 3 flop stages; asynchronous reset/set by one NMOS per stage on a master node while the generator holds every master closed, so no device sits in the pair's loop. `irqsync_sync2r_x1` is Cells v2 (Metal1-only): the flop's stages, each with its own cp = inv(cn) inverter, cn along the top edge and rst along the bottom (`sync.sync_m1r_plan`) |
| reset synchroniser | `irqsync_rstsync2/3_l`, `_h` | asynchronous assert, release on the 2nd/3rd CLK edge |
| pulse | `irqsync_togglesync`, `irqsync_redge` | 3-stage chain; output gate left of stage 3: togglesync P = XOR(q2, q3) as a TG mux with local inverters, redge P = NOR2(!q2, q3) |
| handshake | `irqsync_reqack_req`, `irqsync_reqack_ack` | four-phase req/ack pair, one cell per clock: req = REQ flop (REQ <= SEND) + 2-stage ACK synchroniser (ACK_S); ack = redge's circuit with q3 out as ACK (REQ -> 2 stages -> ACK flop) and VALID = q2 AND NOT ACK |
| double height | `irqsync_sync3r_x1_dh` | the circuit of `irqsync_sync3r_x1` on two rows (7.56 um): VSS on both outer rails, VDD in the middle, for two rows of a flipped-row block; row 0 stage 1 + clock generator, row 1 (turned by 180 deg) stages 2 and 3, q1/cn/cp/rst joined by Metal2 verticals (`doubleheight.py`) |
| physical | `irqsync_tap`, `irqsync_tiehi`, `irqsync_tielo`, `irqsync_fill_1/2/4/8` | ties under the rails in every cell, so taps are for row ends |

Layout is drawn by `irqsync/layout/rowplan.py`: a cell is a plan of diffusion columns and gate columns
(inverters, transmission gates, series stacks, single NMOS) with named Metal1 levels and two in-cell
Metal2 tracks; plans are concatenated from fragments (clock generator, stage) with per-stage net names.
For Metal1-only plans (Cells v2, no shape above Metal1, as the kit's cells) the engine adds GatPoly
lines along both edges (in the flop cn along the top, cp along the bottom under the slave and dt
under the master; a pad `("N", "PT", ...)` runs a stripe into the line of its gate net, `ltaps`
contact a column to its net's line), gate tails (a pad's `"thin"` GatPoly running over other stripes' ends), routes to a
gate's pad at a named level (`I5@t`), and for a plan with gap pins far apart extra space tried before
each of them (pin access). A device with one row only
(NMOS stack, PMOS stack) leaves the other row free, so its stripe reaches the far line:
`irqsync_dff_x1` and `_x2` are drawn so (`flop.dff_m1_plan`). In a synchroniser both lines run the
whole cell (cn on top, rst below), so nothing of a stage may cross its master pair on a line: both
write stacks sit on one side, mb reaches the far one through I5's gate (a second pad below the NMOS,
its tail under the supply column), db through a GatPoly bridge at a named level (`(gate, gate,
"G")`), and each stage's cp inverter has a `"split"` output column (a strap per row, joined through
the keeper's PMOS gate, so mb passes over it in the gap): `irqsync_sync2r_x1`
(`sync.sync_m1r_plan`). The other logic cells still carry Metal2 (the not-met list names them).

**Double height** (`irqsync/cells/doubleheight.py`). `irqsync_sync3r_x1_dh` is two row plans drawn by
the row engine, the upper one turned by 180 degrees, composed on one 7.56 um canvas (both rows' rails,
wells and ties on the full width). The nets that cross rows run on Metal2: cp by a short vertical
across the VDD rail, q1 in a left channel, rst and cn in a right channel, each line extended sideways
to its vertical; a channel is the fewest sites keeping Mn.b from all the rows' Metal2 and from the
Metal2 pad of a Via1 on any via-ready pin crossing. 38 sites x 2 rows = 137.9 um2 (sync3r_x1: 59 sites,
107.0 um2: the rows hold 25 and 35 sites of devices). The grid checker, the DRC sheet (a row pair with
kit cells and taps against both halves) and the access check know double height. **Placement:**
OpenROAD's `detailed_placement` (26Q2) does not align a double-height cell's rails: with 16 instances it
put every one on an odd (MX) row, VSS on VDD, with or without the platform PDN; pre-placed FIRM on even
(R0) rows, the rest legalised around them with `check_placement` clean. The block flow does so through
ORFS's `PRE_DETAIL_PLACE_TCL` (`irqsync/block/dh_place.tcl`: after global placement, each
double-height instance R0 onto the nearest R0 row, FIRM). Without it the block failed PSM-0069 (the
cell's VDD unconnected); with it, the block with the bank and all 26 cells of ours: LVS match, DRC 0
(1 core, 714 s, in an export of the tree).

Sign-off (`make test`, or per step `make grid drc lvs xor`): the grid checker (with the edge rule of
`docs/specification.md`, Cell edges: each layer's least distance from the side edges, from the kit's
space rules and a scan of the kit's cells; `reports/edges.md`), the kit's `run_drc.py --no_density` on
one sheet holding every cell between taps plus the abutment array as a placer makes it
(`irqsync/verify/abut.py`: every cell directly between kit cells, no tap between, in all four
orientations against both of the neighbour's orientations of the row, and beside every cell of ours
of its height in R0 / MY pairs; 11,600 placements, about 9 minutes of the deck on 2 cores), the
kit's KLayout LVS (`--run_mode=deep`) against each hand-written CDL, and the XOR of
Activ/GatPoly/Metal1 against every kit cell. Named faults (`tests/test_faults.py`): the
reset input's contacts removed in `rstsync2_l/_h` and D/CLK swapped on `sync2r_x1` are caught by LVS.

**Verilog models** (`cells/<name>/<name>.v`, merged into `lib/irqsync.v`; the bank and Gray wrappers
the tiler writes). They run the same in Icarus Verilog 13.0 (`iverilog`, with or without `-gspecify`)
and Verilator 5.046 (`verilator --binary --timing`, its warnings left fatal; also clean under
`verilator --lint-only -Wall`). The flops take CLK and the data pin from `$setuphold`'s delayed signals
(copies of the pins where timing checks are not run) and the asynchronous pin raw (the reset
synchronisers, with no data pin, take CLK raw too): Verilator 5.046 does not drive the delayed signals
of `$recrem`, and a flop clocked from them stays in reset for ever. `$setuphold`, `$recrem` and
`$width` keep their notifiers for a simulator that runs them (SDF). **Time unit:** each model and
wrapper starts with `` `timescale 1ns/10ps `` and ends with `` `resetall ``, so a file read after it keeps
its own unit (and `` `default_nettype `` is back to `wire`); Verilator keeps a `` `timescale `` past
`` `resetall ``, so it does not see that line (`` `ifndef VERILATOR ``): the models have no delay of
their own and take the unit of the files around them. A bench without `` `timescale `` therefore
behaves the same read before or after `lib/irqsync.v`. Verilator lint pragmas in the models are
bracketed by `lint_save`/`lint_restore` and cover only what Verilator cannot use: a module without a
`` `timescale `` (TIMESCALEMOD), the merged file's name (DECLFILENAME), path delays (SPECIFYIGN), the
notifier blocks (MULTIDRIVEN) and the notifiers themselves (UNDRIVEN, and UNUSEDSIGNAL under
Verilator, which does not see the notifier blocks: it runs no timing check, and it woke them once at
time 0, overwriting a reset held from the start). **Reset held from time 0:** a bench that declares
its reset asserted (`reg rst_n = 0`, or a supply net) gives the models no edge (none at all under
Icarus `-g2012` and Verilator); each model with an async pin takes it at once (`initial #0`), so Q
shows its reset value before the first clock in all three simulators
(`tests/test_models.py::test_reset_held_from_time_zero_shows_at_once`; before this a set cell read
0 under Verilator and every output x under Icarus `-g2012`). `tests/test_models.py` runs
all 26 models side by side in one bench (one build per simulator) against the cycle model of
`irqsync/char/function.py`, and the 64x2 low, 2x3 high and Gray 4x2 wrappers against
`irqsync/macro/sim.py`, in all three; a model restored to clocking from `$recrem`'s delayed signals
fails it under Verilator. Measured: `pytest -n 2 tests/test_models.py`, 73 tests in 64-70 s wall
(12 Verilator builds of 8-10 s each dominate; machine at load 5-12).

**Liberty: how each entry is measured** (`irqsync/char/measure.py`, ngspice on the Magic RC extraction;
the method is also in each Liberty's header comment; `tests/test_liberty_entries.py` holds each rule):
- *Delay, transition*: clock (or async pin) 50 % to output 50 %, output 20-80 %, over 3 clock slews x
  3 loads.
- *Setup / hold* are named by D's own edge, as Liberty defines them: `rise_constraint` of
  `setup_rising` is D rising before the clock edge (a new 1 captured), of `hold_rising` D rising
  after it (the old 0 still captured). Criterion: clock-to-Q within 10 % of its settled value, 5 fF
  on the output (as in the pulse-width and minimum-period runs).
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
- *Leakage*: supply power 1 ms after the state is set (settled: `irqsync_sync2r_x1` before Cells v2,
  at bfc5a4c, 562.04 / 562.05 / 562.06 pW at 0.1 / 1 / 10 ms; 2.5 ns after the last edge it read 5088 pW), one `leakage_power` per
  combination of input levels and output value that a stimulus reaches (12 for a synchroniser with
  reset: CLK x D x Q released, CLK x D asserted; 8 for the flop; 6 for a reset synchroniser), each the
  mean over the hidden stage values that share it; `cell_leakage_power` is the mean of the states.
- *Internal power*: the supply energy of the event from the start of its input ramp, less the load's
  C VDD^2 on a rising output, at each table slew and load, the window holding about five of the
  output's 20-80 % transitions after it crosses 80 % (`measure.LOAD_SETTLE`: at 0.1 pF, slow, a
  shorter one read `irqsync_dff_x1`'s Q rise 8 % low); the clock period of these runs leaves
  1.2 ns after each ramp (`measure.EDGE_ACTIVITY`) so that no earlier edge's activity falls into the
  window (it did, and made the 0.4 ns rows 1.8-2.8x high). The output arcs hold the whole energy of a
  clock edge that switches them. The CLK pin's `rise_power` (a table over the clock slew) holds only
  edges that switch no output: its `when` is "the async pin asserted, or every output function the
  same after the edge" (in the stage variables IQ1..IQn, which OpenSTA evaluates); on the other edges
  it is 0. Its `fall_power` holds the falling edges. Each group's value is the mean, over the
  reachable states (stored values, D, the async pin) in which its `when` holds, of the energy of
  that CLK edge with the inputs held (`measure.clk_power`). A falling edge in the other group is
  one where a master takes a new value (D changed while CLK was high): `irqsync_dff_x1` typ 0.1 ns
  23.2 fJ there against 11.8 fJ in the quiet group (issue 15: the independent bench found that
  both groups had carried the quiet edge's energy).
- *Async arcs* (clear / preset): each delay, transition and energy the worse of CLK high and CLK low
  (CLK low was 8-10 % slower on `irqsync_sync2r_x1` before Cells v2, at bfc5a4c).
- *Data and async pins' own internal power* (issue 15): the supply (VDD) energy of the pin's edge,
  from the start of its ramp to 1.2 ns after its end, CLK static (the same runs as the pin charge).
  A data pin has one group per `when` of the CLK and async pin levels (mean over the stored
  values): with CLK low its edge writes the unclocked master pair, so there it is large
  (`irqsync_sync2s_x1`, not yet redrawn, typ, 0.1 ns: D fall 30.0 fJ with CLK low, 5.0 fJ with CLK
  high; a rising D returns charge to VDD through the gate capacitances: -1.5 fJ with CLK high; its
  committed record). The async pin's
  edges are measured where every stage already holds the reset value (`when` "every IQ at reset",
  per CLK level), where neither edge switches an output; elsewhere its assertion is the output's
  async arc, whose energy the output's `internal_power` holds, and a release cannot happen: 0.
- *Setup / hold / recovery / removal* of every clocked cell are tables over the data (or async)
  pin's slew x the clock slew (0.05 / 0.3 ns), synchronisers and reset synchronisers included (they
  were one value at 50 ps before issue 15). The setup / hold benches clock at 3 ns at slow
  (`measure.CONSTRAINT_PERIOD`): in the 1.5 ns bench period the slow clock generator left the
  master still being written at the next edge, and the 3-stage cells' hold at 0.3 ns slews read
  73 ps where a settled master gives -40 ps (found by the independent bench).
- *min_pulse_width* (a `timing_type : min_pulse_width` group on the pin itself, over its own slew,
  as the kit's): the narrowest full-swing pulse after which the cell still works. CLK high
  (`rise_constraint`) and low (`fall_constraint`): every such phase of the clock is that wide, the
  high phase of the edge whose output is measured too (the other phases a bench period), and a new
  value still reaches the output at its edge (its move after that edge: an output already at the
  value is a flush that failed) within 10 % of its settled clock-to-Q; the worse of the capture
  values. (Until the independent bench found it, that last edge stayed high: the flop's only
  narrow high phase was a flush edge's, and its high width read the 83 ps floor, not 92 ps.) The async pin's active pulse
  (`fall_constraint` for an active-low pin): the cell holds the non-reset value in every stage, the
  pulse, then N - 1 clock edges with the data at the non-reset value: the output must follow the
  cycle model (`irqsync.char.function`) from every stage reset, so a stage the pulse missed shows;
  the worse of CLK high and low. A full-swing pulse is at least one ramp (slew / 0.6) wide: a cell
  that works at that width gets it, as the kit's Liberty does (its widths at 0.52 ns and up are its
  ramps).
- *minimum_period* (`minimum_period () { constraint }` in pin CLK; OpenSTA 3.1.0 reads it without a
  warning): the shortest 50 %-duty clock (50 ps slews) at which, the data toggling every cycle (a
  reset synchroniser: released before the first edge), the output holds the cycle model's value
  1.1 x its settled clock-to-Q after every edge. It follows the low pulse width: with D toggling the
  master must be written in every low phase.
- *max_transition* (every input pin), a degradation limit: the slew at which the pin's figure
  reaches 2x its value at the fastest table slew (0.02 ns), linear between table slews, else the top
  slew (0.4 ns, `default_max_transition`: nothing is characterised beyond it). The figure: CLK its
  clock-to-Q (worse edge, 5 fF), the async pin its assertion delay (5 fF), a data pin its
  capacitance: a slow D ramp fights the master pair longer and loads its driver more (D of the
  synchronisers: about 0.24 ns at typ).
- *max_capacitance* (every output): the load at which the output's 20-80 % transition (the worst
  input slew, every arc of the output) reaches `default_max_transition` (0.4 ns), linear between
  table loads, so a net at the limit still drives an input inside the characterised slews; the
  load axis runs to 0.1 pF so that the limit lies inside the table (x1 outputs about 65 fF at typ).
- A run that is no point of a search (leakage, pin charge) is retried with other solver options where
  ngspice stops with "timestep too small"; searches keep one option set throughout.

## The independent bench (`irqsync/verify/xbench/`, issue 15)

A second bench that shares no code with `irqsync/char` (a test greps its imports): its own Liberty
reader on the PyPI package liberty-parser (`liberty.py`), deck writer and ngspice runner
(`spice.py`), stimulus (`stimulus.py`), measurements (`simulate.py`, `figures.py`) and judge
(`compare.py`). What a cell is comes from its Liberty alone (pins, `clock : true`, the ff groups'
next_state / clear / preset, output functions, units, thresholds, corner) and the netlist's
`.subckt` line, so a wrong number cannot be confirmed by the code that wrote it. It simulates the
same kind of netlist (a fresh Magic RC extraction) with the kit's models, each entry by the
definition above, written from scratch.

```sh
python -m irqsync.verify.xbench --files                          # file-level checks, every clocked cell
make xbench JOBS=8                                              # the fixed list, every cell and corner, into reports/xbench/
python -m irqsync.verify.xbench --cells irqsync_sync2r_x1 --corners typ --jobs 4   # the fixed list of one cell
python -m irqsync.verify.xbench --cells irqsync_sync2r_x1 --corners typ --all      # every index point
make xcheck SEED=any-text                                       # the score: drawn extra points, gates nothing
python -m irqsync.verify.xbench --kit --corners typ slow fast    # the kit validation fixture (below)
python -m irqsync.verify.xbench.figures                          # the reported figures (below)
```

- **Every entry type** of a characterised cell's Liberty: cell_rise/fall and rise/fall_transition
  of the clock arcs and the async (clear / preset) arcs, setup/hold/recovery/removal rise and fall,
  min_pulse_width (CLK high and low, the async pin's pulse), minimum_period, capacitance and
  rise_/fall_capacitance, internal_power (outputs from CLK and from the async pin, the CLK pin's
  `when` groups, the data and async pins' groups), leakage_power per state and
  cell_leakage_power, max_capacitance, max_transition. `compare.TOLERANCE` states each limit
  (|Liberty - simulated| <= abs + rel x |simulated|) and why; every one catches a factor 2, a
  swapped edge and a swapped setup/hold on our tables' magnitudes (`tests/test_xbench_liberty.py`
  has, per tolerance, a case just inside that passes and just past it that fails on each side).
- **Damaged copies** of a Liberty (`compare.DAMAGES`, applied to the text and read back through the
  reader, the path a real file takes): a value x2 and x0.5, rise and fall swapped, setup and hold
  (recovery and removal) swapped, and a max taken for a min (the entry that is a worst case over
  conditions replaced by the best condition's value, from the bench's own per-condition
  measurement, `simulate.simulate_conditions`): each must fail, the undamaged file passes.
- **File-level checks, every clocked cell every CI run** (`compare.check_file`): every entry type
  present, constraint tables over two slews on each axis, senses (clear / preset arcs against the
  ff functions, rising_edge non_unate), monotonic tables where physics says so, limits inside the
  tables, cell_leakage_power the mean of the states.
- **In CI** (`tests/test_xbench.py`; `docs/gates.md` lists every gate's points and why): the fixed
  list, every entry of every clocked cell at every corner at one index point fixed by its kind, is
  hours of ngspice, so `make xbench` writes it into the committed report `reports/xbench/` (per
  cell and corner: the Liberty's sha256, the run, every point's Liberty and simulated values,
  error, limit, verdict). CI fails a report made for another Liberty, missing a point, holding a
  verdict the judge does not give or a miss not on `reports/not_met.md`; re-simulates an arc (typ)
  and a leakage state (every corner) of every cell; and builds the "max for min" damage from the
  report's conditions. `make xcheck SEED=<text>` draws extra points as a score (no gate).
- **Conditioning of a constraint:** where a setup/hold value is set by a gradual push-out (slow data
  ramp: clock-to-Q moves ~0.1-0.2 ps per ps there), 0.5 ps of clock-to-Q between the benches is
  several ps of time; the bench measures the slope at its threshold and `compare` widens the time
  tolerance by 0.5 ps / slope, capped at 0.4 x the value (so x2, x0.5 and an opposite-sign swap
  still fail; `compare.widening` lists what a flat point cannot see).
- **Validated first on the kit's `sg13g2_dfrbp_1`** against the kit's own Liberty
  (`tests/cases/xbench/kit_sg13g2_dfrbp_1__<corner>.json`, `tests/test_xbench_kit.py`; every entry type the
  kit gives the cell, three corners, on the kit's spice netlist in the kit's energy convention: the
  mean of the VDD and VSS energies, no load energy taken off, which its output tables' C VDD^2 / 2
  per load shows). The test checks that the fixture's kit numbers are the kit Liberty's, that each
  entry type lies in a stated band (another netlist and characteriser: looser than ours against
  ours) and that no type sits near 2, 0.5 or a flipped sign, and re-simulates one row of each
  cost class at every corner against the fixture.
- **Reported figures** (`figures.py`, `tests/test_xbench_figures.py`): tau (per D edge), T0,
  clock-to-Q, max toggle (held and cycled rules), energy per clock, setup and MTBF of
  `reports/performance.md` and the datasheets, re-derived for `irqsync_dff_x1`, every synchroniser,
  `irqsync_dff_x2` and the kit flop, against what the committed Markdown says (read by label,
  not by today's numbers), each with its damage cases.

## The tiler: a synchroniser bank as a macro (`irqsync/macro/`)

```sh
make macro                                   # default: 64 channels, depth 2, RESET=low
make macro CHANNELS=16 DEPTH=3 RESET=high DRIVE=2 RESETSYNC=3
python -m irqsync.macro --channels 64 --depth 2 --reset low --out build/macro   # same, as a command
```
```python
from irqsync.macro import build
files = build(channels=64, depth=2, reset="low", out="build/macro")   # {'gds':…, 'lef':…, 'v':…, 'cdl':…}
```
Bad input (`CHANNELS=0` or `65`, `DEPTH=4`, `RESET=maybe`, a non-number) prints one line saying
what is allowed and exits 2 before anything is read or written; views are written to a scratch
folder and moved in only when all exist. Missing leaf GDS are built first (`--build-leaves`, which
`make macro` passes). Output, for bank `irqsync_bank_<N>x<D><l|h>` (`_x2`, `_rs3` when DRIVE=2,
RESETSYNC=3): `build/macro/<bank>.gds` (leaf cells as subcells), `.lef`, the Verilog wrapper `.v`
(instances of the leaf cells) and `.cdl` (the wrapper's netlist with the leaf subckts, for LVS);
`make macro` also copies the LEF to `macro/` (committed for the default 64x2 low).

**Reset mapping.** Every channel cell has an active-low asynchronous pin, and the library has no
inverter, so the bank's reset input is always `RST_B` (active low) through `irqsync_rstsync<k>_l`
(asynchronous assert, release on the k-th clock edge). `RESET` chooses what the outputs are while
reset: `low` uses the R cells (`irqsync_sync<D>r_x<drive>`, Q cleared to 0), `high` the S cells
(`irqsync_sync<D>s_x<drive>`, Q preset to 1). The `_h` reset synchronisers (active-high `RST_SYNC`)
cannot drive an active-low pin without an inverter, so the tiler does not use them.

**One reset synchroniser per channel** (the default the issue asks for): each channel's reset is
released by its own synchroniser, so a channel never shares a release edge decided elsewhere, and
the row stays one short local net. A group-shared synchroniser would save its area per channel
(about a third of the row), at the cost of a reset net fanning out over rows.

**Floorplan.** One channel per 3.78 um row, rows mirrored in pairs so they share rails; every row is
`tap | power column | trunk column | rstsync | sync | power column | tap` (sync before rstsync if
that order is the one that routes), so the macro is a rectangle, a multiple of the 0.48 um site
wide and of the row high. Every leaf cell carries its own ties; the taps close each row end. Where
two neighbours' Metal1/Metal2 would come under the spacing rule across their shared edge (a pin's
via landing may reach past a cell's boundary), fill sites go between them (`bank.gap_sites`).

**Routing** (`bank.py`, `access.py`; all values from `irqsync.kit.rules`). CLK and RST_B run on
Metal2 trunks on Metal2 tracks in the trunk column; in every row each net (CLK, RST_B, D[i], the
row's synchronised reset, Q[i]) takes one horizontal Metal3 track, found by a small backtracking
assignment that keeps every net's shapes a spacing apart. A leaf pin reaches its track through
Via1 on its Metal1 net (with a Metal1 pad where the net is narrower than the via's enclosure; the
pad must overlap the net, not merely sit near it), a Metal2 jog kept a spacing clear of the cell's own Metal2, and Via2. Pins
sit on track intersections at the edges: `D[i]` on Metal3 at the left edge, `Q[i]` on Metal3 at the
right edge, CLK and RST_B on Metal2 at the top edge. Power: the cells' Metal1 rails are joined by
Metal2 straps (a VSS and a VDD strap in each power column, Via1 pairs on every rail of their net),
and over each Metal2 pair a Metal4 VSS and VDD strap, joined to its Metal2 strap in every row by a
Via2/Metal3/Via3 stack on a Metal3 track no route uses there (`bank.add_stacks`). The Metal4 straps
are 1.9 um wide (`bank.strap4_width`: a TopVia2 with its TopMetal1 enclosure, so pdngen's via stack
from TopMetal2 fits). Both are the LEF's VDD/VSS pins; a block's grid connects to Metal4. Nothing on
Metal2 and up reaches past the outline (the edge rails' strap vias sit inside it), and the LEF
obstructs Metal1..Metal3 except around the pins (Metal1 half a rail past the bottom and top edges,
where the leaves' rails reach); Metal4 besides the straps, and up, stay free for the block.

**Into an OpenROAD block**: the recipe `make block` runs (`irqsync/block/`, a 2x2 low bank
`u_irqsync_bank_2x2l` among the row cells; `tests/test_block.py` checks that the bank is placed,
routed, powered, timed, DRC clean and LVS matched). ORFS variables (`config.mk` plus the
`cells.mk` the flow writes):
```make
export ADDITIONAL_LEFS      = .../irqsync_bank_2x2l.lef              # + the row cells' LEF
export ADDITIONAL_GDS       = .../irqsync_bank_2x2l.gds              # + build/gds/irqsync_*.gds
export ADDITIONAL_TYP_LIBS  = .../irqsync_bank_2x2l__typ_1p20V_25C.lib   # ETM, below; on ihp-sg13g2
export ADDITIONAL_SLOW_LIBS = .../irqsync_bank_2x2l__slow_1p08V_125C.lib # ADDITIONAL_LIBS alone is
export ADDITIONAL_FAST_LIBS = .../irqsync_bank_2x2l__fast_1p32V_m40C.lib # ignored (recipes sec. 4)
export MACRO_PLACEMENT_TCL  = irqsync/block/macro_place.tcl   # place_macro ... -exact, on sites and rows
export MACRO_PLACE_HALO     = 5 5
export MAKE_TRACKS          = irqsync/block/make_tracks.tcl   # the tech LEF's track pitches
export PDN_TCL              = irqsync/block/pdn.tcl
```
Instantiate the bank in the RTL (`irqsync_bank_2x2l u_bank (.CLK(clk), .RST_B(rst_n), .D({..}),
.Q({..}))`; the wrapper `.v` is its simulation model) and list it in `DONT_USE_CELLS`. Place it on
the site/row grid: its Metal2/Metal3 pins are on the LEF track pitches from its origin, and
`make_tracks.tcl` keeps the tech LEF's tracks (the platform's swapped Metal2 pitch left a router
Via1 0.175 um from a neighbour's pin, M1.b). The PDN part of `pdn.tcl`: a TopMetal2 VDD/VSS stripe
pair centred on each macro, ring to ring (TopMetal2 runs parallel to the rails and meets no rail
via), and a macro grid that drops TopMetal2 -> TopMetal1 -> Metal5 -> Metal4 stacks onto the
bank's Metal4 pins:
```tcl
add_pdn_stripe -grid grid -layer TopMetal2 -width 2.2 -spacing 2.2 -pitch 8.8 \
  -offset <macro y - core y + (h - 2.2 - 2.2)/2> -number_of_straps 1 -extend_to_core_ring
define_pdn_grid -macro -name macros -instances {u_irqsync_bank_2x2l} -halo {1.0 1.0} \
  -grid_over_pg_pins -voltage_domains {CORE}
add_pdn_connect -grid macros -layers {Metal4 TopMetal2}
```
(pdngen's `-offset` is to the first stripe's centre line.) The pair is there because the block's
2-channel bank (7.56 um) is far shorter than the platform's 75.6 um stripe pitch; a 64-channel
bank (242 um) would be crossed by a regular TopMetal2 pitch too, but that has not been run here
(it does not fit the 100 um test core). Sign-off of the routed block: `write_cdl` with the kit's CDL, our cells'
and the bank's (its leaf subckts taken once, `flow.merged_cdl`), kit LVS deep, kit DRC.
**Liberty** (`liberty.py`): `make macro` / `python -m irqsync.macro` also writes
`build/macro/<bank>__<corner>.lib` for every corner whose leaf Liberty
(`cells/<leaf>/<leaf>__<corner>.lib` of the sync and rstsync cells) exists, and prints a line for
each corner left out. It is an extracted timing model: OpenSTA reads the leaf Liberty, links the
wrapper and runs `write_timing_model`, giving CLK->Q[i] (`rising_edge`), setup/hold of D[i] and of
RST_B (the reset synchroniser's recovery/removal seen at the port), the asynchronous RST_B->Q[i]
arc, and the clock tree path of CLK. Two things OpenSTA does not do on its own: it searches no
path through a leaf's clear/preset arc unless `sta_preset_clear_arcs_enabled` is set (without it
the model had no RST_B->Q arc), and `write_timing_model` writes what it finds as plain
`combinational` / `setup_rising` / `hold_rising` arcs; `liberty.async_types` gives the reset port
back its meaning: `recovery_rising`/`removal_rising`, and `clear` (positive_unate; only Q falls, a
reset-low bank) or `preset` (negative_unate, reset-high), so a block's STA treats the bank's reset
like a kit flop's (async path group; clear arcs off unless enabled). Two things the ETM lacks
come from the tiler's and the leaves' own files. `area` is the LEF's SIZE, width x height, read from
the LEF beside the wrapper (64x2 low: 58.08 x 241.92 = 14050.7136 um2; OpenSTA writes the leaves' sum,
without taps, power columns, trunk and fill). Power (`power.py`) is summed from the leaf Liberty over every
leaf instance, in the leaf headers' units (leakage pW, energy V x pF = pJ): `cell_leakage_power` = the
leaves' `cell_leakage_power` x instances (taps and fill have none; no `leakage_power` groups: the bank
has no pg_pin and no state of its own to condition one on); `internal_power` of `CLK` = every leaf's
CLK pin energy; of `Q[i]`, related to CLK = the channel leaf's Q-from-CLK tables (transition x load);
of `RST_B`: fall (assert) = the leaves' asynchronous arcs (the reset synchroniser's output falls, Q[i]
goes to its reset value), rise (release) = the reset synchroniser's clocked release of its output,
over RST_B's transition, at which every reset-path table is read (the model has no inner-net or CLK
transition for a RST_B event; the inner net's load is its leaf pins' capacitance, Q's the table's
smallest); of `D[i]` = the channel leaf's D pin energy (none so far). A leaf pin with several `when`
states counts the **mean over its states** (the bank cannot see a leaf's inner state; a default group
without `when` beside them is left out); tables on different index points are summed on the union of
their points (exact under linear interpolation). The leaf's `operating_conditions` are copied in, so
the bank's outputs switch at the corner's voltage (OpenSTA took 0 V). Each bank Liberty states these
rules in a comment. OpenSTA derives no activity for the model's Q (it has no function): a block
annotates it (VCD/SAIF or `set_power_activity -pins`), else Q's internal and switching power count 0.
`tests/test_bank_liberty.py`: area = LEF SIZE (the leaves' sum must fail), leakage = leaf sum (one
leaf short must fail), and OpenSTA `report_power` of a design around the 2x2 low/high and 64x2 low
banks at every corner equal, within 1e-5, to the sum the test computes from the leaf Liberty for the
same activity (measured at most 1.4e-6; a doubled CLK, Q or RST_B energy must fail), also with leaf
CLK pins of several `when` states with 1-D tables on different index points. Measured, 64x2 low, the
test's activity (100 MHz clock, 0.05 ns; inputs 0.07 ns; 8 fF on each Q; per ns 0.02 on D, 0.004 on
RST_B, 0.03 on Q), on the leaf Liberty of issue 14 (settled leakage, CLK power with its `when`,
internal power flat with slew; the run before them gave 529.1 / 11.06 / 0.652 uW typ):
internal / switching / leakage 438.6 / 11.06 / 0.0862 uW typ, 347.2 / 8.958 / 0.484 uW slow,
550.4 / 13.38 / 0.1538 uW fast (`python` with `tests/test_bank_liberty.report_power` on `make macro`'s
Liberty). `python -m irqsync.macro.liberty` writes it
for an already-built bank. Tested on stand-in leaf Liberty (the kit's `sg13g2_dfrbp_1` group renamed
at test time, `tests/test_macro.py::test_liberty_etm_*`), with a damaged leaf (setup arc removed)
that must show in the model; the same test runs on our own leaf Liberty at every corner.

**Sign-off** (`tests/test_macro.py`, 1x2, 64x2 and 64x3 on every run): bad
input, LEF pins on tracks at the edges, the committed LEF equal to a fresh build, kit DRC
`--no_density` with zero markers and kit LVS (deep) of the GDS against the wrapper's CDL for 1x2,
64x2 and 64x3, and an Icarus simulation of the wrapper with the cells' Verilog models against a
set-valued model (`irqsync/macro/sim.py`): random data edges (some exactly on a clock edge), random
reset assert/release, Q checked at every falling edge and 1 ps after every assertion, seeded, at
least 10,000 edges per size, 0 mismatches. Each checker is also run on a damaged copy and must fail.

**Measured** (1x2 and 64x2: 2026-12-18, on the leaves of the commit carrying this table, parent
bfc5a4c, `python -m irqsync.macro --channels N --depth 2 --reset low` then `irqsync.verify.drc.run_drc`
(mp 2) and `lvs.run_lvs` on an 8-core machine; 64x3: 2026-12-16, leaves of commit 1fa9422, one core
`taskset -c 7` on a machine at load 15-25):

| bank | size (um) | area (um2) | build GDS+LEF+V+CDL | kit DRC `--no_density` | kit LVS deep |
|---|---|---|---|---|---|
| 1x2 low | 58.08 x 3.78 | 219.5 | 2.1 s | 0 markers (48 s, mp 2) | match (3 s) |
| 64x2 low | 58.08 x 241.92 | 14050.7 | 3.0 s | 0 markers (57 s, mp 2) | match (4 s) |
| 64x3 low | 57.60 x 241.92 | 13934.6 | 6.8 s (4.2-4.9 s at load 16) | 0 markers (214 s) | match (30 s) |

A row of the 64x2 bank is 121 sites: rstsync2_l 44, sync2r_x1 60 (Cells v2; 42 before), 2 taps of 2,
2 power columns of 5, a trunk column of 3; no gap site with these leaves (`gap_sites` gave 1 per row
with the leaves of bcce163, whose Q via landing reached past the cell edge). The 64x3 bank's
sync3r_x1 (59 sites) is not yet redrawn. Reproduce: `make cells macro`, then
`tests/test_macro.py` (build time, DRC, LVS) or `irqsync.verify.drc.run_drc` / `lvs.run_lvs` on
`build/macro/<bank>.gds` and `.cdl`.

**Against the kit way** (`python -m irqsync.macro.compare --channels 64 --depth 2 --util U`):
ORFS (synth, floorplan, global + detailed placement, aspect 1) of 64 channels x 2
`sg13g2_dfrbp_1` plus one 2-flop reset synchroniser (130 flops, 6847.5 um2 of cells after
synthesis; the resizer adds 150 `buf_1` on ports and the 128-sink reset net, 7938.0 um2 placed):

| CORE_UTILIZATION | core area (um2) | 64x2 bank / core |
|---|---|---|
| 70 % | 9298.8 (98.40 x 94.50) | 1.51 |
| 80 % | 8360.8 (92.16 x 90.72) | 1.68 |
| 85 % | detailed placement fails (DPL-0036) | – |

The bank is larger because it carries 64 reset synchronisers where the kit bank has one (a
rstsync2_l row share is 44 of 121 sites), and its sync channel cell (sync2r_x1, 108.9 um2, Metal1-only)
is 1.03x two `sg13g2_dfrbp_1` (105.2 um2; the cell before Cells v2 was 76.2 um2, 0.72x). The ORFS core
also needs no power columns or taps. The ratios are this bank's LEF area over the ORFS cores above.

## Gray pointer synchroniser for an asynchronous FIFO (`irqsync/macro/gray.py`)

```sh
make gray BITS=4 DEPTH=2                     # or: python -m irqsync.macro.gray --bits 4 --depth 2 --out build/macro
```
An N-bit (2..8) Gray pointer through N synchroniser channels, tiled by the bank tiler (one bit per
row, the bank's floorplan, routing, views and Liberty ETM; only the spec `GraySpec` is its own):
`build/macro/irqsync_gray_<N>x<D>[_x2].{gds,lef,v,cdl}`, ports CLK, RST_B, D[N-1:0] (the Gray pointer,
from a source-domain flop), Q[N-1:0]. Bad BITS/DEPTH/DRIVE: one line saying what is allowed, exit 2,
nothing written. Binary<->Gray reference: `tests/cases/gray/gray_ref.v` (`irqsync_bin2gray`,
`irqsync_gray2bin`). `tests/test_gray.py`: the reference checked exhaustively for N=2..8; an Icarus
run (`tests/cases/gray/tb_gray.v`) of the wrapper with the cells' models across two unrelated clocks
with random periods (source 3..17 ns, destination 8..12 ns), 10,000 increments at random source
edges, at most one per destination period + aperture; since Icarus does not run timing checks, a bit
that changed within 2.5 ns before a destination edge is sampled as a random choice of old/new. Measured
(`pytest -s tests/test_gray.py -k pointer_moves`, 4x2 seed 1): 0 jumps over 42,106 samples, 2,454
increments sampled in the aperture, 10,000 single steps, final pointer equal to the source; the same
bench with a binary pointer (or two Q bits swapped in the wrapper) shows jumps. 4x2: kit DRC
`--no_density` 0 markers, kit LVS deep match (a CDL with D[0]/D[1] swapped fails).

## Four-phase req/ack handshake pair (`irqsync/cells/reqack.py`)

`irqsync_reqack_req` (clock A: pins CLK, RESET_B, SEND, ACK in; REQ, ACK_S out) and
`irqsync_reqack_ack` (clock B: CLK, RESET_B, REQ in; ACK, VALID out). Both crossing wires are flop
outputs. The sender's next-state logic is one gate outside the cell, `SEND = ~ACK_S & (REQ | start)`,
and it holds its data word from REQ rising until ACK_S; the receiver takes the word while VALID
(one B cycle per request) and acknowledges by itself (ACK follows the synchronised REQ one cycle
later). Sign-off as every cell (DRC, LVS, XOR, grid, access, schematic and extracted function);
models and tests: `tests/test_reqack.py`. The handshake bench (`tests/cases/reqack/tb_reqack.v`)
runs both cells' Verilog models on two clocks with random periods (A 5..15 ns, B 7..13 ns); since
Icarus does not run timing checks, a REQ/ACK change less than 2 ns before the other side's edge is
sampled as a random old/new level. Measured (`pytest -s tests/test_reqack.py -k four_phase`, seeds
1..3): 5,000 handshakes each, 0 order / data / VALID / X errors, 3,946..4,039 samples in the aperture
per run; a sender that ignores ACK_S and a VALID that is a level both fail it.
Characterisation runs per arc (`bench.ARCS`: req ACK->ACK_S and SEND->REQ, ack REQ->ACK and
REQ->VALID, labels `<cell>@<pin>`, the other inputs tied low) and `views/liberty.py` joins the arcs
into one cell group (ff IQ1..IQ3; REQ = IQ3 <- SEND). Each arc's bench flushes every chain of the
cell (`Cell.flush`: the 1-stage REQ path clocks twice, so the ACK chain is at rest when REQ moves),
and its leakage, pin and CLK energies take the tied inputs at both levels too (`measure.others`),
as a `when` that does not name them means (the independent bench found REQ's clock arc 30 % high
and RESET_B's group 15-23 % low before).

## Monte Carlo spread of tau (`irqsync/char/montecarlo.py`, `reports/montecarlo.md`)

The kit's `mos_tt_mismatch` models (local mismatch, one ngspice seed per sample) on the Magic RC
extractions, typ; per sample the balance offset from the nominal one (bisection with secant probes),
clock-to-Q at 4 offsets in the flop's linear region and `measure.fit_tau`. 200 samples each
(18 Dec, `irqsync_dff_x1` as drawn at a2087c4, the edge rule's layout): `irqsync_dff_x1` mean 45.3 ps,
sigma 6.0 ps over 198 samples (2 without a tau; the 119 fits with every residual under 1 ps: 46.5 /
2.5 ps), `sg13g2_dfrbp_1` 81.4 / 4.8 ps (the same numbers as its run of 17 Dec, seeds 1..200); mean +
3 sigma, MTBF and the histogram in the report and the dff_x1 datasheet. Full run, per flop:
`python -m irqsync.char.montecarlo --cell <flop> --samples 200 --jobs <n>`, then `--report`; CI runs
`tests/test_montecarlo.py` (a nominal search and 2 samples, ~2 min on one core).
