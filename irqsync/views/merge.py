"""`python -m irqsync.views.merge`: the per-cell views merged into one library per view.

    lib/irqsync.lef               LEF header statements of the kit's cell LEF + every MACRO (no SITE:
                                  CoreSite comes from the kit, a second definition would clash)
    lib/irqsync__<corner>.lib     one library group per corner: the cells' headers unified (equal
                                  attributes, templates merged by name), their cell groups concatenated
    lib/irqsync.v                 every Verilog model (each leaves the time unit of what follows alone)
    lib/irqsync.cdl               every subckt

Every committed file stays under 50 KB, so a merged file that is larger is written to build/lib/
(git-ignored, rebuilt by `make lib`) instead, and any stale copy in the other place is removed.
"""
from __future__ import annotations

import re
import sys
from pathlib import Path

from irqsync.kit import rules
from irqsync.paths import BUILD, CELLS, ROOT

LIB = ROOT / "lib"
BUILD_LIB = BUILD / "lib"
LIMIT = 50_000      # bytes, the project's limit for a committed file
LIBRARY = "irqsync"


class MergeError(ValueError):
    """Per-cell views that cannot be merged (conflicting headers, a missing cell group)."""


def cell_dirs(cells_dir: Path = CELLS) -> list[Path]:
    return sorted(p for p in cells_dir.iterdir() if p.is_dir() and p.name.startswith(LIBRARY + "_"))


def views(ext: str, cells_dir: Path = CELLS) -> list[Path]:
    return [p / f"{p.name}.{ext}" for p in cell_dirs(cells_dir) if (p / f"{p.name}.{ext}").is_file()]


# --- LEF / Verilog / CDL: header + bodies -------------------------------------------------------

def lef_header() -> list[str]:
    """VERSION / BUSBITCHARS / DIVIDERCHAR as the kit's own cell LEF states them."""
    kit = rules.kit_lef().read_text()
    return re.findall(r"^(?:VERSION|BUSBITCHARS|DIVIDERCHAR)\b.*;$", kit, re.M)


def merge_lef(files: list[Path]) -> str:
    macros = [f.read_text().strip() for f in files]
    for f, m in zip(files, macros):
        if not (m.startswith(f"MACRO {f.stem}") and m.endswith(f"END {f.stem}")):
            raise MergeError(f"{f}: not one MACRO {f.stem} block")
    return "\n".join([f"# {LIBRARY}: merged by irqsync.views.merge from cells/*/*.lef"] + lef_header()
                     + [""] + [m + "\n" for m in macros] + ["END LIBRARY"]) + "\n"


def merge_text(files: list[Path], comment: str, what: str) -> str:
    head = f"{comment} {LIBRARY}: merged by irqsync.views.merge from cells/*/*.{what}\n"
    return head + "".join("\n" + f.read_text().rstrip() + "\n" for f in files)


def leaks_time_unit(text: str) -> bool:
    """A model sets the time unit of the files read after it: a `timescale that Verilator sees
    (Verilator keeps it past `resetall), or no `resetall at its end (Icarus and the others)."""
    bare = text.count("`timescale") != text.count("`ifndef VERILATOR\n`timescale")
    return bare or not text.rstrip().endswith("`resetall")


def merge_verilog(files: list[Path]) -> str:
    for f in files:
        if leaks_time_unit(f.read_text()):
            raise MergeError(f"{f}: would set the time unit of the files after it "
                             "(`timescale under `ifndef VERILATOR, `resetall at the end)")
    return merge_text(files, "//", "v")


# --- Liberty -------------------------------------------------------------------------------------

def _strip_comments(text: str) -> str:
    return re.sub(r"/\*.*?\*/", "", text, flags=re.S)


def _close(text: str, open_at: int) -> int:
    """Index just past the brace that closes the one at open_at (braces inside strings ignored)."""
    depth, i, in_str = 0, open_at, False
    while i < len(text):
        c = text[i]
        if c == '"' and text[i - 1] != "\\":
            in_str = not in_str
        elif not in_str and c == "{":
            depth += 1
        elif not in_str and c == "}":
            depth -= 1
            if depth == 0:
                return i + 1
        i += 1
    raise MergeError("unbalanced braces")


def library_parts(text: str) -> tuple[list[str], list[tuple[str, str]], list[tuple[str, str]]]:
    """(header statements, [(group key, group text)], [(cell name, cell group text)]) of the one
    library group in a Liberty text. Statements and groups are the library's direct children."""
    text = _strip_comments(text)
    m = re.search(r"\blibrary\s*\([^)]*\)\s*{", text)
    if not m:
        raise MergeError("no library group")
    body = text[m.end():_close(text, m.end() - 1) - 1]
    stmts, groups, cells, i = [], [], [], 0
    head = re.compile(r"\s*([A-Za-z_][\w.]*)\s*(\(([^)]*)\))?\s*({|;|:)", re.S)
    while True:
        g = head.match(body, i)
        if not g:
            if body[i:].strip():
                raise MergeError(f"cannot read library statement near {body[i:i + 60]!r}")
            break
        if g.group(4) == "{":
            end = _close(body, g.end() - 1)
            chunk, kind, arg = body[g.start():end].strip(), g.group(1), (g.group(3) or "").strip().strip('"')
            (cells if kind == "cell" else groups).append((arg if kind == "cell" else f"{kind}({arg})", chunk))
        else:
            end = body.index(";", g.end() - 1) + 1 if g.group(4) == ":" else g.end()
            chunk = body[g.start():end].strip()
            stmts.append(re.sub(r"\s+", " ", chunk))
        i = end
    return stmts, groups, cells


def _keyed(stmt: str) -> str:
    """Statement key: the attribute name; a repeatable one adds its arguments (a voltage_map only
    its supply name, so two voltages for one supply conflict)."""
    m = re.match(r"(\w+)\s*(?:\(([^)]*)\))?", stmt)
    name, args = m.group(1), [a.strip() for a in (m.group(2) or "").split(",")]
    if name not in REPEATABLE:
        return name
    return f"{name}({args[0] if name == 'voltage_map' else ','.join(args)})"


REPEATABLE = ("define", "define_group", "voltage_map", "library_features")
PROVENANCE = ("date", "revision", "comment")   # may differ per cell file: the first one is kept


def _agree(seen: dict[str, str], key: str, chunk: str, where: str) -> None:
    prev = seen.setdefault(key, chunk)
    if key not in PROVENANCE and re.sub(r"\s+", " ", prev) != re.sub(r"\s+", " ", chunk):
        raise MergeError(f"{where}: {key} differs from the other cells' ({prev!r} vs {chunk!r})")


def merge_liberty(files: list[Path], corner: str) -> str:
    """One library group for a corner: statements and groups must agree across the files (a
    conflict is an error, never silently one of them), cells concatenated in file order."""
    stmts: dict[str, str] = {}
    groups: dict[str, str] = {}
    cells: list[str] = []
    for f in files:
        s, g, c = library_parts(f.read_text())
        for x in s:
            _agree(stmts, _keyed(x), x, f.name)
        for key, chunk in g:
            _agree(groups, key, chunk, f.name)
        want = f.stem.split("__")[0]
        if [n for n, _ in c] != [want]:
            raise MergeError(f"{f.name}: expected exactly one cell {want}, found {[n for n, _ in c]}")
        cells += [chunk for _, chunk in c]
    lines = [f"/* {LIBRARY}__{corner}: merged by irqsync.views.merge from cells/<cell>/<cell>__{corner}.lib */",
             f"library ({LIBRARY}__{corner}) {{"]
    lines += ["  " + s for s in stmts.values()]
    lines += ["  " + g for g in groups.values()]
    lines += ["  " + c for c in cells]
    return "\n".join(lines) + "\n}\n"


def corners(cells_dir: Path = CELLS) -> dict[str, list[Path]]:
    """corner -> the cells' Liberty files for it, from the names <cell>__<corner>.lib."""
    out: dict[str, list[Path]] = {}
    for d in cell_dirs(cells_dir):
        for f in sorted(d.glob(f"{d.name}__*.lib")):
            out.setdefault(f.stem.split("__", 1)[1], []).append(f)
    return out


# --- writing -------------------------------------------------------------------------------------

def place(name: str, text: str, lib_dir: Path = LIB, build_dir: Path = BUILD_LIB) -> Path:
    """Write a merged file to lib/ if it may be committed (<= LIMIT bytes), else to build/lib/;
    remove the copy in the other place so no stale file is left behind."""
    small = len(text.encode()) <= LIMIT
    dest, other = (lib_dir, build_dir) if small else (build_dir, lib_dir)
    dest.mkdir(parents=True, exist_ok=True)
    (other / name).unlink(missing_ok=True)
    (dest / name).write_text(text)
    return dest / name


def merged(cells_dir: Path = CELLS) -> dict[str, str]:
    """File name -> merged text, for every view that has at least one cell."""
    out = {}
    if lefs := views("lef", cells_dir):
        out[f"{LIBRARY}.lef"] = merge_lef(lefs)
    if vs := views("v", cells_dir):
        out[f"{LIBRARY}.v"] = merge_verilog(vs)
    if cdls := views("cdl", cells_dir):
        out[f"{LIBRARY}.cdl"] = merge_text(cdls, "*", "cdl")
    for corner, libs in corners(cells_dir).items():
        out[f"{LIBRARY}__{corner}.lib"] = merge_liberty(libs, corner)
    return out


def main(argv=None) -> int:
    for name, text in merged().items():
        path = place(name, text)
        cells = len(re.findall(r"^(?:MACRO|module|\.SUBCKT)\s|^\s*cell\s*\(", text, re.M | re.I))
        print(f"[lib] {path.relative_to(ROOT)}  {len(text.encode()):7d} bytes  {cells} cells")
    return 0


if __name__ == "__main__":
    sys.exit(main())
