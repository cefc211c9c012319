# ----------------------------------------------------------------------------
# test_cdl.py: device counts and nets of the CDL views
# ----------------------------------------------------------------------------

import pytest

from furrow import cdl, table


@pytest.mark.parametrize("family, drive, count, device", [
    ("rf_rdpd",    1,  2, "XMNRWL RBL RWL stack VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15"),
    ("rf_rdpd",    2,  4, "XMNA_2 stack_2 A VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15"),
    ("rf_rmerge4", 1, 23, "XMPYX_3 Y x y_stack_3 VPB sky130_fd_pr__pfet_01v8 w=0.64 l=0.15"),
    ("rf_rmerge4", 2, 37, "XMPYB_6 y_stack_6 block VPWR VPB sky130_fd_pr__pfet_01v8 w=0.64 l=0.15"),
    ("rf_bit_wl",  1, 10, "XMPPASS stored closed D VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15"),
    ("rf_pchg_keep", 2, 6, "XMPWEAK keep VGND VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.84 l=1"),
    ("rf_pchg_keep", 4, 9, "XMPKEEP_2 BL Y keep VPB sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15"),
    ("rf_wlbuf",   4, 10, "XMPOUT_4 X inverted VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15"),
])
def test_devices(family, drive, count, device):
    found, _ = table.family_of(family)
    text = cdl.write(table.at_drive(found, drive), f"furrow gen {family} --drive {drive}")
    lines = text.splitlines()
    assert sum(line.startswith("X") for line in lines) == count
    assert device in lines
