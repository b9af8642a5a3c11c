"""Imports run one way: primitive cells, then placement, routing and the floor plan, then the blocks."""

import ast

from conftest import ROOT

PACKAGE = ROOT / "shimtile"
# the modules of each layer, lowest first; a module may import only from its own layer or below
LAYERS = [
    ["tech", "draw", "kit", "devices", "cells"],
    ["place", "route", "floorplan"],
    ["blocks"],
]


def layer_of(module):
    for index, names in enumerate(LAYERS):
        if module in names:
            return index
    return None


def imported(path):
    """The shimtile modules that a file imports, by their first name below shimtile."""
    found = set()
    for node in ast.walk(ast.parse(path.read_text())):
        if isinstance(node, ast.ImportFrom) and node.module and node.module.startswith("shimtile"):
            parts = node.module.split(".")
            if len(parts) > 1:
                found.add(parts[1])
            else:
                found.update(alias.name for alias in node.names)
        elif isinstance(node, ast.Import):
            found.update(a.name.split(".")[1] for a in node.names if a.name.startswith("shimtile."))
    return found


def upward_imports(root=PACKAGE):
    """(file, module) for each import of a layer above the file's own."""
    found = []
    for path in sorted(root.rglob("*.py")):
        relative = path.relative_to(root)
        own = layer_of(relative.parts[0] if len(relative.parts) > 1 else relative.stem)
        if own is None:
            continue
        for module in sorted(imported(path)):
            other = layer_of(module)
            if other is not None and other > own:
                found.append((str(relative), module))
    return found


def test_imports_run_one_way():
    assert upward_imports() == []


def test_an_upward_import_is_found(tmp_path):
    (tmp_path / "cells").mkdir()
    (tmp_path / "cells" / "unit.py").write_text("from shimtile import route\n")
    (tmp_path / "route.py").write_text("from shimtile.blocks import carray7\nfrom shimtile.cells import unitcap\n")
    (tmp_path / "place.py").write_text("import shimtile.blocks.cdac7\n")
    assert upward_imports(tmp_path) == [("cells/unit.py", "route"), ("place.py", "blocks"), ("route.py", "blocks")]
