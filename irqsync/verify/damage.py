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


def _rails(ly: db.Layout, cell: db.Cell) -> db.Region:
    """Metal1 under the VDD / VSS labels (the rails and what is merged with them)."""
    m1 = db.Region(cell.shapes(_layer(ly, "Metal1"))).merged()
    pts = [_label_point(ly, cell, p) for p in ("VDD", "VSS")]
    return m1.interacting(db.Region([db.Box(p, p).enlarged(1, 1) for p in pts]))


def squeeze_metal1(ly: db.Layout, cell: db.Cell, space: float) -> tuple[db.Box, db.Box]:
    """Move one signal Metal1 island (off the rails) right until it is SPACE um from the nearest
    Metal1 in its band (its bbox's y range, to the right of it); the island with the smallest
    such move is taken. Every Metal1 drawing shape of the island moves; returns (moved island's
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
    """Delete the one Cont of a gate-poly island that has exactly one (the lowest-left such
    island): that gate's node loses its only contact. Returns the removed contact's box."""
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
    """Read SRC, apply EDIT(layout, top) to the copy, write it to OUT; (OUT, what EDIT returned)."""
    ly = db.Layout()
    ly.read(str(src))
    what = edit(ly, ly.top_cell())
    ly.write(str(out))
    return out, what


def drc_tables(gds, top: str, run_dir, tables: tuple[str, ...], mp: int = 1) -> list:
    """The kit's run_drc.py on GDS with only the rule TABLES (e.g. 'metal1'): a damage run costs
    one table, not the whole deck. Returns drc.markers() of the report."""
    import subprocess
    from pathlib import Path

    from . import drc
    run_dir = Path(run_dir)
    run_dir.mkdir(parents=True, exist_ok=True)
    cmd = [drc.kit_python(), str(drc.drc_script()), f"--path={gds}", f"--topcell={top}",
           f"--run_dir={run_dir}", f"--mp={mp}", "--no_density", *(f"--table={t}" for t in tables)]
    p = subprocess.run(cmd, capture_output=True, text=True)
    dbs = sorted(run_dir.glob("*.lyrdb"))
    if not dbs:
        raise RuntimeError(f"run_drc.py wrote no .lyrdb (rc {p.returncode}):\n{(p.stdout + p.stderr)[-2000:]}")
    return drc.markers(dbs[0])
