"""Liberty view of a bank at each corner: an extracted timing model (ETM) from OpenSTA.

OpenSTA reads the leaf cells' Liberty (cells/<leaf>/<leaf>__<corner>.lib, from our own
characterisation), links the bank's Verilog wrapper, and `write_timing_model` folds the paths
between the bank's ports into one cell: CLK->Q[i], setup/hold of D[i], recovery/removal of RST_B
(as far as the leaf Liberty carries those arcs) and the asynchronous RST_B->Q[i] arc (through the
reset synchroniser's clear and the channel's clear/preset). The wrapper has no wires of its own
besides the leaf-to-leaf nets (one short Metal3 track per row), so no parasitics are added.

Two things OpenSTA does not do by itself, and why this module does them:
* it searches no path through a leaf's clear/preset arc unless `sta_preset_clear_arcs_enabled`
  is set, so without it the model has no RST_B->Q[i] arc at all;
* `write_timing_model` writes every arc it finds as a plain input->output (`combinational`) or
  clocked check (`setup_rising`/`hold_rising`), whatever the leaf arc was. `async_types` puts the
  asynchronous meaning back on the reset port: recovery/removal, and clear (the model's arc
  has only a falling Q: positive_unate) or preset (only a rising Q: negative_unate), so a block
  STA treats the bank's reset like a kit flop's (async group, clear arcs off by default).

And two things the model needs that OpenSTA does not write: `area` is the macro's LEF SIZE (OpenSTA
writes the sum of the leaf cells' areas, without the taps, power columns, trunk and fill), and
power (irqsync.macro.power: leakage and internal power summed from the leaf Liberty).

    python -m irqsync.macro.liberty --channels 64 --depth 2 --reset low [--corner typ ...]
"""
from __future__ import annotations

import argparse
import re
import subprocess
import sys
import tempfile
from decimal import Decimal
from pathlib import Path

from irqsync.char.bench import LIB_CORNER
from irqsync.macro import power
from irqsync.macro.leaf import CDL_DIR
from irqsync.macro.spec import Spec

STA = "sta"


class LibertyError(RuntimeError):
    """No model could be written; one line saying why."""


def leaf_lib(cell: str, corner: str, cells_dir: Path = CDL_DIR) -> Path:
    return Path(cells_dir) / cell / f"{cell}__{LIB_CORNER[corner]}.lib"


def leaf_libs(spec: Spec, corner: str, cells_dir: Path = CDL_DIR) -> list[Path]:
    """The leaf Liberty files the bank needs at a corner; LibertyError names the missing ones."""
    libs = [leaf_lib(c, corner, cells_dir) for c in (spec.rstsync_cell, spec.sync_cell)]
    missing = [str(p) for p in libs if not p.is_file()]
    if missing:
        raise LibertyError(f"no leaf Liberty at {corner}: {', '.join(missing)}")
    return libs


def bank_lib_path(spec: Spec, corner: str, out: Path) -> Path:
    return Path(out) / f"{spec.name}__{LIB_CORNER[corner]}.lib"


def script(spec: Spec, wrapper: Path, libs: list[Path], lib: Path) -> str:
    """OpenSTA commands: link the wrapper on the leaf Liberty and write the ETM. The clock period
    only names the clock in the model; the arcs do not depend on it."""
    lines = ["set sta_preset_clear_arcs_enabled 1"] + [f"read_liberty {p}" for p in libs]
    lines += [f"read_verilog {wrapper}", f"link_design {spec.name}",
              "create_clock -name CLK -period 10 [get_ports CLK]",
              f"write_timing_model -library_name {lib.stem} -cell_name {spec.name} {lib}"]
    return "\n".join(lines) + "\n"


CHECK_TYPES = {"setup_rising": "recovery_rising", "hold_rising": "removal_rising"}


def _braced(text: str, start: re.Match) -> tuple[int, int]:
    """(start, end) of the group whose opening brace ends the match `start`, braces matched."""
    depth, i = 1, start.end()
    while depth:
        depth += {"{": 1, "}": -1}.get(text[i], 0)
        i += 1
    return start.start(), i


def recovery_removal(group: str) -> str:
    """A check on the reset port: setup/hold as OpenSTA writes it -> recovery/removal."""
    return re.sub(r"timing_type\s*:\s*(setup_rising|hold_rising)\s*;",
                  lambda m: f"timing_type : {CHECK_TYPES[m.group(1)]};", group)


def clear_preset(group: str, reset_port: str) -> str:
    """A combinational arc from the reset port -> clear (only Q falls) or preset (only Q rises)."""
    if not re.search(r"timing_type\s*:\s*combinational\s*;", group):
        return group
    rise, fall = "cell_rise" in group, "cell_fall" in group
    if rise == fall:
        raise LibertyError(f"{reset_port} arc with {'both' if rise else 'no'} output edges: not a clear or preset")
    kind, sense = ("clear", "positive_unate") if fall else ("preset", "negative_unate")
    return re.sub(r"timing_type\s*:\s*combinational\s*;",
                  f"timing_sense : {sense};\n        timing_type : {kind};", group)


def async_types(text: str, reset_port: str) -> str:
    """The ETM text with the reset port's checks as recovery/removal and its arcs to the outputs
    as clear/preset (see the module doc)."""
    pin = re.search(rf'pin\s*\(\s*"?{re.escape(reset_port)}"?\s*\)\s*\{{', text)
    if not pin:
        raise LibertyError(f"no pin {reset_port} in the model")
    a, b = _braced(text, pin)
    from_reset = re.compile(rf'related_pin\s*:\s*"?{re.escape(reset_port)}"?\s*;')
    out, last = [], 0
    for m in re.finditer(r"timing\s*\(\s*\)\s*\{", text):
        s, e = _braced(text, m)
        g = text[s:e]
        if a <= s < b:
            g = recovery_removal(g)
        elif from_reset.search(g):
            g = clear_preset(g, reset_port)
        out += [text[last:s], g]
        last = e
    return "".join(out + [text[last:]])


def lef_size(text: str, name: str) -> tuple[Decimal, Decimal]:
    """(width, height) of MACRO name in a LEF text, as written (exact decimals)."""
    m = re.search(rf"MACRO\s+{re.escape(name)}\s.*?SIZE\s+([0-9.]+)\s+BY\s+([0-9.]+)\s*;", text, re.S)
    if not m:
        raise LibertyError(f"no SIZE of MACRO {name} in the LEF")
    return Decimal(m.group(1)), Decimal(m.group(2))


def macro_area(spec: Spec, lef: Path) -> Decimal:
    """Width x height of the bank's LEF (the one the tiler wrote beside the wrapper); without
    one, of the LEF text the tiler writes from its plan on the default leaves (the same SIZE)."""
    if Path(lef).is_file():
        text = Path(lef).read_text()
    else:
        from irqsync.macro import bank, views
        from irqsync.macro.leaf import LeafError, Leaves
        try:
            text = views.lef(bank.plan(spec, Leaves()))
        except LeafError as e:
            raise LibertyError(f"no LEF {lef}, and no plan of the bank: {e}") from None
    w, h = lef_size(text, spec.name)
    return w * h


def _cell(text: str, spec: Spec) -> re.Match:
    m = re.search(rf'cell\s*\(\s*"?{re.escape(spec.name)}"?\s*\)\s*\{{', text)
    if not m:
        raise LibertyError(f"no cell {spec.name} in the model")
    return m


def _area(text: str, spec: Spec) -> re.Match:
    """The cell's area line (OpenSTA writes it without the closing ';')."""
    m = re.compile(r"\n(\s*)area\s*:[^;\n]*;?").search(text, _cell(text, spec).end())
    if not m:
        raise LibertyError(f"no area in cell {spec.name}")
    return m


def with_area(text: str, spec: Spec, area: Decimal) -> str:
    """The model's cell area set to `area`."""
    m = _area(text, spec)
    return f"{text[:m.start()]}\n{m.group(1)}area : {format(area.normalize(), 'f')};{text[m.end():]}"


def into_pin(text: str, pin: str, lines: list[str]) -> str:
    """Lines added at the end of a pin group of the model."""
    m = re.search(rf'pin\s*\(\s*"?{re.escape(pin)}"?\s*\)\s*\{{', text)
    if not m:
        raise LibertyError(f"no pin {pin} in the model")
    end = _braced(text, m)[1] - 1                          # the pin's closing brace
    return text[:end].rstrip(" ") + "\n".join(lines) + "\n    " + text[end:]


def with_power(text: str, spec: Spec, libs: list[Path]) -> str:
    """The model with the bank's power (irqsync.macro.power): internal_power in the pins,
    cell_leakage_power and the rules (a comment) after the area, the power templates and the
    operating conditions in the library. libs: the reset synchroniser's and the channel's."""
    p = power.bank_power(spec, dict(zip(("rst", "sync"), libs)), power.header_units(text))
    names = power.template_names(p)
    for (pin, rel), edges in sorted(p.groups.items(), key=str):
        text = into_pin(text, pin, power.group_lines(rel, edges, names))
    a = _area(text, spec).end()
    rules = "\n       ".join(power.RULES.splitlines())
    text = f"{text[:a]}\n    cell_leakage_power : {p.leakage:.10g};\n    /* {rules} */{text[a:]}"
    line = text.rfind("\n", 0, _cell(text, spec).start()) + 1
    head = power.templates(names) + ([] if "operating_conditions" in text[:line] else conditions(libs[-1]))
    return text[:line] + "\n".join(head) + "\n\n" + text[line:]


def conditions(leaf: Path) -> list[str]:
    """The leaf library's operating_conditions group and default_operating_conditions, for the
    model: OpenSTA takes the supply voltage of a cell's output switching power from them (the ETM
    has none, so the bank's outputs would switch at 0 V). Both leaves are of the same corner."""
    text = Path(leaf).read_text()
    g = re.search(r"\n\s*operating_conditions\s*\([^)]*\)\s*\{", text)
    d = re.search(r"\n\s*default_operating_conditions\s*:[^;]*;", text)
    if not (g and d):
        raise LibertyError(f"{leaf}: no operating_conditions for the model's supply voltage")
    return [text[g.start() + 1:_braced(text, g)[1]], d.group().strip("\n")]


def run_sta(tcl: str, cwd: Path) -> str:
    with tempfile.NamedTemporaryFile("w", suffix=".tcl", dir=cwd, delete=False) as f:
        f.write(tcl)
    try:
        p = subprocess.run([STA, "-no_init", "-no_splash", "-exit", f.name], cwd=cwd,
                           capture_output=True, text=True, timeout=600)
    finally:
        Path(f.name).unlink()
    log = p.stdout + p.stderr
    bad = [ln for ln in log.splitlines() if re.match(r"\s*(Error|Warning)", ln)]
    if p.returncode != 0 or bad:
        raise LibertyError(f"sta failed (rc {p.returncode}): {(bad or log.splitlines()[-1:] or ['?'])[0].strip()}")
    return log


def write(spec: Spec, wrapper: Path, out: Path, corner: str, cells_dir: Path = CDL_DIR) -> Path:
    """The bank's Liberty at one corner (out/<bank>__<corner>.lib)."""
    lib = bank_lib_path(spec, corner, out)
    libs = [p.resolve() for p in leaf_libs(spec, corner, cells_dir)]
    Path(out).mkdir(parents=True, exist_ok=True)
    run_sta(script(spec, Path(wrapper).resolve(), libs, lib.resolve()), Path(out))
    if not lib.is_file():
        raise LibertyError(f"sta wrote no {lib}")
    text = with_area(async_types(lib.read_text(), spec.reset_port), spec,
                     macro_area(spec, Path(wrapper).with_suffix(".lef")))
    try:
        lib.write_text(with_power(text, spec, libs))
    except power.PowerError as e:
        raise LibertyError(str(e)) from None
    return lib


def write_all(spec: Spec, wrapper: Path, out: Path, cells_dir: Path = CDL_DIR) -> tuple[dict[str, Path], list[str]]:
    """The bank's Liberty at every corner whose leaf Liberty exists: ({corner: path}, [why not ...])."""
    made, missing = {}, []
    for corner in LIB_CORNER:
        try:
            made[corner] = write(spec, wrapper, out, corner, cells_dir)
        except LibertyError as e:
            missing.append(str(e))
    return made, missing


def check(lib: Path, spec: Spec) -> dict[str, list[str]]:
    """Read the model back with OpenSTA and list its pins' timing arcs: {pin: [timing_type ...]}.
    The text is parsed for the arcs; OpenSTA reading it without a message is the syntax check."""
    run_sta(f"read_liberty {Path(lib).resolve()}\n", Path(lib).parent)
    text = Path(lib).read_text()
    arcs: dict[str, list[str]] = {}
    for m in re.finditer(r"pin\s*\(\s*\"?([^\")]+)\"?\s*\)\s*\{(.*?)(?=\n\s*pin\s*\(|\n\s*bus\s*\(|\Z)", text, re.S):
        arcs[m.group(1)] = re.findall(r"timing_type\s*:\s*\"?(\w+)", m.group(2))
    if f"cell ({spec.name})" not in text and f'cell ("{spec.name}")' not in text:
        raise LibertyError(f"{lib}: no cell {spec.name}")
    return arcs


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--channels", default=64)
    ap.add_argument("--depth", default=2)
    ap.add_argument("--reset", default="low")
    ap.add_argument("--drive", default=1)
    ap.add_argument("--resetsync", default=2)
    ap.add_argument("--out", default="build/macro")
    ap.add_argument("--corner", action="append", choices=sorted(LIB_CORNER))
    a = ap.parse_args(argv)
    spec = Spec.make(a.channels, a.depth, a.reset, a.drive, a.resetsync)
    wrapper = Path(a.out) / f"{spec.name}.v"
    if not wrapper.is_file():
        print(f"{wrapper}: no wrapper; run: python -m irqsync.macro first", file=sys.stderr)
        return 2
    rc = 0
    for corner in a.corner or list(LIB_CORNER):
        try:
            print(write(spec, wrapper, Path(a.out), corner))
        except LibertyError as e:
            print(e, file=sys.stderr)
            rc = 1
    return rc


if __name__ == "__main__":
    sys.exit(main())
