"""Deliberate test bugs in a copy of a Liberty text: a table halved or doubled, rise and fall or
setup and hold swapped, a worst case over conditions replaced by the best, a delay table halved.
Each operator takes a Liberty TEXT and returns the damaged TEXT (edited on liberty-parser's tree
and written back); the independent bench's ``compare.rejudge`` reads it again through
``liberty.points``, the path a real file takes, and a damaged entry that disappeared (a clear arc's
cell_fall renamed cell_rise) fails there.

The tests apply them to copies; nothing in the product reads this file.
"""
from __future__ import annotations

import re

from liberty.types import EscapedString

from irqsync_xbench import compare as C
from irqsync_xbench import liberty as L

MARK = "/* deliberate test bug: a damaged copy of this library (tests/planted/liberty_text.py) */"


class DamageError(ValueError):
    """The damage does not apply to this entry (e.g. swapping the edges of plain `capacitance`)."""


_TABLE_NAME = {"delay": "cell_{}", "transition": "{}_transition", "constraint": "{}_constraint",
               "min_pulse_width": "{}_constraint", "internal_power": "{}_power"}
_PAIR = {"setup": "hold", "hold": "setup", "recovery": "removal", "removal": "recovery"}
_OTHER = {"rise": "fall", "fall": "rise"}


def _named(groups, name: str):
    return next((g for g in groups if g.args and str(g.args[0]).strip('"') == name), None)


def _entry_group(tree, point: L.Point):
    """The pin (or cell) group holding POINT's entry, and the timing / power / leakage /
    minimum_period group inside it (None for a plain attribute)."""
    cell = _named(tree.get_groups("cell"), point.cell)
    holder = cell if point.pin == "" else _named(cell.get_groups("pin"), point.pin) if cell else None
    if holder is None:
        raise DamageError(f"{point.cell}: no pin {point.pin!r}")
    group_name = {"delay": "timing", "transition": "timing", "constraint": "timing", "min_pulse_width": "timing",
                  "internal_power": "internal_power", "leakage_power": "leakage_power",
                  "minimum_period": "minimum_period"}.get(point.kind)
    if group_name is None:
        return holder, None
    for g in holder.get_groups(group_name):
        if (L.attr_text(g, "when") == point.when and L.attr_text(g, "related_pin") == point.related
                and (group_name != "timing" or L.attr_text(g, "timing_type", "combinational") == point.timing_type)):
            return holder, g
    raise DamageError(f"{point.label()}: no such group in {point.cell}")


def _target(tree, point: L.Point):
    """(group, attribute) that holds POINT's number(s): a table's 'values' or a single attribute."""
    holder, group = _entry_group(tree, point)
    if point.kind in _TABLE_NAME:
        name = _TABLE_NAME[point.kind].format(point.edge)
        table = next((t for t in group.groups if t.group_name == name), None)
        if table is None:
            raise DamageError(f"{point.label()}: no {name} table")
        return table, "values"
    attr = {"capacitance": C._CAP_ATTR.get(point.edge), "leakage_power": "value", "minimum_period": "constraint",
            "cell_leakage_power": "cell_leakage_power"}.get(point.kind, point.kind)
    return (group if group is not None else holder), attr


def _edit(text: str, change) -> str:
    """TEXT with CHANGE(tree) applied to a fresh parse of it, written back as Liberty text."""
    tree = L.parse_fresh(text)
    change(tree)
    return f"{MARK}\n" + str(tree) + "\n"


def _map_table(table, fn) -> None:
    """Apply FN(row, col, value) -> value to every number of TABLE's values, keeping its layout."""
    rows = [[float(x) for x in str(getattr(r, "value", r)).replace('"', "").split(",") if x.strip()]
            for r in table.get_attribute("values")]
    if len(rows) == 1 and len(rows[0]) > 1 and table.get_attribute("index_2") is None:
        new = [[fn(i, 0, x) for i, x in enumerate(rows[0])]]          # a 1-D table on one line
    else:
        new = [[fn(i, j, x) for j, x in enumerate(r)] for i, r in enumerate(rows)]
    table["values"] = [EscapedString(", ".join(f"{x:.9g}" for x in r)) for r in new]


def scale(text: str, point: L.Point, factor: float) -> str:
    """Deliberate test bug: POINT's whole table (or attribute) times FACTOR ('x2' / 'x0.5');
    breaks every number of that entry."""
    def change(tree):
        group, attr = _target(tree, point)
        if attr == "values":
            _map_table(group, lambda i, j, x: x * factor)
        else:
            group[attr] = L.attr_num(group, attr) * factor
    return _edit(text, change)


def set_value(text: str, point: L.Point, value: float) -> str:
    """Deliberate test bug: POINT's own number (at its index position) replaced by VALUE, in SI;
    breaks that one number."""
    scale_si = _si_of(text, point)

    def change(tree):
        group, attr = _target(tree, point)
        if attr != "values":
            group[attr] = value / scale_si
            return
        at = point.at + (0,) * (2 - len(point.at))
        if L.table_transposed(group, tree):
            at = at[::-1]
        _map_table(group, lambda i, j, x: value / scale_si if (i, j) == at else x)
    return _edit(text, change)


def _si_of(text: str, point: L.Point) -> float:
    """The SI size of one unit of POINT's kind in TEXT's library."""
    u = L.cell_model(point.lib, point.cell, text).units
    return {"delay": u["time"], "transition": u["time"], "constraint": u["time"], "min_pulse_width": u["time"],
            "minimum_period": u["time"], "max_transition": u["time"], "capacitance": u["cap"],
            "max_capacitance": u["cap"], "internal_power": u["energy"], "leakage_power": u["leakage"],
            "cell_leakage_power": u["leakage"]}[point.kind]


def swap_edges(text: str, point: L.Point) -> str:
    """Deliberate test bug: rise and fall swapped in POINT's group (cell_rise<->cell_fall,
    rise_transition<->fall_transition, rise_constraint<->fall_constraint, rise_power<->fall_power,
    rise_capacitance<->fall_capacitance); breaks the edge sense of that entry."""
    if point.edge is None:
        raise DamageError(f"{point.label()}: has no rise/fall pair")

    def change(tree):
        holder, group = _entry_group(tree, point)
        if point.kind == "capacitance":
            r, f = L.attr_num(holder, "rise_capacitance"), L.attr_num(holder, "fall_capacitance")
            holder["rise_capacitance"], holder["fall_capacitance"] = f, r
            return
        for t in group.groups:
            for edge, other in _OTHER.items():
                if t.group_name.startswith(edge + "_") or t.group_name.endswith("_" + edge):
                    t.group_name = t.group_name.replace(edge, other)
                    break
    return _edit(text, change)


def swap_setup_hold(text: str, point: L.Point) -> str:
    """Deliberate test bug: POINT's constraint group and its partner (setup<->hold,
    recovery<->removal, same edge and related pin) swap their timing_type, so each one's tables
    stand under the other's name; breaks both constraints."""
    kind, _, edge = (point.timing_type or "").partition("_")
    if point.kind != "constraint" or kind not in _PAIR:
        raise DamageError(f"{point.label()}: not a setup/hold/recovery/removal entry")
    partner = f"{_PAIR[kind]}_{edge}"

    def change(tree):
        holder, group = _entry_group(tree, point)
        other = next((g for g in holder.get_groups("timing") if L.attr_text(g, "timing_type") == partner
                      and L.attr_text(g, "related_pin") == point.related), None)
        if other is None:
            raise DamageError(f"{point.label()}: no {partner} group to swap with")
        group["timing_type"], other["timing_type"] = partner, point.timing_type
    return _edit(text, change)


def max_for_min(text: str, point: L.Point, per_condition: dict) -> str:
    """Deliberate test bug 'a max taken for a min': POINT, the worst case over conditions, replaced
    by the best case of PER_CONDITION ({condition: value in SI}, the independent bench's
    measurements); breaks a worst-case entry."""
    if not C.worst_over_conditions(point, L.cell_model(point.lib, point.cell, text)):
        raise DamageError(f"{point.label()}: not a worst case over conditions")
    if len(per_condition) < 2:
        raise DamageError(f"{point.label()}: needs two or more conditions, got {sorted(per_condition)}")
    return set_value(text, point, min(per_condition.values()))


DAMAGES = {"x2": lambda text, p, **_: scale(text, p, 2.0),
           "x0.5": lambda text, p, **_: scale(text, p, 0.5),
           "rise/fall swapped": lambda text, p, **_: swap_edges(text, p),
           "setup/hold swapped": lambda text, p, **_: swap_setup_hold(text, p),
           "max taken for min": lambda text, p, per_condition=None, **_: max_for_min(text, p, per_condition or {})}


def halve_liberty_delay(text: str, pin: str, related: str, table: str) -> str:
    """Deliberate test bug: every value of TABLE (e.g. cell_rise) in the timing group related_pin
    RELATED -> output PIN halved, the rest of the Liberty TEXT unchanged; breaks that delay."""
    p = text.index(f"pin ({pin})")
    t = text.index(f'related_pin : "{related}"', p)
    g = text.index(f"{table} (", t)
    start = text.index("values (", g)
    end = text.index(");", start)
    halved = re.sub(r"[-+]?\d+(?:\.\d*)?(?:[eE][-+]?\d+)?",
                    lambda m: f"{float(m.group()) / 2:.6g}", text[start + len("values ("):end])
    return f"{MARK}\n" + text[:start + len("values (")] + halved + text[end:]
