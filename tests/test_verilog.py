# ----------------------------------------------------------------------------
# test_verilog.py: specify delays of the models against their Liberty
# ----------------------------------------------------------------------------

import re
import subprocess

import pytest
from liberty.parser import parse_liberty
from liberty.types import select_cell, select_pin, select_timing_group

from furrow import table, verilog
from furrow.views import CELLS, command

from conftest import CASES, ROOT

LIBERTY = ROOT / "lib" / "tt_025C_1v80" / "furrow_tt_025C_1v80.lib"
MODELS = ROOT / "views" / "verilog"

# ----------------------------------------------------------------------------
# which table entry each delay and limit is
# ----------------------------------------------------------------------------

# One row per value of a specify statement: its place in the statement, then
# the Liberty pin, related_pin, timing_type, table and index it comes from.
# The table names the edge: cell_rise is the output rising, fall_constraint
# the data falling. An empty index is a scalar table.
EXPECTED = [
    ("rf_bit_wl_1",    "(D => Q)",                          0, "Q",   "D",     "combinational",       "cell_rise",       (2, 2)),
    ("rf_bit_wl_1",    "(D => Q)",                          1, "Q",   "D",     "combinational",       "cell_fall",       (2, 2)),
    ("rf_bit_wl_1",    "(posedge WL => (Q +: D))",          0, "Q",   "WL",    "rising_edge",         "cell_rise",       (2, 2)),
    ("rf_bit_wl_1",    "(posedge WL => (Q +: D))",          1, "Q",   "WL",    "rising_edge",         "cell_fall",       (2, 2)),
    ("rf_bit_wl_1",    "$setuphold(negedge WL, posedge D)", 0, "D",   "WL",    "setup_falling",       "rise_constraint", (1, 1)),
    ("rf_bit_wl_1",    "$setuphold(negedge WL, posedge D)", 1, "D",   "WL",    "hold_falling",        "rise_constraint", (1, 1)),
    ("rf_bit_wl_1",    "$setuphold(negedge WL, negedge D)", 0, "D",   "WL",    "setup_falling",       "fall_constraint", (1, 1)),
    ("rf_bit_wl_1",    "$setuphold(negedge WL, negedge D)", 1, "D",   "WL",    "hold_falling",        "fall_constraint", (1, 1)),

    ("rf_pchg_keep_2", "(BL => Y)",                         0, "Y",   "BL",    "combinational",       "cell_rise",       (2, 2)),
    ("rf_pchg_keep_2", "(BL => Y)",                         1, "Y",   "BL",    "combinational",       "cell_fall",       (2, 2)),
    ("rf_pchg_keep_2", "(PCHB => Y)",                       0, "Y",   "PCHB",  "falling_edge",        "cell_fall",       (2, 2)),

    # RBL only falls when enabled, so cell_fall fills the rise place too
    ("rf_rdpd_1",      "(A => RBL)",                        0, "RBL", "A",     "three_state_enable",  "cell_fall",       (2, 2)),
    ("rf_rdpd_1",      "(A => RBL)",                        1, "RBL", "A",     "three_state_enable",  "cell_fall",       (2, 2)),
    ("rf_rdpd_1",      "(A => RBL)",                        2, "RBL", "A",     "three_state_disable", "cell_rise",       (0,)),
    ("rf_rdpd_1",      "(RWL => RBL)",                      0, "RBL", "RWL",   "three_state_enable",  "cell_fall",       (2, 2)),
    ("rf_rdpd_1",      "(RWL => RBL)",                      1, "RBL", "RWL",   "three_state_enable",  "cell_fall",       (2, 2)),
    ("rf_rdpd_1",      "(RWL => RBL)",                      2, "RBL", "RWL",   "three_state_disable", "cell_rise",       (0,)),

    ("rf_rmerge4_1",   "(N => Y)",                          0, "Y",   "N",     "combinational",       "cell_rise",       (2, 2)),
    ("rf_rmerge4_1",   "(E => Y)",                          0, "Y",   "E",     "combinational",       "cell_rise",       (2, 2)),
    ("rf_rmerge4_1",   "(W => Y)",                          0, "Y",   "W",     "combinational",       "cell_rise",       (2, 2)),
    ("rf_rmerge4_1",   "(S => Y)",                          0, "Y",   "S",     "combinational",       "cell_rise",       (2, 2)),
    ("rf_rmerge4_1",   "(M => Y)",                          0, "Y",   "M",     "combinational",       "cell_rise",       (2, 2)),
    ("rf_rmerge4_1",   "(U => Y)",                          0, "Y",   "U",     "combinational",       "cell_rise",       (2, 2)),
    ("rf_rmerge4_1",   "(U => Y)",                          1, "Y",   "U",     "combinational",       "cell_fall",       (2, 2)),
    ("rf_rmerge4_1",   "(EVALB => Y)",                      0, "Y",   "EVALB", "combinational",       "cell_rise",       (2, 2)),
    ("rf_rmerge4_1",   "(EVALB => Y)",                      1, "Y",   "EVALB", "combinational",       "cell_fall",       (2, 2)),
    ("rf_rmerge4_1",   "$setup(negedge N, posedge PCHB)",   0, "N",   "PCHB",  "setup_rising",        "fall_constraint", (1, 1)),
    ("rf_rmerge4_1",   "$hold(negedge PCHB, negedge N)",    0, "N",   "PCHB",  "hold_falling",        "fall_constraint", ()),
    ("rf_rmerge4_1",   "$setup(negedge E, posedge PCHB)",   0, "E",   "PCHB",  "setup_rising",        "fall_constraint", (1, 1)),
    ("rf_rmerge4_1",   "$hold(negedge PCHB, negedge E)",    0, "E",   "PCHB",  "hold_falling",        "fall_constraint", ()),
    ("rf_rmerge4_1",   "$setup(negedge W, posedge PCHB)",   0, "W",   "PCHB",  "setup_rising",        "fall_constraint", (1, 1)),
    ("rf_rmerge4_1",   "$hold(negedge PCHB, negedge W)",    0, "W",   "PCHB",  "hold_falling",        "fall_constraint", ()),
    ("rf_rmerge4_1",   "$setup(negedge S, posedge PCHB)",   0, "S",   "PCHB",  "setup_rising",        "fall_constraint", (1, 1)),
    ("rf_rmerge4_1",   "$hold(negedge PCHB, negedge S)",    0, "S",   "PCHB",  "hold_falling",        "fall_constraint", ()),
    ("rf_rmerge4_1",   "$setup(negedge M, posedge PCHB)",   0, "M",   "PCHB",  "setup_rising",        "fall_constraint", (1, 1)),
    ("rf_rmerge4_1",   "$hold(negedge PCHB, negedge M)",    0, "M",   "PCHB",  "hold_falling",        "fall_constraint", ()),

    ("rf_wlbuf_4",     "(A => X)",                          0, "X",   "A",     "combinational",       "cell_rise",       (2, 2)),
    ("rf_wlbuf_4",     "(A => X)",                          1, "X",   "A",     "combinational",       "cell_fall",       (2, 2)),
]

LIBRARY_CELLS = [f"{family}_{drive}" for family, drive in CELLS]


# ----------------------------------------------------------------------------
# reading both sides
# ----------------------------------------------------------------------------

def statements(text):
    """{statement: [values]} of the one specify block of a model."""
    blocks = re.findall(r"(?s)\bspecify\b(.*?)\bendspecify\b", text)
    assert len(blocks) == 1, f"{len(blocks)} specify blocks"
    body = re.sub(r"//[^\n]*", "", blocks[0])
    found = {}
    for statement in filter(None, (" ".join(part.split()) for part in body.split(";"))):
        check = re.fullmatch(r"(\$\w+)\((.*)\)", statement)
        if check:
            words = [word.strip() for word in check.group(2).split(",")]
            key, values = f"{check.group(1)}({words[0]}, {words[1]})", words[2:]
        else:
            path = re.fullmatch(r"(\(.*\)) = \(?([^()]*)\)?", statement)
            assert path, f"unread statement {statement}"
            key, values = path.group(1), path.group(2).split(",")
        assert key not in found, f"{key} twice"
        found[key] = [float(value) for value in values]
    return found


def entry(library, cell, pin, related, kind, name, index):
    timing = select_timing_group(select_pin(select_cell(library, cell), pin), related,
                                 timing_type=kind)
    values = timing.get_group(name).get_array("values")
    if len(index) == 2:
        return float(values[index])
    if len(index) == 1:
        assert values.shape[0] == 1, f"{name} is not one-dimensional"
        return float(values[0][index[0]])
    assert values.shape == (1, 1), f"{name} is not a scalar"
    return float(values[0][0])


def misses(cell, text, library):
    """Values of a model's specify block that are not their named entry."""
    found = statements(text)
    rows = [row for row in EXPECTED if row[0] == cell]
    named = {(statement, place) for _, statement, place, *_ in rows}
    held = {(statement, place) for statement, values in found.items() for place in range(len(values))}
    wrong = [f"{statement} value {place} is not in the table of expectations"
             for statement, place in sorted(held - named)]
    wrong += [f"{statement} value {place} is not in the model" for statement, place in sorted(named - held)]
    for _, statement, place, pin, related, kind, name, index in rows:
        if (statement, place) not in held:
            continue
        want = entry(library, cell, pin, related, kind, name, index)
        got = found[statement][place]
        if got != want:
            where = "".join(f"[{i}]" for i in index)
            wrong.append(f"{statement} value {place} is {got}, {kind} {name}{where} is {want}")
    return wrong


@pytest.fixture(scope="module")
def library():
    return parse_liberty(LIBERTY.read_text())


def sized(cell):
    family, _, drive = cell.rpartition("_")
    found, _ = table.family_of(family)
    return table.at_drive(found, int(drive))


# ----------------------------------------------------------------------------
# committed models
# ----------------------------------------------------------------------------

def test_every_cell_has_expectations():
    assert sorted({row[0] for row in EXPECTED}) == sorted(LIBRARY_CELLS)


@pytest.mark.parametrize("cell", LIBRARY_CELLS)
def test_delays_are_their_entries(cell, library):
    text = (MODELS / f"{cell}.v").read_text()
    assert misses(cell, text, library) == []


@pytest.mark.parametrize("cell", LIBRARY_CELLS)
def test_committed_model_is_written_from_the_liberty(cell):
    family, _, drive = cell.rpartition("_")
    text = verilog.write(sized(cell), command(family, drive))
    assert text == (MODELS / f"{cell}.v").read_text()


@pytest.mark.parametrize("cell", LIBRARY_CELLS)
@pytest.mark.parametrize("flags", [[], ["-gspecify"]], ids=["plain", "specify"])
def test_model_compiles(cell, flags, tmp_path):
    done = subprocess.run(["iverilog", "-g2012", *flags, "-o", str(tmp_path / "model.vvp"),
                           str(MODELS / f"{cell}.v")],
                          capture_output=True, text=True, timeout=60)
    assert done.returncode == 0, done.stderr
    said = [line for line in done.stderr.splitlines()
            if "Timing checks are not supported" not in line]
    assert said == []


# ----------------------------------------------------------------------------
# a moved entry, and Liberty that cannot be read
# ----------------------------------------------------------------------------

def test_moved_entry_is_caught():
    moved = parse_liberty((CASES / "wlbuf_moved.lib").read_text())
    text = (MODELS / "rf_wlbuf_4.v").read_text()
    assert misses("rf_wlbuf_4", text, moved) == [
        "(A => X) value 0 is 0.163303, combinational cell_rise[2][2] is 0.173303"]


def test_model_follows_the_moved_entry():
    liberty = CASES / "wlbuf_moved.lib"
    text = verilog.write(sized("rf_wlbuf_4"), "furrow gen rf_wlbuf --drive 4", liberty)
    assert misses("rf_wlbuf_4", text, parse_liberty(liberty.read_text())) == []
    assert statements(text) == {"(A => X)": [0.173303, 0.210584]}


def test_missing_liberty_fails(tmp_path):
    with pytest.raises(table.TableError, match="no such Liberty"):
        verilog.write(sized("rf_wlbuf_4"), "furrow gen rf_wlbuf --drive 4", tmp_path / "absent.lib")


def test_garbled_liberty_fails():
    with pytest.raises(table.TableError, match="not readable as Liberty"):
        verilog.write(sized("rf_wlbuf_4"), "furrow gen rf_wlbuf --drive 4", CASES / "garbled.lib")


def test_cell_outside_the_liberty_has_no_specify():
    text = verilog.write(sized("rf_rdpd_2"), "furrow gen rf_rdpd --drive 2")
    assert "specify" not in text
    assert "timescale" not in text
