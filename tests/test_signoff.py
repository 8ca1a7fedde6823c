"""Sign-off of every built cell (kit DRC, kit LVS, XOR against the kit) and self-tests that prove
the three wrappers can fail: a kit copy must be EQUAL, a wrong CDL must FAIL LVS, a faulty cell
must get its DRC markers attributed to it."""
from __future__ import annotations

import fcntl
import os
import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

from irqsync.kit import rules
from irqsync.cdl import subckt
from irqsync.kit.rules import kit_cdl, kit_gds, layer, stdcell_dir
from irqsync.paths import ROOT, gds_path
from irqsync.verify import drc, lvs, xor

KIT_CDL = kit_cdl()
KIT_V = stdcell_dir() / "verilog" / "sg13g2_stdcell.v"


def built_cells() -> list[str]:
    """Cells in build/gds; builds them first if there are none (lock: xdist workers race)."""
    drc.GDS_DIR.mkdir(parents=True, exist_ok=True)
    with open(drc.GDS_DIR.parent / ".build.lock", "w") as lock:
        fcntl.flock(lock, fcntl.LOCK_EX)
        if not list(drc.GDS_DIR.glob("irqsync_*.gds")):
            subprocess.run([sys.executable, "-m", "irqsync.cells"], cwd=ROOT, check=True)
    return sorted(p.stem for p in drc.GDS_DIR.glob("irqsync_*.gds"))


CELLS = built_cells()


def test_cells_exist():
    assert CELLS, f"no irqsync_*.gds in {drc.GDS_DIR} after building"
    assert drc.TAP in CELLS


def kit_copy(src: str, dst: str, out: Path, edit=None) -> Path:
    """The kit cell `src` renamed to `dst` in its own GDS; `edit(layout, cell)` may damage it."""
    kit, ly = db.Layout(), db.Layout()
    kit.read(str(kit_gds()))
    ly.dbu = kit.dbu
    c = ly.create_cell(dst)
    c.copy_tree(kit.cell(src))
    if edit:
        edit(ly, c)
    path = out / f"{dst}.gds"
    ly.write(str(path))
    return path


def kit_subckt(src: str, dst: str) -> str:
    pins, body = subckt(KIT_CDL.read_text(), src)
    return f".SUBCKT {dst} {' '.join(pins)}\n" + "\n".join(body) + "\n.ENDS\n"


def narrow_m1(ly, c):       # a 0.06 um Metal1 bar: an M1.a (min width) violation
    c.shapes(ly.layer(*layer("Metal1"))).insert(db.DBox(0.30, 1.5, 0.36, 2.5))


# ------------------------------------------------------------------------------------------ DRC

# copies of irqsync_sync2r_x1 with the GatPoly shape nearest one side edge moved (tests/planted/
# edge_shape.py): name -> (side, distance from it, um or "limit" offset in grid units, must it fail)
PLANTED = {"irqsync_zz_gatpoly_005": ("right", 0.05, True),       # well past: the case
           "irqsync_zz_gatpoly_past": ("left", -1, True),          # one grid inside the edge limit
           "irqsync_zz_gatpoly_limit": ("right", 0, False)}        # at the limit


def planted_copies(out: Path) -> dict[str, Path]:
    from planted import edge_shape
    from irqsync.kit import edges
    lim, g = edges.limits()["GatPoly"].value, rules.grid()
    gds = {}
    for name, (side, d, _) in PLANTED.items():
        ly = db.Layout()
        ly.read(str(gds_path("irqsync_sync2r_x1")))
        ly.rename_cell(ly.top_cell().cell_index(), name)
        gds[name] = out / f"{name}.gds"
        ly.write(str(gds[name]))
        edge_shape.move_nearest(gds[name], gds[name], name, "GatPoly", side, d if isinstance(d, float) else lim + d * g)
    return gds


def test_drc_sheet(tmp_path):
    """All built cells alone and in the abutment array as a placer makes it (irqsync.verify.abut)
    in one deck pass, with planted faults: a kit copy with a narrow Metal1 bar, alone (its markers
    must land on its group alone: attribution, and the run checks anything at all), and copies of
    irqsync_sync2r_x1 in the array whose GatPoly nearest one edge is moved (PLANTED): 0.05 um from
    the right edge and one grid inside the edge limit on the left must fail at their seams, under
    Gat.b; at the limit must pass, as must every other cell (each marker of the array touches a
    failing copy)."""
    bad = kit_copy("sg13g2_inv_1", "irqsync_zz_faulty", tmp_path, narrow_m1)
    planted = planted_copies(tmp_path)
    gds_of = {**drc.find_gds(CELLS), bad.stem: bad, **planted}
    per, _, touches = drc.check(gds_of, len(os.sched_getaffinity(0)), ROOT / "build" / "drc" / "test")
    assert per.pop(bad.stem)["M1.a"] > 0
    failing = {n for n, (_, _, fails) in PLANTED.items() if fails} | {bad.stem}
    for name in PLANTED:
        per.pop(name, None)                   # a moved shape may also break rules inside the copy
        got = {rule for rule, hit in touches if name in hit and not (hit - {name}) & failing}
        assert ("Gat.b" in got) == (name in failing), (name, got)
    # every other marker of the array touches a failing copy; nothing else anywhere
    assert not [(r, sorted(hit)) for r, hit in touches if not hit & failing]
    errors = {n: dict(c) for n, c in per.items() if c and not n.startswith(drc.IN_ARRAY) and n != drc.ARRAY}
    assert not errors, f"DRC errors: {errors}"


# ------------------------------------------------------------------------------------------ LVS

@pytest.fixture(scope="module")
def lvs_verdicts(tmp_path_factory):
    """Every built cell: those with devices in one positional batch, the others in the harness
    (in this worker's own folder)."""
    return lvs.check_cells(CELLS, tmp_path_factory.mktemp("lvs"), len(os.sched_getaffinity(0)))


@pytest.mark.xdist_group("lvs-cells")
@pytest.mark.parametrize("cell", CELLS)
def test_lvs(cell, lvs_verdicts):
    ok, why = lvs_verdicts[cell]
    assert ok, why


@pytest.mark.parametrize("case", ["inv_ok", "inv_wrong_w", "fill_ok", "fill_short", "fill_nolabel"])
def test_lvs_wrapper_detects(case, tmp_path):
    name = f"irqsync_t_{case}"
    src = "sg13g2_inv_1" if case.startswith("inv") else "sg13g2_fill_2"
    m1 = lambda ly, c: c.shapes(ly.layer(*layer("Metal1")))
    edit = {"fill_short": lambda ly, c: m1(ly, c).insert(db.DBox(0.4, 0, 0.56, 3.78)),  # VDD-VSS
            "fill_nolabel": lambda ly, c: c.shapes(ly.layer(*layer("Metal1", "text"))).clear()}
    gds = kit_copy(src, name, tmp_path, edit.get(case))
    cdl_text = kit_subckt(src, name)
    if case == "inv_wrong_w":
        cdl_text = cdl_text.replace("w=740.00n", "w=700.00n")
        assert "w=700.00n" in cdl_text
    cdl = tmp_path / f"{name}.cdl"
    cdl.write_text(cdl_text)
    ok, why = lvs.lvs_cell(gds, cdl, name, tmp_path / "run", order=lvs.verilog_order(KIT_V.read_text(), src))
    assert ok == case.endswith("_ok"), why


# ------------------------------------------------------------------------------------------ XOR

@pytest.mark.parametrize("cell", CELLS)
def test_xor_not_a_kit_copy(cell):
    equal, closest, area = xor.xor_against_kit(gds_path(cell), cell)
    assert equal is None, f"{cell} equals kit cell {equal}"


def test_xor_finds_copies(tmp_path):
    fixtures = tmp_path / "fixtures"
    fixtures.mkdir()
    copy = kit_copy("sg13g2_dfrbp_1", "irqsync_copy", fixtures)
    assert xor.xor_against_kit(copy, "irqsync_copy")[0] == "sg13g2_dfrbp_1"
    # the same cell moved off the origin (shapes and boundary alike) must still be EQUAL
    shifted = kit_copy("sg13g2_dfrbp_1", "irqsync_shifted", fixtures,
                       lambda ly, c: c.transform(db.DTrans(7.29, -3.31)))
    assert xor.xor_against_kit(shifted, "irqsync_shifted")[0] == "sg13g2_dfrbp_1"
    # and one changed shape makes it differ from every kit cell
    damaged = kit_copy("sg13g2_inv_1", "irqsync_damaged", fixtures, narrow_m1)
    equal, closest, area = xor.xor_against_kit(damaged, "irqsync_damaged")
    assert equal is None and closest == "sg13g2_inv_1" and area > 0
