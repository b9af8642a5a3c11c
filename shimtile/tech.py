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
    "capm": (89, 44),
    "nsdm": (93, 44),
    "psdm": (94, 20),
    "npc": (95, 20),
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

    # contacts and lower metals
    Rule("licon.1", 0.17, "licon size"),
    Rule("licon.2", 0.17, "licon spacing"),
    Rule("licon.7", 0.12, "tap enclosure of licon"),
    Rule("li.1", 0.17, "li1 width"),
    Rule("li.3", 0.17, "li1 spacing"),
    Rule("li.5", 0.08, "li1 enclosure of licon on two adjacent edges"),
    Rule("ct.1", 0.17, "mcon size"),
    Rule("ct.2", 0.19, "mcon spacing"),
    Rule("m1.1", 0.14, "met1 width"),
    Rule("m1.2", 0.14, "met1 spacing"),
    Rule("m1.4", 0.03, "met1 enclosure of mcon"),
    Rule("m1.5", 0.06, "met1 enclosure of mcon on two adjacent edges"),
]

RULES = {rule.name: rule for rule in _RULES}

# least width of a drawn shape, by layer
MIN_WIDTH = {
    "capm": "capm.1",
    "met3": "m3.1",
    "met4": "m4.1",
    "met1": "m1.1",
    "li1": "li.1",
    "tap": "difftap.1",
    "nwell": "nwell.1",
    "psdm": "psdm.2",
    "nsdm": "nsdm.2",
}

# cut layers: (size rule, spacing rule)
CUTS = {
    "licon": ("licon.1", "licon.2"),
    "mcon": ("ct.1", "ct.2"),
    "via3": ("via3.1", "via3.2"),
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
