"""Extraction, characterisation helpers and the Liberty views (the CI-time part; `make char` is the
full characterisation).

- every built cell (and the kit's sg13g2_dfrbp_1) extracts with Magic into a subckt whose ports
  are the cell's pins;
- OpenSTA reads every committed Liberty with no warning, and finds the cell in it;
- (every arc re-simulated against the committed Liberty at fixed points: test_resim.py);
- the tau fit, the search and the MTBF formula on inputs with known answers.
"""
from __future__ import annotations

import math
import re
import subprocess
from pathlib import Path

import numpy as np
import pytest

from irqsync.char import measure as M
from irqsync.char.bench import ASYNC_PINS, CORNERS, LIB_CORNER, stages
from irqsync.char.run import flop_cells
from irqsync import extract as pex
from irqsync.cdl import read_cdl, subckt
from irqsync.paths import ROOT
import runstore
from irqsync.views.liberty import PULSE_FUNCTION

LIBS = sorted((ROOT / "cells").glob("*/*__*.lib"))


def cdl_pins(name: str) -> set[str]:
    p = ROOT / "cells" / name / f"{name}.cdl"
    return set(subckt(p.read_text(), name)[0])


@pytest.fixture(scope="module")
def extracted(store):
    """Every built cell and the kit flop, from the run's one extraction of each."""
    cells = pex.built_cells() + [pex.KIT_REF]
    assert "irqsync_dff_x1" in cells, "run `make cells` first"
    return {c: runstore.extracted(store, c) for c in cells}


def test_every_cell_extracts_with_its_pins(extracted):
    for name, path in extracted.items():
        m = re.search(rf"^\.subckt\s+{name}\s+(.*)$", path.read_text(), re.M | re.I)
        assert m, f"{name}: no .subckt in {path}"
        ports = set(m.group(1).split())
        if name.startswith("irqsync_"):
            assert ports == cdl_pins(name), f"{name}: extracted ports {ports} vs CDL pins"
        else:
            assert ports == {"CLK", "D", "RESET_B", "Q", "Q_N", "VDD", "VSS"}


def test_flop_extraction_has_parasitics(extracted):
    text = extracted["irqsync_dff_x1"].read_text()
    cdl = ROOT / "cells" / "irqsync_dff_x1" / "irqsync_dff_x1.cdl"
    assert len(re.findall(r"^X\S*\s.*sg13_lv_[np]mos", text, re.M)) == len(read_cdl(cdl, "irqsync_dff_x1"))
    assert re.search(r"^R", text, re.M) and re.search(r"^C", text, re.M)


@pytest.mark.parametrize("lib", LIBS, ids=[p.name for p in LIBS])
def test_opensta_reads_liberty_without_warning(lib, tmp_path):
    cell = lib.name.split("__")[0]
    tcl = tmp_path / "read.tcl"
    tcl.write_text(f"read_liberty {lib}\nputs \"FOUND [get_name [get_lib_cells */{cell}]]\"\n")
    r = subprocess.run(["sta", "-no_init", "-exit", str(tcl)], capture_output=True, text=True, timeout=120)
    log = r.stdout + r.stderr
    assert r.returncode == 0, log
    assert not re.search(r"warning|error", log, re.I), log
    assert f"FOUND {cell}" in log


def clocked_libs() -> list[Path]:
    return [p for p in LIBS if p.name.split("__")[0] in flop_cells()]


def test_every_clocked_cell_has_a_liberty_at_every_corner():
    missing = [f"{c} {k}" for c in flop_cells() for k in CORNERS
               if not (ROOT / "cells" / c / f"{c}__{LIB_CORNER[k]}.lib").exists()]
    assert not missing, f"not characterised: {missing}"


@pytest.mark.parametrize("lib", clocked_libs(), ids=[p.name for p in clocked_libs()])
def test_clocked_liberty_has_ff_constraints_caps_power_leakage(lib):
    """The groups STA and power analysis need, against the cell's own pins (from its CDL)."""
    text = lib.read_text()
    cell = lib.name.split("__")[0]
    pins = cdl_pins(cell) - {"VDD", "VSS"}
    n = stages(cell)
    assert len(re.findall(r"^\s*ff \(IQ\d+, IQN\d+\) \{", text, re.M)) == n
    assert len(re.findall(r'next_state : "[^"]+";', text)) == n
    assert len(re.findall(r'clocked_on : "CLK";', text)) == n
    async_pin = next((p for p in ASYNC_PINS if p in pins), None)
    if async_pin:
        kind, active = ASYNC_PINS[async_pin]
        want = f'{kind} : "{"" if active else "!"}{async_pin}";'
        assert text.count(want) == n, f"{cell}: expected {want} in every ff group"
        a = text[text.index(f"pin ({async_pin})"):]
        a = a[:a.index("\n    }")]
        for check in ("recovery_rising", "removal_rising"):
            assert f"timing_type : {check};" in a, f"{cell}: no {check} on {async_pin}"
        assert f'related_pin : "{async_pin}"' in text and f"timing_type : {kind};" in text
    for pin in pins:
        block = text[text.index(f"pin ({pin})"):]
        if 'direction : "input"' in block[:200]:
            assert re.search(r"capacitance : [0-9.eE+-]+;", block[:300]), f"{cell}: {pin} has no capacitance"
    assert "timing_type : setup_rising;" in text or "D" not in pins
    assert "timing_type : rising_edge;" in text
    assert "internal_power ()" in text and "rise_power (scalar)" in text
    leak = float(re.search(r"^\s*cell_leakage_power : ([0-9.eE+-]+);", text, re.M).group(1))
    assert leak > 0, f"{cell}: leakage {leak}"


def test_every_characterised_corner_has_a_liberty():
    assert LIBS, "no Liberty committed"
    for name in ("irqsync_dff_x1", "irqsync_tap", "irqsync_tiehi", "irqsync_tielo", "irqsync_fill_1"):
        assert (ROOT / "cells" / name / f"{name}__typ_1p20V_25C.lib").exists(), name


def test_tau_fit_recovers_known_tau_and_stops_at_the_bend():
    offs = np.logspace(-16, -10, 13)
    tau, a = 40e-12, 100e-12
    cq = a - tau * np.log(offs)
    cq[-3:] = cq[-4]                         # settled: clock-to-Q stops growing past 1e-11 s
    f = M.fit_tau(offs, cq)
    assert f["tau"] == pytest.approx(tau, rel=1e-6)
    assert f["n_fit"] == 10 and f["resid_max"] < 1e-15
    assert f["T0"] == pytest.approx(2 * math.exp(a / tau), rel=1e-6)


def test_search_brackets_the_threshold():
    lo, hi = M.search(lambda x: x >= 0.123, 0.0, 1.0, 1e-6, k=3)
    assert lo < 0.123 <= hi and hi - lo <= 1e-6
    with pytest.raises(RuntimeError):
        M.search(lambda x: True, 0.0, 1.0, 1e-3)


def test_mtbf_grows_with_stages_by_the_resolution_time():
    tau, T0, t_su, t_cq = 40e-12, 1e-10, 50e-12, 200e-12
    m2, m3 = (M.mtbf(tau, T0, n, t_su, t_cq) for n in (2, 3))
    T = 1 / M.F_CLK
    assert m2 == pytest.approx(math.exp((T - t_su) / tau) / (T0 * M.F_CLK * M.F_DATA))
    assert m3 / m2 == pytest.approx(math.exp((T - t_su - t_cq) / tau))


def test_corners_match_the_kit_liberty_names():
    assert {k: v[1:] for k, v in CORNERS.items()} == {"typ": (1.2, 25.0), "slow": (1.08, 125.0),
                                                        "fast": (1.32, -40.0)}


@pytest.mark.parametrize("cell", sorted(PULSE_FUNCTION))
def test_pulse_output_function_matches_the_verilog_gate(cell):
    """The Liberty's P function is the Verilog model's output primitive over its stages."""
    v = (ROOT / "cells" / cell / f"{cell}.v").read_text()
    inverted = {w: f"!IQ{k}" for w, k in re.findall(r"not \((\w+), q\[(\d)\]\);", v)}
    gate, args = re.search(r"^\s*(xor|and) \(P, ([^)]*)\);", v, re.M).groups()
    terms = [inverted.get(a.strip()) or re.sub(r"q\[(\d)\]", r"IQ\1", a.strip()) for a in args.split(",")]
    assert PULSE_FUNCTION[cell] == "(" + {"xor": "^", "and": "&"}[gate].join(terms) + ")"
