import math
import random
import subprocess
import sys

import klayout.db as db
import pytest

import arrays
from conftest import ROOT
from shimtile import build, layoutcheck, tech
from shimtile.cells import guardring, unitcap
from shimtile.draw import Drawing, new_layout

FIGURES = ["cap_area_ratio", "centroid_error_um", "dummy_ring", "guard_ring"]


def report(path, capsys, *options):
    """Exit status and printed lines; information lines must not read as figures."""
    status = layoutcheck.main([str(path), *options])
    lines = capsys.readouterr().out.splitlines()
    for line in lines:
        if line.startswith("# "):
            assert " = " not in line, line
        else:
            assert line.split(" = ")[0] in FIGURES, line
    return status, lines


def run(path, capsys, *options):
    """Exit status, figures and the worst group's name from the printed report."""
    status, lines = report(path, capsys, *options)
    figures, worst = {}, None
    for line in lines:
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


def placement(tmp_path, change=None, **options):
    """The carray7 placement with its series units wired, sites changed by {(i, j): code}."""
    case = arrays.case("layoutcheck_placement.json")
    placed = arrays.sites(case["rows"])
    placed.update(change or {})
    rows = ["".join(placed.get((i, j), ".") for i in range(-5, 6)) for j in range(5, -6, -1)]
    path = tmp_path / "placement.gds"
    arrays.draw_series(path, rows, case["w"], **options)
    return path


def problems(lines):
    return [line.removeprefix("# problem: ") for line in lines if line.startswith("# problem: ")]


def group_line(lines, name):
    return next(line for line in lines if line.startswith(f"# {name}: "))


def test_carray7_placement(tmp_path, capsys):
    case = arrays.case("layoutcheck_carray7.json")
    original = arrays.sites(arrays.case("carray7.json")["rows"])
    recoded = {site: (original[site], code) for site, code in arrays.sites(case["rows"]).items()
               if code != original[site]}
    assert recoded == {(1, 3): ("s", "u"), (2, 3): ("0", "l"), (-2, -3): ("t", "w"), (-1, -3): ("s", "v")}

    path = tmp_path / "carray7.gds"
    layout = arrays.draw_series(path, case["rows"], case["w"])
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
    assert result.dummies == 54 and result.unassigned == 0 and result.problems == []
    pitch = arrays.pitch(case["w"])
    assert result.series["split_lsb"][2:] == pytest.approx((1.5 * pitch, 3 * pitch), abs=1e-9)
    assert result.series["termination"][2:] == pytest.approx((-1.5 * pitch, -3 * pitch), abs=1e-9)


def test_unwired_series_units(tmp_path, capsys):
    # carray7.json leaves the middle nodes of s, 0 and t open, so only the unit on b0 is found
    case = arrays.case("carray7.json")
    path = tmp_path / "carray7.gds"
    arrays.draw(path, case["rows"], case["w"])
    status, lines = report(path, capsys)
    assert status == 0
    assert "centroid_error_um = inf" in lines and "dummy_ring = 1" in lines and "guard_ring = 1" in lines
    assert "# worst_group: split_lsb" in lines
    assert problems(lines) == ["split_lsb has 1 unit, not 2", "termination has no units",
                               "1 unit in no group (capm on an unlabelled net, met3 on vss)",
                               "2 units in no group (capm on top, met3 on an unlabelled net)"]
    assert "# unassigned: units 3" in lines


def test_placement_as_built(tmp_path, capsys):
    status, lines = report(placement(tmp_path), capsys)
    assert status == 0 and problems(lines) == []
    assert lines[1:4] == ["centroid_error_um = 0.000000", "dummy_ring = 1", "guard_ring = 1"]
    assert group_line(lines, "lsb") == "# lsb: units 4, off centre 0.000000 um"
    for name in ("split_lsb", "termination"):
        assert group_line(lines, name) == f"# {name}: units 2, off centre 0.000000 um, dx 0.000000 um, dy 0.000000 um"


@pytest.mark.parametrize("shift,passes", [(0.011, False), (0.009, True)])
def test_centroid_limit(tmp_path, capsys, shift, passes):
    # one of bit 2's two units moved along x
    path = placement(tmp_path, shifts={(0, 2): (shift, 0)})
    _, figures, worst = run(path, capsys)
    assert figures["centroid_error_um"] == pytest.approx(shift / 2, abs=1e-9)
    assert (figures["centroid_error_um"] <= 0.005) == passes
    assert worst == "bit2"


@pytest.mark.parametrize("bit2_shift,bit3_shift,worst_group,error", [
    (0.02, 0.06, "bit3", 0.015),
    (0.04, 0.04, "bit2", 0.02),
    (0.02, 0.04, "bit2", 0.01),
])
def test_worst_group_named(tmp_path, capsys, bit2_shift, bit3_shift, worst_group, error):
    # the last case ties at 10 nm, and the first group in order is named
    shifts = {(0, 2): (bit2_shift, 0), (-2, 1): (0, bit3_shift)}
    _, figures, worst = run(placement(tmp_path, shifts=shifts), capsys)
    assert worst == worst_group
    assert figures["centroid_error_um"] == pytest.approx(error, abs=1e-9)


@pytest.mark.parametrize("bit2_shift,worst_group,error", [(0.02, "lsb", 0.02), (0.1, "bit2", 0.05)])
def test_series_units_in_the_figure(tmp_path, capsys, bit2_shift, worst_group, error):
    # the termination's upper unit moved up by 80 nm moves the group lsb by 20 nm
    shifts = {(0, 3): (0, 0.08), (0, 2): (bit2_shift, 0)}
    _, lines = report(placement(tmp_path, shifts=shifts), capsys)
    assert f"centroid_error_um = {error:.6f}" in lines
    assert f"# worst_group: {worst_group}" in lines
    assert group_line(lines, "termination").endswith("dx 0.000000 um, dy 0.040000 um")


def test_series_units_swapped(tmp_path, capsys):
    # the split LSB's lower unit trades sites with the termination's
    case = arrays.case("layoutcheck_series_swap.json")
    sites = arrays.sites(arrays.case(case["array"])["rows"])
    (i, j), (other_i, other_j) = case["swap"]
    path = placement(tmp_path, {(i, j): sites[other_i, other_j], (other_i, other_j): sites[i, j]})
    status, lines = report(path, capsys)
    pitch = arrays.pitch(arrays.case(case["array"])["w"])
    assert status == 0 and problems(lines) == []
    assert "centroid_error_um = 0.000000" in lines
    for name, dy in (("split_lsb", -pitch), ("termination", pitch)):
        assert group_line(lines, name).endswith(f"off centre {pitch:.6f} um, dx 0.000000 um, dy {dy:.6f} um")


def unlabelled_report(tmp_path, capsys, path, label, worst_group):
    """The report of a copy with one label removed, which must read inf and name the worst group,
    and the figures of the labelled layout."""
    _, labelled, _ = run(path, capsys)
    copy = tmp_path / "unlabelled.gds"
    assert arrays.unlabel(path, copy, label) == 1
    status, lines = report(copy, capsys)
    assert status == 0
    assert "centroid_error_um = inf" in lines
    assert f"# worst_group: {worst_group}" in lines
    return lines, labelled


def assert_other_figures_kept(lines, labelled):
    figures = dict(line.split(" = ") for line in lines if not line.startswith("#"))
    assert {name: float(figures[name]) for name in FIGURES if name != "centroid_error_um"} == \
        {name: value for name, value in labelled.items() if name != "centroid_error_um"}


@pytest.mark.parametrize("label,worst_group,named", [
    ("b6", "bit6", ["bit6 has no units", "32 units in no group (capm on top, met3 on an unlabelled net)"]),
    ("top", "bit1", [f"bit{bit} has no units" for bit in range(1, 7)]
     + ["split_lsb has 1 unit, not 2", "termination has 1 unit, not 2"]),
    ("b0", "split_lsb", ["split_lsb has no units"]),
])
def test_missing_label(tmp_path, capsys, label, worst_group, named):
    path = placement(tmp_path)
    lines, labelled = unlabelled_report(tmp_path, capsys, path, label, worst_group)
    assert problems(lines)[:len(named)] == named
    assert_other_figures_kept(lines, labelled)


BIT3 = [(-2, 1), (2, 1), (-2, -1), (2, -1)]
BIT4 = [(-3, 2), (-1, 2), (1, 2), (3, 2), (-3, -2), (-1, -2), (1, -2), (3, -2)]


@pytest.mark.parametrize("change,worst_group,named", [
    ({(-1, 2): "d"}, "bit4", ["bit4 has 7 units, not 8"]),
    ({(-4, 0): "5"}, "bit5", ["bit5 has 17 units, not 16", "bit6 has 31 units, not 32"]),
    (dict.fromkeys(BIT3, "4") | dict.fromkeys(BIT4, "3"), "bit3",
     ["bit3 has 8 units, not 4", "bit4 has 4 units, not 8"]),
    ({(0, 1): "z", (0, -1): "z"}, "split_lsb",
     ["split_lsb has no units", "2 units in no group (capm on top, met3 on b0)"]),
    ({(-4, 0): "x"}, "bit6", ["bit6 has 31 units, not 32", "1 unit in no group (capm on vss, met3 on b6)"]),
    ({site: "s" for site in arrays.sites(arrays.case("layoutcheck_placement.json")["rows"])}, "none",
     [f"bit{bit} has no units" for bit in range(1, 7)]
     + ["split_lsb has no units", "termination has no units",
        "121 units in no group (capm on top, met3 on an unlabelled net)"]),
])
def test_group_counts(tmp_path, capsys, change, worst_group, named):
    # bits 3 and 4 traded have counts that are powers of two, an unsplit LSB has
    # both units on b0, and an array of units in no group has no worst group
    _, lines = report(placement(tmp_path, change), capsys)
    assert "centroid_error_um = inf" in lines
    assert f"# worst_group: {worst_group}" in lines
    assert problems(lines) == named


def test_small_array_lacks_groups(tmp_path, capsys):
    path = tmp_path / "small.gds"
    arrays.draw(path, arrays.case("small.json")["rows"])
    status, lines = report(path, capsys)
    assert status == 0
    assert "centroid_error_um = inf" in lines and "# worst_group: bit4" in lines
    assert problems(lines) == ["bit4 has no units", "bit5 has no units", "bit6 has no units",
                               "split_lsb has 1 unit, not 2", "termination has no units",
                               "1 unit in no group (capm on top, met3 on an unlabelled net)"]


@pytest.fixture(scope="module")
def cdac7(tmp_path_factory):
    return build.build_cell("cdac7", tmp_path_factory.mktemp("gds"))


@pytest.mark.parametrize("label,worst_group", [(None, "bit1"), ("b6", "bit6"), ("top", "bit1")])
def test_cdac7_labels(cdac7, tmp_path, capsys, label, worst_group):
    path = tmp_path / "cdac7.gds"
    assert arrays.unlabel(cdac7, path, label) == (label is not None)
    status, lines = report(path, capsys)
    assert status == 0
    assert ("centroid_error_um = 0.000000" in lines) == (label is None)
    assert ("centroid_error_um = inf" in lines) == (label is not None)
    assert f"# worst_group: {worst_group}" in lines
    assert lines[2:4] == ["dummy_ring = 1", "guard_ring = 1"]
    if label == "b6":
        assert problems(lines)[0] == "bit6 has no units"


def test_swap_across_the_centre(tmp_path, capsys):
    case = arrays.case("swapped_units.json")
    assert case["array"] == "carray7.json"
    array = arrays.case("layoutcheck_carray7.json")
    placed = arrays.sites(array["rows"])
    p, q = (tuple(site) for site in case["swap"])
    assert placed[p] == "2" and placed[q] == "6" and q != (-p[0], -p[1])

    rows = [list(row) for row in array["rows"]]
    half = len(rows) // 2
    for (i, j), code in ((p, "6"), (q, "2")):
        rows[half - j][half + i] = code
    path = tmp_path / "swapped.gds"
    arrays.draw_series(path, ["".join(row) for row in rows], array["w"])
    _, figures, worst = run(path, capsys)

    hand = math.hypot(q[0] - p[0], q[1] - p[1]) / 2 * arrays.pitch(array["w"])
    assert worst == "bit2"
    assert figures["centroid_error_um"] == pytest.approx(hand, abs=1e-6)


def test_shared_plate_pair(tmp_path, capsys):
    case = arrays.case("shared_pair.json")
    assert case["array"] == "carray7.json"
    array = arrays.case("layoutcheck_carray7.json")
    (i, j), (next_i, _) = case["pair"]
    saving = case["saving_um"]

    # both rows are drawn from the left, so each loses the saving on its right
    shifts = {}
    for site in arrays.sites(array["rows"]):
        if (site[1] == j and site[0] >= next_i) or (site[1] == -j and site[0] >= -i):
            shifts[site] = (-saving, 0)
    pairs = [((i, j), (next_i, j)), ((-next_i, -j), (-i, -j))]
    path = tmp_path / "shared.gds"
    arrays.draw_series(path, array["rows"], array["w"], shifts=shifts, shared=pairs)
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


def rows_of(placed):
    columns = range(min(i for i, _ in placed), max(i for i, _ in placed) + 1)
    lines = range(max(j for _, j in placed), min(j for _, j in placed) - 1, -1)
    return ["".join(placed.get((i, j), ".") for i in columns) for j in lines]


@pytest.mark.parametrize("hole", [(1, 0), (-1, 0), (0, 1), (0, -1)])
def test_unit_beside_a_hole(tmp_path, capsys, hole):
    # the hole is inside the ring, so every row and column still ends in a dummy
    placed = {(i, j): "d" for i in range(-2, 3) for j in range(-2, 3)}
    placed[(0, 0)] = "1"
    path = tmp_path / "hole.gds"
    arrays.draw(path, rows_of(placed))
    assert run(path, capsys)[1]["dummy_ring"] == 1
    del placed[hole]
    arrays.draw(path, rows_of(placed))
    assert run(path, capsys)[1]["dummy_ring"] == 0


@pytest.mark.parametrize("rows", [
    ["dd.dd", "dd.dd", "d1.1d", "dd.dd", "dd.dd"],
    ["ddddd", "dd1dd", ".....", "dd1dd", "ddddd"],
    ["ddd", "ddd", "ddd"],
])
def test_dummy_ring_fails(tmp_path, capsys, rows):
    # an empty column or row of sites leaves the units beside it without a
    # neighbour, and an array of dummies has no functional unit
    path = tmp_path / "gap.gds"
    arrays.draw(path, rows)
    assert run(path, capsys)[1]["dummy_ring"] == 0


@pytest.mark.parametrize("ring,found", [("vss", 1), ("cut", 0), ("open", 0), ("ntap", 0), (None, 0)])
def test_guard_ring(tmp_path, capsys, ring, found):
    assert small(tmp_path, capsys, ring=ring)[1]["guard_ring"] == found


@pytest.mark.parametrize("x,y", [(-22.0, 0.0), (22.0, 0.0), (13.16, -15.66)])
def test_guard_ring_misses_a_unit(tmp_path, capsys, x, y):
    # the last unit lies in the ring's opening but for 0.2 um of its plate over the ring
    path = tmp_path / "stray.gds"
    layout = arrays.draw(path, arrays.case("small.json")["rows"])
    assert run(path, capsys)[1]["guard_ring"] == 1
    arrays.add_units(path, layout, [(x, y)])
    assert run(path, capsys)[1]["guard_ring"] == 0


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


def driven(tmp_path, change=None, name="layoutcheck_placement.json", **options):
    """An array with an inverter under each unit, sites changed by {(i, j): code}."""
    case = arrays.case(name)
    placed = arrays.sites(case["rows"])
    placed.update(change or {})
    path = tmp_path / "driven.gds"
    arrays.draw_driven(path, rows_of(placed), case["w"], **options)
    return path


def test_driven_groups(tmp_path, capsys):
    assert {"poly", "diff", "nsdm", "psdm", "nwell"} <= set(tech.LAYERS)
    path = driven(tmp_path)
    status, lines = report(path, capsys)
    assert status == 0 and problems(lines) == []
    assert lines[1:4] == ["centroid_error_um = 0.000000", "dummy_ring = 1", "guard_ring = 1"]

    result = layoutcheck.check(*layoutcheck.load(path))
    counts = {name: count for name, (count, _) in result.groups.items()}
    assert counts == {"bit1": 1, "bit2": 2, "bit3": 4, "bit4": 8, "bit5": 16, "bit6": 32, "lsb": 4}
    assert result.dummies == 54 and result.unassigned == 0

    # no two driven plates share a net, so only the gates tell the bits apart
    found = layoutcheck.units(layoutcheck.Nets(*layoutcheck.load(path)))
    plates = [unit.met3 for unit in found if unit.gates]
    assert len(plates) == len(set(plates)) == 119 and all(plate.startswith("$") for plate in plates)
    for unit in found:
        if unit.group.startswith("bit"):
            assert unit.gates == (f"c{unit.group[3]}",)


@pytest.mark.parametrize("shift,passes", [(0.011, False), (0.009, True)])
def test_driven_centroid(tmp_path, capsys, shift, passes):
    # one of bit 2's two units moved along x with its inverter
    _, figures, worst = run(driven(tmp_path, shifts={(0, 2): (shift, 0)}), capsys)
    assert figures["centroid_error_um"] == pytest.approx(shift / 2, abs=1e-9)
    assert (figures["centroid_error_um"] <= 0.005) == passes
    assert worst == "bit2"


@pytest.mark.parametrize("label,worst_group,named", [
    ("c3", "bit3", ["bit3 has no units", "4 units in no group (capm on top, driver gate on an unlabelled net)"]),
    ("c0", "split_lsb", ["split_lsb has no units",
                         "1 unit in no group (capm on an unlabelled net, driver gate on an unlabelled net)",
                         "1 unit in no group (capm on top, met3 on an unlabelled net, no driver gate)"]),
])
def test_driven_missing_label(tmp_path, capsys, label, worst_group, named):
    path = driven(tmp_path)
    lines, labelled = unlabelled_report(tmp_path, capsys, path, label, worst_group)
    assert problems(lines) == named
    assert_other_figures_kept(lines, labelled)


@pytest.mark.parametrize("bit2_shift,bit3_shift,worst_group,error", [
    (0.02, 0.06, "bit3", 0.015),
    (0.06, 0.02, "bit2", 0.03),
])
def test_driven_worst_group(tmp_path, capsys, bit2_shift, bit3_shift, worst_group, error):
    shifts = {(0, 2): (bit2_shift, 0), (-2, 1): (0, bit3_shift)}
    _, figures, worst = run(driven(tmp_path, shifts=shifts), capsys)
    assert worst == worst_group
    assert figures["centroid_error_um"] == pytest.approx(error, abs=1e-9)


def test_driven_swap(tmp_path, capsys):
    # the gates of a bit 2 unit and a bit 6 unit traded, their plates left in place
    case = arrays.case("driven_swap.json")
    array = arrays.case(case["array"])
    placed = arrays.sites(array["rows"])
    p, q = (tuple(site) for site in case["swap"])
    assert placed[p] == "2" and placed[q] == "6" and q != (-p[0], -p[1])

    _, figures, worst = run(driven(tmp_path, {p: "6", q: "2"}, case["array"]), capsys)
    hand = math.hypot(q[0] - p[0], q[1] - p[1]) / 2 * arrays.pitch(array["w"])
    assert worst == "bit2"
    assert figures["centroid_error_um"] == pytest.approx(hand, abs=1e-6)


@pytest.mark.parametrize("change,joined,named", [
    ({}, [((0, 0), (1, 0))],
     ["bit1 has no units", "bit5 has 15 units, not 16",
      "2 units in no group (capm on top, driver gates on c1 and c5)"]),
    ({(0, 0): "n"}, [],
     ["bit1 has no units", "1 unit in no group (capm on top, met3 on an unlabelled net, no driver gate)"]),
])
def test_driven_malformed_plate(tmp_path, capsys, change, joined, named):
    # a met3 strap joins the bit 1 plate to a bit 5 plate, or the bit 1 inverter misses its plate
    status, lines = report(driven(tmp_path, change, joined=joined), capsys)
    assert status == 0
    assert "centroid_error_um = inf" in lines
    assert "# worst_group: bit1" in lines
    assert problems(lines) == named


@pytest.mark.parametrize("change,ring,dummies,named", [
    ({}, 1, 16, []),
    ({(0, 2): "e"}, 0, 15, ["1 unit in no group (capm on vss, driver gate on c1)"]),
])
def test_driven_dummies(tmp_path, change, ring, dummies, named):
    result = layoutcheck.check(*layoutcheck.load(driven(tmp_path, change, "driven_small.json")))
    assert result.dummy_ring == ring and result.dummies == dummies
    assert [words for words in result.problems if "no group" in words] == named


def test_driven_dummies_need_vref(tmp_path):
    path = driven(tmp_path, name="driven_small.json")
    copy = tmp_path / "unlabelled.gds"
    assert arrays.unlabel(path, copy, "vref") == 1
    result = layoutcheck.check(*layoutcheck.load(copy))
    assert result.dummy_ring == 0 and result.dummies == 0
    assert "16 units in no group (capm on vss, driver gate on an unlabelled net)" in result.problems


def test_driven_dummy_with_its_plate_tied_to_vss():
    # every nfet source sits on vss, so a tied plate sees every gate net
    assert layoutcheck.driven_group_of("vss", "vss", ("c0", "c6", "d6", "vref")) == "dummy"
    assert layoutcheck.driven_group_of("vss", "$7", ("vref",)) == "dummy"
    assert layoutcheck.driven_group_of("vss", "$7", ("c1",)) == "unassigned"
    assert layoutcheck.driven_group_of("top", "vss", ("c1", "vref")) == "unassigned"
