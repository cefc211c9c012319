# ----------------------------------------------------------------------------
# rf_wlbuf: wordline buffer columns
# ----------------------------------------------------------------------------

from . import fingers, pair

PROBES = ()



def columns(table):
    """The output fingers, then the input inverter on their rail."""
    f = lambda name: fingers(table, name)
    return pair(f("MNOUT"), f("MPOUT")) + pair(f("MNIN"), f("MPIN"))
