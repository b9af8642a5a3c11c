import tomllib

import klayout.db as db
import pytest

from conftest import ROOT
from shimtile import build


def test_every_cell_builds_on_grid(tmp_path):
    for name in build.CELLS:
        path = build.build_cell(name, tmp_path)
        layout = db.Layout()
        layout.read(str(path))
        top = layout.top_cell()
        assert top.name == name
        for index in layout.layer_indexes():
            for shape in top.begin_shapes_rec(index).each():
                pass
            region = db.Region(top.begin_shapes_rec(index))
            for polygon in region.each():
                for point in polygon.each_point_hull():
                    assert point.x % 5 == 0 and point.y % 5 == 0, (name, point)


def test_rule_error_writes_nothing(tmp_path, monkeypatch, capsys):
    monkeypatch.setitem(build.CELLS, "bad_unit", build.unit(0.995, 1.0))
    assert build.main(["--out", str(tmp_path), "bad_unit"]) == 1
    assert "capm.1" in capsys.readouterr().err
    assert list(tmp_path.iterdir()) == []


def test_unknown_cell(tmp_path):
    with pytest.raises(SystemExit):
        build.main(["--out", str(tmp_path), "nokit_cell"])


def test_config_lists_every_cell_with_a_schematic():
    config = tomllib.loads((ROOT / "signoff" / "cdac7.toml").read_text())
    listed = config["library"]["cells"]
    assert sorted(listed) == sorted(build.CELLS)
    for name in listed:
        text = (ROOT / "cells" / f"{name}.spice").read_text()
        assert f".subckt {name} " in text


def test_sized_cells_need_the_sizing(tmp_path):
    with pytest.raises(FileNotFoundError):
        build.sized(tmp_path / "sizing.json")
    (tmp_path / "sizing.json").write_text('{"drawn": null}')
    with pytest.raises(ValueError):
        build.sized(tmp_path / "sizing.json")


def test_sized_cells_follow_the_sizing():
    point = build.sized()
    text = (ROOT / "cells" / "unitcap_cdac7.spice").read_text()
    assert f"w={point['side_um']:g} l={point['side_um']:g}" in text
    text = (ROOT / "cells" / "cdac7_strip.spice").read_text()
    assert f"w={point['switch_w_um']:g} l=0.15 nf={point['switch_nf']}" in text
    assert f"w={point['switch_w_um']:g} l={point['p_length_um']:g} nf={point['switch_nf']}" in text
    text = (ROOT / "cells" / "carray7_cdac7.spice").read_text()
    assert text.count(f"w={point['side_um']:g} l={point['side_um']:g}") == 121


def test_plain_cells_keep_their_sizes():
    text = (ROOT / "cells" / "tgate_cdac7.spice").read_text()
    assert f"w={build.PLAIN_SWITCH['w']:g} l=0.15 nf={build.PLAIN_SWITCH['nf']}" in text
