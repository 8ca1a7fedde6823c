"""Sign-off of every built cell (kit DRC, kit LVS, XOR against the kit) and self-tests that prove
the three wrappers can fail: a kit copy must be EQUAL, a wrong CDL must FAIL LVS, a faulty cell
must get its DRC markers attributed to it."""
from __future__ import annotations

import fcntl
import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

from conftest import worker_cores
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


# the sheet in parts, each one deck pass on its own worker (drc.Part: every part holds the row
# pair on each side of its own rows, so no seam falls between parts); a fixed count, every cell
# in every run
DRC_PARTS = 3



def sheet_inputs(out: Path) -> dict[str, Path]:
    """Every built cell, the kit copy with a narrow Metal1 bar and the PLANTED copies, in OUT."""
    bad = kit_copy("sg13g2_inv_1", FAULTY, out, narrow_m1)
    return {**drc.find_gds(CELLS), bad.stem: bad, **planted_copies(out)}


FAULTY = "irqsync_zz_faulty"
FAILING = {n for n, (_, _, fails) in PLANTED.items() if fails} | {FAULTY}


def sheet_part(k: int, store):
    """Part K of the sheet, one deck pass once per run: (per group Counter, lyrdb, touches). Every
    cell stands alone in part 0; the planted copies, whose own markers the checks leave out, in
    every part (drc.build_sheet: a lone placement tells a cell's own markers from its seams')."""
    def make(folder):
        gds_of = sheet_inputs(folder)
        part = drc.sheet_parts(gds_of, DRC_PARTS)[k]
        alone = None if k == 0 else [drc.TAP, *FAILING, *PLANTED]
        return drc.check(gds_of, worker_cores(), folder / "run", part=part, alone=alone)
    return store.once(f"drc/sheet/part{k}of{DRC_PARTS}", make)


@pytest.mark.parametrize("k", range(DRC_PARTS))
def test_drc_sheet_part(k, store):
    """Part K: every marker of its array rows touches a failing planted copy (PLANTED, the narrow
    Metal1 kit copy), and no cell of ours or group alone has a marker."""
    per, _, touches = sheet_part(k, store)
    assert not [(r, sorted(hit)) for r, hit in touches if not hit & FAILING]
    errors = {n: dict(c) for n, c in per.items() if c and not n.startswith(drc.IN_ARRAY) and n != drc.ARRAY
              and n not in FAILING and n not in PLANTED}
    assert not errors, f"DRC errors: {errors}"


@pytest.mark.reads_parts
def test_drc_sheet(store):
    """All built cells alone and in the abutment array as a placer makes it (irqsync.verify.abut),
    over every part of the sheet, with planted faults: a kit copy with a narrow Metal1 bar, alone
    (its markers must land on its group alone: attribution, and the run checks anything at all),
    and copies of irqsync_sync2r_x1 in the array whose GatPoly nearest one edge is moved
    (PLANTED): 0.05 um from the right edge and one grid inside the edge limit on the left must
    fail at their seams, under Gat.b; at the limit must pass, as must every other cell (each
    marker of the array touches a failing copy: test_drc_sheet_part)."""
    results = [sheet_part(k, store) for k in range(DRC_PARTS)]
    assert sum(per.get(FAULTY, {}).get("M1.a", 0) for per, _, _ in results) > 0
    touches = [t for _, _, ts in results for t in ts]
    for name in PLANTED:
        got = {rule for rule, hit in touches if name in hit and not (hit - {name}) & FAILING}
        assert ("Gat.b" in got) == (name in FAILING), (name, got)


SEAM = "irqsync_zz_m2_vss"          # a Metal2 island just inside its VSS edge (planted.gds_edit)


def test_a_seam_at_a_part_boundary_is_checked(tmp_path):
    """Two row pairs split into two parts: the upper row of the first and the lower row of the
    second meet at a VSS rail, each holding a copy of the fill cell with a Metal2 island a quarter
    of Mn.b inside that edge (an Mn.b fault across the seam). Each part holds its neighbour pair
    and reports the seam's marker; the same pairs checked with no neighbour report nothing (the
    fault lies across the part boundary alone). Metal tables only (the M2 rules)."""
    from planted import gds_edit, layout
    fill = "irqsync_fill_2"
    z, _ = layout.damaged_gds(gds_path(fill), tmp_path / f"{SEAM}.gds", lambda ly, c: (
        ly.rename_cell(c.cell_index(), SEAM), gds_edit.metal2_island_at_vss_edge(ly, c, rules.rule("Mn_b") / 4))[1])
    gds_of = {**drc.find_gds([drc.TAP, fill]), SEAM: z}
    pairs = [([(fill, "R0")], [(SEAM, "MX")]), ([(SEAM, "R0")], [(fill, "MX")])]
    parts = drc.split([len(a) + len(b) for a, b in pairs], 2)
    assert [(p.own, p.placed) for p in parts] == [(range(0, 1), range(0, 2)), (range(1, 2), range(0, 2))]
    alone = [drc.Part(k, 2, range(k, k + 1), range(k, k + 1)) for k in range(2)]
    seen = {}
    for how, ps in (("split", parts), ("alone", alone)):
        for p in ps:
            _, _, touches = drc.check(gds_of, 1, tmp_path / f"{how}{p.index}", part=p, tables=("metaln",), pairs=pairs)
            seen[how, p.index] = {r for r, hit in touches if SEAM in hit}
    assert seen["split", 0] == seen["split", 1] == {"M2.b"}, seen
    assert seen["alone", 0] == seen["alone", 1] == set(), seen


# ------------------------------------------------------------------------------------------ LVS

@pytest.fixture(scope="module")
def lvs_verdicts(store):
    """Every built cell: those with devices in one positional batch, the others in the harness;
    once per run, in the run's own folder."""
    return store.once("lvs/cells", lambda folder: lvs.check_cells(CELLS, folder, worker_cores()))


@pytest.mark.xdist_group("lvs-cells")       # one worker runs the batch, the other never waits for it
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
