"""The row engine's plans read like their circuits.

Fixed list: the Metal1-only plans (irqsync_dff_x1, irqsync_dff_x2, irqsync_sync2r_x1).
  * every transistor a plan draws carries the name of its line in the cell's CDL, and the two name
    sets are equal;
  * the column sketch in each plan function's docstring equals the sketch generated from the plan
    (the doctests of irqsync.cells.flop and irqsync.cells.sync), so no drawing of the columns can go
    stale; a planted case: a docstring sketch with two columns exchanged fails;
  * the CDL check names the CDL line of a difference: planted copies with one transistor's W past
    the check's rounding (on each side), one transistor deleted, one gate net exchanged, each fail
    naming that transistor; the CDL as committed passes;
  * a plan written as the older positional tuples reads as the same named elements.
"""
from __future__ import annotations

import doctest

import pytest

from irqsync.cells import flop, sync
from irqsync.layout import rowplan
from irqsync.paths import cdl_path
from planted import cdl_faults, cdl_text

PLANS = {"irqsync_dff_x1": lambda: flop.dff_m1_plan(1), "irqsync_dff_x2": lambda: flop.dff_m1_plan(2),
         "irqsync_sync2r_x1": lambda: sync.sync_m1r_plan(2)}
SKETCHED = {flop: ["stage", "stage_m1", "clock_buffer_m1", "dff_m1_plan"],
            sync: ["stage_m1r", "clock_gen_m1", "sync_m1r_plan"]}


@pytest.mark.parametrize("cell", sorted(PLANS))
def test_transistors_carry_the_cdl_names(cell):
    drawn = [n for n, _ in rowplan.named_devices(PLANS[cell]())]
    in_cdl = [r[0] for r in rowplan.read_cdl_named(cdl_path(cell), cell)]
    assert len(drawn) == len(set(drawn)), f"{cell}: a name drawn twice"
    assert sorted(drawn) == sorted(in_cdl)
    rowplan.check_cdl(PLANS[cell](), cdl_path(cell), cell)


def _run_docstring(module, name: str, text: str | None = None) -> doctest.TestResults:
    """Run the examples of module.name's docstring (or of `text` in its place)."""
    obj = getattr(module, name)
    test = doctest.DocTestParser().get_doctest(text if text is not None else obj.__doc__,
                                               vars(module), f"{module.__name__}.{name}", module.__file__, 0)
    runner = doctest.DocTestRunner(verbose=False)
    runner.run(test, out=lambda s: None)
    return runner.summarize(verbose=False)


@pytest.mark.parametrize("module,name", [(m, n) for m, names in SKETCHED.items() for n in names],
                         ids=lambda v: getattr(v, "__name__", v))
def test_docstring_sketch_is_the_plans(module, name):
    res = _run_docstring(module, name)
    assert res.attempted == 2, f"{name}: no generated sketch in its docstring"
    assert res.failed == 0, f"{name}: the sketch in its docstring differs from the plan's"


def test_stale_sketch_fails():
    """A docstring sketch with two column ids exchanged must fail."""
    doc = flop.stage_m1.__doc__
    stale = doc.replace("id q     v3", "id v3    q ", 1)
    assert stale != doc
    assert _run_docstring(flop, "stage_m1", stale).failed == 1


def test_sketch_without_examples_fails():
    """A plan function whose docstring lost its sketch is caught (no examples attempted)."""
    doc = flop.stage_m1.__doc__
    assert _run_docstring(flop, "stage_m1", doc.split("Columns (generated")[0]).attempted == 0


def _check(tmp_path, text: str, cell: str = "irqsync_dff_x1") -> str:
    path = tmp_path / f"{cell}.cdl"
    path.write_text(text)
    with pytest.raises(ValueError) as e:
        rowplan.check_cdl(PLANS[cell](), path, cell)
    return str(e.value)


@pytest.mark.parametrize("factor", [1.0002, 0.9998])
def test_width_change_names_the_line(tmp_path, factor):
    """MNKD is 300 nm: x 1.0002 / x 0.9998 moves it 0.06 nm, past the check's 0.1 nm rounding
    on each side (the check rounds W to 0.1 nm)."""
    cell = "irqsync_dff_x1"
    text = cdl_faults.scale_param(cdl_path(cell).read_text(), cell, "MNKD", "w", factor)
    msg = _check(tmp_path, text)
    assert "MNKD kn sb VSS VSS" in msg and "drawn as nmos g=sb VSS/kn w=0.3" in msg
    assert f"{tmp_path / (cell + '.cdl')}:" in msg


def test_width_inside_rounding_passes(tmp_path):
    """x 1.0001 moves MNKD 0.03 nm: inside the 0.1 nm rounding, the check passes."""
    cell = "irqsync_dff_x1"
    path = tmp_path / f"{cell}.cdl"
    path.write_text(cdl_faults.scale_param(cdl_path(cell).read_text(), cell, "MNKD", "w", 1.0001))
    rowplan.check_cdl(PLANS[cell](), path, cell)


def test_deleted_transistor_is_named(tmp_path):
    msg = _check(tmp_path, cdl_text.delete_devices(cdl_path("irqsync_dff_x1").read_text(), "MPKD"))
    assert "MPKD: drawn" in msg and "not in the CDL" in msg


def test_swapped_gate_is_named(tmp_path):
    cell = "irqsync_sync2r_x1"
    text = cdl_path(cell).read_text().replace("MNR2 m2 rst VSS", "MNR2 m2 cn VSS")
    msg = _check(tmp_path, text, cell)
    assert "MNR2 m2 cn VSS" in msg and "drawn as nmos g=rst" in msg


def test_extra_transistor_is_named(tmp_path):
    msg = _check(tmp_path, cdl_text.leaky_fill(cdl_path("irqsync_dff_x1").read_text()))
    assert "MNX VDD VDD VSS VSS" in msg and "not drawn" in msg


def test_tuple_plan_reads_as_named_elements():
    """flop.stage (a tuple plan) read by `typed`: columns and pads become the named types."""
    p = rowplan.typed(flop.stage())
    kinds = {type(t).__name__ for t in p.cols}
    assert kinds == {"Contact", "Gate", "Break", "Space"}
    g = rowplan.gate_cols(p)["T2"]
    assert (g.n.gate, g.p.gate) == ("cn", "cp") and g.pads[0] == rowplan.Pad("N", "B", 0, "cn")
    assert all(isinstance(r, rowplan.Route) for r in p.routes)
