import re
import subprocess
import sys
import tomllib

import pytest

from conftest import ROOT
from shimtile import ngspice

BENCHES = ROOT / "benches"
NAMES = ["transitions", "settling", "tracking", "pedestal"]
STUB = ROOT / "tests" / "cases" / "stub_cdac7.spice"
ROWS = {row["name"]: row for row in tomllib.loads((ROOT / "signoff" / "cdac7.limits.toml").read_text())["spec"]}
PERCENTS = {"pedestal": [2, 5, 10, 20, 35, 50, 65, 80, 90, 95, 98], "tracking": [2, 10, 30, 50, 70, 90, 98]}
STEPS = ["63_64", "64_63", "0_64", "64_0", "64_96", "64_32"]
LARGE_STEPS = {"0_64": 64, "64_0": 64, "64_96": 32, "64_32": 32}
# the stub's share of its top plate in the bit capacitors: 64 units against 64 and a parasitic of 6.4
GAIN = 64 / 70.4
MIDDLE = re.compile(r"^\.ic v\(xdut\.xarray\.mid\).*\n", re.MULTILINE)
# figures are printed to six digits, so a worst read back from its parts agrees to this
PRINTED = 1e-5


def limit(row):
    return ROWS[row]["max"]


def stub(**values):
    """The stub's text with some of its parameters changed, each named without its stub_ prefix."""
    text = STUB.read_text()
    for name, value in values.items():
        text, count = re.subn(rf"(?<=\s)stub_{name}=\S+", f"stub_{name}={value}", text)
        if count != 1:
            raise KeyError(f"the stub has no parameter stub_{name}")
    return text


def simulate(folder, bench, deck=None, block=None, **values):
    """Runs a bench deck on the stub, or on the block text given, in a folder of its own; returns the output."""
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "block.spice").write_text(block if block is not None else stub(**values))
    title, body = (deck if deck is not None else (BENCHES / f"{bench}.sp").read_text()).split("\n", 1)
    return ngspice.run(folder, bench, f"{title}\n.param vdd=1.8\n.include block.spice\n{body}", timeout=120)


def figures(output):
    return {name: float(value) for name, value in ngspice.PRINTED.findall(output)}


@pytest.fixture
def bench(tmp_path):
    """Runs a bench on a stub variant and returns its figures; every call has its own folder."""
    runs = []

    def run(name, **values):
        runs.append(name)
        return figures(simulate(tmp_path / f"{name}_{len(runs)}", name, **values))
    return run


def pedestal_worst(found):
    return max(max(abs(found[f"pedestal_lsb_at_{percent}"]) + abs(found[f"pedestal_move_lsb_at_{percent}"]),
                   abs(found[f"pedestal_slow_lsb_at_{percent}"]) + abs(found[f"pedestal_slow_move_lsb_at_{percent}"]))
               for percent in PERCENTS["pedestal"])


# operating point

@pytest.mark.parametrize("name", NAMES)
def test_bench_starts_from_a_solved_operating_point(tmp_path, name):
    simulate(tmp_path, name)
    log = (tmp_path / f"{name}.log").read_text()
    assert ngspice.problems(log) == []
    assert "singular matrix" not in log.lower()


@pytest.mark.parametrize("name", NAMES)
def test_bench_without_middle_start_falls_back(tmp_path, name):
    deck, count = MIDDLE.subn("", (BENCHES / f"{name}.sp").read_text())
    assert count == 1
    with pytest.raises(ngspice.SimulationError, match="Transient op started"):
        simulate(tmp_path, name, deck=deck)
    assert "singular matrix" in (tmp_path / f"{name}.log").read_text().lower()


def renamed_array():
    text = stub()
    assert "\nxarray top " in text
    return text.replace("\nxarray top ", "\nxcaps top ")


@pytest.mark.parametrize("name", NAMES)
@pytest.mark.parametrize("garble", [lambda: "", renamed_array], ids=["no block", "array renamed"])
def test_bench_on_a_garbled_block_fails(tmp_path, name, garble):
    with pytest.raises(ngspice.SimulationError):
        simulate(tmp_path, name, block=garble())


@pytest.mark.parametrize("name", ["transitions", "settling"])
def test_words_match_their_command(name):
    text = (BENCHES / f"{name}.sp").read_text()
    marked = re.search(r"^\* begin: python3 benches/words\.py ([^\n]*)\n(.*?)^\* end$", text, re.MULTILINE | re.DOTALL)
    assert marked is not None
    result = subprocess.run([sys.executable, str(BENCHES / "words.py"), *marked.group(1).split()],
                            capture_output=True, text=True, check=True)
    assert marked.group(2) == result.stdout


# transitions

def test_transitions_of_an_ideal_array(bench):
    found = bench("transitions")
    assert found["dnl_lsb"] < 0.001
    assert found["span_lsb"] == pytest.approx(127 * GAIN, rel=0.001)


@pytest.mark.parametrize("values, worst", [
    ({"error6": 0.005}, "dnl_63_lsb"),
    ({"junction": 0.2, "error6": 0.005, "error5": 0.01}, "dnl_95_lsb"),
    ({"junction": 0.2, "error6": -0.005, "error5": -0.01}, "dnl_31_lsb"),
])
def test_transitions_pick_the_worst_step(bench, values, worst):
    found = bench("transitions", **values)
    steps = {name: abs(found[name]) for name in ("dnl_31_lsb", "dnl_63_lsb", "dnl_95_lsb")}
    assert max(steps, key=steps.get) == worst
    assert sorted(steps.values())[-1] - sorted(steps.values())[-2] > 0.005
    assert found["dnl_lsb"] == pytest.approx(steps[worst], abs=PRINTED)


@pytest.mark.parametrize("error, passes", [(0.00838, False), (0.00775, True)])
def test_transitions_at_the_limit(bench, error, passes):
    found = bench("transitions", error6=error)
    assert abs(found["dnl_lsb"] - limit("dnl_transitions")) < 0.05
    assert (found["dnl_lsb"] <= limit("dnl_transitions")) == passes


def test_transitions_with_a_switch_that_never_opens(bench):
    found = bench("transitions", stuck=1)
    assert found["dnl_lsb"] == pytest.approx(127 - found["span_lsb"], rel=PRINTED)
    assert found["span_lsb"] < 1


# settling

def test_settling_of_an_ideal_array(bench):
    found = bench("settling")
    assert found["settle_error_lsb"] < 0.001
    for step, size in LARGE_STEPS.items():
        assert found[f"step_{step}_lsb"] == pytest.approx(size * GAIN, rel=0.001)


@pytest.mark.parametrize("values, worst", [({"slow6": 10}, "63_64"), ({"slow5": 10}, "64_32")])
def test_settling_picks_the_worst_step(bench, values, worst):
    found = bench("settling", **values)
    errors = {step: found[f"settle_{step}_lsb"] for step in STEPS}
    assert max(errors, key=errors.get) == worst
    assert found["settle_error_lsb"] == pytest.approx(errors[worst], abs=PRINTED)


@pytest.mark.parametrize("tau, passes", [("10.8n", False), ("10.6n", True)])
def test_settling_at_the_limit(bench, tau, passes):
    found = bench("settling", tau=tau)
    assert abs(found["settle_error_lsb"] - limit("settling")) < 0.05
    assert (found["settle_error_lsb"] <= limit("settling")) == passes


def test_settling_with_a_switch_that_never_opens(bench):
    found = bench("settling", stuck=1)
    assert found["settle_error_lsb"] > limit("settling")
    for step, size in LARGE_STEPS.items():
        assert found[f"settle_{step}_lsb"] == pytest.approx(size, abs=0.1)
        assert found[f"step_{step}_lsb"] < 0.1


# tracking

def test_tracking_of_an_ideal_switch(bench):
    found = bench("tracking")
    assert found["track_error_lsb"] < 0.001
    assert all(abs(found[f"track_move_lsb_at_{percent}"]) < 0.001 for percent in PERCENTS["tracking"])


@pytest.mark.parametrize("slope, worst", [(0.3, 2), (-0.3, 98)])
def test_tracking_picks_the_worst_input(bench, slope, worst):
    found = bench("tracking", ron=700, slope=slope)
    errors = {percent: found[f"track_lsb_at_{percent}"] for percent in PERCENTS["tracking"]}
    assert max(errors, key=errors.get) == worst
    assert found["track_error_lsb"] == pytest.approx(errors[worst], abs=PRINTED)


@pytest.mark.parametrize("ron, passes", [(755, False), (745, True)])
def test_tracking_at_the_limit(bench, ron, passes):
    found = bench("tracking", ron=ron)
    assert abs(found["track_error_lsb"] - limit("tracking")) < 0.05
    assert (found["track_error_lsb"] <= limit("tracking")) == passes


def test_tracking_with_a_switch_that_never_opens(bench):
    found = bench("tracking", stuck=1)
    assert found["track_error_lsb"] > limit("tracking")
    for percent in PERCENTS["tracking"]:
        assert found[f"track_lsb_at_{percent}"] == pytest.approx(found[f"track_move_lsb_at_{percent}"], abs=PRINTED)
        assert found[f"track_move_lsb_at_{percent}"] > 6.4


def test_tracking_from_a_plate_that_never_left_mid_range(bench):
    # the switch never closes and a leak holds the plate at vdd / 2, where the 50% point would read no error
    found = bench("tracking", stuck=-1, leak=0, plate_leak=1e-9)
    assert found["track_lsb_at_50"] == pytest.approx(64, abs=0.1)
    assert found["track_error_lsb"] > limit("tracking")


# pedestal

def test_pedestal_of_an_ideal_switch(bench):
    found = bench("pedestal")
    assert found["pedestal_lsb"] < 0.001
    assert found["edge_difference_lsb"] < 0.001


@pytest.mark.parametrize("slope, worst", [(1, 98), (-1, 2)])
def test_pedestal_picks_the_worst_input(bench, slope, worst):
    found = bench("pedestal", inject="15f", inject_slope=slope)
    steps = {percent: abs(found[f"pedestal_lsb_at_{percent}"]) for percent in PERCENTS["pedestal"]}
    assert max(steps, key=steps.get) == worst
    assert found["pedestal_lsb"] == pytest.approx(steps[worst], abs=PRINTED)
    assert found["pedestal_lsb"] == pytest.approx(pedestal_worst(found), abs=PRINTED)
    spread = max(abs(found[f"pedestal_slow_lsb_at_{percent}"] - found[f"pedestal_lsb_at_{percent}"])
                 for percent in PERCENTS["pedestal"])
    assert found["edge_difference_lsb"] == pytest.approx(spread, abs=PRINTED)


@pytest.mark.parametrize("values, slow_worse", [({}, False), ({"gate_tau": "0.5n"}, True)])
def test_pedestal_picks_the_worse_edge(bench, values, slow_worse):
    found = bench("pedestal", inject="15f", **values)
    fast = max(abs(found[f"pedestal_lsb_at_{percent}"]) for percent in PERCENTS["pedestal"])
    slow = max(abs(found[f"pedestal_slow_lsb_at_{percent}"]) for percent in PERCENTS["pedestal"])
    assert abs(slow - fast) > 0.02
    assert (slow > fast) == slow_worse
    assert found["pedestal_lsb"] == pytest.approx(max(fast, slow), abs=PRINTED)


@pytest.mark.parametrize("inject, passes", [("9.4f", False), ("9.0f", True)])
def test_pedestal_at_the_limit(bench, inject, passes):
    found = bench("pedestal", inject=inject)
    assert abs(found["pedestal_lsb"] - limit("pedestal")) < 0.05
    assert (found["pedestal_lsb"] <= limit("pedestal")) == passes


def test_pedestal_folds_in_the_hold_movement(bench):
    # a step and a leak that each pass alone fail together
    alone = [bench("pedestal", inject="5f")["pedestal_lsb"], bench("pedestal", leak=5e-5)["pedestal_lsb"]]
    found = bench("pedestal", inject="5f", leak=5e-5)
    assert all(0.2 < part < limit("pedestal") for part in alone)
    assert found["pedestal_lsb"] == pytest.approx(pedestal_worst(found), abs=PRINTED)
    assert found["pedestal_lsb"] > limit("pedestal")


def test_pedestal_with_a_switch_that_never_opens(bench):
    found = bench("pedestal", stuck=1)
    assert found["pedestal_lsb"] > limit("pedestal")
    for percent in PERCENTS["pedestal"]:
        assert abs(found[f"pedestal_lsb_at_{percent}"]) < 0.001
        assert abs(found[f"pedestal_move_lsb_at_{percent}"]) > 10
        assert abs(found[f"pedestal_slow_move_lsb_at_{percent}"]) > 10


# tracking at the input where the switch conducts least

def test_tracking_finds_the_peak_between_its_fixed_inputs(bench):
    found = bench("tracking", ron=300, bump=3, bump_at=0.62)
    assert found["track_peak_percent"] == pytest.approx(62, abs=1)
    peak = round(found["track_peak_percent"])
    errors = {percent: found[f"track_lsb_at_{percent}"] for percent in PERCENTS["tracking"] + [peak]}
    assert max(errors, key=errors.get) == peak
    assert found["track_error_lsb"] == pytest.approx(errors[peak], abs=PRINTED)
    assert errors[peak] > 10 * max(errors[percent] for percent in PERCENTS["tracking"])


@pytest.mark.parametrize("place", [0.36, 0.84])
def test_tracking_peak_on_either_side_of_mid_range(bench, place):
    found = bench("tracking", ron=300, bump=3, bump_at=place)
    assert found["track_peak_percent"] == pytest.approx(place * 100, abs=1)


def test_tracking_without_a_peak_picks_a_rail(bench):
    found = bench("tracking", ron=300, slope=0.3)
    assert found["track_peak_percent"] < 10


def test_dense_tracking_sweeps_every_two_percent(tmp_path):
    deck = (BENCHES / "tracking.sp").read_text().replace(".param dense = 0", ".param dense = 1")
    found = figures(simulate(tmp_path, "tracking", deck=deck, ron=300, bump=3, bump_at=0.62))
    inputs = sorted(int(name.rsplit("_", 1)[1]) for name in found if name.startswith("track_lsb_at_"))
    assert inputs == list(range(2, 100, 2))
    worst = max(found[f"track_lsb_at_{percent}"] for percent in inputs)
    assert found["track_error_lsb"] == pytest.approx(worst, abs=PRINTED)
