"""The independent bench on the kit's own flop: the validation fixture
tests/cases/xbench/kit_sg13g2_dfrbp_1__<corner>.json, which holds, per chosen index point of sg13g2_dfrbp_1,
the kit Liberty's number and ours; tests/test_xbench_kit.py judges it. Written by

    python -m irqsync_xbench --kit [--corners typ slow fast]

Ours is simulated on the kit's X-device spice netlist (spice/sg13g2_stdcell.spice: no wiring
capacitance), in the kit's energy convention (simulate(..., convention="rails"): the mean of the
VDD and VSS energies, no load energy taken off; the kit's output energies grow by C VDD^2 / 2 per
load on both edges, which is that convention's signature). Points lie inside the range our benches
use (slews <= 0.4 ns, loads <= 0.1 pF), not at the 7x7 tables' far corners the kit extrapolated;
a 4x4 constraint table has only its first index (18.6 ps) there, so its (0, 1) and (1, 0)
neighbours (516 ps) are taken too.

Left out, with the reason: max_capacitance / max_transition (the kit gives its tables' top, not a
measured limit) and a pin's internal_power group without `when` beside groups with one (STA never
reaches it: the kit's `when`s cover every state; the kit copies its first group into it).
"""
from __future__ import annotations

import contextlib
import json
import tempfile
from pathlib import Path

from irqsync.kit.rules import stdcell_dir
from irqsync.paths import ROOT
from irqsync_xbench import liberty as L

CELL = "sg13g2_dfrbp_1"
CORNERS = {"typ": "typ_1p20V_25C", "slow": "slow_1p08V_125C", "fast": "fast_1p32V_m40C"}
CASES = ROOT / "tests" / "cases" / "xbench"
COMMAND = "python -m irqsync_xbench --kit"
SLEW_MAX, LOAD_MAX = 0.4e-9, 0.1e-12
CONVENTION = "rails"


def kit_lib(corner: str) -> Path:
    return stdcell_dir() / "lib" / f"sg13g2_stdcell_{CORNERS[corner]}.lib"


def kit_netlist() -> Path:
    return stdcell_dir() / "spice" / "sg13g2_stdcell.spice"


def _in_range(p: L.Point) -> bool:
    slews_ok = p.index_1 is None or p.index_1 <= SLEW_MAX * 1.001
    second_ok = p.index_2 is None or p.index_2 <= (LOAD_MAX if p.kind in ("delay", "transition", "internal_power")
                                                   else SLEW_MAX) * 1.001
    return slews_ok and second_ok


def chosen(points: list[L.Point]) -> list[L.Point]:
    """The validated points: 2-D delay / energy tables on their diagonal (and one off it), 1-D
    tables at their first and third slew, constraint tables at (0,0), (0,1), (1,0), pulse widths
    at both first slews, single numbers as they are."""
    with_when = {(p.pin, p.kind) for p in points if p.when and p.kind == "internal_power"}
    out = []
    for p in points:
        if p.kind in ("max_capacitance", "max_transition"):
            continue
        if p.kind == "internal_power" and p.when is None and p.related is None and (p.pin, p.kind) in with_when:
            continue
        if p.kind in ("constraint",):
            keep = p.at in ((0, 0), (0, 1), (1, 0))
        elif p.kind == "min_pulse_width":
            keep = p.at in ((0,), (1,))
        elif len(p.at) == 2:
            keep = p.at in ((0, 0), (2, 2), (3, 1)) and _in_range(p)
        elif len(p.at) == 1:
            keep = p.at in ((0,), (2,)) and _in_range(p)
        else:
            keep = True
        if keep:
            out.append(p)
    return out


def fixture_path(corner: str) -> Path:
    """One corner's fixture file (one per corner keeps each committed file under 50 KB)."""
    return CASES / f"kit_{CELL}__{corner}.json"


def read() -> dict:
    """{"corners": {corner: {"liberty", "rows"}}, ...} from every corner's fixture file there is."""
    out: dict = {"corners": {}}
    for corner in CORNERS:
        if fixture_path(corner).is_file():
            d = json.loads(fixture_path(corner).read_text())
            out["corners"][corner] = {"liberty": d.pop("liberty"), "rows": d.pop("rows")}
            out.update({k: v for k, v in d.items() if k != "corner"})
    return out


def dumps(head: dict, rows: list[dict]) -> str:
    """A fixture file's text: the head, then one compact line per row (small, and a diff shows
    which point moved)."""
    body = ",\n".join(json.dumps(r, separators=(",", ":")) for r in rows)
    return json.dumps(head, indent=1)[:-2] + ',\n "rows": [\n' + body + "\n]}\n"


def row_of(p: L.Point, ours: float) -> dict:
    return {"kind": p.kind, "pin": p.pin, "related": p.related, "timing_type": p.timing_type, "edge": p.edge,
            "when": p.when, "at": list(p.at), "index_1": p.index_1, "index_2": p.index_2, "label": p.label(),
            "kit": p.value, "ours": ours, "ratio": ours / p.value if p.value else None}


def simulate_point(p: L.Point, run_dir: Path) -> float:
    from irqsync_xbench import simulate as S      # spice reads IRQSYNC_XBENCH_JOBS at import
    model = L.cell_model(kit_lib(p.corner), CELL)
    return S.simulate(p, model, kit_netlist(), run_dir, convention=CONVENTION)


def _corner_dir(run_dir: Path | None):
    """A fresh folder for one corner's runs: kept under RUN_DIR if given, else temporary."""
    if run_dir is None:
        return tempfile.TemporaryDirectory(prefix="xbench_kit_")
    Path(run_dir).mkdir(parents=True, exist_ok=True)
    return contextlib.nullcontext(tempfile.mkdtemp(prefix="xbench_kit_", dir=run_dir))


def _say(line: str) -> None:
    print(line, flush=True)                      # a corner takes minutes: show each point as it ends


def write(corners, run_dir: Path | None = None, log=_say) -> list[Path]:
    """Simulate the chosen points of each of CORNERS and write each corner's fixture file, one
    line per point to LOG."""
    written = []
    for corner in corners:
        rows = []
        with _corner_dir(run_dir) as td:
            for p in chosen(L.points(kit_lib(corner), CELL)):
                v = simulate_point(p, Path(td))
                rows.append(row_of(p, v))
                log(f"{corner} {p.label():70s} kit {p.value:.4g} ours {v:.4g}")
        head = {"cell": CELL, "corner": corner, "netlist": "kit spice/sg13g2_stdcell.spice (X devices)",
                "convention": CONVENTION, "command": f"{COMMAND} --corners {corner}",
                "liberty": f"sg13g2_stdcell_{CORNERS[corner]}.lib"}
        out = fixture_path(corner)
        out.parent.mkdir(parents=True, exist_ok=True)
        out.write_text(dumps(head, rows))
        written.append(out)
    return written
