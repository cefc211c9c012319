# ----------------------------------------------------------------------------
# test_block.py: furrow block's sources, parsers, testbench and options
# ----------------------------------------------------------------------------

import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest
from liberty.parser import parse_liberty

from furrow.block import command, flow, measure, report, sim, sources

from conftest import CASES, ROOT

FIXTURES = ROOT / "tests" / "fixtures"
PATCH = ROOT / "tests" / "faults" / "rdpd_a_swapped.patch"
KIT_LEF = Path(os.environ.get("PDK_ROOT", "/nonexistent")) / "sky130A" / "libs.ref" / \
    "sky130_fd_sc_hd" / "lef" / "sky130_fd_sc_hd.lef"

# odb with some library cells, from the committed LEFs
ODB_SCRIPT = """\
read_lef {tech}
{lefs}
read_verilog {netlist}
link_design cells
initialize_floorplan -die_area "0 0 60 30" -core_area "5 5.44 55 24.48" -site unithd
write_db {out}
"""


# ----------------------------------------------------------------------------
# sources
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("name", sorted(sources.SOURCES))
def test_committed_sources_are_the_generators(name):
    assert (ROOT / "block" / name).read_text() == sources.SOURCES[name]()


def test_rf8x4_source_uses_every_library_cell():
    text = sources.rf8x4()
    for cell in flow.library_cells():
        assert re.search(rf"^    {cell} u_", text, re.M), cell


# ----------------------------------------------------------------------------
# count.tcl output
# ----------------------------------------------------------------------------

def test_counts_of_a_routed_block():
    counts = measure.parse_counts((FIXTURES / "count_rf8x4.txt").read_text())
    assert counts.count("rf_bit_wl_1") == 32
    assert counts.count("rf_rmerge4_1") == 4
    assert counts.area("rf_rdpd_1") == pytest.approx(32 * 1.38 * 2.72)
    assert counts.core_area == pytest.approx((38.18 - 1.38) * (38.08 - 2.72))
    assert measure.missing(counts, flow.library_cells()) == []


def test_counts_name_a_missing_cell():
    lines = [line for line in (FIXTURES / "count_rf8x4.txt").read_text().splitlines()
             if not line.startswith("master rf_wlbuf_4 ")]
    counts = measure.parse_counts("\n".join(lines))
    assert measure.missing(counts, flow.library_cells()) == ["rf_wlbuf_4"]


@pytest.mark.parametrize("change", [
    lambda text: text.replace("end\n", ""),
    lambda text: text.replace("master rf_rdpd_1 32", "master rf_rdpd_1 3x2"),
    lambda text: text + "master late 1 1.0 1.0\n",
    lambda text: "\n".join(line for line in text.splitlines() if not line.startswith("core")),
    lambda text: "\n".join(line for line in text.splitlines() if not line.startswith("master")),
    lambda text: text.replace("master rf_rdpd_1", "master rf_bit_wl_1"),
    lambda text: "",
], ids=["no end", "garbled count", "after end", "no core", "no master", "twice", "empty"])
def test_garbled_counts_fail(change):
    text = (FIXTURES / "count_rf8x4.txt").read_text()
    with pytest.raises(measure.MeasureError):
        measure.parse_counts(change(text))


def test_areas_per_bit():
    counts = measure.parse_counts((FIXTURES / "count_rf8x4.txt").read_text())
    area = measure.areas(counts, ["rf_bit_wl_1", "rf_rdpd_1"])
    assert area.per_bit == pytest.approx(3.68 * 2.72 + 1.38 * 2.72)
    with pytest.raises(measure.MeasureError):
        measure.areas(counts, ["sky130_fd_sc_hd__dlxtp_1"])


# ----------------------------------------------------------------------------
# router figures
# ----------------------------------------------------------------------------

def test_route_metrics():
    figures = measure.route_metrics(FIXTURES / "route_rf8x4.json")
    assert figures == {"wire_um": 1732, "drc": 0}


@pytest.mark.parametrize("text", [
    "{",
    "[]",
    '{"detailedroute__route__wirelength": 1732}',
    '{"detailedroute__route__wirelength": 1732, "detailedroute__route__drc_errors": "0"}',
    '{"detailedroute__route__wirelength": 1732, "detailedroute__route__drc_errors": -1}',
    '{"detailedroute__route__wirelength": true, "detailedroute__route__drc_errors": 0}',
], ids=["cut", "list", "no drc", "text drc", "negative", "boolean"])
def test_garbled_route_metrics_fail(tmp_path, text):
    path = tmp_path / "5_2_route.json"
    path.write_text(text)
    with pytest.raises(measure.MeasureError):
        measure.route_metrics(path)


def test_missing_route_metrics_fail(tmp_path):
    with pytest.raises(measure.MeasureError):
        measure.route_metrics(tmp_path / "5_2_route.json")


def test_router_log():
    iterations, notes = measure.router_log(FIXTURES / "route_rf8x4.txt", ["u_rd"])
    assert iterations == [("0th", 14), ("1st", 20), ("2nd", 11), ("3rd", 0)]
    assert notes == []


# Cut from the log of a 32x32 run, whose router went on past its
# optimization iterations to guides tiles and a last stubborn tiles one.
def test_router_log_with_a_stubborn_tiles_iteration():
    iterations, _ = measure.router_log(CASES / "route_stubborn.txt", ["u_rd"])
    assert iterations == [("0th", 212), ("1st", 188), ("2nd", 131), ("3rd", 97), ("4th", 64),
                          ("5th", 22), ("6th", 5), ("7th", 0)]


def test_router_log_keeps_warnings_on_named_instances(tmp_path):
    text = (FIXTURES / "route_rf8x4.txt").read_text()
    text += "[WARNING DRT-0073] No access point for u_rd2_1/A.\n"
    text += "[WARNING DRT-0073] No access point for _123_/A.\n"
    path = tmp_path / "route.txt"
    path.write_text(text)
    _, notes = measure.router_log(path, ["u_rd"])
    assert notes == ["[WARNING DRT-0073] No access point for u_rd2_1/A."]


@pytest.mark.parametrize("change", [
    lambda text: re.sub(r".*Number of violations.*\n", "", text),
    lambda text: text.replace("[INFO DRT-0195] Start 3rd guides tiles iteration.\n", ""),
    lambda text: text + "[INFO DRT-0195] Start 4th optimization iteration.\n",
    lambda text: "",
], ids=["no counts", "count outside", "iteration without count", "empty"])
def test_garbled_router_log_fails(tmp_path, change):
    path = tmp_path / "route.txt"
    path.write_text(change((FIXTURES / "route_rf8x4.txt").read_text()))
    with pytest.raises(measure.MeasureError):
        measure.router_log(path, ["u_rd"])


# ----------------------------------------------------------------------------
# the comparison file's utilisation
# ----------------------------------------------------------------------------

def test_utilisations_tried():
    assert command.utilisations(70) == [70, 60, 50, 40]
    assert command.utilisations(55) == [55, 50, 40]


@pytest.mark.parametrize("drc, expected, tried", [
    ({70: 3, 60: 0, 50: 0, 40: 0}, 60, [70]),
    ({70: 0, 60: 3, 50: 0, 40: 0}, 70, []),
    ({70: 2, 60: 1, 50: 0, 40: 0}, 50, [70, 60]),
    ({70: 1, 60: 2, 50: 0, 40: 0}, 50, [70, 60]),
])
def test_densest_clean_utilisation(drc, expected, tried):
    chosen, failed = command.densest_clean([70, 60, 50, 40], lambda value: (drc[value], value),
                                           lambda _: None)
    assert chosen == expected
    assert failed == tried


def test_a_failed_stage_is_not_clean():
    def attempt(value):
        if value == 70:
            raise flow.FlowError("hd8x4 route failed")
        return 0, value

    said = []
    assert command.densest_clean([70, 60], attempt, said.append) == (60, [70])
    assert said == ["furrow block: hd8x4 route failed"]


def test_nothing_clean_gives_none():
    assert command.densest_clean([70, 60], lambda value: (4, value), lambda _: None) == \
        (None, [70, 60])


# ----------------------------------------------------------------------------
# testbench verdicts
# ----------------------------------------------------------------------------

PATTERNS = "tb: pattern own 16 cycles, 8 reads, {own} wrong\ntb: pattern random 10 cycles, 4 reads, 0 wrong\n"


def test_verdicts():
    found = sim.verdict(PATTERNS.format(own=0) + "tb: PASS 26 cycles, 12 reads\n")
    assert (found.cycles, found.reads, found.wrong) == (26, 12, 0)
    assert found.patterns == {"own": (16, 8, 0), "random": (10, 4, 0)}
    found = sim.verdict("tb: word 2 read 0101, wrote 0011\n" + PATTERNS.format(own=1) +
                        "tb: FAIL 1 of 26 cycles wrong, 12 reads\n")
    assert (found.cycles, found.reads, found.wrong) == (26, 12, 1)


@pytest.mark.parametrize("text", [
    "",
    "tb: PASS 26 cycles, 12 reads\n",
    PATTERNS.format(own=0) + "tb: PASS 26 cycles, 0 reads\n",
    PATTERNS.format(own=0) + "tb: PASS 26 cycles, 12 reads\ntb: PASS 26 cycles, 12 reads\n",
    PATTERNS.format(own=0) + "tb: PASS twenty cycles, 12 reads\n",
    "tb: word 2 read 0101, wrote 0011\n" + PATTERNS.format(own=0) +
    "tb: PASS 26 cycles, 12 reads\n",
    "tb: something else\n" + PATTERNS.format(own=0) + "tb: PASS 26 cycles, 12 reads\n",
    PATTERNS.format(own=0) + "tb: PASS 27 cycles, 12 reads\n",
    PATTERNS.format(own=0) + "tb: PASS 26 cycles, 13 reads\n",
    PATTERNS.format(own=0) + "tb: FAIL 1 of 26 cycles wrong, 12 reads\n",
    PATTERNS.format(own=0) * 2 + "tb: PASS 26 cycles, 12 reads\n",
    PATTERNS.format(own=0).replace("16 cycles, 8", "0 cycles, 0").replace("10 cycles", "26 cycles")
    .replace("4 reads", "12 reads") + "tb: PASS 26 cycles, 12 reads\n",
    PATTERNS.format(own=0) + "tb: PASS 26 cycles, 30 reads\n",
], ids=["none", "no patterns", "no reads", "two", "garbled", "wrong under pass", "unparsed",
        "cycles do not add up", "reads do not add up", "wrong does not add up",
        "pattern twice", "empty pattern", "more reads than cycles"])
def test_bad_verdicts_fail(text):
    with pytest.raises(sim.SimError):
        sim.verdict(text)


def test_a_line_after_the_verdict_fails():
    with pytest.raises(sim.SimError, match="after the verdict"):
        sim.verdict(PATTERNS.format(own=0) + "tb: PASS 26 cycles, 12 reads\n"
                    "tb: word 2 read 0101, wrote 0011\n")


# the cycles of each pattern of tests/cases/rf8x4_tb.v, reads beside them
BENCH_PATTERNS = {
    "own": (16, 8), "zeros": (16, 8), "ones": (16, 8), "checkerboard": (16, 8),
    "written_twice": (24, 8), "read_after_write": (16, 8), "written_after_read": (24, 16),
    "written_while_read": (16, 16), "moved_with_we_low": (24, 16), "evalb_with_re_low": (8, 0),
}


def bench_counts(found):
    assert found.wrong == 0, found.lines[:5]
    assert {name: counts[:2] for name, counts in found.patterns.items()
            if name != "random"} == BENCH_PATTERNS
    assert found.patterns["random"][0] == 1000
    assert found.cycles == 1176


def test_source_netlist_reads_back(tmp_path):
    found = sim.simulate("rf8x4", [ROOT / "block" / "rf8x4.v"] +
                         sim.furrow_models(ROOT / "views"), tmp_path)
    bench_counts(found)


def patched_copy(folder, name, patch):
    """A copy of block/NAME in folder with a planted fault's patch applied."""
    copy = folder / "copy"
    (copy / "block").mkdir(parents=True)
    shutil.copy(ROOT / "block" / name, copy / "block")
    patched = subprocess.run(["git", "apply", str(patch)], cwd=copy,
                             capture_output=True, text=True)
    assert patched.returncode == 0, patched.stdout + patched.stderr
    return copy / "block" / name


def test_swapped_read_ports_fail_the_bench(tmp_path):
    source = patched_copy(tmp_path, "rf8x4.v", PATCH)
    found = sim.simulate("rf8x4", [source] +
                         sim.furrow_models(ROOT / "views"), tmp_path / "run")
    assert found.wrong > 0
    assert "tb: word 2 read 0101, wrote 0011" in found.lines


def test_hd_source_reads_back_with_kit_models(tmp_path):
    bench_counts(sim.simulate("hd8x4", [ROOT / "block" / "hd8x4.v"], tmp_path))


def test_a_read_address_moving_in_evaluate_reads_wrong(tmp_path):
    """A copy of the bench moves re and raddr 2 ns into the cycle, while pchb
    is high, as the first block SDC let them move, and reads go wrong."""
    text = sim.BENCH.read_text()
    window = """\
            #0.2 re = 1'bx;
            raddr = 3'bx;
            #0.4 if (at + 1 < cycles) begin
                re    = reads[at + 1];
                raddr = read[at + 1];
            end else
                re = 1'b0;
            #0.9;
"""
    opened = "            #1   evalb = 1'b0;\n"
    assert window in text and opened in text
    text = text.replace(window, "            #1.5;\n").replace(
        opened, opened + "            re    <= #1 (at + 1 < cycles) ? reads[at + 1] : 1'b0;\n"
                         "            raddr <= #1 read[at + 1];\n")
    bench = tmp_path / "late_tb.v"
    bench.write_text(text)
    found = sim.simulate("rf8x4", [ROOT / "block" / "rf8x4.v"] +
                         sim.furrow_models(ROOT / "views"), tmp_path / "run", bench=bench)
    assert found.wrong > found.reads // 4


# ----------------------------------------------------------------------------
# the command's inputs
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("arguments", [
    ["--bogus"],
    ["--utilisation", "100"],
    ["--utilisation", "seventy"],
    ["--jobs", "0"],
])
def test_bad_options_exit_2_on_one_line(furrow, arguments):
    done = furrow("block", *arguments)
    assert done.returncode == 2
    assert len(done.stderr.strip().splitlines()) == 1


@pytest.mark.parametrize("under", [False, True], ids=["file", "under a file"])
def test_out_a_file_exits_2_on_one_line(furrow, tmp_path, under):
    blocker = tmp_path / "blocker"
    blocker.write_text("kept")
    out = blocker / "out" if under else blocker
    done = furrow("block", "--out", out)
    assert done.returncode == 2
    assert len(done.stderr.strip().splitlines()) == 1
    assert done.stderr.startswith(f"furrow block: --out {out} ")
    assert blocker.read_text() == "kept"


def test_report_under_a_file_exits_2_before_any_work(furrow, tmp_path):
    blocker = tmp_path / "FILE"
    blocker.write_text("")
    done = furrow("block", "--report", blocker / "block.md", "--out", tmp_path / "run")
    assert done.returncode == 2
    lines = done.stderr.strip().splitlines()
    assert len(lines) == 1 and "--report" in lines[0], lines
    assert sorted(path.name for path in tmp_path.iterdir()) == ["FILE"]


def test_report_a_folder_exits_2(furrow, tmp_path):
    done = furrow("block", "--report", tmp_path, "--out", tmp_path / "run")
    assert done.returncode == 2
    assert len(done.stderr.strip().splitlines()) == 1
    assert not (tmp_path / "run").exists()


@pytest.mark.parametrize("arguments, code", [(["--help"], 0), (["-h"], 0), (["--bogus"], 2),
                                             ([], 2), (["a", "b"], 2)])
def test_sources_command_line(tmp_path, arguments, code):
    done = subprocess.run([sys.executable, "-m", "furrow.block.sources", *arguments],
                          cwd=tmp_path, capture_output=True, text=True, timeout=60)
    assert done.returncode == code
    said = (done.stdout if code == 0 else done.stderr).strip().splitlines()
    assert len(said) == 1 and said[0].startswith("usage:")
    assert list(tmp_path.iterdir()) == []


def test_sources_into_a_file_exits_2(tmp_path):
    blocker = tmp_path / "FILE"
    blocker.write_text("")
    done = subprocess.run([sys.executable, "-m", "furrow.block.sources", str(blocker)],
                          capture_output=True, text=True, timeout=60)
    assert done.returncode == 2 and len(done.stderr.strip().splitlines()) == 1
    assert blocker.read_text() == ""


def test_no_flow_home_exits_2(furrow):
    environment = {key: value for key, value in os.environ.items() if key != "FLOW_HOME"}
    done = furrow("block", env=environment)
    assert done.returncode == 2
    assert done.stderr.strip() == "furrow block: FLOW_HOME is not set"


def test_flow_home_without_makefile_exits_2(furrow, tmp_path):
    done = furrow("block", env=dict(os.environ, FLOW_HOME=str(tmp_path)))
    assert done.returncode == 2
    assert "has no Makefile" in done.stderr


def test_count_of_a_missing_odb_exits_2(furrow, tmp_path):
    done = furrow("block", "--count", tmp_path / "6_final.odb")
    assert done.returncode == 2


def test_count_of_a_garbled_odb_exits_1(furrow, tmp_path):
    odb = tmp_path / "6_final.odb"
    odb.write_text("not a database\n")
    done = furrow("block", "--count", odb)
    assert done.returncode == 1
    assert "openroad exited" in done.stderr


def small_odb(folder, cells):
    flow_home = flow.flow_home()
    tech = flow_home / "platforms" / flow.PLATFORM / "lef" / "sky130_fd_sc_hd.tlef"
    netlist = folder / "cells.v"
    body = [f"    {cell} u_{cell} ();" for cell in cells]
    netlist.write_text("module cells ();\n" + "\n".join(body) + "\nendmodule\n")
    lefs = "\n".join(f"read_lef {ROOT / 'views' / 'lef' / f'{cell}.lef'}"
                     for cell in flow.library_cells())
    odb = folder / "cells.odb"
    script = folder / "cells.tcl"
    script.write_text(ODB_SCRIPT.format(tech=tech, lefs=lefs, netlist=netlist, out=odb))
    made = subprocess.run(["openroad", "-no_init", "-no_splash", "-exit", str(script)],
                          capture_output=True, text=True, timeout=120)
    assert made.returncode == 0 and odb.is_file(), made.stdout + made.stderr
    return odb


def test_count_with_every_cell_exits_0(furrow, tmp_path):
    odb = small_odb(tmp_path, flow.library_cells())
    done = furrow("block", "--count", odb)
    assert done.returncode == 0, done.stderr
    assert re.search(r"^rf_rmerge4_1 +1$", done.stdout, re.M)


def test_count_with_one_cell_missing_exits_1(furrow, tmp_path):
    odb = small_odb(tmp_path, [cell for cell in flow.library_cells() if cell != "rf_rdpd_1"])
    done = furrow("block", "--count", odb)
    assert done.returncode == 1
    assert done.stderr.strip().endswith("lacks rf_rdpd_1")


# ----------------------------------------------------------------------------
# area per bit against the LEF sizes
# ----------------------------------------------------------------------------

def lef_area(path, cell):
    text = path.read_text()
    block = text[text.index(f"MACRO {cell}\n"):]
    width, height = re.search(r"SIZE ([\d.]+) BY ([\d.]+) ;", block).groups()
    return float(width) * float(height)


def reported(name):
    text = (ROOT / "reports" / "block.md").read_text()
    row = re.search(rf"^\| {re.escape(name)} +\| ([\d.]+) +\| ([\d.]+) +\|$", text, re.M)
    assert row, name
    return float(row.group(1)), float(row.group(2))


def test_area_per_bit_by_hand():
    lef = ROOT / "views" / "lef"
    bit = lef_area(lef / "rf_bit_wl_1.lef", "rf_bit_wl_1")
    port = lef_area(lef / "rf_rdpd_1.lef", "rf_rdpd_1")
    keep = lef_area(lef / "rf_pchg_keep_2.lef", "rf_pchg_keep_2")
    merge = lef_area(lef / "rf_rmerge4_1.lef", "rf_rmerge4_1")
    wordline = lef_area(lef / "rf_wlbuf_4.lef", "rf_wlbuf_4")
    # 32 bits, two bitlines and one merge a column, a write and a read buffer a word
    furrow_bit = (32 * (bit + port) + 8 * keep + 4 * merge + 16 * wordline) / 32

    latch = lef_area(KIT_LEF, "sky130_fd_sc_hd__dlxtp_1")
    driver = lef_area(KIT_LEF, "sky130_fd_sc_hd__ebufn_2")
    buffer = lef_area(KIT_LEF, "sky130_fd_sc_hd__buf_4")
    hd_bit = (32 * (latch + driver) + 16 * buffer) / 32

    rf8x4, hd8x4 = reported("area per bit, um2")
    assert rf8x4 == pytest.approx(furrow_bit, rel=0.01)
    assert hd8x4 == pytest.approx(hd_bit, rel=0.01)


# ----------------------------------------------------------------------------
# the flow's stages, on a stand-in Makefile
# ----------------------------------------------------------------------------

STAND_IN = """\
include $(DESIGN_CONFIG)
LOGS = $(WORK_HOME)/logs/sky130hd/rf8x4/base
RESULTS = $(WORK_HOME)/results/sky130hd/rf8x4/base

finish:
\t@mkdir -p $(LOGS) $(RESULTS)
{steps}
\t@touch $(RESULTS)/6_final.odb $(RESULTS)/6_final.gds $(RESULTS)/6_final.v
\t@exit {status}
"""


def stand_in(tmp_path, stages, status=0):
    home = tmp_path / "flow"
    home.mkdir()
    steps = []
    for number, name in stages:
        steps.append(f"\t@echo 'Running {name}.tcl, stage {number}_{name}'")
        steps.append(f"\t@echo done > $(LOGS)/{number}_{name}.log")
    (home / "Makefile").write_text(STAND_IN.format(steps="\n".join(steps), status=status))
    design = flow.Design("rf8x4", 70, tmp_path / "run")
    design.folder.mkdir()
    path = design.folder / "config.mk"
    path.write_text(f"export WORK_HOME = {design.folder}\n")
    return home, design, path


EVERY_STAGE = [("1", "synth"), ("2_1", "floorplan"), ("3_3", "place_gp"), ("4_1", "cts"),
               ("5_2", "route"), ("6", "report")]


def test_steps_of_the_flow_output():
    assert flow.step_of("Running detail_route.tcl, stage 5_2_route") == ("5_2_route", "route")
    assert flow.step_of("Running final_report.tcl, stage 6_report") == ("6_report", "finish")
    assert flow.step_of("synth.sh synth.tcl /w/logs/sky130hd/rf8x4/base/1_2_yosys.log") == \
        ("1_2_yosys", "synth")
    assert flow.step_of("Report metrics stage 5, global route...") is None


def test_every_stage_is_timed(tmp_path):
    home, design, path = stand_in(tmp_path, EVERY_STAGE)
    said = []
    times = flow.build(home, design, path, 1, 60, said.append)
    assert list(times) == flow.STAGES
    assert said[0] == "furrow block: rf8x4 synth ..."
    assert said[-1].startswith("furrow block: rf8x4 finish ") and said[-1].endswith(" s")


def test_a_failed_stage_names_its_log(tmp_path):
    home, design, path = stand_in(tmp_path, EVERY_STAGE[:2], status=3)
    with pytest.raises(flow.FlowError, match=r"rf8x4 floorplan failed .*2_1_floorplan\.log"):
        flow.build(home, design, path, 1, 60, lambda _: None)


def test_a_stage_missing_from_the_output_fails(tmp_path):
    home, design, path = stand_in(tmp_path, EVERY_STAGE[:3] + EVERY_STAGE[4:])
    with pytest.raises(flow.FlowError, match="no cts stage"):
        flow.build(home, design, path, 1, 60, lambda _: None)


def test_core_area_per_bit_is_the_core_over_32():
    for core, per_bit in zip(reported("core area, um2"), reported("core area per bit, um2")):
        assert per_bit == pytest.approx(core / 32, abs=0.01)



# ----------------------------------------------------------------------------
# the furrow Liberty in the flow
# ----------------------------------------------------------------------------

def test_rf8x4_configuration_adds_the_furrow_liberty(tmp_path):
    design = flow.Design("rf8x4", 70, tmp_path)
    liberty = flow.furrow_liberty(ROOT / "views", flow.FLOW_CORNER)
    text = flow.rf8x4(design, [], [], liberty).read_text()
    assert re.search(rf"^export ADDITIONAL_LIBS += {re.escape(str(liberty))}$", text, re.M)
    assert re.search(r"^export DONT_USE_CELLS +\+= rf_bit_wl_1 ", text, re.M)
    assert re.search(r"^export PRE_CTS_TCL += \S+/block/pre_cts\.tcl$", text, re.M)
    assert liberty == ROOT / "lib" / "tt_025C_1v80" / "furrow_tt_025C_1v80.lib"


def test_a_missing_liberty_exits_2_on_one_line(furrow, tmp_path):
    views = tmp_path / "views"
    shutil.copytree(ROOT / "views" / "verilog", views / "verilog")
    done = furrow("block", "--views", views, "--out", tmp_path / "out")
    assert done.returncode == 2
    lines = done.stderr.strip().splitlines()
    assert len(lines) == 1
    assert lines[0].endswith("lib/tt_025C_1v80/furrow_tt_025C_1v80.lib")


# ----------------------------------------------------------------------------
# OpenSTA reports
# ----------------------------------------------------------------------------

SETUP = flow.SETUP_CORNER
HOLD = flow.HOLD_CORNER
FINAL_NETLIST = FIXTURES / "rf8x4_6_final.v"
FINAL_SPEF = FIXTURES / "rf8x4_6_final.spef"
READ_ADDRESS_IN_EVALUATE = ROOT / "tests" / "faults" / "read_address_in_evaluate.patch"
WRITE_CLOCK_DROPPED = ROOT / "tests" / "faults" / "write_clock_dropped.patch"


def sta_text(corner=SETUP):
    return (FIXTURES / f"sta_rf8x4_{corner}.txt").read_text()


def reports(**changes):
    """Both corners' reports, each changed by the function given for it."""
    found = {}
    for corner, name in ((SETUP, "setup"), (HOLD, "hold")):
        change = changes.get(name, lambda text: text)
        found[corner] = measure.parse_timing(change(sta_text(corner)))
    return found


def setup_liberties():
    return [flow.kit_liberty(SETUP), flow.furrow_liberty(ROOT / "views", SETUP)]


# named instances of each master in the block's source
COUNTS = {measure.MERGE: 4, measure.BIT: 32, measure.GATE: 8}


def failures(found, counts=None):
    return command.timing_failures(found, counts or COUNTS)


def section(text, name):
    """The body of one section of the report, and where it starts and ends."""
    head = f"section {name}\n"
    start = text.index(head) + len(head)
    following = [text.find(mark, start - 1) for mark in ("\nsection ", "\nend\n")]
    end = min(place for place in following if place >= 0) + 1
    return text[start:end], start, end


def with_section(text, name, body):
    _, start, end = section(text, name)
    return text[:start] + body + text[end:]


def with_row(text, name, kind, endpoint, slack):
    """The report with the row of one kind ending at endpoint, in section
    name, given a new slack."""
    body, _, _ = section(text, name)
    group = "max_delay/setup" if kind == "setup" else "min_delay/hold"
    head = body.index(f"{group} group ")
    row = re.compile(rf"^({re.escape(endpoint)} \(\S+\)\s+\S+\s+\S+\s+)(\S+) \((\w+)\)$", re.M)
    match = row.search(body, head)
    verdict = "VIOLATED" if slack < 0 else "MET"
    changed = body[:match.start()] + f"{match.group(1)}{slack:.3f} ({verdict})" + \
        body[match.end():]
    return with_section(text, name, changed)


def with_slack(text, pin, kind, slack):
    """The report with the check of one kind ending at pin given a new slack."""
    return with_row(text, f"pin {pin}", kind, pin, slack)


def test_timing_of_the_routed_block():
    found = reports()
    for corner, timed in found.items():
        assert timed.instances() == ["u_merge0", "u_merge1", "u_merge2", "u_merge3"], corner
        assert timed.bits == [f"u_bit{word}_{bit}" for word in range(8) for bit in range(4)]
        assert timed.low("pchb") == pytest.approx(1.5)
        assert timed.high("we") == pytest.approx(5.0)
        assert timed.unconstrained == []
        assert timed.open_pins() == [] and timed.open_data() == []
        assert timed.misses() == []
        assert len(timed.checks("setup")) == len(timed.checks("hold")) == 8
        assert len(timed.data_checks("setup")) == len(timed.data_checks("hold")) == 32
        assert timed.gating_checks("setup") and timed.gating_checks("hold")
        assert timed.tied() == sorted(f"u_merge{bit}/{pin}" for bit in range(4)
                                      for pin in ("W", "S", "M"))
        assert timed.gates == [f"u_rgate{word}" for word in range(8)]
        assert timed.open_reads() == [] and timed.unannotated == []
        assert len(timed.read_checks("setup")) == len(timed.read_checks("hold")) == 8
    assert failures(found) == []
    slow = found[SETUP]
    merges = [pulse for pulse in slow.pulses if pulse.pin.startswith("u_merge")]
    width = liberty_cell(SETUP, "rf_rmerge4_1").get_group("pin", "PCHB")["min_pulse_width_low"]
    assert len(merges) == 4 and all(pulse.required == pytest.approx(float(width), abs=0.005)
                                    for pulse in merges)
    assert slow.arc.keeper.startswith("u_pchg_")
    assert slow.arc.endpoint.rsplit("/", 1)[1] in ("N", "E")


UNCONSTRAINED_E = """\
max_delay/setup group unconstrained

                                     Required   Actual
Endpoint                                Delay    Delay    Slack
---------------------------------------------------------------
rdata[2] (output)                        INF    0.110      INF (MET)

min_delay/hold group unconstrained

                                     Required   Actual
Endpoint                                Delay    Delay    Slack
---------------------------------------------------------------
u_merge2/E (rf_rmerge4_1)               -INF    0.000      INF (MET)

max_delay/setup group unconstrained

                                     Required   Actual
Endpoint                                Delay    Delay    Slack
---------------------------------------------------------------
u_merge2/E (rf_rmerge4_1)                INF    0.000      INF (MET)

"""

# D of a bit that no clock reaches, as OpenSTA reports it
UNCONSTRAINED_D = """\
min_delay/hold group unconstrained

                                     Required   Actual
Endpoint                                Delay    Delay    Slack
---------------------------------------------------------------
{pin} (rf_bit_wl_1)                 -INF    2.000      INF (MET)

max_delay/setup group unconstrained

                                     Required   Actual
Endpoint                                Delay    Delay    Slack
---------------------------------------------------------------
{pin} (rf_bit_wl_1)                  INF    2.000      INF (MET)

"""


def listed_unconstrained(text, pin):
    """The report with one more endpoint in check_setup's list."""
    body, _, _ = section(text, "unconstrained")
    match = re.search(r"There (?:is|are) (\d+)", body)
    count = int(match.group(1)) if match else 0
    body = f"Warning: There {'is' if count == 0 else 'are'} {count + 1} unconstrained " \
        f"endpoint{'' if count == 0 else 's'}.\n" + "".join(
            line + "\n" for line in body.splitlines()[1:] if line.strip()) + f"  {pin}\n"
    return with_section(text, "unconstrained", body)


def unconstrained_e(text):
    """u_merge2/E left floating: no check at it and listed by check_setup."""
    text = with_section(text, "pin u_merge2/E", UNCONSTRAINED_E)
    return listed_unconstrained(text, "u_merge2/E")


def unclocked_pchb(text):
    """PCHB of u_merge1 without its pulse width check."""
    return re.sub(r"^u_merge1/PCHB \(low\).*\n", "", text, flags=re.M)


def no_path_through_u(text):
    return with_section(text, "pin u_merge3/U", "No paths found.\n\n")


@pytest.mark.parametrize("change, pin", [
    (unconstrained_e, "u_merge2/E"),
    (unclocked_pchb, "u_merge1/PCHB"),
    (no_path_through_u, "u_merge3/U"),
], ids=["floating E", "unclocked PCHB", "no path through U"])
def test_an_unconstrained_merge_pin_fails(change, pin):
    found = reports(setup=change)
    assert found[SETUP].open_pins() == [pin]
    assert failures(found) == [f"rf8x4 at {SETUP}: {pin} of rf_rmerge4_1 is unconstrained"]


def unconstrained_d(text, pin="u_bit2_1/D"):
    """D of a bit that no clock reaches, listed by check_setup."""
    text = with_section(text, f"pin {pin}", UNCONSTRAINED_D.format(pin=pin))
    return listed_unconstrained(text, pin)


def d_without_hold(text, pin="u_bit5_3/D"):
    """D with its setup check and no hold check."""
    body, _, _ = section(text, f"pin {pin}")
    kept = body[body.index("max_delay/setup group "):]
    return with_section(text, f"pin {pin}", kept)


@pytest.mark.parametrize("change, pin", [
    (unconstrained_d, "u_bit2_1/D"),
    (d_without_hold, "u_bit5_3/D"),
], ids=["no clock at WL", "no hold check"])
@pytest.mark.parametrize("kind", ["setup", "hold"])
def test_an_unconstrained_d_pin_fails(change, pin, kind):
    found = reports(**{kind: change})
    corner = SETUP if kind == "setup" else HOLD
    assert found[corner].open_data() == [pin]
    assert failures(found) == [f"rf8x4 at {corner}: {pin} of rf_bit_wl_1 is unconstrained"]


def test_every_d_pin_unconstrained_fails_with_no_gating_check():
    def dropped(text):
        for word in range(8):
            for bit in range(4):
                text = unconstrained_d(text, f"u_bit{word}_{bit}/D")
        return with_section(text, "gating", "No paths found.\n\n")

    found = reports(setup=dropped, hold=dropped)
    said = failures(found)
    for corner, kind in ((SETUP, "setup"), (HOLD, "hold")):
        assert len(found[corner].unconstrained) == 32
        assert f"rf8x4 at {corner}: no clock gating {kind} check of waddr by we" in said
        assert f"rf8x4 at {corner}: u_bit7_3/D of rf_bit_wl_1 is unconstrained" in said
    assert len(said) == 2 * 33


@pytest.mark.parametrize("master, listed", [
    (measure.MERGE, 4), (measure.BIT, 32), (measure.GATE, 8)])
def test_a_cell_missing_from_the_report_fails(master, listed):
    found = reports()
    assert failures(found, dict(COUNTS, **{master: listed + 1})) == \
        [f"rf8x4 at {corner}: the timing report covers {listed} of {listed + 1} {master}"
         for corner in (SETUP, HOLD)]


@pytest.mark.parametrize("first, second", [(-0.1, -0.3), (-0.3, -0.1)],
                         ids=["worse second", "worse first"])
def test_the_worst_negative_setup_slack_is_named(first, second):
    def change(text):
        text = with_slack(text, "u_merge0/N", "setup", first)
        return with_slack(text, "u_merge3/E", "setup", second)

    found = reports(setup=change)
    worst = measure.worst(found[SETUP].checks("setup"))
    assert worst.endpoint == ("u_merge0/N" if first < second else "u_merge3/E")
    assert worst.slack == pytest.approx(min(first, second))
    misses = [f"setup at u_merge0/N misses by {-first:.3f} ns",
              f"setup at u_merge3/E misses by {-second:.3f} ns"]
    if second < first:
        misses.reverse()
    assert failures(found) == [f"rf8x4 at {SETUP}: {line}" for line in misses]


@pytest.mark.parametrize("first, second", [(-0.05, -0.2), (-0.2, -0.05)],
                         ids=["worse second", "worse first"])
def test_the_worst_negative_hold_slack_is_named(first, second):
    def change(text):
        text = with_slack(text, "u_merge1/E", "hold", first)
        return with_slack(text, "u_merge2/N", "hold", second)

    found = reports(hold=change)
    worst = measure.worst(found[HOLD].checks("hold"))
    assert worst.endpoint == ("u_merge1/E" if first < second else "u_merge2/N")
    assert found[HOLD].misses()[0] == f"hold at {worst.endpoint} misses by {-worst.slack:.3f} ns"
    assert len(failures(found)) == 2


# two D pins and two read selects, their checks, their slacks above those of
# the fixture's other pins of the kind, and the words of a miss
ENDS = {
    "D": (("u_bit1_2/D", "u_bit6_0/D"), "data_checks", (0.4, 0.2), ""),
    "read select": (("u_rgate1/B", "u_rgate6/B"), "read_checks", (0.09, 0.04), "read select "),
}


@pytest.mark.parametrize("order", ["less second", "less first"])
@pytest.mark.parametrize("kind", ["setup", "hold"])
@pytest.mark.parametrize("end", sorted(ENDS))
def test_the_least_slack_is_picked(end, order, kind):
    (one, other), checks, values, _ = ENDS[end]
    first, second = values if order == "less second" else values[::-1]

    def change(text):
        text = with_slack(text, one, kind, first)
        return with_slack(text, other, kind, second)

    corner = SETUP if kind == "setup" else HOLD
    found = reports(**{kind: change})
    worst = measure.worst(getattr(found[corner], checks)(kind))
    assert worst.endpoint == (one if first < second else other)
    assert worst.slack == pytest.approx(min(first, second))
    assert failures(found) == []


@pytest.mark.parametrize("slack", [-0.001, -0.25])
@pytest.mark.parametrize("kind", ["setup", "hold"])
@pytest.mark.parametrize("end", sorted(ENDS))
def test_a_negative_slack_fails(end, slack, kind):
    (pin, _), _, _, said = ENDS[end]
    corner = SETUP if kind == "setup" else HOLD
    found = reports(**{kind: lambda text: with_slack(text, pin, kind, slack)})
    assert found[corner].open_data() == [] and found[corner].open_reads() == []
    assert failures(found) == \
        [f"rf8x4 at {corner}: {said}{kind} at {pin} misses by {-slack:.3f} ns"]


@pytest.mark.parametrize("kind", ["setup", "hold"])
@pytest.mark.parametrize("end", sorted(ENDS))
def test_a_zero_slack_passes(end, kind):
    (pin, _), _, _, _ = ENDS[end]
    found = reports(**{kind: lambda text: with_slack(text, pin, kind, 0.0)})
    assert failures(found) == []


def gating_rows(text, kind):
    body, _, _ = section(text, "gating")
    group = "max_delay/setup" if kind == "setup" else "min_delay/hold"
    part = body[body.index(f"{group} group gated clock"):]
    return re.findall(r"^(\S+) \(sky130_fd_sc_hd__\w+\)", part, re.M)


@pytest.mark.parametrize("order", ["less second", "less first"])
@pytest.mark.parametrize("kind", ["setup", "hold"])
def test_the_least_gating_slack_is_picked_and_a_negative_one_fails(order, kind):
    corner = SETUP if kind == "setup" else HOLD
    first, second = gating_rows(sta_text(corner), kind)[-2:]
    values = (-0.1, -0.3) if order == "less second" else (-0.3, -0.1)

    def change(text):
        text = with_row(text, "gating", kind, first, values[0])
        return with_row(text, "gating", kind, second, values[1])

    found = reports(**{kind: change})
    worst = measure.worst(found[corner].gating_checks(kind))
    assert worst.endpoint == (first if values[0] < values[1] else second)
    assert worst.slack == pytest.approx(-0.3)
    assert failures(found)[0] == \
        f"rf8x4 at {corner}: clock gating {kind} at {worst.endpoint} misses by 0.300 ns"
    assert len(failures(found)) == 2


def test_a_short_pchb_pulse_fails():
    def change(text):
        return re.sub(r"^(u_merge2/PCHB \(low\)\s+)(\S+)(\s+)\S+(\s+)\S+ \(MET\)$",
                      r"\g<1>\g<2>\g<3>0.500\g<4>-0.141 (VIOLATED)", text, flags=re.M)

    assert failures(reports(setup=change)) == \
        [f"rf8x4 at {SETUP}: PCHB low pulse width at u_merge2/PCHB misses by 0.141 ns"]


# report_parasitic_annotation with two unannotated drivers and sta.tcl's loads
PARASITICS = """\
Found 2 unannotated drivers.
 _17_/HI
 pchb
Found 0 partially unannotated drivers.
loads _17_/HI 0
loads pchb 20
"""


@pytest.mark.parametrize("loads, failed", [(0, False), (1, True)])
def test_an_unannotated_net_with_a_load_fails(loads, failed):
    text = with_section(sta_text(), "parasitics", PARASITICS.replace("pchb 20", f"pchb {loads}"))
    found = reports(setup=lambda _: text)
    assert found[SETUP].unannotated == (["pchb"] if failed else [])
    said = [f"rf8x4 at {SETUP}: the SPEF gives no parasitics for 1 loaded nets, the first "
            "driven by pchb"] if failed else []
    assert failures(found) == said


def test_partly_unannotated_drivers_count():
    text = PARASITICS.replace("Found 0 partially unannotated drivers.",
                              "Found 1 partially unannotated drivers.\n u_wl3/X").replace(
        "loads pchb 20", "loads pchb 0\nloads u_wl3/X 4")
    found = measure.parse_timing(with_section(sta_text(), "parasitics", text))
    assert found.unannotated == ["u_wl3/X"]


def without_read_checks(text, kind):
    """Every read select with only the other kind of check."""
    group = "max_delay/setup" if kind == "hold" else "min_delay/hold"
    for word in range(8):
        body, _, _ = section(text, f"pin u_rgate{word}/B")
        start = body.index(f"{group} group ")
        following = body.find(" group ", start + len(group) + 7)
        end = body.rfind("\n\n", 0, following) + 2 if following >= 0 else len(body)
        text = with_section(text, f"pin u_rgate{word}/B", body[start:end])
    return text


@pytest.mark.parametrize("kind", ["setup", "hold"])
def test_a_missing_read_select_check_fails(kind):
    corner = SETUP if kind == "setup" else HOLD
    found = reports(**{kind: lambda text: without_read_checks(text, kind)})
    said = failures(found)
    assert f"rf8x4 at {corner}: no read select {kind} check against pchb" in said
    assert f"rf8x4 at {corner}: u_rgate0/B of sky130_fd_sc_hd__and2_1 is unconstrained" in said
    assert len(said) == 9


def test_a_read_address_in_evaluate_fails_hold(tmp_path):
    sdc = patched_copy(tmp_path, "rf8x4.sdc", READ_ADDRESS_IN_EVALUATE)
    liberties = [flow.kit_liberty(HOLD), flow.furrow_liberty(ROOT / "views", HOLD)]
    found = measure.sta(FINAL_NETLIST, FINAL_SPEF, liberties, sdc, tmp_path / "sta.txt")
    said = command.timing_failures({HOLD: found}, COUNTS)
    assert len(said) == 8
    assert all(re.fullmatch(rf"rf8x4 at {HOLD}: read select hold at u_rgate\d/B misses by "
                            r"\d+\.\d{3} ns", line) for line in said), said
    # re and raddr then change 2 ns after pchb rises, 6.5 ns before it falls
    assert all(5 < -check.slack < 8.5 for check in found.read_checks("hold"))


@pytest.mark.parametrize("corner", [SETUP, HOLD])
@pytest.mark.parametrize("change", [
    lambda text: text.replace("\nend\n", "\n"),
    lambda text: text[:text.index("section pin u_bit3_1/D")],
    lambda text: with_section(text, "pulse", "").replace("section pulse\n", ""),
    lambda text: with_section(text, "bits", "").replace("section bits\n", ""),
    lambda text: with_section(text, "gating", "").replace("section gating\n", ""),
    lambda text: text.replace("section pin u_merge2/U\n", ""),
    lambda text: with_section(text, "pin u_bit6_2/D", "").replace("section pin u_bit6_2/D\n", ""),
    lambda text: text.replace("section bits\n", "section bits\nu_bit9_9\n"),
    lambda text: text.replace("section bits\n", "section bits\nu_bit0_0\n"),
    lambda text: text.replace("section bits\n", "section bits\nbits of word 0\n"),
    lambda text: with_section(text, "bits", ""),
    lambda text: text.replace("section pin u_bit0_0/D\n", "section pin u_bit0_0/D\nmystery\n"),
    lambda text: text.replace("section gating\n", "section gating\nmystery\n"),
    lambda text: text.replace("group gated clock", "group we", 1),
    lambda text: text.replace("section instance u_merge1\n", "section instance u_merge1\nN 2\n"),
    lambda text: with_section(text, "arc", "No paths found.\n\n"),
    lambda text: text.replace("section clocks\n", "section clocks\npchb 10.00 zero\n"),
    lambda text: re.sub(r"(section unconstrained\n)", r"\1Warning: There are 99 "
                        r"unconstrained endpoints.\n", text),
    lambda text: re.sub(r"(u_bit2_2/D \(rf_bit_wl_1\)\s+\S+\s+\S+\s+)(\S+) \(MET\)",
                        r"\g<1>\g<2> (VIOLATED)", text, count=1),
    lambda text: re.sub(r"^pchb .*\n", "", text, flags=re.M),
    lambda text: text.replace("library setup time", "library hold time"),
    lambda text: text + "Error: late line\n",
    lambda text: "Error: cannot read file 6_final.v.\n",
    lambda text: "",
    lambda text: with_section(text, "gates", "").replace("section gates\n", ""),
    lambda text: text.replace("section gates\n", "section gates\nu_rgate0\n"),
    lambda text: with_section(text, "pin u_rgate3/B", "").replace("section pin u_rgate3/B\n", ""),
    lambda text: with_section(text, "parasitics", "").replace("section parasitics\n", ""),
    lambda text: with_section(text, "parasitics", "Found 0 unannotated drivers.\n"),
    lambda text: with_section(text, "parasitics", PARASITICS.replace("Found 2", "Found 3")),
    lambda text: with_section(text, "parasitics", PARASITICS.replace("loads pchb 20\n", "")),
    lambda text: with_section(text, "parasitics", PARASITICS.replace("loads pchb 20", "loads pchb")),
    lambda text: with_section(text, "parasitics", PARASITICS + "loads we 9\n"),
    lambda text: with_section(text, "parasitics", PARASITICS + "Found 0 unannotated drivers.\n"),
    lambda text: with_section(text, "parasitics", "mystery\n" + PARASITICS),
], ids=["no end", "cut in the bits", "no pulse section", "no bits section",
        "no gating section", "no merge pin section", "no D section", "D of no bit",
        "bit twice", "garbled bit", "no bit", "garbled D line", "garbled gating line",
        "gating in another group", "garbled constant", "no arc path", "garbled clock",
        "endpoint count", "verdict against slack", "no pchb clock", "no setup in the arc",
        "after end", "crash", "empty", "no gates section", "gate twice", "no read select section",
        "no parasitics section", "partial annotation report", "driver count", "no loads",
        "garbled loads", "loads of no listed driver", "counted twice", "garbled parasitics"])
def test_a_garbled_or_missing_timing_report_fails(change, corner):
    with pytest.raises(measure.MeasureError):
        measure.parse_timing(change(sta_text(corner)))


def test_sta_on_a_garbled_netlist_fails(tmp_path):
    netlist = tmp_path / "6_final.v"
    netlist.write_text("module rf8x4 (\n")
    liberties = setup_liberties()
    with pytest.raises(measure.MeasureError, match="sta exited"):
        measure.sta(netlist, FINAL_SPEF, liberties, ROOT / "block" / "rf8x4.sdc",
                    tmp_path / "sta.txt")


def test_a_dropped_write_clock_leaves_every_d_pin_unconstrained(tmp_path):
    sdc = patched_copy(tmp_path, "rf8x4.sdc", WRITE_CLOCK_DROPPED)
    liberties = setup_liberties()
    found = measure.sta(FINAL_NETLIST, FINAL_SPEF, liberties, sdc, tmp_path / "sta.txt")
    assert "we" not in found.clocks
    assert found.open_data() == [f"u_bit{word}_{bit}/D" for word in range(8) for bit in range(4)]
    assert found.gating == []
    clean = measure.sta(FINAL_NETLIST, FINAL_SPEF, liberties, ROOT / "block" / "rf8x4.sdc",
                        tmp_path / "clean.txt")
    assert clean.open_data() == [] and clean.gating_checks("setup")


# ----------------------------------------------------------------------------
# the timing step alone
# ----------------------------------------------------------------------------

def test_named_masters_of_a_cut_or_missing_netlist_fail(tmp_path):
    cut = tmp_path / "6_final.v"
    cut.write_text(FINAL_NETLIST.read_text().replace("endmodule", ""))
    with pytest.raises(measure.MeasureError, match="endmodule"):
        measure.named_masters(cut)
    with pytest.raises(measure.MeasureError):
        measure.named_masters(tmp_path / "none.v")
    cut.write_text("module m;\nendmodule\n")
    with pytest.raises(measure.MeasureError, match="no named instance"):
        measure.named_masters(cut)


def routed_copy(folder):
    results = folder / "rf8x4" / "results" / flow.PLATFORM / "rf8x4" / "base"
    results.mkdir(parents=True)
    shutil.copy(FINAL_NETLIST, results / "6_final.v")
    shutil.copy(FINAL_SPEF, results / "6_final.spef")
    return results


def test_timing_only_of_a_routed_block(furrow, tmp_path):
    routed_copy(tmp_path)
    done = furrow("block", "--timing-only", "--out", tmp_path)
    assert done.returncode == 0, done.stderr
    assert re.search(rf"^rf8x4 at {HOLD}: worst hold slack of rf_bit_wl_1 \d+\.\d+ ns at "
                     r"u_bit\d_\d/D$", done.stdout, re.M)
    for corner in (SETUP, HOLD):
        assert (tmp_path / "rf8x4" / f"sta_{corner}.txt").is_file()


def test_timing_only_of_a_short_netlist_fails(furrow, tmp_path):
    results = routed_copy(tmp_path)
    netlist = results / "6_final.v"
    netlist.write_text(netlist.read_text().replace("endmodule", ""))
    done = furrow("block", "--timing-only", "--out", tmp_path)
    assert done.returncode == 1
    assert "endmodule" in done.stderr


def failure_lines(done):
    """The lines of stderr that are not progress lines."""
    return [line for line in done.stderr.strip().splitlines()
            if not re.fullmatch(r"furrow block: rf8x4 timing at \S+ \d+\.\d s", line)]


def test_timing_only_without_parasitics_fails(furrow, tmp_path):
    results = routed_copy(tmp_path)
    (results / "6_final.spef").unlink()
    done = furrow("block", "--timing-only", "--out", tmp_path)
    assert done.returncode == 1
    lines = done.stderr.strip().splitlines()
    assert len(lines) == 1 and lines[0].endswith("6_final.spef"), lines


def test_timing_only_with_part_of_the_parasitics_fails(furrow, tmp_path):
    """A SPEF cut after its tenth net leaves the others unannotated."""
    results = routed_copy(tmp_path)
    parts = FINAL_SPEF.read_text().split("*D_NET")
    (results / "6_final.spef").write_text("*D_NET".join(parts[:11]))
    done = furrow("block", "--timing-only", "--out", tmp_path)
    assert done.returncode == 1
    lines = failure_lines(done)
    assert len(lines) == 2, lines
    for line, corner in zip(lines, (SETUP, HOLD)):
        assert re.fullmatch(rf"furrow block: rf8x4 at {corner}: the SPEF gives no parasitics "
                            r"for \d+ loaded nets, the first driven by \S+", line), line
        assert int(line.split(" for ")[1].split()[0]) == len(parts) - 11


def test_timing_only_of_a_netlist_short_of_a_bit_fails(furrow, tmp_path):
    results = routed_copy(tmp_path)
    netlist = results / "6_final.v"
    text = netlist.read_text()
    cut = re.sub(r"^ rf_bit_wl_1 u_bit3_2 \(.*?\);\n", "", text, count=1, flags=re.M | re.S)
    assert cut != text
    netlist.write_text(cut)
    done = furrow("block", "--timing-only", "--out", tmp_path)
    assert done.returncode == 1
    said = failure_lines(done)
    assert said[0] == "furrow block: rf8x4: 6_final.v holds 31 rf_bit_wl_1 where rf8x4.v holds 32"
    assert f"furrow block: rf8x4 at {SETUP}: the timing report covers 31 of 32 rf_bit_wl_1" \
        in said


@pytest.mark.parametrize("routed, written", [(4, 5), (5, 4)])
def test_named_masters_differ_both_ways(tmp_path, routed, written):
    for name, count in (("routed.v", routed), ("source.v", written)):
        lines = [f"    rf_rmerge4_1 u_merge{index} (.Y(y));" for index in range(count)]
        (tmp_path / name).write_text("module m;\n" + "\n".join(lines) + "\nendmodule\n")
    assert measure.differing(tmp_path / "routed.v", tmp_path / "source.v") == \
        [f"routed.v holds {routed} rf_rmerge4_1 where source.v holds {written}"]
    assert measure.differing(tmp_path / "routed.v", tmp_path / "routed.v") == []


def test_named_masters_of_the_source():
    assert measure.named_masters(ROOT / "block" / "rf8x4.v") == {
        "rf_bit_wl_1": 32, "rf_rdpd_1": 32, "rf_wlbuf_4": 16, "rf_pchg_keep_2": 8,
        "rf_rmerge4_1": 4, "sky130_fd_sc_hd__and2_1": 8}


def test_timing_only_without_a_routed_block_exits_2(furrow, tmp_path):
    done = furrow("block", "--timing-only", "--out", tmp_path)
    assert done.returncode == 2
    assert done.stderr.strip().endswith("6_final.v")


def test_timing_only_without_the_hold_liberty_exits_2(furrow, tmp_path):
    routed_copy(tmp_path)
    views = tmp_path / "views"
    for corner in (SETUP,):
        (tmp_path / "lib" / corner).mkdir(parents=True)
        shutil.copy(ROOT / "lib" / corner / f"furrow_{corner}.lib", tmp_path / "lib" / corner)
    done = furrow("block", "--timing-only", "--out", tmp_path, "--views", views)
    assert done.returncode == 2
    assert done.stderr.strip().endswith(f"lib/{HOLD}/furrow_{HOLD}.lib")


# ----------------------------------------------------------------------------
# the PCHB low time against a sum of Liberty entries
# ----------------------------------------------------------------------------

def liberty_cell(corner, cell):
    path = ROOT / "lib" / corner / f"furrow_{corner}.lib"
    return parse_liberty(path.read_text()).get_group("cell", cell)


def timing_group(pin, related, kind):
    for group in pin.get_groups("timing"):
        if str(group["related_pin"]).strip('"') == related and \
                str(group["timing_type"]).strip('"') == kind:
            return group
    raise AssertionError(f"no {kind} timing to {related}")


def table_point(group, name, first, second, above):
    """The entry of a table at the index points at or above (or at or
    below) the two values."""
    table = group.get_group(name)
    rows, columns = table.get_array("index_1")[0], table.get_array("index_2")[0]
    if above:
        row = next(index for index, point in enumerate(rows) if point >= first)
        column = next(index for index, point in enumerate(columns) if point >= second)
    else:
        row = max(index for index, point in enumerate(rows) if point <= first)
        column = max(index for index, point in enumerate(columns) if point <= second)
    return table.get_array("values")[row][column]


def sdc_low(clock):
    """A clock's low time from the SDC's text, its Tcl variables put in."""
    text = (ROOT / "block" / "rf8x4.sdc").read_text()
    for name, value in re.findall(r"^set (\w+) +(\S+)$", text, re.M):
        text = text.replace(f"${name}", value)
    period, rise, fall = re.search(
        rf"^create_clock -name {clock} +-period (\S+) -waveform \[list (\S+) (\S+)\]", text,
        re.M).groups()
    return float(period) - (float(fall) - float(rise))


def test_pchb_low_time_covers_the_precharge_by_hand():
    low = sdc_low("pchb")
    arc = measure.parse_timing(sta_text()).arc
    merge = liberty_cell("ss_n40C_1v60", "rf_rmerge4_1")
    keeper = liberty_cell("ss_n40C_1v60", "rf_pchg_keep_2")

    assert low >= merge.get_group("pin", "PCHB")["min_pulse_width_low"]
    assert low >= keeper.get_group("pin", "PCHB")["min_pulse_width_low"]

    # PCHB to Y cell_fall at the point at or above the block's PCHB transition
    # and Y load, 0.15 ns and 0.006 pF for the committed fixture
    fall = timing_group(keeper.get_group("pin", "Y"), "PCHB", "falling_edge")
    delay = table_point(fall, "cell_fall", arc.clock_transition, arc.load, above=True)

    # setup of the path's input, N in the fixture, to PCHB rising at the point
    # at or below the transitions, the larger entry since the setup shrinks as
    # the input falls slower
    setup = timing_group(merge.get_group("pin", arc.endpoint.rsplit("/", 1)[1]), "PCHB",
                         "setup_rising")
    release = table_point(setup, "fall_constraint", arc.clock_transition,
                          arc.output_transition, above=False)

    assert low >= delay + release

    # OpenSTA interpolates the same tables, so its figures lie between the points
    assert table_point(fall, "cell_fall", arc.clock_transition, arc.load, above=False) \
        <= arc.delay <= delay
    assert table_point(setup, "fall_constraint", arc.clock_transition,
                       arc.output_transition, above=True) <= arc.setup <= release
    assert measure.parse_timing(sta_text()).low("pchb") == pytest.approx(low)


# ----------------------------------------------------------------------------
# the block report's timing section
# ----------------------------------------------------------------------------

def report_row(text, figure, corner):
    row = re.search(rf"^\| {re.escape(figure)} +\| {corner} +\| (\S+) +\| (\S+) +\|$", text,
                    re.M)
    assert row, (figure, corner)
    return float(row.group(1)), row.group(2)


@pytest.mark.parametrize("first, second", [(0.11, 0.07), (0.07, 0.11)],
                         ids=["less at ff", "less at ss"])
def test_the_report_takes_setup_from_ss_and_hold_from_ff(first, second):
    def change(value):
        return lambda text: with_slack(text, "u_bit6_1/D", "hold", value)

    found = reports(setup=change(first), hold=change(second))
    block = report.Built("rf8x4", 70, None, None, {}, [], [], {}, None, [], timing=found)
    text = "\n".join(report.timing(block, "OpenSTA 3.1.0"))
    assert report_row(text, "worst hold slack at D of rf_bit_wl_1", HOLD) == \
        (second, "u_bit6_1/D")
    assert report_row(text, "worst hold slack at D of rf_bit_wl_1", SETUP) == \
        (first, "u_bit6_1/D")
    for figure, corner, checks in (
            ("worst setup slack at D of rf_bit_wl_1", SETUP, found[SETUP].data_checks("setup")),
            ("worst setup slack at rf_rmerge4_1", SETUP, found[SETUP].checks("setup")),
            ("worst hold slack at rf_rmerge4_1", HOLD, found[HOLD].checks("hold")),
            ("worst clock gating setup slack", SETUP, found[SETUP].gating_checks("setup")),
            ("worst clock gating hold slack", HOLD, found[HOLD].gating_checks("hold"))):
        least = measure.worst(checks)
        assert report_row(text, figure, corner) == (round(least.slack, 3), least.endpoint)
    assert "No D pin of rf_bit_wl_1 is unconstrained." in " ".join(text.split())


def test_kit_has_no_liberty_at_ff_125C_1v95():
    """The kit's hd cells have no Liberty at the hot fast corner, which is
    why hold is checked at ff_n40C_1v95."""
    with pytest.raises(flow.BadInput, match="sky130_fd_sc_hd__ff_125C_1v95.lib"):
        flow.kit_liberty("ff_125C_1v95")
    assert flow.kit_liberty("ff_n40C_1v95").is_file()


def test_kit_liberty_under_nokit(monkeypatch, tmp_path):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "nokit"))
    with pytest.raises(flow.BadInput, match="nokit"):
        flow.kit_liberty("ff_n40C_1v95")
