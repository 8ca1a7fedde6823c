"""The independent bench from the command line: every cell's Liberty against its own simulation.

    python -m irqsync_xbench [--cells C ...] [--corners typ slow fast] [--seed TEXT | --all]
                                    [--jobs N] [--out report.md] [--run-dir DIR] [--files]
                                    [--report DIR]
    python -m irqsync_xbench --kit [--corners typ slow fast]

Default: every clocked cell (cells/irqsync_*/ whose Liberty has an ff group) at every corner, the
fixed list (fixed.py: one point per entry, at a position fixed by its kind); --report DIR also
writes the committed report of the fixed list there (make xbench: reports/xbench/, and its summary
reports/xbench.md); --seed TEXT draws one point per entry from TEXT instead (the score, make
xcheck); --all checks every index point.
The kit flop (sg13g2_dfrbp_1) may be named among the cells: it is read from the kit's Liberty.
Each cell is extracted afresh (Magic RC, irqsync.extract) into the run folder.
Prints one line per point (cell, corner, entry, point, Liberty, simulated, error, limit, OK/FAIL)
and the largest deviation per entry type and corner; exits 1 on any FAIL, 2 on bad input (one
line, no traceback). --files runs the file-level checks instead (no simulation). --kit writes the
kit flop's validation fixture instead (irqsync_xbench/kit.py; tests/test_xbench_kit.py
judges it): the given corners are simulated again, the others kept.
"""
from __future__ import annotations

import argparse
import os
import sys
import tempfile
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from irqsync.kit.rules import KitError, stdcell_dir
from irqsync.paths import ROOT
from irqsync_xbench import compare as C
from irqsync_xbench import fixed as F
from irqsync_xbench import kit
from irqsync_xbench import liberty as L

CORNERS = ("typ", "slow", "fast")
KIT_PREFIX = "sg13g2_"


class UsageError(ValueError):
    """Bad input: printed as one line, exit 2."""


def corner_tag(corner: str) -> str:
    """'typ' -> 'typ_1p20V_25C', read from our committed Liberty file names."""
    for p in sorted((ROOT / "cells").glob(f"irqsync_*/*__{corner}_*.lib")):
        return p.stem.split("__", 1)[1]
    raise UsageError(f"no committed Liberty for corner {corner!r}")


def lib_of(cell: str, corner: str) -> Path:
    if cell.startswith(KIT_PREFIX):
        return stdcell_dir() / "lib" / f"sg13g2_stdcell_{corner_tag(corner)}.lib"
    return ROOT / "cells" / cell / f"{cell}__{corner_tag(corner)}.lib"


def clocked_cells() -> list[str]:
    return sorted({p.parent.name for p in C.clocked_libs()})


class _Parser(argparse.ArgumentParser):
    def error(self, message):                    # one line, not argparse's usage block
        raise UsageError(message)


def parse_args(argv) -> argparse.Namespace:
    ap = _Parser(prog="python -m irqsync_xbench", description=__doc__.split("\n\n")[0])
    ap.add_argument("--cells", nargs="+", metavar="CELL", help="default: every clocked cell")
    ap.add_argument("--corners", nargs="+", metavar="CORNER", default=list(CORNERS), help="typ slow fast")
    pick = ap.add_mutually_exclusive_group()
    pick.add_argument("--seed", help="draw one point per entry from this text (default: the fixed list)")
    pick.add_argument("--all", action="store_true", help="every index point of every entry")
    pick.add_argument("--report", type=Path, metavar="DIR",
                      help="write the fixed list's report files into DIR (and DIR.md, the summary)")
    ap.add_argument("--jobs", type=int, default=int(os.environ.get("IRQSYNC_XBENCH_JOBS", "1")),
                    help="simultaneous ngspice runs (default: env IRQSYNC_XBENCH_JOBS or 1)")
    ap.add_argument("--out", type=Path, help="also write the report here (markdown)")
    ap.add_argument("--run-dir", type=Path, help="folder for netlists and runs (default: a temporary one)")
    ap.add_argument("--files", action="store_true", help="file-level checks only, no simulation")
    ap.add_argument("--kit", action="store_true",
                    help="write the kit flop's validation fixture (irqsync_xbench/kit.py)")
    return ap.parse_args(argv)


def check_input(args) -> list[tuple[str, str, Path]]:
    """(cell, corner, Liberty path) of each selected pair; UsageError on anything unknown."""
    known = clocked_cells()
    cells = args.cells or known
    bad = [c for c in cells if c not in known and not c.startswith(KIT_PREFIX)]
    if bad:
        raise UsageError(f"unknown cell {bad[0]!r}: choose from {' '.join(known)} or a kit cell sg13g2_*")
    bad = [c for c in args.corners if c not in CORNERS]
    if bad:
        raise UsageError(f"unknown corner {bad[0]!r}: choose from {' '.join(CORNERS)}")
    if args.jobs < 1:
        raise UsageError(f"--jobs {args.jobs}: needs 1 or more")
    if args.seed is not None and not args.seed.strip():
        raise UsageError("--seed is empty")
    if args.kit:
        return check_kit(args)
    pairs = [(c, k, lib_of(c, k)) for c in cells for k in args.corners]
    missing = [str(p) for _, _, p in pairs if not p.is_file()]
    if missing:
        raise UsageError(f"{missing[0]}: no such Liberty file")
    return pairs


def check_kit(args) -> list[tuple[str, str, Path]]:
    """The kit flop's (cell, corner, Liberty) pairs --kit writes; UsageError on options it does
    not take or a kit file missing."""
    other = [o for o, given in (("--cells", args.cells), ("--seed", args.seed), ("--all", args.all),
                                ("--files", args.files), ("--report", args.report)) if given]
    if other:
        raise UsageError(f"--kit writes the kit flop's fixture: it does not take {other[0]}")
    pairs = [(kit.CELL, k, kit.kit_lib(k)) for k in args.corners]
    missing = [str(p) for p in [kit.kit_netlist()] + [lib for _, _, lib in pairs] if not p.is_file()]
    if missing:
        raise UsageError(f"{missing[0]}: no such kit file")
    return pairs


def write_kit(args, pairs) -> tuple[list[str], bool]:
    os.environ["IRQSYNC_XBENCH_JOBS"] = str(args.jobs)       # read by spice.py's semaphore at import
    written = kit.write([corner for _, corner, _ in pairs], args.run_dir)
    return [f"wrote {p}" for p in written], True


def selected_points(pairs, seed: str | None, every: bool = False) -> list[L.Point]:
    """The fixed list of PAIRS, or one point per entry drawn from SEED, or with EVERY every point."""
    out = []
    for cell, _, lib in pairs:
        pts = L.points(lib, cell)
        out += pts if every else L.draw(pts, seed) if seed is not None else F.fixed(pts)
    return out


def netlists(cells: set[str], run_root: Path, jobs: int) -> dict[str, Path]:
    """A fresh Magic RC extraction of each cell (its built GDS; the kit flop from the kit GDS)."""
    from irqsync import extract as pex
    for cell in cells:
        if not pex.gds_of(cell).is_file():
            raise UsageError(f"{pex.gds_of(cell)}: no GDS for {cell} (build it first: make gds)")
    with ThreadPoolExecutor(jobs) as ex:
        return dict(zip(cells, ex.map(lambda c: pex.extract(c, run_root / "pex"), cells)))


def summary(verdicts: list[C.Verdict]) -> list[str]:
    """The largest deviation per entry type and corner (as a share of its limit)."""
    worst: dict[tuple, C.Verdict] = {}
    for v in verdicts:
        key = (v.point.kind, v.point.corner)
        share = abs(v.error) / v.limit if v.error is not None else float("inf")
        old = worst.get(key)
        if old is None or share > (abs(old.error) / old.limit if old.error is not None else float("inf")):
            worst[key] = v
    rows = ["| entry type | corner | largest deviation | limit there | share of limit | point |",
            "|---|---|---|---|---|---|"]
    for (kind, corner), v in sorted(worst.items()):
        share = "-" if v.error is None else f"{abs(v.error) / v.limit:.0%}"
        rows.append(f"| {kind} | {corner} | {C.show(kind, v.error)} | {C.show(kind, v.limit)} | {share} | "
                    f"{v.point.cell} {v.point.label()} |")
    return rows


def simulate_all(args, pairs, argv) -> tuple[list[str], bool]:
    os.environ["IRQSYNC_XBENCH_JOBS"] = str(args.jobs)       # read by spice.py's semaphore at import
    made_by = F.run_line(argv)                # the tree as the run starts, not as it ends
    pts = selected_points(pairs, args.seed, args.all)
    with tempfile.TemporaryDirectory(prefix="xbench_") as scratch:
        run_root = args.run_dir or Path(scratch)
        nets = netlists({p.cell for p in pts}, run_root, args.jobs)
        rows = F.run(pts, nets, run_root, args.jobs)
    verdicts = [r.verdict for r in rows]
    what = "every point" if args.all else f"drawn from seed {args.seed!r}" if args.seed else "the fixed list"
    lines = [f"independent bench: {len(verdicts)} points, {what}", ""] + [v.text for v in verdicts] + [
        "", *summary(verdicts), "", f"{sum(v.ok for v in verdicts)} OK, {sum(not v.ok for v in verdicts)} FAIL"]
    if args.report:
        lines += write_report(args.report, pairs, rows, made_by)
    return lines, all(v.ok for v in verdicts)


def write_report(out_dir: Path, pairs, rows: list[F.Row], run_line: str) -> list[str]:
    """The report file of each pair, then the summary over every file in OUT_DIR; what was written."""
    out_dir.mkdir(parents=True, exist_ok=True)
    written = []
    for cell, corner, lib in pairs:
        mine = [r for r in rows if (r.point.cell, r.point.corner) == (cell, corner)]
        p = F.report_path(cell, corner, out_dir)
        p.write_text(F.file_text(cell, corner, lib, mine, run_line))
        written.append(f"wrote {p}")
    reports, verdicts = [], []
    for p in sorted(out_dir.glob("*__*.md")):
        rep = F.read(p)
        reports.append(rep)
        pts = {q.label(): q for q in F.fixed_points(lib_of(rep.cell, rep.corner), rep.cell)}
        verdicts += [F.stored_verdict(s, pts[s.label]) for s in rep.rows if s.label in pts]
    summary_path = out_dir.with_suffix(".md")
    summary_path.write_text(F.summary_text(reports, summary(verdicts)))
    return written + [f"wrote {summary_path}"]


def check_files(pairs) -> tuple[list[str], bool]:
    lines, ok = [], True
    for cell, corner, lib in pairs:
        problems = C.check_file(lib, cell)
        ok &= not problems
        lines += [f"{cell} {corner}: {p}" for p in problems] or [f"{cell} {corner}: OK"]
    return lines, ok


def main(argv=None) -> int:
    try:
        args = parse_args(argv)
        pairs = check_input(args)
        if args.files:
            lines, ok = check_files(pairs)
        elif args.kit:
            lines, ok = write_kit(args, pairs)
        else:
            lines, ok = simulate_all(args, pairs, list(sys.argv[1:] if argv is None else argv))
    except (UsageError, L.LibertyError, KitError, F.ReportError) as e:
        print(f"error: {e}", file=sys.stderr)
        return 2
    except ImportError as e:
        print(f"error: the bench's simulation is not available ({e})", file=sys.stderr)
        return 2
    print("\n".join(lines))
    if args.out:
        args.out.write_text("\n".join(lines) + "\n")
    return 0 if ok else 1


if __name__ == "__main__":
    sys.exit(main())
