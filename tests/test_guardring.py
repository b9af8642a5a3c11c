import pytest

from conftest import region, um
from shimtile import tech
from shimtile.cells import guardring
from shimtile.draw import RuleError


def closed(reg):
    """One polygon with exactly one hole: a closed ring."""
    polygons = list(reg.each())
    return len(polygons) == 1 and polygons[0].holes() == 1


@pytest.mark.parametrize("kind", ["p", "n"])
def test_ring_layers_closed(layout, kind):
    cell = guardring.draw(layout, 3.0, 2.0, 0.41, kind=kind).cell
    for name in ("tap", "li1", "met1", "psdm" if kind == "p" else "nsdm"):
        assert closed(region(layout, cell, name)), name
    tap = region(layout, cell, "tap")
    inner = tap.holes()
    assert (inner.bbox().width(), inner.bbox().height()) == (3000, 2000)


def test_implant_and_well_enclosure(layout):
    cell = guardring.draw(layout, 2.0, 2.0, 0.41, kind="n").cell
    tap = region(layout, cell, "tap")
    nsdm = region(layout, cell, "nsdm")
    nwell = region(layout, cell, "nwell")
    assert (tap.sized(um(tech.rule("nsd.5a"))) - nsdm).is_empty()
    assert (tap.sized(um(tech.rule("difftap.10"))) - nwell).is_empty()
    assert nwell.count() == 1 and list(nwell.each())[0].holes() == 0

    cell = guardring.draw(layout, 2.0, 2.0, 0.41, kind="p", name="pr").cell
    assert region(layout, cell, "nwell").is_empty()
    assert (region(layout, cell, "tap").sized(um(tech.rule("psd.5a"))) - region(layout, cell, "psdm")).is_empty()


def test_contacts_inside_tap(layout):
    cell = guardring.draw(layout, 2.0, 2.0, 0.41).cell
    tap = region(layout, cell, "tap")
    licon = region(layout, cell, "licon")
    mcon = region(layout, cell, "mcon")
    assert licon.count() > 8 and mcon.count() > 8
    assert (licon - tap.sized(-um(tech.rule("licon.7")))).is_empty()
    assert licon.space_check(um(tech.rule("licon.2"))).is_empty()
    assert mcon.space_check(um(tech.rule("ct.2"))).is_empty()
    met1 = region(layout, cell, "met1")
    assert (mcon.sized(um(tech.rule("m1.5"))) - met1).is_empty()


def test_ring_width_licon7(layout):
    guardring.draw(layout, 2.0, 2.0, 0.41)
    with pytest.raises(RuleError) as error:
        guardring.draw(layout, 2.0, 2.0, 0.405)
    assert error.value.rule == "licon.7"


def test_ring_width_tap_rule(layout):
    with pytest.raises(RuleError) as error:
        guardring.draw(layout, 2.0, 2.0, 0.145)
    assert error.value.rule == "difftap.1"


@pytest.mark.parametrize("kind,rule_name", [("p", "psdm.1"), ("n", "nsdm.1")])
def test_opening_too_small(layout, kind, rule_name):
    guardring.draw(layout, 0.63, 0.63, 0.41, kind=kind)
    with pytest.raises(RuleError) as error:
        guardring.draw(layout, 0.625, 1.0, 0.41, kind=kind)
    assert error.value.rule == rule_name
    with pytest.raises(RuleError):
        guardring.draw(layout, 1.0, 0.625, 0.41, kind=kind)


@pytest.mark.parametrize("bad", [-1.0, 2.0001, float("nan"), "2"])
def test_bad_opening(layout, bad):
    with pytest.raises(RuleError):
        guardring.draw(layout, bad, 2.0, 0.41)


def test_kind(layout):
    with pytest.raises(ValueError):
        guardring.draw(layout, 2.0, 2.0, 0.41, kind="x")


def test_pin_net(layout):
    for kind, net in (("p", "vss"), ("n", "vdd")):
        cell = guardring.draw(layout, 2.0, 2.0, 0.41, kind=kind, name=f"r{kind}").cell
        index = layout.layer(*tech.layer("met1", "label"))
        assert [s.text.string for s in cell.shapes(index).each()] == [net]
