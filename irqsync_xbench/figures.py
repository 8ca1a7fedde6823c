"""Reported figures re-derived by the independent bench (issue 15, point 3).

The figures a user reads in ``reports/performance.md`` and the cell datasheets (clock-to-Q, setup,
max toggle, energy per clock, tau, T0, MTBF) are measured again here, from the definitions the
report states, with this package's own deck writer (``spice``) and Liberty reader (``liberty``),
and compared with the numbers the committed Markdown shows (its own small reader below), so a
wrong committed number is caught whatever wrote it. Nothing here comes from ``irqsync.char``.

What each figure is (reports/performance.md, "Bench"; 50 ps 20-80 % input slews, thresholds from
the cell's Liberty):

* clock-to-Q: settled new data (SETTLE before its edge), the clock edge that shows it on the
  output (the N-th of an N-stage chain; a reset synchroniser's release reaches it at edge N),
  CLK threshold to output threshold, 5 fF on the output.
* setup (rise = D rising, a new 1): the smallest D-to-CLK time at which the new value is captured
  with clock-to-Q at most 1.10x settled (bisection over one option set).
* max toggle ("held" rule): output -> kit ``sg13g2_inv_1`` -> D; the highest clock that divides
  by two: output full-level (> 70 % / < 30 % VDD) and alternating before every rising edge from
  edge 2 on and, with CLK then held high, half a period after the last, for runs of 8 and 9 edges
  (the last edge in both directions); clock ramps at most a quarter period. "Cycled": 9 edges, every
  sample before a rising ramp. Bisection over the period.
* energy per clock: supply energy over 4 cycles at 500 MHz, no load, / 4; D static (the mean of D
  low and D high) or D changing at every falling clock edge. The 4 cycles start at edge N, once
  the chain holds what its data made it (the report's bench starts at edge 1: for N >= 2 its
  number holds the flush of whatever state the DC solution left, see energy_per_clock).
* tau: the balance D-to-CLK offset by bisection (metastability options, 2 ps step, one set
  throughout), clock-to-Q at 19 offsets 1e-16 .. 1e-10 s past it, a straight line of clock-to-Q
  against ln(offset) on the longest run of consecutive offsets whose residuals stay under 1 ps
  (smallest offsets first among equal runs); tau = -slope, T0 = 2 exp(a / tau). The figure is
  the worse (larger) tau of the two D edges. The report bisects to 1e-17 s; here to 1e-18 s: a
  plain bisection to 1e-17 s ends with a 9e-18 s bracket, which puts the 1e-16 s point up to 9 %
  short of its offset (clock-to-Q up to 4 ps long) and, measured on irqsync_dff_x1, moved the fit
  to another window (tau 40.6 instead of 44.4 ps; tests/cases/xbench/figures_tau_curves.json).

Every run takes ngspice steps of at most 2 ps: the report's timing bench steps up to 10 ps,
which puts the flop's clock-to-Q rise 0.9 ps (0.5 %) above the converged value.
* MTBF = exp(t_r / tau) / (T0 f_clk f_data), t_r = (N-1)(T - t_setup) - (N-2) t_clk->Q with the
  worse setup and clock-to-Q, f_clk 500 MHz, f_data 100 MHz.
"""
from __future__ import annotations

import math
import os
import re
import resource
import threading
import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field, replace
from pathlib import Path

import numpy as np

from irqsync.kit.rules import stdcell_dir
from irqsync.paths import ROOT
from irqsync_xbench import compare as XC
from irqsync_xbench import liberty as XL
from irqsync_xbench import spice as XS
from irqsync_xbench import stimulus as XT

# ----------------------------------------------------------------------------- the definitions
SLEW = 50e-12                 # every input's 20-80 % slew
CLOAD = 5e-15                 # on the output in the capture benches; the energy runs have none
T_FIRST = 0.5e-9              # rising clock edge k crosses its threshold at T_FIRST + k * period
SETTLE = 1.0e-9               # a data (or release) change this long before its edge is settled
P_SETTLED = 2.5e-9            # clock of the clock-to-Q figure: every later stage's D settles > 2 ns
P_CAPTURE = 1.5e-9            # clock of the setup and tau benches (clock-to-Q judged on the same)
P_ENERGY = 1 / 500e6
PUSH_OUT = 1.10               # setup: clock-to-Q at most this times settled
TAIL = {"typ": 1.5e-9, "slow": 2.5e-9, "fast": 1.2e-9}         # simulated past the output's edge
META_TAIL = {"typ": 3.0e-9, "slow": 4.5e-9, "fast": 2.5e-9}    # ... in the metastability runs
END_MARGIN = 2e-12            # a run ends this long after its last sample (ngspice: AT=tstop is out of interval)
SEARCH_TAIL = 0.2e-9          # a setup run ends this long after its clock-to-Q limit
SETUP_SPAN, SETUP_TOL = (-0.3e-9, 0.5e-9), 0.25e-12
COARSE_TOL, FINE_MARGIN, BALANCE_TOL = 1e-12, 2e-12, 1e-18
TAU_OFFSETS = tuple(float(x) for x in np.logspace(-16, -10, 19))
FIT_RESID, FIT_MIN = 1e-12, 4
TOGGLE_SPAN, TOGGLE_TOL, TOGGLE_EDGES = (150e-12, 1e-9), 1e-12, 8
FULL_LOW, FULL_HIGH = 0.3, 0.7
ENERGY_CYCLES = 4
F_CLK, F_DATA = 500e6, 100e6

TIMING = XS.OPTIONS                                   # clock-to-Q, setup, toggle, energy
META = "method=gear reltol=1e-6 abstol=1e-15 vntol=1e-9"  # every tau run
MAXSTEP = {TIMING: 2e-12, META: 2e-12}


# ----------------------------------------------------------------------------- the cell as a chain
@dataclass(frozen=True)
class Chain:
    """A cell as N flop stages from its data pin (or a constant tied inside: a reset
    synchroniser) to its output, read from its Liberty (CellModel) and netlist."""
    name: str
    netlist: Path
    corner: str
    vdd: float
    temp: float
    clock: str
    data: str | None
    out: str
    stages: int
    tied: int | None              # stage 1's constant next_state (no data pin)
    async_pin: str | None
    async_active: int | None
    reset_value: int | None       # the output while the async pin is asserted
    thresholds: dict
    open_pins: tuple[str, ...] = ()   # other outputs (Q_N), left open
    probe: str | None = None          # a synchroniser's stage-1 output net (the report's "read at")
    watch: str | None = None          # the node the capture benches read, if not the output pin

    @property
    def is_flop(self) -> bool:
        return self.stages == 1 and self.data is not None

    def level(self, asserted: bool) -> float:
        """The async pin's voltage asserted / released."""
        return self.vdd * (self.async_active if asserted else 1 - self.async_active)


def _stage_var(fn: str) -> str:
    return fn.strip().strip("()").strip()


def chain_depth(ffs: dict, var: str) -> tuple[int, str]:
    """(stages from the chain's input to VAR, the input: a pin name or "0"/"1")."""
    n, seen = 1, {var}
    while ffs[var] in ffs:
        var = ffs[var]
        if var in seen:
            raise ValueError(f"ff loop through {var}")
        seen.add(var)
        n += 1
    return n, ffs[var]


def chain_output(model) -> str | None:
    """The output that shows the chain's last stage (function: a stage variable), if the cell is a
    plain chain: every output is that stage or its complement (IQN)."""
    plain = [o for o, f in model.outputs.items() if _stage_var(f) in model.ffs]
    others = [o for o, f in model.outputs.items() if o not in plain and _stage_var(f) not in model.ff_neg]
    return plain[0] if len(plain) == 1 and not others else None


def chain_of(model, netlist: Path) -> Chain:
    out = chain_output(model)
    if out is None:
        raise ValueError(f"{model.name}: not a plain chain of stages ({model.outputs})")
    n, src = chain_depth(model.ffs, _stage_var(model.outputs[out]))
    data = src if src in model.inputs else None
    if data is None and src not in ("0", "1"):
        raise ValueError(f"{model.name}: stage 1 takes {src!r}, neither an input pin nor a constant")
    reset = None if model.async_kind is None else int(model.async_kind == "preset")
    return Chain(model.name, Path(netlist), model.corner, model.vdd, model.temp, model.clock, data, out,
                 n, None if data else int(src), model.async_pin, model.async_active, reset,
                 dict(model.thresholds), tuple(o for o in model.outputs if o != out))


# ----------------------------------------------------------------------------- waveforms (stimulus.py)
def full_ramp(th: dict, slew: float = SLEW) -> float:
    """0-100 % duration of a rising ramp of 20-80 % slew SLEW (Liberty slew thresholds)."""
    return XT.ramp_time(slew, th, True)


def at(k: int, period: float) -> float:
    return T_FIRST + k * period


def clocked(ch: Chain, n_edges: int, period: float, initial: dict, slew: float = SLEW) -> XT.Stimulus:
    """Rising edges 0 .. n_edges-1 of CH's clock, falling half a period after each but the last
    (CLK then stays high: a metastable master is never overwritten by a write phase); the other
    pins start at INITIAL."""
    stim = XT.Stimulus({ch.clock: 0, **initial})
    for k in range(n_edges):
        stim.set(ch.clock, 1, at(k, period), slew)
        if k < n_edges - 1:
            stim.set(ch.clock, 0, at(k, period) + period / 2, slew)
    return stim


def out_level(ch: Chain, value: int) -> float:
    """The output threshold crossed on the way to VALUE."""
    return ch.vdd * (ch.thresholds["out_rise"] if value else ch.thresholds["out_fall"])


# ----------------------------------------------------------------------------- runs
def _pwl_exact(points) -> str:
    return "PWL(" + " ".join(f"{float(t)!r} {float(v)!r}" for t, v in points) + ")"


def exact_sources(text: str, d: XS.Deck) -> str:
    """The deck text with every PWL written to 17 digits: the balance search moves D by 1e-17 s at
    t ~ 2e-9 s, below the 6 digits spice.render writes (a thin wrapper until it writes them)."""
    for pin, level in d.sources.items():
        if not isinstance(level, (int, float)):
            text = re.sub(rf"^(V{re.escape(pin)} \S+ 0 )PWL\(.*\)$", lambda m: m.group(1) + _pwl_exact(level),
                          text, flags=re.M | re.I)
    return text


def with_elements(text: str, extra: tuple[str, ...]) -> str:
    """The deck text with extra element lines (the feedback inverter) before `.tran`."""
    return re.sub(r"^\.tran ", lambda m: "\n".join(extra) + "\n.tran ", text, count=1, flags=re.M) if extra else text


@dataclass
class Runner:
    """Runs the decks of one figure set, each in its own folder under run_dir, and counts them
    (the budget is in runs: ngspice time varies with the machine's load)."""
    run_dir: Path
    runs: int = 0
    seconds: float = 0.0
    by_figure: dict = field(default_factory=dict)
    _lock: threading.Lock = field(default_factory=threading.Lock, repr=False)

    def __call__(self, d: XS.Deck, tag: str, extra: tuple[str, ...] = (), lone: bool = False) -> dict:
        """`.meas` results of D. A lone run (no point of a search) that hits "timestep too small"
        is retried once with spice.ALT_OPTIONS; inside a search the option set never changes."""
        t0 = time.time()
        try:
            r = XS.run_text(with_elements(exact_sources(XS.render(d), d), extra), self.run_dir, tag,
                            XS.meas_names(d.meas))
        except XS.TimestepTooSmall:
            if not lone:
                raise
            alt = replace(d, options=XS.ALT_OPTIONS)
            r = XS.run_text(with_elements(exact_sources(XS.render(alt), alt), extra), self.run_dir,
                            tag + "_alt", XS.meas_names(d.meas))
        with self._lock:
            self.runs += 1
            self.seconds += time.time() - t0
            key = re.sub(r"\d+$", "", tag)
            self.by_figure[key] = self.by_figure.get(key, 0) + 1
        return r.meas


def bench_deck(ch: Chain, sources: dict, tstop: float, meas, options=TIMING, load: float = CLOAD,
               data_open: bool = False) -> XS.Deck:
    """A deck of CH: its sources, the async pin released unless driven, LOAD on the output."""
    src = dict(sources)
    if ch.async_pin and ch.async_pin not in src:
        src[ch.async_pin] = ch.level(False)
    return XS.Deck(ch.name, ch.netlist, ch.corner, ch.vdd, ch.temp, src, tstop, tuple(meas),
                   {ch.out: load}, ch.open_pins + ((ch.data,) if data_open else ()),
                   MAXSTEP[options], options)


def bisect(ok, lo: float, hi: float, tol: float) -> tuple[float, float]:
    """(fail, pass) within tol of a monotonic pass/fail function with ok(lo) False, ok(hi) True."""
    a, b = ok(lo), ok(hi)
    if a or not b:
        raise RuntimeError(f"not bracketed in [{lo:.6g}, {hi:.6g}]: ok(lo)={a}, ok(hi)={b}")
    while hi - lo > tol:
        mid = 0.5 * (lo + hi)
        lo, hi = (lo, mid) if ok(mid) else (mid, hi)
    return lo, hi


def logic(v: float | None, vdd: float) -> int | None:
    """1 / 0 for a full level (> 70 % / < 30 % VDD), None in between or unmeasured."""
    if v is None:
        return None
    return 1 if v > FULL_HIGH * vdd else 0 if v < FULL_LOW * vdd else None


# ----------------------------------------------------------------------------- capture
@dataclass(frozen=True)
class Capture:
    """New data (or the release) `setup` before edge E; the output shows VALUE at edge L.
    A chain: D starts at 1 - value, edges 0 .. N-1 fill every stage with it, edge E = N takes the
    new value, L = 2N - 1. A reset synchroniser: asserted from t = 0, released before edge E = 1,
    L = N."""
    ch: Chain
    value: int
    period: float = P_CAPTURE
    tail: float | None = None
    options: str = TIMING

    @property
    def E(self) -> int:
        return self.ch.stages if self.ch.data else 1

    @property
    def L(self) -> int:
        return self.E + self.ch.stages - 1

    def deck(self, setup: float) -> XS.Deck:
        ch = self.ch
        t_new = at(self.E, self.period) - setup
        if ch.data:
            stim = clocked(ch, self.L + 1, self.period, {ch.data: 1 - self.value})
            stim.set(ch.data, self.value, t_new, SLEW)
        elif self.value == ch.reset_value:
            raise ValueError(f"{ch.name}: its clock only ever shows the released value {1 - ch.reset_value}")
        else:
            stim = clocked(ch, self.L + 1, self.period, {ch.async_pin: ch.async_active})
            stim.set(ch.async_pin, 1 - ch.async_active, t_new, SLEW)
        t_edge = at(self.L, self.period)
        t_end = t_edge + (self.tail or TAIL[ch.corner])
        node = ch.watch or ch.out
        meas = (XS.cross("tq", node, out_level(ch, self.value), "rise" if self.value else "fall", 0.0, "LAST"),
                XS.find_at("vbefore", XS.v(node), t_edge - full_ramp(ch.thresholds) / 2),
                XS.find_at("vend", XS.v(node), t_end))
        return bench_deck(ch, stim.sources(ch.vdd, ch.thresholds), t_end + END_MARGIN, meas, self.options)

    def run(self, runner: Runner, setup: float, tag: str, lone: bool = False) -> dict:
        """{"captured": the output holds VALUE at the end (after the old value before edge L),
        "cq": output crossing - edge L (nan unless captured)}."""
        r = runner(self.deck(setup), tag, lone=lone)
        old = logic(r["vbefore"], self.ch.vdd) == 1 - self.value
        got = logic(r["vend"], self.ch.vdd) == self.value and r["tq"] is not None
        t_edge = at(self.L, self.period)
        cq = r["tq"] - t_edge if got and r["tq"] > t_edge else math.nan
        return {"captured": bool(old and got and not math.isnan(cq)), "cq": cq, "old": old}


def clock_to_q(runner: Runner, ch: Chain, value: int, period: float = P_SETTLED) -> float:
    """Settled clock-to-Q (s) of the output going to VALUE."""
    r = Capture(ch, value, period).run(runner, SETTLE, f"cq{value}", lone=True)
    if not r["captured"]:
        raise RuntimeError(f"{ch.name} {ch.corner}: settled {value} not shown at edge "
                           f"{Capture(ch, value).L} (old value before it: {r['old']})")
    return r["cq"]


def setup_passes(runner: Runner, ch: Chain, d_edge: str):
    """ok(s): the new value of the D edge ("rise": D rising before the clock edge, a new 1), set
    s before the edge, is captured within PUSH_OUT x its settled clock-to-Q."""
    value = int(d_edge == "rise")
    limit = PUSH_OUT * clock_to_q(runner, ch, value, P_CAPTURE)
    cap = Capture(ch, value, P_CAPTURE, tail=limit + SEARCH_TAIL)

    def ok(s):
        r = cap.run(runner, s, f"setup{d_edge}")
        return r["captured"] and r["cq"] <= limit
    return ok


def setup_time(runner: Runner, ch: Chain, d_edge: str, tol: float = SETUP_TOL) -> float:
    """Setup of the Liberty D edge: the bisection of setup_passes."""
    return bisect(setup_passes(runner, ch, d_edge), *SETUP_SPAN, tol)[1]


def setup_bracketed(runner: Runner, ch: Chain, d_edge: str, shown: float | None) -> float:
    """The setup of the D edge judged by two runs instead of a bisection: the new value captured
    within PUSH_OUT x settled clock-to-Q at SHOWN + the setup limit and not at SHOWN - the limit.
    Then the bisection's answer lies within the limit of SHOWN, and SHOWN is returned (a damaged
    copy of the figure is judged against it); otherwise NaN, which no figure matches."""
    if shown is None:
        return math.nan
    ok = setup_passes(runner, ch, d_edge)
    lim = TOLERANCES["setup"].limit(shown)
    return shown if ok(shown + lim) and not ok(shown - lim) else math.nan


# ----------------------------------------------------------------------------- tau
def balance(runner: Runner, ch: Chain, value: int) -> tuple[float, float]:
    """(fail, pass) D-to-CLK offsets around the balance point, BALANCE_TOL apart: a coarse search
    to 1 ps with the timing options, then the fine one from a bracket 2 ps wider, checked again,
    with the metastability options only (one option set per search)."""
    coarse = Capture(ch, value, P_CAPTURE, TAIL[ch.corner], TIMING)
    lo, hi = bisect(lambda s: coarse.run(runner, s, f"balance{value}")["captured"], *SETUP_SPAN, COARSE_TOL)
    fine = Capture(ch, value, P_CAPTURE, META_TAIL[ch.corner], META)
    return bisect(lambda s: fine.run(runner, s, f"balance{value}")["captured"],
                  lo - FINE_MARGIN, hi + FINE_MARGIN, BALANCE_TOL)


def line_fit(x, y) -> tuple[float, float, np.ndarray]:
    """Least-squares y = a + b x: (b, a, residuals)."""
    b, a = np.polyfit(x, y, 1)
    return float(b), float(a), y - (a + b * x)


def linear_region(x, y, max_resid: float = FIT_RESID, min_pts: int = FIT_MIN) -> tuple[int, int]:
    """[i, j) of the longest run of consecutive points whose line has a falling slope and every
    residual within max_resid; the smallest i among equally long runs; else the min_pts first."""
    def straight(i, j):
        slope, _, res = line_fit(x[i:j], y[i:j])
        return slope < 0 and np.max(np.abs(res)) <= max_resid
    good = [(i, j) for i in range(len(x)) for j in range(i + min_pts, len(x) + 1) if straight(i, j)]
    return min(good, key=lambda r: (r[0] - r[1], r[0])) if good else (0, min_pts)


def fit_tau(offsets, cq) -> dict:
    """tau, a, T0 of clock-to-Q = a - tau ln(offset) on the linear region."""
    x, y = np.log(np.asarray(offsets, float)), np.asarray(cq, float)
    keep = np.isfinite(y)
    x, y = x[keep], y[keep]
    i, j = linear_region(x, y)
    b, a, res = line_fit(x[i:j], y[i:j])
    tau = -b
    return {"tau": tau, "a": a, "T0": 2 * math.exp(a / tau), "n_fit": j - i,
            "fit_from": float(np.exp(x[i])), "fit_upto": float(np.exp(x[j - 1])),
            "resid_rms": float(np.sqrt(np.mean(res ** 2))), "resid_max": float(np.max(np.abs(res)))}


def stage_chain(ch: Chain) -> Chain:
    """What tau is measured on: a flop itself; a synchroniser's stage 1, a flop whose output is the
    net ch.probe inside the cell, read as the instance's node (ngspice's Xdut.<net>) while the pin
    keeps its load."""
    if ch.is_flop:
        return ch
    if not ch.probe:
        raise ValueError(f"{ch.name}: no stage-1 net named to read its tau at")
    return replace(ch, stages=1, watch=f"xdut.{ch.probe}")


def tau_edge(runner: Runner, ch: Chain, d_edge: str, offsets=TAU_OFFSETS) -> dict:
    """Balance, clock-to-Q past it and the fit, for the D edge d_edge (rise: a new 1)."""
    value = int(d_edge == "rise")
    fail, ok = balance(runner, ch, value)
    cap = Capture(ch, value, P_CAPTURE, META_TAIL[ch.corner], META)
    cq = [cap.run(runner, fail + o, f"tau{value}")["cq"] for o in offsets]
    return {"balance": fail, "bracket": ok - fail, "offsets": list(offsets), "clkq": cq, **fit_tau(offsets, cq)}


def cq_predicted(tau: float, T0: float, offset: float) -> float:
    """Clock-to-Q at OFFSET past the balance point from a (tau, T0) pair: tau ln(T0 / (2 offset))."""
    return tau * math.log(T0 / (2 * offset))


# ----------------------------------------------------------------------------- max toggle
def kit_subckt(name: str) -> tuple[str, ...]:
    """The .subckt block of a kit cell from the kit's spice netlist (read, never copied here)."""
    text = (stdcell_dir() / "spice" / "sg13g2_stdcell.spice").read_text()
    m = re.search(rf"^\.subckt {re.escape(name)}\s.*?^\.ends", text, re.M | re.S | re.I)
    if not m:
        raise RuntimeError(f"kit spice: no .subckt {name}")
    return tuple(m.group(0).splitlines())


def divide_run(runner: Runner, ch: Chain, period: float, n_edges: int, held: bool, tag: str) -> bool:
    """Output -> kit inverter -> D, rising edges 0 .. n_edges-1; True if the output alternates at
    full levels sampled before each rising ramp from edge 2 on and, held: with CLK high after the
    last edge, half a period later; cycled: the clock runs one more edge and the last sample is
    before it."""
    th = ch.thresholds
    slew = min(SLEW, SLEW * (period / 4) / full_ramp(th))       # ramps of at most a quarter period
    full = full_ramp(th, slew)
    n_clock = n_edges if held else n_edges + 1
    samples = [at(k, period) - full / 2 - 1e-12 for k in range(2, n_clock)]
    if held:
        samples.append(at(n_edges - 1, period) + period / 2 - 1e-12)
    tstop = samples[-1] + END_MARGIN
    meas = [XS.find_at(f"s{i}", XS.v(ch.out), t) for i, t in enumerate(samples)]
    clock = clocked(ch, n_clock, period, {}, slew).sources(ch.vdd, th)
    d = bench_deck(ch, clock, tstop, meas, load=0.0, data_open=True)
    inv = kit_subckt("sg13g2_inv_1")          # ports Y A VDD VSS
    r = runner(d, tag, extra=inv + (f"Xfb {ch.data} {ch.out} VDD 0 sg13g2_inv_1",))
    bits = [logic(r[f"s{i}"], ch.vdd) for i in range(len(samples))]
    return None not in bits and all(a != b for a, b in zip(bits, bits[1:]))


def divides(runner: Runner, ch: Chain, period: float, rule: str = "held") -> bool:
    if rule == "cycled":
        return divide_run(runner, ch, period, TOGGLE_EDGES, False, "togglecycled")
    return all(divide_run(runner, ch, period, n, True, "toggle") for n in (TOGGLE_EDGES, TOGGLE_EDGES + 1))


def max_toggle(runner: Runner, ch: Chain, rule: str = "held", tol: float = TOGGLE_TOL) -> float:
    """Highest clock frequency (Hz) that still divides by two under RULE."""
    return 1.0 / bisect(lambda p: divides(runner, ch, p, rule), *TOGGLE_SPAN, tol)[1]


# ----------------------------------------------------------------------------- energy
def energy_per_clock(runner: Runner, ch: Chain, toggling: bool, first: int | None = None) -> float:
    """Supply energy per clock (J) at 500 MHz over ENERGY_CYCLES cycles from a quarter period
    before rising edge FIRST, no load: D static (the mean of D low and D high; a cell without data
    pin: its one state) or D changing at every falling clock edge. FIRST defaults to the chain's
    depth N: edges 0 .. N-1 have filled every stage from whatever state the DC solution left."""
    P = P_ENERGY
    first = ch.stages if first is None else first
    n = first + ENERGY_CYCLES + 1
    t0, t1 = at(first, P) - P / 4, at(first + ENERGY_CYCLES, P) - P / 4
    tstop = at(n - 1, P) + TAIL[ch.corner]
    meas = (XS.integ("q", f"i(V{XS.SUPPLY})", t0, t1),)         # the VDD source's branch current
    out = []
    for d0 in [0] if toggling or not ch.data else [0, 1]:
        stim = clocked(ch, n, P, {ch.data: d0} if ch.data else {})
        for j in range(n - 1) if toggling else ():
            stim.set(ch.data, (j + 1) % 2, at(j, P) + P / 2, SLEW)
        r = runner(bench_deck(ch, stim.sources(ch.vdd, ch.thresholds), tstop, meas, load=0.0),
                   f"energy{int(toggling)}", lone=True)
        out.append(-r["q"] * ch.vdd / ENERGY_CYCLES)      # into its + terminal: < 0 while VDD delivers
    return float(np.mean(out))


# ----------------------------------------------------------------------------- MTBF
def mtbf(tau: float, T0: float, n_stages: int, t_setup: float, t_cq: float,
         f_clk: float = F_CLK, f_data: float = F_DATA) -> float:
    """MTBF (s) of an N-stage chain of this flop."""
    T = 1 / f_clk
    t_r = (n_stages - 1) * (T - t_setup) - (n_stages - 2) * t_cq
    return math.exp(t_r / tau) / (T0 * f_clk * f_data)


from irqsync_xbench.shown import (QUANTITY_ROWS, YEAR, Shown, datasheet_figures, number,  # noqa: E402,F401
                                  report_cells, report_figures, report_pair, report_ratios, stage_probes)


# ----------------------------------------------------------------------------- judging
@dataclass(frozen=True)
class Tol:
    """|shown - independent| <= max(rel x |independent|, abs)."""
    rel: float = 0.0
    abs: float = 0.0
    why: str = ""

    def limit(self, mine: float) -> float:
        return max(self.rel * abs(mine), self.abs)


# Why each: measured here at typ on irqsync_dff_x1 / irqsync_sync2r_x1 / sg13g2_dfrbp_1 (module
# report in the issue-15 notes); every tolerance stays under half of what a damage moves.
TOLERANCES = {
    # the report's bench steps ngspice by up to 10 ps: its clock-to-Q rise of the flop is 0.9 ps
    # (0.5 %) above the converged value (2 ps and 1 ps steps agree to 0.03 ps), fall 0.03 ps
    "clkq": Tol(rel=0.015, why="1.5 %"),
    # the report shows the passing end of a bisection bracket of 1.5625 ps (tables: 2 ps tolerance
    # over 0.8 ns), this bench its own (0.25 ps), and its 10 ps ngspice steps move the threshold:
    # irqsync_sync2r_x1 D rise -9.18 ps at 10 ps steps, -10.16 at 5, -10.55 at 2 and at 1 ps
    "setup": Tol(abs=3.5e-12, why="3.5 ps"),
    # a period search to 2 ps there, 1 ps here (0.7 %), and the step size (10 ps there) again
    "max_toggle": Tol(rel=0.02, why="2 %"),
    "energy": Tol(rel=0.02, why="2 %"),
    # the fit: 0.2-0.5 % between the benches on the same window; a window of other offsets gives
    # several % (the clock-to-Q curve is not straight over 1e-16 .. 1e-12 s), which must show
    "tau": Tol(rel=0.03, why="3 %"),
    # T0 = 2 exp(a / tau) moves 10 % for 0.3 % of tau: judged by the clock-to-Q that (tau, T0)
    # predicts at the centre of this bench's fit window (0.2-1.3 ps apart measured; x2 T0 = tau ln 2)
    "T0": Tol(abs=3e-12, why="3 ps of clock-to-Q at the fit window's centre"),
    "ratio": Tol(rel=0.045, why="4.5 % (two figures' tolerances)"),
}
MTBF_DISPLAY = 0.05            # decades: the report shows 10^x.x y
PAIRS = (("clkq_rise", "clkq_fall"), ("setup_rise", "setup_fall"), ("tau_rise", "tau_fall"),
         ("energy_static", "energy_toggling"), ("max_toggle", "max_toggle_cycled"), ("mtbf2", "mtbf3"),
         ("T0_rise", "T0_fall"))


def family(key: str) -> str:
    """The tolerance family of a figure key (clkq_rise -> clkq, tau_ratio -> ratio, T0_fall -> T0)."""
    if key.endswith("_ratio"):
        return "ratio"
    for f in ("clkq", "setup", "max_toggle", "energy", "mtbf", "balance", "T0"):
        if key.startswith(f):
            return f
    return "tau"


@dataclass(frozen=True)
class Verdict:
    shown: Shown
    mine: float | None
    ok: bool
    why: str

    def line(self) -> str:
        s = self.shown
        fmt = lambda v: ("–" if v is None else format_like(s, v) if family(s.key) == "mtbf"   # noqa: E731
                         else f"{v / s.unit:.6g}")
        dev = ("" if self.mine is None or s.value is None or not self.mine else
               f" ({math.log10(s.value / self.mine):+.2f} decades)" if family(s.key) == "mtbf" else
               f" ({(s.value - self.mine) / abs(self.mine):+.2%})")
        return (f"{s.cell} {s.corner} {s.key} [{s.site}]: shown {s.text}, independent {fmt(self.mine)}{dev}; "
                f"{self.why}: {'OK' if self.ok else 'FAIL'}")


def simple(shown: Shown, mine: float) -> Verdict:
    t = TOLERANCES[family(shown.key)]
    if shown.value is None:
        return Verdict(shown, mine, False, "shown as absent")
    return Verdict(shown, mine, abs(shown.value - mine) <= t.limit(mine), f"limit {t.why}")


def fit_centre(rec: dict) -> float:
    """The geometric centre of a fit's offset window (s)."""
    return math.sqrt(rec["fit_from"] * rec["fit_upto"])


def cq_of(rec: dict, offset: float) -> float:
    """This bench's fitted clock-to-Q at OFFSET."""
    return rec["a"] - rec["tau"] * math.log(offset)


def t0_matches(tau: float, T0: float, rec: dict) -> bool:
    d = fit_centre(rec)
    return abs(cq_predicted(tau, T0, d) - cq_of(rec, d)) <= TOLERANCES["T0"].abs


def worse_candidates(measured: dict, shown_tau: float) -> list[str]:
    """D edges whose tau is shown_tau within tolerance and is not clearly the better one (its tau
    within tolerance of the larger): where the two edges tie, either may be the worse."""
    taus = {e: measured[f"tau_{e}"]["tau"] for e in ("rise", "fall") if f"tau_{e}" in measured}
    top, rel = max(taus.values()), TOLERANCES["tau"].rel
    return [e for e, t in taus.items() if t >= top * (1 - rel) and abs(shown_tau - t) <= rel * t]


def _partner(shown: list[Shown], s: Shown, key: str) -> Shown | None:
    """The figure KEY of S's cell and corner that S follows from: in S's table, else where the
    report shows it (a synchroniser's stage-tau row takes its setup from the clocked-cell table)."""
    of = [x for x in shown if x.key == key and x.corner == s.corner and x.cell == s.cell and x.value is not None]
    return next((x for x in of if x.site == s.site), of[0] if of else None)


def half_unit(s: Shown) -> float:
    """Half the last shown digit of S, in SI (rounding the report's printing leaves)."""
    t = s.text
    if t.startswith("10^"):
        return 0.5 * 10 ** -len(t[3:].split()[0].split(".")[-1])   # decades
    mant = t.split("e")[0]
    digits = len(mant.split(".")[1]) if "." in mant else 0
    exp = int(t.split("e")[1]) if "e" in t else 0
    return 0.5 * 10 ** (exp - digits) * s.unit


def log10_mtbf_range(n: int, taus, T0s, setups, cqs) -> tuple[float, float]:
    vals = [math.log10(mtbf(t, z, n, su, cq) / YEAR) for t in taus for z in T0s for su in setups for cq in cqs]
    return min(vals), max(vals)


def judge_mtbf(s: Shown, shown: list[Shown], measured: dict) -> Verdict:
    """(a) the shown MTBF follows from the shown tau, T0, worse setup and worse clock-to-Q of the
    same column within their printed rounding; (b) it lies within the range the independent tau,
    T0 (both edges allowed by worse_candidates), setup and clock-to-Q give within their tolerances."""
    n = int(s.key[-1])
    need = {k: _partner(shown, s, k) for k in ("tau", "T0", "setup_rise", "setup_fall", "clkq_rise", "clkq_fall")}
    if s.value is None or None in need.values():
        return Verdict(s, None, False, "MTBF or one of its inputs not shown")
    spread = lambda x: (x.value - half_unit(x), x.value + half_unit(x))   # noqa: E731
    su = max(need["setup_rise"], need["setup_fall"], key=lambda x: x.value)
    cq = max(need["clkq_rise"], need["clkq_fall"], key=lambda x: x.value)
    lo, hi = log10_mtbf_range(n, spread(need["tau"]), spread(need["T0"]), spread(su), spread(cq))
    shown_log = math.log10(s.value / YEAR)
    consistent = lo - MTBF_DISPLAY <= shown_log <= hi + MTBF_DISPLAY
    r, dz = TOLERANCES["tau"].rel, TOLERANCES["T0"].abs
    t_su = max(measured["setup_rise"], measured["setup_fall"])
    t_cq = max(measured["clkq_rise"], measured["clkq_fall"])
    su_range = (t_su - TOLERANCES["setup"].abs, t_su + TOLERANCES["setup"].abs)
    cq_range = (t_cq * (1 - TOLERANCES["clkq"].rel), t_cq * (1 + TOLERANCES["clkq"].rel))
    ranges = []
    for e in worse_candidates(measured, need["tau"].value) or ("rise", "fall"):
        rec = measured[f"tau_{e}"]
        d = fit_centre(rec)
        for tau in (rec["tau"] * (1 - r), rec["tau"] * (1 + r)):
            T0s = [2 * d * math.exp((cq_of(rec, d) + x) / tau) for x in (-dz, dz)]
            ranges.append(log10_mtbf_range(n, (tau,), T0s, su_range, cq_range))
    ilo, ihi = min(x[0] for x in ranges), max(x[1] for x in ranges)
    mine = math.log10(mtbf(measured["tau"], measured["T0"], n, t_su, t_cq) / YEAR)
    ok = consistent and ilo - MTBF_DISPLAY <= shown_log <= ihi + MTBF_DISPLAY
    return Verdict(s, 10 ** mine * YEAR, ok, f"from its shown inputs 10^{lo:.2f}..10^{hi:.2f} y, "
                                              f"independent 10^{ilo:.1f}..10^{ihi:.1f} y")


def judge_tau_worse(s: Shown, shown: list[Shown], measured: dict) -> Verdict:
    """The shown worse tau: an edge of this bench matches it and is not clearly the better one,
    and it is the larger of the shown per-edge taus (where shown) within their rounding."""
    if s.value is None:
        return Verdict(s, measured["tau"], False, "shown as absent")
    cands = worse_candidates(measured, s.value)
    edges = [_partner(shown, s, f"tau_{e}") for e in ("rise", "fall")]
    larger = (None not in edges and abs(s.value - max(x.value for x in edges)) > half_unit(s) + half_unit(edges[0]))
    why = f"limit {TOLERANCES['tau'].why}, matching edge(s) {cands or 'none'}"
    return Verdict(s, measured["tau"], bool(cands) and not larger,
                   why + ("; not the larger shown edge" if larger else ""))


def judge_t0(s: Shown, shown: list[Shown], measured: dict) -> Verdict:
    """T0 with its tau: shown worse T0 (tau from the same column) against the edges allowed by
    worse_candidates; a datasheet's per-edge T0 against that edge."""
    edge = s.key.split("_")[1] if "_" in s.key else None
    tau_s = _partner(shown, s, f"tau_{edge}" if edge else "tau")
    if s.value is None or tau_s is None:
        return Verdict(s, None, False, "T0 or its tau not shown")
    edges = [edge] if edge else worse_candidates(measured, tau_s.value)
    ok = any(t0_matches(tau_s.value, s.value, measured[f"tau_{e}"]) for e in edges)
    mine = measured[f"tau_{edge}"]["T0"] if edge else measured["T0"]
    return Verdict(s, mine, ok, f"limit {TOLERANCES['T0'].why}, edge(s) {edges or 'none'}")


EDGE_PARTS = ("clkq", "setup", "energy")     # one figure per output / D edge the cell has


def part_of(key: str) -> str:
    """The measurement (measure's `parts`) a figure key comes from."""
    if key == "max_toggle_cycled":
        return "cycled"
    if key == "max_toggle":
        return "toggle"
    if key.startswith(("tau", "T0", "balance")) and not key.endswith("_ratio"):
        return "tau"
    return family(key)


def judge(shown: list[Shown], measured: dict) -> list[Verdict]:
    """A verdict for every shown figure this bench measured (MEASURED: one cell at one corner;
    keys as the report's, tau_rise / tau_fall the fit records, "parts": what was measured).
    A number shown for an edge the cell does not have (a reset synchroniser's other output edge,
    its setup) fails; figures of parts not measured (hold, leakage: the Liberty bench's) are not
    judged here."""
    out = []
    for s in shown:
        k = s.key
        if part_of(k) in EDGE_PARTS and part_of(k) in measured.get("parts", ()) and k not in measured \
                and s.value is not None:
            out.append(Verdict(s, None, False, "shown, but this cell has no such edge"))
        elif k in ("tau_rise", "tau_fall") and k in measured:
            out.append(simple(s, measured[k]["tau"]))
        elif k == "tau" and "tau" in measured:
            out.append(judge_tau_worse(s, shown, measured))
        elif k.startswith("T0") and "T0" in measured:
            out.append(judge_t0(s, shown, measured))
        elif k in ("mtbf2", "mtbf3") and all(x in measured for x in ("tau", "setup_rise", "clkq_rise")):
            out.append(judge_mtbf(s, shown, measured))
        elif k.startswith("balance_") and f"tau_{k.split('_')[1]}" in measured:
            rec = measured[f"tau_{k.split('_')[1]}"]
            ok = s.value is not None and abs(s.value - rec["balance"]) <= BALANCE_AGREE
            out.append(Verdict(s, rec["balance"], ok, f"limit {BALANCE_AGREE * 1e12:g} ps"))
        elif k in measured and not isinstance(measured[k], dict):
            out.append(simple(s, measured[k]))
    return out


# The balance offset is no figure a user reads, but the datasheet lists it: both benches must find
# the same D-to-CLK offset (0.005 ps apart measured) before their clock-to-Q curves can agree.
BALANCE_AGREE = 0.2e-12


def judge_ratios(shown: list[Shown], ours: dict, kit: dict) -> list[Verdict]:
    """The targets table's ours/kit ratios against the independent ones."""
    mine = {"tau_ratio": ours.get("tau", 0) / kit["tau"] if kit.get("tau") else None,
            "max_toggle_ratio": ours.get("max_toggle", 0) / kit["max_toggle"] if kit.get("max_toggle") else None}
    return [simple(s, mine[s.key]) for s in shown if mine.get(s.key)]


# ----------------------------------------------------------------------------- printing
def format_like(s: Shown, value: float) -> str:
    """VALUE (SI) printed as S's text is: same notation and digits."""
    t = s.text
    if t.startswith("10^"):
        d = len(t[3:].split()[0].split(".")[-1])
        return f"10^{math.log10(value / YEAR):.{d}f} y"
    mant = t.split("e")[0]
    d = len(mant.split(".")[1]) if "." in mant else 0
    return f"{value:.{d}e}" if "e" in t else f"{value / s.unit:.{d}f}"


# ----------------------------------------------------------------------------- one cell, the whole check
REPORT = ROOT / "reports" / "performance.md"
JOBS = max(1, int(os.environ.get("IRQSYNC_XBENCH_JOBS", "1")))
CHAIN_PARTS = ("clkq", "setup", "energy")                  # every chain's figures
# the gate's parts of a chain: setup judged by two runs around the shown value (setup_bracketed)
BRACKET_PARTS = ("clkq", "setup_bracket", "energy")
STAGE_PARTS = BRACKET_PARTS + ("tau",)                     # a synchroniser whose stage-1 tau is shown
FLOP_PARTS = CHAIN_PARTS + ("toggle", "cycled", "tau")      # a flop's too (tau, max toggle: flop only)
KIT_PARTS = ("toggle", "tau")                               # the kit flop: what the targets divide by


def liberty_of(cell: str, corner: str) -> Path:
    """cells/<cell>/<cell>__<corner>_<V>V_<T>C.lib, or for a kit cell the kit's Liberty of the
    corner name ours carry (typ_1p20V_25C: the kit also has typ_1p50V_25C)."""
    if cell.startswith("sg13g2_"):
        ours = sorted(ROOT.glob(f"cells/*/*__{corner}_*.lib"))
        return stdcell_dir() / "lib" / f"sg13g2_stdcell_{ours[0].name.split('__')[1]}"
    libs = sorted((ROOT / "cells" / cell).glob(f"{cell}__{corner}_*.lib"))
    if len(libs) != 1:
        raise FileNotFoundError(f"{cell}: {len(libs)} Liberty files for corner {corner}")
    return libs[0]


def chain_at(cell: str, corner: str, netlist: Path, probe: str | None = None) -> Chain:
    return replace(chain_of(XL.cell_model(liberty_of(cell, corner), cell), netlist), probe=probe)


def figure_jobs(ch: Chain, runner: Runner, parts=None, shown: dict | None = None) -> dict[str, tuple]:
    """{figure key: (function, *arguments)} of the figures of CH this bench re-derives (keys as the
    report's; tau_rise / tau_fall the fit records): clock-to-Q of each output edge the clock
    shows, setup of each D edge (by bisection, or with "setup_bracket" by two runs around SHOWN's
    setup_rise / setup_fall), energy per clock; a flop also max toggle and tau. Each job is
    independent of the others; nothing runs until it is called."""
    parts = parts or (FLOP_PARTS if ch.is_flop else CHAIN_PARTS)
    values = (1, 0) if ch.data else (1 - ch.reset_value,)
    name = lambda v: "rise" if v else "fall"      # noqa: E731
    jobs = {}
    if "clkq" in parts:
        jobs.update({f"clkq_{name(v)}": (clock_to_q, runner, ch, v) for v in values})
    if "setup" in parts and ch.data:
        jobs.update({f"setup_{e}": (setup_time, runner, ch, e) for e in ("rise", "fall")})
    if "setup_bracket" in parts and ch.data:
        jobs.update({f"setup_{e}": (setup_bracketed, runner, ch, e, (shown or {}).get(f"setup_{e}"))
                     for e in ("rise", "fall")})
    if "energy" in parts:
        jobs["energy_static"] = (energy_per_clock, runner, ch, False)
        if ch.data:
            jobs["energy_toggling"] = (energy_per_clock, runner, ch, True)
    if "toggle" in parts:
        jobs["max_toggle"] = (max_toggle, runner, ch, "held")
    if "cycled" in parts:
        jobs["max_toggle_cycled"] = (max_toggle, runner, ch, "cycled")
    if "tau" in parts:
        jobs.update({f"tau_{e}": (tau_edge, runner, stage_chain(ch), e) for e in ("rise", "fall")})
    return jobs


def figures_of(out: dict, parts) -> dict:
    """The measured figures OUT ({key: value} of figure_jobs) with the worse D edge's tau and T0
    as `tau` / `T0` and the PARTS they cover."""
    if "tau_rise" in out:
        worse = max((out["tau_rise"], out["tau_fall"]), key=lambda r: r["tau"])
        out = {**out, "tau": worse["tau"], "T0": worse["T0"]}
    return {**out, "parts": tuple("setup" if p == "setup_bracket" else p for p in parts)}


def measure(ch: Chain, runner: Runner, parts=None, shown: dict | None = None) -> dict:
    """Every figure of figure_jobs, in a pool of JOBS threads (each ngspice run takes a slot of
    spice's own limit too), as figures_of gives them."""
    parts = parts or (FLOP_PARTS if ch.is_flop else CHAIN_PARTS)
    jobs = figure_jobs(ch, runner, parts, shown)
    with ThreadPoolExecutor(JOBS) as ex:
        futs = {k: ex.submit(*job) for k, job in jobs.items()}
        out = {k: f.result() for k, f in futs.items()}
    return figures_of(out, parts)


def figure_set(cell: str, corner: str, run_dir: Path, parts=None, shown: dict | None = None,
               netlist: Path | None = None) -> dict:
    """Read CELL's Liberty and measure on NETLIST (default: CELL extracted afresh into
    run_dir/pex); the figures and the cost ({"runs", "seconds", "by_figure"})."""
    from irqsync import extract as pex
    run_dir = Path(run_dir)
    ch = chain_at(cell, corner, netlist or pex.extract(cell, run_dir / "pex"))
    runner = Runner(run_dir / "runs" / cell)
    cpu0 = _child_cpu()
    out = measure(ch, runner, parts, shown)
    return {**out, "cost": {"runs": runner.runs, "seconds": round(runner.seconds, 1),
                            "cpu_seconds": round(_child_cpu() - cpu0, 1), "by_figure": runner.by_figure}}


def _child_cpu() -> float:
    """CPU seconds of this process's finished children (the ngspice runs): the budget's measure
    on a shared machine, where wall time depends on the others' load."""
    r = resource.getrusage(resource.RUSAGE_CHILDREN)
    return r.ru_utime + r.ru_stime


def synchronisers(text: str, corner: str) -> list[str]:
    """The report's clocked cells at CORNER whose Liberty makes them a plain chain of two or more
    stages (synchronisers, reset synchronisers): the pool of the draw. Cells whose output is a
    function of several stages (pulse cells) or with several outputs (req/ack: two report rows
    under one name) are not in it."""
    out = []
    for cell in report_cells(text, corner):
        if cell.startswith("sg13g2_"):
            continue
        m = XL.cell_model(liberty_of(cell, corner), cell)
        o = chain_output(m)
        if o and chain_depth(m.ffs, _stage_var(m.outputs[o]))[0] >= 2:
            out.append(cell)
    return out


def fixed_cells(text: str, corner: str) -> dict[str, tuple | None]:
    """The figures gate's fixed list, {cell: parts (None: the cell's own)}: the report's flop (every
    part, setup by bisection), every synchroniser of the report (a plain chain of two or more
    stages) and the flop's second drive (clock-to-Q, energy, setup by two runs around the shown
    value: a bisection is 14 runs an edge, 3-4 minutes a cell) and the kit flop (tau and max
    toggle, the targets' divisor). Pulse and handshake cells are no plain chain: not modelled here."""
    ours, ref = report_pair(text)
    probed = stage_probes(text, corner)
    out = {ours: None, **{c: STAGE_PARTS if c in probed else BRACKET_PARTS for c in synchronisers(text, corner)}}
    second = ours.replace("_x1", "_x2")
    if second != ours and second in report_cells(text, corner):
        out[second] = BRACKET_PARTS
    return {**out, ref: KIT_PARTS}


def draw(seed: str, cells: list[str]) -> str:
    """The synchroniser of SEED (the score, make xcheck): compare.draw_cell."""
    if not cells:
        raise ValueError("no synchroniser to draw from")
    return XC.draw_cell(cells, seed)


def datasheet_text(cell: str) -> str | None:
    ds = ROOT / "cells" / cell / f"{cell}.md"
    return ds.read_text() if ds.exists() else None


def shown_figures(report: str, cell: str, corner: str, datasheet: str | None = None) -> list[Shown]:
    """Every figure of CELL at CORNER in the report and in its datasheet's text (if given)."""
    shown = report_figures(report, cell) + (datasheet_figures(datasheet, cell) if datasheet else [])
    return [s for s in shown if s.corner == corner]


def measure_figures(run_dir: Path, text: str, cells: dict | None = None, corner: str = "typ", log=print) -> dict:
    """The independent figures of CELLS ({cell: parts}, default the fixed list fixed_cells)."""
    cells = fixed_cells(text, corner) if cells is None else cells
    log(f"[figures] {', '.join(cells)} at {corner}")
    measured = {}
    for c, parts in cells.items():
        shown = {s.key: s.value for s in reversed(shown_figures(text, c, corner, datasheet_text(c)))}
        measured[c] = figure_set(c, corner, Path(run_dir), parts, shown)
        cost = measured[c]["cost"]
        log(f"[figures] {c}: {cost['runs']} ngspice runs, {cost['cpu_seconds']} s CPU ({cost['seconds']} s wall) "
            f"{cost['by_figure']}")
    return measured


def judge_figures(measured: dict, text: str, corner: str = "typ") -> list[Verdict]:
    """Verdicts on every figure of the measured cells that the report (and each one's datasheet)
    shows at CORNER; the targets' ratios when the kit flop was measured (third cell)."""
    verdicts = []
    for c, m in measured.items():
        verdicts += judge(shown_figures(text, c, corner, datasheet_text(c)), m)
    ours, ref = report_pair(text)
    if ours in measured and ref in measured:
        verdicts += judge_ratios([s for s in report_ratios(text) if s.corner == corner], measured[ours], measured[ref])
    return verdicts


def check_figures(run_dir: Path, cells: dict | None = None, corner: str = "typ", log=print,
                  text: str | None = None) -> tuple[list[Verdict], dict]:
    """The whole check against the committed reports/performance.md (or TEXT) and the datasheets:
    (verdicts, measured figures per cell), every verdict through LOG."""
    text = REPORT.read_text() if text is None else text
    measured = measure_figures(run_dir, text, cells, corner, log)
    verdicts = judge_figures(measured, text, corner)
    for v in verdicts:
        log(v.line())
    return verdicts, measured


def main(argv=None) -> int:
    """python -m irqsync_xbench.figures [--cells C ...] [--corner typ] [--keep DIR]: every
    verdict, one line each; exit 1 if any figure is off. Default: the fixed list (fixed_cells)."""
    import argparse
    import tempfile
    ap = argparse.ArgumentParser(description="The reported figures re-derived by the independent bench.")
    ap.add_argument("--cells", nargs="+", help="default: the fixed list (the flop, every synchroniser, the kit flop)")
    ap.add_argument("--corner", default="typ", choices=list(XS.MODEL_SECTION))
    ap.add_argument("--keep", type=Path, help="run folder to keep (decks, logs); default a temporary one")
    a = ap.parse_args(argv)
    text = REPORT.read_text()
    every = fixed_cells(text, a.corner)
    cells = None if not a.cells else {c: every.get(c) for c in a.cells}
    with tempfile.TemporaryDirectory(prefix="xbench_figures_") as td:
        verdicts, _ = check_figures(a.keep or Path(td), cells, a.corner)
    bad = [v for v in verdicts if not v.ok]
    print(f"[figures] {len(verdicts) - len(bad)} figures within tolerance, {len(bad)} off")
    return 1 if bad else 0


if __name__ == "__main__":
    raise SystemExit(main())
