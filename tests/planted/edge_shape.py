"""Deliberate test bug: moves the shape of one layer that comes nearest one side edge of a cell
until it lies a given distance from that edge. Below the layer's edge limit (irqsync.kit.edges) it
breaks the edge rule; 0.05 um on GatPoly is under half of Gat.b, so the cell fails beside its own
mirror image and beside kit cells whose GatPoly comes within Gat.b - 0.05 um of their edge.

The tests apply it to a copy of a built cell's GDS; nothing in the product reads this file.
"""
from __future__ import annotations

from pathlib import Path

import klayout.db as db

from irqsync.kit import rules


def move_nearest(src: Path, dst: Path, top: str, layer: str, side: str, distance: float) -> float:
    """Write to dst the cell `top` of src with the `layer` shape nearest the `side` ('left' /
    'right') edge moved in x to `distance` um from it; shapes that run the full width (rails, tie
    strips) are left alone. Returns the shape's distance before the move, um."""
    ly = db.Layout()
    ly.read(str(src))
    cell = ly.cell(top)
    edge = cell.bbox_per_layer(ly.find_layer(*rules.layer("prBoundary", "boundary")))
    li = ly.find_layer(*rules.layer(layer))
    shapes = [s for s in cell.shapes(li).each()
              if not (s.bbox().left <= edge.left and s.bbox().right >= edge.right)]
    if side == "right":
        s = max(shapes, key=lambda s: s.bbox().right)
        before = edge.right - s.bbox().right
    else:
        s = min(shapes, key=lambda s: s.bbox().left)
        before = s.bbox().left - edge.left
    d = round(distance / ly.dbu)
    dx = before - d if side == "right" else d - before
    s.transform(db.Trans(dx, 0))
    ly.write(str(dst))
    return before * ly.dbu
