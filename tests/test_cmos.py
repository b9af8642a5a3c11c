import klayout.db as db
import pytest

from conftest import region, um
from shimtile import devices
from shimtile.cells import bpdrv, cmos, tgate
from shimtile.cells.cmos import Column, Device
from shimtile.draw import Drawing, RuleError
from shimtile.draw import rule_dbu as r


def test_inverter_pair_draws(layout):
    cell = bpdrv.draw(layout, "driver").drawing.cell
    assert not region(layout, cell, "nwell").is_empty()
    assert set(cmos.RAILS.values()) == {"vss", "vdd"}


def test_mixed_lengths(layout):
    columns = [Column(n=Device("nfet", 1.0, gate="a", drain="b", source="vss")),
               Column(n=Device("nfet", 1.0, gate="b", drain="c", source="vss", l=0.5))]
    cell = cmos.build(layout, "mixed", columns, ()).drawing.cell
    gates = region(layout, cell, "poly") & region(layout, cell, "diff")
    assert gates.area() == um(1.0) * (um(0.15) + um(0.5))


def test_two_nets_on_one_strap_fail(layout):
    # the middle column's drains are two nets at one x, and the track of the
    # pfet's net lies below the track of the nfet's, so their straps overlap
    columns = [Column(n=Device("nfet", 1.0, gate="c", drain="z", source="vss")),
               Column(n=Device("nfet", 1.0, gate="a", drain="b", source="vss"),
                      p=Device("pfet", 1.0, gate="a", drain="c", source="vdd")),
               Column(n=Device("nfet", 1.0, gate="b", drain="y", source="vss"))]
    with pytest.raises(ValueError):
        cmos.build(layout, "clash", columns, ())


def test_tracks_only_for_nets_between_columns(layout):
    cell = tgate.draw(layout, "switch", w=10.0)
    assert set(cell.tracks) == {"s1", "t1", "s2", "ng", "pg", "top"}


@pytest.mark.parametrize("kwargs,rule", [({"w": 0.415}, "nfet_01v8.w"), ({"stage": 0.4}, "nfet_01v8.w"),
                                         ({"pass_gate": 0.41}, "nfet_01v8.w"), ({"w": 0.8, "nf": 2}, "nfet_01v8.w"),
                                         ({"w": 0.415, "flavour": "lvt"}, "nfet_01v8_lvt.w"),
                                         ({"w": 0.8, "nf": 2, "flavour": "lvt"}, "nfet_01v8_lvt.w")])
def test_tgate_sizes(layout, kwargs, rule):
    with pytest.raises(RuleError) as error:
        tgate.draw(layout, "bad", **kwargs)
    assert error.value.rule == rule


@pytest.mark.parametrize("w,nf", [(10.0, None), (40.0, None), (166.6, 17)])
def test_lvt_flavour_only_on_the_switch_and_dummies(layout, w, nf):
    columns = tgate.columns(w=w, nf=nf, flavour="lvt", stage=2.5, pass_gate=2.5)
    lvt = [d for c in columns for d in (c.n, c.p) if devices.low_threshold(d.kind)]
    assert sorted((d.kind, d.l, d.gate, d.shorted) for d in lvt) == [
        ("nfet_lvt", 0.15, "ng", False), ("nfet_lvt", 0.15, "pg", True),
        ("pfet_lvt", 0.35, "ng", True), ("pfet_lvt", 0.35, "pg", False)]
    switch = [d for d in lvt if not d.shorted]
    dummies = [d for d in lvt if d.shorted]
    assert {d.w for d in switch} == {w}
    assert all(abs(d.w - w / 2) <= 0.005 * d.nf for d in dummies)
    plain = [d for c in columns for d in (c.n, c.p) if not devices.low_threshold(d.kind)]
    assert {d.kind for d in plain} == {"nfet", "pfet"} and {d.l for d in plain} == {0.15}

    cell = cmos.build(layout, "switch", columns, tgate.PORTS).drawing.cell
    gates = region(layout, cell, "poly") & region(layout, cell, "diff")
    covered = gates & region(layout, cell, "lvtn")
    assert covered.area() == um(w) * um(0.15 + 0.35) + sum(um(d.w) * um(d.l) for d in dummies)


def test_pg_stage_follows_the_load_ratio():
    assert tgate.load_ratio("plain") == 1.0
    assert tgate.load_ratio("lvt") == pytest.approx(0.425 / 0.325)
    columns = tgate.columns(w=40.0, flavour="lvt", stage=10.0, pass_gate=10.0)
    final = {c.n.drain: c.n.w for c in columns if c.n.drain in ("ng", "pg") and c.n.source == "vss"}
    assert final["ng"] == pytest.approx(40.0 * tgate.DRIVERS["lvt"])
    assert final["pg"] / final["ng"] == pytest.approx(tgate.load_ratio("lvt"), rel=0.01)


def test_unknown_flavour(layout):
    with pytest.raises(ValueError):
        tgate.columns(w=10.0, flavour="nokit")


@pytest.mark.parametrize("gap", [0, 50, 295])
def test_straps_of_two_nets_end_to_end(gap):
    with pytest.raises(ValueError):
        cmos._check_spans([(0, 0, 100, "a"), (0, 100 + gap, 200 + gap, "b")])
    cmos._check_spans([(0, 0, 100, "a"), (0, 400, 500, "b")])
    cmos._check_spans([(0, 0, 100, "a"), (0, 100, 200, "a")])


def probe(x, y):
    return db.Region(db.Box(x - 5, y - 5, x + 5, y + 5))


@pytest.mark.parametrize("p_length,bridged", [(0.35, False), (0.5, True), (0.7, True)])
def test_drops_of_the_switch_share_one_met3_shape(layout, p_length, bridged):
    # the switch drains of a longer pfet stand further right than the nfet's, and their drops to
    # top's track come too close for two straps and too far apart for one
    cell = tgate.draw(layout, "switch", w=10.0, flavour="lvt", stage=2.5, pass_gate=2.5, p_length=p_length)
    drops = sorted({t.x for t in cell.terminals if t.net == "top"})
    low, high = drops[-2], drops[-1]
    assert 0 < high - low < cmos.STRAP + r("m3.2")
    y = cell.tracks["top"]
    met3 = region(layout, cell.drawing.cell, "met3")
    assert met3.interacting(probe(low, y)).interacting(probe(high, y)).count() == 1

    half = cmos.STRAP // 2
    bridge = db.Box(low - half, y - half, high + half, y + half)
    drawn = [shape.box for shape in cell.drawing.shapes("met3").each()]
    assert (bridge in drawn) == bridged

    cuts = region(layout, cell.drawing.cell, "via2") & db.Region(db.Box(low - 1000, y - half, high + 1000, y + half))
    assert not cuts.is_empty() and (cuts - met3).is_empty()


def test_via_stack_from_met3(layout):
    drawing = Drawing(layout, "stack")
    cmos.via_stack(drawing, 1000, 1000, "met3")
    for name in ("met1", "via", "met2", "via2"):
        assert region(layout, drawing.cell, name).is_empty(), name
    assert region(layout, drawing.cell, "met3").bbox() == db.Box(1000 - cmos.STRAP // 2, 1000 - cmos.STRAP // 2,
                                                                  1000 + cmos.STRAP // 2, 1000 + cmos.STRAP // 2)


def test_comb_drains_land_on_met3(layout):
    columns = [Column(n=Device("nfet", 4.0, gate="a", drain="b", source="vss", nf=2, drains="comb"),
                      p=Device("pfet", 4.0, gate="a", drain="b", source="vdd", nf=2))]
    cell = cmos.build(layout, "inverter", columns, ("a", "b"))
    layers = {t.row: t.layer for t in cell.terminals if t.net == "b"}
    assert layers == {"ndrain": "met3", "pdrain": "met2"}
    assert all(t.layer == "met1" for t in cell.terminals if t.net != "b")
