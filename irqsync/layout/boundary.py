"""A cell's placement box: its prBoundary, by which cells abut (never by their bounding box).

Read by everything that places or sizes a built cell: the macro tiler, the Liberty area, and the
checks that abut cells (DRC array, LVS harness and batch).
"""
from __future__ import annotations

import klayout.db as db

from irqsync.kit.rules import layer


def boundary(cell: db.Cell) -> db.DBox:
    """Placement box of a cell: its prBoundary (cells abut by it, never by bbox)."""
    ly = cell.layout()
    li = ly.find_layer(*layer("prBoundary", "boundary"))
    box = cell.dbbox_per_layer(li) if li is not None else db.DBox()
    if box.empty():
        raise ValueError(f"cell {cell.name}: no prBoundary shape")
    return box
