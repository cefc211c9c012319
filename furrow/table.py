# ----------------------------------------------------------------------------
# table.py: topology tables, their rules and drive scaling
# ----------------------------------------------------------------------------

import math
import os
import re
import tomllib
from dataclasses import dataclass, field, replace
from pathlib import Path

KIT = "sky130A"
SUPPLIES = ("VGND", "VNB", "VPB", "VPWR")

# least drawn width and length per device, um
DEVICES = {
    "nfet_01v8":     {"polarity": "n", "w_min": 0.42, "l_min": 0.15},
    "nfet_01v8_lvt": {"polarity": "n", "w_min": 0.42, "l_min": 0.15},
    "pfet_01v8":     {"polarity": "p", "w_min": 0.42, "l_min": 0.15},
    "pfet_01v8_hvt": {"polarity": "p", "w_min": 0.42, "l_min": 0.15},
}
BULK = {"n": "VNB", "p": "VPB"}
SCALES = ("fingers", "width", "copies", "none")
COLUMNS = ["name", "model", "d", "g", "s", "b", "w", "l", "nf", "role"]

# widest finger that the row template fits, um
FINGER_MAX = {"n": 0.65, "p": 1.0}
GRID = 0.005

# Widest cell that a drive may make, um: three times sky130_fd_sc_hd's widest
# (sdfbbn_2, 16.56 um). A wider drive is refused before it is drawn, since
# drawing costs time and memory with the fingers, and a huge drive would
# exhaust memory.
WIDTH_MAX = 50.0

# Least pitch of one finger along the row, um: a 0.15 um gate and the 0.27 um
# of a contact shared with the next gate. Fingers times this is a lower bound
# of a row's width.
FINGER_PITCH = 0.42


class TableError(Exception):
    """A table or a request that breaks a rule; the message names it."""


class FitError(TableError):
    """A drive whose devices do not fit the row template."""


class NotBuilt(TableError):
    """A drive that the table lists and its recipe does not draw yet."""


@dataclass(frozen=True)
class Device:
    name: str
    model: str
    d: str
    g: str
    s: str
    b: str
    w: float
    l: float
    nf: int
    role: str

    @property
    def polarity(self):
        return DEVICES[self.model]["polarity"]


@dataclass
class Table:
    family: str
    path: Path
    drives: list
    behaviour: str
    inputs: list
    inouts: list
    outputs: list
    scale: dict
    devices: list
    kit: str = KIT
    drive: int = 0
    labels: list = field(default_factory=list)

    @property
    def ports(self):
        """Port order of every view: inputs, supplies, then outputs."""
        return self.inputs + list(SUPPLIES) + self.inouts + self.outputs

    @property
    def cell(self):
        return f"{self.family}_{self.drive}"

    def nets(self):
        counts = {}
        for device in self.devices:
            for net in (device.d, device.g, device.s, device.b):
                counts[net] = counts.get(net, 0) + device.nf
        return counts

    def internal_nets(self):
        ports = set(self.ports)
        return sorted(net for net in self.nets() if net not in ports)


def _snap(value):
    return round(round(value / GRID) * GRID, 3)


def load(path):
    """Read a topology table and apply its rules; TableError names a broken one."""
    path = Path(path)
    try:
        raw = tomllib.loads(path.read_text())
    except FileNotFoundError:
        raise TableError(f"{path}: no such table")
    except (tomllib.TOMLDecodeError, UnicodeDecodeError) as error:
        raise TableError(f"{path}: not TOML ({error})")

    def need(key, kind):
        if key not in raw:
            raise TableError(f"{path}: missing key {key}")
        if not isinstance(raw[key], kind):
            raise TableError(f"{path}: {key} has the wrong type")
        return raw[key]

    kit = raw.get("kit", KIT)
    if kit != KIT:
        raise TableError(f"{path}: kit {kit} is not {KIT}")
    family = need("family", str)
    if family != path.stem:
        raise TableError(f"{path}: family {family} differs from the file name")
    ports = need("ports", dict)
    scale = need("scale", dict)
    body = need("devices", dict)
    if body.get("columns") != COLUMNS:
        raise TableError(f"{path}: device columns must be {' '.join(COLUMNS)}")

    devices = []
    for row in body.get("rows", []):
        if len(row) != len(COLUMNS):
            raise TableError(f"{path}: device row {row!r} has {len(row)} columns")
        devices.append(Device(*row))
    table = Table(
        family=family,
        path=path,
        drives=list(need("drives", list)),
        behaviour=raw.get("behaviour", ""),
        inputs=list(ports.get("input", [])),
        inouts=list(ports.get("inout", [])),
        outputs=list(ports.get("output", [])),
        scale=dict(scale),
        devices=devices,
        kit=kit,
        labels=list(raw.get("labels", [])),
    )
    check(table)
    return table


def check(table):
    """Every rule of a topology table, one line on the first broken one."""
    where = table.path
    if not table.devices:
        raise TableError(f"{where}: no devices")
    for role, how in table.scale.items():
        if how not in SCALES:
            raise TableError(f"{where}: role {role} scales by {how}, not one of {' '.join(SCALES)}")
    names = set()
    for device in table.devices:
        label = f"{where}: device {device.name}"
        if device.name in names:
            raise TableError(f"{label} is listed twice")
        names.add(device.name)
        if device.model not in DEVICES:
            raise TableError(f"{label}: unknown device {device.model}")
        rule = DEVICES[device.model]
        for key in ("d", "g", "s", "b", "role"):
            if not isinstance(getattr(device, key), str) or not getattr(device, key):
                raise TableError(f"{label}: {key} is not a net name")
        for key in ("w", "l"):
            value = getattr(device, key)
            if isinstance(value, bool) or not isinstance(value, (int, float)):
                raise TableError(f"{label}: {key} is not a number")
            if abs(value / GRID - round(value / GRID)) > 1e-6:
                raise TableError(f"{label}: {key} {value} um is off the 0.005 um grid")
        if not isinstance(device.nf, int) or isinstance(device.nf, bool) or device.nf < 1:
            raise TableError(f"{label}: nf {device.nf!r} is not a whole number of fingers")
        if device.w < rule["w_min"] - 1e-9:
            raise TableError(f"{label}: {device.model} W {device.w} um is under the least "
                             f"{rule['w_min']} um, which the combined models bin")
        if device.l < rule["l_min"] - 1e-9:
            raise TableError(f"{label}: {device.model} L {device.l} um is under the least "
                             f"{rule['l_min']} um")
        if device.w > FINGER_MAX[rule["polarity"]] + 1e-9:
            raise TableError(f"{label}: W {device.w} um is wider than the row's "
                             f"{FINGER_MAX[rule['polarity']]} um finger")
        if device.b != BULK[rule["polarity"]]:
            raise TableError(f"{label}: bulk {device.b} is not {BULK[rule['polarity']]}")
        if device.role not in table.scale:
            raise TableError(f"{label}: role {device.role} has no scale")
        for net in (device.d, device.g, device.s):
            if net in ("VNB", "VPB"):
                raise TableError(f"{label}: well pin {net} on a channel terminal")

    declared = table.inputs + table.inouts + table.outputs
    if len(set(declared)) != len(declared):
        raise TableError(f"{where}: a port is listed twice")
    for port in declared:
        if port in SUPPLIES:
            raise TableError(f"{where}: supply {port} listed as a signal port")
    counts = table.nets()
    for port in declared:
        if port not in counts:
            raise TableError(f"{where}: port {port} reaches no device")
    for net in table.internal_nets():
        if counts[net] < 2:
            raise TableError(f"{where}: net {net} is used once")
    channels = {net for device in table.devices for net in (device.d, device.s)}
    for port in table.outputs + table.inouts:
        if port not in channels:
            raise TableError(f"{where}: {port} is on no drain or source")
    for net in table.internal_nets():
        if net not in channels:
            raise TableError(f"{where}: net {net} is driven by no device")
    if not table.drives or any(not isinstance(d, int) or d < 1 for d in table.drives):
        raise TableError(f"{where}: drives must be whole numbers from 1")


def parse_drive(text):
    """A drive from the command line: a whole number from 1."""
    try:
        drive = int(str(text), 10)
    except ValueError:
        raise TableError(f"drive {text!r} is not a whole number")
    if drive < 1:
        raise TableError(f"drive {text!r} is not 1 or more")
    return drive


def fingers_at(device, how, drive):
    """Fingers of one device at a drive, without drawing or copying it."""
    if how in ("fingers", "copies"):
        return device.nf * drive
    if how == "width":
        return device.nf * max(1, math.ceil(device.w * drive / FINGER_MAX[device.polarity] - 1e-9))
    return device.nf


def least_width(table, drive):
    """A lower bound of the cell's width at a drive, um: its fuller row's
    fingers at the least finger pitch."""
    rows = {"n": 0, "p": 0}
    for device in table.devices:
        rows[device.polarity] += fingers_at(device, table.scale[device.role], drive)
    return max(rows.values()) * FINGER_PITCH


def at_drive(table, drive):
    """The table for one drive: each role scaled as its [scale] entry says.

    A drive whose cell would be wider than WIDTH_MAX is refused before any
    device is scaled."""
    if drive < 1:
        raise TableError(f"drive {drive} is not 1 or more")
    width = least_width(table, drive)
    if width > WIDTH_MAX:
        shown = f"{width:.1f}" if width < 1e6 else f"{width:.1e}"
        raise TableError(f"drive {drive} of {table.family} would be at least {shown} um wide, "
                         f"over the {WIDTH_MAX:.0f} um that furrow draws")
    scaled = []
    copied = {}
    for device in table.devices:
        how = table.scale[device.role]
        if how == "copies":
            copied.setdefault(device.role, []).append(device)
            continue
        if how == "fingers":
            device = replace(device, nf=device.nf * drive)
        elif how == "width":
            total = device.w * drive
            limit = FINGER_MAX[device.polarity]
            fingers = max(1, math.ceil(total / limit - 1e-9))
            device = replace(device, w=_snap(total / fingers), nf=device.nf * fingers)
        scaled.append(device)
    for role, devices in copied.items():
        scaled.extend(_copies(table, role, devices, drive))
    result = replace(table, devices=scaled, drive=drive)
    check(result)
    return result


def _copies(table, role, devices, drive):
    """Whole copies of a stack, each with its own inner nodes."""
    others = {net for d in table.devices if d.role != role for net in (d.d, d.g, d.s)}
    inner = {net for d in devices for net in (d.d, d.s)} - others - set(table.ports)
    counts = {d.nf for d in devices if {d.d, d.s} & inner}
    if len(counts) > 1:
        raise TableError(f"{table.path}: role {role} copies stacks of unequal nf")
    made = []
    for device in devices:
        total = device.nf * drive
        for index in range(1, total + 1):
            rename = lambda net: f"{net}_{index}" if net in inner and total > 1 else net
            made.append(replace(device, name=f"{device.name}_{index}" if total > 1 else device.name,
                                d=rename(device.d), s=rename(device.s), nf=1))
    return made


def tables_folder():
    return Path(os.environ.get("FURROW_CELLS", Path(__file__).resolve().parent.parent / "cells"))


# a family or cell name: a bare name, never a path
NAME = re.compile(r"[A-Za-z][A-Za-z0-9_]*")


def family_of(name):
    """The table behind a family or a cell name: rf_rmerge4 or rf_rmerge4_2."""
    if not NAME.fullmatch(name):
        raise TableError(f"family {name!r} is not a bare name of a table in cells/, such as rf_rdpd")
    folder = tables_folder()
    candidate = folder / f"{name}.toml"
    if candidate.exists():
        return load(candidate), None
    stem, _, tail = name.rpartition("_")
    if stem and tail.isdigit() and (folder / f"{stem}.toml").exists():
        return load(folder / f"{stem}.toml"), int(tail)
    raise TableError(f"unknown family or cell {name}")
