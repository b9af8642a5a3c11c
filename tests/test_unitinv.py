import klayout.db as db
import pytest

from conftest import region, um
from shimtile.cells import site, unitinv
from shimtile.draw import RuleError, new_layout


def drawn(w, **options):
    layout = new_layout()
    cell = unitinv.draw(layout, w, **options).cell
    return layout, cell


def channels(layout, cell):
    """Each gate's (width along the poly, height) in dbu, lowest first."""
    gates = region(layout, cell, "poly") & region(layout, cell, "diff")
    return sorted(((box.height(), box.bottom) for box in (polygon.bbox() for polygon in gates.each())),
                  key=lambda item: item[1])


@pytest.mark.parametrize("w", [3.5, 4.3])
def test_inverter_under_the_plate(w):
    layout, cell = drawn(w)
    plate = region(layout, cell, "met3")
    found = channels(layout, cell)
    assert [width for width, _ in found] == [um(unitinv.WN), um(unitinv.WP)]
    assert (region(layout, cell, "diff") - plate).is_empty()
    assert (region(layout, cell, "poly") - plate).is_empty()
    well = region(layout, cell, "nwell").bbox()
    nfet, pfet = (bottom for _, bottom in found)
    assert well.bottom > nfet and well.bottom < pfet
    g = site.grid(w)
    assert cell.bbox().width() == g.pitch_x


def test_mirrored_inverter_has_its_pfet_below():
    layout, cell = drawn(3.5, mirrored=True)
    found = channels(layout, cell)
    assert [width for width, _ in found] == [um(unitinv.WP), um(unitinv.WN)]
    g = site.grid(3.5)
    frame = unitinv.frame(g)
    assert region(layout, cell, "nwell").bbox().bottom < frame.bottom


def test_output_on_the_plate_or_open():
    layout, cell = drawn(3.5)
    assert region(layout, cell, "via2").count() == 1
    layout, cell = drawn(3.5, output=False)
    assert region(layout, cell, "via2").is_empty()


def test_tied_input_runs_to_vref():
    g = site.grid(3.5)
    frame = unitinv.frame(g)
    for mirrored, rail in ((False, frame.bottom + frame.height), (True, frame.bottom)):
        layout, cell = drawn(3.5, gate=unitinv.TIED, mirrored=mirrored)
        # only the output's via1 is left
        assert region(layout, cell, "via").count() == 1
        met1 = region(layout, cell, "met1")
        rails = met1.interacting(db.Region(db.Box(-10, rail - 10, 10, rail + 10)))
        assert rails.count() == 1


@pytest.mark.parametrize("w", [3.5, 4.3])
def test_track_span_clears_the_output_pad_and_the_rails(w):
    g = site.grid(w)
    low, high = unitinv.track_span(g)
    layout, cell = drawn(w, output=True, gate=low)
    met2 = region(layout, cell, "met2")
    assert met2.count() == 2
    assert met2.space_check(um(0.14)).is_empty()
    unitinv.draw(new_layout(), w, gate=high)
    for outside in (low - 5, high + 5):
        with pytest.raises(RuleError):
            unitinv.draw(new_layout(), w, gate=outside)


def test_inverter_fits_under_a_plate_from_1p615_um():
    unitinv.frame(site.grid(1.615))
    with pytest.raises(RuleError, match="capm.1"):
        unitinv.frame(site.grid(1.61))


def test_names():
    assert unitinv.name_for(3.5) == "unitinv_3p5"
    assert unitinv.name_for(4.3, True, unitinv.TIED, False) == "unitinv_4p3_m_tied_open"
    assert unitinv.name_for(3.5, False, -1505) == "unitinv_3p5_g-1505"
    assert unitinv.name_for(3.5, True) != unitinv.name_for(3.5)
