"""The extraction's command under the name that the committed reports cite
(`python -m irqsync.verify.pex`, reports/performance.md and reports/montecarlo.md). It checks
nothing: the extraction is irqsync.extract; this name goes when those reports are next written.
"""
from __future__ import annotations

import sys

from irqsync.extract import KIT_REF, PEX_DIR, built_cells, extract, extract_all, gds_of, main  # noqa: F401

if __name__ == "__main__":
    sys.exit(main())
