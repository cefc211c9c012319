# ----------------------------------------------------------------------------
# test_sourcedrain.py: poly.7 on hand-drawn GDS and the library cells
# ----------------------------------------------------------------------------

import html
import os
import re
import subprocess
from pathlib import Path

import klayout.db as db
import pytest

from furrow import sourcedrain, views

from conftest import ROOT

GATE = 0.15
WIDTH = 0.42
WIDE = 0.46
ENDCAP = 0.13


def write(path, shapes, tops=1):
    """A GDS of rectangles in um: (layer, datatype, x0, y0, x1, y1)."""
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell("case")
    for layer, datatype, *corners in shapes:
        index = layout.layer(layer, datatype)
        cell.shapes(index).insert(db.DBox(*corners))
    for extra in range(1, tops):
        layout.create_cell(f"loose{extra}")
    layout.write(str(path))
    return path


def gate(x, width):
    return [(66, 20, x, -ENDCAP, x + GATE, width + ENDCAP)]


def transistor(path, left, right):
    """One gate at x 0, with left and right um of diffusion beyond it."""
    return write(path, [(65, 20, -left, 0, GATE + right, WIDTH)] + gate(0, WIDTH))


def step(path, reach, wide_first=True):
    """Two gates 0.4 um apart on one diffusion; the first (or second) gate is
    wider, and its wider diffusion reaches reach um past it towards the other."""
    if wide_first:
        wide = (65, 20, -0.3, 0, GATE + reach, WIDE)
    else:
        wide = (65, 20, GATE + 0.4 - reach, 0, 2 * GATE + 0.4 + 0.3, WIDE)
    narrow = (65, 20, -0.3, 0, 2 * GATE + 0.4 + 0.3, WIDTH)
    return write(path, [wide, narrow] + gate(0, WIDE) + gate(GATE + 0.4, WIDE))


# ----------------------------------------------------------------------------
# the limit on each side
# ----------------------------------------------------------------------------

def test_diffusion_at_the_limit_is_clean(tmp_path):
    assert sourcedrain.markers(transistor(tmp_path / "a.gds", 0.25, 0.25)) == []


@pytest.mark.parametrize("left, right, centre", [
    (0.245, 0.25, -0.1225),
    (0.25, 0.245, GATE + 0.1225),
])
def test_one_side_just_short_is_found_there(tmp_path, left, right, centre):
    found = sourcedrain.markers(transistor(tmp_path / "a.gds", left, right))
    assert found == [sourcedrain.Marker(round(centre, 4), WIDTH / 2)]


def test_both_sides_short_are_found_in_x_order(tmp_path):
    found = sourcedrain.markers(transistor(tmp_path / "a.gds", 0.2, 0.1))
    assert [marker.x for marker in found] == [-0.1, round(GATE + 0.05, 4)]


@pytest.mark.parametrize("wide_first", [True, False])
def test_a_step_just_short_of_the_wider_gate_is_found(tmp_path, wide_first):
    assert sourcedrain.markers(step(tmp_path / "a.gds", 0.25, wide_first)) == []
    found = sourcedrain.markers(step(tmp_path / "b.gds", 0.245, wide_first))
    assert len(found) == 1
    assert found[0].y == round((WIDTH + WIDE) / 2, 4)
    if wide_first:
        assert found[0].x == round(GATE + 0.1225, 4)
    else:
        assert found[0].x == round(GATE + 0.4 - 0.1225, 4)


def test_a_looser_limit_finds_the_clean_case(tmp_path):
    path = transistor(tmp_path / "a.gds", 0.25, 0.25)
    assert len(sourcedrain.markers(path, limit=0.255)) == 2


def test_bytes_are_measured_as_the_file(tmp_path):
    path = transistor(tmp_path / "a.gds", 0.2, 0.25)
    assert sourcedrain.markers_of(path.read_bytes()) == sourcedrain.markers(path)


def test_the_message_names_three_places_and_the_rest():
    found = [sourcedrain.Marker(float(i), 1.0) for i in range(5)]
    line = sourcedrain.describe(found)
    assert line.startswith("poly.7: 5 places where diffusion extends less than 0.25 um")
    assert "(2.000, 1.000) and 2 more" in line


# ----------------------------------------------------------------------------
# inputs that can't be measured
# ----------------------------------------------------------------------------

def test_a_missing_file_fails(tmp_path):
    with pytest.raises(sourcedrain.RuleError, match="no such GDS"):
        sourcedrain.markers(tmp_path / "absent.gds")


def test_a_garbled_file_fails(tmp_path):
    path = tmp_path / "garbled.gds"
    path.write_text("HEADER 600\nthis is not a stream\n")
    with pytest.raises(sourcedrain.RuleError, match="not readable"):
        sourcedrain.markers(path)


def test_a_file_cut_short_fails(tmp_path):
    whole = transistor(tmp_path / "a.gds", 0.25, 0.25).read_bytes()
    path = tmp_path / "cut.gds"
    path.write_bytes(whole[: len(whole) // 2])
    with pytest.raises(sourcedrain.RuleError):
        sourcedrain.markers(path)


@pytest.mark.parametrize("kept, named", [(66, "diffusion"), (65, "poly")])
def test_a_layout_without_diffusion_or_poly_fails(tmp_path, kept, named):
    shapes = [(65, 20, 0, 0, 1, WIDTH), (66, 20, 0.4, -0.13, 0.55, 0.55)]
    path = write(tmp_path / "a.gds", [shape for shape in shapes if shape[0] == kept])
    with pytest.raises(sourcedrain.RuleError, match=f"no {named}"):
        sourcedrain.markers(path)


def test_two_top_cells_fail(tmp_path):
    path = write(tmp_path / "a.gds", [(65, 20, -0.25, 0, 0.4, WIDTH)] + gate(0, WIDTH), tops=2)
    with pytest.raises(sourcedrain.RuleError, match="2 top cells"):
        sourcedrain.markers(path)


# ----------------------------------------------------------------------------
# the kit's own deck on the same layouts
# ----------------------------------------------------------------------------

DECK = Path(os.environ.get("PDK_ROOT", "/nonexistent")) / "sky130A/libs.tech/klayout/drc/sky130A.lydrc"
NEEDED = [r"^diff = input\(65, 20\)$", r"^poly = polygons\(66, 20\)$", r"^gate = diff & poly$",
          r"^diff\.enclosing\(gate, 0\.25, projection\).*\"poly\.7\""]


def kit_count(path, folder):
    """poly.7 markers of the kit's KLayout deck, its own lines run alone."""
    lines = [html.unescape(line.strip()) for line in DECK.read_text().splitlines()]
    chosen = []
    for pattern in NEEDED:
        found = [line for line in lines if re.search(pattern, line)]
        assert len(found) == 1, f"{DECK} holds {len(found)} lines like {pattern}"
        chosen.append(found[0])
    script = folder / "poly7.drc"
    report = folder / "poly7.xml"
    script.write_text("\n".join([f"source({str(path)!r})", f"report('poly.7', {str(report)!r})",
                                 "deep"] + chosen) + "\n")
    done = subprocess.run(["klayout", "-b", "-r", str(script)], capture_output=True, text=True,
                          timeout=120)
    assert done.returncode == 0, done.stdout + done.stderr
    return report.read_text().count("<item>")


@pytest.mark.parametrize("case", [
    lambda path: transistor(path, 0.25, 0.25),
    lambda path: transistor(path, 0.245, 0.25),
    lambda path: transistor(path, 0.2, 0.1),
    lambda path: step(path, 0.25),
    lambda path: step(path, 0.195, wide_first=False),
])
def test_the_kit_deck_counts_the_same(tmp_path, case):
    path = case(tmp_path / "case.gds")
    assert len(sourcedrain.markers(path)) == kit_count(path, tmp_path)


# ----------------------------------------------------------------------------
# the library cells
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("family, drive", views.CELLS)
def test_each_library_cell_keeps_poly7(tmp_path, family, drive):
    """views.make refuses a cell with a place, and the kit's line finds none."""
    made = views.make(views.lookup(family, str(drive)))
    path = tmp_path / f"{made.cell}.gds"
    path.write_bytes(made.gds)
    assert kit_count(path, tmp_path) == 0


# ----------------------------------------------------------------------------
# the planted fault
# ----------------------------------------------------------------------------

def test_the_planted_fault_says_it_is_a_test_bug_and_applies(tmp_path):
    patch = ROOT / "tests" / "faults" / "step_gap_dropped.patch"
    assert patch.read_text().splitlines()[0].lower().startswith("deliberate test bug")
    (tmp_path / "furrow" / "layout").mkdir(parents=True)
    placer = tmp_path / "furrow" / "layout" / "place.py"
    placer.write_bytes((ROOT / "furrow" / "layout" / "place.py").read_bytes())
    done = subprocess.run(["git", "apply", str(patch)], cwd=tmp_path, capture_output=True, text=True)
    assert done.returncode == 0, done.stdout + done.stderr
    assert "STEP_GAP" not in placer.read_text()
