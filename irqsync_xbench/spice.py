"""ngspice for the independent bench: deck writer, runner and `.meas` parser (no code shared with
the characteriser).

A deck holds one cell instanced by port NAME (the netlist's own `.subckt` line is the only line read
from it; the file is `.include`d), the kit's corner models, supplies, one source per driven pin (a DC
level or a PWL list), one capacitor per loaded pin, `.tran` and `.meas` lines. Each run gets its own
folder under the caller's run_dir with the kit's `.spiceinit` beside the deck (`set num_threads=1`
first: parallel runs otherwise slowed ~20x), env PDK=ihp-sg13g2 and OMP_NUM_THREADS=1. A module
semaphore (env IRQSYNC_XBENCH_JOBS, default 1) limits simultaneous ngspice processes. A deck this
process ran before (its text and the content of every file it includes the same) is not run again:
its first run's result is returned.

Supplies: the port named VDD is driven by source VVDD, the port VSS by a 0 V source VVSS. The
supply's delivered current is -i(VVDD) (ngspice's branch current flows into the + terminal),
likewise -i(V<pin>) for a pin driver; the current the cell sinks into VSS is i(VVSS).
"""
from __future__ import annotations

import hashlib
import os
import re
import shutil
import subprocess
import tempfile
import threading
from collections import OrderedDict
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field, replace
from pathlib import Path

from irqsync.kit.rules import pdk_dir

# corner name (Liberty file suffix) -> section of cornerMOSlv.lib
MODEL_SECTION = {"typ": "mos_tt", "slow": "mos_ss", "fast": "mos_ff"}
SUPPLY = "VDD"
GROUND = "VSS"

# One option set per search (recipes section 8). ALT is for a lone run that hit "timestep too small".
OPTIONS = "method=gear reltol=1e-4 abstol=1e-13 vntol=1e-7"
ALT_OPTIONS = "method=trap reltol=5e-4 abstol=1e-12 vntol=1e-6 itl4=200"
# ngspice 45 stopped with "timestep too small" AT a round tstop (6.1 ns, 6.2 ns: a 2.5e-24 s last
# step) where the same deck ending 0.3 ps later ran; every deck ends this odd tail later
TSTOP_TAIL = 0.3037e-12
MAXSTEP = 5e-12          # 2 ps: 263.1 ps clock-to-Q, 5 ps: 263.2 ps, 20 ps: 265.6 ps (sync2r_x1 typ)

JOBS = max(1, int(os.environ.get("IRQSYNC_XBENCH_JOBS", "1")))
_JOBS = threading.BoundedSemaphore(JOBS)
_COUNT_LOCK = threading.Lock()
RUNS = [0]          # ngspice processes started by this module (run-cost reports)


class SpiceError(RuntimeError):
    """ngspice failed (message holds the tail of its log)."""


class TimestepTooSmall(SpiceError):
    """ngspice stopped with "timestep too small": retry a lone run with ALT_OPTIONS, never inside a
    search."""


# ----------------------------------------------------------------------------- netlist and deck

def subckt_ports(netlist: Path, cell: str) -> tuple[str, ...]:
    """Port names of CELL from its `.subckt` line (with `+` continuations) in NETLIST, in the
    netlist's order (Magic writes its own order: callers map by name)."""
    lines = Path(netlist).read_text().splitlines()
    head = re.compile(rf"^\s*\.subckt\s+{re.escape(cell)}(\s|$)", re.I)
    for i, line in enumerate(lines):
        if head.match(line):
            words = line.split()[2:]
            for cont in lines[i + 1:]:
                if not cont.lstrip().startswith("+"):
                    break
                words += cont.lstrip()[1:].split()
            return tuple(w for w in words if "=" not in w and w.lower() != "params:")
    raise SpiceError(f"{netlist}: no .subckt line for {cell}")


def models_lib() -> Path:
    return pdk_dir() / "libs.tech" / "ngspice" / "models" / "cornerMOSlv.lib"


def spiceinit() -> Path:
    return pdk_dir() / "libs.tech" / "ngspice" / ".spiceinit"


Level = float | tuple[tuple[float, float], ...]     # a DC voltage, or PWL (time, volt) points


@dataclass(frozen=True)
class Deck:
    """One transient bench of one cell. `sources` drives input pins, `loads` (F) sits on output
    pins; every port must be a supply, a source, a load or listed in `floating`."""
    cell: str
    netlist: Path
    corner: str                        # typ / slow / fast
    vdd: float
    temp: float
    sources: dict[str, Level]
    tstop: float
    meas: tuple[str, ...] = ()         # whole `.meas` lines (see cross / find_at / integ below)
    loads: dict[str, float] = field(default_factory=dict)
    floating: tuple[str, ...] = ()
    maxstep: float | None = MAXSTEP    # None: let the step grow (long settling runs, leakage)
    options: str = OPTIONS


def pwl(points) -> str:
    return "PWL(" + " ".join(f"{t:.17g} {v:.6g}" for t, v in points) + ")"   # searches move 1e-17 s


def _source(pin: str, level: Level) -> str:
    return f"V{pin} {pin} 0 " + (f"DC {level:.6g}" if isinstance(level, (int, float)) else pwl(level))


def instance(ports: tuple[str, ...], cell: str) -> str:
    """The cell instance: each port on the node of its own name."""
    return "Xdut " + " ".join(ports) + f" {cell}"


def render(d: Deck) -> str:
    ports = subckt_ports(d.netlist, d.cell)
    up = {p.upper(): p for p in ports}
    named = set(d.sources) | set(d.loads) | set(d.floating) | {SUPPLY, GROUND}
    missing = [p for p in ports if p.upper() not in {n.upper() for n in named}]
    unknown = [n for n in set(d.sources) | set(d.loads) if n.upper() not in up]
    if missing or unknown:
        raise SpiceError(f"{d.cell}: ports not driven/loaded {missing}, not ports {unknown}")
    tstop = d.tstop + TSTOP_TAIL
    step = min(d.maxstep or tstop / 50, tstop / 50)
    lines = [f"* xbench {d.cell} {d.corner}",
             f".lib {models_lib()} {MODEL_SECTION[d.corner]}",
             f".include {Path(d.netlist).resolve()}",
             f".temp {d.temp:g}",
             f".options {d.options}",
             f"V{SUPPLY} {up.get(SUPPLY, SUPPLY)} 0 DC {d.vdd:.6g}",
             f"V{GROUND} {up.get(GROUND, GROUND)} 0 DC 0",          # a 0 V source: its current is read
             instance(ports, d.cell)]
    lines += [_source(up[p.upper()], v) for p, v in sorted(d.sources.items())]
    lines += [f"C{p} {up[p.upper()]} 0 {c:.6g}" for p, c in sorted(d.loads.items()) if c > 0]
    lines += [f".tran {min(1e-12, step):.6g} {tstop:.12g} 0 {step:.6g}", *d.meas, ".end", ""]
    return "\n".join(lines)


# ----------------------------------------------------------------------------- .meas lines

def v(node: str) -> str:
    return f"v({node})"


def cross(name: str, node: str, level: float, edge: str, after: float = 0.0, n: int = 1) -> str:
    """Time of the n-th `edge` ("rise"/"fall"/"cross") of v(node) through `level` after `after`."""
    return f".meas tran {name} WHEN {v(node)}={level:.6g} {edge.upper()}={n} TD={after:.12g}"


def find_at(name: str, expr: str, t: float) -> str:
    return f".meas tran {name} FIND {expr} AT={t:.12g}"


def integ(name: str, expr: str, t0: float, t1: float) -> str:
    return f".meas tran {name} INTEG {expr} FROM={t0:.12g} TO={t1:.12g}"


def supply_current() -> str:
    """Current the VDD supply delivers into the cell (positive; an expression `.meas` can integrate,
    which ngspice evaluates through one B source per line)."""
    return f"par('-i(V{SUPPLY})')"


def driver_current(pin: str) -> str:
    """Current the pin's driver delivers into the pin (positive into the pin)."""
    return f"par('-i(V{pin})')"


def ground_current() -> str:
    """Current the cell sinks into VSS (the 0 V source's branch current, positive)."""
    return f"i(V{GROUND})"


def branch(pin: str) -> str:
    """The raw branch current of the source on PIN (VDD, VSS or an input): ngspice counts it into
    the + terminal, so a source delivering into the cell reads negative. No B source: the bench's
    own energies and charges use it and change the sign themselves."""
    return f"i(V{pin})"


class Meas:
    """Collects `.meas` lines under generated names: m.cross(...) returns the name to read."""

    def __init__(self):
        self.lines: list[str] = []

    def _name(self) -> str:
        return f"m{len(self.lines)}"

    def _add(self, line_of) -> str:
        name = self._name()
        self.lines.append(line_of(name))
        return name

    def cross(self, node: str, level: float, edge: str, after: float = 0.0, n: int = 1) -> str:
        return self._add(lambda nm: cross(nm, node, level, edge, after, n))

    def at(self, expr: str, t: float) -> str:
        return self._add(lambda nm: find_at(nm, expr, t))

    def integ(self, expr: str, t0: float, t1: float) -> str:
        return self._add(lambda nm: integ(nm, expr, t0, t1))


# ----------------------------------------------------------------------------- runner

def env() -> dict[str, str]:
    return {**os.environ, "PDK": "ihp-sg13g2", "OMP_NUM_THREADS": "1"}


_NUM = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


def parse_meas(log: str, names) -> dict[str, float | None]:
    """`.meas` results from ngspice's batch output: name -> value, None where ngspice reports the
    measurement failed (e.g. the node never crossed)."""
    out: dict[str, float | None] = {}
    for name in names:
        m = re.search(rf"^\s*{re.escape(name)}\s*=\s*({_NUM})(?=\s|$)", log, re.M | re.I)
        out[name] = float(m.group(1)) if m else None
    return out


def meas_names(lines) -> list[str]:
    return [ln.split()[2] for ln in lines if ln.lower().startswith(".meas")]


@dataclass(frozen=True)
class Result:
    meas: dict[str, float | None]
    log: str
    folder: Path

    def __getitem__(self, name: str) -> float | None:
        return self.meas[name]


def run(deck: Deck, run_dir: Path, tag: str = "run") -> Result:
    """Simulate DECK in a fresh folder under RUN_DIR. Raises TimestepTooSmall or SpiceError."""
    return run_text(render(deck), run_dir, tag, meas_names(deck.meas))


_DONE: OrderedDict[str, "Result"] = OrderedDict()    # the latest DONE_KEPT results, by deck_key
_DONE_LOCK = threading.Lock()
DONE_KEPT = 4096


def deck_key(text: str) -> str:
    """Digest of a deck's text with every `.include`d file's content in place of its path."""
    h = hashlib.sha256()
    for line in text.splitlines():
        m = re.match(r"\.include\s+(\S+)", line, re.I)
        h.update(hashlib.sha256(Path(m.group(1)).read_bytes()).digest() if m else line.encode())
        h.update(b"\n")
    return h.hexdigest()


def run_text(text: str, run_dir: Path, tag: str, names) -> Result:
    """TEXT's `.meas` results NAMES (its first run's when this process ran the same deck before)."""
    key = deck_key(text) + "\0" + " ".join(names)
    with _DONE_LOCK:
        if key in _DONE:
            _DONE.move_to_end(key)
            return _DONE[key]
    r = _run_text(text, run_dir, tag, names)
    with _DONE_LOCK:
        _DONE[key] = r
        while len(_DONE) > DONE_KEPT:
            _DONE.popitem(last=False)
    return r


def _run_text(text: str, run_dir: Path, tag: str, names) -> Result:
    run_dir = Path(run_dir)
    run_dir.mkdir(parents=True, exist_ok=True)
    folder = Path(tempfile.mkdtemp(prefix=f"{re.sub(r'[^A-Za-z0-9_.-]', '_', tag)}_", dir=run_dir))
    (folder / ".spiceinit").write_text("set num_threads=1\n" + spiceinit().read_text())
    (folder / "deck.sp").write_text(text)
    with _COUNT_LOCK:
        RUNS[0] += 1
    with _JOBS:
        p = subprocess.run([shutil.which("ngspice") or "ngspice", "-b", "deck.sp"], cwd=folder,
                           env=env(), capture_output=True, text=True, stdin=subprocess.DEVNULL)
    log = p.stdout + p.stderr
    (folder / "ngspice.log").write_text(log)
    if re.search(r"timestep too small", log, re.I):
        raise TimestepTooSmall(f"{folder}: timestep too small\n{log[-1500:]}")
    if p.returncode != 0 or re.search(r"^\s*(Error|ERROR)\b.*(model|subcircuit|unknown|could not)",
                                      log, re.M):
        raise SpiceError(f"{folder}: ngspice exit {p.returncode}\n{log[-3000:]}")
    return Result(parse_meas(log, names), log, folder)


def run_once(deck: Deck, run_dir: Path, tag: str = "run") -> Result:
    """A lone measurement (no search): on "timestep too small" retry once with ALT_OPTIONS."""
    try:
        return run(deck, run_dir, tag)
    except TimestepTooSmall:
        return run(replace(deck, options=ALT_OPTIONS), run_dir, tag + "_alt")


def run_many(decks, run_dir: Path, tag: str = "run", once: bool = False) -> list[Result]:
    """Several decks, up to JOBS at a time (the semaphore still bounds the whole process)."""
    decks = list(decks)
    one = run_once if once else run
    if JOBS == 1 or len(decks) < 2:
        return [one(d, run_dir, f"{tag}{i}") for i, d in enumerate(decks)]
    with ThreadPoolExecutor(min(JOBS, len(decks))) as ex:
        return list(ex.map(lambda a: one(a[1], run_dir, f"{tag}{a[0]}"), enumerate(decks)))
