"""ngspice in batch mode for the benches that write their own decks."""

import re
import subprocess
from pathlib import Path

PRINTED = re.compile(r"^(\w+) = ([-+0-9.eE]+)\s*$", re.MULTILINE)


class SimulationError(RuntimeError):
    """A deck that did not run, or a figure that it did not print."""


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
    (folder / f"{name}.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise SimulationError(f"ngspice exited with {result.returncode} on {deck.name}")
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


def block_deck(title, header, netlist, vin, sample, bits):
    """Head of a deck that drives cdac7's ports, with vref on vdd: the pwl texts of vin, sample and each bit."""
    lines = [title, f".include {header}", f".include {netlist}",
             "xdut vin top sample d6 d5 d4 d3 d2 d1 d0 vref vdd vss cdac7",
             "vsupply vdd 0 {vdd}", "vreference vref 0 {vdd}", "vground vss 0 0",
             f"vvin vin 0 {vin}", f"vsample sample 0 {sample}"]
    return lines + [f"vd{bit} d{bit} 0 {text}" for bit, text in bits.items()]
