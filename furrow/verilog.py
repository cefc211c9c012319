# ----------------------------------------------------------------------------
# verilog.py: behavioural Verilog models of the cell families
# ----------------------------------------------------------------------------

from .table import SUPPLIES, TableError

# family body
BODIES = {
    "rf_rdpd": [
        "assign RBL = (A & RWL) ? 1'b0 : 1'bz;",
    ],
    "rf_rmerge4": [
        "reg XD;",
        "",
        "always @* begin",
        "    if (!PCHB)",
        "        XD = 1'b0;",
        "    else if (N | E | W | S | M)",
        "        XD = 1'b1;",
        "end",
        "",
        "assign Y = !EVALB & U & XD;",
    ],
    "rf_pchg_keep": [
        "// BL is wired to the rf_rdpd drains, whose strong 0 beats the keeper",
        "assign BL = PCHB ? 1'bz : 1'b1;",
        "assign (weak1, weak0) BL = Y ? 1'bz : 1'b1;",
        "assign Y = !BL;",
    ],
    "rf_bit_wl": [
        "reg stored;",
        "",
        "always @* begin",
        "    if (WL & !WLB)",
        "        stored = D;",
        "    else if ((WL | !WLB) & (D !== stored))",
        "        stored = 1'bx;",
        "end",
        "",
        "assign Q = stored;",
    ],
    "rf_wlbuf": [
        "assign X = A;",
    ],
}

# ports each body is written for
PORTS = {
    "rf_rdpd": ["A", "RWL", "VGND", "VNB", "VPB", "VPWR", "RBL"],
    "rf_rmerge4": ["N", "E", "W", "S", "M", "U", "PCHB", "EVALB",
                   "VGND", "VNB", "VPB", "VPWR", "Y"],
    "rf_pchg_keep": ["PCHB", "VGND", "VNB", "VPB", "VPWR", "BL", "Y"],
    "rf_bit_wl": ["D", "WL", "WLB", "VGND", "VNB", "VPB", "VPWR", "Q"],
    "rf_wlbuf": ["A", "VGND", "VNB", "VPB", "VPWR", "X"],
}


def header(table, attribute=""):
    family = table.family
    if family not in BODIES:
        raise TableError(f"family {family} has no Verilog model")
    if table.ports != PORTS[family]:
        raise TableError(f"{family}: ports {' '.join(table.ports)} differ from the "
                         f"model's {' '.join(PORTS[family])}")

    # supplies are inputs, as in sky130_fd_sc_hd's power-aware models
    kinds = {port: "input" for port in table.inputs + list(SUPPLIES)}
    kinds.update({port: "inout" for port in table.inouts})
    kinds.update({port: "output" for port in table.outputs})

    width = max(len(kind) for kind in kinds.values())
    lines = [f"{attribute}module {table.cell} ("]
    for index, port in enumerate(table.ports):
        comma = "," if index < len(table.ports) - 1 else ""
        lines.append(f"    {kinds[port]:<{width}} wire {port}{comma}")
    lines.append(");")
    return lines


def write(table, command):
    """Verilog text of one drive; command is the line that made it."""
    lines = [f"// {command}", ""] + header(table)
    lines.append("")
    lines.extend(f"    {line}" if line else "" for line in BODIES[table.family])
    lines.append("")
    lines.append("endmodule")
    return "\n".join(lines) + "\n"


def stub(table):
    """Ports alone, a black box for synthesis."""
    return "\n".join(header(table, "(* blackbox *) ") + ["endmodule", ""])
