import pytest

from conftest import region
from shimtile.cells import bpdrv, cmos, tgate
from shimtile.cells.cmos import Column, Device
from shimtile.draw import RuleError


def test_inverter_pair_draws(layout):
    cell = bpdrv.draw(layout, "driver").drawing.cell
    assert not region(layout, cell, "nwell").is_empty()
    assert set(cmos.RAILS.values()) == {"vss", "vdd"}


def test_mixed_lengths_fail(layout):
    columns = [Column(n=Device("nfet", 1.0, gate="a", drain="b", source="vss")),
               Column(n=Device("nfet", 1.0, gate="b", drain="c", source="vss", l=0.5))]
    with pytest.raises(ValueError, match="lengths"):
        cmos.build(layout, "mixed", columns, ())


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
                                         ({"pass_gate": 0.41}, "nfet_01v8.w"), ({"w": 0.8, "nf": 2}, "nfet_01v8.w")])
def test_tgate_sizes(layout, kwargs, rule):
    with pytest.raises(RuleError) as error:
        tgate.draw(layout, "bad", **kwargs)
    assert error.value.rule == rule


@pytest.mark.parametrize("gap", [0, 50, 295])
def test_straps_of_two_nets_end_to_end(gap):
    with pytest.raises(ValueError):
        cmos._check_spans([(0, 0, 100, "a"), (0, 100 + gap, 200 + gap, "b")])
    cmos._check_spans([(0, 0, 100, "a"), (0, 400, 500, "b")])
    cmos._check_spans([(0, 0, 100, "a"), (0, 100, 200, "a")])
