"""Monte Carlo tau (irqsync.char.montecarlo): the search on a synthetic flop (no simulator), and a
small run on the extracted irqsync_dff_x1 (nominal search + 2 mismatch samples, ~70 ngspice runs) whose checks fail
if the mismatch models or the seeds do not take. The flop is built from its generator into the test's
own folder and extracted there (never skipped, never read from build/). The 200-sample runs are in
reports/montecarlo.md."""
from __future__ import annotations

import math

import numpy as np
import pytest

from conftest import require
from irqsync.cells import registry
from irqsync.char import montecarlo as MC
from runstore import extracted
from planted import records

TAU, A, BAL = 45e-12, -9.5e-10, 3.21e-12     # a synthetic flop: cq = A - TAU ln(x - BAL)


def synthetic(tau=TAU, a=A, b=BAL, calls=None):
    def run(x):
        if calls is not None:
            calls.append(x)
        return (True, a - tau * math.log(x - b)) if x > b else (False, math.nan)
    return run


@pytest.mark.parametrize("f", [0.8, 1.0, 1.2])
def test_search_finds_the_balance(f):
    """Bisection, and the secant-guided search with the nominal tau while the sample's own tau is
    f times it: both end with the balance inside a bracket of TOL."""
    for tau in (None, TAU):
        run = synthetic(tau=f * TAU)
        lo, hi = MC.bisect(run, *MC.bracket(run, 0.0), tau)
        assert lo <= BAL <= hi and hi - lo <= MC.TOL


def test_bracket_widens_and_gives_up():
    lo, hi = MC.bracket(synthetic(b=40e-12), 0.0)
    assert lo < 40e-12 <= hi
    with pytest.raises(RuntimeError):
        MC.bracket(lambda x: (False, math.nan), 0.0)          # never captures


def test_summary_and_merge(tmp_path, monkeypatch):
    st = MC.summary([40e-12, 42e-12, 44e-12])
    assert st["mean"] == pytest.approx(42e-12) and st["sigma"] == pytest.approx(2e-12)
    assert st["worst3"] == pytest.approx(48e-12)
    monkeypatch.setattr(MC, "MC_DIR", tmp_path)
    base = {"cell": "x", "netlist": "n", "offsets": [1e-15, 1e-14], "tol": 1e-17, "nominal": {"balance": 1.0}}
    put = lambda name, **kw: (tmp_path / name).write_text(MC.json.dumps({**base, **kw}))   # noqa: E731
    put("x__mismatch.json", samples=[{"seed": 1}, {"seed": 2}])
    put("x__mismatch_b.json", samples=[{"seed": 2}, {"seed": 3}])
    put("x__mismatch_c.json", tol=1e-16, samples=[{"seed": 1}])          # another method: its own run
    runs = MC.load("x")
    assert sorted([r["seed"] for r in g["samples"]] for g in runs) == [[1], [1, 2, 3]]
    put("x__mismatch_d.json", **records.other_nominal(base, 2.0), samples=[{"seed": 4}])
    with pytest.raises(ValueError):                                     # same method, other nominal
        MC.load("x")


def test_deck_uses_the_kit_mismatch_section_and_the_seed():
    cell = MC.B.Cell("sg13g2_dfrbp_1", "sch")
    t = MC.McDeck(cell, "typ", {"clk": [(0.0, 0.0)]}, 1e-9, kind="mismatch", seed=7).text()
    assert "mos_tt_mismatch" in t and ".options seed=7" in t and "autostop" in t
    assert " mos_tt\n" not in t and ".meas tran qend" not in t


@pytest.fixture(scope="module")
def dff(tmp_path_factory, store):
    require("magic")
    require("ngspice")
    out = tmp_path_factory.mktemp("dff")
    gds = out / "irqsync_dff_x1.gds"
    registry()["irqsync_dff_x1"]().write(str(gds))
    return MC.load_cell("irqsync_dff_x1", extracted(store, "irqsync_dff_x1", gds))


def test_small_run_on_the_extracted_flop(dff):
    res = MC.run(dff, [1, 3], "mismatch", jobs=2)
    nom, smp = res["nominal"], res["samples"]
    assert 30e-12 < nom["tau"] < 70e-12 and nom["r2"] > 0.99
    bal = [r["balance"] for r in smp]
    # local mismatch moves the balance point, mostly by picoseconds (nominal to sample 1: 7.7 ps
    # measured on the first dff_x1; on the re-sized one sample 2 moved by only 7 fs, its tau by
    # 0.7 ps); the search is good to TOL, so balances within 10 TOL mean the draws did not take
    assert abs(bal[0] - bal[1]) > 10 * MC.TOL and all(abs(b - nom["balance"]) > 10 * MC.TOL for b in bal)
    for r in smp:
        assert 0.7 * nom["tau"] < r["tau"] < 1.3 * nom["tau"] and r["r2"] > 0.98   # seed 1: 0.985
        assert np.all(np.diff(r["clkq"]) < 0)          # clock-to-Q falls with the offset
    # one seed, one circuit: a run repeated gives the same clock-to-Q
    s = MC.Sampler(dff, "mismatch", res["after"])
    x = smp[0]["balance"] + 1e-14
    assert s.run(1, x) == s.run(1, x)
