"""Kit DRC (run_drc.py) of all our cells in one sheet: each cell alone, and the abutment array.

One deck pass costs ~60 s of fixed overhead whatever the layout size, so every cell goes into a
single sheet GDS: one group per cell (tap | cell | tap), groups stacked with a gap, and below them
the abutment array as a placer makes it (`irqsync.verify.abut`: every cell between kit cells and
beside every cell of ours, in a placer's orientations, no tap between). Each marker of the .lyrdb
is attributed by position: to a group, or to the cells of the array whose boundary it touches.

    python -m irqsync.verify.drc [--mp N] [cells or .gds paths...]
"""
from __future__ import annotations

import argparse
import collections
import os
import subprocess
import sys
import time
from dataclasses import dataclass
from pathlib import Path

import klayout.db as db
import klayout.rdb as rdb

from irqsync.kit.rules import pdk_dir, site
from irqsync.paths import GDS_DIR, ROOT, gds_path
from irqsync.verify import abut
from irqsync.verify.abut import TAP, Library

GAP_UM = 5.0                     # space between groups: well/implant reach 0.3 um past the boundary
ARRAY = "ARRAY"                  # markers of the array that touch no cell of ours
IN_ARRAY = "ARRAY/"              # + cell: markers of the array at that cell's boundary
OWN = "OWN"                      # the array rows a part judges (its neighbour pairs' are the others')


def drc_script() -> Path:
    return pdk_dir() / "libs.tech" / "klayout" / "tech" / "drc" / "run_drc.py"


def kit_python() -> str:
    # run_drc.py / run_lvs.py need the kit's python (klayout.db plus the deck's own imports)
    return os.environ.get("PYTHON_EXE") or sys.executable


def group_of(name: str, have_tap: bool) -> list[str]:
    """tap | cell | tap for a tapless cell; the tap alone; any cell alone if no tap is built yet."""
    if name == TAP or not have_tap:
        return [name]
    return [TAP, name, TAP]


@dataclass(frozen=True)
class Part:
    """One deck pass's share of the sheet: a run of the array's row pairs (`own`), placed with the
    pair on each side of that run (`placed`), so the rows two parts meet at lie in both parts'
    sheets and no seam falls between parts, and the cells placed alone (build_sheet's ALONE). A
    part judges the markers that touch its own rows; a marker wholly inside a neighbour pair is
    that part's."""
    index: int
    count: int
    own: range
    placed: range


def split(weights: list[int], count: int) -> list[Part]:
    """COUNT parts over row pairs of the given WEIGHTS (placements per pair): contiguous runs of
    nearly equal weight, each placed with one neighbour pair on either side."""
    if count < 1:
        raise ValueError(f"parts: {count} (at least 1)")
    total, n = sum(weights), len(weights)
    cuts, acc = [0], 0
    for i, w in enumerate(weights):
        acc += w
        if len(cuts) < count and acc * count >= total * len(cuts) and i + 1 < n:
            cuts.append(i + 1)
    cuts += [n] * (count + 1 - len(cuts))
    return [Part(k, count, range(cuts[k], cuts[k + 1]),
                 range(max(cuts[k] - 1, 0), min(cuts[k + 1] + 1, n)) if cuts[k] < cuts[k + 1] else range(0))
            for k in range(count)]


def sheet_parts(gds_of: dict[str, Path], count: int) -> list[Part]:
    """The sheet of GDS_OF in COUNT parts (split), weighed by the placements of each row pair."""
    lib = Library(gds_of)
    return split([len(a) + len(b) for a, b in abut.array_bands(lib, list(gds_of))], count)


def build_sheet(gds_of: dict[str, Path], out: Path, top_name: str = "irqsync_drc_sheet", array: bool = True,
                part: Part | None = None, pairs: list | None = None, alone=None):
    """Write the sheet GDS; return (the marker-attribution box (um) of every group, the array's
    placements). Every cell of GDS_OF (or of ALONE) stands alone between taps, below the array,
    and every cell of GDS_OF in the abutment array; PART: only its row pairs of the array, each on
    the rows it has in the whole array; PAIRS: other row pairs than the abutment array's. ARRAY is
    the region of every placed pair, OWN the rows the part judges.

    A cell's own markers are told from its seams' by the lone placement: the deep-mode deck
    reports a marker inside a cell when every placement of the cell has it, and the lone one has no
    seam; a cell with no lone placement in the sheet gets its own markers as markers of the array
    at its placements (they fail it all the same)."""
    lib = Library(gds_of)
    top = lib.ly.create_cell(top_name)
    have_tap = TAP in gds_of
    h = site().height
    regions: dict[str, db.DBox] = {}
    y = -GAP_UM
    for name in (gds_of if alone is None else [n for n in gds_of if n in alone]):
        row = group_of(name, have_tap)
        sub = lib.ly.create_cell(f"grp_{name}")
        x1 = lib.place_row(sub, row, 0.0, 0)
        y -= lib.rows(name) * h
        top.insert(db.DCellInstArray(sub.cell_index(), db.DTrans(0.0, y)))
        regions[name] = db.DBox(0, y, x1, y + lib.rows(name) * h).enlarged(GAP_UM / 2, GAP_UM / 2)
        y -= GAP_UM
    placed = abut.Placements([], h)
    if array:
        arr = lib.ly.create_cell("grp_array")
        pairs = abut.array_bands(lib, list(gds_of)) if pairs is None else pairs
        own = range(len(pairs)) if part is None else part.own
        chosen = own if part is None else part.placed
        ps = abut.place_bands(lib, arr, pairs, 0, chosen)
        top.insert(db.DCellInstArray(arr.cell_index(), db.DTrans()))
        box = db.DBox()
        for p in ps:
            box += p.box
        regions[ARRAY] = box.enlarged(GAP_UM / 2, GAP_UM / 2)
        # the rows this part judges: its own pairs' rows, out to the array's edge where no
        # neighbour pair lies beyond them
        lo = own.start * 2 * h if own.start > chosen.start else regions[ARRAY].bottom
        hi = own.stop * 2 * h if own.stop < chosen.stop else regions[ARRAY].top
        regions[OWN] = db.DBox(regions[ARRAY].left, lo, regions[ARRAY].right, hi)
        placed = abut.Placements(ps, h)
    out.parent.mkdir(parents=True, exist_ok=True)
    lib.ly.write(str(out))
    return regions, placed


def run_drc(gds: Path, top: str, run_dir: Path, mp: int, tables: tuple[str, ...] = ()) -> Path:
    """Run the kit deck once (no density: a single cell can never meet global density) on MP
    cores: MP rule tables at a time, each KLayout run told MP threads (the deck's --density_thr
    sets every table's thread count; its default is every core of the machine, not those we
    have); TABLES: only those rule tables of the deck (e.g. 'metal1'), else all."""
    run_dir.mkdir(parents=True, exist_ok=True)
    for old in run_dir.glob("*.lyrdb"):
        old.unlink()
    cmd = [kit_python(), str(drc_script()), f"--path={gds}", f"--topcell={top}",
           f"--run_dir={run_dir}", f"--mp={mp}", f"--density_thr={mp}", "--no_density",
           *(f"--table={x}" for x in tables)]
    p = subprocess.run(cmd, capture_output=True, text=True)
    (run_dir / "run_drc.out").write_text(p.stdout + p.stderr)
    dbs = sorted(run_dir.glob(f"{gds.stem}_{top}_full.lyrdb")) or sorted(run_dir.glob("*.lyrdb"))
    if not dbs:  # exit 1 also means "violations", so the missing report is the real failure sign
        raise RuntimeError(f"run_drc.py wrote no .lyrdb (rc {p.returncode}); see {run_dir}/run_drc.out")
    return dbs[0]


def _to_top(r: rdb.ReportDatabase, cell_id: int, box: db.DBox) -> list[db.DBox]:
    """Deep-mode markers live in the frame of the cell they were found in: walk the references
    up to the top cell (a cell placed n times gives n boxes)."""
    refs = list(r.cell_by_id(cell_id).each_reference())
    if not refs:
        return [box]
    return [q for ref in refs for q in _to_top(r, ref.parent_cell_id, box.transformed(ref.trans))]


def markers(lyrdb: Path) -> list[tuple[str, str, list[db.DBox]]]:
    """(rule, rdb cell name, marker boxes in the top frame) for every item of the report."""
    r = rdb.ReportDatabase("")
    r.load(str(lyrdb))
    out = []
    for it in r.each_item():
        rule = r.category_by_id(it.category_id()).name()
        box = db.DBox()
        for v in it.each_value():
            for g in ("polygon", "box", "edge", "edge_pair", "path"):
                if getattr(v, f"is_{g}")():
                    box += getattr(v, g)().bbox()
        boxes = [] if box.empty() else _to_top(r, it.cell_id(), box)
        out.append((rule, r.cell_by_id(it.cell_id()).name(), boxes))
    return out


def in_array(boxes, regions: dict[str, db.DBox], placed: abut.Placements | None, ours) -> frozenset | None:
    """The cells of ours (`ours`) whose boundary a marker of the array touches; None for a marker
    outside the array."""
    if placed is None or ARRAY not in regions or not any(regions[ARRAY].contains(b.center()) for b in boxes):
        return None
    return frozenset(n for b in boxes for n in placed.involved(b)) & frozenset(ours)


def judged(boxes, regions: dict[str, db.DBox]) -> bool:
    """Whether this sheet judges a marker: anything outside the array, and in the array whatever
    touches the rows it owns (a part's neighbour pairs are judged by their own part)."""
    inside = ARRAY in regions and any(regions[ARRAY].contains(b.center()) for b in boxes)
    return not inside or OWN not in regions or any(regions[OWN].touches(b) for b in boxes)


def attribute(marks, regions: dict[str, db.DBox], placed: abut.Placements | None = None,
              ours=frozenset()) -> dict[str, collections.Counter]:
    """Counter of rules per group. A marker found inside one of our cells (it is placed in many
    groups) counts once, for that cell; one in the array counts for each cell of ours whose
    boundary it touches (key IN_ARRAY + cell), or for ARRAY when it touches none; others go to
    the group holding the marker, else 'SHEET'."""
    per = {n: collections.Counter() for n in regions if n != OWN}
    for rule, cell, boxes in marks:
        if cell in per and cell != ARRAY:
            per[cell][rule] += 1
            continue
        if not judged(boxes, regions):
            continue
        hit = in_array(boxes, regions, placed, ours)
        if hit is not None:
            for n in sorted(hit) or [ARRAY]:
                per.setdefault(n if n == ARRAY else IN_ARRAY + n, collections.Counter())[rule] += 1
            continue
        owner = next((n for n, b in regions.items() if n != OWN and any(b.contains(x.center()) for x in boxes)),
                     "SHEET")
        per.setdefault(owner, collections.Counter())[rule] += 1
    return per


def find_gds(args: list[str]) -> dict[str, Path]:
    """Cell names or .gds paths -> {top name: gds}; default: every build/gds/irqsync_*.gds.
    The tap is always added when built, since every group needs it."""
    paths = [Path(a) if a.endswith(".gds") else gds_path(a) for a in args] \
        or sorted(GDS_DIR.glob("irqsync_*.gds"))
    gds_of = {p.stem: p for p in paths}
    if TAP not in gds_of and gds_path(TAP).exists():
        gds_of = {TAP: gds_path(TAP), **gds_of}
    for p in gds_of.values():
        if not p.exists():
            raise SystemExit(f"{p}: not found")
    return gds_of


def check(gds_of: dict[str, Path], mp: int, run_dir: Path, array: bool = True, part: Part | None = None,
          tables: tuple[str, ...] = (), pairs: list | None = None, alone=None):
    """One deck pass on the sheet (PART: that share of it; TABLES: only those rule tables; PAIRS:
    row pairs in place of the abutment array's; ALONE: the cells placed alone, default all) ->
    ({group: Counter(rule: n)}, lyrdb path, [(rule, the cells of ours it touches) for every
    marker of the array that the sheet judges])."""
    sheet = run_dir / "irqsync_drc_sheet.gds"
    regions, placed = build_sheet(gds_of, sheet, array=array, part=part, pairs=pairs, alone=alone)
    lyrdb = run_drc(sheet, "irqsync_drc_sheet", run_dir, mp, tables)
    ours = set(gds_of)
    marks = markers(lyrdb)
    touches = [(rule, hit) for rule, cell, boxes in marks if cell not in regions and judged(boxes, regions)
               and (hit := in_array(boxes, regions, placed, ours)) is not None]
    return attribute(marks, regions, placed, ours), lyrdb, touches


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--mp", type=int, default=os.cpu_count())
    ap.add_argument("--run_dir", type=Path, default=ROOT / "build" / "drc")
    ap.add_argument("--no_array", action="store_true", help="skip the abutment array")
    ap.add_argument("cells", nargs="*")
    a = ap.parse_args(argv)
    gds_of = find_gds(a.cells)
    if not gds_of:
        print(f"no cells in {GDS_DIR}", file=sys.stderr)
        return 1
    t0 = time.time()
    per, lyrdb, _ = check(gds_of, a.mp, a.run_dir, array=not a.no_array)
    for name, c in per.items():
        rules = " ".join(f"{k}:{v}" for k, v in sorted(c.items()))
        print(f"DRC  {name}  {sum(c.values())} errors" + (f" [{rules}]" if c else ""))
    total = sum(sum(c.values()) for c in per.values())
    print(f"# {total} errors, {time.time() - t0:.0f} s, report {lyrdb}")
    return 1 if total else 0


if __name__ == "__main__":
    sys.exit(main())
