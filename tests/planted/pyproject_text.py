"""Deliberate test bugs in a copy of pyproject.toml (one so far): the package list cut back to the
top package alone, `[tool.setuptools] packages = ["irqsync"]`. It breaks the installed product: a
wheel built from it holds irqsync's own modules but none of its subpackages and no irqsync_xbench,
so the install check (tests/test_install.py) must name each as missing or failing to import.

The function takes the pyproject TEXT and returns the damaged TEXT.

The tests apply it to copies of the tree; nothing in the product reads this file.
"""
from __future__ import annotations

import re

FIND = re.compile(r"^\[tool\.setuptools\.packages\.find\]\ninclude = \[[^\]\n]*\]\n", re.M)


def top_package_only(text: str) -> str:
    """Deliberate test bug: the [tool.setuptools.packages.find] table replaced by
    `[tool.setuptools] packages = ["irqsync"]`; breaks the install (no subpackage of irqsync, no
    irqsync_xbench). ValueError when TEXT has no such table, so the bug is never a silent no-op."""
    damaged, n = FIND.subn('[tool.setuptools]\npackages = ["irqsync"]\n', text)
    if n != 1:
        raise ValueError("pyproject text: no [tool.setuptools.packages.find] table with one include line")
    return damaged
