from dataclasses import dataclass, field

import klayout.db as db

from shimtile import place, tech
from shimtile.cells import unitinv
from shimtile.cells.site import ARM_CLEARANCE, Grid, grid, snap  # noqa: F401
from shimtile.draw import rule_dbu as r

BITS = ("b6", "b5", "b4", "b3", "b2", "b1", "b0")
TOP, VSS, MID, MID_T = "top", "vss", "mid", "mid_t"


class RouteError(ValueError):
    """A net that the router cannot connect; no partial layout is drawn."""

    def __init__(self, net, message):
        self.net = net
        super().__init__(f"{net}: {message}")


@dataclass(frozen=True)
class Unit:
    """Nets of one site: capm (the device's c0) and its met3 plate (c1)."""

    group: str
    capm: str
    plate: str
    linked: bool = True
    tie: bool = False
    drop: bool = False

    @property
    def tab(self):
        """Net of the met4 tab over the plate's landing."""
        return self.capm if self.linked else self.plate


@dataclass
class Shape:
    layer: str
    box: db.Box
    net: str


@dataclass
class Plan:
    grid: Grid
    units: dict
    shapes: list = field(default_factory=list)
    tracks: dict = field(default_factory=dict)
    ports: dict = field(default_factory=dict)
    top: db.Box = None
    edge: int = 0

    def add(self, layer, net, x1, y1, x2, y2):
        self.shapes.append(Shape(layer, db.Box(x1, y1, x2, y2), net))

    def site_box(self, site, box):
        x, y = self.grid.origin(site)
        return box.moved(x, y)


def _pair(placed, group):
    """The two sites of a series pair, upper first, both in column 0."""
    upper, lower = sorted((site for site in placed if placed[site] == group), key=lambda site: -site[1])
    return upper, lower


def units(placed):
    """Every site's nets, as capm | plate.

    The split LSB is top | mid above and mid | b0 below, so its middle node is a met4 path. The
    termination is top | mid_t and vss | mid_t, so its middle node is two plates on one track.
    """
    found = {}
    for site, group in placed.items():
        if group in place.DUMMIES:
            found[site] = Unit(group, VSS, VSS, tie=True)
        elif group in BITS and group != "b0":
            found[site] = Unit(group, TOP, group, drop=True)

    upper, lower = _pair(placed, "b0")
    if upper[0] != 0 or lower[0] != 0:
        raise RouteError(MID, f"the split LSB at {upper} and {lower} is not in column 0, so its middle node has no path")
    found[upper] = Unit("b0", TOP, MID, linked=False, tie=True)
    found[lower] = Unit("b0", MID, "b0", drop=True)

    upper, lower = _pair(placed, "termination")
    if upper[0] != lower[0]:
        raise RouteError(MID_T, f"the termination at {upper} and {lower} has its plates in two columns")
    found[upper] = Unit("termination", TOP, MID_T, drop=True)
    found[lower] = Unit("termination", VSS, MID_T, drop=True)
    return found


def _tracks(plan, column):
    """One met2 track for each net with a plate in the column, by interval colouring of the rows.

    A bit's track runs down to the buses, a middle node's only between its own plates.
    """
    g = plan.grid
    rows = {}
    for site, unit in plan.units.items():
        if site[0] == column and unit.drop:
            rows.setdefault(unit.plate, []).append(site[1])
    spans = {net: (-place.RING - 1 if net in BITS else min(found), max(found)) for net, found in rows.items()}

    order = sorted(net for net in spans if net not in BITS) + [net for net in BITS if net in spans]
    lanes = {}
    for net in order:
        low, high = spans[net]
        lane = 0
        while any(lanes[other] == lane and low <= spans[other][1] and spans[other][0] <= high for other in lanes):
            lane += 1
        if lane >= g.capacity:
            raise RouteError(net, f"column {column} needs more than the {g.capacity} met2 tracks "
                             f"that fit under a {tech.DBU_UM * g.w:g} um plate")
        lanes[net] = lane

    # spread the tracks over the plate to keep their coupling low
    used = max(lanes.values(), default=-1) + 1
    first, last = g.tracks
    step = g.track_step if used < 2 else max(g.track_step, snap((last - first) // (used - 1)))
    for net, lane in lanes.items():
        plan.tracks[(column, net)] = column * g.pitch_x + first + lane * step


def _via2(plan, site, net, x):
    """A drop from the plate's landing to the track at x; returns the top and bottom of its met2 pad."""
    g = plan.grid
    _, y0 = g.origin(site)
    half, pad = r("via2.1a") // 2, r("via2.1a") // 2 + r("via2.4")
    # the drops share the row of the landing that holds the ties
    top = y0 + g.tie.top
    plan.add("via2", net, x - half, top - r("via2.1a"), x + half, top)
    plan.add("met2", net, x - pad, top - r("via2.1a") - r("via2.5"), x + pad, top + r("via2.5"))
    return top + r("via2.5"), top - r("via2.1a") - r("via2.5")


def _via1(plan, net, x, y, width=None):
    """A via from met2 down to met1 centred on (x, y), with its met2 pad."""
    half = r("via.1a") // 2
    plan.add("via", net, x - half, y - half, x + half, y + half)
    pad_x = max(half + r("m2.4"), (width or 0) // 2)
    pad_y = half + r("m2.5")
    plan.add("met2", net, x - pad_x, y - pad_y, x + pad_x, y + pad_y)


def default_gaps():
    """The column gaps right of columns -4 to 2, bit order from the left, one port to a gap."""
    return {net: (index - place.CORE, 0) for index, net in enumerate(BITS)}


def _bottom_plates(plan, gaps):
    """Via2 drops, met2 tracks, one met1 bus for each bit under the bottom ring row, and the port stubs.

    gaps gives each bit's port as the column whose right gap holds it and a shift in dbu from the gap's centre.
    """
    g = plan.grid
    for column in range(-place.RING, place.RING + 1):
        _tracks(plan, column)

    bus_width = r("via.1a") + 2 * r("via.5a")
    bus_pitch = bus_width + r("m1.2")
    bus_top = -place.RING * g.pitch_y + g.plate.top
    buses = {net: bus_top - index * bus_pitch - bus_width // 2 for index, net in enumerate(BITS)}
    plan.edge = min(bus_top - len(BITS) * bus_pitch, -place.RING * g.pitch_y + g.plate.bottom - r("m1.2"))

    ends = {net: [] for net in BITS}
    for (column, net), x in sorted(plan.tracks.items()):
        tops, bottoms = [], []
        for site, unit in plan.units.items():
            if site[0] == column and unit.drop and unit.plate == net:
                top, bottom = _via2(plan, site, net, x)
                tops.append(top)
                bottoms.append(bottom)
        if net in BITS:
            _via1(plan, net, x, buses[net])
            bottom = buses[net] - r("via.1a") // 2 - r("m2.5")
            ends[net].append(x)
        else:
            bottom = min(bottoms)
        half = r("m2.1") // 2
        plan.add("met2", net, x - half, bottom, x + half, max(tops))

    # ports in column gaps
    stub = r("via.1a") + 2 * r("m2.4")
    gap_centre = g.plate.right + (g.pitch_x - g.plate.width()) // 2
    for net in BITS:
        if not ends[net]:
            raise RouteError(net, "no plate of this bit drops to a track")
        column, shift = gaps[net]
        x = column * g.pitch_x + gap_centre + shift
        _via1(plan, net, x, buses[net], stub)
        y = buses[net] + r("via.1a") // 2 + r("m2.5")
        plan.add("met2", net, x - stub // 2, plan.edge, x + stub // 2, y)
        plan.ports[net] = plan.shapes[-1].box

        reach = r("via.1a") // 2 + r("via.5a")
        low, high = min(ends[net] + [x]) - reach, max(ends[net] + [x]) + reach
        plan.add("met1", net, low, buses[net] - bus_width // 2, high, buses[net] + bus_width // 2)


def _neighbour(site, side):
    step = {"left": (-1, 0), "right": (1, 0), "up": (0, 1), "down": (0, -1)}[side]
    other = (site[0] + step[0], site[1] + step[1])
    return other if max(abs(other[0]), abs(other[1])) <= place.RING else None


def _joined(plan, lower_left, side, blocked):
    """Whether the met4 of a site and its right or upper neighbour carry one net."""
    other = _neighbour(lower_left, side)
    if other is None or (lower_left, side) in blocked:
        return False
    one, two = plan.units[lower_left], plan.units[other]
    if side == "right":
        return one.capm == two.capm
    return one.capm == two.tab


def _arms(plan, no_left, no_right, blocked):
    """Each cover's arms toward its neighbours, its tab over the landing and its tie, and the links
    across the gaps where two neighbours carry one net; sites in no_left or no_right draw no arm
    on that side, where a middle node's path runs."""
    g = plan.grid
    half = g.arm // 2
    gap = r("m4.5b")
    for site, unit in sorted(plan.units.items()):
        x0, y0 = g.origin(site)
        net = unit.capm
        ring_side = {side for side in ("left", "right", "up", "down") if _neighbour(site, side) is None}
        if "left" not in ring_side and site not in no_left:
            plan.add("met4", net, x0 + g.tips["left"], y0 + g.centre_y - half, x0 + g.cover.left, y0 + g.centre_y + half)
        if "right" not in ring_side and site not in no_right:
            plan.add("met4", net, x0 + g.cover.right, y0 + g.centre_y - half, x0 + g.tips["right"], y0 + g.centre_y + half)
        if "up" not in ring_side:
            plan.add("met4", net, x0 + g.lane[0], y0 + g.cover.top, x0 + g.lane[1], y0 + g.tips["up"])
        tab_bottom = g.plate.bottom if "down" in ring_side else g.tips["down"]
        tab_top = g.tie.top + r("m4.3")
        plan.add("met4", unit.tab, x0 + g.lane[0], y0 + tab_bottom, x0 + g.lane[1], y0 + tab_top)
        if unit.linked:
            plan.add("met4", net, x0 + g.lane[0], y0 + tab_top, x0 + g.lane[1], y0 + g.cover.bottom)
        if unit.tie:
            plan.add("via3", unit.plate, x0 + g.tie.left, y0 + g.tie.bottom, x0 + g.tie.right, y0 + g.tie.top)

        if _joined(plan, site, "right", blocked):
            plan.add("met4", net, x0 + g.tips["right"], y0 + g.centre_y - half,
                     x0 + g.tips["right"] + gap, y0 + g.centre_y + half)
        if _joined(plan, site, "up", blocked):
            plan.add("met4", net, x0 + g.lane[0], y0 + g.tips["up"], x0 + g.lane[1], y0 + g.tips["up"] + gap)


def _top_plates(plan):
    """Arms from every cover toward its four neighbours, joined where both carry one net."""
    g = plan.grid
    upper, lower = _pair({site: unit.group for site, unit in plan.units.items()}, "b0")

    # the split's middle node runs beside column 0, from the upper unit's tab to the lower unit's right arm
    between = [(0, row) for row in range(lower[1] + 1, upper[1])]
    blocked = {(site, "right") for site in between}
    segment = (g.cover.right + r("m4.5b"), g.cover.right + r("m4.5b") + r("m4.1"))
    if g.pitch_x + g.tips["left"] - segment[1] < r("m4.2"):
        raise RouteError(MID, "no room for the split middle node in the gap right of column 0")

    _arms(plan, set(), set(between), blocked)

    _tab_to_arm(plan, MID, upper, lower, segment)
    return blocked


def _tab_to_arm(plan, net, upper, lower, segment):
    """A middle node from the upper unit's tab into the gap, and down it to the lower unit's right arm."""
    g = plan.grid
    x0, y0 = g.origin(upper)
    low = y0 + g.tips["down"]
    plan.add("met4", net, x0 + g.lane[0], low, x0 + segment[1], low + g.arm)
    bottom = lower[1] * g.pitch_y + g.centre_y - g.arm // 2
    plan.add("met4", net, segment[0], bottom, segment[1], low + g.arm)


def _connected(plan, blocked):
    """Every top cover on one met4 mesh, and every vss cover joined to the dummy ring."""
    parent = {site: site for site in plan.units}

    def root(site):
        while parent[site] != site:
            parent[site] = parent[parent[site]]
            site = parent[site]
        return site

    for site in plan.units:
        for side in ("right", "up"):
            if _joined(plan, site, side, blocked):
                parent[root(site)] = root(_neighbour(site, side))

    tops = {root(site) for site, unit in plan.units.items() if unit.capm == TOP}
    if len(tops) > 1:
        raise RouteError(TOP, f"the top-plate mesh falls apart into {len(tops)} pieces")
    rings = {root(site) for site, unit in plan.units.items() if unit.group == "ring"}
    for site, unit in sorted(plan.units.items()):
        if unit.capm == VSS and root(site) not in rings:
            raise RouteError(VSS, f"the cover at {site} has no met4 path to the dummy ring")


def route(placed, w, gaps=None):
    """The bottom-plate tracks, buses and ports, and the top-plate mesh, for a placement of w um units."""
    plan = Plan(grid(w), units(placed))
    _bottom_plates(plan, gaps or default_gaps())
    blocked = _top_plates(plan)
    _connected(plan, blocked)

    # the top pin sits on the lowest top cover nearest column 0
    site = min((site for site, unit in plan.units.items() if unit.capm == TOP), key=lambda site: (site[1], abs(site[0]), site[0]))
    plan.top = plan.site_box(site, plan.grid.cover)
    return plan


# arrays whose every unit carries its own inverter

CONTROLS = {bit: "c" + bit[1:] for bit in BITS}
TIED = unitinv.TIED
TRACK_PITCH = 400


@dataclass(frozen=True)
class Driver:
    """The inverter under a site: its input (a control line or TIED) and whether its output is on the plate."""

    control: str
    output: bool = True


def driven_units(placed):
    """Every site's nets and its inverter's input.

    The split LSB is top | mid above and mid | its inverter below, so the middle node is a met4
    path left of column 0 that lands on the upper plate. The termination is top | mid_t above and
    mid_t | its inverter below, its middle node a met4 path right of column 0 from the upper tab.
    The upper unit of each pair keeps its inverter, tied off, with the output off the plate.
    """
    units, drivers = {}, {}
    for site, group in placed.items():
        if group in place.DUMMIES:
            units[site] = Unit(group, VSS, VSS, tie=True)
            drivers[site] = Driver(TIED)
        elif group in BITS and group != "b0":
            units[site] = Unit(group, TOP, f"{group}_out")
            drivers[site] = Driver(CONTROLS[group])

    upper, lower = _pair(placed, "b0")
    if upper[0] != 0 or lower[0] != 0:
        raise RouteError(MID, f"the split LSB at {upper} and {lower} is not in column 0, so its middle node has no path")
    units[upper] = Unit("b0", TOP, MID)
    drivers[upper] = Driver(TIED, output=False)
    units[lower] = Unit("b0", MID, "b0_out")
    drivers[lower] = Driver(CONTROLS["b0"])

    upper, lower = _pair(placed, "termination")
    if upper[0] != 0 or lower[0] != 0:
        raise RouteError(MID_T, f"the termination at {upper} and {lower} is not in column 0, so its middle node has no path")
    units[upper] = Unit("termination", TOP, MID_T, linked=False, tie=True)
    drivers[upper] = Driver(TIED, output=False)
    units[lower] = Unit("termination", MID_T, "termination_out")
    drivers[lower] = Driver(TIED)
    return units, drivers


@dataclass
class DrivenPlan(Plan):
    drivers: dict = field(default_factory=dict)
    lines: dict = field(default_factory=dict)
    trunks: dict = field(default_factory=dict)
    mirrored: dict = field(default_factory=dict)


def mirrored(row):
    """Rows alternate, so each vref rail and its nwell serve two rows; the lowest row has vss below it."""
    return (row + place.RING) % 2 == 1


def line_slots(g):
    """Heights in site coordinates where a control line may run: under the plate, a line pitch
    apart, and clear of the band under the top plate's arms that cross the gaps beside it."""
    low, high = unitinv.track_span(g)
    pad = r("via.1a") // 2 + r("m2.5")
    band = (g.centre_y - g.arm // 2 - ARM_CLEARANCE - pad, g.centre_y + g.arm // 2 + ARM_CLEARANCE + pad)
    slots = []
    for start, end in ((low, min(high, band[0])), (max(low, band[1]), high)):
        slots += list(range(start, end + 1, TRACK_PITCH)) if end >= start else []
    return slots


def _line_heights(g, count):
    """Heights of count control lines, spread over the slots of a site."""
    if count == 0:
        return []
    slots = line_slots(g)
    if count > len(slots):
        raise RouteError("controls", f"a row needs {count} control lines and a {g.w / 1000:g} um site holds {len(slots)}")
    if count == 1:
        return [slots[0]]
    return [slots[round(index * (len(slots) - 1) / (count - 1))] for index in range(count)]


def _control_lines(plan, trunk_x):
    """One met2 line for each bit with units in a row, from its trunk to the bit's last unit there."""
    g = plan.grid
    source_dx, _ = unitinv.columns()
    pad = r("via.1a") // 2 + r("m2.4")
    half = r("m2.1") // 2
    for row in range(-place.RING, place.RING + 1):
        members = {}
        for (i, j), driver in plan.drivers.items():
            if j == row and driver.control != TIED:
                members.setdefault(driver.control, []).append(i)
        order = [CONTROLS[bit] for bit in BITS if CONTROLS[bit] in members]
        for net, height in zip(order, _line_heights(g, len(order))):
            y = row * g.pitch_y + height
            end = max(members[net]) * g.pitch_x + source_dx + pad
            plan.lines[(row, net)] = height
            plan.add("met2", net, trunk_x[net] - r("via2.1a") // 2 - r("via2.4"), y - half, end, y + half)
            _via2_pad(plan, net, trunk_x[net], y)
            plan.trunks.setdefault(net, []).append(y)


def _via2_pad(plan, net, x, y):
    """A via2 from a met2 line up to a met3 trunk, with both pads."""
    half = r("via2.1a") // 2
    plan.add("via2", net, x - half, y - half, x + half, y + half)
    plan.add("met2", net, x - half - r("via2.4"), y - half - r("via2.5"), x + half + r("via2.4"), y + half + r("via2.5"))
    plan.add("met3", net, x - half - r("m3.4"), y - half - r("m3.4") - 30, x + half + r("m3.4"), y + half + r("m3.4") + 30)


def trunk_places(g):
    """x of each bit's met3 trunk, left of the array, the MSB's nearest, clear of the ring units' capm."""
    width = r("via2.1a") + 2 * r("m3.4")
    pitch = width + r("m3.2")
    nearest = -place.RING * g.pitch_x + g.capm.left - r("capm.11") - width // 2
    return {CONTROLS[bit]: snap(nearest - index * pitch) for index, bit in enumerate(BITS)}


def _driven_top_plates(plan):
    """The met4 mesh: every cover's arms, the split's middle node left of column 0 onto the upper
    plate's landing, and the termination's right of column 0 from the upper tab."""
    g = plan.grid
    half = g.arm // 2
    gap = r("m4.5b")
    groups = {site: unit.group for site, unit in plan.units.items()}
    split_upper, split_lower = _pair(groups, "b0")
    term_upper, term_lower = _pair(groups, "termination")

    left_between = [(0, row) for row in range(split_lower[1] + 1, split_upper[1])]
    right_between = [(0, row) for row in range(term_lower[1] + 1, term_upper[1])]
    blocked = {((-1, row), "right") for _, row in left_between} | {(site, "right") for site in right_between}
    right_segment = (g.cover.right + gap, g.cover.right + gap + r("m4.1"))
    left_segment = (g.cover.left - gap - r("m4.1"), g.cover.left - gap)
    if g.pitch_x + g.tips["left"] - right_segment[1] < r("m4.2"):
        raise RouteError(MID_T, "no room for the termination's middle node right of column 0")

    _arms(plan, set(left_between), set(right_between), blocked)

    # the split's middle node: a stub over the upper plate's landing, down to the lower unit's left arm
    x0, y0 = g.origin(split_upper)
    via_x = g.plate.left + r("via3.4") + r("via3.1") // 2 + 40
    low, high = y0 + g.tie.bottom - r("m4.3"), y0 + g.tie.top + r("m4.3")
    plan.add("via3", MID, x0 + via_x - r("via3.1") // 2, y0 + g.tie.bottom, x0 + via_x + r("via3.1") // 2, y0 + g.tie.top)
    plan.add("met4", MID, x0 + left_segment[0], low, x0 + via_x + r("via3.1") // 2 + r("m4.3"), high)
    bottom = split_lower[1] * g.pitch_y + g.centre_y - half
    plan.add("met4", MID, left_segment[0], bottom, left_segment[1], high)

    _tab_to_arm(plan, MID_T, term_upper, term_lower, right_segment)
    return blocked


def route_driven(placed, w):
    """The control lines and trunks, and the top-plate mesh, for a placement of w um unit cells."""
    units, drivers = driven_units(placed)
    plan = DrivenPlan(grid(w), units, drivers=drivers)
    plan.mirrored = {row: mirrored(row) for row in range(-place.RING, place.RING + 1)}
    _control_lines(plan, trunk_places(plan.grid))
    blocked = _driven_top_plates(plan)
    _connected(plan, blocked)

    site = min((site for site, unit in plan.units.items() if unit.capm == TOP), key=lambda site: (site[1], abs(site[0]), site[0]))
    plan.top = plan.site_box(site, plan.grid.cover)
    return plan
