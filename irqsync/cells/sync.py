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
  stage_m1r(sizes, d_level)       one Metal1-only stage with reset (the Metal1-only flop's circuit,
                                  its own cp inverter, a reset NMOS); lines cn (top), rst (bottom)
  clock_gen_m1(pin)               rst = inv(pin), cn = NOR2(CLK, rst)
  sync_m1r_plan(n)                stages n..1 | clock generator, with pins
"""
from __future__ import annotations

from irqsync.cells.flop import (BIG, M1_STAGE_DEVICES, RESET_W, UNIT, V2_SIZES, _sized, build, gap_pin,
                                pad_extra, q_pin, side, stage, up_extra)
from irqsync.kit import rules
from irqsync.layout.rowplan import SUPPLY as V, Dev, Plan, concat, geo, rename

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
    c = lambda k, n, p=None: ("c", k, n, n if p is None else p)
    cols, dev, vias, pins, isl = [], {}, [("cn", "c1", "B"), ("cp", "cp", "T")], [], []
    if inverter:
        cols += [("|", 0), c("vr", V), ("g", "Ir", [("NP", "G", -1, None)]), c("r", net)]
        dev["Ir"] = Dev(pin, pin, *UNIT)
        vias.append((net, "r", "LP"))
        pins.append(gap_pin(pin, "vr", "r"))
    elif pin:
        isl.append((net, "c1", "LP"))
        g = geo()
        # from M1.b off c0 to where a Via1 on the pin (reached by a spur to the Metal1 track
        # above the line) keeps its Metal2 pad Mn.b from gB's Metal2 stub, RB_PAD offsets right
        stub = g.cg + RB_PAD * g.off - g.m2w / 2
        right = stub - g.m2s - (g.v1 / 2 + g.m2cap) + g.v1 / 2 + g.v1c
        pins.append((pin, "LP", "c1", "c1", (-(2 * g.cg - g.m1w / 2 - g.m1s), right)))
    cols += [("|", 0), c("c0", V), ("g", "gA", [("NP", "G", -1, None)]), c("c1", "cn", "~nx"),
             ("g", "gB", [("NP", "T", 0 if inverter else RB_PAD, net)]), c("c2", V, "cn"),
             ("|", 0), c("vc", V), ("g", "Icp", [("NP", "B", "via", "cn")]), c("cp", "cp")]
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
#     a poly line: m leaves the pair in the gap, mb through I5's gate (a thin tail under the supply
#     column and a pad below the NMOS), db reaches its stack through Ib's gate (a bridge in the gap),
#     dt runs above the PMOS;
#   * a reset NMOS m -> VSS (gate rst, on the bottom line).
# Reset: cn = NOR(CLK, rst) is 0 while RESET_B is low, so every master holds (its stacks are off)
# while its reset NMOS pulls m low, and every slave is open (cp = 1): Q = 0. Release needs no race:
# the stages see cn = inv(CLK) again, as in normal clocking.
M1R_INTERNAL = ("m", "mb", "s", "sb", "db", "dt", "cp", "kn", "kp", "wa", "wb")
# Sizing: the stages are irqsync_dff_x1's (flop.V2_SIZES, its cn -> cp inverter as each stage's cp
# inverter) but for the mb write stack at 0.72u: an NMOS stripe keeps Gat.b from the rst line below
# (at most 0.72u; a PMOS stripe from the cn line above, at most 1.0u). cn drives every stage, so the
# NOR has four 0.6u CLK NMOS and two PMOS chains of 0.7u (clock_gen_m1): wider, they take clock-to-Q
# little further and load CLK more (reports/flop_sizing.md).
M1R_SIZES = {**V2_SIZES, "Icp": V2_SIZES["I2"], "R": (RESET_W, 0.0), "Wc2": (0.72, 0.0), "Wd2": (0.72, 0.0),
             "Ir": UNIT, "gA": (0.60, 0.70), "gB": (0.30, 0.70)}


def hop_pad(g=None) -> float:
    """How far left of a column with wide NMOS a pad below the NMOS sits: its GatPoly keeps Gat.d
    from that column's Activ."""
    g = g or geo()
    return round(g.cw / 2 + g.enc + rules.rule("Gat_d") + g.pe, 6)


def hop_extra(g=None) -> float:
    """Extra space in the break before that column, so that the pad's Metal1 (a vertical tail pad,
    the route leaving it to the right) keeps M1.b from the supply strap left of the break."""
    g = g or geo()
    return round(max(0.0, g.m1w / 2 + g.m1s + g.cw / 2 + hop_pad(g) - g.cc), 6)


def stage_m1r(sizes: dict | None = None, d_level: str = "t") -> Plan:
    """One Metal1-only synchroniser stage with reset: nets D Q m mb s sb db dt cp kn kp wa wb, the
    lines cn (top) and rst (bottom). Input D on I3's pad at d_level: "t" above the PMOS (`I3@t`, for
    the previous stage's output, which crosses the db column there) or "G" in the gap (a pin, on a
    Metal1 track); Q on column q."""
    sizes = M1R_SIZES if sizes is None else sizes
    g, up, sd = geo(), up_extra(), side()
    c = lambda k, n, p=None: ("c", k, n, n if p is None else p)
    n_only = lambda k, n: ("c", k, n, None)
    p_only = lambda k, n: ("c", k, None, n)
    cols = [c("q", "Q"), ("g", "I8", []), c("v3", V), ("g", "I6", [("NP", "t", +1, None)]), c("sb", "sb"),
            ("|", 0),
            # keeper: NMOS stack (Knc on cn, up to the top line) and PMOS stack (Kpd, Kpc on cp)
            n_only("sN", "s"), ("g", "Knc", [("N", "PT", 0, None)]), n_only("kn", "~kn"),
            ("g", "Knd", [("N", "b", -1, None)]), ("+", up), c("v4", V), ("+", up),
            ("g", "Kpd", []), p_only("kp", "~kp"), ("g", "Kpc", [("P", "t", 0, None)]), ("+", up),
            c("s2", "s"), ("g", "T3", [("P", "PT", 0, None), ("N", "b", 0, None)]), c("mb2", "mb"),
            ("|", 0),
            # cp = inv(cn), straps per row; the master pair
            ("c", "cpc", "cp", "cp", "split"), ("g", "Icp", [("NP", "PT", 0, None)]), c("v2", V),
            ("g", "I4", [("NP", "b", +1, None)]), c("mb", "mb"),
            ("|", 0),
            c("m", "m"), ("g", "I5", [("NP", "t", -1, None), ("N", "b", ("mb3", -hop_pad(g)), None, "thin")]),
            c("v1", V), ("|", hop_extra(g)),
            # write stacks (NMOS only: clock gates up to the top line) and the reset NMOS
            n_only("mb3", "mb"), ("g", "Wc2", [("N", "PT", 0, None)]), n_only("wb", "~wb"),
            ("g", "Wd2", [("N", "t", 0, None)]), n_only("vs", V),
            ("g", "R", [("N", "PB", 0, None)]), n_only("m2", "m"),
            ("g", "Wc", [("N", "PT", 0, None)]), n_only("wa", "~wa"), ("g", "Wd", []), n_only("vs2", V),
            ("|", 0),
            c("dt", "dt"), ("g", "Ib", [("NP", "b", ("db", sd), None, "thin")]), c("v5", V), ("+", pad_extra(g)),
            ("g", "I3", [("NP", d_level, -1 if d_level == "G" else +1, None)]), c("db", "db")]
    dev = {**M1_STAGE_DEVICES, "Icp": Dev("cn", "cn", *UNIT), "R": Dev("rst", None, RESET_W, 0.0)}
    return Plan(cols=cols, devices=_sized(dev, sizes),
                bridges=[("I6", "I8"), ("Knd", "Kpd"), ("T3", "Kpc"), ("Ib", "Wd", "G")],
                routes=[("t", "s", "sN", "I6"), ("G", "s", "s2", "sN"), ("b", "sb", "sb", "Knd"),
                        ("b", "cp", "cpc", "T3@b"), ("t", "cp", "cpc", "Kpc@t"), ("G", "mb", "mb", "mb2"),
                        ("b", "m", "m", "I4"), ("t", "mb", "mb", "I5@t"), ("b", "mb", "I5@b", "mb3"),
                        ("G", "m", "m", "m2"), ("t", "dt", "dt", "Wd2@t"), ("b", "db", "db", "Ib")])


def clock_gen_m1(pin: str = "RESET_B", sizes: dict | None = None) -> Plan:
    """At the right end: rst = inv(RESET_B) onto the bottom line, cn = NOR(CLK, rst) onto the top line
    (cn drives every stage). The NOR is two mirrored fingers (two PMOS chains for cn's rise) with two
    more CLK NMOS between them (four for its fall):
        `| vr Ir rc | c1 gB m1 gA v1 gA3 mx gA4 v2 gA2 m2 gB2 c2 |`
    the CLK gates bridged in the gap (under mx's strap), cn joined in the gap (c1 m1, mx m2 c2) and
    through the top line (taps at c1, mx). Pins RESET_B over vr and CLK over v1, in the gap."""
    g, sd = geo(), side()
    c = lambda k, n, p=None: ("c", k, n, n if p is None else p)
    dev = _sized({"Ir": Dev(pin, pin, *UNIT), "gA": Dev("CLK", "CLK", *BIG), "gB": Dev("rst", "rst", *BIG)},
                 M1R_SIZES if sizes is None else sizes)
    dev["gA2"], dev["gB2"] = dev["gA"], dev["gB"]
    dev["gA3"] = dev["gA4"] = Dev("CLK", None, dev["gA"].wn, 0.0)
    return Plan(cols=[("|", 0), c("vr", V), ("g", "Ir", [("NP", "G", -1, None)]), c("rc", "rst"),
                      ("|", 0), c("c1", V, "cn"), ("g", "gB", [("NP", "PB", 0, None)]), c("m1", "cn", "~nx1"),
                      ("g", "gA", [("NP", "G", +1, None)]), c("v1", V), ("g", "gA3", []), ("c", "mx", "cn", None),
                      ("g", "gA4", []), c("v2", V), ("g", "gA2", []), c("m2", "cn", "~nx2"),
                      ("g", "gB2", [("NP", "PB", 0, None)]), c("c2", V, "cn"), ("|", 0)],
                devices=dev, bridges=[("gA", "gA3"), ("gA", "gA4"), ("gA", "gA2")],
                routes=[("G", "cn", "c1", "m1"), ("G", "cn", "mx", "m2"), ("G", "cn", "m2", "c2")],
                ltaps=[("rst", "rc", "PB", sd), ("cn", "c1", "PT", -sd), ("cn", "mx", "PT", sd)],
                pins=[gap_pin(pin, "vr", "rc", g), gap_pin("CLK", "v1", "mx", g)])


def sync_m1r_plan(n: int = 2, sizes: dict | None = None) -> Plan:
    """Stages n..1 left to right (tags s<i>), q<i> -> stage i+1's input above the PMOS, then the
    clock generator; pins D (in the gap over stage 1's input, whose pad lies there), Q (stage n's
    output column). sizes: (W N, W P) per device name of stage_m1r / clock_gen_m1 (M1R_SIZES)."""
    parts = []
    for i in range(n, 0, -1):
        nets = {**stage_nets(i, n), **{k: f"{k}{i}" for k in M1R_INTERNAL}}
        parts.append(rename(stage_m1r(sizes, d_level="G" if i == 1 else "t"), nets, f"s{i}"))
        parts.append(BREAK)
    p = concat(*parts[:-1], rename(clock_gen_m1(sizes=sizes), {}, "ck"))
    p.routes += [("t", f"q{i}", f"s{i}.q", f"s{i + 1}.I3@t") for i in range(1, n)]
    p.pins += [q_pin(1, f"s{n}"), gap_pin("D", "s1.v5", "s1.db")]
    return p
