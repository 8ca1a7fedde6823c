"""A setup / hold search whose first range misses the boundary doubles its range (at most
measure.WIDEN times) instead of failing; a boundary beyond that still fails. The same for tau's fine
balance search (measure.fine_balance: its margin grows tenfold, measure.TAU_WIDEN times)."""
from __future__ import annotations

import pytest

from irqsync.char import measure as M


class FakeCapture:
    """Captures (cq 100 ps) when the hold offset lies past `boundary`; fails otherwise."""

    def __init__(self, boundary: float):
        self.boundary = boundary

    def run(self, setup=None, hold=None):
        x = hold if hold is not None else setup
        return {"ok": True, "cq": 100e-12} if x is None or x >= self.boundary else {"ok": False, "cq": 1.0}


@pytest.fixture
def fake(monkeypatch):
    def use(boundary):
        monkeypatch.setattr(M, "data_capture", lambda *a, **k: FakeCapture(boundary))
    return use


def test_search_outside_its_range_is_not_bracketed():
    with pytest.raises(M.NotBracketed):
        M.search(lambda x: x > 1.0, 0.0, 0.5, 0.01)


@pytest.mark.parametrize("boundary", [-0.3e-9, -0.6e-9, -1.5e-9])
def test_hold_found_inside_and_past_the_first_range(fake, boundary):
    fake(boundary)
    got = M.setup_hold(None, "typ", 1, "hold", tol=1e-12)
    assert got == pytest.approx(boundary, abs=2e-12)


def test_hold_beyond_the_widened_range_fails(fake):
    fake(-0.4e-9 * 2 ** M.WIDEN * 1.01)
    with pytest.raises(M.NotBracketed):
        M.setup_hold(None, "typ", 1, "hold", tol=1e-12)


# ------------------------------------------------------------------ tau's fine balance search
@pytest.mark.parametrize("boundary", [1.0e-12, 3.0e-12, -15e-12, 150e-12])
def test_fine_balance_found_inside_and_past_its_first_margin(boundary):
    """Coarse bracket [0, 1 ps]; the boundary inside it, past the first 2 ps margin on either side,
    and past the second (20 ps)."""
    fail, ok = M.fine_balance(lambda x: x >= boundary, 0.0, 1e-12, 1e-15, k=1)
    assert fail < boundary <= ok and ok - fail <= 1e-15 + 1e-21


@pytest.mark.parametrize("side", [+1, -1])
def test_fine_balance_beyond_its_widened_margin_fails(side):
    """Just past the widest margin, above the coarse bracket and below it."""
    edge = 1e-12 if side > 0 else 0.0
    boundary = edge + side * M.TAU_MARGIN * 10 ** M.TAU_WIDEN * 1.01
    with pytest.raises(M.NotBracketed):
        M.fine_balance(lambda x: x >= boundary, 0.0, 1e-12, 1e-15, k=1)


@pytest.mark.parametrize("side", [+1, -1])
def test_fine_balance_just_inside_its_widened_margin(side):
    edge = 1e-12 if side > 0 else 0.0
    boundary = edge + side * M.TAU_MARGIN * 10 ** M.TAU_WIDEN * 0.99
    fail, ok = M.fine_balance(lambda x: x >= boundary, 0.0, 1e-12, 1e-15, k=1)
    assert fail < boundary <= ok
