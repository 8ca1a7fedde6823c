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


def signoff(s: dict, placed, cores: int) -> None:
    """Fill `s` from the routed block: area, instances, abutment, STA, LVS, DRC and the problems."""
    s.update(flow.report_area())
    s["instances"] = flow.final_instances()
    s["kit_neighbours"] = rows.kit_logic_abutting(
        results_dir() / "6_final.def",
        [flow.flow_home() / "platforms" / "ihp-sg13g2" / "lef" / "sg13g2_stdcell.lef"] + [c.lef for c in placed])
    log(f"{sum(map(bool, s['kit_neighbours'].values()))} of {len(s['kit_neighbours'])} instances of ours "
        "abut a kit logic cell in their row")
    for corner in ("typ", "slow"):
        t = time.time()
        s[f"sta_{corner}"] = st = flow.run_sta(placed, corner)
        log(f"STA {corner}: worst setup slack {st['setup_slack']:.3f} ns, hold {st['hold_slack']:.3f} ns, "
            f"{len(st['timed_cells'])} cells of ours on paths ({time.time() - t:.1f} s)")
    lvs_cdl = write_cdl(placed)
    gds = results_dir() / "6_final.gds"
    t = time.time()
    ok, why = run_lvs(gds, lvs_cdl, rtl.TOP, BUILD / "lvs", mode="deep")
    s["lvs"], s["lvs_s"] = why, round(time.time() - t, 1)
    log(f"LVS (deep): {'PASS' if ok else 'FAIL'} ({why}, {s['lvs_s']:.0f} s)")
    t = time.time()
    marks = markers(run_drc(gds, rtl.TOP, BUILD / "drc", cores))
    s["drc_errors"], s["drc_s"] = len(marks), round(time.time() - t, 1)
    s["drc_rules"] = sorted({m[0] for m in marks})
    log(f"DRC --no_density: {len(marks)} errors {' '.join(s['drc_rules'])} ({s['drc_s']:.0f} s)")
    s["problems"] = [pr for pr, bad in (
        (f"LVS: {why}", not ok),
        (f"DRC: {len(marks)} errors", bool(marks)),
        ("no clocked cell of ours in the block, so none is timed", not sequential(placed)),
        (f"not timed at both ends at typ and slow: {' '.join(untimed(s, placed))}", untimed(s, placed)),
        (f"missing from 6_final.def/.v: {' '.join(absent(s, placed))}", absent(s, placed))) if bad]


def main(argv=None) -> int:
    ap = flow.parser(__doc__.splitlines()[0])
    ap.add_argument("--report", type=Path, default=ROOT / "reports" / "block.md",
                    help="where the runs' report goes (default the committed reports/block.md)")
    a = ap.parse_args(argv)
    t_all = time.time()
    s, placed = flow.build(a)
    if not s.get("problems"):
        signoff(s, placed, a.cores)
    stood_in = s["pins_only_liberty"]
    if stood_in:
        s["problems"].append(f"pins-only Liberty, not timed: {' '.join(stood_in)}")
    s["total_s"] = round(time.time() - t_all, 1)
    s["pass"] = not s["problems"]
    (BUILD / f"summary_{a.cores}{'_pins_only' if a.pins_only_liberty else ''}.json").write_text(json.dumps(s, indent=1))
    report.write(sorted(BUILD.glob("summary_*.json")), a.report)
    for pr in s["problems"]:
        log(f"problem: {pr}")
    log(f"{'PASS' if s['pass'] else 'FAIL'} in {s['total_s']:.0f} s; {a.report}")
    return 0 if s["pass"] else 1


if __name__ == "__main__":
    sys.exit(main())
