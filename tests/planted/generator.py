"""Deliberate test bugs in a cell generator's plan for one test (one so far): the double-height
cell's left and right routing channels given no sites (a stand-in for DoubleHeight._channels that
the test patches in with monkeypatch for that test only). It breaks the room the cell's Metal2
verticals need, which the generator must refuse with a kit error instead of drawing the cell.

The test patches it in for its own run only (monkeypatch undoes it afterwards), never into a
file; nothing in the product reads this file.
"""
from __future__ import annotations


def no_channels(self) -> tuple[int, int]:
    """Deliberate test bug: the left and right channels 0 sites wide, in place of
    DoubleHeight._channels; breaks the double-height cell's room for its Metal2 verticals."""
    return (0, 0)
