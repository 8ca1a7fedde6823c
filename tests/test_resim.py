"""Every characterised cell's Liberty re-simulated at fixed points (irqsync/verify/resim.py): every
arc at every corner, at one (slew, load) point between the index points, on a fresh Magic
extraction; the delay and the output transition each within 10 % of the tables' interpolation.
A Liberty with a table halved fails the same comparison, and a value just past the limit on
either side fails where one just inside passes.
"""
from __future__ import annotations

import pytest

from planted import liberty_text as damage
from irqsync.verify import resim as R
from runstore import extracted

LIBS = R.timing_libs()
CORNERS = ("typ", "slow", "fast")


def test_every_cell_has_its_three_corners():
    assert "irqsync_dff_x1" in LIBS, f"no timing Liberty found: {LIBS}"
    for cell, libs in LIBS.items():
        assert sorted(lib.stem.split("__")[1].split("_")[0] for lib in libs) == sorted(CORNERS), cell


@pytest.mark.parametrize("cell", sorted(LIBS))
def test_resimulated_arcs_match_liberty(cell, store):
    verdicts = R.check(cell, LIBS[cell], extracted(store, cell))
    for v, _ in verdicts:
        print(v.line())
    arcs = {(v.point.arc.corner, v.point.arc.label.rsplit(" ", 2)[0]) for v, _ in verdicts}
    assert {c for c, _ in arcs} == set(CORNERS) and len(verdicts) >= 2 * 3 * 2, arcs
    bad = [v.line() for v, _ in verdicts if not v.ok]
    assert not bad, "\n".join(bad)


def test_fixed_points_lie_between_index_points_and_never_change():
    pts = R.fixed_points(LIBS["irqsync_sync2r_x1"])
    assert pts == R.fixed_points(LIBS["irqsync_sync2r_x1"])
    assert {p.arc.table for p in pts} == set(R.DELAYS)
    assert {p.arc.kind for p in pts} == {"rising_edge", "clear"}
    for p in pts:
        assert p.arc.slews[0] < p.slew < p.arc.slews[-1] and p.slew not in p.arc.slews
        assert p.arc.loads[0] < p.load < p.arc.loads[-1] and p.load not in p.arc.loads
        assert R.partner(p).arc.table == p.arc.table.replace("cell_", "") + "_transition"


def _typ_point(table: str) -> R.Point:
    """irqsync_dff_x1's fixed typ point of TABLE (a transition: its delay table's run)."""
    delay = "cell_" + table.split("_")[0] if table in R.TRANSITIONS else table
    p = next(q for q in R.fixed_points(LIBS["irqsync_dff_x1"], (delay,)) if q.arc.corner == "typ")
    return p if table in R.DELAYS else R.partner(p)


@pytest.mark.parametrize("table", R.DELAYS + R.TRANSITIONS)
def test_halved_liberty_table_is_caught(table):
    """Damage: the table's values halved in a copy of the Liberty text. A simulated value equal to
    the committed table's passes; against the halved copy the same value fails."""
    p = _typ_point(table)
    a = p.arc
    assert a.table == table
    good = R.judge(p, R.judge(p, 1.0).table)
    bad = R.judge(p, good.sim, damage.halve_liberty_delay(a.lib.read_text(), a.pin, a.related, a.table))
    assert bad.table == pytest.approx(good.table / 2, rel=1e-3)
    assert good.ok and not bad.ok, bad.line()


@pytest.mark.parametrize("side", [1, -1])
def test_limit_both_sides(side):
    """A simulated value 0.99 x TOL from the table passes, 1.01 x TOL fails, above and below."""
    p = _typ_point("cell_rise")
    table = R.judge(p, 1.0).table
    for frac, ok in ((0.99, True), (1.01, False)):
        v = R.judge(p, table * (1 + side * frac * R.TOL))
        assert v.error == pytest.approx(side * frac * R.TOL, rel=1e-9)
        assert v.ok is ok, (side, frac, v.line())


def test_interpolation_hits_the_table_and_lies_between():
    arc = next(a for libs in LIBS.values() for a in R.arcs(libs[0]))
    for i, s in enumerate(arc.slews):
        for j, c in enumerate(arc.loads):
            assert arc.interpolate(s, c) == pytest.approx(arc.values[i][j], rel=1e-12)
    mid = arc.interpolate(R.along(arc.slews, 0.25), R.along(arc.loads, 0.25))
    assert min(map(min, arc.values)) < mid < max(map(max, arc.values))


def test_unknown_cell_is_one_line_exit_2(capsys):
    assert R.main(["nokit_cell"]) == 2
    err = capsys.readouterr().err.strip().splitlines()
    assert len(err) == 1 and "nokit_cell" in err[0]


def test_one_point_off_among_every_corner_and_arc_is_named():
    """Every fixed point of a cell judged against its own table value passes; one of them moved 1.01
    x TOL is the only one that fails, whichever it is (first, middle, last)."""
    pts = R.fixed_points(LIBS["irqsync_sync2r_x1"]) + [R.partner(p) for p in R.fixed_points(LIBS["irqsync_sync2r_x1"])]
    exact = {p: R.judge(p, 1.0).table for p in pts}
    assert all(R.judge(p, v).ok for p, v in exact.items())
    for off in (pts[0], pts[len(pts) // 2], pts[-1]):
        sims = {**exact, off: exact[off] * (1 + 1.01 * R.TOL)}
        assert [p for p in pts if not R.judge(p, sims[p]).ok] == [off]
