# ----------------------------------------------------------------------------
# recipes: gate columns of each family
# ----------------------------------------------------------------------------

import importlib

from ..cdl import finger_names
from ..layout import cell
from ..table import TableError


def fingers(table, name):
    """Finger names of a device, or of all its copies (NAME_1, NAME_2 ...)."""
    found = []
    for device in table.devices:
        stem, _, tail = device.name.rpartition("_")
        if device.name == name or (stem == name and tail.isdigit()):
            found.extend(finger_names(device))
    return found


def pair(n_names, p_names):
    """Columns from two finger lists of the same length or one empty."""
    count = max(len(n_names), len(p_names))
    n_names = list(n_names) + [None] * (count - len(n_names))
    p_names = list(p_names) + [None] * (count - len(p_names))
    return list(zip(n_names, p_names))


def layout(sized):
    """A sized table's layout: drawn at its recipe's own places, or placed and
    routed from the recipe's columns."""
    plan = recipe(sized.family)
    if hasattr(plan, "draw"):
        return plan.draw(sized)
    return cell.build(sized, plan.columns(sized), plan.PROBES)


def recipe(family):
    try:
        return importlib.import_module(f"{__name__}.{family}")
    except ModuleNotFoundError:
        raise TableError(f"family {family} has no layout recipe")
