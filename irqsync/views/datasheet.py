"""`python -m irqsync.views.datasheet [cells...]`: one-page datasheet cells/<name>/<name>.md per cell.

Every figure on the page is read from a file that exists; nothing is typed in:
- function and pin order from the Verilog model (its `// name: function` first line and port list),
- pin directions, uses and size from the LEF, devices and the PMOS/NMOS ratio from the CDL
  (the header's own statement, plus the median Wp/Wn the cell report measures the same way),
- timing, pin capacitance and power at typ from cells/<name>/<name>__typ_1p20V_25C.lib,
- tau / MTBF from build/char/*.json (and its clock-to-Q vs ln(offset) samples, drawn as a PNG)
  or from the rows of reports/performance.md that name the cell.
A missing source gives a "not yet characterised" line instead of a number.
"""
from __future__ import annotations

import json
import math
import re
import sys
from pathlib import Path

from irqsync.cdl import preamble, subckt
from irqsync.kit import rules
from irqsync.paths import BUILD, CELLS, ROOT
from irqsync.views.cellreport import devices, lef_sizes, pn_ratio
from irqsync.views.lef import lef_pins

CHAR = BUILD / "char"
PERFORMANCE = ROOT / "reports" / "performance.md"
MONTECARLO = ROOT / "reports" / "montecarlo.md"
TYP = "typ_1p20V_25C"
PLOT_LIMIT = 50_000          # bytes; every committed file stays under 50 KB


# --- Verilog -------------------------------------------------------------------------------------

def verilog_function(text: str) -> str:
    """The model's first comment line says what the cell does: `// name: function`."""
    m = re.match(r"\s*//\s*\S+:\s*(.+)", text)
    return m.group(1).strip() if m else ""


def verilog_ports(text: str) -> list[tuple[str, str]]:
    """[(port, input|output|inout)] in the module's port order."""
    m = re.search(r"^\s*module\s+\w+\s*\(([^)]*)\)\s*;", text, re.M)
    order = [p.strip() for p in m.group(1).split(",") if p.strip()] if m else []
    kind = {}
    for d, names in re.findall(r"^\s*(input|output|inout)\b(?:\s+(?:reg|wire))?\s+([^;]+);", text, re.M):
        for n in names.split(","):
            kind[n.strip()] = d
    return [(p, kind.get(p, "?")) for p in order]


# --- LEF -----------------------------------------------------------------------------------------

def lef_pin_attrs(text: str) -> dict[str, dict[str, str]]:
    """PIN -> {DIRECTION, USE} of one LEF macro."""
    out = {}
    for m in re.finditer(r"^\s*PIN\s+(\S+)(.*?)^\s*END\s+\1", text, re.M | re.S):
        out[m.group(1)] = dict(re.findall(r"^\s*(DIRECTION|USE)\s+(\S+)\s*;", m.group(2), re.M))
    return out


# --- Liberty -------------------------------------------------------------------------------------

def _lib_tokens(text: str):
    text = re.sub(r"/\*.*?\*/", " ", text, flags=re.S)
    text = re.sub(r"\\\n", " ", text)
    return re.findall(r'"(?:[^"\\]|\\.)*"|[{}();:,]|[^\s{}();:,"]+', text)


def parse_liberty(text: str) -> dict:
    """A Liberty file as nested groups: {"type", "args", "attrs": {k: v}, "groups": [...]}.
    Complex attributes (index_1, values, capacitive_load_unit ...) keep their argument list."""
    toks, i = _lib_tokens(text), 0

    def group(kind: str, args: list[str]) -> dict:
        nonlocal i
        g = {"type": kind, "args": args, "attrs": {}, "groups": []}
        while i < len(toks) and toks[i] != "}":
            name = toks[i]
            i += 1
            if toks[i] == ":":                       # simple attribute
                g["attrs"][name] = toks[i + 1].strip('"')
                i += 2
                if i < len(toks) and toks[i] == ";":
                    i += 1
                continue
            assert toks[i] == "(", f"Liberty: unexpected {toks[i]!r} after {name}"
            i += 1
            vals = []
            while toks[i] != ")":
                if toks[i] != ",":
                    vals.append(toks[i].strip('"'))
                i += 1
            i += 1
            if i < len(toks) and toks[i] == "{":
                i += 1
                g["groups"].append(group(name, vals))
                i += 1                               # the closing brace
            else:
                g["attrs"][name] = vals
                if i < len(toks) and toks[i] == ";":
                    i += 1
        return g

    root = group("root", [])
    return root["groups"][0] if root["groups"] else root


def _floats(vals: list[str]) -> list[list[float]]:
    return [[float(x) for x in v.replace(",", " ").split()] for v in vals]


def liberty_tables(cell: dict) -> tuple[list[list[str]], list[list[str]]]:
    """(pin rows, arc rows) of one Liberty cell group, each value as written in the file.
    An arc row shows a table's first row (smallest index_1) over all index_2 points."""
    pins, arcs = [], []
    for p in (g for g in cell["groups"] if g["type"] == "pin"):
        name = p["args"][0]
        a = p["attrs"]
        limit = a.get("max_transition") or a.get("max_capacitance") or "-"
        pins.append([name, a.get("direction", ""), a.get("capacitance", "-"), limit, a.get("function", "-")])
        for t in (g for g in p["groups"] if g["type"] in ("timing", "internal_power")):
            ta = t["attrs"]
            kind = ta.get("timing_type", "combinational") if t["type"] == "timing" else "internal_power"
            if "when" in ta:
                kind += f" when {ta['when']}"
            for tbl in t["groups"]:
                vals = tbl["attrs"].get("values")
                if not vals:
                    continue
                first = _floats(vals)[0]
                i1 = _floats(tbl["attrs"].get("index_1", [""]))[0]
                i2 = _floats(tbl["attrs"].get("index_2", [""]))[0]
                at, over = (f"{i1[0]:g}" if i1 else "-", i2) if i2 else ("-", i1)   # 1-D: the row is index_1
                arcs.append([f"{ta.get('related_pin', '')} -> {name}", kind, tbl["type"], at,
                             ", ".join(f"{x:g}" for x in over) or "-", ", ".join(f"{x:g}" for x in first)])
    return pins, arcs


def _shown(path: Path) -> str:
    return str(path.relative_to(ROOT)) if path.is_relative_to(ROOT) else path.name


def liberty_section(path: Path, name: str) -> list[str]:
    if not path.is_file():
        return [f"Not yet characterised: no `{_shown(path)}` (timing and power come from it)."]
    lib = parse_liberty(path.read_text())
    cell = next((g for g in lib["groups"] if g["type"] == "cell" and g["args"][:1] == [name]), None)
    if cell is None:
        return [f"`{path.name}` has no cell `{name}`."]
    la = lib["attrs"]
    units = (f"time {la.get('time_unit', '?')}, capacitance {' '.join(la.get('capacitive_load_unit', ['?']))}, "
             f"leakage {la.get('leakage_power_unit', '?')}")
    pins, arcs = liberty_tables(cell)
    out = [f"From `{path.name}` ({units}).", "",
           "| pin | direction | capacitance | max_transition (in) / max_capacitance (out) | function |",
           "|---|---|---|---|---|"] + ["| " + " | ".join(r) + " |" for r in pins]
    leak = cell["attrs"].get("cell_leakage_power")
    if leak:
        out += ["", f"Leakage (cell_leakage_power): {leak}."]
    periods = [g["attrs"]["constraint"] for p in cell["groups"] if p["type"] == "pin"
               for g in p["groups"] if g["type"] == "minimum_period"]
    if periods:
        out += ["", f"Minimum clock period (minimum_period): {periods[0]}."]
    if arcs:
        out += ["", "| arc | type | table | at index_1 | over index_2 (1-D: index_1) | values |",
                "|---|---|---|---|---|---|"] + ["| " + " | ".join(r) + " |" for r in arcs]
    return out


# --- metastability -------------------------------------------------------------------------------

def _find(obj, pred, path=()):
    """Every (key path, dict) in a JSON tree for which pred(dict) holds."""
    if isinstance(obj, dict):
        if pred(obj):
            yield path, obj
        for k, v in obj.items():
            yield from _find(v, pred, path + (str(k),))
    elif isinstance(obj, list):
        for k, v in enumerate(obj):
            yield from _find(v, pred, path + (str(k),))


CLKQ_KEYS = ("clkq", "clk_to_q", "clk2q", "tcq", "cq")


def tau_records(name: str, char_dir: Path = CHAR) -> list[tuple[str, dict]]:
    """(source, record) for every JSON dict under build/char that carries a numeric tau and
    belongs to this cell (the cell's name is in the key path or the record, or else in the file's
    path under build/char)."""
    out = []
    for f in sorted(char_dir.rglob("*.json")) if char_dir.is_dir() else []:
        try:
            data = json.loads(f.read_text())
        except (OSError, ValueError):
            continue
        for path, rec in _find(data, lambda d: isinstance(d.get("tau"), (int, float))):
            named = {p for p in path if p.startswith(("irqsync_", "sg13g2_"))}
            named |= {rec[k] for k in ("cell", "subckt") if isinstance(rec.get(k), str)}
            rel = f.relative_to(char_dir)
            if name in named or (not named and name in str(rel)):
                out.append((str(rel) + "".join(f"[{p}]" for p in path), rec))
    return out


def performance_rows(name: str, path: Path = PERFORMANCE) -> list[str]:
    """The header and the rows naming the cell, of each markdown table in reports/performance.md."""
    if not path.is_file():
        return []
    out, header, shown = [], [], False
    for line in path.read_text().splitlines():
        if not line.startswith("|"):
            header, shown = [], False
        elif len(header) < 2:                    # a table's header row and its --- row
            header.append(line)
        elif re.search(rf"\b{re.escape(name)}\b", line):
            if not shown:
                out += ([""] if out else []) + header
                shown = True
            out.append(line)
    return out


def plot_clkq(rec: dict, png: Path, title: str) -> bool:
    """Clock-to-Q against ln(offset) from a tau record's samples, a small PNG. False if the
    record has no samples."""
    key = next((k for k in CLKQ_KEYS if isinstance(rec.get(k), list)), None)
    offs = rec.get("offsets")
    if key is None or not isinstance(offs, list) or len(offs) != len(rec[key]) or not offs:
        return False
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    pts = [(math.log(o), q * 1e12) for o, q in zip(offs, rec[key]) if o and o > 0 and q is not None]
    fig, ax = plt.subplots(figsize=(4, 2.6), dpi=80)
    ax.plot([p[0] for p in pts], [p[1] for p in pts], "o-", ms=3, lw=1)
    ax.set_xlabel("ln(offset from balance / s)")
    ax.set_ylabel("clock-to-Q (ps)")
    ax.set_title(title, fontsize=8)
    ax.grid(alpha=0.3)
    fig.tight_layout()
    fig.savefig(png, format="png")
    plt.close(fig)
    if png.stat().st_size > PLOT_LIMIT:
        png.unlink()
        raise RuntimeError(f"{png} over {PLOT_LIMIT} bytes")
    return True


FLOP = "irqsync_dff_x1"      # the flop whose tau is run
# cells built from FLOP's own stage (the same plan, another output drive): its tau is theirs
SAME_STAGE = {"irqsync_dff_x2": FLOP}
# the MTBF a synchroniser's records carry (irqsync.char.run, reports/performance.md)
MTBF_TEXT = ("MTBF = exp(t_r / tau) / (T0 f_clk f_data) with f_clk = 500 MHz, f_data = 100 MHz and "
             "t_r = T - t_setup (T = 2 ns; t_setup the cell's worse D setup, which bounds stage 2's own "
             "setup from q1 from above, since D passes the input inverters first)")


def flop_tau_citation(name: str, char_dir: Path = CHAR) -> list[str]:
    """Tau is a property of the resolving flop stage, run on irqsync_dff_x1 only (time): cite it for
    a cell of the same stage; say plainly that a synchroniser's own stage was not run."""
    if name not in SAME_STAGE:
        return [f"Tau was not run on this cell. Its stages are the synchronisers' own flop stage "
                f"(`irqsync.cells.flop.stage`, on in-cell Metal2), not {FLOP}'s Metal1-only stage, "
                "so no measured tau applies; the not-met list holds this figure (stage-1 tau)."]
    taus = [(w, r["tau"]) for w, r in tau_records(FLOP, char_dir) if "[" not in w]
    if not taus:
        return []
    return [f"Tau was not run on this cell. Its stage is the {FLOP} stage with a second output "
            "finger; that flop's tau: "
            + ", ".join(f"{t * 1e12:.1f} ps (`build/char/{w}`)" for w, t in taus) + f"; see `{FLOP}.md`."]


def metastability_section(name: str, d: Path, char_dir: Path = CHAR, perf: Path = PERFORMANCE) -> list[str]:
    recs = tau_records(name, char_dir)
    probe = next((r["tau_probe"] for _, r in recs if r.get("tau_probe")), None)
    out = [f"Stage 1's tau, run by the characteriser on the whole extracted cell and read at `{probe}`, "
           f"the net where stage 2 reads stage 1 (the flop's method); {MTBF_TEXT}.", ""] if probe else []
    for where, rec in recs:
        scalars = ", ".join(f"{k} = {v:.4g}" for k, v in rec.items() if isinstance(v, (int, float)))
        out.append(f"- `build/char/{where}`: {scalars}")
    png = d / f"{name}.png"
    typ_first = sorted(recs, key=lambda r: "typ" not in r[0])     # plot the typ corner if there is one
    plotted = next((where for where, rec in typ_first if plot_clkq(rec, png, f"{name}: {where}")), None)
    if plotted:
        out += ["", f"![clock-to-Q vs ln offset]({png.name})", "",
                f"Clock-to-Q against ln(offset) from `build/char/{plotted}`."]
    elif png.exists():
        png.unlink()                              # a plot whose data is gone would be stale
    if not recs and name != FLOP:
        out += flop_tau_citation(name, char_dir)
    rows = performance_rows(name, perf)
    if rows:
        out += ([""] if out else []) + [f"From `{_shown(perf)}`:", ""] + rows
    return (out or ["Not yet characterised: no tau data in `build/char/*.json` and no row for this cell "
                    "in `reports/performance.md`."]) + montecarlo_lines(name, d)


def montecarlo_lines(name: str, d: Path, path: Path = MONTECARLO) -> list[str]:
    """The Monte Carlo tau rows naming the cell in reports/montecarlo.md, and its tau histogram
    (cells/<name>/<name>_mc_tau.svg, written by python -m irqsync.char.montecarlo --report)."""
    rows, svg = performance_rows(name, path), d / f"{name}_mc_tau.svg"
    if not rows and not svg.is_file():
        return []
    out = ["", f"Monte Carlo spread of tau (local mismatch, typ), from `{_shown(path)}`:", ""] + rows
    return out + (["", f"![tau histogram, Monte Carlo]({svg.name})"] if svg.is_file() else [])


# --- page ----------------------------------------------------------------------------------------

def _read(p: Path) -> str:
    return p.read_text() if p.is_file() else ""


def schematic_section(name: str, cdl: str) -> list[str]:
    sub = subckt(cdl, name) if cdl else None
    if sub is None:
        return ["No CDL schematic yet."]
    devs = devices(sub[1])
    n_n, n_p = sum(k == "n" for k, *_ in devs), sum(k == "p" for k, *_ in devs)
    w_n, w_p = sum(w for k, *_, w in devs if k == "n"), sum(w for k, *_, w in devs if k == "p")
    header = re.sub(r"\s+", " ", preamble(cdl))
    stated = [s.strip() for s in re.split(r"(?<=\.)\s+(?=[A-Z])", header) if re.search(r"ratio|rise|fall", s, re.I)]
    ratio = pn_ratio(devs)
    out = [f"Subckt `{name} {' '.join(sub[0])}`: {len(devs)} transistors ({n_n} NMOS, {n_p} PMOS), "
           f"total W {w_n:.2f} um NMOS / {w_p:.2f} um PMOS."]
    if ratio is not None:
        out.append(f"Median Wp/Wn of the complementary pairs: {ratio:g}.")
    if devs:
        out += [f"CDL header: {s}" for s in stated] or ["CDL header: no PMOS/NMOS ratio or rise/fall statement yet."]
    return [" ".join(out)] if len(out) == 1 else ["- " + s for s in out]


def pins_section(lef: str, ports: list[tuple[str, str]]) -> list[str]:
    attrs, rects = lef_pin_attrs(lef), lef_pins(lef)
    model = dict(ports)
    names = [p for p, _ in ports] + sorted(set(attrs) - set(model))
    out = ["| pin | LEF direction | LEF use | Verilog | Metal1 pin shape (um) |", "|---|---|---|---|---|"]
    for p in names:
        a = attrs.get(p, {})
        r = rects.get(p, [])
        box = (f"({min(x[0] for x in r):.3f}, {min(x[1] for x in r):.3f}) - "
               f"({max(x[2] for x in r):.3f}, {max(x[3] for x in r):.3f})") if r else "-"
        supply = a.get("USE") in ("POWER", "GROUND")
        in_model = model.get(p, "not in model" + (" (supply)" if supply else ""))
        out.append(f"| {p} | {a.get('DIRECTION', 'not in LEF')} | {a.get('USE', '-')} | {in_model} | {box} |")
    return out


def size_section(name: str, lef: str) -> str:
    size = lef_sizes(lef).get(name)
    if size is None:
        return "No LEF yet."
    site = rules.site()
    return (f"{size[0]:.3f} x {size[1]:.3f} um = {size[0] * size[1]:.3f} um2 "
            f"({size[0] / site.width:g} sites of {site.name} {site.width:g} um), from `{name}.lef`.")


def page(name: str, cells_dir: Path = CELLS, char_dir: Path = CHAR, perf: Path = PERFORMANCE) -> str:
    d = cells_dir / name
    v, lef, cdl = _read(d / f"{name}.v"), _read(d / f"{name}.lef"), _read(d / f"{name}.cdl")
    ports = verilog_ports(v)
    parts = [f"# {name}", "", f"**Function.** {verilog_function(v) or 'no Verilog model yet.'}", "",
             "## Pins", ""] + pins_section(lef, ports) + [
             "", "## Schematic", ""] + schematic_section(name, cdl) + [
             "", "## Size", "", size_section(name, lef),
             "", "## Timing and power at typ (mos_tt, 1.20 V, 25 C)", ""] + liberty_section(
                 d / f"{name}__{TYP}.lib", name) + [
             "", "## Metastability (tau, MTBF)", ""] + (
                 metastability_section(name, d, char_dir, perf) if "CLK" in dict(ports)
                 else ["Not applicable: the cell stores no state."])
    return "\n".join(parts) + "\n"


def write(name: str, cells_dir: Path = CELLS) -> Path:
    path = cells_dir / name / f"{name}.md"
    path.write_text(page(name, cells_dir))
    return path


def main(argv=None) -> int:
    names = (argv if argv is not None else sys.argv[1:]) or sorted(
        p.name for p in CELLS.iterdir() if (p / f"{p.name}.v").is_file())
    for n in names:
        print(f"[datasheet] {write(n)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
