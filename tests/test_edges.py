"""The edge rule (irqsync/kit/edges.py) and the grid checker's hold of every cell to it
(irqsync.verify.grid, check `edges`): the kit scan, the limit, the committed report, and planted
copies just past and just inside the limit on each side (tests/planted/edge_shape.py), row layers
drawn other than the kit's common edge, and a kit or cell file removed or garbled."""
from __future__ import annotations

import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

from irqsync.kit import edges as E
from irqsync.kit import rules
from irqsync.paths import ROOT
from irqsync.verify import grid
from planted import edge_shape, kit_tree

BUILT = sorted((ROOT / "build" / "gds").glob("irqsync_*.gds"))
CELL = "irqsync_sync2r_x1"           # a logic cell: every device layer near both edges
GDS = ROOT / "build" / "gds" / f"{CELL}.gds"


def test_every_built_cell_keeps_the_edge_rule():
    assert BUILT, "no cells in build/gds (make cells)"
    bad = {p.stem: f for p in BUILT if (f := [x for x in grid.check_cell(p, p.stem) if x.startswith("edges")])}
    assert not bad, bad


def test_committed_report_is_a_fresh_render():
    assert (ROOT / "reports" / "edges.md").read_text() == grid.edges_report(BUILT), \
        "reports/edges.md is stale: python -m irqsync.verify.grid --edges-report"


# ------------------------------------------------------------------------- least and limit

@pytest.mark.parametrize("items", [[(0.2, "b"), (0.1, "a")], [(0.1, "a"), (0.2, "b")]])
def test_least_of_is_the_smaller_in_either_order(items):
    assert E.least_of(items) == E.Least(0.1, "a")


def test_least_of_ties_go_to_the_first_name_and_empty_is_none():
    assert E.least_of([(0.1, "z"), (0.1, "a")]) == E.Least(0.1, "a")
    assert E.least_of([]) is None


@pytest.mark.parametrize("space,kit,want", [
    (0.18, 0.105, 0.09),      # half the space rule is the larger need
    (0.18, 0.05, 0.13),       # the kit cell nearest its edge is the larger need
    (0.21, None, 0.105),      # no kit cell has the layer: half the space rule
    (0.25, None, 0.125),
])
def test_limit_is_the_larger_need_rounded_up(space, kit, want):
    assert E.limit_of(space, kit, 0.005) == pytest.approx(want)


def test_limit_rounds_up_to_the_grid():
    assert E.limit_of(0.25, None, 0.01) == pytest.approx(0.13)


def test_kit_scan_is_the_least_over_every_kit_cell():
    """The scan's least on each layer and side, computed again cell by cell here."""
    ly = db.Layout()
    ly.read(str(rules.stdcell_dir() / "gds" / "sg13g2_stdcell.gds"))
    sizes = E.kfacts._lef_sizes(str(rules.stdcell_dir() / "lef" / "sg13g2_stdcell.lef"))
    want = {}
    for name, (w, h, cls) in sizes.items():
        if cls != "CORE" or ly.cell(name) is None:
            continue
        box = db.Box(0, 0, round(w / ly.dbu), round(h / ly.dbu))
        for lay, pair in E.least_distances(ly, ly.cell(name), box, 1).items():
            for side, d in zip(E.SIDES, pair):
                if d is not None:
                    want[(lay, side)] = min(d, want.get((lay, side), d))
    scan = E.kit_scan()
    for (lay, side), d in want.items():
        assert scan[lay][side].distance == d, (lay, side)
    limits = E.limits()
    for lay, lim in limits.items():
        kit = min(v.distance for v in scan[lay].values() if v is not None)
        assert lim.kit.distance == kit
        assert lim.value >= lim.space / 2 - 1e-9 and lim.value + kit >= lim.space - 1e-9


# ------------------------------------------------------------------------- planted copies

@pytest.mark.parametrize("layer", ["GatPoly", "Activ"])
@pytest.mark.parametrize("side", ["left", "right"])
@pytest.mark.parametrize("past", [True, False], ids=["one grid past", "at the limit"])
def test_a_shape_moved_to_the_limit(layer, side, past, tmp_path):
    lim, g = E.limits()[layer].value, rules.grid()
    dst = tmp_path / f"{CELL}.gds"
    before = edge_shape.move_nearest(GDS, dst, CELL, layer, side, lim - g if past else lim)
    assert before >= lim, "the built cell keeps the limit"
    fails = [f for f in grid.check_cell(dst, CELL) if f.startswith("edges")]
    hit = [f for f in fails if f.startswith(f"edges: {layer} ") and f"the {side} edge" in f]
    assert bool(hit) == past and len(fails) == len(hit), fails


def _edit(src: Path, dst: Path, edit) -> Path:
    ly = db.Layout()
    ly.read(str(src))
    edit(ly, ly.top_cell())
    ly.write(str(dst))
    return dst


def _without_tie_psd(ly, c):
    """The one-site fill as it was drawn before: no tie strip pSD (two kit fills beside it kept
    islands under pSD.k)."""
    li = ly.find_layer(*rules.layer("pSD"))
    for s in list(c.shapes(li).each()):
        if s.bbox().bottom < 0:
            c.shapes(li).erase(s)


def _grow(layer, side, d):
    def edit(ly, c):
        li = ly.find_layer(*rules.layer(layer))
        for s in list(c.shapes(li).each()):
            b = s.bbox()
            s.box = db.Box(b.left - (d if side == "left" else 0), b.bottom, b.right + (d if side == "right" else 0), b.top)
    return edit


@pytest.mark.parametrize("cell,edit,sides", [
    ("irqsync_fill_1", _without_tie_psd, {"left", "right"}),
    ("irqsync_fill_2", _grow("pSD", "left", 5), {"left"}),          # one grid further past the edge
    ("irqsync_fill_2", _grow("NWell", "right", -5), {"right"}),     # one grid short of the kit's overhang
    ("irqsync_fill_2", _grow("NWell", "right", 5), {"right"}),
    ("irqsync_fill_2", lambda ly, c: None, set()),
], ids=["tie pSD missing", "pSD past", "NWell short", "NWell past", "unchanged"])
def test_a_row_layer_other_than_the_kit_edge(cell, edit, sides, tmp_path):
    dst = _edit(ROOT / "build" / "gds" / f"{cell}.gds", tmp_path / f"{cell}.gds", edit)
    fails = [f for f in grid.check_cell(dst, cell) if f.startswith("edges")]
    assert {s for s in ("left", "right") if any(f"the {s} edge" in f for f in fails)} == sides, fails


# ------------------------------------------------------------------------- inputs removed or garbled

STDCELL = "libs.ref/sg13g2_stdcell"


def test_a_garbled_kit_gds_is_an_error(tmp_path, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", str(kit_tree.kit_copy(tmp_path, {f"{STDCELL}/gds/sg13g2_stdcell.gds": b"not a GDS file"})))
    with pytest.raises(rules.KitError, match="sg13g2_stdcell.gds"):
        E.kit_scan()


def test_a_missing_kit_lef_is_an_error(tmp_path, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", str(kit_tree.kit_copy(tmp_path, {f"{STDCELL}/lef/sg13g2_stdcell.lef": None})))
    with pytest.raises(rules.KitError, match="not found"):
        E.limits()


def test_the_report_of_a_garbled_cell_is_one_error_line(tmp_path):
    bad = tmp_path / "irqsync_x.gds"
    bad.write_bytes(b"garbage")
    p = subprocess.run([sys.executable, "-m", "irqsync.verify.grid", "--edges-report", str(bad)],
                       capture_output=True, text=True, cwd=tmp_path)
    assert p.returncode == 2 and p.stderr.startswith("error:") and len(p.stderr.splitlines()) == 1, p.stderr
    assert not (tmp_path / "reports").exists()
