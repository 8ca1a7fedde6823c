"""Planted faults live under tests/planted/ and say what they are; the product has no switch for them.

- every module of tests/planted/ opens with "Deliberate test bug" and says nothing in the product
  reads it; every public function there has a docstring;
- the product (irqsync/, irqsync_xbench/) reads no environment variable but the machine's places
  and core counts (ALLOWED, with the reason of each), and defines nothing named after damage,
  faults or planting.
"""
from __future__ import annotations

import ast
import re

import pytest

from irqsync.paths import ROOT

PLANTED = sorted((ROOT / "tests" / "planted").glob("*.py"))
PRODUCT = sorted(p for pkg in ("irqsync", "irqsync_xbench") for p in (ROOT / pkg).rglob("*.py"))

# variable: why the product reads it
ALLOWED = {"PDK_ROOT": "where the kit is (the only way in to the kit's files)",
           "PYTHON_EXE": "the kit's Python for its KLayout decks",
           "FLOW_HOME": "where ORFS is",
           "IRQSYNC_JOBS": "how many ngspice runs the characteriser starts at once",
           "IRQSYNC_XBENCH_JOBS": "how many ngspice runs the independent bench starts at once"}
NAMES = re.compile(r"(?<![a-z])(damage|planted|fault|deliberate|garble|inject|corrupt)", re.I)


def env_reads(tree: ast.AST) -> set[str]:
    """Names of the environment variables a module reads: os.environ.get(X), os.environ[X], os.getenv(X)."""
    out = set()
    for node in ast.walk(tree):
        key = None
        if isinstance(node, ast.Call) and isinstance(node.func, ast.Attribute) and node.args:
            f = ast.unparse(node.func)
            if f in ("os.environ.get", "os.getenv", "environ.get"):
                key = node.args[0]
        elif isinstance(node, ast.Subscript) and ast.unparse(node.value) in ("os.environ", "environ"):
            key = node.slice
        if key is not None:
            out.add(key.value if isinstance(key, ast.Constant) else ast.unparse(key))
    return out


def defined_names(tree: ast.AST) -> set[str]:
    return {n.name for n in ast.walk(tree) if isinstance(n, (ast.FunctionDef, ast.ClassDef))} | \
        {t.id for n in ast.walk(tree) if isinstance(n, ast.Assign) for t in n.targets if isinstance(t, ast.Name)}


@pytest.mark.parametrize("path", [p for p in PLANTED if p.name != "__init__.py"], ids=lambda p: p.name)
def test_a_planted_module_says_what_it_is(path):
    tree = ast.parse(path.read_text())
    doc = ast.get_docstring(tree) or ""
    assert doc.startswith("Deliberate test bug"), f"{path.name}: first lines must say it is a deliberate test bug"
    assert "nothing in the product reads" in " ".join(doc.split()).lower(), path.name
    bare = [f.name for f in tree.body if isinstance(f, ast.FunctionDef) and not f.name.startswith("_")
            and not ast.get_docstring(f)]
    assert not bare, f"{path.name}: recipes without a docstring: {bare}"


def test_the_product_reads_no_test_switch():
    found = {p.relative_to(ROOT).as_posix(): env_reads(ast.parse(p.read_text())) for p in PRODUCT}
    extra = {f: sorted(v - set(ALLOWED)) for f, v in found.items() if v - set(ALLOWED)}
    assert not extra, extra
    assert set().union(*found.values()) <= set(ALLOWED)


def test_the_product_defines_no_fault_maker():
    hits = {p.relative_to(ROOT).as_posix(): sorted(n for n in defined_names(ast.parse(p.read_text())) if NAMES.search(n))
            for p in PRODUCT}
    assert not {f: v for f, v in hits.items() if v}
    assert not [p for p in PRODUCT if NAMES.search(p.stem)]


@pytest.mark.parametrize("source, reads", [
    ("import os\nx = os.environ.get('IRQSYNC_RULES_JSON')\n", {"IRQSYNC_RULES_JSON"}),
    ("import os\nx = os.environ['A']\ny = os.getenv('B', '1')\n", {"A", "B"}),
    ("import os\nx = dict(os.environ, PDK='nokit')\n", set()),
], ids=["get", "subscript-getenv", "copy"])
def test_env_reads_finds_each_way_in(source, reads):
    assert env_reads(ast.parse(source)) == reads


def test_a_fault_maker_name_is_found():
    assert {n for n in defined_names(ast.parse("def halve_liberty_delay(): pass\nDAMAGES = {}\n")) if NAMES.search(n)} \
        == {"DAMAGES"}
    assert NAMES.search("remove_only_contact_fault")
