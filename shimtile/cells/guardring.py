"""Substrate and well tap rings: tap, implant, licon, li1, mcon and met1."""

import klayout.db as db

from shimtile import tech
from shimtile.draw import Drawing, RuleError, check_size, to_dbu

# implant of each ring kind and the rule of its enclosure of the tap
IMPLANT = {"p": ("psdm", "psd.5a"), "n": ("nsdm", "nsd.5a")}


def least_width():
    """Narrowest ring that holds a licon with its tap enclosure on both sides."""
    return tech.rule("licon.1") + 2 * tech.rule("licon.7")


def least_opening(kind):
    """Smallest opening whose implant ring keeps its own spacing across the hole."""
    implant, enclosure = IMPLANT[kind]
    return tech.rule(f"{implant}.1") + 2 * tech.rule(enclosure)


def check(inner_w, inner_h, width, kind="p"):
    """Opening and ring width in dbu, or a RuleError naming the broken rule."""
    if kind not in IMPLANT:
        raise ValueError(f"ring kind {kind!r} is neither 'p' nor 'n'")
    width_dbu = check_size(width, "difftap.1", "ring width")
    if width_dbu < to_dbu(least_width()):
        raise RuleError("licon.7", f"ring width {width} um is below {least_width():.3f} um, "
                        "which a licon and its tap enclosure need")
    implant = IMPLANT[kind][0]
    sizes = []
    for value, what in ((inner_w, "inner width"), (inner_h, "inner height")):
        dbu = check_size(value, "difftap.1", what)
        if dbu < to_dbu(least_opening(kind)):
            raise RuleError(f"{implant}.1", f"{what} {value} um is below {least_opening(kind):.3f} um, "
                            f"which leaves the {implant} hole narrower than its spacing")
        sizes.append(dbu)
    return sizes[0], sizes[1], width_dbu


def _contacts(drawing, outer, width):
    """licon and mcon rows along each side.

    The rows of the left and right sides stop one cut spacing short of the
    rows of the top and bottom sides.
    """
    x1, y1, x2, y2 = outer.left, outer.bottom, outer.right, outer.top
    enclosure = to_dbu(tech.rule("licon.7"))
    for name in ("licon", "mcon"):
        space = to_dbu(tech.rule(tech.CUTS[name][1]))
        across = (width - to_dbu(tech.rule(tech.CUTS[name][0]))) // 2 // 5 * 5
        for bottom in (y1, y2 - width):
            drawing.cuts(name, db.Box(x1, bottom, x2, bottom + width), "licon.7", enclosure)
        y_from, y_to = y1 + width - across + space, y2 - width + across - space
        for left in (x1, x2 - width):
            drawing.cuts(name, db.Box(left, y_from, left + width, y_to), "licon.7", (enclosure, 0))


def draw_ring(drawing, inner, width, kind, net, pin=True):
    """Tap ring whose diffusion starts at the box inner, width dbu wide.

    kind "p" is a p+ substrate ring, "n" an n+ ring with its nwell over the
    whole ring and the area it encloses. Returns the outer box of the tap.
    """
    if kind not in IMPLANT:
        raise ValueError(f"ring kind {kind!r} is neither 'p' nor 'n'")
    outer = inner.enlarged(width, width)
    drawing.ring("tap", outer, width)

    implant, rule_name = IMPLANT[kind]
    grow = to_dbu(tech.rule(rule_name))
    drawing.ring(implant, outer.enlarged(grow, grow), width + 2 * grow)

    if kind == "n":
        well = outer.enlarged(to_dbu(tech.rule("difftap.10")))
        drawing.box("nwell", well.left, well.bottom, well.right, well.top)

    drawing.ring("li1", outer, width)
    drawing.ring("met1", outer, width)
    _contacts(drawing, outer, width)
    if pin:
        drawing.pin("met1", net, db.Box(outer.left, outer.bottom, outer.right, outer.bottom + width))
    return outer


def ring_extent(kind, width):
    """How far a ring's drawn layers reach past the outer edge of its tap, in dbu."""
    if kind == "n":
        return to_dbu(tech.rule("difftap.10"))
    return to_dbu(tech.rule("psd.5a"))


def ring_gap(inner_kind, outer_kind):
    """Clear space from the reach of one ring to the tap of the next, in dbu."""
    if inner_kind == "n" and outer_kind == "p":
        return to_dbu(tech.rule("difftap.11"))
    if inner_kind == "p" and outer_kind == "n":
        return to_dbu(tech.rule("difftap.11")) + to_dbu(tech.rule("difftap.10"))
    return to_dbu(tech.rule("psdm.1"))


def draw(layout, inner_w, inner_h, width, kind="p", name=None):
    """A lone ring cell: inner_w by inner_h um of opening, width um of tap."""
    inner_w_dbu, inner_h_dbu, width_dbu = check(inner_w, inner_h, width, kind)
    net = "vss" if kind == "p" else "vdd"
    drawing = Drawing(layout, name or f"{kind}ring")
    x1, y1 = -(inner_w_dbu // 2) // 5 * 5, -(inner_h_dbu // 2) // 5 * 5
    inner = db.Box(x1, y1, x1 + inner_w_dbu, y1 + inner_h_dbu)
    draw_ring(drawing, inner, width_dbu, kind, net)
    return drawing
