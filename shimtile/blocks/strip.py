"""The device strip of cdac7: sampling switch with its buffer, then the seven bottom-plate drivers.

Every column sits in one pair of rows with one nwell and one pair of rings.
The switch stands at the vin end, and the drivers follow in bit order from
bit 0, so the bottom-plate outputs b0 to b6 stand along the strip in bit
order.
"""

from shimtile.cells import bpdrv, cmos, tgate
from shimtile.draw import new_layout

BITS = 7
# default dummy shares, those of the 0.35 um switch; the sized strip takes the switch study's,
# which balance the pedestal at its own pfet length
DUMMIES = (0.35, 0.5)
PORTS = (("vin", "top", "sample") + tuple(f"d{bit}" for bit in range(BITS))
         + tuple(f"b{bit}" for bit in range(BITS)) + ("vref", "vdd", "vss"))


def columns(switch_w, nf, finger, drivers, first_stages, stage, pass_gate, flavour="lvt", p_length=0.35,
            wiring="plate", dummies=DUMMIES, driver=None, balance=None, dummy_nf=None):
    """Switch columns, then two columns for each driver from bit 0.

    drivers holds (wn, wp, nf) of each output stage and first_stages
    (wn, nf, wp, pf) of each input inverter, as cells/sizing.json does.
    p_length, wiring, driver, balance and dummy_nf are those of tgate.columns,
    and dummies its (nfet, pfet) shares.
    """
    if len(drivers) != BITS or len(first_stages) != BITS:
        raise ValueError(f"the strip needs {BITS} drivers and first stages, got {len(drivers)} and {len(first_stages)}")
    found = tgate.columns(w=switch_w, nf=nf, finger=finger, stage=stage, pass_gate=pass_gate, flavour=flavour,
                          dummy=tuple(dummies), p_length=p_length, wiring=wiring, driver=driver,
                          balance=balance, dummy_nf=dummy_nf)
    for bit, ((wn, wp, count), (wn1, nf1, wp1, pf1)) in enumerate(zip(drivers, first_stages)):
        found += bpdrv.columns(wn1=wn1, wp1=wp1, wn2=wn, wp2=wp, nf2=count, nf1=nf1, pf1=pf1,
                               suffix=str(bit), out=f"b{bit}")
    return found


def draw(layout, name, switch_w, nf, finger, drivers, first_stages, stage, pass_gate, flavour="lvt", p_length=0.35,
         wiring="plate", dummies=DUMMIES, driver=None, balance=None, dummy_nf=None):
    """The strip as one cell, sizes as for columns()."""
    found = columns(switch_w, nf, finger, drivers, first_stages, stage, pass_gate, flavour, p_length, wiring,
                    dummies, driver, balance, dummy_nf)
    return cmos.build(layout, name, found, PORTS, probes=tgate.PROBES)


def size(switch_w, nf, finger, drivers, first_stages, stage, pass_gate, flavour="lvt", p_length=0.35,
         wiring="plate", dummies=DUMMIES, driver=None, balance=None, dummy_nf=None):
    """Width and height in um of the strip's bounding box."""
    cell = draw(new_layout(), "strip", switch_w, nf, finger, drivers, first_stages, stage, pass_gate, flavour,
                p_length, wiring, dummies, driver, balance, dummy_nf)
    box = cell.drawing.cell.dbbox()
    return box.width(), box.height()
