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


@pytest.mark.parametrize("figures", [{"tt_1v62": 5500.0, "ss_1v62": 4300.0},
                                     {"ss_1v62": 4300.0, "tt_1v62": 5500.0}])
def test_worst_corner_in_both_orders(figures):
    assert sizing.worst(figures) == ("tt_1v62", 5500.0)


def test_worst_of_nothing_fails():
    with pytest.raises(sizing.SizingError):
        sizing.worst({})


def test_area_sweep_takes_the_least_size_that_meets():
    points = [sizing.floorplan(side / 100, 40.0, 12.0) for side in range(100, 600, 5)]
    chosen = sizing.least_block(points, 0.40)
    index = points.index(chosen)
    assert chosen["ratio"] >= 0.40
    assert points[index - 1]["ratio"] < 0.40
    assert chosen["ratio"] - 0.40 < points[index]["ratio"] - points[index - 1]["ratio"]
    assert sizing.least_block(points, 0.99) is None


def test_floorplan_by_hand():
    # 11 plates of 4 um and 10 gaps of 1.48 um, with 0.14 um rims, and a guard margin each side
    point = sizing.floorplan(4.0, 10.0, 12.0)
    array = 11 * 4.0 + 10 * 1.48 + 0.28 + 2 * sizing.GUARD_MARGIN
    assert point["width_um"] == pytest.approx(array)
    assert point["height_um"] == pytest.approx(array + 12.0)
    assert point["capm_um2"] == pytest.approx(121 * 16.0)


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


def test_split_time():
    tau_driver, tau_switch = sizing.split_time(1.03, 1.80, 0.2)
    assert tau_driver == pytest.approx(0.8 * 1.03)
    assert tau_driver + tau_switch == pytest.approx(0.8 * 1.80)
    tau_driver, tau_switch = sizing.split_time(1.03, 1.80, 0.8)
    assert tau_switch == pytest.approx(1.0)
    with pytest.raises(sizing.SizingError):
        sizing.split_time(1.03, 1.80, 1.2)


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
