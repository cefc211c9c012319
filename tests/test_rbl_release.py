# ----------------------------------------------------------------------------
# test_rbl_release.py: rf_rdpd_1 releases RBL on a falling input
# ----------------------------------------------------------------------------

import os
import re
import shutil
import subprocess
import sys

import pytest
from liberty.parser import parse_liberty

import decks
from conftest import CASES, ROOT

FIXTURES = ROOT / "tests" / "fixtures"
CORNER = "tt_025C_1v80"
FRESH = ROOT / "build" / "test_rbl_release"
STA_EDGES = FIXTURES / f"sta_rdpd_release_{CORNER}.txt"
NS = 1e-9

# the release point that the plain transient repeats
SLEW = 0.15

HEAD = re.compile(r"^(\S+) -> (\S+) (.+)$")
EDGE = re.compile(r"^([v^]) -> (\S+) \S+$")


class ReleaseError(Exception):
    """A release arc or edge report that is missing, unreadable or wrong."""


def unquoted(value):
    return str(value).strip().strip('"')


def release_arc(text, related):
    """(input transitions, delays) in ns of the three_state_disable arc of
    rf_rdpd_1's RBL from related. RBL rises from 0 to Z after the input
    falls, so the arc must be negative_unate with cell_rise and
    rise_transition alone."""
    try:
        library = parse_liberty(text)
    except Exception as error:
        raise ReleaseError(f"the Liberty is not readable ({' '.join(str(error).split())[:120]})")
    cells = [cell for cell in library.get_groups("cell") if unquoted(cell.args[0]) == "rf_rdpd_1"]
    if len(cells) != 1:
        raise ReleaseError(f"the Liberty has {len(cells)} cells rf_rdpd_1")
    pins = [pin for pin in cells[0].get_groups("pin") if unquoted(pin.args[0]) == "RBL"]
    if len(pins) != 1:
        raise ReleaseError(f"rf_rdpd_1 has {len(pins)} pins RBL")
    arcs = [timing for timing in pins[0].get_groups("timing")
            if unquoted(timing.get("related_pin", "")) == related
            and unquoted(timing.get("timing_type", "")) == "three_state_disable"]
    if len(arcs) != 1:
        raise ReleaseError(f"RBL has {len(arcs)} three_state_disable arcs from {related}")
    arc = arcs[0]

    sense = unquoted(arc.get("timing_sense", ""))
    if sense != "negative_unate":
        raise ReleaseError(f"the release from {related} is '{sense}', and RBL is released as {related} falls")
    tables = sorted(group.group_name for group in arc.groups)
    if tables != ["cell_rise", "rise_transition"]:
        raise ReleaseError(f"the release from {related} has {' '.join(tables)}, not cell_rise and rise_transition")

    table = arc.get_group("cell_rise")
    try:
        slews, values = list(table.get_array("index_1")[0]), list(table.get_array("values")[0])
    except (TypeError, ValueError, AttributeError, IndexError) as error:
        raise ReleaseError(f"the release from {related} has no readable cell_rise ({error})")
    if not slews or len(slews) != len(values):
        raise ReleaseError(f"the release from {related} has {len(slews)} transitions and {len(values)} values")
    return slews, values


def simulated_sense(rise, fall, release):
    """The sense that a release at release implies: negative_unate when it
    lies nearer the input's fall than its rise, times at 50%."""
    before, after = abs(release - rise), abs(release - fall)
    if before == after:
        raise ReleaseError(f"the release at {release:.4g} s lies as near the input's rise as its fall")
    return "negative_unate" if after < before else "positive_unate"


def sta_edges(text):
    """{(from, to, role): [(input edge, output edge)]} of OpenSTA's
    report_edges."""
    found, head = {}, None
    for line in text.splitlines():
        if not line.strip():
            continue
        edge = EDGE.match(line.strip())
        if line.startswith(" ") and edge and head:
            found[head].append(edge.groups())
            continue
        match = HEAD.match(line)
        if match is None or line.startswith(" "):
            raise ReleaseError(f"report_edges printed {line!r}")
        head = match.groups()
        found[head] = []
    if not found or not all(found.values()):
        raise ReleaseError("report_edges printed no edge")
    return found


# ----------------------------------------------------------------------------
# the sense check
# ----------------------------------------------------------------------------

POSITIVE = CASES / "rdpd_release_positive.lib"


def test_positive_release_rejected():
    text = POSITIVE.read_text()
    with pytest.raises(ReleaseError, match="'positive_unate'"):
        release_arc(text, "A")
    slews, values = release_arc(text, "RWL")
    assert slews[2] == pytest.approx(SLEW) and values[2] == pytest.approx(-0.047849)


def test_release_without_sense():
    text = POSITIVE.read_text().replace('timing_sense : "negative_unate";', "")
    with pytest.raises(ReleaseError, match="''"):
        release_arc(text, "RWL")


def test_release_of_one_to_z():
    """A cell_fall would be a 1 to Z edge, which an open drain never makes."""
    text = POSITIVE.read_text().replace('"negative_unate";\n                cell_rise', '"negative_unate";\n'
                                        '                cell_fall')
    with pytest.raises(ReleaseError, match="cell_fall"):
        release_arc(text, "RWL")


def test_release_short_table():
    text = POSITIVE.read_text().replace('values ("0.0186583, 0.00680433, ', 'values ("')
    with pytest.raises(ReleaseError, match="5 transitions and 3 values"):
        release_arc(text, "RWL")


@pytest.mark.parametrize("case, related, says", [("rdpd_release_positive.lib", "PCHB", "0 three_state_disable"),
                                                 ("wlbuf_moved.lib", "A", "0 cells"),
                                                 ("garbled.lib", "A", "not readable")])
def test_release_missing(case, related, says):
    with pytest.raises(ReleaseError, match=says):
        release_arc((CASES / case).read_text(), related)


@pytest.mark.parametrize("release, sense", [(4.49e-9, "positive_unate"), (4.51e-9, "negative_unate")])
def test_simulated_sense_either_side(release, sense):
    assert simulated_sense(2e-9, 7e-9, release) == sense
    late = {"positive_unate": "negative_unate", "negative_unate": "positive_unate"}
    assert simulated_sense(7e-9, 2e-9, release) == late[sense]


def test_simulated_sense_midway():
    # times that binary floating point holds exactly
    with pytest.raises(ReleaseError, match="as near"):
        simulated_sense(0.25, 0.75, 0.5)


def test_sta_edges_fixture():
    """OpenSTA's edges of rf_rdpd_1 from the Liberty of furrow lib at tt_025C_1v80."""
    found = sta_edges(STA_EDGES.read_text())
    for pin in ("A", "RWL"):
        assert found[pin, "RBL", "driver tristate disable"] == [("v", "0Z")]
        assert found[pin, "RBL", "driver tristate enable"] == [("^", "Z0")]


@pytest.mark.parametrize("text", ["", "A -> RBL driver tristate disable\n", "A -> RBL driver tristate disable\n"
                                  "  v => 0Z 0.03:0.03\n"])
def test_sta_edges_garbled(text):
    with pytest.raises(ReleaseError):
        sta_edges(text)


# ----------------------------------------------------------------------------
# a fresh Liberty against a plain transient and OpenSTA
# ----------------------------------------------------------------------------

@pytest.fixture(scope="module")
def fresh():
    """rf_rdpd_1 at tt_025C_1v80 as furrow lib writes it now."""
    done = subprocess.run([sys.executable, "-m", "furrow.cli", "lib", "--cell", "rf_rdpd_1", "--corners", CORNER,
                           "--out", str(FRESH), "-j", "2"], cwd=ROOT, capture_output=True, text=True, timeout=300)
    assert done.returncode == 0, done.stdout + done.stderr
    return FRESH / CORNER / f"furrow_{CORNER}.lib"


def test_release_against_plain(fresh, tmp_path):
    """The A and RWL releases at 0.15 ns, RBL rising through rf_pchg_keep_2
    with sixteen rf_rdpd_1 and 4 fF, against a plain transient of the
    extracted cells: the release lies nearer the input's fall than its
    rise, and its delay agrees within 5%."""
    typical = decks.corner(CORNER)
    cells = "".join(path.read_text() for path in decks.extracted("rf_rdpd_1", "rf_pchg_keep_2"))
    found = decks.run(CASES / "lib_release_plain.sp", cells, typical["vdd"], typical["temp"], tmp_path,
                      process=typical["process"])
    text = fresh.read_text()
    for pin in ("A", "RWL"):
        slews, values = release_arc(text, pin)
        rise, fall, release = (found[f"{pin.lower()}_{event}"] for event in ("rise", "fall", "release"))
        assert simulated_sense(rise, fall, release) == "negative_unate", pin
        assert slews[2] == pytest.approx(SLEW)
        assert values[2] * NS == pytest.approx(release - fall, rel=0.05), pin


def test_release_edges_sta(fresh):
    """OpenSTA reads the fresh Liberty's releases as falling inputs to Z."""
    program = shutil.which("sta")
    assert program, "sta is not on PATH"
    done = subprocess.run([program, "-no_init", "-no_splash", "-exit", "rdpd_release.tcl"], cwd=CASES,
                          env=dict(os.environ, RDPD_LIBERTY=str(fresh)), capture_output=True, text=True,
                          timeout=60)
    assert done.returncode == 0, done.stdout + done.stderr
    assert sta_edges(done.stdout) == sta_edges(STA_EDGES.read_text())
