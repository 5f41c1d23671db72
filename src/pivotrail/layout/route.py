"""A maze router for the wiring inside a cell.

Wires run on a grid of the cell's columns (260 nm) by 70 nm rows, in Metal1 and Metal2 in both
directions and in GatPoly along gate columns. Every step is checked exactly against the shapes
already drawn (devices, rails, pins) with the kit's spacing. Between the nets being routed, each
used grid node keeps other nets out of its neighbourhood; nets may overlap at first and pay for
it, and the price of crowded nodes rises each round until no two nets share a neighbourhood
(negotiated congestion, as in PathFinder).
"""

import heapq
import random
from dataclasses import dataclass, field

from .geometry import RULES, SPACE, Box, Shape

STEP = 70
WIDTH = {"Metal1": 160, "Metal2": 200, "GatPoly": 130}
COST = {"Metal1": (1.0, 1.5), "Metal2": (4.0, 1.0), "GatPoly": (None, 2.0)}  # (horizontal, vertical)
VIA_COST = 5.0
CONTACT_COST = 5.0
RESERVED_COST = 200.0
# the price of crowding stops rising here, so that the history of crowded nodes, which keeps
# rising, still steers nets apart late in the run
MAX_PRESSURE = 30.0
# half of the vertical room that a wire (None) or a pad laid horizontally (True) or vertically
# (False) needs from another net on its own or an adjacent column: its half height plus half the
# layer's spacing (nm)
HALF_ROOM = {
    ("Metal1", None): 80 + 90, ("Metal1", True): 105 + 90, ("Metal1", False): 145 + 90,
    ("Metal2", None): 100 + 105, ("Metal2", True): 100 + 105, ("Metal2", False): 145 + 105,
    ("GatPoly", None): 65 + 90, ("GatPoly", True): 150 + 90, ("GatPoly", False): 150 + 90,
}
# the crowding look-up groups rows in bands at least as tall as the largest reach between two
# nodes, so that a node need only look at its own band and the two beside it
BAND = 2 * max(HALF_ROOM.values()) // STEP + 1
VIA = RULES["Via1.size"]
CONTACT = RULES["Cont.size"]
POLY_PAD = CONTACT + 2 * RULES["Cont.in_poly"]
METAL1_PAD = (CONTACT // 2 + RULES["Metal1.endcap"], CONTACT // 2)
VIA_METAL1 = (145, 105)
VIA_METAL2 = (145, 100)
ACTIV_TO_POLY = RULES["GatPoly.to_activ"]
ACTIV_TO_POLY_CONTACT = RULES["Cont.on_poly_to_activ"]
WIDE_METAL1_SPACE = RULES["Metal1.wide_space"]
BIN = 1000
INFINITY = float("inf")
LAYERS = ("GatPoly", "Metal1", "Metal2")


class RoutingError(RuntimeError):
    pass


@dataclass
class Terminal:
    """Grid nodes where a net may be joined."""
    nodes: set


@dataclass
class Route:
    net: str
    paths: list = field(default_factory=list)
    nodes: set = field(default_factory=set)
    pads: dict = field(default_factory=dict)    # node: True when its pad is laid horizontally
    shapes: list = field(default_factory=list)


class Obstacles:
    """Fixed shapes binned by position for quick spacing checks."""

    def __init__(self, shapes):
        self.bins = {}
        for shape in shapes:
            self.add(shape)

    def add(self, shape):
        box = shape.box
        for bx in range(box.x0 // BIN - 1, box.x1 // BIN + 2):
            for by in range(box.y0 // BIN - 1, box.y1 // BIN + 2):
                self.bins.setdefault((bx, by), []).append(shape)

    def near(self, box):
        seen = set()
        for bx in range(box.x0 // BIN, box.x1 // BIN + 1):
            for by in range(box.y0 // BIN, box.y1 // BIN + 1):
                for shape in self.bins.get((bx, by), ()):
                    if id(shape) not in seen:
                        seen.add(id(shape))
                        yield shape

    def clear(self, layer, box, net, space=None):
        """True when no shape of another net on `layer` lies closer than the spacing."""
        for shape in self.near(box):
            if shape.layer != layer:
                continue
            need = space if space is not None else SPACE.get(layer, 0)
            if layer == "Metal1" and space is None and min(shape.box.width, shape.box.height) > 300:
                need = WIDE_METAL1_SPACE
            if box.gap(shape.box) >= need:
                continue
            if net is not None and shape.net == net:
                continue
            return False
        return True


class Router:
    def __init__(self, layout, x_of, columns, rows):
        self.layout = layout
        self.x_of = x_of
        self.columns = set(columns)
        self.rows = rows
        self.fixed_shapes = list(layout.shapes)
        self.obstacles = self.fixed()
        self.landings = []
        self.reserved = Obstacles([])
        self.gate_columns = {}
        self.cache = {}
        self.pad_cache = {}

    def fixed(self):
        """The drawn shapes, and Metal2 keep-outs just outside the cell boundary.

        Metal2 keeps half its spacing inside the boundary, because an abutting cell, mirrored or
        not, may have its own Metal2 as close to the shared edge."""
        shapes = [shape for shape in self.layout.shapes if shape.layer in SPACE or shape.layer == "Activ"]
        width, height, far, edge = self.layout.width, self.layout.height, 10 * BIN, RULES["Metal2.space"] // 2
        for box in ((-far, -far, width + far, -edge), (-far, height + edge, width + far, height + far),
                    (-far, -far, -edge, height + far), (width + edge, -far, width + far, height + far)):
            shapes.append(Shape("Metal2", Box.of(*box)))
        return Obstacles(shapes)

    def y(self, row):
        return row * STEP

    def point(self, node):
        layer, column, row = node
        return self.x_of(column), self.y(row)

    # exact geometry against the fixed shapes

    def segment_box(self, layer, a, b):
        (xa, ya), (xb, yb) = self.point(a), self.point(b)
        half = WIDTH[layer] // 2
        return Box.of(min(xa, xb) - half, min(ya, yb) - half, max(xa, xb) + half, max(ya, yb) + half)

    def pad(self, layer, net, column, row, half, horizontal):
        """A rectangle of half sizes (along, across), laid horizontally or vertically."""
        x, y = self.x_of(column), self.y(row)
        hx, hy = half if horizontal else half[::-1]
        return Shape(layer, Box.of(x - hx, y - hy, x + hx, y + hy), net)

    def switch_shapes(self, net, lower, upper, column, row):
        """The cut and pads between two layers at one node, each pad laid as given: a contact
        from GatPoly to Metal1, or a via from Metal1 to Metal2."""
        if upper[0] == "Metal2":
            return [self.pad("Via1", net, column, row, (VIA // 2, VIA // 2), True),
                    self.pad("Metal1", net, column, row, VIA_METAL1, lower[1]),
                    self.pad("Metal2", net, column, row, VIA_METAL2, upper[1])]
        return [self.pad("GatPoly", net, column, row, (POLY_PAD // 2, POLY_PAD // 2), True),
                self.pad("Cont", net, column, row, (CONTACT // 2, CONTACT // 2), True),
                self.pad("Metal1", net, column, row, METAL1_PAD, upper[1])]

    def switch_options(self, net, node, target):
        """The ways of laying the pads of a switch from node to target that the fixed shapes
        allow, as (lower, upper) pairs of (layer, horizontal), cached."""
        layer, column, row = node
        lower, upper = sorted((layer, target[0]), key=LAYERS.index)
        key = (net, lower, upper, column, row)
        if key not in self.pad_cache:
            options = []
            for across in ((True, True), (True, False), (False, True), (False, False)):
                pair = ((lower, across[0]), (upper, across[1]))
                if self.fits(self.switch_shapes(net, *pair, column, row)):
                    options.append(pair)
            self.pad_cache[key] = options
        return self.pad_cache[key]

    def fits(self, shapes):
        for shape in shapes:
            if not self.obstacles.clear(shape.layer, shape.box, shape.net):
                return False
            if shape.layer == "GatPoly" and not self.obstacles.clear("Activ", shape.box, None, ACTIV_TO_POLY):
                return False
            if shape.layer == "Cont" and not self.obstacles.clear("Activ", shape.box, None, ACTIV_TO_POLY_CONTACT):
                return False
        return True

    def reserve(self, landings):
        """Metal2 landings kept for the vias that will reach the pins: another net may come
        within the Metal2 space of one, but pays RESERVED_COST for it, because a block's router
        can then no longer land there."""
        self.landings = list(landings)
        self.reserved = Obstacles(self.landings)

    def covers(self, shapes):
        """True when Metal2 among the shapes comes within the Metal2 space of a landing reserved
        for another net."""
        return any(shape.layer == "Metal2" and not self.reserved.clear("Metal2", shape.box, shape.net)
                   for shape in shapes)

    def poly_allowed(self, net, column, row):
        owner = self.gate_columns.get(column)
        return owner is not None and net in owner and owner[net][0] <= row <= owner[net][1]

    def fixed_moves(self, net, node):
        """Moves from a node that the fixed shapes allow, with their base costs (cached)."""
        key = (net, node)
        if key in self.cache:
            return self.cache[key]
        layer, column, row = node
        found = []
        if layer == "GatPoly":
            steps = [(layer, column, row + 1), (layer, column, row - 1)]
        else:
            steps = [(layer, column + 1, row), (layer, column - 1, row), (layer, column, row + 1), (layer, column, row - 1)]
        for other in steps:
            _, c, r = other
            if c not in self.columns or not (self.rows[0] <= r <= self.rows[1]):
                continue
            cost = COST[layer][0 if r == row else 1]
            if cost is None or (layer == "GatPoly" and not self.poly_allowed(net, c, r)):
                continue
            wire = [Shape(layer, self.segment_box(layer, node, other), net)]
            if self.fits(wire):
                found.append((other, cost + (RESERVED_COST if self.covers(wire) else 0)))
        switches = []
        if layer in ("Metal1", "Metal2"):
            switches.append(("Metal2" if layer == "Metal1" else "Metal1", VIA_COST))
        if layer == "GatPoly" or (layer == "Metal1" and self.poly_allowed(net, column, row)):
            switches.append(("Metal1" if layer == "GatPoly" else "GatPoly", CONTACT_COST))
        for target, cost in switches:
            target = (target, column, row)
            options = self.switch_options(net, node, target)
            if options:
                covered = all(self.covers(self.switch_shapes(net, *pair, column, row)) for pair in options)
                found.append((target, cost + (RESERVED_COST if covered else 0)))
        self.cache[key] = found
        return found

    # negotiated congestion between nets

    def occupy(self, route, sign):
        for node in route.nodes:
            layer, column, row = node
            entry = (row, HALF_ROOM[layer, route.pads.get(node)], route.net)
            users = self.users.setdefault((layer, column, row // BAND), [])
            if sign > 0:
                users.append(entry)
            else:
                users.remove(entry)

    def crowd(self, net, node, pad=None):
        """How many other nets come too close to a wire (or pad) at this node."""
        layer, column, row = node
        half = HALF_ROOM[layer, pad]
        found = set()
        for near in (column - 1, column, column + 1):
            for band in (row // BAND - 1, row // BAND, row // BAND + 1):
                for other_row, other_half, other in self.users.get((layer, near, band), ()):
                    if other != net and abs(other_row - row) * STEP < half + other_half:
                        found.add(other)
        return len(found)

    def search(self, net, sources, targets, pressure, hard=False):
        frontier = [(0.0, 0, node) for node in sources]
        heapq.heapify(frontier)
        cost, back, count = {node: 0.0 for node in sources}, {}, 0
        while frontier:
            spent, _, node = heapq.heappop(frontier)
            if node in targets:
                path = [node]
                while path[-1] in back:
                    path.append(back[path[-1]])
                return path[::-1]
            if spent > cost.get(node, INFINITY):
                continue
            for other, step in self.fixed_moves(net, node):
                # the way a pad is laid is settled once the path is known, so the search
                # assumes the narrower one
                pad = True if other[0] != node[0] else None
                crowd = self.crowd(net, other, pad) + (self.crowd(net, node, pad) if pad else 0)
                if hard and crowd:
                    continue
                price = step * (1 + self.history.get(other, 0)) + pressure * crowd
                total = spent + price
                if total < cost.get(other, INFINITY):
                    cost[other], back[other] = total, node
                    count += 1
                    heapq.heappush(frontier, (total, count, other))
        return None

    def route_net(self, net, terminals, pressure, hard=False):
        route = Route(net)
        tree = set(terminals[0].nodes)
        for terminal in terminals[1:]:
            if terminal.nodes & tree:
                tree |= terminal.nodes
                continue
            path = self.search(net, tree, terminal.nodes, pressure, hard)
            if path is None:
                if hard:
                    return None
                raise RoutingError(f"net {net} cannot reach one of its terminals even through other nets")
            route.paths.append(path)
            route.nodes |= set(path)
            self.lay_pads(route, path)
            tree |= set(path) | terminal.nodes
        return route

    def lay_pads(self, route, path):
        """Lay each pad of a new path along the wire that leaves it on its own layer, where the
        fixed shapes allow, and keep the way of a pad that an earlier path laid."""
        def wanted(index, step):
            node = path[index]
            if node in route.pads:
                return route.pads[node]
            if 0 <= index + step < len(path) and path[index + step][0] == node[0]:
                return path[index + step][2] == node[2]
            return None

        for index in range(len(path) - 1):
            a, b = path[index], path[index + 1]
            if a[0] == b[0]:
                continue
            ways = {a: wanted(index, -1), b: wanted(index + 1, 1)}
            lower, upper = sorted((a, b), key=lambda node: LAYERS.index(node[0]))
            pair = min(self.switch_options(route.net, a, b),
                       key=lambda pair: (ways[lower] not in (None, pair[0][1])) + (ways[upper] not in (None, pair[1][1])))
            route.pads[lower], route.pads[upper] = pair[0][1], pair[1][1]

    def overlaps(self, routes):
        """Nodes of each net that lie in another net's neighbourhood."""
        found = {}
        for route in routes.values():
            for node in route.nodes:
                if self.crowd(route.net, node, route.pads.get(node)):
                    found.setdefault(route.net, set()).add(node)
        return found

    def run(self, nets, rounds=60, restarts=4):
        """Route {net: [Terminal]}; returns {net: Route} with shapes, or raises RoutingError.

        A negotiation that ends crowded is started again from scratch with the nets in another
        order (a fixed shuffle per attempt, so the result does not change between runs).
        """
        order = sorted(nets, key=lambda net: (-len(nets[net]), net))
        for attempt in range(restarts):
            if attempt:
                random.Random(attempt).shuffle(order)
            try:
                return self.negotiate(nets, list(order), rounds)
            except RoutingError as error:
                failure = error
        raise failure

    def negotiate(self, nets, order, rounds):
        self.users, self.history = {}, {}
        routes, pressure = {}, 0.5
        for round_ in range(rounds):
            for net in order:
                if net in routes:
                    self.occupy(routes[net], -1)
                routes[net] = self.route_net(net, nets[net], pressure)
                self.occupy(routes[net], +1)
            crowded = self.overlaps(routes)
            if not crowded:
                self.draw(routes)
                return routes
            for nodes in crowded.values():
                for node in nodes:
                    self.history[node] = self.history.get(node, 0) + 1
            pressure = min(pressure * 1.3, MAX_PRESSURE)
            order = sorted(order, key=lambda net: -len(crowded.get(net, ())))
        if self.legalise(nets, routes, pressure):
            self.draw(routes)
            return routes
        crowded = self.overlaps(routes)
        self.crowded, self.last = crowded, routes
        worst = max(crowded, key=lambda net: len(crowded[net]))
        raise RoutingError(f"{len(crowded)} nets still crowd each other after {rounds} rounds, most of all {worst}")

    def legalise(self, nets, routes, pressure):
        """Reroute the crowded nets one at a time, now forbidden to come near any other net."""
        crowded = self.overlaps(routes)
        for net in sorted(crowded, key=lambda net: len(crowded[net])):
            self.occupy(routes[net], -1)
            route = self.route_net(net, nets[net], pressure, hard=True)
            if route is None:
                self.occupy(routes[net], +1)
                continue
            routes[net] = route
            self.occupy(route, +1)
        return not self.overlaps(routes)

    # a committed record of the routes, reused while nothing the router sees has changed

    def fingerprint(self, nets, rounds):
        """A digest of everything that decides the routes: fixed shapes, terminals, settings."""
        import hashlib
        import inspect
        import sys

        digest = hashlib.sha256()
        def text(shape):
            return f"{shape.layer} {shape.box.x0} {shape.box.y0} {shape.box.x1} {shape.box.y1} {shape.net}"

        for line in sorted(text(shape) for shape in self.fixed_shapes):
            digest.update(f"{line}\n".encode())
        for net in sorted(nets):
            for terminal in nets[net]:
                digest.update(f"{net} {sorted(terminal.nodes)}\n".encode())
        digest.update(f"{sorted(self.columns)} {self.rows} {sorted(self.gate_columns.items())} "
                      f"{sorted(text(shape) for shape in self.landings)} {rounds}\n".encode())
        digest.update(inspect.getsource(sys.modules[__name__]).encode())
        return digest.hexdigest()

    @staticmethod
    def record(routes, key, command):
        return {"generated_by": command, "fingerprint": key,
                "nets": {net: {"paths": [[list(node) for node in path] for path in route.paths],
                               "pads": [[*node, way] for node, way in sorted(route.pads.items())]}
                         for net, route in sorted(routes.items())}}

    def restore(self, record):
        routes = {}
        for net, saved in record["nets"].items():
            route = Route(net)
            route.paths = [[tuple(node) for node in path] for path in saved["paths"]]
            route.nodes = {node for path in route.paths for node in path}
            route.pads = {tuple(entry[:3]): entry[3] for entry in saved["pads"]}
            routes[net] = route
        self.draw(routes)
        return routes

    # shapes

    def draw(self, routes):
        for route in routes.values():
            for path in route.paths:
                for a, b in zip(path, path[1:]):
                    if a[0] == b[0]:
                        route.shapes.append(Shape(a[0], self.segment_box(a[0], a, b), route.net))
                    else:
                        lower, upper = sorted((a, b), key=lambda node: LAYERS.index(node[0]))
                        pair = ((lower[0], route.pads[lower]), (upper[0], route.pads[upper]))
                        route.shapes += self.switch_shapes(route.net, *pair, a[1], a[2])
