"""Every cell model and the bank / Gray wrappers run the same in the three simulators a user is likely
to have (irqsync.macro.sim.SIMULATORS): Icarus plain, Icarus -gspecify, Verilator --binary --timing
with its warnings fatal (issue 14).

* Cells: one bench holds an instance of each of the 26 models side by side (one Verilator build),
  each on its own clock and inputs from one vector file: seeded random data, the asynchronous pin
  asserted and released at random, often with the clock stopped. Outputs are compared with the
  cycle model of irqsync.char.function before and after every clock pulse; one wrong value fails.
  A copy of a model restored to the old pattern (flops clocked from $recrem's delayed signals,
  which Verilator leaves undriven) must fail under Verilator beside the undamaged one.
* Wrappers: the default bank (64x2, reset low), a 2x3 reset-high bank and a 4x2 Gray wrapper against
  the set-valued model of irqsync.macro.sim, random data and reset edges, some on a clock edge.
* Lint: every model and wrapper is clean under `verilator --lint-only -Wall`, Icarus says nothing
  but its -gspecify note that it does not run timing checks.
* Time unit: a bench without `timescale behaves the same read before or after lib/irqsync.v.
"""
from __future__ import annotations

import os
import random
import re
import subprocess
import zlib
from dataclasses import dataclass
from pathlib import Path

import pytest
from conftest import require

from irqsync.char import function as fn
from irqsync.macro import gray, sim, views
from irqsync.macro.leaf import Leaves
from irqsync.macro.spec import Spec
from irqsync.paths import ROOT
from irqsync.views import datasheet, merge
from planted import verilog_text

LIB_V = ROOT / "lib" / "irqsync.v"
TB_TIMESCALE = ROOT / "tests" / "cases" / "verilog" / "tb_timescale.v"
STEPS = 600
# what iverilog -gspecify prints for every timing check it parses but does not run
TIMING_CHECK_NOTE = "Timing checks are not supported"
TOOL = {"icarus": "iverilog", "icarus-gspecify": "iverilog", "verilator": "verilator"}
# C++ jobs per Verilator build: 2 cores in all, shared by the pytest-xdist workers
JOBS = max(1, 2 // int(os.environ.get("PYTEST_XDIST_WORKER_COUNT", "1")))


def needs(simulator: str) -> None:
    require(TOOL[simulator])
    if simulator != "verilator":
        require("vvp")


def model(cell: str) -> Path:
    return ROOT / "cells" / cell / f"{cell}.v"


CELLS = [d.name for d in merge.cell_dirs()]


# --- references ----------------------------------------------------------------------------------

@dataclass(frozen=True)
class Tie:
    """A tie cell: its output is the constant at every step (no inputs, no clock)."""
    pin: str
    level: int
    inputs = ()
    force = None

    def run(self, rows) -> list[dict]:
        return [{self.pin: self.level}] * len(rows)


def reference(cell: str):
    """The cycle model of a cell, a Tie, or None for a cell with no pins (tap, fill)."""
    ties = {"irqsync_tiehi": Tie("L_HI", 1), "irqsync_tielo": Tie("L_LO", 0)}
    if cell in ties:
        return ties[cell]
    try:
        return fn.model_for(cell)
    except KeyError:
        return None


def random_rows(cell: str, ref, n: int = STEPS) -> list[fn.Row]:
    """Seeded per cell. Row 0 holds the async pin inactive with no clock, so row 1's assertion is
    an edge in every simulator (Verilator's registers start at 0, not x); then the pin flips now and
    then (often in a step with no clock pulse), the other inputs at random, a pulse in most steps."""
    rng = random.Random(zlib.crc32(cell.encode()))
    pin, active = (ref.force[0], ref.force[1]) if ref.force else (None, None)
    vals = {p: 0 for p in ref.inputs}
    if pin:
        vals[pin] = 1 - active
    rows = [fn.Row(0, "L", dict(vals))]
    if pin:
        vals[pin] = active
    for k in range(1, n):
        vals = dict(vals)
        for p in ref.inputs:
            if (p != pin and rng.random() < 0.4) or (p == pin and k > 1 and rng.random() < 0.08):
                vals[p] ^= 1
        rows.append(fn.Row(int(rng.random() < 0.85), "L", vals))
    return rows


def expected(ref, rows: list[fn.Row]) -> list[dict]:
    """Outputs before (A) and after (B) each row's clock pulse: the cycle model samples before a
    row's edge, so each row is followed by a copy of itself with the clock stopped."""
    return ref.run([r2 for r in rows for r2 in (r, fn.Row(0, r.when, r.values))])


# --- the side-by-side bench of cell models -------------------------------------------------------

@dataclass(frozen=True)
class Dut:
    inst: str
    module: str
    ref_cell: str         # whose reference and vectors it gets
    inputs: tuple         # model inputs other than CLK, in port order
    outputs: tuple
    clocked: bool


def dut(inst: str, vfile: Path, ref_cell: str) -> Dut:
    text = vfile.read_text()
    ports = datasheet.verilog_ports(text)
    module = re.search(r"^module\s+(\w+)", text, re.M).group(1)
    return Dut(inst, module, ref_cell, tuple(p for p, d in ports if d == "input" and p != "CLK"),
               tuple(p for p, d in ports if d == "output"), any(p == "CLK" for p, _ in ports))


def bench(duts: list[Dut]) -> str:
    """tb_models: per vector line "<inputs> <clock pulses>", apply the inputs with every clock low,
    print the outputs (A), pulse the clocks, print them again (B)."""
    nin, nout = (max(1, sum(len(getattr(d, f)) for d in duts)) for f in ("inputs", "outputs"))
    nclk = max(1, sum(d.clocked for d in duts))
    lines = ["`timescale 1ns/10ps", "module tb_models;", f"\treg [{nin - 1}:0] in;",
             f"\treg [{nclk - 1}:0] pulse, clk;", f"\twire [{nout - 1}:0] out;", "\tinteger fd;",
             "\treg [1023:0] path;"]
    i = c = o = 0
    for d in duts:
        pins = [f".CLK(clk[{c}])"] if d.clocked else []
        pins += [f".{p}(in[{i + k}])" for k, p in enumerate(d.inputs)]
        pins += [f".{p}(out[{o + k}])" for k, p in enumerate(d.outputs)]
        lines.append(f"\t{d.module} {d.inst} ({', '.join(pins)});")
        i, c, o = i + len(d.inputs), c + d.clocked, o + len(d.outputs)
    lines += ["\tinitial begin", "\t\tclk = 0;",
              "\t\tif (!$value$plusargs(\"vectors=%s\", path)) $fatal(1, \"no +vectors=FILE\");",
              "\t\tfd = $fopen(path, \"r\");", "\t\tif (fd == 0) $fatal(1, \"cannot open %0s\", path);",
              "\t\twhile ($fscanf(fd, \"%b %b\\n\", in, pulse) == 2) begin",
              "\t\t\t#1 $display(\"A %b\", out);", "\t\t\tclk = pulse;", "\t\t\t#1 $display(\"B %b\", out);",
              "\t\t\tclk = 0;", "\t\t\t#1;", "\t\tend", "\t\t$finish;", "\tend", "endmodule", ""]
    return "\n".join(lines)


def vectors(duts: list[Dut], rows: dict[str, list[fn.Row]]) -> str:
    """One line per step: every DUT's inputs, then every clocked DUT's pulse (LSB first in the bench)."""
    out = []
    for k in range(STEPS):
        ins = [rows[d.ref_cell][k].values[p] for d in duts for p in d.inputs] or [0]
        clk = [rows[d.ref_cell][k].clk for d in duts if d.clocked] or [0]
        out.append("".join(map(str, reversed(ins))) + " " + "".join(map(str, reversed(clk))))
    return "\n".join(out) + "\n"


def cell_run(simulator: str, duts: list[Dut], sources: list[Path], work: Path) -> tuple[list[str], str]:
    """(mismatch lines, build messages) of one run of the side-by-side bench."""
    rows = {d.ref_cell: random_rows(d.ref_cell, reference(d.ref_cell)) for d in duts if reference(d.ref_cell)}
    work.mkdir(parents=True, exist_ok=True)
    (work / "tb_models.v").write_text(bench(duts))
    (work / "vectors.txt").write_text(vectors(duts, rows))
    run = sim.simulate(simulator, [work / "tb_models.v", *sources], "tb_models", work,
                       [f"+vectors={work / 'vectors.txt'}"], JOBS)
    got = [ln.split()[1][::-1] for ln in run.stdout.splitlines() if ln[:2] in ("A ", "B ")]
    assert len(got) == 2 * STEPS, run.stdout[-2000:]
    bad, o = [], 0
    for d in duts:
        ref = reference(d.ref_cell)
        if ref is not None:
            for k, want in enumerate(expected(ref, rows[d.ref_cell])):
                for j, p in enumerate(d.outputs):
                    if want[p] is not None and got[k][o + j] != str(want[p]):
                        bad.append(f"{simulator} {d.inst} step {k // 2}{'AB'[k % 2]} {p}: "
                                   f"{got[k][o + j]}, want {want[p]}")
        o += len(d.outputs)
    return bad, run.messages


def unexpected(messages: str) -> list[str]:
    """Build messages other than iverilog -gspecify's note on each timing check."""
    return [ln for ln in messages.splitlines() if ln.strip() and TIMING_CHECK_NOTE not in ln]


def all_duts() -> list[Dut]:
    return [dut(f"u_{c}", model(c), c) for c in CELLS]


def test_every_cell_is_in_the_bench():
    assert len(CELLS) == 26 and [d.module for d in all_duts()] == CELLS


@pytest.mark.parametrize("cell", [c for c in CELLS if reference(c) and reference(c).inputs])
def test_vectors_reach_every_output_level_and_async_path(cell):
    """The random rows are not vacuous: every output is seen at 0 and at 1, and an asynchronous
    assertion moves the output (between one step's B and the next step's A: no clock) at least 3 times."""
    ref = reference(cell)
    rows = random_rows(cell, ref)
    want = expected(ref, rows)
    seen = {(p, v) for w in want for p, v in w.items() if v is not None}
    assert seen == {(p, v) for p in ref.outputs for v in (0, 1)}
    if ref.force:
        pin, active, _ = ref.force
        moved = [k for k in range(1, len(rows)) if rows[k].values[pin] == active and rows[k - 1].values[pin] != active
                 and want[2 * k] != want[2 * k - 1]]
        assert len(moved) >= 3, moved


@pytest.mark.parametrize("simulator", sim.SIMULATORS)
def test_every_cell_model_matches_reference(simulator, tmp_path):
    needs(simulator)
    bad, messages = cell_run(simulator, all_duts(), [model(c) for c in CELLS], tmp_path)
    assert unexpected(messages) == [], messages
    assert bad == [], f"{len(bad)} mismatches: " + "\n".join(bad[:10])


DAMAGED = ["irqsync_rstsync2_l", "irqsync_sync2r_x1"]


def test_verilator_catches_recrem_clocked_flops(tmp_path):
    """A copy of rstsync2_l (CLK and RST_B from $recrem) and of sync2r_x1 (RESET_B from $recrem)
    restored to the old pattern stays in reset under Verilator: the check fails on both copies
    and passes on the undamaged models in the same build."""
    needs("verilator")
    duts, sources = [], []
    for cell in DAMAGED:
        copy = tmp_path / f"{cell}_recrem.v"
        text = verilog_text.recrem_clocked(model(cell).read_text())
        assert text != model(cell).read_text() and "delayed_CLK);" in text
        copy.write_text(re.sub(rf"\b{cell}\b", f"{cell}_recrem", text))
        duts += [dut(f"u_{cell}", model(cell), cell), dut(f"u_{cell}_recrem", copy, cell)]
        sources += [model(cell), copy]
    bad, _ = cell_run("verilator", duts, sources, tmp_path / "run")
    failing = {ln.split()[1] for ln in bad}
    assert failing == {f"u_{c}_recrem" for c in DAMAGED}, bad[:5]


# --- reset held from time zero ------------------------------------------------------------------

ASYNC = [c for c in CELLS if reference(c) and getattr(reference(c), "force", None)]


def held_bench(duts: list[Dut]) -> str:
    """Every DUT's async pin tied to a supply net at its asserted level, its other inputs and clock
    to supply0: no edge ever comes, in any simulator or language mode (a `reg rst_n = 0` gives a
    time-0 edge in Icarus's Verilog-2005 mode and none with -g2012); the outputs printed at 1 ns."""
    lines = ["`timescale 1ns/10ps", "module tb_held;", "\tsupply0 lo, clk;", "\tsupply1 hi;"]
    for d in duts:
        pin, active, _ = reference(d.ref_cell).force
        pins = [".CLK(clk)"] + [f".{p}({('hi' if active else 'lo') if p == pin else 'lo'})" for p in d.inputs]
        pins += [f".{p}({d.inst}_{p})" for p in d.outputs]
        lines += [f"\twire {', '.join(f'{d.inst}_{p}' for p in d.outputs)};", f"\t{d.module} {d.inst} ({', '.join(pins)});"]
    shown = " ".join(f"{d.inst}.{p}=%b" for d in duts for p in d.outputs)
    args = ", ".join(f"{d.inst}_{p}" for d in duts for p in d.outputs)
    return "\n".join(lines + [f'\tinitial #1 $display("{shown}", {args});', "endmodule", ""])


def held_mismatches(simulator: str, duts: list[Dut], sources: list[Path], work: Path) -> list[str]:
    work.mkdir(parents=True, exist_ok=True)
    (work / "tb_held.v").write_text(held_bench(duts))
    out = sim.simulate(simulator, [work / "tb_held.v", *sources], "tb_held", work, (), JOBS).stdout
    got = dict(re.findall(r"(\S+)=(\S)", out))
    bad = []
    for d in duts:
        ref = reference(d.ref_cell)
        forced = (ref.force[2],) * ref.stages
        for p in d.outputs:
            want = str(ref.outputs[p](forced))
            if got.get(f"{d.inst}.{p}") != want:
                bad.append(f"{simulator} {d.inst}.{p}: {got.get(f'{d.inst}.{p}')}, want {want}")
    return bad


@pytest.mark.parametrize("simulator", sim.SIMULATORS)
def test_reset_held_from_time_zero_shows_at_once(simulator, tmp_path):
    """A user's bench that declares its reset asserted (`reg rst_n = 0`) gives no edge: every cell
    with an async pin must still show its reset value before the first clock. (Under Verilator the
    notifier blocks woke once at time 0 and a set cell read 0; in Icarus -g2012 every output was x.)"""
    needs(simulator)
    duts = [dut(f"u_{c}", model(c), c) for c in ASYNC]
    assert len(duts) == 17
    assert held_mismatches(simulator, duts, [model(c) for c in ASYNC], tmp_path) == []


@pytest.mark.parametrize("simulator", sim.SIMULATORS)
def test_reset_held_check_catches_a_model_without_the_time_zero_reset(simulator, tmp_path):
    """sync2s_x1 without its `initial #0` line fails the check in every simulator."""
    needs(simulator)
    cell = "irqsync_sync2s_x1"
    text = model(cell).read_text()
    damaged = verilog_text.no_time_zero_reset(text)
    assert damaged != text
    copy = tmp_path / f"{cell}_late.v"
    copy.write_text(re.sub(rf"\b{cell}\b", f"{cell}_late", damaged))
    bad = held_mismatches(simulator, [dut("u_late", copy, cell)], [copy], tmp_path / "run")
    assert bad, "a set cell whose reset is held from time 0 must show 1 before any clock"


# --- the wrappers --------------------------------------------------------------------------------

WRAPPERS = [(Spec.make(64, 2, "low"), 2000), (Spec.make(2, 3, "high"), 15000), (gray.GraySpec.make(4, 2), 7500)]


def wrapper_run(spec: Spec, cycles: int, simulator: str, work: Path, models=None) -> sim.Result:
    work.mkdir(parents=True, exist_ok=True)
    wrapper = work / f"{spec.name}.v"
    wrapper.write_text(views.verilog(spec, Leaves()))
    models = models or [model(c) for c in (spec.sync_cell, spec.rstsync_cell)]
    return sim.run(spec, wrapper, models, work, cycles, seed=14, simulator=simulator, jobs=JOBS)


@pytest.mark.parametrize("simulator", sim.SIMULATORS)
@pytest.mark.parametrize("spec,cycles", WRAPPERS, ids=[s.name for s, _ in WRAPPERS])
def test_wrapper_matches_model(spec, cycles, simulator, tmp_path):
    needs(simulator)
    r = wrapper_run(spec, cycles, simulator, tmp_path)
    print(f"{spec.name} {simulator}: {r.edges} edges, {r.checks} checks, {r.reset_checks} after reset")
    assert unexpected(r.messages) == [], r.messages
    assert r.edges >= 10_000 and r.checks >= 1000 and r.reset_checks >= 10
    assert r.mismatches == [], r.mismatches[:5]


def test_verilator_wrapper_check_catches_recrem_clocked_reset_synchroniser(tmp_path):
    """The 2x3 reset-high bank with its rstsync2_l restored to the old pattern: under Verilator the
    channels never leave reset, and the wrapper check fails."""
    needs("verilator")
    spec = WRAPPERS[1][0]
    bad = tmp_path / "rstsync.v"
    bad.write_text(verilog_text.recrem_clocked(model(spec.rstsync_cell).read_text()))
    r = wrapper_run(spec, 2000, "verilator", tmp_path / "run", [model(spec.sync_cell), bad])
    assert r.mismatches


# --- lint ----------------------------------------------------------------------------------------

def lint(sources: list[Path], top: str) -> list[str]:
    r = subprocess.run([require("verilator"), "--lint-only", "-Wall", "--timing", "--top-module", top,
                        *map(str, sources)], capture_output=True, text=True)
    return [ln for ln in (r.stdout + r.stderr).splitlines() if ln.startswith("%")]


@pytest.mark.parametrize("cell", CELLS)
def test_model_is_verilator_wall_clean(cell):
    assert lint([model(cell)], cell) == []


def test_wall_still_flags_an_undriven_delayed_signal(tmp_path):
    """The lint pragmas are scoped: -Wall still reports the old pattern's undriven $recrem signals."""
    bad = tmp_path / "irqsync_rstsync2_l.v"
    bad.write_text(verilog_text.recrem_clocked(model("irqsync_rstsync2_l").read_text()))
    assert any("UNDRIVEN" in ln and "delayed_RST_B" in ln for ln in lint([bad], "irqsync_rstsync2_l"))


@pytest.mark.parametrize("spec", [s for s, _ in WRAPPERS], ids=[s.name for s, _ in WRAPPERS])
def test_wrapper_is_verilator_wall_clean(spec, tmp_path):
    wrapper = tmp_path / f"{spec.name}.v"
    wrapper.write_text(views.verilog(spec, Leaves()))
    assert lint([wrapper, model(spec.sync_cell), model(spec.rstsync_cell)], spec.name) == []


# --- time unit -----------------------------------------------------------------------------------

def outcome(simulator: str, lib: Path, lib_first: bool, work: Path, bench: Path = TB_TIMESCALE) -> str:
    """What the bench prints, or the first line of the simulator's error."""
    files = [lib, bench] if lib_first else [bench, lib]
    try:
        out = sim.simulate(simulator, files, "tb_timescale", work / ("lib_first" if lib_first else "tb_first"),
                           jobs=JOBS).stdout
    except sim.SimError as e:
        return next((ln for ln in str(e).splitlines() if ln.startswith("%")), str(e).splitlines()[0])
    return next(ln for ln in out.splitlines() if ln.startswith("T "))


# the bench's own `timescale (none: the simulator's default unit, whole units) -> what it prints
BENCH_UNITS = {"": "T 6.000000 Q 1", "`timescale 1ns/1ps\n": "T 5.500000 Q 1"}


@pytest.mark.parametrize("simulator", sim.SIMULATORS)
@pytest.mark.parametrize("unit", BENCH_UNITS, ids=["no_timescale", "own_timescale"])
def test_library_leaves_the_time_unit_of_later_files(unit, simulator, tmp_path):
    """The bench read after lib/irqsync.v prints what it prints read before it, with the delays of
    its own unit (a warning-free build in Verilator too)."""
    needs(simulator)
    bench = tmp_path / "tb_timescale.v"
    bench.write_text(unit + TB_TIMESCALE.read_text())
    first, last = (outcome(simulator, LIB_V, f, tmp_path, bench) for f in (True, False))
    assert first == last == BENCH_UNITS[unit], (first, last)


DAMAGES = {"no_resetall": verilog_text.no_resetall,                    # tests/planted/verilog_text.py
           "timescale_seen_by_verilator": verilog_text.timescale_seen_by_verilator}
DAMAGE_CASES = [("no_resetall", "icarus"), ("no_resetall", "icarus-gspecify"),
                ("timescale_seen_by_verilator", "verilator")]


@pytest.mark.parametrize("damage,simulator", DAMAGE_CASES, ids=[f"{d}-{s}" for d, s in DAMAGE_CASES])
def test_time_unit_check_catches_a_leaking_library(damage, simulator, tmp_path):
    """Without `resetall Icarus gives a later bench the library's 1ns/10ps; a `timescale that
    Verilator sees sets the unit of every later file (Verilator keeps it past `resetall)."""
    needs(simulator)
    lib = tmp_path / "irqsync.v"
    text = LIB_V.read_text()
    lib.write_text(DAMAGES[damage](text))
    assert lib.read_text() != text
    first, last = (outcome(simulator, lib, f, tmp_path) for f in (True, False))
    assert first != last, first
