"""reports/performance.md keeps the committed rows of cells a run did not characterise
(`irqsync.char.report.kept_rows`), and regenerates the rows of those it did."""
from __future__ import annotations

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
