# ----------------------------------------------------------------------------
# test_gen.py: furrow gen outputs, site widths and bad inputs
# ----------------------------------------------------------------------------

import os
import re
import shutil

import pytest

from furrow import table
from furrow.views import CELLS
from furrow.recipes import layout

from conftest import CASES, ROOT

VIEWS = ("mag", "cdl", "v", "lef")

# unithd site width at magscale 1 2
SITE = 92


def test_gen_twice_is_byte_equal(furrow, tmp_path):
    for run in ("first", "second"):
        done = furrow("gen", "rf_rdpd", "--drive", "1", "--out", tmp_path / run)
        assert done.returncode == 0, done.stderr
    for ext in VIEWS:
        first = (tmp_path / "first" / f"rf_rdpd_1.{ext}").read_bytes()
        second = (tmp_path / "second" / f"rf_rdpd_1.{ext}").read_bytes()
        assert first == second, ext


def test_gen_first_lines(furrow, tmp_path):
    done = furrow("gen", "rf_rdpd", "--drive", "1", "--out", tmp_path)
    assert done.returncode == 0, done.stderr
    first = {ext: (tmp_path / f"rf_rdpd_1.{ext}").read_text().splitlines()[0] for ext in VIEWS}
    assert first["mag"] == "magic"
    assert first["v"] == "// furrow gen rf_rdpd --drive 1"
    assert first["lef"] == "# furrow gen rf_rdpd --drive 1"
    assert first["cdl"].startswith("* furrow gen rf_rdpd --drive 1")


# A listed miss: rf_rmerge4_2 is not drawn yet, and stands on the pending list.
NOT_DRAWN = pytest.mark.xfail(raises=table.NotBuilt, strict=True,
                              reason="rf_rmerge4_2 is not drawn yet")


@pytest.mark.parametrize("family, drive", [
    ("rf_rdpd", 1),
    ("rf_rdpd", 2),
    ("rf_rmerge4", 1),
    pytest.param("rf_rmerge4", 2, marks=NOT_DRAWN),
    ("rf_bit_wl", 1),
    ("rf_pchg_keep", 2),
    ("rf_wlbuf", 4),
])
def test_width_on_site_grid(family, drive):
    found, _ = table.family_of(family)
    sized = table.at_drive(found, drive)
    text = layout(sized).mag_text()
    assert "magscale 1 2" in text
    box = re.search(r"^string FIXED_BBOX (-?\d+) (-?\d+) (-?\d+) (-?\d+)$", text, re.M)
    x0, _, x1, _ = map(int, box.groups())
    assert x0 == 0
    assert x1 > 0 and x1 % SITE == 0


def without_magic():
    folders = os.environ["PATH"].split(os.pathsep)
    kept = [f for f in folders if not shutil.which("magic", path=f)]
    return dict(os.environ, PATH=os.pathsep.join(kept))


def refused(furrow, tmp_path, family, drive):
    """The one line of a request that furrow gen refuses as a bad input,
    leaving no --out folder."""
    out = tmp_path / "out"
    done = furrow("gen", family, "--drive", drive, "--out", out)
    assert done.returncode == 2
    lines = done.stderr.splitlines()
    assert len(lines) == 1, lines
    assert not out.exists()
    return lines[0]


@pytest.mark.parametrize("family, drive, named", [
    ("rf_nope", "1",   "rf_nope"),
    ("rf_rdpd", "0",   "'0'"),
    ("rf_rdpd", "1.5", "'1.5'"),
    ("rf_rdpd", "x",   "'x'"),
])
def test_bad_request(furrow, tmp_path, family, drive, named):
    assert named in refused(furrow, tmp_path, family, drive)


# Each table lists the drives it makes; another drive is refused before it is
# drawn, even one that the recipe could draw.
@pytest.mark.parametrize("family, drive, listed", [
    ("rf_bit_wl",    "2", "1"),
    ("rf_pchg_keep", "3", "2 4"),
    ("rf_pchg_keep", "1", "2 4"),
    ("rf_rdpd",      "3", "1 2"),
    ("rf_wlbuf",     "2", "4 8"),
    ("rf_wlbuf",     "3", "4 8"),
    ("rf_wlbuf",     "5", "4 8"),
])
def test_drive_not_in_the_table(furrow, tmp_path, family, drive, listed):
    assert refused(furrow, tmp_path, family, drive) == \
        f"furrow gen: drive {drive} of {family} is not one of its table's drives {listed}"


@pytest.mark.parametrize("family", ["../cells/rf_rdpd", "cells/rf_rdpd", "rf_rdpd.toml",
                                    str(ROOT / "cells" / "rf_rdpd"), "~/rf_rdpd", "."])
def test_family_given_as_a_path(furrow, tmp_path, family):
    assert refused(furrow, tmp_path, family, "1") == \
        f"furrow gen: family {family!r} is not a bare name of a table in cells/, such as rf_rdpd"


# A drive too wide to draw is refused at once, before the table is scaled:
# 10**20 once took 23.5 GB before it was killed.
@pytest.mark.parametrize("family, drive", [
    ("rf_wlbuf", "100000000000000000000"),
    ("rf_rdpd", "100000000000000000000"),
    ("rf_wlbuf", "119"),
    ("rf_rmerge4", "16"),
])
def test_drive_wider_than_the_largest_cell(furrow, tmp_path, family, drive):
    said = refused(furrow, tmp_path, family, drive)
    assert f"drive {drive} of {family}" in said and "50 um" in said


def test_least_width_bounds_the_drawn_cells():
    """The estimate stays under every library cell's width, so it refuses no
    cell that fits, and reaches WIDTH_MAX just past rf_wlbuf's drive 118."""
    for family, drive in CELLS:
        found, _ = table.family_of(family)
        lef = (ROOT / "views" / "lef" / f"{family}_{drive}.lef").read_text()
        width = float(re.search(r"SIZE (\S+) BY", lef).group(1))
        assert table.least_width(found, drive) <= width
    wlbuf, _ = table.family_of("rf_wlbuf")
    assert table.least_width(wlbuf, 118) <= table.WIDTH_MAX < table.least_width(wlbuf, 119)


def test_out_under_a_file(furrow, tmp_path):
    blocker = tmp_path / "blocker"
    blocker.write_text("")
    done = furrow("gen", "rf_rdpd", "--drive", "1", "--out", blocker / "out")
    assert done.returncode == 2
    assert "--out" in done.stderr
    assert len(done.stderr.splitlines()) == 1
    assert blocker.read_text() == ""
    assert sorted(p.name for p in tmp_path.iterdir()) == ["blocker"]


def test_magic_missing(furrow, tmp_path):
    out = tmp_path / "out"
    done = furrow("gen", "rf_rdpd", "--drive", "1", "--out", out, env=without_magic())
    assert done.returncode == 2
    assert "magic" in done.stderr
    assert len(done.stderr.splitlines()) == 1
    assert not out.exists() or not any(out.iterdir())


# nand2 has no layout recipe. The case rf_rmerge4's keeper pfet is 0.005 um
# wider than the 0.465 um that keeps licon.9 from its gate contact.
@pytest.mark.parametrize("family, code, words", [
    ("nand2",      1, "no layout recipe"),
    ("rf_rmerge4", 2, "does not fit"),
])
def test_case_tables_leave_nothing(furrow, tmp_path, family, code, words):
    out = tmp_path / "out"
    env = dict(os.environ, FURROW_CELLS=str(CASES))
    done = furrow("gen", family, "--drive", "1", "--out", out, env=env)
    assert done.returncode == code
    assert words in done.stderr
    assert len(done.stderr.splitlines()) == 1
    assert not out.exists()


# rf_rmerge4's table lists drive 2, which its recipe does not draw yet
def test_drive_not_built_yet(furrow, tmp_path):
    assert refused(furrow, tmp_path, "rf_rmerge4", "2") == \
        "furrow gen: drive 2 of rf_rmerge4 is not built yet, since its recipe draws drive 1 only"


# rf_rmerge4_1 within 16 sites (7.36 um), beside or4_1's 6
def test_rmerge4_in_eighteen_sites():
    found, _ = table.family_of("rf_rmerge4")
    assert layout(table.at_drive(found, 1)).width <= 18 * SITE


def test_wlbuf4_in_six_sites():
    """No wider than sky130_fd_sc_hd__buf_4."""
    found, _ = table.family_of("rf_wlbuf")
    assert layout(table.at_drive(found, 4)).width <= 6 * SITE


def test_views_gds_a_file(furrow, tmp_path):
    blocker = tmp_path / "gds"
    blocker.write_text("kept")
    done = furrow("views", "--out", tmp_path / "views", "--gds", blocker)
    assert done.returncode == 2
    assert done.stderr.strip() == f"furrow views: --gds {blocker} is a file, not a folder"
    assert blocker.read_text() == "kept"
    assert not any((tmp_path / "views").iterdir())
