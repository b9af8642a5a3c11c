"""Centroid, dummy ring, guard ring and area figures of a capacitor array's GDS."""

import argparse
import math
import re
import sys
from collections import Counter
from dataclasses import dataclass, field
from pathlib import Path

import klayout.db as db

from shimtile import tech

GDS_HEADER = b"\x00\x06\x00\x02"
BIT = re.compile(r"b([1-6])")
CONTROL = re.compile(r"c([1-6])")

# units in each group of a 7-bit array; the split LSB and the termination
# make up the group lsb of the centroid figure
COUNTS = {f"bit{bit}": 2 ** (bit - 1) for bit in range(1, 7)}
SERIES = {"split_lsb": 2, "termination": 2}

# conductors in the order they stack, with the cut between each pair
STACK = [("tap", "licon", "li1"), ("li1", "mcon", "met1"), ("met1", "via", "met2"),
         ("met2", "via2", "met3")]

USAGE = """\
Prints one "name = number" line for each figure:

  cap_area_ratio     capm area, dummies included, over the cell's bounding box
  centroid_error_um  largest distance of a group's centroid from the array
                     centre, or inf when a group is missing or malformed
  dummy_ring         1 when every functional unit has a plate beside it on
                     each of its four sides, so that every row and column of
                     plates ends in a dummy
  guard_ring         1 when a closed p+ tap ring on vss encloses every capm

followed by information lines that start with "#" and hold no " = ", so no
row can read them: "# worst_group: NAME" (the group that sets the centroid
figure, or none), "# problem: ..." for each missing or malformed group, and
one line for each group with its units and its distance from the centre, to
which the lines of the split LSB and the termination add their offsets.

Groups come from the nets of each capm plate and of the met3 under it: both
on vss is a dummy, and capm on top with met3 on bK is bit K, which must have
2^(K-1) units. The split LSB is a unit with met3 on b0 whose capm is an
unlabelled node, with the unit that has capm on top and met3 on that node.
The termination is a unit with capm on vss and met3 on an unlabelled node,
with the unit that has capm on top and met3 on that node. Each must have 2
units, and together they are the group lsb of the centroid figure, while
their own lines (split_lsb, termination) are for information only. Any other
unit joins no group. A missing bit, a wrong count or a unit in no group is a
problem, and the centroid figure is then inf. Nets are named by the text
labels of the checked cell itself on li1 to met4 (datatypes 20, 5 and 16).

An array with transistors under its capm plates, where each unit carries its
own inverter, is grouped by gate net instead. A unit's driver gate is the
gate net of the transistors (diff crossed by poly, under nsdm, or under psdm
in nwell) that have a source or drain on its met3. Capm on top with the gate
on cK is bit K, and capm on vss with the gate on vref, or with met3 on vss
too, a dummy. The split LSB
is a unit gated by c0 whose capm is an unlabelled node, with the unit that
has capm on top and met3 on that node, and the termination is the same with
a unit gated by vref. A plate with no driver, with drivers of two gate nets
or with its gate on an unlabelled net joins no group.

Every readable GDS gets every figure. With no unit in any group the centroid
error is inf and the worst group none, and with no functional unit dummy_ring
is 0. The exit status is 2, with no figures, for a file that is missing,
unreadable or not a GDS, for an unknown --cell, and for a GDS with no top
cell or, without --cell, several. With --netlist the cell is the first
subcircuit of that netlist, and a netlist that is missing or holds no
subcircuit is an error too.
"""


class LayoutError(Exception):
    pass


@dataclass
class Unit:
    x: float
    y: float
    group: str
    capm: str = ""
    met3: str = ""
    # gate nets of the plate's drivers, None where plates set the group
    gates: tuple = None


@dataclass
class Figures:
    cap_area_ratio: float
    centroid_error_um: float
    dummy_ring: int
    guard_ring: int
    worst_group: str
    groups: dict = field(default_factory=dict)
    dummies: int = 0
    series: dict = field(default_factory=dict)
    problems: list = field(default_factory=list)
    unassigned: int = 0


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

        # transistors, n+ under nsdm and p+ under psdm in nwell
        diff, poly = self.region("diff"), self.region("poly")
        ndiff = diff & self.region("nsdm")
        pdiff = diff & self.region("psdm") & self.region("nwell")
        self.regions["poly"] = poly
        self.regions["nsd"] = ndiff - poly
        self.regions["psd"] = pdiff - poly
        gates = {"NMOS": ndiff & poly, "PMOS": pdiff & poly}
        self.gates = gates["NMOS"] + gates["PMOS"]

        for name, region in self.regions.items():
            self.extractor.register(region, name)
            self.extractor.connect(region)
        for lower, cut, upper in STACK + [("capm", "via3.capm", "met4"), ("met3", "via3.met3", "met4")]:
            self.extractor.connect(self.regions[lower], self.regions[cut])
            self.extractor.connect(self.regions[cut], self.regions[upper])
        for conductor in ("poly", "nsd", "psd"):
            self.extractor.connect(self.regions[conductor], self.regions["licon"])
        for kind, gate in gates.items():
            self.extractor.register(gate, f"{kind}.gate")
            self.extractor.extract_devices(db.DeviceExtractorMOS3Transistor(kind),
                                           {"SD": self.regions[f"{kind[0].lower()}sd"], "G": gate, "P": poly})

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

        # gate nets of the transistors on each source or drain net
        self.drivers = {}
        for device in self.extractor.netlist().circuit_by_name(cell.name).each_device():
            gate = device.net_for_terminal("G")
            for terminal in ("S", "D"):
                net = device.net_for_terminal(terminal)
                self.drivers.setdefault(net.expanded_name(), set()).add(gate.expanded_name())

    def region(self, name):
        index = self.layout.layer(*tech.layer(name))
        return db.Region(self.cell.begin_shapes_rec(index)).merged()

    def name(self, layer, point):
        """Name of the net on a layer at a point, "" for an unnamed net or none."""
        net = self.extractor.probe_net(self.regions[layer], point)
        return net.name if net is not None else ""

    def key(self, layer, point):
        """The net's name, "$N" for an unnamed net, "" where there is none."""
        net = self.extractor.probe_net(self.regions[layer], point)
        return net.expanded_name() if net is not None else ""


def inside(polygon):
    """A point inside a polygon: the vertex mean of its first convex piece."""
    piece = polygon.decompose_trapezoids()[0]
    points = list(piece.each_point())
    return db.Point(round(sum(p.x for p in points) / len(points)),
                    round(sum(p.y for p in points) / len(points)))


def unnamed(net):
    return net.startswith("$")


def group_of(capm_net, met3_net, split_nodes=(), termination_nodes=()):
    if capm_net == "vss" and met3_net == "vss":
        return "dummy"
    bit = BIT.fullmatch(met3_net)
    if capm_net == "top" and bit:
        return f"bit{bit.group(1)}"
    if (capm_net == "top" and met3_net in split_nodes) or (met3_net == "b0" and capm_net in split_nodes):
        return "split_lsb"
    if capm_net in ("top", "vss") and met3_net in termination_nodes:
        return "termination"
    return "unassigned"


def driven_group_of(capm_net, met3_net, gates, split_nodes=(), termination_nodes=()):
    # a dummy's plate may be tied to vss beside its tied-off inverter, and every nfet source is on vss
    if capm_net == "vss" and met3_net == "vss":
        return "dummy"
    if len(gates) > 1:
        return "unassigned"
    gate = gates[0] if gates else ""
    if capm_net == "vss" and gate == "vref":
        return "dummy"
    bit = CONTROL.fullmatch(gate)
    if capm_net == "top" and bit:
        return f"bit{bit.group(1)}"
    if (capm_net == "top" and met3_net in split_nodes) or (gate == "c0" and capm_net in split_nodes):
        return "split_lsb"
    if (capm_net == "top" and met3_net in termination_nodes) or (gate == "vref" and capm_net in termination_nodes):
        return "termination"
    return "unassigned"


def units(nets):
    dbu = nets.layout.dbu
    plates = []
    for polygon in nets.regions["capm"].each():
        point = inside(polygon)
        centre = polygon.bbox().center()
        plates.append((centre.x * dbu, centre.y * dbu, nets.key("capm", point), nets.key("met3", point)))

    # an array whose units carry inverters under their plates is grouped by
    # the gate net of each plate's driver, since its plates share no metal
    if not nets.gates.interacting(nets.regions["capm"]).is_empty():
        found = [Unit(x, y, "", capm, met3, tuple(sorted(nets.drivers.get(met3, ()))))
                 for x, y, capm, met3 in plates]
        split_nodes = {unit.capm for unit in found if unit.gates == ("c0",) and unnamed(unit.capm)}
        termination_nodes = {unit.capm for unit in found if unit.gates == ("vref",) and unnamed(unit.capm)}
        for unit in found:
            unit.group = driven_group_of(unit.capm, unit.met3, unit.gates, split_nodes, termination_nodes)
        return found

    # middle nodes of the series units carry no label
    split_nodes = {capm for _, _, capm, met3 in plates if met3 == "b0" and unnamed(capm)}
    termination_nodes = {met3 for _, _, capm, met3 in plates if capm == "vss" and unnamed(met3)}
    return [Unit(x, y, group_of(capm, met3, split_nodes, termination_nodes), capm, met3)
            for x, y, capm, met3 in plates]


def centroids(found, box, fold=True):
    """Each functional group's (units, distance, dx, dy) from the array centre, in um.

    fold puts the split LSB and the termination into one group, lsb.
    """
    centre_x, centre_y = box.center().x, box.center().y
    groups = {}
    for unit in found:
        if unit.group in ("dummy", "unassigned"):
            continue
        name = "lsb" if fold and unit.group in SERIES else unit.group
        groups.setdefault(name, []).append(unit)
    errors = {}
    for name, members in sorted(groups.items()):
        dx = sum(unit.x for unit in members) / len(members) - centre_x
        dy = sum(unit.y for unit in members) / len(members) - centre_y
        # rounded so that equal errors tie exactly and the first group is named
        errors[name] = (len(members), round(math.hypot(dx, dy), 9), round(dx, 9), round(dy, 9))
    return errors


def count_of(count):
    return f"{count} unit" if count == 1 else f"{count} units"


def describe(net):
    if not net:
        return "no net"
    return "an unlabelled net" if unnamed(net) else net


def connections(unit):
    """A unit's nets, for a problem line."""
    plates = f"capm on {describe(unit.capm)}"
    if unit.gates is None:
        return f"{plates}, met3 on {describe(unit.met3)}"
    if not unit.gates:
        return f"{plates}, met3 on {describe(unit.met3)}, no driver gate"
    if len(unit.gates) == 1:
        return f"{plates}, driver gate on {describe(unit.gates[0])}"
    return f"{plates}, driver gates on " + " and ".join(describe(gate) for gate in unit.gates)


def problems(found):
    """(group, words) for each missing or malformed group, bits first."""
    counts = Counter(unit.group for unit in found)
    found_problems = []
    for name, wanted in {**COUNTS, **SERIES}.items():
        if counts[name] == 0:
            found_problems.append((name, f"{name} has no units"))
        elif counts[name] != wanted:
            found_problems.append((name, f"{name} has {count_of(counts[name])}, not {wanted}"))

    strays = Counter((describe(unit.capm), connections(unit)) for unit in found if unit.group == "unassigned")
    for (_, words), count in sorted(strays.items()):
        found_problems.append(("unassigned", f"{count_of(count)} in no group ({words})"))
    return found_problems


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
    return 1


def guard_ring(nets):
    capm = nets.regions["capm"]
    if capm.is_empty():
        return 0
    ptap = (nets.regions["tap"] & nets.region("psdm")).merged()
    for polygon in ptap.each():
        if nets.name("tap", inside(polygon)) != "vss":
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
    centre = capm.bbox().to_dtype(layout.dbu)
    groups = centroids(found, centre)
    series = {name: value for name, value in centroids(found, centre, fold=False).items() if name in SERIES}
    wrong = problems(found)
    if not groups:
        worst, error = "none", math.inf
    elif wrong:
        worst, error = wrong[0][0], math.inf
    else:
        worst = max(groups, key=lambda name: groups[name][1])
        error = groups[worst][1]

    # plates of one row or column lie within half the least plate width
    widths = [min(polygon.bbox().width(), polygon.bbox().height()) for polygon in capm.each()]
    tolerance = min(widths, default=0) * layout.dbu / 2
    dummies = sum(unit.group == "dummy" for unit in found)
    unassigned = sum(unit.group == "unassigned" for unit in found)
    return Figures(area_ratio, error, dummy_ring(found, tolerance), guard_ring(nets), worst,
                   {name: value[:2] for name, value in groups.items()}, dummies,
                   series, [words for _, words in wrong], unassigned)


def report(figures):
    lines = [f"cap_area_ratio = {figures.cap_area_ratio:.6f}",
             f"centroid_error_um = {figures.centroid_error_um:.6f}",
             f"dummy_ring = {figures.dummy_ring}",
             f"guard_ring = {figures.guard_ring}",
             f"# worst_group: {figures.worst_group}"]
    lines += [f"# problem: {words}" for words in figures.problems]
    for name, (count, error) in figures.groups.items():
        lines.append(f"# {name}: units {count}, off centre {error:.6f} um")
    for name, (count, error, dx, dy) in figures.series.items():
        lines.append(f"# {name}: units {count}, off centre {error:.6f} um, dx {dx:.6f} um, dy {dy:.6f} um")
    if figures.unassigned:
        lines.append(f"# unassigned: units {figures.unassigned}")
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
