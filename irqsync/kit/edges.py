"""The edge rule: how near its side edges a cell may draw each layer that can meet a neighbour.

A placer puts any kit cell beside ours with no tap between, and mirrors cells about y (MY beside
R0), so a cell's side edge must suit every kit cell and its own mirror image. Two kinds of layers:

* device layers (Activ, GatPoly, Cont, Metal1; Via1 and Metal2 where a cell has them) stop inside
  the cell. Leaving out what runs through every cell of a row (the Metal1 rails, the Activ and Cont
  of the tie strips), a shape keeps from each side edge at least

      limit = max(space / 2, space - kit least)

  where `space` is the layer's space rule (the kit's DRC JSON) and `kit least` the least distance
  any kit cell keeps on that layer from either of its side edges (a kit cell may be mirrored too):
  space / 2 lets a cell meet its own mirror image and every cell of ours, space - kit least the kit
  cell that comes closest to its edge. Rounded up to the manufacturing grid.
* row layers (NWell, pSD) run through the row: outside each side edge a cell draws exactly the
  kit's common edge (`facts.measure()`: the NWell band, the pSD tie and PMOS bands, each reaching
  the kit's side overhang past the edge), so its seam is the one the kit's cells make.

`python -m irqsync.kit.edges` prints the kit side (the scan and the limits); the grid checker
(`irqsync.verify.grid`) holds our cells to them and writes `reports/edges.md`.
"""
from __future__ import annotations

import math
import sys
from dataclasses import dataclass

import klayout.db as db

from . import facts as kfacts
from . import rules

# layer -> its space rule (the kit's DRC JSON key)
DEVICE_LAYERS = {"Activ": "Act_b", "GatPoly": "Gat_b", "Cont": "Cnt_b", "Metal1": "M1_b",
                 "Via1": "V1_b", "Metal2": "Mn_b"}
ROW_LAYERS = ("NWell", "pSD")
SIDES = ("left", "right")


@dataclass(frozen=True)
class Least:
    """The least distance (um) of one layer from one side edge, and the cell that sets it;
    negative: the layer reaches that far past the edge."""
    distance: float
    cell: str


@dataclass(frozen=True)
class Limit:
    layer: str
    rule: str           # the space rule's name, as the kit's manual writes it
    space: float        # its value, um
    kit: Least          # the kit's least distance over both sides
    value: float        # the least distance our cells keep, um


def least_of(items) -> Least | None:
    """The smallest of (distance, cell) pairs, ties to the first cell by name; None when empty."""
    items = sorted(items, key=lambda dc: (dc[0], dc[1]))
    return Least(*items[0]) if items else None


def rail_lines(n_rows: int, h: int) -> list[tuple[str, int]]:
    """(net, y) of every rail of a cell n_rows high: VSS at y=0, then VDD and VSS alternating (the
    upper row of a double-height cell is mirrored, as rows of a placed block are)."""
    return [("VSS" if k % 2 == 0 else "VDD", k * h) for k in range(n_rows + 1)]


def row_parts(n_rows: int, h: int, dbu: float) -> dict[str, db.Region]:
    """What runs through every cell of a row, per device layer (dbu): the Metal1 rails, and the
    Activ / Cont of the tie strips, full width of any cell (x far past both edges)."""
    f = kfacts.measure()
    u = lambda v: round(v / dbu)
    far = u(1000.0)
    out = {"Metal1": db.Region(), "Activ": db.Region(), "Cont": db.Region()}
    for net, yc in rail_lines(n_rows, h):
        rw = u(f.rail_width) // 2
        out["Metal1"].insert(db.Box(-far, yc - rw, far, yc + rw))
        t = f.tie_vss_y if net == "VSS" else (f.tie_vdd_y[0] - f.height, f.tie_vdd_y[1] - f.height)
        for lay in ("Activ", "Cont"):
            out[lay].insert(db.Box(-far, yc + u(t[0]), far, yc + u(t[1])))
    return out


def row_edge(n_rows: int, h: int, dbu: float) -> dict[str, tuple[int, db.Region]]:
    """The kit's common edge of each row layer: (overhang past the side edge, the y bands it
    covers as a Region of boxes 0..1 dbu wide) for a cell n_rows high (dbu)."""
    f = kfacts.measure()
    u = lambda v: round(v / dbu)

    def band(k, y0, y1):            # a row-relative band in row k (odd rows mirrored)
        return (k * h + u(y0), k * h + u(y1)) if k % 2 == 0 else ((k + 1) * h - u(y1), (k + 1) * h - u(y0))

    nw, psd = db.Region(), db.Region()
    for k in range(n_rows):
        y0, y1 = band(k, f.nwell_bottom_mode, f.nwell_top)
        nw.insert(db.Box(0, y0, 1, y1))
        y0, y1 = band(k, f.psd_pmos_bottom, f.psd_pmos_top)
        psd.insert(db.Box(0, y0, 1, y1))
    for net, yc in rail_lines(n_rows, h):
        if net == "VSS":
            psd.insert(db.Box(0, yc + u(f.psd_tie_y[0]), 1, yc + u(f.psd_tie_y[1])))
    return {"NWell": (u(f.nwell_side), nw.merged()), "pSD": (u(f.psd_side), psd.merged())}


def _region(ly: db.Layout, cell: db.Cell, name: str) -> db.Region:
    """The layer's drawn shapes (pin shapes lie over drawn metal), merged."""
    i = ly.find_layer(*rules.layer(name))
    return db.Region() if i is None else db.Region(cell.begin_shapes_rec(i)).merged()


def least_distances(ly: db.Layout, cell: db.Cell, box: db.Box, n_rows: int) -> dict:
    """{layer: (left, right)}: each layer's least distance (um) from the cell's side edges, the
    row parts left out on device layers; None where the cell has no such shape."""
    parts = row_parts(n_rows, box.height() // n_rows, ly.dbu)
    out = {}
    for name in (*DEVICE_LAYERS, *ROW_LAYERS):
        r = _region(ly, cell, name) - parts.get(name, db.Region())
        if r.is_empty():
            out[name] = (None, None)
            continue
        b = r.bbox()
        out[name] = (round((b.left - box.left) * ly.dbu, 4), round((box.right - b.right) * ly.dbu, 4))
    return out


@rules.per_kit
def kit_scan() -> dict[str, dict[str, Least | None]]:
    """{layer: {side: Least}} over the kit's CORE cells (its GDS and LEF)."""
    gds, lef = rules.kit_gds(), rules.kit_lef()
    for p in (gds, lef):
        if not p.is_file():
            raise rules.KitError(f"{p}: kit file not found")
    ly = db.Layout()
    try:
        ly.read(str(gds))
    except RuntimeError as e:
        raise rules.KitError(f"{gds}: cannot read kit GDS ({str(e).splitlines()[0]})") from None
    scan = least_over((name, least_distances(ly, ly.cell(name), db.Box(0, 0, round(w / ly.dbu), round(h / ly.dbu)), 1))
                      for name, (w, h, cls) in sorted(kfacts._lef_sizes(str(lef)).items())
                      if cls == "CORE" and ly.cell(name) is not None)
    if not any(scan["GatPoly"].values()):
        raise rules.KitError(f"{lef}: no CORE cell with GatPoly found in the kit GDS")
    return scan


def least_over(measured) -> dict[str, dict[str, Least | None]]:
    """{layer: {side: Least}} over (cell name, least_distances of that cell) pairs."""
    found = {lay: {s: [] for s in SIDES} for lay in (*DEVICE_LAYERS, *ROW_LAYERS)}
    for name, distances in measured:
        for lay, pair in distances.items():
            for side, d in zip(SIDES, pair):
                if d is not None:
                    found[lay][side].append((d, name))
    return {lay: {s: least_of(v) for s, v in sides.items()} for lay, sides in found.items()}


def limit_of(space: float, kit_least: float | None, grid: float) -> float:
    """max(space / 2, space - kit least), rounded up to the grid (the module's docstring)."""
    need = max([space / 2] + ([space - kit_least] if kit_least is not None else []))
    return round(math.ceil(round(need / grid, 6)) * grid, 6)


@rules.per_kit
def limits() -> dict[str, Limit]:
    """The edge limit of every device layer."""
    scan, g = kit_scan(), rules.grid()
    out = {}
    for lay, key in DEVICE_LAYERS.items():
        kit = least_of([(v.distance, v.cell) for v in scan[lay].values() if v is not None])
        space = rules.rule(key)
        out[lay] = Limit(lay, key.replace("_", ".", 1), space, kit,
                         limit_of(space, kit.distance if kit else None, g))
    return out


def shown(v: Least | None) -> str:
    """A Least as a report cell: `0.105 (`cell`)`, or '-' for none."""
    return "-" if v is None else f"{v.distance:g} (`{v.cell}`)"


def kit_table() -> str:
    """Markdown: per layer the rule, the kit's least distance on each side (and its cell), the
    limit; the row layers' common edge."""
    scan, lim, f, fmt = kit_scan(), limits(), kfacts.measure(), shown
    rows = [f"| {lay} | {l.rule} {l.space:g} | {fmt(scan[lay]['left'])} | {fmt(scan[lay]['right'])} "
            f"| **{l.value:g}** |" for lay, l in lim.items()]
    edge = {"NWell": f"{f.nwell_bottom_mode:g}..{f.nwell_top:g}, {f.nwell_side:g} past the edge",
            "pSD": f"tie {f.psd_tie_y[0]:g}..{f.psd_tie_y[1]:g} and PMOS {f.psd_pmos_bottom:g}.."
                   f"{f.psd_pmos_top:g}, {f.psd_side:g} past the edge"}
    rows += [f"| {lay} | (row layer) | {fmt(scan[lay]['left'])} | {fmt(scan[lay]['right'])} "
             f"| the kit's common edge: {edge[lay]} |" for lay in ROW_LAYERS]
    return ("| layer | space rule (um) | kit least, left edge (um) | kit least, right edge (um) "
            "| limit (um) |\n|---|---|---|---|---|\n" + "\n".join(rows) + "\n")


def main() -> int:
    try:
        print(kit_table(), end="")
    except rules.KitError as e:
        print(f"error: {e}", file=sys.stderr)
        return 2
    return 0


if __name__ == "__main__":
    sys.exit(main())
