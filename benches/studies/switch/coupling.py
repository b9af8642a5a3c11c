import argparse
import os
import subprocess
import sys
from pathlib import Path

import klayout.db as db

STUDY = Path(__file__).resolve().parent
ROOT = STUDY.parents[2]
sys.path.insert(0, str(ROOT))

from shimtile import devices, tech  # noqa: E402
from shimtile.draw import new_layout  # noqa: E402

DEVICES = (("nfet_lvt", 0.15), ("pfet_lvt", 0.35), ("pfet_lvt", 0.5), ("pfet_lvt", 0.7), ("pfet_lvt", 1.0))
WIDTH = 80.72
COUNT = 8
PAD = 320
BAR = 300
PITCHES = (1.0, 2.0)


def layer(layout, name):
    return layout.layer(*tech.layer(name))


def move_drains_to_met2(mos, pitch):
    """Takes the drains off met1: li1 strips with met1 landing pads every pitch um, under met2 strips.

    The met2 strips join in a bar above the gates, so the drain plate no longer covers the sources.
    """
    cell, layout = mos.cell, mos.cell.layout()
    met1, met2, via, mcon = (layer(layout, name) for name in ("met1", "met2", "via", "mcon"))
    cuts = db.Region(cell.shapes(via))
    strips = [shape.box for shape in cell.shapes(met1).each()
              if shape.box.height() > 1000 and not cuts.interacting(db.Region(shape.box)).is_empty()]
    if len(strips) != (mos.nf + 1) // 2:
        raise ValueError(f"found {len(strips)} drain strips in {mos.nf} fingers")
    for index in (met1, via, mcon):
        doomed = [shape for shape in cell.shapes(index).each() if any(shape.box.inside(strip) for strip in strips)]
        for shape in doomed:
            cell.shapes(index).erase(shape)
    cell.shapes(met2).clear()

    top = max(strip.top for strip in strips)
    step = round(pitch * 1000)
    for strip in strips:
        centre = strip.center().x
        y = strip.bottom
        while y + PAD <= strip.top:
            cell.shapes(met1).insert(db.Box(strip.left, y, strip.right, y + PAD))
            cell.shapes(mcon).insert(db.Box(centre - 85, y + 75, centre + 85, y + PAD - 75))
            cell.shapes(via).insert(db.Box(centre - 75, y + 85, centre + 75, y + PAD - 85))
            y += step
        cell.shapes(met2).insert(db.Box(strip.left, strip.bottom, strip.right, top + BAR))
    cell.shapes(met2).insert(db.Box(min(strip.left for strip in strips), top,
                                    max(strip.right for strip in strips), top + BAR))
    return strips[0]


def row(folder, kind, length, pitch=None):
    """One device row of the switch, as the strip draws it or with its drains on met2; returns the GDS."""
    name = f"{kind}_l{length:g}" + (f"_pads{pitch:g}" if pitch else "")
    name = name.replace(".", "p")
    layout = new_layout()
    mos = devices.draw(layout, kind, WIDTH, length, COUNT, name=name, pins=False)
    drain = move_drains_to_met2(mos, pitch) if pitch else mos.drain_plate
    for net, metal, box in (("top", "met2", drain), ("vin", "met1", mos.source_bar), ("gate", "met1", mos.gate_bar)):
        centre = box.center()
        mos.drawing.label(metal, net, centre.x, centre.y)
    path = Path(folder) / f"{name}.gds"
    layout.write(str(path))
    return name, path


def extract(folder, name, path):
    """vin-to-top capacitance in fF of one row, from Magic's extraction with the kit's technology."""
    script = Path(folder) / f"{name}.tcl"
    netlist = Path(folder) / f"{name}.spice"
    script.write_text(f"gds read {path}\nload {name}\nselect top cell\nextract all\next2spice cthresh 0\n"
                      f"ext2spice -o {netlist}\nquit -noprompt\n")
    rc = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A" / "libs.tech" / "magic" / "sky130A.magicrc"
    result = subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile", str(rc), str(script)], cwd=folder,
                            capture_output=True, text=True, timeout=300)
    (Path(folder) / f"{name}.magic.log").write_text(result.stdout + result.stderr)
    if not netlist.is_file():
        raise RuntimeError(f"Magic wrote no netlist for {name}")
    return coupling_ff(netlist.read_text(), netlist)


def coupling_ff(text, where="the netlist"):
    """The one capacitor between top and vin of an extracted netlist, in fF."""
    found = [line.split() for line in text.splitlines() if line.startswith("C")]
    values = [parts[3] for parts in found if len(parts) >= 4 and set(parts[1:3]) == {"top", "vin"}]
    if len(values) != 1:
        raise RuntimeError(f"{where} holds {len(values)} capacitors between top and vin")
    value = values[0]
    scale = {"f": 1.0, "a": 1e-3, "p": 1e3}.get(value[-1:].lower())
    try:
        return float(value[:-1]) * scale if scale else float(value) * 1e15
    except ValueError:
        raise RuntimeError(f"{where} gives the capacitor between top and vin as {value!r}") from None


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--run-dir", default=str(ROOT / "build" / "studies" / "switch_coupling"))
    arguments = parser.parse_args()
    folder = Path(arguments.run_dir).resolve()
    folder.mkdir(parents=True, exist_ok=True)

    print("| Device | L (um) | Drawn (fF/um) | " + " | ".join(f"Drains on met2, pads every {pitch:g} um (fF/um)"
                                                         for pitch in PITCHES) + " |")
    print("| --- | --- | --- |" + " --- |" * len(PITCHES))
    for kind, length in DEVICES:
        cells = []
        for pitch in (None,) + PITCHES:
            name, path = row(folder, kind, length, pitch)
            cells.append(f"{extract(folder, name, path) / WIDTH:.3f}")
        print(f"| {kind} | {length:g} | " + " | ".join(cells) + " |", flush=True)


if __name__ == "__main__":
    main()
