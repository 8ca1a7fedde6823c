"""The independent bench (issue 15): every entry type of a characterised cell's Liberty, and the
figures the reports and datasheets give, re-simulated by code that shares nothing with
`irqsync.char`: its own Liberty reader (`liberty.py`, on the PyPI package liberty-parser), deck
writer and runner (`spice.py`), stimulus (`stimulus.py`), measurements (`simulate.py`, `figures.py`)
and judge (`compare.py`: tolerances, verdicts, file-level checks). What a cell is
comes from its Liberty alone (pins, clock, ff groups, functions, units, thresholds, corner) and the
netlist's `.subckt` line, so a wrong number cannot be confirmed by the code that wrote it.

    python -m irqsync_xbench --help

Validated on the kit's sg13g2_dfrbp_1 against the kit's own Liberty
(`tests/cases/xbench/kit_sg13g2_dfrbp_1__<corner>.json`, `tests/test_xbench_kit.py`).
"""
