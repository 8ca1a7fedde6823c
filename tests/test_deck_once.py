"""No deck simulated twice: the characteriser's runner (irqsync.char.spice) and the independent
bench's (irqsync_xbench.spice) each answer a deck they ran before from its first run, and run again
when anything the deck reads differs (its text, or the content of a file it includes, even at the
same path). Each counts its ngspice processes through its own inner runner here."""
from __future__ import annotations

import pytest

from conftest import require
from irqsync.char import spice as CS
from irqsync.kit.rules import pdk_dir
from irqsync_xbench import spice as XS


def op_deck(r: str, include: str = "") -> str:
    models = pdk_dir() / "libs.tech" / "ngspice" / "models" / "cornerMOSlv.lib"
    return (f"* one resistor\n.lib {models} mos_tt\n{include}V1 a 0 1.2\nR1 a 0 {r}\n.op\n"
            f".control\nop\nprint i(V1)\n.endc\n.end\n")


@pytest.fixture
def counted(monkeypatch):
    """{runner: ngspice processes started} while the test runs."""
    n = {"char": 0, "xbench": 0}
    inner_char, inner_x = CS._run, XS._run_text

    def char(*a, **k):
        n["char"] += 1
        return inner_char(*a, **k)

    def xb(*a, **k):
        n["xbench"] += 1
        return inner_x(*a, **k)
    monkeypatch.setattr(CS, "_run", char)
    monkeypatch.setattr(XS, "_run_text", xb)
    return n


def test_characteriser_runs_a_deck_once(counted):
    require("ngspice")
    deck = op_deck("1k")
    first, _ = CS.run_deck(deck)
    again, _ = CS.run_deck(deck)
    assert again == first and counted["char"] == 1
    CS.run_deck(op_deck("2k"))                          # another deck runs
    CS.run_deck(deck, raw=True)                         # a rawfile run is never answered from a log
    assert counted["char"] == 3


def test_independent_bench_runs_a_deck_once_and_reads_what_it_includes(counted, tmp_path):
    require("ngspice")
    inc = tmp_path / "part.spice"
    inc.write_text("R2 a 0 1k\n")
    deck = op_deck("1k", f".include {inc}\n")
    a = XS.run_text(deck, tmp_path, "a", [])
    b = XS.run_text(deck, tmp_path, "b", [])
    assert b is a and counted["xbench"] == 1
    inc.write_text("R2 a 0 3k\n")                        # the same path, other content: a new run
    c = XS.run_text(deck, tmp_path, "c", [])
    assert c is not a and counted["xbench"] == 2
    assert XS.deck_key(deck) != XS.deck_key(deck.replace("1k\n.op", "5k\n.op"))
