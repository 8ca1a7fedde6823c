"""Geometry fingerprints: each cell's geometry as a short text, so that a refactor of the layout
code is shown to keep every cell's geometry by comparing texts, and a deliberate change shows up
as a changed file in the same commit (`make fingerprints`).

A fingerprint reads the cell flattened (`begin_shapes_rec`), one line per GDS layer/datatype that
holds a shape, sorted by (layer, datatype), named by the kit's layer properties where they name it:

    <l>/<d> <Name.purpose> shapes <n> area <merged area, dbu^2> bbox <l,b;r,t> sha256 <16 hex>
    <l>/<d> <Name.purpose> labels <text@x,y> ...          (only where the layer holds text shapes)

The digest is taken over the merged region's polygons written in dbu and sorted, so it changes
with any change of the drawn geometry but not with the order the shapes were drawn in; `shapes`
counts every shape (texts too), so a redrawing into other pieces shows as well.

    python -m irqsync.verify.fingerprint [--write] [--dir DIR] [names...]

compares the cells built from source with tests/cases/fingerprints/<cell>.txt, one line per cell
(`same`, `DIFFERS` with the first differing line, `MISSING`, and `STALE` for a file of no cell),
exit 1 on any line not `same`; --write (re)writes the files instead. Nothing in the product
imports this module.
"""
from __future__ import annotations

import argparse
import hashlib
import sys
from pathlib import Path

import klayout.db as db

from irqsync.cells import registry
from irqsync.kit import rules
from irqsync.paths import ROOT

FOLDER = ROOT / "tests" / "cases" / "fingerprints"
SAME = "same"


@rules.per_kit
def _layer_names() -> dict[tuple[int, int], str]:
    """(layer, datatype) -> 'Name.purpose' from the kit's layer properties (rules keeps the table
    name -> numbers only; where two names share numbers the first in sort order is kept)."""
    out: dict[tuple[int, int], str] = {}
    for name, src in sorted(rules._lyp_layers(str(rules.lyp_path())).items()):
        out.setdefault(src, name)
    return out


def _box(b: db.Box) -> str:
    return "-" if b.empty() else f"{b.left},{b.bottom};{b.right},{b.top}"


def _digest(lines: list[str]) -> str:
    return hashlib.sha256("\n".join(lines).encode()).hexdigest()[:16]


def _labels(ly: db.Layout, cell: db.Cell, li: int) -> list[str]:
    """Every text shape on layer LI, flattened, as 'string@x,y' (dbu), sorted."""
    out = []
    it = cell.begin_shapes_rec(li)
    while not it.at_end():
        s = it.shape()
        if s.is_text():
            t = s.text.transformed(it.trans())
            out.append(f"{t.string}@{t.x},{t.y}")
        it.next()
    return sorted(out)


def _count(cell: db.Cell, li: int) -> int:
    n, it = 0, cell.begin_shapes_rec(li)
    while not it.at_end():
        n += 1
        it.next()
    return n


def layer_lines(ly: db.Layout, cell: db.Cell, li: int) -> list[str]:
    """The fingerprint lines of one layer of CELL ([] when the layer holds no shape there)."""
    n = _count(cell, li)
    if not n:
        return []
    info = ly.get_info(li)
    head = f"{info.layer}/{info.datatype} {_layer_names().get((info.layer, info.datatype), '?')}"
    merged = db.Region(cell.begin_shapes_rec(li)).merged()
    polys = sorted(str(p) for p in merged.each())
    lines = [f"{head} shapes {n} area {merged.area()} bbox {_box(merged.bbox())} sha256 {_digest(polys)}"]
    labels = _labels(ly, cell, li)
    if labels:
        lines.append(f"{head} labels {' '.join(labels)}")
    return lines


def fingerprint(layout: db.Layout, cell: db.Cell) -> str:
    """The fingerprint text of CELL (its hierarchy flattened), newline-terminated."""
    order = sorted(layout.layer_indexes(), key=lambda li: (layout.get_info(li).layer, layout.get_info(li).datatype))
    lines = [f"cell {cell.name} dbu {layout.dbu:g} bbox {_box(cell.bbox())}"]
    for li in order:
        lines += layer_lines(layout, cell, li)
    return "\n".join(lines) + "\n"


def _canvas(built):
    """The Canvas of a generator's result: the double-height cell holds its Canvas as `.c`."""
    return built if hasattr(built, "layout") else built.c


def build(name: str) -> str:
    """The fingerprint of cell NAME built from source in-process."""
    canvas = _canvas(registry()[name]())
    # canvas stays bound while the regions are read: a Region of a collected Layout reads empty
    return fingerprint(canvas.layout, canvas.cell)


def build_all(names=None) -> dict[str, str]:
    """Cell name -> fingerprint for NAMES (default: every cell of the registry), built from source."""
    return {n: build(n) for n in (names or registry())}


def first_difference(want: str, got: str) -> str | None:
    """None when the texts are equal, else the first differing line as 'file: ... | built: ...'."""
    if want == got:
        return None
    a, b = want.splitlines(), got.splitlines()
    for i in range(max(len(a), len(b))):
        x = a[i] if i < len(a) else "(end of file)"
        y = b[i] if i < len(b) else "(end of text)"
        if x != y:
            return f"line {i + 1}: file: {x} | built: {y}"
    return "line endings or trailing text differ"


def verdict(name: str, got: str, folder: Path = FOLDER) -> str:
    """'same', or why cell NAME's built fingerprint GOT does not match its file in FOLDER."""
    path = Path(folder) / f"{name}.txt"
    if not path.is_file():
        return f"MISSING {path}"
    try:
        want = path.read_text()
    except (OSError, UnicodeDecodeError) as e:
        return f"DIFFERS unreadable file ({e})"
    diff = first_difference(want, got)
    return SAME if diff is None else f"DIFFERS {diff}"


def compare(got: dict[str, str], folder: Path = FOLDER, whole: bool = False) -> dict[str, str]:
    """Cell name -> verdict for every fingerprint in GOT; with WHOLE (GOT is every cell) a file in
    FOLDER of no cell in GOT is reported under its name as STALE."""
    out = {n: verdict(n, text, folder) for n, text in got.items()}
    if whole:
        for p in sorted(Path(folder).glob("*.txt")):
            if p.stem not in got:
                out[p.stem] = f"STALE {p} (no such cell)"
    return out


def write(got: dict[str, str], folder: Path = FOLDER) -> list[Path]:
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    paths = []
    for n, text in got.items():
        (folder / f"{n}.txt").write_text(text)
        paths.append(folder / f"{n}.txt")
    return paths


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(description=__doc__, formatter_class=argparse.RawDescriptionHelpFormatter)
    ap.add_argument("--write", action="store_true", help="(re)write the fingerprint files")
    ap.add_argument("--dir", type=Path, default=FOLDER, help="folder of <cell>.txt (default %(default)s)")
    ap.add_argument("names", nargs="*")
    a = ap.parse_args(argv)
    unknown = [n for n in a.names if n not in registry()]
    if unknown:
        print(f"error: unknown cell(s) {', '.join(unknown)}", file=sys.stderr)
        return 2
    names = a.names or list(registry())
    got, broken = {}, {}
    for n in names:
        try:
            got[n] = build(n)
        except Exception as e:      # a cell that no longer builds is a verdict, not the end of the list
            broken[n] = f"DIFFERS does not build: {type(e).__name__}: {e}"
    if a.write:
        if broken:
            print("error: nothing written, " + "; ".join(f"{n}: {v}" for n, v in broken.items()), file=sys.stderr)
            return 2
        for p in write(got, a.dir):
            print(f"FINGERPRINT {p.stem:24s} -> {p}")
        return 0
    found = compare(got, a.dir, whole=not a.names)
    verdicts = {n: broken.get(n) or found[n] for n in names} | {n: v for n, v in found.items() if n not in names}
    for n, v in verdicts.items():
        print(f"FINGERPRINT {n:24s} {v}")
    return int(any(v != SAME for v in verdicts.values()))


if __name__ == "__main__":
    sys.exit(main())
