"""Behavioural model of a charge-redistribution DAC in a SAR loop.

The array is a network of capacitors. Bottom plates are driven, and the top
plate and the middle nodes of series pairs float with their charge held. The
model reduces the network to one gain per bit, the step of the top plate in
units of vref when that bit's bottom plate moves from vss to vref. On a linear
plate this equals the charge that the bit moves with the top plate held at the
threshold, over the plate's capacitance there and vref, which is what the
linearity bench measures on the extracted netlist.

Conversion follows the sampling scheme of cdac7: the MSB is high while the
top plate tracks the input, the comparator threshold is vref / 2, a rejected
bit returns to vss, and the output code is 2^n - 1 minus the final word.
The held charge, when given, maps each code edge back to the input.
"""

import math
from dataclasses import dataclass, field
from pathlib import Path

import numpy

TOP = "top"
GROUND = "vss"


class ModelError(ValueError):
    """A weight list or array that the model cannot use."""


@dataclass
class Array:
    """Capacitors between named nodes, in units of Cu.

    Bottom plates are the nodes "b0" to "b{bits-1}"; vss is ground; every
    other node but top floats with zero charge.
    """

    bits: int
    capacitors: list = field(default_factory=list)
    unit_count: int = 0

    def add(self, first, second, value):
        if not (isinstance(value, (int, float)) and math.isfinite(value) and value >= 0):
            raise ModelError(f"capacitor {first}-{second} of {value!r} is not a capacitance")
        self.capacitors.append((first, second, float(value)))
        return self

    def matrix(self):
        """Nodes, their index and the capacitance matrix, so that charge = matrix @ voltage."""
        nodes = sorted({n for c in self.capacitors for n in c[:2]})
        index = {n: i for i, n in enumerate(nodes)}
        matrix = numpy.zeros((len(nodes), len(nodes)))
        for first, second, value in self.capacitors:
            i, j = index[first], index[second]
            matrix[i, i] += value
            matrix[j, j] += value
            matrix[i, j] -= value
            matrix[j, i] -= value
        return nodes, index, matrix

    def gains(self):
        """Top-plate step per bit, in units of vref, with the top plate floating."""
        nodes, index, matrix = self.matrix()
        drivers = [f"b{k}" for k in range(self.bits)]
        missing = [d for d in drivers if d not in nodes]
        if missing or TOP not in nodes:
            raise ModelError(f"the array has no {', '.join(missing or [TOP])}")
        floating = [TOP] + [n for n in nodes if n not in drivers and n not in (TOP, GROUND)]
        free = [index[n] for n in floating]
        inner = matrix[numpy.ix_(free, free)]
        if abs(numpy.linalg.det(inner)) < 1e-12:
            raise ModelError("a floating node has no capacitance to the rest of the array")
        gains = []
        for driver in drivers:
            column = matrix[free, index[driver]]
            gains.append(float(numpy.linalg.solve(inner, -column)[0]))
        return gains


def cdac7(split_parasitic=0.0, top_parasitic=0.0, units=None):
    """The 7-bit array: 32 to 1 Cu, a split LSB of two series units and its termination.

    split_parasitic is the capacitance of each series pair's middle node to
    vss, and top_parasitic that of the top plate, both in Cu. units, when
    given, holds one capacitance per unit in the order the array uses them,
    67 in all, for mismatch.
    """
    return binary_split_lsb(7, split_parasitic, top_parasitic, units)


def binary_split_lsb(bits, split_parasitic=0.0, top_parasitic=0.0, units=None):
    """An n-bit array whose LSB and termination are two series units each."""
    needed = 2 ** (bits - 1) - 1 + 4
    values = _units(units, needed)
    array = Array(bits, unit_count=needed)
    for k in range(1, bits):
        for _ in range(2 ** (k - 1)):
            array.add(f"b{k}", TOP, next(values))
    for bottom, middle in (("b0", "m0"), (GROUND, "mt")):
        array.add(bottom, middle, next(values))
        array.add(middle, TOP, next(values))
        array.add(middle, GROUND, split_parasitic)
    array.add(TOP, GROUND, top_parasitic)
    return array


def standard(bits, top_parasitic=0.0, units=None):
    """Binary array of 2^(n-1) to 1 Cu with a termination of 1 Cu to vss."""
    values = _units(units, 2 ** bits)
    array = Array(bits, unit_count=2 ** bits)
    for k in range(bits):
        for _ in range(2 ** k):
            array.add(f"b{k}", TOP, next(values))
    array.add(GROUND, TOP, next(values))
    array.add(TOP, GROUND, top_parasitic)
    return array


def linear_split_two(bits, parasitic=0.0, units=None):
    """Bit 1 as two series units, bit 0 and the termination as four each.

    Each capacitor carries parasitic times its value to vss at its upper node.
    """
    needed = 2 ** (bits - 2) - 1 + 2 + 4 + 4
    values = _units(units, needed)
    array = Array(bits, unit_count=needed)
    upper = float(_upper_bits(array, values, 2))
    for bottom, count, name in (("b1", 2, "s1"), ("b0", 4, "s0"), (GROUND, 4, "st")):
        node = bottom
        for step in range(count):
            following = TOP if step == count - 1 else f"{name}_{step}"
            value = next(values)
            array.add(node, following, value)
            if following != TOP:
                array.add(following, GROUND, parasitic * value)
            else:
                upper += value
            node = following
    array.add(TOP, GROUND, parasitic * upper)
    return array


def binary_split_two(bits, parasitic=0.0, units=None):
    """An MSB array of 2^(n-3) to 1 Cu and an LSB array of 2 and 1 Cu behind a 1 Cu bridge.

    Each capacitor carries parasitic times its value to vss at its upper node,
    and the bridge's own parasitic sits on the top plate.
    """
    needed = 2 ** (bits - 2) - 1 + 1 + 3
    values = _units(units, needed)
    array = Array(bits, unit_count=needed)
    upper = float(_upper_bits(array, values, 2))
    bridge = next(values)
    array.add("lsb", TOP, bridge)
    upper += bridge
    lower = 0.0
    for k in (1, 0):
        for _ in range(2 ** k):
            value = next(values)
            array.add(f"b{k}", "lsb", value)
            lower += value
    array.add(TOP, GROUND, parasitic * upper)
    array.add("lsb", GROUND, parasitic * lower)
    return array


def _upper_bits(array, values, first):
    """Bits from first up as groups of 2^(k - first) units to the top plate; returns their capacitance."""
    total = 0.0
    for k in range(first, array.bits):
        for _ in range(2 ** (k - first)):
            value = next(values)
            array.add(f"b{k}", TOP, value)
            total += value
    return total


def _units(units, needed):
    if units is None:
        return iter([1.0] * needed)
    units = list(units)
    if len(units) != needed:
        raise ModelError(f"{len(units)} unit values given where the array has {needed}")
    return iter(units)


def mismatched(builder, sigma, seed, *args, **kwargs):
    """The array that builder draws, with every unit off by a normal draw of sigma."""
    count = builder(*args, **kwargs).unit_count
    units = 1.0 + sigma * numpy.random.default_rng(seed).standard_normal(count)
    return builder(*args, units=units, **kwargs)


@dataclass
class Linearity:
    transitions: list
    dnl: list
    inl: list
    lsb: float

    @property
    def dnl_max(self):
        return max(abs(v) for v in self.dnl)

    @property
    def inl_max(self):
        return max(abs(v) for v in self.inl)

    def dnl_at(self, code):
        return self.dnl[code - 1]

    @property
    def msb_dnl(self):
        """The worse |DNL| of the two codes beside the MSB transition."""
        half = len(self.transitions) // 2 + 1
        return max(abs(self.dnl_at(half - 1)), abs(self.dnl_at(half)))

    @property
    def msb_pass(self):
        return 1 if self.msb_dnl <= 0.5 else 0

    @property
    def offset_lsb(self):
        """First transition against its ideal place at 1 LSB, in ideal LSB."""
        steps = len(self.transitions) + 1
        return self.transitions[0] * steps - 1

    @property
    def gain_error_lsb(self):
        steps = len(self.transitions) + 1
        return (self.transitions[-1] - self.transitions[0]) * steps - (steps - 2)


class Converter:
    """SAR loop over a list of top-plate gains, bit 0 first, in units of vref."""

    def __init__(self, gains):
        gains = list(gains)
        if len(gains) < 2:
            raise ModelError("a converter needs at least two bits")
        for gain in gains:
            if isinstance(gain, bool) or not isinstance(gain, (int, float)) or not math.isfinite(gain) or gain <= 0:
                raise ModelError(f"gain {gain!r} is not a positive number")
        self.gains = gains
        self.bits = len(gains)

    def sampled(self):
        """The word while the top plate tracks: the MSB alone."""
        return [0] * (self.bits - 1) + [1]

    def trials(self, x):
        """Each bit's trial, MSB first: the word with the bit set and the word after its decision."""
        sampled = self.sampled()
        word = list(sampled)
        for k in range(self.bits - 1, -1, -1):
            word[k] = 1
            tried = list(word)
            top = x + sum(g * (w - s) for g, w, s in zip(self.gains, word, sampled))
            if top > 0.5:
                word[k] = 0
            yield tried, list(word)

    def word(self, x):
        """Final code word for an input of x vref."""
        for _, word in self.trials(x):
            pass
        return sum(w << k for k, w in enumerate(word))

    def code(self, x):
        return (1 << self.bits) - 1 - self.word(x)

    def transitions(self, low=-2.0, high=3.0, steps=64):
        """T1 to T(2^n - 1): the least input, in vref, that gives each code or more."""
        top_code = (1 << self.bits) - 1
        if self.code(low) != 0 or self.code(high) != top_code:
            raise ModelError("the input range does not span every code")
        found = []
        for target in range(1, top_code + 1):
            below, above = low, high
            for _ in range(steps):
                middle = 0.5 * (below + above)
                if self.code(middle) >= target:
                    above = middle
                else:
                    below = middle
            found.append(above)
        return found

    def linearity(self, held=None):
        """DNL and INL from the weights alone, or against the input through a HeldCharge."""
        transitions = self.transitions()
        if held is not None:
            transitions = held.inputs_at(transitions)
        return linearity(transitions)


@dataclass
class HeldCharge:
    """Charge that the top plate holds after sampling, against the input.

    inputs are in units of vref and must rise. charges are the held charge
    less the charge at the threshold, with the bit word of the sampling
    phase, in units of the plate's capacitance at the threshold times vref.
    A linear plate without pedestal gives input - 0.5.
    """

    inputs: list
    charges: list

    def __post_init__(self):
        self.inputs, self.charges = list(self.inputs), list(self.charges)
        if len(self.inputs) != len(self.charges):
            raise ModelError("a held-charge table needs one charge for each input")
        if len(self.inputs) < 2:
            raise ModelError("a held-charge table needs at least two inputs")
        for value in self.inputs + self.charges:
            if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
                raise ModelError(f"{value!r} in the held-charge table is not a number")
        if any(b <= a for a, b in zip(self.inputs, self.inputs[1:])):
            raise ModelError("the inputs of the held-charge table do not rise")
        if any(b <= a for a, b in zip(self.charges, self.charges[1:])):
            raise ModelError("the held charge does not rise with the input")

    def levels(self):
        """The held charge as the input level that the SAR loop compares, in vref."""
        return [0.5 + charge for charge in self.charges]

    def inputs_at(self, levels):
        """Inputs whose held charge equals each level, linear between the rows of the table."""
        table = self.levels()
        outside = [level for level in levels if not table[0] <= level <= table[-1]]
        if outside:
            raise ModelError(f"the held-charge table spans {table[0]:.6g} to {table[-1]:.6g} vref, "
                             f"not the code edge at {outside[0]:.6g}")
        return [float(value) for value in numpy.interp(levels, table, self.inputs)]


def linearity(transitions):
    """DNL over codes 1 to 2^n - 2 and INL over all transitions, against T1 and the last."""
    transitions = [float(t) for t in transitions]
    if len(transitions) < 3:
        raise ModelError("fewer than three transitions")
    if any(not math.isfinite(t) for t in transitions):
        raise ModelError("a transition is not a number")
    if any(b < a for a, b in zip(transitions, transitions[1:])):
        raise ModelError("transitions are not in order")
    count = len(transitions)
    lsb = (transitions[-1] - transitions[0]) / (count - 1)
    if lsb <= 0:
        raise ModelError("the transitions span no range")
    dnl = [(b - a) / lsb - 1 for a, b in zip(transitions, transitions[1:])]
    inl = [(t - transitions[0]) / lsb - i for i, t in enumerate(transitions)]
    return Linearity(transitions, dnl, inl, lsb)


def transitions_from_ramp(inputs, codes, bits):
    """Transitions read off a rising ramp as the first input at each code or above."""
    inputs, codes = list(inputs), list(codes)
    if len(inputs) != len(codes) or not inputs:
        raise ModelError("a ramp needs as many codes as inputs")
    if any(b <= a for a, b in zip(inputs, inputs[1:])):
        raise ModelError("the ramp does not rise")
    top_code = (1 << bits) - 1
    if codes[0] != 0 or codes[-1] != top_code:
        raise ModelError("the ramp must start in code 0 and end in the last code")
    found = []
    for target in range(1, top_code + 1):
        index = next(i for i, c in enumerate(codes) if c >= target)
        found.append(0.5 * (inputs[index - 1] + inputs[index]))
    return found


def read_gains(path, bits=None):
    """A weight file: one gain per line, bit 0 first, '#' starts a comment; exactly bits of them when given."""
    path = Path(path)
    if not path.is_file():
        raise ModelError(f"weight file {path} is missing")
    gains = []
    for number, line in enumerate(path.read_text().splitlines(), 1):
        text = line.split("#", 1)[0].strip()
        if not text:
            continue
        try:
            gains.append(float(text))
        except ValueError:
            raise ModelError(f"{path}:{number}: {line!r} is not a number") from None
    if not gains:
        raise ModelError(f"weight file {path} holds no gain")
    if bits is not None and len(gains) != bits:
        raise ModelError(f"weight file {path} holds {len(gains)} gains, not {bits}")
    Converter(gains)
    return gains


def read_held(path):
    """A held-charge table: an input and a charge on each line, as HeldCharge takes them; '#' starts a comment."""
    path = Path(path)
    if not path.is_file():
        raise ModelError(f"held-charge table {path} is missing")
    inputs, charges = [], []
    for number, line in enumerate(path.read_text().splitlines(), 1):
        fields = line.split("#", 1)[0].split()
        if not fields:
            continue
        problem = ModelError(f"{path}:{number}: {line!r} is not an input and a charge")
        if len(fields) != 2:
            raise problem
        try:
            inputs.append(float(fields[0]))
            charges.append(float(fields[1]))
        except ValueError:
            raise problem from None
    return HeldCharge(inputs, charges)
