import math
import re
import shutil
import subprocess
from pathlib import Path

import klayout.db as db
import numpy
import pytest

from mostrix.models import routes
from mostrix.models import transformer as model_module
from mostrix.models.routes import RoutesError

CASES = Path(__file__).resolve().parent / "cases" / "routes"
MU0 = 4e-7 * math.pi
F0 = 1.9e9
LOW = 1e6
MET5_THICKNESS = 1.26
MET5_RSH = 0.0275


def inductance(kit, name, frequency=F0):
    names, matrix = routes.impedances(kit, routes.read(CASES / f"{name}.json"), frequency)
    return names, matrix.imag / (2 * math.pi * frequency)


# hand figures

def greenhouse_bar(length, width, thickness):
    size = width + thickness
    return MU0 / (2 * math.pi) * length * 1e-6 * (math.log(2 * length / size) + 0.50049 + size / (3 * length))


def grover_mutual(length, distance):
    ratio = distance / length
    return MU0 / (2 * math.pi) * length * 1e-6 * (math.asinh(1 / ratio) - math.sqrt(1 + ratio ** 2) + ratio)


def test_hand_figures():
    # a 50 um x 10 um met5 bar, and two of them 50 um apart
    assert greenhouse_bar(50, 10, MET5_THICKNESS) == pytest.approx(27.59e-12, rel=1e-3, abs=0)
    assert grover_mutual(50, 50) == pytest.approx(4.672e-12, rel=1e-3, abs=0)


def test_one_bar_against_greenhouse(kit):
    _, found = inductance(kit, "single_bar")
    assert found[0, 0] == pytest.approx(greenhouse_bar(50, 10, MET5_THICKNESS), rel=0.05, abs=0)


def test_one_bar_reads_its_sheet_resistance_at_a_low_frequency(kit):
    _, matrix = routes.impedances(kit, routes.read(CASES / "single_bar.json"), LOW)
    assert matrix[0, 0].real == pytest.approx(MET5_RSH * 50 / 10, rel=0.005, abs=0)


def test_parallel_bars_loop_against_grover(kit):
    names, found = inductance(kit, "parallel_bars")
    assert names == ["p1", "p2"]
    assert found[0, 1] > 0
    assert found[0, 1] == pytest.approx(grover_mutual(50, 50), rel=0.05, abs=0)
    by_hand = 2 * greenhouse_bar(50, 10, MET5_THICKNESS) - 2 * grover_mutual(50, 50)
    assert routes.loop(names, found, "p1", "p2") == pytest.approx(by_hand, rel=0.05, abs=0)


def test_half_share_gives_a_quarter(kit):
    _, whole = routes.impedances(kit, routes.read(CASES / "single_bar.json"), F0)
    _, half = routes.impedances(kit, routes.read(CASES / "half_share.json"), F0)
    assert half[0, 0] == pytest.approx(whole[0, 0] / 4, rel=1e-9, abs=0)


def test_a_bar_walked_backwards_flips_the_mutual(kit):
    _, forwards = inductance(kit, "parallel_bars")
    _, backwards = inductance(kit, "backwards")
    assert backwards[0, 1] < 0
    assert backwards[0, 1] == pytest.approx(-forwards[0, 1], rel=1e-9, abs=0)
    assert numpy.diag(backwards) == pytest.approx(numpy.diag(forwards), rel=1e-9, abs=0)


# malformed files

@pytest.mark.parametrize("name, message", [
    ("bad_json", "not JSON"),
    ("bad_top_key", "unknown key units"),
    ("bad_no_cell", "has no cell"),
    ("bad_no_nets", "nets is not an object of at least one net"),
    ("bad_net", "net 'vdd' is not one of"),
    ("bad_empty_net", "net p1 is not a list of at least one bar"),
    ("bad_bar_key", "net p1, bar 0 has unknown key length"),
    ("bad_no_share", "net p1, bar 0 has no share"),
    ("bad_diagonal", "net p1, bar 1 runs from (0.0, -50.0) to (-20.0, -70.0), not along x or y"),
    ("bad_no_length", "net p1, bar 1 has no length"),
    ("bad_width", "net p1, bar 0 has width 0.0, not a positive"),
    ("bad_negative_width", "net p1, bar 0 has width -3.0, not a positive"),
    ("bad_share_zero", "net p1, bar 1 has share 0.0, outside (0, 1]"),
    ("bad_share_over_one", "net p1, bar 1 has share 1.5, outside (0, 1]"),
    ("bad_layer", "net p1, bar 0 is on 'met6'"),
    ("bad_layer_li1", "net p1, bar 0 is on 'li1'"),
    ("bad_point", "net p1, bar 0 has start [0.0, 0.0, 0.0], not [x, y]"),
    ("bad_short", "net p1, bar 0 and net p2, bar 0 lie on each other on met5"),
    ("bad_twice", "net p1, bars 0 and 1 run along each other on met5"),
])
def test_malformed_routes_are_refused(name, message):
    with pytest.raises(RoutesError, match=re.escape(message)):
        routes.read(CASES / f"{name}.json")


def test_a_missing_routes_file_is_refused(tmp_path):
    with pytest.raises(RoutesError, match="no such routes file"):
        routes.read(tmp_path / "lo_core.routes.json")


def crafted(monkeypatch, names, inductance, resistance):
    matrix = numpy.array(resistance, dtype=float) + 2j * math.pi * F0 * numpy.array(inductance, dtype=float)
    monkeypatch.setattr(routes, "impedances", lambda kit, found, frequency, corner="nom": (names, matrix))


def test_a_coupling_of_one_is_refused(kit, monkeypatch):
    crafted(monkeypatch, ["p1", "p2"], [[30e-12, 30e-12], [30e-12, 30e-12]], numpy.eye(2) * 0.1)
    with pytest.raises(RoutesError, match=r"p1 and p2 couple by k = 1\.0000"):
        routes.lump(kit, routes.read(CASES / "parallel_bars.json"), F0)


def test_a_route_matrix_that_is_not_passive_is_refused(kit, monkeypatch):
    names = ["p1", "p2", "s1"]
    bars = routes.read(CASES / "lo_core.routes.json")
    ring = [[30e-12, -18e-12, -18e-12], [-18e-12, 30e-12, -18e-12], [-18e-12, -18e-12, 30e-12]]
    crafted(monkeypatch, names, ring, numpy.eye(3) * 0.1)
    with pytest.raises(RoutesError, match="inductance matrix .* is not positive definite"):
        routes.lump(kit, bars, F0)
    crafted(monkeypatch, names, numpy.eye(3) * 30e-12, [[0.1, 0.2, 0], [0.2, 0.1, 0], [0, 0, 0.1]])
    with pytest.raises(RoutesError, match="resistance matrix .* has a negative eigenvalue"):
        routes.lump(kit, bars, F0)


# the routed model

@pytest.fixture(scope="module")
def lo_model(kit):
    layout = db.Layout()
    layout.dbu = 0.001
    top, windings = model_module.draw_signed_off(kit, layout, "transformer_lo")
    return model_module.build(kit, top, windings)


def elements(text):
    """{name: fields} of the element lines of a netlist."""
    return {line.split()[0]: line.split() for line in text.splitlines() if line and line[0] in "LRKC"}


def test_routed_netlist_holds_the_routes(kit, lo_model, tmp_path):
    found = routes.read(CASES / "lo_core.routes.json")
    lumped = model_module.lump_routes(kit, found)
    path = model_module.write(lo_model, tmp_path, "transformer_lo_routed", lumped)
    assert path == tmp_path / "transformer_lo_routed.spice"
    text = path.read_text()
    assert text.splitlines()[0].startswith("* generated by mostrix.models.transformer from the transformer_lo cell and the routes of lo_core in ")
    assert ".subckt transformer_lo_model p1 p2 pct s1 s2 sct sub" in text
    lines = elements(text)

    at_f0 = lumped["f0"]
    for position, name in enumerate(at_f0.names):
        inductor = lines[f"Lroute_{name}"]
        assert inductor[1:3] == [f"{name}_winding", f"{name}_route1"]
        assert float(inductor[3]) == pytest.approx(at_f0.inductance[position, position], rel=1e-5, abs=0)

        # the resistors reach the port and give the filament figure at the nominal corner
        resistors = [fields for key, fields in lines.items() if key.startswith(f"Rroute_{name}_")]
        assert resistors[-1][2] == name
        metals = kit.metal_res_model(metals=kit.wire_metals)
        total = 0.0
        for fields in resistors:
            layer = fields[0].rsplit("_", 1)[1]
            width, length = (float(field.split("=")[1]) for field in fields[4:6])
            total += metals[layer]["rsh"] * length / (width - 2 * metals[layer]["dw"])
        assert total == pytest.approx(at_f0.resistance[position], rel=1e-4, abs=0)

    for one, two, factor in at_f0.couplings():
        assert float(lines[f"KLroute_{one}_Lroute_{two}"][3]) == pytest.approx(factor, rel=1e-5, abs=0)
    assert len([key for key in lines if key.startswith("KLroute")]) == 6

    # the windings and their capacitance now end at the windings' own terminals
    assert lines["Lp1"][1] == "p1_winding"
    assert lines["Rs2_m5"][2] == "s2_winding"
    assert lines["Cp1_sub"][1:3] == ["p1_winding", "sub"]


def test_unrouted_ports_stay_as_they_are(kit, lo_model):
    lumped = model_module.lump_routes(kit, routes.read(CASES / "parallel_bars.json"))
    lines = elements(model_module.render(lo_model, routed=lumped))
    plain = elements(model_module.render(lo_model))
    assert lines["Lp1"][1] == "p1_winding"
    assert lines["Rp2_m5"][2] == "p2_winding"
    for name in ("Ls1", "Ls2", "Rs1_m5", "Rs2_m5", "Cs1_sub", "Cs2_sub", "Csct_s1"):
        assert lines[name] == plain[name]
    assert "Lroute_s1" not in lines
    assert [key for key in lines if key.startswith("KLroute")] == ["KLroute_p1_Lroute_p2"]


def test_plain_netlist_is_unchanged_without_routes(lo_model):
    text = model_module.render(lo_model)
    assert "route" not in text
    assert "_winding" not in text
    assert text.splitlines()[0] == "* generated by mostrix.models.transformer from the transformer_lo cell; do not edit"


def test_routes_add_their_loop_to_the_primary_in_ngspice(kit, lo_model, tmp_path):
    """Differential drive at p1/p2 with the secondary open, at f0, on the plain and the routed model."""
    lumped = model_module.lump_routes(kit, routes.read(CASES / "lo_core.routes.json"))
    plain = tmp_path / "plain.spice"
    plain.write_text(model_module.render(lo_model).replace("transformer_lo_model", "plain_model"))
    routed = model_module.write(lo_model, tmp_path, "routed", lumped)
    bench = "".join(
        f"X{tag} p1{tag} p2{tag} pct{tag} s1{tag} s2{tag} sct{tag} 0 {subcircuit}\nI{tag} p2{tag} p1{tag} dc 0 ac 1\n"
        + "".join(f"R{tag}{node} {node}{tag} 0 1e12\n" for node in ("p2", "pct", "s1", "s2", "sct"))
        for tag, subcircuit in (("a", "plain_model"), ("b", "transformer_lo_model"))
    )
    deck = tmp_path / "deck.spice"
    deck.write_text(
        "* transformer_lo with and without the routes\n"
        f".lib {kit.models} tt\n.include {plain}\n.include {routed}\n{bench}"
        ".control\nset num_threads=1\nset numdgt=10\n"
        f"ac lin 1 {F0:g} {F0:g}\nprint imag(v(p1a)-v(p2a)) imag(v(p1b)-v(p2b))\n.endc\n.end\n"
    )
    assert shutil.which("ngspice"), "ngspice is not on PATH"
    result = subprocess.run(["ngspice", "-b", str(deck)], cwd=tmp_path, capture_output=True, text=True)
    output = result.stdout + result.stderr
    assert result.returncode == 0, output
    values = dict(re.findall(r"^(\S+) = ([-+0-9.eE]+)$", output, re.MULTILINE))
    omega = 2 * math.pi * F0
    rise = (float(values["imag(v(p1b)-v(p2b))"]) - float(values["imag(v(p1a)-v(p2a))"])) / omega
    (_, _, loop), _ = lumped["f0"].loops()
    print(f"transformer_lo p1/p2 at f0: {rise * 1e9:.5f} nH more with the routes, loop {loop * 1e9:.5f} nH")
    assert loop == pytest.approx(0.0614e-9, rel=0.01, abs=0)
    assert rise == pytest.approx(loop, rel=0.02, abs=0)


def test_report_names_every_route_and_loop(kit):
    text = routes.report(kit, routes.read(CASES / "lo_core.routes.json"), {"f0": F0, "3 f0": 3 * F0})
    rows = {line.split()[0]: line.split() for line in text.splitlines()[2:]}
    assert set(rows) == {"p1", "p2", "s1", "s2", "p1/p2", "s1/s2"}
    assert len(rows["p1"]) == 5
    assert float(rows["p1/p2"][2]) == pytest.approx(0.0614, abs=1e-4)


# the command

def test_command_line_writes_the_routed_model(tmp_path, capsys):
    source = str(CASES / "lo_core.routes.json")
    assert model_module.main(["transformer_lo", "--routes", source, "--out", str(tmp_path), "--name", "transformer_lo_routed"]) == 0
    text = (tmp_path / "transformer_lo_routed.spice").read_text()
    assert text.splitlines()[0] == f"* generated by mostrix.models.transformer from the transformer_lo cell and the routes of lo_core in {source}; do not edit"
    assert ".subckt transformer_lo_model p1 p2 pct s1 s2 sct sub" in text
    assert not (tmp_path / "transformer_lo.spice").exists()
    out = capsys.readouterr().out
    for name in ("route_p1_f0_nh", "route_s2_3f0_ohm", "mutual_p1_p2_f0_nh", "loop_p1_p2_f0_nh", "loop_s1_s2_3f0_nh"):
        assert f"transformer_lo.{name} = " in out


def test_command_line_report_writes_nothing(tmp_path, capsys):
    source = str(CASES / "lo_core.routes.json")
    assert model_module.main(["transformer_lo", "--routes", source, "--out", str(tmp_path), "--report"]) == 0
    assert not list(tmp_path.iterdir())
    out = capsys.readouterr().out
    assert "L (nH) at 3 f0" in out and "p1/p2 loop" in out


def test_command_line_refuses_a_malformed_routes_file(tmp_path, capsys):
    source = str(CASES / "bad_diagonal.json")
    assert model_module.main(["transformer_lo", "--routes", source, "--out", str(tmp_path)]) == 1
    assert "not along x or y" in capsys.readouterr().err


def test_command_line_takes_routes_for_one_cell(tmp_path):
    with pytest.raises(SystemExit):
        model_module.main(["transformer_lo", "transformer_buf", "--routes", str(CASES / "single_bar.json"), "--out", str(tmp_path)])
