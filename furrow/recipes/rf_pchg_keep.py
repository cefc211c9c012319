# ----------------------------------------------------------------------------
# rf_pchg_keep: bitline precharge and keeper columns
# ----------------------------------------------------------------------------

from . import fingers

PROBES = ()


def columns(table):
    """Precharge, the inverter's pfets with its nfet under the first, then the
    weak pfet and the keeper, all on one p diffusion from BL round to BL."""
    f = lambda name: fingers(table, name)
    inverter = f("MPINV")
    order = [(None, name) for name in f("MPPRE")]
    order.append((f("MNINV")[0], inverter[0]))
    order += [(None, name) for name in inverter[1:]]
    order += [(None, name) for name in f("MPWEAK") + f("MPKEEP")]
    return order
