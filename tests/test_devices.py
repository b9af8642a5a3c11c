import re

import klayout.db as db
import pytest

from conftest import ROOT, region, um
from shimtile import build, devices, kit, tech
from shimtile.draw import RuleError
from shimtile.draw import rule_dbu as r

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


@pytest.mark.parametrize("kind,length,rule", [("pfet_lvt", 0.345, "pfet_01v8_lvt.l"), ("nfet_lvt", 0.145, "poly.1a"),
                                              ("pfet", 0.145, "poly.1a"), ("pfet_lvt", None, "x.1b")])
def test_length_check_names_the_rule(kind, length, rule):
    with pytest.raises(RuleError) as error:
        devices.check_length(kind, length)
    assert error.value.rule == rule


@pytest.mark.parametrize("length", [0.35, 0.5, 0.7])
def test_longer_lvt_pfets(layout, length):
    assert devices.check_length("pfet_lvt", length) == um(length)
    mos = devices.draw(layout, "pfet_lvt", 10.0, length, 4)
    gates = region(layout, mos.cell, "poly") & region(layout, mos.cell, "diff")
    assert gates.area() == um(10.0) * um(length)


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


@pytest.mark.parametrize("name", ["tgate_w10", "tgate_w40", "tgate_lvt_w10", "tgate_lvt_w40", "tgate_lvt_l0p5_w10",
                                  "tgate_lvt_l0p7_w10", "tgate_lvt_l0p5_w10_comb", "bpdrv_small", "bpdrv_large",
                                  "tgate_cdac7", "bpdrv_cdac7_b0", "bpdrv_cdac7_b6", "cdac7_strip"])
def test_cell_gate_area_matches_schematic(layout, name):
    build.CELLS[name](layout, name)
    cell = layout.cell(name)
    gates = region(layout, cell, "poly") & region(layout, cell, "diff")
    assert gates.area() == round(schematic_area(name) * 1e6)


COMBS = [("nfet_lvt", 10.0, 0.15, 4), ("pfet_lvt", 10.0, 0.5, 4), ("nfet_lvt", 80.72, 0.15, 8),
         ("pfet_lvt", 2.0, 0.7, 2), ("nfet", 0.84, 0.15, 2)]


def drain_metal(layout, mos):
    """Per layer, the metal over the device that does not touch its source bar or gate bar."""
    met1 = region(layout, mos.cell, "met1")
    sources = met1.interacting(db.Region(mos.source_bar))
    gates = met1.interacting(db.Region(mos.gate_bar))
    return {"met1": met1 - sources - gates, "sources": sources,
            "met2": region(layout, mos.cell, "met2"), "met3": region(layout, mos.cell, "met3")}


@pytest.mark.parametrize("kind,w,l,nf", COMBS)
def test_comb_draws_the_same_device(layout, kind, w, l, nf):
    plate = devices.draw(layout, kind, w, l, nf)
    comb = devices.draw(layout, kind, w, l, nf, drains="comb")
    for name in ("diff", "poly", "licon", "li1"):
        assert (region(layout, plate.cell, name) ^ region(layout, comb.cell, name)).is_empty(), name
    assert comb.drains == "comb" and plate.drains == "plate"


@pytest.mark.parametrize("kind,w,l,nf", COMBS)
def test_comb_drains_meet_the_sources_only_in_pads(layout, kind, w, l, nf):
    mos = devices.draw(layout, kind, w, l, nf, drains="comb")
    metal = drain_metal(layout, mos)
    pad = (r("via.1a") + 2 * r("via.5a")) * (r("via.1a") + 2 * r("via.4a"))
    pads = metal["met1"].merged()
    assert all(polygon.area() == pad for polygon in pads.each())
    finger = mos.diff.height()
    per_strip = pads.count() // (nf // 2 + nf % 2)
    assert pads.count() % (nf // 2 + nf % 2) == 0
    if finger >= 2500:
        assert 3 * per_strip * (r("via.1a") + 2 * r("via.5a")) < finger
    assert (metal["met2"] & metal["sources"]).is_empty()
    bar = metal["met3"] & metal["sources"]
    assert bar.is_empty() or bar.bbox().bottom >= mos.drain_plate.top - devices.COMB_BAR


@pytest.mark.parametrize("kind,w,l,nf", [comb for comb in COMBS if comb[1] / comb[3] >= 1.0])
def test_comb_bar_at_the_gate_end(layout, kind, w, l, nf):
    mos = devices.draw(layout, kind, w, l, nf, drains="comb")
    met3 = region(layout, mos.cell, "met3")
    assert met3.count() == 1
    middle = mos.diff.center().y
    lower = met3 & db.Region(db.Box(mos.diff.left - 1000, mos.source_bar.bottom - 1000, mos.diff.right + 1000, middle))
    assert all(polygon.bbox().width() == r("via2.1a") + 2 * r("m3.4") for polygon in lower.each())
    assert mos.gate_bar.bottom > middle > mos.source_bar.top
    assert mos.drain_plate.top - devices.COMB_BAR > middle


def test_plate_lies_over_the_sources(layout):
    mos = devices.draw(layout, "nfet_lvt", 10.0, 0.15, 4)
    metal = drain_metal(layout, mos)
    assert not (metal["met2"] & metal["sources"]).is_empty()


def test_comb_pin_on_met3(layout):
    mos = devices.draw(layout, "nfet_lvt", 10.0, 0.15, 4, drains="comb")
    pins = region(layout, mos.cell, "met3").interacting(db.Region(mos.drain_plate))
    assert not pins.is_empty()
    labels = [shape.text.string for shape in mos.cell.shapes(layout.layer(*tech.layer("met3", "label"))).each()]
    assert labels == ["d"]


def test_comb_takes_no_shorted_device(layout):
    with pytest.raises(ValueError):
        devices.draw(layout, "nfet_lvt", 5.0, 0.15, 2, shorted=True, drains="comb")


@pytest.mark.parametrize("drains", ["nokit", None, ""])
def test_unknown_drain_wiring(layout, drains):
    with pytest.raises(ValueError):
        devices.draw(layout, "nfet", 1.0, 0.15, drains=drains)


def test_pad_centres():
    reach = devices.PAD_REACH

    # one pad in the middle until the strip is longer than twice the reach
    assert devices.pad_centres(0, 460) == [230]
    assert devices.pad_centres(-20, 2 * reach - 20) == [reach - 20]
    assert devices.pad_centres(0, 2 * reach + 5) == [650, 1955]

    # each pad in the middle of its own share, no share longer than twice the reach
    for low, high in ((-20, 2520), (-20, 5060), (-20, 10150), (100, 100 + 6 * reach + 5)):
        centres = devices.pad_centres(low, high)
        assert len(centres) == -(-(high - low) // (2 * reach))
        share = (high - low) / len(centres)
        for index, centre in enumerate(centres):
            assert abs(centre - (low + share * (index + 0.5))) <= 5 and centre % 5 == 0
