"""Deliberate test bugs in a copy of a bank's or a Gray wrapper's Verilog or CDL: two data or two
output bits of the wrapper exchanged (the random-edge simulation against the behavioural model
must fail), the reset synchroniser's CLK and RST_B exchanged (where its instance line starts with
them) or two data bits exchanged on the instance lines of the wrapper's CDL (LVS against the
layout must fail).

Each function takes the wrapper's TEXT and returns the damaged TEXT.

The tests apply them to copies; nothing in the product reads this file.
"""
from __future__ import annotations


def swap_data_bits(text: str) -> str:
    """Deliberate test bug: the bank wrapper's D[0] and D[1] exchanged on the channel instances;
    breaks the data path (channel 0 carries D[1] and channel 1 D[0])."""
    return text.replace(".D(D[0])", ".D(#)").replace(".D(D[1])", ".D(D[0])").replace(".D(#)", ".D(D[1])")


def swap_q_bits(text: str) -> str:
    """Deliberate test bug: the Gray wrapper's Q[0] and Q[1] exchanged on the channel instances;
    breaks the synchronised pointer (it jumps by more than one code step)."""
    return text.replace(".Q(Q[0])", ".Q(#)").replace(".Q(Q[1])", ".Q(Q[0])").replace(".Q(#)", ".Q(Q[1])")


def swap_rstsync_clk_rst(text: str) -> str:
    """Deliberate test bug: the nets CLK and RST_B exchanged on the bank CDL's instance line of the
    first reset synchroniser (Xu_rst_0); breaks the hookup (LVS against the layout). Raises
    ValueError without such a line holding both nets."""
    lines = text.split("\n")
    i = next((k for k, ln in enumerate(lines) if ln.split()[:1] == ["Xu_rst_0"]), None)
    words = lines[i].split(" ") if i is not None else []
    if not {"CLK", "RST_B"} <= set(words):
        raise ValueError("no Xu_rst_0 line with CLK and RST_B")
    lines[i] = " ".join({"CLK": "RST_B", "RST_B": "CLK"}.get(w, w) for w in words)
    return "\n".join(lines)


def swap_data_bits_cdl(text: str) -> str:
    """Deliberate test bug: nets D[0] and D[1] exchanged on every instance line (X...) of the
    wrapper's CDL; breaks the hookup (LVS against the layout)."""
    swap = {"D[0]": "D[1]", "D[1]": "D[0]"}
    return "\n".join(" ".join(swap.get(w, w) for w in ln.split(" ")) if ln.startswith("X") else ln
                     for ln in text.split("\n"))
