import re
import subprocess

import pytest

from conftest import ROOT

TABLE = ROOT / "doc" / "design_review.rst"
FINDINGS = 22
EDGE_DIFFERENCE_LSB = 0.1


def test_every_finding_has_a_row():
    rows = re.findall(r"^   \* - (DR\d+)$", TABLE.read_text(), re.MULTILINE)
    assert rows == [f"DR{number}" for number in range(1, FINDINGS + 1)]


def test_no_file_names_the_old_table():
    old = "design_review" + ".md"
    for path in ROOT.rglob("*"):
        if path.is_file() and path.suffix in (".md", ".rst", ".py", ".toml") and "build" not in path.parts:
            assert old not in path.read_text(errors="replace"), path


def edge_difference(corner):
    """edge_difference_lsb of the pedestal bench on the block at one corner."""
    command = ["signoff", "sim", "signoff/cdac7.toml", "pedestal", "--corner", corner,
               "--out", "build/signoff/review_ped"]
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True, timeout=900)
    # a run that fails or prints no figure must not count as the expected failure
    if result.returncode != 0:
        pytest.fail(f"{' '.join(command)} failed: {result.stdout[-400:]} {result.stderr[-400:]}")
    # signoff sim shortens a long summary line, so the figure is read from the run's own log
    log = ROOT / "build" / "signoff" / "review_ped" / "spec" / "pedestal" / corner / "run.log"
    figure = log.is_file() and re.search(r"^edge_difference_lsb = ([-+0-9.eE]+)\s*$", log.read_text(), re.MULTILINE)
    if not figure:
        pytest.fail(f"no edge_difference_lsb in {log}")
    return float(figure.group(1))


def test_pedestal_does_not_depend_on_the_edge_at_ff_1v98():
    # 0.097 LSB with the 0.5 um switch and its re-balanced dummies
    assert edge_difference("ff_1v98") <= EDGE_DIFFERENCE_LSB


@pytest.mark.xfail(strict=True, raises=AssertionError,
                   reason="DR11: the 1 ns edge on sample raises the pedestal by 0.1002 LSB at sf_1v98_0c, just above "
                   "the 0.1 LSB of the finding, because the slow edge reaches the pass-gate path to ng and the "
                   "inverter path to pg differently")
def test_pedestal_does_not_depend_on_the_edge_at_sf_1v98_0c():
    assert edge_difference("sf_1v98_0c") <= EDGE_DIFFERENCE_LSB
