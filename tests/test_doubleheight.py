"""The double-height cell irqsync_sync3r_x1_dh (irqsync/cells/doubleheight.py): its rails and rows,
the grid checker's double-height rules (on damaged copies), and the DRC sheet's placement of a
double-height cell (no kit run here; tests/test_signoff.py runs the kit DRC / LVS / XOR on it)."""
from __future__ import annotations

import klayout.db as db
import pytest

from irqsync.cells import doubleheight as DH
from irqsync.kit import rules
from irqsync.layout.boundary import boundary
from irqsync.layout.canvas import rows
from irqsync.layout.landing import pin_shapes
from irqsync.verify import drc, grid
from planted import gds_edit, generator

NAME = "irqsync_sync3r_x1_dh"


@pytest.fixture(scope="module")
def gds(tmp_path_factory):
    path = tmp_path_factory.mktemp("dh") / f"{NAME}.gds"
    DH.sync3r_dh().write(str(path))
    return path


def _read(path):
    ly = db.Layout()
    ly.read(str(path))
    return ly, ly.top_cell()


def test_rails_vss_outside_vdd_in_the_middle(gds):
    ly, c = _read(gds)
    h = round(rows().height / ly.dbu)
    assert c.bbox().height() >= 2 * h
    pins = pin_shapes(ly, c)
    on = lambda net, y: any(p.bbox().bottom < y < p.bbox().top for p in pins[net].each())   # noqa: E731
    assert on("VSS", 0) and on("VSS", 2 * h) and on("VDD", h)
    assert not on("VDD", 0) and not on("VDD", 2 * h) and not on("VSS", h)
    assert grid.check_cell(gds, NAME) == []


def _damaged(gds, tmp_path, edit, *args):
    """A copy of GDS with the planted EDIT(layout, cell, *ARGS) (tests/planted/gds_edit.py) applied."""
    ly, c = _read(gds)
    edit(ly, c, *args)
    out = tmp_path / f"{NAME}.gds"
    ly.write(str(out))
    return out


@pytest.mark.parametrize("row,new", [(2, "VDD"), (1, "VSS")])
def test_grid_catches_a_wrong_rail(gds, tmp_path, row, new):
    fails = grid.check_cell(_damaged(gds, tmp_path, gds_edit.relabel_rail, row, new), NAME)
    assert any(f.startswith("rails") for f in fails), fails


def test_grid_catches_an_unmirrored_upper_row(gds, tmp_path):
    """The upper row's NWell top edge put where an unmirrored row would have it."""
    fails = grid.check_cell(_damaged(gds, tmp_path, gds_edit.unmirrored_upper_nwell), NAME)
    assert any(f.startswith("nwell") for f in fails), fails


def test_a_too_narrow_channel_is_refused(monkeypatch):
    monkeypatch.setattr(DH.DoubleHeight, "_channels", generator.no_channels)
    with pytest.raises(rules.KitError):
        DH.sync3r_dh()


def test_drc_sheet_places_it_on_two_rows_aligned(gds, tmp_path):
    """In the abutment array the cell sits on an even row and the odd one above, in all four
    orientations, with kit cells (no tap) against both of its sides in both of its rows."""
    gds_of = {**drc.find_gds([drc.TAP]), NAME: gds}
    out = tmp_path / "sheet.gds"
    drc.build_sheet(gds_of, out)
    ly, _ = _read(out)
    arr = ly.cell("grp_array")
    h = round(rows().height / ly.dbu)
    boxes = [(i.cell.name, boundary(i.cell).transformed(i.dcplx_trans).to_itype(ly.dbu), i.dcplx_trans)
             for i in arr.each_inst()]
    dh = [(b, t) for n, b, t in boxes if n == NAME]
    assert dh and all(b.bottom % (2 * h) == 0 and b.height() == 2 * h for b, _ in dh)   # even rows
    assert {(t.is_mirror(), round(t.angle)) for _, t in dh} == {(False, 0), (True, 180), (True, 0), (False, 180)}
    flat = [(n, b) for n, b, _ in boxes]
    assert not [(a, c) for i, (a, x) in enumerate(flat) for c, y in flat[i + 1:] if (x & y).area() > 0]
    # a kit cell abuts some placement on both sides in both of its rows
    for y in (dh[0][0].bottom, dh[0][0].bottom + h):
        for x in (dh[0][0].left, dh[0][0].right):
            assert any(n.startswith("sg13g2_") and b.bottom == y and x in (b.left, b.right) for n, b in flat), (x, y)
    lib = drc.Library(gds_of)
    with pytest.raises(ValueError):
        lib.place_row(lib.ly.create_cell("odd"), [NAME], 0.0, 1)
