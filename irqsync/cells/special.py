"""Reset synchronisers with a tied data input (README, Cells), drawn from the sync.py fragments.

    cell  = stage N | ... | stage 1 | tie | clock generator        (left to right)

rstsync<n>_l: the R chain, d1 tied high, RST_B -> rst by the clock generator's inverter.
rstsync<n>_h: the S chain without the SET_B inverter: RST drives `set` (NOR2, mb pull-downs)
on the LP line directly; d1 tied low.

The tie is one gate column `| tp T tv` as in irqsync_tiehi/tielo: the diode-connected device's
drain (column tp, its own row) reaches the shared gate by a pad beyond that row (B under the NMOS
for tie-high, T over the PMOS for tie-low), so no gate sits on a rail. Its supply column tv meets
the clock generator, whose gap pins reach left over the break (as after a stage's v3). The other row's drain is
d1, carried to stage 1's data column on a Metal2 line in the gap (on the side of the N/P gap
where that row's strap ends: V for the PMOS, G for the NMOS).
"""
from __future__ import annotations

from dataclasses import replace

from irqsync.cells.flop import build, q_pin
from irqsync.cells.sync import chain, clock_gen
from irqsync.layout.rowplan import SUPPLY as V, Dev, Plan, concat, rename

# level -> (diode net, (W N, W P)) as in the CDL headers
TIE = {"hi": ("tx", (0.36, 0.75)), "lo": ("ty", (0.50, 0.54))}


def tie(level: str, out: str) -> Plan:
    """Tie-high (diode NMOS tx, PMOS drives `out`) or tie-low (diode PMOS ty, NMOS drives `out`)."""
    diode, (wn, wp) = TIE[level]
    hi = level == "hi"
    n, p = (diode, out) if hi else (out, diode)
    pad_lvl = "B" if hi else "T"
    via_lvl = "V" if hi else "G"
    return Plan(cols=[("|", 0), ("c", "tp", n, p), ("g", "T", [("NP", pad_lvl, -1, None)]), ("c", "tv", V, V)],
                devices={"T": Dev(diode, diode, wn, wp)},
                routes=[(pad_lvl, diode, "tp", "T")],
                vias=[(out, "tp", via_lvl), (out, "s1.d", via_lvl)],
                m2={out: via_lvl})


def rstsync_plan(n: int, active: str) -> Plan:
    """active "l": pins RST_B / RST_SYNC_B; "h": pins RST / RST_SYNC."""
    if active == "l":
        body = chain(n, "R", d_in="d1", q_out="RST_SYNC_B")
        ck = clock_gen("rst", "RST_B")
        t, q = tie("hi", "d1"), "RST_SYNC_B"
    else:
        body = chain(n, "S", d_in="d1", q_out="RST_SYNC", line="RST")
        ck = clock_gen("RST", "RST", inverter=False)
        t, q = tie("lo", "d1"), "RST_SYNC"
    p = concat(body, rename(t, {}, "tie"), rename(ck, {}, "ck"))
    p.pins.append(replace(q_pin(1, f"s{n}"), name=q))
    return p


def cells() -> dict:
    out = {}
    for n in (2, 3):
        for a in "lh":
            name = f"irqsync_rstsync{n}_{a}"
            out[name] = lambda n=n, a=a, name=name: build(rstsync_plan(n, a), name)
    return out
