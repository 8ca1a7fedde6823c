"""Pulse cells: the 3-stage R chain with an output gate at its left end (README, Cells).

    cell  = output gate | stage 3 | stage 2 | stage 1 | clock generator        (left to right)

Why the output gate sits left of stage 3: every in-stage Metal2 track is taken somewhere along a
stage, but stage 3 leaves its LN track free from its data column leftwards, and the output gate
meets stage 3's output column q3 directly. So each gate takes q3 in Metal1 from stage 3's q column
and exactly one stage-2 signal on LN: the q2 jumper's line extended (togglesync) or a line of db3 =
inv(q2), stage 3's own data inverter (redge). Everything else is made beside the gate.

irqsync_togglesync: P = q2 XOR q3 = inv(xb), xb = q3 ? q2 : q2b (TG mux), q2b = inv(q2), q3b = inv(q3):

    vP IP pc | cy Iy vy Ix cx | c5 ~TGb~ xb TGa c6 |
    ^P inv     ^q2b  ^q3b       ^q2b     ^xb    ^q2

  TGb (N q3b, P q3) takes both gates in poly (crossing): its P gate from Ix's stripe (q3), its N gate
  from TGa's P stripe (q3b); q3 runs in Metal1 under the NMOS (B) from stage 3's q column to the Ix
  and TGa pads, q3b over the PMOS (T) from cx to TGa; q2b on Metal2 in the gap (V) from cy to c5,
  xb on LP from its column to IP's pad; q2 on LN from c6 / Iy's pad to stage 2's output.

irqsync_redge: P = q2 AND NOT q3 = NOR2(db3, q3); N row: VSS gB P gA VSS, P row: P gB ~px gA VDD

    c2 gB c1 gA c0 |
    P joins c1 (N) and c2 (P) in the gap (the pin); q3 comes in on the gap track from stage 3's q
    column over the supply column c0; db3 from stage 3's db column on LN to gB's pad under the NMOS.
"""
from __future__ import annotations

from irqsync.cells.flop import BIG, UNIT, build
from irqsync.cells.sync import BREAK, chain, clock_gen
from irqsync.layout.rowplan import SUPPLY as V, Dev, Plan, concat, geo, rename

# redge NOR2: series PMOS at the row limit; the parallel NMOS as narrow as a contact column allows
# (Cont plus its Activ enclosure on both sides), see the CDL header for the slews this gives
NOR_W = (0.30, 1.20)


def _c(k, n, p=None):
    return ("c", k, n, n if p is None else p)


def xor_gate() -> Plan:
    """The togglesync output gate (see the module doc); nets q2 q3 in, P out."""
    g = geo()
    left = -g.via_pad_offset / g.pad_offset              # a via pad one via-pad offset to the LEFT (mirror of "via")
    cols = [_c("vP", V), ("g", "IP", [("NP", "T", "via", "xb")]), _c("pc", "P"),
            ("|", 0),
            _c("cy", "q2b"), ("g", "Iy", [("NP", "B", left, "q2")]), _c("vy", V),
            ("g", "Ix", [("NP", "B", +1, None)]), _c("cx", "q3b"),
            ("|", 0),
            _c("c5", "q2b"), ("+", "x3"), ("g", "TGb", []), ("+", "x3"),
            _c("xb", "xb"), ("g", "TGa", [("N", "B", 0, None), ("P", "T", 0, None)]), _c("c6", "q2")]
    dev = {"IP": Dev("xb", "xb", *BIG), "Iy": Dev("q2", "q2", *UNIT), "Ix": Dev("q3", "q3", *UNIT),
           "TGb": Dev("q3b", "q3", *UNIT), "TGa": Dev("q3", "q3b", *UNIT)}
    return Plan(cols=cols, devices=dev,
                routes=[("B", "q3", "Ix", "s3.q"),          # under the NMOS: Ix and TGa's N pad
                        ("T", "q3b", "cx", "TGa")],         # over the PMOS: TGa's P pad
                vias=[("q2b", "cy", "V"), ("q2b", "c5", "V"), ("q2", "c6", "LN"), ("xb", "xb", "LP")],
                crossings=[("Ix", "TGb", "TGa")],
                pins=[("P", "G", "pc", "pc", None)],
                m2={"q2": "LN", "q2b": "V", "xb": "LP"})


def nor_gate() -> Plan:
    """The redge output gate (see the module doc); nets db3 q3 in, P out."""
    cols = [_c("c2", V, "P"), ("g", "gB", [("N", "B", "via", "db3")]), _c("c1", "P", "~px"),
            ("g", "gA", [("NP", "G", +1, None)]), _c("c0", V)]
    dev = {"gB": Dev("db3", "db3", *NOR_W), "gA": Dev("q3", "q3", *NOR_W)}
    return Plan(cols=cols, devices=dev,
                routes=[("G", "P", "c2", "c1"), ("G", "q3", "gA", "s3.q")],
                vias=[("db3", "s3.db", "LN")],
                pins=[("P", "G", "c2", "c2", None)],      # on the strap: a landing on the
                #   c2..c1 route would leave a notch under M1.b beside c2's strap
                m2={"db3": "LN"})


def pulse_plan(gate: Plan, d_pin: str) -> Plan:
    body = chain(3, "R", d_in=d_pin, q_out="q3")
    p = concat(rename(gate, {}, "o"), BREAK, body, rename(clock_gen("rst", "RESET_B"), {}, "ck"))
    p.pins.append((d_pin, "G", "s1.d", "s1.I3", None))
    return p


def cells() -> dict:
    return {"irqsync_togglesync": lambda: build(pulse_plan(xor_gate(), "T"), "irqsync_togglesync"),
            "irqsync_redge": lambda: build(pulse_plan(nor_gate(), "D"), "irqsync_redge")}
