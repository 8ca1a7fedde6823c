"""Re-simulation check (issue 7, step 7): one timing table per characterised cell, at a slew/load
point chosen from the commit hash, simulated again on a fresh Magic extraction and compared with
the Liberty table's bilinear interpolation (what STA does inside the table).

    python -m irqsync.verify.resim [--seed SHA] [cells...]    # default: every cell with a timing Liberty

The point differs from commit to commit: corner, arc and the (slew, load) position inside the
table's range are drawn from sha256("<commit>:<cell>"). Arcs are the delay and transition tables
of the output pin: CLK -> out (cell_rise / cell_fall / rise_transition / fall_transition,
timing_type rising_edge) and the async clear / preset arc. The simulations are
irqsync.char.measure's own benches (clk_to_q, clear_arc_worst), not a copy; a transition is their
20-80 % output slew, as written to the Liberty.
"""
from __future__ import annotations

import argparse
import hashlib
import os
import subprocess
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from irqsync.char import bench as B
from irqsync.char import measure as M
from irqsync.verify import pex
from irqsync.verify.drc import ROOT
from irqsync.views.datasheet import parse_liberty

TOL = 0.10                       # issue 7: within 10 % of the table's interpolated value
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
def commit(root: Path = ROOT) -> str:
    """The seed: $IRQSYNC_RESIM_SEED if set (to replay a run), else `git rev-parse HEAD`."""
    if os.environ.get("IRQSYNC_RESIM_SEED"):
        return os.environ["IRQSYNC_RESIM_SEED"]
    return subprocess.run(["git", "rev-parse", "HEAD"], cwd=root, capture_output=True, text=True,
                          check=True).stdout.strip()


def fractions(seed: str, cell: str, n: int) -> list[float]:
    """n numbers in [0, 1) from sha256(seed:cell): a different draw per commit and per cell."""
    h = hashlib.sha256(f"{seed}:{cell}".encode()).digest()
    return [int.from_bytes(h[4 * i:4 * i + 4], "big") / 2 ** 32 for i in range(n)]


def along(axis: tuple, u: float) -> float:
    """The point at fraction u of the axis in index space: every interval is as likely."""
    x = u * (len(axis) - 1)
    i = min(int(x), len(axis) - 2)
    return axis[i] + (x - i) * (axis[i + 1] - axis[i])


@dataclass(frozen=True)
class Point:
    arc: Arc
    slew: float
    load: float


def choose(cell: str, libs: list[Path], seed: str, tables: tuple = DELAYS + TRANSITIONS) -> Point:
    """The arc (over every corner's Liberty, one of TABLES) and the (slew, load) of this commit for CELL."""
    every = sorted((a for lib in libs for a in arcs(lib) if a.table in tables), key=lambda a: (a.lib.name, a.label))
    ua, us, ul = fractions(seed, cell, 3)
    arc = every[int(ua * len(every))]
    return Point(arc, along(arc.slews, us), along(arc.loads, ul))


# ----------------------------------------------------------------------------- simulation
def simulate(cell: B.Cell, p: Point) -> float:
    """The arc's delay or output transition (s) from irqsync.char.measure's benches on CELL."""
    a = p.arc
    slew = a.table in TRANSITIONS
    if a.kind == "rising_edge":
        r = M.clk_to_q(cell, a.corner, int("rise" in a.table), p.slew, p.load)
        return r["tr" if slew else "cq"]
    return M.clear_arc_worst(cell, a.corner, p.slew, p.load)["tr" if slew else "delay"]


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


def check(name: str, libs: list[Path], seed: str, pex_dir: Path,
          tables: tuple = DELAYS + TRANSITIONS) -> tuple[Verdict, float]:
    """Extract NAME into PEX_DIR, simulate this commit's point; (verdict, simulated value)."""
    p = choose(name, libs, seed, tables)
    sim = simulate(extracted_cell(name, pex.extract(name, pex_dir), p.arc.pin), p)
    return judge(p, sim), sim


def main(argv=None) -> int:
    import tempfile
    ap = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    ap.add_argument("--seed", help="commit hash to draw the points from (default: HEAD)")
    ap.add_argument("cells", nargs="*")
    a = ap.parse_args(argv)
    libs = timing_libs()
    seed = a.seed or commit()
    bad = 0
    with tempfile.TemporaryDirectory(prefix="resim_") as td:
        for name in a.cells or sorted(libs):
            v, _ = check(name, libs[name], seed, Path(td))
            print(v.line())
            bad += not v.ok
    return 1 if bad else 0


if __name__ == "__main__":
    sys.exit(main())
