"""Where the repository's files are: the one definition of the repository root, and the folders
and per-cell files that several modules share.

Every module that reads or writes a file of the tree (cells/, reports/, build/, lib/, macro/) takes
its folder from here, so a package installed outside the tree has one place to point elsewhere.
Standard library only: every layer imports it.
"""
from __future__ import annotations

from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
CELLS = ROOT / "cells"             # each cell's committed views: cells/<name>/<name>.{cdl,v,lef,lib,md}
BUILD = ROOT / "build"
GDS_DIR = BUILD / "gds"            # every built cell's layout (make cells)
PEX_DIR = BUILD / "pex"            # Magic RC extractions (make pex)


def gds_path(cell: str) -> Path:
    """The built layout of our cell CELL."""
    return GDS_DIR / f"{cell}.gds"


def cdl_path(cell: str) -> Path:
    """The hand-written CDL of our cell CELL: what its layout must hold, transistor for transistor."""
    return CELLS / cell / f"{cell}.cdl"
