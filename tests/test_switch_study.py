import importlib.util
import math
import re

import pytest

from conftest import ROOT
from shimtile import ngspice

spec = importlib.util.spec_from_file_location("switch_study", ROOT / "benches" / "studies" / "switch" / "run.py")
study = importlib.util.module_from_spec(spec)
spec.loader.exec_module(study)

INSTANCE = re.compile(r"^x\S+ (\S+) (\S+) (\S+) (\S+) (sky130_fd_pr__\S+) (.*)$")


def exponential(width):
    """A tracking error that reads exactly the target at 50 um and falls tenfold every 11.5 um."""
    return study.TARGET_LSB * math.exp(-(width - 50) / 5)


def test_bisection_ends_on_the_least_width_that_meets():
    width, trials = study.least_width(exponential, 30, 70)
    assert exponential(width) <= study.TARGET_LSB
    assert 50 <= width <= 50 * 1.01
    assert any(not study.meets(value, study.TARGET_LSB) for _, value in trials)


def test_bisection_widens_and_narrows_its_bracket():
    assert 50 <= study.least_width(exponential, 10, 20)[0] <= 50.5
    assert 50 <= study.least_width(exponential, 80, 120)[0] <= 50.5


def test_bisection_reuses_figures_already_run():
    calls = []

    def figure(width):
        calls.append(width)
        return exponential(width)

    study.least_width(figure, 40, 70, known={70: exponential(70)})
    assert 70 not in calls


def test_bisection_that_never_meets_fails():
    with pytest.raises(study.StudyError):
        study.least_width(lambda width: 1.0, 30, 70, tries=4)


def test_figure_just_past_the_target_fails():
    assert study.meets(0.25, study.TARGET_LSB)
    assert not study.meets(0.2501, study.TARGET_LSB)
    assert not study.meets(0.5001, study.ROW_LSB)
    with pytest.raises(study.StudyError):
        study.meets(float("nan"), study.TARGET_LSB)


@pytest.mark.parametrize("figures", [{58: 0.2, 60: 0.3}, {60: 0.3, 58: 0.2}])
def test_worst_input_in_either_order(figures):
    assert study.worst(figures) == (60, 0.3)


@pytest.mark.parametrize("figures", [{"a": 0.2, "b": 0.3}, {"b": 0.3, "a": 0.2}])
def test_least_in_either_order(figures):
    assert study.least(figures) == ("a", 0.2)


@pytest.mark.parametrize("figures", [{}, {"a": 0.1, "b": float("nan")}])
def test_worst_of_nothing_or_no_number_fails(figures):
    with pytest.raises(study.StudyError):
        study.worst(figures)


@pytest.mark.parametrize("short_top, short_held, expected", [(0.898, 0.9, 0.002), (0.9, 0.903, 0.003)])
def test_tracking_figure_takes_the_larger_part(short_top, short_held, expected):
    figure = study.track_figure(0.9, short_top, short_held, 0.9, 0.01)
    assert figure == pytest.approx(expected / 0.01)


def test_pedestal_figure_adds_the_movement():
    assert study.pedestal_figure(-0.3, 0.06) == pytest.approx(0.36)
    with pytest.raises(study.StudyError):
        study.pedestal_figure(0.1, float("inf"))


def test_droop_parts_and_a_plate_that_never_held():
    parts = study.droop_parts(0.9, 0.903, 0.905, 0.9, 0.01)
    assert parts["feedthrough"] == pytest.approx(0.3)
    assert parts["drift"] == pytest.approx(0.2)
    assert parts["droop"] == pytest.approx(0.5)
    assert study.droop_parts(1.8, 1.8, 1.8, 0.9, 0.01)["droop"] == pytest.approx(90)


def linear_fits(corners):
    """Fits of a pedestal linear in both shares, each corner given as (step at the base, slope n, slope p)."""
    fits = {}
    for key, (base, slope_n, slope_p) in corners.items():
        parts = []
        for share_n, share_p in study.FIT_SHARES:
            step = base + slope_n * (share_n - 0.35) + slope_p * (share_p - 0.5)
            parts.append((step, 0.0))
        fits[key] = parts
    return fits


@pytest.mark.parametrize("order", [1, -1])
def test_dummy_shares_balance_two_corners_in_either_order(order):
    # one corner wants a larger nfet dummy and the other a smaller one; the least worst lies between
    corners = {("ff_1v98", 2): (-0.2, 2.0, 0.0), ("ss_1v62", 98): (0.12, 2.0, 0.0)}
    fits = dict(list(linear_fits(corners).items())[::order])
    (share_n, share_p), predicted = study.fitted_shares(fits)
    assert share_n == pytest.approx(0.37)
    assert predicted == pytest.approx(0.16)


def test_dummy_shares_follow_the_pfet_dummy():
    fits = linear_fits({("tt", 50): (0.1, 0.0, 1.0)})
    (share_n, share_p), predicted = study.fitted_shares(fits)
    assert share_p == pytest.approx(0.4)
    assert predicted == pytest.approx(0.0, abs=1e-9)


def test_dummy_fit_with_a_missing_variant_fails():
    fits = linear_fits({("tt", 50): (0.1, 0.0, 1.0)})
    fits["tt", 50] = fits["tt", 50][:2]
    with pytest.raises(study.StudyError):
        study.fitted_shares(fits)


@pytest.mark.parametrize("order", [1, -1])
def test_least_area_among_the_points_that_meet(order):
    points = [{"area_um2": 30.0, "meets": False}, {"area_um2": 50.0, "meets": True},
              {"area_um2": 40.0, "meets": True}][::order]
    assert points[study.area_pick(points)]["area_um2"] == 40.0
    assert study.area_pick([{"area_um2": 30.0, "meets": False}]) is None


def test_switch_is_written_as_single_fingers():
    lines = study.switch_lines("a", 0.5, 5.0, 52.0, (0.35, 0.5), 0.38, 5000.0)
    instances = [INSTANCE.match(line) for line in lines if line.startswith("x")]
    assert all(instances)
    for line in lines:
        assert not re.search(r"\b(nf|m)\s*=", line, re.IGNORECASE)
    main = [match for match in instances if match.group(3) == "vin"]
    dummies = [match for match in instances if match.group(1) == match.group(3) == "topa"]
    assert len(main) == 2 * 10
    assert all("w=5.2 " in match.group(6) for match in main)
    assert {match.group(6).split()[1] for match in main} == {"l=0.15", "l=0.5"}
    assert len(dummies) == 2 * 5
    assert sum("l=0.15" in match.group(6) for match in dummies) == 5
    assert any(line.startswith("cwirea vin topa 1.976e-14") for line in lines)


def test_coupling_for_every_length_or_for_each():
    assert study.coupling_at(study.coupling_set("0.38"), 0.7) == 0.38
    by_length = study.coupling_set("0.5:0.23,0.7:0.21")
    assert study.coupling_at(by_length, 0.7) == 0.21
    with pytest.raises(study.StudyError):
        study.coupling_at(by_length, 1.0)


@pytest.mark.parametrize("text", ["", "0.38 fF", "0.5:", "0.5:0.2,0.7", "nan", "-0.1"])
def test_garbled_coupling_fails(text):
    with pytest.raises(study.StudyError):
        study.coupling_set(text)


def test_finger_below_the_kit_bins_fails():
    with pytest.raises(study.StudyError):
        study.fingers(0.3, 2.5)
    with pytest.raises(study.StudyError):
        study.fingers(float("nan"), 2.5)


def output_of(corner, inputs, values):
    return "\n".join(f"{name} = {value!r}" for name, value in zip(study.tracking_names(inputs), values))


@pytest.fixture(scope="module")
def slow_corner():
    return study.corner_of(study.TRACK_CORNER)


def test_missing_or_garbled_tracking_figure_fails(slow_corner):
    inputs = (58, 60)
    good = output_of(slow_corner, inputs, [0.9, 0.9, 0.9, 0.97, 0.97, 0.97])
    assert set(study.tracking_figures(slow_corner, good, inputs)) == {58, 60}
    with pytest.raises(ngspice.SimulationError):
        study.tracking_figures(slow_corner, good.replace("long_held_p60", "other"), inputs)
    with pytest.raises(ngspice.SimulationError):
        study.tracking_figures(slow_corner, good.replace("= 0.97\n", "= 0.9.7\n", 1), inputs)


@pytest.mark.parametrize("text", [None, "", "0 1e-6\n0.005 2e-6\n", "a b\nc d\n",
                                  "".join(f"{0.005 * step} 0\n" for step in range(20))])
def test_missing_or_garbled_resistance_data_fails(tmp_path, text):
    path = tmp_path / "ron.txt"
    if text is not None:
        path.write_text(text)
    with pytest.raises(study.StudyError):
        study.resistance_peak(path)


def test_resistance_peak_in_either_order(tmp_path):
    for currents, expected in (([4, 2, 1, 3], 0.010), ([1, 4, 3, 2], 0.0)):
        rows = [(0.005 * step, currents[step % 4] * 1e-6 + step * 1e-9) for step in range(12)]
        path = tmp_path / "ron.txt"
        path.write_text("".join(f"{vin} {current}\n" for vin, current in rows))
        ohm, vin = study.resistance_peak(path)
        assert vin == pytest.approx(expected)
        assert ohm == pytest.approx(0.001 / min(current for _, current in rows))


def test_corner_without_a_signoff_run_fails(tmp_path):
    with pytest.raises(study.StudyError):
        study.Corner(study.TRACK_CORNER, root=tmp_path)


def test_tracking_of_a_narrow_and_a_wide_switch(tmp_path, slow_corner):
    runs = {}
    for width in (20.0, 50.0):
        body = study.switch_lines("", 0.35, 10.0, width, study.DRAWN_SHARES, 0.38, slow_corner.top_ff)
        output = ngspice.run(tmp_path, f"track_{width:g}", study.tracking_deck(slow_corner, body, (60,)), timeout=60)
        runs[width] = study.tracking_figures(slow_corner, output, (60,))[60]
    assert runs[50.0] < study.TARGET_LSB < study.ROW_LSB < runs[20.0]


coupling_spec = importlib.util.spec_from_file_location("switch_coupling",
                                                       ROOT / "benches" / "studies" / "switch" / "coupling.py")
coupling = importlib.util.module_from_spec(coupling_spec)
coupling_spec.loader.exec_module(coupling)


@pytest.mark.parametrize("line, expected", [("C0 top vin 16.9508f", 16.9508), ("C2 vin top 450a", 0.45),
                                            ("C1 top vin 1.2e-14", 12.0)])
def test_coupling_read_from_the_extracted_row(line, expected):
    text = f"* row\nC5 top gate 1.6f\n{line}\nC4 vin VSUBS 1.9f **FLOATING\n"
    assert coupling.coupling_ff(text) == pytest.approx(expected)


@pytest.mark.parametrize("text", ["C5 top gate 1.6f\n", "C0 top vin 1f\nC1 vin top 2f\n", "C0 top vin 1.2.3f\n",
                                  "C0 top vin 3u\n"])
def test_missing_or_garbled_coupling_fails(text):
    with pytest.raises(RuntimeError):
        coupling.coupling_ff(text)


def test_trial_row_keeps_met2_off_the_sources(tmp_path):
    import klayout.db as db
    from shimtile import devices
    from shimtile.draw import new_layout

    layout = new_layout()
    mos = devices.draw(layout, "nfet_lvt", 20.0, 0.15, 4, name="trial", pins=False)
    met1, met2, via = (layout.layer(*coupling.tech.layer(name)) for name in ("met1", "met2", "via"))
    cuts = db.Region(mos.cell.shapes(via))
    sources = db.Region([shape.box for shape in mos.cell.shapes(met1).each()
                         if shape.box.height() > 1000 and cuts.interacting(db.Region(shape.box)).is_empty()])
    assert sources.count() == 3
    assert not (db.Region(mos.cell.shapes(met2)) & sources).is_empty()
    coupling.move_drains_to_met2(mos, 1.0)
    assert (db.Region(mos.cell.shapes(met2)) & sources).is_empty()
    pads = [shape.box for shape in mos.cell.shapes(met1).each() if shape.box.height() == coupling.PAD]
    assert len(pads) == 2 * 5
