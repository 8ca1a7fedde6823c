"""The committed measurement record of a characterised cell: what its Liberty is rendered from.

    cells/<name>/<label>__<lib corner>.char.json     e.g. irqsync_dff_x1__typ_1p20V_25C.char.json

(label: the cell's name, or <name>@<output> for one arc of a cell with several, bench.ARCS).

`python -m irqsync.char` writes it next to the Liberty (and its full result, with tau and max
toggle, to build/char/ for the report); `python -m irqsync.views.liberty` renders the Liberty from
it and from the layout's area only. So CI can re-render every committed Liberty from the committed
records and require byte equality, and re-run the full characterisation of one cell at one corner
and require the record it gets to equal the committed one (`differences`).

Why the re-run is compared with a tolerance and not byte for byte: Magic's RC extraction of the
same GDS is not deterministic in the last printed digit of some parasitic capacitances (three
extractions of irqsync_togglesync in a row differed in one capacitor each, 0.71075f / 7.01858f vs
7.01859f), and ngspice prints .meas results to 5 significant digits, so such a digit can flip one
printed digit of a measurement (irqsync_sync2r_x2 typ: a fall transition 51.41 vs 51.42 ps, 1.9e-4
relative). ngspice itself is deterministic: irqsync_dff_x2 fast and irqsync_sync3s_x2 typ re-ran to
the identical record. Hence:
- every measured number agrees to REL (relative); one printed digit of ngspice is at most 1e-4;
- a bisected figure (setup / hold / recovery / removal, pulse widths, minimum period) agrees to
  the search's final step,
  given by the caller (run.CONSTR_TOL): a pass/fail decision right at the threshold may flip;
- every key, string, integer and table size is equal.
A layout change is larger: the pin-access via landings moved irqsync_dff_x1's transitions by 7e-3
and its delays by up to 1.3e-3 relative.
"""
from __future__ import annotations

import json
import math
from pathlib import Path

from irqsync.char.bench import LIB_CORNER
from irqsync.paths import ROOT

REL = 1e-3
# what the Liberty of a sequential cell is made of (views/liberty.py seq_cell and header)
IDENTITY = ("cell", "label", "corner", "vdd", "temp", "stages", "data_pin", "out_pin", "async_pin")
MEASURED = ("leakage", "leakage_states", "cap_clk", "cap_d", "cap_async", "pin_caps", "clk_power",
            "pin_power", "tables", "constraints_from")
# table names found by a search
BISECTED = ("setup_", "hold_", "recovery", "removal", "mpw_", "min_period")


def path(label: str, corner: str, root: Path = ROOT) -> Path:
    return root / "cells" / label.split("@")[0] / f"{label}__{LIB_CORNER[corner]}.char.json"


def of(result: dict) -> dict:
    """The record of one characterisation result (run.characterise, NaN already None)."""
    return {k: result[k] for k in IDENTITY + MEASURED if k in result}


def dumps(rec: dict) -> str:
    return json.dumps(rec, indent=1) + "\n"


def write(result: dict, root: Path = ROOT) -> Path:
    rec = of(result)
    p = path(rec["label"], rec["corner"], root)
    p.parent.mkdir(parents=True, exist_ok=True)
    p.write_text(dumps(rec))
    return p


def load(label: str, corner: str, root: Path = ROOT) -> dict | None:
    p = path(label, corner, root)
    return json.loads(p.read_text()) if p.exists() else None


def committed(root: Path = ROOT) -> list[tuple[str, str]]:
    """(label, corner) of every committed record."""
    corner_of = {v: k for k, v in LIB_CORNER.items()}
    return sorted((p.name.split("__")[0], corner_of[p.name.split("__")[1].removesuffix(".char.json")])
                  for p in root.glob("cells/*/*__*.char.json"))


def _close(a: float, b: float, where: tuple, bisect_step: float) -> bool:
    if where and where[0] == "tables" and len(where) > 1 and str(where[1]).startswith(BISECTED):
        return abs(a - b) <= bisect_step
    return abs(a - b) <= REL * max(abs(a), abs(b))


def differences(new, old, bisect_step: float, where: tuple = ()) -> list[str]:
    """Every place where record NEW differs from OLD beyond the documented tolerance."""
    at = "/".join(map(str, where)) or "record"
    if isinstance(new, dict) and isinstance(old, dict):
        if set(new) != set(old):
            return [f"{at}: keys {sorted(set(new) ^ set(old))} in one record only"]
        return [d for k in new for d in differences(new[k], old[k], bisect_step, where + (k,))]
    if isinstance(new, list) and isinstance(old, list):
        if len(new) != len(old):
            return [f"{at}: {len(new)} vs {len(old)} entries"]
        return [d for i, (a, b) in enumerate(zip(new, old)) for d in differences(a, b, bisect_step, where + (i,))]
    numbers = all(isinstance(x, (int, float)) and not isinstance(x, bool) for x in (new, old))
    if numbers and (isinstance(new, float) or isinstance(old, float)):
        ok = math.isfinite(new) and math.isfinite(old) and _close(new, old, where, bisect_step)
        return [] if ok else [f"{at}: {new!r} vs committed {old!r}"]
    return [] if new == old and type(new) is type(old) else [f"{at}: {new!r} vs committed {old!r}"]
