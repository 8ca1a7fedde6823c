"""Deliberate test bugs in a copy of a Liberty file, at file level (the per-entry damages of the
independent bench are in liberty_text.py): a bank model's area, leakage or one pin's internal
power changed; a leaf's timing group removed; a reset arc with both edges; the corner taken out of
the library name; a header attribute that differs between two files to merge; and the kit flop's
group with a sense, a table, a limit, a leakage state or a constraint broken, one each, for the
independent bench's file-level checks (compare.check_file).

Each function takes a Liberty TEXT and returns the damaged TEXT (the file-level ones edit
liberty-parser's tree of the first cell and write it back).

The tests apply them to copies; nothing in the product reads this file.
"""
from __future__ import annotations

import re

from liberty.types import EscapedString

from irqsync_xbench import liberty as L


# ------------------------------------------------------------------ a bank's model (tests/test_bank_liberty.py)
def set_area(text: str, area) -> str:
    """Deliberate test bug: the first `area` attribute set to AREA; breaks the model's area (no
    longer the LEF's width x height)."""
    return re.sub(r"(\n\s*area\s*:\s*)[0-9.]+;", rf"\g<1>{area};", text, count=1)


def set_leakage(text: str, value: float) -> str:
    """Deliberate test bug: every cell_leakage_power set to VALUE (in the file's leakage unit,
    10 significant digits); breaks the model's leakage (e.g. one leaf instance short)."""
    return re.sub(r"(cell_leakage_power\s*:\s*)[0-9.eE+-]+", lambda m: f"{m.group(1)}{value:.10g}", text)


def braced_group(text: str, head: str) -> str:
    """The brace-matched group that starts at the first match of regex HEAD (a lookup: it plants nothing)."""
    m = re.search(head, text)
    depth, i = 0, text.index("{", m.start())
    for k in range(i, len(text)):
        depth += {"{": 1, "}": -1}.get(text[k], 0)
        if depth == 0:
            return text[m.start():k + 1]
    raise ValueError(head)


def scale_pin_power(text: str, pin_name: str, factor: float) -> str:
    """Deliberate test bug: every values() number of pin PIN_NAME from its first internal_power
    group on times FACTOR (7 significant digits); breaks that pin's internal power (report_power
    no longer agrees with the leaves)."""
    block = braced_group(text, rf'pin\("{re.escape(pin_name)}"\)')
    fixed = re.sub(r"values\(([^;]*)\);", lambda m: "values(" + re.sub(
        r"[0-9.eE+-]+(?=[,\"])", lambda v: f"{float(v.group()) * factor:.7g}", m.group(1)) + ");",
        block[block.index("internal_power"):])
    return text.replace(block, block[:block.index("internal_power")] + fixed)


# ------------------------------------------------------------------ leaf and ETM arcs (tests/test_macro.py)
def drop_timing_type(text: str, timing_type: str) -> str:
    """Deliberate test bug: every timing group whose timing_type TIMING_TYPE comes before its
    tables removed (up to the next closing brace at six spaces' indent); breaks that arc of the
    leaf (setup_rising: D's setup; clear: the RESET_B->Q arc), so a bank's model lacks it too."""
    return re.sub(rf"timing\s*\(\)\s*\{{[^{{}}]*timing_type : {timing_type};.*?\n      \}}", "", text, flags=re.S)


def both_edges_on_reset_arc(text: str) -> str:
    """Deliberate test bug: an empty cell_rise table put before each cell_fall(t); breaks the
    reset arc's type (with both edges it is neither a clear nor a preset)."""
    return text.replace("cell_fall(t)", "cell_rise(t) {} cell_fall(t)")


# ------------------------------------------------------------------ library header
def no_corner(text: str) -> str:
    """Deliberate test bug: the library name's typ_1p20V_25C replaced by 'nominal'; breaks the
    reading of the corner from the file."""
    return text.replace("typ_1p20V_25C", "nominal")


def other_nom_voltage(text: str) -> str:
    """Deliberate test bug: nom_voltage 1.2 written as 1.32; breaks the merge of this file with
    the other cells' (their library headers must agree)."""
    return text.replace("nom_voltage : 1.2", "nom_voltage : 1.32")


# ------------------------------------------------------------------ the kit flop's group (compare.check_file)
def _edit(text: str, change) -> str:
    """TEXT with CHANGE(cell, {pin name: pin group}) applied to the first cell of a fresh parse,
    written back as Liberty text."""
    tree = L.parse_fresh(text)
    cell = tree.get_groups("cell")[0]
    change(cell, {g.args[0]: g for g in cell.get_groups("pin")})
    return str(tree)


def _clear_arc(pins):
    return next(t for t in pins["Q"].get_groups("timing") if L.attr_text(t, "timing_type") == "clear")


def _clock_arc(pins):
    return next(t for t in pins["Q"].get_groups("timing") if L.attr_text(t, "timing_type") == "rising_edge")


def _set_values(table, rows):
    table["values"] = [EscapedString(r) for r in rows]


def flip_sense(text: str) -> str:
    """Deliberate test bug: Q's clear arc made negative_unate; breaks its timing sense."""
    def change(cell, pins):
        _clear_arc(pins)["timing_sense"] = "negative_unate"
    return _edit(text, change)


def rise_in_clear_arc(text: str) -> str:
    """Deliberate test bug: Q's clear arc's fall tables renamed rise; breaks its sense (a clear
    holds only fall tables)."""
    def change(cell, pins):
        for t in _clear_arc(pins).groups:
            t.group_name = t.group_name.replace("fall", "rise")
    return _edit(text, change)


def unate_clock_arc(text: str) -> str:
    """Deliberate test bug: Q's rising_edge arc made positive_unate; breaks its sense (a clock arc
    is non_unate)."""
    def change(cell, pins):
        _clock_arc(pins)["timing_sense"] = "positive_unate"
    return _edit(text, change)


def delay_falls_with_load(text: str) -> str:
    """Deliberate test bug: the first two numbers of the first row of Q's clock arc cell_rise
    exchanged; breaks the table's monotonicity (the delay falls as the load grows)."""
    def change(cell, pins):
        table = next(t for t in _clock_arc(pins).groups if t.group_name == "cell_rise")
        rows = [str(r.value) for r in table.get_attribute("values")]
        first = rows[0].split(", ")
        rows[0] = ", ".join([first[1], first[0]] + first[2:])
        _set_values(table, rows)
    return _edit(text, change)


def negative_capacitance(text: str) -> str:
    """Deliberate test bug: D's capacitance set to -0.001; breaks a value that must be positive."""
    def change(cell, pins):
        pins["D"]["capacitance"] = -0.001
    return _edit(text, change)


def max_cap_past_table(text: str) -> str:
    """Deliberate test bug: Q's max_capacitance set to 0.5, past the top load of its tables; breaks
    the limit (STA would extrapolate)."""
    def change(cell, pins):
        pins["Q"]["max_capacitance"] = 0.5
    return _edit(text, change)


def max_transition_past_table(text: str) -> str:
    """Deliberate test bug: CLK's max_transition set to 3.0, past the top slew of the tables;
    breaks the limit (STA would extrapolate)."""
    def change(cell, pins):
        pins["CLK"]["max_transition"] = 3.0
    return _edit(text, change)


def leakage_mean_off(text: str) -> str:
    """Deliberate test bug: cell_leakage_power set to 600; breaks its consistency (no longer the
    mean of the leakage states)."""
    def change(cell, pins):
        cell["cell_leakage_power"] = 600.0
    return _edit(text, change)


def leakage_state_dropped(text: str) -> str:
    """Deliberate test bug: the first leakage_power group removed; breaks the states' coverage (a
    reachable state that no `when` holds)."""
    def change(cell, pins):
        cell.groups.remove(cell.get_groups("leakage_power")[0])
    return _edit(text, change)


def no_mpw(text: str) -> str:
    """Deliberate test bug: CLK's min_pulse_width groups removed; breaks the entry's presence."""
    def change(cell, pins):
        pins["CLK"].groups = [g for g in pins["CLK"].groups if L.attr_text(g, "timing_type") != "min_pulse_width"]
    return _edit(text, change)


def one_point_setup(text: str) -> str:
    """Deliberate test bug: D's setup_rising tables cut to one point (0.0186, 0.0186: 0.1); breaks
    the entry (a 1x1 table is no characterisation)."""
    def change(cell, pins):
        arc = next(t for t in pins["D"].get_groups("timing") if L.attr_text(t, "timing_type") == "setup_rising")
        for t in arc.groups:
            t["index_1"], t["index_2"] = [EscapedString("0.0186")], [EscapedString("0.0186")]
            _set_values(t, ["0.1"])
    return _edit(text, change)
