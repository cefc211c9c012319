# ----------------------------------------------------------------------------
# place.py: gate columns, diffusion regions and contacts
# ----------------------------------------------------------------------------

import math
from dataclasses import dataclass, field

from ..cdl import finger_names
from ..table import FitError, TableError
from . import rules as R
from .mag import Rect

SUPPLY = ("VGND", "VPWR")

# a rail strap's contact stands this far above the diffusion's edge spacing
RAIL_LICON_SPARE = R.units(0.045)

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
    offset: int = R.GATE_TO_LICON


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


def _orient(sequence, facing=None, fixed=None):
    """Orientation of each finger in a row: fewest diffusion breaks, then the
    most slots whose net matches the other row's (facing: slot -> net). A
    finger in fixed keeps that net on its left."""
    if not sequence:
        return
    facing = facing or {}
    fixed = fixed or {}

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
        both = [(device.s, device.d), (device.d, device.s)]
        wanted = fixed.get(finger.name)
        options.append([both[0] if both[0][0] == wanted else both[1]] * 2 if wanted else both)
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


def _hvt(finger):
    return finger.device.model == "pfet_01v8_hvt"


# met1 tracks that a pin's contact may stand on, clear of both rails
TRACKS = list(range(R.TRACK_Y + 2 * R.TRACK_Y_PITCH, R.HEIGHT - R.TRACK_Y_PITCH, R.TRACK_Y_PITCH))


def _on_track(y):
    return any(abs(y - t) <= R.units(0.085) for t in TRACKS)


# layouts kept for each contact choice of a column
BEAM = 12

# how far a contact may stand off an li1 track and still count as on it
COLUMN_SLACK = R.units(0.03)


PAD_LI_HALF_X = R.LICON // 2


def _track_y(y):
    return min(TRACKS, key=lambda t: abs(y - t))


def _patch(x, y):
    """The li1 span from a contact at x to the place on the nearest track."""
    off = (x - R.TRACK_X) % R.TRACK_X_PITCH
    if min(off, R.TRACK_X_PITCH - off) <= COLUMN_SLACK:
        return (x - PAD_LI_HALF_X, x + PAD_LI_HALF_X)
    track = x - off if off < R.TRACK_X_PITCH - off else x - off + R.TRACK_X_PITCH
    return (min(x, track) - PAD_LI_HALF_X, max(x, track) + PAD_LI_HALF_X)


def _blocks(centre, option, edge, y, side, riser):
    """Does a neighbouring column keep li1 closer than li.3 to a patch edge?"""
    if riser:
        return True
    band = R.MCON // 2 + 2 * R.LI_SPACE
    for _, other, _, dx in option:
        if abs(_track_y(y) - other) >= band + R.PAD_LI_HALF_Y - R.LI_SPACE:
            continue
        x = centre + dx
        gap = (x - PAD_LI_HALF_X) - edge if side == "right" else edge - (x + PAD_LI_HALF_X)
        if gap < R.LI_SPACE:
            return True
    return False


def _aligned(centre, option, pins):
    """The least centre from this one that puts the option's first input contact on a track."""
    for net, _, _, dx in option:
        if net in pins:
            off = (centre + dx - R.TRACK_X) % R.TRACK_X_PITCH
            if off <= COLUMN_SLACK or R.TRACK_X_PITCH - off <= COLUMN_SLACK:
                return centre
            return centre + R.TRACK_X_PITCH - off
    return centre


def _pad_options(table, j, column, extra, reach, near):
    """Gate contact heights a column may take: a tuple of (net, y, rows) for each
    contact. A shared gate takes one contact anywhere between its two rows, a
    split column one contact beside each row, 0.54 um apart (licon.14, poly.2)."""
    n, p = column
    if not n and not p:
        return [()]
    pad_n = pad_centre("n", reach[n.name] if n else 0)
    pad_p = pad_centre("p", reach[p.name] if p else 0)
    together = n and p and n.device.g == p.device.g and n.length == p.length
    wanted = extra.get("pad")
    apart = 2 * R.PAD_HALF_Y + R.POLY_SPACE
    if n and p and not together:
        if wanted is not None:
            raise FitError(f"{table.cell}: column {j} holds two gates and takes no contact height")
        if pad_p - pad_n < apart:
            raise FitError(f"{table.cell}: {n.name} and {p.name} beside diffusions of "
                           f"{reach[n.name] * R.UNIT_UM:g} and {reach[p.name] * R.UNIT_UM:g} um "
                           f"leave no room for two gate contacts")
        lows = [pad_n] + _near_tracks(pad_n, pad_p - apart)
        highs = [pad_p] + _near_tracks(pad_n + apart, pad_p)
        return [((n.device.g, a, "n", da), (p.device.g, b, "p", db))
                for a in lows for b in highs if b - a >= apart
                for da in _shifts(n) for db in _shifts(p)]
    net = (n or p).device.g
    rows = ("n" if n else "") + ("p" if p else "")
    low = pad_n if n else pad_centre("n", near.get("n", 0))
    high = pad_p if p else pad_centre("p", near.get("p", 0))
    if wanted is not None:
        y = R.units(wanted)
        if not low <= y <= high:
            raise FitError(f"{table.cell}: a gate contact at {wanted} um in column {j} "
                           f"is outside {low * R.UNIT_UM:g} to {high * R.UNIT_UM:g} um")
        return [((net, y, rows, dx),) for dx in _shifts(n or p)]
    heights = [low, high] + _near_tracks(low, high)
    return [((net, y, rows, dx),) for y in sorted(set(heights)) for dx in _shifts(n or p)]


def _near_tracks(low, high):
    """Heights in low..high nearest each track, where a place on it stays inside the contact's li1."""
    found = []
    for track in TRACKS:
        y = min(max(track, low), high)
        if abs(y - track) <= R.PAD_LI_HALF_Y - R.MCON // 2 and low <= y <= high:
            found.append(y)
    return sorted(set(found))


# farthest a contact jogs off its gate, its poly still overlapping the gate's
OUTBOARD = R.units(0.13)


def _shifts(finger):
    """A contact may jog off its gate, to line its poly up with one gate edge or
    further out, clearing the slot beside it for li1."""
    spare = max(0, 2 * R.PAD_HALF_X - finger.length) // 2
    found = [0]
    for step in (spare, OUTBOARD):
        if step:
            found += [-step, step]
    return found


def _poly_span(column, option):
    """A column's poly pieces about its centre: (low, high, left, right, contact)."""
    n, p = column
    spans = []
    for net, y, rows, dx in option:
        finger = n if "n" in rows else p
        low = R.N_BOTTOM - R.POLY_ENDCAP if "n" in rows else y - R.PAD_HALF_Y
        high = R.P_TOP + R.POLY_ENDCAP if "p" in rows else y + R.PAD_HALF_Y
        half = finger.length // 2
        spans.append((low, high, half, half, None))
        half = max(R.PAD_HALF_X, _column_length(column) // 2)
        spans.append((y - R.PAD_HALF_Y, y + R.PAD_HALF_Y, half - dx, half + dx, (net, y, dx)))
    return spans


def _pad_distance(left, left_option, right, right_option):
    """Least centre distance that keeps poly.2 between two columns' poly."""
    far = 0
    for a0, a1, _, a_right, a_pad in _poly_span(left, left_option):
        for b0, b1, b_left, _, b_pad in _poly_span(right, right_option):
            if a_pad and b_pad and a_pad[:2] == b_pad[:2]:
                # one poly bar, two licons (licon.2)
                far = max(far, R.LICON + R.LICON_SPACE + a_pad[2] - b_pad[2])
                continue
            if b0 - a1 >= R.POLY_SPACE or a0 - b1 >= R.POLY_SPACE:
                continue
            far = max(far, a_right + b_left + R.POLY_SPACE)
    return far


def _centre(j, columns, centres, chosen, option, shared, risers, bare, nets_here, ends, cross=()):
    """Least centre of column j after the columns placed so far."""
    column = columns[j]
    need = 0
    if j and (not any(column) or not any(columns[j - 1])):
        need = max(need, centres[j - 1] + R.SPACER)
    for row, finger in zip(("n", "p"), column):
        if finger is None:
            continue
        half = finger.length / 2
        k = max((i for i in range(j) if columns[i][0 if row == "n" else 1]), default=None)
        if k is None:
            extra = R.RISER_EXTRA if (j, "left") in ends else 0
            need = max(need, R.DIFF_EDGE + R.END_REGION + extra + half)
            continue
        before = columns[k][0 if row == "n" else 1]
        sharing = k in shared[row] and k == j - 1
        gap = R.SHARED_GAP if sharing else R.BREAK_GAP
        if sharing and nets_here[row][k] in bare:
            gap = R.POLY_SPACE
        if sharing and before.width != finger.width:
            # the wider diffusion steps down 0.25 um past its gate and 0.075 um before the other's
            gap = max(gap, R.STEP_GAP)
        if row == "p" and _hvt(before) != _hvt(finger):
            gap = max(gap, 2 * R.HVTP_TO_PFET)
        if gap == R.BREAK_GAP:
            gap += R.RISER_EXTRA * (((k, "right") in ends) + ((j, "left") in ends))
        need = max(need, centres[k] + before.length / 2 + gap + half)
        if row == "p" and _hvt(before) != _hvt(finger):
            # the hvtp edge between them falls on a site line, hvtp.4 clear on each side
            line = -(-(centres[k] + before.length // 2 + R.HVTP_TO_PFET) // R.SITE) * R.SITE
            need = max(need, line + R.HVTP_TO_PFET + half)
    need = max(need, R.LI_EDGE + (R.PAD_HALF_X if any(column) else R.LI_WIDTH // 2))
    for _, _, _, dx in option:
        need = max(need, NPC_EDGE - dx)
    if j in cross:
        need = max(need, centres[j - 1] + CROSS_PITCH)
    elif j:
        need = max(need, centres[j - 1] + _pad_distance(columns[j - 1], chosen[j - 1], column, option))
    if j in risers:
        # li1 rises between the two columns: each contact keeps li.3 to it
        far = 2 * (PAD_LI_HALF_X + R.LI_SPACE) + R.LICON
        for _, _, _, dx in chosen[j - 1]:
            need = max(need, centres[j - 1] + far + 2 * dx)
        for _, _, _, dx in option:
            need = max(need, centres[j - 1] + far - 2 * dx)
    return int(math.ceil(need))


# A poly contact's npc (licon grown 0.1 um) keeps npc.2's 0.27 um to a
# neighbour's npc drawn up to the shared edge, as some hd cells draw it.
NPC_EDGE = R.LICON // 2 + R.units(0.1) + R.units(0.27)

# least pitch of two columns joined by a crossover: the Z's riser keeps poly.2
# to the gate and the jogged contact on each side
CROSS_PITCH = 2 * (R.units(0.075) + R.POLY_SPACE + R.units(0.075))


def _crossover(drawn, columns, centres, reach, j):
    """A Z of poly from the nfet gate of column j-1 to the pfet gate of column j,
    through the middle of the channel, clear of both diffusions (poly.4)."""
    n, p = columns[j - 1][0], columns[j][1]
    half = R.units(0.075)
    widths_n = [f.width for f in (columns[j - 1][0], columns[j][0]) if f]
    widths_p = [f.width for f in (columns[j - 1][1], columns[j][1]) if f]
    low = R.N_BOTTOM + max(widths_n) + R.POLY_DIFF_SPACE + half
    high = R.P_TOP - max(widths_p) - R.POLY_DIFF_SPACE - half
    left, right = centres[j - 1], centres[j]
    middle = (left + right) // 2
    drawn.append(("poly", Rect(left - n.length // 2, low - half, middle + half, low + half), None))
    drawn.append(("poly", Rect(middle - half, low - half, middle + half, high + half), None))
    drawn.append(("poly", Rect(middle - half, high - half, right + p.length // 2, high + half), None))
    _poly(drawn, right, p.length, high - half, R.P_TOP + R.POLY_ENDCAP)


def place(table, order):
    columns, options = expand(table, order)
    rows = {"n": [], "p": []}
    for index, (n, p) in enumerate(columns):
        if n:
            rows["n"].append((index, n))
        if p:
            rows["p"].append((index, p))
    fixed = {finger.name: net for column, extra in zip(columns, options) if "left" in extra
             for finger, net in zip(column, extra["left"]) if finger}
    _orient(rows["n"], fixed=fixed)
    _orient(rows["p"], _slots(rows["n"]), fixed)
    _orient(rows["n"], _slots(rows["p"]), fixed)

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

    # One row shares the slot and the other ends there on the same net, with no
    # finger in the next column: the end's contact moves under the shared one.
    aligned = {}
    for row, other in (("n", "p"), ("p", "n")):
        index = 0 if row == "n" else 1
        for k in shared[other]:
            finger = columns[k][index]
            net = _slots(rows[other])[k]
            if finger and k not in shared[row] and finger.right == net and not columns[k + 1][index]:
                if net not in SUPPLY:
                    aligned[(row, k)] = k + 1
                    risers.add(k + 1)

    # a crossover joins the nfet gate of one column to the pfet gate of the next
    cross = {j for j, extra in enumerate(options) if extra.get("cross")}
    for j in cross:
        if not j or not columns[j - 1][0] or not columns[j][1] or \
                columns[j - 1][0].device.g != columns[j][1].device.g:
            raise TableError(f"{table.cell}: a crossover into column {j} joins no nfet and pfet of one gate")

    # both rows ending on one net beside a column: an output that li1 joins there
    ends = set()
    for j, (n, p) in enumerate(columns):
        if not n or not p or n.length != p.length:
            continue
        if j not in shared["n"] and j not in shared["p"] and n.right == p.right and n.right not in SUPPLY:
            ends.add((j, "right"))
        if j - 1 not in shared["n"] and j - 1 not in shared["p"] and n.left == p.left and n.left not in SUPPLY:
            ends.add((j, "left"))

    reach = {}
    for row, sequence in rows.items():
        for i, (j, finger) in enumerate(sequence):
            widths = [finger.width]
            if i and sequence[i - 1][0] in shared[row]:
                widths.append(sequence[i - 1][1].width)
            if j in shared[row]:
                widths.append(sequence[i + 1][1].width)
            reach[finger.name] = max(widths)

    # a node of one slot that no gate or port uses gets no contact, so its gates close up
    slot_nets = list(_slots(rows["n"]).values()) + list(_slots(rows["p"]).values())
    gates = {device.g for device in table.devices}
    bare = {net for net in slot_nets if slot_nets.count(net) == 1
            and net not in gates and net not in table.ports}
    nets_here = {"n": _slots(rows["n"]), "p": _slots(rows["p"])}

    # a column with one row takes the other row's limit from its neighbours' diffusion
    near = []
    for j, column in enumerate(columns):
        widths = {}
        for k in (j - 1, j + 1):
            if 0 <= k < len(columns):
                for row, finger in zip(("n", "p"), columns[k]):
                    if finger:
                        widths[row] = max(widths.get(row, 0), reach[finger.name])
        near.append(widths)
    choices = []
    for j, column in enumerate(columns):
        found = _pad_options(table, j, column, options[j], reach, near[j])
        if j in cross:
            # the pfet gate takes no contact; the nfet's contact stands clear of the Z
            found = [tuple(pad for pad in option if pad[2] == "n") for option in found
                     if all(pad[3] > 0 for pad in option if pad[2] == "n")]
        if j + 1 in cross:
            found = [option for option in found if all(pad[3] < 0 for pad in option)]

        # an end riser keeps li.3 to the contacts beside it
        room = R.RISER_EXTRA + R.GATE_TO_LICON + R.units(0.075) - PAD_LI_HALF_X - R.LI_SPACE
        if (j, "left") in ends:
            found = [option for option in found if all(pad[3] >= -room for pad in option)]
        if (j, "right") in ends:
            found = [option for option in found if all(pad[3] <= room for pad in option)]
        found = list(dict.fromkeys(found))
        choices.append(found)
    pins = set(table.inputs)
    count = len(columns)

    # Each contact choice of a column keeps the BEAM best layouts of the columns
    # before it: fewest input pins so far with no contact that reaches the
    # router's tracks, then least width. A contact off a track reaches one
    # through an li1 patch that keeps li.3 to the neighbouring column's contacts.
    paths = [(frozenset(), frozenset(), [], [], ())]
    for j, column in enumerate(columns):
        grown = []
        for option in choices[j]:
            found = {}
            for seen, reached, centres, chosen, waiting in paths:
                least = _centre(j, columns, centres, chosen, option, shared, risers, bare, nets_here,
                                ends, cross)
                for centre in (least, _aligned(least, option, pins)):
                    now = set(reached) | {net for net, edge, y in waiting
                                          if not _blocks(centre, option, edge, y, "right", j in risers)}
                    ahead = []
                    for net, y, _, dx in option:
                        if net not in pins or not _on_track(y):
                            continue
                        patch = _patch(centre + dx, y)
                        if patch[0] < centre + dx - PAD_LI_HALF_X:
                            if not (j and _blocks(centres[-1], chosen[-1], patch[0], y, "left", j in risers)):
                                now.add(net)
                        elif patch[1] > centre + dx + PAD_LI_HALF_X:
                            ahead.append((net, patch[1], y))
                        else:
                            now.add(net)
                    names = seen | {net for net, _, _, _ in option if net in pins}
                    score = len(names - now - {net for net, _, _ in ahead})
                    key = (score, centre)
                    if key not in found:
                        found[key] = (names, frozenset(now), centres + [centre], chosen + [option],
                                      tuple(ahead))
            grown.extend(found[key] for key in sorted(found)[:BEAM])
        paths = grown
    _, _, centres, chosen, _ = min(paths, key=lambda path: (len(path[0] - path[1]), path[2][-1]))

    last = {"n": None, "p": None}
    for j, column in enumerate(columns):
        for row, finger in zip(("n", "p"), column):
            if finger:
                last[row] = (j, finger)

    right = 0
    for row in ("n", "p"):
        if last[row]:
            k, finger = last[row]
            extra = R.RISER_EXTRA if (k, "right") in ends else 0
            right = max(right, centres[k] + finger.length / 2 + R.END_REGION + extra + R.DIFF_EDGE)
    right = max(right, centres[-1] + (R.PAD_HALF_X if any(columns[-1]) else R.LI_WIDTH // 2) + R.LI_EDGE)
    for j, option in enumerate(chosen):
        for _, _, _, dx in option:
            right = max(right, centres[j] + dx + NPC_EDGE)
    width = int(math.ceil(right / R.SITE)) * R.SITE


    drawn = []
    regions = []
    for row, sequence in rows.items():
        regions.extend(_regions(row, sequence, shared[row], centres, ends, aligned))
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
        for finger in (n, p):
            if finger is None:
                continue
            gate = _gate_rect(finger, x)
            drawn.append(("gate", gate, GATE_TYPE[finger.device.model]))
            drawn.append(("ndiff" if finger.row == "n" else "pdiff", gate, None))
        for net, y, rows_here, dx in chosen[j]:
            pads.append(Pad(j, net, x + dx, y))
            finger = n if "n" in rows_here else p
            low = R.N_BOTTOM - R.POLY_ENDCAP if "n" in rows_here else y - R.PAD_HALF_Y
            high = R.P_TOP + R.POLY_ENDCAP if "p" in rows_here else y + R.PAD_HALF_Y
            _poly(drawn, x, finger.length, low, high)
        if j in cross:
            _crossover(drawn, columns, centres, reach, j)

    # neighbouring contacts of one net at one height share a poly bar
    for a in pads:
        for b in pads:
            if b.column != a.column + 1 or a.net != b.net or a.y != b.y:
                continue
            drawn.append(("poly", Rect(a.x, a.y - R.PAD_HALF_Y, b.x, a.y + R.PAD_HALF_Y), None))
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
    for j, side in sorted(ends):
        kind = "left" if side == "right" else "right"
        found = [r for r in regions if r.strap and r.side == kind and r.fingers[0] in columns[j]]
        if len(found) == 2 and found[0].strap.x0 == found[1].strap.x0:
            low, high = sorted(found, key=lambda r: r.row)
            drawn.append(("li", Rect(low.strap.x0, low.strap.y0, low.strap.x1, high.strap.y1), low.net))
    return Placement(width, centres, columns, regions, pads, drawn)


def pad_centre(row, width):
    """Gate contacts clear of the diffusion (licon.14, licon.9) and of its straps (li.3)."""
    strap = R.FIRST_LICON_CENTRE + R.PAD_FROM_LICON if width else 0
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


def _regions(row, sequence, shared, centres, ends, aligned):
    found = []
    for i, (j, finger) in enumerate(sequence):
        gate = _gate_rect(finger, centres[j])
        if i == 0 or sequence[i - 1][0] not in shared:
            extra = R.RISER_EXTRA if (j, "left") in ends else 0
            found.append(Region(row, finger.left, gate.x0 - R.END_REGION - extra, gate.x0, finger.width,
                                side="right", fingers=[finger], offset=R.GATE_TO_LICON + extra))
        if j in shared:
            after_j, after = sequence[i + 1]
            after_gate = _gate_rect(after, centres[after_j])
            found.append(Region(row, finger.right, gate.x1, after_gate.x0, finger.width,
                                side="both", fingers=[finger, after]))
        elif (row, j) in aligned:
            after = centres[aligned[(row, j)]]
            middle = (gate.x1 + after - finger.length // 2) // 2
            found.append(Region(row, finger.right, gate.x1, middle + R.LICON // 2 + R.LICON_DIFF_END,
                                finger.width, side="left", fingers=[finger],
                                offset=middle - R.LICON // 2 - gate.x1))
        else:
            extra = R.RISER_EXTRA if (j, "right") in ends else 0
            found.append(Region(row, finger.right, gate.x1, gate.x1 + R.END_REGION + extra, finger.width,
                                side="left", fingers=[finger], offset=R.GATE_TO_LICON + extra))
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
        x0 = region.x1 - region.offset - R.LICON
    elif region.side == "left":
        x0 = region.x0 + region.offset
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

    # A rail strap takes one contact near its rail, which frees the tracks
    # above it for pins beside it.
    if region.net in SUPPLY:
        found = [R.N_BOTTOM + R.LICON_DIFF_SIDE + RAIL_LICON_SPARE]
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
