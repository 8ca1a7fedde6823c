"""The ORFS block with every cell of ours (README, the block). One flow run per test run, in steps
(ORFS, then each sign-off step), signs it off; the parsers it relies on are checked on fixed inputs,
including the cases they must reject."""
from __future__ import annotations

import re
import subprocess
import time

import pytest

from conftest import worker_cores
from irqsync.block import flow, library, rows, rtl
from irqsync.cdl import merged_cdl
from irqsync.paths import ROOT
from irqsync.verify import block as VB
from planted import cdl_text, report_text

CASES = ROOT / "tests" / "cases" / "block"
# the block's work in steps, each once per run and each its own test (so no test holds a worker
# for the whole flow): ORFS, then the sign-off's steps in order (irqsync.verify.block.STEPS)
STEPS = ["flow", *VB.STEPS]



def block_step(name: str, store) -> tuple[dict, list]:
    """(summary, cells placed) after step NAME, made once per run after the step before it."""
    def make(folder):
        if name == "flow":
            s, placed = flow.build(flow.parser().parse_args(["--cores", str(worker_cores())]))
            assert not s["problems"], s["problems"]
            return s, placed
        s, placed = block_step(STEPS[STEPS.index(name) - 1], store)
        s = dict(s)
        VB.STEPS[name](s, placed, worker_cores())
        return s, placed
    return store.once(f"block/{name}", make)


@pytest.mark.xdist_group("block")      # the steps in order on one worker: none waits for another's
@pytest.mark.parametrize("name", STEPS)
def test_block_step_runs(name, store):
    s, _ = block_step(name, store)
    assert s["cells"], "no cell of ours in the block"


@pytest.fixture(scope="module")
def run(store, tmp_path_factory):
    """The signed-off block: every step's summary and its verdict (the report into a scratch file:
    a test never rewrites the committed reports/block.md)."""
    s, placed = block_step(STEPS[-1], store)
    s = dict(s, problems=VB.problems(s, placed))
    return VB.conclude(s, s["cores"], False, tmp_path_factory.mktemp("block") / "block.md", time.time())


@pytest.mark.reads_parts
def test_block_drc_clean(run):
    s = run
    assert s["drc_errors"] == 0, f"DRC rules hit: {s['drc_rules']}"


@pytest.mark.reads_parts
def test_block_lvs_matches(run):
    s = run
    assert s["lvs"] == "netlists match"


@pytest.mark.reads_parts
def test_our_cells_in_final_netlist(run):
    """Every cell of ours is placed (6_final.def); those with signal pins are also in 6_final.v
    (OpenROAD leaves physical-only cells such as fill and tap out of the Verilog)."""
    s = run
    assert s["cells"], "no cell of ours had all its views"
    cells, _ = library.discover(ROOT / "cells", ROOT / "build" / "gds")
    placed = {m for _, m, _, _ in rows.placements((flow.results_dir() / "6_final.def").read_text())}
    logic = [c.name for c in cells if c.name in s["cells"] and c.signal_pins]
    assert set(s["cells"]) <= placed, set(s["cells"]) - placed
    assert flow.in_verilog(logic) == logic


@pytest.mark.reads_parts
def test_our_clocked_cells_on_timing_paths(run):
    """Every clocked row cell of ours, and the bank, launches a path (CLK->Q) and ends one (setup,
    or the recovery check of its reset pin for a cell with no data pin) at typ and slow, with a
    hold/removal check at its capture end."""
    s = run
    cells, _ = library.discover(ROOT / "cells", ROOT / "build" / "gds")
    clocked = flow.sequential([c for c in cells if c.name in s["cells"]]) + [flow.MACRO]
    assert len(clocked) > 1, "no clocked cell of ours in the block"
    for corner in ("typ", "slow"):
        timed = s[f"sta_{corner}"]["timed_cells"]
        for n in clocked:
            assert set(timed.get(n, {})) == {"launch", "capture"}, f"{n} not timed at {corner}"
            assert n in s[f"sta_{corner}"]["min_checks"], f"{n}: no hold/removal check at {corner}"


@pytest.mark.reads_parts
def test_flow_exit_status(run):
    s = run
    assert s["pass"], s["problems"]


@pytest.mark.reads_parts
def test_the_bank_in_the_block(run):
    """The bank is placed (6_final.def), in the netlist, powered by the PDN (ORFS stops at PSM-0069
    otherwise), and signed off with the rest (DRC/LVS above)."""
    s = run
    assert s["macro"].endswith("included"), s["macro"]
    assert s["instances"].get(flow.MACRO) == 1 and flow.in_verilog([flow.MACRO]) == [flow.MACRO]


@pytest.mark.reads_parts
def test_every_row_cell_and_the_bank_in_the_block(run):
    s = run
    assert s["left_out"] == {} and s["macro"].endswith("included"), (s["left_out"], s["macro"])


# --- the parsers, on fixed inputs -------------------------------------------------------------

def test_timed_cells_reads_our_flop_as_start_and_end():
    rpt = (CASES / "sta_sections.rpt").read_text()
    got = flow.timed_cells(rpt)
    assert set(got["irqsync_dff_x1"]) == {"launch", "capture"}


def test_timed_cells_rejects_a_path_not_through_our_arcs():
    """A section whose startpoint is a kit flop (our cell only passed through, or unconstrained)
    must not count as timing of our cell."""
    rpt = (CASES / "sta_sections.rpt").read_text()
    damaged = report_text.startpoint_kit_flop(rpt)
    assert "launch" not in flow.timed_cells(damaged).get("irqsync_dff_x1", {})
    assert flow.timed_cells(report_text.no_paths(rpt)) == {}


RECOVERY = """== TO u_irqsync_rstsync2_l
Startpoint: rst_n (input port clocked by clk)
Endpoint: u_irqsync_rstsync2_l (recovery check against rising-edge clock clk)
Path Group: asynchronous
Path Type: max
            1.861   data required time
           -1.215   data arrival time
            0.646   slack (MET)

Startpoint: rst_n (input port clocked by clk)
Endpoint: u_irqsync_rstsync2_l (removal check against rising-edge clock clk)
Path Group: asynchronous
Path Type: min
            0.412   slack (MET)

== FROM u_irqsync_togglesync
Startpoint: u_irqsync_togglesync
            (rising edge-triggered flip-flop clocked by clk)
Endpoint: snk[17]$_DFF_PN0_ (rising edge-triggered flip-flop clocked by clk)
Path Group: clk
Path Type: max
            1.298   slack (MET)
"""


def test_timed_cells_reads_recovery_capture_and_wrapped_names():
    """A cell with no data pin is captured by the recovery check of its reset pin (removal is the
    min side); a long instance name wraps the flip-flop note onto the next line."""
    assert flow.timed_cells(RECOVERY) == {"irqsync_rstsync2_l": {"capture": 0.646},
                                          "irqsync_togglesync": {"launch": 1.298}}
    assert flow.min_checks(RECOVERY) == {"irqsync_rstsync2_l": 0.412}
    # a recovery check is a capture, never a launch
    assert flow.timed_cells(report_text.recovery_as_launch(RECOVERY)) \
        .get("irqsync_rstsync2_l", {}).get("launch") is None


def test_merged_cdl_keeps_one_copy_of_a_subckt_and_refuses_two_different():
    a = "* kit\n.SUBCKT inv A Y VDD VSS\nM1 Y A VSS VSS n\n.ENDS\n"
    bank = "* bank\n.SUBCKT inv A Y VDD VSS\nM1  Y A VSS VSS n\n.ENDS\n.SUBCKT bank A Y VDD VSS\nX1 A Y VDD VSS inv\n.ENDS\n"
    merged = merged_cdl([a, bank])
    assert re.findall(r"(?m)^\.SUBCKT (\S+)", merged) == ["inv", "bank"]
    with pytest.raises(ValueError):
        merged_cdl([a, cdl_text.inv_other_body(bank)])


def test_lef_pins_and_rtl_nets():
    lef = (ROOT / "cells" / "irqsync_dff_x1" / "irqsync_dff_x1.lef").read_text()
    pins = {p.name: p for p in library.lef_pins(lef, "irqsync_dff_x1")}
    assert pins["Q"].direction == "OUTPUT" and pins["VDD"].use == "POWER"
    cell = library.Cell("irqsync_dff_x1", None, None, None, {}, tuple(pins.values()))
    v = rtl.verilog([cell])
    assert re.search(r"\(\* keep \*\) irqsync_dff_x1 u_irqsync_dff_x1 \(\.CLK\(clk\), \.D\(i\[0\]\), \.Q\(o\[0\]\)\);", v)
    assert "VDD" not in v


def test_reset_pins_get_the_reset_nets():
    P = library.Pin
    assert rtl.net_for(P("RESET_B", "INPUT", "SIGNAL"), "x") == "rst_n"
    assert rtl.net_for(P("RST", "INPUT", "SIGNAL"), "x") == "rst"
    assert rtl.net_for(P("T", "INPUT", "SIGNAL"), "x") == "x"


def test_pins_only_liberty_is_read_and_has_no_arcs(tmp_path):
    """The stand-in of --pins_only_liberty: OpenSTA reads it, it has the LEF's signal pins and no
    timing group, so it can never time a cell."""
    lef = ROOT / "cells" / "irqsync_dff_x1" / "irqsync_dff_x1.lef"
    kit = flow.flow_home() / "platforms" / "ihp-sg13g2" / "lib" / flow.KIT_LIB["typ"]
    lib = library.pins_only_liberty("irqsync_dff_x1", lef, "typ", kit, tmp_path)
    text = lib.read_text()
    assert set(re.findall(r"pin \((\w+)\)", text)) == {"CLK", "D", "Q"} and "timing" not in text
    tcl = tmp_path / "r.tcl"
    tcl.write_text(f"read_liberty {lib}\nputs [get_name [get_lib_cells */irqsync_dff_x1]]\n")
    p = subprocess.run(["sta", "-no_init", "-exit", str(tcl)], capture_output=True, text=True)
    assert p.returncode == 0 and "irqsync_dff_x1" in p.stdout and "Error" not in p.stdout + p.stderr, p.stdout + p.stderr


def test_macro_bus_pins_join_into_one_port():
    from irqsync.block.rtl import instance
    line = instance("m", "u", [("CLK", "clk"), ("D[0]", "i[3]"), ("D[1]", "i[4]"), ("Q[1]", "o[2]"), ("Q[0]", "o[1]")])
    assert ".D({i[4], i[3]})" in line and ".Q({o[2], o[1]})" in line and "[0](" not in line
