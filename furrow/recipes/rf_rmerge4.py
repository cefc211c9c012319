# ----------------------------------------------------------------------------
# rf_rmerge4: read merge columns
# ----------------------------------------------------------------------------

from . import fingers, pair

PROBES = ("x",)
SPACER = [(None, None)]

# gate contact heights, um: each trunk runs through its own contacts
LOW = 1.03         # inputs and the keeper inverter, under the x trunk
TRUNK_X = 1.45
TRUNK_BLOCK = 1.10


def output_stack(block, x):
    """Copies of the Y pull-up as B X X B B X, so that each inner node stays local."""
    order = []
    for index, (b, d) in enumerate(zip(block, x)):
        order += [b, d] if index % 2 == 0 else [d, b]
    return order


def columns(table):
    """Pull-downs, precharge and keeper on the left, the evaluate and block
    gates in the middle, the Y stack on the right. Empty columns carry li1
    between the rows for keep, evaluate, block and Y."""
    f = lambda name: fingers(table, name)
    order = []

    # x: pull-downs under precharge and keeper
    pulldowns = f("MNM") + f("MNN") + f("MNE") + f("MNW") + f("MNS")
    above = [None] + f("MPPRE") + f("MPKEEP")
    order += pair(pulldowns, above)
    order += [(n, p, {"pad": LOW}) for n, p in pair(f("MNKINV"), f("MPKINV"))]
    order += SPACER

    # evaluate and block gates
    order += [(n, p, {"pad": LOW}) for n, p in pair(f("MNEV"), f("MPEV"))] + SPACER
    order += [(n, p, {"pad": TRUNK_BLOCK}) for n, p in pair(f("MNBE"), f("MPBE"))]
    order += [(n, p, {"pad": LOW}) for n, p in pair(f("MNBU"), f("MPBU"))] + SPACER

    # Y stack
    p_stage = output_stack(f("MPYB"), f("MPYX"))
    n_stage = f("MNYB") + f("MNYX")
    for n, p in pair(n_stage, p_stage):
        gate = "block" if (p or n) in f("MPYB") + f("MNYB") else "x"
        order.append((n, p, {"pad": TRUNK_BLOCK if gate == "block" else TRUNK_X}))
    order += SPACER
    return order
