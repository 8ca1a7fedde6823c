"""The independent bench's deck writer, runner, stimulus and measurements (irqsync_xbench:
spice.py, stimulus.py, simulate.py). Pure-Python tests first; the ngspice ones run the kit's own
inverter and flop (its X-device spice netlist: a few seconds each)."""
from __future__ import annotations

from pathlib import Path

import pytest

from irqsync.kit.rules import stdcell_dir
from irqsync.paths import ROOT
from irqsync_xbench import liberty as L
from irqsync_xbench import simulate as S
from irqsync_xbench import spice
from irqsync_xbench.stimulus import Event, Stimulus, pwl, trace
from conftest import require

TH = {"in_rise": 0.5, "in_fall": 0.5, "out_rise": 0.5, "out_fall": 0.5, "slew_lo": 0.2, "slew_hi": 0.8}
VDD = 1.2


def kit_spice() -> Path:
    return stdcell_dir() / "spice" / "sg13g2_stdcell.spice"


def kit_lib() -> Path:
    return stdcell_dir() / "lib" / "sg13g2_stdcell_typ_1p20V_25C.lib"


def ours(cell: str) -> Path:
    return next((ROOT / "cells" / cell).glob(f"{cell}__typ_*.lib"))


def crossing(points, level: float, after: float = -1.0) -> float:
    """First time the PWL POINTS cross LEVEL after AFTER (linear between points)."""
    for (t0, v0), (t1, v1) in zip(points, points[1:]):
        if t1 > after and (v0 - level) * (v1 - level) <= 0 and v0 != v1:
            t = t0 + (level - v0) * (t1 - t0) / (v1 - v0)
            if t > after:
                return t
    raise AssertionError(f"no crossing of {level} after {after}")


# ----------------------------------------------------------------------------- stimulus (no ngspice)

@pytest.mark.parametrize("level", [1, 0])
def test_pwl_ramp_20_80_is_the_liberty_slew(level):
    slew = 0.1e-9
    st = Stimulus({"A": 1 - level}, [Event(1e-9, "A", level, slew)])
    pts = pwl(st, "A", VDD, TH)
    t20, t80 = crossing(pts, 0.2 * VDD), crossing(pts, 0.8 * VDD)
    assert abs(abs(t80 - t20) - slew) < 1e-15
    assert abs(crossing(pts, 0.5 * VDD) - 1e-9) < 1e-15          # the event time is its 50 % point


def test_pulse_narrower_than_its_ramp_still_crosses_half_at_its_edges():
    slew, width = 0.3e-9, 0.2e-9                                  # full ramp 0.5 ns > width
    st = Stimulus({"CLK": 0}, [Event(1e-9, "CLK", 1, slew), Event(1e-9 + width, "CLK", 0, slew)])
    pts = pwl(st, "CLK", VDD, TH)
    assert max(v for _, v in pts) < VDD                            # never reaches the rail
    assert abs(crossing(pts, VDD / 2) - 1e-9) < 1e-15
    assert abs(crossing(pts, VDD / 2, 1e-9 + 1e-13) - (1e-9 + width)) < 1e-15
    assert [t for t, _ in pts] == sorted(t for t, _ in pts)


def test_trace_follows_the_ff_model_through_a_two_stage_chain():
    model = L.cell_model(ours("irqsync_sync2r_x1"))
    b, t = S.clock_arc_bench(model, "Q", "fall", 0.1e-9)
    steps = trace(model, b.stim)
    clock = [s for s in steps if s.event.pin == "CLK" and s.event.level == 1]
    assert clock[-1].event.t == t and clock[-1].switched() == ["Q"]
    assert clock[-1].out_before["Q"] == 1 and clock[-1].out_after["Q"] == 0
    assert len(clock) == 3                      # 1 in, then 0 in twice: Q rises at 2, falls at 3
    d = [s for s in steps if s.event.pin == "D"]
    assert [s.event.level for s in d] == [1, 0]                   # D held: set once each way
    assert clock[0].event.t < d[1].event.t < clock[1].event.t     # N = 2 edges after D changed


def test_arc_sequences_tie_the_other_data_pins_low():
    req = L.cell_model(ours("irqsync_reqack_req"))
    assert S.cone(req, "REQ") == ("SEND",) and S.cone(req, "ACK_S") == ("ACK",)
    b, _ = S.clock_arc_bench(req, "REQ", "rise", 0.1e-9)
    assert not [e for e in b.stim.events if e.pin == "ACK"]
    assert S.depth(L.cell_model(ours("irqsync_rstsync3_l"))) == 3


def test_constraint_plans_name_the_data_pins_own_edge():
    model = L.cell_model(ours("irqsync_sync2r_x1"))
    point = lambda tt, edge: L.Point(model.name, "typ", "constraint", "D", "CLK", tt, edge, index_1=5e-11,
                                     index_2=5e-11)
    setup = S.constraint_plan(model, point("setup_rising", "rise"))
    assert (setup.new, setup.early, setup.fill["D"], setup.cycle["D"]) == (1, True, 0, 0)
    assert (setup.out, setup.shows, len(setup.post)) == ("Q", "rise", 1)    # shows one edge later
    hold = S.constraint_plan(model, point("hold_rising", "rise"))
    assert (hold.new, hold.early, hold.fill["D"], hold.cycle["D"]) == (1, False, 1, 0)
    assert hold.shows == "fall"                                   # the old 0 captured: Q falls
    redge = L.cell_model(ours("irqsync_redge"))
    fall = S.constraint_plan(redge, L.Point(redge.name, "typ", "constraint", "D", "CLK", "setup_rising",
                                            "fall", index_1=5e-11, index_2=5e-11))
    assert fall.post and fall.shows                                # a 0 is seen only as a pulse on P


def test_bisect_finds_the_threshold_and_checks_its_bracket():
    calls = []

    def passes(x):
        calls.append(x)
        return x >= 0.1234e-9
    got = S.bisect(passes, 0.0, 0.05e-9, -1e-9, 1e-9)             # bracket wrong: widened
    assert 0.1234e-9 <= got <= 0.1234e-9 + S.RESOLUTION
    with pytest.raises(S.BenchError):
        S.bisect(lambda x: False, 0.0, 1e-9, -1e-9, 1e-9)
    with pytest.raises(S.BenchError):
        S.bisect(lambda x: True, 0.0, 1e-9, -1e-9, 1e-9)
    assert S.bisect(lambda x: True, 0.2e-9, 1e-9, 0.2e-9, 1e-9, floor=True) == 0.2e-9


def test_lone_run_retries_with_other_options_but_a_search_keeps_one_set(monkeypatch, tmp_path):
    seen = []

    def fake_run(deck, run_dir, tag="run"):
        seen.append(deck.options)
        if deck.options == spice.OPTIONS:
            raise spice.TimestepTooSmall("x")
        return "ok"
    monkeypatch.setattr(spice, "run", fake_run)
    d = spice.Deck("c", tmp_path / "n.sp", "typ", VDD, 25, {}, 1e-9)
    assert spice.run_once(d, tmp_path) == "ok" and seen == [spice.OPTIONS, spice.ALT_OPTIONS]
    used = []

    def search(options):
        used.append(options)
        if options == spice.OPTIONS:
            raise spice.TimestepTooSmall("x")
        return 1.0
    assert S.with_options(search) == 1.0 and used == [spice.OPTIONS, spice.ALT_OPTIONS]


# ----------------------------------------------------------------------------- deck and parser

def test_parse_meas_reads_values_and_failed_measurements():
    log = ("\nm0                  =   1.04167e-09\nM1 = -3.5e-14 from=  0.0e+00 to=  5e-09\n"
           "Error: measure  m2  (WHEN) : out of interval\n m2 failed!\nm3                  =  -1.2\n")
    got = spice.parse_meas(log, ["m0", "m1", "m2", "m3"])
    assert got == {"m0": 1.04167e-09, "m1": -3.5e-14, "m2": None, "m3": -1.2}


def test_instance_maps_ports_by_name_and_every_port_is_accounted_for(tmp_path):
    net = tmp_path / "cell.spice"
    net.write_text("* x\n.subckt foo Y VSS\n+ A VDD\n.ends\n.subckt foo_b A Y VDD VSS\n.ends\n")
    assert spice.subckt_ports(net, "foo") == ("Y", "VSS", "A", "VDD")
    d = spice.Deck("foo", net, "typ", VDD, 25, {"A": 0.0}, 1e-9, loads={"Y": 1e-15})
    text = spice.render(d)
    assert "\nXdut Y VSS A VDD foo\n" in text
    assert "\nVVSS VSS 0 DC 0\n" in text and "\nVA A 0 DC 0\n" in text and "\nCY Y 0 1e-15\n" in text
    with pytest.raises(spice.SpiceError):
        spice.render(spice.Deck("foo", net, "typ", VDD, 25, {}, 1e-9, loads={"Y": 1e-15}))   # A undriven
    with pytest.raises(spice.SpiceError):
        spice.render(spice.Deck("foo", net, "typ", VDD, 25, {"A": 0.0, "B": 0.0}, 1e-9, loads={"Y": 0.0}))


# ----------------------------------------------------------------------------- ngspice

def inverter_run(tmp_path, netlist: Path, cell: str, slew: float, load: float):
    st = Stimulus({"A": 0})
    st.set("A", 1, 1e-9, slew)
    st.set("A", 0, 3e-9, slew)
    m = spice.Meas()
    names = {"a20": m.cross("A", 0.2 * VDD, "rise"), "a80": m.cross("A", 0.8 * VDD, "rise"),
             "fall": m.cross("Y", VDD / 2, "fall"), "rise": m.cross("Y", VDD / 2, "rise", 2e-9)}
    d = spice.Deck(cell, netlist, "typ", VDD, 25, st.sources(VDD, TH), 5e-9, tuple(m.lines), loads={"Y": load})
    r = spice.run(d, tmp_path)
    return {k: r[v] for k, v in names.items()}


def test_inverter_delay_and_slew_on_the_kit_inverter(tmp_path):
    require("ngspice")
    slew, load = 0.0966e-9, 0.0234e-12                            # an index point of the kit's table
    got = inverter_run(tmp_path, kit_spice(), "sg13g2_inv_1", slew, load)
    assert abs((got["a80"] - got["a20"]) - slew) < 0.5e-12        # the source's 20-80 % is the slew
    kit = {(p.kind, p.edge): p.value for p in L.points(kit_lib(), "sg13g2_inv_1")
           if p.kind == "delay" and abs(p.index_1 / slew - 1) < 1e-6 and abs(p.index_2 / load - 1) < 1e-6}
    fall, rise = got["fall"] - 1e-9, got["rise"] - 3e-9
    assert 0.8 < fall / kit[("delay", "fall")] < 1.2, (fall, kit)
    assert 0.8 < rise / kit[("delay", "rise")] < 1.2, (rise, kit)


def test_port_order_of_the_subckt_does_not_change_the_result(tmp_path):
    require("ngspice")
    wrap = tmp_path / "wrap.spice"                                # the same inverter, ports shuffled
    wrap.write_text(f".include {kit_spice()}\n.subckt inv_shuffled VSS A VDD Y\n"
                    "X1 Y A VDD VSS sg13g2_inv_1\n.ends\n")
    direct = inverter_run(tmp_path, kit_spice(), "sg13g2_inv_1", 0.05e-9, 5e-15)
    shuffled = inverter_run(tmp_path, wrap, "inv_shuffled", 0.05e-9, 5e-15)
    for k in ("fall", "rise"):
        assert abs(direct[k] - shuffled[k]) < 0.1e-12


def test_setup_bisection_brackets_its_answer_on_the_kit_flop(tmp_path):
    require("ngspice")
    model = L.cell_model(kit_lib(), "sg13g2_dfrbp_1")
    point = next(p for p in L.points(kit_lib(), "sg13g2_dfrbp_1")
                 if p.timing_type == "setup_rising" and p.edge == "rise" and p.at == (0, 0))
    got = S.constraint(model, kit_spice(), point, tmp_path)
    plan = S.constraint_plan(model, point)

    def bench(tau):
        d, checks = S.constraint_deck(model, kit_spice(), plan, tau, point.index_1, point.index_2)
        return spice.run(d, tmp_path), checks

    r, checks = bench(0.75 * S.HALF)
    settled = S.delays(r, checks)
    assert S.judged(model, *bench(got), settled)
    assert not S.judged(model, *bench(got - 2e-12), settled)
    assert abs(got - point.value) < 30e-12, (got, point.value)   # the kit's own number, 112 ps
    # steep up to the answer (metastable push-out, 1.19 ps of clock-to-Q per ps at 18.6 ps slews):
    # compare widens its tolerance by under CTQ_RESOLUTION there
    assert got.slope > 1.0, got.slope


def test_arc_energy_conventions_on_the_kit_flop(tmp_path):
    """Ours (VDD energy less C VDD^2 on a rising output) does not grow with the load; the kit's
    (mean of the VDD and VSS energies) grows by C VDD^2 / 2."""
    require("ngspice")
    model = L.cell_model(kit_lib(), "sg13g2_dfrbp_1")
    small, big = (S.clock_arc(model, kit_spice(), "Q", "rise", 0.05e-9, c, tmp_path) for c in (1e-15, 21e-15))
    assert abs(big.energy - small.energy) < 0.1 * small.energy
    half_cv2 = 20e-15 * VDD ** 2 / 2
    assert abs((big.rails - small.rails) - half_cv2) < 0.25 * half_cv2
    assert big.delay > small.delay and big.transition > 2 * small.transition


def test_an_arc_whose_output_has_not_finished_is_run_again_with_more_room(monkeypatch):
    """_arc: a run that ended before OUT's 20-80 % (slow, 0.1 pF) is run again with the window
    doubled and the clock phases grown by the old window; the numbers come from the run that saw
    the move at rest; a move never seen in ARC_ATTEMPTS runs is a BenchError, not a number."""
    done = S.ArcResult(1e-9, 2e-10, 1e-14, 1e-14)
    seen = []

    class Run:
        def __init__(self, result):
            self.result, self.r = result, type("R", (), {"folder": "f"})()

        def lateness(self, n):
            return (-1.0, -1.0)

    def fake_run(model, netlist, b, out, edge, t, slew, rising_in, load, window, run_dir, tag):
        seen.append((b, window))
        return Run(done if window > S.ACTIVITY * 1.5 else None)
    monkeypatch.setattr(S, "_arc_run", fake_run)
    model = type("M", (), {"name": "cell"})()
    assert S._arc(model, None, lambda phase: (phase, 0.0), "Q", "fall", 0.1e-9, True, 1e-13, None, "t") == done
    assert seen == [(S.HALF, S.ACTIVITY), (S.HALF + S.ACTIVITY, 2 * S.ACTIVITY)]
    monkeypatch.setattr(S, "_arc_run", lambda *a: Run(None))
    with pytest.raises(S.BenchError, match="no 20-80 % fall"):
        S._arc(model, None, lambda phase: (phase, 0.0), "Q", "fall", 0.1e-9, True, 1e-13, None, "t")
