"""The list of figures not yet met (reports/not_met.md, issue 14): its clock-to-Q rows agree with the
committed Liberty and the kit's, and the check fails on a damaged list; CI prints the list last and
keeps the tests' exit status; a skip or an xfail fails a pytest run; `make release` refuses while
the list holds a row and tags with an empty one (in a temporary repository, never this one)."""
from __future__ import annotations

import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from irqsync import notmet, release
from irqsync.paths import ROOT
from planted import records, report_text

SYNC = re.compile(r"irqsync_(sync\d[rs]_x\d(_dh)?|rstsync\d_[lh])$")


@pytest.fixture(scope="module")
def figs() -> dict[str, notmet.Clkq]:
    return notmet.clkq_figures()


def listed() -> str:
    return notmet.LIST.read_text()


def clkq_lines(text: str) -> list[str]:
    return [ln for ln in text.splitlines() if ln.startswith(f"| {notmet.FIGURE} |")]


# ----------------------------------------------------------------------------- the committed list
def test_every_sync_and_rstsync_cell_has_its_figure(figs):
    """The figure is computed for every synchroniser and reset synchroniser in cells/ (a cell whose
    Liberty lost its clock arc would otherwise drop out of the check unseen)."""
    cells = {p.name for p in (ROOT / "cells").iterdir() if SYNC.match(p.name)}
    assert len(cells) >= 13 and cells <= set(figs), sorted(cells - set(figs))


def test_clkq_rows_match_the_committed_liberty(figs):
    problems = notmet.check_clkq(notmet.table_rows(listed()), figs)
    assert not problems, "\n".join(problems)


def test_kit_flop_figure():
    """The target as issue 17 read it from the kit Liberty: sg13g2_dfrbpq_1, slow, 100 ps, 10 fF,
    0.328 ns (the worse of rise 328.19 and fall 322.44 ps)."""
    flop, load = notmet.KIT_FLOP[1]
    assert notmet.kit_clkq_ps(notmet.kit_lib().read_text(), flop, load) == pytest.approx(328.19, abs=0.01)


# ----------------------------------------------------------------------------- the check, damaged
def test_missing_row_fails(figs):
    text = listed()
    line = clkq_lines(text)[0]
    cell = notmet.split_row(line)[1]
    damaged = report_text.drop_line(text, line)
    assert notmet.count(damaged) == notmet.count(text) - 1
    problems = notmet.check_clkq(notmet.table_rows(damaged), figs)
    assert len(problems) == 1 and problems[0].startswith(f"no row for {cell}"), problems


@pytest.mark.parametrize("column", ["measured", "target"])
def test_value_off_by_more_than_the_tolerance_fails(figs, column):
    """The listed value at +-0.9 TOL of the computed one passes, at +-1.1 TOL fails."""
    text = listed()
    line = clkq_lines(text)[0]
    cell = notmet.split_row(line)[1]
    want = getattr(figs[cell], column)
    for k, ok in ((0.9, True), (-0.9, True), (1.1, False), (-1.1, False)):
        damaged = report_text.set_field(text, line, 3 if column == "measured" else 4,
                                        f"{want + k * notmet.TOL_PS:.4f} ps")
        problems = notmet.check_clkq(notmet.table_rows(damaged), figs)
        assert (not problems) == ok, (k, problems)
        assert ok or problems[0].startswith(f"{cell}: {column} "), problems


def test_row_for_a_cell_that_meets_fails(figs):
    """A cell at exactly the kit's figure meets it ("no worse than") and must have no row; 0.01 ps
    above it misses and must have one."""
    text = listed()
    cell = notmet.split_row(clkq_lines(text)[0])[1]
    at = records.at_target(figs, cell)
    problems = notmet.check_clkq(notmet.table_rows(text), at)
    assert len(problems) == 1 and problems[0].startswith(f"{cell} meets the target"), problems
    without = report_text.drop_line(text, clkq_lines(text)[0])
    assert notmet.check_clkq(notmet.table_rows(without), at) == []
    above = records.above_target(figs, cell, 0.01)
    assert notmet.check_clkq(notmet.table_rows(without), above)[0].startswith(f"no row for {cell}")


def test_row_for_a_cell_without_a_clock_arc_fails(figs):
    text = listed()
    line = clkq_lines(text)[0]
    problems = notmet.check_clkq(notmet.table_rows(report_text.ghost_row(text, line, "irqsync_tap")), figs)
    assert problems == [f"row for irqsync_tap, which has no clock-to-Q in a committed {notmet.CORNER} "
                        "Liberty"]


def test_printed_rows_satisfy_the_check(figs):
    """`python -m irqsync.notmet --clkq` prints the rows to paste: a list made of them passes."""
    p = subprocess.run([sys.executable, "-m", "irqsync.notmet", "--clkq"], cwd=ROOT, capture_output=True,
                       text=True)
    assert p.returncode == 0, p.stderr
    head = listed().splitlines()[notmet.table_span(listed())[0]]
    made = head + "\n|---|---|---|---|---|---|---|\n" + p.stdout
    assert notmet.count(made) == sum(f.missed for f in figs.values())
    assert notmet.check_clkq(notmet.table_rows(made), figs) == []


# ----------------------------------------------------------------------------- the reading itself
LIB = """library (t) {
  cell (c) {
    pin (Q) {
      direction : output;
      timing () {
        related_pin : "CLK";
        timing_type : rising_edge;
        cell_rise (d) { index_1 ("0.05, 0.15"); index_2 ("0.005, 0.015"); values ("0.1, 0.2", "0.3, 0.4"); }
        cell_fall (d) { index_1 ("0.05, 0.15"); index_2 ("0.005, 0.015"); values ("0.1, 0.2", "0.3, %s"); }
        rise_transition (d) { index_1 ("0.05, 0.15"); index_2 ("0.005, 0.015"); values ("9, 9", "9, 9"); }
      }
      timing () {
        related_pin : "RESET_B";
        timing_type : clear;
        cell_fall (d) { index_1 ("0.05, 0.15"); index_2 ("0.005, 0.015"); values ("9, 9", "9, 9"); }
      }
    }
  }
}
"""


@pytest.mark.parametrize("corner4,want", [("0.4", 250.0), ("0.8", 350.0)])
def test_clkq_is_bilinear_and_the_worse_edge(corner4, want):
    """At the centre of a 2x2 table the bilinear value is the mean of its corners: rise 250 ps;
    fall 250 ps, or 350 ps with its last corner at 0.8 ns. Transitions and the clear arc are no
    clock-to-Q."""
    assert notmet.clkq_ps(LIB % corner4, 10e-15) == pytest.approx(want)


def test_table_reading():
    text = "intro\n\n| a | b |\n|---|---|\n| 1 | x \\| y |\n| 2 | z |\n\nafter | not a row\n"
    assert notmet.table_rows(text) == [{"a": "1", "b": "x | y"}, {"a": "2", "b": "z"}]
    assert notmet.count(text) == 2
    assert notmet.count("| a | b |\n|---|---|\n") == 0 and notmet.count("no table\n") == 0


# ----------------------------------------------------------------------------- CI prints it last
def test_printer_prints_every_row():
    p = subprocess.run([sys.executable, "-m", "irqsync.notmet"], cwd=ROOT, capture_output=True, text=True)
    assert p.returncode == 0, p.stderr
    n = notmet.count(listed())
    out = p.stdout.strip().splitlines()
    assert out[0] == f"=== {n} figures or gates not yet met (reports/not_met.md) ==="
    assert notmet.count("\n".join(out[1:]) + "\n") == n


def fake_ci(tmp_path: Path, test_status: int) -> subprocess.CompletedProcess:
    """.ci/run in a copy of the repository whose `make test` prints a summary and exits with
    TEST_STATUS."""
    repo = tmp_path / "repo"
    for rel in (".ci/run", "irqsync/__init__.py", "irqsync/paths.py", "irqsync/notmet.py", "reports/not_met.md"):
        (repo / rel).parent.mkdir(parents=True, exist_ok=True)
        shutil.copy2(ROOT / rel, repo / rel)
    (repo / "Makefile").write_text(f"test:\n\t@echo '3 passed, 0 failed'\n\t@exit {test_status}\n")
    (repo / ".venv" / "bin").mkdir(parents=True)
    (repo / ".venv" / "bin" / "python").symlink_to(sys.executable)
    return subprocess.run(["bash", str(repo / ".ci" / "run")], capture_output=True, text=True,
                          stdin=subprocess.DEVNULL)


@pytest.mark.parametrize("status", [0, 3])
def test_ci_ends_with_the_list_and_keeps_the_test_status(tmp_path, status):
    p = fake_ci(tmp_path, status)
    assert p.returncode == (2 if status else 0), p.stderr          # make's status for a failed recipe
    out = p.stdout.strip().splitlines()
    n = notmet.count(listed())
    header = out.index(f"=== {n} figures or gates not yet met (reports/not_met.md) ===")
    assert out.index("3 passed, 0 failed") < header and len(out) == header + 1 + 2 + n


# ----------------------------------------------------------------------------- no skip, no xfail
CASES = {
    "clean": ("def test_a():\n    assert True\n", 0),
    "skip": ("import pytest\ndef test_a():\n    pytest.skip('later')\n", 1),
    "skipif": ("import pytest\n@pytest.mark.skipif(True, reason='r')\ndef test_a():\n    pass\n", 1),
    "xfail": ("import pytest\n@pytest.mark.xfail(reason='r')\ndef test_a():\n    assert False\n", 1),
    "xpass": ("import pytest\n@pytest.mark.xfail(reason='r')\ndef test_a():\n    assert True\n", 1),
    "module": ("import pytest\npytest.skip('m', allow_module_level=True)\ndef test_a():\n    pass\n", 1),
}


@pytest.mark.parametrize("xdist", [[], ["-n", "1"]], ids=["serial", "xdist"])
@pytest.mark.parametrize("case", list(CASES))
def test_a_skip_or_xfail_fails_the_run(case, xdist, tmp_path):
    """tests/conftest.py on a tiny test file beside a passing one: only the clean file passes."""
    body, want = CASES[case]
    for f in ("conftest.py", "runstore.py", "cases/ci/seconds.tsv"):      # conftest and what it reads
        (tmp_path / f).parent.mkdir(parents=True, exist_ok=True)
        shutil.copy2(ROOT / "tests" / f, tmp_path / f)
    (tmp_path / "test_ok.py").write_text("def test_ok():\n    assert True\n")
    (tmp_path / f"test_{case}.py").write_text(body)
    p = subprocess.run([sys.executable, "-m", "pytest", "-q", "-p", "no:cacheprovider", "--rootdir",
                        str(tmp_path), *xdist, str(tmp_path)], cwd=tmp_path, capture_output=True, text=True)
    assert p.returncode == want, p.stdout + p.stderr
    assert ("not allowed" in p.stdout) == bool(want), p.stdout


# ----------------------------------------------------------------------------- make release
def repo_with_list(tmp_path: Path, rows: list[str]) -> Path:
    """A git repository whose HEAD holds a not-met list with ROWS."""
    repo = tmp_path / "repo"
    (repo / "reports").mkdir(parents=True)
    table = ["| figure or gate | cell(s) | measured |", "|---|---|---|", *rows]
    (repo / release.LIST).write_text("# not met\n\n" + "\n".join(table) + "\n")
    for args in (["init", "-q"], ["config", "user.name", "t"], ["config", "user.email", "t@t"],
                 ["add", release.LIST], ["commit", "-q", "-m", "list"]):
        subprocess.run(["git", "-C", str(repo), *args], check=True, capture_output=True)
    return repo


def tags(repo: Path) -> list[str]:
    return release.git(repo, "tag").stdout.split()


def test_release_tags_with_an_empty_list(tmp_path, capsys):
    repo = repo_with_list(tmp_path, [])
    assert release.main(["--version", "1.2.3", "--repo", str(repo)]) == 0
    assert tags(repo) == ["v1.2.3"]
    out = capsys.readouterr().out.splitlines()
    assert len(out) == 1 and out[0].startswith("tagged v1.2.3"), out


def test_release_refuses_while_the_list_holds_a_row(tmp_path, capsys):
    repo = repo_with_list(tmp_path, ["| clock-to-Q | irqsync_x | 434.1 ps |"])
    (repo / release.LIST).write_text("# emptied in the work tree, not committed\n")
    assert release.main(["--version", "1.2.3", "--repo", str(repo)]) == 1
    err = capsys.readouterr().err.splitlines()
    assert len(err) == 1 and "refused" in err[0] and "lists 1 figure(s)" in err[0], err
    assert tags(repo) == []


@pytest.mark.parametrize("version", ["", "1.2", "1.2.3.4", "v1.2.3", "1.2.x"])
def test_release_bad_version_one_line(tmp_path, version, capsys):
    repo = repo_with_list(tmp_path, [])
    assert release.main(["--version", version, "--repo", str(repo)]) == 2
    err = capsys.readouterr().err.splitlines()
    assert len(err) == 1 and err[0].startswith("error: VERSION must be x.y.z"), err
    assert tags(repo) == []


@pytest.mark.parametrize("args", [[], ["VERSION=1.2"]])
def test_make_release_bad_input_one_line(args):
    """Bad input is refused before the list or git is read: this repository is never tagged here."""
    env = {k: v for k, v in os.environ.items() if k != "VERSION"}
    p = subprocess.run(["make", "-s", "release", *args], cwd=ROOT, env=env, capture_output=True, text=True)
    ours = [ln for ln in p.stderr.splitlines() if not ln.startswith("make")]
    assert p.returncode != 0 and "Traceback" not in p.stderr
    assert len(ours) == 1 and ours[0].startswith("error: VERSION must be x.y.z"), p.stderr
