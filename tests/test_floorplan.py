import klayout.db as db
import pytest

from shimtile import floorplan


def test_array_above_strip_by_hand():
    array, strip = db.Box(0, 0, 60000, 66000), db.Box(-500, -200, 49500, 14800)
    plan = floorplan.arrange(array, strip)
    # the channel holds ten met3 tracks: a 0.2 um via2 with 0.065 um of met3 on each side, and 0.3 um spacing
    assert floorplan.track_pitch() == 630
    assert floorplan.channel() == 6300
    # clearance, ring and its implant enclosure: 0.5 + 0.41 + 0.125 um
    assert floorplan.ring_margin() == 1035
    assert plan.strip_offset == (5000 + 500, 200)
    assert plan.array_offset == (0, 15000 + 6300)
    assert plan.block == db.Box(-1035, -1035, 61035, 88335)
    assert plan.area_um2 == pytest.approx(62.07 * 89.37)


@pytest.mark.parametrize("wide", ["array", "strip"])
def test_the_wider_cell_sets_the_width(wide):
    narrow, broad = db.Box(0, 0, 40000, 10000), db.Box(0, 0, 70000, 10000)
    array, strip = (broad, narrow) if wide == "array" else (narrow, broad)
    plan = floorplan.arrange(array, strip)
    assert plan.inner.width() == 70000
    offset = plan.strip_offset if wide == "array" else plan.array_offset
    assert offset[0] == 15000
