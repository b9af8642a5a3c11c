"""The part, bench and fault rows of signoff/pending against what is built.

Each part of the architecture that is not built has a row, and a row whose
part now exists must go. A part is a file, a cell of the library, or a
[[bench]] or a [[fault]] of the signoff configuration.
"""

import sys
import tomllib
from pathlib import Path

PARTS = {
    "part:devices": ("file", "shimtile/devices.py"),
    "part:tgate": ("file", "shimtile/cells/tgate.py"),
    "part:bpdrv": ("file", "shimtile/cells/bpdrv.py"),
    "part:carray7": ("file", "shimtile/blocks/carray7.py"),
    "part:cdac7": ("file", "shimtile/blocks/cdac7.py"),
    "part:placer": ("file", "shimtile/place.py"),
    "part:router": ("file", "shimtile/route.py"),
    "part:sizing": ("file", "shimtile/sizing.py"),
    "part:model": ("file", "shimtile/model.py"),
    "part:layoutcheck": ("file", "shimtile/layoutcheck.py"),
    "part:tgate_lvt": ("cell", "tgate_lvt_w10"),
    "part:cdac7_strip": ("cell", "cdac7_strip"),
    "bench:linearity": ("bench", "linearity"),
    "bench:transitions": ("bench", "transitions"),
    "bench:settling": ("bench", "settling"),
    "bench:tracking": ("bench", "tracking"),
    "bench:pedestal": ("bench", "pedestal"),
    "bench:layout": ("bench", "layout"),
    "bench:energy": ("bench", "energy"),
    "bench:switch": ("bench", "switch"),
    "fault:dropped_msb_unit": ("fault", "dropped_msb_unit"),
    "fault:halved_gate": ("fault", "halved_gate"),
    "fault:swapped_units": ("fault", "swapped_units"),
    "fault:deleted_guard_ring": ("fault", "deleted_guard_ring"),
    "fault:bottom_top_short": ("fault", "bottom_top_short"),
    "fault:met2_spacing": ("fault", "met2_spacing"),
}


class PendingError(ValueError):
    pass


def read(path):
    """Rows of a pending file as {key: reason}."""
    path = Path(path)
    if not path.is_file():
        raise PendingError(f"{path} is missing")
    rows = {}
    for number, line in enumerate(path.read_text().splitlines(), 1):
        if not line.strip():
            continue
        fields = line.split(None, 1)
        if len(fields) < 2 or ":" not in fields[0]:
            raise PendingError(f"{path}:{number}: not a row of a key and a reason: {line!r}")
        key, reason = fields
        if key in rows:
            raise PendingError(f"{path}:{number}: {key} is listed twice")
        rows[key] = reason.strip()
    return rows


def built(root, config, kind, name):
    if kind == "file":
        return (Path(root) / name).is_file()
    if kind == "cell":
        return name in config.get("library", {}).get("cells", [])
    entries = config.get("bench" if kind == "bench" else "fault", [])
    return any(entry.get("name") == name for entry in entries)


def problems(root, rows, config):
    """Parts with no row, and rows whose part exists, as sentences."""
    found = []
    for key, (kind, name) in PARTS.items():
        present = built(root, config, kind, name)
        if present and key in rows:
            found.append(f"{key} is built, so its row must go")
        if not present and key not in rows:
            found.append(f"{key} is not built and has no row")
        # tool: is kept for faults of signoff itself, and a missing part is none
        if key in rows and rows[key].startswith("tool:"):
            found.append(f"{key} must say what is not built, not give a tool: reason")
    for key in rows:
        if key.split(":")[0] in ("part", "bench", "fault") and key not in PARTS:
            found.append(f"{key} names no part of the architecture")
    return found


def main(root="."):
    root = Path(root)
    config_path = root / "signoff" / "cdac7.toml"
    if not config_path.is_file():
        raise PendingError(f"{config_path} is missing")
    config = tomllib.loads(config_path.read_text())
    found = problems(root, read(root / "signoff" / "pending"), config)
    for line in found:
        print(line)
    return 1 if found else 0


if __name__ == "__main__":
    sys.exit(main(*sys.argv[1:]))
