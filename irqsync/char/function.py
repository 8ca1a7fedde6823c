"""Functional check: a cell's netlist in ngspice against a cycle-accurate model, bit for bit.

Usage::

    python -m irqsync.char.function NETLIST SUBCKT --cell NAME [--corner typ|slow|fast ...]

NETLIST is the hand-written CDL or an extracted .spice (build/pex/); ports are mapped by name.
The vector set is tests/cases/function/<cell>.vec (or, for an _x<n> drive variant, the file of its
family, e.g. irqsync_sync2r.vec; a double-height _x<n>_dh cell too).  Format, one clock cycle per row::

    pins: D RESET_B            # the inputs other than CLK, in column order
    1 L 1 0                    # clk when values...

``clk`` 1: CLK rises at the end of the cycle; 0: the clock is stopped (held low) for this cycle.
``when`` L: the row's inputs change in the clock-low phase, 3T/8 before the edge (T/8 after the
falling edge); H: in the clock-high phase, T/4 after the previous edge.  A change is thus >= 750 ps
(T = 3 ns) from every rising edge, well beyond setup, hold, recovery and removal, and an
asynchronous assertion has >= 1 ns to reach the output.  The outputs are sampled just before each
scheduled rising edge (also when the clock is stopped) and compared with the model;
a model bit that is unknown (X, before the first reset or enough clocks) is not compared, and an
output between 20 % and 80 % of VDD is a mismatch.  The command lists every mismatch (cycle, pin,
level) and exits 1 if there is one.

The model is the reference; the Verilog views must agree with it.  Cells are chains of master/
slave stages sharing the clock: stage 1 samples the data input (a pin, or a tie 0/1), stage i
samples stage i-1; an asynchronous clear or preset forces every stage, with or without a clock.
"""
from __future__ import annotations

import argparse
import re
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path
from typing import Callable, Optional

import numpy as np

from irqsync.char.spice import CORNERS, corner_header, load_subckt, measurements, pwl, run_deck
from irqsync.paths import ROOT

CASES = ROOT / "tests" / "cases" / "function"
PERIOD = 3e-9
RAMP = 50e-12 / 0.6            # 50 ps 20-80 % slew as a full linear ramp
CLOAD = 5e-15
OPTS = ".options method=gear reltol=1e-4 abstol=1e-13 vntol=1e-7"
MAXSTEP = 200e-12
LOW, HIGH = 0.2, 0.8           # logic thresholds as fractions of VDD; between them is invalid

Bit = Optional[int]            # None = unknown (X)


# ----------------------------------------------------------------------------- the model
@dataclass(frozen=True)
class Model:
    """A chain of STAGES flops. DATA: input pin name or a constant 0/1. FORCE: (pin, active
    level, value every stage takes) for the asynchronous clear/preset. OUTPUTS: pin -> function
    of the stage bits (q1..qN), each known bits only."""
    stages: int
    data: str | int
    force: tuple[str, int, int] | None
    outputs: dict[str, Callable[[tuple[int, ...]], int]]
    # per stage after the first: None = the stage before, or an input pin of its own (a cell with
    # two paths sharing one clock, e.g. irqsync_reqack_req's REQ flop beside its ACK chain)
    feeds: tuple[str | None, ...] = ()

    @property
    def inputs(self) -> list[str]:
        pins = [self.data] if isinstance(self.data, str) else []
        return pins + [f for f in self.feeds if f] + ([self.force[0]] if self.force else [])

    def forced(self, values: dict[str, int]) -> bool:
        return bool(self.force) and values[self.force[0]] == self.force[1]

    def step(self, q: list[Bit], values: dict[str, int]) -> list[Bit]:
        """The stages after one rising edge from q, the inputs at VALUES (forced: every stage at
        the forced value)."""
        if self.forced(values):
            return [self.force[2]] * self.stages
        d = values[self.data] if isinstance(self.data, str) else self.data
        fed = [values[f] if f else None for f in self.feeds]
        return [d] + [f if f is not None else prev for f, prev in
                      zip(fed + [None] * (self.stages - 1 - len(fed)), q[:-1])]

    def output(self, q: list[Bit]) -> dict[str, Bit]:
        return {p: (None if None in q else f(tuple(q))) for p, f in self.outputs.items()}

    def walk(self, rows: list["Row"]) -> list[list[Bit]]:
        """The stages just before each row's (scheduled) rising edge, and after the last row."""
        q: list[Bit] = [None] * self.stages
        out = []
        for row in rows:
            if self.forced(row.values):
                q = [self.force[2]] * self.stages
            out.append(q)
            if row.clk:
                q = self.step(q, row.values)
        return out + [q]

    def run(self, rows: list["Row"]) -> list[dict[str, Bit]]:
        """Expected outputs just before each row's (scheduled) rising edge."""
        return [self.output(q) for q in self.walk(rows)[:-1]]


def model_for(cell: str) -> Model:
    """The cycle model of an irqsync logic cell, from its name."""
    last = lambda q: q[-1]  # noqa: E731
    if re.fullmatch(r"irqsync_dff_x\d+", cell):
        return Model(1, "D", None, {"Q": last})
    if cell == "sg13g2_dfrbp_1":          # the kit's reference flop (its CLK power, for the report)
        return Model(1, "D", ("RESET_B", 0, 0), {"Q": last, "Q_N": lambda q: 1 - q[-1]})
    if m := re.fullmatch(r"irqsync_sync(\d)([rs])_x\d+(?:_dh)?", cell):   # _dh: double height
        force = ("RESET_B", 0, 0) if m.group(2) == "r" else ("SET_B", 0, 1)
        return Model(int(m.group(1)), "D", force, {"Q": last})
    if m := re.fullmatch(r"irqsync_rstsync(\d)_l", cell):
        return Model(int(m.group(1)), 1, ("RST_B", 0, 0), {"RST_SYNC_B": last})
    if m := re.fullmatch(r"irqsync_rstsync(\d)_h", cell):
        return Model(int(m.group(1)), 0, ("RST", 1, 1), {"RST_SYNC": last})
    if cell == "irqsync_togglesync":
        return Model(3, "T", ("RESET_B", 0, 0), {"P": lambda q: q[1] ^ q[2]})
    if cell == "irqsync_redge":
        return Model(3, "D", ("RESET_B", 0, 0), {"P": lambda q: q[1] & (1 - q[2])})
    if cell == "irqsync_reqack_req":      # ACK -> q1 -> q2 = ACK_S; SEND -> q3 = REQ
        return Model(3, "ACK", ("RESET_B", 0, 0), {"ACK_S": lambda q: q[1], "REQ": lambda q: q[2]},
                     feeds=(None, "SEND"))
    if cell == "irqsync_reqack_ack":      # REQ -> q1 -> q2 -> q3 = ACK; VALID = q2 & !q3
        return Model(3, "REQ", ("RESET_B", 0, 0), {"ACK": last, "VALID": lambda q: q[1] & (1 - q[2])})
    raise KeyError(f"{cell}: no functional model (not a logic cell)")


# ----------------------------------------------------------------------------- vectors
@dataclass(frozen=True)
class Row:
    clk: int
    when: str
    values: dict[str, int]


def vector_file(cell: str) -> Path:
    for name in (cell, re.sub(r"_x\d+(_dh)?$", "", cell)):
        p = CASES / f"{name}.vec"
        if p.is_file():
            return p
    raise FileNotFoundError(f"no vector set for {cell} in {CASES}")


def read_vectors(path: Path) -> list[Row]:
    pins: list[str] = []
    rows: list[Row] = []
    for n, raw in enumerate(path.read_text().splitlines(), 1):
        line = raw.split("#", 1)[0].split()
        if not line:
            continue
        if line[0] == "pins:":
            pins = line[1:]
            continue
        if len(line) != 2 + len(pins) or line[0] not in "01" or line[1] not in ("L", "H"):
            raise ValueError(f"{path}:{n}: expected 'clk L|H' and {len(pins)} values")
        rows.append(Row(int(line[0]), line[1], dict(zip(pins, map(int, line[2:])))))
    return rows


# ----------------------------------------------------------------------------- the bench
def edge_time(k: int) -> float:
    """Scheduled 50 % time of row k's rising CLK edge."""
    return (k + 1) * PERIOD


def change_time(k: int, when: str) -> float:
    return edge_time(k) - (3 * PERIOD / 8 if when == "L" else 3 * PERIOD / 4)


def sample_time(k: int) -> float:
    return edge_time(k) - RAMP / 2 - 20e-12


def waves(rows: list[Row], vdd: float) -> dict[str, list[tuple[float, float]]]:
    """PWL points of CLK and every input pin."""
    h = RAMP / 2
    clk = [(0.0, 0.0)]
    for k, r in enumerate(rows):
        if r.clk:
            t = edge_time(k)
            clk += [(t - h, 0.0), (t + h, vdd), (t + PERIOD / 2 - h, vdd), (t + PERIOD / 2 + h, 0.0)]
    w = {"CLK": clk}
    for pin in rows[0].values:
        v0 = rows[0].values[pin] * vdd
        pts = [(0.0, v0)]
        for k, r in enumerate(rows[1:], 1):
            v = r.values[pin] * vdd
            if v != pts[-1][1]:
                t = change_time(k, r.when)
                pts += [(t - h, pts[-1][1]), (t + h, v)]
        w[pin] = pts
    return w


@dataclass
class Result:
    cell: str
    corner: str
    compared: int = 0
    mismatches: list[str] = field(default_factory=list)
    timing: dict[str, float] = field(default_factory=dict)


@dataclass
class Bench:
    netlist: str
    subckt: str
    cell: str
    corner: str = "typ"
    vectors: Path | None = None

    def __post_init__(self) -> None:
        self.model = model_for(self.cell)
        self.rows = read_vectors(self.vectors or vector_file(self.cell))
        self.ports, self.body = load_subckt(self.netlist, self.subckt)
        self.vdd = CORNERS[self.corner][1]
        missing = set(self.model.inputs) - set(self.rows[0].values)
        if missing:
            raise ValueError(f"vector set lacks input(s) {sorted(missing)} of {self.cell}")

    def _node(self, port: str) -> str:
        u = port.upper()
        if u in ("VDD", "VSS") or u == "CLK" or u in self.rows[0].values or u in self.model.outputs:
            return u.lower()
        raise ValueError(f"{self.subckt}: port {port} is neither an input, output nor supply "
                         f"of {self.cell}")

    def t_end(self) -> float:
        return edge_time(len(self.rows) - 1) + PERIOD / 4

    def deck(self, maxstep: float = MAXSTEP) -> str:
        srcs = [f"V{p} {p.lower()} 0 PWL({pwl(pts)})" for p, pts in waves(self.rows, self.vdd).items()]
        loads = [f"CL{p} {p.lower()} 0 {CLOAD}" for p in self.model.outputs]
        save = " ".join(f"v({p.lower()})" for p in ["CLK", *self.rows[0].values, *self.model.outputs])
        return "\n".join([
            f"* irqsync functional bench {self.cell} ({self.subckt}) {self.corner}",
            corner_header(self.corner), self.body, OPTS,
            f"VVDD vdd 0 {self.vdd}", "VVSS vss 0 0", *srcs, *loads,
            f"XDUT {' '.join(self._node(p) for p in self.ports)} {self.subckt}",
            f".save {save}", f".tran 10p {self.t_end()!r} 0 {maxstep!r}", ".end", ""])

    def run(self) -> Result:
        """Simulate and compare. A run ngspice aborted early ("timestep too small", seen now and
        then at a PWL ramp) is never compared (its last values would stand for the rest): it is
        run once more with half the maximum step, and is an error if that stops early too."""
        for step in (MAXSTEP, MAXSTEP / 2):
            log, vec = run_deck(self.deck(step), raw=True)
            if "time" not in vec:
                raise RuntimeError(f"ngspice failed ({self.subckt} {self.corner}):\n{log[-3000:]}")
            if vec["time"][-1] >= self.t_end() - PERIOD / 1000:
                return self.compare(vec)
        raise RuntimeError(f"ngspice stopped at {vec['time'][-1] * 1e9:.3f} ns of "
                           f"{self.t_end() * 1e9:.3f} ns ({self.subckt} {self.corner}):\n{log[-1500:]}")

    def level(self, v: float) -> Bit:
        return 1 if v > HIGH * self.vdd else 0 if v < LOW * self.vdd else None

    def compare(self, vec: dict[str, np.ndarray]) -> Result:
        res = Result(self.cell, self.corner)
        t = vec["time"]
        for k, exp in enumerate(self.model.run(self.rows)):
            ts = sample_time(k)
            for pin, e in exp.items():
                if e is None:
                    continue
                v = float(np.interp(ts, t, vec[f"v({pin.lower()})"]))
                res.compared += 1
                if self.level(v) != e:
                    res.mismatches.append(f"cycle {k} pin {pin}: expected {e}, got {v:.3f} V "
                                          f"at {ts * 1e9:.3f} ns")
        res.timing = self.timing(vec)
        return res

    def timing(self, vec: dict[str, np.ndarray]) -> dict[str, float]:
        """Mean 20-80 % output transition times (slew_rise/fall) and delays: clkq_rise/fall from
        the CLK edge, async_rise/fall from an input change (the asynchronous clear/preset), each
        output edge attributed to the latest event before it."""
        t = vec["time"]
        clk_edges = crossings(t, vec["v(clk)"], self.vdd / 2, rising=True)
        fp = self.model.force[0] if self.model.force else None
        changes = np.array([change_time(k, r.when) for k, r in enumerate(self.rows[1:], 1)
                            if fp and r.values[fp] != self.rows[k - 1].values[fp]])
        acc: dict[str, list[float]] = {}
        for pin in self.model.outputs:
            v = vec[f"v({pin.lower()})"]
            for rising in (True, False):
                tag = "rise" if rising else "fall"
                for t50 in crossings(t, v, self.vdd / 2, rising):
                    t20 = last_crossing(t, v, (LOW if rising else HIGH) * self.vdd, t50)
                    t80 = next_crossing(t, v, (HIGH if rising else LOW) * self.vdd, t50)
                    if t20 is not None and t80 is not None:
                        acc.setdefault(f"slew_{tag}", []).append(t80 - t20)
                    cause, delay = latest_event(t50, clk_edges, changes)
                    if cause:
                        acc.setdefault(f"{cause}_{tag}", []).append(delay)
        return {k: float(np.mean(v)) for k, v in acc.items()}


def crossings(t: np.ndarray, v: np.ndarray, level: float, rising: bool) -> np.ndarray:
    """Interpolated times where V crosses LEVEL in the given direction."""
    a, b = v[:-1] - level, v[1:] - level
    idx = np.nonzero((a < 0) & (b >= 0) if rising else (a > 0) & (b <= 0))[0]
    return t[idx] + (t[idx + 1] - t[idx]) * (-a[idx]) / (b[idx] - a[idx])


def latest_event(t50: float, clk_edges: np.ndarray, changes: np.ndarray):
    """('clkq' | 'async' | None, delay) for an output crossing at T50."""
    c = clk_edges[clk_edges < t50]
    a = changes[changes < t50] if changes.size else changes
    tc = c[-1] if c.size else -1.0
    ta = a[-1] if a.size else -1.0
    if max(tc, ta) < 0:
        return None, 0.0
    return ("clkq", t50 - tc) if tc > ta else ("async", t50 - ta)


def last_crossing(t, v, level, before):
    c = np.concatenate([crossings(t, v, level, True), crossings(t, v, level, False)])
    c = c[c <= before]
    return float(c.max()) if c.size else None


def next_crossing(t, v, level, after):
    c = np.concatenate([crossings(t, v, level, True), crossings(t, v, level, False)])
    c = c[c >= after]
    return float(c.min()) if c.size else None



# ----------------------------------------------------------------------------- cells without logic
TIE_LOAD = 10e-6               # DC load on a tie output: far above any gate's leakage


def dc_check(netlist: str, subckt: str, corner: str = "typ", iload: float = TIE_LOAD) -> dict:
    """Tie/tap/fill DC test: the supply current of an unloaded copy (the VDD-VSS leakage path, A)
    and, for a tie cell (port L_HI / L_LO), its output level with ILOAD drawn from it (tie-high)
    or pushed into it (tie-low)."""
    ports, body = load_subckt(netlist, subckt)
    vdd = CORNERS[corner][1]
    tie = next((p for p in ports if p.upper() in ("L_HI", "L_LO")), None)
    other = set(p.upper() for p in ports) - {"VDD", "VSS"} - ({tie.upper()} if tie else set())
    if other:
        raise ValueError(f"{subckt}: unexpected ports {sorted(other)} for a tap/tie/fill cell")

    def inst(name: str, sup: str, out: str) -> str:
        nodes = {"VDD": sup, "VSS": "0"}
        return f"X{name} {' '.join(nodes.get(p.upper(), out) for p in ports)} {subckt}"

    lines = [f"* irqsync DC bench {subckt} {corner}", corner_header(corner), body,
             f"VLEAK vl 0 {vdd}", inst("A", "vl", "nout"), ".meas tran ileak FIND i(vleak) AT=1n"]
    if tie:
        hi = tie.upper() == "L_HI"
        lines += [f"VLOAD vs 0 {vdd}", inst("B", "vs", "out"),
                  f"ILOAD {'out 0' if hi else 'vs out'} {iload!r}",
                  ".meas tran vout FIND v(out) AT=1n"]
    lines += [".tran 10p 1n", ".end", ""]
    log, _ = run_deck("\n".join(lines))
    m = measurements(log)
    if "ileak" not in m:
        raise RuntimeError(f"ngspice failed ({subckt} {corner}):\n{log[-3000:]}")
    res = {"cell": subckt, "corner": corner, "vdd": vdd, "ileak": abs(m["ileak"])}
    if tie:
        res.update(pin=tie, vout=m["vout"], iload=iload)
    return res

def check(netlist: str, subckt: str, cell: str, corner: str = "typ",
          vectors: Path | None = None) -> Result:
    return Bench(str(netlist), subckt, cell, corner, vectors).run()


def report(r: Result) -> str:
    tm = " ".join(f"{k} {v * 1e12:.1f}ps" for k, v in sorted(r.timing.items()))
    head = f"{r.cell} {r.corner}: {r.compared} bits compared, {len(r.mismatches)} mismatches; {tm}"
    return "\n".join([head, *(f"  MISMATCH {m}" for m in r.mismatches)])


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    ap.add_argument("netlist")
    ap.add_argument("subckt")
    ap.add_argument("--cell", help="model/vector set to use (default: SUBCKT)")
    ap.add_argument("--corner", action="append", choices=list(CORNERS))
    ap.add_argument("--vectors", type=Path, help="vector file (default: tests/cases/function/)")
    a = ap.parse_args(argv)
    corners = a.corner or ["typ"]
    with ThreadPoolExecutor(len(corners)) as ex:
        results = list(ex.map(lambda c: check(a.netlist, a.subckt, a.cell or a.subckt, c,
                                              a.vectors), corners))
    for r in results:
        print(report(r))
    return 1 if any(r.mismatches or not r.compared for r in results) else 0


if __name__ == "__main__":
    sys.exit(main())
