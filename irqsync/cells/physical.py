"""Physical-only cells: tap (well and substrate ties), fill, and the tie-high/tie-low cells."""
from __future__ import annotations

import math

from irqsync.kit import rules
from irqsync.layout.canvas import Canvas, snap_up


def tap(name: str = "irqsync_tap") -> Canvas:
    """Two sites (one would leave the tie pSD under pSD.k) of the kit's tie strips: N+ well tie
    under VDD, P+ substrate tie under VSS. Our logic cells carry the same strips; the tap serves
    the tiler's row ends and blocks of untied cells."""
    c = Canvas(name, 2)
    c.frame()
    return c


def fill(sites: int) -> Canvas:
    """Empty cell that keeps the rails, NWell, pSD bands and tie strips continuous: its edges are
    the kit's common edge (irqsync.kit.edges). The one-site fill's tie pSD alone is under pSD.k,
    as the kit's sg13g2_fill_1's is; in a row it joins its neighbours' (without it, two kit fills
    beside it were left with islands under pSD.k)."""
    c = Canvas(f"irqsync_fill_{sites}", sites)
    c.frame()
    return c


def tie(level: str) -> Canvas:
    """Tie-high (L_HI) or tie-low (L_LO): a diode-connected device biases the gate of the output
    device, so no gate of the design sits on a rail directly.

    tiehi: MN d=X g=X s=VSS (diode), MP d=L_HI g=X s=VDD.
    tielo: MP d=Y g=Y s=VDD (diode), MN d=L_LO g=Y s=VSS.
    One GatPoly stripe is the gate of both devices; the diode's drain reaches it in the row gap.
    """
    hi = level == "hi"
    c = Canvas("irqsync_tiehi" if hi else "irqsync_tielo", 3)
    c.frame()
    R, r = c.rows, rules.rule
    x0 = R.edge_keepout
    wn = wp = c.contacted_width(2)     # two contacts: the output strap then meets M1.d
    ny = (R.nmos_y[1] - wn, R.nmos_y[1])        # both devices hug the gap: short gate and straps
    py = (R.pmos_y[0], R.pmos_y[0] + wp)
    xs, xg, xd = c.diffusion("n", x0, ny[0], wn, "cgc")
    c.diffusion("p", x0, py[0], wp, "cgc")
    c.gate(xg, ny[0], py[1])
    yg = (R.gap_y[0] + R.gap_y[1]) / 2
    c.poly_contact(xg, yg)
    e = r("Cnt_a") / 2 + r("M1_c1") - r("M1_a") / 2     # path end past a contact centre: end cap
    rail = R.rail_w / 2
    # sources to their rails
    c.m1((xs, rail), (xs, ny[1] - r("Cnt_c") - r("Cnt_a") / 2 + e))
    c.m1((xs, R.height - rail), (xs, py[0] + r("Cnt_c") + r("Cnt_a") / 2 - e))
    # the diode's drain to the shared gate; the other drain is the output pin
    ncs = (ny[0] + r("Cnt_c") + r("Cnt_a") / 2 - e, ny[1] - r("Cnt_c") - r("Cnt_a") / 2 + e)
    pcs = (py[0] + r("Cnt_c") + r("Cnt_a") / 2 - e, py[1] - r("Cnt_c") - r("Cnt_a") / 2 + e)
    diode, out = (ncs, pcs) if hi else (pcs, ncs)
    c.m1((xd, diode[0]), (xd, diode[1]))
    c.m1((xd, yg), (xg, yg))
    c.m1((xd, diode[1] if hi else diode[0]), (xd, yg))
    h = r("M1_a") / 2
    c.pin("L_HI" if hi else "L_LO", xd - h, out[0] - h, xd + h, out[1] + h)
    strap_landing(c, xd, out[0] - h, out[1] + h)
    return c


def strap_landing(c: Canvas, x: float, y0: float, y1: float):
    """Give the vertical pin strap at x (y0..y1) a Via1 landing on the Metal1 track (inside the
    strap) nearest its middle where one fits (rowplan.via_landing does the fitting)."""
    from irqsync.layout.rowplan import geo, via_landing
    p1, m2 = rules.routing_layer("Metal1").pitch, rules.routing_layer("Metal2").pitch
    h = rules.rule("M1_a") / 2
    ys = [round(k * p1, 6) for k in range(math.ceil(y0 / p1), math.floor(y1 / p1) + 1)]
    for y in sorted(ys, key=lambda y: abs(y - (y0 + y1) / 2)):
        n = c.cell.shapes(c.li("Metal1")).size()
        via_landing(c, geo(), x - h, x + h, y, m2 / 2, m2)
        if c.cell.shapes(c.li("Metal1")).size() > n:
            return
