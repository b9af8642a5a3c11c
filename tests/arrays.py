"""Synthetic unit-capacitor arrays, wired through met1 to met4, for layoutcheck's tests."""

import json

import klayout.db as db

from conftest import ROOT
from shimtile import tech
from shimtile.cells import guardring, unitcap
from shimtile.draw import Drawing, new_layout, to_dbu

CASES = ROOT / "tests" / "cases"

# placement code: (net of the capm plate, net of the met3 plate); None is an unlabelled node
CODES = {"d": ("vss", "vss"), "s": ("top", None), "0": (None, "b0"), "t": (None, "vss")}
CODES.update({str(bit): ("top", f"b{bit}") for bit in range(1, 7)})

# met3 nets in the order of their met2 tracks and met1 buses
BOTTOM_NETS = ["b0", "b1", "b2", "b3", "b4", "b5", "b6", "vss"]

# capm edge to capm edge between neighbouring sites
SPACE = 1.48


def case(name):
    return json.loads((CASES / name).read_text())


def extent(placed, step, half):
    """The columns and rows that sites are placed in, and the box of their units, in dbu."""
    columns = sorted({i for i, _ in placed})
    lines = sorted({j for _, j in placed})
    return columns, lines, (columns[0] * step - half, lines[0] * step - half,
                            columns[-1] * step + half, lines[-1] * step + half)


def sites(rows):
    """{(i, j): code} with the centre site at (0, 0) and the first row on top; "." is empty."""
    half_i, half_j = len(rows[0]) // 2, len(rows) // 2
    return {(i - half_i, half_j - j): code
            for j, row in enumerate(rows) for i, code in enumerate(row) if code != "."}


def pitch(w):
    return w + SPACE


def draw(path, rows, w=4.0, shifts=None, shared=(), ring="vss", name="array"):
    """Writes an array to path; shifts moves units off their site by (dx, dy) um.

    ring is "vss", "open" (no label), "cut" (tap opened once), "ntap" (n+ on vss) or None.
    """
    shifts = shifts or {}
    layout = new_layout()
    unit = unitcap.draw(layout, w, w)
    drawing = Drawing(layout, name)
    placed = sites(rows)
    step, half = to_dbu(pitch(w)), to_dbu(w) // 2
    columns, lines, (left, bottom, right, top) = extent(placed, step, half)

    def moved(site):
        dx, dy = shifts.get(site, (0, 0))
        return site[0] * step + round(dx * 1000), site[1] * step + round(dy * 1000)

    for site in placed:
        drawing.place(unit.cell, *moved(site))
    capm_lanes(drawing, {site: CODES[code][0] for site, code in placed.items()}, step, half)

    # met3 nets: via2 to a met2 track under each column, via to a met1 bus below
    def track(net):
        return round((BOTTOM_NETS.index(net) - 3.5) * 300)

    for i in columns:
        nets = {CODES[code][1] for (column, _), code in placed.items() if column == i} - {None}
        for net in nets:
            x = i * step + track(net)
            bus = bottom - 1000 - 500 * BOTTOM_NETS.index(net)
            drawing.box("met2", x - 70, bus - 100, x + 70, top)
            drawing.shapes("via").insert(db.Box(x - 75, bus - 75, x + 75, bus + 75))
    for (i, j), code in placed.items():
        net = CODES[code][1]
        if net is not None:
            x, y = i * step + track(net), j * step
            drawing.shapes("via2").insert(db.Box(x - 100, y - 100, x + 100, y + 100))
    for index, net in enumerate(BOTTOM_NETS):
        bus = bottom - 1000 - 500 * index
        drawing.box("met1", left - 500, bus - 100, right, bus + 100)
        drawing.label("met1", net, left - 400, bus)

    # one met3 plate under a pair of units
    rim = to_dbu(tech.rule("capm.3"))
    for first, second in shared:
        y = first[1] * step
        drawing.box("met3", moved(first)[0] + half, y - half - rim, moved(second)[0] - half, y + half + rim)

    if ring:
        guard(drawing, db.Box(left - 2000, bottom - 5000, right + 2000, top + 1500), ring)

    layout.write(str(path))
    return layout


def capm_lanes(drawing, capm_nets, step, half):
    """capm nets by site: met4 lanes above (top) and below (vss) each row, joined by spines."""
    columns, lines, (left, bottom, right, top) = extent(capm_nets, step, half)
    for j in lines:
        y = j * step
        drawing.box("met4", left - 1100, y + half + 300, right, y + half + 600)
        drawing.box("met4", left, y - half - 600, right + 1100, y - half - 300)
    drawing.box("met4", left - 1300, bottom, left - 1000, top + 600)
    drawing.box("met4", right + 1000, bottom - 600, right + 1300, top)
    drawing.label("met4", "top", left - 1150, top)
    drawing.label("met4", "vss", right + 1150, bottom)
    for (i, j), capm_net in capm_nets.items():
        x, y = i * step, j * step
        if capm_net == "top":
            drawing.box("met4", x - 150, y + half - 200, x + 150, y + half + 600)
        elif capm_net == "vss":
            drawing.box("met4", x - 150, y - half - 600, x + 150, y - half + 200)


def guard(drawing, inner, ring):
    kind = "n" if ring == "ntap" else "p"
    guardring.draw_ring(drawing, inner, 410, kind, "vss", pin=ring != "open")
    if ring == "cut":
        tap = drawing.shapes("tap")
        kept = db.Region(tap) - db.Region(db.Box(inner.left - 500, 0, inner.left, 500))
        tap.clear()
        tap.insert(kept)


# series units, wired by draw_series: u over l is the split LSB (top, mid, b0)
# and v over w the termination (top, mid_t, vss)
CODES.update({"u": ("top", None), "l": (None, "b0"), "v": ("top", None), "w": ("vss", None)})
SERIES_PAIRS = [(("u", "l"), 1), (("v", "w"), -1)]

# malformed units: an unsplit LSB unit, and an MSB unit with its capm on vss
CODES.update({"z": ("top", "b0"), "x": ("vss", "b6")})


def draw_series(path, rows, w=4.0, name="array", **options):
    """draw, with the middle nodes of the split LSB and the termination wired.

    Each node drops to met1 in the column gap beside its two units, right of
    the split LSB and left of the termination, and runs straight between them,
    so the two units of a pair must share a row or a column.
    """
    layout = draw(path, rows, w, name=name, **options)
    wire_series(layout, layout.cell(name), sites(rows), w, ("met1", "via", "met2", "via2"), ("l",))
    layout.write(str(path))
    return layout


def wire_series(layout, cell, placed, w, stack, lowers):
    """The middle node of each series pair, run on the first layer of stack.

    Each end climbs stack to met3, which at a unit in lowers reaches its capm
    and at the other unit its met3 plate.
    """

    def box(layer, x, y, half_x, half_y):
        cell.shapes(layout.layer(*tech.layer(layer))).insert(db.Box(x - half_x, y - half_y, x + half_x, y + half_y))

    sizes = {"met1": 150, "via": 75, "met2": 150, "via2": 100}
    step, half = to_dbu(pitch(w)), to_dbu(w) // 2
    gap = step // 2 // 5 * 5
    for (upper, lower), side in SERIES_PAIRS:
        ends = sorted((code, site) for site, code in placed.items() if code in (upper, lower))
        if not ends:
            continue
        if [code for code, _ in ends] != sorted((upper, lower)):
            raise ValueError(f"{upper} and {lower} are placed {len(ends)} times, not once each")
        (_, first), (_, second) = ends
        if first[0] != second[0] and first[1] != second[1]:
            raise ValueError(f"{upper} at {first} and {lower} at {second} share no row or column")

        points = []
        for code, (i, j) in ends:
            x, y = i * step + side * gap, j * step
            points.append((x, y))
            for layer in stack:
                box(layer, x, y, sizes[layer], sizes[layer])
            if code in lowers:
                # the lower unit's capm: met3 island, via3 and a met4 arm onto its cover
                box("met3", x, y, 200, 200)
                box("via3", x, y, 100, 100)
                arm = i * step + side * (half - 500)
                box("met4", (arm + x) // 2, y, abs(x - arm) // 2 + 200, 150)
            else:
                tab = i * step + side * half
                box("met3", (tab + x) // 2, y, abs(x - tab) // 2 + 200, 200)
        (x1, y1), (x2, y2) = points
        box(stack[0], (x1 + x2) // 2, (y1 + y2) // 2, abs(x2 - x1) // 2 + 150, abs(y2 - y1) // 2 + 150)


def add_units(path, layout, points, name="array"):
    """Places more of the array's units at (x, y) um and writes it again."""
    cell = layout.cell(name)
    unit = next(cell.each_child_cell())
    for x, y in points:
        cell.insert(db.CellInstArray(unit, db.Trans(db.Point(to_dbu(x), to_dbu(y)))))
    layout.write(str(path))
    return layout


def unlabel(source, target, *texts):
    """Copies a GDS without the top cell's labels that read one of texts."""
    layout = db.Layout()
    layout.read(str(source))
    cell = layout.top_cell()
    removed = 0
    for index in layout.layer_indexes():
        shapes = cell.shapes(index)
        doomed = [shape for shape in shapes.each(db.Shapes.STexts) if shape.text_string in texts]
        for shape in doomed:
            shapes.erase(shape)
        removed += len(doomed)
    layout.write(str(target))
    return removed


# units with an inverter under the plate: (net of the capm plate, gate net,
# output on the met3 plate); u over l is the split LSB and v over w the
# termination, the lower unit's capm wired to the upper unit's met3
DRIVEN = {"d": ("vss", "vref", True), "l": (None, "c0", True), "u": ("top", "vref", False),
          "w": (None, "vref", True), "v": ("top", "vref", False)}
DRIVEN.update({str(bit): ("top", f"c{bit}", True) for bit in range(1, 7)})

# malformed: a bit 1 unit whose inverter misses its plate, a dummy gated by c1
DRIVEN.update({"n": ("top", "c1", False), "e": ("vss", "c1", True)})

# gate nets in the order of their met2 tracks under each column and met1 buses below
GATE_NETS = ["c0", "c1", "c2", "c3", "c4", "c5", "c6", "vref"]


def track_offset(net):
    return -1850 + 250 * GATE_NETS.index(net)


def inverter(drawing, x, y, track, output=True):
    """An nfet below a pfet on one poly gate, right of the unit's centre at (x, y).

    The gate goes on met1 to the via onto the met2 track at x offset track,
    the sources to the vss rail 1.7 um below the centre and the vref rail
    1.7 um above it, and the drains on li1 to a via2 onto the met3 plate.
    """

    def box(layer, x1, y1, x2, y2):
        drawing.shapes(layer).insert(db.Box(x + x1, y + y1, x + x2, y + y2))

    # gate to its track
    box("poly", 625, -1450, 775, 1450)
    box("poly", 575, -150, 825, 150)
    box("licon", 615, -85, 785, 85)
    box("li1", 585, -115, 815, 115)
    box("mcon", 615, -85, 785, 85)
    box("met1", track - 100, -100, 815, 100)
    box("via", track - 75, -75, track + 75, 75)

    # diffusion, sources to the rails
    for side, implant in ((-1, "nsdm"), (1, "psdm")):
        box("diff", 350, side * 700, 1150, side * 1300)
        box(implant, 225, side * 575, 1275, side * 1425)
        box("licon", 402, side * 915, 572, side * 1085)
        box("li1", 390, side * 900, 585, side * 1100)
        box("mcon", 402, side * 915, 572, side * 1085)
        box("met1", 400, side * 900, 575, side * 1780)
        box("licon", 877, side * 915, 1047, side * 1085)
    box("nwell", 170, 520, 1330, 1480)

    # drains to the plate
    box("li1", 870, -1100, 1055, 1100)
    box("mcon", 877, -85, 1047, 85)
    box("met1", 877, -130, 1047, 130)
    box("via", 887, -75, 1037, 75)
    box("met2", 840, -145, 1085, 145)
    if output:
        box("via2", 862, -100, 1062, 100)


def draw_driven(path, rows, w=4.0, shifts=None, joined=(), ring="vss", name="array"):
    """Writes an array of units with inverters to path, coded by DRIVEN.

    shifts moves a unit and its inverter off its site by (dx, dy) um, and
    joined lists pairs of neighbouring sites in a row whose met3 plates are
    strapped together. The two units of a series pair must share a column,
    and w must be 4 um or more to hold the inverter and rails under the plate.
    """
    shifts = shifts or {}
    layout = new_layout()
    unit = unitcap.draw(layout, w, w)
    drawing = Drawing(layout, name)
    placed = sites(rows)
    step, half = to_dbu(pitch(w)), to_dbu(w) // 2
    columns, lines, (left, bottom, right, top) = extent(placed, step, half)

    for (upper, lower), _ in SERIES_PAIRS:
        ends = [i for (i, _), code in placed.items() if code in (upper, lower)]
        if len(set(ends)) > 1:
            raise ValueError(f"{upper} and {lower} share no column")

    for (i, j), code in placed.items():
        dx, dy = shifts.get((i, j), (0, 0))
        x, y = i * step + round(dx * 1000), j * step + round(dy * 1000)
        drawing.place(unit.cell, x, y)
        _, gate, output = DRIVEN[code]
        inverter(drawing, x, y, track_offset(gate), output)
    capm_lanes(drawing, {site: DRIVEN[code][0] for site, code in placed.items()}, step, half)

    # supply rails under each row: vss joined on the left, vref on the right
    for j in lines:
        y = j * step
        drawing.box("met1", left - 700, y - 1780, right + 200, y - 1620)
        drawing.box("met1", left - 200, y + 1620, right + 700, y + 1780)
    drawing.box("met1", left - 670, lines[0] * step - 1780, left - 530, lines[-1] * step - 1620)
    drawing.label("met1", "vss", left - 600, lines[0] * step - 1700)

    # gate nets: a met2 track under each column, via to a met1 bus below
    buses = {net: bottom - 1000 - 500 * index for index, net in enumerate(GATE_NETS)}
    for i in columns:
        for net, bus in buses.items():
            x = i * step + track_offset(net)
            drawing.box("met2", x - 70, bus - 100, x + 70, top)
            drawing.shapes("via").insert(db.Box(x - 75, bus - 75, x + 75, bus + 75))
    for net, bus in buses.items():
        drawing.box("met1", left - 500, bus - 100, right + (700 if net == "vref" else 200), bus + 100)
        drawing.label("met1", net, left - 400, bus)
    drawing.box("met1", right + 530, buses["vref"] - 100, right + 670, lines[-1] * step + 1780)

    for first, second in joined:
        y = first[1] * step
        drawing.box("met3", first[0] * step + half, y - 500, second[0] * step - half, y + 500)

    wire_series(layout, drawing.cell, placed, w, ("met2", "via2"), ("l", "w"))
    if ring:
        guard(drawing, db.Box(left - 2000, bottom - 5000, right + 2000, top + 1500), ring)

    layout.write(str(path))
    return layout
