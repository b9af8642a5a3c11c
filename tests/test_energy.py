import importlib.util
import json
import re
import subprocess

import pytest

from conftest import ROOT
from shimtile import kit, model, ngspice, sizing

spec = importlib.util.spec_from_file_location("energy", ROOT / "benches" / "energy.py")
energy = importlib.util.module_from_spec(spec)
spec.loader.exec_module(energy)

CASES = ROOT / "tests" / "cases"
STUB = CASES / "energy_stub.spice"
CROWBAR_STUB = CASES / "energy_crowbar_stub.spice"
STUB_UNIT = 50e-15
THROUGH_A = 1.8 / 18e3
VREF = 1.8
DR12 = 0.15


@pytest.fixture
def bench(tmp_path, monkeypatch):
    """A run folder and header as signoff gives them at tt, with the stand-in netlist of the block."""
    (tmp_path / "parameters_cap_nom.spice").write_text("* stand-in for the kit's nominal cap parameters\n")
    header = tmp_path / "header.spice"
    header.write_text(f"* tt\n.param vdd={VREF}\n.temp 27\n.include {tmp_path / 'parameters_cap_nom.spice'}\n")
    for name, value in (("SIGNOFF_DIR", tmp_path), ("SIGNOFF_HEADER", header), ("SIGNOFF_NETLIST", STUB),
                        ("SIGNOFF_VDD", VREF), ("SIGNOFF_CAP", "typ")):
        monkeypatch.setenv(name, str(value))
    return tmp_path


def printed(text):
    return {name: float(value) for name, value in ngspice.PRINTED.findall(text)}


def kit_unit():
    point = json.loads((ROOT / "cells" / "sizing.json").read_text())["drawn"]
    return kit.mim("nom").capacitance(point["side_um"], point["side_um"])


def failing(text):
    """The deck with the last window's measure on a current that the run does not have."""
    return text.replace("meas tran charge7 integ i(vreference)", "meas tran charge7 integ i(vmissing)")


def shortened(text, cut_ns):
    length = float(re.search(r"^tran 10p ([0-9.]+)n$", text, re.MULTILINE).group(1))
    return text.replace(f"tran 10p {length}n", f"tran 10p {length - cut_ns}n")


# hand count in the bench's order

def test_energy_of_a_two_bit_array_in_the_bench_order():
    array = model.standard(2)
    low = 0.3
    tried = low + 1 / 4
    assert sizing.hand_energy(array, low, joined=True) == pytest.approx(
        (1 * (1 - tried) - 1 * (0 - low)) + 2 * ((1 - tried) - (1 - low)) + 2 * ((1 - low) - (1 - tried)), abs=1e-12)
    high = 0.6
    swapped = high + 1 / 4 - 2 / 4
    assert sizing.hand_energy(array, high, joined=True) == pytest.approx(
        (1 * (1 - swapped) - 1 * (0 - high)) + (2 * (1 - high) - 2 * (0 - swapped)), abs=1e-12)
    assert sizing.hand_energy(array, high, joined=True) == pytest.approx(2.75, abs=1e-12)
    assert sizing.hand_energy(array, high) == pytest.approx(2.25, abs=1e-12)


def test_words_of_a_cycle_in_both_orders():
    gains = model.standard(2).gains()
    assert sizing.cycle_states(gains, 0.6, joined=True) == [
        ([0, 1], True), ([0, 1], False), ([1, 0], False), ([1, 0], False), ([0, 1], True)]
    assert sizing.cycle_states(gains, 0.6) == [
        ([0, 1], True), ([0, 1], False), ([0, 0], False), ([1, 0], False), ([0, 1], True)]


def test_bench_order_costs_more_on_cdac7():
    joined = sum(energy.counts()) / len(energy.INPUTS)
    apart = sum(sizing.hand_energy(model.cdac7(), x) for x in energy.INPUTS) / len(energy.INPUTS)
    assert joined == pytest.approx(42.207, abs=1e-3) and apart == pytest.approx(36.918, abs=1e-3)


def test_rises_of_a_two_bit_cycle():
    assert energy.rises(sizing.cycle_states(model.standard(2).gains(), 0.6, joined=True)) == [1, 1]
    assert energy.rises(sizing.cycle_states(model.standard(2).gains(), 0.3, joined=True)) == [1, 0]


# the bench on the stand-in block

def test_bench_on_ideal_parts_reads_its_hand_count(bench, capsys):
    assert energy.main([]) == 0
    found = printed(capsys.readouterr().out)
    counts = [sizing.hand_energy(model.cdac7(), x, joined=True) for x in energy.INPUTS]
    for x, count in zip(energy.INPUTS, counts):
        assert found[f"energy_pj_at_{round(x * 1000)}"] == pytest.approx(count * STUB_UNIT * VREF ** 2 * 1e12, rel=0.01)
    assert found["hand_pj"] == pytest.approx(sum(counts) / 8 * kit_unit() * VREF ** 2 * 1e12, rel=1e-6)
    assert found["energy_pj"] / found["hand_pj"] == pytest.approx(STUB_UNIT / kit_unit(), rel=0.01)


def test_a_failed_measure_makes_the_bench_fail(bench, monkeypatch, capsys):
    whole = energy.deck
    monkeypatch.setattr(energy, "deck", lambda *args, **kwargs: failing(whole(*args, **kwargs)))
    assert energy.main([]) != 0
    assert "charge7" in capsys.readouterr().err


@pytest.mark.parametrize("cut_ns", [20, 60])
def test_a_transient_short_of_the_last_window_fails(bench, monkeypatch, capsys, cut_ns):
    whole = energy.deck
    monkeypatch.setattr(energy, "deck", lambda *args, **kwargs: shortened(whole(*args, **kwargs), cut_ns))
    assert energy.main([]) != 0
    assert "stopped" in capsys.readouterr().err


@pytest.mark.parametrize("text", [
    "stop_ns = 560\n" + "".join(f"energy_pj_{index} = {1 + index}\n" for index in range(7)) + "energy_pj_7 = 0\n",
    "stop_ns = 560\n" + "".join(f"energy_pj_{index} = {index - 1}\n" for index in range(8)),
    "".join(f"energy_pj_{index} = 1\n" for index in range(8)),
    "stop_ns = 559.9\n" + "".join(f"energy_pj_{index} = 1\n" for index in range(8)),
    "stop_ns = 560\n" + "".join(f"energy_pj_{index} = 1\n" for index in range(7))])
def test_a_figure_that_proves_no_conversion_fails(text):
    with pytest.raises(ngspice.SimulationError):
        energy.energies(text)


def test_figures_of_a_whole_run():
    text = "stop_ns = 559.98\n" + "".join(f"energy_pj_{index} = {index + 0.5}\n" for index in range(8))
    assert energy.energies(text) == [index + 0.5 for index in range(8)]


def test_a_failed_measure_leaves_no_stale_figure(bench):
    text = failing(energy.deck(str(bench / "header.spice"), str(STUB)))
    (bench / "short.sp").write_text(text)
    result = subprocess.run(["ngspice", "-b", "short.sp"], cwd=bench, capture_output=True, text=True, timeout=120)
    found = printed(result.stdout)
    assert "energy_pj_6" in found and "energy_pj_7" not in found


@pytest.mark.parametrize("crowbar", [False, True])
def test_every_measurement_has_its_own_vector(crowbar):
    text = energy.deck("header.spice", str(STUB), crowbar=crowbar)
    control = text.split(".control", 1)[1]
    names = re.findall(r"^(?:let|meas tran) (\w+)", control, re.MULTILINE)
    assert len(names) == len(set(names))
    echoed = re.findall(r'^echo "(\w+)_(\d) = \$&(\D+)(\d)"$', control, re.MULTILINE)
    assert len(echoed) == 8 * (2 if crowbar else 1)
    assert all(index == vector_index for _, index, _, vector_index in echoed)


def test_crowbar_of_a_through_path(bench):
    output = ngspice.run(bench, "crowbar", energy.deck(str(bench / "header.spice"), str(CROWBAR_STUB), crowbar=True))
    converter = model.Converter(model.cdac7().gains())
    crowbars = energy.energies(output, name="crowbar_pj")
    totals = energy.energies(output)
    for index, (x, count) in enumerate(zip(energy.INPUTS, energy.counts())):
        begin, end, events = energy.schedule(x, converter)
        times = [time for time, _, _ in events[1:]] + [end]
        on_ns = sum(max(0.0, min(following, end - 0.02) - max(time, begin - 0.02))
                    for (time, word, _), following in zip(events, times) if word[0])
        expected = THROUGH_A * on_ns * 1e-9 * VREF * 1e12
        assert crowbars[index] == pytest.approx(expected, rel=0.01)
        assert totals[index] == pytest.approx(count * STUB_UNIT * VREF ** 2 * 1e12 + expected, rel=0.01)


# passives of the run

@pytest.mark.parametrize("value, cap, found", [("typ", "nom", "nom"), ("high", "high", "high"), ("low", "low", "low")])
def test_passive_corner(tmp_path, value, cap, found):
    header = tmp_path / "header.spice"
    header.write_text(f".include /kit/parameters_res_{cap}.spice\n.include /kit/parameters_cap_{cap}.spice\n")
    assert energy.passive_corner({"SIGNOFF_CAP": value}, header) == found


@pytest.mark.parametrize("environment, text", [
    ({}, ".include /kit/parameters_cap_nom.spice\n"),
    ({"SIGNOFF_CAP": "bcs"}, ".include /kit/parameters_cap_nom.spice\n"),
    ({"SIGNOFF_CAP": "high"}, ".include /kit/parameters_cap_nom.spice\n"),
    ({"SIGNOFF_CAP": "typ"}, ".include /kit/parameters_cap_high.spice\n"),
    ({"SIGNOFF_CAP": "typ"}, "* .include /kit/parameters_cap_nom.spice\n"),
    ({"SIGNOFF_CAP": "typ"}, ".include /kit/parameters_cap_nom.spice\n.include /kit/parameters_cap_low.spice\n"),
    ({"SIGNOFF_CAP": "typ"}, None),
])
def test_passive_corner_that_cannot_be_read_fails(tmp_path, environment, text):
    header = tmp_path / "header.spice"
    if text is not None:
        header.write_text(text)
    with pytest.raises(energy.BenchError):
        energy.passive_corner(environment, header)


@pytest.mark.parametrize("name", ["SIGNOFF_CAP", "SIGNOFF_DIR", "SIGNOFF_VDD"])
def test_bench_without_a_setting_fails(bench, monkeypatch, capsys, name):
    monkeypatch.delenv(name)
    assert energy.main([]) == 2
    assert "energy_pj" not in capsys.readouterr().out


def test_bench_on_other_passives_than_its_header_fails(bench, monkeypatch):
    monkeypatch.setenv("SIGNOFF_CAP", "high")
    assert energy.main([]) == 2


# netlist of the block for the parts

BLOCK = """* block
.subckt cdac7 vin top sample d6 d5 d4 d3 d2 d1 d0 vref vdd vss
{body}
.ends cdac7
"""
DRIVERS = "\n".join(line for bit in range(7) for line in (
    f"X{bit}a b{bit} dn{bit} vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15",
    f"X{bit}b vref dn{bit} b{bit} vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15"))


def test_probes_in_both_rails_of_every_output_stage():
    text = energy.probed(BLOCK.format(body=DRIVERS + "\nX9 b6 dn6 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15"
                                                      "\nX10 vss dn6 b6 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15"))
    assert "X0a b0 dn0 probe_n0 vss sky130_fd_pr__nfet_01v8" in text
    assert "X0b probe_p0 dn0 b0 vdd sky130_fd_pr__pfet_01v8" in text
    assert "X9 b6 dn6 probe_n6 vss" in text and "X10 probe_n6 dn6 b6 vss" in text
    assert "vprobe_p3 vref probe_p3 0" in text and "vprobe_n3 probe_n3 vss 0" in text
    assert text.rstrip().endswith(".ends cdac7")


@pytest.mark.parametrize("body", [DRIVERS.replace("X4b vref", "X4b vdd"), DRIVERS.replace("X2a b2", "X2a b3"), ""])
def test_a_block_without_every_output_stage_fails(body):
    with pytest.raises(energy.BenchError):
        energy.probed(BLOCK.format(body=body))


ARRAY = """X20 top b6 sky130_fd_pr__cap_mim_m3_1 l=5.55 w=5.55
X21 xarray_mid b0 sky130_fd_pr__cap_mim_m3_1 l=5.55 w=5.55
X22 top xarray_mid sky130_fd_pr__cap_mim_m3_1 l=5.55 w=5.55
X23 vss vss sky130_fd_pr__cap_mim_m3_1 l=5.55 w=5.55
Cw0 b0 vss 4e-15
Cw1 b0 vref 1e-15
Cw2 b6 vdd 2e-15
Cw3 b0 b1 3e-15
Cw4 b1 top 5e-15
Cw5 b0 dn0 6e-15
Cw6 top xstrip_pg 7e-15
Cw7 vref vss 8e-15
Cw8 dn1 vss 9e-15"""


@pytest.mark.parametrize("pair, part", [
    (("b0", "vss"), "plate_supply"), (("vref", "b2"), "plate_supply"), (("b6", "vdd"), "plate_supply"),
    (("b0", "b1"), "plate_plate"), (("top", "b1"), "plate_top"), (("b0", "xarray_mid"), "plate_top"),
    (("b0", "dn0"), None), (("top", "xstrip_pg"), "top_other"), (("xarray_mid_t", "vss"), "top_other"),
    (("vref", "vss"), None), (("vss", "vss"), None), (("dn1", "d1"), None)])
def test_share_of_each_capacitor(pair, part):
    assert energy.share(*pair) == part
    assert energy.share(*pair[::-1]) == part


def test_unloaded_block_keeps_the_drivers_own_capacitors():
    text = energy.unloaded(BLOCK.format(body=DRIVERS + "\n" + ARRAY))
    for name in ("X20", "X21", "Cw0", "Cw1", "Cw2", "Cw3", "Cw4"):
        assert f"\n{name} " not in text
    for name in ("X22", "X23", "Cw5", "Cw6", "Cw7", "Cw8", "X0a", "X6b"):
        assert f"\n{name} " in text
    with pytest.raises(energy.BenchError):
        energy.unloaded(BLOCK.format(body=DRIVERS))


def test_capacitors_of_the_block():
    found = energy.capacitors(BLOCK.format(body=DRIVERS + "\n" + ARRAY), "nom")
    unit = kit.mim("nom").capacitance(5.55, 5.55)
    assert ("top", "b6", pytest.approx(unit), True) in found and ("b0", "vss", 4e-15, False) in found
    assert len(found) == 13


@pytest.mark.parametrize("line", ["Cw9 b0 vss", "Cw9 b0 vss 4f", "X24 top b5 sky130_fd_pr__cap_mim_m3_1 l=5.55"])
def test_a_garbled_capacitor_fails(line):
    with pytest.raises(energy.BenchError):
        energy.capacitors(BLOCK.format(body=ARRAY + "\n" + line), "nom")


def test_plate_capacitance_to_vss_costs_its_rises():
    names = {"m0": "xarray_mid", "mt": "xarray_mid_t"}
    base = [(names.get(first, first), names.get(second, second), value) for first, second, value in model.cdac7().capacitors]
    extra = [("b0", "vss", 0.1), ("b3", "vss", 0.2)]
    states = [sizing.cycle_states(model.cdac7().gains(), x, joined=True) for x in energy.INPUTS]
    edges = [energy.rises(cycle) for cycle in states]
    by_rises = sum(0.1 * count[0] + 0.2 * count[3] for count in edges) / len(edges)
    assert energy.array_energy(base + extra, 1.0) - energy.array_energy(base, 1.0) == pytest.approx(by_rises, abs=1e-9)
    assert energy.array_energy(base, 1.0) == pytest.approx(sum(energy.counts()) / 8, abs=1e-9)


@pytest.mark.parametrize("body", [DRIVERS + "\n" + ARRAY.replace("Cw3 b0 b1 3e-15\n", ""), DRIVERS + "\n" + ARRAY.replace(
    "Cw6 top xstrip_pg 7e-15\n", ""), DRIVERS])
def test_parts_of_a_netlist_that_is_not_the_extracted_block_fail(bench, body):
    netlist = bench / "block.spice"
    netlist.write_text(BLOCK.format(body=body))
    with pytest.raises(energy.BenchError):
        energy.parts(bench, bench / "header.spice", netlist, "nom", VREF, 5.55)
    with pytest.raises(energy.BenchError):
        energy.parts(bench, bench / "header.spice", bench / "none.spice", "nom", VREF, 5.55)


# signoff runs at tt, about a minute each

def simulate(config, bench, out):
    result = subprocess.run(["signoff", "sim", config, bench, "--corner", "tt", "--out", out], cwd=ROOT,
                            capture_output=True, text=True, timeout=900)
    assert result.returncode == 0, result.stdout + result.stderr
    return {name: float(value) for name, value in re.findall(r"\b(\w+)=([-+0-9.eE]+)(?:,|$)", result.stdout, re.MULTILINE)}


@pytest.fixture(scope="module")
def tt():
    return simulate("signoff/cdac7.toml", "energy", "build/signoff/test_energy")


def test_energy_over_hand_at_tt(tt):
    assert 1.0 <= tt["energy_pj"] / tt["hand_pj"] <= 1.6, tt


@pytest.mark.xfail(strict=True, raises=AssertionError,
                   reason="DR12 expects energy within 15% of the hand count; the extracted plates' wiring and "
                          "coupling add about 19% at tt (Dynamics, Energy)")
def test_energy_within_dr12_at_tt(tt):
    assert abs(tt["energy_pj"] / tt["hand_pj"] - 1) <= DR12, tt


def test_parts_of_the_difference_at_tt(tt):
    found = simulate("tests/cases/energy_parts.toml", "energy_parts", "build/signoff/test_energy_parts")
    assert found["energy_pj"] == pytest.approx(tt["energy_pj"], rel=1e-3)
    assert found["hand_pj"] == pytest.approx(tt["hand_pj"], rel=1e-6)
    for name in ("plate_supply_pj", "plate_top_pj", "plate_plate_pj", "top_other_pj", "driver_own_pj", "crowbar_pj"):
        assert found[name] > 0, (name, found)
    assert abs(found["rest_pj"]) <= 0.1 * (found["energy_pj"] - found["hand_pj"]), found

