# The independent bench (`irqsync_xbench/`, issue 15)

A second bench that shares no code with `irqsync/char` (a test greps its imports): its own Liberty
reader on the PyPI package liberty-parser (`liberty.py`), deck writer and ngspice runner
(`spice.py`), stimulus (`stimulus.py`), measurements (`simulate.py`, `figures.py`) and judge
(`compare.py`). What a cell is comes from its Liberty alone (pins, `clock : true`, the ff groups'
next_state / clear / preset, output functions, units, thresholds, corner) and the netlist's
`.subckt` line, so a wrong number cannot be confirmed by the code that wrote it. It simulates the
same kind of netlist (a fresh Magic RC extraction) with the kit's models, each entry by the
definition above, written from scratch.

It is a package of its own beside `irqsync`, not inside the package it checks, and a wheel installs
both (`tests/test_install.py`). From `irqsync` it takes the kit's folders (`irqsync.kit.rules`),
the repository root (`irqsync.paths`), the table reader of `reports/not_met.md`
(`irqsync.notmet`) and, for a run, the Magic RC extraction (`irqsync.extract`); nothing of
the characteriser. The reports and not-met rows written before it became a package of its own
name the command of their commit, `python -m irqsync.verify.xbench`; run them today as
`python -m irqsync_xbench` with the same arguments.

```sh
python -m irqsync_xbench --files                                 # file-level checks, every clocked cell
make xbench JOBS=8                                              # the fixed list, every cell and corner, into reports/xbench/
python -m irqsync_xbench --cells irqsync_sync2r_x1 --corners typ --jobs 4          # the fixed list of one cell
python -m irqsync_xbench --cells irqsync_sync2r_x1 --corners typ --all             # every index point
make xcheck SEED=any-text                                       # the score: drawn extra points, gates nothing
python -m irqsync_xbench --kit --corners typ slow fast           # the kit validation fixture (below)
python -m irqsync_xbench.figures                                 # the reported figures (below)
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
- **Damaged copies** of a Liberty (`tests/planted/liberty_text.py`, `DAMAGES`, applied to the text and read back through the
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
