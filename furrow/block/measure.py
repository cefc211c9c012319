# ----------------------------------------------------------------------------
# measure.py: instance counts, areas and routing figures of a block
# ----------------------------------------------------------------------------

import json
import os
import re
import subprocess
from dataclasses import dataclass, field
from pathlib import Path

from .flow import BLOCK

BITS = 32
TIMEOUT = 300

MASTER = re.compile(r"master (\S+) (\d+) (\d+\.\d+) (\d+\.\d+)")
BOX = re.compile(r"(core|die) (-?\d+\.\d+) (-?\d+\.\d+) (-?\d+\.\d+) (-?\d+\.\d+)")
ITERATION = re.compile(r"\[INFO DRT-0195\] Start (\S+) (?:optimization|guides tiles) iteration\.")
VIOLATIONS = re.compile(r"\[INFO DRT-0199\]\s+Number of violations = (\d+)\.")
DRT_WARNING = re.compile(r"\[(?:WARNING|ERROR) DRT-\d+\]")


class MeasureError(Exception):
    """A report that is missing, garbled or short."""


@dataclass
class Counts:
    masters: dict = field(default_factory=dict)
    core: tuple = ()
    die: tuple = ()

    def count(self, master):
        return self.masters.get(master, (0, 0.0, 0.0))[0]

    def area(self, master):
        count, width, height = self.masters.get(master, (0, 0.0, 0.0))
        return count * width * height

    @property
    def core_area(self):
        x0, y0, x1, y1 = self.core
        return (x1 - x0) * (y1 - y0)


def parse_counts(text):
    """Counts from count.tcl's lines; MeasureError on any other line."""
    counts = Counts()
    ended = False
    for line in text.splitlines():
        line = line.strip()
        if not line or line.startswith("[INFO") or line.startswith("OpenROAD "):
            continue
        if ended:
            raise MeasureError(f"line after end: {line}")
        if line == "end":
            ended = True
            continue
        match = MASTER.fullmatch(line)
        if match:
            name = match.group(1)
            if name in counts.masters:
                raise MeasureError(f"master {name} given twice")
            counts.masters[name] = (int(match.group(2)), float(match.group(3)),
                                    float(match.group(4)))
            continue
        match = BOX.fullmatch(line)
        if match:
            setattr(counts, match.group(1), tuple(float(v) for v in match.groups()[1:]))
            continue
        raise MeasureError(f"unparsed line: {line}")
    if not ended:
        raise MeasureError("count.tcl ended early: no end line")
    if not counts.masters:
        raise MeasureError("the block has no instance")
    if not counts.core or counts.core_area <= 0:
        raise MeasureError("the block has no core area")
    return counts


def count(odb):
    """Masters of a routed database through OpenROAD."""
    odb = Path(odb)
    if not odb.is_file():
        raise MeasureError(f"no {odb}")
    environment = dict(os.environ, ODB=str(odb))
    try:
        run = subprocess.run(["openroad", "-no_init", "-no_splash", "-exit",
                              str(BLOCK / "count.tcl")],
                             env=environment, capture_output=True, text=True,
                             timeout=TIMEOUT, stdin=subprocess.DEVNULL)
    except FileNotFoundError:
        raise MeasureError("openroad is not on PATH")
    if run.returncode != 0:
        said = [line for line in (run.stdout + run.stderr).splitlines() if line.strip()]
        raise MeasureError(f"openroad exited {run.returncode} on {odb}: "
                           f"{said[-1] if said else 'no message'}")
    return parse_counts(run.stdout)


def missing(counts, cells):
    return [cell for cell in cells if counts.count(cell) == 0]


def route_metrics(path):
    """Wire length in um and DRC count after detailed routing."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"no {path}")
    try:
        metrics = json.loads(path.read_text())
    except json.JSONDecodeError as error:
        raise MeasureError(f"{path.name} is not JSON: {error}")
    figures = {}
    for key, name in (("detailedroute__route__wirelength", "wire_um"),
                      ("detailedroute__route__drc_errors", "drc")):
        value = metrics.get(key) if isinstance(metrics, dict) else None
        if not isinstance(value, (int, float)) or isinstance(value, bool) or value < 0:
            raise MeasureError(f"{path.name} has no {key}")
        figures[name] = value
    return figures


def router_log(path, instances):
    """Violations after each detailed routing iteration, and the router's
    warnings that name one of the instances."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"no {path}")
    iterations, pending, notes = [], None, []
    for line in path.read_text().splitlines():
        match = ITERATION.search(line)
        if match:
            pending = match.group(1)
            continue
        match = VIOLATIONS.search(line)
        if match:
            if pending is None:
                raise MeasureError(f"{path.name}: a violation count outside an iteration")
            iterations.append((pending, int(match.group(1))))
            pending = None
            continue
        if DRT_WARNING.search(line) and any(name in line for name in instances):
            notes.append(line.strip())
    if not iterations:
        raise MeasureError(f"{path.name} has no detailed routing iteration")
    if pending is not None:
        raise MeasureError(f"{path.name}: iteration {pending} has no violation count")
    return iterations, notes


@dataclass
class Area:
    """Area figures of a block, in um2."""
    core: float
    array: float
    per_bit: float
    core_per_bit: float


def areas(counts, array_masters, bits=BITS):
    """array_masters are the storage, read and word driver cells."""
    array = sum(counts.area(master) for master in array_masters)
    if array <= 0:
        raise MeasureError(f"none of {' '.join(array_masters)} is in the block")
    return Area(core=counts.core_area, array=array, per_bit=array / bits,
                core_per_bit=counts.core_area / bits)
