"""`make block`: the block's flow (irqsync.block.flow: views, RTL, ORFS), then its sign-off.

    python -m irqsync.verify.block [--cores N] [--skip_orfs] [--pins_only_liberty] [--without_bank] [--report PATH]

Sign-off of the routed block: area and instances, kit neighbours, OpenSTA typ and slow on
6_final.v + 6_final.spef, write_cdl (kit CDL + ours) -> kit LVS (deep), kit run_drc.py
--no_density -> build/block/summary_<cores>.json -> reports/block.md. Exit 1 unless timing shows
our cells on paths, DRC gives 0 errors and LVS matches.
"""
from __future__ import annotations

import json
import subprocess
import sys
import time
from pathlib import Path

from irqsync.block import flow, report, rows, rtl
from irqsync.block.flow import BUILD, absent, log, results_dir, sequential, untimed
from irqsync.cdl import merged_cdl
from irqsync.kit.rules import kit_cdl
from irqsync.paths import ROOT
from irqsync.verify.drc import markers, run_drc
from irqsync.verify.lvs import run_lvs


def write_cdl(cells) -> Path:
    """CDL of the routed block by OpenROAD's write_cdl, with the subckts it refers to prepended."""
    masters = [kit_cdl()] + [c.cdl for c in cells]
    out = BUILD / "6_final.cdl"
    tcl = BUILD / "cdl.tcl"
    tcl.write_text(f"read_db {results_dir() / '6_final.odb'}\n"
                   f"write_cdl -masters \"{' '.join(map(str, masters))}\" -include_fillers {out}\n")
    subprocess.run(["openroad", "-exit", "-no_init", str(tcl)], check=True, capture_output=True)
    lvs = BUILD / "lvs.cdl"
    lvs.write_text(merged_cdl([p.read_text() for p in masters + [out]]))
    return lvs


def placement(s: dict, placed, cores: int) -> None:
    """Area, instances and which instances of ours abut a kit logic cell."""
    s.update(flow.report_area())
    s["instances"] = flow.final_instances()
    s["kit_neighbours"] = rows.kit_logic_abutting(
        results_dir() / "6_final.def",
        [flow.flow_home() / "platforms" / "ihp-sg13g2" / "lef" / "sg13g2_stdcell.lef"] + [c.lef for c in placed])
    log(f"{sum(map(bool, s['kit_neighbours'].values()))} of {len(s['kit_neighbours'])} instances of ours "
        "abut a kit logic cell in their row")


def sta(s: dict, placed, cores: int) -> None:
    """OpenSTA at typ and slow on 6_final.v + 6_final.spef."""
    for corner in ("typ", "slow"):
        t = time.time()
        s[f"sta_{corner}"] = st = flow.run_sta(placed, corner)
        log(f"STA {corner}: worst setup slack {st['setup_slack']:.3f} ns, hold {st['hold_slack']:.3f} ns, "
            f"{len(st['timed_cells'])} cells of ours on paths ({time.time() - t:.1f} s)")


def lvs(s: dict, placed, cores: int) -> None:
    """write_cdl, then the kit's LVS (deep) of 6_final.gds."""
    lvs_cdl = write_cdl(placed)
    t = time.time()
    ok, why = run_lvs(results_dir() / "6_final.gds", lvs_cdl, rtl.TOP, BUILD / "lvs", mode="deep")
    s["lvs"], s["lvs_ok"], s["lvs_s"] = why, ok, round(time.time() - t, 1)
    log(f"LVS (deep): {'PASS' if ok else 'FAIL'} ({why}, {s['lvs_s']:.0f} s)")


def drc(s: dict, placed, cores: int) -> None:
    """The kit's DRC (--no_density) of 6_final.gds on CORES."""
    t = time.time()
    marks = markers(run_drc(results_dir() / "6_final.gds", rtl.TOP, BUILD / "drc", cores))
    s["drc_errors"], s["drc_s"] = len(marks), round(time.time() - t, 1)
    s["drc_rules"] = sorted({m[0] for m in marks})
    log(f"DRC --no_density: {len(marks)} errors {' '.join(s['drc_rules'])} ({s['drc_s']:.0f} s)")


# the sign-off of the routed block, step by step: each reads ORFS's results and adds to the summary
STEPS = {"placement": placement, "sta": sta, "lvs": lvs, "drc": drc}


def problems(s: dict, placed) -> list[str]:
    """What keeps the signed-off block (every step run) from passing."""
    return [pr for pr, bad in (
        (f"LVS: {s['lvs']}", not s["lvs_ok"]),
        (f"DRC: {s['drc_errors']} errors", bool(s["drc_errors"])),
        ("no clocked cell of ours in the block, so none is timed", not sequential(placed)),
        (f"not timed at both ends at typ and slow: {' '.join(untimed(s, placed))}", untimed(s, placed)),
        (f"missing from 6_final.def/.v: {' '.join(absent(s, placed))}", absent(s, placed))) if bad]


def signoff(s: dict, placed, cores: int) -> None:
    """Fill `s` from the routed block: every step, then the problems."""
    for step in STEPS.values():
        step(s, placed, cores)
    s["problems"] = problems(s, placed)


def conclude(s: dict, cores: int, pins_only: bool, report_path: Path, t_all: float) -> dict:
    """The verdict, the summary build/block/summary_<cores>.json and the report REPORT_PATH."""
    stood_in = s["pins_only_liberty"]
    if stood_in:
        s["problems"].append(f"pins-only Liberty, not timed: {' '.join(stood_in)}")
    s["total_s"] = round(time.time() - t_all, 1)
    s["pass"] = not s["problems"]
    (BUILD / f"summary_{cores}{'_pins_only' if pins_only else ''}.json").write_text(json.dumps(s, indent=1))
    report.write(sorted(BUILD.glob("summary_*.json")), report_path)
    for pr in s["problems"]:
        log(f"problem: {pr}")
    log(f"{'PASS' if s['pass'] else 'FAIL'} in {s['total_s']:.0f} s; {report_path}")
    return s


def main(argv=None) -> int:
    ap = flow.parser(__doc__.splitlines()[0])
    ap.add_argument("--report", type=Path, default=ROOT / "reports" / "block.md",
                    help="where the runs' report goes (default the committed reports/block.md)")
    a = ap.parse_args(argv)
    t_all = time.time()
    s, placed = flow.build(a)
    if not s.get("problems"):
        signoff(s, placed, a.cores)
    s = conclude(s, a.cores, a.pins_only_liberty, a.report, t_all)
    return 0 if s["pass"] else 1


if __name__ == "__main__":
    sys.exit(main())
