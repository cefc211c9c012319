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


def band(gates, width=4.6):
    """hvt_band of a 4.6 um case cell; gates as (x0, x1, model, top) in um."""
    from furrow.layout.cell import hvt_band
    from furrow.layout import rules as R
    return [tuple(round(v * R.UNIT_UM, 4) for v in rect) for rect in
            hvt_band("case", [(R.units(a), R.units(b), m, R.units(t)) for a, b, m, t in gates],
                     R.units(width))]


def crosses_the_edge(rects, width=4.6):
    """hvtp spans the whole width within 0.38 um of the row edge."""
    x = 0
    for x0, y0, x1, y1 in sorted(rects):
        if x0 > x + 1e-9 or y1 < 2.72 - 1e-9 or y0 > 2.34 + 1e-9:
            return False
        x = max(x, x1)
    return x >= width - 1e-9


def test_hole_over_a_standard_pfet():
    """A 0.64 um pfet_01v8 on the nwell's lowest line: the hole keeps 0.18 um
    round its gate and closes at 2.305 um."""
    rects = band([(2.0, 2.15, "pfet_01v8", 2.125)])
    assert rects == [(0, 1.25, 1.82, 2.72), (1.82, 2.305, 2.33, 2.72), (2.33, 1.25, 4.6, 2.72)]
    assert crosses_the_edge(rects)


# A hole may rise to 0.38 um below the row edge and no further (hvtp.1).
@pytest.mark.parametrize("top, fits", [(2.16, True), (2.165, False)])
def test_hole_stops_below_the_row_edge(top, fits):
    gates = [(2.0, 2.15, "pfet_01v8", top)]
    if fits:
        assert crosses_the_edge(band(gates))
    else:
        with pytest.raises(table.TableError, match="row edge"):
            band(gates)


def test_a_top_row_standard_pfet_is_refused():
    with pytest.raises(table.TableError, match="row edge"):
        band([(2.0, 2.15, "pfet_01v8", 2.485)])


@pytest.mark.parametrize("offset, fits", [(0.18, True), (0.175, False)])
def test_hvt_gate_beside_a_hole(offset, fits):
    """An hvt gate 0.005 um inside hvtp.4 of the hole fails."""
    gates = [(2.0, 2.15, "pfet_01v8", 2.125), (2.33 + offset, 2.48 + offset, "pfet_01v8_hvt", 2.485)]
    if fits:
        band(gates)
    else:
        with pytest.raises(table.TableError, match="hvtp hole"):
            band(gates)


@pytest.mark.parametrize("tops", [(2.0, 2.125), (2.125, 2.0)])
def test_near_holes_merge_under_the_higher_top(tops):
    """Holes under 0.38 um apart become one, closed above the higher gate."""
    rects = band([(2.0, 2.15, "pfet_01v8", tops[0]), (2.5, 2.65, "pfet_01v8", tops[1])])
    assert rects == [(0, 1.25, 1.82, 2.72), (1.82, 2.305, 2.83, 2.72), (2.83, 1.25, 4.6, 2.72)]


@pytest.mark.parametrize("x0, joined", [(0.56, False), (0.555, True)])
def test_hole_near_a_side_reaches_it(x0, joined):
    """An arm of hvtp under 0.38 um between a hole and a side joins the hole."""
    rects = band([(x0, x0 + 0.15, "pfet_01v8", 2.125)])
    assert (rects[0][1] == 2.305) is joined
    assert crosses_the_edge(rects)


def test_crossover_needs_one_gate():
    """A crossover joins an nfet gate to the next column's pfet gate of the same net."""
    t = sized()
    order = [("MNA", "MPA_1"), (None, "MPB_1", {"cross": True}), (None, "MPA_2"), (None, "MPB_2")]
    with pytest.raises(table.TableError, match="crossover"):
        place.place(t, order)


# Two pfets of unequal width on one diffusion stand 0.325 um apart, so that
# the wider diffusion steps down 0.25 um past its gate (poly.7) and 0.075 um
# before the other (poly.4); pfets of one width keep the contact's 0.27 um.
@pytest.mark.parametrize("widths", [{"MPA": 0.55}, {"MPB": 0.55}])
def test_unequal_neighbours_leave_room_for_the_step(widths):
    from furrow.layout import rules as R
    t = sized(widths)
    found = place.place(t, split(t))
    gates = [(found.centres[j] - R.units(0.075), found.centres[j] + R.units(0.075))
             for j, (_, p) in enumerate(found.columns) if p]
    gaps = [b[0] - a[1] for a, b in zip(gates, gates[1:])]
    assert gaps == [R.units(0.325), R.units(0.27), R.units(0.325)]

    top = R.P_TOP - R.units(0.55)
    wide = sorted((r.x0, r.x1) for layer, r, _ in found.drawn if layer == "pdiff" and r.y0 == top)
    steps = [(edge, (left, right)) for x0, x1 in wide for edge in (x0, x1)
             for left, right in zip([g[1] for g in gates], [g[0] for g in gates[1:]])
             if left < edge < right]
    assert len(steps) == 2
    for edge, (left, right) in steps:
        assert sorted((edge - left, right - edge)) == [R.units(0.075), R.units(0.25)]
