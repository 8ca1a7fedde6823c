"""A data-driven row engine: draw a one-row cell from a small plan of columns.

A `Plan` lists columns left to right; the N row and the P row share the column order:

  ("c", id, n, p)   contact column; n / p is the net of the N / P row there:
                      "VSS"  the supply (VSS below, VDD above): a strap to the rail,
                      "net"  contacts and a Metal1 strap,
                      "~net" diffusion without a contact (a series node),
                      None   no diffusion in that row.
  ("c", id, n, p, "split")
                    the same, but one net in both rows gets a strap per row that does not
                    cross the gap (the net is joined elsewhere, e.g. through a gate's poly),
                    so a route in the gap passes over the column.
  ("g", dev, pads)  gate column; pads = [(rows "NP"|"N"|"P", level, dx, m2 net|None)]
                      level: a y level (LEVELS); dx: 0 (at the gate), a number of pad
                      offsets (toward a free neighbour), a column id, or "via" (a via pad
                      one via-pad offset to the right)
  ("|", extra)      diffusion break (+ extra space)
  ("+", extra)      extra space between the next two columns
  extra: 0, a number (um) or a name of EXTRAS.

Devices: dev -> Dev(N gate net, P gate net, W N, W P); a gate net None = no device in that row
(e.g. an N-only reset pull-down). Routes are horizontal Metal1 at a level between two keys
(column ids or gate names = their last pad). Vias put Via1 on a column strap at a level. Every
Metal2 net is drawn as one horizontal line (at `m2[net]`, default the level of its first via)
joined to each of its vias by a vertical stub.

Why the levels (Metal1 resources): a supply column's straps run rail to device, so it is crossed
only in the N/P gap (G); a signal column's strap crosses the gap, so it is crossed only below the
NMOS (B) or above the PMOS (T). The complementary clocks run on two Metal2 lines at the cell
edges (cn near VSS, cp near VDD), reached through Via1 on B pads (cn) and T pads (cp). A TG with
the opposite polarity takes its gates in poly from its two neighbours (`crossings`), so no Metal2
stub crosses the row's middle, which keeps two more Metal2 tracks (LN over the NMOS, LP over the
PMOS, on a Metal1 track) free along the whole cell, e.g. for a reset line.

Fragments: `rename(plan, nets, tag)` prefixes ids and device names with `tag.` and renames nets;
`concat(*plans)` joins fragments (put the separating "|" into the fragments).
"""
from __future__ import annotations

import collections
import functools
import math
import re
from dataclasses import dataclass, field
from pathlib import Path

from irqsync.kit import facts as kfacts
from irqsync.kit import rules
import klayout.db as db

from irqsync.layout.canvas import Canvas, rows, snap_down, snap_up, to_dbu

SUPPLY = "VSS"
Dev = collections.namedtuple("Dev", "n p wn wp")


@dataclass
class Plan:
    cols: list
    devices: dict
    bridges: list = field(default_factory=list)     # (gate, gate): poly joined at the first's pad;
    #                                                 (gate, gate, level): at that level, no pad needed
    routes: list = field(default_factory=list)      # (level, net, key, key)
    vias: list = field(default_factory=list)        # (net, column id, level)
    crossings: list = field(default_factory=list)   # (left TG, mid TG, right TG): mid's N gate from
    #                                                 right's P stripe, mid's P gate from left's N
    pins: list = field(default_factory=list)        # (name, level, key, key, span): span None =
    #   the strap/pad, a number = half width about the keys' centre, (da, db) = offsets from the keys
    m2: dict = field(default_factory=dict)          # net -> level of its Metal2 line
    islands: list = field(default_factory=list)     # (net, column id, level): a Metal1 island with
    #                                                 Via1 to the net's Metal2, off the column's strap
    # Metal1-only plans (no Metal2) route their long nets on GatPoly lines along the bottom ("PB")
    # and top ("PT") edges: a pad ("N"|"P", "PB"|"PT", 0, None) runs that row's stripe into the line
    # of its gate net, and a tap joins a column's strap to the line of its net
    ltaps: list = field(default_factory=list)       # (net, column id, line, dx): that contact, dx um
    #   to the column's side


# ------------------------------------------------------------------------------- fragments

def _rn(v, nets):
    if v is None:
        return None
    if v.startswith("~"):
        return "~" + nets.get(v[1:], v[1:])
    return nets.get(v, v)


def rename(plan: Plan, nets: dict, tag: str) -> Plan:
    """The plan with ids and devices prefixed `tag.` and nets renamed (others kept: shared nets)."""
    ids = {t[1] for t in plan.cols if t[0] in "cg"}
    def k(v):                                   # an id, or a gate's pad by level (`I5@t`)
        if isinstance(v, str) and (v in ids or v.partition("@")[0] in ids):
            return f"{tag}.{v}"
        return v
    cols = []
    for t in plan.cols:
        if t[0] == "c":
            cols.append(("c", k(t[1]), _rn(t[2], nets), _rn(t[3], nets), *t[4:]))
        elif t[0] == "g":
            cols.append(("g", k(t[1]), [(r, l, (k(dx[0]), dx[1]) if isinstance(dx, tuple) else k(dx),
                                         _rn(n, nets), *rest) for r, l, dx, n, *rest in t[2]]))
        else:
            cols.append(t)
    return Plan(
        cols=cols,
        devices={k(d): Dev(_rn(v.n, nets), _rn(v.p, nets), v.wn, v.wp) for d, v in plan.devices.items()},
        bridges=[(k(a), k(b), *rest) for a, b, *rest in plan.bridges],
        routes=[(l, _rn(n, nets), k(a), k(b)) for l, n, a, b in plan.routes],
        vias=[(_rn(n, nets), k(c), l) for n, c, l in plan.vias],
        crossings=[tuple(k(x) for x in t) for t in plan.crossings],
        pins=[(p, l, k(a), k(b), h) for p, l, a, b, h in plan.pins],
        m2={_rn(n, nets): l for n, l in plan.m2.items()},
        islands=[(_rn(n, nets), k(c), l) for n, c, l in plan.islands],
        ltaps=[(_rn(n, nets), k(c), l, d) for n, c, l, d in plan.ltaps])


def concat(*plans: Plan) -> Plan:
    out = Plan([], {})
    for p in plans:
        out.cols += p.cols
        dup = set(out.devices) & set(p.devices)
        if dup:
            raise ValueError(f"fragments share device names {sorted(dup)}: rename them")
        out.devices.update(p.devices)
        out.bridges += p.bridges
        out.routes += p.routes
        out.vias += p.vias
        out.crossings += p.crossings
        out.pins += p.pins
        out.m2.update(p.m2)
        out.islands += p.islands
        out.ltaps += p.ltaps
    return out


# ------------------------------------------------------------------------------- devices / CDL

def _row_net(v, row):
    if v is None:
        return None
    v = v.lstrip("~")
    return ("VSS" if row == "N" else "VDD") if v == SUPPLY else v


def terminals(plan: Plan) -> dict:
    """dev -> (left column, right column) tuple of the contact columns flanking each gate."""
    out = {}
    for i, t in enumerate(plan.cols):
        if t[0] == "g":
            left = next(u for u in reversed(plan.cols[:i]) if u[0] == "c")
            right = next(u for u in plan.cols[i + 1:] if u[0] == "c")
            out[t[1]] = (left, right)
    return out


def devices(plan: Plan) -> list[tuple]:
    """[(model, gate, frozenset(d, s), w_um)] of every transistor the plan draws."""
    out = []
    for dev, (left, right) in terminals(plan).items():
        d = plan.devices[dev]
        for row, g, w, model, k in (("N", d.n, d.wn, "sg13_lv_nmos", 2), ("P", d.p, d.wp, "sg13_lv_pmos", 3)):
            if g is None:
                continue
            ends = (_row_net(left[k], row), _row_net(right[k], row))
            if None in ends:
                raise ValueError(f"device {dev} {row}: a flanking column has no {row} diffusion")
            out.append((model, g, frozenset(ends), round(w, 4)))
    return out


def cdl_um(v: str) -> float:
    """A CDL size ('500.00n', '0.5u', '5e-07') in um."""
    m = re.fullmatch(r"([0-9.eE+-]+)([a-zA-Z]*)", v)
    scale = {"": 1e6, "u": 1.0, "n": 1e-3, "m": 1e3}[m.group(2).lower()[:1]]
    return float(m.group(1)) * scale


def read_cdl(path: Path, cell: str) -> list[tuple]:
    """[(model, gate, frozenset(d, s), w_um)] of subckt `cell` (bulk ignored)."""
    devs, inside = [], False
    for line in Path(path).read_text().splitlines():
        t = line.split()
        if not t or t[0].startswith("*"):
            continue
        if t[0].upper() == ".SUBCKT":
            inside = t[1] == cell
        elif t[0].upper() == ".ENDS":
            inside = False
        elif inside and t[0][0] in "Mm":
            kv = dict(x.split("=", 1) for x in t if "=" in x)
            model = next(x for x in t if x.startswith("sg13_"))
            devs.append((model, t[2], frozenset((t[1], t[3])), round(cdl_um(kv["w"]), 4)))
    return devs


def check_cdl(plan: Plan, path: Path, cell: str):
    """Raise unless the CDL holds exactly the plan's transistors (net names, gates, W)."""
    want, got = collections.Counter(devices(plan)), collections.Counter(read_cdl(path, cell))
    if want != got:
        fmt = lambda c: "; ".join(f"{m[6:]} g={g} {'/'.join(sorted(e))} w={w}" for m, g, e, w in c.elements())
        raise ValueError(f"{path}: CDL and layout plan of {cell} differ.\n  only in CDL: "
                         f"{fmt(got - want)}\n  only in plan: {fmt(want - got)}")


# ------------------------------------------------------------------------------- geometry

@dataclass(frozen=True)
class Geo:
    """Every dimension of the engine (um), derived from the kit rules."""
    cw: float; enc: float; gl: float; m1w: float; m1s: float; cap: float
    v1: float; v1c: float; v1e: float; m2w: float; m2s: float; m2e: float; m2cap: float
    pad: float; pe: float; cg: float; cc: float; off: float; voff: float
    levels: dict


def geo() -> Geo:
    R, r = rows(), rules.rule
    cw, enc, gl = r("Cnt_a"), r("Cnt_c"), r("Gat_a")
    m1w, m1s, cap = r("M1_a"), r("M1_b"), r("M1_c1")
    v1, v1c, v1e = r("V1_a"), r("V1_c"), r("V1_c1")
    m2w, m2s, m2e, m2cap = r("Mn_a"), r("Mn_b"), r("Mn_c"), r("Mn_c1")
    H = R.height
    pad = snap_up(max(v1 + 2 * v1e, math.sqrt(r("M1_d"))))       # Metal1 island under a via
    m2h = v1 / 2 + m2cap                                         # half height of a via's Metal2
    y_cn = (m2s + m2w) / 2                                       # Metal2 lines keep Mn.b/2 off the edge
    y_b = round(max(R.rail_w / 2 + m1s + pad / 2, y_cn + m2w / 2 + m2s + m2h), 6)
    y_t = round(H - y_b, 6)
    gmin = R.gap_y[0] + r("Cnt_e") + cw / 2
    p1 = R.m1_pitch
    y_g = round(math.ceil(gmin / p1 - 1e-9) * p1, 6)             # the Metal1 track in the gap
    y_gv = round((R.gap_y[0] + R.gap_y[1]) / 2, 6)               # gap via level: centred
    # LP: a Metal1 track over the PMOS whose vias clear the gap vias and the T vias in Metal2
    lo, hi = y_gv + 2 * m2h + m2s, y_t - 2 * m2h - m2s
    k = math.floor(hi / p1 + 1e-9)
    if k * p1 < lo - 1e-9:
        raise rules.KitError("no Metal1 track over the PMOS clears the Metal2 vias")
    y_lp = round(k * p1, 6)
    lo, hi = y_b + 2 * m2h + m2s, y_gv - 2 * m2h - m2s
    if hi < lo - 1e-9:
        raise rules.KitError("no Metal2 track over the NMOS clears the Metal2 vias")
    y_ln = snap_up((lo + hi) / 2)
    cg = cw / 2 + r("Cnt_f") + gl / 2                            # contact centre to gate centre
    # Metal1-only plans: GatPoly lines along both edges, Gat.d off the tie strips; pad levels b / t
    # keep Gat.b from them; a line tap's contact sits where its Metal1 keeps M1.b from the rail
    f = kfacts.measure()
    y_pb = round(f.tie_vss_y[1] + r("Gat_d") + gl / 2, 6)
    y_pt = round(f.tie_vdd_y[0] - r("Gat_d") - gl / 2, 6)
    pe = cw / 2 + r("Cnt_d")
    y_bl = snap_up(y_pb + gl / 2 + r("Gat_b") + pe)
    y_tl = snap_down(y_pt - gl / 2 - r("Gat_b") - pe)
    y_tap = snap_up(R.rail_w / 2 + m1s + cw / 2 + cap)
    return Geo(cw=cw, enc=enc, gl=gl, m1w=m1w, m1s=m1s, cap=cap, v1=v1, v1c=v1c, v1e=v1e,
               m2w=m2w, m2s=m2s, m2e=m2e, m2cap=m2cap, pad=pad, pe=cw / 2 + r("Cnt_d"), cg=cg,
               cc=cw + 2 * enc + r("Act_b"),
               off=round(cw / 2 + m1s + (cw + 2 * cap) / 2 - cg, 6),
               voff=round(cw / 2 + m1s + pad / 2 - cg, 6),
               levels={"B": y_b, "T": y_t, "G": y_g, "V": y_gv, "LN": y_ln, "LP": y_lp,
                       "cn": y_cn, "cp": H - y_cn, "PB": y_pb, "PT": y_pt, "b": y_bl, "t": y_tl,
                       "tapB": y_tap, "tapT": round(H - y_tap, 6)})


def extras(g: Geo) -> dict:
    """Named extra spaces (added to the contact-gate pitch)."""
    r = rules.rule
    # a gate pad over field between two columns with PMOS: poly keeps Gat.d from their Activ,
    # the pad's via island keeps M1.b from their straps
    rpad = max(g.cw / 2 + g.enc + r("Gat_d") + g.pe, g.m1w / 2 + g.m1s + g.pad / 2) - g.cg
    # a poly crossing: the jog stripe keeps Gat.b from both gates
    x3 = 2 * (g.gl + r("Gat_b")) - 2 * g.cg
    return {0: 0.0, "rpad": round(max(0.0, rpad), 6), "x3": round(max(0.0, x3), 6)}


def _xs(plan: Plan, g: Geo) -> tuple[dict, float]:
    """x of every column (from the left keep-out), and the right end of the last column."""
    R, ex = rows(), extras(g)
    x = R.edge_keepout + g.enc + g.cw / 2
    xs, pending, prev = {}, 0.0, None
    for t in plan.cols:
        if t[0] in "|+":
            e = ex[t[1]] if t[1] in ex else float(t[1])
            pending += e + (g.cc if t[0] == "|" else 0)
            continue
        if prev is not None:
            x += pending + (0 if prev == "|" else (g.cg if "g" in (prev, t[0]) else 0))
        pending = 0.0
        xs[t[1]] = round(x, 6)
        prev = t[0]
    return xs, x


def _track_margin(x0: float, x1: float, phase: float, pitch: float) -> float:
    """How far inside [x0, x1] the best vertical track lies (negative: no track inside)."""
    k0 = math.floor((x0 - phase) / pitch)
    return max(min(phase + k * pitch - x0, x1 - phase - k * pitch) for k in range(k0, k0 + 3))


def _gap_pins(plan: Plan) -> list:
    """Pins in the gap over a supply column (N row VSS) that does not carry the pin's net: their
    Metal1 crosses that column's strap end (flop.gap_pin)."""
    ccols = {t[1]: t for t in plan.cols if t[0] == "c"}
    return [p for p in plan.pins if p[1] == "G" and p[2] in ccols and ccols[p[2]][2] == SUPPLY
            and p[0] not in ccols[p[2]][2:4]]


def _supply_tops(plan: Plan, g: Geo) -> dict:
    """Supply column at a pin in the gap -> the highest top edge of its N contacts such that its
    strap, ended at that contact with side end caps (M1.c1 left and right, M1.c on top), keeps M1.b
    from a Via1 landing of either orientation on the pin's track: the pin then owns a track
    crossing. Those columns: the pin's key columns and the contact column left of them."""
    cc = [t for t in plan.cols if t[0] == "c"]
    idx = {t[1]: i for i, t in enumerate(cc)}
    y = snap_down(g.levels["G"] - g.v1 / 2 - g.v1e - g.m1s)
    out = {}
    for p in plan.pins:
        ks = [idx[k] for k in (p[2], p[3]) if k in idx]
        if p[1] != "G" or not ks:
            continue
        for t in cc[max(0, min(ks) - 1):max(ks) + 1]:
            if t[2] == SUPPLY:
                out[t[1]] = y
    return out


def _pad_x(xs: dict, g: Geo, dev: str, dx) -> float:
    xg = xs[dev]
    if isinstance(dx, tuple):                   # (column or gate id, um) : beside another column
        return round(xs[dx[0]] + dx[1], 6)
    if dx == "via":
        return round(xg + g.voff, 6)
    if isinstance(dx, str):
        return xs[dx]
    return round(xg + dx * g.off, 6)


def _pin_span(p: tuple, xs: dict, gates: dict, g: Geo, dx: float = 0.0) -> tuple:
    """x extent of pin spec `p` with the columns at `xs` shifted by dx."""
    _, lvl, a, b, half = p
    pts = [(_pad_x(xs, g, k, gates[k][2][-1][2]) if k in gates else xs[k]) + dx for k in (a, b)]
    if isinstance(half, tuple):                 # explicit offsets from the two keys
        return pts[0] + half[0], pts[1] + half[1]
    if half is not None:
        c0 = sum(pts) / 2
        return c0 - half, c0 + half
    e = (g.cw / 2 + g.cap) if (a == b and a in gates) else g.m1w / 2
    return min(pts) - e, max(pts) + e


def _gap_break(plan: Plan, g: Geo) -> int | None:
    """Index of the break right before the leftmost gap pin's column (where extra space moves the
    gap pins against the other pins), or None."""
    keys = {p[2] for p in _gap_pins(plan)}
    for i, t in enumerate(plan.cols):
        if t[0] == "c" and t[1] in keys:
            return i if i and plan.cols[i - 1][0] == "|" else None
    return None


def _shift(plan: Plan, g: Geo, xs: dict, gates: dict, ccols: dict, slack: float) -> tuple:
    """(score, shift) of the best shift to the right within the slack: every narrow pin on a track, then
    as many wide pins as possible holding a Via1 landing, pins on their own straps, margin."""
    R = rows()
    pitch, phase = R.m2_pitch, R.m2_pitch / 2
    grid = rules.grid()
    steps = int(round(slack / grid, 6))
    # a pin whose own contact column crosses the gap takes its via landing on that strap when a
    # track passes within `tol` of it; prefer the shift that gives the most such pins one phase
    anchors = [xs[k] for p in plan.pins for k in {p[2], p[3]} if k in ccols and p[0] in ccols[k][2:4]]
    tol = g.v1 / 2 + g.v1c

    def on_strap(dx):
        return max(sum(abs(_track_margin(x + dx, x + dx, ph, pitch)) <= tol for x in anchors)
                   for ph in (phase, phase + pitch / 2))

    # a pin wide enough to hold a Via1 landing (short side across) holds it only if a track runs
    # that far inside it
    hw = g.v1 / 2 + g.v1c

    def score(i):
        spans = [_pin_span(p, xs, gates, g, i * grid) for p in plan.pins]
        m = min([_track_margin(a, b, phase, pitch) for a, b in spans] or [0])
        wide = [_track_margin(a, b, phase, pitch) >= hw - 1e-9 for a, b in spans if b - a >= 2 * hw]
        return (m >= 0, sum(wide) - len(wide), on_strap(i * grid), m, -i)

    best = max(score(i) for i in range(steps + 1))
    return best, -best[-1] * grid


def edge_lines(plan: Plan) -> bool:
    """Whether the plan routes on the GatPoly edge lines (a Metal1-only plan)."""
    return bool(plan.ltaps) or any(pad[1] in ("PB", "PT") for t in plan.cols if t[0] == "g" for pad in t[2])


def _pin_breaks(plan: Plan) -> list[int]:
    """Index of the last break before each gap pin's column, left to right (Metal1-only plans,
    which may hold gap pins far apart: each break is tried on its own)."""
    keys = {p[2] for p in _gap_pins(plan)}
    out, last = [], None
    for i, t in enumerate(plan.cols):
        if t[0] == "|":
            last = i
        elif t[0] == "c" and t[1] in keys and last is not None and last not in out:
            out.append(last)
    return out


def _extent(plan: Plan, g: Geo, xs: dict, xend: float) -> tuple[float, float]:
    """x extent of the drawing: the end columns' diffusion and any GatPoly pad beyond it (a line
    tap or a gate pad set off to the side), which must keep the edge keep-out as well (abutment)."""
    first = next(t[1] for t in plan.cols if t[0] in "cg")
    lo, hi = xs[first] - g.cw / 2 - g.enc, xend + g.cw / 2 + g.enc
    pads = [xs[k] + d for _, k, _, d in plan.ltaps]
    pads += [_pad_x(xs, g, t[1], p[2]) for t in plan.cols if t[0] == "g"
             for p in t[2] if p[1] not in ("PB", "PT")]
    return min([lo] + [x - g.pe for x in pads]), max([hi] + [x + g.pe for x in pads])


def _place(plan: Plan, g: Geo, gates: dict, ccols: dict) -> tuple[dict, int]:
    """Column x (um) and the width in sites: the shift within the slack and, where the gap
    pins cannot all hold a landing, extra space before them (the least that makes them)."""
    R, at = rows(), _gap_break(plan, g)
    grid = rules.grid()
    steps = [round(k * grid, 6) for k in range(int(round(R.m2_pitch / grid)))]
    if edge_lines(plan):
        extra = [(0, 0.0)] + [(b, e) for b in _pin_breaks(plan) for e in steps[1:]]
    else:
        extra = [(at, 0.0)] if at is None else [(at, e) for e in steps]
    best = None
    for at, e in extra:
        cols = plan.cols if not e else plan.cols[:at + 1] + [("+", e)] + plan.cols[at + 1:]
        xs, xend = _xs(Plan(cols, plan.devices), g)
        lo, hi = _extent(plan, g, xs, xend)
        if lo < R.edge_keepout:                 # a pad left of the first column: all move right
            xs = {k: round(v + R.edge_keepout - lo, 6) for k, v in xs.items()}
            hi += R.edge_keepout - lo
        right = hi + R.edge_keepout
        sites = math.ceil(right / R.site - 1e-9)
        sc, sh = _shift(plan, g, xs, gates, ccols, sites * R.site - right)
        key = (sc[:2], -sites, sc[2:])
        if best is None or key > best[0]:
            best = (key, {k: round(v + sh, 6) for k, v in xs.items()}, sites)
        if sc[0] and sc[1] == 0 and e == 0:
            break
    return best[1], best[2]


def draw(plan: Plan, name: str) -> Canvas:
    """Draw the plan as cell `name` (one row, rails, wells, ties from the canvas)."""
    R, r, g = rows(), rules.rule, geo()
    L, H = g.levels, R.height
    cw, enc, gl, m1w, m1s, cap, pad, pe = g.cw, g.enc, g.gl, g.m1w, g.m1s, g.cap, g.pad, g.pe
    term = terminals(plan)
    devices(plan)                                                # validates the flanks
    gates = {t[1]: t for t in plan.cols if t[0] == "g"}
    ccols = {t[1]: t for t in plan.cols if t[0] == "c"}
    xs, sites = _place(plan, g, gates, ccols)
    pin_span = functools.partial(_pin_span, xs=xs, gates=gates, g=g)
    pad_x = functools.partial(_pad_x, xs, g)
    pitch, phase = R.m2_pitch, R.m2_pitch / 2

    c = Canvas(name, sites)
    c.frame()

    # --- diffusion: one Activ box per device and row (N top at the gap, P bottom at the gap).
    # A shared column between devices of different W takes the narrower one's contacts; the wider
    # device's box stops Gat.d short of the narrower device's gate.
    half = cw / 2 + enc
    short = g.cg - gl / 2 - r("Gat_d")
    side = collections.defaultdict(list)
    for d, (lt, rt) in term.items():
        side[lt[1]].append(d)
        side[rt[1]].append(d)
    rowsel = {"N": (0, 2), "P": (1, 3)}
    wmin = {row: {k: min((plan.devices[d][2 + i] for d in v if plan.devices[d][i] is not None),
                         default=0) for k, v in side.items()} for row, (i, _) in rowsel.items()}
    for d, (lt, rt) in term.items():
        for row, (y0, sign) in (("N", (R.nmos_y[1], -1)), ("P", (R.pmos_y[0], +1))):
            i = rowsel[row][0]
            if plan.devices[d][i] is None:
                continue
            w = plan.devices[d][2 + i]
            xl = xs[lt[1]] - (half if wmin[row][lt[1]] >= w else short)
            xr = xs[rt[1]] + (half if wmin[row][rt[1]] >= w else short)
            c.rect("Activ", xl, y0, xr, y0 + sign * w)

    # --- contact columns and their straps
    def contacts(x0, y0, y1):
        sp = r("Cnt_b")
        span = y1 - y0 - 2 * enc
        n = max(1, int((span + sp) // (cw + sp) + 1e-9))
        ys = [round(y1 - enc - cw / 2 - k * (span - cw) / (n - 1), 3) if n > 1 else round(y1 - enc - cw / 2, 3)
              for k in range(n)]
        for y in ys:
            c.cont(x0, y)
        return min(ys), max(ys)

    ext = collections.defaultdict(list)           # column -> extra strap levels
    for lvl, _, a, b in plan.routes:
        for k in (a, b):
            if k in ccols:
                ext[k].append(L[lvl])
    for _, k, lvl in plan.vias:
        ext[k].append(L[lvl])
    for _, k, line, _d in plan.ltaps:
        ext[k].append(L["tapB" if line == "PB" else "tapT"])
    e = cw / 2 + cap
    ymid = L["V"]
    low = _supply_tops(plan, g)
    for k, t in ccols.items():
        xc = xs[k]
        nn, pn = (v if v and not v.startswith("~") else None for v in t[2:4])
        span = {}
        if nn:
            y0, y1 = R.nmos_y[1] - wmin["N"][k], R.nmos_y[1]
            if k in low:                            # one contact always fits
                y1 = min(y1, max(low[k] + enc, y0 + cw + 2 * enc))
            lo, hi = contacts(xc, y0, y1)
            span["N"] = [lo - e + m1w / 2, hi + e - m1w / 2]
            if k in low:                            # strap ends at the contact, caps at the sides
                span["N"][1] = hi + cw / 2 - m1w / 2
                c.rect("Metal1", xc - e, hi - cw / 2, xc + e, hi + cw / 2)
        if pn:
            lo, hi = contacts(xc, R.pmos_y[0], R.pmos_y[0] + wmin["P"][k])
            span["P"] = [lo - e + m1w / 2, hi + e - m1w / 2]
        if nn == SUPPLY:
            c.m1((xc, 0), (xc, span["N"][1]))
        if pn == SUPPLY:
            c.m1((xc, H), (xc, span["P"][0]))
        sig = [row for row, net in (("N", nn), ("P", pn)) if net and net != SUPPLY]
        if len(sig) == 2 and nn == pn and "split" not in t[4:]:
            ys = span["N"] + span["P"] + ext[k]
            c.m1((xc, min(ys)), (xc, max(ys)))
            continue
        for row in sig:
            ys = list(span[row])
            for y in ext[k]:
                if len(sig) == 1 or (y < ymid) == (row == "N"):
                    ys.append(y)
            c.m1((xc, min(ys)), (xc, max(ys)))

    # --- gates: stripes, poly crossings, pads
    padxy, vias = {}, collections.defaultdict(list)   # gate -> its last pad; m2 net -> [(x, y)]
    gcap = r("Gat_c")
    stripes = {}
    for dev, t in gates.items():
        d = plan.devices[dev]
        nb, nt = R.nmos_y[1] - d.wn, R.nmos_y[1]
        pb, pt = R.pmos_y[0], R.pmos_y[0] + d.wp
        s = {}
        if d.n is not None and d.n == d.p:
            s["N"] = s["P"] = [nb - gcap, pt + gcap]
        else:
            if d.n is not None:
                s["N"] = [nb - gcap, nt + gcap]
            if d.p is not None:
                s["P"] = [pb - gcap, pt + gcap]
        stripes[dev] = s

    y_lo = snap_up(R.gap_y[0] + r("Gat_d") + gl / 2)
    y_hi = round(R.gap_y[1] - r("Gat_d") - gl / 2, 6)
    jog = gl + r("Gat_b")
    for left, mid, right in plan.crossings:
        xm = xs[mid]
        for src, dst, xj in ((left, "P", xm - jog), (right, "N", xm + jog)):
            # src's stripe on the far row runs to its level, jogs at xj, and meets mid's dst stripe
            s_row, y_s, y_d = ("N", y_lo, y_hi) if dst == "P" else ("P", y_hi, y_lo)
            ss, ds = stripes[src][s_row], stripes[mid][dst]
            ss[0], ss[1] = min(ss[0], y_s - gl / 2), max(ss[1], y_s + gl / 2)
            ds[0], ds[1] = min(ds[0], y_d - gl / 2), max(ds[1], y_d + gl / 2)
            xa = xs[src]
            c.rect("GatPoly", min(xa, xj) - gl / 2, y_s - gl / 2, max(xa, xj) + gl / 2, y_s + gl / 2)
            c.rect("GatPoly", xj - gl / 2, min(y_lo, y_hi) - gl / 2, xj + gl / 2, max(y_lo, y_hi) + gl / 2)
            c.rect("GatPoly", min(xm, xj) - gl / 2, y_d - gl / 2, max(xm, xj) + gl / 2, y_d + gl / 2)

    line_x = collections.defaultdict(list)           # (net, line) -> x of what joins it
    padlv = {}                                        # (gate, level) -> its pad there
    for dev, t in gates.items():
        xg = xs[dev]
        for rsel, lvl, dx, net, *opt in t[2]:
            s = stripes[dev]["N" if rsel in ("N", "NP") and "N" in stripes[dev] else "P"]
            if lvl in ("PB", "PT"):                   # the stripe runs into the edge line
                y = L[lvl]
                s[0], s[1] = min(s[0], y - gl / 2), max(s[1], y + gl / 2)
                dv = plan.devices[dev]
                line_x[(dv.n if rsel in ("N", "NP") and dv.n is not None else dv.p, lvl)].append(xg)
                continue
            y = L[lvl]
            xp = pad_x(dev, dx)
            thin = "thin" in opt
            s[0], s[1] = min(s[0], y - (gl / 2 if thin else 0)), max(s[1], y + (gl / 2 if thin else 0))
            c.rect("GatPoly", xp - pe, y - pe, xp + pe, y + pe)
            if abs(xp - xg) > pe:
                # a pad clear of the stripe is joined at its full height: no notch under Gat.b;
                # a "thin" tail (GatPoly width) passes over other stripes' ends
                hy = gl / 2 if thin or abs(xp - xg) - pe <= gl / 2 else pe
                c.rect("GatPoly", min(xg, xp) - gl / 2, y - hy, max(xg, xp), y + hy)
            c.cont(xp, y)
            if net:
                c.rect("Metal1", xp - pad / 2, y - pad / 2, xp + pad / 2, y + pad / 2)
                vias[net].append((xp, y))
            else:                                     # a tail's pad turned across its level:
                c.m1_pad(xp, y, not thin)             # it keeps M1.b from the straps beside it
            padxy[dev] = padlv[(dev, lvl)] = (xp, y)
        drawn = set()
        for s in stripes[dev].values():
            if id(s) not in drawn:
                drawn.add(id(s))
                c.rect("GatPoly", xg - gl / 2, s[0], xg + gl / 2, s[1])

    for a, b, *lvl in plan.bridges:
        y = L[lvl[0]] if lvl else padxy[a][1]
        c.rect("GatPoly", min(xs[a], xs[b]) - gl / 2, y - pe, max(xs[a], xs[b]) + gl / 2, y + pe)
        for k in (a, b):                              # a stripe that ends short of the bridge reaches it
            st_k = stripes[k]                         # (of a split gate: the row on the bridge's side)
            if len(st_k) == 2 and st_k["N"] is not st_k["P"]:
                st_k = {"N": st_k["N"]} if y < L["V"] else {"P": st_k["P"]}
            for st in st_k.values():
                if st[0] > y + pe or st[1] < y - pe:
                    lo, hi = (y - pe, st[0]) if st[0] > y + pe else (st[1], y + pe)
                    c.rect("GatPoly", xs[k] - gl / 2, lo, xs[k] + gl / 2, hi)

    # --- line taps and the poly lines along the edges
    for net, k, line, d in plan.ltaps:
        xp, y = round(xs[k] + d, 6), L["tapB" if line == "PB"else "tapT"]
        c.rect("GatPoly", xp - pe, y - pe, xp + pe, y + pe)
        c.rect("GatPoly", xp - pe, min(y, L[line]), xp + pe, max(y, L[line]))
        c.cont(xp, y)
        c.m1_pad(xp, y, False)
        line_x[(net, line)].append(xp)
    for (_, line), xl in line_x.items():
        y = L[line]
        c.rect("GatPoly", min(xl) - gl / 2, y - gl / 2, max(xl) + gl / 2, y + gl / 2)

    # --- Metal1 routes
    def at(k, lvl):
        if "@" in k:
            dev, l2 = k.split("@")
            return (padlv[(dev, l2)][0], L[lvl])
        return (padxy[k][0], L[lvl]) if k in gates else (xs[k], L[lvl])

    for lvl, _, a, b in plan.routes:
        c.m1(at(a, lvl), at(b, lvl))

    # --- Via1 + Metal2: each net's Metal2 as one region, its notches under Mn.b closed
    def box(x0, y0, x1, y1):
        return db.Box(to_dbu(x0), to_dbu(y0), to_dbu(x1), to_dbu(y1))

    for net, k, lvl in plan.vias:
        vias[net].append((xs[k], L[lvl]))
    for net, k, lvl in plan.islands:
        xv = xs[k]
        c.rect("Metal1", xv - pad / 2, L[lvl] - pad / 2, xv + pad / 2, L[lvl] + pad / 2)
        vias[net].append((xv, L[lvl]))
    h, w2 = g.v1 / 2, g.m2w / 2
    close = to_dbu(g.m2s / 2) + 1
    for net, pts in vias.items():
        yl = L[plan.m2[net]] if net in plan.m2 else pts[0][1]
        m2 = db.Region()
        for xv, yv in pts:
            c.rect("Via1", xv - h, yv - h, xv + h, yv + h)
            c.rect("Metal1", xv - h - g.v1c, yv - h - g.v1e, xv + h + g.v1c, yv + h + g.v1e)
            # a via on the line takes its Metal2 end caps along it, so the line keeps its width
            # (Metal2 above or below the line stays free for a via on the pin); else along its stub
            ex, ey = (g.m2cap, g.m2e) if abs(yv - yl) < 1e-9 else (g.m2e, g.m2cap)
            m2.insert(box(xv - h - ex, yv - h - ey, xv + h + ex, yv + h + ey))
            m2.insert(box(xv - w2, min(yl, yv), xv + w2, max(yl, yv)))
        m2.insert(box(min(p[0] for p in pts) - w2, yl - w2, max(p[0] for p in pts) + w2, yl + w2))
        c.cell.shapes(c.li("Metal2")).insert(m2.merged().sized(close).sized(-close))

    # --- pins (Metal1, on a Metal1 track y); grown upward to the minimum area
    h = m1w / 2
    for p in plan.pins:
        x0, x1 = pin_span(p)
        y = L[p[1]]
        c.pin(p[0], x0, y - h, x1, y + h)
        top = y - h + snap_up(r("M1_d") / (x1 - x0))
        if top > y + h:
            c.rect("Metal1", x0, y - h, x1, top)
        via_landing(c, g, x0, x1, y, phase, pitch)
    return c


def via_landing(c: Canvas, g: Geo, x0: float, x1: float, y: float, phase: float, pitch: float):
    """Add full Via1 landings (V1.a plus V1.c / V1.c1, either orientation) to the pin strip
    [x0, x1] at y: per vertical track phase (`phase` and the one half a pitch off it, as the grid
    checker allows either), on the track nearest the strip centre where the landing keeps M1.b
    from other nets' Metal1 and a Via1's Metal2 pad keeps Mn.b from the cell's Metal2. The strip's
    own net (straps it touches) may lie under the landing. Where no crossing on the strip's own
    Metal1 track fits (e.g. the cell's Metal2 runs along it), a vertical Metal1 spur from the strip
    to the next Metal1 track up or down takes the landing. None fits: nothing is added there
    (irqsync.verify.access reports the pin)."""
    for ph in (phase, phase + pitch / 2):
        c.cell.shapes(c.li("Metal1")).insert(_landing(c, g, x0, x1, y, ph, pitch))


def _closed(own: db.Region, add: list, space: int) -> db.Region:
    """`add` plus the Metal1 that fills any gap under `space` it leaves to its own net `own`
    (e.g. between the landings of the two phases), so the net has no notch."""
    a = db.Region()
    for b in add:
        a.insert(b)
    d = space // 2
    both = (own + a).merged()
    fill = both.sized(d).sized(-d) - both
    return a + fill.interacting(a.sized(space))


def _landing(c: Canvas, g: Geo, x0: float, x1: float, y: float, phase: float, pitch: float) -> db.Region:
    """The Metal1 of the first landing that fits (see via_landing), or an empty region."""
    from irqsync.verify.access import clear, landing_boxes, m2_pad_boxes
    m1 = db.Region(c.cell.shapes(c.li("Metal1"))).merged()
    m2 = db.Region(c.cell.shapes(c.li("Metal2"))).merged()
    own = m1.interacting(db.Region(box_um(x0, y - g.m1w / 2, x1, y + g.m1w / 2)))
    other = m1 - own
    xm, p1, h = (x0 + x1) / 2, rows().m1_pitch, g.m1w / 2
    ks = range(math.floor((x0 - phase) / pitch) - 1, math.ceil((x1 - phase) / pitch) + 2)
    xk = sorted((phase + k * pitch for k in ks), key=lambda x: abs(x - xm))
    spurs = [x for x in xk if x0 <= x - h and x + h <= x1]
    keep = to_dbu(rows().edge_keepout)          # a landing stays off the side edges (abutment)
    inside = db.Box(keep, -10 ** 7, to_dbu(c.width) - keep, 10 ** 7)
    for yl, xcands in ((y, xk), (y - p1, spurs), (y + p1, spurs)):
        for x in xcands:
            xd, yd = to_dbu(x), to_dbu(yl)
            if not any(clear(b, m2, to_dbu(g.m2s)) for b in m2_pad_boxes(xd, yd)):
                continue
            spur = [] if yl == y else [box_um(x - h, min(y, yl), x + h, max(y, yl))]
            if not all(clear(s, other, to_dbu(g.m1s)) for s in spur):
                continue
            for b in landing_boxes(xd, yd):
                if not inside.contains(b.p1) or not inside.contains(b.p2):
                    continue
                if spur or not db.Region(b).interacting(own).is_empty():
                    add = _closed(own, [b] + spur, to_dbu(g.m1s))
                    if other.separation_check(add, to_dbu(g.m1s)).is_empty() and \
                            other.interacting(add).is_empty():
                        return add
    return db.Region()


def box_um(x0: float, y0: float, x1: float, y1: float) -> db.Box:
    return db.Box(to_dbu(x0), to_dbu(y0), to_dbu(x1), to_dbu(y1))
