# ----------------------------------------------------------------------------
# cell.py: a row cell from its table and recipe
# ----------------------------------------------------------------------------

from dataclasses import dataclass

from ..table import TableError
from . import mag, pins
from . import rules as R
from .mag import Label, Rect
from .place import place
from .route import Board, area, bridge as _bridge, covered, route, square, via_pad

PORT_KIND = {
    "VGND": ("ground", "bidirectional abutment"),
    "VNB": ("ground", "bidirectional"),
    "VPB": ("power", "bidirectional"),
    "VPWR": ("power", "bidirectional abutment"),
}


@dataclass
class Layout:
    name: str
    width: int
    drawn: list
    labels: list
    placement: object
    hvt_band: list = None

    def mag_text(self):
        properties = {"LEFclass": "CORE", "LEFsite": "unithd", "LEFsymmetry": "X Y"}
        for layer, (y0, y1) in R.IMPLANTS.items():
            rects = self.hvt_band if layer == "HVTP" else [(0, y0, self.width, y1)]
            if rects:
                properties[f"MASKHINTS_{layer}"] = " ".join(" ".join(map(str, rect)) for rect in rects)
        return mag.write(self.drawn, self.labels, self.width, properties)


def _template(width, drawn, board):
    vgnd_li = Rect(0, -R.RAIL_LI_HALF, width, R.RAIL_LI_HALF)
    vpwr_li = Rect(0, R.HEIGHT - R.RAIL_LI_HALF, width, R.HEIGHT + R.RAIL_LI_HALF)
    vgnd_m1 = Rect(0, -R.RAIL_MET1_HALF, width, R.RAIL_MET1_HALF)
    vpwr_m1 = Rect(0, R.HEIGHT - R.RAIL_MET1_HALF, width, R.HEIGHT + R.RAIL_MET1_HALF)
    for rect, net in ((vgnd_li, "VGND"), (vpwr_li, "VPWR")):
        drawn.append(("li", rect, net))
        board.add("li", rect, net)
    for rect, net in ((vgnd_m1, "VGND"), (vpwr_m1, "VPWR")):
        drawn.append(("met1", rect, net))
        board.add("met1", rect, net)
    for site in range(width // R.SITE):
        x = site * R.SITE + R.SITE // 2
        for y, net in ((0, "VGND"), (R.HEIGHT, "VPWR")):
            via = square(x, y, R.MCON // 2)
            drawn.append(("mcon", via, net))
            board.add("mcon", via, net)
    drawn.append(("nwell", Rect(-R.NWELL_OUT, R.NWELL_BOTTOM, width + R.NWELL_OUT, R.NWELL_TOP), "VPB"))
    drawn.append(("pwell", Rect(0, 0, width, R.NWELL_BOTTOM), "VNB"))
    return vgnd_m1, vpwr_m1


def _grid(placement, width):
    xs = set(placement.centres) | {pad.x for pad in placement.pads}
    for region in placement.regions:
        if region.strap:
            xs.add(region.strap.x0 + R.LICON // 2)
    ordered = sorted(xs)
    for a, b in zip(ordered, ordered[1:]):
        steps = (b - a) // R.units(0.24)
        for k in range(1, steps):
            xs.add(a + (b - a) * k // steps)
    xs.update(range(R.units(0.23), width, R.units(0.23)))
    low = R.units(0.51)
    ys = set(range(low, R.HEIGHT - low + 1, R.units(0.17)))
    ys.update(RAIL_NODES.values())
    ys.update(pad.y for pad in placement.pads)
    for region in placement.regions:
        for licon in region.licons:
            ys.add(licon.y0 + R.LICON // 2)
    return sorted(xs), sorted(ys)


# li1 nodes that touch each rail's li1
RAIL_NODES = {"VGND": R.RAIL_LI_HALF + R.LI_WIDTH // 2,
              "VPWR": R.HEIGHT - R.RAIL_LI_HALF - R.LI_WIDTH // 2}


def _terminals(placement, xs, ys):
    found = {}
    for region in placement.regions:
        if not region.strap or region.net in ("VGND", "VPWR"):
            continue
        x = region.strap.x0 + R.LICON // 2
        nodes = {(x, y) for y in ys if region.strap.contains(square(x, y, R.LI_WIDTH // 2))}
        if not nodes:
            raise TableError(f"strap of {region.net} has no routing node")
        found.setdefault(region.net, []).append(nodes)
    for pad in placement.pads:
        found.setdefault(pad.net, []).append({(pad.x, pad.y)})

    # a gate tied to a supply reaches its rail or any strap of that supply
    for net in ("VGND", "VPWR"):
        if net not in found:
            continue
        nodes = {(x, RAIL_NODES[net]) for x in xs}
        for region in placement.regions:
            if region.strap and region.net == net:
                x = region.strap.x0 + R.LICON // 2
                nodes |= {(x, y) for y in ys if region.strap.contains(square(x, y, R.LI_WIDTH // 2))}
        if not nodes:
            raise TableError(f"a gate on {net} has no strap of {net} to reach")
        found[net].append(nodes)
    return found


def _fill_notches(drawn, layer, cell):
    """Close the gap between two pieces of one net closer than the spacing rule."""
    space = R.SPACING[layer]
    for _ in range(200):
        shapes = [(r, n) for l, r, n in drawn if l == layer]
        found = None
        for i, (a, net_a) in enumerate(shapes):
            for b, net_b in shapes[i + 1:]:
                if net_a != net_b or a.touches(b) or a.gap(b) >= space:
                    continue
                bridge = _bridge(a, b, space)
                if not covered(bridge, [r for r, n in shapes if n == net_a]):
                    found = (bridge, net_a)
                    break
            if found:
                break
        if found is None:
            return
        bridge, net = found
        for other, owner in shapes:
            if owner != net and (other.touches(bridge) or other.gap(bridge) < space):
                raise TableError(f"{cell}: {layer} of {net} leaves a notch that cannot be filled at {bridge} next to {owner} {other}")
        drawn.append((layer, bridge, net))
    raise TableError(f"{cell}: {layer} notches do not close")


def _islands(shapes):
    """Connected pieces of one net's shapes on one layer."""
    pieces = []
    for rect in shapes:
        joined = [p for p in pieces if any(rect.touches(r) for r in p)]
        merged = [rect]
        for piece in joined:
            merged.extend(piece)
            pieces.remove(piece)
        pieces.append(merged)
    return pieces


def check_areas(cell, drawn):
    """Each connected piece of li1 and met1 at or over li.6 and met1.6."""
    for layer, limit in (("li", R.LI_AREA), ("met1", R.MET1_AREA)):
        for net in sorted({n for l, _, n in drawn if l == layer}):
            for piece in _islands([r for l, r, n in drawn if l == layer and n == net]):
                if area(piece) < limit:
                    raise TableError(f"{cell}: {layer} piece of {net} is under the least area")


def check_pins(cell, places, drawn):
    """Every pin rule of the row template on the places (pin -> (x, y))."""
    li = {}
    for layer, rect, net in drawn:
        if layer == "li":
            li.setdefault(net, []).append(rect)
    broken = pins.faults(places, li)
    if broken:
        raise TableError(f"{cell}: {broken[0]}")


def port_labels(table, width, places):
    """A label for each port: rails on met1, wells on their tie spots, and
    each signal on li1 over its mcon place (places: pin -> (x, y))."""
    labels = []
    number = {port: index + 1 for index, port in enumerate(table.ports)}
    rails = {"VGND": Rect(0, -R.RAIL_MET1_HALF, width, R.RAIL_MET1_HALF),
             "VPWR": Rect(0, R.HEIGHT - R.RAIL_MET1_HALF, width, R.HEIGHT + R.RAIL_MET1_HALF)}
    for port in table.ports:
        if port in rails:
            labels.append(Label("metal1", rails[port], port, number[port], *PORT_KIND[port]))
        elif port == "VPB":
            spot = Rect(R.SITE // 2 - R.MCON // 2, R.HEIGHT - R.MCON // 2,
                        R.SITE // 2 + R.MCON // 2, R.HEIGHT + R.MCON // 2)
            labels.append(Label("nwell", spot, port, number[port], *PORT_KIND[port]))
        elif port == "VNB":
            spot = Rect(R.SITE // 2 - R.MCON // 2, 0, R.SITE // 2 + R.MCON // 2, R.MCON // 2)
            labels.append(Label("pwell", spot, port, number[port], *PORT_KIND[port]))
        else:
            direction = ("input" if port in table.inputs else
                         "output" if port in table.outputs else "bidirectional")
            labels.append(Label("locali", pins.place_square(*places[port]), port, number[port],
                                "signal", direction))
    return labels


def hvt_band(cell, gates, width):
    """The hvtp band as rectangles (x0, y0, x1, y1), with a hole over the
    pfet_01v8 gates. gates holds (x0, x1, model, top) of each pfet gate, top
    being its diffusion's top edge.

    A hole keeps hvtp.4's 0.18 um round its gates and hvtp.3's 0.18 um from an
    hvt gate. It stops hvtp.1's 0.38 um below the row edge, so that hvtp crosses
    the whole cell there: a hole that reached the edge met another across the
    rail corner to corner (hvtp.1, hvtp.2) at some shift of whole sites, in the
    abutment check of sign-off. A hole nearer a side than 0.38 um reaches it."""
    bottom, edge = R.IMPLANTS["HVTP"]
    ceiling = edge - R.HVTP_WIDTH
    holes, hvt = [], []
    for x0, x1, model, top in gates:
        if model == "pfet_01v8_hvt":
            hvt.append((x0, x1))
            continue
        if top + R.HVTP_TO_PFET > ceiling:
            raise TableError(f"{cell}: a {model} gate reaching {top * R.UNIT_UM:g} um leaves under "
                             f"{R.HVTP_WIDTH * R.UNIT_UM:g} um of hvtp at the row edge; its diffusion "
                             f"may reach {(ceiling - R.HVTP_TO_PFET) * R.UNIT_UM:g} um")
        holes.append((x0 - R.HVTP_TO_PFET, x1 + R.HVTP_TO_PFET, top + R.HVTP_TO_PFET))
    merged = []
    for low, high, top in sorted(holes):
        if merged and low < merged[-1][1] + R.HVTP_WIDTH:
            merged[-1] = [merged[-1][0], max(merged[-1][1], high), max(merged[-1][2], top)]
        else:
            merged.append([low, high, top])
    for hole in merged:
        if hole[0] < R.HVTP_WIDTH:
            hole[0] = 0
        if width - hole[1] < R.HVTP_WIDTH:
            hole[1] = width
    for x0, x1 in hvt:
        if any(x1 + R.HVTP_TO_PFET > low and x0 - R.HVTP_TO_PFET < high for low, high, _ in merged):
            raise TableError(f"{cell}: an hvt pfet stands in the standard pfets' hvtp hole")
    edges = [0] + [v for low, high, _ in merged for v in (low, high)] + [width]
    rects = []
    for index, (x0, x1) in enumerate(zip(edges, edges[1:])):
        if x1 <= x0:
            continue
        y0 = merged[(index - 1) // 2][2] if index % 2 else bottom
        rects.append((x0, y0, x1, edge))
    return rects


def _pfet_gates(placement):
    found = []
    for j, (_, p) in enumerate(placement.columns):
        if p is not None:
            x0 = placement.centres[j] - p.length // 2
            found.append((x0, x0 + p.length, p.device.model, R.P_TOP))
    return found


def _connect(table, signals, nets, terminals, xs, ys, board, width, pins_first):
    """Pin places and routed wires, on a copy of the board."""
    board = board.copy()
    places = {}

    def choose(on):
        found = pins.choose(signals, on, width, table.cell)
        for pin, (spot, _) in found.items():
            for pad in pins.router_pads(*spot):
                if on.legal("met1", pad, pin):
                    on.add("met1", pad, pin)
                    break
        return found

    if pins_first:
        places = choose(board)
    router = route(nets, terminals, xs, ys, board, width)
    if not pins_first:
        places = choose(router.board)
    return places, router


def build(table, order, probes=()):
    placement = place(table, order)
    band = hvt_band(table.cell, _pfet_gates(placement), placement.width)
    width = placement.width
    drawn = list(placement.drawn)
    board = Board()
    _template(width, drawn, board)
    for layer, rect, net in placement.drawn:
        if layer in ("li", "licon"):
            board.add(layer, rect, net)

    xs, ys = _grid(placement, width)
    terminals = _terminals(placement, xs, ys)

    # The mcon over a strap's first contact may be its only way out: keep other
    # nets' met1 off it, unless a riser already joins the strap to the other row.
    joined = [rect for layer, rect, net in placement.drawn if layer == "li"
              and not any(rect == r.strap for r in placement.regions)
              and not any(rect == pad.li for pad in placement.pads)]
    for region in placement.regions:
        if region.strap and any(rect.touches(region.strap) and rect.x0 == region.strap.x0 for rect in joined):
            continue
        if region.strap and region.net not in ("VGND", "VPWR") and region.net in terminals:
            first = region.licons[0] if region.row == "n" else region.licons[-1]
            board.add("met1", via_pad((first.x0 + first.x1) // 2, (first.y0 + first.y1) // 2), region.net)

    def span(net):
        points = [p for group in terminals[net] for p in group]
        return (max(x for x, _ in points) - min(x for x, _ in points), net)
    nets = sorted(terminals, key=span)
    signals = table.inputs + table.inouts + table.outputs

    # Pins go where routing leaves room, or else first, so that routing keeps
    # clear of the block router's vias.
    failures = []
    for pins_first in (False, True):
        try:
            places, router = _connect(table, signals, nets, terminals, xs, ys, board, width, pins_first)
            done = list(drawn)
            done.extend(("li", shape, pin) for pin, (_, shape) in sorted(places.items()))
            done.extend(router.wires)
            for layer in ("li", "met1"):
                _fill_notches(done, layer, table.cell)
            break
        except TableError as error:
            failures.append(str(error))
    else:
        raise TableError(" and ".join(failures))
    drawn = done

    check_areas(table.cell, drawn)
    spots = {pin: spot for pin, (spot, _) in places.items()}
    labels = port_labels(table, width, spots)
    check_pins(table.cell, spots, drawn)
    for net in table.internal_nets():
        if net in probes:
            li = sorted((r for l, r, n in drawn if l == "li" and n == net), key=lambda r: (r.y0, r.x0))
            if li:
                labels.append(Label("locali", li[0], net))
                continue
            regions = [r for r in placement.regions if r.net == net]
            if not regions:
                raise TableError(f"{table.cell}: probe {net} is drawn nowhere")
            region = regions[0]
            layer = "ndiff" if region.row == "n" else "pdiff"
            y0 = R.N_BOTTOM if region.row == "n" else R.P_TOP - region.width
            labels.append(Label(layer, Rect(region.x0, y0, region.x1, y0 + region.width), net))
    return Layout(table.cell, width, drawn, labels, placement, band)
