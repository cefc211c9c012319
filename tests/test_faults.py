# ----------------------------------------------------------------------------
# test_faults.py: planted faults of the rf_rmerge4 table
# ----------------------------------------------------------------------------

import shutil
import subprocess

import pytest

from furrow import table

from conftest import ROOT

FAULTS = ROOT / "tests" / "faults"
TABLE = ROOT / "cells" / "rf_rmerge4.toml"
EXCHANGED = {"N": "U", "U": "N"}


def patched_table(tmp_path, name):
    (tmp_path / "cells").mkdir()
    shutil.copy(TABLE, tmp_path / "cells")
    patch = FAULTS / f"{name}.patch"
    done = subprocess.run(["git", "apply", str(patch)], cwd=tmp_path,
                          capture_output=True, text=True)
    assert done.returncode == 0, done.stdout + done.stderr
    return tmp_path / "cells" / TABLE.name


@pytest.mark.parametrize("name", ["u_swapped", "precharge_on_evalb"])
def test_patch_says_it_is_a_test_bug(name):
    first = (FAULTS / f"{name}.patch").read_text().splitlines()[0]
    assert first.lower().startswith("deliberate test bug")


def test_u_swapped_exchanges_n_and_u(tmp_path):
    clean = table.load(TABLE)
    found = table.load(patched_table(tmp_path, "u_swapped"))
    assert [device.name for device in found.devices] == [device.name for device in clean.devices]
    assert {device.g for device in clean.devices} >= {"N", "U"}

    for before, after in zip(clean.devices, found.devices):
        assert after.g == EXCHANGED.get(before.g, before.g), before.name
        assert (after.d, after.s, after.model) == (before.d, before.s, before.model)


def test_precharge_on_evalb_leaves_pchb_unused(tmp_path):
    path = patched_table(tmp_path, "precharge_on_evalb")
    with pytest.raises(table.TableError, match="port PCHB reaches no device"):
        table.load(path)
