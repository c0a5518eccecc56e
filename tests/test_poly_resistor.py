import re
import shutil
import subprocess
import tomllib
from pathlib import Path

import klayout.db as db
import pytest

from mostrix import geometry
from mostrix.cells import poly_resistor
from mostrix.kits import KitError
from mostrix.layout import LayoutError
from test_schematics import netlist_lines, number, parse_subckt, run_netlister

ROOT = Path(__file__).resolve().parent.parent
CONFIG = "signoff/prim_sky130.toml"
CELLS = sorted(poly_resistor.SIGNED_OFF)
DEVICE = {"high": "sky130_fd_pr__res_high_po", "xhigh": "sky130_fd_pr__res_xhigh_po"}

# Hand figure of the signed-off poly_resistor at tt (res nom): two segments of 2.85 x 3.13 um.
# weff = 2.85 - 0.001 = 2.849 um. Body: 325 ohm/sq x (3.13 + 0.247) / 2.849 = 385.23 ohm.
# Head: 345.83 ohm/sq / (2.849 + 0.156) um = 115.09 ohm. R = 2 x (385.23 + 115.09) = 1000.6 ohm.
HAND = {"width": 2.85, "length": 3.13, "segments": 2, "ohm": 1000.6}


def library():
    config = tomllib.loads((ROOT / CONFIG).read_text())
    return config["library"]


@pytest.fixture(scope="module")
def extracted(kit, tmp_path_factory):
    """Builds a cell where CONFIG expects it, netlists its schematic and returns (GDS, extracted text)."""
    done = {}

    def get(cell):
        if cell in done:
            return done[cell]
        paths = library()
        assert cell in paths["cells"], f"{CONFIG} does not list {cell}"
        gds = ROOT / paths["layout"].format(cell=cell)
        netlist = ROOT / paths["schematic"].format(cell=cell)
        layout = db.Layout()
        layout.dbu = 0.001
        poly_resistor.build(kit, layout, tmp_path_factory.mktemp(cell), name=cell)
        gds.parent.mkdir(parents=True, exist_ok=True)
        layout.write(str(gds))
        netlist.parent.mkdir(parents=True, exist_ok=True)
        netlist.write_text(run_netlister(cell, tmp_path_factory.mktemp(f"{cell}_netlist")))

        result = subprocess.run(["signoff", "extract", CONFIG, cell], cwd=ROOT, capture_output=True, text=True)
        assert result.returncode == 0, result.stdout + result.stderr
        path = ROOT / "build/extracted" / f"{cell}.spice"
        assert path.is_file(), f"signoff extract wrote no {path}"
        done[cell] = (gds, path.read_text())
        return done[cell]

    return get


def parse_extracted(text):
    """(ports, resistors) of a flat extracted netlist; each resistor is (instance, nets, model, params)."""
    lines = netlist_lines(text)
    ports, resistors = None, []
    for line in lines:
        words = line.split()
        head = words[0].lower()
        if head == ".subckt":
            ports = words[2:]
        elif head == ".ends":
            continue
        elif head.startswith("x"):
            positional = [word for word in words if "=" not in word]
            params = {key.lower(): value for key, value in (word.split("=", 1) for word in words if "=" in word)}
            instance, *nets, model = positional
            resistors.append((instance, nets, model, params))
        elif head.startswith("c"):
            assert len(words) == 4, f"unparsed capacitor: {line!r}"
            float(words[3])
        else:
            raise AssertionError(f"unexpected line in the extracted netlist: {line!r}")
    assert ports is not None, "no .subckt line"
    return ports, resistors


def assert_series(resistors, start, end):
    """The two ends of the resistors form one chain from START to END."""
    remaining = list(resistors)
    net = start
    while remaining:
        touching = [resistor for resistor in remaining if net in resistor[1][:2]]
        assert len(touching) == 1, f"{len(touching)} segments meet at {net}"
        remaining.remove(touching[0])
        first, second = touching[0][1][:2]
        net = second if first == net else first
    assert net == end, f"the chain from {start} ends on {net}, not {end}"


def model_width(model, kind):
    match = re.fullmatch(rf"{DEVICE[kind]}_(\d+)p(\d\d)", model)
    assert match, f"{model} is not a fixed-width {DEVICE[kind]}"
    return float(f"{match.group(1)}.{match.group(2)}")


# extracted devices

@pytest.mark.parametrize("cell", CELLS)
def test_extracted_sizes_match_the_request(extracted, cell):
    asked = poly_resistor.SIGNED_OFF[cell]
    _, text = extracted(cell)
    ports, resistors = parse_extracted(text)
    assert ports == ["p", "n", "b"]
    assert len(resistors) == asked["segments"]
    for instance, nets, model, params in resistors:
        assert len(nets) == 3 and nets[2] == "b", instance
        assert model_width(model, asked["kind"]) == pytest.approx(asked["width"], rel=0.01), instance
        if "w" in params:
            assert number(params["w"]) == pytest.approx(asked["width"], rel=0.01), instance
        assert number(params["l"]) == pytest.approx(asked["length"], rel=0.01), instance
    assert_series(resistors, "p", "n")


@pytest.mark.parametrize("cell", CELLS)
def test_drawn_cell(kit, extracted, cell):
    gds, _ = extracted(cell)
    layout = db.Layout()
    layout.read(str(gds))
    top = layout.cell(cell)

    labels = {}
    for index in layout.layer_indexes():
        for shape in top.shapes(index).each():
            if shape.is_text():
                labels[shape.text_string] = (layout.get_info(index).layer, layout.get_info(index).datatype)
    assert labels == {port: kit.layer("met1_label") for port in poly_resistor.PORTS}

    # no wiring of our own over a resistor body
    bodies = db.Region(top.begin_shapes_rec(layout.layer(*kit.layer("poly_res"))))
    assert not bodies.is_empty()
    for metal in ("li1", "met1"):
        own = db.Region(top.shapes(layout.layer(*kit.layer(metal))))
        assert (own & bodies).is_empty(), f"{metal} of {cell} crosses a resistor body"

    result = geometry.check_ring(gds, cell, f"{cell}_ring", kit)
    assert result.ok, result.messages


# schematics

@pytest.mark.parametrize("cell", CELLS)
def test_schematic_sizes_match_the_layout(kit, cell, tmp_path):
    asked = poly_resistor.SIGNED_OFF[cell]
    name, ports, devices = parse_subckt(run_netlister(cell, tmp_path))
    assert name == cell
    assert ports == ["p", "n", "b"]
    assert len(devices) == asked["segments"]
    for instance, nets, model, params in devices:
        assert model == poly_resistor.generator_name(kit, asked["kind"], asked["width"]), instance
        assert model_width(model, asked["kind"]) == pytest.approx(asked["width"])
        assert nets[2] == "b", instance
        sizes = {key.lower(): number(value) for key, value in params.items()}
        assert sizes["l"] == pytest.approx(asked["length"]), instance
        assert sizes.get("mult", 1) == 1 and sizes.get("m", 1) == 1, instance
    assert_series(devices, "p", "n")


# resistance

def test_model_reader_gives_the_kit_values(kit):
    model = kit.poly_res_model()
    assert model["rsh"] == pytest.approx(325.0)
    assert model["head_rsh"] == pytest.approx(345.8312)
    assert model["dl"] == pytest.approx(0.247)
    assert model["head_dw"] == pytest.approx(0.1558)


def test_resistance_against_the_hand_figure(kit):
    assert poly_resistor.SIGNED_OFF["poly_resistor"] == {"kind": "high", **{key: HAND[key] for key in ("width", "length", "segments")}}
    value = poly_resistor.resistance(kit, HAND["width"], HAND["length"], HAND["segments"])
    assert value == pytest.approx(HAND["ohm"], rel=0.05)


def test_resistance_follows_the_res_corners(kit):
    values = {corner: poly_resistor.resistance(kit, 0.69, 5.0, 3, corner) for corner in ("low", "nom", "high")}
    assert values["low"] < values["nom"] < values["high"]


def test_resistance_of_xhigh_is_refused(kit):
    with pytest.raises(LayoutError, match="modelled for res_high_po only"):
        poly_resistor.resistance(kit, 0.69, 5.0, 3, kind="xhigh")


def test_extracted_poly_resistor_in_ngspice(kit, extracted, tmp_path):
    assert shutil.which("ngspice"), "ngspice is not on PATH"
    _, text = extracted("poly_resistor")
    netlist = tmp_path / "poly_resistor.spice"
    netlist.write_text(text)
    deck = tmp_path / "op.sp"
    deck.write_text(
        "* poly_resistor, extracted, 1 V across p and n at tt\n"
        f".lib {kit.models} tt\n"
        f".include {netlist}\n"
        ".options num_threads=1\n"
        "x1 p 0 0 poly_resistor\n"
        "v1 p 0 1\n"
        ".control\n"
        "set num_threads=1\n"
        "op\n"
        "print -i(v1)\n"
        ".endc\n"
        ".end\n"
    )
    result = subprocess.run(["ngspice", "-b", str(deck)], cwd=tmp_path, capture_output=True, text=True)
    assert result.returncode == 0, result.stdout + result.stderr
    found = re.findall(r"^-i\(v1\)\s*=\s*(\S+)$", result.stdout, re.MULTILINE)
    assert len(found) == 1, result.stdout + result.stderr
    assert 1.0 / float(found[0]) == pytest.approx(HAND["ohm"], rel=0.10)


# the model reader on a damaged copy of the kit's files

@pytest.fixture
def model_copy(kit, tmp_path):
    source = kit.models.parent / "continuous"
    for name in ("parameters_res_nom.spice", "models_resistors.spice"):
        shutil.copy(source / name, tmp_path / name)
    return tmp_path


@pytest.mark.parametrize("name, old, new, message", [
    ("models_resistors.spice", "rhead_ps = 345.8312", "rhead_ps = 345.83.12", "rhead_ps is not a number"),
    ("models_resistors.spice", "+ leff = {l+0.247}", "", "0 lines that give leff"),
    ("models_resistors.spice", ".subckt  sky130_fd_pr__res_high_po ", ".subckt  sky130_fd_pr__res_hi_po ", "no subcircuit"),
    ("parameters_res_nom.spice", "sw_sky130_fd_pr__res_high_po_rs = {325.0+", "sw_sky130_fd_pr__res_high_po_rs = {325.0*", "0 lines that give sw_sky130_fd_pr__res_high_po_rs"),
])
def test_model_reader_refuses_a_garbled_file(kit, model_copy, name, old, new, message):
    path = model_copy / name
    text = path.read_text()
    assert text.count(old) == 1
    path.write_text(text.replace(old, new))
    with pytest.raises(KitError, match=message):
        kit.poly_res_model(folder=model_copy)


def test_model_reader_refuses_a_repeated_line(kit, model_copy):
    path = model_copy / "parameters_res_nom.spice"
    line = next(line for line in path.read_text().splitlines() if "sw_poly_head_res" in line)
    path.write_text(path.read_text() + line + "\n")
    with pytest.raises(KitError, match="2 lines that give sw_poly_head_res"):
        kit.poly_res_model(folder=model_copy)


def test_model_reader_refuses_a_missing_file(kit, model_copy):
    (model_copy / "models_resistors.spice").unlink()
    with pytest.raises(KitError, match="models_resistors.spice can't be read"):
        kit.poly_res_model(folder=model_copy)


def test_model_reader_refuses_an_unknown_corner(kit):
    with pytest.raises(KitError, match="res corner 'typical' is not one of"):
        kit.poly_res_model("typical")


# ranges

def test_signed_off_cells_hold_every_end(kit):
    sizes = poly_resistor.SIGNED_OFF.values()
    widths = kit.poly_res["widths"]
    assert {size["kind"] for size in sizes} == set(poly_resistor.KINDS)
    assert {min(widths), max(widths)} <= {size["width"] for size in sizes}
    assert {kit.poly_res["l_min"], poly_resistor.LENGTH_MAX} <= {size["length"] for size in sizes}
    assert {1, poly_resistor.SEGMENTS_MAX} <= {size["segments"] for size in sizes}


@pytest.mark.parametrize("kind, width, length, segments", [
    ("high", 0.35, 0.51, 1),
    ("xhigh", 5.73, 20.0, 16),
    ("high", 1.41, 19.99, 15),
    ("xhigh", 0.69, 0.52, 2),
])
def test_sizes_just_inside_are_accepted(kit, kind, width, length, segments):
    poly_resistor.check(kit, kind, width, length, segments)


@pytest.mark.parametrize("parameters, message", [
    ({"width": 0.34}, r"width = 0.34 um is not one of the kit's standard widths \(0.35, 0.69, 1.41, 2.85, 5.73 um\)"),
    ({"width": 5.74}, r"width = 5.74 um is not one of the kit's standard widths"),
    ({"width": 0.7}, r"width = 0.7 um is not one of the kit's standard widths"),
    ({"length": 0.5}, r"length = 0.5 um is outside 0.51 to 20.00 um"),
    ({"length": 20.01}, r"length = 20.01 um is outside 0.51 to 20.00 um"),
    ({"length": 3.135}, r"length = 3.135 um is off the 0.01 um grid"),
    ({"segments": 0}, r"segments = 0 must be a whole number from 1 to 16"),
    ({"segments": 17}, r"segments = 17 must be a whole number from 1 to 16"),
    ({"segments": 2.0}, r"segments = 2.0 must be a whole number from 1 to 16"),
    ({"kind": "medium"}, r"kind must be one of 'high', 'xhigh', not 'medium'"),
])
def test_sizes_outside_are_refused(kit, tmp_path, parameters, message):
    run = tmp_path / "run"
    with pytest.raises(LayoutError, match=message):
        poly_resistor.build(kit, db.Layout(), run, **parameters)
    assert not run.exists()
