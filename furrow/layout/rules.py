# ----------------------------------------------------------------------------
# rules.py: sky130A rule values and the row template
# ----------------------------------------------------------------------------

# Magic internal units at magscale 1 2: 1 unit = 0.005 um
UNIT_UM = 0.005


def units(um):
    return int(round(um / UNIT_UM))


# row template of sky130_fd_sc_hd
SITE = units(0.46)
HEIGHT = units(2.72)
RAIL_MET1_HALF = units(0.24)
RAIL_LI_HALF = units(0.085)
NWELL_BOTTOM = units(1.305)
NWELL_TOP = units(2.91)
NWELL_OUT = units(0.19)
N_BOTTOM = units(0.235)
P_TOP = units(2.485)

# li1 and met2 tracks across the row, met1 tracks up it, as the sky130hd platform gives them
TRACK_X = units(0.23)
TRACK_X_PITCH = units(0.46)
TRACK_Y = units(0.17)
TRACK_Y_PITCH = units(0.34)

# diffusion and poly
DIFF_SPACE = units(0.27)          # difftap.3
DIFF_EDGE = units(0.135)          # half of difftap.3, so abutted cells keep it
POLY_SPACE = units(0.21)          # poly.2
POLY_ENDCAP = units(0.13)         # poly.8
POLY_DIFF_SPACE = units(0.075)    # poly.4
SOURCE_DRAIN = units(0.25)        # poly.7
GATE_TO_LICON = units(0.05)       # licon.11 beside a standard-cell gate
LICON = units(0.17)               # licon.1
LICON_SPACE = units(0.17)         # licon.2
LICON_DIFF_END = units(0.06)      # licon.5c
LICON_DIFF_SIDE = units(0.04)     # licon.5a
POLY_LICON_X = units(0.05)        # licon.8
POLY_LICON_Y = units(0.08)        # licon.8a
POLY_LICON_TO_DIFF = units(0.19)  # licon.14
POLY_LICON_TO_PDIFF = units(0.235)  # licon.9 with psdm.5a

# local interconnect
LI_WIDTH = units(0.17)            # li.1
LI_SPACE = units(0.17)            # li.3
LI_LICON_END = units(0.08)        # li.5
LI_AREA = 0.0561 / UNIT_UM ** 2   # li.6

# mcon and met1
MCON = units(0.17)                # mcon.1
MCON_SPACE = units(0.19)          # mcon.2
MET1_WIDTH = units(0.14)          # met1.1
MET1_SPACE = units(0.14)          # met1.2
MET1_MCON = units(0.03)           # met1.4
MET1_MCON_END = units(0.06)       # met1.5
MET1_AREA = 0.083 / UNIT_UM ** 2  # met1.6
MET1_EDGE = units(0.07)
LI_EDGE = units(0.085)

# derived spans
SHARED_GAP = 2 * GATE_TO_LICON + LICON                  # gate edge to gate edge over a contact
END_REGION = GATE_TO_LICON + LICON + LICON_DIFF_END     # gate edge to diffusion end
BREAK_GAP = 2 * END_REGION + DIFF_SPACE
STEP_GAP = SOURCE_DRAIN + POLY_DIFF_SPACE               # gate to gate where the width steps
PAD_HALF_X = LICON // 2 + POLY_LICON_X
PAD_HALF_Y = LICON // 2 + POLY_LICON_Y
PAD_CENTRE_FROM_DIFF = POLY_LICON_TO_DIFF + LICON // 2
PAD_CENTRE_FROM_PDIFF = POLY_LICON_TO_PDIFF + LICON // 2
SPACER = units(0.58)              # gate to an empty routing column, clear of its end contacts
RISER_EXTRA = units(0.23)         # a wider shared slot where met1 or li rises between gate contacts
PAD_LI_HALF_Y = LICON // 2 + LI_LICON_END + units(0.005)   # li.6 with a grid step to spare
PAD_FROM_LICON = LICON // 2 + LI_LICON_END + LI_SPACE + PAD_LI_HALF_Y
FIRST_LICON_CENTRE = units(0.51)  # on the lowest met1 track, so an mcon can stand on it

# implant bands across the whole cell, as the rows of sky130_fd_sc_hd carry them
IMPLANTS = {
    "NSDM": (units(-0.19), units(1.015)),
    "PSDM": (units(1.355), units(2.91)),
    "HVTP": (units(1.25), units(2.72)),
}

HVTP_TO_PFET = units(0.18)        # hvtp.4
HVTP_WIDTH = units(0.38)          # hvtp.1

SPACING = {"li": LI_SPACE, "met1": MET1_SPACE, "mcon": MCON_SPACE}
