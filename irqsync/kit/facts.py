"""Measure the kit's standard-cell geometry from its own GDS and LEF.

Our cells take their rail width, NWell edge, pSD edges and tie strips from these measurements, so
that they abut the kit's cells in either order. `python -m irqsync.kit.facts` writes
reports/kit_facts.md.
"""
from __future__ import annotations

import functools
import re
import statistics
import sys
from collections import Counter
from dataclasses import dataclass, asdict
from pathlib import Path

import klayout.db as db

from . import rules


@dataclass(frozen=True)
class KitFacts:
    cells: int                  # kit cells measured
    height: float               # row height (LEF SIZE), um
    site: float                 # site width, um
    boundary_layer: tuple       # (layer, datatype) of the box equal to the LEF SIZE
    rail_width: float           # Metal1 rail width, centred on y=0 and y=height
    rail_x_extent: str          # how far the rails run: '0..W'
    nwell_bottom_min: float     # lowest NWell lower edge seen
    nwell_bottom_max: float     # highest NWell lower edge seen (the common, logic-cell value)
    nwell_bottom_mode: float    # most frequent lower edge
    nwell_top: float
    nwell_side: float           # NWell overhang past the cell's side edges
    psd_tie_y: tuple            # pSD over the substrate tie (y0, y1)
    psd_side: float             # pSD overhang past the cell's side edges
    psd_pmos_bottom: float      # most frequent lower edge of the pSD over the PMOS area
    psd_pmos_top: float         # most frequent upper edge of the pSD over the PMOS area
    tie_vss_y: tuple            # Activ strip of the substrate tie (y0, y1)
    tie_vdd_y: tuple            # Activ strip of the well tie (y0, y1)
    tie_cont: float             # Cont size in the tie strips
    tie_cont_x0: float          # first tie contact's left edge
    tie_cont_pitch: float       # tie contact pitch


def _um(v: int, dbu: float) -> float:
    return round(v * dbu, 4)


@functools.lru_cache(maxsize=None)
def _lef_sizes(path: str) -> dict:
    text = Path(path).read_text()
    out = {}
    for m in re.finditer(r"^MACRO\s+(\S+)(.*?)^END\s+\1", text, re.S | re.M):
        s = re.search(r"SIZE\s+([\d.]+)\s+BY\s+([\d.]+)", m.group(2))
        c = re.search(r"CLASS\s+(\w+)", m.group(2))
        if s:
            out[m.group(1)] = (float(s.group(1)), float(s.group(2)), c.group(1) if c else "")
    return out


def _region(ly, cell, lname, merged=True):
    idx = ly.find_layer(*rules.layer(lname))
    r = db.Region() if idx is None else db.Region(cell.begin_shapes_rec(idx))
    return r.merged() if merged else r


def _boundary_layer(ly, cell, w, h) -> tuple:
    want = db.Box(0, 0, round(w / ly.dbu), round(h / ly.dbu))
    for idx in ly.layer_indexes():
        boxes = [s.bbox() for s in cell.shapes(idx).each() if s.is_box() or s.is_polygon()]
        if boxes == [want]:
            info = ly.get_info(idx)
            return (info.layer, info.datatype)
    return None


@rules.per_kit
def measure() -> KitFacts:
    gds, lef = rules.kit_gds(), rules.kit_lef()
    for p in (gds, lef):
        if not p.is_file():
            raise rules.KitError(f"{p}: kit file not found")
    sizes = _lef_sizes(str(lef))
    ly = db.Layout()
    ly.read(str(gds))
    dbu = ly.dbu
    site = rules.site()
    heights, rails, bnd, nw_bot, nw_top, nw_side = Counter(), Counter(), Counter(), [], Counter(), Counter()
    psd_tie, psd_side, psd_pmos, psd_ptop, tie_vss, tie_vdd, cont_sz, cont_x0, cont_pitch = (Counter() for _ in range(9))
    n = 0
    for name, (w, h, cls) in sizes.items():
        cell = ly.cell(name)
        if cell is None or cls != "CORE":
            continue
        n += 1
        W, H = round(w / dbu), round(h / dbu)
        heights[h] += 1
        bnd[_boundary_layer(ly, cell, w, h)] += 1
        m1 = _region(ly, cell, "Metal1", merged=False)  # the rail is its own box
        for p in m1.each():
            b = p.bbox()
            if b.left <= 0 and b.right >= W and b.bottom < 0 < b.top:
                # rails carry stubs to the devices; their width is read at the cell's left edge
                edge = (db.Region(p) & db.Region(db.Box(b.left, b.bottom, b.left + 1, b.top))).bbox()
                rails[(_um(edge.height(), dbu), b.left == 0 and b.right == W)] += 1
        nw = _region(ly, cell, "NWell")
        if not nw.is_empty():
            b = nw.bbox()
            nw_bot.append(_um(b.bottom, dbu))
            nw_top[_um(b.top, dbu)] += 1
            nw_side[_um(-b.left, dbu)] += 1
        psd = _region(ly, cell, "pSD")
        for p in psd.each():
            b = p.bbox()
            if b.bottom < 0:
                psd_tie[(_um(b.bottom, dbu), _um(b.top, dbu))] += 1
                psd_side[_um(-b.left, dbu)] += 1
            else:
                psd_pmos[_um(b.bottom, dbu)] += 1
                psd_ptop[_um(b.top, dbu)] += 1
        act = _region(ly, cell, "Activ")
        cont = _region(ly, cell, "Cont", merged=False)
        for p in act.each():
            b = p.bbox()
            if b.bottom < 0 < b.top:
                tie_vss[(_um(b.bottom, dbu), _um(b.top, dbu))] += 1
            elif b.bottom < H < b.top:
                tie_vdd[(_um(b.bottom, dbu), _um(b.top, dbu))] += 1
            else:
                continue
            xs = sorted(c.bbox().left for c in cont.interacting(db.Region(p)).each())
            for c in cont.interacting(db.Region(p)).each():
                cont_sz[_um(c.bbox().width(), dbu)] += 1
            if xs:
                cont_x0[_um(xs[0], dbu)] += 1
            for a, b2 in zip(xs, xs[1:]):
                cont_pitch[_um(b2 - a, dbu)] += 1
    if n == 0:
        raise rules.KitError(f"{lef}: no CORE macros found in the kit LEF/GDS")
    top = lambda c: c.most_common(1)[0][0]
    nw_bottom = Counter(nw_bot)
    return KitFacts(
        cells=n, height=top(heights), site=site.width, boundary_layer=top(bnd),
        rail_width=top(rails)[0], rail_x_extent="0..W" if top(rails)[1] else "other",
        nwell_bottom_min=min(nw_bot), nwell_bottom_max=max(nw_bot), nwell_bottom_mode=top(nw_bottom),
        nwell_top=top(nw_top), nwell_side=top(nw_side),
        psd_tie_y=top(psd_tie), psd_side=top(psd_side), psd_pmos_bottom=top(psd_pmos), psd_pmos_top=top(psd_ptop),
        tie_vss_y=top(tie_vss), tie_vdd_y=top(tie_vdd), tie_cont=top(cont_sz),
        tie_cont_x0=top(cont_x0), tie_cont_pitch=top(cont_pitch))


def report(f: KitFacts) -> str:
    rows = "\n".join(f"| `{k}` | {v} |" for k, v in asdict(f).items())
    return ("# Kit facts, measured\n\n"
            "Measured by `python -m irqsync.kit.facts` from the kit's `sg13g2_stdcell.gds` and "
            "`sg13g2_stdcell.lef` (CORE macros only); lengths in um, the most frequent value where "
            "cells differ. Our cells' rails, NWell, pSD and tie strips are derived from these.\n\n"
            "| fact | value |\n|---|---|\n" + rows + "\n")


def main() -> int:
    return rules.report_main("reports/kit_facts.md", lambda: report(measure()))


if __name__ == "__main__":
    sys.exit(main())
