"""Reset/set synchronisers: one shared clock generator + N flop stages (README, Cells).

    cell  = stage N | ... | stage 2 | stage 1 | clock generator        (left to right)

R (RESET_B): rst = inv(RESET_B); cn = NOR2(CLK, rst); cp = inv(cn); per stage an NMOS m<i> -> VSS,
gate rst. S (SET_B): the same with set and an NMOS mb<i> -> VSS per stage. While reset/set, cn=0
and cp=1: every master is closed to its data and every slave is transparent.

Fragments for other cells (all row plans, see irqsync/layout/rowplan.py):
  flop.stage(reset, out_fingers, mb_track)
                                  one stage; nets D Q m mb s sb f db, shared cn cp rst|set
  clock_gen(net, pin, inverter)   `| vr Ir net | c0 gA c1 gB c2 | vc Icp cp`: NOR2(CLK, net) -> cn;
                                  inverter=False: `net` is the input itself (pin on track LP)
  chain(n, reset, drive, d_in, q_out, line)
                                  the stages renamed s1..sN (nets d1=d_in, q<i>, m<i>, ...), joined,
                                  with the q<i> -> d<i+1> Metal2 jumpers on track LN
  flop.q_pin(drive, "s<n>"), ("D", "G", "s1.d", "s1.I3", None), flop.gap_pin(...): pin specs
A cell = concat(chain(...), rename(clock_gen(...), {}, "ck"), [own fragments]) + pins, drawn by
flop.build(plan, name), which first checks the plan's transistors against cells/<name>/<name>.cdl.
The shared line of rst / set is Metal2 on track LP along the whole cell.

Cells v2 (no shape above Metal1), so far irqsync_sync2r_x1:
  stage_m1r(sizes, d_level, buffered)
                                  one Metal1-only stage with reset (the Metal1-only flop's circuit,
                                  its own cp inverter, a reset NMOS); lines cn (top), rst (bottom);
                                  buffered=False: no input inverters (the stage's db / dt nets come
                                  from the stage before)
  clock_gen_m1(pin, sizes, chains, clk_nmos)
                                  rst = inv(pin), cn = NOR2(CLK, rst)
  sync_m1r_plan(n)                stages n..1 | clock generator, with pins; stage i > 1 reads stage
                                  i-1 directly (db = s<i-1>, dt = q<i-1>); q1 named for the tau bench
Their transistors carry the CDL's names (stage i's with the suffix i), their docstrings a column
sketch generated from the plan.
"""
from __future__ import annotations

import functools

from irqsync.cells.flop import (BIG, RESET_W, UNIT, V2_SIZES, build, fet, gap_pin, pad_extra, pair, q_pin, side,
                                stage, up_extra)
from irqsync.kit import rules
from irqsync.layout.rowplan import (SUPPLY as V, Break, Bridge, Contact, Dev, Gate, LineTap, NetLabel, Pad, Plan, Route,
                                    Space, both, concat, geo, n_only, p_only, rename)

INTERNAL = ("m", "mb", "s", "sb", "f", "db")
PINS = {"R": ("RESET_B", "rst"), "S": ("SET_B", "set")}
BREAK = Plan([("|", 0)], {})
# cp drives the T-gates of every stage; its rise opens the slaves' NMOS (Q rising), so its PMOS
# is strong: clk->Q rise/fall of sync3r_x1 (schematic, typ) 255.9/206.3 ps at 0.75u, 237.0/210.5 at 1.2u
CP_DRIVER = (0.50, 1.20)
# without the input inverter, gB's pad (and Metal2 stub) sits this many pad offsets right, over c2,
# so a via on the input pin finds Metal2 room left of the stub (see clock_gen)
RB_PAD = 2


def clock_gen(net: str, pin: str | None, inverter: bool = True) -> Plan:
    """cn = NOR2(CLK, net), cp = inv(cn); with `inverter`, net = inv(pin) (pin over vr in the gap).
    Without it the input `net` comes in on the LP Metal2 line; `pin` (if given) is then a Metal1
    island on that line over the NOR's series node (a Metal1 track). Pin CLK over c0 in the gap.

    The NOR: N row VSS gA cn gB VSS, P row VDD gA ~nx gB cn (series PMOS); cn joins c1 (N) and
    c2 (P) in the gap; gB takes `net` at T and drops to LP by a Metal2 stub."""
    cols, dev, vias, pins, isl = [], {}, [("cn", "c1", "B"), ("cp", "cp", "T")], [], []
    if inverter:
        cols += [("|", 0), both("vr", V), ("g", "Ir", [("NP", "G", -1, None)]), both("r", net)]
        dev["Ir"] = Dev(pin, pin, *UNIT)
        vias.append((net, "r", "LP"))
        pins.append(gap_pin(pin, "vr", "r"))
    elif pin:
        isl.append((net, "c1", "LP"))
        g = geo()
        # from M1.b off c0 to where a Via1 on the pin (reached by a spur to the Metal1 track
        # above the line) keeps its Metal2 pad Mn.b from gB's Metal2 stub, RB_PAD offsets right
        stub = g.cont_to_gate + RB_PAD * g.pad_offset - g.m2_w / 2
        right = stub - g.m2_space - (g.via1_w / 2 + g.m2_end_over_via1) + g.via1_w / 2 + g.m1_over_via1
        pins.append((pin, "LP", "c1", "c1", (-(2 * g.cont_to_gate - g.m1_w / 2 - g.m1_space), right)))
    cols += [("|", 0), both("c0", V), ("g", "gA", [("NP", "G", -1, None)]), Contact("c1", "cn", "~nx"),
             ("g", "gB", [("NP", "T", 0 if inverter else RB_PAD, net)]), Contact("c2", V, "cn"),
             ("|", 0), both("vc", V), ("g", "Icp", [("NP", "B", "via", "cn")]), both("cp", "cp")]
    dev.update({"gA": Dev("CLK", "CLK", *BIG), "gB": Dev(net, net, *BIG), "Icp": Dev("cn", "cn", *CP_DRIVER)})
    pins.append(gap_pin("CLK", "c0", "c1"))
    return Plan(cols=cols, devices=dev, routes=[("G", "cn", "c1", "c2")], vias=vias, pins=pins,
                m2={"cn": "cn", "cp": "cp", net: "LP"}, islands=isl)


def stage_nets(i: int, n: int, d_in: str = "D", q_out: str = "Q") -> dict:
    return {"D": d_in if i == 1 else f"q{i - 1}", "Q": q_out if i == n else f"q{i}",
            **{k: f"{k}{i}" for k in INTERNAL}}


def chain(n: int, reset: str | None, drive: int = 1, d_in: str = "D", q_out: str = "Q",
          line: str | None = None) -> Plan:
    """Stages n..1 left to right (tags s<i>), d<i+1> = q<i> by Metal2 jumpers on LN (stage 1, whose
    D is the pin, takes its mb jumper to LN instead, which is free there). No pins.
    `line` renames the reset/set net (default rst / set), e.g. to an input pin's name."""
    parts = []
    for i in range(n, 0, -1):
        s = stage(reset, 2 if (drive == 2 and i == n) else 1, "LN" if i == 1 else "V")
        nets = stage_nets(i, n, d_in, q_out)
        if line and reset:
            nets[PINS[reset][1]] = line
        parts.append(rename(s, nets, f"s{i}"))
        parts.append(BREAK)
    p = concat(*parts[:-1])
    for i in range(1, n):
        p.vias += [(f"q{i}", f"s{i}.q", "LN"), (f"q{i}", f"s{i + 1}.d", "LN")]
    return p


def sync_plan(n: int, kind: str, drive: int) -> Plan:
    pin, net = PINS[kind]
    p = concat(chain(n, kind, drive), rename(clock_gen(net, pin), {}, "ck"))
    p.pins += [q_pin(drive, f"s{n}"), ("D", "G", "s1.d", "s1.I3", None)]
    return p


def cells() -> dict:
    out = {}
    for n in (2, 3):
        for kind in "RS":
            for drive in (1, 2):
                name = f"irqsync_sync{n}{kind.lower()}_x{drive}"
                out[name] = lambda n=n, k=kind, d=drive, name=name: build(sync_plan(n, k, d), name)
    out["irqsync_sync2r_x1"] = lambda: build(sync_m1r_plan(2), "irqsync_sync2r_x1")     # Cells v2
    return out


# ------------------------------------------------------------------------- Metal1-only synchroniser
# Cells v2 (README, Cells). Two GatPoly lines run the whole cell: cn along the top edge, rst along
# the bottom. Each stage is the Metal1-only flop's circuit (irqsync.cells.flop.stage_m1) with
#   * cp = inv(cn) made in the stage, between slave and master: that inverter's output has a strap
#     per row (no strap across the gap, so mb passes over it in the gap): its NMOS drain reaches the
#     slave TG's NMOS gate below the NMOS, its PMOS drain the keeper's clocked PMOS above the PMOS,
#     and the two gates are one poly (a bridge under the TG's s column);
#   * both write stacks on the right of the master pair, so no net of the stage crosses the pair on
#     a poly line: m leaves the pair in the gap, mb through MNM2's gate (a thin tail under the supply
#     column and a pad below the NMOS), db reaches its stack through MNB's gate (a bridge in the gap),
#     dt runs above the PMOS;
#   * a reset NMOS m -> VSS (gate rst, on the bottom line).
# Reset: cn = NOR(CLK, rst) is 0 while RESET_B is low, so every master holds (its stacks are off)
# while its reset NMOS pulls m low, and every slave is open (cp = 1): Q = 0. Release needs no race:
# the stages see cn = inv(CLK) again, as in normal clocking.
# The v3 stage (reports/flop_sizing.md, "The synchroniser stage, v3"): stage i > 1 has no input
# inverters of its own; its stacks read stage i-1's slave (db = s<i-1> = inv(q<i-1>), dt = q<i-1>).
M1R_INTERNAL = ("m", "mb", "s", "sb", "db", "dt", "cp", "kn", "kp", "wa", "wb")
# Sizing (um per CDL transistor name, without the stage number; with it, that stage only): the v2
# cell's stages were irqsync_dff_x1's (flop.V2_SIZES, its cn -> cp inverter MNC2 / MPC2 as each
# stage's MNCP / MPCP) but for the mb write stack at 0.72u: an NMOS stripe keeps Gat.b from the rst
# line below (at most 0.72u; a PMOS stripe from the cn line above, at most 1.0u); its NOR had four
# 0.6u CLK NMOS and two PMOS chains of 0.7u (V2_PLAN).
M1R_V2_SIZES = {**V2_SIZES, "MNCP": V2_SIZES["MNC2"], "MPCP": V2_SIZES["MPC2"], "MNR": RESET_W,
                "MNWC2": 0.72, "MNWD2": 0.72, "MNGI": UNIT[0], "MPGI": UNIT[1],
                "MNGA1": 0.60, "MPGA1": 0.70, "MNGB1": 0.30, "MPGB1": 0.70}
V2_PLAN = {"buffered": True}         # the earlier circuit (reports/flop_sizing.md): stage 2 with its own buffer
# the sizing search's start (reports/flop_sizing.md): the NOR of one PMOS chain and two CLK NMOS, which
# raised cn too slowly at slow for a write after a reset release within a 1.5 ns clock of 0.3 ns ramps
START_PLAN = {"chains": 1, "clk_nmos": 2}
# the NOR: one PMOS chain as wide as the cn line tap beside it allows (0.96u; 1.0u drew Gat.d and
# Cnt.e there) and two CLK NMOS at the rst line's widest; with the earlier stages' widths, the
# start of the sizing search (reports/flop_sizing.md)
M1R_V3_START = {**M1R_V2_SIZES, "MNGA1": 0.72, "MPGA1": 0.96, "MPGB1": 0.96}
M1R_SIZES = {**M1R_V3_START,
             # stage 1 (the stage whose tau counts): a stronger pair PMOS (the NMOS stays 0.5u: a gate
             # pad below the NMOS holds no more), a lighter slave behind its TG (q1 inverter, TG,
             # reset pull-down, cp inverter: less on m1, mb1, s1 and cn)
             "MPM11": 0.60, "MPM21": 0.60, "MNQ1": 0.36, "MPQ1": 0.50,
             "MNS11": 0.30, "MPS11": 0.42, "MNR1": 0.36, "MNCP1": 0.40, "MPCP1": 0.50,
             # stage 2's clock devices lighter on cn (its write has the whole low phase; 0.5 failed
             # to write at slow in the recovery bench)
             "MNWC12": 0.60, "MNWC22": 0.60,
             # the NOR of two fingers (two PMOS chains of 0.7u: one chain of 0.96u raised cn too
             # slowly, START_PLAN) and four CLK NMOS of 0.45u (clock-to-Q at slow within the kit's)
             "MNGA1": 0.45, "MPGA1": 0.70, "MPGB1": 0.70}
PROBE = "q1"            # stage 1's output, named where stage 2 reads it (the tau bench reads it)


def hop_pad(g=None) -> float:
    """How far left of a column with wide NMOS a pad below the NMOS sits: its GatPoly keeps Gat.d
    from that column's Activ."""
    g = g or geo()
    return round(g.cont_w / 2 + g.activ_over_cont + rules.rule("Gat_d") + g.poly_pad_half, 6)


def hop_extra(g=None) -> float:
    """Extra space in the break before that column, so that the pad's Metal1 (a vertical tail pad,
    the route leaving it to the right) keeps M1.b from the supply strap left of the break."""
    g = g or geo()
    return round(max(0.0, g.m1_w / 2 + g.m1_space + g.cont_w / 2 + hop_pad(g) - g.cont_to_cont), 6)


def stage_m1r(sizes: dict | None = None, d_level: str = "t", buffered: bool = True) -> Plan:
    """One Metal1-only synchroniser stage with reset: nets D Q m mb s sb db dt cp kn kp wa wb, the
    lines cn (top) and rst (bottom). Input D on the data inverter's pad at d_level: "t" above the PMOS
    (`MND@t`, for the previous stage's output, which crosses the db column there) or "G" in the gap
    (a pin, on a Metal1 track); Q on column q. Transistor names are the CDL's without the stage
    number (sync_m1r_plan appends it).

    Columns (generated from the plan; P row, N row; `(net)` a series node, `.` none):

    >>> from irqsync.layout.rowplan import sketch
    >>> print(sketch(stage_m1r()))
    id q     v3       sb | sN      kn        v4
    P  Q MPQ VDD MPS2 sb | .  .    .    .    VDD MPKD
    N  Q MNQ VSS MNS2 sb | s  MNKC (kn) MNKD VSS .
    id kp        s2      mb2 | cpc      v2       mb |
    P  (kp) MPKC s  MPS1 mb  | cp  MPCP VDD MPM1 mb |
    N  .    .    s  MNS1 mb  | cp  MNCP VSS MNM1 mb |
    id m      v1  | mb3       wb         vs      m2
    P  m MPM2 VDD | .   .     .    .     .   .   .  .
    N  m MNM2 VSS | mb  MNWC2 (wb) MNWD2 VSS MNR m  MNWC1
    id wa         vs2 | dt     v5      db
    P  .    .     .   | dt MPB VDD MPD db
    N  (wa) MNWD1 VSS | dt MNB VSS MND db
    """
    f = functools.partial(fet, M1R_SIZES if sizes is None else sizes)
    g, up, sd = geo(), up_extra(), side()
    cols = [
        # output inverter, slave inverter
        both("q", "Q"), pair(f, "Q", "s"), both("v3", V), pair(f, "S2", "s", Pad("NP", "t", +1)), both("sb", "sb"),
        Break(),
        # keeper: NMOS stack (MNKC on cn, up to the top line) and PMOS stack (MPKD, MPKC on cp)
        n_only("sN", "s"), Gate(n=f("MNKC", "cn"), pads=(Pad("N", "PT"),)), n_only("kn", "~kn"),
        Gate(n=f("MNKD", "sb"), pads=(Pad("N", "b", -1),)), Space(up), both("v4", V), Space(up),
        Gate(p=f("MPKD", "sb")), p_only("kp", "~kp"), Gate(p=f("MPKC", "cp"), pads=(Pad("P", "t"),)), Space(up),
        # slave TG mb -> s
        both("s2", "s"), Gate(n=f("MNS1", "cp"), p=f("MPS1", "cn"), pads=(Pad("P", "PT"), Pad("N", "b"))),
        both("mb2", "mb"),
        Break(),
        # cp = inv(cn), straps per row; the master pair
        both("cpc", "cp", split=True), pair(f, "CP", "cn", Pad("NP", "PT")), both("v2", V),
        pair(f, "M1", "m", Pad("NP", "b", +1)), both("mb", "mb"),
        Break(),
        both("m", "m"), pair(f, "M2", "mb", Pad("NP", "t", -1), Pad("N", "b", ("mb3", -hop_pad(g)), thin=True)),
        both("v1", V), Break(hop_extra(g)),
        # write stacks (NMOS only: clock gates up to the top line) and the reset NMOS
        n_only("mb3", "mb"), Gate(n=f("MNWC2", "cn"), pads=(Pad("N", "PT"),)), n_only("wb", "~wb"),
        Gate(n=f("MNWD2", "dt"), pads=(Pad("N", "t"),)), n_only("vs", V),
        Gate(n=f("MNR", "rst"), pads=(Pad("N", "PB"),)), n_only("m2", "m"),
        Gate(n=f("MNWC1", "cn"), pads=(Pad("N", "PT"),)), n_only("wa", "~wa"), Gate(n=f("MNWD1", "db")),
        n_only("vs2", V)]
    bridges = [Bridge("MNS2", "MNQ"), Bridge("MNKD", "MPKD"), Bridge("MNS1", "MPKC")]
    routes = [Route("t", "s", "sN", "MNS2"), Route("G", "s", "s2", "sN"), Route("b", "sb", "sb", "MNKD"),
              Route("b", "cp", "cpc", "MNS1@b"), Route("t", "cp", "cpc", "MPKC@t"),
              Route("G", "mb", "mb", "mb2"), Route("b", "m", "m", "MNM1"), Route("t", "mb", "mb", "MNM2@t"),
              Route("b", "mb", "MNM2@b", "mb3"), Route("G", "m", "m", "m2")]
    if buffered:
        # data inverters D -> db -> dt (right to left)
        cols += [Break(), both("dt", "dt"), pair(f, "B", "db", Pad("NP", "b", ("db", sd), thin=True)), both("v5", V),
                 Space(pad_extra(g)), pair(f, "D", "D", Pad("NP", d_level, -1 if d_level == "G" else +1)),
                 both("db", "db")]
        bridges.append(Bridge("MNB", "MNWD1", "G"))
        routes += [Route("t", "dt", "dt", "MNWD2@t"), Route("b", "db", "db", "MNB")]
    return Plan(cols=cols, bridges=bridges, routes=routes)


def clock_gen_m1(pin: str = "RESET_B", sizes: dict | None = None, chains: int = 2, clk_nmos: int = 4) -> Plan:
    """At the right end: rst = inv(RESET_B) (MNGI / MPGI) onto the bottom line, cn = NOR(CLK, rst) onto
    the top line (cn drives every stage). The NOR is two mirrored fingers (MNGA1 / MPGA1 with
    MNGB1 / MPGB1, MNGA2 / MPGA2 with MNGB2 / MPGB2: two PMOS chains for cn's rise) with two more CLK
    NMOS (MNGA3, MNGA4) between them (four for its fall), each copy at its first finger's widths;
    the CLK gates bridged in the gap (under mx's strap), cn joined in the gap (c1 m1, mx m2 c2) and
    through the top line (taps at c1, mx). Pins RESET_B over vr and CLK over v1, in the gap.

    Columns (generated from the plan; P row, N row; `(net)` a series node, `.` none):

    >>> from irqsync.layout.rowplan import sketch
    >>> print(sketch(clock_gen_m1()))
    id | vr       rc  | c1        m1          v1        mx
    P  | VDD MPGI rst | cn  MPGB1 (nx1) MPGA1 VDD .     .
    N  | VSS MNGI rst | VSS MNGB1 cn    MNGA1 VSS MNGA3 cn
    id       v2        m2          c2  |
    P  .     VDD MPGA2 (nx2) MPGB2 cn  |
    N  MNGA4 VSS MNGA2 cn    MNGB2 VSS |
    """
    f = functools.partial(fet, M1R_SIZES if sizes is None else sizes)
    g, sd = geo(), side()
    cols = [Break(), both("vr", V), pair(f, "GI", pin, Pad("NP", "G", -1)), both("rc", "rst"),
            Break(), Contact("c1", V, "cn"), pair(f, "GB1", "rst", Pad("NP", "PB")),
            Contact("m1", "cn", "~nx1"), pair(f, "GA1", "CLK", Pad("NP", "G", +1)), both("v1", V),
            Gate(n=f("MNGA3", "CLK", "MNGA1")), n_only("mx", "cn")]
    bridges, routes = [Bridge("MNGA1", "MNGA3")], [Route("G", "cn", "c1", "m1")]
    if clk_nmos == 3:
        cols += [Gate(n=f("MNGA4", "CLK", "MNGA1")), both("v2", V)]
        bridges.append(Bridge("MNGA1", "MNGA4"))
    if chains == 2:
        if clk_nmos != 4:
            raise ValueError("two NOR fingers have four CLK NMOS")
        cols += [Gate(n=f("MNGA4", "CLK", "MNGA1")), both("v2", V), pair(f, "GA2", "CLK", like="GA1"),
                 Contact("m2", "cn", "~nx2"), pair(f, "GB2", "rst", Pad("NP", "PB"), like="GB1"), Contact("c2", V, "cn")]
        bridges += [Bridge("MNGA1", "MNGA4"), Bridge("MNGA1", "MNGA2")]
        routes += [Route("G", "cn", "mx", "m2"), Route("G", "cn", "m2", "c2")]
    return Plan(cols=cols + [Break()], bridges=bridges, routes=routes,
                ltaps=[LineTap("rst", "rc", "PB", sd), LineTap("cn", "c1", "PT", -sd), LineTap("cn", "mx", "PT", sd)],
                pins=[gap_pin(pin, "vr", "rc", g), gap_pin("CLK", "v1", "mx", g)])


def stage_sizes(sizes: dict | None, i: int) -> dict:
    """The widths of stage i: a CDL name with the stage number (MNQ1) overrides the stages' common
    width (MNQ) in that stage only."""
    base = M1R_SIZES if sizes is None else sizes
    return {**base, **{k[:-len(str(i))]: w for k, w in base.items() if k.endswith(str(i)) and k[:-len(str(i))] in base}}


def sync_m1r_plan(n: int = 2, sizes: dict | None = None, buffered: bool = False, chains: int = 2,
                  clk_nmos: int = 4) -> Plan:
    """Stages n..1 left to right (columns tagged s<i>, transistors numbered i), q<i> -> stage i+1's
    input above the PMOS, then the clock generator; pins D (in the gap over stage 1's input, whose
    pad lies there), Q (stage n's output column). sizes: W per CDL transistor name of stage_m1r
    (without the stage number) and clock_gen_m1 (M1R_SIZES).

    Columns (generated from the plan; P row, N row; `(net)` a series node, `.` none):

    >>> from irqsync.layout.rowplan import sketch
    >>> print(sketch(sync_m1r_plan(2)))
    id s2.q      s2.v3       s2.sb | s2.sN       s2.kn       s2.v4
    P  Q    MPQ2 VDD   MPS22 sb2   | .     .     .     .     VDD   MPKD2
    N  Q    MNQ2 VSS   MNS22 sb2   | s2    MNKC2 (kn2) MNKD2 VSS   .
    id s2.kp       s2.s2       s2.mb2 | s2.cpc       s2.v2       s2.mb |
    P  (kp2) MPKC2 s2    MPS12 mb2    | cp2    MPCP2 VDD   MPM12 mb2   |
    N  .     .     s2    MNS12 mb2    | cp2    MNCP2 VSS   MNM12 mb2   |
    id s2.m       s2.v1 | s2.mb3        s2.wb        s2.vs      s2.m2
    P  m2   MPM22 VDD   | .      .      .     .      .     .    .     .
    N  m2   MNM22 VSS   | mb2    MNWC22 (wb2) MNWD22 VSS   MNR2 m2    MNWC12
    id s2.wa        s2.vs2 | s1.q      s1.v3       s1.sb | s1.sN
    P  .     .      .      | q1   MPQ1 VDD   MPS21 sb1   | .     .
    N  (wa2) MNWD12 VSS    | q1   MNQ1 VSS   MNS21 sb1   | s1    MNKC1
    id s1.kn       s1.v4       s1.kp       s1.s2       s1.mb2 | s1.cpc
    P  .     .     VDD   MPKD1 (kp1) MPKC1 s1    MPS11 mb1    | cp1    MPCP1
    N  (kn1) MNKD1 VSS   .     .     .     s1    MNS11 mb1    | cp1    MNCP1
    id s1.v2       s1.mb | s1.m       s1.v1 | s1.mb3        s1.wb
    P  VDD   MPM11 mb1   | m1   MPM21 VDD   | .      .      .     .
    N  VSS   MNM11 mb1   | m1   MNM21 VSS   | mb1    MNWC21 (wb1) MNWD21
    id s1.vs      s1.m2        s1.wa        s1.vs2 | s1.dt      s1.v5
    P  .     .    .     .      .     .      .      | dt1   MPB1 VDD   MPD1
    N  VSS   MNR1 m1    MNWC11 (wa1) MNWD11 VSS    | dt1   MNB1 VSS   MND1
    id s1.db | ck.vr      ck.rc | ck.c1       ck.m1       ck.v1
    P  db1   | VDD   MPGI rst   | cn    MPGB1 (nx1) MPGA1 VDD   .
    N  db1   | VSS   MNGI rst   | VSS   MNGB1 cn    MNGA1 VSS   MNGA3
    id ck.mx       ck.v2       ck.m2       ck.c2 |
    P  .     .     VDD   MPGA2 (nx2) MPGB2 cn    |
    N  cn    MNGA4 VSS   MNGA2 cn    MNGB2 VSS   |
    """
    parts = []
    for i in range(n, 0, -1):
        nets = {**stage_nets(i, n), **{k: f"{k}{i}" for k in M1R_INTERNAL}}
        if i > 1 and not buffered:
            nets.update(db=f"s{i - 1}", dt=f"q{i - 1}")      # db = inv(D) = s<i-1>, dt = D = q<i-1>
        parts.append(rename(stage_m1r(stage_sizes(sizes, i), d_level="G" if i == 1 else "t", buffered=buffered or i == 1),
                            nets, f"s{i}", str(i)))
        parts.append(BREAK)
    p = concat(*parts[:-1], rename(clock_gen_m1(sizes=sizes, chains=chains, clk_nmos=clk_nmos), {}, "ck"))
    for i in range(1, n):
        if buffered:
            p.routes.append(Route("t", f"q{i}", f"s{i}.q", f"MND{i + 1}@t"))
        else:
            # stage i+1's stacks read stage i: s<i> through MNQ<i>'s gate (a bridge in the gap, under
            # q<i>'s strap), q<i> above the PMOS
            p.bridges.append(Bridge(f"MNWD1{i + 1}", f"MNQ{i}", "G"))
            p.routes.append(Route("t", f"q{i}", f"s{i}.q", f"MNWD2{i + 1}@t"))
    # stage 1's output named where stage 2 reads it, for the tau bench (irqsync.char.bench.Cell.probe)
    if n > 1:
        p.labels.append(NetLabel(PROBE, "MNWD22" if not buffered else "MND2"))
    p.pins += [q_pin(1, f"s{n}"), gap_pin("D", "s1.v5", "s1.db")]
    return p
