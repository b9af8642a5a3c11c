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
