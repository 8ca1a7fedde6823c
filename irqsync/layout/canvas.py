"""A small row canvas for 3.78 um SG13G2 cells, drawn with klayout.db.

Every dimension is derived from the kit's rule JSON (`rules.rule`) and from the kit cells' measured
geometry (`facts.measure`), so our cells abut kit cells in either order:

* rails: Metal1, the kit's rail width, centred on y=0 and y=H, running 0..W;
* NWell: from the kit's logic-cell lower edge to its top, overhanging the sides like the kit's;
* pSD: the kit's PMOS band (y and side overhang), plus the substrate-tie strip in tap cells;
* device rows: the NMOS row sits between the tie pSD and the NWell, the PMOS row inside the pSD band,
  each kept off its neighbours by the rules named in `Rows`.

Coordinates are um in the API and integer database units (1 nm) inside.
"""
from __future__ import annotations

import math
from dataclasses import dataclass

import klayout.db as db

from irqsync.kit import facts as kfacts
from irqsync.kit import rules

DBU = 0.001


def to_dbu(v: float) -> int:
    return int(round(v / DBU))


def snap_up(v: float) -> float:
    """Round up to the manufacturing grid."""
    g = rules.grid()
    return round(math.ceil(round(v / g, 6)) * g, 6)


def snap_down(v: float) -> float:
    g = rules.grid()
    return round(math.floor(round(v / g, 6)) * g, 6)


@dataclass(frozen=True)
class Rows:
    """The vertical plan of a row, derived from rules and kit facts (um)."""
    height: float
    site: float
    rail_w: float
    nwell_y: tuple      # (bottom, top)
    nwell_side: float
    psd_y: tuple        # PMOS pSD band (bottom, top)
    psd_side: float
    nmos_y: tuple       # usable NMOS Activ span (bottom, top)
    pmos_y: tuple       # usable PMOS Activ span (bottom, top)
    gap_y: tuple        # the poly-contact gap between the rows (bottom, top)
    m1_pitch: float     # horizontal Metal1 track pitch
    m2_pitch: float     # vertical track pitch (Metal2)
    edge_keepout: float  # Activ/GatPoly/Metal1 keep-out from the side edges (half the space rule)


@rules.per_kit
def rows() -> Rows:
    f = kfacts.measure()
    r = rules.rule
    nw_bot = f.nwell_bottom_mode
    psd_bot, psd_top = f.psd_pmos_bottom, f.psd_pmos_top
    tie_psd_top = f.psd_tie_y[1]
    # NMOS: its gates keep pSD.j from the tie pSD below (a neighbour's or our tap's), and its Activ
    # keeps NW.d from the NWell and pSD.d / pSD.j from the PMOS pSD band above.
    n_bot = snap_up(tie_psd_top + r("pSD_j"))
    n_top = snap_down(min(nw_bot - r("NW_d"), psd_bot - r("pSD_j")))
    # PMOS: NWell encloses it by NW.c, the pSD band encloses its gates by pSD.i.
    p_bot = snap_up(max(nw_bot + r("NW_c"), psd_bot + r("pSD_i")))
    p_top = snap_down(psd_top - r("pSD_i"))
    # half the space rules, and pSD.c: the pSD band overhangs the side by psd_side only
    keep = snap_up(max(max(r("Act_b"), r("Gat_b"), r("M1_b")) / 2, r("pSD_c") - f.psd_side))
    return Rows(height=f.height, site=f.site, rail_w=f.rail_width,
                nwell_y=(nw_bot, f.nwell_top), nwell_side=f.nwell_side,
                psd_y=(psd_bot, psd_top), psd_side=f.psd_side,
                nmos_y=(n_bot, n_top), pmos_y=(p_bot, p_top), gap_y=(n_top, p_bot),
                m1_pitch=rules.routing_layer("Metal1").pitch,
                m2_pitch=rules.routing_layer("Metal2").pitch, edge_keepout=keep)


class Canvas:
    """One cell of one row: the frame (boundary, rails, wells) and drawing primitives."""

    def __init__(self, name: str, sites: int):
        self.rows = rows()
        self.name, self.sites = name, sites
        self.width = round(sites * self.rows.site, 6)
        self.layout = db.Layout()
        self.layout.dbu = DBU
        self.cell = self.layout.create_cell(name)

    # -- primitives -------------------------------------------------------------------------------
    def li(self, name: str, purpose: str = "drawing") -> int:
        l, d = rules.layer(name, purpose)
        return self.layout.layer(l, d)

    def rect(self, layer: str, x0: float, y0: float, x1: float, y1: float, purpose: str = "drawing"):
        box = db.Box(to_dbu(min(x0, x1)), to_dbu(min(y0, y1)), to_dbu(max(x0, x1)), to_dbu(max(y0, y1)))
        self.cell.shapes(self.li(layer, purpose)).insert(box)
        return box

    def label(self, layer: str, text: str, x: float, y: float, purpose: str = "text"):
        self.cell.shapes(self.li(layer, purpose)).insert(db.Text(text, db.Trans(to_dbu(x), to_dbu(y))))

    def pin(self, net: str, x0: float, y0: float, x1: float, y1: float):
        """A Metal1 pin: drawing + pin purpose + a label at its centre."""
        self.rect("Metal1", x0, y0, x1, y1)
        self.rect("Metal1", x0, y0, x1, y1, "pin")
        self.label("Metal1", net, (x0 + x1) / 2, (y0 + y1) / 2)

    def cont(self, x: float, y: float):
        """A Cont centred on (x, y)."""
        h = rules.rule("Cnt_a") / 2
        self.rect("Cont", x - h, y - h, x + h, y + h)

    # -- frame ------------------------------------------------------------------------------------
    def frame(self, nwell: bool = True, psd: bool = True, ties: bool = True):
        """Boundary, both rails as VSS/VDD pins, NWell, the PMOS pSD band and (like the kit's
        cells) tie strips under both rails, which cost no area: the device rows keep clear of the
        tie pSD anyway, for the sake of a neighbour's ties."""
        R, W = self.rows, self.width
        bl, bd = kfacts.measure().boundary_layer
        self.cell.shapes(self.layout.layer(bl, bd)).insert(db.Box(0, 0, to_dbu(W), to_dbu(R.height)))
        h = R.rail_w / 2
        self.pin("VSS", 0, -h, W, h)
        self.pin("VDD", 0, R.height - h, W, R.height + h)
        if nwell:
            self.rect("NWell", -R.nwell_side, R.nwell_y[0], W + R.nwell_side, R.nwell_y[1])
        if psd:
            self.rect("pSD", -R.psd_side, R.psd_y[0], W + R.psd_side, R.psd_y[1])
        if ties:
            self.ties()

    def ties(self):
        """Substrate (P+, under VSS) and well (N+, under VDD) tie strips at the kit's positions."""
        f, W = kfacts.measure(), self.width
        for y0, y1 in (f.tie_vss_y, f.tie_vdd_y):
            self.rect("Activ", 0, y0, W, y1)
            yc = (y0 + y1) / 2
            n = int(round((W - f.tie_cont_x0) / f.tie_cont_pitch + 1e-6))
            for k in range(max(n, 1)):
                x = f.tie_cont_x0 + k * f.tie_cont_pitch + f.tie_cont / 2
                if x + f.tie_cont / 2 <= W:
                    self.cont(x, yc)
        self.rect("pSD", -f.psd_side, f.psd_tie_y[0], W + f.psd_side, f.psd_tie_y[1])

    def write(self, path: str):
        self.layout.write(path)

    # -- devices ----------------------------------------------------------------------------------
    def diffusion(self, kind: str, x0: float, y0: float, w: float, cols: str) -> list[float]:
        """A diffusion strip from x0 (its left Activ edge) with columns left to right.

        `cols` is a string of 'c' (a source/drain contact column, contacts stacked over the width)
        and 'g' (a gate), e.g. 'cgc' for one transistor, 'cggc' for a series pair, 'cgcgc' for two
        sharing a drain. The strip's Activ spans y0..y0+w. Returns the x centre of each column.
        kind 'p' also needs the pSD band (drawn by frame()); 'n' needs nothing more.
        """
        r = rules.rule
        cw, gl = r("Cnt_a"), r("Gat_a")
        gap = {("c", "g"): r("Cnt_f"), ("g", "c"): r("Cnt_f"), ("g", "g"): r("Gat_b"),
               ("c", "c"): r("Cnt_b")}
        end = {"c": r("Cnt_c"), "g": r("Act_c")}
        size = {"c": cw, "g": gl}
        x = x0 + end[cols[0]]
        centres = []
        for i, c in enumerate(cols):
            if i:
                x += gap[(cols[i - 1], c)]
            centres.append(round(x + size[c] / 2, 6))
            x += size[c]
        x1 = x + end[cols[-1]]
        self.rect("Activ", x0, y0, x1, y0 + w)
        for xc, c in zip(centres, cols):
            if c == "c":
                self.contact_column(xc, y0, y0 + w)
        return centres

    @staticmethod
    def contacted_width(n: int) -> float:
        """Activ width that holds n stacked contacts."""
        r = rules.rule
        return round(2 * r("Cnt_c") + n * r("Cnt_a") + (n - 1) * r("Cnt_b"), 6)

    def contact_column(self, x: float, y0: float, y1: float):
        """As many contacts as fit in y0..y1 with the Activ enclosure, evenly spread."""
        r = rules.rule
        cw, enc, sp = r("Cnt_a"), r("Cnt_c"), r("Cnt_b")
        span = y1 - y0 - 2 * enc
        n = max(1, int((span + sp) // (cw + sp) + 1e-9))
        pitch = (span - cw) / (n - 1) if n > 1 else 0
        for k in range(n):
            yc = snap_down(y0 + enc + cw / 2 + k * pitch) if n > 1 else (y0 + y1) / 2
            self.cont(x, yc)

    def gate(self, x: float, y0: float, y1: float):
        """A vertical GatPoly stripe centred on x, from y0 to y1 (give the Activ span: the
        end caps Gat.c are added here)."""
        h, cap = rules.rule("Gat_a") / 2, rules.rule("Gat_c")
        self.rect("GatPoly", x - h, y0 - cap, x + h, y1 + cap)

    def poly_contact(self, x: float, y: float, m1_horizontal: bool = True):
        """A GatPoly pad with a Cont and its Metal1 pad (end caps along the chosen direction)."""
        r = rules.rule
        h = r("Cnt_a") / 2
        pe = h + r("Cnt_d")
        self.rect("GatPoly", x - pe, y - pe, x + pe, y + pe)
        self.cont(x, y)
        self.m1_pad(x, y, m1_horizontal)

    def m1_pad(self, x: float, y: float, horizontal: bool = True):
        """Metal1 over a Cont: M1.c on the sides, the end-cap enclosure M1.c1 on the ends."""
        r = rules.rule
        h, e = r("Cnt_a") / 2, r("Cnt_a") / 2 + r("M1_c1")
        if horizontal:
            self.rect("Metal1", x - e, y - h, x + e, y + h)
        else:
            self.rect("Metal1", x - h, y - e, x + h, y + e)

    def m1(self, *pts: tuple, w: float | None = None):
        """A Manhattan Metal1 path through pts (um), width M1.a by default, square ends."""
        w = w or rules.rule("M1_a")
        h = w / 2
        for (xa, ya), (xb, yb) in zip(pts, pts[1:]):
            if xa != xb and ya != yb:
                raise ValueError(f"{self.name}: Metal1 segment {(xa, ya)}->{(xb, yb)} is not Manhattan")
            self.rect("Metal1", min(xa, xb) - h, min(ya, yb) - h, max(xa, xb) + h, max(ya, yb) + h)
