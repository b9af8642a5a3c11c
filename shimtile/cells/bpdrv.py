"""Bottom-plate driver: two inverters, the second on vref."""

from shimtile.cells import cmos
from shimtile.cells.cmos import Column, Device

PORTS = ("d", "out", "vref", "vdd", "vss")


def columns(wn1=0.42, wp1=0.84, wn2=1.0, wp2=2.0, nf2=1, nf1=1, pf1=1, suffix="", out=None):
    """The driver's two columns; suffix tells the nets of one driver among several.

    The output net is out plus the suffix unless out names it.
    """
    d, dn, out = f"d{suffix}", f"dn{suffix}", out or f"out{suffix}"
    return [
        Column(n=Device("nfet", wn1, gate=d, drain=dn, source="vss", nf=nf1),
               p=Device("pfet", wp1, gate=d, drain=dn, source="vdd", nf=pf1)),
        Column(n=Device("nfet", wn2, gate=dn, drain=out, source="vss", nf=nf2),
               p=Device("pfet", wp2, gate=dn, drain=out, source="vref", nf=nf2)),
    ]


def draw(layout, name, **sizes):
    """d = 1 puts out at vref. The first stage runs on vdd, the output stage on vref."""
    return cmos.build(layout, name, columns(**sizes), PORTS)
