"""Write a Layout to GDS through gdsfactory, with the kit's layer numbers."""

import itertools
from pathlib import Path

from .layers import LAYERS

# gdsfactory keeps one layout per process in which a cell name may exist only once, so each
# build gets a fresh name there and the file's top cell is renamed when it is merged
SERIAL = itertools.count()


def component(layout):
    import gdsfactory as gf
    from gdsfactory.gpdk import PDK

    # gdsfactory would otherwise look for a PDK module named by the PDK environment variable
    PDK.activate()
    cell = gf.Component(f"{layout.name}__{next(SERIAL)}")
    for shape in layout.shapes:
        box = shape.box
        points = [(box.x0 / 1000, box.y0 / 1000), (box.x1 / 1000, box.y0 / 1000),
                  (box.x1 / 1000, box.y1 / 1000), (box.x0 / 1000, box.y1 / 1000)]
        cell.add_polygon(points, layer=LAYERS[shape.layer])
    for label in layout.labels:
        cell.add_label(label.text, position=(label.x / 1000, label.y / 1000), layer=LAYERS[label.layer])
    return cell


def write(layout, path):
    """The GDS of one cell, merged per layer so that the file holds no overlapping boxes."""
    import klayout.db as db

    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    cell = component(layout)
    cell.write_gds(path)

    # gdsfactory keeps every box; merging per layer gives the kit's tools plain polygons
    merged = db.Layout()
    merged.read(str(path))
    top = merged.top_cell()
    top.name = layout.name
    for index in merged.layer_indexes():
        shapes = top.shapes(index)
        region = db.Region(shapes).merged()
        texts = [text for text in shapes.each() if text.is_text()]
        kept = [(text.text_string, text.text_trans) for text in texts]
        shapes.clear()
        shapes.insert(region)
        for string, trans in kept:
            shapes.insert(db.Text(string, trans))
    merged.write(str(path))
    return path
