"""LEF macro of a cell, read back from its GDS and its hand-written CDL.

SIZE from the prBoundary box, pins from the Metal1 of the net under each Metal1 label, DIRECTION
from the CDL's *.PININFO, USE POWER/GROUND for the rails, OBS for the rest of Metal1, the kit's
classes for the physical-only cells. `python -m irqsync.views.lef build/gds/X.gds ...` writes
cells/X/X.lef.
"""
from __future__ import annotations

import re
import sys
from pathlib import Path

import klayout.db as db

from irqsync.cdl import pininfo
from irqsync.kit import facts as kfacts
from irqsync.kit import rules

DIRECTION = {"I": "INPUT", "O": "OUTPUT", "B": "INOUT"}
USE = {"VDD": "POWER", "VSS": "GROUND"}


def macro_class(name: str) -> str:
    """The kit's LEF classes for physical-only cells (and ORFS's expectations of them)."""
    if name.startswith("irqsync_fill"):
        return "CORE SPACER"
    if name.startswith("irqsync_tap"):
        return "CORE WELLTAP"
    if name in ("irqsync_tiehi", "irqsync_tielo"):
        return "CORE TIE" + ("HIGH" if name.endswith("hi") else "LOW")
    return "CORE"


def _layer(ly, name, purpose="drawing") -> db.Region:
    i = ly.find_layer(*rules.layer(name, purpose))
    return db.Region() if i is None else db.Region(ly.top_cell().begin_shapes_rec(i))


def pins(ly: db.Layout) -> dict[str, db.Region]:
    """Label -> the whole Metal1 of its net: the drawn Metal1 touching the pin shape under the label.
    A router needs room for a Via1 pad, which the thin pin marker alone may not give (as in the
    kit, whose pin ports cover the net's Metal1)."""
    pin_shapes = _layer(ly, "Metal1", "pin")
    metal = _layer(ly, "Metal1").merged()
    out = {}
    i = ly.find_layer(*rules.layer("Metal1", "text"))
    for s in ly.top_cell().shapes(i).each():
        if s.is_text():
            p = db.Point(s.text.x, s.text.y)
            hit = pin_shapes.interacting(db.Region(db.Box(p, p).enlarged(1)))
            out.setdefault(s.text.string, db.Region()).insert(hit + metal.interacting(hit))
    return {k: v.merged() for k, v in out.items()}


def _rects(region: db.Region, dbu: float, indent: str) -> list[str]:
    lines = []
    for poly in region.decompose_trapezoids_to_region().each():   # LEF wants rectangles
        b = poly.bbox()
        lines.append(f"{indent}RECT {b.left*dbu:.3f} {b.bottom*dbu:.3f} {b.right*dbu:.3f} {b.top*dbu:.3f} ;")
    return sorted(lines)


def macro(gds: Path, cdl_text: str) -> str:
    ly = db.Layout()
    ly.read(str(gds))
    top, dbu = ly.top_cell(), ly.dbu
    name = top.name
    bl, bd = kfacts.measure().boundary_layer
    box = db.Region(top.begin_shapes_rec(ly.find_layer(bl, bd))).bbox()
    site = rules.site()
    info = pininfo(cdl_text, name)
    pin_map = pins(ly)
    out = [f"MACRO {name}", f"  CLASS {macro_class(name)} ;", "  ORIGIN 0 0 ;",
           f"  FOREIGN {name} 0 0 ;", f"  SIZE {box.width()*dbu:.3f} BY {box.height()*dbu:.3f} ;",
           "  SYMMETRY X Y ;", f"  SITE {site.name} ;"]
    for pin in sorted(pin_map):
        out += [f"  PIN {pin}", f"    DIRECTION {DIRECTION.get(info.get(pin, 'B'), 'INOUT')} ;",
                f"    USE {USE.get(pin, 'SIGNAL')} ;", "    PORT", "      LAYER Metal1 ;"]
        out += _rects(pin_map[pin], dbu, "        ")
        out += ["    END", f"  END {pin}"]
    obs = {"Metal1": _layer(ly, "Metal1").merged() - sum((r for r in pin_map.values()), db.Region()),
           "Metal2": _layer(ly, "Metal2").merged()}     # in-cell jumpers block the router too
    body = [line for lname, reg in obs.items() if not reg.is_empty()
            for line in [f"    LAYER {lname} ;"] + _rects(reg.merged(), dbu, "      ")]
    if body:
        out += ["  OBS"] + body + ["  END"]
    out.append(f"END {name}")
    return "\n".join(out) + "\n"


def write_cell_lef(gds: Path, cells_dir: Path = Path("cells")) -> Path:
    name = gds.stem
    cdl = cells_dir / name / f"{name}.cdl"
    text = cdl.read_text() if cdl.is_file() else ""
    path = cells_dir / name / f"{name}.lef"
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(macro(gds, text))
    return path


def main(argv=None) -> int:
    for g in argv if argv is not None else sys.argv[1:]:
        print(f"LEF  {write_cell_lef(Path(g))}")
    return 0


if __name__ == "__main__":
    sys.exit(main())


def lef_pins(text: str) -> dict[str, list[tuple[float, ...]]]:
    """PIN name -> its RECTs, parsed from one LEF macro."""
    out = {}
    for m in re.finditer(r"^\s*PIN\s+(\S+)(.*?)^\s*END\s+\1", text, re.M | re.S):
        out[m.group(1)] = [tuple(map(float, r.groups()))
                           for r in re.finditer(r"RECT\s+([-\d.]+)\s+([-\d.]+)\s+([-\d.]+)\s+([-\d.]+)", m.group(2))]
    return out


def check_against_layout(lef_text: str, gds: Path) -> list[str]:
    """Every LEF pin rectangle must lie on the layout's Metal1 of the pin of the same label, and
    every layout pin must be in the LEF. Returns the failures (empty = pass)."""
    ly = db.Layout()
    ly.read(str(gds))
    layout_pins, dbu = pins(ly), ly.dbu
    lp = lef_pins(lef_text)
    fails = [f"pin {p} is in the layout but not in the LEF" for p in sorted(set(layout_pins) - set(lp))]
    for p, rects in sorted(lp.items()):
        shapes = layout_pins.get(p, db.Region())
        for r in rects:
            box = db.Region(db.Box(*(round(v / dbu) for v in r)))
            if not (box - shapes).is_empty():
                fails.append(f"pin {p}: LEF RECT {r} is not on the layout's pin shape")
    return fails
