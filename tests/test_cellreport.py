"""reports/cells.md: the ratio and kit-pairing rules, and that the committed report is current."""
from irqsync.views import cellreport as cr


def test_pn_ratio_pairs_same_gate_and_drain():
    devs = [("n", "y", "a", 0.5), ("p", "y", "a", 0.75),      # inverter: 1.5
            ("n", "z", "b", 0.4), ("p", "z", "b", 0.8),       # inverter: 2.0
            ("n", "m", "cn", 0.5), ("p", "m", "cp", 0.75)]     # TG: split gate, not a pair
    assert cr.pn_ratio(devs) == 1.75
    assert cr.pn_ratio([("n", "y", "a", 0.5)]) is None


def test_kit_nearest():
    assert cr.kit_nearest("irqsync_sync3r_x2") == ("sg13g2_dfrbp_1", 3)
    assert cr.kit_nearest("irqsync_rstsync2_l") == ("sg13g2_dfrbp_1", 2)
    assert cr.kit_nearest("irqsync_dff_x1") == ("sg13g2_dfrbp_1", 1)
    assert cr.kit_nearest("irqsync_fill_4") == ("sg13g2_fill_4", 1)


def test_report_is_current():
    """The committed report equals what the current LEFs and CDLs give (run `make reports`)."""
    assert cr.REPORT.read_text() == cr.make_text()
