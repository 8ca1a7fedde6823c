"""The four-phase req/ack handshake synchroniser pair (issue 8), one cell per clock domain.

irqsync_reqack_req (clock A): the REQ flop and a 2-stage synchroniser of ACK, one clock generator:

    cell  = stage 3 (REQ <= SEND) | stage 2 (ACK_S) | stage 1 (d = ACK) | clock generator

  the sync3r chain with stage 3's data from its own pin instead of q2: both data pins sit on their
  stage's d column (as stage 1's D in every synchroniser), so stage 3 takes its mb jumper to LN like
  stage 1 (the Metal2 over its D pin stays free), and no q2 -> stage-3 jumper is drawn.

irqsync_reqack_ack (clock B): irqsync_redge's plan (pulse.py) with D = REQ, P = VALID and the third
stage's output q3 brought out as the pin ACK on its q column.

Circuits and the protocol: cells/irqsync_reqack_*/irqsync_reqack_*.cdl.
"""
from __future__ import annotations

from dataclasses import replace

from irqsync.cells.flop import build, q_pin, stage
from irqsync.cells.pulse import nor_gate, pulse_plan
from irqsync.cells.sync import BREAK, chain, clock_gen, stage_nets
from irqsync.layout.rowplan import Pin, Plan, concat, rename


def _named(pin: Pin, name: str) -> Pin:
    return replace(pin, name=name)


def req_plan() -> Plan:
    s3 = rename(stage("R", 1, "LN"), {**stage_nets(3, 3), "D": "SEND", "Q": "REQ"}, "s3")
    p = concat(s3, BREAK, chain(2, "R", d_in="ACK", q_out="ACK_S"), rename(clock_gen("rst", "RESET_B"), {}, "ck"))
    p.pins += [_named(q_pin(1, "s3"), "REQ"), _named(q_pin(1, "s2"), "ACK_S"),
               ("SEND", "G", "s3.d", "s3.I3", None), ("ACK", "G", "s1.d", "s1.I3", None)]
    return p


def ack_plan() -> Plan:
    p = pulse_plan(nor_gate(), "REQ")
    p = rename(p, {"q3": "ACK", "P": "VALID"}, "a")
    p.pins = [_named(t, {"P": "VALID"}.get(t.name, t.name)) for t in p.pins]
    p.pins.append(_named(q_pin(1, "a.s3"), "ACK"))
    return p


def cells() -> dict:
    return {"irqsync_reqack_req": lambda: build(req_plan(), "irqsync_reqack_req"),
            "irqsync_reqack_ack": lambda: build(ack_plan(), "irqsync_reqack_ack")}
