"""Hand figures that simulated figures are compared with once."""

import math
import os
import re
from dataclasses import dataclass
from pathlib import Path

import klayout.db as db

from shimtile import kit

NFET = "sky130_fd_pr__nfet_01v8"
PFET = "sky130_fd_pr__pfet_01v8"

# surface potential for the body effect, a textbook value
PHI_S = 0.8

# Every band below spans less than a factor of 2 from end to end, so a hand
# figure that is off by 2 either way falls outside it.

# simulated over hand on-resistance that a correct netlist gives; the hand
# figure leaves out the diffusion resistance and the short-channel terms of
# the model, so the simulation reads about 1.5 times higher (1.49 on
# tgate_w10 at tt_1v62, 1.55 on bpdrv_large at tt)
RON_BAND = (1.15, 1.95)

# simulated over hand pedestal at the worst input, by cell and corner. The
# pedestal is the small difference between the charge that the switch leaves
# on top and the charge that its dummies take back, and the hand figure leaves
# out the coupling of ng and pg to top through the wiring, so each comparison
# has its own band around the ratio that it reads: 0.61 and 0.81 on tgate_w10
# near vss, 1.28 on the block at 90 % of vdd
PEDESTAL_BANDS = {
    ("tgate_w10", "tt_1v62"): (0.45, 0.85),
    ("tgate_w10", "tt_1v98"): (0.6, 1.1),
    ("cdac7", "tt_1v62"): (0.95, 1.7),
}


def _numbers(**values):
    for what, value in values.items():
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
            raise ValueError(f"{what} = {value!r} is not a number")


def _threshold(model, vsb):
    """Magnitude of vth0 plus the body effect k1 (sqrt(phi + vsb) - sqrt(phi))."""
    return abs(model.vth0) + model.k1 * (math.sqrt(PHI_S + vsb) - math.sqrt(PHI_S))


def ron_nfet(w, l, nf, vgs, vsb, device=NFET):
    """Triode resistance in ohm of an nfet of total width w um at small vds.

    R = Leff / (u0 Cox Weff (vgs - vth)) + rdsw / Weff, with vth = vth0 plus
    the body effect k1 (sqrt(phi + vsb) - sqrt(phi)), and every parameter
    binned from the kit's model at the finger size.
    """
    _numbers(w=w, l=l, vgs=vgs, vsb=vsb)
    if w <= 0 or l <= 0 or nf < 1:
        raise ValueError(f"w = {w}, l = {l}, nf = {nf} is not a device")
    model = kit.mos_bin(device, w / nf, l)
    vth = _threshold(model, vsb)
    overdrive = vgs - vth
    if overdrive <= 0:
        raise ValueError(f"vgs = {vgs} V is below the threshold {vth:.3f} V")
    width = model.weff * nf
    channel = model.leff / (model.u0 * model.cox * width * overdrive)
    return channel + model.rdsw / (width * 1e6)


@dataclass(frozen=True)
class _Gate:
    """Channel and one-side overlap capacitance in F, beta in A/V2 and vth in V, zero for no device."""

    channel: float = 0.0
    overlap: float = 0.0
    beta: float = 0.0
    vth: float = 0.0


def _gate(device, w, nf, l, vsb):
    if w == 0:
        return _Gate()
    if w < 0 or l <= 0 or nf < 1:
        raise ValueError(f"w = {w}, l = {l}, nf = {nf} is not a device")
    model = kit.mos_bin(device, w / nf, l)
    width = model.weff * nf
    return _Gate(channel=width * model.leff * model.cox, overlap=width * (model.cgdo + model.cf),
                 beta=model.u0 * model.cox * width / model.leff, vth=_threshold(model, vsb))


def pedestal(vin, vdd, ng_fall, pg_rise, skew, load, w=10.0, nf=4, dummy_w=5.0, dummy_nf=2,
             l=0.15, steps=10000, devices=None, lengths=None):
    """Held minus tracked top voltage in V of a transmission gate with shorted dummies.

    ng falls and pg rises as ramps with 10 to 90 % times of ng_fall and pg_rise
    seconds, and ng crosses half supply skew seconds after pg. As in Sheu and
    Hu (IEEE JSSC 19(4), 1984), top takes half the channel charge of each
    switch device while it conducts, and its overlap throughout, and the two
    devices' conductance g = beta (vgs - vth) pulls top back to vin:
    load de/dt = i - g e, with e = top - vin. The nfet dummy on pg and the pfet
    dummy on ng take their whole channel charge and both overlaps from top.
    Each overlap is (cgdo + cf) Weff, as BSIM4 has it, each channel
    Weff Leff Cox, and thresholds are as in ron_nfet with sources at vin. The
    equation is stepped over the two ramps with i and g held through each
    step. The coupling of ng and pg to top through the wiring is left out, and
    with it most of the pedestal of an extracted cell at mid inputs.
    """
    dummy_n, dummy_p = dummy_w if isinstance(dummy_w, tuple) else (dummy_w, dummy_w)
    _numbers(vin=vin, vdd=vdd, ng_fall=ng_fall, pg_rise=pg_rise, skew=skew, load=load,
             w=w, dummy_n=dummy_n, dummy_p=dummy_p, l=l)
    if vdd <= 0 or not 0 <= vin <= vdd:
        raise ValueError(f"vin = {vin} V is outside the rails of vdd = {vdd} V")
    if ng_fall <= 0 or pg_rise <= 0 or load <= 0:
        raise ValueError(f"edges {ng_fall}, {pg_rise} s and load {load} F must be positive")
    if w <= 0:
        raise ValueError(f"switch width w = {w} is not a device")
    n_device, p_device = devices or (NFET, PFET)
    n_length, p_length = lengths or (l, l)
    nfet = _gate(n_device, w, nf, n_length, vin)
    pfet = _gate(p_device, w, nf, p_length, vdd - vin)
    nfet_dummy = _gate(n_device, dummy_n, dummy_nf, n_length, vin)
    pfet_dummy = _gate(p_device, dummy_p, dummy_nf, p_length, vdd - vin)

    ramp_n, ramp_p = ng_fall / 0.8, pg_rise / 0.8
    start = min(-ramp_p / 2, skew - ramp_n / 2)
    step = (max(ramp_p / 2, skew + ramp_n / 2) - start) / steps
    error = 0.0
    for index in range(steps):
        time = start + (index + 0.5) * step
        ng = vdd / 2 - vdd * (time - skew) / ramp_n
        pg = vdd / 2 + vdd * time / ramp_p
        ng_slope = -vdd / ramp_n if 0 < ng < vdd else 0.0
        pg_slope = vdd / ramp_p if 0 < pg < vdd else 0.0

        # current into top
        current = ((nfet.overlap + 2 * pfet_dummy.overlap) * ng_slope
                   + (pfet.overlap + 2 * nfet_dummy.overlap) * pg_slope)
        if ng > vin + nfet.vth:
            current += nfet.channel / 2 * ng_slope
        if pg < vin - pfet.vth:
            current += pfet.channel / 2 * pg_slope
        if pg > vin + nfet_dummy.vth:
            current += nfet_dummy.channel * pg_slope
        if ng < vin - pfet_dummy.vth:
            current += pfet_dummy.channel * ng_slope

        conductance = nfet.beta * max(ng - vin - nfet.vth, 0.0) + pfet.beta * max(vin - pfet.vth - pg, 0.0)
        if conductance > 0:
            settled = current / conductance
            error = settled + (error - settled) * math.exp(-conductance * step / load)
        else:
            error += current * step / load
    return error


def agrees(simulated, hand, band=RON_BAND):
    """True when simulated / hand lies inside the band."""
    for value, what in ((simulated, "simulated"), (hand, "hand")):
        if not isinstance(value, (int, float)) or not math.isfinite(value) or value <= 0:
            raise ValueError(f"{what} figure {value!r} is not a positive number")
    low, high = band
    return low <= simulated / hand <= high


def driver_share(resistances, capacitances, total):
    """Time constant in s that the bottom-plate drivers add to tracking.

    Each bit's plate is held by its driver of resistance R while the top
    plate moves, so it adds R C times its share C / total of the top plate.
    """
    if len(resistances) != len(capacitances) or not resistances:
        raise ValueError("one resistance for each bit's capacitance is needed")
    for value in [*resistances, *capacitances, total]:
        if not isinstance(value, (int, float)) or not math.isfinite(value) or value <= 0:
            raise ValueError(f"{value!r} is not a positive number")
    return sum(r * c * c / total for r, c in zip(resistances, capacitances))


def within(simulated, hand, fraction):
    """True when simulated lies within the fraction of hand on either side."""
    agrees(simulated, hand, (0.0, math.inf))
    return abs(simulated / hand - 1) <= fraction


def capacitance_between(netlist, first, second, cell="cdac7"):
    """Sum in F of the capacitors between two nets of one subcircuit of a netlist, in either order."""

    path = Path(netlist)
    if not path.is_file():
        raise ValueError(f"netlist {netlist} is missing")
    body = re.search(rf"^\.subckt\s+{re.escape(cell)}\s(.*?)^\.ends", path.read_text(),
                     re.MULTILINE | re.DOTALL | re.IGNORECASE)
    if body is None:
        raise ValueError(f"{netlist} holds no subcircuit {cell}")
    pair = {first.lower(), second.lower()}
    total = 0.0
    count = 0
    for line in body.group(1).splitlines():
        fields = line.split()
        if not fields or not fields[0].lower().startswith("c") or {field.lower() for field in fields[1:3]} != pair:
            continue
        try:
            value = float(fields[3])
        except (IndexError, ValueError):
            raise ValueError(f"{netlist}: no value in F on '{line.strip()}'") from None
        _numbers(capacitance=value)
        if value <= 0:
            raise ValueError(f"{netlist}: '{line.strip()}' is no capacitor")
        total += value
        count += 1
    if count == 0:
        raise ValueError(f"{netlist} has no capacitor between {first} and {second} in {cell}")
    return total


def _positive(**values):
    _numbers(**values)
    for what, value in values.items():
        if value <= 0:
            raise ValueError(f"{what} = {value!r} must be positive")


def feedthrough(coupling, step, total):
    """Top-plate step in V when vin steps by step V through coupling F onto a plate of total F."""
    _numbers(step=step)
    _positive(coupling=coupling, total=total)
    if coupling >= total:
        raise ValueError(f"coupling {coupling} F is not a part of the plate's {total} F")
    return coupling * step / total


def leak_droop(current, time, total):
    """Top-plate change in V from a leak of current A over time s on a plate of total F."""
    _numbers(current=current)
    _positive(time=time, total=total)
    return current * time / total


# met2 top to met4 bottom in the sky130 stack, the depth over which an edge's fringe spreads
FRINGE_DEPTH_UM = 2.29
MAGIC_TECH = Path("sky130A") / "libs.tech" / "magic" / "sky130A.tech"


def magic_coefficients(path=None):
    """Magic's met4 over met2 coefficients: overlap aF/um2, met4 edge over met2 and met2 edge under met4 aF/um."""
    if path is None:
        if not os.environ.get("PDK_ROOT"):
            raise ValueError("PDK_ROOT is not set, so Magic's tech file cannot be found")
        path = Path(os.environ["PDK_ROOT"]) / MAGIC_TECH
    path = Path(path)
    if not path.is_file():
        raise ValueError(f"Magic tech file {path} is missing")
    text = path.read_text(errors="replace")
    found = {}
    for key, pattern in (("overlap", r"defaultoverlap\s+allm4\s+metal4\s+allm2\s+metal2\s+(\S+)"),
                         ("edge_over", r"defaultsideoverlap\s+allm4\s+metal4\s+allm2\s+metal2\s+(\S+)"),
                         ("edge_under", r"defaultsideoverlap\s+allm2\s+metal2\s+allm4\s+metal4\s+(\S+)")):
        match = re.search(pattern, text)
        if match is None:
            raise ValueError(f"{path} holds no {key} coefficient of met4 over met2")
        try:
            found[key] = float(match.group(1))
        except ValueError:
            raise ValueError(f"{path}: {key} coefficient {match.group(1)!r} is no number") from None
        _positive(**{key: found[key]})
    return found


def fringe_share(near, far, depth=FRINGE_DEPTH_UM):
    """Share of an edge's fringe that lands on a strip from near to far um beyond it, on a plane depth um below."""
    _numbers(near=near, far=far)
    _positive(depth=depth)
    if near < 0 or far < near:
        raise ValueError(f"a strip from {near} to {far} um is not beyond the edge")
    return 2 / math.pi * (math.atan(far / depth) - math.atan(near / depth))


def line_coupling(lines, mesh, shields, coefficients, reach=8.0):
    """aF from a met4 mesh to met2 lines, all given as lists of (left, bottom, right, top) boxes in um.

    Where no met3 shield lies between them, a line under the mesh couples by area and by its
    edges, and a line beside the mesh by the fringe of each mesh edge within reach um of it.
    """
    def region(boxes):
        return db.Region([db.Box(round(a * 1000), round(b * 1000), round(c * 1000), round(d * 1000))
                          for a, b, c, d in boxes]).merged()

    line, top, shield = region(lines), region(mesh), region(shields)
    open_line = line - shield
    total = (open_line & top).area() / 1e6 * coefficients["overlap"]
    total += ((open_line.edges() & top).length() / 1e3) * coefficients["edge_under"]
    beside = open_line - top
    total += _fringe(top, beside, coefficients["edge_over"], reach)
    total += _fringe(beside, (top - shield).decompose_trapezoids_to_region(), coefficients["edge_under"], reach)
    return total


def _fringe(edges_of, onto, coefficient, reach):
    """aF of the fringe from every edge of one region onto the boxes of another that lie beyond it."""
    total = 0.0
    for edge in edges_of.edges().each():
        horizontal = edge.dy() == 0
        low, high = sorted((edge.p1.x, edge.p2.x) if horizontal else (edge.p1.y, edge.p2.y))
        at = edge.p1.y if horizontal else edge.p1.x
        for polygon in onto.each():
            box = polygon.bbox()
            span = (box.left, box.right) if horizontal else (box.bottom, box.top)
            across = (box.bottom, box.top) if horizontal else (box.left, box.right)
            length = min(high, span[1]) - max(low, span[0])
            if length <= 0:
                continue
            for near, far in ((across[0] - at, across[1] - at), (at - across[1], at - across[0])):
                if near >= 0 and near / 1000 < reach:
                    # the strip must lie on the edge's outer side, off the mesh
                    step = 5 if near == across[0] - at else -5
                    middle = (max(low, span[0]) + min(high, span[1])) // 2
                    probe = db.Point(middle, at + step) if horizontal else db.Point(at + step, middle)
                    if (edges_of & db.Region(db.Box(probe.x - 1, probe.y - 1, probe.x + 1, probe.y + 1))).is_empty():
                        total += length / 1000 * coefficient * fringe_share(near / 1000, far / 1000)
    return total
