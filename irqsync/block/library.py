"""Which of our cells can go into the block, and their signal pins.

A cell is usable once all its views exist: LEF and CDL (cells/<name>/), Liberty at typ and slow
(cells/<name>/<name>__<corner>.lib; the block is placed at typ and timed at typ and slow, so the fast
corner is passed on where it exists but not required) and GDS (build/gds/<name>.gds). A cell short
of a view is reported, never stood in for.
"""
from __future__ import annotations

import re
from dataclasses import dataclass
from pathlib import Path

CORNERS = {"typ": "typ_1p20V_25C", "slow": "slow_1p08V_125C", "fast": "fast_1p32V_m40C"}
OPTIONAL = {"fast"}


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


def lacking(v: dict[str, Path]) -> list[str]:
    """The required views of `v` (see views) that do not exist."""
    return [k for k, p in v.items() if k not in OPTIONAL and not p.exists()]


def liberty(v: dict[str, Path]) -> dict[str, Path]:
    """corner key -> Liberty of the corners that exist."""
    return {k: v[k] for k in CORNERS if v[k].exists()}


def pins_only_liberty(name: str, lef: Path, corner: str, kit_lib: Path, out_dir: Path) -> Path:
    """A Liberty cell with the LEF's pins and area and no arcs, under the kit library's header:
    enough for synthesis (a blackbox) and placement and routing, nothing for timing."""
    kit = kit_lib.read_text()
    head = re.sub(r"library\s*\(\s*[^)]+\)", f"library (pins_only_{name}_{corner})",
                  kit[:re.search(r"^\s*cell\s*\(", kit, re.M).start()], count=1)
    w, h = map(float, re.search(r"SIZE\s+(\S+)\s+BY\s+(\S+)", lef.read_text()).groups())
    body = [f"  cell ({name}) {{", f"    area : {w * h:.4f};"]
    for pin in Cell(name, lef, None, None, {}, lef_pins(lef.read_text(), name)).signal_pins:
        out = pin.direction == "OUTPUT"
        body += [f"    pin ({pin.name}) {{", f"      direction : {'output' if out else 'input'};",
                 *([] if out else ["      capacitance : 0.002;"]), "    }"]
    out_dir.mkdir(parents=True, exist_ok=True)
    path = out_dir / f"{name}__{CORNERS[corner]}.lib"
    path.write_text(head + "\n".join(body + ["  }", "}"]) + "\n")
    return path


def discover(cells_dir: Path, gds_dir: Path, stand_in=None) -> tuple[list[Cell], dict[str, list[str]]]:
    """(usable cells, {name: missing view names}) for every cells/irqsync_* folder. `stand_in`
    (name, lef, corner) -> Liberty path, if given, fills a missing typ/slow Liberty (the caller
    must then not call the result timed: see flow --pins_only_liberty)."""
    ok, missing = [], {}
    for d in sorted(p for p in cells_dir.glob("irqsync_*") if p.is_dir()):
        v = views(d.name, cells_dir, gds_dir)
        if stand_in and v["lef"].exists():
            v.update({k: stand_in(d.name, v["lef"], k) for k in CORNERS
                      if k not in OPTIONAL and not v[k].exists()})
        lack = lacking(v)
        if lack:
            missing[d.name] = lack
            continue
        ok.append(Cell(d.name, v["lef"], v["gds"], v["cdl"], liberty(v),
                       lef_pins(v["lef"].read_text(), d.name)))
    return ok, missing
