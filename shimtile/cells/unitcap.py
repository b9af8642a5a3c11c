"""Unit MIM capacitor: met3 bottom plate, capm top plate with via3 to met4."""

import klayout.db as db

from shimtile import tech
from shimtile.draw import Drawing, RuleError, check_size, to_dbu


def check(w, l):
    """Plate size in dbu, or a RuleError naming the broken rule."""
    w_dbu = check_size(w, "capm.1", "w")
    l_dbu = check_size(l, "capm.1", "l")
    ratio = max(w_dbu, l_dbu) / min(w_dbu, l_dbu)
    if ratio > tech.rule("capm.6"):
        raise RuleError("capm.6", f"aspect ratio {ratio:.1f} of {w} x {l} um is above {tech.rule('capm.6')}")
    return w_dbu, l_dbu


def name_for(w, l):
    def short(value):
        return f"{value:g}".replace(".", "p")
    return f"unitcap_{short(w)}x{short(l)}"


def draw(layout, w, l, name=None, pins=True):
    """One sky130_fd_pr__cap_mim_m3_1 of w by l um, capm centred on the origin."""
    w_dbu, l_dbu = check(w, l)
    drawing = Drawing(layout, name or name_for(w, l))

    half_w, half_l = w_dbu // 2, l_dbu // 2
    # odd sizes in grid steps keep the plate on the grid, one step off centre
    x1, y1 = -half_w // 5 * 5, -half_l // 5 * 5
    capm = drawing.box("capm", x1, y1, x1 + w_dbu, y1 + l_dbu)

    rim = to_dbu(tech.rule("capm.3"))
    bottom = drawing.box("met3", capm.left - rim, capm.bottom - rim, capm.right + rim, capm.top + rim)

    drawing.cuts("via3", capm, "capm.4")
    cover = capm.enlarged(to_dbu(tech.rule("m4.3")) - to_dbu(tech.rule("capm.4")))
    top = drawing.box("met4", cover.left, cover.bottom, cover.right, cover.top)

    if pins:
        drawing.pin("met4", "top", top)
        drawing.pin("met3", "bot", db.Box(bottom.left, capm.bottom, capm.left, capm.top))
    return drawing
