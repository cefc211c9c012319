# ----------------------------------------------------------------------------
# sourcedrain.py: poly.7 source and drain length on GDS
# ----------------------------------------------------------------------------

import tempfile
from dataclasses import dataclass
from pathlib import Path

import klayout.db as db

from .layout import rules as R

# poly.7 of the kit's periphery rules, measured as its KLayout deck does:
# diffusion edges within 0.25 um of a gate edge, in projection
LIMIT_UM = R.SOURCE_DRAIN * R.UNIT_UM
DIFF = (65, 20)
POLY = (66, 20)

# places named in a message
SHOWN = 3


class RuleError(Exception):
    """A GDS that can't be read, or lacks what the rule measures."""


@dataclass(frozen=True, order=True)
class Marker:
    x: float
    y: float


def markers(path, limit=LIMIT_UM):
    """Centres, um, of the places in the top cell where diffusion extends
    less than limit beyond a gate, in x then y order."""
    path = Path(path)
    if not path.is_file():
        raise RuleError(f"{path}: no such GDS")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise RuleError(f"{path}: not readable as GDS ({str(error).splitlines()[0]})")
    tops = layout.top_cells()
    if len(tops) != 1:
        raise RuleError(f"{path}: {len(tops)} top cells, not one")

    regions = {}
    for name, (number, datatype) in (("diffusion", DIFF), ("poly", POLY)):
        index = layout.find_layer(number, datatype)
        region = db.Region() if index is None else db.Region(tops[0].begin_shapes_rec(index))
        if region.is_empty():
            raise RuleError(f"{path}: no {name} ({number}/{datatype}) in {tops[0].name}")
        regions[name] = region

    diffusion = regions["diffusion"]
    gates = diffusion & regions["poly"]
    pairs = diffusion.enclosing_check(gates, int(round(limit / layout.dbu)), False, db.Metrics.Projection)
    boxes = [polygon.bbox() for polygon in pairs.polygons().each() if polygon.area() > 0]
    return sorted(Marker(round((box.left + box.right) / 2 * layout.dbu, 4),
                         round((box.bottom + box.top) / 2 * layout.dbu, 4)) for box in boxes)


def markers_of(gds, limit=LIMIT_UM):
    """markers() of GDS bytes."""
    with tempfile.TemporaryDirectory(prefix="furrow-poly7-") as folder:
        path = Path(folder) / "cell.gds"
        path.write_bytes(gds)
        return markers(path, limit)


def describe(found, limit=LIMIT_UM):
    """One line naming the first places."""
    places = ", ".join(f"({marker.x:.3f}, {marker.y:.3f})" for marker in found[:SHOWN])
    more = f" and {len(found) - SHOWN} more" if len(found) > SHOWN else ""
    return (f"poly.7: {len(found)} places where diffusion extends less than {limit:g} um "
            f"beyond a gate, at {places}{more}")
