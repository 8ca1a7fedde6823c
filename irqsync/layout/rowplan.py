"""A data-driven row engine: draw a one-row cell from a small plan of columns.

A `Plan` lists columns left to right; the N row and the P row share the column order. Its elements
are the named types below (a plan not yet redrawn may still give them as the positional tuples
noted beside each type; `typed` reads those):

  Contact(id, n, p, split)   a contact column; n / p is the net of the N / P row there:
                               "VSS"  the supply (VSS below, VDD above): a strap to the rail,
                               "net"  contacts and a Metal1 strap,
                               "~net" diffusion without a contact (a series node),
                               None   no diffusion in that row.
                             split: one net in both rows gets a strap per row that does not cross
                             the gap (the net is joined elsewhere, e.g. through a gate's poly), so
                             a route in the gap passes over the column.
  Gate(n, p, pads)           a gate column: its NMOS and PMOS (`Mos(name, gate net, W um)`, named as
                             in the cell's CDL; None = no device in that row, e.g. an N-only reset
                             pull-down). Its key (what routes and pins name) is its NMOS's name,
                             else its PMOS's.
  Pad(rows, level, dx, net, thin)
                             a contacted GatPoly pad of the gate's "NP" | "N" | "P" stripe at a
                             y level (Geo.levels); dx: 0 (at the gate), a number of pad offsets (toward a
                             free neighbour), a column id, "via" (a via pad one via-pad offset to the
                             right) or (key, um) beside another column; net: its Metal2 net or None;
                             thin: joined by a GatPoly-wide tail.
  Break(extra), Space(extra) a diffusion break (+ extra space), extra space between two columns;
                             extra: 0, a number (um) or a name of EXTRAS.

Routes (`Route`) are horizontal Metal1 at a level between two keys (column ids, gate keys = their
last pad, or `key@level` = that gate's pad at the level). Vias (`Via`) put Via1 on a column strap
at a level. Every Metal2 net is drawn as one horizontal line (at `m2[net]`, default the level of its
first via) joined to each of its vias by a vertical stub.

Why the levels (Metal1 resources): a supply column's straps run rail to device, so it is crossed
only in the N/P gap (G); a signal column's strap crosses the gap, so it is crossed only below the
NMOS (B) or above the PMOS (T). The complementary clocks run on two Metal2 lines at the cell
edges (cn near VSS, cp near VDD), reached through Via1 on B pads (cn) and T pads (cp). A TG with
the opposite polarity takes its gates in poly from its two neighbours (`Crossing`), so no Metal2
stub crosses the row's middle, which keeps two more Metal2 tracks (LN over the NMOS, LP over the
PMOS, on a Metal1 track) free along the whole cell, e.g. for a reset line.

Fragments: `rename(plan, nets, tag, suffix)` prefixes column ids with `tag.`, appends `suffix` to
the transistor names (a stage i of a chain: MNQ -> MNQ<i>) and renames nets; `concat(*plans)` joins
fragments (put the separating Break into the fragments). `sketch(plan)` prints the columns.
"""
from __future__ import annotations

import collections
import functools
import math
from dataclasses import dataclass, field, replace
from pathlib import Path

from irqsync.kit import facts as kfacts
from irqsync.kit import rules
import klayout.db as db

from irqsync.cdl import read_cdl, read_cdl_named
from irqsync.layout.canvas import Canvas, rows, snap_down, snap_up, to_dbu
from irqsync.layout.landing import clear, landing_boxes, m2_pad_boxes

SUPPLY = "VSS"
Dev = collections.namedtuple("Dev", "n p wn wp")     # a gate column of a tuple plan (see `typed`)


# ------------------------------------------------------------------------------- plan elements

@dataclass(frozen=True)
class Mos:
    """One transistor of a gate column: its CDL name ("" in a tuple plan), gate net and W (um)."""
    name: str
    gate: str
    w: float


@dataclass(frozen=True)
class Contact:
    """A contact column (tuple form `("c", id, n, p[, "split"])`)."""
    id: str
    n: str | None
    p: str | None
    split: bool = False


@dataclass(frozen=True)
class Pad:
    """A contacted GatPoly pad of a gate (tuple form `(rows, level, dx, net[, "thin"])`)."""
    rows: str
    level: str
    dx: object = 0
    net: str | None = None
    thin: bool = False


@dataclass(frozen=True)
class Gate:
    """A gate column (tuple form `("g", key, pads)` with `Plan.devices[key]`). `key` is set only
    for a tuple plan's gate; a named gate's key is its NMOS's CDL name, else its PMOS's."""
    n: Mos | None = None
    p: Mos | None = None
    pads: tuple = ()
    key: str = ""

    @property
    def id(self) -> str:
        return self.key or (self.n or self.p).name

    def mos(self, row: str) -> Mos | None:
        return self.n if row == "N" else self.p


@dataclass(frozen=True)
class Break:
    """A diffusion break plus `extra` (tuple form `("|", extra)`)."""
    extra: object = 0


@dataclass(frozen=True)
class Space:
    """Extra space between the next two columns (tuple form `("+", extra)`)."""
    extra: object = 0


@dataclass(frozen=True)
class Bridge:
    """Poly joining two gates at the first's last pad, or at `level` (no pad needed)."""
    a: str
    b: str
    level: str | None = None


@dataclass(frozen=True)
class Route:
    """Horizontal Metal1 of `net` at `level` between two keys."""
    level: str
    net: str
    a: str
    b: str


@dataclass(frozen=True)
class Via:
    """Via1 of `net` on column `col`'s strap at `level`."""
    net: str
    col: str
    level: str


@dataclass(frozen=True)
class Crossing:
    """Three TGs: mid's N gate from right's P stripe, mid's P gate from left's N stripe."""
    left: str
    mid: str
    right: str


@dataclass(frozen=True)
class Pin:
    """A Metal1 pin at `level` between keys a and b. span None: the strap/pad; a number: half width
    about the keys' centre; (da, db): offsets from the two keys."""
    name: str
    level: str
    a: str
    b: str
    span: object = None


@dataclass(frozen=True)
class Island:
    """A Metal1 island with Via1 to `net`'s Metal2 on column `col` at `level`, off its strap."""
    net: str
    col: str
    level: str


@dataclass(frozen=True)
class NetLabel:
    """A text naming `net` on the GatPoly of gate `key` at `level`, on the drawing layer: Magic's
    extraction reads it as the net's name (a node a bench can probe); the kit's LVS reads no GatPoly
    text, and no pin reader looks at GatPoly."""
    net: str
    key: str
    level: str = "G"


@dataclass(frozen=True)
class LineTap:
    """A contact joining column `col`'s strap to the GatPoly edge line ("PB" | "PT") of `net`,
    `dx` um to the column's side (Metal1-only plans)."""
    net: str
    col: str
    line: str
    dx: float


@dataclass
class Plan:
    cols: list
    devices: dict = field(default_factory=dict)     # tuple plans only: key -> Dev
    bridges: list = field(default_factory=list)
    routes: list = field(default_factory=list)
    vias: list = field(default_factory=list)
    crossings: list = field(default_factory=list)
    pins: list = field(default_factory=list)
    m2: dict = field(default_factory=dict)          # net -> level of its Metal2 line
    islands: list = field(default_factory=list)
    # Metal1-only plans (no Metal2) route their long nets on GatPoly lines along the bottom ("PB")
    # and top ("PT") edges: a pad Pad("N"|"P", "PB"|"PT") runs that row's stripe into the line of
    # its gate net, and a line tap joins a column's strap to the line of its net
    ltaps: list = field(default_factory=list)
    labels: list = field(default_factory=list)      # NetLabel: internal nets named for extraction


def both(id: str, net: str, split: bool = False) -> Contact:
    """A contact column with `net` in both rows."""
    return Contact(id, net, net, split)


def n_only(id: str, net: str) -> Contact:
    return Contact(id, net, None)


def p_only(id: str, net: str) -> Contact:
    return Contact(id, None, net)


# ------------------------------------------------------------------------------- tuple plans

def _col(t, devices: dict):
    if not isinstance(t, tuple):
        return t
    if t[0] == "c":
        return Contact(t[1], t[2], t[3], "split" in t[4:])
    if t[0] == "g":
        d = devices[t[1]]
        return Gate(n=None if d.n is None else Mos("", d.n, d.wn),
                    p=None if d.p is None else Mos("", d.p, d.wp),
                    pads=tuple(Pad(r, lv, dx, net, "thin" in opt) for r, lv, dx, net, *opt in t[2]),
                    key=t[1])
    return Break(t[1]) if t[0] == "|" else Space(t[1])


def _as(kind, t):
    return t if isinstance(t, kind) else kind(*t)


def typed(plan: Plan) -> Plan:
    """The plan with every element a named type (a tuple plan's elements read as documented)."""
    return Plan(cols=[_col(t, plan.devices) for t in plan.cols],
                bridges=[_as(Bridge, t) for t in plan.bridges],
                routes=[_as(Route, t) for t in plan.routes],
                vias=[_as(Via, t) for t in plan.vias],
                crossings=[_as(Crossing, t) for t in plan.crossings],
                pins=[_as(Pin, t) for t in plan.pins],
                m2=dict(plan.m2),
                islands=[_as(Island, t) for t in plan.islands],
                ltaps=[_as(LineTap, t) for t in plan.ltaps],
                labels=[_as(NetLabel, t) for t in plan.labels])


def gate_cols(plan: Plan) -> dict:
    """gate key -> Gate, left to right."""
    return {t.id: t for t in plan.cols if isinstance(t, Gate)}


def contact_cols(plan: Plan) -> dict:
    """column id -> Contact, left to right."""
    return {t.id: t for t in plan.cols if isinstance(t, Contact)}


# ------------------------------------------------------------------------------- fragments

def _rn(v, nets):
    if v is None:
        return None
    if v.startswith("~"):
        return "~" + nets.get(v[1:], v[1:])
    return nets.get(v, v)


def rename(plan: Plan, nets: dict, tag: str, suffix: str = "") -> Plan:
    """The plan with column ids (and tuple gates' keys) prefixed `tag.`, transistor names suffixed,
    and nets renamed (others kept: shared nets)."""
    plan = typed(plan)
    new = {}                                    # old key -> new key
    for t in plan.cols:
        if isinstance(t, Contact) or (isinstance(t, Gate) and t.key):
            new[t.id] = f"{tag}.{t.id}"
        elif isinstance(t, Gate):
            new[t.id] = t.id + suffix

    def k(v):                                   # a key, or a gate's pad by level (`I5@t`)
        if isinstance(v, str):
            head, at, lvl = v.partition("@")
            if head in new:
                return new[head] + at + lvl
        return v

    def mos(m):
        return None if m is None else Mos(m.name + suffix if m.name else "", _rn(m.gate, nets), m.w)

    cols = []
    for t in plan.cols:
        if isinstance(t, Contact):
            t = replace(t, id=k(t.id), n=_rn(t.n, nets), p=_rn(t.p, nets))
        elif isinstance(t, Gate):
            pads = tuple(replace(p, dx=(k(p.dx[0]), p.dx[1]) if isinstance(p.dx, tuple) else k(p.dx),
                                 net=_rn(p.net, nets)) for p in t.pads)
            t = Gate(mos(t.n), mos(t.p), pads, k(t.key) if t.key else "")
        cols.append(t)
    return Plan(
        cols=cols,
        bridges=[replace(b, a=k(b.a), b=k(b.b)) for b in plan.bridges],
        routes=[replace(r, net=_rn(r.net, nets), a=k(r.a), b=k(r.b)) for r in plan.routes],
        vias=[replace(v, net=_rn(v.net, nets), col=k(v.col)) for v in plan.vias],
        crossings=[Crossing(*(k(x) for x in (c.left, c.mid, c.right))) for c in plan.crossings],
        pins=[replace(p, a=k(p.a), b=k(p.b)) for p in plan.pins],
        m2={_rn(n, nets): lv for n, lv in plan.m2.items()},
        islands=[replace(i, net=_rn(i.net, nets), col=k(i.col)) for i in plan.islands],
        ltaps=[replace(t, net=_rn(t.net, nets), col=k(t.col)) for t in plan.ltaps],
        labels=[replace(t, net=_rn(t.net, nets), key=k(t.key)) for t in plan.labels])


def concat(*plans: Plan) -> Plan:
    out = Plan([])
    for p in map(typed, plans):
        dup = set(gate_cols(out)) & set(gate_cols(p))
        if dup:
            raise ValueError(f"fragments share device names {sorted(dup)}: rename them")
        out.cols += p.cols
        out.bridges += p.bridges
        out.routes += p.routes
        out.vias += p.vias
        out.crossings += p.crossings
        out.pins += p.pins
        out.m2.update(p.m2)
        out.islands += p.islands
        out.ltaps += p.ltaps
        out.labels += p.labels
    return out


def _shown(v: str | None, row: str) -> str:
    if v is None:
        return "."
    return f"({_row_net(v, row)})" if v.startswith("~") else _row_net(v, row)


def sketch(plan: Plan, per_line: int = 12) -> str:
    """The columns as text, `per_line` columns a block: column ids, then the P and N rows (a contact's
    net, `(net)` without contact, `.` no diffusion; a gate's transistor names; `|` a break)."""
    plan = typed(plan)
    cells = []
    for t in plan.cols:
        if isinstance(t, Contact):
            cells.append((t.id, _shown(t.p, "P"), _shown(t.n, "N")))
        elif isinstance(t, Gate):
            cells.append(("", t.p.name if t.p else ".", t.n.name if t.n else "."))
        elif isinstance(t, Break):
            cells.append(("|", "|", "|"))
    lines = []
    for i in range(0, len(cells), per_line):
        chunk = cells[i:i + per_line]
        w = [max(len(s) for s in c) for c in chunk]
        for row, head in ((0, "id"), (1, "P "), (2, "N ")):
            lines.append((head + " " + " ".join(c[row].ljust(x) for c, x in zip(chunk, w))).rstrip())
    return "\n".join(lines)


# ------------------------------------------------------------------------------- devices / CDL

def _row_net(v, row):
    if v is None:
        return None
    v = v.lstrip("~")
    return ("VSS" if row == "N" else "VDD") if v == SUPPLY else v


def terminals(plan: Plan) -> dict:
    """gate key -> (left column, right column): the contact columns flanking each gate."""
    plan, out = typed(plan), {}
    for i, t in enumerate(plan.cols):
        if isinstance(t, Gate):
            left = next(u for u in reversed(plan.cols[:i]) if isinstance(u, Contact))
            right = next(u for u in plan.cols[i + 1:] if isinstance(u, Contact))
            out[t.id] = (left, right)
    return out


MODEL = {"N": "sg13_lv_nmos", "P": "sg13_lv_pmos"}


def named_devices(plan: Plan) -> list[tuple]:
    """[(name, (model, gate, frozenset(d, s), w_um))] of every transistor the plan draws."""
    plan = typed(plan)
    out, gs = [], gate_cols(plan)
    for key, (left, right) in terminals(plan).items():
        for row in "NP":
            m = gs[key].mos(row)
            if m is None:
                continue
            ends = (_row_net(getattr(left, row.lower()), row), _row_net(getattr(right, row.lower()), row))
            if None in ends:
                raise ValueError(f"device {key} {row}: a flanking column has no {row} diffusion")
            out.append((m.name, (MODEL[row], m.gate, frozenset(ends), round(m.w, 4))))
    return out


def devices(plan: Plan) -> list[tuple]:
    """[(model, gate, frozenset(d, s), w_um)] of every transistor the plan draws."""
    return [d for _, d in named_devices(plan)]


def _fmt(d: tuple) -> str:
    m, g, e, w = d
    return f"{m.rsplit('_', 1)[1]} g={g} {'/'.join(sorted(e))} w={w}"


def check_cdl(plan: Plan, path: Path, cell: str):
    """Raise unless the CDL holds exactly the plan's transistors (net names, gates, W). A plan whose
    transistors carry the CDL's names is compared name by name, and each difference names its
    CDL line; a tuple plan's transistors are compared as a multiset."""
    drawn = named_devices(plan)
    if drawn and all(n for n, _ in drawn):
        want, got = dict(drawn), {r[0]: r for r in read_cdl_named(path, cell)}
        bad = []
        for name in sorted(set(want) | set(got)):
            if name not in got:
                bad.append(f"{name}: drawn ({_fmt(want[name])}), not in the CDL")
            elif name not in want:
                bad.append(f"{path}:{got[name][2]}: {got[name][3]}: not drawn")
            elif want[name] != got[name][1]:
                bad.append(f"{path}:{got[name][2]}: {got[name][3]}: drawn as {_fmt(want[name])}")
        if bad:
            raise ValueError(f"CDL and layout plan of {cell} differ:\n  " + "\n  ".join(bad))
        return
    want = collections.Counter(d for _, d in drawn)
    got = collections.Counter(read_cdl(path, cell))
    if want != got:
        fmt = lambda c: "; ".join(_fmt(d) for d in c.elements())
        raise ValueError(f"{path}: CDL and layout plan of {cell} differ.\n  only in CDL: "
                         f"{fmt(got - want)}\n  only in plan: {fmt(want - got)}")


# ------------------------------------------------------------------------------- geometry

@dataclass(frozen=True)
class Geo:
    """Every dimension of the engine (um), each named after the kit rule it comes from (the kit's
    rule name in brackets) or what it derives."""
    cont_w: float             # contact width (Cnt.a)
    activ_over_cont: float    # Activ enclosure of a contact (Cnt.c)
    gate_l: float             # gate length, GatPoly width (Gat.a)
    m1_w: float               # Metal1 width (M1.a)
    m1_space: float           # Metal1 space (M1.b)
    m1_end_over_cont: float   # Metal1 end-of-line enclosure of a contact (M1.c1)
    via1_w: float             # Via1 width (V1.a)
    m1_over_via1: float       # Metal1 enclosure of Via1 (V1.c)
    m1_end_over_via1: float   # Metal1 end-of-line enclosure of Via1 (V1.c1)
    m2_w: float               # Metal2 width (Mn.a)
    m2_space: float           # Metal2 space (Mn.b)
    m2_over_via1: float       # Metal2 enclosure of Via1 (Mn.c)
    m2_end_over_via1: float   # Metal2 end-of-line enclosure of Via1 (Mn.c1)
    via1_island: float        # side of the Metal1 island under a Via1 (V1.c1 both ends, M1.d area)
    poly_pad_half: float      # half side of a contacted GatPoly pad (Cnt.a / 2 + Cnt.d)
    cont_to_gate: float       # contact centre to gate centre (Cnt.a / 2 + Cnt.f + Gat.a / 2)
    cont_to_cont: float       # contact centre to centre across a diffusion break (+ Act.b)
    pad_offset: float         # a gate pad's offset toward a free neighbour (its Metal1 keeps M1.b)
    via_pad_offset: float     # a via pad's offset (its Via1 island keeps M1.b from the next strap)
    levels: dict              # y of every named level (Geo.levels)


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
    return Geo(cont_w=cw, activ_over_cont=enc, gate_l=gl, m1_w=m1w, m1_space=m1s, m1_end_over_cont=cap,
               via1_w=v1, m1_over_via1=v1c, m1_end_over_via1=v1e, m2_w=m2w, m2_space=m2s,
               m2_over_via1=m2e, m2_end_over_via1=m2cap, via1_island=pad, poly_pad_half=cw / 2 + r("Cnt_d"),
               cont_to_gate=cg, cont_to_cont=cw + 2 * enc + r("Act_b"),
               pad_offset=round(cw / 2 + m1s + (cw + 2 * cap) / 2 - cg, 6),
               via_pad_offset=round(cw / 2 + m1s + pad / 2 - cg, 6),
               levels={"B": y_b, "T": y_t, "G": y_g, "V": y_gv, "LN": y_ln, "LP": y_lp,
                       "cn": y_cn, "cp": H - y_cn, "PB": y_pb, "PT": y_pt, "b": y_bl, "t": y_tl,
                       "tapB": y_tap, "tapT": round(H - y_tap, 6)})


def extras(g: Geo) -> dict:
    """Named extra spaces (added to the contact-gate pitch)."""
    r = rules.rule
    # a gate pad over field between two columns with PMOS: poly keeps Gat.d from their Activ,
    # the pad's via island keeps M1.b from their straps
    rpad = max(g.cont_w / 2 + g.activ_over_cont + r("Gat_d") + g.poly_pad_half, g.m1_w / 2 + g.m1_space + g.via1_island / 2) - g.cont_to_gate
    # a poly crossing: the jog stripe keeps Gat.b from both gates
    x3 = 2 * (g.gate_l + r("Gat_b")) - 2 * g.cont_to_gate
    return {0: 0.0, "rpad": round(max(0.0, rpad), 6), "x3": round(max(0.0, x3), 6)}


def _xs(plan: Plan, g: Geo) -> tuple[dict, float]:
    """x of every column (from the left keep-out), and the right end of the last column."""
    R, ex = rows(), extras(g)
    x = R.edge_keepout + g.activ_over_cont + g.cont_w / 2
    xs, pending, prev = {}, 0.0, None
    for t in plan.cols:
        if isinstance(t, (Break, Space)):
            e = ex[t.extra] if t.extra in ex else float(t.extra)
            pending += e + (g.cont_to_cont if isinstance(t, Break) else 0)
            continue
        if prev is not None:                    # contact-gate pitch, or contact-contact across a break
            x += pending + (g.cont_to_gate if Gate in (prev, type(t)) else 0)
        pending = 0.0
        xs[t.id] = round(x, 6)
        prev = type(t)
    return xs, x


def _track_margin(x0: float, x1: float, phase: float, pitch: float) -> float:
    """How far inside [x0, x1] the best vertical track lies (negative: no track inside)."""
    k0 = math.floor((x0 - phase) / pitch)
    return max(min(phase + k * pitch - x0, x1 - phase - k * pitch) for k in range(k0, k0 + 3))


def _gap_pins(plan: Plan) -> list:
    """Pins in the gap over a supply column (N row VSS) that does not carry the pin's net: their
    Metal1 crosses that column's strap end (flop.gap_pin)."""
    cc = contact_cols(plan)
    return [p for p in plan.pins if p.level == "G" and p.a in cc and cc[p.a].n == SUPPLY
            and p.name not in (cc[p.a].n, cc[p.a].p)]


def _supply_tops(plan: Plan, g: Geo) -> dict:
    """Supply column at a pin in the gap -> the highest top edge of its N contacts such that its
    strap, ended at that contact with side end caps (M1.c1 left and right, M1.c on top), keeps M1.b
    from a Via1 landing of either orientation on the pin's track: the pin then owns a track
    crossing. Those columns: the pin's key columns and the contact column left of them."""
    cc = list(contact_cols(plan).values())
    idx = {t.id: i for i, t in enumerate(cc)}
    y = snap_down(g.levels["G"] - g.via1_w / 2 - g.m1_end_over_via1 - g.m1_space)
    out = {}
    for p in plan.pins:
        ks = [idx[k] for k in (p.a, p.b) if k in idx]
        if p.level != "G" or not ks:
            continue
        for t in cc[max(0, min(ks) - 1):max(ks) + 1]:
            if t.n == SUPPLY:
                out[t.id] = y
    return out


def _pad_x(xs: dict, g: Geo, dev: str, dx) -> float:
    xg = xs[dev]
    if isinstance(dx, tuple):                   # (column or gate id, um) : beside another column
        return round(xs[dx[0]] + dx[1], 6)
    if dx == "via":
        return round(xg + g.via_pad_offset, 6)
    if isinstance(dx, str):
        return xs[dx]
    return round(xg + dx * g.pad_offset, 6)


def _pin_span(p: Pin, xs: dict, gates: dict, g: Geo, dx: float = 0.0) -> tuple:
    """x extent of pin `p` with the columns at `xs` shifted by dx."""
    a, b, half = p.a, p.b, p.span
    pts = [(_pad_x(xs, g, k, gates[k].pads[-1].dx) if k in gates else xs[k]) + dx for k in (a, b)]
    if isinstance(half, tuple):                 # explicit offsets from the two keys
        return pts[0] + half[0], pts[1] + half[1]
    if half is not None:
        c0 = sum(pts) / 2
        return c0 - half, c0 + half
    e = (g.cont_w / 2 + g.m1_end_over_cont) if (a == b and a in gates) else g.m1_w / 2
    return min(pts) - e, max(pts) + e


def _gap_break(plan: Plan, g: Geo) -> int | None:
    """Index of the break right before the leftmost gap pin's column (where extra space moves the
    gap pins against the other pins), or None."""
    keys = {p.a for p in _gap_pins(plan)}
    for i, t in enumerate(plan.cols):
        if isinstance(t, Contact) and t.id in keys:
            return i if i and isinstance(plan.cols[i - 1], Break) else None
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
    anchors = [xs[k] for p in plan.pins for k in {p.a, p.b} if k in ccols and p.name in (ccols[k].n, ccols[k].p)]
    tol = g.via1_w / 2 + g.m1_over_via1

    def on_strap(dx):
        return max(sum(abs(_track_margin(x + dx, x + dx, ph, pitch)) <= tol for x in anchors)
                   for ph in (phase, phase + pitch / 2))

    # a pin wide enough to hold a Via1 landing (short side across) holds it only if a track runs
    # that far inside it
    hw = g.via1_w / 2 + g.m1_over_via1

    def score(i):
        spans = [_pin_span(p, xs, gates, g, i * grid) for p in plan.pins]
        m = min([_track_margin(a, b, phase, pitch) for a, b in spans] or [0])
        wide = [_track_margin(a, b, phase, pitch) >= hw - 1e-9 for a, b in spans if b - a >= 2 * hw]
        return (m >= 0, sum(wide) - len(wide), on_strap(i * grid), m, -i)

    best = max(score(i) for i in range(steps + 1))
    return best, -best[-1] * grid


def edge_lines(plan: Plan) -> bool:
    """Whether the plan routes on the GatPoly edge lines (a Metal1-only plan)."""
    return bool(plan.ltaps) or any(pad.level in ("PB", "PT") for t in gate_cols(plan).values() for pad in t.pads)


def _pin_breaks(plan: Plan) -> list[int]:
    """Index of the last break before each gap pin's column, left to right (Metal1-only plans,
    which may hold gap pins far apart: each break is tried on its own)."""
    keys = {p.a for p in _gap_pins(plan)}
    out, last = [], None
    for i, t in enumerate(plan.cols):
        if isinstance(t, Break):
            last = i
        elif isinstance(t, Contact) and t.id in keys and last is not None and last not in out:
            out.append(last)
    return out


def _extent(plan: Plan, g: Geo, xs: dict, xend: float) -> tuple[float, float]:
    """x extent of the drawing: the end columns' diffusion and any GatPoly pad beyond it (a line
    tap or a gate pad set off to the side), which must keep the edge keep-out as well (abutment)."""
    first = next(t.id for t in plan.cols if isinstance(t, (Contact, Gate)))
    lo, hi = xs[first] - g.cont_w / 2 - g.activ_over_cont, xend + g.cont_w / 2 + g.activ_over_cont
    pads = [xs[t.col] + t.dx for t in plan.ltaps]
    pads += [_pad_x(xs, g, t.id, p.dx) for t in gate_cols(plan).values() for p in t.pads
             if p.level not in ("PB", "PT")]
    return min([lo] + [x - g.poly_pad_half for x in pads]), max([hi] + [x + g.poly_pad_half for x in pads])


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
        cols = plan.cols if not e else plan.cols[:at + 1] + [Space(e)] + plan.cols[at + 1:]
        xs, xend = _xs(Plan(cols), g)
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
    cw, enc, gl, m1w, m1s, cap, pad, pe = g.cont_w, g.activ_over_cont, g.gate_l, g.m1_w, g.m1_space, g.m1_end_over_cont, g.via1_island, g.poly_pad_half
    plan = typed(plan)
    term = terminals(plan)
    devices(plan)                                                # validates the flanks
    gates, ccols = gate_cols(plan), contact_cols(plan)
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
    short = g.cont_to_gate - gl / 2 - r("Gat_d")
    side = collections.defaultdict(list)
    for d, (lt, rt) in term.items():
        side[lt.id].append(d)
        side[rt.id].append(d)
    wmin = {row: {k: min((gates[d].mos(row).w for d in v if gates[d].mos(row) is not None),
                         default=0) for k, v in side.items()} for row in "NP"}
    for d, (lt, rt) in term.items():
        for row, (y0, sign) in (("N", (R.nmos_y[1], -1)), ("P", (R.pmos_y[0], +1))):
            if gates[d].mos(row) is None:
                continue
            w = gates[d].mos(row).w
            xl = xs[lt.id] - (half if wmin[row][lt.id] >= w else short)
            xr = xs[rt.id] + (half if wmin[row][rt.id] >= w else short)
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
    for rt in plan.routes:
        for k in (rt.a, rt.b):
            if k in ccols:
                ext[k].append(L[rt.level])
    for v in plan.vias:
        ext[v.col].append(L[v.level])
    for tap in plan.ltaps:
        ext[tap.col].append(L["tapB" if tap.line == "PB" else "tapT"])
    e = cw / 2 + cap
    ymid = L["V"]
    low = _supply_tops(plan, g)
    for k, t in ccols.items():
        xc = xs[k]
        nn, pn = (v if v and not v.startswith("~") else None for v in (t.n, t.p))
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
        if len(sig) == 2 and nn == pn and not t.split:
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
        n, p = t.n, t.p
        nb, nt = R.nmos_y[1] - (n.w if n else 0.0), R.nmos_y[1]
        pb, pt = R.pmos_y[0], R.pmos_y[0] + (p.w if p else 0.0)
        s = {}
        if n and p and n.gate == p.gate:
            s["N"] = s["P"] = [nb - gcap, pt + gcap]
        else:
            if n:
                s["N"] = [nb - gcap, nt + gcap]
            if p:
                s["P"] = [pb - gcap, pt + gcap]
        stripes[dev] = s

    y_lo = snap_up(R.gap_y[0] + r("Gat_d") + gl / 2)
    y_hi = round(R.gap_y[1] - r("Gat_d") - gl / 2, 6)
    jog = gl + r("Gat_b")
    for left, mid, right in ((x.left, x.mid, x.right) for x in plan.crossings):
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
        for pd in t.pads:
            lvl, net, thin = pd.level, pd.net, pd.thin
            row = "N" if pd.rows in ("N", "NP") and "N" in stripes[dev] else "P"
            s = stripes[dev][row]
            if lvl in ("PB", "PT"):                   # the stripe runs into the edge line
                y = L[lvl]
                s[0], s[1] = min(s[0], y - gl / 2), max(s[1], y + gl / 2)
                line_x[(t.mos(row).gate, lvl)].append(xg)
                continue
            y = L[lvl]
            xp = pad_x(dev, pd.dx)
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

    for br in plan.bridges:
        a, b = br.a, br.b
        y = L[br.level] if br.level else padxy[a][1]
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
    for tap in plan.ltaps:
        net, k, line, d = tap.net, tap.col, tap.line, tap.dx
        xp, y = round(xs[k] + d, 6), L["tapB" if line == "PB" else "tapT"]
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

    for rt in plan.routes:
        c.m1(at(rt.a, rt.level), at(rt.b, rt.level))

    # --- Via1 + Metal2: each net's Metal2 as one region, its notches under Mn.b closed
    def box(x0, y0, x1, y1):
        return db.Box(to_dbu(x0), to_dbu(y0), to_dbu(x1), to_dbu(y1))

    for v in plan.vias:
        vias[v.net].append((xs[v.col], L[v.level]))
    for isl in plan.islands:
        xv, yv = xs[isl.col], L[isl.level]
        c.rect("Metal1", xv - pad / 2, yv - pad / 2, xv + pad / 2, yv + pad / 2)
        vias[isl.net].append((xv, yv))
    h, w2 = g.via1_w / 2, g.m2_w / 2
    close = to_dbu(g.m2_space / 2) + 1
    for net, pts in vias.items():
        yl = L[plan.m2[net]] if net in plan.m2 else pts[0][1]
        m2 = db.Region()
        for xv, yv in pts:
            c.rect("Via1", xv - h, yv - h, xv + h, yv + h)
            c.rect("Metal1", xv - h - g.m1_over_via1, yv - h - g.m1_end_over_via1, xv + h + g.m1_over_via1, yv + h + g.m1_end_over_via1)
            # a via on the line takes its Metal2 end caps along it, so the line keeps its width
            # (Metal2 above or below the line stays free for a via on the pin); else along its stub
            ex, ey = (g.m2_end_over_via1, g.m2_over_via1) if abs(yv - yl) < 1e-9 else (g.m2_over_via1, g.m2_end_over_via1)
            m2.insert(box(xv - h - ex, yv - h - ey, xv + h + ex, yv + h + ey))
            m2.insert(box(xv - w2, min(yl, yv), xv + w2, max(yl, yv)))
        m2.insert(box(min(p[0] for p in pts) - w2, yl - w2, max(p[0] for p in pts) + w2, yl + w2))
        c.cell.shapes(c.li("Metal2")).insert(m2.merged().sized(close).sized(-close))

    # --- names of internal nets for the extraction (on the gate's stripe, not on a pin layer)
    for lb in plan.labels:
        t = gates.get(lb.key)
        if t is None or lb.net not in {m.gate for m in (t.n, t.p) if m}:
            raise ValueError(f"label {lb.net}: no gate {lb.key} on that net")
        c.label("GatPoly", lb.net, xs[lb.key], L[lb.level], purpose="drawing")

    # --- pins (Metal1, on a Metal1 track y); grown upward to the minimum area
    h = m1w / 2
    for p in plan.pins:
        x0, x1 = pin_span(p)
        y = L[p.level]
        c.pin(p.name, x0, y - h, x1, y + h)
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
    m1 = db.Region(c.cell.shapes(c.li("Metal1"))).merged()
    m2 = db.Region(c.cell.shapes(c.li("Metal2"))).merged()
    own = m1.interacting(db.Region(box_um(x0, y - g.m1_w / 2, x1, y + g.m1_w / 2)))
    other = m1 - own
    xm, p1, h = (x0 + x1) / 2, rows().m1_pitch, g.m1_w / 2
    ks = range(math.floor((x0 - phase) / pitch) - 1, math.ceil((x1 - phase) / pitch) + 2)
    xk = sorted((phase + k * pitch for k in ks), key=lambda x: abs(x - xm))
    spurs = [x for x in xk if x0 <= x - h and x + h <= x1]
    keep = to_dbu(rows().edge_keepout)          # a landing stays off the side edges (abutment)
    inside = db.Box(keep, -10 ** 7, to_dbu(c.width) - keep, 10 ** 7)
    for yl, xcands in ((y, xk), (y - p1, spurs), (y + p1, spurs)):
        for x in xcands:
            xd, yd = to_dbu(x), to_dbu(yl)
            if not any(clear(b, m2, to_dbu(g.m2_space)) for b in m2_pad_boxes(xd, yd)):
                continue
            spur = [] if yl == y else [box_um(x - h, min(y, yl), x + h, max(y, yl))]
            if not all(clear(s, other, to_dbu(g.m1_space)) for s in spur):
                continue
            for b in landing_boxes(xd, yd):
                if not inside.contains(b.p1) or not inside.contains(b.p2):
                    continue
                if spur or not db.Region(b).interacting(own).is_empty():
                    add = _closed(own, [b] + spur, to_dbu(g.m1_space))
                    if other.separation_check(add, to_dbu(g.m1_space)).is_empty() and \
                            other.interacting(add).is_empty():
                        return add
    return db.Region()


def box_um(x0: float, y0: float, x1: float, y1: float) -> db.Box:
    return db.Box(to_dbu(x0), to_dbu(y0), to_dbu(x1), to_dbu(y1))
