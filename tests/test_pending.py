import pytest

from conftest import ROOT
from shimtile import pending


def test_project_rows_match_what_is_built():
    assert pending.main(ROOT) == 0


def write(tmp_path, text):
    path = tmp_path / "pending"
    path.write_text(text)
    return path


def all_rows():
    return {key: "not built" for key in pending.PARTS}


def test_missing_row_is_found(tmp_path):
    rows = all_rows()
    del rows["part:placer"]
    assert pending.problems(tmp_path, rows, {}) == ["part:placer is not built and has no row"]


def test_stale_rows_are_found(tmp_path):
    (tmp_path / "shimtile").mkdir()
    (tmp_path / "shimtile" / "place.py").write_text("")
    config = {"bench": [{"name": "tracking"}], "fault": [{"name": "halved_gate"}],
              "library": {"cells": ["cdac7_strip"]}}
    found = pending.problems(tmp_path, all_rows(), config)
    assert sorted(found) == sorted([
        "part:placer is built, so its row must go",
        "part:cdac7_strip is built, so its row must go",
        "bench:tracking is built, so its row must go",
        "fault:halved_gate is built, so its row must go",
    ])


def test_reason_and_unknown_key(tmp_path):
    rows = all_rows()
    rows["part:model"] = "tool: signoff removes a row with no failing item under it"
    rows["part:nokit_cell"] = "x"
    found = pending.problems(tmp_path, rows, {})
    assert "part:model must say what is not built, not give a tool: reason" in found
    assert "part:nokit_cell names no part of the architecture" in found


@pytest.mark.parametrize("text", ["part:model\n", "no_colon   reason\n", "a:b  x\na:b  y\n"])
def test_garbled_file_fails(tmp_path, text):
    with pytest.raises(pending.PendingError):
        pending.read(write(tmp_path, text))


def test_missing_file_fails(tmp_path):
    with pytest.raises(pending.PendingError):
        pending.read(tmp_path / "pending")
    with pytest.raises(pending.PendingError):
        pending.main(tmp_path)
