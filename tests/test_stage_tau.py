"""A synchroniser's stage-1 tau is measured on the whole extracted cell, read at the net where
stage 2 reads stage 1 (docs/specification.md, "The synchroniser stage"; reports/performance.md).

Fixed list: irqsync_sync2r_x1 (the one synchroniser whose layout names that net), and as cells
with no such net irqsync_sync2r_x2 (in-cell Metal2, not redrawn) and irqsync_reqack_req (arcs).
  * the layout names stage 1's output `q1` by a GatPoly text on stage 2's write-stack gate; a label
    on a gate of another net is refused (planted); no pin reader sees it;
  * Magic's extraction names that net; the bench reading it is a one-stage bench, and a probe
    name the netlist lacks is refused (planted: `nokit_q1`);
  * the probed net shows new data one rising edge after it is set up (stage 1's output), where
    the output pin Q still holds the old value (two stages): the probe reads stage 1, not Q;
  * the characteriser runs tau on the flop itself, on the labelled synchroniser's probe, and on
    nothing for a cell without the net; the worse D edge is the larger tau in both orders;
  * stage 2 reads stage 1 directly: no input buffer of its own, its stacks' gates are s1 and q1.
"""
from __future__ import annotations

import re

import pytest

from irqsync.cells import sync
from irqsync.char import bench as B
from irqsync.char import measure as M
from irqsync.char import run as R
from irqsync.layout import landing
from irqsync.layout import rowplan
from irqsync.paths import gds_path
from conftest import require
from runstore import extracted

CELL = "irqsync_sync2r_x1"


def test_plan_names_stage_one_output_on_a_stage_two_gate():
    plan = sync.sync_m1r_plan(2)
    assert [(lb.net, lb.key) for lb in plan.labels] == [(sync.PROBE, "MNWD22")]
    gates = {n: d[1] for n, d in rowplan.named_devices(plan)}
    assert gates["MNWD22"] == sync.PROBE and gates["MNWD12"] == "s1"      # dt2 = q1, db2 = s1 = inv(q1)
    assert not {"MND2", "MPD2", "MNB2", "MPB2"} & set(gates)              # no input buffer of its own


def test_label_on_a_gate_of_another_net_is_refused():
    """Deliberate test bug: the label names q1 on MNWD12, whose gate is s1."""
    plan = sync.sync_m1r_plan(2)
    plan.labels = [rowplan.NetLabel(sync.PROBE, "MNWD12")]
    with pytest.raises(ValueError, match="no gate MNWD12 on that net"):
        rowplan.draw(plan, CELL)


def test_the_label_is_no_pin():
    import klayout.db as db
    ly = db.Layout()
    ly.read(str(gds_path(CELL)))
    top = ly.top_cell()
    assert sync.PROBE not in landing.pin_shapes(ly, top)
    poly = [t for t, _ in landing.texts(ly, top, "GatPoly", "drawing")]
    assert poly == [sync.PROBE]


def test_extraction_names_the_net_and_a_missing_name_is_refused(store):
    require("magic")
    nl = extracted(store, CELL)
    assert re.search(rf"\s{sync.PROBE}(\.\w+)?\s", nl.read_text())
    cell = B.Cell(CELL, netlist=nl, probe=sync.PROBE)
    assert cell.n == 1 and cell.is_flop and cell.label == f"{CELL}@{sync.PROBE}"
    text = M.Capture(cell, "typ", 1).deck().text()
    assert f"EPROBE q 0 XDUT.{sync.PROBE} 0 1" in text and re.search(r"^CL qpin 0 ", text, re.M)
    with pytest.raises(ValueError, match="no net nokit_q1"):
        B.Cell(CELL, netlist=nl, probe="nokit_q1")


def test_the_probe_reads_stage_one_not_q(store):
    """New data set up before edge 1 shows on q1 after edge 1; Q, read by the same one-stage
    capture, still holds the old value then."""
    require("ngspice")
    nl = extracted(store, CELL)
    probe = B.Cell(CELL, netlist=nl, probe=sync.PROBE)
    for v in (1, 0):
        r = M.Capture(probe, "typ", v).run()
        assert r["ok"] and 0 < r["cq"] < 0.5e-9, (v, r)
    whole = B.Cell(CELL, netlist=nl)
    whole.n = 1                  # a one-stage capture of the pin Q: two stages need two edges
    assert not any(M.Capture(whole, "typ", v).run()["ok"] for v in (1, 0))


def test_characteriser_runs_tau_where_the_net_is_named(store):
    require("magic")
    flop = B.Cell("irqsync_dff_x1", netlist=extracted(store, "irqsync_dff_x1"))
    assert R.tau_stage(flop) is flop
    s = R.tau_stage(B.Cell(CELL, netlist=extracted(store, CELL)))
    assert s is not None and s.probe == sync.PROBE and s.n == 1
    assert R.tau_stage(B.Cell("irqsync_sync2r_x2", netlist=extracted(store, "irqsync_sync2r_x2"))) is None
    req = B.Cell("irqsync_reqack_req", netlist=extracted(store, "irqsync_reqack_req"), arc=B.ARCS["irqsync_reqack_req"][0])
    assert R.tau_stage(req) is None


@pytest.mark.parametrize("order", [(0, 1), (1, 0)], ids=["rise-first", "fall-first"])
def test_worse_tau_is_the_larger_in_both_orders(order):
    fits = [{"tau": 41e-12, "T0": 1e-10}, {"tau": 43e-12, "T0": 2e-10}]
    assert R.worse_tau([fits[i] for i in order]) == fits[1]
