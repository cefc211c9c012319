# ----------------------------------------------------------------------------
# magic.py: LEF and GDS of a cell from Magic in batch
# ----------------------------------------------------------------------------

import os
import shutil
import subprocess
import tempfile
from pathlib import Path

TIMEOUT = 120

# Magic creates an empty cell when load finds no file, so the script checks
# the FIXED_BBOX property before it writes anything.
SCRIPT = """\
if {{[catch {{
    load {cell}
    if {{[property FIXED_BBOX] eq ""}} {{
        error "{cell}.mag has no FIXED_BBOX"
    }}
    lef write {cell}
    gds write {cell}
}} message]}} {{
    puts stderr "magic: $message"
    exit 1
}}
exit 0
"""


class MagicError(Exception):
    """Magic is missing, failed, or wrote no view."""


def rcfile():
    kit = os.environ.get("PDK_ROOT")
    if not kit:
        raise MagicError("PDK_ROOT is not set")
    path = Path(kit) / "sky130A" / "libs.tech" / "magic" / "sky130A.magicrc"
    if not path.is_file():
        raise MagicError(f"no sky130A.magicrc under PDK_ROOT {kit}")
    return path


def find():
    """Magic and its sky130A start-up file, or MagicError."""
    program = shutil.which("magic")
    if program is None:
        raise MagicError("magic is not on PATH")
    return program, rcfile()


def views(cell, mag_text, command):
    """LEF text and GDS bytes of one cell; the LEF starts with command."""
    program, start = find()
    with tempfile.TemporaryDirectory(prefix="furrow-magic-") as folder:
        folder = Path(folder)
        (folder / f"{cell}.mag").write_text(mag_text)
        (folder / "views.tcl").write_text(SCRIPT.format(cell=cell))
        try:
            run = subprocess.run(
                [program, "-dnull", "-noconsole", "-rcfile", str(start), "views.tcl"],
                cwd=folder, stdin=subprocess.DEVNULL, capture_output=True,
                text=True, timeout=TIMEOUT)
        except subprocess.TimeoutExpired:
            raise MagicError(f"magic took over {TIMEOUT} s on {cell}")
        if run.returncode != 0:
            said = [line for line in (run.stderr + run.stdout).splitlines() if line.strip()]
            last = said[-1] if said else "no message"
            raise MagicError(f"magic exited {run.returncode} on {cell}: {last}")

        lef = folder / f"{cell}.lef"
        gds = folder / f"{cell}.gds"
        for path in (lef, gds):
            if not path.is_file() or path.stat().st_size == 0:
                raise MagicError(f"magic wrote no {path.name}")
        lef_text = lef.read_text()
        if f"MACRO {cell}\n" not in lef_text:
            raise MagicError(f"{lef.name} has no macro {cell}")
        return f"# {command}\n" + with_cuts(lef_text, cell, mag_text), gds.read_bytes()


def mcon_rects(mag_text):
    """The mcon cuts of a .mag, in um."""
    scale = 0.01
    rects, inside = [], False
    for line in mag_text.splitlines():
        if line.startswith("magscale "):
            numerator, denominator = (int(word) for word in line.split()[1:3])
            scale = 0.01 * numerator / denominator
        elif line.startswith("<< "):
            inside = line == "<< viali >>"
        elif inside and line.startswith("rect "):
            rects.append(tuple(int(word) * scale for word in line.split()[1:5]))
    return rects


def with_cuts(lef_text, cell, mag_text):
    """Magic's LEF with every mcon of the cell as an obstruction.

    Magic writes no cut layer, so without these the block router drops its own
    mcon on a pin's li1 within mcon.2's 0.19 um of a cut it cannot see."""
    rects = mcon_rects(mag_text)
    if not rects:
        return lef_text
    layer = ["      LAYER mcon ;"]
    layer += [f"        RECT {x0:.3f} {y0:.3f} {x1:.3f} {y1:.3f} ;" for x0, y0, x1, y1 in rects]
    lines = lef_text.splitlines()
    end = lines.index(f"END {cell}")
    if "  OBS" in lines[:end]:
        close = max(index for index in range(end) if lines[index] == "  END")
        lines[close:close] = layer
    else:
        lines[end:end] = ["  OBS"] + layer + ["  END"]
    return "\n".join(lines) + "\n"
