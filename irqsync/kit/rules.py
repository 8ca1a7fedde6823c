"""Read the kit's rule values, layer numbers, site and routing pitches from the kit's own files.

Nothing here is typed in: each value comes from one of

* ``libs.tech/klayout/tech/drc/rule_decks/sg13g2_tech_default.json``  (DRC rule values, um)
* ``libs.tech/klayout/python/sg13g2_pycell_lib/sg13g2_tech.json``      (values only it has, e.g. Mn_c1)
* ``libs.ref/sg13g2_stdcell/lef/sg13g2_tech.lef``                      (site, pitches, directions)
* ``libs.tech/klayout/tech/sg13g2.lyp``                                (layer/datatype per name.purpose)

each under the kit folder $PDK_ROOT/ihp-sg13g2 and nowhere else. A missing or malformed file raises
KitError with one line naming the file. What is read is cached per file path, and what is derived
from the kit per kit folder (``per_kit``): a process pointed at another $PDK_ROOT reads that kit.
"""
from __future__ import annotations

import functools
import json
import os
import re
import sys
import xml.etree.ElementTree as ET
from dataclasses import dataclass
from pathlib import Path


class KitError(RuntimeError):
    """A kit file is missing or cannot be parsed; the message is one line naming the file."""


def pdk_dir() -> Path:
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise KitError("PDK_ROOT is not set: point it at the folder holding ihp-sg13g2")
    d = Path(root) / "ihp-sg13g2"
    if not d.is_dir():
        raise KitError(f"{d}: kit folder not found (check PDK_ROOT)")
    return d


def per_kit(fn):
    """FN (no arguments, derived from kit files) cached once per kit folder."""
    cached = functools.lru_cache(maxsize=None)(lambda kit: fn())

    @functools.wraps(fn)
    def of_this_kit():
        return cached(str(pdk_dir()))
    return of_this_kit


def rules_json_path() -> Path:
    return pdk_dir() / "libs.tech/klayout/tech/drc/rule_decks/sg13g2_tech_default.json"


def pycell_json_path() -> Path:
    return pdk_dir() / "libs.tech/klayout/python/sg13g2_pycell_lib/sg13g2_tech.json"


def tech_lef_path() -> Path:
    return pdk_dir() / "libs.ref/sg13g2_stdcell/lef/sg13g2_tech.lef"


def lyp_path() -> Path:
    return pdk_dir() / "libs.tech/klayout/tech/sg13g2.lyp"


def stdcell_dir() -> Path:
    return pdk_dir() / "libs.ref/sg13g2_stdcell"


def kit_gds() -> Path:
    return stdcell_dir() / "gds" / "sg13g2_stdcell.gds"


def kit_lef() -> Path:
    return stdcell_dir() / "lef" / "sg13g2_stdcell.lef"


def kit_cdl() -> Path:
    return stdcell_dir() / "cdl" / "sg13g2_stdcell.cdl"


def _read_text(path: Path) -> str:
    try:
        return path.read_text()
    except OSError as e:
        raise KitError(f"{path}: cannot read kit file ({e.strerror})") from None


def _read_json(path: Path) -> dict:
    try:
        return json.loads(_read_text(path))
    except json.JSONDecodeError as e:
        raise KitError(f"{path}: malformed JSON at line {e.lineno} ({e.msg})") from None


def _key(name: str) -> str:
    """Rule names are written 'M1.b' in the manual and 'M1_b' in the JSON; accept both."""
    return name.replace(".", "_")


@functools.lru_cache(maxsize=None)
def _json_table(path: str, key: str) -> dict:
    """The table `key` of a kit JSON file (drc_rules / techParams)."""
    data = _read_json(Path(path))
    table = data.get(key) if isinstance(data, dict) else None
    if not isinstance(table, dict):
        raise KitError(f"{path}: malformed kit file (no '{key}' table)")
    return table


def _drc_rules(path: str) -> dict:
    return _json_table(path, "drc_rules")


def _pycell_params(path: str) -> dict:
    return _json_table(path, "techParams")


def rule(name: str) -> float:
    """One rule value in um from the DRC JSON, falling back to the pycell JSON (e.g. 'Mn_c1')."""
    key = _key(name)
    rules = _drc_rules(str(rules_json_path()))
    src, table = rules_json_path(), rules
    if key not in rules:
        src, table = pycell_json_path(), _pycell_params(str(pycell_json_path()))
        if key not in table:
            raise KitError(f"{rules_json_path()}: rule {name} not found (nor in {src})")
    try:
        return float(table[key])
    except (TypeError, ValueError):
        raise KitError(f"{src}: rule {name} has a non-numeric value {table[key]!r}") from None


def grid() -> float:
    """Manufacturing grid in um."""
    return rule("grid")


# ---------------------------------------------------------------------------------------- layers

@functools.lru_cache(maxsize=None)
def _lyp_layers(path: str) -> dict:
    try:
        root = ET.fromstring(_read_text(Path(path)))
    except ET.ParseError as e:
        raise KitError(f"{path}: malformed layer properties XML ({e})") from None
    out = {}
    for props in root.iter("properties"):
        name, src = props.findtext("name"), props.findtext("source")
        m = re.fullmatch(r"\s*(\d+)/(\d+)\s*(@\d+)?\s*", src or "")
        if name and m:
            out.setdefault(name.strip(), (int(m.group(1)), int(m.group(2))))
    if not out:
        raise KitError(f"{path}: no layers found in layer properties file")
    return out


def layer(name: str, purpose: str = "drawing") -> tuple[int, int]:
    """(GDS layer, datatype) of the kit layer 'name.purpose', e.g. layer('Metal1', 'pin')."""
    table = _lyp_layers(str(lyp_path()))
    key = f"{name}.{purpose}"
    if key not in table:
        raise KitError(f"{lyp_path()}: layer {key} not found")
    return table[key]


def layer_sources(name: str) -> list[tuple[int, int]]:
    """Every (GDS layer, datatype) the kit gives layer `name` under any purpose (drawing, pin, ...)."""
    table = _lyp_layers(str(lyp_path()))
    out = sorted({v for k, v in table.items() if k.split(".", 1)[0] == name})
    if not out:
        raise KitError(f"{lyp_path()}: layer {name} not found")
    return out


# --------------------------------------------------------------------------------------- tech LEF

@dataclass(frozen=True)
class RoutingLayer:
    name: str
    direction: str      # HORIZONTAL / VERTICAL
    pitch: float
    offset: float
    width: float


@dataclass(frozen=True)
class Site:
    name: str
    width: float
    height: float


@functools.lru_cache(maxsize=None)
def _tech_lef(path: str) -> tuple[dict, float]:
    text = _read_text(Path(path))
    layers = {}
    for m in re.finditer(r"^LAYER\s+(\S+)\s*\n(.*?)^END\s+\1", text, re.S | re.M):
        body = m.group(2)
        if not re.search(r"TYPE\s+ROUTING", body):
            continue

        def num(key):
            k = re.search(rf"^\s*{key}\s+([-\d.]+)", body, re.M)
            return float(k.group(1)) if k else None

        d = re.search(r"^\s*DIRECTION\s+(\w+)", body, re.M)
        if d is None or num("PITCH") is None:
            raise KitError(f"{path}: routing layer {m.group(1)} has no DIRECTION or PITCH")
        layers[m.group(1)] = RoutingLayer(m.group(1), d.group(1), num("PITCH"), num("OFFSET") or 0.0,
                                          num("WIDTH") or 0.0)
    g = re.search(r"MANUFACTURINGGRID\s+([\d.]+)", text)
    if not layers or g is None:
        raise KitError(f"{path}: malformed tech LEF (no routing layers or MANUFACTURINGGRID)")
    return layers, float(g.group(1))


def routing_layer(name: str) -> RoutingLayer:
    layers, _ = _tech_lef(str(tech_lef_path()))
    if name not in layers:
        raise KitError(f"{tech_lef_path()}: routing layer {name} not found")
    return layers[name]


@functools.lru_cache(maxsize=None)
def _site(path: str) -> Site:
    text = _read_text(Path(path))
    m = re.search(r"^SITE\s+(\S+)(.*?)^END\s+\1", text, re.S | re.M)
    s = m and re.search(r"SIZE\s+([\d.]+)\s+BY\s+([\d.]+)", m.group(2))
    if not s:
        raise KitError(f"{path}: no SITE with a SIZE found")
    return Site(m.group(1), float(s.group(1)), float(s.group(2)))


def site() -> Site:
    """The core site; the tech LEF of this kit has none, so it is read from the cell LEF."""
    lef = kit_lef()
    tech = _read_text(tech_lef_path())
    return _site(str(tech_lef_path())) if re.search(r"^SITE\s", tech, re.M) else _site(str(lef))


def report_main(path: str, make_text) -> int:
    """CLI body of a kit report: write make_text() to path and print it, or one error line."""
    try:
        text = make_text()
    except KitError as e:
        print(f"error: {e}", file=sys.stderr)
        return 2
    out = Path(path)
    out.parent.mkdir(exist_ok=True)
    out.write_text(text)
    print(text)
    return 0
