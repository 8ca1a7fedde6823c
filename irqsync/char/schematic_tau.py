"""Flip-flop clock-to-Q and metastability tau bench (ngspice + IHP SG13G2 models).

Usage::

    python -m irqsync.char.schematic_tau NETLIST SUBCKT [--corner typ|slow|fast ...] [--edge rise|fall|both]

NETLIST is a SPICE (X-instance MOSFETs, as the kit's spice/ view or an extracted netlist) or a
kit-style CDL (``M... sg13_lv_nmos``); M-lines whose model is an ``sg13_*`` subckt are turned into
X-lines on the fly.  Ports are mapped by name: CLK, D, Q, VDD, VSS; RESET_B / SET_B / *_B inputs are
tied to VDD, anything else (Q_N ...) is left floating with the load cap only on Q.

What is measured per corner (50 ps 20-80 % slews, i.e. 83.3 ps full ramps, 5 fF on Q):

* clk->Q rise and fall with D settled long before the edge;
* the balance offset: D's 50 % time before CLK's 50 % time at which the flop just fails to capture,
  found by a parallel k-ary search down to 1e-16 s;
* tau: clk->Q sampled at offsets 1e-16 .. 3e-13 s past the balance point and fitted as
  clk->Q = a - tau * ln(offset).

Each ngspice run is a separate process (OMP_NUM_THREADS=1); options never change inside a search.
"""
from __future__ import annotations

import argparse
import math
import os
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field

import numpy as np

from irqsync.char.spice import CORNERS, corner_header, load_subckt, measurements, pwl, run_deck

SLEW_2080 = 50e-12
RAMP = SLEW_2080 / 0.6          # full 0-100 % linear ramp
CLOAD = 5e-15
T_EDGE1 = 0.5e-9                # initialising edge
T_EDGE2 = 2.5e-9                # edge under test (50 % point)
# chgtol=1e-18 gave "timestep too small" at the PWL clock corners in 5 of 16 test runs on the kit
# flop (trtol=1 did too); without it 0 of 16 failed.  One option set for every run: it is never
# changed inside a search, since that bends the clk->Q vs ln(offset) curve.
OPTS_META = ".options method=gear reltol=1e-6 abstol=1e-15 vntol=1e-9"
MAXSTEP = 2e-12
JOBS = int(os.environ.get("IRQSYNC_JOBS", os.cpu_count() or 4))


# ----------------------------------------------------------------------------- deck
@dataclass
class Bench:
    netlist: str
    subckt: str
    corner: str = "typ"
    tsim_after: float = 3.0e-9
    ports: list[str] = field(default_factory=list)
    body: str = ""

    def __post_init__(self) -> None:
        self.ports, self.body = load_subckt(self.netlist, self.subckt)
        self.lib, self.vdd, self.temp = CORNERS[self.corner]

    def _inst(self) -> str:
        conn = []
        for p in self.ports:
            u = p.upper()
            if u in ("CLK", "D", "Q", "VDD", "VSS"):
                conn.append(u.lower() if u not in ("VDD", "VSS") else u.lower())
            elif u.endswith("_B") or u.startswith("RESET") or u.startswith("SET"):
                conn.append("vdd")
            else:
                conn.append(f"nc_{u.lower()}")
        return f"XDUT {' '.join(conn)} {self.subckt}"

    def deck(self, t_d: float, d_rise: bool, tend: float) -> str:
        """D's 50 % crossing at absolute time t_d; CLK rises at T_EDGE1 and T_EDGE2 (50 %)."""
        v = self.vdd
        h = RAMP / 2
        c = [(0, 0), (T_EDGE1 - h, 0), (T_EDGE1 + h, v), (1.5e-9 - h, v), (1.5e-9 + h, 0),
             (T_EDGE2 - h, 0), (T_EDGE2 + h, v)]
        d0, d1 = (0.0, v) if d_rise else (v, 0.0)
        d = [(0, d0), (t_d - h, d0), (t_d + h, d1)]
        return f"""* irqsync schematic_tau bench {self.subckt} {self.corner}
{corner_header(self.corner)}
{self.body}
{OPTS_META}
VVDD vdd 0 {v}
VVSS vss 0 0
VCLK clk 0 PWL({pwl(c)})
VD d 0 PWL({pwl(d)})
CL q 0 {CLOAD}
{self._inst()}
.tran 1p {tend!r} 0 {MAXSTEP}
.meas tran qend FIND v(q) AT={tend!r}
.meas tran tq WHEN v(q)={v / 2} CROSS=LAST
.end
"""

    def run(self, t_d: float, d_rise: bool, tend: float | None = None) -> dict[str, float]:
        tend = tend or T_EDGE2 + self.tsim_after
        log, _ = run_deck(self.deck(t_d, d_rise, tend), timeout=600)
        out = measurements(log)
        if "qend" not in out:
            raise RuntimeError(f"ngspice failed ({self.subckt} {self.corner}):\n"
                               + log[-2000:])
        return out

    # ------------------------------------------------------------------ measurements
    def captured(self, r: dict[str, float], d_rise: bool) -> bool:
        return (r["qend"] > self.vdd / 2) == d_rise

    def clk_to_q(self, d_rise: bool) -> float:
        r = self.run(T_EDGE2 - 1.0e-9, d_rise, T_EDGE2 + 1.5e-9)
        assert self.captured(r, d_rise), "flop did not capture a settled D"
        return r["tq"] - T_EDGE2

    def balance(self, d_rise: bool, lo: float = -0.3e-9, hi: float = 0.6e-9,
                tol: float = 1e-18) -> tuple[float, float]:
        """Setup offset s (CLK50 - D50). Returns (s_fail, s_pass) with s_pass - s_fail <= tol."""
        def cap(s: float) -> bool:
            return self.captured(self.run(T_EDGE2 - s, d_rise), d_rise)

        with ThreadPoolExecutor(JOBS) as ex:
            ok_lo, ok_hi = ex.map(cap, [lo, hi])
            if ok_lo or not ok_hi:
                raise RuntimeError(f"balance not bracketed in [{lo}, {hi}]")
            while hi - lo > tol:
                n = JOBS
                pts = [lo + (hi - lo) * (i + 1) / (n + 1) for i in range(n)]
                res = list(ex.map(cap, pts))
                for p, ok in zip(pts, res):
                    if ok:
                        hi = p
                        break
                    lo = p
        return lo, hi

    def tau(self, d_rise: bool, offsets=None) -> dict:
        s_fail, s_pass = self.balance(d_rise)
        offs = np.array(offsets if offsets is not None else np.logspace(-16, math.log10(3e-13), 10))
        def cq(o: float) -> float:
            r = self.run(T_EDGE2 - (s_fail + float(o)), d_rise)
            return r["tq"] - T_EDGE2 if self.captured(r, d_rise) else float("nan")
        with ThreadPoolExecutor(JOBS) as ex:
            cqs = np.array(list(ex.map(cq, offs)))
        ok = np.isfinite(cqs)
        slope, icpt = np.polyfit(np.log(offs[ok]), cqs[ok], 1)
        fit = icpt + slope * np.log(offs[ok])
        ss = np.sum((cqs[ok] - cqs[ok].mean()) ** 2)
        r2 = 1 - np.sum((cqs[ok] - fit) ** 2) / ss if ss > 0 else float("nan")
        return {"balance": s_fail, "tau": -slope, "r2": r2, "offsets": offs.tolist(),
                "clkq": cqs.tolist()}


def characterise(netlist: str, subckt: str, corner: str, edges=("rise",)) -> dict:
    b = Bench(netlist, subckt, corner)
    res = {"cell": subckt, "corner": corner,
           "clkq_rise": b.clk_to_q(True), "clkq_fall": b.clk_to_q(False)}
    for e in edges:
        res[f"tau_{e}"] = b.tau(e == "rise")
    return res


def main(argv=None) -> None:
    ap = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    ap.add_argument("netlist")
    ap.add_argument("subckt")
    ap.add_argument("--corner", action="append", choices=list(CORNERS))
    ap.add_argument("--edge", default="rise", choices=["rise", "fall", "both"])
    ap.add_argument("--no-tau", action="store_true", help="clk->Q only")
    a = ap.parse_args(argv)
    edges = ("rise", "fall") if a.edge == "both" else (a.edge,)
    for corner in a.corner or ["typ"]:
        if a.no_tau:
            b = Bench(a.netlist, a.subckt, corner)
            r = {"cell": a.subckt, "corner": corner,
                 "clkq_rise": b.clk_to_q(True), "clkq_fall": b.clk_to_q(False)}
        else:
            r = characterise(a.netlist, a.subckt, corner, edges)
        print(f"{r['cell']} {corner}: clk->Q rise {r['clkq_rise'] * 1e12:.1f} ps, "
              f"fall {r['clkq_fall'] * 1e12:.1f} ps")
        for e in edges:
            t = r.get(f"tau_{e}")
            if t:
                print(f"  D {e}: balance {t['balance'] * 1e12:.4f} ps, tau {t['tau'] * 1e12:.2f} ps "
                      f"(r2 {t['r2']:.4f})")
                for o, q in zip(t["offsets"], t["clkq"]):
                    print(f"    offset {o:.3e} s  clk->Q {q * 1e12:.2f} ps")


if __name__ == "__main__":
    main()
