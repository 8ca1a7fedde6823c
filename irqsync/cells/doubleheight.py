"""Double-height cells: two row plans stacked, VSS on both outer rails and VDD in the middle, so a
cell fills two rows of a flipped-row block (row 0 as drawn, row 1 mirrored about X).

    irqsync_sync3r_x1_dh   the circuit of irqsync_sync3r_x1 (its own CDL, the same transistors)

    y = 2H  VSS  ----------------------------------------------------------------
    row 1   (mirrored: the plan rotated by 180 deg)  stage 2 | stage 3        Q pin
    y = H   VDD  ----------------------------------------------------------------
    row 0   q1 | stage 1 | clock generator                  D, CLK, RESET_B pins
    y = 0   VSS  ----------------------------------------------------------------
            ^ left channel                                  right channel ^ ^

Row 1 is its plan drawn by rowplan.draw and turned by 180 degrees (mirrored in X and in Y), so its
VSS rail goes to the top and stage 2 (which takes q1) comes to the left, above stage 1's output.
Both rows are drawn whole (rails, wells, ties) on the full cell width. The nets that cross rows run
on Metal2, each row's line of the net extended sideways to a vertical:
  * cp: its lines lie either side of the VDD rail: one short vertical where both lines run;
  * q1: row 0's via on stage 1's output (its leftmost column) and row 1's via on stage 2's input
    are the leftmost Metal2 of that net's level in each row: a vertical in a left channel;
  * rst (LP level) and cn (bottom / top line): extended right past every other Metal2 of both rows
    to two verticals in a right channel, rst's inside cn's (rst's lines stay clear of cn's
    vertical, and rst's vertical ends before cn's lines).
Each channel is the fewest sites that keep Mn.b between the verticals and the rows' Metal2 (and the
Metal2 pad of a Via1 on any via-ready crossing of a pin: the router's) and half of Mn.b from the
cell edge; the additions are checked against all of those.
"""
from __future__ import annotations

import math

import klayout.db as db

from irqsync.cells.flop import q_pin, stage
from irqsync.cells.sync import BREAK, clock_gen, stage_nets
from irqsync.kit import facts as kfacts
from irqsync.kit import rules
from irqsync.layout.canvas import Canvas, rows, to_dbu
from irqsync.layout.rowplan import Plan, check_cdl, concat, draw, geo, rename
from irqsync.paths import cdl_path

N = 3          # stages


def lower_plan() -> Plan:
    """Row 0: stage 1 (D pin) and the clock generator (CLK, RESET_B pins); q1 leaves on LN."""
    s1 = rename(stage("R", 1, "LN"), stage_nets(1, N), "s1")
    p = concat(s1, rename(clock_gen("rst", "RESET_B"), {}, "ck"))
    p.vias.append(("q1", "s1.q", "LN"))
    p.pins.append(("D", "G", "s1.d", "s1.I3", None))
    return p


def upper_plan() -> Plan:
    """Row 1 (before turning): stage 3 (Q pin) | stage 2; q1 arrives on LN at stage 2's input."""
    p = concat(rename(stage("R", 1, "V"), stage_nets(3, N), "s3"), BREAK,
               rename(stage("R", 1, "V"), stage_nets(2, N), "s2"))
    p.vias += [("q2", "s2.q", "LN"), ("q2", "s3.d", "LN"), ("q1", "s2.d", "LN")]
    p.pins.append(q_pin(1, "s3"))
    return p


# ----------------------------------------------------------------------------------- geometry
def _copy(src: Canvas, dst: Canvas, t: db.Trans, skip: tuple):
    """Every shape of src's cell into dst's cell, transformed, except on the layers in skip."""
    for li in src.layout.layer_indexes():
        info = src.layout.get_info(li)
        if (info.layer, info.datatype) in skip:
            continue
        to = dst.layout.layer(info.layer, info.datatype)
        for s in src.cell.shapes(li).each():
            dst.cell.shapes(to).insert(s, t)


def _m2(c: Canvas) -> db.Region:
    return db.Region(c.cell.shapes(c.li("Metal2"))).merged()


def _pin_pads(c: Canvas) -> db.Region:
    """The Metal2 pads (both orientations) of a Via1 on every via-ready crossing of the row's
    signal pins: kept free, so a router's via on a pin never comes within Mn.b of a vertical."""
    from irqsync.layout.landing import m2_pad_boxes, pin_access
    return db.Region([b for pts in pin_access(c.layout, c.cell).values() for x, y in pts
                      for b in m2_pad_boxes(to_dbu(x), to_dbu(y))]).merged()


def _at(m2: db.Region, y: float, x0: float, x1: float) -> list[db.Box]:
    """x extents (as thin boxes) of the Metal2 crossing the line y between x0 and x1, left to right."""
    probe = db.Region(db.Box(to_dbu(x0), to_dbu(y) - 1, to_dbu(x1), to_dbu(y) + 1))
    return sorted((p.bbox() for p in (m2 & probe).merged().each()), key=lambda b: b.left)


def _hline(x0: int, x1: int, y: int, w: int) -> db.Box:
    return db.Box(min(x0, x1) - w // 2, y - w // 2, max(x0, x1) + w // 2, y + w // 2)


def _vline(x: int, y0: int, y1: int, w: int) -> db.Box:
    return db.Box(x - w // 2, min(y0, y1), x + w // 2, max(y0, y1))


class DoubleHeight:
    """The composed cell (a Canvas two rows high, drawn flat)."""

    def __init__(self, name: str, lower: Plan, upper: Plan):
        check_cdl(concat(lower, upper), cdl_path(name), name)
        self.name = name
        self.R, self.g = rows(), geo()
        self.lo, self.up = draw(lower, name + "_r0"), draw(upper, name + "_r1")
        self.H = self.R.height
        self.w2, self.sp = to_dbu(self.g.m2_w), to_dbu(self.g.m2_space)
        self.pads, self.pads_up = _pin_pads(self.lo), _pin_pads(self.up)    # in each row's frame
        self.left, self.right = self._channels()
        self.sites = self.left + max(self.lo.sites, self.up.sites) + self.right
        self.c = Canvas(name, self.sites)
        self._compose()
        self._join()

    # row placement: row 0 shifted right by the left channel, row 1 turned about its own centre
    def t_lo(self, left: int | None = None) -> db.Trans:
        return db.Trans(to_dbu((self.left if left is None else left) * self.R.site), 0)

    def t_up(self, left: int | None = None) -> db.Trans:
        x = ((self.left if left is None else left) + self.up.sites) * self.R.site
        return db.Trans(db.Trans.R180, to_dbu(x), to_dbu(2 * self.H))

    def _channels(self) -> tuple[int, int]:
        """Sites of the left and right channels (rows placed from x = 0 to measure them)."""
        lo, up = _m2(self.lo).transformed(self.t_lo(0)), _m2(self.up).transformed(self.t_up(0))
        both = lo + up + self.pads.transformed(self.t_lo(0)) + self.pads_up.transformed(self.t_up(0))
        edge = (self.sp + 1) // 2
        site = to_dbu(self.R.site)
        # left: q1's vertical, Mn.b left of q1's pads, keeps half of Mn.b from the edge
        # (_join checks it against everything else)
        need = edge + self.w2 + self.sp - min(b.left for b in self._q1(lo, up))
        left = max(0, math.ceil(need / site))
        # right: rst's vertical Mn.b past everything, cn's Mn.b past it, half Mn.b to the edge
        x_end = both.bbox().right + 2 * (self.sp + self.w2) + edge
        right = max(0, math.ceil((x_end - max(self.lo.sites, self.up.sites) * site) / site))
        return left, right

    def _q1(self, lo: db.Region, up: db.Region) -> tuple[db.Box, db.Box]:
        """q1's Metal2 in row 0 (leftmost piece on LN) and row 1 (leftmost on LN, turned)."""
        W = (max(self.lo.sites, self.up.sites) + 10) * self.R.site
        return _at(lo, self.y("LN", 0), -W, W)[0], _at(up, self.y("LN", 1), -W, W)[0]

    def _compose(self):
        c, H = self.c, self.H
        bl = kfacts.measure().boundary_layer
        c.frame()
        top = Canvas(self.name + "_f1", self.sites)
        top.frame()
        full = db.Trans(db.Trans.R180, to_dbu(c.width), to_dbu(2 * H))
        _copy(top, c, full, (bl,))
        _copy(self.lo, c, self.t_lo(), (bl,))
        _copy(self.up, c, self.t_up(), (bl,))
        b = c.layout.layer(*bl)
        c.cell.shapes(b).clear()
        c.cell.shapes(b).insert(db.Box(0, 0, to_dbu(c.width), to_dbu(2 * H)))

    def y(self, lvl: str, row: int) -> float:
        """y (um) of a plan level in row 0 or in the turned row 1."""
        v = self.g.levels[lvl]
        return v if row == 0 else 2 * self.H - v

    def _join(self):
        """The Metal2 verticals of q1, cp, rst and cn (module doc), checked for Mn.b."""
        c, w, u = self.c, self.w2, to_dbu
        lo, up = _m2(self.lo).transformed(self.t_lo()), _m2(self.up).transformed(self.t_up())
        W = c.width
        yd = lambda lvl, row: u(self.y(lvl, row))   # noqa: E731
        edge = (self.sp + 1) // 2
        adds = {}

        def via_vertical(net, lvl, a, b, xv):
            adds[net] = [_hline(xv, a.center().x, yd(lvl, 0), w), _vline(xv, yd(lvl, 0), yd(lvl, 1), w),
                         _hline(xv, b.center().x, yd(lvl, 1), w)]
        q0, q1 = self._q1(lo, up)
        via_vertical("q1", "LN", q0, q1, max(min(q0.left, q1.left) - self.sp - w // 2, edge + w // 2))
        p0, p1 = _at(lo, self.y("cp", 0), 0, W)[0], _at(up, self.y("cp", 1), 0, W)[0]
        g = to_dbu(rules.grid())
        xc = (max(p0.left, p1.left) + min(p0.right, p1.right)) // (2 * g) * g    # on the grid
        adds["cp"] = [_vline(xc, yd("cp", 0), yd("cp", 1), w)]
        pads = self.pads.transformed(self.t_lo()) + self.pads_up.transformed(self.t_up())
        x_r = (lo + up + pads).bbox().right + self.sp + w // 2
        for net, lvl, xv in (("rst", "LP", x_r), ("cn", "cn", x_r + w + self.sp)):
            via_vertical(net, lvl, _at(lo, self.y(lvl, 0), 0, W)[-1], _at(up, self.y(lvl, 1), 0, W)[-1], xv)
            if xv + w // 2 + edge > u(W):
                raise rules.KitError(f"{self.name}: right channel too narrow for {net}")
        everything = (lo + up + db.Region([b for v in adds.values() for b in v])).merged()
        for net, boxes in adds.items():
            owned = everything.interacting(db.Region(boxes))
            other = everything - owned + pads
            if not other.separation_check(owned, self.sp).is_empty() or not other.interacting(owned).is_empty():
                raise rules.KitError(f"{self.name}: Metal2 of {net} comes within Mn.b of another net")
        layer = c.li("Metal2")
        c.cell.shapes(layer).clear()
        c.cell.shapes(layer).insert(everything)

    def write(self, path: str):
        self.c.write(path)


def sync3r_dh() -> DoubleHeight:
    return DoubleHeight("irqsync_sync3r_x1_dh", lower_plan(), upper_plan())


def cells() -> dict:
    return {"irqsync_sync3r_x1_dh": sync3r_dh}
