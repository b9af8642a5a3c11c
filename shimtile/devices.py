"""nfet_01v8, pfet_01v8 and their low-threshold forms drawn from diffusion up.

Gates run vertically and share diffusion. Even diffusion strips are sources,
odd ones drains. The gates are strapped by a poly bar above the diffusion
and brought to a met1 bar; the sources join on a met1 bar below, and the
drains on a met2 plate over the device. A comb drain instead leaves each
drain strip through a row of via pads to a met3 finger, and the fingers
join on a met3 bar at the gate end, so that source and drain face each
other on met1 only in the pads.
"""

import math
from dataclasses import dataclass

import klayout.db as db

from shimtile import tech
from shimtile.draw import Drawing, RuleError, check_number, check_size, to_dbu
from shimtile.draw import rule_dbu as r

KINDS = {
    "nfet": ("sky130_fd_pr__nfet_01v8", "nsdm", "nsd.5a"),
    "pfet": ("sky130_fd_pr__pfet_01v8", "psdm", "psd.5a"),
    "nfet_lvt": ("sky130_fd_pr__nfet_01v8_lvt", "nsdm", "nsd.5a"),
    "pfet_lvt": ("sky130_fd_pr__pfet_01v8_lvt", "psdm", "psd.5a"),
}

# shortest model bin where it is longer than poly.1a
LENGTH_RULES = {"pfet_lvt": "pfet_01v8_lvt.l"}

DRAINS = ("plate", "comb")
# a comb's li1 carries drain current at most PAD_REACH to a via pad, which adds
# a few ohm to a 10 um drain strip while the pads cover an eighth of it
PAD_REACH = 1300
COMB_BAR = 370


def polarity(kind):
    """nfet or pfet, whatever the threshold."""
    return kind.split("_")[0]


def low_threshold(kind):
    return kind.endswith("_lvt")


def width_rule(kind):
    """The rule of the least finger width that the kind's model bins cover."""
    return KINDS[kind][0].split("__")[1] + ".w"


def widen_to_area(box, area_rule):
    """The box widened in x, on the grid, until it holds the rule's least area."""
    least = tech.rule(area_rule) * 1e6
    if box.width() * box.height() >= least:
        return box
    width = -(-least // box.height())
    grow = int(-(-(width - box.width()) // 10)) * 5
    return box.enlarged(grow, 0)


@dataclass
class Mos:
    """A drawn device and where its terminals are, in dbu of its cell."""

    drawing: Drawing
    kind: str
    w: float
    l: float
    nf: int
    diff: db.Box
    gate_bar: db.Box
    source_bar: db.Box
    drain_plate: db.Box
    gates: list
    drains: str = "plate"

    @property
    def cell(self):
        return self.drawing.cell

    @property
    def model(self):
        return KINDS[self.kind][0]


def check(kind, w, l, nf):
    """Finger width, length and count in dbu, or a RuleError naming the rule."""
    if kind not in KINDS:
        raise ValueError(f"device kind {kind!r} is none of {', '.join(KINDS)}")
    if isinstance(nf, bool) or not isinstance(nf, int):
        raise RuleError("device.nf", f"finger count {nf!r} is not a whole number")
    if nf < tech.rule("device.nf"):
        raise RuleError("device.nf", f"finger count {nf} is below 1")
    check_number(w, "w")
    finger = w / nf
    finger_dbu = check_size(round(finger, 9), width_rule(kind), f"finger width w / nf = {w} / {nf}")
    if finger_dbu * nf != to_dbu(w, "w"):
        raise RuleError("x.1b", f"w = {w} um does not split into {nf} fingers on the grid")
    return finger_dbu, check_length(kind, l)


def check_length(kind, l):
    """Length in dbu, or a RuleError naming poly.1a or the kind's shortest model bin."""
    l_dbu = check_size(l, "poly.1a", "l")
    if kind in LENGTH_RULES:
        check_size(l, LENGTH_RULES[kind], f"l of {KINDS[kind][0]}")
    return l_dbu


def draw(layout, kind, w, l, nf=1, name=None, pins=True, well=True, shorted=False, drains="plate"):
    """A device of total width w um, length l um and nf fingers, its drains on a plate or a comb.

    A shorted device (a dummy) has its sources on the drain plate as well.
    """
    finger, length = check(kind, w, l, nf)
    if drains not in DRAINS:
        raise ValueError(f"drain wiring {drains!r} is none of {', '.join(DRAINS)}")
    if drains == "comb" and shorted:
        raise ValueError("a shorted device has its sources on the drain plate and takes no comb")
    drawing = Drawing(layout, name or f"{kind}_w{w:g}_l{l:g}_nf{nf}".replace(".", "p"))

    contact = r("licon.1")
    inner_sd = 2 * r("licon.11") + contact
    end_sd = max(r("licon.11") + contact + r("licon.5a"), r("poly.7"))

    # diffusion strips and gates along x
    columns = []
    gates = []
    x = 0
    for index in range(nf + 1):
        end = index in (0, nf)
        width = end_sd if end else inner_sd
        if index == 0:
            centre = x + width - r("licon.11") - contact // 2
        elif index == nf:
            centre = x + r("licon.11") + contact // 2
        else:
            centre = x + width // 2
        columns.append(centre)
        x += width
        if index < nf:
            gates.append(db.Box(x, 0, x + length, finger))
            x += length
    diff = drawing.box("diff", 0, 0, x, finger)

    # implant and well
    model, implant, enclosure_rule = KINDS[kind]
    grown = diff.enlarged(r(enclosure_rule), r(enclosure_rule))
    drawing.box(implant, grown.left, grown.bottom, grown.right, grown.top)
    if polarity(kind) == "pfet" and well:
        grown = diff.enlarged(r("difftap.8"), r("difftap.8"))
        least = r("nwell.1")
        grow_x = max(0, least - grown.width() + 9) // 10 * 5
        grow_y = max(0, least - grown.height() + 9) // 10 * 5
        grown = grown.enlarged(grow_x, grow_y)
        drawing.box("nwell", grown.left, grown.bottom, grown.right, grown.top)
    if low_threshold(kind):
        grown = diff.enlarged(r("lvtn.4b"), r("lvtn.4b"))
        drawing.box("lvtn", grown.left, grown.bottom, grown.right, grown.top)

    # gates and their poly bar
    poly_contact_gap = max(r("licon.14"), r("licon.9"))
    bar_bottom = finger + poly_contact_gap - r("licon.8")
    bar_top = bar_bottom + contact + 2 * r("licon.8")
    least_bar = contact + 2 * r("licon.8a")
    left, right = gates[0].left, gates[-1].right
    if right - left < least_bar:
        grow = (least_bar - (right - left) + 9) // 10 * 5
        left, right = left - grow, right + grow
    for gate in gates:
        drawing.box("poly", gate.left, -r("poly.8"), gate.right, bar_bottom)
    bar = drawing.box("poly", left, bar_bottom, right, bar_top)
    drawing.cuts("licon", bar, enclosure=(r("licon.8a"), r("licon.8")))
    licons = [s.box for s in drawing.shapes("licon").each() if s.box.bottom >= bar_bottom]
    cut_left = min(b.left for b in licons)
    cut_right = max(b.right for b in licons)
    npc = db.Box(cut_left, bar_bottom + r("licon.8"), cut_right, bar_top - r("licon.8"))
    npc = npc.enlarged(r("licon.15"), r("licon.15"))
    drawing.box("npc", npc.left, npc.bottom, npc.right, npc.top)

    li_bar = widen_to_area(db.Box(cut_left - r("li.5"), bar_bottom + r("licon.8"),
                                  cut_right + r("li.5"), bar_top - r("licon.8")), "li.6")
    drawing.box("li1", li_bar.left, li_bar.bottom, li_bar.right, li_bar.top)
    drawing.cuts("mcon", db.Box(cut_left - r("li.5"), li_bar.bottom, cut_right + r("li.5"), li_bar.top),
                 enclosure=(r("li.5"), 0))
    gate_bar = widen_to_area(db.Box(cut_left - r("m1.5"), li_bar.bottom - r("m1.4"),
                                    cut_right + r("m1.5"), li_bar.top + r("m1.4")), "m1.6")
    drawing.box("met1", gate_bar.left, gate_bar.bottom, gate_bar.right, gate_bar.top)

    # contact columns
    strip = contact // 2
    metal = contact // 2 + r("via.4a") + (r("via.1a") - contact) // 2
    li_low, li_high = -r("li.5") + r("licon.5c"), finger + r("li.5") - r("licon.5c")
    source_top = -r("m1.2") + li_low
    source_bar = db.Box(0, source_top - (2 * metal), x, source_top)
    plates = []
    for index, centre in enumerate(columns):
        column = db.Box(centre - strip, 0, centre + strip, finger)
        drawing.cuts("licon", column, enclosure=(0, r("licon.5c")))
        drawing.box("li1", centre - strip, li_low, centre + strip, li_high)
        if index % 2 == 0:
            drawing.cuts("mcon", column, enclosure=(0, r("licon.5c")))
            drawing.box("met1", centre - metal, source_bar.bottom, centre + metal, li_high)
            if shorted:
                strip_box = db.Box(centre - metal, li_low, centre + metal, li_high)
                drawing.cuts("via", strip_box, enclosure=(r("via.4a"), r("via.5a")))
                plates.append(strip_box)
        elif drains == "comb":
            plates.append(_comb_finger(drawing, centre, metal, li_low, li_high))
        else:
            drawing.cuts("mcon", column, enclosure=(0, r("licon.5c")))
            strip_box = drawing.box("met1", centre - metal, li_low, centre + metal, li_high)
            drawing.cuts("via", strip_box, enclosure=(r("via.4a"), r("via.5a")))
            plates.append(strip_box)
    drawing.box("met1", source_bar.left, source_bar.bottom, source_bar.right, source_bar.top)
    plate = db.Box(plates[0].left, plates[0].bottom, plates[-1].right, plates[-1].top)
    if drains == "comb":
        overhang = r("via2.1a") // 2 + r("m3.4") - metal
        bar = widen_to_area(db.Box(plate.left - overhang, plate.top - COMB_BAR, plate.right + overhang, plate.top),
                            "m3.6")
        drawing.box("met3", bar.left, bar.bottom, bar.right, bar.top)
    else:
        drawing.box("met2", plate.left, plate.bottom, plate.right, plate.top)

    if pins:
        drawing.pin("met1", "g", gate_bar)
        drawing.pin("met1", "s", source_bar)
        drawing.pin("met2" if drains == "plate" else "met3", "d", plate)
    return Mos(drawing, kind, w, l, nf, diff, gate_bar, source_bar, plate, gates, drains)


def pad_centres(low, high):
    """Heights of a comb's via pads along a strip from low to high, each in the middle of an equal share."""
    count = max(1, -(-(high - low) // (2 * PAD_REACH)))
    return [low + round((high - low) * (2 * share + 1) / (2 * count) / 5) * 5 for share in range(count)]


def _comb_finger(drawing, centre, metal, low, high):
    """One drain strip of a comb: a stack from li1 to met3 at each pad, and the met3 finger from them to high.

    Returns the strip's box.
    """
    pad1 = r("via.1a") // 2 + r("via.5a")
    cut2 = r("via2.1a") // 2
    pad2_x, pad2_y = max(metal, cut2 + r("via2.4")), cut2 + r("via2.5")
    finger = cut2 + r("m3.4")
    heights = pad_centres(low, high)
    for y in heights:
        pad = drawing.box("met1", centre - metal, y - pad1, centre + metal, y + pad1)
        drawing.cuts("mcon", pad, enclosure=(0, (pad.height() - r("ct.1")) // 2))
        drawing.cuts("via", pad, enclosure=(r("via.4a"), r("via.5a")))
        drawing.box("met2", centre - pad2_x, y - pad2_y, centre + pad2_x, y + pad2_y)
        drawing.box("via2", centre - cut2, y - cut2, centre + cut2, y + cut2)
    drawing.box("met3", centre - finger, heights[0] - pad2_y, centre + finger, high)
    return db.Box(centre - metal, low, centre + metal, high)


def fingered(width, finger=2.5, least=0.42):
    """Total width rounded up to split into fingers of about finger um on the grid.

    Returns the width and the finger count; each finger is at least least um.
    """
    if isinstance(width, bool) or not isinstance(width, (int, float)) or not math.isfinite(width) or width <= 0:
        raise RuleError("x.1b", f"width {width!r} is not a positive number")
    count = max(1, round(width / finger))
    step = count * 5
    dbu = max(-(-round(width * 1000, 6) // step) * step, round(least * 1000) * count)
    return int(dbu) / 1000, count


def reach(l=0.15):
    """How far the gate bar rises above the diff and the source bar falls below it, in dbu.

    Neither depends on the width or the finger count.
    """
    from shimtile.draw import new_layout

    mos = draw(new_layout(), "nfet", 0.42, l, pins=False)
    return mos.gate_bar.top - mos.diff.top, mos.diff.bottom - mos.source_bar.bottom
