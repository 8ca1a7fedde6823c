"""The order a test run hands work out in (tests/conftest.py): the committed table of seconds per
test is read whole or refused, and the longest units go first, most first, a group as one unit."""
from __future__ import annotations

from dataclasses import dataclass

import pytest

import conftest as C


@dataclass
class Item:
    nodeid: str
    group: str | None = None
    reads_parts: bool = False

    def get_closest_marker(self, name):
        if name == "reads_parts":
            return pytest.mark.reads_parts.mark if self.reads_parts else None
        return pytest.mark.xdist_group(self.group).mark if self.group and name == "xdist_group" else None


def ids(items) -> list[str]:
    return [i.nodeid for i in items]


def test_the_longest_unit_goes_first_in_either_order():
    for a, b in ((30.0, 20.0), (20.0, 30.0)):
        items = [Item("m::short"), Item("m::a"), Item("m::b")]
        got = ids(C.longest_first(items, {"m::a": a, "m::b": b, "m::short": 1.0}))
        assert got == (["m::a", "m::b", "m::short"] if a > b else ["m::b", "m::a", "m::short"])


def test_a_group_weighs_its_tests_together_and_keeps_its_order():
    items = [Item("m::x"), Item("g::1", "g"), Item("m::y"), Item("g::2", "g")]
    got = ids(C.longest_first(items, {"m::x": 15.0, "m::y": 12.0, "g::1": 8.0, "g::2": 8.0}))
    assert got == ["g::1", "g::2", "m::x", "m::y"]


def test_short_tests_keep_the_collection_order():
    items = [Item(f"m::{k}") for k in "dcba"]
    secs = {"m::a": C.LONG_S - 0.1, "m::b": 0.5, "m::c": C.LONG_S}
    assert ids(C.longest_first(items, secs)) == ["m::c", "m::d", "m::b", "m::a"]


def test_a_test_that_reads_parts_goes_last_whatever_its_seconds():
    items = [Item("m::judge", reads_parts=True), Item("m::part"), Item("m::short")]
    got = ids(C.longest_first(items, {"m::judge": 500.0, "m::part": 100.0}))
    assert got == ["m::part", "m::short", "m::judge"]


def test_seconds_table_read_and_garbled_lines_refused():
    assert C.read_seconds("# head\n\n12.5\ttests/t.py::a[x y]\n") == {"tests/t.py::a[x y]": 12.5}
    for bad in ("12.5 tests/t.py::a\n", "x\ttests/t.py::a\n", "12.5\t\n"):
        with pytest.raises(ValueError, match="seconds.tsv:1"):
            C.read_seconds(bad)


def test_committed_table_names_tests_that_exist():
    """Every id of the committed table names a test file and a test function in it (a stale row
    orders nothing; make ci-seconds writes the table anew)."""
    table = C.read_seconds(C.SECONDS.read_text())
    assert table, f"{C.SECONDS} names no test"
    root = C.SECONDS.parents[3]
    stale = []
    for nodeid in table:
        path, _, name = nodeid.partition("::")
        f = root / path
        if not f.is_file() or f"def {name.split('[')[0]}(" not in f.read_text():
            stale.append(nodeid)
    assert not stale, f"{C.SECONDS}: no such test (make ci-seconds): {stale[:10]}"
