"""Functional check of every logic cell against its cycle model: on its Magic RC extraction of the
freshly built layout at typ and slow (issue 7 step 4), on its schematic (CDL) at typ, the DC test of
the cells without logic, and fault tests showing each check can fail.

The cells are those with a CDL in cells/*/ now: a logic cell is any cell that is not tap/tie/fill,
and a logic cell without a model fails (KeyError), one without a layout generator or a built layout
fails the extracted check; nothing is skipped or xfailed.
"""
from __future__ import annotations

import re
from pathlib import Path

import pytest

from conftest import require
from irqsync.cells import registry
from irqsync.char import function as fn
from irqsync import extract as pex
from runstore import extracted, function_check
from irqsync.paths import ROOT
from planted import cdl_text

PHYSICAL = re.compile(r"irqsync_(tap|tiehi|tielo|fill_\d+)$")
CDLS = {p.parent.name: p for p in sorted(ROOT.glob("cells/irqsync_*/*.cdl")) if p.stem == p.parent.name}
LOGIC = sorted(c for c in CDLS if not PHYSICAL.match(c))
NOLOGIC = sorted(c for c in CDLS if PHYSICAL.match(c))
CORNERS = ("typ", "slow")
LEAK_MAX = 1e-9                # A: supply current of an unloaded tap/tie/fill
TIE_MARGIN = 0.10              # tie output within 10 % of its rail with fn.TIE_LOAD drawn


@pytest.fixture
def spice():
    """ngspice, which every simulating test runs: missing, one clear line."""
    return require("ngspice")


def cdl(cell: str) -> Path:
    return CDLS[cell]


def damaged(cell: str, tmp: Path, recipe, *args) -> Path:
    """A copy of CELL's CDL under TMP with the planted RECIPE(text, *ARGS) (tests/planted/cdl_text.py,
    which edits its device lines) applied (never the source)."""
    text = cdl(cell).read_text()
    out = recipe(text, *args)
    assert out.splitlines() != text.splitlines(), f"damage did not change {cell}"
    p = tmp / f"{cell}.cdl"
    p.write_text(out)
    return p


# ----------------------------------------------------------------------------- the model itself
def test_model_rstsync2_l_releases_on_second_edge_and_asserts_without_clock():
    m = fn.model_for("irqsync_rstsync2_l")
    rows = [fn.Row(1, "L", {"RST_B": v}) for v in (0, 1, 1, 1)] + [fn.Row(0, "L", {"RST_B": 0})]
    assert [e["RST_SYNC_B"] for e in m.run(rows)] == [0, 0, 0, 1, 0]


def test_model_redge_and_togglesync_pulse_for_one_cycle():
    d = [0, 0, 0, 1, 1, 1, 0, 0]
    rows = [fn.Row(1, "L", {"D": 1, "RESET_B": 0})] + [fn.Row(1, "L", {"D": x, "RESET_B": 1}) for x in d]
    assert [e["P"] for e in fn.model_for("irqsync_redge").run(rows)] == [0, 0, 0, 0, 0, 0, 1, 0, 0]
    rows = [fn.Row(1, "L", {"T": 0, "RESET_B": 0})] + [fn.Row(1, "L", {"T": x, "RESET_B": 1}) for x in d]
    assert [e["P"] for e in fn.model_for("irqsync_togglesync").run(rows)] == [0, 0, 0, 0, 0, 0, 1, 0, 0]


@pytest.mark.parametrize("cell", LOGIC)
def test_vector_set_covers_the_cell(cell):
    """Every output is compared at both levels, and an async clear/preset is asserted while the
    clock is stopped."""
    m = fn.model_for(cell)
    rows = fn.read_vectors(fn.vector_file(cell))
    seen = {(p, v) for e in m.run(rows) for p, v in e.items() if v is not None}
    assert seen == {(p, v) for p in m.outputs for v in (0, 1)}
    if m.force:
        pin, act, _ = m.force
        assert any(not r.clk and r.values[pin] == act for r in rows)


# ----------------------------------------------------------------------------- schematic function
# typ only: the slow corner runs on the extraction below, which LVS ties to this same CDL; the
# schematic run at slow cost ~5 min of CI time for no check the extracted run lacks
@pytest.mark.parametrize("corner", ["typ"])
@pytest.mark.parametrize("cell", LOGIC)
def test_schematic_function(cell, corner, spice, store):
    r = function_check(store, cdl(cell), cell, corner)
    print(fn.report(r))
    assert r.compared >= 40, f"{cell}: only {r.compared} bits compared"
    assert not r.mismatches, fn.report(r)


# ----------------------------------------------------------------------------- extracted function
def built_extraction(cell: str, store) -> Path:
    """Magic RC extraction (irqsync.extract) of build/gds/<cell>.gds, the run's one of that layout."""
    require("magic")
    gds = pex.gds_of(cell)
    assert gds.is_file(), f"{gds} missing: run make cells"
    return extracted(store, cell, gds)


@pytest.mark.parametrize("corner", CORNERS)
@pytest.mark.parametrize("cell", LOGIC)
def test_extracted_function(cell, corner, store, spice):
    assert cell in registry(), f"{cell}: a CDL but no layout generator"
    r = function_check(store, built_extraction(cell, store), cell, corner)
    print(fn.report(r))
    assert r.compared >= 40, f"{cell}: only {r.compared} bits compared"
    assert not r.mismatches, fn.report(r)


# ----------------------------------------------------------------------------- tap / tie / fill
@pytest.mark.parametrize("corner", CORNERS)
@pytest.mark.parametrize("cell", NOLOGIC)
def test_dc_tap_tie_fill(cell, corner, spice):
    r = fn.dc_check(cdl(cell), cell, corner)
    print(r)
    assert r["ileak"] < LEAK_MAX, f"{cell} {corner}: VDD-VSS current {r['ileak']:.3e} A"
    if "pin" in r:
        rail = r["vdd"] if r["pin"] == "L_HI" else 0.0
        assert abs(r["vout"] - rail) < TIE_MARGIN * r["vdd"], r


# ----------------------------------------------------------------------------- faults
@pytest.mark.parametrize("cell", ["irqsync_sync2r_x1", "irqsync_redge"])
def test_fault_d_clk_swapped_on_first_flop(cell, tmp_path, spice, store):
    """D and CLK swapped on the first flop (the shared clock generator is the first flop's clock
    input, so the swap is on every device line): the undamaged cell passes, the damaged fails."""
    assert cell in CDLS, f"{cell}: no CDL (cells/{cell}/{cell}.cdl)"
    assert not function_check(store, cdl(cell), cell, "typ").mismatches     # the schematic check's run
    bad = fn.check(damaged(cell, tmp_path, cdl_text.swap_nets, "D", "CLK"), cell, cell, "typ")
    assert bad.mismatches, "D/CLK swap not caught"


def test_fault_async_reset_device_removed_rstsync2_l(tmp_path, spice):
    """The reset pull-downs of the master nodes (MNR<i>) removed: the output no longer asserts
    without a clock, which the stopped-clock rows catch."""
    cell = "irqsync_rstsync2_l"
    bad = damaged(cell, tmp_path, cdl_text.comment_out_devices, "MNR")
    r = fn.check(bad, cell, cell, "typ")
    assert r.mismatches, "missing async reset not caught"


def test_fault_tie_and_leak(tmp_path, spice):
    """tiehi with its pull-up removed fails the level; a fill with an always-on NMOS from VDD
    to VSS fails the leakage bound."""
    tie = damaged("irqsync_tiehi", tmp_path, cdl_text.delete_devices, "MP0")
    r = fn.dc_check(tie, "irqsync_tiehi", "typ")
    assert abs(r["vout"] - r["vdd"]) > TIE_MARGIN * r["vdd"]
    fill = tmp_path / "leaky_fill.cdl"
    fill.write_text(cdl_text.leaky_fill(cdl("irqsync_fill_1").read_text()))
    assert fn.dc_check(fill, "irqsync_fill_1", "typ")["ileak"] > LEAK_MAX


def test_run_stopped_early_is_never_compared(monkeypatch):
    """ngspice that aborts before the end ('timestep too small') must not be compared on its last
    values: the bench retries with half the step and raises when that stops early too."""
    import numpy as np
    b = fn.Bench(str(CDLS["irqsync_redge"]), "irqsync_redge", "irqsync_redge", "typ")
    steps = []

    def early(deck, raw=False):
        steps.append(float(deck.split(".tran ")[1].split()[3]))
        return "Timestep too small", {"time": np.array([0.0, b.t_end() / 2])}

    monkeypatch.setattr(fn, "run_deck", early)
    with pytest.raises(RuntimeError, match="ngspice stopped at"):
        b.run()
    assert steps == [fn.MAXSTEP, fn.MAXSTEP / 2]
