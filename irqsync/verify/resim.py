"""Re-simulation check: every arc of every characterised cell, at every corner, simulated again on a
fresh Magic extraction at one fixed (slew, load) point between the table's index points, and its
delay and output transition compared with the Liberty tables' bilinear interpolation there (what
STA does inside a table).

    python -m irqsync.verify.resim [cells...]      # default: every cell with a timing Liberty

The point is the same on every commit: slew at a third of the slew axis, load at half of the load
axis, both in index space (``U_SLEW``, ``U_LOAD``: 73.3 ps and 12.5 fF on our 20/100/400 ps and
1/5/20/100 fF axes), so neither lies on an index point and the check reads the interpolation too.
Arcs are the output pins' CLK -> out (rising_edge: cell_rise and rise_transition from one run,
cell_fall and fall_transition from another) and the async clear / preset arc. The simulations are
irqsync.char.measure's own benches (clk_to_q, clear_arc_worst), not a copy; a transition is their
20-80 % output slew, as written to the Liberty.
"""
from __future__ import annotations

import argparse
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from irqsync.char import bench as B
from irqsync.char import measure as M
from irqsync.extract import extract
from irqsync.paths import ROOT
from irqsync.views.datasheet import parse_liberty

TOL = 0.10                       # within 10 % of the table's interpolated value (the specification's)
U_SLEW, U_LOAD = 1 / 3, 1 / 2     # the fixed point's place on each axis, in index space
DELAYS = ("cell_rise", "cell_fall")
TRANSITIONS = ("rise_transition", "fall_transition")
NS, PF = 1e-9, 1e-12             # Liberty units of the tables (time_unit 1ns, load 1pf)
CORNER_OF = {v: k for k, v in B.LIB_CORNER.items()}   # typ_1p20V_25C -> typ


# ----------------------------------------------------------------------------- Liberty reading
def floats(s: str) -> list[float]:
    return [float(x) for x in s.replace(",", " ").split()]


@dataclass(frozen=True)
class Arc:
    lib: Path
    corner: str                  # typ / slow / fast
    pin: str                     # output pin
    related: str                 # CLK or the async pin
    kind: str                    # rising_edge / clear / preset
    table: str                   # one of DELAYS + TRANSITIONS
    slews: tuple                 # index_1, s
    loads: tuple                 # index_2, F
    values: tuple                # rows over slews, s

    @property
    def label(self) -> str:
        return f"{self.related}->{self.pin} {self.kind} {self.table} {self.corner}"

    def interpolate(self, slew: float, load: float) -> float:
        """Bilinear in (slew, load), as STA inside the table's range."""
        v = np.array(self.values)
        per_slew = [np.interp(load, self.loads, row) for row in v]
        return float(np.interp(slew, self.slews, per_slew))


def arcs(lib: Path, text: str | None = None) -> list[Arc]:
    """Every delay and transition table of the output pins' arcs in LIB; TEXT overrides the file."""
    corner = CORNER_OF.get(lib.stem.split("__")[-1])
    out = []
    sub = lambda g, kind: (h for h in g["groups"] if h["type"] == kind)   # noqa: E731
    for cell in sub(parse_liberty(text if text is not None else lib.read_text()), "cell"):
        for pin in (g for g in sub(cell, "pin") if g["attrs"].get("direction") == "output"):
            for t in sub(pin, "timing"):
                kind = t["attrs"].get("timing_type", "combinational")
                if kind not in ("rising_edge", "clear", "preset"):
                    continue
                for tab in (g for g in t["groups"] if g["type"] in DELAYS + TRANSITIONS):
                    vals = tuple(tuple(x * NS for x in floats(r)) for r in tab["attrs"]["values"])
                    out.append(Arc(lib, corner, pin["args"][0], t["attrs"]["related_pin"], kind, tab["type"],
                                   tuple(x * NS for x in floats(tab["attrs"]["index_1"][0])),
                                   tuple(x * PF for x in floats(tab["attrs"]["index_2"][0])), vals))
    return out


def timing_libs(root: Path = ROOT) -> dict[str, list[Path]]:
    """cell -> its committed Liberty files that hold at least one timing table."""
    out: dict[str, list[Path]] = {}
    for lib in sorted(root.glob("cells/*/*__*.lib")):
        if arcs(lib):
            out.setdefault(lib.name.split("__")[0], []).append(lib)
    return out


# ----------------------------------------------------------------------------- the point
def along(axis: tuple, u: float) -> float:
    """The point at fraction u of the axis in index space."""
    x = u * (len(axis) - 1)
    i = min(int(x), len(axis) - 2)
    return axis[i] + (x - i) * (axis[i + 1] - axis[i])


@dataclass(frozen=True)
class Point:
    arc: Arc
    slew: float
    load: float


def fixed_points(libs: list[Path], tables: tuple = DELAYS) -> list[Point]:
    """The fixed point of every arc (one of TABLES: the delay table names the arc; its transition
    comes from the same run) in every corner's Liberty of a cell."""
    every = sorted((a for lib in libs for a in arcs(lib) if a.table in tables), key=lambda a: (a.lib.name, a.label))
    return [Point(a, along(a.slews, U_SLEW), along(a.loads, U_LOAD)) for a in every]


def partner(p: Point) -> Point:
    """The transition table's point of the same run as P's delay table (cell_rise -> rise_transition)."""
    edge = p.arc.table.removeprefix("cell_")
    same = [a for a in arcs(p.arc.lib) if a.table == f"{edge}_transition" and
            (a.pin, a.related, a.kind) == (p.arc.pin, p.arc.related, p.arc.kind)]
    if len(same) != 1:
        raise KeyError(f"{p.arc.lib.name}: no single {edge}_transition for {p.arc.label}")
    return Point(same[0], p.slew, p.load)


# ----------------------------------------------------------------------------- simulation
def simulate(cell: B.Cell, p: Point) -> dict[str, float]:
    """The arc's delay and output transition (s) from irqsync.char.measure's benches on CELL."""
    a = p.arc
    if a.kind == "rising_edge":
        r = M.clk_to_q(cell, a.corner, int("rise" in a.table), p.slew, p.load)
        return {"delay": r["cq"], "transition": r["tr"]}
    r = M.clear_arc_worst(cell, a.corner, p.slew, p.load)
    return {"delay": r["delay"], "transition": r["tr"]}


def bench_arc(name: str, out: str) -> B.Arc | None:
    """The bench path of a cell with several outputs (bench.ARCS) that drives OUT; None otherwise."""
    return next((a for a in B.ARCS.get(name, ()) if a.out == out), None)


def extracted_cell(name: str, netlist: Path, out: str | None = None) -> B.Cell:
    """A bench Cell read from NETLIST (a fresh extraction) instead of build/pex; OUT picks the arc."""
    return B.Cell(name, arc=bench_arc(name, out), netlist=netlist)


@dataclass
class Verdict:
    point: Point
    sim: float
    table: float

    @property
    def error(self) -> float:
        return (self.sim - self.table) / self.table

    @property
    def ok(self) -> bool:
        return abs(self.error) <= TOL

    def line(self) -> str:
        p = self.point
        return (f"{p.arc.lib.name.split('__')[0]} {p.arc.label} slew {p.slew / NS:.4f} ns load "
                f"{p.load / PF:.5f} pF: simulated {self.sim / NS:.4f} ns, Liberty {self.table / NS:.4f} ns "
                f"({self.error:+.1%}, limit {TOL:.0%}) {'OK' if self.ok else 'FAIL'}")


def judge(p: Point, sim: float, lib_text: str | None = None) -> Verdict:
    """Compare SIM with the Liberty value of P's arc, read again from LIB_TEXT (or its file)."""
    same = [a for a in arcs(p.arc.lib, lib_text) if a.label == p.arc.label]
    if len(same) != 1:
        raise KeyError(f"{p.arc.lib.name}: arc {p.arc.label} not found once")
    return Verdict(p, sim, same[0].interpolate(p.slew, p.load))


def check(name: str, libs: list[Path], netlist: Path, tables: tuple = DELAYS) -> list[tuple[Verdict, float]]:
    """Simulate every fixed point on NETLIST (NAME's extraction); (verdict, simulated value) of
    each delay table and of its transition table from the same run."""
    out = []
    for p in fixed_points(libs, tables):
        sim = simulate(extracted_cell(name, netlist, p.arc.pin), p)
        out += [(judge(p, sim["delay"]), sim["delay"]), (judge(partner(p), sim["transition"]), sim["transition"])]
    return out


def main(argv=None) -> int:
    import tempfile
    ap = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    ap.add_argument("cells", nargs="*")
    a = ap.parse_args(argv)
    libs = timing_libs()
    unknown = [c for c in a.cells if c not in libs]
    if unknown:
        print(f"error: no timing Liberty for {unknown[0]}: choose from {' '.join(sorted(libs))}", file=sys.stderr)
        return 2
    bad = 0
    with tempfile.TemporaryDirectory(prefix="resim_") as td:
        for name in a.cells or sorted(libs):
            for v, _ in check(name, libs[name], extract(name, Path(td) / name)):
                print(v.line())
                bad += not v.ok
    return 1 if bad else 0


if __name__ == "__main__":
    sys.exit(main())
