# ----------------------------------------------------------------------------
# rf_rmerge4: read merge columns
# ----------------------------------------------------------------------------

from ..table import FitError
from . import fingers

PROBES = ("x",)
SPACER = [(None, None)]


def columns(table):
    """The evaluate inverter and block gate, the Y stack, four pull-downs, the
    last pull-down under the keeper beside the precharge pfet, and the keeper
    inverter. Empty columns between the groups carry li1 between the rows. A
    device the table lacks drops out of its column."""
    if table.drive != 1:
        raise FitError(f"{table.cell}: the recipe draws drive 1 only")
    f = lambda name: (fingers(table, name) or [name])[0]
    pulldowns = [f(name) for name in ("MNM", "MNS", "MNW", "MNE", "MNN")]
    x1, x2 = fingers(table, "MPYX")
    b1, b2 = fingers(table, "MPYB")
    n1, n2 = fingers(table, "MNYX")
    order = [(f("MNEV"), f("MPEV")), (f("MNBE"), f("MPBE")), (f("MNBU"), f("MPBU"), {"riser": True})]
    order += SPACER + [(None, b1), (n1, x1), (n2, x2), (f("MNYB"), b2)]
    order += SPACER + [(name, None) for name in pulldowns[1:]]
    order += SPACER + [(pulldowns[0], f("MPKEEP")), (None, f("MPPRE"))]
    order += SPACER + [(f("MNKINV"), f("MPKINV"))]
    return order
