"""Kit LVS (run_lvs.py, deep mode) of each cell against its hand-written CDL, cells in parallel.

run_lvs.py exits 0 even when the netlists differ, so the verdict is read from its output: PASS
only with both "Netlists match" and the summary row "Status | PASS"; anything else is FAIL.

A cell without devices (fill, tap) extracts to an EMPTY netlist in the kit deck (no .SUBCKT at
all, in flat or deep mode, with or without --no_simplify/--top_lvl_pins), so it can never match
even its own empty subckt. Such a cell is checked in a harness instead: kit sg13g2_inv_1 | cell |
sg13g2_inv_1 abutted, flat mode, against a CDL that places the two inverters and the cell on
shared VDD/VSS. That catches a rail short and a stray device. It cannot catch a broken rail: the
deck joins the two inverters' supplies through NWell and substrate anyway. The carriers' own VDD/VSS
labels name the nets, so the cell's labels are checked separately (supply_labels).

    python -m irqsync.verify.lvs [-j N] [cells...]
"""
from __future__ import annotations

import argparse
import os
import re
import subprocess
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import klayout.db as db

from irqsync.kit.rules import layer, pdk_dir, stdcell_dir
from irqsync.verify.drc import ROOT, GDS_DIR, boundary, kit_gds, kit_python

CARRIER = "sg13g2_inv_1"     # kit cell that gives a device-less cell devices on its rails


def lvs_script() -> Path:
    return pdk_dir() / "libs.tech" / "klayout" / "tech" / "lvs" / "run_lvs.py"


def subckt(cdl_text: str, name: str) -> tuple[list[str], list[str]] | None:
    """(pins, body lines) of subckt `name` in a CDL text (continuation lines joined)."""
    text = re.sub(r"\n\+", " ", cdl_text)
    m = re.search(rf"^\.SUBCKT\s+{re.escape(name)}\b([^\n]*)\n(.*?)^\.ENDS", text, re.I | re.M | re.S)
    if not m:
        return None
    return m.group(1).split(), [ln for ln in m.group(2).splitlines() if ln.strip()]


def has_devices(body: list[str]) -> bool:
    return any(ln[0].upper() in "MXRCDQ" for ln in body if not ln.startswith("*"))


def verdict(log: str) -> tuple[bool, str]:
    match = "Netlists match" in log
    status = re.search(r"\|\s*Status\s*\|\s*(\w+)", log)
    if match and status and status.group(1) == "PASS":
        return True, "netlists match"
    if status is None:
        tail = [ln for ln in log.splitlines() if "ERROR" in ln or "Error" in ln][-1:]
        return False, "no summary from run_lvs.py" + (f": {tail[0].strip()}" if tail else "")
    return False, f"status {status.group(1)}" + ("" if match else ", netlists don't match")


def run_lvs(gds: Path, cdl: Path, top: str, run_dir: Path, mode: str = "deep") -> tuple[bool, str]:
    run_dir.mkdir(parents=True, exist_ok=True)
    cmd = [kit_python(), str(lvs_script()), f"--layout={gds}", f"--netlist={cdl}",
           f"--topcell={top}", f"--run_mode={mode}", f"--run_dir={run_dir}"]
    p = subprocess.run(cmd, capture_output=True, text=True)
    log = p.stdout + p.stderr
    (run_dir / "run_lvs.out").write_text(log)
    return verdict(log)


def harness(gds: Path, cdl_text: str, top: str, pins: list[str], run_dir: Path) -> tuple[Path, Path, str]:
    """GDS + CDL of carrier | cell | carrier, abutted by prBoundary (see module doc)."""
    ours, kit, out = db.Layout(), db.Layout(), db.Layout()   # keep all three alive while copying
    ours.read(str(gds))
    kit.read(str(kit_gds()))
    out.dbu = ours.dbu
    cell = out.create_cell(top)
    cell.copy_tree(ours.cell(top))
    car = out.create_cell(CARRIER)
    car.copy_tree(kit.cell(CARRIER))
    hname = f"{top}_lvs_harness"
    h = out.create_cell(hname)
    bc, bk = boundary(cell), boundary(car)
    for c, x in ((car, -bk.width() - bk.left), (cell, -bc.left), (car, bc.width() - bk.left)):
        b = boundary(c)
        h.insert(db.DCellInstArray(c.cell_index(), db.DTrans(x, -b.bottom)))
    hgds = run_dir / f"{hname}.gds"
    out.write(str(hgds))
    kit_cdl = (stdcell_dir() / "cdl" / "sg13g2_stdcell.cdl").read_text()
    cpins, cbody = subckt(kit_cdl, CARRIER)
    conn = lambda i: " ".join(p if p in ("VDD", "VSS") else f"{p}_{i}" for p in cpins)
    inst = " ".join(p if p in ("VDD", "VSS") else f"{p}_c" for p in pins)
    hcdl = run_dir / f"{hname}.cdl"
    hcdl.write_text(
        f".SUBCKT {CARRIER} {' '.join(cpins)}\n" + "\n".join(cbody) + "\n.ENDS\n" + cdl_text +
        f"\n.SUBCKT {hname} VDD VSS\nX1 {conn(1)} {CARRIER}\nX2 {inst} {top}\nX3 {conn(3)} {CARRIER}\n.ENDS\n")
    return hgds, hcdl, hname


def supply_labels(gds: Path, top: str) -> set[str]:
    """Names of the Metal1 text labels that sit on Metal1 in the cell."""
    ly = db.Layout()
    ly.read(str(gds))
    c = ly.cell(top)
    lt, lm = (ly.find_layer(*layer("Metal1", p)) for p in ("text", "drawing"))
    if lt is None or lm is None:
        return set()
    metal = db.Region(c.begin_shapes_rec(lm))
    out = set()
    for it in c.begin_shapes_rec(lt).each():
        if it.shape().is_text():
            t = it.shape().text.transformed(it.trans())
            if metal.interacting(db.Region(db.Box(t.position(), t.position()).enlarged(1, 1))):
                out.add(t.string)
    return out


def lvs_cell(gds, cdl, top: str, run_dir) -> tuple[bool, str]:
    """LVS of one cell; (ok, reason). Device-less cells go through the harness."""
    gds, cdl, run_dir = Path(gds), Path(cdl), Path(run_dir)
    if not gds.exists() or not cdl.exists():
        return False, f"missing {gds if not gds.exists() else cdl}"
    text = cdl.read_text()
    sc = subckt(text, top)
    if sc is None:
        return False, f"no .SUBCKT {top} in {cdl}"
    pins, body = sc
    if has_devices(body):
        return run_lvs(gds, cdl, top, run_dir)
    if not {"VDD", "VSS"} <= set(pins):
        return False, "device-less subckt needs VDD and VSS pins"
    missing = {"VDD", "VSS"} - supply_labels(gds, top)
    if missing:
        return False, f"no Metal1 label {', '.join(sorted(missing))} on Metal1"
    run_dir.mkdir(parents=True, exist_ok=True)
    hgds, hcdl, hname = harness(gds, text, top, pins, run_dir)
    ok, why = run_lvs(hgds, hcdl, hname, run_dir, mode="flat")  # deep drops device-less cells
    return ok, f"{why} (no devices: checked in {CARRIER} harness)"


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("-j", type=int, default=os.cpu_count())
    ap.add_argument("--cells_dir", type=Path, default=ROOT / "cells")
    ap.add_argument("--run_dir", type=Path, default=ROOT / "build" / "lvs")
    ap.add_argument("cells", nargs="*")
    a = ap.parse_args(argv)
    names = a.cells or sorted(p.stem for p in GDS_DIR.glob("irqsync_*.gds"))
    if not names:
        print(f"no cells in {GDS_DIR}", file=sys.stderr)
        return 1
    t0 = time.time()
    # threads suffice: each job is a run_lvs.py subprocess
    with ThreadPoolExecutor(a.j) as ex:
        res = dict(zip(names, ex.map(lambda n: lvs_cell(
            GDS_DIR / f"{n}.gds", a.cells_dir / n / f"{n}.cdl", n, a.run_dir / n), names)))
    for n, (ok, why) in res.items():
        print(f"LVS  {n}  {'PASS' if ok else 'FAIL'}" + ("" if ok else f"  ({why})"))
    bad = sum(not ok for ok, _ in res.values())
    print(f"# {len(res) - bad}/{len(res)} PASS, {time.time() - t0:.0f} s")
    return 1 if bad else 0


if __name__ == "__main__":
    sys.exit(main())
