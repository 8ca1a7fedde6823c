"""ngspice bench for any flop or synchroniser cell: pin roles, stimulus, deck, one run.

A cell's pins are mapped by name (extracted netlists have Magic's port order): CLK is the clock,
D or T the data input, Q/P (RST_SYNC_B/RST_SYNC) the output, RESET_B / SET_B an active-low clear /
preset, RST_B / RST the active-low clear / active-high preset of a reset synchroniser (whose data
input is tied inside the cell: no data pin); anything else (Q_N) is left open. An N-stage synchroniser (name "...sync<N>...") moves data from D to Q in
N rising edges; a flop is N = 1.

Every experiment uses one clock: rising 50 % crossings at T_FIRST + k * period, falling half a
period later, and CLK stays high after the last rising edge (so a metastable master is never
overwritten by the next write phase). Each run is its own ngspice process in a temporary folder
with the kit's .spiceinit; at most JOBS run at once (a process-wide semaphore), so callers may
nest thread pools freely. One option set for every run: options never change inside a search.
"""
from __future__ import annotations

import os
import re
import threading
from dataclasses import dataclass, field
from pathlib import Path

from irqsync.char.spice import CORNERS, corner_header, load_subckt, measurements, run_deck
from irqsync.char.spice import pwl as _pwl
from irqsync.kit.rules import stdcell_dir
from irqsync.paths import PEX_DIR, cdl_path

LIB_CORNER = {"typ": "typ_1p20V_25C", "slow": "slow_1p08V_125C", "fast": "fast_1p32V_m40C"}
SLEW_LO, SLEW_HI = 0.2, 0.8          # slew thresholds, as the kit Liberty (20-80 %)
SLEW = 50e-12                        # default 20-80 % input slew
CLOAD = 5e-15                        # default load on the output
T_FIRST = 0.5e-9
PERIOD = 2.0e-9                      # 500 MHz: the MTBF clock, also the energy clock
# clock of the capture / async benches, shorter than PERIOD only to shorten each run: every later
# stage's D (the stage before's Q, clock-to-Q after an edge) still settles more than SETTLED (0.8 ns)
# before the next edge, at the slow corner too. Measured, slow: sync3r_x1 clock-to-Q 424 / 430 /
# 434 ps at 1.25 / 1.5 / 2.0 ns (its 3rd stage's D then settles for less than SETTLED), and at 1.0 ns
# rstsync3_h does not release. A slow clock ramp stretches it (bench_period) so each half period holds a
# whole ramp.
BENCH_PERIOD = 1.5e-9
BENCH_PERIOD_MARGIN = 0.2e-9
OPTS_TIMING = ".options method=gear reltol=1e-4 abstol=1e-13 vntol=1e-7"   # delay, constraints, power
OPTS_META = ".options method=gear reltol=1e-6 abstol=1e-15 vntol=1e-9"     # every tau run
# 10 ps: clock-to-Q of irqsync_sync2r_x1 (typ) moved 0.16 ps from 5 ps, at 0.65x the run time
MAXSTEP = {OPTS_TIMING: 10e-12, OPTS_META: 2e-12}
JOBS = int(os.environ.get("IRQSYNC_JOBS", os.cpu_count() or 4))
_SLOTS = threading.BoundedSemaphore(JOBS)
_count_lock = threading.Lock()
RUNS = [0]                           # ngspice runs so far (progress display)

DATA_PINS, OUT_PINS = ("D", "T"), ("Q", "P", "RST_SYNC_B", "RST_SYNC")
# async pin -> (what it does, active level)
ASYNC_PINS = {"RESET_B": ("clear", 0), "SET_B": ("preset", 0), "RST_B": ("clear", 0), "RST": ("preset", 1)}


def ramp(slew_2080: float) -> float:
    """Full 0-100 % linear ramp of a 20-80 % slew."""
    return slew_2080 / (SLEW_HI - SLEW_LO)


def bench_period(slew_clk: float) -> float:
    return max(BENCH_PERIOD, 2 * ramp(slew_clk) + BENCH_PERIOD_MARGIN)


def kit_spice() -> Path:
    return stdcell_dir() / "spice" / "sg13g2_stdcell.spice"


# pulse cells: a 3-stage chain (reset 0) whose output P = f(q2, q3) is high for one clock after
# stage 1 takes a new D; the D edges that make a pulse (togglesync: both, redge: the rising one)
PULSE_STAGES = 3
PULSE_D_EDGES = {"irqsync_togglesync": (1, 0), "irqsync_redge": (1,)}


@dataclass(frozen=True)
class Arc:
    """One data-to-output path of a cell with several (the req/ack pair): characterised as its own
    bench (label <cell>@<out>) with the cell's other inputs tied; Liberty joins the arcs. first:
    the Liberty index of the arc's first stage (ff IQ<first>..; arcs through the same stages share
    them), function: the output's Liberty function (default its last stage)."""
    data: str
    out: str
    stages: int
    ties: tuple = ()                 # (pin, level) of the other inputs
    d_edges: tuple = (1, 0)
    pulse: bool = False
    first: int = 1
    function: str | None = None
    release: bool = True             # measure the async pin's recovery/removal (the first arc's
    #                                  are the cell's: one reset release for every stage)


# cells with more than one output path: cell -> arcs (the first arc's figures are the cell's own)
ARCS = {"irqsync_reqack_req": (Arc("ACK", "ACK_S", 2, (("SEND", 0),)),
                               Arc("SEND", "REQ", 1, (("ACK", 0),), first=3, release=False)),
        # VALID: the REQ constraints are the ACK arc's (same stage 1), so no D edge is searched
        "irqsync_reqack_ack": (Arc("REQ", "ACK", 3),
                               Arc("REQ", "VALID", 3, d_edges=(), pulse=True, function="(IQ2&!IQ3)",
                                   release=False))}


def stages(name: str) -> int:
    """Flop stages of the cell (every arc's, for a cell in ARCS)."""
    if name in ARCS:
        return max(a.first + a.stages - 1 for a in ARCS[name])
    if name in PULSE_D_EDGES:
        return PULSE_STAGES
    m = re.search(r"sync(\d)", name)
    return int(m.group(1)) if m else 1


def netlist_of(name: str, view: str) -> Path:
    """view 'pex': build/pex/<name>.spice; 'sch': our CDL or, for a kit cell, the kit spice."""
    if view == "pex":
        return PEX_DIR / f"{name}.spice"
    return kit_spice() if name.startswith("sg13g2_") else cdl_path(name)


def names_net(body: str, net: str) -> bool:
    """Whether an element line of a subckt body connects to NET (or, in an extraction, one of its
    nodes NET.*)."""
    return bool(re.search(rf"^\S+\s.*\b{re.escape(net)}\b", body, re.M))


@dataclass
class Cell:
    name: str
    view: str = "pex"
    ports: list[str] = field(default_factory=list)
    body: str = ""
    arc: Arc | None = None           # one path of a cell in ARCS
    netlist: Path | None = None      # read this file (e.g. a fresh extraction) instead of the view's
    # a net inside the cell (named in its extraction: a synchroniser's stage-1 output where stage 2
    # reads it) that the benches read as the output: the bench is then of the stage driving it (N = 1)
    probe: str | None = None

    def __post_init__(self) -> None:
        self.ports, self.body = load_subckt(self.netlist or netlist_of(self.name, self.view), self.name)
        up = [p.upper() for p in self.ports]
        self.data = next((p for p in DATA_PINS if p in up), None)
        self.out = next((p for p in OUT_PINS if p in up), None)
        self.async_pin = next((p for p in ASYNC_PINS if p in up), None)
        self.n = stages(self.name)
        if self.arc:
            self.data, self.out, self.n = self.arc.data, self.arc.out, self.arc.stages
        if self.probe:
            if not names_net(self.body, self.probe):
                raise ValueError(f"{self.name}: no net {self.probe} in its netlist to probe")
            self.n = 1
        if "CLK" not in up or not self.out or not (self.data or self.async_pin):
            raise ValueError(f"{self.name}: needs CLK, a data or async pin and an output pin, has {self.ports}")

    @property
    def label(self) -> str:
        name = f"{self.name}@{self.arc.out}" if self.arc else f"{self.name}@{self.probe}" if self.probe else self.name
        return name if self.view == "pex" else f"{name}[{self.view}]"

    @property
    def reset_value(self) -> int | None:
        """Output value while the async pin is asserted."""
        return None if not self.async_pin else (0 if ASYNC_PINS[self.async_pin][0] == "clear" else 1)

    @property
    def async_active(self) -> int | None:
        """Logic level that asserts the async pin."""
        return None if not self.async_pin else ASYNC_PINS[self.async_pin][1]

    @property
    def release_checks(self) -> tuple[str, ...]:
        """Constraints of the async pin's release measured on this bench."""
        return ("recovery", "removal") if self.arc is None or self.arc.release else ()

    @property
    def pulse(self) -> bool:
        return self.arc.pulse if self.arc else self.name in PULSE_D_EDGES

    @property
    def d_edges(self) -> tuple[int, ...]:
        """New D values whose capture reaches the output (setup/hold are measured for these)."""
        if self.arc:
            return self.arc.d_edges
        return () if not self.data else PULSE_D_EDGES.get(self.name, (1, 0))

    @property
    def flush(self) -> int:
        """Clock edges that fill every chain of the cell with the data at hand: the arc's own depth,
        or for a cell with several paths the deepest one (irqsync_reqack_req's 1-stage REQ path
        switched ACK_S too when only its own one edge flushed: the 2-stage ACK chain still held
        its start-up value, 12 fJ more in REQ's clock arc, found by the independent bench)."""
        return max([self.n] + [a.stages for a in ARCS.get(self.name, ())])

    @property
    def is_flop(self) -> bool:
        """A single flop stage with a data pin: tau and max toggle belong to it."""
        return self.n == 1 and self.data is not None

    def instance(self, nets: dict[str, str]) -> str:
        tied = {p: ("vdd" if v else "vss") for p, v in (self.arc.ties if self.arc else ())}
        nets = {**tied, **nets}
        conn = [nets.get(p.upper(), p.lower() if p.upper() in ("VDD", "VSS") else f"nc_{p.lower()}")
                for p in self.ports]
        return f"XDUT {' '.join(conn)} {self.name}"


def pwl(points: list[tuple[float, float]]) -> str:
    return f"PWL({_pwl(points)})"


def edge(t50: float, v0: float, v1: float, slew: float) -> list[tuple[float, float]]:
    h = ramp(slew) / 2
    return [(t50 - h, v0), (t50 + h, v1)]


def steps(v0: float, changes: list[tuple], slew: float) -> list[tuple[float, float]]:
    """PWL of a signal starting at v0 and ramping to each (t50, v) or (t50, v, its own slew) in
    time order; a change to the level the signal already has adds nothing."""
    pts, cur = [(0.0, v0)], v0
    for t, v, *own in sorted(changes):
        if v != cur:
            pts += edge(t, cur, v, own[0] if own else slew)
            cur = v
    return pts


def clock_phases(vdd: float, n_edges: int, slew: float, period: float, high: float,
                 t0: float = T_FIRST) -> list[tuple[float, float]]:
    """Rising edges 0..n_edges-1 at t0 + k * period, each falling `high` later, the last one too: a
    narrow high phase is tested at the edge whose output is measured (with the last edge held high,
    irqsync_dff_x1 passed at any width, its only narrow phase being the flush edge's; the independent
    bench found it). Each phase holds at least one whole ramp (full swing)."""
    ch = []
    for k in range(n_edges):
        ch += [(t0 + k * period, vdd), (t0 + k * period + high, 0.0)]
    return steps(0.0, ch, slew)


def clock(vdd: float, n_edges: int, slew: float = SLEW, period: float = PERIOD) -> list[tuple[float, float]]:
    """Rising edges 0..n_edges-1; falling half a period after each but the last."""
    ch = []
    for k in range(n_edges):
        t = T_FIRST + k * period
        ch.append((t, vdd))
        if k < n_edges - 1:
            ch.append((t + period / 2, 0.0))
    return steps(0.0, ch, slew)


def rising(k: int, period: float = PERIOD) -> float:
    return T_FIRST + k * period


@dataclass
class Deck:
    cell: Cell
    corner: str
    sources: dict[str, list[tuple[float, float]]]    # pin -> PWL points
    tend: float
    cload: float = CLOAD
    meas: list[str] = field(default_factory=list)
    extra: str = ""                                  # extra elements (e.g. a feedback inverter)
    nets: dict[str, str] = field(default_factory=dict)
    opts: str = OPTS_TIMING
    maxstep: float | None = None                     # default: MAXSTEP of the option set

    @property
    def vdd(self) -> float:
        return CORNERS[self.corner][1]

    def text(self) -> str:
        vdd = self.vdd
        # a probed cell: its output pin drives the load alone, node q follows the probed net
        nets = {"CLK": "clk", self.cell.out: "qpin" if self.cell.probe else "q", **self.nets}
        if self.cell.data:
            nets[self.cell.data] = "d"
        if self.cell.async_pin:
            nets.setdefault(self.cell.async_pin, "rn")
        srcs = [f"V{n} {n} 0 {pwl(p)}" for n, p in self.sources.items()]
        if self.cell.async_pin and "rn" not in self.sources:      # released
            srcs.append(f"Vrn rn 0 {vdd * (1 - self.cell.async_active)}")
        return "\n".join([
            f"* irqsync bench {self.cell.label} {self.corner}",
            corner_header(self.corner), self.cell.body, self.extra, self.opts,
            f"VVDD vdd 0 {vdd}", "VVSS vss 0 0", *srcs,
            f"CL {nets[self.cell.out]} 0 {self.cload!r}" if self.cload > 0 else "",
            self.cell.instance(nets),
            f"EPROBE q 0 XDUT.{self.cell.probe} 0 1" if self.cell.probe else "",
            f".tran 1p {self.tend + 1e-12!r} 0 {self.maxstep or MAXSTEP[self.opts]!r}",
            f".meas tran qend FIND v(q) AT={self.tend!r}",
            *self.meas, ".end", ""])

    def run(self) -> dict[str, float]:
        with _SLOTS:
            log, _ = run_deck(self.text())
        with _count_lock:
            RUNS[0] += 1
        out = measurements(log)
        if "qend" not in out:
            raise RuntimeError(f"ngspice failed ({self.cell.label} {self.corner}):\n{log[-2000:]}")
        return out


def m_cross(name: str, node: str, v: float, which: str = "CROSS=LAST") -> str:
    return f".meas tran {name} WHEN v({node})={v!r} {which}"


def m_integ(name: str, src: str, t0: float, t1: float) -> str:
    return f".meas tran {name} INTEG i({src}) FROM={t0!r} TO={t1!r}"


def m_avg(name: str, src: str, t0: float, t1: float) -> str:
    return f".meas tran {name} AVG i({src}) FROM={t0!r} TO={t1!r}"
