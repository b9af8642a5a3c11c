import importlib.util
from collections import Counter

import klayout.db as db
import pytest

from conftest import ROOT, region, um
from shimtile import build, devices, tech
from shimtile.cells import tgate
from shimtile.draw import RuleError, new_layout
from shimtile.draw import rule_dbu as r
from shimtile.layoutcheck import Nets

LVT = {"flavour": "lvt", "w": 10.0, "stage": 2.5, "pass_gate": 2.5}


def writer():
    spec = importlib.util.spec_from_file_location("tgate_lvt_spice", ROOT / "cells" / "tgate_lvt_spice.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def listed(columns):
    return [device for column in columns for device in (column.n, column.p)]


def written(name):
    """(kind, w, l, nf) of every device in a cell's schematic."""
    models = {model: kind for kind, (model, _, _) in devices.KINDS.items()}
    found = Counter()
    for line in (ROOT / "cells" / f"{name}.spice").read_text().splitlines():
        if line.startswith("x"):
            fields = dict(field.split("=") for field in line.split()[6:])
            found[(models[line.split()[5]], float(fields["w"]), float(fields["l"]), int(fields["nf"]))] += 1
    return found


@pytest.mark.parametrize("p_length", [0.5, 0.7])
def test_length_reaches_the_switch_pfet_and_its_dummy_only(layout, p_length):
    shortest = listed(tgate.columns(**LVT))
    longer = listed(tgate.columns(**LVT, p_length=p_length))
    moved = [(old, new) for old, new in zip(shortest, longer) if old.l != new.l]
    assert sorted((new.kind, new.gate, new.shorted, new.l) for _, new in moved) == [
        ("pfet_lvt", "ng", True, p_length), ("pfet_lvt", "pg", False, p_length)]
    assert all(old.l == 0.35 for old, _ in moved)
    assert {device.l for device in longer if device.kind != "pfet_lvt"} == {0.15}

    cell = tgate.draw(layout, "switch", **LVT, p_length=p_length).drawing.cell
    gates = region(layout, cell, "poly") & region(layout, cell, "diff")
    assert gates.area() == sum(um(device.w) * um(device.l) for device in longer)


@pytest.mark.parametrize("flavour,p_length,rule", [("lvt", 0.345, "pfet_01v8_lvt.l"), ("lvt", 0.15, "pfet_01v8_lvt.l"),
                                                   ("plain", 0.145, "poly.1a"), ("lvt", "0.5", "x.1b"),
                                                   ("lvt", float("nan"), "x.1b")])
def test_length_below_the_bin_fails(flavour, p_length, rule):
    with pytest.raises(RuleError) as error:
        tgate.columns(w=10.0, flavour=flavour, p_length=p_length)
    assert error.value.rule == rule


def test_least_lengths_draw(layout):
    tgate.columns(**LVT, p_length=0.35)
    tgate.columns(w=10.0, p_length=0.15)


@pytest.mark.parametrize("p_length", [0.35, 0.5, 0.7])
def test_balance_follows_the_length(p_length):
    ratio = tgate.load_ratio("lvt", p_length=p_length)
    assert ratio == pytest.approx((p_length + 0.15 / 2) / (0.15 + p_length / 2))
    columns = tgate.columns(w=40.0, flavour="lvt", stage=10.0, pass_gate=10.0, p_length=p_length)
    final = {c.n.drain: c.n.w for c in columns if c.n.drain in ("ng", "pg") and c.n.source == "vss"}
    assert final["pg"] / final["ng"] == pytest.approx(ratio, rel=0.01)
    second = next(c.n.w for c in columns if c.n.drain == "s2")
    assert second / 10.0 == pytest.approx(ratio, rel=0.01)


def test_longer_pfet_weighs_pg_more():
    ratios = [tgate.load_ratio("lvt", p_length=length) for length in (0.35, 0.5, 0.7)]
    assert ratios == sorted(ratios) and len(set(ratios)) == 3
    assert tgate.load_ratio("lvt") == tgate.load_ratio("lvt", p_length=0.35)


def test_wiring_only_on_the_switch():
    columns = listed(tgate.columns(**LVT, wiring="comb"))
    combed = [device for device in columns if device.drains == "comb"]
    assert sorted((device.kind, device.source) for device in combed) == [("nfet_lvt", "vin"), ("pfet_lvt", "vin")]
    assert {device.drains for device in listed(tgate.columns(**LVT))} == {"plate"}


def test_unknown_wiring():
    with pytest.raises(ValueError):
        tgate.columns(**LVT, wiring="nokit")


def switch_boxes(layout, cell):
    """Diffusion boxes of the two devices between vin and top, in the cell's coordinates."""
    found = []
    for instance in cell.each_inst():
        child = instance.cell
        if child.name.endswith(("_c6n", "_c6p")):
            diff = db.Region(child.begin_shapes_rec(layout.layer(*tech.layer("diff")))).bbox()
            found.append(diff.transformed(instance.trans))
    assert len(found) == 2
    return found


def net_region(nets, name, layer):
    circuit = nets.extractor.netlist().circuit_by_name(nets.cell.name)
    net = circuit.net_by_name(name)
    assert net is not None, name
    return nets.extractor.shapes_of_net(net, nets.regions[layer], True)


@pytest.fixture(scope="module")
def switches():
    found = {}
    for wiring in ("plate", "comb"):
        layout = new_layout()
        cell = tgate.draw(layout, f"switch_{wiring}", **LVT, p_length=0.5, wiring=wiring).drawing.cell
        found[wiring] = (layout, cell, Nets(layout, cell))
    return found


def test_comb_keeps_top_off_the_vin_metal(switches):
    layout, cell, nets = switches["comb"]
    pad_height = r("via.1a") + 2 * r("via.5a")
    pad = pad_height * (r("via.1a") + 2 * r("via.4a"))
    drain_strips = 2
    for box in switch_boxes(layout, cell):
        over = db.Region(box.enlarged(0, 50))
        vin = {layer: net_region(nets, "vin", layer) & over for layer in ("met1", "met2", "met3")}
        top = {layer: net_region(nets, "top", layer) & over for layer in ("met1", "met2", "met3")}
        assert vin["met2"].is_empty() and vin["met3"].is_empty()
        assert not vin["met1"].is_empty()
        assert (top["met2"] & vin["met1"]).is_empty()
        assert (top["met3"] & vin["met1"]).bbox().height() <= devices.COMB_BAR
        pads = top["met1"].merged()
        assert pads.count() >= drain_strips and all(polygon.area() == pad for polygon in pads.each())
        assert 3 * pads.count() * pad_height < drain_strips * box.height()


def test_plate_covers_vin_with_top(switches):
    layout, cell, nets = switches["plate"]
    for box in switch_boxes(layout, cell):
        over = db.Region(box)
        assert not (net_region(nets, "top", "met2") & net_region(nets, "vin", "met1") & over).is_empty()


def test_comb_leads_vin_and_top_out_at_opposite_ends(switches):
    layout, cell, nets = switches["comb"]
    ng = net_region(nets, "ng", "met1")
    pg = net_region(nets, "pg", "met1")
    for box in switch_boxes(layout, cell):
        middle = box.center().y
        above = db.Region(db.Box(box.left, middle, box.right, middle + 2 * box.height()))
        below = db.Region(db.Box(box.left, middle - 2 * box.height(), box.right, middle))
        gate_side = above if not ((ng | pg) & above).is_empty() else below
        source_side = below if gate_side is above else above
        assert ((ng | pg) & source_side).is_empty()

        # top's comb bar spans the drains on the gate side, vin's bar spans the sources on the other
        top_bars = [p.bbox() for p in (net_region(nets, "top", "met3") & gate_side).merged().each()]
        vin_bars = [p.bbox() for p in (net_region(nets, "vin", "met1") & source_side).merged().each()]
        assert max(bar.width() for bar in top_bars) > box.width() / 3
        assert max(bar.width() for bar in vin_bars) > box.width() / 3
        assert all(p.bbox().width() < um(0.4) for p in (net_region(nets, "top", "met3") & source_side).each())
        assert all(p.bbox().width() < um(0.4) for p in (net_region(nets, "vin", "met1") & gate_side).each())


def test_generated_schematics():
    module = writer()
    assert set(module.CELLS) == set(build.LVT_SWITCHES)
    for name, sizes in build.LVT_SWITCHES.items():
        written_sizes = dict(module.CELLS[name])
        assert written_sizes.pop("width") == sizes["w"]
        assert written_sizes["stage"] == sizes["stage"] == sizes["pass_gate"]
        assert written_sizes.get("p_length", 0.35) == sizes.get("p_length", 0.35)
        assert written_sizes.get("wiring", "plate") == sizes.get("wiring", "plate")
        text = module.text(name, **module.CELLS[name])
        assert (ROOT / "cells" / f"{name}.spice").read_text() == text
        assert "generated by cells/tgate_lvt_spice.py" in text.splitlines()[0]
    with pytest.raises(TypeError):
        module.text("nokit_switch")


@pytest.mark.parametrize("name", list(build.LVT_SWITCHES))
def test_schematic_matches_the_drawn_devices(layout, name):
    columns = tgate.columns(flavour="lvt", **build.LVT_SWITCHES[name])
    drawn = Counter((device.kind, device.w, device.l, device.nf) for device in listed(columns))
    assert written(name) == drawn

    build.CELLS[name](layout, name)
    cell = layout.cell(name)
    gates = region(layout, cell, "poly") & region(layout, cell, "diff")
    assert gates.count() == sum(nf * count for (_, _, _, nf), count in drawn.items())
    assert gates.area() == sum(um(w) * um(l) * count for (_, w, l, _), count in drawn.items())
