"""Try dff_x1 sizings on extracted layouts: draw, Magic RC, max toggle (and tau) per variant.

    python -m irqsync.char.sizing --corner typ --corner slow [--tau] [--m1 [--cq]] VARIANT ...
    python -m irqsync.char.sizing --sync2r [--plan v3|v2] [--setup] [--tau] VARIANT ...

VARIANT is name:DEV=WN/WP,... over flop.FAST (device names of flop.stage / flop.clock_buffer,
e.g. "i2u:I2=0.36/0.54", "base:" for FAST itself, "old:*" for the 1x unit sizing of the first
flop); with --m1 over flop.V2_SIZES on the Metal1-only candidate (flop.dff_m1_plan; NAME=W per CDL
transistor, e.g. "wc:MNWC2=0.72", or ROLE=WN/WP per gate column, ROLES), where --cq adds
clock-to-Q at slow (100 ps CLK slew, 10 fF) for both D values and the D capacitance at typ (worst
state, 20 ps slew). --sync2r: the Metal1-only irqsync_sync2r_x1 (sync.sync_m1r_plan) over
sync.M1R_SIZES (device names of sync.stage_m1r / sync.clock_gen_m1): its width in sites, clock-to-Q,
CLK and D capacitance (a synchroniser's toggle loop is not a flop's); --plan v2 draws the earlier
circuit (stage 2 with its own input buffer, the NOR of two fingers and four CLK NMOS: sync.V2_PLAN),
--plan start the circuit the search started from (the NOR of sync.START_PLAN, sync.M1R_V3_START);
with --tau also stage 1's tau (both D edges) on the extracted cell, read at q1 where stage 2 reads it
(bench.Cell.probe), as the characteriser measures it; --setup adds setup and recovery. The CDL is
not checked (a variant has none): DRC/LVS are for the chosen sizing only.
Layouts and extractions go to build/sizing/<name>/. reports/flop_sizing.md lists what was tried.
"""
from __future__ import annotations

import argparse
import sys
from concurrent.futures import ThreadPoolExecutor

from irqsync.cells import flop, sync
from irqsync.char import bench as B
from irqsync.char import measure as M
from irqsync.layout.rowplan import draw
from irqsync.extract import extract
from irqsync.paths import ROOT

OUT = ROOT / "build" / "sizing"
CELL = "irqsync_dff_x1"
OLD = {k: flop.UNIT for k in ("I1", "I2", "T3", "I6", "T4")}   # the first flop: clock buffer, slave at 1x unit


# The Metal1-only plans size each transistor by its CDL name (flop.V2_SIZES, sync.M1R_SIZES); a
# variant may also name a gate column by its role as reports/flop_sizing.md does (`I1=0.9/0.96`):
# role -> (NMOS, PMOS) CDL names (None: no device in that row; a copy finger follows its first)
ROLES = {"I1": ("MNC1", "MPC1"), "I2": ("MNC2", "MPC2"), "I3": ("MND", "MPD"), "Ib": ("MNB", "MPB"),
         "Wc": ("MNWC1", None), "Wd": ("MNWD1", None), "Wc2": ("MNWC2", None), "Wd2": ("MNWD2", None),
         "I4": ("MNM1", "MPM1"), "I5": ("MNM2", "MPM2"), "T3": ("MNS1", "MPS1"), "I6": ("MNS2", "MPS2"),
         "Kpc": (None, "MPKC"), "Kpd": (None, "MPKD"), "Knd": ("MNKD", None), "Knc": ("MNKC", None),
         "I8": ("MNQ", "MPQ"), "Icp": ("MNCP", "MPCP"), "R": ("MNR", None), "Ir": ("MNGI", "MPGI"),
         "gA": ("MNGA1", "MPGA1"), "gB": ("MNGB1", "MPGB1")}


def _set(sizes: dict, dev: str, w: str) -> None:
    """One item of a variant: DEV=WN/WP (a tuple plan's device, or a role of ROLES) or NAME=W (one
    transistor of a Metal1-only plan by its CDL name)."""
    named = all(isinstance(v, float) for v in sizes.values())
    if "/" not in w:
        if not named or (dev not in sizes and dev[:-1] not in sizes):
            raise SystemExit(f"error: {dev}={w}: a single width names a CDL transistor of a Metal1-only plan")
        sizes[dev] = float(w)
        return
    wn, wp = (float(x) for x in w.split("/"))
    if not named:
        sizes[dev] = (wn, wp)
        return
    if dev not in ROLES:
        raise SystemExit(f"error: {dev}: not a role of a Metal1-only plan ({', '.join(ROLES)})")
    for name, v in zip(ROLES[dev], (wn, wp)):
        if name:
            sizes[name] = v


def parse(spec: str, base: dict | None = None) -> tuple[str, dict]:
    name, _, body = spec.partition(":")
    if body == "*":
        return name, dict(OLD)
    sizes = dict(flop.FAST if base is None else base)
    for item in filter(None, body.split(",")):
        dev, w = item.split("=")
        _set(sizes, dev, w)
    return name, sizes


# candidate -> (cell, plan of a sizing, base sizing, build/sizing/ prefix)
CANDIDATES = {"old": (CELL, lambda s: flop.dff_plan(1, s), flop.FAST, ""),
              "m1": (CELL, lambda s: flop.dff_m1_plan(1, s), flop.V2_SIZES, "m1_"),
              "sync2r": ("irqsync_sync2r_x1", lambda s: sync.sync_m1r_plan(2, s), sync.M1R_SIZES, "s2r_"),
              "sync2r_v2": ("irqsync_sync2r_x1", lambda s: sync.sync_m1r_plan(2, s, **sync.V2_PLAN),
                            sync.M1R_V2_SIZES, "s2r_v2_"),
              "sync2r_start": ("irqsync_sync2r_x1", lambda s: sync.sync_m1r_plan(2, s, **sync.START_PLAN),
                               sync.M1R_V3_START, "s2r_st_")}


def extracted(name: str, sizes: dict, candidate: str = "old") -> B.Cell:
    cell, plan, _, prefix = CANDIDATES[candidate]
    d = OUT / f"{prefix}{name}"
    d.mkdir(parents=True, exist_ok=True)
    gds = d / f"{cell}.gds"
    canvas = draw(plan(sizes), cell)
    canvas.write(str(gds))
    out = B.Cell(cell, netlist=extract(cell, d, gds))
    out.sites = canvas.sites
    return out


def tried(measure) -> str:
    """A measurement's text, or why it has none (a variant that does not capture has no toggle rate)."""
    try:
        return measure()
    except (RuntimeError, ValueError) as e:
        return f"none ({str(e).splitlines()[0][:60]})"


def cq_line(cell: B.Cell, pins=("D",)) -> str:
    """Slow clock-to-Q (100 ps CLK slew, 10 fF) rise / fall, and the capacitance of `pins` at typ
    (20 ps slew, the worse of rise and fall)."""
    def cq(v):
        return tried(lambda: f"{M.clk_to_q(cell, 'slow', v, slew_clk=0.1e-9, cload=10e-15)['cq'] * 1e12:.1f}")
    caps = ", ".join(f"{p} {max(M.pin_cap(cell, 'typ', p, 0.02e-9)[e] for e in ('rise', 'fall')) * 1e15:.2f} fF"
                     for p in pins)
    return f", clk->Q slow rise / fall {cq(1)} / {cq(0)} ps, {caps}"


def setup_line(cell: B.Cell, corner: str) -> str:
    """Setup of D rising / falling (50 ps clock and data slews), the characteriser's criterion; with
    an async pin also its recovery."""
    su = [tried(lambda e=e: f"{M.setup_hold_edge(cell, corner, 'setup', e) * 1e12:.1f}") for e in ("rise", "fall")]
    rec = (", recovery " + tried(lambda: f"{M.recovery_removal(cell, corner, 'recovery') * 1e12:.1f}") + " ps"
           if cell.async_pin else "")
    return f", setup rise / fall {su[0]} / {su[1]} ps{rec}"


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    ap.add_argument("--corner", action="append", choices=list(B.CORNERS))
    ap.add_argument("--tau", action="store_true", help="also tau (D rising), new fit")
    ap.add_argument("--m1", action="store_true", help="the Metal1-only candidate, over flop.V2_SIZES")
    ap.add_argument("--cq", action="store_true", help="also slow clock-to-Q (100 ps, 10 fF) and D cap")
    ap.add_argument("--setup", action="store_true", help="also setup, both D edges, 50 ps slews")
    ap.add_argument("--sync2r", action="store_true",
                    help="the Metal1-only irqsync_sync2r_x1, over sync.M1R_SIZES: width, clock-to-Q, CLK and D (+ setup)")
    ap.add_argument("--plan", choices=("v3", "v2", "start"), default="v3",
                    help="--sync2r: the committed circuit (v3), the earlier one (v2, over sync.M1R_V2_SIZES) "
                         "or the sizing search's start (sync.START_PLAN over sync.M1R_V3_START)")
    ap.add_argument("variants", nargs="+")
    a = ap.parse_args(argv)
    candidate = {"v3": "sync2r", "v2": "sync2r_v2", "start": "sync2r_start"}[a.plan] if a.sync2r else \
        "m1" if a.m1 else "old"
    base = CANDIDATES[candidate][2]
    sized = [parse(v, base) for v in a.variants]
    cells = {n: extracted(n, s, candidate) for n, s in sized}
    stage = {n: B.Cell(c.name, netlist=c.netlist, probe=sync.PROBE) for n, c in cells.items()} if a.sync2r else {}
    corners = a.corner or ["typ"]
    jobs = [(n, k) for k in corners for n in cells]

    def one(job):
        n, k = job
        if a.sync2r:
            line = f"{k:5s} {n:12s}" + (f" {cells[n].sites} sites," + cq_line(cells[n], ("CLK", "D")).lstrip(",")
                                         if k == corners[0] else "")
            if a.tau:
                line += ", stage tau D rise / fall " + " / ".join(
                    tried(lambda e=e: "%.1f" % (M.tau(stage[n], k, e)["tau"] * 1e12)) for e in (1, 0)) + " ps"
            return line + (setup_line(cells[n], k) if a.setup else "")
        line = f"{k:5s} {n:12s} max toggle {tried(lambda: f'{M.max_toggle(cells[n], k) / 1e9:.3f} GHz')}"
        if a.tau:
            line += ", tau " + tried(lambda: "%.1f ps" % (M.tau(cells[n], k, 1)["tau"] * 1e12))
        if a.cq and k == corners[0]:
            line += cq_line(cells[n])
        if a.setup:
            line += setup_line(cells[n], k)
        return line

    with ThreadPoolExecutor(len(jobs)) as ex:      # threads wait on ngspice; bench caps the runs
        for line in ex.map(one, jobs):
            print(line, flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main())
