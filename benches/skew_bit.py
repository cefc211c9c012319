# ----------------------------------------------------------------------------
# skew_bit.py: least hold of D against a late WLB
# ----------------------------------------------------------------------------

import argparse
import os
import re
import sys
from dataclasses import dataclass
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from furrow.lib import spice  # noqa: E402

NS = 1e-9
CELL = "rf_bit_wl_1"
SKEWS_NS = (0.0, 0.1, 0.2, 0.3)

# 20% to 80% transitions of WL and D, the middle of the Liberty's grid
TRANSITION_NS = 0.3
RAMP_NS = TRANSITION_NS / 0.6

# Gaps from WL falling to D moving, both at 50%. A coarse row finds the
# boundary, a fine row places it.
COARSE = [round(-0.8 + 0.05 * k, 3) for k in range(33)]
FINE_STEP_NS = 0.0025

WRITE_NS = 2.0
SETTLE_NS = 3.0
TIMEOUT = 600
VALUE = re.compile(r"^\s*(end_\d+)\s*=\s*(\S+)\s*$")


class BenchError(Exception):
    """ngspice failed, or printed a value that is missing or garbled."""


@dataclass(frozen=True)
class Case:
    level: int
    skew_ns: float


def ports(netlist):
    """The pins of rf_bit_wl_1 in the netlist, in order."""
    found = re.search(rf"^\.subckt\s+{CELL}\s+(.*)$", netlist, re.I | re.M)
    if found is None:
        raise BenchError(f"the netlist holds no {CELL}")
    return found.group(1).split()


def kept(stored, vdd, level):
    """Whether the bit still holds the value that D moved away from: the
    stored node on the old value's side of 50%."""
    return stored < 0.5 * vdd if level else stored > 0.5 * vdd


def least_hold(rows):
    """The least gap from which every larger gap keeps the old value. rows
    are (gap, kept) in any order. None when even the least gap keeps it;
    BenchError when the largest gap does not."""
    rows = sorted(rows)
    if not rows:
        raise BenchError("no gap was simulated")
    if not rows[-1][1]:
        raise BenchError(f"D written over even at the longest gap, {rows[-1][0]:.4g} ns")
    last = len(rows) - 1
    while last > 0 and rows[last - 1][1]:
        last -= 1
    return None if last == 0 else rows[last][0]


def deck(header, netlist, vdd, cases, gaps):
    """One transient with a copy of the bit for every (case, gap)."""
    pins = ports(netlist)
    late = "WLB" in pins
    edge = WRITE_NS * NS
    ramp = RAMP_NS * NS
    stop = edge + max(gaps[-1] for gaps in gaps.values()) * NS + ramp + SETTLE_NS * NS
    lines = ["* skew_bit: copies of rf_bit_wl_1, D moving after WL falls", header, spice.OPTIONS,
             netlist, "Vpwr vpwr 0 {:.4g}".format(vdd), "Vgnd vgnd 0 0",
             f"Vwl wl 0 pwl(0 {vdd} {edge - ramp / 2:.6e} {vdd} {edge + ramp / 2:.6e} 0)"]
    index = {}
    for number, case in enumerate(cases):
        wlb = f"wlb_{number}"
        if late:
            start = edge + case.skew_ns * NS - ramp / 2
            lines.append(f"Vwlb_{number} {wlb} 0 pwl(0 0 {start:.6e} 0 {start + ramp:.6e} {vdd})")
        old = vdd * (1 - case.level)
        for gap in gaps[case]:
            copy = len(index)
            index[copy] = (case, gap)
            move = edge + gap * NS - ramp / 2
            lines.append(f"Vd_{copy} d_{copy} 0 pwl(0 {old} {move:.6e} {old} {move + ramp:.6e} "
                         f"{vdd * case.level})")
            nets = {"D": f"d_{copy}", "WL": "wl", "WLB": wlb, "VGND": "vgnd", "VNB": "vgnd",
                    "VPB": "vpwr", "VPWR": "vpwr", "Q": f"q_{copy}"}
            missing = [pin for pin in pins if pin not in nets]
            if missing:
                raise BenchError(f"{CELL} has pins the bench does not drive: {' '.join(missing)}")
            lines.append(f"X{copy} {' '.join(nets[pin] for pin in pins)} {CELL}")
            lines.append(f"Cq_{copy} q_{copy} 0 2f")
    lines.append(f".tran 20p {stop:.6e}")
    lines += [".control", "run"]
    lines += [f"meas tran end_{copy} find v(x{copy}.stored) at={stop:.6e}" for copy in index]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n", index


def run(text, folder):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "skew_bit.sp").write_text(text)
    try:
        return spice.run_batch(folder, "skew_bit.sp", TIMEOUT)
    except spice.SpiceError as error:
        raise BenchError(str(error))


def values(said, count):
    """{copy: stored voltage} from the run's output; BenchError when one is
    missing or garbled."""
    found = {}
    for line in said.splitlines():
        match = VALUE.match(line)
        if match is None:
            continue
        try:
            found[int(match.group(1)[4:])] = float(match.group(2))
        except ValueError:
            raise BenchError(f"ngspice printed {line.strip()!r}")
    missing = [copy for copy in range(count) if copy not in found]
    if missing:
        raise BenchError(f"no stored voltage for {len(missing)} of {count} copies")
    return found


def measure(header, netlist, vdd, folder):
    """{case: least hold in ns or None} for both data edges, at every skew
    when the cell has a WLB pin and once when it makes its own."""
    skews = SKEWS_NS if "WLB" in ports(netlist) else (0.0,)
    cases = [Case(level, skew) for skew in skews for level in (1, 0)]
    results = {}
    rows = {case: [] for case in cases}
    gaps = {case: COARSE for case in cases}
    for turn in ("coarse", "fine"):
        text, index = deck(header, netlist, vdd, cases, gaps)
        found = values(run(text, folder / turn), len(index))
        for copy, (case, gap) in index.items():
            rows[case].append((gap, kept(found[copy], vdd, case.level)))
        if turn == "fine":
            break
        for case in cases:
            hold = least_hold(rows[case])
            low = COARSE[0] if hold is None else hold - (COARSE[1] - COARSE[0])
            gaps[case] = [round(low + FINE_STEP_NS * k, 4) for k in range(21)]
    for case in cases:
        results[case] = least_hold(rows[case])
    return results


def name(case, own):
    edge = "rise" if case.level else "fall"
    return f"hold_{edge}_ns" if own else f"hold_{edge}_skew{round(case.skew_ns * 1000)}_ns"


def lines(results, own):
    """'name = value' lines; a hold below the shortest gap tried is said in
    words, never as a number."""
    said = []
    for case, hold in results.items():
        if hold is None:
            said.append(f"* {name(case, own)} is below {COARSE[0]} ns, the shortest gap tried")
        else:
            said.append(f"{name(case, own)} = {hold:.4f}")
    return said


def kit_header(corner):
    try:
        found = spice.corner(corner)
        return (f"{spice.models(found.process)}\n.temp {found.temp:g}", found.vdd)
    except (spice.BadCorner, spice.SpiceError) as error:
        raise BenchError(str(error))


def main(argv=None):
    parser = argparse.ArgumentParser(prog="skew_bit.py")
    parser.add_argument("--netlist", help="netlist holding rf_bit_wl_1; sign-off's unless given")
    parser.add_argument("--corner", help="corner such as ss_n40C_1v60; sign-off's unless given")
    parser.add_argument("--work", help="run folder; sign-off's unless given")
    arguments = parser.parse_args(argv)
    try:
        if arguments.corner:
            header, vdd = kit_header(arguments.corner)
        else:
            header = f".include {os.environ['SIGNOFF_HEADER']}"
            vdd = float(os.environ["SIGNOFF_VDD"])
        netlist = Path(arguments.netlist or os.environ["SIGNOFF_NETLIST"]).read_text()
        folder = Path(arguments.work or os.environ["SIGNOFF_DIR"])
    except KeyError as error:
        print(f"skew_bit: {error.args[0]} is not set and no option gives it", file=sys.stderr)
        return 2
    except (OSError, ValueError, BenchError) as error:
        print(f"skew_bit: {error}", file=sys.stderr)
        return 2
    try:
        results = measure(header, netlist, vdd, folder)
    except BenchError as error:
        print(f"skew_bit: {error}", file=sys.stderr)
        return 1
    print("\n".join(lines(results, "WLB" not in ports(netlist))))
    return 0


if __name__ == "__main__":
    sys.exit(main())
