"""Deliberate test bugs in a copy of a cell's Verilog model or of the merged library lib/irqsync.v:
a stage, gate, edge or reset wrong in a model (the simulation checks against the cycle model must
fail), the flops restored to the old pattern clocked from $recrem's delayed signals (Verilator
leaves those undriven), the time-zero reset line removed, and the library's `resetall or its
Verilator guard around `timescale removed (the unit leaks into later files).

Each function takes the model's TEXT and returns the damaged TEXT. The wrong circuits raise
ValueError unless their site is there exactly once, the req/ack damages when it is missing; the
others return a text without their site unchanged.

The tests apply them to copies; nothing in the product reads this file.
"""
from __future__ import annotations

import re


def _once(text: str, old: str, new: str) -> str:
    """TEXT with its one OLD replaced by NEW (ValueError unless OLD occurs exactly once)."""
    n = text.count(old)
    if n != 1:
        raise ValueError(f"damage site {old!r} found {n} times, not once")
    return text.replace(old, new)


def _present(text: str, old: str, new: str) -> str:
    """TEXT with every OLD replaced by NEW (ValueError if there is none)."""
    if old not in text:
        raise ValueError(f"damage site {old!r} not found")
    return text.replace(old, new)


# ------------------------------------------------------------------ wrong circuits (tests/test_verilog.py)
def reset_sets(text: str) -> str:
    """Deliberate test bug: irqsync_sync2r_x1's reset loads 1s instead of 0s; breaks the clear (the
    reset sets the chain instead of clearing it)."""
    return _once(text, "q <= {2{1'b0}};", "q <= {2{1'b1}};")


def releases_early(text: str) -> str:
    """Deliberate test bug: irqsync_rstsync2_l's output taken from stage 1 instead of stage 2;
    breaks the release, which comes one clock edge early."""
    return _once(text, "buf (RST_SYNC_B, q[2]);", "buf (RST_SYNC_B, q[1]);")


def pulse_early(text: str) -> str:
    """Deliberate test bug: irqsync_togglesync's pulse taken from stages 1 and 2 instead of 2 and 3;
    breaks the pulse's timing (one clock early)."""
    return _once(text, "xor (P, q[2], q[3]);", "xor (P, q[1], q[2]);")


def level_not_edge(text: str) -> str:
    """Deliberate test bug: irqsync_redge's output gate reads stage 3 instead of its inverse;
    breaks the edge detector (a level instead of a one-clock pulse)."""
    return _once(text, "and (P, q[2], q3_b);", "and (P, q[2], q[3]);")


def falling_edge_flop(text: str) -> str:
    """Deliberate test bug: irqsync_dff_x1 clocked on the falling edge; breaks every capture."""
    return _once(text, "always @(posedge delayed_CLK)", "always @(negedge delayed_CLK)")


def set_only_synchronous(text: str) -> str:
    """Deliberate test bug: SET_B dropped from irqsync_sync3s_x2's sensitivity list; breaks the
    asynchronous set (it acts only at a clock edge)."""
    return _once(text, "posedge delayed_CLK or negedge SET_B", "posedge delayed_CLK")


# ------------------------------------------------------------------ the req/ack pair (tests/test_reqack.py)
def req_ack_send_swapped(text: str) -> str:
    """Deliberate test bug: irqsync_reqack_req's next-state concatenation with ACK and SEND
    exchanged (the REQ flop samples ACK, the ACK synchroniser samples SEND); breaks both outputs."""
    return _present(text, "{a[1], delayed_ACK, delayed_SEND}", "{a[1], delayed_SEND, delayed_ACK}")


def level_valid(text: str) -> str:
    """Deliberate test bug: irqsync_reqack_ack's VALID made a buffer of stage 2 instead of stage 2
    and not stage 3; breaks VALID's one-cycle pulse (a level while the synchronised REQ is high)."""
    return _present(text, "and (VALID, q[2], q3_b);", "buf (VALID, q[2]);")


# ------------------------------------------------------------------ old patterns (tests/test_models.py)
def recrem_clocked(text: str) -> str:
    """Deliberate test bug: the model restored to the pattern before issue 14, its flops seeing the
    async pin (and, without a data pin, CLK) only through $recrem's delayed signals; breaks the
    model under Verilator, which leaves those signals undriven (the flops stay in reset)."""
    pin = re.search(r"\$recrem \((?:pos|neg)edge (\w+), posedge CLK", text).group(1)
    head, always, rest = re.match(r"(.*?)(\talways @\(posedge .*?)(\n\talways @\(notifier\).*)", text, re.S).groups()
    always = re.sub(rf"\b(CLK|{pin})\b", r"delayed_\1", always).replace("delayed_delayed_", "delayed_")
    wires = f"\twire delayed_{pin};\n" + ("" if "wire delayed_CLK" in text else "\twire delayed_CLK;\n")
    head = head.replace("\treg [", wires + "\treg [", 1)
    rest = re.sub(r"(\$recrem \([^;]*?notifier\w*)\);", rf"\1, , , delayed_{pin}, delayed_CLK);", rest)
    return head + always + rest


def no_time_zero_reset(text: str) -> str:
    """Deliberate test bug: the model's `initial #0` line removed; breaks a reset held from time
    zero (it gives no edge, so the output does not show the reset value before the first clock)."""
    return re.sub(r"\n\tinitial #0 [^\n]*", "", text)


def rstsync3_renamed(text: str, name: str) -> str:
    """Deliberate test bug: the 3-stage reset synchroniser's model (irqsync_rstsync3_l) under the
    2-stage cell's NAME; breaks the bank's reset release, which comes one clock edge late."""
    return text.replace("irqsync_rstsync3_l", name)


# ------------------------------------------------------------------ the library's time unit
def no_resetall(text: str) -> str:
    """Deliberate test bug: the `resetall lines of a model or of the library removed; breaks the time
    unit of a bench read after it (Icarus gives it the library's 1ns/10ps)."""
    return text.replace("`resetall\n", "")


def timescale_seen_by_verilator(text: str) -> str:
    """Deliberate test bug: the `ifndef VERILATOR guard around a model's or the library's
    `timescale removed; breaks the time unit of every file Verilator reads after it (Verilator
    keeps a `timescale past `resetall)."""
    return text.replace("`ifndef VERILATOR\n`timescale 1ns/10ps\n`endif\n", "`timescale 1ns/10ps\n")
