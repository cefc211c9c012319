# ----------------------------------------------------------------------------
# command.py: furrow block
# ----------------------------------------------------------------------------

import shutil
import subprocess
import time
from pathlib import Path

from .. import magic, sourcedrain, views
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

SOURCE = flow.BLOCK / "rf8x4.v"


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
    verdict = sim.simulate(design.name, sources, design.folder / "tb")
    say(f"furrow block: {design.name} testbench {verdict.cycles} cycles, {verdict.reads} reads, "
        f"{verdict.wrong} wrong")
    return report.Built(design.name, design.utilisation, counts,
                        measure.areas(counts, ARRAY[design.name]), route, iterations,
                        notes, times, verdict, ARRAY[design.name])


def check_liberties(views_folder):
    """The kit's and the furrow Liberty of each check corner."""
    return {corner: [flow.kit_liberty(corner), flow.furrow_liberty(views_folder, corner)]
            for corner in flow.CHECK_CORNERS}


def timing(design, liberties, say):
    """rf8x4 at each check corner from its routed netlist and parasitics.
    Gives the reports and why the block fails: named instances that differ
    in number from the source's, counted first so that a cut netlist is
    named before OpenSTA reads it, then the timing's failures."""
    netlist = design.results / "6_final.v"
    failures = [f"rf8x4: {line}" for line in measure.differing(netlist, SOURCE)]
    reports = {}
    for corner, files in liberties.items():
        started = time.monotonic()
        reports[corner] = measure.sta(netlist, design.results / "6_final.spef", files,
                                      flow.BLOCK / "rf8x4.sdc",
                                      design.folder / f"sta_{corner}.txt")
        say(f"furrow block: rf8x4 timing at {corner} {time.monotonic() - started:.1f} s")
    return reports, failures + timing_failures(reports, measure.named_masters(SOURCE))


def timing_failures(reports, counts):
    """Why the timing fails the block, corner by corner: nets the SPEF
    leaves out, a merge cell, bit or read select gate left out of the
    report, a merge pin, D pin or read select that nothing constrains, no
    clock gating check of waddr, or a check of the corner's kind with
    negative slack. counts are the source's instances of each master."""
    said = []
    for corner, found in reports.items():
        kind = flow.CHECK_CORNERS[corner]
        lines = []
        if found.unannotated:
            lines.append(f"the SPEF gives no parasitics for {len(found.unannotated)} loaded "
                         f"nets, the first driven by {found.unannotated[0]}")
        for master, listed in ((measure.MERGE, found.instances()), (measure.BIT, found.bits),
                               (measure.GATE, found.gates)):
            if len(listed) != counts.get(master, 0):
                lines.append(f"the timing report covers {len(listed)} of "
                             f"{counts.get(master, 0)} {master}")
        lines += [f"{pin} of {measure.MERGE} is unconstrained" for pin in found.open_pins()]
        lines += [f"{pin} of {measure.BIT} is unconstrained" for pin in found.open_data()]
        lines += [f"{pin} of {measure.GATE} is unconstrained" for pin in found.open_reads()]
        if not found.gating_checks(kind):
            lines.append(f"no clock gating {kind} check of waddr by we")
        if not found.read_checks(kind):
            lines.append(f"no read select {kind} check against pchb")
        lines += found.misses((kind,))
        said += [f"rf8x4 at {corner}: {line}" for line in lines]
    return said


def timing_summary(reports):
    """The worst slack of each corner's kind at the merge inputs, the D pins,
    the read selects and the decoder's gating."""
    lines = []
    for corner, found in reports.items():
        kind = flow.CHECK_CORNERS[corner]
        for what, checks in ((measure.MERGE, found.checks(kind)),
                             (measure.BIT, found.data_checks(kind)),
                             ("read select", found.read_checks(kind)),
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
        reports, failures = timing(design, liberties, say)
    except measure.MeasureError as error:
        say(f"furrow block: {error}")
        return FAILED
    for line in timing_summary(reports):
        print(line)
    for line in failures:
        say(f"furrow block: {line}")
    return FAILED if failures else BUILT


def run(arguments, say):
    if arguments.count:
        return count_only(arguments.count, say)
    if arguments.timing_only:
        return timing_only(Path(arguments.out).resolve(), Path(arguments.views).resolve(), say)

    try:
        target = Path(arguments.report).resolve()
        if target.is_dir():
            raise views.BadInput(f"--report {target} is a folder")
        views.writable(target.parent, "--report")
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

    # The wall times of the run go to its log, so that the report holds only
    # figures of the design.
    journal = [f"furrow block: NUM_CORES {arguments.jobs or flow.cores()}"]

    def told(message):
        journal.append(message)
        say(message)

    try:
        return build_both(arguments, out, home, views_folder, liberty, liberties, target, told)
    finally:
        (out / "furrow_block.log").write_text("\n".join(journal) + "\n")


def build_both(arguments, out, home, views_folder, liberty, liberties, target, say):
    """rf8x4 and hd8x4 routed, simulated and timed, and the report."""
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

        # poly.7, which sign-off's KLayout deck does not run
        found = sourcedrain.markers(out / "6_final.gds")
        say(f"furrow block: rf8x4 {sourcedrain.describe(found) if found else 'poly.7: clean'}")
        if found:
            status = FAILED
        built = finish(design, times, views_folder, say)
        built.timing, failures = timing(design, liberties, say)
        for line in failures:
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
    except (flow.FlowError, measure.MeasureError, sim.SimError, sourcedrain.RuleError) as error:
        say(f"furrow block: {error}")
        return FAILED
    except (flow.BadInput, magic.MagicError) as error:
        say(f"furrow block: {error}")
        return BAD_INPUT

    for built in blocks:
        if built.verdict.wrong:
            say(f"furrow block: {built.name} gave wrong rdata in {built.verdict.wrong} cycles")
            status = FAILED

    text = report.write(blocks, version("openroad", "OpenROAD"), version("sta", "OpenSTA"))
    partial = target.with_name(target.name + ".part")
    partial.write_text(text)
    partial.replace(target)
    print(f"furrow block: {target} written")
    return status
