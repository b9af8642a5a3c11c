import argparse
import math
import os
import re
import subprocess
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy

STUDY = Path(__file__).resolve().parent
LIBRARY = "$PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice"
OLDER_LIBRARY = "$PDK_ROOT/sky130A/libs.tech/ngspice/sky130.lib.spice"
SPICEINIT = "set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\n"
TAU = 10e-9 / math.log(256)
ARRAY = 2e-12
RESULT = re.compile(r"^(\w+)\s*=\s*([-+0-9.eE]+)\s*$")


def job(name, deck, setup):
    return {"name": name, "deck": deck, "setup": setup}


def corner_setup(corner, temperature, parameters, gate=None, library=LIBRARY):
    lines = [f".lib {library} {corner}", f".temp {temperature}"]
    if gate:
        lines.append(f".include {STUDY / gate}")
    lines.append(".param " + " ".join(f"{key}={value}" for key, value in parameters.items()))
    return "\n".join(lines) + "\n"


def run_job(entry, run_dir):
    folder = run_dir / entry["name"]
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(SPICEINIT)
    (folder / "setup.spice").write_text(entry["setup"])
    environment = dict(os.environ, OMP_NUM_THREADS="1")
    start = time.monotonic()
    completed = subprocess.run(
        ["ngspice", "-b", str(STUDY / entry["deck"])],
        cwd=folder, env=environment, capture_output=True, text=True,
    )
    entry["seconds"] = time.monotonic() - start
    (folder / "log").write_text(completed.stdout + completed.stderr)
    entry["values"] = {}
    for line in completed.stdout.splitlines():
        match = RESULT.match(line.strip())
        if match:
            entry["values"][match.group(1)] = float(match.group(2))
    entry["folder"] = folder
    entry["ok"] = completed.returncode == 0
    return entry


def run_all(entries, run_dir, workers):
    with ThreadPoolExecutor(max_workers=workers) as pool:
        finished = list(pool.map(lambda entry: run_job(entry, run_dir), entries))
    failed = [str(entry["folder"]) for entry in finished if not entry["ok"]]
    if failed:
        sys.exit("ngspice failed in " + ", ".join(failed))
    return finished


def table(title, header, rows):
    print(f"\n{title}")
    print("| " + " | ".join(header) + " |")
    print("|" + "---|" * len(header))
    for row in rows:
        print("| " + " | ".join(str(cell) for cell in row) + " |")


def peaks(entry):
    data = numpy.loadtxt(entry["folder"] / "ron.txt")
    vin = data[:, 0]
    result = {}
    for column, variant in ((1, "rails"), (3, "input"), (5, "lvt")):
        resistance = data[:, column]
        index = int(resistance.argmax())
        result[variant] = (resistance[index], vin[index])
    return result


def case1(run_dir, workers):
    sweeps = [
        job("c1_ron_ss_0", "ron.spice", corner_setup("ss", 0, {"vdd": 1.62, "w": 10})),
        job("c1_ron_tt_27", "ron.spice", corner_setup("tt", 27, {"vdd": 1.62, "w": 10})),
        job("c1_ron_ss_0_ngspice", "ron.spice",
            corner_setup("ss", 0, {"vdd": 1.62, "w": 10}, library=OLDER_LIBRARY)),
        job("c1_ron_tt_27_ngspice", "ron.spice",
            corner_setup("tt", 27, {"vdd": 1.62, "w": 10}, library=OLDER_LIBRARY)),
    ]
    sweeps = run_all(sweeps, run_dir, workers)
    slow, typical, older_slow, older_typical = (peaks(entry) for entry in sweeps)

    limit = TAU / ARRAY
    labels = {
        "rails": "nfet_01v8 + pfet_01v8, l 0.15, bodies at rails",
        "input": "nfet_01v8 + pfet_01v8, l 0.15, bodies at input",
        "lvt": "nfet_01v8_lvt l 0.15 + pfet_01v8_lvt l 0.35, bodies at rails",
    }
    widths = {}
    rows = []
    for variant, label in labels.items():
        resistance, vin = slow[variant]
        widths[variant] = 10 * resistance / limit
        rows.append([label, "ss, 1.62 V, 0 C", f"{resistance / 1e3:.2f}", f"{vin:.3f}",
                     f"{widths[variant]:.1f}"])
    resistance, vin = typical["rails"]
    rows.append([labels["rails"], "tt, 1.62 V, 27 C", f"{resistance / 1e3:.2f}", f"{vin:.3f}",
                 f"{10 * resistance / limit:.1f}"])
    for corner, result in (("ss, 1.62 V, 0 C", older_slow), ("tt, 1.62 V, 27 C", older_typical)):
        for variant, label in labels.items():
            resistance, vin = result[variant]
            rows.append([label + ", libs.tech/ngspice", corner, f"{resistance / 1e3:.2f}",
                         f"{vin:.3f}", f"{10 * resistance / limit:.1f}"])
    table(f"case 1a/1b: peak on-resistance at w = 10 um, width for {limit:.0f} ohm",
          ["gate", "corner", "peak kohm", "at vin V", "width for tau um"], rows)

    points = [(0.9, 0.0), (0.9, 1.62), (0.2, 0.2), (0.9, 0.9), (1.4, 1.4)]
    transients = []
    sizes = [("rails", "gate_plain.spice", width) for width in (140, 170, 200)]
    sizes += [(variant, gate, math.ceil(widths[variant]))
              for variant, gate in (("rails", "gate_plain.spice"), ("lvt", "gate_lvt.spice"))]
    for variant, gate, width in sizes:
        for vin, vpre in points:
            parameters = {"vdd": 1.62, "w": width, "vin": vin, "vpre": vpre}
            transients.append(job(f"c1_tran_{variant}_{width}_{vin}_{vpre}", "track.spice",
                                  corner_setup("ss", 0, parameters, gate)))
    transients = run_all(transients, run_dir, workers)
    rows = []
    for entry in transients:
        values = entry["values"]
        parameters = dict(re.findall(r"(\w+)=([-0-9.]+)", entry["setup"].splitlines()[-1]))
        tracking = values.get("track_lsb", float("nan"))
        pedestal = values.get("pedestal_lsb", float("nan"))
        settled = parameters["vin"] == parameters["vpre"]
        rows.append([entry["name"].split("_")[2], parameters["w"], parameters["vin"], parameters["vpre"],
                     f"{abs(tracking):.3f}", f"{pedestal:+.3f}" if settled else "n/a"])
    table("case 1c: ss, 1.62 V, 0 C, ideal 2 pF and ideal drive",
          ["gate", "w um", "vin V", "top start V", "|top - vin| at 10 ns LSB", "pedestal LSB"], rows)
    return sweeps + transients


def case2(run_dir, workers):
    entries = [job(f"c2_track_{time_ns}ns", "bottom.spice", f".param ttrack={time_ns}n\n")
               for time_ns in (10, 100)]
    entries = run_all(entries, run_dir, workers)
    rows = []
    for entry, time_ns in zip(entries, (10, 100)):
        values = entry["values"]
        rows.append([time_ns, f"{values['track_lsb']:.3f}", f"{values['bottom_lsb']:.3f}",
                     f"{values['held_lsb']:.3f}"])
    table("case 2: ideal rs = rd = 500 ohm, c = 2 pF, 128 LSB step",
          ["tracking ns", "(vin - top) at open LSB", "bot at open LSB", "held (vin - top) LSB"], rows)
    return entries


def case3(run_dir, workers):
    corners = [("tt", 27), ("ss", 85), ("ff", 0), ("sf", 85), ("sf", 0), ("fs", 85), ("fs", 0)]
    inputs = (0.2, 0.9, 1.4)
    entries = []
    for corner, temperature in corners:
        for vdd in (1.62, 1.98):
            for vin in inputs:
                parameters = {"vdd": vdd, "w": 40, "vin": vin, "vpre": vin}
                entries.append(job(f"c3_{corner}_{temperature}_{vdd}_{vin}", "track.spice",
                                   corner_setup(corner, temperature, parameters, "gate_plain.spice")))
    entries = run_all(entries, run_dir, workers)
    rows = []
    for index in range(0, len(entries), len(inputs)):
        group = entries[index:index + len(inputs)]
        _, corner, temperature, vdd, _ = group[0]["name"].split("_")
        pedestals = [entry["values"].get("pedestal_lsb", float("nan")) for entry in group]
        rows.append([corner, temperature, vdd] + [f"{value:+.3f}" for value in pedestals])
    table("case 3: plain gate w = 40 um, bodies at rails, ideal 2 pF, pedestal in LSB of vdd/128",
          ["corner", "temp C", "vdd V", "vin 0.2", "vin 0.9", "vin 1.4"], rows)
    return entries


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--run-dir", default=str(STUDY.parents[2] / "build" / "studies" / "review2"))
    parser.add_argument("--workers", type=int, default=3)
    parser.add_argument("cases", nargs="*", default=["1", "2", "3"])
    arguments = parser.parse_args()

    if "PDK_ROOT" not in os.environ:
        sys.exit("PDK_ROOT is not set")
    workers = min(arguments.workers, 3)
    run_dir = Path(arguments.run_dir)
    run_dir.mkdir(parents=True, exist_ok=True)

    cases = {"1": case1, "2": case2, "3": case3}
    for case in arguments.cases:
        start = time.monotonic()
        entries = cases[case](run_dir, workers)
        total = sum(entry["seconds"] for entry in entries)
        print(f"\ncase {case}: {len(entries)} ngspice runs, {total:.0f} s of ngspice time, "
              f"{time.monotonic() - start:.0f} s wall")


if __name__ == "__main__":
    main()
