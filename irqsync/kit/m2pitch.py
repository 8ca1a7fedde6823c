"""Metal2 track pitch derived from the kit's width, space, via and enclosure rules.

Metal2 runs vertically (tech LEF), so the pitch is the centre-to-centre distance of two neighbouring
vertical tracks. Three cases, each for both orientations of the Metal2 pad around a Via1:

* line-on-line: two minimum-width wires             Mn_a + Mn_b
* line-on-via:  a wire next to a Via1 pad            pad/2 + Mn_b + Mn_a/2
* via-on-via:   two Via1 pads side by side           max(pad + Mn_b, V1_a + V1_b)

The Metal2 pad around a Via1 (edge V1_a) needs the side enclosure Mn_c (kit manual, extra rule
M2.c "Min. Metal2 enclosure of Via1") on all sides and the endcap enclosure Mn_c1 (M2.c1 "Min.
Metal2 endcap enclosure of Via1"; only in the pycell JSON) on two opposite sides. So the pad is
V1_a + 2*Mn_c by V1_a + 2*Mn_c1, and it is never narrower than Mn_a:

* 'along':  endcaps along the track (pad long in y) -> across-track width max(Mn_a, V1_a + 2*Mn_c)
* 'across': endcaps across the track (pad long in x) -> across-track width max(Mn_a, V1_a + 2*Mn_c1)

Every pitch is rounded up to the manufacturing grid. `python -m irqsync.kit.m2pitch` writes
reports/m2_pitch.md. No value is typed in here; all come from irqsync.kit.rules.
"""
from __future__ import annotations

import math
import sys
from dataclasses import dataclass
from pathlib import Path

from . import rules

ORIENTATIONS = ("along", "across")


@dataclass(frozen=True)
class Case:
    name: str                   # line-on-line / line-on-via / via-on-via / via-on-via (mixed)
    orientation: str            # along / across / - (no via) / mixed
    terms: tuple                # ((label, value um), ...), the candidates for the pitch
    raw: float                  # largest term, um
    pitch: float                # raw rounded up to the manufacturing grid
    limiting: tuple             # labels of the terms equal to raw (several = tie)


@dataclass(frozen=True)
class M2Pitch:
    rules: dict                 # rule name -> value used
    pad: dict                   # orientation -> across-track pad width
    cases: tuple                # Case, ...
    lef_pitch: float

    def case(self, name: str, orientation: str) -> Case:
        for c in self.cases:
            if c.name == name and c.orientation == orientation:
                return c
        raise KeyError((name, orientation))

    def required(self, orientation: str) -> Case:
        """The largest pitch over all cases usable with pads of this orientation."""
        cs = [c for c in self.cases if c.orientation in (orientation, "-")]
        return max(cs, key=lambda c: c.pitch)

    @property
    def line_on_line(self) -> float:
        return self.case("line-on-line", "-").pitch


def _round_up(v: float, g: float) -> float:
    n = math.ceil(round(v / g, 6))
    return round(n * g, 6)


def _case(name, orientation, terms, g) -> Case:
    terms = tuple((k, round(v, 6)) for k, v in terms)
    raw = max(v for _, v in terms)
    lim = tuple(k for k, v in terms if math.isclose(v, raw, abs_tol=1e-9))
    return Case(name, orientation, terms, raw, _round_up(raw, g), lim)


def compute() -> M2Pitch:
    g = rules.grid()
    r = {k: rules.rule(k) for k in ("Mn_a", "Mn_b", "Mn_c", "Mn_c1", "V1_a", "V1_b")}
    w, s, via = r["Mn_a"], r["Mn_b"], r["V1_a"]
    pad = {"along": max(w, via + 2 * r["Mn_c"]), "across": max(w, via + 2 * r["Mn_c1"])}
    cases = [_case("line-on-line", "-", [("Mn_a + Mn_b (wire space)", w + s)], g)]
    for o in ORIENTATIONS:
        cases.append(_case("line-on-via", o, [("pad/2 + Mn_b + Mn_a/2 (metal space)",
                                               pad[o] / 2 + s + w / 2)], g))
        cases.append(_case("via-on-via", o, [("pad + Mn_b (metal space)", pad[o] + s),
                                             ("V1_a + V1_b (via space)", via + r["V1_b"])], g))
    cases.append(_case("via-on-via", "mixed",
                       [("(pad_along + pad_across)/2 + Mn_b (metal space)",
                         (pad["along"] + pad["across"]) / 2 + s),
                        ("V1_a + V1_b (via space)", via + r["V1_b"])], g))
    return M2Pitch(r, pad, tuple(cases), rules.routing_layer("Metal2").pitch)


def _cmp(p: float, lef: float) -> str:
    if math.isclose(p, lef, abs_tol=1e-9):
        return "= LEF"
    return f"{'<' if p < lef else '>'} LEF by {abs(p - lef):.3f}"


def report(m: M2Pitch) -> str:
    rl = ", ".join(f"{k} = {v:g}" for k, v in m.rules.items())
    lines = [
        "# Metal2 pitch from the kit rules",
        "",
        "Written by `python -m irqsync.kit.m2pitch`. Values in um, read from the kit's rule JSON "
        f"(and the pycell JSON for Mn_c1): {rl}; manufacturing grid {rules.grid():g}. "
        f"Tech LEF Metal2 pitch: {m.lef_pitch:g}.",
        "",
        "Metal2 enclosure of Via1: side Mn_c (manual extra rule M2.c) on all sides, endcap Mn_c1 "
        "(M2.c1) on two opposite sides. Pad width across the track: "
        f"'along' (endcaps along the track) {m.pad['along']:g}, "
        f"'across' (endcaps across the track) {m.pad['across']:g}.",
        "",
        "| case | pad orientation | candidates | set by | pitch (grid) | vs LEF |",
        "|---|---|---|---|---|---|",
    ]
    for c in m.cases:
        cand = "; ".join(f"{k} = {v:g}" for k, v in c.terms)
        by = " and ".join(c.limiting) + (" (tie)" if len(c.limiting) > 1 else "")
        lines.append(f"| {c.name} | {c.orientation} | {cand} | {by} | {c.pitch:g} | "
                     f"{_cmp(c.pitch, m.lef_pitch)} |")
    lines += ["", "## Summary", ""]
    for o in ORIENTATIONS:
        req = m.required(o)
        ties = [c for c in m.cases if c.orientation in (o, "-") and math.isclose(c.pitch, req.pitch)]
        who = ", ".join(f"{c.name}" for c in ties)
        lines.append(f"- Pads '{o}': every case fits a pitch of {req.pitch:g} (set by {who}"
                     f"{' - a tie' if len(ties) > 1 else ''}); {_cmp(req.pitch, m.lef_pitch)}.")
    lol = m.line_on_line
    lines += [
        f"- Line-on-line needs {lol:g} ({_cmp(lol, m.lef_pitch)}).",
    ]
    fits = [o for o in ORIENTATIONS if m.required(o).pitch <= m.lef_pitch + 1e-9]
    over = [o for o in ORIENTATIONS if o not in fits]
    if fits:
        lines.append(f"- At the LEF pitch every case fits with pads '{', '.join(fits)}'.")
    for o in over:
        bad = [c.name for c in m.cases if c.orientation == o and c.pitch > m.lef_pitch + 1e-9]
        lines.append(f"- With pads '{o}' on neighbouring tracks, {', '.join(bad)} does not fit the "
                     "LEF pitch: such pads must not sit side by side on adjacent tracks (stagger "
                     "them or turn them along the track).")
    wide = rules.rule("Mn_e_w")
    if max(m.pad.values()) <= wide:
        lines.append(f"- No pad is wider than Mn_e_w = {wide:g}, so the wide-line space Mn_e "
                     "does not apply.")
    else:
        lines.append(f"- A pad is wider than Mn_e_w = {wide:g}: the wide-line space Mn_e applies "
                     "and is NOT included above.")
    lines.append("")
    return "\n".join(lines)


def main() -> int:
    return rules.report_main("reports/m2_pitch.md", lambda: report(compute()))


if __name__ == "__main__":
    sys.exit(main())
