"""Deliberate test bugs in a copy of a cell's LEF text (one so far): a pin's first RECT moved
sideways, off the layout's pin shape. It breaks the LEF against the layout
(lef.check_against_layout must name the pin).

The function takes the LEF TEXT and returns the damaged TEXT.

The tests apply it to copies; nothing in the product reads this file.
"""
from __future__ import annotations


def move_pin_rect(text: str, pin: str, dx: float) -> str:
    """Deliberate test bug: the first RECT line after 'PIN PIN' moved right by DX um (written with
    3 decimals, the line's other words dropped); breaks the LEF pin against the layout's pin
    shape."""
    lines = text.splitlines()
    i = next(k for k, l in enumerate(lines) if l.strip() == f"PIN {pin}")
    j = next(k for k in range(i, len(lines)) if lines[k].strip().startswith("RECT"))
    x0, y0, x1, y1 = map(float, lines[j].split()[1:5])
    lines[j] = f"        RECT {x0 + dx:.3f} {y0:.3f} {x1 + dx:.3f} {y1:.3f} ;"
    return "\n".join(lines)
