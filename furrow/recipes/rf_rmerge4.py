# ----------------------------------------------------------------------------
# rf_rmerge4: read merge columns
# ----------------------------------------------------------------------------

from . import fingers, pair

PROBES = ("x",)
SPACER = [(None, None)]

# gate contact heights, um: each trunk runs through its own contacts
TRUNK_X = 1.10
TRUNK_BLOCK = 1.525


def output_stack(block, x):
    """Copies of the Y pull-up as X B B X X B, so that each inner node stays
    local and the first gate faces the x side."""
    order = []
    for index, (b, d) in enumerate(zip(block, x)):
        order += [d, b] if index % 2 == 0 else [b, d]
    return order


def columns(table):
    """Keeper, precharge and pull-downs on the left, the Y stack in the middle,
    the block and evaluate gates on the right. Empty columns carry li1 between
    the rows for keep, Y, block and evaluate; x stays on the left of the Y
    stack and block on its right, so their met1 trunks never cross."""
    f = lambda name: fingers(table, name)
    order = list(SPACER)

    # x: keeper inverter, then the pull-downs under keeper and precharge
    order += pair(f("MNKINV"), f("MPKINV"))
    pulldowns = f("MNM") + f("MNN") + f("MNE") + f("MNW") + f("MNS")
    order += pair(pulldowns, f("MPKEEP") + f("MPPRE"))
    order += SPACER

    # Y stack
    p_stage = output_stack(f("MPYB"), f("MPYX"))
    n_stage = f("MNYX") + f("MNYB")
    for n, p in pair(n_stage, p_stage):
        block = (p or n) in f("MPYB") + f("MNYB")
        order.append((n, p, {"pad": TRUNK_BLOCK if block else TRUNK_X}))
    order += SPACER

    # block and evaluate gates
    order += pair(f("MNBU"), f("MPBU"))
    order += [(n, p, {"pad": TRUNK_BLOCK}) for n, p in pair(f("MNBE"), f("MPBE"))]
    order += pair(f("MNEV"), f("MPEV")) + SPACER
    return order
