"""Arrangement of cdac7: the array above the strip of switch and drivers, one p+ ring around both."""

from dataclasses import dataclass

import klayout.db as db

from shimtile import tech
from shimtile.cells import guardring
from shimtile.draw import to_dbu

# the bit, top and input wires run between the array's ports and the strip on
# met2 and met3; room for ten tracks at the met3 pitch
CHANNEL_TRACKS = 10
CLEARANCE = 0.5


def track_pitch():
    """Pitch in dbu of the channel's met3 tracks: a wire wide enough to enclose a via2 (m3.4 on each side), and m3.2."""
    return to_dbu(tech.rule("via2.1a") + 2 * tech.rule("m3.4") + tech.rule("m3.2"))


def channel():
    """Height in dbu of the wiring channel between the array and the strip."""
    return CHANNEL_TRACKS * track_pitch()


def ring_margin():
    """Distance in dbu from the enclosed cells to the outside of the block's guard ring."""
    return to_dbu(CLEARANCE) + to_dbu(guardring.least_width()) + to_dbu(tech.rule("psd.5a"))


@dataclass(frozen=True)
class Plan:
    """Offsets of the array and the strip, the ring's inner box and the block's box, in dbu."""

    array_offset: tuple
    strip_offset: tuple
    inner: db.Box
    block: db.Box

    @property
    def width_um(self):
        return self.block.width() * tech.DBU_UM

    @property
    def height_um(self):
        return self.block.height() * tech.DBU_UM

    @property
    def area_um2(self):
        return self.width_um * self.height_um


def arrange(array, strip):
    """The array centred above the strip, from the two cells' bounding boxes in dbu."""
    width = max(array.width(), strip.width())
    strip_x = (width - strip.width()) // 2 // 5 * 5 - strip.left
    array_x = (width - array.width()) // 2 // 5 * 5 - array.left
    strip_y = -strip.bottom
    array_y = strip.height() + channel() - array.bottom
    inner = db.Box(0, 0, width, strip.height() + channel() + array.height())
    margin = ring_margin()
    return Plan((array_x, array_y), (strip_x, strip_y), inner, inner.enlarged(margin, margin))
