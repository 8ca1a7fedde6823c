"""The Metal1-only row engine (Cells v2) on its first plan, the candidate high-gain flop
(`irqsync.cells.flop.dff_m1_plan`): drawn here, it has no shape above Metal1, it is clean in the
kit's DRC deck (no density) and it matches its CDL (tests/cases/cells_v2/irqsync_dff_x1.cdl,
written from the circuit) in the kit's LVS deck. The engine's new elements are all on it: GatPoly
lines along both edges (cn, cp) with stripes run into them and a line tap, gate tails (I6, I5), a
contacted GatPoly jumper (J1) and pads named by level in routes (I5@b, I5@t).

The old plans draw the same as before (the new elements are additive): the library's cells are
signed off by tests/test_signoff.py and held to their extractions by the characterisation tests.
"""
from __future__ import annotations

from pathlib import Path

import klayout.db as db
import pytest

from irqsync import notmet
from irqsync.cells import flop
from irqsync.layout.rowplan import check_cdl, draw
from irqsync.verify import drc, grid, lvs

ROOT = Path(__file__).resolve().parents[1]
CDL = ROOT / "tests" / "cases" / "cells_v2" / "irqsync_dff_x1.cdl"
CELL = "irqsync_dff_x1"


@pytest.fixture(scope="module")
def candidate(tmp_path_factory) -> Path:
    plan = flop.dff_m1_plan()
    check_cdl(plan, CDL, CELL)
    out = tmp_path_factory.mktemp("m1") / f"{CELL}.gds"
    draw(plan, CELL).write(str(out))
    return out


def test_no_shape_above_metal1(candidate):
    ly = db.Layout()
    ly.read(str(candidate))
    assert grid.above_metal1(ly, ly.top_cells()[0]) == []


# The candidate's one known grid miss, on the not-met row "Cells v2 flop on the Metal1-only row
# engine": its D pad at level b lies between Metal1 tracks. Any other miss, or this one gone, fails.
GRID_MISSES = ["tracks: pin D covers no track crossing (one x/y phase for all pins; best phase x 0.5, y 0 pitch)"]


def test_on_grid_but_the_listed_miss(candidate):
    assert grid.check_cell(candidate, CELL) == GRID_MISSES
    row = next(r for r in notmet.table_rows(notmet.LIST.read_text())
               if r["figure or gate"] == "Cells v2 flop on the Metal1-only row engine")
    assert "pin D covers no track crossing" in row["measured"]


def test_kit_drc_clean(candidate, tmp_path):
    marks = drc.markers(drc.run_drc(candidate, CELL, tmp_path / "drc", 2))
    assert [m[0] for m in marks] == []


def test_kit_lvs_match(candidate, tmp_path):
    ok, msg = lvs.lvs_cell(candidate, CDL, CELL, tmp_path / "lvs")
    assert ok, msg


def test_plan_and_cdl_disagree_fails(tmp_path):
    """DELIBERATE TEST BUG: a copy of the CDL with the output inverter's PMOS 10 nm wider; the
    plan check must refuse it."""
    bad = tmp_path / "bad.cdl"
    bad.write_text(CDL.read_text().replace("MPQ Q s VDD VDD sg13_lv_pmos m=1 w=800.00n",
                                           "MPQ Q s VDD VDD sg13_lv_pmos m=1 w=810.00n"))
    assert bad.read_text() != CDL.read_text()
    with pytest.raises(ValueError, match="differ"):
        check_cdl(flop.dff_m1_plan(), bad, CELL)
