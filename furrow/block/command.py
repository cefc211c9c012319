# ----------------------------------------------------------------------------
# command.py: furrow block
# ----------------------------------------------------------------------------

import shutil
import subprocess
import time
from pathlib import Path

from .. import magic, views
from . import flow, measure, report, sim

BUILT = 0
FAILED = 1
BAD_INPUT = 2

# named instances of each file: storage, read and word driver cells
ARRAY = {
    "rf8x4": flow.library_cells(),
    "hd8x4": ["sky130_fd_sc_hd__dlxtp_1", "sky130_fd_sc_hd__ebufn_2", "sky130_fd_sc_hd__buf_4"],
}


# prefix of the named instances; the flow's own start otherwise
NAMED = ("u_",)


def version(tool, name):
    unknown = f"{name} of unknown version"
    try:
        run = subprocess.run([tool, "-version"], capture_output=True, text=True,
                             timeout=60, stdin=subprocess.DEVNULL)
    except (OSError, subprocess.TimeoutExpired):
        return unknown
    words = run.stdout.split()
    return f"{name} {words[0]}" if run.returncode == 0 and words else unknown


def count_only(odb, say):
    """Masters of an existing database; 1 when a library cell is missing."""
    if not Path(odb).is_file():
        say(f"furrow block: no {odb}")
        return BAD_INPUT
    try:
        counts = measure.count(odb)
    except measure.MeasureError as error:
        say(f"furrow block: {error}")
        return FAILED
    for master, (number, _, _) in sorted(counts.masters.items()):
        print(f"{master:<40} {number:>5}")
    absent = measure.missing(counts, flow.library_cells())
    if absent:
        say(f"furrow block: {odb} lacks {' '.join(absent)}")
        return FAILED
    return BUILT


def utilisations(first):
    """The utilisations tried for the comparison file, densest first."""
    return [first] + [value for value in flow.FALLBACK if value < first]


def densest_clean(values, attempt, say):
    """The first of values at which attempt routes with no violation.

    attempt returns the DRC count and what was built, or raises FlowError.
    Gives what was built (None when nothing routed clean) and the values
    that did not route clean."""
    tried = []
    for value in values:
        try:
            drc, built = attempt(value)
        except flow.FlowError as error:
            say(f"furrow block: {error}")
            tried.append(value)
            continue
        if drc == 0:
            return built, tried
        say(f"furrow block: hd8x4 at {value}% leaves {drc} DRC violations")
        tried.append(value)
    return None, tried


def finish(design, times, views_folder, say):
    """Counts, routing figures and the testbench of one routed design."""
    counts = measure.count(design.results / "6_final.odb")
    route = measure.route_metrics(design.logs / "5_2_route.json")
    iterations, notes = measure.router_log(design.logs / "5_2_route.log", NAMED)
    sources = [design.results / "6_final.v"]
    if design.name == "rf8x4":
        sources += sim.furrow_models(views_folder)
    verdict = sim.simulate(design.name, sources, design.folder / "tb", gate_level=True)
    say(f"furrow block: {design.name} testbench {verdict.reads} reads, {verdict.wrong} wrong")
    return report.Built(design.name, design.utilisation, counts,
                        measure.areas(counts, ARRAY[design.name]), route, iterations,
                        notes, times, verdict, ARRAY[design.name])


def check_liberties(views_folder):
    """The kit's and the furrow Liberty of each check corner."""
    return {corner: [flow.kit_liberty(corner), flow.furrow_liberty(views_folder, corner)]
            for corner in flow.CHECK_CORNERS}


def timing(design, liberties, say):
    """rf8x4 at each check corner from its routed netlist, with its
    parasitics when the flow wrote them. Gives the reports and the seconds
    of each corner, and whether the parasitics were read."""
    spef = design.results / "6_final.spef"
    parasitics = spef.is_file()
    reports, seconds = {}, {}
    for corner, files in liberties.items():
        started = time.monotonic()
        reports[corner] = measure.sta(design.results / "6_final.v",
                                      spef if parasitics else None, files,
                                      flow.BLOCK / "rf8x4.sdc",
                                      design.folder / f"sta_{corner}.txt")
        seconds[corner] = time.monotonic() - started
        say(f"furrow block: rf8x4 timing at {corner} {seconds[corner]:.1f} s")
    return reports, seconds, parasitics


def timing_failures(reports, merges, bits):
    """Why the timing fails the block, corner by corner: a merge cell or a
    bit left out of the report, a merge pin or D pin that nothing constrains,
    no clock gating check of waddr, or a check of the corner's kind with
    negative slack."""
    said = []
    for corner, found in reports.items():
        kind = flow.CHECK_CORNERS[corner]
        lines = []
        if len(found.instances()) != merges:
            lines.append(f"the timing report covers {len(found.instances())} of {merges} "
                         f"{measure.MERGE}")
        if len(found.bits) != bits:
            lines.append(f"the timing report covers {len(found.bits)} of {bits} {measure.BIT}")
        lines += [f"{pin} of {measure.MERGE} is unconstrained" for pin in found.open_pins()]
        lines += [f"{pin} of {measure.BIT} is unconstrained" for pin in found.open_data()]
        if not found.gating_checks(kind):
            lines.append(f"no clock gating {kind} check of waddr by we")
        lines += found.misses((kind,))
        said += [f"rf8x4 at {corner}: {line}" for line in lines]
    return said


def timing_summary(reports):
    """The worst slack of each corner's kind at the merge inputs, the D pins
    and the decoder's gating."""
    lines = []
    for corner, found in reports.items():
        kind = flow.CHECK_CORNERS[corner]
        for what, checks in ((measure.MERGE, found.checks(kind)),
                             (measure.BIT, found.data_checks(kind)),
                             ("clock gating", found.gating_checks(kind))):
            row = measure.worst(checks)
            figure = f"{row.slack:.3f} ns at {row.endpoint}" if row else "none"
            lines.append(f"rf8x4 at {corner}: worst {kind} slack of {what} {figure}")
    return lines


def timing_only(out, views_folder, say):
    """The timing step alone on the rf8x4 that furrow block routed in out."""
    design = flow.Design("rf8x4", 0, out / "rf8x4")
    netlist = design.results / "6_final.v"
    try:
        if shutil.which("sta") is None:
            raise flow.BadInput("not on PATH: sta")
        liberties = check_liberties(views_folder)
        if not netlist.is_file():
            raise flow.BadInput(f"no {netlist}")
    except flow.BadInput as error:
        say(f"furrow block: {error}")
        return BAD_INPUT

    try:
        cells = measure.netlist_counts(netlist, [measure.MERGE, measure.BIT])
        reports, _, _ = timing(design, liberties, say)
    except measure.MeasureError as error:
        say(f"furrow block: {error}")
        return FAILED
    for line in timing_summary(reports):
        print(line)
    failures = timing_failures(reports, cells[measure.MERGE], cells[measure.BIT])
    for line in failures:
        say(f"furrow block: {line}")
    return FAILED if failures else BUILT


def run(arguments, say):
    if arguments.count:
        return count_only(arguments.count, say)
    if arguments.timing_only:
        return timing_only(Path(arguments.out).resolve(), Path(arguments.views).resolve(), say)

    try:
        out = views.writable(Path(arguments.out).resolve())
        home = flow.flow_home()
        flow.tools()
        magic.find()
        sim.kit_models()
        views_folder = Path(arguments.views).resolve()
        sim.furrow_models(views_folder)
        liberty = flow.furrow_liberty(views_folder, flow.FLOW_CORNER)
        liberties = check_liberties(views_folder)
    except (flow.BadInput, views.BadInput, magic.MagicError, OSError) as error:
        say(f"furrow block: {error}")
        return BAD_INPUT

    jobs = arguments.jobs or flow.cores()
    timeout = arguments.timeout
    blocks = []
    status = BUILT
    try:
        lefs, gds = flow.cell_views(out, views_folder)

        design = flow.Design("rf8x4", arguments.utilisation, out / "rf8x4")
        design.folder.mkdir(parents=True, exist_ok=True)
        times = flow.build(home, design, flow.rf8x4(design, lefs, gds, liberty), jobs, timeout,
                           say)
        for suffix in ("odb", "gds"):
            shutil.copyfile(design.results / f"6_final.{suffix}", out / f"6_final.{suffix}")
        built = finish(design, times, views_folder, say)
        built.timing, built.timing_seconds, built.parasitics = timing(design, liberties, say)
        for line in timing_failures(built.timing, built.counts.count(measure.MERGE),
                                    built.counts.count(measure.BIT)):
            say(f"furrow block: {line}")
            status = FAILED
        absent = measure.missing(built.counts, flow.library_cells())
        if absent:
            say(f"furrow block: rf8x4 lacks {' '.join(absent)}")
            status = FAILED
        if built.route["drc"] != 0:
            say(f"furrow block: rf8x4 has {built.route['drc']} DRC violations after routing")
            status = FAILED
        blocks.append(built)

        def attempt(utilisation):
            design = flow.Design("hd8x4", utilisation, out / "hd8x4")
            design.folder.mkdir(parents=True, exist_ok=True)
            path = flow.hd8x4(design, home, timeout)
            times = flow.build(home, design, path, jobs, timeout, say)
            drc = measure.route_metrics(design.logs / "5_2_route.json")["drc"]
            return drc, (design, times)

        chosen, tried = densest_clean(utilisations(arguments.utilisation), attempt, say)
        if chosen is None:
            say(f"furrow block: hd8x4 routed clean at none of "
                f"{', '.join(str(value) for value in tried)}%")
            return FAILED
        design, times = chosen
        built = finish(design, times, views_folder, say)
        built.tried = tried
        blocks.append(built)
    except (flow.FlowError, measure.MeasureError, sim.SimError) as error:
        say(f"furrow block: {error}")
        return FAILED
    except (flow.BadInput, magic.MagicError) as error:
        say(f"furrow block: {error}")
        return BAD_INPUT

    for built in blocks:
        if built.verdict.wrong:
            say(f"furrow block: {built.name} read {built.verdict.wrong} words wrong")
            status = FAILED

    text = report.write(blocks, jobs, version("openroad", "OpenROAD"),
                        version("sta", "OpenSTA"))
    target = Path(arguments.report)
    target.parent.mkdir(parents=True, exist_ok=True)
    partial = target.with_name(target.name + ".part")
    partial.write_text(text)
    partial.replace(target)
    print(f"furrow block: {target} written")
    return status
