"""The independent bench validated on the kit's own flop: sg13g2_dfrbp_1 simulated by
irqsync_xbench against the kit Liberty's numbers, every entry type the kit gives the cell.

The fixture tests/cases/xbench/kit_sg13g2_dfrbp_1__<corner>.json holds, per chosen index point, the kit's
number and ours; irqsync_xbench/kit.py writes it (which points, which netlist, which energy
convention, and why), by

    python -m irqsync_xbench --kit [--corners typ slow fast]

This module only reads and judges it.

Tolerances (kit / ours) are looser than ours-vs-ours (compare.py): another netlist (no wiring C:
delays 1-9 % low, pin capacitance per the README 0.86-1.34x), another characteriser and its own
conventions (e.g. the async arcs: ours the worse of CLK high / low with D at its non-reset level,
the kit ~ the CLK-low, D-low case; constraints quantised by its search). Each band is still far
inside a factor 2, and no entry type may show a ratio near 2, near 0.5 or a flipped sign.
"""
from __future__ import annotations

import statistics

import pytest

from irqsync_xbench import liberty as L
from irqsync_xbench import kit
from irqsync_xbench.kit import CELL, chosen, kit_lib, simulate_point

# kit / ours bands per entry type: ratio window, or for entries that may sit near zero an absolute
# window |ours - kit| <= abs + rel * |kit| (SI units)
RATIO = {"delay": (0.80, 1.25), "transition": (0.70, 1.45), "min_pulse_width": (0.70, 1.30),
         "capacitance": (0.75, 1.60), "leakage_power": (0.50, 2.00), "cell_leakage_power": (0.50, 2.00),
         "output_power": (0.80, 1.55)}
ABSOLUTE = {"constraint": (25e-12, 0.25), "input_power": (3e-15, 0.35)}
# kit input-pin energy groups whose number follows the kit characteriser's sequence, not a settled
# state (measured here, typ, 18.6 ps): CLK falling with D = Q = 1 reads 20.7 fJ in the kit but
# 10.7 fJ with D = Q = 0 (ours 10.0 / 9.7: the circuit is symmetric there); CLK falling with D = 0,
# Q = 1 reads 40.4 fJ (ours 17.6); RESET_B falling with CLK = D = 1, Q = 0 reads 29.9 fJ, which is
# ours for the assertion that RESETS Q from 1 (30.0 fJ), not from Q = 0 (1.9 fJ)
KIT_HISTORY = {("CLK", "fall", "(D * RESET_B * Q * !Q_N)"), ("CLK", "fall", "(!D * RESET_B * Q * !Q_N)"),
               ("RESET_B", "fall", "(CLK * D * !Q * Q_N)")}
NEAR = ((1.8, 2.2), (0.45, 0.55))                     # a factor 2 either way


def entry_type(row: dict) -> str:
    if row["kind"] == "internal_power":
        return "output_power" if row["pin"] in ("Q", "Q_N") else "input_power"
    return row["kind"]


# ----------------------------------------------------------------------------- the tests

def fixture() -> dict:
    return kit.read()


def rows():
    for corner, block in fixture()["corners"].items():
        for r in block["rows"]:
            yield corner, r


def key(corner: str, r: dict) -> tuple:
    return (CELL, corner, r["kind"], r["pin"], r["related"], r["timing_type"], r["edge"], r["when"])


def test_fixture_covers_every_entry_type_of_the_kit_flop():
    block = fixture()["corners"]
    assert "typ" in block
    for corner in block:
        have = {(r["kind"], r["pin"], r["edge"] if r["kind"] != "internal_power" else r["pin"])
                for r in block[corner]["rows"]}
        want = {(p.kind, p.pin, p.edge if p.kind != "internal_power" else p.pin)
                for p in chosen(L.points(kit_lib(corner), CELL))}
        assert have == want, want ^ have
        kinds = {r["kind"] for r in block[corner]["rows"]}
        assert {"delay", "transition", "constraint", "min_pulse_width", "capacitance", "internal_power",
                "leakage_power", "cell_leakage_power"} <= kinds


def test_kit_values_are_the_kit_liberty_on_this_machine():
    for corner in fixture()["corners"]:
        pts = L.points(kit_lib(corner), CELL)
        for r in (r for c, r in rows() if c == corner):
            p = L.find(pts, key(corner, r), tuple(r["at"]))
            assert p is not None, r["label"]
            assert abs(p.value - r["kit"]) <= 1e-9 * abs(p.value) + 1e-30, (r["label"], p.value, r["kit"])


def within(r: dict) -> bool:
    t = entry_type(r)
    if t in ABSOLUTE:
        a, rel = ABSOLUTE[t]
        return abs(r["ours"] - r["kit"]) <= a + rel * abs(r["kit"])
    lo, hi = RATIO[t]
    return lo <= r["ratio"] <= hi


def test_each_ratio_is_inside_its_kit_tolerance():
    bad = [f"{c} {r['label']}: kit {r['kit']:.4g} ours {r['ours']:.4g}" for c, r in rows()
           if (r["pin"], r["edge"], r["when"]) not in KIT_HISTORY and not within(r)]
    assert not bad, "\n".join(bad)


def test_no_entry_type_is_off_by_a_factor_two_or_a_sign():
    by_type: dict[tuple, list[float]] = {}
    for c, r in rows():
        if (r["pin"], r["edge"], r["when"]) in KIT_HISTORY:
            continue
        floor = ABSOLUTE.get(entry_type(r), (0.0, 0.0))[0]
        if abs(r["kit"]) <= floor:                  # energies near zero: no ratio to speak of
            continue
        by_type.setdefault((c, entry_type(r)), []).append(r["ratio"])
    assert by_type
    for (c, t), ratios in by_type.items():
        assert all(x > 0 for x in ratios), (c, t, ratios)
        med = statistics.median(ratios)
        assert not any(lo <= med <= hi for lo, hi in NEAR), (c, t, med)
        assert 0.6 < med < 1.6, (c, t, med)


COST_CLASSES = {"arc": ("delay", "transition"), "pin": ("capacitance", "leakage_power"),
                "search": ("constraint", "min_pulse_width")}


def resimulated() -> list[tuple[str, dict]]:
    """The fixture rows simulated again, the same on every commit: at every corner the first row
    (in the fixture's order) of each cost class: an arc run, a pin / leakage run (input energies
    count as pin runs), a search."""
    out = []
    for corner in fixture()["corners"]:
        here = [r for c, r in rows() if c == corner]
        for name, kinds in COST_CLASSES.items():
            members = [r for r in here if r["kind"] in kinds or (name == "pin" and entry_type(r) == "input_power")]
            out.append((corner, members[0]))
    return out


def test_resimulated_rows_are_fixed_and_cover_each_class_and_corner():
    got = resimulated()
    assert got == resimulated() and len(got) == 3 * len(fixture()["corners"])
    assert {c for c, _ in got} == {"typ", "slow", "fast"}


@pytest.mark.parametrize("corner", ["typ", "slow", "fast"])
def test_fixed_rows_resimulate_to_the_fixture(corner, tmp_path):
    from conftest import require
    require("ngspice")
    pts = L.points(kit_lib(corner), CELL)
    for c, r in resimulated():
        if c != corner:
            continue
        p = L.find(pts, key(corner, r), tuple(r["at"]))
        got = simulate_point(p, tmp_path)
        slack = 1e-12 if r["kind"] in ("constraint", "min_pulse_width", "delay", "transition") else 0.05e-15
        assert abs(got - r["ours"]) <= 0.02 * abs(r["ours"]) + slack, (r["label"], got, r["ours"])
