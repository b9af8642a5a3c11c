from collections import Counter

import pytest

from shimtile import place
from shimtile.place import PlacementError


def test_counts_per_group():
    counts = Counter(place.placement().values())
    for group, units in place.UNITS.items():
        assert counts[group] == units, group
    assert sum(place.UNITS.values()) == 67
    assert counts["ring"] == 40
    assert counts["fill"] == 81 - 67


def test_bit1_on_the_centre_and_every_centroid_there():
    placed = place.placement()
    assert placed[(0, 0)] == "b1"
    for group in place.UNITS:
        assert place.centroid(placed, group) == (0.0, 0.0), group


def test_point_symmetry_and_ring():
    placed = place.placement()
    for (i, j), group in placed.items():
        assert placed[(-i, -j)] == group
        assert (group == "ring") == (max(abs(i), abs(j)) == place.RING)


def test_series_pairs_beside_bit1():
    placed = place.placement()
    assert {site for site, group in placed.items() if group == "b0"} == {(0, 1), (0, -1)}
    assert all(site[0] == 0 for site, group in placed.items() if group == "termination")


def test_deterministic():
    assert place.placement() == place.placement()
    assert place.table(place.placement()) == place.table(place.placement())


def swapped(placed, one, other):
    placed = dict(placed)
    placed[one], placed[other] = placed[other], placed[one]
    return placed


def test_wrong_count_names_the_group():
    placed = place.placement()
    # one mirrored pair of the MSB given to bit 5
    placed[(1, 1)] = placed[(-1, -1)] = "b5"
    with pytest.raises(PlacementError) as error:
        place.check(placed)
    assert error.value.group == "b6"
    assert "30 units" in str(error.value)


def test_group_off_the_centre_names_it():
    placed = swapped(place.placement(), (0, 0), (1, 0))
    with pytest.raises(PlacementError) as error:
        place.check(placed)
    assert error.value.group == "b1"


def test_broken_symmetry_names_the_group():
    # a bit-2 unit and an MSB unit exchanged at sites that are not mirrors of each other
    placed = swapped(place.placement(), (0, 2), (1, 3))
    with pytest.raises(PlacementError) as error:
        place.check(placed)
    assert error.value.group == "b6"
    assert "(-1, -3)" in str(error.value)


def test_mirrored_swap_is_accepted():
    placed = place.placement()
    place.check(swapped(placed, (1, 1), (-1, -1)))


@pytest.mark.parametrize("site,group", [((0, 5), "b6"), ((4, 4), "ring"), ((3, 3), "nokit")])
def test_ring_and_unknown_groups(site, group):
    placed = place.placement()
    placed[site] = group
    with pytest.raises(PlacementError) as error:
        place.check(placed)
    assert error.value.group == group


def test_missing_site():
    placed = place.placement()
    del placed[(2, 2)]
    with pytest.raises(PlacementError):
        place.check(placed)


def test_array_document_shows_the_placement():
    from conftest import ROOT
    text = (ROOT / "doc" / "array.md").read_text()
    assert "```\n" + place.table(place.placement()) + "\n```" in text
