import importlib.util
from collections import Counter

import pytest

from conftest import ROOT, region
from shimtile import place, route, tech
from shimtile.blocks import carray7d
from shimtile.cells import unitinv
from shimtile.draw import new_layout


@pytest.fixture(scope="module", params=[3.5, 4.3])
def plan(request):
    return route.route_driven(place.placement(), request.param)


@pytest.fixture(scope="module")
def built():
    layout = new_layout()
    drawing = carray7d.draw(layout, 3.5)
    return layout, drawing


def test_every_site_has_a_driver(plan):
    drivers = plan.drivers
    assert set(drivers) == set(place.sites())
    controls = Counter(driver.control for driver in drivers.values())
    assert {net: controls[net] for net in carray7d.CONTROLS} == {"c6": 32, "c5": 16, "c4": 8, "c3": 4, "c2": 2,
                                                                "c1": 1, "c0": 1}
    # 54 dummies, the termination's two units and the split's upper unit are tied off
    assert controls[route.TIED] == 121 - 67 + 3
    open_outputs = {plan.units[site].group for site, driver in drivers.items() if not driver.output}
    assert open_outputs == {"b0", "termination"}
    assert sum(not driver.output for driver in drivers.values()) == 2


def test_series_pairs(plan):
    groups = {site: unit.group for site, unit in plan.units.items()}
    upper, lower = route._pair(groups, "b0")
    assert (plan.units[upper].capm, plan.units[upper].plate) == (route.TOP, route.MID)
    assert plan.units[lower].capm == route.MID and plan.drivers[lower].control == "c0"
    upper, lower = route._pair(groups, "termination")
    assert (plan.units[upper].capm, plan.units[upper].plate) == (route.TOP, route.MID_T)
    assert plan.units[lower].capm == route.MID_T and plan.drivers[lower].control == route.TIED
    assert plan.drivers[lower].output


def test_lines_run_from_the_trunk_to_the_last_unit_of_their_bit(plan):
    g = plan.grid
    trunks = route.trunk_places(g)
    lines = {}
    for shape in plan.shapes:
        if shape.layer == "met2" and shape.net in carray7d.CONTROLS and shape.box.width() > 2000:
            lines[(shape.box.center().y, shape.net)] = shape.box
    assert len(lines) == len(plan.lines)
    for (row, net), height in plan.lines.items():
        box = lines[(row * g.pitch_y + height, net)]
        columns = [i for (i, j), driver in plan.drivers.items() if j == row and driver.control == net]
        assert box.left < trunks[net] < box.left + 1000
        # the line ends over the gate of the bit's last unit in the row
        assert max(columns) * g.pitch_x < box.right + g.pitch_x // 2 < (max(columns) + 1) * g.pitch_x
    # a row holds a line only for the bits that have units in it
    for row in range(-place.RING, place.RING + 1):
        wanted = {driver.control for (i, j), driver in plan.drivers.items() if j == row} - {route.TIED}
        assert {net for r, net in plan.lines if r == row} == wanted


def test_lines_of_a_row_keep_their_pitch(plan):
    low, high = unitinv.track_span(plan.grid)
    rows = {}
    plate = plan.grid.plate
    for (row, _), height in plan.lines.items():
        assert low <= height <= high
        # every line and its via pads run under the plate, clear of the arms over the gaps beside it
        assert plate.bottom < height - 160 and height + 160 <= plate.top
        assert abs(height - plan.grid.centre_y) >= plan.grid.arm // 2 + route.ARM_CLEARANCE + 160
        rows.setdefault(row, []).append(height)
    for heights in rows.values():
        heights.sort()
        assert all(b - a >= route.TRACK_PITCH for a, b in zip(heights, heights[1:]))


def test_rows_alternate_and_the_lowest_has_vss_below():
    assert not route.mirrored(-place.RING)
    assert [route.mirrored(row) for row in range(-2, 3)] == [True, False, True, False, True]


def test_too_many_lines_for_a_row_fails():
    g = route.grid(3.5)
    slots = route.line_slots(g)
    assert route._line_heights(g, len(slots)) == slots
    with pytest.raises(route.RouteError, match="control lines"):
        route._line_heights(g, len(slots) + 1)
    assert route._line_heights(g, 0) == []


def test_series_pair_out_of_column_0_fails():
    placed = place.placement()
    placed[(0, 1)], placed[(1, 2)] = placed[(1, 2)], placed[(0, 1)]
    with pytest.raises(route.RouteError):
        route.route_driven(placed, 3.5)


def test_buffer_sizes_grow_with_the_load(plan):
    sizes = carray7d.buffer_sizes(plan)
    assert len(sizes) == 7
    widths = [wn for wn, _, _ in sizes]
    assert widths == sorted(widths, reverse=True)
    assert all(wn >= 0.42 and wp == pytest.approx(2 * wn) for wn, wp, _ in sizes)
    # the MSB by hand: 32 gates of 1.26 um and its line counted as gate width, at a fan-out of 4 over three
    line = carray7d.line_lengths(plan)["c6"]
    load = 32 * (unitinv.WN + unitinv.WP) + carray7d.LINE_AS_GATE * line
    assert sizes[0][0] == pytest.approx(load / 12, abs=0.02 * sizes[0][2])


def test_ports_and_control_labels(built):
    layout, drawing = built
    cell = drawing.cell
    found = {}
    for name in tech.ROUTING:
        for shape in cell.shapes(layout.layer(*tech.layer(name, "label"))).each():
            found.setdefault(shape.text.string, name)
    assert set(carray7d.PORTS) <= set(found)
    assert {net for net in carray7d.CONTROLS if found.get(net) == "met3"} == set(carray7d.CONTROLS)


def test_one_unit_cell_at_every_site(built):
    layout, drawing = built
    g = drawing.plan.grid
    capm = region(layout, drawing.cell, "capm")
    assert capm.count() == 121
    centres = {(box.center().x, box.center().y) for box in (polygon.bbox() for polygon in capm.each())}
    assert centres == {(i * g.pitch_x + g.capm.center().x, j * g.pitch_y + g.capm.center().y)
                       for i, j in place.sites()}


def test_schematics_are_those_the_generator_writes():
    spec = importlib.util.spec_from_file_location("carray7d_spice", ROOT / "cells" / "carray7d_spice.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    for size, side in module.SIDES.items():
        plan = route.route_driven(place.placement(), side)
        written = (ROOT / "cells" / f"carray7d_{size}.spice").read_text()
        assert written == module.text(size, side, carray7d.buffer_sizes(plan))


# extracted over hand coupling of a control line to top; Magic's fringe over the gaps is the larger
COUPLING_BAND = (0.8, 1.45)


def hand_coupling(plan, net):
    from shimtile import hand

    def boxes(found):
        return [(b.left / 1000, b.bottom / 1000, b.right / 1000, b.top / 1000) for b in found]

    g = plan.grid
    mesh = [s.box for s in plan.shapes if s.layer == "met4" and s.net == route.TOP]
    mesh += [plan.site_box(site, g.cover) for site, unit in plan.units.items() if unit.capm == route.TOP]
    shields = [plan.site_box(site, g.plate) for site in place.sites()]
    lines = [s.box for s in plan.shapes if s.layer == "met2" and s.net == net]
    return hand.line_coupling(boxes(lines), boxes(mesh), boxes(shields), hand.magic_coefficients())


@pytest.mark.parametrize("side", [3.5, 4.3])
def test_control_line_coupling_to_top_against_hand_figure(side):
    from shimtile import hand
    name = carray7d.name_for(side)
    netlist = ROOT / "build" / "extracted" / f"{name}.spice"
    plan = route.route_driven(place.placement(), side)
    for net in carray7d.CONTROLS:
        extracted = hand.capacitance_between(netlist, net, route.TOP, name) * 1e18
        figure = hand_coupling(plan, net)
        assert COUPLING_BAND[0] <= extracted / figure <= COUPLING_BAND[1], (net, extracted, figure)
    assert COUPLING_BAND[1] / COUPLING_BAND[0] < 2


def test_with_the_switch_the_cell_has_the_ports_of_cdac7():
    from shimtile import build
    layout = new_layout()
    drawing = carray7d.draw(layout, 3.5, "dac", switch=build.sized())
    found = {}
    for name in tech.ROUTING:
        for shape in drawing.cell.shapes(layout.layer(*tech.layer(name, "pin"))).each():
            found.setdefault(name, 0)
        for shape in drawing.cell.shapes(layout.layer(*tech.layer(name, "label"))).each():
            found[shape.text.string] = name
    assert set(carray7d.BLOCK_PORTS) <= set(found)
    assert found["top"] == "met4"
    # top leaves its cover by via4 and crosses the dummy ring on met5
    assert region(layout, drawing.cell, "via4").count() == 2
    spec = importlib.util.spec_from_file_location("carray7d_spice", ROOT / "cells" / "carray7d_spice.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    text = module.text("3p5", 3.5, drawing.sizes, build.sized(), "dac")
    assert ".subckt dac vin top sample d6 d5 d4 d3 d2 d1 d0 vref vdd vss" in text
    assert "xns top ng vin vss sky130_fd_pr__nfet_01v8_lvt" in text
