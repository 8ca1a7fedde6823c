"""Our input-capacitance method (measure.pin_cap) on the kit's sg13g2_dfrbp_1 beside the kit
Liberty's own figures, as a markdown table (README, Input capacitance).

    python -m irqsync.char.pincap [--corner typ]

Our figure is the worst over the states and over the table slews 0.02 / 0.1 / 0.4 ns, on the kit's
netlist (kit spice view) and on the Magic RC extraction of the kit GDS (build/pex).
"""
from __future__ import annotations

import argparse
import re
import sys

from irqsync.char import bench as B
from irqsync.char import measure as M
from irqsync.char.run import DELAY_SLEWS
from irqsync.kit.rules import stdcell_dir
from irqsync.extract import KIT_REF, PEX_DIR, extract

PINS = ("CLK", "D", "RESET_B")


def kit_liberty_caps(corner: str, cell: str = KIT_REF) -> dict[str, dict[str, float]]:
    """capacitance / rise_capacitance / fall_capacitance (F) of each input pin in the kit Liberty."""
    text = (stdcell_dir() / "lib" / f"sg13g2_stdcell_{B.LIB_CORNER[corner]}.lib").read_text()
    i = text.index(f"cell ({cell})")
    block = text[i:text.index("\n  cell (", i + 10)]
    out = {}
    for p in PINS:
        body = re.search(rf"pin \({p}\) \{{(.*?)\n    \}}", block, re.S).group(1)
        out[p] = {k: float(re.search(rf"\b{k} : ([0-9.eE+-]+);", body).group(1)) * 1e-12
                  for k in ("capacitance", "rise_capacitance", "fall_capacitance")}
    return out


def ours(view: str, corner: str) -> dict[str, dict[str, float]]:
    if view == "pex" and not (PEX_DIR / f"{KIT_REF}.spice").exists():
        extract(KIT_REF)
    cell = B.Cell(KIT_REF, view)
    res = {}
    for p in PINS:
        per = [M.pin_cap(cell, corner, p, s) for s in DELAY_SLEWS]
        res[p] = {e: max(r[e] for r in per) for e in ("rise", "fall")}
    return res


def table(corner: str) -> str:
    kit, sch, pex = kit_liberty_caps(corner), ours("sch", corner), ours("pex", corner)
    ff = lambda x: f"{x * 1e15:.2f}"   # noqa: E731
    rows = [f"| pin | kit Liberty capacitance (rise / fall) | ours, kit netlist (rise / fall) | ours, kit GDS extracted |",
            "|---|---|---|---|"]
    for p in PINS:
        k = kit[p]
        rows.append(f"| {p} | {ff(k['capacitance'])} ({ff(k['rise_capacitance'])} / {ff(k['fall_capacitance'])}) | "
                    f"{ff(sch[p]['rise'])} / {ff(sch[p]['fall'])} | {ff(pex[p]['rise'])} / {ff(pex[p]['fall'])} |")
    return f"{KIT_REF}, {corner}, fF:\n\n" + "\n".join(rows) + "\n"


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    ap.add_argument("--corner", default="typ", choices=list(B.CORNERS))
    print(table(ap.parse_args(argv).corner))
    return 0


if __name__ == "__main__":
    sys.exit(main())
