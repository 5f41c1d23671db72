import klayout.db as db
import pytest

from pivotrail.layout import lef
from pivotrail.layout.layers import LAYERS
from pivotrail.layout.template import HEIGHT


def write_cell(tmp_path, shapes, labels):
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell("pvr_probe_1")
    for key, box in shapes:
        cell.shapes(layout.layer(*LAYERS[key])).insert(db.Box(*box))
    for key, text, x, y in labels:
        cell.shapes(layout.layer(*LAYERS[key])).insert(db.Text(text, db.Trans(db.Point(x, y))))
    gds = tmp_path / "pvr_probe_1.gds"
    layout.write(str(gds))
    verilog = tmp_path / "pvr_probe_1.v"
    verilog.write_text("module pvr_probe_1 (A, Y);\n  input A;\n  output Y;\nendmodule\n")
    return gds, verilog


BASE = [("prBoundary", (0, 0, 1920, HEIGHT)),
        ("Metal1", (100, 1000, 500, 1210)), ("Metal1.pin", (100, 1000, 500, 1210)),
        ("Metal1", (1300, 1000, 1700, 1210)), ("Metal1.pin", (1300, 1000, 1700, 1210))]
LABELS = [("Metal1.text", "A", 300, 1100), ("Metal1.text", "Y", 1500, 1100)]

# A's Metal1 continues into a Via1 and up a Metal2 wire; a Metal2 wire of no pin stands apart
A_WIRES = [("Metal1", (100, 1210, 310, 2000)), ("Via1", (110, 1800, 300, 1990)),
           ("Metal2", (100, 1750, 310, 4000))]
LOOSE = [("Metal2", (900, 2000, 1100, 5000))]


def section(text, start, end):
    return text[text.index(start):text.index(end, text.index(start))]


def test_pin_carries_the_metal_its_net_reaches(tmp_path):
    gds, verilog = write_cell(tmp_path, BASE + A_WIRES + LOOSE, LABELS)
    text = lef.abstract(gds, "pvr_probe_1", verilog)
    pin = section(text, "PIN A", "END A")
    assert "LAYER Metal2 ;" in pin and "RECT 0.1 1.75 0.31 4 ;" in pin
    assert "RECT 0.1 1.21 0.31 2 ;" in pin
    obstruction = section(text, "  OBS", "  END\n")
    assert "RECT 0.9 2 1.1 5 ;" in obstruction
    assert "0.1 1.75" not in obstruction
    assert "LAYER Metal2" not in section(text, "PIN Y", "END Y")



def test_cuts_go_to_their_pin_or_to_the_obstruction(tmp_path):
    # a cut of A's own wiring, and a cut between two pieces of metal that no pin reaches
    loose_cut = [("Metal1", (850, 2950, 1150, 3250)), ("Via1", (905, 3005, 1095, 3195))]
    gds, verilog = write_cell(tmp_path, BASE + A_WIRES + LOOSE + loose_cut, LABELS)
    text = lef.abstract(gds, "pvr_probe_1", verilog)
    pin = section(text, "PIN A", "END A")
    assert "LAYER Via1 ;" in pin and "RECT 0.11 1.8 0.3 1.99 ;" in pin
    obstruction = section(text, "  OBS", "  END\n")
    assert "LAYER Via1 ;" in obstruction and "RECT 0.905 3.005 1.095 3.195 ;" in obstruction
    assert "0.11 1.8" not in obstruction
    assert "LAYER Via1" not in section(text, "PIN Y", "END Y")

def test_metal_that_joins_two_pins_is_refused(tmp_path):
    bridge = [("Via1", (1400, 3800, 1590, 3990)), ("Metal1", (1300, 3750, 1700, 4050)),
              ("Metal1", (1300, 1210, 1510, 3750))]
    gds, verilog = write_cell(tmp_path, BASE + A_WIRES + [("Metal2", (100, 3750, 1700, 4000))] + bridge, LABELS)
    with pytest.raises(lef.LefError, match="reaches pin"):
        lef.abstract(gds, "pvr_probe_1", verilog)


def test_garbled_gds_is_refused(tmp_path):
    gds = tmp_path / "pvr_probe_1.gds"
    gds.write_bytes(b"not a stream file")
    verilog = tmp_path / "pvr_probe_1.v"
    verilog.write_text("module pvr_probe_1 (A);\n  input A;\nendmodule\n")
    with pytest.raises(RuntimeError):
        lef.abstract(gds, "pvr_probe_1", verilog)


def test_ports_in_comments_are_not_read(tmp_path):
    model = tmp_path / "pvr_probe_1.v"
    model.write_text("// one output moves per\n// edge, and no input is read here\n/* output Z; */\n"
                     "module pvr_probe_1 (A, Y);\n  input A;\n  output reg Y;\nendmodule\n")
    assert lef.directions(model) == {"A": "INPUT", "Y": "OUTPUT"}


def test_model_without_ports_is_refused(tmp_path):
    model = tmp_path / "pvr_probe_1.v"
    model.write_text("// input A;\nmodule pvr_probe_1;\nendmodule\n")
    with pytest.raises(lef.LefError, match="declares no ports"):
        lef.directions(model)
