"""The abutment array as a placer makes it: every cell of ours directly between kit cells and
beside every cell of ours, in a placer's orientations, for one pass of the kit's DRC deck.

A placer puts any kit cell beside ours with no tap between and mirrors cells about y (MY beside
R0); rows alternate unflipped (R0 / MY) and flipped (MX / R180) and share their rails. The array
does the same: a tap only at each row end (every cell of ours and of the kit carries its own ties;
the deck's LU.a checks the tie distance), and

* kit neighbours (`neighbours`): every kit cell that is no logic (its LEF class a CORE subclass:
  fillers, decaps, antenna; or no input pin: the ties) and a fixed sample of logic cells, for each
  layer and side the one that comes closest to that edge (`irqsync.kit.edges.kit_scan`) where it
  comes within the layer's space rule;
* each single-height cell X of ours and each neighbour K: a row `K X K X K X K X K`, X in R0 R0 MY
  MY and K in R0 MY R0 MY R0, and the same row flipped (MX / R180): each of X's four orientations
  with K on its left and on its right in both of K's orientations of that row (16 seams);
* each double-height cell D and each K: a row pair, D in R0 R0 MY MY MX MX R180 R180 and K
  alternating in both rows (K of the upper row flipped): 32 seams;
* ours beside ours (`seam_chains`), per cell height: chains in which every pair of side edges of
  those cells (a's left or right edge beside b's left or right edge, a = b included) meets once, in
  R0 / MY pairs.

Every marker is given to the placed cells whose boundary box it touches (`Placed.involved`), so a
cell's verdict counts each seam it stands at; a marker that touches no cell of ours fails the array.
"""
from __future__ import annotations

import bisect
import collections
import re
from dataclasses import dataclass
from pathlib import Path

import klayout.db as db

from irqsync.kit import edges as kedges
from irqsync.kit.rules import KitError, kit_gds, kit_lef, per_kit, site
from irqsync.layout.boundary import boundary

TAP = "irqsync_tap"
SKIP = "~"                       # row entry: the width of the cell named after it, left empty
# a placer's orientations as (rotation in quarter turns, mirrored about x before it)
ORIENT = {"R0": (0, False), "MY": (2, True), "MX": (0, True), "R180": (2, False)}
ROW_MAX_UM = 200.0               # a chain of ours is cut into rows about this long


class Library:
    """Cells copied into one target layout on demand (our GDS files and the kit GDS).

    Each source file is read into its own Layout and copied with copy_tree, so child cells of
    different files never merge by name."""

    def __init__(self, gds_of: dict[str, Path]):
        self.ly = db.Layout()
        self.ly.dbu = 0.001
        self.gds_of = gds_of
        self.cells: dict[str, db.Cell] = {}
        self._kit: db.Layout | None = None
        self.row_h = site().height
        self._box: dict[str, db.DBox] = {}

    def get(self, name: str) -> db.Cell:
        if name not in self.cells:
            if name in self.gds_of:
                src = db.Layout()
                src.read(str(self.gds_of[name]))
            else:
                if self._kit is None:
                    self._kit = db.Layout()
                    self._kit.read(str(kit_gds()))
                src = self._kit
            if not src.has_cell(name):
                raise ValueError(f"cell {name} not found in {self.gds_of.get(name, kit_gds())}")
            if abs(src.dbu - self.ly.dbu) > 1e-12:
                raise ValueError(f"{name}: dbu {src.dbu} differs from {self.ly.dbu}")
            c = self.ly.create_cell(name)
            c.copy_tree(src.cell(name))
            self.cells[name] = c
        return self.cells[name]

    def box(self, name: str) -> db.DBox:
        if name not in self._box:
            self._box[name] = boundary(self.get(name))
        return self._box[name]

    def width(self, name: str) -> float:
        return self.box(name).width()

    def rows(self, name: str) -> int:
        """Rows the cell spans (2 for a double-height cell)."""
        return round(self.box(name).height() / self.row_h)

    def place_row(self, top: db.Cell, names: list[str], x0: float, r: int) -> float:
        """Abut cells by prBoundary in row r, unflipped on even rows and flipped (MX) on odd ones."""
        x = x0
        for n in names:
            x = self.place(top, n, "MX" if r % 2 else "R0", x, r).box.right
        return x

    def place(self, top: db.Cell, name: str, orient: str, x: float, r: int) -> "Placed":
        """Place `name` in `orient` with its boundary's lower left at (x, row r). A single-height
        cell takes R0 / MY on even rows and MX / R180 on odd ones; a double-height cell (VSS
        outside) sits on an even row and its odd neighbour, in any orientation."""
        c = self.get(name)
        rot, mirror = ORIENT[orient]
        tall = self.rows(name) == 2
        if (tall and r % 2) or (not tall and (orient in ("MX", "R180")) != bool(r % 2)):
            raise ValueError(f"{name} in {orient} does not fit row {r} "
                             f"({'double' if tall else 'single'}-height, odd rows flipped)")
        b = self.box(name).transformed(db.DTrans(rot, mirror, 0, 0))
        y = r * self.row_h
        t = db.DTrans(rot, mirror, x - b.left, y - b.bottom)
        top.insert(db.DCellInstArray(c.cell_index(), t))
        return Placed(name, orient, db.DBox(x, y, x + b.width(), y + b.height()))


@dataclass(frozen=True)
class Placed:
    name: str
    orient: str
    box: db.DBox


class Placements:
    """Every placed cell of the array (top frame, um), looked up by the boxes a marker touches."""

    def __init__(self, placed: list[Placed], row_h: float):
        self.row_h = row_h
        self.by_row = collections.defaultdict(list)
        for p in placed:
            for r in range(round(p.box.bottom / row_h), round(p.box.top / row_h)):
                self.by_row[r].append(p)
        for v in self.by_row.values():
            v.sort(key=lambda p: p.box.left)
        self.lefts = {r: [p.box.left for p in v] for r, v in self.by_row.items()}
        self.widest = max((p.box.width() for p in placed), default=0.0)

    def involved(self, box: db.DBox, tol: float = 0.001) -> set[str]:
        """Names of the placed cells whose boundary box touches `box` (within tol um)."""
        out = set()
        b = box.enlarged(tol, tol)
        for r in range(int(b.bottom // self.row_h), int(b.top // self.row_h) + 1):
            v, xs = self.by_row.get(r, []), self.lefts.get(r, [])
            for p in v[bisect.bisect_left(xs, b.left - self.widest):bisect.bisect_right(xs, b.right)]:
                if p.box.touches(b):
                    out.add(p.name)
        return out


# ------------------------------------------------------------------------------ the kit side

@per_kit
def kit_macros() -> dict[str, tuple[str, frozenset]]:
    """{macro: (its LEF CLASS, the directions of its signal pins)} of the kit LEF."""
    path = kit_lef()
    try:
        text = path.read_text()
    except OSError as e:
        raise KitError(f"{path}: cannot read kit LEF ({e.strerror})") from None
    out = {}
    for m in re.finditer(r"^MACRO\s+(\S+)(.*?)^END\s+\1", text, re.S | re.M):
        cls = re.search(r"^\s*CLASS\s+([^;]+);", m.group(2), re.M)
        dirs = {d for pin, body in re.findall(r"^\s*PIN\s+(\S+)(.*?)^\s*END\s+\1", m.group(2), re.S | re.M)
                if not re.search(r"USE\s+(POWER|GROUND)", body)
                for d in re.findall(r"DIRECTION\s+(\w+)", body)}
        out[m.group(1)] = (" ".join(cls.group(1).split()) if cls else "", frozenset(dirs))
    if not out:
        raise KitError(f"{path}: no MACRO found in the kit LEF")
    return out


def is_physical(cls: str, dirs: frozenset) -> bool:
    """A kit cell that is no logic: a CORE subclass (SPACER: fillers and decaps, ANTENNACELL,
    WELLTAP, ...) or a CORE cell without an input pin (the ties, the bus keeper)."""
    return cls.startswith("CORE ") or (cls == "CORE" and "INPUT" not in dirs)


@per_kit
def neighbours() -> tuple[str, ...]:
    """The kit cells placed beside ours: every physical-only CORE cell, then the logic cells that
    set some layer's least distance from some side edge (kit.edges.kit_scan), by name: on the row
    layers always, on a device layer where that least is under the layer's space rule (a kit
    cell further in can meet no shape of ours across the seam: on Cont, Via1 and Metal2 none
    comes that near)."""
    macros, lim = kit_macros(), kedges.limits()
    phys = sorted(n for n, (cls, dirs) in macros.items() if is_physical(cls, dirs))
    logic = sorted({least.cell for lay, sides in kedges.kit_scan().items() for least in sides.values()
                    if least is not None and (lay not in lim or least.distance < lim[lay].space)} - set(phys))
    return tuple(phys + logic)


# ------------------------------------------------------------------------------ the rows

def kit_row(x: str, k: str, flipped: bool) -> list[tuple[str, str]]:
    """K X K X K X K X K: X twice in each orientation of the row, K alternating, so every
    orientation of X meets both orientations of K on both of its sides."""
    a, b = ("MX", "R180") if flipped else ("R0", "MY")
    xs, ks = (a, a, b, b), (a, b, a, b, a)
    return [e for i in range(4) for e in ((k, ks[i]), (x, xs[i]))] + [(k, ks[4])]


def tall_kit_rows(d: str, k: str) -> tuple[list, list]:
    """A row pair for a double-height cell D: K D K D ... in the lower row (D in each of its four
    orientations twice, K alternating R0 / MY) and the upper row (K alternating MX / R180, D's width
    left empty)."""
    ds = ("R0", "R0", "MY", "MY", "MX", "MX", "R180", "R180")
    lower = [e for i, o in enumerate(ds) for e in ((k, ("R0", "MY")[i % 2]), (d, o))] + [(k, "R0")]
    upper = [e for i in range(len(ds)) for e in ((k, ("MX", "R180")[i % 2]), (SKIP + d, ""))] + [(k, "MX")]
    return lower, upper


def _exposed(entry: tuple[str, str], side: str) -> tuple[str, str]:
    """The edge (cell, 'L' | 'R') of an R0 / MY placement that faces `side` ('left' / 'right')."""
    name, o = entry
    return (name, "L" if (side == "left") == (o == "R0") else "R")


def seam(a: tuple[str, str], b: tuple[str, str]) -> tuple:
    """The seam of two abutted placements, left a and right b, as the unordered pair of edges
    that meet (a seam and its mirror image are one configuration)."""
    return tuple(sorted((_exposed(a, "right"), _exposed(b, "left"))))


def seam_chains(cells: list[str]) -> list[list[tuple[str, str]]]:
    """Chains of (cell, R0 | MY) in which every pair of side edges of `cells` meets exactly once:
    a walk that enters each placement through one edge and leaves through the other; at each step
    the unused seam whose far edge has the most unused seams left (then by name), a new chain when
    the exposed edge has none."""
    ends = [(c, s) for c in sorted(cells) for s in "LR"]
    todo = {tuple(sorted((e, f))) for i, e in enumerate(ends) for f in ends[i:]}
    left = collections.Counter()
    for e, f in todo:
        left[e] += 1
        left[f] += 1
    other = lambda e: (e[0], "R" if e[1] == "L" else "L")      # noqa: E731
    place = lambda e: (e[0], "R0" if e[1] == "L" else "MY")   # noqa: E731  (edge e on its left)

    def use(s):
        todo.discard(s)
        left[s[0]] -= 1
        left[s[1]] -= 1

    chains = []
    while todo:
        start = min((e for e in ends if left[e]), key=lambda e: (-left[e], e))
        chain = [(start[0], "MY" if start[1] == "L" else "R0")]        # start exposed on the right
        e = start
        while True:
            cand = [f for f in ends if tuple(sorted((e, f))) in todo]
            if not cand:
                break
            # the far edge's unused seams once {e, f} is used (it is one of them when f is e's twin)
            f = min(cand, key=lambda f: (-(left[other(f)] - (other(f) == e)), f))
            use(tuple(sorted((e, f))))
            chain.append(place(f))
            e = other(f)
        chains.append(chain)
    return chains


def cut(chain: list, width, limit: float = ROW_MAX_UM) -> list[list]:
    """A chain as rows of about `limit` um; each row after the first begins with the last placement
    of the row before it, so no seam is lost."""
    rows, row, w = [], [chain[0]], width(chain[0][0])
    for e in chain[1:]:
        row.append(e)
        w += width(e[0])
        if w >= limit and e is not chain[-1]:
            rows.append(row)
            row, w = [e], width(e[0])
    if len(row) > 1 or not rows:
        rows.append(row)
    return rows


def bands(ours: list[str], rows_of) -> list[tuple[list, list]]:
    """The array as row pairs (even row, odd row), each a list of (cell, orientation) without the
    row-end taps; rows_of(name) gives a cell's height in rows."""
    single = sorted(c for c in ours if rows_of(c) == 1)
    tall = sorted(c for c in ours if rows_of(c) == 2)
    out = []
    for k in neighbours():
        out += [(kit_row(x, k, False), kit_row(x, k, True)) for x in single]
        out += [tall_kit_rows(d, k) for d in tall]
    return out


def pair_bands(ours: list[str], rows_of, width) -> list[tuple[list, list]]:
    """Ours beside ours: the seam chains of each height as row pairs, R0 / MY in the lower row
    (the upper row empty, or a double-height row's empty widths)."""
    out = []
    for h in (1, 2):
        same = sorted(c for c in ours if rows_of(c) == h)
        for chain in seam_chains(same) if same else []:
            out += [(row, [] if h == 1 else [(SKIP + n, "") for n, _ in row]) for row in cut(chain, width)]
    return out


def array_bands(lib: Library, ours: list[str]) -> list[tuple[list, list]]:
    """The whole array as row pairs: every kit neighbour beside each cell of ours, then ours
    beside ours."""
    return bands(ours, lib.rows) + pair_bands(ours, lib.rows, lib.width)


def place_bands(lib: Library, top: db.Cell, pairs: list[tuple[list, list]], y0_rows: int = 0,
                only=None) -> list[Placed]:
    """Place row pair i of PAIRS on rows y0_rows + 2i and the one above (y0_rows even), each row
    with a tap at both ends (when the tap is built); ONLY: the indices placed, the others' rows
    left empty, so a pair sits on the same rows whichever others are placed. Returns every
    placement."""
    if y0_rows % 2:
        raise ValueError("the array starts on an even row")
    have_tap = TAP in lib.gds_of
    placed = []
    for i in (range(len(pairs)) if only is None else only):
        r = y0_rows + 2 * i
        for k, row in enumerate(pairs[i]):
            x = 0.0
            ends = [(TAP, "")] if have_tap and row else []
            for name, orient in ends + row + ends:
                if name.startswith(SKIP):
                    x += lib.width(name[len(SKIP):])
                    continue
                p = lib.place(top, name, orient or ("MX" if (r + k) % 2 else "R0"), x, r + k)
                placed.append(p)
                x = p.box.right
    return placed


def build(lib: Library, top: db.Cell, ours: list[str], y0_rows: int = 0) -> list[Placed]:
    """Place the whole array into `top` from row y0_rows up (even). Returns every placement."""
    return place_bands(lib, top, array_bands(lib, ours), y0_rows)
