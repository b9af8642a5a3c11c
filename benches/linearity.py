"""Bit weights of the extracted cdac7 and the linearity of the converter they make, as signoff's bench linearity."""

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from shimtile import model, ngspice  # noqa: E402

BITS = 7
SEGMENT_NS = 20.0
TRACK_NS = 10.0
STEP_NS = 13.0
SETTLE_NS = 4.5
RETURN_NS = 18.0
EDGE_NS = 0.05
def pwl(points):
    """A pwl source text from (ns, value) pairs, each value a parameter expression."""
    return "pwl(" + " ".join(f"{time:g}n {{{value}}}" for time, value in points) + ")"


def deck(header, netlist):
    """One segment for each bit: track, open the switch, step the bit, return it.

    The top plate is nonlinear through the switch's junctions, so each step is
    centred on half of vref, where the comparator decides: bits 0 to 5 rise from
    an input half their ideal weight below it, and the MSB, which is on vref
    while tracking, falls from an input a quarter of vref above it.
    """
    vin, sample = [], [(0, "vdd")]
    bits = {bit: [(0, "vdd" if bit == BITS - 1 else "0")] for bit in range(BITS)}
    for bit in range(BITS):
        start = SEGMENT_NS * bit
        level = f"vdd * {0.5 + 2 ** bit / 256:g}" if bit == BITS - 1 else f"vdd * {0.5 - 2 ** bit / 256:g}"
        vin += [(start, level), (start + SEGMENT_NS - EDGE_NS, level)]
        sample += [(start + TRACK_NS, "vdd"), (start + TRACK_NS + EDGE_NS, "0"),
                   (start + SEGMENT_NS - 1, "0"), (start + SEGMENT_NS - 1 + EDGE_NS, "vdd")]
        rest, moved = ("vdd", "0") if bit == BITS - 1 else ("0", "vdd")
        bits[bit] += [(start + STEP_NS, rest), (start + STEP_NS + EDGE_NS, moved),
                      (start + RETURN_NS, moved), (start + RETURN_NS + EDGE_NS, rest)]
    lines = ngspice.block_deck("linearity: bit weights of cdac7 with the top plate floating", header, netlist,
                               pwl(vin), pwl(sample), {bit: pwl(points) for bit, points in bits.items()},
                               vin[0][1])
    lines += [".control", "set num_threads=1", f"tran 10p {SEGMENT_NS * BITS}n"]
    for bit in range(BITS):
        start = SEGMENT_NS * bit
        lines += [f"meas tran before{bit} find v(top) at={start + STEP_NS - 0.1:g}n",
                  f"meas tran after{bit} find v(top) at={start + STEP_NS + SETTLE_NS:g}n",
                  f"let gain = abs(after{bit} - before{bit}) / @vreference[dc]",
                  f'echo "gain_b{bit} = $&gain"']
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def gains(output):
    """The seven gains that the deck printed, bit 0 first."""
    return ngspice.printed(output, [f"gain_b{bit}" for bit in range(BITS)])


def write_weights(path, values):
    text = "# top-plate gain of each bit in units of vref, bit 0 first\n"
    Path(path).write_text(text + "".join(f"{value:.9g}\n" for value in values))


def figures(path):
    """dnl_lsb, inl_lsb and msb_pass of the converter from a weight file."""
    result = model.Converter(model.read_gains(path, bits=BITS)).linearity()
    return {"dnl_lsb": result.dnl_max, "inl_lsb": result.inl_max, "msb_pass": int(result.msb_pass)}


def main():
    try:
        folder = Path(os.environ["SIGNOFF_DIR"])
        header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
    except KeyError as error:
        print(f"linearity: {error.args[0]} is not set; signoff runs this bench", file=sys.stderr)
        return 2
    try:
        values = gains(ngspice.run(folder, "linearity", deck(header, netlist), timeout=600))
        write_weights(folder / "weights.txt", values)
        found = figures(folder / "weights.txt")
    except (ngspice.SimulationError, model.ModelError) as error:
        print(f"linearity: {error}", file=sys.stderr)
        return 2
    for bit, value in enumerate(values):
        print(f"gain_b{bit} = {value:.9g}")
    for name, value in found.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
