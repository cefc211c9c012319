# ----------------------------------------------------------------------------
# place.py: gate columns, diffusion regions and contacts
# ----------------------------------------------------------------------------

import math
from dataclasses import dataclass, field

from ..cdl import finger_names
from ..table import FitError, TableError
from . import rules as R
from .mag import Rect

GATE_TYPE = {
    "nfet_01v8": "scnmos",
    "pfet_01v8_hvt": "scpmoshvt",
    "nfet_01v8_lvt": "nmoslvt",
    "pfet_01v8": "scpmos",
}


@dataclass
class Finger:
    name: str
    device: object
    left: str = ""
    right: str = ""

    @property
    def row(self):
        return self.device.polarity

    @property
    def length(self):
        return R.units(self.device.l)

    @property
    def width(self):
        return R.units(self.device.w)


@dataclass
class Region:
    row: str
    net: str
    x0: int
    x1: int
    width: int
    contact: bool = True
    side: str = "both"
    fingers: list = field(default_factory=list)
    licons: list = field(default_factory=list)
    strap: Rect = None


@dataclass
class Pad:
    column: int
    net: str
    x: int
    y: int
    li: Rect = None


@dataclass
class Placement:
    width: int
    centres: list
    columns: list
    regions: list
    pads: list
    drawn: list


def expand(table, order):
    """Columns of finger names from a recipe; absent devices drop out."""
    fingers = {}
    for device in table.devices:
        for name in finger_names(device):
            fingers[name] = Finger(name, device)
    used = set()
    columns = []
    options = []
    for entry in order:
        n_name, p_name = entry[:2]
        extra = dict(entry[2]) if len(entry) > 2 else {}
        n = fingers.get(n_name) if n_name else None
        p = fingers.get(p_name) if p_name else None
        for finger, row in ((n, "n"), (p, "p")):
            if finger is not None:
                if finger.row != row:
                    raise TableError(f"{table.cell}: {finger.name} placed in the wrong row")
                if finger.name in used:
                    raise TableError(f"{table.cell}: {finger.name} placed twice")
                used.add(finger.name)
        if n or p or (n_name is None and p_name is None):
            columns.append([n, p])
            options.append(extra)
    missing = sorted(set(fingers) - used)
    if missing:
        raise TableError(f"{table.cell}: the recipe places no {' '.join(missing)}")
    return columns, options


def _orient(sequence, facing=None):
    """Orientation of each finger in a row: fewest diffusion breaks, then the
    most slots whose net matches the other row's (facing: slot -> net)."""
    if not sequence:
        return
    facing = facing or {}

    def unary(i, option):
        j = sequence[i][0]
        left, right = option
        score = 0
        for slot, net in ((j - 1, left), (j, right)):
            if facing.get(slot) == net and net not in ("VGND", "VPWR"):
                score -= 1
        return score

    options = []
    for _, finger in sequence:
        device = finger.device
        options.append([(device.s, device.d), (device.d, device.s)])
    cost = [[unary(0, options[0][0]), unary(0, options[0][1])]]
    back = []
    for i in range(1, len(sequence)):
        row = []
        links = []
        for o in (0, 1):
            best = None
            for q in (0, 1):
                shared = _can_share(sequence[i - 1], sequence[i], options[i - 1][q][1], options[i][o][0])
                value = cost[i - 1][q] + (0 if shared else 100) + unary(i, options[i][o])
                if best is None or value < best[0]:
                    best = (value, q)
            row.append(best[0])
            links.append(best[1])
        cost.append(row)
        back.append(links)
    choice = [0 if cost[-1][0] <= cost[-1][1] else 1]
    for links in reversed(back):
        choice.append(links[choice[-1]])
    choice.reverse()
    for i, ((_, finger), o) in enumerate(zip(sequence, choice)):
        finger.left, finger.right = options[i][o]


def _slots(sequence):
    found = {}
    for j, finger in sequence:
        found.setdefault(j - 1, finger.left)
        found[j] = finger.right
    return found


def _can_share(a, b, net_a, net_b):
    return b[0] == a[0] + 1 and net_a == net_b


def _pad_width(column):
    if not any(column):
        return 0
    return max(max(f.length for f in column if f), 2 * R.PAD_HALF_X)


def place(table, order):
    columns, options = expand(table, order)
    rows = {"n": [], "p": []}
    for index, (n, p) in enumerate(columns):
        if n:
            rows["n"].append((index, n))
        if p:
            rows["p"].append((index, p))
    _orient(rows["n"])
    _orient(rows["p"], _slots(rows["n"]))
    _orient(rows["n"], _slots(rows["p"]))

    shared = {"n": set(), "p": set()}
    for row, sequence in rows.items():
        for a, b in zip(sequence, sequence[1:]):
            if _can_share(a, b, a[1].right, b[1].left):
                shared[row].add(a[0])

    # a slot with one net in both rows is an output: widen it so li1 can join the rows
    risers = set()
    nets_n, nets_p = _slots(rows["n"]), _slots(rows["p"])
    for j in shared["n"] & shared["p"]:
        if nets_n[j] == nets_p[j]:
            risers.add(j + 1)
    risers |= {j for j, extra in enumerate(options) if extra.get("riser")}

    reach = {}
    for row, sequence in rows.items():
        for i, (j, finger) in enumerate(sequence):
            widths = [finger.width]
            if i and sequence[i - 1][0] in shared[row]:
                widths.append(sequence[i - 1][1].width)
            if j in shared[row]:
                widths.append(sequence[i + 1][1].width)
            reach[finger.name] = max(widths)

    count = len(columns)
    centres = [0] * count
    last = {"n": None, "p": None}
    for j, column in enumerate(columns):
        need = 0
        if j:
            pads = (_pad_width(columns[j - 1]) + _pad_width(column)) // 2 + R.POLY_SPACE
            need = max(need, centres[j - 1] + pads)
            if not any(column) or not any(columns[j - 1]):
                need = max(need, centres[j - 1] + R.SPACER)
        for row, finger in zip(("n", "p"), column):
            if finger is None:
                continue
            half = finger.length / 2
            previous = last[row]
            if previous is None:
                need = max(need, R.DIFF_EDGE + R.END_REGION + half)
            else:
                k, before = previous
                gap = R.SHARED_GAP if k in shared[row] and k == j - 1 else R.BREAK_GAP
                if gap == R.SHARED_GAP and j in risers:
                    gap += R.RISER_EXTRA
                need = max(need, centres[k] + before.length / 2 + gap + half)
            last[row] = (j, finger)
        need = max(need, R.LI_EDGE + (R.PAD_HALF_X if any(column) else R.LI_WIDTH // 2))
        centres[j] = int(math.ceil(need))

    right = 0
    for row in ("n", "p"):
        if last[row]:
            k, finger = last[row]
            right = max(right, centres[k] + finger.length / 2 + R.END_REGION + R.DIFF_EDGE)
    right = max(right, centres[-1] + (R.PAD_HALF_X if any(columns[-1]) else R.LI_WIDTH // 2) + R.LI_EDGE)
    width = int(math.ceil(right / R.SITE)) * R.SITE
    shift = (width - int(math.ceil(right))) // 2
    centres = [c + shift for c in centres]


    drawn = []
    regions = []
    for row, sequence in rows.items():
        regions.extend(_regions(row, sequence, shared[row], centres))
    nets = {}
    for region in regions:
        nets.setdefault(region.net, []).append(region)
    gates = {device.g for device in table.devices}
    ports = set(table.ports)
    for region in regions:
        alone = len(nets[region.net]) == 1 and region.net not in gates and region.net not in ports
        region.contact = not alone
        _contacts(region, drawn, reach)

    pads = []
    for j, (n, p) in enumerate(columns):
        x = centres[j]
        pad_n = pad_centre("n", reach[n.name] if n else 0)
        pad_p = pad_centre("p", reach[p.name] if p else 0)
        split = n and p and not (n.device.g == p.device.g and n.length == p.length)
        wanted = options[j].get("pad")
        if wanted is not None and not split:
            y = R.units(wanted)
            low = pad_n if n else pad_centre("n", 0)
            high = pad_p if p else pad_centre("p", 0)
            if not low <= y <= high:
                raise FitError(f"{table.cell}: a gate contact at {wanted} um in column {j} "
                                 f"is outside {low * R.UNIT_UM:g} to {high * R.UNIT_UM:g} um")
            pad_n = pad_p = y
        if split and pad_p - pad_n < 2 * R.PAD_HALF_Y + R.POLY_SPACE:
            raise FitError(f"{table.cell}: {n.name} and {p.name} beside diffusions of "
                             f"{reach[n.name] * R.UNIT_UM:g} and {reach[p.name] * R.UNIT_UM:g} um "
                             f"leave no room for two gate contacts")
        for finger in (n, p):
            if finger is None:
                continue
            length = finger.length
            gate = _gate_rect(finger, x)
            drawn.append(("gate", gate, GATE_TYPE[finger.device.model]))
            drawn.append(("ndiff" if finger.row == "n" else "pdiff", gate, None))
        together = n and p and n.device.g == p.device.g and n.length == p.length
        if together:
            pads.append(Pad(j, n.device.g, x, pad_n))
            _poly(drawn, x, n.length, R.N_BOTTOM - R.POLY_ENDCAP, R.P_TOP + R.POLY_ENDCAP)
        else:
            if n:
                pads.append(Pad(j, n.device.g, x, pad_n))
                _poly(drawn, x, n.length, R.N_BOTTOM - R.POLY_ENDCAP, pad_n + R.PAD_HALF_Y)
            if p:
                pads.append(Pad(j, p.device.g, x, pad_p))
                _poly(drawn, x, p.length, pad_p - R.PAD_HALF_Y, R.P_TOP + R.POLY_ENDCAP)
    for pad in pads:
        half_x = max(R.PAD_HALF_X, _column_length(columns[pad.column]) // 2)
        drawn.append(("poly", Rect(pad.x - half_x, pad.y - R.PAD_HALF_Y,
                                   pad.x + half_x, pad.y + R.PAD_HALF_Y), None))
        half = R.LICON // 2
        drawn.append(("licon", Rect(pad.x - half, pad.y - half, pad.x + half, pad.y + half), pad.net))
        pad.li = Rect(pad.x - half, pad.y - R.PAD_LI_HALF_Y, pad.x + half, pad.y + R.PAD_LI_HALF_Y)
        drawn.append(("li", pad.li, pad.net))
    for j in sorted(risers):
        edge = centres[j]
        found = [r for r in regions if r.strap and r.x0 < edge and r.x1 > centres[j - 1]]
        nets = {r.net for r in found}
        if len(found) == 2 and len(nets) == 1:
            low, high = sorted(found, key=lambda r: r.row)
            if low.strap.x0 == high.strap.x0:
                drawn.append(("li", Rect(low.strap.x0, low.strap.y0, low.strap.x1, high.strap.y1), low.net))
    return Placement(width, centres, columns, regions, pads, drawn)


def pad_centre(row, width):
    """Gate contacts clear of the diffusion (licon.14, licon.9) and of its straps (li.3)."""
    strap = R.FIRST_LICON_CENTRE + R.PAD_FROM_LICON
    if row == "n":
        return max(R.N_BOTTOM + width + R.PAD_CENTRE_FROM_DIFF, strap)
    return min(R.P_TOP - width - R.PAD_CENTRE_FROM_PDIFF, R.HEIGHT - strap)


def _column_length(column):
    return max(f.length for f in column if f)


def _gate_rect(finger, x):
    half = finger.length // 2
    x0 = x - half
    x1 = x0 + finger.length
    if finger.row == "n":
        return Rect(x0, R.N_BOTTOM, x1, R.N_BOTTOM + finger.width)
    return Rect(x0, R.P_TOP - finger.width, x1, R.P_TOP)


def _poly(drawn, x, length, y0, y1):
    x0 = x - length // 2
    drawn.append(("poly", Rect(x0, y0, x0 + length, y1), None))


def _regions(row, sequence, shared, centres):
    found = []
    for i, (j, finger) in enumerate(sequence):
        gate = _gate_rect(finger, centres[j])
        if i == 0 or sequence[i - 1][0] not in shared:
            found.append(Region(row, finger.left, gate.x0 - R.END_REGION, gate.x0, finger.width,
                                side="right", fingers=[finger]))
        if j in shared:
            after_j, after = sequence[i + 1]
            after_gate = _gate_rect(after, centres[after_j])
            found.append(Region(row, finger.right, gate.x1, after_gate.x0, finger.width,
                                side="both", fingers=[finger, after]))
        else:
            found.append(Region(row, finger.right, gate.x1, gate.x1 + R.END_REGION, finger.width,
                                side="left", fingers=[finger]))
    return found


def _diffusion(row, x0, x1, width):
    if row == "n":
        return Rect(x0, R.N_BOTTOM, x1, R.N_BOTTOM + width)
    return Rect(x0, R.P_TOP - width, x1, R.P_TOP)


def _contacts(region, drawn, reach):
    """A shared region steps to the wider gate's width beside that gate only (poly.4, poly.7)."""
    layer = "ndiff" if region.row == "n" else "pdiff"
    widths = [f.width for f in region.fingers]
    region.width = min(widths)
    drawn.append((layer, _diffusion(region.row, region.x0, region.x1, region.width), None))
    if len(widths) == 2 and widths[0] != widths[1]:
        step = region.x1 - region.x0 - R.POLY_DIFF_SPACE
        if widths[0] > widths[1]:
            drawn.append((layer, _diffusion(region.row, region.x0, region.x0 + step, widths[0]), None))
        else:
            drawn.append((layer, _diffusion(region.row, region.x1 - step, region.x1, widths[1]), None))
    if not region.contact:
        return

    # licon beside its gate in an end region, centred between two gates
    if region.side == "right":
        x0 = region.x1 - R.GATE_TO_LICON - R.LICON
    elif region.side == "left":
        x0 = region.x0 + R.GATE_TO_LICON
    else:
        x0 = region.x0 + (region.x1 - region.x0 - R.LICON) // 2

    pad = min(pad_centre("n", reach[f.name]) for f in region.fingers)
    top = min(region.width - R.LICON_DIFF_SIDE, pad - R.PAD_FROM_LICON + R.LICON // 2 - R.N_BOTTOM)
    first = R.FIRST_LICON_CENTRE - R.LICON // 2
    found = []
    y = first
    while y + R.LICON <= R.N_BOTTOM + top:
        found.append(y)
        y += R.LICON + R.LICON_SPACE
    if not found:
        raise FitError(f"a {region.width * R.UNIT_UM:g} um finger leaves no room for a contact")
    if region.row == "p":
        found = [R.HEIGHT - y - R.LICON for y in found]
    found.sort()
    for y in found:
        licon = Rect(x0, y, x0 + R.LICON, y + R.LICON)
        region.licons.append(licon)
        drawn.append(("licon", licon, region.net))
    y0 = found[0] - R.LI_LICON_END
    y1 = found[-1] + R.LICON + R.LI_LICON_END
    if region.net == "VGND":
        y0 = 0
    elif region.net == "VPWR":
        y1 = R.HEIGHT
    region.strap = Rect(x0, y0, x0 + R.LICON, y1)
    drawn.append(("li", region.strap, region.net))
