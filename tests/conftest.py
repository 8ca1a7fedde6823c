"""CI summary: after the run, one row per check (check, cells, passed, failed, seconds) and the plain
closing line `N passed, N failed`.  A check is a test function family (its name without the
parametrisation), named by its module; `cells` counts its distinct parameter ids.

Nothing is skipped or xfailed (README): a skip or an xfail mark hides a check that did not run or
did not pass, so any skipped, xfailed or xpassed test, or a module skipped at collection, is turned
into a failure that says why (its report), and the run exits non-zero. A missing tool is `require`'s one-line failure instead."""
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
_NOT_RUN: list[str] = []         # "nodeid: skipped|xfailed|xpassed|skipped at collection"
_SKIPPED_MODULES = [0]           # modules skipped at collection: failed, though no test row holds them
NOT_ALLOWED = "not allowed (skip/xfail fails the run, tests/conftest.py)"


def _not_run(report) -> str | None:
    """Why REPORT is a check that did not run or did not pass as written, or None."""
    if hasattr(report, "wasxfail"):              # an xfail mark, whatever the test did
        return "xfailed" if report.skipped else "xpassed"
    return "skipped" if report.skipped else None


def _fail(report, line: str) -> None:
    """Turn REPORT into a failure that names why: the run's status and its summary follow from it,
    on the controller and on every xdist worker alike."""
    report.outcome = "failed"
    report.longrepr = f"{NOT_ALLOWED}: {line}"
    if hasattr(report, "wasxfail"):
        del report.wasxfail


def _refused(report) -> str | None:
    """The line of a report that _fail turned into a failure, or None."""
    text = str(report.longrepr or "")
    return text.removeprefix(f"{NOT_ALLOWED}: ") if text.startswith(NOT_ALLOWED) else None


def pytest_configure(config):
    # a module that skips itself at collection is a failed collection; the other tests still run
    config.option.continue_on_collection_errors = True


@pytest.hookimpl(hookwrapper=True)
def pytest_runtest_makereport(item, call):
    report = (yield).get_result()
    why = _not_run(report)
    if why:
        _fail(report, f"{report.nodeid}: {why}")


@pytest.hookimpl(hookwrapper=True)
def pytest_make_collect_report(collector):
    report = (yield).get_result()
    if report.skipped:
        _fail(report, f"{report.nodeid or '(collection)'}: skipped at collection")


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
        refused = _refused(report)
        if refused:
            _NOT_RUN.append(refused)
        row["passed" if report.passed else "failed"] += 1


def pytest_collectreport(report):
    refused = _refused(report)
    if refused:
        _SKIPPED_MODULES[0] += 1
        _NOT_RUN.append(refused)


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
        w.write_line(f"{NOT_ALLOWED}: {line}")
    w.write_line(f"{tp} passed, {tf} failed")
