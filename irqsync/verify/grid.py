"""Grid checker: does a cell sit on the kit's row, site and routing grid?

`check_cell(gds_path, top)` returns a list of failure strings (empty = pass). Each string starts
with the name of the failed check:

  boundary  the prBoundary box (facts.boundary_layer) is missing or not at the origin
  height    boundary height is not the kit site height (or twice it: a double-height cell, rails
            VSS / VDD / VSS, the upper row mirrored) / not a whole number of Metal1 pitches
  width     boundary width is not a multiple of the site width
  pins      a label/pin is not on Metal1 (text on Metal1.text over a Metal1.pin shape drawn in Metal1)
  rails     VDD/VSS pin shapes: width, centre line (y=0 / y=H, or 0 / H / 2H) or x extent 0..W wrong
  tracks    a signal pin covers no horizontal/vertical track crossing
  nwell     NWell lower/upper edge or side overhang differs from the kit
  ties      tie strip y extent or tie contact positions differ from the kit
  edges     a device layer nearer a side edge than the edge rule allows, or a row layer (NWell,
            pSD) outside a side edge other than the kit's common edge (irqsync.kit.edges)

Tracks: horizontal Metal1 tracks (tech LEF pitch/offset), vertical Metal2 tracks. Per axis the track
grid sits on the LEF offset or exactly half a pitch off it; one phase per axis for the whole cell.

Every number comes from irqsync.kit.rules / irqsync.kit.facts. `python -m irqsync.verify.grid
a.gds ...` prints `GRID <cell> OK|FAIL: reasons` per file (top cell = the file's single top cell).
"""
from __future__ import annotations

import sys
from pathlib import Path

import klayout.db as db

from ..kit import edges as kedges
from ..kit import facts as kfacts
from ..kit import rules
from ..layout.landing import RAILS, covers_crossing, layer_index, pin_shapes, region
from ..paths import ROOT

MAX_ROWS = (1, 2)            # single- and double-height cells
# Layers on which a pin or label would mean "not on Metal1".
OTHER_METALS = ("Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1", "TopMetal2")
# The kit's layers above Metal1: a single-height cell routes on Metal1 and GatPoly only, as the kit's
# cells do, so that a router's Metal2 and a power grid's via stacks may land anywhere over a row.
ABOVE_METAL1 = ("Via1", "Metal2", "Via2", "Metal3", "Via3", "Metal4", "Via4", "Metal5",
                "TopVia1", "TopMetal1", "TopVia2", "TopMetal2")


def _dbu(v: float, dbu: float) -> int:
    return round(v / dbu)


def _boundary_boxes(ly: db.Layout, cell: db.Cell) -> list[db.Box]:
    """The boxes on the kit's prBoundary layer in `cell` itself."""
    bi = ly.find_layer(*kfacts.measure().boundary_layer)
    return [] if bi is None else [s.bbox() for s in cell.shapes(bi).each() if s.is_box() or s.is_polygon()]


def track_phases(ly: db.Layout, cell: db.Cell, signal: dict) -> tuple:
    """Pick the per-axis phase (0 or half a pitch) that most signal pins satisfy.

    Returns ((phase_x, phase_y) in {0, 0.5}, list of pins covering no crossing at that phase)."""
    dbu = ly.dbu
    h, v = rules.routing_layer("Metal1"), rules.routing_layer("Metal2")
    if h.direction != "HORIZONTAL" or v.direction != "VERTICAL":
        raise rules.KitError(f"{rules.tech_lef_path()}: expected Metal1 horizontal, Metal2 vertical")
    py, px = _dbu(h.pitch, dbu), _dbu(v.pitch, dbu)
    oy, ox = _dbu(h.offset, dbu), _dbu(v.offset, dbu)
    best = None
    for fx in (0, 1):
        for fy in (0, 1):
            if (fx and px % 2) or (fy and py % 2):
                continue    # half a pitch off the database grid: not a legal phase
            xs0, ys0 = ox + fx * px // 2, oy + fy * py // 2
            bad = [n for n, r in sorted(signal.items())
                   if not covers_crossing(r, xs0, px, ys0, py)]
            if best is None or len(bad) < len(best[1]):
                best = ((fx / 2, fy / 2), bad)
    return best


def _strip_y(poly: db.Polygon, yc: int):
    """y extent of the tie strip of an Activ polygon crossing y=yc, else (None, None).

    Device diffusion may be joined to the strip, so the strip is bounded by the nearest horizontal
    edges of the polygon below and above yc."""
    b = poly.bbox()
    if not b.bottom < yc < b.top:
        return None, None
    ys = {e.p1.y for e in poly.each_edge() if e.p1.y == e.p2.y}
    return max(y for y in ys if y < yc), min(y for y in ys if y > yc)


rail_lines = kedges.rail_lines


def edge_fails(ly: db.Layout, cell: db.Cell, bb: db.Box, n_rows: int) -> list[str]:
    """The edge rule (irqsync.kit.edges): each device layer's least distance from both side edges
    at least its limit; outside each side edge, each row layer exactly the kit's common edge."""
    fail, lim, dbu = [], kedges.limits(), ly.dbu
    for lay, pair in kedges.least_distances(ly, cell, bb, n_rows).items():
        for side, d in zip(kedges.SIDES, pair):
            if lay in lim and d is not None and d < lim[lay].value - 1e-9:
                fail.append(f"edges: {lay} {d:g} um from the {side} edge, under its limit "
                            f"{lim[lay].value:g} um ({lim[lay].rule} {lim[lay].space:g})")
    far = round(10.0 / dbu)
    for lay, (over, bands) in kedges.row_edge(n_rows, bb.height() // n_rows, dbu).items():
        got_all = region(ly, cell, lay)
        for side, x, sign in (("left", bb.left, -1), ("right", bb.right, +1)):
            strip = db.Box(min(x, x + sign * far), bb.bottom - far, max(x, x + sign * far), bb.top + far)
            got = got_all & db.Region(strip)
            want = db.Region([db.Box(min(x, x + sign * over), b.bbox().bottom + bb.bottom,
                                     max(x, x + sign * over), b.bbox().top + bb.bottom) for b in bands.each()])
            if not (got ^ want).is_empty():
                fail.append(f"edges: {lay} outside the {side} edge is not the kit's common edge "
                            f"({over * dbu:g} um past it over the kit's bands)")
    return fail


def check_layout(ly: db.Layout, cell: db.Cell) -> list[str]:
    f = kfacts.measure()
    dbu = ly.dbu
    fail: list[str] = []
    u = lambda v: _dbu(v, dbu)

    # ---- boundary, height, width
    boxes = _boundary_boxes(ly, cell)
    if len(boxes) != 1:
        return [f"boundary: expected one prBoundary box on {f.boundary_layer}, found {len(boxes)}"]
    bb = boxes[0]
    if bb.left != 0 or bb.bottom != 0:
        fail.append(f"boundary: lower left corner at ({bb.left * dbu:g}, {bb.bottom * dbu:g}), "
                    "not the origin")
    W, H = bb.width(), bb.height()
    site = rules.site()
    m1p = u(rules.routing_layer("Metal1").pitch)
    h = u(site.height)
    n_rows = H // h if H % h == 0 and H // h in MAX_ROWS else 0
    if u(f.height) != h or not n_rows:
        fail.append(f"height: {H * dbu:g} um, kit site height is {site.height:g} um "
                    f"(cells of {'/'.join(map(str, MAX_ROWS))} rows)")
        n_rows = 1
    elif H % m1p:
        fail.append(f"height: {H * dbu:g} um is not a whole number of Metal1 pitches")
    sw = u(site.width)
    if W <= 0 or W % sw:
        fail.append(f"width: {W * dbu:g} um is not a multiple of the site width {site.width:g} um")

    # ---- pins and labels on Metal1
    for m in OTHER_METALS:
        for purpose in ("pin", "text", "label"):
            try:
                i = layer_index(ly, m, purpose)
            except rules.KitError:
                continue
            if i is not None and not cell.begin_shapes_rec(i).at_end():
                fail.append(f"pins: shapes on {m}.{purpose}; pins must be on Metal1")
    pins = pin_shapes(ly, cell)
    m1 = region(ly, cell, "Metal1")
    all_pins = region(ly, cell, "Metal1", "pin")
    labelled = db.Region()
    for name, reg in pins.items():
        labelled += reg
        if reg.is_empty():
            fail.append(f"pins: label {name} is not on a Metal1 pin shape")
        elif not (reg - m1).is_empty():
            fail.append(f"pins: pin {name} is not covered by Metal1 drawing")
    if not (all_pins - labelled).is_empty():
        fail.append("pins: Metal1 pin shape without a Metal1 text label")

    # ---- rails
    rw = u(f.rail_width)
    for name, yc in rail_lines(n_rows, h):
        reg = pins.get(name)
        if reg is None or reg.is_empty():
            fail.append(f"rails: no {name} pin on Metal1")
            continue
        rails = [p.bbox() for p in reg.each() if p.bbox().bottom < yc < p.bbox().top]
        if not rails:
            fail.append(f"rails: {name} pin does not cross y={yc * dbu:g}")
            continue
        r = rails[0]
        if not next(p for p in reg.each() if p.bbox() == r).is_box():
            fail.append(f"rails: {name} pin is not a rectangle")
        if r.height() != rw:
            fail.append(f"rails: {name} width {r.height() * dbu:g} um, kit rail width {f.rail_width:g} um")
        if r.bottom + r.top != 2 * yc:
            fail.append(f"rails: {name} centred on y={(r.bottom + r.top) / 2 * dbu:g}, "
                        f"not y={yc * dbu:g}")
        if r.left != 0 or r.right != W:
            fail.append(f"rails: {name} spans x {r.left * dbu:g}..{r.right * dbu:g}, "
                        f"not 0..{W * dbu:g}")
        if not (db.Region(r) - m1).is_empty():
            fail.append(f"rails: {name} rail not drawn in Metal1")

    # ---- signal pins on track crossings
    signal = {n: r for n, r in pins.items() if n not in RAILS and not r.is_empty()}
    if signal:
        (phx, phy), bad = track_phases(ly, cell, signal)
        for n in bad:
            fail.append(f"tracks: pin {n} covers no track crossing (one x/y phase for all pins; "
                        f"best phase x {phx:g}, y {phy:g} pitch)")

    # ---- NWell
    nw = region(ly, cell, "NWell")
    if not nw.is_empty():
        b = nw.bbox()
        if not u(f.nwell_bottom_min) <= b.bottom <= u(f.nwell_bottom_max):
            fail.append(f"nwell: lower edge {b.bottom * dbu:g} outside kit range "
                        f"{f.nwell_bottom_min:g}..{f.nwell_bottom_max:g}")
        if n_rows == 1 and b.top != u(f.nwell_top):
            fail.append(f"nwell: top edge {b.top * dbu:g}, kit {f.nwell_top:g}")
        if n_rows == 2 and not u(f.nwell_bottom_min) <= H - b.top <= u(f.nwell_bottom_max):
            fail.append(f"nwell: upper edge {b.top * dbu:g}: the mirrored row's lower edge "
                        f"{(H - b.top) * dbu:g} outside kit range {f.nwell_bottom_min:g}..{f.nwell_bottom_max:g}")
        side = u(f.nwell_side)
        if b.left != -side or b.right != W + side:
            fail.append(f"nwell: side overhang {-b.left * dbu:g}/{(b.right - W) * dbu:g}, "
                        f"kit {f.nwell_side:g}")

    # ---- edges
    fail += edge_fails(ly, cell, bb, n_rows)

    # ---- ties
    act = region(ly, cell, "Activ")
    cont = region(ly, cell, "Cont", merged=False)
    x0, cp, cs = u(f.tie_cont_x0), u(f.tie_cont_pitch), u(f.tie_cont)
    tie_y = {"VSS": (u(f.tie_vss_y[0]), u(f.tie_vss_y[1])),      # about the rail centre
             "VDD": (u(f.tie_vdd_y[0]) - h, u(f.tie_vdd_y[1]) - h)}
    for name, yc in rail_lines(n_rows, h):
        want = (yc + tie_y[name][0], yc + tie_y[name][1])
        for p in act.each():
            y0, y1 = _strip_y(p, yc)
            if y0 is None:
                continue
            if (y0, y1) != want:
                fail.append(f"ties: {name} tie strip y {y0 * dbu:g}..{y1 * dbu:g}, "
                            f"kit {want[0] * dbu:g}..{want[1] * dbu:g}")
            for c in cont.interacting(db.Region(p)).each():
                cb = c.bbox()
                if not y0 <= cb.center().y <= y1:
                    continue    # a device contact in diffusion joined to the strip
                if (cb.left - x0) % cp or cb.width() != cs or cb.height() != cs:
                    fail.append(f"ties: {name} tie contact at x {cb.left * dbu:g} not "
                                f"{f.tie_cont:g} um at {f.tie_cont_x0:g} + k*{f.tie_cont_pitch:g}")
    return fail


def above_metal1(ly: db.Layout, cell: db.Cell) -> list[str]:
    """The kit layers above Metal1 on which `cell` (with its children) has a shape, any purpose,
    each as 'Layer: n shapes'; [] means the cell is Metal1-only."""
    out = []
    for name in ABOVE_METAL1:
        n = 0
        for src in rules.layer_sources(name):
            i = ly.find_layer(*src)
            if i is not None:
                it = cell.begin_shapes_rec(i)
                while not it.at_end():
                    n += 1
                    it.next()
        if n:
            out.append(f"{name}: {n} shapes")
    return out


def rows_of(ly: db.Layout, cell: db.Cell) -> int:
    """How many rows the cell's prBoundary spans (0: no single boundary box or not whole rows)."""
    boxes = _boundary_boxes(ly, cell)
    h = _dbu(rules.site().height, ly.dbu)
    if len(boxes) != 1 or boxes[0].height() % h:
        return 0
    return boxes[0].height() // h


def check_cell(gds_path, top: str) -> list[str]:
    """Read gds_path and check cell `top`; [] means it passed."""
    ly = db.Layout()
    ly.read(str(gds_path))
    cell = ly.cell(top)
    if cell is None:
        return [f"cell: {top} not found in {gds_path}"]
    return check_layout(ly, cell)


EDGES_REPORT = ROOT / "reports" / "edges.md"


def ours_least(paths) -> dict[str, dict[str, kedges.Least | None]]:
    """{layer: {side: Least}} over our cells (one GDS each, its single top cell)."""
    def measured(p):
        ly = db.Layout()
        ly.read(str(p))
        cell = ly.top_cells()[0]
        boxes = _boundary_boxes(ly, cell)
        n = rows_of(ly, cell)
        if len(boxes) != 1 or not n:
            raise ValueError(f"{p}: no single prBoundary box of whole rows")
        return cell.name, kedges.least_distances(ly, cell, boxes[0], n)
    return kedges.least_over(measured(p) for p in paths)


def edges_report(paths) -> str:
    """reports/edges.md: the edge rule (irqsync.kit.edges) from the kit's files, and the least
    distance our cells keep on each layer and side."""
    ours, lim, fmt = ours_least(paths), kedges.limits(), kedges.shown
    rows = [f"| {lay} | {fmt(sides['left'])} | {fmt(sides['right'])} | "
            + (f"{lim[lay].value:g} |" if lay in lim else "the kit's common edge |")
            for lay, sides in ours.items()]
    return ("# The edge rule, and the distances our cells keep\n\n"
            "Written by `python -m irqsync.verify.grid --edges-report` from the kit's rule JSON, GDS "
            "and LEF (`irqsync/kit/edges.py`, which states the rule) and from `build/gds`; "
            "`tests/test_edges.py` holds this file to a fresh render. Distances in um from the cell's "
            "side edge (negative: past it); device layers leave out the rails and the tie strips.\n\n"
            "## The kit's cells (CORE macros) and the limit\n\n" + kedges.kit_table() +
            f"\n## Our cells ({len(paths)} in `build/gds`)\n\n"
            "| layer | least, left edge | least, right edge | limit |\n|---|---|---|---|\n"
            + "\n".join(rows) + "\n")


def main(argv=None) -> int:
    paths = sys.argv[1:] if argv is None else argv
    report = "--edges-report" in paths
    paths = [p for p in paths if p != "--edges-report"]
    if not paths:
        paths = sorted(str(p) for p in Path("build/gds").glob("irqsync_*.gds"))
    if report:
        try:
            text = edges_report(paths)
        except (rules.KitError, ValueError, RuntimeError, IndexError) as e:
            print(f"error: {str(e).splitlines()[0]}", file=sys.stderr)
            return 2
        EDGES_REPORT.write_text(text)
        print(f"[report] {EDGES_REPORT.relative_to(ROOT)}")
        return 0
    rc = 0
    for p in paths:
        try:
            ly = db.Layout()
            ly.read(p)
            tops = ly.top_cells()
            if len(tops) != 1:
                print(f"GRID {p} FAIL: file has {len(tops)} top cells")
                rc = 1
                continue
            fails = check_layout(ly, tops[0])
        except rules.KitError as e:
            print(f"error: {e}", file=sys.stderr)
            return 2
        except RuntimeError as e:
            print(f"error: {p}: {str(e).splitlines()[0]}", file=sys.stderr)
            return 2
        name = tops[0].name
        print(f"GRID {name} OK" if not fails else f"GRID {name} FAIL: " + "; ".join(fails))
        rc |= bool(fails)
    return rc


if __name__ == "__main__":
    sys.exit(main())
