# ----------------------------------------------------------------------------
# test_pins.py: pin places on the router's tracks
# ----------------------------------------------------------------------------

import re

import pytest

from furrow import views
from furrow.layout import pins
from furrow.layout import rules as R
from furrow.layout.mag import Rect

from conftest import ROOT

U = R.units


def around(x, y, half=0.085):
    return Rect(U(x - half), U(y - half), U(x + half), U(y + half))


# one pin on the crossing (0.69, 1.19)
def test_place_inside_its_li():
    assert pins.faults({"A": (U(0.69), U(1.19))}, {"A": [around(0.69, 1.19)]}) == []


@pytest.mark.parametrize("side", ["x0", "x1", "y0", "y1"])
def test_place_past_its_li(side):
    """The li1 0.005 um short of the mcon place on any side."""
    li = around(0.69, 1.19)
    cut = {"x0": Rect(li.x0 + 1, li.y0, li.x1, li.y1), "x1": Rect(li.x0, li.y0, li.x1 - 1, li.y1),
           "y0": Rect(li.x0, li.y0 + 1, li.x1, li.y1), "y1": Rect(li.x0, li.y0, li.x1, li.y1 - 1)}[side]
    found = pins.faults({"A": (U(0.69), U(1.19))}, {"A": [cut]})
    assert len(found) == 1 and "not wholly inside" in found[0]


@pytest.mark.parametrize("x, y", [(0.695, 1.19), (0.69, 1.195)])
def test_place_off_a_track(x, y):
    found = pins.faults({"A": (U(x), U(y))}, {"A": [around(x, y, 0.2)]})
    assert len(found) == 1 and "off the tracks" in found[0]


@pytest.mark.parametrize("apart, fits", [(0.68, True), (0.34, False)])
def test_two_places_in_one_column(apart, fits):
    places = {"A": (U(1.15), U(0.85)), "B": (U(1.15), U(0.85 + apart))}
    li = {"A": [around(1.15, 0.85)], "B": [around(1.15, 0.85 + apart)]}
    found = pins.faults(places, li)
    if fits:
        assert found == []
    else:
        assert len(found) == 1 and "one column" in found[0]


@pytest.mark.parametrize("gap, fits", [(0.19, True), (0.185, False)])
def test_two_places_on_a_diagonal(gap, fits):
    """Squares whose nearest corners stand gap um apart, 45 degrees off."""
    step = 0.17 + gap / 2 ** 0.5
    places = {"A": (U(1.0), U(1.0)), "B": (U(1.0 + step), U(1.0 + step))}
    found = [f for f in pins.faults(places, {}) if "mcon places" in f]
    assert (found == []) == fits


def test_places_in_both_orders():
    """The pair rule does not depend on which pin is named first."""
    a, b = (U(1.15), U(0.85)), (U(1.15), U(1.19))
    assert pins.pair_fault("A", a, "B", b) and pins.pair_fault("B", b, "A", a)


def test_no_places_is_no_pass():
    """A pin with no li1 at all is refused, never passed over."""
    found = pins.faults({"A": (U(0.69), U(1.19))}, {})
    assert found and "not wholly inside" in found[0]


# ----------------------------------------------------------------------------
# committed views
# ----------------------------------------------------------------------------

LIBRARY = [f"{family}_{drive}" for family, drive in views.CELLS]


def lef_pins(cell):
    """li1 rectangles of each signal pin in the committed LEF, in Magic units."""
    text = (ROOT / "views" / "lef" / f"{cell}.lef").read_text()
    found = {}
    for name, body in re.findall(r"PIN (\S+)\n(.*?)END \1", text, re.S):
        if "USE SIGNAL" not in body:
            continue
        layer = None
        for line in body.splitlines():
            line = line.strip()
            if line.startswith("LAYER"):
                layer = line.split()[1]
            elif line.startswith("RECT") and layer == "li1":
                x0, y0, x1, y1 = (U(float(v)) for v in line.split()[1:5])
                found.setdefault(name, []).append(Rect(x0, y0, x1, y1))
    return found


def mag_places(cell):
    """Centre of each signal pin's label in the committed layout."""
    text = (ROOT / "views" / "mag" / f"{cell}.mag").read_text()
    found = {}
    for x0, y0, x1, y1, name in re.findall(r"^flabel locali s (-?\d+) (-?\d+) (-?\d+) (-?\d+) .* (\S+)$",
                                           text, re.M):
        found[name] = ((int(x0) + int(x1)) // 2, (int(y0) + int(y1)) // 2)
    return found


@pytest.mark.parametrize("cell", LIBRARY)
def test_committed_pins_keep_the_rules(cell):
    places, li = mag_places(cell), lef_pins(cell)
    assert places and set(places) == set(li), cell
    assert pins.faults(places, li) == []


@pytest.mark.parametrize("cell", LIBRARY)
def test_poly_contacts_clear_of_the_sides(cell):
    """npc, 0.1 um round a poly licon, keeps npc.2's 0.27 um from each side."""
    text = (ROOT / "views" / "mag" / f"{cell}.mag").read_text()
    width = int(re.search(r"^string FIXED_BBOX 0 0 (\d+) \d+$", text, re.M).group(1))
    block = re.search(r"<< polycont >>\n(.*?)\n<<", text, re.S).group(1)
    for line in block.splitlines():
        x0, _, x1, _ = map(int, line.split()[1:5])
        assert x0 >= U(0.37) and x1 <= width - U(0.37), (cell, line)


@pytest.mark.parametrize("cell", LIBRARY)
def test_hvtp_crosses_the_row_edge(cell):
    """Every cell carries hvtp across its whole width within hvtp.1's 0.38 um of
    the row edge, so that no hole meets a cell of the next row."""
    text = (ROOT / "views" / "mag" / f"{cell}.mag").read_text()
    width = int(re.search(r"^string FIXED_BBOX 0 0 (\d+) \d+$", text, re.M).group(1))
    values = list(map(int, re.search(r"^string MASKHINTS_HVTP (.*)$", text, re.M).group(1).split()))
    assert len(values) % 4 == 0
    x = 0
    for x0, y0, x1, y1 in sorted(zip(*[iter(values)] * 4)):
        assert x0 <= x and y1 == R.HEIGHT and y0 <= R.HEIGHT - R.HVTP_WIDTH, (cell, x0, y0)
        x = max(x, x1)
    assert x == width
