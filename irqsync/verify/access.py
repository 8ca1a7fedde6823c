"""Pin access check: can the router drop a Via1 on every signal pin?

`via_access(gds)` returns one failure string per signal pin that has no via-ready track crossing
(empty list = pass). What a via-ready crossing is (the Via1 landing inside the pin's own Metal1,
clear of other nets and of the side edges; the Via1's Metal2 pad clear of the cell's Metal2) is the
layout's own geometry, `irqsync.layout.landing.pin_access`: the row engine draws the landings by it
and a double-height cell keeps the pads free by it; this check fails a cell where it finds none.
`python -m irqsync.verify.access a.gds ...` prints `ACCESS <cell> OK|FAIL: ...` per file.
"""
from __future__ import annotations

import sys

import klayout.db as db

from irqsync.layout.landing import pin_access


def via_access(gds) -> list[str]:
    """Failure strings, one per signal pin without a via-ready track crossing."""
    ly = db.Layout()
    ly.read(str(gds))
    res = pin_access(ly, ly.top_cell())
    return [f"access: pin {n} has no track crossing that takes a Via1 with Metal2 clearance"
            for n, v in sorted(res.items()) if not v]


def main(argv=None) -> int:
    bad = 0
    for p in (sys.argv[1:] if argv is None else argv):
        ly = db.Layout()
        ly.read(p)
        c = ly.top_cell()
        res = pin_access(ly, c)
        fails = [n for n, v in sorted(res.items()) if not v]
        bad += bool(fails)
        detail = " ".join(f"{n}@{v[0][0]:g},{v[0][1]:g}" for n, v in sorted(res.items()) if v)
        print(f"ACCESS {c.name} {'FAIL: ' + ','.join(fails) if fails else 'OK'}  {detail}")
    return 1 if bad else 0


if __name__ == "__main__":
    sys.exit(main())
