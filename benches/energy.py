"""Energy that cdac7 draws from vref over one conversion, against the hand count, as signoff's bench energy."""

import json
import os
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from shimtile import kit, model, ngspice, sizing  # noqa: E402

BITS = 7
INPUTS = [(index + 0.5) / 8 for index in range(8)]
TRACK_NS = 10.0
STEP_NS = 5.0
EDGE_NS = 0.05
# a conversion before each measured cycle leaves the plates at the final word for the same input
SEGMENT_NS = 2 * TRACK_NS + (BITS + 1) * STEP_NS + TRACK_NS
PASSIVES = {"typ": "nom", "high": "high", "low": "low"}
def schedule(x, converter):
    """Words of one segment as (start ns, word, sample): the conversion before, then the measured cycle."""
    sampled = converter.sampled()
    final = [word for _, word in converter.trials(x)][-1]
    events = [(0.0, sampled, 1), (TRACK_NS, sampled, 0), (TRACK_NS + 0.5, final, 0)]
    start = 2 * TRACK_NS
    events.append((start, sampled, 1))
    for step, (tried, _) in enumerate(converter.trials(x)):
        events.append((start + TRACK_NS + STEP_NS * step, tried, 0))
    events.append((start + TRACK_NS + STEP_NS * BITS, final, 0))
    return start, start + TRACK_NS + STEP_NS * (BITS + 1), events


def pwl(points):
    text = []
    previous = None
    for time, value in points:
        if previous is not None and value != previous:
            text.append(f"{time:g}n {{{previous}}}")
            text.append(f"{time + EDGE_NS:g}n {{{value}}}")
        elif previous is None:
            text.append(f"{time:g}n {{{value}}}")
        previous = value
    return "pwl(" + " ".join(text) + ")"


def deck(header, netlist, inputs=INPUTS):
    converter = model.Converter(model.cdac7().gains())
    vin, sample, bits, windows = [], [], {bit: [] for bit in range(BITS)}, []
    for index, x in enumerate(inputs):
        offset = SEGMENT_NS * index
        begin, end, events = schedule(x, converter)
        windows.append((offset + begin - 0.02, offset + end - 0.02))
        vin.append((offset, f"vdd * {x:g}"))
        for time, word, tracking in events:
            sample.append((offset + time, "vdd" if tracking else "0"))
            for bit in range(BITS):
                bits[bit].append((offset + time, "vdd" if word[bit] else "0"))
    lines = ngspice.block_deck("energy: charge that cdac7 draws from vref over one conversion", header, netlist,
                               pwl(vin), pwl(sample), {bit: pwl(points) for bit, points in bits.items()},
                               vin[0][1])
    lines += [".control", "set num_threads=1", f"tran 10p {SEGMENT_NS * len(inputs)}n"]
    for index, (begin, end) in enumerate(windows):
        lines += [f"meas tran charge{index} integ i(vreference) from={begin:g}n to={end:g}n",
                  f"let energy = -charge{index} * @vreference[dc] * 1e12",
                  f'echo "energy_pj_{index} = $&energy"']
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def energies(output, count):
    return ngspice.printed(output, [f"energy_pj_{index}" for index in range(count)])


def hand(side, passives, vref, inputs=INPUTS):
    """vref times the charge into the plates on vref, step by step, from the drawn units, in pJ."""
    cu = kit.mim(passives).capacitance(side, side)
    counts = [sizing.hand_energy(model.cdac7(), x) for x in inputs]
    return sum(counts) / len(counts) * cu * vref ** 2 * 1e12


def main():
    try:
        folder = Path(os.environ["SIGNOFF_DIR"])
        header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
        vref = float(os.environ["SIGNOFF_VDD"])
        passives = PASSIVES[os.environ.get("SIGNOFF_CAP", "typ")]
    except (KeyError, ValueError) as error:
        print(f"energy: {error} is not set as signoff sets it", file=sys.stderr)
        return 2
    side = json.loads((ROOT / "cells" / "sizing.json").read_text())["drawn"]["side_um"]
    try:
        values = energies(ngspice.run(folder, "energy", deck(header, netlist)), len(INPUTS))
    except ngspice.SimulationError as error:
        print(f"energy: {error}", file=sys.stderr)
        return 2
    for x, value in zip(INPUTS, values):
        print(f"energy_pj_at_{round(x * 1000)} = {value:.6g}")
    print(f"energy_pj = {sum(values) / len(values):.6g}")
    print(f"hand_pj = {hand(side, passives, vref):.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
