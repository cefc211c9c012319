# ----------------------------------------------------------------------------
# report.py: reports/block.md from the two routed files
# ----------------------------------------------------------------------------

from dataclasses import dataclass, field

from .flow import SEED, STAGES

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


def table(header, rows):
    widths = [max(len(str(row[index])) for row in [header] + rows)
              for index in range(len(header))]
    lines = ["| " + " | ".join(str(cell).ljust(width) for cell, width in zip(header, widths)) + " |",
             "|" + "|".join("-" * (width + 2) for width in widths) + "|"]
    for row in rows:
        lines.append("| " + " | ".join(str(cell).ljust(width)
                                       for cell, width in zip(row, widths)) + " |")
    return lines


def write(blocks, jobs, version):
    """Markdown of the blocks, rf8x4 first."""
    names = [block.name for block in blocks]
    text = [
        f"<!-- Written by furrow block: ORFS on sky130hd, {version}, "
        f"NUM_CORES {jobs}, OR_SEED {SEED}. -->",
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
        ["testbench reads, wrong"] + [f"{block.verdict.reads}, {block.verdict.wrong}"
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

    text += ["", "## 5. Stage times", "",
             "Each ORFS stage took the wall time below, in seconds.", ""]
    rows = [[name] + [f"{block.times.get(name, 0.0):.1f}" for block in blocks]
            for name in STAGES]
    text += table(["stage"] + names, rows)
    return "\n".join(text) + "\n"
