"""The Liberty entries of issue 15 measured by irqsync/char (README, "Liberty: how each entry is
measured"), each rule held at its limit:

- max_transition / max_capacitance: the 2x degradation and the 0.4 ns output limit, just past and
  just inside, in the functions the Liberty writer uses;
- the pulse-width and minimum-period runs: the cycle model's prediction a stage that missed its
  reset would break; a full-swing pulse is never narrower than its ramp; the search result
  passes and a pulse 4 ps narrower fails (the gate at its limit, on the extracted flop);
- the data / async pin power groups: the async pin's only from states with every stage reset.
"""
from __future__ import annotations

import pytest

from irqsync.char import bench as B
from irqsync.char import measure as M
from irqsync.char import run as R
from runstore import extracted
from irqsync.paths import cdl_path
from irqsync.views import liberty as L

SLEWS = [0.02e-9, 0.1e-9, 0.4e-9]
LOADS = [0.001e-12, 0.005e-12, 0.02e-12, 0.1e-12]


# ------------------------------------------------------------------ degradation limits
def test_slew_limit_at_and_around_twice_the_fast_value():
    f0 = 100e-12
    assert L.slew_limit(SLEWS, [f0, 1.5 * f0, 2.0 * f0]) == pytest.approx(0.4e-9)      # reached at the top
    assert L.slew_limit(SLEWS, [f0, 1.5 * f0, 1.99 * f0]) == SLEWS[-1]                 # never reached: top
    just_past = L.slew_limit(SLEWS, [f0, 1.5 * f0, 2.01 * f0])
    assert SLEWS[1] < just_past < SLEWS[-1]
    assert L.slew_limit(SLEWS, [f0, 2.0 * f0, 3.0 * f0]) == pytest.approx(SLEWS[1])    # exactly at a point
    mid = L.slew_limit(SLEWS, [f0, 1.0 * f0, 3.0 * f0])                                 # 2x halfway
    assert mid == pytest.approx((SLEWS[1] + SLEWS[2]) / 2)


def test_load_limit_at_and_around_the_transition_limit():
    lim = 0.4e-9
    rows = lambda top: [[0.03e-9, 0.05e-9, 0.13e-9, top]] * 3    # noqa: E731
    assert L.load_limit(LOADS, rows(0.399e-9), lim) == LOADS[-1]
    assert L.load_limit(LOADS, rows(lim), lim) == pytest.approx(LOADS[-1])
    inside = L.load_limit(LOADS, rows(0.401e-9), lim)
    assert LOADS[2] < inside < LOADS[-1]
    # the worst row decides: one slow row reaching the limit earlier moves it down
    worse = [[0.03e-9, 0.05e-9, 0.13e-9, 0.6e-9]] + rows(0.401e-9)[1:]
    assert L.load_limit(LOADS, worse, lim) < inside


def test_every_liberty_limit_lies_inside_its_table():
    """What the Liberty writer derives for every committed record stays inside the characterised
    range: a limit past the table would make STA extrapolate."""
    for name in R.flop_cells():
        for corner in B.CORNERS:
            text = L.text(name, corner)
            if text is None:
                continue
            for line in text.splitlines():
                k, _, v = line.strip().rstrip(";").partition(" : ")
                if k == "max_transition":
                    assert 0 < float(v) <= 0.4, (name, corner, line)
                if k == "max_capacitance":
                    assert 0 < float(v) <= 0.1, (name, corner, line)


# ------------------------------------------------------------------ the cycle model behind the pulse runs
def test_predicted_outputs_from_every_stage_reset():
    cell = B.Cell("irqsync_sync3r_x1", "sch")
    assert M.predicted(cell, 1, [1, 1, 1]) == [0, 0, 0, 1]           # after 0..3 edges
    tog = B.Cell("irqsync_togglesync", "sch")
    assert M.predicted(tog, 1, [1, 1, 1]) == [0, 0, 1, 0]            # P = q2 ^ q3 pulses once
    rst = B.Cell("irqsync_rstsync2_l", "sch")
    assert M.predicted(rst, None, [None, None]) == [0, 0, 1]


def test_full_swing_pulse_floor_is_the_ramp():
    """narrowest() returns its lower end when that already passes (a pulse cannot be narrower and
    full swing), else the search's passing end."""
    assert M.narrowest(lambda w: True, B.ramp(B.SLEW), 1e-9, 1e-12) == B.ramp(B.SLEW)
    x = M.narrowest(lambda w: w >= 0.3e-9, B.ramp(B.SLEW), 1e-9, 1e-12)
    assert 0.3e-9 <= x <= 0.3e-9 + 1e-12


@pytest.mark.parametrize("level", [1, 0], ids=["high", "low"])
def test_clock_pulse_width_gate_at_its_limit(store, level):
    """On the extracted flop (typ): the measured narrowest high / low phase passes, 4 ps narrower
    fails. Both lie above the full-swing floor: the high phase of the measured edge is narrow too
    (with that edge held high, the flop's high width read the floor, 83 ps, against the independent
    bench's 93.6 ps)."""
    cell = B.Cell("irqsync_dff_x1", netlist=extracted(store, "irqsync_dff_x1"))
    w = M.mpw_clock(cell, "typ", level, tol=2e-12)
    long = M.bench_period(B.SLEW)
    limit = M.PUSH_OUT * M._capture(cell, "typ", 1).run()["cq"]

    def ok(width, v):
        cap = M._capture(cell, "typ", v, period=width + long, high=width if level else long,
                         after=limit + M.SEARCH_MARGIN)
        r = cap.run(setup=M._change_before(cell, cap.P))
        lim = M.PUSH_OUT * M._capture(cell, "typ", v).run()["cq"]
        return r["ok"] and r["cq"] <= lim
    assert B.ramp(B.SLEW) < w < long
    assert all(ok(w, v) for v in (1, 0))
    assert not all(ok(w - 4e-12, v) for v in (1, 0))


def test_a_capture_is_a_move_after_its_edge():
    """Capture.result: the output must end at the new value and cross VDD/2 after the measured
    edge; one that crossed before it (a flush that failed) is no capture, nor a wrong end value."""
    cap = M.Capture(B.Cell("irqsync_dff_x1", "sch"), "typ")
    t, vdd = 5e-9, 1.2
    assert cap.result({"qend": 1.2, "tq": t + 1e-15}, t, vdd, 1)["ok"]
    assert not cap.result({"qend": 1.2, "tq": t - 1e-15}, t, vdd, 1)["ok"]
    assert not cap.result({"qend": 1.2}, t, vdd, 1)["ok"]
    assert not cap.result({"qend": 0.0, "tq": t + 1e-15}, t, vdd, 1)["ok"]
    assert cap.result({"qend": 0.0, "tq": t + 1e-15}, t, vdd, 0)["ok"]


# ------------------------------------------------------------------ pin power groups
def test_async_pin_power_only_where_every_stage_is_reset():
    cell = B.Cell("irqsync_sync2r_x1", "sch")
    runs = [{"load": [0, 0], "stages": [0, 0], "clk": 0, "d": 0, "asserted": False, "rise": 1.0, "fall": 2.0},
            {"load": [1, 1], "stages": [1, 1], "clk": 0, "d": 0, "asserted": False, "rise": 50.0, "fall": 60.0},
            {"load": [0, 0], "stages": [0, 0], "clk": 1, "d": 1, "asserted": False, "rise": 3.0, "fall": 4.0},
            {"load": [0, 0], "stages": [0, 0], "clk": 1, "d": 0, "asserted": False, "rise": 5.0, "fall": 6.0},
            {"load": [0, 0], "stages": [0, 1], "clk": 1, "d": 0, "asserted": False, "rise": 70.0, "fall": 80.0}]
    # the last run: the arc's own load at reset, another stage not (irqsync_reqack_req's REQ
    # flop holding SEND = 1 in the ACK path's runs): not a state of the async pin's group
    g = R.power_groups(cell, "RESET_B", runs)
    assert [(x["clk"], x["rise"], x["fall"]) for x in g] == [(0, 1.0, 2.0), (1, 4.0, 5.0)]
    d = R.power_groups(cell, "D", runs)           # the data pin keeps every state, by CLK level
    assert [(x["clk"], x["rise"]) for x in d] == [(0, 25.5), (1, 26.0)]


# ------------------------------------------------------------------ a pulse cell's unseen D edges
def test_redge_takes_only_what_its_donor_measures_equally():
    """irqsync_redge's stage 1 is irqsync_togglesync's (their CDL lines up to the output gate are
    equal but for the data pin's name), and the D edges both cells show have equal setup / hold
    tables at every corner (within the bisection step): the edges redge cannot show come from
    togglesync."""
    from irqsync.char import record
    cdl = {n: [ln.replace(" T ", " D ") for ln in cdl_path(n).read_text().splitlines()
               if ln[:1] in "Mm"] for n in ("irqsync_redge", "irqsync_togglesync")}
    gate = next(i for i, ln in enumerate(cdl["irqsync_redge"]) if ln.split()[0] == "MNP1")
    assert cdl["irqsync_redge"][:gate] == cdl["irqsync_togglesync"][:gate]
    assert L.EDGE_DONOR == {"irqsync_redge": "irqsync_togglesync"}
    for corner in B.CORNERS:
        own, donor = (record.load(n, corner)["tables"] for n in ("irqsync_redge", "irqsync_togglesync"))
        shared = [k for k in own if k.startswith(("setup_", "hold_"))]
        close = lambda a, b: all(abs(x - y) <= R.CONSTR_TOL for ra, rb in zip(a, b) for x, y in zip(ra, rb))  # noqa: E731
        assert shared and all(close(own[k], donor[k]) for k in shared), (corner, shared)
        taken = L.constraint_tables(record.load("irqsync_redge", corner))
        assert {"setup_fall", "hold_rise"} <= set(taken) and taken["setup_fall"] == donor["setup_fall"]


# ------------------------------------------------------------------ a cell with several paths
def test_a_path_flushes_every_chain_and_probes_every_tied_level():
    """irqsync_reqack_req's 1-stage REQ path: its benches flush the 2-stage ACK chain too (else
    ACK_S moved in REQ's clock arc: 52 fJ against the independent bench's 40), and its pin and CLK
    energies are means over both levels of the tied ACK, at the loading edges and after them."""
    ack, req = (B.Cell("irqsync_reqack_req", "sch", arc=a) for a in B.ARCS["irqsync_reqack_req"])
    assert (req.n, req.flush, M.Capture(req, "typ").E, M.Capture(req, "typ").L) == (1, 2, 2, 2)
    assert (ack.n, ack.flush, M.Capture(ack, "typ").L) == (2, 2, 3)
    solo = B.Cell("irqsync_dff_x1", "sch")
    assert (solo.flush, M.Capture(solo, "typ").E) == (1, 1)
    for states in (M.cap_states(req, "RESET_B"), M.clk_states(req)):
        tied = {st.other for st in states if not st.asserted}
        assert tied == {(("ACK", lv, fv),) for lv in (0, 1) for fv in (0, 1)}
        released = [st for st in states if not st.asserted]
        assert len(released) == 4 * len({(st.load, st.clk, st.d) for st in released})
        # asserted: the reset stores nothing, each final level once (a condition counted once)
        held = [st for st in states if st.asserted]
        assert {st.other for st in held} <= {(("ACK", 0, 0),), (("ACK", 1, 1),)}
        assert len(held) == 2 * len({(st.load, st.clk, st.d) for st in held})
    assert {st.other for st in M.cap_states(solo, "CLK")} == {()}


def test_constraint_period_is_longer_only_at_slow():
    """The setup / hold benches' clock period: the capture bench's at typ and fast, at least
    CONSTRAINT_PERIOD at slow (a settled master before the edge)."""
    for slew in (0.05e-9, 0.3e-9):
        assert M.constraint_period(slew, "typ") == M.constraint_period(slew, "fast") == M.bench_period(slew)
        assert M.constraint_period(slew, "slow") == max(M.bench_period(slew), M.CONSTRAINT_PERIOD["slow"])
        assert M.constraint_period(slew, "slow") >= 2 * M.bench_period(slew)


def test_a_pin_probe_drives_the_tied_inputs_it_claims(monkeypatch):
    """pin_charge on a path with tied inputs: the deck connects each of them to the net the state
    drives (else the tied level stays, and the groups average states that never happened:
    irqsync_reqack_req's CLK rise_power read 17 fJ against the independent bench's 24)."""
    req = B.Cell("irqsync_reqack_req", "sch", arc=B.ARCS["irqsync_reqack_req"][1])
    st = next(s for s in M.cap_states(req, "CLK") if s.other == (("ACK", 1, 1),))
    seen = []
    monkeypatch.setattr(M, "run_retrying", lambda d: seen.append(d) or {"q1": 0.0, "q2": 0.0, "e1": 0.0, "e2": 0.0})
    M.pin_charge(req, "typ", "CLK", st, B.SLEW)
    (d,) = seen
    assert d.nets == {"ACK": "xack"} and "xack" in d.sources
    assert " xack " in f" {req.instance(d.nets)} " and " vss " in f" {req.instance({})} "
