"""The independent bench's fixed list and its committed report.

    python -m irqsync_xbench --report reports/xbench --jobs N      (make xbench)

The list: every entry of every clocked cell's Liberty, at every corner, each at one index point
fixed by the entry's kind (``fixed``), the same on every commit:

* an entry whose Liberty value is the worst over conditions (``compare.worst_over_conditions``:
  pin capacitance, min_pulse_width, an output's async arc) at its table's first point (fastest
  slew, smallest load). There the conditions lie furthest apart (sync2r_x1 typ: the D pin 4 vs
  42 fF with CLK high / low, the async delay 378 vs 422 ps, the async pulse 228 vs 299 ps; at slow
  slews every pulse is one whole ramp, the definition's floor), so the best case written in place
  of the worst shows;
* every other entry at its table's last point (slowest slew, largest load): the largest number
  the table states, the one a worst-case path reads.

A scalar has its one point. The other index points are the score's (``make xcheck``).

The report, one file per cell and corner (``reports/xbench/<cell>__<corner>.md``): the sha256 of the
Liberty file it checked, the run (command, commit, date), and per point the Liberty value, the
simulated value, the slope a search measured at its answer (``compare.widening``), the error,
the limit and the verdict; for a worst-over-conditions entry also how many conditions were
simulated and the best and the worst of them (the damage "a max taken for a min" is built from
these). ``reports/xbench.md`` sums the files up.

``check`` is what CI holds the report to (tests/test_xbench.py): a file for every clocked cell and
corner, its hash equal to the committed Liberty's, its points exactly the fixed list of that
Liberty, every verdict what ``compare.judge`` says again on the stored numbers, and every point
outside tolerance listed in reports/not_met.md (an "independent bench" row naming the cell, the
corner and the point's label in backquotes).
"""
from __future__ import annotations

import datetime
import hashlib
import math
import re
import subprocess
import sys
import tempfile
import threading
import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

from irqsync.paths import ROOT
from irqsync_xbench import compare as C
from irqsync_xbench import liberty as L

REPORT_DIR = ROOT / "reports" / "xbench"
SUMMARY = ROOT / "reports" / "xbench.md"
NOT_MET = ROOT / "reports" / "not_met.md"
COLUMNS = ("entry", "at", "Liberty", "simulated", "slope", "error", "limit", "verdict", "conditions")
MISS_FIGURE = "independent bench"           # the not-met rows that list a point outside tolerance


class ReportError(ValueError):
    """A report file that cannot be read as written here; one line."""


# ----------------------------------------------------------------------------- the list

def fixed(pts: list[L.Point]) -> list[L.Point]:
    """One point per entry of PTS (one Liberty's), at the position the module docstring gives."""
    groups: dict[tuple, list[L.Point]] = {}
    for p in pts:
        groups.setdefault(p.key, []).append(p)
    out = []
    for members in groups.values():
        p0 = members[0]
        model = L.cell_model(p0.lib, p0.cell)
        first = C.worst_over_conditions(p0, model)
        out.append(min(members, key=lambda p: p.at) if first else max(members, key=lambda p: p.at))
    return out


def fixed_points(lib: Path, cell: str | None = None) -> list[L.Point]:
    return fixed(L.points(lib, cell))


def liberty_hash(lib: Path) -> str:
    return hashlib.sha256(Path(lib).read_bytes()).hexdigest()


# ----------------------------------------------------------------------------- one point measured

@dataclass(frozen=True)
class Row:
    """One point of the report."""
    point: L.Point
    simulated: float | None
    slope: float | None = None
    conditions: tuple = ()             # (count, best name, best value, worst name, worst value)
    note: str = ""                     # why there is no simulated value

    @property
    def verdict(self) -> C.Verdict:
        return C.judge(self.point, self.simulated, slope=self.slope)


def measure(point: L.Point, netlist: Path, run_dir: Path) -> Row:
    """POINT simulated by the independent bench; a bench that fails gives a Row without a value
    (its verdict FAIL) and the first line of why."""
    from irqsync_xbench import simulate as S
    try:
        model = L.cell_model(point.lib, point.cell)
        run_dir = Path(tempfile.mkdtemp(dir=run_dir))
        if S.per_condition(point, model) is not None:
            per = S.simulate_conditions(point, model, netlist, run_dir)
            best, worst = min(per, key=per.get), max(per, key=per.get)
            return Row(point, per[worst], None, (len(per), best, per[best], worst, per[worst]))
        v = S.simulate(point, model, netlist, run_dir)
        return Row(point, float(v), getattr(v, "slope", None))
    except Exception as e:                       # noqa: BLE001 - a point's failure is its verdict
        first = (str(e).strip().splitlines() or [type(e).__name__])[0]
        return Row(point, None, note=f"{type(e).__name__}: {first}"[:200])


def cache_group(p: L.Point) -> tuple:
    """Points one per-process cache of simulate serves (measured one after the other, so the second
    finds the first's runs): an output arc's delay / transition / energy at one point; an input
    pin's capacitances, internal power and max_transition; a cell's leakage states."""
    from irqsync_xbench.simulate import is_arc
    head = (p.cell, p.corner)
    if is_arc(p, L.cell_model(p.lib, p.cell)):
        return head + ("arc", p.related, p.pin, p.edge, p.index_1, p.index_2)
    if p.kind in ("capacitance", "max_transition", "internal_power"):
        return head + ("pin", p.pin)
    if p.kind in ("leakage_power", "cell_leakage_power"):
        return head + ("leakage",)
    return head + (p.kind, p.pin, p.related, p.timing_type, p.edge, p.when, p.at)


COST_ORDER = {"slow": 0, "typ": 1, "fast": 2}
SEARCHES = ("max_capacitance", "minimum_period", "min_pulse_width", "constraint", "max_transition")


def _cost(group: list[L.Point]) -> tuple:
    """Dearest first (slow corner, searches, big groups), so a pool of threads ends together."""
    p = group[0]
    return (COST_ORDER.get(p.corner, 3), -sum(q.kind in SEARCHES for q in group), -len(group))


def run(points: list[L.Point], netlists: dict[str, Path], run_root: Path, jobs: int,
        log=lambda s: print(s, file=sys.stderr, flush=True)) -> list[Row]:
    """Every point measured, JOBS groups at a time (spice.py's semaphore bounds ngspice too);
    progress through LOG. The rows come back in the order of POINTS."""
    groups: dict[tuple, list[L.Point]] = {}
    for p in points:
        groups.setdefault(cache_group(p), []).append(p)
    order = sorted(groups.values(), key=_cost)
    done, lock, t0 = [0], threading.Lock(), time.time()
    rows: dict[int, Row] = {}
    index = {id(p): i for i, p in enumerate(points)}

    def one(group):
        for p in group:
            folder = run_root / "runs" / p.cell / p.corner
            folder.mkdir(parents=True, exist_ok=True)
            r = measure(p, netlists[p.cell], folder)
            with lock:
                rows[index[id(p)]] = r
                done[0] += 1
                log(f"[xbench] {done[0]}/{len(points)} {time.time() - t0:.0f} s  {r.verdict.text}")

    with ThreadPoolExecutor(jobs) as ex:
        list(ex.map(one, order))
    return [rows[i] for i in range(len(points))]


# ----------------------------------------------------------------------------- the report files

def report_path(cell: str, corner: str, out_dir: Path = REPORT_DIR) -> Path:
    return Path(out_dir) / f"{cell}__{corner}.md"


def _num(x: float | None) -> str:
    if x is None:
        return "-"
    return "inf" if x == math.inf else f"{x:.6e}"


def _parse_num(s: str) -> float | None:
    s = s.strip()
    if s == "-":
        return None
    if s == "inf":
        return math.inf
    try:
        return float(s)
    except ValueError:
        raise ReportError(f"not a number: {s!r}") from None


def _at(p: L.Point) -> str:
    return ",".join(map(str, p.at)) or "-"


def _cell_text(s: str) -> str:
    return s.replace("|", "\\|")


def row_line(r: Row) -> str:
    v = r.verdict
    cond = ""
    if r.conditions:
        n, bn, bv, wn, wv = r.conditions
        cond = f"{n}; best {bn} = {_num(bv)}; worst {wn} = {_num(wv)}"
    elif r.note:
        cond = r.note
    cells = [f"`{r.point.label()}`", _at(r.point), _num(r.point.value), _num(r.simulated), _num(r.slope),
             _num(v.error), _num(v.limit if math.isfinite(v.limit) else None), "OK" if v.ok else "FAIL", cond]
    return "| " + " | ".join(_cell_text(c) for c in cells) + " |"


def file_text(cell: str, corner: str, lib: Path, rows: list[Row], run_line: str) -> str:
    ok = sum(r.verdict.ok for r in rows)
    head = [f"# Independent bench, fixed list: {cell} at {corner}", "",
            f"Liberty: `{Path(lib).relative_to(ROOT)}`", f"sha256: `{liberty_hash(lib)}`",
            f"Run: {run_line}", f"Points: {len(rows)}, {ok} OK, {len(rows) - ok} FAIL", "",
            "Values in SI units (s, F, J, W); slope: d(clock-to-Q excess)/d(time) at a search's answer; "
            "conditions: how many, the best and the worst (worst-over-conditions entries).", "",
            "| " + " | ".join(COLUMNS) + " |", "|" + "---|" * len(COLUMNS)]
    return "\n".join(head + [row_line(r) for r in rows]) + "\n"


def run_line(argv: list[str], root: Path = ROOT) -> str:
    """`command` at commit <hash>, <date>: the run that made a report."""
    head = subprocess.run(["git", "rev-parse", "HEAD"], cwd=root, capture_output=True, text=True).stdout.strip()
    dirty = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"], cwd=root,
                           capture_output=True, text=True).stdout.strip()
    cmd = "python -m irqsync_xbench " + " ".join(argv)
    return (f"`{cmd}` at commit {head or 'unknown'}{' (with uncommitted changes)' if dirty else ''}, "
            f"{datetime.date.today().isoformat()}")


@dataclass(frozen=True)
class Stored:
    """One report row read back."""
    label: str
    at: str
    value: float | None
    simulated: float | None
    slope: float | None
    verdict: str
    conditions: str


@dataclass(frozen=True)
class Report:
    cell: str
    corner: str
    lib: str
    sha256: str
    run: str
    rows: tuple[Stored, ...]


def read(path: Path) -> Report:
    """A report file; ReportError (one line) on anything it does not hold as written."""
    path = Path(path)
    if not path.is_file():
        raise ReportError(f"{path}: no such report")
    text = path.read_text()
    m = re.match(r"# Independent bench, fixed list: (\S+) at (\S+)\n", text)
    lib, sha, run_ = (re.search(rf"^{k}: (.+)$", text, re.M) for k in ("Liberty", "sha256", "Run"))
    if not (m and lib and sha and run_):
        raise ReportError(f"{path}: header incomplete (title, Liberty, sha256, Run)")
    from irqsync.notmet import split_row, table_span
    lines = text.splitlines()
    first, end = table_span(text)
    if first == end or tuple(split_row(lines[first])) != COLUMNS:
        raise ReportError(f"{path}: no table with columns {' | '.join(COLUMNS)}")
    if any(ln.strip() for ln in lines[end:]):
        raise ReportError(f"{path}: text after the table (line {end + 1})")
    rows = []
    for n, ln in enumerate(lines[first + 2:end], first + 3):
        c = split_row(ln)
        if len(c) != len(COLUMNS) or not (c[0].startswith("`") and c[0].endswith("`")) or c[7] not in ("OK", "FAIL"):
            raise ReportError(f"{path}: line {n} is not a report row")
        try:
            rows.append(Stored(c[0].strip("`"), c[1], _parse_num(c[2]), _parse_num(c[3]), _parse_num(c[4]), c[7], c[8]))
        except ReportError as e:
            raise ReportError(f"{path}: line {n}: {e}") from None
    return Report(m.group(1), m.group(2), lib.group(1).strip("`"), sha.group(1).strip("`"), run_.group(1), tuple(rows))


def conditions_of(s: Stored) -> dict[str, float]:
    """{best condition: value, worst condition: value} of a worst-over-conditions row."""
    m = re.fullmatch(r"(\d+); best (.+) = (\S+); worst (.+) = (\S+)", s.conditions)
    if not m:
        return {}
    return {m.group(2): float(m.group(3)), m.group(4): float(m.group(5))}


# ----------------------------------------------------------------------------- what CI holds it to

def listed(notmet: str, cell: str, corner: str, label: str) -> bool:
    """Whether reports/not_met.md (its text NOTMET) lists POINT as a known miss."""
    from irqsync.notmet import table_rows
    for r in table_rows(notmet):
        vals = list(r.values())
        if len(vals) < 3 or not vals[0].startswith(MISS_FIGURE):
            continue
        if cell in re.split(r"[\s,]+", vals[1]) and re.match(rf"{corner}\b", vals[2]) and f"`{label}`" in " ".join(vals):
            return True
    return False


def stored_verdict(s: Stored, point: L.Point) -> C.Verdict:
    """The judge's verdict again, on the stored simulated value and slope, for the Liberty's POINT."""
    return C.judge(point, s.simulated, slope=s.slope)


def check_pair(cell: str, corner: str, lib: Path, report: Path, notmet: str) -> tuple[list[str], list[str]]:
    """(problems, listed misses) of one cell and corner's report against its committed Liberty."""
    try:
        rep = read(report)
    except ReportError as e:
        return [str(e)], []
    where = f"{report.name}"
    problems, misses = [], []
    if (rep.cell, rep.corner) != (cell, corner):
        problems.append(f"{where}: reports {rep.cell} at {rep.corner}")
    if rep.sha256 != liberty_hash(lib):
        problems.append(f"{where}: made for another Liberty (sha256 {rep.sha256[:12]}, the committed "
                        f"{lib.name} is {liberty_hash(lib)[:12]}): run make xbench again")
    want = {p.label(): p for p in fixed_points(lib, cell)}
    have = {s.label: s for s in rep.rows}
    if len(have) != len(rep.rows):
        problems.append(f"{where}: a point listed twice")
    for label in sorted(set(want) - set(have)):
        problems.append(f"{where}: fixed point missing: {label}")
    for label in sorted(set(have) - set(want)):
        problems.append(f"{where}: not a fixed point of the Liberty: {label}")
    for label in sorted(set(want) & set(have)):
        s, p = have[label], want[label]
        if s.at != _at(p) or s.value is None or abs(s.value - p.value) > 1e-6 * abs(p.value) + 1e-30:
            problems.append(f"{where}: {label}: position or Liberty value differs from the Liberty's")
            continue
        v = stored_verdict(s, p)
        if ("OK" if v.ok else "FAIL") != s.verdict:
            problems.append(f"{where}: {label}: stored {s.verdict}, the judge says {v.text}")
        elif not v.ok:
            known = listed(notmet, cell, corner, label)
            (misses if known else problems).append(f"{where}: {v.text}" + ("" if known else " (not in reports/not_met.md)"))
    return problems, misses


def check(pairs, out_dir: Path = REPORT_DIR, notmet_path: Path = NOT_MET) -> tuple[list[str], list[str]]:
    """(problems, listed misses) over PAIRS [(cell, corner, Liberty)]."""
    notmet = Path(notmet_path).read_text() if Path(notmet_path).is_file() else ""
    problems, misses = [], []
    for cell, corner, lib in pairs:
        p, m = check_pair(cell, corner, Path(lib), report_path(cell, corner, out_dir), notmet)
        problems += p
        misses += m
    return problems, misses


# ----------------------------------------------------------------------------- summary

def summary_text(reports: list[Report], largest: list[str]) -> str:
    lines = ["# Independent bench: the fixed list", "",
             "Every entry of every clocked cell's Liberty at every corner, each at one fixed index point "
             "(`irqsync_xbench/fixed.py` says which and why), simulated by the independent bench "
             "and judged by `irqsync_xbench/compare.py`. One file per cell and corner in "
             "`reports/xbench/`; `tests/test_xbench.py` holds them to the committed Liberty (sha256) "
             "and re-simulates a fixed subset of their points. Remake: `make xbench`.", "",
             "| cell | corner | points | OK | FAIL | Liberty sha256 | run |", "|---|---|---|---|---|---|---|"]
    for r in reports:
        ok = sum(s.verdict == "OK" for s in r.rows)
        lines.append(f"| {r.cell} | {r.corner} | {len(r.rows)} | {ok} | {len(r.rows) - ok} | "
                     f"`{r.sha256[:16]}` | {r.run} |")
    n = sum(len(r.rows) for r in reports)
    bad = sum(s.verdict != "OK" for r in reports for s in r.rows)
    lines += ["", f"{n} points, {n - bad} OK, {bad} FAIL (each FAIL has its row in `reports/not_met.md`).", "",
              "Largest deviation per entry type and corner (share of its limit):", ""] + largest
    return "\n".join(lines) + "\n"
