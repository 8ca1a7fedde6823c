"""Shared ngspice plumbing for the benches: corners, netlist reading and one-process runs.

A netlist is a SPICE file (X-instance MOSFETs, as the kit's spice/ view or a Magic/kpex extraction)
or a kit-style CDL (``M... sg13_lv_nmos``); M-lines whose model is an ``sg13_*`` subckt are turned
into X-lines on the fly.  Ports are always mapped by name, since extractors write their own order.
Every run is its own ngspice process with OMP_NUM_THREADS=1 (parallel runs slow ~20x otherwise)
and PDK=ihp-sg13g2 (the kit's .spiceinit reads $PDK). A deck is simulated once per process: the same
text again (a search's point checked a second time) is answered with the first run's log.
"""
from __future__ import annotations

import hashlib
import os
import re
import subprocess
import tempfile
import threading
from collections import OrderedDict
from pathlib import Path

import numpy as np

from irqsync.cdl import subckts
from irqsync.kit.rules import pdk_dir

# corner -> (model section of cornerMOSlv.lib, VDD in V, temperature in C)
CORNERS = {
    "typ": ("mos_tt", 1.20, 25.0),
    "slow": ("mos_ss", 1.08, 125.0),
    "fast": ("mos_ff", 1.32, -40.0),
}


def corner_header(corner: str) -> str:
    """The .lib and .temp lines of a deck at CORNER."""
    lib, _, temp = CORNERS[corner]
    models = pdk_dir() / "libs.tech" / "ngspice" / "models" / "cornerMOSlv.lib"
    return f".lib {models} {lib}\n.temp {temp}"


def pwl(points) -> str:
    """PWL argument list from (time, value) pairs."""
    return " ".join(f"{float(t)!r} {float(v)!r}" for t, v in points)


# ----------------------------------------------------------------------------- netlist
_MOS_MODELS = re.compile(r"^sg13_(lv|hv)_(nmos|pmos)$", re.I)


def m_to_x(line: str) -> str:
    """A CDL MOSFET line (M name d g s b sg13_lv_nmos ...) as the X-call the kit models need."""
    tok = line.split()
    if tok and tok[0][0] in "Mm" and len(tok) >= 6 and _MOS_MODELS.match(tok[5]):
        return "X" + line.lstrip()
    return line


def load_subckt(path: str | Path, name: str) -> tuple[list[str], str]:
    """Return (ports, spice text) of NAME and every subckt it instantiates from the same file."""
    subs = subckts(Path(path).read_text())
    if name.lower() not in subs:
        raise SystemExit(f"{path}: no .SUBCKT {name}")
    done: list[str] = []
    text: list[str] = []

    def emit(n: str) -> None:
        if n in done:
            return
        done.append(n)
        real, ports, body = subs[n]
        body = [m_to_x(b) for b in body]
        for b in body:
            t = b.split()
            if t and t[0][0] in "Xx":
                cand = [x for x in t[1:] if "=" not in x]
                if cand and cand[-1].lower() in subs:
                    emit(cand[-1].lower())
        text.append(f".subckt {real} {' '.join(ports)}")
        text.extend(body)
        text.append(".ends")

    emit(name.lower())
    return subs[name.lower()][1], "\n".join(text)


# ----------------------------------------------------------------------------- running
def _env() -> dict[str, str]:
    return dict(os.environ, PDK="ihp-sg13g2", OMP_NUM_THREADS="1")


def _spiceinit() -> str:
    # ngspice sets its OpenMP thread count from `num_threads` (default: every core it may use),
    # overriding OMP_NUM_THREADS; under `taskset -c 0,1` with other runs the idle thread spins and
    # a functional bench took 63 s CPU instead of 7.4 s. One thread per run, as intended above.
    return "set num_threads=1\n" + (pdk_dir() / "libs.tech" / "ngspice" / ".spiceinit").read_text()


# logs of the decks this process ran without a rawfile, by the digest of their text (ngspice
# gives the same log for the same deck; the deck holds the netlist's text, not its path)
_LOGS: OrderedDict[str, str] = OrderedDict()
_LOGS_LOCK = threading.Lock()
LOGS_KEPT = 4096                 # the most recent ones (a log is a few kB)


def run_deck(deck: str, raw: bool = False, timeout: float = 1200) -> tuple[str, dict | None]:
    """Run DECK in a fresh temp dir with the kit's .spiceinit; a deck without a rawfile that this
    process ran before is not run again (its log is returned).

    Returns (stdout + stderr, vectors) where vectors maps lower-case names to numpy arrays read
    from the binary rawfile when RAW is true (the deck's .save lines choose what is in it)."""
    if raw:
        return _run(deck, True, timeout)
    key = hashlib.sha256(deck.encode()).hexdigest()
    with _LOGS_LOCK:
        if key in _LOGS:
            _LOGS.move_to_end(key)
            return _LOGS[key], None
    log, _ = _run(deck, False, timeout)
    with _LOGS_LOCK:
        _LOGS[key] = log
        while len(_LOGS) > LOGS_KEPT:
            _LOGS.popitem(last=False)
    return log, None


def _run(deck: str, raw: bool, timeout: float) -> tuple[str, dict | None]:
    with tempfile.TemporaryDirectory(prefix="ngs_") as td:
        (Path(td) / ".spiceinit").write_text(_spiceinit())
        (Path(td) / "tb.sp").write_text(deck)
        cmd = ["ngspice", "-b"] + (["-r", "out.raw"] if raw else []) + ["tb.sp"]
        r = subprocess.run(cmd, cwd=td, env=_env(), capture_output=True, text=True,
                           timeout=timeout)
        log = r.stdout + r.stderr
        vecs = None
        if raw:
            rawfile = Path(td) / "out.raw"
            if not rawfile.is_file():
                raise RuntimeError("ngspice wrote no rawfile:\n" + log[-3000:])
            vecs = read_raw(rawfile)
    return log, vecs


def read_raw(path: Path) -> dict[str, np.ndarray]:
    """Vectors of a real-valued ngspice rawfile (binary or ascii), keyed by lower-case name."""
    data = path.read_bytes()
    names: list[str] = []
    npts = nvars = 0
    pos = 0
    while True:
        end = data.index(b"\n", pos)
        line = data[pos:end].decode("latin-1")
        pos = end + 1
        key = line.split(":", 1)[0].strip().lower()
        if key == "no. variables":
            nvars = int(line.split(":", 1)[1])
        elif key == "no. points":
            npts = int(line.split(":", 1)[1])
        elif key == "variables":
            for _ in range(nvars):
                end = data.index(b"\n", pos)
                names.append(data[pos:end].decode().split()[1].lower())
                pos = end + 1
        elif key == "binary":
            arr = np.frombuffer(data, dtype="<f8", count=npts * nvars, offset=pos)
            break
        elif key == "values":
            vals = data[pos:].decode().split()
            arr = np.array([float(v) for i, v in enumerate(vals) if i % (nvars + 1)])
            npts = len(arr) // nvars
            break
    arr = arr.reshape(npts, nvars)
    return {n: arr[:, i] for i, n in enumerate(names)}


def measurements(log: str) -> dict[str, float]:
    """`.meas` results printed by ngspice (name = value), keyed by lower-case name."""
    return {m.group(1).lower(): float(m.group(2))
            for m in re.finditer(r"^(\w+)\s*=\s*([-+0-9.eE]+)", log, re.M)}
