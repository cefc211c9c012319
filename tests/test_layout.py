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


# a requested gate contact height is checked against both rows
@pytest.mark.parametrize("height, fits", [(1.015, True), (1.01, False), (1.705, True), (1.71, False)])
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


# the hvtp band needs 0.18 um on each side of a gate that changes threshold (hvtp.3, hvtp.4)
@pytest.mark.parametrize("spacer, fits", [(False, False), (True, True)])
def test_threshold_change_needs_an_empty_column(spacer, fits):
    from furrow.layout.cell import hvt_spans
    t = mixed()
    gap = [(None, None)] if spacer else []
    order = [("MNA", "MPB_1"), (None, "MPB_2")] + gap + [(None, "MPA_1"), (None, "MPA_2")]
    placed = place.place(t, order)
    if fits:
        assert len(hvt_spans(t, placed)) == 1
    else:
        with pytest.raises(table.TableError, match="hvtp hole"):
            hvt_spans(t, placed)
