# ----------------------------------------------------------------------------
# report.py: reports/block.md from the two routed files
# ----------------------------------------------------------------------------

import textwrap
from dataclasses import dataclass, field

from .flow import HOLD_CORNER, SEED, SETUP_CORNER
from .measure import BIT, GATE, KEEPER, MERGE, MERGE_PINS, worst

ABOUT = {
    "rf8x4": "furrow cells",
    "hd8x4": "sky130_fd_sc_hd cells alone",
}


@dataclass
class Built:
    name: str
    utilisation: int
    counts: object
    area: object
    route: dict
    iterations: list
    notes: list
    times: dict
    verdict: object
    array: list
    tried: list = field(default_factory=list)
    timing: dict = None


def table(header, rows):
    widths = [max(len(str(row[index])) for row in [header] + rows)
              for index in range(len(header))]
    lines = ["| " + " | ".join(str(cell).ljust(width) for cell, width in zip(header, widths)) + " |",
             "|" + "|".join("-" * (width + 2) for width in widths) + "|"]
    for row in rows:
        lines.append("| " + " | ".join(str(cell).ljust(width)
                                       for cell, width in zip(row, widths)) + " |")
    return lines


def paragraph(text):
    return textwrap.wrap(text, 84)


def figure(row, attribute):
    """A row's figure in ns and the pin it is taken at; none when absent."""
    if row is None:
        return ["none", ""]
    pin = getattr(row, "endpoint", None) or getattr(row, "pin")
    return [f"{getattr(row, attribute):.3f}", pin]


def listed(words):
    return words[0] if len(words) == 1 else f"{', '.join(words[:-1])} and {words[-1]}"


def tied(found):
    """The tied merge pins, as phrases of pins, instances and value."""
    instances = {}
    for pin in found.tied():
        instance, name = pin.rsplit("/", 1)
        instances.setdefault((name, found.constants[pin]), []).append(instance)
    groups = {}
    for (name, value), where in instances.items():
        where = (f"every {MERGE}" if len(where) == len(found.instances())
                 else listed(sorted(where)))
        groups.setdefault((where, value), []).append(name)
    return [f"{listed(sorted(names, key=MERGE_PINS.index))} of {where} at {value}"
            for (where, value), names in sorted(groups.items())]


def cornered(what, corner, row, attribute="slack"):
    return [what, corner] + figure(row, attribute)


def timing(block, version):
    """The section of one block's timing check, setup at one corner and hold
    at the other."""
    setup, hold = SETUP_CORNER, HOLD_CORNER
    slow, fast = block.timing[setup], block.timing[hold]
    arc = slow.arc
    pulse = worst([pulse for pulse in slow.pulses if pulse.required > 0 and
                   pulse.pin.rsplit("/", 1)[0] in slow.instances()])
    period, _, _ = slow.clocks["pchb"]
    text = ["", f"## 6. Timing of {block.name}", ""]
    writing = (f"we is high for {slow.high('we'):.3f} ns of its {slow.clocks['we'][0]:.1f} ns "
               "period, and each WL is we through the decoder and its rf_wlbuf_4, so OpenSTA "
               f"checks D of every {BIT} against the fall of its WL. " if "we" in slow.clocks
               else f"The SDC makes no clock of we, so no clock reaches WL of {BIT}. ")
    text += paragraph(
        f"{version} timed the routed netlist of this run with its parasitics for setup "
        f"at {setup} and for hold at {hold}, each time with the Liberty of the "
        f"sky130_fd_sc_hd cells and of the furrow cells at that corner and with "
        f"block/{block.name}.sdc. {writing}pchb is low for "
        f"{slow.low('pchb'):.3f} ns of its {period:.1f} ns period, and re and raddr change "
        f"only then. Each read select is rdec gated by pchb in a {GATE}, where data checks "
        "hold rdec still while pchb is high. The table gives the worst checks at D of "
        f"{BIT}, at B of the read select gates, at the pins of {MERGE} and at the "
        f"decoder's clock gating of waddr by we, and the precharge path from {KEEPER} that "
        "sets the low time of pchb, in ns and pF.")
    text.append("")
    rows = [
        cornered(f"worst setup slack at D of {BIT}", setup, worst(slow.data_checks("setup"))),
        cornered(f"worst hold slack at D of {BIT}", hold, worst(fast.data_checks("hold"))),
        cornered(f"worst hold slack at D of {BIT}", setup, worst(slow.data_checks("hold"))),
        cornered("worst setup slack at a read select", setup, worst(slow.read_checks("setup"))),
        cornered("worst hold slack at a read select", hold, worst(fast.read_checks("hold"))),
        cornered(f"worst setup slack at {MERGE}", setup, worst(slow.checks("setup"))),
        cornered(f"worst hold slack at {MERGE}", hold, worst(fast.checks("hold"))),
        cornered("worst clock gating setup slack", setup, worst(slow.gating_checks("setup"))),
        cornered("worst clock gating hold slack", hold, worst(fast.gating_checks("hold"))),
        ["pchb low time in the SDC", "", f"{slow.low('pchb'):.3f}", "pchb"],
        cornered("PCHB min_pulse_width_low", setup, pulse, "required"),
        cornered("PCHB low pulse width", setup, pulse, "actual"),
        cornered("PCHB low pulse width slack", setup, pulse),
        [f"{KEEPER} PCHB transition", setup, f"{arc.clock_transition:.3f}",
         f"{arc.keeper}/PCHB"],
        [f"{KEEPER} Y load", setup, f"{arc.load:.3f}", f"{arc.keeper}/Y"],
        [f"{KEEPER} PCHB to Y fall", setup, f"{arc.delay:.3f}", f"{arc.keeper}/Y"],
        [f"{MERGE} setup to PCHB rising", setup, f"{arc.setup:.3f}", arc.endpoint],
        ["slack of the precharge path", setup, f"{arc.slack:.3f}", arc.endpoint],
    ]
    text += table(["figure", "corner", "value", "pin"], rows)
    text.append("")
    text += paragraph(
        f"Setup fails the block only at {setup} and hold only at {hold}. The table also "
        f"gives the hold at D at {setup}, where WL reaches the bits later through the "
        "decoder and rf_wlbuf_4 while D comes straight from its port.")
    text.append("")
    counts = {corner: len(found.unconstrained) for corner, found in block.timing.items()}
    if not any(counts.values()):
        said = "OpenSTA finds no unconstrained endpoint in the block at either corner."
    elif len(set(counts.values())) == 1:
        said = (f"OpenSTA finds {counts[setup]} unconstrained endpoints in the block at both "
                "corners.")
    else:
        said = ("OpenSTA finds " + " and ".join(f"{count} unconstrained endpoints at {corner}"
                                               for corner, count in counts.items()) + ".")
    open_pins = sorted(set(slow.open_pins()) | set(fast.open_pins()))
    if open_pins:
        said += f" {listed(open_pins)} of {MERGE} are unconstrained."
    else:
        said += f" No pin of {MERGE} is unconstrained."
    open_data = sorted(set(slow.open_data()) | set(fast.open_data()))
    if open_data:
        said += f" {len(open_data)} D pins of {BIT} are unconstrained."
    else:
        said += f" No D pin of {BIT} is unconstrained."
    open_reads = sorted(set(slow.open_reads()) | set(fast.open_reads()))
    if open_reads:
        said += f" {listed(open_reads)} of the read select gates are unconstrained."
    else:
        said += " No read select is unconstrained."
    unannotated = sorted(set(slow.unannotated))
    if unannotated:
        said += f" The SPEF gives no parasitics for {len(unannotated)} loaded nets."
    else:
        said += " The SPEF gives parasitics for every loaded net."
    held = tied(slow)
    if held:
        said += f" Tie cells hold {listed(held)}, so no check applies there."
    keepers = [pulse for pulse in slow.pulses if pulse.required <= 0]
    if keepers:
        said += (f" OpenSTA checks PCHB of the {len(keepers)} {KEEPER} against a low "
                 "pulse width of 0.")
    text += paragraph(said)
    return text


def write(blocks, version, sta_version):
    """Markdown of the blocks, rf8x4 first. It holds figures of the design
    alone, so that a run of the same design writes the same file."""
    names = [block.name for block in blocks]
    text = [
        f"<!-- Written by furrow block: ORFS on sky130hd, {version}, OR_SEED {SEED}. -->",
        "",
        "# rf8x4 beside hd8x4",
        "",
        "## 1. Blocks",
        "",
        "Both files hold eight words of four bits behind the same ports and the same",
        "decoder RTL, and both go through the same ORFS flow on the sky130hd platform.",
        "rf8x4 stores a bit in rf_bit_wl_1 and reads it through rf_rdpd_1 onto one of two",
        "local bitlines a column, each held by rf_pchg_keep_2 and merged by rf_rmerge4_1.",
        "rf_wlbuf_4 drives each write and read wordline. hd8x4 stores a bit in",
        "sky130_fd_sc_hd__dlxtp_1 and drives it through sky130_fd_sc_hd__ebufn_2 onto the",
        "column's shared output, with sky130_fd_sc_hd__buf_4 on each word's enables.",
        "hd8x4 reaches the flow as a Yosys netlist, since its shared outputs stop the",
        "flow's own synthesis check.",
        "",
        "## 2. Results",
        "",
        "The table gives the figures of this run. The storage and read cells are the",
        "named instances of each file, word drivers included, and the area per bit",
        "divides their area by the 32 bits.",
        "",
    ]
    rows = [
        ["core utilisation set, %"] + [str(block.utilisation) for block in blocks],
        ["core area, um2"] + [f"{block.area.core:.1f}" for block in blocks],
        ["storage and read cells, um2"] + [f"{block.area.array:.2f}" for block in blocks],
        ["area per bit, um2"] + [f"{block.area.per_bit:.2f}" for block in blocks],
        ["core area per bit, um2"] + [f"{block.area.core_per_bit:.2f}" for block in blocks],
        ["routed wire length, um"] + [f"{block.route['wire_um']:.0f}" for block in blocks],
        ["DRC count after detailed routing"] + [str(block.route["drc"]) for block in blocks],
        ["testbench cycles, reads, wrong"] + [
            f"{block.verdict.cycles}, {block.verdict.reads}, {block.verdict.wrong}"
            for block in blocks],
    ]
    text += table(["figure"] + names, rows)
    for block in blocks:
        if block.tried:
            tried = ", ".join(f"{value}%" for value in block.tried)
            text += ["", f"{block.name} did not route clean at {tried}."]

    text += ["", "## 3. Storage and read cells", "",
             "The named instances of each file are counted in its 6_final.odb as below.", ""]
    rows = []
    for block in blocks:
        for master in block.array:
            count, width, height = block.counts.masters.get(master, (0, 0.0, 0.0))
            rows.append([block.name, master, str(count), f"{width * height:.2f}",
                         f"{count * width * height:.2f}"])
    text += table(["block", "master", "count", "um2 each", "um2"], rows)

    text += ["", "## 4. Detailed routing", "",
             "The detailed router's violation count after each iteration is given below.", ""]
    rows = []
    for block in blocks:
        counts = ", ".join(str(count) for _, count in block.iterations)
        rows.append([block.name, str(len(block.iterations)), counts])
    text += table(["block", "iterations", "violations after each"], rows)
    for block in blocks:
        text.append("")
        if block.notes:
            text.append(f"The router warned on named instances of {block.name}:")
            text.append("")
            text += [f"    {note}" for note in block.notes]
        else:
            text.append(f"The router gave no warning on a named instance of {block.name}, "
                        "pin access included.")

    text += ["", "## 5. Testbench", ""]
    text += paragraph(
        "tests/cases/rf8x4_tb.v runs each routed netlist with the kit's functional models "
        "at the 10 ns cycle of the block's SDC, with its clock edges and its input windows, "
        "and checks rdata in every cycle, against the word in a read cycle and idle in any "
        "other. The table gives the cycles, reads and wrong cycles of each pattern as "
        f"{' and '.join(names)}.")
    text.append("")
    rows = []
    for name in blocks[0].verdict.patterns:
        rows.append([name] + [", ".join(str(value) for value in
                                        block.verdict.patterns.get(name, ("none",)))
                              for block in blocks])
    text += table(["pattern"] + names, rows)

    for block in blocks:
        if block.timing is not None:
            text += timing(block, sta_version)
    return "\n".join(text) + "\n"
