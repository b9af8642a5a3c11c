import json
import re
import shutil
import subprocess
import sys

import pytest

from conftest import ROOT

CASE = ROOT / "tests" / "cases" / "quarter_drivers.json"
LIMIT = 0.5


def tracked_files():
    result = subprocess.run(["git", "ls-files"], cwd=ROOT, capture_output=True, text=True, check=True)
    return result.stdout.split()


@pytest.fixture(scope="module")
def quarter(tmp_path_factory):
    """The settling bench at ss_1v62 on a copy of the block whose drivers are a quarter of their width."""
    copy = tmp_path_factory.mktemp("quarter")
    for name in tracked_files():
        target = copy / name
        target.parent.mkdir(parents=True, exist_ok=True)
        shutil.copy2(ROOT / name, target)
    sizing = json.loads((copy / "cells" / "sizing.json").read_text())
    sizing["drawn"].update(json.loads(CASE.read_text()))
    (copy / "cells" / "sizing.json").write_text(json.dumps(sizing))
    steps = [[sys.executable, "cells/cdac7_strip_spice.py"],
             [sys.executable, "-m", "shimtile.build", "--out", "build/gds", "cdac7", "cdac7_strip", "carray7_cdac7"],
             ["signoff", "sim", "signoff/cdac7.toml", "settling", "--corner", "ss_1v62"]]
    for command in steps:
        result = subprocess.run(command, cwd=copy, capture_output=True, text=True, timeout=900)
        # signoff sim exits with 1 when the row is missed, which is the case's point
        allowed = (0, 1) if command[0] == "signoff" else (0,)
        assert result.returncode in allowed, result.stdout[-2000:] + result.stderr[-2000:]
    found = dict(re.findall(r"\b(settle_\w+_lsb)=([-+0-9.eE]+)", result.stdout))
    assert "settle_error_lsb" in found and "settle_63_64_lsb" in found, result.stdout[-2000:]
    return {name: float(value) for name, value in found.items()}


def test_quarter_drivers_fail_the_figure(quarter):
    assert quarter["settle_error_lsb"] > LIMIT


@pytest.mark.xfail(strict=True, reason="design review DR5 expects 63 to 64 to hide slow drivers, but the quartered "
                   "drivers, held at the least finger, are no longer equal in time constant, and 63 to 64 reads "
                   "3.25 LSB at ss_1v62")
def test_quarter_drivers_pass_63_to_64(quarter):
    assert quarter["settle_63_64_lsb"] <= LIMIT
