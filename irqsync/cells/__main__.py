"""`python -m irqsync.cells [--out build/gds] [names...]`: write each cell's GDS."""
from __future__ import annotations

import argparse
import sys
from pathlib import Path

from irqsync.cells import registry
from irqsync.kit.rules import KitError


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(description=__doc__)
    ap.add_argument("--out", default="build/gds")
    ap.add_argument("names", nargs="*")
    a = ap.parse_args(argv)
    reg = registry()
    unknown = [n for n in a.names if n not in reg]
    if unknown:
        print(f"error: unknown cell(s) {', '.join(unknown)}; known: {', '.join(reg)}", file=sys.stderr)
        return 2
    out = Path(a.out)
    out.mkdir(parents=True, exist_ok=True)
    try:
        for n in a.names or reg:
            reg[n]().write(str(out / f"{n}.gds"))
            print(f"CELL {n:24s} -> {out / (n + '.gds')}")
    except KitError as e:
        print(f"error: {e}", file=sys.stderr)
        return 2
    return 0


if __name__ == "__main__":
    sys.exit(main())
