import re

import pytest

from conftest import ROOT, region, um
from shimtile import build, devices, kit, tech
from shimtile.draw import RuleError

SHORTEST = {"nfet": 0.15, "pfet": 0.15, "nfet_lvt": 0.15, "pfet_lvt": 0.35}


@pytest.mark.parametrize("kind,rule", [("nfet", "nfet_01v8.w"), ("pfet", "pfet_01v8.w"),
                                       ("nfet_lvt", "nfet_01v8_lvt.w"), ("pfet_lvt", "pfet_01v8_lvt.w")])
def test_least_width(layout, kind, rule):
    length = SHORTEST[kind]
    devices.draw(layout, kind, 0.42, length)
    with pytest.raises(RuleError) as error:
        devices.draw(layout, kind, 0.415, length)
    assert error.value.rule == rule
    with pytest.raises(RuleError) as error:
        devices.draw(layout, kind, 0.83, length, nf=2)
    assert error.value.rule == rule


@pytest.mark.parametrize("kind", ["nfet", "pfet", "nfet_lvt"])
def test_least_length(layout, kind):
    devices.draw(layout, kind, 1.0, 0.15)
    with pytest.raises(RuleError) as error:
        devices.draw(layout, kind, 1.0, 0.145)
    assert error.value.rule == "poly.1a"


@pytest.mark.parametrize("length", [0.15, 0.345])
def test_least_length_of_the_lvt_pfet(layout, length):
    devices.draw(layout, "pfet_lvt", 1.0, 0.35)
    with pytest.raises(RuleError) as error:
        devices.draw(layout, "pfet_lvt", 1.0, length)
    assert error.value.rule == "pfet_01v8_lvt.l"


@pytest.mark.parametrize("kind", list(devices.KINDS))
def test_rules_are_the_least_model_bins(kind):
    model = devices.KINDS[kind][0]
    width = tech.rule(devices.width_rule(kind))
    length = SHORTEST[kind]
    assert length == max(tech.rule("poly.1a"), tech.rule(devices.LENGTH_RULES.get(kind, "poly.1a")))
    kit.mos_bin(model, width, length)
    with pytest.raises(kit.KitError):
        kit.mos_bin(model, width - 0.005, length)
    with pytest.raises(kit.KitError):
        kit.mos_bin(model, width, length - 0.005)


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
                                         ("nfet", 0.42, 0.15, 1), ("pfet", 20.0, 0.15, 8),
                                         ("nfet_lvt", 10.0, 0.15, 4), ("pfet_lvt", 10.0, 0.35, 4)])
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


@pytest.mark.parametrize("kind,l", [("nfet_lvt", 0.15), ("pfet_lvt", 0.35)])
def test_lvtn(layout, kind, l):
    mos = devices.draw(layout, kind, 5.0, l, 2)
    lvtn = region(layout, mos.cell, "lvtn")
    assert lvtn.count() == 1
    gates = region(layout, mos.cell, "poly") & region(layout, mos.cell, "diff")
    assert (gates.sized(um(tech.rule("lvtn.4b"))) - lvtn).is_empty()
    assert (region(layout, mos.cell, "diff") - lvtn).is_empty()
    box = lvtn.bbox()
    assert min(box.width(), box.height()) >= um(tech.rule("lvtn.1a"))
    assert lvtn.area() >= um(tech.rule("lvtn.13")) * 1000


@pytest.mark.parametrize("kind", ["nfet", "pfet"])
def test_plain_devices_carry_no_lvtn(layout, kind):
    mos = devices.draw(layout, kind, 5.0, 0.15, 2)
    assert region(layout, mos.cell, "lvtn").is_empty()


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


@pytest.mark.parametrize("name", ["tgate_w10", "tgate_w40", "tgate_lvt_w10", "tgate_lvt_w40",
                                  "bpdrv_small", "bpdrv_large",
                                  "tgate_cdac7", "bpdrv_cdac7_b0", "bpdrv_cdac7_b6", "cdac7_strip"])
def test_cell_gate_area_matches_schematic(layout, name):
    build.CELLS[name](layout, name)
    cell = layout.cell(name)
    gates = region(layout, cell, "poly") & region(layout, cell, "diff")
    assert gates.area() == round(schematic_area(name) * 1e6)
