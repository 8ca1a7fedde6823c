"""The package shows its architecture: the product imports no checker, imports run downward, and the
repository root is defined once.

Ranks (a module may import its own rank only where the table SAME_RANK says it already does):

    paths, cdl (plumbing)  <  kit  <  extract  <  layout  <  cells  <  char = views  <  macro = block

extract (Magic RC extraction) imports only the kit reader and paths, so it sits just above kit.
irqsync.verify (the checks), notmet and release (reporting tools) may import any rank; no product
module may import them, the independent bench (irqsync_xbench) or the tests. Every import is read,
those inside functions too. Each verdict term is also shown to fail on a planted module text.
"""
from __future__ import annotations

import ast
from pathlib import Path

import pytest

from irqsync.paths import ROOT

RANK = {"irqsync": 0, "irqsync.paths": 0, "irqsync.cdl": 0, "irqsync.kit": 1, "irqsync.extract": 1.5,
        "irqsync.layout": 2, "irqsync.cells": 3, "irqsync.char": 4, "irqsync.views": 4,
        "irqsync.macro": 5, "irqsync.block": 5}
CHECKS = ("irqsync.verify", "irqsync.notmet", "irqsync.release")       # free to import any rank
FORBIDDEN = CHECKS + ("irqsync_xbench", "tests", "planted", "conftest", "runstore")
# the imports between two packages of one rank that the tree already holds (char and views share
# the Liberty: the report reads its area, the Liberty writer reads the benches and their records)
SAME_RANK = {("irqsync.char.report", "irqsync.views.liberty"), ("irqsync.views.liberty", "irqsync.char.bench"),
             ("irqsync.views.liberty", "irqsync.char.record"), ("irqsync.views.liberty", "irqsync.char.spice")}
SCANNED = ("irqsync", "tests", "irqsync_xbench")                       # folders searched for root definitions


def module_name(path: Path) -> str:
    """irqsync/views/lef.py -> irqsync.views.lef; a package's __init__.py -> the package."""
    parts = path.relative_to(ROOT).with_suffix("").parts
    return ".".join(parts[:-1] if parts[-1] == "__init__" else parts)


def _is_module(name: str) -> bool:
    p = ROOT.joinpath(*name.split("."))
    return p.with_suffix(".py").is_file() or (p / "__init__.py").is_file()


def imports(text: str, module: str, package: bool = False) -> list[tuple[int, str]]:
    """(line, imported module) of every import in TEXT, relative ones resolved against MODULE;
    `from a import b` names a.b when that is a module, else a."""
    here = module.split(".") if package else module.split(".")[:-1]
    out = []
    for node in ast.walk(ast.parse(text)):
        if isinstance(node, ast.Import):
            out += [(node.lineno, a.name) for a in node.names]
        elif isinstance(node, ast.ImportFrom):
            base = ".".join(here[:len(here) - node.level + 1] + ([node.module] if node.module else [])) \
                if node.level else node.module
            subs = [f"{base}.{a.name}" for a in node.names if _is_module(f"{base}.{a.name}")]
            out += [(node.lineno, s) for s in subs] or [(node.lineno, base)]
    return out


def _within(name: str, prefix: str) -> bool:
    return name == prefix or name.startswith(prefix + ".")


def rank_of(module: str) -> float | None:
    """The rank of MODULE's package (its longest prefix in RANK); None outside the product."""
    keys = [k for k in RANK if _within(module, k) and (k != "irqsync" or module == "irqsync")]
    return RANK[max(keys, key=len)] if keys else None


def _package(module: str) -> str:
    return ".".join(module.split(".")[:2])


def verdicts(module: str, text: str, package: bool = False) -> list[str]:
    """Why MODULE (its source TEXT) breaks the architecture; [] when it does not."""
    if any(_within(module, c) for c in CHECKS):
        return []
    mine = rank_of(module)
    if mine is None:
        return [f"{module}: no rank (add it to RANK, or to CHECKS if it is a check)"]
    out = []
    for line, target in imports(text, module, package):
        if any(_within(target, f) for f in FORBIDDEN):
            out.append(f"{module}:{line}: product imports checker or test code {target}")
            continue
        theirs = rank_of(target)
        if theirs is None or not target.startswith("irqsync"):
            continue
        if theirs > mine:
            out.append(f"{module}:{line}: upward import of {target} (rank {theirs} > {mine})")
        elif theirs == mine and _package(target) != _package(module) and (module, target) not in SAME_RANK:
            out.append(f"{module}:{line}: same-rank import of {target} (rank {mine})")
    return out


def _climb(node: ast.AST) -> int | None:
    """How many folders NODE climbs from the file (__file__ is 0); None if it is no such path."""
    if isinstance(node, ast.Name):
        return 0 if node.id == "__file__" else None
    if isinstance(node, ast.Call) and node.args and ast.unparse(node.func) in (
            "Path", "pathlib.Path", "os.path.abspath", "os.path.realpath"):
        return _climb(node.args[0])
    if isinstance(node, ast.Call) and node.args and ast.unparse(node.func) == "os.path.dirname":
        c = _climb(node.args[0])
        return None if c is None else c + 1
    if isinstance(node, ast.Call) and isinstance(node.func, ast.Attribute) and node.func.attr in ("resolve", "absolute"):
        return _climb(node.func.value)
    if isinstance(node, ast.Attribute) and node.attr == "parent":
        c = _climb(node.value)
        return None if c is None else c + 1
    if isinstance(node, ast.Subscript) and isinstance(node.value, ast.Attribute) and node.value.attr == "parents" \
            and isinstance(node.slice, ast.Constant):
        c = _climb(node.value.value)
        return None if c is None else c + 1 + node.slice.value
    return None


def root_definitions(text: str, rel: str) -> list[int]:
    """Lines of TEXT (the file at REL, relative to the root) that climb from __file__ to the root."""
    depth = len(Path(rel).parts)
    return sorted({n.lineno for n in ast.walk(ast.parse(text)) if _climb(n) == depth})


def _tree() -> list[Path]:
    return sorted(p for d in SCANNED for p in (ROOT / d).rglob("*.py") if "__pycache__" not in p.parts)


PRODUCT = [p for p in sorted((ROOT / "irqsync").rglob("*.py")) if not any(_within(module_name(p), c) for c in CHECKS)]


@pytest.mark.parametrize("path", PRODUCT, ids=lambda p: module_name(p))
def test_a_product_module_imports_downward_and_no_checker(path):
    assert verdicts(module_name(path), path.read_text(), path.name == "__init__.py") == []


def test_the_repository_root_is_defined_once():
    found = [f"{p.relative_to(ROOT)}:{n}" for p in _tree()
             for n in root_definitions(p.read_text(), str(p.relative_to(ROOT)))]
    assert [f.split(":")[0] for f in found] == ["irqsync/paths.py"], \
        "define the root only in irqsync/paths.py (import ROOT from there); found:\n  " + "\n  ".join(found)


def test_the_same_rank_table_holds_only_imports_that_exist():
    """A same-rank import that goes away leaves the table, so it cannot come back unnoticed."""
    held = {(module_name(p), t) for p in PRODUCT
            for _, t in imports(p.read_text(), module_name(p), p.name == "__init__.py")}
    assert SAME_RANK <= held


# ------------------------------------------------------------------ planted: each verdict term fails
PLANTED = {
    "upward": ("irqsync.kit.fake", "from irqsync.cells import flop\n"),
    "upward, relative, in a function": ("irqsync.layout.fake", "def f():\n    from ..char import bench\n"),
    "checker in a function": ("irqsync.cells.fake", "def f():\n    from irqsync.verify.access import pin_access\n"),
    "checker as a package": ("irqsync.char.fake", "import irqsync.verify.lvs\n"),
    "checker, module by from": ("irqsync.views.fake", "from irqsync.verify import drc\n"),
    "the independent bench": ("irqsync.macro.fake", "import irqsync_xbench.liberty\n"),
    "a reporting tool": ("irqsync.block.fake", "from irqsync import notmet\n"),
    "test code": ("irqsync.layout.fake", "from planted import layout\n"),
    "same rank, new": ("irqsync.block.fake", "from irqsync.macro import bank\n"),
    "no rank": ("irqsync.newthing", "import os\n"),
}


@pytest.mark.parametrize("term", PLANTED)
def test_a_planted_module_fails(term):
    module, text = PLANTED[term]
    assert verdicts(module, text), f"{term}: not caught"


def test_a_downward_module_passes():
    text = "from irqsync.layout import canvas\nfrom irqsync.extract import extract\nfrom irqsync import cdl\n"
    assert verdicts("irqsync.char.fake", text) == []


@pytest.mark.parametrize("rel, text, lines", [
    ("irqsync/views/fake.py", "from pathlib import Path\nROOT = Path(__file__).resolve().parents[2]\n", [2]),
    ("tests/test_fake.py", "from pathlib import Path\nTOP = Path(__file__).parent.parent / 'cells'\n", [2]),
    ("tests/test_fake.py", "import os\nR = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))\n", [2]),
    ("irqsync/fake.py", "from pathlib import Path\nR = Path(__file__).resolve().parents[1]\n", [2]),
    ("tests/test_fake.py", "from pathlib import Path\nCASES = Path(__file__).parent / 'cases'\n", []),
    ("irqsync/block/fake.py", "from pathlib import Path\nHERE = Path(__file__).resolve().parent\n", []),
])
def test_a_planted_root_definition_is_found(rel, text, lines):
    assert root_definitions(text, rel) == lines
