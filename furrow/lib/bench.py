# ----------------------------------------------------------------------------
# bench.py: trials of one cell as one ngspice session
# ----------------------------------------------------------------------------

import os
import re
import shutil
import signal
import subprocess
import threading
from dataclasses import dataclass, field
from pathlib import Path

from . import spice

# sky130_fd_sc_hd's thresholds, which the Liberty states
SLEW_LOWER = 0.2
SLEW_UPPER = 0.8
MIDDLE = 0.5

# a straight rail-to-rail ramp lasts this long for each second of 20-80% slew
RAMP_PER_SLEW = 1 / (SLEW_UPPER - SLEW_LOWER)

# preparatory edges, as sign-off makes them
QUICK = 50e-12


def ramp(slew):
    return slew * RAMP_PER_SLEW


@dataclass
class Edge:
    pin: str
    at: float
    level: int
    slew: float = QUICK


@dataclass
class Trial:
    """Sources as levels and edges, loads in farads, and meas lines whose
    names are printed."""

    name: str
    start: dict
    edges: list
    loads: dict = field(default_factory=dict)
    stop: float = 10e-9
    measures: list = field(default_factory=list)
    optional: tuple = ()
    watch: float = 0.0

    def names(self):
        # whole waves, named NAME_wave, are not printed
        return [line.split()[2] for line in self.measures if line.startswith("meas ")] + \
               [line.split()[1] for line in self.measures
                if line.startswith("let ") and not line.split()[1].endswith("_wave")]


def points(level, edges, vdd):
    """PWL points of one source: its start level, then each edge as a ramp
    centred on its time."""
    found = [(0.0, level * vdd)]
    for edge in sorted(edges, key=lambda edge: edge.at):
        half = ramp(edge.slew) / 2
        begin = edge.at - half
        if begin <= found[-1][0]:
            raise ValueError(f"edge of {edge.pin} at {edge.at * 1e9:.4g} ns overlaps the one before")
        found += [(begin, found[-1][1]), (edge.at + half, edge.level * vdd)]
    return found


def pwl(found):
    return " ".join(f"{time:.6e} {volts:.6g}" for time, volts in found)


class Session:
    """One ngspice process in pipe mode, which loads the models and the
    circuit once and then runs each round of trials. sources are {name:
    default level}; loads are {name: default farads}."""

    def __init__(self, corner, circuit, sources, loads, saves=(), folder=None, timeout=3600):
        self.corner, self.circuit, self.sources, self.loads = corner, circuit, sources, loads
        self.saves, self.folder, self.timeout = list(saves), Path(folder), timeout
        self.process = None
        self.rounds = 0
        self.killed = False

    def netlist(self):
        vdd = self.corner.vdd
        lines = [f"* furrow lib trials at {self.corner.name}", spice.models(self.corner.process),
                 f".temp {self.corner.temp:g}", spice.OPTIONS, *self.circuit,
                 f"Vvpwr vpwr 0 {vdd}", f"Vavpwr avpwr 0 {vdd}", "Vvgnd vgnd 0 0"]
        lines += [f"V{name} {name} 0 pwl(0 {level * vdd:.6g} 1 {level * vdd:.6g})"
                  for name, level in self.sources.items()]
        lines += [f"C{name} {name} 0 {farads:.6e}" for name, farads in self.loads.items()]
        if self.saves:
            lines.append(".save all " + " ".join(self.saves))
        return "\n".join(lines + [".end"]) + "\n"

    def control(self, trials):
        vdd = self.corner.vdd
        control = []
        for trial in trials:
            unknown = (set(trial.start) | {edge.pin for edge in trial.edges}) - set(self.sources)
            unknown |= set(trial.loads) - set(self.loads)
            if unknown:
                raise ValueError(f"trial {trial.name} names {', '.join(sorted(unknown))}, no source or load here")
            for name, level in self.sources.items():
                edges = [edge for edge in trial.edges if edge.pin == name]
                control.append(f"alter @V{name}[pwl] = [ {pwl(points(trial.start.get(name, level), edges, vdd))} ]")
            for name, farads in self.loads.items():
                control.append(f"alter C{name} = {trial.loads.get(name, farads):.6e}")
            control.append(transient(trial))
            control += trial.measures
            control += [f"print {name}" for name in trial.names()]
            control.append("destroy all")
        return control

    def _send(self, lines):
        self.rounds += 1
        marker = f"@@furrow round {self.rounds} done"
        # A writer of its own, since ngspice answers while it still reads and
        # two full pipes would wait on each other.
        writer = threading.Thread(target=self._write, args=("\n".join(lines + [f"echo {marker}"]) + "\n",),
                                  daemon=True)
        writer.start()
        said = []
        for line in self.process.stdout:
            if line.strip() == marker:
                break
            said.append(line.rstrip("\n"))
        else:
            if self.killed:
                raise spice.SpiceError(f"ngspice took over {self.timeout} s in {self.folder}")
            raise spice.SpiceError(f"ngspice stopped in {self.folder}: {' '.join(said[-3:])}")
        text = "\n".join(said)
        with open(self.folder / "run.out", "a") as log:
            log.write(text + "\n")
        errors = [line for line in said if re.match(r"\s*Error\b", line) and not re.match(r"\s*Error: measure\b", line)]
        if errors:
            raise spice.SpiceError(f"ngspice failed in {self.folder}: {errors[0].strip()}")
        return text

    def _write(self, text):
        try:
            self.process.stdin.write(text)
            self.process.stdin.flush()
        except OSError:
            pass

    def __enter__(self):
        program = shutil.which("ngspice")
        if program is None:
            raise spice.SpiceError("ngspice is not on PATH")
        self.folder.mkdir(parents=True, exist_ok=True)
        (self.folder / "cell.sp").write_text(self.netlist())
        (self.folder / ".spiceinit").write_text("\n".join(spice.STARTUP) + "\n")
        (self.folder / "run.out").write_text("")
        environment = dict(os.environ, OMP_NUM_THREADS="1", SPICE_USERINIT_DIR=str(self.folder.resolve()))
        self.process = subprocess.Popen([program, "-p"], cwd=self.folder, stdin=subprocess.PIPE,
                                        stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True,
                                        env=environment, start_new_session=True)
        self.watchdog = threading.Timer(self.timeout, self._kill)
        self.watchdog.daemon = True
        self.watchdog.start()
        self._send(["source cell.sp"])
        return self

    def _kill(self):
        if self.process and self.process.poll() is None:
            self.killed = True
            os.killpg(self.process.pid, signal.SIGKILL)

    def __exit__(self, *_):
        self.watchdog.cancel()
        if self.process.poll() is None:
            try:
                self.process.stdin.write("quit\n")
                self.process.stdin.flush()
                self.process.wait(timeout=30)
            except (OSError, subprocess.TimeoutExpired):
                self._kill()
        if self.killed:
            raise spice.SpiceError(f"ngspice took over {self.timeout} s in {self.folder}")

    def run(self, trials):
        printed = [name for trial in trials for name in trial.names()]
        if len(set(printed)) != len(printed):
            raise ValueError("two trials print one name")
        optional = {name for trial in trials for name in trial.optional}
        text = self._send(self.control(trials))
        return spice.figures(text, [name for name in printed if name not in optional])


def transient(trial):
    """As sign-off runs its trials: the step bound at a twentieth of the
    watched time, and nothing kept from before it."""
    longest = (trial.stop - trial.watch) / 20
    return f"tran {longest / 10:.6g} {trial.stop:.12g} {max(0.0, trial.watch - longest):.12g} {longest:.6g}"


def crossing(name, node, volts, rising, after):
    way = "rise" if rising else "fall"
    return f"meas tran {name} when v({node})={volts:.6g} {way}=1 td={after:.6e}"
