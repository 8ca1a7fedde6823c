"""Flop / synchroniser measurements on the bench: clock-to-Q, setup/hold, recovery/removal, clear,
max toggle rate, metastability tau, energy, leakage, pin capacitance.

Edge numbering: edges 0 .. E-1 flush the old D value through all N stages, edge E = N (for a
cell with several paths, the deepest path's N: Cell.flush, so that no other chain still moves) samples the
new value and edge L = E + N - 1 shows it on Q. A cell with no data pin (reset synchroniser: its
data is tied inside) captures the release of its async pin instead: asserted from t = 0 (which also
initialises every stage), released before edge E = 1, its output changes at edge L = N. The capture
and async benches clock at B.bench_period(clock slew); energy at the 500 MHz PERIOD. A search run
ends shortly after the latest passing clock-to-Q (its limit): a later transition fails either way. Setup, hold and recovery pass when Q makes its
transition at edge L within 10 % of its settled clock-to-Q (for N = 1 the classic push-out
criterion; for N > 1 it amounts to "stage 1 captured at edge E"). Removal passes when Q keeps the
reset value. Every search is a k-ary bisection over one monotonic pass/fail function.
"""
from __future__ import annotations

import math
from contextlib import nullcontext
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, replace
from itertools import product

import numpy as np
from scipy import stats

from irqsync.char import bench as B
from irqsync.char import function as F
from irqsync.char.bench import CLOAD, PERIOD, SLEW, T_FIRST, Cell, Deck, bench_period
from irqsync.char.bench import rising as _rising

PUSH_OUT = 1.10             # setup/hold/recovery criterion: clock-to-Q grows 10 %
SETTLED = 0.8e-9            # D (or async release) this long before the edge counts as settled
AFTER_LONG = {"typ": 1.5e-9, "slow": 2.5e-9, "fast": 1.2e-9}   # simulated time past the last edge
# ... in the capture / recovery runs: the slowest clock-to-Q in the tables (0.4 ns slew, 20 fF) plus
# its transition fit with room; clear arcs, tau brackets and leakage keep AFTER_LONG
AFTER = {"typ": 1.0e-9, "slow": 1.6e-9, "fast": 0.8e-9}
# an async release this long before the edge: the reset synchronisers' release passes the clock
# generator (inverter, NOR2) first, and at slow rstsync2_l still missed edge 1 at -0.5 ns (-0.8 ns: caught)
RELEASE_SPAN = 1.2e-9
SEARCH_MARGIN = 0.15e-9     # a search run ends this long after its clock-to-Q limit
# a larger load stretches the output ramp: the runs at it last longer. The energy window must hold
# the output's settling, about five of its 20-80 % transitions past the 80 % crossing (an RC tail
# leaves 20 % there and a quarter of that after each further transition): x1 at slow has 9.4 ps of
# transition per fF, so 50 ps/fF. At 12 ps/fF the window ended early: irqsync_dff_x1 slow, Q rise
# at 0.4 ns / 0.1 pF read 12.65 fJ, 13.75 at 40 ps/fF, 13.76 at 80 (the independent bench: 13.74)
LOAD_SETTLE = 50e-12 / 1e-15
# The 10 ps max step puts up to 2.5 ps (8 %) into a 30 ps output transition, read by linear
# interpolation between time points (irqsync_sync2r_x1 typ, 1 fF: 32.99 ps at 10 ps, 30.53 at 2 ps,
# 30.45 at 0.5 ps; clock-to-Q 200.4 / 201.1 / 201.1 ps; tighter reltol or trtol did not help), as
# the independent bench (irqsync_xbench) showed. A 2 ps max step everywhere costs 3.5x; a
# source with a corner every GRID_STEP over the output's window (ngspice steps onto every PWL
# corner) gives the same 30.46 ps at 1.5x. Only for loads up to GRID_LOAD: a larger load's
# transition (137 ps at 20 fF) carries the same couple of ps as a small fraction.
GRID_STEP, GRID_LOAD = 2e-12, 5e-15


def time_grid(t0: float, t1: float) -> str:
    """A 0 V source whose PWL corners make ngspice step at most GRID_STEP from t0 to t1."""
    n = int((t1 - t0) / GRID_STEP) + 1
    return "Vgrid tgrid 0 PWL(" + " ".join(f"{t0 + k * GRID_STEP!r} 0" for k in range(n)) + ")"
AFTER_META = {"typ": 3.0e-9, "slow": 4.5e-9, "fast": 2.5e-9}   # ... in the tau runs
F_CLK, F_DATA = 500e6, 100e6                                    # MTBF conditions


def rising(k: int, slew_clk: float = SLEW) -> float:
    """Rising edge k of the capture / async bench clock (its period depends on the clock slew)."""
    return _rising(k, bench_period(slew_clk))


def bench_clock(vdd: float, n_edges: int, slew: float) -> list[tuple[float, float]]:
    return B.clock(vdd, n_edges, slew, bench_period(slew))


def async_level(cell: Cell, vdd: float, asserted: bool) -> float:
    """Voltage of the async pin asserted / released (RST is active high, the others low)."""
    return vdd * (cell.async_active if asserted else 1 - cell.async_active)


def _pool(n: int) -> ThreadPoolExecutor:
    return ThreadPoolExecutor(max(1, n))


class NotBracketed(RuntimeError):
    """A search whose range does not hold the pass/fail boundary."""


def widened(attempt, times: int):
    """attempt(0), else attempt(1), ... up to attempt(times) while each misses its boundary
    (NotBracketed); the last one's miss is raised: a search over ranges that grow with i."""
    for i in range(times):
        try:
            return attempt(i)
        except NotBracketed:
            pass
    return attempt(times)


def search(ok, lo: float, hi: float, tol: float, k: int = 3) -> tuple[float, float]:
    """Monotonic pass/fail search: ok(lo) False, ok(hi) True. Returns (fail, pass) within tol."""
    with _pool(k + 1) as ex:
        a, b = ex.map(ok, [lo, hi])
        if a or not b:
            raise NotBracketed(f"search not bracketed in [{lo:.4g}, {hi:.4g}]: ok(lo)={a}, ok(hi)={b}")
        while abs(hi - lo) > tol:
            pts = [lo + (hi - lo) * (i + 1) / (k + 1) for i in range(k)]
            for p, r in zip(pts, ex.map(ok, pts)):
                if r:
                    hi = p
                    break
                lo = p
    return lo, hi


# ------------------------------------------------------------------ the capture experiment
def release_edge(cell: Cell) -> int:
    """Edge at which the output shows a new value that stage 1 took at edge 1."""
    return 2 if cell.pulse else cell.n


@dataclass
class Capture:
    """D goes 1 - d1 -> d1 at rising(E) - setup and, if hold is given, back at rising(E) + hold;
    v1 is the output's new value, observed at edge L. For a chain d1 = v1. A pulse cell's output
    rises at edge E + 1 and falls at E + 2 after a capture (d1: 1 by default, 0 for togglesync's T
    falling, which pulses too)."""
    cell: Cell
    corner: str
    v1: int = 1
    slew_clk: float = SLEW
    slew_d: float = SLEW
    cload: float = CLOAD
    after: float | None = None
    opts: str = B.OPTS_TIMING
    d1: int | None = None
    period: float | None = None      # default bench_period(slew_clk)
    high: float | None = None        # the clock's high phase (default half the period)
    grid: bool = False               # time_grid over the output's window (a table point)

    @property
    def E(self) -> int:
        return self.cell.flush if self.cell.data else 1

    @property
    def L(self) -> int:
        if self.cell.pulse:
            return self.E + (1 if self.v1 else 2)
        return self.E + self.cell.n - 1

    @property
    def d_new(self) -> int:
        return self.d1 if self.d1 is not None else (1 if self.cell.pulse else self.v1)

    def tend(self) -> float:
        return self.at(self.L) + (self.after or AFTER[self.corner] + self.cload * LOAD_SETTLE)

    @property
    def P(self) -> float:
        return self.period or bench_period(self.slew_clk)

    def at(self, k: int) -> float:
        return _rising(k, self.P)

    def _meas(self, vdd: float, t0: float) -> list[str]:
        return [B.m_cross("tq", "q", vdd / 2), B.m_cross("t20", "q", B.SLEW_LO * vdd),
                B.m_cross("t80", "q", B.SLEW_HI * vdd), B.m_integ("qdd", "VVDD", t0, self.tend())]

    def result(self, r: dict, t_ref: float, vdd: float, want: int) -> dict:
        # the output ends at the new value and made its (last) move after the measured edge: one
        # already there before it is a flush that failed, not a capture (irqsync_sync3r_x1_dh slow
        # passed a 141 ps CLK high phase that way, clock-to-Q -8 ns, while 142-200 ps failed)
        ok = (r["qend"] > vdd / 2) == bool(want) and r.get("tq", -math.inf) > t_ref
        out = {"ok": ok, "cq": r["tq"] - t_ref if ok else math.nan,
               "tr": abs(r["t80"] - r["t20"]) if ok and "t80" in r and "t20" in r else math.nan,
               "energy": -r.get("qdd", math.nan) * vdd}
        return out

    def run(self, setup: float = SETTLED, hold: float | None = None) -> dict:
        vdd = B.CORNERS[self.corner][1]
        return self.result(self.deck(setup, hold).run(), self.at(self.L), vdd, self.v1)

    def deck(self, setup: float = SETTLED, hold: float | None = None) -> Deck:
        """D (or the async pin) reaches its new value `setup` before edge E and, with `hold`, leaves it
        `hold` after edge E."""
        vdd = B.CORNERS[self.corner][1]
        srcs = {"clk": B.clock(vdd, self.L + 1, self.slew_clk, self.P) if self.high is None else
                B.clock_phases(vdd, self.L + 1, self.slew_clk, self.P, self.high)}
        if self.cell.data:
            v0, v1 = (1 - self.d_new) * vdd, self.d_new * vdd
            ch = [(self.at(self.E) - setup, v1)] + ([(self.at(self.E) + hold, v0)] if hold is not None else [])
            srcs["d"] = B.steps(v0, ch, self.slew_d)
        else:
            if self.v1 == self.cell.reset_value or hold is not None:
                raise ValueError(f"{self.cell.label}: only the release edge of its output, no hold")
            srcs["rn"] = B.steps(async_level(self.cell, vdd, True),
                                 [(self.at(self.E) - setup, async_level(self.cell, vdd, False))], self.slew_d)
        # the event's energy from the start of its clock ramp: a full ramp earlier would take in the
        # tail of the previous falling clock edge at slow ramps (bench_period leaves 0.1 ns between)
        t0 = self.at(self.L) - B.ramp(self.slew_clk) / 2
        return Deck(self.cell, self.corner, srcs, self.tend(), self.cload, self._meas(vdd, t0), opts=self.opts,
                    extra=time_grid(self.at(self.L), self.tend()) if self.grid else "")


# The activity a clock edge starts lasts beyond its ramp: the clock generator, then the masters that
# open and take the stage before. Measured on irqsync_sync2r_x1 at typ with 0.4 ns clock ramps, the
# falling edge before the measured one still drew 6.6 fJ between 0.1 and 0.2 ns after its ramp
# ended (0.1 ns slews: up to 0.45 ns after the ramp's middle). The energy bench leaves this much
# between a falling ramp's end and the next rising ramp's start, so an event's window holds its own
# edge only (slow corner: about twice the typ delays).
EDGE_ACTIVITY = 1.2e-9


def energy_period(slew_clk: float) -> float:
    """Clock period of the event-energy benches: each half holds a ramp and EDGE_ACTIVITY."""
    return max(bench_period(slew_clk), 2 * (B.ramp(slew_clk) + EDGE_ACTIVITY))


def clk_to_q(cell, corner, v1, slew_clk=SLEW, cload=CLOAD) -> dict:
    """Settled clock-to-Q, output transition (20-80 %) and supply energy of the edge (the clock
    period leaves every earlier edge's activity outside the window, energy_period)."""
    r = Capture(cell, corner, v1, slew_clk=slew_clk, cload=cload, period=energy_period(slew_clk),
                grid=cload <= GRID_LOAD).run()
    if not r["ok"]:
        raise RuntimeError(f"{cell.label} {corner}: did not capture a settled D={v1}")
    vdd = B.CORNERS[corner][1]
    r["internal"] = r["energy"] - (cload * vdd * vdd if v1 else 0.0)   # minus the load's C V^2
    return r


def data_capture(cell, corner, d1, **kw) -> Capture:
    """Capture of a new D = d1, seen on the output's rising edge for a pulse cell."""
    return Capture(cell, corner, 1 if cell.pulse else d1, d1=d1, **kw)


def captured_value(kind: str, d_edge: str) -> int:
    """The D value a setup or hold constraint of a Liberty D edge protects. Liberty names a
    constraint by the constrained pin's own edge: a setup rise_constraint is D rising *before* the
    clock edge (a new 1 must be captured), a hold rise_constraint is D rising *after* it (the old 0
    must still be captured). So hold rise keeps a 0 and hold fall keeps a 1."""
    rising = d_edge == "rise"
    return int(rising) if kind == "setup" else int(not rising)


def constraint_edges(cell: Cell, kind: str) -> tuple[str, ...]:
    """Liberty D edges of a setup or hold table: those whose protected value reaches the output."""
    return tuple(e for e in ("rise", "fall") if captured_value(kind, e) in cell.d_edges)


def setup_hold_edge(cell, corner, kind, d_edge, slew_clk=SLEW, slew_d=SLEW, tol=1e-12) -> float:
    """Setup or hold constraint of the Liberty D edge d_edge ("rise" / "fall")."""
    return setup_hold(cell, corner, captured_value(kind, d_edge), kind, slew_clk, slew_d, tol)


# The setup / hold benches' clock period where bench_period is too short. At slow the clock
# generator is so slow that in a 0.75 ns low phase the master is still being written at the next
# edge (the low pulse width there is 0.63 ns at 0.3 ns slews), so D had to stay longer: with a
# 1.5 ns period irqsync_sync3r_x1 hold fall (0.3 / 0.3 ns slews) read 73.4 ps, with 2.5, 3 or 4 ns
# -39.8 ps (the independent bench, 4 ns: -39.4); at typ the same point moves 0.8 ps, at fast 0.
CONSTRAINT_PERIOD = {"slow": 3e-9}
# A setup / hold range that does not hold the boundary is doubled, at most this often: the Cells v2
# flop's master is written by NMOS stacks, and at slow with 0.3 ns slews its hold lies below -0.4 ns.
WIDEN = 2


def constraint_period(slew_clk: float, corner: str) -> float:
    return max(bench_period(slew_clk), CONSTRAINT_PERIOD.get(corner, 0.0))


def setup_hold(cell, corner, v1, kind, slew_clk=SLEW, slew_d=SLEW, tol=1e-12) -> float:
    """Setup or hold of a new D = v1: setup moves D's edge to v1 before the clock edge, hold moves
    D's edge away from v1 (to 1 - v1) after it; see captured_value for the Liberty edge."""
    kw = dict(slew_clk=slew_clk, slew_d=slew_d, period=constraint_period(slew_clk, corner))
    limit = PUSH_OUT * data_capture(cell, corner, v1, **kw).run()["cq"]
    cap = data_capture(cell, corner, v1, after=limit + SEARCH_MARGIN, **kw)

    def ok(x):
        r = cap.run(setup=x) if kind == "setup" else cap.run(hold=x)
        return r["ok"] and r["cq"] <= limit
    lo, hi = (-0.3e-9, 0.5e-9) if kind == "setup" else (-0.4e-9, 0.4e-9)
    # plain bisection: fewest runs when many searches share the cores
    return widened(lambda i: search(ok, lo * 2 ** i, hi * 2 ** i, tol, k=1), WIDEN)[1]


# ------------------------------------------------------------------ asynchronous pin
def async_deck(cell, corner, a0, changes, slew_clk, slew_a, n_edges, tend, cload=CLOAD, meas=()):
    """The async pin (net rn) starts asserted if a0 and changes at each (t, asserted) of `changes`;
    D (if any) holds the non-reset value."""
    vdd = B.CORNERS[corner][1]
    lvl = lambda a: async_level(cell, vdd, a)   # noqa: E731
    srcs = {"clk": bench_clock(vdd, n_edges, slew_clk), "rn": B.steps(lvl(a0), [(t, lvl(a)) for t, a in changes], slew_a)}
    if cell.data:
        srcs["d"] = [(0.0, vdd * (1 - cell.reset_value))]
    return Deck(cell, corner, srcs, tend, cload, list(meas))


def recovery_removal(cell, corner, kind, slew_clk=SLEW, slew_a=SLEW, tol=1e-12) -> float:
    """Async pin asserted from t=0, released at rising(1) -/+ x; D holds the non-reset value."""
    vdd = B.CORNERS[corner][1]
    L = release_edge(cell)
    at = lambda k: rising(k, slew_clk)   # noqa: E731
    want_cap = 1 - cell.reset_value

    def run(x, after=AFTER[corner]):
        d = async_deck(cell, corner, True, [(at(1) + x, False)], slew_clk, slew_a, L + 1, at(L) + after,
                       meas=[B.m_cross("tq", "q", vdd / 2)])
        r = d.run()
        captured = (r["qend"] > vdd / 2) == bool(want_cap)
        return captured, r.get("tq", math.nan) - at(L)

    if kind == "recovery":
        captured, cq = run(-SETTLED)
        if not captured:        # SETTLED ahead still misses recovery (irqsync_rstsync3_l slow, 0.3 ns
            captured, cq = run(-(bench_period(slew_clk) - 0.1e-9))    # clock slew): right after edge 0
        limit = PUSH_OUT * cq
        short = limit + SEARCH_MARGIN
        return search(lambda s: (lambda c, q: c and q <= limit)(*run(-s, short)), -0.3e-9, RELEASE_SPAN, tol, k=1)[1]
    return search(lambda h: not run(h)[0], -RELEASE_SPAN, 0.5e-9, tol, k=1)[1]


def clear_arc(cell, corner, slew_a=SLEW, cload=CLOAD, clk: int = 1) -> dict:
    """Async assertion -> Q: delay (50 %-50 %) and transition with the flop holding the other value
    (D, or the tied data, holds the non-reset value: Cell.flush edges fill every chain), CLK high
    (clk=1) or low after its last edge (clk=0: the clear pulls another latch of each stage). A
    pulse cell is reset while its output pulses: D rises before edge N, the pulse runs from edge N + 1."""
    vdd = B.CORNERS[corner][1]
    L = cell.n + 1 if cell.pulse else cell.flush - 1
    t_fall = rising(L) + bench_period(SLEW) / 2
    # the clock edge's activity is over, and the output it moved has charged its load (CLK high,
    # 0.1 pF: 1.2 ns after the edge it still drew 18 fJ, found by the independent bench)
    ta = (rising(L) if clk else t_fall) + EDGE_ACTIVITY + cload * LOAD_SETTLE
    tend = ta + AFTER_LONG[corner] + cload * LOAD_SETTLE
    d = async_deck(cell, corner, False, [(ta, True)], SLEW, slew_a, L + 1, tend, cload,
                   [B.m_cross("tq", "q", vdd / 2), B.m_cross("t20", "q", B.SLEW_LO * vdd),
                    B.m_cross("t80", "q", B.SLEW_HI * vdd), B.m_integ("qdd", "VVDD", ta - B.ramp(slew_a) / 2, tend)])
    if cload <= GRID_LOAD:
        d.extra = time_grid(ta, tend)
    if not clk:
        d.sources["clk"] = d.sources["clk"] + B.edge(t_fall, vdd, 0.0, SLEW)
    if cell.pulse:
        d.sources["d"] = B.steps(0.0, [(rising(cell.n) - SETTLED, vdd)], SLEW)
    r = d.run()
    if (r["qend"] > vdd / 2) != bool(cell.reset_value):
        raise RuntimeError(f"{cell.label} {corner}: async pin did not force Q")
    e = -r["qdd"] * vdd - (cload * vdd * vdd if cell.reset_value else 0.0)
    return {"delay": r["tq"] - ta, "tr": abs(r["t80"] - r["t20"]), "internal": e}


def clear_arc_worst(cell, corner, slew_a=SLEW, cload=CLOAD) -> dict:
    """The async arc a user can rely on: each figure the worse (larger) of CLK high and CLK low."""
    both = [clear_arc(cell, corner, slew_a, cload, clk) for clk in (1, 0)]
    return {k: max(r[k] for r in both) for k in both[0]}


# ------------------------------------------------------------------ pulse widths, minimum period
def capture_values(cell: Cell) -> tuple[int, ...]:
    """The new values a capture experiment moves to the output: each D value that reaches it, or
    (no data pin) the released value."""
    return cell.d_edges if cell.data else (1 - cell.reset_value,)


def _capture(cell: Cell, corner: str, v: int, **kw) -> Capture:
    return data_capture(cell, corner, v, **kw) if cell.data else Capture(cell, corner, v, **kw)


def _change_before(cell: Cell, period: float) -> float:
    """How long before the capturing edge the new value arrives in a pulse-width run: mid-cycle for
    D; for a release (no data pin) just after the edge before, so recovery is met however short
    the measured phase is (recovery reaches 0.7 ns at slow)."""
    return period / 2 if cell.data else period - 0.1e-9


def narrowest(ok, lo: float, hi: float, tol: float) -> float:
    """The smallest x in [lo, hi] with ok(x) (monotonic), lo itself if it passes."""
    return lo if ok(lo) else search(ok, lo, hi, tol, k=1)[1]


def settled_cq(cell: Cell, corner: str, v: int, slew: float = SLEW) -> float:
    """Clock-to-Q of a capture settled long before its edge. A release (no data pin) that SETTLED
    ahead of the edge still misses recovery (irqsync_rstsync3_l slow, 0.3 ns clock slew) comes
    right after the edge before instead."""
    cap = _capture(cell, corner, v, slew_clk=slew)
    r = cap.run()
    if not r["ok"] and not cell.data:
        r = cap.run(setup=_change_before(cell, cap.P))
    if not r["ok"]:
        raise RuntimeError(f"{cell.label} {corner}: no settled capture of {v} at {slew:g} s clock slew")
    return r["cq"]


def mpw_clock(cell: Cell, corner: str, level: int, slew: float = SLEW, tol: float = 1e-12) -> float:
    """Narrowest CLK high (level 1, Liberty rise_constraint) or low (level 0, fall_constraint)
    phase, 50 % to 50 %, at which a new settled value still reaches the output at its edge with
    clock-to-Q within PUSH_OUT of its settled value. Every such phase of the clock has the width,
    the other phases are a whole bench period long; the worse of the capture values. A pulse is
    full swing, so at least one whole ramp wide (as the kit's Liberty: its widths at slow slews
    are the ramp): a cell that works at that width gets it."""
    long = bench_period(slew)
    worst = 0.0
    for v in capture_values(cell) or (1,):        # an output that only pulses: its pulse after a new 1
        limit = PUSH_OUT * settled_cq(cell, corner, v, slew)

        def ok(w, v=v, limit=limit):
            cap = _capture(cell, corner, v, slew_clk=slew, period=w + long, high=w if level else long,
                           after=limit + SEARCH_MARGIN)
            r = cap.run(setup=_change_before(cell, cap.P))
            return r["ok"] and r["cq"] <= limit
        worst = max(worst, narrowest(ok, B.ramp(slew), long, tol))
    return worst


def predicted(cell: Cell, d: int | None, edges: list[int | None]) -> list[int | None]:
    """The output after each rising edge of a run that starts with every stage forced to its reset
    value (a cell without async pin: unknown), from the cycle model (irqsync.char.function): the
    data pin at each edge's value in EDGES (None: a cell without data pin), tied pins at their level."""
    model = F.model_for(cell.name)
    row = lambda clk, dv, forced: F.Row(clk, "L", model_values(cell, dv, forced))   # noqa: E731
    rows = [row(0, d, True)] + [row(1, dv, False) for dv in edges] + [row(0, d, False)]
    return [o[cell.out] for o in model.run(rows)][1:]      # after 0, 1, .. len(edges) edges


def _asserted_pulse(cell, corner, w, clk, slew_a) -> bool:
    """An async pulse of width w (50 % to 50 %) with CLK held at clk, the cell holding the
    non-reset value in every stage; then N - 1 rising edges with the data at the non-reset value:
    the output must follow the cycle model from every stage reset, sampled before each edge and
    at the end (a stage the pulse missed shows at the output within N - 1 edges)."""
    vdd = B.CORNERS[corner][1]
    keep = 1 - cell.reset_value
    st = State((keep,) * cell.n if cell.data else (1,) * cell.n, clk, keep if cell.data else None)
    src, t_p = state_stimulus(cell, vdd, st)
    lvl = lambda a: async_level(cell, vdd, a)   # noqa: E731
    v0, ch = src["rn"]
    src["rn"] = (v0, ch + [(t_p, lvl(True), slew_a), (t_p + w, lvl(False), slew_a)])
    P = bench_period(SLEW)
    edges = [t_p + w + RELEASE_SPAN + j * P for j in range(cell.n - 1)]
    v0c, chc = src["clk"]
    if clk and edges:
        chc = chc + [(edges[0] - P / 2, 0.0, SLEW)]
    for j, t in enumerate(edges):
        chc = chc + [(t, vdd, SLEW)] + ([(t + P / 2, 0.0, SLEW)] if j < len(edges) - 1 else [])
    src["clk"] = (v0c, chc)
    tend = (edges[-1] if edges else t_p + w) + AFTER_LONG[corner]
    samples = [t - B.ramp(SLEW) / 2 - 1e-12 for t in edges] + [tend]
    dv = keep if cell.data else None
    want = predicted(cell, dv, [dv] * len(edges))          # before edge j: after j edges; the end
    d = Deck(cell, corner, {n: B.steps(a, c, SLEW) for n, (a, c) in src.items()}, tend, CLOAD,
             [f".meas tran s{i} FIND v(q) AT={t!r}" for i, t in enumerate(samples)])
    r = d.run()
    return all(want_i is None or (r[f"s{i}"] > vdd / 2) == bool(want_i) for i, want_i in enumerate(want))


def mpw_async(cell: Cell, corner: str, slew_a: float = SLEW, tol: float = 1e-12) -> float:
    """Narrowest active (full-swing) pulse of the async pin that resets every stage
    (_asserted_pulse); the worse of CLK held high and held low."""
    return max(narrowest(lambda w, clk=clk: _asserted_pulse(cell, corner, w, clk, slew_a), B.ramp(slew_a),
                         RELEASE_SPAN, tol) for clk in (1, 0))


MIN_PERIOD_EDGES = 8


def _runs_at(cell: Cell, corner: str, period: float, cq_limit: float) -> bool:
    """A 50 %-duty clock of this period, the data toggling at every falling edge (a cell without
    data pin: released before the first edge): after each rising edge the output, sampled cq_limit
    later, holds the cycle model's value."""
    vdd = B.CORNERS[corner][1]
    n_edges = cell.n + MIN_PERIOD_EDGES
    t0 = LOAD_RELEASE + RELEASE_SPAN if cell.async_pin else T_FIRST
    at = lambda k: t0 + k * period   # noqa: E731
    srcs = {"clk": B.clock_phases(vdd, n_edges, SLEW, period, period / 2, t0)}
    dv = [k % 2 for k in range(n_edges)] if cell.data else [None] * n_edges
    if cell.data:
        srcs["d"] = B.steps(0.0, [(at(k - 1) + period / 2, dv[k] * vdd) for k in range(1, n_edges)], SLEW)
    if cell.async_pin:
        srcs["rn"] = B.steps(async_level(cell, vdd, True), [(LOAD_RELEASE, async_level(cell, vdd, False))], SLEW)
    samples = [at(k) + cq_limit for k in range(n_edges)]
    want = predicted(cell, dv[0], dv)[1:]
    d = Deck(cell, corner, srcs, samples[-1] + 1e-12, CLOAD,
             [f".meas tran s{i} FIND v(q) AT={t!r}" for i, t in enumerate(samples)])
    r = d.run()
    return all(w is None or (r[f"s{i}"] > vdd / 2) == bool(w) for i, w in enumerate(want[:n_edges]))


def min_period(cell: Cell, corner: str, tol: float = 1e-12) -> float:
    """Shortest clock period at which the cell keeps up (_runs_at); the sample waits PUSH_OUT
    times the settled clock-to-Q (the worse capture value; an output that only pulses, like
    irqsync_reqack_ack's VALID, its pulse after a new 1)."""
    cq = max(settled_cq(cell, corner, v) for v in capture_values(cell) or (1,))   # a pulse: new 1
    return narrowest(lambda p: _runs_at(cell, corner, p, PUSH_OUT * cq), 2 * B.ramp(SLEW), bench_period(SLEW), tol)


# ------------------------------------------------------------------ divide-by-two
def _divide_run(cell, corner, period: float, n_edges: int, held: bool) -> bool:
    """One divide-by-two run: Q -> kit inverter -> D, rising edges 0 .. n_edges-1; True if Q
    alternates with full logic levels (> 70 % / < 30 % VDD), sampled just before each rising ramp
    from edge 2 on, and after the last edge: held, CLK stays high after it and Q is sampled half a
    period later (the master must have been written far enough to resolve on its own); cycled,
    the clock falls and Q is sampled before the next rising ramp, like every other edge."""
    vdd = B.CORNERS[corner][1]
    slew = min(SLEW, (B.SLEW_HI - B.SLEW_LO) * period / 4)      # ramps fit a 50 % duty cycle
    _, inv = B.load_subckt(B.kit_spice(), "sg13g2_inv_1")
    samples = [_rising(k, period) - B.ramp(slew) / 2 - 1e-12 for k in range(2, n_edges + (0 if held else 1))]
    tend = _rising(n_edges - 1, period) + period / 2 if held else samples[-1] + 1e-12
    if held:
        samples.append(tend - 1e-12)
    d = Deck(cell, corner, {"clk": B.clock(vdd, n_edges + (0 if held else 1), slew, period)}, tend, 0.0,
             [f".meas tran s{i} FIND v(q) AT={t!r}" for i, t in enumerate(samples)],
             extra=inv + "\nXFB d q vdd vss sg13g2_inv_1")
    r = d.run()
    v = [r[f"s{i}"] for i in range(len(samples))]
    bits = [1 if x > 0.7 * vdd else 0 if x < 0.3 * vdd else None for x in v]
    return None not in bits and all(a != b for a, b in zip(bits, bits[1:]))


TOGGLE_RULES = ("held", "cycled")


def divides(cell, corner, period: float, n_edges: int = 8, rule: str = "held") -> bool:
    """Divides by two at this clock period. "held" (the reported max toggle): the last edge held
    (_divide_run) in both directions, n_edges and n_edges + 1 edges, since which way the last edge
    goes depends on the flop's power-up state: with one run only, a master still mid-level at that
    edge passed or failed by that accident (reports/performance.md). "cycled": every edge judged
    after its whole cycle, the slave latch resolving what the master left."""
    if rule == "cycled":
        return _divide_run(cell, corner, period, n_edges, held=False)
    return all(_divide_run(cell, corner, period, n, held=True) for n in (n_edges, n_edges + 1))


def max_toggle(cell, corner, tol=2e-12, rule: str = "held") -> float:
    """Highest clock frequency (Hz) that still divides by two."""
    return 1.0 / search(lambda p: divides(cell, corner, p, rule=rule), 150e-12, 1e-9, tol, k=1)[1]


# ------------------------------------------------------------------ metastability
# tau offsets past the balance point: 3 per decade over 6 decades, the smallest 10x the bisection
# tolerance; fit_tau picks the linear region among them
TAU_OFFSETS = tuple(np.logspace(-16, -10, 19))
TAU_TOL = 1e-17


# the metastability options may move the balance past the coarse bracket (irqsync_sync2r_x1's stage at
# typ, D rise: more than 2 ps); the fine search then widens its margin by 10x, at most TAU_WIDEN times
TAU_MARGIN, TAU_WIDEN = 2e-12, 2


def fine_balance(ok, lo: float, hi: float, tol: float, k: int = 3) -> tuple[float, float]:
    """The fine balance search from the coarse bracket [lo, hi] with a margin either side that grows
    tenfold (TAU_WIDEN times) while the boundary lies outside it; beyond that it fails."""
    return widened(lambda i: search(ok, lo - TAU_MARGIN * 10 ** i, hi + TAU_MARGIN * 10 ** i, tol, k=k), TAU_WIDEN)


def tau(cell, corner, v1, offsets=None, k=3, tol=TAU_TOL) -> dict:
    """Balance offset by bisection to tol, clock-to-Q at TAU_OFFSETS past it (10x tol and up),
    linear fit in ln(offset) on the linear region (fit_tau). A coarse search with the (cheaper) timing options finds the
    balance to 1 ps; the fine search then runs only with the metastability options, from a
    bracket 2 ps either side that is checked again under those options (fine_balance)."""
    def captured(opts, after):
        cap = Capture(cell, corner, v1, after=after, opts=opts)
        return lambda s: cap.run(setup=s)["ok"]
    lo, hi = search(captured(B.OPTS_TIMING, AFTER_LONG[corner]), -0.3e-9, 0.5e-9, 1e-12, k=1)
    s_fail, s_pass = fine_balance(captured(B.OPTS_META, AFTER_META[corner]), lo, hi, tol, k)
    cap = Capture(cell, corner, v1, after=AFTER_META[corner], opts=B.OPTS_META)
    offs = np.array(offsets if offsets is not None else TAU_OFFSETS)
    with _pool(len(offs)) as ex:
        cq = np.array([r["cq"] for r in ex.map(lambda o: cap.run(setup=s_fail + float(o)), offs)])
    return {"balance": s_fail, "bracket": s_pass - s_fail, "offsets": offs.tolist(),
            "clkq": cq.tolist(), **fit_tau(offs, cq)}


def _line(x, y):
    f = stats.linregress(x, y)
    return f, y - (f.intercept + f.slope * x)


def fit_tau(offs, cq, max_resid=1e-12, min_pts=4) -> dict:
    """Fit cq = a - tau ln(offset) on the linear (metastable, exponential) region: the longest run
    of consecutive offsets whose residuals all stay under max_resid, the smallest offsets first
    among equally long runs. A run may start above the smallest offset: clock-to-Q a few 1e-16 s
    from the balance point scatters by some ps in the Magic RC benches (solver noise), and the
    largest offsets bend off as clock-to-Q settles. With no such run, the min_pts smallest."""
    x, y = np.log(offs), np.asarray(cq)
    good = np.isfinite(y)
    x, y = x[good], y[good]
    best = None
    for i in range(len(x)):
        for j in range(i + min_pts, len(x) + 1):
            f, res = _line(x[i:j], y[i:j])
            if f.slope < 0 and np.max(np.abs(res)) <= max_resid and (best is None or j - i > best[1] - best[0]):
                best = (i, j, f, res)
    if best is None:
        f, res = _line(x[:min_pts], y[:min_pts])
        best = (0, min_pts, f, res)
    i, j, f, res = best
    t = -f.slope
    return {"tau": t, "tau_stderr": f.stderr, "a": f.intercept, "r2": f.rvalue ** 2,
            "n_fit": int(j - i), "fit_from": float(np.exp(x[i])), "fit_upto": float(np.exp(x[j - 1])),
            "resid_rms": float(np.sqrt(np.mean(res ** 2))), "resid_max": float(np.max(np.abs(res))),
            # window: offsets within T0 exp(-t/tau) of balance, both sides, resolve after t
            "T0": 2.0 * math.exp(f.intercept / t)}


def mtbf(tau_s: float, T0: float, n_stages: int, t_su: float, t_cq: float,
         f_clk: float = F_CLK, f_data: float = F_DATA) -> float:
    """MTBF (s) = exp(t_r / tau) / (T0 f_clk f_data); resolution time of an N-stage chain
    t_r = (N-1)(T - t_su) - (N-2) t_cq (each later stage spends t_cq passing the value on)."""
    T = 1.0 / f_clk
    t_r = (n_stages - 1) * (T - t_su) - (n_stages - 2) * t_cq
    return math.exp(t_r / tau_s) / (T0 * f_clk * f_data)


# ------------------------------------------------------------------ power
def energy(cell, corner, toggling: bool, slew: float = SLEW, period: float = PERIOD, n_cycles: int = 4) -> dict:
    """Supply energy per clock (500 MHz by default), no load; D static (= Q) or D toggling every
    cycle, over n_cycles cycles past the chain's depth: a reset synchroniser (data tied inside,
    state unknown at t = 0) has filled every stage with its released value before them."""
    vdd = B.CORNERS[corner][1]
    k = max(2, cell.n + 1)
    n = max(cell.n + n_cycles + 1, k + 2)
    at = lambda j: _rising(j, period)   # noqa: E731
    # from edge N on: before it the stages still flush the state the DC solution left (the window
    # from edge 1 read sync3r_x1_dh static 62.45 fJ against 47.21 in steady state: the
    # independent bench, irqsync_xbench.figures)
    t0, t1 = at(cell.n) - period / 4, at(cell.n + n_cycles) - period / 4
    tend = at(n - 1) + AFTER_LONG[corner]
    d_changes = [(at(j) + period / 2, vdd * ((j + 1) % 2)) for j in range(n - 1)] if toggling else []
    meas = [B.m_integ("qcyc", "VVDD", t0, t1)]
    runs = []
    for dv in ([0] if toggling or not cell.data else [0, 1]):    # no data pin: one static state
        srcs = {"clk": B.clock(vdd, n, slew, period), "d": B.steps(vdd * dv, d_changes, SLEW)}
        runs.append(Deck(cell, corner, srcs, tend, 0.0, meas).run())
    avg = lambda key: float(np.mean([-r[key] * vdd for r in runs]))   # noqa: E731
    return {"e_per_clock": avg("qcyc") / n_cycles}


# A static state of a cell, set up by a short stimulus: the async pin asserted until LOAD_RELEASE
# (every stage known), then loading edges from edge LOAD_FIRST on (the release leads the first by
# more than RELEASE_SPAN), then CLK, D and the async pin at their final levels.
LOAD_RELEASE = 0.2e-9
LOAD_FIRST = 2
# Leakage is read this long after the state is set: internal nodes behind off transistors settle by
# leakage currents. Measured on irqsync_sync2r_x1 (CLK high, D = Q = 1): 5088 pW 2.5 ns after the
# last edge (what the Liberty held before), 562.04 / 562.05 / 562.06 pW at 0.1 / 1 / 10 ms (typ);
# slow 3778.71 / 3778.73 / 3778.72, fast 924.26 / 924.30 / 924.28 pW.
LEAK_WAIT = 1e-3
# a pin's charge is integrated over its ramp and this long after it: the nodes it drives settle
CAP_SETTLE = 0.3e-9


@dataclass(frozen=True)
class State:
    """load: D at each loading edge (the first value ends in the last stage), or for a cell with
    no data pin (1,) * k: k edges after the release; clk, d: final levels; asserted: the async pin
    asserted at the end (every stage forced)."""
    load: tuple
    clk: int
    d: int | None
    asserted: bool = False
    # a cell with several paths (bench.ARCS): the arc's otherwise tied inputs driven instead, each
    # (pin, level at the loading edges, final level), so the other path's stages and pins vary too
    other: tuple = ()


def loads(cell: Cell) -> list[tuple]:
    """Every stored state a stimulus can reach: any data for a chain; 0..N edges after release
    for a reset synchroniser (its stages fill from stage 1 on)."""
    return [tuple(x) for x in product((0, 1), repeat=cell.n)] if cell.data else [(1,) * k for k in range(cell.n + 1)]


def others(cell: Cell) -> list[tuple]:
    """Every way to drive the arc's tied inputs in a leakage state: each at 0/1 at the loading
    edges and 0/1 at the end (a cell without ties: only the empty way)."""
    pins = [p for p, _ in cell.arc.ties] if cell.arc else []
    return [tuple(zip(pins, lv, fv)) for lv in product((0, 1), repeat=len(pins))
            for fv in product((0, 1), repeat=len(pins))]


def leak_states(cell: Cell) -> list[State]:
    ds = (0, 1) if cell.data else (None,)
    out = [State(ld, c, d, False, o) for ld in loads(cell) for c in (0, 1) for d in ds for o in others(cell)]
    if cell.async_pin:
        out += [State(loads(cell)[0], c, d, True, o) for c in (0, 1) for d in ds for o in others(cell)]
    return out


def other_nets(st: State) -> dict[str, str]:
    """Instance pin -> net of the inputs a state drives instead of the arc's ties."""
    return {p: f"x{p.lower()}" for p, _, _ in st.other}


def state_stimulus(cell: Cell, vdd: float, st: State) -> tuple[dict[str, tuple[float, list]], float]:
    """(net -> (initial level, changes)) that put the cell into state st, and when it is there."""
    P = bench_period(SLEW)
    edges = [rising(LOAD_FIRST + k) for k in range(len(st.load))]
    t_state = rising(LOAD_FIRST + len(edges))
    clk = []
    for i, t in enumerate(edges):
        clk.append((t, vdd, SLEW))
        if i < len(edges) - 1 or not st.clk:
            clk.append((t + P / 2, 0.0, SLEW))
    src = {"clk": (0.0 if edges else st.clk * vdd, clk)}
    if cell.data:
        ch = [(edges[i] + P / 4, st.load[i + 1] * vdd, SLEW) for i in range(len(edges) - 1)]
        src["d"] = (st.load[0] * vdd, ch + [(edges[-1] + P / 4, st.d * vdd, SLEW)])
    if cell.async_pin:
        lvl = lambda a: async_level(cell, vdd, a)   # noqa: E731
        ch = [(LOAD_RELEASE, lvl(False), SLEW)]
        if st.asserted:
            ch.append((t_state - 0.4 * P, lvl(True), SLEW))
        src["rn"] = (lvl(True), ch)
    for p, lv, fv in st.other:
        src[other_nets(st)[p]] = (lv * vdd, [(edges[-1] + P / 4, fv * vdd, SLEW)] if edges else [])
    return src, t_state + EDGE_ACTIVITY


def pin_levels(cell: Cell, st: State, q: int) -> dict[str, int]:
    """The Liberty `when` of a state: every input pin's level and every output's (the measured
    output q; the others of a cell with several paths from the cycle model)."""
    out = {"CLK": st.clk}
    if cell.data:
        out[cell.data] = st.d
    if cell.async_pin:
        out[cell.async_pin] = cell.async_active if st.asserted else 1 - cell.async_active
    out.update({p: v for p, v in (cell.arc.ties if cell.arc else ())})
    out.update({p: fv for p, _, fv in st.other})
    if cell.arc:
        out.update(F.model_for(cell.name).output(state_stages(cell, st)))
    out[cell.out] = q
    return out


def logic(v: float, vdd: float, what: str) -> int:
    if 0.1 * vdd < v < 0.9 * vdd:
        raise RuntimeError(f"{what}: output at {v:.3f} V, not a logic level")
    return int(v > vdd / 2)


# "Timestep too small" comes and goes with the step sequence (measured on these benches): a run that is
# no point of a search (leakage, pin charge) is retried with the metastability options, then with
# trapezoidal integration (irqsync_reqack_ack typ, one leakage state: gear failed at 6 ns with 3
# maximum steps; both retries ran, 999.00 / 999.10 pW)
RETRY_OPTS = (B.OPTS_META, B.OPTS_TIMING.replace("method=gear", "method=trap"))


def run_retrying(d: Deck) -> dict:
    """d.run(), retried with other options where ngspice gave up. Only for runs that are no point
    of a search or sweep: there one option set holds throughout."""
    d.maxstep = d.maxstep or B.MAXSTEP[d.opts]
    for opts in (d.opts,) + RETRY_OPTS:
        d.opts = opts
        try:
            return d.run()
        except RuntimeError:
            if opts == RETRY_OPTS[-1]:
                raise
    raise AssertionError("unreachable")


def leakage_state(cell: Cell, corner: str, st: State, wait: float = LEAK_WAIT) -> dict:
    """Supply power (W) in state st once settled: the mean over the last tenth of `wait`."""
    vdd = B.CORNERS[corner][1]
    src, _ = state_stimulus(cell, vdd, st)
    d = Deck(cell, corner, {n: B.steps(v0, ch, SLEW) for n, (v0, ch) in src.items()}, wait, 0.0,
             [B.m_avg("ileak", "VVDD", 0.9 * wait, wait)], nets=other_nets(st), maxstep=wait / 200)
    r = run_retrying(d)
    q = logic(r["qend"], vdd, f"{cell.label} {corner} {st}")
    return {"pins": pin_levels(cell, st, q), "power": -r["ileak"] * vdd}


def leakage(cell: Cell, corner: str, ex=None) -> dict:
    """Leakage per state like the kit's: one value per combination of pin levels (inputs and
    output), the mean over the hidden stage values that share it; the cell's leakage is the mean
    over those pin states."""
    with _pool(8) if ex is None else nullcontext(ex) as pool:
        runs = list(pool.map(lambda st: leakage_state(cell, corner, st), leak_states(cell)))
    groups: dict[tuple, list[float]] = {}
    for r in runs:
        groups.setdefault(tuple(sorted(r["pins"].items())), []).append(r["power"])
    states = [{"pins": dict(k), "power": float(np.mean(v))} for k, v in sorted(groups.items())]
    return {"leakage": float(np.mean([s["power"] for s in states])), "leakage_states": states}


def model_values(cell: Cell, d: int | None, asserted: bool, other: dict | None = None) -> dict[str, int]:
    """Input levels of the cycle model (irqsync.char.function): data pins at d, the arc's tied
    pins at their level (or OTHER's), the async pin asserted or released."""
    model = F.model_for(cell.name)
    ties = {**(dict(cell.arc.ties) if cell.arc else {}), **(other or {})}
    vals = {p: ties.get(p, d if d is not None else 0) for p in model.inputs}
    if model.force:
        vals[model.force[0]] = model.force[1] if asserted else 1 - model.force[1]
    return vals


def state_stages(cell: Cell, st: State) -> list:
    """The stages (IQ1..) a state stimulus leaves, from the cycle model: the async pin asserted
    first, then the loading edges with D at each load value."""
    model = F.model_for(cell.name)
    at_load = {p: lv for p, lv, _ in st.other}
    rows = ([F.Row(0, "L", model_values(cell, 0, True, at_load))] if cell.async_pin else [])
    rows += [F.Row(1, "L", model_values(cell, v if cell.data else None, False, at_load)) for v in st.load]
    if st.asserted:
        rows.append(F.Row(0, "L", model_values(cell, st.d, True)))
    return model.walk(rows)[-1]


def quiet(cell: Cell, q: list, vals: dict[str, int]) -> bool:
    """A rising CLK edge from stages q switches no output of the cell (or the async pin holds it):
    the `when` of the CLK pin's rise_power (views/liberty.py quiet_edge says the same in IQ terms)."""
    model = F.model_for(cell.name)
    return model.forced(vals) or model.output(q) == model.output(model.step(q, vals))


def with_others(cell: Cell, states: list[State]) -> list[State]:
    """Each state with every way of driving the arc's tied inputs (others): a `when` that does not
    name a pin holds at both its levels, and STA's group is the mean over them. Each condition
    once: with the async pin asserted the level at the loading edges stores nothing, so only the
    final level varies (twice the asserted states put irqsync_reqack_req's quiet CLK rise_power at
    17.4 fJ, the mean over its distinct conditions being 23.9, the independent bench's)."""
    return [replace(st, other=o) for st in states for o in others(cell)
            if not st.asserted or all(lv == fv for _, lv, fv in o)]


def clk_states(cell: Cell) -> list[State]:
    """Every reachable state (stored values, D, the async pin, the arc's tied inputs) at each CLK level."""
    ds = (0, 1) if cell.data else (None,)
    out = [State(ld, c, d) for ld in loads(cell) for c in (0, 1) for d in ds]
    out += [State(loads(cell)[0], c, d, True) for c in (0, 1) for d in ds] if cell.async_pin else []
    return with_others(cell, out)


def clk_power(cell: Cell, corner: str, slew: float, ex=None) -> dict:
    """The CLK pin's own edge energies at one clock slew (J), the inputs held: in each reachable
    state the next CLK edge (pin_charge on CLK: its first edge, rising from CLK low, falling from
    CLK high), the mean over the states where a rising edge would switch no output (`quiet`: the
    group with the quiet `when`, rise and fall) and, for the falling edge, over the others
    (`fall_active`: there a master takes a new value at the falling edge; their rising edge's
    energy is the output arcs')."""
    sts = clk_states(cell)
    with _pool(8) if ex is None else nullcontext(ex) as pool:
        runs = list(pool.map(lambda st: pin_charge(cell, corner, "CLK", st, slew), sts))
    rise, fall, fall_active = [], [], []
    for st, r in zip(sts, runs):
        vals = model_values(cell, st.d, st.asserted, {p: fv for p, _, fv in st.other})
        calm = quiet(cell, state_stages(cell, st), vals)
        if not st.clk:
            if calm:
                rise.append(r["e_rise"])
        else:
            (fall if calm else fall_active).append(r["e_fall"])
    return {"rise": float(np.mean(rise)), "fall": float(np.mean(fall)), "fall_active": float(np.mean(fall_active))}


def cap_states(cell: Cell, pin: str) -> list[State]:
    """States in which a pin is probed: the probe pin starts at its low level (CLK, D) or
    released (async pin); the others take both levels (the arc's tied inputs too); stored values
    both ways."""
    stored = [ld for ld in loads(cell) if len(set(ld)) <= 1]          # all 0 / all 1 (rstsync: 0, N)
    ds = (0, 1) if cell.data else (None,)
    if pin == "CLK":
        out = [State(ld, 0, d) for ld in stored for d in ds]
        out += [State(stored[0], 0, d, True) for d in ds] if cell.async_pin else []
    elif pin == cell.data:
        out = [State(ld, c, 0) for ld in stored for c in (0, 1)]
        out += [State(stored[0], c, 0, True) for c in (0, 1)] if cell.async_pin else []
    else:
        out = [State(ld, c, d) for ld in stored for c in (0, 1) for d in ds]   # async pin, released
    return with_others(cell, out)


def pin_charge(cell: Cell, corner: str, pin: str, st: State, slew: float) -> dict:
    """Charge a driver delivers to `pin` on its rising and on its falling ramp (20-80 % slew
    `slew`) in state st, over the ramp and CAP_SETTLE after it, as capacitance Q / VDD (F); and
    the supply (VDD) energy of each edge from the start of its ramp to EDGE_ACTIVITY after its
    end (the pin's internal power: CLK static, so no output switches for a data pin; for the async
    pin, only where the stages already hold the reset value). The pin leaves its state level at t1
    and comes back when the first edge's energy window has closed."""
    vdd = B.CORNERS[corner][1]
    src, t1 = state_stimulus(cell, vdd, st)
    net = {"CLK": "clk", cell.data: "d", cell.async_pin: "rn"}[pin]
    h = B.ramp(slew) / 2
    t2 = t1 + max(bench_period(SLEW) / 2, 2 * h + EDGE_ACTIVITY + 0.1e-9)    # the windows stay apart
    v0, ch = src[net]
    level = ch[-1][1] if ch else v0
    src[net] = (v0, ch + [(t1, vdd - level, slew), (t2, level, slew)])
    meas = [m for k, t in ((1, t1), (2, t2)) for m in
            (B.m_integ(f"q{k}", f"V{net}", t - h, t + h + CAP_SETTLE),
             B.m_integ(f"e{k}", "VVDD", t - h, t + h + EDGE_ACTIVITY))]
    r = run_retrying(Deck(cell, corner, {n: B.steps(a, c, SLEW) for n, (a, c) in src.items()},
                          t2 + h + EDGE_ACTIVITY + 10e-12, 0.0, meas, nets=other_nets(st)))
    # a source's current is positive flowing out of the circuit: a rising ramp delivers -q
    up, down = (1, 2) if level < vdd / 2 else (2, 1)
    return {"rise": -r[f"q{up}"] / vdd, "fall": r[f"q{down}"] / vdd,
            "e_rise": -r[f"e{up}"] * vdd, "e_fall": -r[f"e{down}"] * vdd}


def pin_cap(cell: Cell, corner: str, pin: str, slew: float, ex=None) -> dict:
    """Input capacitance of `pin` at one slew: the worst (largest) charge over its states; and
    each state's edge energies (State fields with e_rise / e_fall, J)."""
    states = cap_states(cell, pin)
    with _pool(8) if ex is None else nullcontext(ex) as pool:
        runs = list(pool.map(lambda st: pin_charge(cell, corner, pin, st, slew), states))
    return {**{e: max(r[e] for r in runs) for e in ("rise", "fall")},
            "energy": [{"load": list(st.load), "clk": st.clk, "d": st.d, "asserted": st.asserted,
                        "stages": state_stages(cell, st), "rise": r["e_rise"], "fall": r["e_fall"]}
                       for st, r in zip(states, runs)]}
