import pytest

from mostrix.kits import KitError, get_kit


def test_sky130_layers_and_files():
    kit = get_kit("sky130")
    assert kit.layer("met1") == (68, 20)
    assert kit.layer("tap") == (65, 44)
    assert kit.magicrc.is_file()
    assert kit.xschemrc.is_file()
    assert kit.models.is_file()


def test_unknown_kit_is_refused():
    with pytest.raises(KitError, match="unknown process kit 'nokit'"):
        get_kit("nokit")


def test_kit_without_pdk_root(monkeypatch):
    monkeypatch.delenv("PDK_ROOT")
    with pytest.raises(KitError, match="PDK_ROOT is not set"):
        get_kit("sky130")


def test_kit_missing_under_pdk_root(monkeypatch, tmp_path):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(KitError, match="is not installed"):
        get_kit("sky130")


def test_unknown_layer_is_refused():
    with pytest.raises(KeyError, match="no layer called 'met9'"):
        get_kit("sky130").layer("met9")


def test_grid_snap():
    kit = get_kit("sky130")
    assert kit.snap(0.1234) == pytest.approx(0.125)
    assert kit.on_grid(0.155)
    assert not kit.on_grid(0.1552)
