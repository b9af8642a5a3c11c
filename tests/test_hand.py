import re
import subprocess

import pytest

from conftest import ROOT
from shimtile import hand, kit

VDD = 1.62
VIN = 0.1


def simulated_ron(corner):
    result = subprocess.run(["signoff", "sim", "signoff/cdac7.toml", "switch", "--corner", corner],
                            cwd=ROOT, capture_output=True, text=True, timeout=300)
    assert result.returncode == 0, result.stdout + result.stderr
    found = re.search(r"\bron_0v1_ohm=([-+0-9.eE]+)", result.stdout)
    assert found, result.stdout
    return float(found.group(1))


def test_switch_against_hand_figure():
    # tgate_w10 at tt_1v62 with vin = 0.1 V, where the pfet is off
    simulated = simulated_ron("tt_1v62")
    figure = hand.ron_nfet(10.0, 0.15, 4, vgs=VDD - VIN, vsb=VIN)
    assert hand.agrees(simulated, figure), (simulated, figure)


def test_band_edges():
    low, high = hand.RON_BAND
    assert hand.agrees(100 * high, 100)
    assert not hand.agrees(100 * high + 1, 100)
    assert hand.agrees(100 * low, 100)
    assert not hand.agrees(100 * low - 1, 100)


def test_factor_of_two_is_caught():
    figure = hand.ron_nfet(10.0, 0.15, 4, vgs=VDD - VIN, vsb=VIN)
    typical = 1.49 * figure
    assert hand.agrees(typical, figure)
    assert not hand.agrees(2 * typical, figure)
    assert not hand.agrees(typical / 2, figure)


def test_hand_figure_scales():
    narrow = hand.ron_nfet(5.0, 0.15, 2, vgs=1.5, vsb=0.1)
    wide = hand.ron_nfet(10.0, 0.15, 4, vgs=1.5, vsb=0.1)
    assert narrow == pytest.approx(2 * wide, rel=1e-9)
    assert hand.ron_nfet(10.0, 0.15, 4, vgs=1.5, vsb=0.3) > wide


@pytest.mark.parametrize("value", [float("nan"), -1.0, 0.0, "95"])
def test_garbled_figure_fails(value):
    with pytest.raises(ValueError):
        hand.agrees(value, 68.0)
    with pytest.raises(ValueError):
        hand.agrees(95.0, value)


def test_below_threshold_fails():
    with pytest.raises(ValueError, match="threshold"):
        hand.ron_nfet(10.0, 0.15, 4, vgs=0.3, vsb=0.0)


def test_missing_model_file(monkeypatch, kit_copy):
    monkeypatch.setenv("PDK_ROOT", str(kit_copy))
    with pytest.raises(kit.KitError, match="missing"):
        hand.ron_nfet(10.0, 0.15, 4, vgs=1.5, vsb=0.1)


def test_garbled_bin(monkeypatch, kit_copy):
    monkeypatch.setenv("PDK_ROOT", str(kit_copy))
    path = kit_copy / "sky130A/libs.tech/combined/continuous/models_fet.spice"
    path.write_text(".subckt sky130_fd_pr__nfet_01v8 d g s b\n"
                    ".model nshort_model.1 nmos\n+ lmin = 1.5e-7 lmax = 1e-6 wmin = 4e-7 wmax = 1e-5\n"
                    "+ vth0 = 0.5 toxe = 4e-9 k1 = 0.9 rdsw = 60 binunit = 2\n.ends\n")
    with pytest.raises(kit.KitError, match="u0"):
        hand.ron_nfet(10.0, 0.15, 4, vgs=1.5, vsb=0.1)
    path.write_text(path.read_text().replace("binunit = 2", "binunit = 1 u0 = 0.03"))
    with pytest.raises(kit.KitError, match="metres"):
        hand.ron_nfet(10.0, 0.15, 4, vgs=1.5, vsb=0.1)


def test_size_outside_every_bin():
    with pytest.raises(kit.KitError, match="no bin"):
        kit.mos_bin(hand.NFET, 0.1, 0.15)


def test_binned_parameters_scale_with_width():
    # a width that halves must double the resistance, bin by bin
    narrow = hand.ron_nfet(2.0, 0.15, 1, vgs=1.8, vsb=0.0)
    wide = hand.ron_nfet(4.0, 0.15, 2, vgs=1.8, vsb=0.0)
    assert narrow == pytest.approx(2 * wide, rel=1e-9)
    assert 0 < hand.ron_nfet(4.0, 0.18, 1, vgs=1.8, vsb=0.0)


@pytest.mark.parametrize("width,name", [(0.42, "nshort_model.48"), (5.0, "nshort_model.16"), (4.995, "nshort_model.24")])
def test_bin_edges_in_whole_nanometres(width, name):
    assert kit.mos_bin(hand.NFET, width, 0.15).name == name
