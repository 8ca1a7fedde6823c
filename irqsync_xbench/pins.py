"""The independent bench's input-pin events (simulate.py's part for the pins): the charge and the
supply energy of an input pin's edges from every settled condition (capacitance, the pins' own
internal power) and the settled supply power of a state (leakage_power, cell_leakage_power). Split
from simulate.py, which dispatches to it, to keep each file small; the helpers it uses are
simulate's, imported from there (simulate imports this module once they are defined)."""
from __future__ import annotations

import statistics
from dataclasses import dataclass
from pathlib import Path

from irqsync_xbench import liberty, spice
from irqsync_xbench.simulate import (ACTIVITY, BenchError, CAP_SLEWS, CHARGE_TAIL, ENGINE_MAXSTEP, LEAK_HOLD, SETTLE, SLEW_TOP, _key,
                                     bench, cycles_to, deck, edge_of, energy, judged,
                                     level_check, must, now, rails, settle)
from irqsync_xbench.stimulus import DEFAULT_SLEW, Clocked, ramp_start, trace


# ----------------------------------------------------------------------------- input pin events

@dataclass(frozen=True)
class PinEvent:
    """One edge of an input pin from a settled condition, with what it cost."""
    state: dict
    inputs: dict
    edge: str
    charge: float            # C delivered by the pin's driver (positive on either edge)
    energy: float            # J from VDD over the ramp + ACTIVITY
    switched: tuple[str, ...]
    rails: float = 0.0       # mean of the VDD and VSS energies (the kit's convention)


_PIN_EVENTS: dict = {}
_LEAKAGE: dict = {}


def reach(model, b: Clocked, state: dict, inputs: dict) -> None:
    """Drive the bench from where it is to the settled condition (STATE, INPUTS): async pin, then
    clock cycles found by breadth-first search, then the static input levels."""
    clk, ap = model.clock, model.async_pin
    states, levels = now(model, b)
    others = {p: v for p, v in inputs.items() if p not in (clk, ap)}
    if ap and (model.asserted(inputs) or state == model.reset_state()):
        # the reset state under any input levels: assert, set the levels, let go if the
        # condition has the pin released (a release clocks nothing)
        b.stim.set(ap, model.async_active, b.cursor)
        b.cursor += SETTLE / 2
        b.data({clk: inputs[clk], **others})
        b.cursor += SETTLE
        if not model.asserted(inputs):
            b.stim.set(ap, 1 - model.async_active, b.cursor)
            b.cursor += SETTLE
        return
    if ap and model.asserted(levels):
        b.stim.set(ap, 1 - model.async_active, b.cursor)
        b.cursor += SETTLE
        states = (model.reset_state(),)
    if len(states) != 1:
        raise BenchError(f"{model.name}: stages unknown when setting up a condition")
    if levels[clk] == 1 and not (inputs[clk] == 1 and states[0] == state):
        b.fall(b.cursor)
        b.cursor += SETTLE
    if inputs[clk] == 1 and not (levels[clk] == 1 and states[0] == state):
        vecs = cycles_to(model, states[0], lambda s, n: n == state, model.data_pins)
        if vecs is None:
            raise BenchError(f"{model.name}: condition {state} not reachable")
        for v in vecs[:-1]:
            b.cycle(v)
        b.data(vecs[-1])
        b.rise(b.cursor + SETTLE)
        b.cursor += 2 * SETTLE
    elif inputs[clk] == 0 and states[0] != state:
        vecs = cycles_to(model, states[0], lambda s, n: n == state, model.data_pins)
        if vecs is None:
            raise BenchError(f"{model.name}: condition {state} not reachable")
        for v in vecs:
            b.cycle(v)
    b.data(others)
    b.cursor += SETTLE


def _same(model, states, levels, state, inputs) -> bool:
    return len(states) == 1 and states[0] == state and all(levels[p] == inputs[p] for p in model.inputs)


def pin_bench(model, pin: str, slew: float):
    """Every settled condition once, PIN flipped from it. Returns (bench, [(condition, event)])."""
    b = bench(model, DEFAULT_SLEW, low=SETTLE, high=SETTLE)
    if not model.async_pin:
        settle(model, b, {})
    todo = list(model.conditions(None))
    done = []
    while todo:
        states, levels = now(model, b)
        here = next((c for c in todo if _same(model, states, levels, *c)), None)
        if here is None:
            here = todo[0]
            reach(model, b, *here)
            states, levels = now(model, b)
            if not _same(model, states, levels, *here):
                raise BenchError(f"{model.name}: set-up reached {states} {levels}, not {here}")
        todo.remove(here)
        t0 = b.cursor + ACTIVITY
        rising = here[1][pin] == 0
        t = t0 + (ramp_start(0.0, slew, model.thresholds, rising) * -1)
        ev = b.stim.set(pin, 1 if rising else 0, t, slew)
        done.append((here, ev))
        b.cursor = ev.end(model.thresholds) + ACTIVITY + 0.05e-9
    return b, done


def pin_events(model, netlist, pin: str, slew: float, run_dir) -> list[PinEvent]:
    """PIN's charge and energy from every settled condition at SLEW (cached per process)."""
    key = (str(Path(netlist).resolve()), model.name, model.corner, pin, round(slew * 1e15))
    if key in _PIN_EVENTS:
        return _PIN_EVENTS[key]
    b, done = pin_bench(model, pin, slew)
    th = model.thresholds
    steps = {(s.event.t, s.event.pin): s for s in trace(model, b.stim)}
    m = spice.Meas()
    names = []
    for (state, inputs), ev in done:
        t0, t1 = ev.start(th), ev.end(th)
        checks = [level_check(m, model, o, v, t0) for o, v in model.output_values(state, inputs).items()]
        names.append((m.integ(spice.branch(pin), t0, t1 + CHARGE_TAIL),
                      m.integ(spice.branch(spice.SUPPLY), t0, t1 + ACTIVITY),
                      m.integ(spice.ground_current(), t0, t1 + ACTIVITY), checks))
    d = deck(model, netlist, b, b.cursor, m, maxstep=ENGINE_MAXSTEP)
    r = spice.run_once(d, run_dir, f"pin_{pin}")
    out = []
    for ((state, inputs), ev), (q, e, g, checks) in zip(done, names):
        if not judged(model, r, checks, None):
            raise BenchError(f"{model.name}: outputs not as the ff model says before {pin} at {ev.t:.4g}: {r.folder}")
        sign = -1 if ev.level else 1                  # delivered charge, positive on either edge
        out.append(PinEvent(state, inputs, edge_of(ev.level), sign * must(r[q], "no pin charge"),
                            -model.vdd * must(r[e], "no supply energy"),
                            tuple(steps[(ev.t, pin)].switched()), rails(r, e, g, model)))
    _PIN_EVENTS[key] = out
    return out


def delay_slews(model) -> tuple[float, ...]:
    """The related-pin slews of the cell's delay tables inside our range (spec: capacitance is
    measured at each of them)."""
    try:
        es = liberty.entries(model.lib, model.name)
    except Exception:
        return CAP_SLEWS
    slews = sorted({x for e in es if e.kind == "delay" for x in e.table.index_1 if x <= SLEW_TOP * 1.001})
    return tuple(slews) or CAP_SLEWS


def pin_condition(slew: float, ev: PinEvent) -> str:
    """'20 ps rise CLK=0 D=1 RESET_B=1 IQ1=0 IQ2=0': one pin event (slew, edge, levels before it)."""
    levels = " ".join(f"{k}={v}" for k, v in {**ev.inputs, **ev.state}.items())
    return f"{slew / 1e-12:g} ps {ev.edge} {levels}"


def capacitance(model, netlist, point, run_dir) -> dict[str, float]:
    """Charge / VDD of each pin event the entry is the worst of: every slew, every settled
    condition, the edge(s) the entry names."""
    slews = (point.index_1,) if point.index_1 else delay_slews(model)
    return {pin_condition(s, ev): ev.charge / model.vdd for s in slews
            for ev in pin_events(model, netlist, point.pin, s, run_dir) if point.edge in (None, ev.edge)}


# ----------------------------------------------------------------------------- internal power

CONVENTIONS = ("vdd", "rails")     # our Liberty's internal energy / the kit Liberty's (see rails())


def pin_power(model, netlist, point, run_dir, convention: str = "vdd") -> float:
    """Mean energy of the pin's EDGE over the settled conditions its `when` holds in before the
    edge (as STA picks the group); for the clock's rising edges and the async pin only edges that
    switch no output (the others are booked on the output arcs). The clock's falling edges too are
    split by `when`: "every falling edge" is booked, each in the group whose state it starts from."""
    evs = [ev for ev in pin_events(model, netlist, point.pin, point.index_1, run_dir)
           if ev.edge == point.edge and model.holds(point.when, ev.state, ev.inputs)]
    quiet_only = point.pin == model.async_pin or (point.pin == model.clock and point.edge == "rise")
    if quiet_only:
        evs = [ev for ev in evs if not ev.switched]
    if not evs:
        if quiet_only:
            return 0.0                  # every such edge switches an output: booked on the arc
        raise BenchError(f"{model.name}: no condition for {point.pin} {point.edge} when {point.when}")
    return statistics.fmean(ev.rails if convention == "rails" else ev.energy for ev in evs)


# ----------------------------------------------------------------------------- leakage

def leakage_of(model, netlist, state: dict, inputs: dict, run_dir) -> float:
    """VDD power LEAK_HOLD after the condition is set (cached per process)."""
    key = (str(Path(netlist).resolve()), model.name, model.corner, _key(state), _key(inputs))
    if key in _LEAKAGE:
        return _LEAKAGE[key]
    b = bench(model, DEFAULT_SLEW, low=SETTLE, high=SETTLE)
    if not model.async_pin:
        settle(model, b, {})
    reach(model, b, state, inputs)
    t = b.cursor + LEAK_HOLD
    m = spice.Meas()
    i = m.at(spice.branch(spice.SUPPLY), t)
    checks = [level_check(m, model, o, v, t) for o, v in model.output_values(state, inputs).items()]
    r = spice.run_once(deck(model, netlist, b, t, m, maxstep=None), run_dir, "leak")
    if not judged(model, r, checks, None):
        raise BenchError(f"{model.name}: outputs not as the ff model says in leakage state: {r.folder}")
    _LEAKAGE[key] = -model.vdd * must(r[i], "no supply current")
    return _LEAKAGE[key]


def leakage(model, netlist, when: str | None, run_dir) -> float:
    """Mean over the settled conditions (hidden stage values) WHEN holds in."""
    conds = model.conditions(when)
    if not conds:
        raise BenchError(f"{model.name}: no settled condition where {when} holds")
    return statistics.fmean(leakage_of(model, netlist, s, i, run_dir) for s, i in conds)


def cell_leakage(model, netlist, run_dir) -> float:
    """Mean of the Liberty's leakage states (every condition where it has none)."""
    whens = [e.when for e in liberty.entries(model.lib, model.name) if e.kind == "leakage_power"]
    if not whens:
        return leakage(model, netlist, None, run_dir)
    return statistics.fmean(leakage(model, netlist, w, run_dir) for w in whens)
