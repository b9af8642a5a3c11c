"""SKY130 layers and the drawing rules that the generators use."""

from dataclasses import dataclass

GRID_UM = 0.005
DBU_UM = 0.001

# (gds layer, datatype) of drawn shapes
LAYERS = {
    "nwell": (64, 20),
    "diff": (65, 20),
    "tap": (65, 44),
    "poly": (66, 20),
    "licon": (66, 44),
    "li1": (67, 20),
    "mcon": (67, 44),
    "met1": (68, 20),
    "via": (68, 44),
    "met2": (69, 20),
    "via2": (69, 44),
    "met3": (70, 20),
    "via3": (70, 44),
    "met4": (71, 20),
    "via4": (71, 44),
    "met5": (72, 20),
    "capm": (89, 44),
    "nsdm": (93, 44),
    "psdm": (94, 20),
    "npc": (95, 20),
    "lvtn": (125, 44),
}

# label and pin purposes of the routing layers
LABEL_DATATYPE = 5
PIN_DATATYPE = 16
ROUTING = ("li1", "met1", "met2", "met3", "met4")


@dataclass(frozen=True)
class Rule:
    name: str
    value: float
    what: str


_RULES = [
    Rule("x.1b", GRID_UM, "manufacturing grid"),

    # mim capacitor
    Rule("capm.1", 1.0, "capm width"),
    Rule("capm.2a", 0.84, "capm spacing"),
    Rule("capm.2b", 1.2, "spacing of mim bottom plates"),
    Rule("capm.3", 0.14, "met3 enclosure of capm"),
    Rule("capm.4", 0.14, "capm enclosure of via3"),
    Rule("capm.5", 0.14, "capm spacing to via3"),
    Rule("capm.6", 20.0, "capm aspect ratio, length over width"),
    # magic measures capm.8 from the via2 cut grown by via2.4
    Rule("capm.8", 0.1, "via2 spacing to capm"),
    # the kit deck asks 0.5 um, magic's full rules 1.34 um
    Rule("capm.11", 1.34, "capm spacing to unrelated met3"),

    # upper metals
    Rule("via3.1", 0.2, "via3 size"),
    Rule("via3.2", 0.2, "via3 spacing"),
    Rule("via3.4", 0.06, "met3 enclosure of via3"),
    Rule("via3.5", 0.09, "met3 enclosure of via3 on two adjacent edges"),
    Rule("m3.1", 0.3, "met3 width"),
    Rule("m3.2", 0.3, "met3 spacing"),
    Rule("m3.6", 0.24, "met3 area, um2"),
    Rule("m4.1", 0.3, "met4 width"),
    Rule("m4.2", 0.3, "met4 spacing"),
    Rule("m4.3", 0.065, "met4 enclosure of via3"),
    Rule("m4.4a", 0.24, "met4 area, um2"),
    Rule("m4.5b", 0.4, "met4 spacing to met4 wider than 3 um"),
    Rule("via4.1", 0.8, "via4 size"),
    Rule("via4.2", 0.8, "via4 spacing"),
    Rule("via4.4", 0.19, "met4 enclosure of via4"),
    Rule("m5.1", 1.6, "met5 width"),
    Rule("m5.2", 1.6, "met5 spacing"),
    Rule("m5.3", 0.31, "met5 enclosure of via4"),
    Rule("m5.4", 4.0, "met5 area, um2"),

    # wells, taps and implants
    Rule("nwell.1", 0.84, "nwell width"),
    Rule("nwell.2a", 1.27, "nwell spacing"),
    Rule("difftap.1", 0.15, "tap width"),
    Rule("difftap.3", 0.27, "diff and tap spacing"),
    Rule("difftap.10", 0.18, "nwell enclosure of n+ tap"),
    Rule("difftap.11", 0.13, "p+ tap spacing to nwell"),
    Rule("psd.5a", 0.125, "psdm enclosure of p+ tap"),
    Rule("nsd.5a", 0.125, "nsdm enclosure of n+ tap"),
    Rule("psdm.2", 0.38, "psdm width"),
    Rule("nsdm.2", 0.38, "nsdm width"),
    Rule("psdm.1", 0.38, "psdm spacing"),
    Rule("nsdm.1", 0.38, "nsdm spacing"),

    # transistors
    Rule("nfet_01v8.w", 0.42, "least finger width with a model bin"),
    Rule("pfet_01v8.w", 0.42, "least finger width with a model bin"),
    Rule("nfet_01v8_lvt.w", 0.42, "least finger width with a model bin"),
    Rule("pfet_01v8_lvt.w", 0.42, "least finger width with a model bin"),
    Rule("pfet_01v8_lvt.l", 0.35, "shortest model bin, also poly.1b"),
    Rule("poly.1a", 0.15, "poly width, the least gate length"),
    Rule("poly.2", 0.21, "poly spacing"),
    Rule("poly.4", 0.075, "poly spacing to diff"),
    Rule("poly.7", 0.25, "diff overhang of a gate"),
    Rule("poly.8", 0.13, "poly overhang of a gate"),
    Rule("difftap.8", 0.18, "nwell enclosure of p+ diff"),
    Rule("difftap.9", 0.34, "n+ diff spacing to nwell"),
    Rule("licon.5a", 0.04, "diff enclosure of licon"),
    Rule("licon.5c", 0.06, "diff enclosure of licon in one direction"),
    Rule("licon.8", 0.05, "poly enclosure of licon"),
    Rule("licon.8a", 0.08, "poly enclosure of licon in one direction"),
    Rule("licon.9", 0.235, "poly licon spacing to p+ diff, with psdm.5a"),
    Rule("licon.11", 0.055, "diff licon spacing to gate"),
    Rule("licon.14", 0.19, "poly licon spacing to diff"),
    Rule("licon.15", 0.1, "npc enclosure of poly licon"),
    Rule("npc.1", 0.27, "npc width"),
    Rule("via.1a", 0.15, "via size"),
    Rule("via.2", 0.17, "via spacing"),
    Rule("via.4a", 0.055, "met1 enclosure of via"),
    Rule("via.5a", 0.085, "met1 enclosure of via on two adjacent edges"),
    Rule("m2.1", 0.14, "met2 width"),
    Rule("m2.2", 0.14, "met2 spacing"),
    Rule("m2.4", 0.055, "met2 enclosure of via"),
    Rule("m2.5", 0.085, "met2 enclosure of via on two adjacent edges"),
    Rule("m2.6", 0.0676, "met2 area, um2"),
    Rule("via2.1a", 0.2, "via2 size"),
    Rule("via2.2", 0.2, "via2 spacing"),
    Rule("via2.4", 0.04, "met2 enclosure of via2"),
    Rule("via2.5", 0.085, "met2 enclosure of via2 on two adjacent edges"),
    Rule("m3.4", 0.065, "met3 enclosure of via2"),
    Rule("device.nf", 1, "finger count"),

    # low threshold: width and spacing from the kit's sky130A_mr.drc, the rest
    # from sky130A.lydrc; magic asks 0.36 um from an lvt gate to any other gate
    Rule("lvtn.1a", 0.38, "lvtn width"),
    Rule("lvtn.2", 0.38, "lvtn spacing"),
    Rule("lvtn.3a", 0.18, "lvtn spacing to a gate outside it"),
    Rule("lvtn.4b", 0.18, "lvtn enclosure of a gate"),
    Rule("lvtn.13", 0.265, "lvtn area, um2"),

    # contacts and lower metals
    Rule("licon.1", 0.17, "licon size"),
    Rule("licon.2", 0.17, "licon spacing"),
    Rule("licon.7", 0.12, "tap enclosure of licon"),
    Rule("li.1", 0.17, "li1 width"),
    Rule("li.3", 0.17, "li1 spacing"),
    Rule("li.5", 0.08, "li1 enclosure of licon on two adjacent edges"),
    Rule("li.6", 0.0561, "li1 area, um2"),
    Rule("ct.1", 0.17, "mcon size"),
    Rule("ct.2", 0.19, "mcon spacing"),
    Rule("m1.1", 0.14, "met1 width"),
    Rule("m1.2", 0.14, "met1 spacing"),
    Rule("m1.4", 0.03, "met1 enclosure of mcon"),
    Rule("m1.5", 0.06, "met1 enclosure of mcon on two adjacent edges"),
    Rule("m1.6", 0.083, "met1 area, um2"),
]

RULES = {rule.name: rule for rule in _RULES}

# least width of a drawn shape, by layer
MIN_WIDTH = {
    "capm": "capm.1",
    "met3": "m3.1",
    "met4": "m4.1",
    "met5": "m5.1",
    "met1": "m1.1",
    "met2": "m2.1",
    "poly": "poly.1a",
    "npc": "npc.1",
    "li1": "li.1",
    "tap": "difftap.1",
    "diff": "difftap.1",
    "nwell": "nwell.1",
    "psdm": "psdm.2",
    "nsdm": "nsdm.2",
    "lvtn": "lvtn.1a",
}

# cut layers: (size rule, spacing rule)
CUTS = {
    "licon": ("licon.1", "licon.2"),
    "mcon": ("ct.1", "ct.2"),
    "via": ("via.1a", "via.2"),
    "via2": ("via2.1a", "via2.2"),
    "via3": ("via3.1", "via3.2"),
    "via4": ("via4.1", "via4.2"),
}


def rule(name):
    """Value of a drawing rule in um (um2 for areas)."""
    return RULES[name].value


def layer(name, purpose="drawing"):
    number, datatype = LAYERS[name]
    if purpose == "label":
        datatype = LABEL_DATATYPE
    elif purpose == "pin":
        datatype = PIN_DATATYPE
    elif purpose != "drawing":
        raise ValueError(f"unknown purpose {purpose!r}")
    if purpose != "drawing" and name not in ROUTING:
        raise ValueError(f"{name} carries no {purpose}")
    return number, datatype
