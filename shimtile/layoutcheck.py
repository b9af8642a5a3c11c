"""Centroid, dummy ring, guard ring and area figures of a capacitor array's GDS."""

import argparse
import math
import re
import sys
from dataclasses import dataclass, field
from pathlib import Path

import klayout.db as db

from shimtile import tech

GDS_HEADER = b"\x00\x06\x00\x02"
BIT = re.compile(r"b([1-6])")

# conductors in the order they stack, with the cut between each pair
STACK = [("tap", "licon", "li1"), ("li1", "mcon", "met1"), ("met1", "via", "met2"),
         ("met2", "via2", "met3")]

USAGE = """\
Prints one "name = number" line for each figure:

  cap_area_ratio     capm area, dummies included, over the cell's bounding box
  centroid_error_um  largest distance of a group's centroid from the array centre
  dummy_ring         1 when every functional unit is surrounded by plates and
                     the outermost plate of every row and column is a dummy
  guard_ring         1 when a closed p+ tap ring on vss encloses every capm

followed by comment lines that start with "#": "# worst_group: NAME" (bit1 to
bit6, lsb, or none) and one line for each group with its units and error.
Groups come from the nets of each capm plate and of the met3 under it: both
on vss is a dummy, capm on top with met3 on bK is bit K, and every other unit
is in lsb (the split LSB with its termination). Nets are named by the text
labels of the checked cell itself on li1 to met4 (datatypes 20, 5 and 16).

Every readable GDS gets every figure. With no functional unit the centroid
error is inf and dummy_ring is 0. The exit status is 2, with no figures, for
a file that is missing, unreadable or not a GDS, for an unknown --cell, and
for a GDS with no top cell or, without --cell, several. With --netlist the
cell is the first subcircuit of that netlist, and a netlist that is missing
or holds no subcircuit is an error too.
"""


class LayoutError(Exception):
    pass


@dataclass
class Unit:
    x: float
    y: float
    group: str


@dataclass
class Figures:
    cap_area_ratio: float
    centroid_error_um: float
    dummy_ring: int
    guard_ring: int
    worst_group: str
    groups: dict = field(default_factory=dict)
    dummies: int = 0


def subcircuit(path):
    """Name of the first subcircuit of a SPICE netlist."""
    path = Path(path)
    try:
        text = path.read_text(errors="replace")
    except OSError as error:
        raise LayoutError(f"{path}: {error.strerror or error}") from None
    found = re.search(r"^\s*\.subckt\s+(\S+)", text, re.MULTILINE | re.IGNORECASE)
    if not found:
        raise LayoutError(f"{path}: no .subckt line")
    return found.group(1)


def load(path, cell_name=None):
    """The layout and the cell to check, or a LayoutError that says why not."""
    path = Path(path)
    try:
        with path.open("rb") as stream:
            head = stream.read(len(GDS_HEADER))
    except OSError as error:
        raise LayoutError(f"{path}: {error.strerror or error}") from None
    if head != GDS_HEADER:
        raise LayoutError(f"{path}: not a GDS file")

    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise LayoutError(f"{path}: unreadable GDS: {error}") from None

    if cell_name is not None:
        if not layout.has_cell(cell_name):
            raise LayoutError(f"{path}: no cell {cell_name!r}")
        return layout, layout.cell(cell_name)
    tops = layout.top_cells()
    if len(tops) != 1:
        names = ", ".join(cell.name for cell in tops) or "none"
        raise LayoutError(f"{path}: needs exactly one top cell or --cell, and has {len(tops)} ({names})")
    return layout, tops[0]


class Nets:
    """Flat connectivity of the cell with net names from the routing labels."""

    def __init__(self, layout, cell):
        self.layout, self.cell = layout, cell
        self.extractor = db.LayoutToNetlist(cell.name, layout.dbu)
        self.regions = {}
        for name in ("tap", "licon", "li1", "mcon", "met1", "via", "met2", "via2",
                     "met3", "via3", "met4", "capm"):
            self.regions[name] = self.region(name)

        # via3 lands on capm where capm is drawn and on met3 elsewhere
        via3 = self.regions.pop("via3")
        self.regions["via3.capm"] = via3 & self.regions["capm"]
        self.regions["via3.met3"] = via3 - self.regions["capm"]

        for name, region in self.regions.items():
            self.extractor.register(region, name)
            self.extractor.connect(region)
        for lower, cut, upper in STACK + [("capm", "via3.capm", "met4"), ("met3", "via3.met3", "met4")]:
            self.extractor.connect(self.regions[lower], self.regions[cut])
            self.extractor.connect(self.regions[cut], self.regions[upper])

        # only the cell's own labels name its nets, as in LVS, since a subcell's
        # labels are its pins (every unitcap carries top and bot)
        for name in tech.ROUTING:
            indexes = [layout.layer(*tech.layer(name, purpose)) for purpose in ("drawing", "label", "pin")]
            iterator = db.RecursiveShapeIterator(layout, cell, indexes)
            iterator.max_depth = 0
            texts = db.Texts(iterator)
            self.extractor.register(texts, f"{name}.text")
            self.extractor.connect(self.regions[name], texts)
        self.extractor.extract_netlist()

    def region(self, name):
        index = self.layout.layer(*tech.layer(name))
        return db.Region(self.cell.begin_shapes_rec(index)).merged()

    def name(self, layer, point):
        """Name of the net on a layer at a point, "" for an unnamed net or none."""
        net = self.extractor.probe_net(self.regions[layer], point)
        return net.name if net is not None else ""


def inside(polygon):
    """A point inside a polygon: the vertex mean of its first convex piece."""
    piece = polygon.decompose_trapezoids()[0]
    points = list(piece.each_point())
    return db.Point(round(sum(p.x for p in points) / len(points)),
                    round(sum(p.y for p in points) / len(points)))


def group_of(capm_net, met3_net):
    if capm_net == "vss" and met3_net == "vss":
        return "dummy"
    bit = BIT.fullmatch(met3_net)
    if capm_net == "top" and bit:
        return f"bit{bit.group(1)}"
    return "lsb"


def units(nets):
    found = []
    dbu = nets.layout.dbu
    for polygon in nets.regions["capm"].each():
        point = inside(polygon)
        centre = polygon.bbox().center()
        group = group_of(nets.name("capm", point), nets.name("met3", point))
        found.append(Unit(centre.x * dbu, centre.y * dbu, group))
    return found


def centroids(found, box):
    """Each functional group's (units, distance from the array centre) in um."""
    centre_x, centre_y = box.center().x, box.center().y
    groups = {}
    for unit in found:
        if unit.group != "dummy":
            groups.setdefault(unit.group, []).append(unit)
    errors = {}
    for name, members in sorted(groups.items()):
        x = sum(unit.x for unit in members) / len(members)
        y = sum(unit.y for unit in members) / len(members)
        # rounded so that equal errors tie exactly and the first group is named
        errors[name] = (len(members), round(math.hypot(x - centre_x, y - centre_y), 9))
    return errors


def lattice(values, tolerance):
    """Lattice index of each coordinate: clustered, then stepped in pitches."""
    ordered = sorted(set(values))
    clusters = [[ordered[0]]]
    for value in ordered[1:]:
        if value - clusters[-1][0] > tolerance:
            clusters.append([])
        clusters[-1].append(value)
    centres = [sum(cluster) / len(cluster) for cluster in clusters]
    gaps = [b - a for a, b in zip(centres, centres[1:])]
    pitch = min(gaps, default=1.0)

    # a gap of several pitches is an empty row or column
    index, at = {}, 0
    for position, cluster in enumerate(clusters):
        if position:
            at += round(gaps[position - 1] / pitch)
        for value in cluster:
            index[value] = at
    return index


def dummy_ring(found, tolerance):
    if not any(unit.group != "dummy" for unit in found):
        return 0
    columns = lattice([unit.x for unit in found], tolerance)
    rows = lattice([unit.y for unit in found], tolerance)
    sites = {}
    for unit in found:
        sites[(columns[unit.x], rows[unit.y])] = unit.group

    for (column, row), group in sites.items():
        if group == "dummy":
            continue
        for step in ((1, 0), (-1, 0), (0, 1), (0, -1)):
            if (column + step[0], row + step[1]) not in sites:
                return 0

    lines = {}
    for column, row in sites:
        lines.setdefault(("row", row), []).append(column)
        lines.setdefault(("column", column), []).append(row)
    for (kind, at), along in lines.items():
        for end in (min(along), max(along)):
            site = (end, at) if kind == "row" else (at, end)
            if sites[site] != "dummy":
                return 0
    return 1


def guard_ring(nets):
    capm = nets.regions["capm"]
    if capm.is_empty():
        return 0
    ptap = (nets.regions["tap"] & nets.region("psdm")).merged()
    for polygon in ptap.each():
        if polygon.holes() == 0 or nets.name("tap", inside(polygon)) != "vss":
            continue
        for hole in range(polygon.holes()):
            opening = db.Region(db.Polygon(list(polygon.each_point_hole(hole))))
            if (capm - opening).is_empty():
                return 1
    return 0


def check(layout, cell):
    nets = Nets(layout, cell)
    capm = nets.regions["capm"]
    box = cell.bbox()
    area_ratio = capm.area() / box.area() if not box.empty() and box.area() else 0.0

    found = units(nets)
    groups = centroids(found, capm.bbox().to_dtype(layout.dbu))
    if groups:
        worst = max(groups, key=lambda name: groups[name][1])
        error = groups[worst][1]
    else:
        worst, error = "none", math.inf

    # plates of one row or column lie within half the least plate width
    widths = [min(polygon.bbox().width(), polygon.bbox().height()) for polygon in capm.each()]
    tolerance = min(widths, default=0) * layout.dbu / 2
    dummies = sum(unit.group == "dummy" for unit in found)
    return Figures(area_ratio, error, dummy_ring(found, tolerance), guard_ring(nets), worst, groups, dummies)


def report(figures):
    lines = [f"cap_area_ratio = {figures.cap_area_ratio:.6f}",
             f"centroid_error_um = {figures.centroid_error_um:.6f}",
             f"dummy_ring = {figures.dummy_ring}",
             f"guard_ring = {figures.guard_ring}",
             f"# worst_group: {figures.worst_group}"]
    for name, (count, error) in figures.groups.items():
        lines.append(f"# {name}: units {count}, off centre {error:.6f} um")
    lines.append(f"# dummy: units {figures.dummies}")
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m shimtile.layoutcheck",
                                     description="Layout figures of a capacitor array's GDS.",
                                     epilog=USAGE, formatter_class=argparse.RawDescriptionHelpFormatter)
    parser.add_argument("gds")
    parser.add_argument("--cell", help="cell to check, by default the only top cell")
    parser.add_argument("--netlist", help="extracted netlist whose first subcircuit names the cell to check")
    args = parser.parse_args(argv)
    try:
        cell_name = subcircuit(args.netlist) if args.netlist else args.cell
        if args.netlist and args.cell and args.cell != cell_name:
            raise LayoutError(f"{args.netlist} holds {cell_name}, not the cell {args.cell}")
        layout, cell = load(args.gds, cell_name)
    except LayoutError as error:
        print(f"layoutcheck: {error}", file=sys.stderr)
        return 2
    print(report(check(layout, cell)))
    return 0


if __name__ == "__main__":
    sys.exit(main())
