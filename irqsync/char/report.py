"""reports/performance.md: our flop(s) against sg13g2_dfrbp_1, per corner, from build/char/*.json.

    python -m irqsync.char.report [--ours irqsync_dff_x1]
"""
from __future__ import annotations

import argparse
import json
import math
import sys

from irqsync.char.bench import BENCH_PERIOD, CORNERS
from irqsync.char.measure import F_CLK, F_DATA, TAU_OFFSETS, TAU_TOL
from irqsync.char.run import CHAR_DIR, json_path
from irqsync.extract import KIT_REF
from irqsync.paths import ROOT
from irqsync.views.liberty import area_um2

REPORT = ROOT / "reports" / "performance.md"
SIZING = ROOT / "reports" / "flop_sizing.md"      # hand-written: what was tried on the flop, appended
TAU_TARGET, TOGGLE_TARGET = 0.7, 1.25
# a synchroniser's stage 1: at most half the kit flop's tau (docs/specification.md, "The synchroniser stage")
STAGE_TAU_TARGET = 0.5
TAU_LABEL = "tau, worse of D rise/fall (ps)"
YEAR = 365.25 * 24 * 3600


def load(label: str, corner: str) -> dict | None:
    p = json_path(label, corner)
    return json.loads(p.read_text()) if p.exists() else None


def _ps(x):
    return "–" if x is None else f"{x * 1e12:.1f}"


def _mtbf(s):
    return "–" if s is None else f"10^{math.log10(s / YEAR):.1f} y"


ROWS = [  # (label, getter, formatter, compare?)
    ("area (um²)", lambda c: c["area"], lambda x: f"{x:.2f}", True),
    ("clk→Q rise (ps)", lambda c: c["clkq_rise"], _ps, True),
    ("clk→Q fall (ps)", lambda c: c["clkq_fall"], _ps, True),
    ("setup, D rise / fall (ps)", lambda c: (c["setup_rise"], c["setup_fall"]),
     lambda x: f"{_ps(x[0])} / {_ps(x[1])}", False),
    ("hold, D rise / fall (ps)", lambda c: (c["hold_rise"], c["hold_fall"]),
     lambda x: f"{_ps(x[0])} / {_ps(x[1])}", False),
    ("max toggle (GHz)", lambda c: c.get("max_toggle"), lambda x: "–" if x is None else f"{x / 1e9:.3f}", True),
    ("max toggle, cycled rule (GHz)", lambda c: _toggle_rule(c, "cycled"),
     lambda x: "–" if x is None else f"{x / 1e9:.3f}", True),
    ("tau, worse of D rise/fall (ps)", lambda c: c.get("tau"), _ps, True),
    ("tau D rise / D fall (ps)", lambda c: (c.get("tau_rise", {}).get("tau"), c.get("tau_fall", {}).get("tau")),
     lambda x: f"{_ps(x[0])} / {_ps(x[1])}", False),
    ("fit of the worse: points, rms / max residual (ps)", lambda c: max(
        (c[k] for k in ("tau_rise", "tau_fall") if k in c), key=lambda t: t["tau"]),
     lambda t: "–" if not t else f"{t['n_fit']} pts {t.get('fit_from', min(t['offsets'])):.0e} .. "
                                 f"{t['fit_upto']:.0e} s, {t['resid_rms'] * 1e12:.2f} / {t['resid_max'] * 1e12:.2f}", False),
    ("T0 (s)", lambda c: c.get("T0"), lambda x: "–" if x is None else f"{x:.2e}", True),
    ("MTBF 2-stage", lambda c: c.get("mtbf", {}).get("2"), _mtbf, False),
    ("MTBF 3-stage", lambda c: c.get("mtbf", {}).get("3"), _mtbf, False),
    ("energy/clock, D static (fJ)", lambda c: c["energy_static"], lambda x: f"{x * 1e15:.2f}", True),
    ("energy/clock, D toggling (fJ)", lambda c: c["energy_toggling"], lambda x: f"{x * 1e15:.2f}", True),
    ("leakage (pW)", lambda c: c["leakage"], lambda x: f"{x * 1e12:.0f}", True),
    ("CLK / D capacitance (fF)", lambda c: (c["cap_clk"], c["cap_d"]),
     lambda x: f"{x[0] * 1e15:.2f} / {x[1] * 1e15:.2f}", False),
]


def _toggle_rule(c: dict, rule: str):
    """Max toggle under another divide-by-two rule (python -m irqsync.char.toggle), or None."""
    p = CHAR_DIR / f"{c['label']}__{c['corner']}.toggle.json"
    return json.loads(p.read_text()).get(rule) if p.exists() else None


def _get(fn, c):
    try:
        return fn(c) if c else None
    except (KeyError, TypeError, ValueError):
        return None


def committed() -> str:
    return REPORT.read_text() if REPORT.exists() else ""


def kept_block(start: str, report: str | None = None) -> list[str]:
    """The committed lines from the one starting `start` up to the next heading or table intro
    (a section of a run that did not characterise its cells: kept as it was measured)."""
    lines = (committed() if report is None else report).splitlines()
    i = next((k for k, ln in enumerate(lines) if ln.startswith(start)), None)
    if i is None:
        return []
    j = i + 1
    while j < len(lines) and not lines[j].startswith(("#", "Every clocked cell at ", "Check of the x2 ",
                                                       "Stage-1 tau of the synchronisers at ")):
        j += 1
    return lines[i:j]


def corner_table(ours: str, corner: str) -> list[str]:
    cols = [(ours, load(ours, corner)), (KIT_REF, load(KIT_REF, corner)),
            (f"{KIT_REF}[sch]", load(f"{KIT_REF}[sch]", corner))]
    if cols[0][1] is None or cols[1][1] is None:
        return kept_block(f"### {corner} (") or [f"_{corner}: not characterised yet._", ""]
    for name, c in cols:
        if c:
            c["area"] = area_um2(c["cell"])
    _, vdd, temp = CORNERS[corner]
    out = [f"### {corner} ({vdd:.2f} V, {temp:g} °C)", "",
           f"| quantity | {ours} (Magic RC) | {KIT_REF} (Magic RC) | ratio ours/kit | {KIT_REF} (kit netlist) |",
           "|---|---|---|---|---|"]
    for label, fn, fm, ratio in ROWS:
        vals = [_get(fn, c) for _, c in cols]
        r = (f"{vals[0] / vals[1]:.3f}" if ratio and vals[0] is not None and vals[1] else "")
        out.append(f"| {label} | " + " | ".join("–" if v is None else fm(v) for v in vals[:2])
                   + f" | {r} | {'–' if vals[2] is None else fm(vals[2])} |")
    return out + [""]


def targets(ours: str) -> list[str]:
    out = ["| corner | tau ours/kit (target ≤ 0.70) | max toggle ours/kit (target ≥ 1.25) |", "|---|---|---|"]
    for corner in CORNERS:                  # the targets are at typ and slow; fast for information
        a, b = load(ours, corner), load(KIT_REF, corner)
        if not (a and b):
            kept = [r for r in kept_rows("## Against the design targets", set(), committed())
                    if r.split("|")[1].split()[0] == corner]
            out += kept or [f"| {corner} | not run | not run |"]
            continue
        cells = []
        for key, tgt, better in (("tau", TAU_TARGET, lambda r, t: r <= t),
                                 ("max_toggle", TOGGLE_TARGET, lambda r, t: r >= t)):
            if a.get(key) and b.get(key):
                r = a[key] / b[key]
                verdict = f" ({'met' if better(r, tgt) else 'missed'})" if corner in ("typ", "slow") else ""
                cells.append(f"{r:.3f}{verdict}")
            else:
                cells.append("not run")
        out.append(f"| {corner}{'' if corner in ('typ', 'slow') else ' (no target)'} | {cells[0]} | {cells[1]} |")
    return out + [""]


def _pair(c: dict, a: str, b: str) -> str:
    return f"{_ps(c.get(a))} / {_ps(c.get(b))}"


def _tab0(c: dict, key: str):
    """Nominal (first) entry of a Liberty table in the JSON, or None."""
    t = c.get("tables", {}).get(key)
    return t[0][0] if t else None


def _fj(x):
    return "–" if x is None else f"{x * 1e15:.2f}"


def clocked_row(c: dict) -> str:
    async_pin = c.get("async_pin") or "–"
    return (f"| {c['cell']} | {area_um2(c['cell']):.2f} | {_pair(c, 'clkq_rise', 'clkq_fall')} | "
            f"{_pair(c, 'setup_rise', 'setup_fall')} | {_pair(c, 'hold_rise', 'hold_fall')} | "
            f"{async_pin}: {_ps(_tab0(c, 'async_delay'))} / {_ps(_tab0(c, 'recovery'))} / {_ps(_tab0(c, 'removal'))} | "
            f"{_fj(c.get('energy_static'))} / {_fj(c.get('energy_toggling'))} | {c['leakage'] * 1e12:.0f} |")


def kept_rows(intro: str, fresh: set[str], report: str | None = None) -> list[str]:
    """The rows of the committed report's table that follows the line starting `intro`, for cells
    not in `fresh` (not characterised in this run: their rows stay as they were measured)."""
    lines = (REPORT.read_text() if report is None and REPORT.exists() else report or "").splitlines()
    start = next((i for i, ln in enumerate(lines) if ln.startswith(intro)), None)
    if start is None:
        return []
    i = start + 1
    while i < len(lines) and not lines[i].startswith("|"):
        i += 1
    rows = []
    for ln in lines[i + 2:]:                   # past the header and its rule
        if not ln.startswith("|"):
            break
        if ln.split("|")[1].strip() not in fresh:
            rows.append(ln)
    return rows


def _merged(fresh: dict[str, list[str]], kept: list[str]) -> list[str]:
    """Fresh rows (cell -> its rows) and kept rows, ordered by cell name (stable within a cell)."""
    by = [(cell, r) for cell, rs in fresh.items() for r in rs] + [(r.split("|")[1].strip(), r) for r in kept]
    return [r for _, r in sorted(by, key=lambda t: t[0])]


def sync_rows(corner: str) -> list[str]:
    """Every characterised clocked cell at this corner, one row each; cells not characterised in
    this run keep their committed rows."""
    fresh: dict[str, list[str]] = {}
    for p in sorted(CHAR_DIR.glob(f"irqsync_*__{corner}.json")):
        c = json.loads(p.read_text())
        fresh.setdefault(c["cell"], []).append(clocked_row(c))
    rows = _merged(fresh, kept_rows(f"Every clocked cell at {corner} ", set(fresh)))
    if not rows:
        return []
    return [f"Every clocked cell at {corner} (clock-to-Q from the edge that brings D, or the reset "
            "release, to the output; setup/hold of stage 1; async pin: assertion delay / recovery / "
            "removal; 50 ps slews, 5 fF):", "",
            "| cell | area (um²) | clk→Q rise / fall (ps) | setup rise / fall (ps) | hold rise / fall (ps) | "
            "async (ps) | energy static / toggling (fJ) | leakage (pW) |",
            "|---|---|---|---|---|---|---|---|", *rows, ""]


def quantity(text: str, corner: str, cell: str, label: str) -> float | None:
    """A number of CELL's column in the quantity table at CORNER of a report's text (SI), or None."""
    lines, i = text.splitlines(), None
    for k, ln in enumerate(lines):
        if ln.startswith(f"### {corner} ("):
            i = k
        elif i is not None and ln.startswith("| quantity |"):
            head = [c.strip() for c in ln.strip("|").split("|")]
            col = next((j for j, h in enumerate(head) if h.startswith(f"{cell} (")), None)
            for row in lines[k + 2:]:
                cells = [c.strip() for c in row.strip("|").split("|")]
                if not row.startswith("|"):
                    break
                if cells[0] == label and col is not None:
                    return float(cells[col].split()[0]) * 1e-12
            return None
    return None


def kit_tau(corner: str) -> float | None:
    """The kit flop's tau at CORNER: from this run, else as the committed report shows it."""
    c = load(KIT_REF, corner)
    return c["tau"] if c and c.get("tau") else quantity(committed(), corner, KIT_REF, TAU_LABEL)


def stage_tau_row(c: dict, kit: float | None) -> str:
    """A synchroniser's stage-1 tau (read at its probe net), T0, its ratio to the kit flop's tau with
    the target's verdict at typ and slow, and the cell's MTBF."""
    r = c["tau"] / kit if kit else None
    verdict = (f" ({'met' if r <= STAGE_TAU_TARGET else 'missed'})" if r is not None and c["corner"] in ("typ", "slow")
               else "")
    return (f"| {c['cell']} | `{c['tau_probe']}` | "
            f"{_ps(c['tau_rise']['tau'])} / {_ps(c['tau_fall']['tau'])} | {_ps(c['tau'])} | {c['T0']:.2e} | "
            f"{'–' if r is None else f'{r:.3f}{verdict}'} | {_mtbf(c['mtbf'].get('2'))} |")


def stage_tau_rows(corner: str) -> list[str]:
    """Every synchroniser with a stage-1 tau at this corner (run: build/char; else its committed row)."""
    fresh: dict[str, list[str]] = {}
    kit = kit_tau(corner)
    for p in sorted(CHAR_DIR.glob(f"irqsync_*__{corner}.json")):
        c = json.loads(p.read_text())
        if c.get("tau_probe"):
            fresh.setdefault(c["cell"], []).append(stage_tau_row(c, kit))
    intro = f"Stage-1 tau of the synchronisers at {corner} "
    rows = _merged(fresh, kept_rows(intro, set(fresh)))
    if not rows:
        return []
    return [intro + "(stage 1 on the whole extracted cell, read at the net stage 2 reads; tau ours/kit: "
            f"against {KIT_REF}'s tau in this report, target ≤ {STAGE_TAU_TARGET}; MTBF of the whole cell, "
            f"t_r = T - t_setup with the cell's worse D setup, which bounds stage 2's own from above):", "",
            f"| synchroniser | read at | tau D rise / D fall (ps) | {TAU_LABEL} | T0 (s) | "
            f"tau ours/kit (target ≤ {STAGE_TAU_TARGET}) | MTBF 2-stage |",
            "|---|---|---|---|---|---|---|", *rows, ""]


def donor_rows(corner: str) -> list[str]:
    """x2 cells whose constraints come from their x1: own nominal setup against the x1's."""
    fresh: dict[str, list[str]] = {}
    for p in sorted(CHAR_DIR.glob(f"irqsync_*__{corner}.json")):
        c = json.loads(p.read_text())
        fresh.setdefault(c["cell"], [])
        if not c.get("constraints_from"):
            continue
        t = c["tables"]
        fresh[c["cell"]].append(f"| {c['cell']} | {c['constraints_from']} | {_pair(c, 'setup_rise', 'setup_fall')} | "
                                f"{_ps(t['setup_rise'][0][0])} / {_ps(t['setup_fall'][0][0])} |")
    rows = _merged(fresh, kept_rows(f"Check of the x2 constraints taken from x1 at {corner} ", set(fresh)))
    if not rows:
        return []
    return [f"Check of the x2 constraints taken from x1 at {corner} (setup at 50 ps slews):", "",
            "| cell | constraints from | own setup rise / fall (ps) | x1's (in the Liberty) (ps) |",
            "|---|---|---|---|", *rows, ""]


def text(ours: str, produced_by: list[str], notes: list[str] = ()) -> str:
    head = f"""# Performance: {ours} against {KIT_REF}

Measured with ngspice and the kit's models (`cornerMOSlv.lib`, `.spiceinit`) on Magic RC extractions
of both layouts (`python -m irqsync.verify.pex`; with `--ref-sch` the reference also on its kit
netlist, last column). Reproduce everything (all cells, three corners, both D edges for tau):

```sh
make pex char        # = python -m irqsync.verify.pex; python -m irqsync.char; python -m irqsync.char.report
```

Bench (irqsync/char/bench.py, measure.py): 50 ps 20-80 % input slews, 5 fF on Q; clock-to-Q at 50 %.
Setup / hold: bisection (1 ps) to where clock-to-Q grows 10 %. Max toggle: Q → kit `sg13g2_inv_1` →
D, highest clock that still divides by two (bisection, 2 ps in period; clock ramps shortened to a
quarter period above 3 GHz). "Divides" (the held rule): Q full-level (> 70 % / < 30 % VDD) and
alternating before every rising edge, and after the last edge, with CLK then held high, still half a
period later, for the last edge in both directions (two runs, 8 and 9 edges): the master must have
been written far enough at each edge to resolve on its own. The cycled rule (own row, `python -m
irqsync.char.toggle`) judges every edge after its whole cycle, so the slave latch may resolve a
master left mid-level. Tau: balance offset by bisection to {TAU_TOL:.0e} s (metastability options
reltol 1e-6, 2 ps max step throughout), clock-to-Q at {len(TAU_OFFSETS)} offsets {min(TAU_OFFSETS):.0e} ..
{max(TAU_OFFSETS):.0e} s past it (3 per decade), `scipy.stats.linregress` of clock-to-Q against
ln(offset) on the longest run of consecutive offsets whose residuals all stay under 1 ps (the linear
region; the smallest offsets first among equal runs); the worse of the D edges is used.
T0 = 2 exp(a / tau) (both sides of the balance point). MTBF = exp(t_r / tau) / (T0 f_clk f_data) with
f_clk = {F_CLK / 1e6:.0f} MHz, f_data = {F_DATA / 1e6:.0f} MHz, t_r = (N-1)(T - t_setup) - (N-2) t_clk→Q.
Energy: supply energy per clock at 500 MHz, no load, over 4 cycles from the N-th edge on (the stages past their power-up state). Leakage: supply power 1 ms after
the state is set (settled), the mean over the pin states (README, Liberty: how each entry is measured).
Capacitance: the worst-state charge a driver delivers over the pin's ramp, worst of the 0.02 / 0.1 /
0.4 ns slews. Hold "D rise" is D rising after the clock edge (Liberty's hold rise_constraint).

Liberty tables (every clocked cell, `python -m irqsync.char --quick --no-ref`): clock-to-Q, transition
and internal energy over 3 clock slews x 4 loads (a 2 ps time grid over the output edge up to 5 fF); the async pin's assertion arc
over 3 slews x 4 loads (the worse of CLK high and CLK low); setup/hold and recovery/removal over 2 x 2
slews, min_pulse_width over 2 slews and minimum_period, bisection to 2 ps. Capture benches clock at
{BENCH_PERIOD * 1e9:.2f} ns (longer for slow ramps), ngspice max step 10 ps (timing options) in the
searches. To fit the run time an `_x2` cell (its CDL differs from the `_x1` only in the output
inverter) takes the `_x1`'s bisected tables and has its own nominal setup measured as a check (table
below). Max toggle runs on the flop only; tau on the flop and, read at stage 1's output where stage 2
reads it (a net the layout names for the extraction), on every synchroniser whose extraction names
that net (`irqsync.char.run.tau_stage`), with the flop's method.

"""
    if produced_by:
        head += "The numbers below were produced by:\n\n```sh\n" + "\n".join(produced_by) + "\n```\n\n"
    head += "## Against the design targets (extracted netlists)\n\n"
    body = targets(ours) + ([f"Notes:\n"] + [f"- {n}" for n in notes] + [""] if notes else [])
    for corner in CORNERS:
        body += corner_table(ours, corner) + sync_rows(corner) + stage_tau_rows(corner) + donor_rows(corner)
    if SIZING.exists():
        body += ["", SIZING.read_text().strip(), ""]
    return head + "\n".join(body)


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    ap.add_argument("--ours", default="irqsync_dff_x1")
    ap.add_argument("--produced-by", action="append", default=[], help="command line to quote (repeatable)")
    ap.add_argument("--note", action="append", default=[], help="a finding to list under the targets")
    a = ap.parse_args(argv)
    REPORT.write_text(text(a.ours, a.produced_by, a.note))
    print(f"[report] {REPORT.relative_to(ROOT)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
