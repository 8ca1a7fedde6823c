"""The bank's Liberty (irqsync.macro.liberty, irqsync.macro.power): area, leakage and internal power.

Every expectation is computed here, from the LEF and the leaf Liberty, not by the module under
test: area = the LEF SIZE; leakage = the leaves' cell_leakage_power x instance count; power =
OpenSTA report_power of a small design around the bank (a clock and set_power_activity), against
the sum over the leaf Liberty for the same activity, the rules of the README's Liberty paragraph
(mean over `when` states; RST_B carries the reset path). Each check also fails on a damaged model
(and on a value just past its limit) and passes just inside it. Banks are built with fresh leaf
GDS into tmp folders; nothing committed is written.
"""
from __future__ import annotations

import json
import re
import shutil
import subprocess
from decimal import Decimal
from pathlib import Path

import numpy as np
import pytest
from conftest import require

from irqsync.macro import Spec, build, liberty
from irqsync.macro.leaf import CDL_DIR, Leaves
from irqsync.views.datasheet import parse_liberty
from planted import liberty_file

CORNERS = ("typ", "slow", "fast")
PREFIX = {"": 1.0, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}
BANKS = [(2, 2, "low"), (2, 2, "high"), (64, 2, "low")]      # 64x2 low: the default `make macro`
RTOL_LEAK = 1e-9            # the model writes leakage with 10 significant digits
RTOL_POWER = 1e-5           # tables with 6, OpenSTA computes in single precision
# The design's activity: clock period and transitions (ns), output load (pF), densities (1/ns).
ACT = {"period": 10.0, "clk_slew": 0.05, "in_slew": 0.07, "load": 0.008,
       "D": 0.02, "RST_B": 0.004, "Q": 0.03}


@pytest.fixture(scope="module")
def banks(tmp_path_factory) -> dict[tuple, dict]:
    """{(channels, depth, reset): build() files} with every corner's Liberty."""
    leaves = Leaves(tmp_path_factory.mktemp("gds"), CDL_DIR, build_missing=True)
    out = {}
    for b in BANKS:
        files = build(*b, out=tmp_path_factory.mktemp("bank"), leaves=leaves, liberty=True)
        assert not files["lib_missing"], files["lib_missing"]
        out[b] = files
    return out


cell_text = liberty_file.braced_group      # the brace-matched group at the first match of a regex


# ------------------------------------------------------------------------------------ area

def lef_area(lef: str) -> Decimal:
    w, h = re.search(r"SIZE\s+([0-9.]+)\s+BY\s+([0-9.]+)\s*;", lef).groups()
    return Decimal(w) * Decimal(h)


def lib_area(lib: str) -> Decimal:
    return Decimal(re.search(r'cell\s*\("?\w+"?\)\s*\{\s*area\s*:\s*([0-9.]+)\s*;', lib).group(1))


def area_error(lib: str, lef: str) -> str | None:
    """None if the model's area is exactly the LEF's width x height."""
    got, want = lib_area(lib), lef_area(lef)
    return None if got == want else f"area {got} != LEF SIZE {want}"


def leaves_area(spec: Spec, corner: str) -> Decimal:
    """What OpenSTA alone writes: the leaf cells' areas summed (no taps, columns, fill)."""
    return spec.channels * sum(Decimal(leaf(c, corner)[1]["attrs"]["area"])
                               for c in (spec.rstsync_cell, spec.sync_cell))


@pytest.mark.parametrize("corner", CORNERS)
@pytest.mark.parametrize("bank", BANKS, ids=lambda b: "%dx%d%s" % b)
def test_area_is_the_lef_size(bank, corner, banks):
    f = banks[bank]
    lib, lef = f[f"lib_{corner}"].read_text(), f["lef"].read_text()
    assert area_error(lib, lef) is None, area_error(lib, lef)
    assert lef_area(lef) > leaves_area(Spec.make(*bank), corner)     # taps, columns, trunk: more


@pytest.mark.parametrize("damage", ["leaves_sum", "one_digit_more"])
def test_area_check_fails_on_a_damaged_model(damage, banks):
    f, spec = banks[BANKS[-1]], Spec.make(*BANKS[-1])
    lib, lef = f["lib_typ"].read_text(), f["lef"].read_text()
    bad = leaves_area(spec, "typ") if damage == "leaves_sum" else lef_area(lef) + Decimal("0.0001")
    damaged = liberty_file.set_area(lib, bad)
    assert area_error(damaged, lef) is not None


def test_area_default_bank_is_the_committed_lef(banks):
    """The 64x2 low model's area is the committed macro/irqsync_bank_64x2l.lef's SIZE."""
    committed = (CDL_DIR.parent / "macro" / "irqsync_bank_64x2l.lef").read_text()
    assert area_error(banks[(64, 2, "low")]["lib_typ"].read_text(), committed) is None


# ------------------------------------------------------------------------------------ leaf Liberty, read here

def read_cell(path: Path, cell: str) -> tuple[dict, dict]:
    """(library group, cell group) of a Liberty file."""
    lib = parse_liberty(Path(path).read_text())
    return lib, next(g for g in lib["groups"] if g["type"] == "cell" and g["args"] == [cell])


def leaf(cell: str, corner: str) -> tuple[dict, dict]:
    return read_cell(liberty.leaf_lib(cell, corner), cell)


def si(text: str) -> float:
    """'1pW', '1V', '1ns', '1pf' -> SI value."""
    m = re.fullmatch(r"([0-9.]+)\s*([fpnum]?)[a-zA-Z]", text.strip())
    return float(m.group(1)) * PREFIX[m.group(2).lower()]


def energy_unit(lib: dict) -> float:
    """Joules of one Liberty energy unit: voltage_unit x capacitive_load_unit."""
    return si(lib["attrs"]["voltage_unit"]) * si("".join(lib["attrs"]["capacitive_load_unit"]))


def pin(cell: dict, name: str) -> dict:
    return next(g for g in cell["groups"] if g["type"] == "pin" and g["args"] == [name])


def floats(vals: list[str]) -> list[float]:
    return [float(x) for v in vals for x in v.replace(",", " ").split()]


def lookup(lib: dict, table: dict, slew: float, load: float) -> float:
    """A power table at (input transition, output load), bilinear between its points; the
    test's points must lie inside every table (np.interp does not extrapolate)."""
    tmpl = next((g["attrs"] for g in lib["groups"]
                 if g["type"].endswith("template") and g["args"] == table["args"]), {})
    at = {"input_transition_time": slew, "total_output_net_capacitance": load}
    axes = [(at[tmpl[f"variable_{n}"]], floats(table["attrs"].get(f"index_{n}") or tmpl[f"index_{n}"]))
            for n in (1, 2) if f"variable_{n}" in tmpl]
    vals = np.array(floats(table["attrs"]["values"])).reshape([len(xs) for _, xs in axes] or [1])
    for x, xs in axes:
        assert xs[0] <= x <= xs[-1], f"test point {x} outside the leaf table {xs}"
    if not axes:
        return float(vals[0])
    if len(axes) == 2:
        vals = np.array([np.interp(axes[1][0], axes[1][1], row) for row in vals])
    return float(np.interp(axes[0][0], axes[0][1], vals))


def energy(lf: tuple, pin_name: str, rel: str | None, edge: str, slew: float, load: float = 0.0) -> float:
    """A leaf pin's energy of one edge (J): the mean over its `when` states if it has any (the
    default group without `when` left out), else its groups summed; 0 if it has none."""
    lib, cell = lf
    groups = [g for g in pin(cell, pin_name)["groups"]
              if g["type"] == "internal_power" and g["attrs"].get("related_pin") == rel]
    whens = [g for g in groups if "when" in g["attrs"]]
    tables = [t for g in (whens or groups) for t in g["groups"] if t["type"] == edge]
    total = sum(lookup(lib, t, slew, load) for t in tables)
    return total / (len(whens) or 1) * energy_unit(lib)


def smallest_load(lf: tuple, pin_name: str, rel: str) -> float:
    lib, cell = lf
    g = next(g for g in pin(cell, pin_name)["groups"]
             if g["type"] == "internal_power" and g["attrs"].get("related_pin") == rel)
    return min(floats(next(t for t in g["groups"] if t["attrs"].get("index_2"))["attrs"]["index_2"]))


def leaf_leakage_w(cell: str, corner: str) -> float:
    lib, c = leaf(cell, corner)
    return float(c["attrs"]["cell_leakage_power"]) * si(lib["attrs"]["leakage_power_unit"])


def leakage_w(spec: Spec, corner: str) -> float:
    """The leaves' cell_leakage_power (W) summed over the bank's leaf instances."""
    return spec.channels * sum(leaf_leakage_w(c, corner) for c in (spec.rstsync_cell, spec.sync_cell))


def both(f) -> float:
    """OpenSTA's per-toggle energy of a pin: the mean of its rise and fall energy."""
    return (f("rise_power") + f("fall_power")) / 2


def expected(spec: Spec, corner: str, act: dict = ACT, cells=None) -> dict[str, float]:
    """The bank's internal, switching and leakage power (W) for the activity, from the leaf Liberty."""
    rst, syn = cells or (leaf(spec.rstsync_cell, corner), leaf(spec.sync_cell, corner))
    n, sc, si_, c = spec.channels, act["clk_slew"], act["in_slew"], act["load"]
    rpin = spec.sync_reset_pin
    c_rs = float(pin(syn[1], rpin)["attrs"]["capacitance"])
    q_assert = "fall_power" if spec.reset == "low" else "rise_power"
    clk = n * both(lambda e: energy(rst, "CLK", None, e, sc) + energy(syn, "CLK", None, e, sc))
    q = both(lambda e: energy(syn, "Q", "CLK", e, sc, c))
    d = both(lambda e: energy(syn, "D", None, e, si_))
    inputs = {e: energy(rst, "RST_B", None, e, si_) + energy(syn, rpin, None, e, si_)
              for e in ("rise_power", "fall_power")}
    assert_ = (energy(rst, "RST_SYNC_B", "RST_B", "fall_power", si_, c_rs)
               + energy(syn, "Q", rpin, q_assert, si_, smallest_load(syn, "Q", rpin)))
    release = energy(rst, "RST_SYNC_B", "CLK", "rise_power", si_, c_rs)
    rst_b = n * (assert_ + release + inputs["rise_power"] + inputs["fall_power"]) / 2
    per_s = 1e9                                        # densities are per ns
    volt = float(next(g for g in syn[0]["groups"] if g["type"] == "operating_conditions")["attrs"]["voltage"])
    internal = 2 / act["period"] * clk + n * act["Q"] * q + n * act["D"] * d + act["RST_B"] * rst_b
    return {"internal": per_s * internal,
            "switching": per_s * n * act["Q"] * 0.5 * c * 1e-12 * volt ** 2,
            "leakage": leakage_w(spec, corner)}


# ------------------------------------------------------------------------------------ leakage

def lib_leakage_unit(lib: str) -> float:
    return si(re.search(r"leakage_power_unit\s*:\s*\"?([^;\"]+)", lib).group(1))


def leakage_error(lib: str, want_w: float, rtol: float = RTOL_LEAK) -> str | None:
    got = float(re.search(r"cell_leakage_power\s*:\s*([0-9.eE+-]+)", lib).group(1)) * lib_leakage_unit(lib)
    return None if abs(got - want_w) <= rtol * want_w else f"leakage {got} W != {want_w} W"


@pytest.mark.parametrize("corner", CORNERS)
@pytest.mark.parametrize("bank", BANKS, ids=lambda b: "%dx%d%s" % b)
def test_leakage_is_the_leaves_sum(bank, corner, banks):
    err = leakage_error(banks[bank][f"lib_{corner}"].read_text(), leakage_w(Spec.make(*bank), corner))
    assert err is None, err


@pytest.mark.parametrize("scale,ok", [(1 + RTOL_LEAK / 2, True), (1 + 2 * RTOL_LEAK, False),
                                      ("one_leaf", False)])
def test_leakage_check_limits(scale, ok, banks):
    """Just inside the tolerance passes; just past it, or a model one leaf short, fails."""
    spec = Spec.make(*BANKS[0])
    lib = banks[BANKS[0]]["lib_typ"].read_text()
    want = leakage_w(spec, "typ")
    if scale == "one_leaf":
        short = (want - leaf_leakage_w(spec.sync_cell, "typ")) / lib_leakage_unit(lib)
        lib = liberty_file.set_leakage(lib, short)
    else:
        want *= scale
    assert (leakage_error(lib, want) is None) == ok


# ------------------------------------------------------------------------------------ report_power

def design(spec: Spec, lib: Path, wd: Path, act: dict = ACT) -> str:
    """OpenSTA script: the bank in a top module, a clock, transitions, loads and activities."""
    n = spec.channels
    (wd / "top.v").write_text("\n".join([
        "module top (clk, rst_n, d, q);", "  input clk, rst_n;", f"  input [{n - 1}:0] d;",
        f"  output [{n - 1}:0] q;", f"  {spec.name} u_bank (.CLK(clk), .{spec.reset_port}(rst_n), .D(d), .Q(q));",
        "endmodule"]) + "\n")
    return "\n".join([
        f"read_liberty {lib}", f"read_verilog {wd / 'top.v'}", "link_design top",
        f"create_clock -name clk -period {act['period']} [get_ports clk]",
        f"set_clock_transition {act['clk_slew']} [get_clocks clk]",
        f"set_input_transition {act['in_slew']} [get_ports {{rst_n d[*]}}]",
        f"set_load {act['load']} [get_ports {{q[*]}}]",
        f"set_power_activity -input_ports [get_ports {{d[*]}}] -density {act['D']} -duty 0.5",
        f"set_power_activity -input_ports [get_ports rst_n] -density {act['RST_B']} -duty 0.5",
        f"set_power_activity -pins [get_pins {{u_bank/Q[*]}}] -density {act['Q']} -duty 0.5",
        "report_power -instances [get_cells u_bank] -digits 8 -format json"]) + "\n"


def report_power(spec: Spec, lib: Path, wd: Path, act: dict = ACT) -> dict[str, float]:
    """OpenSTA's report_power of the bank instance: {internal, switching, leakage} in W."""
    sta = require("sta")
    wd.mkdir(parents=True, exist_ok=True)
    (wd / "p.tcl").write_text(design(spec, lib, wd, act))
    p = subprocess.run([sta, "-no_init", "-no_splash", "-exit", str(wd / "p.tcl")],
                       capture_output=True, text=True, timeout=300)
    assert p.returncode == 0 and "Warning" not in p.stdout + p.stderr, p.stdout + p.stderr
    return json.loads(p.stdout[p.stdout.index("["):p.stdout.rindex("]") + 1])[0]


def power_errors(got: dict, want: dict, rtol: float = RTOL_POWER) -> list[str]:
    return [f"{k}: report_power {got[k]:.8e} W, leaf sum {want[k]:.8e} W"
            for k in want if abs(got[k] - want[k]) > rtol * abs(want[k])]


@pytest.mark.parametrize("corner", CORNERS)
@pytest.mark.parametrize("bank", BANKS, ids=lambda b: "%dx%d%s" % b)
def test_report_power_is_the_leaf_sum(bank, corner, banks, tmp_path):
    spec = Spec.make(*bank)
    got = report_power(spec, banks[bank][f"lib_{corner}"], tmp_path)
    want = expected(spec, corner)
    assert got["internal"] > 0 and got["leakage"] > 0 and got["switching"] > 0, got
    assert not power_errors(got, want), power_errors(got, want)


@pytest.mark.parametrize("pin_name", ["CLK", "Q[0]", "RST_B"])
def test_report_power_check_fails_on_a_factor_2(pin_name, banks, tmp_path):
    """One pin's internal power doubled in the model: report_power no longer agrees."""
    spec = Spec.make(*BANKS[0])
    lib = tmp_path / "damaged.lib"
    lib.write_text(liberty_file.scale_pin_power(banks[BANKS[0]]["lib_typ"].read_text(), pin_name, 2.0))
    assert power_errors(report_power(spec, lib, tmp_path), expected(spec, "typ"))


@pytest.mark.parametrize("scale,ok", [(1 + RTOL_POWER / 2, True), (1 + 2 * RTOL_POWER, False)])
def test_power_check_limits(scale, ok):
    want = {"internal": 1.0e-5, "switching": 2.0e-7, "leakage": 3.0e-8}
    assert (not power_errors({k: v * scale for k, v in want.items()}, want)) == ok


# ------------------------------------------------------------------------------------ `when` states

WHEN_INDEX = {"irqsync_rstsync2_l": "0.03, 0.2, 0.5", "irqsync_sync2r_x1": "0.02, 0.1, 0.4"}


def when_states(text: str, cell: str, pins: list[str]) -> str:
    """A leaf Liberty whose CLK pin has one 1-D internal_power group (over input transition) per
    `when` state of `pins`, different per state, and a default group without `when` far off."""
    tmpl, index = f"clk_pwr_{cell}", WHEN_INDEX[cell]
    text = re.sub(r"(\n  cell \()", f"\n  power_lut_template ({tmpl}) {{\n    variable_1 : input_transition_time;"
                  f'\n    index_1 ("{index}");\n  }}\\1', text, count=1)
    clk = cell_text(text, r"pin \(CLK\)")
    old = clk[clk.index("internal_power"):clk.rindex("}")]
    states = [" & ".join(("" if (k >> j) & 1 else "!") + p for j, p in enumerate(pins))
              for k in range(2 ** len(pins))]

    def group(when: str, e: float) -> str:
        table = '{}_power ({}) {{ index_1 ("{}"); values ("{:.4g}, {:.4g}, {:.4g}"); }}'
        return "\n        ".join([f"internal_power () {{ {when}", table.format("rise", tmpl, index, e, 1.5 * e, 3 * e),
                                   table.format("fall", tmpl, index, 2 * e, 2.5 * e, 4 * e), "}"])
    new = "\n      ".join([group(f'when : "{w}";', 0.01 * (k + 1)) for k, w in enumerate(states)]
                          + [group("", 1.0)])
    return text.replace(clk, clk.replace(old, new + "\n    "))


def test_when_states_counted_as_their_mean(banks, tmp_path):
    """Leaf CLK pins with `when` states and 1-D tables on different index points (as the
    re-characterised leaves will have): report_power of the model is the mean over the states."""
    spec = Spec.make(*BANKS[0])
    f = banks[BANKS[0]]
    cells_dir = tmp_path / "cells"
    states = {spec.rstsync_cell: ["RST_B"], spec.sync_cell: ["D", spec.sync_reset_pin]}
    for cell, pins in states.items():
        src = liberty.leaf_lib(cell, "typ")
        dst = liberty.leaf_lib(cell, "typ", cells_dir)
        dst.parent.mkdir(parents=True)
        dst.write_text(when_states(src.read_text(), cell, pins))
    for ext in ("v", "lef"):
        shutil.copy(f[ext], tmp_path / f[ext].name)
    lib = liberty.write(spec, tmp_path / f["v"].name, tmp_path / "out", "typ", cells_dir)
    cells = tuple(read_cell(liberty.leaf_lib(c, "typ", cells_dir), c) for c in states)
    got = report_power(spec, lib, tmp_path / "sta")
    errors = power_errors(got, expected(spec, "typ", cells=cells))
    assert not errors, errors
