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

PASSED = re.compile(r"tb: PASS (\d+) cycles, (\d+) reads")
FAILED = re.compile(r"tb: FAIL (\d+) of (\d+) cycles wrong, (\d+) reads")
WORD = re.compile(r"tb: (?:word \d+ read \S+, wrote \S+|cycle \d+ idle \S+, wanted \S+)")
PATTERN = re.compile(r"tb: pattern (\w+) (\d+) cycles, (\d+) reads, (\d+) wrong")

# rdata while no word is read: rf_rmerge4_1 holds it low, ebufn_2 lets it float
IDLE = {"rf8x4": "4'b0000", "hd8x4": "4'bzzzz"}


class SimError(Exception):
    """The testbench did not run to its verdict."""


@dataclass
class Verdict:
    """Cycles checked, reads among them, and cycles whose rdata was wrong; a
    cycle that reads no word checks that rdata is idle."""
    cycles: int
    reads: int
    wrong: int
    lines: list
    patterns: dict = None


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
    """The bench's counts, in all and by pattern, from its output."""
    lines = [line for line in text.splitlines() if line.startswith("tb: ")]
    found = None
    patterns = {}
    for line in lines:
        if found:
            raise SimError(f"a line after the verdict: {line}")
        match = PASSED.fullmatch(line)
        if match:
            found = Verdict(int(match.group(1)), int(match.group(2)), 0, lines)
            continue
        match = FAILED.fullmatch(line)
        if match:
            found = Verdict(int(match.group(2)), int(match.group(3)), int(match.group(1)), lines)
            continue
        match = PATTERN.fullmatch(line)
        if match:
            if match.group(1) in patterns:
                raise SimError(f"pattern {match.group(1)} given twice")
            patterns[match.group(1)] = tuple(int(value) for value in match.groups()[1:])
            continue
        if not WORD.fullmatch(line):
            raise SimError(f"unparsed line: {line}")
    if found is None:
        raise SimError("the bench gave no verdict")
    if found.reads == 0 or found.reads > found.cycles:
        raise SimError(f"the bench made {found.reads} reads in {found.cycles} cycles")
    if found.wrong > found.cycles:
        raise SimError("more cycles wrong than run")
    if found.wrong == 0 and any(WORD.fullmatch(line) for line in lines):
        raise SimError("a wrong read under a PASS verdict")
    if not patterns:
        raise SimError("the bench gave no pattern counts")
    for index, total in enumerate((found.cycles, found.reads, found.wrong)):
        if sum(counts[index] for counts in patterns.values()) != total:
            raise SimError("the pattern counts do not add up to the verdict")
    empty = [name for name, counts in patterns.items() if counts[0] == 0]
    if empty:
        raise SimError(f"pattern {empty[0]} ran no cycle")
    found.patterns = patterns
    return found


def simulate(top, sources, folder, bench=BENCH):
    """Compile and run the bench on top with the kit's functional models."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    image = folder / f"{top}.vvp"
    command = ["iverilog", "-g2012", "-o", str(image), f"-DTOP={top}",
               f"-DIDLE={IDLE[top]}", "-DFUNCTIONAL", "-DUNIT_DELAY=#1"]
    command += [str(bench)] + [str(path) for path in sources]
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
            found = simulate("rf8x4", [Path(argv[0])] + furrow_models(Path("views")), folder)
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
