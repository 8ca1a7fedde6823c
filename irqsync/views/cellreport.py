"""`python -m irqsync.views.cellreport`: reports/cells.md, every cell beside the kit's nearest cell.

Width and area come from each cell's LEF SIZE, transistor count and PMOS/NMOS ratio from its
hand-written CDL; the kit side is read the same way from the kit's LEF and CDL, so both columns are
measured by one method.  The ratio is the median Wp/Wn over the complementary pairs (an NMOS and a
PMOS with the same gate and the same drain): inverters and the inverting stages of gates.
"""
from __future__ import annotations

import re
import statistics

from irqsync.cdl import cdl_um, subckt
from irqsync.kit import rules
from irqsync.paths import CELLS, ROOT

REPORT = ROOT / "reports" / "cells.md"


def kit_nearest(name: str) -> tuple[str, int]:
    """(kit cell, how many of them) that does the same job: one dfrbp_1 per flop stage."""
    fn = name.removeprefix("irqsync_")
    if fn.startswith("fill_"):
        return f"sg13g2_{fn}", 1
    if fn in ("tiehi", "tielo"):
        return f"sg13g2_{fn}", 1
    if fn == "tap":
        return "", 0
    stages = re.search(r"(\d)", fn.split("_")[0])
    if fn.startswith(("togglesync", "redge", "reqack_")):     # three flop stages each
        return "sg13g2_dfrbp_1", 3
    return "sg13g2_dfrbp_1", int(stages.group(1)) if stages else 1


def lef_sizes(text: str) -> dict[str, tuple[float, float]]:
    """MACRO name -> (width, height) um from a LEF text."""
    out, name = {}, None
    for line in text.splitlines():
        t = line.split()
        if t[:1] == ["MACRO"]:
            name = t[1]
        elif t[:1] == ["SIZE"] and name:
            out[name] = (float(t[1]), float(t[3]))
    return out


def _w(tokens: list[str]) -> float:
    kv = dict(t.split("=", 1) for t in tokens if "=" in t)
    nf = float(kv.get("m", kv.get("M", "1")))
    return cdl_um(kv.get("w", kv.get("W", "0"))) * nf


def devices(body: list[str]) -> list[tuple[str, str, str, float]]:
    """[(kind n|p, drain, gate, W um)] of the M-lines of a subckt body."""
    out = []
    for line in body:
        t = line.split()
        if not t or t[0][0] not in "Mm":
            continue
        model = next((x for x in t if "nmos" in x or "pmos" in x), "")
        out.append(("p" if "pmos" in model else "n", t[1], t[2], _w(t)))
    return out


def pn_ratio(devs: list[tuple[str, str, str, float]]) -> float | None:
    """Median Wp/Wn over complementary pairs (same gate, same drain)."""
    n = {(d, g): w for k, d, g, w in devs if k == "n"}
    r = [w / n[(d, g)] for k, d, g, w in devs if k == "p" and (d, g) in n]
    return round(statistics.median(r), 2) if r else None


def row(name: str, size: tuple[float, float] | None, body: list[str] | None) -> dict:
    devs = devices(body or [])
    return {"name": name, "w": size[0] if size else None, "area": size[0] * size[1] if size else None,
            "t": len(devs), "ratio": pn_ratio(devs)}


def ours() -> list[dict]:
    rows = []
    for d in sorted(p for p in CELLS.iterdir() if (p / f"{p.name}.lef").exists()):
        size = lef_sizes((d / f"{d.name}.lef").read_text()).get(d.name)
        cdl = d / f"{d.name}.cdl"
        sub = subckt(cdl.read_text(), d.name) if cdl.exists() else None
        rows.append(row(d.name, size, sub[1] if sub else None))
    return rows


def kit(names: set[str]) -> dict[str, dict]:
    sizes = lef_sizes(rules.kit_lef().read_text())
    cdl = rules.kit_cdl().read_text()
    out = {}
    for n in names:
        sub = subckt(cdl, n)
        out[n] = row(n, sizes.get(n), sub[1] if sub else None)
    return out


def _f(v, fmt="{:.2f}") -> str:
    return "–" if v is None else fmt.format(v)


def table(rows: list[dict], kits: dict[str, dict]) -> str:
    head = ("| cell | width um | area um² | T | P/N | kit nearest | kit width | kit area | kit T | kit P/N "
            "| area ratio |\n|---|---|---|---|---|---|---|---|---|---|---|")
    lines = [head]
    for r in rows:
        kn, count = kit_nearest(r["name"])
        k = kits.get(kn)
        if k and count:
            ka, kw, kt = k["area"] * count, k["w"] * count, k["t"] * count
            ratio = r["area"] / ka if r["area"] else None
            kcol = [f"{count} x {kn}" if count > 1 else kn, _f(kw), _f(ka), str(kt), _f(k["ratio"]),
                    _f(ratio)]
        else:
            kcol = ["(none: the kit has no tap cell)", "–", "–", "–", "–", "–"]
        lines.append("| " + " | ".join([f"`{r['name']}`", _f(r["w"]), _f(r["area"]), str(r["t"]),
                                        _f(r["ratio"])] + kcol) + " |")
    return "\n".join(lines)


# Cells v2: the widths before the Metal1-only redraw (LEF SIZE at the last commit with the cell on
# in-cell Metal2), shown beside the redrawn cell's.
OLD_WIDTHS = {"irqsync_dff_x1": (10.08, "8b6777f"), "irqsync_dff_x2": (10.56, "8b6777f"),
              "irqsync_sync2r_x1": (20.16, "bfc5a4c")}


def redrawn(rows: list[dict]) -> str:
    """The redrawn cells' widths beside their old ones."""
    lines = ["| cell | width um (Metal1-only) | width um (before) | sites added | before: LEF SIZE at |",
             "|---|---|---|---|---|"]
    site = rules.site().width
    for r in rows:
        if r["name"] in OLD_WIDTHS and r["w"]:
            old, commit = OLD_WIDTHS[r["name"]]
            lines.append(f"| `{r['name']}` | {r['w']:.2f} | {old:.2f} | {round((r['w'] - old) / site):+d} | {commit} |")
    return "\n".join(lines)


def make_text() -> str:
    rows = ours()
    kits = kit({kit_nearest(r["name"])[0] for r in rows} - {""})
    return ("# Cells beside the kit's nearest cells\n\n"
            "Written by `python -m irqsync.views.cellreport` (`make reports`) from each cell's LEF SIZE and\n"
            "hand-written CDL, and the kit's `sg13g2_stdcell.lef` / `.cdl` read the same way. T = transistor\n"
            "count; P/N = median PMOS/NMOS width ratio over complementary pairs (same gate and drain). A\n"
            "synchroniser of N stages is set beside N x `sg13g2_dfrbp_1`.\n\n" + table(rows, kits) + "\n\n"
            "## Redrawn on the Metal1-only row engine (Cells v2)\n\n"
            "No shape above Metal1 (README, Cells); the width before is the LEF SIZE at the last commit with\n"
            "the cell on in-cell Metal2.\n\n"
            + redrawn(rows) + "\n")


if __name__ == "__main__":
    raise SystemExit(rules.report_main(str(REPORT), make_text))
