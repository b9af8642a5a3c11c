import math
import random
import subprocess
import sys

import klayout.db as db
import pytest

import arrays
from conftest import ROOT
from shimtile import layoutcheck, tech
from shimtile.cells import guardring, unitcap
from shimtile.draw import Drawing, new_layout

FIGURES = ["cap_area_ratio", "centroid_error_um", "dummy_ring", "guard_ring"]


def run(path, capsys, *options):
    """Exit status, figures and the worst group's name from the printed report."""
    status = layoutcheck.main([str(path), *options])
    out = capsys.readouterr().out
    figures, worst = {}, None
    for line in out.splitlines():
        if line.startswith("# worst_group:"):
            worst = line.split(":", 1)[1].strip()
        elif not line.startswith("#"):
            name, value = line.split(" = ")
            figures[name] = float(value)
    return status, figures, worst


def small(tmp_path, capsys, **options):
    path = tmp_path / "small.gds"
    arrays.draw(path, arrays.case("small.json")["rows"], **options)
    return run(path, capsys)


def test_carray7_placement(tmp_path, capsys):
    case = arrays.case("carray7.json")
    path = tmp_path / "carray7.gds"
    layout = arrays.draw(path, case["rows"], case["w"])
    status, figures, _ = run(path, capsys)
    assert status == 0
    assert list(figures) == FIGURES
    assert figures["centroid_error_um"] == 0
    assert figures["dummy_ring"] == 1 and figures["guard_ring"] == 1

    box = layout.top_cell().dbbox()
    hand = 121 * case["w"] ** 2 / (box.width() * box.height())
    assert figures["cap_area_ratio"] == pytest.approx(hand, abs=1e-6)

    # every unit cell carries its own top and bot pins, which name no net of the array
    result = layoutcheck.check(*layoutcheck.load(path))
    counts = {name: count for name, (count, _) in result.groups.items()}
    assert counts == {"bit6": 32, "bit5": 16, "bit4": 8, "bit3": 4, "bit2": 2, "bit1": 1, "lsb": 4}
    assert result.dummies == 54


@pytest.mark.parametrize("shift,passes", [(0.011, False), (0.009, True)])
def test_centroid_limit(tmp_path, capsys, shift, passes):
    # one of bit 2's two units moved along x
    _, figures, worst = small(tmp_path, capsys, shifts={(1, 0): (shift, 0)})
    assert figures["centroid_error_um"] == pytest.approx(shift / 2, abs=1e-9)
    assert (figures["centroid_error_um"] <= 0.005) == passes
    assert worst == "bit2"


@pytest.mark.parametrize("bit2_shift,bit3_shift,worst_group,error", [
    (0.02, 0.06, "bit3", 0.015),
    (0.04, 0.04, "bit2", 0.02),
])
def test_worst_group_named(tmp_path, capsys, bit2_shift, bit3_shift, worst_group, error):
    shifts = {(1, 0): (bit2_shift, 0), (0, 1): (0, bit3_shift)}
    _, figures, worst = small(tmp_path, capsys, shifts=shifts)
    assert worst == worst_group
    assert figures["centroid_error_um"] == pytest.approx(error, abs=1e-9)


def test_swap_across_the_centre(tmp_path, capsys):
    case = arrays.case("swapped_units.json")
    array = arrays.case(case["array"])
    placed = arrays.sites(array["rows"])
    p, q = (tuple(site) for site in case["swap"])
    assert placed[p] == "2" and placed[q] == "6" and q != (-p[0], -p[1])

    rows = [list(row) for row in array["rows"]]
    half = len(rows) // 2
    for (i, j), code in ((p, "6"), (q, "2")):
        rows[half - j][half + i] = code
    path = tmp_path / "swapped.gds"
    arrays.draw(path, ["".join(row) for row in rows], array["w"])
    _, figures, worst = run(path, capsys)

    hand = math.hypot(q[0] - p[0], q[1] - p[1]) / 2 * arrays.pitch(array["w"])
    assert worst == "bit2"
    assert figures["centroid_error_um"] == pytest.approx(hand, abs=1e-6)


def test_shared_plate_pair(tmp_path, capsys):
    case = arrays.case("shared_pair.json")
    array = arrays.case(case["array"])
    (i, j), (next_i, _) = case["pair"]
    saving = case["saving_um"]

    # both rows are drawn from the left, so each loses the saving on its right
    shifts = {}
    for site in arrays.sites(array["rows"]):
        if (site[1] == j and site[0] >= next_i) or (site[1] == -j and site[0] >= -i):
            shifts[site] = (-saving, 0)
    pairs = [((i, j), (next_i, j)), ((-next_i, -j), (-i, -j))]
    path = tmp_path / "shared.gds"
    arrays.draw(path, array["rows"], array["w"], shifts=shifts, shared=pairs)
    _, figures, worst = run(path, capsys)
    assert figures["centroid_error_um"] == pytest.approx(0.32, abs=0.005)
    assert worst == "bit2"
    assert figures["dummy_ring"] == 1


@pytest.mark.parametrize("change,ring", [
    ({}, 1),
    ({(0, 2): "."}, 0),
    ({(2, 0): "."}, 0),
    ({(2, 0): "5"}, 0),
    ({(2, 2): "."}, 1),
])
def test_dummy_ring(tmp_path, capsys, change, ring):
    placed = arrays.sites(arrays.case("small.json")["rows"])
    placed.update(change)
    rows = ["".join(placed.get((i, j), ".") for i in range(-2, 3)) for j in range(2, -3, -1)]
    path = tmp_path / "ring.gds"
    arrays.draw(path, rows)
    assert run(path, capsys)[1]["dummy_ring"] == ring


@pytest.mark.parametrize("ring,found", [("vss", 1), ("cut", 0), ("open", 0), ("ntap", 0), (None, 0)])
def test_guard_ring(tmp_path, capsys, ring, found):
    assert small(tmp_path, capsys, ring=ring)[1]["guard_ring"] == found


def test_area_against_hand_count(tmp_path, capsys):
    layout = new_layout()
    unit = unitcap.draw(layout, 4.0, 4.0)
    drawing = Drawing(layout, "pair")
    drawing.place(unit.cell, 0, 0)
    drawing.place(unit.cell, 5480, 0)
    path = tmp_path / "pair.gds"
    layout.write(str(path))
    # met3 rims reach 0.14 um past each 4 um plate
    hand = 2 * 4.0 ** 2 / ((5.48 + 4.28) * 4.28)
    assert run(path, capsys, "--cell", "pair")[1]["cap_area_ratio"] == pytest.approx(hand, abs=1e-6)


@pytest.mark.parametrize("purpose", ["drawing", "label", "pin"])
def test_nets_from_labels(layout, purpose):
    unitcap.draw(layout, 4.0, 4.0, pins=False, name="unit")
    drawing = Drawing(layout, "top_cell")
    drawing.place(layout.cell("unit"), 0, 0)
    labels = drawing.cell.shapes(layout.layer(*tech.layer("met3", purpose)))
    labels.insert(db.Text("b3", db.Trans(db.Point(-2070, 0))))
    drawing.label("met4", "top", 0, 0)
    # via3 outside capm joins met3 to a met4 strap
    drawing.box("met3", 2000, -500, 3500, 500)
    drawing.box("met4", 2500, -500, 3500, 500)
    drawing.shapes("via3").insert(db.Box(3100, -100, 3300, 100))

    nets = layoutcheck.Nets(layout, drawing.cell)
    assert nets.name("capm", db.Point(0, 0)) == "top"
    assert nets.name("met3", db.Point(0, 0)) == "b3"
    assert nets.name("met4", db.Point(3300, 300)) == "b3"
    assert layoutcheck.check(layout, drawing.cell).groups == {"bit3": (1, 0.0)}


def test_without_capm(tmp_path, capsys):
    layout = new_layout()
    guardring.draw(layout, 10.0, 10.0, 0.41)
    path = tmp_path / "ring.gds"
    layout.write(str(path))
    status, figures, worst = run(path, capsys)
    assert status == 0
    assert figures == {"cap_area_ratio": 0, "centroid_error_um": math.inf, "dummy_ring": 0, "guard_ring": 0}
    assert worst == "none"


def unusable(tmp_path):
    garble = random.Random(10)
    (tmp_path / "random.gds").write_bytes(garble.randbytes(4096))
    (tmp_path / "header.gds").write_bytes(layoutcheck.GDS_HEADER + garble.randbytes(4096))
    (tmp_path / "empty.gds").write_bytes(b"")
    new_layout().write(str(tmp_path / "nocell.gds"))
    return ["missing.gds", "random.gds", "header.gds", "empty.gds", "nocell.gds"]


def test_unusable_files_exit_nonzero(tmp_path, capsys):
    for name in unusable(tmp_path):
        status = layoutcheck.main([str(tmp_path / name)])
        captured = capsys.readouterr()
        assert status != 0, name
        assert captured.out == "" and "layoutcheck:" in captured.err, name


def two_top_cells(tmp_path):
    layout = new_layout()
    unitcap.draw(layout, 2.0, 2.0, name="first")
    unitcap.draw(layout, 2.0, 2.0, name="second")
    path = tmp_path / "two.gds"
    layout.write(str(path))
    return path


def test_two_top_cells_need_a_cell_name(tmp_path, capsys):
    path = two_top_cells(tmp_path)
    assert layoutcheck.main([str(path)]) != 0
    assert layoutcheck.main([str(path), "--cell", "absent"]) != 0
    assert run(path, capsys, "--cell", "second")[0] == 0


def test_command(tmp_path):
    path = tmp_path / "small.gds"
    arrays.draw(path, arrays.case("small.json")["rows"])
    command = [sys.executable, "-m", "shimtile.layoutcheck"]
    result = subprocess.run(command + [str(path)], cwd=ROOT, capture_output=True, text=True)
    assert result.returncode == 0
    lines = [line for line in result.stdout.splitlines() if not line.startswith("#")]
    assert [line.split(" = ")[0] for line in lines] == FIGURES
    assert "# worst_group: " in result.stdout

    for name in unusable(tmp_path)[:2]:
        result = subprocess.run(command + [str(tmp_path / name)], cwd=ROOT, capture_output=True, text=True)
        assert result.returncode != 0 and result.stdout == "", name
    result = subprocess.run(command + ["--help"], cwd=ROOT, capture_output=True, text=True)
    assert "worst_group" in result.stdout


def test_netlist_names_the_cell(tmp_path, capsys):
    path = two_top_cells(tmp_path)
    netlist = tmp_path / "cells.spice"
    netlist.write_text("* extracted\n.subckt second top bot\nxc1 top bot sky130_fd_pr__cap_mim_m3_1 w=2 l=2\n.ends\n")
    assert run(path, capsys, "--netlist", str(netlist))[0] == 0
    assert layoutcheck.main([str(path), "--netlist", str(netlist), "--cell", "first"]) != 0
    netlist.write_text(".subckt absent top bot\n.ends\n")
    assert layoutcheck.main([str(path), "--netlist", str(netlist)]) != 0
    netlist.write_text("xc1 top bot cap\n")
    assert layoutcheck.main([str(path), "--netlist", str(netlist)]) != 0
    assert layoutcheck.main([str(path), "--netlist", str(tmp_path / "none.spice")]) != 0
    assert capsys.readouterr().out == ""
