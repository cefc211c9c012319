# ----------------------------------------------------------------------------
# test_evaluate_rmerge4.py: the evaluate bench on stand-in cells
# ----------------------------------------------------------------------------

import pytest

import decks
from conftest import CASES

DECK = decks.BENCHES / "evaluate_rmerge4.sp"
VDD = 1.8

# the row's edge, ns: 0.079 from 20% to 80% on a straight ramp
EDGE_20_80 = 0.079
RAIL_TO_RAIL = EDGE_20_80 / 0.6


def threshold(level=0.8, wn=1, wm=1):
    text = (CASES / "evaluate_rmerge4_threshold.spice").read_text()
    return text.replace("params: level=0.8 wn=1 wm=1", f"params: level={level} wn={wn} wm={wm}")


def delay(level, weight=1):
    """Input at 50% to Y at 50%, ns, when Y crosses as weight times the input
    reaches level*VDD on the straight ramp."""
    return (level / weight - 0.5) * RAIL_TO_RAIL


def test_the_edge_is_0_079_ns_from_20_to_80_percent(tmp_path):
    """Y crossing at 80% and at 20% of the input: the two delays differ by
    the edge's 20-80% time, 0.079 ns. A 0.079 ns 10-90% ramp gives 0.059 ns."""
    late = decks.run(DECK, threshold(level=0.8), VDD, folder=tmp_path / "late")
    early = decks.run(DECK, threshold(level=0.2), VDD, folder=tmp_path / "early")
    assert late["delay_ns"] == pytest.approx(delay(0.8), abs=5e-4)
    assert early["delay_ns"] == pytest.approx(delay(0.2), abs=5e-4)
    assert late["delay_ns"] - early["delay_ns"] == pytest.approx(EDGE_20_80, abs=5e-4)


@pytest.mark.parametrize("slow", ["wn", "wm"])
def test_worst_of_the_five_inputs(slow, tmp_path):
    """N (fired first) or M (fired last) at 0.9 of the others' weight: its
    later Y and its x, 10% of VDD above ground, are the figures."""
    found = decks.run(DECK, threshold(**{slow: 0.9}), VDD, folder=tmp_path)
    assert found["delay_ns"] == pytest.approx(delay(0.8, 0.9), abs=5e-4)
    assert found["delay_ns"] > delay(0.8) + 0.01
    assert found["x_low_pct"] == pytest.approx(10, abs=0.05)


def test_missing_cell_fails(tmp_path):
    with pytest.raises(decks.DeckError):
        decks.run(DECK, "* no cells\n", VDD, folder=tmp_path)


def test_garbled_cell_fails(tmp_path):
    with pytest.raises(decks.DeckError):
        decks.run(DECK, threshold().replace("By Y VGND V =", "By Y VGND V = one +"), VDD,
                  folder=tmp_path)
