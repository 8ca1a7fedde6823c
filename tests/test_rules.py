"""The kit reader: values flow from the kit files into derived geometry, bad files fail cleanly,
and the kit JSON agrees with PDKMaster's IHP SG13G2 technology.

A changed kit is a copy of the kit tree in tmp_path (tests/planted/kit_tree.py) that PDK_ROOT points
at (nothing from the kit is stored in the repo).
"""
from __future__ import annotations

import math
import os
import subprocess
import sys
from pathlib import Path

import pytest
from c4m.pdk import ihpsg13g2          # a dependency (pyproject.toml): imported, never skipped

from irqsync.kit import m2pitch, rules
from irqsync.paths import ROOT
from planted import kit_tree



RULES = "libs.tech/klayout/tech/drc/rule_decks/sg13g2_tech_default.json"
PYCELL = "libs.tech/klayout/python/sg13g2_pycell_lib/sg13g2_tech.json"


def point_at(monkeypatch, tmp_path, replace: dict) -> Path:
    """PDK_ROOT pointed at a kit copy with the files of REPLACE changed (tests/planted/kit_tree.py);
    the kit path of the first one is returned."""
    monkeypatch.setenv("PDK_ROOT", str(kit_tree.kit_copy(tmp_path, replace)))
    return rules.pdk_dir() / next(iter(replace))


def changed(monkeypatch, tmp_path, rel: str, table: str, key: str, fn) -> tuple:
    text, old, new = kit_tree.edited_json(rel, table, key, fn)
    point_at(monkeypatch, tmp_path, {rel: text})
    return old, new


# ------------------------------------------------------------------ (a) values flow into geometry

def test_changed_mn_b_changes_m2_pitch(tmp_path, monkeypatch):
    g = rules.grid()
    before = m2pitch.compute()
    old, new = changed(monkeypatch, tmp_path, RULES, "drc_rules", "Mn_b", lambda v: round(v + 4 * g, 6))
    assert rules.rule("Mn_b") == new != old
    after = m2pitch.compute()
    assert math.isclose(after.line_on_line - before.line_on_line, new - old, abs_tol=1e-9)
    assert math.isclose(after.line_on_line, rules.rule("Mn_a") + new, abs_tol=1e-9)


def test_changed_mn_c1_changes_via_pad_pitch(tmp_path, monkeypatch):
    """Mn_c1 lives only in the pycell JSON: changing it there moves the 'across' via-on-via pitch."""
    g = rules.grid()
    before = m2pitch.compute().case("via-on-via", "across").pitch
    old, new = changed(monkeypatch, tmp_path, PYCELL, "techParams", "Mn_c1", lambda v: round(float(v) + 2 * g, 6))
    after = m2pitch.compute().case("via-on-via", "across").pitch
    assert math.isclose(after - before, 2 * (new - float(old)), abs_tol=1e-9)


def test_m2pitch_rounds_up_to_grid(tmp_path, monkeypatch):
    g = rules.grid()
    changed(monkeypatch, tmp_path, RULES, "drc_rules", "Mn_b", lambda v: round(v + g / 5, 6))
    m = m2pitch.compute()
    for c in m.cases:
        assert c.pitch >= c.raw - 1e-9
        assert math.isclose(c.pitch / g, round(c.pitch / g), abs_tol=1e-6)
    assert m.line_on_line > rules.rule("Mn_a") + rules.rule("Mn_b")


def test_the_kit_is_read_from_pdk_root_only(tmp_path, monkeypatch):
    """The reader has no other way in: an unchanged copy gives the same values, a changed one its own."""
    g, space = rules.grid(), rules.rule("M1_b")
    point_at(monkeypatch, tmp_path, {"libs.tech/klayout/tech/sg13g2.lyp": rules.lyp_path().read_text()})
    assert rules.rule("M1_b") == space and rules.grid() == g
    assert str(rules.rules_json_path()).startswith(str(tmp_path))


# ---------------------------------------------------------------------- (b) bad files fail cleanly

def _one_line_kit_error(path: Path):
    with pytest.raises(rules.KitError) as e:
        rules.rule("M1_b")
    msg = str(e.value)
    assert "\n" not in msg
    assert str(path) in msg
    return msg


def test_missing_rule_file(tmp_path, monkeypatch):
    _one_line_kit_error(point_at(monkeypatch, tmp_path, {RULES: None}))


def test_malformed_rule_file(tmp_path, monkeypatch):
    text = rules.rules_json_path().read_text()
    _one_line_kit_error(point_at(monkeypatch, tmp_path, {RULES: text[: len(text) // 2]}))   # truncated


def test_no_pdk_root_is_one_error_line(monkeypatch):
    monkeypatch.delenv("PDK_ROOT")
    with pytest.raises(rules.KitError, match="PDK_ROOT is not set"):
        rules.rule("M1_b")


def test_facts_cli_missing_stdcell_dir(tmp_path):
    root = kit_tree.kit_copy(tmp_path, {"libs.ref/sg13g2_stdcell": None})
    missing = root / "ihp-sg13g2" / "libs.ref" / "sg13g2_stdcell"
    env = dict(os.environ, PDK_ROOT=str(root))
    r = subprocess.run([sys.executable, "-m", "irqsync.kit.facts"], cwd=ROOT, env=env,
                       capture_output=True, text=True)
    out = [ln for ln in (r.stdout + r.stderr).splitlines() if ln.strip()]
    assert r.returncode != 0
    assert "Traceback" not in r.stdout + r.stderr
    assert len(out) == 1, out
    assert out[0].startswith("error: ") and str(missing) in out[0], out


# ------------------------------------------------------------------ (c) agreement with PDKMaster

@pytest.fixture(scope="module")
def prims():
    return ihpsg13g2.tech.primitives


def _enc(e):
    """PDKMaster Enclosure -> (side, endcap) pair."""
    s = e.spec
    return (float(s), float(s)) if not isinstance(s, tuple) else tuple(float(v) for v in s)


# (primitive, attribute, kit rule); each attribute we take from PDKMaster's side, all present.
SCALARS = [
    ("Activ", "min_width", "Act_a"), ("Activ", "min_space", "Act_b"), ("Activ", "min_area", "Act_d"),
    ("GatPoly", "min_width", "Gat_a"), ("GatPoly", "min_space", "Gat_b"), ("GatPoly", "min_area", "Gat_e"),
    ("Cont", "width", "Cnt_a"), ("Cont", "min_space", "Cnt_b"),
    ("Metal1", "min_width", "M1_a"), ("Metal1", "min_space", "M1_b"), ("Metal1", "min_area", "M1_d"),
    ("Via1", "width", "V1_a"), ("Via1", "min_space", "V1_b"),
    ("Metal2", "min_width", "Mn_a"), ("Metal2", "min_space", "Mn_b"), ("Metal2", "min_area", "Mn_d"),
]


@pytest.mark.parametrize("prim,attr,key", SCALARS, ids=[f"{p}.{a}={k}" for p, a, k in SCALARS])
def test_pdkmaster_scalar(prims, prim, attr, key):
    assert math.isclose(float(getattr(prims[prim], attr)), rules.rule(key), abs_tol=1e-9)


# enclosures as (side, endcap): Via1 in Metal1 and Metal2, Cont in Metal1, Cont in Activ/GatPoly
ENCLOSURES = [
    ("Via1", "min_bottom_enclosure", 0, ("V1_c", "V1_c1")),
    ("Via1", "min_top_enclosure", 0, ("Mn_c", "Mn_c1")),
    ("Cont", "min_top_enclosure", 0, ("M1_c", "M1_c1")),
    ("Cont", "min_bottom_enclosure", 0, ("Cnt_c", "Cnt_c")),      # Activ enclosure of Cont
    ("Cont", "min_bottom_enclosure", 1, ("Cnt_d", "Cnt_d")),      # GatPoly enclosure of Cont
]


@pytest.mark.parametrize("prim,attr,i,keys", ENCLOSURES,
                         ids=[f"{p}.{a}[{i}]={'/'.join(k)}" for p, a, i, k in ENCLOSURES])
def test_pdkmaster_enclosure(prims, prim, attr, i, keys):
    got = _enc(getattr(prims[prim], attr)[i])
    want = tuple(rules.rule(k) for k in keys)
    assert all(math.isclose(a, b, abs_tol=1e-9) for a, b in zip(got, want)), (got, want)


def test_pdkmaster_cont_bottoms_are_activ_and_gatpoly(prims):
    assert [b.name for b in prims["Cont"].bottom] == ["Activ", "GatPoly"]


def test_pdkmaster_grid():
    assert math.isclose(ihpsg13g2.tech.grid, rules.grid(), abs_tol=1e-12)
