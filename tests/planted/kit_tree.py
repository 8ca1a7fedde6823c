"""Deliberate test bugs in a copy of the kit: a folder that stands for $PDK_ROOT, whose ihp-sg13g2
tree links every file of the real kit except those a test replaces with changed, garbled or no
content. It breaks whatever reads those files (the kit reader must fail on them with one line, or
derive its geometry from the changed values); a test points PDK_ROOT at it.

Nothing in the product reads this file; the product reads the kit from $PDK_ROOT only.
"""
from __future__ import annotations

import json
from pathlib import Path

from irqsync.kit import rules

MARK = "deliberate test bug"


def kit_copy(dst: Path, replace: dict[str, bytes | str | None]) -> Path:
    """Deliberate test bug: a $PDK_ROOT under DST whose kit files at the relative paths of REPLACE
    (under ihp-sg13g2) hold the given content, or are missing where it is None (a file or a whole
    folder); every other file links to the real kit. Returns the new PDK_ROOT."""
    real = rules.pdk_dir()
    root = dst / "pdk_root"
    for rel, content in replace.items():
        here, there = root / real.name, real
        parts = Path(rel).parts
        for name in parts[:-1]:
            _unfold(here, there)
            here, there = here / name, there / name
        _unfold(here, there)
        leaf = here / parts[-1]
        if leaf.is_symlink() or leaf.is_file():
            leaf.unlink()
        if content is not None:
            (leaf.write_bytes if isinstance(content, bytes) else leaf.write_text)(content)
    return root


def _unfold(here: Path, there: Path) -> None:
    """Make HERE a real folder whose entries link to THERE's (once; a folder made earlier stays)."""
    if here.is_symlink():
        here.unlink()
    if here.is_dir():
        return
    here.mkdir(parents=True)
    for entry in there.iterdir():
        (here / entry.name).symlink_to(entry)


def edited_json(rel: str, table: str, key: str, fn) -> tuple[str, float, float]:
    """Deliberate test bug: the kit JSON at REL (under ihp-sg13g2) with TABLE's KEY replaced by
    FN(old value), and a top-level key that says so; breaks every value derived from KEY.
    Returns (the new text, old value, new value)."""
    data = json.loads((rules.pdk_dir() / rel).read_text())
    old = data[table][key]
    data[table][key] = fn(old)
    data[MARK] = f"{table}.{key} changed from {old!r} to {data[table][key]!r}"
    return json.dumps(data, indent=1), old, data[table][key]
