# ----------------------------------------------------------------------------
# cell.py: a row cell from its table and recipe
# ----------------------------------------------------------------------------

from dataclasses import dataclass

from ..table import SUPPLIES, TableError
from . import mag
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
    hvt_spans: list = None

    def mag_text(self):
        properties = {"LEFclass": "CORE", "LEFsite": "unithd", "LEFsymmetry": "X Y"}
        for layer, (y0, y1) in R.IMPLANTS.items():
            spans = self.hvt_spans if layer == "HVTP" else [(0, self.width)]
            if spans:
                properties[f"MASKHINTS_{layer}"] = " ".join(f"{x0} {y0} {x1} {y1}" for x0, x1 in spans)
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
    xs = set(placement.centres)
    for region in placement.regions:
        if region.strap:
            xs.add(region.strap.x0 + R.LICON // 2)
    ordered = sorted(xs)
    for a, b in zip(ordered, ordered[1:]):
        steps = (b - a) // R.units(0.24)
        for k in range(1, steps):
            xs.add(a + (b - a) * k // steps)
    low = R.units(0.51)
    ys = set(range(low, R.HEIGHT - low + 1, R.units(0.17)))
    ys.update(pad.y for pad in placement.pads)
    for region in placement.regions:
        for licon in region.licons:
            ys.add(licon.y0 + R.LICON // 2)
    return sorted(xs), sorted(ys)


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


def _access(net, drawn, board, width):
    """A place where the block's router can drop an mcon on this pin."""
    li = [r for layer, r, n in drawn if layer == "li" and n == net]
    half = R.MCON // 2
    for rect in sorted(li, key=lambda r: (r.y0, r.x0)):
        for x in range(rect.x0 + half, rect.x1 - half + 1, 2):
            for y in range(rect.y0 + half, rect.y1 - half + 1, 2):
                via = square(x, y, half)
                for pad in (via.grow(R.MET1_MCON_END, R.MET1_MCON), via.grow(R.MET1_MCON, R.MET1_MCON_END)):
                    if pad.x0 < R.MET1_EDGE or pad.x1 > width - R.MET1_EDGE:
                        continue
                    if pad.y0 < R.RAIL_MET1_HALF + R.MET1_SPACE or pad.y1 > R.HEIGHT - R.RAIL_MET1_HALF - R.MET1_SPACE:
                        continue
                    if all(owner == net or (other.gap(pad) >= R.MET1_SPACE and not other.touches(pad))
                           for other, owner in board.shapes["met1"]):
                        return via
    return None


def hvt_spans(table, placement):
    """The hvtp band with a hole over the standard-threshold pfets (hvtp.4 keeps 0.18 um)."""
    hole = None
    hvt = []
    for j, (_, p) in enumerate(placement.columns):
        if p is None:
            continue
        half = p.length // 2 + R.END_REGION
        span = (placement.centres[j] - half, placement.centres[j] + half)
        if p.device.model == "pfet_01v8_hvt":
            hvt.append(span)
        else:
            low, high = span[0] - R.HVTP_TO_PFET, span[1] + R.HVTP_TO_PFET
            hole = (low, high) if hole is None else (min(hole[0], low), max(hole[1], high))
    if hole is None:
        return [(0, placement.width)]
    spans = [(x0, x1) for x0, x1 in ((0, hole[0]), (hole[1], placement.width))
             if x1 - x0 >= R.HVTP_WIDTH]
    for x0, x1 in hvt:
        if not any(a + R.HVTP_TO_PFET <= x0 and x1 <= b - R.HVTP_TO_PFET or
                   (a == 0 and x1 <= b - R.HVTP_TO_PFET) or (b == placement.width and a + R.HVTP_TO_PFET <= x0)
                   for a, b in spans):
            raise TableError(f"{table.cell}: an hvt pfet stands in the standard pfets' hvtp hole")
    return spans


def build(table, order, probes=()):
    placement = place(table, order)
    spans = hvt_spans(table, placement)
    width = placement.width
    drawn = list(placement.drawn)
    board = Board()
    _template(width, drawn, board)
    for layer, rect, net in placement.drawn:
        if layer in ("li", "licon"):
            board.add(layer, rect, net)

    xs, ys = _grid(placement, width)
    terminals = _terminals(placement, xs, ys)

    # the mcon over a strap's first contact is its only way out: keep other nets' met1 off it
    for region in placement.regions:
        if region.strap and region.net not in ("VGND", "VPWR") and region.net in terminals:
            first = region.licons[0] if region.row == "n" else region.licons[-1]
            board.add("met1", via_pad((first.x0 + first.x1) // 2, (first.y0 + first.y1) // 2), region.net)

    # an input keeps met1 clear over one of its gate contacts for the block's router
    access = {}
    for pad in placement.pads:
        if pad.net in table.inputs and pad.net not in access:
            access[pad.net] = via_pad(pad.x, pad.y)
            board.add("met1", access[pad.net], pad.net)

    def span(net):
        points = [p for group in terminals[net] for p in group]
        return (max(x for x, _ in points) - min(x for x, _ in points), net)
    nets = sorted(terminals, key=span)
    router = route(nets, terminals, xs, ys, board, width)
    drawn.extend((layer, rect, net) for layer, rect, net in router.wires)
    for layer in ("li", "met1"):
        _fill_notches(drawn, layer, table.cell)

    for layer, limit in (("li", R.LI_AREA), ("met1", R.MET1_AREA)):
        nets_here = {n for l, _, n in drawn if l == layer}
        for net in sorted(nets_here):
            shapes = [r for l, r, n in drawn if l == layer and n == net]
            for piece in _islands(shapes):
                if area(piece) < limit:
                    raise TableError(f"{table.cell}: {layer} piece of {net} is under the least area")

    labels = []
    number = {port: index + 1 for index, port in enumerate(table.ports)}
    rails = {"VGND": Rect(0, -R.RAIL_MET1_HALF, width, R.RAIL_MET1_HALF),
             "VPWR": Rect(0, R.HEIGHT - R.RAIL_MET1_HALF, width, R.HEIGHT + R.RAIL_MET1_HALF)}
    for port in table.ports:
        if port in ("VGND", "VPWR"):
            use, direction = PORT_KIND[port]
            labels.append(Label("metal1", rails[port], port, number[port], use, direction))
        elif port == "VPB":
            spot = Rect(R.SITE // 2 - R.MCON // 2, R.HEIGHT - R.MCON // 2,
                        R.SITE // 2 + R.MCON // 2, R.HEIGHT + R.MCON // 2)
            labels.append(Label("nwell", spot, port, number[port], *PORT_KIND[port]))
        elif port == "VNB":
            spot = Rect(R.SITE // 2 - R.MCON // 2, 0, R.SITE // 2 + R.MCON // 2, R.MCON // 2)
            labels.append(Label("pwell", spot, port, number[port], *PORT_KIND[port]))
        else:
            via = _access(port, drawn, board, width)
            if via is None:
                raise TableError(f"{table.cell}: pin {port} has no place for the block's router")
            direction = ("input" if port in table.inputs else
                         "output" if port in table.outputs else "bidirectional")
            labels.append(Label("locali", via, port, number[port], "signal", direction))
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
    return Layout(table.cell, width, drawn, labels, placement, spans)
