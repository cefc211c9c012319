# ----------------------------------------------------------------------------
# test_write_bit.py: the write_bit bench on stand-in bits
# ----------------------------------------------------------------------------

import math
import subprocess

import pytest

import decks
from conftest import CASES

DECK = decks.BENCHES / "write_bit.sp"

# ln 2 of the stand-ins' 200 and 500 ohm into 1 pF, ns
FAST = math.log(2) * 0.2
SLOW = math.log(2) * 0.5


def stand_in(name):
    return (CASES / f"rf_bit_wl_{name}.spice").read_text()


def printed(cells, folder):
    """Figure lines of one plain ngspice run, whatever else it said."""
    text, cells = decks.compose(DECK, cells, 1.8, 25)
    (folder / "run.sp").write_text(text)
    (folder / "cells.spice").write_text(cells)
    done = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, capture_output=True,
                          text=True, timeout=decks.TIMEOUT, stdin=subprocess.DEVNULL)
    lines = (done.stdout + done.stderr).splitlines()
    return [line for line in lines if decks.FIGURE.match(line.strip())]


@pytest.mark.parametrize("case, rise, fall", [
    ("rise_slow", SLOW, FAST),
    ("fall_slow", FAST, SLOW),
])
def test_worse_write(case, rise, fall, tmp_path):
    figures = decks.run(DECK, stand_in(case), folder=tmp_path)
    assert figures["rise_ns"] == pytest.approx(rise, rel=0.02)
    assert figures["fall_ns"] == pytest.approx(fall, rel=0.02)
    assert figures["delay_ns"] == max(figures["rise_ns"], figures["fall_ns"])


@pytest.mark.parametrize("case", ["stuck", "no_fall"])
def test_failed_write_prints_nothing(case, tmp_path):
    with pytest.raises(decks.DeckError):
        decks.run(DECK, stand_in(case), folder=tmp_path / "run")
    assert printed(stand_in(case), tmp_path) == []


def test_missing_load(tmp_path):
    cells = stand_in("rise_slow").split(".subckt rf_rdpd_1")[0]
    with pytest.raises(decks.DeckError, match="unknown subckt"):
        decks.run(DECK, cells, folder=tmp_path)


def test_garbled_bit(tmp_path):
    cells = stand_in("rise_slow").replace(".ends rf_bit_wl_1", "")
    with pytest.raises(decks.DeckError):
        decks.run(DECK, cells, folder=tmp_path)
