# ----------------------------------------------------------------------------
# measure.py: counts, areas, routing and timing figures of a block
# ----------------------------------------------------------------------------

import json
import math
import os
import re
import subprocess
from dataclasses import dataclass, field
from pathlib import Path

from .flow import BLOCK
from .sources import PHASE

BITS = 32
TIMEOUT = 300

MASTER = re.compile(r"master (\S+) (\d+) (\d+\.\d+) (\d+\.\d+)")
BOX = re.compile(r"(core|die) (-?\d+\.\d+) (-?\d+\.\d+) (-?\d+\.\d+) (-?\d+\.\d+)")
ITERATION = re.compile(r"\[INFO DRT-0195\] Start (\S+) (?:optimization|guides tiles|stubborn tiles) iteration\.")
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


def named_masters(path):
    """Instances named u_* in a Verilog netlist, counted by master."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"no {path}")
    text = path.read_text()
    if not re.search(r"^\s*endmodule\b", text, re.M):
        raise MeasureError(f"{path.name} ends before endmodule")
    found = {}
    for master in re.findall(r"^\s*(\S+)\s+u_\S+\s*\(", text, re.M):
        found[master] = found.get(master, 0) + 1
    if not found:
        raise MeasureError(f"{path.name} has no named instance")
    return found


def differing(netlist, source):
    """Masters whose named instances differ in number between a routed
    netlist and its source, as lines naming both counts."""
    routed, written = named_masters(netlist), named_masters(source)
    return [f"{Path(netlist).name} holds {routed.get(master, 0)} {master} where "
            f"{Path(source).name} holds {written.get(master, 0)}"
            for master in sorted(set(routed) | set(written))
            if routed.get(master, 0) != written.get(master, 0)]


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


# ----------------------------------------------------------------------------
# OpenSTA report of sta.tcl
# ----------------------------------------------------------------------------

MERGE = "rf_rmerge4_1"
KEEPER = "rf_pchg_keep_2"
BIT = "rf_bit_wl_1"
GATE = PHASE
KINDS = ("setup", "hold")
MERGE_PINS = ("N", "E", "W", "S", "M", "U", "PCHB", "EVALB")
# pins with a setup and hold check to PCHB, pins timed by paths through them
ENDPOINTS = ("N", "E", "W", "S", "M")
THROUGH = ("N", "E", "W", "S", "M", "U", "EVALB")

NUMBER = r"-?INF|-?\d+\.\d+"
SECTION = re.compile(r"section (clocks|unconstrained|bits|gates|gating|pulse|arc|parasitics|"
                     r"instance \S+|pin \S+)")
CLOCK = re.compile(r"(\S+)\s+(\d+\.\d+)\s+(-?\d+\.\d+)\s+(-?\d+\.\d+)")
CLOCK_HEAD = re.compile(r"Clock\s+Period\s+Waveform")
UNCONSTRAINED = re.compile(r"Warning: There (?:is|are) (\d+) unconstrained endpoints?\.")
CONSTANT = re.compile(r"(\w+) ([01X])")
GROUP = re.compile(r"(min_delay/hold|max_delay/setup) group (\S+|gated clock)")
GATED = "gated clock"
INSTANCE = re.compile(r"[^\s/]+")
ENDPOINT_ROW = re.compile(rf"(\S+) \((\S+)\)\s+({NUMBER})\s+({NUMBER})\s+({NUMBER}) "
                          r"\((MET|VIOLATED)\)")
PULSE_ROW = re.compile(rf"(\S+) \((low|high)\)\s+({NUMBER})\s+({NUMBER})\s+({NUMBER}) "
                       r"\((MET|VIOLATED)\)")
TABLE_HEAD = re.compile(r"(Required\s+Actual|(Endpoint|Pin)\s+(Delay|Width)\s+(Delay|Width)\s+"
                        r"Slack|-+)")
PATH_FIELD = re.compile(r"(Startpoint|Endpoint|Path Group|Path Type): (.+)")
PATH_HEAD = re.compile(r"Cap\s+Slew\s+Delay\s+Time\s+Description")
# a line of a path: up to four figures, then what they belong to
PATH_ROW = re.compile(r"((?:-?\d+\.\d+\s+){1,4})(.*)")
PIN_ROW = re.compile(r"([v^]) (\S+) \((\S+)\)")
FOUND = re.compile(r"Found (\d+) (unannotated|partially unannotated) drivers\.")
LOADS = re.compile(r"loads (\S+) (-?\d+)")


def number(text):
    if text.endswith("INF"):
        return -math.inf if text.startswith("-") else math.inf
    return float(text)


@dataclass
class Check:
    """One row of a report_checks -format end table."""
    kind: str
    group: str
    endpoint: str
    required: float
    actual: float
    slack: float
    violated: bool


@dataclass
class Pulse:
    pin: str
    sense: str
    required: float
    actual: float
    slack: float
    violated: bool


@dataclass
class Arc:
    """The precharge path: rf_pchg_keep_2 PCHB falling to Y, then the setup
    of a merge input."""
    keeper: str
    endpoint: str
    clock_transition: float
    load: float
    delay: float
    output_transition: float
    setup: float
    slack: float


@dataclass
class Timing:
    clocks: dict
    unconstrained: list
    constants: dict
    paths: dict
    pulses: list
    arc: Arc
    bits: list = field(default_factory=list)
    data: dict = field(default_factory=dict)
    gating: list = field(default_factory=list)
    gates: list = field(default_factory=list)
    reads: dict = field(default_factory=dict)
    unannotated: list = field(default_factory=list)

    def instances(self):
        return sorted({pin.rsplit("/", 1)[0] for pin in self.constants})

    def low(self, clock):
        """Low time of a clock from its waveform."""
        period, rise, fall = self.clocks[clock]
        return period - (fall - rise)

    def high(self, clock):
        """High time of a clock from its waveform."""
        period, rise, fall = self.clocks[clock]
        return fall - rise

    def checks(self, kind):
        """The checks of one kind that end at a merge input."""
        return ends(self.paths, kind)

    def data_checks(self, kind):
        """The checks of one kind that end at a D pin of a bit."""
        return ends(self.data, kind)

    def gating_checks(self, kind):
        return [check for check in self.gating if check.kind == kind]

    def read_checks(self, kind):
        """The checks of one kind that end at B of a read select gate."""
        return ends(self.reads, kind)

    def tied(self):
        return sorted(pin for pin, value in self.constants.items() if value != "X")

    def open_pins(self):
        """Merge pins that no check or path constrains, neither tied."""
        found = []
        for pin, value in sorted(self.constants.items()):
            name = pin.rsplit("/", 1)[1]
            if value != "X":
                continue
            if pin in self.unconstrained:
                found.append(pin)
            elif name in ENDPOINTS:
                kinds = {check.kind for check in self.paths[pin]
                         if check.endpoint == pin and math.isfinite(check.slack)}
                if kinds != {"setup", "hold"}:
                    found.append(pin)
            elif name == "PCHB":
                if not any(pulse.pin == pin and pulse.required > 0 and
                           math.isfinite(pulse.slack) for pulse in self.pulses):
                    found.append(pin)
            elif not any(math.isfinite(check.slack) for check in self.paths[pin]):
                found.append(pin)
        return found

    def open_data(self):
        """D pins of the bits without both a setup and a hold check."""
        return unchecked(self.data, self.unconstrained)

    def open_reads(self):
        """B pins of the read select gates without both a setup and a hold
        check."""
        return unchecked(self.reads, self.unconstrained)

    def misses(self, kinds=KINDS):
        """Checks of the kinds at the merge inputs, the D pins, the read
        selects and the decoder's gating, and PCHB pulse widths, with
        negative slack, worst first."""
        late = [(check.slack, f"{check.kind} at {check.endpoint}")
                for kind in kinds
                for check in self.checks(kind) + self.data_checks(kind)
                if check.violated]
        late += [(check.slack, f"read select {check.kind} at {check.endpoint}")
                 for kind in kinds for check in self.read_checks(kind) if check.violated]
        late += [(check.slack, f"clock gating {check.kind} at {check.endpoint}")
                 for kind in kinds for check in self.gating_checks(kind) if check.violated]
        late += [(pulse.slack, f"PCHB {pulse.sense} pulse width at {pulse.pin}")
                 for pulse in self.pulses if pulse.violated]
        return [f"{what} misses by {-slack:.3f} ns" for slack, what in sorted(late)]


def unchecked(paths, unconstrained):
    """The pins of paths that lack a setup or a hold check ending at them, or
    that check_setup lists as unconstrained."""
    found = []
    for pin, checks in sorted(paths.items()):
        kinds = {check.kind for check in checks
                 if check.endpoint == pin and math.isfinite(check.slack)}
        if pin in unconstrained or kinds != set(KINDS):
            found.append(pin)
    return found


def ends(paths, kind):
    """The clocked checks of one kind that end at the pin they were reported
    through."""
    return [check for pin, checks in paths.items() for check in checks
            if check.kind == kind and check.endpoint == pin and check.group != "unconstrained"]


def verdict(slack, said, line):
    """Whether a row is violated; its slack's sign and verdict must agree."""
    violated = said == "VIOLATED"
    if slack.startswith("-") != violated:
        raise MeasureError(f"slack and verdict disagree: {line}")
    return violated


def worst(rows):
    """The row of least slack, or None."""
    return min(rows, key=lambda row: row.slack, default=None)


def sections(text):
    """The report's lines by section; MeasureError without the end line."""
    found, current, ended = {}, None, False
    for line in text.splitlines():
        line = line.rstrip()
        if ended and line.strip():
            raise MeasureError(f"line after end: {line}")
        match = SECTION.fullmatch(line)
        if match:
            current = match.group(1)
            if current in found:
                raise MeasureError(f"section {current} given twice")
            found[current] = []
        elif line == "end":
            ended = True
        elif current is not None:
            if line.strip():
                found[current].append(line.strip())
        elif line.strip() and not line.startswith("Warning"):
            raise MeasureError(f"line before the first section: {line}")
    if not ended:
        raise MeasureError("the timing report ended early: no end line")
    for name in ("clocks", "unconstrained", "bits", "gates", "gating", "pulse", "arc",
                 "parasitics"):
        if name not in found:
            raise MeasureError(f"the timing report has no {name} section")
    return found


def parse_clocks(lines):
    clocks = {}
    for line in lines:
        if CLOCK_HEAD.fullmatch(line) or re.fullmatch(r"-+", line):
            continue
        match = CLOCK.fullmatch(line)
        if not match:
            raise MeasureError(f"unparsed clock line: {line}")
        clocks[match.group(1)] = tuple(float(value) for value in match.groups()[1:])
    for name in ("pchb", "evalb"):
        if name not in clocks:
            raise MeasureError(f"no clock {name}")
    return clocks


def parse_unconstrained(lines):
    if not lines:
        return []
    match = UNCONSTRAINED.fullmatch(lines[0])
    if not match:
        raise MeasureError(f"unparsed unconstrained endpoint line: {lines[0]}")
    pins = lines[1:]
    if len(pins) != int(match.group(1)) or any(" " in pin for pin in pins):
        raise MeasureError(f"{match.group(1)} unconstrained endpoints announced, "
                           f"{len(pins)} listed")
    return pins


def parse_constants(instance, lines):
    values = {}
    for line in lines:
        match = CONSTANT.fullmatch(line)
        if not match:
            raise MeasureError(f"unparsed constant of {instance}: {line}")
        values[f"{instance}/{match.group(1)}"] = match.group(2)
    absent = [pin for pin in MERGE_PINS if f"{instance}/{pin}" not in values]
    if absent:
        raise MeasureError(f"no value of {instance} pins {' '.join(absent)}")
    return {pin: value for pin, value in values.items()
            if pin.rsplit("/", 1)[1] in MERGE_PINS}


def parse_ends(pin, lines):
    """Rows of report_checks -format end through one pin."""
    if lines == ["No paths found."]:
        return []
    checks, kind, group = [], None, None
    for line in lines:
        match = GROUP.fullmatch(line)
        if match:
            kind = "hold" if match.group(1).startswith("min") else "setup"
            group, taken = match.group(2), False
            continue
        if TABLE_HEAD.fullmatch(line):
            continue
        match = ENDPOINT_ROW.fullmatch(line)
        if match and kind is not None and not taken:
            required, actual, slack = (number(value) for value in match.group(3, 4, 5))
            violated = verdict(match.group(5), match.group(6), line)
            checks.append(Check(kind, group, match.group(1), required, actual, slack, violated))
            taken = True
            continue
        raise MeasureError(f"unparsed line through {pin}: {line}")
    if not checks:
        raise MeasureError(f"no check through {pin}")
    return checks


def parse_instances(lines, master):
    for line in lines:
        if not INSTANCE.fullmatch(line):
            raise MeasureError(f"unparsed {master} line: {line}")
    if len(set(lines)) != len(lines):
        raise MeasureError(f"a {master} listed twice")
    if not lines:
        raise MeasureError(f"the timing report has no {master}")
    return list(lines)


def parse_bits(lines):
    return parse_instances(lines, BIT)


def parse_parasitics(lines):
    """Driver pins that the SPEF leaves unannotated while their net has a
    load. report_parasitic_annotation lists each driver after its count, and
    sta.tcl then gives the loads of each."""
    listed, loads, counts = [], {}, {}
    expected = None
    for line in lines:
        match = FOUND.fullmatch(line)
        if match:
            if expected:
                raise MeasureError(f"{expected[0]} drivers announced before {line}, "
                                   f"{len(listed) - expected[1]} listed")
            if match.group(2) in counts:
                raise MeasureError(f"unannotated drivers counted twice: {line}")
            counts[match.group(2)] = int(match.group(1))
            expected = (int(match.group(1)), len(listed)) if int(match.group(1)) else None
            continue
        match = LOADS.fullmatch(line)
        if match:
            if expected:
                raise MeasureError(f"{expected[0]} unannotated drivers announced, "
                                   f"{len(listed) - expected[1]} listed")
            if match.group(1) not in listed or match.group(1) in loads:
                raise MeasureError(f"loads of a driver not listed once: {line}")
            loads[match.group(1)] = int(match.group(2))
            continue
        if expected is None or " " in line:
            raise MeasureError(f"unparsed parasitics line: {line}")
        listed.append(line)
        if len(listed) - expected[1] == expected[0]:
            expected = None
    if set(counts) != {"unannotated", "partially unannotated"} or expected:
        raise MeasureError("the parasitics section is incomplete")
    absent = [pin for pin in listed if pin not in loads]
    if absent:
        raise MeasureError(f"no loads given for {absent[0]}")
    return [pin for pin in listed if loads[pin] != 0]


def parse_gating(lines):
    """Rows of the clock gating checks, setup and hold."""
    if lines == ["No paths found."]:
        return []
    checks, kind = [], None
    for line in lines:
        match = GROUP.fullmatch(line)
        if match:
            if match.group(2) != GATED:
                raise MeasureError(f"a path from waddr in group {match.group(2)}")
            kind = "hold" if match.group(1).startswith("min") else "setup"
            continue
        if TABLE_HEAD.fullmatch(line):
            continue
        match = ENDPOINT_ROW.fullmatch(line)
        if match and kind is not None:
            required, actual, slack = (number(value) for value in match.group(3, 4, 5))
            violated = verdict(match.group(5), match.group(6), line)
            checks.append(Check(kind, GATED, match.group(1), required, actual, slack, violated))
            continue
        raise MeasureError(f"unparsed clock gating line: {line}")
    return checks


def parse_pulses(lines):
    pulses = []
    for line in lines:
        if TABLE_HEAD.fullmatch(line):
            continue
        match = PULSE_ROW.fullmatch(line)
        if not match:
            raise MeasureError(f"unparsed pulse width line: {line}")
        required, actual, slack = (number(value) for value in match.group(3, 4, 5))
        violated = verdict(match.group(5), match.group(6), line)
        pulses.append(Pulse(match.group(1), match.group(2), required, actual, slack, violated))
    return pulses


def parse_arc(lines):
    """The rf_pchg_keep_2 to rf_rmerge4_1 path of report_checks -format full
    with the slew and cap fields."""
    fields, rows = {}, []
    for line in lines:
        match = PATH_FIELD.fullmatch(line)
        if match:
            fields[match.group(1)] = match.group(2)
            continue
        if PATH_HEAD.fullmatch(line) or re.fullmatch(r"-+", line):
            continue
        match = PATH_ROW.fullmatch(line)
        if not match:
            raise MeasureError(f"unparsed path line: {line}")
        rows.append(([float(value) for value in match.group(1).split()], match.group(2)))
    if "Startpoint" not in fields:
        raise MeasureError("the arc section has no path")
    keeper = fields["Startpoint"].split()[0]
    pins = {}
    for values, what in rows:
        match = PIN_ROW.fullmatch(what)
        if match:
            pins.setdefault((match.group(2), match.group(3)), values)
    clock = pins.get((f"{keeper}/PCHB", KEEPER))
    output = pins.get((f"{keeper}/Y", KEEPER))
    ends = [pin for pin, cell in pins if cell == MERGE]
    setup = [values for values, what in rows if what == "library setup time"]
    slack = [values for values, what in rows if re.fullmatch(r"slack \((MET|VIOLATED)\)", what)]
    if clock is None or output is None or len(output) != 4:
        raise MeasureError(f"the arc section has no {KEEPER} PCHB to Y arc")
    if len(ends) != 2 or not ends[1].endswith("/PCHB") or len(setup) != 1 or len(slack) != 1:
        raise MeasureError(f"the arc section has no setup check at {MERGE}")
    return Arc(keeper=keeper, endpoint=ends[0], clock_transition=clock[-3], load=output[0],
               delay=output[2], output_transition=output[1], setup=-setup[0][-2],
               slack=slack[0][-1])


def pin_checks(found, instances, name):
    """The checks through one pin of each instance, from its own section."""
    checks = {}
    for instance in instances:
        pin = f"{instance}/{name}"
        if f"pin {pin}" not in found:
            raise MeasureError(f"the timing report has no section for {pin}")
        checks[pin] = parse_ends(pin, found[f"pin {pin}"])
    return checks


def parse_timing(text):
    """Timing figures of sta.tcl's report; MeasureError on anything else."""
    found = sections(text)
    constants, paths = {}, {}
    instances = sorted(name.split()[1] for name in found if name.startswith("instance "))
    if not instances:
        raise MeasureError(f"the timing report has no {MERGE}")
    for instance in instances:
        constants.update(parse_constants(instance, found[f"instance {instance}"]))
        for name in THROUGH:
            pin = f"{instance}/{name}"
            if f"pin {pin}" not in found:
                raise MeasureError(f"the timing report has no section for {pin}")
            paths[pin] = parse_ends(pin, found[f"pin {pin}"])
    bits = parse_bits(found["bits"])
    data = pin_checks(found, bits, "D")
    gates = parse_instances(found["gates"], GATE)
    reads = pin_checks(found, gates, "B")
    extra = [name for name in found
             if name.startswith("pin ") and name[4:] not in paths and name[4:] not in data
             and name[4:] not in reads]
    if extra:
        raise MeasureError(f"a section for a pin of no {MERGE}, {BIT} or {GATE}: {extra[0]}")
    return Timing(clocks=parse_clocks(found["clocks"]),
                  unconstrained=parse_unconstrained(found["unconstrained"]),
                  constants=constants, paths=paths, pulses=parse_pulses(found["pulse"]),
                  arc=parse_arc(found["arc"]), bits=bits, data=data,
                  gating=parse_gating(found["gating"]), gates=gates, reads=reads,
                  unannotated=parse_parasitics(found["parasitics"]))


def sta(netlist, spef, liberties, sdc, out):
    """OpenSTA on a routed rf8x4 with its parasitics; its standard output is
    kept in out."""
    if spef is None or not Path(spef).is_file():
        raise MeasureError(f"no parasitics: {spef or 'no SPEF given'}")
    environment = dict(os.environ, NETLIST=str(netlist), SPEF=str(spef or ""),
                       LIBERTY=" ".join(str(path) for path in liberties), SDC=str(sdc))
    try:
        run = subprocess.run(["sta", "-no_init", "-no_splash", "-exit", str(BLOCK / "sta.tcl")],
                             env=environment, capture_output=True, text=True,
                             timeout=TIMEOUT, stdin=subprocess.DEVNULL)
    except FileNotFoundError:
        raise MeasureError("sta is not on PATH")
    Path(out).write_text(run.stdout)
    if run.returncode != 0:
        said = [line for line in (run.stdout + run.stderr).splitlines() if line.strip()]
        raise MeasureError(f"sta exited {run.returncode} on {netlist}: "
                           f"{said[-1] if said else 'no message'}, see {out}")
    return parse_timing(run.stdout)
