"""The no-Metal2 gate: a single-height cell has no shape on Via1, Metal2 or any layer above, as the
kit's cells do (a router's Metal2 and a power grid's via stacks land anywhere over a row).

Fixed list: every cell of the registry, from build/gds (`make cells`). A single-height cell that
carries a shape above Metal1 must be named on the not-met row "no Metal2 in a row cell"; one that
carries none must not be. Planted cases: a copy of a Metal1-only cell with one rectangle beside its
VSS rail on each layer above Metal1 must fail; the same rectangle on Metal1 passes.
"""
from __future__ import annotations

import re
from pathlib import Path

import klayout.db as db
import pytest

from irqsync import notmet
from irqsync.cells import registry
from irqsync.paths import ROOT
from irqsync.verify import grid
from planted import gds_edit, report_text

GDS = ROOT / "build" / "gds"
ROW = "no Metal2 in a row cell"
CELLS = sorted(registry())


def _read(path: Path) -> tuple[db.Layout, db.Cell]:
    ly = db.Layout()
    ly.read(str(path))
    tops = ly.top_cells()
    assert len(tops) == 1, f"{path}: {len(tops)} top cells"
    return ly, tops[0]


def listed(text: str) -> set[str]:
    """Cells named (in backquotes) on the not-met row of this gate; a missing row names none."""
    rows = [r for r in notmet.table_rows(text) if r.get("figure or gate") == ROW]
    assert len(rows) <= 1, f"{len(rows)} rows '{ROW}'"
    return set(re.findall(r"`(irqsync_\w+)`", rows[0]["cell(s)"])) if rows else set()


def misses(cells: list[str], gds_dir: Path) -> set[str]:
    """The single-height cells of `cells` with a shape above Metal1 (a missing GDS raises)."""
    out = set()
    for name in cells:
        path = gds_dir / f"{name}.gds"
        if not path.exists():
            raise FileNotFoundError(f"{path}: not built (make cells)")
        ly, top = _read(path)
        rows = grid.rows_of(ly, top)
        assert rows, f"{name}: no boundary of whole rows"
        if rows == 1 and grid.above_metal1(ly, top):
            out.add(name)
    return out


def judge(cells: list[str], gds_dir: Path, text: str) -> list[str]:
    """[] when the not-met row names exactly the cells that miss; otherwise what differs."""
    miss, named = misses(cells, gds_dir), listed(text)
    out = [f"{c}: has shapes above Metal1, not on the not-met list" for c in sorted(miss - named)]
    out += [f"{c}: on the not-met list, has no shape above Metal1" for c in sorted(named - miss)]
    return out


def test_every_cell_is_judged_against_the_list():
    assert judge(CELLS, GDS, notmet.LIST.read_text()) == []


def test_a_redrawn_cell_left_on_the_list_fails():
    text = notmet.LIST.read_text()
    clean = sorted(c for c in CELLS if c not in misses(CELLS, GDS))
    assert clean, "no Metal1-only cell to plant"
    assert judge(CELLS, GDS, report_text.add_cell_to_row(text, ROW, clean[0])) == [
        f"{clean[0]}: on the not-met list, has no shape above Metal1"]


def test_a_cell_missing_from_the_list_fails():
    text = notmet.LIST.read_text()
    miss = sorted(misses(CELLS, GDS))
    if not miss:
        pytest.fail("every cell is Metal1-only: remove the row and this case")
    assert judge(CELLS, GDS, report_text.drop_cell_from_row(text, ROW, miss[0])) \
        == [f"{miss[0]}: has shapes above Metal1, not on the not-met list"]


def test_the_row_removed_fails():
    text = notmet.LIST.read_text()
    got = judge(CELLS, GDS, report_text.drop_row(text, ROW))
    assert got and all("not on the not-met list" in g for g in got)


def test_a_missing_cell_file_fails(tmp_path):
    with pytest.raises(FileNotFoundError):
        misses(["irqsync_tap"], tmp_path)


def _planted(src: Path, tmp_path: Path, layer: str) -> Path:
    """A copy of `src` with the planted gds_edit.shape_beside_vss_rail on `layer`."""
    ly, top = _read(src)
    gds_edit.shape_beside_vss_rail(ly, top, layer)
    out = tmp_path / f"planted_{layer}_{src.name}"
    ly.write(str(out))
    return out


CLEAN_SAMPLE = "irqsync_fill_2"


@pytest.mark.parametrize("layer", grid.ABOVE_METAL1)
def test_one_shape_above_metal1_fails(layer, tmp_path):
    ly, top = _read(_planted(GDS / f"{CLEAN_SAMPLE}.gds", tmp_path, layer))
    assert grid.above_metal1(ly, top) == [f"{layer}: 1 shapes"]


def test_the_same_shape_on_metal1_passes(tmp_path):
    ly, top = _read(_planted(GDS / f"{CLEAN_SAMPLE}.gds", tmp_path, "Metal1"))
    assert grid.above_metal1(ly, top) == []


def test_a_pin_purpose_counts(tmp_path):
    ly, top = _read(GDS / f"{CLEAN_SAMPLE}.gds")
    gds_edit.metal2_pin_square(ly, top)
    assert grid.above_metal1(ly, top) == ["Metal2: 1 shapes"]


def test_a_double_height_cell_is_not_judged():
    ly, top = _read(GDS / "irqsync_sync3r_x1_dh.gds")
    assert grid.rows_of(ly, top) == 2 and grid.above_metal1(ly, top)
    assert "irqsync_sync3r_x1_dh" not in misses(CELLS, GDS)
