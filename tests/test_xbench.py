"""The independent bench in CI: its fixed list's committed report (irqsync_xbench/fixed.py,
reports/xbench/), the same on every commit.

- the report holds every clocked cell at every corner, each file made for the committed Liberty
  (sha256), its points exactly the fixed list of that Liberty, each verdict the judge's again, and
  every point outside tolerance on reports/not_met.md;
- a fixed subset of its points is simulated again for every cell on a fresh extraction
  (``subset``: an arc at typ, a leakage state at every corner) and must give the report's
  number and verdict (a FAIL there is a listed miss, which the first check holds);
- the damage "a max taken for a min" built from the report's best and worst conditions fails
  where the undamaged entry passes, for every worst-over-conditions point whose spread the
  tolerance can see;
- the report checker itself fails on a removed, garbled or stale report, a missing point, a
  verdict the judge does not give, and an unlisted miss; a value just inside its limit passes.
The simulation-free side of the bench (reader, tolerances, other damages) is
tests/test_xbench_liberty.py.
"""
from __future__ import annotations

import math
import shutil
from dataclasses import replace
from pathlib import Path

import pytest

from conftest import require
from irqsync.paths import ROOT
from runstore import extracted
from irqsync_xbench import compare as C
from planted import liberty_text as LD
from planted import report_text
from irqsync_xbench import fixed as F
from irqsync_xbench import liberty as L
from irqsync_xbench.__main__ import CORNERS, clocked_cells, lib_of

CELLS = clocked_cells()
PAIRS = [(c, k, lib_of(c, k)) for c in CELLS for k in CORNERS]
# re-simulated for every cell: at typ the first output's CLK arc at its fixed point (delay,
# transition and energy come from one run) and at every corner the first leakage state: an arc
# run and a DC run, the two cost classes cheap enough for every cell in CI (the searches and the
# pin runs are the report's alone; make xbench remakes it)
ARC = ("delay", "transition", "internal_power")
ARC_CORNER = "typ"
# the report's simulated value against a new run of the same bench: Magic's extraction changes a
# last printed digit now and then (irqsync/char/record.py: 1.9e-4 relative on a transition)
REPRODUCE = 2e-3


def subset(cell: str, corner: str) -> list[L.Point]:
    lib = lib_of(cell, corner)
    pts = F.fixed_points(lib, cell)
    m = L.cell_model(lib, cell)
    arc = [p for p in pts if p.pin == sorted(m.outputs)[0] and p.related == m.clock and p.kind in ARC]
    edge = sorted({p.edge for p in arc})[0]
    leak = [p for p in pts if p.kind == "leakage_power"][:1]
    return ([p for p in arc if p.edge == edge] if corner == ARC_CORNER else []) + leak


def test_report_holds_every_cell_and_corner():
    problems, misses = F.check(PAIRS)
    for m in misses:
        print(f"listed miss: {m}")
    assert not problems, "\n".join(problems[:40])
    assert len(list(F.REPORT_DIR.glob("*__*.md"))) == len(PAIRS)


def test_summary_lists_every_report():
    text = F.SUMMARY.read_text()
    for cell, corner, lib in PAIRS:
        assert f"| {cell} | {corner} |" in text and f"`{F.liberty_hash(lib)[:16]}`" in text, (cell, corner)


@pytest.mark.parametrize("cell", CELLS)
def test_fixed_subset_simulates_to_the_report(cell, tmp_path, store):
    require("magic")
    require("ngspice")
    net = extracted(store, cell)
    bad = []
    for corner in CORNERS:
        stored = {s.label: s for s in F.read(F.report_path(cell, corner)).rows}
        for p in subset(cell, corner):
            row = F.measure(p, net, tmp_path)
            s = stored[p.label()]
            print(row.verdict.text)
            same = (row.simulated is not None and s.simulated is not None and
                    abs(row.simulated - s.simulated) <= REPRODUCE * abs(s.simulated) + 1e-21)
            if not (same and ("OK" if row.verdict.ok else "FAIL") == s.verdict):
                bad.append(f"{corner} {p.label()}: report {s.simulated!r} {s.verdict}, again {row.verdict.text} {row.note}")
    assert not bad, "\n".join(bad)


def test_subset_has_an_arc_and_a_leakage_state_of_every_cell():
    for cell, corner, _ in PAIRS:
        kinds = {p.kind for p in subset(cell, corner)}
        assert kinds == (set(ARC) if corner == ARC_CORNER else set()) | {"leakage_power"}, (cell, corner, kinds)


# ----------------------------------------------------------------------------- max taken for min

def _worst_points(cell: str, corner: str):
    lib = lib_of(cell, corner)
    pts = {p.label(): p for p in F.fixed_points(lib, cell)}
    for s in F.read(F.report_path(cell, corner)).rows:
        per = F.conditions_of(s)
        if per and s.verdict == "OK":         # a FAIL is a listed miss (the report check holds it)
            yield pts[s.label], s, per


# Cell-corners whose every passing worst-over-conditions entry lies within twice its limit of its
# best condition (the Cells v2 flops: D reaches one inverter's gate, so its capacitance hardly moves
# with the state; dff_x1 typ: D 2.34 / 2.28 fF, 0.62 limits, CLK min_pulse_width fall 211.7 / 187.3
# ps, 1.57 limits): a best case written in place of the worst is below the check's resolution there
# (the not-met list). dff_x1 slow has one (CLK min_pulse_width rise, 3.04 limits) and is checked.
FLAT = {("irqsync_dff_x1", "typ"), ("irqsync_dff_x1", "fast"),
        ("irqsync_dff_x2", "typ"), ("irqsync_dff_x2", "slow"), ("irqsync_dff_x2", "fast")}


@pytest.mark.parametrize("cell", CELLS)
def test_max_for_min_from_the_report_fails(cell):
    """At every corner, every worst-over-conditions point that passes and whose best condition lies
    more than twice its limit below the worst: the Liberty with the best case written there fails
    against the report's worst, the committed one passes. Each pair has at least one such point (the data or
    clock pin's capacitance, the async arc), but for the FLAT cell-corners, which must have none."""
    for corner in CORNERS:
        seen = 0
        for p, s, per in _worst_points(cell, corner):
            worst, best = max(per.values()), min(per.values())
            if worst - best <= 2 * C.TOLERANCE[p.kind].limit(worst):
                continue
            seen += 1
            text = L.read_text(p.lib)
            assert C.rejudge(text, p, worst).ok, (corner, p.label())
            assert not C.rejudge(LD.max_for_min(text, p, per), p, worst).ok, (corner, p.label())
        if (cell, corner) in FLAT:
            assert not seen, f"{cell} {corner}: {seen} points the tolerance tells apart: take it out of FLAT"
        else:
            assert seen, f"{cell} {corner}: no worst-over-conditions point the tolerance can tell apart"


def test_conditions_are_the_ones_compare_damages():
    """simulate measures per condition exactly the entries compare.max_for_min damages."""
    from irqsync_xbench import simulate as S
    for cell, corner, lib in PAIRS:
        for p in F.fixed_points(lib, cell):
            m = L.cell_model(p.lib, cell)
            assert (S.per_condition(p, m) is not None) == C.worst_over_conditions(p, m), p.label()


# ----------------------------------------------------------------------------- the fixed list itself

def test_fixed_list_is_one_point_per_entry_at_its_kinds_position():
    lib = lib_of("irqsync_sync2r_x1", "typ")
    pts = L.points(lib)
    fx = F.fixed(pts)
    assert len(fx) == len({p.key for p in fx}) and {p.key for p in fx} == {p.key for p in pts}
    m = L.cell_model(lib)
    for p in fx:
        ats = [q.at for q in pts if q.key == p.key]
        assert p.at == (min(ats) if C.worst_over_conditions(p, m) else max(ats)), p.label()
    assert {(p.key, p.at) for p in F.fixed(pts[::-1])} == {(p.key, p.at) for p in fx}


def test_fixed_takes_first_and_last_in_either_order():
    """min and max of the index position, on a two-point entry given in both orders."""
    lib = lib_of("irqsync_sync2r_x1", "typ")
    pts = L.points(lib)
    key = next(p.key for p in pts if p.kind == "min_pulse_width")
    two = [p for p in pts if p.key == key]
    assert len(two) >= 2
    assert {p.at for p in F.fixed(two)} == {min(p.at for p in two)}
    assert {p.at for p in F.fixed(two[::-1])} == {min(p.at for p in two)}
    delay = [p for p in pts if p.kind == "delay" and p.related == "CLK"]
    one_key = [p for p in delay if p.key == delay[0].key]
    assert {p.at for p in F.fixed(one_key)} == {max(p.at for p in one_key)}
    assert {p.at for p in F.fixed(one_key[::-1])} == {max(p.at for p in one_key)}


def test_best_and_worst_conditions_in_either_order(monkeypatch, tmp_path):
    """measure() keeps the smallest as best and the largest as worst, whatever the order."""
    from irqsync_xbench import simulate as S
    p = next(q for q in F.fixed_points(lib_of("irqsync_sync2r_x1", "typ")) if q.kind == "capacitance")
    for per in ({"a": 1e-15, "b": 3e-15, "c": 2e-15}, {"c": 2e-15, "b": 3e-15, "a": 1e-15}):
        monkeypatch.setattr(S, "simulate_conditions", lambda *a, per=per, **k: per)
        r = F.measure(p, tmp_path / "n.spice", tmp_path)
        assert r.conditions == (3, "a", 1e-15, "b", 3e-15) and r.simulated == 3e-15


# ----------------------------------------------------------------------------- the checker on damaged copies

CELL, CORNER = "irqsync_dff_x1", "typ"


@pytest.fixture
def copy(tmp_path):
    """A copy of one pair's report and Liberty: (report dir, Liberty copy, not-met text)."""
    lib = tmp_path / lib_of(CELL, CORNER).name
    shutil.copy(lib_of(CELL, CORNER), lib)
    rd = tmp_path / "xbench"
    rd.mkdir()
    text = F.report_path(CELL, CORNER).read_text().replace(f"sha256: `{F.liberty_hash(lib_of(CELL, CORNER))}`",
                                                           f"sha256: `{F.liberty_hash(lib)}`")
    F.report_path(CELL, CORNER, rd).write_text(text)
    return rd, lib


def _check(rd, lib, notmet=""):
    return F.check_pair(CELL, CORNER, lib, F.report_path(CELL, CORNER, rd), notmet)


def _damage(rd, recipe, *args):
    """The report copy in RD with the planted RECIPE(text, *ARGS) (tests/planted/report_text.py)."""
    p = F.report_path(CELL, CORNER, rd)
    p.write_text(recipe(p.read_text(), *args))


def _delay_point(lib):
    return next(p for p in F.fixed_points(lib, CELL) if p.kind == "delay")


def test_checker_passes_the_undamaged_copy(copy):
    assert _check(*copy) == ([], [])


def test_checker_fails_removed_and_garbled_report(copy):
    rd, lib = copy
    p = F.report_path(CELL, CORNER, rd)
    _damage(rd, report_text.garble_verdict)
    assert _check(rd, lib)[0]
    _damage(rd, report_text.emptied)
    assert _check(rd, lib)[0]
    p.unlink()
    assert "no such report" in _check(rd, lib)[0][0]


def test_checker_fails_a_report_of_another_liberty(copy):
    """A Liberty delay halved after the report was made: the hash differs, and the judge fails it."""
    rd, lib = copy
    from planted import liberty_text as damage
    p = _delay_point(lib)
    lib.write_text(damage.halve_liberty_delay(lib.read_text(), p.pin, p.related, f"cell_{p.edge}"))
    problems, _ = _check(rd, lib)
    assert any("another Liberty" in x for x in problems), problems
    assert any("differs from the Liberty" in x or "judge says" in x for x in problems), problems


def test_checker_fails_a_missing_point(copy):
    rd, lib = copy
    _damage(rd, report_text.drop_point, _delay_point(lib).label())
    assert any("fixed point missing" in x for x in _check(rd, lib)[0])


def _moved(lib, frac: float, side: int) -> tuple[L.Point, float]:
    """The delay point and a simulated value FRAC of its limit away from the Liberty, on SIDE."""
    p = _delay_point(lib)
    tol = C.TOLERANCE["delay"]
    # value - sim = side x frac x limit(sim), limit(sim) = abs + rel x sim  ->  solve for sim
    sim = (p.value - side * frac * tol.abs) / (1 + side * frac * tol.rel)
    return p, sim


@pytest.mark.parametrize("side", [1, -1])
def test_checker_limit_both_sides(copy, side):
    """A stored simulated value just inside the limit passes (verdict OK); just past it with the
    verdict left OK the checker fails; written FAIL it fails unless reports/not_met.md lists it."""
    rd, lib = copy
    for frac, ok in ((0.99, True), (1.01, False)):
        p, sim = _moved(lib, frac, side)
        assert C.judge(p, sim).ok is ok
        _damage(rd, report_text.set_simulated, p.label(), F._num(sim))
        problems, misses = _check(rd, lib)
        if ok:
            assert problems == [] and misses == [], problems
        else:
            assert any("judge says" in x for x in problems), problems
            _damage(rd, report_text.verdict_fail, p.label())
            problems, _ = _check(rd, lib)
            assert any("not in reports/not_met.md" in x for x in problems), problems
            row = (f"| {F.MISS_FIGURE}: delay | {CELL} | {CORNER} | x | y | `{p.label()}` | 15 |")
            notmet = "| figure or gate | cell(s) | corner / condition | measured | target | how | issue |\n" \
                     "|---|---|---|---|---|---|---|\n" + row + "\n"
            problems, misses = _check(rd, lib, notmet)
            assert problems == [] and len(misses) == 1, problems
            other = report_text.other_corner(notmet, CORNER, "slow")
            assert _check(rd, lib, other)[0], "a row of another corner must not list it"


def test_one_pair_failing_among_many_is_named(tmp_path):
    """Three pairs, one of them with a stale hash: exactly that one is named."""
    rd = tmp_path / "xbench"
    rd.mkdir()
    pairs = [(c, CORNER, lib_of(c, CORNER)) for c in ("irqsync_dff_x1", "irqsync_dff_x2", "irqsync_sync2r_x1")]
    for c, k, _ in pairs:
        shutil.copy(F.report_path(c, k), F.report_path(c, k, rd))
    p = F.report_path("irqsync_dff_x2", CORNER, rd)
    p.write_text(report_text.stale_hash(p.read_text()))
    problems, _ = F.check(pairs, rd, F.NOT_MET)
    assert problems and all("irqsync_dff_x2" in x for x in problems), problems


def test_listed_needs_cell_corner_and_label():
    row = "| independent bench: leakage | irqsync_reqack_ack | slow, RESET_B high | a | b | `(cell) x` | 15 |"
    text = "| f | c | k | m | t | h | i |\n|---|---|---|---|---|---|---|\n" + row + "\n"
    assert F.listed(text, "irqsync_reqack_ack", "slow", "(cell) x")
    assert not F.listed(text, "irqsync_reqack_ack", "typ", "(cell) x")
    assert not F.listed(text, "irqsync_reqack_req", "slow", "(cell) x")
    assert not F.listed(text, "irqsync_reqack_ack", "slow", "(cell) y")
    assert not F.listed(report_text.listed_as_clock_to_q(text), "irqsync_reqack_ack", "slow", "(cell) x")


def test_row_round_trip():
    lib = lib_of(CELL, CORNER)
    p = next(q for q in F.fixed_points(lib, CELL) if q.kind == "constraint")
    for r in (F.Row(p, p.value * 1.01, 0.5), F.Row(p, p.value, math.inf), F.Row(p, None, note="BenchError: x"),
              F.Row(replace(p), p.value, None, (3, "a b=1", 1e-12, "c d=0", 2e-12))):
        line = F.row_line(r)
        head = "| " + " | ".join(F.COLUMNS) + " |\n|" + "---|" * len(F.COLUMNS) + "\n"
        text = f"# Independent bench, fixed list: {CELL} at {CORNER}\n\nLiberty: x\nsha256: `y`\nRun: z\n\n" + head + line + "\n"
        s = _read_text(text)
        assert s.label == p.label() and s.slope == r.slope and s.verdict == ("OK" if r.verdict.ok else "FAIL")
        assert (s.simulated is None) == (r.simulated is None)
        if r.conditions:
            assert F.conditions_of(s) == {"a b=1": 1e-12, "c d=0": 2e-12}


def _read_text(text: str) -> F.Stored:
    import tempfile
    with tempfile.TemporaryDirectory() as d:
        p = Path(d) / "r.md"
        p.write_text(text)
        (s,) = F.read(p).rows
    return s


def test_no_gate_reads_the_commit():
    """Nothing that gates takes the commit: only the release command (which tags HEAD) and the
    report writer (which names the run's commit) ask git for HEAD; no seed variable is left."""
    root = ROOT
    allowed = {root / "irqsync" / "release.py", root / "irqsync_xbench" / "fixed.py",
               Path(__file__).resolve()}
    for path in sorted(root.glob("tests/*.py")) + sorted(root.glob("irqsync/**/*.py")) + \
            sorted(root.glob("irqsync_xbench/*.py")):
        if path in allowed:
            continue
        text = path.read_text()
        for word in ("rev-parse", "_SEED", "head_seed"):
            assert word not in text, f"{path.relative_to(root)} holds {word!r}"
