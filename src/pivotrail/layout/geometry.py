"""Shapes of a cell in integer nanometres, each on a named layer and, where it conducts, a net."""

from dataclasses import dataclass, field

# kit rules the generator draws to, in nm
RULES = {
    "Activ.width": 150,
    "Activ.space": 210,
    "GatPoly.width": 130,
    "GatPoly.space": 180,
    "GatPoly.endcap": 180,
    "GatPoly.to_activ": 70,
    "Cont.size": 160,
    "Cont.space": 180,
    "Cont.in_activ": 70,
    "Cont.in_poly": 70,
    "Cont.to_gate": 110,
    "Cont.on_poly_to_activ": 140,
    "Metal1.width": 160,
    "Metal1.space": 180,
    "Metal1.wide_space": 220,
    "Metal1.endcap": 50,
    "Metal1.area": 90000,
    "Via1.size": 190,
    "Via1.space": 220,
    "Via1.in_metal1": 10,
    "Via1.metal1_endcap": 50,
    "Via1.in_metal2": 5,
    "Via1.metal2_endcap": 50,
    "Metal2.width": 200,
    "Metal2.space": 210,
    "Metal2.area": 144000,
    "pSD.activ_enclosure": 180,
    "NWell.pactiv_enclosure": 310,
    "NWell.nactiv_space": 310,
}

# spacing to other shapes on the same layer, used by the generator's own conflict check
SPACE = {
    "Activ": RULES["Activ.space"],
    "GatPoly": RULES["GatPoly.space"],
    "Cont": RULES["Cont.space"],
    "Metal1": RULES["Metal1.space"],
    "Via1": RULES["Via1.space"],
    "Metal2": RULES["Metal2.space"],
}

GRID = 5


@dataclass(frozen=True)
class Box:
    x0: int
    y0: int
    x1: int
    y1: int

    @staticmethod
    def of(x0, y0, x1, y1):
        x0, x1 = sorted((int(round(x0)), int(round(x1))))
        y0, y1 = sorted((int(round(y0)), int(round(y1))))
        for value in (x0, y0, x1, y1):
            if value % GRID:
                raise ValueError(f"{value} nm is off the {GRID} nm grid")
        return Box(x0, y0, x1, y1)

    @property
    def width(self):
        return self.x1 - self.x0

    @property
    def height(self):
        return self.y1 - self.y0

    def gap(self, other):
        """Largest of the x and y gaps; negative or zero when the boxes overlap or touch."""
        return max(other.x0 - self.x1, self.x0 - other.x1, other.y0 - self.y1, self.y0 - other.y1)

    def overlaps(self, other):
        return self.gap(other) < 0

    def touches(self, other):
        return self.gap(other) <= 0


@dataclass
class Shape:
    layer: str
    box: Box
    net: str | None = None


@dataclass
class Label:
    layer: str
    text: str
    x: int
    y: int


@dataclass
class Layout:
    name: str
    width: int
    height: int
    shapes: list = field(default_factory=list)
    labels: list = field(default_factory=list)

    def add(self, layer, x0, y0, x1, y1, net=None):
        shape = Shape(layer, Box.of(x0, y0, x1, y1), net)
        self.shapes.append(shape)
        return shape

    def label(self, layer, text, x, y):
        self.labels.append(Label(layer, text, int(x), int(y)))

    def on(self, layer):
        return [shape for shape in self.shapes if shape.layer == layer]

    def violations(self):
        """Pairs of shapes of different nets closer than their layer's spacing."""
        found = []
        shapes = [shape for shape in self.shapes if shape.layer in SPACE]
        for n, one in enumerate(shapes):
            for other in shapes[n + 1:]:
                if one.layer != other.layer or one.net == other.net or (one.net is None and other.net is None):
                    continue
                if one.box.gap(other.box) < SPACE[one.layer]:
                    found.append((one, other))
        return found

    def conflicts(self, candidates, layers=None):
        """Pairs (candidate, shape) closer than the layer's spacing: other nets, or a notch in one net."""
        found = []
        for candidate in candidates:
            space = SPACE.get(candidate.layer)
            if space is None or (layers and candidate.layer not in layers):
                continue
            for shape in self.shapes:
                if shape.layer != candidate.layer:
                    continue
                gap = candidate.box.gap(shape.box)
                if gap >= space:
                    continue
                if shape.net == candidate.net and shape.net is not None:
                    if 0 < gap:
                        found.append((candidate, shape))
                elif gap < space and not (shape.net is None and candidate.net is None):
                    found.append((candidate, shape))
        return found
