# ----------------------------------------------------------------------------
# test_skew_bit.py: the skew bench's pick, reader and figures
# ----------------------------------------------------------------------------

import importlib.util
import re

import pytest

import decks
from conftest import CASES, ROOT

SPEC = importlib.util.spec_from_file_location("skew_bit", ROOT / "benches" / "skew_bit.py")
skew_bit = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(skew_bit)

VDD = 1.8


def stand_in(name):
    return (CASES / f"skew_bit_{name}.spice").read_text()


# ----------------------------------------------------------------------------
# the pick of the least passing hold
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("rows, hold", [
    ([(-0.2, False), (-0.1, True), (0.0, True), (0.1, True)], -0.1),
    ([(-0.2, False), (-0.1, False), (0.0, True), (0.1, True)], 0.0),
])
def test_least_hold_either_order(rows, hold):
    assert skew_bit.least_hold(rows) == hold
    assert skew_bit.least_hold(list(reversed(rows))) == hold


def test_later_pass_does_not_count():
    rows = [(-0.2, True), (-0.1, False), (0.0, True), (0.1, True)]
    assert skew_bit.least_hold(rows) == 0.0


def test_never_written_over():
    assert skew_bit.least_hold([(-0.1, True), (0.0, True)]) is None
    said = skew_bit.lines({skew_bit.Case(1, 0.0): None}, True)
    assert said == [f"* hold_rise_ns is below {skew_bit.COARSE[0]} ns, the shortest gap tried"]
    assert not any(re.match(r"^\S+ = ", line) for line in said)


def test_written_over_at_longest_gap():
    with pytest.raises(skew_bit.BenchError, match="longest gap"):
        skew_bit.least_hold([(-0.1, False), (0.0, True), (0.1, False)])
    with pytest.raises(skew_bit.BenchError, match="no gap"):
        skew_bit.least_hold([])


@pytest.mark.parametrize("level, stored, result", [
    (1, 0.5 * VDD - 0.001, True),
    (1, 0.5 * VDD + 0.001, False),
    (0, 0.5 * VDD + 0.001, True),
    (0, 0.5 * VDD - 0.001, False),
])
def test_decision_at_half(level, stored, result):
    assert skew_bit.kept(stored, VDD, level) is result


# ----------------------------------------------------------------------------
# the reader
# ----------------------------------------------------------------------------

def test_reader():
    assert skew_bit.values("end_0 = 1.2e-03\nend_1 = 1.79\n", 2) == {0: 0.0012, 1: 1.79}


def test_reader_missing_copy():
    with pytest.raises(skew_bit.BenchError, match="1 of 2"):
        skew_bit.values("end_0 = 1.2e-03\n", 2)


def test_reader_garbled_value():
    with pytest.raises(skew_bit.BenchError, match="printed"):
        skew_bit.values("end_0 = 1.2e-03\nend_1 = 1.7.9\n", 2)


def test_cut_ngspice_output(tmp_path):
    text, index = skew_bit.deck("", stand_in("late_rise"), VDD, [skew_bit.Case(1, 0.0)],
                                {skew_bit.Case(1, 0.0): [0.0, 0.1]})
    said = skew_bit.run(text, tmp_path)
    cut = said[:said.index("end_1")]
    with pytest.raises(skew_bit.BenchError):
        skew_bit.values(cut, len(index))


def test_netlist_without_the_bit():
    with pytest.raises(skew_bit.BenchError, match="no rf_bit_wl_1"):
        skew_bit.ports(".subckt other A B\n.ends\n")


def test_undriven_pin(tmp_path):
    netlist = stand_in("late_rise").replace("D WL VGND", "D WL EN VGND", 1)
    with pytest.raises(skew_bit.BenchError, match="EN"):
        skew_bit.measure("", netlist, VDD, tmp_path)


# ----------------------------------------------------------------------------
# the bench on stand-in bits
# ----------------------------------------------------------------------------

def test_late_rising_edge(tmp_path):
    """The stand-in passes a rising D 0.1 ns longer, so the rising edge
    alone needs 0.1 ns of hold."""
    found = skew_bit.measure("", stand_in("late_rise"), VDD, tmp_path)
    holds = {case.level: hold for case, hold in found.items()}
    assert holds[1] == pytest.approx(0.1, abs=0.006)
    assert holds[0] == pytest.approx(0.0, abs=0.006)


def test_late_wlb(tmp_path):
    """A gate that closes with WLB needs a hold equal to WLB's lateness."""
    found = skew_bit.measure("", stand_in("wlb_pin"), VDD, tmp_path)
    assert sorted({case.skew_ns for case in found}) == list(skew_bit.SKEWS_NS)
    for case, hold in found.items():
        assert hold == pytest.approx(case.skew_ns, abs=0.006)
    said = skew_bit.lines(found, False)
    assert any(line.startswith("hold_rise_skew300_ns = 0.3") for line in said)


# ----------------------------------------------------------------------------
# the library cell beside its Liberty
# ----------------------------------------------------------------------------

def liberty_hold(corner, way):
    """hold_falling of D at the middle of its table: 0.3 ns on WL and on D."""
    text = (ROOT / "lib" / corner / f"furrow_{corner}.lib").read_text()
    cell = text.split('cell ("rf_bit_wl_1")')[1].split("cell (")[0]
    hold = cell.split('timing_type : "hold_falling";')[1]
    table = hold.split(f"{way}_constraint")[1]
    rows = re.search(r"values \((.*?)\);", table, re.S).group(1)
    middle = re.findall(r'"([^"]+)"', rows)[1]
    return float(middle.split(",")[1])


def test_zero_skew_matches_liberty(tmp_path):
    """The bench's hold with the cell's own WLB lies within 0.03 ns of the
    Liberty's at the same transitions. The Liberty's bound is an 8% move of
    Q and the bench's is the stored node's 50%, so the Liberty's reads a
    little later; the two edges stand 0.17 ns apart at tt_025C_1v80."""
    netlist, = decks.extracted("rf_bit_wl_1")
    header, vdd = skew_bit.kit_header("tt_025C_1v80")
    found = skew_bit.measure(header, netlist.read_text(), vdd, tmp_path)
    holds = {case.level: hold for case, hold in found.items()}
    assert holds[1] == pytest.approx(liberty_hold("tt_025C_1v80", "rise"), abs=0.03)
    assert holds[0] == pytest.approx(liberty_hold("tt_025C_1v80", "fall"), abs=0.03)


# ----------------------------------------------------------------------------
# bad input
# ----------------------------------------------------------------------------

def test_wrong_corner_exits_2(tmp_path, capsys):
    netlist = tmp_path / "bit.spice"
    netlist.write_text(stand_in("late_rise"))
    code = skew_bit.main(["--netlist", str(netlist), "--corner", "xx_025C_1v80",
                          "--work", str(tmp_path / "run")])
    said = capsys.readouterr().err.strip().splitlines()
    assert code == 2 and len(said) == 1 and "xx_025C_1v80" in said[0]
    assert not (tmp_path / "run").exists()


def test_missing_netlist_exits_2(tmp_path, capsys):
    code = skew_bit.main(["--netlist", str(tmp_path / "none.spice"), "--corner", "tt_025C_1v80",
                          "--work", str(tmp_path / "run")])
    assert code == 2 and "none.spice" in capsys.readouterr().err
