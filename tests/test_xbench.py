"""The independent bench in CI (issue 15): the cell and the corner drawn from the commit hash, every
entry type of its Liberty there, one index point each (drawn from the same hash), simulated by
irqsync.verify.xbench.simulate and judged by compare.judge; and the damage "a max taken for a min"
made from the bench's own per-condition measurements, which must fail where the undamaged entry
passes. The simulation-free side (reader, tolerances, other damages, file-level checks) is
tests/test_xbench_liberty.py.

Replay a run's draw with IRQSYNC_XBENCH_SEED=<commit>."""
from __future__ import annotations

import pytest

from conftest import require
from irqsync.verify import pex
from irqsync.verify.xbench import compare as C
from irqsync.verify.xbench import liberty as L
from irqsync.verify.xbench import simulate as S
from irqsync.verify.xbench.__main__ import CORNERS, clocked_cells, lib_of
from irqsync.verify.xbench.figures import commit

SEED = commit()
CELL = C.draw_cell(clocked_cells(), SEED)
# Every entry type of one cell at one corner takes minutes of one core (measured at typ, one core:
# sync2r_x1 447-483 s, dff_x1 107-117 s), all three corners ~25 min: over the CI's budget for it.
# So a run checks one corner, drawn from the seed as the cell is (each commit another pair); True
# checks all three.
EVERY_CORNER = False
RUN_CORNERS = CORNERS if EVERY_CORNER else (C.draw_cell(list(CORNERS), f"{SEED}|corner"),)
POINTS = [p for corner in RUN_CORNERS for p in L.draw(L.points(lib_of(CELL, corner)), SEED)]


def _worst_cases() -> list[L.Point]:
    """Entries at the (first) run corner whose conditions differ by far more than the tolerance, so
    the damage must show: plain capacitance of the data pin (CLK high vs low: 4 vs 42 fF on
    sync2r_x1 typ; the clock's on a cell without data: 2.3 vs 3.0 fF on rstsync2_l), the async
    arc's delay (CLK high vs low: 378 vs 422 ps) and the async pin's pulse (228 vs 299 ps). Each at
    its table's first point (fastest slew, smallest load): at slow slews the slow internal ramp
    hides the clock level (rstsync2_h fast, 0.4 ns: 3.9 ps apart) and every pulse is one whole
    ramp, the definition's floor. Not CLK's pulses: a new 1 and a new 0 differ by 1-10 ps there,
    inside the tolerance. The other corners' spread is alike (sync2r_x1 slow / fast: 28 / 48 fF,
    58 / 31 ps, 103 / 45 ps)."""
    m = L.cell_model(lib_of(CELL, RUN_CORNERS[0]))
    here = [p for p in POINTS if p.corner == RUN_CORNERS[0]]
    pin = (m.data_pins or (m.clock,))[0]
    want = [dict(kind="capacitance", pin=pin, edge=None), dict(kind="delay", related=m.async_pin),
            dict(kind="min_pulse_width", pin=m.async_pin)]
    found = [next((p for p in here if all(getattr(p, k) == v for k, v in w.items())), None) for w in want]
    return [L.find(L.points(p.lib), p.key, (0,) * len(p.at)) for p in found if p is not None]


WORST = _worst_cases()


def _ids(p: L.Point) -> str:
    return f"{p.corner}-{p.label()}".replace(" ", "_")


def _group(p: L.Point) -> str | None:
    """The xdist worker group of P: entries one per-process cache of simulate serves run on one
    worker (an input pin's charge and energy runs: its capacitances, internal power and
    max_transition; a damage point's entry and damage tests)."""
    if p.kind in ("capacitance", "max_transition") or (p.kind == "internal_power" and p.related is None):
        return f"xbench-{p.corner}-{p.pin}"
    return f"xbench-{_ids(p)}" if p in WORST else None


def _params(points: list[L.Point]) -> list:
    return [pytest.param(p, id=_ids(p), marks=[pytest.mark.xdist_group(g)] if (g := _group(p)) else [])
            for p in points]


@pytest.fixture(scope="module")
def netlist(tmp_path_factory):
    require("magic")
    return pex.extract(CELL, tmp_path_factory.mktemp("pex"))


def test_conditions_are_the_ones_compare_damages():
    """simulate measures per condition exactly the entries compare.max_for_min damages."""
    for p in POINTS:
        m = L.cell_model(p.lib)
        assert (S.per_condition(p, m) is not None) == C.worst_over_conditions(p, m), p.label()


@pytest.mark.parametrize("point", _params(POINTS))
def test_drawn_cell_entry(point, netlist, tmp_path):
    require("ngspice")
    verdict = C.judge(point, S.simulate(point, L.cell_model(point.lib), netlist, tmp_path))
    assert verdict.ok, verdict.text


@pytest.mark.parametrize("point", _params(WORST))
def test_drawn_cell_max_for_min(point, netlist, tmp_path):
    """The best condition's value put in the Liberty fails against the bench's worst case."""
    require("ngspice")
    per_condition = S.simulate_conditions(point, L.cell_model(point.lib), netlist, tmp_path)
    worst = max(per_condition.values())
    damaged = C.max_for_min(L.read_text(point.lib), point, per_condition)
    assert C.rejudge(L.read_text(point.lib), point, worst).ok
    verdict = C.rejudge(damaged, point, worst)
    assert not verdict.ok, f"{verdict.text}; conditions {per_condition}"
