import re

from conftest import ROOT

TABLE = ROOT / "doc" / "design_review.rst"
FINDINGS = 17


def test_every_finding_has_a_row():
    rows = re.findall(r"^   \* - (DR\d+)$", TABLE.read_text(), re.MULTILINE)
    assert rows == [f"DR{number}" for number in range(1, FINDINGS + 1)]


def test_no_file_names_the_old_table():
    old = "design_review" + ".md"
    for path in ROOT.rglob("*"):
        if path.is_file() and path.suffix in (".md", ".rst", ".py", ".toml") and "build" not in path.parts:
            assert old not in path.read_text(errors="replace"), path
