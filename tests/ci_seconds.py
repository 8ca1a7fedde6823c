"""Seconds per test from runs' JUnit XML, for the order the test run hands work out in
(tests/conftest.py, longest first): `seconds<TAB>test id`, longest first, every test of at least
MIN_S seconds (the CPU seconds the run recorded per phase, else its wall seconds). Of several files
the later one's value of a test wins (a run of some tests alone after a whole run).

    python tests/ci_seconds.py build/test-junit.xml [more.xml ...] > tests/cases/ci/seconds.tsv
"""
from __future__ import annotations

import sys
import xml.etree.ElementTree as ET

MIN_S = 1.0


def nodeid(case) -> str:
    """tests.test_x + test_y[p] -> tests/test_x.py::test_y[p]"""
    return case.get("classname").replace(".", "/") + ".py::" + case.get("name")


def seconds(case) -> float:
    """The test's CPU seconds (setup, call and teardown, tests/conftest.py), else its wall time."""
    cpu = [float(p.get("value")) for p in case.iter("property") if p.get("name") == "cpu_total_s"]
    return cpu[0] if cpu else float(case.get("time") or 0.0)


def main(argv=None) -> int:
    argv = sys.argv[1:] if argv is None else argv
    if not argv:
        print("usage: python tests/ci_seconds.py JUNIT.xml [JUNIT.xml ...]", file=sys.stderr)
        return 2
    per: dict[str, float] = {}
    for path in argv:
        try:
            cases = list(ET.parse(path).getroot().iter("testcase"))
        except (OSError, ET.ParseError) as e:
            print(f"error: {path}: {e}", file=sys.stderr)
            return 1
        if not cases:
            print(f"error: {path}: no testcase", file=sys.stderr)
            return 1
        per.update((nodeid(c), seconds(c)) for c in cases)
    rows = sorted(((s, n) for n, s in per.items()), key=lambda r: (-r[0], r[1]))
    print(f"# seconds per test (CPU where recorded) of {' '.join(argv)}; tests under {MIN_S} s left out")
    for s, n in rows:
        if s >= MIN_S:
            print(f"{s:.1f}\t{n}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
