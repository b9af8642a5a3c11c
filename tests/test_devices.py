import re

import pytest

from conftest import ROOT, region, um
from shimtile import build, devices, tech
from shimtile.draw import RuleError


@pytest.mark.parametrize("kind", ["nfet", "pfet"])
def test_least_width(layout, kind):
    devices.draw(layout, kind, 0.42, 0.15)
    with pytest.raises(RuleError) as error:
        devices.draw(layout, kind, 0.415, 0.15)
    assert error.value.rule == f"{kind}_01v8.w"
    with pytest.raises(RuleError) as error:
        devices.draw(layout, kind, 0.83, 0.15, nf=2)
    assert error.value.rule == f"{kind}_01v8.w"


@pytest.mark.parametrize("kind", ["nfet", "pfet"])
def test_least_length(layout, kind):
    devices.draw(layout, kind, 1.0, 0.15)
    with pytest.raises(RuleError) as error:
        devices.draw(layout, kind, 1.0, 0.145)
    assert error.value.rule == "poly.1a"


@pytest.mark.parametrize("nf", [0, -1, 1.5, True, "2"])
def test_finger_count(layout, nf):
    with pytest.raises(RuleError) as error:
        devices.draw(layout, "nfet", 2.0, 0.15, nf=nf)
    assert error.value.rule == "device.nf"


@pytest.mark.parametrize("w,l,nf", [(1.0025, 0.15, 1), (1.0, 0.1525, 1), (1.005, 0.15, 2)])
def test_off_grid(layout, w, l, nf):
    with pytest.raises(RuleError) as error:
        devices.draw(layout, "nfet", w, l, nf=nf)
    assert error.value.rule == "x.1b"


@pytest.mark.parametrize("w", [float("nan"), -2.0, None])
def test_not_a_size(layout, w):
    with pytest.raises(RuleError):
        devices.draw(layout, "pfet", w, 0.15)


def test_kind(layout):
    with pytest.raises(ValueError):
        devices.draw(layout, "nokit_fet", 1.0, 0.15)


@pytest.mark.parametrize("kind,w,l,nf", [("nfet", 10.0, 0.15, 4), ("pfet", 3.0, 0.5, 3),
                                         ("nfet", 0.42, 0.15, 1), ("pfet", 20.0, 0.15, 8)])
def test_gate_area_is_w_times_l(layout, kind, w, l, nf):
    mos = devices.draw(layout, kind, w, l, nf)
    gates = region(layout, mos.cell, "poly") & region(layout, mos.cell, "diff")
    assert gates.count() == nf
    assert gates.area() == um(w) * um(l)


def test_enclosures(layout):
    mos = devices.draw(layout, "pfet", 4.0, 0.15, 2)
    diff = region(layout, mos.cell, "diff")
    assert (diff.sized(um(tech.rule("psd.5a"))) - region(layout, mos.cell, "psdm")).is_empty()
    assert (diff.sized(um(tech.rule("difftap.8"))) - region(layout, mos.cell, "nwell")).is_empty()
    poly = region(layout, mos.cell, "poly")
    assert (diff - poly.sized(0, um(tech.rule("poly.8")))).area() > 0
    licon = region(layout, mos.cell, "licon")
    assert (licon & poly & diff).is_empty()


def schematic_area(name):
    """Sum of w x l over the devices of a cell's schematic, in um2."""
    text = (ROOT / "cells" / f"{name}.spice").read_text()
    total = 0.0
    for line in text.splitlines():
        if line.startswith("x") and "fet_01v8" in line:
            w = float(re.search(r"\bw=([0-9.]+)", line).group(1))
            l = float(re.search(r"\bl=([0-9.]+)", line).group(1))
            total += w * l
    return total


@pytest.mark.parametrize("name", ["tgate_w10", "tgate_w40", "bpdrv_small", "bpdrv_large",
                                  "tgate_cdac7", "bpdrv_cdac7_b0", "bpdrv_cdac7_b6"])
def test_cell_gate_area_matches_schematic(layout, name):
    build.CELLS[name](layout, name)
    cell = layout.cell(name)
    gates = region(layout, cell, "poly") & region(layout, cell, "diff")
    assert gates.area() == round(schematic_area(name) * 1e6)
