# ----------------------------------------------------------------------------
# rf_rmerge4: read merge columns
# ----------------------------------------------------------------------------

from ..table import FitError
from . import fingers

PROBES = ("x",)


def columns(table):
    """The keeper inverter at the left edge and the five pull-downs after it on
    one n diffusion, the keeper over the last, then the precharge pfet, the Y
    stack and the block and evaluate gates on one p diffusion to EV at the
    right edge. A device the table lacks drops out of its column."""
    if table.drive != 1:
        raise FitError(f"{table.cell}: the recipe draws drive 1 only")
    f = lambda name: (fingers(table, name) or [name])[0]
    x1, x2 = fingers(table, "MPYX")
    b1, b2 = fingers(table, "MPYB")
    n1, n2 = fingers(table, "MNYX")
    order = [(f("MNKINV"), f("MPKINV"))]
    order += [(f(name), None) for name in ("MNS", "MNW", "MNE", "MNN")]
    # Without a keeper to share its slot, x climbs to the precharge pfet in an
    # empty column, and block gets one beside the Y stack.
    spare = [] if fingers(table, "MPKEEP") else [(None, None)]
    order += [(f("MNM"), f("MPKEEP"))] + spare + [(None, f("MPPRE"))]
    order += [(f("MNYB"), b1), (n1, x1), (n2, x2), (None, b2)] + spare
    order += [(f("MNBU"), f("MPBU")), (f("MNBE"), f("MPBE"), {"riser": True}), (f("MNEV"), f("MPEV"))]
    return order
