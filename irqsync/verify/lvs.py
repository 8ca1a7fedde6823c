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

Cells with devices are checked together in one deck run (a batch, deep mode): each cell is
placed in a wrapper whose nets carry a label on every pin, and the wrapper's netlist instantiates
the cell by position in its Verilog port order, then VDD VSS (the kit's convention for its CDL).
The deck pairs nets by connectivity and takes names only as hints, so a wrapper also matches when
a .SUBCKT line has two ports swapped; the verdict therefore requires, per wrapper, that every net
pairs with the schematic net of its own name (the check the deck makes of the top cell's ports).
Each cell's own circuit must match too, and its transistors finger by finger (fingers_agree): the
deck combines parallel fingers, so 400n + 600n in place of 500n + 500n would pass it.

    python -m irqsync.verify.lvs [-j N] [cells...]
"""
from __future__ import annotations

import argparse
import math
import os
import re
import subprocess
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

import klayout.db as db

from irqsync.cdl import cdl_um, subckt
from irqsync.kit.rules import kit_cdl, kit_gds, layer, pdk_dir
from irqsync.layout.boundary import boundary
from irqsync.paths import GDS_DIR, ROOT
from irqsync.verify.drc import kit_python

CARRIER = "sg13g2_inv_1"     # kit cell that gives a device-less cell devices on its rails
SUPPLIES = ("VDD", "VSS")
BATCH = "irqsync_lvs_batch"
# W and L: the kit deck sets no MOS tolerance (its runset gives one to inductors and diodes only), so
# KLayout's built-in compare applies: relative 1e-6, found by bisection (docs/gates.md, "LVS").
REL_TOL = 1e-6


def lvs_script() -> Path:
    return pdk_dir() / "libs.tech" / "klayout" / "tech" / "lvs" / "run_lvs.py"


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
    cpins, cbody = subckt(kit_cdl().read_text(), CARRIER)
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


def verilog_order(v_text: str, name: str) -> list[str] | None:
    """The ports of module NAME in the order of its header, then VDD VSS; None without the module."""
    m = re.search(rf"^\s*module\s+{re.escape(name)}\s*\(([^)]*)\)", v_text, re.M)
    return None if m is None else [p.strip() for p in m.group(1).split(",") if p.strip()] + list(SUPPLIES)


def cell_order(name: str, cells_dir: Path = ROOT / "cells") -> list[str]:
    """The positional binding of our cell NAME: its Verilog model's port order, then VDD VSS."""
    v = cells_dir / name / f"{name}.v"
    order = verilog_order(v.read_text(), name) if v.is_file() else None
    if order is None:
        raise FileNotFoundError(f"{v}: no Verilog module {name} to take the port order from")
    return order


@dataclass(frozen=True)
class Case:
    """One cell of a batch: NAME is its circuit's name there (the cell's own, or a copy's)."""
    name: str
    gds: Path
    cell: str                 # the cell in GDS and its subckt in CDL
    cdl: str                  # CDL text holding .SUBCKT cell
    order: tuple[str, ...]    # positional binding: Verilog port order, then VDD VSS


def net(pin: str) -> str:
    return pin if pin in SUPPLIES else f"n_{pin}"


def _read_cell(gds: Path, cell: str) -> db.Layout:
    ly = db.Layout()
    ly.read(str(gds))
    if ly.cell(cell) is None:
        raise ValueError(f"{gds}: no cell {cell}")
    return ly


def batch_layout(cases: list[Case], out: Path) -> None:
    """One row of wrappers abutted by prBoundary (rails join: one VDD, one VSS), each holding one
    cell renamed to its case name and a label n_<pin> (VDD, VSS) over each of its pin labels."""
    ly = db.Layout()
    top = ly.create_cell(BATCH)
    lt = ly.layer(*layer("Metal1", "text"))
    x = 0.0
    for c in cases:
        src = _read_cell(c.gds, c.cell)
        ly.dbu = src.dbu
        cell = ly.create_cell(c.name)
        cell.copy_tree(src.cell(c.cell))
        w = ly.create_cell(f"{c.name}__pos")
        b = boundary(cell)
        at = db.DTrans(-b.left, -b.bottom)
        w.insert(db.DCellInstArray(cell.cell_index(), at))
        for s in cell.shapes(lt).each():
            if s.is_text() and s.text.string in c.order:
                w.shapes(lt).insert(db.DText(net(s.text.string), at * s.dtext.trans))
                if s.text.string in SUPPLIES:       # the row's VDD and VSS: wrapper pins, one case or many
                    top.shapes(lt).insert(db.DText(s.text.string, db.DTrans(x, 0) * at * s.dtext.trans))
        top.insert(db.DCellInstArray(w.cell_index(), db.DTrans(x, 0)))
        x += b.width()
    ly.write(str(out))


def batch_netlist(cases: list[Case]) -> str:
    """Each case's subckt under its case name, its wrapper instantiating it by position, the top."""
    out = []
    for c in cases:
        pins, body = subckt(c.cdl, c.cell)
        out += [f".SUBCKT {c.name} {' '.join(pins)}", *body, ".ENDS",
                f".SUBCKT {c.name}__pos VDD VSS", f"X0 {' '.join(net(p) for p in c.order)} {c.name}", ".ENDS"]
    out += [f".SUBCKT {BATCH}", *(f"X{k} VDD VSS {c.name}__pos" for k, c in enumerate(cases)), ".ENDS"]
    return "\n".join(out) + "\n"


def _name(x) -> str | None:
    return None if x is None else x.name if isinstance(x.name, str) else x.name()


def _circuit_pairs(lvsdb: Path) -> dict[str, tuple]:
    """{layout circuit name: (status, [(layout, schematic) net names], [(layout, schematic) pin
    names])} of an .lvsdb; None stands for a net or pin that has no partner."""
    l2n = db.LayoutVsSchematic()
    l2n.read(str(lvsdb))
    x = l2n.xref()
    out = {}
    for cp in x.each_circuit_pair():
        if cp.first() is not None:
            nets = [(_name(p.first()), _name(p.second())) for p in x.each_net_pair(cp)]
            pins = [(_name(p.first()), _name(p.second())) for p in x.each_pin_pair(cp)]
            out[cp.first().name] = (str(cp.status()), nets, pins)
    return out


MATCH = ("Match", "MatchWithWarning")
NO_MATCH = "netlists don't match"


def _mismatch(pairs: dict, name: str, what: str) -> str | None:
    """Why circuit NAME does not match: its status, a net or pin without partner (the deck calls a
    circuit matched when a pin of the schematic has no layout net: the top cell's port check is
    what catches that, and a cell in the batch is no top cell)."""
    st, nets, pins = pairs.get(name, ("not compared", [], []))
    if st not in MATCH:
        return f"{what} {st}"
    alone = sorted({f"{kind} {a or b}" for kind, prs in (("net", nets), ("pin", pins)) for a, b in prs
                    if a is None or b is None})
    return f"{what}: no partner for {', '.join(alone)}" if alone else None


def case_verdict(pairs: dict, c: Case) -> tuple[bool, str]:
    """The cell's circuit matches; its wrapper matches with every net paired to its own name."""
    why = _mismatch(pairs, c.name, "circuit") or _mismatch(pairs, f"{c.name}__pos", "positional wrapper")
    if why:
        return False, f"{NO_MATCH}: {why}"
    crossed = sorted(f"{a}~{b}" for a, b in pairs[f"{c.name}__pos"][1] if a.upper() != b.upper())
    return (False, f"{NO_MATCH}: ports bound out of place: {', '.join(crossed)}") if crossed else (True, "netlists match")


# ------------------------------------------------------------------------------ finger by finger

def cdl_fingers(body: list[str]) -> dict[str, list[tuple[float, float]]]:
    """{model: sorted [(W, L) in nm] of every finger}: m x ng fingers of W/ng each per device."""
    out: dict[str, list] = {}
    for ln in body:
        t = ln.split()
        if not t or t[0][0] not in "Mm":
            continue
        kv = {k.lower(): v for k, v in (x.split("=", 1) for x in t if "=" in x)}
        ng = int(float(kv.get("ng", 1)))
        finger = (cdl_um(kv["w"]) * 1e3 / ng, cdl_um(kv["l"]) * 1e3)
        out.setdefault(t[5].lower(), []).extend([finger] * (int(float(kv.get("m", 1))) * ng))
    return {k: sorted(v) for k, v in out.items()}


def layout_fingers(gds: Path, cell: str) -> dict[str, list[tuple[float, float]]]:
    """{model: sorted [(W, L) in nm]} of every gate (GatPoly over Activ): W is half the length of
    the gate edges that face source or drain, L its area over W; PMOS where the gate is in pSD."""
    ly = _read_cell(gds, cell)
    c = ly.cell(cell)
    reg = lambda name: db.Region(c.begin_shapes_rec(ly.layer(*layer(name)))).merged()   # noqa: E731
    act, poly, psd = reg("Activ"), reg("GatPoly"), reg("pSD")
    sd = act - poly
    out: dict[str, list] = {}
    for g in (act & poly).each_merged():
        gr = db.Region(g)
        w = sum(e.length() for e in gr.edges() & sd.edges()) / 2 * ly.dbu * 1e3      # coincident parts
        model = "sg13_lv_pmos" if gr.inside(psd).count() else "sg13_lv_nmos"
        out.setdefault(model, []).append((round(w, 6), round(g.area() * ly.dbu ** 2 * 1e6 / w, 6) if w else 0.0))
    return {k: sorted(v) for k, v in out.items()}


def fingers_agree(gds: Path, cell: str, body: list[str]) -> tuple[bool, str]:
    """Each model's fingers, in order of size, equal within REL_TOL in W and in L."""
    lay, sch = layout_fingers(gds, cell), cdl_fingers(body)
    for model in sorted(set(lay) | set(sch)):
        a, b = lay.get(model, []), sch.get(model, [])
        if len(a) != len(b):
            return False, f"{model}: {len(a)} fingers in the layout, {len(b)} in the CDL"
        for (wa, la), (wb, lb) in zip(a, b):
            if not (math.isclose(wa, wb, rel_tol=REL_TOL) and math.isclose(la, lb, rel_tol=REL_TOL)):
                return False, f"{model}: finger W/L {wa:g}/{la:g} nm in the layout, {wb:g}/{lb:g} nm in the CDL"
    return True, "netlists match, fingers agree"


def batch(cases: list[Case], run_dir: Path) -> dict[str, tuple[bool, str]]:
    """LVS of every case in one deck run: {case name: (ok, reason)}."""
    names = [c.name.upper() for c in cases]
    bad = [c.name for c in cases if not re.fullmatch(r"\w+", c.name)] + sorted({n for n in names if names.count(n) > 1})
    if bad:     # the CDL reader drops other characters and knows no case: two circuits would merge
        raise ValueError(f"batch case names must be distinct words: {', '.join(bad)}")
    run_dir.mkdir(parents=True, exist_ok=True)
    res: dict[str, tuple[bool, str]] = {}
    run, body = [], {}
    for c in cases:
        sc = subckt(c.cdl, c.cell)
        if not Path(c.gds).is_file():
            res[c.name] = (False, f"missing {c.gds}")
        elif sc is None:
            res[c.name] = (False, f"no .SUBCKT {c.cell} in its CDL")
        elif sorted(sc[0]) != sorted(c.order):
            res[c.name] = (False, f"CDL ports {' '.join(sc[0])} are not the Verilog's {' '.join(c.order)}")
        else:
            run.append(c)
            body[c.name] = sc[1]
    if not run:
        return res
    gds, cdl = run_dir / f"{BATCH}.gds", run_dir / f"{BATCH}.cdl"
    for old in run_dir.glob("*.lvsdb"):
        old.unlink()
    batch_layout(run, gds)
    cdl.write_text(batch_netlist(run))
    _, why = run_lvs(gds, cdl, BATCH, run_dir)
    lvsdb = run_dir / f"{BATCH}.lvsdb"
    if not lvsdb.is_file():
        return {**res, **{c.name: (False, f"no {lvsdb.name}: {why}") for c in run}}
    pairs = _circuit_pairs(lvsdb)
    for c in run:
        ok, why = case_verdict(pairs, c)
        if ok:
            ok, why = fingers_agree(c.gds, c.cell, body[c.name])
        res[c.name] = (ok, why)
    return res


def lvs_cell(gds, cdl, top: str, run_dir, order=None) -> tuple[bool, str]:
    """LVS of one cell; (ok, reason). ORDER: the positional binding (default: the cell's Verilog
    model's port order, then VDD VSS). Device-less cells go through the harness."""
    gds, cdl, run_dir = Path(gds), Path(cdl), Path(run_dir)
    if not gds.exists() or not cdl.exists():
        return False, f"missing {gds if not gds.exists() else cdl}"
    text = cdl.read_text()
    sc = subckt(text, top)
    if sc is None:
        return False, f"no .SUBCKT {top} in {cdl}"
    pins, body = sc
    if has_devices(body):
        return batch([Case(top, gds, top, text, tuple(order or cell_order(top)))], run_dir)[top]
    if not {"VDD", "VSS"} <= set(pins):
        return False, "device-less subckt needs VDD and VSS pins"
    missing = {"VDD", "VSS"} - supply_labels(gds, top)
    if missing:
        return False, f"no Metal1 label {', '.join(sorted(missing))} on Metal1"
    run_dir.mkdir(parents=True, exist_ok=True)
    hgds, hcdl, hname = harness(gds, text, top, list(order or cell_order(top)), run_dir)
    ok, why = run_lvs(hgds, hcdl, hname, run_dir, mode="flat")  # deep drops device-less cells
    return ok, f"{why} (no devices: checked in {CARRIER} harness)"


def check_cells(names: list[str], run_dir: Path, jobs: int, cells_dir: Path = ROOT / "cells",
                gds_dir: Path = GDS_DIR) -> dict[str, tuple[bool, str]]:
    """LVS of our cells: those with devices in one batch, the device-less ones each in its harness."""
    cdl = {n: cells_dir / n / f"{n}.cdl" for n in names}
    missing = {n: (False, f"missing {p}") for n, p in cdl.items() if not p.is_file()}
    text = {n: cdl[n].read_text() for n in names if n not in missing}
    devices = [n for n in text if has_devices((subckt(text[n], n) or ([], []))[1])]
    cases = [Case(n, gds_dir / f"{n}.gds", n, text[n], tuple(cell_order(n, cells_dir))) for n in devices]
    rest = [n for n in names if n not in missing and n not in devices]
    with ThreadPoolExecutor(max(1, jobs)) as ex:      # threads suffice: each job is a run_lvs.py subprocess
        alone = ex.map(lambda n: lvs_cell(gds_dir / f"{n}.gds", cdl[n], n, run_dir / n), rest)
        together = batch(cases, run_dir / BATCH) if cases else {}
        return {**missing, **together, **dict(zip(rest, alone))}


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
    res = check_cells(names, a.run_dir, a.j, a.cells_dir)
    for n, (ok, why) in res.items():
        print(f"LVS  {n}  {'PASS' if ok else 'FAIL'}" + ("" if ok else f"  ({why})"))
    bad = sum(not ok for ok, _ in res.values())
    print(f"# {len(res) - bad}/{len(res)} PASS, {time.time() - t0:.0f} s")
    return 1 if bad else 0


if __name__ == "__main__":
    sys.exit(main())
