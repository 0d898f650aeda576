"""A two-layer grid router for a block of placed cells: Metal5 across, Metal4 up.

The grid's columns are the pin grid (half a site) and its rows the tracks
of each cell row (the canvas's Metal3 zone and middle tracks, mirrored in
FS rows), so that a via stack onto a cell pin lands on a grid point.
Metal5 runs only horizontally, Metal4 only vertically; a Via4 joins them
at a grid point.  Nets are routed one at a time (the net with the fewest
ways to reach its pins first) by A* from the tree built so far to the
nearest pin not yet on it.

Spacing is kept by the grid: a point a net uses shuts the points around it
to every other net -- on Metal5 the points of its track within `M5_KEEP`
columns (wire ends grown to the metal's minimum area still keep the rule
space), on Metal4 the 3 x 3 points around it and two columns either side on its
track (0.24 um columns are closer than Metal4's pitch; a point is a via
landing wider than the wire).  Cell metal on Metal4 (the cells' own Metal4 tracks)
shuts every point and every vertical step whose wire would come closer
than the rule space.  A net that finds no path stops the build with its name.
"""
from __future__ import annotations

import heapq
import itertools
from dataclasses import dataclass, field

from ..errors import TallyError

M5, M4 = 0, 1
# Metal5 points kept free on each side of another net's point (0.24 um
# columns): wire ends grown to 0.72 um (the minimum area of a 0.2 um wire)
# reach 0.36 um past their via, so two ends three columns apart would touch;
# four keeps 0.96 - 0.72 = 0.24 um >= the 0.21 um rule
M5_KEEP = 4
VIA_COST = 2.0       # in um of wire: a via is worth a detour of that length


@dataclass
class Grid:
    xs: list                      # column x (um), ascending
    ys: list                      # row y (um), ascending
    # (layer, i, j) points no net may use, and vertical Metal4 steps (i, j)
    # (from ys[j] to ys[j+1]) no net may take
    blocked: set = field(default_factory=set)
    blocked_up: set = field(default_factory=set)
    owner: dict = field(default_factory=dict)     # (layer, i, j) -> net using it
    near: dict = field(default_factory=dict)      # (layer, i, j) -> {nets kept off}

    def usable(self, p, net) -> bool:
        if p in self.blocked:
            return False
        o = self.owner.get(p)
        if o is not None and o != net:
            return False
        n = self.near.get(p)
        return not n or n == {net}

    def free_of_others(self, p, net) -> bool:
        o = self.owner.get(p)
        n = self.near.get(p)
        return (o is None or o == net) and (not n or n == {net})

    def take(self, p, net) -> None:
        self.owner[p] = net
        layer, i, j = p
        for q in _keep(p):
            self.near.setdefault(q, set()).add(net)

    def neighbours(self, p):
        layer, i, j = p
        if layer == M5:
            for d in (-1, 1):
                if 0 <= i + d < len(self.xs):
                    yield (M5, i + d, j), abs(self.xs[i + d] - self.xs[i])
            yield (M4, i, j), VIA_COST
        else:
            if j + 1 < len(self.ys) and (i, j) not in self.blocked_up:
                yield (M4, i, j + 1), self.ys[j + 1] - self.ys[j]
            if j > 0 and (i, j - 1) not in self.blocked_up:
                yield (M4, i, j - 1), self.ys[j] - self.ys[j - 1]
            yield (M5, i, j), VIA_COST


@dataclass
class Net:
    name: str
    # each pin: the grid points (Metal5) where a stack reaches it, any one will do
    pins: list
    # a point of a pin -> the Metal4 points its stack's pad keeps off other nets
    pads: dict = field(default_factory=dict)


# cost (um of wire) of a point another net's pin could still be reached at
CANDIDATE_COST = 20.0
# times a net is ripped up and routed again when it cut the last way to
# another net's pin (that pin's last points are then held for it)
RETRIES = 8


def _keep(p):
    """The points a point of one net keeps off every other net."""
    layer, i, j = p
    if layer == M5:
        return [(M5, i + d, j) for d in range(-M5_KEEP, M5_KEEP + 1)]
    # a Metal4 point is a landing 0.29 um wide (the Via4's end enclosure
    # across the wire, so that only its side enclosure reaches along it):
    # two landings two columns apart would come closer than the rule space
    return ([(M4, i + di, j + dj) for di in (-1, 0, 1) for dj in (-1, 0, 1)]
            + [(M4, i - 2, j), (M4, i + 2, j)])


def _astar(grid: Grid, net: str, sources: set, targets: set, extra: dict):
    """Cheapest path from any source to any target point using only points the
    net may use; `extra` adds cost to points; None if there is none."""
    tx = [(grid.xs[i], grid.ys[j]) for _l, i, j in targets]

    def h(p):
        x, y = grid.xs[p[1]], grid.ys[p[2]]
        return min(abs(x - a) + abs(y - b) for a, b in tx)

    count = itertools.count()
    openq = []
    best = {}
    prev = {}
    for s in sources:
        best[s] = 0.0
        heapq.heappush(openq, (h(s), next(count), s))
    while openq:
        _f, _k, p = heapq.heappop(openq)
        if p in targets:
            path = [p]
            while path[-1] in prev:
                path.append(prev[path[-1]])
            return path[::-1]
        g = best[p]
        if _f - h(p) > g + 1e-9:
            continue
        for q, c in grid.neighbours(p):
            if not grid.usable(q, net):
                continue
            ng = g + c + extra.get(q, 0.0)
            if ng < best.get(q, float("inf")) - 1e-12:
                best[q] = ng
                prev[q] = p
                heapq.heappush(openq, (ng + h(q), next(count), q))
    return None


class _Router:
    def __init__(self, grid: Grid, nets: list[Net]):
        self.grid = grid
        self.nets = {n.name: n for n in nets}
        self.held: dict = {}        # point -> net: a pin's last way in, held for it

    def reachable(self, net: Net, p) -> bool:
        g = self.grid
        # a pad's points need only be free of other nets: the stack was already
        # checked against the cells' own metal
        return g.usable(p, net.name) and all(g.free_of_others(q, net.name)
                                             for q in net.pads.get(p, ()))

    def options(self, net: Net) -> list[list]:
        return [[p for p in pin if self.reachable(net, p)] for pin in net.pins]

    def route_net(self, net: Net, others: list[Net]):
        """Route one net (pins: its reachable points); (tree, used pin points)
        or None.  Points of others' remaining options cost CANDIDATE_COST;
        points held for another net are shut."""
        g = self.grid
        extra = {}
        for m in others:
            for pin in self.options(m):
                for p in pin:
                    for q in _keep(p):
                        extra[q] = CANDIDATE_COST
        shut = {q for p, m in self.held.items() if m != net.name for q in [p, *_keep(p)]}
        saved = {q: g.near.get(q) for q in shut}
        for q in shut:
            g.near[q] = set(g.near.get(q) or ()) | {"#held"}
        try:
            pins = sorted(self.options(net), key=len)
            if any(not p for p in pins):
                return None
            tree: set = set()
            used = []
            if len(pins) == 1:
                return {pins[0][0]}, [pins[0][0]]
            sources, rest = set(pins[0]), [set(p) for p in pins[1:]]
            while rest:
                path = _astar(g, net.name, tree or sources, set().union(*rest), extra)
                if path is None:
                    return None
                if not tree:
                    used.append(path[0])
                tree |= set(path)
                used.append(path[-1])
                rest = [p for p in rest if path[-1] not in p]
                # the tree's points are the net's from now on (so later
                # searches of this net may run along them)
            return tree, used
        finally:
            for q, v in saved.items():
                if v is None:
                    g.near.pop(q, None)
                else:
                    g.near[q] = v

    def commit(self, net: Net, tree: set, used: list) -> None:
        g = self.grid
        for p in tree:
            g.take(p, net.name)
        for p in used:
            for q in net.pads.get(p, ()):
                g.near.setdefault(q, set()).add(net.name)

    def undo(self, net: Net, tree: set, used: list) -> None:
        g = self.grid
        for p in tree:
            if g.owner.get(p) == net.name:
                del g.owner[p]
        marks = [q for p in tree for q in _keep(p)] + [q for p in used
                                                        for q in net.pads.get(p, ())]
        for q in marks:
            s = g.near.get(q)
            if s:
                s.discard(net.name)


def route(grid: Grid, nets: list[Net]) -> dict:
    """{net: (tree points, the points where it reaches its pins)} for every
    net; raises TallyError naming the net that does not route.  Nets go in
    order of fewest ways into their pins; a net whose route leaves another
    net's pin no way in is ripped up and routed again with that pin's last
    ways held for it."""
    for n in nets:
        if any(not pin for pin in n.pins):
            raise TallyError("column", n.name, "a pin of this net has no via stack onto it")
    rt = _Router(grid, nets)
    todo = list(nets)
    done = {}
    while todo:
        todo.sort(key=lambda n: (min(len(p) for p in rt.options(n)), -len(n.pins), n.name))
        n = todo.pop(0)
        for _attempt in range(RETRIES + 1):
            got = rt.route_net(n, todo)
            if got is None:
                raise TallyError("column", n.name,
                                 f"no route for net {n.name}: the grid is full there")
            tree, used = got
            rt.commit(n, tree, used)
            starved = [(m, pin) for m in todo for pin, opts in zip(m.pins, rt.options(m))
                       if not opts]
            if not starved:
                break
            rt.undo(n, tree, used)
            for m, pin in starved:
                for p in pin:
                    rt.held[p] = m.name
        else:
            raise TallyError("column", n.name,
                             f"net {n.name} cuts off {starved[0][0].name} whatever its route")
        done[n.name] = (tree, used)
    return done
