# ----------------------------------------------------------------------------
# sources.py: the rf8x4 and hd8x4 source netlists
# ----------------------------------------------------------------------------

import sys
from pathlib import Path

WORDS = 8
BITS = 4
HALF = WORDS // 2

# gates pchb into each read select; the block's SDC checks rdec at B against
# pchb at A by name
PHASE = "sky130_fd_sc_hd__and2_1"

COMMAND = "python3 -m furrow.block.sources block"

PORTS = """\
    input  wire       we,
    input  wire [2:0] waddr,
    input  wire [3:0] wdata,
    input  wire       re,
    input  wire [2:0] raddr,
    input  wire       pchb,
    input  wire       evalb,
    output wire [3:0] rdata"""


def banner(name, about):
    rule = "// " + "-" * 76
    return [f"// Written by {COMMAND}; do not edit.", rule,
            f"// {name}: {about}", rule, ""]


def instance(master, name, pins):
    width = max(len(pin) for pin, _ in pins)
    lines = [f"    {master} {name} ("]
    for index, (pin, net) in enumerate(pins):
        comma = "," if index < len(pins) - 1 else ""
        lines.append(f"        .{pin.ljust(width)} ({net}){comma}")
    lines.append("    );")
    return lines


def stored():
    """One bus of stored bits a word."""
    return [f"    wire [{BITS - 1}:0] q{word};" for word in range(WORDS)] + [""]


def drivers(master, word, write, read):
    """The write and read wordline drivers of one word; nets are (in, out)."""
    return (instance(master, f"u_wl{word}", [("A", write[0]), ("X", write[1])]) +
            instance(master, f"u_rwl{word}", [("A", read[0]), ("X", read[1])]))


def rf8x4():
    """Eight words of four bits from the furrow cells."""
    text = banner("rf8x4.v", "eight words of four bits, furrow cells")
    text += ["module rf8x4 (", PORTS, ");", ""]
    text += [
        "    // decoders",
        f"    wire [{WORDS - 1}:0] wsel = we ? ({WORDS}'b1 << waddr) : {WORDS}'b0;",
        f"    wire [{WORDS - 1}:0] rdec = re ? ({WORDS}'b1 << raddr) : {WORDS}'b0;",
        "",
        "    // read selects, rdec while pchb is high",
        f"    wire [{WORDS - 1}:0] rsel;",
        "",
        "    // wordlines",
        f"    wire [{WORDS - 1}:0] wl;",
        f"    wire [{WORDS - 1}:0] rwl;",
        "",
        "    // local bitlines, words 0 to 3 and 4 to 7",
        f"    wire [{BITS - 1}:0] bl_lo;",
        f"    wire [{BITS - 1}:0] bl_hi;",
        f"    wire [{BITS - 1}:0] y_lo;",
        f"    wire [{BITS - 1}:0] y_hi;",
        "",
    ]
    text += stored()

    for word in range(WORDS):
        text.append(f"    // word {word}")
        text += instance(PHASE, f"u_rgate{word}",
                         [("A", "pchb"), ("B", f"rdec[{word}]"), ("X", f"rsel[{word}]")])
        text += drivers("rf_wlbuf_4", word, (f"wsel[{word}]", f"wl[{word}]"),
                        (f"rsel[{word}]", f"rwl[{word}]"))
        bitline = "bl_lo" if word < HALF else "bl_hi"
        for bit in range(BITS):
            text += instance("rf_bit_wl_1", f"u_bit{word}_{bit}",
                             [("D", f"wdata[{bit}]"), ("WL", f"wl[{word}]"),
                              ("Q", f"q{word}[{bit}]")])
            text += instance("rf_rdpd_1", f"u_rd{word}_{bit}",
                             [("A", f"q{word}[{bit}]"), ("RWL", f"rwl[{word}]"),
                              ("RBL", f"{bitline}[{bit}]")])
        text.append("")

    for bit in range(BITS):
        text.append(f"    // column {bit}")
        for half in ("lo", "hi"):
            text += instance("rf_pchg_keep_2", f"u_pchg_{half}{bit}",
                             [("PCHB", "pchb"), ("BL", f"bl_{half}[{bit}]"),
                              ("Y", f"y_{half}[{bit}]")])
        text += instance("rf_rmerge4_1", f"u_merge{bit}",
                         [("N", f"y_lo[{bit}]"), ("E", f"y_hi[{bit}]"),
                          ("W", "1'b0"), ("S", "1'b0"), ("M", "1'b0"),
                          ("U", "re"), ("PCHB", "pchb"), ("EVALB", "evalb"),
                          ("Y", f"rdata[{bit}]")])
        text.append("")
    text += ["endmodule", ""]
    return "\n".join(text)


def hd8x4():
    """The same file from sky130_fd_sc_hd cells alone."""
    text = banner("hd8x4.v", "eight words of four bits, sky130_fd_sc_hd cells")
    text += ["module hd8x4 (", PORTS, ");", ""]
    text += [
        "    // decoders",
        f"    wire [{WORDS - 1}:0] wsel = we ? ({WORDS}'b1 << waddr) : {WORDS}'b0;",
        f"    wire [{WORDS - 1}:0] rsel = (!evalb & re) ? ({WORDS}'b1 << raddr) : {WORDS}'b0;",
        f"    wire [{WORDS - 1}:0] rselb = ~rsel;",
        "",
        "    // word enables",
        f"    wire [{WORDS - 1}:0] gate;",
        f"    wire [{WORDS - 1}:0] oeb;",
        "",
    ]
    text += stored()

    for word in range(WORDS):
        text.append(f"    // word {word}")
        text += drivers("sky130_fd_sc_hd__buf_4", word, (f"wsel[{word}]", f"gate[{word}]"),
                        (f"rselb[{word}]", f"oeb[{word}]"))
        for bit in range(BITS):
            text += instance("sky130_fd_sc_hd__dlxtp_1", f"u_bit{word}_{bit}",
                             [("D", f"wdata[{bit}]"), ("GATE", f"gate[{word}]"),
                              ("Q", f"q{word}[{bit}]")])
            text += instance("sky130_fd_sc_hd__ebufn_2", f"u_rd{word}_{bit}",
                             [("A", f"q{word}[{bit}]"), ("TE_B", f"oeb[{word}]"),
                              ("Z", f"rdata[{bit}]")])
        text.append("")
    text += ["endmodule", ""]
    return "\n".join(text)


SOURCES = {
    "rf8x4.v": rf8x4,
    "hd8x4.v": hd8x4,
}


def main(argv):
    usage = f"usage: {COMMAND.rsplit(' ', 1)[0]} FOLDER"
    if argv in (["-h"], ["--help"]):
        print(usage)
        return 0
    if len(argv) != 1 or argv[0].startswith("-"):
        print(usage, file=sys.stderr)
        return 2
    folder = Path(argv[0])
    if folder.exists() and not folder.is_dir():
        print(f"{COMMAND.rsplit(' ', 1)[0]}: {folder} is a file, not a folder", file=sys.stderr)
        return 2
    folder.mkdir(parents=True, exist_ok=True)
    for name, make in SOURCES.items():
        (folder / name).write_text(make())
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
