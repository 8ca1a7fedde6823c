"""Deliberate test bugs in a copy of a report's text: the list of figures not yet met
(reports/not_met.md: a row removed, a value moved, a cell added to or dropped from a row, a row
for a cell that has no such figure, a row moved to another corner or figure), an OpenSTA path
report (a path started at a kit flop, no paths at all, a recovery check read as a launch), and an
independent-bench report (reports/xbench/: a verdict garbled or flipped, a row removed, a simulated
value moved, the Liberty hash made stale, the whole file emptied). The checks that read them must
fail on each (or, for a value moved just inside its limit, still pass).

Each function takes the report's TEXT and returns the damaged TEXT.

The tests apply them to copies (or to the text in memory); nothing in the product reads this file.
"""
from __future__ import annotations

import re

from irqsync import notmet


# ------------------------------------------------------------------ the not-met list
def _row(text: str, title: str) -> str:
    """The first line of TEXT that is a table row whose first column is TITLE."""
    return next(ln for ln in text.splitlines() if ln.startswith(f"| {title} |"))


def drop_line(text: str, line: str) -> str:
    """Deliberate test bug: the row LINE (with its newline) removed from the list; breaks the list
    (a figure still missed is no longer on it)."""
    return text.replace(line + "\n", "")


def drop_row(text: str, title: str) -> str:
    """Deliberate test bug: the row whose first column is TITLE removed; breaks the list (every
    cell that row named is no longer on it)."""
    return drop_line(text, _row(text, title))


def add_cell_to_row(text: str, title: str, cell: str) -> str:
    """Deliberate test bug: CELL added (in backquotes) to the cells of row TITLE, before its
    ' | layout |' column; breaks the list (it names a cell that meets the figure)."""
    row = _row(text, title)
    return text.replace(row, row.replace(" | layout |", f", `{cell}` | layout |", 1))


def drop_cell_from_row(text: str, title: str, cell: str) -> str:
    """Deliberate test bug: CELL (in backquotes) removed from the cells of row TITLE; breaks the
    list (a cell that misses the figure is no longer named)."""
    row = _row(text, title)
    return text.replace(row, row.replace(f"`{cell}`, ", "").replace(f", `{cell}`", ""))


def set_field(text: str, line: str, index: int, value: str) -> str:
    """Deliberate test bug: column INDEX of the row LINE set to VALUE (e.g. a measured or target
    clock-to-Q moved); past the tolerance it breaks the row's agreement with the Liberty."""
    cells = notmet.split_row(line)
    cells[index] = value
    return text.replace(line, "| " + " | ".join(cells) + " |")


def ghost_row(text: str, line: str, cell: str) -> str:
    """Deliberate test bug: a copy of the row LINE for CELL added after it; breaks the list when
    CELL has no such figure (e.g. irqsync_tap: no clock-to-Q)."""
    ghost = line.replace(f"| {notmet.split_row(line)[1]} |", f"| {cell} |")
    return text.replace(line, line + "\n" + ghost)


def other_corner(text: str, corner: str, other: str) -> str:
    """Deliberate test bug: every '| CORNER |' column written '| OTHER |'; breaks the listing of a
    miss at CORNER (the row now lists another corner's)."""
    return text.replace(f"| {corner} |", f"| {other} |")


def listed_as_clock_to_q(text: str) -> str:
    """Deliberate test bug: the figure 'independent bench' renamed 'clock-to-Q'; breaks the listing
    of an independent-bench miss (the row now lists another figure)."""
    return text.replace("independent bench", "clock-to-Q")


# ------------------------------------------------------------------ an OpenSTA path report
def startpoint_kit_flop(rpt: str) -> str:
    """Deliberate test bug: every path that starts at u_irqsync_dff_x1 made to start at a kit flop
    (src[3]$_DFF_PN0_); breaks the launch of our flop (no path starts at it)."""
    return re.sub(r"^Startpoint: u_irqsync_dff_x1 ", "Startpoint: src[3]$_DFF_PN0_ ", rpt, flags=re.M)


def no_paths(rpt: str) -> str:
    """Deliberate test bug: every slack line replaced by 'No paths found.'; breaks every path (no
    cell is timed)."""
    return re.sub(r"^.*slack.*$", "No paths found.", rpt, flags=re.M)


def recovery_as_launch(rpt: str) -> str:
    """Deliberate test bug: '== TO' sections made '== FROM' and our cells' Endpoint lines made
    Startpoint; breaks the reading of a recovery check, which is a capture and never a launch."""
    return rpt.replace("== TO", "== FROM").replace("Endpoint: u_irq", "Startpoint: u_irq")


# ------------------------------------------------------------------ an independent-bench report (reports/xbench/)
def _edit_row(text: str, label: str, fn) -> str:
    """TEXT with FN applied to the row of point LABEL, its lines joined with a final newline."""
    lines = text.splitlines()
    i = next(i for i, ln in enumerate(lines) if ln.startswith(f"| `{label}` |"))
    lines[i] = fn(lines[i])
    return "\n".join(lines) + "\n"


def garble_verdict(text: str) -> str:
    """Deliberate test bug: the first ' | OK |' written ' | O K |'; breaks that row's verdict."""
    return text.replace(" | OK |", " | O K |", 1)


def emptied(text: str) -> str:
    """Deliberate test bug: the report emptied; breaks every row."""
    return ""


def drop_point(text: str, label: str) -> str:
    """Deliberate test bug: the row of point LABEL removed; breaks the report's fixed list (a point
    missing)."""
    gone = f"| `{label}` |"
    return "\n".join(ln for ln in text.splitlines() if not ln.startswith(gone)) + "\n"


def set_simulated(text: str, label: str, value: str) -> str:
    """Deliberate test bug: the simulated value (4th column) of point LABEL's row written VALUE, its
    verdict left; past the limit it breaks the verdict (the judge says otherwise)."""
    return _edit_row(text, label, lambda ln: ln.split(" | ")[0] + " | " + " | ".join(
        [ln.split(" | ")[1], ln.split(" | ")[2], value] + ln.split(" | ")[4:]))


def verdict_fail(text: str, label: str) -> str:
    """Deliberate test bug: point LABEL's verdict written FAIL; breaks the not-met list's coverage
    unless the list names that miss."""
    return _edit_row(text, label, lambda ln: ln.replace(" | OK | ", " | FAIL | "))


def stale_hash(text: str) -> str:
    """Deliberate test bug: a 0 put at the start of the first sha256; breaks the report's tie to its
    Liberty (it reads as made for another file)."""
    return text.replace("sha256: `", "sha256: `0", 1)
