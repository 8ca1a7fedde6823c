"""Liberty (NLDM) per cell and corner from our own ngspice characterisation.

    python -m irqsync.views.liberty [--corner typ ...] [cells...]     # default: every built cell

A flop/synchroniser's numbers come from its committed record cells/<cell>/<cell>__<lib corner>.char.json,
written by python -m irqsync.char (irqsync/char/record.py);
tie cells get a measured leakage (ngspice .op on the extraction), fill and tap cells have no
devices and get leakage 0. Units follow the kit Liberty: ns, pF, pW, pJ (= pF V^2) for energy.
Writes cells/<name>/<name>__<corner>.lib, e.g. irqsync_dff_x1__typ_1p20V_25C.lib.

An N-stage synchroniser is N ff groups (IQ1 <- D, IQ2 <- IQ1, ...) sharing CLK and the async pin;
Q is the last one. Its setup/hold/recovery/removal are those of stage 1 seen at Q after N edges.
A reset synchroniser has no data pin: IQ1's next state is the constant tied inside (the released
value), and its output has only that edge from CLK and the other from the async pin (RST_B clears,
RST presets, active high). Constraint tables are 1x1 where run.py measured them at the nominal slews.
"""
from __future__ import annotations

import argparse
import re
import sys
from pathlib import Path

import klayout.db as db

from irqsync.char import bench as B
from irqsync.char import record
from irqsync.char.spice import corner_header, load_subckt, measurements, run_deck
from irqsync.extract import PEX_DIR, built_cells, extract, gds_of
from irqsync.layout.boundary import boundary
from irqsync.paths import ROOT

NS, PF, PW, PJ = 1e9, 1e12, 1e12, 1e12
# the pulse cells' output as a function of their stages, as in their Verilog models (P = q2 XOR q3,
# P = q2 AND NOT q3); test_char checks these against the Verilog's gate primitive
PULSE_FUNCTION = {"irqsync_togglesync": "(IQ2^IQ3)", "irqsync_redge": "(IQ2&!IQ3)"}
TIE_PINS = {"irqsync_tiehi": ("L_HI", "1"), "irqsync_tielo": ("L_LO", "0")}


def lib_path(name: str, corner: str) -> Path:
    return ROOT / "cells" / name / f"{name}__{B.LIB_CORNER[corner]}.lib"


def area_um2(name: str) -> float:
    ly = db.Layout()
    ly.read(str(gds_of(name)))
    return boundary(ly.cell(name)).area()


def fmt(x: float) -> str:
    return f"{x:.6g}"


def vec(xs, scale) -> str:
    return ", ".join(fmt(x * scale) for x in xs)


def table(kind: str, template: str, i1, i2, vals, s1, s2, scale, ind: str) -> list[str]:
    rows = ", \\\n".join(f'{ind}    "{vec(r, scale)}"' for r in vals)
    return [f"{ind}{kind} ({template}) {{", f'{ind}  index_1 ("{vec(i1, s1)}");',
            f'{ind}  index_2 ("{vec(i2, s2)}");', f"{ind}  values ( \\", rows + " \\", f"{ind}  );",
            f"{ind}}}"]


def header(lib_name: str, corner: str, t: dict | None) -> list[str]:
    _, vdd, temp = B.CORNERS[corner]
    out = [f"library ({lib_name}) {{",
           '  comment : "irqsync-macro: characterised with ngspice on Magic RC extractions '
           'by python -m irqsync.char, then python -m irqsync.views.liberty";',
           *METHOD,
           "  delay_model : table_lookup;", "  capacitive_load_unit (1,pf);",
           '  current_unit : "1uA";', '  leakage_power_unit : "1pW";',
           '  pulling_resistance_unit : "1kohm";', '  time_unit : "1ns";', '  voltage_unit : "1V";',
           "  default_cell_leakage_power : 0;", "  default_fanout_load : 1;",
           "  default_inout_pin_cap : 0;", "  default_input_pin_cap : 0;",
           "  default_output_pin_cap : 0;", "  default_leakage_power_density : 0;",
           "  input_threshold_pct_fall : 50;", "  input_threshold_pct_rise : 50;",
           "  output_threshold_pct_fall : 50;", "  output_threshold_pct_rise : 50;",
           *[f"  slew_{e}_threshold_pct_{d} : {int(round(v * 100))};"
             for e, v in (("lower", B.SLEW_LO), ("upper", B.SLEW_HI)) for d in ("fall", "rise")],
           "  slew_derate_from_library : 1;",
           f"  nom_process : 1;", f"  nom_temperature : {fmt(temp)};", f"  nom_voltage : {fmt(vdd)};",
           f"  operating_conditions ({lib_name.split('__')[-1]}) {{",          # one name per corner: libs merge
           f"    process : 1;", f"    temperature : {fmt(temp)};", f"    voltage : {fmt(vdd)};", "  }",
           f"  default_operating_conditions : {lib_name.split('__')[-1]};"]
    if t:
        nd, nl, nc = len(t["delay_slews"]), len(t["loads"]), len(t["constr_slews"])
        out += [f"  default_max_transition : {fmt(max(t['delay_slews']) * NS)};",
                f"  lu_table_template (delay_{nd}x{nl}) {{", "    variable_1 : input_net_transition;",
                "    variable_2 : total_output_net_capacitance;",
                f'    index_1 ("{vec(t["delay_slews"], NS)}");', f'    index_2 ("{vec(t["loads"], PF)}");',
                "  }", f"  power_lut_template (power_{nd}x{nl}) {{",
                "    variable_1 : input_transition_time;", "    variable_2 : total_output_net_capacitance;",
                f'    index_1 ("{vec(t["delay_slews"], NS)}");', f'    index_2 ("{vec(t["loads"], PF)}");',
                "  }", f"  power_lut_template (passive_power_{nd}) {{", "    variable_1 : input_transition_time;",
                f'    index_1 ("{vec(t["delay_slews"], NS)}");', "  }"] + constraint_template(t["constr_slews"])
    return out


# How the entries a user cannot re-derive were measured (irqsync/char/measure.py), in the header
METHOD = [
    "  /* Input capacitance: the charge a driver delivers to the pin over its ramp and 0.3 ns after",
    "     it, divided by VDD, at each table slew (index_1 of the delay tables), in every state of",
    "     the other inputs and the stored values; capacitance is the worst (largest) of all, rise_ and",
    "     fall_capacitance the worst of each edge. On the kit's sg13g2_dfrbp_1 the same method reads",
    "     what README.md (Input capacitance) shows beside the kit Liberty's figures.",
    "     Leakage: supply power 1 ms after the state is set (settled), one leakage_power per",
    "     combination of input levels and output value, the mean over the hidden stage values that",
    "     share it; cell_leakage_power is the mean over those states.",
    "     Internal power: supply energy of the event from the start of its input ramp, less the",
    "     load's C VDD^2 on a rising output, at each table slew and load. The output arcs hold the",
    "     whole energy of a clock edge that switches them; the CLK pin's own rise_power holds only",
    "     edges that switch no output (its when), its fall_power the falling edges, each group the",
    "     mean over the reachable states (stages, inputs) its when holds in.",
    "     Async arcs (clear / preset): the worse of CLK high and CLK low.",
    "     Data and async pins' internal power: the supply energy of the pin's edge, CLK static, per",
    "     when (CLK and async levels for a data pin; for the async pin, where every stage already",
    "     holds the reset value, so that no edge of it switches an output), mean over stored values.",
    "     min_pulse_width: the narrowest full-swing pulse (so at least one ramp, slew / 0.6, wide)",
    "     after which the cell still works: CLK high (rise_constraint) or low (fall_constraint), every",
    "     such phase that wide, a new value reaching the output at its edge within 10 % of its",
    "     settled clock-to-Q; the async pin's active pulse resets every stage (the output then",
    "     follows the cycle model for N - 1 edges). minimum_period: the shortest 50 %-duty clock at",
    "     which the output, D toggling every cycle, holds the cycle model's value 1.1 x the settled",
    "     clock-to-Q after each edge. Both the worse of the capture values and of CLK high / low.",
    "     max_transition (inputs): the slew at which the pin's figure reaches 2x its value at the",
    "     fastest table slew (CLK: clock-to-Q at 5 fF, async pin: its assertion delay at 5 fF, data",
    "     pin: its capacitance), linear between table slews; the top slew where it never does.",
    "     max_capacitance (outputs): the load at which the output's 20-80 % transition (worst input",
    "     slew, every arc) reaches default_max_transition, linear between table loads. */",
]


def constraint_template(cs) -> list[str]:
    n = len(cs)
    return [f"  lu_table_template (constraint_{n}x{n}) {{",
            "    variable_1 : constrained_pin_transition;", "    variable_2 : related_pin_transition;",
            f'    index_1 ("{vec(cs, NS)}");', f'    index_2 ("{vec(cs, NS)}");', "  }",
            f"  lu_table_template (mpw_{n}) {{", "    variable_1 : constrained_pin_transition;",
            f'    index_1 ("{vec(cs, NS)}");', "  }"]


# ------------------------------------------------------------------ measured limits
MAX_TRAN_FACTOR = 2.0       # an input's figure may grow this much over its fastest-slew value


def slew_limit(slews, figure) -> float:
    """An input pin's max_transition: the slew at which its figure (per table slew) first reaches
    MAX_TRAN_FACTOR x its value at the fastest slew (linear between table slews); the top slew
    where it never does."""
    limit = MAX_TRAN_FACTOR * figure[0]
    for s0, s1, f0, f1 in zip(slews, slews[1:], figure, figure[1:]):
        if f1 >= limit:
            return s0 + (limit - f0) / (f1 - f0) * (s1 - s0)
    return slews[-1]


def load_limit(loads, transition, max_tran: float) -> float:
    """An output's max_capacitance from one transition table (rows over input slew): the load at
    which its worst row first reaches max_tran (linear between table loads, as STA reads it); the
    top load where it never does."""
    worst = [max(col) for col in zip(*transition)]
    for c0, c1, f0, f1 in zip(loads, loads[1:], worst, worst[1:]):
        if f1 >= max_tran:
            return c0 + (max_tran - f0) / (f1 - f0) * (c1 - c0)
    return loads[-1]


def nominal_column(t: dict) -> int:
    """Index of the nominal load (bench.CLOAD, 5 fF) in the delay tables."""
    return min(range(len(t["loads"])), key=lambda j: abs(t["loads"][j] - B.CLOAD))


def max_transition(c: dict, pin: str) -> float:
    """max_transition of an input pin: CLK by clock-to-Q (worse edge, 5 fF), the async pin by its
    assertion delay (5 fF), a data pin by its capacitance (worse edge)."""
    t, j = c["tables"], nominal_column(c["tables"])
    slews = t["delay_slews"]
    if pin == "CLK":
        fig = [max(t[f"cell_{e}"][i][j] for e in ("rise", "fall") if f"cell_{e}" in t) for i in range(len(slews))]
    elif pin == c["async_pin"]:
        fig = [row[j] for row in t["async_delay"]]
    else:
        pc = c["pin_caps"][pin]
        slews, fig = c["pin_caps"]["slews"], [max(r, f) for r, f in zip(pc["rise"], pc["fall"])]
    return slew_limit(slews, fig)


def max_capacitance(c: dict) -> float:
    """max_capacitance of the output: the smallest load_limit over its transition tables, against
    the top slew of the tables (default_max_transition)."""
    t = c["tables"]
    tables = [t[k] for k in ("rise_transition", "fall_transition", "async_transition") if k in t]
    return min(load_limit(t["loads"], tab, max(t["delay_slews"])) for tab in tables)


# ------------------------------------------------------------------ sequential cells
def _when(pins: list[str], values: dict[str, int]) -> str:
    return "&".join(p if values[p] else f"!{p}" for p in pins)


def _templates(t: dict) -> tuple[str, str, str]:
    nd, nl, nc = len(t["delay_slews"]), len(t["loads"]), len(t["constr_slews"])
    return f"delay_{nd}x{nl}", f"power_{nd}x{nl}", f"constraint_{nc}x{nc}"


def _async(c: dict):
    """(kind, active level, preset?, released level, 'asserted' expression) of the async pin."""
    A = c["async_pin"]
    if not A:
        return None, None, False, None, None
    kind, active = B.ASYNC_PINS[A]
    return kind, active, kind == "preset", 1 - active, (A if active else f"!{A}")


def _ffs(c: dict, first: int = 1) -> list[str]:
    """ff groups IQ<first>.. of a chain of c's stages."""
    A = c["async_pin"]
    kind, _, _, _, asserted = _async(c)
    out = []
    for q, src in stage_sources(c, first).items():
        k = q.removeprefix("IQ")
        out += [f"    ff (IQ{k}, IQN{k}) {{", f'      next_state : "{src}";', '      clocked_on : "CLK";']
        if A:
            out.append(f'      {kind} : "{asserted}";')
        out.append("    }")
    return out


def capacitance(c: dict, pin: str) -> list[str]:
    """A pin's capacitance (worst of both edges) and rise_/fall_capacitance (worst of each)."""
    pc = c["pin_caps"][pin]
    rise, fall = max(pc["rise"]), max(pc["fall"])
    return [f"      capacitance : {fmt(max(rise, fall) * PF)};", f"      rise_capacitance : {fmt(rise * PF)};",
            f"      fall_capacitance : {fmt(fall * PF)};"]


def stage_sources(c: dict, first: int = 1) -> dict[str, str]:
    """IQk -> what it takes at a rising CLK edge (its ff group's next_state): the stage before,
    or for the first stage the data pin (no data pin: the tied released value)."""
    D, n, preset = c["data_pin"], c["stages"], _async(c)[2]
    return {f"IQ{k}": f"IQ{k - 1}" if k > first else D or ("0" if preset else "1")
            for k in range(first, first + n)}


def after_edge(function: str, src: dict[str, str]) -> str:
    """An output function of the stages as it reads after a rising CLK edge."""
    return re.sub(r"\bIQ\d+\b", lambda m: src.get(m.group(0), m.group(0)), function)


def quiet_edge(outputs: list[tuple[str, dict[str, str]]], asserted: str | None) -> str:
    """`when` of a rising CLK edge that switches no output: the async pin asserted, or every output
    function the same before and after the edge."""
    same = "&".join(f"!(({after_edge(f, src)})^({f}))" for f, src in outputs)
    return f"{asserted}|({same})" if asserted else same


def passive_power(edge: str, slews, vals, ind: str) -> list[str]:
    """A rise_ / fall_power table over the pin's own slew."""
    return [f"{ind}{edge}_power (passive_power_{len(slews)}) {{", f'{ind}  index_1 ("{vec(slews, NS)}");',
            f'{ind}  values ("{vec(vals, PJ)}");', f"{ind}}}"]


def mpw(related: str, tables: dict[str, list[float]], cs) -> list[str]:
    """A min_pulse_width timing group: rise_constraint = the high pulse, fall_constraint = the
    low pulse, over the pin's own slew."""
    i6, i8 = " " * 6, " " * 8
    out = [f"{i6}timing () {{", f'{i8}related_pin : "{related}";', f"{i8}timing_type : min_pulse_width;"]
    for edge, vals in tables.items():
        out += [f"{i8}{edge}_constraint (mpw_{len(cs)}) {{", f'{i8}  index_1 ("{vec(cs, NS)}");',
                f'{i8}  values ("{vec(vals, NS)}");', f"{i8}}}"]
    return out + [f"{i6}}}"]


def worst(recs: list[dict], key: str):
    """A bisected table (list over slews, or a number) of a cell's arcs: the worst (largest) entry."""
    vals = [r["tables"][key] for r in recs if key in r["tables"]]
    return max(vals) if not isinstance(vals[0], list) else [max(x) for x in zip(*vals)]


def _clk_pin(recs: list[dict], outputs: list[tuple[str, dict[str, str]]]) -> list[str]:
    """CLK: capacitance, its measured max_transition (the worst arc), minimum_period and pulse
    widths (the worst arc), and internal power over the clock slew, each group the mean over the
    reachable states its `when` holds in: rise_power only on edges that switch no output (the
    output arcs hold the others whole); fall_power of the falling edge, where the masters take
    the value the next rising edge will show (the other group: the larger energy)."""
    c = recs[0]
    t, p = c["tables"], c["clk_power"]
    i6, i8 = " " * 6, " " * 8
    quiet = quiet_edge(outputs, _async(c)[4])

    def power(edge: str, vals) -> list[str]:
        return passive_power(edge, p["slews"], vals, i8)
    out = ["    pin (CLK) {", '      direction : "input";', "      clock : true;", *capacitance(c, "CLK"),
           f"      max_transition : {fmt(min(max_transition(r, 'CLK') for r in recs) * NS)};",
           f"{i6}minimum_period () {{", f"{i8}constraint : {fmt(worst(recs, 'min_period') * NS)};", f"{i6}}}",
           *mpw("CLK", {"rise": worst(recs, "mpw_high"), "fall": worst(recs, "mpw_low")}, t["constr_slews"])]
    out += [f"{i6}internal_power () {{", f'{i8}when : "{quiet}";', *power("rise", p["rise"]),
            *power("fall", p["fall"]), f"{i6}}}"]
    out += [f"{i6}internal_power () {{", f'{i8}when : "!({quiet})";', f'{i8}rise_power (scalar) {{ values ("0"); }}',
            *power("fall", p["fall_active"]), f"{i6}}}"]
    assert t["delay_slews"] == p["slews"], "CLK power measured at other slews than the tables'"
    return out + ["    }"]


# A pulse cell whose output cannot show a captured D edge (irqsync_redge: a falling D makes no
# pulse) takes that edge's setup / hold from the cell with the same stage 1 (the CDLs' stage-1 lines
# are equal but for the pin name, and the edges both cells show measure equal:
# tests/test_liberty_limits.py)
EDGE_DONOR = {"irqsync_redge": "irqsync_togglesync"}


def constraint_tables(c: dict) -> dict:
    """The record's tables, with the setup / hold tables of the D edges the cell cannot show taken
    from its EDGE_DONOR's record at the same corner."""
    donor = EDGE_DONOR.get(c["cell"])
    d = record.load(donor, c["corner"]) if donor else None
    extra = {k: v for k, v in (d["tables"] if d else {}).items()
             if k.startswith(("setup_", "hold_")) and k not in c["tables"]}
    return {**c["tables"], **extra}


def _data_pin(c: dict) -> list[str]:
    """The data pin with its setup / hold tables."""
    t, D, i6, i8 = constraint_tables(c), c["data_pin"], " " * 6, " " * 8
    con = _templates(t)[2]
    out = [f"    pin ({D}) {{", '      direction : "input";', '      nextstate_type : "data";',
           *capacitance(c, D), f"      max_transition : {fmt(max_transition(c, D) * NS)};"]
    if c["cell"] in EDGE_DONOR:
        out.append(f"      /* the setup / hold edges a pulse cannot show: measured on {EDGE_DONOR[c['cell']]} */")
    for ck in ("setup", "hold"):
        out += [f"{i6}timing () {{", f'{i8}related_pin : "CLK";', f"{i8}timing_type : {ck}_rising;"]
        for e in ("rise", "fall"):
            if f"{ck}_{e}" in t:          # a pulse cell: only the D edges that make a pulse
                out += table(f"{e}_constraint", con, t["constr_slews"], t["constr_slews"],
                             t[f"{ck}_{e}"], NS, NS, NS, i8)
        out.append(f"{i6}}}")
    return out + pin_power(c, D, lambda g: _levels(c, g)) + ["    }"]


def _levels(c: dict, g: dict) -> str:
    """`when` of a data pin's power group: the CLK level and the async pin's."""
    A, active = c["async_pin"], _async(c)[1]
    parts = ["CLK" if g["clk"] else "!CLK"]
    if A:
        parts.append(A if (active if g["asserted"] else 1 - active) else f"!{A}")
    return "&".join(parts)


def pin_power(c: dict, pin: str, when) -> list[str]:
    """The internal_power groups of a data or async pin (record pin_power), one per `when`."""
    p, i6, i8 = c["pin_power"][pin], " " * 6, " " * 8
    out = []
    for g in p["groups"]:
        out += [f"{i6}internal_power () {{", f'{i8}when : "{when(g)}";',
                *passive_power("rise", p["slews"], g["rise"], i8),
                *passive_power("fall", p["slews"], g["fall"], i8), f"{i6}}}"]
    return out


def _async_pin(recs: list[dict], stages: list[str]) -> list[str]:
    """The async pin: max_transition, recovery / removal of its release (rising for active low,
    falling for RST), the active pulse's min_pulse_width (the worst arc) and its own internal
    power: where every stage holds the reset value (STAGES: the cell's ff variables) no edge of it
    switches an output, so both edges count there, per CLK level; elsewhere its assertion is an
    output's async arc (energy there) and a release cannot happen: 0."""
    c = recs[0]
    t, A, i6, i8 = c["tables"], c["async_pin"], " " * 6, " " * 8
    kind, active, preset, released, _ = _async(c)
    con = _templates(t)[2]
    rel = "rise" if released else "fall"
    out = [f"    pin ({A}) {{", '      direction : "input";', f'      nextstate_type : "{kind}";',
           *capacitance(c, A), f"      max_transition : {fmt(max_transition(c, A) * NS)};"]
    for ck in ("recovery", "removal"):
        out += [f"{i6}timing () {{", f'{i8}related_pin : "CLK";', f"{i8}timing_type : {ck}_rising;",
                *table(f"{rel}_constraint", con, t["constr_slews"], t["constr_slews"], t[ck],
                       NS, NS, NS, i8), f"{i6}}}"]
    out += mpw(A, {"rise" if active else "fall": worst(recs, "mpw_async")}, t["constr_slews"])
    reset = "&".join(q if preset else f"!{q}" for q in stages)
    out += pin_power(c, A, lambda g: f"{'CLK' if g['clk'] else '!CLK'}&{reset}")
    out += [f"{i6}internal_power () {{", f'{i8}when : "!({reset})";', f'{i8}rise_power (scalar) {{ values ("0"); }}',
            f'{i8}fall_power (scalar) {{ values ("0"); }}', f"{i6}}}"]
    return out + ["    }"]


def _out_pin(c: dict, function: str) -> list[str]:
    t, Q, A, i6, i8 = c["tables"], c["out_pin"], c["async_pin"], " " * 6, " " * 8
    dly, pwr, _ = _templates(t)
    kind, active, preset, _, _ = _async(c)
    out = [f"    pin ({Q}) {{", '      direction : "output";', f'      function : "{function}";',
           f"      max_capacitance : {fmt(max_capacitance(c) * PF)};",
           f"{i6}timing () {{", f'{i8}related_pin : "CLK";', f"{i8}timing_sense : non_unate;",
           f"{i8}timing_type : rising_edge;"]
    edges = [e for e in ("rise", "fall") if f"cell_{e}" in t]     # no D: only the released edge
    for e in edges:
        out += table(f"cell_{e}", dly, t["delay_slews"], t["loads"], t[f"cell_{e}"], NS, PF, NS, i8)
        out += table(f"{e}_transition", dly, t["delay_slews"], t["loads"], t[f"{e}_transition"],
                     NS, PF, NS, i8)
    out.append(f"{i6}}}")
    if A:
        e = "rise" if preset else "fall"
        # asserting the pin drives the output to the reset value: same direction iff active high preset
        sense = "positive_unate" if active == int(preset) else "negative_unate"
        out += [f"{i6}timing () {{", f'{i8}related_pin : "{A}";',
                f"{i8}timing_sense : {sense};", f"{i8}timing_type : {kind};",
                *table(f"cell_{e}", dly, t["delay_slews"], t["loads"], t["async_delay"], NS, PF, NS, i8),
                *table(f"{e}_transition", dly, t["delay_slews"], t["loads"], t["async_transition"],
                       NS, PF, NS, i8), f"{i6}}}"]
    out += [f"{i6}internal_power () {{", f'{i8}related_pin : "CLK";']
    for e in edges:
        out += table(f"{e}_power", pwr, t["delay_slews"], t["loads"], t[f"{e}_power"], NS, PF, PJ, i8)
    out.append(f"{i6}}}")
    if A:
        e = "rise" if preset else "fall"
        out += [f"{i6}internal_power () {{", f'{i8}related_pin : "{A}";',
                *table(f"{e}_power", pwr, t["delay_slews"], t["loads"], t["async_power"], NS, PF, PJ, i8),
                f"{i6}}}"]
    return out + ["    }"]


def seq_cell(c: dict | list[dict], area: float) -> list[str]:
    """One cell group from its record, or from the records of its arcs (bench.ARCS, in order): the
    first arc gives the cell's own figures (leakage, CLK, async pin); each arc adds its ff groups
    (once per Liberty ff prefix), its data pin (once per pin) and its output pin."""
    recs = c if isinstance(c, list) else [c]
    arcs = B.ARCS.get(recs[0]["cell"], (None,)) if isinstance(c, list) else (None,)
    c = recs[0]
    A = c["async_pin"]
    out = [f"  cell ({c['cell']}) {{", f"    area : {fmt(area)};",
           f"    cell_leakage_power : {fmt(c['leakage'] * PW)};"]
    if c.get("constraints_from"):
        out.insert(1, f"    /* setup/hold/recovery/removal measured on {c['constraints_from']}: same stage 1 */")
    for st in c["leakage_states"]:
        out += ["    leakage_power () {", f"      value : {fmt(st['power'] * PW)};",
                f'      when : "{_when(list(st["pins"]), st["pins"])}";', "    }"]
    chains = sorted({(a.first if a else 1): r for r, a in reversed(list(zip(recs, arcs)))}.items())
    for first, r in chains:
        out += _ffs(r, first)      # once per chain (arcs through the same stages share them)
    outputs = [(output_function(r, a), stage_sources(r, a.first if a else 1)) for r, a in zip(recs, arcs)]
    out += _clk_pin(recs, outputs)
    first_of_pin: dict[str, dict] = {}
    for r in recs:
        if r["data_pin"]:
            first_of_pin.setdefault(r["data_pin"], r)
    for r in first_of_pin.values():
        out += _data_pin(r)
    if A:
        stages = [q for first, r in chains for q in stage_sources(r, first)]
        out += _async_pin(recs, stages)
    for r, a in zip(recs, arcs):
        out += _out_pin(r, output_function(r, a))
    return out + ["  }"]


def output_function(r: dict, a) -> str:
    """The Liberty function of an arc's output: its last stage, or the pulse/arc function."""
    last = (a.first if a else 1) + r["stages"] - 1
    return (a and a.function) or PULSE_FUNCTION.get(r["cell"], f"IQ{last}")


# ------------------------------------------------------------------ physical-only cells
def device_count(name: str) -> int:
    _, body = load_subckt(PEX_DIR / f"{name}.spice", name)
    return sum(1 for ln in body.splitlines() if ln[:1] in "Xx")


def tie_leakage(name: str, corner: str) -> float:
    """Supply power (W) of a tie cell with its output open, from a .op on its extraction."""
    ports, body = load_subckt(PEX_DIR / f"{name}.spice", name)
    vdd = B.CORNERS[corner][1]
    conn = " ".join(p.lower() if p.upper() in ("VDD", "VSS") else "out" for p in ports)
    deck = "\n".join([f"* {name} leakage", corner_header(corner), body, f"VVDD vdd 0 {vdd}", "VVSS vss 0 0",
                      f"XDUT {conn} {name}", ".tran 1p 2n", ".meas tran ivdd AVG i(VVDD) FROM=1n TO=2n",
                      ".end", ""])
    log, _ = run_deck(deck)
    m = measurements(log)
    if "ivdd" not in m:
        raise RuntimeError(f"{name} {corner}: leakage run failed\n{log[-1500:]}")
    return -m["ivdd"] * vdd


def physical_cell(name: str, corner: str, area: float) -> list[str]:
    n_dev = device_count(name)
    out = [f"  cell ({name}) {{", f"    area : {fmt(area)};"]
    if name in TIE_PINS:
        pin, func = TIE_PINS[name]
        out += [f"    cell_leakage_power : {fmt(tie_leakage(name, corner) * PW)};",
                f"    pin ({pin}) {{", '      direction : "output";', f'      function : "{func}";', "    }"]
    else:
        if n_dev:
            raise ValueError(f"{name}: {n_dev} devices in a fill/tap extraction")
        out += ["    cell_leakage_power : 0;", "    dont_touch : true;", "    dont_use : true;"]
        if "fill" in name:
            out.append("    is_filler_cell : true;")
    return out + ["  }"]


def physical(name: str) -> bool:
    return name in TIE_PINS or any(k in name for k in ("fill", "tap"))


def text(name: str, corner: str, root: Path = ROOT) -> str | None:
    """One Liberty's text: a sequential cell's from its committed record (None if it has none at
    this corner), a physical cell's from its extraction (a tie's leakage measured now). There is
    no date line: the text depends only on the record and the layout."""
    lib_name = f"{name}__{B.LIB_CORNER[corner]}"
    area = area_um2(name)
    arcs = B.ARCS.get(name)
    if physical(name):
        if not (PEX_DIR / f"{name}.spice").exists():
            extract(name)
        body, t = physical_cell(name, corner, area), None
    else:
        c = [record.load(f"{name}@{a.out}", corner, root) for a in arcs] if arcs else record.load(name, corner, root)
        if c is None or (arcs and None in c):
            return None
        t = (c[0] if arcs else c)["tables"]
        body = seq_cell(c, area)
    # arcs whose constraint tables have another size than the first arc's (the REQ flop's SEND)
    more = {tuple(r["tables"]["constr_slews"]) for r in c} - {tuple(t["constr_slews"])} if arcs else ()
    head = header(lib_name, corner, t) + [ln for cs in sorted(more) for ln in constraint_template(cs)]
    return "\n".join(head + body + ["}", ""])


def write(name: str, corner: str) -> Path | None:
    """Write one Liberty; None for a sequential cell not yet characterised at this corner."""
    s = text(name, corner)
    if s is None:
        return None
    p = lib_path(name, corner)
    p.parent.mkdir(parents=True, exist_ok=True)
    p.write_text(s)
    return p


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    ap.add_argument("--corner", action="append", choices=list(B.CORNERS))
    ap.add_argument("cells", nargs="*")
    a = ap.parse_args(argv)
    for name in a.cells or [n for n in built_cells() if n.startswith("irqsync_")]:
        for corner in a.corner or list(B.CORNERS):
            p = write(name, corner)
            print(f"LIB {name:24s} {corner:5s} -> " + (str(p.relative_to(ROOT)) if p else "not characterised"))
    return 0


if __name__ == "__main__":
    sys.exit(main())
