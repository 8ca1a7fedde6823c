"""The independent bench's Liberty side (issue 15), no simulation: the reader on our Liberty and the
kit's, interpolation, boolean expressions, the cell model, the commit-hash draw, the judge's
tolerances on both sides, every damage operator (it must fail, the undamaged file must pass), the
file-level checks on every clocked cell's committed Liberty, and the bench's independence from
irqsync.char / irqsync.views / irqsync.verify.resim."""
from __future__ import annotations

import ast
import dataclasses
import math
from pathlib import Path

import pytest

from irqsync.kit.rules import stdcell_dir
from irqsync.paths import ROOT
from irqsync_xbench import compare as C
from planted import liberty_file as LF
from planted import liberty_text as LD
from irqsync_xbench import liberty as L
from irqsync_xbench.__main__ import main as xbench_main

# our sync2r_x1 typ Liberty in the issue-15 format, frozen so that the numbers below stay put when
# the cells are re-characterised (every committed Liberty is read by the parametrised tests)
OURS = ROOT / "tests/cases/xbench/irqsync_sync2r_x1__typ_1p20V_25C.lib"
KIT_CELL = "sg13g2_dfrbp_1"


def kit_lib() -> Path:
    return stdcell_dir() / "lib/sg13g2_stdcell_typ_1p20V_25C.lib"


@pytest.fixture(scope="module")
def kit_text() -> str:
    """The kit Liberty's header and dfrbp_1 group (read at run time: no kit file is committed)."""
    return L.cell_text(kit_lib(), KIT_CELL)


def pick(pts, **want) -> L.Point:
    found = [p for p in pts if all(getattr(p, k) == v for k, v in want.items())]
    assert found, f"no point with {want}"
    return found[0]


# ---------------------------------------------------------------- reader: our Liberty

def test_reader_our_model():
    m = L.cell_model(OURS)
    assert (m.name, m.clock, m.inputs) == ("irqsync_sync2r_x1", "CLK", ("CLK", "D", "RESET_B"))
    assert m.outputs == {"Q": "IQ2"} and m.ffs == {"IQ1": "D", "IQ2": "IQ1"}
    assert (m.async_pin, m.async_kind, m.async_active) == ("RESET_B", "clear", 0)
    assert (m.vdd, m.temp, m.corner, m.data_pins) == (1.2, 25.0, "typ", ("D",))
    assert m.thresholds == {"in_rise": 0.5, "in_fall": 0.5, "out_rise": 0.5, "out_fall": 0.5, "slew_lo": 0.2,
                            "slew_hi": 0.8, "slew_lo_fall": 0.2, "slew_hi_fall": 0.8, "slew_derate": 1.0}
    assert m.units == pytest.approx({"time": 1e-9, "cap": 1e-12, "leakage": 1e-12, "voltage": 1.0, "energy": 1e-12})
    assert m.default_max_transition == pytest.approx(0.4e-9)


def test_reader_our_points():
    pts = L.points(OURS)
    count = {k: sum(p.kind == k for p in pts) for k in {p.kind for p in pts}}
    # delay / transition: CLK arc 2 + clear arc 1 tables of 3x4; constraints: 6 tables of 2x2;
    # power: Q 3 tables of 3x4, CLK 3 of 3, D 8 of 3, RESET_B 4 of 3 (scalar zeros give none)
    assert count == {"delay": 36, "transition": 36, "internal_power": 81, "leakage_power": 12, "capacitance": 9,
                     "constraint": 24, "cell_leakage_power": 1, "max_capacitance": 1, "max_transition": 3,
                     "min_pulse_width": 6, "minimum_period": 1}
    p = pick(pts, pin="Q", related="CLK", kind="delay", edge="rise", at=(2, 3))
    assert (p.index_1, p.index_2, p.value) == pytest.approx((0.4e-9, 0.1e-12, 0.7822e-9))
    p = pick(pts, pin="D", timing_type="hold_rising", edge="fall", at=(1, 0))
    assert (p.index_1, p.index_2, p.value) == pytest.approx((0.3e-9, 0.05e-9, -0.1375e-9))
    p = pick(pts, pin="RESET_B", kind="min_pulse_width", at=(0,))
    assert (p.edge, p.related, p.index_1, p.value) == ("fall", "RESET_B", pytest.approx(0.05e-9),
                                                       pytest.approx(0.299251e-9))
    assert pick(pts, kind="minimum_period").value == pytest.approx(0.604167e-9)
    assert pick(pts, pin="D", kind="max_transition").value == pytest.approx(0.240337e-9)
    p = pick(pts, pin="D", kind="internal_power", when="CLK&RESET_B", edge="rise", at=(0,))
    assert (p.related, p.value) == (None, pytest.approx(-1.50888e-15))
    p = pick(pts, pin="Q", related="RESET_B", kind="internal_power", edge="fall", at=(0, 0))
    assert (p.timing_type, p.value) == (None, pytest.approx(0.130146e-12))          # pF V^2 -> J
    assert pick(pts, kind="leakage_power", when="CLK&D&Q&RESET_B").value == pytest.approx(631.665e-12)
    assert pick(pts, kind="capacitance", pin="D", edge=None).value == pytest.approx(42.9802e-15)
    assert pick(pts, kind="max_capacitance").value == pytest.approx(64.6446e-15)
    # the complementary CLK group's rise_power is the scalar 0: booked on the output arc, no point
    assert not [p for p in pts if p.pin == "CLK" and p.kind == "internal_power" and p.edge == "rise"
                and p.when.startswith("!(")]


@pytest.mark.parametrize("lib", C.clocked_libs(), ids=lambda p: p.stem)
def test_reader_every_clocked_liberty(lib):
    m, pts = L.cell_model(lib), L.points(lib)
    assert m.corner == lib.stem.split("__")[1].split("_")[0]
    assert m.clock == "CLK" and m.ffs and m.outputs
    assert {p.kind for p in pts} >= {"delay", "transition", "capacitance", "internal_power", "leakage_power"}
    assert all(math.isfinite(p.value) for p in pts)


# ---------------------------------------------------------------- reader: the kit's 1 MB Liberty

def test_reader_kit_model():
    m = L.cell_model(kit_lib(), KIT_CELL)
    assert m.outputs == {"Q": "IQ", "Q_N": "IQN"} and m.ffs == {"IQ": "D"} and m.ff_neg == {"IQN": "IQ"}
    assert (m.clock, m.async_pin, m.async_kind, m.async_active, m.corner) == ("CLK", "RESET_B", "clear", 0, "typ")
    assert m.default_max_transition == pytest.approx(2.5074e-9)
    # kit style: "(D * !RESET_B * !Q * Q_N)" and "!Q*Q_N" read the outputs through the ff model
    state = m.reset_state()
    assert m.holds("(D * !RESET_B * !Q * Q_N)", state, {"CLK": 0, "D": 1, "RESET_B": 0})
    assert m.holds("CLK&!D&RESET_B&!Q*Q_N", state, {"CLK": 1, "D": 0, "RESET_B": 1})


def test_reader_kit_points(kit_text):
    pts = L.points(kit_lib(), KIT_CELL)
    assert pts == L.points(kit_lib(), None, kit_text)              # the one-cell text reads the same
    p = pick(pts, pin="D", timing_type="setup_rising", edge="rise", at=(1, 0))
    assert (p.index_1, p.index_2, p.value) == pytest.approx((0.51636e-9, 0.0186e-9, 0.271798e-9))
    p = pick(pts, pin="CLK", kind="min_pulse_width", edge="fall", at=(0,))
    assert (p.index_1, p.index_2, p.related, p.value) == (pytest.approx(0.0186e-9), None, "CLK",
                                                          pytest.approx(0.131073e-9))
    assert pick(pts, pin="RESET_B", kind="min_pulse_width").edge == "fall"
    assert pick(pts, pin="CLK", kind="capacitance", edge="rise").value == pytest.approx(2.96996e-15)
    assert pick(pts, pin="Q", kind="max_capacitance").value == pytest.approx(0.3e-12)
    assert pick(pts, pin="D", kind="max_transition").value == pytest.approx(2.5074e-9)
    assert pick(pts, kind="leakage_power", when="!CLK&!D&RESET_B&!Q*Q_N").value == pytest.approx(517.585e-12)
    # an internal_power group without when is an entry of its own (when None)
    assert pick(pts, pin="D", kind="internal_power", when=None, edge="rise", at=(0,)).value == pytest.approx(1.5204e-15)
    # scalar "0" power tables (Q<-RESET_B rise, Q_N<-RESET_B fall) give no point
    assert not [p for p in pts if p.pin == "Q" and p.related == "RESET_B" and p.kind == "internal_power"
                and p.edge == "rise"]


def test_reader_errors(tmp_path):
    with pytest.raises(L.LibertyError, match="cannot read"):
        L.points(tmp_path / "none__typ_1p20V_25C.lib")
    with pytest.raises(L.LibertyError, match="not a Liberty file"):
        L.points(tmp_path / "x__typ_1p20V_25C.lib", text="library (x) { cell (a) { pin (A) { ")
    with pytest.raises(L.LibertyError, match="no cell nosuch"):
        L.points(OURS, "nosuch")
    with pytest.raises(L.LibertyError, match="no corner"):
        L.cell_model(tmp_path / "x.lib", text=LF.no_corner(L.read_text(OURS)))


SMALL = """library (small__fast_1p32V_m40C) {
  capacitive_load_unit (1, ff);  time_unit : "1ps";  voltage_unit : "1mV";  leakage_power_unit : "1nW";
  nom_voltage : 1320;  nom_temperature : -40;
  lu_table_template (t2) { variable_1 : total_output_net_capacitance; variable_2 : input_net_transition;
    index_1 ("1, 5"); index_2 ("20, 100, 400"); }
  cell (small) {
    cell_leakage_power : 2;
    pin (A) { direction : input; capacitance : 3; }
    pin (Y) { direction : output; function : "A'";
      timing () { related_pin : "A"; timing_type : combinational; timing_sense : negative_unate;
        cell_rise (t2) { values ("10, 20, 40", "30, 40, 60"); } }
      internal_power () { related_pin : "A"; rise_power (t2) { values ("1, 2, 3", "4, 5, 6"); } } }
  }
}
"""


def test_units_and_transposed_template(tmp_path):
    """ff / ps / mV / nW units to SI; a template naming load before slew is read slew-first."""
    path = tmp_path / "small__fast_1p32V_m40C.lib"
    m, pts = L.cell_model(path, text=SMALL), L.points(path, text=SMALL)
    assert (m.vdd, m.temp, m.corner, m.outputs) == (pytest.approx(1.32), -40.0, "fast", {"Y": "A'"})
    assert pick(pts, kind="capacitance").value == pytest.approx(3e-15)
    assert pick(pts, kind="cell_leakage_power").value == pytest.approx(2e-9)
    p = pick(pts, kind="delay", at=(2, 1))                         # slew 400 ps, load 5 fF
    assert (p.index_1, p.index_2, p.value) == pytest.approx((400e-12, 5e-15, 60e-12))
    p = pick(pts, kind="internal_power", at=(1, 0))                 # 4 fF x (1 mV)^2 per unit
    assert (p.index_1, p.index_2, p.value) == pytest.approx((100e-12, 1e-15, 2 * 1e-15 * 1e-6))
    damaged = LD.set_value(SMALL, p, 7e-21)
    assert L.find(L.points(path, text=damaged), p.key, p.at).value == pytest.approx(7e-21)


@pytest.mark.parametrize("text, base, si", [("1ns", "s", 1e-9), ("10ps", "s", 1e-11), ("1pW", "w", 1e-12),
                                            ("1nW", "w", 1e-9), ("1V", "v", 1.0), ("1mV", "v", 1e-3),
                                            ("ff", "f", 1e-15), ("pf", "f", 1e-12)])
def test_si_unit(text, base, si):
    assert L.si_unit(text, base) == pytest.approx(si)


# ---------------------------------------------------------------- interpolation

def test_interpolation():
    t = L.Table((1.0, 3.0, 7.0), (10.0, 20.0), ((1.0, 2.0), (3.0, 6.0), (11.0, 22.0)))
    assert t.lookup(3.0, 20.0) == 6.0                                 # an index point is its value
    assert t.lookup(2.0, 15.0) == pytest.approx((1 + 2 + 3 + 6) / 4)  # the cell's centre: the mean
    assert t.lookup(5.0, 10.0) == pytest.approx(7.0)                  # along one axis: linear
    assert t.lookup(9.0, 10.0) == pytest.approx(15.0)                 # outside: the end segment, as STA
    one = L.Table((0.0, 2.0), (), ((4.0,), (8.0,)))
    assert one.lookup(0.5) == pytest.approx(5.0)
    assert L.Table((), (), ((3.5,),)).lookup() == 3.5


def test_interpolation_on_our_table():
    table = next(e.table for e in L.entries(OURS) if e.pin == "Q" and e.kind == "delay" and e.edge == "rise"
                 and e.related == "CLK")
    # (0.06 ns, 3 fF): halfway between 0.02 / 0.1 ns and 1 / 5 fF
    want = (0.20042 + 0.22635 + 0.23792 + 0.26389) / 4 * 1e-9
    assert table.lookup(0.06e-9, 3e-15) == pytest.approx(want)


# ---------------------------------------------------------------- boolean expressions and the model

@pytest.mark.parametrize("expr, values, want", [
    ("!Q*Q_N", {"Q": 0, "Q_N": 1}, 1), ("(D * !RESET_B * !Q * Q_N)", {"D": 1, "RESET_B": 0, "Q": 0, "Q_N": 1}, 1),
    ("A'", {"A": 1}, 0), ("A B", {"A": 1, "B": 0}, 0), ("A+B", {"A": 0, "B": 1}, 1),
    ("A|B&C", {"A": 1, "B": 0, "C": 0}, 1),                  # & binds before |
    ("A^B&C", {"A": 1, "B": 0, "C": 0}, 0),                  # ^ binds before &
    ("!(!RESET_B|(!((IQ1)^(IQ2))))", {"RESET_B": 1, "IQ1": 1, "IQ2": 0}, 1),
    ("(IQ2&!IQ3)", {"IQ2": 1, "IQ3": 0}, 1), ("1", {}, 1), ("0", {}, 0), ("!1 + A'", {"A": 0}, 1)])
def test_evaluate(expr, values, want):
    assert L.evaluate(expr, values) == want


@pytest.mark.parametrize("expr", ["A&", "(A", "A)", "", "A # B"])
def test_evaluate_bad(expr):
    with pytest.raises(L.LibertyError):
        L.evaluate(expr, {"A": 1, "B": 1})


def test_model_steps():
    m = L.cell_model(OURS)
    released = {"CLK": 0, "D": 1, "RESET_B": 1}
    s1 = m.next_state(m.reset_state(), released)
    s2 = m.next_state(s1, released)
    assert [m.output_values(s)["Q"] for s in (m.reset_state(), s1, s2)] == [0, 0, 1]   # the 2nd edge shows it
    assert m.next_state(s2, {"CLK": 0, "D": 1, "RESET_B": 0}) == m.reset_state()
    assert m.clock_edges("Q") == {"rise", "fall"}
    h = L.cell_model(ROOT / "cells/irqsync_rstsync2_h/irqsync_rstsync2_h__typ_1p20V_25C.lib")
    assert (h.async_pin, h.async_kind, h.async_active, h.reset_state()) == ("RST", "preset", 1, {"IQ1": 1, "IQ2": 1})
    assert h.clock_edges("RST_SYNC") == {"fall"} and len(h.reachable()) == 3
    t = L.cell_model(ROOT / "cells/irqsync_togglesync/irqsync_togglesync__typ_1p20V_25C.lib")
    s, seen = t.reset_state(), []
    for _ in range(4):
        s = t.next_state(s, {"CLK": 0, "T": 1, "RESET_B": 1})
        seen.append(t.output_values(s)["P"])
    assert seen == [0, 1, 0, 0]                                   # one pulse per toggle


def test_model_leakage_states_match_the_liberty():
    """sync2r_x1: 12 pin states (CLK x D x Q released, CLK x D asserted), each exactly one `when`."""
    m = L.cell_model(OURS)
    whens = [p.when for p in L.points(OURS) if p.kind == "leakage_power"]
    assert len(whens) == 12
    assert all(sum(m.holds(w, s, i) for w in whens) == 1 for s, i in m.conditions())
    assert {w for w in whens for s, i in m.conditions() if m.holds(w, s, i)} == set(whens)


# ---------------------------------------------------------------- the score's draw (make xcheck)

def test_draw():
    pts = L.points(OURS)
    a = L.draw(pts, "a" * 40)
    assert len(a) == len({p.key for p in pts}) and {p.key for p in a} == {p.key for p in pts}
    assert a == L.draw(pts, "a" * 40) and all(p in pts for p in a)
    assert C.draw_cell(["x", "y", "z"], "a" * 40) == C.draw_cell(["z", "y", "x"], "a" * 40)


# ---------------------------------------------------------------- tolerances: just inside passes, just past fails

@pytest.mark.parametrize("kind", sorted(C.TOLERANCE))
@pytest.mark.parametrize("sign", [+1, -1])
def test_tolerance_edges(kind, sign):
    simulated = {"capacitance": 4e-15, "max_capacitance": 20e-15, "internal_power": 25e-15,
                 "leakage_power": 650e-12, "cell_leakage_power": 650e-12}.get(kind, 200e-12)
    limit = C.TOLERANCE[kind].limit(simulated)
    p = L.Point(cell="c", corner="typ", kind=kind, pin="A")
    inside = C.judge(dataclasses.replace(p, value=simulated + sign * 0.999 * limit), simulated)
    past = C.judge(dataclasses.replace(p, value=simulated + sign * 1.001 * limit), simulated)
    assert inside.ok and not past.ok, (inside.text, past.text)
    assert past.text.endswith("FAIL") and inside.text.endswith("OK")


def test_judge_without_simulation():
    p = L.Point(cell="c", corner="typ", kind="delay", pin="Q", value=1e-10)
    for bad in (None, float("nan")):
        v = C.judge(p, bad)
        assert not v.ok and "no simulated value" in v.text


# ---------------------------------------------------------------- searches: the time tolerance follows the clock-to-Q slope

FLAT = 0.17          # ps of clock-to-Q per ps: dff_x1 typ hold rise at (0.3 ns, 0.05 ns), measured
SEARCHED = {"constraint": -48e-12, "min_pulse_width": 120e-12}


def _edges(kind: str, simulated: float, limit: float, sign: int, slope) -> tuple:
    p = L.Point(cell="c", corner="typ", kind=kind, pin="D")
    return tuple(C.judge(dataclasses.replace(p, value=simulated + sign * k * limit), simulated, slope=slope)
                 for k in (0.999, 1.001))


@pytest.mark.parametrize("kind", C.WIDENED)
@pytest.mark.parametrize("sign", [+1, -1])
def test_flat_search_widens_by_ctq_resolution_over_slope(kind, sign):
    simulated = SEARCHED[kind]
    widened = C.TOLERANCE[kind].limit(simulated) + C.CTQ_RESOLUTION / FLAT
    assert widened < C.WIDEN_SHARE * abs(simulated)                   # under the cap here
    inside, past = _edges(kind, simulated, widened, sign, FLAT)
    assert inside.ok and not past.ok, (inside.text, past.text)
    assert "slope 0.17" in past.text


@pytest.mark.parametrize("kind", C.WIDENED)
@pytest.mark.parametrize("sign", [+1, -1])
def test_capture_failure_is_not_widened(kind, sign):
    """slope inf (nothing captured one step before the answer): the base limit."""
    simulated = SEARCHED[kind]
    inside, past = _edges(kind, simulated, C.TOLERANCE[kind].limit(simulated), sign, math.inf)
    assert inside.ok and not past.ok, (inside.text, past.text)


@pytest.mark.parametrize("slope", [0.0, 1e-4])
@pytest.mark.parametrize("sign", [+1, -1])
def test_widening_is_capped_at_a_share_of_the_value(slope, sign):
    """A flat (or falling) curve: the limit stops at WIDEN_SHARE x |simulated|; near zero, where
    that is below the base limit, nothing is added."""
    simulated = SEARCHED["constraint"]
    inside, past = _edges("constraint", simulated, C.WIDEN_SHARE * abs(simulated), sign, slope)
    assert inside.ok and not past.ok, (inside.text, past.text)
    small = 10e-12
    inside, past = _edges("constraint", small, C.TOLERANCE["constraint"].limit(small), sign, slope)
    assert inside.ok and not past.ok, (inside.text, past.text)


def test_slope_rides_on_the_simulated_value_and_only_searches_use_it():
    """simulate's searches return a float carrying .slope: judge reads it; a delay ignores it."""
    from irqsync_xbench.simulate import Searched
    p = L.Point(cell="c", corner="typ", kind="constraint", pin="D", value=-48e-12 + 8e-12)
    assert C.judge(p, Searched(-48e-12, FLAT)).ok and not C.judge(p, -48e-12).ok
    d = L.Point(cell="c", corner="typ", kind="delay", pin="Q", value=200e-12 + 9e-12)
    assert not C.judge(d, Searched(200e-12, FLAT)).ok


@pytest.mark.parametrize("damage", [2.0, 0.5, "swap"])
def test_flat_point_still_sees_a_factor_2_and_an_opposite_sign_swap(damage):
    """The cap at work: on the flattest curve (slope 0) x2, x0.5 and a swap to an opposite-sign
    partner of a value above 14.3 ps (where widening starts) still fail."""
    for simulated in (15e-12, -48e-12, 300e-12):
        value = -0.5 * simulated if damage == "swap" else damage * simulated
        p = L.Point(cell="c", corner="typ", kind="constraint", pin="D", value=value)
        assert not C.judge(p, simulated, slope=0.0).ok, (damage, simulated)


# ---------------------------------------------------------------- damage operators: each must fail, the file passes

# (damage, point selector) on our sync2r_x1 typ; rise/fall and max-for-min are taken where the two
# edges / conditions differ (a swap of equal numbers is harmless and no check can see it)
OUR_DAMAGES = [
    ("x2", dict(pin="Q", related="CLK", kind="delay", edge="rise", at=(0, 0))),
    ("x0.5", dict(pin="Q", related="CLK", kind="transition", edge="fall", at=(2, 2))),
    ("x2", dict(pin="RESET_B", timing_type="recovery_rising", edge="rise", at=(0, 0))),
    ("x0.5", dict(pin="D", kind="capacitance", edge="rise")),
    ("x2", dict(pin="Q", related="CLK", kind="internal_power", edge="rise", at=(1, 1))),
    ("x0.5", dict(kind="leakage_power", when="CLK&D&Q&RESET_B")),
    ("x2", dict(kind="cell_leakage_power")),
    ("x0.5", dict(kind="max_capacitance")),
    ("x2", dict(pin="D", kind="max_transition")),
    ("x0.5", dict(kind="minimum_period")),
    ("x2", dict(pin="CLK", kind="min_pulse_width", edge="rise", at=(0,))),
    ("x0.5", dict(pin="RESET_B", kind="min_pulse_width", at=(0,))),
    ("x2", dict(pin="D", timing_type="setup_rising", edge="rise", at=(1, 0))),
    ("x0.5", dict(pin="D", kind="internal_power", when="!CLK&RESET_B", edge="fall", at=(1,))),
    ("x2", dict(pin="RESET_B", kind="internal_power", when="!CLK&!IQ1&!IQ2", edge="rise", at=(0,))),
    ("rise/fall swapped", dict(pin="Q", related="CLK", kind="delay", edge="fall", at=(2, 2))),
    ("rise/fall swapped", dict(pin="Q", related="CLK", kind="transition", edge="rise", at=(0, 2))),
    ("rise/fall swapped", dict(pin="Q", related="RESET_B", kind="delay", edge="fall", at=(0, 0))),
    ("rise/fall swapped", dict(pin="D", timing_type="setup_rising", edge="fall", at=(0, 0))),
    ("rise/fall swapped", dict(pin="D", kind="capacitance", edge="fall")),
    ("rise/fall swapped", dict(pin="CLK", kind="internal_power", edge="fall", at=(0,))),
    ("rise/fall swapped", dict(pin="CLK", kind="min_pulse_width", edge="fall", at=(0,))),
    ("rise/fall swapped", dict(pin="D", kind="internal_power", when="!CLK&RESET_B", edge="rise", at=(1,))),
    ("rise/fall swapped", dict(pin="RESET_B", kind="min_pulse_width", at=(0,))),
    ("setup/hold swapped", dict(pin="D", timing_type="setup_rising", edge="rise", at=(0, 0))),
    ("setup/hold swapped", dict(pin="D", timing_type="hold_rising", edge="fall", at=(1, 1))),
    ("setup/hold swapped", dict(pin="RESET_B", timing_type="removal_rising", edge="rise", at=(0, 1))),
    ("max taken for min", dict(pin="D", kind="capacitance", edge=None)),
]

KIT_DAMAGES = [
    ("x2", dict(pin="Q", related="CLK", kind="delay", edge="fall", at=(0, 0))),
    ("x0.5", dict(pin="CLK", kind="min_pulse_width", edge="rise", at=(0,))),
    ("x2", dict(pin="D", timing_type="setup_rising", edge="rise", at=(0, 0))),
    ("x0.5", dict(pin="RESET_B", kind="capacitance", edge=None)),
    ("x2", dict(pin="Q_N", related="RESET_B", kind="internal_power", edge="rise", at=(0, 0))),
    ("x0.5", dict(kind="leakage_power", when="!CLK&!D&RESET_B&Q&!Q_N")),
    ("x2", dict(pin="D", kind="max_transition")),
    ("rise/fall swapped", dict(pin="Q", related="CLK", kind="delay", edge="rise", at=(0, 0))),
    ("rise/fall swapped", dict(pin="Q_N", related="RESET_B", kind="delay", edge="rise", at=(0, 0))),
    ("rise/fall swapped", dict(pin="D", timing_type="hold_rising", edge="rise", at=(0, 0))),
    ("rise/fall swapped", dict(pin="CLK", kind="capacitance", edge="rise")),
    ("rise/fall swapped", dict(pin="CLK", kind="min_pulse_width", edge="fall", at=(0,))),
    ("setup/hold swapped", dict(pin="D", timing_type="hold_rising", edge="fall", at=(0, 0))),
    ("setup/hold swapped", dict(pin="RESET_B", timing_type="recovery_rising", edge="rise", at=(0, 0))),
    ("max taken for min", dict(pin="RESET_B", kind="capacitance", edge="rise")),
]


def _conditions_from_liberty(text: str, lib, p: L.Point) -> dict:
    """Per-condition numbers the Liberty itself holds, standing in for the bench's own measurements
    in this simulation-free test: our D capacitance = max(rise_, fall_); the kit's
    rise_capacitance_range (best state, worst state) around its rise_capacitance."""
    if p.edge is None:
        pts = L.points(lib, p.cell, text)
        return {e: pick(pts, pin=p.pin, kind="capacitance", edge=e).value for e in ("rise", "fall")}
    pin = next(g for g in L.library(lib, text).get_groups("cell")[0].get_groups("pin") if g.args[0] == p.pin)
    lo, hi = pin.get_attribute(f"{p.edge}_capacitance_range")
    return {"best state": lo * 1e-12, "worst state": hi * 1e-12}


def _damage_case(text: str, lib, damage: str, want: dict):
    p = pick(L.points(lib, None, text), **want)
    kwargs = {"per_condition": _conditions_from_liberty(text, lib, p)} if damage == "max taken for min" else {}
    damaged = LD.DAMAGES[damage](text, p, **kwargs)
    return p, C.rejudge(text, p, p.value), C.rejudge(damaged, p, p.value)


@pytest.mark.parametrize("damage, want", OUR_DAMAGES, ids=[f"{d}-{i}" for i, (d, _) in enumerate(OUR_DAMAGES)])
def test_damage_ours(damage, want):
    p, clean, damaged = _damage_case(L.read_text(OURS), OURS, damage, want)
    assert clean.ok, clean.text
    assert not damaged.ok, damaged.text


@pytest.mark.parametrize("damage, want", KIT_DAMAGES, ids=[f"{d}-{i}" for i, (d, _) in enumerate(KIT_DAMAGES)])
def test_damage_kit(kit_text, damage, want):
    p, clean, damaged = _damage_case(kit_text, kit_lib(), damage, want)
    assert clean.ok, clean.text
    assert not damaged.ok, damaged.text


def test_damage_covers_every_operator():
    assert {d for d, _ in OUR_DAMAGES} == set(LD.DAMAGES) == {d for d, _ in KIT_DAMAGES}


def test_damage_not_applicable():
    pts = L.points(OURS)
    text = L.read_text(OURS)
    with pytest.raises(LD.DamageError):
        LD.swap_edges(text, pick(pts, kind="capacitance", edge=None))
    with pytest.raises(LD.DamageError):
        LD.swap_setup_hold(text, pick(pts, kind="delay"))
    with pytest.raises(LD.DamageError):
        LD.max_for_min(text, pick(pts, kind="delay", related="CLK"), {"a": 1.0, "b": 2.0})


def test_damage_round_trip_keeps_every_other_number():
    """A damage changes its own table only: every other point reads as before."""
    text, pts = L.read_text(OURS), L.points(OURS)
    p = pick(pts, pin="Q", related="CLK", kind="delay", edge="rise", at=(0, 0))
    after = L.points(OURS, None, LD.scale(text, p, 2.0))
    assert [q for q in after if q.key != p.key] == [q for q in pts if q.key != p.key]
    assert [q.value for q in after if q.key == p.key] == pytest.approx([2 * q.value for q in pts if q.key == p.key])


# ---------------------------------------------------------------- file-level checks

@pytest.mark.parametrize("lib", C.clocked_libs(), ids=lambda p: p.stem)
def test_file_checks(lib):
    """Every entry type present, senses, monotonic tables, positive values, limits (compare.check_file).
    Fails on today's Liberty (1x1 synchroniser constraints, no min_pulse_width / minimum_period /
    max_transition / D and async-pin internal power) until the issue-15 Liberty lands."""
    problems = C.check_file(lib)
    assert not problems, f"{len(problems)} problems:\n" + "\n".join(map(str, problems))


def test_file_checks_pass_a_complete_liberty():
    """Our sync2r_x1 typ in the issue-15 format has every entry and no other problem."""
    assert C.check_file(OURS) == []


def test_file_checks_kit(kit_text):
    """The kit's dfrbp_1 has every entry type but minimum_period, and no other problem."""
    assert [str(p) for p in C.check_file(kit_lib(), None, kit_text)] == ["presence: CLK minimum_period: missing"]


# each planted edit of the kit cell (tests/planted/liberty_file.py), and the problem check_file
# must report for it (none before it)
FILE_DAMAGES = [
    (LF.flip_sense, "sense", "timing_sense negative_unate"),
    (LF.rise_in_clear_arc, "sense", "holds only fall tables"),
    (LF.unate_clock_arc, "sense", "non_unate"),
    (LF.delay_falls_with_load, "monotonic", "delay grows with load"),
    (LF.negative_capacitance, "positive", "D capacitance"),
    (LF.max_cap_past_table, "limit", "top load"),
    (LF.max_transition_past_table, "limit", "top slew"),
    (LF.leakage_mean_off, "consistency", "not the mean"),
    (LF.leakage_state_dropped, "consistency", "0 states' whens hold"),
    (LF.no_mpw, "presence", "CLK min_pulse_width rise"),
    (LF.one_point_setup, "presence", "a 1x1 table"),
]


@pytest.mark.parametrize("change, check, words", FILE_DAMAGES, ids=[c.__name__.strip("_") for c, _, _ in FILE_DAMAGES])
def test_file_checks_catch(kit_text, change, check, words):
    before = [str(p) for p in C.check_file(kit_lib(), None, kit_text)]
    after = [str(p) for p in C.check_file(kit_lib(), None, change(kit_text))]
    new = [p for p in after if p not in before]
    assert any(p.startswith(check) and words in p for p in new), new


# ---------------------------------------------------------------- the command line (no simulation)

@pytest.mark.parametrize("argv, words", [
    (["--cells", "nosuch"], "unknown cell 'nosuch'"), (["--corners", "med"], "unknown corner 'med'"),
    (["--jobs", "0"], "--jobs 0"), (["--jobs", "x"], "invalid int value"),
    (["--seed", "abc", "--all"], "not allowed with"), (["--cells", "sg13g2_nosuch", "--files"], "no cell sg13g2_nosuch")])
def test_cli_bad_input(capsys, argv, words):
    assert xbench_main(argv) == 2
    out = capsys.readouterr()
    assert out.out == "" and out.err.count("\n") == 1 and words in out.err, out.err


def test_cli_file_checks(capsys, tmp_path):
    assert xbench_main(["--files", "--cells", KIT_CELL, "--corners", "typ", "--out", str(tmp_path / "r.md")]) == 1
    out = capsys.readouterr().out
    assert out.splitlines() == ["sg13g2_dfrbp_1 typ: presence: CLK minimum_period: missing"]
    assert (tmp_path / "r.md").read_text() == out


# ---------------------------------------------------------------- independence

FORBIDDEN = ("irqsync.char", "irqsync.views", "irqsync.verify.resim")


def test_xbench_imports_nothing_from_the_char_bench():
    """irqsync_xbench/*.py import nothing from irqsync.char, irqsync.views or resim."""
    found = []
    for path in sorted((ROOT / "irqsync_xbench").glob("*.py")):
        source = path.read_text()
        for node in ast.walk(ast.parse(source)):
            names = []
            if isinstance(node, ast.Import):
                names = [a.name for a in node.names]
            elif isinstance(node, ast.ImportFrom):
                base = ("." * node.level) + (node.module or "")
                names = [base] + [f"{base}.{a.name}" for a in node.names]
            found += [f"{path.name}: {n}" for n in names if n.startswith(FORBIDDEN)
                      or (n.startswith(".") and any(f in n for f in ("char", "views", "resim")))]
        found += [f"{path.name}: {f} (dynamic)" for f in FORBIDDEN if f'"{f}' in source or f"'{f}" in source]
    assert not found, found
