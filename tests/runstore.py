"""Work done once per test run and shared by every xdist worker: a cell's Magic extraction, one
part of the DRC sheet, one figure of the independent bench, one ngspice deck.

Each result lives in its own folder under the run's store (beside the workers' own temporary
folders, so a new run starts empty) and is made under an exclusive lock: a second worker that asks
for it waits for the first and reads its result, never a half-written one, and never makes it
again. A failure is kept too and raised again for every later asker, so a crash is reported by
each check that needed the result and never read as a pass.

Keys name what the result depends on: an extraction is keyed by the GDS's content (a damaged copy
under the same cell name gets its own extraction in its own folder), a deck by its text and the
content of every file it includes.
"""
from __future__ import annotations

import fcntl
import hashlib
import os
import pickle
import re
from pathlib import Path
from typing import Callable, TypeVar

T = TypeVar("T")


class StoredFailure(RuntimeError):
    """The result's making failed in this run (maybe on another worker): its message again."""


def digest(*parts: bytes | str) -> str:
    h = hashlib.sha256()
    for p in parts:
        h.update(p.encode() if isinstance(p, str) else p)
        h.update(b"\0")
    return h.hexdigest()[:20]


def safe(key: str) -> str:
    """KEY as a relative folder path: '/' separates levels, anything else odd becomes '_'."""
    parts = [re.sub(r"[^A-Za-z0-9_.@+=-]", "_", p) for p in key.split("/") if p]
    if not parts or any(p in (".", "..") for p in parts):
        raise ValueError(f"bad store key {key!r}")
    return "/".join(parts)


class RunStore:
    """Results by key under ROOT, each made once (see the module docstring)."""

    def __init__(self, root: Path):
        self.root = Path(root)
        self.made: list[str] = []          # keys this process made (the tests read it)

    def folder(self, key: str) -> Path:
        return self.root / safe(key)

    def once(self, key: str, make: Callable[[Path], T]) -> T:
        """make(folder) once per run for KEY, its value (picklable) to every caller."""
        folder = self.folder(key)
        folder.parent.mkdir(parents=True, exist_ok=True)
        done, failed = folder / "value.pickle", folder / "failure.txt"
        with open(f"{folder}.lock", "w") as lock:
            fcntl.flock(lock, fcntl.LOCK_EX)
            if done.exists():
                return pickle.loads(done.read_bytes())
            if failed.exists():
                raise StoredFailure(f"{key}: failed earlier in this run:\n{failed.read_text()}")
            folder.mkdir(exist_ok=True)
            try:
                value = make(folder)
            except Exception as e:
                failed.write_text(f"{type(e).__name__}: {e}"[-6000:])
                raise
            tmp = folder / f"value.{os.getpid()}.tmp"
            tmp.write_bytes(pickle.dumps(value))
            tmp.replace(done)
            self.made.append(key)
            return value


def run_root(tmp_path_factory) -> Path:
    """The folder every worker of this run shares: the parent of an xdist worker's own temporary
    base (pytest-N/popen-gwK -> pytest-N), the base itself without xdist."""
    base = tmp_path_factory.getbasetemp()
    return (base.parent if os.environ.get("PYTEST_XDIST_WORKER") else base) / "store"


def extracted(store: RunStore, cell: str, gds: Path | None = None) -> Path:
    """CELL's Magic RC netlist (irqsync.extract) from GDS (default: its built layout, or the kit's
    GDS for a kit cell), extracted once per run for that GDS content: the same bytes under any
    path share one netlist; changed bytes under the same name get their own."""
    from irqsync import extract as pex
    gds = Path(gds or pex.gds_of(cell))
    key = f"pex/{cell}-{digest(gds.read_bytes())}"
    return store.once(key, lambda folder: pex.extract(cell, folder, gds))


def function_check(store: RunStore, netlist: Path, cell: str, corner: str):
    """irqsync.char.function's check of CELL on NETLIST (a CDL or an extraction) at CORNER, once per
    run for that netlist's content: the functional gate and a fault test's undamaged baseline
    share one simulation."""
    from irqsync.char import function as fn
    key = f"function/{cell}/{corner}/{digest(Path(netlist).read_bytes())}"
    return store.once(key, lambda folder: fn.check(netlist, cell, cell, corner))
