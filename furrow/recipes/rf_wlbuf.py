# ----------------------------------------------------------------------------
# rf_wlbuf: wordline buffer; drive 4 drawn at fixed places in six sites
# ----------------------------------------------------------------------------

from ..layout import cell
from ..layout.sheet import Sheet
from . import fingers, pair

PROBES = ()

SITES = 6

# gate centres, um, at the contacted pitch of 0.42 um: the input inverter, then
# the four output fingers
PITCH = 0.42
GATES = [0.59 + PITCH * k for k in range(5)]
IN = GATES[0]
OUT = GATES[1:]
# diffusion contacts: the input inverter's drain at the left end, then the
# slots between gates, then the right end
LEFT = IN - 0.21
SLOTS = [(a + b) / 2 for a, b in zip(GATES, GATES[1:])]
RIGHT = GATES[-1] + 0.21

# the one height in the middle band where a gate contact keeps 0.19 um from
# the 0.65 um nfets and 0.235 um from the 1.0 um pfets (licon.14, licon.9)
PAD_Y = 1.16
# n straps run under the gate contacts, p straps over them, 0.17 um clear
N_STRAP = (0.615, 0.785)
X_N_STRAP = (0.735, 0.905)
X_P_STRAP = (1.415, 1.585)
P_STRAP = (1.50, 1.67)
P_CONTACTS = (1.67, 2.01, 2.35)


def columns(table):
    """The output fingers, then the input inverter on their rail, for drives
    the drawing below does not hold."""
    f = lambda name: fingers(table, name)
    return pair(f("MNOUT"), f("MPOUT")) + pair(f("MNIN"), f("MPIN"))


def draw(table):
    if table.drive != 4:
        return cell.build(table, columns(table), PROBES)
    sheet = Sheet(table, SITES)
    _runs(sheet)
    _gates(sheet)
    _wires(sheet)
    return sheet.finish()


def _chain(inverter, output, rail):
    chain = ["inverted", (inverter, IN), rail]
    for index, x in enumerate(OUT):
        chain += [(f"{output}_{index + 1}", x), "X" if index % 2 == 0 else rail]
    return chain


def _runs(sheet):
    sheet.run("n", _chain("MNIN", "MNOUT", "VGND"))
    sheet.run("p", _chain("MPIN", "MPOUT", "VPWR"))

    # n: the inverter's drain at the left end, X in the first and third
    # slots, VGND in the others and two contacts at the right end
    sheet.contact("n", LEFT, 0.70)
    for x in SLOTS[0], SLOTS[2]:
        sheet.ground(x)
    for x in SLOTS[1], SLOTS[3]:
        sheet.contact("n", x, 0.56)
    sheet.contact("n", RIGHT, 0.36)
    sheet.contact("n", RIGHT, 0.70)

    # p: three contacts on each drain and at the right end, two high ones
    # on each VPWR slot, clear of the straps below them
    for x in LEFT, SLOTS[1], SLOTS[3], RIGHT:
        for y in P_CONTACTS:
            sheet.contact("p", x, y)
    for x in SLOTS[0], SLOTS[2]:
        for y in P_CONTACTS[1:]:
            sheet.contact("p", x, y)


def _gates(sheet):
    # A: a contact left of the inverter's gate, 0.37 um in from the side
    sheet.poly(IN, 0.885, 1.485, finger="MNIN")
    sheet.pad("MNIN", IN - 0.135, PAD_Y)
    sheet.pin("MNIN", 0.23, 1.19)

    # inverted: a poly bar across the four output gates, contacted at its
    # left end with li1 along the row
    for index, x in enumerate(OUT):
        sheet.poly(x, 0.885, 1.485, finger=f"MNOUT_{index + 1}")
    sheet.poly(OUT[0] - 0.075, 1.025, 1.295, x1=OUT[-1] + 0.075)
    sheet.pad("MNOUT_1", OUT[0], PAD_Y, along=True)


def _wires(sheet):
    # inverted: from the n drain under A's contact to a riser in the first
    # slot, which meets the bar's contact and returns over A to the p drain
    riser = SLOTS[0]
    sheet.li("inverted", LEFT - 0.165, N_STRAP[0], riser + 0.085, N_STRAP[1])
    sheet.li("inverted", riser - 0.085, N_STRAP[0], riser + 0.085, P_STRAP[1])
    sheet.li("inverted", LEFT - 0.165, P_STRAP[0], riser + 0.085, P_STRAP[1])
    sheet.li("inverted", LEFT - 0.165, P_STRAP[0], LEFT + 0.165, P_CONTACTS[-1] + 0.085)

    # X: both drains of each row joined by a strap, and a bridge between the
    # straps right of the bar's contact that carries the pin
    for x in SLOTS[1], SLOTS[3]:
        sheet.li("X", x - 0.085, 0.395, x + 0.085, X_N_STRAP[1])
        sheet.li("X", x - 0.165, X_P_STRAP[0], x + 0.165, P_CONTACTS[-1] + 0.085)
    sheet.li("X", SLOTS[1] - 0.085, X_N_STRAP[0], SLOTS[3] + 0.085, X_N_STRAP[1])
    sheet.li("X", SLOTS[1] - 0.085, X_P_STRAP[0], SLOTS[3] + 0.085, X_P_STRAP[1])
    sheet.li("X", 1.525, X_N_STRAP[0], SLOTS[3] + 0.085, X_P_STRAP[1])
    sheet.output("X", 1.61, 1.19)

    # rails: the high VPWR contacts and the right end's columns
    for x in SLOTS[0], SLOTS[2]:
        sheet.li("VPWR", x - 0.085, P_CONTACTS[1] - 0.165, x + 0.085, 2.72)
    sheet.li("VGND", RIGHT - 0.085, 0, RIGHT + 0.085, 0.865)
    sheet.li("VPWR", RIGHT - 0.085, P_CONTACTS[0] - 0.165, RIGHT + 0.085, 2.72)
