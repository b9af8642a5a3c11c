import argparse
import json
import math
import subprocess
import sys
import time
import tomllib
import warnings
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy

STUDY = Path(__file__).resolve().parent
ROOT = STUDY.parents[2]
sys.path.insert(0, str(ROOT))

from shimtile import ngspice  # noqa: E402

LENGTHS = (0.35, 0.5, 0.7, 1.0)
FINGERS = (2.5, 5.0, 10.0, 20.0)
N_LENGTH = 0.15
GRID = 0.005
LEAST_FINGER = 0.42

# junctions of an inner finger as Magic extracts the drawn switch (ad = 0.14 w, pd = w + 0.28)
JUNCTION_AREA = 0.14
JUNCTION_EDGE = 0.28

TARGET_LSB = 0.25
ROW_LSB = 0.5
TRACK_CORNER = "ss_1v62_0c"
DROOP_CORNERS = ("ff_1v98_85c", "fs_1v98_85c")
TRACK_INPUTS = tuple(range(2, 100, 2))
PEDESTAL_INPUTS = (2, 5, 10, 20, 35, 50, 65, 80, 90, 95, 98)
WINDOW = 10

# top plate of the extracted block at each corner (top_capacitance_ff of the linearity bench in the last
# signoff run of cdac7), of which 90 % is the array behind the bottom-plate drivers
TOP_FF = {
    "tt": 4704.33, "tt_1v62": 4697.16, "tt_1v98": 4707.12, "ss_1v62": 5338.58, "ss_1v98": 5350.15,
    "ff_1v62": 4115.12, "ff_1v98": 4118.69, "ss_1v62_0c": 5298.33, "ff_1v98_85c": 4122.98,
    "fs_1v98_85c": 4718.99, "ff_1v98_highpass": 5332.63, "sf_1v98_0c": 4675.4, "sf_1v98_85c": 4696.41,
    "fs_1v98_0c": 4714.7,
}
ARRAY_SHARE = 0.9
# the drivers' 0.173 ns of tt_1v62 (tracking_tau), scaled by the pull-up resistance of bpdrv_large from
# tt_1v62 to ss_1v62_0c (238.5 to 265.7 ohm); one resistance serves every corner
DRIVER_TAU = 0.193e-9
# linear gate ramps, 0 to 100 %, so 72 ps from 10 to 90 %, near the slowest edge of the switch_lvt bench
EDGE = 90e-12
VIN_EDGE = 100e-12

# the drawn switch and its dummy shares, and the shares that the fit of the dummies starts from
DRAWN_WIDTH = 80.72
DRAWN_FINGER = 10.09
DRAWN_SHARES = (0.35, 0.5)
FIT_SHARES = ((0.35, 0.5), (0.55, 0.5), (0.35, 0.3))
SHARE_RANGE = (0.30, 0.60)
SHARE_STEP = 0.01

# extracted vin-to-top coupling of the drawn strip, 30.92 fF over 80.72 um of switch
COUPLING_FF_PER_UM = "drawn=0.38"


class StudyError(RuntimeError):
    """A figure that the study cannot stand behind."""


def coupling_set(text):
    """A coupling in fF per um for every pfet length ("0.38"), or one for each ("0.5:0.23,0.7:0.21").

    A name may go in front ("drawn=0.38"); it only labels the tables.
    """
    text = text.split("=", 1)[-1]
    try:
        if ":" not in text:
            values = {None: float(text)}
        else:
            values = {float(length): float(value)
                      for length, value in (entry.split(":") for entry in text.split(","))}
    except ValueError:
        raise StudyError(f"coupling {text!r} is neither a number nor length:number pairs") from None
    if not all(math.isfinite(value) and value >= 0 for value in values.values()):
        raise StudyError(f"coupling {text!r} holds a value that is no capacitance")
    return values


def coupling_at(values, length):
    if None in values:
        return values[None]
    for known, value in values.items():
        if abs(known - length) < 1e-9:
            return value
    raise StudyError(f"the coupling names no value for a pfet of {length} um")


def snap(value):
    return round(round(value / GRID) * GRID, 3)


def fingers(width, finger):
    """Finger count and finger width for a total width in fingers of about finger um."""
    if not (math.isfinite(width) and width > 0 and math.isfinite(finger) and finger > 0):
        raise StudyError(f"no switch of width {width} in fingers of {finger}")
    count = max(1, round(width / finger))
    each = snap(width / count)
    if each < LEAST_FINGER:
        raise StudyError(f"a finger of {each} um is below {LEAST_FINGER} um")
    return count, each


def dummy_fingers(width, count, share):
    """Count and width of a dummy's fingers, half as many as the switch has, as the strip draws them."""
    dummies = max(1, count // 2)
    each = snap(share * width / dummies)
    if each < LEAST_FINGER:
        raise StudyError(f"a dummy finger of {each} um is below {LEAST_FINGER} um")
    return dummies, each


def device(name, drain, gate, source, body, model, width, length):
    area = JUNCTION_AREA * width
    edge = width + JUNCTION_EDGE
    return (f"{name} {drain} {gate} {source} {body} sky130_fd_pr__{model} w={width:g} l={length:g} "
            f"ad={area:.5g} as={area:.5g} pd={edge:.5g} ps={edge:.5g}")


def switch_lines(copy, length, finger, width, shares, coupling, top_ff, count=None):
    """One switch with its dummies, its wiring coupling and its top plate, as single-finger instances.

    count keeps a finger count of its own, as the halved gate does; by default it follows finger.
    """
    if count is None:
        count, each = fingers(width, finger)
    else:
        each = snap(width / count)
    top = f"top{copy}"
    lines = [f"* switch {copy}: {count} fingers of {each} um, pfet {length} um"]
    for index in range(count):
        lines.append(device(f"xn{copy}{index}", top, "ng", "vin", "vss", "nfet_01v8_lvt", each, N_LENGTH))
        lines.append(device(f"xp{copy}{index}", top, "pg", "vin", "vdd", "pfet_01v8_lvt", each, length))
    dummies_n, each_n = dummy_fingers(each * count, count, shares[0])
    dummies_p, each_p = dummy_fingers(each * count, count, shares[1])
    for index in range(dummies_n):
        lines.append(device(f"xdn{copy}{index}", top, "pg", top, "vss", "nfet_01v8_lvt", each_n, N_LENGTH))
    for index in range(dummies_p):
        lines.append(device(f"xdp{copy}{index}", top, "ng", top, "vdd", "pfet_01v8_lvt", each_p, length))
    array = ARRAY_SHARE * top_ff * 1e-15
    lines += [f"cwire{copy} vin {top} {coupling * each * count * 1e-15:.6g}",
              f"cparasitic{copy} {top} 0 {(1 - ARRAY_SHARE) * top_ff * 1e-15:.6g}",
              f"carray{copy} {top} bottom{copy} {array:.6g}",
              f"rdrivers{copy} bottom{copy} 0 {DRIVER_TAU / array:.6g}"]
    return lines


def gate_area(length, width, shares, count):
    """Gate area in um2 of the switch and its dummies at the drawn finger split."""
    each = snap(width / count)
    total = each * count
    dummies_n, each_n = dummy_fingers(total, count, shares[0])
    dummies_p, each_p = dummy_fingers(total, count, shares[1])
    return total * (N_LENGTH + length) + dummies_n * each_n * N_LENGTH + dummies_p * each_p * length


class Corner:
    """Model lines, temperature and supply of one corner, copied from signoff's own run of the block."""

    def __init__(self, name, root=ROOT):
        runs = sorted(Path(root).glob(f"build/signoff/*/spec/*/{name}/run.sp"))
        if not runs:
            raise StudyError(f"no signoff run.sp for corner {name}; signoff run signoff/cdac7.toml writes them,"
                             " as does corner_of")
        self.name = name
        self.lines = []
        for line in runs[0].read_text().splitlines():
            self.lines.append(line)
            if line.startswith(".param vdd="):
                break
        else:
            raise StudyError(f"{runs[0]} sets no vdd")
        if not any("models_fet" in line for line in self.lines):
            raise StudyError(f"{runs[0]} includes no transistor models")
        self.vdd = float(self.lines[-1].split("=", 1)[1])
        if sum(line.startswith(".temp") for line in self.lines) != 1:
            raise StudyError(f"{runs[0]} sets no single temperature")
        if name not in TOP_FF:
            raise StudyError(f"no top-plate capacitance for corner {name}")
        self.top_ff = TOP_FF[name]

    @property
    def lsb(self):
        return self.vdd / 128


def corner_of(name, root=ROOT):
    """The Corner of a name, after signoff's one-second driver bench has written its deck where no run holds it."""
    if not sorted(Path(root).glob(f"build/signoff/*/spec/*/{name}/run.sp")):
        command = ["signoff", "sim", "signoff/cdac7.toml", "driver", "--corner", name,
                   "--out", f"build/signoff/study_{name}", "-j", "1"]
        result = subprocess.run(command, cwd=root, capture_output=True, text=True, timeout=300)
        if result.returncode != 0:
            raise StudyError(f"{' '.join(command)} failed: {result.stdout[-500:]}{result.stderr[-500:]}")
    return Corner(name, root)


def deck(title, corner, body, control):
    lines = [title] + corner.lines + ["vsupply vdd 0 {vdd}", "vground vss 0 0"] + body
    lines += [".control", "set num_threads=1", "set numdgt=12"] + control + [".endc", ".end"]
    return "\n".join(lines) + "\n"


def pulse(low, high, delay, edge):
    return f"[ {low:.6g} {high:.6g} {delay:.6g} {edge:.6g} {edge:.6g} 1 2 ]"


def gate_sources(corner, hold):
    return ["vvin vin 0 dc 0 pulse(0 0 1 10p 10p 1 2)",
            f"vng ng 0 pulse({corner.vdd} 0 {hold:.6g} {EDGE:.6g} {EDGE:.6g} 1 2)",
            f"vpg pg 0 pulse(0 {corner.vdd} {hold:.6g} {EDGE:.6g} {EDGE:.6g} 1 2)"]


def hold_at(corner, hold):
    return [f"alter @vng[pulse] = {pulse(corner.vdd, 0, hold, EDGE)}",
            f"alter @vpg[pulse] = {pulse(0, corner.vdd, hold, EDGE)}"]


def level(corner, percent):
    return round(percent / 100 * corner.vdd, 9)


def tracking_deck(corner, body, inputs):
    """10 ns from the far rail, then the hold, and again from a settled input, at each input."""
    control = []
    for percent in inputs:
        target = level(corner, percent)
        far = corner.vdd if percent < 50 else 0.0
        control += [f"* {percent} % of vdd",
                    f"alter @vvin[pulse] = {pulse(far, target, 1e-9, 10e-12)}"] + hold_at(corner, 11e-9)
        control += ["tran 20p 13.1n",
                    f"meas tran short_top_p{percent} find v(top) at=11n",
                    f"meas tran short_held_p{percent} find v(top) at=13n",
                    f"print short_top_p{percent}", f"print short_held_p{percent}", "destroy all",
                    f"alter @vvin[pulse] = {pulse(target, target, 1e-9, 10e-12)}"] + hold_at(corner, 2e-9)
        control += ["tran 20p 4.1n",
                    f"meas tran long_held_p{percent} find v(top) at=4n",
                    f"print long_held_p{percent}", "destroy all"]
    return deck("switch study: tracking from the far rail", corner, body + gate_sources(corner, 11e-9), control)


def tracking_names(inputs):
    return [f"{kind}_p{percent}" for percent in inputs for kind in ("short_top", "short_held", "long_held")]


def track_figure(target, short_top, short_held, long_held, lsb):
    """The tracking bench's figure: |top - vin| at 10 ns or the held difference, the larger, in LSB."""
    values = (target, short_top, short_held, long_held, lsb)
    if not all(math.isfinite(value) for value in values) or lsb <= 0:
        raise StudyError(f"tracking figures that are no numbers: {values}")
    return max(abs(short_top - target), abs(short_held - long_held)) / lsb


def tracking_figures(corner, output, inputs):
    found = dict(zip(tracking_names(inputs), ngspice.printed(output, tracking_names(inputs))))
    return {percent: track_figure(level(corner, percent), found[f"short_top_p{percent}"],
                                  found[f"short_held_p{percent}"], found[f"long_held_p{percent}"], corner.lsb)
            for percent in inputs}


def pedestal_deck(corner, bodies, inputs):
    """Held minus tracked plate of each copy, and its movement when vin moves 0.1 vdd toward mid-range."""
    control = []
    for percent in inputs:
        target = level(corner, percent)
        moved = target + 0.1 * corner.vdd if percent < 50 else target - 0.1 * corner.vdd
        control += [f"* {percent} % of vdd", f"alter @vvin[pulse] = {pulse(target, moved, 3e-9, VIN_EDGE)}",
                    "tran 10p 3.9n"]
        for copy in bodies:
            for name, at in (("tracked", "1n"), ("held", "2.9n"), ("after", "3.8n")):
                control += [f"meas tran {name}_{copy}_p{percent} find v(top{copy}) at={at}",
                            f"print {name}_{copy}_p{percent}"]
        control.append("destroy all")
    body = [line for lines in bodies.values() for line in lines]
    return deck("switch study: pedestal and movement after the hold", corner, body + gate_sources(corner, 1e-9),
                control)


def pedestal_names(copies, inputs):
    return [f"{name}_{copy}_p{percent}" for percent in inputs for copy in copies
            for name in ("tracked", "held", "after")]


def pedestal_figures(corner, output, copies, inputs):
    """Step and movement of each copy at each input, in LSB, signed."""
    names = pedestal_names(copies, inputs)
    found = dict(zip(names, ngspice.printed(output, names)))
    result = {}
    for copy in copies:
        for percent in inputs:
            tracked, held, after = (found[f"{name}_{copy}_p{percent}"] for name in ("tracked", "held", "after"))
            result[copy, percent] = ((held - tracked) / corner.lsb, (after - held) / corner.lsb)
    return result


def pedestal_figure(step, move):
    """The pedestal row's figure at one input: the step with the movement that follows it."""
    if not (math.isfinite(step) and math.isfinite(move)):
        raise StudyError(f"pedestal figures that are no numbers: {step}, {move}")
    return abs(step) + abs(move)


def droop_deck(corner, bodies):
    """Plate held at vdd / 2, vin to either rail 1 ns later, read before, 0.5 ns after the move and 35 ns on."""
    half = corner.vdd / 2
    control = []
    for rail, value in (("vdd", corner.vdd), ("vss", 0.0)):
        control += [f"* vin to {rail}", f"alter @vvin[pulse] = {pulse(half, value, 3e-9, VIN_EDGE)}",
                    "tran 10p 38.1n"]
        for copy in bodies:
            for name, at in (("held", "3n"), ("settled", "3.6n"), ("end", "38n")):
                control += [f"meas tran {name}_{copy}_{rail} find v(top{copy}) at={at}",
                            f"print {name}_{copy}_{rail}"]
        control.append("destroy all")
    body = [line for lines in bodies.values() for line in lines]
    return deck("switch study: hold droop from vdd / 2", corner, body + gate_sources(corner, 2e-9), control)


def droop_names(copies):
    return [f"{name}_{copy}_{rail}" for rail in ("vdd", "vss") for copy in copies
            for name in ("held", "settled", "end")]


def droop_parts(held, settled, end, half, lsb):
    """Feedthrough, drift and their sum in LSB; a plate that was not holding vdd / 2 counts with its offset."""
    values = (held, settled, end, half, lsb)
    if not all(math.isfinite(value) for value in values) or lsb <= 0:
        raise StudyError(f"droop figures that are no numbers: {values}")
    step = (settled - held) / lsb
    drift = (end - settled) / lsb
    droop = abs(end - held) / lsb
    offset = abs(held - half) / lsb
    if offset > 2:
        droop = max(droop, offset)
    return {"feedthrough": abs(step), "drift": abs(drift), "droop": droop}


def droop_figures(corner, output, copies):
    found = dict(zip(droop_names(copies), ngspice.printed(output, droop_names(copies))))
    result = {}
    for copy in copies:
        for rail in ("vdd", "vss"):
            held, settled, end = (found[f"{name}_{copy}_{rail}"] for name in ("held", "settled", "end"))
            result[copy, rail] = droop_parts(held, settled, end, corner.vdd / 2, corner.lsb)
    return result


def resistance_deck(corner, body, data):
    """On-resistance with top held 1 mV below vin, vin swept in 5 mV steps, written to data."""
    body = body + ["bforce forced 0 v = v(vin) - 0.001", "vammeter forced top 0"]
    control = [f"dc vvin 0 {corner.vdd} 0.005", f"wrdata {data} v(vin) i(vammeter)"]
    return deck("switch study: on-resistance across the input range", corner, body + gate_sources(corner, 1.0),
                control)


def resistance_peak(path):
    """Peak on-resistance in ohm and the input in V where it occurs, from the deck's data file."""
    try:
        with warnings.catch_warnings():
            warnings.simplefilter("error")
            data = numpy.loadtxt(path, ndmin=2)
    except (OSError, ValueError, UserWarning) as error:
        raise StudyError(f"no on-resistance data in {path}: {error}") from None
    if data.shape[0] < 10 or data.shape[1] < 2 or not numpy.all(numpy.isfinite(data)):
        raise StudyError(f"{path} holds no usable sweep")
    vin, current = data[:, 0], numpy.abs(data[:, -1])
    if numpy.any(current <= 0):
        raise StudyError(f"{path} holds an input at which the switch passed no current")
    resistance = 0.001 / current
    index = int(resistance.argmax())
    return float(resistance[index]), float(vin[index])


def worst(figures):
    """Key and value of the largest figure; the first of equal ones."""
    if not figures:
        raise StudyError("no figure to pick the worst of")
    key = None
    for candidate, value in figures.items():
        if not math.isfinite(value):
            raise StudyError(f"figure {candidate} is no number")
        if key is None or value > figures[key]:
            key = candidate
    return key, figures[key]


def least(figures):
    """Key and value of the smallest figure; the first of equal ones."""
    key, value = worst({candidate: -value for candidate, value in figures.items()})
    return key, -value


def meets(figure, limit):
    if not math.isfinite(figure):
        raise StudyError(f"figure {figure} is no number")
    return figure <= limit


def least_width(figure, low, high, target=TARGET_LSB, tolerance=0.01, tries=16, known=None):
    """Least width whose figure is within target, by bisection between a failing low and a passing high.

    Each trial is placed by the log of the figures at the bracket's ends, kept inside its middle 60 %,
    because the error falls nearly exponentially with width. known holds figures already run, by width.
    Returns the width and the trials as (width, figure) in the order run.
    """
    trials = []
    values = dict(known or {})

    def judge(width):
        if width not in values:
            values[width] = figure(width)
            trials.append((width, values[width]))
        return meets(values[width], target)

    for _ in range(tries):
        if judge(high):
            break
        low, high = high, high * 1.4
    else:
        raise StudyError(f"no width up to {high:.3g} meets {target} LSB")
    for _ in range(tries):
        if not judge(low):
            break
        high, low = low, low / 1.4
    else:
        raise StudyError(f"every width down to {low:.3g} meets {target} LSB")
    for _ in range(tries):
        if high - low <= tolerance * high:
            return high, trials
        at_low, at_high = values[low], values[high]
        share = 0.5
        if at_high > 0 and at_low > at_high:
            share = math.log(at_low / target) / math.log(at_low / at_high)
        middle = low + min(max(share, 0.2), 0.8) * (high - low)
        if judge(middle):
            high = middle
        else:
            low = middle
    raise StudyError(f"bisection between {low:.4g} and {high:.4g} did not close in {tries} trials")


def fitted_shares(fits, variants=FIT_SHARES, span=SHARE_RANGE, step=SHARE_STEP):
    """Dummy shares with the least worst pedestal, from a fit linear in each share.

    fits maps each corner and input to the (step, move) of every variant, in the order of variants: the
    base, one with the nfet dummy changed and one with the pfet dummy changed. Returns the shares and the
    predicted worst figure.
    """
    (base_n, base_p), (other_n, _), (_, other_p) = variants
    grid = numpy.round(numpy.arange(span[0], span[1] + step / 2, step), 6)
    share_n, share_p = numpy.meshgrid(grid, grid, indexing="ij")
    predicted = numpy.zeros_like(share_n)
    for key, parts in fits.items():
        if len(parts) != 3:
            raise StudyError(f"fit at {key} has {len(parts)} variants, not 3")
        total = numpy.zeros_like(share_n)
        for index in (0, 1):
            base, by_n, by_p = (part[index] for part in parts)
            value = (base + (by_n - base) * (share_n - base_n) / (other_n - base_n)
                     + (by_p - base) * (share_p - base_p) / (other_p - base_p))
            total += numpy.abs(value)
        predicted = numpy.maximum(predicted, total)
    if not fits or not numpy.all(numpy.isfinite(predicted)):
        raise StudyError("no usable pedestal fit")
    index = numpy.unravel_index(int(predicted.argmin()), predicted.shape)
    return (float(grid[index[0]]), float(grid[index[1]])), float(predicted[index])


def area_pick(points):
    """The point of least gate area among those that meet every row, or None."""
    meeting = {index: point["area_um2"] for index, point in enumerate(points) if point["meets"]}
    if not meeting:
        return None
    return least(meeting)[0]


class Study:
    def __init__(self, run_dir, couplings, workers):
        self.run_dir = Path(run_dir).resolve()
        self.couplings = [text.split("=", 1)[0] for text in couplings]
        self.coupling_sets = [coupling_set(text) for text in couplings]
        self.pool = ThreadPoolExecutor(max_workers=workers)
        self.corners = {name: corner_of(name) for name in ci_corners()}
        self.runs = 0
        self.seconds = 0.0

    def simulate(self, folder, name, text):
        folder = self.run_dir / folder
        folder.mkdir(parents=True, exist_ok=True)
        start = time.monotonic()
        output = ngspice.run(folder, name, text)
        self.runs += 1
        self.seconds += time.monotonic() - start
        return output, folder

    def sweep(self, tag, length, finger, width, inputs, count=None, shares=DRAWN_SHARES):
        corner = self.corners[TRACK_CORNER]
        coupling = coupling_at(self.coupling_sets[0], length)
        body = switch_lines("", length, finger, width, shares, coupling, corner.top_ff, count)
        name = f"track_{width:.3f}".replace(".", "p")
        output, _ = self.simulate(tag, name, tracking_deck(corner, body, inputs))
        return tracking_figures(corner, output, inputs)

    def size(self, length, finger):
        """Least width that tracks within the target over the whole range at the slow and cold crossing.

        The bisection runs on the inputs near the worst one of a full sweep, and every width it ends on
        is swept in full again, because the worst input moves a little with the width.
        """
        tag = point_tag(length, finger)
        width = 70.0
        full = self.sweep(tag, length, finger, width, TRACK_INPUTS)
        centre, figure = worst(full)
        trials = [(width, figure)]
        low, high = width / 1.4, width
        for _ in range(4):
            window = tuple(percent for percent in TRACK_INPUTS if abs(percent - centre) <= WINDOW)
            width, found = least_width(lambda width: worst(self.sweep(tag, length, finger, width, window))[1],
                                       low, high, known={width: figure})
            trials += found
            full = self.sweep(tag, length, finger, width, TRACK_INPUTS)
            centre, figure = worst(full)
            trials.append((width, figure))
            if meets(figure, TARGET_LSB):
                return width, full, trials
            low, high = width, width * 1.1
        raise StudyError(f"{tag}: the full sweep keeps missing {TARGET_LSB} LSB")

    def peak(self, tag, corner_name, length, finger, width, shares):
        corner = self.corners[corner_name]
        body = switch_lines("", length, finger, width, shares, coupling_at(self.coupling_sets[0], length),
                            corner.top_ff)
        data = f"ron_{corner_name}.txt"
        _, folder = self.simulate(tag, f"ron_{corner_name}", resistance_deck(corner, body, data))
        return resistance_peak(folder / data)

    def pedestal_fit(self, tag, corner_name, length, finger, width):
        corner = self.corners[corner_name]
        coupling = coupling_at(self.coupling_sets[0], length)
        bodies = {f"v{index}": switch_lines(f"v{index}", length, finger, width, shares, coupling, corner.top_ff)
                  for index, shares in enumerate(FIT_SHARES)}
        output, _ = self.simulate(tag, f"fit_{corner_name}", pedestal_deck(corner, bodies, PEDESTAL_INPUTS))
        return pedestal_figures(corner, output, list(bodies), PEDESTAL_INPUTS)

    def pedestal_at(self, tag, corner_name, length, finger, width, shares):
        corner = self.corners[corner_name]
        bodies = {f"c{index}": switch_lines(f"c{index}", length, finger, width, shares,
                                            coupling_at(values, length), corner.top_ff)
                  for index, values in enumerate(self.coupling_sets)}
        output, _ = self.simulate(tag, f"pedestal_{corner_name}", pedestal_deck(corner, bodies, PEDESTAL_INPUTS))
        return pedestal_figures(corner, output, list(bodies), PEDESTAL_INPUTS)

    def droop(self, tag, corner_name, length, finger, width, shares, count=None):
        corner = self.corners[corner_name]
        bodies = {f"c{index}": switch_lines(f"c{index}", length, finger, width, shares,
                                            coupling_at(values, length), corner.top_ff, count)
                  for index, values in enumerate(self.coupling_sets)}
        output, _ = self.simulate(tag, f"droop_{corner_name}", droop_deck(corner, bodies))
        return droop_figures(corner, output, list(bodies))

    def map(self, function, jobs):
        return list(self.pool.map(lambda job: function(*job), jobs))


def ci_corners(root=ROOT):
    """Corners of the limits and of signoff/cdac7.toml, in that order."""
    names = []
    for path in ("signoff/cdac7.limits.toml", "signoff/cdac7.toml"):
        names += [corner["name"] for corner in tomllib.loads((Path(root) / path).read_text()).get("corner", [])]
    if TRACK_CORNER not in names or not all(name in names for name in DROOP_CORNERS):
        raise StudyError("the corners of the study are not all corners of cdac7")
    return names


def point_tag(length, finger):
    return f"l{length:g}_f{finger:g}".replace(".", "p")


def sized_point(study, length, finger):
    tag = point_tag(length, finger)
    width, full, trials = study.size(length, finger)
    count, each = fingers(width, finger)
    percent, figure = worst(full)
    print(f"{tag}: {width:.2f} um in {count} x {each} um tracks to {figure:.3f} LSB at {percent} %", flush=True)
    return {"length_um": length, "finger_um": finger, "width_um": round(count * each, 3), "fingers": count,
            "finger_width_um": each, "tracking_lsb": figure, "tracking_input_percent": percent,
            "tracking_trials": [[round(width, 3), value] for width, value in trials]}


def pedestal_point(study, point):
    tag = point_tag(point["length_um"], point["finger_um"])
    geometry = (point["length_um"], point["finger_um"], point["width_um"])
    names = list(study.corners)
    fits = study.map(lambda name: study.pedestal_fit(tag, name, *geometry), [(name,) for name in names])
    table = {}
    drawn = {}
    for name, fit in zip(names, fits):
        for percent in PEDESTAL_INPUTS:
            table[name, percent] = [fit[f"v{index}", percent] for index in range(len(FIT_SHARES))]
            drawn[name, percent] = pedestal_figure(*fit["v0", percent])
    shares, predicted = fitted_shares(table)
    checks = study.map(lambda name: study.pedestal_at(tag, name, *geometry, shares), [(name,) for name in names])
    result = {"dummy_n": shares[0], "dummy_p": shares[1], "pedestal_predicted_lsb": predicted,
              "pedestal_drawn_shares_lsb": worst(drawn)[1], "pedestal": []}
    for index, coupling in enumerate(study.couplings):
        figures = {}
        steps = {}
        for name, check in zip(names, checks):
            for percent in PEDESTAL_INPUTS:
                step, move = check[f"c{index}", percent]
                figures[name, percent] = pedestal_figure(step, move)
                steps[name, percent] = abs(step)
        (corner, percent), figure = worst(figures)
        by_corner = {name: worst({percent: value for (where, percent), value in figures.items() if where == name})[1]
                     for name in names}
        result["pedestal"].append({"coupling": coupling, "lsb": figure, "corner": corner,
                                   "input_percent": percent, "step_lsb": worst(steps)[1], "by_corner": by_corner})
    print(f"{tag}: dummies {shares[0]:.2f} / {shares[1]:.2f}, pedestal {result['pedestal'][0]['lsb']:.3f} LSB "
          f"at {result['pedestal'][0]['corner']}", flush=True)
    return result


def droop_point(study, point):
    tag = point_tag(point["length_um"], point["finger_um"])
    shares = (point["dummy_n"], point["dummy_p"])
    found = study.map(lambda name: study.droop(tag, name, point["length_um"], point["finger_um"],
                                               point["width_um"], shares), [(name,) for name in DROOP_CORNERS])
    result = []
    for index, coupling in enumerate(study.couplings):
        parts = {}
        for name, figures in zip(DROOP_CORNERS, found):
            for rail in ("vdd", "vss"):
                parts[name, rail] = figures[f"c{index}", rail]
        entry = {"coupling": coupling,
                 "coupling_ff_per_um": coupling_at(study.coupling_sets[index], point["length_um"])}
        for part in ("feedthrough", "drift", "droop"):
            (corner, rail), value = worst({key: value[part] for key, value in parts.items()})
            entry[part] = {"lsb": value, "corner": corner, "rail": rail}
        entry["by_corner"] = {f"{corner} {rail}": value for (corner, rail), value in parts.items()}
        result.append(entry)
    return result


def judge(point, index):
    """Tracking, pedestal and hold droop of one point at one coupling against their limits."""
    return (meets(point["tracking_lsb"], TARGET_LSB) and meets(point["pedestal"][index]["lsb"], ROW_LSB)
            and meets(point["droop"][index]["droop"]["lsb"], ROW_LSB))


def table(points, couplings, top_pf):
    """The study's table, each figure that the coupling moves given at every coupling in turn."""
    names = " / ".join(couplings)
    lines = [f"| L (um) | Finger (um) | Width (um) | Width per pF (um) | Peak Ron input (% of vdd) | Tracking (LSB) | "
             f"Pedestal, {names} (LSB) | Dummies n / p | Drift (LSB) | Feedthrough, {names} (LSB) | "
             f"Hold droop, {names} (LSB) | Gate area (um2) | Meets |", "|" + " --- |" * 13]
    for point in points:
        drift = point["droop"][0]["drift"]
        pedestals = [entry["lsb"] for entry in point["pedestal"]]
        corners = {entry["corner"] for entry in point["pedestal"]}
        feedthroughs = [entry["feedthrough"]["lsb"] for entry in point["droop"]]
        droops = [entry["droop"]["lsb"] for entry in point["droop"]]
        marks = ", ".join(name for index, name in enumerate(couplings) if judge(point, index)) or "no"
        lines.append("| " + " | ".join([
            f"{point['length_um']:g}", f"{point['finger_um']:g}", f"{point['width_um']:.2f} in {point['fingers']}",
            f"{point['width_um'] / top_pf:.2f}", f"{100 * point['peak_input_v'] / point['peak_vdd']:.0f}",
            f"{point['tracking_lsb']:.3f} at {point['tracking_input_percent']} %",
            " / ".join(f"{value:.3f}" for value in pedestals) + " at " + ", ".join(sorted(corners)),
            f"{point['dummy_n']:.2f} / {point['dummy_p']:.2f}", f"{drift['lsb']:.3f} at {drift['corner']}",
            " / ".join(f"{value:.3f}" for value in feedthroughs),
            " / ".join(f"{value:.3f}" for value in droops) + f" at {point['droop'][0]['droop']['corner']}",
            f"{point['area_um2']:.1f}", marks]) + " |")
    return "\n".join(lines)


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--couplings", nargs="+", default=[COUPLING_FF_PER_UM],
                        help="vin-to-top wiring coupling in fF per um of switch, one value or length:value pairs; "
                             "the first is the drawn wiring's")
    parser.add_argument("--lengths", type=float, nargs="+", default=list(LENGTHS))
    parser.add_argument("--fingers", type=float, nargs="+", default=list(FINGERS))
    parser.add_argument("--run-dir", default=str(ROOT / "build" / "studies" / "switch"))
    parser.add_argument("--result", default=str(STUDY / "result.json"))
    parser.add_argument("--workers", type=int, default=2)
    arguments = parser.parse_args()

    start = time.monotonic()
    study = Study(arguments.run_dir, arguments.couplings, min(arguments.workers, 2))
    corner = study.corners[TRACK_CORNER]
    top_pf = corner.top_ff / 1000

    # the drawn switch at each length, against the trial copy of the block
    drawn = {}
    sweeps = study.map(lambda length: study.sweep("drawn_" + point_tag(length, DRAWN_FINGER), length, DRAWN_FINGER, DRAWN_WIDTH, TRACK_INPUTS),
                       [(length,) for length in LENGTHS])
    for length, full in zip(LENGTHS, sweeps):
        percent, figure = worst(full)
        drawn[f"{length:g}"] = {"tracking_lsb": figure, "input_percent": percent,
                                "by_input": {str(key): value for key, value in full.items()}}
        print(f"drawn {DRAWN_WIDTH} um, pfet {length} um: {figure:.4f} LSB at {percent} %", flush=True)

    # sizing, then pedestal, droop and peak at each point
    grid = [(length, finger) for length in arguments.lengths for finger in arguments.fingers]
    points = study.map(lambda length, finger: sized_point(study, length, finger), grid)
    for point in points:
        point.update(pedestal_point(study, point))
        point["droop"] = droop_point(study, point)
        tag = point_tag(point["length_um"], point["finger_um"])
        shares = (point["dummy_n"], point["dummy_p"])
        point["peak_ohm"], point["peak_input_v"] = study.peak(tag, TRACK_CORNER, point["length_um"],
                                                              point["finger_um"], point["width_um"], shares)
        point["peak_vdd"] = corner.vdd
        point["area_um2"] = gate_area(point["length_um"], point["width_um"], shares, point["fingers"])

    # the chosen point at the first coupling that any point meets
    chosen = None
    for index, coupling in enumerate(study.couplings):
        for point in points:
            point["meets"] = judge(point, index)
        pick = area_pick(points)
        if pick is not None:
            chosen = {"index": pick, "coupling": coupling}
            break
    for point in points:
        point["meets_at"] = [coupling for index, coupling in enumerate(study.couplings) if judge(point, index)]
        del point["meets"]

    halved = None
    peaks = {}
    if chosen is not None:
        point = points[chosen["index"]]
        tag = point_tag(point["length_um"], point["finger_um"]) + "_halved"
        shares = (point["dummy_n"], point["dummy_p"])
        full = study.sweep(tag, point["length_um"], point["finger_um"], point["width_um"] / 2, TRACK_INPUTS,
                           count=point["fingers"], shares=shares)
        percent, figure = worst(full)
        halved = {"width_um": point["width_um"] / 2, "fingers": point["fingers"], "tracking_lsb": figure,
                  "input_percent": percent, "fails_row": not meets(figure, ROW_LSB),
                  "by_input": {str(key): value for key, value in full.items()}}
        print(f"halved gate: {figure:.3f} LSB at {percent} %", flush=True)
        tag = point_tag(point["length_um"], point["finger_um"])
        found = study.map(lambda name: study.peak(tag, name, point["length_um"], point["finger_um"],
                                                  point["width_um"], shares), [(name,) for name in study.corners])
        peaks = {name: {"ohm": ohm, "input_v": vin, "input_percent": 100 * vin / study.corners[name].vdd}
                 for name, (ohm, vin) in zip(study.corners, found)}

    command = "taskset -c 2-7 build/venv/bin/python " + " ".join(
        [str(Path(sys.argv[0]).resolve().relative_to(ROOT))] + sys.argv[1:])
    result = {"written_by": command,
              "settings": {"top_ff": TOP_FF, "array_share": ARRAY_SHARE, "driver_tau_ns": DRIVER_TAU * 1e9,
                           "gate_edge_ps": EDGE * 1e12, "couplings": arguments.couplings,
                           "track_corner": TRACK_CORNER, "droop_corners": list(DROOP_CORNERS),
                           "pedestal_corners": list(study.corners), "target_lsb": TARGET_LSB, "row_lsb": ROW_LSB},
              "drawn": drawn, "points": points, "chosen": chosen, "halved": halved, "peaks": peaks,
              "ngspice_runs": study.runs, "ngspice_seconds": round(study.seconds),
              "wall_seconds": round(time.monotonic() - start)}
    Path(arguments.result).write_text(json.dumps(result, indent=1) + "\n")
    print(table(points, study.couplings, top_pf))
    print(f"{study.runs} ngspice runs, {study.seconds:.0f} s of ngspice time, "
          f"{time.monotonic() - start:.0f} s wall", flush=True)


if __name__ == "__main__":
    main()
