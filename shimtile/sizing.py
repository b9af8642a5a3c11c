"""Sizing of cdac7: unit capacitor, sampling switch and bottom-plate drivers.

`python3 -m shimtile.sizing measure` runs the characterisation benches with
signoff sim and writes cells/sizing_measured.json; `python3 -m shimtile.sizing`
reads it with the switch study's result, sizes the block and writes
cells/sizing.json and doc/sizing.md.
"""

import argparse
import json
import math
import re
import subprocess
import sys
import tomllib
from pathlib import Path

import numpy

from shimtile import devices, floorplan, kit, model, route, tech
from shimtile.blocks import carray7, strip
from shimtile.draw import RuleError, new_layout

ROOT = Path(__file__).resolve().parent.parent
LIMITS = ROOT / "signoff" / "cdac7.limits.toml"
MEASURED = ROOT / "cells" / "sizing_measured.json"
RESULT = ROOT / "cells" / "sizing.json"
DOC = ROOT / "doc" / "sizing.md"
STUDY = ROOT / "benches" / "studies" / "switch" / "result.json"

BOLTZMANN = 1.380649e-23
BITS = 7
UNITS = 64
TRACK_NS = 10.0
STEP_NS = 5.0
HOT_C = 85.0
MATCHING_SAMPLES = 40
MATCHING_YIELD = 0.9
MATCHING_SIDES = (0.05, 0.1, 0.2, 0.3, 0.5, 0.75, 1.0)
STRETCH_RATIO = 0.60
COARSE_STEP = 0.5
FINE_STEP = 0.05
TYPICAL = "tt"

# the characterised driver's output stage, and the buffer's first stages against the switch width
STAGE = 0.25
DRIVER_N_W = 8.0
DRIVER_P_W = 16.0

# the switch study (benches/studies/switch) sized each pfet length and finger on the block's plate
# at 5.55 um units at ss_1v62_0c, with bottom-plate drivers of 0.25 ns on their own bits, so its
# widths per pF hold only with drivers that fast; its trial coupling (0.199 to 0.251 fF per um) is
# above that of the comb wiring that the strip draws, so its pedestal and droop bound the drawn ones
STUDY_SIDE = 5.55
STUDY_CORNER = "ss_1v62_0c"
STUDY_COUPLING = "trial"
DRIVER_TAU = 0.25
WIRING = "comb"
# where no point meets every row, the area that a smaller hold droop may take: a tenth more than
# cdac7 as Release 2 signed it off (79.55 x 117.05 um)
RELEASED_AREA = 9311.33
AREA_BUDGET = 1.10 * RELEASED_AREA
# dummy shares re-balanced on the extracted block's pedestal bench, by pfet length and finger
# (benches/studies/switch/dummies.py); the study's ideal gate edges put them elsewhere, and the
# buffer stays sized on the study's shares, as in those runs
BLOCK_SHARES = {(0.5, 10.0): (0.35, 0.50)}
# tracking within half of its row, so that a gate of half the width misses it
TRACK_SHARE = 0.5
# the buffer: the final ng nfet of tgate_lvt over the gate area on ng at 0.35 um with half-size dummies
N_LENGTH = 0.15
REFERENCE_LENGTH = 0.35
REFERENCE_DRIVER = 0.6

# allowances until the block is extracted: bottom-plate and routing parasitics
# against each bit, and the share of the settling bound that the drivers may use
BOTTOM_PARASITIC = 0.05
MARGIN = 0.8

# the array: a 9 x 9 core of 67 units and fill dummies, and a ring of dummies
CORE = 9
SITES = (CORE + 2) ** 2
DRIVER_FINGERS = (2.0, 4.0, 8.0)
SIDES = tuple(round(2.5 + COARSE_STEP * i, 2) for i in range(16))


class SizingError(RuntimeError):
    """A missing, garbled or unparsed input of the sizing."""


def _read(path, loader, what):
    path = Path(path)
    if not path.is_file():
        raise SizingError(f"{what} {path} is missing")
    try:
        return loader(path.read_text())
    except ValueError as error:
        raise SizingError(f"{path}: {error}") from error


# limits

def limits(path=LIMITS):
    """Corners and the bounds that the sizing uses, from the locked limits file."""
    data = _read(path, tomllib.loads, "limits file")
    rows = {row.get("name"): row for row in data.get("spec", [])}
    found = {}
    for name, key in (("tracking", "max"), ("settling", "max"), ("pedestal", "max"), ("hold_droop", "max"),
                      ("cap_area", "min")):
        value = rows.get(name, {}).get(key)
        if isinstance(value, bool) or not isinstance(value, (int, float)):
            raise SizingError(f"{path} has no number for {key} of the {name} row")
        found[name] = float(value)
    corners = data.get("corner", [])
    if not corners:
        raise SizingError(f"{path} names no corner")
    for corner in corners:
        if not isinstance(corner.get("name"), str) or not isinstance(corner.get("vdd"), (int, float)):
            raise SizingError(f"{path} has a corner without a name or a vdd: {corner}")
    found["corners"] = {c["name"]: c for c in corners}
    return found


# unit capacitor

def ktc_bound(vref, temp_c=HOT_C, bits=BITS, fraction=0.5):
    """Least unit in F for sqrt(kT / (2^(n-1) Cu)) under fraction of an LSB."""
    lsb = vref / 2 ** bits
    kelvin = temp_c + 273.15
    return BOLTZMANN * kelvin / (2 ** (bits - 1) * (fraction * lsb) ** 2)


def plate_for(capacitance, mim):
    """Square plate side in um that holds the capacitance; negative when none is small enough."""
    return math.sqrt(capacitance / mim.ca_f_per_um2) - mim.dw_um


def msb_yield(side, mim, samples=MATCHING_SAMPLES):
    """Share of fixed-seed samples whose MSB figure holds, for square units of side um."""
    sigma = mim.sigma(side, side)
    passes = 0
    for seed in range(1, samples + 1):
        array = model.mismatched(model.cdac7, sigma, seed)
        passes += model.Converter(array.gains()).linearity().msb_pass
    return passes / samples


def matching_bound(mim, sides, yield_of=msb_yield):
    """Least side of the list whose MSB yield reaches MATCHING_YIELD, the yields, and
    whether even the smallest side tried reaches it, so the bound lies below the list."""
    yields = [(side, yield_of(side, mim)) for side in sorted(sides)]
    passing = [side for side, share in yields if share >= MATCHING_YIELD]
    least = min(passing) if passing else None
    return least, yields, least is not None and least == yields[0][0]


# switch and drivers

def pick(figures, largest):
    """Name and value of the largest or the smallest figure; ties go to the first name."""
    if not figures:
        raise SizingError("no figure to choose from")
    for name, value in figures.items():
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
            raise SizingError(f"figure {name} of {value!r} is not a number")
    sign = 1 if largest else -1
    name = max(figures, key=lambda key: sign * figures[key])
    return name, figures[name]


def worst(figures):
    return pick(figures, largest=True)


def least(figures):
    return pick(figures, largest=False)


def settling_bound(step_lsb=64, limit_lsb=0.5, time_ns=STEP_NS):
    """Largest driver time constant whose residual after time_ns stays under the limit."""
    return time_ns / math.log(step_lsb / limit_lsb)


def tracking_budget(limit_lsb=0.5, time_ns=TRACK_NS, bits=BITS):
    """Largest total time constant that comes within the limit from the far rail."""
    return time_ns / math.log(2 ** bits / limit_lsb)


def passives(corner):
    """The kit's passive corner that a limits corner names; typical when it names none."""
    found = {corner.get("res"), corner.get("cap")} - {None}
    if len(found) > 1:
        raise SizingError(f"corner {corner.get('name')} mixes res and cap corners {sorted(found)}")
    return found.pop() if found else "nom"


def driver_sizes(wn, wp, finger=2.0):
    """Output stage widths and their common finger count, each on the grid."""
    count = max(1, round(max(wp, 2 * wn) / finger))
    nfet, _ = devices.fingered(max(wn, 0.42 * count), max(wn, 0.42 * count) / count)
    pfet, _ = devices.fingered(max(wp, 0.42 * count), max(wp, 0.42 * count) / count)
    if nfet / count < 0.42 or pfet / count < 0.42:
        raise SizingError(f"driver of {nfet} / {pfet} um does not split into {count} fingers")
    return nfet, pfet, count


def first_stage(wn, finger):
    """Input inverter of a driver: a fanout of four into its output nfet, pfet twice the nfet."""
    nfet, count = devices.fingered(max(0.42, wn / 4), finger)
    pfet, pcount = devices.fingered(2 * nfet, finger)
    return nfet, count, pfet, pcount


# floor plan

def least_block(points, least_ratio):
    """The point of least block area whose ratio meets the bound, or None."""
    meeting = {index: point["area_um2"] for index, point in enumerate(points) if point["ratio"] >= least_ratio}
    return points[least(meeting)[0]] if meeting else None


# energy

def hand_energy(array, vin, joined=False, gains=None):
    """vref times the charge into the plates on vref over one cycle, in units of Cu vref^2.

    The cycle starts with the top plate tracking vin with the MSB on vref,
    tries every bit, and ends back in the tracking state for the same input.
    A rejected bit returns to vss in a step of its own, or, when joined, in
    the step that tries the next bit, as the energy bench drives the block.
    The words are those that a converter on gains picks, by default the
    array's own.
    """
    states = cycle_states(array.gains() if gains is None else gains, vin, joined)
    solver = Solver(array, vin)
    energy = 0.0
    before = solver.charges(*states[0])
    for state in states[1:]:
        after = solver.charges(*state)
        on_vref = [k for k in range(array.bits) if state[0][k]]
        energy += sum(after[k] - before[k] for k in on_vref)
        before = after
    return energy


def cycle_states(gains, vin, joined=False):
    """Words of one cycle as (word, tracking), from tracking back to tracking."""
    converter = model.Converter(gains)
    sampled = converter.sampled()
    states = [(sampled, True)]
    for tried, decided in converter.trials(vin):
        states.append((tried, False))
        if decided != tried and not joined:
            states.append((decided, False))
    if joined:
        states.append((decided, False))
    states.append((sampled, True))
    return states


class Solver:
    """Charges on the bottom-plate drivers of an array for a word and a top-plate mode."""

    def __init__(self, array, vin):
        self.vin = vin
        self.nodes, self.index, self.matrix = array.matrix()
        self.drivers = [f"b{k}" for k in range(array.bits)]
        self.top_charge = None

    def charges(self, word, tracking):
        """Charge on each bottom plate; the top plate is driven to vin while tracking."""
        fixed = {model.GROUND: 0.0}
        fixed.update({f"b{k}": float(bit) for k, bit in enumerate(word)})
        if tracking:
            fixed[model.TOP] = self.vin
        free = [n for n in self.nodes if n not in fixed]
        known = numpy.array([fixed.get(n, 0.0) for n in self.nodes])
        f = [self.index[n] for n in free]
        d = [self.index[n] for n in self.nodes if n in fixed]
        target = numpy.zeros(len(free))
        if not tracking:
            target[free.index(model.TOP)] = self.top_charge
        voltages = known.copy()
        if free:
            rhs = target - self.matrix[numpy.ix_(f, d)] @ known[d]
            voltages[f] = numpy.linalg.solve(self.matrix[numpy.ix_(f, f)], rhs)
        charge = self.matrix @ voltages
        if tracking:
            self.top_charge = charge[self.index[model.TOP]]
        return [charge[self.index[name]] for name in self.drivers]


# measurement

# the switch comes from the switch study; the drivers from the driver bench
BENCHES = {
    "driver": ("r_down_ohm", "r_up_ohm"),
}
FIGURE = re.compile(r"(\w+)=([-+0-9.eE]+)(?=,|$)")
CONFIG = "signoff/cdac7.toml"


def parse(output, names):
    """Figures of the first line of signoff sim's output, by name."""
    lines = [line for line in output.splitlines() if line.strip()]
    if not lines or ":" not in lines[0]:
        raise SizingError(f"signoff sim printed no figures: {output[:200]!r}")
    found = dict(FIGURE.findall(lines[0].split(":", 1)[1].replace(" ", "")))
    missing = [name for name in names if name not in found]
    if missing:
        raise SizingError(f"signoff sim printed no {', '.join(missing)}: {lines[0][:200]!r}")
    try:
        return {name: float(found[name]) for name in names}
    except ValueError:
        raise SizingError(f"signoff sim printed a figure that is no number: {lines[0][:200]!r}") from None


def simulate(bench, corner, config=CONFIG):
    command = ["signoff", "sim", str(config), bench, "--corner", corner, "--out", f"build/signoff/sizing_{bench}"]
    try:
        result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True, timeout=900)
    except (OSError, subprocess.TimeoutExpired) as error:
        raise SizingError(f"{' '.join(command)} did not finish: {error}") from error
    if result.returncode != 0:
        raise SizingError(f"{' '.join(command)} failed: {result.stdout[-400:]} {result.stderr[-400:]}")
    return parse(result.stdout, BENCHES[bench])


def measure():
    bounds = limits()
    measured = {"corners": {}}
    for corner in bounds["corners"]:
        figures = {}
        for bench in BENCHES:
            figures.update(simulate(bench, corner))
        measured["corners"][corner] = figures
        print(corner, figures, flush=True)
    MEASURED.write_text(json.dumps(measured, indent=1, sort_keys=True) + "\n")
    return measured


def _usable(value):
    return not isinstance(value, bool) and isinstance(value, (int, float)) and math.isfinite(value) and value > 0


def read_measured(path=MEASURED, corners=None):
    """The measurements, with every figure of every corner, or those of the corners named."""
    data = _read(path, json.loads, "measurement file (python3 -m shimtile.sizing measure writes it)")
    if not isinstance(data, dict) or not isinstance(data.get("corners"), dict) or not data["corners"]:
        raise SizingError(f"{path} holds no corner")
    needed = [name for names in BENCHES.values() for name in names]
    for corner in corners or data["corners"]:
        figures = data["corners"].get(corner)
        if not isinstance(figures, dict):
            raise SizingError(f"{path} has no figures for {corner}")
        for name in needed:
            if not _usable(figures.get(name)):
                raise SizingError(f"{path}: {corner} has no usable {name}")
    return data


# the sizing

def study_points(path=STUDY, coupling=STUDY_COUPLING, corner=STUDY_CORNER):
    """The switch study's points with their width per pF of its plate and their figures at the coupling.

    The study sized each pfet length and finger on the block's plate at 5.55 um units; its
    tracking, pedestal and droop hold per pF of plate, since each is a ratio of the switch's
    conductance, charge or coupling to the plate.
    """
    data = _read(path, json.loads, "switch study result (benches/studies/switch/run.py writes it)")
    try:
        plate_pf = float(data["settings"]["top_ff"][corner]) * 1e-3
        points = data["points"]
    except (KeyError, TypeError, ValueError) as error:
        raise SizingError(f"{path} has no plate at {corner} or no points: {error}") from None
    if not points or not _usable(plate_pf):
        raise SizingError(f"{path} holds no point or no usable plate")
    found = []
    for index, point in enumerate(points):
        try:
            pedestal = [p for p in point["pedestal"] if p["coupling"] == coupling]
            droop = [d for d in point["droop"] if d["coupling"] == coupling]
            if len(pedestal) != 1 or len(droop) != 1:
                raise KeyError(f"coupling {coupling}")
            pedestal, droop = pedestal[0], droop[0]
            entry = {"study_index": index, "length_um": point["length_um"], "finger_um": point["finger_um"],
                     "width_per_pf": point["width_um"] / plate_pf, "dummy_shares": (point["dummy_n"], point["dummy_p"]),
                     "tracking_lsb": point["tracking_lsb"], "tracking_percent": point["tracking_input_percent"],
                     "pedestal_lsb": pedestal["lsb"], "pedestal_corner": pedestal["corner"],
                     "droop_lsb": droop["droop"]["lsb"], "droop_corner": droop["droop"]["corner"],
                     "drift_lsb": droop["drift"]["lsb"], "feedthrough_lsb": droop["feedthrough"]["lsb"]}
        except (KeyError, TypeError, IndexError) as error:
            raise SizingError(f"{path}: point {index} has no {error}") from None
        for key in ("length_um", "finger_um", "width_per_pf", "tracking_lsb", "droop_lsb", "drift_lsb",
                    "feedthrough_lsb", "pedestal_lsb"):
            if not _usable(entry[key]) and not (key != "width_per_pf" and entry[key] == 0):
                raise SizingError(f"{path}: point {index} has no usable {key}: {entry[key]!r}")
        found.append(entry)
    return found, plate_pf


def switch_misses(point, bounds, share=TRACK_SHARE):
    """The rows of the switch that a study point misses: tracking against its share of the row, pedestal, droop."""
    misses = []
    if point["tracking_lsb"] > share * bounds["tracking"]:
        misses.append("tracking")
    if point["pedestal_lsb"] > bounds["pedestal"]:
        misses.append("pedestal")
    if point["droop_lsb"] > bounds["hold_droop"]:
        misses.append("hold_droop")
    return misses


def gate_loads(p_length, shares, n_length=N_LENGTH):
    """Gate area per um of switch on ng (the nfet and the pfet dummy) and on pg (the pfet and the nfet dummy)."""
    return n_length + shares[1] * p_length, p_length + shares[0] * n_length


def buffer_sizes(switch_w, finger, p_length, shares):
    """Final-stage ratio, balance, and first-stage and pass-gate widths of the switch's buffer.

    The final ng inverter keeps the ratio of its nfet to the gate area on ng that the
    tgate_lvt cells hold (0.6 um per um of a switch of 0.35 um with half-size dummies),
    whose extracted gate edges and hold skew met their targets at ss_1v62 and ff_1v98;
    the pg path follows its own load, and the first stages stay a quarter of the final ones.
    """
    ng, pg = gate_loads(p_length, shares)
    reference, _ = gate_loads(REFERENCE_LENGTH, (0.5, 0.5))
    ratio = round(REFERENCE_DRIVER * ng / reference, 4)
    stage, _ = devices.fingered(max(0.84, switch_w * STAGE * ng / reference), finger)
    return ratio, round(pg / ng, 4), stage, stage


def point_sizes(switch, plate_pf, drivers, driver_finger):
    """Every size that the strip generator takes for one study point on a plate of plate_pf."""
    finger = switch["finger_um"]
    width, nf = devices.fingered(switch["width_per_pf"] * plate_pf, finger)
    ratio, balance, stage, pass_gate = buffer_sizes(width, finger, switch["length_um"], switch["dummy_shares"])
    shares = BLOCK_SHARES.get((switch["length_um"], finger), switch["dummy_shares"])
    # enough dummy fingers that none is taller than the switch's, so the dummies do not set the row height
    dummy_nf = max(1, nf // 2, math.ceil(round(max(shares) * nf, 9)))
    return {"dummy_nf": dummy_nf, "switch_w_um": width, "switch_nf": nf, "finger_um": finger, "p_length_um": switch["length_um"],
            "dummy_shares": list(shares), "switch_wiring": WIRING, "driver_ratio": ratio,
            "balance": balance, "stage_um": stage, "pass_gate_um": pass_gate, "drivers": drivers,
            "driver_finger_um": driver_finger, "first_stages": [first_stage(wn, driver_finger) for wn, _, _ in drivers],
            "study_index": switch["study_index"]}


def strip_box(point):
    """Bounding box in dbu of the strip drawn at a point's sizes."""
    layout = new_layout()
    cell = strip.draw(layout, "cdac7_strip", point["switch_w_um"], point["switch_nf"], point["finger_um"],
                      point["drivers"], point["first_stages"], point["stage_um"], point["pass_gate_um"],
                      p_length=point["p_length_um"], wiring=point["switch_wiring"],
                      dummies=tuple(point["dummy_shares"]), driver=point["driver_ratio"], balance=point["balance"],
                      dummy_nf=point["dummy_nf"])
    return cell.drawing.cell.bbox()


def array_box(side):
    """Bounding box in dbu of carray7 at a unit side, or None where the router cannot draw it."""
    try:
        layout = new_layout()
        return carray7.draw(layout, side).cell.bbox()
    except (route.RouteError, RuleError):
        return None


def plate_at(side, plate_pf):
    """The study's plate scaled from its unit side to another by the MIM unit's capacitance."""
    mim = kit.mim("nom")
    return plate_pf * mim.capacitance(side, side) / mim.capacitance(STUDY_SIDE, STUDY_SIDE)


def choose(points, budget=AREA_BUDGET):
    """The least block that misses no row, and True; else, of the points that miss nothing but
    hold_droop, the one of least hold droop (then least area) within the area budget, or within
    all of them when none is, and False; else None and False.

    A miss that stays is not bought with much more area than the block had: a longer pfet leaks less
    but needs a wider switch, whose strip grows with the square of the unit side, and the dummies
    that grow with it add to the top plate's charge against voltage, on which the inl row misses.
    """
    met = {index: p["area_um2"] for index, p in enumerate(points) if not p["misses"]}
    if met:
        return points[least(met)[0]], True
    near = [p for p in points if p["misses"] == ["hold_droop"]]
    if not near:
        return None, False
    near = [p for p in near if p["area_um2"] <= budget] or near
    _, droop = least({index: p["droop_lsb"] for index, p in enumerate(near)})
    best = [p for p in near if p["droop_lsb"] == droop]
    return best[least({index: p["area_um2"] for index, p in enumerate(best)})[0]], False


def size(measured, bounds, sides=None, study=STUDY):
    """Every figure of the sizing, as one dictionary."""
    ci = bounds["corners"]
    if TYPICAL not in ci:
        raise SizingError(f"the limits name no typical corner {TYPICAL}, which the energy count uses")
    mim_nom = kit.mim("nom")
    _, low = least({name: corner["vdd"] for name, corner in ci.items()})
    settle = settling_bound(limit_lsb=bounds["settling"])
    budget = tracking_budget(limit_lsb=bounds["tracking"])
    if DRIVER_TAU > MARGIN * settle:
        raise SizingError(f"the drivers' {DRIVER_TAU} ns is over {MARGIN} of the settling bound {settle:.3f} ns")
    switches, study_plate = study_points(study)
    down = worst({name: measured["corners"][name]["r_down_ohm"] for name in ci})[1] * DRIVER_N_W
    up = worst({name: measured["corners"][name]["r_up_ohm"] for name in ci})[1] * DRIVER_P_W

    points, unroutable = [], []

    def sweep(sides, switches, fingers=DRIVER_FINGERS):
        for side in sides:
            array = array_box(side)
            if array is None:
                unroutable.append(side)
                continue
            plate = plate_at(side, study_plate)
            cu_high = kit.mim("high").capacitance(side, side)
            drivers = []
            for bit in range(BITS):
                c_bit = (0.5 if bit == 0 else 2 ** (bit - 1)) * cu_high * (1 + BOTTOM_PARASITIC)
                r_bit = DRIVER_TAU * 1e-9 / c_bit
                drivers.append((down / r_bit, up / r_bit))
            for switch in switches:
                candidates = []
                for driver_finger in fingers:
                    sized = [driver_sizes(wn, wp, driver_finger) for wn, wp in drivers]
                    point = point_sizes(switch, plate, sized, driver_finger)
                    box = strip_box(point)
                    plan = floorplan.arrange(array, box)
                    capm = SITES * side ** 2
                    point.update({"side_um": side, "plate_pf": plate, "width_um": plan.width_um,
                                  "height_um": plan.height_um, "area_um2": plan.area_um2, "capm_um2": capm,
                                  "ratio": capm / plan.area_um2, "array_w_um": array.width() * tech.DBU_UM,
                                  "array_h_um": array.height() * tech.DBU_UM,
                                  "strip_w_um": box.width() * tech.DBU_UM, "strip_h_um": box.height() * tech.DBU_UM,
                                  "tau_driver_ns": DRIVER_TAU, "cu_f": mim_nom.capacitance(side, side),
                                  **{key: switch[key] for key in ("tracking_lsb", "tracking_percent", "pedestal_lsb",
                                                                  "pedestal_corner", "droop_lsb", "droop_corner",
                                                                  "drift_lsb", "feedthrough_lsb")}})
                    candidates.append(point)
                best = candidates[worst({index: p["ratio"] for index, p in enumerate(candidates)})[0]]
                best["misses"] = switch_misses(switch, bounds) + (["cap_area"] if best["ratio"] < bounds["cap_area"] else [])
                points.append(best)

    coarse = sides or list(SIDES)
    sweep(coarse, switches)
    if not points:
        raise SizingError(f"the router draws no array at any side tried ({coarse})")
    if not sides:
        # below each switch's first side that meets cap_area, in finer steps, with its drivers' fingers there
        for switch in switches:
            mine = {index: p["side_um"] for index, p in enumerate(points)
                    if p["study_index"] == switch["study_index"] and "cap_area" not in p["misses"]}
            if not mine:
                continue
            first = points[least(mine)[0]]
            steps = range(1, round(COARSE_STEP / FINE_STEP))
            sweep([round(first["side_um"] - step * FINE_STEP, 3) for step in steps], [switch],
                  (first["driver_finger_um"],))
    chosen, meets = choose(points)
    points.sort(key=lambda p: (p["side_um"], p["study_index"]))
    if chosen is None:
        raise SizingError("no point of the sweep meets tracking, pedestal and cap_area together")
    stretch_pool = [p for p in points if p["study_index"] == chosen["study_index"]]
    stretch = least_block(stretch_pool, STRETCH_RATIO)

    inputs = [(i + 0.5) / 16 for i in range(16)]
    counts = [hand_energy(model.cdac7(), x, joined=True) for x in inputs]
    vref = ci[TYPICAL]["vdd"]
    unit = chosen["cu_f"] * vref ** 2 * 1e12
    energy = {"inputs": inputs, "cu_vref2": counts, "mean_cu_vref2": sum(counts) / len(counts),
              "vref": vref, "mean_pj": unit * sum(counts) / len(counts)}

    ktc = ktc_bound(low)
    match_side, yields, below = matching_bound(mim_nom, MATCHING_SIDES)
    return {
        "limits": {k: v for k, v in bounds.items() if k != "corners"},
        "lowest_vdd": low,
        "ktc_cu_f": ktc, "ktc_side_um": plate_for(ktc, mim_nom),
        "matching_side_um": match_side, "matching_yields": yields, "matching_below_tried": below,
        "drawing_side_um": tech.rule("capm.1"),
        "settling_bound_ns": settle, "tracking_budget_ns": budget, "tau_driver_ns": DRIVER_TAU,
        "track_share": TRACK_SHARE, "study": {"plate_pf": study_plate, "side_um": STUDY_SIDE,
                                              "coupling": STUDY_COUPLING, "corner": STUDY_CORNER},
        "switches": switches, "driver_ohm_um": {"down": down, "up": up},
        "points": points, "unroutable_sides": unroutable,
        "chosen": chosen if meets else None, "closest": chosen, "drawn": chosen, "meets_every_row": meets,
        "stretch": stretch, "energy": energy, "driver_fingers_tried": DRIVER_FINGERS,
        "stretch_ratio": STRETCH_RATIO, "area_budget_um2": AREA_BUDGET,
        "allowances": {"bottom_parasitic": BOTTOM_PARASITIC, "margin": MARGIN},
    }


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("step", nargs="?", choices=("measure", "size"), default="size")
    args = parser.parse_args(argv)
    try:
        if args.step == "measure":
            measure()
            return 0
        bounds = limits()
        result = size(read_measured(corners=bounds["corners"]), bounds)
    except (SizingError, kit.KitError, model.ModelError, RuleError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    # the generators need the drawn point; the sweep is kept as a summary
    summary = ("side_um", "study_index", "p_length_um", "finger_um", "ratio", "area_um2", "switch_w_um",
               "switch_nf", "driver_finger_um", "droop_lsb", "misses")
    stored = dict(result, points=[{key: point[key] for key in summary} for point in result["points"]])
    RESULT.write_text(json.dumps(stored, indent=1, sort_keys=True) + "\n")
    from shimtile import sizing_doc
    DOC.write_text(sizing_doc.render(result))
    return 0


if __name__ == "__main__":
    sys.exit(main())
