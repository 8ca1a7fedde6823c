"""The four-phase req/ack handshake synchroniser pair (issue 8): irqsync_reqack_req / _ack.

* their Verilog models against the cycle model of irqsync.char.function (seeded random vectors,
  the async clear asserted with the clock running and stopped), and a damaged model must fail;
* the full handshake across two unrelated random clocks in Icarus (tests/cases/reqack/tb_reqack.v):
  thousands of handshakes, four-phase order of REQ/ACK, every word delivered once and in order, held
  while in flight, VALID one cycle per handshake; a broken sender and a level VALID must fail;
* the schematic functional check with two pins swapped must fail (the undamaged cells run in
  test_function.py, on the CDL and on the extraction, like every logic cell);
* the Liberty at typ/slow/fast: one cell group joining both arcs, with the functions of the model.
Kit DRC / LVS / XOR, grid and pin access run in test_signoff / test_grid / test_access for every cell.
"""
from __future__ import annotations

import random
import re
import subprocess
from pathlib import Path

import pytest
from conftest import require

from irqsync.char import bench as B
from irqsync.char import function as fn
from irqsync.paths import ROOT
from irqsync.views import datasheet
from irqsync.views.liberty import lib_path
from planted import cdl_text, verilog_text

CELLS = ("irqsync_reqack_req", "irqsync_reqack_ack")
TB = ROOT / "tests" / "cases" / "reqack" / "tb_reqack.v"


def model(cell: str) -> Path:
    return ROOT / "cells" / cell / f"{cell}.v"


def compile_run(sources: list[Path], work: Path, params=()) -> str:
    work.mkdir(parents=True, exist_ok=True)
    c = subprocess.run([require("iverilog"), "-g2012", "-gspecify", "-o", str(work / "a.vvp"),
                        *[f"-P{p}" for p in params], *map(str, sources)], capture_output=True, text=True)
    assert c.returncode == 0, c.stderr
    return subprocess.run([require("vvp"), "-n", str(work / "a.vvp")], capture_output=True, text=True, check=True,
                          timeout=300).stdout


# ------------------------------------------------------------------------ Verilog vs cycle model

def random_rows(cell: str, n: int = 800) -> list[fn.Row]:
    m = fn.model_for(cell)
    rnd = random.Random(cell)
    pin, active, _ = m.force
    vals = {p: 0 for p in m.inputs}
    vals[pin] = active
    rows = []
    for k in range(n):
        vals = dict(vals)
        for p in m.inputs:
            if p != pin and rnd.random() < 0.4:
                vals[p] ^= 1
        if k > 3 and rnd.random() < 0.06:
            vals[pin] ^= 1
        rows.append(fn.Row(int(k < 3 or rnd.random() < 0.85), "L", vals))
    return rows


def vector_bench(cell: str, rows: list[fn.Row]) -> str:
    m = fn.model_for(cell)
    outs = list(m.outputs)
    # inputs start x: the first row's clear (RESET_B = 0) is then an edge the model sees
    lines = ["`timescale 1ns/10ps", "module tb;", "\treg CLK = 0;", *[f"\treg {p};" for p in m.inputs],
             *[f"\twire {p};" for p in outs],
             f"\t{cell} dut (.CLK(CLK), {', '.join(f'.{p}({p})' for p in m.inputs + outs)});",
             "\tinitial begin"]
    for r in rows:
        lines.append("\t\t" + " ".join(f"{p} = {v};" for p, v in r.values.items()) + " #1;")
        lines.append(f"\t\t$display(\"A {' '.join(['%b'] * len(outs))}\", {', '.join(outs)});")
        if r.clk:
            lines.append("\t\t#1 CLK = 1; #1 CLK = 0;")
    lines += ["\t\t$finish;", "\tend", "endmodule", ""]
    return "\n".join(lines)


def model_mismatches(cell: str, vfile: Path, rows, work: Path) -> list[str]:
    (work / "tb.v").parent.mkdir(parents=True, exist_ok=True)
    (work / "tb.v").write_text(vector_bench(cell, rows))
    got = [ln.split()[1:] for ln in compile_run([work / "tb.v", vfile], work).splitlines() if ln.startswith("A ")]
    want = fn.model_for(cell).run(rows)
    assert len(got) == len(want)
    return [f"row {k} {p}: model {g}, expected {e[p]}" for k, (g, e) in enumerate(zip(got, want))
            for p, g in zip(e, g) if e[p] is not None and g != str(e[p])]


@pytest.mark.parametrize("cell", CELLS)
def test_verilog_model_matches_cycle_model(cell, tmp_path):
    rows = random_rows(cell)
    want = fn.model_for(cell).run(rows)
    assert {(p, v) for e in want for p, v in e.items() if v is not None} == \
        {(p, v) for p in fn.model_for(cell).outputs for v in (0, 1)}
    assert model_mismatches(cell, model(cell), rows, tmp_path) == []


# the planted damage of each model (tests/planted/verilog_text.py)
DAMAGE = {"irqsync_reqack_req": verilog_text.req_ack_send_swapped,
          "irqsync_reqack_ack": verilog_text.level_valid}


@pytest.mark.parametrize("cell", CELLS)
def test_verilog_check_catches_damaged_model(cell, tmp_path):
    text = model(cell).read_text()
    damaged = DAMAGE[cell](text)
    assert damaged != text
    bad = tmp_path / f"{cell}.v"
    bad.write_text(damaged)
    assert model_mismatches(cell, bad, random_rows(cell), tmp_path / "run")


def test_model_pins_match_cdl_and_lef():
    from irqsync.cdl import pininfo
    for cell in CELLS:
        ports = dict(datasheet.verilog_ports(model(cell).read_text()))
        info = pininfo((ROOT / "cells" / cell / f"{cell}.cdl").read_text(), cell)
        assert ports == {p: {"I": "input", "O": "output"}[d] for p, d in info.items() if p not in ("VDD", "VSS")}
        attrs = datasheet.lef_pin_attrs((ROOT / "cells" / cell / f"{cell}.lef").read_text())
        assert {p: a["DIRECTION"].lower() for p, a in attrs.items() if a.get("USE") == "SIGNAL"} == ports


# ------------------------------------------------------------------------ the handshake

def handshake(work: Path, seed: int, n: int, badsend: int = 0, ack_model: Path | None = None) -> dict:
    out = compile_run([TB, model(CELLS[0]), ack_model or model(CELLS[1])], work,
                      [f"tb_reqack.SEED={seed}", f"tb_reqack.HANDSHAKES={n}", f"tb_reqack.BADSEND={badsend}"])
    m = re.search(r"^RESULT (.*)$", out, re.M)
    assert m and "timeout" not in m.group(1), out[-2000:]
    return {k: int(v) for k, v in (kv.split("=") for kv in m.group(1).split())}


@pytest.mark.parametrize("seed", [1, 2, 3])
def test_four_phase_handshake_across_random_clocks(seed, tmp_path):
    r = handshake(tmp_path, seed, 5000)
    print(f"seed {seed}: {r}")
    assert r["sent"] == r["got"] == 5000
    assert r["hits"] >= 1000                  # many REQ/ACK changes land in the sampling aperture
    assert (r["order_err"], r["data_err"], r["valid_err"], r["x_err"]) == (0, 0, 0, 0)


def test_handshake_check_catches_broken_sender(tmp_path):
    r = handshake(tmp_path, 1, 500, badsend=1)
    assert r["order_err"] > 0 and r["data_err"] > 0, r


def test_handshake_check_catches_level_valid(tmp_path):
    bad = tmp_path / "irqsync_reqack_ack.v"
    bad.write_text(DAMAGE["irqsync_reqack_ack"](model(CELLS[1]).read_text()))
    r = handshake(tmp_path / "run", 1, 500, ack_model=bad)
    assert r["valid_err"] > 0 and r["data_err"] > 0, r


# ------------------------------------------------------------------------ schematic fault

@pytest.mark.parametrize("cell,a,b", [("irqsync_reqack_req", "SEND", "ACK"), ("irqsync_reqack_ack", "REQ", "CLK")])
def test_function_catches_swapped_pins(cell, a, b, tmp_path):
    cdl = ROOT / "cells" / cell / f"{cell}.cdl"
    bad = tmp_path / f"{cell}.cdl"
    bad.write_text(cdl_text.swap_nets(cdl.read_text(), a, b, devices="M"))
    assert fn.check(str(bad), cell, cell, "typ").mismatches


# ------------------------------------------------------------------------ Liberty

FUNCTIONS = {"irqsync_reqack_req": {"ACK_S": "IQ2", "REQ": "IQ3"},
             "irqsync_reqack_ack": {"ACK": "IQ3", "VALID": "(IQ2&!IQ3)"}}


@pytest.mark.parametrize("corner", list(B.LIB_CORNER))
@pytest.mark.parametrize("cell", CELLS)
def test_liberty_joins_the_arcs(cell, corner):
    lib = lib_path(cell, corner)
    assert lib.is_file(), f"{lib.name} missing: python -m irqsync.char --cells {cell}, then python -m irqsync.views.liberty"
    text = lib.read_text()
    funcs = dict(re.findall(r"pin \((\w+)\) \{\s*direction : \"output\";\s*function : \"([^\"]+)\"", text))
    assert funcs == FUNCTIONS[cell]
    ins = re.findall(r"pin \((\w+)\) \{\s*direction : \"input\"", text)
    assert sorted(ins) == sorted(p for p, d in datasheet.verilog_ports(model(cell).read_text()) if d == "input")
    for a in B.ARCS[cell]:      # each output has its clock arc and its clear arc
        body = re.search(rf"pin \({a.out}\) \{{(.*?)\n    \}}", text, re.S).group(1)
        assert "timing_type : rising_edge;" in body and "timing_type : clear;" in body
