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
    # the whole top plate: the extracted block's at 5.55 um units (the switch study's settings), scaled to the drawn unit
    extracted_ff = json.loads(sizing.STUDY.read_text())["settings"]["top_ff"][corner]
    return hand.driver_share(resistances, capacitances, sizing.plate_at(point["side_um"], extracted_ff * 1e-3) * 1e-12)


def test_drivers_share_of_tracking_against_hand_figure():
    found = simulate("tracking_tau", "tt_1v62")
    figure = hand_driver_tau("tt_1v62") * 1e9
    print(f"tau_drivers_ns {found['tau_drivers_ns']:.4f} simulated, {figure:.4f} by hand")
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


def tracking_log(corner, dense):
    """The tracking bench's own log at a corner, in its CI form or with the input every 2% of vdd."""
    out = f"build/signoff/test_tracking_{'dense' if dense else 'ci'}"
    command = ["signoff", "sim", "signoff/cdac7.toml", "tracking", "--corner", corner, "--out", out, "-j", "1"]
    if dense:
        command += ["--at", "dense=1"]
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True, timeout=900)
    assert result.returncode == 0, result.stdout + result.stderr
    logs = list((ROOT / out / "spec" / "tracking").glob(f"{corner}*/run.log"))
    assert len(logs) == 1, logs
    return logs[0].read_text()


def track_figures(log):
    found = {int(percent): float(value) for percent, value
             in re.findall(r"^track_lsb_at_(\d+) = ([-+0-9.eE]+)\s*$", log, re.MULTILINE)}
    worst = re.search(r"^track_error_lsb = ([-+0-9.eE]+)\s*$", log, re.MULTILINE)
    assert found and worst, log[-2000:]
    return found, float(worst.group(1))


def test_ci_tracking_agrees_with_the_dense_sweep_at_ss_1v62_0c():
    # design review DR18: the CI form adds the corner's peak-resistance input to its fixed points
    dense, dense_worst = track_figures(tracking_log("ss_1v62_0c", dense=True))
    ci, ci_worst = track_figures(tracking_log("ss_1v62_0c", dense=False))
    assert sorted(dense) == list(range(2, 100, 2))
    assert len(ci) <= 8
    assert dense_worst == max(dense.values()) and ci_worst == max(ci.values())
    assert abs(ci_worst - dense_worst) <= 0.05, (ci, dense)
