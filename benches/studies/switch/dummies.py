"""Pedestal of the extracted block against the dummies' shares of the switch.

Each trial is a copy of the project with the drawn point's dummy shares changed, built with
its schematic generator and `make gds`'s build, extracted with `signoff extract` and run with `signoff sim ... pedestal` at the
corners named. The figures go to benches/studies/switch/dummies.json with the command.
"""

import argparse
import json
import re
import shutil
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parents[3]
OUT = ROOT / "build" / "studies" / "dummies"
RESULT = Path(__file__).with_name("dummies.json")
FIGURE = re.compile(r"^(pedestal(?:_slow)?(?:_move)?_lsb(?:_at_\d+)?) = ([-+0-9.eE]+)\s*$", re.MULTILINE)


def run(command, cwd, timeout=1800, missed=False):
    result = subprocess.run(command, cwd=cwd, capture_output=True, text=True, timeout=timeout)
    # signoff sim exits 1 when a row misses, which is a figure here, not a failure
    if result.returncode != 0 and not (missed and result.returncode == 1 and "missed:" in result.stdout):
        raise RuntimeError(f"{' '.join(command)} failed in {cwd}: {result.stdout[-600:]} {result.stderr[-600:]}")
    return result.stdout


def trial(shares, corners, python):
    name = f"n{shares[0]:.2f}_p{shares[1]:.2f}"
    tree = OUT / name
    if tree.exists():
        shutil.rmtree(tree)
    shutil.copytree(ROOT, tree, ignore=shutil.ignore_patterns("build", ".git", "__pycache__"))
    sizing = tree / "cells" / "sizing.json"
    data = json.loads(sizing.read_text())
    data["drawn"]["dummy_shares"] = list(shares)
    sizing.write_text(json.dumps(data, indent=1, sort_keys=True) + "\n")
    env = ["env", f"PYTHONPATH={tree}"]
    run(env + [python, "cells/cdac7_strip_spice.py"], tree)
    run(env + [python, "-m", "shimtile.build", "--out", "build/gds"], tree)
    run(env + ["signoff", "extract", "signoff/cdac7.toml"], tree)
    found = {}
    for corner in corners:
        run(env + ["signoff", "sim", "signoff/cdac7.toml", "pedestal", "--corner", corner, "--out",
                   f"build/signoff/pedestal_{corner}"], tree, missed=True)
        logs = list((tree / "build" / "signoff" / f"pedestal_{corner}").rglob("run.log"))
        if len(logs) != 1:
            raise RuntimeError(f"{name} {corner}: {len(logs)} run logs")
        figures = {key: float(value) for key, value in FIGURE.findall(logs[0].read_text())}
        if "pedestal_lsb" not in figures:
            raise RuntimeError(f"{name} {corner}: no pedestal_lsb in {logs[0]}")
        found[corner] = figures
        print(name, corner, figures["pedestal_lsb"], flush=True)
    return name, {"shares": list(shares), "corners": found}


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--shares", nargs="+", required=True, help="n:p pairs, for example 0.35:0.44")
    parser.add_argument("--corners", nargs="+", default=["ff_1v98"])
    parser.add_argument("--jobs", type=int, default=2)
    parser.add_argument("--python", default=str(ROOT / "build" / "venv" / "bin" / "python"))
    args = parser.parse_args(argv)
    pairs = [tuple(float(x) for x in pair.split(":")) for pair in args.shares]
    OUT.mkdir(parents=True, exist_ok=True)
    with ThreadPoolExecutor(args.jobs) as pool:
        results = dict(pool.map(lambda shares: trial(shares, args.corners, args.python), pairs))
    previous = json.loads(RESULT.read_text()) if RESULT.exists() else {"trials": {}}
    previous["trials"].update(results)
    previous.setdefault("written_by", [])
    previous["written_by"].append(" ".join(["benches/studies/switch/dummies.py"] + sys.argv[1:]))
    RESULT.write_text(json.dumps(previous, indent=1, sort_keys=True) + "\n")
    return 0


if __name__ == "__main__":
    sys.exit(main())
