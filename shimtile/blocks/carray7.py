import klayout.db as db

from shimtile import place, route
from shimtile.cells import guardring
from shimtile.draw import Drawing, to_dbu
from shimtile.draw import rule_dbu as r

PORTS = ("top",) + route.BITS + ("vss",)


def name_for(w):
    return "carray7_" + f"{w:g}".replace(".", "p")


def draw_unit(layout, grid, name):
    """capm, its met3 plate with the landing, and the via3 array under the met4 cover."""
    drawing = Drawing(layout, name)
    for layer, box in (("capm", grid.capm), ("met3", grid.plate), ("met4", grid.cover)):
        drawing.box(layer, box.left, box.bottom, box.right, box.top)
    drawing.cuts("via3", grid.cover, "m4.3")
    return drawing


def guard(drawing, plan):
    """A p+ ring tied to vss around the array, and the two bottom ring corners tied to it.

    Returns the bottom of the ring's drawn layers, where the ports end.
    """
    g = plan.grid
    width = to_dbu(guardring.least_width())
    space = r("m1.2")
    extent = drawing.bbox()
    inner = db.Box(extent.left - space, plan.edge, extent.right + space, extent.top + space)
    outer = guardring.draw_ring(drawing, inner, width, "p", "vss")

    y = plan.edge - width // 2
    half, pad = r("via.1a") // 2, r("via.1a") // 2 + r("via.5a")
    for column in (-place.RING, place.RING):
        x0, y0 = g.origin((column, -place.RING))
        x = x0 + g.capm.center().x
        top = y0 + g.tie.top
        drawing.box("via2", x - r("via2.1a") // 2, top - r("via2.1a"), x + r("via2.1a") // 2, top)
        reach = r("via2.1a") // 2 + r("via2.4")
        drawing.box("met2", x - reach, y - half - r("m2.5"), x + reach, top + r("via2.5"))
        drawing.box("via", x - half, y - half, x + half, y + half)
        drawing.box("met1", x - pad, y - pad, x + pad, y + pad)
    return outer.bottom - guardring.ring_extent("p", width)


def draw(layout, w, name=None, gaps=None):
    """The 7-bit array of w um units on an 11 x 11 common-centroid grid inside a p+ guard ring.

    gaps places the bit ports as route.route takes them. The route plan is kept on the drawing, for the
    block that wires to the ports.
    """
    placed = place.placement()
    plan = route.route(placed, w, gaps)
    g = plan.grid
    drawing = Drawing(layout, name or name_for(w))
    unit = draw_unit(layout, g, f"{drawing.cell.name}_unit")
    for site in place.sites():
        drawing.place(unit.cell, *g.origin(site))
    for shape in plan.shapes:
        box = shape.box
        drawing.box(shape.layer, box.left, box.bottom, box.right, box.top)

    bottom = guard(drawing, plan)

    # ports
    drawing.pin("met4", "top", plan.top)
    for net, stub in plan.ports.items():
        end = db.Box(stub.left, bottom, stub.right, bottom + stub.width())
        drawing.box("met2", stub.left, bottom, stub.right, stub.top)
        drawing.pin("met2", net, end)
    drawing.plan = plan
    return drawing
