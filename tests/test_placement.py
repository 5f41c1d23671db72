"""Tests of the rail placement check of routed blocks."""

from pathlib import Path

import pytest

from pivotrail.layout import placement
from pivotrail.layout.placement import PlacementError, main, read_def

CASES = Path(__file__).parent / "cases"
GOOD = CASES / "placement-good.def"
LEF = str(CASES / "placement-cell.lef")


def variant(tmp_path, old, new):
    text = GOOD.read_text()
    assert old in text
    path = tmp_path / "variant.def"
    path.write_text(text.replace(old, new))
    return str(path)


def test_good_block(capsys):
    assert main([str(GOOD), "--lef", LEF, "--pair", "t", "t_n"]) == 0
    out = capsys.readouterr().out
    assert "| u_gate | pvr_probe_1 | 4.8 | 3.78 | N | VSS, VDD, VSS | yes |" in out
    assert "u_kit" not in out
    assert out.strip().splitlines()[-1] == "misplaced = 0"


def test_wire_lengths_by_hand():
    # t: 1.68 up on Metal2, then 4.56 across and 0.84 up on Metal3; the RECT patch is no wire
    units, _, _, lengths = read_def(GOOD)
    assert units == 1000
    assert lengths == {"t": 1680 + 4560 + 840, "t_n": 420}


def test_row_with_vdd_at_the_bottom_fails(tmp_path, capsys):
    # one kit row up, the cell sits on VDD, VSS and VDD
    path = variant(tmp_path, "+ PLACED ( 4800 3780 ) N ;\n    - u_kit", "+ PLACED ( 4800 7560 ) N ;\n    - u_kit")
    assert main([path, "--lef", LEF]) == 1
    out = capsys.readouterr().out
    assert "| VDD, VSS, VDD | no |" in out and out.strip().endswith("misplaced = 1")


@pytest.mark.parametrize("x, verdict", [(16080, 0), (16085, 1)])
def test_cell_just_past_the_end_of_a_rail(tmp_path, capsys, x, verdict):
    # the rails end at 18.00 um and the cell is 1.92 um wide
    path = variant(tmp_path, "+ PLACED ( 4800 3780 ) N ;\n    - u_kit", f"+ PLACED ( {x} 3780 ) N ;\n    - u_kit")
    assert main([path, "--lef", LEF]) == verdict
    assert capsys.readouterr().out.strip().endswith(f"misplaced = {verdict}")


def test_two_nets_on_one_rail_fail(tmp_path, capsys):
    path = variant(tmp_path, "( 1800 15120 ) ( 18000 15120 )", "( 1800 3780 ) ( 18000 3780 )")
    assert main([path, "--lef", LEF]) == 1
    assert "both run at y = 3780" in capsys.readouterr().err


@pytest.mark.parametrize("old, new, message", [
    ("COMPONENTS 2 ;", "COMPONENTS 2 ", "no COMPONENTS section"),
    ("+ PLACED ( 4800 3780 ) N", "+ UNPLACED", "u_gate is not placed"),
    ("UNITS DISTANCE MICRONS 1000 ;", "", "no UNITS"),
    ("+ USE POWER\n      + ROUTED Metal1 440 + SHAPE FOLLOWPIN ( 1800 7560 ) ( 18000 7560 )\n"
     "      NEW Metal1 440 + SHAPE FOLLOWPIN ( 1800 15120 ) ( 18000 15120 ) ;", "+ USE POWER ;",
     "followpins of both VDD and VSS"),
    ("pvr_probe_1 + PLACED", "pvr_other_1 + PLACED", "no instance of the double-height cells"),
])
def test_garbled_block_fails(tmp_path, capsys, old, new, message):
    path = variant(tmp_path, old, new)
    assert main([path, "--lef", LEF]) == 1
    assert message in capsys.readouterr().err


def test_missing_files_fail(tmp_path, capsys):
    assert main([str(tmp_path / "absent.def"), "--lef", LEF]) == 1
    assert "not found" in capsys.readouterr().err
    assert main([str(GOOD), "--lef", str(tmp_path / "absent.lef")]) == 1
    assert "not found" in capsys.readouterr().err


def test_pair_that_is_not_routed_fails(capsys):
    assert main([str(GOOD), "--lef", LEF, "--pair", "t", "u"]) == 1
    assert "routes no net u" in capsys.readouterr().err


def test_macro_without_size_fails(tmp_path):
    lef = tmp_path / "cell.lef"
    lef.write_text("MACRO pvr_probe_1\n  CLASS CORE ;\nEND pvr_probe_1\n")
    with pytest.raises(PlacementError, match="no SIZE"):
        placement.read_sizes([lef])
