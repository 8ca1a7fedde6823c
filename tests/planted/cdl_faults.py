"""Deliberate test bugs in a copy of a cell's CDL text: a transistor's W or L changed by a given
factor, two ports exchanged in the .SUBCKT line, and two parallel fingers made unequal with the
same total width. Each function returns the damaged text with a first line that names the fault.

The tests write the result to a copy; nothing in the product reads this file.
"""
from __future__ import annotations

import re

MARK = "* deliberate test bug: "


def _subckt_span(text: str, cell: str) -> tuple[int, int]:
    m = re.search(rf"^\.SUBCKT\s+{re.escape(cell)}\b.*?^\.ENDS", text, re.M | re.S | re.I)
    if m is None:
        raise ValueError(f"no .SUBCKT {cell}")
    return m.start(), m.end()


def _device_line(text: str, cell: str, device: str) -> re.Match:
    a, b = _subckt_span(text, cell)
    m = re.compile(rf"^{re.escape(device)}\s[^\n]*$", re.M).search(text, a, b)
    if m is None:
        raise ValueError(f"{cell}: no device {device}")
    return m


def _nm(v: float) -> str:
    return f"{v * 1e9:.6f}n"


def _value(line: str, key: str) -> float:
    m = re.search(rf"\b{key}=([\d.]+)([un])\b", line)
    if m is None:
        raise ValueError(f"no {key}= in {line!r}")
    return float(m.group(1)) * {"u": 1e-6, "n": 1e-9}[m.group(2)]


def scale_param(text: str, cell: str, device: str, key: str, factor: float) -> str:
    """Deliberate test bug: transistor DEVICE's KEY (w or l) times FACTOR; breaks its size in the
    schematic (past the LVS tolerance LVS must fail it, inside it must not)."""
    m = _device_line(text, cell, device)
    line = re.sub(rf"\b{key}=[\d.]+[un]\b", f"{key}={_nm(_value(m.group(0), key) * factor)}", m.group(0))
    return f"{MARK}{device} {key} x {factor!r}\n" + text[:m.start()] + line + text[m.end():]


def swap_ports(text: str, cell: str, a: str, b: str) -> str:
    """Deliberate test bug: ports A and B exchange places in the .SUBCKT line, the body unchanged;
    breaks every netlist that instantiates the cell by position."""
    s, _ = _subckt_span(text, cell)
    e = text.index("\n", s)
    head = text[s:e].split()
    i, j = head.index(a), head.index(b)
    head[i], head[j] = head[j], head[i]
    return f"{MARK}{a} and {b} swapped in the .SUBCKT line\n" + text[:s] + " ".join(head) + text[e:]


def reverse_ports(text: str, cell: str) -> str:
    """Deliberate test bug: the whole port list of the .SUBCKT line reversed, the body unchanged;
    breaks every netlist that instantiates the cell by position."""
    s, _ = _subckt_span(text, cell)
    e = text.index("\n", s)
    head = text[s:e].split()
    return f"{MARK}the .SUBCKT line's ports reversed\n" + text[:s] + " ".join(head[:2] + head[:1:-1]) + text[e:]


def unequal_fingers(text: str, cell: str, a: str, b: str, dw: float) -> str:
    """Deliberate test bug: parallel fingers A and B of one transistor get W - DW and W + DW (the
    same total width); breaks the size of each finger, which the deck's combined device hides."""
    out = text
    for device, d in ((a, -dw), (b, dw)):
        m = _device_line(out, cell, device)
        w = _value(m.group(0), "w")
        out = out[:m.start()] + re.sub(r"\bw=[\d.]+[un]\b", f"w={_nm(w + d)}", m.group(0)) + out[m.end():]
    return f"{MARK}fingers {a} / {b} of {_nm(dw)} less / more width\n" + out
