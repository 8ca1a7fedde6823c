"""reports/performance.md keeps the committed rows of cells a run did not characterise
(`irqsync.char.report.kept_rows`), and regenerates the rows of those it did."""
from __future__ import annotations

import pytest

from irqsync.char import report

TEXT = """# Performance

Every clocked cell at typ (clock-to-Q ...):

| cell | area (um²) | clk→Q rise / fall (ps) |
|---|---|---|
| irqsync_dff_x1 | 38.10 | 181.4 / 161.6 |
| irqsync_reqack_ack | 114.31 | 296.4 / 250.9 |
| irqsync_reqack_ack | 114.31 | 380.3 / 351.7 |
| irqsync_sync2r_x1 | 76.20 | 210.0 / 196.0 |

Every clocked cell at slow (clock-to-Q ...):

| cell | area (um²) | clk→Q rise / fall (ps) |
|---|---|---|
| irqsync_dff_x1 | 38.10 | 337.0 / 300.0 |
"""


def test_rows_of_cells_not_run_are_kept_and_run_cells_dropped():
    kept = report.kept_rows("Every clocked cell at typ ", {"irqsync_dff_x1"}, TEXT)
    assert [r.split("|")[1].strip() for r in kept] == ["irqsync_reqack_ack", "irqsync_reqack_ack", "irqsync_sync2r_x1"]
    assert "181.4" not in "".join(kept)


def test_only_the_named_corner_table_is_read():
    kept = report.kept_rows("Every clocked cell at slow ", set(), TEXT)
    assert kept == ["| irqsync_dff_x1 | 38.10 | 337.0 / 300.0 |"]


def test_a_missing_table_keeps_nothing():
    assert report.kept_rows("Every clocked cell at fast ", set(), TEXT) == []
    assert report.kept_rows("Every clocked cell at typ ", set(), "") == []


def test_fresh_and_kept_rows_merge_by_cell_name():
    kept = report.kept_rows("Every clocked cell at typ ", {"irqsync_dff_x1"}, TEXT)
    rows = report._merged({"irqsync_dff_x1": ["| irqsync_dff_x1 | 47.17 | 1 / 2 |"]}, kept)
    assert [r.split("|")[1].strip() for r in rows] == ["irqsync_dff_x1", "irqsync_reqack_ack",
                                                       "irqsync_reqack_ack", "irqsync_sync2r_x1"]
    assert rows[1] == "| irqsync_reqack_ack | 114.31 | 296.4 / 250.9 |"   # order within a cell kept


def _rec(corner: str, rise: float, fall: float) -> dict:
    worse = max(rise, fall)
    return {"cell": "irqsync_sync2r_x1", "corner": corner, "tau_probe": "q1", "stages": 2,
            "tau_rise": {"tau": rise}, "tau_fall": {"tau": fall}, "tau": worse, "T0": 3.1e-10,
            "mtbf": {"2": 1e20 * report.YEAR}}


@pytest.mark.parametrize("ratio,verdict", [(0.499, "(met)"), (0.501, "(missed)")])
def test_stage_tau_row_judges_the_target_on_each_side(ratio, verdict):
    """A stage tau just inside half the kit flop's passes, just past it misses; at fast no verdict."""
    kit = 82.2e-12
    row = report.stage_tau_row(_rec("typ", ratio * kit, 30e-12), kit)
    assert f"| {ratio:.3f} {verdict} |" in row and "| `q1` |" in row and "| 10^20.0 y |" in row
    assert "(m" not in report.stage_tau_row(_rec("fast", ratio * kit, 30e-12), kit)


def test_stage_tau_row_shows_both_edges_and_the_worse():
    row = report.stage_tau_row(_rec("typ", 40.0e-12, 42.0e-12), 84e-12)
    assert "| 40.0 / 42.0 | 42.0 |" in row and "| 0.500 (met) |" in row


QUANTITY = """### typ (1.20 V, 25 °C)

| quantity | irqsync_dff_x1 (Magic RC) | sg13g2_dfrbp_1 (Magic RC) | ratio ours/kit |
|---|---|---|---|
| tau, worse of D rise/fall (ps) | 47.4 | 82.2 | 0.577 |

### slow (1.08 V, 125 °C)

| quantity | irqsync_dff_x1 (Magic RC) | sg13g2_dfrbp_1 (Magic RC) | ratio ours/kit |
|---|---|---|---|
| tau, worse of D rise/fall (ps) | 90.0 | 151.7 | 0.593 |
"""


def test_the_kit_tau_is_read_from_its_column_and_corner():
    assert report.quantity(QUANTITY, "typ", "sg13g2_dfrbp_1", report.TAU_LABEL) == pytest.approx(82.2e-12)
    assert report.quantity(QUANTITY, "slow", "sg13g2_dfrbp_1", report.TAU_LABEL) == pytest.approx(151.7e-12)
    assert report.quantity(QUANTITY, "slow", "irqsync_dff_x1", report.TAU_LABEL) == pytest.approx(90.0e-12)
    assert report.quantity(QUANTITY, "fast", "sg13g2_dfrbp_1", report.TAU_LABEL) is None
    assert report.quantity(QUANTITY, "typ", "sg13g2_dfrbp_1", "T0 (s)") is None


def test_a_corner_section_not_run_is_kept_as_committed():
    kept = report.kept_block("### slow (", QUANTITY)
    assert kept[0].startswith("### slow (") and "| tau, worse of D rise/fall (ps) | 90.0 |" in kept[-1]
    assert report.kept_block("### fast (", QUANTITY) == []
