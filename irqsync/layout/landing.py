"""Via1 landings on a cell's pins: where a router can drop a Via1, and the boxes it needs there.

The row engine adds landings to every pin strip (`landing_boxes`, `m2_pad_boxes`, `clear`), and a
double-height cell keeps the Metal2 pad of a Via1 on every via-ready crossing of its pins free
(`pin_access`). A crossing (x on a vertical Metal2 track, y on a horizontal Metal1 track, at the
track phase that serves most pins, one phase per cell) is via-ready when, in either orientation,
  * the Via1 landing (V1.a plus V1.c / V1.c1 enclosures) lies inside the pin's own Metal1, keeps
    M1.b from the Metal1 of every other net and half of M1.b from the cell's side edges (so it
    cannot touch an abutting cell's Metal1), and
  * a Via1 with its Metal2 pad (V1.a plus Mn.c / Mn.c1) keeps Mn.b from all Metal2 of the cell.
The readers of a cell's layers and labelled pins (`region`, `pin_shapes`) serve the grid check too.
Coordinates are database units unless a name says um.
"""
from __future__ import annotations

import klayout.db as db

from irqsync.kit import rules

RAILS = ("VDD", "VSS")


# ----------------------------------------------------------------------------- a cell's shapes
def layer_index(ly: db.Layout, name: str, purpose: str = "drawing"):
    return ly.find_layer(*rules.layer(name, purpose))


def region(ly, cell, name, purpose="drawing", merged=True) -> db.Region:
    i = layer_index(ly, name, purpose)
    r = db.Region() if i is None else db.Region(cell.begin_shapes_rec(i))
    return r.merged() if merged else r


def texts(ly, cell, name, purpose):
    i = layer_index(ly, name, purpose)
    out = []
    if i is None:
        return out
    it = cell.begin_shapes_rec(i)
    while not it.at_end():
        s = it.shape()
        if s.is_text():
            t = s.text.transformed(it.trans())
            out.append((t.string, db.Point(t.x, t.y)))
        it.next()
    return out


def pin_shapes(ly: db.Layout, cell: db.Cell) -> dict:
    """label -> Region of the Metal1 pin-purpose shapes under that label's text."""
    pins = region(ly, cell, "Metal1", "pin", merged=False)
    out = {}
    for name, pt in texts(ly, cell, "Metal1", "text"):
        probe = db.Region(db.Box(pt.x - 1, pt.y - 1, pt.x + 1, pt.y + 1))
        out.setdefault(name, db.Region())
        out[name] += pins.interacting(probe)
    return {k: v.merged() for k, v in out.items()}


def covers_crossing(reg: db.Region, xs0: int, px: int, ys0: int, py: int) -> bool:
    """True if the (closed) pin region contains a point (xs0 + i*px, ys0 + j*py)."""
    for poly in reg.each():
        b = poly.bbox()
        i0 = -((-(b.left - xs0)) // px)          # ceil
        j0 = -((-(b.bottom - ys0)) // py)
        x = xs0 + i0 * px
        while x <= b.right:
            y = ys0 + j0 * py
            while y <= b.top:
                p = db.Point(x, y)
                if poly.inside(p):   # inside() counts points on the edge as inside
                    return True
                y += py
            x += px
    return False


# ----------------------------------------------------------------------------- one Via1
def _boxes(x: int, y: int, a: int, e: int, e1: int) -> list[db.Box]:
    """A square cut of side a at (x, y) with enclosure e on one axis and e1 on the other, both ways."""
    h = a // 2
    return [db.Box(x - h - e, y - h - e1, x + h + e, y + h + e1),
            db.Box(x - h - e1, y - h - e, x + h + e1, y + h + e)]


def landing_boxes(x: int, y: int, dbu: float = 0.001) -> list[db.Box]:
    """Via1 landings in Metal1 at (x, y) (database units), both orientations."""
    r, u = rules.rule, lambda v: round(v / dbu)
    return _boxes(x, y, u(r("V1_a")), u(r("V1_c")), u(r("V1_c1")))


def m2_pad_boxes(x: int, y: int, dbu: float = 0.001) -> list[db.Box]:
    """Via1 Metal2 pads at (x, y) (database units), both orientations."""
    r, u = rules.rule, lambda v: round(v / dbu)
    return _boxes(x, y, u(r("V1_a")), u(r("Mn_c")), u(r("Mn_c1")))


def clear(box: db.Box, other: db.Region, space: int) -> bool:
    """True if no shape of `other` comes closer than `space` to `box` (Euclidean)."""
    return other.is_empty() or other.separation_check(db.Region(box), space).is_empty() and \
        other.interacting(db.Region(box)).is_empty()


# ----------------------------------------------------------------------------- a cell's pins
def _grid_phases(ly, cell, pins) -> list[tuple]:
    """The (x, y) track phases (0 / half a pitch) at which the grid checker passes as many pins
    as it can: the cell may be routed on any of them, so access is judged on each."""
    h, v = rules.routing_layer("Metal1"), rules.routing_layer("Metal2")
    u = lambda x: round(x / ly.dbu)
    px, py, ox, oy = u(v.pitch), u(h.pitch), u(v.offset), u(h.offset)
    bad = {}
    for fx in (0, 1):
        for fy in (0, 1):
            if (fx and px % 2) or (fy and py % 2):
                continue
            x0, y0 = ox + fx * px // 2, oy + fy * py // 2
            bad[(x0, y0)] = sum(not covers_crossing(r, x0, px, y0, py) for r in pins.values())
    least = min(bad.values())
    return [k for k, n in bad.items() if n == least]


def pin_access(ly: db.Layout, cell: db.Cell) -> dict:
    """Signal pin -> via-ready crossings (x, y) in um, at the grid phase that serves most pins."""
    u = lambda v: round(v / ly.dbu)
    r = rules.rule
    pins = {k: v for k, v in pin_shapes(ly, cell).items() if k not in RAILS}
    if not pins:
        return {}
    h, v = rules.routing_layer("Metal1"), rules.routing_layer("Metal2")
    px, py = u(v.pitch), u(h.pitch)
    m1 = region(ly, cell, "Metal1")
    m2 = region(ly, cell, "Metal2")
    m1s, m2s = u(r("M1_b")), u(r("Mn_b"))
    # a landing keeps half of M1.b off the side edges, or it could touch a neighbour's Metal1
    bnd = region(ly, cell, "prBoundary", "boundary").bbox()
    inside = db.Box(bnd.left + m1s // 2, bnd.bottom - 10 ** 7, bnd.right - m1s // 2, bnd.top + 10 ** 7)
    best = None
    for x0, y0 in _grid_phases(ly, cell, pins):
        out = {}
        for name, reg in pins.items():
            own = m1.interacting(reg)
            other = m1 - own
            ok = []
            b = own.bbox()
            for x in range(x0 + -(-(b.left - x0) // px) * px, b.right + 1, px):
                for y in range(y0 + -(-(b.bottom - y0) // py) * py, b.top + 1, py):
                    if any(inside.contains(lb.p1) and inside.contains(lb.p2) and
                           (db.Region(lb) - own).is_empty() and clear(lb, other, m1s)
                           for lb in landing_boxes(x, y, ly.dbu)) and \
                            any(clear(pb, m2, m2s) for pb in m2_pad_boxes(x, y, ly.dbu)):
                        ok.append((x * ly.dbu, y * ly.dbu))
            out[name] = ok
        if best is None or sum(map(bool, out.values())) > sum(map(bool, best.values())):
            best = out
    return best
