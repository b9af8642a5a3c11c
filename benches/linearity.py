"""Bit charges and held charge of the extracted cdac7 and the converter's linearity, as signoff's bench linearity."""

import os
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from shimtile import model, ngspice  # noqa: E402

BITS = 7
STEPS = 128
# inputs of the held-charge table in percent of vdd; the plate's charge curve adds both rails
INPUTS = (2, 5, 10, 15, 20, 25, 30, 35, 40, 45, 50, 55, 60, 65, 70, 75, 80, 85, 90, 95, 98)
LEVELS = (0,) + INPUTS + (100,)
THRESHOLD = 50
SPAN = (45, 55)
TRAN_STEP = "10p"
TAIL_NS = 0.1
READ_NS = 0.1
DWELL_NS = 3.0
RAMP_NS = 0.2
DESCENT_NS = 5.0
BIT_NS = 5.0
SETTLE_NS = 4.5
TRACK_NS = 6.0
HOLD_NS = 3.0
EDGE_NS = 0.05
SAMPLE_EDGE_NS = 0.02
TRACK_LIMIT_LSB = 0.5
EDGE_CODES = (1, 2, 16, 32, 33, 48, 63, 64, 65, 80, 96, 97, 112, 126, 127)
EDGE_OFFSET_LSB = 0.5
WORD_NS = 7.0
EDGE_SEGMENT_NS = 12.0


def pwl(points):
    """A pwl source text from (ns, value) pairs, each value a parameter expression."""
    return "pwl(" + " ".join(f"{time:g}n {{{value}}}" for time, value in points) + ")"


def level(percent):
    return f"vdd * {percent / 100:g}"


def staircase(percents, dwell, ramp):
    """pwl points that dwell at each level in turn, and the time at which each dwell ends."""
    points, ends = [(0, level(percents[0]))], []
    for index, percent in enumerate(percents):
        start = dwell * index
        if index:
            points += [(start, level(percents[index - 1])), (start + ramp, level(percent))]
        ends.append(start + dwell)
    return points, ends


def charge_deck(header, netlist):
    """Top plate held by vhold: at the threshold while each bit steps once, then a staircase over LEVELS.

    The switch is open and vin follows vhold, so the open switch carries no
    leakage. Bits 0 to 5 rise in turn and the MSB falls last.
    """
    bits = {bit: [(0, "vdd" if bit == BITS - 1 else "0")] for bit in range(BITS)}
    windows = []
    for bit in range(BITS):
        step = BIT_NS * bit + 0.3
        rest, moved = ("vdd", "0") if bit == BITS - 1 else ("0", "vdd")
        bits[bit] += [(step, rest), (step + EDGE_NS, moved)]
        windows.append((step - 0.2, step + SETTLE_NS))

    # the plate leaves the threshold slowly, so that the drivers hold the bottom plates
    first = BIT_NS * BITS
    stairs, ends = staircase(LEVELS, DWELL_NS, RAMP_NS)
    hold = [(0, level(THRESHOLD)), (first, level(THRESHOLD))] + [(first + DESCENT_NS + time, value)
                                                                 for time, value in stairs]
    reads = [first + DESCENT_NS + end - READ_NS for end in ends]
    lines = ngspice.block_deck("linearity: charge of cdac7's top plate held by the testbench", header, netlist,
                               pwl(hold), "0", {bit: pwl(points) for bit, points in bits.items()}, level(THRESHOLD))
    lines += [f"vhold top 0 {pwl(hold)}", ".control", "set num_threads=1",
              f"tran {TRAN_STEP} {reads[-1] + TAIL_NS:g}n", "let supply = @vsupply[dc]",
              'echo "supply_v = $&supply"']
    # integ clips a window that runs past the transient without a word, so this find fails first
    lines.append(f"meas tran reach find v(top) at={reads[-1]:g}n")
    for bit, (begin, end) in enumerate(windows):
        lines += [f"meas tran bit{bit} integ i(vhold) from={begin:g}n to={end:g}n",
                  f'echo "bit_c_b{bit} = $&bit{bit}"']
    for index, percent in enumerate(LEVELS[1:], 1):
        lines += [f"meas tran plate{index} integ i(vhold) from={reads[0]:g}n to={reads[index]:g}n",
                  f'echo "plate_c_at_{percent} = $&plate{index}"']
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def held_deck(header, netlist):
    """At each of INPUTS the block tracks for TRACK_NS, the switch opens on a 20 ps edge, and the plate holds."""
    segment = TRACK_NS + HOLD_NS
    vin, _ = staircase(INPUTS, segment, RAMP_NS)
    sample, reads = [(0, "vdd")], []
    for index in range(len(INPUTS)):
        start = segment * index
        if index:
            sample += [(start, "0"), (start + SAMPLE_EDGE_NS, "vdd")]
        sample += [(start + TRACK_NS, "vdd"), (start + TRACK_NS + SAMPLE_EDGE_NS, "0")]
        reads.append((start + TRACK_NS - READ_NS, start + segment - READ_NS))
    bits = {bit: "{vdd}" if bit == BITS - 1 else "0" for bit in range(BITS)}
    lines = ngspice.block_deck("linearity: held top plate of cdac7 against the input", header, netlist,
                               pwl(vin), pwl(sample), bits, level(INPUTS[0]))
    lines += [".control", "set num_threads=1", f"tran {TRAN_STEP} {reads[-1][1] + TAIL_NS:g}n"]
    for (tracked, held), percent in zip(reads, INPUTS):
        lines += [f"meas tran tracked{percent} find v(top) at={tracked:g}n",
                  f"meas tran held{percent} find v(top) at={held:g}n",
                  f'echo "tracked_v_at_{percent} = $&tracked{percent}"',
                  f'echo "held_v_at_{percent} = $&held{percent}"']
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


@dataclass
class Measured:
    """What the two decks printed, in volts and coulombs."""

    supply: float
    plate: list
    bits: list
    tracked: list
    held: list

    @classmethod
    def parse(cls, charge_output, held_output):
        """Plate charge at each level against the first, charge of each bit from vss to vref, and the held plate."""
        names = ["supply_v"] + [f"plate_c_at_{p}" for p in LEVELS[1:]] + [f"bit_c_b{bit}" for bit in range(BITS)]
        values = ngspice.printed(charge_output, names)
        supply, plate, moved = values[0], values[1:len(LEVELS)], values[len(LEVELS):]
        # vhold's current leaves the plate, and the MSB's window is its fall
        plate = [0.0] + [-value for value in plate]
        bits = list(moved[:-1]) + [-moved[-1]]
        held = ngspice.printed(held_output, [f"{kind}_v_at_{p}" for p in INPUTS for kind in ("tracked", "held")])
        measured = cls(supply, plate, bits, held[0::2], held[1::2])
        measured.check()
        return measured

    def check(self):
        if not self.supply > 0:
            raise ngspice.SimulationError(f"supply of {self.supply} V")
        if any(b <= a for a, b in zip(self.plate, self.plate[1:])):
            raise ngspice.SimulationError("the top plate's charge does not rise with its voltage")
        for percent, tracked in zip(INPUTS, self.tracked):
            miss = (tracked - percent / 100 * self.supply) / self.lsb
            if abs(miss) > TRACK_LIMIT_LSB:
                raise ngspice.SimulationError(f"the top plate tracked {percent}% of vdd {miss:+.3g} LSB off")

    @property
    def lsb(self):
        return self.supply / STEPS

    def charge_at(self, volts):
        levels = [p / 100 * self.supply for p in LEVELS]
        if not levels[0] <= volts <= levels[-1]:
            raise ngspice.SimulationError(f"held plate at {volts:.6g} V, outside the rails")
        return float(numpy.interp(volts, levels, self.plate))

    def capacitance(self):
        """Top-plate capacitance at the threshold, over SPAN."""
        low, high = (self.charge_at(p / 100 * self.supply) for p in SPAN)
        return (high - low) / ((SPAN[1] - SPAN[0]) / 100 * self.supply)

    def weights(self):
        return [charge / (self.capacitance() * self.supply) for charge in self.bits]

    def pedestals(self):
        return [held - tracked for tracked, held in zip(self.tracked, self.held)]

    def table(self, pedestal=True, plate=True):
        """The held-charge table, with the pedestal and the plate's curve, or either one alone."""
        scale = self.capacitance() * self.supply
        threshold = self.charge_at(THRESHOLD / 100 * self.supply)
        charges = []
        for percent, step in zip(INPUTS, self.pedestals()):
            volts = percent / 100 * self.supply + (step if pedestal else 0.0)
            if plate:
                charges.append((self.charge_at(volts) - threshold) / scale)
            else:
                charges.append(volts / self.supply - 0.5)
        return model.HeldCharge([p / 100 for p in INPUTS], charges)


def write_weights(path, values):
    text = "# charge of each bit at the threshold over the plate's capacitance there and vref, bit 0 first\n"
    Path(path).write_text(text + "".join(f"{value:.9g}\n" for value in values))


def write_held(path, table):
    text = "# input in vref, held charge against the threshold's in plate capacitance times vref\n"
    Path(path).write_text(text + "".join(f"{x:.9g} {q:.9g}\n" for x, q in zip(table.inputs, table.charges)))


def figures(weights_path, held_path):
    """dnl_lsb, inl_lsb and msb_pass of the converter from a weight file and a held-charge table."""
    converter = model.Converter(model.read_gains(weights_path, bits=BITS))
    result = converter.linearity(model.read_held(held_path))
    return {"dnl_lsb": result.dnl_max, "inl_lsb": result.inl_max, "msb_pass": int(result.msb_pass)}


def details(measured):
    """Weights, held-charge table and the linearity of each part alone, as extra figures."""
    found = {f"weight_b{bit}": value for bit, value in enumerate(measured.weights())}
    found["top_capacitance_ff"] = measured.capacitance() * 1e15
    table = measured.table()
    for percent, step, charge_level in zip(INPUTS, measured.pedestals(), table.levels()):
        found[f"pedestal_lsb_at_{percent}"] = step / measured.lsb
        found[f"held_error_lsb_at_{percent}"] = (charge_level - percent / 100) * STEPS
    converter = model.Converter(measured.weights())
    alone = converter.linearity()
    found.update(dnl_weights_lsb=alone.dnl_max, inl_weights_lsb=alone.inl_max,
                 inl_pedestal_lsb=converter.linearity(measured.table(plate=False)).inl_max,
                 inl_plate_lsb=converter.linearity(measured.table(pedestal=False)).inl_max)
    return found


def edge_deck(header, netlist, predicted):
    """Two inputs about each predicted code edge: track, open, apply word 128 - code and let the plate settle."""
    offset = EDGE_OFFSET_LSB / STEPS
    inputs = [(code, predicted[code - 1] + sign * offset) for code in EDGE_CODES for sign in (-1, 1)]
    vin, sample, reads = [], [], []
    bits = {bit: [] for bit in range(BITS)}
    for index, (code, x) in enumerate(inputs):
        start, end = EDGE_SEGMENT_NS * index, EDGE_SEGMENT_NS * (index + 1) - READ_NS
        vin += [(start, f"vdd * {x:.9f}"), (end, f"vdd * {x:.9f}")]
        sample += [(start, "vdd"), (start + TRACK_NS, "vdd"), (start + TRACK_NS + SAMPLE_EDGE_NS, "0"),
                   (end, "0"), (end + SAMPLE_EDGE_NS, "vdd")]
        word = STEPS - code
        for bit in range(BITS):
            rest = "vdd" if bit == BITS - 1 else "0"
            tried = "vdd" if word >> bit & 1 else "0"
            bits[bit] += [(start, rest), (start + WORD_NS, rest), (start + WORD_NS + EDGE_NS, tried),
                          (end, tried), (end + EDGE_NS, rest)]
        reads.append(end - READ_NS)
    lines = ngspice.block_deck("linearity: top plate of cdac7 at its code edges", header, netlist, pwl(vin),
                               pwl(sample), {bit: pwl(points) for bit, points in bits.items()}, vin[0][1])
    lines += [".control", "set num_threads=1", f"tran {TRAN_STEP} {reads[-1] + TAIL_NS:g}n",
              "let supply = @vsupply[dc]", 'echo "supply_v = $&supply"']
    for index, read in enumerate(reads):
        lines += [f"meas tran edge{index} find v(top) at={read:g}n", f'echo "edge_v_{index} = $&edge{index}"']
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n", inputs


def edges(output, inputs):
    """Each code edge in vref, where the settled plate crosses the threshold between its two inputs."""
    values = ngspice.printed(output, ["supply_v"] + [f"edge_v_{index}" for index in range(len(inputs))])
    tops = [value / values[0] for value in values[1:]]
    found = {}
    for index in range(0, len(inputs), 2):
        (code, low), (_, high) = inputs[index], inputs[index + 1]
        below, above = tops[index], tops[index + 1]
        if not above > below:
            raise ngspice.SimulationError(f"the plate does not rise with the input at code {code}")
        edge = low + (0.5 - below) * (high - low) / (above - below)
        if not 2 * low - high <= edge <= 2 * high - low:
            raise ngspice.SimulationError(f"code {code}'s edge lies {(edge - low) * STEPS:+.3g} LSB from its inputs")
        found[code] = edge
    return found


def edge_figures(measured_edges, predicted):
    """Shift of each simulated code edge from the model's, and the INL and DNL of both, against T1 and T127."""
    found = {f"edge_shift_lsb_at_{code}": (edge - predicted[code - 1]) * STEPS for code, edge in measured_edges.items()}
    for name, transitions in (("edge", measured_edges), ("model", {c: predicted[c - 1] for c in EDGE_CODES})):
        first, last = transitions[1], transitions[STEPS - 1]
        lsb = (last - first) / (STEPS - 2)
        for code in EDGE_CODES:
            found[f"{name}_inl_lsb_at_{code}"] = (transitions[code] - first) / lsb - (code - 1)
            if code + 1 in transitions:
                found[f"{name}_dnl_lsb_at_{code}"] = (transitions[code + 1] - transitions[code]) / lsb - 1
    return found


def main(arguments=()):
    if set(arguments) - {"edges"}:
        print("linearity: the one argument taken is edges", file=sys.stderr)
        return 2
    try:
        folder = Path(os.environ["SIGNOFF_DIR"])
        header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
    except KeyError as error:
        print(f"linearity: {error.args[0]} is not set; signoff runs this bench", file=sys.stderr)
        return 2
    try:
        charge_output = ngspice.run(folder, "linearity_charge", charge_deck(header, netlist), timeout=600)
        held_output = ngspice.run(folder, "linearity_held", held_deck(header, netlist), timeout=600)
        measured = Measured.parse(charge_output, held_output)
        write_weights(folder / "weights.txt", measured.weights())
        write_held(folder / "held.txt", measured.table())
        found = details(measured)
        found.update(figures(folder / "weights.txt", folder / "held.txt"))
        if "edges" in arguments:
            converter = model.Converter(measured.weights())
            predicted = measured.table().inputs_at(converter.transitions())
            text, inputs = edge_deck(header, netlist, predicted)
            found.update(edge_figures(edges(ngspice.run(folder, "linearity_edges", text, timeout=900), inputs),
                                      predicted))
    except (ngspice.SimulationError, model.ModelError) as error:
        print(f"linearity: {error}", file=sys.stderr)
        return 2
    for name, value in found.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
