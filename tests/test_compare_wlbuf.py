# ----------------------------------------------------------------------------
# test_compare_wlbuf.py: rf_wlbuf_4 beside buf_4, the bench's own parts
# ----------------------------------------------------------------------------

import importlib.util
import shutil

import pytest

from conftest import ROOT

SPEC = importlib.util.spec_from_file_location("compare_wlbuf", ROOT / "benches" / "compare_wlbuf.py")
compare = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(compare)

RISE = compare.Arc("rise", 30)
FALL = compare.Arc("fall", 30)


@pytest.mark.parametrize("table", [
    {RISE: 1.02, FALL: 1.07},
    {FALL: 1.07, RISE: 1.02},
])
def test_worst_ratio_either_order(table):
    assert compare.worst(table) == FALL


def test_worst_of_nothing_fails():
    with pytest.raises(compare.CompareError):
        compare.worst({})


@pytest.mark.parametrize("ratio, result", [(1.0005, True), (1.0, False), (0.9995, False)])
def test_just_past_one_is_slower(ratio, result):
    assert compare.slower(ratio) is result


def test_ratio_is_ours_over_the_kit():
    found = {("ours", RISE): 0.3, ("kit", RISE): 0.2}
    assert compare.ratios(found)[RISE] == pytest.approx(1.5)


def test_netlist_without_the_cell_fails():
    netlists = {compare.OURS: ".subckt rf_wlbuf_4 A VGND VNB VPB VPWR X\n.ends\n",
                compare.KIT: ".subckt other A X\n.ends\n"}
    with pytest.raises(compare.CompareError, match="sky130_fd_sc_hd__buf_4"):
        compare.deck("", netlists, 1.8)


def test_missing_delay_fails():
    _, names = compare.deck("", stand_ins(), 1.8)
    printed = "\n".join(f"{name} = 1.0e-10 targ= 2e-9 trig= 1e-9" for name in names[1:])
    with pytest.raises(compare.CompareError, match=names[0]):
        compare.delays(printed, names)


def test_garbled_delay_fails():
    _, names = compare.deck("", stand_ins(), 1.8)
    printed = "\n".join(f"{name} = 1.0e-1x0" for name in names)
    with pytest.raises(compare.CompareError, match="printed"):
        compare.delays(printed, names)


def test_stand_ins_through_ngspice(tmp_path):
    """Two RC stand-ins whose delays stand at ln 2 of 200 and 100 ohm into
    each load: the ratio is 2 on every arc."""
    found = compare.run("", stand_ins(), 1.8, tmp_path)
    for arc, ratio in compare.ratios(found).items():
        assert ratio == pytest.approx(2.0, rel=0.05), arc


def stand_ins():
    cells = {}
    for cell, ohms in ((compare.OURS, 200), (compare.KIT, 100)):
        cells[cell] = (f".subckt {cell} A VGND VNB VPB VPWR X\n"
                       f"Bout VGND X i = (v(A) > 0.5*v(VPWR) ? v(VPWR) - v(X) : -v(X)) / {ohms}\n"
                       f"Rleak X VGND 1e12\n.ends {cell}\n")
    return cells


def test_no_slower_than_buf_4(tmp_path):
    netlists = compare.extract(tmp_path / "extracted")
    for corner in compare.CORNERS:
        table = compare.ratios(compare.measure(corner, netlists, tmp_path))
        assert not compare.slower(table[compare.worst(table)]), corner


# ----------------------------------------------------------------------------
# bad input, refused on one line before the extraction
# ----------------------------------------------------------------------------

@pytest.fixture
def refused(monkeypatch, capsys):
    """The bench's exit code and its stderr lines, with an extraction that
    fails the test if it is reached."""

    def extract(folder):
        raise AssertionError(f"extracted into {folder}")

    monkeypatch.setattr(compare, "extract", extract)

    def run(*arguments):
        code = compare.main([str(argument) for argument in arguments])
        return code, capsys.readouterr().err.strip().splitlines()

    return run


def test_work_a_file(refused, tmp_path):
    blocker = tmp_path / "blocker"
    blocker.write_text("kept")
    code, said = refused("--work", blocker)
    assert code == 2 and said == [f"compare_wlbuf: --work {blocker} is a file, not a folder"]
    assert blocker.read_text() == "kept"


def test_work_under_a_file(refused, tmp_path):
    blocker = tmp_path / "blocker"
    blocker.write_text("kept")
    code, said = refused("--work", blocker / "run")
    assert code == 2 and len(said) == 1 and f"--work {blocker / 'run'} cannot be written" in said[0]
    assert blocker.read_text() == "kept"


def test_pdk_root_missing(refused, tmp_path, monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    code, said = refused("--work", tmp_path / "run")
    assert code == 2 and len(said) == 1 and "PDK_ROOT is not set" in said[0]
    assert not (tmp_path / "run").exists()


def test_pdk_root_without_the_kit(refused, tmp_path, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "kits"))
    code, said = refused("--work", tmp_path / "run")
    assert code == 2 and len(said) == 1 and str(tmp_path / "kits") in said[0]
    assert not (tmp_path / "run").exists()


def test_wrong_corner(refused, tmp_path):
    code, said = refused("--corner", "xx_025C_1v80", "--work", tmp_path / "run")
    assert code == 2 and len(said) == 1 and "xx_025C_1v80" in said[0]
    assert not (tmp_path / "run").exists()


# PATH holds the other tool alone, since both share a folder on this machine
@pytest.mark.parametrize("tool, other", [("signoff", "ngspice"), ("ngspice", "signoff")])
def test_tool_missing(refused, tmp_path, monkeypatch, tool, other):
    tools = tmp_path / "bin"
    tools.mkdir()
    (tools / other).symlink_to(shutil.which(other))
    monkeypatch.setenv("PATH", str(tools))
    code, said = refused("--work", tmp_path / "run")
    assert code == 2 and said == [f"compare_wlbuf: {tool} is not on PATH"]
    assert not (tmp_path / "run").exists()
