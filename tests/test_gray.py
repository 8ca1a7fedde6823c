"""Gray pointer synchroniser (issue 8, irqsync.macro.gray): bad input, the binary<->Gray Verilog
reference, an Icarus FIFO-pointer test across two unrelated random clocks (tests/cases/gray/tb_gray.v,
seeded, 10,000 increments: the synchronised pointer moves by 0 or 1 code step per destination
cycle, sees every increment once and ends equal to the source), and kit DRC / LVS of the 4-bit
macro. Each checker also runs on a damaged input that must fail."""
from __future__ import annotations

import re
import subprocess
import sys
from pathlib import Path

import pytest
from conftest import require, worker_cores
from test_macro import leaves  # noqa: F401  (fixture: fresh leaf GDS of the bank's cells)

from irqsync.macro import gray, views
from irqsync.macro.leaf import Leaves
from irqsync.paths import ROOT
from irqsync.verify import drc, lvs
from planted import macro_text

CASES = ROOT / "tests" / "cases" / "gray"
INCS = 10_000


def work(worker_id: str) -> Path:
    return ROOT / "build" / "test_gray" / worker_id


# ------------------------------------------------------------------------------------ bad input

@pytest.mark.parametrize("flag,value", [("--bits", "1"), ("--bits", "9"), ("--bits", "x"),
                                        ("--bits", "4.5"), ("--depth", "4"), ("--drive", "3")])
def test_bad_input_one_line_nothing_built(flag, value, worker_id):
    out = work(worker_id) / f"bad{flag}{value}"
    p = subprocess.run([sys.executable, "-m", "irqsync.macro.gray", flag, value, "--out", str(out)],
                       cwd=ROOT, capture_output=True, text=True)
    lines = p.stderr.strip().splitlines()
    assert p.returncode == 2 and len(lines) == 1 and "allowed" in lines[0], p.stderr
    assert not out.exists()


def test_make_gray_rejects_bad_bits():
    p = subprocess.run(["make", "-s", "gray", "BITS=9"], cwd=ROOT, capture_output=True, text=True)
    assert p.returncode != 0 and "allowed: 2..8" in p.stderr


def test_spec_names():
    assert gray.GraySpec.make(4).name == "irqsync_gray_4x2"
    s = gray.GraySpec.make("8", 3, 2)
    assert (s.name, s.bits, s.sync_cell, s.rstsync_cell) == ("irqsync_gray_8x3_x2", 8, "irqsync_sync3r_x2",
                                                             "irqsync_rstsync2_l")


# ------------------------------------------------------------------------------------ reference

def test_python_gray_one_bit_per_step():
    for n in range(2, 9):
        m = 1 << n
        codes = [gray.bin2gray(b) for b in range(m)]
        assert sorted(codes) == list(range(m))
        assert all(bin(codes[b] ^ codes[(b + 1) % m]).count("1") == 1 for b in range(m))
        assert all(gray.gray2bin(c) == b for b, c in enumerate(codes))


def run_vvp(work_dir: Path, sources: list[Path], defines=(), params=()) -> str:
    work_dir.mkdir(parents=True, exist_ok=True)
    cmd = [require("iverilog"), "-g2012", "-gspecify", "-o", str(work_dir / "a.vvp")] + \
        [f"-D{d}" for d in defines] + [f"-P{p}" for p in params] + [str(s) for s in sources]
    c = subprocess.run(cmd, capture_output=True, text=True)
    assert c.returncode == 0, c.stderr
    return subprocess.run([require("vvp"), "-n", str(work_dir / "a.vvp")], capture_output=True, text=True,
                          check=True).stdout


def ref_bench(n: int) -> str:
    return "\n".join([
        "module tb_ref;", f"\treg [{n - 1}:0] b; wire [{n - 1}:0] g, b2; integer k;",
        f"\tirqsync_bin2gray #({n}) u1 (.b(b), .g(g));", f"\tirqsync_gray2bin #({n}) u2 (.g(g), .b(b2));",
        f"\tinitial for (k = 0; k < {1 << n}; k = k + 1) begin b = k; #1 $display(\"%0d %0d %0d\", b, g, b2); end",
        "endmodule", ""])


@pytest.mark.parametrize("n", range(2, 9))
def test_verilog_reference_exhaustive(n, worker_id):
    wd = work(worker_id) / f"ref{n}"
    wd.mkdir(parents=True, exist_ok=True)
    (wd / "tb.v").write_text(ref_bench(n))
    rows = [tuple(map(int, ln.split())) for ln in run_vvp(wd, [wd / "tb.v", CASES / "gray_ref.v"]).split("\n")
            if ln.strip()]
    assert rows == [(b, gray.bin2gray(b), b) for b in range(1 << n)]


# ------------------------------------------------------------------------------------ pointer test

def models(spec: gray.GraySpec) -> list[Path]:
    return [ROOT / "cells" / c / f"{c}.v" for c in (spec.sync_cell, spec.rstsync_cell)]


def pointer_run(spec, worker_id, seed: int, binary: int = 0, damage=None) -> dict[str, int]:
    wd = work(worker_id) / f"ptr_{spec.name}_{seed}_{binary}_{damage is not None}"
    wd.mkdir(parents=True, exist_ok=True)
    text = views.verilog(spec, Leaves())
    wrapper = wd / f"{spec.name}.v"
    wrapper.write_text(damage(text) if damage else text)
    out = run_vvp(wd, [CASES / "tb_gray.v", CASES / "gray_ref.v", wrapper, *models(spec)],
                  [f"DUT={spec.name}"], [f"tb_gray.N={spec.bits}", f"tb_gray.SEED={seed}",
                                         f"tb_gray.INCS={INCS}", f"tb_gray.BINARY={binary}"])
    m = re.search(r"^RESULT (.*)$", out, re.M)
    assert m, out[-2000:]
    return {k: int(v) for k, v in (kv.split("=") for kv in m.group(1).split())}


POINTERS = [(4, 2, 1), (2, 3, 2), (8, 2, 3), (5, 3, 4)]


@pytest.mark.parametrize("bits,depth,seed", POINTERS, ids=[f"{b}x{d}" for b, d, _ in POINTERS])
def test_pointer_moves_at_most_one_step(bits, depth, seed, worker_id):
    r = pointer_run(gray.GraySpec.make(bits, depth), worker_id, seed)
    print(f"gray {bits}x{depth} seed {seed}: {r}")
    assert r["incs"] == INCS and r["checks"] >= 2 * INCS
    assert r["hits"] >= INCS // 10          # many increments land in the sampling aperture
    assert r["jumps"] == 0 and r["steps"] == INCS and r["final"] == 1


@pytest.mark.parametrize("fault", ["binary_pointer", "swapped_q"])
def test_pointer_check_catches(fault, worker_id):
    """A binary pointer through the same synchroniser, or a wrapper with two Q bits swapped, jumps."""
    spec = gray.GraySpec.make(4, 2)
    r = pointer_run(spec, worker_id, 1, binary=int(fault == "binary_pointer"),
                    damage=macro_text.swap_q_bits if fault == "swapped_q" else None)
    assert r["jumps"] > 0, r


# ------------------------------------------------------------------------------------ sign-off

@pytest.fixture(scope="module")
def gray4(leaves, worker_id):     # noqa: F811
    return gray.build(4, 2, out=work(worker_id) / "macro", leaves=leaves)


def test_drc_zero_4x2(gray4):
    spec = gray.GraySpec.make(4, 2)
    run = gray4["gds"].parent / f"drc_{spec.name}"
    marks = drc.markers(drc.run_drc(gray4["gds"], spec.name, run, mp=worker_cores()))
    assert not marks, sorted({m[0] for m in marks})


def test_lvs_matches_4x2(gray4, worker_id):
    spec = gray.GraySpec.make(4, 2)
    ok, why = lvs.run_lvs(gray4["gds"], gray4["cdl"], spec.name, work(worker_id) / f"lvs_{spec.name}")
    assert ok, why


def test_lvs_catches_swapped_bits_4x2(gray4, worker_id):
    spec = gray.GraySpec.make(4, 2)
    bad = work(worker_id) / "bad_swap.cdl"
    text = gray4["cdl"].read_text()
    bad.write_text(macro_text.swap_data_bits_cdl(text))
    assert bad.read_text() != text
    ok, why = lvs.run_lvs(gray4["gds"], bad, spec.name, work(worker_id) / "lvs_bad_swap")
    assert not ok, why
