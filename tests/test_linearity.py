import importlib.util

import pytest

from conftest import ROOT
from shimtile import model, ngspice

spec = importlib.util.spec_from_file_location("linearity", ROOT / "benches" / "linearity.py")
linearity = importlib.util.module_from_spec(spec)
spec.loader.exec_module(linearity)

IDEAL = [0.5 / 64.5] + [2 ** (bit - 1) / 64.5 for bit in range(1, 7)]


def output(values):
    return "".join(f"gain_b{bit} = {value}\n" for bit, value in enumerate(values))


def weight_file(tmp_path, lines):
    path = tmp_path / "weights.txt"
    path.write_text("# gains\n" + "".join(f"{line}\n" for line in lines))
    return path


def test_ideal_weights_are_linear(tmp_path):
    found = linearity.figures(weight_file(tmp_path, IDEAL))
    assert found["dnl_lsb"] < 1e-9 and found["inl_lsb"] < 1e-9 and found["msb_pass"] == 1


def test_dropped_msb_unit_fails(tmp_path):
    dropped = IDEAL[:6] + [31 / 64.5]
    found = linearity.figures(weight_file(tmp_path, dropped))
    assert found["msb_pass"] == 0 and found["dnl_lsb"] == pytest.approx(1.0, abs=0.05)


def test_gains_round_trip(tmp_path):
    values = linearity.gains(output(IDEAL))
    linearity.write_weights(tmp_path / "weights.txt", values)
    assert model.read_gains(tmp_path / "weights.txt", bits=7) == pytest.approx(IDEAL, rel=1e-8)


@pytest.mark.parametrize("lines", [IDEAL[:6], IDEAL + [IDEAL[-1]], IDEAL[:3] + ["0.0l5"] + IDEAL[4:]],
                         ids=["bit missing", "extra bit", "garbled value"])
def test_bad_weight_file_fails(tmp_path, lines):
    with pytest.raises(model.ModelError):
        linearity.figures(weight_file(tmp_path, lines))


def test_missing_weight_file_fails(tmp_path):
    with pytest.raises(model.ModelError):
        linearity.figures(tmp_path / "weights.txt")


def test_ngspice_output_with_a_bit_missing_fails():
    text = output(IDEAL).replace("gain_b3", "gain_x3")
    with pytest.raises(ngspice.SimulationError, match="gain_b3"):
        linearity.gains(text)
    with pytest.raises(ngspice.SimulationError):
        linearity.gains("")


def test_deck_centres_every_step_on_half_of_vref():
    text = linearity.deck("header.spice", "cells.spice")
    assert text.count("meas tran before") == 7 and ".include cells.spice" in text
    assert "vdd * 0.75" in text and "vdd * 0.496094" in text


def test_runs_only_under_signoff(monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert linearity.main() == 2
