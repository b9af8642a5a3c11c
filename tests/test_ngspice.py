import pytest

from shimtile import ngspice


def test_printed_figures_in_order():
    assert ngspice.printed("a = 1\nnoise\nb = -2.5e-3\n", ["b", "a"]) == [-2.5e-3, 1.0]


@pytest.mark.parametrize("text", ["a = 1\n", "a = 1\nb = 1.2.3\n", ""])
def test_missing_or_garbled_figure_fails(text):
    with pytest.raises(ngspice.SimulationError):
        ngspice.printed(text, ["a", "b"])


def test_a_deck_that_fails_is_an_error(tmp_path):
    with pytest.raises(ngspice.SimulationError):
        ngspice.run(tmp_path, "broken", "broken deck\nx1 a b nokit_model\n.end\n", timeout=60)
    assert (tmp_path / "broken.log").is_file()


def test_a_deck_that_runs(tmp_path):
    text = "divider\nv1 a 0 1\nr1 a b 1k\nr2 b 0 1k\n.control\nop\nlet half = v(b)\necho \"half = $&half\"\n.endc\n.end\n"
    assert ngspice.printed(ngspice.run(tmp_path, "divider", text, timeout=60), ["half"]) == [pytest.approx(0.5)]


def test_a_failed_measure_voids_the_run(tmp_path):
    text = ("stale\nv1 a 0 1\nr1 a b 1k\nc1 b 0 1p\n.control\nset num_threads=1\ntran 10p 2n\n"
            "meas tran early find v(b) at=1n\nmeas tran late find v(b) at=50n\n"
            "let figure = early\necho \"first = $&figure\"\nlet figure = late\necho \"second = $&figure\"\n"
            ".endc\n.end\n")
    with pytest.raises(ngspice.SimulationError, match="late"):
        ngspice.run(tmp_path, "stale", text, timeout=60)


@pytest.mark.parametrize("line, void", [
    (" meas tran before5 find v(top) at=130n failed!", True),
    ("Error: measure  before5  find(AT) : out of interval", True),
    ("Note: Transient op started", True),
    ("Warning: singular matrix:  check node xdut.xarray_mid", False),
    ("before5             =  9.685288e-01", False),
])
def test_lines_that_void_a_run(line, void):
    assert bool(ngspice.problems(f"Circuit: x\n{line}\nNo. of Data Rows : 20\n")) is void


def test_floating_node_falls_back_and_its_start_mends_it(tmp_path):
    head = "floating\nv1 a 0 1\nc1 a m 1p\nc2 m 0 1p\n"
    tail = ".control\nset num_threads=1\ntran 10p 1n\nmeas tran mid find v(m) at=0.5n\n.endc\n.end\n"
    with pytest.raises(ngspice.SimulationError, match="Transient op"):
        ngspice.run(tmp_path, "fallback", head + tail, timeout=60)
    output = ngspice.run(tmp_path, "started", head + ".ic v(m)=0.5\n" + tail, timeout=60)
    assert "Transient op" not in output


BLOCK = ".subckt cdac7 vin top sample d6 d5 d4 d3 d2 d1 d0 vref vdd vss\n{body}\n.ends cdac7\n"


@pytest.mark.parametrize("body, nodes", [
    ("X2 top xarray_mid sky130_fd_pr__cap_mim_m3_1 l=5.55 w=5.55\nX44 vss xarray_mid_t c l=1 w=1",
     ["xarray_mid", "xarray_mid_t"]),
    ("xarray top b6 b5 b4 b3 b2 b1 b0 vss carray7_cdac7", ["xarray.mid", "xarray.mid_t"]),
])
def test_middle_nodes_of_both_netlists(tmp_path, body, nodes):
    path = tmp_path / "cdac7.spice"
    path.write_text(BLOCK.format(body=body))
    assert ngspice.middle_nodes(path) == nodes
    assert ngspice.middle_start(path, "vdd * 0.25") == (f".ic v(xdut.{nodes[0]})={{(vdd * 0.25) / 2}} "
                                                        f"v(xdut.{nodes[1]})={{(vdd * 0.25) / 2}}")


@pytest.mark.parametrize("text", [BLOCK.format(body="X2 top xarray_mid c l=1 w=1"),
                                  BLOCK.format(body="X2 top n1 c l=1 w=1"),
                                  ".subckt other a b\n.ends other\n", ""])
def test_a_netlist_without_both_middle_nodes_fails(tmp_path, text):
    path = tmp_path / "cdac7.spice"
    path.write_text(text)
    with pytest.raises(ngspice.SimulationError):
        ngspice.middle_nodes(path)


def test_a_missing_netlist_fails(tmp_path):
    with pytest.raises(ngspice.SimulationError, match="missing"):
        ngspice.middle_nodes(tmp_path / "none.spice")
