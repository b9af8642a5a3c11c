import importlib.util
import re

import numpy
import pytest

from conftest import ROOT
from shimtile import model, ngspice

spec = importlib.util.spec_from_file_location("linearity", ROOT / "benches" / "linearity.py")
linearity = importlib.util.module_from_spec(spec)
spec.loader.exec_module(linearity)

CASES = ROOT / "tests" / "cases"
IDEAL = [0.5 / 64.5] + [2 ** (bit - 1) / 64.5 for bit in range(1, 7)]
LSB = 1 / 128
# the stub block: 50 fF units, 64 of them on the plate with 400 fF beside them
UNIT = 50e-15
STUB_PLATE = 64 * UNIT + 400e-15
STUB_BITS = [UNIT / 2] + [2 ** (bit - 1) * UNIT for bit in range(1, 7)]


def linear_table(inputs=(0.0, 1.0), errors_lsb=None):
    errors_lsb = errors_lsb or [0.0] * len(inputs)
    return model.HeldCharge(list(inputs), [x - 0.5 + error * LSB for x, error in zip(inputs, errors_lsb)])


def weight_file(tmp_path, lines):
    path = tmp_path / "weights.txt"
    path.write_text("# gains\n" + "".join(f"{line}\n" for line in lines))
    return path


def held_file(tmp_path, text):
    path = tmp_path / "held.txt"
    path.write_text(text)
    return path


def charge_output(supply=1.8, plate=STUB_PLATE, bits=STUB_BITS, signs=(1,) * 7):
    """What the charge deck prints for a linear plate; vhold's current is the plate's charge reversed."""
    lines = [f"supply_v = {supply}"]
    lines += [f"plate_c_at_{p} = {-plate * p / 100 * supply:.12g}" for p in linearity.LEVELS[1:]]
    for bit, (charge, sign) in enumerate(zip(bits, signs)):
        printed = -charge if bit == 6 else charge
        lines.append(f"bit_c_b{bit} = {sign * printed * supply:.12g}")
    return "\n".join(lines) + "\n"


def held_output(supply=1.8, pedestal=lambda x: 0.0, miss=lambda x: 0.0):
    lines = []
    for p in linearity.INPUTS:
        tracked = p / 100 * supply + miss(p / 100)
        lines += [f"tracked_v_at_{p} = {tracked:.12g}", f"held_v_at_{p} = {tracked + pedestal(p / 100):.12g}"]
    return "\n".join(lines) + "\n"


def hand_inl(transitions, table, code):
    """Weight error plus the held error at the edge against its line through T1 and T127, in LSB."""
    alone = model.linearity(transitions)
    edges = [transitions[0], transitions[code - 1], transitions[-1]]
    error = [level - x for level, x in zip(table.levels(), table.inputs)]
    held = [float(numpy.interp(edge, table.inputs, error)) for edge in edges]
    line = held[0] + (held[2] - held[0]) * (edges[1] - edges[0]) / (edges[2] - edges[0])
    return alone.inl[code - 1] - (held[1] - line) / alone.lsb


# folding the held charge into the code edges

def test_linear_plate_gives_the_weights_alone():
    heavy = IDEAL[:6] + [IDEAL[6] + 0.3 * LSB]
    converter = model.Converter(heavy)
    folded = converter.linearity(linear_table())
    assert folded.transitions == pytest.approx(converter.transitions(), abs=1e-12)
    assert folded.dnl_at(64) == pytest.approx(converter.linearity().dnl_at(64), abs=1e-9)


def test_constant_pedestal_shifts_every_edge_alike():
    converter = model.Converter(IDEAL)
    folded = converter.linearity(linear_table(errors_lsb=[0.3, 0.3]))
    shifted = [t - 0.3 * LSB for t in converter.transitions()]
    assert folded.transitions == pytest.approx(shifted, abs=1e-12)
    assert folded.dnl_max < 1e-9 and folded.inl_max < 1e-9


def test_bowed_pedestal_gives_the_hand_inl():
    # the bow of design review DR25 at ff_1v98, put at the rails, on an MSB 0.1 LSB heavy
    heavy = IDEAL[:6] + [IDEAL[6] + 0.1 * LSB]
    table = linear_table((0.0, 0.5, 1.0), (0.236, -0.129, 0.258))
    converter = model.Converter(heavy)
    folded = converter.linearity(table)
    assert converter.linearity().inl[63] == pytest.approx(-0.05, abs=0.002)
    for code, hand in ((64, 0.32), (65, 0.42)):
        assert folded.inl[code - 1] == pytest.approx(hand_inl(converter.transitions(), table, code), abs=0.002)
        assert folded.inl[code - 1] == pytest.approx(hand, abs=0.01)
    assert folded.inl_max == pytest.approx(folded.inl[64], abs=1e-9)


@pytest.mark.parametrize("errors, code", [((0, -0.3, 0, -0.1, 0), 32), ((0, -0.1, 0, -0.3, 0), 96)],
                         ids=["deeper below", "deeper above"])
def test_worse_of_two_dips(errors, code):
    table = linear_table((0.0, 0.25, 0.5, 0.75, 1.0), errors)
    folded = model.Converter(IDEAL).linearity(table)
    worst = max(range(1, 128), key=lambda edge: abs(folded.inl[edge - 1]))
    assert abs(worst - code) <= 1 and folded.inl_max == pytest.approx(0.29, abs=0.01)
    assert folded.inl_max == pytest.approx(hand_inl(model.Converter(IDEAL).transitions(), table, worst), abs=0.005)


@pytest.mark.parametrize("text", ["0 -0.5\n0.5 O.0\n1 0.5\n", "0 -0.5\n0.5\n1 0.5\n", "0 -0.5 0\n1 0.5\n",
                                  "0 -0.5\n0 0\n1 0.5\n", "0 -0.5\n0.5 0.1\n1 0.05\n", "0 -0.5\n", "# none\n",
                                  "0 -0.5\n0.5 nan\n1 0.5\n"],
                         ids=["garbled", "one column", "three columns", "inputs repeat", "charge falls",
                              "one row", "empty", "not a number"])
def test_bad_held_table_fails(tmp_path, text):
    with pytest.raises(model.ModelError):
        model.read_held(held_file(tmp_path, text))


def test_missing_held_table_fails(tmp_path):
    with pytest.raises(model.ModelError, match="missing"):
        linearity.figures(weight_file(tmp_path, IDEAL), tmp_path / "held.txt")


def test_table_short_of_the_code_edges_fails():
    with pytest.raises(model.ModelError, match="code edge"):
        model.Converter(IDEAL).linearity(linear_table((0.02, 0.98)))


# the bench's figures

def test_ideal_weights_are_linear(tmp_path):
    held = tmp_path / "held.txt"
    linearity.write_held(held, linear_table())
    found = linearity.figures(weight_file(tmp_path, IDEAL), held)
    assert found["dnl_lsb"] < 1e-9 and found["inl_lsb"] < 1e-9 and found["msb_pass"] == 1


def test_dropped_msb_unit_fails(tmp_path):
    held = tmp_path / "held.txt"
    linearity.write_held(held, linear_table())
    found = linearity.figures(weight_file(tmp_path, IDEAL[:6] + [31 / 64.5]), held)
    assert found["msb_pass"] == 0 and found["dnl_lsb"] == pytest.approx(1.0, abs=0.05)


def test_inverted_bit_fails(tmp_path):
    held = tmp_path / "held.txt"
    linearity.write_held(held, linear_table())
    inverted = IDEAL[:3] + [-IDEAL[3]] + IDEAL[4:]
    with pytest.raises(model.ModelError, match="positive"):
        linearity.figures(weight_file(tmp_path, inverted), held)


def test_files_round_trip(tmp_path):
    table = linear_table((0.0, 0.5, 1.0), (0.2, -0.1, 0.3))
    linearity.write_weights(tmp_path / "weights.txt", IDEAL)
    linearity.write_held(tmp_path / "held.txt", table)
    assert model.read_gains(tmp_path / "weights.txt", bits=7) == pytest.approx(IDEAL, rel=1e-8)
    back = model.read_held(tmp_path / "held.txt")
    assert back.inputs == pytest.approx(table.inputs) and back.charges == pytest.approx(table.charges, rel=1e-8)


@pytest.mark.parametrize("lines", [IDEAL[:6], IDEAL + [IDEAL[-1]], IDEAL[:3] + ["0.0l5"] + IDEAL[4:]],
                         ids=["bit missing", "extra bit", "garbled value"])
def test_bad_weight_file_fails(tmp_path, lines):
    held = tmp_path / "held.txt"
    linearity.write_held(held, linear_table())
    with pytest.raises(model.ModelError):
        linearity.figures(weight_file(tmp_path, lines), held)


def test_missing_weight_file_fails(tmp_path):
    held = tmp_path / "held.txt"
    linearity.write_held(held, linear_table())
    with pytest.raises(model.ModelError):
        linearity.figures(tmp_path / "weights.txt", held)


# what the decks print

def test_linear_plate_gives_its_hand_weights():
    measured = linearity.Measured.parse(charge_output(), held_output())
    assert measured.capacitance() == pytest.approx(STUB_PLATE, rel=1e-9)
    assert measured.weights() == pytest.approx([c / STUB_PLATE for c in STUB_BITS], rel=1e-9)
    table = measured.table()
    assert table.charges == pytest.approx([x - 0.5 for x in table.inputs], abs=1e-12)


def test_pedestal_and_plate_enter_the_table():
    measured = linearity.Measured.parse(charge_output(), held_output(pedestal=lambda x: (x - 0.5) ** 2 * LSB * 1.8))
    details = linearity.details(measured)
    assert details["pedestal_lsb_at_2"] == pytest.approx(0.48 ** 2, rel=1e-6)
    assert details["held_error_lsb_at_2"] == pytest.approx(0.48 ** 2, rel=1e-6)
    assert details["inl_plate_lsb"] < 1e-6 < details["inl_pedestal_lsb"]
    converter = model.Converter(measured.weights())
    folded = converter.linearity(measured.table())
    assert folded.inl[63] == pytest.approx(hand_inl(converter.transitions(), measured.table(), 64), abs=0.002)
    assert folded.inl_max == pytest.approx(abs(folded.inl[63]), abs=0.01)


@pytest.mark.parametrize("sign, passes", [(1, True), (-1, False)], ids=["msb as driven", "msb inverted"])
def test_msb_weight_is_taken_from_its_fall(sign, passes):
    signs = (1,) * 6 + (sign,)
    measured = linearity.Measured.parse(charge_output(signs=signs), held_output())
    assert (measured.weights()[6] > 0) == passes


def test_inverted_bit_fails_the_figures():
    signs = (1, 1, 1, -1, 1, 1, 1)
    measured = linearity.Measured.parse(charge_output(signs=signs), held_output())
    with pytest.raises(model.ModelError, match="positive"):
        linearity.details(measured)


@pytest.mark.parametrize("miss, passes", [(0.45, True), (-0.45, True), (0.55, False), (-0.55, False)])
def test_plate_that_does_not_track_fails(miss, passes):
    outputs = charge_output(), held_output(miss=lambda x: miss * 1.8 / 128 if x == 0.5 else 0.0)
    if passes:
        linearity.Measured.parse(*outputs)
    else:
        with pytest.raises(ngspice.SimulationError, match="tracked 50%"):
            linearity.Measured.parse(*outputs)


def test_plate_charge_that_does_not_rise_fails():
    text = re.sub(r"plate_c_at_60 = \S+", "plate_c_at_60 = 0", charge_output())
    with pytest.raises(ngspice.SimulationError, match="rise"):
        linearity.Measured.parse(text, held_output())


@pytest.mark.parametrize("name", ["bit_c_b3", "plate_c_at_55", "held_v_at_98", "supply_v"])
def test_figure_missing_from_the_output_fails(name):
    outputs = [charge_output(), held_output()]
    outputs = [re.sub(rf"^{name} = .*$", "", text, flags=re.MULTILINE) for text in outputs]
    with pytest.raises(ngspice.SimulationError, match=name):
        linearity.Measured.parse(*outputs)


def names(text, pattern):
    return re.findall(pattern, text, re.MULTILINE)


@pytest.mark.parametrize("deck", ["charge_deck", "held_deck"])
def test_every_measure_has_its_own_name(deck):
    text = getattr(linearity, deck)(str(CASES / "linearity_header.spice"), str(CASES / "linearity_stub.spice"))
    measures = names(text, r"^meas tran (\w+)")
    printed = names(text, r'^echo "(\w+) = ')
    vectors = names(text, r"^let (\w+)")
    assert measures and printed
    for found in (measures, printed, vectors):
        assert len(found) == len(set(found))


def test_charge_deck_holds_the_plate_with_the_switch_open():
    text = linearity.charge_deck("header.spice", str(CASES / "linearity_stub.spice"))
    hold = re.search(r"^vhold top 0 (.*)$", text, re.MULTILINE).group(1)
    assert re.search(r"^vvin vin 0 (.*)$", text, re.MULTILINE).group(1) == hold
    assert "vsample sample 0 0" in text.splitlines() and hold.startswith("pwl(0n {vdd * 0.5}")


# code edges at transistor level

def edge_case(slope=0.9, shift=0.0):
    predicted = model.Converter(IDEAL).transitions()
    _, inputs = linearity.edge_deck("header.spice", str(CASES / "linearity_stub.spice"), predicted)
    tops = [0.5 + slope * (x - predicted[code - 1] - shift) for code, x in inputs]
    output = "supply_v = 1.8\n" + "".join(f"edge_v_{index} = {top * 1.8:.12g}\n" for index, top in enumerate(tops))
    return predicted, inputs, output


def test_edges_are_found_where_the_plate_crosses_the_threshold():
    predicted, inputs, output = edge_case(shift=0.3 * LSB)
    found = linearity.edges(output, inputs)
    assert [found[code] for code in linearity.EDGE_CODES] == pytest.approx(
        [predicted[code - 1] + 0.3 * LSB for code in linearity.EDGE_CODES], abs=1e-12)
    figures = linearity.edge_figures(found, predicted)
    assert figures["edge_inl_lsb_at_64"] == pytest.approx(0.0, abs=1e-9)
    assert figures["edge_shift_lsb_at_127"] == pytest.approx(0.3, abs=1e-9)
    assert figures["model_dnl_lsb_at_63"] == pytest.approx(0.0, abs=1e-9)


@pytest.mark.parametrize("slope, shift", [(0.0, 0.0), (-0.9, 0.0), (0.9, 1.6 * LSB)],
                         ids=["flat plate", "falling plate", "edge far outside"])
def test_edge_that_cannot_be_found_fails(slope, shift):
    _, inputs, output = edge_case(slope, shift)
    with pytest.raises(ngspice.SimulationError):
        linearity.edges(output, inputs)


# the bench on the stub block

def run_stub(monkeypatch, tmp_path, netlist):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_HEADER", str(CASES / "linearity_header.spice"))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(CASES / netlist))
    return linearity.main()


def test_stub_block_gives_its_hand_weights(monkeypatch, tmp_path, capsys):
    assert run_stub(monkeypatch, tmp_path, "linearity_stub.spice") == 0
    found = dict(ngspice.PRINTED.findall(capsys.readouterr().out))
    assert float(found["top_capacitance_ff"]) == pytest.approx(STUB_PLATE * 1e15, rel=1e-4)
    assert float(found["weight_b6"]) == pytest.approx(32 * UNIT / STUB_PLATE, rel=1e-4)
    assert float(found["weight_b0"]) == pytest.approx(0.5 * UNIT / STUB_PLATE, rel=1e-4)
    assert float(found["dnl_lsb"]) < 1e-3 and float(found["inl_lsb"]) < 1e-3 and found["msb_pass"] == "1"


def test_stub_with_an_inverted_bit_fails(monkeypatch, tmp_path, capsys):
    assert run_stub(monkeypatch, tmp_path, "linearity_inverted.spice") == 2
    assert "positive" in capsys.readouterr().err


def test_failing_measure_fails_the_bench(monkeypatch, tmp_path, capsys):
    monkeypatch.setattr(linearity, "TAIL_NS", -20.0)
    assert run_stub(monkeypatch, tmp_path, "linearity_stub.spice") == 2
    assert "failed" in capsys.readouterr().err


def test_runs_only_under_signoff(monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert linearity.main() == 2


def test_unknown_argument_fails():
    assert linearity.main(["edge"]) == 2
