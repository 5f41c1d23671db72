"""PNG pictures of layouts for the documents, drawn with KLayout and the kit's layer colours."""

import os
from pathlib import Path


def render(gds, cell, out, width=900):
    import klayout.db as db
    import klayout.lay as lay

    root = os.environ.get("PDK_ROOT")
    if not root:
        raise RuntimeError("PDK_ROOT is not set, so the kit's layer properties cannot be found")
    properties = Path(root) / "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"
    if not properties.exists():
        raise FileNotFoundError(properties)
    view = lay.LayoutView()
    view.load_layout(str(gds), True)
    layout = view.active_cellview().layout()
    if layout.cell(cell) is None:
        raise ValueError(f"{gds} has no cell {cell}")
    view.active_cellview().cell = layout.cell(cell)
    view.load_layer_props(str(properties))
    view.max_hier()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.zoom_box(layout.cell(cell).dbbox().enlarged(db.DVector(0.4, 0.4)))
    box = layout.cell(cell).dbbox()
    height = int(width * (box.height() + 0.8) / (box.width() + 0.8))
    Path(out).parent.mkdir(parents=True, exist_ok=True)
    view.save_image(str(out), width, height)
    return out
