"""Is any of our cells a copy of a kit cell? XOR of Activ, GatPoly and Metal1 against every kit cell.

Each layer region is moved by -p1 of the cell's prBoundary box (or of the union of the three
layers when there is no boundary), so a copy placed elsewhere still compares equal. Mirrored
variants are not compared.

    python -m irqsync.verify.xor [cells or .gds paths...]
"""
from __future__ import annotations

import argparse
import functools
import sys
from pathlib import Path

import klayout.db as db

from irqsync.kit.rules import kit_gds, layer, per_kit
from irqsync.paths import GDS_DIR, gds_path

LAYERS = ("Activ", "GatPoly", "Metal1")


def _regions(ly: db.Layout, cell: db.Cell) -> tuple[db.Region, ...]:
    """Merged, normalised regions of LAYERS. The caller keeps `ly` alive: a Region built from
    begin_shapes_rec of a Layout that is garbage-collected comes back silently empty."""
    regs = []
    for name in LAYERS:
        li = ly.find_layer(*layer(name))
        regs.append(db.Region(cell.begin_shapes_rec(li)).merged() if li is not None else db.Region())
    bi = ly.find_layer(*layer("prBoundary", "boundary"))
    box = cell.bbox_per_layer(bi) if bi is not None else db.Box()
    if box.empty():
        box = functools.reduce(lambda a, r: a + r.bbox(), regs, db.Box())
    dx, dy = (-box.left, -box.bottom) if not box.empty() else (0, 0)
    return tuple(r.moved(dx, dy) for r in regs)


@per_kit
def _kit() -> tuple[db.Layout, dict[str, tuple[db.Region, ...]]]:
    """Kit regions, computed once; the Layout is returned with them so it stays alive."""
    ly = db.Layout()
    ly.read(str(kit_gds()))
    return ly, {c.name: _regions(ly, c) for c in ly.each_cell()}


def xor_against_kit(gds, top: str) -> tuple[str | None, str, float]:
    """(name of an identical kit cell or None, closest kit cell, its total XOR area in um2)."""
    ly = db.Layout()
    ly.read(str(gds))
    if not ly.has_cell(top):
        raise ValueError(f"{gds}: no cell {top}")
    mine = _regions(ly, ly.cell(top))
    kly, kit = _kit()
    um2 = kly.dbu ** 2
    if abs(ly.dbu - kly.dbu) > 1e-12:
        raise ValueError(f"{gds}: dbu {ly.dbu} differs from the kit's {kly.dbu}")
    best, best_area, equal = "", float("inf"), None
    for name, theirs in kit.items():
        areas = [(a ^ b).area() * um2 for a, b in zip(mine, theirs)]
        if all(x == 0 for x in areas):
            equal = equal or name
        if sum(areas) < best_area:
            best, best_area = name, sum(areas)
    return equal, best, best_area


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("cells", nargs="*")
    a = ap.parse_args(argv)
    paths = [Path(c) if c.endswith(".gds") else gds_path(c) for c in a.cells] \
        or sorted(GDS_DIR.glob("irqsync_*.gds"))
    if not paths:
        print(f"no cells in {GDS_DIR}", file=sys.stderr)
        return 1
    bad = 0
    for p in paths:
        equal, best, area = xor_against_kit(p, p.stem)
        bad += equal is not None
        print(f"XOR  {p.stem}  " + (f"EQUAL to {equal}" if equal else
                                    f"OK (closest kit cell {best}, min diff area {area:.3f} um2)"))
    return 1 if bad else 0


if __name__ == "__main__":
    sys.exit(main())
