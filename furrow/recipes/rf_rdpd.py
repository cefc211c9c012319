# ----------------------------------------------------------------------------
# rf_rdpd: read pull-down columns
# ----------------------------------------------------------------------------

from . import fingers

PROBES = ("stack",)


def columns(table):
    """A and RWL fingers alternate so that the stack nodes pair up."""
    order = []
    for index, (a, rwl) in enumerate(zip(fingers(table, "MNA"), fingers(table, "MNRWL"))):
        order += [(a, None), (rwl, None)] if index % 2 == 0 else [(rwl, None), (a, None)]
    return order
