import importlib
import os
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
NETLIST = ROOT / "scripts" / "netlist.sh"
NFET = "sky130_fd_pr__nfet_01v8"


def run_netlister(cell, tmp_path):
    # an empty HOME, as on a fresh CI runner
    home = tmp_path / "home"
    home.mkdir()
    env = dict(os.environ, HOME=str(home))
    out = tmp_path / f"{cell}.spice"
    result = subprocess.run(
        [str(NETLIST), str(ROOT / "xschem" / f"{cell}.sch"), str(out)],
        cwd=ROOT, env=env, capture_output=True, text=True,
    )
    assert result.returncode == 0, result.stdout + result.stderr
    return out.read_text()


def netlist_lines(text):
    """The lines of a netlist without comments, each continuation joined to its line."""
    lines = []
    for raw in text.splitlines():
        line = raw.strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            assert lines, f"continuation with nothing to continue: {raw!r}"
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def parse_subckt(text):
    """Return (name, ports, devices) of the single .subckt in a netlist.

    Each device is (instance, nets, model, params). Any line that is neither
    a comment, a device nor the .subckt/.ends pair is an error.
    """
    lines = netlist_lines(text)

    assert lines and lines[0].lower().startswith(".subckt "), f"no leading .subckt in:\n{text}"
    assert lines[-1].lower() == ".ends", f"no trailing .ends in:\n{text}"
    _, name, *ports = lines[0].split()

    devices = []
    for line in lines[1:-1]:
        words = line.split()
        assert words[0][0].upper() in "XMR", f"unexpected line: {line!r}"
        positional = [word for word in words if "=" not in word]
        params = dict(word.split("=", 1) for word in words if "=" in word)
        assert len(params) == len(words) - len(positional), f"unparsed words: {line!r}"
        instance, *nets, model = positional
        devices.append((instance, nets, model, params))
    return name, ports, devices


def number(value):
    try:
        return float(value)
    except ValueError:
        pytest.fail(f"parameter {value!r} is not a plain number")


@pytest.fixture(scope="module")
def cross_pair(tmp_path_factory):
    return parse_subckt(run_netlister("cross_pair", tmp_path_factory.mktemp("cross_pair")))


def test_cross_pair_ports(cross_pair):
    name, ports, _ = cross_pair
    assert name == "cross_pair"
    assert ports == ["d1", "d2", "g1", "g2", "s", "b"]


def test_cross_pair_devices(cross_pair):
    _, _, devices = cross_pair
    assert [model for _, _, model, _ in devices] == [NFET, NFET]

    # drain gate source body
    nets = {instance.upper(): terminals for instance, terminals, _, _ in devices}
    assert nets == {
        "XM1": ["d1", "g1", "s", "b"],
        "XM2": ["d2", "g2", "s", "b"],
    }

    for instance, _, _, params in devices:
        sizes = {key.lower(): number(value) for key, value in params.items()}
        assert sizes["l"] == pytest.approx(0.15), instance
        assert sizes["nf"] == 8, instance
        assert sizes["w"] == pytest.approx(40.0), instance
        assert sizes.get("m", 1) == 1, instance


@pytest.mark.parametrize("cell", sorted(importlib.import_module("mostrix.cells.cross_pair").SIGNED_OFF))
def test_cross_pair_sizes_match_the_layout(cell, tmp_path):
    signed_off = importlib.import_module("mostrix.cells.cross_pair").SIGNED_OFF[cell]
    name, ports, devices = parse_subckt(run_netlister(cell, tmp_path))
    assert name == cell
    assert ports == ["d1", "d2", "g1", "g2", "s", "b"]
    assert [d[1] for d in devices] == [["d1", "g1", "s", "b"], ["d2", "g2", "s", "b"]]

    # the kit symbol takes W as the total over all fingers
    for instance, _, model, params in devices:
        assert model == NFET
        sizes = {key.lower(): number(value) for key, value in params.items()}
        assert sizes["l"] == pytest.approx(signed_off["l"]), instance
        assert sizes["nf"] == signed_off["fingers"], instance
        assert sizes["w"] == pytest.approx(signed_off["w"] * signed_off["fingers"]), instance
        assert sizes.get("m", 1) == 1, instance


@pytest.mark.parametrize("cell", sorted(importlib.import_module("mostrix.cells.guarded").SIGNED_OFF))
def test_guarded_cells_match_the_layout(cell, tmp_path):
    guarded = importlib.import_module("mostrix.cells.guarded")
    name, ports, devices = parse_subckt(run_netlister(cell, tmp_path))
    assert name == cell
    assert ports == guarded.ports(cell)
    assert len(devices) == 1
    _, nets, model, params = devices[0]
    assert model == f"sky130_fd_pr__{guarded.SIGNED_OFF[cell]['device']}_01v8"
    assert nets == ["d", "g", "s", "b"]
    sizes = {key.lower(): number(value) for key, value in params.items()}
    assert sizes["w"] == pytest.approx(guarded.DEVICE["w"] * guarded.DEVICE["nf"])
    assert sizes["l"] == pytest.approx(guarded.DEVICE["l"])
    assert sizes["nf"] == guarded.DEVICE["nf"]


@pytest.mark.parametrize("cell", sorted(importlib.import_module("mostrix.cells.mirror").SIGNED_OFF))
def test_mirror_sizes_match_the_layout(cell, tmp_path):
    sizes = importlib.import_module("mostrix.cells.mirror").SIGNED_OFF[cell]
    name, ports, devices = parse_subckt(run_netlister(cell, tmp_path))
    assert name == cell
    assert ports == ["in", "out", "s", "b"]
    assert [d[1] for d in devices] == [["in", "in", "s", "b"], ["out", "in", "s", "b"]]
    for (instance, _, model, params), multiple in zip(devices, (1, sizes["ratio"])):
        assert model == f"sky130_fd_pr__{sizes['mos']}_01v8"
        values = {key.lower(): number(value) for key, value in params.items()}
        assert values["l"] == pytest.approx(sizes["l"]), instance
        assert values["nf"] == sizes["fingers"] * multiple, instance
        assert values["w"] == pytest.approx(sizes["w"] * sizes["fingers"] * multiple), instance


@pytest.mark.parametrize("cell", sorted(importlib.import_module("mostrix.cells.bank").SIGNED_OFF))
def test_bank_unit_sizes_match_the_layout(cell, tmp_path):
    from mostrix.cells import bank, mim_cap
    from mostrix.kits import get_kit

    sizes = bank.SIGNED_OFF[cell]
    name, ports, devices = parse_subckt(run_netlister(cell, tmp_path))
    assert name == cell
    assert ports == ["t", "g", "vb", "vss"]
    by_model = {}
    for instance, nets, model, params in devices:
        by_model.setdefault(model, []).append((nets, {key.lower(): number(value) for key, value in params.items()}))

    side = mim_cap.square_side(get_kit("sky130"), sizes["capacitance"] * sizes["weight"])
    [(nets, params)] = by_model["sky130_fd_pr__cap_mim_m3_1"]
    assert nets == ["t", "x"] and params["w"] == pytest.approx(side) and params["l"] == pytest.approx(side)

    width, fingers = bank.switch_fingers(sizes["w"], sizes["fingers"], sizes["weight"])
    [(nets, params)] = by_model["sky130_fd_pr__nfet_01v8"]
    assert nets == ["x", "g", "vss", "vss"]
    assert params["nf"] == fingers and params["w"] == pytest.approx(width * fingers) and params["l"] == pytest.approx(bank.SWITCH_L)

    resistors = by_model["sky130_fd_pr__res_xhigh_po_0p35"]
    assert len(resistors) == bank.BIAS["segments"]
    assert all(params["l"] == pytest.approx(bank.BIAS["length"]) for _, params in resistors)
    # x to mid to vb, bodies on vss
    assert sorted(nets for nets, _ in resistors) == [["mid", "x", "vss"], ["vb", "mid", "vss"]]


@pytest.mark.parametrize("cell", sorted(importlib.import_module("mostrix.cells.transformer").SIGNED_OFF))
def test_transformer_markers_match_the_layout(cell, tmp_path):
    transformer = importlib.import_module("mostrix.cells.transformer")
    spec = transformer.SIGNED_OFF[cell]
    name, ports, devices = parse_subckt(run_netlister(cell, tmp_path))
    assert name == cell
    assert ports == list(transformer.PORTS)
    found = {}
    for instance, nets, model, params in devices:
        assert model == "sky130_fd_pr__res_generic_m5", instance
        sizes = {key.lower(): number(value) for key, value in params.items()}
        found[frozenset(nets)] = (sizes["w"], sizes["l"])
    assert found == {
        frozenset(("p1", "pct")): (spec["primary"]["width"], transformer.MARKER),
        frozenset(("pct", "p2")): (spec["primary"]["width"], transformer.MARKER),
        frozenset(("s1", "sct")): (spec["secondary"]["width"], transformer.MARKER),
        frozenset(("sct", "s2")): (spec["secondary"]["width"], transformer.MARKER),
    }
