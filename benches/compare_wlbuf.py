# ----------------------------------------------------------------------------
# compare_wlbuf.py: rf_wlbuf_4 beside sky130_fd_sc_hd__buf_4
# ----------------------------------------------------------------------------

import argparse
import re
import shutil
import subprocess
import sys
from dataclasses import dataclass
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from furrow import views  # noqa: E402
from furrow.lib import spice  # noqa: E402

OURS = "rf_wlbuf_4"
KIT = "sky130_fd_sc_hd__buf_4"
CORNERS = ("ss_n40C_1v60", "tt_025C_1v80", "ff_125C_1v95")
LOADS_FF = (10, 30, 60)
EDGES = ("rise", "fall")

# A straight ramp from rail to rail, the same for both cells
RAMP_NS = 0.1
RISE_AT_NS = 1.0
FALL_AT_NS = 6.0
STOP_NS = 11.0
TIMEOUT = 600
VALUE = re.compile(r"^\s*(d_[a-z0-9_]+)\s*=\s*(\S+)(?:\s+targ=.*)?\s*$")


class CompareError(Exception):
    """A tool, a netlist, a simulation or a printed delay that is missing or
    garbled."""


@dataclass(frozen=True)
class Arc:
    edge: str
    load_ff: int


def subckt(netlist, cell):
    """The netlist's text, which must define the cell."""
    if not re.search(rf"^\.subckt\s+{re.escape(cell)}\s", netlist, re.I | re.M):
        raise CompareError(f"the netlist holds no {cell}")
    return netlist


def deck(header, netlists, vdd):
    """Both cells, each with every load, driven by one ideal source."""
    ramp = RAMP_NS * 1e-9
    rise, fall = RISE_AT_NS * 1e-9, FALL_AT_NS * 1e-9
    lines = [f"* compare_wlbuf: {OURS} beside {KIT}", header, spice.OPTIONS,
             subckt(netlists[OURS], OURS), subckt(netlists[KIT], KIT),
             f"Vpwr vpwr 0 {vdd}", "Vgnd vgnd 0 0",
             f"Va a 0 pwl(0 0 {rise:.6e} 0 {rise + ramp:.6e} {vdd} {fall:.6e} {vdd} {fall + ramp:.6e} 0)"]
    names = []
    for cell, tag in ((OURS, "ours"), (KIT, "kit")):
        for load in LOADS_FF:
            node = f"x_{tag}_{load}"
            lines.append(f"X{tag}{load} a vgnd vgnd vpwr vpwr {node} {cell}")
            lines.append(f"C{tag}{load} {node} 0 {load}f")
            for edge, at in (("rise", rise), ("fall", fall)):
                name = f"d_{tag}_{edge}_{load}"
                names.append(name)
                lines.append(f".meas tran {name} trig v(a) val={vdd / 2} {edge}=1 td={at - 0.5e-9:.6e} "
                             f"targ v({node}) val={vdd / 2} {edge}=1 td={at - 0.5e-9:.6e}")
    lines += [f".tran 5p {STOP_NS * 1e-9:.6e}", ".end"]
    return "\n".join(lines) + "\n", names


def delays(said, names):
    """{(cell tag, Arc): delay in ns}; CompareError when one is missing or
    garbled."""
    found = {}
    for line in said.splitlines():
        match = VALUE.match(line)
        if match is None:
            continue
        try:
            found[match.group(1)] = float(match.group(2)) * 1e9
        except ValueError:
            raise CompareError(f"ngspice printed {line.strip()!r}")
    missing = [name for name in names if name not in found]
    if missing:
        raise CompareError(f"no delay for {', '.join(missing[:3])}")
    result = {}
    for name in names:
        _, tag, edge, load = name.split("_")
        if found[name] <= 0:
            raise CompareError(f"{name} is {found[name]:.4g} ns, not a delay")
        result[tag, Arc(edge, int(load))] = found[name]
    return result


def ratios(found):
    """{Arc: ours over the kit's}."""
    return {arc: found["ours", arc] / found["kit", arc] for tag, arc in found if tag == "kit"}


def worst(table):
    """The arc with the greatest ratio; ties go to the first in arc order."""
    if not table:
        raise CompareError("no ratio to compare")
    return max(sorted(table, key=lambda arc: (arc.edge, arc.load_ff)), key=lambda arc: table[arc])


def slower(ratio):
    return ratio > 1.0


def extract(folder):
    """Both cells through signoff extract, into folder."""
    done = subprocess.run(["signoff", "extract", "signoff/furrow.toml", OURS, KIT,
                           "--to", str(folder), "--out", str(folder / "log")],
                          cwd=ROOT, capture_output=True, text=True, timeout=TIMEOUT)
    if done.returncode != 0:
        raise CompareError(f"signoff extract failed: {(done.stdout + done.stderr).strip()[-300:]}")
    return {cell: (folder / f"{cell}.spice").read_text() for cell in (OURS, KIT)}


def run(header, netlists, vdd, folder):
    text, names = deck(header, netlists, vdd)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "compare_wlbuf.sp").write_text(text)
    said = spice.run_batch(folder, "compare_wlbuf.sp", TIMEOUT)
    return delays(said, names)


def kit_header(corner):
    """The kit's models and temperature of a corner, and its supply."""
    found = spice.corner(corner)
    return f"{spice.models(found.process)}\n.temp {found.temp:g}", found.vdd


def measure(corner, netlists, folder):
    header, vdd = kit_header(corner)
    return run(header, netlists, vdd, folder / corner)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="compare_wlbuf.py")
    parser.add_argument("--corner", action="append", help="corner; the three CI corners unless given")
    parser.add_argument("--work", default="build/compare_wlbuf", help="run folder")
    arguments = parser.parse_args(argv)
    corners = arguments.corner or list(CORNERS)
    try:
        for corner in corners:
            kit_header(corner)
        for tool in ("signoff", "ngspice"):
            if shutil.which(tool) is None:
                raise CompareError(f"{tool} is not on PATH")
        folder = views.writable((ROOT / arguments.work).resolve(), "--work")
    except (spice.BadCorner, spice.SpiceError, CompareError, views.BadInput) as error:
        print(f"compare_wlbuf: {error}", file=sys.stderr)
        return 2
    try:
        netlists = extract(folder / "extracted")
        worst_ratio = 0.0
        print(f"{'corner':<14} {'edge':<5} {'load, fF':>8} {'ours, ns':>9} {'kit, ns':>8} {'ratio':>6}")
        for corner in corners:
            found = measure(corner, netlists, folder)
            table = ratios(found)
            for arc in sorted(table, key=lambda arc: (arc.edge, arc.load_ff)):
                print(f"{corner:<14} {arc.edge:<5} {arc.load_ff:>8} {found['ours', arc]:>9.4f} "
                      f"{found['kit', arc]:>8.4f} {table[arc]:>6.3f}")
            worst_ratio = max(worst_ratio, table[worst(table)])
    except (CompareError, spice.SpiceError, OSError) as error:
        print(f"compare_wlbuf: {error}", file=sys.stderr)
        return 1
    print(f"worst_ratio = {worst_ratio:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
