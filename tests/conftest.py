"""CI summary: after the run, one row per check (check, cells, passed, failed, seconds) and the plain
closing line `N passed, N failed`.  A check is a test function family (its name without the
parametrisation), named by its module; `cells` counts its distinct parameter ids.

Nothing is skipped or xfailed (issue 14): a skip or an xfail mark hides a check that did not run or
did not pass, so any skipped, xfailed or xpassed test, or a module skipped at collection, counts as
failed and makes the run exit non-zero. A missing tool is `require`'s one-line failure instead."""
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
_NOT_RUN: list[str] = []         # "nodeid: skipped|xfailed|xpassed", each one fails the run
_SKIPPED_MODULES = [0]           # modules skipped at collection: failed, though no test row holds them


def _not_run(report) -> str | None:
    """Why REPORT is a check that did not run or did not pass as written, or None."""
    if hasattr(report, "wasxfail"):              # an xfail mark, whatever the test did
        return "xfailed" if report.skipped else "xpassed"
    return "skipped" if report.skipped else None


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
        why = _not_run(report)
        if why:
            _NOT_RUN.append(f"{report.nodeid}: {why}")
        if report.passed and not why:
            row["passed"] += 1
        else:
            row["failed"] += 1


def pytest_collectreport(report):
    if report.skipped:
        _SKIPPED_MODULES[0] += 1
        _NOT_RUN.append(f"{report.nodeid or '(collection)'}: skipped at collection")


def pytest_sessionfinish(session, exitstatus):
    # the controller decides (xdist workers forward their reports to it); a run that failed
    # otherwise keeps its own status
    if _NOT_RUN and not hasattr(session.config, "workerinput") and exitstatus == pytest.ExitCode.OK:
        session.exitstatus = pytest.ExitCode.TESTS_FAILED


def pytest_terminal_summary(terminalreporter):
    if not _ROWS and not _NOT_RUN:
        return
    w = terminalreporter
    w.write_line("")
    w.write_line(f"{'check':58s} {'cells':>5s} {'passed':>6s} {'failed':>6s} {'seconds':>8s}")
    tp, tf = 0, _SKIPPED_MODULES[0]
    for key in sorted(_ROWS):
        r = _ROWS[key]
        ids = len(r["ids"] - {""}) or len(r["ids"])
        w.write_line(f"{key:58s} {ids:5d} {r['passed']:6d} {r['failed']:6d} {r['seconds']:8.1f}")
        tp, tf = tp + r["passed"], tf + r["failed"]
    for line in _NOT_RUN:
        w.write_line(f"not allowed (skip/xfail fails the run, tests/conftest.py): {line}")
    w.write_line(f"{tp} passed, {tf} failed")
