"""Deliberate test bugs in a copy of the performance report or a datasheet: a shown figure
doubled or halved, a pair of figures swapped (rise/fall, static/toggling, held/cycled, 2/3-stage
MTBF), the better D edge's tau shown for the worse. ``damaged_checks`` runs the independent
bench's figure check on each damaged copy.

The tests apply them to copies; nothing in the product reads this file.
"""
from __future__ import annotations

import math
from dataclasses import dataclass

from irqsync_xbench import figures as F


def edit(text: str, changes: list[tuple[F.Shown, str]]) -> str:
    """Deliberate test bug: TEXT with each shown number replaced by a new text (right to left
    within a line); breaks those figures."""
    lines = text.split("\n")
    for s, new in sorted(changes, key=lambda c: (c[0].line, -c[0].start)):
        ln = lines[s.line]
        lines[s.line] = ln[:s.start] + new + ln[s.end:]
    return "\n".join(lines)


@dataclass(frozen=True)
class Damage:
    kind: str                      # "x2" | "x0.5" | "swapped" | "better edge"
    shown: F.Shown                 # the figure damaged (the first of a swapped pair)
    text: str                      # the damaged Markdown
    moved: float                   # how far it moves the shown number, in units of its limit

    @property
    def name(self) -> str:
        return f"{self.shown.cell} {self.shown.key} {self.kind} [{self.shown.site}]"


def moved_by(s: F.Shown, new: float, measured: dict) -> float:
    """How far NEW is from S's shown value, in units of the limit S is judged with (MTBF: of
    the display's 0.05 decade; T0: of 3 ps of clock-to-Q, tau ln(new / old))."""
    fam = F.family(s.key)
    if fam == "mtbf":
        return abs(math.log10(new / s.value)) / F.MTBF_DISPLAY
    if fam == "T0":
        return abs(measured["tau"] * math.log(new / s.value)) / F.TOLERANCES["T0"].abs
    if fam == "balance":
        return abs(new - s.value) / F.BALANCE_AGREE
    ref = measured.get(s.key)
    ref = ref["tau"] if isinstance(ref, dict) else ref
    return abs(new - s.value) / F.TOLERANCES[fam].limit(s.value if ref is None else ref)


def damages(text: str, shown: list[F.Shown], measured: dict) -> list[Damage]:
    """Deliberate test bugs: damaged copies of TEXT for every figure shown with a value that the
    bench judges (SHOWN: those): x2, x0.5, the pair swapped (rise/fall; static/toggling;
    held/cycled; 2/3-stage MTBF), and the better D edge's tau taken for the worse."""
    out = []
    for s in (x for x in shown if x.value):
        for f, kind in ((2.0, "x2"), (0.5, "x0.5")):
            out.append(Damage(kind, s, edit(text, [(s, F.format_like(s, s.value * f))]),
                              moved_by(s, s.value * f, measured)))
    for a_key, b_key in F.PAIRS:
        for a in (x for x in shown if x.key == a_key and x.value is not None):
            b = F._partner(shown, a, b_key)
            if b is not None:
                out.append(Damage("swapped", a, edit(text, [(a, b.text), (b, a.text)]), moved_by(a, b.value, measured)))
    for w in (x for x in shown if x.key == "tau" and x.value is not None):
        edges = [F._partner(shown, w, f"tau_{e}") for e in ("rise", "fall")]
        if None not in edges:
            better = min(edges, key=lambda x: x.value)
            out.append(Damage("better edge", w, edit(text, [(w, F.format_like(w, better.value))]),
                              moved_by(w, better.value, measured)))
    return out


def damaged_checks(report: str, cell: str, corner: str, measured: dict, datasheet: str | None = None):
    """(damage, verdicts of the check on the damaged copy) for every damage of CELL's figures at
    CORNER in the report and in its datasheet (the other text kept undamaged)."""
    def of(text, reader):
        return [s for s in reader(text, cell) if s.corner == corner] if text else []
    base_r, base_d = of(report, F.report_figures), of(datasheet, F.datasheet_figures)
    judged = {v.shown for v in F.judge(base_r + base_d, measured)}
    for d in damages(report, [s for s in base_r if s in judged], measured):
        yield d, F.judge(of(d.text, F.report_figures) + base_d, measured)
    for d in damages(datasheet, [s for s in base_d if s in judged], measured) if datasheet else ():
        yield d, F.judge(base_r + of(d.text, F.datasheet_figures), measured)
