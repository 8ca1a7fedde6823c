"""CI summary: after the run, one row per check (check, cells, passed, failed, seconds) and the plain
closing line `N passed, N failed`.  A check is a test function family (its name without the
parametrisation), named by its module; `cells` counts its distinct parameter ids."""
from __future__ import annotations

import shutil
from collections import defaultdict

import pytest


def require(tool: str) -> str:
    """Path of a command the test needs. A missing tool is an error with one clear line, never a
    skip (.ci/run installs every tool it uses, or names what is missing)."""
    path = shutil.which(tool)
    if not path:
        pytest.fail(f"{tool} not found on PATH: the test needs it (see README, set-up)", pytrace=False)
    return path

_ROWS: dict[str, dict] = defaultdict(lambda: {"ids": set(), "passed": 0, "failed": 0, "seconds": 0.0})


def _check(nodeid: str) -> tuple[str, str]:
    path, _, name = nodeid.partition("::")
    func, _, param = name.partition("[")
    module = path.rsplit("/", 1)[-1].removeprefix("test_").removesuffix(".py")
    return f"{module}: {func.removeprefix('test_')}", param.rstrip("]")


def pytest_runtest_logreport(report):
    key, param = _check(report.nodeid)
    row = _ROWS[key]
    row["seconds"] += report.duration
    if report.when == "call" or (report.when == "setup" and not report.passed):
        row["ids"].add(param)
        if report.passed:
            row["passed"] += 1
        elif report.failed:
            row["failed"] += 1


def pytest_terminal_summary(terminalreporter):
    if not _ROWS:
        return
    w = terminalreporter
    w.write_line("")
    w.write_line(f"{'check':58s} {'cells':>5s} {'passed':>6s} {'failed':>6s} {'seconds':>8s}")
    tp = tf = 0
    for key in sorted(_ROWS):
        r = _ROWS[key]
        ids = len(r["ids"] - {""}) or len(r["ids"])
        w.write_line(f"{key:58s} {ids:5d} {r['passed']:6d} {r['failed']:6d} {r['seconds']:8.1f}")
        tp, tf = tp + r["passed"], tf + r["failed"]
    w.write_line(f"{tp} passed, {tf} failed")
