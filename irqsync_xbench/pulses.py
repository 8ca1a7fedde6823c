"""The independent bench's pulse widths and minimum period (simulate.py's part for them): the
narrowest CLK high / low phase and async pulse, and the shortest clock period, each by its own
bisection on a bench built from the CellModel. Split from simulate.py, which dispatches to it, to
keep each file small; the helpers it uses are simulate's, imported from there (simulate imports
this module once they are defined)."""
from __future__ import annotations

from dataclasses import replace

from irqsync_xbench import spice
from irqsync_xbench.simulate import (BenchError, CLOCK_LEVELS, CTQ_FACTOR, CTQ_LOAD, HALF, NOMINAL_LOAD, PERIOD_SLEW, RELEASE_AT,
                                     RELEASE_BEFORE_FIRST, SETTLE, Searched, around,
                                     bench, bisect, clock_condition, ctq_check, deck,
                                     delays, depth, edge_of, excess, judged, level_check,
                                     must, nonreset, searched, settle, with_options)
from irqsync_xbench.stimulus import DEFAULT_SLEW, Clocked, known, ramp_time, start_states, trace


# ----------------------------------------------------------------------------- pulse widths, period

def transfer_vectors(model) -> list[dict]:
    """Data that moves every output: the non-reset level in until the stages stop changing, then
    the reset level in (a new 1 and a new 0); a cell without data pins just clocks its release."""
    data = model.data_pins
    one = {p: nonreset(model) for p in data}
    zero = {p: 1 - nonreset(model) for p in data}
    n = len(model.ffs) + (0 if model.async_pin else 1)
    return [one] * n + ([zero] * n if data else [])


def capture(vec: dict) -> str:
    """The condition a clock pulse bench phase tests: the value its data moves in ("new 1" /
    "new 0"), "release" on a cell without data pins (it moves its released value only)."""
    return f"new {next(iter(vec.values()))}" if vec else "release"


def clock_pulse_bench(model, width: float, pulse: int, slew: float):
    """Every HIGH (pulse 1) or LOW (pulse 0) clock phase WIDTH wide, the others 2 x SETTLE; data
    changes in the middle of the long phases. Returns (bench, clock-caused output moves as
    (time, output, edge, capture)). Each phase holds its data for at least as many edges as the
    chain is deep, from the stages' fixed point, so a move belongs to the phase it happens in."""
    b = bench(model, slew, clock_level=1 - pulse)
    phase = {}
    if not model.async_pin:
        for _ in range(len(model.ffs) + 1):
            _pulse(b, {p: 1 - nonreset(model) for p in model.data_pins}, width, pulse)
    for v in transfer_vectors(model):
        phase[_pulse(b, v, width, pulse)] = capture(v)
    moves = [(s.event.t, o, edge_of(s.out_after[o]), phase.get(s.event.t)) for s in trace(model, b.stim)
             if s.event.pin == model.clock and s.event.level == 1 for o in s.switched()]
    if not moves:
        raise BenchError(f"{model.name}: no output moves in the clock pulse bench")
    return b, moves


def _pulse(b: Clocked, vec: dict, width: float, pulse: int) -> float:
    """One narrow phase with VEC set before it; returns its rising clock edge's time."""
    b.data(vec)
    first = b.cursor + SETTLE
    if pulse == 1:
        b.rise(first)
        b.fall(first + width)
    else:
        b.fall(first)
        b.rise(first + width)
    b.cursor = first + width + SETTLE
    return first if pulse == 1 else first + width


def clock_captures(model) -> tuple[str, ...]:
    """The captures a CLK pulse width is the worse of (those that move an output)."""
    _, moves = clock_pulse_bench(model, 2 * SETTLE, 1, DEFAULT_SLEW)
    return tuple(dict.fromkeys(c for *_, c in moves))


def clock_mpw(model, netlist, point, run_dir) -> dict[str, float]:
    """The narrowest CLK pulse of each capture ("new 1", "new 0"). All captures are in every run
    (the spec's bench); each is judged on its own moves, and runs at the same width are shared."""
    pulse = 1 if point.edge == "rise" else 0
    slew = point.index_1

    def search(options):
        runs = {}

        def run(width):
            if width not in runs:
                b, moves = clock_pulse_bench(model, width, pulse, slew)
                m = spice.Meas()
                checks = [(c, ctq_check(m, model, o, e, t, slew)) for t, o, e, c in moves]
                d = deck(model, netlist, b, b.cursor + SETTLE, m, {o: CTQ_LOAD for o in model.outputs})
                runs[width] = spice.run(replace(d, options=options), run_dir, "mpwclk"), checks
            return runs[width]

        def checks_of(width, capture_):
            r, checks = run(width)
            return r, [ck for c, ck in checks if c == capture_]

        def settled_of(capture_):
            r, own = checks_of(2 * SETTLE, capture_)
            return [must(d, f"{model.name}: clock pulse bench: an output did not move: {r.folder}")
                    for d in delays(r, own)]

        def narrowest(capture_):
            settled = settled_of(capture_)
            w = bisect(lambda x: judged(model, *checks_of(x, capture_), settled), lo, hi, floor, 2 * SETTLE,
                       floor=True)
            if w == floor:           # the definition's floor, no threshold: both benches read it exactly
                return Searched(w)
            return searched(lambda x: excess(*checks_of(x, capture_), settled), w, floor)

        floor = full_swing(model, slew)
        lo, hi = around(point.value, floor, 2 * SETTLE)
        return {c: narrowest(c) for c in clock_captures(model)}

    return with_options(search)


def full_swing(model, slew: float) -> float:
    """The narrowest pulse that reaches the rail: one full ramp (a narrower 50 %-50 % width is a
    pulse that never swings fully, which a Liberty slew does not describe; the kit's and our
    Liberty's pulse widths start there too)."""
    return max(ramp_time(slew, model.thresholds, True), ramp_time(slew, model.thresholds, False))


def async_pulse_bench(model, width: float, slew: float, clock_level: int):
    """Stages full of the non-reset value, an async pulse WIDTH wide with the clock at CLOCK_LEVEL,
    then the clock's N-1 more rising edges with the data held. Returns (bench, level samples)."""
    data = {p: nonreset(model) for p in model.data_pins}
    b = bench(model, DEFAULT_SLEW, low=SETTLE, high=SETTLE)
    b.data(data)
    settle(model, b, data)
    if clock_level == 1:
        t = b.rise(b.cursor + SETTLE) + SETTLE
    else:
        t = b.cursor + SETTLE
    active = model.async_active
    b.stim.set(model.async_pin, active, t, slew)
    b.stim.set(model.async_pin, 1 - active, t + width, slew)
    b.cursor = t + width + SETTLE
    if clock_level == 1:
        b.cursor = b.fall(b.cursor)
    samples = [t + width + SETTLE - 0.05e-9]
    for _ in range(max(len(model.ffs) - 1, 0)):
        rise = b.cycle({})
        samples.append(rise + SETTLE - 0.05e-9)
    return b, samples


def _expected(model, stim, t: float) -> dict:
    """Output values the ff model gives at time T (after the events before T)."""
    steps = [s for s in trace(model, stim) if s.event.t < t]
    if not steps:
        levels = dict(stim.initial)
        return known([model.output_values(s, levels) for s in start_states(model, levels)])
    return steps[-1].out_after


def async_mpw(model, netlist, point, run_dir) -> dict[str, float]:
    """The narrowest async pulse with the clock held high and held low ("CLK=1", "CLK=0")."""
    slew = point.index_1

    def run(width, clock_level, options):
        b, samples = async_pulse_bench(model, width, slew, clock_level)
        m = spice.Meas()
        checks = [level_check(m, model, o, v, t) for t in samples
                  for o, v in _expected(model, b.stim, t).items() if v is not None]
        d = deck(model, netlist, b, samples[-1] + 0.1e-9, m)
        return spice.run(replace(d, options=options), run_dir, f"mpwasync{clock_level}"), checks

    def search(clock_level, options):
        passes = lambda w: judged(model, *run(w, clock_level, options), None)
        floor = full_swing(model, slew)
        lo, hi = around(point.value, floor, 2 * SETTLE)
        return bisect(passes, lo, hi, floor, 2 * SETTLE, floor=True)

    return {clock_condition(model, lv): with_options(lambda o: search(lv, o)) for lv in CLOCK_LEVELS}


def min_pulse_width(model, netlist, point, run_dir) -> dict[str, float]:
    if point.pin == model.clock:
        return clock_mpw(model, netlist, point, run_dir)
    if point.pin == model.async_pin:
        return async_mpw(model, netlist, point, run_dir)
    raise BenchError(f"{model.name}: min_pulse_width on {point.pin}, neither clock nor async pin")


def period_bench(model, period: float, edges: int):
    """50 %-duty clock of PERIOD from t = 1 ns, the async pin released 0.8 ns before the first
    edge, every data pin toggling at every falling edge. Returns (bench, rising edge times)."""
    first = RELEASE_AT + RELEASE_BEFORE_FIRST
    b = bench(model, PERIOD_SLEW, release=False)
    if model.async_pin:
        b.stim.set(model.async_pin, 1 - model.async_active, first - RELEASE_BEFORE_FIRST, PERIOD_SLEW)
    rises = []
    for k in range(edges):
        t = first + k * period
        rises.append(b.rise(t))
        b.fall(t + period / 2)
        b.data({p: (k + 1) % 2 for p in model.data_pins}, t + period / 2, PERIOD_SLEW)
    return b, rises


def sample_delay(ctq: dict, out: str, before, after) -> float:
    """Settled clock-to-Q of OUT's move at an edge (its own edge's; where it does not move, or
    never moved that way in the settled run, the slowest it has, else the cell's slowest)."""
    own = ctq.get((out, edge_of(after))) if before != after else None
    return own or max((v for (o, _), v in ctq.items() if o == out), default=max(ctq.values()))


def minimum_period(model, netlist, point, run_dir) -> float:
    n = depth(model)
    edges = n + 7

    def moves(b, rises):
        steps = {s.event.t: s for s in trace(model, b.stim) if s.event.pin == model.clock and s.event.level == 1}
        return [(t, o, steps[t].out_before[o], steps[t].out_after[o]) for t in rises[n - 1:] for o in model.outputs]

    def settled_ctq(options):
        b, rises = period_bench(model, 4 * HALF, edges)
        m = spice.Meas()
        seen = [(t, o, edge_of(a)) for t, o, bf, a in moves(b, rises) if bf is not None and a is not None and bf != a]
        checks = [ctq_check(m, model, o, e, t, PERIOD_SLEW) for t, o, e in seen]
        r = spice.run(replace(deck(model, netlist, b, rises[-1] + 2 * HALF, m, {o: NOMINAL_LOAD for o in model.outputs}),
                              options=options), run_dir, "perref")
        ctq = {}
        for (t, o, e), d in zip(seen, delays(r, checks)):
            ctq[(o, e)] = max(ctq.get((o, e), 0.0), must(d, f"{model.name}: no settled clock-to-Q: {r.folder}"))
        return ctq

    def run(period, ctq, options):
        b, rises = period_bench(model, period, edges)
        m = spice.Meas()
        checks = []
        for t, o, bf, a in moves(b, rises):
            if a is not None:
                checks.append(level_check(m, model, o, a, t + CTQ_FACTOR * sample_delay(ctq, o, bf, a)))
        d = deck(model, netlist, b, max(c.t for c in checks) + 0.05e-9, m, {o: NOMINAL_LOAD for o in model.outputs})
        return spice.run(replace(d, options=options), run_dir, "period"), checks

    def search(options):
        ctq = settled_ctq(options)
        if not ctq:
            raise BenchError(f"{model.name}: no output moves in the minimum-period bench")
        passes = lambda p: judged(model, *run(p, ctq, options), None)
        floor = 2 * ramp_time(PERIOD_SLEW, model.thresholds, True)
        lo, hi = around(point.value, floor, 4 * HALF)
        return bisect(passes, lo, hi, floor, 4 * HALF)

    return with_options(search)
