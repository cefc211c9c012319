# ----------------------------------------------------------------------------
# sheet.py: a row cell drawn at a recipe's own places
# ----------------------------------------------------------------------------

from ..cdl import finger_names
from ..table import FitError, TableError
from . import pins
from . import rules as R
from .cell import (Layout, _fill_notches, _islands, _template, check_areas, check_pins, hvt_band,
                   port_labels)
from .mag import Label, Rect
from .place import GATE_TYPE
from .route import Board

N_BOTTOM = 0.235
P_TOP = 2.485
P_BOTTOM = 1.485     # nwell.5's 0.18 um above the row's nwell edge
ENDCAP = 0.13
GATE_HALF = 0.075
POLY_DIFF_SPACE = 0.075
END_REGION = 0.28
LICON_HALF = 0.085
LICON_DIFF_END = 0.06
PAD_HALF_X = 0.135
PAD_HALF_Y = 0.165
PAD_LI_HALF_Y = 0.17
VIA_PAD_HALF_X = 0.145
VIA_PAD_HALF_Y = 0.115
LI_HALF = 0.085

# rules whose margin follows the table's widths, checked before Magic sees the cell
POLY_SPACE = 0.21          # poly.2
DIFF_SPACE = 0.27          # difftap.3
LICON_IN_DIFF = 0.04       # licon.5a
POLY_LICON_TO_NDIFF = 0.19   # licon.14
POLY_LICON_TO_PDIFF = 0.235  # licon.9 with psdm.5a
NPC_SIDE = 0.37            # npc.2 to a neighbour's npc drawn to the shared side
STEP_GAP = R.STEP_GAP * R.UNIT_UM   # poly.7 and poly.4 about a width step


def um(value):
    return R.units(value)


def box(x0, y0, x1, y1):
    return Rect(um(x0), um(y0), um(x1), um(y1))


def _distance_squared(a, b):
    dx = max(b.x0 - a.x1, a.x0 - b.x1, 0)
    dy = max(b.y0 - a.y1, a.y0 - b.y1, 0)
    return dx * dx + dy * dy


class Sheet:
    """Shapes of one cell at explicit places. Widths, models and gate nets come
    from the table, and a finger the table lacks is left out with its diffusion."""

    def __init__(self, table, sites):
        self.table = table
        self.width = sites * R.SITE
        self.fingers = {name: device for device in table.devices for name in finger_names(device)}
        self.placed = set()
        self.runs = []
        self.contacts = []
        self.drawn = []
        self.places = {}
        self.pads = {}
        self.probes = []
        self.gates = []

    def gate_net(self, finger):
        return self.fingers[finger].g

    def half(self, finger):
        """Half the finger's gate length, um."""
        return self.fingers[finger].l / 2

    # ------------------------------------------------------------------
    # diffusion
    # ------------------------------------------------------------------

    def run(self, row, chain, left=END_REGION, right=END_REGION, low=False):
        """One diffusion: nets and (finger, x) in turn, [net, (finger, x), net, ...].
        left and right are the end regions beyond the outer gates, um. A p run
        stands on the row's top edge, or with low, on the nwell's lowest line,
        so that a narrow pfet_01v8 leaves hvtp room above it (hvt_band)."""
        if len(chain) % 2 == 0 or any(isinstance(chain[i], tuple) for i in range(0, len(chain), 2)):
            raise TableError(f"{self.table.cell}: a run alternates nets and fingers, net first and last")
        for index in range(1, len(chain), 2):
            name, x = chain[index]
            if name not in self.fingers:
                continue
            device = self.fingers[name]
            if device.polarity != row:
                raise TableError(f"{self.table.cell}: {name} drawn in the {row} row")
            if name in self.placed:
                raise TableError(f"{self.table.cell}: {name} drawn twice")
            sides = {chain[index - 1], chain[index + 1]}
            if sides != {device.d, device.s}:
                raise TableError(f"{self.table.cell}: {name} joins {device.d} and {device.s}, "
                                 f"not {' and '.join(sorted(sides))}")
            self.placed.add(name)
        self.runs.append((row, list(chain), left, right, low))

    def contact(self, row, x, y):
        """A diffusion contact centred at x, y; its net is the run's there."""
        self.contacts.append((row, x, y))

    def _regions(self):
        """Each present stretch of a run: (row, [(finger, x, width)], nets, left, right, low)."""
        found = []
        for row, chain, left, right, low in self.runs:
            piece, nets, start = [], [chain[0]], left
            for index in range(1, len(chain), 2):
                name, x = chain[index]
                if name in self.fingers:
                    piece.append((name, x, self.fingers[name].w))
                    nets.append(chain[index + 1])
                    continue
                if piece:
                    found.append((row, piece, nets, start, None, low))
                piece, nets, start = [], [chain[index + 1]], None
            if piece:
                found.append((row, piece, nets, start, right, low))
        return found

    def _band(self, row, x0, x1, width, low=False):
        if row == "n":
            return box(x0, N_BOTTOM, x1, N_BOTTOM + width)
        if low:
            return box(x0, P_BOTTOM, x1, P_BOTTOM + width)
        return box(x0, P_TOP - width, x1, P_TOP)

    def _reach(self, row, x_edge, direction, fallback):
        """An end region that covers every contact beyond a gate edge."""
        far = fallback if fallback is not None else END_REGION
        for contact_row, x, _ in self.contacts:
            if contact_row != row:
                continue
            offset = (x - x_edge) * direction
            if 0 < offset < 0.4:
                far = max(far, offset + LICON_HALF + LICON_DIFF_END)
        return far

    def _diffusion(self):
        """Each finger's diffusion to its neighbours' gates; the wider of two
        steps down 0.075 um before the narrower gate (poly.4)."""
        layer = {"n": "ndiff", "p": "pdiff"}
        regions = []
        for row, piece, nets, left, right, low in self._regions():
            sides = [(x - self.half(name), x + self.half(name)) for name, x, _ in piece]
            for index in range(1, len(piece)):
                (first, _, before), (second, _, after) = piece[index - 1], piece[index]
                gap = sides[index][0] - sides[index - 1][1]
                if before != after and gap < STEP_GAP - 1e-6:
                    raise FitError(f"{self.table.cell}: {first} and {second} are {gap:.3f} um apart, "
                                   f"and a diffusion that steps from {max(before, after):g} to "
                                   f"{min(before, after):g} um between gates needs {STEP_GAP:g} um "
                                   f"(poly.7, poly.4)")
            start = sides[0][0] - self._reach(row, sides[0][0], -1, left)
            end = sides[-1][1] + self._reach(row, sides[-1][1], 1, right)
            for index, (name, x, width) in enumerate(piece):
                half = self.half(name)
                x0 = start if index == 0 else sides[index - 1][1]
                x1 = end if index == len(piece) - 1 else sides[index + 1][0]
                if index and piece[index - 1][2] < width:
                    x0 += POLY_DIFF_SPACE
                if index < len(piece) - 1 and piece[index + 1][2] < width:
                    x1 -= POLY_DIFF_SPACE
                self.drawn.append((layer[row], self._band(row, x0, x1, width, low), None))
                gate = self._band(row, x - half, x + half, width, low)
                self.drawn.append(("gate", gate, GATE_TYPE[self.fingers[name].model]))
                if row == "p":
                    self.gates.append((gate.x0, gate.x1, self.fingers[name].model, gate.y1))
                # the endcap away from the middle band; the recipe draws the other
                if row == "n":
                    stem = box(x - half, N_BOTTOM - ENDCAP, x + half, N_BOTTOM + width)
                else:
                    stem = Rect(gate.x0, gate.y0, gate.x1, gate.y1 + um(ENDCAP))
                self.drawn.append(("poly", stem, None))
            edges = [start] + [x for _, x, _ in piece] + [end]
            regions.append((row, edges, nets))
        return regions

    def _contact_nets(self, regions):
        found = []
        for row, x, y in self.contacts:
            net = None
            for region_row, edges, nets in regions:
                if region_row != row:
                    continue
                for index, net_here in enumerate(nets):
                    if edges[index] < x < edges[index + 1]:
                        net = net_here
            if net is None:
                continue
            rect = box(x - LICON_HALF, y - LICON_HALF, x + LICON_HALF, y + LICON_HALF)
            found.append(("licon", rect, net))
        return found

    # ------------------------------------------------------------------
    # poly, pads and wires
    # ------------------------------------------------------------------

    def poly(self, x, y0, y1, x1=None, finger=None):
        """A poly stem of gate length at x, or a bar from x to x1; with finger,
        only where the table holds that finger, and as long as its gate."""
        if finger is not None and finger not in self.fingers:
            return
        half = GATE_HALF if finger is None else self.half(finger)
        if x1 is None:
            self.drawn.append(("poly", box(x - half, y0, x + half, y1), None))
        else:
            self.drawn.append(("poly", box(x, y0, x1, y1), None))

    def pad(self, finger, x, y, along=False):
        """A gate contact of finger at x, y on its gate net, if the finger is drawn.
        Its li1 reaches past the contact up and down, or with along, left and
        right, which leaves li1 0.17 um clear above and below."""
        if finger not in self.fingers:
            return None
        net = self.gate_net(finger)
        self.drawn.append(("poly", box(x - PAD_HALF_X, y - PAD_HALF_Y, x + PAD_HALF_X, y + PAD_HALF_Y), None))
        self.drawn.append(("licon", box(x - LICON_HALF, y - LICON_HALF, x + LICON_HALF, y + LICON_HALF), net))
        if along:
            li = box(x - PAD_LI_HALF_Y, y - LICON_HALF, x + PAD_LI_HALF_Y, y + LICON_HALF)
        else:
            li = box(x - LICON_HALF, y - PAD_LI_HALF_Y, x + LICON_HALF, y + PAD_LI_HALF_Y)
        self.drawn.append(("li", li, net))
        self.pads[finger] = li
        return net

    def li(self, net, x0, y0, x1, y1):
        self.drawn.append(("li", box(x0, y0, x1, y1), net))

    def met1(self, net, x0, y0, x1, y1):
        self.drawn.append(("met1", box(x0, y0, x1, y1), net))

    def via(self, net, x, y):
        """An mcon on li1 with its met1 pad along the row (met1.5)."""
        self.drawn.append(("mcon", box(x - LICON_HALF, y - LICON_HALF, x + LICON_HALF, y + LICON_HALF), net))
        self.li(net, x - LI_HALF, y - LI_HALF, x + LI_HALF, y + LI_HALF)
        self.met1(net, x - VIA_PAD_HALF_X, y - VIA_PAD_HALF_Y, x + VIA_PAD_HALF_X, y + VIA_PAD_HALF_Y)

    def ground(self, x):
        """A VGND contact near the rail, li1 enclosing it along the row."""
        self.contact("n", x, 0.36)
        self.li("VGND", x - 0.165, 0.275, x + 0.165, 0.445)
        self.li("VGND", x - LI_HALF, 0, x + LI_HALF, 0.445)

    def power(self, x, high=False):
        """A VPWR contact near the rail: along the row, or raised with li1 up and
        down, which leaves 0.17 um below it for li1 at 2.0 um."""
        if high:
            self.contact("p", x, 2.34)
            self.li("VPWR", x - LI_HALF, 2.175, x + LI_HALF, 2.72)
            return
        self.contact("p", x, 2.21)
        self.li("VPWR", x - 0.165, 2.125, x + 0.165, 2.295)
        self.li("VPWR", x - LI_HALF, 2.125, x + LI_HALF, 2.72)

    def pin(self, finger, x, y):
        """The mcon place of finger's gate net at a track crossing, joined to its
        pad by li1 along the place's track and, where needed, up or down the pad."""
        if finger not in self.pads:
            return
        net = self.gate_net(finger)
        place = (um(x), um(y))
        pad = self.pads[finger]
        target = pins.place_square(*place)
        along = Rect(min(pad.x0, target.x0), target.y0, max(pad.x1, target.x1), target.y1)
        self.drawn.append(("li", along, net))
        if target.y0 < pad.y0 or target.y1 > pad.y1:
            self.drawn.append(("li", Rect(pad.x0, min(pad.y0, target.y0), pad.x1, max(pad.y1, target.y1)), net))
        self.places[net] = place

    def output(self, net, x, y):
        """The mcon place of an output on its own li1, drawn by the recipe."""
        self.places[net] = (um(x), um(y))

    def probe(self, net):
        self.probes.append(net)

    # ------------------------------------------------------------------
    # the finished cell
    # ------------------------------------------------------------------

    def finish(self):
        missing = sorted(set(self.fingers) - self.placed)
        if missing:
            raise TableError(f"{self.table.cell}: the recipe draws no {' '.join(missing)}")
        regions = self._diffusion()
        drawn = list(self.drawn) + self._contact_nets(regions)
        _template(self.width, drawn, Board())
        for layer in ("li", "met1"):
            _fill_notches(drawn, layer, self.table.cell)
        check_fit(self.table.cell, drawn, self.width)
        check_spacing(self.table.cell, drawn)
        check_contacts(self.table.cell, drawn)
        check_areas(self.table.cell, drawn)

        signals = self.table.inputs + self.table.inouts + self.table.outputs
        absent = [net for net in signals if net not in self.places]
        if absent:
            raise TableError(f"{self.table.cell}: pin {absent[0]} has no place")
        check_pins(self.table.cell, self.places, drawn)

        band = hvt_band(self.table.cell, self.gates, self.width)
        return Layout(self.table.cell, self.width, drawn, self._labels(drawn), None, band)

    def _labels(self, drawn):
        labels = port_labels(self.table, self.width, self.places)
        for net in self.probes:
            rects = sorted((r for l, r, n in drawn if l == "li" and n == net), key=lambda r: (r.y0, r.x0))
            if not rects:
                raise TableError(f"{self.table.cell}: probe {net} is drawn nowhere")
            labels.append(Label("locali", rects[0], net))
        return labels


def check_fit(cell, drawn, width):
    """The rules a wider or narrower device could break: FitError names the first."""
    diff = [(layer, rect) for layer, rect, _ in drawn if layer in ("ndiff", "pdiff")]

    def where(rect):
        return f"{rect.x0 * R.UNIT_UM:g} {rect.y0 * R.UNIT_UM:g} um"

    for layer, rect, net in drawn:
        if layer != "licon":
            continue
        inside = [d for _, d in diff if d.grow(-um(LICON_IN_DIFF)).contains(rect)]
        touching = [d for _, d in diff if d.overlaps(rect)]
        if touching and not inside:
            raise FitError(f"{cell}: the contact of {net} at {where(rect)} leaves its diffusion")
        if touching:
            continue
        if rect.x0 < um(NPC_SIDE) or rect.x1 > width - um(NPC_SIDE):
            raise FitError(f"{cell}: the gate contact of {net} at {where(rect)} is under "
                           f"{NPC_SIDE:g} um from a side")
        for kind, d in diff:
            least = um(POLY_LICON_TO_NDIFF if kind == "ndiff" else POLY_LICON_TO_PDIFF)
            if _distance_squared(rect, d) < least ** 2:
                raise FitError(f"{cell}: the gate contact of {net} at {where(rect)} is under "
                               f"{least * R.UNIT_UM:g} um from a diffusion")
    for layer, space in (("poly", POLY_SPACE), ("diff", DIFF_SPACE)):
        kinds = ("poly",) if layer == "poly" else ("ndiff", "pdiff", "gate")
        pieces = _islands([rect for kind, rect, _ in drawn if kind in kinds])
        for i, a in enumerate(pieces):
            for b in pieces[i + 1:]:
                near = min(_distance_squared(p, q) for p in a for q in b)
                if near < um(space) ** 2:
                    raise FitError(f"{cell}: two {layer} shapes stand under {space:g} um apart "
                                   f"near {where(a[0])}")


def check_spacing(cell, drawn):
    """li1, met1 and mcon of two nets closer than li.3, met1.2 or mcon.2."""
    board = Board()
    for layer in ("li", "met1", "mcon"):
        for _, rect, net in [item for item in drawn if item[0] == layer]:
            if not board.legal(layer, rect, net):
                owners = {owner for other, owner in board.near(layer, rect, R.SPACING[layer])
                          if other.touches(rect) or other.gap(rect) < R.SPACING[layer]}
                near = (sorted(owners - {net}) or [net])[0]
                raise TableError(f"{cell}: {layer} of {net} at "
                                 f"{rect.x0 * R.UNIT_UM:g} {rect.y0 * R.UNIT_UM:g} um is too near {near}")
            board.add(layer, rect, net)


def check_contacts(cell, drawn):
    """Each contact under li1 of its own net alone."""
    li = [(rect, net) for layer, rect, net in drawn if layer == "li"]
    for layer, rect, net in drawn:
        if layer != "licon":
            continue
        over = [owner for other, owner in li if other.overlaps(rect)]
        if not over:
            raise TableError(f"{cell}: a contact of {net} at "
                             f"{rect.x0 * R.UNIT_UM:g} {rect.y0 * R.UNIT_UM:g} um has no li1")
        if any(owner != net for owner in over):
            raise TableError(f"{cell}: a contact of {net} lies under li1 of "
                             f"{sorted(set(over) - {net})[0]}")
