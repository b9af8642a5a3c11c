"""Sampling switch: equal-width transmission gate, half-size dummies, sample buffer.

The nfet gate (ng) is driven with the pfet dummy gate, and the pfet gate (pg)
with the nfet dummy gate. The path to ng goes through an always-on pass gate
where the path to pg has an inverter, so both lines switch together after
the first inverter. In the lvt flavour the switch and its dummies are
nfet_01v8_lvt and pfet_01v8_lvt, and the pfets are 0.35 um long or longer,
so pg carries more gate than ng and its inverters are scaled up to match.
"""

from shimtile import devices
from shimtile.cells import cmos
from shimtile.cells.cmos import Column, Device
from shimtile.draw import RuleError, check_size

PORTS = ("vin", "top", "sample", "vdd", "vss")
# final ng inverter nfet over the switch width
DRIVERS = {"plain": 0.25, "lvt": 0.6}
DRIVER = DRIVERS["plain"]
PROBES = ("ng", "pg")

# kinds and lengths of the switch's nfet and pfet
FLAVOURS = {
    "plain": (("nfet", 0.15), ("pfet", 0.15)),
    "lvt": (("nfet_lvt", 0.15), ("pfet_lvt", 0.35)),
}


def fingers(w, finger=2.5):
    """Finger count that keeps fingers near the given width."""
    return max(1, round(w / finger))


def sized(w, finger=2.5):
    """A width on the grid for its finger count, and the count."""
    return devices.fingered(w, finger)


def load_ratio(flavour="plain", dummy=0.5, p_length=None):
    """Gate area on pg over gate area on ng: each line drives one switch device and the opposite dummy."""
    (_, n_length), (_, shortest) = FLAVOURS[flavour]
    p_length = shortest if p_length is None else p_length
    return (p_length + dummy * n_length) / (n_length + dummy * p_length)


def draw(layout, name, **sizes):
    """The switch with its buffer and dummies in its own rings; sizes as for columns()."""
    return cmos.build(layout, name, columns(**sizes), PORTS, probes=PROBES)


def columns(w=10.0, dummy=0.5, driver=None, stage=0.84, pass_gate=0.63, nf=None, finger=2.5,
            flavour="plain", balance=None, p_length=None, wiring="plate", dummy_nf=None):
    """Switch of width w um per device and dummies of dummy * w, or of (nfet, pfet) shares of w.

    The final inverter of ng has an nfet of driver * w, the first inverter
    and the pass gate nfets of stage and pass_gate um. The inverters of the
    pg path are balance times those of the ng path, by default the ratio of
    their gate loads with half-size dummies. Every pfet of the buffer is twice its nfet. In the
    plain flavour the pass gate is the weaker because its path to ng has the
    less wiring.

    p_length sets the length of the switch pfet and its dummy, by default
    the flavour's own. wiring is the drain wiring of the two switch devices,
    "plate" or "comb" (devices.DRAINS); the dummies keep their plates.
    dummy_nf is the dummies' finger count, by default half the switch's.
    """
    if flavour not in FLAVOURS:
        raise ValueError(f"switch flavour {flavour!r} is none of {', '.join(FLAVOURS)}")
    if wiring not in devices.DRAINS:
        raise ValueError(f"switch wiring {wiring!r} is none of {', '.join(devices.DRAINS)}")
    (n_kind, n_length), (p_kind, shortest) = FLAVOURS[flavour]
    p_length = shortest if p_length is None else p_length
    devices.check_length(p_kind, p_length)
    width_rule = devices.width_rule(n_kind)
    check_size(w, width_rule, "switch width")
    nf = nf or fingers(w, finger)
    dummy_nf = dummy_nf or max(1, nf // 2)
    dummy_n, dummy_p = dummy if isinstance(dummy, tuple) else (dummy, dummy)
    dummy_n, dummy_p = (round(w * share / (dummy_nf * 0.005)) * dummy_nf * 0.005 for share in (dummy_n, dummy_p))
    if min(dummy_n, dummy_p) / dummy_nf < 0.42:
        raise RuleError(width_rule, f"dummy of {min(dummy_n, dummy_p)} um in {dummy_nf} fingers is below 0.42 um")
    balance = load_ratio(flavour, p_length=p_length) if balance is None else balance
    driver = DRIVERS[flavour] if driver is None else driver

    check_size(stage, "nfet_01v8.w", "stage width")
    check_size(pass_gate, "nfet_01v8.w", "pass gate width")
    ng_n, ng_nf = sized(w * driver, finger)
    ng_p, ng_pf = sized(2 * ng_n, finger)
    pg_n, pg_nf = sized(w * driver * balance, finger)
    pg_p, pg_pf = sized(2 * pg_n, finger)
    second, second_nf = sized(stage * balance, finger)
    second_p, second_pf = sized(2 * second, finger)
    stage, stage_nf = sized(stage, finger)
    stage_p, stage_pf = sized(2 * stage, finger)
    pass_gate, pass_nf = sized(pass_gate, finger)
    pass_p, pass_pf = sized(2 * pass_gate, finger)
    return [
        Column(n=Device("nfet", stage, gate="sample", drain="s1", source="vss", nf=stage_nf),
               p=Device("pfet", stage_p, gate="sample", drain="s1", source="vdd", nf=stage_pf)),
        Column(n=Device("nfet", pass_gate, gate="vdd", drain="t1", source="s1", nf=pass_nf),
               p=Device("pfet", pass_p, gate="vss", drain="t1", source="s1", nf=pass_pf)),
        Column(n=Device("nfet", second, gate="s1", drain="s2", source="vss", nf=second_nf),
               p=Device("pfet", second_p, gate="s1", drain="s2", source="vdd", nf=second_pf)),
        Column(n=Device("nfet", ng_n, gate="t1", drain="ng", source="vss", nf=ng_nf),
               p=Device("pfet", ng_p, gate="t1", drain="ng", source="vdd", nf=ng_pf)),
        Column(n=Device("nfet", pg_n, gate="s2", drain="pg", source="vss", nf=pg_nf),
               p=Device("pfet", pg_p, gate="s2", drain="pg", source="vdd", nf=pg_pf)),
        Column(n=Device(n_kind, dummy_n, gate="pg", drain="top", source="top", nf=dummy_nf, l=n_length,
                        shorted=True),
               p=Device(p_kind, dummy_p, gate="ng", drain="top", source="top", nf=dummy_nf, l=p_length,
                        shorted=True)),
        Column(n=Device(n_kind, w, gate="ng", drain="top", source="vin", nf=nf, l=n_length, drains=wiring),
               p=Device(p_kind, w, gate="pg", drain="top", source="vin", nf=nf, l=p_length, drains=wiring)),
    ]
