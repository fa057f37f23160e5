"""A small grid router on li1 and met1 for the inside of one cell.

Wires are drawn at minimum width on a grid finer than the width, so a wire whose
every grid point keeps the spacing to other nets' shapes is clean as a whole.
"""

import heapq
import itertools

LI = "li1"
MET1 = "met1"

WIDTH = {LI: 0.17, MET1: 0.14}
SPACE = {LI: 0.17, MET1: 0.14}
STEP_COST = {LI: 1.0, MET1: 1.5}
BEND_COST = 6.0
VIA_COST = 20.0
# mcon with its pads: li 0.17 square, met1 0.23 wide by 0.29 tall
MCON = 0.17
MET1_PAD = (0.23, 0.29)
MCON_SPACE = 0.19


class RoutingError(Exception):
    pass


def _gap(a, b):
    """Chebyshev gap between two rectangles (x0, y0, x1, y1); negative when they overlap."""
    dx = max(a[0] - b[2], b[0] - a[2])
    dy = max(a[1] - b[3], b[1] - a[3])
    return max(dx, dy)


def _square(x, y, half_x, half_y=None):
    half_y = half_x if half_y is None else half_y
    return (x - half_x, y - half_y, x + half_x, y + half_y)


# side of the buckets that index the shapes, so a legality test reads only the shapes nearby
BUCKET = 0.5


class Shapes(list):
    """(net, rect) pairs of one layer, indexed by bucket as they are added."""

    def __init__(self):
        super().__init__()
        self.buckets = {}

    def append(self, item):
        super().append(item)
        for key in _buckets(item[1]):
            self.buckets.setdefault(key, []).append(item)

    def near(self, rect, reach):
        seen = set()
        for key in _buckets(rect, reach):
            for item in self.buckets.get(key, ()):
                if id(item) not in seen:
                    seen.add(id(item))
                    yield item


def _buckets(rect, reach=0.0):
    x0, y0 = int((rect[0] - reach) // BUCKET), int((rect[1] - reach) // BUCKET)
    x1, y1 = int((rect[2] + reach) // BUCKET), int((rect[3] + reach) // BUCKET)
    return [(i, j) for i in range(x0, x1 + 1) for j in range(y0, y1 + 1)]


class Router:
    def __init__(self, xs, ys, area):
        """xs, ys: grid coordinates; area: {layer: (x0, y0, x1, y1)} that wires may use."""
        self.xs = list(xs)
        self.ys = list(ys)
        self.area = area
        self.shapes = {LI: Shapes(), MET1: Shapes()}   # (net, rect)
        self.mcons = []                    # (net, rect)
        self.blocked = {LI: [], MET1: []}  # rects no routed wire may touch, any net
        self.result = []                   # (layer, net, rect) and ("mcon", net, rect)

    def add_shape(self, layer, net, rect):
        self.shapes[layer].append((net, rect))

    def block(self, layer, rect):
        self.blocked[layer].append(rect)

    def _legal(self, layer, net, rect):
        area = self.area[layer]
        if rect[0] < area[0] - 1e-9 or rect[1] < area[1] - 1e-9 or rect[2] > area[2] + 1e-9 or rect[3] > area[3] + 1e-9:
            return False
        space = SPACE[layer]
        for other, shape in self.shapes[layer].near(rect, space):
            if other != net and _gap(rect, shape) < space - 1e-9:
                return False
        for shape in self.blocked[layer]:
            if _gap(rect, shape) < 0 - 1e-9:
                return False
        return True

    def _via_legal(self, net, x, y):
        if not self._legal(LI, net, _square(x, y, MCON / 2)):
            return False
        if not self._legal(MET1, net, _square(x, y, MET1_PAD[0] / 2, MET1_PAD[1] / 2)):
            return False
        cut = _square(x, y, MCON / 2)
        for other, shape in self.mcons:
            same = all(abs(a - b) < 1e-9 for a, b in zip(cut, shape))
            if not same and _gap(cut, shape) < MCON_SPACE - 1e-9:
                return False
        return True

    def add_mcon(self, net, rect):
        """An mcon drawn before routing, such as those on the rails."""
        self.mcons.append((net, rect))

    def _nodes_in(self, layer, rect):
        half = WIDTH[layer] / 2
        nodes = []
        for i, x in enumerate(self.xs):
            if rect[0] + half - 1e-9 <= x <= rect[2] - half + 1e-9:
                for j, y in enumerate(self.ys):
                    if rect[1] + half - 1e-9 <= y <= rect[3] - half + 1e-9:
                        nodes.append((i, j, layer))
        return nodes

    def route(self, net, terminals):
        """terminals: the net's pieces, joined in the order given.

        A terminal is one (layer, rect), or a list of them that are already joined.
        """
        if len(terminals) < 2:
            return
        legal = {}

        def ok(node):
            if node not in legal:
                i, j, layer = node
                half = WIDTH[layer] / 2
                legal[node] = self._legal(layer, net, _square(self.xs[i], self.ys[j], half))
            return legal[node]

        via_ok = {}

        def via(i, j):
            if (i, j) not in via_ok:
                via_ok[(i, j)] = self._via_legal(net, self.xs[i], self.ys[j])
            return via_ok[(i, j)]

        def nodes(terminal):
            parts = terminal if isinstance(terminal, list) else [terminal]
            return {node for part in parts for node in self._nodes_in(*part)}

        def where(terminal):
            layer, rect = terminal[0] if isinstance(terminal, list) else terminal
            return f"{rect} on {layer}"

        tree = nodes(terminals[0])
        if not tree:
            raise RoutingError(f"{net}: no grid point inside its first piece")
        for terminal in terminals[1:]:
            targets = nodes(terminal)
            if not targets:
                raise RoutingError(f"{net}: no grid point inside a piece at {where(terminal)}")
            if tree & targets:
                tree |= targets
                continue
            path = self._search(net, tree, targets, ok, via)
            if path is None:
                raise RoutingError(f"{net}: no route to the piece at {where(terminal)}")
            self._commit(net, path)
            tree |= set(path) | targets

    def _search(self, net, sources, targets, ok, via):
        counter = itertools.count()
        heap = []
        best = {}
        # sorted, so that ties break the same way in every process
        for node in sorted(sources):
            state = (node, None)
            best[state] = 0.0
            heapq.heappush(heap, (0.0, next(counter), node, None, None))
        parents = {}
        while heap:
            cost, _, node, direction, parent = heapq.heappop(heap)
            key = (node, direction)
            if key in parents:
                continue
            parents[key] = parent
            if node in targets:
                path = [node]
                while parent is not None:
                    path.append(parent[0])
                    parent = parents[parent]
                return path[::-1]
            i, j, layer = node
            moves = []
            for di, dj, name in ((1, 0, "x"), (-1, 0, "x"), (0, 1, "y"), (0, -1, "y")):
                ni, nj = i + di, j + dj
                if 0 <= ni < len(self.xs) and 0 <= nj < len(self.ys):
                    length = abs(self.xs[ni] - self.xs[i]) + abs(self.ys[nj] - self.ys[j])
                    step = STEP_COST[layer] * length / 0.05
                    if direction is not None and direction != name:
                        step += BEND_COST
                    moves.append(((ni, nj, layer), name, step))
            other = MET1 if layer == LI else LI
            if via(i, j):
                moves.append(((i, j, other), None, VIA_COST))
            for nxt, name, step in moves:
                if not ok(nxt):
                    continue
                state = (nxt, name)
                total = cost + step
                if total < best.get(state, float("inf")) - 1e-12:
                    best[state] = total
                    heapq.heappush(heap, (total, next(counter), nxt, name, key))
        return None

    def _commit(self, net, path):
        for a, b in zip(path, path[1:]):
            if a[2] != b[2]:
                x, y = self.xs[a[0]], self.ys[a[1]]
                cut = _square(x, y, MCON / 2)
                self.mcons.append((net, cut))
                self.result.append(("mcon", net, cut))
                for layer, pad in ((LI, _square(x, y, MCON / 2)),
                                   (MET1, _square(x, y, MET1_PAD[0] / 2, MET1_PAD[1] / 2))):
                    self.shapes[layer].append((net, pad))
                    self.result.append((layer, net, pad))
                continue
            layer = a[2]
            half = WIDTH[layer] / 2
            xa, ya = self.xs[a[0]], self.ys[a[1]]
            xb, yb = self.xs[b[0]], self.ys[b[1]]
            rect = (min(xa, xb) - half, min(ya, yb) - half, max(xa, xb) + half, max(ya, yb) + half)
            self.shapes[layer].append((net, rect))
            self.result.append((layer, net, rect))
