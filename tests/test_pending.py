# ----------------------------------------------------------------------------
# test_pending.py: library cells against the pending cell rows
# ----------------------------------------------------------------------------

import tomllib

from conftest import ROOT


def test_pending_cells_are_not_in_the_library():
    config = tomllib.loads((ROOT / "signoff" / "furrow.toml").read_text())
    library = set(config["library"]["cells"])
    pending = set()
    for line in (ROOT / "signoff" / "pending").read_text().splitlines():
        key = line.split("#")[0].split()
        if key and key[0].startswith("brief:cell:"):
            pending.add(key[0].removeprefix("brief:cell:"))
    assert not library & pending, f"library cells with a brief:cell row: {sorted(library & pending)}"
