"""The high-gain master/slave flop as row-plan fragments, and the flops `irqsync_dff_x1/_x2`.

Circuit (cells/irqsync_dff_x1/irqsync_dff_x1.cdl): clock buffer CLK->cn->cp; D->db; master: an
unclocked cross-coupled pair m/mb written by T1 (D<->m) and T2 (db<->mb), N gate cn, P gate cp;
slave: T3 (mb<->s; N cp, P cn), s->sb->f, T4 (f<->s; N cn, P cp); Q = inv(s).

Stage plan (one row, N and P rows in the same column order; see irqsync/layout/rowplan.py):

    q I8 v1 I6 sb | v2 I7 f T4 s ~T3~ mb T2 db I3 v5 | d T1 m1 [R] v4 I5 m | mbp I4 v3 [S mbx]

  * T3 has the opposite clock polarity: it takes its gates in poly from its neighbours (N gate from
    T2's cp stripe, P gate from T4's cn stripe), so it needs no Metal2 stub across the row;
  * T2 and I3 share db, T1 and the pair meet on m, the pair keeps its sources outward (m reaches
    I4 above mbp, mbp reaches I5 below m, m leaves left through the gap to m1);
  * mb (T3/T2 column) and mbp (the pair) are joined by a Metal2 jumper (in the gap, or over the
    NMOS where D is a pin: pin access), s and the I8/I6 gates by one in the gap;
  * reset (R, pulls m to VSS) / set (S, pulls mb to VSS): one NMOS with its gate pad over field above
    it, on the Metal2 line LP that carries rst / set along the whole cell.
"""
from __future__ import annotations

from pathlib import Path

from irqsync.kit import rules
from irqsync.layout.rowplan import SUPPLY as V, Dev, Plan, check_cdl, concat, draw, geo, rename

ROOT = Path(__file__).resolve().parents[2]
UNIT = (0.36, 0.54)                 # clock buffer, slave: PMOS/NMOS 1.5
BIG = (0.50, 0.75)                  # pair, write TGs, data and output inverters: 2x unit, ratio 1.5
RESET_W = 0.50                      # reset/set pull-down: overpowers the pair's 0.75 um PMOS
TG_PADS = [("N", "B", 0, "cn"), ("P", "T", 0, "cp")]
# The dff cells' sizing for toggle rate (reports/flop_sizing.md): the toggle loop is clock buffer
# -> slave TG T3 -> s -> Q -> D -> master write, so a stronger clock buffer (I1, I2) and a lighter s
# (slave inverter I6, the feedback TG T4 it fights) shorten it. The pair keeps its 2x unit and T3
# its unit: a wider T3 loads mb while the master resolves (tau +4 %). Widths stay within what one
# finger draws: 0.50/0.75 next to a B/T gate pad, and a contacted diffusion's minimum (0.30).
FAST = {"I1": (0.72, 0.75), "I2": BIG, "I6": (0.30, 0.33), "T4": (0.30, 0.42)}


def cdl_path(cell: str) -> Path:
    return ROOT / "cells" / cell / f"{cell}.cdl"


def _sized(dev: dict, sizes: dict | None) -> dict:
    """The devices with the widths of `sizes` (device -> (W N, W P)) where it names them."""
    return {k: d._replace(wn=sizes[k][0], wp=sizes[k][1]) if sizes and k in sizes else d for k, d in dev.items()}


def stage(reset: str | None = None, out_fingers: int = 1, mb_track: str = "V", sizes: dict | None = None) -> Plan:
    """One flop stage without clock buffer. Nets: D (input), Q (output), m mb s sb f db (internal),
    cn cp (clocks); reset "R" adds an NMOS m->VSS with gate rst, "S" an NMOS mb->VSS with gate set.
    out_fingers 2 doubles the output inverter (x2 drive). mb_track: the Metal2 track of the mb
    jumper, which passes over the D pin: "V" (in the gap) or "LN" (over the NMOS) where D is a pin,
    so that a via on the D pin finds free Metal2. sizes: (W N, W P) per device name (FAST)."""
    c = lambda k, n, p=None: ("c", k, n, n if p is None else p)
    cols = []
    dev = {}
    if out_fingers == 2:
        cols += [c("v0", V), ("g", "I8a", [])]
        dev["I8a"] = Dev("s", "s", *BIG)
    cols += [c("q", "Q"), ("g", "I8", []), c("v1", V), ("g", "I6", [("NP", "V", "v1", "s")]), c("sb", "sb"),
             ("|", 0),
             c("v2", V), ("g", "I7", [("NP", "G", -1, None)]), c("f", "f"),
             ("g", "T4", TG_PADS), c("s", "s"),
             ("+", "x3"), ("g", "T3", []), ("+", "x3"),
             c("mb", "mb"), ("g", "T2", TG_PADS), c("db", "db"),
             ("g", "I3", [("NP", "G", +1, None)]), c("v5", V),
             ("|", 0),
             c("d", "D"), ("g", "T1", TG_PADS), c("m1", "m")]
    if reset == "R":
        cols += [("+", "rpad"), ("g", "R", [("N", "LP", 0, "rst")]), ("+", "rpad")]
    else:
        cols += [("|", 0)]
    cols += [c("v4", V), ("g", "I5", [("NP", "B", +1, None)]), c("m", "m"),
             ("|", 0),
             c("mbp", "mb"), ("g", "I4", [("NP", "T", -1, None)]), c("v3", V)]
    if reset == "S":
        cols += [("+", "rpad"), ("g", "S", [("N", "LP", 0, "set")]), ("c", "mbx", "mb", None)]
    dev.update({"I8": Dev("s", "s", *BIG), "I6": Dev("s", "s", *UNIT), "I7": Dev("sb", "sb", *UNIT),
                "T4": Dev("cn", "cp", *UNIT), "T3": Dev("cp", "cn", *UNIT), "T2": Dev("cn", "cp", *BIG),
                "I3": Dev("D", "D", *BIG), "T1": Dev("cn", "cp", *BIG),
                "I5": Dev("mb", "mb", *BIG), "I4": Dev("m", "m", *BIG)})
    routes = [("G", "sb", "sb", "I7"),      # sb to I7 over its source
              ("G", "D", "d", "I3"),        # D to I3 over its source
              ("G", "m", "m1", "m"),        # T1 to the pair over v4 (and R)
              ("T", "m", "m", "I4"),        # pair: m over mbp to I4
              ("B", "mb", "mbp", "I5")]     # pair: mbp under m to I5
    if reset == "R":
        dev["R"] = Dev("rst", None, RESET_W, 0.0)
    if reset == "S":
        dev["S"] = Dev("set", None, RESET_W, 0.0)
        routes.append(("G", "mb", "mbp", "mbx"))
    return Plan(cols=cols, devices=_sized(dev, sizes),
                bridges=[("I6", "I8a" if out_fingers == 2 else "I8")],
                routes=routes,
                vias=[("s", "s", "V"), ("mb", "mb", mb_track), ("mb", "mbp", mb_track)],
                crossings=[("T4", "T3", "T2")],
                m2={"cn": "cn", "cp": "cp", "rst": "LP", "set": "LP"})


def q_pin(out_fingers: int, tag: str) -> tuple:
    """Q on the output column of stage `tag` in the gap: the strap (x1, put on a track by the
    cell's shift) or, with two output fingers, the strap grown left over the free v0 gap."""
    if out_fingers == 1:
        return ("Q", "G", f"{tag}.q", f"{tag}.q", None)
    g = geo()
    return ("Q", "G", f"{tag}.v0", f"{tag}.q", (-g.m1w / 2, g.m1w / 2))


def clock_buffer(sizes: dict | None = None) -> Plan:
    """CLK -> cn -> cp: `| vc1 I1 cn | vc2 I2 cp`; cn, cp on their Metal2 lines; pin CLK over vc1."""
    g = geo()
    c = lambda k, n: ("c", k, n, n)
    return Plan(cols=[("|", 0), c("vc1", V), ("g", "I1", [("NP", "G", -1, None)]), c("cn", "cn"),
                      ("|", 0), c("vc2", V), ("g", "I2", [("NP", "B", "via", "cn")]), c("cp", "cp")],
                devices=_sized({"I1": Dev("CLK", "CLK", *UNIT), "I2": Dev("cn", "cn", *UNIT)}, sizes),
                vias=[("cn", "cn", "B"), ("cp", "cp", "T")],
                pins=[gap_pin("CLK", "vc1", "cn", g)])


def gap_pin(name: str, col: str, nxt: str, g=None) -> tuple:
    """A pin in the gap over a supply column `col` whose gate pad lies there: from M1.b past the
    strap of the column a break to the left to M1.b before the strap of `nxt` (its right
    neighbour column): wide enough to hold a vertical track."""
    g = g or geo()
    return (name, "G", col, nxt, (-(g.cc - g.m1w / 2 - g.m1s), -(g.m1w / 2 + g.m1s)))


def dff_plan(out_fingers: int = 1, sizes: dict | None = None) -> Plan:
    """The flop; sizes (default FAST) as in stage(), for the clock buffer too."""
    sizes = FAST if sizes is None else sizes
    s = rename(stage(None, out_fingers, "LN", sizes), {}, "s1")
    p = concat(s, rename(clock_buffer(sizes), {}, "ck"))
    p.pins += [q_pin(out_fingers, "s1"), ("D", "G", "s1.d", "s1.I3", None)]
    return p


def build(plan: Plan, cell: str):
    """Draw `plan` as `cell`, after checking it against the cell's hand-written CDL."""
    check_cdl(plan, cdl_path(cell), cell)
    return draw(plan, cell)


def cells() -> dict:
    return {"irqsync_dff_x1": lambda: build(dff_plan(1), "irqsync_dff_x1"),
            "irqsync_dff_x2": lambda: build(dff_plan(2), "irqsync_dff_x2")}


# ------------------------------------------------------------------------------ Metal1-only flop
# Cells v2 (README, Cells): no shape above Metal1. The clocks run on GatPoly lines along the edges
# (cn at the bottom, cp at the top); a TG's N stripe runs down into cn, its P stripe up into cp.
# D enters through an inverter of its own (I3, D -> db), so its pin sees one small gate; a second
# inverter (Ib, db -> dt) gives the other polarity, and TGs T1 (dt -> m), T2 (db -> mb) write the pair.
# Nets that cross a supply column where the gap is taken do so in GatPoly above the PMOS row: a gate's
# thin tail (I6: s; I5: mb) or a contacted jumper (J1: mb), over other stripes' ends, so the devices
# under them keep their PMOS narrow enough (I3, Ib, I7).
V2_SIZES = {"I1": (0.72, 1.00), "I2": (0.72, 0.90), "I3": (0.50, 0.50), "Ib": (0.72, 0.50), "T1": BIG,
            "T2": BIG, "I4": UNIT, "I5": UNIT, "T3": (0.72, 1.00), "T4": (0.30, 0.42), "I6": (0.30, 0.33),
            "I7": (0.36, 0.52), "I8": (0.50, 0.80)}
TG_LINES = [("N", "PB", 0, None), ("P", "PT", 0, None)]


def side(g=None) -> float:
    """How far a contacted GatPoly pad sits off a column so that it keeps Gat.b from a stripe on the
    column's other side."""
    g = g or geo()
    return round(g.pe + rules.rule("Gat_b") + g.gl / 2 - g.cg, 6)


def d_extra(g=None) -> float:
    """Extra space between a TG and the data column whose inverter takes its pad at b one offset
    toward it: the pad keeps Gat.b from the TG's stripe running into the edge line."""
    g = g or geo()
    return round(max(0.0, g.off + g.pe + rules.rule("Gat_b") + g.gl / 2 - 2 * g.cg), 6)


def stage_m1(sizes: dict | None = None) -> Plan:
    """One Metal1-only flop stage (nets D Q m mb s sb f db dt; clocks cn cp on the edge lines)."""
    sizes = V2_SIZES if sizes is None else sizes
    g, sd = geo(), side()
    c = lambda k, n, p=None: ("c", k, n, n if p is None else p)
    cols = [c("q", "Q"), ("g", "I8", []), c("v1", V), ("g", "I6", [("NP", "t", ("f", -sd), None, "thin")]),
            c("sb", "sb"), ("|", 0),
            c("v2", V), ("g", "I7", [("NP", "G", -1, None)]), c("f", "f"), ("g", "T4", TG_LINES), c("s", "s"),
            ("+", "x3"), ("g", "T3", []), ("+", "x3"),
            c("mb", "mb"), ("g", "T2", TG_LINES), ("+", d_extra(g)), c("db", "db"),
            ("g", "I3", [("NP", "b", -1, None)]), c("v5", V),
            ("g", "Ib", [("NP", "G", ("v5", sd), None)]), ("+", d_extra(g)), c("dt", "dt"), ("g", "T1", TG_LINES), c("m1", "m"),
            ("|", 0),
            c("v4", V), ("g", "I5", [("NP", "b", +1, None), ("NP", "t", ("m1", sd), None, "thin")]), c("m", "m"),
            ("|", 0),
            c("mbp", "mb"), ("g", "I4", [("NP", "t", -1, None)]), c("v3", V)]
    dev = {"I8": Dev("s", "s", *BIG), "I6": Dev("s", "s", *UNIT), "I7": Dev("sb", "sb", *UNIT),
           "T4": Dev("cn", "cp", *UNIT), "T3": Dev("cp", "cn", *UNIT), "T2": Dev("cn", "cp", *BIG),
           "I3": Dev("D", "D", *BIG), "Ib": Dev("db", "db", *BIG), "T1": Dev("cn", "cp", *BIG),
           "I5": Dev("mb", "mb", *BIG), "I4": Dev("m", "m", *BIG)}
    return Plan(cols=cols, devices=_sized(dev, sizes), bridges=[("I6", "I8")],
                routes=[("G", "sb", "sb", "I7"), ("t", "s", "s", "I6"), ("G", "db", "db", "Ib"),
                        ("G", "m", "m1", "m"), ("t", "m", "m", "I4"), ("b", "mb", "mbp", "I5@b"),
                        ("t", "mb", "mb", "J1.a"), ("t", "mb", "J1.b", "I5@t")],
                crossings=[("T4", "T3", "T2")],
                jumpers=[("J1", "mb", "t", ("db", sd), ("dt", -sd))],
                plines={"cn": "PB", "cp": "PT"})


def clock_buffer_m1(sizes: dict | None = None) -> Plan:
    """CLK -> cn -> cp, mirrored: `| cp I2 vc2 | cn I1 vc1`; I2's stripe runs into the cn line, cp
    taps the cp line; pin CLK in the gap from M1.b off the cn strap over vc1."""
    sizes = V2_SIZES if sizes is None else sizes
    g = geo()
    c = lambda k, n: ("c", k, n, n)
    return Plan(cols=[("|", 0), c("cp", "cp"), ("g", "I2", [("NP", "G", +1, None), ("NP", "PB", 0, None)]),
                      c("vc2", V), ("|", 0), c("cn", "cn"), ("g", "I1", [("NP", "G", +1, None)]), c("vc1", V)],
                devices=_sized({"I1": Dev("CLK", "CLK", *UNIT), "I2": Dev("cn", "cn", *UNIT)}, sizes),
                routes=[("G", "cn", "cn", "I2")],
                ltaps=[("cp", "cp", "PT", -side(g))],
                pins=[("CLK", "G", "cn", "vc1", (g.m1w / 2 + g.m1s, g.cw / 2 + g.enc))],
                plines={"cn": "PB", "cp": "PT"})


def dff_m1_plan(out_fingers: int = 1, sizes: dict | None = None) -> Plan:
    s = rename(stage_m1(sizes), {}, "s1")
    p = concat(s, rename(clock_buffer_m1(sizes), {}, "ck"))
    p.pins += [q_pin(out_fingers, "s1"), ("D", "b", "s1.I3", "s1.I3", None)]
    return p
