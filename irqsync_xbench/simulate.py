"""simulate(point, model, netlist, run_dir) -> float: the independent bench's value of one Liberty
number, in SI units, measured as the team's spec of issue 15 defines each entry (README: "Liberty:
how each entry is measured"). No code is shared with the characteriser.

Every bench is built from the CellModel alone: the ff model (next_state, clear/preset) tells which
input sequence moves which output at which clock edge (breadth-first over clock cycles), and which
of two hypotheses a constraint bench must show. Data pins an arc does not need are tied low.

Searches (setup / hold / recovery / removal, pulse widths, minimum period) are plain bisections
to 1 ps with one solver option set; the Liberty value may seed the bracket (two verified ends), the
answer is the bench's own. Those judged by a clock-to-Q (setup, hold, recovery, CLK pulse widths)
return a Searched (a float) that also carries the slope of the clock-to-Q there (one more run
SLOPE_STEP before the answer), which compare turns into a time tolerance. Pin charge, input-pin energy and leakage runs are cached per process.

simulate_conditions(point, ...) -> {condition: value}: an entry whose Liberty value is the worst
(largest) over conditions (capacitance: every pin event; min_pulse_width: each capture on CLK, CLK
high / low on the async pin; an output's async arc: CLK high / low), measured under each one; for
those simulate() is its max, so the damage "a max taken for a min" is built from the same numbers.
"""
from __future__ import annotations

import itertools
import math
from collections import deque
from dataclasses import astuple, dataclass, replace
from pathlib import Path

from irqsync_xbench import liberty, spice
from irqsync_xbench.liberty import names_in
from irqsync_xbench.stimulus import (DEFAULT_SLEW, Clocked, Stimulus, known, ramp_end,
                                     ramp_start, start_states, trace)

HALF = 2e-9               # s, clock phase of timing benches: > ramp (0.67 ns at 0.4 ns) + 1.2 ns activity
SETTLE = 1e-9             # s, a change before the next one in set-up sequences
RELEASE_AT = 0.1e-9       # s, the async pin let go at the start of a bench
CTQ_FACTOR = 1.10         # the "settled" criterion of constraints, pulse widths, minimum period
RESOLUTION = 1e-12        # s, bisection
ACTIVITY = 1.2e-9         # s, energy window after an input ramp (the spec's least)
# An output has settled SETTLE_TRANSITIONS of its own 20-80 % transitions after its 80 % crossing:
# were its tail an RC decay (20 % of the swing left at 80 %, a quarter of that left after each
# further 20-80 % time), 0.2 * 4**-5 = 2e-4 of C VDD^2 would lie outside the window (0.03 fJ at
# 0.1 pF); the real tail is faster (dff_x1 typ, 0.1 pF: 3 or 12 transitions read within 0.01 fJ).
# An arc's energy window ends there when that is later than ACTIVITY after the input ramp.
SETTLE_TRANSITIONS = 5
# an arc run whose output was not at rest around its window is run again, grown by what it measured;
# one whose output had not even finished its move (slow, 0.1 pF: a 1.9 ns clear delay and 0.8 ns
# transition outlast the first window) first with the window and the phases doubled
ARC_ATTEMPTS = 3
ARC_TAIL = 0.1e-9         # s, simulated after an arc's energy window; its least gap to the next input ramp
CHARGE_TAIL = 0.3e-9      # s, pin charge window after the ramp
LEAK_HOLD = 1e-3          # s, leakage read this long after the state is set
NOMINAL_LOAD = 5e-15      # F, max_transition figures and minimum period
# F on the output whose clock-to-Q a search judges (constraints, CLK pulse widths; the minimum period
# already runs at NOMINAL_LOAD). The 1.10x criterion scales with the settled clock-to-Q, and that
# with the load: dff_x1 typ settles at 127.4 ps unloaded, 161.7 ps at 5 fF, so an unloaded bench
# allows 3.4 ps less push-out, which on a slow data ramp (0.16 ps of clock-to-Q per ps) moved hold
# by 18 ps. At 5 fF (the characteriser's load too) the push-out matches its runs within 0.1 ps.
CTQ_LOAD = NOMINAL_LOAD
SLOPE_STEP = 10e-12       # s, the slope run's distance before a search's answer, on its failing side
SLEW_TOP = 0.4e-9         # s, top of the slews our benches use
PERIOD_SLEW = 50e-12      # s, minimum period clock and data
RELEASE_BEFORE_FIRST = 0.8e-9
ENGINE_MAXSTEP = 10e-12   # s, charge / energy runs (integrals: 0.2 % of 5 ps at 2 % of the time)
ARC_MAXSTEP = 2e-12       # s, lone arc runs: a 30 ps transition reads 2 % high at 5 ps
CAP_SLEWS = (0.02e-9, 0.1e-9, 0.4e-9)   # spec: "the delay tables' slews" where no table says


class Searched(float):
    """A searched time (s), with ``slope``: how fast the judged clock-to-Q climbs over its limit
    before the answer, |d(clock-to-Q - 1.10 x settled) / d(time)| (s/s; inf where the data is not
    captured there), so compare can turn a clock-to-Q agreement into a time agreement; None where
    the search judges levels only or stops at its floor."""

    def __new__(cls, value: float, slope: float | None = None):
        self = super().__new__(cls, value)
        self.slope = slope
        return self


class BenchError(RuntimeError):
    """The bench could not measure the point (no sequence moves the output, a search without a
    passing end, the circuit not in the state the ff model says)."""


# ----------------------------------------------------------------------------- the cell

def asleep(model) -> dict:
    """Input levels of a quiet cell: clock and data low, async pin released."""
    lv = {p: 0 for p in model.inputs}
    if model.async_pin:
        lv[model.async_pin] = 1 - model.async_active
    return lv


def nonreset(model) -> int:
    """The data level a stage holds against its async pin (1 for clear, 0 for preset)."""
    return 0 if model.async_kind == "preset" else 1


def chain_depth(model, name: str, seen=()) -> int:
    """Clock edges from an input to NAME (a stage or output function)."""
    if name in model.outputs:
        return max((chain_depth(model, n, seen) for n in names_in(model.outputs[name])), default=0)
    q = model.ff_neg.get(name, name)
    if q not in model.ffs or q in seen:
        return 0
    return 1 + max((chain_depth(model, n, seen + (q,)) for n in names_in(model.ffs[q])), default=0)


def depth(model) -> int:
    return max(chain_depth(model, o) for o in model.outputs)


def cone(model, output: str) -> tuple[str, ...]:
    """The data pins OUTPUT depends on through the stages."""
    todo, seen, pins = list(names_in(model.outputs[output])), set(), set()
    while todo:
        n = todo.pop()
        n = model.ff_neg.get(n, n)
        if n in seen:
            continue
        seen.add(n)
        if n in model.ffs:
            todo += list(names_in(model.ffs[n]))
        elif n in model.data_pins:
            pins.add(n)
    return tuple(p for p in model.data_pins if p in pins)


def vectors(pins) -> list[dict]:
    return [dict(zip(pins, v)) for v in itertools.product((0, 1), repeat=len(pins))]


def _key(state: dict) -> tuple:
    return tuple(sorted(state.items()))


def cycles_to(model, state: dict, goal, pins, limit: int | None = None) -> list[dict] | None:
    """Shortest list of per-cycle data vectors (over PINS, the other data pins low, async released)
    from STATE whose last rising edge satisfies goal(before, after); None if there is none."""
    limit = limit or 2 * len(model.ffs) + 2
    base = {p: 0 for p in model.data_pins}
    queue, seen = deque([(state, [])]), {_key(state)}
    while queue:
        s, path = queue.popleft()
        if len(path) >= limit:
            continue
        for vec in sorted(vectors(pins), key=lambda v: v != (path[-1] if path else base)):  # data held first
            ins = {**asleep(model), **base, **vec}
            n = model.next_state(s, ins)
            if goal(s, n):
                return path + [vec]
            if _key(n) not in seen:
                seen.add(_key(n))
                queue.append((n, path + [vec]))
    return None


def out_of(model, state: dict) -> dict:
    return model.output_values(state, {})


# ----------------------------------------------------------------------------- benches and decks

def bench(model, clock_slew: float, low: float = HALF, high: float = HALF, release: bool = True,
          clock_level: int = 0) -> Clocked:
    """A bench at rest: clock at CLOCK_LEVEL, data low, async pin asserted from t = 0 (the
    operating point is the reset state) and released at RELEASE_AT unless RELEASE is False."""
    init = dict(asleep(model), **{model.clock: clock_level})
    if model.async_pin:
        init[model.async_pin] = model.async_active
    b = Clocked(Stimulus(init), model.clock, clock_slew, low, high, cursor=RELEASE_AT)
    if release and model.async_pin:
        b.stim.set(model.async_pin, 1 - model.async_active, RELEASE_AT)
    return b


def now(model, b: Clocked) -> tuple[dict, dict]:
    """(candidate stage values, input levels) after every event so far."""
    steps = trace(model, b.stim)
    levels = dict(b.stim.initial)
    for s in steps:
        levels[s.event.pin] = s.event.level
    if not steps:
        return start_states(model, levels), levels
    return steps[-1].after, levels


def known_state(model, b: Clocked) -> dict:
    """The stages now: the reset state with an async pin (held from t = 0), else clock zeros in."""
    if not model.async_pin:
        return settle(model, b, {})
    states, _ = now(model, b)
    return states[0]


def settle(model, b: Clocked, vec: dict) -> dict:
    """Clock VEC in until the stages are known and stay (a cell without async pin powers up
    anywhere); returns the state."""
    for _ in range(len(model.ffs) + 2):
        states, levels = now(model, b)
        if len(states) == 1 and model.next_state(states[0], dict(levels, **vec)) == states[0]:
            return states[0]
        b.cycle(vec)
    states, _ = now(model, b)
    if len(states) != 1:
        raise BenchError(f"{model.name}: stages not known after {len(model.ffs) + 2} cycles")
    return states[0]


def deck(model, netlist, b_or_stim, tstop: float, m: spice.Meas, loads: dict | None = None,
         maxstep: float | None = spice.MAXSTEP, options: str = spice.OPTIONS) -> spice.Deck:
    stim = b_or_stim.stim if isinstance(b_or_stim, Clocked) else b_or_stim
    return spice.Deck(model.name, Path(netlist), model.corner, model.vdd, model.temp,
                      stim.sources(model.vdd, model.thresholds), tstop, tuple(m.lines),
                      loads=dict({o: 0.0 for o in model.outputs}, **(loads or {})),
                      maxstep=maxstep, options=options)


def level(model, frac_key: str) -> float:
    return model.vdd * model.thresholds[frac_key]


def slew_levels(model, edge: str) -> tuple[float, float]:
    th = model.thresholds
    lo, hi = (th["slew_lo"], th["slew_hi"]) if edge == "rise" else (th.get("slew_lo_fall", th["slew_lo"]),
                                                                    th.get("slew_hi_fall", th["slew_hi"]))
    return lo * model.vdd, hi * model.vdd


def edge_of(level_: int) -> str:
    return "rise" if level_ else "fall"


@dataclass(frozen=True)
class OutputEdge:
    """Measurement names of one output transition after a given input event."""
    t_in: float          # input threshold crossing of the cause
    mid: str
    lo: str
    hi: str
    edge: str

    def delay(self, r: spice.Result) -> float | None:
        return None if r[self.mid] is None else r[self.mid] - self.t_in

    def transition(self, r: spice.Result) -> float | None:
        if r[self.lo] is None or r[self.hi] is None:
            return None
        return abs(r[self.hi] - r[self.lo])

    def at_rest(self, r: spice.Result, transitions: float) -> float | None:
        """TRANSITIONS of the output's own 20-80 % times after its last slew threshold (80 % of
        the swing): where its tail has died out (see SETTLE_TRANSITIONS)."""
        tr = self.transition(r)
        return None if tr is None else max(r[self.lo], r[self.hi]) + transitions * tr


def watch(m: spice.Meas, model, out: str, edge: str, t_in: float, after: float) -> OutputEdge:
    """OUT's EDGE after AFTER (the ramp start of its cause at T_IN): 50 % and 20/80 % crossings."""
    lo, hi = slew_levels(model, edge)
    mid = level(model, "out_rise" if edge == "rise" else "out_fall")
    return OutputEdge(t_in, m.cross(out, mid, edge, after), m.cross(out, lo, edge, after),
                      m.cross(out, hi, edge, after), edge)


def ramp_of(model, t: float, slew: float, rising: bool) -> tuple[float, float]:
    th = model.thresholds
    return ramp_start(t, slew, th, rising), ramp_end(t, slew, th, rising)


def energy(r: spice.Result, name: str, model, load: float, out_edge: str | None) -> float:
    """Supply energy of a window less the load's C VDD^2 on a rising output."""
    e = -model.vdd * must(r[name], "no VDD charge")
    return e - (load * model.vdd ** 2 if out_edge == "rise" else 0.0)


def rails(r: spice.Result, vdd_name: str, vss_name: str, model) -> float:
    """Mean of the energy VDD delivers and the energy VSS takes (the kit Liberty's convention: its
    output energies grow by C VDD^2 / 2 per load on both edges)."""
    return model.vdd * (-must(r[vdd_name], "no VDD charge") + must(r[vss_name], "no VSS charge")) / 2


def must(value, what: str):
    if value is None:
        raise BenchError(what)
    return value


# ----------------------------------------------------------------------------- arcs

@dataclass(frozen=True)
class ArcResult:
    delay: float
    transition: float
    energy: float            # VDD energy less C VDD^2 on a rising output (our Liberty's convention)
    rails: float             # mean of the VDD and VSS energies, nothing subtracted (the kit's)


def clock_arc_bench(model, out: str, edge: str, slew: float, phase: float = HALF) -> tuple[Clocked, float]:
    """A bench whose last rising clock edge moves OUT to EDGE with settled data; its time. Every
    clock phase lasts PHASE: OUT's earlier move must be at rest before that edge's energy window
    opens, and the window closed before the clock falls."""
    b = bench(model, slew, low=phase, high=phase)
    state = known_state(model, b)
    want = 1 if edge == "rise" else 0
    vecs = cycles_to(model, state, lambda s, n: out_of(model, s)[out] != want and out_of(model, n)[out] == want,
                     cone(model, out))
    if vecs is None:
        raise BenchError(f"{model.name}: no clock sequence moves {out} {edge}")
    t = None
    for v in vecs:
        t = b.cycle(v)
    return b, t


def clock_arc(model, netlist, out: str, edge: str, slew: float, load: float, run_dir) -> ArcResult:
    """Rising clock edge -> OUT's EDGE: delay, transition, energy (clock slew SLEW, load LOAD)."""
    build = lambda phase: clock_arc_bench(model, out, edge, slew, phase)
    return _arc(model, netlist, build, out, edge, slew, True, load, run_dir, "clk")


def next_ramp(stim: Stimulus, th: dict, after: float) -> float:
    """Start of the first input ramp of an event later than AFTER (inf: none)."""
    return min((e.start(th) for e in stim.events if e.t > after), default=float("inf"))


def last_move(model, stim: Stimulus, out: str, before: float):
    """OUT's last move the ff model expects before BEFORE: (its cause, "rise" / "fall"), or None."""
    moves = [s for s in trace(model, stim) if s.event.t < before and out in s.switched()]
    return (moves[-1].event, edge_of(moves[-1].out_after[out])) if moves else None


@dataclass(frozen=True)
class ArcRun:
    """One run of an arc: its numbers, and OUT's moves that tell whether the cell was at rest."""
    result: ArcResult | None       # None: OUT had not finished its move when the run ended
    r: spice.Result
    now: OutputEdge                 # OUT's move the event causes
    before: OutputEdge | None       # OUT's last move before the event (None: it has none)
    start: float                    # the event's ramp start: the energy window opens
    end: float                      # the energy window closes
    next_input: float               # the next input ramp starts

    def lateness(self, transitions: float) -> tuple[float, float]:
        """(OUT's earlier move at rest after the window opened, OUT's move at rest after it
        closed), s, each TRANSITIONS of its own 20-80 % times after its 80 % crossing; <= 0: in time."""
        at = lambda w: must(w.at_rest(self.r, transitions), f"{w.edge} without 20-80 %: {self.r.folder}")
        early = float("-inf") if self.before is None else at(self.before) - self.start
        return early, at(self.now) - self.end


def _arc(model, netlist, build, out, edge, slew, rising_in, load, run_dir, tag) -> ArcResult:
    """The arc of the event BUILD(phase) returns as (bench, its time): a bench whose clock phases
    (and the gap before an async assertion) last PHASE. The energy window runs from the event's
    ramp start to ACTIVITY after its end, or on until OUT is at rest where that is later: a large
    load outlasts ACTIVITY (0.1 pF on an x1 output: 20-80 % in ~0.6 ns at typ). The cell must be at
    rest when the window opens too: OUT's previous move under the same load (sync2r_x1 typ, CLK
    held high: 2.4 fJ of it fell inside the assertion's window at 0.1 pF). A run where either
    fails is run again with the window and the phases grown by what its moves measured (sized
    with one transition more: the rerun's crossings move by a step); every number then comes
    from that run."""
    phase, window = HALF, ACTIVITY
    for _ in range(ARC_ATTEMPTS):
        b, t = build(phase)
        run = _arc_run(model, netlist, b, out, edge, t, slew, rising_in, load, window, run_dir, tag)
        if run.result is None:          # the move not over when the run ended: twice the room
            phase, window = phase + window, 2 * window
            continue
        if max(run.lateness(SETTLE_TRANSITIONS)) <= 0:
            return run.result
        early, late = run.lateness(SETTLE_TRANSITIONS + 1)
        window += max(0.0, late)
        end = run.end + max(0.0, late)
        phase += max(0.0, early, end + ARC_TAIL - run.next_input)
    if run.result is None:
        raise BenchError(f"{model.name} {out}: no 20-80 % {edge} after the edge within {ARC_ATTEMPTS} runs: {run.r.folder}")
    raise BenchError(f"{model.name} {out}: not at rest around the {edge} within {ARC_ATTEMPTS} runs: "
                     f"{run.r.folder}")


def _arc_run(model, netlist, b, out, edge, t, slew, rising_in, load, window, run_dir, tag) -> ArcRun:
    """One run of the arc, energy window from the event's ramp start to WINDOW after its end."""
    m = spice.Meas()
    th = model.thresholds
    t0, t1 = ramp_of(model, t, slew, rising_in)
    t_end = t1 + window
    t_next = next_ramp(b.stim, th, t)
    if t_next < t_end:
        raise BenchError(f"{model.name} {out}: an input moves inside the energy window ({t0:.4g}-{t_end:.4g} s)")
    level_before = m.at(spice.v(out), t0)
    prev = last_move(model, b.stim, out, t)
    w_prev = None if prev is None else watch(m, model, out, prev[1], prev[0].t, prev[0].start(th))
    w = watch(m, model, out, edge, t, t0)
    e = m.integ(spice.branch(spice.SUPPLY), t0, t_end)
    g = m.integ(spice.ground_current(), t0, t_end)
    r = spice.run_once(deck(model, netlist, b, max(t + HALF, t_end + ARC_TAIL), m, {out: load},
                            maxstep=ARC_MAXSTEP), run_dir, tag)
    was = must(r[level_before], f"{model.name} {out}: no level before the edge")
    if (was > model.vdd / 2) == (edge == "rise"):
        raise BenchError(f"{model.name} {out}: already {edge} before the edge ({was:.3f} V): {r.folder}")
    done = w.delay(r) is not None and w.transition(r) is not None
    a = ArcResult(w.delay(r), w.transition(r), energy(r, e, model, load, edge), rails(r, e, g, model)) if done else None
    return ArcRun(a, r, w, w_prev, t0, t_end, t_next)


def async_arc_bench(model, out: str, edge: str, slew: float, clock_level: int,
                    phase: float = HALF) -> tuple[Clocked, float]:
    """OUT at its non-reset value, the clock then held at CLOCK_LEVEL, and the async pin asserted
    (slew SLEW) to move OUT to EDGE as the last event; its time. Every clock phase, and the gap
    before the assertion, lasts PHASE."""
    want_reset = 1 if edge == "rise" else 0
    if out_of(model, model.reset_state())[out] != want_reset:
        raise BenchError(f"{model.name}: the async pin does not move {out} {edge}")
    b = bench(model, DEFAULT_SLEW, low=phase, high=phase)
    state = known_state(model, b)
    vecs = cycles_to(model, state, lambda s, n: out_of(model, n)[out] != want_reset, cone(model, out))
    if vecs is None:
        raise BenchError(f"{model.name}: {out} never leaves its reset value")
    for v in vecs[:-1]:
        b.cycle(v)
    b.data(vecs[-1])
    t_rise = b.rise(b.cursor + b.low)
    if clock_level == 0:
        b.fall(t_rise + phase)
    t = t_rise + (2 if clock_level == 0 else 1) * phase
    b.stim.set(model.async_pin, model.async_active, t, slew)
    return b, t


def async_arc(model, netlist, out: str, edge: str, slew: float, load: float, clock_level: int,
              run_dir) -> ArcResult:
    """Async assertion -> OUT's EDGE from its non-reset value, the clock held at CLOCK_LEVEL."""
    build = lambda phase: async_arc_bench(model, out, edge, slew, clock_level, phase)
    return _arc(model, netlist, build, out, edge, slew, model.async_active == 1, load, run_dir,
                f"async{clock_level}")


CLOCK_LEVELS = (1, 0)      # the clock held high / low: the async entries are the worse of both


def clock_condition(model, level_: int) -> str:
    return f"{model.clock}={level_}"


def async_arcs(model, netlist, out, edge, slew, load, run_dir) -> dict[str, ArcResult]:
    """The assertion arc with the clock held high and held low ("CLK=1", "CLK=0")."""
    return {clock_condition(model, lv): async_arc(model, netlist, out, edge, slew, load, lv, run_dir)
            for lv in CLOCK_LEVELS}


def worse(results) -> ArcResult:
    """Each quantity the worse (larger) of RESULTS (the Liberty's async arc)."""
    return ArcResult(*(max(xs) for xs in zip(*map(astuple, results))))


def worse_async_arc(model, netlist, out, edge, slew, load, run_dir) -> ArcResult:
    return worse(async_arcs(model, netlist, out, edge, slew, load, run_dir).values())


_ARCS: dict = {}


def arcs(model, netlist, point, run_dir) -> dict[str, ArcResult]:
    """The arc of POINT under each condition its Liberty value is the worse of: the clock arc one
    (""), the async arc CLK high and low. Delay, transition and energy come from the same runs:
    cached per process."""
    key = (str(Path(netlist).resolve()), model.name, model.corner, point.related, point.pin, point.edge,
           point.index_1, point.index_2)
    if key not in _ARCS:
        if point.related == model.clock:
            _ARCS[key] = {"": clock_arc(model, netlist, point.pin, point.edge, point.index_1, point.index_2, run_dir)}
        elif point.related == model.async_pin:
            _ARCS[key] = async_arcs(model, netlist, point.pin, point.edge, point.index_1, point.index_2, run_dir)
        else:
            raise BenchError(f"{model.name}: no bench for an arc {point.related} -> {point.pin}")
    return _ARCS[key]


def arc_value(a: ArcResult, kind: str, convention: str = "vdd") -> float:
    """The number of A a delay / transition / internal_power entry states."""
    if kind == "internal_power":
        return a.rails if convention == "rails" else a.energy
    return a.delay if kind == "delay" else a.transition


# ----------------------------------------------------------------------------- searches

def bisect(passes, lo: float, hi: float, lo_limit: float, hi_limit: float, res: float = RESOLUTION,
           floor: bool = False) -> float:
    """Smallest x at which passes(x) holds (it fails below, holds above), by plain bisection to RES.
    [lo, hi] is a first bracket, each end verified and widened to the limits where it does not hold.
    FLOOR: lo_limit is an answer (the search range starts at a bound of the definition)."""
    lo, hi = max(lo, lo_limit), min(hi, hi_limit)
    if not passes(hi):
        lo, hi = hi, hi_limit
        if not passes(hi):
            raise BenchError(f"fails even at the top of the search range ({hi_limit:.4g})")
    if passes(lo):
        if lo > lo_limit:
            hi, lo = lo, lo_limit
        if hi == lo or passes(lo):
            if floor:
                return lo_limit
            raise BenchError(f"passes even at the bottom of the search range ({lo_limit:.4g})")
    while hi - lo > res:
        mid = (lo + hi) / 2
        if passes(mid):
            hi = mid
        else:
            lo = mid
    return hi


def around(value: float | None, lo_limit: float, hi_limit: float, span: float = 50e-12) -> tuple[float, float]:
    """A first bracket around a Liberty value (only to save runs), else the whole range."""
    if value is None or not (lo_limit < value < hi_limit):
        return lo_limit, hi_limit
    return value - span - 0.1 * abs(value), value + span + 0.1 * abs(value)


def with_options(search):
    """Run SEARCH(options) with the bench's option set; on "timestep too small" the whole search
    again with the other set (never a mix inside one search)."""
    try:
        return search(spice.OPTIONS)
    except spice.TimestepTooSmall:
        return search(spice.ALT_OPTIONS)


# ----------------------------------------------------------------------------- checks

@dataclass(frozen=True)
class Ctq:
    """OUT must move to EDGE after the clock edge at T within factor x its settled delay."""
    out: str
    edge: str
    t: float
    name: str


@dataclass(frozen=True)
class Level:
    """OUT must sit at VALUE at time T."""
    out: str
    value: int
    t: float
    name: str


def ctq_check(m, model, out, edge, t, slew) -> Ctq:
    t0, _ = ramp_of(model, t, slew, True)
    return Ctq(out, edge, t, m.cross(out, level(model, "out_rise" if edge == "rise" else "out_fall"), edge, t0))


def level_check(m, model, out, value, t) -> Level:
    return Level(out, value, t, m.at(spice.v(out), t))


def delays(r: spice.Result, checks) -> list[float | None]:
    return [None if r[c.name] is None else r[c.name] - c.t for c in checks if isinstance(c, Ctq)]


def judged(model, r: spice.Result, checks, settled: list[float] | None) -> bool:
    """Every level on its side of VDD/2; every delay present and within CTQ_FACTOR x settled."""
    for c in checks:
        if isinstance(c, Level) and (r[c.name] is None or (r[c.name] > model.vdd / 2) != bool(c.value)):
            return False
    got = delays(r, checks)
    if settled is None:
        return all(d is not None for d in got)
    return all(d is not None and d <= CTQ_FACTOR * s for d, s in zip(got, settled))


def excess(r: spice.Result, checks, settled: list[float]) -> float | None:
    """How far the worst of CHECKS' clock-to-Qs lies past its limit (CTQ_FACTOR x settled), s;
    None where one is missing (nothing captured)."""
    got = delays(r, checks)
    if not got or any(d is None for d in got):
        return None
    return max(d - CTQ_FACTOR * s for d, s in zip(got, settled))


def secant_slope(before: float | None, at_answer: float | None, step: float) -> float | None:
    """|d excess / d time| from STEP before a search's answer (its failing side) to the answer.
    The failing side, not the passing one: past a capture the shown clock-to-Q may be flat (a
    later stage's, sync2r_x1 setup) although one step before nothing was captured, a step function
    (inf). A gradual push-out reads the same either side (dff_x1 typ hold at 0.3 ns D slew: 0.17 /
    0.16 ps per ps); an excess that does not fall towards the answer is noise: 0."""
    if at_answer is None:
        return None
    if before is None:
        return math.inf
    return max((before - at_answer) / step, 0.0)


def searched(excess_at, x: float, bottom: float) -> Searched:
    """X, a search's answer, with the secant slope of EXCESS_AT from SLOPE_STEP before it (not
    below BOTTOM, the search range's) to X."""
    step = min(SLOPE_STEP, x - bottom)
    if step <= 0:
        return Searched(x)
    return Searched(x, secant_slope(excess_at(x - step), excess_at(x), step))


# ----------------------------------------------------------------------------- setup / hold / recovery / removal

@dataclass(frozen=True)
class ConstraintPlan:
    pin: str
    new: int                 # the pin's level after its event
    early: bool              # the event before the clock edge passes (setup, recovery)
    fill: dict | None        # data clocked in before the capture cycle (None: held in reset)
    cycle: dict              # data during the capture cycle (the pin at its old level)
    post: tuple[dict, ...]   # data of the cycles after the capture edge, to the edge that shows it
    out: str
    shows: str | None        # edge the output makes at that edge when the bench passes; None: it keeps
    value: int               # the output's value after that edge when the bench passes


def _fixed_point(model, state, ins):
    for _ in range(len(model.ffs) + 1):
        state = model.next_state(state, ins)
    return state


def _observe(model, s0, ins_pass, ins_fail, options, limit):
    """Shortest post-capture data sequence at whose end an output differs between the two
    hypotheses: (post vectors, output, its value before and after that edge when passing)."""
    a, b = model.next_state(s0, ins_pass), model.next_state(s0, ins_fail)
    queue = deque([(s0, a, b, [])])
    while queue:
        pa, a, b, path = queue.popleft()
        oa, ob = out_of(model, a), out_of(model, b)
        for o in model.outputs:
            if oa[o] != ob[o]:
                return path, o, out_of(model, pa)[o], oa[o]
        if len(path) < limit:
            for v in options:
                ins = dict(asleep(model), **v)
                queue.append((a, model.next_state(a, ins), model.next_state(b, ins), path + [v]))
    raise BenchError(f"{model.name}: no output tells the two constraint hypotheses apart")


def constraint_plan(model, point) -> ConstraintPlan:
    kind = point.timing_type.split("_")[0]              # setup / hold / recovery / removal
    early = kind in ("setup", "recovery")
    low = {p: 0 for p in model.data_pins}
    if point.pin == model.async_pin:
        new, old = 1 - model.async_active, model.async_active
        data = {p: nonreset(model) for p in model.data_pins}
        fill, cycle, options = None, data, [data]
        s0 = model.reset_state()
    else:
        new = 1 if point.edge == "rise" else 0
        old = 1 - new
        fail_captures = old if early else new
        fill = dict(low, **{point.pin: fail_captures})
        cycle = dict(low, **{point.pin: old})
        options = [dict(low, **{point.pin: v}) for v in (0, 1)]
        start = model.reset_state() if model.async_pin else {q: 0 for q in model.ffs}
        s0 = _fixed_point(model, start, dict(asleep(model), **fill))
    base = dict(asleep(model), **cycle)
    with_new = dict(base, **{point.pin: new})
    with_old = dict(base, **{point.pin: old})
    ins_pass, ins_fail = (with_new, with_old) if early else (with_old, with_new)
    post, out, before, after = _observe(model, s0, ins_pass, ins_fail, options, len(model.ffs) + 1)
    return ConstraintPlan(point.pin, new, early, fill, cycle, tuple(post), out,
                          None if before == after else edge_of(after), after)


def constraint_bench(model, plan: ConstraintPlan, tau: float, pin_slew: float, clock_slew: float):
    """The bench at offset TAU (event to clock for early kinds, clock to event for late ones):
    (stimulus, the showing edge's time)."""
    b = bench(model, clock_slew, release=plan.fill is not None)
    if plan.fill is not None:
        settle(model, b, plan.fill)
    t_cap = b.cycle(plan.cycle)
    t_event = t_cap - tau if plan.early else t_cap + tau
    b.stim.set(plan.pin, plan.new, t_event, pin_slew)
    t_show = t_cap
    for v in plan.post:
        t_show = b.cycle(v)
    return b, t_show


def constraint_checks(m, model, plan, t_show, clock_slew):
    if plan.shows:
        return [ctq_check(m, model, plan.out, plan.shows, t_show, clock_slew)]
    return [level_check(m, model, plan.out, plan.value, t_show + 1.9 * HALF)]


def constraint_deck(model, netlist, plan: ConstraintPlan, tau: float, pin_slew: float, clock_slew: float):
    """The deck of one constraint run at offset TAU, CTQ_LOAD on the watched output, and its checks."""
    b, t_show = constraint_bench(model, plan, tau, pin_slew, clock_slew)
    m = spice.Meas()
    checks = constraint_checks(m, model, plan, t_show, clock_slew)
    return deck(model, netlist, b, t_show + 2 * HALF, m, {plan.out: CTQ_LOAD}), checks


def constraint(model, netlist, point, run_dir) -> float:
    plan = constraint_plan(model, point)
    pin_slew, clock_slew = point.index_1, point.index_2
    limit = 0.75 * HALF

    def search(options):
        runs = {}                    # tau -> (result, checks): the answer's run serves the slope too

        def run(tau):
            if tau not in runs:
                d, checks = constraint_deck(model, netlist, plan, tau, pin_slew, clock_slew)
                runs[tau] = spice.run(replace(d, options=options), run_dir, "cons"), checks
            return runs[tau]

        settled = None
        if plan.shows:
            r, checks = run(limit)
            settled = [must(d, f"{model.name}: no settled clock-to-Q at tau = {limit:g}: {r.folder}")
                       for d in delays(r, checks)]
        passes = lambda tau: judged(model, *run(tau), settled)
        lo, hi = around(point.value, -limit, limit)
        tau = bisect(passes, lo, hi, -limit, limit)
        if settled is None:          # a level judged (removal): a capture either happens or not
            return Searched(tau)
        return searched(lambda x: excess(*run(x), settled), tau, -limit)

    return with_options(search)


# the pulse widths and the minimum period live in pulses.py, the input-pin part in pins.py; each
# imports the helpers above from here, so both are bound as modules and read at call time: either
# side may be imported first
from irqsync_xbench import pins as _pins, pulses as _pulses  # noqa: E402


# ----------------------------------------------------------------------------- limits

def _tables(model, pin: str, kind: str):
    return [e for e in liberty.entries(model.lib, model.name) if e.pin == pin and e.kind == kind]


def transition_arcs(model, out: str) -> list[tuple]:
    """OUT's timing arcs as (related pin, related slew, output edge or None for both) inside our
    slew range: one per table slew, as 'any clock slew of the table' asks."""
    arcs = set()
    for e in _tables(model, out, "transition"):
        for x in e.table.index_1:
            if x <= SLEW_TOP * 1.001:
                arcs.add((e.related, x, None if e.related == model.clock else e.edge))
    return sorted(arcs, key=str)


def arc_transition(model, netlist, out, arc_, load, run_dir) -> float:
    related, slew, edge = arc_
    if related == model.clock:
        return max(a.transition for a in clock_moves(model, netlist, slew, {out: load}, run_dir, only=out))
    return worse_async_arc(model, netlist, out, edge, slew, load, run_dir).transition


def falsi(g, lo: float, hi: float, g_lo: float, g_hi: float, rel: float = 0.01, count: int = 12) -> float:
    """Root of g in [lo, hi] (g_lo < 0 <= g_hi), Illinois regula falsi to REL of the root: the
    figures here are smooth in slew and load, so it converges in a few runs."""
    x_old, side = hi, 0
    for _ in range(count):
        x = hi - g_hi * (hi - lo) / (g_hi - g_lo)
        if abs(x - x_old) <= rel * abs(x):
            return x
        gx = g(x)
        if gx < 0:
            lo, g_lo = x, gx
            g_hi, side = (g_hi / 2, -1) if side == -1 else (g_hi, -1)
        else:
            hi, g_hi = x, gx
            g_lo, side = (g_lo / 2, 1) if side == 1 else (g_lo, 1)
        x_old = x
    return x_old


def clock_moves(model, netlist, slew, loads, run_dir, only=None) -> list[ArcResult]:
    """Delay and transition of every clock-caused output move of the transfer bench (a new 1
    and a new 0 through the stages, long clock phases), ONLY one output's if named."""
    b, moves = _pulses.clock_pulse_bench(model, 2 * SETTLE, 1, slew)
    m = spice.Meas()
    ws = [watch(m, model, o, e, t, ramp_of(model, t, slew, True)[0]) for t, o, e, _ in moves if only in (None, o)]
    r = spice.run_once(deck(model, netlist, b, b.cursor + SETTLE, m, loads), run_dir, "xfer")
    lost = f"{model.name}: transfer bench output did not move: {r.folder}"
    return [ArcResult(must(w.delay(r), lost), must(w.transition(r), lost), 0.0, 0.0) for w in ws]


def max_capacitance(model, netlist, point, run_dir) -> float:
    """The load at which OUT's worst transition (every arc, every related slew of the tables)
    reaches default_max_transition; the tables' top load where it does not. The worst arc at the top
    load is followed down (transitions keep their order over the load)."""
    out = point.pin
    target = model.default_max_transition or SLEW_TOP
    loads = sorted({x for e in _tables(model, out, "transition") for x in e.table.index_2})
    at_top = {a: arc_transition(model, netlist, out, a, loads[-1], run_dir) for a in transition_arcs(model, out)}
    worst = max(at_top, key=at_top.get)
    if at_top[worst] < target:
        return loads[-1]
    g = lambda c: arc_transition(model, netlist, out, worst, c, run_dir) - target
    return falsi(g, loads[0], loads[-1], g(loads[0]), at_top[worst] - target)


def _figure(model, netlist, pin, run_dir):
    """The max_transition figure of PIN as a function of its slew."""
    loads = {o: NOMINAL_LOAD for o in model.outputs}
    if pin == model.clock:
        return lambda s: max(a.delay for a in clock_moves(model, netlist, s, loads, run_dir))
    if pin == model.async_pin:
        arcs = [(o, e.edge) for o in model.outputs for e in _tables(model, o, "delay") if e.related == pin]
        return lambda s: max(worse_async_arc(model, netlist, o, edge, s, NOMINAL_LOAD, run_dir).delay
                             for o, edge in set(arcs))
    return lambda s: max(ev.charge for ev in _pins.pin_events(model, netlist, pin, s, run_dir)) / model.vdd


def max_transition(model, netlist, point, run_dir) -> float:
    """The slowest slew (<= the range top) at which the pin's figure reaches 2x its value at the
    fastest table slew; the top where it never does."""
    fig = _figure(model, netlist, point.pin, run_dir)
    fastest = min(_pins.delay_slews(model))
    top = min(model.default_max_transition or SLEW_TOP, SLEW_TOP)
    limit = 2 * fig(fastest)
    g_top = fig(top) - limit
    if g_top < 0:
        return top
    return falsi(lambda s: fig(s) - limit, fastest, top, -limit / 2, g_top)


# ----------------------------------------------------------------------------- entry point

def is_arc(point, model) -> bool:
    """An entry an output's arc states: its delay, transition or internal energy."""
    return point.kind in ("delay", "transition", "internal_power") and point.pin in model.outputs


def per_condition(point, model, convention: str = "vdd"):
    """The measurement (model, netlist, point, run_dir) -> {condition: value} of an entry whose
    Liberty value is the worst (largest) over conditions, else None: capacitance (each pin event),
    min_pulse_width (each capture on CLK, CLK high / low on the async pin), an output's async arc
    (CLK high / low)."""
    if point.kind == "capacitance":
        return _pins.capacitance
    if point.kind == "min_pulse_width":
        return _pulses.min_pulse_width
    if is_arc(point, model) and model.async_pin is not None and point.related == model.async_pin:
        return lambda *a: {c: arc_value(r, point.kind, convention) for c, r in arcs(*a).items()}
    return None


_CONDITIONS: dict = {}


def simulate_conditions(point, model, netlist, run_dir, convention: str = "vdd") -> dict[str, float]:
    """POINT's value under each condition its Liberty value is the worst of (see per_condition),
    {condition: value in SI}; simulate() is the max of it. Cached per process: the damage test
    asks again for a point the entry test measured."""
    measure = per_condition(point, model, convention)
    if measure is None:
        raise BenchError(f"{model.name}: {point.label()} is not a worst case over conditions")
    key = (str(Path(netlist).resolve()), model.name, model.corner, point, convention)
    if key not in _CONDITIONS:
        _CONDITIONS[key] = measure(model, netlist, point, Path(run_dir))
    return _CONDITIONS[key]


def simulate(point, model, netlist, run_dir, convention: str = "vdd") -> float:
    """The independent bench's value of POINT (SI units), on NETLIST (the cell's .subckt).
    CONVENTION of internal energy: "vdd" (the spec's: VDD energy less C VDD^2 on a rising output)
    or "rails" (mean of VDD and VSS energies: the kit Liberty's)."""
    if convention not in _pins.CONVENTIONS:
        raise BenchError(f"energy convention {convention!r}: one of {_pins.CONVENTIONS}")
    run_dir = Path(run_dir)
    kind = point.kind
    if per_condition(point, model, convention) is not None:
        return max(simulate_conditions(point, model, netlist, run_dir, convention).values())
    if is_arc(point, model):
        (a,) = arcs(model, netlist, point, run_dir).values()         # a clock arc: one condition
        return arc_value(a, kind, convention)
    if kind == "internal_power":
        return _pins.pin_power(model, netlist, point, run_dir, convention)
    if kind == "constraint":
        return constraint(model, netlist, point, run_dir)
    if kind == "minimum_period":
        return _pulses.minimum_period(model, netlist, point, run_dir)
    if kind == "leakage_power":
        return _pins.leakage(model, netlist, point.when, run_dir)
    if kind == "cell_leakage_power":
        return _pins.cell_leakage(model, netlist, run_dir)
    if kind == "max_capacitance":
        return max_capacitance(model, netlist, point, run_dir)
    if kind == "max_transition":
        return max_transition(model, netlist, point, run_dir)
    raise BenchError(f"no bench for entry kind {kind!r}")
