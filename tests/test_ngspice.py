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
