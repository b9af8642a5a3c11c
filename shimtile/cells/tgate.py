"""Sampling switch: equal-width transmission gate, half-size dummies, sample buffer.

The nfet gate (ng) and the pfet gate (pg) are driven by equal final
inverters with equal loads, since each also drives the opposite dummy. The
path to ng goes through an always-on pass gate where the path to pg has an
inverter, so both lines switch together after the first inverter.
"""

from shimtile import devices
from shimtile.cells import cmos
from shimtile.cells.cmos import Column, Device
from shimtile.draw import RuleError, check_size

PORTS = ("vin", "top", "sample", "vdd", "vss")
DRIVER = 0.25
PROBES = ("ng", "pg")


def fingers(w, finger=2.5):
    """Finger count that keeps fingers near the given width."""
    return max(1, round(w / finger))


def sized(w, finger=2.5):
    """A width on the grid for its finger count, and the count."""
    return devices.fingered(w, finger)


def draw(layout, name, **sizes):
    """The switch with its buffer and dummies in its own rings; sizes as for columns()."""
    return cmos.build(layout, name, columns(**sizes), PORTS, probes=PROBES)


def columns(w=10.0, dummy=0.5, driver=DRIVER, stage=0.84, pass_gate=0.63, nf=None, finger=2.5):
    """Switch of width w um per device and dummies of dummy * w.

    The final drivers have nfets of driver * w, the first inverter, the pass
    gate and the second inverter nfets of stage um, and the pass gate an nfet of
    pass_gate um; every pfet is twice its nfet. The pass gate is the weaker
    because its path to ng has the less wiring.
    """
    check_size(w, "nfet_01v8.w", "switch width")
    nf = nf or fingers(w, finger)
    dummy_nf = max(1, nf // 2)
    dummy_w = round(w * dummy / (dummy_nf * 0.005)) * dummy_nf * 0.005
    if dummy_w / dummy_nf < 0.42:
        raise RuleError("nfet_01v8.w", f"dummy of {dummy_w} um in {dummy_nf} fingers is below 0.42 um")
    drive_n, drive_nf = sized(w * driver, finger)
    drive_p, drive_pf = sized(2 * drive_n, finger)

    check_size(stage, "nfet_01v8.w", "stage width")
    check_size(pass_gate, "nfet_01v8.w", "pass gate width")
    stage, stage_nf = sized(stage, finger)
    stage_p, stage_pf = sized(2 * stage, finger)
    pass_gate, pass_nf = sized(pass_gate, finger)
    pass_p, pass_pf = sized(2 * pass_gate, finger)
    return [
        Column(n=Device("nfet", stage, gate="sample", drain="s1", source="vss", nf=stage_nf),
               p=Device("pfet", stage_p, gate="sample", drain="s1", source="vdd", nf=stage_pf)),
        Column(n=Device("nfet", pass_gate, gate="vdd", drain="t1", source="s1", nf=pass_nf),
               p=Device("pfet", pass_p, gate="vss", drain="t1", source="s1", nf=pass_pf)),
        Column(n=Device("nfet", stage, gate="s1", drain="s2", source="vss", nf=stage_nf),
               p=Device("pfet", stage_p, gate="s1", drain="s2", source="vdd", nf=stage_pf)),
        Column(n=Device("nfet", drive_n, gate="t1", drain="ng", source="vss", nf=drive_nf),
               p=Device("pfet", drive_p, gate="t1", drain="ng", source="vdd", nf=drive_pf)),
        Column(n=Device("nfet", drive_n, gate="s2", drain="pg", source="vss", nf=drive_nf),
               p=Device("pfet", drive_p, gate="s2", drain="pg", source="vdd", nf=drive_pf)),
        Column(n=Device("nfet", dummy_w, gate="pg", drain="top", source="top", nf=dummy_nf, shorted=True),
               p=Device("pfet", dummy_w, gate="ng", drain="top", source="top", nf=dummy_nf, shorted=True)),
        Column(n=Device("nfet", w, gate="ng", drain="top", source="vin", nf=nf),
               p=Device("pfet", w, gate="pg", drain="top", source="vin", nf=nf)),
    ]

