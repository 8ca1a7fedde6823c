"""Geometry fingerprints (irqsync.verify.fingerprint): every cell built from source equals its
committed tests/cases/fingerprints/<cell>.txt, and the compare catches one shape moved by one
database unit (tests/planted/gds_edit.move_one_shape), a renamed label, an empty cell, a cell that
no longer builds, a missing file, a garbled file and a file of no cell. The committed files are
only read here."""
from __future__ import annotations

import shutil

import klayout.db as db
import pytest

from irqsync.cells import doubleheight as DH
from irqsync.cells import registry
from irqsync.verify import fingerprint as F
from planted import gds_edit, generator

NAMES = list(registry())


def test_the_committed_files_are_the_registry():
    assert sorted(p.stem for p in F.FOLDER.glob("*.txt")) == sorted(NAMES)


@pytest.mark.parametrize("name", NAMES)
def test_a_cell_built_from_source_equals_its_fingerprint(name):
    v = F.verdict(name, F.build(name))
    assert v == F.SAME, f"{name}: {v} (a deliberate geometry change: make fingerprints, same commit)"


def _read(name, tmp_path):
    """Cell NAME built from source, written to TMP_PATH and read back: a copy to edit."""
    path = tmp_path / f"{name}.gds"
    registry()[name]().write(str(path))
    ly = db.Layout()
    ly.read(str(path))
    return ly, ly.top_cell()


@pytest.mark.parametrize("name,layer,dx,dy", [
    ("irqsync_dff_x1", "Metal1", 1, 0),
    ("irqsync_sync2r_x1", "Activ", 1, 0),
    ("irqsync_redge", "GatPoly", 0, 1),
], ids=["dff_x1-Metal1-x", "sync2r_x1-Activ-x", "redge-GatPoly-y"])
def test_one_shape_moved_by_one_dbu_differs(name, layer, dx, dy, tmp_path):
    ly, c = _read(name, tmp_path)
    assert F.compare({name: F.fingerprint(ly, c)}) == {name: F.SAME}, "the unedited copy matches"
    gds_edit.move_one_shape(ly, c, layer, dx=dx, dy=dy)
    text = F.fingerprint(ly, c)
    assert text != (F.FOLDER / f"{name}.txt").read_text()
    v = F.compare({name: text})[name]
    assert v.startswith("DIFFERS") and f" {layer}.drawing " in v, v


def test_a_renamed_label_differs(tmp_path):
    name = "irqsync_dff_x1"
    ly, c = _read(name, tmp_path)
    gds_edit.relabel_rail(ly, c, 0, "VDD")
    v = F.compare({name: F.fingerprint(ly, c)})[name]
    assert v.startswith("DIFFERS") and " labels " in v, v


def test_the_drawing_order_does_not_count(tmp_path):
    """The same shapes inserted in reverse order into a fresh layout: the same fingerprint."""
    name = "irqsync_dff_x1"
    ly, c = _read(name, tmp_path)
    ly2 = db.Layout()
    ly2.dbu = ly.dbu
    c2 = ly2.create_cell(c.name)
    for li in reversed(ly.layer_indexes()):
        dst = c2.shapes(ly2.layer(ly.get_info(li)))
        for s in reversed(list(c.shapes(li).each())):
            dst.insert(s)
    assert F.fingerprint(ly2, c2) == F.fingerprint(ly, c)


def test_an_empty_cell_differs():
    ly = db.Layout()
    ly.layer(1, 0)
    name = "irqsync_dff_x1"
    v = F.compare({name: F.fingerprint(ly, ly.create_cell(name))})[name]
    assert v.startswith("DIFFERS"), v


def test_a_cell_that_does_not_build_fails(monkeypatch, tmp_path, capsys):
    """The double-height cell refuses to draw (tests/planted/generator.no_channels): the compare
    names it and fails, and --write writes nothing."""
    name = "irqsync_sync3r_x1_dh"
    shutil.copy(F.FOLDER / f"{name}.txt", tmp_path)
    monkeypatch.setattr(DH.DoubleHeight, "_channels", generator.no_channels)
    assert F.main(["--dir", str(tmp_path), name]) == 1
    assert f"{name}" in capsys.readouterr().out.split("DIFFERS does not build")[0]
    assert F.main(["--write", "--dir", str(tmp_path / "w"), name]) == 2
    assert not (tmp_path / "w").exists()


def test_a_missing_file_fails(tmp_path):
    name = "irqsync_tap"
    assert F.compare({name: F.build(name)}, tmp_path)[name].startswith("MISSING")
    assert F.main(["--dir", str(tmp_path), name]) == 1
    assert F.main(["--write", "--dir", str(tmp_path), name]) == 0
    assert F.main(["--dir", str(tmp_path), name]) == 0


def _garble(text: str, how: str) -> bytes:
    lines = text.splitlines(keepends=True)
    if how == "empty":
        return b""
    if how == "digest digit":
        i = text.index("sha256 ") + len("sha256 ")
        return (text[:i] + ("1" if text[i] == "0" else "0") + text[i + 1:]).encode()
    if how == "last line dropped":
        return "".join(lines[:-1]).encode()
    if how == "two lines swapped":
        return "".join(lines[:1] + lines[2:3] + lines[1:2] + lines[3:]).encode()
    if how == "not text":
        return b"\xff\xfe" + text.encode()
    raise ValueError(how)


@pytest.mark.parametrize("how", ["empty", "digest digit", "last line dropped", "two lines swapped", "not text"])
def test_a_garbled_file_fails(how, tmp_path):
    name = "irqsync_fill_2"
    shutil.copy(F.FOLDER / f"{name}.txt", tmp_path)
    got = {name: F.build(name)}
    assert F.compare(got, tmp_path) == {name: F.SAME}
    (tmp_path / f"{name}.txt").write_bytes(_garble(got[name], how))
    v = F.compare(got, tmp_path)[name]
    assert v.startswith("DIFFERS"), v


def test_a_file_of_no_cell_is_stale(tmp_path):
    name = "irqsync_fill_1"
    shutil.copy(F.FOLDER / f"{name}.txt", tmp_path)
    (tmp_path / "irqsync_gone.txt").write_text("cell irqsync_gone dbu 0.001 bbox -\n")
    v = F.compare({name: F.build(name)}, tmp_path, whole=True)
    assert v[name] == F.SAME and v["irqsync_gone"].startswith("STALE"), v
