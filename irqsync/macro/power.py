"""Power of a bank from its leaves' Liberty: the leakage and internal-power groups of the bank model.

OpenSTA's write_timing_model (irqsync.macro.liberty) writes timing only, so a block's report_power
counted the bank as 0 W. The leaf Liberty (cells/<leaf>/<leaf>__<corner>.lib of the reset
synchroniser and the channel cell; taps and fill have no power) holds each leaf's leakage and
internal energy; this module sums them onto the pin of the bank whose event spends them. RULES is
the account written into the bank Liberty; the README says the same.

Every leaf table is read generically: scalar, 1-D or 2-D over input transition and/or output load,
in the leaf header's units (converted to the model's). Tables are combined on the union of their
index points with OpenSTA's linear inter/extrapolation, so a sum or mean is exact at every slew and
load, not only at the index points.
"""
from __future__ import annotations

import re
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from irqsync.macro.spec import Spec, channel_nets
from irqsync.views.datasheet import parse_liberty

RULES = """\
power (irqsync.macro.power), summed from the leaf Liberty over every leaf instance, in the
units of this file (the leaf headers': leakage pW, energy V x pF = pJ):
cell_leakage_power: the leaves' cell_leakage_power, summed over the 2N leaves (taps, fill: 0);
  no leakage_power groups (no pg_pin, and no state of the bank to condition one on).
A leaf pin with several `when` states counts the MEAN over its states (the bank cannot see a
  leaf's inner state); a group without `when` beside them (the default) is left out.
CLK: the CLK pin energy of every leaf (summed). D[i]: the channel leaf's D pin energy.
Q[i] related CLK: the channel leaf's Q tables from CLK (transition x load).
RST_B: fall (assert) = the leaves' asynchronous arcs (the reset synchroniser's output falls,
  Q[i] goes to the reset value), rise (release) = the reset synchroniser's clocked release of
  its output; plus the energy of leaf inputs on the reset nets. Over RST_B's transition, at which
  every reset-path leaf table is read (the model has no inner net or CLK transition for a RST_B
  event); the inner reset net's load is its leaf pins' capacitance, Q's the leaf table's smallest.
"""

SLEW_VARS = ("input_transition_time", "input_net_transition")
LOAD_VARS = ("total_output_net_capacitance",)
EDGES = ("rise_power", "fall_power")
OTHER = {"rise_power": "fall_power", "fall_power": "rise_power"}
# The bank's reset input is active low (spec.reset_port, README "Reset mapping"), and the reset
# synchroniser passes its level on uninverted: asserting is a falling RST_B, release a rising one.
ASSERT, RELEASE = "fall_power", "rise_power"


class PowerError(RuntimeError):
    """A leaf Liberty the bank's power cannot be read from; one line naming it."""


def kind(var: str) -> str:
    """'slew' or 'load': the two quantities a power table can be indexed by."""
    if var in SLEW_VARS:
        return "slew"
    if var in LOAD_VARS:
        return "load"
    raise PowerError(f"power table over {var}: not a transition or a load")


@dataclass(frozen=True)
class Table:
    """A power table: (variable, index points) per dimension, values shaped by the index lengths."""
    axes: tuple[tuple[str, tuple[float, ...]], ...]
    values: np.ndarray

    def at(self, point: dict[str, float]) -> float:
        return _at(self.axes, self.values, point)

    def fix(self, what: str, x: float) -> "Table":
        """The table read at one slew or load: that axis taken out."""
        keep = tuple(a for a in self.axes if kind(a[0]) != what)
        return grid(keep, lambda p: self.at({what: x, **p}))


def _at(axes, values, point) -> float:
    """OpenSTA's lookup: linear in each axis inside the table and past its ends (the end
    segment extended); a one-point axis is constant."""
    if not axes:
        return float(values)
    xs = axes[0][1]
    if len(xs) == 1:
        return _at(axes[1:], values[0], point)
    x = point[kind(axes[0][0])]
    k = min(max(int(np.searchsorted(xs, x, side="right")) - 1, 0), len(xs) - 2)
    t = (x - xs[k]) / (xs[k + 1] - xs[k])
    return (1 - t) * _at(axes[1:], values[k], point) + t * _at(axes[1:], values[k + 1], point)


def grid(axes, f) -> Table:
    """A table of f({kind: x}) at every index point of axes."""
    shape = tuple(len(xs) for _, xs in axes)
    vals = np.zeros(shape)
    for idx in np.ndindex(*shape):
        vals[idx] = f({kind(v): xs[i] for (v, xs), i in zip(axes, idx)})
    return Table(tuple(axes), vals)


def combine(tables: list[Table], weights: list[float]) -> Table:
    """sum(w * t) on the union of the index points (axes in the order of the table with most)."""
    order = [kind(v) for v, _ in max(tables, key=lambda t: len(t.axes)).axes]
    var = {kind(v): v for t in tables for v, _ in t.axes}
    points = {k: sorted({x for t in tables for v, xs in t.axes if kind(v) == k for x in xs}) for k in var}
    axes = tuple((var[k], tuple(points[k])) for k in order + sorted(set(var) - set(order)))
    return grid(axes, lambda p: sum(w * t.at(p) for t, w in zip(tables, weights)))


# ------------------------------------------------------------------------------------ leaf Liberty

PREFIX = {"": 1.0, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3}


def unit(text: str, base: str) -> float:
    """'1pW', '1ns', '1V', '1 pf' -> SI value of one unit."""
    m = re.fullmatch(rf"\s*([0-9.eE+-]*)\s*([fpnumk]?){base}\s*", text, re.I)
    if not m:
        raise PowerError(f"unit {text!r}: not a {base} unit")
    return float(m.group(1) or 1) * PREFIX[m.group(2).lower()]


def units(lib: dict) -> dict[str, float]:
    """SI value of one leakage, energy, time and capacitance unit of a parsed library group.
    Liberty has no energy unit of its own: energy is voltage_unit x capacitive_load_unit."""
    a = lib["attrs"]
    cap = unit("".join(a["capacitive_load_unit"]), "F")
    return {"leakage": unit(a["leakage_power_unit"], "W"), "energy": unit(a["voltage_unit"], "V") * cap,
            "slew": unit(a["time_unit"], "s"), "load": cap}


def header_units(text: str) -> dict[str, float]:
    """units() of a Liberty text read up to its first cell (the model's header)."""
    return units(parse_liberty(text[:re.search(r"\bcell\s*\(", text).start()] + "}"))


def _table(g: dict, templates: dict, scale: dict) -> Table:
    """A rise_power/fall_power group as a Table in the model's units."""
    name = g["args"][0] if g["args"] else "scalar"
    if name != "scalar" and name not in templates:
        raise PowerError(f"{g['type']} ({name}): no such template")
    tmpl = templates.get(name, {"attrs": {}})["attrs"]
    axes = []
    for n in (1, 2, 3):
        var = tmpl.get(f"variable_{n}")
        if var is None:
            break
        idx = g["attrs"].get(f"index_{n}") or tmpl[f"index_{n}"]
        axes.append((var, tuple(float(x) * scale[kind(var)] for x in ",".join(idx).split(","))))
    vals = [float(x) for row in g["attrs"]["values"] for x in row.replace(",", " ").split()]
    shape = tuple(len(xs) for _, xs in axes)
    return Table(tuple(axes), np.array(vals).reshape(shape) * scale["energy"])


def _states(groups: list[dict], templates: dict, scale: dict) -> dict[str, Table]:
    """One pin's internal_power groups of one related pin as {edge: Table}: the mean over the
    `when` states if there are any (a group without `when` beside them is the default for the
    states not listed: left out), else the groups as they are (summed, as OpenSTA counts them)."""
    whens = [g for g in groups if "when" in g["attrs"]]
    use, w = (whens, 1 / len(whens)) if whens else (groups, 1.0)
    out = {}
    for edge in EDGES:
        ts = [_table(t, templates, scale) for g in use for t in g["groups"] if t["type"] == edge]
        if ts:
            out[edge] = combine(ts, [w] * len(ts))
    return out


@dataclass
class Leaf:
    """What the bank needs of one leaf's Liberty, in the model's units."""
    name: str
    leakage: float
    inputs: dict[str, float]                                  # input pin -> capacitance
    power: dict[tuple[str, str | None], dict[str, Table]]     # (pin, related pin) -> {edge: Table}


def _leakage(cell: dict) -> float:
    """The leaf's cell_leakage_power, or the mean of its leakage states if it has none."""
    if "cell_leakage_power" in cell["attrs"]:
        return float(cell["attrs"]["cell_leakage_power"])
    states = [float(g["attrs"]["value"]) for g in cell["groups"] if g["type"] == "leakage_power"]
    return sum(states) / len(states) if states else 0.0


def read_leaf(path: Path, cell: str, model: dict[str, float]) -> Leaf:
    """The leaf cell `cell` of a Liberty file, converted to the model's units `model`."""
    lib = parse_liberty(Path(path).read_text())
    mine = units(lib)
    scale = {k: mine[k] / model[k] for k in mine}
    cells = [g for g in lib["groups"] if g["type"] == "cell" and g["args"] == [cell]]
    if not cells:
        raise PowerError(f"{path}: no cell {cell}")
    templates = {g["args"][0]: g for g in lib["groups"] if g["type"].endswith("_template")}
    pins = [g for g in cells[0]["groups"] if g["type"] == "pin"]
    inputs, power = {}, {}
    for p in pins:
        name, a = p["args"][0], p["attrs"]
        if a.get("direction") == "input":
            inputs[name] = float(a.get("capacitance", 0)) * scale["load"]
        by_rel: dict[str | None, list[dict]] = {}
        for g in p["groups"]:
            if g["type"] == "internal_power":
                by_rel.setdefault(g["attrs"].get("related_pin"), []).append(g)
        for rel, gs in by_rel.items():
            power[(name, rel)] = _states(gs, templates, scale)
    return Leaf(cell, _leakage(cells[0]) * scale["leakage"], inputs, power)


# ------------------------------------------------------------------------------------ the bank

@dataclass
class BankPower:
    leakage: float
    groups: dict[tuple[str, str | None], dict[str, Table]]    # (bank pin, related pin) -> {edge: Table}


def assert_edge(spec: Spec, net: str) -> str:
    """The edge a leaf output on `net` makes when the reset is asserted: the reset synchroniser's
    output (an inner net) is active low; Q[i] goes to the bank's reset value (spec.reset)."""
    return "rise_power" if net.startswith("Q[") and spec.reset == "high" else "fall_power"


def smallest_load(edges: dict[str, Table]) -> float:
    """The smallest load any of the tables is characterised at (0 if none has a load axis)."""
    return min((min(xs) for t in edges.values() for v, xs in t.axes if kind(v) == "load"), default=0.0)


def _placed(spec: Spec, leaves: dict[str, Leaf], i: int, ports: set[str]):
    """((bank pin, related pin), edge, table) for every leaf power group of channel i:
    an input pin's energy goes to the port it is on, or to RST_B if it is on the inner reset net;
    an output arc between ports stays one (Q[i] from CLK); an arc from a pin on a reset net is the
    assert (RST_B fall, the output's assert edge); a clocked change of the inner reset net is the
    release (RST_B rise, the other edge)."""
    roles = channel_nets(spec, i)
    loads: dict[str, float] = {}                      # inner net -> its leaf pins' capacitance
    for k, leaf in leaves.items():
        for p, c in leaf.inputs.items():
            n = roles.get((k, p))
            if n is not None and n not in ports:
                loads[n] = loads.get(n, 0.0) + c
    resets = {spec.reset_port, *loads}
    rst = (spec.reset_port, None)
    for k, leaf in leaves.items():
        for (pin, rel), edges in leaf.power.items():
            net, rnet = roles.get((k, pin)), roles.get((k, rel)) if rel else None
            if net is None or (rel and rnet is None):
                continue                                   # a leaf pin the bank leaves open
            if rel is None:
                yield from (((net, None) if net in ports else rst, e, t) for e, t in edges.items())
            elif rnet not in resets and net in ports:
                yield from (((net, rnet), e, t) for e, t in edges.items())
            else:
                bank_edge, leaf_edge = ((ASSERT, assert_edge(spec, net)) if rnet in resets
                                        else (RELEASE, OTHER[assert_edge(spec, net)]))
                if leaf_edge in edges:
                    yield rst, bank_edge, edges[leaf_edge].fix("load", loads.get(net, smallest_load(edges)))


def bank_power(spec: Spec, libs: dict[str, Path], model: dict[str, float]) -> BankPower:
    """The bank's leakage and internal-power groups from its leaves' Liberty.
    libs: {"rst": reset synchroniser Liberty, "sync": channel cell Liberty}; model: the bank
    Liberty's units (header_units)."""
    from irqsync.macro.views import ports
    cells = {"rst": spec.rstsync_cell, "sync": spec.sync_cell}
    leaves = {k: read_leaf(libs[k], cells[k], model) for k in cells}
    acc: dict[tuple, dict[str, list[Table]]] = {}
    for i in range(spec.channels):
        for key, edge, t in _placed(spec, leaves, i, set(ports(spec))):
            acc.setdefault(key, {}).setdefault(edge, []).append(t)
    groups = {key: {e: combine(ts, [1.0] * len(ts)) for e, ts in edges.items()}
              for key, edges in acc.items()}
    return BankPower(spec.channels * sum(leaf.leakage for leaf in leaves.values()), groups)


# ------------------------------------------------------------------------------------ Liberty text

def fmt(x: float) -> str:
    return f"{x:.6g}"


def _index(axes, ind: str) -> list[str]:
    return [f'{ind}index_{n}("{", ".join(fmt(x) for x in xs)}");' for n, (_, xs) in enumerate(axes, 1)]


def template_names(p: BankPower) -> dict[tuple, str]:
    """A power_lut_template name per distinct table shape (variables and index points) of the
    model, numbered in a fixed order so the file is the same on every run."""
    shapes = sorted({t.axes for edges in p.groups.values() for t in edges.values() if t.axes})
    return {a: f"irqsync_power_{n}" for n, a in enumerate(shapes, 1)}


def templates(names: dict[tuple, str]) -> list[str]:
    """The power_lut_template groups of template_names()."""
    out = []
    for axes, name in names.items():
        out += [f"  power_lut_template({name}) {{"]
        out += [f"    variable_{n} : {v};" for n, (v, _) in enumerate(axes, 1)] + _index(axes, "    ")
        out.append("  }")
    return out


def table_lines(edge: str, t: Table, names: dict[tuple, str], ind: str) -> list[str]:
    rows = t.values.reshape(-1, t.values.shape[-1]) if t.values.ndim else t.values.reshape(1, 1)
    vals = f", \\\n{ind}    ".join('"' + ", ".join(fmt(x) for x in r) + '"' for r in rows)
    return [f"{ind}{edge}({names.get(t.axes, 'scalar')}) {{", *_index(t.axes, ind + "  "),
            f"{ind}  values({vals});", f"{ind}}}"]


def group_lines(rel: str | None, edges: dict[str, Table], names: dict[tuple, str],
                ind: str = "      ") -> list[str]:
    """One internal_power group of a bank pin."""
    out = [f"{ind}internal_power() {{"] + ([f'{ind}  related_pin : "{rel}";'] if rel else [])
    for e in EDGES:
        if e in edges:
            out += table_lines(e, edges[e], names, ind + "  ")
    return out + [f"{ind}}}"]
