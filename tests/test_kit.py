import pytest

from shimtile import kit


def test_mim_2x2_against_hand_figure():
    # hand figure: 2 fF/um2 x (2 + 0.15) um x (2 + 0.15) um
    mim = kit.mim("nom")
    assert mim.capacitance(2.0, 2.0) == pytest.approx(9.245e-15, rel=1e-9)
    assert mim.capacitance(4.0, 4.0) == pytest.approx(2e-15 * 4.15 ** 2, rel=1e-9)


def test_passive_corners_order():
    low, nom, high = (kit.mim(p).capacitance(4.0, 4.0) for p in ("low", "nom", "high"))
    assert low < nom < high


def test_mismatch_falls_with_area():
    mim = kit.mim()
    assert mim.sigma(1.0, 1.0) > mim.sigma(4.0, 4.0)
    assert mim.sigma(4.0, 4.0) == pytest.approx(mim.mismatch / 4.15)


def test_missing_pdk_root(monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(kit.KitError, match="PDK_ROOT"):
        kit.mim()


def test_pdk_root_without_process(monkeypatch, tmp_path):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(kit.KitError, match="sky130A"):
        kit.mim()


def test_missing_model_file(monkeypatch, kit_copy):
    monkeypatch.setenv("PDK_ROOT", str(kit_copy))
    kit.mim()
    (kit_copy / "sky130A/libs.tech/combined/continuous/parameters_cap_nom.spice").unlink()
    with pytest.raises(kit.KitError, match="missing"):
        kit.mim()


def test_garbled_parameter(monkeypatch, kit_copy):
    monkeypatch.setenv("PDK_ROOT", str(kit_copy))
    path = kit_copy / "sky130A/libs.tech/combined/continuous/parameters_cap_nom.spice"
    path.write_text(path.read_text().replace("sw_cap_mim_ca", "sw_cap_mim_xx"))
    with pytest.raises(kit.KitError, match="sw_cap_mim_ca"):
        kit.mim()
    path.write_text(path.read_text().replace("sw_cap_mim_xx = {", "sw_cap_mim_ca = {import os+"))
    with pytest.raises(kit.KitError, match="cannot"):
        kit.mim()


def test_garbled_mismatch(monkeypatch, kit_copy):
    monkeypatch.setenv("PDK_ROOT", str(kit_copy))
    path = kit_copy / "sky130A/libs.tech/combined/continuous/models_global.spice"
    path.write_text(path.read_text().replace("sw_mm_cmim = 4.700e-03", "sw_mm_cmim = e-"))
    with pytest.raises(kit.KitError, match="sw_mm_cmim"):
        kit.mim()


def test_unknown_passives():
    with pytest.raises(kit.KitError):
        kit.mim("typ")
