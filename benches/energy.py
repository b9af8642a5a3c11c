"""Energy that cdac7 draws from vref over one conversion, against the hand count, as signoff's bench energy."""

import argparse
import json
import os
import re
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
TITLE = "energy: charge that cdac7 draws from vref over one conversion"

# signoff sets typ where a corner names no cap corner, and the header then holds the kit's nominal parameters
PASSIVES = {"typ": "nom", "high": "high", "low": "low"}
CAP_PARAMETERS = re.compile(r"^\.include\s+\S*parameters_cap_(\w+)\.spice\s*$", re.MULTILINE | re.IGNORECASE)

PLATES = [f"b{bit}" for bit in range(BITS)]
ARRAY = {model.TOP, "xarray_mid", "xarray_mid_t", *PLATES}
SUPPLIES = {model.GROUND, "vdd", "vref"}
RAILS = {"nfet": "vss", "pfet": "vref"}


class BenchError(RuntimeError):
    """An input of the bench that it cannot read."""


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


def conversions(inputs):
    """Sources of vin, sample and each bit, vin at time 0, and the measured window of each input in ns."""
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
    return pwl(vin), pwl(sample), {bit: pwl(points) for bit, points in bits.items()}, vin[0][1], windows


def deck(header, netlist, inputs=INPUTS, crowbar=False):
    """The deck; with crowbar, the netlist must carry the probes that probed() puts in the output stages."""
    vin, sample, bits, start, windows = conversions(inputs)
    lines = ngspice.block_deck(TITLE, header, netlist, vin, sample, bits, start)
    # a window past the end of the transient integrates to the end or reads 0, with no failed measure
    lines += [".control", "set num_threads=1", f"tran 10p {SEGMENT_NS * len(inputs)}n",
              "let stop = time[length(time) - 1] * 1e9", 'echo "stop_ns = $&stop"']
    if crowbar:
        # the lesser of the currents in an output stage's pfet and nfet is the part that flows through both
        for bit in range(BITS):
            up, down = f"i(v.xdut.vprobe_p{bit})", f"i(v.xdut.vprobe_n{bit})"
            lines.append(f"let through{bit} = ({up} + {down} - abs({up} - {down})) / 2")
        lines.append("let crowbar = " + " + ".join(f"(through{bit} + abs(through{bit})) / 2" for bit in range(BITS)))
    for index, (begin, end) in enumerate(windows):
        lines += [f"meas tran charge{index} integ i(vreference) from={begin:g}n to={end:g}n",
                  f"let energy{index} = -charge{index} * @vreference[dc] * 1e12",
                  f'echo "energy_pj_{index} = $&energy{index}"']
        if crowbar:
            lines += [f"meas tran shoot{index} integ crowbar from={begin:g}n to={end:g}n",
                      f"let crowbar{index} = shoot{index} * @vreference[dc] * 1e12",
                      f'echo "crowbar_pj_{index} = $&crowbar{index}"']
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def energies(output, inputs=INPUTS, name="energy_pj"):
    """The figure of each input, from a run whose transient covers every window; each must be above zero."""
    end = conversions(inputs)[-1][-1][1]
    stop = ngspice.printed(output, ["stop_ns"])[0]
    if stop < end:
        raise ngspice.SimulationError(f"the transient stopped at {stop:g} ns, before the last window ends at {end:g} ns")
    values = ngspice.printed(output, [f"{name}_{index}" for index in range(len(inputs))])
    if min(values) <= 0:
        raise ngspice.SimulationError(f"{name}_{values.index(min(values))} reads {min(values):g}, so that input drew nothing")
    return values


def counts(inputs=INPUTS):
    """Hand count of each input in Cu vref^2, in the order that the bench drives the words."""
    return [sizing.hand_energy(model.cdac7(), x, joined=True) for x in inputs]


def hand(side, passives, vref, inputs=INPUTS):
    """vref times the charge into the plates on vref, step by step, from the drawn units, in pJ."""
    return mean(counts(inputs)) * kit.mim(passives).capacitance(side, side) * vref ** 2 * 1e12


def passive_corner(environment, header):
    """The kit's passive corner of the run, from SIGNOFF_CAP and the cap parameters that the header includes."""
    value = environment.get("SIGNOFF_CAP")
    if value not in PASSIVES:
        raise BenchError(f"SIGNOFF_CAP is {value!r}, not one of {', '.join(PASSIVES)}")
    if not Path(header).is_file():
        raise BenchError(f"header {header} is missing")
    included = set(CAP_PARAMETERS.findall(Path(header).read_text()))
    if included != {PASSIVES[value]}:
        raise BenchError(f"SIGNOFF_CAP is {value}, but {header} includes the cap parameters "
                         f"{', '.join(sorted(included)) or 'of no corner'}")
    return PASSIVES[value]


# netlist of the block

def split(text, cell="cdac7"):
    """Text before the block's subcircuit body, the body's lines with continuations joined, and the text after."""
    match = re.search(rf"^\.subckt\s+{cell}\b[^\n]*\n(.*?)^(\.ends\b.*)", text, re.MULTILINE | re.DOTALL | re.IGNORECASE)
    if match is None:
        raise BenchError(f"the netlist holds no subcircuit {cell}")
    lines = []
    for line in match.group(1).splitlines():
        if line.startswith("+"):
            if not lines:
                raise BenchError(f"the subcircuit {cell} starts with a continuation line")
            lines[-1] += " " + line[1:].strip()
        elif line.strip() and not line.startswith("*"):
            lines.append(line.strip())
    return text[:match.start(1)], lines, match.group(2)


def element(line):
    """Kind, nodes and parameters of an element line: ('c', nodes, value) or ('x', nodes, model, parameters)."""
    tokens = line.split()
    name = tokens[0].lower()
    if name.startswith("c"):
        if len(tokens) < 4:
            raise BenchError(f"capacitor line {line!r} has no value")
        try:
            return "c", tokens[1:3], float(tokens[3])
        except ValueError:
            raise BenchError(f"capacitor line {line!r} has no number for its value") from None
    if name.startswith("x"):
        split_at = next((i for i, token in enumerate(tokens) if "=" in token), len(tokens))
        if split_at < 3:
            raise BenchError(f"instance line {line!r} names no subcircuit")
        parameters = dict(token.split("=", 1) for token in tokens[split_at:])
        return "x", tokens[1:split_at - 1], tokens[split_at - 1].lower(), parameters
    return name[0], tokens[1:], None


def capacitors(text, passives):
    """Every capacitor of the block as (first net, second net, farads, unit), unit true for a MIM unit."""
    mim = kit.mim(passives)
    found = []
    for line in split(text)[1]:
        parsed = element(line)
        if parsed[0] == "c":
            found.append((*parsed[1][:2], parsed[2], False))
        elif parsed[0] == "x" and "cap_mim" in parsed[2]:
            try:
                value = mim.capacitance(float(parsed[3]["w"]), float(parsed[3]["l"]))
            except (KeyError, ValueError):
                raise BenchError(f"MIM unit {line!r} has no w and l") from None
            found.append((*parsed[1][:2], value, True))
    return found


def share(first, second):
    """The part that a capacitor between two nets falls in; None where it stays with the drivers or off the array."""
    nodes = {first, second}
    plates = nodes & set(PLATES)
    if plates == nodes:
        return "plate_plate"
    if plates:
        other = (nodes - plates).pop()
        return "plate_supply" if other in SUPPLIES else "plate_top" if other in ARRAY else None
    return "top_other" if nodes & ARRAY else None


def probed(text):
    """The netlist with a zero-volt source in each output stage's rail, vprobe_p (vref) and vprobe_n (vss) of each bit."""
    before, lines, after = split(text)
    found = set()
    out = []
    for line in lines:
        parsed = element(line)
        kind = next((kind for kind in RAILS if parsed[0] == "x" and kind in parsed[2]), None)
        if kind and len(parsed[1]) == 4:
            tokens = line.split()
            drain, source = tokens[1], tokens[3]
            plate = drain if drain in PLATES else source
            rail = RAILS[kind]
            if plate in PLATES and {drain, source} == {plate, rail}:
                tokens[1 if drain == rail else 3] = f"probe_{kind[0]}{plate[1:]}"
                found.add(f"{kind[0]}{plate[1:]}")
                line = " ".join(tokens)
        out.append(line)
    missing = [f"{kind}{bit}" for bit in range(BITS) for kind in "pn" if f"{kind}{bit}" not in found]
    if missing:
        raise BenchError(f"the netlist has no output stage for {', '.join(missing)}")
    for bit in range(BITS):
        out += [f"vprobe_p{bit} vref probe_p{bit} 0", f"vprobe_n{bit} probe_n{bit} vss 0"]
    return before + "\n".join(out) + "\n" + after


def unloaded(text):
    """The netlist without the capacitors of the plates to the array and the supplies, so each driver drives its own nodes."""
    before, lines, after = split(text)
    kept = []
    for line in lines:
        parsed = element(line)
        capacitor = parsed[0] == "c" or parsed[0] == "x" and "cap_mim" in parsed[2]
        if not (capacitor and share(*parsed[1][:2]) in ("plate_plate", "plate_supply", "plate_top")):
            kept.append(line)
    if len(kept) == len(lines):
        raise BenchError("the netlist has no capacitor on a plate")
    return before + "\n".join(kept) + "\n" + after


def array_energy(found, cu, inputs=INPUTS):
    """Mean hand count in Cu vref^2 of an array of (first, second, farads) on the bench's words.

    Supplies and every net outside the array are taken as vss.
    """
    array = model.Array(BITS)
    for first, second, value in found:
        array.add(*(node if node in ARRAY else model.GROUND for node in (first, second)), value / cu)
    ideal = model.cdac7().gains()
    return mean([sizing.hand_energy(array, x, joined=True, gains=ideal) for x in inputs])


def rises(states):
    """Rising edges of each plate over a list of (word, tracking) states."""
    found = [0] * len(states[0][0])
    for (before, _), (after, _) in zip(states, states[1:]):
        for bit, (old, new) in enumerate(zip(before, after)):
            found[bit] += new > old
    return found


def mean(values):
    return sum(values) / len(values)


def parts(folder, header, netlist, passives, vref, side, inputs=INPUTS):
    """Figures in pJ of the energy, the hand count and each part of the difference between them.

    The array's parts are counted by hand on the netlist's capacitors, each added to the
    MIM units in turn, and the drivers' parts are measured on the block with a probe in
    each output stage's rails, with its plates' capacitors and again without them.
    """
    text = Path(netlist).read_text() if Path(netlist).is_file() else None
    if text is None:
        raise BenchError(f"netlist {netlist} is missing")
    cu = kit.mim(passives).capacitance(side, side)
    scale = cu * vref ** 2 * 1e12
    found = capacitors(text, passives)
    groups = ("plate_supply", "plate_top", "plate_plate", "top_other")
    wiring = {name: [(first, second, value) for first, second, value, mim_unit in found
                     if not mim_unit and share(first, second) == name] for name in groups}
    empty = [name for name in groups if not wiring[name]]
    if empty:
        raise BenchError(f"the netlist has no capacitor of the groups {', '.join(empty)}, so it is not the extracted block")
    figures = {"hand_pj": mean(counts(inputs)) * scale}

    supply = [0.0] * BITS
    for first, second, value in wiring["plate_supply"]:
        supply[int((first if first in PLATES else second)[1:])] += value / cu
    ideal = model.cdac7().gains()
    edges = [rises(sizing.cycle_states(ideal, x, joined=True)) for x in inputs]
    figures["plate_supply_pj"] = mean([sum(c * n for c, n in zip(supply, count)) for count in edges]) * scale

    chosen = [(first, second, value) for first, second, value, mim_unit in found if mim_unit and share(first, second)]
    before = array_energy(chosen, cu, inputs)
    for name in groups[1:]:
        chosen += wiring[name]
        after = array_energy(chosen, cu, inputs)
        figures[f"{name}_pj"] = (after - before) * scale
        before = after

    loaded_netlist, bare_netlist = Path(folder) / "probed.spice", Path(folder) / "unloaded.spice"
    loaded_netlist.write_text(probed(text))
    bare_netlist.write_text(probed(unloaded(text)))
    loaded = ngspice.run(folder, "energy_loaded", deck(header, loaded_netlist, inputs, crowbar=True))
    bare = ngspice.run(folder, "energy_unloaded", deck(header, bare_netlist, inputs, crowbar=True))
    figures["driver_own_pj"] = mean(energies(bare, inputs)) - mean(energies(bare, inputs, "crowbar_pj"))
    figures["crowbar_pj"] = mean(energies(loaded, inputs, "crowbar_pj"))
    energy = mean(energies(loaded, inputs))
    figures["rest_pj"] = energy - sum(figures.values())
    capacitance = {f"{name}_ff": sum(value for _, _, value in wiring[name]) * 1e15 for name in groups}
    return {"energy_pj": energy, **figures, **capacitance}


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("step", nargs="?", choices=("energy", "parts"), default="energy",
                        help="parts splits the difference between energy and hand count into its causes")
    args = parser.parse_args(argv)
    try:
        folder = Path(os.environ["SIGNOFF_DIR"])
        header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
        vref = float(os.environ["SIGNOFF_VDD"])
    except (KeyError, ValueError) as error:
        print(f"energy: {error} is not set as signoff sets it", file=sys.stderr)
        return 2
    try:
        passives = passive_corner(os.environ, header)
        side = json.loads((ROOT / "cells" / "sizing.json").read_text())["drawn"]["side_um"]
        if args.step == "parts":
            for name, value in parts(folder, header, netlist, passives, vref, side).items():
                print(f"{name} = {value:.6g}")
            return 0
        values = energies(ngspice.run(folder, "energy", deck(header, netlist)))
        figure = hand(side, passives, vref)
    except (BenchError, ngspice.SimulationError, kit.KitError, model.ModelError, OSError, KeyError, ValueError) as error:
        print(f"energy: {error}", file=sys.stderr)
        return 2
    for x, value in zip(INPUTS, values):
        print(f"energy_pj_at_{round(x * 1000)} = {value:.6g}")
    print(f"energy_pj = {mean(values):.6g}")
    print(f"hand_pj = {figure:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
