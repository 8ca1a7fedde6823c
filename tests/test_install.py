"""A non-editable install holds the whole product. From a copy of the tree (the files git lists,
tracked and new), a wheel built offline by the project venv's pip and setuptools goes with --no-deps
into a fresh venv, which sees the third-party packages through one path line to the project venv's
site-packages (a path line only: the project venv's editable-install hooks are not run, so irqsync
can come from the fresh venv alone). There, in isolated mode and outside the tree, every module of
irqsync and irqsync_xbench found in the copy must be installed, import, and come from the fresh venv.

Planted: the same procedure on a copy whose pyproject.toml lists the top package alone
(tests/planted/pyproject_text.py) must name the missing subpackages.
"""
from __future__ import annotations

import json
import os
import shutil
import subprocess
import sys
import sysconfig
import time
import zipfile
from pathlib import Path

from irqsync.paths import ROOT
from planted import pyproject_text

PACKAGES = ("irqsync", "irqsync_xbench")
STEP_TIMEOUT = 600          # s, any one step; the whole check takes seconds
MARK = "IMPORT-REPORT "

# run in the fresh venv: walk each installed package, import every module, report as one JSON line
IMPORT_ALL = r"""
import importlib, json, pkgutil, sys
# a __main__ module that runs its command at import stops at --help instead of running it
sys.argv = ["import-check", "--help"]
found, failed = [], {}
def why(e):
    ran = " (ran its command at import: no __name__ guard)" if isinstance(e, SystemExit) else ""
    return f"{type(e).__name__}: {e}".splitlines()[0] + ran
for top in %r:
    try:
        pkg = importlib.import_module(top)
    except BaseException as e:
        failed[top] = why(e)
        continue
    found.append(top)
    def onerror(name):
        failed[name] = why(sys.exc_info()[1])
    for m in pkgutil.walk_packages(pkg.__path__, top + ".", onerror=onerror):
        found.append(m.name)
        if m.name not in failed:
            try:
                importlib.import_module(m.name)
            except BaseException as e:
                failed[m.name] = why(e)
files = {n: getattr(m, "__file__", None) or "" for n, m in sys.modules.items()
         if n.split(".")[0] in %r}
print(%r + json.dumps({"prefix": sys.prefix, "found": sorted(found), "failed": failed, "files": files}))
""" % (PACKAGES, PACKAGES, MARK)


# ----------------------------------------------------------------------------- pure parts

def tree_files(root: Path) -> list[str]:
    """The files of ROOT that git lists, tracked and new (not ignored), that exist on disk."""
    out = subprocess.run(["git", "ls-files", "-z", "--cached", "--others", "--exclude-standard"],
                         cwd=root, capture_output=True, text=True, check=True).stdout
    return sorted(f for f in out.split("\0") if f and (root / f).is_file())


def module_names(files: list[str]) -> set[str]:
    """Dotted names of the modules of PACKAGES among FILES (paths relative to the tree)."""
    py = {Path(f) for f in files if f.endswith(".py") and Path(f).parts[0] in PACKAGES}
    names = set()
    for p in py:
        # a module counts only inside packages, every folder above it holding an __init__.py
        if all(Path(*p.parts[:k], "__init__.py") in py for k in range(1, len(p.parts))):
            parts = p.with_suffix("").parts
            names.add(".".join(parts[:-1] if parts[-1] == "__init__" else parts))
    return names


def wheel_tops(wheel: Path) -> set[str]:
    """The top-level names a wheel installs."""
    return {n.split("/")[0] for n in zipfile.ZipFile(wheel).namelist()}


def problems(report: dict, expected: set[str], tops: set[str]) -> list[str]:
    """One line per fault of an install: a module of the tree missing or failing to import, a
    module loaded from outside the fresh venv, anything else the wheel installs at top level."""
    prefix = str(Path(report["prefix"]).resolve()) + os.sep
    failed = report["failed"]
    out = [f"missing from the install: {m}" for m in sorted(expected - set(report["found"]) - set(failed))]
    out += [f"fails to import: {m}: {e}" for m, e in sorted(failed.items())]
    out += [f"not from the fresh venv: {m} ({f or 'no file'})" for m, f in sorted(report["files"].items())
            if not str(Path(f).resolve()).startswith(prefix)]
    out += [f"installed at top level, not ours: {t}" for t in sorted(tops)
            if t not in PACKAGES and not t.endswith(".dist-info")]
    return out


# ----------------------------------------------------------------------------- the steps

def run(cmd: list, cwd: Path) -> str:
    p = subprocess.run([str(c) for c in cmd], cwd=cwd, capture_output=True, text=True, timeout=STEP_TIMEOUT)
    assert p.returncode == 0, f"{' '.join(map(str, cmd))}: exit {p.returncode}\n{p.stdout[-3000:]}\n{p.stderr[-3000:]}"
    return p.stdout


def copy_tree(root: Path, dst: Path) -> list[str]:
    """Copy the files git lists of ROOT to DST; returns them (relative paths)."""
    files = tree_files(root)
    for f in files:
        (dst / f).parent.mkdir(parents=True, exist_ok=True)
        shutil.copy2(root / f, dst / f)
    return files


def build_wheel(src: Path, out: Path) -> Path:
    """The wheel of SRC, built by the project venv's pip and setuptools; no network."""
    run([sys.executable, "-m", "pip", "wheel", "--no-deps", "--no-build-isolation", "--no-index",
         "--disable-pip-version-check", "-q", "-w", out, src], cwd=out.parent)
    (wheel,) = out.glob("*.whl")
    return wheel


def fresh_venv(dst: Path) -> Path:
    """The python of a new venv at DST whose site-packages also lists the project venv's (one
    path line: .pth files there, the editable install's hook among them, are not processed)."""
    run([sys.executable, "-m", "venv", "--without-pip", dst], cwd=dst.parent)
    python = dst / "bin" / "python"
    site = Path(run([python, "-I", "-c", "import sysconfig; print(sysconfig.get_paths()['purelib'])"],
                    cwd=dst.parent).strip())
    ours = dict.fromkeys(sysconfig.get_paths()[k] for k in ("purelib", "platlib"))
    (site / "project_deps.pth").write_text("".join(f"{p}\n" for p in ours))
    return python


def install(wheel: Path, python: Path) -> None:
    """WHEEL into the venv of PYTHON, not editable, no dependencies, no network."""
    run([sys.executable, "-m", "pip", "--python", python, "install", "--no-deps", "--no-index",
         "--disable-pip-version-check", "-q", wheel], cwd=wheel.parent)


def import_all(python: Path, cwd: Path) -> dict:
    """The import report of every module of PACKAGES in PYTHON's venv, isolated mode, from CWD."""
    out = run([python, "-I", "-c", IMPORT_ALL], cwd=cwd)
    return json.loads(next(ln for ln in out.splitlines() if ln.startswith(MARK))[len(MARK):])


def install_check(src: Path, files: list[str], work: Path) -> tuple[list[str], dict[str, float]]:
    """(problems, seconds per step) of the whole procedure on the tree copy SRC of FILES, in
    folder WORK."""
    seconds, t = {}, time.perf_counter()

    def lap(step: str) -> None:
        nonlocal t
        seconds[step], t = time.perf_counter() - t, time.perf_counter()

    (work / "wheel").mkdir()
    wheel = build_wheel(src, work / "wheel")
    lap("wheel")
    python = fresh_venv(work / "venv")
    lap("venv")
    install(wheel, python)
    lap("install")
    (work / "elsewhere").mkdir()
    report = import_all(python, work / "elsewhere")
    lap("imports")
    return problems(report, module_names(files), wheel_tops(wheel)), seconds


def timed(seconds: dict[str, float]) -> str:
    return ", ".join(f"{k} {v:.1f} s" for k, v in seconds.items())


# ----------------------------------------------------------------------------- the tests

def tree_copy(tmp_path: Path) -> tuple[Path, list[str]]:
    t = time.perf_counter()
    files = copy_tree(ROOT, tmp_path / "tree")
    print(f"copy of {len(files)} files: {time.perf_counter() - t:.1f} s")
    return tmp_path / "tree", files


def test_every_module_imports_from_a_wheel_install(tmp_path):
    src, files = tree_copy(tmp_path)
    found, seconds = install_check(src, files, tmp_path)
    print(f"install check: {timed(seconds)}")
    assert not found, "\n".join(found)


def test_a_top_package_only_install_names_the_missing_subpackages(tmp_path):
    src, files = tree_copy(tmp_path)
    pyproject = src / "pyproject.toml"
    pyproject.write_text(pyproject_text.top_package_only(pyproject.read_text()))
    found, seconds = install_check(src, files, tmp_path)
    print(f"install check (top package only): {timed(seconds)}")
    for sub in ("irqsync.cells", "irqsync.char", "irqsync.verify"):
        assert f"missing from the install: {sub}" in found, found
    assert any(p.startswith("fails to import: irqsync_xbench: ModuleNotFoundError") for p in found), found
    assert not [p for p in found if p.startswith("not from the fresh venv")], found


def test_module_names_keeps_packages_only():
    files = ["irqsync/__init__.py", "irqsync/a.py", "irqsync/sub/__init__.py", "irqsync/sub/__main__.py",
             "irqsync/loose/b.py", "irqsync_xbench/__init__.py", "tests/test_x.py", "irqsync/block/x.tcl"]
    assert module_names(files) == {"irqsync", "irqsync.a", "irqsync.sub", "irqsync.sub.__main__", "irqsync_xbench"}


def test_problems_names_each_fault():
    report = {"prefix": "/v", "found": ["irqsync", "irqsync.a"], "failed": {"irqsync.a": "ImportError: x"},
              "files": {"irqsync": "/v/lib/irqsync/__init__.py", "irqsync.a": "/tree/irqsync/a.py"}}
    assert problems(report, {"irqsync", "irqsync.a", "irqsync.b"}, {"irqsync", "x-0.1.dist-info", "planted"}) == [
        "missing from the install: irqsync.b",
        "fails to import: irqsync.a: ImportError: x",
        "not from the fresh venv: irqsync.a (/tree/irqsync/a.py)",
        "installed at top level, not ours: planted"]
