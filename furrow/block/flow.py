# ----------------------------------------------------------------------------
# flow.py: the register files through OpenROAD-flow-scripts
# ----------------------------------------------------------------------------

import os
import re
import shutil
import signal
import subprocess
import threading
import time
from dataclasses import dataclass
from pathlib import Path

from .. import magic, verilog, views

ROOT = Path(__file__).resolve().parents[2]
BLOCK = ROOT / "block"
PLATFORM = "sky130hd"
LIBERTY = "lib/sky130_fd_sc_hd__tt_025C_1v80.lib"
STAGES = ["synth", "floorplan", "place", "cts", "route", "finish"]
TOOLS = ["make", "yosys", "openroad", "sta", "iverilog", "vvp"]

# corners of the flow and of the timing checks, setup at the slow corner and
# hold at the kit's fastest Liberty, since it has no ff_125C_1v95
FLOW_CORNER = "tt_025C_1v80"
SETUP_CORNER = "ss_n40C_1v60"
HOLD_CORNER = "ff_n40C_1v95"
CHECK_CORNERS = {SETUP_CORNER: "setup", HOLD_CORNER: "hold"}

# a step's log or its announcement in the flow's output, 2_1_floorplan
STEP = re.compile(r"(?:Running \S+\.tcl, stage ((\d)_\w+)|/logs/\S+/((\d)_\w+)\.log\b)")
SEED = 1
PORT_BUFFER = "sky130_fd_sc_hd__buf_2"

# utilisations tried for the comparison file, densest first
FALLBACK = [60, 50, 40]


class BadInput(Exception):
    """A missing tool, variable or file."""


class FlowError(Exception):
    """A stage failed; the message names its log."""


@dataclass
class Design:
    name: str
    utilisation: int
    folder: Path

    @property
    def results(self):
        return self.folder / "results" / PLATFORM / self.name / "base"

    @property
    def logs(self):
        return self.folder / "logs" / PLATFORM / self.name / "base"


def flow_home():
    """$FLOW_HOME with its Makefile, or BadInput."""
    home = os.environ.get("FLOW_HOME")
    if not home:
        raise BadInput("FLOW_HOME is not set")
    home = Path(home)
    if not (home / "Makefile").is_file():
        raise BadInput(f"FLOW_HOME {home} has no Makefile")
    if not (home / "platforms" / PLATFORM / "config.mk").is_file():
        raise BadInput(f"FLOW_HOME {home} has no {PLATFORM} platform")
    return home


def tools():
    missing = [tool for tool in TOOLS if shutil.which(tool) is None]
    if missing:
        raise BadInput(f"not on PATH: {' '.join(missing)}")


def environment(**extra):
    # Yosys's abc hangs with a long TMPDIR where TERM is unset, as under CI
    return dict(os.environ, TMPDIR="/tmp", **extra)


def cores():
    return len(os.sched_getaffinity(0))


def library_cells():
    return [f"{family}_{drive}" for family, drive in views.CELLS]


def furrow_liberty(views_folder, corner):
    """Liberty of the furrow cells in the lib folder beside the views."""
    path = Path(views_folder).parent / "lib" / corner / f"furrow_{corner}.lib"
    if not path.is_file():
        raise BadInput(f"no {path}")
    return path


def kit_liberty(corner):
    """Liberty of the sky130_fd_sc_hd cells under PDK_ROOT."""
    kit = os.environ.get("PDK_ROOT")
    if not kit:
        raise BadInput("PDK_ROOT is not set")
    path = (Path(kit) / "sky130A" / "libs.ref" / "sky130_fd_sc_hd" / "lib" /
            f"sky130_fd_sc_hd__{corner}.lib")
    if not path.is_file():
        raise BadInput(f"no {path}")
    return path


def cell_views(out, views_folder):
    """LEF paths and freshly written GDS paths of the committed layouts."""
    lefs, gds = [], []
    folder = out / "gds"
    folder.mkdir(parents=True, exist_ok=True)
    for cell in library_cells():
        lef = views_folder / "lef" / f"{cell}.lef"
        mag = views_folder / "mag" / f"{cell}.mag"
        for path in (lef, mag):
            if not path.is_file():
                raise BadInput(f"no {path}")
        _, stream = magic.views(cell, mag.read_text(), "furrow block")
        written = folder / f"{cell}.gds"
        written.write_bytes(stream)
        lefs.append(lef)
        gds.append(written)
    return lefs, gds


def stubs(path):
    """Black boxes of the library cells for synthesis."""
    text = ["// Written by furrow block: ports of the furrow cells, black boxes for Yosys", ""]
    for family, drive in views.CELLS:
        text.append(verilog.stub(views.lookup(family, str(drive))))
    path.write_text("\n".join(text))


def config(design, lines):
    """DESIGN_CONFIG of one design; lines are its own variables."""
    common = [
        ("DESIGN_NAME", design.name),
        ("DESIGN_NICKNAME", design.name),
        ("PLATFORM", PLATFORM),
        ("SDC_FILE", BLOCK / f"{design.name}.sdc"),
        ("PRE_FLOORPLAN_TCL", BLOCK / "pre_floorplan.tcl"),
        ("CORE_UTILIZATION", design.utilisation),
        ("OR_SEED", SEED),
        ("WORK_HOME", design.folder),
        # repair_design after global routing stops with RSZ-0074 on a net
        # whose pins are all inouts, as each local bitline is
        ("SKIP_INCREMENTAL_REPAIR", 1),
        # the resizer's own pick, clkdlybuf4s50_1, takes 1 ns at ss_n40C_1v60
        # of the 1.5 ns in which the read address must settle
        ("BUFFER_PORTS_ARGS", f"-buffer_cell {PORT_BUFFER}"),
    ]
    width = max(len(name) for name, _ in common + lines)
    text = [f"# Written by furrow block: ORFS configuration of {design.name}", ""]
    for name, value in common + lines:
        if isinstance(value, (list, tuple)):
            value = " ".join(str(item) for item in value)
        operator = "+=" if name == "DONT_USE_CELLS" else "="
        text.append(f"export {name.ljust(width)} {operator} {value}")
    path = design.folder / "config.mk"
    path.write_text("\n".join(text) + "\n")
    return path


def rf8x4(design, lefs, gds, liberty):
    box = design.folder / "stubs.v"
    stubs(box)
    return config(design, [
        ("VERILOG_FILES", [BLOCK / "rf8x4.v", box]),
        ("SYNTH_BLACKBOXES", library_cells()),
        ("ADDITIONAL_LEFS", lefs),
        ("ADDITIONAL_GDS", gds),
        ("ADDITIONAL_LIBS", liberty),
        ("PRE_CTS_TCL", BLOCK / "pre_cts.tcl"),
        ("DONT_USE_CELLS", library_cells()),
    ])


def hd8x4(design, home, timeout):
    # The configuration is written first: make rebuilds every stage when it
    # is newer than the netlist, whose time the flow's copy keeps.
    netlist = design.folder / "hd8x4_netlist.v"
    path = config(design, [("SYNTH_NETLIST_FILES", netlist)])
    variables = environment(LIB=str(home / "platforms" / PLATFORM / LIBERTY),
                            SOURCE=str(BLOCK / "hd8x4.v"), OUT=str(netlist))
    log = design.folder / "hd8x4_yosys.log"
    with log.open("w") as sink:
        run = subprocess.run(["yosys", "-c", str(BLOCK / "hd8x4_synth.tcl")],
                             cwd=design.folder, env=variables, stdout=sink,
                             stderr=subprocess.STDOUT, timeout=timeout)
    if run.returncode != 0 or not netlist.is_file():
        raise FlowError(f"hd8x4 netlist: yosys exited {run.returncode}, see {log}")
    return path


def newest_log(design):
    logs = sorted(design.logs.glob("*.log"), key=lambda path: path.stat().st_mtime)
    return logs[-1] if logs else None


def step_of(line):
    """The step that a line of the flow's output starts, as (step, stage),
    or None."""
    match = STEP.search(line)
    if not match:
        return None
    step = match.group(1) or match.group(3)
    return step, STAGES[int(match.group(2) or match.group(4)) - 1]



def build(home, design, path, jobs, timeout, say):
    """The whole flow in one make run; wall seconds per stage.

    Stage by stage targets would not do: with a ready netlist the flow
    remakes synthesis on every call, and every stage after it."""
    for part in ("results", "logs", "objects", "reports"):
        shutil.rmtree(design.folder / part, ignore_errors=True)
    command = ["make", "-f", str(home / "Makefile"), f"DESIGN_CONFIG={path}",
               f"NUM_CORES={jobs}", STAGES[-1]]
    out = design.folder / "make.log"
    times, current, step, since = {}, None, None, time.monotonic()
    started = since

    def close(now):
        if current is not None:
            times[current] = now - since
            say(f"furrow block: {design.name} {current} {times[current]:.1f} s")

    with out.open("w") as sink:
        process = subprocess.Popen(command, cwd=design.folder, env=environment(),
                                   stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True,
                                   start_new_session=True)
        watchdog = threading.Timer(timeout, os.killpg, (process.pid, signal.SIGKILL))
        watchdog.start()
        try:
            for line in process.stdout:
                sink.write(line)
                found = step_of(line)
                if found is None:
                    continue
                step, stage = found
                if stage == current:
                    continue
                if current is not None and STAGES.index(stage) < STAGES.index(current):
                    continue
                now = time.monotonic()
                close(now)
                current, since = stage, now
                say(f"furrow block: {design.name} {stage} ...")
        finally:
            process.stdout.close()
            returned = process.wait()
            watchdog.cancel()
    if time.monotonic() - started >= timeout:
        raise FlowError(f"{design.name} took over {timeout} s, see {out}")
    if returned != 0:
        log = design.logs / f"{step}.log" if step else None
        if log is None or not log.is_file():
            log = newest_log(design) or out
        raise FlowError(f"{design.name} {current or 'flow'} failed (make exit {returned}), "
                        f"see {log}")
    close(time.monotonic())
    for suffix in ("odb", "gds", "v"):
        final = design.results / f"6_final.{suffix}"
        if not final.is_file():
            raise FlowError(f"{design.name}: the flow wrote no {final.name}")
    missing = [name for name in STAGES if name not in times]
    if missing:
        raise FlowError(f"{design.name}: the flow's output shows no {' '.join(missing)} stage, "
                        f"see {out}")
    return times
