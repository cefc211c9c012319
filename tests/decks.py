# ----------------------------------------------------------------------------
# decks.py: a bench deck run on stand-ins or kit models
# ----------------------------------------------------------------------------

import os
import re
import shutil
import subprocess
import tomllib
from pathlib import Path

from conftest import ROOT

from furrow.lib import spice

BENCHES = ROOT / "benches"
EXTRACTED = ROOT / "build" / "extracted"
FIGURE = re.compile(r"^([A-Za-z_][A-Za-z0-9_]*) = (\S+)$")
TIMEOUT = 300

STARTUP = spice.STARTUP
PROCESSES = spice.PROCESSES


class DeckError(Exception):
    """ngspice is missing, failed, or printed no figure."""


def models(process):
    """The kit's combined model section for one process, as furrow lib
    loads it."""
    try:
        return spice.models(process)
    except spice.SpiceError as error:
        raise DeckError(str(error))


def compose(deck, cells, vdd, temp, process=None):
    """A run as sign-off builds it: supply and temperature, the cells, then
    the deck without its title line. Comment lines of the deck are kept.
    With a process, the kit's models for it come first; without, the cells
    are stand-ins in plain SPICE."""
    lines = Path(deck).read_text().splitlines()
    kind = f"the {process} models" if process else "stand-in cells"
    head = [f"* {Path(deck).stem} on {kind}"]
    if process:
        head.append(models(process))
    head += [f".temp {temp}",
             f".param vdd={vdd}",
             ".include cells.spice"]
    return "\n".join(head + lines[1:]) + "\n", cells


def run(deck, cells, vdd=1.8, temp=25, folder=None, process=None):
    """Figures that the deck prints as 'name = number', or DeckError.
    process (tt, ss, ff, sf, fs) loads the kit's models as sign-off does."""
    program = shutil.which("ngspice")
    if program is None:
        raise DeckError("ngspice is not on PATH")
    text, cells = compose(deck, cells, vdd, temp, process)
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "run.sp").write_text(text)
    (folder / "cells.spice").write_text(cells)
    environment = dict(os.environ, OMP_NUM_THREADS="1")
    if process:
        (folder / ".spiceinit").write_text("\n".join(STARTUP) + "\n")
        environment["SPICE_USERINIT_DIR"] = str(folder)
    try:
        done = subprocess.run([program, "-b", "run.sp"], cwd=folder, capture_output=True,
                              text=True, timeout=TIMEOUT, stdin=subprocess.DEVNULL,
                              env=environment)
    except subprocess.TimeoutExpired:
        raise DeckError(f"ngspice took over {TIMEOUT} s on {Path(deck).name}")
    said = done.stdout + done.stderr
    if done.returncode != 0 or re.search(r"^\s*Error", said, re.M):
        raise DeckError(f"ngspice failed on {Path(deck).name}: {said[-400:]}")
    figures = {}
    for line in said.splitlines():
        found = FIGURE.match(line.strip())
        if found:
            try:
                figures[found.group(1)] = float(found.group(2))
            except ValueError:
                raise DeckError(f"{Path(deck).name} printed {line.strip()!r}")
    if not figures:
        raise DeckError(f"{Path(deck).name} printed no figure")
    return figures


def corner(name):
    """A corner of the locked specification."""
    limits = tomllib.loads((ROOT / "signoff" / "furrow.limits.toml").read_text())
    return next(entry for entry in limits["corner"] if entry["name"] == name)


def extracted(*cells):
    """Netlists that sign-off simulates, extracted afresh from the committed views."""
    done = subprocess.run(["signoff", "extract", "signoff/furrow.toml", *cells], cwd=ROOT,
                          capture_output=True, text=True, timeout=300)
    assert done.returncode == 0, done.stdout + done.stderr
    return [EXTRACTED / f"{cell}.spice" for cell in cells]
