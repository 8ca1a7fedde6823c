"""Judge a Liberty number against the independent bench, check a file.

Tolerances (``TOLERANCE``): a point passes when |Liberty - simulated| <= abs + rel x |simulated|.
Both benches simulate the same extracted netlist with the same models and the same definition
(README "Liberty: how each entry is measured"), so what is left between them is the waveform
sampling, the search resolution and the printed digits; each limit sits above that and well below
the smallest damage it must see (a factor 2 and x0.5, rise/fall or setup/hold swapped, the best
case of the conditions taken for the worst):

* delay: 3 % + 2 ps. Threshold crossings are interpolated on the solver's time points (~1 ps);
  x2 / x0.5 is caught on any delay above 2 ps / (0.5 - 0.03) = 4.3 ps (ours are > 140 ps),
  swapped cell_rise / cell_fall where they differ by more than 3 % (sync2r_x1: 16 %).
* transition: 3 % + 1 ps: the 20 % and 80 % crossings carry the same interpolation error.
* constraint (setup, hold, recovery, removal) and min_pulse_width: 5 % + 5 ps. Each is a search
  for the smallest passing time; the char bench resolves ~3 ps (-0.0078125 ns = 1/128 ns), this
  bench its own step, and the two pass/fail criteria each sample a clock-to-Q. A swap of setup and
  hold (sync2r_x1 typ: -7.8 vs +21.9 ps) or of rise and fall (-7.8 vs +18.8 ps) is ~30 ps and
  fails; a factor 2 is caught where |value| > 2 x 5 ps / (1 - 2 x 0.05) = 11 ps, so a constraint
  nearer zero than that is judged by its absolute error only (there a factor 2 is < 6 ps of time).
  Each answer is where a clock-to-Q crosses 1.10x settled; where that clock-to-Q moves slowly with
  the time searched (a slow data ramp pushes it out gradually: dff_x1 typ hold at 0.3 ns D slew,
  0.16 ps per ps), a clock-to-Q difference d between the benches moves the answer by d / slope,
  while a capture failure (slope >= 1) leaves it put. So these two kinds get CTQ_RESOLUTION / slope
  more time, the slope the bench measured up to its own answer (``simulated.slope``), capped at
  WIDEN_SHARE x |simulated| (``widening`` says which damages a flat point can no longer see).
* minimum_period: 3 % + 5 ps: one search, as above.
* capacitance: 3 % + 0.02 fF: a charge integral over a ramp, nothing searched; rise/fall swaps on
  CLK (0.04 % apart on sync2r_x1) are harmless and not caught, the D pin's (43 vs 35 fF) are.
* internal_power: 4 % + 0.2 fJ: a supply-current integral over a window that ends in the
  cell's quiescent current; the absolute part covers the leakage in a 1.2 ns window
  (0.7 nW x 1.2 ns ~ 0.001 fJ) and the integration steps; our events are 10-130 fJ.
* leakage_power, cell_leakage_power: 2 % + 1 pW: a settled DC supply current; a mean of states
  is checked as the mean.
* max_capacitance, max_transition: 5 % + 0.1 fF / 2 ps: a search for where a figure reaches its
  limit; capped at the table's top, where both benches read the same number.
These are first picks before the first joint run; each is set from the measured agreement
(``python -m irqsync_xbench --all``) and never loosened to make a point pass.

``rejudge`` reads an entry again from a Liberty TEXT through ``liberty.points``, the path a real
file takes; an entry that is no longer there fails.

File-level checks (``check_file``, no simulation) are listed in its docstring.
"""
from __future__ import annotations

import hashlib
import math
import statistics
from dataclasses import dataclass
from pathlib import Path

from irqsync.paths import ROOT
from irqsync_xbench import liberty as L


# ---------------------------------------------------------------- tolerances and verdicts

@dataclass(frozen=True)
class Tolerance:
    rel: float
    abs: float           # SI

    def limit(self, reference: float) -> float:
        return self.abs + self.rel * abs(reference)


TOLERANCE = {
    "delay": Tolerance(0.03, 2e-12),
    "transition": Tolerance(0.03, 1e-12),
    "constraint": Tolerance(0.05, 5e-12),
    "min_pulse_width": Tolerance(0.05, 5e-12),
    "minimum_period": Tolerance(0.03, 5e-12),
    "capacitance": Tolerance(0.03, 0.02e-15),
    "internal_power": Tolerance(0.04, 0.2e-15),
    "leakage_power": Tolerance(0.02, 1e-12),
    "cell_leakage_power": Tolerance(0.02, 1e-12),
    "max_capacitance": Tolerance(0.05, 0.1e-15),
    "max_transition": Tolerance(0.05, 2e-12),
}

# The clock-to-Q the two benches agree to, same bench and load, s. Measured on dff_x1 typ hold rise
# at (0.3 ns, 0.05 ns), ten offsets -60..0 ps, both at 5 fF: this bench (5 ps step) against the
# characteriser's runs (10 ps step) 0.09 ps apart at most (settled 161.74 / 161.7 ps; the
# characteriser notes 0.16 ps between 5 and 10 ps steps on sync2r_x1). 0.5 ps: 3x that, for the
# other cells and corners.
CTQ_RESOLUTION = 0.5e-12
# The widened limit's cap, a share of |simulated|: below 0.5 so that x0.5 (which moves a value v by
# |v| / 2), x2 (|v|) and a setup/hold or recovery/removal swap to a partner of the other sign
# (sync2r_x1 typ -7.8 / +21.9 ps: more than |v|) stay past it, by 25 % at least.
WIDEN_SHARE = 0.4
WIDENED = ("constraint", "min_pulse_width")       # the searches judged by a clock-to-Q


def widening(kind: str, simulated: float, slope: float | None, base: float) -> float:
    """The time added to BASE (the limit at SIMULATED) for a search answer up to which the judged
    clock-to-Q falls SLOPE s per s (inf: a capture failure): CTQ_RESOLUTION / slope, capped so
    that the limit stays at most WIDEN_SHARE x |simulated| (and never drops below BASE). None: no slope measured (a level-judged
    search, or the definition's floor), nothing added.
    What it costs: widened only where 0.4 |v| > BASE (|v| > 14.3 ps), and there x2, x0.5 and a swap
    with an opposite-sign partner are still caught (see WIDEN_SHARE); a flat point (slope < 0.1)
    no longer sees an error under 0.4 |v| (at -48 ps: 19 ps), e.g. a swap to a same-sign partner or
    a rise/fall swap that close. The minimum period is judged on sampled levels, not widened."""
    if kind not in WIDENED or slope is None:
        return 0.0
    room = max(WIDEN_SHARE * abs(simulated) - base, 0.0)
    return room if slope <= 0 else min(CTQ_RESOLUTION / slope, room)


# how each kind is printed: (unit, SI size)
_SHOW = {"delay": ("ps", 1e-12), "transition": ("ps", 1e-12), "constraint": ("ps", 1e-12),
         "min_pulse_width": ("ps", 1e-12), "minimum_period": ("ps", 1e-12), "max_transition": ("ps", 1e-12),
         "capacitance": ("fF", 1e-15), "max_capacitance": ("fF", 1e-15), "internal_power": ("fJ", 1e-15),
         "leakage_power": ("pW", 1e-12), "cell_leakage_power": ("pW", 1e-12)}


def show(kind: str, value: float | None) -> str:
    """VALUE in the unit people read for KIND: '212.3 ps'."""
    unit, size = _SHOW[kind]
    return "-" if value is None or not math.isfinite(value) else f"{value / size:.4g} {unit}"


@dataclass(frozen=True)
class Verdict:
    point: L.Point
    value: float | None          # the Liberty's (None: the entry is missing)
    simulated: float | None
    error: float | None          # value - simulated
    limit: float
    ok: bool
    text: str
    slope: float | None = None   # d(clock-to-Q)/d(time) at a search's answer (see widening)


def judge(point: L.Point, simulated: float | None, tolerances: dict = TOLERANCE,
          slope: float | None = None) -> Verdict:
    """POINT's Liberty value against the independent bench's SIMULATED value; SLOPE, if not given,
    is SIMULATED's own (simulate's searches return a float carrying it)."""
    return _verdict(point, point.value, simulated, tolerances, slope)


def _verdict(point: L.Point, value: float | None, simulated: float | None, tolerances: dict,
             slope: float | None = None) -> Verdict:
    slope = getattr(simulated, "slope", None) if slope is None else slope
    sim_ok = simulated is not None and math.isfinite(simulated)
    limit = float("nan")
    if sim_ok:
        base = tolerances[point.kind].limit(simulated)
        limit = base + widening(point.kind, simulated, slope, base)
    error = value - simulated if (sim_ok and value is not None) else None
    ok = error is not None and abs(error) <= limit
    flat = f" (slope {slope:.3g})" if sim_ok and point.kind in WIDENED and slope is not None else ""
    why = ("entry missing from the Liberty" if value is None else "no simulated value" if not sim_ok
           else f"error {show(point.kind, error)} limit {show(point.kind, limit)}{flat}")
    text = (f"{point.cell} {point.corner} {point.label()}: Liberty {show(point.kind, value)} "
            f"simulated {show(point.kind, simulated)} {why} {'OK' if ok else 'FAIL'}")
    return Verdict(point, value, simulated, error, limit, ok, text, slope)


def rejudge(text: str, point: L.Point, simulated: float | None, tolerances: dict = TOLERANCE,
            slope: float | None = None) -> Verdict:
    """POINT's entry read again from the Liberty TEXT (e.g. a damaged copy), judged against SIMULATED."""
    again = L.find(L.points(point.lib, point.cell, text), point.key, point.at)
    return _verdict(point, None if again is None else again.value, simulated, tolerances, slope)


# ---------------------------------------------------------------- conditions

_CAP_ATTR = {None: "capacitance", "rise": "rise_capacitance", "fall": "fall_capacitance"}


def worst_over_conditions(point: L.Point, model: L.CellModel) -> bool:
    """Whether POINT's Liberty value is the worst (largest) over conditions the bench measures one
    by one: capacitance (every state and edge; rise_/fall_: every state), min_pulse_width (a new 1
    / a new 0; CLK high / low during an async pulse), an output's async arc: delay, transition and
    energy (CLK high / low)."""
    async_arc = (point.related is not None and point.related == model.async_pin and point.pin in model.outputs
                 and point.kind in ("delay", "transition", "internal_power"))
    return point.kind in ("capacitance", "min_pulse_width") or async_arc


# ---------------------------------------------------------------- the score's draw (make xcheck; gates nothing)

def draw_cell(cells: list[str], seed: str) -> str:
    """One of CELLS chosen by sha256 of SEED (the same seed, the same cell, in any order of CELLS)."""
    h = hashlib.sha256(f"{seed}|cell".encode()).digest()
    return sorted(cells)[int.from_bytes(h[:8], "big") % len(cells)]


# ---------------------------------------------------------------- file-level checks

def clocked_libs(root: Path = ROOT) -> list[Path]:
    """Every committed Liberty of a characterised clocked cell: cells/irqsync_*/ with an ff group."""
    return [p for p in sorted((root / "cells").glob("irqsync_*/*.lib")) if L.cell_model(p).ffs]


@dataclass(frozen=True)
class Problem:
    check: str           # presence | sense | monotonic | positive | limit | consistency
    where: str           # the entry, e.g. "Q<-CLK rising_edge cell_rise"
    text: str

    def __str__(self):
        return f"{self.check}: {self.where}: {self.text}"


def _tables(es, **want) -> list[L.Entry]:
    return [e for e in es if all(getattr(e, k) == v for k, v in want.items())]


def _edge_of_level(level: int) -> str:
    return "rise" if level == 1 else "fall"


def _presence(m: L.CellModel, es: list[L.Entry]) -> list[Problem]:
    """Every entry type the issue-15 Liberty must hold for a clocked cell."""
    miss = []

    def need(where: str, **want):
        if not _tables(es, **want):
            miss.append(Problem("presence", where, "missing"))

    def two_d(where: str, **want):
        for e in _tables(es, **want):
            if len(e.table.index_1) < 2 or len(e.table.index_2) < 2:
                miss.append(Problem("presence", where, f"a {max(len(e.table.index_1), 1)}x"
                                    f"{max(len(e.table.index_2), 1)} table: needs a table over "
                                    "constrained-pin slew x CLK slew (> 1 point on each axis)"))

    clk, ap = m.clock, m.async_pin
    for out in m.outputs:
        for edge in sorted(m.clock_edges(out)):
            for kind in ("delay", "transition"):
                need(f"{out}<-{clk} rising_edge {kind} {edge}", pin=out, related=clk, timing_type="rising_edge",
                     kind=kind, edge=edge)
            need(f"{out}<-{clk} internal_power {edge}", pin=out, related=clk, kind="internal_power", edge=edge)
        need(f"{out} max_capacitance", pin=out, kind="max_capacitance")
        if ap:
            edge = _edge_of_level(m.output_values(m.reset_state())[out])
            ttype = "clear" if edge == "fall" else "preset"
            for kind in ("delay", "transition"):
                need(f"{out}<-{ap} {ttype} {kind} {edge}", pin=out, related=ap, timing_type=ttype, kind=kind, edge=edge)
            need(f"{out}<-{ap} internal_power {edge}", pin=out, related=ap, kind="internal_power", edge=edge)
    for pin in m.inputs:
        for edge in (None, "rise", "fall"):
            need(f"{pin} {_CAP_ATTR[edge]}", pin=pin, kind="capacitance", edge=edge)
        need(f"{pin} max_transition", pin=pin, kind="max_transition")
    for edge in ("rise", "fall"):
        need(f"{clk} min_pulse_width {edge}", pin=clk, kind="min_pulse_width", edge=edge)
    need(f"{clk} minimum_period", pin=clk, kind="minimum_period")
    if not [e for e in _tables(es, pin=clk, kind="internal_power") if e.when]:
        miss.append(Problem("presence", f"{clk} internal_power", "missing (a table with when)"))
    for d in m.data_pins:
        for ttype in ("setup_rising", "hold_rising"):
            for edge in ("rise", "fall"):
                need(f"{d}<-{clk} {ttype} {edge}_constraint", pin=d, related=clk, timing_type=ttype,
                     kind="constraint", edge=edge)
                two_d(f"{d}<-{clk} {ttype} {edge}_constraint", pin=d, related=clk, timing_type=ttype, edge=edge)
        need(f"{d} internal_power", pin=d, kind="internal_power")
    if ap:
        release = _edge_of_level(1 - m.async_active)
        for ttype in ("recovery_rising", "removal_rising"):
            need(f"{ap}<-{clk} {ttype} {release}_constraint", pin=ap, related=clk, timing_type=ttype,
                 kind="constraint", edge=release)
            two_d(f"{ap}<-{clk} {ttype} {release}_constraint", pin=ap, related=clk, timing_type=ttype, edge=release)
        need(f"{ap} min_pulse_width {_edge_of_level(m.async_active)}", pin=ap, kind="min_pulse_width",
             edge=_edge_of_level(m.async_active))
        need(f"{ap} internal_power", pin=ap, related=None, kind="internal_power")
    if not [e for e in es if e.kind == "leakage_power" and e.when]:
        miss.append(Problem("presence", "leakage_power", "missing (one per state, with when)"))
    need("cell_leakage_power", kind="cell_leakage_power")
    return miss


def _senses(m: L.CellModel, es: list[L.Entry]) -> list[Problem]:
    """rising_edge arcs non_unate; an async arc's timing_type and timing_sense follow the ff's
    clear / preset and the output function; a clear arc holds only fall tables, a preset only rise."""
    bad = []
    for e in es:
        where = f"{e.pin}<-{e.related} {e.timing_type} {e.kind} {e.edge}"
        if e.timing_type == "rising_edge" and e.sense != "non_unate":
            bad.append(Problem("sense", where, f"timing_sense {e.sense}, a clocked output is non_unate"))
        if e.timing_type in ("clear", "preset") and e.kind in ("delay", "transition"):
            if m.async_pin is None or e.related != m.async_pin:
                bad.append(Problem("sense", where, f"related to {e.related}, the ff's async pin is {m.async_pin}"))
                continue
            out_edge = _edge_of_level(m.output_values(m.reset_state())[e.pin])
            pin_edge = _edge_of_level(m.async_active)
            want_type = "clear" if out_edge == "fall" else "preset"
            want_sense = "positive_unate" if out_edge == pin_edge else "negative_unate"
            if e.timing_type != want_type:
                bad.append(Problem("sense", where, f"the reset drives {e.pin} to "
                                   f"{int(out_edge == 'rise')}: timing_type {want_type}"))
            if e.sense != want_sense:
                bad.append(Problem("sense", where, f"timing_sense {e.sense}: {m.async_pin} {pin_edge} makes "
                                   f"{e.pin} {out_edge}, {want_sense}"))
            if e.edge != out_edge:
                bad.append(Problem("sense", where, f"a {e.timing_type} arc holds only {out_edge} tables"))
    return bad


# Monotonic rules that physics gives: (kind, timing types, axis, direction, why); direction +1
# non-decreasing, -1 non-increasing along index_1 (axis 1) or index_2 (axis 2).
# Not checked, because physics gives them no sign:
# - transition against input slew: a slow input can sharpen the output (sync2r_x1 33.0 -> 32.5 ps);
# - a constraint against the CLK slew: it moves the internal clock later where the clock passes an
#   inverter (threshold ~50 %) and earlier where CLK gates a transmission gate directly (it opens at
#   Vth); dff_x1 fast hold rise grows 37.5 ps from 50 to 300 ps CLK slew at a 50 ps D slew and
#   falls 35.9 ps at a 300 ps D slew;
# - a constraint against the data slew, for the same reason: a data edge reaches a latch threshold
#   above 50 % earlier on a falling ramp the slower it is (irqsync_sync3r_x1_dh slow, hold fall
#   grows 7.8 ps from 50 to 300 ps D slew at both CLK slews);
# - internal power: short-circuit energy first falls, then rises with slew (the kit's CLK pin).
_MONOTONIC = (
    ("delay", None, 2, +1, "delay grows with load"),
    ("transition", None, 2, +1, "transition grows with load"),
    ("delay", None, 1, +1, "delay grows with input slew (the first stage's own delay grows with it)"),
    ("min_pulse_width", None, 1, +1, "a slower edge leaves less of the pulse above the threshold"),
)


def _monotonic(es: list[L.Entry]) -> list[Problem]:
    bad = []
    for kind, ttypes, axis, sign, why in _MONOTONIC:
        slack = TOLERANCE[kind].abs / 4          # printed digits and search steps, not physics
        for e in es:
            if e.kind != kind or (ttypes and e.timing_type not in ttypes):
                continue
            v = e.table.values
            lines = [list(r) for r in v] if axis == 2 else [list(c) for c in zip(*v)]
            for n, line in enumerate(lines):
                if any(sign * (b - a) < -slack for a, b in zip(line, line[1:])):
                    where = f"{e.pin}<-{e.related} {e.timing_type} {e.kind} {e.edge}"
                    bad.append(Problem("monotonic", where, f"{'row' if axis == 2 else 'column'} {n} "
                                       f"{[show(kind, x) for x in line]}: {why}"))
    return bad


_POSITIVE = ("delay", "transition", "capacitance", "leakage_power", "cell_leakage_power", "min_pulse_width",
             "minimum_period", "max_capacitance", "max_transition")


def _positive(es: list[L.Entry]) -> list[Problem]:
    return [Problem("positive", f"{e.pin or 'cell'} {e.timing_type or ''} {e.kind} {e.edge or ''}".replace("  ", " "),
                    f"{show(e.kind, min(min(r) for r in e.table.values))} <= 0")
            for e in es if e.kind in _POSITIVE and min(min(r) for r in e.table.values) <= 0]


def _slew_top(es: list[L.Entry], pin: str) -> float | None:
    """The top of the slew axes PIN drives: its arcs' and power tables' index_1, its constraints'
    index_1, and index_2 of constraints related to it."""
    tops = [max(e.table.index_1) for e in es if e.table.index_1 and e.kind != "constraint"
            and (e.related == pin or (e.pin == pin and e.kind in ("internal_power", "min_pulse_width")))]
    tops += [max(e.table.index_1) for e in es if e.kind == "constraint" and e.pin == pin and e.table.index_1]
    tops += [max(e.table.index_2) for e in es if e.kind == "constraint" and e.related == pin and e.table.index_2]
    return max(tops) if tops else None


def _limits(m: L.CellModel, es: list[L.Entry]) -> list[Problem]:
    """max_capacitance <= the top load index of the output's tables; max_transition <= the top slew."""
    bad = []
    for e in _tables(es, kind="max_capacitance"):
        loads = [max(t.table.index_2) for t in es if t.pin == e.pin and t.kind in ("delay", "transition")
                 and t.table.index_2]
        if loads and e.table.values[0][0] > max(loads) * (1 + 1e-9):
            bad.append(Problem("limit", f"{e.pin} max_capacitance", f"{show(e.kind, e.table.values[0][0])} "
                               f"> the top load {show(e.kind, max(loads))}"))
    for e in _tables(es, kind="max_transition"):
        top = _slew_top(es, e.pin)
        if top is not None and e.table.values[0][0] > top * (1 + 1e-9):
            bad.append(Problem("limit", f"{e.pin} max_transition", f"{show(e.kind, e.table.values[0][0])} "
                               f"> the top slew {show(e.kind, top)}"))
    return bad


# A 50 %-duty clock's phases are half its period, so the period is about twice the wider lone
# pulse (at the period's 50 ps slews). Not exactly: a phase after a short phase starts from a
# latch less regenerated than after a long one, so it may be a few % shorter than the lone pulse
# (dff_x1 typ: 119.1 ps half period, 122.1 ps low pulse). The check catches a period a factor off
# (halved, or twice the narrower pulse: dff_x1 2 x 83.3 ps).
PERIOD_SLEW = 50e-12
PERIOD_SLACK = 0.05


def _consistency(m: L.CellModel, es: list[L.Entry]) -> list[Problem]:
    """cell_leakage_power is the mean of the states; the minimum period is at least two of the
    wider of the CLK pulses (a 50 % clock's phases are half the period)."""
    bad = []
    states = [e.table.values[0][0] for e in es if e.kind == "leakage_power" and e.when]
    for e in _tables(es, kind="cell_leakage_power"):
        if states and not math.isclose(e.table.values[0][0], statistics.fmean(states), rel_tol=1e-3):
            bad.append(Problem("consistency", "cell_leakage_power", f"{show(e.kind, e.table.values[0][0])} is "
                               f"not the mean of the {len(states)} states ({show(e.kind, statistics.fmean(states))})"))
    bad += _leakage_states(m, [e.when for e in es if e.kind == "leakage_power" and e.when])
    mpw = [e.table.lookup(PERIOD_SLEW) for e in _tables(es, pin=m.clock, kind="min_pulse_width")]
    for e in _tables(es, pin=m.clock, kind="minimum_period"):
        if mpw and e.table.values[0][0] < 2 * max(mpw) * (1 - PERIOD_SLACK):
            bad.append(Problem("consistency", f"{m.clock} minimum_period", f"{show(e.kind, e.table.values[0][0])}"
                               f" < twice the wider CLK pulse {show(e.kind, max(mpw))} at 50 ps"))
    return bad


def _leakage_states(m: L.CellModel, whens: list[str]) -> list[Problem]:
    """Each settled state a stimulus reaches is one leakage_power state: exactly one when holds."""
    bad = []
    for state, inputs in m.conditions() if whens else []:
        try:
            n = sum(m.holds(w, state, inputs) for w in whens)
        except L.LibertyError as e:
            return [Problem("consistency", "leakage_power when", str(e))]
        levels = " ".join(f"{k}={v}" for k, v in {**inputs, **m.output_values(state, inputs)}.items())
        p = Problem("consistency", "leakage_power when", f"{n} states' whens hold at {levels}")
        if n != 1 and p not in bad:
            bad.append(p)
    return bad


def check_file(lib_path: str | Path, cell: str | None = None, text: str | None = None) -> list[Problem]:
    """Every file-level problem of a clocked cell's Liberty (no simulation):
    presence: rising_edge arcs with cell_rise/fall and rise/fall_transition on every output; the
      clear/preset arc of the reset edge; setup/hold (each data pin) and recovery/removal (the
      async pin's release edge) as tables over data slew x CLK slew with > 1 point on each axis;
      min_pulse_width on CLK (rise, fall) and on the async pin (its active edge); minimum_period;
      max_transition on every input; max_capacitance on every output; capacitance, rise_ and
      fall_capacitance on every input; internal_power on every output (related CLK and the async
      pin), on CLK (with when), on every data pin and on the async pin; leakage_power states and
      cell_leakage_power;
    sense: see _senses; monotonic: see _MONOTONIC; positive: delays, transitions, capacitances,
      leakages, pulse widths, period and limits above 0; limit: max_capacitance <= the top load,
      max_transition <= the top slew; consistency: cell_leakage_power the mean of the states, every
      reachable settled state matched by exactly one leakage_power when, minimum_period >= 2 x
      the wider CLK min_pulse_width (less PERIOD_SLACK)."""
    m = L.cell_model(lib_path, cell, text)
    es = L.entries(lib_path, cell, text)
    return (_presence(m, es) + _senses(m, es) + _monotonic(es) + _positive(es) + _limits(m, es)
            + _consistency(m, es))
