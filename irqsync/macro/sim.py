"""Random asynchronous-edge simulation of a bank's Verilog wrapper against a behavioural model of
what a synchroniser may do, in any of the three simulators the models are run in (`simulate`:
Icarus plain, Icarus -gspecify, Verilator --binary --timing; tests/test_models.py uses it too).

Stimulus (seeded): the clock runs with period P; every data line toggles at random times, a few
exactly on a clock edge (the one case where the sample is undefined); the reset input is asserted
and released at random times, some releases exactly on an edge. The testbench reads them from a
file (a Verilator build then does not grow with the run) and prints Q at every falling clock edge
and 1 ps after every reset assertion.

Model: each stage of the reset synchroniser and of every channel holds the *set* of values it may
have. A sample taken on an edge where its input also changed may be either value (one cycle of
uncertainty, which the next stages then carry along); everything else is exact. Reset assertion
forces every stage to the reset value at once, with no clock. Q must lie in its last stage's set.
"""
from __future__ import annotations

import random
import shutil
import subprocess
from dataclasses import dataclass
from pathlib import Path

from irqsync.macro.spec import Spec

PERIOD = 10_000          # ps


@dataclass
class Result:
    edges: int
    checks: int
    reset_checks: int       # of the checks, those 1 ps after a reset assertion (no clock edge between)
    mismatches: list
    messages: str = ""      # what the simulator said while building the bench


# --- the simulators ------------------------------------------------------------------------------

SIMULATORS = ("icarus", "icarus-gspecify", "verilator")
# As a user would run it: Verilator's warnings stay fatal (a model must build clean).
VERILATOR_FLAGS = ["--binary", "--timing"]


class SimError(RuntimeError):
    """A bench that did not build or run; the message is the simulator's own output."""


@dataclass
class Run:
    stdout: str
    messages: str       # the build's warnings (stderr)


def _tool(name: str) -> str:
    path = shutil.which(name)
    if path is None:
        raise FileNotFoundError(f"{name} not found on PATH")
    return path


def _commands(simulator: str, sources: list[Path], top: str, work: Path, jobs: int) -> tuple[list[str], list[str]]:
    """(build command, run command) of one bench."""
    if simulator == "verilator":
        obj = work / f"obj_{top}"
        return ([_tool("verilator"), *VERILATOR_FLAGS, "--build-jobs", str(jobs), "--top-module", top,
                 "-Mdir", str(obj), *map(str, sources)], [str(obj / f"V{top}")])
    if simulator not in SIMULATORS:
        raise ValueError(f"simulator {simulator!r}; allowed: {', '.join(SIMULATORS)}")
    vvp = work / f"{top}.vvp"
    flags = ["-gspecify"] if simulator == "icarus-gspecify" else []
    return [_tool("iverilog"), *flags, "-s", top, "-o", str(vvp), *map(str, sources)], [_tool("vvp"), "-n", str(vvp)]


def simulate(simulator: str, sources: list[Path], top: str, work: Path, plusargs=(), jobs: int = 2) -> Run:
    """Build and run a bench; SimError (with the simulator's output) if either step fails.
    jobs: parallel C++ compiles of a Verilator build."""
    work.mkdir(parents=True, exist_ok=True)
    build, run_ = _commands(simulator, sources, top, work, jobs)
    b = subprocess.run(build, cwd=work, capture_output=True, text=True)
    if b.returncode != 0:
        raise SimError(f"{simulator} build of {top} failed:\n{b.stdout[-3000:]}{b.stderr[-3000:]}")
    r = subprocess.run(run_ + list(plusargs), cwd=work, capture_output=True, text=True)
    if r.returncode != 0:
        raise SimError(f"{simulator} run of {top} failed:\n{r.stdout[-3000:]}{r.stderr[-3000:]}")
    return Run(r.stdout, b.stderr)


# --- the bank bench ------------------------------------------------------------------------------


def stimulus(spec: Spec, cycles: int, seed: int) -> list[tuple[int, str, int, int]]:
    """(time ps, 'D'|'R', channel, value), sorted; never on a falling clock edge (check times)."""
    rnd = random.Random(seed)
    ev = [(0, "R", 0, 0)]
    rise = lambda k: PERIOD // 2 + k * PERIOD
    ev.append((rise(2) + rnd.randrange(1, PERIOD // 2), "R", 0, 1))
    k = 4
    while k < cycles - 4:                       # reset episodes: assert anywhere, release anywhere
        if rnd.random() < 0.02:
            t0 = rise(k) + rnd.randrange(1, PERIOD)
            t1 = t0 + rnd.randrange(PERIOD // 4, 4 * PERIOD)
            if rnd.random() < 0.2:
                t1 = rise(t1 // PERIOD)         # released exactly on an edge
            ev += [(t0, "R", 0, 0), (t1, "R", 0, 1)]
            k = t1 // PERIOD + 2
        k += 1
    value = [0] * spec.channels
    for i in range(spec.channels):
        for k in range(cycles):
            if rnd.random() < 0.35:
                t = rise(k) if rnd.random() < 0.05 else rise(k) + rnd.randrange(1, PERIOD)
                value[i] ^= 1
                ev.append((t, "D", i, value[i]))
    ev = [e for e in ev if e[0] % PERIOD != 0 and e[0] < cycles * PERIOD]
    return sorted(ev, key=lambda e: e[0])


def events_text(events) -> str:
    """One line per event for the bench: time (ps), 0 = reset input | 1 = data line, channel, value."""
    return "".join(f"{time} {int(kind == 'D')} {i} {v}\n" for time, kind, i, v in events)


def testbench(spec: Spec, cycles: int) -> str:
    """Reads +events=FILE; prints "C <time> <Q hex>" at every falling CLK edge and "R ..." 1 ps
    after every reset assertion. Verilog-2001, clean under Verilator's default warnings."""
    n, rst = spec.channels, spec.reset_port
    return "\n".join([
        "`timescale 1ps/1ps", "/* verilator lint_off ZERODLY */\t// every computed delay is > 0", "module tb;",
        f"\treg CLK = 1'b0, {rst} = 1'b0;", f"\treg [{n - 1}:0] D = {n}'d0;", f"\twire [{n - 1}:0] Q;",
        "\treg [63:0] t;", "\tinteger fd, kind, ch, v;", "\treg [1023:0] path;",
        f"\t{spec.name} dut (.CLK(CLK), .{rst}({rst}), .D(D), .Q(Q));",
        f"\talways #{PERIOD // 2} CLK = ~CLK;",
        "\talways @(negedge CLK) $display(\"C %0d %h\", $time, Q);",
        f"\talways @(negedge {rst}) begin #1 $display(\"R %0d %h\", $time, Q); end",
        "\tinitial begin",
        "\t\tif (!$value$plusargs(\"events=%s\", path)) $fatal(1, \"no +events=FILE\");",
        "\t\tfd = $fopen(path, \"r\");",
        "\t\tif (fd == 0) $fatal(1, \"cannot open %0s\", path);",
        "\t\twhile ($fscanf(fd, \"%d %d %d %d\\n\", t, kind, ch, v) == 4) begin",
        "\t\t\tif (t > $time) #(t - $time);",
        f"\t\t\tif (kind == 0) {rst} = v[0]; else D[ch] = v[0];",
        "\t\tend",
        f"\t\t#({cycles * PERIOD} - $time);",
        "\t\t$finish;", "\tend", "endmodule", ""])


class Model:
    """Per channel the sets of values of the reset synchroniser and channel stages."""

    def __init__(self, spec: Spec):
        self.spec, self.rv = spec, 0 if spec.reset == "low" else 1
        self.r = [{0}] * spec.resetsync
        self.s = [[{self.rv}] * spec.depth for _ in range(spec.channels)]
        self.rst_b, self.d = 0, [0] * spec.channels

    def assert_reset(self):
        self.r = [{0}] * self.spec.resetsync
        self.s = [[{self.rv}] * self.spec.depth for _ in self.s]

    def edge(self, d_old, d_new, r_old, r_new):
        """A rising clock edge; *_old/_new are the inputs before and after events at this time."""
        rs = self.r[-1]
        if r_old == 0 and r_new == 0:
            r = [{0}] * len(self.r)
        elif r_old == 0:
            r = [{0, 1}] + [{0}] * (len(self.r) - 1)
        else:
            r = [{1}] + self.r[:-1]
        for i, st in enumerate(self.s):
            shifted = [{d_old[i], d_new[i]}] + st[:-1]
            if rs == {0}:
                self.s[i] = [{self.rv}] * len(st)
            elif rs == {1}:
                self.s[i] = shifted
            else:
                self.s[i] = [v | {self.rv} for v in shifted]
        self.r = r

    def q_ok(self, q: int) -> list[int]:
        return [i for i, st in enumerate(self.s) if (q >> i) & 1 not in st[-1]]


def expected_check(spec: Spec, events, lines: list[str], cycles: int) -> tuple[int, list]:
    """Replay the events through the model; compare every printed Q. Returns (checks, mismatches)."""
    m = Model(spec)
    printed = {}
    for ln in lines:
        kind, t, q = ln.split()
        printed[(int(t), kind)] = int(q, 16) if "x" not in q.lower() and "z" not in q.lower() else None
    times = sorted({e[0] for e in events} | {PERIOD // 2 + k * PERIOD for k in range(cycles)} |
                   {k * PERIOD for k in range(1, cycles + 1)} | {t for t, _ in printed})
    by_time: dict[int, list] = {}
    for e in events:
        by_time.setdefault(e[0], []).append(e)
    checks, bad = 0, []
    d, rst = [0] * spec.channels, 0
    for t in times:
        evs = by_time.get(t, [])
        d_new, r_new = list(d), rst
        for _, kind, i, v in evs:
            if kind == "D":
                d_new[i] = v
            else:
                r_new = v
        if t % PERIOD == PERIOD // 2:
            m.edge(d, d_new, rst, r_new)
        if rst == 1 and r_new == 0:
            m.assert_reset()
        d, rst = d_new, r_new
        if rst == 0:
            m.assert_reset()
        for kind in ("C", "R"):
            if (t, kind) in printed:
                checks += 1
                q = printed[(t, kind)]
                wrong = list(range(spec.channels)) if q is None else m.q_ok(q)
                if wrong:
                    bad.append((t, kind, wrong[:4]))
    return checks, bad


def run(spec: Spec, wrapper: Path, models: list[Path], work: Path, cycles: int, seed: int,
        simulator: str = "icarus", jobs: int = 2) -> Result:
    work.mkdir(parents=True, exist_ok=True)
    events = stimulus(spec, cycles, seed)
    (work / "events.txt").write_text(events_text(events))
    (work / "tb.v").write_text(testbench(spec, cycles))
    out = simulate(simulator, [work / "tb.v", wrapper, *models], "tb", work, [f"+events={work / 'events.txt'}"], jobs)
    lines = [ln for ln in out.stdout.splitlines() if ln[:2] in ("C ", "R ")]
    checks, bad = expected_check(spec, events, lines, cycles)
    resets = sum(1 for ln in lines if ln.startswith("R "))
    return Result(sum(1 for e in events if e[0] > 0), checks, resets, bad, out.messages)
