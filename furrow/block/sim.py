# ----------------------------------------------------------------------------
# sim.py: the register-file testbench in Icarus Verilog
# ----------------------------------------------------------------------------

import os
import re
import subprocess
import sys
import tempfile
from dataclasses import dataclass
from pathlib import Path

from .flow import ROOT, BadInput, library_cells

BENCH = ROOT / "tests" / "cases" / "rf8x4_tb.v"
TIMEOUT = 300

PASSED = re.compile(r"tb: PASS (\d+) reads")
FAILED = re.compile(r"tb: FAIL (\d+) of (\d+) reads wrong")
WORD = re.compile(r"tb: word \d+ read \S+, wrote \S+")


class SimError(Exception):
    """The testbench did not run to its verdict."""


@dataclass
class Verdict:
    reads: int
    wrong: int
    lines: list


def kit_models():
    kit = os.environ.get("PDK_ROOT")
    if not kit:
        raise BadInput("PDK_ROOT is not set")
    folder = Path(kit) / "sky130A" / "libs.ref" / "sky130_fd_sc_hd" / "verilog"
    files = [folder / "primitives.v", folder / "sky130_fd_sc_hd.v"]
    for path in files:
        if not path.is_file():
            raise BadInput(f"no {path}")
    return files


def furrow_models(views_folder):
    files = [Path(views_folder) / "verilog" / f"{cell}.v" for cell in library_cells()]
    for path in files:
        if not path.is_file():
            raise BadInput(f"no {path}")
    return files


def verdict(text):
    """Reads and wrong reads from the bench's output."""
    lines = [line for line in text.splitlines() if line.startswith("tb: ")]
    found = None
    for line in lines:
        if PASSED.fullmatch(line):
            if found:
                raise SimError("two verdicts")
            found = Verdict(int(PASSED.fullmatch(line).group(1)), 0, lines)
        elif FAILED.fullmatch(line):
            if found:
                raise SimError("two verdicts")
            match = FAILED.fullmatch(line)
            found = Verdict(int(match.group(2)), int(match.group(1)), lines)
        elif not WORD.fullmatch(line):
            raise SimError(f"unparsed line: {line}")
    if found is None:
        raise SimError("the bench gave no verdict")
    if found.reads == 0:
        raise SimError("the bench made no read")
    if found.wrong == 0 and any(WORD.fullmatch(line) for line in lines):
        raise SimError("a wrong read under a PASS verdict")
    return found


def simulate(top, sources, folder, gate_level):
    """Compile and run the bench on top; gate_level adds the kit's models."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    image = folder / f"{top}.vvp"
    command = ["iverilog", "-g2012", "-o", str(image), f"-DTOP={top}"]
    if gate_level:
        command += ["-DFUNCTIONAL", "-DUNIT_DELAY=#1"]
    command += [str(BENCH)] + [str(path) for path in sources]
    if gate_level:
        command += [str(path) for path in kit_models()]
    try:
        built = subprocess.run(command, capture_output=True, text=True, timeout=TIMEOUT)
    except FileNotFoundError:
        raise BadInput("iverilog is not on PATH")
    if built.returncode != 0:
        said = [line for line in (built.stderr + built.stdout).splitlines() if line.strip()]
        raise SimError(f"iverilog exited {built.returncode}: {said[0] if said else 'no message'}")
    try:
        run = subprocess.run(["vvp", "-n", str(image)], capture_output=True, text=True,
                             timeout=TIMEOUT, stdin=subprocess.DEVNULL)
    except FileNotFoundError:
        raise BadInput("vvp is not on PATH")
    (folder / f"{top}.out").write_text(run.stdout + run.stderr)
    if run.returncode != 0:
        raise SimError(f"vvp exited {run.returncode} on {top}")
    return verdict(run.stdout)


def main(argv):
    """The bench on a source netlist of rf8x4 with the committed models."""
    if len(argv) != 1:
        print("usage: python3 -m furrow.block.sim SOURCE", file=sys.stderr)
        return 2
    try:
        with tempfile.TemporaryDirectory(prefix="furrow-tb-") as folder:
            found = simulate("rf8x4", [Path(argv[0])] + furrow_models(Path("views")),
                             folder, gate_level=False)
    except BadInput as error:
        print(f"furrow tb: {error}", file=sys.stderr)
        return 2
    except SimError as error:
        print(f"furrow tb: {error}", file=sys.stderr)
        return 1
    for line in found.lines:
        print(line)
    return 1 if found.wrong else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
