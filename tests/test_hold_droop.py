import re
import subprocess
import tomllib

import pytest

from conftest import ROOT
from shimtile import build, hand, ngspice

DECK = ROOT / "benches" / "hold_droop.sp"
STUB = ROOT / "tests" / "cases" / "droop_stub_cdac7.spice"
COUPLING = ROOT / "tests" / "cases" / "droop_coupling.spice"
ROWS = {row["name"]: row for row in tomllib.loads((ROOT / "signoff" / "cdac7.limits.toml").read_text())["spec"]}
LIMIT = ROWS["hold_droop"]["max"]
RUNS = ("vdd", "vss")
FIGURES = ["droop_lsb", "held_offset_lsb"] + [f"{part}_to_{run}_lsb" for run in RUNS
                                              for part in ("droop", "step", "drift")]
MIDDLE = re.compile(r"^\.ic v\(xdut\.xarray\.mid\).*\n", re.MULTILINE)
# figures are printed to six digits, so a sum of printed parts agrees to this, or to this share
PRINTED = 1e-5

# the block's switch pfet in single fingers, with the junctions of an inner finger as Magic extracts them
SWITCH = build.sized()
FINGERS = SWITCH["switch_nf"]
WIDTH = round(SWITCH["switch_w_um"] / FINGERS, 4)
FINGER = (f"l={SWITCH['p_length_um']:g} w={WIDTH:g} ad={0.14 * WIDTH:.5g} pd={WIDTH + 0.28:.5g} "
          f"as={0.14 * WIDTH:.5g} ps={WIDTH + 0.28:.5g}")
# the drift is read from 0.5 ns after the end of the vin move, at 3.6 ns, to 38 ns
DRIFT_TIME = 34.4e-9

# simulated over hand figure, each band narrower than a factor of 2. The step reads 0.99 of its hand
# figure at ff_1v98. The drift reads 0.93 at fs_1v98_85c, below 1 because the off pfet leaks less as
# the plate rises and its drain-source voltage falls.
STEP_BAND = (0.8, 1.25)
DRIFT_BAND = (0.7, 1.2)


def stub(**values):
    """The droop stub's text with some of its parameters changed, each named without its stub_ prefix."""
    text = STUB.read_text()
    for name, value in values.items():
        text, count = re.subn(rf"(?<=\s)stub_{name}=\S+", f"stub_{name}={value}", text)
        if count != 1:
            raise KeyError(f"the stub has no parameter stub_{name}")
    return text


def simulate(folder, deck=None, block=None, **values):
    """Runs the deck on the droop stub, or on the block text given, in a folder of its own; returns the output."""
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "block.spice").write_text(block if block is not None else stub(**values))
    title, body = (deck if deck is not None else DECK.read_text()).split("\n", 1)
    return ngspice.run(folder, "hold_droop", f"{title}\n.param vdd=1.8\n.include block.spice\n{body}", timeout=120)


@pytest.fixture
def bench(tmp_path):
    """Runs the deck on a stub variant and returns its figures; every call has its own folder."""
    runs = []

    def run(**values):
        runs.append(values)
        output = simulate(tmp_path / f"run_{len(runs)}", **values)
        return dict(zip(FIGURES, ngspice.printed(output, FIGURES)))
    return run


def check_parts(found):
    for run in RUNS:
        assert found[f"droop_to_{run}_lsb"] == pytest.approx(
            found[f"step_to_{run}_lsb"] + found[f"drift_to_{run}_lsb"], rel=PRINTED, abs=2 * PRINTED)
    worst = max(abs(found[f"droop_to_{run}_lsb"]) for run in RUNS)
    assert found["droop_lsb"] == pytest.approx(worst, abs=PRINTED)


# stub

def test_droop_of_an_ideal_switch(tmp_path):
    output = simulate(tmp_path)
    assert ngspice.problems((tmp_path / "hold_droop.log").read_text()) == []
    found = dict(zip(FIGURES, ngspice.printed(output, FIGURES)))
    assert all(abs(value) < 0.001 for value in found.values()), found


@pytest.mark.parametrize("values, passes", [
    ({"feed": "17f"}, False), ({"feed": "16.3f"}, True),
    ({"leak_high": 4.8e-7}, False), ({"leak_high": 4.6e-7}, True),
], ids=["feedthrough past", "feedthrough under", "leak past", "leak under"])
def test_droop_at_the_limit(bench, values, passes):
    found = bench(**values)
    check_parts(found)
    assert abs(found["droop_lsb"] - LIMIT) < 0.02
    assert (found["droop_lsb"] <= LIMIT) == passes


def test_droop_folds_in_step_and_drift(bench):
    # a feedthrough and a leak that each pass alone fail together
    step = bench(feed="10f")
    drift = bench(leak_high=3e-7)
    found = bench(feed="10f", leak_high=3e-7)
    assert 0.25 < step["step_to_vdd_lsb"] < LIMIT and abs(step["drift_to_vdd_lsb"]) < 0.001
    assert 0.25 < drift["drift_to_vdd_lsb"] < LIMIT and abs(drift["step_to_vdd_lsb"]) < 0.02
    assert step["droop_lsb"] < LIMIT and drift["droop_lsb"] < LIMIT
    check_parts(found)
    assert found["droop_lsb"] > LIMIT


@pytest.mark.parametrize("values, worse", [
    ({"leak_high": 6e-7, "leak_low": 3e-7}, "vdd"),
    ({"leak_high": 3e-7, "leak_low": 6e-7}, "vss"),
])
def test_droop_picks_the_worse_run(bench, values, worse):
    found = bench(**values)
    check_parts(found)
    better = "vss" if worse == "vdd" else "vdd"
    assert abs(found[f"drift_to_{worse}_lsb"]) - abs(found[f"drift_to_{better}_lsb"]) > 0.2
    assert found["droop_to_vdd_lsb"] > 0 > found["droop_to_vss_lsb"]
    assert found["droop_lsb"] == pytest.approx(abs(found[f"droop_to_{worse}_lsb"]), abs=PRINTED)
    assert found["droop_lsb"] > LIMIT


def test_droop_with_a_switch_that_never_opens(bench):
    found = bench(stuck=1)
    check_parts(found)
    assert found["droop_to_vdd_lsb"] == pytest.approx(64, abs=0.01)
    assert found["droop_to_vss_lsb"] == pytest.approx(-64, abs=0.01)
    assert found["droop_lsb"] > LIMIT


def test_droop_from_a_plate_that_was_not_tracking(bench):
    # a turn-off kick of about 10 LSB moves the held plate away from vdd / 2 before vin moves
    found = bench(inject="200f")
    assert all(abs(found[f"droop_to_{run}_lsb"]) < 0.001 for run in RUNS)
    assert found["held_offset_lsb"] > 5
    assert found["droop_lsb"] == pytest.approx(found["held_offset_lsb"], abs=PRINTED)
    assert found["droop_lsb"] > LIMIT


def renamed_array():
    text = stub()
    assert "\nxarray top " in text
    return text.replace("\nxarray top ", "\nxcaps top ")


@pytest.mark.parametrize("garble", [lambda: "", renamed_array], ids=["no block", "array renamed"])
def test_droop_on_a_garbled_block_fails(tmp_path, garble):
    with pytest.raises(ngspice.SimulationError):
        simulate(tmp_path, block=garble())


def test_droop_without_middle_start_falls_back(tmp_path):
    deck, count = MIDDLE.subn("", DECK.read_text())
    assert count == 1
    with pytest.raises(ngspice.SimulationError, match="Transient op started"):
        simulate(tmp_path, deck=deck)


def test_droop_of_a_short_transient_is_missing(tmp_path):
    # the end of the 35 ns is past the transient, so its measures fail and droop_lsb has no value
    deck, count = re.subn(r"^tran 10p 38n$", "tran 10p 30n", DECK.read_text(), flags=re.MULTILINE)
    assert count == 2
    with pytest.raises(ngspice.SimulationError, match="failed"):
        simulate(tmp_path, deck=deck)
    output = (tmp_path / "hold_droop.log").read_text()
    with pytest.raises(ngspice.SimulationError, match="droop_lsb"):
        ngspice.printed(output, ["droop_lsb"])


# hand figures

def test_coupling_of_both_orders():
    assert hand.capacitance_between(COUPLING, "vin", "top") == pytest.approx(3e-15, rel=1e-12)
    assert hand.capacitance_between(COUPLING, "top", "vin") == pytest.approx(3e-15, rel=1e-12)


@pytest.mark.parametrize("garble, match", [
    (lambda text: text.replace("Cw2 vin top 2e-15", "Cw2 vin top 2fF"), "no value"),
    (lambda text: text.replace("Cw2 vin top 2e-15", "Cw2 vin top"), "no value"),
    (lambda text: text.replace("Cw2 vin top 2e-15", "Cw2 vin top nan"), "not a number"),
    (lambda text: text.replace("Cw2 vin top 2e-15", "Cw2 vin top -2e-15"), "no capacitor"),
    (lambda text: text.replace("Cw1 top vin 1e-15\n", "").replace("Cw2 vin top 2e-15\n", ""), "no capacitor"),
    (lambda text: text.replace(".subckt cdac7 ", ".subckt cdac8 "), "no subcircuit"),
], ids=["unit", "no value", "nan", "negative", "none", "no block"])
def test_garbled_coupling_fails(tmp_path, garble, match):
    netlist = tmp_path / "garbled.spice"
    netlist.write_text(garble(COUPLING.read_text()))
    with pytest.raises(ValueError, match=match):
        hand.capacitance_between(netlist, "vin", "top")


def test_missing_netlist_fails(tmp_path):
    with pytest.raises(ValueError, match="missing"):
        hand.capacitance_between(tmp_path / "cdac7.spice", "vin", "top")


@pytest.mark.parametrize("function, given", [
    (hand.feedthrough, dict(coupling=float("nan"), step=0.99, total=4e-12)),
    (hand.feedthrough, dict(coupling=31e-15, step="0.99", total=4e-12)),
    (hand.feedthrough, dict(coupling=31e-15, step=0.99, total=0.0)),
    (hand.feedthrough, dict(coupling=5e-12, step=0.99, total=4e-12)),
    (hand.leak_droop, dict(current=float("inf"), time=34.4e-9, total=4e-12)),
    (hand.leak_droop, dict(current=1e-6, time=-34.4e-9, total=4e-12)),
    (hand.leak_droop, dict(current=1e-6, time=34.4e-9, total=-4e-12)),
])
def test_garbled_hand_input_fails(function, given):
    with pytest.raises(ValueError):
        function(**given)


@pytest.mark.parametrize("band", [STEP_BAND, DRIFT_BAND], ids=["step", "drift"])
def test_band_edges_and_span(band):
    low, high = band
    assert high / low < 2
    assert hand.agrees(high, 1.0, band) and not hand.agrees(1.01 * high, 1.0, band)
    assert hand.agrees(low, 1.0, band) and not hand.agrees(0.99 * low, 1.0, band)


# block against hand figures

@pytest.fixture(scope="module")
def block(tmp_path_factory):
    """The droop and linearity figures of the extracted block at ff_1v98 and fs_1v98_85c, and the run folder."""
    out = tmp_path_factory.mktemp("signoff")
    corners = ("ff_1v98", "fs_1v98_85c")
    result = subprocess.run(["signoff", "sim", "signoff/cdac7.toml", "hold_droop", "linearity", "--corner",
                             ",".join(corners), "--samples", "0", "-j", "2", "--out", str(out)],
                            cwd=ROOT, capture_output=True, text=True, timeout=600)
    # signoff ends with 1 because the block misses the row at both corners. A void run prints no figures
    assert result.returncode in (0, 1), result.stdout + result.stderr
    found = {}
    for bench, names in (("hold_droop", FIGURES), ("linearity", ["top_capacitance_ff"])):
        for corner in corners:
            line = re.search(rf"^{bench} {corner}: (.*)$", result.stdout, re.MULTILINE)
            assert line, result.stdout
            found[bench, corner] = {name: float(value) for name, value
                                    in re.findall(r"\b(\w+)=([-+0-9.eE]+)(?:,|$)", line.group(1))}
            assert set(names) <= set(found[bench, corner]), line.group(1)
    return found, out


def run_folder(out, corner):
    return out / "spec" / "hold_droop" / corner


def model_header(out, corner):
    """Lines of signoff's own deck for the corner ahead of its cells: models, temperature and vdd."""
    lines = (run_folder(out, corner) / "run.sp").read_text().splitlines()
    assert ".include cells.spice" in lines
    header = lines[:lines.index(".include cells.spice")]
    assert any(line.startswith(".temp ") for line in header) and any("models_fet" in line for line in header)
    return "\n".join(header)


def off_current(folder, out, corner):
    """Off current in A of one finger of the switch's pfet at the hold, with vin at vdd and top at vdd / 2."""
    deck = "\n".join([
        "off pfet finger of the sampling switch", model_header(out, corner),
        f"xpfet top vdd vdd vdd sky130_fd_pr__pfet_01v8_lvt {FINGER}",
        "vtop top 0 {vdd / 2}", "vsupply vdd 0 {vdd}",
        ".control", "set num_threads=1", "op", "let leak = i(vtop)", 'echo "off_current = $&leak"', ".endc",
        ".end", ""])
    folder.mkdir(parents=True, exist_ok=True)
    (current,) = ngspice.printed(ngspice.run(folder, "off", deck, timeout=60), ["off_current"])
    return current


def test_step_against_hand_figure(block):
    # ff_1v98, where the switch hardly leaks. Only the extracted vin-to-top wiring is counted, because the
    # overlaps of the off switch couple vin and top to ng and pg, which the buffer holds
    found, out = block
    droop, linearity = found["hold_droop", "ff_1v98"], found["linearity", "ff_1v98"]
    coupling = hand.capacitance_between(run_folder(out, "ff_1v98") / "cells.spice", "vin", "top")
    total = linearity["top_capacitance_ff"] * 1e-15

    # a step of vdd / 2 on vin, in LSB of vdd / 128
    figure_lsb = 128 * hand.feedthrough(coupling, 0.5, total)
    for run in RUNS:
        simulated = abs(droop[f"step_to_{run}_lsb"])
        assert hand.agrees(simulated, figure_lsb, STEP_BAND), (run, simulated, figure_lsb)


def test_drift_against_hand_figure(block, tmp_path):
    # fs_1v98_85c, vin moved to vdd, where the off pfet leaks most
    found, out = block
    droop, linearity = found["hold_droop", "fs_1v98_85c"], found["linearity", "fs_1v98_85c"]
    current = FINGERS * off_current(tmp_path, out, "fs_1v98_85c")
    supply = float(re.search(r"^\.param vdd=(\S+)$", model_header(out, "fs_1v98_85c"), re.MULTILINE).group(1))
    figure_lsb = hand.leak_droop(current, DRIFT_TIME, linearity["top_capacitance_ff"] * 1e-15) / (supply / 128)
    simulated = droop["drift_to_vdd_lsb"]
    assert hand.agrees(simulated, figure_lsb, DRIFT_BAND), (simulated, figure_lsb)
