"""Transistor stacks: one Activ strip per stack, crossed by GatPoly fingers, contacted between them.

Columns sit on a 260 nm grid, so a contact and its neighbouring gate are one column apart and
every diffusion node between two fingers carries a contact. The channel-side edge of each band
is fixed (NMOS top, PMOS bottom) and a device's width grows towards its rail. Where two fingers
of different widths share a node, the node takes one more column, because the kit wants 0.23 um
of diffusion beyond a gate (Act.c) before the strip may narrow.
"""

from dataclasses import dataclass, field

from .geometry import RULES
from .schematic import SchematicError
from .template import ROW_HEIGHT, row_y

COLUMN = 260
CONTACT = RULES["Cont.size"]
CONTACT_PITCH = RULES["Cont.size"] + RULES["Cont.space"]
CONTACT_IN_ACTIV = RULES["Cont.in_activ"]
POLY = RULES["GatPoly.width"]
ENDCAP = RULES["GatPoly.endcap"]
COLUMN_METAL = 210
METAL1_ENDCAP = RULES["Metal1.endcap"]
MIN_CONTACTED = CONTACT + 2 * CONTACT_IN_ACTIV
MIN_METAL1_AREA = RULES["Metal1.area"]
DIFFUSION_BEYOND_GATE = 230

# row-local limits: an NFET gate keeps 0.30 um from the tap's pSD (pSD.j), a PFET gate lies
# 0.30 um inside its pSD (pSD.i)
NMOS_LOWEST = 180 + 300
PMOS_HIGHEST = 3600 - 300


@dataclass
class Band:
    """The NMOS or PMOS band of one row, with its channel-side Activ edge."""
    row: int
    kind: str
    edge: int

    def span(self, width):
        """Row-local (low, high) y of a device of this width."""
        if self.kind == "n":
            return self.edge - width, self.edge
        return self.edge, self.edge + width

    def limit(self):
        return self.edge - NMOS_LOWEST if self.kind == "n" else PMOS_HIGHEST - self.edge

    def rail(self):
        return "VSS" if self.kind == "n" else "VDD"


@dataclass
class Stack:
    """Diffusion nets and device fingers in order, e.g. ['Y', 'MOP', 'VDD', 'MHA', 'vhead'].

    Positions are columns from `start`; an item given as (name, column) is placed there instead,
    which stretches the diffusion before it.
    """
    band: Band
    start: int
    items: list
    first: int = 0
    last: int = 0
    nodes: list = field(default_factory=list)   # (net, column, low, high)
    gates: list = field(default_factory=list)   # (device, net, column, low, high, left, right)


class Cell:
    """Placement of stacks on the column grid of a cell."""

    def __init__(self, layout, schematic, origin):
        self.layout = layout
        self.schematic = schematic
        self.origin = origin
        self.stacks = []
        self.used = {}

    def x(self, column):
        return self.origin + COLUMN * column

    def place(self, band, start, items):
        stack = Stack(band, start, items)
        names = [item[0] if isinstance(item, tuple) else item for item in items]
        if len(names) % 2 == 0:
            raise SchematicError(f"{self.schematic.name}: a stack must start and end with a diffusion net")
        widths = {n: self.schematic.device(names[n]).finger_width for n in range(1, len(names), 2)}
        columns, column = [], start
        for n, item in enumerate(items):
            name, at = (item if isinstance(item, tuple) else (item, None))
            if n >= 2 and n % 2 == 1 and widths[n] != widths[n - 2]:
                column += 1
            if at is not None:
                if n and at < column:
                    raise SchematicError(f"{self.schematic.name}: {name} at column {at} overlaps the item before it")
                column = at
            columns.append((name, column))
            column += 1

        # devices and their widths
        for n in range(1, len(columns), 2):
            device = self.schematic.device(columns[n][0])
            left, right = columns[n - 1][0], columns[n + 1][0]
            if {left, right} != device.sides():
                raise SchematicError(f"{self.schematic.name}: {device.name} sits between {left} and {right}, "
                                     f"but connects {device.drain} and {device.source}")
            if device.kind != band.kind:
                raise SchematicError(f"{self.schematic.name}: {device.name} is not a {band.kind}MOS device")
            if device.finger_width < MIN_CONTACTED:
                raise SchematicError(f"{self.schematic.name}: {device.name} finger width {device.finger_width} nm "
                                     f"is below the {MIN_CONTACTED} nm that a contacted finger needs")
            if device.finger_width > band.limit():
                raise SchematicError(f"{self.schematic.name}: {device.name} finger width {device.finger_width} nm "
                                     f"exceeds the band's {band.limit()} nm")
            self.used[device.name] = self.used.get(device.name, 0) + 1
            low, high = band.span(device.finger_width)
            stack.gates.append((device.name, device.gate, columns[n][1], low, high, columns[n - 1][1], columns[n + 1][1]))

        # diffusion nodes, as tall as their narrower neighbour
        for n in range(0, len(columns), 2):
            near = [widths[m] for m in (n - 1, n + 1) if 0 < m < len(columns)]
            low, high = band.span(min(near))
            stack.nodes.append((columns[n][0], columns[n][1], low, high))
        first, last = columns[0][1], columns[-1][1]
        for other in self.stacks:
            if other.band.row == band.row and other.band.kind == band.kind:
                if first - 2 < other.last and other.first < last + 2:
                    raise SchematicError(f"{self.schematic.name}: the stack from column {first} to {last} "
                                         f"comes within one column of the stack from {other.first} to {other.last}")
        stack.first, stack.last = first, last
        self.stacks.append(stack)
        self.draw(stack)
        return stack

    def check_complete(self):
        for device in self.schematic.devices.values():
            placed = self.used.get(device.name, 0)
            if placed != device.fingers:
                raise SchematicError(f"{self.schematic.name}: {device.name} has {device.fingers} fingers "
                                     f"but {placed} are placed")

    def rect(self, layer, row, x0, y0, x1, y1, net=None):
        return self.layout.add(layer, x0, row_y(row, y0), x1, row_y(row, y1), net)

    def draw(self, stack):
        band, row = stack.band, stack.band.row
        half = CONTACT // 2

        # Activ: each finger with its source and drain extension, each node out to its fingers
        reach = POLY // 2 + DIFFUSION_BEYOND_GATE
        gates = {column: (low, high) for name, net, column, low, high, left, right in stack.gates}
        for name, net, column, low, high, left, right in stack.gates:
            self.rect("Activ", row, self.x(column) - reach, low, self.x(column) + reach, high)
        for net, column, low, high in stack.nodes:
            left = max([at for at in gates if at < column], default=None)
            right = min([at for at in gates if at > column], default=None)
            x0 = self.x(left) if left is not None else self.x(column) - half - CONTACT_IN_ACTIV
            x1 = self.x(right) if right is not None else self.x(column) + half + CONTACT_IN_ACTIV
            self.rect("Activ", row, x0, low, x1, high)

        # gate fingers, the channel side extended later by the router
        for name, net, column, low, high, left, right in stack.gates:
            self.rect("GatPoly", row, self.x(column) - POLY // 2, low - ENDCAP, self.x(column) + POLY // 2,
                      high + ENDCAP, net)

        # contacts and their Metal1 columns
        for net, column, low, high in stack.nodes:
            inner_low, inner_high = low + CONTACT_IN_ACTIV, high - CONTACT_IN_ACTIV
            count = (inner_high - inner_low - CONTACT) // CONTACT_PITCH + 1
            spread = (count - 1) * CONTACT_PITCH + CONTACT
            first = inner_low + (inner_high - inner_low - spread) // 2
            first -= first % 5
            for k in range(count):
                y = first + k * CONTACT_PITCH
                self.rect("Cont", row, self.x(column) - half, y, self.x(column) + half, y + CONTACT, net)
            top, bottom = first + spread + METAL1_ENDCAP, first - METAL1_ENDCAP
            shortfall = -(-MIN_METAL1_AREA // COLUMN_METAL) - (top - bottom)
            if shortfall > 0:
                shortfall += -shortfall % 5
                if band.kind == "n":
                    bottom -= shortfall
                else:
                    top += shortfall
            if net == band.rail():
                bottom, top = (0, top) if band.kind == "n" else (bottom, ROW_HEIGHT)
            self.rect("Metal1", row, self.x(column) - COLUMN_METAL // 2, bottom,
                      self.x(column) + COLUMN_METAL // 2, top, net)

    def node(self, row, kind, column):
        for stack in self.stacks:
            if stack.band.row == row and stack.band.kind == kind:
                for net, at, low, high in stack.nodes:
                    if at == column:
                        return net, low, high
        return None

    def gate(self, row, kind, column):
        for stack in self.stacks:
            if stack.band.row == row and stack.band.kind == kind:
                for name, net, at, low, high, left, right in stack.gates:
                    if at == column:
                        return name, net, low, high
        return None

