import pytest

from mostrix import magic
from mostrix.kits import get_kit


def test_device_is_written(tmp_path):
    kit = get_kit("sky130")
    paths = magic.generate(kit, {"one": (kit.devices["nfet"], {"w": 1.0, "l": 0.15, "nf": 2})}, tmp_path / "run")
    assert paths["one"].stat().st_size > 0


def test_unknown_device_fails(tmp_path):
    kit = get_kit("sky130")
    with pytest.raises(magic.MagicError, match="did not write"):
        magic.generate(kit, {"bad": ("sky130_fd_pr__nofet", {"w": 1.0})}, tmp_path / "run")
    assert "No import routine" in (tmp_path / "run/magic.out").read_text()


def test_magic_missing_from_path(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    kit = get_kit("sky130")
    with pytest.raises(magic.MagicError, match="not on PATH"):
        magic.generate(kit, {"one": (kit.devices["nfet"], {"w": 1.0})}, tmp_path / "run")
