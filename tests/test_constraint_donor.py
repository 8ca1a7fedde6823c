"""An _x2 cell takes its x1's bisected constraint tables (irqsync.char.run.constraint_donor) only
where its CDL is the x1's plus devices on Q; a redrawn x1, an extra device elsewhere, a CDL that is
missing or does not hold the subckt give no donor (the x2 then measures its own tables)."""
from __future__ import annotations

import shutil

import pytest

from irqsync.char import run as R
from irqsync.paths import ROOT
from planted import cdl_text

CASES = ROOT / "tests" / "cases" / "donor"


@pytest.fixture
def cdls(tmp_path, monkeypatch):
    """Copies of the demo pair in tmp_path, read through run.cdl_path."""
    for f in CASES.glob("*.cdl"):
        shutil.copy(f, tmp_path / f.name)
    monkeypatch.setattr(R, "cdl_path", lambda c: tmp_path / f"{c}.cdl")
    return tmp_path


def _damage(path, recipe):
    """Apply the planted RECIPE (tests/planted/cdl_text.py) to the copy at PATH."""
    text = path.read_text()
    damaged = recipe(text)
    assert damaged != text
    path.write_text(damaged)


def test_the_pair_as_drawn_donates(cdls):
    assert R.constraint_donor("irqsync_demo_x2") == "irqsync_demo_x1"
    assert R.constraint_donor("irqsync_demo_x1") is None


def test_an_extra_device_off_q_refuses(cdls):
    _damage(cdls / "irqsync_demo_x2.cdl", cdl_text.device_off_q)
    assert R.constraint_donor("irqsync_demo_x2") is None


def test_an_x1_device_the_x2_lacks_refuses(cdls):
    _damage(cdls / "irqsync_demo_x1.cdl", cdl_text.widen_500n)
    assert R.constraint_donor("irqsync_demo_x2") is None


@pytest.mark.parametrize("cell", ["irqsync_demo_x1", "irqsync_demo_x2"])
@pytest.mark.parametrize("damage", ["missing", "garbled"])
def test_a_missing_or_garbled_cdl_gives_none(cdls, damage, cell):
    p = cdls / f"{cell}.cdl"
    if damage == "missing":
        p.unlink()
    else:
        p.write_text(cdl_text.not_a_netlist(p.read_text()))
    assert R.constraint_donor("irqsync_demo_x2") is None


def test_the_library_pairs():
    """dff_x2 takes dff_x1's tables (the same Metal1-only stage); sync2r_x2 (in-cell Metal2) no longer
    takes the redrawn sync2r_x1's."""
    assert R.constraint_donor("irqsync_dff_x2") == "irqsync_dff_x1"
    assert R.constraint_donor("irqsync_sync2r_x2") is None
