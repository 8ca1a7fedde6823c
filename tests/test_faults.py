"""The issue's named faults, each on a damaged copy of a built cell (never on the source):
the async-reset input's contacts removed in the reset synchronisers, and D/CLK swapped at the first
flop of irqsync_sync2r_x1, both caught by the kit's LVS against the hand-written CDL. The undamaged
copy must pass the same run, so a failure is due to the damage alone."""
from __future__ import annotations

import pytest

from irqsync.cells import registry
from irqsync.paths import ROOT, gds_path
from irqsync.verify import lvs
from planted import layout as damage

FAULTS = [("irqsync_rstsync2_l", "reset_contacts", ("RST_B",)),
          ("irqsync_rstsync2_h", "reset_contacts", ("RST",)),
          ("irqsync_sync2r_x1", "swap", ("D", "CLK"))]


def damaged_copy(cell: str, fault: str, pins: tuple, out) -> object:
    """A copy of CELL with FAULT planted (tests/planted/layout.py)."""
    if fault == "swap":
        edit = lambda ly, c: damage.swap_pin_labels(ly, c, *pins)          # noqa: E731
    else:
        edit = lambda ly, c: damage.remove_pin_contacts(ly, c, pins[0])     # noqa: E731
    path, what = damage.damaged_gds(gds_path(cell), out / f"{cell}.gds", edit)
    assert fault == "swap" or what > 0, f"no contact under {pins[0]}"
    return path


@pytest.mark.parametrize("cell,fault,pins", FAULTS, ids=[f"{c}-{f}" for c, f, _ in FAULTS])
def test_named_fault_caught_by_lvs(cell, fault, pins, tmp_path):
    if cell not in registry():
        pytest.fail(f"{cell} is not built by the library yet")
    src = gds_path(cell)
    assert src.exists(), f"build {cell} first (make cells)"
    cdl = ROOT / "cells" / cell / f"{cell}.cdl"
    ok, why = lvs.lvs_cell(src, cdl, cell, tmp_path / "good")
    assert ok, f"undamaged {cell} must pass LVS: {why}"
    bad = damaged_copy(cell, fault, pins, tmp_path)
    ok, why = lvs.lvs_cell(bad, cdl, cell, tmp_path / "bad")
    assert not ok, f"{fault} {pins} on {cell} was not caught by LVS"
    assert "don't match" in why, why
