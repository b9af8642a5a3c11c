from collections import Counter

# functional units of each group; b0 is the split LSB, both series pairs count two units
UNITS = {"b6": 32, "b5": 16, "b4": 8, "b3": 4, "b2": 2, "b1": 1, "b0": 2, "termination": 2}
DUMMIES = ("fill", "ring")
CENTRE = "b1"

# half the side of the core, so the core is 9 x 9 and the ring makes it 11 x 11
CORE = 4
RING = CORE + 1


class PlacementError(ValueError):
    """A placement that breaks the common centroid, naming the group at fault."""

    def __init__(self, group, message):
        self.group = group
        super().__init__(f"{group}: {message}" if group else message)


def sites():
    """Every site of the array, row by row from the bottom left."""
    return [(i, j) for j in range(-RING, RING + 1) for i in range(-RING, RING + 1)]


def is_ring(site):
    return max(abs(site[0]), abs(site[1])) == RING


def _column_zero(j):
    # the split LSB beside bit 1 keeps its middle node short, and the termination's lower unit
    # reaches vss through the fill dummy below it
    return {0: "b1", 1: "b0", 2: "b2", 3: "termination", 4: "fill"}[abs(j)]


def _group(i, j):
    if is_ring((i, j)):
        return "ring"
    if i == 0:
        return _column_zero(j)
    # clipped core corners
    if abs(i) + abs(j) >= 2 * CORE - 1:
        return "fill"
    if (i + j) % 2 == 0:
        return "b6"
    if abs(i) == 2 and abs(j) == 1:
        return "b3"
    if abs(j) == 2 and abs(i) in (1, 3):
        return "b4"
    return "b5"


def placement():
    """The array's groups by site (i, j), site (0, 0) on the centre.

    The MSB takes every site of even i + j off column 0, so it is spread as a
    checkerboard; bits 5 to 3 share the other sites in point-symmetric pairs.
    """
    placed = {(i, j): _group(i, j) for i, j in sites()}
    check(placed)
    return placed


def check(placed):
    """Refuses a placement that breaks the array's counts, centre or point symmetry."""
    expected = set(sites())
    missing = sorted(expected - set(placed))
    if missing:
        raise PlacementError(None, f"site {missing[0]} is empty")
    extra = sorted(set(placed) - expected)
    if extra:
        raise PlacementError(placed[extra[0]], f"site {extra[0]} is outside the {2 * RING + 1} x {2 * RING + 1} array")

    for site in sites():
        group = placed[site]
        if group not in UNITS and group not in DUMMIES:
            raise PlacementError(group, f"site {site} holds no known group")
        if (group == "ring") != is_ring(site):
            raise PlacementError(group, f"site {site} is {'on' if is_ring(site) else 'off'} the dummy ring")

    counts = Counter(placed.values())
    for group, units in UNITS.items():
        if counts[group] != units:
            raise PlacementError(group, f"{counts[group]} units placed, {units} wanted")

    if placed[(0, 0)] != CENTRE:
        raise PlacementError(CENTRE, f"bit 1 is not on the centre site, which holds {placed[(0, 0)]}")

    for i, j in sites():
        group = placed[(i, j)]
        if placed[(-i, -j)] != group:
            raise PlacementError(group, f"site {(i, j)} holds {group} and its mirror {(-i, -j)} holds {placed[(-i, -j)]}")


def centroid(placed, group):
    """Mean site of a group, in pitches from the centre."""
    members = [site for site in sites() if placed[site] == group]
    if not members:
        raise PlacementError(group, "has no units")
    return (sum(i for i, _ in members) / len(members), sum(j for _, j in members) / len(members))


def table(placed):
    """The placement as rows of short names, top row first."""
    short = {"termination": "t", "fill": "f", "ring": "r"}
    rows = []
    for j in range(RING, -RING - 1, -1):
        rows.append(" ".join(f"{short.get(placed[(i, j)], placed[(i, j)]):>2}" for i in range(-RING, RING + 1)))
    return "\n".join(rows)
