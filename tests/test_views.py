"""The committed per-cell LEF equals the one regenerated from the freshly built layout."""
from __future__ import annotations

import pytest

from irqsync.cells import registry
from irqsync.paths import ROOT
from irqsync.views import lef
from planted import lef_text



@pytest.mark.parametrize("cell", sorted(registry()))
def test_lef_matches_layout(cell, tmp_path):
    gds = tmp_path / f"{cell}.gds"
    registry()[cell]().write(str(gds))
    committed = ROOT / "cells" / cell / f"{cell}.lef"
    assert committed.is_file(), f"{committed} missing: run make lef"
    cdl = (ROOT / "cells" / cell / f"{cell}.cdl").read_text()
    assert lef.macro(gds, cdl) == committed.read_text(), f"{cell}: committed LEF is stale (make lef)"


def test_lef_pin_moved_off_its_shape_is_caught(tmp_path):
    """Damage: a LEF pin rectangle moved off the layout's pin shape fails the LEF-versus-layout
    check; the undamaged LEF passes it."""
    cell = "irqsync_tiehi"
    gds = tmp_path / f"{cell}.gds"
    registry()[cell]().write(str(gds))
    good = (ROOT / "cells" / cell / f"{cell}.lef").read_text()
    assert lef.check_against_layout(good, gds) == []
    fails = lef.check_against_layout(lef_text.move_pin_rect(good, "L_HI", 0.48), gds)
    assert any(f.startswith("pin L_HI: LEF RECT") for f in fails), fails


@pytest.mark.parametrize("cell", sorted(registry()))
def test_lef_pins_on_layout(cell, tmp_path):
    gds = tmp_path / f"{cell}.gds"
    registry()[cell]().write(str(gds))
    assert lef.check_against_layout((ROOT / "cells" / cell / f"{cell}.lef").read_text(), gds) == []
