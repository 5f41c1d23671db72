import klayout.db as db

from pivotrail.layout.geometry import Layout
from pivotrail.layout.wiring import fill_notches, regions


def neck_widths(layout, layer):
    """Width faults of the merged net, as the kit's width rule would see them."""
    region = regions(layout, layer)["n1"]
    return region.width_check(200).count()


def test_pads_on_neighbouring_columns_are_joined_at_full_width():
    # two Via1 landings 60 nm apart that overlap by 80 nm in height, as the router laid them
    layout = Layout("pvr_probe_1", 4800, 7560)
    layout.add("Metal2", 4090, 6575, 4290, 6865, "n1")
    layout.add("Metal2", 4350, 6785, 4550, 7075, "n1")
    added = fill_notches(layout, "Metal2")
    assert added
    assert neck_widths(layout, "Metal2") == 0
    assert regions(layout, "Metal2")["n1"].count() == 1


def test_pieces_of_other_nets_are_left_apart():
    layout = Layout("pvr_probe_1", 4800, 7560)
    layout.add("Metal2", 4090, 6575, 4290, 6865, "n1")
    layout.add("Metal2", 4350, 6785, 4550, 7075, "n2")
    assert fill_notches(layout, "Metal2") == []


def test_a_straight_wire_is_not_touched():
    layout = Layout("pvr_probe_1", 4800, 7560)
    layout.add("Metal2", 4090, 1000, 4290, 6865, "n1")
    assert fill_notches(layout, "Metal2") == []
    assert isinstance(regions(layout, "Metal2")["n1"], db.Region)
