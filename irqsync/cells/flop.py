"""The high-gain master/slave flop as row-plan fragments, and the flops `irqsync_dff_x1/_x2`.

Two stages are drawn here (each plan function's docstring holds a sketch of its columns, generated
from the plan and held by tests/test_plan_sketch.py):

  * `stage_m1` / `clock_buffer_m1` (Cells v2, no shape above Metal1; `irqsync_dff_x1` / `_x2`,
    circuit and transistor names in cells/irqsync_dff_x1/irqsync_dff_x1.cdl): CLK -> cn -> cp;
    D -> db -> dt; an unclocked cross-coupled master pair m / mb written while CLK is low by two
    NMOS stacks (clock device on cn, data device on db or dt); slave TG mb -> s (NMOS on cp, PMOS on
    cn), s -> sb and a clocked keeper sb -> s (an NMOS and a PMOS stack, each in a row of its own);
    Q = inv(s). cn runs on a GatPoly line along the top edge, cp along the bottom.
  * `stage` / `clock_buffer` (in-cell Metal2; the synchronisers, reset synchronisers, pulse and
    req/ack cells not yet redrawn): a master pair written by TGs T1 (D <-> m) and T2 (db <-> mb),
    N gate cn, P gate cp; slave T3 (mb <-> s; N cp, P cn), s -> sb -> f, T4 (f <-> s; N cn, P cp);
    Q = inv(s). T3 takes its gates in poly from its neighbours (a `Crossing`), so no Metal2 stub
    crosses the row; mb (T3/T2 column) and mbp (the pair) are joined by a Metal2 jumper; reset (R,
    pulls m to VSS) / set (S, pulls mb to VSS) is one NMOS on the Metal2 line LP.
"""
from __future__ import annotations

import functools

from irqsync.kit import rules
from irqsync.layout.rowplan import (SUPPLY as V, Break, Bridge, Dev, Gate, LineTap, Mos, Pad, Pin, Plan, Route,
                                    Space, both, check_cdl, concat, draw, geo, n_only, p_only, rename)
from irqsync.paths import cdl_path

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


def _sized(dev: dict, sizes: dict | None) -> dict:
    """The devices with the widths of `sizes` (device -> (W N, W P)) where it names them."""
    return {k: d._replace(wn=sizes[k][0], wp=sizes[k][1]) if sizes and k in sizes else d for k, d in dev.items()}


def stage(reset: str | None = None, out_fingers: int = 1, mb_track: str = "V", sizes: dict | None = None) -> Plan:
    """One flop stage without clock buffer. Nets: D (input), Q (output), m mb s sb f db (internal),
    cn cp (clocks); reset "R" adds an NMOS m->VSS with gate rst, "S" an NMOS mb->VSS with gate set.
    out_fingers 2 doubles the output inverter (x2 drive). mb_track: the Metal2 track of the mb
    jumper, which passes over the D pin: "V" (in the gap) or "LN" (over the NMOS) where D is a pin,
    so that a via on the D pin finds free Metal2. sizes: (W N, W P) per device name (FAST).

    Columns (generated from the plan; P row, N row; `(net)` a series node, `.` none):

    >>> from irqsync.layout.rowplan import sketch
    >>> print(sketch(stage()))
    id q  v1   sb | v2   f  s
    P  Q  VDD  sb | VDD  f  s
    N  Q  VSS  sb | VSS  f  s
    id mb  db  v5  | d  m1 | v4
    P  mb  db  VDD | D  m  | VDD
    N  mb  db  VSS | D  m  | VSS
    id m | mbp  v3
    P  m | mb   VDD
    N  m | mb   VSS
    """
    cols = []
    dev = {}
    if out_fingers == 2:
        cols += [both("v0", V), ("g", "I8a", [])]
        dev["I8a"] = Dev("s", "s", *BIG)
    cols += [both("q", "Q"), ("g", "I8", []), both("v1", V), ("g", "I6", [("NP", "V", "v1", "s")]), both("sb", "sb"),
             ("|", 0),
             both("v2", V), ("g", "I7", [("NP", "G", -1, None)]), both("f", "f"),
             ("g", "T4", TG_PADS), both("s", "s"),
             ("+", "x3"), ("g", "T3", []), ("+", "x3"),
             both("mb", "mb"), ("g", "T2", TG_PADS), both("db", "db"),
             ("g", "I3", [("NP", "G", +1, None)]), both("v5", V),
             ("|", 0),
             both("d", "D"), ("g", "T1", TG_PADS), both("m1", "m")]
    if reset == "R":
        cols += [("+", "rpad"), ("g", "R", [("N", "LP", 0, "rst")]), ("+", "rpad")]
    else:
        cols += [("|", 0)]
    cols += [both("v4", V), ("g", "I5", [("NP", "B", +1, None)]), both("m", "m"),
             ("|", 0),
             both("mbp", "mb"), ("g", "I4", [("NP", "T", -1, None)]), both("v3", V)]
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


def q_pin(out_fingers: int, tag: str) -> Pin:
    """Q on the output column of stage `tag` in the gap: the strap (x1, put on a track by the
    cell's shift) or, with two output fingers, the strap grown left over the free v0 gap."""
    if out_fingers == 1:
        return Pin("Q", "G", f"{tag}.q", f"{tag}.q")
    g = geo()
    return Pin("Q", "G", f"{tag}.v0", f"{tag}.q", (-g.m1_w / 2, g.m1_w / 2))


def clock_buffer(sizes: dict | None = None) -> Plan:
    """CLK -> cn -> cp: `| vc1 I1 cn | vc2 I2 cp`; cn, cp on their Metal2 lines; pin CLK over vc1."""
    g = geo()
    return Plan(cols=[("|", 0), both("vc1", V), ("g", "I1", [("NP", "G", -1, None)]), both("cn", "cn"),
                      ("|", 0), both("vc2", V), ("g", "I2", [("NP", "B", "via", "cn")]), both("cp", "cp")],
                devices=_sized({"I1": Dev("CLK", "CLK", *UNIT), "I2": Dev("cn", "cn", *UNIT)}, sizes),
                vias=[("cn", "cn", "B"), ("cp", "cp", "T")],
                pins=[gap_pin("CLK", "vc1", "cn", g)])


def gap_pin(name: str, col: str, nxt: str, g=None, right: bool = False) -> Pin:
    """A pin in the gap over a supply column `col` whose gate pad lies there: from M1.b past the
    strap of the column a break to the left to M1.b before the strap of `nxt` (its right
    neighbour column): wide enough to hold a vertical track. right: the gate is left of `col`, so
    the pin runs from M1.b past the strap of the column two contact pitches to its left."""
    g = g or geo()
    left = 2 * g.cont_to_gate if right else g.cont_to_cont
    return Pin(name, "G", col, nxt, (-(left - g.m1_w / 2 - g.m1_space), -(g.m1_w / 2 + g.m1_space)))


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
#   * master: the unclocked cross-coupled pair m / mb (MNM1 / MPM1, MNM2 / MPM2; drains inward,
#     twisted on b and t), written while CLK is low by NMOS stacks: m pulled low when D is 0 (clock
#     device MNWC1 on cn, data device MNWD1 on db = inv(D)), mb pulled low when D is 1 (MNWC2 on cn,
#     MNWD2 on dt = inv(db), which reaches the far side of the pair on the dt line, tapped at dt).
#   * slave: TG MNS1 / MPS1 (mb -> s; N gate cp, P gate cn), inverter MNS2 / MPS2 (s -> sb) and a
#     keeper sb -> s that is on while CLK is low: an NMOS stack (MNKC on cn, MNKD on sb) and a PMOS
#     stack (MPKC on cp, MPKD on sb), each in a row of its own. Q = inv(s) (MNQ / MPQ, bridged to the
#     slave inverter's gate).
# Widths (um) per CDL transistor name (reports/flop_sizing.md).
V2_SIZES = {"MNC1": 0.90, "MPC1": 0.96, "MNC2": 0.68, "MPC2": 0.90, "MND": 0.33, "MPD": 0.60,
            "MNB": 0.50, "MPB": 0.80, "MNWC1": 0.72, "MNWD1": 0.72, "MNWC2": 0.96, "MNWD2": 0.96,
            "MNM1": 0.50, "MPM1": 0.54, "MNM2": 0.50, "MPM2": 0.54, "MNS1": 0.50, "MPS1": 0.75,
            "MNS2": 0.30, "MPS2": 0.33, "MPKC": 0.33, "MPKD": 0.33, "MNKD": 0.30, "MNKC": 0.30,
            "MNQ": 0.72, "MPQ": 0.80}


def fet(sizes: dict, name: str, gate: str, like: str | None = None) -> Mos:
    """The CDL's transistor `name`, gate net `gate`, at its width in `sizes` (a copy finger: at the
    width of transistor `like`)."""
    return Mos(name, gate, sizes[like or name])


def pair(f, role: str, gate: str, *pads: Pad, like: str | None = None) -> Gate:
    """An inverter's gate column: MN<role> and MP<role> on one gate net (`f` = fet with sizes bound);
    like: the role whose widths a copy finger takes."""
    return Gate(n=f("MN" + role, gate, like and "MN" + like), p=f("MP" + role, gate, like and "MP" + like),
                pads=pads)


def side(g=None) -> float:
    """How far a contacted GatPoly pad sits off a column so that it keeps Gat.b from a stripe on the
    column's other side."""
    g = g or geo()
    return round(g.poly_pad_half + rules.rule("Gat_b") + g.gate_l / 2 - g.cont_to_gate, 6)


def up_extra(g=None) -> float:
    """Extra space before an NMOS-only gate whose stripe runs up through the PMOS row next to a column
    with PMOS diffusion on its other side: the stripe keeps Gat.d from that Activ."""
    g = g or geo()
    return round(max(0.0, rules.rule("Gat_d") + g.gate_l / 2 + g.cont_w / 2 + g.activ_over_cont - g.cont_to_gate), 6)


def pad_extra(g=None) -> float:
    """Extra space before a gate whose neighbour takes its gap pad one offset toward it: the pad keeps
    Gat.b from this gate's stripe while its Metal1 keeps M1.b from the strap on its other side."""
    g = g or geo()
    return round(max(0.0, g.pad_offset + g.poly_pad_half + rules.rule("Gat_b") + g.gate_l / 2 - 2 * g.cont_to_gate), 6)


def far_pad(g=None) -> float:
    """How far a gate's contacted pad may sit toward a stripe two contact-gate pitches away (the
    pitch's column between): the pad keeps Gat.b from that stripe."""
    g = g or geo()
    return round(2 * g.cont_to_gate - g.gate_l / 2 - rules.rule("Gat_b") - g.poly_pad_half, 6)


def stage_m1(sizes: dict | None = None, out_fingers: int = 1) -> Plan:
    """One Metal1-only flop stage: nets D Q m mb s sb db dt, stack and keeper nodes wa wb kn kp; cn /
    cp on the edge lines. out_fingers 2 adds a second output finger MNQA / MPQA left of Q (x2 drive).

    Columns (generated from the plan; P row, N row; `(net)` a series node, `.` none):

    >>> from irqsync.layout.rowplan import sketch
    >>> print(sketch(stage_m1()))
    id q     v3       sb | sP      kp        v4
    P  Q MPQ VDD MPS2 sb | s  MPKC (kp) MPKD VDD .
    N  Q MNQ VSS MNS2 sb | .  .    .    .    VSS MNKD
    id kn        s2      mb2       wb         v2       mb |
    P  .    .    s  MPS1 mb  .     .    .     VDD MPM1 mb |
    N  (kn) MNKC s  MNS1 mb  MNWC2 (wb) MNWD2 VSS MNM1 mb |
    id m      v1        wa         m2 | db     v5
    P  m MPM2 VDD .     .    .     .  | db MPD VDD MPB
    N  m MNM2 VSS MNWD1 (wa) MNWC1 m  | db MND VSS MNB
    id dt |
    P  dt |
    N  dt |
    """
    f = functools.partial(fet, V2_SIZES if sizes is None else sizes)
    g, up, sd = geo(), up_extra(), side()
    cols = [both("v0", V), pair(f, "QA", "s", like="Q")] if out_fingers == 2 else []
    cols += [
        # output inverter and slave inverter (Q = inv(s), sb = inv(s))
        both("q", "Q"), pair(f, "Q", "s"), both("v3", V),
        pair(f, "S2", "s", Pad("NP", "t", ("sP", 0), thin=True)), both("sb", "sb"),
        Break(),
        # keeper sb -> s while CLK is low: a PMOS stack (clock on cp) and an NMOS stack (clock on cn)
        p_only("sP", "s"), Gate(p=f("MPKC", "cp"), pads=(Pad("P", "PB"),)), p_only("kp", "~kp"),
        Gate(p=f("MPKD", "sb"), pads=(Pad("P", "b", ("MPKD", -far_pad(g)), thin=True),)), Space(up),
        both("v4", V), Gate(n=f("MNKD", "sb")), n_only("kn", "~kn"),
        Gate(n=f("MNKC", "cn"), pads=(Pad("N", "PT"),)), Space(up),
        # slave TG mb -> s (NMOS on cp, PMOS on cn)
        both("s2", "s"), Gate(n=f("MNS1", "cp"), p=f("MPS1", "cn"), pads=(Pad("N", "PB"), Pad("P", "PT"))),
        both("mb2", "mb"),
        # mb's write stack (clock cn, data dt), then the master pair
        Space(up), Gate(n=f("MNWC2", "cn"), pads=(Pad("N", "PT"),)), n_only("wb", "~wb"),
        Gate(n=f("MNWD2", "dt"), pads=(Pad("N", "PB"),)), both("v2", V),
        pair(f, "M1", "m", Pad("NP", "b", +1)), both("mb", "mb"),
        Break(),
        both("m", "m"), pair(f, "M2", "mb", Pad("NP", "t", -1)), both("v1", V),
        # m's write stack (data db, clock cn)
        Space(up), Gate(n=f("MNWD1", "db"), pads=(Pad("N", "t", ("MNWD1", far_pad(g)), thin=True),)),
        n_only("wa", "~wa"), Gate(n=f("MNWC1", "cn"), pads=(Pad("N", "PT"),)), n_only("m2", "m"),
        Break(),
        # data inverters D -> db -> dt
        both("db", "db"), pair(f, "D", "D", Pad("NP", "G", +1)), both("v5", V), Space(pad_extra(g)),
        pair(f, "B", "db", Pad("NP", "b", ("db", -sd), thin=True)), both("dt", "dt"), Break()]
    return Plan(cols=cols,
                bridges=[Bridge("MNS2", "MNQA" if out_fingers == 2 else "MNQ"), Bridge("MPKD", "MNKD")],
                routes=[Route("t", "s", "sP", "MNS2"), Route("b", "sb", "sb", "MPKD"), Route("G", "s", "sP", "s2"),
                        Route("G", "mb", "mb", "mb2"), Route("b", "m", "m", "MNM1"), Route("t", "mb", "mb", "MNM2"),
                        Route("G", "m", "m", "m2"), Route("t", "db", "db", "MNWD1"), Route("b", "db", "db", "MNB")],
                ltaps=[LineTap("dt", "dt", "PB", sd)])


def clock_buffer_m1(sizes: dict | None = None) -> Plan:
    """CLK -> cn -> cp at the left end (MNC1 / MPC1, MNC2 / MPC2); cn taps the top line, cp the
    bottom line; pin CLK in the gap over v0.

    Columns (generated from the plan; P row, N row; `(net)` a series node, `.` none):

    >>> from irqsync.layout.rowplan import sketch
    >>> print(sketch(clock_buffer_m1()))
    id v0       cn | v6       cp |
    P  VDD MPC1 cn | VDD MPC2 cp |
    N  VSS MNC1 cn | VSS MNC2 cp |
    """
    f = functools.partial(fet, V2_SIZES if sizes is None else sizes)
    g, sd = geo(), side()
    return Plan(cols=[both("v0", V), pair(f, "C1", "CLK", Pad("NP", "G", -1)), both("cn", "cn"), Break(),
                      both("v6", V), pair(f, "C2", "cn", Pad("NP", "G", -1)), both("cp", "cp"), Break()],
                routes=[Route("G", "cn", "cn", "MNC2")],
                ltaps=[LineTap("cn", "cn", "PT", sd), LineTap("cp", "cp", "PB", sd)],
                pins=[Pin("CLK", "G", "v0", "cn", (-(g.cont_w / 2 + g.activ_over_cont), -(g.m1_w / 2 + g.m1_space)))])


def dff_m1_plan(out_fingers: int = 1, sizes: dict | None = None) -> Plan:
    """The Metal1-only flop: clock buffer, then one stage; pins Q (output column) and D (in the gap
    over the supply column left of the data inverter's input).

    Columns (generated from the plan; P row, N row; `(net)` a series node, `.` none):

    >>> from irqsync.layout.rowplan import sketch
    >>> print(sketch(dff_m1_plan(1)))
    id ck.v0      ck.cn | ck.v6      ck.cp | s1.q     s1.v3
    P  VDD   MPC1 cn    | VDD   MPC2 cp    | Q    MPQ VDD   MPS2
    N  VSS   MNC1 cn    | VSS   MNC2 cp    | Q    MNQ VSS   MNS2
    id s1.sb | s1.sP      s1.kp      s1.v4      s1.kn      s1.s2
    P  sb    | s     MPKC (kp)  MPKD VDD   .    .     .    s     MPS1
    N  sb    | .     .    .     .    VSS   MNKD (kn)  MNKC s     MNS1
    id s1.mb2       s1.wb       s1.v2      s1.mb | s1.m      s1.v1
    P  mb     .     .     .     VDD   MPM1 mb    | m    MPM2 VDD   .
    N  mb     MNWC2 (wb)  MNWD2 VSS   MNM1 mb    | m    MNM2 VSS   MNWD1
    id s1.wa       s1.m2 | s1.db     s1.v5     s1.dt |
    P  .     .     .     | db    MPD VDD   MPB dt    |
    N  (wa)  MNWC1 m     | db    MND VSS   MNB dt    |
    """
    p = concat(rename(clock_buffer_m1(sizes), {}, "ck"), rename(stage_m1(sizes, out_fingers), {}, "s1"))
    g = geo()
    p.pins += [q_pin(out_fingers, "s1"), gap_pin("D", "s1.v5", "s1.dt", g, right=True)]
    return p
