"""The leaf cells a bank is built from, read from their GDS (build/gds) and CDL (cells/<name>/).

Pins come from the Metal1 pin shapes under each label (as in the cell LEF), and the whole Metal1
net of a pin (the pin shape's connected Metal1) is where a Via1 may land.
"""
from __future__ import annotations

import functools
from dataclasses import dataclass, field
from pathlib import Path

import klayout.db as db

from irqsync.cdl import subckt
from irqsync.kit import rules
from irqsync.layout.boundary import boundary
from irqsync.paths import CELLS, GDS_DIR
from irqsync.views.lef import pins as m1_pins

CDL_DIR = CELLS                  # a leaf's CDL: CDL_DIR/<name>/<name>.cdl, as a cell's own


class LeafError(RuntimeError):
    """A leaf cell is missing or unusable; one line naming it."""


def region(cell: db.Cell, name: str, purpose: str = "drawing") -> db.Region:
    li = cell.layout().find_layer(*rules.layer(name, purpose))
    return db.Region() if li is None else db.Region(cell.begin_shapes_rec(li)).merged()


@dataclass(eq=False)      # hashed by identity: access results are cached per leaf
class Leaf:
    name: str
    gds: Path
    cdl: Path | None
    box: db.Box                         # prBoundary, dbu
    m1: db.Region
    m2: db.Region
    pins: dict[str, db.Region]          # Metal1 pin shapes
    ports: list[str] = field(default_factory=list)    # CDL subckt pin order

    @property
    def width(self) -> int:
        return self.box.width()

    def net_m1(self, pin: str) -> db.Region:
        """The Metal1 connected to the pin shape (one net)."""
        return self.m1.interacting(self.pins[pin])


class Leaves:
    """Leaf cells by name from a GDS folder and a CDL folder (tests point these at stand-ins)."""

    def __init__(self, gds_dir: Path = GDS_DIR, cdl_dir: Path = CDL_DIR, build_missing: bool = False):
        self.gds_dir, self.cdl_dir = Path(gds_dir), Path(cdl_dir)
        self.build_missing = build_missing      # write a missing leaf GDS with its generator

    def gds(self, name: str) -> Path:
        return self.gds_dir / f"{name}.gds"

    def cdl(self, name: str) -> Path:
        return self.cdl_dir / name / f"{name}.cdl"

    @functools.lru_cache(maxsize=None)
    def get(self, name: str) -> Leaf:
        g = self.gds(name)
        if not g.is_file() and self.build_missing:
            from irqsync.cells import registry
            gen = registry().get(name)
            if gen is not None:
                self.gds_dir.mkdir(parents=True, exist_ok=True)
                gen().write(str(g))
        if not g.is_file():
            raise LeafError(f"{g}: leaf cell {name} not built (python -m irqsync.cells {name})")
        ly = db.Layout()
        ly.read(str(g))
        if not ly.has_cell(name):
            raise LeafError(f"{g}: no cell {name} inside")
        cell = ly.cell(name)
        dbox = boundary(cell)
        box = db.Box(round(dbox.left / ly.dbu), round(dbox.bottom / ly.dbu),
                     round(dbox.right / ly.dbu), round(dbox.top / ly.dbu))
        c = self.cdl(name)
        return Leaf(name, g, c if c.is_file() else None, box, region(cell, "Metal1"),
                    region(cell, "Metal2"), m1_pins(ly), self.ports(name) if c.is_file() else [])

    def ports(self, name: str) -> list[str]:
        """The leaf's CDL subckt ports in order (the wrapper needs no layout)."""
        c = self.cdl(name)
        sc = subckt(c.read_text(), name) if c.is_file() else None
        if sc is None:
            raise LeafError(f"{c}: no .SUBCKT {name} (the leaf's CDL)")
        return sc[0]
