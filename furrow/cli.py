# ----------------------------------------------------------------------------
# cli.py: the furrow command
# ----------------------------------------------------------------------------

import argparse
import os
import sys

from . import magic, sourcedrain, views
from .recipes import layout
from .table import FitError, NotBuilt, TableError

DRAWN = 0
NOT_DRAWN = 1
BAD_INPUT = 2


class Parser(argparse.ArgumentParser):
    """Usage errors as one line, with the bad-input exit code."""

    def error(self, message):
        say(f"{self.prog}: {message}")
        sys.exit(BAD_INPUT)


def say(message):
    print(" ".join(str(message).split()), file=sys.stderr)


def gen(arguments):
    try:
        sized = views.lookup(arguments.family, arguments.drive)
        magic.find()
    except (views.BadInput, magic.MagicError) as error:
        say(f"furrow gen: {error}")
        return BAD_INPUT

    # drawn before DIR is made, so that a refused drive leaves no DIR
    try:
        drawn = layout(sized)
    except NotBuilt as error:
        say(f"furrow gen: {error}")
        return BAD_INPUT
    except FitError as error:
        say(f"furrow gen: drive {sized.drive} of {sized.family} does not fit: {error}")
        return BAD_INPUT
    except TableError as error:
        say(f"furrow gen: {sized.cell}: {error}")
        return NOT_DRAWN

    try:
        out = views.writable(arguments.out)
    except views.BadInput as error:
        say(f"furrow gen: {error}")
        return BAD_INPUT

    try:
        made = views.make(sized, drawn)
        views.place(views.flat(made, out))
    except (TableError, magic.MagicError, sourcedrain.RuleError, OSError) as error:
        say(f"furrow gen: {sized.cell}: {error}")
        return NOT_DRAWN
    print(f"furrow gen: {sized.cell} written to {out}")
    return DRAWN


def library(arguments):
    try:
        magic.find()
        out = views.writable(arguments.out)
        gds = views.writable(arguments.gds, "--gds")
    except (views.BadInput, magic.MagicError) as error:
        say(f"furrow views: {error}")
        return BAD_INPUT

    failed = []
    for family, drive in views.CELLS:
        cell = f"{family}_{drive}"
        try:
            sized = views.lookup(family, str(drive))
            made = views.make(sized)
            views.place(views.library(made, out, gds))
        except (views.BadInput, TableError, magic.MagicError, sourcedrain.RuleError, OSError) as error:
            say(f"furrow views: {cell}: {error}")
            failed.append(cell)
            continue
        print(f"furrow views: {cell} written to {out}")
    if failed:
        say(f"furrow views: not written {' '.join(failed)}")
        return NOT_DRAWN
    return DRAWN


def block(arguments):
    from .block import command
    return command.run(arguments, say)


def characterise(arguments):
    from .lib import command
    return command.run(arguments, say)


def whole(text):
    try:
        value = int(text)
    except ValueError:
        raise argparse.ArgumentTypeError(f"{text} is not a whole number")
    if value < 1:
        raise argparse.ArgumentTypeError(f"{text} is below 1")
    return value


def percent(text):
    value = whole(text)
    if value > 99:
        raise argparse.ArgumentTypeError(f"{text} is over 99")
    return value


def parser():
    top = Parser(prog="furrow")
    commands = top.add_subparsers(dest="command", required=True, parser_class=Parser)

    one = commands.add_parser("gen", help="write the views of one cell")
    one.add_argument("family", help="cell family, such as rf_rdpd")
    one.add_argument("--drive", required=True, help="drive strength, a whole number from 1")
    one.add_argument("--out", required=True, help="folder for CELL.mag .cdl .v .lef")
    one.set_defaults(run=gen)

    every = commands.add_parser("views", help="write the views of every library cell")
    every.add_argument("--out", default="build/views", help="folder for mag cdl lef verilog")
    every.add_argument("--gds", default="build/gds", help="folder for CELL.gds")
    every.set_defaults(run=library)

    routed = commands.add_parser("block", help="route rf8x4 and hd8x4 and compare them")
    routed.add_argument("--utilisation", type=percent, default=70,
                        help="core utilisation in percent, 70 unless given")
    routed.add_argument("--jobs", type=whole, default=None,
                        help="NUM_CORES of the flow, the cores this process may use unless given")
    routed.add_argument("--out", default="build/block", help="run folder")
    routed.add_argument("--views", default="views", help="folder of the library's views")
    routed.add_argument("--report", default="reports/block.md", help="report written")
    routed.add_argument("--timeout", type=whole, default=3600,
                        help="seconds after which a stuck flow run fails")
    routed.add_argument("--count", metavar="ODB",
                        help="only count the masters of a routed database")
    routed.add_argument("--timing-only", action="store_true",
                        help="only time the rf8x4 routed in --out at the check corners")
    routed.set_defaults(run=block)

    timing = commands.add_parser("lib", help="characterise every library cell into Liberty")
    timing.add_argument("--corners", default="tt_025C_1v80,ss_n40C_1v60,ff_125C_1v95,ff_n40C_1v95",
                        help="corners, comma separated; the specification's three and the "
                             "kit's fast hold corner unless given")
    timing.add_argument("-j", "--jobs", type=whole, default=len(os.sched_getaffinity(0)),
                        help="(cell, corner) jobs at once, one ngspice process each; "
                             "the cores this process may run on unless given")
    timing.add_argument("--out", help="folder for CORNER/furrow_CORNER.lib; lib unless given, "
                                      "and needed with --cell")
    timing.add_argument("--work", default="build/lib", help="run folders and extracted netlists")
    timing.add_argument("--views", default="views", help="folder of the library's views")
    timing.add_argument("--kit", default="sky130A", help="process kit under PDK_ROOT")
    timing.add_argument("--cell", action="append", help="only this cell; may be repeated")
    timing.add_argument("--timeout", type=whole, default=3600,
                        help="seconds after which one job's ngspice fails")
    timing.set_defaults(run=characterise)
    return top


def main(argv=None):
    arguments = parser().parse_args(argv)
    return arguments.run(arguments)


if __name__ == "__main__":
    sys.exit(main())
