"""Magic RC extraction (kit magicrc) of built cells and of the kit's reference flop.

    python -m irqsync.extract [-j N] [cells...]      # default: every build/gds/*.gds + KIT_REF

Each cell is extracted on its own (parallel over cells) into build/pex/<name>.spice. The recipe is
the one that simulates (shared recipes section 3): extract with resistance, extresist, ext2spice
with extresist on and zero thresholds. `ext2spice subcircuit top on` makes the top cell a
.subckt whose port order is Magic's own, so users map ports by name (char.spice reads them so).
The kit flop is read from the kit GDS, the same way, for a like-for-like comparison.
Product plumbing under the characterisation and the Liberty views (the checks read its netlists
too): it imports only the kit reader and irqsync.paths.
"""
from __future__ import annotations

import argparse
import re
import subprocess
import sys
import tempfile
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from irqsync.kit.rules import kit_gds, pdk_dir
from irqsync.paths import GDS_DIR, PEX_DIR, ROOT, gds_path

KIT_REF = "sg13g2_dfrbp_1"


def magicrc() -> Path:
    return pdk_dir() / "libs.tech" / "magic" / "ihp-sg13g2.magicrc"


def script(gds: Path, cell: str, out: Path) -> str:
    return f"""gds read {gds}
load {cell}
select top cell
extract do resistance
extract all
ext2sim labels on
ext2sim
extresist tolerance 10
extresist all
ext2spice lvs
ext2spice cthresh 0
ext2spice rthresh 0
ext2spice extresist on
ext2spice subcircuit top on
ext2spice -o {out}
quit -noprompt
"""


def gds_of(cell: str) -> Path:
    """The layout of CELL: the kit's GDS for a kit cell, else our built one."""
    return kit_gds() if cell.startswith("sg13g2_") else gds_path(cell)


def extract(cell: str, out_dir: Path = PEX_DIR, gds: Path | None = None) -> Path:
    """Extract one cell (from GDS, default its built layout) into out_dir/<cell>.spice; raises with
    Magic's log on failure."""
    out_dir.mkdir(parents=True, exist_ok=True)
    out = out_dir / f"{cell}.spice"
    out.unlink(missing_ok=True)
    with tempfile.TemporaryDirectory(prefix=f"pex_{cell}_") as td:   # Magic's .ext/.sim litter
        (Path(td) / "run.tcl").write_text(script(gds or gds_of(cell), cell, out))
        p = subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile", str(magicrc()), "run.tcl"],
                           cwd=td, capture_output=True, text=True, timeout=600, stdin=subprocess.DEVNULL)
    if not out.exists() or not re.search(rf"^\.subckt\s+{cell}\b", out.read_text(), re.M | re.I):
        raise RuntimeError(f"magic extraction of {cell} failed:\n{(p.stdout + p.stderr)[-3000:]}")
    return out


def built_cells() -> list[str]:
    return sorted(p.stem for p in GDS_DIR.glob("*.gds"))


def extract_all(cells: list[str], jobs: int) -> dict[str, Path]:
    with ThreadPoolExecutor(jobs) as ex:
        return dict(zip(cells, ex.map(extract, cells)))


def main(argv=None) -> int:
    import os
    ap = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    ap.add_argument("-j", "--jobs", type=int, default=os.cpu_count() or 4)
    ap.add_argument("cells", nargs="*")
    a = ap.parse_args(argv)
    cells = a.cells or built_cells() + [KIT_REF]
    try:
        for c, p in extract_all(cells, a.jobs).items():
            print(f"PEX {c:24s} -> {p.relative_to(ROOT) if p.is_relative_to(ROOT) else p}")
    except RuntimeError as e:
        print(f"error: {e}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
