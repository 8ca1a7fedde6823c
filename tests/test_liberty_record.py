"""The committed Liberty equals the regenerated one.

A full characterisation of every cell is hours of ngspice, so CI checks it in two parts
(irqsync/char/record.py says why and with which tolerance):
- every committed Liberty is rendered again (python -m irqsync.views.liberty's own code) from the
  committed measurement record cells/<name>/<name>__<corner>.char.json and the rebuilt layout, and
  must be byte-equal: no normalisation (the Liberty carries no date line). Tie cells are
  re-measured (one ngspice .op each), fill and tap cells have nothing to measure;
- every characterised cell's typ record (every label: a cell with several outputs has one per arc)
  has a fixed part measured again by the characteriser on a fresh Magic extraction (``rerun``):
  its delay, transition and energy tables at one fixed index point (AT: 100 ps, 5 fF) for every
  output edge and the async arc; each must equal the committed record within record.REL. One
  corner, the typical one, because each record costs 10-30 s of one core (measured: 22 s per
  record on average over 9 records of typ, slow and fast) and 63 would take most of CI's budget.
  Not re-run here: the slow and fast records, the leakage states and the searched tables (setup,
  hold, recovery, removal, pulse widths, minimum period): the independent bench's fixed list
  checks each of these entries in the committed Liberty at every corner (tests/test_xbench.py,
  reports/xbench/).
"""
from __future__ import annotations

import difflib
import json
import threading
from concurrent.futures import ThreadPoolExecutor
from unittest import mock

import pytest

from conftest import worker_cores

from irqsync.char import bench as B
from irqsync.char import measure as M
from irqsync.char import record
from irqsync.char import run as R
from runstore import extracted
from irqsync.paths import ROOT
from irqsync.verify import resim
from irqsync.views import liberty as L
from planted import records

LIBS = sorted(ROOT.glob("cells/*/*__*.lib"))
CORNER_OF = {v: k for k, v in B.LIB_CORNER.items()}
RECORDS = record.committed()


def name_corner(lib) -> tuple[str, str]:
    name, lc = lib.stem.split("__")
    return name, CORNER_OF[lc]


@pytest.mark.parametrize("lib", LIBS, ids=[p.name for p in LIBS])
def test_liberty_equals_its_record_rendered(lib):
    fresh = L.text(*name_corner(lib))
    assert fresh is not None, f"{lib.name}: no committed record to render it from"
    old = lib.read_text()
    diff = list(difflib.unified_diff(old.splitlines(), fresh.splitlines(), "committed", "rendered", lineterm="", n=0))
    assert fresh == old, f"{lib.name} differs from its rendering:\n" + "\n".join(diff[:40])


def test_every_record_has_its_liberty_and_is_small():
    assert RECORDS, "no committed record"
    for label, corner in RECORDS:
        p = record.path(label, corner)
        assert p.stat().st_size < 50_000, p
        assert L.lib_path(label.split("@")[0], corner).exists(), f"{p.name}: no Liberty"
        rec = json.loads(p.read_text())
        assert (rec["label"], rec["corner"]) == (label, corner), p


@pytest.mark.parametrize("label,corner", [(lb, c) for lb, c in RECORDS if R.constraint_donor(lb)])
def test_x2_constraints_equal_the_donor_record(label, corner):
    """An x2 takes the x1's constraint tables: they must be the x1's committed ones, not an older run's."""
    x2, x1 = record.load(label, corner), record.load(R.constraint_donor(label), corner)
    assert x2["constraints_from"] == x1["label"]
    for k, v in x2["tables"].items():
        if k.startswith(record.BISECTED):
            assert v == x1["tables"][k], f"{label} {corner} {k}: {v} vs donor {x1['tables'][k]}"


def bench_cell(label: str, netlist) -> B.Cell:
    name, _, out = label.partition("@")
    return resim.extracted_cell(name, netlist, out or None)


AT = (1, 1)      # (slew, load) index of the re-run arc point: 100 ps, 5 fF
RERUN_CORNER = "typ"
RERUN = [(lb, c) for lb, c in RECORDS if c == RERUN_CORNER]


def rerun(cell: B.Cell, corner: str, ex) -> dict:
    """The fixed part of CELL's record at CORNER measured again: {"tables": {name: value at AT},
    "leakage": ..., "leakage_states": [...]}, as run.characterise measures them."""
    i, j = AT
    s, c = R.DELAY_SLEWS[i], R.LOADS[j]
    t = {}
    for v1 in R.out_edges(cell):
        e = "rise" if v1 else "fall"
        r = M.clk_to_q(cell, corner, v1, s, c)
        t.update({f"cell_{e}": r["cq"], f"{e}_transition": r["tr"], f"{e}_power": r["internal"]})
    if cell.async_pin:
        r = M.clear_arc_worst(cell, corner, s, c)
        t.update({"async_delay": r["delay"], "async_transition": r["tr"], "async_power": r["internal"]})
    return {"tables": t}


def committed_part(rec: dict, new: dict) -> dict:
    """The committed record's numbers at the places NEW holds."""
    i, j = AT
    return {"tables": {k: rec["tables"][k][i][j] for k in new["tables"]},
            **{k: rec[k] for k in new if k != "tables"}}


@pytest.mark.parametrize("label,corner", RERUN, ids=[f"{lb}-{c}" for lb, c in RERUN])
def test_record_rerun_matches(label, corner, store):
    jobs = worker_cores()
    cell = bench_cell(label, extracted(store, label.split("@")[0]))
    with mock.patch.object(B, "_SLOTS", threading.BoundedSemaphore(jobs)), ThreadPoolExecutor(64) as ex:
        new = R._clean(rerun(cell, corner, ex))
    bad = record.differences(new, committed_part(record.load(label, corner), new), R.CONSTR_TOL)
    assert not bad, f"{label} {corner}:\n" + "\n".join(bad[:30])


def test_rerun_holds_every_cell():
    assert {lb.split("@")[0] for lb, _ in RERUN} == {lb.split("@")[0] for lb, _ in RECORDS}


def test_rerun_part_is_found_in_every_record():
    """Every record holds the tables the re-run measures (sizes at least AT + 1) and leakage states."""
    for label, corner in RECORDS:
        rec = record.load(label, corner)
        name = label.split("@")[0]
        assert len(rec["tables"]["cell_rise" if "cell_rise" in rec["tables"] else "cell_fall"]) > AT[0], label
        assert rec["leakage_states"], (label, corner)
        assert ("async_delay" in rec["tables"]) == bool(rec.get("async_pin")), (name, corner)


def test_damaged_record_is_caught():
    """The damages the two checks must see: a record number changed past its tolerance (the
    re-run check), and a record that no longer renders its committed Liberty (the render check)."""
    label, corner = "irqsync_dff_x1", "typ"
    rec = record.load(label, corner)
    bumped = records.bump_record            # the planted damages: tests/planted/records.py
    assert record.differences(rec, rec, R.CONSTR_TOL) == []
    assert record.differences(bumped(rec, "cell_rise", rel=record.REL / 2), rec, R.CONSTR_TOL) == []
    assert record.differences(bumped(rec, "cell_rise", rel=2 * record.REL), rec, R.CONSTR_TOL)
    assert record.differences(bumped(rec, "setup_rise", step=R.CONSTR_TOL / 2), rec, R.CONSTR_TOL) == []
    assert record.differences(bumped(rec, "setup_rise", step=1.5 * R.CONSTR_TOL), rec, R.CONSTR_TOL)
    assert record.differences(records.cleared(rec, "cap_clk"), rec, R.CONSTR_TOL)
    lib = L.lib_path(label, corner)
    with mock.patch.object(record, "load", return_value=bumped(rec, "cell_rise", rel=1e-4)):
        assert L.text(label, corner) != lib.read_text(), "a changed record must change the Liberty"
