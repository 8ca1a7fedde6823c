"""The run's store (tests/runstore.py): a result is made once per run however many workers ask, a
failure is served again as a failure, and an extraction is keyed by the GDS's content, so a damaged
copy under the cell's own name is never served the clean netlist.

Each test works on a store of its own (never the run's shared one), so what it counts is its own."""
from __future__ import annotations

import multiprocessing
import shutil

import pytest

from conftest import require
from irqsync.kit import rules
from irqsync.paths import gds_path
from planted import gds_edit, layout
from runstore import RunStore, StoredFailure, extracted, safe

CELL = "irqsync_sync2r_x1"


def test_made_once_and_served_to_every_caller(tmp_path):
    s, calls = RunStore(tmp_path), []
    make = lambda folder: calls.append(folder) or {"v": len(calls)}   # noqa: E731
    assert s.once("a/b", make) == {"v": 1} and s.once("a/b", make) == {"v": 1}
    assert s.once("a/c", make) == {"v": 2} and len(calls) == 2 and s.made == ["a/b", "a/c"]
    assert RunStore(tmp_path).once("a/b", make) == {"v": 1}      # another process's view of the run


def test_a_failure_is_served_as_a_failure(tmp_path):
    s = RunStore(tmp_path)

    def boom(folder):
        raise RuntimeError("magic said no")
    with pytest.raises(RuntimeError, match="magic said no"):
        s.once("x", boom)
    with pytest.raises(StoredFailure, match="magic said no"):
        s.once("x", lambda folder: 1)                   # never read as a value, never made again


def _count_into(args) -> int:
    """One worker's ask: the making leaves a mark of its own and returns how many marks there are."""
    root, marks = args

    def make(folder):
        (marks / str(multiprocessing.current_process().pid)).touch()
        return len(list(marks.iterdir()))
    return RunStore(root).once("slow", make)


def test_workers_asking_at_once_make_it_once(tmp_path):
    marks = tmp_path / "marks"
    marks.mkdir()
    with multiprocessing.get_context("spawn").Pool(4) as pool:
        got = pool.map(_count_into, [(tmp_path / "store", marks)] * 8)
    assert got == [1] * 8 and len(list(marks.iterdir())) == 1


@pytest.mark.parametrize("key", ["", "/", "a/../b", "."])
def test_a_bad_key_is_refused(key):
    with pytest.raises(ValueError):
        safe(key)


def netlist_lines(text: str) -> list[str]:
    """A Magic netlist's lines in an order-free form: its sorted lines, each capacitor as its two
    nodes in sorted order and its value (Magic numbers and orders its capacitors differently from
    run to run on the same layout)."""
    out = []
    for line in text.splitlines():
        f = line.split()
        if len(f) == 4 and f[0][0] in "Cc":
            line = " ".join(["C", *sorted(f[1:3]), f[3]])
        out.append(line)
    return sorted(out)


def test_extraction_keyed_by_the_gds_content(tmp_path):
    """The built GDS and a byte copy elsewhere share one extraction; a copy with one Metal1 shape
    moved by one manufacturing grid, under the same cell name, gets an extraction of its own in its
    own folder, whose netlist differs beyond the order of its lines. (A move of one database unit,
    below the grid, reads into Magic as the same layout.)"""
    require("magic")
    s = RunStore(tmp_path / "store")
    clean = extracted(s, CELL)
    copy = tmp_path / "copy" / f"{CELL}.gds"
    copy.parent.mkdir()
    shutil.copy(gds_path(CELL), copy)
    assert extracted(s, CELL, copy) == clean and len(s.made) == 1, s.made
    bad, _ = layout.damaged_gds(gds_path(CELL), tmp_path / f"{CELL}.gds", lambda ly, c: gds_edit.move_one_shape(
        ly, c, "Metal1", dx=round(rules.grid() / ly.dbu)))
    damaged = extracted(s, CELL, bad)
    assert len(s.made) == 2 and damaged.parent != clean.parent, s.made
    assert netlist_lines(damaged.read_text()) != netlist_lines(clean.read_text()), (damaged, clean)
    assert extracted(s, CELL, bad) == damaged and len(s.made) == 2, s.made


def test_netlist_lines_ignore_the_order_and_keep_the_values():
    a = "* x\n.subckt c A B\nC0 A B 1f\nC1 B VSS 2f\n.ends\n"
    assert netlist_lines(a) == netlist_lines("* x\n.subckt c A B\nC0 B VSS 2f\nC1 B A 1f\n.ends\n")
    assert netlist_lines(a) != netlist_lines("* x\n.subckt c A B\nC0 A B 1f\nC1 B VSS 2.1f\n.ends\n")
