# ----------------------------------------------------------------------------
# route.py: li1 and met1 maze routing inside a cell
# ----------------------------------------------------------------------------

import heapq
import itertools
from dataclasses import dataclass, field

from ..table import TableError
from . import rules as R
from .mag import Rect

LI, MET1 = 0, 1
LAYER_NAME = {LI: "li", MET1: "met1"}
VIA_COST = 80
# a turn costs as much as this much wire, which keeps wires straight
BEND_COST = 60
VIA_PITCH = R.MCON + R.MCON_SPACE


class Board:
    """Every shape that routing must respect, by layer, with its net, in buckets of BUCKET units."""

    BUCKET = 100

    def __init__(self, shapes=None):
        self.shapes = {"li": [], "met1": [], "mcon": [], "licon": []}
        self.index = {layer: {} for layer in self.shapes}
        for layer, items in (shapes or {}).items():
            for rect, net in items:
                self.add(layer, rect, net)

    def copy(self):
        return Board(self.shapes)

    def _keys(self, rect, margin=0):
        size = self.BUCKET
        for i in range((rect.x0 - margin) // size, (rect.x1 + margin) // size + 1):
            for j in range((rect.y0 - margin) // size, (rect.y1 + margin) // size + 1):
                yield i, j

    def add(self, layer, rect, net):
        self.shapes[layer].append((rect, net))
        for key in self._keys(rect):
            self.index[layer].setdefault(key, []).append((rect, net))

    def remove(self, layer, rect, net):
        self.shapes[layer].remove((rect, net))
        for key in self._keys(rect):
            self.index[layer][key].remove((rect, net))

    def near(self, layer, rect, margin):
        seen = set()
        for key in self._keys(rect, margin):
            for item in self.index[layer].get(key, ()):
                if id(item) not in seen:
                    seen.add(id(item))
                    yield item

    def covered(self, layer, rect, net):
        return covered(rect, [other for other, owner in self.near(layer, rect, 0) if owner == net])

    def fillers(self, layer, rect, net):
        """Bridges to this net's shapes that a shape comes too close to, or
        None where one would touch another net."""
        space = R.SPACING[layer]
        found = []
        for other, owner in list(self.near(layer, rect, space)):
            if owner == net and not other.touches(rect) and other.gap(rect) < space:
                filler = bridge(rect, other, space)
                if self.covered(layer, filler, net):
                    continue
                if not self.legal(layer, filler, net):
                    return None
                found.append((layer, filler))
        return found

    def legal(self, layer, rect, net):
        space = R.SPACING[layer]
        for other, owner in self.near(layer, rect, space):
            if layer == "mcon":
                if other == rect and owner == net:
                    continue
                if other.touches(rect) or other.gap(rect) < space:
                    return False
            elif owner != net and (other.touches(rect) or other.gap(rect) < space):
                return False
        return True


def area(rects):
    """Area of a union of rectangles."""
    xs = sorted({v for r in rects for v in (r.x0, r.x1)})
    total = 0
    for x0, x1 in zip(xs, xs[1:]):
        spans = sorted((r.y0, r.y1) for r in rects if r.x0 <= x0 and r.x1 >= x1)
        covered, top = 0, None
        for y0, y1 in spans:
            if top is None or y0 > top:
                covered += y1 - y0
                top = y1
            elif y1 > top:
                covered += y1 - top
                top = y1
        total += covered * (x1 - x0)
    return total


def covered(rect, shapes):
    """True where the shapes cover the whole rectangle."""
    parts = []
    for other in shapes:
        x0, y0 = max(rect.x0, other.x0), max(rect.y0, other.y0)
        x1, y1 = min(rect.x1, other.x1), min(rect.y1, other.y1)
        if x0 < x1 and y0 < y1:
            parts.append(Rect(x0, y0, x1, y1))
    return bool(parts) and area(parts) == rect.area


def _clip(a, b):
    return Rect(max(a.x0, b.x0), max(a.y0, b.y0), min(a.x1, b.x1), min(a.y1, b.y1))


def bridge(a, b, space=R.LI_SPACE):
    """The filler between two rectangles of one net: the gap they face across,
    or for two corners the box of the parts of each near the other."""
    x0, x1 = max(a.x0, b.x0), min(a.x1, b.x1)
    y0, y1 = max(a.y0, b.y0), min(a.y1, b.y1)
    if x0 < x1:
        return Rect(x0, min(a.y1, b.y1), x1, max(a.y0, b.y0))
    if y0 < y1:
        return Rect(min(a.x1, b.x1), y0, max(a.x0, b.x0), y1)
    near_a, near_b = _clip(a, b.grow(space)), _clip(b, a.grow(space))
    return Rect(min(near_a.x0, near_b.x0), min(near_a.y0, near_b.y0),
                max(near_a.x1, near_b.x1), max(near_a.y1, near_b.y1))


def via_pad(x, y):
    """met1 over an mcon: 0.06 um beyond it left and right (met1.5), 0.03 above and below."""
    half = R.MCON // 2
    return Rect(x - half - R.MET1_MCON_END, y - half - R.MET1_MCON,
                x + half + R.MET1_MCON_END, y + half + R.MET1_MCON)


def via_pads(x, y):
    """met1 over an mcon in either orientation: along the row, then turned."""
    pad = via_pad(x, y)
    turned = Rect(x - (pad.y1 - pad.y0) // 2, y - (pad.x1 - pad.x0) // 2,
                  x + (pad.y1 - pad.y0) // 2, y + (pad.x1 - pad.x0) // 2)
    return pad, turned


def square(x, y, half):
    return Rect(x - half, y - half, x + half, y + half)


class Router:
    def __init__(self, xs, ys, board, width, li_run=1, via_cost=VIA_COST):
        self.xs = sorted(set(xs))
        self.ys = sorted(set(ys))
        self.board = board
        self.width = width
        self.li_run = li_run
        self.via_cost = via_cost
        self.vias = {}
        self.banned = set()
        self.wires = []
        self.nodes = {}

    # node shapes
    def li_square(self, i, j):
        return square(self.xs[i], self.ys[j], R.LI_WIDTH // 2)

    def met1_wire(self, a, b):
        (i0, j0), (i1, j1) = sorted([a, b])
        half = R.MET1_WIDTH // 2
        return Rect(self.xs[i0] - half, self.ys[j0] - half, self.xs[i1] + half, self.ys[j1] + half)

    def li_wire(self, a, b):
        (i0, j0), (i1, j1) = sorted([a, b])
        half = R.LI_WIDTH // 2
        return Rect(self.xs[i0] - half, self.ys[j0] - half, self.xs[i1] + half, self.ys[j1] + half)

    def inside(self, rect, layer):
        edge = R.LI_EDGE if layer == "li" else R.MET1_EDGE
        low = R.RAIL_LI_HALF if layer == "li" else R.RAIL_MET1_HALF
        return (rect.x0 >= edge and rect.x1 <= self.width - edge
                and rect.y0 >= low and rect.y1 <= R.HEIGHT - low)

    # moves
    def near(self, a, b):
        """Two via positions closer than a via pitch."""
        return (abs(self.xs[a[0]] - self.xs[b[0]]) < VIA_PITCH
                and abs(self.ys[a[1]] - self.ys[b[1]]) < VIA_PITCH)

    def neighbours(self, state, net):
        """A state is (layer, i, j, last via nearby or None, heading or None)."""
        layer, i, j, last, heading = state
        moves = []
        name = "li" if layer == LI else "met1"
        wire = self.li_wire if layer == LI else self.met1_wire
        for di, dj in ((1, 0), (-1, 0), (0, 1), (0, -1)):
            if layer == MET1 and dj:
                continue
            a, b = i + di, j + dj
            if not (0 <= a < len(self.xs) and 0 <= b < len(self.ys)):
                continue
            if ((layer, i, j), (layer, a, b)) in self.banned:
                continue
            rect = wire((i, j), (a, b))
            if self.inside(rect, name) and self.board.legal(name, rect, net):
                cost = abs(self.xs[a] - self.xs[i]) + abs(self.ys[b] - self.ys[j])
                if layer == LI and di:
                    cost *= self.li_run
                turn = "x" if di else "y"
                if heading and heading != turn:
                    cost += BEND_COST
                keep = last if last and self.near(last, (a, b)) else None
                moves.append(((layer, a, b, keep, turn), cost, [(name, rect)]))
        other = MET1 if layer == LI else LI
        if (i, j) in self.vias and self.vias[(i, j)] == net:
            moves.append(((other, i, j, None, None), 0, []))
        elif last is None and ((layer, i, j), (other, i, j)) not in self.banned:
            shapes = self.via_shapes((i, j), net)
            if shapes:
                moves.append(((other, i, j, (i, j), None), self.via_cost, shapes))
        return moves

    def via_legal(self, node, net):
        return self.via_shapes(node, net) is not None

    def via_shapes(self, node, net=None):
        """An mcon with its li1 and its met1 pad in either orientation, the first legal."""
        x, y = self.xs[node[0]], self.ys[node[1]]
        half = R.MCON // 2
        for metal in via_pads(x, y):
            shapes = [("mcon", square(x, y, half)), ("li", square(x, y, R.LI_WIDTH // 2)), ("met1", metal)]
            if net is None or all(self.board.legal(layer, rect, net) and
                                  (layer == "mcon" or self.inside(rect, layer)) for layer, rect in shapes):
                return shapes
        return None

    # search
    def connect(self, net, sources, targets):
        goal = set(targets)
        tx = [self.xs[t[1]] for t in goal]
        ty = [self.ys[t[2]] for t in goal]
        sources = {(s[0], s[1], s[2], None, None) for s in sources}

        def guess(state):
            _, i, j, _, _ = state
            x, y = self.xs[i], self.ys[j]
            return min(abs(x - a) + abs(y - b) for a, b in zip(tx, ty))

        count = itertools.count()
        frontier = []
        best = {}
        for state in sorted(sources):
            best[state] = 0
            heapq.heappush(frontier, (guess(state), next(count), state))
        parent = {}
        while frontier:
            _, _, state = heapq.heappop(frontier)
            if state[:3] in goal:
                return self._path(parent, state)
            for nxt, cost, shapes in self.neighbours(state, net):
                value = best[state] + cost
                if value < best.get(nxt, float("inf")):
                    best[nxt] = value
                    parent[nxt] = (state, shapes)
                    heapq.heappush(frontier, (value + guess(nxt), next(count), nxt))
        return None

    def _path(self, parent, state):
        steps = []
        while state in parent:
            previous, shapes = parent[state]
            steps.append((previous, state, shapes))
            state = previous
        steps.reverse()
        return steps

    def commit(self, net, steps):
        """Add a path and fill its notches; a step whose notch would touch
        another net is returned, and nothing is added."""
        added = []

        def undo():
            for layer, rect in added:
                self.board.remove(layer, rect, net)

        for previous, state, shapes in steps:
            for layer, rect in shapes:
                self.board.add(layer, rect, net)
                added.append((layer, rect))
        for previous, state, shapes in steps:
            for layer, rect in shapes:
                if layer not in ("li", "met1"):
                    continue
                fillers = self.board.fillers(layer, rect, net)
                if fillers is None:
                    undo()
                    return previous[:3], state[:3]
                for item in fillers:
                    self.board.add(*item, net)
                    added.append(item)
        for layer, rect in added:
            self.wires.append((layer, rect, net))
        for previous, state, _ in steps:
            if previous[0] != state[0]:
                self.vias[(state[1], state[2])] = net
            self.nodes.setdefault(net, set()).update({previous[:3], state[:3]})
        return None


def _attempt(order, terminals, xs, ys, board, width, li_run=1, via_cost=VIA_COST, heavy=()):
    router = Router(xs, ys, board.copy(), width, li_run, via_cost)
    index_x = {x: i for i, x in enumerate(router.xs)}
    index_y = {y: j for j, y in enumerate(router.ys)}
    for net in order:
        router.li_run = HEAVY if net in heavy else li_run
        groups = [{(LI, index_x[x], index_y[y]) for x, y in group} for group in terminals[net]]
        groups = [g for g in groups if g]
        tree = set(groups[0])
        rest = groups[1:]
        while rest:
            for _ in range(8):
                steps = router.connect(net, tree | router.nodes.get(net, set()), set().union(*rest))
                if steps is None:
                    return router, net
                bad = router.commit(net, steps)
                if bad is None:
                    break
                router.banned.add(bad)
            else:
                return router, net
            end = steps[-1][1][:3] if steps else None
            for group in [g for g in rest if end in g]:
                tree |= group
                rest.remove(group)
            tree |= router.nodes.get(net, set())
    return router, None


# (cost of a horizontal li1 step against met1, cost of a via) for each round of orders
WEIGHTS = [(1, VIA_COST), (3, 40), (6, 20)]

# horizontal li1 cost of a net that has failed once: its runs go to met1
HEAVY = 12


def route(nets, terminals, xs, ys, board, width, attempts=12):
    """Join each net's terminals (node sets on li). A net that fails moves to
    the front and, from its second failure, runs horizontally on met1 where it
    can; each round of orders weighs li1 runs against met1 afresh."""
    tried = []
    for li_run, via_cost in WEIGHTS:
        order = [net for net in nets if len(terminals[net]) > 1]
        heavy = set()
        for _ in range(attempts):
            router, failed = _attempt(order, terminals, xs, ys, board, width, li_run, via_cost, heavy)
            if failed is None:
                return router
            if failed in tried[-attempts:]:
                heavy ^= {failed} | ({order[order.index(failed) - 1]} if order.index(failed) else set())
            tried.append(failed)
            order.remove(failed)
            order.insert(0, failed)
    raise TableError(f"no route after {len(tried)} orders; last failed {failed}, "
                     f"failures {' '.join(tried[-attempts:])}")
