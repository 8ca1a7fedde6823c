"""Which of our cells can go into the block, and their signal pins.

A cell is usable once all its views exist: LEF and CDL (cells/<name>/), Liberty at the three
corners (cells/<name>/<name>__<corner>.lib) and GDS (build/gds/<name>.gds). A cell short of a view
is reported, never stood in for.
"""
from __future__ import annotations

import re
from dataclasses import dataclass
from pathlib import Path

CORNERS = {"typ": "typ_1p20V_25C", "slow": "slow_1p08V_125C", "fast": "fast_1p32V_m40C"}


@dataclass(frozen=True)
class Pin:
    name: str
    direction: str          # INPUT / OUTPUT / INOUT
    use: str                # SIGNAL / CLOCK / POWER / GROUND


@dataclass(frozen=True)
class Cell:
    name: str
    lef: Path
    gds: Path
    cdl: Path
    libs: dict              # corner key -> Path
    pins: tuple

    @property
    def signal_pins(self) -> list[Pin]:
        return [p for p in self.pins if p.use not in ("POWER", "GROUND")]


def lef_pins(lef_text: str, macro: str) -> tuple[Pin, ...]:
    """Pins of MACRO `macro` in a LEF text, in file order."""
    m = re.search(rf"^MACRO\s+{re.escape(macro)}\s*$(.*?)^END\s+{re.escape(macro)}\s*$",
                  lef_text, re.M | re.S)
    if not m:
        raise ValueError(f"no MACRO {macro} in LEF")
    out = []
    for pm in re.finditer(r"^\s*PIN\s+(\S+)\s*$(.*?)^\s*END\s+\1\s*$", m.group(1), re.M | re.S):
        body = pm.group(2)
        d = re.search(r"DIRECTION\s+(\w+)", body)
        u = re.search(r"USE\s+(\w+)", body)
        out.append(Pin(pm.group(1), d.group(1).upper() if d else "INOUT",
                       u.group(1).upper() if u else "SIGNAL"))
    return tuple(out)


def views(name: str, cells_dir: Path, gds_dir: Path) -> dict[str, Path]:
    d = cells_dir / name
    v = {"lef": d / f"{name}.lef", "cdl": d / f"{name}.cdl", "gds": gds_dir / f"{name}.gds"}
    v.update({k: d / f"{name}__{c}.lib" for k, c in CORNERS.items()})
    return v


def discover(cells_dir: Path, gds_dir: Path) -> tuple[list[Cell], dict[str, list[str]]]:
    """(usable cells, {name: missing view names}) for every cells/irqsync_* folder."""
    ok, missing = [], {}
    for d in sorted(p for p in cells_dir.glob("irqsync_*") if p.is_dir()):
        v = views(d.name, cells_dir, gds_dir)
        lack = [k for k, p in v.items() if not p.exists()]
        if lack:
            missing[d.name] = lack
            continue
        ok.append(Cell(d.name, v["lef"], v["gds"], v["cdl"], {k: v[k] for k in CORNERS},
                       lef_pins(v["lef"].read_text(), d.name)))
    return ok, missing
