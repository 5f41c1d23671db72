"""Join the placed stacks by net name: router terminals, pin bars and the finishing touches."""

import json
import math

from .geometry import GRID, RULES, SPACE, Box, Shape
from .route import (ACTIV_TO_POLY, CONTACT, POLY_PAD, STEP, VIA, VIA_METAL1, VIA_METAL2, WIDTH, Obstacles, Router,
                    RoutingError, Terminal)
from .stack import COLUMN_METAL
from .template import HEIGHT, METAL2_PITCH, RAILS, RAIL_WIDTH, row_y

EDGE_KEEPOUT = 90   # half the Metal1 space, so that no wire comes near a neighbour's
PIN_HEIGHT = 210
STRAP_LANDING = math.ceil(RULES["Metal1.area"] / (2 * VIA_METAL1[1]) / GRID) * GRID


def rows_inside(box, margin=0):
    low = -(-(box.y0 + margin) // STEP)
    high = (box.y1 - margin) // STEP
    return range(low, high + 1)


class Wiring:
    def __init__(self, cell):
        self.cell = cell
        self.layout = cell.layout
        self.pins = {}
        self.nets = {}
        self.strapped = set()

    def columns(self):
        found = []
        column = -20
        while self.cell.x(column) <= self.layout.width:
            x = self.cell.x(column)
            if x - 145 >= EDGE_KEEPOUT and x + 145 <= self.layout.width - EDGE_KEEPOUT:
                found.append(column)
            column += 1
        return found

    def pin(self, net, row, local_y, first, last):
        """A Metal1 pin bar on a Metal1 track, from column `first` to column `last` of the row's frame."""
        y = row_y(row, local_y)
        if y % 420:
            raise ValueError(f"pin {net} at y = {y} nm is off the Metal1 tracks")
        x0, x1 = self.cell.x(first) - 145, self.cell.x(last) + 145
        shape = Shape("Metal1", Box.of(x0, y - PIN_HEIGHT // 2, x1, y + PIN_HEIGHT // 2), net)
        for _, other in self.layout.conflicts([shape], ["Metal1"]):
            if other.net != net:
                raise ValueError(f"pin {net} comes within the Metal1 space of {other.net} at {other.box}")
        self.layout.shapes.append(shape)
        self.pins.setdefault(net, []).append(shape)
        return shape

    def strap(self, row, column, level):
        """Tie the gate at `column` of `row` to VDD: poly up to a contact at the row-local
        `level`, then Metal2 straight to the VDD rail. It is drawn before routing, so the router
        treats it as fixed."""
        x, net = self.cell.x(column), "VDD"
        found = None
        for stack in self.cell.stacks:
            if stack.band.row == row:
                for name, gate, at, low, high, left, right in stack.gates:
                    if at == column and gate == net:
                        found = stack.band, high if stack.band.kind == "n" else low
        if found is None:
            raise ValueError(f"no gate on VDD at column {column} of row {row}")
        band, edge = found
        rect = lambda layer, x0, y0, x1, y1: self.layout.add(layer, x0, row_y(row, y0), x1, row_y(row, y1), net)
        rect("GatPoly", x - 65, edge, x + 65, level)
        rect("GatPoly", x - POLY_PAD // 2, level - POLY_PAD // 2, x + POLY_PAD // 2, level + POLY_PAD // 2)
        rect("Cont", x - CONTACT // 2, level - CONTACT // 2, x + CONTACT // 2, level + CONTACT // 2)
        # a bare via landing is below the Metal1 minimum area, so it is drawn long enough here,
        # towards the rail, where the router sees it
        bottom = level - VIA_METAL1[0]
        rect("Metal1", x - VIA_METAL1[1], bottom, x + VIA_METAL1[1], bottom + STRAP_LANDING)
        for y in (level, 3780):
            rect("Via1", x - VIA // 2, y - VIA // 2, x + VIA // 2, y + VIA // 2)
        rect("Metal2", x - VIA_METAL2[1], level - VIA_METAL2[0], x + VIA_METAL2[1], 3780 + VIA_METAL2[0])
        self.strapped.add((row, column))

    def terminals(self):
        """Router terminals for every non-rail net: contact columns, gate fingers, pin bars."""
        nets, supplies = {}, {}
        for stack in self.cell.stacks:
            band, row = stack.band, stack.band.row
            for net, column, low, high in stack.nodes:
                box = self.column_box(stack, net, column)
                nodes = {("Metal1", column, r) for r in rows_inside(box, 80)}
                if net == band.rail():
                    supplies.setdefault(net, set()).update(nodes)
                else:
                    nets.setdefault(net, []).append(Terminal(nodes))
            for name, net, column, low, high, left, right in stack.gates:
                if (row, column) in self.strapped:
                    continue
                edge = high if band.kind == "n" else low
                start = row_y(row, edge + (180 if band.kind == "n" else -180))
                r = round(start / STEP)
                nets.setdefault(net, []).append(Terminal({("GatPoly", column, r)}))
        for net, shapes in self.pins.items():
            for shape in shapes:
                nodes = {("Metal1", column, r) for column in self.columns()
                         if shape.box.x0 <= self.cell.x(column) - 80 and self.cell.x(column) + 80 <= shape.box.x1
                         for r in rows_inside(shape.box, 80)}
                nets.setdefault(net, []).append(Terminal(nodes))
        # a gate tied to a supply may reach any shape already on that supply
        for net in ("VDD", "VSS"):
            if net in nets:
                nodes = supplies.get(net, set())
                for rail, y in RAILS:
                    if rail == net:
                        box = Box.of(0, y - RAIL_WIDTH // 2, self.layout.width, y + RAIL_WIDTH // 2)
                        nodes |= {("Metal1", column, r) for column in self.columns() for r in rows_inside(box, 80)}
                nets[net].append(Terminal(nodes))
        return nets

    def landings(self):
        """The Metal2 landing of a Via1_XY at every on-track access point of every pin bar."""
        found = []
        for net, shapes in self.pins.items():
            for shape in shapes:
                box = shape.box
                y = (box.y0 + box.y1) // 2
                first = -(-(box.x0 + VIA_METAL1[0]) // METAL2_PITCH)
                for x in range(first * METAL2_PITCH, box.x1 - VIA_METAL1[0] + 1, METAL2_PITCH):
                    found.append(Shape("Metal2", Box.of(x - VIA_METAL2[1], y - VIA_METAL2[0],
                                                        x + VIA_METAL2[1], y + VIA_METAL2[0]), net))
        return found

    def column_box(self, stack, net, column):
        """The Metal1 column drawn over the contacts of `net` at `column` of a stack."""
        x, row = self.cell.x(column), stack.band.row
        for node, at, low, high in stack.nodes:
            if node == net and at == column:
                y0, y1 = sorted((row_y(row, low), row_y(row, high)))
                for shape in self.layout.on("Metal1"):
                    box = shape.box
                    if (shape.net == net and box.x0 == x - COLUMN_METAL // 2 and box.x1 == x + COLUMN_METAL // 2
                            and box.y1 > y0 and box.y0 < y1):
                        return box
        raise ValueError(f"no contact column of {net} at column {column} of row {row}")

    def poly_ranges(self, router):
        """Each gate column may carry poly between the bands of its row, for the nets of its fingers."""
        for stack in self.cell.stacks:
            band, row = stack.band, stack.band.row
            for name, net, column, low, high, left, right in stack.gates:
                edge = high if band.kind == "n" else low
                other = self.other_edge(row, band.kind)
                y0, y1 = sorted((row_y(row, edge), row_y(row, other)))
                owner = router.gate_columns.setdefault(column, {})
                r0, r1 = -(-y0 // STEP), y1 // STEP
                if net in owner:
                    r0, r1 = min(r0, owner[net][0]), max(r1, owner[net][1])
                owner[net] = (r0, r1)

    def other_edge(self, row, kind):
        for stack in self.cell.stacks:
            if stack.band.row == row and stack.band.kind != kind:
                return stack.band.edge
        return 3500 if kind == "n" else 300

    def route(self, rounds=60, record=None, rewrite=False):
        """Route the cell. With `record`, a JSON file of earlier routes, those routes are reused
        when the router's whole input is unchanged; `rewrite` routes afresh and writes it."""
        router = Router(self.layout, self.cell.x, self.columns(), (0, HEIGHT // STEP))
        router.reserve(self.landings())
        self.poly_ranges(router)
        nets = self.terminals()
        key = router.fingerprint(nets, rounds)
        saved = json.loads(record.read_text()) if record and record.exists() and not rewrite else None
        if saved and saved.get("fingerprint") == key:
            routes = router.restore(saved)
            self.reused = True
        else:
            routes = router.run(nets, rounds=rounds)
            self.reused = False
            if record and rewrite:
                command = f"pivotrail route {self.layout.name}"
                record.write_text(record_text(router.record(routes, key, command)))
        for route in routes.values():
            self.layout.shapes.extend(route.shapes)
        finish(self.layout)
        found = self.layout.violations()
        if found:
            one, other = found[0]
            raise RoutingError(f"{len(found)} spacing violations after routing, first {one.layer} of {one.net} "
                               f"at {one.box} against {other.net} at {other.box}")
        return routes

    def label_pins(self):
        for net, shapes in self.pins.items():
            for shape in shapes:
                box = shape.box
                self.layout.add("Metal1.pin", box.x0, box.y0, box.x1, box.y1, net)
            box = shapes[0].box
            self.layout.label("Metal1.text", net, (box.x0 + box.x1) // 2, (box.y0 + box.y1) // 2)


def metal_width(layer):
    return WIDTH.get(layer, RULES.get(f"{layer}.width"))


def record_text(record):
    """The routes record as JSON with one net per line, so that a change shows net by net."""
    nets = ",\n".join(f"  {json.dumps(net)}: {json.dumps(saved, separators=(',', ':'))}"
                      for net, saved in record["nets"].items())
    head = {key: value for key, value in record.items() if key != "nets"}
    return json.dumps(head, indent=1)[:-2] + ',\n "nets": {\n' + nets + "\n }\n}\n"


CLOSED_LAYERS = ("GatPoly", "Metal1", "Metal2")
CUT_LAYERS = ("Cont", "Via1")
MIN_AREA = {"Metal1": RULES["Metal1.area"], "Metal2": RULES["Metal2.area"], "GatPoly": 90000}


def finish(layout):
    """Fill the notches between pieces of one net, then grow pieces below the minimum area.

    Returns the shapes added. A small piece grows where it keeps its spacing to other nets; if no
    direction does, it grows about its centre and the exact check after routing reports it.
    Last, a cut that comes too close to another cut of its own net is dropped.
    """
    added = []
    for layer in CLOSED_LAYERS:
        obstacles = Obstacles([shape for shape in layout.shapes if shape.layer in (layer, "Activ")])

        def clear(shape):
            if not obstacles.clear(layer, shape.box, shape.net):
                return False
            return layer != "GatPoly" or obstacles.clear("Activ", shape.box, None, ACTIV_TO_POLY)

        added += fill_notches(layout, layer)
        for net, region in regions(layout, layer).items():
            for polygon in region.each():
                shortfall = MIN_AREA[layer] - polygon.area()
                if shortfall <= 0:
                    continue
                box = polygon.bbox()
                options = [Shape(layer, Box.of(*edges), net) for edges in growths(box, shortfall)]
                shape = next((one for one in options if clear(one)), options[0])
                layout.shapes.append(shape)
                obstacles.add(shape)
                added.append(shape)
        added += fill_notches(layout, layer)
    drop_close_cuts(layout)
    return added


def drop_close_cuts(layout):
    """Drop every cut that lies closer than the cut spacing to a kept cut of the same net.

    The router may change layers twice within a few steps on one column; the pads of both cuts
    then overlap or were joined by the notch fill, so one cut is enough."""
    kept, dropped = {}, set()
    for shape in layout.shapes:
        if shape.layer not in CUT_LAYERS or shape.net is None:
            continue
        others = kept.setdefault((shape.layer, shape.net), [])
        if any(shape.box.gap(other.box) < SPACE[shape.layer] for other in others):
            dropped.add(id(shape))
        else:
            others.append(shape)
    layout.shapes[:] = [shape for shape in layout.shapes if id(shape) not in dropped]


def regions(layout, layer):
    """The merged shapes of each net on one layer."""
    import klayout.db as db

    nets = {}
    for shape in layout.on(layer):
        if shape.net is not None:
            nets.setdefault(shape.net, []).append(shape.box)
    return {net: db.Region([db.Box(b.x0, b.y0, b.x1, b.y1) for b in boxes]).merged() for net, boxes in nets.items()}


def fill_notches(layout, layer):
    """Fill every gap narrower than the spacing between pieces of one net.

    Two pads on neighbouring columns that overlap a little in height are joined only through
    that overlap, so a neck narrower than the layer's width is widened about its middle.
    """
    half = RULES[f"{layer}.space"] // 2 + 5
    width = RULES[f"{layer}.width"]
    added = []
    for net, region in regions(layout, layer).items():
        fillers = (region.sized(half).sized(-half) - region).decompose_trapezoids_to_region()
        for polygon in fillers.each():
            box = polygon.bbox()
            added.append(layout.add(layer, box.left, box.bottom, box.right, box.top, net))
        for pair in (region + fillers).merged().width_check(width).each():
            box = pair.bbox()
            x0, y0 = box.left // GRID * GRID, box.bottom // GRID * GRID
            x1, y1 = -(-box.right // GRID) * GRID, -(-box.top // GRID) * GRID
            if x1 - x0 < width:
                x0 = (x0 + x1 - width) // (2 * GRID) * GRID
                x1 = x0 + width
            if y1 - y0 < width:
                y0 = (y0 + y1 - width) // (2 * GRID) * GRID
                y1 = y0 + width
            added.append(layout.add(layer, x0, y0, x1, y1, net))
    return added


def growths(box, shortfall):
    """Boxes that give a piece `shortfall` more area: along its length first, about its centre,
    then from either end, then across it."""
    def extra(side):
        grow = -(-shortfall // max(side, 1))
        return grow + -grow % 10

    x0, y0, x1, y1 = box.left, box.bottom, box.right, box.top
    dx, dy = extra(box.height()), extra(box.width())
    along_x = [(x0 - dx // 2, y0, x1 + dx // 2, y1), (x0 - dx, y0, x1, y1), (x0, y0, x1 + dx, y1)]
    along_y = [(x0, y0 - dy // 2, x1, y1 + dy // 2), (x0, y0 - dy, x1, y1), (x0, y0, x1, y1 + dy)]
    return along_x + along_y if box.width() >= box.height() else along_y + along_x
