"""Damaged copies of built cells, each required to be caught by the check the rules of proof name
(docs/gates.md; the others of that list live in test_faults.py, test_grid.py, test_views.py and
test_resim.py). Every test runs the same check on the undamaged copy first, so a catch is due to
the damage alone; a damage that is not caught fails.

- a Metal1 space cut to M1_b - 0.01 um: kit DRC (its metal1 table only, one cell); at M1_b it passes;
- the only contact of a gate node removed: kit LVS against the hand-written CDL;
- D and CLK swapped on irqsync_sync2r_x1 (asymmetric): the functional simulation of the damaged
  layout's Magic RC extraction (LVS of the same damage: test_faults.py);
- an inner node cut on irqsync_sync2r_x1 (damage.cut_inner_metal1: the unlabelled Metal1 island
  with the most contacts; here, judged from its place (x 5.50-7.67 of 20.16 um) and its six drain
  and one gate contacts, a stage-1 master node, cut between the write TG's drains and the
  cross-coupled pair's): kit LVS, and the functional simulation of the extraction.
"""
from __future__ import annotations

from pathlib import Path

import klayout.db as db
import pytest

from irqsync.char import function as fn
from irqsync.kit import rules
from runstore import extracted, function_check
from irqsync.paths import ROOT, gds_path
from irqsync.verify import drc, lvs
from planted import layout as damage



def source(cell: str) -> Path:
    gds = gds_path(cell)
    assert gds.is_file(), f"{gds} missing: run make cells"
    return gds


@pytest.mark.parametrize("grids, caught", [(-2, True), (0, False)], ids=["below M1.b", "at M1.b"])
def test_metal1_space_against_m1_b(grids, caught, tmp_path):
    """A Metal1 island moved to M1.b - 0.01 um from its neighbour is caught (M1.b); at M1.b it passes."""
    cell = "irqsync_dff_x1"
    src = source(cell)
    space = round(rules.rule("M1_b") + grids * rules.grid(), 6)
    good = drc.markers(drc.run_drc(src, cell, tmp_path / "good", 1, ("metal1",)))
    assert good == [], f"undamaged {cell} has metal1 markers: {good}"
    (tmp_path / "bad").mkdir()
    bad, (moved, facing) = damage.damaged_gds(src, tmp_path / "bad" / f"{cell}.gds",
                                              lambda ly, c: damage.squeeze_metal1(ly, c, space))
    ly = db.Layout()
    ly.read(str(bad))
    assert (facing.left - moved.right) * ly.dbu == pytest.approx(space), (moved, facing)
    marks = drc.markers(drc.run_drc(bad, cell, tmp_path / "bad_run", 1, ("metal1",)))
    assert any(rule == "M1.b" for rule, _, _ in marks) == caught, f"{space} um: {marks}"


def test_only_contact_of_a_node_removed_caught_by_lvs(tmp_path):
    cell = "irqsync_dff_x1"
    src, cdl = source(cell), ROOT / "cells" / cell / f"{cell}.cdl"
    ok, why = lvs.lvs_cell(src, cdl, cell, tmp_path / "good")
    assert ok, f"undamaged {cell} must pass LVS: {why}"
    (tmp_path / "bad").mkdir()
    bad, box = damage.damaged_gds(src, tmp_path / "bad" / f"{cell}.gds", damage.remove_only_gate_contact)
    ok, why = lvs.lvs_cell(bad, cdl, cell, tmp_path / "bad_run")
    assert not ok, f"contact {box} removed from {cell} was not caught by LVS"
    assert "don't match" in why, why


def simulated(cell: str, gds_dir: Path, store) -> fn.Result:
    """The functional check (typ) of the Magic extraction of GDS_DIR/<cell>.gds (the run's one
    extraction of that layout)."""
    return fn.check(extracted(store, cell, gds_dir / f"{cell}.gds"), cell, cell, "typ")


@pytest.fixture(scope="module")
def sync2_simulates(store):
    """The undamaged irqsync_sync2r_x1 passes the functional check (the damages' baseline)."""
    cell = "irqsync_sync2r_x1"
    good = function_check(store, extracted(store, cell), cell, "typ")     # the functional gate's run
    assert good.compared and not good.mismatches, fn.report(good)
    return cell


def test_swapped_inputs_caught_by_extracted_simulation(sync2_simulates, tmp_path, store):
    cell = sync2_simulates
    (tmp_path / "bad").mkdir()
    damage.damaged_gds(source(cell), tmp_path / "bad" / f"{cell}.gds",
                       lambda ly, c: damage.swap_pin_labels(ly, c, "D", "CLK"))
    bad = simulated(cell, tmp_path / "bad", store)
    assert bad.mismatches, f"D/CLK swap on {cell} not caught by the extracted simulation"


@pytest.fixture(scope="module")
def inner_cut(tmp_path_factory):
    """irqsync_sync2r_x1 with an inner node cut (a space of M1_b, so only the netlist changes):
    (cell, folder of the damaged GDS, slice box)."""
    cell = "irqsync_sync2r_x1"
    d = tmp_path_factory.mktemp("inner_cut")
    _, (box, n_cont) = damage.damaged_gds(source(cell), d / f"{cell}.gds",
                                          lambda ly, c: damage.cut_inner_metal1(ly, c, rules.rule("M1_b")))
    assert n_cont >= 2, (box, n_cont)
    return cell, d, box


def test_inner_node_cut_caught_by_lvs(inner_cut, tmp_path):
    cell, d, box = inner_cut
    cdl = ROOT / "cells" / cell / f"{cell}.cdl"
    ok, why = lvs.lvs_cell(source(cell), cdl, cell, tmp_path / "good")
    assert ok, f"undamaged {cell} must pass LVS: {why}"
    ok, why = lvs.lvs_cell(d / f"{cell}.gds", cdl, cell, tmp_path / "bad")
    assert not ok and "don't match" in why, f"inner node cut at {box} on {cell} not caught by LVS: {why}"


def test_inner_node_cut_caught_by_extracted_simulation(sync2_simulates, inner_cut, store):
    cell, d, box = inner_cut
    bad = simulated(cell, d, store)
    assert bad.mismatches, f"inner node cut at {box} on {cell} not caught by the extracted simulation"
