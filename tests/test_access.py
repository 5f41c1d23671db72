"""Tests of the pin access point counter."""

import os
import re

import klayout.db as db
import pytest

from pivotrail.layout import access
from pivotrail.layout.access import AccessError, count, free_spans, kit_path, main, points, read_tech
from pivotrail.layout.layers import LAYERS

# Metal1 bar on the track y = 0.84 whose height equals the Via1_XX enclosure (0.21). The XX
# enclosure is 0.29 wide, so the Metal2 tracks x = 0.48 and 0.96 fit exactly at both ends
# (0.335 to 0.625 and 0.815 to 1.105). The Y variants need 0.29 of height, so only XX and XY fit.
BAR = (335, 735, 1105, 945)


@pytest.fixture(scope="module")
def tech():
    return read_tech()


def write_cell(path, boxes, labels=(), name="T"):
    """A flat cell from (layer, box in nm) and (text layer, string, x, y in nm)."""
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell(name)
    for key, box in boxes:
        cell.shapes(layout.layer(*LAYERS[key])).insert(db.Box(*box))
    for key, string, x, y in labels:
        cell.shapes(layout.layer(*LAYERS[key])).insert(db.Text(string, db.Trans(x, y)))
    layout.write(str(path))
    return path


def metal1_pin(box, name="A"):
    x = (box[0] + box[2]) // 2
    y = (box[1] + box[3]) // 2
    return [("Metal1", box), ("Metal1.pin", box)], [("Metal1.text", name, x, y)]


def metal2_pin(box, name="Z"):
    x = (box[0] + box[2]) // 2
    y = (box[1] + box[3]) // 2
    return [("Metal2", box), ("Metal2.pin", box)], [("Metal2.text", name, x, y)]


def bar_cell(path, extra=(), box=BAR):
    boxes, labels = metal1_pin(box)
    return write_cell(path, boxes + list(extra), labels)


# Metal1 pins

def test_bar_on_two_tracks(tmp_path, tech):
    gds = bar_cell(tmp_path / "bar.gds")
    assert points(gds, "T", tech) == {"A": [(0.48, 0.84), (0.96, 0.84)]}


def test_bar_off_track(tmp_path, tech):
    # 5 nm up: the enclosure bottom (0.735) leaves the bar at both tracks
    up = (BAR[0], BAR[1] + 5, BAR[2], BAR[3] + 5)
    assert count(bar_cell(tmp_path / "up.gds", box=up), "T", tech) == {"A": 0}

    # 5 nm right: x = 0.48 needs the bar from 0.335, x = 0.96 still fits with 5 nm to spare
    right = (BAR[0] + 5, BAR[1], BAR[2] + 5, BAR[3])
    assert points(bar_cell(tmp_path / "right.gds", box=right), "T", tech) == {"A": [(0.96, 0.84)]}


def test_landing_blocked_by_other_net(tmp_path, tech):
    # abuts the XY landing at x = 0.38 and overlaps the XX landing, so x = 0.48 is lost
    touching = ("Metal2", (100, 600, 380, 1100))
    gds = bar_cell(tmp_path / "touch.gds", [touching])
    assert points(gds, "T", tech) == {"A": [(0.96, 0.84)]}

    # the Metal2 space is 0.21: the XY landing's left side is at 0.38, so another net's Metal2
    # ending at 0.175 blocks it and one ending at 0.17 does not (the XX landing, from 0.335,
    # stays blocked by both)
    near = ("Metal2", (100, 600, 175, 1100))
    assert points(bar_cell(tmp_path / "near.gds", [near]), "T", tech) == {"A": [(0.96, 0.84)]}
    spaced = ("Metal2", (100, 600, 170, 1100))
    assert count(bar_cell(tmp_path / "spaced.gds", [spaced]), "T", tech) == {"A": 2}


def test_landing_on_own_net(tmp_path, tech):
    # the same Metal2 joined to the bar by a Via1 cut where both overlap
    via = ("Via1", (340, 800, 375, 850))
    gds = bar_cell(tmp_path / "own.gds", [("Metal2", (100, 600, 380, 1100)), via])
    assert count(gds, "T", tech) == {"A": 2}


@pytest.mark.parametrize("link", ["GatPoly", "Activ"])
def test_landing_on_own_net_through_contacts(tmp_path, tech, link):
    # the Metal2 sits on a Metal1 island that reaches the bar through Cont and the link layer
    island = [("Metal1", (100, 1200, 300, 1400)), ("Via1", (150, 1250, 250, 1350))]
    contacts = [("Cont", (600, 800, 700, 900)), ("Cont", (150, 1250, 250, 1340))]
    extra = island + contacts + [(link, (150, 800, 700, 1350)), ("Metal2", (100, 600, 380, 1400))]
    assert count(bar_cell(tmp_path / "link.gds", extra), "T", tech) == {"A": 2}


# Metal2 pins

@pytest.mark.parametrize("length, expected", [(840, 1), (420, 1), (415, 0)])
def test_metal2_segment_length(tmp_path, tech, length, expected):
    boxes, labels = metal2_pin((380, 0, 580, length))
    assert count(write_cell(tmp_path / "m2.gds", boxes, labels), "T", tech) == {"Z": expected}


def test_metal2_narrower_than_strip(tmp_path, tech):
    boxes, labels = metal2_pin((380, 0, 579, 840))
    assert count(write_cell(tmp_path / "narrow.gds", boxes, labels), "T", tech) == {"Z": 0}


def test_metal2_split_by_other_net(tmp_path, tech):
    # Metal2 touching the strip inside the pin would short to it, so the split pin is two
    # labelled pieces (0.9 and 0.3 long) with another net between them, each 0.21 away
    lower, lower_labels = metal2_pin((380, 0, 580, 900))
    upper, upper_labels = metal2_pin((380, 1380, 580, 1680))
    other = ("Metal2", (380, 1110, 580, 1170))
    gds = write_cell(tmp_path / "split.gds", lower + upper + [other], lower_labels + upper_labels)
    assert points(gds, "T", tech) == {"Z": [(0.48, 0.0, 0.9)]}

    # another net 0.205 above the long piece takes the top 0.005 of its segment
    close = ("Metal2", (380, 1105, 580, 1170))
    gds = write_cell(tmp_path / "close.gds", lower + upper + [close], lower_labels + upper_labels)
    assert points(gds, "T", tech) == {"Z": [(0.48, 0.0, 0.896)]}


def test_free_spans():
    assert free_spans(0, 840, []) == [(0, 840)]
    assert free_spans(0, 840, [(500, 520)]) == [(0, 500), (520, 840)]
    assert free_spans(0, 840, [(600, 700), (100, 200), (150, 300)]) == [(0, 100), (300, 600), (700, 840)]
    assert free_spans(0, 840, [(0, 840)]) == []


# least count

def two_pins(path, first, second):
    """Pins A and B on bars with the given counts (1 or 2) at y = 0.84 and 2.52."""
    boxes, labels = [], []
    for name, points_wanted, y in (("A", first, 0), ("B", second, 1680)):
        box = (BAR[0] + (5 if points_wanted == 1 else 0), BAR[1] + y, BAR[2], BAR[3] + y)
        shapes, texts = metal1_pin(box, name)
        boxes += shapes
        labels += texts
    return write_cell(path, boxes, labels)


def last_line(capsys):
    return capsys.readouterr().out.strip().splitlines()[-1]


def test_least_count_over_pins(tmp_path, tech, capsys):
    for first, second in ((1, 2), (2, 1)):
        gds = two_pins(tmp_path / f"pins{first}{second}.gds", first, second)
        assert count(gds, "T", tech) == {"A": first, "B": second}
        assert main([str(gds), "T"]) == 0
        assert last_line(capsys) == "min_points = 1"


def test_least_count_over_cells(tmp_path, capsys):
    one = str(bar_cell(tmp_path / "one.gds", box=(BAR[0] + 5, BAR[1], BAR[2], BAR[3])))
    two = str(bar_cell(tmp_path / "two.gds"))
    for order in ([one, "T", two, "T"], [two, "T", one, "T"], [one, "T", two, "T", one, "T"]):
        assert main(order) == 0
        assert last_line(capsys) == "min_points = 1"


def test_kit_cells_not_in_least(tmp_path, capsys):
    # sg13g2_xor2_1 has X with no point, our cell has 2
    two = str(bar_cell(tmp_path / "two.gds"))
    assert main([two, "T", "--kit", "sg13g2_xor2_1"]) == 0
    out = capsys.readouterr().out
    assert "| sg13g2_xor2_1 (kit) | X | Metal1 | 0 |" in out
    assert out.strip().splitlines()[-1] == "min_points = 2"


# failures

def test_missing_gds(tmp_path, tech):
    with pytest.raises(AccessError, match="not found"):
        count(tmp_path / "none.gds", "T", tech)


def test_garbled_gds(tmp_path, tech):
    gds = tmp_path / "garbled.gds"
    gds.write_bytes(os.urandom(4096))
    with pytest.raises(AccessError, match="cannot be read"):
        count(gds, "T", tech)


def test_missing_cell(tmp_path, tech):
    with pytest.raises(AccessError, match="no cell U"):
        count(bar_cell(tmp_path / "bar.gds"), "U", tech)


def test_label_on_no_shape(tmp_path, tech):
    boxes, _ = metal1_pin(BAR)
    gds = write_cell(tmp_path / "stray.gds", boxes, [("Metal1.text", "A", 2000, 2000)])
    with pytest.raises(AccessError, match="on no Metal1 pin shape"):
        count(gds, "T", tech)


def test_supplies_only(tmp_path, tech):
    boxes, labels = metal1_pin(BAR, "VDD")
    with pytest.raises(AccessError, match="no signal pin"):
        count(write_cell(tmp_path / "rail.gds", boxes, labels), "T", tech)


def test_missing_tech_lef(tmp_path):
    with pytest.raises(AccessError, match="not found"):
        read_tech(tmp_path / "none.lef")


def test_tech_lef_without_via(tmp_path):
    text = kit_path(access.TECH_LEF).read_text()
    assert "Via1_YY DEFAULT" in text
    lef = tmp_path / "tech.lef"
    lef.write_text(text.replace("Via1_YY DEFAULT", "Via1_ZZ DEFAULT").replace("END Via1_YY\n", "END Via1_ZZ\n"))
    with pytest.raises(AccessError, match="Via1_YY"):
        read_tech(lef)


def test_tech_lef_without_spacing(tmp_path):
    text = kit_path(access.TECH_LEF).read_text()
    start = text.index("LAYER Metal2")
    body = text[start:text.index("END Metal2", start)]
    assert "SPACINGTABLE" in body
    lef = tmp_path / "tech.lef"
    lef.write_text(text.replace(body, body.replace("SPACINGTABLE", "NOTATABLE")))
    with pytest.raises(AccessError, match="spacing"):
        read_tech(lef)

    # the spacing read from the kit is the Metal2 space of the kit's rules
    assert read_tech().spacing["Metal2"] == 0.21


def test_command_fails(tmp_path, capsys):
    gds = str(bar_cell(tmp_path / "bar.gds"))
    assert main([str(tmp_path / "none.gds"), "T"]) == 1
    assert main([gds, "U"]) == 1
    assert main([gds, "T", "--tech-lef", str(tmp_path / "none.lef")]) == 1
    assert "min_points" not in capsys.readouterr().out
    for argv in ([], [gds]):
        with pytest.raises(SystemExit) as raised:
            main(argv)
        assert raised.value.code != 0


# kit cells

def test_kit_inv(tech):
    gds = kit_path(access.KIT_GDS)
    assert points(gds, "sg13g2_inv_1", tech) == {
        "A": [(0.48, 1.68)],
        "Y": [(0.96, y / 100) for y in (84, 126, 168, 210, 252, 294)],
    }


def kit_inv_with(path, boxes):
    layout = db.Layout()
    layout.read(str(kit_path(access.KIT_GDS)))
    cell = layout.cell("sg13g2_inv_1")
    for key, box in boxes:
        cell.shapes(layout.layer(*LAYERS[key])).insert(db.Box(*box))
    layout.write(str(path))
    return path


def test_kit_inv_nets(tmp_path, tech):
    # Metal2 on VSS abutting both landings of Y at (0.96, 0.84). Y reaches VSS only through
    # the nMOS channel, so this fails if Activ under GatPoly is taken as a connection.
    vss = [("Metal2", (700, -100, 1200, 740)), ("Via1", (800, -95, 990, 95))]
    assert count(kit_inv_with(tmp_path / "vss.gds", vss), "sg13g2_inv_1", tech) == {"A": 1, "Y": 5}

    # Metal2 on Y abutting both landings of A at (0.48, 1.68), then the same on A itself
    y_strap = [("Metal2", (580, 1500, 1085, 1900)), ("Via1", (875, 1600, 1065, 1790))]
    assert count(kit_inv_with(tmp_path / "y.gds", y_strap), "sg13g2_inv_1", tech) == {"A": 0, "Y": 6}
    a_strap = [("Metal2", (100, 1500, 580, 1900)), ("Via1", (330, 1600, 520, 1790))]
    assert count(kit_inv_with(tmp_path / "a.gds", a_strap), "sg13g2_inv_1", tech) == {"A": 1, "Y": 6}


# ports from the netlist

def test_netlist_ports_match_the_pins(tmp_path, capsys):
    gds = str(two_pins(tmp_path / "pins.gds", 2, 2))
    netlist = tmp_path / "cells.spice"
    netlist.write_text("* extracted\n.subckt T A\n+ B VDD VSS\nM1 A B VSS VSS sg13_lv_nmos w=1u l=0.13u\n.ends\n")
    assert main(["--netlist", str(netlist), gds, "T"]) == 0
    assert last_line(capsys) == "min_points = 2"


@pytest.mark.parametrize("text, message", [
    (".subckt T A VDD VSS\n.ends\n", "pins that are no port \\['B'\\]"),
    (".subckt T A B C VDD VSS\n.ends\n", "ports without a pin \\['C'\\]"),
    (".subckt U A B VDD VSS\n.ends\n", "no subcircuit T"),
    ("garbled text with no subcircuit\n", "holds no .subckt"),
])
def test_netlist_that_disagrees_fails(tmp_path, capsys, text, message):
    gds = str(two_pins(tmp_path / "pins.gds", 2, 2))
    netlist = tmp_path / "cells.spice"
    netlist.write_text(text)
    assert main(["--netlist", str(netlist), gds, "T"]) == 1
    assert re.search(message, capsys.readouterr().err)


def test_missing_netlist_fails(tmp_path, capsys):
    gds = str(two_pins(tmp_path / "pins.gds", 2, 2))
    assert main(["--netlist", str(tmp_path / "absent.spice"), gds, "T"]) == 1
    assert "not found" in capsys.readouterr().err
