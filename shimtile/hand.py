"""Hand figures that simulated figures are compared with once."""

import math

from shimtile import kit

NFET = "sky130_fd_pr__nfet_01v8"

# surface potential for the body effect, a textbook value
PHI_S = 0.8

# simulated over hand on-resistance that a correct netlist gives; the hand
# figure leaves out the diffusion resistance and the short-channel terms of
# the model, so the simulation reads about 1.5 times higher, and a factor of
# 2 either way falls outside the band
RON_BAND = (1.0, 2.0)


def ron_nfet(w, l, nf, vgs, vsb, device=NFET):
    """Triode resistance in ohm of an nfet of total width w um at small vds.

    R = Leff / (u0 Cox Weff (vgs - vth)) + rdsw / Weff, with vth = vth0 plus
    the body effect k1 (sqrt(phi + vsb) - sqrt(phi)), and every parameter
    binned from the kit's model at the finger size.
    """
    for value, what in ((w, "w"), (l, "l"), (vgs, "vgs"), (vsb, "vsb")):
        if not isinstance(value, (int, float)) or not math.isfinite(value):
            raise ValueError(f"{what} = {value!r} is not a number")
    if w <= 0 or l <= 0 or nf < 1:
        raise ValueError(f"w = {w}, l = {l}, nf = {nf} is not a device")
    model = kit.mos_bin(device, w / nf, l)
    vth = model.vth0 + model.k1 * (math.sqrt(PHI_S + vsb) - math.sqrt(PHI_S))
    overdrive = vgs - vth
    if overdrive <= 0:
        raise ValueError(f"vgs = {vgs} V is below the threshold {vth:.3f} V")
    width = model.weff * nf
    channel = model.leff / (model.u0 * model.cox * width * overdrive)
    return channel + model.rdsw / (width * 1e6)


def agrees(simulated, hand, band=RON_BAND):
    """True when simulated / hand lies inside the band."""
    for value, what in ((simulated, "simulated"), (hand, "hand")):
        if not isinstance(value, (int, float)) or not math.isfinite(value) or value <= 0:
            raise ValueError(f"{what} figure {value!r} is not a positive number")
    low, high = band
    return low <= simulated / hand <= high
