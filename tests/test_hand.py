import functools
import re
import subprocess

import pytest

from conftest import ROOT
from shimtile import build, hand, kit

VDD = 1.62
VIN = 0.1
# a folder of its own, since signoff empties the one it writes to
OUT = "build/signoff/hand"
BLOCK_DEVICES = ("sky130_fd_pr__nfet_01v8_lvt", "sky130_fd_pr__pfet_01v8_lvt")
LOAD = 0.5e-12


@functools.cache
def simulate(corner, *benches):
    """Each bench's summary line of one signoff sim run."""
    result = subprocess.run(["signoff", "sim", "signoff/cdac7.toml", *benches, "--corner", corner,
                             "--out", OUT], cwd=ROOT, capture_output=True, text=True, timeout=600)
    assert result.returncode == 0, result.stdout + result.stderr
    lines = {}
    for bench in benches:
        found = re.search(r"^" + bench + " " + corner + r": (.*)$", result.stdout, re.MULTILINE)
        assert found, result.stdout
        lines[bench] = found.group(1)
    return lines


def reported(line, name):
    found = re.search(r"\b" + name + r"=([-+0-9.eE]+)(?:,|$)", line)
    assert found, (name, line)
    return float(found.group(1))


def pedestals(corner):
    """Simulated pedestals in V by input in % of vdd, and the hand figure's edge inputs."""
    lines = simulate(corner, "hold", "switch")
    found = {int(percent): float(value) * 1e-3 for percent, value
             in re.findall(r"\bpedestal_mv_at_(\d+)=([-+0-9.eE]+)(?:,|$)", lines["hold"])}
    assert len(found) == 13, lines["hold"]
    edges = {name: reported(lines["switch"], name) for name in ("ng_fall", "pg_rise", "hold_skew")}
    return found, edges


def hand_pedestal(vdd, percent, edges):
    return hand.pedestal(percent / 100 * vdd, vdd, edges["ng_fall"], edges["pg_rise"],
                         edges["hold_skew"], LOAD)


def test_switch_against_hand_figure():
    # tgate_w10 at tt_1v62 with vin = 0.1 V, where the pfet is off
    simulated = reported(simulate("tt_1v62", "switch")["switch"], "ron_0v1_ohm")
    figure_ohm = hand.ron_nfet(10.0, 0.15, 4, vgs=VDD - VIN, vsb=VIN)
    assert hand.agrees(simulated, figure_ohm), (simulated, figure_ohm)


def test_driver_pull_down_against_hand_figure():
    # bpdrv_large at tt, out 1 mV above vss, the 8 um output nfet in 4 fingers fully on
    simulated = reported(simulate("tt", "driver")["driver"], "r_down_ohm")
    figure_ohm = hand.ron_nfet(8.0, 0.15, 4, vgs=1.8, vsb=0.0)
    assert hand.agrees(simulated, figure_ohm), (simulated, figure_ohm)


@pytest.mark.parametrize("corner,vdd", [("tt_1v62", 1.62), ("tt_1v98", 1.98)])
def test_pedestal_against_hand_figure(corner, vdd):
    # at the input with the largest simulated pedestal, near vss, where the nfet and its dummy set it
    simulated, edges = pedestals(corner)
    worst = max(simulated, key=lambda percent: abs(simulated[percent]))
    figure_v = hand_pedestal(vdd, worst, edges)
    band = hand.PEDESTAL_BANDS["tgate_w10", corner]
    assert figure_v > 0 and hand.agrees(simulated[worst], figure_v, band), (worst, simulated[worst], figure_v)


@pytest.mark.xfail(strict=True, reason="at 98 % of vdd and tt_1v62 the hand figure is -0.06 mV against "
                   "+0.28 mV simulated. It leaves out the extracted coupling of ng and pg to top (1.12 and "
                   "1.30 fF, up to +0.6 mV together) and takes the pfet threshold from vth0 and k1 alone")
def test_pedestal_near_vdd_against_hand_figure():
    simulated, edges = pedestals("tt_1v62")
    figure_v = hand_pedestal(VDD, 98, edges)
    band = hand.PEDESTAL_BANDS["tgate_w10", "tt_1v62"]
    assert figure_v > 0 and hand.agrees(simulated[98], figure_v, band), (simulated[98], figure_v)


@pytest.mark.parametrize("band", [hand.RON_BAND, *hand.PEDESTAL_BANDS.values()])
def test_band_edges_and_span(band):
    low, high = band
    assert high / low < 2
    assert hand.agrees(1e-3 * high, 1e-3, band)
    assert not hand.agrees(1.01e-3 * high, 1e-3, band)
    assert hand.agrees(1e-3 * low, 1e-3, band)
    assert not hand.agrees(0.99e-3 * low, 1e-3, band)


def test_dummies_take_back_most_of_the_charge():
    bare = hand.pedestal(0.2, VDD, 100e-12, 80e-12, 0.0, LOAD, dummy_w=0.0)
    dummied = hand.pedestal(0.2, VDD, 100e-12, 80e-12, 0.0, LOAD)
    assert bare < -5e-3
    assert abs(dummied) < abs(bare) / 2


@pytest.mark.parametrize("field,value", [("vin", float("nan")), ("vin", -0.1), ("vin", 1.7), ("vin", "0.5"),
                                         ("ng_fall", 0.0), ("pg_rise", -80e-12), ("skew", float("inf")),
                                         ("load", 0.0), ("w", -10.0)])
def test_garbled_pedestal_input_fails(field, value):
    given = dict(vin=0.5, vdd=VDD, ng_fall=100e-12, pg_rise=80e-12, skew=0.0, load=LOAD)
    given[field] = value
    with pytest.raises(ValueError):
        hand.pedestal(**given)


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


def test_block_pedestal_against_hand_figure():
    # the block at tt_1v62, with the gate edges of tgate_lvt_w10 and the top plate of the block: the
    # bit gains add up to about 0.91 of the 4281 fF of the extracted array's bits (doc/linearity.md)
    lines = simulate("tt_1v62", "pedestal", "switch_lvt")
    # signoff sim shortens a long summary line, so the points are read from the run's own log
    log = (ROOT / OUT / "spec" / "pedestal" / "tt_1v62" / "run.log").read_text()
    simulated = {int(percent): float(value) for percent, value
                 in re.findall(r"^pedestal_lsb_at_(\d+) = ([-+0-9.eE]+)\s*$", log, re.MULTILINE)}
    assert len(simulated) == 11, log[-2000:]
    worst = max(simulated, key=lambda percent: abs(simulated[percent]))
    edges = {name: reported(lines["switch_lvt"], name) for name in ("ng_fall", "pg_rise", "hold_skew")}
    point = build.sized()
    width, count = point["switch_w_um"], point["switch_nf"]
    figure = hand.pedestal(worst / 100 * 1.62, 1.62, edges["ng_fall"], edges["pg_rise"], edges["hold_skew"],
                           4.70e-12, w=width, nf=count, dummy_w=tuple(width * share for share in point["dummy_shares"]),
                           dummy_nf=point["dummy_nf"],
                           devices=BLOCK_DEVICES, lengths=(0.15, point["p_length_um"])) / (1.62 / 128)
    assert (figure > 0) == (simulated[worst] > 0), (worst, simulated[worst], figure)
    assert hand.agrees(abs(simulated[worst]), abs(figure), hand.PEDESTAL_BANDS["cdac7", "tt_1v62"]), \
        (worst, simulated[worst], figure)


def test_fringe_share_by_hand():
    from shimtile import hand
    # the whole fringe lands on a plane that reaches far beyond the edge
    assert hand.fringe_share(0.0, 1e9) == pytest.approx(1.0, abs=1e-6)
    assert hand.fringe_share(1.0, 1.0) == 0.0
    # a strip one depth wide next to the edge takes half the fringe
    assert hand.fringe_share(0.0, 2.29) == pytest.approx(0.5)
    assert hand.fringe_share(0.5, 0.6) < hand.fringe_share(0.4, 0.5)
    for near, far in ((-0.1, 1.0), (1.0, 0.5), (float("nan"), 1.0)):
        with pytest.raises(ValueError):
            hand.fringe_share(near, far)


def test_line_coupling_by_hand():
    from shimtile import hand
    coefficients = {"overlap": 20.0, "edge_over": 40.0, "edge_under": 20.0}
    # a 0.2 um line across a 1 um mesh strip, nothing between them: area and two line edges under it
    under = hand.line_coupling([(-2, 0, 2, 0.2)], [(0, -5, 1, 5)], [], coefficients, reach=0.0)
    assert under == pytest.approx(0.2 * 20 + 2 * 1.0 * 20)
    # the same line shielded where it passes under the mesh
    assert hand.line_coupling([(-2, 0, 2, 0.2)], [(0, -5, 1, 5)], [(-3, -1, 3, 1)], coefficients) == 0.0
    # a line beside a mesh edge, 0.5 to 0.7 um from it along 1 um: the mesh edge's fringe and the line edge's
    beside = hand.line_coupling([(0, 0.5, 1, 0.7)], [(0, -3, 1, 0)], [], coefficients)
    assert beside == pytest.approx(1.0 * 40 * hand.fringe_share(0.5, 0.7) + 1.0 * 20 * hand.fringe_share(0.5, 3.5))


def test_magic_coefficients(tmp_path):
    from shimtile import hand
    found = hand.magic_coefficients()
    assert found == {"overlap": 20.33, "edge_over": 46.38, "edge_under": 22.33}
    with pytest.raises(ValueError):
        hand.magic_coefficients(tmp_path / "missing.tech")
    garbled = tmp_path / "garbled.tech"
    garbled.write_text(" defaultoverlap     allm4 metal4 allm2 metal2 2O.33\n")
    with pytest.raises(ValueError):
        hand.magic_coefficients(garbled)
    partial = tmp_path / "partial.tech"
    partial.write_text(" defaultoverlap     allm4 metal4 allm2 metal2 20.33\n")
    with pytest.raises(ValueError):
        hand.magic_coefficients(partial)
