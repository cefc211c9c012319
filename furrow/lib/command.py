# ----------------------------------------------------------------------------
# command.py: furrow lib, every cell at every corner
# ----------------------------------------------------------------------------

import os
import re
import resource
import shutil
import subprocess
from concurrent.futures import ProcessPoolExecutor, as_completed
from pathlib import Path

from rich.progress import BarColumn, MofNCompleteColumn, Progress, TextColumn, TimeElapsedColumn

from .. import views
from . import liberty, spice
from .bench import Session
from .families import FAMILIES, CharacterisationError

ROOT = Path(__file__).resolve().parents[2]
CONFIG = "signoff/furrow.toml"

DONE, MISSED, BAD_INPUT = 0, 1, 2


class BadInput(Exception):
    """An unknown corner or kit, or a missing tool or file."""


def corners(text, kit):
    found = []
    for name in [name.strip() for name in text.split(",") if name.strip()]:
        try:
            found.append(spice.corner(name))
        except spice.BadCorner as error:
            raise BadInput(str(error))
    if not found:
        raise BadInput("--corners names no corner")
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise BadInput("PDK_ROOT is not set")
    if not (Path(root) / kit / "libs.tech/combined/sky130.lib.spice").exists():
        raise BadInput(f"kit {kit} has no combined models under PDK_ROOT {root}")
    return found


def area(lef):
    found = re.search(r"^\s*SIZE\s+(\S+)\s+BY\s+(\S+)\s*;", Path(lef).read_text(), re.M)
    if found is None:
        raise BadInput(f"{lef} gives no SIZE")
    return round(float(found.group(1)) * float(found.group(2)), 4)


def extract(cells, folder, jobs):
    """The netlists that sign-off simulates, from signoff extract."""
    if shutil.which("signoff") is None:
        raise BadInput("signoff is not on PATH")
    folder = Path(folder)
    done = subprocess.run(["signoff", "extract", CONFIG, *cells, "-j", str(jobs),
                           "--out", str(folder / "extract"), "--to", str(folder / "extracted")],
                          cwd=ROOT, capture_output=True, text=True)
    if done.returncode != 0:
        raise BadInput(f"signoff extract failed: {(done.stdout + done.stderr).strip()[-300:]}")
    found = {cell: folder / "extracted" / f"{cell}.spice" for cell in cells}
    missing = [cell for cell, path in found.items() if not path.exists()]
    if missing:
        raise BadInput(f"signoff extract wrote no netlist of {' '.join(missing)}")
    return found


def family_of(cell):
    return cell.rsplit("_", 1)[0]


# cells that a family's trials place beside its own, as on a bitline
BESIDE = {"rf_pchg_keep": ["rf_rdpd_1"], "rf_rdpd": ["rf_pchg_keep_2"]}


def netlists_for(cell, extracted):
    """The cell's own netlist first, then those its trials place beside it."""
    return {name: extracted[name] for name in [cell, *BESIDE.get(family_of(cell), [])]}


def cpu_seconds():
    """Processor seconds of this process and of its children that have ended."""
    own = resource.getrusage(resource.RUSAGE_SELF)
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    return own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime


def characterise(cell, corner, netlists, size, folder, timeout):
    """One (cell, corner) job: (the measured cell, processor seconds of the
    job and its ngspice). The session ends before the count, so that its
    ngspice has been waited for."""
    began = cpu_seconds()
    family = FAMILIES[family_of(cell)](cell, corner, netlists, size)
    lines, sources, loads = family.circuit()
    saves = family.saves() if hasattr(family, "saves") else []
    with Session(corner, lines, sources, loads, saves, folder, timeout) as session:
        steps = family.steps()
        try:
            trials = next(steps)
            while True:
                trials = steps.send(session.run(trials))
        except StopIteration as done:
            measured = done.value
    return measured, cpu_seconds() - began


def write(path, text):
    path.parent.mkdir(parents=True, exist_ok=True)
    partial = path.with_name(path.name + ".partial")
    partial.write_text(text)
    partial.replace(path)


def run(arguments, say):
    try:
        chosen = corners(arguments.corners, arguments.kit)
        cells = [f"{family}_{drive}" for family, drive in views.CELLS]
        if arguments.cell:
            unknown = [cell for cell in arguments.cell if cell not in cells]
            if unknown:
                raise BadInput(f"{' '.join(unknown)} is no library cell")
            cells = [cell for cell in cells if cell in arguments.cell]
        lefs = {cell: Path(arguments.views) / "lef" / f"{cell}.lef" for cell in cells}
        missing = [str(path) for path in lefs.values() if not path.exists()]
        if missing:
            raise BadInput(f"no LEF {' '.join(missing)}")
        sizes = {cell: area(path) for cell, path in lefs.items()}
        if shutil.which("ngspice") is None:
            raise BadInput("ngspice is not on PATH")
        work = Path(arguments.work)
        needed = sorted({name for cell in cells for name in [cell, *BESIDE.get(family_of(cell), [])]})
        extracted = extract(needed, work, arguments.jobs)
    except BadInput as error:
        say(f"furrow lib: {error}")
        return BAD_INPUT

    jobs = [(cell, corner) for corner in chosen for cell in cells]
    results, failed, spent = {}, [], {}
    columns = [TextColumn("furrow lib"), BarColumn(), MofNCompleteColumn(), TextColumn("jobs"), TimeElapsedColumn()]
    with Progress(*columns, transient=False) as progress, ProcessPoolExecutor(max_workers=arguments.jobs) as pool:
        task = progress.add_task("jobs", total=len(jobs))
        futures = {pool.submit(characterise, cell, corner, netlists_for(cell, extracted), sizes[cell],
                               work / corner.name / cell, arguments.timeout): (cell, corner) for cell, corner in jobs}
        for future in as_completed(futures):
            cell, corner = futures[future]
            try:
                results[cell, corner.name], spent[cell, corner.name] = future.result()
            except (CharacterisationError, spice.SpiceError, ValueError, OSError) as error:
                failed.append(f"{cell} at {corner.name}")
                progress.console.print(f"furrow lib: {cell} at {corner.name}: {error}")
            progress.advance(task)

    for (cell, corner), seconds in sorted(spent.items()):
        print(f"furrow lib: {cell} at {corner} took {seconds / 60:.2f} core-minutes")
    if failed:
        say(f"furrow lib: not characterised {', '.join(failed)}; no library written")
        return MISSED
    names = ",".join(corner.name for corner in chosen)
    for corner in chosen:
        measured = [results[cell, corner.name] for cell in cells]
        text = liberty.library(f"furrow_{corner.name}", corner, measured, f"furrow lib --corners {names}")
        path = Path(arguments.out) / corner.name / f"furrow_{corner.name}.lib"
        write(path, text)
        print(f"furrow lib: {path} written")
    return DONE

