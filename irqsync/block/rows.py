"""Which neighbours our cells abut in the rows of the routed block (from 6_final.def + LEF sizes)."""
from __future__ import annotations

import re
from pathlib import Path


def physical(master: str) -> bool:
    """Fill and decap: no logic."""
    return "fill" in master or "decap" in master


def lef_widths(text: str) -> dict[str, float]:
    """{macro: width um} of a LEF text."""
    return {m: float(w) for m, w in re.findall(r"^MACRO\s+(\S+).*?^\s*SIZE\s+(\S+)\s+BY", text, re.M | re.S)}


def placements(def_text: str) -> list[tuple[str, str, int, int]]:
    """(instance, master, x, y) in DEF units of every placed component."""
    return [(i, m, int(x), int(y)) for i, m, x, y in re.findall(
        r"^\s*-\s+(\S+)\s+(\S+)\s.*?\+\s+(?:PLACED|FIXED)\s+\(\s*(-?\d+)\s+(-?\d+)\s*\)", def_text, re.M)]


def neighbours(def_text: str, widths: dict[str, float], dbu: int = 1000) -> dict[str, set[str]]:
    """{instance of ours (master irqsync_*): masters of the cells abutting it left and right}."""
    rows: dict[int, list[tuple[int, int, str, str]]] = {}
    for inst, master, x, y in placements(def_text):
        if master in widths:
            rows.setdefault(y, []).append((x, x + round(widths[master] * dbu), inst, master))
    out: dict[str, set[str]] = {}
    for cells in rows.values():
        cells.sort()
        for (x0, x1, i, m), (y0, y1, j, n) in zip(cells, cells[1:]):
            if x1 == y0:
                if m.startswith("irqsync_"):
                    out.setdefault(i, set()).add(n)
                if n.startswith("irqsync_"):
                    out.setdefault(j, set()).add(m)
    return out


def kit_logic_abutting(def_path: Path, lefs: list[Path]) -> dict[str, list[str]]:
    """{our instance: kit non-fill masters it abuts}."""
    widths: dict[str, float] = {}
    for p in lefs:
        widths.update(lef_widths(p.read_text()))
    nb = neighbours(def_path.read_text(), widths)
    return {i: sorted(m for m in ms if m.startswith("sg13g2_") and not physical(m))
            for i, ms in sorted(nb.items())}
