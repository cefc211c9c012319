# ----------------------------------------------------------------------------
# test_block.py: furrow block's sources, parsers, testbench and options
# ----------------------------------------------------------------------------

import os
import re
import shutil
import subprocess
from pathlib import Path

import pytest

from furrow.block import command, flow, measure, sim, sources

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

def test_verdicts():
    assert sim.verdict("tb: PASS 32 reads\n").wrong == 0
    found = sim.verdict("tb: word 2 read 0101, wrote 0011\ntb: FAIL 1 of 32 reads wrong\n")
    assert (found.reads, found.wrong) == (32, 1)


@pytest.mark.parametrize("text", [
    "",
    "tb: PASS 0 reads\n",
    "tb: PASS 32 reads\ntb: PASS 32 reads\n",
    "tb: PASS thirty reads\n",
    "tb: word 2 read 0101, wrote 0011\ntb: PASS 32 reads\n",
    "tb: something else\ntb: PASS 32 reads\n",
], ids=["none", "no reads", "two", "garbled", "wrong under pass", "unparsed"])
def test_bad_verdicts_fail(text):
    with pytest.raises(sim.SimError):
        sim.verdict(text)


def test_source_netlist_reads_back(tmp_path):
    found = sim.simulate("rf8x4", [ROOT / "block" / "rf8x4.v"] +
                         sim.furrow_models(ROOT / "views"), tmp_path, gate_level=False)
    assert (found.reads, found.wrong) == (32, 0)


def test_swapped_read_ports_fail_the_bench(tmp_path):
    copy = tmp_path / "copy"
    (copy / "block").mkdir(parents=True)
    shutil.copy(ROOT / "block" / "rf8x4.v", copy / "block")
    patched = subprocess.run(["git", "apply", str(PATCH)], cwd=copy,
                             capture_output=True, text=True)
    assert patched.returncode == 0, patched.stdout + patched.stderr
    found = sim.simulate("rf8x4", [copy / "block" / "rf8x4.v"] +
                         sim.furrow_models(ROOT / "views"), tmp_path / "run", gate_level=False)
    assert found.wrong > 0
    assert "tb: word 2 read 0101, wrote 0011" in found.lines


def test_hd_source_reads_back_with_kit_models(tmp_path):
    found = sim.simulate("hd8x4", [ROOT / "block" / "hd8x4.v"], tmp_path, gate_level=True)
    assert (found.reads, found.wrong) == (32, 0)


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

