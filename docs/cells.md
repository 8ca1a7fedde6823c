# Cells: layout engine, double height, Verilog models, Liberty measurement

Moved from the README (its Cells section keeps the cell table); the sections keep their names, which code comments cite as "README, <name>".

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
(`sync.sync_m1r_plan`). Its stage 2 has no input buffer of its own: its write stacks read stage 1
directly (db2 = s1 through a GatPoly bridge to stage 1's output-inverter gate, under q1's strap in
the gap; dt2 = q1 above the PMOS), and a GatPoly text on the drawing layer names q1 for Magic's
extraction (`rowplan.NetLabel`: the tau bench reads stage 1 there; the kit's LVS and the pin readers
read no GatPoly text). The other logic cells still carry Metal2 (the not-met list names them).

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
kit's KLayout LVS (`--run_mode=deep`, every cell with devices in one batch, each bound by
position in its Verilog port order and compared finger by finger: `docs/gates.md`, LVS) against each
hand-written CDL, and the XOR of Activ/GatPoly/Metal1 against every kit cell. Named faults (`tests/test_faults.py`): the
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
- *Input capacitance*: see the README, Input capacitance (the kit flop's figures beside ours).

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
