# ----------------------------------------------------------------------------
# rf_rmerge4: read merge drawn at fixed places in eighteen sites
# ----------------------------------------------------------------------------

from ..layout.sheet import Sheet
from ..table import NotBuilt

SITES = 18

# gate centres, um: the NAND and inverter that make block, the Y stack, then
# the pull-downs with the precharge and keeper pfets over two of them, and the
# keeper's inverter at the right edge
EV, BE, BU = 0.51, 0.93, 1.35
YB1, YX1, YX2, YB2, YB3, YX3 = 2.36, 2.78, 3.20, 3.81, 4.23, 4.59
# the pull-downs stand two sites to the right of their place before the Y
# stack's third copy, with their pins
PULL = 0.92
M, N, E, W, S, KINV = (x + PULL for x in (4.43, 4.85, 5.27, 5.75, 6.23, 6.84))
EDGE = SITES * 0.46

# The Y stack's pfet_01v8 stand on the nwell's lowest line, 0.64 um wide, so
# that the hvtp hole over them closes 0.415 um below the row edge. Y leaves its
# last drain on met1 along the Y pin's track.
Y_END = YX3 + 0.21
P_LOW = (1.63, 1.97)
P_BAR = (2.465, 2.615)

# x reaches the Y stack's gates through a contact below YX3, right of the
# third copy's block bar, and its met1 lands on a riser between the stack's
# last VPWR and Y contacts, so that no x riser runs beside Y's riser between
# YX1 and YX2.
X_PAD = YX3 + 0.06
X_RISER = YX3 - 0.14
X_HEIGHT = 1.0
KINV_JOG = KINV - 0.13
# The keeper's 0.30 um gate stands 0.325 um from the precharge gate, so that
# x's diffusion steps from 0.46 to 0.42 um wide 0.25 um past the one and
# 0.075 um before the other (poly.7, poly.4).
KEEP = S + 0.07


def slot(a, b):
    return (a + b) / 2


def draw(table):
    if table.drive != 1:
        raise NotBuilt(f"drive {table.drive} of {table.family} is not built yet, since its recipe "
                       f"draws drive 1 only")
    sheet = Sheet(table, SITES)
    _runs(sheet)
    _gates(sheet)
    _wires(sheet)
    return sheet.finish()


def _runs(sheet):
    # The evaluate contact leaves room at the left edge for its riser, 0.17 um
    # from the EVALB contact.
    sheet.run("n", ["evaluate", ("MNEV", EV), "VGND", ("MNBE", BE), "block_stack", ("MNBU", BU), "block"],
              left=0.30)
    sheet.run("p", ["evaluate", ("MPEV", EV), "VPWR", ("MPBE", BE), "block", ("MPBU", BU), "VPWR"],
              left=0.30)
    sheet.run("n", ["VGND", ("MNYB", YB1), "Y", ("MNYX", YX1), "VGND"])
    sheet.run("p", ["VPWR", ("MPYB_1", YB1), "y_stack_1", ("MPYX_1", YX1), "Y", ("MPYX_2", YX2),
                    "y_stack_2", ("MPYB_2", YB2), "VPWR", ("MPYB_3", YB3), "y_stack_3", ("MPYX_3", YX3),
                    "Y"], low=True)
    sheet.run("n", ["x", ("MNM", M), "VGND", ("MNN", N), "x", ("MNE", E), "VGND", ("MNW", W), "x",
                    ("MNS", S), "VGND", ("MNKINV", KINV), "keep"])
    sheet.run("p", ["VPWR", ("MPPRE", W), "x", ("MPKEEP", KEEP), "VPWR", ("MPKINV", KINV), "keep"])

    sheet.contact("n", EV - 0.21, 0.51)
    sheet.contact("p", EV - 0.21, 2.21)
    sheet.ground(slot(EV, BE))
    sheet.power(slot(EV, BE))
    sheet.contact("p", slot(BE, BU), 2.21)
    sheet.contact("n", BU + 0.21, 0.51)
    sheet.power(BU + 0.21)

    sheet.ground(YB1 - 0.21)
    sheet.contact("n", slot(YB1, YX1), 0.51)
    sheet.ground(slot(YX1, YX2))
    for x in (YB1 - 0.21, slot(YX1, YX2), slot(YB2, YB3), Y_END):
        for y in P_LOW:
            sheet.contact("p", x, y)

    sheet.contact("n", M - 0.21, 0.51)
    sheet.ground(slot(M, N))
    sheet.contact("n", slot(N, E), 0.51)
    sheet.ground(slot(E, W))
    sheet.contact("n", slot(W, S), 0.51)
    sheet.ground(slot(S, KINV))
    sheet.contact("n", KINV + 0.21, 0.51)
    # Raised supply contacts beside the precharge and keeper pfets leave room
    # under them for the PCHB pin.
    sheet.power(W - 0.21, high=True)
    sheet.contact("p", slot(W, S), 2.21)
    sheet.power(KINV - 0.21, high=True)
    sheet.contact("p", KINV + 0.21, 2.21)


def _gates(sheet):
    for x, finger in ((EV, "MNEV"), (BE, "MNBE"), (BU, "MNBU"), (KINV, "MNKINV")):
        sheet.poly(x, 0.655, 2.065, finger=finger)
    for x, finger in ((YB1, "MNYB"), (YX1, "MNYX")):
        sheet.poly(x, 0.655, 1.485, finger=finger)
    sheet.poly(YX2, X_HEIGHT - 0.075, 1.485, finger="MPYX_2")

    sheet.pad("MNEV", EV, 1.53)
    sheet.pin("MNEV", 0.69, 1.53)
    sheet.pad("MNBE", BE, 0.93)
    sheet.pad("MNBU", BU, 1.445)
    sheet.pin("MNBU", 1.15, 1.53)

    sheet.pad("MNYB", YB1, 1.165)
    sheet.poly(YX1 - 0.075, X_HEIGHT - 0.075, X_HEIGHT + 0.075, YX2 + 0.075, finger="MNYX")
    sheet.poly(YB2, 1.0, 1.485, finger="MPYB_2")
    sheet.pad("MPYB_2", YB2, 1.165)
    # the third copy: its block gate on a bar from the second's contact, its x
    # gate on a bar over the stack from the second x gate
    sheet.poly(YB3, 1.0, 1.485, finger="MPYB_3")
    sheet.poly(YB2, 1.0, 1.33, x1=YB3 + 0.075, finger="MPYB_3")
    sheet.poly(YX3, X_HEIGHT, 1.485, finger="MPYX_3")
    sheet.pad("MPYX_3", X_PAD, X_HEIGHT)
    for x in YX2, YX3:
        sheet.poly(x, 2.125, P_BAR[1], finger="MPYX_3")
    sheet.poly(YX2 - 0.075, P_BAR[0], P_BAR[1], x1=YX3 + 0.075, finger="MPYX_3")

    # pull-downs at contact heights 0.54 um or more apart, or 0.48 um pitch
    for x, finger, height, place in ((M, "MNM", 1.19, 4.37), (N, "MNN", 1.87, 4.83),
                                     (E, "MNE", 1.19, 5.29), (W, "MNW", 1.16, 5.75),
                                     (S, "MNS", 1.16, 6.21)):
        sheet.poly(x, 0.885, height + 0.165, finger=finger)
        sheet.pad(finger, x, height)
        sheet.pin(finger, place + PULL, max(height, 1.19))
    sheet.poly(W, 1.535, 2.025, finger="MPPRE")
    sheet.pad("MPPRE", W, 1.70)
    sheet.pin("MPPRE", 5.29 + PULL, 1.87)
    sheet.poly(KEEP, 1.535, 2.065, finger="MPKEEP")
    sheet.pad("MPKEEP", S, 1.70)
    sheet.pad("MNKINV", KINV_JOG, 1.20)


def _wires(sheet):
    left = EV - 0.21
    sheet.li("evaluate", 0.085, 0.345, left + 0.085, 0.675)
    sheet.li("evaluate", 0.085, 2.045, left + 0.085, 2.375)
    sheet.li("evaluate", 0.085, 0.345, 0.255, 2.375)
    sheet.li("evaluate", 0.085, 0.845, BE + 0.085, 1.015)

    # block leaves the NAND by a riser in the gap before the Y stack, and
    # crosses the Y riser on met1 to the second Y pfet
    strap = slot(BE, BU)
    riser = BU + 0.255
    sheet.li("block", strap - 0.085, 1.785, strap + 0.085, 2.375)
    sheet.li("block", strap - 0.085, 1.785, riser + 0.17, 1.955)
    sheet.li("block", BU + 0.125, 0.345, riser + 0.17, 0.675)
    sheet.li("block", riser, 0.345, riser + 0.17, 1.955)
    sheet.li("block", riser, 1.105, YB1, 1.275)
    sheet.via("block", YB1, 1.19)
    sheet.via("block", YB2, 1.19)
    sheet.met1("block", YB1, 1.12, YB2, 1.26)

    # Y: the pull-downs' drains along the n row, one riser to the pfets
    out = slot(YX1, YX2)
    drain = slot(YB1, YX1)
    sheet.li("Y", drain - 0.085, 0.345, drain + 0.085, 0.785)
    sheet.li("Y", drain - 0.085, 0.615, out + 0.085, 0.785)
    sheet.li("Y", out - 0.085, 0.615, out + 0.085, P_LOW[1] + 0.165)
    sheet.li("Y", Y_END - 0.085, 1.445, Y_END + 0.085, P_LOW[1] + 0.165)
    sheet.via("Y", out, 1.53)
    sheet.via("Y", Y_END, 1.53)
    sheet.met1("Y", out, 1.46, Y_END, 1.60)
    sheet.output("Y", out, 1.53)

    # VPWR: the Y stack's sources, contacted low, with li1 to the rail
    for x in YB1 - 0.21, slot(YB2, YB3):
        sheet.li("VPWR", x - 0.165, P_LOW[0] - 0.085, x + 0.165, 2.72)

    # x: one li1 lane over the pull-downs to the Y stack and the keeper's
    # inverter, and met1 from the precharge pfet's drain to the lane's riser
    sheet.li("x", X_PAD - 0.085, 0.615, KINV_JOG + 0.085, 0.785)
    sheet.li("x", X_PAD - 0.085, 0.615, X_PAD + 0.085, X_HEIGHT)
    sheet.li("x", X_RISER - 0.085, X_HEIGHT - 0.085, X_PAD + 0.085, X_HEIGHT + 0.085)
    sheet.li("x", X_RISER - 0.085, X_HEIGHT - 0.085, X_RISER + 0.085, 2.295)
    sheet.li("x", KINV_JOG - 0.085, 0.615, KINV_JOG + 0.085, 1.20)
    for x in (M - 0.21, slot(N, E), slot(W, S)):
        sheet.li("x", x - 0.085, 0.345, x + 0.085, 0.785)
    drain = slot(W, S)
    sheet.li("x", drain - 0.165, 2.125, drain + 0.165, 2.295)
    sheet.via("x", X_RISER, 2.21)
    sheet.via("x", drain, 2.21)
    sheet.met1("x", X_RISER, 2.14, drain, 2.28)
    sheet.probe("x")

    # keep: a riser at the right edge and a line back to the keeper's gate
    sheet.li("keep", KINV + 0.125, 0.345, EDGE - 0.085, 0.675)
    sheet.li("keep", KINV + 0.125, 2.045, EDGE - 0.085, 2.375)
    sheet.li("keep", EDGE - 0.255, 0.345, EDGE - 0.085, 2.375)
    sheet.li("keep", S - 0.085, 1.615, EDGE - 0.085, 1.785)
