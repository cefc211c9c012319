# ----------------------------------------------------------------------------
# families.py: what is measured on each cell family
# ----------------------------------------------------------------------------

import re
from pathlib import Path

from .bench import MIDDLE, QUICK, SLEW_LOWER, SLEW_UPPER, Edge, Trial, crossing, ramp
from .model import Arc, Cell, Pin, Table

NS, PF = 1e-9, 1e-12

# grids: 5 input transitions by 5 loads, and 3 by 3 for constraints
TRANSITIONS = [0.01 * NS, 0.04 * NS, 0.15 * NS, 0.5 * NS, 1.5 * NS]
LOADS = [0.0005 * PF, 0.002 * PF, 0.006 * PF, 0.016 * PF, 0.04 * PF]
BUFFER_LOADS = [0.001 * PF, 0.005 * PF, 0.02 * PF, 0.06 * PF, 0.15 * PF]
CONSTRAINT_TRANSITIONS = [0.01 * NS, 0.3 * NS, 1.5 * NS]

DELAY = ("input_net_transition", "total_output_net_capacitance")
ENERGY = ("input_transition_time", "total_output_net_capacitance")
INPUT_ENERGY = ("input_transition_time",)
CONSTRAINT = ("related_pin_transition", "constrained_pin_transition")
DISABLE = ("input_net_transition",)

# light load for capacitance runs, as sign-off's
LIGHT = 0.002 * PF

# the precharge benches' edge: a straight 0.09875 ns ramp, and Y's load
BENCH_SLEW = 0.09875 * NS * (SLEW_UPPER - SLEW_LOWER)
BENCH_LOAD = 0.0041 * PF

# a constraint holds while the data-to-output delay grows by no more than this
PUSH_OUT = 1.10
# and while an output that should stand moves by no more than this share of VDD
GLITCH = 0.08

SUPPLIES = {"VPWR": "vpwr", "VPB": "vpwr", "VGND": "vgnd", "VNB": "vgnd"}

# Copies other than the main one take VDD from a source of their own, so the
# main copy's supply current is its leakage alone.
AUXILIARY = {"VPWR": "avpwr", "VPB": "avpwr", "VGND": "vgnd", "VNB": "vgnd"}

# time a state is held before its supply current is read, long enough for
# nodes that a pfet pulls toward ground to come to rest
SETTLE = 10e-6


class CharacterisationError(Exception):
    """A measurement that cannot be made or read."""


def ports_of(netlist_text, cell):
    found = re.search(rf"^\.subckt\s+{re.escape(cell)}\s+(.*)$", netlist_text, re.M | re.I)
    if found is None:
        raise CharacterisationError(f"the netlist has no subckt {cell}")
    return found.group(1).split()


def steps_for(load):
    """Time for one vector to settle, and for the measured edge's output."""
    return 2 * NS + 1e5 * load, 3 * NS + 3e5 * load


def slowest(states):
    """The index of the state with the longest delay; states are (delay,
    slew) pairs."""
    if not states:
        raise CharacterisationError("no side state was measured")
    return max(range(len(states)), key=lambda k: states[k][0])


class Family:
    """A cell's circuit copies, its pins and the steps that measure them."""

    loads = LOADS

    def __init__(self, cell, corner, netlists, area):
        self.cell, self.corner, self.area = cell, corner, area
        self.vdd = corner.vdd
        self.netlists = netlists
        self.text = Path(netlists[cell]).read_text()
        self.ports = ports_of(self.text, cell)

    # circuit

    def nodes(self, prefix=""):
        supplies = AUXILIARY if prefix else SUPPLIES
        return [supplies.get(port, prefix + port.lower()) for port in self.ports]

    def instance(self, name, prefix=""):
        return f"{name} {' '.join(self.nodes(prefix))} {self.cell}"

    def includes(self):
        return [f".include {Path(path).resolve()}" for path in self.netlists.values()]

    # trials

    def sequence(self, name, path, moved, slew, load, load_name, pull=None):
        """A trial that walks the path of vectors, then makes the moved
        change at the slew; (trial, time of the measured edge)."""
        step, settle = steps_for(load)
        edges = []
        for count, vector in enumerate(path[1:], 1):
            edges += [Edge(pin, count * step, level) for pin, level in vector.items()]
        at = len(path) * step + ramp(slew)
        edges += [Edge(pin, at, level, slew) for pin, level in moved.items()]
        if pull:
            edges.append(Edge(pull, at - ramp(slew) / 2 - 0.3 * NS, 0))
        loads = {load_name: load} if load_name else {}
        trial = Trial(name, dict(path[0]), edges, loads, stop=at + ramp(slew) + settle, watch=at - ramp(slew))
        return trial, at

    def edge_measures(self, name, node, rising, after):
        return [crossing(f"{name}_m", node, MIDDLE * self.vdd, rising, after),
                crossing(f"{name}_l", node, SLEW_LOWER * self.vdd, rising, after),
                crossing(f"{name}_u", node, SLEW_UPPER * self.vdd, rising, after)]

    def energy_measures(self, name, trial):
        """The main copy's supply charge over the watched time, and its
        current as that time starts, which stands for the leakage."""
        return [f"meas tran {name}_e integ i(vvpwr) from={trial.watch:.6e} to={trial.stop - 1e-12:.6e}",
                f"meas tran {name}_k find i(vvpwr) at={trial.watch:.6e}"]

    def energy(self, figures, name, trial):
        """Supply energy over the watched time, less the leakage's."""
        drawn = -figure(figures, f"{name}_e") * self.vdd
        standing = -figure(figures, f"{name}_k") * self.vdd * (trial.stop - 1e-12 - trial.watch)
        return drawn - standing

    def delay_tables(self, tag, states, moved, node, rising, load_name, pull=None,
                     slews=None, loads=None, power=False, power_state=None):
        """Generator: the delay and slew tables of one output edge, the
        slowest side state at each point. With power, the internal energy
        too: the supply's, less the load's C V2 on a rise, taken in the
        slowest state or in power_state where given."""
        slews = slews or TRANSITIONS
        loads = loads or self.loads
        trials, marks = [], {}
        for k, path in enumerate(states):
            for i, slew in enumerate(slews):
                for j, load in enumerate(loads):
                    name = f"{tag}_{k}_{i}_{j}"
                    trial, at = self.sequence(name, path, moved, slew, load, load_name, pull)
                    trial.measures = self.edge_measures(name, node, rising, at - ramp(slew) / 2)
                    if power:
                        trial.measures += self.energy_measures(name, trial)
                    trials.append(trial)
                    marks[k, i, j] = (name, at, trial)
        figures = yield trials
        delays, transitions, energies = [], [], []
        for i in range(len(slews)):
            delays.append([])
            transitions.append([])
            energies.append([])
            for j in range(len(loads)):
                states_here = []
                for k in range(len(states)):
                    name, at, _ = marks[k, i, j]
                    states_here.append(edge_figures(figures, name, at))
                chosen = slowest(states_here)
                delays[-1].append(states_here[chosen][0])
                transitions[-1].append(states_here[chosen][1])
                if power:
                    name, _, trial = marks[chosen if power_state is None else power_state, i, j]
                    energies[-1].append(self.energy(figures, name, trial) - rising * loads[j] * self.vdd ** 2)
        way = "rise" if rising else "fall"
        found = {f"cell_{way}": Table(DELAY, slews, loads, delays),
                 f"{way}_transition": Table(DELAY, slews, loads, transitions)}
        if power:
            found[f"{way}_power"] = Table(ENERGY, slews, loads, energies)
        return found

    def pin_power(self, tag, rise_path, rise_moved, fall_path, fall_moved, load_name):
        """Generator: 1-D rise and fall energy of an input pin whose edges
        leave every output standing, from the supply, less its leakage."""
        found = {}
        for way, path, moved in (("rise", rise_path, rise_moved), ("fall", fall_path, fall_moved)):
            trials = []
            for i, slew in enumerate(TRANSITIONS):
                trial, _ = self.sequence(f"{tag}{way[0]}_{i}", path, moved, slew, LIGHT, load_name)
                trial.measures = self.energy_measures(trial.name, trial)
                trials.append(trial)
            figures = yield trials
            found[f"{way}_power"] = Table(INPUT_ENERGY, TRANSITIONS, None,
                                          [self.energy(figures, trial.name, trial) for trial in trials])
        return found

    def charge(self, tag, path, moved, sources, load_name, extra=None):
        """Generator: {source: capacitance} from the charge each source gives
        over one edge at the quick slew and a light load."""
        trial, at = self.sequence(tag, path, moved, QUICK, LIGHT, load_name)
        begin, end = at - ramp(QUICK), at + ramp(QUICK) + 1 * NS
        trial.watch = begin - 0.1 * NS
        trial.measures = [f"let {tag}_wave = {extra}"] if extra else []
        trial.measures += [f"meas tran {tag}_{source} integ {f'{tag}_wave' if extra else f'i(v{source})'} "
                           f"from={begin:.6e} to={end:.6e}" for source in sources]
        figures = yield [trial]
        return {source: abs(figure(figures, f"{tag}_{source}")) / self.vdd for source in sources}

    def capacitance(self, source, rise_path, rise_moved, fall_path, fall_moved, load_name):
        """Generator: (rise, fall) capacitance of an input pin."""
        rise = yield from self.charge(f"cr_{source}", rise_path, rise_moved, [source], load_name)
        fall = yield from self.charge(f"cf_{source}", fall_path, fall_moved, [source], load_name)
        return rise[source], fall[source]

    def leakage(self, paths, load_name):
        """Generator: the mean of the main copy's supply power over the
        states at the ends of the paths, each held for SETTLE."""
        trials = []
        for k, path in enumerate(paths):
            trial, _ = self.sequence(f"lk{k}", path, {}, QUICK, LIGHT, load_name)
            end = trial.stop + SETTLE
            trial.stop, trial.watch = end, end - 200 * NS
            trial.measures = [f"meas tran lk{k}_i avg i(vvpwr) from={end - 100 * NS:.6e} to={end - 1 * NS:.6e}"]
            trials.append(trial)
        figures = yield trials
        watts = [-figure(figures, f"lk{k}_i") * self.vdd for k in range(len(paths))]
        if min(watts) <= 0:
            raise CharacterisationError(f"{self.cell}: the supply gives no current in a held state")
        return sum(watts) / len(watts)

    def restore(self, tag, path, moved, slew, node, load, load_name):
        """Generator: time from the moved edge at 50% to node at 90% of VDD."""
        trial, at = self.sequence(tag, path, moved, slew, load, load_name)
        trial.measures = [crossing(f"{tag}_r", node, 0.9 * self.vdd, True, at - ramp(slew) / 2)]
        figures = yield [trial]
        return figure(figures, f"{tag}_r") - at


def figure(figures, name):
    if name not in figures:
        raise CharacterisationError(f"ngspice gave no {name}")
    return figures[name]


def edge_figures(figures, name, at):
    """(delay, slew) of one measured edge."""
    middle, lower, upper = (figure(figures, f"{name}_{mark}") for mark in "mlu")
    delay, transition = middle - at, abs(upper - lower)
    if transition <= 0:
        raise CharacterisationError(f"{name}: the output's edge has no length")
    return delay, transition


# ----------------------------------------------------------------------------
# rf_wlbuf
# ----------------------------------------------------------------------------

class WordlineBuffer(Family):
    loads = BUFFER_LOADS

    def circuit(self):
        return self.includes() + [self.instance("xmain")], {"a": 0}, {"x": LIGHT}

    def steps(self):
        rise = yield from self.delay_tables("ar", [[{"a": 0}]], {"a": 1}, "x", True, "x", power=True)
        fall = yield from self.delay_tables("af", [[{"a": 1}]], {"a": 0}, "x", False, "x", power=True)
        capacitance = yield from self.capacitance("a", [{"a": 0}], {"a": 1}, [{"a": 1}], {"a": 0}, "x")
        a = Pin("A", "input", rise_capacitance=capacitance[0], fall_capacitance=capacitance[1])
        x = Pin("X", "output", function="A", max_capacitance=self.loads[-1])
        leakage = yield from self.leakage([[{"a": 0}], [{"a": 1}]], "x")
        return Cell(self.cell, self.area, [a, x], [Arc("X", "A", "combinational", "positive_unate", rise | fall)],
                    leakage=leakage)


# ----------------------------------------------------------------------------
# rf_rdpd
# ----------------------------------------------------------------------------

class ReadPulldown(Family):
    """The off copy keeps A and RWL low and drives RBL, for its capacitance.
    The line copy sits on a bitline as in the precharge bench, sixteen
    rf_rdpd_1 and 4 fF of wiring held by rf_pchg_keep_2, so that its release
    is the bitline's rise through the precharger."""

    words = 16
    wiring = 4e-15

    def circuit(self):
        lines = self.includes() + [self.instance("xmain"), self.instance("xoff", "o"), self.instance("xline", "l"),
                                   ".model pullup sw vt={} vh=0 ron=100 roff=1e13".format(self.vdd / 2),
                                   "Spull rbl avpwr pull 0 pullup",
                                   "xkeep lpchb vgnd vgnd avpwr avpwr lrbl ly rf_pchg_keep_2",
                                   f"Cwire lrbl 0 {self.wiring:.3e}"]
        lines += [f"xidle{k} avpwr vgnd vgnd vgnd avpwr avpwr lrbl {self.cell}" for k in range(1, self.words)]
        sources = {"a": 0, "rwl": 0, "pull": 0, "oa": 0, "orwl": 0, "orbl": 0, "la": 0, "lrwl": 0, "lpchb": 1}
        return lines, sources, {"rbl": LIGHT, "ly": BENCH_LOAD}

    def release(self, tag, pin, other):
        """Generator: 1-D tables of the bitline's rise after the pin falls,
        with the precharger already fighting the pull-down, from the pin at
        50% to RBL at 50%. The fight holds RBL near 20% of VDD, so its slew is
        twice its 50-80% rise, as a straight edge would give."""
        path = [{f"l{pin}": 0, f"l{other}": 1, "lpchb": 1}, {f"l{pin}": 1}, {"lpchb": 0}]
        trials, marks = [], {}
        for i, slew in enumerate(TRANSITIONS):
            name = f"{tag}_{i}"
            trial, at = self.sequence(name, path, {f"l{pin}": 0}, slew, BENCH_LOAD, "ly")
            after = at - ramp(slew) / 2
            trial.measures = [f"meas tran {name}_f find v(lrbl) at={after:.6e}",
                              crossing(f"{name}_m", "lrbl", MIDDLE * self.vdd, True, after),
                              crossing(f"{name}_u", "lrbl", SLEW_UPPER * self.vdd, True, after)]
            trials.append(trial)
            marks[i] = (name, at)
        figures = yield trials
        values, transitions = [], []
        for i in range(len(TRANSITIONS)):
            name, at = marks[i]
            if figure(figures, f"{name}_f") >= MIDDLE * self.vdd:
                raise CharacterisationError(f"{name}: RBL is not held low before the release")
            values.append(figure(figures, f"{name}_m") - at)
            transitions.append((figure(figures, f"{name}_u") - figure(figures, f"{name}_m"))
                               * (SLEW_UPPER - SLEW_LOWER) / (SLEW_UPPER - MIDDLE))
            if transitions[-1] <= 0:
                raise CharacterisationError(f"{name}: RBL's rise has no length")
        return {"cell_rise": Table(DISABLE, TRANSITIONS, None, values),
                "rise_transition": Table(DISABLE, TRANSITIONS, None, transitions)}

    def steps(self):
        arcs = []
        for pin, other in (("a", "rwl"), ("rwl", "a")):
            tables = yield from self.delay_tables(f"e{pin}", [[{pin: 0, other: 1, "pull": 1}]], {pin: 1},
                                                  "rbl", False, "rbl", pull="pull")
            arcs.append(Arc("RBL", pin.upper(), "three_state_enable", "positive_unate", tables))
        for pin, other in (("a", "rwl"), ("rwl", "a")):
            tables = yield from self.release(f"d{pin}", pin, other)
            arcs.append(Arc("RBL", pin.upper(), "three_state_disable", "negative_unate", tables,
                            note=f"RBL rising through rf_pchg_keep_2 with {self.words} rf_rdpd_1 and "
                                 f"{self.wiring * 1e15:g} fF"))
        pins = []
        for pin, other in (("a", "rwl"), ("rwl", "a")):
            capacitance = yield from self.capacitance(pin, [{pin: 0, other: 1, "pull": 1}], {pin: 1},
                                                      [{pin: 1, other: 1}], {pin: 0}, "rbl")
            pins.append(Pin(pin.upper(), "input", rise_capacitance=capacitance[0], fall_capacitance=capacitance[1]))
        rbl = yield from self.line_capacitance()
        pins.append(Pin("RBL", "inout", function="0", three_state="!(A & RWL)",
                        rise_capacitance=rbl[0], fall_capacitance=rbl[1], max_capacitance=self.loads[-1]))
        # No device of the cell sits on VPWR, so it states no leakage; its
        # drains leak from RBL, which the bitline hold bench holds to account.
        return Cell(self.cell, self.area, pins, arcs)

    def line_capacitance(self):
        """Generator: RBL's charge over swing with the pull-down off."""
        rise = yield from self.charge("cr_orbl", [{"orbl": 0}], {"orbl": 1}, ["orbl"], None)
        fall = yield from self.charge("cf_orbl", [{"orbl": 1}], {"orbl": 0}, ["orbl"], None)
        return rise["orbl"], fall["orbl"]


# ----------------------------------------------------------------------------
# rf_pchg_keep
# ----------------------------------------------------------------------------

class PrechargeKeeper(Family):
    """The main copy drives BL from a source, as a netlist around the cell
    would. The line copy carries BL as in the precharge bench: sixteen
    rf_rdpd_1 with A high, two of them read, and 4 fF of wiring."""

    words = 16
    wiring = 4e-15

    def keeper(self):
        """The extracted keeper device: a pfet with its gate on Y and a
        terminal on BL."""
        for line in self.text.splitlines():
            fields = line.split()
            if len(fields) >= 6 and fields[0].upper().startswith("X") and "pfet" in fields[5]:
                drain, gate, source = fields[1:4]
                if gate == "Y" and "BL" in (drain, source):
                    return f"@m.xmain.{fields[0].lower()}.m{fields[5].lower()}[id]"
        raise CharacterisationError(f"{self.cell}: no pfet with its gate on Y and a terminal on BL")

    def circuit(self):
        lines = self.includes() + [self.instance("xmain"), self.instance("xline", "l")]
        lines += [f"xword{k} avpwr {'lread' if k < 2 else 'vgnd'} vgnd vgnd avpwr avpwr lbl rf_rdpd_1"
                  for k in range(self.words)]
        lines.append(f"Cwire lbl 0 {self.wiring:.3e}")
        lines += [f"xload{k} avpwr vgnd vgnd vgnd avpwr avpwr cbl rf_rdpd_1" for k in range(self.words)]
        lines.append(f"Cload cbl 0 {self.wiring:.3e}")
        sources = {"pchb": 1, "bl": 1, "lpchb": 1, "lread": 0, "cbl": 0}
        return lines, sources, {"y": LIGHT, "ly": BENCH_LOAD}

    def saves(self):
        return [self.keeper()]

    def steps(self):
        states_rise = [[{"pchb": 1, "bl": 1}], [{"pchb": 0, "bl": 1}]]
        states_fall = [[{"pchb": 1, "bl": 0}], [{"pchb": 0, "bl": 0}]]
        # energy with PCHB high, where BL moves in use; with PCHB low the
        # precharger would fight the source that drives BL here
        rise = yield from self.delay_tables("br", states_rise, {"bl": 0}, "y", True, "y", power=True, power_state=0)
        fall = yield from self.delay_tables("bf", states_fall, {"bl": 1}, "y", False, "y", power=True, power_state=0)
        arcs = [Arc("Y", "BL", "combinational", "negative_unate", rise | fall)]

        discharged = [{"lpchb": 1, "lread": 0}, {"lread": 1}, {"lread": 0}]
        launch = yield from self.delay_tables("pf", [discharged], {"lpchb": 0}, "ly", False, "ly")
        arcs.append(Arc("Y", "PCHB", "falling_edge", None, launch,
                        note=f"BL discharged, with {self.words} rf_rdpd_1 and {self.wiring * 1e15:g} fF"))
        precharge = yield from self.restore("pw", discharged, {"lpchb": 0}, BENCH_SLEW, "lbl", BENCH_LOAD, "ly")

        pchb = yield from self.capacitance("pchb", [{"pchb": 0, "bl": 1}], {"pchb": 1},
                                           [{"pchb": 1, "bl": 1}], {"pchb": 0}, "y")
        bl = yield from self.line_capacitance()

        # The PCHB entries hold for the bitline they were measured on, so BL
        # takes no more than that bitline's charge over swing.
        rise = yield from self.charge("cr_cbl", [{"cbl": 0}], {"cbl": 1}, ["cbl"], None)
        fall = yield from self.charge("cf_cbl", [{"cbl": 1}], {"cbl": 0}, ["cbl"], None)
        line = (rise["cbl"] + fall["cbl"]) / 2
        pins = [Pin("PCHB", "input", rise_capacitance=pchb[0], fall_capacitance=pchb[1],
                    attributes={"min_pulse_width_low": precharge}),
                Pin("BL", "inout", rise_capacitance=bl[0], fall_capacitance=bl[1], max_capacitance=line),
                Pin("Y", "output", function="!BL", max_capacitance=self.loads[-1])]
        leakage = yield from self.leakage([[{"pchb": 1, "bl": 1}], [{"pchb": 0, "bl": 1}], [{"pchb": 1, "bl": 0}]], "y")
        return Cell(self.cell, self.area, pins, arcs, leakage=leakage)

    def line_capacitance(self):
        """Generator: BL's charge over swing with PCHB high, less the keeper's
        channel current, which a live keeper adds to the ramp's own."""
        less = f"i(vbl) - {self.keeper()}"
        rise = yield from self.charge("cr_bl", [{"pchb": 1, "bl": 0}], {"bl": 1}, ["bl"], "y", less)
        fall = yield from self.charge("cf_bl", [{"pchb": 1, "bl": 1}], {"bl": 0}, ["bl"], "y", less)
        return rise["bl"], fall["bl"]


# ----------------------------------------------------------------------------
# rf_rmerge4
# ----------------------------------------------------------------------------

class ReadMerge(Family):
    inputs = ["n", "e", "w", "s", "m"]

    def circuit(self):
        sources = {name: 0 for name in self.inputs} | {"u": 1, "pchb": 1, "evalb": 1}
        return self.includes() + [self.instance("xmain")], sources, {"y": LIGHT}

    def steps(self):
        arcs = []
        evaluate = [{"pchb": 0, "evalb": 1, "u": 1}, {"pchb": 1}, {"evalb": 0}]
        for pin in self.inputs:
            tables = yield from self.delay_tables(f"{pin}r", [evaluate], {pin: 1}, "y", True, "y", power=True)
            arcs.append(Arc("Y", pin.upper(), "combinational", "positive_unate", tables))

        discharged = [{"pchb": 0, "evalb": 1, "u": 1}, {"pchb": 1}, {"n": 1}]
        blocked = [{"pchb": 0, "evalb": 1, "u": 0}, {"pchb": 1}, {"n": 1}, {"evalb": 0}]
        rise = yield from self.delay_tables("ur", [blocked], {"u": 1}, "y", True, "y", power=True)
        fall = yield from self.delay_tables("uf", [discharged + [{"evalb": 0}]], {"u": 0}, "y", False, "y", power=True)
        arcs.append(Arc("Y", "U", "combinational", "positive_unate", rise | fall))
        rise = yield from self.delay_tables("er", [discharged], {"evalb": 0}, "y", True, "y", power=True)
        fall = yield from self.delay_tables("ef", [discharged + [{"evalb": 0}]], {"evalb": 1}, "y", False, "y",
                                            power=True)
        arcs.append(Arc("Y", "EVALB", "combinational", "negative_unate", rise | fall))

        spent = evaluate + [{"n": 1}, {"n": 0}, {"evalb": 1}]
        precharge = yield from self.restore("pw", spent, {"pchb": 0}, BENCH_SLEW, "xmain.x", BENCH_LOAD, "y")

        # N E W S M fall before PCHB rises by the time x takes to restore
        pins = []
        for pin in self.inputs:
            release = []
            for j, slew in enumerate(CONSTRAINT_TRANSITIONS):
                held = [{"pchb": 0, "evalb": 1, "u": 1, pin: 1}]
                release.append((yield from self.restore(f"{pin}s{j}", held, {pin: 0}, slew, "xmain.x", BENCH_LOAD, "y")))
            setup = Table(CONSTRAINT, CONSTRAINT_TRANSITIONS, CONSTRAINT_TRANSITIONS,
                          [list(release) for _ in CONSTRAINT_TRANSITIONS])
            arcs.append(Arc(pin.upper(), "PCHB", "setup_rising", None, {"fall_constraint": setup},
                            note="x restored to 90% of VDD"))
            arcs.append(Arc(pin.upper(), "PCHB", "hold_falling", None, {"fall_constraint": 0.0},
                            note="the monotonic input rule: falls only after PCHB falls"))
            rising = evaluate
            falling = evaluate + [{pin: 1}]
            capacitance = yield from self.capacitance(pin, rising, {pin: 1}, falling, {pin: 0}, "y")
            pins.append(Pin(pin.upper(), "input", rise_capacitance=capacitance[0], fall_capacitance=capacitance[1]))

        capacitance = yield from self.capacitance("u", blocked, {"u": 1}, discharged + [{"evalb": 0}], {"u": 0}, "y")
        pins.append(Pin("U", "input", rise_capacitance=capacitance[0], fall_capacitance=capacitance[1]))
        capacitance = yield from self.capacitance("pchb", [{"pchb": 0, "evalb": 1, "u": 1}], {"pchb": 1},
                                                  [{"pchb": 0, "evalb": 1, "u": 1}, {"pchb": 1}], {"pchb": 0}, "y")
        # PCHB's own energy is taken with x high. Recharging a discharged x
        # costs more, and that goes with the evaluation that spent it, on the
        # rise of Y from N E W S M, since that is when x is discharged.
        power = yield from self.pin_power("qp", evaluate[:1], {"pchb": 1}, evaluate[:2], {"pchb": 0}, "y")
        recharge = yield from self.pin_power("qr", evaluate[:1], {"pchb": 1}, spent, {"pchb": 0}, "y")
        extra = recharge["fall_power"].values[0] - power["fall_power"].values[0]
        if extra <= 0:
            raise CharacterisationError(f"{self.cell}: recharging x costs no energy")
        for arc in arcs:
            if arc.related.lower() in self.inputs and arc.kind == "combinational":
                table = arc.tables["rise_power"]
                table.values = [[value + extra for value in values] for values in table.values]
        pins.append(Pin("PCHB", "input", rise_capacitance=capacitance[0], fall_capacitance=capacitance[1],
                        attributes={"min_pulse_width_low": precharge}, power=[(None, power)]))
        capacitance = yield from self.capacitance("evalb", discharged + [{"evalb": 0}], {"evalb": 1},
                                                  discharged, {"evalb": 0}, "y")
        # with U high, EVALB also switches the Y stack's gate
        evaluating = yield from self.pin_power("qe", evaluate, {"evalb": 1}, evaluate[:2], {"evalb": 0}, "y")
        idle = [{"pchb": 0, "evalb": 1, "u": 0}, {"pchb": 1}]
        waiting = yield from self.pin_power("qi", idle + [{"evalb": 0}], {"evalb": 1}, idle, {"evalb": 0}, "y")
        pins.append(Pin("EVALB", "input", rise_capacitance=capacitance[0], fall_capacitance=capacitance[1],
                        power=[("U", evaluating), ("!U", waiting)]))
        pins.append(Pin("Y", "output", function="!EVALB & U & XD", max_capacitance=self.loads[-1]))
        held = [evaluate[:1], evaluate, discharged, discharged + [{"evalb": 0}]]
        leakage = yield from self.leakage(held, "y")
        return Cell(self.cell, self.area, pins, arcs, latch=("XD", "XDN", "!PCHB | N | E | W | S | M", "PCHB"),
                    leakage=leakage)


# ----------------------------------------------------------------------------
# rf_bit_wl
# ----------------------------------------------------------------------------

class WriteBit(Family):
    """A latch open while WL is high; the cell makes its own WLB."""

    def circuit(self):
        return self.includes() + [self.instance("xmain")], {"d": 0, "wl": 0}, {"q": LIGHT}

    def steps(self):
        open_ = {"wl": 1}
        close = {"wl": 0}
        rise = yield from self.delay_tables("dr", [[open_ | {"d": 0}]], {"d": 1}, "q", True, "q", power=True)
        fall = yield from self.delay_tables("df", [[open_ | {"d": 1}]], {"d": 0}, "q", False, "q", power=True)
        arcs = [Arc("Q", "D", "combinational", "positive_unate", rise | fall)]
        rise = yield from self.delay_tables("wr", [[open_ | {"d": 0}, close, {"d": 1}]], open_, "q", True, "q",
                                            power=True)
        fall = yield from self.delay_tables("wf", [[open_ | {"d": 1}, close, {"d": 0}]], open_, "q", False, "q",
                                            power=True)
        arcs.append(Arc("Q", "WL", "rising_edge", None, rise | fall))

        for kind in ("setup", "hold"):
            tables = {}
            for level in (1, 0):
                way = "rise" if level else "fall"
                tables[f"{way}_constraint"] = yield from self.constraint(kind, level)
            arcs.append(Arc("D", "WL", f"{kind}_falling", None, tables))

        d = yield from self.capacitance("d", [open_ | {"d": 0}], {"d": 1}, [open_ | {"d": 1}], {"d": 0}, "q")
        opening = yield from self.charge("cr_w", [open_ | {"d": 0}, close, {"d": 1}], open_, ["wl"], "q")
        closing = yield from self.charge("cf_w", [open_ | {"d": 0}], close, ["wl"], "q")
        # both with Q standing: D while the latch is shut, WL opening and
        # shutting on the value already held
        shut = [open_ | {"d": 0}, close]
        d_power = yield from self.pin_power("qd", shut, {"d": 1}, shut + [{"d": 1}], {"d": 0}, "q")
        wl_power = yield from self.pin_power("qw", shut, open_, shut[:1], close, "q")
        pins = [Pin("D", "input", rise_capacitance=d[0], fall_capacitance=d[1], power=[(None, d_power)]),
                Pin("WL", "input", rise_capacitance=opening["wl"], fall_capacitance=closing["wl"],
                    attributes={"clock": "true"}, power=[(None, wl_power)]),
                Pin("Q", "output", function="IQ", max_capacitance=self.loads[-1])]
        held = [[open_ | {"d": 0}, close], [open_ | {"d": 1}, close], [open_ | {"d": 1}, close, {"d": 0}],
                [open_ | {"d": 0}]]
        leakage = yield from self.leakage(held, "q")
        return Cell(self.cell, self.area, pins, arcs, latch=("IQ", "IQN", "WL", "D"), leakage=leakage)

    def race(self, name, kind, level, gap, related, constrained):
        """One trial: WL closes and D moves to level, gap apart at 50%.
        Setup gaps count from D to WL, hold gaps from WL to D. gap None
        leaves WL open."""
        load = LIGHT
        step, settle = steps_for(load)
        start = {"wl": 1, "d": 1 - level}
        base = step + ramp(max(related, constrained)) + 1.5 * NS
        if kind == "setup":
            moved, closed = base, None if gap is None else base + gap
        else:
            closed, moved = base, base + gap
        edges = [Edge("d", moved, level, constrained)]
        if closed is not None:
            edges.append(Edge("wl", closed, 0, related))
        stop = max(moved, closed or 0) + ramp(max(related, constrained)) + settle
        watch = min(moved, closed or moved) - ramp(max(related, constrained))
        trial = Trial(name, start, edges, {"q": load}, stop=stop, watch=watch)
        reference = moved - ramp(constrained) / 2
        trial.measures = [f"meas tran {name}_f find v(q) at={stop - 0.01 * (stop - watch):.6e}",
                          crossing(f"{name}_m", "q", MIDDLE * self.vdd, bool(level), reference),
                          f"meas tran {name}_x {'max' if level else 'min'} v(q) from={min(moved, closed or moved) - ramp(max(related, constrained)):.6e} to={stop:.6e}"]
        trial.optional = (f"{name}_m",)
        return trial, moved

    def judge(self, figures, name, kind, level, moved, nominal, far):
        """(whether the cell works at this gap, the figure that grows
        toward failure)."""
        final = figure(figures, f"{name}_f") / self.vdd
        if kind == "setup":
            stored = final > 0.9 if level else final < 0.1
            if not stored or f"{name}_m" not in figures:
                return False, float("inf")
            ratio = (figures[f"{name}_m"] - moved) / nominal
            return ratio <= PUSH_OUT, ratio
        kept = final < 0.1 if level else final > 0.9
        extreme = figure(figures, f"{name}_x") / self.vdd
        excursion = extreme if level else 1 - extreme
        return kept and excursion <= far + GLITCH, excursion

    def constraint(self, kind, level):
        """Generator: a 3 by 3 table of the least gap that works, found on a
        coarse then a fine row of gaps, and placed between the last gap that
        fails and the first that works."""
        tag = f"{kind[0]}{'r' if level else 'f'}"
        grid = [(i, j) for i in range(len(CONSTRAINT_TRANSITIONS)) for j in range(len(CONSTRAINT_TRANSITIONS))]
        spans = {}
        for i, j in grid:
            longest = ramp(max(CONSTRAINT_TRANSITIONS[i], CONSTRAINT_TRANSITIONS[j]))
            spans[i, j] = (-0.5 * NS - 1.5 * longest, 1.0 * NS + longest / 2)
        bounds = {}
        for turn, count in ((0, 16), (1, 12)):
            trials, marks = [], {}
            for i, j in grid:
                related, constrained = CONSTRAINT_TRANSITIONS[i], CONSTRAINT_TRANSITIONS[j]
                low, high = spans[i, j]
                gaps = [low + (high - low) * k / (count - 1) for k in range(count)]
                reference = None if kind == "setup" else 3 * NS + ramp(max(related, constrained))
                for k, gap in enumerate([reference] + gaps):
                    name = f"{tag}{turn}_{i}{j}_{k}"
                    trial, moved = self.race(name, kind, level, gap, related, constrained)
                    trials.append(trial)
                    marks[i, j, k] = (name, gap, moved)
            figures = yield trials
            for i, j in grid:
                name, _, moved = marks[i, j, 0]
                if kind == "setup":
                    if f"{name}_m" not in figures:
                        raise CharacterisationError(f"{name}: Q never follows D while WL is open")
                    nominal, far = figures[f"{name}_m"] - moved, 0.0
                else:
                    nominal = None
                    _, far = self.judge(figures, name, kind, level, moved, None, 0.0)
                    if far > 0.5:
                        raise CharacterisationError(f"{name}: Q moves by {far:.0%} even with D far after WL")
                rows = []
                for k in range(1, count + 1):
                    name, gap, moved = marks[i, j, k]
                    works, grows = self.judge(figures, name, kind, level, moved, nominal, far)
                    rows.append((gap, works, grows))
                spans[i, j], bounds[i, j] = boundary(rows, kind, nominal, far)
        values = [[bounds[i, j] for j in range(len(CONSTRAINT_TRANSITIONS))] for i in range(len(CONSTRAINT_TRANSITIONS))]
        return Table(CONSTRAINT, CONSTRAINT_TRANSITIONS, CONSTRAINT_TRANSITIONS, values)


def boundary(rows, kind, nominal, far):
    """((the last failing gap, the first working gap above it), the gap
    where the growing figure meets its bound). rows are (gap, works,
    figure) in rising gap."""
    if not rows[-1][1]:
        raise CharacterisationError(f"the {kind} fails even at the longest gap tried, {rows[-1][0] * 1e9:.3g} ns")
    last = len(rows) - 1
    while last > 0 and rows[last - 1][1]:
        last -= 1
    if last == 0:
        raise CharacterisationError(f"the {kind} works even at the shortest gap tried, {rows[0][0] * 1e9:.3g} ns")
    (low, _, worse), (high, _, better) = rows[last - 1], rows[last]
    bound = PUSH_OUT if kind == "setup" else far + GLITCH
    if worse == float("inf") or worse == better:
        return (low, high), high
    share = min(1.0, max(0.0, (worse - bound) / (worse - better)))
    return (low, high), low + share * (high - low)


FAMILIES = {"rf_wlbuf": WordlineBuffer, "rf_rdpd": ReadPulldown, "rf_pchg_keep": PrechargeKeeper,
            "rf_rmerge4": ReadMerge, "rf_bit_wl": WriteBit}
