"""Via1 access on every signal pin (irqsync.verify.access), and that the check catches a pin
whose Metal1 is trimmed to a 0.16 um strip."""
from __future__ import annotations

import klayout.db as db
import pytest

from irqsync.cells import registry
from irqsync.kit import rules
from irqsync.layout.canvas import rows
from irqsync.layout.landing import RAILS, pin_access
from irqsync.verify.access import via_access
from planted import gds_edit


def _build(name, tmp_path):
    path = tmp_path / f"{name}.gds"
    registry()[name]().write(str(path))
    return path


def _signal_cells():
    return [n for n in registry() if not n.startswith(("irqsync_fill", "irqsync_tap"))]


@pytest.mark.parametrize("name", _signal_cells())
def test_every_signal_pin_takes_a_via(name, tmp_path):
    assert via_access(_build(name, tmp_path)) == []


@pytest.mark.parametrize("name", _signal_cells())
def test_metal1_keeps_off_the_side_edges(name, tmp_path):
    """Besides the rails, no Metal1 comes within half of M1.b of a side edge (a landing there
    touched an abutting kit cell's output in the routed block)."""
    ly = db.Layout()
    ly.read(str(_build(name, tmp_path)))
    c = ly.top_cell()
    m1 = db.Region(c.begin_shapes_rec(ly.find_layer(*rules.layer("Metal1")))).merged()
    w = db.Region(c.begin_shapes_rec(ly.find_layer(*rules.layer("prBoundary", "boundary")))).bbox()
    keep = round(rules.rule("M1_b") / 2 / ly.dbu)
    big, r = 10 ** 7, round(rows().rail_w / 2 / ly.dbu)
    edges = db.Region(db.Box(-big, -big, w.left + keep, big)) + db.Region(db.Box(w.right - keep, -big, big, big))
    # the rails run edge to edge, on every row line (a double-height cell has one in the middle)
    h = round(rows().height / ly.dbu)
    rails = db.Region([db.Box(-big, y - r, big, y + r) for y in range(w.bottom, w.top + 1, h)])
    assert ((m1 - rails) & edges).is_empty()
    assert (m1 - db.Region(db.Box(w.left, -big, w.right, big))).is_empty()


def _trim(path, pin):
    """Copy with the pin net's Metal1 cut to a 0.16 um band along the pin shape (the planted
    gds_edit.trim_pin_metal1)."""
    ly = db.Layout()
    ly.read(str(path))
    gds_edit.trim_pin_metal1(ly, ly.top_cell(), pin)
    out = path.with_name(path.stem + "_trim.gds")
    ly.write(str(out))
    return out


@pytest.mark.parametrize("name,pin", [("irqsync_tiehi", "L_HI"), ("irqsync_tielo", "L_LO"),
                                      ("irqsync_dff_x1", "D"), ("irqsync_dff_x1", "Q")])
def test_trimmed_pin_fails(name, pin, tmp_path):
    path = _build(name, tmp_path)
    assert not any(pin in f.split() for f in via_access(path))     # intact: the pin passes
    fails = via_access(_trim(path, pin))
    assert any(f.split()[2] == pin for f in fails), fails


def test_access_reports_crossings_on_tracks(tmp_path):
    ly = db.Layout()
    ly.read(str(_build("irqsync_tiehi", tmp_path)))
    res = pin_access(ly, ly.top_cell())
    assert set(res) == {"L_HI"} and not set(res) & set(RAILS)
    p1 = rules.routing_layer("Metal1").pitch
    for x, y in res["L_HI"]:
        assert abs(y / p1 - round(y / p1)) < 1e-9
