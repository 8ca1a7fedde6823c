"""Characterise flops/synchronisers at the three corners on extracted netlists; results as JSON.

    python -m irqsync.char [--corner typ ...] [--cells irqsync_dff_x1 ...] [--no-ref] [--quick]

For each cell and corner, build/char/<label>__<corner>.json holds: settled clock-to-Q, setup/hold
(nominal 50 ps slews), max toggle rate, tau (D rise and fall) with its fit, energy per clock (D
static / toggling), leakage, pin capacitances, and for our cells the Liberty tables: clock-to-Q and
transition over CLK slew x load, setup/hold over D slew x CLK slew, and for an async pin the clear
(preset) arc, recovery and removal. The reference sg13g2_dfrbp_1 runs in the same invocation, as
its Magic extraction (label sg13g2_dfrbp_1) and, with --ref-sch, its kit netlist (sg13g2_dfrbp_1[sch]), without
tables. Every ngspice run is one process; all run in parallel up to the core count (JOBS).
"""
from __future__ import annotations

import argparse
import collections
import json
import math
import sys
import threading
import time
from concurrent.futures import Future, ThreadPoolExecutor
from itertools import product
from pathlib import Path

import numpy as np

from irqsync.cdl import read_cdl
from irqsync.cells import sync
from irqsync.char import bench as B
from irqsync.char import function as F
from irqsync.char import measure as M
from irqsync.char import record
from irqsync.extract import KIT_REF, PEX_DIR, built_cells, extract, gds_of
from irqsync.paths import ROOT, cdl_path

CHAR_DIR = ROOT / "build" / "char"
# Liberty table axes (ns / pF), kept small to fit CI time; 20-80 % slews like the kit Liberty
DELAY_SLEWS = (0.02e-9, 0.1e-9, 0.4e-9)
# the top load reaches past every output's max_capacitance (the load where its transition reaches
# the top slew, 0.4 ns: x1 cells about 40-70 fF), so STA reads it inside the table
LOADS = (0.001e-12, 0.005e-12, 0.02e-12, 0.1e-12)
# setup / hold / recovery / removal and the pulse widths, for every clocked cell: a table over the
# data (or async) pin's slew x the clock's slew (a synchroniser's too: a user's STA times the path
# into it like any other, and the kit gives its flops tables)
CONSTR_SLEWS = (0.05e-9, 0.3e-9)
CONSTR_TOL = 2e-12          # bisection tolerance of a table constraint (the Liberty keeps 1 ps digits)


CLOCKED = ("dff_", "sync2", "sync3", "togglesync", "redge", "reqack")   # name parts after the irqsync_ prefix


def flop_cells() -> list[str]:
    """Built clocked cells: flops, synchronisers, reset synchronisers, toggle / edge cells."""
    return [n for n in built_cells() if n.startswith("irqsync_") and
            any(k in n.removeprefix("irqsync_") for k in CLOCKED)]


def stale(cell: str) -> bool:
    """No extraction yet, or the cell's GDS is newer than it (a layout changed since)."""
    pex = PEX_DIR / f"{cell}.spice"
    return not pex.exists() or gds_of(cell).stat().st_mtime > pex.stat().st_mtime


def json_path(label: str, corner: str) -> Path:
    return CHAR_DIR / f"{label}__{corner}.json"


def out_edges(cell: B.Cell) -> tuple[int, ...]:
    """Output values reached from the clock: both, or (no data pin) only the released value."""
    return (1, 0) if cell.data else (1 - cell.reset_value,)


def constraint_donor(name: str) -> str | None:
    """The x1 sibling of an _x2 cell whose circuit is the x2's without its extra output devices (the
    CDLs differ only in transistors with Q as drain or source: the last stage's second output
    inverter). Setup/hold of D and recovery/removal of the async pin are decided by stage 1's master
    capturing or not (module docstring of measure.py), and the pulse widths and the minimum period by
    the clock generator and the stages' latches, so the x2 takes the x1's bisected tables
    (record.BISECTED) at the same corner (from the x1's committed record, written first when both
    run together) instead of repeating the searches. Its own nominal setup (both D edges) is still
    measured, as a check (report.py). An x1 drawn on another circuit (a redrawn sibling) gives none."""
    if not name.endswith("_x2"):
        return None
    x1 = name[:-1] + "1"
    try:
        a, b = (collections.Counter(read_cdl(cdl_path(c), c)) for c in (x1, name))
    except OSError:
        return None
    if not a or not b:                  # a file without the subckt (or without transistors)
        return None
    return x1 if not (a - b) and all("Q" in ends for _, _, ends, _ in (b - a).elements()) else None


def input_pins(cell: B.Cell) -> list[str]:
    return ["CLK"] + [p for p in (cell.data, cell.async_pin) if p]


# record key of each input pin's worst capacitance (what reports and datasheets show)
CAP_KEY = {"CLK": "cap_clk", "data": "cap_d", "async": "cap_async"}


def pin_caps(cell: B.Cell, r: dict) -> dict:
    """Every input pin's capacitance per clock slew (worst state, rise and fall) and, per pin, the
    worst over slews and edges (its Liberty `capacitance`)."""
    caps = {p: {e: [r[("cap", p, i)][e] for i in range(len(DELAY_SLEWS))] for e in ("rise", "fall")}
            for p in input_pins(cell)}
    role = {"CLK": "CLK", cell.data: "data", cell.async_pin: "async"}
    worst = {CAP_KEY[role[p]]: max(max(c["rise"]), max(c["fall"])) for p, c in caps.items()}
    return {"pin_caps": {"slews": DELAY_SLEWS, **caps}, "cap_d": None, **worst}


def clk_power_record(r: dict) -> dict:
    """The CLK pin's energies per clock slew (measure.clk_power): rise / fall of the quiet group,
    fall_active of the other."""
    return {"slews": DELAY_SLEWS, **{e: [r[("clk_power", i)][e] for i in range(len(DELAY_SLEWS))]
                                     for e in ("rise", "fall", "fall_active")}}


def power_groups(cell: B.Cell, pin: str, runs: list[dict]) -> list[dict]:
    """One `when` group of a data or async pin's own edge energies (run per state and slew):
    the data pin's grouped by the CLK and async pin levels (mean over the stored values); the async
    pin's measured where every stage already holds the reset value (an edge there switches no
    output: where the assertion switches one, its energy is the output's async arc), grouped by
    the CLK level."""
    forced = F.model_for(cell.name).force
    groups: dict[tuple, list[dict]] = {}
    for e in runs:       # every stage of the cell at reset (of a cell with several paths, theirs too)
        if pin == cell.async_pin and any(v != forced[2] for v in e["stages"]):
            continue
        key = (e["clk"], e["asserted"]) if pin == cell.data else (e["clk"],)
        groups.setdefault(key, []).append(e)
    return [{"clk": k[0], "asserted": k[1] if len(k) > 1 else False,
             **{edge: float(np.mean([e[edge] for e in g])) for edge in ("rise", "fall")}}
            for k, g in sorted(groups.items())]


def pin_power(cell: B.Cell, r: dict) -> dict:
    """Per data / async pin: its `when` groups, each edge's energy at every table slew."""
    out = {}
    for pin in (p for p in (cell.data, cell.async_pin) if p):
        per_slew = [power_groups(cell, pin, r[("cap", pin, i)]["energy"]) for i in range(len(DELAY_SLEWS))]
        out[pin] = {"slews": DELAY_SLEWS,
                    "groups": [{"clk": g["clk"], "asserted": g["asserted"],
                                **{e: [ps[k][e] for ps in per_slew] for e in ("rise", "fall")}}
                               for k, g in enumerate(per_slew[0])]}
    return out


def _done(value) -> Future:
    f = Future()
    f.set_result(value)
    return f


def _donor_tables(cell: B.Cell, corner: str) -> dict | None:
    donor = constraint_donor(cell.name)
    rec = record.load(donor, corner) if donor else None
    t = rec and rec.get("tables")
    return t if t and tuple(t["constr_slews"]) == CONSTR_SLEWS else None


def _arc_futures(cell, corner, ex) -> dict:
    """Futures of the delay, transition and energy tables: the clock arcs and the async arc."""
    f = {}
    for v1, (i, s), (j, c) in product(out_edges(cell), enumerate(DELAY_SLEWS), enumerate(LOADS)):
        f[("delay", v1, i, j)] = ex.submit(M.clk_to_q, cell, corner, v1, s, c)
    if cell.async_pin:
        for (i, s), (j, c) in product(enumerate(DELAY_SLEWS), enumerate(LOADS)):
            f[("clear", i, j)] = ex.submit(M.clear_arc_worst, cell, corner, s, c)
    return f


def _arc_tables(cell, tf) -> dict:
    """The record's delay, transition and energy tables from _arc_futures' results."""
    nd, nl, t = len(DELAY_SLEWS), len(LOADS), {}
    for v1 in out_edges(cell):
        e = "rise" if v1 else "fall"
        t[f"cell_{e}"] = _grid(tf, ("delay", v1), nd, nl, "cq")
        t[f"{e}_transition"] = _grid(tf, ("delay", v1), nd, nl, "tr")
        t[f"{e}_power"] = _grid(tf, ("delay", v1), nd, nl, "internal")
    if cell.async_pin:
        for fld, name in (("delay", "async_delay"), ("tr", "async_transition"), ("internal", "async_power")):
            t[name] = _grid(tf, ("clear",), nd, nl, fld)
    return t


def _tables(cell, corner, ex) -> dict:
    """Futures of every Liberty table entry (submitted to ex; constraints maybe from the donor)."""
    f, cs, dt = _arc_futures(cell, corner, ex), CONSTR_SLEWS, _donor_tables(cell, corner)
    for kind in ("setup", "hold") if cell.data else ():
        for e, (i, sd), (j, sc) in product(M.constraint_edges(cell, kind), enumerate(cs), enumerate(cs)):
            f[(kind, e, i, j)] = (_done(dt[f"{kind}_{e}"][i][j]) if dt else
                                  ex.submit(M.setup_hold_edge, cell, corner, kind, e, sc, sd, CONSTR_TOL))
    if cell.async_pin:
        for kind, (i, sa), (j, sc) in product(cell.release_checks, enumerate(cs), enumerate(cs)):
            f[(kind, i, j)] = (_done(dt[kind][i][j]) if dt else
                               ex.submit(M.recovery_removal, cell, corner, kind, sc, sa, CONSTR_TOL))
    for i, s in enumerate(cs):           # pulse widths over the pin's own slew
        for kind, level in (("mpw_high", 1), ("mpw_low", 0)):
            f[(kind, i)] = _done(dt[kind][i]) if dt else ex.submit(M.mpw_clock, cell, corner, level, s, CONSTR_TOL)
        if cell.async_pin:
            f[("mpw_async", i)] = _done(dt["mpw_async"][i]) if dt else ex.submit(M.mpw_async, cell, corner, s, CONSTR_TOL)
    f["min_period"] = _done(dt["min_period"]) if dt else ex.submit(M.min_period, cell, corner, CONSTR_TOL)
    if dt:
        f["constraints_from"] = _done(constraint_donor(cell.name))
    return f


def _grid(f, key, n_i, n_j, field=None):
    return [[(f[(*key, i, j)].result()[field] if field else f[(*key, i, j)].result()) * 1.0
             for j in range(n_j)] for i in range(n_i)]


def characterise(cell: B.Cell, corner: str, tables: bool, quick: bool, tau_edges, ex) -> dict:
    """All measurements of one cell at one corner (submitted to the shared pool ex). With tables,
    the nominal setup/hold (50 ps slews) are the tables' first entries, not separate searches."""
    f = {f"cq{v1}": ex.submit(M.clk_to_q, cell, corner, v1) for v1 in out_edges(cell)}
    f["static"] = ex.submit(M.energy, cell, corner, False)
    for i, s in enumerate(DELAY_SLEWS):
        f[("clk_power", i)] = ex.submit(M.clk_power, cell, corner, s, ex)
    if cell.data:
        f["toggling"] = ex.submit(M.energy, cell, corner, True)
    f["leakage"] = ex.submit(M.leakage, cell, corner, ex)
    for pin in input_pins(cell):
        for i, s in enumerate(DELAY_SLEWS):
            f[("cap", pin, i)] = ex.submit(M.pin_cap, cell, corner, pin, s, ex)
    tf = _tables(cell, corner, ex) if tables else {}
    for kind in ("setup", "hold") if tables else ("setup",):
        for e in M.constraint_edges(cell, kind) if cell.data else ():
            own = kind == "setup" and "constraints_from" in tf      # the donor check
            f[f"{kind}_{e}"] = (None if own else tf.get((kind, e, 0, 0))) or ex.submit(
                M.setup_hold_edge, cell, corner, kind, e)
    if not quick and cell.is_flop:   # tau and max toggle belong to one flop stage
        f["toggle"] = ex.submit(M.max_toggle, cell, corner)
    stage = tau_stage(cell) if not quick else None
    for e in tau_edges if stage else ():
        f[f"tau_{e}"] = ex.submit(M.tau, stage, corner, int(e == "rise"))
    r = {k: v.result() for k, v in f.items()}
    nan = {"cq": math.nan, "tr": math.nan}
    vdd = B.CORNERS[corner][1]
    out = {"cell": cell.name, "view": cell.view, "label": cell.label, "corner": corner, "vdd": vdd,
           "temp": B.CORNERS[corner][2], "stages": cell.n, "ports": cell.ports,
           "data_pin": cell.data, "out_pin": cell.out, "async_pin": cell.async_pin,
           "clkq_rise": r.get("cq1", nan)["cq"], "clkq_fall": r.get("cq0", nan)["cq"],
           "tran_rise": r.get("cq1", nan)["tr"], "tran_fall": r.get("cq0", nan)["tr"],
           **{k: r[k] for k in ("setup_rise", "setup_fall", "hold_rise", "hold_fall") if k in r},
           "energy_static": r["static"]["e_per_clock"],
           "energy_toggling": r["toggling"]["e_per_clock"] if cell.data else None,
           **r["leakage"], **pin_caps(cell, r), "pin_power": pin_power(cell, r),
           "clk_power": clk_power_record(r)}
    if "toggle" in r:
        out["max_toggle"] = r["toggle"]
    taus = [r[k] for k in ("tau_rise", "tau_fall") if k in r]
    if taus:
        out.update({k: r[k] for k in ("tau_rise", "tau_fall") if k in r})
        worst = worse_tau(taus)
        t_su = max(out["setup_rise"], out["setup_fall"])
        t_cq = max(out["clkq_rise"], out["clkq_fall"])
        out["tau"], out["T0"] = worst["tau"], worst["T0"]
        # a flop: chains of 2 and 3 of it; a synchroniser: itself (its own stages)
        out["mtbf"] = {str(n): M.mtbf(worst["tau"], worst["T0"], n, t_su, t_cq) for n in ((2, 3) if cell.is_flop else (cell.n,))}
        if stage is not cell:
            out["tau_probe"] = stage.probe
    if tables:
        cs = CONSTR_SLEWS
        nc = len(cs)
        t = {"delay_slews": DELAY_SLEWS, "loads": LOADS, "constr_slews": cs, **_arc_tables(cell, tf)}
        for kind in ("setup", "hold") if cell.data else ():
            for e in M.constraint_edges(cell, kind):
                t[f"{kind}_{e}"] = _grid(tf, (kind, e), nc, nc)
        if cell.async_pin:
            for kind in cell.release_checks:
                t[kind] = _grid(tf, (kind,), nc, nc)
        for kind in ("mpw_high", "mpw_low") + (("mpw_async",) if cell.async_pin else ()):
            t[kind] = [tf[(kind, i)].result() * 1.0 for i in range(nc)]
        t["min_period"] = tf["min_period"].result() * 1.0
        out["tables"] = t
        if "constraints_from" in tf:
            out["constraints_from"] = tf["constraints_from"].result()
    return out


def worse_tau(fits: list[dict]) -> dict:
    """The D edge's fit with the larger tau (the slower resolution sets the MTBF)."""
    return max(fits, key=lambda t: t["tau"])


def tau_stage(cell: B.Cell) -> B.Cell | None:
    """The bench whose tau is the cell's: a flop itself; a synchroniser (no arcs) whose extraction
    names stage 1's output where stage 2 reads it (sync.PROBE) that net on the whole cell; else none."""
    if cell.is_flop:
        return cell
    if cell.arc or not cell.data or cell.pulse or cell.n < 2 or not B.names_net(cell.body, sync.PROBE):
        return None
    return B.Cell(cell.name, cell.view, netlist=cell.netlist, probe=sync.PROBE)


def _clean(x):
    """JSON-safe (NaN -> None)."""
    if isinstance(x, float) and math.isnan(x):
        return None
    if isinstance(x, dict):
        return {k: _clean(v) for k, v in x.items()}
    if isinstance(x, (list, tuple)):
        return [_clean(v) for v in x]
    return x


class Progress:
    """One status line (stderr) every few seconds: jobs done, ngspice runs, elapsed time."""

    def __init__(self, total: int):
        self.total, self.done, self.t0 = total, 0, time.time()
        self._stop = threading.Event()
        self._th = threading.Thread(target=self._loop, daemon=True)
        self._th.start()

    def line(self) -> str:
        w = 30
        k = int(w * self.done / max(1, self.total))
        return (f"[char] [{'#' * k}{'.' * (w - k)}] {self.done}/{self.total} cell-corners, "
                f"{B.RUNS[0]} ngspice runs, {time.time() - self.t0:.0f} s")

    def _loop(self):
        tty = sys.stderr.isatty()
        while not self._stop.wait(2.0 if tty else 30.0):
            print(("\r" if tty else "") + self.line(), end="" if tty else "\n", file=sys.stderr, flush=True)

    def step(self, what: str):
        self.done += 1
        print(f"\r{self.line()}  {what} done", file=sys.stderr, flush=True)

    def stop(self):
        self._stop.set()


def run(cells: list[str], corners: list[str], ref: bool, ref_sch: bool, quick: bool, tau_edges,
        tables: bool = True) -> list[Path]:
    need = [c for c in cells + ([KIT_REF] if ref else []) if stale(c)]
    for c in need:
        extract(c)
    jobs = [(B.Cell(c, arc=a), tables) for c in cells for a in B.ARCS.get(c, (None,))]   # one job per arc
    if ref:
        jobs.append((B.Cell(KIT_REF), False))
    if ref_sch:
        jobs.append((B.Cell(KIT_REF, "sch"), False))
    CHAR_DIR.mkdir(parents=True, exist_ok=True)
    prog = Progress(len(jobs) * len(corners))
    written = []
    # threads only wait on ngspice processes; the semaphore in bench caps the concurrent runs
    with ThreadPoolExecutor(4096) as ex, ThreadPoolExecutor(len(jobs) * len(corners)) as top:
        futs: dict[tuple[str, str], Future] = {}

        def one(job, corner):
            cell, tables = job
            donor = futs.get((constraint_donor(cell.label), corner)) if tables else None
            if donor:
                donor.result()          # its record first: the constraint tables come from it
            res = _clean(characterise(cell, corner, tables, quick, tau_edges, ex))
            p = json_path(cell.label, corner)
            old = json.loads(p.read_text()) if p.exists() else {}   # keep tau/toggle of a --quick re-run
            p.write_text(json.dumps({**old, **res}, indent=1))
            if tables and cell.view == "pex" and cell.name.startswith("irqsync_"):
                record.write(res)       # committed next to the views; the Liberty is made from it
            prog.step(f"{cell.label} {corner}")
            return p
        for c in corners:               # x1 before x2: a donor's future exists when its x2 asks
            for j in sorted(jobs, key=lambda j: j[0].label.endswith("_x2")):
                futs[(j[0].label, c)] = top.submit(one, j, c)
        written = [f.result() for f in futs.values()]
    prog.stop()
    return written


def _clk_power_fields(cell: B.Cell, corner: str, ex, rec: dict) -> dict:
    r = {("clk_power", i): M.clk_power(cell, corner, s, ex) for i, s in enumerate(DELAY_SLEWS)}
    return {"clk_power": clk_power_record(r)}


def _arc_fields(cell: B.Cell, corner: str, ex, rec: dict) -> dict:
    """The delay / transition / energy tables into the record's tables, and (build/char) the
    nominal clock-to-Q and transition the report shows."""
    t = _arc_tables(cell, _arc_futures(cell, corner, ex))
    nominal = {v1: M.clk_to_q(cell, corner, v1) for v1 in out_edges(cell)}
    return {"tables": {**rec["tables"], **t},
            **{f"{k}_{e}": nominal[v1][f] for v1, e in ((1, "rise"), (0, "fall")) if v1 in nominal
               for k, f in (("clkq", "cq"), ("tran", "tr"))}}


def _energy_fields(cell: B.Cell, corner: str, ex, rec: dict) -> dict:
    """Energy per clock (build/char, the report), D static and toggling."""
    f = {"energy_static": ex.submit(M.energy, cell, corner, False)}
    if cell.data:
        f["energy_toggling"] = ex.submit(M.energy, cell, corner, True)
    return {k: v.result()["e_per_clock"] for k, v in f.items()}


def _pulse_fields(cell: B.Cell, corner: str, ex, rec: dict) -> dict:
    """The CLK pulse widths and the minimum period into the record's tables (an _x2 cell: its
    donor's, refreshed first, as characterise takes them)."""
    cs, t = CONSTR_SLEWS, rec["tables"]
    dt = _donor_tables(cell, corner)
    if dt:
        return {"tables": {**t, **{k: dt[k] for k in ("mpw_high", "mpw_low", "min_period")}}}
    f = {(kind, i): ex.submit(M.mpw_clock, cell, corner, level, s, CONSTR_TOL)
         for i, s in enumerate(cs) for kind, level in (("mpw_high", 1), ("mpw_low", 0))}
    f["min_period"] = ex.submit(M.min_period, cell, corner, CONSTR_TOL)
    new = {kind: [f[(kind, i)].result() * 1.0 for i in range(len(cs))] for kind in ("mpw_high", "mpw_low")}
    return {"tables": {**t, **new, "min_period": f["min_period"].result() * 1.0}}


def _constraint_fields(cell: B.Cell, corner: str, ex, rec: dict) -> dict:
    """The setup / hold tables into the record's tables (an _x2 cell: its donor's, refreshed
    first) and (build/char) the nominal setup / hold, their first entries."""
    cs, t = CONSTR_SLEWS, rec["tables"]
    kinds = [(k, e) for k in ("setup", "hold") for e in M.constraint_edges(cell, k)] if cell.data else []
    dt = _donor_tables(cell, corner)
    if dt:
        return {"tables": {**t, **{f"{k}_{e}": dt[f"{k}_{e}"] for k, e in kinds}}}
    f = {(k, e, i, j): ex.submit(M.setup_hold_edge, cell, corner, k, e, sc, sd, CONSTR_TOL)
         for k, e in kinds for (i, sd), (j, sc) in product(enumerate(cs), enumerate(cs))}
    new = {f"{k}_{e}": _grid(f, (k, e), len(cs), len(cs)) for k, e in kinds}
    return {"tables": {**t, **new}, **{k: v[0][0] for k, v in new.items()}}


def _pin_fields(cell: B.Cell, corner: str, ex, rec: dict) -> dict:
    """Every input pin's capacitance and the data / async pins' internal power (pin_charge runs)."""
    f = {("cap", pin, i): ex.submit(M.pin_cap, cell, corner, pin, s, ex)
         for pin in input_pins(cell) for i, s in enumerate(DELAY_SLEWS)}
    r = {k: v.result() for k, v in f.items()}
    return {**pin_caps(cell, r), "pin_power": pin_power(cell, r)}


# record fields a changed method can measure again on its own (refresh), as characterise does
REFRESH = {"clk_power": _clk_power_fields, "arcs": _arc_fields, "energy": _energy_fields,
           "leakage": lambda cell, corner, ex, rec: M.leakage(cell, corner, ex), "pulses": _pulse_fields, "pins": _pin_fields,
           "constraints": _constraint_fields}


def refresh(cells: list[str], corners: list[str], fields: list[str]) -> list[Path]:
    """Measure FIELDS (REFRESH) again for the committed records of CELLS at CORNERS and write them
    into those records and into build/char: what a change of one method needs, without repeating
    the searches."""
    todo = [(lb, c) for lb, c in record.committed() if lb.split("@")[0] in cells and c in corners]
    with ThreadPoolExecutor(4096) as ex:
        def one(label, corner):
            name, _, out = label.partition("@")
            cell = B.Cell(name, arc=next((a for a in B.ARCS.get(name, ()) if a.out == out), None))
            rec = record.load(label, corner)
            new = {}
            for f in fields:     # one after the other: each sees the tables the one before wrote
                new.update(REFRESH[f](cell, corner, ex, {**rec, **new}))
            p = json_path(label, corner)
            if p.exists():
                p.write_text(json.dumps({**json.loads(p.read_text()), **new}, indent=1))
            return record.write({**rec, **new})
        # the donors (x1) first: an _x2 cell's bisected tables are theirs (constraint_donor)
        wave = lambda x2: [ex.submit(one, lb, c) for lb, c in todo if lb.endswith("_x2") == x2]   # noqa: E731
        return [f.result() for f in wave(False)] + [f.result() for f in wave(True)]


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    ap.add_argument("--corner", action="append", choices=list(B.CORNERS))
    ap.add_argument("--cells", nargs="*", help="default: every built flop/synchroniser")
    ap.add_argument("--no-ref", action="store_true", help=f"skip the reference {KIT_REF}")
    ap.add_argument("--ref-sch", action="store_true", help=f"also {KIT_REF} from its kit netlist")
    ap.add_argument("--quick", action="store_true", help="no toggle and tau searches")
    ap.add_argument("--no-tables", action="store_true", help="no Liberty tables (report figures only)")
    ap.add_argument("--tau-edges", default="rise,fall", help="D edges for tau: rise, fall or rise,fall")
    ap.add_argument("--refresh", nargs="+", choices=sorted(REFRESH),
                    help="only measure these record fields again, into the committed records")
    a = ap.parse_args(argv)
    cells = a.cells if a.cells is not None else flop_cells()
    if a.refresh:
        for p in refresh(cells, a.corner or list(B.CORNERS), a.refresh):
            print(f"RECORD {p.relative_to(ROOT)}")
        return 0
    for p in run(cells, a.corner or list(B.CORNERS), not a.no_ref, a.ref_sch, a.quick,
                 a.tau_edges.split(","), not a.no_tables):
        print(f"CHAR {p.relative_to(ROOT)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
