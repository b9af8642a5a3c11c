"""The site of one unit of a capacitor array: plate, cover, pitches, top-plate arms and the track span."""

from dataclasses import dataclass

import klayout.db as db

from shimtile.cells import unitcap
from shimtile.draw import RuleError
from shimtile.draw import rule_dbu as r

# bit tracks keep this far from under the top-plate arms, so no bit wire runs beside the top node
ARM_CLEARANCE = r("m4.5b")


def snap(value):
    return value // 5 * 5


@dataclass(frozen=True)
class Grid:
    """One site of the array in dbu, capm at the origin of site (0, 0)."""

    w: int
    capm: db.Box
    plate: db.Box
    cover: db.Box
    tie: db.Box
    pitch_x: int
    pitch_y: int
    arm: int
    lane: tuple
    centre_y: int
    tips: dict
    tracks: tuple
    track_step: int

    @property
    def capacity(self):
        first, last = self.tracks
        return max(0, (last - first) // self.track_step + 1)

    def origin(self, site):
        return site[0] * self.pitch_x, site[1] * self.pitch_y


def grid(w):
    """The geometry of a w um unit: plate, cover, pitches, arms and the track span under a plate."""
    w_dbu, _ = unitcap.check(w, w)
    x1 = -snap(w_dbu // 2)
    capm = db.Box(x1, x1, x1 + w_dbu, x1 + w_dbu)

    # the plate is widened below for the via2 landing, clear of capm
    rim = r("capm.3")
    landing = r("capm.8") + r("via2.4") + r("via2.1a") + r("m3.4")
    plate = db.Box(capm.left - rim, capm.bottom - landing, capm.right + rim, capm.top + rim)
    space = max(r("capm.2b"), r("capm.11") - min(rim, landing))
    pitch_x, pitch_y = plate.width() + space, plate.height() + space

    # the landing also holds the via3 that ties a dummy's or a series unit's met4 to its plate
    tie_top = capm.bottom - r("capm.5")
    if tie_top - r("via3.1") - plate.bottom < r("via3.4"):
        raise RuleError("via3.4", "the via2 landing is too narrow to hold a via3")
    tab_top = tie_top + r("m4.3")

    # the cover stops short of capm's lower edge, so a tab that is not linked to it keeps m4.5b
    inset = r("capm.4") - r("m4.3")
    cover = db.Box(capm.left + inset, tab_top + r("m4.5b"), capm.right - inset, capm.top - inset)
    if cover.height() < r("via3.1") + 2 * r("m4.3"):
        raise RuleError("capm.1", f"a {w} um plate leaves no room for a via3 under its cover")

    arm = max(r("m4.1"), r("via3.1") + 2 * r("m4.3"))
    lane = (cover.right - arm, cover.right)
    middle = (lane[0] + lane[1]) // 2
    tie = db.Box(middle - r("via3.1") // 2, tie_top - r("via3.1"), middle + r("via3.1") // 2, tie_top)
    centre_y = capm.bottom + snap(w_dbu // 2)

    gap = r("m4.5b")
    right = plate.right + snap((space - gap) // 2)
    up = plate.top + snap((space - gap) // 2)
    tips = {"right": right, "left": right + gap - pitch_x, "up": up, "down": up + gap - pitch_y}

    # bit tracks under the plate, left of the arm lane
    pad = r("via2.1a") // 2 + r("via2.4")
    first = plate.left + r("via2.1a") // 2 + r("m3.4")
    last = lane[0] - ARM_CLEARANCE - pad
    step = pad + r("m2.2") + r("m2.1") // 2
    return Grid(w_dbu, capm, plate, cover, tie, pitch_x, pitch_y, arm, lane, centre_y, tips, (first, last), step)
