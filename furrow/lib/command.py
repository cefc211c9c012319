# ----------------------------------------------------------------------------
# command.py: furrow lib, every cell at every corner
# ----------------------------------------------------------------------------

import math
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
OUT = "lib"

DONE, MISSED, BAD_INPUT = 0, 1, 2


class BadInput(Exception):
    """An unknown corner or kit, or a missing tool or file."""


def corners(text, kit):
    """The corners of --corners, each once and each of the kit's models."""
    found = []
    for name in [name.strip() for name in text.split(",") if name.strip()]:
        try:
            corner = spice.corner(name)
        except spice.BadCorner as error:
            raise BadInput(str(error))
        for other in found:
            if (other.process, other.temp, other.vdd) == (corner.process, corner.temp, corner.vdd):
                spelled = "" if other.name == name else f", first as {other.name}"
                raise BadInput(f"corner {name} is given twice in --corners{spelled}")
        found.append(corner)
    if not found:
        raise BadInput("--corners names no corner")
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise BadInput("PDK_ROOT is not set")
    library = Path(root) / kit / "libs.tech/combined/sky130.lib.spice"
    if not library.exists():
        raise BadInput(f"kit {kit} has no combined models under PDK_ROOT {root}")
    text = library.read_text()
    for corner in found:
        if not re.search(rf"^\.lib {corner.process}[ \t]*$", text, re.M):
            raise BadInput(f"kit {kit} has no model section {corner.process} for corner {corner.name}")
    return found


def area(lef):
    found = re.search(r"^\s*SIZE\s+(\S+)\s+BY\s+(\S+)\s*;", Path(lef).read_text(), re.M)
    if found is None:
        raise BadInput(f"{lef} gives no SIZE")
    try:
        width, height = float(found.group(1)), float(found.group(2))
    except ValueError:
        width = height = math.nan
    if not (width > 0 and height > 0 and math.isfinite(width * height)):
        raise BadInput(f"{lef}: SIZE {found.group(1)} BY {found.group(2)} is not two positive numbers")
    return round(width * height, 4)


def extract(cells, views_folder, folder, jobs):
    """The netlists that sign-off simulates, from signoff extract of the
    views in views_folder. Both folders are whole paths, since the
    extraction runs in the project's root."""
    done = subprocess.run(["signoff", "extract", CONFIG, *cells, "-D", f"views={views_folder}",
                           "-j", str(jobs), "--out", str(folder / "extract"),
                           "--to", str(folder / "extracted")],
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


def chosen_cells(names):
    """The library cells of --cell, or all of them."""
    cells = [f"{family}_{drive}" for family, drive in views.CELLS]
    if not names:
        return cells
    unknown = [cell for cell in names if cell not in cells]
    if unknown:
        raise BadInput(f"{' '.join(unknown)} is no library cell")
    return [cell for cell in cells if cell in names]


def out_folder(out, cells):
    """The folder of the libraries. A run of some cells writes libraries of
    those cells alone, so it may not replace the project's own."""
    if cells and (out is None or Path(out).resolve() == ROOT / OUT):
        raise BadInput(f"--cell writes a library of part of the cells, so it needs an --out "
                       f"other than the project's {OUT}")
    try:
        return views.writable(Path(OUT if out is None else out).resolve(), "--out")
    except views.BadInput as error:
        raise BadInput(str(error))


def work_folder(work):
    try:
        return views.writable(Path(work).resolve(), "--work")
    except views.BadInput as error:
        raise BadInput(str(error))


def view_files(folder, cells, needed):
    """The LEF of each cell, after checking that the extraction finds the
    layout and schematic of each cell it extracts."""
    if not folder.is_dir():
        raise BadInput(f"--views {folder} is no folder")
    wanted = [folder / "lef" / f"{cell}.lef" for cell in cells]
    wanted += [folder / kind / f"{cell}.{kind}" for cell in needed for kind in ("mag", "cdl")]
    missing = [str(path) for path in wanted if not path.is_file()]
    if missing:
        raise BadInput(f"no view {' '.join(missing)}")
    return {cell: folder / "lef" / f"{cell}.lef" for cell in cells}


def workers(asked, jobs):
    """Processes of the pool: -j, but no more than there are jobs."""
    return min(asked, jobs)


def run(arguments, say):
    """Every input is checked before the extraction and the jobs start."""
    try:
        chosen = corners(arguments.corners, arguments.kit)
        cells = chosen_cells(arguments.cell)
        out = out_folder(arguments.out, arguments.cell)
        work = work_folder(arguments.work)
        needed = sorted({name for cell in cells for name in [cell, *BESIDE.get(family_of(cell), [])]})
        lefs = view_files(Path(arguments.views).resolve(), cells, needed)
        sizes = {cell: area(path) for cell, path in lefs.items()}
        for tool in ("ngspice", "signoff"):
            if shutil.which(tool) is None:
                raise BadInput(f"{tool} is not on PATH")
        extracted = extract(needed, Path(arguments.views).resolve(), work, arguments.jobs)
    except BadInput as error:
        say(f"furrow lib: {error}")
        return BAD_INPUT

    jobs = [(cell, corner) for corner in chosen for cell in cells]
    results, failed, spent = {}, [], {}
    columns = [TextColumn("furrow lib"), BarColumn(), MofNCompleteColumn(), TextColumn("jobs"), TimeElapsedColumn()]
    with Progress(*columns, transient=False) as progress, ProcessPoolExecutor(max_workers=workers(arguments.jobs, len(jobs))) as pool:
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
        path = out / corner.name / f"furrow_{corner.name}.lib"
        write(path, text)
        print(f"furrow lib: {path} written")
    return DONE

