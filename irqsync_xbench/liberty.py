"""The independent bench's Liberty reader: one cell's model and every number its Liberty states.

It reads with the PyPI package ``liberty-parser`` (``liberty.parser``) and shares nothing with
``irqsync.char`` / ``irqsync.views``: what a cell is (pins, clock, ff groups, output functions,
thresholds, units, corner) comes from the Liberty file alone, so a wrong file cannot be "fixed" by
the code that wrote it.

Everything leaves here in SI units (s, F, J, W, V):

* times: ``time_unit``; capacitances: ``capacitive_load_unit``; leakage: ``leakage_power_unit``;
* internal power tables hold an energy per event in capacitive_load_unit x voltage_unit^2
  (1 pF x (1 V)^2 = 1 pJ), as STA reads them.

``points(path)`` lists every entry of the cell at every index point of its table, one ``Point``
each; ``draw(points, seed)`` keeps one point per entry, its index position drawn from sha256 of
the seed (the score, make xcheck; the gates use fixed.py's fixed list).

Conventions of ``Point``: ``pin`` is "" for entries of the cell group itself (leakage_power,
cell_leakage_power); a delay / power table's ``index_1`` is the input (related pin) slew and
``index_2`` the output load, a constraint's ``index_1`` the constrained pin's slew and
``index_2`` the related (clock) pin's slew, whatever order the table template names them in.
A power table that is the scalar ``values ("0")`` is Liberty's way of saying "this edge's energy
is booked on another group" (the CLK pin's complementary ``when``, the edge an async assertion
never makes): it states no measurement and gives no point.
"""
from __future__ import annotations

import functools
import hashlib
import itertools
import re
from dataclasses import dataclass, field
from pathlib import Path

import liberty.parser as lp


class LibertyError(ValueError):
    """A Liberty file that cannot be read as this bench needs it; the message is one line."""


# ---------------------------------------------------------------- boolean expressions (when, function)

_TOKEN = re.compile(r"\s*(?:([A-Za-z_][A-Za-z0-9_\[\]\.]*)|([01])\b|(.))")


def _tokens(expr: str) -> list[str]:
    out = []
    for m in _TOKEN.finditer(expr.strip()):
        name, const, op = m.groups()
        tok = name or const or op
        if tok and not tok.isspace():
            out.append(tok)
    return out


@functools.lru_cache(maxsize=4096)
def _compile(expr: str):
    """EXPR as a function of a levels dict. Liberty precedence: ! and ' first, then ^, then
    & * (and juxtaposition), then | +."""
    toks = _tokens(expr)
    pos = [0]

    def peek():
        return toks[pos[0]] if pos[0] < len(toks) else None

    def take(want=None):
        tok = peek()
        if tok is None or (want is not None and tok != want):
            raise LibertyError(f"boolean expression {expr!r}: expected {want or 'an operand'} at token {pos[0] + 1}")
        pos[0] += 1
        return tok

    def primary():
        tok = take()
        if tok == "!":
            inner = primary()
            node = lambda v: 1 - inner(v)
        elif tok == "(":
            node = disjunction()
            take(")")
        elif tok in ("0", "1"):
            node = (lambda c: lambda v: c)(int(tok))
        elif re.match(r"[A-Za-z_]", tok):
            node = (lambda name: lambda v: _level(v, name, expr))(tok)
        else:
            raise LibertyError(f"boolean expression {expr!r}: unexpected {tok!r}")
        while peek() == "'":                     # postfix inversion binds tightest
            take()
            node = (lambda inner: lambda v: 1 - inner(v))(node)
        return node

    def xor():
        node = primary()
        while peek() == "^":
            take()
            node = (lambda a, b: lambda v: a(v) ^ b(v))(node, primary())
        return node

    def conjunction():
        node = xor()
        while True:
            tok = peek()
            if tok in ("&", "*"):
                take()
            elif not (tok == "!" or tok == "(" or (tok is not None and re.match(r"[A-Za-z_01]", tok))):
                return node                      # juxtaposition ("A B") is an AND too
            node = (lambda a, b: lambda v: a(v) & b(v))(node, xor())

    def disjunction():
        node = conjunction()
        while peek() in ("|", "+"):
            take()
            node = (lambda a, b: lambda v: a(v) | b(v))(node, conjunction())
        return node

    if not toks:
        raise LibertyError("empty boolean expression")
    tree = disjunction()
    if peek() is not None:
        raise LibertyError(f"boolean expression {expr!r}: unexpected {peek()!r}")
    return tree


def _level(values: dict, name: str, expr: str) -> int:
    try:
        return 1 if values[name] else 0
    except KeyError:
        raise LibertyError(f"boolean expression {expr!r}: no value for {name}") from None


def evaluate(expr: str, values: dict) -> int:
    """EXPR (Liberty operators ! ' & * | + ^, parentheses, constants 0/1) at VALUES -> 0 or 1."""
    return _compile(expr)(values)


def names_in(expr: str) -> set[str]:
    """The variable names EXPR reads."""
    return {t for t in _tokens(expr) if re.match(r"[A-Za-z_]", t)}


# ---------------------------------------------------------------- units, corner

_PREFIX = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "": 1.0, "k": 1e3}


def si_unit(text: str, base: str) -> float:
    """'1ns' (base s) -> 1e-9, '1pW' -> 1e-12, '1V' -> 1; '1ff' with base f -> 1e-15."""
    m = re.fullmatch(r"\s*([0-9.eE+-]*)\s*([a-zA-Z]*?)" + base + r"\s*", text, re.IGNORECASE)
    if not m or m.group(2).lower() not in _PREFIX:
        raise LibertyError(f"unit {text!r}: not a number and a prefix of {base}")
    return float(m.group(1) or 1) * _PREFIX[m.group(2).lower()]


def _units(lib) -> dict:
    cap = lib.get_attribute("capacitive_load_unit")
    if not isinstance(cap, list) or len(cap) != 2:
        raise LibertyError("capacitive_load_unit missing or not (number, unit)")
    u = {"time": si_unit(attr_text(lib, "time_unit", "1ns"), "s"),
         "cap": float(cap[0]) * si_unit(str(cap[1]), "f"),
         "leakage": si_unit(attr_text(lib, "leakage_power_unit", "1nW"), "w"),
         "voltage": si_unit(attr_text(lib, "voltage_unit", "1V"), "v")}
    u["energy"] = u["cap"] * u["voltage"] ** 2          # internal power: C V^2
    return u


_CORNER = re.compile(r"(typ|slow|fast)_\d+p\d+V_m?\d+C")


def corner_of(path: str | Path, library_name: str = "") -> str:
    """typ / slow / fast from '<cell>__typ_1p20V_25C.lib' (or the library's own name)."""
    for s in (Path(path).name, library_name):
        m = _CORNER.search(s)
        if m:
            return m.group(1)
    raise LibertyError(f"{path}: no corner (typ/slow/fast_<V>V_<T>C) in the file or library name")


# ---------------------------------------------------------------- parsing

def attr_text(group, key: str, default=None) -> str | None:
    """A string attribute without its quotes."""
    v = group.get_attribute(key, default)
    return None if v is None else str(getattr(v, "value", v)).strip().strip('"')


def attr_num(group, key: str, default=None) -> float | None:
    v = group.get_attribute(key, default)
    return None if v is None else float(str(v).strip('"'))


def parse_fresh(text: str, cell: str | None = None):
    """TEXT parsed into a new tree (one a caller may edit); only CELL's group if CELL is given."""
    parser = lp.LibertyParser()
    if cell is not None:
        parser.set_cell_name_filter(lambda name: name == cell)
    try:
        return parser.parse_liberty(text)
    except Exception as e:                        # the parser raises many kinds; one line each
        raise LibertyError(f"not a Liberty file: {str(e).splitlines()[0] if str(e) else type(e).__name__}") from None


@functools.lru_cache(maxsize=16)
def _parse(text: str):
    """Shared and cached: never edit the tree it returns (parse_fresh gives one to edit)."""
    return parse_fresh(text)


def cell_text(path: str | Path, cell: str) -> str:
    """A Liberty text of PATH's header and CELL's group alone (the kit's 1 MB file cut to one cell)."""
    lib = parse_fresh(read_text(path), cell)
    if not lib.get_groups("cell"):
        raise LibertyError(f"{path}: no cell {cell}")
    return str(lib) + "\n"


def read_text(path: str | Path) -> str:
    try:
        return Path(path).read_text()
    except OSError as e:
        raise LibertyError(f"{path}: cannot read ({e.strerror})") from None


def library(path: str | Path, text: str | None = None):
    """The parsed library of PATH (or of TEXT, a Liberty named PATH)."""
    return _parse(read_text(path) if text is None else text)


def cell_names(path: str | Path, text: str | None = None) -> list[str]:
    return [c.args[0] for c in library(path, text).get_groups("cell")]


def _cell(lib, path, cell: str | None):
    cells = lib.get_groups("cell")
    if cell is None:
        if len(cells) != 1:
            raise LibertyError(f"{path}: {len(cells)} cells, name the one to read")
        return cells[0]
    for c in cells:
        if c.args and str(c.args[0]).strip('"') == cell:
            return c
    raise LibertyError(f"{path}: no cell {cell}")


def _pins(cell):
    return {str(p.args[0]).strip('"'): p for p in cell.get_groups("pin")}


# ---------------------------------------------------------------- the cell model

@dataclass(frozen=True)
class CellModel:
    """One Liberty cell group: what a bench needs to drive and observe it."""
    name: str
    clock: str | None
    inputs: tuple[str, ...]
    outputs: dict[str, str]          # output pin -> function
    ffs: dict[str, str]              # state var -> next_state
    async_pin: str | None
    async_kind: str | None           # "clear" / "preset"
    async_active: int | None         # pin level that asserts it
    vdd: float
    temp: float
    corner: str
    thresholds: dict
    ff_neg: dict = field(default_factory=dict)      # IQN var -> IQ var (functions may read IQN)
    data_pins: tuple[str, ...] = ()                 # inputs the next_state functions read
    units: dict = field(default_factory=dict)       # SI size of one Liberty unit: time cap leakage voltage energy
    default_max_transition: float | None = None     # s
    lib: str = ""

    def reset_state(self) -> dict:
        """Every stage after the async pin was asserted."""
        v = 1 if self.async_kind == "preset" else 0
        return {q: v for q in self.ffs}

    def asserted(self, inputs: dict) -> bool:
        return self.async_pin is not None and inputs.get(self.async_pin) == self.async_active

    def levels(self, state: dict, inputs: dict | None = None) -> dict:
        """Every name a when / function may read: inputs, stage vars and their IQN, outputs."""
        v = dict(inputs or {})
        v.update(state)
        v.update({n: 1 - state[q] for n, q in self.ff_neg.items()})
        v.update({o: evaluate(f, v) for o, f in self.outputs.items()})
        return v

    def next_state(self, state: dict, inputs: dict) -> dict:
        """The stage values after one rising clock edge with INPUTS held (all stages at once)."""
        if self.asserted(inputs):
            return self.reset_state()
        v = self.levels(state, inputs)
        return {q: evaluate(f, v) for q, f in self.ffs.items()}

    def output_values(self, state: dict, inputs: dict | None = None) -> dict:
        v = self.levels(state, inputs)
        return {o: v[o] for o in self.outputs}

    def holds(self, when: str | None, state: dict, inputs: dict) -> bool:
        return when is None or evaluate(when, self.levels(state, inputs)) == 1

    def input_levels(self) -> list[dict]:
        return [dict(zip(self.inputs, ins)) for ins in itertools.product((0, 1), repeat=len(self.inputs))]

    def reachable(self) -> list[dict]:
        """The stage values a stimulus can reach: from the reset state through clock edges (every
        state where the cell has no async pin: it powers up anywhere)."""
        if self.async_pin is None:
            return [dict(zip(self.ffs, st)) for st in itertools.product((0, 1), repeat=len(self.ffs))]
        seen, todo = [], [self.reset_state()]
        while todo:
            state = todo.pop()
            if state in seen:
                continue
            seen.append(state)
            todo += [self.next_state(state, inputs) for inputs in self.input_levels()]
        return sorted(seen, key=lambda st: tuple(st.values()))

    def conditions(self, when: str | None = None) -> list[tuple[dict, dict]]:
        """Every settled (state, inputs) where WHEN holds, over the reachable states; an asserted
        async pin leaves only the reset state (the other stage values do not persist)."""
        return [(state, inputs) for inputs in self.input_levels() for state in self.reachable()
                if not (self.asserted(inputs) and state != self.reset_state()) and self.holds(when, state, inputs)]

    def clock_edges(self, output: str) -> set[str]:
        """The edges ("rise" / "fall") a rising clock edge can make on OUTPUT (a reset synchroniser's
        only the release value's)."""
        edges = set()
        for state in self.reachable():
            for inputs in self.input_levels():
                if self.asserted(inputs):
                    continue
                a, b = self.output_values(state, inputs)[output], self.output_values(self.next_state(state, inputs), inputs)[output]
                if a != b:
                    edges.add("rise" if b else "fall")
        return edges


def _is_output(direction: str) -> bool:
    return direction in ("output", "inout")


def _async(ff_groups, input_pins) -> tuple[str | None, str | None, int | None]:
    for kind in ("clear", "preset"):
        for ff in ff_groups:
            expr = attr_text(ff, kind)
            if expr:
                pins = sorted(names_in(expr) & set(input_pins))
                if len(pins) != 1:
                    raise LibertyError(f"ff {kind} {expr!r}: expected one input pin, found {pins}")
                active = next(lv for lv in (0, 1) if evaluate(expr, {pins[0]: lv}))
                return pins[0], kind, active
    return None, None, None


def _thresholds(lib) -> dict:
    pct = lambda k, d: (attr_num(lib, k, d)) / 100.0
    return {"in_rise": pct("input_threshold_pct_rise", 50), "in_fall": pct("input_threshold_pct_fall", 50),
            "out_rise": pct("output_threshold_pct_rise", 50), "out_fall": pct("output_threshold_pct_fall", 50),
            "slew_lo": pct("slew_lower_threshold_pct_rise", 20), "slew_hi": pct("slew_upper_threshold_pct_rise", 80),
            "slew_lo_fall": pct("slew_lower_threshold_pct_fall", 20),
            "slew_hi_fall": pct("slew_upper_threshold_pct_fall", 80),
            "slew_derate": attr_num(lib, "slew_derate_from_library", 1.0)}


def cell_model(path: str | Path, cell: str | None = None, text: str | None = None) -> CellModel:
    """The CellModel of CELL (the file's only cell if None) in the Liberty at PATH (or TEXT)."""
    lib = library(path, text)
    c = _cell(lib, path, cell)
    pins = _pins(c)
    direction = {n: attr_text(p, "direction", "") for n, p in pins.items()}
    inputs = tuple(n for n, d in direction.items() if d == "input")
    outputs = {n: attr_text(p, "function", "") for n, p in pins.items() if _is_output(direction[n])}
    clocks = [n for n, p in pins.items() if attr_text(p, "clock", "false") == "true"]
    ff_groups = c.get_groups("ff")
    ffs = {str(g.args[0]).strip('"'): attr_text(g, "next_state") for g in ff_groups}
    ff_neg = {str(g.args[1]).strip('"'): str(g.args[0]).strip('"') for g in ff_groups if len(g.args) > 1}
    async_pin, async_kind, async_active = _async(ff_groups, inputs)
    units = _units(lib)
    vdd = attr_num(lib, "nom_voltage")
    if vdd is None:
        raise LibertyError(f"{path}: no nom_voltage")
    dmt = attr_num(lib, "default_max_transition")
    return CellModel(
        name=str(c.args[0]).strip('"'), clock=clocks[0] if clocks else None, inputs=inputs,
        outputs=outputs, ffs=ffs, async_pin=async_pin, async_kind=async_kind,
        async_active=async_active, vdd=vdd * units["voltage"], temp=attr_num(lib, "nom_temperature", 25.0),
        corner=corner_of(path, str(lib.args[0]) if lib.args else ""), thresholds=_thresholds(lib),
        ff_neg=ff_neg, data_pins=tuple(p for p in inputs if any(p in names_in(f) for f in ffs.values())),
        units=units, default_max_transition=None if dmt is None else dmt * units["time"], lib=str(path))


# ---------------------------------------------------------------- tables

@dataclass(frozen=True)
class Table:
    """A Liberty table in SI: index_1 (rows), index_2 (columns), values[i][j]. A 1-D table has
    index_2 == () and one column; a scalar has both indices ()."""
    index_1: tuple[float, ...]
    index_2: tuple[float, ...]
    values: tuple[tuple[float, ...], ...]

    def at(self, i: int, j: int = 0) -> float:
        return self.values[i][j]

    def lookup(self, x: float | None = None, y: float | None = None) -> float:
        return interpolate(self, x, y)


def _segment(axis: tuple, x: float) -> tuple[int, int, float]:
    """Neighbouring index positions around X and the fraction between them; outside the axis the
    end segment (linear extrapolation, as STA does)."""
    if len(axis) < 2 or x is None:
        return 0, 0, 0.0
    k = 0
    while k < len(axis) - 2 and x > axis[k + 1]:
        k += 1
    return k, k + 1, (x - axis[k]) / (axis[k + 1] - axis[k])


def interpolate(table: Table, x: float | None = None, y: float | None = None) -> float:
    """TABLE at (X, Y): bilinear between the four neighbouring index points, linear on a 1-D
    table, the value itself on a scalar."""
    i0, i1, t = _segment(table.index_1, x)
    j0, j1, u = _segment(table.index_2, y)
    v = table.values
    lo = v[i0][j0] + (v[i0][j1] - v[i0][j0]) * u
    hi = v[i1][j0] + (v[i1][j1] - v[i1][j0]) * u
    return lo + (hi - lo) * t


def _floats(raw) -> list[float]:
    parts = raw if isinstance(raw, list) else [raw]
    return [float(x) for p in parts for x in str(getattr(p, "value", p)).replace('"', "").split(",") if x.strip()]


def _rows(raw) -> list[list[float]]:
    parts = raw if isinstance(raw, list) else [raw]
    return [_floats(p) for p in parts]


# variable -> (axis role, SI scale key): role 0 = the slew that drives the entry, 1 = load / clock slew
_VARIABLES = {"input_net_transition": (0, "time"), "input_transition_time": (0, "time"),
              "constrained_pin_transition": (0, "time"), "related_pin_transition": (1, "time"),
              "total_output_net_capacitance": (1, "cap"), "related_out_total_output_net_capacitance": (1, "cap")}


def _templates(lib) -> dict:
    out = {}
    for kind in ("lu_table_template", "power_lut_template"):
        for g in lib.get_groups(kind):
            out[str(g.args[0]).strip('"')] = g
    return out


def _roles(variables: list) -> list[int]:
    return [_VARIABLES.get(v, (n, ""))[0] for n, v in enumerate(variables)]


def table_transposed(group, lib) -> bool:
    """Whether GROUP's template names its axes in the other order than a Point (load before slew)."""
    tpl = _templates(lib).get(str(group.args[0]).strip('"')) if group.args else None
    return tpl is not None and _roles([attr_text(tpl, "variable_1"), attr_text(tpl, "variable_2")]) == [1, 0]


def _table(group, templates: dict, units: dict, value_scale: float, second_axis: str) -> Table:
    """GROUP (cell_rise, rise_constraint, rise_power...) as a Table in SI, axes in the Point order."""
    tpl = templates.get(str(group.args[0]).strip('"')) if group.args else None
    idx, var = [], []
    for n in (1, 2):
        raw = group.get_attribute(f"index_{n}") or (tpl.get_attribute(f"index_{n}") if tpl else None)
        v = attr_text(tpl, f"variable_{n}") if tpl else None
        if raw is None:
            break
        idx.append(_floats(raw))
        var.append(v)
    rows = _rows(group.get_attribute("values"))
    scale = [units[_VARIABLES.get(v, (0, "time" if n == 0 else second_axis))[1]] for n, v in enumerate(var)]
    axes = [tuple(x * s for x in a) for a, s in zip(idx, scale)]
    if len(axes) == 1:                                         # "v1, v2, v3" or one string a value
        vals = [[x] for r in rows for x in r]
    else:
        vals = rows
    vals = [[x * value_scale for x in r] for r in vals]
    if len(axes) == 2 and _roles(var) == [1, 0]:              # template names load first: transpose
        axes.reverse()
        vals = [list(c) for c in zip(*vals)]
    i1 = axes[0] if axes else ()
    i2 = axes[1] if len(axes) > 1 else ()
    want = (max(len(i1), 1), max(len(i2), 1))
    if len(vals) != want[0] or any(len(r) != want[1] for r in vals):
        raise LibertyError(f"table {group.group_name} ({group.args[0] if group.args else ''}): "
                           f"values are not {want[0]}x{want[1]}")
    return Table(tuple(i1), tuple(i2), tuple(tuple(r) for r in vals))


# ---------------------------------------------------------------- entries and points

_TABLE_EDGE = {"cell_rise": ("delay", "rise"), "cell_fall": ("delay", "fall"),
               "rise_transition": ("transition", "rise"), "fall_transition": ("transition", "fall"),
               "rise_constraint": ("constraint", "rise"), "fall_constraint": ("constraint", "fall")}
_POWER_EDGE = {"rise_power": "rise", "fall_power": "fall"}
_CAP_EDGE = {"capacitance": None, "rise_capacitance": "rise", "fall_capacitance": "fall"}


@dataclass(frozen=True)
class Entry:
    """One Liberty entry: a table (or a single number) and what names it."""
    cell: str
    corner: str
    kind: str
    pin: str
    related: str | None
    timing_type: str | None
    edge: str | None
    when: str | None
    table: Table
    sense: str | None = None          # timing_sense of a timing group
    lib: str = ""

    @property
    def key(self) -> tuple:
        return (self.cell, self.corner, self.kind, self.pin, self.related, self.timing_type, self.edge, self.when)


@dataclass(frozen=True)
class Point:
    """One Liberty number at one index point (SI units)."""
    cell: str
    corner: str
    kind: str
    pin: str
    related: str | None = None
    timing_type: str | None = None
    edge: str | None = None
    when: str | None = None
    index_1: float | None = None
    index_2: float | None = None
    value: float = 0.0
    lib: str = ""
    at: tuple[int, ...] = ()          # the index position in its table: (i, j), (i,) or ()

    @property
    def key(self) -> tuple:
        """The entry this point belongs to (cell, corner, kind, pin, related, timing_type, edge, when)."""
        return (self.cell, self.corner, self.kind, self.pin, self.related, self.timing_type, self.edge, self.when)

    def label(self) -> str:
        """'Q<-CLK rising_edge delay rise @ (2e-11 s, 1e-15 F)': one readable name for reports."""
        arc = self.pin + (f"<-{self.related}" if self.related and self.related != self.pin else "")
        kind = None if self.kind == self.timing_type else self.kind
        parts = [arc or "(cell)", self.timing_type, kind, self.edge, f"when {self.when}" if self.when else None]
        idx = ", ".join(f"{x:.4g}" for x in (self.index_1, self.index_2) if x is not None)
        return " ".join(p for p in parts if p) + (f" @ ({idx})" if idx else "")


def _scalar(v: float) -> Table:
    return Table((), (), ((v,),))


def _timing_entries(base: dict, pin: str, g, templates, units) -> list[Entry]:
    ttype = attr_text(g, "timing_type", "combinational")
    related = attr_text(g, "related_pin")
    out = []
    for t in g.groups:
        if t.group_name not in _TABLE_EDGE:
            continue
        kind, edge = _TABLE_EDGE[t.group_name]
        if ttype == "min_pulse_width":
            kind = "min_pulse_width"
        second = "cap" if kind in ("delay", "transition") else "time"
        out.append(Entry(**base, kind=kind, pin=pin, related=related, timing_type=ttype, edge=edge,
                         when=attr_text(g, "when"), table=_table(t, templates, units, units["time"], second),
                         sense=attr_text(g, "timing_sense")))
    return out


def _power_entries(base: dict, pin: str, g, templates, units) -> list[Entry]:
    out = []
    for t in g.groups:
        if t.group_name not in _POWER_EDGE:
            continue
        table = _table(t, templates, units, units["energy"], "cap")
        if table.index_1 == () and table.values == ((0.0,),):
            continue                                   # booked on another group (module docstring)
        out.append(Entry(**base, kind="internal_power", pin=pin, related=attr_text(g, "related_pin"),
                         timing_type=None, edge=_POWER_EDGE[t.group_name], when=attr_text(g, "when"), table=table))
    return out


def _pin_entries(base: dict, pin: str, p, templates, units) -> list[Entry]:
    out = []
    for attr, edge in _CAP_EDGE.items():
        v = attr_num(p, attr)
        if v is not None:
            out.append(Entry(**base, kind="capacitance", pin=pin, related=None, timing_type=None, edge=edge,
                             when=None, table=_scalar(v * units["cap"])))
    for attr, scale in (("max_capacitance", "cap"), ("max_transition", "time")):
        v = attr_num(p, attr)
        if v is not None:
            out.append(Entry(**base, kind=attr, pin=pin, related=None, timing_type=None, edge=None,
                             when=None, table=_scalar(v * units[scale])))
    for g in p.groups:
        if g.group_name == "timing":
            out += _timing_entries(base, pin, g, templates, units)
        elif g.group_name == "internal_power":
            out += _power_entries(base, pin, g, templates, units)
        elif g.group_name == "minimum_period":
            out.append(Entry(**base, kind="minimum_period", pin=pin, related=None, timing_type=None, edge=None,
                             when=attr_text(g, "when"), table=_scalar(attr_num(g, "constraint") * units["time"])))
    return out


def entries(path: str | Path, cell: str | None = None, text: str | None = None) -> list[Entry]:
    """Every entry of CELL (the file's only cell if None; every cell if cell == '*')."""
    lib = library(path, text)
    units, templates = _units(lib), _templates(lib)
    corner = corner_of(path, str(lib.args[0]) if lib.args else "")
    cells = lib.get_groups("cell") if cell == "*" else [_cell(lib, path, cell)]
    out = []
    for c in cells:
        base = {"cell": str(c.args[0]).strip('"'), "corner": corner, "lib": str(path)}
        for g in c.get_groups("leakage_power"):
            out.append(Entry(**base, kind="leakage_power", pin="", related=None, timing_type=None, edge=None,
                             when=attr_text(g, "when"), table=_scalar(attr_num(g, "value") * units["leakage"])))
        clp = attr_num(c, "cell_leakage_power")
        if clp is not None:
            out.append(Entry(**base, kind="cell_leakage_power", pin="", related=None, timing_type=None,
                             edge=None, when=None, table=_scalar(clp * units["leakage"])))
        for name, p in _pins(c).items():
            out += _pin_entries(base, name, p, templates, units)
    return out


def entry_points(e: Entry) -> list[Point]:
    """E at every index point of its table."""
    t = e.table
    head = dict(cell=e.cell, corner=e.corner, kind=e.kind, pin=e.pin, related=e.related,
                timing_type=e.timing_type, edge=e.edge, when=e.when, lib=e.lib)
    if not t.index_1:
        return [Point(**head, value=t.values[0][0])]
    if not t.index_2:
        return [Point(**head, index_1=x, value=t.values[i][0], at=(i,)) for i, x in enumerate(t.index_1)]
    return [Point(**head, index_1=x, index_2=y, value=t.values[i][j], at=(i, j))
            for i, x in enumerate(t.index_1) for j, y in enumerate(t.index_2)]


def points(lib_path: str | Path, cell: str | None = None, text: str | None = None) -> list[Point]:
    """Every entry of the cell at every index point (see the module docstring)."""
    return [p for e in entries(lib_path, cell, text) for p in entry_points(e)]


def table_of(point: Point, text: str | None = None) -> Table:
    """The whole table POINT was read from (to look it up between index points)."""
    for e in entries(point.lib, point.cell, text):
        if e.key == point.key:
            return e.table
    raise LibertyError(f"{point.lib}: no entry {point.label()}")


def find(pts: list[Point], key: tuple, at: tuple = ()) -> Point | None:
    """The point of entry KEY at index position AT, or None (the entry is gone)."""
    return next((p for p in pts if p.key == key and p.at == at), None)


def draw(pts: list[Point], seed: str) -> list[Point]:
    """One point per entry, its position drawn from sha256(seed, entry): the same seed always the
    same points (the score's draw, make xcheck)."""
    groups: dict[tuple, list[Point]] = {}
    for p in pts:
        groups.setdefault(p.key, []).append(p)
    out = []
    for key, members in groups.items():
        h = hashlib.sha256(f"{seed}|{key!r}".encode()).digest()
        out.append(members[int.from_bytes(h[:8], "big") % len(members)])
    return out
