"""Small, pure-ish damage helpers for fault tests (layouts, and one for Liberty text).

Each helper edits the given klayout Layout in place (callers work on a copy read from a GDS, never
on the source file) and returns what it changed. Distances are in um; layers come from the kit.
"""
from __future__ import annotations

import re

import klayout.db as db

from ..kit import facts as kfacts
from ..kit import rules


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
    """Move pin `pin` by (dx, dy) um: its Metal1 label, the Metal1 pin shapes under the label and the
    Metal1 drawing shapes identical to those pin shapes. Returns the number of shapes moved."""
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
    shapes = list(cell.shapes(ly.layer(*kfacts.measure().boundary_layer)).each())
    if len(shapes) != 1:
        raise ValueError(f"{cell.name}: expected one prBoundary shape, found {len(shapes)}")
    return shapes[0]


def widen_boundary(ly: db.Layout, cell: db.Cell, d: float) -> db.Box:
    """Move the prBoundary box's right edge out by d um; returns the new box."""
    s = boundary_shape(ly, cell)
    b = s.bbox()
    nb = db.Box(b.left, b.bottom, b.right + round(d / ly.dbu), b.top)
    s.box = nb
    return nb


def raise_boundary(ly: db.Layout, cell: db.Cell, d: float) -> db.Box:
    """Move the prBoundary box's top edge up by d um; returns the new box."""
    s = boundary_shape(ly, cell)
    b = s.bbox()
    nb = db.Box(b.left, b.bottom, b.right, b.top + round(d / ly.dbu))
    s.box = nb
    return nb


def swap_pin_labels(ly: db.Layout, cell: db.Cell, a: str, b: str) -> None:
    """Exchange the Metal1 labels of pins a and b: the wires that fed a now feed b (a swapped hookup)."""
    pa, pb = _label_point(ly, cell, a), _label_point(ly, cell, b)
    for s in cell.shapes(_layer(ly, "Metal1", "text")).each():
        if s.is_text() and s.text.string in (a, b):
            t = s.text
            t.x, t.y = (pb.x, pb.y) if t.string == a else (pa.x, pa.y)
            s.text = t


def remove_pin_contacts(ly: db.Layout, cell: db.Cell, pin: str) -> int:
    """Delete every Cont and Via1 on pin `pin`'s Metal1 (its contacts): the pin reaches no gate any more.
    Returns the number of contacts removed (0 means the damage did not apply)."""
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


def halve_liberty_delay(text: str, pin: str, related: str, table: str) -> str:
    """Liberty TEXT with every value of TABLE (e.g. cell_rise) in the timing group related_pin
    RELATED -> output PIN halved; the rest of the file is unchanged."""
    p = text.index(f"pin ({pin})")
    t = text.index(f'related_pin : "{related}"', p)
    g = text.index(f"{table} (", t)
    start = text.index("values (", g)
    end = text.index(");", start)
    halved = re.sub(r"[-+]?\d+(?:\.\d*)?(?:[eE][-+]?\d+)?",
                    lambda m: f"{float(m.group()) / 2:.6g}", text[start + len("values ("):end])
    return text[:start + len("values (")] + halved + text[end:]
