# ----------------------------------------------------------------------------
# verilog.py: behavioural Verilog models of the cell families
# ----------------------------------------------------------------------------

import functools
from dataclasses import dataclass
from pathlib import Path

from .table import SUPPLIES, TableError

# Liberty the specify blocks are read from
CORNER = "tt_025C_1v80"
LIBERTY = Path(__file__).resolve().parent.parent / "lib" / CORNER / f"furrow_{CORNER}.lib"
TIMESCALE = "`timescale 1ns/1ps"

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
        "    if (WL)",
        "        stored = D;",
        "    else if ((WL !== 1'b0) & (D !== stored))",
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
    "rf_bit_wl": ["D", "WL", "VGND", "VNB", "VPB", "VPWR", "Q"],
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


def write(table, command, liberty=LIBERTY):
    """Verilog text of one drive; command is the line that made it.

    TableError when the Liberty is missing or cannot be read."""
    timing = specify(table, liberty)
    lines = [f"// {command}"]
    if timing:
        lines.append(TIMESCALE)
    lines += [""] + header(table)
    lines.append("")
    lines.extend(f"    {line}" if line else "" for line in BODIES[table.family])
    if timing:
        lines.append("")
        lines.extend(f"    {line}" if line else "" for line in timing)
    lines.append("")
    lines.append("endmodule")
    return "\n".join(lines) + "\n"


def stub(table):
    """Ports alone, a black box for synthesis."""
    return "\n".join(header(table, "(* blackbox *) ") + ["endmodule", ""])


# ----------------------------------------------------------------------------
# specify blocks from Liberty
# ----------------------------------------------------------------------------

# Each delay and limit is one table entry, at the middle index of every axis:
# [2][2] of a 5 x 5 delay table and [1][1] of a 3 x 3 constraint table. A
# three-state release takes the first entry of its 1-D table. Path delays
# and limits are in ns, as the Liberty's time_unit.

DELAYS = ("cell_rise", "cell_fall")
CONSTRAINTS = {"rise_constraint": "posedge", "fall_constraint": "negedge"}
CLOCK_EDGES = {"rising": "posedge", "falling": "negedge"}
EDGE_ARCS = {"rising_edge": "posedge", "falling_edge": "negedge"}
ENABLE = "three_state_enable"
DISABLE = "three_state_disable"


@dataclass(frozen=True)
class Entry:
    table: str
    index: str
    value: float

    @property
    def label(self):
        return f"{self.table}{self.index}"


def unquoted(value):
    return str(getattr(value, "value", value)).strip()


@functools.cache
def parsed(path, stamp):
    # liberty-parser imports sympy, about half a second, so it loads only here
    try:
        from liberty.parser import LibertyParserError, parse_liberty
    except ImportError:
        raise TableError("liberty-parser, which pip install -e . adds, is not installed in this Python")

    try:
        library = parse_liberty(path.read_text())
    except (LibertyParserError, UnicodeDecodeError) as error:
        raise TableError(f"{path} is not readable as Liberty ({' '.join(str(error).split())})")
    if library.group_name != "library":
        raise TableError(f"{path} holds no library group")
    unit = unquoted(library.get("time_unit", ""))
    if unit != "1ns":
        raise TableError(f"{path}: time_unit is '{unit}', and the models are written in 1ns")
    return library


def read(path):
    """The library group of a Liberty file; TableError when missing or unreadable."""
    path = Path(path)
    try:
        found = path.stat()
    except FileNotFoundError:
        raise TableError(f"{path}: no such Liberty")
    return parsed(path.resolve(), (found.st_mtime_ns, found.st_size))


def middle(group):
    """The entry of one table group at the middle index of each axis."""
    return entry(group, lambda count: (count - 1) // 2)


def first(group):
    """The entry of one table group at the first index of each axis."""
    return entry(group, lambda count: 0)


def entry(group, place):
    try:
        values = group.get_array("values")
    except (TypeError, ValueError, AttributeError) as error:
        raise TableError(f"{group.group_name} values cannot be read ({error})")
    if values.ndim != 2 or values.size == 0:
        raise TableError(f"{group.group_name} holds no values")
    rows, columns = values.shape
    row, column = place(rows), place(columns)
    if rows > 1:
        index = f"[{row}][{column}]"
    elif columns > 1:
        index = f"[{column}]"
    else:
        index = ""
    return Entry(group.group_name, index, float(values[row][column]))


def number(value):
    text = repr(value)
    return text[:-2] if text.endswith(".0") else text


def tables(timing, names, pick=middle):
    found = {}
    for name in names:
        groups = timing.get_groups(name)
        if len(groups) > 1:
            raise TableError(f"two {name} tables in one timing group")
        if groups:
            found[name] = pick(groups[0])
    return found


def storage_data(cell, related, function):
    """The data pin of a latch enabled by related whose state is function."""
    for group in cell.get_groups("latch"):
        names = [unquoted(arg) for arg in group.args]
        enable = unquoted(group.get("enable", ""))
        data = unquoted(group.get("data_in", ""))
        if names and names[0] == function and enable == related and data.isidentifier():
            return data
    return None


def path(cell, pin_group, related, timings, what):
    """Head of one path, its entries and a label for each."""
    pin = unquoted(pin_group.args[0])
    kinds = {unquoted(timing.get("timing_type", "combinational")): timing for timing in timings}
    if len(kinds) != len(timings):
        raise TableError(f"{what} has two timing groups of one timing_type")

    if len(kinds) == 1 and set(kinds) <= {"combinational", *EDGE_ARCS}:
        (kind, timing), = kinds.items()
        entries = list(tables(timing, DELAYS).values())
        head = f"({related} => {pin})"
        data = storage_data(cell, related, unquoted(pin_group.get("function", "")))
        if kind in EDGE_ARCS and data:
            head = f"({EDGE_ARCS[kind]} {related} => ({pin} +: {data}))"
        return head, entries, [entry.label for entry in entries]

    # (rise, fall, turn-off): the cell_fall of an enable that only pulls
    # down stands for the rise too, which the output never makes
    if ENABLE in kinds and set(kinds) <= {ENABLE, DISABLE}:
        found = tables(kinds[ENABLE], DELAYS)
        on = [found.get("cell_rise", found.get("cell_fall")), found.get("cell_fall", found.get("cell_rise"))]
        labels = [f"{ENABLE} {entry.label}" for entry in on]
        if DISABLE not in kinds:
            return f"({related} => {pin})", on, labels
        # A slow edge lets RBL reach 50% before the input does, and specify
        # takes no negative delay, so the release is the fastest edge's.
        off = list(tables(kinds[DISABLE], DELAYS, first).values())
        if len(off) != 1:
            raise TableError(f"{what}: {DISABLE} needs one of cell_rise and cell_fall")
        return f"({related} => {pin})", on + off, labels + [f"{DISABLE} {off[0].label}"]

    raise TableError(f"{what}: no Verilog path for {' and '.join(sorted(kinds))}")


def specify(table, liberty=LIBERTY):
    """Specify lines of one sized table; none when the Liberty has no such cell."""
    library = read(liberty)
    cells = library.get_groups("cell", table.cell)
    if not cells:
        return []
    if len(cells) > 1:
        raise TableError(f"{liberty}: {table.cell} is there twice")
    cell = cells[0]

    paths = {}
    limits = {}
    pins = {}
    for pin_group in cell.get_groups("pin"):
        pin = unquoted(pin_group.args[0])
        pins[pin] = pin_group
        for timing in pin_group.get_groups("timing"):
            related = unquoted(timing.get("related_pin", ""))
            kind = unquoted(timing.get("timing_type", "combinational"))
            what = f"{table.cell} {kind} {related} to {pin}"
            if related not in table.ports or pin not in table.ports:
                raise TableError(f"{liberty}: {what} names a pin the model lacks")
            if "when" in timing:
                raise TableError(f"{liberty}: {what} has a when, which the models do not write")
            check, _, edge = kind.partition("_")
            if check in ("setup", "hold") and edge in CLOCK_EDGES:
                found = tables(timing, CONSTRAINTS)
                if not found:
                    raise TableError(f"{liberty}: {what} has no constraint table")
                for name, entry in found.items():
                    key = (pin, related, CLOCK_EDGES[edge], CONSTRAINTS[name])
                    limits.setdefault(key, {})[check] = (kind, entry)
            elif timing.get_groups("cell_rise") or timing.get_groups("cell_fall"):
                paths.setdefault((related, pin), []).append(timing)
            else:
                raise TableError(f"{liberty}: {what} has no Verilog form")

    statements = []
    for (related, pin), timings in paths.items():
        what = f"{table.cell} {related} to {pin}"
        head, entries, labels = path(cell, pins[pin], related, timings, what)
        if any(entry.value < 0 for entry in entries):
            raise TableError(f"{liberty}: {what} has a negative delay")
        values = ", ".join(number(entry.value) for entry in entries)
        text = f"{head} = ({values});" if len(entries) > 1 else f"{head} = {values};"
        statements.append((text, ", ".join(labels)))

    for (pin, related, clock, data), checks in limits.items():
        labels = [f"{checks[check][0]} {checks[check][1].label}" for check in ("setup", "hold")
                  if check in checks]
        if len(checks) == 2:
            setup, hold = checks["setup"][1], checks["hold"][1]
            text = (f"$setuphold({clock} {related}, {data} {pin}, "
                    f"{number(setup.value)}, {number(hold.value)});")
        else:
            (check, (_, entry)), = checks.items()
            if entry.value < 0:
                raise TableError(f"{liberty}: the {check} of {pin} to {related} is negative "
                                 f"alone, which ${check} does not take")
            if check == "setup":
                text = f"$setup({data} {pin}, {clock} {related}, {number(entry.value)});"
            else:
                text = f"$hold({clock} {related}, {data} {pin}, {number(entry.value)});"
        statements.append((text, ", ".join(labels)))

    if not statements:
        return []
    width = max(len(text) for text, _ in statements)
    name = unquoted(library.args[0]) if library.args else Path(liberty).stem
    lines = [f"// {name}, each table at its middle index, a release at its first", "specify"]
    lines += [f"    {text:<{width}}  // {labels}" for text, labels in statements]
    lines.append("endspecify")
    return lines
