"""CI summary: after the run, one row per check (check, cells, passed, failed, seconds, CPU
seconds) and the plain closing line `N passed, N failed`.  A check is a test function family (its
name without the parametrisation), named by its module; `cells` counts its distinct parameter ids;
CPU seconds are the worker's own and its finished subprocesses' (ngspice, Magic, KLayout, ORFS).

The order: the longest work first (tests/cases/ci/seconds.tsv, seconds per test of a measured run,
written by `make ci-seconds`), each xdist group as one unit, so the checks that hold a worker
longest start at once and the short ones fill the end; a test marked `reads_parts` (it judges what
the part tests made: the bench's figures, the DRC sheet's parts, the block's steps) goes after
every other. The Makefile hands the units out in this order (`--dist loadgroup
--no-loadscope-reorder`). A test the file does not name counts 0 s.

Nothing is skipped or xfailed (README): a skip or an xfail mark hides a check that did not run or
did not pass, so any skipped, xfailed or xpassed test, or a module skipped at collection, is turned
into a failure that says why (its report), and the run exits non-zero. A missing tool is `require`'s one-line failure instead."""
from __future__ import annotations

import os
import resource
import shutil
from collections import defaultdict
from pathlib import Path

import pytest

from runstore import RunStore, run_root


def require(tool: str) -> str:
    """Path of a command the test needs. A missing tool is an error with one clear line, never a
    skip (.ci/run installs every tool it uses, or names what is missing)."""
    path = shutil.which(tool)
    if not path:
        pytest.fail(f"{tool} not found on PATH: the test needs it (see README, set-up)", pytrace=False)
    return path


def worker_cores() -> int:
    """The cores this worker may use: its share of the run's (the Makefile runs one worker per
    core), which a test tells every tool it starts (the DRC deck's processes and threads, ORFS)."""
    return max(1, len(os.sched_getaffinity(0)) // int(os.environ.get("PYTEST_XDIST_WORKER_COUNT", "1")))


@pytest.fixture(scope="module")
def store(tmp_path_factory) -> RunStore:
    """Results made once per run and shared by every worker (tests/runstore.py): extractions,
    the DRC sheet's parts, the independent bench's figures, the block's flow. A module's view of
    the run's one folder (the results live on disk, so every view serves the same ones)."""
    return RunStore(run_root(tmp_path_factory))


SECONDS = Path(__file__).parent / "cases" / "ci" / "seconds.tsv"


def read_seconds(text: str) -> dict[str, float]:
    """{test id: seconds} of a seconds.tsv text (`seconds<TAB>test id` a line, # comments); an
    unparsed line is an error, never a 0."""
    out = {}
    for n, line in enumerate(text.splitlines(), 1):
        if not line.strip() or line.startswith("#"):
            continue
        sec, sep, nodeid = line.partition("\t")
        try:
            out[nodeid] = float(sec)
        except ValueError:
            raise ValueError(f"seconds.tsv:{n}: not 'seconds<TAB>test id': {line!r}") from None
        if not sep or not nodeid:
            raise ValueError(f"seconds.tsv:{n}: not 'seconds<TAB>test id': {line!r}")
    return out


def unit_of(item) -> str:
    """The xdist unit an item is handed out in: its group (loadgroup), else itself."""
    m = item.get_closest_marker("xdist_group")
    return f"@{m.args[0] if m.args else m.kwargs.get('name')}" if m else item.nodeid


LONG_S = 10.0       # a unit of at least this many seconds moves ahead; shorter ones keep their place


def longest_first(items: list, seconds: dict[str, float]) -> list:
    """ITEMS with their units of LONG_S seconds or more first, most first, then the others in
    collection order (so a module's short tests stay together with its module-scoped fixtures),
    and last the units of tests marked reads_parts; every unit keeps its own order."""
    units: dict[str, list] = {}
    for it in items:
        units.setdefault(unit_of(it), []).append(it)
    weight = {u: sum(seconds.get(it.nodeid, 0.0) for it in its) for u, its in units.items()}
    last = {u for u, its in units.items() if any(it.get_closest_marker("reads_parts") for it in its)}
    order = sorted(units, key=lambda u: (u in last, -weight[u] if weight[u] >= LONG_S else 0.0))   # stable
    return [it for u in order for it in units[u]]


def pytest_collection_modifyitems(config, items):
    items[:] = longest_first(items, read_seconds(SECONDS.read_text()))


def _cpu() -> float:
    """CPU seconds of this process and its finished children."""
    own, kids = resource.getrusage(resource.RUSAGE_SELF), resource.getrusage(resource.RUSAGE_CHILDREN)
    return own.ru_utime + own.ru_stime + kids.ru_utime + kids.ru_stime


_ROWS: dict[str, dict] = defaultdict(lambda: {"ids": set(), "passed": 0, "failed": 0, "seconds": 0.0, "cpu": 0.0})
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


_CPU0 = pytest.StashKey[float]()
_CPU_TOTAL = pytest.StashKey[float]()


@pytest.hookimpl(hookwrapper=True)
def pytest_runtest_setup(item):
    item.stash[_CPU0] = _cpu()
    yield


@pytest.hookimpl(hookwrapper=True)
def pytest_runtest_call(item):
    item.stash[_CPU0] = _cpu()
    yield


@pytest.hookimpl(hookwrapper=True)
def pytest_runtest_teardown(item):
    item.stash[_CPU0] = _cpu()
    yield


def pytest_configure(config):
    config.addinivalue_line("markers", "reads_parts: judges results other tests' parts make (handed out last)")
    # a module that skips itself at collection is a failed collection; the other tests still run
    config.option.continue_on_collection_errors = True


@pytest.hookimpl(hookwrapper=True)
def pytest_runtest_makereport(item, call):
    cpu0 = item.stash.get(_CPU0, None)
    report = (yield).get_result()
    if cpu0 is not None:        # a phase's CPU rides on its report (xdist carries user_properties);
        cpu = round(_cpu() - cpu0, 3)       # the teardown's also the test's total (JUnit keeps that one)
        total = item.stash[_CPU_TOTAL] = item.stash.get(_CPU_TOTAL, 0.0) + cpu
        report.user_properties = [*report.user_properties, ("cpu_s", cpu)] + \
            ([("cpu_total_s", round(total, 3))] if call.when == "teardown" else [])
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
    row["cpu"] += sum(v for k, v in report.user_properties if k == "cpu_s")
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
    w.write_line(f"{'check':58s} {'cells':>5s} {'passed':>6s} {'failed':>6s} {'seconds':>8s} {'CPU s':>8s}")
    tp, tf = 0, _SKIPPED_MODULES[0]
    for key in sorted(_ROWS):
        r = _ROWS[key]
        ids = len(r["ids"] - {""}) or len(r["ids"])
        w.write_line(f"{key:58s} {ids:5d} {r['passed']:6d} {r['failed']:6d} {r['seconds']:8.1f} {r['cpu']:8.1f}")
        tp, tf = tp + r["passed"], tf + r["failed"]
    for line in _NOT_RUN:
        w.write_line(f"{NOT_ALLOWED}: {line}")
    w.write_line(f"{tp} passed, {tf} failed")
