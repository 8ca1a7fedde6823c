"""Try dff_x1 sizings on extracted layouts: draw, Magic RC, max toggle (and tau) per variant.

    python -m irqsync.char.sizing --corner typ --corner slow [--tau] [--m1 [--cq]] VARIANT ...

VARIANT is name:DEV=WN/WP,... over flop.FAST (device names of flop.stage / flop.clock_buffer,
e.g. "i2u:I2=0.36/0.54", "base:" for FAST itself, "old:*" for the 1x unit sizing of the first
flop); with --m1 over flop.V2_SIZES on the Metal1-only candidate (flop.dff_m1_plan), where --cq adds
clock-to-Q at slow (100 ps CLK slew, 10 fF) for both D values and the D capacitance at typ (worst
state, 20 ps slew). The CDL is not checked (a variant has none): DRC/LVS are for the chosen sizing only.
Layouts and extractions go to build/sizing/<name>/. reports/flop_sizing.md lists what was tried.
"""
from __future__ import annotations

import argparse
import sys
from concurrent.futures import ThreadPoolExecutor

from irqsync.cells import flop
from irqsync.char import bench as B
from irqsync.char import measure as M
from irqsync.layout.rowplan import draw
from irqsync.verify import pex
from irqsync.verify.drc import ROOT

OUT = ROOT / "build" / "sizing"
CELL = "irqsync_dff_x1"
OLD = {k: flop.UNIT for k in ("I1", "I2", "T3", "I6", "T4")}   # the first flop: clock buffer, slave at 1x unit


def parse(spec: str, base: dict | None = None) -> tuple[str, dict]:
    name, _, body = spec.partition(":")
    if body == "*":
        return name, dict(OLD)
    sizes = dict(flop.FAST if base is None else base)
    for item in filter(None, body.split(",")):
        dev, w = item.split("=")
        wn, wp = (float(x) for x in w.split("/"))
        sizes[dev] = (wn, wp)
    return name, sizes


def extracted(name: str, sizes: dict, m1: bool = False) -> B.Cell:
    d = OUT / (f"m1_{name}" if m1 else name)
    d.mkdir(parents=True, exist_ok=True)
    gds = d / f"{CELL}.gds"
    draw((flop.dff_m1_plan if m1 else flop.dff_plan)(1, sizes), CELL).write(str(gds))
    return B.Cell(CELL, netlist=pex.extract(CELL, d, gds))


def tried(measure) -> str:
    """A measurement's text, or why it has none (a variant that does not capture has no toggle rate)."""
    try:
        return measure()
    except (RuntimeError, ValueError) as e:
        return f"none ({str(e).splitlines()[0][:60]})"


def cq_line(cell: B.Cell) -> str:
    """Slow clock-to-Q (100 ps CLK slew, 10 fF) rise / fall, and D's capacitance at typ (20 ps)."""
    def cq(v):
        return tried(lambda: f"{M.clk_to_q(cell, 'slow', v, slew_clk=0.1e-9, cload=10e-15)['cq'] * 1e12:.1f}")
    cap = M.pin_cap(cell, "typ", "D", 0.02e-9)["rise"]
    return f", clk->Q slow rise / fall {cq(1)} / {cq(0)} ps, D {cap * 1e15:.2f} fF"


def setup_line(cell: B.Cell, corner: str) -> str:
    """Setup of D rising / falling (50 ps clock and data slews), the characteriser's criterion."""
    su = [tried(lambda e=e: f"{M.setup_hold_edge(cell, corner, 'setup', e) * 1e12:.1f}") for e in ("rise", "fall")]
    return f", setup rise / fall {su[0]} / {su[1]} ps"


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    ap.add_argument("--corner", action="append", choices=list(B.CORNERS))
    ap.add_argument("--tau", action="store_true", help="also tau (D rising), new fit")
    ap.add_argument("--m1", action="store_true", help="the Metal1-only candidate, over flop.V2_SIZES")
    ap.add_argument("--cq", action="store_true", help="also slow clock-to-Q (100 ps, 10 fF) and D cap")
    ap.add_argument("--setup", action="store_true", help="also setup, both D edges, 50 ps slews")
    ap.add_argument("variants", nargs="+")
    a = ap.parse_args(argv)
    base = flop.V2_SIZES if a.m1 else None
    cells = {n: extracted(n, s, a.m1) for n, s in (parse(v, base) for v in a.variants)}
    corners = a.corner or ["typ"]
    jobs = [(n, k) for k in corners for n in cells]

    def one(job):
        n, k = job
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
