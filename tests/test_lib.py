# ----------------------------------------------------------------------------
# test_lib.py: the characteriser and its Liberty
# ----------------------------------------------------------------------------

import os
import re
import shutil
import subprocess
import sys

from concurrent.futures import ThreadPoolExecutor

import pytest
from liberty.parser import parse_liberty

import decks
from conftest import CASES, ROOT
from furrow.lib import bench, families, liberty, spice
from furrow.lib import command
from furrow.lib.command import cpu_seconds
from furrow.cli import parser
from furrow.lib.model import Arc, Cell, Pin, Table

LIB = ROOT / "lib"
STANDIN = CASES / "lib_standin.spice"
NS, PF = 1e-9, 1e-12


def library(corner):
    return parse_liberty((LIB / corner / f"furrow_{corner}.lib").read_text())


def cell_of(corner, name):
    return library(corner).get_group("cell", name)


def timing(cell, pin, related, kind):
    for group in cell.get_group("pin", pin).get_groups("timing"):
        if str(group["related_pin"]).strip('"') == related and str(group["timing_type"]).strip('"') == kind:
            return group
    raise AssertionError(f"no {kind} timing of {pin} from {related}")


def grid(group, name):
    table = group.get_group(name)
    return table.get_array("index_1")[0], table.get_array("index_2")[0], table.get_array("values")


@pytest.fixture(scope="module")
def extracted():
    """The netlists that sign-off simulates, extracted afresh from the committed views."""
    paths = decks.extracted("rf_pchg_keep_2", "rf_rdpd_1", "rf_rmerge4_1")
    return {path.stem: path.read_text() for path in paths}


# ----------------------------------------------------------------------------
# ngspice output
# ----------------------------------------------------------------------------

def test_figures_read():
    assert spice.figures("ngspice 3 -> print d\nd = 1.5e-10\n", ["d"]) == {"d": 1.5e-10}


def test_figures_garbled():
    with pytest.raises(spice.SpiceError, match="printed"):
        spice.figures("d = 1.5e-1o\n", ["d"])


def test_figures_missing():
    text = "a = 1\n meas tran b when v(y)=0.9 fall=1 failed!\n"
    with pytest.raises(spice.SpiceError, match="no value for b .*failed"):
        spice.figures(text, ["a", "b"])


def test_edge_missing_mark():
    with pytest.raises(families.CharacterisationError, match="x_u"):
        families.edge_figures({"x_m": 2e-9, "x_l": 2.1e-9}, "x", 1e-9)


def test_edge_of_no_length():
    with pytest.raises(families.CharacterisationError, match="no length"):
        families.edge_figures({"x_m": 2e-9, "x_l": 2e-9, "x_u": 2e-9}, "x", 1e-9)


# ----------------------------------------------------------------------------
# corners and the command
# ----------------------------------------------------------------------------

def test_corner_names():
    assert spice.corner("ss_n40C_1v60") == spice.Corner("ss_n40C_1v60", "ss", -40.0, 1.6)
    assert spice.corner("ff_125C_1v95").vdd == pytest.approx(1.95)


@pytest.mark.parametrize("name", ["xx_025C_1v80", "tt_025C_1v8", "tt_25C", "TT_025C_1V80"])
def test_corner_unknown(name):
    with pytest.raises(spice.BadCorner):
        spice.corner(name)


def test_command_unknown_corner(furrow):
    done = furrow("lib", "--corners", "tt_025C_1v80,xx_025C_1v80", "--out", "build/lib_unknown")
    assert done.returncode == 2
    assert len(done.stderr.strip().splitlines()) == 1 and "xx_025C_1v80" in done.stderr


def test_command_nokit(furrow):
    done = furrow("lib", "--corners", "tt_025C_1v80", "--kit", "nokit", "--out", "build/lib_nokit")
    assert done.returncode == 2
    assert "nokit" in done.stderr and len(done.stderr.strip().splitlines()) == 1


def test_command_unknown_cell(furrow):
    done = furrow("lib", "--corners", "tt_025C_1v80", "--cell", "rf_rmerge4_9", "--out", "build/lib_cell")
    assert done.returncode == 2 and "rf_rmerge4_9" in done.stderr


def digest(folder):
    """Each file under folder with its bytes, to show a run changed none."""
    return {path: path.read_bytes() for path in sorted(folder.rglob("*")) if path.is_file()}


def one_line(done, *words):
    lines = done.stderr.strip().splitlines()
    assert done.returncode == 2, done.stderr
    assert len(lines) == 1, done.stderr
    assert lines[0].startswith("furrow lib: ")
    for word in words:
        assert str(word) in lines[0]


@pytest.mark.parametrize("out", [[], ["--out", "lib"], ["--out", LIB]], ids=["default", "lib", "whole lib"])
def test_command_cell_needs_its_own_out(furrow, out):
    """A run of one cell never replaces the committed library of its corner."""
    before = digest(LIB)
    done = furrow("lib", "--cell", "rf_wlbuf_4", "--corners", "tt_025C_1v80", *out)
    one_line(done, "--cell", "--out")
    assert digest(LIB) == before


def test_command_out_a_file(furrow, tmp_path):
    blocker = tmp_path / "blocker"
    blocker.write_text("kept")
    done = furrow("lib", "--corners", "tt_025C_1v80", "--out", blocker, "--work", tmp_path / "work")
    one_line(done, f"--out {blocker} is a file")
    assert blocker.read_text() == "kept"
    assert not (tmp_path / "work").exists()


def test_command_out_not_creatable(furrow, tmp_path):
    done = furrow("lib", "--corners", "tt_025C_1v80", "--out", "/proc/x", "--work", tmp_path / "work")
    one_line(done, "--out /proc/x cannot be written")


def test_command_work_a_file(furrow, tmp_path):
    blocker = tmp_path / "blocker"
    blocker.write_text("kept")
    done = furrow("lib", "--corners", "tt_025C_1v80", "--out", tmp_path / "out", "--work", blocker)
    one_line(done, f"--work {blocker} is a file")
    assert blocker.read_text() == "kept"


def test_command_corner_twice(furrow, tmp_path):
    done = furrow("lib", "--corners", "tt_025C_1v80,ss_n40C_1v60,tt_025C_1v80", "--out", tmp_path)
    one_line(done, "tt_025C_1v80 is given twice")


# One corner in two spellings of its temperature is given twice
@pytest.mark.parametrize("names, first", [
    ("tt_025C_1v80,tt_25C_1v80", "tt_025C_1v80"),
    ("tt_25C_1v80,tt_025C_1v80", "tt_25C_1v80"),
    ("ss_n40C_1v60,ss_n040C_1v60", "ss_n40C_1v60"),
    ("tt_000C_1v80,tt_n00C_1v80", "tt_000C_1v80"),
])
def test_command_corner_twice_in_two_spellings(furrow, tmp_path, names, first):
    again = names.split(",")[1]
    done = furrow("lib", "--corners", names, "--out", tmp_path / "out", "--work", tmp_path / "work")
    one_line(done, f"corner {again} is given twice in --corners, first as {first}")
    assert not (tmp_path / "out").exists() and not (tmp_path / "work").exists()


def test_corners_one_apart_are_two():
    names = "tt_025C_1v80,tt_026C_1v80,tt_025C_1v81,ss_025C_1v80"
    assert [corner.name for corner in command.corners(names, "sky130A")] == names.split(",")


# The supply has one spelling, so it cannot name one corner twice
@pytest.mark.parametrize("name", ["tt_025C_1v8", "tt_025C_1v800", "tt_025C_01v80", "tt_025C_1.80"])
def test_corner_supply_in_another_spelling(name):
    with pytest.raises(spice.BadCorner, match=name):
        spice.corner(name)


def test_command_corner_out_of_range(furrow, tmp_path):
    done = furrow("lib", "--corners", "tt_999C_9v99", "--out", tmp_path)
    one_line(done, "tt_999C_9v99", "999 C")


@pytest.mark.parametrize("name", ["tt_n56C_1v80", "tt_151C_1v80", "tt_025C_1v19", "tt_025C_2v01"])
def test_corner_just_outside_the_range(name):
    with pytest.raises(spice.BadCorner, match=name):
        spice.corner(name)


@pytest.mark.parametrize("name", ["tt_n55C_1v80", "tt_150C_1v80", "ss_025C_1v20", "ff_025C_2v00"])
def test_corner_just_inside_the_range(name):
    assert [corner.name for corner in command.corners(name, "sky130A")] == [name]


def test_corner_of_a_process_the_kit_lacks(tmp_path, monkeypatch):
    combined = tmp_path / "kit" / "libs.tech" / "combined" / "sky130.lib.spice"
    combined.parent.mkdir(parents=True)
    combined.write_text(".lib tt\n.endl tt\n")
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    assert command.corners("tt_025C_1v80", "kit")[0].process == "tt"
    with pytest.raises(command.BadInput, match="no model section sf"):
        command.corners("tt_025C_1v80,sf_025C_1v80", "kit")


def copy_views(folder, cells=("rf_wlbuf_4",)):
    for cell in cells:
        for kind in ("mag", "cdl", "lef", "verilog"):
            ext = "v" if kind == "verilog" else kind
            (folder / kind).mkdir(parents=True, exist_ok=True)
            shutil.copyfile(ROOT / "views" / kind / f"{cell}.{ext}", folder / kind / f"{cell}.{ext}")
    return folder


@pytest.mark.parametrize("size", ["3.68x BY 2.720", "3.680 BY nan", "-3.680 BY 2.720"])
def test_command_lef_size_not_a_number(furrow, tmp_path, size):
    views = copy_views(tmp_path / "views")
    lef = views / "lef" / "rf_wlbuf_4.lef"
    text, count = re.subn(r"SIZE \S+ BY \S+ ;", f"SIZE {size} ;", lef.read_text())
    assert count == 1
    lef.write_text(text)
    done = furrow("lib", "--cell", "rf_wlbuf_4", "--corners", "tt_025C_1v80", "--views", views,
                  "--out", tmp_path / "out", "--work", tmp_path / "work")
    one_line(done, lef, f"SIZE {size}")


def test_command_views_missing(furrow, tmp_path):
    views = copy_views(tmp_path / "views")
    (views / "cdl" / "rf_wlbuf_4.cdl").unlink()
    done = furrow("lib", "--cell", "rf_wlbuf_4", "--corners", "tt_025C_1v80", "--views", views,
                  "--out", tmp_path / "out", "--work", tmp_path / "work")
    one_line(done, views / "cdl" / "rf_wlbuf_4.cdl")
    assert not (tmp_path / "work" / "extracted").exists()


def test_command_from_another_folder(furrow, tmp_path):
    """Run from outside the project, the views of --views reach the
    extraction, and the run folders go under --work alone."""
    built = ROOT / "build" / "lib"
    before = sorted(built.rglob("*")) if built.exists() else None
    views = copy_views(tmp_path / "views")
    env = dict(os.environ, PYTHONPATH=str(ROOT))
    done = furrow("lib", "--cell", "rf_wlbuf_4", "--corners", "tt_025C_1v80", "--views", "views",
                  "--out", "out", "--work", "work", "--jobs", "1", env=env, cwd=tmp_path)
    assert done.returncode == 0, done.stderr
    assert (tmp_path / "out" / "tt_025C_1v80" / "furrow_tt_025C_1v80.lib").is_file()
    assert (tmp_path / "work" / "extracted" / "rf_wlbuf_4.spice").is_file()
    script = (tmp_path / "work" / "extract" / "cells" / "rf_wlbuf_4" / "gds.tcl").read_text()
    assert str(views / "mag") in script
    assert (sorted(built.rglob("*")) if built.exists() else None) == before


def test_command_from_another_folder_without_views(furrow, tmp_path):
    env = dict(os.environ, PYTHONPATH=str(ROOT))
    done = furrow("lib", "--cell", "rf_wlbuf_4", "--corners", "tt_025C_1v80", "--out", "out",
                  env=env, cwd=tmp_path)
    one_line(done, f"--views {tmp_path / 'views'} is no folder")


@pytest.mark.parametrize("asked, jobs, size", [
    (256, 1, 1),
    (1, 256, 1),
    (4, 20, 4),
    (20, 4, 4),
    (5, 5, 5),
    (6, 5, 5),
    (5, 6, 5),
])
def test_pool_no_larger_than_the_jobs(asked, jobs, size):
    assert command.workers(asked, jobs) == size


def test_command_pool_of_one_job(tmp_path, monkeypatch, capsys):
    """-j 256 with one job sizes the pool to one worker. The extraction, the
    pool and the job are stand-ins, and the job fails, so no library is
    written."""
    sizes = []

    class Pool(ThreadPoolExecutor):
        def __init__(self, max_workers):
            sizes.append(max_workers)
            super().__init__(max_workers)

    def job(cell, corner, *rest):
        raise families.CharacterisationError(f"{cell} is a stand-in")

    monkeypatch.setattr(command, "extract", lambda cells, *rest: {cell: tmp_path / cell for cell in cells})
    monkeypatch.setattr(command, "ProcessPoolExecutor", Pool)
    monkeypatch.setattr(command, "characterise", job)
    arguments = parser().parse_args(["lib", "-j", "256", "--cell", "rf_wlbuf_4", "--corners", "tt_025C_1v80",
                                     "--out", str(tmp_path / "out"), "--work", str(tmp_path / "work")])
    assert command.run(arguments, print) == command.MISSED
    assert sizes == [1]
    assert not any((tmp_path / "out").iterdir())


# ----------------------------------------------------------------------------
# sources
# ----------------------------------------------------------------------------

def test_ramp_centred():
    found = bench.points(0, [bench.Edge("a", 1e-9, 1, 0.06e-9)], 1.8)
    assert found == [(0.0, 0.0), pytest.approx((0.95e-9, 0.0)), pytest.approx((1.05e-9, 1.8))]


def test_edges_overlap():
    edges = [bench.Edge("a", 1e-9, 1, 0.6e-9), bench.Edge("a", 1.2e-9, 0, 0.6e-9)]
    with pytest.raises(ValueError, match="overlaps"):
        bench.points(0, edges, 1.8)


# ----------------------------------------------------------------------------
# one ngspice session
# ----------------------------------------------------------------------------

def rc_session(folder, timeout=600):
    circuit = ["Rload a y 10k"]
    return bench.Session(spice.corner("tt_025C_1v80"), circuit, {"a": 0}, {"y": 1e-15}, folder=folder,
                         timeout=timeout)


def test_session_rounds(tmp_path):
    """A round that measures, then one whose measure finds no crossing,
    which fails rather than giving a figure."""
    with rc_session(tmp_path) as session:
        trial = bench.Trial("t", {"a": 0}, [bench.Edge("a", 1e-9, 1, 0.06e-9)], stop=2e-9, watch=0.9e-9)
        trial.measures = [bench.crossing("t_m", "y", 0.9, True, 0.9e-9)]
        found = session.run([trial])
        # 10 kohm and 1 fF behind a 0.1 ns ramp: 50% comes RC = 10 ps late
        assert found["t_m"] - 1e-9 == pytest.approx(10e-12, abs=1e-12)
        late = bench.Trial("u", {"a": 0}, [bench.Edge("a", 1e-9, 1, 0.06e-9)], stop=2e-9, watch=0.9e-9)
        late.measures = [bench.crossing("u_m", "y", 0.9, False, 0.9e-9)]
        with pytest.raises(spice.SpiceError, match="u_m"):
            session.run([late])


def test_session_timeout(tmp_path):
    """ngspice is killed when it runs past its time, and that is an error:
    here a millisecond of circuit time in steps of at most 0.05 fs."""
    trial = bench.Trial("t", {"a": 0}, [bench.Edge("a", 1e-9, 1)], stop=1e-3, watch=1e-3 - 1e-12)
    trial.measures = [bench.crossing("t_m", "y", 0.9, True, 0.9e-9)]
    with pytest.raises(spice.SpiceError, match="took over"):
        with rc_session(tmp_path, timeout=3) as session:
            session.run([trial])


BUSY = "import time\nend = time.process_time() + 0.4\nwhile time.process_time() < end: pass"
IDLE = "import time; time.sleep(0.4)"


@pytest.mark.parametrize("order", [("busy", "idle"), ("idle", "busy")])
def test_job_time_is_processor_time(order):
    """A child that computes for 0.4 s counts about 0.4 s, one that waits as
    long counts next to nothing, whichever runs first: the figure that
    furrow lib prints as core-minutes is no wall time."""
    spent = {}
    for kind in order:
        began = cpu_seconds()
        subprocess.run([sys.executable, "-c", BUSY if kind == "busy" else IDLE], check=True)
        spent[kind] = cpu_seconds() - began
    assert spent["busy"] == pytest.approx(0.4, abs=0.15)
    assert spent["idle"] < 0.1


def test_session_bad_circuit(tmp_path):
    session = bench.Session(spice.corner("tt_025C_1v80"), ["Xbroken a y no_such_cell"], {"a": 0}, {},
                            folder=tmp_path)
    with pytest.raises(spice.SpiceError):
        with session:
            pass


# ----------------------------------------------------------------------------
# the slowest side state
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("order", [0, 1])
def test_slowest_both_orders(order):
    states = [(120e-12, 40e-12), (180e-12, 30e-12)]
    if order:
        states.reverse()
    assert states[families.slowest(states)] == (180e-12, 30e-12)


def test_slowest_none():
    with pytest.raises(families.CharacterisationError):
        families.slowest([])


@pytest.mark.parametrize("slower", [0, 1])
def test_tables_take_slowest_state(slower):
    """Two side states whose delays are swapped: the table holds the slower
    one's delay and slew at every point, in either order."""
    corner = spice.corner("tt_025C_1v80")
    family = families.PrechargeKeeper("rf_pchg_keep_2", corner, {"rf_pchg_keep_2": STANDIN}, 11.26)
    states = [[{"pchb": 1, "bl": 1}], [{"pchb": 0, "bl": 1}]]
    steps = family.delay_tables("br", states, {"bl": 0}, "y", True, "y",
                                slews=[0.01 * NS, 0.1 * NS], loads=[0.001 * PF])
    trials = next(steps)
    figures = {}
    for trial in trials:
        state = int(trial.name.split("_")[1])
        at = next(edge.at for edge in trial.edges if edge.pin == "bl")
        delay, slew = ((200e-12, 50e-12) if state == slower else (100e-12, 70e-12))
        figures |= {f"{trial.name}_m": at + delay, f"{trial.name}_l": at + delay - slew / 2,
                    f"{trial.name}_u": at + delay + slew / 2}
    with pytest.raises(StopIteration) as done:
        steps.send(figures)
    tables = done.value.value
    assert tables["cell_rise"].values == [[pytest.approx(200e-12)], [pytest.approx(200e-12)]]
    assert tables["rise_transition"].values == [[pytest.approx(50e-12)], [pytest.approx(50e-12)]]


# ----------------------------------------------------------------------------
# constraint search
# ----------------------------------------------------------------------------

def rows(gaps, works, grows):
    return list(zip(gaps, works, grows))


def test_boundary_between_rows():
    """Push-out 1.3 at 100 ps and 1.0 at 200 ps: 1.1 lies two thirds of the
    way, at 166.7 ps."""
    found = rows([0, 100e-12, 200e-12, 300e-12], [False, False, True, True],
                 [float("inf"), 1.3, 1.0, 1.0])
    span, value = families.boundary(found, "setup", 1.0, 0.0)
    assert span == (100e-12, 200e-12)
    assert value == pytest.approx(166.7e-12, abs=0.1e-12)


def test_boundary_just_past_shortest():
    """Every gap works, down to the shortest tried: the limit lies outside
    the search, which must fail rather than report that gap."""
    found = rows([-100e-12, 0, 100e-12], [True, True, True], [0.0, 0.0, 0.0])
    with pytest.raises(families.CharacterisationError, match="shortest"):
        families.boundary(found, "hold", None, 0.0)


def test_boundary_just_past_longest():
    found = rows([-100e-12, 0, 100e-12], [False, False, False], [0.5, 0.4, 0.3])
    with pytest.raises(families.CharacterisationError, match="longest"):
        families.boundary(found, "hold", None, 0.0)


def test_boundary_lost_value():
    """The last failing gap lost its value, so there is nothing to place
    between: the first working gap stands."""
    found = rows([0, 100e-12, 200e-12], [False, True, True], [float("inf"), 1.05, 1.0])
    assert families.boundary(found, "setup", 1.0, 0.0) == ((0, 100e-12), 100e-12)


# ----------------------------------------------------------------------------
# Liberty text
# ----------------------------------------------------------------------------

def small_cell():
    tables = {"cell_rise": Table(families.DELAY, [0.01 * NS, 0.1 * NS], [0.001 * PF, 0.01 * PF],
                                 [[20e-12, 40e-12], [30e-12, 55e-12]]),
              "rise_transition": Table(families.DELAY, [0.01 * NS, 0.1 * NS], [0.001 * PF, 0.01 * PF],
                                       [[10e-12, 30e-12], [15e-12, 35e-12]])}
    pins = [Pin("A", "input", rise_capacitance=1.0e-15, fall_capacitance=1.2e-15,
                attributes={"min_pulse_width_low": 0.25 * NS}),
            Pin("X", "output", function="A", max_capacitance=0.01 * PF)]
    arcs = [Arc("X", "A", "combinational", "positive_unate", tables),
            Arc("A", "B", "hold_falling", None, {"fall_constraint": 0.0})]
    return Cell("rf_stand_in_1", 2.5, pins, arcs)


def test_liberty_read_back():
    """Written in ns and pF, read back with liberty-parser."""
    text = liberty.library("furrow_tt_025C_1v80", spice.corner("tt_025C_1v80"), [small_cell()], "furrow lib")
    assert text.splitlines()[0] == "/* furrow lib */"
    cell = parse_liberty(text).get_group("cell", "rf_stand_in_1")
    a = cell.get_group("pin", "A")
    assert float(a["capacitance"]) == pytest.approx(0.0011)
    assert float(a["rise_capacitance"]) == pytest.approx(0.001)
    assert float(a["min_pulse_width_low"]) == pytest.approx(0.25)
    arc = timing(cell, "X", "A", "combinational")
    index_1, index_2, values = grid(arc, "cell_rise")
    assert list(index_1) == [0.01, 0.1] and list(index_2) == [0.001, 0.01]
    assert values[1][1] == pytest.approx(0.055)


# ----------------------------------------------------------------------------
# figures that sign-off does not simulate again, against second runs
# ----------------------------------------------------------------------------

def test_bl_capacitance_keeper_off(extracted, tmp_path):
    """BL's capacitance with the keeper's current removed, against a run
    whose keeper gate is tied to VPWR, at tt_025C_1v80."""
    typical = decks.corner("tt_025C_1v80")
    family = families.PrechargeKeeper("rf_pchg_keep_2", spice.corner("tt_025C_1v80"),
                                      {"rf_pchg_keep_2": decks.EXTRACTED / "rf_pchg_keep_2.spice"}, 11.26)
    device = family.keeper().split(".")[2].upper()
    lines = extracted["rf_pchg_keep_2"].splitlines()
    tied = []
    for line in lines:
        fields = line.split()
        if fields and fields[0] == device:
            assert fields[2] == "Y", line
            fields[2] = "VPWR"
            line = " ".join(fields)
        tied.append(line)
    cells = "\n".join(tied) + "\n"
    assert cells != extracted["rf_pchg_keep_2"]
    found = decks.run(CASES / "lib_bl_keeper_off.sp", cells, typical["vdd"], typical["temp"], tmp_path,
                      process=typical["process"])
    keeper_off = (found["c_rise"] + found["c_fall"]) / 2
    stated = float(cell_of("tt_025C_1v80", "rf_pchg_keep_2").get_group("pin", "BL")["capacitance"]) * PF
    assert 1 / 1.5 < stated / keeper_off < 1.5, f"Liberty {stated:.3g} F, keeper tied off {keeper_off:.3g} F"


def test_pchb_to_y_arc_plain(extracted, tmp_path):
    """The falling arc from PCHB to Y at 0.15 ns and 0.006 pF, against a
    plain transient of the extracted cell with its bitline, at tt_025C_1v80."""
    typical = decks.corner("tt_025C_1v80")
    arc = timing(cell_of("tt_025C_1v80", "rf_pchg_keep_2"), "Y", "PCHB", "falling_edge")
    index_1, index_2, values = grid(arc, "cell_fall")
    assert index_1[2] == pytest.approx(0.15) and index_2[2] == pytest.approx(0.006)
    cells = extracted["rf_pchg_keep_2"] + extracted["rf_rdpd_1"]
    found = decks.run(CASES / "lib_pchb_y_plain.sp", cells, typical["vdd"], typical["temp"], tmp_path,
                      process=typical["process"])
    assert values[2][2] * NS == pytest.approx(found["delay"], rel=0.05)


def test_precharge_and_release_against_bench(extracted, tmp_path):
    """min_pulse_width_low on PCHB and the setup of N to PCHB rising of
    rf_rmerge4_1 at ss_n40C_1v60, against the precharge bench's own run.
    The bench's N edge, 0.059 ns, lies between the setup table's first two
    transitions."""
    slow = decks.corner("ss_n40C_1v60")
    found = decks.run(decks.BENCHES / "precharge_rmerge4.sp", extracted["rf_rmerge4_1"], slow["vdd"],
                      slow["temp"], tmp_path, process=slow["process"])
    cell = cell_of("ss_n40C_1v60", "rf_rmerge4_1")
    assert float(cell.get_group("pin", "PCHB")["min_pulse_width_low"]) == pytest.approx(found["precharge_ns"], rel=0.03)
    index_1, index_2, values = grid(timing(cell, "N", "PCHB", "setup_rising"), "fall_constraint")
    assert index_2[0] < 0.059 < index_2[1]
    low, high = sorted((values[0][0], values[0][1]))
    assert 0.9 * low < found["release_ns"] < 1.1 * high


def test_bitline_bound():
    """BL's max_capacitance is the bitline its PCHB entries were measured on:
    sixteen RBL pins of rf_rdpd_1 and 4 fF, computed from the same corner's
    Liberty. A held A changes the RBL pin a little, hence the bound."""
    for corner in ("tt_025C_1v80", "ss_n40C_1v60"):
        stated = float(cell_of(corner, "rf_pchg_keep_2").get_group("pin", "BL")["max_capacitance"])
        rbl = float(cell_of(corner, "rf_rdpd_1").get_group("pin", "RBL")["capacitance"])
        assert 1 / 1.25 < stated / (16 * rbl + 0.004) < 1.25, corner


def power_at(cell, pin, kind, related=None, when=None, load=None):
    """The first entry of a power table, or the one at load on the first row."""
    for group in cell.get_group("pin", pin).get_groups("internal_power"):
        if related and str(group["related_pin"]).strip('"') != related:
            continue
        if when and str(group["when"]).strip('"') != when:
            continue
        table = group.get_group(kind)
        values = table.get_array("values")
        if load is None:
            return values[0][0]
        loads = list(table.get_array("index_2")[0])
        return values[0][loads.index(load)]
    raise AssertionError(f"no {kind} of {pin}")


def test_rmerge4_cycle_energy(extracted, tmp_path):
    """One precharge and evaluate cycle of rf_rmerge4_1, by its Liberty's
    entries at the first transition and 6 fF, against a plain transient of
    the extracted cell at tt_025C_1v80. The recharge of x rides on Y's rise
    from N, so the cycle's sum holds it once."""
    typical = decks.corner("tt_025C_1v80")
    found = decks.run(CASES / "lib_rmerge4_cycle.sp", extracted["rf_rmerge4_1"], typical["vdd"], typical["temp"],
                      tmp_path, process=typical["process"])
    cell = cell_of("tt_025C_1v80", "rf_rmerge4_1")
    entries = [power_at(cell, "PCHB", "rise_power"),
               power_at(cell, "EVALB", "fall_power", when="U"),
               power_at(cell, "Y", "rise_power", related="N", load=0.006),
               power_at(cell, "Y", "fall_power", related="EVALB", load=0.006),
               power_at(cell, "PCHB", "fall_power")]
    stated = sum(entries) * 1e-12 + 0.006 * PF * typical["vdd"] ** 2
    assert 0.8 < stated / found["energy"] < 1.25, f"Liberty {stated:.4g} J, plain transient {found['energy']:.4g} J"
