"""Builds the GDS of every signoff cell into one folder."""

import argparse
import json
import sys
from pathlib import Path

import klayout.db as db

from shimtile import tech
from shimtile.blocks import carray7, carray7d, cdac7, strip
from shimtile.cells import bpdrv, guardring, tgate, unitcap, unitinv
from shimtile.draw import Drawing, RuleError, new_layout, to_dbu


def unit(w, l):
    def build(layout, name):
        return unitcap.draw(layout, w, l, name=name)
    return build


def ringcap(w, l, rings=("p",), ring_width=0.41, clearance=0.5):
    """A unit capacitor inside tap rings, listed from the inside out.

    A p ring is tied to vss; an n ring is tied to vdd and carries an nwell
    under the whole area it encloses.
    """
    nets = {"p": "vss", "n": "vdd"}

    def build(layout, name):
        drawing = Drawing(layout, name)
        cap = unitcap.draw(layout, w, l, name=f"{name}_unit", pins=False)
        drawing.place(cap.cell)

        width = to_dbu(ring_width)
        gap = to_dbu(clearance)
        inner = cap.bbox().enlarged(gap, gap)
        guardring.check(inner.width() / 1000, inner.height() / 1000, ring_width)
        previous = None
        for kind in rings:
            if previous is not None:
                gap = guardring.ring_extent(previous, width) + guardring.ring_gap(previous, kind)
                inner = inner.enlarged(gap, gap)
            inner = guardring.draw_ring(drawing, inner, width, kind, nets[kind])
            previous = kind

        capm = cap.cell.bbox_per_layer(layout.layer(*tech.layer("capm")))
        met4 = cap.cell.bbox_per_layer(layout.layer(*tech.layer("met4")))
        drawing.pin("met4", "top", met4)
        rim = to_dbu(tech.rule("capm.3"))
        drawing.pin("met3", "bot", db.Box(capm.left - rim, capm.bottom, capm.left, capm.top))
        return drawing
    return build


SIZING = Path(__file__).resolve().parent.parent / "cells" / "sizing.json"


def sized(path=SIZING):
    """The point of the sizing that the cdac7 cells are drawn at."""
    if not Path(path).is_file():
        raise FileNotFoundError(f"{path} is missing: make sizing writes it")
    drawn = json.loads(Path(path).read_text()).get("drawn")
    if not drawn:
        raise ValueError(f"{path} holds no drawn point")
    return drawn


def sized_unit(layout, name):
    side = sized()["side_um"]
    return unitcap.draw(layout, side, side, name=name)


def sized_array(layout, name):
    return cdac7.array(layout, sized()["side_um"], name)


# the plain-gate switch and drivers of the first sizing, kept as library cells
PLAIN_SWITCH = {"w": 166.6, "nf": 17, "finger": 10.0, "stage": 10.415, "pass_gate": 7.815}
PLAIN_DRIVERS = {0: {"wn1": 0.42, "wp1": 0.84, "wn2": 0.42, "wp2": 0.55},
                 6: {"wn1": 2.37, "wp1": 4.74, "wn2": 9.48, "wp2": 34.96, "nf2": 4}}


def plain_driver(bit):
    return lambda layout, name: bpdrv.draw(layout, name, **PLAIN_DRIVERS[bit])


def sized_strip(layout, name):
    point = sized()
    return strip.draw(layout, name, point["switch_w_um"], point["switch_nf"], point["finger_um"], point["drivers"],
                      point["first_stages"], point["stage_um"], point["pass_gate_um"],
                      p_length=point["p_length_um"], wiring=point["switch_wiring"],
                      dummies=tuple(point["dummy_shares"]), driver=point["driver_ratio"], balance=point["balance"],
                      dummy_nf=point["dummy_nf"])


# the low-threshold switch cells; cells/tgate_lvt_spice.py writes their schematics from its own copy of these sizes
LVT_SWITCHES = {
    "tgate_lvt_w10": {"w": 10.0, "stage": 2.5, "pass_gate": 2.5},
    "tgate_lvt_w40": {"w": 40.0, "stage": 10.0, "pass_gate": 10.0},
    "tgate_lvt_l0p5_w10": {"w": 10.0, "stage": 2.5, "pass_gate": 2.5, "p_length": 0.5},
    "tgate_lvt_l0p7_w10": {"w": 10.0, "stage": 2.5, "pass_gate": 2.5, "p_length": 0.7},
    "tgate_lvt_l0p5_w10_comb": {"w": 10.0, "stage": 2.5, "pass_gate": 2.5, "p_length": 0.5, "wiring": "comb"},
}


def lvt_switch(name):
    return lambda layout, cell_name: tgate.draw(layout, cell_name, flavour="lvt", **LVT_SWITCHES[name])


def sized_block(layout, name):
    return cdac7.draw(layout, name, sized_array(layout, "carray7_cdac7"), sized_strip(layout, "cdac7_strip"))


# every cell that signoff/cdac7.toml lists, by name
CELLS = {
    "unitcap_1x1": unit(1.0, 1.0),
    "unitcap_3p75x3p75": unit(3.75, 3.75),
    "unitcap_4x4": unit(4.0, 4.0),
    "ringcap_4x4": ringcap(4.0, 4.0),
    "wellcap_4x4": ringcap(4.0, 4.0, rings=("n", "p")),
    "tgate_w10": lambda layout, name: tgate.draw(layout, name, w=10.0),
    "tgate_w40": lambda layout, name: tgate.draw(layout, name, w=40.0, stage=2.5, pass_gate=1.9),
    **{name: lvt_switch(name) for name in LVT_SWITCHES},
    "bpdrv_small": lambda layout, name: bpdrv.draw(layout, name, wn1=0.42, wp1=0.84, wn2=0.42, wp2=0.84),
    "bpdrv_large": lambda layout, name: bpdrv.draw(layout, name, wn1=0.84, wp1=1.68, wn2=8.0, wp2=16.0, nf2=4),
    "unitcap_cdac7": sized_unit,
    "tgate_cdac7": lambda layout, name: tgate.draw(layout, name, **PLAIN_SWITCH),
    "bpdrv_cdac7_b0": plain_driver(0),
    "bpdrv_cdac7_b6": plain_driver(6),
    "cdac7_strip": sized_strip,
    "carray7_cdac7": sized_array,
    "carray7_4p3": lambda layout, name: carray7.draw(layout, 4.3, name),
    "carray7_2p5": lambda layout, name: carray7.draw(layout, 2.5, name),
    "unitinv_3p5": lambda layout, name: unitinv.draw(layout, 3.5, name),
    "unitinv_4p3": lambda layout, name: unitinv.draw(layout, 4.3, name),
    "carray7d_3p5": lambda layout, name: carray7d.draw(layout, 3.5, name),
    "carray7d_4p3": lambda layout, name: carray7d.draw(layout, 4.3, name),
    "cdac7": sized_block,
}


def build_cell(name, folder):
    """Writes folder/name.gds; a rule error leaves no file behind."""
    layout = new_layout()
    CELLS[name](layout, name)
    path = Path(folder) / f"{name}.gds"
    path.parent.mkdir(parents=True, exist_ok=True)
    partial = path.with_name(f".{name}.part.gds")
    layout.write(str(partial))
    partial.replace(path)
    return path


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", default="build/gds")
    parser.add_argument("cells", nargs="*", help="default: every cell")
    args = parser.parse_args(argv)
    names = args.cells or list(CELLS)
    for name in names:
        if name not in CELLS:
            parser.error(f"no cell named {name}; cells are {', '.join(CELLS)}")
    try:
        for name in names:
            print(build_cell(name, args.out))
    except RuleError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
