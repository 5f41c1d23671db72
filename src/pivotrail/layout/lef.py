"""LEF abstracts written from a cell's GDS: size, site, pins and obstructions."""

import re
from pathlib import Path

from .layers import LAYERS
from .template import HEIGHT, RAILS, RAIL_WIDTH, SITE

SUPPLIES = {"VDD": "POWER", "VSS": "GROUND"}


class LefError(ValueError):
    pass


def directions(verilog):
    """{port: INPUT or OUTPUT} from a Verilog model's declarations."""
    text = re.sub(r"//[^\n]*|/\*.*?\*/", " ", Path(verilog).read_text(), flags=re.S)
    found = {}
    for kind, names in re.findall(r"\b(input|output|inout)\b\s+(?:wire\s+|reg\s+)?([^;]+);", text):
        for name in names.replace(" ", "").split(","):
            if name:
                found[name] = kind.upper()
    if not found:
        raise LefError(f"{verilog} declares no ports")
    return found


def um(value):
    text = f"{value / 1000:.3f}".rstrip("0").rstrip(".")
    return text if text != "-0" else "0"


def rects(region):
    return [polygon.bbox() for polygon in region.decompose_trapezoids_to_region().each()]


def read(gds, name):
    import klayout.db as db

    layout = db.Layout()
    layout.read(str(gds))
    cell = layout.cell(name)
    if cell is None:
        raise LefError(f"{gds} has no cell {name}")
    if layout.dbu != 0.001:
        raise LefError(f"{gds} has a database unit of {layout.dbu} um, not 0.001")

    def region(key):
        index = layout.find_layer(*LAYERS[key])
        return db.Region(cell.begin_shapes_rec(index)) if index is not None else db.Region()

    def labels(key):
        index = layout.find_layer(*LAYERS[key])
        found = []
        if index is not None:
            for shape in cell.shapes(index).each():
                if shape.is_text():
                    found.append((shape.text_string, shape.text_pos.x, shape.text_pos.y))
        return found

    return db, cell, region, labels


def abstract(gds, name, verilog):
    """The MACRO text of one cell."""
    db, cell, region, labels = read(gds, name)
    boundary = region("prBoundary").bbox()
    if boundary.empty():
        raise LefError(f"{name} has no prBoundary")
    if boundary.left != 0 or boundary.bottom != 0 or boundary.height() != HEIGHT:
        raise LefError(f"{name}: the boundary {boundary} does not start at the origin with height {HEIGHT} nm")
    ports = directions(verilog)

    pins, pin_metal = {}, {}
    for metal in ("Metal1", "Metal2"):
        shapes = region(f"{metal}.pin").merged()
        pin_metal[metal] = shapes
        for text, x, y in labels(f"{metal}.text"):
            touched = [polygon for polygon in shapes.each() if polygon.inside(db.Point(x, y))]
            if not touched:
                raise LefError(f"{name}: label {text} at ({x}, {y}) is on no {metal} pin shape")
            attached = db.Region(touched)
            pins.setdefault(text, []).extend((metal, box) for box in rects(attached))

    for port in ports:
        if port not in pins:
            raise LefError(f"{name}: port {port} has no pin shape")

    # A signal pin carries every Metal1 and Metal2 shape that its net reaches through Via1, so the
    # router may join the net's own wires and never takes them for another net's obstruction.
    drawn = {metal: region(metal).merged() for metal in ("Metal1", "Metal2")}
    via1 = region("Via1")
    nets = {}
    for pin, shapes in pins.items():
        if pin in SUPPLIES:
            continue
        reached = {metal: drawn[metal].interacting(db.Region([box for layer, box in shapes if layer == metal]))
                   for metal in drawn}
        while True:
            grown = {"Metal1": drawn["Metal1"].interacting(via1.interacting(reached["Metal2"])) + reached["Metal1"],
                     "Metal2": drawn["Metal2"].interacting(via1.interacting(reached["Metal1"])) + reached["Metal2"]}
            grown = {metal: shapes.merged() for metal, shapes in grown.items()}
            if all(grown[metal].area() == reached[metal].area() for metal in drawn):
                break
            reached = grown
        nets[pin] = reached
    for pin, reached in nets.items():
        for other, shapes in pins.items():
            if other != pin and any(not reached[layer].interacting(db.Region([box])).is_empty()
                                    for layer, box in shapes):
                raise LefError(f"{name}: the metal of pin {pin} reaches pin {other}")
        pins[pin] = [(metal, box) for metal in drawn for box in rects(reached[metal])]
        for metal in drawn:
            pin_metal[metal] = (pin_metal[metal] + reached[metal]).merged()

    # Via1 cuts are given too, so that the router keeps its own cuts a cut space away from them
    pin_cuts = db.Region()
    for pin, reached in nets.items():
        cuts = via1.interacting(reached["Metal1"]).interacting(reached["Metal2"])
        pins[pin] += [("Via1", box) for box in rects(cuts)]
        pin_cuts += cuts

    lines = [f"MACRO {name}", "  CLASS CORE ;", "  ORIGIN 0 0 ;", f"  FOREIGN {name} 0 0 ;",
             f"  SIZE {um(boundary.width())} BY {um(boundary.height())} ;", "  SYMMETRY X Y ;", f"  SITE {SITE} ;"]
    for pin in sorted(pins, key=lambda text: (text in SUPPLIES, list(ports).index(text) if text in ports else 0, text)):
        if pin in SUPPLIES:
            lines += [f"  PIN {pin}", "    DIRECTION INOUT ;", f"    USE {SUPPLIES[pin]} ;", "    SHAPE ABUTMENT ;"]
        elif pin in ports:
            lines += [f"  PIN {pin}", f"    DIRECTION {ports[pin]} ;", "    USE SIGNAL ;"]
        else:
            raise LefError(f"{name}: pin {pin} is not a port of the Verilog model")
        lines.append("    PORT")
        for metal in ("Metal1", "Via1", "Metal2"):
            boxes = sorted((box.left, box.bottom, box.right, box.top) for layer, box in pins[pin] if layer == metal)
            if boxes:
                lines.append(f"      LAYER {metal} ;")
                lines += [f"        RECT {um(x0)} {um(y0)} {um(x1)} {um(y1)} ;" for x0, y0, x1, y1 in boxes]
        lines += ["    END", f"  END {pin}"]

    # everything else on the routing layers is an obstruction
    lines.append("  OBS")
    pin_metal["Via1"] = pin_cuts
    for metal in ("Metal1", "Via1", "Metal2"):
        rest = (region(metal).merged() - pin_metal[metal]).merged()
        boxes = sorted((box.left, box.bottom, box.right, box.top) for box in rects(rest))
        if boxes:
            lines.append(f"    LAYER {metal} ;")
            lines += [f"      RECT {um(x0)} {um(y0)} {um(x1)} {um(y1)} ;" for x0, y0, x1, y1 in boxes]
    lines += ["  END", f"END {name}", ""]
    return "\n".join(lines)


def write(gds, name, verilog, path, command="pivotrail build"):
    header = f"# generated by `{command}` from {Path(gds).name}\nVERSION 5.8 ;\nBUSBITCHARS \"[]\" ;\nDIVIDERCHAR \"/\" ;\n\n"
    Path(path).parent.mkdir(parents=True, exist_ok=True)
    Path(path).write_text(header + abstract(gds, name, verilog) + "\nEND LIBRARY\n")
    return path


def rail_boxes(width):
    return [(net, 0, y - RAIL_WIDTH // 2, width, y + RAIL_WIDTH // 2) for net, y in RAILS]
