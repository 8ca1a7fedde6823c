"""The figures of reports/performance.md and the datasheets (clock-to-Q, setup, max toggle, energy
per clock, tau, T0, MTBF) re-derived by the independent bench (irqsync_xbench.figures) at
typ, against the committed Markdown, for a fixed list (figures.fixed_cells): irqsync_dff_x1 (every
figure), every synchroniser and irqsync_dff_x2 (clock-to-Q, energy, and setup judged by two runs
around the shown value) and the kit flop's tau and max toggle (the targets' divisor). Each cell's
figures are measured once per run, each its own piece of work (test_figure_is_measured), on the
run's one extraction of the cell (tests/runstore.py), and the checks read them.

Damaged copies of the committed report (a number x2 or x0.5, a pair swapped, the better D edge's
tau taken for the worse) must fail the same check; the undamaged report passes. The reader and
the fit are also held on frozen inputs (tests/cases/xbench/figures_*).

The verdicts are printed (pytest -s).
"""
from __future__ import annotations

import json
import math
import re
from pathlib import Path

import numpy as np
import pytest

from irqsync.paths import ROOT
from irqsync_xbench import figures as F
from planted import figure_text as FT
from irqsync_xbench import fixed as X
from conftest import require
from runstore import extracted

NOT_MET = ROOT / "reports" / "not_met.md"
CASES = ROOT / "tests" / "cases" / "xbench"
CORNER = "typ"


# ----------------------------------------------------------------------------- reader (frozen input)
def frozen_report() -> str:
    return (CASES / "figures_performance.md").read_text()


def test_reader_finds_every_figure_of_the_flop():
    shown = [s for s in F.report_figures(frozen_report(), "irqsync_dff_x1") if s.corner == "typ"]
    got = {(s.key, s.site): s.value for s in shown}
    assert got[("clkq_rise", "quantity table")] == pytest.approx(182.4e-12)
    assert got[("setup_fall", "quantity table")] == pytest.approx(46.9e-12)
    assert got[("max_toggle_cycled", "quantity table")] == pytest.approx(3.377e9)
    assert got[("T0", "quantity table")] == pytest.approx(4.12e-10)
    assert got[("mtbf3", "quantity table")] == pytest.approx(10 ** 21.5 * F.YEAR)
    assert got[("energy_toggling", "clocked-cell table")] == pytest.approx(41.55e-15)
    assert {k for k, _ in got} == {k for keys in F.QUANTITY_ROWS.values() for k in keys}
    assert sum(1 for _, site in got if site == "clocked-cell table") == 6


def test_reader_spans_point_at_the_numbers_and_other_rows_are_not_taken():
    text = frozen_report()
    lines = text.splitlines()
    for cell in ("irqsync_dff_x1", "sg13g2_dfrbp_1", "irqsync_sync2r_x1", "irqsync_rstsync3_h"):
        for s in F.report_figures(text, cell):
            assert lines[s.line][s.start:s.end] == s.text
    kit = {s.key: s.value for s in F.report_figures(text, "sg13g2_dfrbp_1") if s.corner == "typ"}
    assert kit["tau_rise"] == pytest.approx(82.2e-12) and kit["tau_fall"] == pytest.approx(75.0e-12)
    rst = {s.key: s.value for s in F.report_figures(text, "irqsync_rstsync3_h")}
    assert rst == {"clkq_rise": None, "clkq_fall": pytest.approx(232.9e-12), "setup_rise": None,
                   "setup_fall": None, "energy_static": pytest.approx(47.16e-15), "energy_toggling": None}
    # a cell with two rows (two arcs) reads its first; the slow table is its own corner
    ack = [s for s in F.report_figures(text, "irqsync_reqack_ack") if s.key == "clkq_rise"]
    assert [s.value for s in ack] == [pytest.approx(296.4e-12)]
    slow = {s.key: s.value for s in F.report_figures(text, "irqsync_dff_x1") if s.corner == "slow"}
    assert slow["clkq_rise"] == pytest.approx(279.1e-12)


def test_reader_targets_and_pool_of_cells():
    text = frozen_report()
    assert F.report_pair(text) == ("irqsync_dff_x1", "sg13g2_dfrbp_1")
    ratios = {(s.key, s.corner): s.value for s in F.report_ratios(text)}
    assert ratios[("tau_ratio", "typ")] == pytest.approx(0.542)
    assert ratios[("max_toggle_ratio", "fast")] == pytest.approx(1.313)
    assert F.report_cells(text, "typ") == ["irqsync_dff_x1", "irqsync_reqack_ack", "irqsync_rstsync3_h",
                                           "irqsync_sync2r_x1", "irqsync_togglesync"]
    # pulse cells and the req/ack pair are no plain chain; the flop is one stage
    assert F.synchronisers(text, "typ") == ["irqsync_rstsync3_h", "irqsync_sync2r_x1"]


STAGE_TABLE = """### typ (1.20 V, 25 °C)

Stage-1 tau of the synchronisers at typ (...):

| synchroniser | read at | tau D rise / D fall (ps) | tau, worse of D rise/fall (ps) | T0 (s) | tau ours/kit (target ≤ 0.5) | MTBF 2-stage |
|---|---|---|---|---|---|---|
| irqsync_sync2r_x1 | `q1` | 40.1 / 41.0 | 41.0 | 3.10e-10 | 0.499 (met) | 10^12.3 y |

### slow (1.08 V, 125 °C)

| synchroniser | read at | tau D rise / D fall (ps) | tau, worse of D rise/fall (ps) | T0 (s) | tau ours/kit (target ≤ 0.5) | MTBF 2-stage |
|---|---|---|---|---|---|---|
| irqsync_sync2r_x1 | `s1` | 80.1 / 79.0 | 80.1 | 4.10e-10 | 0.528 (missed) | 10^3.3 y |
"""


def test_reader_stage_tau_table():
    """The stage-tau table: each synchroniser's probe net per corner, its figures (site "stage-tau
    table") and its ratio, read by label; an MTBF there takes its setup from the clocked-cell table
    (`_partner` falls back to another table of the same cell and corner, its own table first)."""
    assert F.stage_probes(STAGE_TABLE, "typ") == {"irqsync_sync2r_x1": "q1"}
    assert F.stage_probes(STAGE_TABLE, "slow") == {"irqsync_sync2r_x1": "s1"}
    assert F.stage_probes(STAGE_TABLE, "fast") == {}
    shown = F.report_figures(STAGE_TABLE, "irqsync_sync2r_x1")
    typ = {s.key: s.value for s in shown if s.corner == "typ"}
    assert typ == {"tau_rise": pytest.approx(40.1e-12), "tau_fall": pytest.approx(41.0e-12),
                   "tau": pytest.approx(41.0e-12), "T0": pytest.approx(3.1e-10), "mtbf2": pytest.approx(10 ** 12.3 * F.YEAR)}
    assert {s.site for s in shown} == {"stage-tau table"}
    lines = STAGE_TABLE.splitlines()
    assert all(lines[s.line][s.start:s.end] == s.text for s in shown)
    ratios = {(s.cell, s.corner, s.key): s.value for s in F.report_ratios("# Performance: a against b\n" + STAGE_TABLE)}
    assert ratios == {("irqsync_sync2r_x1", "typ", "tau_ratio"): pytest.approx(0.499),
                      ("irqsync_sync2r_x1", "slow", "tau_ratio"): pytest.approx(0.528)}
    mk = lambda key, site, v: F.Shown(key, v, "c", "typ", site, 0, 0, 0, "1", 1.0)   # noqa: E731
    mtbf, su_own, su_other = mk("mtbf2", "stage-tau table", 1.0), mk("setup_rise", "stage-tau table", 2.0), \
        mk("setup_rise", "clocked-cell table", 3.0)
    assert F._partner([mtbf, su_other], mtbf, "setup_rise") is su_other
    assert F._partner([mtbf, su_other, su_own], mtbf, "setup_rise") is su_own
    assert F._partner([mtbf, su_other], mtbf, "setup_fall") is None


def test_stage_chain_reads_the_probe_net():
    ch = F.chain_at("irqsync_sync2r_x1", CORNER, Path("unused.spice"), "q1")
    st = F.stage_chain(ch)
    assert (st.stages, st.watch, st.out, ch.stages) == (1, "xdut.q1", ch.out, 2)
    deck = F.Capture(st, 1, F.P_CAPTURE, None, F.TIMING).deck(F.SETTLE)
    assert any("v(xdut.q1)" in m for m in deck.meas) and not any(f"v({ch.out})" in m for m in deck.meas)
    assert deck.loads == {ch.out: F.CLOAD}
    flop = F.chain_at("irqsync_dff_x1", CORNER, Path("unused.spice"))
    assert F.stage_chain(flop) is flop
    with pytest.raises(ValueError, match="no stage-1 net"):
        F.stage_chain(F.chain_at("irqsync_sync2r_x1", CORNER, Path("unused.spice")))


def test_datasheet_reader():
    shown = F.datasheet_figures((CASES / "figures_datasheet.md").read_text(), "irqsync_dff_x1")
    typ = {s.key: s.value for s in shown if s.corner == "typ"}
    assert typ["tau"] == pytest.approx(4.453e-11) and typ["T0"] == pytest.approx(4.117e-10)
    assert typ["tau_rise"] == pytest.approx(4.451e-11) and typ["T0_rise"] == pytest.approx(4.826e-10)
    assert typ["balance_fall"] == pytest.approx(3.296e-11)
    assert typ["max_toggle"] == pytest.approx(2.721e9) and typ["setup_fall"] == pytest.approx(4.688e-11)
    assert "tran_rise" not in typ and "hold_rise" not in typ
    lines = (CASES / "figures_datasheet.md").read_text().splitlines()
    assert all(lines[s.line][s.start:s.end] == s.text for s in shown)


def test_numbers_and_their_printing():
    assert F.number("–", 1e-12) is None
    assert F.number("10^-5.3 y", 1.0) == pytest.approx(10 ** -5.3 * F.YEAR)
    s = next(x for x in F.report_figures(frozen_report(), "irqsync_dff_x1") if x.key == "mtbf2")
    assert F.format_like(s, s.value * 2) == "10^4.5 y"
    t0 = next(x for x in F.report_figures(frozen_report(), "irqsync_dff_x1") if x.key == "T0")
    assert F.format_like(t0, t0.value / 2) == "2.06e-10"
    cq = next(x for x in F.report_figures(frozen_report(), "irqsync_dff_x1") if x.key == "clkq_rise")
    text = FT.edit(frozen_report(), [(cq, F.format_like(cq, cq.value * 2))])
    again = next(x for x in F.report_figures(text, "irqsync_dff_x1") if x.key == "clkq_rise" and x.site == cq.site)
    assert again.text == "364.8" and again.value == pytest.approx(2 * cq.value)
    assert F.half_unit(cq) == pytest.approx(0.05e-12) and F.half_unit(t0) == pytest.approx(0.005e-10)
    assert F.half_unit(s) == pytest.approx(0.05)


def test_report_mtbf_follows_from_its_own_inputs():
    """The formula as the report states it, on the frozen report's printed inputs."""
    got = {s.key: s for s in F.report_figures(frozen_report(), "irqsync_dff_x1")
           if s.corner == "typ" and s.site == "quantity table"}
    v = lambda k: got[k].value   # noqa: E731
    for n in (2, 3):
        m = F.mtbf(v("tau"), v("T0"), n, max(v("setup_rise"), v("setup_fall")), max(v("clkq_rise"), v("clkq_fall")))
        assert math.log10(m / F.YEAR) == pytest.approx(math.log10(v(f"mtbf{n}") / F.YEAR), abs=0.1)


# ----------------------------------------------------------------------------- fit (frozen curves)
def test_fit_recovers_a_straight_line_and_leaves_the_bend_out():
    offs = np.array(F.TAU_OFFSETS)
    cq = -1e-9 - 44e-12 * np.log(offs)
    r = F.fit_tau(offs, cq)
    assert r["tau"] == pytest.approx(44e-12, rel=1e-9) and r["n_fit"] == 19
    assert r["T0"] == pytest.approx(2 * math.exp(-1e-9 / 44e-12), rel=1e-6)
    bent = np.where(offs > 1e-12, cq[12] + 0.3 * (cq - cq[12]), cq)      # settles past 1e-12 s
    r = F.fit_tau(offs, bent)
    assert r["fit_upto"] == pytest.approx(offs[12], rel=1e-9) and r["tau"] == pytest.approx(44e-12, rel=1e-3)


def test_fit_takes_the_smallest_offsets_among_equal_runs():
    x = np.arange(10.0)
    y = np.where(x < 5, -2 * x, -10 - 1 * (x - 5)) * 1e-12        # two straight runs of 5
    y[5] += 3e-12
    assert F.linear_region(x, y) == (0, 5)


def test_balance_bracket_decides_the_fit_window():
    """The measured curves of irqsync_dff_x1 (typ, D rise): with the balance bisected to 1e-17 s
    (bracket 9e-18 s) the smallest offsets are long by up to 4 ps and the longest straight run
    moves to 1e-14 .. 1e-12 s (tau 40.6 ps); bisected to 1e-18 s the fit takes 1e-16 .. 1e-14 s
    (44.4 ps, the report's window). Why BALANCE_TOL is 1e-18 s."""
    c = json.loads((CASES / "figures_tau_curves.json").read_text())
    coarse = F.fit_tau(c["offsets"], c["rise_bracket_9e-18"]["clkq"])
    fine = F.fit_tau(c["offsets"], c["rise"]["clkq"])
    assert coarse["fit_from"] == pytest.approx(1e-14, rel=1e-6) and coarse["tau"] == pytest.approx(40.6e-12, rel=0.01)
    assert fine["fit_from"] == pytest.approx(1e-16, rel=1e-6) and fine["tau"] == pytest.approx(44.4e-12, rel=0.01)
    assert c["rise"]["bracket"] <= F.BALANCE_TOL < c["rise_bracket_9e-18"]["bracket"]


# ----------------------------------------------------------------------------- cell model, stimulus, decks
def test_chains_from_liberty():
    def chain(cell):
        return F.chain_at(cell, CORNER, Path("unused.spice"))
    dff, s2, rst, kit = map(chain, ("irqsync_dff_x1", "irqsync_sync2r_x1", "irqsync_rstsync2_h", "sg13g2_dfrbp_1"))
    assert (dff.stages, dff.data, dff.out, dff.is_flop) == (1, "D", "Q", True)
    assert (s2.stages, s2.async_pin, s2.async_active, s2.reset_value) == (2, "RESET_B", 0, 1 - 1)
    assert (rst.stages, rst.data, rst.tied, rst.out, rst.reset_value) == (2, None, 0, "RST_SYNC", 1)
    assert rst.level(False) == 0.0 and rst.level(True) == rst.vdd         # RST: active high
    assert (kit.out, kit.open_pins, kit.is_flop) == ("Q", ("Q_N",), True)
    for cell in ("irqsync_togglesync", "irqsync_reqack_ack"):
        with pytest.raises(ValueError, match="not a plain chain"):
            chain(cell)


def test_clock_edges_cross_the_threshold_on_time():
    ch = F.chain_at("irqsync_dff_x1", CORNER, Path("unused.spice"))
    full = F.full_ramp(ch.thresholds)
    assert full == pytest.approx(F.SLEW / 0.6)
    clk = F.clocked(ch, 3, 1.5e-9, {"D": 1}).sources(ch.vdd, ch.thresholds)
    pts = clk["CLK"]
    ups = [(a, b) for a, b in zip(pts, pts[1:]) if b[1] > a[1]]
    assert [0.5 * (a[0] + b[0]) for a, b in ups] == pytest.approx([F.at(k, 1.5e-9) for k in range(3)])
    assert pts[-1][1] == ch.vdd and clk["D"] == ch.vdd     # CLK stays high after the last edge


def test_deck_keeps_every_digit_of_the_data_edge(store):
    require("magic")
    ch = F.chain_at("irqsync_dff_x1", CORNER, extracted(store, "irqsync_dff_x1"))
    a, b = (F.Capture(ch, 1).deck(17.36e-12 + d) for d in (0.0, 1e-18))
    ta, tb = (F.exact_sources(F.XS.render(d), d) for d in (a, b))
    assert ta != tb and ta.count("\n") == F.XS.render(a).count("\n")
    vd = re.search(r"^VD D 0 PWL\((.*)\)$", tb, re.M).group(1).split()
    assert float(vd[2]) == pytest.approx(2e-9 - 17.36e-12 - 1e-18 - F.full_ramp(ch.thresholds) / 2, abs=1e-21)


def test_synchronisers_and_the_scores_draw():
    cells = F.synchronisers((ROOT / "reports" / "performance.md").read_text(), CORNER)
    assert "irqsync_sync2r_x1" in cells and "irqsync_dff_x1" not in cells
    assert F.draw("abc", cells) == F.draw("abc", cells) and F.draw("abc", cells) in cells


def test_no_code_from_the_characterisation():
    src = (ROOT / "irqsync_xbench" / "figures.py").read_text()
    assert not re.search(r"^\s*(from|import)\s+irqsync\.(char|views)\b", src, re.M)


# ----------------------------------------------------------------------------- live: the independent bench
TEXT = F.REPORT.read_text()
FIXED = F.fixed_cells(TEXT, CORNER)          # the flop, every synchroniser, the flop's x2, the kit flop
FLOP, KIT = F.report_pair(TEXT)
PROBES = F.stage_probes(TEXT, CORNER)        # synchronisers whose stage-1 tau the report shows
# ngspice runs per cell, counted (never timed): the flop 180 (56 per tau edge, 21 + 12 max toggle,
# 15 per setup edge), the kit flop 134, a chain with its setup bracketed 11 (2 clock-to-Q, 2 per
# setup edge and its settled run, 3 energy); a synchroniser with its stage-1 tau that and 2 tau edges
RUN_BUDGET = {FLOP: 200, KIT: 150}
CHAIN_BUDGET = 15
STAGE_BUDGET = CHAIN_BUDGET + 2 * 60


def keys_of(cell: str) -> list[str]:
    """The figure keys the bench measures on CELL (figures.figure_jobs; nothing is run)."""
    return list(F.figure_jobs(F.chain_at(cell, CORNER, Path("unused.spice"), PROBES.get(cell)), None, FIXED[cell]))


KEYS = {c: keys_of(c) for c in FIXED}


def shown_values(cell: str) -> dict:
    return {s.key: s.value for s in reversed(F.shown_figures(TEXT, cell, CORNER, F.datasheet_text(cell)))}


def one_figure(cell: str, key: str, store) -> dict:
    """One figure of CELL measured once per run, on the run's one extraction of the cell:
    {"value", "runs", "seconds", "by_figure"}. Whichever worker asks first measures it."""
    def make(folder):
        require("ngspice")
        require("magic")
        ch = F.chain_at(cell, CORNER, extracted(store, cell), PROBES.get(cell))
        runner = F.Runner(folder / "runs")
        fn, *args = F.figure_jobs(ch, runner, FIXED[cell], shown_values(cell))[key]
        value = fn(*args)
        return {"value": value, "runs": runner.runs, "seconds": round(runner.seconds, 1), "by_figure": runner.by_figure}
    return store.once(f"figures/{CORNER}/{cell}/{key}", make)


def measured(cell: str, store) -> dict:
    """CELL's independent figures (figures.figures_of) and their cost, from its figures of the run."""
    got = {k: one_figure(cell, k, store) for k in KEYS[cell]}
    is_flop = F.chain_at(cell, CORNER, Path("unused.spice")).is_flop
    parts = FIXED[cell] or (F.FLOP_PARTS if is_flop else F.CHAIN_PARTS)
    by_figure: dict = {}
    for g in got.values():
        for k, n in g["by_figure"].items():
            by_figure[k] = by_figure.get(k, 0) + n
    cost = {"runs": sum(g["runs"] for g in got.values()), "seconds": round(sum(g["seconds"] for g in got.values()), 1),
            "by_figure": by_figure}
    print(f"[figures] {cell}: {cost['runs']} ngspice runs, {cost['seconds']} s {by_figure}")
    return {**F.figures_of({k: g["value"] for k, g in got.items()}, parts), "cost": cost}


@pytest.mark.parametrize("cell,key", [(c, k) for c in FIXED for k in KEYS[c]], ids=[f"{c}-{k}" for c in FIXED for k in KEYS[c]])
def test_figure_is_measured(cell, key, store):
    """Each figure of the fixed list is its own piece of work (a tau edge of the flop is 56 runs),
    so the workers share them; the checks below judge them."""
    r = one_figure(cell, key, store)
    v = r["value"]
    print(cell, key, r["runs"], "runs", v if not isinstance(v, dict) else {k: v[k] for k in ("tau", "T0")})
    assert r["runs"] >= 1
    assert (v["tau"] > 0 and v["T0"] > 0) if isinstance(v, dict) else v is not None


def figure_label(v) -> str:
    """How reports/not_met.md names a shown figure: `key [site]` (e.g. `T0 [datasheet]`)."""
    return f"{v.shown.key} [{v.shown.site}]"


def off_the_list(verdicts, notmet: str) -> tuple[list[str], list[str]]:
    """(failing verdicts that reports/not_met.md does not list, passing ones it still lists): a
    figure the independent bench does not reproduce is a listed miss ("independent bench" row
    naming the cell, the corner and the figure's label in backquotes), never a silent one."""
    listed = lambda v: X.listed(notmet, v.shown.cell, v.shown.corner, figure_label(v))   # noqa: E731
    return ([v.line() for v in verdicts if not v.ok and not listed(v)],
            [v.line() for v in verdicts if v.ok and listed(v)])


def verdicts_of(cell: str, m: dict) -> list:
    return F.judge(F.shown_figures(TEXT, cell, CORNER, F.datasheet_text(cell)), m)


def cell_params(cells) -> list:
    return [pytest.param(c, id=c) for c in cells]


def test_fixed_list_holds_the_flop_every_synchroniser_and_the_kit_flop():
    assert list(FIXED)[0] == FLOP and list(FIXED)[-1] == KIT
    assert set(F.synchronisers(TEXT, CORNER)) < set(FIXED)
    assert FIXED == F.fixed_cells(TEXT, CORNER)


@pytest.mark.reads_parts
@pytest.mark.parametrize("cell", cell_params(FIXED))
def test_figures_match_the_committed_report(cell, store):
    m = measured(cell, store)
    verdicts = verdicts_of(cell, m)
    ratios = [s for s in F.report_ratios(TEXT) if s.corner == CORNER and s.cell == cell]
    if ratios:
        verdicts += F.judge_ratios(ratios, m, measured(KIT, store))
    for v in verdicts:
        print(v.line())
    unlisted, stale = off_the_list(verdicts, NOT_MET.read_text())
    assert not unlisted, "not in reports/not_met.md:\n" + "\n".join(unlisted)
    assert not stale, "met again, its row in reports/not_met.md is stale:\n" + "\n".join(stale)
    judged = {v.shown.key for v in verdicts}
    if cell == FLOP:
        want = {"clkq_rise", "clkq_fall", "setup_rise", "setup_fall", "max_toggle", "max_toggle_cycled", "tau",
                "tau_rise", "tau_fall", "T0", "mtbf2", "mtbf3", "energy_static", "energy_toggling",
                "T0_rise", "T0_fall", "balance_rise", "balance_fall", "tau_ratio", "max_toggle_ratio"}
    elif cell == KIT:
        want = {"tau", "tau_rise", "tau_fall", "T0", "max_toggle"}
    else:
        want = {"energy_static"} | ({"clkq_rise", "clkq_fall", "setup_rise", "setup_fall", "energy_toggling"}
                                    if "setup_rise" in m else {"clkq_rise" if "clkq_rise" in m else "clkq_fall"})
        if cell in PROBES:
            want |= {"tau", "tau_rise", "tau_fall", "T0", "mtbf2", "tau_ratio"}
    assert want <= judged, want - judged


def test_a_figure_miss_must_be_listed_and_a_met_one_unlisted():
    """off_the_list on two verdicts, one failing and one passing: unlisted, the failing one is
    named; listed (its cell, corner and label), nothing; a row for the passing one is stale; a row
    for another corner or another figure lists nothing."""
    shown = lambda key: F.Shown(cell="irqsync_x", corner="typ", key=key, site="datasheet", value=1.0,   # noqa: E731
                                text="1.0", unit=1.0, line=0, start=0, end=0)
    bad, good = F.Verdict(shown("T0"), 2.0, False, "limit"), F.Verdict(shown("tau"), 1.0, True, "limit")
    head = "| figure or gate | cell(s) | corner / condition | measured | target | how | issue |\n|---|---|---|---|---|---|---|\n"
    row = lambda corner, label: f"| independent bench: reported figure | irqsync_x | {corner} | `{label}` | - | - | 37 |\n"   # noqa: E731
    assert off_the_list([bad, good], head) == ([bad.line()], [])
    assert off_the_list([bad, good], head + row("typ", "T0 [datasheet]")) == ([], [])
    assert off_the_list([bad, good], head + row("typ", "T0 [datasheet]") + row("typ", "tau [datasheet]")) == ([], [good.line()])
    assert off_the_list([bad, good], head + row("slow", "T0 [datasheet]")) == ([bad.line()], [])
    assert off_the_list([bad, good], head + row("typ", "T0_rise [datasheet]")) == ([bad.line()], [])


@pytest.mark.reads_parts
@pytest.mark.parametrize("cell", cell_params(FIXED))
def test_run_count_within_budget(cell, store):
    cost = measured(cell, store)["cost"]
    print(cell, cost)
    assert cost["runs"] <= RUN_BUDGET.get(cell, STAGE_BUDGET if cell in PROBES else CHAIN_BUDGET), \
        f"{cell}: {cost['runs']} ngspice runs"


# damages that cannot move their number past twice its limit, and why (the test lists them; each
# is a row of reports/not_met.md)
UNRESOLVABLE = {
    "x0.5": ("setup",),            # a setup under 14 ps halved moves less than 2 x 3.5 ps
    "x2": ("setup",),              # ... under 7 ps doubled
    "swapped": ("tau", "T0", "max_toggle", "clkq"),   # the flop's and irqsync_sync2r_x1's two D edges
    #   lie close in tau; the flop's held and cycled max toggle 2.9 % apart (2.435 / 2.506 GHz at typ);
    #   irqsync_sync2r_x1's clock-to-Q rise and fall, balanced by its output inverter's ratio, 2.7 %
    #   apart (169.8 / 174.4 ps at typ: a swap moves 1.8 limits)
    "better edge": ("tau",),        # ... so the better one is the worse to 0.05 %
}
KINDS = ["x2", "x0.5", "swapped", "better edge"]


@pytest.mark.reads_parts
@pytest.mark.parametrize("cell,kind", [pytest.param(c, k, id=f"{c}-{k}") for c in FIXED for k in KINDS])
def test_damaged_report_fails(cell, kind, store):
    """Every damage of the report or the cell's datasheet that moves a shown number by more than
    twice its limit (it must fail if the undamaged one passes) makes the check fail. Smaller ones
    are listed; only the families in UNRESOLVABLE may have them."""
    m = measured(cell, store)
    missed, small, judged, off = [], [], [], []
    failing = lambda vs: {(v.shown.key, v.shown.site) for v in vs if not v.ok}   # noqa: E731
    ds = F.datasheet_text(cell)
    before = failing(F.judge(F.shown_figures(TEXT, cell, CORNER, ds), m))   # caught: a new failure
    for d, verdicts in FT.damaged_checks(TEXT, cell, CORNER, m, ds):
        if d.kind != kind:
            continue
        if d.moved <= 2:
            small.append(f"{d.name} moves {d.moved:.2f} limits")
            continue
        if (d.shown.key, d.shown.site) in before:     # off already: test_figures_match_... fails
            off.append(d.name)
            continue
        judged.append(d.name)
        if failing(verdicts) <= before:
            missed.append(d.name)
    print(f"{cell} {kind}: {len(judged)} damaged copies judged; below resolution: {small}; off undamaged: {off}")
    assert not missed, f"damage not caught: {missed}"
    assert all(F.family(x.split()[1]) in UNRESOLVABLE[kind] for x in small), small
    if kind == "better edge" and cell == KIT:      # the kit flop's edges differ by 9 %: its damage is judged
        assert judged, judged


@pytest.mark.reads_parts
@pytest.mark.parametrize("cell", cell_params([FLOP, *PROBES]))
def test_damaged_ratio_fails(cell, store):
    """The flop's targets-table ratios and each synchroniser's stage-tau ratio: the undamaged ones
    pass, each damaged copy fails."""
    ours, kit = measured(cell, store), measured(KIT, store)
    shown = [s for s in F.report_ratios(TEXT) if s.corner == CORNER and s.cell == cell]
    assert shown and all(v.ok for v in F.judge_ratios(shown, ours, kit))
    for d in FT.damages(TEXT, shown, ours):
        again = [s for s in F.report_ratios(d.text) if s.corner == CORNER and s.cell == cell]
        assert not all(v.ok for v in F.judge_ratios(again, ours, kit)), d.name


@pytest.mark.reads_parts
@pytest.mark.parametrize("key", ["clkq_rise", "setup_fall", "max_toggle", "energy_static", "tau_rise"])
def test_tolerance_edges_both_sides(key, store):
    """A shown value just inside the limit passes and just past it fails, above and below the
    independent value (the comparison itself, on this run's measured values of the flop)."""
    ours = measured(FLOP, store)
    mine = ours[key]["tau"] if isinstance(ours[key], dict) else ours[key]
    lim = F.TOLERANCES[F.family(key)].limit(mine)
    for side in (1, -1):
        for frac, ok in ((0.99, True), (1.01, False)):
            s = F.Shown(key, mine + side * frac * lim, "c", CORNER, "synthetic", 0, 0, 0, "0", 1.0)
            assert F.simple(s, mine).ok is ok, (key, side, frac)


@pytest.mark.reads_parts
def test_t0_edges_both_sides(store):
    """T0 is judged by the clock-to-Q it predicts at the fit window's centre: 0.99 / 1.01 of the
    3 ps limit either way."""
    rec = measured(FLOP, store)["tau_rise"]
    d = F.fit_centre(rec)
    for side in (1, -1):
        for frac, ok in ((0.99, True), (1.01, False)):
            shift = side * frac * F.TOLERANCES["T0"].abs         # clock-to-Q at d moves by shift
            T0 = rec["T0"] * math.exp(shift / rec["tau"])
            assert F.t0_matches(rec["tau"], T0, rec) is ok
