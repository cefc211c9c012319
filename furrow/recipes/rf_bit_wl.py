# ----------------------------------------------------------------------------
# rf_bit_wl: static bit columns
# ----------------------------------------------------------------------------

from . import fingers

PROBES = ("stored",)


def columns(table):
    """The inverter that makes closed from WL, the pass gate and the loop gate
    side by side, then the output and middle inverters, so that both rows run
    a rail, closed, D, stored, Q, a rail, inverse. WL crosses from the pass
    nfet to the loop pfet in poly."""
    f = lambda name: fingers(table, name)
    return [(f("MNWLB")[0], f("MPWLB")[0]),
            (f("MNPASS")[0], f("MPPASS")[0]), (f("MNLOOP")[0], f("MPLOOP")[0], {"cross": True}),
            (f("MNOUT")[0], f("MPOUT")[0]), (f("MNMID")[0], f("MPMID")[0])]
