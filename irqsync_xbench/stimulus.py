"""Input waveforms of the independent bench, and what the cell's ff model says they do.

An `Event` is one input pin change, timed at the input threshold (50 %) with a Liberty slew
(the 20-80 % time: a linear ramp of slew / (0.8 - 0.2) from rail to rail). A `Stimulus` is the
initial pin levels and the events; `pwl` turns one pin's events into PWL points (ramps that overlap,
as in a pulse narrower than its ramp, meet at their crossing: the pulse never reaches the rail), and
`trace` runs the Liberty ff model (CellModel.next_state) through the events in time order, so a
bench knows which output should move at which clock edge.

`Clocked` builds the usual bench: a cursor in time, cycles of (data change, clock low phase, rising
edge, high phase, falling edge).
"""
from __future__ import annotations

import itertools
from dataclasses import dataclass, field

DEFAULT_SLEW = 50e-12       # s, 20-80 %: pins whose slew the entry does not index


def ramp_time(slew: float, th: dict, rising: bool) -> float:
    """Full 0-100 % ramp of a 20-80 % (Liberty thresholds) slew."""
    lo, hi = (th["slew_lo"], th["slew_hi"]) if rising else (th.get("slew_lo_fall", th["slew_lo"]),
                                                           th.get("slew_hi_fall", th["slew_hi"]))
    return slew / (hi - lo)


def input_fraction(th: dict, rising: bool) -> float:
    return th["in_rise"] if rising else th["in_fall"]


def ramp_start(t: float, slew: float, th: dict, rising: bool) -> float:
    """Start of the ramp whose input-threshold crossing is at T."""
    f = input_fraction(th, rising)
    return t - ramp_time(slew, th, rising) * (f if rising else 1 - f)


def ramp_end(t: float, slew: float, th: dict, rising: bool) -> float:
    return ramp_start(t, slew, th, rising) + ramp_time(slew, th, rising)


@dataclass(frozen=True)
class Event:
    t: float        # s, input threshold crossing
    pin: str
    level: int      # the new level
    slew: float     # s, 20-80 %

    def start(self, th: dict) -> float:
        return ramp_start(self.t, self.slew, th, self.level == 1)

    def end(self, th: dict) -> float:
        return ramp_end(self.t, self.slew, th, self.level == 1)


@dataclass
class Stimulus:
    """Initial input levels and the input events of one bench."""
    initial: dict[str, int]
    events: list[Event] = field(default_factory=list)

    def level_at(self, pin: str, t: float) -> int:
        """The level PIN was last set to at or before T (its ramp may still be running)."""
        lv = self.initial[pin]
        for e in sorted((e for e in self.events if e.pin == pin), key=lambda e: e.t):
            if e.t <= t:
                lv = e.level
        return lv

    def set(self, pin: str, level: int, t: float, slew: float = DEFAULT_SLEW) -> Event | None:
        """Drive PIN to LEVEL at T; nothing if it is at LEVEL already."""
        if self.level_at(pin, t) == level:
            return None
        ev = Event(t, pin, level, slew)
        self.events.append(ev)
        return ev

    def ordered(self) -> list[Event]:
        return sorted(self.events, key=lambda e: e.t)

    def end(self, th: dict) -> float:
        return max((e.end(th) for e in self.events), default=0.0)

    def sources(self, vdd: float, th: dict) -> dict:
        """spice.Deck sources: a DC level for a pin without events, else PWL points."""
        return {p: (vdd * lv if not any(e.pin == p for e in self.events) else pwl(self, p, vdd, th))
                for p, lv in self.initial.items()}


def _segment(e: Event, vdd: float, th: dict) -> tuple[tuple[float, float], tuple[float, float]]:
    v0, v1 = (0.0, vdd) if e.level else (vdd, 0.0)
    return (e.start(th), v0), (e.end(th), v1)


def _meet(a, b) -> tuple[float, float]:
    """Crossing of segment lines a and b (each ((t0, v0), (t1, v1)))."""
    (t0, v0), (t1, v1) = a
    (u0, w0), (u1, w1) = b
    sa, sb = (v1 - v0) / (t1 - t0), (w1 - w0) / (u1 - u0)
    t = (w0 - v0 + sa * t0 - sb * u0) / (sa - sb)
    return t, v0 + sa * (t - t0)


def pwl(stim: Stimulus, pin: str, vdd: float, th: dict) -> tuple[tuple[float, float], ...]:
    """PIN's waveform as PWL points from t = 0."""
    pts = [(0.0, vdd * stim.initial[pin])]
    prev = None
    for e in (e for e in stim.ordered() if e.pin == pin):
        seg = _segment(e, vdd, th)
        if prev is not None and seg[0][0] < prev[1][0]:          # ramps overlap: meet at the crossing
            cross = _meet(prev, seg)
            if cross[0] <= pts[-2][0]:
                raise ValueError(f"{pin}: events at {e.t:.4g} s overlap more than one ramp")
            pts[-1] = cross
            pts.append(seg[1])
        else:
            if seg[0][0] < pts[-1][0]:
                raise ValueError(f"{pin}: event at {e.t:.4g} s starts before t = 0")
            pts += [seg[0], seg[1]] if seg[0][0] > pts[-1][0] else [seg[1]]
        prev = seg
    return tuple(pts)


# ----------------------------------------------------------------------------- the ff model

def all_states(model) -> list[dict]:
    return [dict(zip(model.ffs, v)) for v in itertools.product((0, 1), repeat=len(model.ffs))]


def _unique(states) -> tuple[dict, ...]:
    out = []
    for s in states:
        if s not in out:
            out.append(s)
    return tuple(out)


def known(values: list[dict]) -> dict:
    """Merge of several candidates' values: a name's value, or None where they disagree."""
    return {k: (values[0][k] if all(v[k] == values[0][k] for v in values) else None) for k in values[0]}


@dataclass(frozen=True)
class Step:
    """One event and the ff model around it. A cell without async pin powers up anywhere: its
    states are every candidate still possible, and an output is None until they agree."""
    event: Event
    inputs: dict                 # levels before the event
    before: tuple[dict, ...]     # candidate stage values before
    after: tuple[dict, ...]
    out_before: dict             # output -> 0 / 1 / None
    out_after: dict

    def switched(self) -> list[str]:
        return [o for o, v in self.out_after.items() if v is not None and self.out_before[o] is not None
                and v != self.out_before[o]]


def start_states(model, levels: dict) -> tuple[dict, ...]:
    if model.asserted(levels):
        return (model.reset_state(),)
    return tuple(all_states(model))


def apply(model, states, inputs: dict, event: Event) -> tuple[dict, ...]:
    """Stage candidates after EVENT, given the input levels before it."""
    new = dict(inputs, **{event.pin: event.level})
    if model.asserted(new):
        return (model.reset_state(),)
    if event.pin == model.clock and event.level == 1:
        return _unique(model.next_state(s, new) for s in states)
    return tuple(states)


def outputs(model, states, inputs) -> dict:
    return known([model.output_values(s, inputs) for s in states])


def trace(model, stim: Stimulus) -> list[Step]:
    """The ff model through STIM's events in time order."""
    levels = dict(stim.initial)
    states = start_states(model, levels)
    steps = []
    for e in stim.ordered():
        after = apply(model, states, levels, e)
        new = dict(levels, **{e.pin: e.level})
        steps.append(Step(e, dict(levels), states, after, outputs(model, states, levels), outputs(model, after, new)))
        levels, states = new, after
    return steps


# ----------------------------------------------------------------------------- clocked benches

@dataclass
class Clocked:
    """A bench built cycle by cycle. The cursor sits where the clock is low (or high, after
    `hold_high`) and data may change. `cycle` sets the data at the cursor, raises the clock `low`
    later and lowers it `high` after that; the cursor moves to the falling edge."""
    stim: Stimulus
    clock: str
    clock_slew: float
    low: float
    high: float
    cursor: float = 0.0
    data_slew: float = DEFAULT_SLEW
    rises: list[float] = field(default_factory=list)

    def data(self, levels: dict, t: float | None = None, slew: float | None = None) -> None:
        for p, lv in levels.items():
            self.stim.set(p, lv, self.cursor if t is None else t, slew or self.data_slew)

    def rise(self, t: float | None = None) -> float:
        t = self.cursor if t is None else t
        self.stim.set(self.clock, 1, t, self.clock_slew)
        self.rises.append(t)
        return t

    def fall(self, t: float | None = None) -> float:
        t = self.cursor if t is None else t
        self.stim.set(self.clock, 0, t, self.clock_slew)
        return t

    def cycle(self, levels: dict | None = None, high: float | None = None) -> float:
        """One clock cycle; returns the rising edge's time."""
        self.data(levels or {})
        t = self.rise(self.cursor + self.low)
        self.cursor = self.fall(t + (self.high if high is None else high))
        return t

    def wait(self, dt: float) -> float:
        self.cursor += dt
        return self.cursor
