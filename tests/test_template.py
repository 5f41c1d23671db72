import os
from pathlib import Path

import klayout.db as db
import pytest

from pivotrail import cli
from pivotrail.layout import template
from pivotrail.layout.layers import LAYERS

CASES = Path(__file__).parent / "cases" / "generator"
HEIGHT = 7560

# the plan's double-height template, nm
RAILS = [(-220, 220), (3560, 4000), (7340, 7780)]
TAPS = [(-150, 150), (3630, 3930), (7410, 7710)]
NWELL = (1750, 5810)
PSD = [(-180, 180), (1760, 3600), (3960, 5800), (7380, 7740)]


@pytest.fixture(scope="module")
def drawn(tmp_path_factory):
    out = tmp_path_factory.mktemp("template")
    cli.build(["pvr_good_1"], "ihp-sg13g2", cells=CASES, out=out)
    return layer_reader(out / "gds" / "pvr_good_1.gds", "pvr_good_1")


@pytest.fixture(scope="module")
def kit():
    root = os.environ.get("PDK_ROOT")
    assert root, "PDK_ROOT must point at the kit"
    return layer_reader(Path(root) / "ihp-sg13g2/libs.ref/sg13g2_stdcell/gds/sg13g2_stdcell.gds", "sg13g2_inv_1")


def layer_reader(path, name):
    layout = db.Layout()
    layout.read(str(path))
    cell = layout.cell(name)
    assert cell is not None

    def region(layer):
        return db.Region(cell.begin_shapes_rec(layout.find_layer(*LAYERS[layer]))).merged()

    boundary = region("prBoundary").bbox()
    return region, boundary.right


def full_width(region, width, margin=0):
    """The y intervals over which `region` covers the cell from -margin to width + margin."""
    found = None
    for x in range(-margin, width + margin, 40):
        cut = region & db.Region(db.Box(x, -1000, x + 1, 9000))
        spans = [(box.bottom, box.top) for box in (polygon.bbox() for polygon in cut.merged().each())]
        found = spans if found is None else [(max(a0, b0), min(a1, b1)) for a0, a1 in found for b0, b1 in spans
                                              if max(a0, b0) < min(a1, b1)]
    return sorted(found)


def test_boundary_is_whole_sites(drawn):
    region, width = drawn
    assert region("prBoundary").bbox() == db.Box(0, 0, width, HEIGHT)
    assert width % template.SITE_WIDTH == 0


def test_rails_taps_wells_and_implants_match_the_plan(drawn):
    region, width = drawn
    assert full_width(region("Metal1"), width) == RAILS
    assert full_width(region("Activ"), width) == TAPS
    assert full_width(region("NWell"), width, 240) == [NWELL]
    assert full_width(region("pSD"), width, 70) == PSD
    assert not full_width(region("NWell"), width, 245)
    assert not full_width(region("pSD"), width, 75)


def test_edges_match_the_kit_cell_in_both_rows(drawn, kit):
    region, width = drawn
    kit_region, kit_width = kit
    for layer, margin in (("Metal1", 0), ("Activ", 0), ("NWell", 240), ("pSD", 70)):
        ours = full_width(region(layer), width, margin)
        theirs = full_width(kit_region(layer), kit_width, margin)
        assert theirs, layer
        mirrored = [(HEIGHT - y1, HEIGHT - y0) for y0, y1 in theirs]
        for y0, y1 in theirs + mirrored:
            assert any(o0 <= y0 and y1 <= o1 for o0, o1 in ours), (layer, y0, y1)
    for layer in ("Metal1", "Activ", "pSD"):
        assert full_width(region(layer), width)[:2] == full_width(kit_region(layer), kit_width), layer


def test_site_lef_matches_the_template():
    text = template.site_lef()
    assert "SITE pvr_site_dh" in text and "SIZE 0.48 BY 7.56 ;" in text and "CLASS CORE ;" in text


def test_width_off_the_site_grid_is_refused():
    with pytest.raises(ValueError, match="whole number"):
        template.check_width(500)
