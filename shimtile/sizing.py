"""Sizing of cdac7: unit capacitor, sampling switch and bottom-plate drivers.

`python3 -m shimtile.sizing measure` runs the characterisation benches with
signoff sim and writes cells/sizing_measured.json; `python3 -m shimtile.sizing`
reads it, sizes the block and writes cells/sizing.json and doc/sizing.md.
"""

import argparse
import json
import math
import re
import subprocess
import sys
import tomllib
from dataclasses import asdict, dataclass
from pathlib import Path

import numpy

from shimtile import devices, floorplan, kit, model, route, tech
from shimtile.cells import carray7, strip
from shimtile.draw import RuleError, new_layout

ROOT = Path(__file__).resolve().parent.parent
LIMITS = ROOT / "signoff" / "cdac7.limits.toml"
MEASURED = ROOT / "cells" / "sizing_measured.json"
RESULT = ROOT / "cells" / "sizing.json"
DOC = ROOT / "doc" / "sizing.md"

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
COARSE_STEP = 0.25
FINE_STEP = 0.05
TYPICAL = "tt"

# the characterised cells: the switch at 10 um, the hold load, the driver's output stage;
# the buffer's first stages against the switch width
SWITCH_W = 10.0
STAGE = 0.25
HOLD_LOAD_PF = 0.5
DRIVER_N_W = 8.0
DRIVER_P_W = 16.0

# allowances until the block is extracted: top-plate wiring against 64 Cu,
# bottom-plate and routing parasitics against each bit, and the share of
# each bound that the sizing uses
TOP_PARASITIC = 0.10
BOTTOM_PARASITIC = 0.05
MARGIN = 0.8

# the array: a 9 x 9 core of 67 units and fill dummies, and a ring of dummies
CORE = 9
SITES = (CORE + 2) ** 2
# switch finger and driver finger pairs that the sweep tries
FINGERS = ((2.5, 2.0), (5.0, 2.0), (10.0, 4.0), (10.0, 8.0))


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
    for name, key in (("tracking", "max"), ("settling", "max"), ("pedestal", "max"), ("cap_area", "min")):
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


def product(pedestal_mv, ron_ohm, load_pf=HOLD_LOAD_PF):
    """Pedestal times tracking time constant in mV ns, the same at every width."""
    return pedestal_mv * ron_ohm * load_pf * 1e-3


def product_limit(vdd, tau_switch_ns, limit_lsb=0.5, bits=BITS):
    """The most that the product may be with the switch's share of the budget."""
    return limit_lsb * vdd / 2 ** bits * 1e3 * tau_switch_ns


def passives(corner):
    """The kit's passive corner that a limits corner names; typical when it names none."""
    found = {corner.get("res"), corner.get("cap")} - {None}
    if len(found) > 1:
        raise SizingError(f"corner {corner.get('name')} mixes res and cap corners {sorted(found)}")
    return found.pop() if found else "nom"


def track_capacitance(side, corner):
    """Top-plate capacitance in F that the switch charges while tracking, at the corner's passives."""
    return UNITS * kit.mim(passives(corner)).capacitance(side, side) * (1 + TOP_PARASITIC)


def corner_taus(ron, capacitances, width):
    """Switch time constant in ns of each corner at one width, from its own Ron at 10 um and its own load."""
    return {name: SWITCH_W * ron[name] / width * capacitances[name] * 1e9 for name in ron}


def pedestals_lsb(products, taus, vdds):
    """Pedestal in LSB of each corner: its product over its own time constant."""
    return {name: products[name] / taus[name] / (vdds[name] / 2 ** BITS * 1e3) for name in products}


@dataclass
class Reserve:
    corner: str
    product_mv_ns: float
    limit_mv_ns: float

    @property
    def reserve_mv_ns(self):
        return self.limit_mv_ns - self.product_mv_ns

    @property
    def met(self):
        return self.reserve_mv_ns >= 0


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

BENCHES = {
    "switch_lvt": ("ron_peak_ohm", "ron_peak_vin_v"),
    "hold_lvt": ("pedestal_mv_max",),
    "driver": ("r_down_ohm", "r_up_ohm"),
}
FIGURE = re.compile(r"(\w+)=([-+0-9.eE]+)(?=,|$)")
CONFIG = "signoff/cdac7.toml"
CROSSINGS_CONFIG = ROOT / "signoff" / "crossings.toml"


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


# crossings outside the CI corners, from the crossing configuration; the slow
# and cold one binds the switch and is judged with the CI corners
CROSSINGS = ("ss_1v62_0c", "ff_1v62_85c", "ff_1v98_85c")
COLD = "ss_1v62_0c"
CROSSING_BENCHES = ("switch_lvt", "hold_lvt")


def crossing_corners(path=CROSSINGS_CONFIG, config=ROOT / CONFIG):
    """The crossings that the sizing uses, as corners with their supplies and passives.

    A crossing that CI keeps is a corner of the project's configuration or of the
    limits file that it includes, the others are corners of the crossing configuration.
    """
    corners, seen = {}, set()
    sources = [(config, "configuration"), (path, "crossing configuration")]
    while sources:
        source, what = sources.pop(0)
        if Path(source).resolve() in seen:
            continue
        seen.add(Path(source).resolve())
        data = _read(source, tomllib.loads, what)
        corners.update({c.get("name"): c for c in data.get("corner", [])})
        included = data.get("include", [])
        sources += [(ROOT / name, "included file") for name in ([included] if isinstance(included, str) else included)]
    for name in CROSSINGS:
        corner = corners.get(name)
        if corner is None:
            raise SizingError(f"{path} has no corner {name}")
        if not isinstance(corner.get("vdd"), (int, float)):
            raise SizingError(f"{path}: the corner {name} has no vdd")
    return {name: corners[name] for name in CROSSINGS}


def measure():
    bounds = limits()
    measured = {"corners": {}, "crossing": {}}
    for corner in bounds["corners"]:
        figures = {}
        for bench in BENCHES:
            figures.update(simulate(bench, corner))
        measured["corners"][corner] = figures
        print(corner, figures, flush=True)
    for name in crossing_corners():
        figures = {}
        for bench in CROSSING_BENCHES:
            figures.update(simulate(bench, name, CROSSINGS_CONFIG))
        measured["crossing"][name] = figures
        print(name, figures, flush=True)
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
    crossings = data.get("crossing")
    if not isinstance(crossings, dict):
        raise SizingError(f"{path} has no crossing section")
    for crossing in CROSSINGS:
        figures = crossings.get(crossing)
        if not isinstance(figures, dict):
            raise SizingError(f"{path} has no figures for the crossing {crossing}")
        for name in ("ron_peak_ohm", "pedestal_mv_max"):
            if not _usable(figures.get(name)):
                raise SizingError(f"{path}: the crossing {crossing} has no usable {name}")
    return data


# the sizing

def buffer_sizes(switch_w, finger):
    """First-stage and pass-gate nfet widths of the low-threshold switch's buffer.

    Both are a quarter of the switch, as in tgate_lvt_w10, whose extracted
    gate edges and hold skew met their targets at ss_1v62 and ff_1v98.
    """
    stage, _ = devices.fingered(max(0.84, switch_w * STAGE), finger)
    return stage, stage


def point_sizes(switch_w, finger, drivers, driver_finger):
    """Every size that the strip generator takes for one point of the sweep."""
    width, nf = devices.fingered(switch_w, finger)
    stage, pass_gate = buffer_sizes(width, finger)
    return {"switch_w_um": width, "switch_nf": nf, "finger_um": finger, "stage_um": stage,
            "pass_gate_um": pass_gate, "drivers": drivers, "driver_finger_um": driver_finger,
            "first_stages": [first_stage(wn, finger) for wn, _, _ in drivers]}


def strip_box(point):
    """Bounding box in dbu of the strip drawn at a point's sizes."""
    layout = new_layout()
    cell = strip.draw(layout, "cdac7_strip", point["switch_w_um"], point["switch_nf"], point["finger_um"],
                      point["drivers"], point["first_stages"], point["stage_um"], point["pass_gate_um"])
    return cell.drawing.cell.bbox()


def array_box(side):
    """Bounding box in dbu of carray7 at a unit side, or None where the router cannot draw it."""
    try:
        layout = new_layout()
        return carray7.draw(layout, side).cell.bbox()
    except (route.RouteError, RuleError):
        return None


def judged_corners(bounds):
    """The CI corners and the slow and cold crossing, which the switch width and pedestal must hold."""
    corners = dict(bounds["corners"])
    corners[COLD] = crossing_corners()[COLD]
    return corners


def figures_of(measured, name):
    return measured["crossing"][name] if name in CROSSINGS else measured["corners"][name]


def size(measured, bounds, sides=None):
    """Every figure of the sizing, as one dictionary."""
    ci = bounds["corners"]
    if TYPICAL not in ci:
        raise SizingError(f"the limits name no typical corner {TYPICAL}, which the energy count uses")
    corners = judged_corners(bounds)
    mim_nom = kit.mim("nom")
    vdds = {name: corner["vdd"] for name, corner in corners.items()}
    _, low = least({name: corner["vdd"] for name, corner in ci.items()})

    settle = settling_bound(limit_lsb=bounds["settling"])
    budget = tracking_budget(limit_lsb=bounds["tracking"])
    total = MARGIN * budget
    # wider drivers leave the switch more of the budget, and the switch costs far more area
    taus = sorted({round(t, 3) for t in (0.15, 0.25, 0.4, 0.6, MARGIN * settle) if t <= MARGIN * settle})

    ron = {name: figures_of(measured, name)["ron_peak_ohm"] for name in corners}
    products = {name: product(figures_of(measured, name)["pedestal_mv_max"], ron[name]) for name in corners}
    down = worst({name: measured["corners"][name]["r_down_ohm"] for name in ci})[1] * DRIVER_N_W
    up = worst({name: measured["corners"][name]["r_up_ohm"] for name in ci})[1] * DRIVER_P_W

    def sweep(sides):
        for side in sides:
            array = array_box(side)
            if array is None:
                unroutable.append(side)
                continue
            loads = {name: track_capacitance(side, corner) for name, corner in corners.items()}
            _, slowest = worst({name: ron[name] * loads[name] for name in corners})
            cu_high = kit.mim("high").capacitance(side, side)
            candidates = []
            for tau_driver in taus:
                tau_switch = total - tau_driver
                switch_w = SWITCH_W * slowest / (tau_switch * 1e-9)
                drivers = []
                for bit in range(BITS):
                    c_bit = (0.5 if bit == 0 else 2 ** (bit - 1)) * cu_high * (1 + BOTTOM_PARASITIC)
                    r_bit = tau_driver * 1e-9 / c_bit
                    drivers.append((down / r_bit, up / r_bit))
                for finger, driver_finger in FINGERS:
                    sized = [driver_sizes(wn, wp, driver_finger) for wn, wp in drivers]
                    point = point_sizes(switch_w, finger, sized, driver_finger)
                    box = strip_box(point)
                    plan = floorplan.arrange(array, box)
                    pedestals = pedestals_lsb(products, corner_taus(ron, loads, point["switch_w_um"]), vdds)
                    capm = SITES * side ** 2
                    point.update({"side_um": side, "width_um": plan.width_um, "height_um": plan.height_um,
                                  "area_um2": plan.area_um2, "capm_um2": capm, "ratio": capm / plan.area_um2,
                                  "array_w_um": array.width() * tech.DBU_UM, "array_h_um": array.height() * tech.DBU_UM,
                                  "strip_w_um": box.width() * tech.DBU_UM, "strip_h_um": box.height() * tech.DBU_UM,
                                  "tau_driver_ns": tau_driver, "tau_switch_ns": tau_switch,
                                  "cu_f": mim_nom.capacitance(side, side), "pedestal_lsb": pedestals,
                                  "pedestal_met": all(v <= bounds["pedestal"] for v in pedestals.values())})
                    candidates.append(point)
            # the highest ratio among the points that hold the pedestal, or among all when none does
            pool = [point for point in candidates if point["pedestal_met"]] or candidates
            points.append(pool[worst({index: point["ratio"] for index, point in enumerate(pool)})[0]])

    points, unroutable = [], []
    coarse = sides or [round(2.5 + COARSE_STEP * i, 2) for i in range(15)]
    sweep(coarse)
    # between the last side that misses the row and the first that meets it, in finer steps
    meeting = {index: p["side_um"] for index, p in enumerate(points) if p["pedestal_met"] and p["ratio"] >= bounds["cap_area"]}
    if meeting and not sides:
        _, first = least(meeting)
        sweep([round(first - step * FINE_STEP, 3) for step in range(1, round(COARSE_STEP / FINE_STEP))])
        points.sort(key=lambda p: p["side_um"])
    if not points:
        raise SizingError(f"the router draws no array at any side tried ({sides})")
    held = [p for p in points if p["pedestal_met"]]
    chosen = least_block(held, bounds["cap_area"])
    stretch = least_block(held, STRETCH_RATIO)
    # no width holds tracking and the pedestal at every corner: the least block
    # that tracks is drawn, and its pedestal misses are reported, never hidden
    tracking_only = None if chosen else least_block(points, bounds["cap_area"])
    closest = chosen or tracking_only or points[worst({index: p["ratio"] for index, p in enumerate(points)})[0]]
    tau_driver, tau_switch = closest["tau_driver_ns"], closest["tau_switch_ns"]
    side, width = closest["side_um"], closest["switch_w_um"]

    loads = {name: track_capacitance(side, corner) for name, corner in corners.items()}
    own_taus = corner_taus(ron, loads, width)
    worst_corner, _ = worst({name: ron[name] * loads[name] for name in corners})
    reserves = [Reserve(name, products[name], product_limit(vdds[name], own_taus[name], bounds["pedestal"]))
                for name in corners]
    window = {name: SWITCH_W * ron[name] * loads[name] / (products[name] / product_limit(vdds[name], 1.0, bounds["pedestal"]) * 1e-9)
              for name in corners}

    crossing_rows = {}
    hot = crossing_corners()
    for name in CROSSINGS:
        figures = measured["crossing"][name]
        load = track_capacitance(side, hot[name])
        tau = SWITCH_W * figures["ron_peak_ohm"] / width * load * 1e9
        crossing_rows[name] = {"ron_ohm": figures["ron_peak_ohm"], "tau_ns": tau,
                               "tracking_width_um": SWITCH_W * figures["ron_peak_ohm"] * load / (tau_switch * 1e-9)}
        if name != COLD:
            reserves.append(Reserve(f"{name} (crossing)", product(figures["pedestal_mv_max"], figures["ron_peak_ohm"]),
                                    product_limit(hot[name]["vdd"], tau, bounds["pedestal"])))

    inputs = [(i + 0.5) / 16 for i in range(16)]
    counts = [hand_energy(model.cdac7(), x) for x in inputs]
    vref = vdds[TYPICAL]
    unit = closest["cu_f"] * vref ** 2 * 1e12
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
        "settling_bound_ns": settle, "tracking_budget_ns": budget,
        "tau_driver_ns": tau_driver, "tau_switch_ns": tau_switch,
        "ron_ohm": ron, "worst_corner": worst_corner, "products_mv_ns": products,
        "corner_tau_ns": own_taus, "pedestal_width_um": window,
        "driver_ohm_um": {"down": down, "up": up},
        "reserves": [dict(asdict(r), reserve_mv_ns=r.reserve_mv_ns, met=r.met) for r in reserves],
        "crossing": crossing_rows, "points": points, "unroutable_sides": unroutable,
        "chosen": chosen, "stretch": stretch, "tracking_only": tracking_only,
        "closest": closest, "drawn": closest, "energy": energy,
        "taus_tried": taus, "fingers_tried": FINGERS, "stretch_ratio": STRETCH_RATIO,
        "allowances": {"top_parasitic": TOP_PARASITIC, "bottom_parasitic": BOTTOM_PARASITIC, "margin": MARGIN},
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
    # the generators need the chosen point; the sweep is kept as a summary
    summary = ("side_um", "ratio", "area_um2", "switch_w_um", "tau_driver_ns", "pedestal_lsb", "pedestal_met")
    stored = dict(result, points=[{key: point[key] for key in summary} for point in result["points"]])
    RESULT.write_text(json.dumps(stored, indent=1, sort_keys=True) + "\n")
    from shimtile import sizing_doc
    DOC.write_text(sizing_doc.render(result))
    return 0


if __name__ == "__main__":
    sys.exit(main())
