import importlib.util
from collections import Counter

import klayout.db as db
import pytest

from conftest import ROOT, region, um
from shimtile import place, route, tech
from shimtile.blocks import carray7
from shimtile.draw import RuleError, new_layout


@pytest.fixture(scope="module", params=[4.3, 2.5])
def built(request):
    layout = new_layout()
    cell = carray7.draw(layout, request.param).cell
    return request.param, layout, cell


def labels(layout, cell):
    found = {}
    for name in tech.ROUTING:
        index = layout.layer(*tech.layer(name, "label"))
        for shape in cell.shapes(index).each():
            found[shape.text.string] = name
    return found


def test_ports_on_metal_in_the_top_cell(built):
    _, layout, cell = built
    found = labels(layout, cell)
    assert set(found) == set(carray7.PORTS)
    assert found["top"] == "met4" and found["vss"] == "met1"
    assert all(found[net] == "met2" for net in route.BITS)
    pins = db.Region()
    for name in tech.ROUTING:
        pins.insert(cell.shapes(layout.layer(*tech.layer(name, "pin"))))
    assert pins.count() == len(carray7.PORTS)


def test_units_on_one_pitch_with_every_centroid_on_the_centre(built):
    w, layout, cell = built
    g = route.grid(w)
    placed = place.placement()
    capm = list(region(layout, cell, "capm").each())
    assert len(capm) == 121
    sums = Counter()
    for polygon in capm:
        box = polygon.bbox()
        assert (box.width(), box.height()) == (um(w), um(w))
        i, remainder_x = divmod(box.left - g.capm.left, g.pitch_x)
        j, remainder_y = divmod(box.bottom - g.capm.bottom, g.pitch_y)
        assert remainder_x == remainder_y == 0
        sums[(placed[(i, j)], "x")] += i
        sums[(placed[(i, j)], "y")] += j
    assert all(value == 0 for value in sums.values())


def test_guard_ring_encloses_the_array(built):
    _, layout, cell = built
    tap = region(layout, cell, "tap")
    polygons = list(tap.each())
    assert len(polygons) == 1 and polygons[0].holes() == 1
    opening = tap.holes()
    for name in ("capm", "met3", "met4"):
        assert (region(layout, cell, name) - opening).is_empty(), name


def test_no_met4_over_met2_in_a_gap_above_the_buses(built):
    w, layout, cell = built
    g = route.grid(w)
    # below this the port stubs pass under the ring's own vss joiners
    bus_top = -place.RING * g.pitch_y + g.plate.top
    exposed = (region(layout, cell, "met4") & region(layout, cell, "met2")) - region(layout, cell, "met3")
    assert (exposed & db.Region(db.Box(-10 ** 7, bus_top, 10 ** 7, 10 ** 7))).is_empty()


@pytest.mark.parametrize("w,rule_name", [(0.995, "capm.1"), (4.3025, "x.1b"), (float("nan"), "x.1b"), (-4.3, "capm.1")])
def test_bad_sizes(w, rule_name):
    with pytest.raises(RuleError) as error:
        carray7.draw(new_layout(), w)
    assert error.value.rule == rule_name


def test_names():
    assert carray7.name_for(4.3) == "carray7_4p3"
    assert carray7.name_for(2.5) == "carray7_2p5"


def test_schematics_are_the_generated_ones():
    spec = importlib.util.spec_from_file_location("carray7_spice", ROOT / "cells" / "carray7_spice.py")
    writer = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(writer)
    for size, side in writer.SIDES.items():
        assert (ROOT / "cells" / f"carray7_{size}.spice").read_text() == writer.text(size, side)


def test_schematic_counts_agree_with_the_router():
    plan = route.route(place.placement(), 4.3)
    drawn = Counter((unit.capm, unit.plate) for unit in plan.units.values())
    text = (ROOT / "cells" / "carray7_4p3.spice").read_text()
    written = Counter(tuple(line.split()[1:3]) for line in text.splitlines() if line.startswith("x"))
    assert drawn == written
