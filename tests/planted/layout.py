"""Deliberate test bugs in a copy of a cell's layout: a pin moved (breaks the LEF against the
layout, or the pin grid), the prBoundary widened or raised (breaks the site grid), two pin labels
swapped (breaks the hookup: LVS), a pin's contacts or a gate's only contact removed (breaks that
node's connection: LVS), a Metal1 island moved to a given space from its neighbour (breaks M1.b
below the rule), an inner Metal1 node cut in two (breaks that net: LVS and the extracted function).

Each recipe edits the given klayout Layout in place (the tests work on a copy read from a GDS,
never on the source file) and returns what it changed; damaged_gds writes the copy with a GDS
library name that says it is a deliberate test bug. Distances are in um; layers come from the kit.
Nothing in the product reads this file.
"""
from __future__ import annotations

import re

import klayout.db as db

from irqsync.kit import facts as kfacts
from irqsync.kit import rules

LIBNAME = "DELIBERATE_TEST_BUG"    # the damaged copy's GDS library name


def _layer(ly: db.Layout, name: str, purpose: str = "drawing") -> int:
    return ly.layer(*rules.layer(name, purpose))


def _label_point(ly: db.Layout, cell: db.Cell, pin: str) -> db.Point:
    for s in cell.shapes(_layer(ly, "Metal1", "text")).each():
        if s.is_text() and s.text.string == pin:
            return db.Point(s.text.x, s.text.y)
    raise KeyError(f"no Metal1 label {pin} in {cell.name}")


def pin_box(ly: db.Layout, cell: db.Cell, pin: str) -> db.Box:
    """Bounding box (dbu) of the Metal1 pin shapes under the label `pin` (top-cell shapes)."""
    pt = _label_point(ly, cell, pin)
    boxes = [s.bbox() for s in cell.shapes(_layer(ly, "Metal1", "pin")).each()
             if s.bbox().contains(pt)]
    if not boxes:
        raise KeyError(f"no Metal1 pin shape under label {pin} in {cell.name}")
    out = db.Box()
    for b in boxes:
        out += b
    return out


def shift_pin(ly: db.Layout, cell: db.Cell, pin: str, dx: float, dy: float) -> int:
    """Deliberate test bug: pin `pin` moved by (dx, dy) um (its Metal1 label, the Metal1 pin shapes
    under the label and the Metal1 drawing shapes identical to those pin shapes); breaks the LEF
    against the layout, or the pin grid. Returns the number of shapes moved."""
    t = db.Trans(round(dx / ly.dbu), round(dy / ly.dbu))
    pt = _label_point(ly, cell, pin)
    pins = [s for s in cell.shapes(_layer(ly, "Metal1", "pin")).each() if s.bbox().contains(pt)]
    pin_polys = {s.polygon for s in pins}
    draws = [s for s in cell.shapes(_layer(ly, "Metal1")).each() if s.polygon in pin_polys]
    texts = [s for s in cell.shapes(_layer(ly, "Metal1", "text")).each()
             if s.is_text() and s.text.string == pin]
    moved = pins + draws + texts
    for s in moved:
        s.transform(t)
    return len(moved)


def boundary_shape(ly: db.Layout, cell: db.Cell) -> db.Shape:
    """The cell's one prBoundary shape (the box the recipes below move)."""
    shapes = list(cell.shapes(ly.layer(*kfacts.measure().boundary_layer)).each())
    if len(shapes) != 1:
        raise ValueError(f"{cell.name}: expected one prBoundary shape, found {len(shapes)}")
    return shapes[0]


def widen_boundary(ly: db.Layout, cell: db.Cell, d: float) -> db.Box:
    """Deliberate test bug: the prBoundary box's right edge moved out by d um; breaks the site
    grid. Returns the new box."""
    s = boundary_shape(ly, cell)
    b = s.bbox()
    nb = db.Box(b.left, b.bottom, b.right + round(d / ly.dbu), b.top)
    s.box = nb
    return nb


def raise_boundary(ly: db.Layout, cell: db.Cell, d: float) -> db.Box:
    """Deliberate test bug: the prBoundary box's top edge moved up by d um; breaks the row height.
    Returns the new box."""
    s = boundary_shape(ly, cell)
    b = s.bbox()
    nb = db.Box(b.left, b.bottom, b.right, b.top + round(d / ly.dbu))
    s.box = nb
    return nb


def swap_pin_labels(ly: db.Layout, cell: db.Cell, a: str, b: str) -> None:
    """Deliberate test bug: the Metal1 labels of pins a and b exchanged, so the wires that fed a
    now feed b; breaks the hookup."""
    pa, pb = _label_point(ly, cell, a), _label_point(ly, cell, b)
    for s in cell.shapes(_layer(ly, "Metal1", "text")).each():
        if s.is_text() and s.text.string in (a, b):
            t = s.text
            t.x, t.y = (pb.x, pb.y) if t.string == a else (pa.x, pa.y)
            s.text = t


def remove_pin_contacts(ly: db.Layout, cell: db.Cell, pin: str) -> int:
    """Deliberate test bug: every Cont and Via1 on pin `pin`'s Metal1 deleted, so the pin reaches no
    gate any more; breaks that input. Returns the number of contacts removed (0: it did not apply)."""
    box = pin_box(ly, cell, pin)
    m1 = db.Region(cell.shapes(_layer(ly, "Metal1"))).merged()
    pin_metal = m1.interacting(db.Region(box))
    n = 0
    for cut in ("Cont", "Via1"):        # poly contacts, or the Via1 of a pin that reaches its gates on Metal2
        shapes = cell.shapes(_layer(ly, cut))
        for s in [s for s in shapes.each() if not pin_metal.interacting(db.Region(s.bbox())).is_empty()]:
            shapes.erase(s)
            n += 1
    return n


def _rails(ly: db.Layout, cell: db.Cell) -> db.Region:
    """Metal1 under the VDD / VSS labels (the rails and what is merged with them)."""
    m1 = db.Region(cell.shapes(_layer(ly, "Metal1"))).merged()
    pts = [_label_point(ly, cell, p) for p in ("VDD", "VSS")]
    return m1.interacting(db.Region([db.Box(p, p).enlarged(1, 1) for p in pts]))


def squeeze_metal1(ly: db.Layout, cell: db.Cell, space: float) -> tuple[db.Box, db.Box]:
    """Deliberate test bug: one signal Metal1 island (off the rails) moved right until it is SPACE
    um from the nearest Metal1 in its band (its bbox's y range, to the right of it); below M1.b it
    breaks that rule. The island with the smallest such move is taken. Every Metal1 drawing shape of the island moves; returns (moved island's
    box, box of the Metal1 it now faces within the band)."""
    shapes = cell.shapes(_layer(ly, "Metal1"))
    m1 = db.Region(shapes).merged()
    gap = round(space / ly.dbu)
    far = cell.bbox().right + 1
    cands = []
    for p in (m1 - _rails(ly, cell)).each():
        a = p.bbox()
        hits = (m1 - db.Region(p)) & db.Region(db.Box(a.right, a.bottom, far, a.top))
        if not hits.is_empty() and hits.bbox().left - a.right > gap:
            cands.append((hits.bbox().left - a.right, a.left, a.bottom, p, hits))
    if not cands:
        raise ValueError(f"{cell.name}: no Metal1 island with a neighbour to its right")
    d, _, _, p, hits = min(cands, key=lambda t: t[:3])
    t = db.Trans(d - gap, 0)
    for s in [s for s in shapes.each() if not db.Region(p).interacting(db.Region(s.polygon)).is_empty()]:
        s.transform(t)
    return p.bbox().transformed(t), hits.bbox()


def remove_only_gate_contact(ly: db.Layout, cell: db.Cell) -> db.Box:
    """Deliberate test bug: the one Cont of a gate-poly island that has exactly one (the
    lowest-left such island) deleted; breaks that gate's connection. Returns the removed box."""
    conts = cell.shapes(_layer(ly, "Cont"))
    poly = db.Region(cell.shapes(_layer(ly, "GatPoly"))).merged()
    cands = []
    for p in poly.each():
        on = [s for s in conts.each() if db.Region(p).interacting(db.Region(s.bbox())).count()]
        if len(on) == 1:
            cands.append((p.bbox().left, p.bbox().bottom, on[0]))
    if not cands:
        raise ValueError(f"{cell.name}: no gate with a single contact")
    s = min(cands, key=lambda t: t[:2])[2]
    box = s.bbox()
    conts.erase(s)
    return box


def damaged_gds(src, out, edit) -> tuple:
    """Read SRC, apply the deliberate test bug EDIT(layout, top) to the copy and write it to OUT
    under a GDS library name that says so; (OUT, what EDIT returned)."""
    ly = db.Layout()
    ly.read(str(src))
    what = edit(ly, ly.top_cell())
    opt = db.SaveLayoutOptions()
    opt.gds2_libname = LIBNAME
    ly.write(str(out), opt)
    return out, what


def _labelled(ly: db.Layout, cell: db.Cell) -> db.Region:
    """Metal1 islands under any Metal1 label (pins and rails)."""
    m1 = db.Region(cell.shapes(_layer(ly, "Metal1"))).merged()
    pts = [db.Box(s.text.x, s.text.y, s.text.x, s.text.y).enlarged(1, 1)
           for s in cell.shapes(_layer(ly, "Metal1", "text")).each() if s.is_text()]
    return m1.interacting(db.Region(pts))


def _rejoined(ly: db.Layout, cell: db.Cell, a: db.Region, b: db.Region) -> bool:
    """True if a Metal2 island lands through Via1 on both A and B (the cut would not split the net)."""
    via = db.Region(cell.shapes(_layer(ly, "Via1")))
    m2 = db.Region(cell.shapes(_layer(ly, "Metal2"))).merged()
    return not m2.interacting(via & a).interacting(via & b).is_empty()


def _cuts(ly: db.Layout, cell: db.Cell, island: db.Polygon, gap: int):
    """Vertical slices GAP dbu wide across ISLAND, centred between neighbouring contact columns,
    that split it into pieces each holding a Cont and not rejoined on Metal2: (slice, pieces)."""
    reg = db.Region(island)
    conts = db.Region(cell.shapes(_layer(ly, "Cont"))) & reg
    xs = sorted({b.center().x for b in (p.bbox() for p in conts.each())})
    for x0, x1 in zip(xs, xs[1:]):
        x = (x0 + x1) // 2
        cut = db.Region(db.Box(x - gap // 2, island.bbox().bottom - 1, x + gap // 2 + gap % 2, island.bbox().top + 1))
        pieces = list((reg - cut).each_merged())
        held = [p for p in pieces if not (db.Region(p) & conts).is_empty()]
        if len(held) >= 2 and x1 - x0 > gap and not _rejoined(ly, cell, db.Region(held[0]), db.Region(held[1])):
            yield cut, held


def cut_inner_metal1(ly: db.Layout, cell: db.Cell, gap: float) -> tuple[db.Box, int]:
    """Deliberate test bug: an inner node cut in two; breaks that net. The unlabelled Metal1
    island (no pin, no rail) with the most contacts
    is cut across by a slice GAP um wide between two of its contact columns, so that both sides
    keep contacts (devices) and no Metal2 joins them again: one net becomes two. Every Metal1
    shape of the island is replaced by the cut pieces. Returns (slice box, contacts on the island)."""
    shapes = cell.shapes(_layer(ly, "Metal1"))
    m1 = db.Region(shapes).merged()
    conts = db.Region(cell.shapes(_layer(ly, "Cont")))
    inner = sorted((m1 - _labelled(ly, cell)).each(),
                   key=lambda p: (-(conts & db.Region(p)).count(), p.bbox().left, p.bbox().bottom))
    for island in inner:
        for cut, _ in _cuts(ly, cell, island, round(gap / ly.dbu)):
            reg = db.Region(island)
            for s in [s for s in shapes.each() if not reg.interacting(db.Region(s.polygon)).is_empty()]:
                shapes.erase(s)
            shapes.insert(reg - cut)
            return cut.bbox(), (conts & reg).count()
    raise ValueError(f"{cell.name}: no inner Metal1 node to cut")
