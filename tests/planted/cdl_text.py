"""Deliberate test bugs in a copy of a cell's CDL text (those not in cdl_faults.py): two nets
exchanged on the device lines, devices commented out or deleted (a reset pull-down, a tie cell's
pull-up), an always-on NMOS from VDD to VSS added to a fill cell, a device moved off the output or
widened (an x2 that no longer equals its x1 plus devices on Q), a netlist that is no netlist, and
a second .SUBCKT of the same name with another body. They break the function the simulations
check, the leakage bound, the constraint donor's match or the CDL merge.

Each function takes the CDL TEXT and returns the damaged TEXT. device_off_q, widen_500n and
inv_other_body raise ValueError when their site is missing; the others return a text without
their site unchanged.

The tests apply them to copies; nothing in the product reads this file.
"""
from __future__ import annotations


def _device_lines(text: str, edit, devices: str = "Mm") -> str:
    """TEXT with EDIT applied to every line whose first character is in DEVICES (the transistor
    lines), one line a line, joined again with a final newline."""
    return "\n".join(edit(ln) if ln[:1] in devices else ln for ln in text.splitlines()) + "\n"


def _present(text: str, old: str, new: str) -> str:
    if old not in text:
        raise ValueError(f"damage site {old!r} not found")
    return text.replace(old, new)


def swap_nets(text: str, a: str, b: str, devices: str = "Mm") -> str:
    """Deliberate test bug: nets A and B exchanged on every transistor line; breaks the cell's
    hookup (e.g. D and CLK swapped on the first flop)."""
    return _device_lines(text, lambda ln: " ".join({a: b, b: a}.get(t, t) for t in ln.split()), devices)


def comment_out_devices(text: str, prefix: str) -> str:
    """Deliberate test bug: every transistor whose name starts with PREFIX commented out
    ('* removed ...'); breaks what those devices do (MNR: the async reset pull-downs)."""
    return _device_lines(text, lambda ln: "* removed " + ln if ln.startswith(prefix) else ln)


def delete_devices(text: str, prefix: str) -> str:
    """Deliberate test bug: every transistor whose name starts with PREFIX deleted (its line left
    empty); breaks what those devices do (MP0 of a tie-high cell: its pull-up)."""
    return _device_lines(text, lambda ln: "" if ln.startswith(prefix) else ln)


def leaky_fill(text: str) -> str:
    """Deliberate test bug: an always-on NMOS from VDD to VSS added before .ENDS; breaks the
    supply current bound of a cell that should draw none."""
    return text.replace(".ENDS", "MNX VDD VDD VSS VSS sg13_lv_nmos m=1 w=150.00n l=130.00n ng=1\n.ENDS")


def device_off_q(text: str) -> str:
    """Deliberate test bug: device MNQ2's drain moved from Q to a new net s2; breaks the x2's match
    with its x1 (an extra device that is not on Q)."""
    return _present(text, "MNQ2 Q s", "MNQ2 s2 s")


def widen_500n(text: str) -> str:
    """Deliberate test bug: every 500 nm wide device made 510 nm wide; breaks the x1's devices that
    its x2 must hold unchanged."""
    return _present(text, "w=500.00n", "w=510.00n")


def not_a_netlist(text: str) -> str:
    """Deliberate test bug: the whole CDL replaced by a line that is no netlist; breaks every reader
    of the file."""
    return "this is not a netlist\n"


def inv_other_body(text: str) -> str:
    """Deliberate test bug: the inv subckt's NMOS line made a PMOS tied to VDD; breaks the merge of
    two CDLs that must hold the same inv (two different bodies under one name)."""
    return _present(text, "M1  Y A VSS VSS n", "M1 Y A VDD VDD p")
