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


def gap_pin(name: str, col: str, nxt: str, g=None, right: bool = False) -> tuple:
    """A pin in the gap over a supply column `col` whose gate pad lies there: from M1.b past the
    strap of the column a break to the left to M1.b before the strap of `nxt` (its right
    neighbour column): wide enough to hold a vertical track. right: the gate is left of `col`, so
    the pin runs from M1.b past the strap of the column two contact pitches to its left."""
    g = g or geo()
    left = 2 * g.cg if right else g.cc
    return (name, "G", col, nxt, (-(left - g.m1w / 2 - g.m1s), -(g.m1w / 2 + g.m1s)))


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
    return {"irqsync_dff_x1": lambda: build(dff_m1_plan(1), "irqsync_dff_x1"),
            "irqsync_dff_x2": lambda: build(dff_m1_plan(2), "irqsync_dff_x2")}


# ------------------------------------------------------------------------------ Metal1-only flop
# Cells v2 (README, Cells): no shape above Metal1; D reaches one small gate; a write that never fights.
#   * cn runs on a GatPoly line along the top edge, cp along the bottom under the slave, dt along the
#     bottom under the master; a device's stripe runs into its line. A device with one row only
#     (NMOS or PMOS stack) leaves the other row free, so its stripe reaches the far line.
#   * master: the unclocked cross-coupled pair m / mb (I4, I5; drains inward, twisted on b and t),
#     written while CLK is low by NMOS stacks: m pulled low when D is 0 (clock device Wc on cn, data
#     device Wd on db = inv(D)), mb pulled low when D is 1 (Wc2 on cn, Wd2 on dt = inv(db), which
#     reaches the far side of the pair on the dt line, tapped at dt).
#   * slave: TG T3 (mb -> s; N gate cp, P gate cn), inverter I6 (s -> sb) and a keeper sb -> s that is
#     on while CLK is low: an NMOS stack (Knc on cn, Knd on sb) and a PMOS stack (Kpc on cp, Kpd on
#     sb), each in a row of its own. Q = inv(s) (I8, bridged to I6's gate).
V2_SIZES = {"I1": (0.90, 0.96), "I2": (0.68, 0.90), "I3": (0.33, 0.60), "Ib": (0.50, 0.80),
            "Wc": (0.72, 0.0), "Wd": (0.72, 0.0), "Wc2": (0.96, 0.0), "Wd2": (0.96, 0.0),
            "I4": (0.50, 0.54), "I5": (0.50, 0.54), "T3": (0.50, 0.75), "I6": (0.30, 0.33),
            "Kpc": (0.0, 0.33), "Kpd": (0.0, 0.33), "Knd": (0.30, 0.0), "Knc": (0.30, 0.0), "I8": (0.72, 0.80)}


def side(g=None) -> float:
    """How far a contacted GatPoly pad sits off a column so that it keeps Gat.b from a stripe on the
    column's other side."""
    g = g or geo()
    return round(g.pe + rules.rule("Gat_b") + g.gl / 2 - g.cg, 6)


def up_extra(g=None) -> float:
    """Extra space before an NMOS-only gate whose stripe runs up through the PMOS row next to a column
    with PMOS diffusion on its other side: the stripe keeps Gat.d from that Activ."""
    g = g or geo()
    return round(max(0.0, rules.rule("Gat_d") + g.gl / 2 + g.cw / 2 + g.enc - g.cg), 6)


def pad_extra(g=None) -> float:
    """Extra space before a gate whose neighbour takes its gap pad one offset toward it: the pad keeps
    Gat.b from this gate's stripe while its Metal1 keeps M1.b from the strap on its other side."""
    g = g or geo()
    return round(max(0.0, g.off + g.pe + rules.rule("Gat_b") + g.gl / 2 - 2 * g.cg), 6)


def far_pad(g=None) -> float:
    """How far a gate's contacted pad may sit toward a stripe two contact-gate pitches away (the
    pitch's column between): the pad keeps Gat.b from that stripe."""
    g = g or geo()
    return round(2 * g.cg - g.gl / 2 - rules.rule("Gat_b") - g.pe, 6)


# The Metal1-only stage's transistors (gate nets, default widths before V2_SIZES), also the
# synchronisers' stage (sync.stage_m1r adds to them)
M1_STAGE_DEVICES = {
    "I8": Dev("s", "s", *BIG), "I6": Dev("s", "s", *UNIT), "Kpc": Dev(None, "cp", 0.0, 0.33),
    "Kpd": Dev(None, "sb", 0.0, 0.33), "Knd": Dev("sb", None, 0.30, 0.0), "Knc": Dev("cn", None, 0.30, 0.0),
    "T3": Dev("cp", "cn", *UNIT), "Wc2": Dev("cn", None, *BIG), "Wd2": Dev("dt", None, *BIG),
    "I4": Dev("m", "m", *BIG), "I5": Dev("mb", "mb", *BIG),
    "Wd": Dev("db", None, *BIG), "Wc": Dev("cn", None, *BIG), "I3": Dev("D", "D", *UNIT),
    "Ib": Dev("db", "db", *BIG)}


def stage_m1(sizes: dict | None = None, out_fingers: int = 1) -> Plan:
    """One Metal1-only flop stage: nets D Q m mb s sb db dt, stack and keeper nodes wa wb kn kp; cn /
    cp on the edge lines. out_fingers 2 adds a second output finger left of Q (x2 drive)."""
    sizes = V2_SIZES if sizes is None else sizes
    g, up, sd = geo(), up_extra(), side()
    c = lambda k, n, p=None: ("c", k, n, n if p is None else p)
    n_only = lambda k, n: ("c", k, n, None)
    p_only = lambda k, n: ("c", k, None, n)
    cols = [c("v0", V), ("g", "I8a", [])] if out_fingers == 2 else []
    cols += [c("q", "Q"), ("g", "I8", []), c("v3", V), ("g", "I6", [("NP", "t", ("sP", 0), None, "thin")]),
            c("sb", "sb"),
            ("|", 0),
            p_only("sP", "s"), ("g", "Kpc", [("P", "PB", 0, None)]), p_only("kp", "~kp"),
            ("g", "Kpd", [("P", "b", ("Kpd", -far_pad(g)), None, "thin")]), ("+", up), c("v4", V), ("g", "Knd", []), n_only("kn", "~kn"),
            ("g", "Knc", [("N", "PT", 0, None)]), ("+", up),
            c("s2", "s"), ("g", "T3", [("N", "PB", 0, None), ("P", "PT", 0, None)]), c("mb2", "mb"),
            ("+", up), ("g", "Wc2", [("N", "PT", 0, None)]), n_only("wb", "~wb"),
            ("g", "Wd2", [("N", "PB", 0, None)]), c("v2", V),
            ("g", "I4", [("NP", "b", +1, None)]), c("mb", "mb"),
            ("|", 0),
            c("m", "m"), ("g", "I5", [("NP", "t", -1, None)]), c("v1", V),
            ("+", up), ("g", "Wd", [("N", "t", ("Wd", far_pad(g)), None, "thin")]), n_only("wa", "~wa"),
            ("g", "Wc", [("N", "PT", 0, None)]), n_only("m2", "m"),
            ("|", 0),
            c("db", "db"), ("g", "I3", [("NP", "G", +1, None)]), c("v5", V), ("+", pad_extra(g)),
            ("g", "Ib", [("NP", "b", ("db", -sd), None, "thin")]), c("dt", "dt"), ("|", 0)]
    dev = _sized(M1_STAGE_DEVICES, sizes)
    if out_fingers == 2:
        dev["I8a"] = dev["I8"]
    return Plan(cols=cols, devices=dev,
                bridges=[("I6", "I8a" if out_fingers == 2 else "I8"), ("Kpd", "Knd")],
                routes=[("t", "s", "sP", "I6"), ("b", "sb", "sb", "Kpd"), ("G", "s", "sP", "s2"),
                        ("G", "mb", "mb", "mb2"), ("b", "m", "m", "I4"), ("t", "mb", "mb", "I5"),
                        ("G", "m", "m", "m2"), ("t", "db", "db", "Wd"), ("b", "db", "db", "Ib")],
                ltaps=[("dt", "dt", "PB", sd)])


def clock_buffer_m1(sizes: dict | None = None) -> Plan:
    """CLK -> cn -> cp at the left end: `v0 I1 cn | v6 I2 cp |`; cn taps the top line, cp the bottom
    line; pin CLK in the gap over v0."""
    sizes = V2_SIZES if sizes is None else sizes
    g, sd = geo(), side()
    c = lambda k, n: ("c", k, n, n)
    return Plan(cols=[c("v0", V), ("g", "I1", [("NP", "G", -1, None)]), c("cn", "cn"), ("|", 0),
                      c("v6", V), ("g", "I2", [("NP", "G", -1, None)]), c("cp", "cp"), ("|", 0)],
                devices=_sized({"I1": Dev("CLK", "CLK", *UNIT), "I2": Dev("cn", "cn", *UNIT)}, sizes),
                routes=[("G", "cn", "cn", "I2")],
                ltaps=[("cn", "cn", "PT", sd), ("cp", "cp", "PB", sd)],
                pins=[("CLK", "G", "v0", "cn", (-(g.cw / 2 + g.enc), -(g.m1w / 2 + g.m1s)))])


def dff_m1_plan(out_fingers: int = 1, sizes: dict | None = None) -> Plan:
    p = concat(rename(clock_buffer_m1(sizes), {}, "ck"), rename(stage_m1(sizes, out_fingers), {}, "s1"))
    g = geo()
    p.pins += [q_pin(out_fingers, "s1"), gap_pin("D", "s1.v5", "s1.dt", g, right=True)]
    return p
