from pathlib import Path

import pytest

from pivotrail import cli
from pivotrail.layout import generator
from pivotrail.layout import schematic

CASES = Path(__file__).parent / "cases" / "generator"


@pytest.mark.parametrize("name, device, says", [
    ("pvr_bad_grid", "MN", "off the 10 nm grid"),
    ("pvr_bad_small", "MN", "below 150 nm"),
    ("pvr_bad_nomodel", "MN", "expected drain gate source bulk model"),
    ("pvr_bad_model", "MN", "sg13_hv_nmos"),
])
def test_bad_device_is_refused_and_no_gds_written(tmp_path, name, device, says):
    with pytest.raises(schematic.SchematicError) as error:
        cli.build([name], "ihp-sg13g2", cells=CASES, out=tmp_path)
    assert device in str(error.value) and says in str(error.value)
    assert not (tmp_path / "gds" / f"{name}.gds").exists()
    assert not (tmp_path / "lef" / f"{name}.lef").exists()


def test_width_just_at_the_minimum_is_read(tmp_path):
    netlist = tmp_path / "pvr_edge.spice"
    netlist.write_text(".subckt pvr_edge A Y VDD VSS\nXMN Y A VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1\n.ends\n")
    assert schematic.read(netlist).device("MN").width == 150


def test_wrong_kit_is_refused():
    with pytest.raises(schematic.SchematicError, match="nokit"):
        generator.Generator("pvr_good_1", 4, 3, kit="nokit", cells=CASES)


def test_missing_schematic_is_refused(tmp_path):
    with pytest.raises(schematic.SchematicError, match="no schematic"):
        schematic.read(tmp_path / "absent.spice")


def test_good_cell_is_built(tmp_path):
    cli.build(["pvr_good_1"], "ihp-sg13g2", cells=CASES, out=tmp_path)
    assert (tmp_path / "gds" / "pvr_good_1.gds").stat().st_size > 0
    text = (tmp_path / "lef" / "pvr_good_1.lef").read_text()
    assert "SITE pvr_site_dh ;" in text and "PIN A" in text and "DIRECTION OUTPUT ;" in text


def test_routes_record_is_reused_only_while_it_matches(tmp_path):
    import json
    import shutil

    cells = tmp_path / "cells"
    shutil.copytree(CASES / "pvr_good_1", cells / "pvr_good_1")
    fresh = generator.build("pvr_good_1", cells=cells, rewrite=True)
    record = cells / "pvr_good_1" / "routes.json"
    assert json.loads(record.read_text())["generated_by"] == "pivotrail route pvr_good_1"

    again = generator.build("pvr_good_1", cells=cells)
    assert again.reused

    def boxes(layout):
        return sorted((shape.layer, shape.box.x0, shape.box.y0, shape.box.x1, shape.box.y1, shape.net or "")
                      for shape in layout.shapes)
    assert boxes(again) == boxes(fresh)

    # a narrower device changes what the router sees, so the record is not used
    netlist = cells / "pvr_good_1" / "pvr_good_1.spice"
    netlist.write_text(netlist.read_text().replace("sg13_lv_nmos w=0.50u", "sg13_lv_nmos w=0.40u"))
    assert not generator.build("pvr_good_1", cells=cells).reused
