"""The list of figures and gates not yet met (reports/not_met.md, issue 14): read it, print it (the
end of .ci/run), count its rows (make release), and compute the one figure the list is held to by
tests/test_notmet.py: each clocked cell's clock-to-Q from its committed Liberty against the kit flop's.

    python -m irqsync.notmet            # print the list
    python -m irqsync.notmet --clkq     # the clock-to-Q rows the committed Liberty calls for

Clock-to-Q: slow corner, 100 ps clock slew, bilinear in the cell_rise/cell_fall tables of the
CLK->output rising_edge arcs, the worst of rise and fall over every output; `_x1` (and single-drive)
cells at 10 fF against the kit Liberty's sg13g2_dfrbpq_1, `_x2` cells at 20 fF against
sg13g2_dfrbpq_2 (issue 17, point 2: "no worse than").
"""
from __future__ import annotations

import argparse
import re
import sys
from dataclasses import dataclass
from pathlib import Path

from irqsync.paths import ROOT   # standard library only: the printer runs on a bare python

LIST = ROOT / "reports" / "not_met.md"
CELLS = ROOT / "cells"

FIGURE = "clock-to-Q"
CORNER = "slow_1p08V_125C"
SLEW = 0.1e-9                                # s
KIT_FLOP = {1: ("sg13g2_dfrbpq_1", 10e-15), 2: ("sg13g2_dfrbpq_2", 20e-15)}   # drive -> (flop, load)
TOL_PS = 0.005                               # half the 0.01 ps the list prints
DELAYS = ("cell_rise", "cell_fall")


# ----------------------------------------------------------------------------- the list
def split_row(line: str) -> list[str]:
    """Cells of a Markdown table line; `\\|` is a literal bar inside a cell."""
    return [c.strip().replace("\\|", "|") for c in re.split(r"(?<!\\)\|", line.strip())[1:-1]]


def table_span(text: str) -> tuple[int, int]:
    """(first, end) line indices of the first Markdown table in TEXT: its header line and one past
    its last row; (0, 0) without a table."""
    lines = text.splitlines()
    for i, ln in enumerate(lines[:-1]):
        if ln.startswith("|") and re.fullmatch(r"\|(\s*:?-+:?\s*\|)+", lines[i + 1].strip()):
            end = i + 2
            while end < len(lines) and lines[end].startswith("|"):
                end += 1
            return i, end
    return 0, 0


def table_rows(text: str) -> list[dict[str, str]]:
    """The first table's rows as {header: cell}."""
    lines = text.splitlines()
    first, end = table_span(text)
    if first == end:
        return []
    head = split_row(lines[first])
    return [dict(zip(head, split_row(ln))) for ln in lines[first + 2:end]]


def count(text: str) -> int:
    first, end = table_span(text)
    return max(end - first - 2, 0)


def first_number(s: str) -> float:
    m = re.search(r"-?\d+(?:\.\d+)?", s)
    if not m:
        raise ValueError(f"no number in {s!r}")
    return float(m.group())


# ----------------------------------------------------------------------------- clock-to-Q
@dataclass(frozen=True)
class Clkq:
    measured: float              # ps, the cell's worst CLK->output delay
    target: float                # ps, the kit flop's at the same point
    kit: str                     # the kit flop
    load: float                  # F

    @property
    def missed(self) -> bool:
        return self.measured > self.target


def drive(cell: str) -> int:
    return 2 if re.search(r"_x2(?:_|$)", cell) else 1


def cell_group(text: str, name: str) -> str:
    """The `cell (NAME) { ... }` group of a Liberty text."""
    i = text.index(f"cell ({name})")
    depth = 0
    for k in range(text.index("{", i), len(text)):
        depth += {"{": 1, "}": -1}.get(text[k], 0)
        if depth == 0:
            return text[i:k + 1]
    raise ValueError(f"cell ({name}): unbalanced braces")


def clkq_ps(lib_text: str, load: float, slew: float = SLEW) -> float | None:
    """Worst CLK->output rising_edge delay (ps) of the first cell in LIB_TEXT, or None without one."""
    # imported here: the printer at the end of .ci/run must run on a bare python, even when the
    # build (numpy, the benches) is broken
    from irqsync.verify.resim import arcs
    delays = [a.interpolate(slew, load) for a in arcs(Path("-"), lib_text)
              if a.kind == "rising_edge" and a.table in DELAYS]
    return max(delays) * 1e12 if delays else None


def kit_lib(corner: str = CORNER) -> Path:
    from irqsync.kit.rules import stdcell_dir
    return stdcell_dir() / "lib" / f"sg13g2_stdcell_{corner}.lib"


def kit_clkq_ps(kit_text: str, flop: str, load: float) -> float:
    return clkq_ps("library (kit) {\n" + cell_group(kit_text, flop) + "\n}\n", load)


def clkq_figures(cells_dir: Path = CELLS, kit_text: str | None = None) -> dict[str, Clkq]:
    """cell -> its clock-to-Q figure, for every cell whose committed slow Liberty has a clock arc."""
    kit_text = kit_lib().read_text() if kit_text is None else kit_text
    targets = {d: (f, load, kit_clkq_ps(kit_text, f, load)) for d, (f, load) in KIT_FLOP.items()}
    out = {}
    for lib in sorted(cells_dir.glob(f"*/*__{CORNER}.lib")):
        cell = lib.name.split("__")[0]
        flop, load, target = targets[drive(cell)]
        ps = clkq_ps(lib.read_text(), load)
        if ps is not None:
            out[cell] = Clkq(ps, target, flop, load)
    return out


def clkq_row(cell: str, f: Clkq) -> str:
    """The list's row for a cell that misses the target."""
    return (f"| {FIGURE} | {cell} | {CORNER}, CLK slew {SLEW * 1e12:.0f} ps, {f.load * 1e15:.0f} fF "
            f"| {f.measured:.2f} ps ({f.measured / f.target:.2f}x) "
            f"| <= {f.target:.2f} ps ({f.kit}, kit Liberty) "
            f"| `python -m irqsync.notmet --clkq` (committed Liberty, bilinear) | 17 |")


def check_clkq(rows: list[dict[str, str]], figs: dict[str, Clkq], tol: float = TOL_PS) -> list[str]:
    """What is wrong with the list's clock-to-Q rows: a missing cell without a row, a row for a cell
    that meets the target or has no clock arc, a measured value or target off by more than TOL ps."""
    listed = {r["cell(s)"]: r for r in rows if r.get("figure or gate") == FIGURE}
    problems = []
    for cell, f in sorted(figs.items()):
        r = listed.get(cell)
        if f.missed and r is None:
            problems.append(f"no row for {cell}, which misses the target; add:\n{clkq_row(cell, f)}")
        elif r is not None and not f.missed:
            problems.append(f"{cell} meets the target ({f.measured:.1f} <= {f.target:.1f} ps): "
                            "remove its row")
        elif r is not None:
            for col, want in (("measured", f.measured), ("target", f.target)):
                got = first_number(r[col])
                if abs(got - want) > tol:
                    problems.append(f"{cell}: {col} {got} ps listed, {want:.2f} ps computed; the row is:\n"
                                    f"{clkq_row(cell, f)}")
    problems += [f"row for {c}, which has no clock-to-Q in a committed {CORNER} Liberty"
                 for c in sorted(set(listed) - set(figs))]
    return problems


# ----------------------------------------------------------------------------- command line
def main(argv=None) -> int:
    ap = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    ap.add_argument("--clkq", action="store_true", help="print the clock-to-Q rows the Liberty calls for")
    ap.add_argument("--list", type=Path, default=LIST)
    a = ap.parse_args(argv)
    if a.clkq:
        for cell, f in clkq_figures().items():
            if f.missed:
                print(clkq_row(cell, f))
        return 0
    if not a.list.is_file():
        print(f"error: {a.list} missing: the list of figures not yet met", file=sys.stderr)
        return 2
    text = a.list.read_text()
    first, end = table_span(text)
    shown = a.list.relative_to(ROOT) if a.list.is_absolute() and a.list.is_relative_to(ROOT) else a.list
    print(f"\n=== {count(text)} figures or gates not yet met ({shown}) ===")
    print("\n".join(text.splitlines()[first:end]))
    return 0


if __name__ == "__main__":
    sys.exit(main())
