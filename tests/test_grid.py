"""Grid checker on every built cell, plus fault tests on damaged copies (never on the source).

Built cells come from `python -m irqsync.cells` (build/gds/irqsync_*.gds). A synthetic cell drawn
here from the kit facts is always checked too, so the checker and the fault tests run even before
any cell is built. Every number is read from the kit via irqsync.kit.rules / facts.
"""
from __future__ import annotations

import re
import shutil
from pathlib import Path

import klayout.db as db
import pytest

from irqsync.kit import facts as kfacts
from irqsync.kit import rules
from irqsync.paths import ROOT
from irqsync.verify import grid
from planted import layout as damage

BUILT = sorted((ROOT / "build" / "gds").glob("irqsync_*.gds"))
SYNTH = "synthetic"


def _top(path: Path) -> str:
    ly = db.Layout()
    ly.read(str(path))
    tops = ly.top_cells()
    assert len(tops) == 1, f"{path}: {len(tops)} top cells"
    return tops[0].name


def build_synthetic(path: Path, sites: int = 3) -> str:
    """A cell following the kit facts: boundary, rails, NWell, pSD, tie strips, one pin on a
    crossing."""
    f = kfacts.measure()
    s = rules.site()
    m1, m2 = rules.routing_layer("Metal1"), rules.routing_layer("Metal2")
    ly = db.Layout()
    ly.dbu = 0.001
    top = ly.create_cell("irqsync_gridtest")
    L = lambda n, p="drawing": ly.layer(*rules.layer(n, p))
    box = lambda x0, y0, x1, y1: db.DBox(x0, y0, x1, y1)
    W, H = sites * s.width, f.height
    top.shapes(ly.layer(*f.boundary_layer)).insert(box(0, 0, W, H))
    for name, yc in (("VSS", 0.0), ("VDD", H)):
        r = box(0, yc - f.rail_width / 2, W, yc + f.rail_width / 2)
        top.shapes(L("Metal1")).insert(r)
        top.shapes(L("Metal1", "pin")).insert(r)
        top.shapes(L("Metal1", "text")).insert(db.DText(name, W / 2, yc))
    top.shapes(L("NWell")).insert(box(-f.nwell_side, f.nwell_bottom_mode, W + f.nwell_side, f.nwell_top))
    for y0, y1 in (f.psd_tie_y, (f.psd_pmos_bottom, f.psd_pmos_top)):     # the kit's pSD bands
        top.shapes(L("pSD")).insert(box(-f.psd_side, y0, W + f.psd_side, y1))
    for y0, y1 in (f.tie_vss_y, f.tie_vdd_y):
        top.shapes(L("Activ")).insert(box(0, y0, W, y1))
        yc = (y0 + y1) / 2
        x = f.tie_cont_x0
        while x + f.tie_cont <= W:
            top.shapes(L("Cont")).insert(box(x, yc - f.tie_cont / 2, x + f.tie_cont, yc + f.tie_cont / 2))
            x += f.tie_cont_pitch
    # signal pin A: minimum-width Metal1 bar on the second vertical track, spanning two
    # horizontal track pitches around the middle track
    w = rules.rule("M1_a")
    xc = m2.offset + m2.pitch
    yc = m1.offset + round(H / m1.pitch / 2) * m1.pitch
    pin = box(xc - w / 2, yc - m1.pitch, xc + w / 2, yc + m1.pitch)
    top.shapes(L("Metal1")).insert(pin)
    top.shapes(L("Metal1", "pin")).insert(pin)
    top.shapes(L("Metal1", "text")).insert(db.DText("A", xc, yc))
    ly.write(str(path))
    return top.name


@pytest.fixture
def source(request, tmp_path):
    """(gds path, top cell) of the cell under test; a built cell or the synthetic one."""
    if request.param == SYNTH:
        p = tmp_path / "synthetic.gds"
        return p, build_synthetic(p)
    p = Path(request.param)
    return p, _top(p)


SOURCES = [SYNTH] + [str(p) for p in BUILT]
IDS = [SYNTH] + [p.stem for p in BUILT]
NO_PINS = re.compile(r"irqsync_(tap|fill_\d+)$")      # physical cells: rails only, no signal pin
PINNED = [(s, i) for s, i in zip(SOURCES, IDS) if not NO_PINS.match(i)]
BARE = [(s, i) for s, i in zip(SOURCES, IDS) if NO_PINS.match(i)]


def _copy(src: Path, tmp_path: Path) -> tuple[db.Layout, Path]:
    dst = tmp_path / f"damaged_{src.name}"
    shutil.copyfile(src, dst)
    ly = db.Layout()
    ly.read(str(dst))
    return ly, dst


@pytest.mark.parametrize("source", SOURCES, ids=IDS, indirect=True)
def test_cell_on_grid(source):
    path, top = source
    assert grid.check_cell(path, top) == []


def _off_track_shift(ly: db.Layout, cell: db.Cell, pin: str):
    """(dx, dy) in um moving the pin's centre to a quarter pitch in an axis where the pin is
    narrower than half a pitch, so it covers no crossing in either phase; None if no such axis."""
    b = damage.pin_box(ly, cell, pin)
    dbu = ly.dbu
    g = round(rules.grid() / dbu)
    for axis, rl in (("x", rules.routing_layer("Metal2")), ("y", rules.routing_layer("Metal1"))):
        p, o = round(rl.pitch / dbu), round(rl.offset / dbu)
        lo, hi = (b.left, b.right) if axis == "x" else (b.bottom, b.top)
        if hi - lo >= p // 2:
            continue
        c2 = lo + hi                        # twice the centre
        want2 = 2 * o + p // 2              # twice a quarter-pitch point (phase 0 .. half)
        k = round((c2 - want2) / p)         # nearest such point, in steps of half a pitch
        d = (want2 + k * p - c2) // 2
        d = round(d / g) * g
        return (d * dbu, 0.0) if axis == "x" else (0.0, d * dbu)
    return None


def signal_pins(ly: db.Layout, cell: db.Cell) -> list[str]:
    return sorted(n for n in grid.pin_shapes(ly, cell) if n not in grid.RAILS)


@pytest.mark.parametrize("source", [s for s, _ in BARE], ids=[i for _, i in BARE], indirect=True)
def test_tap_and_fill_have_no_signal_pins(source):
    path, top = source
    ly = db.Layout()
    ly.read(str(path))
    assert signal_pins(ly, ly.cell(top)) == []


def test_an_added_pin_on_a_fill_is_seen():
    """The check above can fail: a fill with one labelled Metal1 pin added has that signal pin."""
    from irqsync.cells import registry
    canvas = registry()["irqsync_fill_1"]()
    ly, cell = canvas.layout, canvas.cell
    assert signal_pins(ly, cell) == []
    b = db.Box(0, 1000, 160, 2000)
    for purpose in ("drawing", "pin"):
        cell.shapes(ly.layer(*rules.layer("Metal1", purpose))).insert(b)
    cell.shapes(ly.layer(*rules.layer("Metal1", "text"))).insert(db.Text("X", b.center().x, b.center().y))
    assert signal_pins(ly, cell) == ["X"]


def test_every_cell_is_built():
    """The parametrised checks run on build/gds: every generator's cell must be there (make cells)."""
    from irqsync.cells import registry
    missing = sorted(set(registry()) - {p.stem for p in BUILT})
    assert not missing, f"not in build/gds: {', '.join(missing)} (make cells)"


@pytest.mark.parametrize("source", [s for s, _ in PINNED], ids=[i for _, i in PINNED], indirect=True)
def test_pin_off_track_fails(source, tmp_path):
    path, top = source
    assert grid.check_cell(path, top) == [], "undamaged cell must pass first"
    ly, dst = _copy(path, tmp_path)
    cell = ly.cell(top)
    signal = signal_pins(ly, cell)
    assert signal, f"{top}: no signal pins (only tap and fill may have none)"
    shifts = [(n, s) for n in signal if (s := _off_track_shift(ly, cell, n)) is not None]
    assert shifts, f"{top}: every signal pin is half a pitch wide or more in both axes: none to shift"
    name, shift = shifts[0]
    assert damage.shift_pin(ly, cell, name, *shift) >= 3
    ly.write(str(dst))
    fails = grid.check_cell(dst, top)
    assert any(r.startswith(f"tracks: pin {name} ") for r in fails), fails
    assert grid.check_cell(path, top) == [], "source must be untouched"


@pytest.mark.parametrize("source", SOURCES, ids=IDS, indirect=True)
def test_width_off_grid_fails(source, tmp_path):
    path, top = source
    assert grid.check_cell(path, top) == [], "undamaged cell must pass first"
    ly, dst = _copy(path, tmp_path)
    damage.widen_boundary(ly, ly.cell(top), rules.grid())
    ly.write(str(dst))
    fails = grid.check_cell(dst, top)
    assert any(r.startswith("width:") for r in fails), fails
    assert grid.check_cell(path, top) == [], "source must be untouched"


def test_height_off_fails(tmp_path):
    p = tmp_path / "synthetic.gds"
    top = build_synthetic(p)
    ly, dst = _copy(p, tmp_path)
    damage.raise_boundary(ly, ly.cell(top), rules.grid())
    ly.write(str(dst))
    assert any(r.startswith("height:") for r in grid.check_cell(dst, top))


def test_half_pitch_phase_allowed_but_not_mixed(tmp_path):
    """All pins half a pitch off in x pass; one pin on and one off the same phase fail."""
    p = tmp_path / "synthetic.gds"
    top = build_synthetic(p)
    half = rules.routing_layer("Metal2").pitch / 2
    ly, dst = _copy(p, tmp_path)
    damage.shift_pin(ly, ly.cell(top), "A", half, 0.0)
    ly.write(str(dst))
    assert grid.check_cell(dst, top) == []
    # add a second pin B on the origin phase: no single x phase serves both pins
    cell = ly.cell(top)
    b = damage.pin_box(ly, cell, "A").moved(round(half / ly.dbu), 0)
    for purpose in ("drawing", "pin"):
        cell.shapes(ly.layer(*rules.layer("Metal1", purpose))).insert(b)
    cell.shapes(ly.layer(*rules.layer("Metal1", "text"))).insert(db.Text("B", b.center().x, b.center().y))
    ly.write(str(dst))
    fails = grid.check_cell(dst, top)
    assert any(r.startswith("tracks: pin ") for r in fails), fails


def test_cli(tmp_path):
    import subprocess
    import sys
    p = tmp_path / "synthetic.gds"
    top = build_synthetic(p)
    r = subprocess.run([sys.executable, "-m", "irqsync.verify.grid", str(p)], cwd=ROOT,
                       capture_output=True, text=True)
    assert r.returncode == 0, r.stderr
    assert r.stdout.strip() == f"GRID {top} OK"
