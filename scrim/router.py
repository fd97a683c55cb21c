"""Grid maze router on metal1 (horizontal preferred) and metal2 (vertical preferred).

Every node is one via1 footprint (a 0.26 x 0.32 um pad on both metals); with the grid pitch of
the floorplan (0.44 um) a wire next to a pad of another net keeps 0.19 um, two pads side by side
0.18 um; two pads one above the other would keep 0.12 um (< 0.14 um), so vias are never placed
on vertically adjacent nodes. What the router draws is DRC-clean by this
construction; Magic's full deck checks it anyway.

Nets are routed one after the other (A* from the net's tree to its nearest unconnected pin);
when a net fails, it moves to the front of the order and everything is routed again.
"""
import heapq
import itertools

from .kit import sky130 as kit

M1, M2 = 0, 1
COST = {(M1, "h"): 1, (M1, "v"): 3, (M2, "v"): 1, (M2, "h"): 3}
VIA_COST = 4


class RoutingError(RuntimeError):
    pass


class Grid:
    def __init__(self, x0, y0, nx, ny, pitch):
        self.x0, self.y0, self.nx, self.ny, self.p = x0, y0, nx, ny, pitch
        # blocked[(l, i, j)] = set of nets allowed there (empty set = nobody)
        self.blocked = {}
        self.pins = {}          # net -> [(l, i, j)]
        self.fixed_vias = {}    # (i, j) -> net: vias drawn outside the router (pin vias)
        self.forbid = {}        # (l, i, j) -> nets that may not use the node (keep-outs)

    def xy(self, i, j):
        return self.x0 + i * self.p, self.y0 + j * self.p

    def ij(self, x, y):
        i, ri = divmod(x - self.x0, self.p)
        j, rj = divmod(y - self.y0, self.p)
        if ri or rj:
            raise ValueError(f"({x}, {y}) is off the routing grid")
        return i, j

    def block_rect(self, layer, rect, net=None, clearance=0):
        """No node whose pad (0.26 x 0.32) comes within `clearance` of rect, except for `net`."""
        x0, y0, x1, y1 = rect
        hx, hy = kit.VIA1_PAD[0] + clearance, kit.VIA1_PAD[1] + clearance
        i0 = max(0, -(-(x0 - hx - self.x0) // self.p))
        i1 = min(self.nx - 1, (x1 + hx - self.x0) // self.p)
        j0 = max(0, -(-(y0 - hy - self.y0) // self.p))
        j1 = min(self.ny - 1, (y1 + hy - self.y0) // self.p)
        for i in range(i0, i1 + 1):
            for j in range(j0, j1 + 1):
                x, y = self.xy(i, j)
                if x - hx < x1 and x + hx > x0 and y - hy < y1 and y + hy > y0:
                    key = (layer, i, j)
                    allowed = {net} if net else set()
                    self.blocked[key] = self.blocked.get(key, allowed) & allowed

    def keepout(self, rect, nets, layers=(M1, M2), margin=0):
        """Nodes whose centre lies within rect grown by margin are closed to `nets`."""
        x0, y0, x1, y1 = rect
        for i in range(self.nx):
            for j in range(self.ny):
                x, y = self.xy(i, j)
                if x0 - margin <= x <= x1 + margin and y0 - margin <= y <= y1 + margin:
                    for l in layers:
                        self.forbid.setdefault((l, i, j), set()).update(nets)

    def add_pin(self, net, layer, x, y, via=False):
        i, j = self.ij(x, y)
        self.pins.setdefault(net, []).append((layer, i, j))
        if via:
            self.fixed_vias[(i, j)] = net


def route(grid, order, max_tries=None):
    """Route every net of `order` (names in grid.pins). Returns {net: [paths]} where a path is a
    list of nodes (layer, i, j). Raises RoutingError naming the nets that never routed."""
    order = list(order)
    tries = max_tries or 3 * len(order)
    failed_ever = {}
    for _ in range(tries):
        result, failed = _route_all(grid, order)
        if not failed:
            return result
        for n in failed:
            failed_ever[n] = failed_ever.get(n, 0) + 1
        order = failed + [n for n in order if n not in failed]
    raise RoutingError("could not route: " + ", ".join(sorted(failed_ever, key=failed_ever.get, reverse=True)))


def _route_all(grid, order):
    occ = {}                       # (l, i, j) -> net
    vias = dict(grid.fixed_vias)   # (i, j) -> net
    for net, terms in grid.pins.items():
        for t in terms:
            for p in t:
                occ[p] = net
                if (p[1], p[2]) in grid.fixed_vias:
                    occ[(1 - p[0], p[1], p[2])] = net
    result, failed = {}, []
    for net in order:
        paths = _route_net(grid, net, occ, vias)
        if paths is None:
            failed.append(net)
            continue
        result[net] = paths
    return result, failed


def _free(grid, node, net, occ):
    if not (0 <= node[1] < grid.nx and 0 <= node[2] < grid.ny):
        return False
    o = occ.get(node)
    if o is not None and o != net:
        return False
    b = grid.blocked.get(node)
    if b is not None and net not in b:
        return False
    f = grid.forbid.get(node)
    return not (f and net in f)


def _via_ok(grid, i, j, net, vias):
    """No via right above or below another one, of any net (the pads would keep 0.12 um)."""
    return (i, j - 1) not in vias and (i, j + 1) not in vias


def _route_net(grid, net, occ, vias):
    """Connect the net's terminals (each a list of equivalent nodes: a pin, or every node of a
    rail) into one tree."""
    terms = [list(t) for t in grid.pins[net]]
    tree = set(terms[0])
    for p in terms[0]:
        if (p[1], p[2]) in grid.fixed_vias:
            tree.add((1 - p[0], p[1], p[2]))
    todo = terms[1:]
    paths = []
    while todo:
        targets = {n: k for k, t in enumerate(todo) for n in t}
        path = _astar(grid, net, tree, targets, occ, vias)
        if path is None:
            return None
        paths.append(path)
        for n in path:
            tree.add(n)
            occ[n] = net
        for a, b in zip(path, path[1:]):
            if a[0] != b[0]:
                vias[(a[1], a[2])] = net
        reached = todo[targets[path[-1]]]
        tree.update(reached)
        todo = [t for t in todo if t is not reached]
    return paths


def _astar(grid, net, sources, targets, occ, vias):
    tx = [(t[1], t[2]) for t in targets]

    def h(n):
        return min(abs(n[1] - i) + abs(n[2] - j) for i, j in tx)

    cnt = itertools.count()
    openq = [(h(s), next(cnt), 0, s) for s in sources]
    heapq.heapify(openq)
    g = {s: 0 for s in sources}
    prev = {}
    while openq:
        _, _, gc, n = heapq.heappop(openq)
        if gc > g.get(n, 1 << 60):
            continue
        if n in targets:
            path = [n]
            while path[-1] in prev:
                path.append(prev[path[-1]])
            return path[::-1]
        l, i, j = n
        steps = [((l, i + 1, j), COST[(l, "h")]), ((l, i - 1, j), COST[(l, "h")]),
                 ((l, i, j + 1), COST[(l, "v")]), ((l, i, j - 1), COST[(l, "v")])]
        if _via_ok(grid, i, j, net, vias):
            steps.append(((1 - l, i, j), VIA_COST))
        for m, c in steps:
            if not _free(grid, m, net, occ):
                continue
            if m[0] != l and not _free(grid, (l, i, j), net, occ):
                continue
            ng = gc + c
            if ng < g.get(m, 1 << 60):
                g[m] = ng
                prev[m] = n
                heapq.heappush(openq, (ng + h(m), next(cnt), ng, m))
    return None


def shapes(grid, paths, w1=kit.ROUTE_WIDTH["metal1"], w2=kit.ROUTE_WIDTH["metal2"]):
    """Rectangles [(layer name, rect)] of the routed paths: wire runs and via1 stacks."""
    out = []
    for path in paths:
        run = [path[0]]
        for b in path[1:]:
            a = run[-1]
            if b[0] != a[0]:
                out += _run(grid, run, w1, w2)
                out += via1(*grid.xy(a[1], a[2]))
                run = [b]
            elif len(run) > 1 and (run[-2][1] == a[1]) != (a[1] == b[1]):
                out += _run(grid, run, w1, w2)      # the run turns: start a new one at the corner
                run = [a, b]
            else:
                run.append(b)
        out += _run(grid, run, w1, w2)
    return out


def _run(grid, run, w1, w2):
    if len(run) < 2:
        return []
    l = run[0][0]
    hw = (w1 if l == M1 else w2) // 2
    xs = [grid.xy(n[1], n[2]) for n in run]
    x0, x1 = min(x for x, _ in xs), max(x for x, _ in xs)
    y0, y1 = min(y for _, y in xs), max(y for _, y in xs)
    return [("metal1" if l == M1 else "metal2", (x0 - hw, y0 - hw, x1 + hw, y1 + hw))]


def via1(x, y):
    """A via1 at (x, y): the contact (0.26 square as Magic draws it) and 0.26 x 0.32 pads."""
    c, ((px, py), (qx, qy)) = kit.VIA_SIZE["via1"]
    return [("via1", (x - c, y - c, x + c, y + c)),
            ("metal1", (x - px, y - py, x + px, y + py)),
            ("metal2", (x - qx, y - qy, x + qx, y + qy))]
