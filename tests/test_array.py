import re
import subprocess

import pytest

from conftest import ROOT
from shimtile import kit, layoutcheck
from shimtile.blocks import carray7
from shimtile.draw import new_layout

SIDE = 4.3
UNITS = {6: 32, 5: 16, 4: 8, 3: 4, 2: 2, 1: 1, 0: 0.5}
# extracted over drawn capacitance of each bit; the met4 cover couples to each
# unit's own met3 rim, which adds a few percent to every bit alike
WEIGHT_BAND = (1.0, 1.1)


def figures(text):
    found = dict(re.findall(r"\b(c_\w+_ff)=([-+0-9.eE]+)", text))
    needed = [f"c_b{bit}_ff" for bit in UNITS] + ["c_top_ff", "c_top_vss_ff"]
    missing = [name for name in needed if name not in found]
    if missing:
        raise ValueError(f"the array bench printed no {', '.join(missing)}")
    return {name: float(found[name]) for name in needed}


def drawn(bit, side=SIDE):
    return UNITS[bit] * kit.mim("nom").capacitance(side, side) * 1e15


def within(extracted, hand, band=WEIGHT_BAND):
    low, high = band
    return low <= extracted / hand <= high


@pytest.fixture(scope="module")
def extracted():
    result = subprocess.run(["signoff", "sim", "signoff/cdac7.toml", "array", "--corner", "tt",
                             "--out", "build/signoff/array"], cwd=ROOT, capture_output=True, text=True, timeout=600)
    assert result.returncode == 0, result.stdout + result.stderr
    return figures(result.stdout)


def test_bit_weights_against_drawn_capacitance(extracted):
    for bit in UNITS:
        assert within(extracted[f"c_b{bit}_ff"], drawn(bit)), (bit, extracted[f"c_b{bit}_ff"], drawn(bit))


def test_top_plate_charge_adds_up(extracted):
    bits = sum(extracted[f"c_b{bit}_ff"] for bit in UNITS)
    assert extracted["c_top_ff"] == pytest.approx(bits + extracted["c_top_vss_ff"], rel=1e-3)
    # the termination alone is half a unit to vss
    assert extracted["c_top_vss_ff"] > drawn(0)


def test_band_catches_a_factor_of_two():
    assert within(1.099 * drawn(3), drawn(3))
    assert not within(1.101 * drawn(3), drawn(3))
    assert not within(0.999 * drawn(3), drawn(3))
    assert not within(2 * drawn(3), drawn(3))
    assert not within(drawn(3) / 2, drawn(3))


@pytest.mark.parametrize("text", ["", "array tt: c_b6_ff=1317, c_b5_ff=658", "array tt: c_b6_ff=fast"])
def test_garbled_output_fails(text):
    with pytest.raises(ValueError):
        figures(text)


def test_area_ratio_against_hand_count(tmp_path):
    layout = new_layout()
    drawing = carray7.draw(layout, SIDE)
    path = tmp_path / "carray7.gds"
    layout.write(str(path))
    result = layoutcheck.check(*layoutcheck.load(path, drawing.cell.name))
    box = drawing.cell.dbbox()
    assert result.cap_area_ratio == pytest.approx(121 * SIDE ** 2 / (box.width() * box.height()), rel=1e-9)
