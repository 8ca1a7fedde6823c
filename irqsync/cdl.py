"""The one CDL / SPICE netlist reader: sizes, subckts, transistors and pin directions.

Standard library only, so every layer may read a netlist (the row engine checks a plan against
the cell's CDL, the views count its transistors, the benches simulate it, the checks copy it into
their runs). Two subckt readers are kept because their callers need different things of a file
that defines a subckt twice or carries comment lines:

* `subckt(text, name)`: the FIRST definition, its lines as written (comments kept), for a text
  that is copied on (an LVS netlist, a report);
* `subckts(text)`: every definition (a later one of a name replaces an earlier one), continuation
  lines joined and comments dropped, for the benches' decks.
"""
from __future__ import annotations

import re
from pathlib import Path


def cdl_um(v: str) -> float:
    """A CDL size ('500.00n', '0.5u', '5e-07') in um."""
    m = re.fullmatch(r"([0-9.eE+-]+)([a-zA-Z]*)", v)
    scale = {"": 1e6, "u": 1.0, "n": 1e-3, "m": 1e3}[m.group(2).lower()[:1]]
    return float(m.group(1)) * scale


# ----------------------------------------------------------------------------- transistors
def read_cdl_named(path: Path, cell: str) -> list[tuple]:
    """[(name, (model, gate, frozenset(d, s), w_um), line number, line)] of subckt `cell`."""
    out, inside = [], False
    for n, line in enumerate(Path(path).read_text().splitlines(), 1):
        t = line.split()
        if not t or t[0].startswith("*"):
            continue
        if t[0].upper() == ".SUBCKT":
            inside = t[1] == cell
        elif t[0].upper() == ".ENDS":
            inside = False
        elif inside and t[0][0] in "Mm":
            kv = dict(x.split("=", 1) for x in t if "=" in x)
            model = next(x for x in t if x.startswith("sg13_"))
            out.append((t[0], (model, t[2], frozenset((t[1], t[3])), round(cdl_um(kv["w"]), 4)), n, line.strip()))
    return out


def read_cdl(path: Path, cell: str) -> list[tuple]:
    """[(model, gate, frozenset(d, s), w_um)] of subckt `cell` (bulk ignored)."""
    return [d for _, d, _, _ in read_cdl_named(path, cell)]


# ----------------------------------------------------------------------------- subckts
def subckt(cdl_text: str, name: str) -> tuple[list[str], list[str]] | None:
    """(pins, body lines) of subckt `name` in a CDL text (continuation lines joined)."""
    text = re.sub(r"\n\+", " ", cdl_text)
    m = re.search(rf"^\.SUBCKT\s+{re.escape(name)}\b([^\n]*)\n(.*?)^\.ENDS", text, re.I | re.M | re.S)
    if not m:
        return None
    return m.group(1).split(), [ln for ln in m.group(2).splitlines() if ln.strip()]


def _logical_lines(text: str) -> list[str]:
    out: list[str] = []
    for raw in text.splitlines():
        s = raw.rstrip()
        if s.startswith("+") and out:
            out[-1] += " " + s[1:].strip()
        else:
            out.append(s)
    return out


def subckts(text: str) -> dict[str, tuple[str, list[str], list[str]]]:
    """name(lower) -> (name, ports, body lines) of every .SUBCKT in TEXT."""
    res: dict[str, tuple[str, list[str], list[str]]] = {}
    cur = None
    for ln in _logical_lines(text):
        tok = ln.split()
        if not tok:
            continue
        kw = tok[0].lower()
        if kw == ".subckt":
            cur = (tok[1], [t for t in tok[2:] if "=" not in t], [])
        elif kw == ".ends" and cur:
            res[cur[0].lower()] = cur
            cur = None
        elif cur and not ln.lstrip().startswith("*"):
            cur[2].append(ln)
    return res


def pininfo(cdl: str, name: str) -> dict[str, str]:
    """Pin -> I/O/B from the subckt's *.PININFO line."""
    m = re.search(rf"^\.SUBCKT\s+{re.escape(name)}\b.*?\n\*\.PININFO(.*?)$", cdl, re.M | re.S | re.I)
    return dict(p.split(":") for p in m.group(1).split()) if m else {}


# ----------------------------------------------------------------------------- whole files
def preamble(cdl: str) -> str:
    """The comment lines before the first .SUBCKT, joined (a cell's CDL states its sizing there)."""
    return " ".join(ln.strip("* ") for ln in cdl.split(".SUBCKT")[0].splitlines() if ln.startswith("*"))


def definitions(cdl: str) -> str:
    """The text from the first .SUBCKT on (the preamble dropped); ValueError without one."""
    return cdl[cdl.upper().index(".SUBCKT"):].strip()


SUBCKT = re.compile(r"^\.SUBCKT\s+(\S+).*?^\.ENDS\b[^\n]*\n?", re.M | re.S | re.I)


def merged_cdl(texts: list[str]) -> str:
    """CDL texts joined with each subckt once: the bank's CDL carries its leaf cells' subckts,
    which the cells' own CDL also defines (KLayout stops on a redefinition). A second definition
    must equal the first (ignoring blank space), else ValueError: never pick one silently."""
    seen: dict[str, str] = {}
    out = []
    for text in texts:
        def keep(m: re.Match) -> str:
            name, body = m.group(1).upper(), " ".join(m.group(0).split())
            if name not in seen:
                seen[name] = body
                return m.group(0)
            if seen[name] != body:
                raise ValueError(f"two different CDL definitions of {name}")
            return ""
        out.append(SUBCKT.sub(keep, text))
    return "".join(t + "\n" for t in out)
