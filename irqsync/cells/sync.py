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
"""
from __future__ import annotations

from irqsync.cells.flop import BIG, UNIT, build, gap_pin, q_pin, stage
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
    return out
