# ----------------------------------------------------------------------------
# test_hold_pchg.py: bitline hold and precharge benches
# ----------------------------------------------------------------------------

import math

import pytest

import decks
from conftest import CASES, ROOT


HOLD = decks.BENCHES / "hold_pchg.sp"
PRECHARGE = decks.BENCHES / "precharge_pchg.sp"
HAND = CASES / "hold_pchg_hand.sp"
VDD = 1.8

# bench timing, s
WIRING = 4e-15
RELEASE = 2.049375e-9
STEP = 3.049375e-9
END = 10.003e-6
NOISE = 0.15


def stand_in(name):
    return (CASES / f"{name}.spice").read_text()


def leaky(pulldowns, noise):
    """Y of hold_pchg_leaky in % of VDD: twice the settled droop of BL, with
    1 uS of keeper against 10 nS and 10 nS per volt of RWL per pull-down."""
    keeper, leak, gain = 1e-6, 1e-8, 1e-8
    droop = pulldowns * (leak + noise * gain) / (keeper + pulldowns * leak)
    return 200 * droop


def sinking(pulldowns, noise):
    """BL droop of hold_pchg_sinking in % of VDD: 100 pA from BL, and 10 pS
    per volt of RWL per pull-down, into the wiring and 2 fF per pull-down."""
    charge = 100e-12 * (END - RELEASE) + pulldowns * 1e-11 * noise * VDD * (END - STEP)
    return 100 * charge / (WIRING + pulldowns * 2e-15) / VDD


def expected(droop):
    return {
        "droop_rdpd1_pct": droop(8, 0),
        "noise_droop_rdpd1_pct": droop(8, NOISE),
        "droop_rdpd2_pct": droop(16, 0),
        "noise_droop_rdpd2_pct": droop(16, NOISE),
    }


# ----------------------------------------------------------------------------
# stand-ins
# ----------------------------------------------------------------------------

# leaky: sixteen pull-downs droop more and Y rises more than BL falls.
# sinking: eight pull-downs droop more and BL falls more than Y rises.
@pytest.mark.parametrize("case, droop, worse", [
    ("hold_pchg_leaky", leaky, "rdpd2"),
    ("hold_pchg_sinking", sinking, "rdpd1"),
])
def test_worse_load_and_node(case, droop, worse, tmp_path):
    found = decks.run(HOLD, stand_in(case), VDD, folder=tmp_path)
    for name, value in expected(droop).items():
        assert found[name] == pytest.approx(value, rel=1e-3), name
    assert found["droop_pct"] == found[f"droop_{worse}_pct"]
    assert found["noise_droop_pct"] == found[f"noise_droop_{worse}_pct"]


@pytest.mark.parametrize("deck", [HOLD, PRECHARGE])
def test_bitline_never_precharged(deck, tmp_path):
    with pytest.raises(decks.DeckError, match="when"):
        decks.run(deck, stand_in("hold_pchg_unprecharged"), VDD, folder=tmp_path)


@pytest.mark.parametrize("cell", ["rf_pchg_keep_2", "rf_rdpd_1"])
def test_missing_cell(cell, tmp_path):
    text = stand_in("hold_pchg_leaky")
    start = text.index(f".subckt {cell}")
    end = text.index(f".ends {cell}") + len(f".ends {cell}")
    with pytest.raises(decks.DeckError):
        decks.run(HOLD, text[:start] + text[end:], VDD, folder=tmp_path)


def test_garbled_keeper(tmp_path):
    cells = stand_in("hold_pchg_leaky").replace("Rkeep      VPWR BL 1meg", "Rkeep VPWR BL one")
    with pytest.raises(decks.DeckError):
        decks.run(HOLD, cells, VDD, folder=tmp_path)


def test_precharge_time(tmp_path):
    found = decks.run(PRECHARGE, stand_in("precharge_pchg_switches"), VDD, folder=tmp_path)
    capacitance = WIRING + 16 * 1e-15
    assert found["precharge_ns"] == pytest.approx(10e3 * capacitance * math.log(10) * 1e9, rel=0.01)


# ----------------------------------------------------------------------------
# hand calculation on the kit's models
# ----------------------------------------------------------------------------

def test_hand_droop(tmp_path):
    """BL droop at ff_125C_1v95 is the pull-downs' leakage over the keeper's
    conductance near VDD with Y low, on the extracted rf_rdpd_1 and
    rf_pchg_keep_2; the bench runs on the same two netlists."""
    hot = decks.corner("ff_125C_1v95")
    paths = decks.extracted("rf_rdpd_1", "rf_pchg_keep_2")
    cells = "".join(path.read_text() for path in paths)
    used = " and ".join(str(path.relative_to(ROOT)) for path in paths)

    parts = decks.run(HAND, cells, hot["vdd"], hot["temp"], tmp_path / "hand", process=hot["process"])
    bench = decks.run(HOLD, cells, hot["vdd"], hot["temp"], tmp_path / "bench", process=hot["process"])

    for leak, figure in (("leak_a", "droop_rdpd1_pct"), ("noise_leak_a", "noise_droop_rdpd1_pct")):
        hand = 100 * parts[leak] / parts["conductance_s"] / hot["vdd"]
        assert 0.75 < bench[figure] / hand < 1.33, (
            f"{figure} is {bench[figure]:.4g} % against {hand:.4g} % from the hand calculation, on {used}")
