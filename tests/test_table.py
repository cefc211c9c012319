# ----------------------------------------------------------------------------
# test_table.py: table rules just past their limits
# ----------------------------------------------------------------------------

import pytest

from furrow import table

from conftest import CASES


def test_nand2_at_the_limits():
    found = table.load(CASES / "nand2.toml")
    first = found.devices[0]
    assert (first.model, first.w, first.l) == ("nfet_01v8", 0.42, 0.15)


@pytest.mark.parametrize("case, words", [
    ("nand2_narrow",  "W 0.41 um is under the least 0.42"),
    ("nand2_short",   "L 0.145 um is under the least 0.15"),
    ("nand2_offgrid", "0.422 um is off the 0.005 um grid"),
    ("nand2_model",   "unknown device nfet_05v0"),
    ("nand2_once",    "is used once"),
    ("nand2_unused",  "port C reaches no device"),
    ("nand2_bulk",    "bulk VPB is not VNB"),
    ("nand2_nokit",   "kit nokit"),
])
def test_broken_rule(case, words):
    with pytest.raises(table.TableError) as caught:
        table.load(CASES / f"{case}.toml")
    message = str(caught.value)
    assert words in message
    assert "\n" not in message


def test_missing_table(tmp_path):
    with pytest.raises(table.TableError, match="no such table"):
        table.load(tmp_path / "absent.toml")


def test_garbled_table():
    with pytest.raises(table.TableError, match="not TOML"):
        table.load(CASES / "garbled.toml")
