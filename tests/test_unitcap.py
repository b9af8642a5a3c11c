import pytest

from conftest import region, um
from shimtile import tech
from shimtile.cells import unitcap
from shimtile.draw import RuleError


@pytest.mark.parametrize("w,l", [(1.0, 1.0), (4.0, 4.0), (3.75, 3.75), (1.005, 2.5), (1.0, 20.0)])
def test_plates_and_enclosures(layout, w, l):
    cell = unitcap.draw(layout, w, l).cell
    capm = region(layout, cell, "capm")
    assert capm.count() == 1
    box = capm.bbox()
    assert (box.width(), box.height()) == (um(w), um(l))

    met3 = region(layout, cell, "met3").bbox()
    rim = um(tech.rule("capm.3"))
    assert met3 == box.enlarged(rim, rim)

    vias = region(layout, cell, "via3")
    assert vias.count() >= 1
    assert (vias - capm.sized(-um(tech.rule("capm.4")))).is_empty()
    for via in vias.each():
        assert via.bbox().width() == um(tech.rule("via3.1"))
    assert vias.space_check(um(tech.rule("via3.2"))).is_empty()

    met4 = region(layout, cell, "met4")
    assert (vias.sized(um(tech.rule("m4.3"))) - met4).is_empty()


def test_least_unit_is_capm1(layout):
    unitcap.draw(layout, tech.rule("capm.1"), tech.rule("capm.1"))
    with pytest.raises(RuleError) as error:
        unitcap.draw(layout, 0.995, 1.0)
    assert error.value.rule == "capm.1"
    with pytest.raises(RuleError, match="capm.1"):
        unitcap.draw(layout, 1.0, 0.995)


def test_aspect_ratio_capm6(layout):
    unitcap.draw(layout, 1.0, 20.0)
    with pytest.raises(RuleError) as error:
        unitcap.draw(layout, 1.0, 20.005)
    assert error.value.rule == "capm.6"


@pytest.mark.parametrize("w", [2.0025, -4.0, 0.0, float("nan"), "4", None])
def test_bad_sizes(layout, w):
    with pytest.raises(RuleError):
        unitcap.draw(layout, w, 4.0)


def test_pins_on_metal(layout):
    cell = unitcap.draw(layout, 2.0, 2.0).cell
    texts = {}
    for name in ("met3", "met4"):
        index = layout.layer(*tech.layer(name, "label"))
        for shape in cell.shapes(index).each():
            texts[shape.text.string] = (name, shape.text.trans.disp)
    assert set(texts) == {"top", "bot"}
    assert texts["top"][0] == "met4" and texts["bot"][0] == "met3"
    # bot sits on the met3 rim, clear of capm
    name, point = texts["bot"]
    assert not region(layout, cell, "capm").bbox().contains(point)
    assert region(layout, cell, "met3").bbox().contains(point)


def test_names():
    assert unitcap.name_for(4.0, 4.0) == "unitcap_4x4"
    assert unitcap.name_for(3.75, 1.0) == "unitcap_3p75x1"
