"""The score: extra points drawn from a seed, judged as the gates judge, gating nothing.

    python -m irqsync_xbench.xcheck --seed TEXT [--pairs N] [--jobs N] [--out DIR]   (make xcheck SEED=...)

From the seed (any text; the same text draws the same points) it draws N cell-corner pairs of the
clocked cells (default 2) and, in each, one point per entry at a drawn index position
(liberty.draw) other than the fixed list's (fixed.py: those are the report's); and one
synchroniser whose reported figures (reports/performance.md and its datasheet, typ) the figures
bench measures again. Each goes through the same judge as the gates (compare.judge,
figures.judge). It prints the score (points checked, points outside tolerance) and writes every
miss as a ready row for reports/not_met.md into DIR/not_met_rows.md (default build/xcheck). It
exits 0 whatever it finds; 2 on bad input (one line).
"""
from __future__ import annotations

import hashlib
import os
import sys
import tempfile
from pathlib import Path

from irqsync.paths import ROOT
from irqsync_xbench import compare as C
from irqsync_xbench import fixed as F
from irqsync_xbench import liberty as L
from irqsync_xbench.__main__ import UsageError, _Parser


def draw_pairs(pairs: list[tuple[str, str]], seed: str, n: int) -> list[tuple[str, str]]:
    """N distinct pairs, each drawn by sha256(seed, k) from those not yet drawn (sorted)."""
    pool, out = sorted(pairs), []
    for k in range(min(n, len(pool))):
        h = int.from_bytes(hashlib.sha256(f"{seed}|pair|{k}".encode()).digest()[:8], "big")
        out.append(pool.pop(h % len(pool)))
    return out


def extra_points(lib: Path, cell: str, seed: str) -> list[L.Point]:
    """One point per entry drawn from SEED, leaving out the points the fixed list already holds."""
    pts = L.points(lib, cell)
    fixed = {(p.key, p.at) for p in F.fixed(pts)}
    return [p for p in L.draw(pts, seed) if (p.key, p.at) not in fixed]


def miss_row(v: C.Verdict, seed: str) -> str:
    """A reports/not_met.md row for a point outside tolerance (fixed.listed recognises it)."""
    p = v.point
    return (f"| {F.MISS_FIGURE}: {p.kind} | {p.cell} | {p.corner} | Liberty {C.show(p.kind, p.value)}, "
            f"independent bench {C.show(p.kind, v.simulated)} | within {C.show(p.kind, v.limit)} | "
            f"`{p.label()}`: `make xcheck SEED={seed}` | 26 |")


def figure_row(v, seed: str) -> str:
    s = v.shown
    return (f"| reported figure: {s.key} | {s.cell} | {s.corner} | shown {s.text} | independent bench "
            f"{v.why} | `make xcheck SEED={seed}` | 26 |")


def parse_args(argv):
    ap = _Parser(prog="python -m irqsync_xbench.xcheck", description=__doc__.split("\n")[0])
    ap.add_argument("--seed", required=True, help="any text; the same text draws the same points")
    ap.add_argument("--pairs", type=int, default=2, help="cell-corner pairs drawn (default 2)")
    ap.add_argument("--jobs", type=int, default=1, help="simultaneous ngspice runs")
    ap.add_argument("--out", type=Path, default=ROOT / "build" / "xcheck", help="folder of not_met_rows.md")
    ap.add_argument("--no-figures", action="store_true", help="leave the drawn synchroniser's figures out")
    a = ap.parse_args(argv)
    if not a.seed.strip():
        raise UsageError("--seed is empty: give any text (make xcheck SEED=<text>)")
    if a.pairs < 1 or a.jobs < 1:
        raise UsageError("--pairs and --jobs need 1 or more")
    return a


def score(a) -> tuple[list[str], list[str]]:
    """(lines to print, miss rows)."""
    os.environ["IRQSYNC_XBENCH_JOBS"] = str(a.jobs)           # spice.py's semaphore, read at import
    from irqsync_xbench.__main__ import CORNERS, clocked_cells, lib_of, netlists
    pairs = draw_pairs([(c, k) for c in clocked_cells() for k in CORNERS], a.seed, a.pairs)
    pts = [p for c, k in pairs for p in extra_points(lib_of(c, k), c, a.seed)]
    lines = [f"[xcheck] seed {a.seed!r}: {', '.join(f'{c} {k}' for c, k in pairs)}: {len(pts)} points"]
    rows: list[str] = []
    checked = bad = 0
    with tempfile.TemporaryDirectory(prefix="xcheck_") as td:
        run_root = Path(td)
        nets = netlists({p.cell for p in pts}, run_root, a.jobs)
        for r in F.run(pts, nets, run_root, a.jobs):
            v = r.verdict
            checked += 1
            lines.append(v.text)
            if not v.ok:
                bad += 1
                rows.append(miss_row(v, a.seed))
        if not a.no_figures:
            f_lines, f_rows, f_checked = figures(a.seed, run_root / "figures")
            lines += f_lines
            rows += f_rows
            checked += f_checked
            bad += len(f_rows)
    lines.append(f"[xcheck] score: {checked} points checked, {bad} outside tolerance")
    return lines, rows


def figures(seed: str, run_dir: Path) -> tuple[list[str], list[str], int]:
    """The drawn synchroniser's reported figures at typ: (lines, miss rows, figures judged)."""
    from irqsync_xbench import figures as FG
    text = FG.REPORT.read_text()
    cell = FG.draw(seed, FG.synchronisers(text, "typ"))
    measured = FG.figure_set(cell, "typ", run_dir)
    verdicts = FG.judge(FG.shown_figures(text, cell, "typ", FG.datasheet_text(cell)), measured)
    return ([f"[xcheck] figures of {cell} (typ)"] + [v.line() for v in verdicts],
            [figure_row(v, seed) for v in verdicts if not v.ok], len(verdicts))


def main(argv=None) -> int:
    try:
        a = parse_args(argv)
        lines, rows = score(a)
    except UsageError as e:
        print(f"error: {e}", file=sys.stderr)
        return 2
    print("\n".join(lines))
    a.out.mkdir(parents=True, exist_ok=True)
    out = a.out / "not_met_rows.md"
    out.write_text("".join(r + "\n" for r in rows))
    print(f"[xcheck] {len(rows)} miss rows for reports/not_met.md in {out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
