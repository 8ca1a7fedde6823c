"""Monte Carlo spread of the metastability time constant tau at typ (1.20 V, 25 C).

    python -m irqsync.char.montecarlo --cell irqsync_dff_x1 --samples 200 --jobs 2 [--kind mismatch]

Models: the kit's `mos_tt_mismatch` section of cornerMOSlv.lib (typical mean, every instance of
sg13_lv_nmos/pmos gets its own agauss draws of delvto, factuo, w and l: local mismatch, which
is what makes one flop differ from its neighbour) or `mos_tt_stat` (`--kind stat`: one gauss draw
of the global process parameters per run, every device alike). One sample = one ngspice seed
(`.options seed=N`): every run of a sample uses the same seed and the same netlist, so each draws
the same devices and only the D offset changes between runs.

Per sample, on the netlist irqsync.char uses (Magic RC extraction, build/pex/<cell>.spice, or
--netlist): the D-rise capture bench of measure.tau (same clock, slews, load, metastability
options, simulated time), then
  1. a bracket around the nominal balance offset (from --balance, or the nominal tau JSON),
     widened until one side captures and the other does not,
  2. plain bisection of the balance to TOL,
  3. clock-to-Q at OFFSETS past it, fitted by measure.fit_tau (the same linear-region rule).
Samples run in parallel (threads waiting on single-threaded ngspice processes, at most --jobs).
Results: build/montecarlo/<cell>__<kind>.json (one record per sample), summarised by
irqsync.char.montecarlo_report.
"""
from __future__ import annotations

import argparse
import json
import math
import re
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from irqsync.char import bench as B
from irqsync.char import measure as M
from irqsync.char.spice import CORNERS, corner_header, measurements, run_deck
from irqsync.kit.rules import pdk_dir
from irqsync.paths import ROOT

CORNER = "typ"
KINDS = {"mismatch": "mos_tt_mismatch", "stat": "mos_tt_stat", "nominal": "mos_tt"}
MC_DIR = ROOT / "build" / "montecarlo"
# Balance search tolerance and clock-to-Q offsets: inside the linear region of the re-sized
# irqsync_dff_x1 (4ca6c28: its char tau fit, 19 offsets, is linear from 1e-16 to 1e-14 s and bends by
# 3 ps at 2.2e-14), on measure.TAU_OFFSETS' grid; 1e-17 keeps the smallest offset within 1 %.
TOL = 1e-17
OFFSETS = (1e-15, 2.154e-15, 4.642e-15, 1e-14)
TOL_BEFORE = 1e-16               # runs written before the JSON kept "tol" used this
BRACKET = 5e-12                  # first half-width around the nominal balance; tripled until bracketed
MAX_WIDEN = 5
AFTER_ROOM = 1.5                 # see run_after
GUIDE_STEP, R_MIN = 0.1, 1.2      # see secant_probe
FIRST_EDGE, MC_PERIOD = 0.15e-9, 0.6e-9   # see Sampler
RESOLVED = 0.9                   # Q this far up: captured (Sampler.run)
ABORTED = re.compile(r"simulation\(s\) aborted|Timestep too small", re.I)
V1 = 1                           # D rises (the edge the nominal tau of both flops was measured on)


def model_header(kind: str, seed: int) -> str:
    """The .lib/.temp lines at typ with the kit's Monte Carlo section, and the sample's seed."""
    lib, _, temp = CORNERS[CORNER]
    models = pdk_dir() / "libs.tech" / "ngspice" / "models" / "cornerMOSlv.lib"
    seed_line = f"\n.options seed={seed}" if seed > 0 else ""      # ngspice takes seeds > 0
    return f".lib {models} {KINDS[kind]}\n.temp {temp}{seed_line}"


@dataclass
class McDeck(B.Deck):
    """A bench deck whose model section is a Monte Carlo one (bench.Deck draws the corner's)."""
    kind: str = "mismatch"
    seed: int = 1

    def text(self) -> str:
        """bench.Deck's text with the Monte Carlo models, `autostop`, and without the final
        `qend` measurement (it would keep autostop from stopping before the end)."""
        nominal = corner_header(self.corner)
        t = super().text()
        assert nominal in t and self.opts in t
        t = t.replace(nominal, model_header(self.kind, self.seed), 1).replace(self.opts, self.opts + "\n.options autostop", 1)
        return "\n".join(ln for ln in t.splitlines() if not ln.startswith(".meas tran qend "))


@dataclass
class Sampler:
    """The D-rise capture bench of measure.tau, shortened: edge 0 (which only flushes a 0 into the
    flop) comes FIRST_EDGE after t = 0 and edge 1 one MC_PERIOD later, and the run ends `after`
    past edge 1. Slews, load, options and max step are measure.tau's. tests/test_montecarlo.py
    checks that the nominal models give the characterised tau on this bench."""
    cell: B.Cell
    kind: str = "mismatch"
    after: float = M.AFTER_META[CORNER]

    @property
    def t_edge(self) -> float:
        return FIRST_EDGE + MC_PERIOD

    def run(self, seed: int, setup: float) -> tuple[bool, float]:
        """(captured, clock-to-Q) with D rising `setup` before edge 1. A capture is Q reaching
        RESOLVED x VDD after edge 1; ngspice stops there (`autostop`: every .meas done), which
        saves the rest of the run; clock-to-Q is Q's first rise through VDD / 2 after the edge
        (measured equal to measure.Capture's last crossing: 1019.41 ps both, kit flop 1e-15 s
        past balance). A miss runs to the end."""
        vdd = CORNERS[CORNER][1]
        clk = B.steps(0.0, [(FIRST_EDGE, vdd), (FIRST_EDGE + MC_PERIOD / 2, 0.0), (self.t_edge, vdd)], B.SLEW)
        srcs = {"clk": clk, "d": B.steps(0.0, [(self.t_edge - setup, vdd)], B.SLEW)}
        meas = [f".meas tran t_res WHEN v(q)={RESOLVED * vdd!r} RISE=1 TD={self.t_edge!r}",
                f".meas tran tq WHEN v(q)={vdd / 2!r} RISE=1 TD={self.t_edge!r}"]
        d = McDeck(self.cell, CORNER, srcs, self.t_edge + self.after, meas=meas, opts=B.OPTS_META,
                   kind=self.kind, seed=seed)
        log, _ = run_deck(d.text())
        if ABORTED.search(log) or "Total analysis time" not in log:
            raise RuntimeError(f"ngspice failed ({self.cell.label} seed {seed} setup {setup!r}):\n{log[-2000:]}")
        r = measurements(log)
        ok = "t_res" in r and "tq" in r
        return ok, (r["tq"] - self.t_edge) if ok else math.nan


def bracket(run, centre: float, half: float = BRACKET, widen: int = MAX_WIDEN) -> tuple[float, float]:
    """(fail, pass) offsets around centre (pass = more setup): probes centre -/+ half, and while
    both sides agree moves past the known side with a tripled step."""
    lo, hi = centre - half, centre + half
    a, b = run(lo)[0], run(hi)[0]
    for _ in range(widen):
        if not a and b:
            return lo, hi
        half *= 3
        if a:       # both captured: the balance lies before lo
            hi, b = lo, a
            lo = lo - half
            a = run(lo)[0]
        else:       # neither: it lies after hi
            lo, a = hi, b
            hi = hi + half
            b = run(hi)[0]
    raise RuntimeError(f"balance not bracketed in [{lo:.4g}, {hi:.4g}] s")


def secant_probe(passes: list, lo: float, hi: float, tau: float) -> float:
    """Next probe of the search. Clock-to-Q of a capture at distance d past the balance b is
    a - tau ln d, so the last two captures (x1 > x2) give b = (r x2 - x1) / (r - 1) with
    r = exp((cq2 - cq1) / tau) and the nominal tau (no need for the sample's own a). The probe goes
    GUIDE_STEP of the way from that estimate to x2: a capture if the estimate is not too high, and a
    miss that tightens the fail side otherwise. Midpoint while there are fewer than two captures,
    while clock-to-Q has not started to grow (r < R_MIN, settled region) or when the probe would
    leave the bracket."""
    mid = 0.5 * (lo + hi)
    if len(passes) < 2:
        return mid
    (x1, c1), (x2, c2) = passes[-2:]
    r = math.exp((c2 - c1) / tau)
    if r < R_MIN:
        return mid
    b = (r * x2 - x1) / (r - 1)
    p = b + GUIDE_STEP * (x2 - b)
    return p if lo < p < hi else mid


def bisect(run, lo: float, hi: float, tau: float | None, tol: float = TOL, max_runs: int = 80):
    """Shrink the (fail, pass) bracket to tol: bisection, or with a nominal tau the secant probes
    of secant_probe. Measured: irqsync_dff_x1 seed 1, 13 probes after the bracket against 18 of
    bisection; on an ideal synthetic flop (clock-to-Q exactly a - tau ln d) it takes more than
    bisection (21 against 17, 38 with tau 1.2x nominal), since the fail side then only moves when
    a probe overshoots."""
    passes = []
    for _ in range(max_runs):
        if hi - lo <= tol:
            return lo, hi
        p = secant_probe(passes, lo, hi, tau) if tau else 0.5 * (lo + hi)
        ok, cq = run(p)
        if ok:
            hi = p
            passes.append((p, cq))
        else:
            lo = p
    raise RuntimeError(f"bisection did not reach {tol:g} s in {max_runs} runs")


def sample(s: Sampler, seed: int, balance0: float, tau: float | None = None,
           offsets: tuple = OFFSETS, tol: float = TOL) -> dict:
    """Balance offset and tau of one Monte Carlo sample (one seed)."""
    t0 = time.time()
    n = [0]

    def run(x):
        n[0] += 1
        return s.run(seed, x)
    lo, hi = bisect(run, *bracket(run, balance0), tau, tol)
    cq = np.array([s.run(seed, lo + o)[1] for o in offsets])
    out = {"seed": seed, "balance": lo, "bracket": hi - lo, "clkq": cq.tolist(),
           "runs": n[0] + len(offsets), "seconds": time.time() - t0}
    if not np.all(np.isfinite(cq)):
        # a probe past the found balance did not capture: capture is not monotonic in the offset
        # there (solver noise near balance); no tau, the sample is counted as such in the report
        return {**out, "tau": math.nan, "T0": math.nan, "resid_max": math.nan, "r2": math.nan, "failed": "non-monotonic"}
    return {**out, **M.fit_tau(np.array(offsets), cq)}


def nominal(cell: B.Cell, offsets: tuple = OFFSETS, tol: float = TOL) -> dict:
    """The same search on the nominal models (mos_tt), unguided, from a zero offset, with
    measure.tau's simulated time: the centre, guide and run length of the Monte Carlo samples."""
    return sample(Sampler(cell, "nominal"), 0, 0.0, None, offsets, tol)


def run_after(nom: dict, tol: float = TOL) -> float:
    """Simulated time past the edge for the samples: AFTER_ROOM times the nominal clock-to-Q at
    tol from the balance (clock-to-Q grows with tau, so a sample with tau up to AFTER_ROOM x
    nominal still resolves a bisection probe tol from its balance before the run ends)."""
    return float(AFTER_ROOM * (nom["a"] - nom["tau"] * math.log(tol)))


def load_cell(name: str, netlist: Path | None) -> B.Cell:
    cell = B.Cell(name, netlist=netlist)
    if not cell.is_flop:
        raise ValueError(f"{name}: tau belongs to a single flop stage")
    return cell


def run(cell: B.Cell, seeds: list[int], kind: str, jobs: int, log=None, save=None, prev: dict | None = None,
        offsets: tuple = OFFSETS, tol: float = TOL) -> dict:
    """The nominal search, then one sample per seed (in parallel, up to jobs); save(result so
    far) after each sample, so a long run that stops keeps what it measured. With `prev` (an
    earlier result of the same run) its nominal search and samples are kept and only the other
    seeds run."""
    nom = prev["nominal"] if prev else nominal(cell, offsets, tol)
    s = Sampler(cell, kind, run_after(nom, tol))
    out = list(prev["samples"]) if prev else []
    seeds = [sd for sd in seeds if sd not in {r["seed"] for r in out}]
    res = {"nominal": nom, "after": s.after, "samples": out}
    with ThreadPoolExecutor(max(1, jobs)) as ex:
        for r in ex.map(lambda sd: sample(s, sd, nom["balance"], float(nom["tau"]), offsets, tol), seeds):
            out.append(r)
            if save:
                save(res)
            if log:
                print(f"[mc] {cell.label} seed {r['seed']}: tau {r['tau'] * 1e12:.2f} ps, balance "
                      f"{r['balance'] * 1e12:.3f} ps, {r['runs']} runs, {r['seconds']:.0f} s", file=log, flush=True)
    return res


def summary(taus) -> dict:
    t = np.asarray(taus, float)
    mean, sd = float(np.mean(t)), float(np.std(t, ddof=1)) if len(t) > 1 else 0.0
    return {"n": int(len(t)), "mean": mean, "sigma": sd, "worst3": mean + 3 * sd,
            "min": float(np.min(t)), "max": float(np.max(t))}


def json_path(cell: str, kind: str) -> Path:
    return MC_DIR / f"{cell}__{kind}.json"


# ----------------------------------------------------------------------------------- report
REPORT = ROOT / "reports" / "montecarlo.md"
FLOPS = ("irqsync_dff_x1", "sg13g2_dfrbp_1")
SVG_LIMIT = 50_000           # bytes: every committed file stays under 50 KB


def method(d: dict) -> tuple:
    """What makes two runs comparable: netlist, offsets and search tolerance."""
    return d["netlist"], tuple(d["offsets"]), d.get("tol", TOL_BEFORE)


def load(cell: str, kind: str = "mismatch") -> list[dict]:
    """The runs of cell in build/montecarlo/<cell>__<kind>*.json, one per method (netlist,
    offsets, tolerance): files of the same method (runs of other seeds, e.g. in parallel on other
    cores) are merged, and must then share the nominal search."""
    groups: dict[tuple, dict] = {}
    for p in sorted(MC_DIR.glob(f"{cell}__{kind}*.json")):
        d = json.loads(p.read_text())
        g = groups.setdefault(method(d), dict(d, samples=[], files=[]))
        if d["nominal"]["balance"] != g["nominal"]["balance"]:
            raise ValueError(f"{cell}: {p.name} has another nominal search than {g['files'][0]}")
        seen = {r["seed"] for r in g["samples"]}
        g["samples"] += [r for r in d["samples"] if r["seed"] not in seen]
        g["files"].append(p.name)
    return [g for g in groups.values() if g["samples"]]


def char_timing(cell: str) -> dict | None:
    """Setup and clock-to-Q (the worse edge) of the cell at typ from build/char, for the MTBF."""
    p = ROOT / "build" / "char" / f"{cell}__{CORNER}.json"
    if not p.exists():
        return None
    d = json.loads(p.read_text())
    return {"t_su": max(d["setup_rise"], d["setup_fall"]), "t_cq": max(d["clkq_rise"], d["clkq_fall"]),
            "tau_char": d.get("tau"), "source": str(p.relative_to(ROOT))}


def log10_years(mtbf_s: float) -> str:
    return f"10^{math.log10(mtbf_s / (365.25 * 24 * 3600)):.1f} y"


def stats(d: dict) -> dict:
    """Summary of one run: tau statistics, the samples' median T0, MTBF at nominal / mean / +3 sigma."""
    smp = [r for r in d["samples"] if r["tau"] is not None and math.isfinite(r["tau"])]
    st = summary([r["tau"] for r in smp])
    st["failed"] = len(d["samples"]) - len(smp)
    st["T0"] = float(np.median([r["T0"] for r in smp]))
    st["nominal"], st["T0_nominal"] = d["nominal"]["tau"], d["nominal"]["T0"]
    st["seeds"] = (min(r["seed"] for r in smp), max(r["seed"] for r in smp))
    st["runs"] = float(np.mean([r["runs"] for r in smp]))
    st["bad_fits"] = sum(r["resid_max"] > 1e-12 for r in smp)
    good = [r["tau"] for r in smp if r["resid_max"] <= 1e-12]
    st["good"] = summary(good) if len(good) > 1 else None
    st["median"] = float(np.median([r["tau"] for r in smp]))
    t = char_timing(d["cell"])
    if t:
        st["timing"] = t
        st["mtbf"] = {n: {k: M.mtbf(tau, t0, n, t["t_su"], t["t_cq"]) for k, tau, t0 in (
            ("nominal", st["nominal"], st["T0_nominal"]), ("mean", st["mean"], st["T0"]),
            ("worst3", st["worst3"], st["T0"]))} for n in (2, 3)}
    return st


def histogram(runs: list, path: Path) -> Path:
    """tau histograms of the flops (one colour each, nominal as a dashed line), a small SVG."""
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    plt.rcParams["svg.fonttype"] = "none"          # text stays text: a small file
    fig, ax = plt.subplots(figsize=(4.6, 2.6), dpi=80)
    for (label, d), colour in zip(runs, ("tab:blue", "tab:orange", "tab:green", "tab:red")):
        taus = [r["tau"] * 1e12 for r in d["samples"] if r["tau"] is not None and math.isfinite(r["tau"])]
        ax.hist(taus, bins=20, color=colour, alpha=0.5, label=f"{label} (n={len(taus)})")
        ax.axvline(d["nominal"]["tau"] * 1e12, color=colour, ls="--", lw=1)
    ax.set_xlabel("tau (ps), typ, local mismatch")
    ax.set_ylabel("samples")
    ax.legend(fontsize=7, frameon=False)
    fig.tight_layout()
    fig.savefig(path, format="svg", metadata={"Date": None})
    plt.close(fig)
    if path.stat().st_size > SVG_LIMIT:
        path.unlink()
        raise RuntimeError(f"{path} over {SVG_LIMIT} bytes")
    return path


def method_text(d: dict) -> str:
    offs = ", ".join(f"{o:.3g}" for o in d["offsets"])
    return f"offsets {offs} s, balance to {d.get('tol', TOL_BEFORE):g} s"


def report(runs: list, svg: Path, commits: dict) -> str:
    """reports/montecarlo.md from the runs (label, merged JSON), one row each."""
    ps = lambda v: f"{v * 1e12:.2f}"     # noqa: E731
    rows = ["| flop | netlist | method | samples (seeds) | tau nominal (ps) | mean (ps) | sigma (ps) | "
            "mean + 3 sigma (ps) | median, min / max (ps) | fits with a residual > 1 ps: their share; "
            "the others' mean / sigma (ps) | median T0 (s) | MTBF 2-stage: nominal / mean / +3 sigma | "
            "MTBF 3-stage: nominal / mean / +3 sigma |", "|" + "---|" * 13]
    notes = []
    for label, d in runs:
        st, cell = stats(d), d["cell"]
        m = st.get("mtbf")
        mt = {n: " / ".join(log10_years(m[n][k]) for k in ("nominal", "mean", "worst3")) if m else "–"
              for n in (2, 3)}
        g = st["good"]
        rows.append(f"| {cell} | {commits.get(cell, Path(d['netlist']).name)} | {method_text(d)} | "
                    f"{st['n']} ({st['seeds'][0]}..{st['seeds'][1]})" + (f", {st['failed']} without tau" if st["failed"] else "") +
                    f" | {ps(st['nominal'])} | {ps(st['mean'])} | "
                    f"{ps(st['sigma'])} | {ps(st['worst3'])} | {ps(st['median'])}, {ps(st['min'])} / {ps(st['max'])} | "
                    f"{st['bad_fits'] / st['n']:.0%}; " + (f"{ps(g['mean'])} / {ps(g['sigma'])}" if g else "–") +
                    f" | {st['T0']:.3g} | {mt[2]} | {mt[3]} |")
        t = st.get("timing")
        if g and t:
            mg = {n: log10_years(M.mtbf(g["worst3"], st["T0"], n, t["t_su"], t["t_cq"])) for n in (2, 3)}
            notes.append(f"- {label}, the {g['n']} fits with every residual under 1 ps: mean + 3 sigma "
                         f"{ps(g['worst3'])} ps, MTBF 2-stage {mg[2]}, 3-stage {mg[3]}.")
        notes.append(f"- {label}: {st['runs']:.1f} ngspice runs per sample on average (files "
                     f"{', '.join(d['files'])}); " + (
                         f"MTBF with t_setup {ps(t['t_su'])} ps and clock-to-Q {ps(t['t_cq'])} ps from `{t['source']}`"
                         + (f", whose own tau (measure.tau on the char bench) is {ps(t['tau_char'])} ps"
                            if t.get("tau_char") else "") + "." if t else "no char JSON: no MTBF."))
    cmd = ("OMP_NUM_THREADS=1 PDK=ihp-sg13g2 taskset -c <cores> .venv/bin/python -m irqsync.char.montecarlo "
           "--cell <flop> [--netlist <extraction>] --samples 200 --jobs <n> [--tol 1e-17 --offsets 1e-15 "
           "2.154e-15 4.642e-15 1e-14]\n.venv/bin/python -m irqsync.char.montecarlo --report "
           "[--commit irqsync_dff_x1=<text>]")
    return "\n".join([
        "# Monte Carlo spread of tau (typ, local mismatch)", "",
        "The kit's `mos_tt_mismatch` section of `cornerMOSlv.lib` (typical mean; every sg13_lv_nmos / "
        "sg13_lv_pmos instance draws its own agauss delvto, factuo, w and l, so the two transistors of a "
        "pair differ as neighbours do); one sample is one ngspice seed (`.options seed=N`), the same seed "
        "for every run of the sample. Netlists: Magic RC extractions made as in irqsync.char "
        "(`irqsync.verify.pex`). Per sample (`irqsync/char/montecarlo.py`): the D-rise capture "
        "bench of `measure.tau` (50 ps slews, 5 fF, metastability options, 2 ps max step) with a "
        "shorter lead-in, the balance offset bracketed around the nominal one and searched to the "
        "method's tolerance (bisection, with secant probes from the captures' clock-to-Q once it "
        "grows), clock-to-Q at the method's offsets past it, and `measure.fit_tau` (the longest run of "
        "offsets with residuals under 1 ps, at least 4: with 4 offsets, a line through all 4). 'tau "
        "nominal' is the same search on `mos_tt` on the same bench. MTBF = exp(t_r / tau) / "
        "(T0 f_clk f_data), f_clk 500 MHz, f_data 100 MHz, t_r as in `reports/performance.md`; "
        "'+3 sigma' uses tau = mean + 3 sigma with the samples' median T0. A sample 'without tau': a "
        "probe at the smallest offset past the balance it found did not capture (capture not monotonic "
        "in the offset there). A fit with a residual over 1 ps: clock-to-Q is not one line in "
        "ln(offset) over the offsets (a kink between two of them); such samples stay in mean and sigma, "
        "and the column beside gives the others alone.", "",
        *rows, "", *notes, "", f"![tau histograms](../{svg.relative_to(ROOT)})", "",
        "Reproduce (one flop; a run that stops resumes from its JSON; `--first-seed` and `--out "
        "build/montecarlo/<flop>__mismatch_<part>.json` split the seeds over processes, merged by the "
        "report when their method is the same):", "",
        "```sh", cmd, "```", ""])


def write_report(commits: dict) -> Path:
    runs = [(f"{c} ({method_text(d)})", d) for c in FLOPS for d in load(c)]
    if not runs:
        raise SystemExit("no Monte Carlo results in build/montecarlo")
    svg = histogram([(f"{d['cell']}, to {d.get('tol', TOL_BEFORE):g} s", d) for _, d in runs],
                    ROOT / "cells" / FLOPS[0] / f"{FLOPS[0]}_mc_tau.svg")
    REPORT.write_text(report(runs, svg, commits))
    return REPORT


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    ap.add_argument("--cell")
    ap.add_argument("--report", action="store_true", help="write reports/montecarlo.md and the histogram")
    ap.add_argument("--commit", action="append", default=[], metavar="CELL=TEXT",
                    help="what the report names as a flop's netlist source (e.g. its layout commit)")
    ap.add_argument("--netlist", type=Path, help="default: build/pex/<cell>.spice")
    ap.add_argument("--samples", type=int, default=200)
    ap.add_argument("--first-seed", type=int, default=1)
    ap.add_argument("--kind", choices=list(KINDS), default="mismatch")
    ap.add_argument("--jobs", type=int, default=1)
    ap.add_argument("--offsets", type=float, nargs="+", default=list(OFFSETS),
                    help="clock-to-Q offsets past the balance (s), inside the flop's linear region")
    ap.add_argument("--tol", type=float, default=TOL, help="balance search tolerance (s)")
    ap.add_argument("--out", type=Path)
    a = ap.parse_args(argv)
    if a.report:
        print(f"REPORT {write_report(dict(c.split('=', 1) for c in a.commit))}")
        return 0
    if not a.cell:
        ap.error("--cell is required (or --report)")
    cell = load_cell(a.cell, a.netlist)
    seeds = list(range(a.first_seed, a.first_seed + a.samples))
    out = a.out or json_path(a.cell, a.kind)
    out.parent.mkdir(parents=True, exist_ok=True)
    head = {"cell": a.cell, "kind": a.kind, "models": KINDS[a.kind], "corner": CORNER,
            "netlist": str(a.netlist or B.netlist_of(a.cell, "pex")), "offsets": a.offsets, "tol": a.tol}

    def save(res):
        taus = [r["tau"] for r in res["samples"] if math.isfinite(r["tau"])]
        out.write_text(json.dumps({**head, **res, "summary": summary(taus) if taus else None}, indent=1))
    prev = json.loads(out.read_text()) if out.exists() else None
    if prev and [prev.get(k) for k in ("netlist", "kind", "offsets", "tol")] != [head["netlist"], a.kind, a.offsets, a.tol]:
        prev = None                 # another netlist or method: start again
    save(run(cell, seeds, a.kind, a.jobs, log=sys.stderr, save=save, prev=prev,
             offsets=tuple(a.offsets), tol=a.tol))
    print(f"MC {out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
