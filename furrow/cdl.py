# ----------------------------------------------------------------------------
# cdl.py: the schematic netlist of a cell, from its table
# ----------------------------------------------------------------------------

PREFIX = "sky130_fd_pr__"
DIRECTION = {"input": "I", "output": "O", "inout": "B", "supply": "P"}


def finger_names(device):
    if device.nf == 1:
        return [device.name]
    return [f"{device.name}_{index}" for index in range(1, device.nf + 1)]


def write(table, command):
    """CDL text of one drive; command is the line that made it."""
    kinds = {port: "input" for port in table.inputs}
    kinds.update({port: "inout" for port in table.inouts})
    kinds.update({port: "output" for port in table.outputs})
    lines = [
        f"* {command}: written from {table.path.parent.name}/{table.path.name}, do not edit",
        f".SUBCKT {table.cell} {' '.join(table.ports)}",
        "*.PININFO " + " ".join(f"{port}:{DIRECTION[kinds.get(port, 'supply')]}"
                                for port in table.ports),
    ]
    for device in table.devices:
        for name in finger_names(device):
            lines.append(f"X{name} {device.d} {device.g} {device.s} {device.b} "
                         f"{PREFIX}{device.model} w={device.w:g} l={device.l:g}")
    lines.append(f".ENDS {table.cell}")
    return "\n".join(lines) + "\n"
