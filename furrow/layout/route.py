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
VIA_PITCH = R.MCON + R.MCON_SPACE


@dataclass
class Board:
    """Every shape that routing must respect, by layer, with its net."""
    shapes: dict = field(default_factory=lambda: {"li": [], "met1": [], "mcon": [], "licon": []})

    def copy(self):
        return Board({layer: list(shapes) for layer, shapes in self.shapes.items()})

    def add(self, layer, rect, net):
        self.shapes[layer].append((rect, net))

    def legal(self, layer, rect, net):
        space = R.SPACING[layer]
        for other, owner in self.shapes[layer]:
            if layer == "mcon":
                if other == rect and owner == net:
                    continue
                if other.touches(rect) or other.gap(rect) < space:
                    return False
            elif owner != net and (other.touches(rect) or other.gap(rect) < space):
                return False
        if layer == "mcon":
            if any(other.overlaps(rect) and other != rect for other, _ in self.shapes["licon"]):
                return False
        return True


def via_pad(x, y):
    """met1 over an mcon: 0.06 um beyond it left and right (met1.5), 0.03 above and below."""
    half = R.MCON // 2
    return Rect(x - half - R.MET1_MCON_END, y - half - R.MET1_MCON,
                x + half + R.MET1_MCON_END, y + half + R.MET1_MCON)


def square(x, y, half):
    return Rect(x - half, y - half, x + half, y + half)


class Router:
    def __init__(self, xs, ys, board, width):
        self.xs = sorted(set(xs))
        self.ys = sorted(set(ys))
        self.board = board
        self.width = width
        self.vias = {}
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
        """A state is (layer, i, j, last via nearby or None)."""
        layer, i, j, last = state
        moves = []
        name = "li" if layer == LI else "met1"
        wire = self.li_wire if layer == LI else self.met1_wire
        for di, dj in ((1, 0), (-1, 0), (0, 1), (0, -1)):
            a, b = i + di, j + dj
            if not (0 <= a < len(self.xs) and 0 <= b < len(self.ys)):
                continue
            rect = wire((i, j), (a, b))
            if self.inside(rect, name) and self.board.legal(name, rect, net):
                cost = abs(self.xs[a] - self.xs[i]) + abs(self.ys[b] - self.ys[j])
                keep = last if last and self.near(last, (a, b)) else None
                moves.append(((layer, a, b, keep), cost, [(name, rect)]))
        other = MET1 if layer == LI else LI
        if (i, j) in self.vias and self.vias[(i, j)] == net:
            moves.append(((other, i, j, None), 0, []))
        elif last is None and self.via_legal((i, j), net):
            moves.append(((other, i, j, (i, j)), VIA_COST, self.via_shapes((i, j))))
        return moves

    def via_legal(self, node, net):
        return all(self.board.legal(layer, rect, net) and (layer == "mcon" or self.inside(rect, layer))
                   for layer, rect in self.via_shapes(node))

    def via_shapes(self, node):
        x, y = self.xs[node[0]], self.ys[node[1]]
        half = R.MCON // 2
        return [("mcon", square(x, y, half)), ("li", square(x, y, R.LI_WIDTH // 2)),
                ("met1", via_pad(x, y))]

    # search
    def connect(self, net, sources, targets):
        goal = set(targets)
        tx = [self.xs[t[1]] for t in goal]
        ty = [self.ys[t[2]] for t in goal]
        sources = {(s[0], s[1], s[2], None) for s in sources}

        def guess(state):
            _, i, j, _ = state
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
        for previous, state, shapes in steps:
            for layer, rect in shapes:
                self.board.add(layer, rect, net)
                self.wires.append((layer, rect, net))
            if previous[0] != state[0]:
                self.vias[(state[1], state[2])] = net
            self.nodes.setdefault(net, set()).update({previous[:3], state[:3]})


def _attempt(order, terminals, xs, ys, board, width):
    router = Router(xs, ys, board.copy(), width)
    index_x = {x: i for i, x in enumerate(router.xs)}
    index_y = {y: j for j, y in enumerate(router.ys)}
    for net in order:
        groups = [{(LI, index_x[x], index_y[y]) for x, y in group} for group in terminals[net]]
        groups = [g for g in groups if g]
        tree = set(groups[0])
        rest = groups[1:]
        while rest:
            steps = router.connect(net, tree | router.nodes.get(net, set()), set().union(*rest))
            if steps is None:
                return router, net
            router.commit(net, steps)
            end = steps[-1][1][:3] if steps else None
            for group in [g for g in rest if end in g]:
                tree |= group
                rest.remove(group)
            tree |= router.nodes.get(net, set())
    return router, None


def route(nets, terminals, xs, ys, board, width, attempts=12):
    """Join each net's terminals (node sets on li); a net that fails moves to the front."""
    order = [net for net in nets if len(terminals[net]) > 1]
    tried = []
    for _ in range(attempts):
        router, failed = _attempt(order, terminals, xs, ys, board, width)
        if failed is None:
            return router
        tried.append(failed)
        order.remove(failed)
        order.insert(0, failed)
    error = TableError(f"no route after {attempts} orders; last failed {failed}, "
                       f"failures {' '.join(tried)}")
    error.router = router
    raise error
