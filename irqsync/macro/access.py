"""Pin access: how a leaf pin reaches each horizontal Metal3 track of its row.

An access is a Via1 on the pin's Metal1 net (with a Metal1 pad where the net is too narrow for the
via's enclosure), a vertical Metal2 jog from the via to the track, and a Via2 on the track. The jog
keeps the Metal2 spacing from the cell's own Metal2 (in-cell jumpers) and stays half a spacing
inside the cell's boundary, so it cannot meet a neighbour's Metal2 either. Computed once per
(cell, pin) in cell coordinates; the tiler transforms it per placement.
"""
from __future__ import annotations

import functools
import math
from dataclasses import dataclass

import klayout.db as db

from irqsync.kit import rules
from irqsync.layout.canvas import to_dbu
from irqsync.macro.leaf import Leaf


@dataclass(frozen=True)
class Geo:
    """Rule values in dbu that the routing uses."""
    via: int            # Via1/Via2 cut size
    m1_side: int        # Metal1 enclosure of Via1, and its end-cap enclosure
    m1_end: int
    v2_side: int        # Metal2 enclosure of Via2 (below), and its end cap
    v2_end: int
    mx_side: int        # Metal2/3 enclosure of the via below, and its end cap
    mx_end: int
    m1_space: int
    mx_width: int
    mx_space: int
    mx_area: float      # um^2
    m3_pitch: int
    m2_pitch: int
    row: int
    grid: int
    min_len: int        # shortest wire of width mx_width that meets the minimum area

    @property
    def half(self) -> int:
        return self.via // 2

    def end(self) -> int:
        """Wire end past a via centre on Metal2/Metal3 (both enclosures hold)."""
        return self.half + max(self.mx_end, self.v2_end)



@rules.per_kit
def geo() -> Geo:
    r = rules.rule
    return Geo(via=to_dbu(r("V1_a")), m1_side=to_dbu(r("V1_c")), m1_end=to_dbu(r("V1_c1")),
               v2_side=to_dbu(r("Vn_c")), v2_end=to_dbu(r("Vn_c1")),
               mx_side=to_dbu(r("Mn_c")), mx_end=to_dbu(r("Mn_c1")), m1_space=to_dbu(r("M1_b")),
               mx_width=to_dbu(r("Mn_a")), mx_space=to_dbu(r("Mn_b")), mx_area=r("Mn_d"),
               m3_pitch=to_dbu(rules.routing_layer("Metal3").pitch),
               m2_pitch=to_dbu(rules.routing_layer("Metal2").pitch),
               row=to_dbu(rules.site().height), grid=to_dbu(rules.grid()),
               min_len=to_dbu(math.ceil(r("Mn_d") / r("Mn_a") / rules.grid() - 1e-9) * rules.grid()))


def tracks(g: Geo) -> list[int]:
    """Metal3 track y inside a row (cell coordinates), the two on the row edges left out: they
    belong to both rows of a mirrored pair."""
    n = g.row // g.m3_pitch
    return [k * g.m3_pitch for k in range(1, n)]


@dataclass(frozen=True)
class Access:
    track: int                  # y of the Metal3 track
    v1: db.Point
    m1_pad: db.Box | None
    m2: tuple                   # the jog's boxes, Via1 to Via2
    v2: db.Point


def via_box(p: db.Point, half: int) -> db.Box:
    return db.Box(p.x - half, p.y - half, p.x + half, p.y + half)


def wire(x: int, y0: int, y1: int, g: Geo, stretch: int = 0) -> db.Box:
    """Vertical Metal2 from via y0 to via y1, lengthened to the minimum area: stretch 0 at both
    ends, -1 downwards only, +1 upwards only (the callers try all three)."""
    lo, hi = min(y0, y1) - g.end(), max(y0, y1) + g.end()
    short = max(g.min_len - (hi - lo), 0)
    short += -short % (2 * g.grid)    # both halves stay on the grid
    if stretch < 0:
        lo -= short
    elif stretch > 0:
        hi += short
    else:
        lo, hi = lo - (short + 1) // 2, hi + (short + 1) // 2
    w = g.mx_width // 2
    return db.Box(x - w, lo, x + w, hi)


def bar(p: db.Point, g: Geo, stretch: int) -> db.Box:
    """A horizontal Metal2 pad of minimum area under stacked vias at p: centred (0), to the
    left (-1) or to the right (+1). For pins between two horizontal Metal2 lines of the cell."""
    w, half = g.mx_width // 2, g.min_len // 2
    x0 = {0: p.x - half, -1: p.x + g.end() - g.min_len, 1: p.x - g.end()}[stretch]
    return db.Box(x0, p.y - w, x0 + g.min_len, p.y + w)


def jog(v1: db.Point, x: int, yt: int, g: Geo, stretch: int) -> list[db.Box]:
    """Metal2 from the Via1 at v1 to the track yt at x: a vertical wire at x, and a horizontal
    bar from the via to it when x is off the via (the via's enclosure is kept in the bar).
    With the via on the track (no jog), stretch 2..4 give a horizontal pad instead (bar -1/0/+1)."""
    if stretch >= 2:
        return [bar(v1, g, stretch - 3)]
    shapes = [wire(x, v1.y, yt, g, stretch)]
    if x != v1.x:
        w, e = g.mx_width // 2, g.half + g.mx_end
        shapes.append(db.Box(min(x, v1.x) - e, v1.y - w, max(x, v1.x) + e, v1.y + w))
    return shapes


def _pad_shapes(g: Geo) -> list[tuple[int, int]]:
    """Half sizes of the Metal1 enclosure of Via1, both orientations."""
    a, b = g.half + g.m1_side, g.half + g.m1_end
    return [(a, b), (b, a)]


def via1_sites(leaf: Leaf, pin: str, g: Geo) -> list[tuple[db.Region, bool]]:
    """Regions of Via1 centres on the pin's net: first where the enclosure fits inside the net's
    Metal1, then where a pad may stick out of it (kept a Metal1 space from other nets)."""
    net = leaf.net_m1(pin)
    other = leaf.m1 - net
    inner = db.Region(leaf.box.enlarged(-((g.m1_space + 1) // 2), -((g.m1_space + 1) // 2)))
    inside, outside = db.Region(), db.Region()
    for hx, hy in _pad_shapes(g):
        inside += net.sized(-hx, -hy, 2)
        free = inner.sized(-hx, -hy, 2) - other.sized(g.m1_space + hx, g.m1_space + hy, 2)
        outside += free & net.sized(hx - 1, hy - 1, 2)
    return [(inside.merged(), False), ((outside - inside).merged(), True)]


def _pad(leaf: Leaf, pin: str, p: db.Point, g: Geo) -> db.Box | None:
    """The Metal1 pad under a Via1 at p that sticks out of the net: it overlaps the net (a pad
    merely near it would float, and sit under a space from it), a Metal1 space from other nets,
    and merged with the net it must leave no sliver under the width rule nor a notch under the
    space rule. None if no orientation works (or none is needed: see via1_sites)."""
    net = leaf.net_m1(pin)
    other = leaf.m1 - net
    width, space = to_dbu(rules.rule("M1_a")), g.m1_space
    for hx, hy in _pad_shapes(g):
        b = db.Box(p.x - hx, p.y - hy, p.x + hx, p.y + hy)
        near = db.Region(b.enlarged(2 * space, 2 * space))
        merged = ((net & near) + db.Region(b)).merged()
        if not (db.Region(b) & net).is_empty() and \
                (db.Region(b) & other.sized(space - 1)).is_empty() and \
                merged.width_check(width).is_empty() and merged.notch_check(space).is_empty():
            return b
    return None


def _ys_at(region: db.Region, x: int) -> list[tuple[int, int]]:
    cut = region & db.Region(db.Box(x, region.bbox().bottom - 1, x + 1, region.bbox().top + 1))
    return [(b.bottom, b.top) for b in (p.bbox() for p in cut.merged().each())]


def _try(v1: db.Point, yt: int, g: Geo, inner: db.Box, blocked: list, reach: int, step: int):
    """First Metal2 jog from v1 to the track yt that keeps clear of the cell's Metal2, trying the
    via's own x first, then ever further sideways up to `reach`."""
    for dx in range(0, reach + 1, step):
        for x in ((v1.x,) if dx == 0 else (v1.x - dx, v1.x + dx)):
            for stretch in (0, -1, 1) + ((2, 3, 4) if (x, v1.y) == (v1.x, yt) else ()):
                shapes = jog(v1, x, yt, g, stretch)
                if all(inner.contains(b.p1) and inner.contains(b.p2) for b in shapes) and \
                        not any(b.overlaps(o) for b in shapes for o in blocked):
                    return dx, tuple(shapes), db.Point(x, yt)
    return None


@functools.lru_cache(maxsize=None)
def accesses(leaf: Leaf, pin: str, step: int = 20) -> dict[int, Access]:
    """Best access of the pin to every reachable track: no Metal1 pad if possible, then the
    shortest sideways bar, the shortest jog, and nearest the pin."""
    g = geo()
    keep = (g.mx_space + 1) // 2
    inner = leaf.box.enlarged(-keep, -keep)
    # the cell's Metal2 grown by the space rule, as boxes (a plain overlap test is fast)
    blocked = [t.bbox() for t in leaf.m2.sized(g.mx_space - 1).decompose_trapezoids_to_region().each()]
    centre = leaf.pins[pin].bbox().center()
    reach = 2 * g.m2_pitch
    best: dict[int, tuple] = {}
    for sites, padded in via1_sites(leaf, pin, g):
        if sites.is_empty():
            continue
        bb = sites.bbox()
        for x in range(bb.left - bb.left % step, bb.right + 1, step):
            for lo, hi in _ys_at(sites, x):
                lo, hi = lo + (-lo % step), hi - hi % step      # via centres on the grid
                for yt in tracks(g) if lo <= hi else ():
                    y = min(max(yt, lo), hi)
                    v1 = db.Point(x, y)
                    if padded and _pad(leaf, pin, v1, g) is None:
                        continue
                    if yt in best and best[yt][0] <= (padded, 0, abs(y - yt), 0):
                        continue
                    hit = _try(v1, yt, g, inner, blocked, reach, 2 * step)
                    if hit is None:
                        continue
                    cost = (padded, hit[0], abs(y - yt), abs(x - centre.x) + abs(y - centre.y))
                    if yt not in best or cost < best[yt][0]:
                        best[yt] = (cost, v1, hit[1], hit[2])
    return {yt: Access(yt, v1, _pad(leaf, pin, v1, g) if cost[0] else None, m2, v2)
            for yt, (cost, v1, m2, v2) in best.items()}
