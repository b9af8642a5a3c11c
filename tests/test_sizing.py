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
    path.write_text(json.dumps({"corners": {"tt": {"r_down_ohm": 100.0}}}))
    with pytest.raises(sizing.SizingError, match="r_up_ohm"):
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


def test_passives_of_a_corner():
    assert sizing.passives({"name": "tt"}) == "nom"
    assert sizing.passives({"name": "ss", "res": "high", "cap": "high"}) == "high"
    with pytest.raises(sizing.SizingError, match="mixes"):
        sizing.passives({"name": "odd", "res": "high", "cap": "low"})


def write_measured(tmp_path, measured):
    path = tmp_path / "measured.json"
    path.write_text(json.dumps(measured))
    return path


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
    result["points"] = [dict(result["drawn"], **p) for p in result["points"]]
    result["lowest_vdd"] = 1.7
    text = sizing_doc.render(result)
    assert "at 1.7 V and 85 C" in text and "1.62 V and 85 C" not in text
    assert "yield bound, not a 3 sigma bound" in text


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


# the switch from the study

def study_file(tmp_path, edit=None):
    data = json.loads(sizing.STUDY.read_text())
    if edit:
        edit(data)
    path = tmp_path / "result.json"
    path.write_text(json.dumps(data))
    return path


def test_study_points_per_pf_of_the_study_plate():
    points, plate = sizing.study_points()
    data = json.loads(sizing.STUDY.read_text())
    assert plate == pytest.approx(data["settings"]["top_ff"]["ss_1v62_0c"] * 1e-3)
    # the chosen point of the study: 140.25 um on 5.298 pF, 26.47 um per pF (Sampling switch, "Results")
    chosen = points[data["chosen"]["index"]]
    assert chosen["length_um"] == 1.0 and chosen["width_per_pf"] == pytest.approx(26.47, abs=0.01)
    assert chosen["droop_lsb"] == pytest.approx(0.480, abs=0.001)
    assert chosen["pedestal_lsb"] == pytest.approx(0.419, abs=0.001)


@pytest.mark.parametrize("edit, message", [
    (lambda d: d.pop("points"), "no plate"),
    (lambda d: d["settings"]["top_ff"].pop("ss_1v62_0c"), "no plate"),
    (lambda d: d["points"][3]["droop"].pop(), "point 3 has no"),
    (lambda d: d["points"][2].pop("tracking_lsb"), "point 2 has no"),
    (lambda d: d["points"][5].update(width_um="wide"), "point 5"),
    (lambda d: d["points"][5].update(width_um=-1.0), "point 5"),
    (lambda d: d.update(points=[]), "no point"),
])
def test_garbled_study_fails(tmp_path, edit, message):
    with pytest.raises(sizing.SizingError, match=message):
        sizing.study_points(study_file(tmp_path, edit))
    with pytest.raises(sizing.SizingError, match="missing"):
        sizing.study_points(tmp_path / "none.json")


BOUNDS = {"tracking": 0.5, "pedestal": 0.5, "hold_droop": 0.5}


def switch(tracking=0.2, pedestal=0.3, droop=0.4):
    return {"tracking_lsb": tracking, "pedestal_lsb": pedestal, "droop_lsb": droop}


def test_switch_rows_just_past_each_limit():
    assert sizing.switch_misses(switch(), BOUNDS) == []
    # tracking is held to half of its row, so that a gate of half the width misses it
    assert sizing.switch_misses(switch(tracking=0.2501), BOUNDS) == ["tracking"]
    assert sizing.switch_misses(switch(tracking=0.25), BOUNDS) == []
    assert sizing.switch_misses(switch(pedestal=0.5001), BOUNDS) == ["pedestal"]
    assert sizing.switch_misses(switch(droop=0.5001), BOUNDS) == ["hold_droop"]
    assert sizing.switch_misses(switch(droop=0.5), BOUNDS) == []


def point(index, area, droop, misses):
    return {"study_index": index, "area_um2": area, "droop_lsb": droop, "misses": misses}


@pytest.mark.parametrize("reverse", [False, True])
def test_choose_the_least_block_that_meets_every_row(reverse):
    points = [point(0, 9000.0, 0.4, []), point(1, 8000.0, 0.3, []), point(2, 7000.0, 0.6, ["hold_droop"]),
              point(3, 6000.0, 0.2, ["cap_area"])]
    chosen, meets = sizing.choose(points[::-1] if reverse else points)
    assert meets and chosen["study_index"] == 1


@pytest.mark.parametrize("reverse", [False, True])
def test_choose_the_least_droop_within_the_area_budget_when_none_meets(reverse):
    # 9,311 um2 is within a budget of 9,311 and 9,312 is not; 14,000 is far over
    points = [point(0, 8400.0, 4.5, ["hold_droop"]), point(1, 9311.0, 1.0, ["hold_droop"]),
              point(2, 9312.0, 0.9, ["hold_droop"]), point(3, 14000.0, 0.6, ["hold_droop"]),
              point(4, 6000.0, 0.3, ["hold_droop", "cap_area"]), point(5, 5000.0, 0.1, ["tracking"]),
              point(6, 9000.0, 1.0, ["hold_droop"])]
    chosen, meets = sizing.choose(points[::-1] if reverse else points, budget=9311.0)
    # of two equal droops within the budget, the smaller block
    assert not meets and chosen["study_index"] == 6
    # with no point within the budget, the least droop of all
    chosen, _ = sizing.choose(points[::-1] if reverse else points, budget=100.0)
    assert chosen["study_index"] == 3


def test_choose_nothing_when_every_point_misses_more_than_the_droop():
    assert sizing.choose([point(0, 9000.0, 0.1, ["cap_area"]), point(1, 9000.0, 0.1, ["pedestal"])]) == (None, False)


def test_buffer_follows_the_gate_load():
    # the reference switch, 0.35 um with half-size dummies, keeps tgate_lvt's 0.6 and its balance
    ratio, balance, _, _ = sizing.buffer_sizes(40.0, 10.0, 0.35, (0.5, 0.5))
    assert ratio == pytest.approx(0.6) and balance == pytest.approx((0.35 + 0.075) / (0.15 + 0.175), abs=1e-4)
    # 0.7 um with shares 0.43 / 0.45: ng carries 0.15 + 0.315 um2 per um, pg 0.7 + 0.0645
    ratio, balance, stage, _ = sizing.buffer_sizes(100.0, 20.0, 0.7, (0.43, 0.45))
    assert ratio == pytest.approx(0.6 * 0.465 / 0.325, abs=1e-4)
    assert balance == pytest.approx(0.7645 / 0.465, abs=1e-4)
    assert stage == pytest.approx(100.0 * 0.25 * 0.465 / 0.325, abs=0.02)


def test_plate_scales_with_the_unit():
    assert sizing.plate_at(sizing.STUDY_SIDE, 5.3) == pytest.approx(5.3)
    assert sizing.plate_at(2 * sizing.STUDY_SIDE, 5.3) > 3.5 * 5.3


def test_block_shares_replace_the_study_shares_only_at_their_point():
    switches, plate = sizing.study_points()
    drivers = [(0.42, 0.84, 1)] * sizing.BITS
    for switch in switches:
        point = sizing.point_sizes(switch, plate, drivers, 2.0)
        key = (switch["length_um"], switch["finger_um"])
        assert tuple(point["dummy_shares"]) == sizing.BLOCK_SHARES.get(key, switch["dummy_shares"])
        # the buffer follows the study's shares, with which the block's shares were measured
        ratio, balance, _, _ = sizing.buffer_sizes(point["switch_w_um"], switch["finger_um"], switch["length_um"],
                                                   switch["dummy_shares"])
        assert (point["driver_ratio"], point["balance"]) == (ratio, balance)
    assert any((s["length_um"], s["finger_um"]) in sizing.BLOCK_SHARES for s in switches)


@pytest.mark.parametrize("shares, count, dummies", [((0.35, 0.5), 7, 4), ((0.35, 0.5), 8, 4), ((0.43, 0.44), 7, 4),
                                                    ((0.3, 0.35), 8, 4), ((0.3, 0.35), 7, 3), ((0.5, 0.3), 1, 1)])
def test_no_dummy_finger_is_taller_than_the_switch(shares, count, dummies):
    switch = {"study_index": 0, "length_um": 0.35, "finger_um": 10.0, "width_per_pf": count * 10.0,
              "dummy_shares": shares}
    point = sizing.point_sizes(switch, 1.0, [(0.42, 0.84, 1)] * sizing.BITS, 2.0)
    assert point["switch_nf"] == count and point["dummy_nf"] == dummies
    assert max(shares) * point["switch_w_um"] / point["dummy_nf"] <= point["switch_w_um"] / point["switch_nf"] + 1e-9
