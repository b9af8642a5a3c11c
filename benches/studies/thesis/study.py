"""Writes doc/thesis_study.md and doc/linearity_7bit.png from shimtile.model."""

import argparse
import statistics
from pathlib import Path

import numpy

from shimtile import kit, model

ROOT = Path(__file__).resolve().parents[3]
SAMPLES = 200
SIGMA = 0.05
PARASITIC = 0.2

# offset, max DNL, max INL with 20% parasitic; max DNL, max INL with mismatch
THESIS = {
    "standard": (13.3, 0.01, 0.01, 0.65, 0.45),
    "LSB split": (14.1, 0.20, 0.02, 0.69, 0.45),
    "linearly split two bits": (17.5, 0.89, 0.18, 2.23, 0.97),
    "binarily split two bits": (12.7, 0.52, 0.18, 0.66, 0.45),
}


def six_bit(name, parasitic=0.0, units=None):
    if name == "standard":
        return model.standard(6, top_parasitic=parasitic * 64, units=units)
    if name == "LSB split":
        # 31 units and the two series pairs' upper units reach the top plate
        return model.binary_split_lsb(6, split_parasitic=parasitic, top_parasitic=parasitic * 33, units=units)
    if name == "linearly split two bits":
        return model.linear_split_two(6, parasitic, units=units)
    return model.binary_split_two(6, parasitic, units=units)


def figures(array):
    return model.Converter(array.gains()).linearity()


def thesis_way(array, per_lsb=6):
    """DNL read off a ramp of 1 / per_lsb LSB steps, and INL against a best-fit line."""
    converter = model.Converter(array.gains())
    step = 1 / (1 << array.bits) / per_lsb
    inputs = [-0.25 + i * step for i in range(int(1.6 / step))]
    ramp = model.linearity(model.transitions_from_ramp(inputs, [converter.code(x) for x in inputs], array.bits))
    exact = converter.linearity()
    count = len(exact.transitions)
    xs = numpy.arange(count)
    slope, intercept = numpy.polyfit(xs, exact.transitions, 1)
    best = numpy.abs((numpy.array(exact.transitions) - (slope * xs + intercept)) / slope).max()
    return ramp.dnl_max, float(best)


def mismatch(builder, sigma, samples=SAMPLES):
    """Mean and worst over the samples of max |DNL|, max |INL| and the MSB pass."""
    dnl, inl, passes = [], [], []
    for seed in range(1, samples + 1):
        result = figures(model.mismatched(builder, sigma, seed))
        dnl.append(result.dnl_max)
        inl.append(result.inl_max)
        passes.append(result.msb_pass)
    return statistics.mean(dnl), max(dnl), statistics.mean(inl), max(inl), statistics.mean(passes)


def rows():
    table = []
    for name, thesis in THESIS.items():
        parasitic = figures(six_bit(name, PARASITIC))
        spread = mismatch(lambda units=None, name=name: six_bit(name, units=units), SIGMA)
        table.append((name, parasitic, spread, thesis))
    return table


def seven_bit_rows():
    mim = kit.mim("nom")
    table = []
    parasitic = figures(model.cdac7(split_parasitic=PARASITIC, top_parasitic=PARASITIC * 65))
    spread = mismatch(lambda units=None: model.cdac7(units=units), SIGMA)
    table.append(("cdac7, sigma 0.05", parasitic, spread))
    for size in (1.0, 2.0, 4.0):
        sigma = mim.sigma(size, size)
        spread = mismatch(lambda units=None: model.cdac7(units=units), sigma)
        table.append((f"cdac7, {size:g} um unit, sigma {sigma:.5f}", parasitic, spread))
    return table


def plot(path):
    import matplotlib
    matplotlib.use("Agg")
    from matplotlib import pyplot

    cases = [("ideal", model.cdac7()),
             ("20% on the top plate", model.cdac7(top_parasitic=PARASITIC * 64)),
             ("0.2 Cu on each split node", model.cdac7(split_parasitic=PARASITIC))]
    figure, (upper, lower) = pyplot.subplots(2, 1, figsize=(7, 5), sharex=True)
    for label, array in cases:
        result = figures(array)
        upper.plot(range(1, 127), result.dnl, label=label, linewidth=1)
        lower.plot(range(1, 128), result.inl, label=label, linewidth=1)
    upper.set_ylabel("DNL (LSB)")
    lower.set_ylabel("INL (LSB)")
    lower.set_xlabel("code")
    upper.legend(fontsize=8)
    upper.grid(alpha=0.3)
    lower.grid(alpha=0.3)
    figure.suptitle("cdac7 behavioural model")
    figure.tight_layout()
    figure.savefig(path, dpi=110)


def number(value, digits=2):
    return f"{value:.{digits}f}"


def document():
    lines = [
        "# Thesis study",
        "",
        "This file is written by benches/studies/thesis/study.py (`make study`). Edit the generator, not this file.",
        "",
        "The behavioural model (shimtile/model.py) repeats sections 3.4 and 3.5 of \"The implementation of a dual-mode DAC for an SAR ADC\" for the four 6-bit arrays of its table 3.2, and adds the 7-bit array of cdac7. The numbers are compared with the thesis and gate nothing.",
        "",
        "## Method",
        "",
        "Every array converts with the scheme of cdac7, which is the method of section 4.2.2 of the thesis and not the plain SAR of chapter 3. The MSB is high while the top plate tracks the input, the threshold is vref / 2, and the output code is 2^n - 1 minus the final word. Transitions are found exactly by bisection on the input. DNL is taken over codes 1 to 2^n - 2 with LSB = (T(2^n - 1) - T1) / (2^n - 2), and INL against the line through the first and last transitions. The offset is T1 against its ideal place at 1 LSB, in ideal LSB.",
        "",
        f"The parasitic case gives each capacitor {PARASITIC:.0%} of its value to vss at its upper plate. On the top plate that sums to {PARASITIC:.0%} of every capacitor that reaches it. The middle node of each series chain and the LSB node behind the bridge carry {PARASITIC:.0%} of the capacitors whose upper plate they are. The standard array has its 1 Cu termination, and the binarily split array has no termination, as in figure 3.15 of the thesis.",
        "",
        f"The mismatch case draws every unit capacitor as Cu (1 + sigma N(0, 1)) with sigma = {SIGMA}, with no parasitic, on {SAMPLES} samples with the fixed seeds 1 to {SAMPLES}. The table gives the mean over the samples of max |DNL| and max |INL|, and the worst sample in parentheses. The thesis shows one sample.",
        "",
        "## 6-bit arrays",
        "",
        "| Array | Offset (LSB) | Thesis | Max DNL (LSB) | Thesis | Max INL (LSB) | Thesis | Mismatch max DNL, mean (worst) | Thesis | Mismatch max INL, mean (worst) | Thesis |",
        "| --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- |",
    ]
    for name, parasitic, spread, thesis in rows():
        lines.append(
            f"| {name} | {number(parasitic.offset_lsb, 1)} | {thesis[0]} | {number(parasitic.dnl_max)} | {thesis[1]} "
            f"| {number(parasitic.inl_max)} | {thesis[2]} | {number(spread[0])} ({number(spread[1])}) | {thesis[3]} "
            f"| {number(spread[2])} ({number(spread[3])}) | {thesis[4]} |")
    lines += [
        "",
        "The thesis reads its figures from a ramp whose input step is one sixth of an LSB, and allows INL against either the end points or a best-fit line. Read the same way, the 20% parasitic case gives:",
        "",
        "| Array | Max DNL, ramp of 1/6 LSB (LSB) | Thesis | Max INL, best-fit line (LSB) | Thesis |",
        "| --- | --- | --- | --- | --- |",
    ]
    for name, thesis in THESIS.items():
        ramp_dnl, best_inl = thesis_way(six_bit(name, PARASITIC))
        lines.append(f"| {name} | {number(ramp_dnl)} | {thesis[1]} | {number(best_inl)} | {thesis[2]} |")
    lines += [
        "",
        "## 7-bit array of cdac7",
        "",
        "The array holds 32 to 1 Cu, a split LSB of two series units and a termination of two series units to vss. The parasitic case puts 20% of each unit on the top plate and 0.2 Cu on each split node. The MIM mismatch is the kit's, sw_mm_cmim / sqrt((w + dw)(l + dw)), read from the model files for square units of 1, 2 and 4 um.",
        "",
        "| Array | Offset (LSB) | Max DNL (LSB) | Max INL (LSB) | Mismatch max DNL, mean (worst) | Mismatch max INL, mean (worst) | MSB pass share |",
        "| --- | --- | --- | --- | --- | --- | --- |",
    ]
    for name, parasitic, spread in seven_bit_rows():
        lines.append(
            f"| {name} | {number(parasitic.offset_lsb, 1)} | {number(parasitic.dnl_max)} | {number(parasitic.inl_max)} "
            f"| {number(spread[0], 3)} ({number(spread[1], 3)}) | {number(spread[2], 3)} ({number(spread[3], 3)}) | {number(spread[4])} |")
    lines += [
        "",
        "![DNL and INL of the 7-bit array](linearity_7bit.png)",
        "",
        "## Against the thesis",
        "",
        DISCUSSION,
        "",
    ]
    return "\n".join(lines)


DISCUSSION = """The results agree in kind. A parasitic on the top plate alone gives an offset and a gain error and leaves the standard array linear. Every modified array loses linearity to the parasitics of its extra nodes, and the linear split loses the most.

The offsets differ by a factor of 2.4 to 2.7. The thesis converts with the plain SAR of chapter 3, where the input and the DAC reach the comparator with different weights. Under the scheme of cdac7 the top plate samples the input with the MSB high, so only the steps shrink, by alpha = Ctot / (Ctot + Cp). The offset is then (2^(n-1) - 1)(1 - alpha), which is 5.2 LSB for the standard 6-bit array, and a unit test checks it against charge conservation.

The exact DNL with parasitics lies under the thesis's figure for every modified array, and the exact INL above it. Read the thesis's way, the LSB split gives 0.21 LSB of DNL against 0.20, because the ramp's step adds up to about 0.17 LSB to each reading. Against a best-fit line the INL falls to about half of the end-point figure, and the binarily split array then reads 0.20 LSB against the thesis's 0.18. The linearly split array still differs most, with 0.66 against 0.89 LSB of DNL and 0.28 against 0.18 LSB of INL. The thesis does not say where the parasitics of its four-unit chains sit, and the reason is not known.

The thesis finds that mismatch matters only for the linear split. Here the binarily split array is as bad as the linear one, with a mean of about 0.75 LSB. Its MSB group holds 8 units for 32 LSB, so each unit's error counts four times as much as in the standard array. The thesis shows one sample, and its 2.23 LSB for the linear split lies inside the spread of the 200 samples here, whose worst is 2.78 LSB.

At the kit's MIM mismatch even the 1 um unit keeps the worst sample's DNL far under 0.5 LSB, so matching does not set the unit size of cdac7."""


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--doc", default=str(ROOT / "doc"))
    parser.add_argument("--no-plot", action="store_true")
    args = parser.parse_args(argv)
    folder = Path(args.doc)
    (folder / "thesis_study.md").write_text(document())
    if not args.no_plot:
        plot(folder / "linearity_7bit.png")


if __name__ == "__main__":
    main()
