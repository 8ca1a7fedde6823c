"""Max toggle rate under both divide-by-two rules (measure.divides), for our flop and the kit's.

    python -m irqsync.char.toggle [--corner typ ...] [--cells irqsync_dff_x1 sg13g2_dfrbp_1]

Writes build/char/<label>__<corner>.toggle.json ({rule: Hz}); reports/performance.md shows both.
"held" is the rule of the reported max toggle (python -m irqsync.char runs it too).
"""
from __future__ import annotations

import argparse
import json
import sys
from concurrent.futures import ThreadPoolExecutor

from irqsync.char import bench as B
from irqsync.char import measure as M
from irqsync.char.run import CHAR_DIR, stale
from irqsync.extract import KIT_REF, extract


def toggle_path(label: str, corner: str):
    return CHAR_DIR / f"{label}__{corner}.toggle.json"


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    ap.add_argument("--corner", action="append", choices=list(B.CORNERS))
    ap.add_argument("--cells", nargs="*", default=["irqsync_dff_x1", KIT_REF])
    a = ap.parse_args(argv)
    for c in a.cells:
        if stale(c):
            extract(c)
    cells = {c: B.Cell(c) for c in a.cells}
    jobs = [(c, k, r) for c in a.cells for k in a.corner or list(B.CORNERS) for r in M.TOGGLE_RULES]
    with ThreadPoolExecutor(len(jobs)) as ex:    # threads wait on ngspice; bench caps the runs
        got = dict(zip(jobs, ex.map(lambda j: M.max_toggle(cells[j[0]], j[1], rule=j[2]), jobs)))
    CHAR_DIR.mkdir(parents=True, exist_ok=True)
    for c in a.cells:
        for k in a.corner or list(B.CORNERS):
            res = {r: got[(c, k, r)] for r in M.TOGGLE_RULES}
            toggle_path(c, k).write_text(json.dumps(res, indent=1))
            print(f"TOGGLE {c} {k}: " + ", ".join(f"{r} {f / 1e9:.3f} GHz" for r, f in res.items()))
    return 0


if __name__ == "__main__":
    sys.exit(main())
