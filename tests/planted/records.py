"""Deliberate test bugs in a copy of measured data: a characterisation record
(cells/<name>/<name>__<corner>.char.json, as loaded) with one table number moved or a field
cleared, a Monte Carlo run record (build/montecarlo/<cell>__<kind>*.json) with another nominal
balance, and the clock-to-Q figures of the not-met check (irqsync.notmet.clkq_figures) with one
cell's measured value put at or above its target. They break the record checks (the re-run's
comparison, the Liberty rendered from the record), the merge of Monte Carlo runs of one method
(they must share the nominal search) and the not-met list's agreement with the figures.

Each function takes the data and returns a damaged copy; the data given is left as it was.

The tests apply them to copies; nothing in the product reads this file.
"""
from __future__ import annotations

import json
from dataclasses import replace


def bump_record(rec: dict, table: str, rel: float = 0.0, step: float = 0.0) -> dict:
    """Deliberate test bug: a copy of REC whose TABLE's first number x is x * (1 + REL) + STEP;
    past the record tolerance it breaks the record's agreement with a re-run, and a change the
    Liberty prints breaks the committed Liberty's match with its rendering."""
    r = json.loads(json.dumps(rec))
    x = r["tables"][table][0][0]
    r["tables"][table][0][0] = x * (1 + rel) + step
    return r


def cleared(rec: dict, key: str) -> dict:
    """Deliberate test bug: a copy of REC with field KEY set to None; breaks that field."""
    return {**rec, key: None}


def other_nominal(rec: dict, balance: float) -> dict:
    """Deliberate test bug: a copy of the Monte Carlo run record REC whose nominal search found
    BALANCE; breaks the merge with the other runs of its method (another nominal search)."""
    return {**rec, "nominal": {**rec["nominal"], "balance": balance}}


def at_target(figs: dict, cell: str) -> dict:
    """Deliberate test bug: CELL's clock-to-Q figure measured exactly at its target; it then meets
    the figure, which breaks a not-met list that still has a row for it."""
    return {**figs, cell: replace(figs[cell], measured=figs[cell].target)}


def above_target(figs: dict, cell: str, ps: float) -> dict:
    """Deliberate test bug: CELL's clock-to-Q figure measured PS above its target; it then misses
    the figure, which breaks a not-met list that has no row for it."""
    return {**figs, cell: replace(figs[cell], measured=figs[cell].target + ps)}
