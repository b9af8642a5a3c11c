import os
from pathlib import Path

import klayout.db as db
import pytest

from shimtile import tech
from shimtile.draw import new_layout

ROOT = Path(__file__).resolve().parent.parent


@pytest.fixture
def layout():
    return new_layout()


def region(layout, cell, name):
    """Merged shapes of one drawn layer, subcells flattened."""
    index = layout.layer(*tech.layer(name))
    return db.Region(cell.begin_shapes_rec(index)).merged()


def um(value):
    return round(value * 1000)


@pytest.fixture
def kit_copy(tmp_path):
    """A writable copy of the MIM model files, with PDK_ROOT pointed at it."""
    source = Path(os.environ["PDK_ROOT"]) / "sky130A" / "libs.tech" / "combined" / "continuous"
    target = tmp_path / "sky130A" / "libs.tech" / "combined" / "continuous"
    target.mkdir(parents=True)
    for name in ("parameters_cap_nom.spice", "parameters_cap_high.spice",
                 "parameters_cap_low.spice", "models_global.spice"):
        (target / name).write_text((source / name).read_text())
    return tmp_path
