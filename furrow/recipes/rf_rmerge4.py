# ----------------------------------------------------------------------------
# rf_rmerge4: read merge columns
# ----------------------------------------------------------------------------

from . import fingers, pair

PROBES = ("x",)
SPACER = [(None, None)]


def output_stack(block, x):
    """Copies of the Y pull-up as B X X B B X, so that each inner node stays local."""
    order = []
    for index, (b, d) in enumerate(zip(block, x)):
        order += [b, d] if index % 2 == 0 else [d, b]
    return order


def columns(table):
    """Keeper inverter, keeper and precharge on the left, then the evaluate and
    block gates, then the Y stack over the last pull-downs; each gate output
    gets an empty column where li1 joins its two rows."""
    f = lambda name: fingers(table, name)
    order = SPACER + pair(f("MNKINV"), f("MPKINV"))
    order += pair(f("MNM") + f("MNN"), f("MPKEEP") + f("MPPRE"))
    order += pair(f("MNEV"), f("MPEV")) + SPACER
    order += pair(f("MNBE"), f("MPBE")) + pair(f("MNBU"), f("MPBU")) + SPACER

    p_stage = output_stack(f("MPYB"), f("MPYX"))
    n_stage = f("MNE") + f("MNW") + f("MNS") + f("MNYB")
    tail = f("MNYX")
    n_stage += [None] * max(0, len(p_stage) - len(n_stage) - len(tail)) + tail
    order += pair(n_stage, p_stage) + SPACER
    return order
