"""Area of a bank against the kit way: N channels of D sg13g2_dfrbp_1 plus one reset synchroniser
(two sg13g2_dfrbp_1), synthesised, floorplanned and placed by ORFS at a stated core utilisation.

    python -m irqsync.macro.compare --channels 64 --depth 2 --util 70 [--cores 1]

Writes build/compare/<name>/ (RTL, SDC, config.mk, ORFS WORK_HOME) and prints one line per
measure: the kit cells' area (sum of instance areas), the core area ORFS made for them, and the
bounding box of the placed standard cells; next to the bank macro's LEF size if it was built.
"""
from __future__ import annotations

import argparse
import os
import re
import subprocess
import sys
import time
from pathlib import Path

from irqsync.paths import ROOT

FLOP = "sg13g2_dfrbp_1"
KEEP_ORFS = ("GPL_TIMING_DRIVEN = 0", "GPL_ROUTABILITY_DRIVEN = 0", "OMP_WAIT_POLICY = passive")


def design(channels: int, depth: int) -> str:
    return f"kitbank_{channels}x{depth}"


def rtl(channels: int, depth: int) -> str:
    """Kit flops instantiated directly (synthesis keeps them as they are): per channel a chain of
    `depth` flops reset by the bank's synchronised reset; the reset synchroniser is two flops
    with D tied high, cleared by RST_B (asynchronous assert, release on the 2nd edge)."""
    name = design(channels, depth)
    n = channels - 1
    out = [f"module {name} (CLK, RST_B, D, Q);", "\tinput CLK, RST_B;", f"\tinput [{n}:0] D;",
           f"\toutput [{n}:0] Q;", "\twire r1, rs;",
           f"\t{FLOP} u_rs0 (.CLK(CLK), .D(1'b1), .RESET_B(RST_B), .Q(r1));",
           f"\t{FLOP} u_rs1 (.CLK(CLK), .D(r1), .RESET_B(RST_B), .Q(rs));"]
    for i in range(channels):
        nodes = [f"D[{i}]"] + [f"s{i}_{k}" for k in range(1, depth)] + [f"Q[{i}]"]
        out += [f"\twire {', '.join(nodes[1:-1])};"] if depth > 1 else []
        out += [f"\t{FLOP} u_s{i}_{k} (.CLK(CLK), .D({nodes[k]}), .RESET_B(rs), .Q({nodes[k + 1]}));"
                for k in range(depth)]
    return "\n".join(out + ["endmodule"]) + "\n"


def config(name: str, wd: Path, util: int) -> str:
    lines = [f"export DESIGN_NAME = {name}", "export PLATFORM = ihp-sg13g2",
             f"export VERILOG_FILES = {wd / (name + '.v')}", f"export SDC_FILE = {wd / 'constraint.sdc'}",
             f"export CORE_UTILIZATION = {util}", "export PLACE_DENSITY = 0.65"]
    return "\n".join(lines + [f"export {k}" for k in KEEP_ORFS]) + "\n"


SDC = """create_clock -name clk -period 2.0 [get_ports CLK]
set_input_delay 0.5 -clock clk [get_ports {D* RST_B}]
set_output_delay 0.5 -clock clk [get_ports Q*]
"""

MEASURE = """read_db {odb}
set b [ord::get_db_block]
set u [[ord::get_db_tech] getDbUnitsPerMicron]
set c [$b getCoreArea]
puts "CORE [expr {{[$c dx] * 1.0 / $u}}] [expr {{[$c dy] * 1.0 / $u}}]"
set a 0.0; set n 0; set x0 1e18; set y0 1e18; set x1 -1e18; set y1 -1e18
foreach i [$b getInsts] {{
  set m [$i getMaster]
  if {{[$m getType] ne "CORE" && ![string match "CORE_*" [$m getType]]}} {{ continue }}
  if {{[string match "sg13g2_fill*" [$m getName]]}} {{ continue }}
  set a [expr {{$a + [$m getWidth] * 1.0 * [$m getHeight] / $u / $u}}]; incr n
  set bb [$i getBBox]
  set x0 [expr {{min($x0, [$bb xMin])}}]; set y0 [expr {{min($y0, [$bb yMin])}}]
  set x1 [expr {{max($x1, [$bb xMax])}}]; set y1 [expr {{max($y1, [$bb yMax])}}]
}}
puts "CELLS $n $a"
puts "PLACED [expr {{($x1 - $x0) * 1.0 / $u}}] [expr {{($y1 - $y0) * 1.0 / $u}}]"
"""


def measure(odb: Path) -> dict[str, float]:
    tcl = odb.parent / "measure.tcl"
    tcl.write_text(MEASURE.format(odb=odb))
    p = subprocess.run(["openroad", "-no_init", "-no_splash", "-exit", str(tcl)], capture_output=True, text=True)
    v = {m.group(1): list(map(float, m.group(2).split())) for m in re.finditer(r"^(CORE|CELLS|PLACED) (.*)$", p.stdout, re.M)}
    if len(v) != 3:
        raise RuntimeError(f"openroad measure failed: {p.stdout[-300:]} {p.stderr[-300:]}")
    return {"core_um2": v["CORE"][0] * v["CORE"][1], "core_w": v["CORE"][0], "core_h": v["CORE"][1],
            "cells": v["CELLS"][0], "cell_um2": v["CELLS"][1],
            "placed_um2": v["PLACED"][0] * v["PLACED"][1]}


def run(channels: int, depth: int, util: int, cores: int) -> dict[str, float]:
    name = design(channels, depth)
    wd = ROOT / "build" / "compare" / f"{name}_u{util}"
    wd.mkdir(parents=True, exist_ok=True)
    (wd / f"{name}.v").write_text(rtl(channels, depth))
    (wd / "constraint.sdc").write_text(SDC)
    (wd / "config.mk").write_text(config(name, wd, util))
    flow = Path(os.environ.get("FLOW_HOME", "/opt/orfs/flow"))
    t = time.time()
    p = subprocess.run(["make", "-f", str(flow / "Makefile"), f"DESIGN_CONFIG={wd / 'config.mk'}",
                        f"WORK_HOME={wd / 'work'}", f"NUM_CORES={cores}", "place"],
                       cwd=flow, capture_output=True, text=True)
    (wd / "orfs.log").write_text(p.stdout + p.stderr)
    if p.returncode:
        raise RuntimeError(f"ORFS place failed (rc {p.returncode}); see {wd / 'orfs.log'}")
    r = measure(wd / "work" / "results" / "ihp-sg13g2" / name / "base" / "3_place.odb")
    r["orfs_s"] = time.time() - t
    return r


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--channels", type=int, default=64)
    ap.add_argument("--depth", type=int, default=2)
    ap.add_argument("--util", type=int, default=70)
    ap.add_argument("--cores", type=int, default=1)
    a = ap.parse_args(argv)
    r = run(a.channels, a.depth, a.util, a.cores)
    print(f"ORFS {design(a.channels, a.depth)} at CORE_UTILIZATION {a.util}: {int(r['cells'])} cells, "
          f"cell area {r['cell_um2']:.1f} um2, core {r['core_w']:.2f} x {r['core_h']:.2f} = "
          f"{r['core_um2']:.1f} um2, placed cells' bbox {r['placed_um2']:.1f} um2 ({r['orfs_s']:.0f} s)")
    return 0


if __name__ == "__main__":
    sys.exit(main())
