"""On-grid access points of a cell's signal pins, counted from its GDS."""

import argparse
import os
import re
import sys
from dataclasses import dataclass
from pathlib import Path

from .layers import LAYERS

KIT = Path("ihp-sg13g2") / "libs.ref" / "sg13g2_stdcell"
TECH_LEF = KIT / "lef" / "sg13g2_tech.lef"
KIT_GDS = KIT / "gds" / "sg13g2_stdcell.gds"

SUPPLIES = {"VDD", "VSS"}
METALS = ("Metal1", "Metal2")
VIAS = ("Via1_XX", "Via1_XY", "Via1_YX", "Via1_YY")
HALF_WIDTH = 0.1  # Metal2 track strip, um
SEGMENT = 0.42  # shortest Metal2 segment that counts, um

# layer pairs joined by a cut
CONNECTIONS = (
    ("Metal1", "Via1"),
    ("Via1", "Metal2"),
    ("Metal1", "Cont"),
    ("Cont", "GatPoly"),
    ("Cont", "diffusion"),
)


class AccessError(Exception):
    """A file, cell or pin whose access points cannot be counted."""


@dataclass
class Tech:
    tracks: dict  # (pitch, offset) by routing layer, um
    vias: dict  # Metal1 and Metal2 rectangles by Via1 variant, um
    spacing: dict  # least spacing by routing layer, um


@dataclass
class Pin:
    name: str
    layer: str
    access: list  # Metal1 (x, y) points or Metal2 (x, bottom, top) segments, um


def kit_path(relative):
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise AccessError("PDK_ROOT is not set, so the kit's files cannot be found")
    return Path(root) / relative


def read_tech(path=None):
    """Track pitches and Via1 rectangles from the tech LEF, by default the kit's."""
    path = Path(path) if path else kit_path(TECH_LEF)
    if not path.is_file():
        raise AccessError(f"tech LEF {path} not found")
    text = path.read_text()

    def block(kind, name):
        found = re.search(rf"^\s*{kind}\s+{name}\b(.*?)^\s*END\s+{name}\b", text, re.M | re.S | re.I)
        if found is None:
            raise AccessError(f"{path} has no {kind} {name}")
        return found[1]

    tracks, spacing = {}, {}
    for metal in METALS:
        body = block("LAYER", metal)
        values = [re.search(rf"^\s*{key}\s+([-\d.]+)\s*;", body, re.M | re.I) for key in ("PITCH", "OFFSET")]
        if None in values:
            raise AccessError(f"{path}: LAYER {metal} lacks a PITCH or OFFSET")
        tracks[metal] = tuple(float(value[1]) for value in values)

        # the first entry of the spacing table (narrow wires, no parallel run), or a plain SPACING
        least = (re.search(r"SPACINGTABLE.*?WIDTH\s+0(?:\.0+)?\s+([\d.]+)", body, re.S | re.I)
                 or re.search(r"^\s*SPACING\s+([\d.]+)\s*;", body, re.M | re.I))
        if least is None:
            raise AccessError(f"{path}: LAYER {metal} gives no spacing")
        spacing[metal] = float(least[1])

    vias = {}
    for name in VIAS:
        rects = dict(re.findall(r"LAYER\s+(\w+)\s*;\s*RECT\s+([-\d.\s]+?)\s*;", block("VIA", name), re.I))
        if not set(METALS) <= set(rects):
            raise AccessError(f"{path}: VIA {name} lacks a Metal1 or Metal2 RECT")
        vias[name] = {metal: tuple(float(value) for value in rects[metal].split()) for metal in METALS}
    return Tech(tracks, vias, spacing)


def load(gds, name):
    import klayout.db as db

    path = Path(gds)
    if not path.is_file():
        raise AccessError(f"GDS {path} not found")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise AccessError(f"{path} cannot be read: {error}") from error
    cell = layout.cell(name)
    if cell is None:
        raise AccessError(f"{path} has no cell {name}")
    return layout, cell


def on_track(low, high, pitch, offset):
    """Track coordinates from low to high inclusive, all in database units."""
    first = -((offset - low) // pitch)
    return [offset + index * pitch for index in range(first, (high - offset) // pitch + 1)]


def free_spans(low, high, blocked):
    """Open spans of [low, high] that no closed (bottom, top) span in blocked covers."""
    spans, start = [], low
    for bottom, top in sorted(blocked):
        if bottom > start:
            spans.append((start, min(bottom, high)))
        start = max(start, top)
    if high > start:
        spans.append((start, high))
    return [(bottom, top) for bottom, top in spans if top > bottom]


def pins(gds, name, tech=None):
    """Every signal pin of a cell with its access points."""
    import klayout.db as db

    tech = tech or read_tech()
    layout, cell = load(gds, name)
    dbu = layout.dbu

    def scaled(value):
        return round(value / dbu)

    def shapes(*keys):
        found = db.Region()
        for key in keys:
            index = layout.find_layer(*LAYERS[key])
            if index is not None:
                found += db.Region(cell.begin_shapes_rec(index))
        return found.merged()

    def labels(key):
        index = layout.find_layer(*LAYERS[key])
        return list(db.Texts(cell.begin_shapes_rec(index)).each()) if index is not None else []

    # conductors for net tracing
    conductors = {
        "Metal1": shapes("Metal1", "Metal1.pin"),
        "Metal2": shapes("Metal2", "Metal2.pin"),
        "Via1": shapes("Via1"),
        "Cont": shapes("Cont"),
        "GatPoly": shapes("GatPoly"),
        "diffusion": shapes("Activ") - shapes("GatPoly"),
    }

    def other_metal2(layer, metal):
        net = {key: db.Region() for key in conductors}
        net[layer] = conductors[layer].interacting(metal)
        size = -1
        while size != sum(region.count() for region in net.values()):
            size = sum(region.count() for region in net.values())
            for key in conductors:
                reach = net[key].dup()
                for first, second in CONNECTIONS:
                    if key in (first, second):
                        reach += net[second if key == first else first]
                net[key] = conductors[key].overlapping(reach)
        return conductors["Metal2"] - net["Metal2"]

    # another net's Metal2 closer than the spacing to a landing leaves a block's router no room there
    keep = scaled(tech.spacing["Metal2"]) - 1

    def via_points(metal, other):
        box = metal.bbox()
        points = []
        for x in on_track(box.left, box.right, *map(scaled, tech.tracks["Metal2"])):
            for y in on_track(box.bottom, box.top, *map(scaled, tech.tracks["Metal1"])):
                for rects in tech.vias.values():
                    enclosure, landing = (db.Box(*map(scaled, rects[key])).moved(x, y) for key in METALS)
                    if (db.Region(enclosure) - metal).is_empty() and other.interacting(
                            db.Region(landing.enlarged(keep, keep))).is_empty():
                        points.append((round(x * dbu, 6), round(y * dbu, 6)))
                        break
        return points

    def segments(metal, other):
        box = metal.bbox()
        half = scaled(HALF_WIDTH)
        found = []
        for x in on_track(box.left, box.right, *map(scaled, tech.tracks["Metal2"])):
            strip = db.Box(x - half, box.bottom, x + half, box.top)
            blocked = list((db.Region(strip) - metal).each()) + list((other.sized(keep) & db.Region(strip)).each())
            spans = free_spans(box.bottom, box.top, [(part.bbox().bottom, part.bbox().top) for part in blocked])
            found += [(round(x * dbu, 6), round(bottom * dbu, 6), round(top * dbu, 6))
                      for bottom, top in spans if top - bottom >= scaled(SEGMENT)]
        return found

    # pin metal by label
    access, layers = {}, {}
    for layer in METALS:
        pin_shapes = shapes(f"{layer}.pin")
        named = {}
        for text in labels(f"{layer}.text"):
            if text.string in SUPPLIES:
                continue
            if pin_shapes.interacting(db.Texts(text)).is_empty():
                raise AccessError(f"{name}: label {text.string} at ({text.x * dbu:g}, {text.y * dbu:g}) um "
                                  f"is on no {layer} pin shape")
            named.setdefault(text.string, db.Texts()).insert(text)
        for pin, texts in named.items():
            metal = pin_shapes.interacting(texts)
            other = other_metal2(layer, metal)
            access.setdefault(pin, []).extend(via_points(metal, other) if layer == "Metal1" else segments(metal, other))
            layers.setdefault(pin, []).append(layer)
    if not access:
        raise AccessError(f"{gds}: cell {name} has no signal pin labels")
    return [Pin(pin, "+".join(layers[pin]), access[pin]) for pin in sorted(access)]


def points(gds, name, tech=None):
    """{pin: access points}, with Metal2 segments as (x, bottom, top)."""
    return {pin.name: pin.access for pin in pins(gds, name, tech)}


def count(gds, name, tech=None):
    return {pin.name: len(pin.access) for pin in pins(gds, name, tech)}


def netlist_ports(path):
    """{cell: signal ports} of every .subckt in a SPICE netlist."""
    path = Path(path)
    if not path.is_file():
        raise AccessError(f"netlist {path} not found")
    text = re.sub(r"\n\+", " ", path.read_text(errors="replace"))
    found = {}
    for line in text.splitlines():
        words = line.split()
        if words and words[0].lower() == ".subckt":
            if len(words) < 2:
                raise AccessError(f"{path}: a .subckt line names no cell")
            found[words[1]] = {word for word in words[2:] if "=" not in word} - SUPPLIES
    if not found:
        raise AccessError(f"{path} holds no .subckt")
    return found


def check_ports(rows, ports):
    """Each counted cell must have a pin for exactly the signal ports of its netlist."""
    for cell, kit, found in rows:
        if kit:
            continue
        if cell not in ports:
            raise AccessError(f"the netlist has no subcircuit {cell}")
        drawn = {pin.name for pin in found}
        if drawn != ports[cell]:
            missing, extra = sorted(ports[cell] - drawn), sorted(drawn - ports[cell])
            raise AccessError(f"{cell}: ports without a pin {missing}, pins that are no port {extra}")


def table(rows):
    lines = ["| cell | pin | layer | points |", "|---|---|---|---:|"]
    for cell, kit, found in rows:
        label = f"{cell} (kit)" if kit else cell
        lines += [f"| {label} | {pin.name} | {pin.layer} | {len(pin.access)} |" for pin in found]
    return "\n".join(lines)


def main(argv=None, prog="python -m pivotrail.layout.access"):
    parser = argparse.ArgumentParser(prog=prog, description="Count the on-grid access points of every signal "
                                     "pin and print the least count over our cells.")
    parser.add_argument("cells", nargs="*", metavar="GDS CELL", help="pairs of a GDS file and a cell name")
    parser.add_argument("--kit", nargs="+", action="extend", default=[], metavar="CELL",
                        help="kit cells from the kit's GDS, reported for comparison only")
    parser.add_argument("--tech-lef", help="by default the kit's sg13g2_tech.lef under PDK_ROOT")
    parser.add_argument("--netlist", help="SPICE netlist whose subcircuits give the signal ports that must have pins")
    args = parser.parse_args(argv)
    if not args.cells or len(args.cells) % 2:
        parser.error("give one or more pairs of GDS file and cell name")

    try:
        tech = read_tech(args.tech_lef)
        rows = [(name, False, pins(gds, name, tech)) for gds, name in zip(args.cells[::2], args.cells[1::2])]
        if args.kit:
            kit_gds = kit_path(KIT_GDS)
            rows += [(name, True, pins(kit_gds, name, tech)) for name in args.kit]
        if args.netlist:
            check_ports(rows, netlist_ports(args.netlist))
    except AccessError as error:
        print(f"{prog}: error: {error}", file=sys.stderr)
        return 1

    print(table(rows))
    print()
    print(f"min_points = {min(len(pin.access) for _, kit, found in rows if not kit for pin in found)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
