# ----------------------------------------------------------------------------
# spice.py: corners, kit models and ngspice output
# ----------------------------------------------------------------------------

import os
import re
import subprocess
from dataclasses import dataclass
from pathlib import Path

PROCESSES = ("tt", "ss", "ff", "sf", "fs")
KIT = "sky130A"

# sign-off's start-up lines for sky130
STARTUP = ["set num_threads=1", "set ng_nomodcheck", "set norefvalue", "set ngbehavior=hsa"]

# the arcs' accuracy, as sign-off simulates them
OPTIONS = ".option klu method=gear reltol=1e-3 chgtol=1e-16 trtol=0.15"

# The temperatures and supplies a corner may name. They take in every
# sky130_fd_sc_hd Liberty corner of the kit (-40 to 100 C, 1.28 to 1.95 V) and
# the specification's 125 C, and stop at the -55 to 150 C of the widest
# temperature grades and at 2.00 V, just over the 1.95 V that the 1.8 V
# devices are rated for; outside them the models are not meant to be used.
TEMP_MIN, TEMP_MAX = -55.0, 150.0
VDD_MIN, VDD_MAX = 1.20, 2.00

CORNER = re.compile(r"^(tt|ss|ff|sf|fs)_(n?)(\d{2,3})C_(\d)v(\d{2})$")
FIGURE = re.compile(r"^([a-z_][a-z0-9_]*) = (\S+)$")


class SpiceError(Exception):
    """ngspice is missing or failed, a model is missing, or a figure is absent."""


class BadCorner(Exception):
    """A corner name that is not PROCESS_TEMP_VOLTS of the kit."""


@dataclass(frozen=True)
class Corner:
    name: str
    process: str
    temp: float
    vdd: float


def corner(name):
    """tt_025C_1v80 as its process, temperature and supply."""
    found = CORNER.match(name)
    if found is None:
        raise BadCorner(f"corner {name!r} is not PROCESS_TEMPC_VOLTS with a process of "
                        f"{' '.join(PROCESSES)}, as in tt_025C_1v80")
    process, minus, degrees, volts, hundredths = found.groups()
    temp = float(-int(degrees) if minus else int(degrees))
    vdd = int(volts) + int(hundredths) / 100
    if not TEMP_MIN <= temp <= TEMP_MAX:
        raise BadCorner(f"corner {name}: {temp:g} C is outside the models' "
                        f"{TEMP_MIN:g} to {TEMP_MAX:g} C")
    if not VDD_MIN <= round(vdd, 2) <= VDD_MAX:
        raise BadCorner(f"corner {name}: {vdd:.2f} V is outside the 1.8 V devices' "
                        f"{VDD_MIN:.2f} to {VDD_MAX:.2f} V")
    return Corner(name, process, temp, vdd)


def models(process, kit=KIT):
    """The cards of the kit's combined model section for one process, with
    whole paths."""
    if process not in PROCESSES:
        raise SpiceError(f"process {process!r} is not one of {' '.join(PROCESSES)}")
    if "PDK_ROOT" not in os.environ:
        raise SpiceError("PDK_ROOT is not set, so the kit's models cannot be found")
    library = Path(os.environ["PDK_ROOT"]) / kit / "libs.tech/combined/sky130.lib.spice"
    if not library.exists():
        raise SpiceError(f"no model library at {library}")

    # The section's own includes, since ngspice takes seconds to scan the whole
    # library for a .lib card.
    section = re.search(rf"^\.lib {process}[ \t]*$(.*?)^\.endl", library.read_text(), re.S | re.M)
    if section is None:
        raise SpiceError(f"{library} has no section {process}")
    cards = []
    for line in section.group(1).splitlines():
        if line.startswith(".include "):
            name = line.split()[1].strip("\"'")
            cards.append(f".include {library.parent / name}")
        elif line.startswith(".lib "):
            raise SpiceError(f"section {process} of {library} calls another section")
        elif line.startswith("."):
            cards.append(line)
    return "\n".join(cards)


def figures(text, wanted=()):
    """{name: value} of the 'name = number' lines ngspice printed. A garbled
    value, or a wanted name that is absent, is an error."""
    found = {}
    for line in text.splitlines():
        match = FIGURE.match(line.strip())
        if match is None:
            continue
        try:
            found[match.group(1)] = float(match.group(2))
        except ValueError:
            raise SpiceError(f"ngspice printed {line.strip()!r}")
    missing = [name for name in wanted if name not in found]
    if missing:
        failed = re.findall(r"^.*\bfailed!?\s*$", text, re.M)
        hint = f" ({failed[0].strip()})" if failed else ""
        raise SpiceError(f"ngspice gave no value for {', '.join(missing[:3])}"
                         f"{' and more' if len(missing) > 3 else ''}{hint}")
    return found


def run_batch(folder, deck, timeout):
    """ngspice's output of one batch run of a deck in folder, with sign-off's
    start-up lines and one thread; SpiceError when it fails."""
    folder = Path(folder)
    (folder / ".spiceinit").write_text("\n".join(STARTUP) + "\n")
    environment = dict(os.environ, OMP_NUM_THREADS="1", SPICE_USERINIT_DIR=str(folder))
    try:
        done = subprocess.run(["ngspice", "-b", deck], cwd=folder, capture_output=True, text=True,
                              timeout=timeout, stdin=subprocess.DEVNULL, env=environment)
    except FileNotFoundError:
        raise SpiceError("ngspice is not on PATH")
    except subprocess.TimeoutExpired:
        raise SpiceError(f"ngspice ran past {timeout} s on {deck}")
    said = done.stdout + done.stderr
    (folder / f"{Path(deck).stem}.log").write_text(said)
    error = re.search(r"^\s*Error.*(?:\n.*)?", said, re.M)
    if done.returncode != 0 or error:
        raise SpiceError(f"ngspice failed on {deck}: "
                         f"{' '.join(error.group(0).split()) if error else 'no output'}")
    return said
