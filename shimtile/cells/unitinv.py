"""Unit cell: a MIM unit over its own inverter between vref and vss, drawn on one array site."""

from dataclasses import dataclass

import klayout.db as db

from shimtile.cells import site
from shimtile.draw import Drawing, RuleError
from shimtile.draw import rule_dbu as r

WN, WP, LENGTH = 0.42, 0.84, 0.15
PORTS = ("top", "in", "out", "vref", "vss")
TIED = "vref"

# met1 rails on the site's lower and upper edges, half of each drawn by the cell on either side
RAIL = 480
# the gate sits left of the site's centre, so the output's via2 lands clear of the plate's tie
GATE_X = -600


def name_for(w, mirrored=False, gate=None, output=True):
    name = "unitinv_" + f"{w:g}".replace(".", "p")
    if mirrored:
        name += "_m"
    if gate == TIED:
        name += "_tied"
    elif gate is not None:
        name += f"_g{gate}"
    if not output:
        name += "_open"
    return name


def um(value):
    return site.snap(round(value * 1000))


@dataclass(frozen=True)
class Frame:
    """Heights in dbu above the site's lower edge, for the inverter the right way up."""

    bottom: int
    height: int
    n_diff: int
    gate_contact: int
    p_diff: int
    landing: int

    def y(self, offset, mirrored):
        """Site height of an offset; a mirrored inverter counts it down from the upper edge."""
        return self.bottom + (self.height - offset if mirrored else offset)


def frame(grid):
    """The inverter's heights on a site, or a RuleError when it does not fit."""
    space = grid.pitch_y - grid.plate.height()
    bottom = grid.plate.bottom - space // 2
    tap_half = r("licon.1") // 2 + r("licon.7")
    # the devices and their poly stay under the plate, away from the top mesh over the gaps
    n_diff = max(tap_half + r("difftap.3"), space // 2 + r("poly.8"))
    gate_contact = n_diff + um(WN) + r("licon.9")
    p_diff = gate_contact + r("licon.1") + r("licon.9")
    if p_diff + um(WP) + r("poly.8") > grid.pitch_y - space // 2:
        raise RuleError("capm.1", f"the inverter does not fit under a plate on a site {grid.pitch_y} dbu high")
    return Frame(bottom, grid.pitch_y, n_diff, gate_contact, p_diff, grid.tie.bottom - bottom)


def track_span(grid):
    """The lowest and highest site height of a met2 control track, clear of the output's via pad and under the plate."""
    f = frame(grid)
    pad_top = f.bottom + f.landing + r("via2.1a") + r("via2.5")
    low = pad_top + r("m2.2") + r("via.1a") // 2 + r("m2.5")
    # the lines stay under the plate, which shields them from the top plate's cover
    high = min(f.bottom + f.height - RAIL // 2 - r("m1.2") - r("via.1a") // 2 - r("via.5a"),
               grid.plate.top - r("via.1a") // 2 - r("m2.5"))
    return site.snap(low + 4), site.snap(high)


def columns():
    """x of the inverter's source and drain contact columns, either side of its gate."""
    column = um(LENGTH) // 2 + r("licon.11") + r("licon.1") // 2
    return GATE_X - column, GATE_X + column


class _Cell:
    def __init__(self, drawing, grid, mirrored):
        self.drawing, self.grid, self.mirrored = drawing, grid, mirrored
        self.f = frame(grid)
        self.left = -grid.pitch_x // 2
        self.right = self.left + grid.pitch_x

    def at(self, offset):
        return self.f.y(offset, self.mirrored)

    def span(self, layer, x1, x2, low, high):
        """A box from x1 to x2 between two inverter offsets, in whichever order they fall."""
        y1, y2 = self.at(low), self.at(high)
        return self.drawing.box(layer, x1, min(y1, y2), x2, max(y1, y2))

    def between(self, layer, x1, x2, y1, y2):
        """A box between two site heights given in either order."""
        return self.drawing.box(layer, x1, min(y1, y2), x2, max(y1, y2))


def _mim(drawing, grid):
    for layer, box in (("capm", grid.capm), ("met3", grid.plate), ("met4", grid.cover)):
        drawing.box(layer, box.left, box.bottom, box.right, box.top)
    drawing.cuts("via3", grid.cover, "m4.3")


def _rails(c):
    """vss and vref rails with their taps across the whole site, and the nwell up to the vref edge."""
    d, f = c.drawing, c.f
    tap_half = r("licon.1") // 2 + r("licon.7")
    for net, offset, implant, grow in (("vss", 0, "psdm", r("psd.5a")), ("vref", f.height, "nsdm", r("nsd.5a"))):
        y = c.at(offset)
        d.box("met1", c.left, y - RAIL // 2, c.right, y + RAIL // 2)
        # the taps stop short of the site's sides, where the nwell ends at the array's edge
        inset = r("difftap.10")
        d.box("tap", c.left + inset, y - tap_half, c.right - inset, y + tap_half)
        d.box(implant, c.left, y - tap_half - grow, c.right, y + tap_half + grow)
        strip = db.Box(c.left + inset + r("licon.7"), y - r("licon.1") // 2,
                       c.right - inset - r("licon.7"), y + r("licon.1") // 2)
        d.cuts("licon", strip)
        d.box("li1", strip.left - r("li.5"), strip.bottom, strip.right + r("li.5"), strip.top)
        d.cuts("mcon", strip)
    c.span("nwell", c.left, c.right, f.p_diff - r("difftap.8"), f.height + tap_half + r("difftap.10"))


def _devices(c, x_source, x_drain, reach):
    """Both devices with their source and drain contacts, sources on li1 to their rails."""
    d, f = c.drawing, c.f
    contact = r("licon.1")
    for low, width, implant, grow, rail in ((f.n_diff, WN, "nsdm", r("nsd.5a"), 0),
                                            (f.p_diff, WP, "psdm", r("psd.5a"), f.height)):
        high = low + um(width)
        diff = c.span("diff", GATE_X - reach, GATE_X + reach, low, high)
        grown = diff.enlarged(grow, grow)
        d.box(implant, grown.left, grown.bottom, grown.right, grown.top)
        for x in (x_source, x_drain):
            d.cuts("licon", db.Box(x - contact // 2, diff.bottom, x + contact // 2, diff.top),
                   enclosure=(0, r("licon.5c")))
        # the source's li1 runs from the far end of its contacts to the rail
        far = high - r("licon.5c") + r("li.5") if rail == 0 else low + r("licon.5c") - r("li.5")
        c.span("li1", x_source - contact // 2, x_source + contact // 2, far, rail)


def draw(layout, w, name=None, mirrored=False, gate=None, output=True, pins=True):
    """The unit cell of w um on its site, capm centred on the origin as in the array.

    mirrored turns the inverter upside down, so two rows share a vref rail and one nwell.
    gate is None for the cell's own input pad, TIED for an input on vref (the output then
    sits at vss), or the site height in dbu of the met2 control track that the array runs
    past it. output False leaves the inverter's output off the plate.
    """
    grid = site.grid(w)
    drawing = Drawing(layout, name or name_for(w, mirrored, gate, output))
    c = _Cell(drawing, grid, mirrored)
    f = c.f
    _mim(drawing, grid)
    _rails(c)

    contact = r("licon.1")
    half_l = um(LENGTH) // 2
    x_source, x_drain = columns()
    reach = x_drain - GATE_X + contact // 2 + r("licon.5a")
    _devices(c, x_source, x_drain, reach)

    # gate and its contact between the devices, on the source side
    p_high = f.p_diff + um(WP)
    c.span("poly", GATE_X - half_l, GATE_X + half_l, f.n_diff - r("poly.8"), p_high + r("poly.8"))
    licon = c.span("licon", x_source - contact // 2, x_source + contact // 2, f.gate_contact, f.gate_contact + contact)
    drawing.box("poly", licon.left - r("licon.8a"), licon.bottom - r("licon.8"), GATE_X + half_l, licon.top + r("licon.8"))
    npc = licon.enlarged(r("licon.15"), r("licon.15"))
    drawing.box("npc", npc.left, npc.bottom, npc.right, npc.top)
    # widened to the left for li1's least area
    drawing.box("li1", licon.left - r("li.5") - 40, licon.bottom, licon.right + r("li.5"), licon.top)
    drawing.box("mcon", licon.left, licon.bottom, licon.right, licon.top)

    strap = r("via.1a") // 2 + r("via.4a")
    gate_y = licon.center().y
    via_half = r("via.1a") // 2
    if gate == TIED:
        end = c.at(f.height)
        c.between("met1", x_source - strap, x_source + strap,
                  gate_y - (contact // 2 + r("m1.5")) * (1 if end > gate_y else -1), end)
    else:
        low, high = track_span(grid)
        end = site.snap((low + high) // 2) if gate is None else gate
        if not low <= end <= high:
            raise RuleError("m2.2", f"a control track at {end} dbu is outside {low} to {high} on a {w} um site")
        sense = 1 if end > gate_y else -1
        c.between("met1", x_source - strap, x_source + strap,
                  gate_y - (contact // 2 + r("m1.5")) * sense, end + (via_half + r("via.5a")) * sense)
        drawing.box("via", x_source - via_half, end - via_half, x_source + via_half, end + via_half)
        in_pad = drawing.box("met2", x_source - via_half - r("m2.4"), end - via_half - r("m2.5"),
                             x_source + via_half + r("m2.4"), end + via_half + r("m2.5"))

    # drains joined on li1, and the output down to the plate's landing
    c.span("li1", x_drain - contact // 2, x_drain + contact // 2,
           f.n_diff + r("licon.5c") - r("li.5"), p_high - r("licon.5c") + r("li.5"))
    # the output leaves from the contact nearer the landing, the nfet's, or the pfet's when mirrored
    near = f.n_diff + r("licon.5c") if not mirrored else p_high - r("licon.5c") - contact
    mcon = c.span("mcon", x_drain - contact // 2, x_drain + contact // 2, near, near + contact)
    landing = f.bottom + f.landing
    via_y = landing + r("via2.1a") // 2
    c.between("met1", x_drain - strap, x_drain + strap, min(via_y - via_half - r("via.5a"), mcon.bottom - r("m1.5")),
              max(via_y + via_half + r("via.5a"), mcon.top + r("m1.5")))
    drawing.box("via", x_drain - via_half, via_y - via_half, x_drain + via_half, via_y + via_half)
    cut = r("via2.1a")
    out_pad = drawing.box("met2", x_drain - cut // 2 - r("via2.4"), landing - r("via2.5"),
                          x_drain + cut // 2 + r("via2.4"), landing + cut + r("via2.5"))
    if output:
        drawing.box("via2", x_drain - cut // 2, landing, x_drain + cut // 2, landing + cut)

    if pins:
        drawing.pin("met4", "top", grid.cover)
        for net, offset in (("vss", 0), ("vref", f.height)):
            y = c.at(offset)
            drawing.pin("met1", net, db.Box(c.left, y - RAIL // 2, c.right, y + RAIL // 2))
        if gate is None:
            drawing.pin("met2", "in", in_pad)
        drawing.pin("met2", "out", out_pad)
    return drawing
