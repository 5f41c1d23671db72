"""Build a cell's layout from its schematic and its own generator module, cells/<cell>/layout.py.

A generator module sets SITES (the cell width in sites) and COLUMNS (how many 260 nm columns its
stacks span) and defines draw(generator), which places stacks, pins and any fixed straps. The
router then joins everything by net name.
"""

import importlib.util
from pathlib import Path

from . import schematic as schematics
from . import template
from .geometry import Layout
from .stack import COLUMN, Band, Cell
from .wiring import Wiring

# the project's root is where the command runs, so that a copy of the project (as the sign-off
# tool makes to plant a fault) builds its own cells and not those of the installed package
ROOT = Path.cwd()
CELLS = ROOT / "cells"


class Generator:
    def __init__(self, name, sites, columns, kit="ihp-sg13g2", cells=CELLS):
        self.name = name
        self.schematic = schematics.read(cells / name / f"{name}.spice", kit)
        if self.schematic.name != name:
            raise schematics.SchematicError(f"{name}.spice defines {self.schematic.name}")
        width = sites * template.SITE_WIDTH
        self.layout = Layout(name, width, template.HEIGHT)
        template.draw(self.layout)
        origin = (width - (columns - 1) * COLUMN) // 2
        origin -= origin % 10
        self.cell = Cell(self.layout, self.schematic, origin)
        self.wiring = Wiring(self.cell)

    def band(self, row, kind, edge):
        return Band(row, kind, edge)

    def place(self, band, start, items):
        return self.cell.place(band, start, items)

    def pin(self, net, row, local_y, first, last):
        return self.wiring.pin(net, row, local_y, first, last)

    def strap(self, row, column, level):
        return self.wiring.strap(row, column, level)

    def finish(self, rounds=80, record=None, rewrite=False):
        self.cell.check_complete()
        missing = [port for port in self.schematic.ports if port not in ("VDD", "VSS") and port not in self.wiring.pins]
        if missing:
            raise schematics.SchematicError(f"{self.name}: no pin drawn for {', '.join(missing)}")
        self.wiring.route(rounds=rounds, record=record, rewrite=rewrite)
        self.wiring.label_pins()
        return self.layout


def load_module(name, cells=CELLS):
    path = cells / name / "layout.py"
    if not path.exists():
        raise FileNotFoundError(f"no layout generator {path}")
    spec = importlib.util.spec_from_file_location(f"pivotrail_cell_{name}", path)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def build(name, kit="ihp-sg13g2", cells=CELLS, rewrite=False):
    """The finished Layout of one cell. Its routes come from cells/<cell>/routes.json while that
    record matches; `rewrite` routes afresh and writes the record."""
    module = load_module(name, cells)
    generator = Generator(name, module.SITES, module.COLUMNS, kit, cells)
    module.draw(generator)
    layout = generator.finish(getattr(module, "ROUNDS", 80), cells / name / "routes.json", rewrite)
    layout.reused = generator.wiring.reused
    return layout
