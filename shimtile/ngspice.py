"""ngspice in batch mode for the benches that write their own decks."""

import re
import subprocess
from pathlib import Path

PRINTED = re.compile(r"^(\w+) = ([-+0-9.eE]+)\s*$", re.MULTILINE)
# a measure that found nothing, any error, and the operating point given up for the transient's own
FAILED = [re.compile(pattern, re.MULTILINE) for pattern in
          (r"^\s*meas\w*\s.*\bfailed!?\s*$", r"^\s*Error\b.*$", r"^.*Transient op started.*$")]
MIDDLE = ("mid", "mid_t")


class SimulationError(RuntimeError):
    """A deck that did not run, or a figure that it did not print."""


def problems(output):
    """Lines of ngspice's output that void a run."""
    return [match.group(0).strip() for pattern in FAILED for match in pattern.finditer(output)]


def run(folder, name, text, timeout=900):
    """Writes folder/name.sp, runs it and keeps its output in folder/name.log; returns the output."""
    folder = Path(folder)
    deck = folder / f"{name}.sp"
    deck.write_text(text)
    try:
        result = subprocess.run(["ngspice", "-b", str(deck)], cwd=folder, capture_output=True, text=True,
                                timeout=timeout)
    except (OSError, subprocess.TimeoutExpired) as error:
        raise SimulationError(f"ngspice did not finish {deck.name}: {error}") from error
    output = result.stdout + result.stderr
    (folder / f"{name}.log").write_text(output)
    if result.returncode != 0:
        raise SimulationError(f"ngspice exited with {result.returncode} on {deck.name}")
    found = problems(output)
    if found:
        raise SimulationError(f"{deck.name}: {'; '.join(found[:3])}")
    return result.stdout


def printed(output, names):
    """The figures that a deck printed as 'name = value', in the order named; every one must be there."""
    found = dict(PRINTED.findall(output))
    missing = [name for name in names if name not in found]
    if missing:
        raise SimulationError(f"ngspice printed no {', '.join(missing)}")
    try:
        return [float(found[name]) for name in names]
    except ValueError as error:
        raise SimulationError(f"ngspice printed a figure that is no number: {error}") from None


def middle_nodes(netlist, cell="cdac7"):
    """Nets of the split LSB's and the termination's middle nodes in a netlist of the block.

    An extracted netlist names them xarray_mid and xarray_mid_t, a schematic xarray.mid and
    xarray.mid_t; a netlist with neither is an error, since the deck could not start them.
    """
    text = Path(netlist).read_text() if Path(netlist).is_file() else None
    if text is None:
        raise SimulationError(f"netlist {netlist} is missing")
    body = re.search(rf"^\.subckt\s+{cell}\b(.*?)^\.ends", text, re.MULTILINE | re.DOTALL | re.IGNORECASE)
    if body is None:
        raise SimulationError(f"{netlist} holds no subcircuit {cell}")
    nets = set(re.findall(r"[\w.]+", body.group(1)))
    schematic = re.search(r"^xarray\s", body.group(1), re.MULTILINE | re.IGNORECASE) is not None
    found = []
    for name in MIDDLE:
        if f"xarray_{name}" in nets:
            found.append(f"xarray_{name}")
        elif schematic:
            found.append(f"xarray.{name}")
        else:
            raise SimulationError(f"{netlist} has no middle node {name} in {cell}")
    return found


def middle_start(netlist, level):
    """.ic line that starts both middle nodes with no charge: half of the top plate with its bottom plate at vss."""
    return ".ic " + " ".join(f"v(xdut.{node})={{({level}) / 2}}" for node in middle_nodes(netlist))


def block_deck(title, header, netlist, vin, sample, bits, start):
    """Head of a deck that drives cdac7's ports, with vref on vdd: the pwl texts of vin, sample and each bit.

    start is vin at time 0, which the top plate tracks; the middle nodes are started from it.
    """
    lines = [title, f".include {header}", f".include {netlist}",
             "xdut vin top sample d6 d5 d4 d3 d2 d1 d0 vref vdd vss cdac7",
             "vsupply vdd 0 {vdd}", "vreference vref 0 {vdd}", "vground vss 0 0",
             f"vvin vin 0 {vin}", f"vsample sample 0 {sample}", middle_start(netlist, start)]
    return lines + [f"vd{bit} d{bit} 0 {text}" for bit, text in bits.items()]
