"""What a user reads: the figures of reports/performance.md and a datasheet found by their table
labels (not by today's numbers), each with where it stands in the text (so a damage can edit it).
Split from figures.py, which measures and judges them."""
from __future__ import annotations

import re
from dataclasses import dataclass

YEAR = 365.25 * 24 * 3600


# ----------------------------------------------------------------------------- what a user reads
# reports/performance.md: per corner (a "### typ (...)" heading) a table of quantities (rows) for
# the flop and the kit flop (columns "<cell> (Magic RC)"), and a table of every clocked cell (rows).
# The labels below are the report's own; a figure is found by label and cell, never by position.
UNITS = {"ps": 1e-12, "fJ": 1e-15, "GHz": 1e9, "s": 1.0}
QUANTITY_ROWS = {
    "clk→Q rise": ("clkq_rise",), "clk→Q fall": ("clkq_fall",),
    "setup, D rise / fall": ("setup_rise", "setup_fall"),
    "max toggle": ("max_toggle",), "max toggle, cycled rule": ("max_toggle_cycled",),
    "tau, worse of D rise/fall": ("tau",), "tau D rise / D fall": ("tau_rise", "tau_fall"),
    "T0": ("T0",), "MTBF 2-stage": ("mtbf2",), "MTBF 3-stage": ("mtbf3",),
    "energy/clock, D static": ("energy_static",), "energy/clock, D toggling": ("energy_toggling",)}
CELL_COLUMNS = {"clk→Q rise / fall": ("clkq_rise", "clkq_fall"), "setup rise / fall": ("setup_rise", "setup_fall"),
                "energy static / toggling": ("energy_static", "energy_toggling")}
TARGET_COLUMNS = {"tau ours/kit": "tau_ratio", "max toggle ours/kit": "max_toggle_ratio"}
STAGE_TABLE = "synchroniser"        # first header of the stage-1 tau table (one row a synchroniser)
CORNER_HEADING = re.compile(r"^#+\s+(typ|slow|fast)\b")
_ABSENT = {"–", "-", ""}


@dataclass(frozen=True)
class Shown:
    """One number as the Markdown shows it: its figure, value in SI (None: shown as absent), and
    where it stands (line, table column, item of an "a / b" cell), so a copy can be damaged."""
    key: str
    value: float | None
    cell: str
    corner: str | None
    site: str                     # which table (or datasheet line) shows it
    line: int
    start: int                    # character span of the number in that line
    end: int
    text: str
    unit: float


def split_label(label: str) -> tuple[str, float]:
    """'clk→Q rise (ps)' -> ('clk→Q rise', 1e-12); no unit -> (label, 1.0)."""
    m = re.fullmatch(r"(.*?)\s*\(([^()]+)\)", label.strip())
    return (m.group(1), UNITS[m.group(2)]) if m and m.group(2) in UNITS else (label.strip(), 1.0)


def number(text: str, unit: float) -> float | None:
    """A shown number in SI: '182.4' x unit, '4.12e-10', '10^4.2 y' (years) -> s, '–' -> None,
    '1.307 (met)' -> 1.307."""
    t = text.strip()
    if t in _ABSENT:
        return None
    m = re.fullmatch(r"10\^(-?[\d.]+) y", t)
    if m:
        return 10 ** float(m.group(1)) * YEAR
    return float(t.split()[0]) * unit


@dataclass(frozen=True)
class Cell:
    """A table cell's text (stripped) and where it starts in its line."""
    text: str
    start: int


def row_cells(line: str) -> list[Cell]:
    """The cells of a Markdown table row, each with its offset in the line."""
    out, pos = [], line.index("|") + 1
    for raw in line.strip()[1:-1].split("|"):
        out.append(Cell(raw.strip(), pos + len(raw) - len(raw.lstrip())))
        pos += len(raw) + 1
    return out


def items(c: Cell) -> list[Cell]:
    """The numbers of an "a / b" cell, each with its offset (a value with a note, "1.307 (met)",
    is its number alone)."""
    out, pos = [], c.start
    for part in c.text.split(" / "):
        out.append(Cell(part.split(" (")[0].strip(), pos))
        pos += len(part) + 3
    return out


def md_tables(text: str):
    """(corner, header texts, [(line index, row cells)]) of every Markdown table in TEXT; corner
    from the latest heading naming one (None before any)."""
    lines, corner, out, i = text.splitlines(), None, [], 0
    while i < len(lines):
        m = CORNER_HEADING.match(lines[i])
        if m:
            corner = m.group(1)
        if lines[i].startswith("|") and i + 1 < len(lines) and re.fullmatch(r"\|[-|: ]+\|", lines[i + 1].strip()):
            header = [c.text for c in row_cells(lines[i])]
            rows, i = [], i + 2
            while i < len(lines) and lines[i].startswith("|"):
                rows.append((i, row_cells(lines[i])))
                i += 1
            out.append((corner, header, rows))
            continue
        i += 1
    return out


def _shown(keys, c: Cell, unit, **where) -> list[Shown]:
    parts = items(c)
    if len(parts) != len(keys):
        return []
    return [Shown(k, number(p.text, unit), text=p.text, start=p.start, end=p.start + len(p.text), unit=unit, **where)
            for k, p in zip(keys, parts)]


def report_figures(text: str, cell: str) -> list[Shown]:
    """Every figure of CELL that reports/performance.md shows: its column of the per-corner
    quantity table and its row of the clocked-cell table."""
    out = []
    for corner, header, rows in md_tables(text):
        if header[0] == "quantity":
            col = next((j for j, h in enumerate(header) if h.startswith(f"{cell} (")), None)
            for ln, cells in rows if col is not None else ():
                label, unit = split_label(cells[0].text)
                if label in QUANTITY_ROWS and col < len(cells):
                    out += _shown(QUANTITY_ROWS[label], cells[col], unit, cell=cell, corner=corner,
                                  site="quantity table", line=ln)
        elif header[0] == STAGE_TABLE:
            for ln, cells in rows:
                if cells[0].text != cell:
                    continue
                for j, h in enumerate(header):
                    label, unit = split_label(h)
                    if label in QUANTITY_ROWS and j < len(cells):
                        out += _shown(QUANTITY_ROWS[label], cells[j], unit, cell=cell, corner=corner,
                                      site="stage-tau table", line=ln)
        elif header[0] == "cell" and "clk→Q rise / fall (ps)" in header:
            for ln, cells in rows:
                if cells[0].text != cell:
                    continue
                for j, h in enumerate(header):
                    label, unit = split_label(h)
                    if label in CELL_COLUMNS:
                        out += _shown(CELL_COLUMNS[label], cells[j], unit, cell=cell, corner=corner,
                                      site="clocked-cell table", line=ln)
                break                          # a cell with two rows (two arcs): its first
    return out


def report_pair(text: str) -> tuple[str, str]:
    """(ours, kit) from the title "# Performance: <ours> against <kit>"."""
    m = re.search(r"^# Performance: (\S+) against (\S+)", text, re.M)
    if not m:
        raise ValueError("reports/performance.md: no '# Performance: <ours> against <kit>' title")
    return m.group(1), m.group(2)


def report_ratios(text: str) -> list[Shown]:
    """The targets table: ours/kit ratios of tau and max toggle per corner (cell: ours); and each
    synchroniser's stage-1 tau ratio (cell: its row's, corner: the heading's)."""
    ours, out = report_pair(text)[0], []
    for corner, header, rows in md_tables(text):
        if header[0] == STAGE_TABLE:
            for ln, cells in rows:
                for j, h in enumerate(header):
                    key = next((k for lbl, k in TARGET_COLUMNS.items() if h.startswith(lbl)), None)
                    if key and j < len(cells) and cells[j].text not in ("not run", "–"):
                        out += _shown((key,), cells[j], 1.0, cell=cells[0].text, corner=corner,
                                      site="stage-tau table", line=ln)
            continue
        if header[0] != "corner":
            continue
        for ln, cells in rows:
            for j, h in enumerate(header):
                key = next((k for lbl, k in TARGET_COLUMNS.items() if h.startswith(lbl)), None)
                if key and j < len(cells) and cells[j].text != "not run":
                    out += _shown((key,), cells[j], 1.0, cell=ours, corner=cells[0].text.split()[0],
                                  site="targets table", line=ln)
    return out


def stage_probes(text: str, corner: str) -> dict[str, str]:
    """{synchroniser: the net its stage-1 tau is read at} from the stage-tau table at CORNER."""
    out = {}
    for c, header, rows in md_tables(text):
        if c == corner and header[0] == STAGE_TABLE and "read at" in header:
            j = header.index("read at")
            out.update({cells[0].text: cells[j].text.strip("`") for _, cells in rows})
    return out


def report_cells(text: str, corner: str) -> list[str]:
    """The cells of the clocked-cell table at CORNER, in the report's order, once each."""
    names: list[str] = []
    for c, header, rows in md_tables(text):
        if c == corner and header[0] == "cell" and "clk→Q rise / fall (ps)" in header:
            for _, cells in rows:
                if cells[0].text not in names:
                    names.append(cells[0].text)
    return names


DATASHEET_LINE = re.compile(r"^- `[^`]*?([A-Za-z0-9_]+)__(typ|slow|fast)\.json(?:\[(\w+)\])?`: (.*)$")
DATASHEET_KEYS = {None: ("clkq_rise", "clkq_fall", "setup_rise", "setup_fall", "energy_static",
                         "energy_toggling", "max_toggle", "tau", "T0"),
                  "tau_rise": ("tau", "T0", "balance"), "tau_fall": ("tau", "T0", "balance")}


def datasheet_figures(text: str, cell: str) -> list[Shown]:
    """The figures a datasheet's metastability section lists for CELL ("- `..cell__typ.json`:
    key = value, ..." and "[tau_rise]" / "[tau_fall]" lines, SI numbers)."""
    out = []
    for ln, line in enumerate(text.splitlines()):
        m = DATASHEET_LINE.match(line)
        if not m or m.group(1) != cell or m.group(3) not in DATASHEET_KEYS:
            continue
        sub = m.group(3)
        for p in re.finditer(r"(\w+) = ([^,\s]+)", line[m.start(4):]):
            k, v = p.group(1), p.group(2)
            if k in DATASHEET_KEYS[sub]:
                key = k if sub is None else f"{k}_{sub.split('_')[1]}"       # tau_rise, T0_rise, balance_rise
                at0 = m.start(4) + p.start(2)
                out.append(Shown(key, number(v, 1.0), cell, m.group(2), "datasheet", ln, at0, at0 + len(v), v, 1.0))
    return out
