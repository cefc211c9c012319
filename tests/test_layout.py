# ----------------------------------------------------------------------------
# test_layout.py: limits of the row template and of drive scaling
# ----------------------------------------------------------------------------

from dataclasses import replace

import pytest

from furrow import table
from furrow.layout import place

from conftest import CASES


def sized(widths=None, nf=None):
    found = table.load(CASES / "inverter.toml")
    devices = []
    for device in found.devices:
        device = replace(device, w=(widths or {}).get(device.name, device.w))
        device = replace(device, nf=(nf or {}).get(device.name, device.nf))
        devices.append(device)
    return table.at_drive(replace(found, devices=devices), 1)


def split(t):
    """MNA under the first copy of MPB: two gates, two contacts in one column."""
    return [("MNA", "MPB_1"), (None, "MPA_1"), (None, "MPA_2"), (None, "MPB_2")]


# a split column holds two gate contacts 0.54 um apart: above a wide nfet the pfet
# may be 0.465 um, and above a narrow one 0.61 um, since the nfet's contact never
# sits lower than its strap allows
@pytest.mark.parametrize("n_width, p_width, fits", [
    (0.65, 0.465, True),
    (0.65, 0.47, False),
    (0.42, 0.61, True),
    (0.42, 0.615, False),
])
def test_split_column_room(n_width, p_width, fits):
    t = sized({"MNA": n_width, "MPB": p_width, "MPA": p_width})
    if fits:
        place.place(t, split(t))
    else:
        with pytest.raises(table.TableError, match="no room for two gate contacts"):
            place.place(t, split(t))


def test_copies_keep_their_own_inner_node():
    t = sized()
    names = {d.name: d for d in t.devices}
    assert names["MPB_1"].s == "inner_1" and names["MPA_1"].d == "inner_1"
    assert names["MPB_2"].s == "inner_2" and names["MPA_2"].d == "inner_2"


def test_copies_of_unequal_stacks_fail():
    with pytest.raises(table.TableError, match="unequal nf"):
        sized(nf={"MPB": 2, "MPA": 3})


# A requested gate contact height is checked against both rows. The last
# column holds a pfet alone with no nfet beside it, so its contact may come
# down to 0.51 um (licon.14 from an nfet of no width) and up to 1.705 um.
@pytest.mark.parametrize("height, fits", [(0.51, True), (0.505, False), (1.705, True), (1.71, False)])
def test_pad_height_limits(height, fits):
    t = sized()
    order = [("MNA", "MPB_1"), (None, "MPA_1"), (None, "MPA_2"), (None, "MPB_2", {"pad": height})]
    if fits:
        place.place(t, order)
    else:
        with pytest.raises(table.TableError, match="outside"):
            place.place(t, order)


def test_a_device_left_out_fails():
    t = sized()
    with pytest.raises(table.TableError, match="places no MPB_2"):
        place.place(t, split(t)[:-1])


def mixed():
    """MPB a standard pfet, MPA an hvt one."""
    found = table.load(CASES / "inverter.toml")
    devices = [replace(d, model="pfet_01v8") if d.name == "MPB" else d for d in found.devices]
    return table.at_drive(replace(found, devices=devices), 1)


# A change of threshold between neighbouring pfets keeps hvtp.4's 0.18 um on
# each side of an opening that ends on a site line.
def test_threshold_change_keeps_a_site_line_between():
    from furrow.layout.cell import hvt_spans, _pfet_gates
    from furrow.layout import rules as R
    t = mixed()
    order = [("MNA", "MPB_1"), (None, "MPB_2"), (None, "MPA_1"), (None, "MPA_2")]
    placed = place.place(t, order)
    spans = hvt_spans(t.cell, _pfet_gates(placed), placed.width)
    assert all(x % R.SITE == 0 for span in spans for x in span)


@pytest.mark.parametrize("offset, fits", [(0.18, True), (0.175, False)])
def test_hvt_gate_beside_an_opening(offset, fits):
    """An hvt gate 0.005 um inside hvtp.4 of the opening fails."""
    from furrow.layout.cell import hvt_spans, _pfet_gates
    from furrow.layout import rules as R
    t = mixed()
    order = [("MNA", "MPB_1"), (None, "MPB_2"), (None, "MPA_1"), (None, "MPA_2")]
    placed = place.place(t, order)
    standard = placed.centres[1] + R.units(0.075) + R.HVTP_TO_PFET
    edge = -(-standard // R.SITE) * R.SITE
    shift = edge + R.units(offset) + R.units(0.075) - placed.centres[2]
    placed.centres[2] += shift
    placed.centres[3] += shift
    if fits:
        hvt_spans(t.cell, _pfet_gates(placed), placed.width)
    else:
        with pytest.raises(table.TableError, match="hvtp hole"):
            hvt_spans(t.cell, _pfet_gates(placed), placed.width)


def test_crossover_needs_one_gate():
    """A crossover joins an nfet gate to the next column's pfet gate of the same net."""
    t = sized()
    order = [("MNA", "MPA_1"), (None, "MPB_1", {"cross": True}), (None, "MPA_2"), (None, "MPB_2")]
    with pytest.raises(table.TableError, match="crossover"):
        place.place(t, order)
