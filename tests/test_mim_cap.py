import math
import os
import re
import subprocess
from pathlib import Path

import klayout.db as db
import pytest

from mostrix.cells import mim_cap
from mostrix.kits import KitError
from mostrix.layout import LayoutError
from test_schematics import number, parse_subckt, run_netlister

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests/cases/mim_model"
CONFIG = "signoff/prim_sky130.toml"
MIM = "sky130_fd_pr__cap_mim_m3_1"

# mim_cap by hand, 6.92 x 6.92 um: 47.886 um2 at 2.0 fF/um2, 27.68 um of edge at 0.15 fF/um
# and 0.045 fF at the corners, so C = 95.773 + 4.152 + 0.045 = 99.97 fF
HAND = 99.97


def draw(kit, directory, name, **sizes):
    layout = db.Layout()
    layout.dbu = 0.001
    mim_cap.build(kit, layout, directory / "run" / name, name=name, **sizes)
    path = directory / f"{name}.gds"
    layout.write(str(path))
    return path


def read_back(kit, path, name):
    """Labels of the top cell as {text: (layer, point)}, and the flat region of each layer named."""
    layout = db.Layout()
    layout.read(str(path))
    top = layout.cell(name)
    texts = []
    for index in layout.layer_indexes():
        info = layout.get_info(index)
        for shape in top.shapes(index).each():
            if shape.is_text():
                texts.append((shape.text_string, (info.layer, info.datatype), shape.text_dpos))
    labels = {text: (layer, point) for text, layer, point in texts}
    assert len(labels) == len(texts), f"a port is labelled twice in {path}"
    regions = {}
    for layer in ("capm", "met3", "met4", "met3_pin", "met4_pin"):
        regions[layer] = db.Region(top.begin_shapes_rec(layout.layer(*kit.layer(layer)))).merged()
    return labels, regions, layout.dbu


@pytest.fixture(scope="module")
def signed_off(kit, tmp_path_factory):
    directory = tmp_path_factory.mktemp("mim")
    return {name: draw(kit, directory, name) for name in mim_cap.SIGNED_OFF}


def on(region, point, dbu):
    spot = db.Point(round(point.x / dbu), round(point.y / dbu))
    return any(polygon.inside(spot) for polygon in region.each())


def capm_size(regions, dbu):
    assert regions["capm"].count() == 1
    box = regions["capm"].bbox()
    return box.width() * dbu, box.height() * dbu


@pytest.mark.parametrize("cell", sorted(mim_cap.SIGNED_OFF))
def test_signed_off_cells(kit, signed_off, cell):
    labels, regions, dbu = read_back(kit, signed_off[cell], cell)
    assert sorted(labels) == sorted(mim_cap.PORTS)
    assert labels["c1"][0] == kit.layer("met4_label")
    assert labels["c0"][0] == kit.layer("met3_label")
    sizes = mim_cap.SIGNED_OFF[cell]
    assert capm_size(regions, dbu) == pytest.approx((sizes["w"], sizes["l"]))

    # c1 sits on the top plate over the capm, c0 on the bottom plate beside it
    c1, c0 = labels["c1"][1], labels["c0"][1]
    assert on(regions["met4"], c1, dbu) and on(regions["met4_pin"], c1, dbu) and on(regions["capm"], c1, dbu)
    assert on(regions["met3"], c0, dbu) and on(regions["met3_pin"], c0, dbu) and not on(regions["capm"], c0, dbu)


@pytest.mark.parametrize("cell", sorted(mim_cap.SIGNED_OFF))
def test_schematic_carries_the_sizes(cell, tmp_path):
    name, ports, devices = parse_subckt(run_netlister(cell, tmp_path))
    assert name == cell
    assert ports == list(mim_cap.PORTS)
    assert len(devices) == 1
    _, nets, model, params = devices[0]
    assert model == MIM

    # the kit symbol's first pin is the top plate
    assert nets == ["c1", "c0"]
    sizes = {key.lower(): number(value) for key, value in params.items()}
    assert sizes["w"] == pytest.approx(mim_cap.SIGNED_OFF[cell]["w"])
    assert sizes["l"] == pytest.approx(mim_cap.SIGNED_OFF[cell]["l"])
    assert sizes.get("m", 1) == 1


def test_first_cell_is_the_square_nearest_100_ff(kit):
    side = mim_cap.square_side(kit, 100.0)
    assert mim_cap.SIGNED_OFF["mim_cap"] == {"w": side, "l": side}
    assert side == pytest.approx(6.92)


# 6.92 um gives 99.97 fF and 6.93 um gives 100.25 fF, so each target lies nearer one of them
@pytest.mark.parametrize("target, side", [(100.05, 6.92), (100.2, 6.93)])
def test_square_side_takes_the_nearer_step(kit, target, side):
    assert mim_cap.square_side(kit, target) == pytest.approx(side)


def test_square_side_refuses_a_value_out_of_range(kit):
    with pytest.raises(LayoutError, match="is outside 2.0 to 30.0 um"):
        mim_cap.square_side(kit, 5.0)


def test_capacitance_by_hand(kit):
    assert mim_cap.capacitance(kit.mim_model(), 6.92, 6.92) == pytest.approx(HAND, rel=0.02)


def test_cap_corners_order(kit):
    low, nominal, high = (mim_cap.capacitance(kit.mim_model(corner), 6.92, 6.92) for corner in ("low", "nom", "high"))
    assert low < nominal < high


def test_reader_on_a_written_case(kit):
    model = kit.mim_model(folder=CASES / "valid")
    assert model["area"] == pytest.approx(2.5)
    assert model["dw"] == pytest.approx(0.1)
    assert model["perimeter"] == pytest.approx(0.125)


@pytest.mark.parametrize("case, message", [
    ("garbled", "0 lines that give sw_cap_mim_ca"),
    ("missing_dw", "0 lines that give sw_cap_mim_dw"),
    ("changed", "no longer one capacitor"),
    ("absent", "can't be read"),
])
def test_reader_refuses_bad_model_files(kit, case, message):
    with pytest.raises(KitError, match=message):
        kit.mim_model(folder=CASES / case)


def test_reader_refuses_unknown_corner(kit):
    with pytest.raises(KitError, match="cap corner 'typical'"):
        kit.mim_model("typical")


def extracted(cell):
    result = subprocess.run(["signoff", "extract", CONFIG, cell], cwd=ROOT, capture_output=True, text=True)
    assert result.returncode == 0, result.stdout + result.stderr
    path = ROOT / "build/extracted" / f"{cell}.spice"
    assert path.is_file(), f"signoff extract wrote no {path}"
    return path


def wiring_seen_from(path, net, grounded):
    """fF of the extracted wiring capacitors on NET whose other end is grounded."""
    total, devices = 0.0, []
    for line in path.read_text().splitlines():
        words = line.split()
        if not words or words[0].startswith("*") or words[0].lower() in (".subckt", ".ends"):
            continue
        kind = words[0][0].upper()
        if kind == "X":
            devices.append(words)
        elif kind == "C":
            ends = set(words[1:3])
            if net in ends and len(ends - {net} - set(grounded)) == 0:
                total += float(words[3]) * 1e15
        elif kind != "R":
            pytest.fail(f"unexpected line in {path}: {line}")
    return total, devices


def test_extracted_capacitance(kit, tmp_path):
    path = extracted("mim_cap")
    wiring, devices = wiring_seen_from(path, "c1", {"c0", "untied_substrate", "0"})
    assert len(devices) == 1 and devices[0][1:4] == ["c1", "c0", MIM]
    assert wiring > 0

    frequency = 100e6
    deck = tmp_path / "ac.sp"
    deck.write_text(
        "mim_cap seen from c1 with c0 grounded\n"
        f".lib {kit.models} tt\n"
        f".include {path}\n"
        "vdrive c1 0 dc 0 ac 1\n"
        "x1 c1 0 mim_cap\n"
        ".control\n"
        "set num_threads=1\n"
        f"ac lin 1 {frequency:g} {frequency:g}\n"
        f"let farad = imag(-i(vdrive)) / (2 * pi * {frequency:g})\n"
        "print farad\n"
        ".endc\n"
        ".end\n"
    )
    result = subprocess.run(
        ["ngspice", "-b", str(deck)], cwd=tmp_path, capture_output=True, text=True,
        env=dict(os.environ, OMP_NUM_THREADS="1"),
    )
    assert result.returncode == 0, result.stdout + result.stderr
    found = re.findall(r"^farad\s*=\s*(\S+)$", result.stdout, re.MULTILINE)
    assert len(found) == 1, result.stdout + result.stderr
    simulated = float(found[0]) * 1e15

    assert simulated == pytest.approx(HAND + wiring, rel=0.10)


# both ends of each range are signed off whole; these sit one grid step inside
@pytest.mark.parametrize("w, l", [(2.01, 29.99), (29.99, 2.01)])
def test_range_ends_inside(kit, tmp_path, w, l):
    path = draw(kit, tmp_path, "mim", w=w, l=l)
    labels, regions, dbu = read_back(kit, path, "mim")
    assert sorted(labels) == sorted(mim_cap.PORTS)
    assert capm_size(regions, dbu) == pytest.approx((w, l))


@pytest.mark.parametrize("sizes, message", [
    ({"w": 1.99}, r"mim_cap w = 1.99 um is outside 2.0 to 30.0 um"),
    ({"w": 30.01}, r"mim_cap w = 30.01 um is outside 2.0 to 30.0 um"),
    ({"l": 1.99}, r"mim_cap l = 1.99 um is outside 2.0 to 30.0 um"),
    ({"l": 30.01}, r"mim_cap l = 30.01 um is outside 2.0 to 30.0 um"),
    ({"w": 6.925}, r"mim_cap w = 6.925 um is off the 0.01 um grid"),
    ({"l": 7.001}, r"mim_cap l = 7.001 um is off the 0.01 um grid"),
    ({"w": "7"}, r"mim_cap w = '7' is not a size in um"),
    ({"l": math.nan}, r"mim_cap l = nan is not a size in um"),
    ({"nf": 2}, r"mim_cap takes w and l, not nf"),
])
def test_refuses_bad_sizes(kit, tmp_path, sizes, message):
    with pytest.raises(LayoutError, match=message):
        mim_cap.build(kit, db.Layout(), tmp_path / "run", **sizes)
