import klayout.db as db
import pytest

from shimtile import place, route
from shimtile.draw import RuleError
from shimtile.route import RouteError


def region(plan, layer, nets):
    return db.Region([shape.box for shape in plan.shapes if shape.layer == layer and shape.net in nets]).merged()


def plates(plan):
    return db.Region([plan.site_box(site, plan.grid.plate) for site in plan.units]).merged()


@pytest.fixture(scope="module", params=[4.3, 2.5])
def plan(request):
    return route.route(place.placement(), request.param)


def test_pitch_is_one_for_every_site(plan):
    g = plan.grid
    space = 1200
    assert g.pitch_x == g.w + 2 * 140 + space
    assert g.pitch_y == g.w + 140 + 405 + space
    # magic's capm.11: capm keeps 1.34 um from every other plate
    assert g.pitch_x - g.capm.width() - (g.capm.left - g.plate.left) >= 1340
    assert g.pitch_y - g.capm.height() - (g.capm.bottom - g.plate.bottom) >= 1340


def test_every_plate_drops_to_its_own_track(plan):
    g = plan.grid
    vias = region(plan, "via2", set(route.BITS) | {route.MID_T})
    for site, unit in plan.units.items():
        landing = plan.site_box(site, db.Box(g.plate.left, g.plate.bottom, g.plate.right, g.capm.bottom))
        found = vias & db.Region(landing)
        assert found.count() == (1 if unit.drop else 0), site
        if unit.drop:
            track = region(plan, "met2", {unit.plate})
            assert (found - track).is_empty()
            assert (found - region(plan, "met2", set(route.BITS) - {unit.plate})).count() == 1


def test_tracks_run_under_plates_above_the_buses(plan):
    bus_top = -place.RING * plan.grid.pitch_y + plan.grid.plate.top
    above = db.Region(db.Box(-10 ** 7, bus_top, 10 ** 7, 10 ** 7))
    columns = db.Region()
    for i in range(-place.RING, place.RING + 1):
        box = plan.site_box((i, 0), plan.grid.plate)
        columns.insert(db.Box(box.left, bus_top, box.right, 10 ** 7))
    tracks = region(plan, "met2", set(route.BITS) | {route.MID_T}) & above
    assert not tracks.is_empty()
    assert (tracks - columns).is_empty()


def test_no_top_wire_over_a_bottom_wire_in_a_gap(plan):
    top = region(plan, "met4", {route.TOP})
    for site, unit in plan.units.items():
        if unit.capm == route.TOP:
            top.insert(plan.site_box(site, plan.grid.cover))
    bottom = region(plan, "met2", set(route.BITS) | {route.MID_T})
    assert (top & bottom - plates(plan)).is_empty()


def test_one_port_per_bit_on_the_bottom_edge(plan):
    assert set(plan.ports) == set(route.BITS)
    xs = [plan.ports[net].center().x for net in route.BITS]
    assert xs == sorted(xs)
    for box in plan.ports.values():
        assert box.bottom == plan.edge
    assert plan.edge < -place.RING * plan.grid.pitch_y + plan.grid.plate.bottom


def test_split_middle_node_is_short(plan):
    # the path from the upper unit's tab to the lower unit's arm, beside bit 1
    path = [shape.box for shape in plan.shapes if shape.layer == "met4" and shape.net == route.MID]
    assert max(box.height() for box in path) < 2 * plan.grid.pitch_y
    assert db.Region(path).merged().bbox().width() < plan.grid.pitch_x


def test_swapped_units_still_route():
    placed = place.placement()
    placed[(0, 2)], placed[(1, 3)] = placed[(1, 3)], placed[(0, 2)]
    for w in (4.3, 2.5):
        plan = route.route(placed, w)
        assert plan.units[(1, 3)].plate == "b2"


def test_too_small_a_pitch_names_the_net():
    with pytest.raises(RouteError) as error:
        route.route(place.placement(), 1.0)
    assert error.value.net in route.BITS
    assert "met2 tracks" in str(error.value)


def swapped(pairs):
    placed = place.placement()
    for one, other in pairs:
        placed[one], placed[other] = placed[other], placed[one]
    place.check(placed)
    return placed


@pytest.mark.parametrize("pairs,net", [
    ([((0, 1), (1, 0)), ((0, -1), (-1, 0))], route.MID),
    ([((0, 3), (1, 3)), ((0, -3), (-1, -3))], route.MID_T),
    ([((-1, 0), (-4, -4)), ((1, 0), (4, 4))], route.TOP),
])
def test_unroutable_net_is_named(pairs, net):
    with pytest.raises(RouteError) as error:
        route.route(swapped(pairs), 4.3)
    assert error.value.net == net


@pytest.mark.parametrize("w", [0.995, 4.3025, float("nan")])
def test_bad_unit_sizes(w):
    with pytest.raises(RuleError):
        route.grid(w)
