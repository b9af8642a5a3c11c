"""Boxes, cut arrays, labels and pins on the 5 nm grid over klayout.db."""

import math
import numbers

import klayout.db as db

from shimtile import tech

GRID = round(tech.GRID_UM / tech.DBU_UM)


class RuleError(ValueError):
    """A size or place that breaks a drawing rule."""

    def __init__(self, rule_name, message):
        self.rule = rule_name
        super().__init__(f"{rule_name}: {message}")


def check_number(value, what):
    if isinstance(value, bool) or not isinstance(value, numbers.Real):
        raise RuleError("x.1b", f"{what} = {value!r} is not a number")
    if not math.isfinite(value):
        raise RuleError("x.1b", f"{what} = {value!r} is not a finite number")


def to_dbu(value, what="coordinate"):
    """A length in um as an integer number of database units on the grid."""
    check_number(value, what)
    steps = value / tech.GRID_UM
    nearest = round(steps)
    if abs(steps - nearest) > 1e-6:
        raise RuleError("x.1b", f"{what} = {value} um is off the {tech.GRID_UM} um grid")
    return nearest * GRID


def rule_dbu(name):
    """A drawing rule's value in database units."""
    return to_dbu(tech.rule(name))


def to_um(dbu):
    return dbu * tech.DBU_UM


def check_size(value, rule_name, what):
    """A positive length on the grid that is at least the rule's value."""
    dbu = to_dbu(value, what)
    if dbu <= 0:
        raise RuleError(rule_name, f"{what} = {value} um is not positive")
    if dbu < to_dbu(tech.rule(rule_name)):
        raise RuleError(rule_name, f"{what} = {value} um is below {tech.rule(rule_name)} um")
    return dbu


def new_layout():
    layout = db.Layout()
    layout.dbu = tech.DBU_UM
    return layout


class Drawing:
    """One cell, drawn in integer database units."""

    def __init__(self, layout, name):
        self.layout = layout
        self.cell = layout.create_cell(name)

    def shapes(self, name, purpose="drawing"):
        number, datatype = tech.layer(name, purpose)
        return self.cell.shapes(self.layout.layer(number, datatype))

    def _grid_box(self, name, x1, y1, x2, y2):
        for value in (x1, y1, x2, y2):
            if int(value) != value or value % GRID:
                raise RuleError("x.1b", f"{name} corner {value} dbu is off the grid")
        box = db.Box(int(x1), int(y1), int(x2), int(y2))
        if box.empty() or box.width() <= 0 or box.height() <= 0:
            raise RuleError(tech.MIN_WIDTH.get(name, "x.1b"), f"{name} box {box} is empty")
        return box

    def _check_width(self, name, width, what):
        rule_name = tech.MIN_WIDTH.get(name)
        if rule_name and width < to_dbu(tech.rule(rule_name)):
            raise RuleError(rule_name, f"{name} {what} is narrower than {tech.rule(rule_name)} um")

    def box(self, name, x1, y1, x2, y2):
        """Rectangle in dbu, checked against the layer's least width."""
        box = self._grid_box(name, x1, y1, x2, y2)
        self._check_width(name, min(box.width(), box.height()), f"box {box}")
        self.shapes(name).insert(box)
        return box

    def ring(self, name, outer, width):
        """Closed rectangular ring inside outer, drawn as four boxes.

        Only the ring width is held to the layer's least width, because the
        short sides between the long ones merge with them.
        """
        x1, y1, x2, y2 = outer.left, outer.bottom, outer.right, outer.top
        self._check_width(name, width, f"ring {outer}")
        if 2 * width >= min(x2 - x1, y2 - y1):
            raise RuleError(tech.MIN_WIDTH.get(name, "x.1b"), f"{name} ring {outer} has no opening")
        shapes = self.shapes(name)
        for corners in ((x1, y1, x2, y1 + width), (x1, y2 - width, x2, y2),
                        (x1, y1 + width, x1 + width, y2 - width),
                        (x2 - width, y1 + width, x2, y2 - width)):
            shapes.insert(self._grid_box(name, *corners))

    def cuts(self, name, region, enclosure_rule=None, enclosure=None):
        """The largest centred array of cuts inside region, less an enclosure.

        enclosure is in dbu, one number or an (x, y) pair, and defaults to
        the value of enclosure_rule. Returns the number of cuts; fails when
        not even one fits.
        """
        size_rule, space_rule = tech.CUTS[name]
        size = to_dbu(tech.rule(size_rule))
        pitch = size + to_dbu(tech.rule(space_rule))
        if enclosure is None:
            enclosure = to_dbu(tech.rule(enclosure_rule)) if enclosure_rule else 0
        enclose_x, enclose_y = enclosure if isinstance(enclosure, tuple) else (enclosure, enclosure)
        inner = db.Box(region.left + enclose_x, region.bottom + enclose_y,
                       region.right - enclose_x, region.top - enclose_y)
        width, height = inner.right - inner.left, inner.top - inner.bottom
        if width < size or height < size:
            raise RuleError(enclosure_rule or size_rule,
                            f"no {name} cut of {tech.rule(size_rule)} um fits in {region}")
        columns = (width - size) // pitch + 1
        rows = (height - size) // pitch + 1
        x0 = inner.left + ((width - (columns - 1) * pitch - size) // 2) // GRID * GRID
        y0 = inner.bottom + ((height - (rows - 1) * pitch - size) // 2) // GRID * GRID
        shapes = self.shapes(name)
        for column in range(columns):
            for row in range(rows):
                x = x0 + column * pitch
                y = y0 + row * pitch
                shapes.insert(db.Box(x, y, x + size, y + size))
        return columns * rows

    def label(self, name, text, x, y):
        self.shapes(name, "label").insert(db.Text(text, db.Trans(db.Point(int(x), int(y)))))

    def pin(self, name, text, box):
        """Port on metal: a pin shape and a label at its centre."""
        self.shapes(name, "pin").insert(box)
        centre = box.center()
        self.label(name, text, centre.x, centre.y)

    def place(self, child, x=0, y=0):
        self.cell.insert(db.CellInstArray(child.cell_index(), db.Trans(db.Point(int(x), int(y)))))

    def bbox(self):
        return self.cell.bbox()
