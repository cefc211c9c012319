# ----------------------------------------------------------------------------
# views.py: every view of a cell, written all or none
# ----------------------------------------------------------------------------

import os
from dataclasses import dataclass
from pathlib import Path

from . import cdl, magic, sourcedrain, table, verilog
from .recipes import layout as recipe_layout

# library cells
CELLS = [
    ("rf_bit_wl", 1),
    ("rf_pchg_keep", 2),
    ("rf_rdpd", 1),
    ("rf_rmerge4", 1),
    ("rf_wlbuf", 4),
]

# view folders under --out
FOLDERS = {
    "mag": "mag",
    "cdl": "cdl",
    "lef": "lef",
    "v": "verilog",
}


class BadInput(Exception):
    """A request that names no cell this package can make."""


@dataclass
class Views:
    cell: str
    texts: dict
    gds: bytes


def command(family, drive):
    return f"furrow gen {family} --drive {drive}"


def lookup(family, drive_text):
    """The table of one family at one drive, or BadInput naming the input."""
    try:
        found, drive = table.family_of(family)
    except table.TableError as error:
        raise BadInput(str(error))
    if drive is not None:
        raise BadInput(f"{family} is a cell, not a family")
    try:
        drive = table.parse_drive(drive_text)
        sized = table.at_drive(found, drive)
    except table.TableError as error:
        raise BadInput(str(error))
    if drive not in found.drives:
        raise BadInput(f"drive {drive} of {family} is not one of its table's drives "
                       f"{' '.join(map(str, found.drives))}")
    return sized


def make(sized, layout=None):
    """Layout, schematic, model and LEF of one sized table, from its layout
    when one is given.

    TableError when the cell cannot be drawn or Magic's GDS breaks poly.7,
    MagicError when Magic fails, RuleError when the GDS can't be measured."""
    line = command(sized.family, sized.drive)
    if layout is None:
        layout = recipe_layout(sized)
    mag_text = layout.mag_text()
    texts = {
        "mag": mag_text,
        "cdl": cdl.write(sized, line),
        "v": verilog.write(sized, line),
    }
    texts["lef"], gds = magic.views(sized.cell, mag_text, line)

    # poly.7, which sign-off's KLayout deck does not run
    found = sourcedrain.markers_of(gds)
    if found:
        raise table.TableError(sourcedrain.describe(found))
    return Views(sized.cell, texts, gds)


def writable(folder, option="--out"):
    """Create folder if needed, or BadInput naming the option and the folder."""
    folder = Path(folder)
    if folder.exists() and not folder.is_dir():
        raise BadInput(f"{option} {folder} is a file, not a folder")
    try:
        folder.mkdir(parents=True, exist_ok=True)
        probe = folder / f".furrow-probe-{os.getpid()}"
        probe.write_bytes(b"")
        probe.unlink()
    except OSError as error:
        raise BadInput(f"{option} {folder} cannot be written ({error.strerror or error})")
    return folder


def place(files):
    """Write each path's bytes under a temporary name, then rename them all.

    On any failure no path of files is left new or partial."""
    staged = []
    done = []
    try:
        for path, data in files.items():
            path = Path(path)
            path.parent.mkdir(parents=True, exist_ok=True)
            temporary = path.with_name(f".{path.name}.{os.getpid()}.part")
            staged.append(temporary)
            temporary.write_bytes(data)
        for temporary, path in zip(staged, files):
            os.replace(temporary, path)
            done.append(Path(path))
    except BaseException:
        for path in staged + done:
            path.unlink(missing_ok=True)
        raise


def flat(views, folder):
    """The four views side by side in one folder, as furrow gen writes them."""
    folder = Path(folder)
    return {folder / f"{views.cell}.{ext}": views.texts[ext].encode() for ext in FOLDERS}


def library(views, folder, gds_folder):
    """The views in mag cdl lef verilog folders, with the GDS beside them."""
    folder = Path(folder)
    files = {folder / FOLDERS[ext] / f"{views.cell}.{ext}": views.texts[ext].encode()
             for ext in FOLDERS}
    files[Path(gds_folder) / f"{views.cell}.gds"] = views.gds
    return files
