import math

import klayout.db as db
import pytest

from shimtile import tech
from shimtile.draw import Drawing, RuleError, check_size, to_dbu


@pytest.mark.parametrize("value", [0.0, 0.005, 1.0, -2.5, 123.455])
def test_on_grid(value):
    assert to_dbu(value) == round(value * 1000)


@pytest.mark.parametrize("value", [0.0025, 1.001, 0.0049, 7.1234])
def test_off_grid_fails(value):
    with pytest.raises(RuleError) as error:
        to_dbu(value)
    assert error.value.rule == "x.1b"


@pytest.mark.parametrize("value", [float("nan"), float("inf"), "1.0", None, True])
def test_not_a_number_fails(value):
    with pytest.raises(RuleError):
        to_dbu(value)


def test_size_rule_named():
    assert check_size(1.0, "capm.1", "w") == 1000
    with pytest.raises(RuleError, match="capm.1"):
        check_size(0.995, "capm.1", "w")
    with pytest.raises(RuleError, match="capm.1"):
        check_size(-1.0, "capm.1", "w")


@pytest.mark.parametrize("name", sorted(tech.MIN_WIDTH))
def test_min_width_each_layer(layout, name):
    rule_name = tech.MIN_WIDTH[name]
    least = to_dbu(tech.rule(rule_name))
    drawing = Drawing(layout, "t")
    drawing.box(name, 0, 0, least, 10 * least)
    with pytest.raises(RuleError) as error:
        drawing.box(name, 0, 0, least - 5, 10 * least)
    assert error.value.rule == rule_name


def test_box_off_grid(layout):
    with pytest.raises(RuleError, match="x.1b"):
        Drawing(layout, "t").box("met3", 0, 0, 302, 400)


@pytest.mark.parametrize("name", sorted(tech.CUTS))
def test_cuts_size_and_pitch(layout, name):
    size_rule, space_rule = tech.CUTS[name]
    size, space = to_dbu(tech.rule(size_rule)), to_dbu(tech.rule(space_rule))
    drawing = Drawing(layout, "t")
    count = drawing.cuts(name, db.Box(0, 0, 3 * size + 2 * space, size))
    assert count == 3
    boxes = sorted((shape.box for shape in drawing.shapes(name).each()), key=lambda b: b.left)
    assert all(box.width() == size and box.height() == size for box in boxes)
    assert [b.left for b in boxes] == [0, size + space, 2 * (size + space)]

    drawing = Drawing(layout, "u")
    assert drawing.cuts(name, db.Box(0, 0, 3 * size + 2 * space - 5, size)) == 2


def test_cuts_enclosure_named(layout):
    size = to_dbu(tech.rule("via3.1"))
    enclosure = to_dbu(tech.rule("capm.4"))
    drawing = Drawing(layout, "t")
    assert drawing.cuts("via3", db.Box(0, 0, size + 2 * enclosure, size + 2 * enclosure), "capm.4") == 1
    with pytest.raises(RuleError) as error:
        drawing.cuts("via3", db.Box(0, 0, size + 2 * enclosure - 5, size + 2 * enclosure), "capm.4")
    assert error.value.rule == "capm.4"


def test_cut_array_centred_on_grid(layout):
    drawing = Drawing(layout, "t")
    drawing.cuts("licon", db.Box(0, 0, 1235, 415), "licon.7")
    for shape in drawing.shapes("licon").each():
        box = shape.box
        assert all(value % 5 == 0 for value in (box.left, box.bottom, box.right, box.top))
        assert box.left >= 120 and box.right <= 1235 - 120
    left = min(s.box.left for s in drawing.shapes("licon").each())
    right = max(s.box.right for s in drawing.shapes("licon").each())
    assert abs(left - (1235 - right)) <= 5


def test_unknown_purpose():
    with pytest.raises(ValueError):
        tech.layer("met3", "text")
    with pytest.raises(ValueError):
        tech.layer("tap", "pin")


def test_rules_are_positive():
    for rule in tech.RULES.values():
        assert rule.value > 0 and math.isfinite(rule.value), rule.name
