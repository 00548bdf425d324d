import sys
from collections import Counter
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "layout"))

import caps  # noqa: E402
from caps import Group, Place  # noqa: E402


@pytest.mark.parametrize("net, image", [("plus", "minus"), ("minus", "plus"), ("t3p", "t3n"), ("t0n", "t0p"),
                                        ("vss", "vss"), ("s2", "s2"), ("sb5", "sb5")])
def test_swap(net, image):
    assert caps.swap(net) == image


# the arrangement of the two arrays

@pytest.fixture(params=caps.CELLS)
def array(request):
    found, _ = caps.schematic(request.param)
    return request.param, found, caps.arrange(found)


def test_every_unit_has_one_place_in_mirror_order(array):
    _, found, places = array
    assert caps.arrangement_faults(places) == []
    counts = Counter((place.group, place.side) for place in places)
    assert counts == {(index, side): group.count for index, group in enumerate(found) for side in "ab"}


def test_banks_fill_the_inner_columns_and_odd_units_the_band(array):
    name, found, places = array
    names = {index: group.name for index, group in enumerate(found)}
    at = {(place.column, place.row): (names[place.group], place.side) for place in places}
    # bank 2 is the first quad, side a at upper left and lower right
    assert at[(-1, 1)] == ("bank 2", "a") and at[(1, -1)] == ("bank 2", "a")
    assert at[(1, 1)] == ("bank 2", "b") and at[(-1, -1)] == ("bank 2", "b")
    # bank 0 and bank 1, one unit a side, next to the switches in the band
    assert at[(-1, 0)] == ("bank 0", "a") and at[(1, 0)] == ("bank 0", "b")
    assert at[(-2, 0)] == ("bank 1", "a") and at[(2, 0)] == ("bank 1", "b")
    # the grounded halves, plus at top left and bottom right, in the outer column
    outer = max(abs(place.column) for place in places)
    assert at[(-outer, 3)] == ("grounded", "a") and at[(outer, -3)] == ("grounded", "a")
    assert at[(outer, 3)] == ("grounded", "b") and at[(-outer, -3)] == ("grounded", "b")
    assert outer == 8


@pytest.mark.parametrize("name, band", [
    ("cap_array1", ["fixed", "bank 1", "bank 0"]),
    ("cap_array2", ["fixed", "fixed", "bank 1", "bank 0"]),
])
def test_odd_units_sit_in_the_band_in_mirror_order(name, band):
    found, _ = caps.schematic(name)
    places = caps.arrange(found)
    row = sorted((place.column, found[place.group].name, found[place.group].w) for place in places if not place.row)
    left = [entry for entry in row if entry[0] < 0]
    right = [entry for entry in row if entry[0] > 0]
    assert [group for _, group, _ in left] == band
    assert [(-column, group, w) for column, group, w in reversed(right)] == left


GROUPS = [Group("bank 2", "t2p", "plus", "20u", 2), Group("fixed", "plus", "minus", "20u", 3)]


def test_a_small_arrangement():
    places = caps.arrange(GROUPS, rows=1)
    assert sorted(places) == sorted([
        Place(0, "a", -1, 1), Place(0, "a", 1, -1), Place(0, "b", 1, 1), Place(0, "b", -1, -1),
        Place(1, "a", -2, 1), Place(1, "a", 2, -1), Place(1, "b", 2, 1), Place(1, "b", -2, -1),
        Place(1, "a", -1, 0), Place(1, "b", 1, 0)])
    assert caps.arrangement_faults(places) == []


@pytest.mark.parametrize("old, new, says", [
    # a unit of side a moved to side b's place: no mirror image, and a place used twice
    (Place(0, "a", -1, 1), Place(0, "a", 1, 1), "share a place"),
    # one quad's side a both above the band: that side's centroid is off the centre
    (Place(0, "a", 1, -1), Place(0, "a", 1, 5), "side a is off the centre"),
    # the band's pair on one side only
    (Place(1, "b", 1, 0), Place(1, "b", -3, 0), "has no mirror image"),
])
def test_faults_of_a_broken_arrangement(old, new, says):
    places = caps.arrange(GROUPS, rows=1)
    broken = [new if place == old else place for place in places]
    faults = caps.arrangement_faults(broken)
    assert any(says in fault for fault in faults), faults


def test_a_group_whose_centroid_moves_is_found():
    places = [Place(0, "a", -1, 0), Place(0, "b", 1, 0), Place(0, "a", -2, 1), Place(0, "b", 2, 1)]
    assert "group 0 is off the centre" in caps.arrangement_faults(places)


# reading the units

def test_unequal_sides_stop():
    units = {("plus", "minus", "20u"): 3, ("minus", "plus", "20u"): 2}
    with pytest.raises(SystemExit) as stop:
        caps.groups("demo", units)
    assert "3 units plus minus 20u but 2 minus plus" in str(stop.value)


def test_a_unit_of_no_group_stops():
    units = {("plus", "minus", "20u"): 1, ("minus", "plus", "20u"): 1, ("t1p", "minus", "20u"): 1}
    with pytest.raises(SystemExit) as stop:
        caps.groups("demo", units)
    assert "no place for units" in str(stop.value)


# the mirror check of the wiring

def test_mirrored_wiring_passes():
    wires = [("metal4", (-10.0, 0.0, -2.0, 0.6), "plus"), ("metal4", (2.0, 0.0, 10.0, 0.6), "minus"),
             ("metal2", (-5.0, 3.0, 5.0, 3.4), "s1")]
    assert caps.mirror_faults(wires, 1.0) == []


def test_a_track_longer_on_one_side_is_found():
    wires = [("metal4", (-10.0, 0.0, -2.0, 0.6), "plus"), ("metal4", (2.0, 0.0, 12.0, 0.6), "minus")]
    faults = caps.mirror_faults(wires, 1.0)
    assert {fault[1] for fault in faults} == {"plus", "minus"}


def test_the_same_net_on_both_sides_is_found():
    wires = [("metal4", (-10.0, 0.0, -2.0, 0.6), "plus"), ("metal4", (2.0, 0.0, 10.0, 0.6), "plus")]
    assert len(caps.mirror_faults(wires, 1.0)) == 1


def test_the_twist_zone_is_left_out():
    wires = [("metal2", (-1.0, 0.0, 2.2, 0.6), "t2p")]
    assert caps.mirror_faults(wires, 3.2) == []
    assert caps.mirror_faults(wires, 1.5) != []
