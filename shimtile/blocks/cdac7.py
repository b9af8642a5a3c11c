import klayout.db as db

from shimtile import floorplan, place, route, tech
from shimtile.blocks import carray7, strip
from shimtile.cells import guardring
from shimtile.draw import Drawing, to_dbu
from shimtile.draw import rule_dbu as r

BITS = tuple(f"b{bit}" for bit in range(strip.BITS))
PORTS = (("vin", "top", "sample") + tuple(f"d{bit}" for bit in reversed(range(strip.BITS)))
         + ("vref", "vdd", "vss"))

# the array's ports stand in the gaps right of columns 0 to 4, above the drivers, and leave the
# switch end of the channel to top; the drivers stand closer than the columns, so two gaps hold two ports
GAPS = {"b0": (0, 0), "b1": (1, -300), "b2": (1, 300), "b3": (2, 0), "b4": (3, 0), "b5": (4, -300), "b6": (4, 300)}


def array(layout, w, name):
    """carray7 of w um units with its ports over the drivers of the strip."""
    return carray7.draw(layout, w, name, gaps=GAPS)


def labels(layout, cell):
    """Every label of a cell by its text: layer, point, and the pin box under it or None."""
    found = {}
    for layer in tech.ROUTING:
        boxes = [shape.box for shape in cell.shapes(layout.layer(*tech.layer(layer, "pin"))).each()]
        for shape in cell.shapes(layout.layer(*tech.layer(layer, "label"))).each():
            point = db.Point(shape.text.x, shape.text.y)
            found[shape.text.string] = (layer, point, next((box for box in boxes if box.contains(point)), None))
    return found


def tracks(strip_box):
    """Centre heights of the channel's met3 tracks, from the strip up."""
    pitch = floorplan.track_pitch()
    return [strip_box.top + index * pitch + pitch // 2 for index in range(floorplan.CHANNEL_TRACKS)]


def ring(drawing, plan, cells):
    """The block's p+ ring on plan.block, and met1 ties from it to the outer ring of each cell."""
    clearance = to_dbu(floorplan.CLEARANCE)
    width = to_dbu(guardring.least_width())
    inner = plan.inner.enlarged(clearance, clearance)
    guardring.draw_ring(drawing, inner, width, "p", "vss")

    # the clearance is narrower than psdm.1, so the implant fills it and joins the cells' rings; it also
    # fills the inner box around the cells, where a cell narrower than the other leaves a notch below psdm.1
    drawing.ring("psdm", inner, clearance)
    free = db.Region(plan.inner) - db.Region([box for box in cells])
    for polygon in free.merged().each():
        drawing.shapes("psdm").insert(polygon)

    # each cell's outer ring is a p+ ring of the same width, its implant on the cell's bounding box
    middle, tie = r("psd.5a") + width // 2, 500
    for box in cells:
        y = box.center().y // 5 * 5
        drawing.box("met1", inner.left - width // 2, y - tie, box.left + middle, y + tie)
        drawing.box("met1", box.right - middle, y - tie, inner.right + width // 2, y + tie)


def landing(layout, strip_cell):
    """The met2 drain plate of the top net's pfet farthest from the drivers, a charge-cancelling dummy."""
    drains = [terminal for terminal in strip_cell.terminals if terminal.net == route.TOP and terminal.row == "pdrain"]
    first = min(drains, key=lambda terminal: terminal.x)
    met2 = db.Region(strip_cell.drawing.cell.begin_shapes_rec(layout.layer(*tech.layer("met2")))).merged()
    point = db.Region(db.Box(first.x - 5, first.y - 5, first.x + 5, first.y + 5))
    return next(polygon.bbox() for polygon in met2.interacting(point).each())


def wire_top(drawing, plan, array_cell, strip_cell, channel_y):
    """top from the array's left column to the strip, on met5 and met4 around the bit wiring.

    The vss dummies close a met4 ring around the top mesh, so top leaves a cover of column -4 by via4
    and crosses the dummy ring on met5, away from the bit buses under the bottom ring row. It runs down
    the left margin, along the channel on met4 and down on met3 onto the strip's drain plate on top
    that lies farthest from the drivers. Returns the cover.
    """
    array_plan = array_cell.plan
    g = array_plan.grid
    x0, y0 = plan.array_offset

    column = -place.CORE
    site = min((site for site, unit in array_plan.units.items() if site[0] == column and unit.capm == route.TOP),
               key=lambda site: site[1])
    cover = array_plan.site_box(site, g.cover).moved(x0, y0)
    centre = y0 + g.origin(site)[1] + g.centre_y

    # out over the dummy ring and down the margin on met5
    cut, half = r("via4.1"), r("m5.1") // 2
    left = plan.block.left
    start = cover.left + r("via4.4")
    via = drawing.box("via4", start, centre - cut // 2, start + cut, centre + cut // 2)
    drawing.box("met5", left, centre - half, via.right + r("m5.3"), centre + half)
    drawing.box("met5", left, channel_y - half, left + 2 * half, centre + half)

    # along the channel on met4
    via = drawing.box("via4", left + half - cut // 2, channel_y - cut // 2, left + half + cut // 2, channel_y + cut // 2)
    pad = via.enlarged(r("via4.4"), r("via4.4"))
    drawing.box("met4", pad.left, pad.bottom, pad.right, pad.top)
    plate = landing(drawing.layout, strip_cell).moved(*plan.strip_offset)
    x = plate.center().x // 5 * 5
    width = 2 * r("m4.1")
    drawing.box("met4", pad.left, channel_y - width // 2, x + width // 2, channel_y + width // 2)
    drop_onto_plate(drawing, x, channel_y, plate)
    return cover


def drop_onto_plate(drawing, x, y, plate):
    """From met4 at (x, y) by via3 down on met3 to a via2 on a met2 plate's upper end."""
    cut3 = r("via3.1") // 2
    drawing.box("via3", x - cut3, y - cut3, x + cut3, y + cut3)
    reach = cut3 + r("via3.5")
    drawing.box("met3", x - reach, y - reach, x + reach, y + reach)
    cut2 = r("via2.1a") // 2
    low = plate.top - r("via2.5") - cut2
    strap = cut2 + r("m3.4")
    drawing.box("met3", x - strap, low - strap, x + strap, y)
    drawing.box("via2", x - cut2, low - cut2, x + cut2, low + cut2)


def wire_bits(drawing, plan, array_cell, strip_cell, rows):
    """Each array port down on met2 to its own channel track, along it on met3 and down the driver's strap."""
    x0, y0 = plan.array_offset
    bottom = array_cell.cell.bbox().bottom + y0
    cut2 = r("via2.1a") // 2
    pad = cut2 + r("via2.5")
    strap = cut2 + r("m3.4")
    for net, y in zip(BITS, rows):
        port = array_cell.plan.ports[net].moved(x0, y0)
        driver = strip_cell.straps[net].moved(*plan.strip_offset)
        x, end = port.center().x, driver.center().x
        drawing.box("met2", port.left, y - pad, port.right, bottom)
        drawing.box("met2", x - pad, y - pad, x + pad, y + pad)
        drawing.box("via2", x - cut2, y - cut2, x + cut2, y + cut2)
        wire = drawing.box("met3", min(x, end) - strap, y - strap, max(x, end) + strap, y + strap)
        drawing.box("met3", driver.left, driver.top - strap, driver.right, y + strap)
        drawing.label("met3", net, wire.center().x, y)


def draw(layout, name, array_cell, strip_cell):
    """cdac7: array_cell (carray7 drawn by array()) above strip_cell (cdac7_strip), placed by the floor plan,
    wired in the channel between them and enclosed in one p+ ring."""
    drawing = Drawing(layout, name)
    strip_body = strip_cell.drawing.cell
    plan = floorplan.arrange(array_cell.cell.bbox(), strip_body.bbox())
    drawing.place(array_cell.cell, *plan.array_offset)
    drawing.place(strip_body, *plan.strip_offset)
    array_box = array_cell.cell.bbox().moved(*plan.array_offset)
    strip_box = strip_body.bbox().moved(*plan.strip_offset)

    ring(drawing, plan, (array_box, strip_box))
    rows = tracks(strip_box)
    cover = wire_top(drawing, plan, array_cell, strip_cell, (strip_box.top + array_box.bottom) // 2 // 5 * 5)
    wire_bits(drawing, plan, array_cell, strip_cell, rows[1:1 + len(BITS)])

    # ports on the strip's own pins, top on the cover it leaves from, vss on the ring
    found = labels(layout, strip_body)
    for net in PORTS:
        if net in ("top", "vss"):
            continue
        layer, _, box = found[net]
        drawing.pin(layer, net, box.moved(*plan.strip_offset))
    drawing.pin("met4", "top", cover)
    return drawing
