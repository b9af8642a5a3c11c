import json
import re
import subprocess

import pytest

from conftest import ROOT
from shimtile import build, hand, kit, sizing

UNITS = [0.5, 1, 2, 4, 8, 16, 32]
SHARE = 0.2


def simulate(bench, corner):
    result = subprocess.run(["signoff", "sim", "signoff/cdac7.toml", bench, "--corner", corner, "--out",
                             f"build/signoff/test_{bench}"], cwd=ROOT, capture_output=True, text=True, timeout=900)
    assert result.returncode == 0, result.stdout + result.stderr
    return {name: float(value) for name, value in re.findall(r"\b(\w+)=([-+0-9.eE]+)(?:,|$)", result.stdout, re.MULTILINE)}


def hand_driver_tau(corner):
    """The drivers' share of tracking at a corner from the drawn units and the measured driver resistance."""
    point = build.sized()
    measured = json.loads((ROOT / "cells" / "sizing_measured.json").read_text())["corners"][corner]
    down = measured["r_down_ohm"] * sizing.DRIVER_N_W
    up = measured["r_up_ohm"] * sizing.DRIVER_P_W
    cu = kit.mim("nom").capacitance(point["side_um"], point["side_um"])
    capacitances = [units * cu for units in UNITS]
    # while tracking the MSB's plate is held at vref by its pfet and every other plate at vss by its nfet
    resistances = [down / wn for wn, _, _ in point["drivers"][:-1]] + [up / point["drivers"][-1][1]]
    return hand.driver_share(resistances, capacitances, sizing.UNITS * cu * (1 + sizing.TOP_PARASITIC))


def test_drivers_share_of_tracking_against_hand_figure():
    found = simulate("tracking_tau", "tt_1v62")
    figure = hand_driver_tau("tt_1v62") * 1e9
    assert hand.within(found["tau_drivers_ns"], figure, SHARE), (found, figure)


def test_driver_share_by_hand():
    # two bits of 1 and 3 pF on 5 pF, held through 100 and 50 ohm: 100 x 1 x 0.2 + 50 x 3 x 0.6 ps
    assert hand.driver_share([100.0, 50.0], [1e-12, 3e-12], 5e-12) == pytest.approx(110e-12)
    with pytest.raises(ValueError):
        hand.driver_share([100.0], [1e-12, 3e-12], 5e-12)
    with pytest.raises(ValueError):
        hand.driver_share([100.0, float("nan")], [1e-12, 3e-12], 5e-12)


def test_share_band_edges():
    assert hand.within(1.199, 1.0, SHARE) and hand.within(0.801, 1.0, SHARE)
    assert not hand.within(1.201, 1.0, SHARE) and not hand.within(0.799, 1.0, SHARE)
    assert not hand.within(2.0, 1.0, SHARE) and not hand.within(0.5, 1.0, SHARE)
    with pytest.raises(ValueError):
        hand.within(-1.0, 1.0, SHARE)
