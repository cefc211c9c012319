# ----------------------------------------------------------------------------
# test_sheet.py: cells drawn at a recipe's own places
# ----------------------------------------------------------------------------

import shutil
import subprocess
from dataclasses import replace

import pytest

from furrow import table
from furrow.layout import sheet
from furrow.layout import rules as R
from furrow.layout.mag import Rect
from furrow.recipes import layout
from furrow.recipes.rf_rmerge4 import KEEP

from conftest import CASES, ROOT

U = R.units


def box(x0, y0, x1, y1):
    return Rect(U(x0), U(y0), U(x1), U(y1))


def nand2(widths=None):
    found = table.load(CASES / "nand2.toml")
    devices = [replace(d, w=(widths or {}).get(d.name, d.w)) for d in found.devices]
    return table.at_drive(replace(found, devices=devices), 1)


# ----------------------------------------------------------------------------
# rules that follow the table's widths
# ----------------------------------------------------------------------------

NDIFF = ("ndiff", box(1.0, 0.235, 2.0, 0.885), None)
PDIFF = ("pdiff", box(1.0, 2.025, 2.0, 2.485), None)


def fit(drawn, fits, words):
    """check_fit passes on drawn, or fails saying words."""
    if fits:
        sheet.check_fit("c", drawn, U(3.68))
    else:
        with pytest.raises(table.FitError, match=words):
            sheet.check_fit("c", drawn, U(3.68))


def gate_contact(x, y):
    return ("licon", box(x - 0.085, y - 0.085, x + 0.085, y + 0.085), "A")


@pytest.mark.parametrize("above, fits", [(0.19, True), (0.185, False)])
def test_gate_contact_above_an_nfet(above, fits):
    drawn = [NDIFF, gate_contact(1.5, 0.885 + above + 0.085)]
    fit(drawn, fits, "0.19 um from a diffusion")


@pytest.mark.parametrize("below, fits", [(0.235, True), (0.23, False)])
def test_gate_contact_below_a_pfet(below, fits):
    drawn = [PDIFF, gate_contact(1.5, 2.025 - below - 0.085)]
    fit(drawn, fits, "0.235 um from a diffusion")


@pytest.mark.parametrize("side, fits", [(0.37, True), (0.365, False)])
def test_gate_contact_beside_the_cell_side(side, fits):
    drawn = [gate_contact(3.68 - side - 0.085, 1.5)]
    fit(drawn, fits, "from a side")


@pytest.mark.parametrize("margin, fits", [(0.04, True), (0.035, False)])
def test_diffusion_contact_inside_its_diffusion(margin, fits):
    drawn = [NDIFF, ("licon", box(1.5, 0.235 + margin, 1.67, 0.405 + margin), "Y")]
    fit(drawn, fits, "leaves its diffusion")


@pytest.mark.parametrize("layer, space", [("poly", 0.21), ("ndiff", 0.27)])
@pytest.mark.parametrize("short", [0, 0.005])
@pytest.mark.parametrize("swapped", [False, True])
def test_least_gap_between_pieces(layer, space, short, swapped):
    """Three pieces, the nearest pair listed first or last."""
    pieces = [(layer, box(0.5, 1.0, 0.65, 1.5), None),
              (layer, box(0.65 + space - short, 1.0, 0.8 + space, 1.5), None),
              (layer, box(3.0, 1.0, 3.15, 1.5), None)]
    if swapped:
        pieces.reverse()
    if short:
        with pytest.raises(table.FitError, match="apart"):
            sheet.check_fit("c", pieces, U(3.68))
    else:
        sheet.check_fit("c", pieces, U(3.68))


@pytest.mark.parametrize("gap, fits", [(0.17, True), (0.165, False)])
def test_li1_of_two_nets(gap, fits):
    drawn = [("li", box(1.0, 1.0, 1.17, 1.5), "A"), ("li", box(1.17 + gap, 1.0, 1.5 + gap, 1.5), "B")]
    if fits:
        sheet.check_spacing("c", drawn)
    else:
        with pytest.raises(table.TableError, match="li of B at .* is too near A"):
            sheet.check_spacing("c", drawn)


def test_contact_under_another_nets_li1():
    licon = ("licon", box(1.0, 0.4, 1.17, 0.57), "Y")
    sheet.check_contacts("c", [licon, ("li", box(1.0, 0.32, 1.17, 0.65), "Y")])
    with pytest.raises(table.TableError, match="under li1 of X"):
        sheet.check_contacts("c", [licon, ("li", box(1.0, 0.32, 1.17, 0.65), "X")])
    with pytest.raises(table.TableError, match="has no li1"):
        sheet.check_contacts("c", [licon])


# ----------------------------------------------------------------------------
# runs of diffusion
# ----------------------------------------------------------------------------

def test_run_must_join_each_fingers_terminals():
    drawing = sheet.Sheet(nand2(), 8)
    with pytest.raises(table.TableError, match="MNA joins Y and mid, not VGND and Y"):
        drawing.run("n", ["Y", ("MNA", 0.9), "VGND"])


def test_run_in_the_wrong_row():
    drawing = sheet.Sheet(nand2(), 8)
    with pytest.raises(table.TableError, match="MPA drawn in the n row"):
        drawing.run("n", ["Y", ("MPA", 0.9), "VPWR"])


def test_finger_drawn_twice():
    drawing = sheet.Sheet(nand2(), 8)
    drawing.run("p", ["Y", ("MPA", 0.9), "VPWR"])
    with pytest.raises(table.TableError, match="drawn twice"):
        drawing.run("p", ["Y", ("MPA", 2.0), "VPWR"])


def test_finger_left_out_fails():
    drawing = sheet.Sheet(nand2(), 8)
    drawing.run("n", ["Y", ("MNA", 0.9), "mid", ("MNB", 1.32), "VGND"])
    with pytest.raises(table.TableError, match="draws no MPA MPB"):
        drawing.finish()


def diffusion(widths, order, pitch=0.475):
    drawing = sheet.Sheet(nand2(widths), 8)
    fingers = [("MNA", 0.9), ("MNB", 0.9 + pitch)]
    nets = ["Y", "mid", "VGND"]
    if order == "reversed":
        fingers = [("MNB", 0.9), ("MNA", 0.9 + pitch)]
        nets = ["VGND", "mid", "Y"]
    drawing.run("n", [nets[0], fingers[0], nets[1], fingers[1], nets[2]])
    drawing._diffusion()
    return [rect for layer, rect, _ in drawing.drawn if layer == "ndiff"]


@pytest.mark.parametrize("order", ["as drawn", "reversed"])
def test_wider_finger_steps_down_before_the_narrower_gate(order):
    """The 0.65 um finger's diffusion stops 0.075 um short of the 0.42 um gate
    0.325 um away, so 0.25 um past its own, whichever side it stands on."""
    rects = diffusion({"MNA": 0.65}, order)
    wide = [r for r in rects if r.y1 == U(0.235 + 0.65)]
    assert len(wide) == 1
    if order == "as drawn":
        assert wide[0].x1 == U(1.375 - 0.075 - 0.075)
        assert wide[0].x1 - U(0.975) == U(0.25)
    else:
        assert wide[0].x0 == U(0.975 + 0.075)
        assert U(1.375 - 0.075) - wide[0].x0 == U(0.25)


@pytest.mark.parametrize("order", ["as drawn", "reversed"])
def test_a_step_nearer_than_poly7_allows_is_refused(order):
    """Gates 0.32 um apart leave under 0.25 um between the step and the wider
    gate once the step keeps poly.4 to the narrower one."""
    with pytest.raises(table.FitError, match="0.320 um apart.*0.325 um"):
        diffusion({"MNA": 0.65}, order, pitch=0.47)


def test_equal_widths_may_stand_closer():
    rects = diffusion({}, "as drawn", pitch=0.42)
    assert len(rects) == 2


@pytest.mark.parametrize("offsets", [(0.21, 0.30), (0.30, 0.21)])
def test_end_covers_the_farthest_contact(offsets):
    drawing = sheet.Sheet(nand2(), 8)
    drawing.run("n", ["Y", ("MNA", 1.2), "mid", ("MNB", 1.62), "VGND"])
    for offset in offsets:
        drawing.contact("n", 1.62 + offset, 0.51)
    drawing._diffusion()
    right = max(rect.x1 for layer, rect, _ in drawing.drawn if layer == "ndiff")
    assert right == U(1.62 + 0.30 + 0.085 + 0.06)


def test_a_longer_gate_is_drawn_at_its_length():
    """MNB at L 0.30 um: its gate, the diffusion beside it and its stem follow
    that length, and MNA's stay at 0.15 um."""
    found = nand2()
    devices = [replace(d, l=0.30) if d.name == "MNB" else d for d in found.devices]
    drawing = sheet.Sheet(replace(found, devices=devices), 8)
    drawing.run("n", ["Y", ("MNA", 0.9), "mid", ("MNB", 1.40), "VGND"])
    drawing.poly(1.40, 1.0, 1.5, finger="MNB")
    drawing.poly(0.9, 1.0, 1.5, finger="MNA")
    drawing._diffusion()
    gates = sorted((r.x0, r.x1) for layer, r, _ in drawing.drawn if layer == "gate")
    assert gates == [(U(0.825), U(0.975)), (U(1.25), U(1.55))]
    ndiff = sorted((r.x0, r.x1) for layer, r, _ in drawing.drawn if layer == "ndiff")
    assert ndiff[0][1] == U(1.25) and ndiff[1][0] == U(0.975)
    stems = sorted((r.x0, r.x1) for layer, r, _ in drawing.drawn if layer == "poly" and r.y0 == U(1.0))
    assert stems == [(U(0.825), U(0.975)), (U(1.25), U(1.55))]


# ----------------------------------------------------------------------------
# rf_rmerge4_1 and its keeper_removed copy
# ----------------------------------------------------------------------------

def keeperless(tmp_path):
    (tmp_path / "cells").mkdir()
    shutil.copy(ROOT / "cells" / "rf_rmerge4.toml", tmp_path / "cells")
    done = subprocess.run(["git", "apply", str(ROOT / "tests" / "faults" / "keeper_removed.patch")],
                          cwd=tmp_path, capture_output=True, text=True)
    assert done.returncode == 0, done.stderr
    return table.at_drive(table.load(tmp_path / "cells" / "rf_rmerge4.toml"), 1)


def test_a_finger_the_table_lacks_splits_its_diffusion(tmp_path):
    drawn = layout(keeperless(tmp_path)).drawn
    pdiff = [r for layer, r, _ in drawn if layer == "pdiff"]
    assert not any(r.x0 < U(KEEP) < r.x1 for r in pdiff)
    gates = [r for layer, r, _ in drawn if layer == "gate" and r.y1 == U(2.485)]
    assert not any(r.x0 < U(KEEP) < r.x1 for r in gates)


def test_rmerge4_gate_nets_follow_the_table(tmp_path):
    """The pin labels sit on the pads of the fingers whose gate carries them."""
    clean = table.at_drive(table.load(ROOT / "cells" / "rf_rmerge4.toml"), 1)
    swapped = replace(clean, devices=[replace(d, g={"N": "U", "U": "N"}.get(d.g, d.g))
                                      for d in clean.devices])
    before = {label.text: label.rect for label in layout(clean).labels if label.port}
    after = {label.text: label.rect for label in layout(swapped).labels if label.port}
    assert after["U"] == before["N"] and after["N"] == before["U"]
