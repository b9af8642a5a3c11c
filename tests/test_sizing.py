import itertools
import json

import pytest

from conftest import ROOT
from shimtile import model, sizing


def test_ktc_bound_against_hand_figure():
    # kT at 85 C over 64 (0.5 x 1.62 V / 128)^2 = 4.945e-21 J / 2.563e-3 V2
    assert sizing.ktc_bound(1.62) == pytest.approx(1.929e-18, rel=2e-3)
    assert sizing.ktc_bound(1.98) < sizing.ktc_bound(1.62)


def test_budgets():
    assert sizing.tracking_budget() == pytest.approx(10 / 5.5452, rel=1e-4)
    assert sizing.settling_bound() == pytest.approx(5 / 4.8520, rel=1e-4)
    assert sizing.product_limit(1.62, 1.80) == pytest.approx(11.39, abs=0.01)


def test_product_just_past_the_limit():
    limit = sizing.product_limit(1.62, 1.80)
    assert not sizing.Reserve("tt_1v62", limit + 0.01, limit).met
    assert sizing.Reserve("tt_1v62", limit - 0.01, limit).met
    assert sizing.Reserve("tt_1v62", 11.41, 11.4).reserve_mv_ns == pytest.approx(-0.01)


RON = {"tt_1v62": 5500.0, "ss_1v62": 4300.0, "ff_1v98": 2100.0}


@pytest.mark.parametrize("order", [("tt_1v62", "ss_1v62"), ("ss_1v62", "tt_1v62")])
def test_worst_and_least_of_two_corners_in_both_orders(order):
    figures = {name: RON[name] for name in order}
    assert sizing.worst(figures) == ("tt_1v62", 5500.0)
    assert sizing.least(figures) == ("ss_1v62", 4300.0)


@pytest.mark.parametrize("order", list(itertools.permutations(RON)))
def test_worst_and_least_of_three_corners_in_every_order(order):
    figures = {name: RON[name] for name in order}
    assert sizing.worst(figures) == ("tt_1v62", 5500.0)
    assert sizing.least(figures) == ("ff_1v98", 2100.0)


def test_tie_goes_to_the_first_name():
    assert sizing.worst({"tt": 1.0, "ss": 1.0})[0] == "tt"
    assert sizing.least({"ss": 1.0, "tt": 1.0})[0] == "ss"


@pytest.mark.parametrize("pick", [sizing.worst, sizing.least])
@pytest.mark.parametrize("value", [None, "5500", float("nan"), float("inf"), True])
def test_missing_or_garbled_figure_fails(pick, value):
    with pytest.raises(sizing.SizingError, match="ss_1v62"):
        pick({"tt_1v62": 5500.0, "ss_1v62": value})


@pytest.mark.parametrize("pick", [sizing.worst, sizing.least])
def test_pick_of_nothing_fails(pick):
    with pytest.raises(sizing.SizingError):
        pick({})


@pytest.mark.parametrize("reverse", [False, True])
def test_area_sweep_takes_the_least_block_that_meets(reverse):
    points = [{"side_um": 4.0, "ratio": 0.399, "area_um2": 5000.0},
              {"side_um": 4.2, "ratio": 0.401, "area_um2": 5400.0},
              {"side_um": 4.4, "ratio": 0.43, "area_um2": 5800.0}]
    points = points[::-1] if reverse else points
    assert sizing.least_block(points, 0.40)["side_um"] == 4.2
    assert sizing.least_block(points, 0.42)["side_um"] == 4.4
    assert sizing.least_block(points, 0.99) is None


def test_energy_of_a_two_bit_array_by_hand():
    array = model.standard(2)
    # vin = 0.3 vref: b0 is tried and rejected. Trying it moves top to 0.55,
    # so b0 takes 1 (1 - 0.55) + 0.3 = 0.75 and b1 gives back 2 (0.7 - 0.45) = 0.5.
    # Rejecting it returns top to 0.3 and b1 draws the 0.5 again: 0.75 in all.
    assert sizing.hand_energy(array, 0.3) == pytest.approx(0.75, abs=1e-12)
    # vin = 0.6 vref: b1 is rejected (top 0.1, nothing on vref), b0 is kept
    # (top 0.35, b0 draws 0.65 + 0.1 = 0.75), and the return to tracking moves
    # b1 from vss to vref with top from 0.35 to 0.6: 2 (0.4 + 0.35) = 1.5.
    assert sizing.hand_energy(array, 0.6) == pytest.approx(2.25, abs=1e-12)


def test_driver_sizes_on_grid():
    for wn, wp in ((0.1, 0.2), (2.2, 9.6), (7.77, 15.1)):
        nfet, pfet, count = sizing.driver_sizes(wn, wp)
        assert nfet >= wn and pfet >= wp
        for width in (nfet, pfet):
            assert round(width * 1000) % (5 * count) == 0 and width / count >= 0.42


def test_parse_signoff_output():
    line = "switch tt_1v62: ron_0v1=94.679, ron_peak_ohm=5320, ng_fall=1.7e-10, tracked=0.19..1.42\n"
    assert sizing.parse(line, ("ron_peak_ohm",)) == {"ron_peak_ohm": 5320.0}
    with pytest.raises(sizing.SizingError):
        sizing.parse(line, ("pedestal_mv_max",))
    with pytest.raises(sizing.SizingError):
        sizing.parse("ngspice: Error: no such vector\n", ("ron_peak_ohm",))
    with pytest.raises(sizing.SizingError):
        sizing.parse("", ("ron_peak_ohm",))
    with pytest.raises(sizing.SizingError, match="no number"):
        sizing.parse(line, ("tracked",))


def test_missing_and_garbled_limits(tmp_path):
    with pytest.raises(sizing.SizingError, match="missing"):
        sizing.limits(tmp_path / "none.toml")
    path = tmp_path / "bad.toml"
    path.write_text("[[spec]\nname = ")
    with pytest.raises(sizing.SizingError):
        sizing.limits(path)
    path.write_text('[[corner]]\nname = "tt"\nvdd = 1.8\n')
    with pytest.raises(sizing.SizingError, match="tracking"):
        sizing.limits(path)


def test_locked_limits_read():
    bounds = sizing.limits()
    assert bounds["tracking"] == 0.5 and bounds["cap_area"] == 0.40
    assert "tt_1v62" in bounds["corners"]


def test_missing_and_garbled_measurements(tmp_path):
    with pytest.raises(sizing.SizingError, match="missing"):
        sizing.read_measured(tmp_path / "none.json")
    path = tmp_path / "measured.json"
    path.write_text("{not json")
    with pytest.raises(sizing.SizingError):
        sizing.read_measured(path)
    path.write_text(json.dumps({"corners": {"tt": {"ron_peak_ohm": 1000.0, "ron_peak_vin_v": 0.9,
                                                     "r_down_ohm": 100.0, "r_up_ohm": 200.0}}}))
    with pytest.raises(sizing.SizingError, match="pedestal"):
        sizing.read_measured(path)
    path.write_text(json.dumps({"corners": {}}))
    with pytest.raises(sizing.SizingError):
        sizing.read_measured(path)


def test_missing_model_file(monkeypatch, tmp_path):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(sizing.kit.KitError):
        sizing.size(sizing.read_measured(), sizing.limits(), sides=[3.75])


def test_driver_nfet_widened_to_the_finger_count():
    assert sizing.driver_sizes(0.5, 4.0, 2.0) == (0.84, 4.0, 2)


def test_measurements_must_hold_every_corner(tmp_path):
    measured = json.loads((ROOT / "cells" / "sizing_measured.json").read_text())
    del measured["corners"]["ss_1v62"]
    path = tmp_path / "measured.json"
    path.write_text(json.dumps(measured))
    with pytest.raises(sizing.SizingError, match="ss_1v62"):
        sizing.read_measured(path, corners=sizing.limits()["corners"])
    path.write_text("[1]")
    with pytest.raises(sizing.SizingError):
        sizing.read_measured(path)


def test_garbled_limit_and_corner(tmp_path):
    text = (ROOT / "signoff" / "cdac7.limits.toml").read_text()
    path = tmp_path / "limits.toml"
    path.write_text(text.replace('name = "tracking"\ncell = "cdac7"\nfigure = "tracking.track_error_lsb"\nmax = 0.5',
                                 'name = "tracking"\ncell = "cdac7"\nfigure = "tracking.track_error_lsb"\nmax = "half"'))
    with pytest.raises(sizing.SizingError, match="tracking"):
        sizing.limits(path)
    path.write_text(text.replace('vdd = 1.62\ntemp = 27', 'temp = 27', 1))
    with pytest.raises(sizing.SizingError, match="vdd"):
        sizing.limits(path)


def two_corners(fast_first):
    # the slow corner sets the width; the fast one has a fifth of its time
    # constant and about three times its product, so its pedestal binds
    corners = {"slow": {"name": "slow", "vdd": 1.62}, "fast": {"name": "fast", "vdd": 1.98, "cap": "low", "res": "low"}}
    ron = {"slow": 5000.0, "fast": 1000.0}
    products = {"slow": 2.0, "fast": 6.0}
    order = ["fast", "slow"] if fast_first else ["slow", "fast"]
    return ({n: corners[n] for n in order}, {n: ron[n] for n in order}, {n: products[n] for n in order})


@pytest.mark.parametrize("fast_first", [True, False])
def test_fast_corner_binds_the_pedestal(fast_first):
    corners, ron, products = two_corners(fast_first)
    loads = {name: sizing.track_capacitance(4.0, corner) for name, corner in corners.items()}
    vdds = {name: corner["vdd"] for name, corner in corners.items()}
    # the width that gives the slow corner 1.44 ns
    width = sizing.SWITCH_W * ron["slow"] * loads["slow"] / 1.44e-9
    taus = sizing.corner_taus(ron, loads, width)
    assert taus["slow"] == pytest.approx(1.44)
    assert taus["fast"] < taus["slow"] / 5
    pedestals = sizing.pedestals_lsb(products, taus, vdds)
    # slow: 2.0 mV ns / 1.44 ns = 1.39 mV, 0.11 LSB at 1.62 V
    assert pedestals["slow"] == pytest.approx(2.0 / 1.44 / (1.62 / 128 * 1e3))
    assert pedestals["fast"] > 0.5 > pedestals["slow"]
    assert sizing.worst(pedestals)[0] == "fast"
    reserves = {name: sizing.Reserve(name, products[name], sizing.product_limit(vdds[name], taus[name]))
                for name in corners}
    assert reserves["slow"].met and not reserves["fast"].met


def test_pedestal_just_past_the_limit_at_its_own_corner():
    taus = {"tt": 1.0}
    lsb_mv = 1.8 / 128 * 1e3
    assert sizing.pedestals_lsb({"tt": 0.5 * lsb_mv * 1.001}, taus, {"tt": 1.8})["tt"] > 0.5
    assert sizing.pedestals_lsb({"tt": 0.5 * lsb_mv * 0.999}, taus, {"tt": 1.8})["tt"] < 0.5


def test_passives_of_a_corner():
    assert sizing.passives({"name": "tt"}) == "nom"
    assert sizing.passives({"name": "ss", "res": "high", "cap": "high"}) == "high"
    with pytest.raises(sizing.SizingError, match="mixes"):
        sizing.passives({"name": "odd", "res": "high", "cap": "low"})
    assert (sizing.track_capacitance(4.0, {"cap": "low", "res": "low"})
            < sizing.track_capacitance(4.0, {}) < sizing.track_capacitance(4.0, {"cap": "high", "res": "high"}))


def write_measured(tmp_path, measured):
    path = tmp_path / "measured.json"
    path.write_text(json.dumps(measured))
    return path


@pytest.mark.parametrize("crossing", list(sizing.CROSSINGS))
def test_missing_crossing_is_named(tmp_path, crossing):
    measured = json.loads((ROOT / "cells" / "sizing_measured.json").read_text())
    del measured["crossing"][crossing]
    with pytest.raises(sizing.SizingError, match=crossing):
        sizing.read_measured(write_measured(tmp_path, measured))


@pytest.mark.parametrize("crossing, figure", [("ff_1v62_85c", "pedestal_mv_max"), ("ss_1v62_0c", "pedestal_mv_max"),
                                              ("ff_1v98_85c", "ron_peak_ohm")])
def test_missing_crossing_figure_is_named(tmp_path, crossing, figure):
    measured = json.loads((ROOT / "cells" / "sizing_measured.json").read_text())
    del measured["crossing"][crossing][figure]
    with pytest.raises(sizing.SizingError, match=f"{crossing} has no usable {figure}"):
        sizing.read_measured(write_measured(tmp_path, measured))
    measured["crossing"][crossing][figure] = "fast"
    with pytest.raises(sizing.SizingError, match=figure):
        sizing.read_measured(write_measured(tmp_path, measured))


def test_missing_crossing_section(tmp_path):
    measured = json.loads((ROOT / "cells" / "sizing_measured.json").read_text())
    del measured["crossing"]
    with pytest.raises(sizing.SizingError, match="crossing"):
        sizing.read_measured(write_measured(tmp_path, measured))


def test_typical_corner_is_required():
    bounds = sizing.limits()
    bounds["corners"] = {name: c for name, c in bounds["corners"].items() if name != "tt"}
    with pytest.raises(sizing.SizingError, match="typical corner tt"):
        sizing.size(sizing.read_measured(), bounds, sides=[4.0])


def fake_yields(table):
    return lambda side, mim: table[side]


def test_matching_bound_below_the_sides_tried():
    mim = sizing.kit.mim("nom")
    side, yields, below = sizing.matching_bound(mim, [0.2, 0.1], fake_yields({0.1: 0.9, 0.2: 1.0}))
    assert (side, below) == (0.1, True)
    assert [s for s, _ in yields] == [0.1, 0.2]
    side, _, below = sizing.matching_bound(mim, [0.1, 0.2], fake_yields({0.1: 0.875, 0.2: 0.9}))
    assert (side, below) == (0.2, False)
    side, _, below = sizing.matching_bound(mim, [0.1, 0.2], fake_yields({0.1: 0.5, 0.2: 0.875}))
    assert (side, below) == (None, False)


def test_sizing_doc_names_the_lowest_supply_and_the_bound():
    from shimtile import sizing_doc
    result = json.loads((ROOT / "cells" / "sizing.json").read_text())
    result["points"] = [dict(result["closest"], **{k: v for k, v in p.items()}) for p in result["points"]]
    result["lowest_vdd"] = 1.7
    text = sizing_doc.render(result)
    assert "at 1.7 V and 85 C" in text and "1.62 V and 85 C" not in text
    assert "yield bound, not a 3 sigma bound" in text


def test_crossing_corners_must_be_named(tmp_path):
    assert set(sizing.crossing_corners()) == set(sizing.CROSSINGS)
    path = tmp_path / "crossings.toml"
    path.write_text('[[corner]]\nname = "ss_1v62_0c"\nprocess = "ss"\nvdd = 1.62\ntemp = 0\n')
    with pytest.raises(sizing.SizingError, match="ff_1v62_85c"):
        sizing.crossing_corners(path)
    with pytest.raises(sizing.SizingError, match="missing"):
        sizing.crossing_corners(tmp_path / "none.toml")


def built_box(name):
    from shimtile import build
    layout = sizing.new_layout()
    drawing = build.CELLS[name](layout, name)
    cell = getattr(drawing, "drawing", drawing).cell
    return cell.bbox()


def test_swept_strip_against_the_built_strip():
    point = json.loads((ROOT / "cells" / "sizing.json").read_text())["drawn"]
    box = built_box("cdac7_strip")
    assert box.width() / 1000 == pytest.approx(point["strip_w_um"], rel=0.01)
    assert box.height() / 1000 == pytest.approx(point["strip_h_um"], rel=0.01)


def test_swept_block_against_the_two_cells_placed():
    from shimtile import floorplan
    point = json.loads((ROOT / "cells" / "sizing.json").read_text())["drawn"]
    plan = floorplan.arrange(built_box("carray7_cdac7"), built_box("cdac7_strip"))
    assert plan.area_um2 == pytest.approx(point["area_um2"], rel=0.01)
    assert point["capm_um2"] / plan.area_um2 == pytest.approx(point["ratio"], rel=0.01)
