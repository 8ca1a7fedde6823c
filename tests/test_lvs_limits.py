"""The project's LVS (irqsync.verify.lvs) at its limits: a transistor's W or L just past the W/L
tolerance fails and just inside passes, on either side, for one NMOS and one PMOS of a cell of every
family; two ports swapped in a .SUBCKT line (output with input, two inputs, VDD with VSS, the whole
line reversed) fail for every cell with devices; two parallel fingers made unequal at the same total
width fail. All planted copies (tests/planted/cdl_faults.py) go through one batch run, as the real
cells do. Which part of the LVS catches each: the deck's circuit compare (W, L), the positional
wrapper (ports), the finger compare (fingers); the deck's name-bound compare alone passes a swapped
.SUBCKT line, which is why the positional wrapper exists.

Every cell's CDL port order is its Verilog module's, then VDD VSS (the kit's convention)."""
from __future__ import annotations

import re

import pytest

from irqsync import notmet
from irqsync.macro import views as MV
from irqsync.cdl import read_cdl, subckt
from irqsync.paths import ROOT, gds_path
from irqsync.verify import lvs
from planted import cdl_faults as F

pytestmark = pytest.mark.xdist_group("lvs-limits")     # one worker runs the batch, the other never waits

ALL = sorted(p.name for p in (ROOT / "cells").iterdir() if (p / f"{p.name}.cdl").is_file())


def cdl(cell: str) -> str:
    return (ROOT / "cells" / cell / f"{cell}.cdl").read_text()


def has_devices(cell: str) -> bool:
    return lvs.has_devices(subckt(cdl(cell), cell)[1])


DEVICES = [c for c in ALL if has_devices(c)]
DEVICELESS = [c for c in ALL if not has_devices(c)]
# one cell of every family: flop, sync 2/3 reset/set at both drives, double height, reset
# synchronisers high/low, toggle, edge, req/ack, ties
FIXED = ["irqsync_dff_x1", "irqsync_sync2r_x1", "irqsync_sync2s_x2", "irqsync_sync3r_x1_dh",
         "irqsync_sync3s_x1", "irqsync_rstsync2_l", "irqsync_rstsync3_h", "irqsync_togglesync",
         "irqsync_redge", "irqsync_reqack_req", "irqsync_reqack_ack", "irqsync_tiehi"]
# factors on W or L: just past the tolerance on each side fails, just inside passes
FACTORS = {"pastup": (1 + 1.1 * lvs.REL_TOL, False), "pastdown": (1 - 1.1 * lvs.REL_TOL, False),
           "inup": (1 + 0.9 * lvs.REL_TOL, True), "indown": (1 - 0.9 * lvs.REL_TOL, True)}


def first_device(cell: str, model: str) -> str:
    return re.search(rf"^(M\S+)\s.*\bsg13_lv_{model}\b", cdl(cell), re.M).group(1)


def directions(cell: str) -> dict[str, str]:
    info = re.search(r"^\*\.PININFO(.*)$", cdl(cell), re.M).group(1).split()
    return dict(p.split(":") for p in info)


def swaps(cell: str) -> dict[str, tuple]:
    """The port swaps of CELL: output with input, the first two inputs, VDD with VSS, reversed."""
    order = lvs.cell_order(cell)
    d = directions(cell)
    ins = [p for p in order if d.get(p) == "I"]
    outs = [p for p in order if d.get(p) == "O"]
    out = {"vdd_vss": ("VDD", "VSS"), "reversed": None}
    if ins and outs:
        out["out_in"] = (outs[0], ins[0])
    if len(ins) >= 2:
        out["in_in"] = (ins[0], ins[1])
    return out


def finger_pairs(cell: str) -> list[tuple[str, str]]:
    """Parallel fingers: two devices of one model on the same gate, drain/source pair and bulk."""
    groups: dict[tuple, list[str]] = {}
    for ln in subckt(cdl(cell), cell)[1]:
        t = ln.split()
        if t and t[0][0] in "Mm":
            groups.setdefault((t[5], t[2], frozenset((t[1], t[3])), t[4]), []).append(t[0])
    return [tuple(g[:2]) for g in groups.values() if len(g) >= 2]


def planted() -> dict[str, tuple[str, str, bool, str]]:
    """{case name: (cell, damaged CDL text, must it pass, which part must catch it)}."""
    out = {}
    for cell in FIXED:
        for model in ("nmos", "pmos"):
            dev = first_device(cell, model)
            for key in ("w", "l"):
                for tag, (f, ok) in FACTORS.items():
                    out[f"{cell}__{dev}_{key}_{tag}"] = (cell, F.scale_param(cdl(cell), cell, dev, key, f), ok, "circuit")
    for cell in DEVICES:
        for kind, pair in swaps(cell).items():
            text = F.reverse_ports(cdl(cell), cell) if pair is None else F.swap_ports(cdl(cell), cell, *pair)
            out[f"{cell}__{kind}"] = (cell, text, False, "wrapper")
        for a, b in finger_pairs(cell)[:1]:
            out[f"{cell}__fingers"] = (cell, F.unequal_fingers(cdl(cell), cell, a, b, 100e-9), False, "fingers")
    return out


PLANTED = planted()


@pytest.fixture(scope="module")
def verdicts(store):
    """One batch run of every planted copy, once per run, in the run's own folder."""
    cases = [lvs.Case(name, gds_path(cell), cell, text, tuple(lvs.cell_order(cell)))
             for name, (cell, text, _, _) in PLANTED.items()]
    return store.once("lvs/limits", lambda folder: lvs.batch(cases, folder))


CATCHER = {"circuit": f"{lvs.NO_MATCH}: circuit NoMatch",
           "wrapper": (f"{lvs.NO_MATCH}: ports bound out of place", f"{lvs.NO_MATCH}: positional wrapper"),
           "fingers": "sg13_lv_"}


@pytest.mark.parametrize("name", list(PLANTED))
def test_planted_cdl_fault(name, verdicts):
    _, _, want, part = PLANTED[name]
    ok, why = verdicts[name]
    assert ok == want, why
    assert want or why.startswith(CATCHER[part]), why


@pytest.mark.parametrize("name", [n for n, (_, _, ok, part) in PLANTED.items() if part == "circuit" and not ok])
def test_the_generators_cdl_check_does_not_see_a_size_past_the_tolerance(name, tmp_path):
    """LVS alone: the row engine's CDL check (irqsync.cdl.read_cdl, W to 0.1 nm, L not read) reads the
    damaged copy as it reads the cell's own CDL."""
    cell, text, _, _ = PLANTED[name]
    bad = tmp_path / f"{cell}.cdl"
    bad.write_text(text)
    assert read_cdl(bad, cell) == read_cdl(ROOT / "cells" / cell / f"{cell}.cdl", cell)


def test_every_family_and_both_sides_are_planted():
    kinds = {(n.split("__")[1].split("_")[0][:2], n.split("_")[-2], n.split("_")[-1]) for n in PLANTED
             if n.split("_")[-1] in FACTORS}
    assert {(m, k, t) for m in ("MN", "MP") for k in "wl" for t in FACTORS} <= kinds
    assert all(any(n.startswith(f"{c}__") and n.endswith(s) for n in PLANTED)
               for c in DEVICES for s in ("vdd_vss", "reversed") + (("out_in",) if "I" in directions(c).values() else ()))
    assert {n.split("__")[0] for n in PLANTED if n.endswith("__fingers")} >= {"irqsync_sync2r_x2", "irqsync_dff_x2"}


def test_the_marks_say_what_they_are():
    assert all(text.startswith(F.MARK) for _, text, _, _ in PLANTED.values())


def test_batch_names_must_be_distinct_words(tmp_path):
    c = lvs.Case("irqsync_x", gds_path("irqsync_tiehi"), "irqsync_tiehi", cdl("irqsync_tiehi"),
                 tuple(lvs.cell_order("irqsync_tiehi")))
    for bad in ([c, c], [lvs.Case("a+b", c.gds, c.cell, c.cdl, c.order)]):
        with pytest.raises(ValueError):
            lvs.batch(bad, tmp_path)


def test_a_missing_layout_fails_the_batch(tmp_path):
    c = lvs.Case("irqsync_x", tmp_path / "none.gds", "irqsync_tiehi", cdl("irqsync_tiehi"),
                 tuple(lvs.cell_order("irqsync_tiehi")))
    ok, why = lvs.batch([c], tmp_path)["irqsync_x"]
    assert not ok and "none.gds" in why


def test_a_garbled_lvsdb_is_no_pass(tmp_path):
    p = tmp_path / "x.lvsdb"
    p.write_text("garbage\n")
    with pytest.raises(Exception):
        lvs._circuit_pairs(p)


# ------------------------------------------------------------------ device-less cells: listed misses

def listed_miss(cell: str) -> bool:
    rows = notmet.table_rows(notmet.LIST.read_text())
    return any(r["figure or gate"].startswith("LVS alone") and f"`{cell}`" in r["cell(s)"] for r in rows)


@pytest.mark.parametrize("cell", DEVICELESS)
def test_a_deviceless_cell_with_vdd_vss_swapped(cell, tmp_path):
    """A cell without devices has no net inside that a swapped VDD / VSS could reach: LVS passes
    it, so it is a listed miss (test_cdl_takes_the_verilog_port_order catches the text)."""
    bad = tmp_path / f"{cell}.cdl"
    bad.write_text(F.swap_ports(cdl(cell), cell, "VDD", "VSS"))
    ok, why = lvs.lvs_cell(gds_path(cell), bad, cell, tmp_path / "run")
    assert ok == listed_miss(cell), f"{cell}: LVS {'passes' if ok else 'fails'} ({why}); the not-met row must say so"


# ------------------------------------------------------------------------------- port order

@pytest.mark.parametrize("cell", ALL)
def test_cdl_takes_the_verilog_port_order(cell):
    assert subckt(cdl(cell), cell)[0] == lvs.cell_order(cell)


def test_port_order_reads_the_module_header():
    v = "module nokit_x (Y, A, B);\n  output Y;\nendmodule\n"
    assert lvs.verilog_order(v, "nokit_x") == ["Y", "A", "B", "VDD", "VSS"]
    assert lvs.verilog_order(v, "nokit_y") is None
    with pytest.raises(FileNotFoundError):
        lvs.cell_order("nokit_x")


def test_the_bank_cdl_takes_its_verilog_port_order(tmp_path):
    from irqsync.macro.leaf import Leaves
    from irqsync.macro.spec import Spec
    spec = Spec.make(channels=3, depth=2, reset="low")
    leaves = Leaves()
    text = MV.cdl(spec, leaves)
    head = re.search(rf"^\.SUBCKT {spec.name} (.*)$", text, re.M).group(1).split()
    module = re.search(rf"^module {spec.name} \((.*)\);", MV.verilog(spec, leaves), re.M).group(1)
    buses = {"D": [f"D[{i}]" for i in range(3)], "Q": [f"Q[{i}]" for i in range(3)]}
    want = [b for p in module.split(", ") for b in buses.get(p, [p])] + ["VDD", "VSS"]
    assert head == want
    for inst, cell, conn in MV.connections(spec, leaves):      # leaves by position, in their own order
        line = re.search(rf"^X{inst} (.*) {cell}$", text, re.M).group(1).split()
        assert line == [conn.get(p, p) for p in lvs.cell_order(cell)]
