import klayout.db as db
import pytest

from shimtile import build, floorplan, layoutcheck, tech
from shimtile.blocks import cdac7
from shimtile.draw import new_layout


@pytest.fixture(scope="module")
def built(tmp_path_factory):
    path = build.build_cell("cdac7", tmp_path_factory.mktemp("gds"))
    return layoutcheck.load(path)


def own(layout, cell, name):
    return db.Region(cell.shapes(layout.layer(*tech.layer(name)))).merged()


def test_bounding_box_is_the_floor_plan():
    layout = new_layout()
    array = build.sized_array(layout, "carray7_cdac7")
    strip = build.sized_strip(layout, "cdac7_strip")
    plan = floorplan.arrange(array.cell.bbox(), strip.drawing.cell.bbox())
    block = cdac7.draw(layout, "cdac7", array, strip)
    assert block.cell.bbox() == plan.block
    assert plan.width_um * plan.height_um == pytest.approx(build.sized()["area_um2"], rel=1e-9)


def test_ports_and_bit_labels(built):
    layout, cell = built
    found = cdac7.labels(layout, cell)
    assert {net for net, (_, _, box) in found.items() if box is not None} == set(cdac7.PORTS)
    assert {net for net, (_, _, box) in found.items() if box is None} == set(cdac7.BITS)


def test_layout_figures(built):
    figures = layoutcheck.check(*built)
    assert figures.centroid_error_um == 0
    assert figures.dummy_ring == 1 and figures.guard_ring == 1
    assert figures.cap_area_ratio >= 0.40
    assert figures.cap_area_ratio == pytest.approx(build.sized()["ratio"], rel=1e-6)
    assert sorted(figures.groups) == ["bit1", "bit2", "bit3", "bit4", "bit5", "bit6", "lsb"]


def test_top_keeps_clear_of_the_bit_wires(built):
    layout, cell = built
    found = cdac7.labels(layout, cell)
    points = [found[net][1] for net in cdac7.BITS]
    wires = own(layout, cell, "met3")
    bits = db.Region([polygon for polygon in wires.each() if any(polygon.inside(point) for point in points)])
    assert bits.count() == len(cdac7.BITS)
    top = own(layout, cell, "met4") + own(layout, cell, "met5") + (wires - bits)
    assert (top.sized(2000) & bits).is_empty()
