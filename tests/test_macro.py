"""The tiler (issue 5): bad input, the views, and the sign-off of built banks: kit DRC
(--no_density), kit LVS (deep) of the GDS against the wrapper's CDL, and an Icarus random-edge
simulation of the wrapper against the behavioural model in irqsync.macro.sim. Each checker is also
shown to fail on a damaged copy. Leaf GDS are built fresh from the cell generators into
build/test_macro/<worker>/ (never into build/gds, which other work may be rewriting).

Sizes: 1x2, 64x2 and 64x3 on every run (their DRC takes minutes)."""
from __future__ import annotations

import re
import subprocess
import sys
import time
from pathlib import Path

import klayout.db as db
import pytest

from conftest import require, worker_cores
from irqsync.kit import rules
from irqsync.kit.rules import stdcell_dir
from irqsync.macro import Spec, build, liberty, sim, views
from irqsync.macro.bank import TAP, fill_cells
from irqsync.macro.leaf import Leaves
from irqsync.notmet import cell_group
from irqsync.paths import ROOT
from irqsync.verify import drc, lvs
from planted import liberty_file, macro_text, verilog_text

SIZES = [(1, 2), (64, 2), (64, 3)]


def work(worker_id: str) -> Path:
    return ROOT / "build" / "test_macro" / worker_id


# ------------------------------------------------------------------------------------ bad input

BAD = [("--channels", "0"), ("--channels", "65"), ("--depth", "4"), ("--reset", "maybe"),
       ("--channels", "x"), ("--drive", "3"), ("--resetsync", "2.5")]


@pytest.mark.parametrize("flag,value", BAD)
def test_bad_input_one_line_nonzero_nothing_built(flag, value, worker_id):
    out = work(worker_id) / f"bad{flag}{value}"
    p = subprocess.run([sys.executable, "-m", "irqsync.macro", flag, value, "--out", str(out)],
                       cwd=ROOT, capture_output=True, text=True)
    assert p.returncode != 0
    lines = p.stderr.strip().splitlines()
    assert len(lines) == 1 and "allowed" in lines[0] and "Traceback" not in p.stderr, p.stderr
    assert not out.exists()


def test_make_macro_rejects_bad_input():
    p = subprocess.run(["make", "-s", "macro", "CHANNELS=65"], cwd=ROOT, capture_output=True, text=True)
    assert p.returncode != 0 and "allowed: 1..64" in p.stderr


def test_spec_api():
    with pytest.raises(ValueError, match="allowed: low|high"):
        Spec.make(reset="maybe")
    s = Spec.make("64", "3", "HIGH", 2, 3)
    assert (s.name, s.sync_cell, s.rstsync_cell) == ("irqsync_bank_64x3h_x2_rs3", "irqsync_sync3s_x2",
                                                     "irqsync_rstsync3_l")


# ------------------------------------------------------------------------------------ building

def needed(spec: Spec) -> list[str]:
    return [spec.sync_cell, spec.rstsync_cell, TAP] + sorted(set(fill_cells(15)))


@pytest.fixture(scope="module")
def leaves(worker_id):
    """Leaf GDS of every cell a bank may use, fresh from their generators."""
    from irqsync.cells import registry
    reg = registry()
    gds = work(worker_id) / "gds"
    gds.mkdir(parents=True, exist_ok=True)
    names = {n for c, d in SIZES for n in needed(Spec.make(c, d))}
    missing = sorted(n for n in names if n not in reg)
    assert not missing, f"leaf cells without a generator: {', '.join(missing)}"
    for n in sorted(names):
        reg[n]().write(str(gds / f"{n}.gds"))
    return Leaves(gds)


_BUILT: dict = {}


def built(spec: Spec, leaves: Leaves, worker_id: str) -> dict:
    if spec not in _BUILT:
        t = time.time()
        _BUILT[spec] = build(spec.channels, spec.depth, spec.reset, spec.drive, spec.resetsync,
                             out=work(worker_id) / "macro", leaves=leaves)
        _BUILT[spec]["seconds"] = time.time() - t
    return _BUILT[spec]


def lef_pins(text: str) -> dict[str, tuple[str, list]]:
    out = {}
    for m in re.finditer(r"^  PIN (\S+)(.*?)^  END \1", text, re.M | re.S):
        layer = re.search(r"LAYER (\S+) ;", m.group(2)).group(1)
        rects = [tuple(map(float, r)) for r in re.findall(r"RECT ([-\d.]+) ([-\d.]+) ([-\d.]+) ([-\d.]+)", m.group(2))]
        out[m.group(1)] = (layer, rects)
    return out


def on_grid(v: float, pitch: float) -> bool:
    return abs(v / pitch - round(v / pitch)) < 1e-6


def test_views_1x2(leaves, worker_id):
    spec = Spec.make(1, 2)
    f = built(spec, leaves, worker_id)
    text = f["lef"].read_text()
    w, h = map(float, re.search(r"SIZE ([\d.]+) BY ([\d.]+)", text).groups())
    site = rules.site()
    assert on_grid(w, site.width) and on_grid(h, site.height)
    m2, m3 = rules.routing_layer("Metal2").pitch, rules.routing_layer("Metal3").pitch
    pins = lef_pins(text)
    assert set(pins) == {"CLK", "RST_B", "D[0]", "Q[0]", "VDD", "VSS"}
    for name, (layer, rects) in pins.items():
        if name in ("VDD", "VSS"):
            continue
        (x0, y0, x1, y1), = rects
        if layer == "Metal2":        # vertical trunk pin on a Metal2 track, at the top edge
            assert on_grid((x0 + x1) / 2, m2) and abs(y1 - h) < 1e-6, name
        else:                        # Metal3 pin on a Metal3 track, at the left or right edge
            assert layer == "Metal3" and on_grid((y0 + y1) / 2, m3), name
            assert abs(x0) < 1e-6 if name.startswith("D") else abs(x1 - w) < 1e-6, name
    ly = db.Layout()
    ly.read(str(f["gds"]))
    top = ly.cell(spec.name)
    subs = {ly.cell(i.cell_index).name for i in top.each_inst()}
    assert {spec.sync_cell, spec.rstsync_cell, TAP} <= subs      # leaf cells referenced, not flattened
    v = f["v"].read_text()
    assert f"{spec.sync_cell} u_sync_0 (" in v and ".RESET_B(rs[0])" in v and ".RST_SYNC_B(rs[0])" in v


def test_power_pins_on_metal4_joined_to_metal2_in_every_row(leaves, worker_id):
    """A block grid connects to the Metal4 straps (VDD/VSS pins, full height, wide enough for
    pdngen's TopVia2 stack); each is joined to its own net's Metal2 strap in every row by a
    Via2 and a Via3 on one Metal3 pad, and to no strap of the other net."""
    from irqsync.macro.bank import strap4_width
    spec = Spec.make(2, 2)
    f = built(spec, leaves, worker_id)
    text = f["lef"].read_text()
    h = float(re.search(r"SIZE [\d.]+ BY ([\d.]+)", text).group(1))
    ly = db.Layout()
    ly.read(str(f["gds"]))
    top = ly.cell(spec.name)
    R = lambda name: db.Region(top.shapes(ly.layer(*rules.layer(name)))).merged()
    m2, m3, m4, v2, v3 = R("Metal2"), R("Metal3"), R("Metal4"), R("Via2"), R("Via3")
    for net in ("VDD", "VSS"):
        pin = re.search(rf"^  PIN {net}\n(.*?)^  END {net}", text, re.M | re.S).group(1)
        rects = re.findall(r"RECT ([-\d.]+) ([-\d.]+) ([-\d.]+) ([-\d.]+)", pin.split("LAYER Metal4")[1])
        assert len(rects) == 2, net                                    # one per power column
        own = re.findall(r"RECT ([-\d.]+) [-\d.]+ ([-\d.]+) ", pin.split("LAYER Metal4")[0])
        for x0, y0, x1, y1 in (tuple(map(float, r)) for r in rects):
            assert float(y0) == 0 and abs(y1 - h) < 1e-6 and round((x1 - x0) * 1000) >= strap4_width(), net
            strap4 = db.Region(db.Box(round(x0 * 1000), 0, round(x1 * 1000), round(y1 * 1000)))
            assert (strap4 & m4).area() == strap4.area(), f"{net}: LEF Metal4 strap not drawn"
            cuts = v3 & strap4
            rows = {c.bbox().center().y // round(rules.site().height * 1000) for c in cuts.each()}
            assert rows == set(range(spec.channels)), (net, rows)
            for c in cuts.each():
                under = db.Region(c.bbox())
                assert not (under & v2).is_empty() and (under - m3).is_empty(), net
                m2_here = [(float(a), float(b)) for a, b in own if float(a) * 1000 <= c.bbox().left
                           and c.bbox().right <= float(b) * 1000]
                assert m2_here and (under - m2).is_empty(), f"{net}: stack not on its own Metal2 strap"


def test_routing_layers_stay_inside_what_the_lef_declares(leaves, worker_id):
    """The block routes right up to the macro's LEF outline: no Metal2..Metal5 or via shape may
    reach past it (the Metal2 straps once did, by a via enclosure: M2.b against a block wire in
    the routed block), and Metal1 (the leaves' edge rails) no further than the LEF's Metal1 OBS."""
    spec = Spec.make(2, 2)
    f = built(spec, leaves, worker_id)
    text = f["lef"].read_text()
    w, h = (round(float(v) * 1000) for v in re.search(r"SIZE ([\d.]+) BY ([\d.]+)", text).groups())
    obs = re.search(r"OBS\s+LAYER Metal1 ;(.*?)LAYER", text, re.S).group(1)
    m1 = db.Box()
    for r in re.findall(r"RECT ([-\d.]+) ([-\d.]+) ([-\d.]+) ([-\d.]+)", obs):
        m1 += db.Box(*(round(float(v) * 1000) for v in r))
    ly = db.Layout()
    ly.read(str(f["gds"]))
    top = ly.cell(spec.name)
    for name in ("Metal1", "Via1", "Metal2", "Via2", "Metal3", "Via3", "Metal4", "Via4", "Metal5"):
        reach = top.bbox_per_layer(ly.layer(*rules.layer(name)))
        limit = m1 if name == "Metal1" else db.Box(0, 0, w, h)
        assert reach.empty() or limit.contains(reach.p1) and limit.contains(reach.p2), (name, str(reach))


def test_gap_sites_keep_metal_space_across_the_edge():
    """Two leaves whose rails abut need no gap; a pin stub reaching past the right leaf's boundary
    towards the left leaf's last Metal1 column gets fill sites between them."""
    from irqsync.macro.access import geo
    from irqsync.macro.bank import gap_sites
    from irqsync.macro.leaf import Leaf
    g, site = geo(), round(rules.site().width * 1000)
    w = 4 * site
    rail = db.Box(0, -g.m1_space, w, g.m1_space)
    leaf = lambda *m1: Leaf("x", Path("x"), None, db.Box(0, 0, w, g.row), db.Region(list(m1)), db.Region(), {})
    column = db.Box(w - 3 * g.m1_space, 1000, w - g.m1_space // 2, 2000)   # near the right edge
    stub = db.Box(-g.m1_space // 3, 1400, site, 1600)                       # past the left edge
    assert gap_sites(leaf(rail, column), leaf(rail), g, site) == 0
    assert gap_sites(leaf(rail, column), leaf(rail, stub), g, site) == 1
    touching = db.Box(-g.m1_space // 2, 1400, site, 1600)                   # a short at k = 0
    assert gap_sites(leaf(rail, column), leaf(rail, touching), g, site) == 1


def test_via1_pad_always_overlaps_its_pin_net():
    """A Metal1 pad under a pin's Via1 must overlap the pin's net: one merely near it floats (the
    bug that left rs/Q open in LVS and broke M1.b). Scan via points around a minimum-width column."""
    from irqsync.macro.access import _pad, geo
    from irqsync.macro.leaf import Leaf
    g, w = geo(), round(rules.rule("M1_a") * 1000)
    net = db.Box(1000, 1200, 1000 + w, 2800)
    leaf = Leaf("x", Path("x"), None, db.Box(0, 0, 3000, g.row), db.Region(net), db.Region(),
                {"P": db.Region(net)})
    pads = [b for x in range(700, 1500, 10) for y in range(900, 3100, 10)
            if (b := _pad(leaf, "P", db.Point(x, y), g)) is not None]
    assert pads and all(not (db.Region(b) & db.Region(net)).is_empty() for b in pads)


def test_committed_lef_is_current(leaves, worker_id):
    spec = Spec.make(64, 2)
    committed = ROOT / "macro" / f"{spec.name}.lef"
    assert committed.is_file(), "run: make macro"
    assert committed.read_text() == built(spec, leaves, worker_id)["lef"].read_text()
    assert committed.stat().st_size < 50_000


@pytest.mark.parametrize("channels,depth", SIZES[-1:], ids=[f"{c}x{d}" for c, d in SIZES[-1:]])
def test_build_time(channels, depth, leaves, worker_id):
    """The largest size built: 64x3."""
    spec = Spec.make(channels, depth)
    s = built(spec, leaves, worker_id)["seconds"]
    print(f"{spec.name} build (GDS, LEF, Verilog, CDL): {s:.1f} s")
    assert s < 60, f"{spec.name} build took {s:.0f} s (target: seconds)"


# ------------------------------------------------------------------------------------ sign-off

@pytest.mark.parametrize("channels,depth", SIZES, ids=[f"{c}x{d}" for c, d in SIZES])
def test_drc_zero(channels, depth, leaves, worker_id):
    spec = Spec.make(channels, depth)
    f = built(spec, leaves, worker_id)
    run = work(worker_id) / f"drc_{spec.name}"
    t = time.time()
    marks = drc.markers(drc.run_drc(f["gds"], spec.name, run, mp=worker_cores()))
    print(f"DRC {spec.name}: {len(marks)} markers, {time.time() - t:.0f} s")
    assert not marks, sorted({m[0] for m in marks})


@pytest.mark.parametrize("channels,depth", SIZES, ids=[f"{c}x{d}" for c, d in SIZES])
def test_lvs_matches(channels, depth, leaves, worker_id):
    spec = Spec.make(channels, depth)
    f = built(spec, leaves, worker_id)
    ok, why = lvs.run_lvs(f["gds"], f["cdl"], spec.name, work(worker_id) / f"lvs_{spec.name}")
    assert ok, why


def test_lvs_catches_swapped_channel_pins(leaves, worker_id):
    """A CDL with the reset synchroniser's CLK and RST_B swapped must not match the layout."""
    spec = Spec.make(1, 2)
    f = built(spec, leaves, worker_id)
    bad = work(worker_id) / "bad_swap.cdl"
    bad.write_text(macro_text.swap_rstsync_clk_rst(f["cdl"].read_text()))
    assert bad.read_text() != f["cdl"].read_text()
    ok, why = lvs.run_lvs(f["gds"], bad, spec.name, work(worker_id) / "lvs_bad_swap")
    assert not ok, why


def models(spec: Spec) -> list[Path]:
    require("iverilog")
    paths = [ROOT / "cells" / c / f"{c}.v" for c in (spec.sync_cell, spec.rstsync_cell)]
    missing = [str(p) for p in paths if not p.is_file()]
    assert not missing, f"cell Verilog models missing: {', '.join(missing)}"
    return paths


SIM = [(1, 2, "low", 30000), (64, 2, "low", 2000), (64, 3, "low", 2000), (8, 2, "high", 4000)]


@pytest.mark.parametrize("channels,depth,reset,cycles", SIM, ids=[f"{c}x{d}{r[0]}" for c, d, r, _ in SIM])
def test_random_edges_match_model(channels, depth, reset, cycles, worker_id):
    spec = Spec.make(channels, depth, reset)
    wd = work(worker_id) / f"sim_{spec.name}"
    wd.mkdir(parents=True, exist_ok=True)
    wrapper = wd / f"{spec.name}.v"
    wrapper.write_text(views.verilog(spec, Leaves()))
    r = sim.run(spec, wrapper, models(spec), wd, cycles, seed=5)
    print(f"{spec.name}: {r.edges} edges, {r.checks} checks, {len(r.mismatches)} mismatches")
    assert r.edges >= 10_000 and r.checks >= 1000 and r.reset_checks >= 10
    assert not r.mismatches, r.mismatches[:5]


@pytest.mark.parametrize("fault", ["swapped_data", "late_release"])
def test_simulation_catches(fault, worker_id):
    spec = Spec.make(4, 2)
    wd = work(worker_id) / f"sim_fault_{fault}"
    wd.mkdir(parents=True, exist_ok=True)
    mods = models(spec)
    text = views.verilog(spec, Leaves())
    if fault == "swapped_data":
        text = macro_text.swap_data_bits(text)
    else:          # a 3-stage reset synchroniser where the wrapper expects 2: releases an edge late
        other, = models(Spec.make(4, 2, resetsync=3))[1:]
        mods[1] = wd / "late.v"
        mods[1].write_text(verilog_text.rstsync3_renamed(other.read_text(), spec.rstsync_cell))
    wrapper = wd / "w.v"
    wrapper.write_text(text)
    r = sim.run(spec, wrapper, mods, wd, 2000, seed=5)
    assert r.mismatches


# ------------------------------------------------------------------------------------ Liberty (ETM)

def standin_libs(spec: Spec, out: Path, drop: str = "") -> Path:
    """Stand-in leaf Liberty at typ, for the mechanism only: the kit's sg13g2_dfrbp_1 group renamed
    to the sync cell, and to the reset synchroniser with RESET_B/Q renamed RST_B/RST_SYNC_B.
    drop: a timing_type removed from the sync stand-in (a damaged leaf: the planted
    liberty_file.drop_timing_type)."""
    kit = (stdcell_dir() / "lib" / "sg13g2_stdcell_typ_1p20V_25C.lib").read_text()
    head, group = kit[:kit.index("  cell (")], cell_group(kit, "sg13g2_dfrbp_1")
    for cell, ren in ((spec.sync_cell, {}), (spec.rstsync_cell, {"RESET_B": "RST_B", "Q": "RST_SYNC_B"})):
        t = group.replace("sg13g2_dfrbp_1", cell)
        for a, b in ren.items():
            t = re.sub(rf"\b{a}\b", b, t)
        if drop and cell == spec.sync_cell:
            t = liberty_file.drop_timing_type(t, drop)
        lib = liberty.leaf_lib(cell, "typ", out)
        lib.parent.mkdir(parents=True, exist_ok=True)
        lib.write_text(re.sub(r"library\s*\(\w+\)", f"library ({cell})", head, count=1) + t + "\n}\n")
    return out


def etm_arcs(spec: Spec, cells_dir: Path, wd: Path, corner: str = "typ") -> dict[str, list[str]]:
    require("sta")
    wd.mkdir(parents=True, exist_ok=True)
    wrapper = wd / f"{spec.name}.v"
    wrapper.write_text(views.verilog(spec, Leaves()))
    return liberty.check(liberty.write(spec, wrapper, wd, corner, cells_dir), spec)


def expect_arcs(spec: Spec, arcs: dict[str, list[str]]) -> list[str]:
    """What a bank's model must hold: CLK->Q[i], setup and hold of D[i], recovery and removal of
    RST_B (through the reset synchroniser) and the asynchronous RST_B->Q[i] arc (clear for a
    reset-low bank, preset for reset-high); returns what is missing."""
    want = {"RST_B": {"recovery_rising", "removal_rising"}}
    for i in range(spec.channels):
        want[f"D[{i}]"] = {"setup_rising", "hold_rising"}
        want[f"Q[{i}]"] = {"rising_edge", "clear" if spec.reset == "low" else "preset"}
    return [f"{p}: {t}" for p, ts in want.items() for t in sorted(ts - set(arcs.get(p, [])))]


def test_liberty_etm_mechanism(worker_id):
    """OpenSTA ETM of a 4x2 bank on stand-in leaf Liberty: every port has its arcs."""
    spec = Spec.make(4, 2)
    wd = work(worker_id) / "etm_standin"
    arcs = etm_arcs(spec, standin_libs(spec, wd / "cells"), wd)
    assert not expect_arcs(spec, arcs), expect_arcs(spec, arcs)


def test_liberty_etm_catches_missing_leaf_arc(worker_id):
    spec = Spec.make(4, 2)
    wd = work(worker_id) / "etm_damaged"
    arcs = etm_arcs(spec, standin_libs(spec, wd / "cells", drop="setup_rising"), wd)
    assert "D[0]: setup_rising" in expect_arcs(spec, arcs)


def test_liberty_etm_catches_missing_clear_arc(worker_id):
    """A channel leaf without its RESET_B->Q clear arc: the model has no RST_B->Q arc."""
    spec = Spec.make(4, 2)
    wd = work(worker_id) / "etm_no_clear"
    arcs = etm_arcs(spec, standin_libs(spec, wd / "cells", drop="clear"), wd)
    assert "Q[0]: clear" in expect_arcs(spec, arcs)


def test_async_types_of_an_etm_arc():
    """OpenSTA writes the reset arcs as setup/hold and combinational; they become recovery/removal
    and clear (only Q falls) or preset (only Q rises); an arc with both edges is refused."""
    text = ('pin("RST_B") { timing() { related_pin : "CLK"; timing_type : setup_rising; } }\n'
            'pin("Q[0]") { timing() { related_pin : "RST_B"; timing_type : combinational;\n'
            '  cell_fall(t) { values("1"); } } timing() { related_pin : "CLK"; timing_type : rising_edge; } }\n')
    out = liberty.async_types(text, "RST_B")
    assert "recovery_rising" in out and "setup_rising" not in out
    assert "timing_type : clear;" in out and "positive_unate" in out and "rising_edge" in out
    assert "timing_type : preset;" in liberty.async_types(text.replace("cell_fall", "cell_rise"), "RST_B")
    with pytest.raises(liberty.LibertyError):
        liberty.async_types(liberty_file.both_edges_on_reset_arc(text), "RST_B")


@pytest.mark.parametrize("corner", ["typ", "slow", "fast"])
@pytest.mark.parametrize("reset", ["low", "high"])
def test_liberty_of_bank_from_leaf_liberty(corner, reset, worker_id):
    """The bank's ETM at each corner from our own leaf Liberty (cells/<leaf>/<leaf>__<corner>.lib)."""
    spec = Spec.make(4, 2, reset)
    arcs = etm_arcs(spec, liberty.CDL_DIR, work(worker_id) / f"etm_{corner}_{reset}", corner)
    assert not expect_arcs(spec, arcs), expect_arcs(spec, arcs)
