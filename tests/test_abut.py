"""The abutment array's plan (irqsync/verify/abut.py), without a deck run: which seams its rows
hold, which kit cells it takes as neighbours, and how a marker finds the cells it touches.
tests/test_signoff.py::test_drc_sheet runs the kit's DRC on it, with a planted copy."""
from __future__ import annotations

import itertools

import klayout.db as db
import pytest

from irqsync.kit import edges as E
from irqsync.kit import rules
from irqsync.verify import abut
from planted import kit_tree

A, B = ("R0", "MY"), ("MX", "R180")


def _seams(row):
    """(left placement, right placement) of every abutted pair in a row."""
    return [(row[i], row[i + 1]) for i in range(len(row) - 1)]


@pytest.mark.parametrize("flipped", [False, True])
def test_kit_row_puts_every_orientation_beside_both_of_the_neighbours(flipped):
    row = abut.kit_row("X", "K", flipped)
    got = set()
    for l, r in _seams(row):
        if l[0] == "X":
            got.add((l[1], "right", r[1]))
        else:
            got.add((r[1], "left", l[1]))
    orients = B if flipped else A
    assert got == set(itertools.product(orients, ("left", "right"), orients))
    assert row[0][0] == row[-1][0] == "K"


def test_tall_rows_hold_every_orientation_in_both_rows_aligned():
    lower, upper = abut.tall_kit_rows("D", "K")
    assert len(lower) == len(upper)
    assert all((a[0] == "K") == (b[0] == "K") for a, b in zip(lower, upper))
    assert {o for n, o in lower if n == "D"} == {"R0", "MY", "MX", "R180"}
    for row, orients in ((lower, A), (upper, B)):
        ks = {k[1] for k in row if k[0] == "K"}
        assert ks == set(orients)
    seen = {(d[1], side, k[1]) for i, d in enumerate(lower) if d[0] == "D"
            for side, k in (("left", lower[i - 1]), ("right", lower[i + 1]))}
    assert seen == set(itertools.product(("R0", "MY", "MX", "R180"), ("left", "right"), A))


@pytest.mark.parametrize("cells", [["a"], ["a", "b"], ["c", "a", "b"], [f"x{i}" for i in range(7)]])
def test_seam_chains_meet_every_pair_of_edges_once(cells):
    chains = abut.seam_chains(cells)
    seams = [abut.seam(a, b) for c in chains for a, b in _seams(c)]
    ends = [(c, s) for c in sorted(cells) for s in "LR"]
    want = {tuple(sorted((e, f))) for i, e in enumerate(ends) for f in ends[i:]}
    assert sorted(seams) == sorted(want)                  # each once, none missing
    assert all(o in A for c in chains for _, o in c)


def test_seam_of_a_mirrored_pair():
    assert abut.seam(("a", "R0"), ("a", "MY")) == (("a", "R"), ("a", "R"))
    assert abut.seam(("a", "MY"), ("a", "R0")) == (("a", "L"), ("a", "L"))
    assert abut.seam(("a", "R0"), ("b", "R0")) == (("a", "R"), ("b", "L"))


def test_cut_keeps_every_seam():
    chain = [(f"c{i}", "R0") for i in range(10)]
    rows = abut.cut(chain, lambda n: 30.0, limit=100.0)
    assert len(rows) > 1
    assert [s for r in rows for s in _seams(r)] == _seams(chain)


def test_physical_cells_by_class_or_no_input():
    assert abut.is_physical("CORE SPACER", frozenset())
    assert abut.is_physical("CORE ANTENNACELL", frozenset({"INPUT"}))
    assert abut.is_physical("CORE", frozenset({"OUTPUT"}))          # a tie
    assert not abut.is_physical("CORE", frozenset({"INPUT", "OUTPUT"}))
    assert not abut.is_physical("BLOCK", frozenset())


def test_neighbours_are_every_physical_kit_cell_and_the_scan_s_extremes():
    n = abut.neighbours()
    macros = abut.kit_macros()
    phys = {m for m, (cls, dirs) in macros.items() if abut.is_physical(cls, dirs)}
    assert phys <= set(n)
    assert {"SPACER", "ANTENNACELL"} <= {macros[m][0].split()[-1] for m in phys}
    assert any(macros[m][1] == frozenset({"OUTPUT"}) for m in phys)      # the ties
    lim = E.limits()
    for lay, sides in E.kit_scan().items():
        for least in sides.values():
            near = least is not None and (lay not in lim or least.distance < lim[lay].space)
            assert not near or least.cell in n, (lay, least)
    assert {"GatPoly", "Activ", "Metal1"} <= {lay for lay in lim if any(
        v.distance < lim[lay].space for v in E.kit_scan()[lay].values())}     # the sample is no empty rule
    assert len(n) == len(set(n))


def test_a_garbled_kit_lef_is_an_error(tmp_path, monkeypatch):
    lef = "libs.ref/sg13g2_stdcell/lef/sg13g2_stdcell.lef"
    monkeypatch.setenv("PDK_ROOT", str(kit_tree.kit_copy(tmp_path, {lef: "garbage\n"})))
    with pytest.raises(rules.KitError, match="no MACRO"):
        abut.kit_macros()


def test_a_marker_finds_the_cells_it_touches():
    h = 3.78
    ps = abut.Placements([abut.Placed("a", "R0", db.DBox(0, 0, 2, h)),
                          abut.Placed("b", "MY", db.DBox(2, 0, 3, h)),
                          abut.Placed("c", "MX", db.DBox(0, h, 3, 2 * h))], h)
    assert ps.involved(db.DBox(1.9, 1, 2.1, 2)) == {"a", "b"}           # across a seam
    assert ps.involved(db.DBox(0.5, 1, 0.6, 2)) == {"a"}
    assert ps.involved(db.DBox(2.5, h - 0.1, 2.6, h + 0.1)) == {"b", "c"}  # across a rail
    assert ps.involved(db.DBox(10, 1, 11, 2)) == set()


def test_placement_orientations(tmp_path):
    """A cell with a mark by its right edge and its VSS side at y=0, placed as a placer would: R0
    and MY on an even row, MX and R180 on the odd row above (rails shared: VSS at its top)."""
    ly = db.Layout()
    ly.dbu = 0.001
    c = ly.create_cell("irqsync_t")
    c.shapes(ly.layer(*rules.layer("prBoundary", "boundary"))).insert(db.DBox(0, 0, 2, 3.78))
    mark = ly.layer(*rules.layer("Metal1"))
    c.shapes(mark).insert(db.DBox(1.8, 0.5, 1.9, 0.6))                   # right edge, near VSS
    ly.write(str(tmp_path / "t.gds"))
    lib = abut.Library({"irqsync_t": tmp_path / "t.gds"})
    top = lib.ly.create_cell("top")
    got = {}
    for o, r in (("R0", 0), ("MY", 0), ("MX", 1), ("R180", 1)):
        t = lib.ly.create_cell(f"top_{o}")
        p = lib.place(t, "irqsync_t", o, 10.0, r)
        box = t.dbbox_per_layer(lib.ly.layer(*rules.layer("Metal1")))
        got[o] = (round(box.left - p.box.left, 3), round(box.bottom - p.box.bottom, 3), p.box)
    h = 3.78
    assert got["R0"][:2] == (1.8, 0.5) and got["MY"][:2] == (0.1, 0.5)
    assert got["MX"][:2] == (1.8, round(h - 0.6, 3)) and got["R180"][:2] == (0.1, round(h - 0.6, 3))
    assert got["R0"][2] == db.DBox(10, 0, 12, h) and got["MX"][2] == db.DBox(10, h, 12, 2 * h)
    with pytest.raises(ValueError):
        lib.place(top, "irqsync_t", "MX", 0.0, 0)                        # a flipped cell on an even row


# ------------------------------------------------------------------------------ the sheet in parts
@pytest.mark.parametrize("count", [1, 2, 3, 5])
def test_parts_own_every_pair_once_and_hold_their_neighbours(count):
    from irqsync.verify import drc
    weights = [18] * 40 + [4] * 17 + [30] * 6
    parts = drc.split(weights, count)
    assert len(parts) == count
    owned = [i for p in parts for i in p.own]
    assert owned == list(range(len(weights)))                      # each once, in order
    for p in parts:
        lo, hi = max(p.own.start - 1, 0), min(p.own.stop + 1, len(weights))
        assert p.placed == range(lo, hi), p                        # a neighbour pair on each side
    share = [sum(weights[i] for i in p.own) for p in parts]
    assert max(share) - min(share) <= 2 * max(weights), share      # near equal weight


def test_parts_refuse_none_and_leave_spare_ones_empty():
    from irqsync.verify import drc
    with pytest.raises(ValueError):
        drc.split([1, 2], 0)
    parts = drc.split([5], 3)
    assert [len(p.own) for p in parts] == [1, 0, 0] and not parts[1].placed


def test_a_part_judges_what_touches_its_own_rows():
    """A marker inside a neighbour pair belongs to the neighbour's part; one at the row the two
    share, or anywhere in the own rows, or outside the array (the cells alone), is judged."""
    from irqsync.verify import drc
    regions = {drc.ARRAY: db.DBox(-2.5, -2.5, 100, 32), drc.OWN: db.DBox(-2.5, 7.56, 100, 15.12)}
    at = lambda y0, y1: [db.DBox(10, y0, 11, y1)]      # noqa: E731
    assert drc.judged(at(8, 9), regions) and drc.judged(at(15.0, 15.12), regions)
    assert drc.judged(at(15.12, 15.3), regions)                     # at the shared row edge
    assert not drc.judged(at(2, 3), regions) and not drc.judged(at(20, 21), regions)
    assert drc.judged([db.DBox(10, -40, 11, -39)], regions)         # a cell alone, below the array
    assert drc.judged(at(2, 3), {drc.ARRAY: regions[drc.ARRAY]})    # the whole sheet judges all
