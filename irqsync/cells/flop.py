"""Sequential cells: the high-gain master/slave D flip-flop `irqsync_dff_x1`.

Circuit (cells/irqsync_dff_x1/irqsync_dff_x1.cdl is the reference; W per device is read from it):
  I1 CLK->cn, I2 cn->cp (clock buffer); I3 D->db;
  master: I4 m->mb, I5 mb->m (unclocked pair), written by T1 (D<->m) and T2 (db<->mb), N gate cn, P gate cp;
  slave: T3 (mb<->s; N gate cp, P gate cn), I6 s->sb, I7 sb->f, T4 (f<->s; N cn, P cp); I8 s->Q.

Layout: one row; the N row and the P row have the same column order, so every contact column
holds one net in both rows (or VSS below / VDD above) and every gate column is an inverter (one
poly stripe) or a transmission gate (split N and P stripes).

Metal1 resources (why the plan looks like this):
  * a source column's straps run rail to device, so it can only be crossed in the N/P gap (level G);
  * a signal column's strap crosses the gap, so it can only be crossed below the NMOS (level B) or
    above the PMOS (level T);
  * so inverters keep their sources outward when two nets must pass (the master pair is
    `VSS I4 mb | m I5 VSS`: mb reaches I5 below, m reaches I4 above, and each leaves through the gap).
The complementary clocks reach the split gates from two short Metal2 lines (cn near VSS, cp near
VDD) through Via1 on the TG pads (N pads at B, P pads at T); mb and s each need one Metal2 jumper.
"""
from __future__ import annotations

import math
import re
from pathlib import Path

from irqsync.kit import rules
from irqsync.layout.canvas import Canvas, rows, snap_up

CELL = "irqsync_dff_x1"
CDL = Path(__file__).resolve().parents[2] / "cells" / CELL / f"{CELL}.cdl"

# Devices: name -> (N gate net, P gate net).  Inverters have one gate net; TGs a split gate.
DEVICES = {
    "I1": ("CLK", "CLK"), "I2": ("cn", "cn"), "I3": ("D", "D"),
    "I4": ("m", "m"), "I5": ("mb", "mb"), "I6": ("s", "s"), "I7": ("sb", "sb"), "I8": ("s", "s"),
    "T1": ("cn", "cp"), "T2": ("cn", "cp"), "T3": ("cp", "cn"), "T4": ("cn", "cp"),
}

# Column plan, left to right.
#   ("c", net, id)          contact column: net in both rows ("VSS" = VSS below, VDD above)
#   ("g", dev, pads)        gate column; pads = list of (rows "NP"|"N"|"P", level B|G|T, dx, m2 net|None)
#                           dx in units of `off` (pad offset toward a free neighbour) or "jog"
#   ("|", extra)            diffusion break (+ extra space)
#   ("+", extra)            extra space between the next two columns
PLAN = [
    # slave output side: Q <- I8(s), I6 s->sb; both gates on s, joined in the gap over VSS
    ("c", "Q", "q"), ("g", "I8", []), ("c", "VSS", "v1"),
    ("g", "I6", [("NP", "G", "v1", None)]), ("c", "sb", "sb"),
    ("|", 0),
    # I7 sb->f, then the slave TGs T4 (f-s) and T3 (s-mb); T3 is the split gate with the
    # opposite polarity: N pad at B on cp, P pad jogged right at T on cn
    ("c", "VSS", "v2"), ("g", "I7", [("NP", "G", -1, None)]), ("c", "f", "f"),
    ("g", "T4", [("N", "B", 0, "cn"), ("P", "T", 0, "cp")]), ("c", "s", "s"),
    ("+", "t3"),
    ("g", "T3", [("N", "B", 0, "cp"), ("P", "T", "jog", "cn")]), ("c", "mb", "mb1"),
    ("|", "jog"),
    # master pair, sources outward
    ("c", "VSS", "v3"), ("g", "I4", [("NP", "T", +1, None)]), ("c", "mb", "mb"),
    ("|", 0),
    ("c", "m", "m"), ("g", "I5", [("NP", "B", -1, None)]), ("c", "VSS", "v4"),
    ("|", 0),
    # T1 D->m
    ("c", "m", "m1"), ("g", "T1", [("N", "B", 0, "cn"), ("P", "T", 0, "cp")]), ("c", "D", "d"),
    ("|", 0),
    # I3 D->db, T2 db->mb
    ("c", "VSS", "v5"), ("g", "I3", [("NP", "G", -1, None)]), ("c", "db", "db"),
    ("g", "T2", [("N", "B", 0, "cn"), ("P", "T", 0, "cp")]), ("c", "mb", "mb2"),
    ("|", 0),
    # clock buffer
    ("c", "VSS", "v6"), ("g", "I1", [("NP", "G", -1, None)]), ("c", "cn", "cn"),
    ("|", 0),
    ("c", "VSS", "v7"), ("g", "I2", [("NP", "B", "via", "cn")]), ("c", "cp", "cp"),
]

# Poly bridges in the gap: (gate, gate); I8 and I6 share the contact placed over v1.
POLY_BRIDGES = [("I8", "I6")]
# Explicit Metal1 routes: (level, net, from, to); endpoints are column ids or gate names (their pad).
M1_ROUTES = [
    ("G", "sb", "sb", "I7"),      # over the I7 source
    ("G", "mb", "mb", "mb1"),     # master mb leaves left through the gap
    ("G", "m", "m", "m1"),        # master m leaves right through the gap
    ("G", "D", "d", "I3"),        # D to the I3 gate over its source
    ("B", "mb", "mb", "I5"),      # pair: mb under the m column to the I5 gate
    ("T", "m", "m", "I4"),        # pair: m over the mb column to the I4 gate
]
# Metal2 (with Via1) at the gap: the extra mb branch and s.  Contact columns get the via on their
# strap; "v1" carries s on the I8-I6 gap wire.
M2_JUMPERS = [("mb", "mb", "mb2"), ("s", "s", "v1")]
# Strap extensions for the Metal2 clock lines (Via1 on the strap end).
STRAP_VIAS = [("cn", "B", "cn"), ("cp", "T", "cp")]
PINS = {"Q": "q", "D": ("G", "d", "I3"), "CLK": "I1"}


def default_widths() -> dict:
    """Sizing used when the CDL does not exist: the pair and the TGs 0.50/0.75 um, rest 0.36/0.54 um."""
    w = {}
    for d in DEVICES:
        big = d in ("I4", "I5", "T1", "T2", "T3", "T4")
        w[d] = (0.50, 0.75) if big else (0.36, 0.54)
    return w


def _num(v: str) -> float:
    m = re.fullmatch(r"([0-9.eE+-]+)([a-zA-Z]*)", v)
    scale = {"": 1e6, "u": 1.0, "n": 1e-3, "m": 1e3}[m.group(2).lower()[:1]]
    return float(m.group(1)) * scale


def read_cdl(path: Path = CDL) -> list[tuple]:
    """[(model, d, g, s, w_um, l_um)] of the cell's subcircuit."""
    devs, inside = [], False
    for line in path.read_text().splitlines():
        t = line.split()
        if not t or t[0].startswith("*"):
            continue
        if t[0].upper() == ".SUBCKT":
            inside = t[1] == CELL
            continue
        if t[0].upper() == ".ENDS":
            inside = False
            continue
        if inside and t[0][0] in "Mm":
            kv = dict(x.split("=", 1) for x in t if "=" in x)
            model = next(x for x in t if x.startswith("sg13_"))
            devs.append((model, t[1], t[2], t[3], _num(kv["w"]), _num(kv["l"])))
    return devs


def _expected(placed: dict) -> dict:
    """The devices the plan draws: key (model, gate, {d, s}) -> device name + row."""
    out = {}
    for name, (gn, gp) in DEVICES.items():
        a, b = placed[name]
        for row, g, model, src in (("N", gn, "sg13_lv_nmos", "VSS"), ("P", gp, "sg13_lv_pmos", "VDD")):
            ends = frozenset(src if x == "VSS" else x for x in (a, b))
            out[(model, g, ends)] = (name, row)
    return out


def widths_from_cdl(placed: dict) -> dict:
    """W per device from the CDL, checking that the CDL is exactly the plan's devices."""
    want = _expected(placed)
    got = {}
    for model, d, g, s, w, l in read_cdl():
        key = (model, g, frozenset((d, s)))
        if key not in want:
            raise ValueError(f"{CDL}: device {model} d={d} g={g} s={s} is not in the layout plan")
        got[want[key]] = w
    missing = [v for v in want.values() if v not in got]
    if missing:
        raise ValueError(f"{CDL}: layout plan devices missing from the CDL: {missing}")
    return {n: (got[(n, "N")], got[(n, "P")]) for n in DEVICES}


def dff(name: str = CELL) -> Canvas:
    R, r = rows(), rules.rule
    cw, enc, gl = r("Cnt_a"), r("Cnt_c"), r("Gat_a")
    m1w, m1s, cap = r("M1_a"), r("M1_b"), r("M1_c1")
    H = R.height

    # --- device terminals from the plan (which contact columns flank each gate)
    term, cids = {}, {}
    for i, t in enumerate(PLAN):
        if t[0] == "g":
            left = next(u for u in reversed(PLAN[:i]) if u[0] == "c")
            right = next(u for u in PLAN[i + 1:] if u[0] == "c")
            term[t[1]] = (left[1], right[1])
            cids[t[1]] = (left[2], right[2])
    W = widths_from_cdl(term) if CDL.exists() else default_widths()

    # --- vertical plan (um), all from rules
    v1, v1c, v1e = r("V1_a"), r("V1_c"), r("V1_c1")
    m2w, m2s, m2e = r("Mn_a"), r("Mn_b"), r("Mn_c")
    m2cap = r("Mn_c1")
    pad = snap_up(max(v1 + 2 * v1e, math.sqrt(r("M1_d"))))       # Metal1 island under a via
    y_cn = (m2s + m2w) / 2                                       # Metal2 lines keep Mn.b/2 off the edge
    y_cp = H - y_cn
    y_b = round(max(R.rail_w / 2 + m1s + pad / 2,                 # B: under the NMOS
                    y_cn + m2w / 2 + m2s + v1 / 2 + m2cap), 6)
    y_t = round(H - y_b, 6)                                       # T: over the PMOS
    gmin = R.gap_y[0] + r("Cnt_e") + cw / 2
    y_g = round(math.ceil(gmin / R.m1_pitch - 1e-9) * R.m1_pitch, 6)   # G: the Metal1 track in the gap
    y_gv = round((R.gap_y[0] + R.gap_y[1]) / 2, 6)                # a via pad in the gap: centred
    yn_c = round(R.nmos_y[1] - enc - cw / 2, 6)                   # N contacts hug the gap
    off = round(cw / 2 + m1s + (cw + 2 * cap) / 2 - (cw / 2 + r("Cnt_f") + gl / 2), 6)  # pad offset
    voff = round(cw / 2 + m1s + pad / 2 - (cw / 2 + r("Cnt_f") + gl / 2), 6)            # via-pad offset

    # --- x positions
    cg = cw / 2 + r("Cnt_f") + gl / 2                             # contact centre to gate centre
    cc = cw + 2 * enc + r("Act_b")                                # across a diffusion break
    jog = round(m2w + m2s, 6)                                     # T3's P pad: one Metal2 pitch over
    extra = {"t3": round(m2w / 2 + m2s + m2w / 2 - cg, 6),        # s via vs the T3 cp stub
             "jog": round(jog + pad / 2 + m1s + cw / 2 - (cg + cc), 6), 0: 0}
    x = R.edge_keepout + enc + cw / 2
    xs, pending, prev = {}, 0.0, None
    for t in PLAN:
        if t[0] in "|+":
            pending += max(0.0, extra[t[1]]) + (cc if t[0] == "|" else 0)
            continue
        if prev is not None:
            x += pending + (0 if t[0] == "|" else (cg if "g" in (prev, t[0]) else 0))
        pending = 0.0
        key = t[2] if t[0] == "c" else t[1]
        xs[key] = round(x, 6)
        prev = t[0]
    sites = math.ceil((x + cw / 2 + enc + R.edge_keepout) / R.site - 1e-9)
    # shift the plan right (within the slack) so the Q strap and the CLK pad each cover a pin-grid
    # x (half a Metal2 pitch phase)
    slack = sites * R.site - (x + cw / 2 + enc + R.edge_keepout)
    px0, pp = R.m2_pitch / 2, R.m2_pitch
    ipad = xs["I1"] - off

    def margin(xc, hw):
        k = round((xc - px0) / pp)
        return hw - abs(xc - (px0 + k * pp))
    steps = int(slack / rules.grid())
    best = max((min(margin(xs["q"] + i * rules.grid(), cw / 2),
                    margin(ipad + i * rules.grid(), cw / 2 + cap)), i) for i in range(steps + 1))
    sh = best[1] * rules.grid()
    xs = {k: round(v + sh, 6) for k, v in xs.items()}
    c = Canvas(name, sites)
    c.frame()

    # --- diffusion: one Activ box per device and row (N top at the gap, P bottom at the gap).
    # A shared column between devices of different W takes the narrower one's contacts; the wider
    # device's box stops Gat.d short of the narrower device's gate.
    half = cw / 2 + enc
    short = cg - gl / 2 - r("Gat_d")
    gates = [t for t in PLAN if t[0] == "g"]
    side = {}                            # contact id -> devices on it
    for t in gates:
        for k in cids[t[1]]:
            side.setdefault(k, []).append(t[1])
    n_w = {k: min(W[d][0] for d in v) for k, v in side.items()}
    p_w = {k: min(W[d][1] for d in v) for k, v in side.items()}
    for t in gates:
        (left, right), d = cids[t[1]], t[1]
        for row, (y0, sign) in enumerate(((R.nmos_y[1], -1), (R.pmos_y[0], +1))):
            w = W[d][row]
            wmin = (n_w, p_w)[row]
            xl = xs[left] - (half if wmin[left] >= w else short)
            xr = xs[right] + (half if wmin[right] >= w else short)
            c.rect("Activ", xl, y0, xr, y0 + sign * w)

    # --- contact columns and their straps
    def contacts(x0, y0, y1):
        """Contacts in y0..y1 (Activ span), evenly; returns (lowest, highest) centre."""
        sp = r("Cnt_b")
        span = y1 - y0 - 2 * enc
        n = max(1, int((span + sp) // (cw + sp) + 1e-9))
        ys = [round(y1 - enc - cw / 2 - k * (span - cw) / (n - 1), 3) if n > 1 else round(y1 - enc - cw / 2, 3)
              for k in range(n)]
        for y in ys:
            c.cont(x0, y)
        return min(ys), max(ys)

    ext = {k: [] for k in xs}           # extra strap levels
    for lvl, net, a, b in M1_ROUTES:
        for k in (a, b):
            if k in xs and k not in DEVICES:
                ext[k].append({"B": y_b, "T": y_t, "G": y_g}[lvl])
    for k, lvl, _ in STRAP_VIAS:
        ext[k].append({"B": y_b, "T": y_t}[lvl])
    e = cw / 2 + cap
    for t in PLAN:
        if t[0] != "c":
            continue
        k, xc = t[2], xs[t[2]]
        nlo, nhi = contacts(xc, R.nmos_y[1] - n_w[k], R.nmos_y[1])
        plo, phi = contacts(xc, R.pmos_y[0], R.pmos_y[0] + p_w[k])
        if t[1] == "VSS":
            c.m1((xc, 0), (xc, nhi + e - m1w / 2))
            c.m1((xc, H), (xc, plo - e + m1w / 2))
        else:
            ys = [nlo - e + m1w / 2, phi + e - m1w / 2] + ext[k]
            c.m1((xc, min(ys)), (xc, max(ys)))

    # --- gates and their pads
    padxy = {}                          # gate -> (x, y) of its Metal1 pad (for routes)
    vias = {}                           # m2 net -> [(x, y)]
    pe = cw / 2 + r("Cnt_d")
    for t in PLAN:
        if t[0] != "g":
            continue
        dev, pads = t[1], t[2]
        xg = xs[dev]
        wn, wp = W[dev]
        nb, nt = R.nmos_y[1] - wn, R.nmos_y[1]
        pb, pt = R.pmos_y[0], R.pmos_y[0] + wp
        gcap = r("Gat_c")
        split = DEVICES[dev][0] != DEVICES[dev][1]
        ylo, yhi = nb - gcap, pt + gcap
        stripes = [(ylo, nt + gcap), (pb - gcap, yhi)] if split else [(ylo, yhi)]
        stripes = [list(s) for s in stripes]
        for rowsel, lvl, dx, net in pads:
            y = {"B": y_b, "T": y_t, "G": y_gv if (net and lvl == "G") else y_g}[lvl]
            if dx == "jog":
                xp = xg + jog
            elif dx in xs:
                xp = xs[dx]
            elif dx == "via":
                xp = xg + voff
            else:
                xp = xg + dx * off
            xp = round(xp, 6)
            # stretch the stripe that feeds this pad
            si = 0 if (rowsel == "N" or not split) else 1
            s = stripes[si]
            s[0], s[1] = min(s[0], y), max(s[1], y)
            c.rect("GatPoly", xp - pe, y - pe, xp + pe, y + pe)
            if abs(xp - xg) > pe:
                c.rect("GatPoly", xg - gl / 2, y - gl / 2, xp, y + gl / 2)
            c.cont(xp, y)
            if net:
                c.rect("Metal1", xp - pad / 2, y - pad / 2, xp + pad / 2, y + pad / 2)
                vias.setdefault(net, []).append((xp, y))
            else:
                c.m1_pad(xp, y, True)
            padxy[dev] = (xp, y)
        for y0, y1 in stripes:
            c.rect("GatPoly", xg - gl / 2, y0, xg + gl / 2, y1)

    for a, b in POLY_BRIDGES:
        c.rect("GatPoly", xs[a] - gl / 2, y_g - pe, xs[b] + gl / 2, y_g + pe)   # pad-tall: no notch

    # --- Metal1 routes
    def at(k, lvl):
        y = {"B": y_b, "T": y_t, "G": y_g}[lvl]
        return (padxy[k][0], y) if k in DEVICES else (xs[k], y)

    for lvl, net, a, b in M1_ROUTES:
        c.m1(at(a, lvl), at(b, lvl))

    # --- Via1 + Metal2
    def via(xv, yv):
        h = v1 / 2
        c.rect("Via1", xv - h, yv - h, xv + h, yv + h)
        c.rect("Metal1", xv - h - v1c, yv - h - v1e, xv + h + v1c, yv + h + v1e)
        c.rect("Metal2", xv - h - m2e, yv - h - m2cap, xv + h + m2e, yv + h + m2cap)

    for k, lvl, net in STRAP_VIAS:
        vias.setdefault(net, []).append((xs[k], {"B": y_b, "T": y_t}[lvl]))
    for net, a, b in M2_JUMPERS:
        pts = [(xs[k], y_gv) for k in (a, b)]
        for p in pts:
            via(*p)
        c.rect("Metal2", min(p[0] for p in pts), y_gv - m2w / 2, max(p[0] for p in pts), y_gv + m2w / 2)
    # the s via sits on the I8-I6 gap wire over v1: give it an island there
    xv = xs["v1"]
    c.rect("Metal1", xv - pad / 2, y_gv - pad / 2, xv + pad / 2, y_gv + pad / 2)
    for net, yl in (("cn", y_cn), ("cp", y_cp)):
        pts = vias[net]
        for xv, yv in pts:
            via(xv, yv)
            c.rect("Metal2", xv - m2w / 2, min(yl, yv), xv + m2w / 2, max(yl, yv))
        c.rect("Metal2", min(p[0] for p in pts) - m2w / 2, yl - m2w / 2,
               max(p[0] for p in pts) + m2w / 2, yl + m2w / 2)

    # --- pins (Metal1), all on the x phase half a Metal2 pitch off 0, y on the Metal1 pitch
    h = m1w / 2
    xq = xs["q"]
    c.pin("Q", xq - h, y_g - h, xq + h, y_g + h)
    xa, _ = at("d", "G")
    xb, _ = padxy["I3"]
    c.pin("D", min(xa, xb) - h, y_g - h, max(xa, xb) + h, y_g + h)
    xp, _ = padxy["I1"]
    # the CLK pad alone is under M1.d: grow it left over the free I1 source column and up the gap
    x1 = xp + cw / 2 + cap
    x0 = x1 - 2 * (cw / 2 + cap) - (off + cg - (cw / 2 + cap)) + m1w / 2
    y1 = y_g - h + snap_up(r("M1_d") / (x1 - x0))
    c.rect("Metal1", x0, y_g - h, x1, y1)
    c.pin("CLK", xp - cw / 2 - cap, y_g - h, x1, y_g + h)     # the pin: the contact pad itself
    return c


def cells() -> dict:
    return {CELL: dff}
