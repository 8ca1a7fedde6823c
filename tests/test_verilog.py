"""Verilog models (Icarus Verilog -gspecify), SDF back-annotation, the datasheet generator and the library
merge. tests/test_models.py runs every model in Icarus (plain and -gspecify) and Verilator too.

The sequential models are checked against an independent cycle-accurate reference written here
from the agreed circuits (README, Cells): a seeded random vector run per cell, compared at every
step before the clock (only an asynchronous input can have moved the output) and after it. A damaged
copy of a model (in tmp) must fail the same check.
"""
from __future__ import annotations

import json
import random
import re
import shutil
import subprocess
import zlib
from dataclasses import dataclass
from pathlib import Path

import pytest

from conftest import require

from irqsync.cdl import pininfo, read_cdl
from irqsync.kit import rules
from irqsync.paths import ROOT
from irqsync.views import datasheet, merge
from planted import liberty_file, verilog_text

CELLS = ROOT / "cells"
BENCH = ROOT / "tests" / "cases" / "verilog"
# iverilog parses $setuphold/$recrem/$width but does not run them; this is its only message for them
TIMING_CHECK_NOTE = "Timing checks are not supported"


# --- reference model -----------------------------------------------------------------------------

@dataclass(frozen=True)
class Chain:
    """A chain of rising-edge stages; stage 1 takes `data` (a pin or a constant 0/1)."""
    stages: int
    data: str | int
    async_pin: str | None = None
    active: int = 0          # level of async_pin that forces every stage
    force: int = 0           # the value it forces
    out: str = "last"        # last stage | "xor23" (togglesync) | "rise23" (redge)


def _and(a, b):
    return 0 if 0 in (a, b) else ("x" if "x" in (a, b) else 1)


def _not(a):
    return "x" if a == "x" else 1 - a


def output(spec: Chain, q: list) -> object:
    if spec.out == "xor23":
        return "x" if "x" in (q[1], q[2]) else q[1] ^ q[2]
    if spec.out == "rise23":
        return _and(q[1], _not(q[2]))
    return q[-1]


def reference(spec: Chain, steps: list[tuple[dict[str, int], int]]) -> list[str]:
    """Expected 'A v' / 'B v' lines of tb_vectors.v; every stage powers up unknown."""
    q, out = ["x"] * spec.stages, []
    for ins, pulse in steps:
        forced = spec.async_pin is not None and ins[spec.async_pin] == spec.active
        if forced:
            q = [spec.force] * spec.stages
        out.append(f"A {output(spec, q)}")
        if pulse and not forced:
            d = ins[spec.data] if isinstance(spec.data, str) else spec.data
            q = [d] + q[:-1]
        out.append(f"B {output(spec, q)}")
    return out


SPECS = {"irqsync_togglesync": Chain(3, "T", "RESET_B", out="xor23"),
         "irqsync_redge": Chain(3, "D", "RESET_B", out="rise23")}
for _x in (1, 2):
    SPECS[f"irqsync_dff_x{_x}"] = Chain(1, "D")
    for _n in (2, 3):
        SPECS[f"irqsync_sync{_n}r_x{_x}"] = Chain(_n, "D", "RESET_B", 0, 0)
        SPECS[f"irqsync_sync{_n}s_x{_x}"] = Chain(_n, "D", "SET_B", 0, 1)
SPECS["irqsync_sync3r_x1_dh"] = SPECS["irqsync_sync3r_x1"]      # double height, same circuit
for _n in (2, 3):
    SPECS[f"irqsync_rstsync{_n}_l"] = Chain(_n, 1, "RST_B", 0, 0)
    SPECS[f"irqsync_rstsync{_n}_h"] = Chain(_n, 0, "RST", 1, 1)
CONSTANT = {"irqsync_tiehi": ("L_HI", "1"), "irqsync_tielo": ("L_LO", "0")}
EMPTY = ["irqsync_tap"] + [f"irqsync_fill_{w}" for w in (1, 2, 4, 8)]
MULTI = ["irqsync_reqack_req", "irqsync_reqack_ack"]      # two outputs each: tests/test_reqack.py
ALL = sorted(list(SPECS) + list(CONSTANT) + EMPTY + MULTI)


# --- simulation ----------------------------------------------------------------------------------

def model(cell: str) -> Path:
    return CELLS / cell / f"{cell}.v"


def data_inputs(vfile: Path) -> list[str]:
    """The model's inputs other than CLK, in port order (they go on tb in[0], in[1])."""
    return [p for p, d in datasheet.verilog_ports(vfile.read_text()) if d == "input" and p != "CLK"]


def compile_sim(sources: list[Path], out: Path, incdir: Path | None = None) -> subprocess.CompletedProcess:
    cmd = [require("iverilog"), "-g2012", "-gspecify", "-o", str(out)] + (["-I", str(incdir)] if incdir else [])
    return subprocess.run(cmd + [str(s) for s in sources], capture_output=True, text=True, timeout=60)


def unexpected_messages(stderr: str) -> list[str]:
    return [ln for ln in stderr.splitlines() if ln.strip() and TIMING_CHECK_NOTE not in ln]


def simulate(vfile: Path, steps: list[tuple[dict[str, int], int]], work: Path) -> list[str]:
    """Run tb_vectors.v on one model; returns its 'A v' / 'B v' lines."""
    ports = datasheet.verilog_ports(vfile.read_text())
    cell = re.search(r"^\s*module\s+(\w+)", vfile.read_text(), re.M).group(1)
    ins = data_inputs(vfile)
    outp = next(p for p, d in ports if d == "output")
    conns = [".CLK(clk)"] + [f".{p}(in[{i}])" for i, p in enumerate(ins)] + [f".{outp}(out)"]
    (work / "hook.vh").write_text(f"{cell} dut ({', '.join(conns)});\n")
    (work / "vectors.txt").write_text("".join(
        f"{''.join(str(s[p]) for p in reversed(ins)).rjust(2, '0')} {pulse}\n" for s, pulse in steps))
    r = compile_sim([BENCH / "tb_vectors.v", vfile], work / "sim.vvp", work)
    assert r.returncode == 0 and not unexpected_messages(r.stderr), r.stderr
    run = subprocess.run([require("vvp"), "-n", str(work / "sim.vvp"), f"+vectors={work / 'vectors.txt'}"],
                         capture_output=True, text=True, timeout=120)
    assert run.returncode == 0, run.stderr
    return [ln.strip() for ln in run.stdout.splitlines() if ln[:2] in ("A ", "B ")]


def random_steps(cell: str, spec: Chain, vfile: Path, n: int = 600) -> list[tuple[dict[str, int], int]]:
    """Seeded per cell: the async pin flips now and then (often with no clock pulse in that
    step), the data input at random, a clock pulse in most steps."""
    rng = random.Random(zlib.crc32(cell.encode()))
    ins = {p: 0 for p in data_inputs(vfile)}
    if spec.async_pin:
        ins[spec.async_pin] = spec.active
    steps = []
    for _ in range(n):
        ins = dict(ins)
        if spec.async_pin and rng.random() < 0.08:
            ins[spec.async_pin] ^= 1
        if isinstance(spec.data, str) and rng.random() < 0.5:
            ins[spec.data] ^= 1
        steps.append((ins, int(rng.random() < 0.75)))
    return steps


def mismatches(vfile: Path, spec: Chain, steps, work: Path) -> list[str]:
    got, want = simulate(vfile, steps, work), reference(spec, steps)
    assert len(got) == len(want) == 2 * len(steps), (len(got), len(want))
    return [f"step {i // 2} {w[0]}: model {g[2:]}, expected {w[2:]}"
            for i, (g, w) in enumerate(zip(got, want)) if g != w]


# --- models --------------------------------------------------------------------------------------

def test_every_cell_has_a_model():
    assert [c for c in ALL if not model(c).is_file()] == []


@pytest.mark.parametrize("cell", ALL)
def test_model_compiles_with_specify(cell, tmp_path):
    """Compiles under -gspecify (specify blocks elaborated); the only diagnostics allowed are
    iverilog's note that it does not execute timing checks."""
    r = compile_sim([model(cell)], tmp_path / "m.vvp")
    assert r.returncode == 0 and not unexpected_messages(r.stderr), r.stderr
    text = model(cell).read_text()
    assert re.search(rf"^module {cell}\b", text, re.M) and "`celldefine" in text
    # the time unit: `timescale for every simulator but Verilator (which keeps it past `resetall),
    # undone at the end so the files read after this one keep theirs (test_models.py runs both)
    assert "`ifndef VERILATOR\n`timescale 1ns/10ps\n`endif\n" in text and text.endswith("`resetall\n")


@pytest.mark.parametrize("cell", sorted(SPECS))
def test_specify_block_has_the_arcs_and_checks(cell):
    """What SDF annotates: the clock-to-output path, the async path, setup/hold on the data pin,
    recovery/removal and pulse widths, each with a notifier. The flops take CLK and the data pin
    from $setuphold's delayed signals (CLK raw without a data pin) and the async pin raw: Verilator
    leaves the delayed signals of $recrem undriven (test_models.py shows the failure)."""
    spec, text = SPECS[cell], model(cell).read_text()
    body = re.search(r"specify(.*?)endspecify", text, re.S).group(1)
    assert re.search(r"\(posedge CLK => \(\w+ [+-]?: ", body)
    assert re.search(r"\$width \(posedge CLK,.*notifier", body) and re.search(r"\$width \(negedge CLK,", body)
    if isinstance(spec.data, str):
        for edge in ("posedge", "negedge"):
            assert re.search(rf"\$setuphold \(posedge CLK, {edge} {spec.data},.*notifier\w*, , , "
                             rf"delayed_CLK, delayed_{spec.data}\)", body)
    if spec.async_pin:
        a = spec.async_pin
        assert_edge, release = ("negedge", "posedge") if spec.active == 0 else ("posedge", "negedge")
        assert re.search(rf"\({assert_edge} {a} => \(\w+ : 1'b[01]\)\)", body)
        assert re.search(rf"\$recrem \({release} {a}, posedge CLK, [^,]+, [^,]+, notifier\w*\);", body)
        assert re.search(rf"\$width \({assert_edge} {a},", body)
        clk = "delayed_CLK" if isinstance(spec.data, str) else "CLK"
        assert re.search(rf"^\talways @\(posedge {clk} or {assert_edge} {a}\)$", text, re.M)
        assert f"delayed_{a}" not in text


@pytest.mark.parametrize("cell", ALL)
def test_model_pins_match_cdl_and_lef(cell):
    """Same pins and directions as the CDL's *.PININFO (less the supplies, which the kit's models
    leave out too) and the LEF."""
    ports = dict(datasheet.verilog_ports(model(cell).read_text()))
    cdl, lef = CELLS / cell / f"{cell}.cdl", CELLS / cell / f"{cell}.lef"
    assert cdl.is_file() and lef.is_file(), f"{cell}: CDL or LEF missing"
    info = pininfo(cdl.read_text(), cell)
    want = {p: {"I": "input", "O": "output"}[d] for p, d in info.items() if p not in ("VDD", "VSS")}
    assert ports == want
    attrs = datasheet.lef_pin_attrs(lef.read_text())
    assert {p: a["DIRECTION"].lower() for p, a in attrs.items() if a.get("USE") == "SIGNAL"} == ports


@pytest.mark.parametrize("cell", sorted(SPECS))
def test_model_matches_reference_on_random_vectors(cell, tmp_path):
    spec = SPECS[cell]
    steps = random_steps(cell, spec, model(cell))
    assert mismatches(model(cell), spec, steps, tmp_path) == []
    want = reference(spec, steps)
    if spec.async_pin:      # the run did assert the async pin without a clock and moved the output
        moved = [i for i in range(1, len(steps)) if steps[i][0][spec.async_pin] == spec.active
                 and steps[i - 1][0][spec.async_pin] != spec.active and want[2 * i] != want[2 * i - 1]]
        assert len(moved) >= 3, moved
    if spec.out != "last":  # and produced pulses
        assert sum(w == "B 1" for w in want) >= 5


def _hold(ins: dict, n: int, pulse: int = 1) -> list:
    return [(dict(ins), pulse)] * n


# Directed runs with their expected output written out from the circuit (they check the reference too):
# (cell, steps, expected B values of the steps, expected A values or None)
def _directed():
    cases = []
    for n in (2, 3):
        late = ["0"] * (n - 1) + ["1", "1"]           # released on the n-th edge after release
        cases.append((f"irqsync_rstsync{n}_l", [({"RST_B": 0}, 0)] + _hold({"RST_B": 1}, n + 1) + [({"RST_B": 0}, 0)],
                      ["0"] + late + ["0"], ["0"] + ["0"] * n + ["1", "0"]))
        cases.append((f"irqsync_rstsync{n}_h", [({"RST": 1}, 0)] + _hold({"RST": 0}, n + 1) + [({"RST": 1}, 0)],
                      ["1"] + [str(1 - int(v)) for v in late] + ["1"], ["1"] + ["1"] * n + ["0", "1"]))
        for x in (1, 2):
            cases.append((f"irqsync_sync{n}r_x{x}", [({"D": 1, "RESET_B": 0}, 1)] + _hold({"D": 1, "RESET_B": 1}, n + 1)
                          + [({"D": 1, "RESET_B": 0}, 0)], ["0"] + late + ["0"], None))
            cases.append((f"irqsync_sync{n}s_x{x}", [({"D": 0, "SET_B": 0}, 1)] + _hold({"D": 0, "SET_B": 1}, n + 1)
                          + [({"D": 0, "SET_B": 0}, 0)], ["1"] + [str(1 - int(v)) for v in late] + ["1"], None))
    one_pulse = ["0", "1", "0", "0", "0"]                # P high for exactly one clock
    cases.append(("irqsync_togglesync", [({"RESET_B": 0, "T": 0}, 0)] + _hold({"RESET_B": 1, "T": 1}, 5)
                  + _hold({"RESET_B": 1, "T": 0}, 5), ["0"] + one_pulse + one_pulse, None))
    cases.append(("irqsync_redge", [({"RESET_B": 0, "D": 0}, 0)] + _hold({"RESET_B": 1, "D": 1}, 5)
                  + _hold({"RESET_B": 1, "D": 0}, 5), ["0"] + one_pulse + ["0"] * 5, None))
    for x in (1, 2):
        cases.append((f"irqsync_dff_x{x}", [({"D": 1}, 0), ({"D": 1}, 1), ({"D": 0}, 0), ({"D": 0}, 1)],
                      ["x", "1", "1", "0"], None))
    return cases


@pytest.mark.parametrize("cell,steps,want_b,want_a", _directed(), ids=[c[0] for c in _directed()])
def test_directed_sequence(cell, steps, want_b, want_a, tmp_path):
    """rstsync: asserts with no clock, releases on the 2nd/3rd edge; sync: clears/presets with no
    clock, passes D after N edges; togglesync/redge: one-clock pulse."""
    got = simulate(model(cell), steps, tmp_path)
    assert [g[2:] for g in got[1::2]] == want_b
    if want_a is not None:
        assert [g[2:] for g in got[0::2]] == want_a
    assert got == reference(SPECS[cell], steps)


@pytest.mark.parametrize("cell", sorted(CONSTANT))
def test_tie_levels(cell, tmp_path):
    pin, level = CONSTANT[cell]
    (tmp_path / "tb.v").write_text(f"module tb; wire y; {cell} u(.{pin}(y));\n"
                                   f"initial #1 $display(\"Y %b\", y); endmodule\n")
    r = compile_sim([tmp_path / "tb.v", model(cell)], tmp_path / "t.vvp")
    assert r.returncode == 0, r.stderr
    out = subprocess.run([require("vvp"), "-n", str(tmp_path / "t.vvp")], capture_output=True, text=True).stdout
    assert f"Y {level}" in out


# Deliberately wrong copies: (cell, the planted damage in tests/planted/verilog_text.py, which
# replaces one site of the model and raises ValueError unless it is there exactly once, what is wrong)
FAULTS = [
    ("irqsync_sync2r_x1", verilog_text.reset_sets, "reset sets instead of clearing"),
    ("irqsync_rstsync2_l", verilog_text.releases_early, "releases one edge early"),
    ("irqsync_togglesync", verilog_text.pulse_early, "pulse one clock early"),
    ("irqsync_redge", verilog_text.level_not_edge, "level instead of edge"),
    ("irqsync_dff_x1", verilog_text.falling_edge_flop, "falling-edge flop"),
    ("irqsync_sync3s_x2", verilog_text.set_only_synchronous, "set only synchronous"),
]


@pytest.mark.parametrize("cell,damage,why", FAULTS, ids=[f[2] for f in FAULTS])
def test_check_catches_a_wrong_model(cell, damage, why, tmp_path):
    text = model(cell).read_text()
    damaged = damage(text)
    assert damaged != text, f"damage site not found in {cell}"
    broken = tmp_path / "model" / f"{cell}.v"
    broken.parent.mkdir()
    broken.write_text(damaged)
    steps = random_steps(cell, SPECS[cell], model(cell))
    assert mismatches(model(cell), SPECS[cell], steps, tmp_path) == []
    assert mismatches(broken, SPECS[cell], steps, tmp_path) != [], why


SDF = """(DELAYFILE
 (SDFVERSION "3.0")
 (DESIGN "tb_sdf")
 (TIMESCALE 1ns)
 (CELL (CELLTYPE "irqsync_sync2r_x1") (INSTANCE dut)
  (DELAY (ABSOLUTE
   (IOPATH (posedge CLK) Q (0.31:0.31:0.31) (0.29:0.29:0.29))
   (IOPATH (negedge RESET_B) Q (0.19:0.19:0.19) (0.19:0.19:0.19))))
  (TIMINGCHECK
   (SETUPHOLD (posedge D) (posedge CLK) (0.05) (0.02))
   (SETUPHOLD (negedge D) (posedge CLK) (0.05) (0.02))
   (RECREM (posedge RESET_B) (posedge CLK) (0.07) (0.03))
   (WIDTH (posedge CLK) (0.1))
   (WIDTH (negedge RESET_B) (0.1))))
)
"""


def test_sdf_back_annotation(tmp_path):
    """iverilog's $sdf_annotate sets the specify paths' delays: 0 ps without the SDF, the SDF's
    310 ps (CLK->Q rise) and 190 ps (RESET_B->Q fall) with it, and no SDF error. iverilog does
    not execute timing checks: it reads the TIMINGCHECK entries with a warning and ignores them."""
    r = compile_sim([BENCH / "tb_sdf.v", model("irqsync_sync2r_x1")], tmp_path / "s.vvp")
    assert r.returncode == 0 and not unexpected_messages(r.stderr), r.stderr
    sdf = tmp_path / "sync2r.sdf"
    sdf.write_text(SDF)

    def delays(*args):
        run = subprocess.run([require("vvp"), "-n", str(tmp_path / "s.vvp"), *args], capture_output=True, text=True, timeout=60)
        assert run.returncode == 0 and "SDF ERROR" not in run.stdout + run.stderr, run.stdout + run.stderr
        return dict(re.findall(r"^(\w+) (\d+)$", run.stdout, re.M))

    assert delays() == {"CLK_Q_RISE": "0", "RESETB_Q_FALL": "0"}
    assert delays(f"+sdf={sdf}") == {"CLK_Q_RISE": "310", "RESETB_Q_FALL": "190"}


# --- datasheet -----------------------------------------------------------------------------------

def _cell_copy(tmp_path: Path, cell: str = "irqsync_dff_x1") -> Path:
    d = tmp_path / "cells" / cell
    d.mkdir(parents=True)
    for ext in ("v", "lef", "cdl"):
        if (CELLS / cell / f"{cell}.{ext}").is_file():
            shutil.copy(CELLS / cell / f"{cell}.{ext}", d)
    return d


def _fixture_lib(cell: str) -> str:
    return (BENCH / "fixture_typ.lib").read_text().replace("CELLNAME", cell)


def test_datasheet_without_characterisation_says_so(tmp_path):
    d = _cell_copy(tmp_path)
    page = datasheet.page(d.name, d.parent, tmp_path / "nochar", tmp_path / "none.md")
    assert page.count("Not yet characterised") == 2
    assert "Q <= D at posedge CLK" in page and "| CLK | INPUT | SIGNAL | input |" in page
    devs = read_cdl(d / f"{d.name}.cdl", d.name)
    n = sum(m.endswith("nmos") for m, *_ in devs)
    assert f"{len(devs)} transistors ({n} NMOS, {len(devs) - n} PMOS)" in page
    assert "CDL header: PMOS/NMOS ratio" in page           # the header's own statement, quoted
    w = float(re.search(r"SIZE ([\d.]+) BY", (d / f"{d.name}.lef").read_text()).group(1))
    assert f"{w:.3f} x 3.780 um" in page and f"{round(w / rules.site().width)} sites" in page
    assert not (d / f"{d.name}.png").exists()


def test_datasheet_reads_liberty_json_and_report(tmp_path):
    """Figures appear exactly as in the (test-input) Liberty, JSON and report; the plot is small."""
    d = _cell_copy(tmp_path)
    (d / f"{d.name}__typ_1p20V_25C.lib").write_text(_fixture_lib(d.name))
    char = tmp_path / "char"
    char.mkdir()
    offs = [10 ** (-16 + k / 2) for k in range(8)]
    rec = {"tau": 3.21e-11, "r2": 0.999, "offsets": offs, "clkq": [4e-10 - 3.21e-11 * k for k in range(8)]}
    (char / "typ.json").write_text(json.dumps({"irqsync_dff_x1": {"tau_rise": rec},
                                               "sg13g2_dfrbp_1": {"tau_rise": dict(rec, tau=6.5e-11)}}))
    perf = tmp_path / "performance.md"
    perf.write_text("# x\n\n| cell | tau (ps) |\n|---|---|\n| irqsync_dff_x1 | 32.1 |\n| sg13g2_dfrbp_1 | 65 |\n")
    page = datasheet.page(d.name, d.parent, char, perf)
    assert "0.1111, 0.1222" in page and "setup_rising" in page and "Leakage (cell_leakage_power): 1.2345" in page
    assert "| CLK | input | 0.00111 |" in page
    assert "tau = 3.21e-11" in page and "6.5e-11" not in page      # the kit flop's record is not ours
    assert "| irqsync_dff_x1 | 32.1 |" in page and "sg13g2_dfrbp_1 | 65" not in page
    png = d / f"{d.name}.png"
    assert png.read_bytes()[:4] == b"\x89PNG" and png.stat().st_size < 50_000
    assert "Not yet characterised" not in page


def test_tau_records_by_folder(tmp_path):
    """A record without a cell name belongs to the cell whose name is in its path under build/char."""
    for cell, tau in (("irqsync_dff_x1", 1.5e-11), ("irqsync_dff_x2", 2.5e-11)):
        (tmp_path / cell).mkdir()
        (tmp_path / cell / "typ.json").write_text(json.dumps({"tau_rise": {"tau": tau}}))
    assert datasheet.tau_records("irqsync_dff_x1", tmp_path) == [("irqsync_dff_x1/typ.json[tau_rise]", {"tau": 1.5e-11})]


# --- merge ---------------------------------------------------------------------------------------

def _two_cells(tmp_path: Path) -> Path:
    for cell in ("irqsync_dff_x1", "irqsync_tiehi"):
        d = _cell_copy(tmp_path, cell)
        (d / f"{cell}__typ_1p20V_25C.lib").write_text(_fixture_lib(cell).replace("DATE", cell))
    return tmp_path / "cells"


def test_merge_liberty_one_library_group(tmp_path):
    cells = _two_cells(tmp_path)
    text = merge.merged(cells)["irqsync__typ_1p20V_25C.lib"]
    assert len(re.findall(r"^library \(", text, re.M)) == 1
    assert re.findall(r"^\s*cell \((\w+)\)", text, re.M) == ["irqsync_dff_x1", "irqsync_tiehi"]
    assert text.count("lu_table_template (tmpl_2x2)") == 1 and text.count("nom_voltage") == 1
    lib = tmp_path / "m.lib"       # OpenSTA reads the merged library without a warning
    lib.write_text(text)
    (tmp_path / "r.tcl").write_text(f"read_liberty {lib}\nputs [llength [get_lib_cells */*]]\n")
    r = subprocess.run([require("sta"), "-no_init", "-exit", str(tmp_path / "r.tcl")],
                       capture_output=True, text=True, timeout=60)
    assert "Warning" not in r.stdout + r.stderr and "Error" not in r.stdout + r.stderr, r.stdout + r.stderr
    assert r.stdout.strip().splitlines()[-1] == "2"


def test_merge_liberty_header_conflict_is_an_error(tmp_path):
    cells = _two_cells(tmp_path)
    f = cells / "irqsync_tiehi" / "irqsync_tiehi__typ_1p20V_25C.lib"
    f.write_text(liberty_file.other_nom_voltage(f.read_text()))
    with pytest.raises(merge.MergeError, match="nom_voltage"):
        merge.merged(cells)


def test_merge_places_big_files_outside_git(tmp_path):
    lib, build = tmp_path / "lib", tmp_path / "build"
    assert merge.place("a.lib", "x" * 100, lib, build) == lib / "a.lib"
    assert merge.place("a.lib", "x" * (merge.LIMIT + 1), lib, build) == build / "a.lib"
    assert not (lib / "a.lib").exists()


@pytest.mark.parametrize("damage", ["no_resetall", "timescale_seen_by_verilator"])
def test_merge_refuses_a_model_that_sets_later_files_time_unit(damage, tmp_path):
    """tests/test_models.py shows what each of these does to a bench read after the library."""
    d = _cell_copy(tmp_path)
    v = d / f"{d.name}.v"
    text = v.read_text()
    assert merge.merged(d.parent)["irqsync.v"]
    v.write_text(verilog_text.no_resetall(text) if damage == "no_resetall" else
                 verilog_text.timescale_seen_by_verilator(text))
    assert v.read_text() != text
    with pytest.raises(merge.MergeError, match="time unit"):
        merge.merged(d.parent)


def test_merged_views_of_the_repository(tmp_path):
    """Every per-cell view merges; each merged file has one entry per cell view; a committed merged
    file equals the regenerated one (else run make lib)."""
    out = merge.merged()
    assert out["irqsync.v"].count("\nmodule ") == len(merge.views("v")) == len(ALL)
    assert out["irqsync.lef"].count("\nMACRO ") == len(merge.views("lef"))
    for name, text in out.items():
        committed = merge.LIB / name
        if committed.is_file():
            assert len(text.encode()) <= merge.LIMIT and committed.read_text() == text, f"lib/{name} stale: make lib"
    v = tmp_path / "irqsync.v"
    v.write_text(out["irqsync.v"])
    r = compile_sim([v], tmp_path / "all.vvp")
    assert r.returncode == 0 and not unexpected_messages(r.stderr), r.stderr
