"""What a bank is: channel count, depth, reset polarity, drive, reset-synchroniser depth, and the
leaf cells and pins that follow from them. Validation gives one line saying what is allowed.

Reset mapping (README, "The tiler"): every channel cell has an active-low asynchronous pin
(RESET_B or SET_B), and the library has no inverter, so the bank's reset input is always the
active-low RST_B through one irqsync_rstsync<k>_l per channel (asynchronous assert, synchronous
release). RESET picks the value the outputs take while reset: low = the R cells clear Q to 0,
high = the S cells preset Q to 1. The _h reset synchronisers (RST -> RST_SYNC, active high) cannot
drive an active-low pin without an inverter, so the tiler does not use them.
"""
from __future__ import annotations

from dataclasses import dataclass

MAX_CHANNELS = 64
DEPTHS = (2, 3)
RESETS = ("low", "high")
DRIVES = (1, 2)
RESETSYNCS = (2, 3)


class SpecError(ValueError):
    """Bad bank parameters; the message is one line saying what is allowed."""


def _int(name: str, value, allowed: str) -> int:
    try:
        if isinstance(value, bool) or float(value) != int(float(value)):
            raise ValueError
        return int(float(value))
    except (TypeError, ValueError):
        raise SpecError(f"{name}={value!r} is not a whole number; allowed: {allowed}") from None


def _choice(name: str, value, allowed: tuple) -> int:
    v = _int(name, value, "|".join(map(str, allowed)))
    if v not in allowed:
        raise SpecError(f"{name}={value!r} is out of range; allowed: {'|'.join(map(str, allowed))}")
    return v


@dataclass(frozen=True)
class Spec:
    channels: int = 64
    depth: int = 2
    reset: str = "low"
    drive: int = 1
    resetsync: int = 2

    @classmethod
    def make(cls, channels=64, depth=2, reset="low", drive=1, resetsync=2) -> "Spec":
        n = _int("CHANNELS", channels, f"1..{MAX_CHANNELS}")
        if not 1 <= n <= MAX_CHANNELS:
            raise SpecError(f"CHANNELS={channels!r} is out of range; allowed: 1..{MAX_CHANNELS}")
        r = str(reset).strip().lower()
        if r not in RESETS:
            raise SpecError(f"RESET={reset!r} is not allowed; allowed: {'|'.join(RESETS)}")
        return cls(n, _choice("DEPTH", depth, DEPTHS), r, _choice("DRIVE", drive, DRIVES),
                   _choice("RESETSYNC", resetsync, RESETSYNCS))

    @property
    def name(self) -> str:
        """irqsync_bank_<N>x<D><l|h>, with _x2 / _rs3 only when they differ from the default."""
        extra = ("_x2" if self.drive == 2 else "") + ("_rs3" if self.resetsync == 3 else "")
        return f"irqsync_bank_{self.channels}x{self.depth}{self.reset[0]}{extra}"

    @property
    def sync_cell(self) -> str:
        return f"irqsync_sync{self.depth}{'r' if self.reset == 'low' else 's'}_x{self.drive}"

    @property
    def sync_reset_pin(self) -> str:
        return "RESET_B" if self.reset == "low" else "SET_B"

    @property
    def rstsync_cell(self) -> str:
        return f"irqsync_rstsync{self.resetsync}_l"

    @property
    def reset_port(self) -> str:
        return "RST_B"


# Roles of the leaf pins: (cell kind, pin) -> net template; {i} is the channel index.
def channel_nets(spec: Spec, i: int) -> dict[tuple[str, str], str]:
    return {("rst", "CLK"): "CLK", ("rst", "RST_B"): spec.reset_port,
            ("rst", "RST_SYNC_B"): f"rs[{i}]",
            ("sync", "CLK"): "CLK", ("sync", "D"): f"D[{i}]",
            ("sync", spec.sync_reset_pin): f"rs[{i}]", ("sync", "Q"): f"Q[{i}]"}
