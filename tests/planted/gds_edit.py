"""Deliberate test bugs in a copy of a cell's layout (those not in layout.py): a pin net's Metal1
cut to a strip one minimum width wide (breaks Via1 access to the pin), a rail label of the
double-height cell renamed (breaks its rails), an NWell edge drawn where an unmirrored upper row
would have it (breaks the double-height cell's row mirroring), a rectangle on a layer above
Metal1, or on the Metal2 pin purpose, in a single-height cell (breaks the Metal1-only rule; on
Metal1 itself it breaks nothing), one shape on a layer moved by one database unit (breaks the
cell's geometry fingerprint), and a Metal2 island a short distance inside the cell's VSS edge
(breaks M2.b across a VSS seam where two such cells meet, one row above the other).

Each recipe edits the given klayout Layout and cell in place (the tests work on a Layout read from
a GDS and, where they write it, write it elsewhere, never over the source file). Layers come from
the kit.

The tests apply them to copies; nothing in the product reads this file.
"""
from __future__ import annotations

import klayout.db as db

from irqsync.kit import facts as kfacts
from irqsync.kit import rules
from irqsync.layout.canvas import rows
from irqsync.verify import grid
from irqsync.verify.grid import pin_shapes


def trim_pin_metal1(ly: db.Layout, c: db.Cell, pin: str) -> None:
    """Deliberate test bug: the Metal1 of PIN's net kept only inside a band one M1.a wide (a column
    at the pin shape's left edge if the pin is taller than wide, else a row at its bottom edge);
    the cell is flattened and its Metal1 redrawn merged. Breaks Via1 access to the pin."""
    li = ly.find_layer(*rules.layer("Metal1"))
    m1 = db.Region(c.begin_shapes_rec(li)).merged()
    reg = pin_shapes(ly, c)[pin]
    b = reg.bbox()
    own = m1.interacting(reg)
    big = 10 ** 7
    w = round(rules.rule("M1_a") / ly.dbu)
    band = db.Box(b.left, -big, b.left + w, big) if b.height() > b.width() else \
        db.Box(-big, b.bottom, big, b.bottom + w)
    c.flatten(True)
    c.shapes(li).clear()
    c.shapes(li).insert((m1 - own) + (own & db.Region(band)))


def relabel_rail(ly: db.Layout, c: db.Cell, row_line: int, new: str) -> None:
    """Deliberate test bug: the rail label(s) on row line ROW_LINE (0, 1, 2: in row heights from
    the bottom) renamed NEW; breaks the double-height cell's rails (VSS outside, VDD in the
    middle)."""
    h = round(rows().height / ly.dbu)
    li = ly.find_layer(*rules.layer("Metal1", "text"))
    for s in list(c.shapes(li).each()):
        t = s.text
        if t.string in grid.RAILS and t.y == row_line * h:
            s.text = db.Text(new, t.trans)


def unmirrored_upper_nwell(ly: db.Layout, c: db.Cell) -> None:
    """Deliberate test bug: an NWell box 1 um wide added from the height where an unmirrored upper
    row would have its NWell top edge up to 1 um below the cell's top; breaks the double-height
    cell's row mirroring."""
    f = grid.kfacts.measure()
    li = ly.find_layer(*rules.layer("NWell"))
    h = round(rows().height / ly.dbu)
    c.shapes(li).insert(db.DBox(0, 2 * h * ly.dbu - 1.0, 1.0, h * ly.dbu + f.nwell_top))


def shape_beside_vss_rail(ly: db.Layout, top: db.Cell, layer: str) -> None:
    """Deliberate test bug: one rectangle on LAYER beside the VSS rail (one M1.b above the rail's
    top edge, half the cell wide, a minimum width high: a rail-parallel strip such as the cells'
    old cn line); breaks the Metal1-only rule unless LAYER is Metal1."""
    w = rules.rule("Mn_a") if layer != "Metal1" else rules.rule("M1_a")
    y0 = grid._dbu(kfacts.measure().rail_width / 2 + rules.rule("M1_b"), ly.dbu)
    box = db.Box(0, y0, top.bbox().width() // 2, y0 + grid._dbu(w, ly.dbu))
    top.shapes(ly.layer(*rules.layer(layer))).insert(box)


def metal2_pin_square(ly: db.Layout, top: db.Cell) -> None:
    """Deliberate test bug: a 200 x 200 dbu square on Metal2's pin purpose at the origin; breaks the
    Metal1-only rule (a pin purpose counts as a shape above Metal1)."""
    top.shapes(ly.layer(*rules.layer("Metal2", "pin"))).insert(db.Box(0, 0, 200, 200))


def metal2_island_at_vss_edge(ly: db.Layout, top: db.Cell, distance: float) -> db.Box:
    """Deliberate test bug: a square Metal2 island, 2 Mn.a a side (over Mn.a and the minimum area
    Mn.d), DISTANCE um above the cell's lower (VSS) boundary edge, centred in x. Two such cells
    abutted at their VSS edges, one above the other, have islands 2 DISTANCE apart: under Mn.b
    there a seam fault, seen only when both rows are in one deck pass. Returns the island."""
    edge = top.bbox_per_layer(ly.find_layer(*rules.layer("prBoundary", "boundary")))
    w, d = grid._dbu(rules.rule("Mn_a"), ly.dbu), grid._dbu(distance, ly.dbu)
    if (2 * w * ly.dbu) ** 2 < rules.rule("Mn_d"):
        raise ValueError("a 2 Mn.a square is under the minimum Metal2 area Mn.d")
    cx = edge.center().x
    box = db.Box(cx - w, edge.bottom + d, cx + w, edge.bottom + d + 2 * w)
    top.shapes(ly.layer(*rules.layer("Metal2"))).insert(box)
    return box


def move_one_shape(ly: db.Layout, c: db.Cell, layer: str, purpose: str = "drawing", dx: int = 1,
                   dy: int = 0) -> db.Box:
    """Deliberate test bug: one shape on LAYER.PURPOSE moved by (DX, DY) database units, the first in
    bounding-box order (left, bottom, right, top) whose move changes the layer's merged region (a
    shape covered by others would move without changing the geometry); the cell is flattened
    first. Returns the shape's box before the move. Breaks the cell's geometry fingerprint."""
    c.flatten(True)
    li = ly.find_layer(*rules.layer(layer, purpose))
    shapes = c.shapes(li)
    before = db.Region(shapes).merged()
    for s in sorted(shapes.each(), key=lambda s: (s.bbox().left, s.bbox().bottom, s.bbox().right, s.bbox().top)):
        rest = db.Region([t.polygon for t in shapes.each() if t != s and t.polygon is not None])
        if not ((rest + db.Region(s.polygon.moved(dx, dy))).merged() ^ before).is_empty():
            box = s.bbox()
            s.transform(db.Trans(dx, dy))
            return box
    raise ValueError(f"{c.name}: no shape on {layer}.{purpose} whose move by ({dx}, {dy}) changes the layer")
