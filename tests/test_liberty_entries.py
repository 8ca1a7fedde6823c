"""The Liberty entries an independent bench found wrong (issue 14), each checked at its root:

- hold sense: a hold rise_constraint is measured with D *rising* after the clock edge;
- input capacitance: one method on every pin; on the kit's sg13g2_dfrbp_1 it reads what the kit
  Liberty says (README, Input capacitance);
- leakage: read when the cell has settled (a longer wait moves it by under 2 %), one value per
  pin state;
- internal power: the event energy, flat with the clock slew (0.4 ns row within 20 % of 0.1 ns);
- CLK pin power: its rise_power only on edges that switch no output (its `when`);
- async arcs: the worse of CLK high and CLK low.
"""
from __future__ import annotations

import itertools
import re
from pathlib import Path

import numpy as np
import pytest

from irqsync.char import bench as B
from irqsync.char import measure as M
from irqsync.char.pincap import kit_liberty_caps
from irqsync.char.run import flop_cells
from runstore import extracted
from irqsync.paths import ROOT
from irqsync.views.datasheet import parse_liberty

def clocked_libs() -> list[Path]:
    return sorted(p for c in flop_cells() for p in (ROOT / "cells" / c).glob(f"{c}__*.lib"))


def groups(g: dict, kind: str) -> list[dict]:
    return [h for h in g["groups"] if h["type"] == kind]


def cell_of(lib: Path) -> dict:
    (cell,) = groups(parse_liberty(lib.read_text()), "cell")
    return cell


def pin(cell: dict, name: str) -> dict:
    return next(p for p in groups(cell, "pin") if p["args"][0] == name)


def floats(s) -> list[float]:
    return [float(x) for x in " ".join(s if isinstance(s, list) else [s]).replace(",", " ").split()]


# ------------------------------------------------------------------ hold sense
def d_edges_after(deck: B.Deck, t_edge: float) -> list[tuple[float, str]]:
    """(t50, 'rise'/'fall') of every D change after t_edge in a deck's D source."""
    pts = deck.sources["d"]
    out = []
    for (t0, v0), (t1, v1) in zip(pts, pts[1:]):
        if v1 != v0 and (t0 + t1) / 2 > t_edge:
            out.append(((t0 + t1) / 2, "rise" if v1 > v0 else "fall"))
    return out


@pytest.mark.parametrize("edge", ["rise", "fall"])
def test_hold_of_a_d_edge_moves_that_edge_after_the_clock(edge):
    """Liberty names a constraint by the constrained pin's edge: hold rise_constraint = D rising
    just after the clock edge, and the value D held before (0) must be the one captured."""
    cell = B.Cell("irqsync_dff_x1", "sch")
    v1 = M.captured_value("hold", edge)
    cap = M.data_capture(cell, "typ", v1)
    t_edge = cap.at(cap.E)
    (after,) = d_edges_after(cap.deck(hold=30e-12), t_edge)
    assert after == pytest.approx((t_edge + 30e-12, edge))
    assert v1 == (0 if edge == "rise" else 1)


@pytest.mark.parametrize("edge", ["rise", "fall"])
def test_setup_of_a_d_edge_moves_that_edge_before_the_clock(edge):
    cell = B.Cell("irqsync_dff_x1", "sch")
    cap = M.data_capture(cell, "typ", M.captured_value("setup", edge))
    t_edge = cap.at(cap.E)
    pts = cap.deck(setup=40e-12).sources["d"]
    last = [((a[0] + b[0]) / 2, "rise" if b[1] > a[1] else "fall") for a, b in zip(pts, pts[1:]) if a[1] != b[1]]
    assert last[-1] == pytest.approx((t_edge - 40e-12, edge))


def test_constraint_edges_follow_the_captured_value():
    """redge only captures a rising D (a pulse): setup rise protects the new 1, hold fall keeps it."""
    cell = B.Cell("irqsync_redge", "sch")
    assert M.constraint_edges(cell, "setup") == ("rise",)
    assert M.constraint_edges(cell, "hold") == ("fall",)


# ------------------------------------------------------------------ internal power flat with slew
FLAT = 0.20        # the 0.4 ns row of a flop within 20 % of its 0.1 ns row (README, Liberty: internal power)


def rows_apart(index: list[float], values: list[list[float]], lo=0.1, hi=0.4) -> float:
    """Largest relative step from the lo row to the hi row (over every column)."""
    i, j = index.index(lo), index.index(hi)
    return max(abs(b - a) / abs(a) for a, b in zip(values[i], values[j]))


def power_tables(lib: Path):
    """(label, index_1, rows) of every internal power table on a CLK arc or the CLK pin."""
    cell = cell_of(lib)
    for p in groups(cell, "pin"):
        for ip in groups(p, "internal_power"):
            if p["args"][0] != "CLK" and ip["attrs"].get("related_pin") != "CLK":
                continue
            for t in ip["groups"]:
                if "index_1" not in t["attrs"]:
                    continue        # the scalar 0 of a switching edge
                vals = [floats(r) for r in t["attrs"]["values"]] if isinstance(t["attrs"]["values"], list) \
                    else [floats(t["attrs"]["values"])]
                idx = floats(t["attrs"]["index_1"])
                rows = vals if len(vals) == len(idx) else [[v] for v in vals[0]]
                yield f"{p['args'][0]} {ip['attrs'].get('when', '')} {t['type']}", idx, rows


def clk_edge_energy(lib: Path, store, slew: float, activity: float) -> dict:
    """The CLK pin's group energies (pJ) of a Liberty's cell, simulated on a fresh extraction with
    ACTIVITY (s) of window after each edge's ramp instead of measure.EDGE_ACTIVITY."""
    name, corner = lib.stem.split("__")[0], next(k for k, v in B.LIB_CORNER.items() if lib.stem.endswith(v))
    arc = B.ARCS[name][0] if name in B.ARCS else None
    cell = B.Cell(name, arc=arc, netlist=extracted(store, name))
    with pytest.MonkeyPatch.context() as mp:
        mp.setattr(M, "EDGE_ACTIVITY", activity)
        e = M.clk_power(cell, corner, slew)
    return {k: v * 1e12 for k, v in e.items()}


@pytest.mark.parametrize("lib", clocked_libs(), ids=lambda p: p.name)
def test_internal_power_is_flat_with_the_clock_slew(lib, store):
    """Every CLK-related power table: the 0.4 ns row within 20 % of the 0.1 ns row, unless a
    measurement says otherwise: a CLK pin row that grows more (short-circuit current in the clock
    inverters of a slow ramp, irqsync_dff_x1 fast +21.5 %) must be re-simulated with three times
    the window after each edge and agree within 2 %, which a window that takes in another edge's
    energy (the old defect) would not."""
    tables = list(power_tables(lib))
    assert len(tables) >= 4, f"{lib.name}: expected CLK-pin and output-arc power tables"
    bad = [(label, idx, rows) for label, idx, rows in tables if rows_apart(idx, rows) > FLAT]
    arcs = [label for label, _, _ in bad if not label.startswith("CLK ")]
    assert not arcs, f"{lib.name}: 0.4 ns row more than {FLAT:.0%} off the 0.1 ns row: {arcs}"
    if bad:
        slew = 0.4e-9
        long = clk_edge_energy(lib, store, slew, 3 * M.EDGE_ACTIVITY)
        for label, idx, rows in bad:
            got = rows[idx.index(0.4)][0]
            edge = label.split()[-1].removesuffix("_power")
            want = long["fall_active" if edge == "fall" and " !(" in label else edge]
            assert got == pytest.approx(want, rel=0.02), (lib.name, label, got, want)


@pytest.mark.parametrize("factor,ok", [(1.21, False), (0.79, False), (1.19, True), (0.81, True)])
def test_flat_power_gate_at_its_limit(factor, ok):
    rows = [[1.0, 2.0], [1.0, 2.0], [factor, 2.0]]
    assert (rows_apart([0.02, 0.1, 0.4], rows) <= FLAT) is ok


# ------------------------------------------------------------------ CLK pin power and its when
def liberty_eval(expr: str, env: dict[str, int]) -> int:
    """A Liberty boolean expression (! & * | + ^, parentheses, names, 0 1): | + lowest, then ^,
    then & *, then prefix !."""
    toks = re.findall(r"[A-Za-z_]\w*|[01]|[!&*|+^()]", expr)
    pos = [0]

    def peek():
        return toks[pos[0]] if pos[0] < len(toks) else None

    def take():
        pos[0] += 1
        return toks[pos[0] - 1]

    def binary(sub, ops, f):
        v = sub()
        while peek() in ops:
            take()
            v = f(v, sub())
        return v

    def unary():
        t = take()
        if t == "!":
            return 1 - unary()
        if t == "(":
            v = either()
            assert take() == ")"
            return v
        return int(t) if t in "01" else env[t]

    both = lambda: binary(unary, ("&", "*"), lambda a, b: a & b)   # noqa: E731
    xor = lambda: binary(both, ("^",), lambda a, b: a ^ b)          # noqa: E731
    either = lambda: binary(xor, ("|", "+"), lambda a, b: a | b)    # noqa: E731
    v = either()
    assert pos[0] == len(toks), expr
    return v


def test_liberty_eval_precedence():
    env = {"A": 0, "B": 1, "C": 1}
    assert liberty_eval("!A&B", env) == 1 and liberty_eval("!(A&B)", env) == 1
    assert liberty_eval("A|B&C", env) == 1 and liberty_eval("B^C|A", env) == 0 and liberty_eval("!B|C", env) == 1


def liberty_model(cell: dict):
    """(next-state expressions per IQ, async expression or None, {output: function}) of a cell."""
    nxt, force = {}, None
    for ff in groups(cell, "ff"):
        a = ff["attrs"]
        nxt[ff["args"][0]] = a["next_state"]
        for k, v in (("clear", 0), ("preset", 1)):
            if k in a:
                force = (a[k], v)
    outs = {p["args"][0]: p["attrs"]["function"] for p in groups(cell, "pin")
            if p["attrs"].get("direction") == "output"}
    return nxt, force, outs


@pytest.mark.parametrize("lib", clocked_libs(), ids=lambda p: p.name)
def test_clk_rise_power_only_on_edges_that_switch_no_output(lib):
    """Over every stage and input state: the CLK pin's rise_power group applies (its when holds)
    exactly when a rising CLK edge leaves every output as it is (the output arcs hold the energy
    of the others); on the other edges its rise_power is 0 and its fall_power still counts."""
    cell = cell_of(lib)
    nxt, force, outs = liberty_model(cell)
    clk = groups(pin(cell, "CLK"), "internal_power")
    assert len(clk) == 2 and all("when" in g["attrs"] for g in clk), f"{lib.name}: CLK power without when"
    quiet = next(g for g in clk if floats(next(t for t in g["groups"] if t["type"] == "rise_power")["attrs"]["values"])[0] > 0)
    loud = next(g for g in clk if g is not quiet)
    assert floats(next(t for t in loud["groups"] if t["type"] == "rise_power")["attrs"]["values"]) == [0.0]
    assert any(t["type"] == "fall_power" for t in loud["groups"])
    exprs = list(nxt.values()) + list(outs.values()) + ([force[0]] if force else [])
    names = sorted(set(re.findall(r"[A-Za-z_]\w*", " ".join(exprs))) | set(nxt))
    for bits in itertools.product((0, 1), repeat=len(names)):
        env = dict(zip(names, bits))
        forced = force is not None and liberty_eval(force[0], env)
        after = dict(env, **({q: liberty_eval(e, env) for q, e in nxt.items()} if not forced else {}))
        same = all(liberty_eval(f, env) == liberty_eval(f, after) for f in outs.values())
        assert liberty_eval(quiet["attrs"]["when"], env) == int(same), (lib.name, env)
        assert liberty_eval(loud["attrs"]["when"], env) == int(not same), (lib.name, env)


def test_when_check_catches_a_when_without_the_stage_before():
    """A flop-style when (D against Q) on a 2-stage chain is wrong: the check must see it."""
    env = {"D": 1, "IQ1": 0, "IQ2": 0, "RESET_B": 1}
    after = dict(env, IQ1=1, IQ2=0)
    assert liberty_eval("IQ2", env) == liberty_eval("IQ2", after)          # Q does not switch...
    assert liberty_eval("!RESET_B|!((D)^(IQ2))", env) == 0               # ...but such a when says it does


# ------------------------------------------------------------------ leakage
def leak_groups(cell: dict) -> list[tuple[str, float]]:
    return [(g["attrs"]["when"], float(g["attrs"]["value"])) for g in groups(cell, "leakage_power")]


EXPECTED_STATES = {"irqsync_dff_x1": 8, "irqsync_sync2r_x1": 12, "irqsync_sync3s_x2": 12,
                   "irqsync_rstsync2_l": 6, "irqsync_rstsync3_h": 6, "irqsync_togglesync": 12}


@pytest.mark.parametrize("name,n", sorted(EXPECTED_STATES.items()))
def test_leakage_per_pin_state_and_its_mean(name, n):
    """Like the kit: one leakage_power per reachable combination of input levels and output value
    (a flop: CLK x D x Q; with an async pin, its asserted states force Q; a reset synchroniser has
    no D), and cell_leakage_power their mean."""
    for lib in sorted((ROOT / "cells" / name).glob(f"{name}__*.lib")):
        cell = cell_of(lib)
        states = leak_groups(cell)
        assert len(states) == n == len({w for w, _ in states}), (lib.name, [w for w, _ in states])
        assert float(cell["attrs"]["cell_leakage_power"]) == pytest.approx(np.mean([v for _, v in states]), rel=1e-5)


@pytest.fixture(scope="module")
def sync2r(store):
    return B.Cell("irqsync_sync2r_x1", netlist=extracted(store, "irqsync_sync2r_x1"))


SETTLE = 0.02      # a longer wait changes the settled leakage by under 2 % (README, Liberty: leakage)


@pytest.mark.parametrize("st", [M.State((1, 0), 1, 1), M.State((0, 0), 0, 1, True)], ids=["released", "reset"])
def test_leakage_is_read_settled(sync2r, st):
    """Twice the wait moves it by under 2 %; with reset released, 2.5 ns after the state is set
    (what the Liberty held before) is far off, so the comparison can fail."""
    a = M.leakage_state(sync2r, "typ", st)["power"]
    b = M.leakage_state(sync2r, "typ", st, wait=2 * M.LEAK_WAIT)["power"]
    assert abs(b - a) / b < SETTLE, (a, b)
    if not st.asserted:     # a cleared chain has nothing to settle; the released one does
        early = M.leakage_state(sync2r, "typ", st, wait=M.state_stimulus(sync2r, 1.2, st)[1] + 2.5e-9)["power"]
        assert abs(early - a) / a > SETTLE, (early, a)


# ------------------------------------------------------------------ async arc, worse of CLK high and low
def test_async_arc_is_the_worse_of_clk_high_and_low(store):
    """sync2s_x1 typ SET_B -> Q at 0.1 ns, 5 fF: the Liberty's value is the larger of the two
    simulated cases (they differ, so taking the smaller would be caught)."""
    name, corner = "irqsync_sync2s_x1", "typ"
    cell = B.Cell(name, netlist=extracted(store, name))
    hi, lo = (M.clear_arc(cell, corner, 0.1e-9, 0.005e-12, clk)["delay"] for clk in (1, 0))
    assert abs(hi - lo) / min(hi, lo) > 0.03, (hi, lo)
    out = pin(cell_of(ROOT / "cells" / name / f"{name}__{B.LIB_CORNER[corner]}.lib"), "Q")
    arc = next(t for t in groups(out, "timing") if t["attrs"]["related_pin"] == "SET_B")
    tab = next(t for t in arc["groups"] if t["type"] == "cell_rise")
    slews, loads = floats(tab["attrs"]["index_1"]), floats(tab["attrs"]["index_2"])
    lib = [floats(r) for r in tab["attrs"]["values"]][slews.index(0.1)][loads.index(0.005)] * 1e-9
    assert lib == pytest.approx(max(hi, lo), rel=0.01) and lib > min(hi, lo) * 1.02


# ------------------------------------------------------------------ input capacitance on the kit flop
@pytest.mark.parametrize("pin_name", ["CLK", "D", "RESET_B"])
def test_pin_capacitance_method_reads_the_kit_flop(pin_name):
    """The method (worst state, charge over the ramp) on the kit flop's own netlist lands within
    a factor 0.7..1.4 of the kit Liberty's capacitance: a factor-2 error in it would show."""
    cell = B.Cell("sg13g2_dfrbp_1", "sch")
    ours = M.pin_cap(cell, "typ", pin_name, 0.1e-9)
    kit = kit_liberty_caps("typ")[pin_name]["capacitance"]
    assert 0.7 < max(ours["rise"], ours["fall"]) / kit < 1.4, (pin_name, ours, kit)
