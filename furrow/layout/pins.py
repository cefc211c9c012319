# ----------------------------------------------------------------------------
# pins.py: mcon places of signal pins on the router's tracks
# ----------------------------------------------------------------------------

from ..table import TableError
from . import rules as R
from .mag import Rect
from .route import covered, square, via_pads

# two places in one column keep two met1 tracks between them (met1.2 between the vias' pads)
COLUMN_SPACING = 2 * R.TRACK_Y_PITCH
HALF = R.MCON // 2


def place_square(x, y):
    return square(x, y, HALF)


def router_pads(x, y):
    """The block router's met1 over an mcon at a place, in either orientation."""
    return via_pads(x, y)


def crossings(width):
    """Track crossings of a cell where the router's via pad clears both rails."""
    found = []
    for y in range(R.TRACK_Y, R.HEIGHT, R.TRACK_Y_PITCH):
        pad, _ = router_pads(0, y)
        if pad.y0 - R.RAIL_MET1_HALF < R.MET1_SPACE or R.HEIGHT - R.RAIL_MET1_HALF - pad.y1 < R.MET1_SPACE:
            continue
        for x in range(R.TRACK_X, width, R.TRACK_X_PITCH):
            found.append((x, y))
    return found


def _gap_squared(a, b):
    dx = max(b.x0 - a.x1, a.x0 - b.x1, 0)
    dy = max(b.y0 - a.y1, a.y0 - b.y1, 0)
    return dx * dx + dy * dy


def pair_fault(name_a, a, name_b, b):
    """The rule two places break, or None."""
    if a[0] == b[0] and abs(a[1] - b[1]) < COLUMN_SPACING:
        return (f"pins {name_a} and {name_b} stand {abs(a[1] - b[1]) * R.UNIT_UM:g} um apart in one "
                f"column, under two met1 tracks ({COLUMN_SPACING * R.UNIT_UM:g} um)")
    if _gap_squared(place_square(*a), place_square(*b)) < R.MCON_SPACE ** 2:
        gap = _gap_squared(place_square(*a), place_square(*b)) ** 0.5
        return (f"pins {name_a} and {name_b} leave {gap * R.UNIT_UM:.3f} um between their mcon places, "
                f"under mcon.2's {R.MCON_SPACE * R.UNIT_UM:g} um")
    return None


def faults(places, li):
    """Every pin rule that the places break: places maps a pin to its place
    (x, y) in Magic units, li maps a net to its li1 rectangles."""
    found = []
    for name, (x, y) in sorted(places.items()):
        if (x - R.TRACK_X) % R.TRACK_X_PITCH or (y - R.TRACK_Y) % R.TRACK_Y_PITCH:
            found.append(f"pin {name} place at {x * R.UNIT_UM:g} {y * R.UNIT_UM:g} um is off the tracks")
        if not covered(place_square(x, y), li.get(name, [])):
            found.append(f"pin {name} place at {x * R.UNIT_UM:g} {y * R.UNIT_UM:g} um is not wholly "
                         f"inside its li1")
    names = sorted(places)
    for i, a in enumerate(names):
        for b in names[i + 1:]:
            fault = pair_fault(a, places[a], b, places[b])
            if fault:
                found.append(fault)
    return found


def patch(place, rects):
    """The least li1 rectangle that joins a place to one of rects, or None.
    A place already inside the li needs no patch and gives the place itself."""
    target = place_square(*place)
    if covered(target, rects):
        return target
    best = None
    for rect in rects:
        if rect.overlaps(target):
            choice = target
        elif rect.y0 <= target.y0 and target.y1 <= rect.y1:
            choice = Rect(min(target.x0, rect.x1), target.y0, max(target.x1, rect.x0), target.y1)
        elif rect.x0 <= target.x0 and target.x1 <= rect.x1:
            choice = Rect(target.x0, min(target.y0, rect.y1), target.x1, max(target.y1, rect.y0))
        else:
            continue
        if best is None or choice.area < best.area:
            best = choice
    return best


def _inside(rect, width):
    return (rect.x0 >= R.LI_EDGE and rect.x1 <= width - R.LI_EDGE
            and rect.y0 >= R.RAIL_LI_HALF + R.LI_SPACE and rect.y1 <= R.HEIGHT - R.RAIL_LI_HALF - R.LI_SPACE)


def _legal(board, net, place, shape, width):
    if not _inside(shape, width) or not board.legal("li", shape, net):
        return False
    fillers = board.fillers("li", shape, net)
    if fillers is None:
        return False
    mcon = place_square(*place)
    for other, owner in board.near("mcon", mcon, R.MCON_SPACE):
        if other == mcon and owner == net:
            continue
        if other.touches(mcon) or other.gap(mcon) < R.MCON_SPACE:
            return False
    return any(all(owner == net or (other.gap(pad) >= R.MET1_SPACE and not other.touches(pad))
                   for other, owner in board.near("met1", pad, R.MET1_SPACE))
               for pad in router_pads(*place))


def options(net, board, width):
    """Places for one pin with the li1 patch each needs, cheapest first."""
    rects = [rect for rect, owner in board.shapes["li"] if owner == net]
    found = []
    for place in crossings(width):
        shape = patch(place, rects)
        if shape is None or not _legal(board, net, place, shape, width):
            continue
        cost = 0 if covered(place_square(*place), rects) else shape.area
        found.append((cost, place[1], place[0], shape))
    found.sort(key=lambda item: (item[0], item[1], item[2]))
    return [((x, y), shape) for _, y, x, shape in found]


def choose(pins, board, width, cell):
    """One place for each pin, all pairs within the rules, patches drawn on the
    board. The pin with the fewest options chooses first; a dead end backs up."""
    choices = {pin: options(pin, board, width) for pin in pins}
    for pin, found in choices.items():
        if not found:
            raise TableError(f"{cell}: pin {pin} has no mcon place on the tracks")
    order = sorted(pins, key=lambda pin: (len(choices[pin]), pin))
    chosen = {}
    budget = [20000]

    def search(index):
        if index == len(order):
            return True
        pin = order[index]
        for place, shape in choices[pin]:
            budget[0] -= 1
            if budget[0] < 0:
                return False
            if any(pair_fault(pin, place, other, spot) for other, (spot, _) in chosen.items()):
                continue
            if not board.legal("li", shape, pin) or board.fillers("li", shape, pin) is None:
                continue
            added = [("li", shape, pin), ("mcon", place_square(*place), pin)]
            for layer, rect, net in added:
                board.add(layer, rect, net)
            chosen[pin] = (place, shape)
            if search(index + 1):
                return True
            del chosen[pin]
            for layer, rect, net in added:
                board.remove(layer, rect, net)
        return False

    if not search(0):
        raise TableError(f"{cell}: no set of pin places keeps the pin rules")
    return {pin: spot for pin, spot in chosen.items()}
