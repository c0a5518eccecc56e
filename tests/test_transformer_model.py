import math
import re
import shutil
import subprocess
from pathlib import Path

import klayout.db as db
import numpy
import pytest

from mostrix.cells import transformer
from mostrix.cells.transformer import Segment
from mostrix.kits import KitError
from mostrix.layout import Canvas
from mostrix.magic import MagicError
from mostrix.models import filament
from mostrix.models import transformer as model_module
from mostrix.models.transformer import ModelError

ROOT = Path(__file__).resolve().parent.parent
CONFIG = "signoff/prim_sky130.toml"
STACK = {"met5": (5.3711, 1.26), "met4": (4.0211, 0.845)}
WINDINGS = {"primary": ("p1", "p2", "pct"), "secondary": ("s1", "s2", "sct")}
F0, HARMONIC_F0 = 1.9e9, 5.7e9


def drawn(kit, cell=None, **sizes):
    """(layout, top, windings) of a signed-off cell, or of the sizes given."""
    layout = db.Layout()
    layout.dbu = 0.001
    if cell is not None:
        top, windings = model_module.draw_signed_off(kit, layout, cell)
    else:
        top, windings = transformer.draw(kit, layout, "sized", sizes["outer"], sizes["gap"], sizes["lead"], sizes["primary"], sizes["secondary"])
    return layout, top, windings


@pytest.fixture(scope="module")
def models(kit):
    built = {}
    for cell in transformer.SIGNED_OFF:
        layout, top, windings = drawn(kit, cell)
        built[cell] = model_module.build(kit, top, windings)
    return built


# kit readers

def test_metal_resistance_model(kit):
    model = kit.metal_res_model()
    assert model["met5"]["rsh"] == pytest.approx(0.0275)
    assert model["met4"]["rsh"] == pytest.approx(0.046)

    # m5_dw = -0.09 um and m4_dw = -0.025 um, half of each off either edge
    assert model["met5"]["dw"] == pytest.approx(0.045)
    assert model["met4"]["dw"] == pytest.approx(0.0125)
    assert model["via4"] == pytest.approx(0.38)


def test_metal_resistance_corners_order(kit):
    low, nominal, high = (kit.metal_res_model(corner) for corner in ("low", "nom", "high"))
    for metal in ("met4", "met5"):
        assert low[metal]["rsh"] < nominal[metal]["rsh"] < high[metal]["rsh"]
        assert low[metal]["dw"] < nominal[metal]["dw"] < high[metal]["dw"]
    assert low["via4"] < nominal["via4"] < high["via4"]


def test_metal_resistance_agrees_with_ngspice(kit, tmp_path):
    """rsh l / (w - 2 dw) against the kit's own element, at a width where dw shows."""
    model = kit.metal_res_model()
    deck = tmp_path / "metal.spice"
    deck.write_text(
        "* res_generic_m5 and m4 against the reader\n"
        f".lib {kit.models} tt\n"
        "V5 five 0 1\nR5 five 0 sky130_fd_pr__res_generic_m5 w=1.6 l=100\n"
        "V4 four 0 1\nR4 four 0 sky130_fd_pr__res_generic_m4 w=1.6 l=100\n"
        ".control\nset num_threads=1\nset numdgt=10\nop\nprint -1/i(V5)\nprint -1/i(V4)\n.endc\n.end\n"
    )
    values = run_ngspice(deck)
    for metal, name in (("met5", "-1/i(v5)"), ("met4", "-1/i(v4)")):
        expected = model[metal]["rsh"] * 100 / (1.6 - 2 * model[metal]["dw"])
        assert values[name] == pytest.approx(expected, rel=1e-6, abs=0)


@pytest.fixture
def resistor_copy(kit, tmp_path):
    source = kit.models.parent / "continuous"
    for name in ("parameters_res_nom.spice", "models_resistors.spice"):
        shutil.copy(source / name, tmp_path / name)
    return tmp_path


@pytest.mark.parametrize("name, old, new, message", [
    ("parameters_res_nom.spice", "sw_sky130_fd_pr__res_generic_m5_rs = {0.0275+", "sw_sky130_fd_pr__res_generic_m5_rs = {0.0275*",
     "0 lines that give sw_sky130_fd_pr__res_generic_m5_rs"),
    ("models_resistors.spice", "+ m5_dw = -0.09u", "+ m5_dw = -0.09", "0 lines that give m5_dw"),
    ("models_resistors.spice", 'dw = {"-sw_m5_dw/2-m5_dw/2"}', 'dw = {"-sw_m5_dw-m5_dw/2"}', "is no longer rsh"),
])
def test_metal_resistance_reader_refuses_a_garbled_file(kit, resistor_copy, name, old, new, message):
    path = resistor_copy / name
    text = path.read_text()
    assert text.count(old) == 1
    path.write_text(text.replace(old, new))
    with pytest.raises(KitError, match=message):
        kit.metal_res_model(folder=resistor_copy)


@pytest.fixture
def rescap_copy(kit, tmp_path):
    folder = tmp_path / "rescap"
    folder.mkdir()
    for name in ("res_typical__cap_typical.spice", "res_low__cap_low.spice", "res_high__cap_high.spice"):
        shutil.copy(kit.models.parent / "rescap" / name, folder / name)
    return folder


@pytest.mark.parametrize("old, new, message", [
    ("+ rcvia4=0.38\n", "+ rcvia4=0.3.8\n", "rcvia4 is not a number"),
    ("+ rcvia4=0.38\n", "", "0 lines that give rcvia4"),
    ("+ rcvia4=0.38\n", "+ rcvia4=0.38\n+ rcvia4=0.38\n", "2 lines that give rcvia4"),
])
def test_via_reader_refuses_a_garbled_file(kit, rescap_copy, old, new, message):
    edit(rescap_copy / "res_typical__cap_typical.spice", old, new)
    with pytest.raises(KitError, match=message):
        kit.metal_res_model(rescap=rescap_copy)


def test_via_reader_refuses_a_missing_file(kit, rescap_copy):
    (rescap_copy / "res_high__cap_high.spice").unlink()
    with pytest.raises(KitError, match="res_high__cap_high.spice can't be read"):
        kit.metal_res_model("high", rescap=rescap_copy)


def test_metal_resistance_reader_refuses_a_repeated_line(kit, resistor_copy):
    path = resistor_copy / "parameters_res_nom.spice"
    line = next(line for line in path.read_text().splitlines() if line.startswith(".param sw_m4_dw"))
    path.write_text(path.read_text() + line + "\n")
    with pytest.raises(KitError, match="2 lines that give sw_m4_dw"):
        kit.metal_res_model(folder=resistor_copy)


def test_metal_resistance_reader_refuses_a_missing_file(kit, resistor_copy):
    (resistor_copy / "models_resistors.spice").unlink()
    with pytest.raises(KitError, match="models_resistors.spice can't be read"):
        kit.metal_res_model(folder=resistor_copy)


def test_metal_resistance_reader_refuses_an_unknown_corner(kit):
    with pytest.raises(KitError, match="res corner 'typical' is not one of"):
        kit.metal_res_model("typical")


def test_extract_rules(kit):
    rules = kit.extract_rules()
    assert rules["halo"] == 8.0
    assert rules["height"] == {"met4": (4.0211, 0.845), "met5": (5.3711, 1.26)}
    assert rules["area"] == {"met4": 8.42, "met5": 6.32}
    assert rules["perimeter"] == {"met4": 36.68, "met5": 38.85}
    assert rules["sidewall"] == {"met4": (94.0, 0.57), "met5": (155.0, 0.5)}
    assert rules["overlap"] == {("met5", "met4"): 68.33}
    assert rules["sideoverlap"] == {("met5", "met4"): 82.82, ("met4", "met5"): 46.98}


@pytest.fixture
def tech_copy(kit, tmp_path):
    path = tmp_path / kit.magic_tech.name
    shutil.copy(kit.magic_tech, path)
    return path


def edit(path, old, new, count=1):
    text = path.read_text()
    assert text.count(old) == count, f"{old!r} is in {path} {text.count(old)} times"
    path.write_text(text.replace(old, new))


@pytest.mark.parametrize("old, new, message", [
    (" defaultareacap     allm5 metal5 6.32", " defaultareacap     allm5 metal5 6.3.2", "defaultareacap allm5 metal5 is not a number"),
    (" defaultsidewall    allm5 metal5 155\t0.5", " defaultsidewall    allm5 metal5", "defaultsidewall allm5 metal5 has 0 numbers"),
    ("height allm5\t     5.3711 1.26", "height allm5\t     5.3711", "height allm5 must give a height and a thickness"),
    (" sidehalo 8", " sidehalo", "sidehalo has 0 numbers"),
    (" units\tmicrons", " units\tlambda", "does not give its rules in microns"),
])
def test_extract_reader_refuses_a_garbled_file(kit, tech_copy, old, new, message):
    edit(tech_copy, old, new)
    with pytest.raises(KitError, match=message):
        kit.extract_rules(tech_copy)


def test_extract_reader_takes_no_other_variant(kit, tech_copy):
    """Without the nominal met5 perimeter line the reader fails rather than take a corner's."""
    edit(tech_copy, " defaultperimeter   allm5 metal5 38.85\n", "")
    with pytest.raises(KitError, match="0 lines that give defaultperimeter allm5 metal5"):
        kit.extract_rules(tech_copy)


def test_extract_reader_refuses_a_repeated_line(kit, tech_copy):
    edit(tech_copy, " defaultareacap     allm4 metal4 8.42\n", " defaultareacap     allm4 metal4 8.42\n defaultareacap     allm4 metal4 8.42\n")
    with pytest.raises(KitError, match="2 lines that give defaultareacap allm4 metal4"):
        kit.extract_rules(tech_copy)


def test_extract_reader_refuses_a_file_without_extract_section(kit, tech_copy):
    edit(tech_copy, "\nextract\n", "\nextracted\n")
    with pytest.raises(KitError, match="has no extract section"):
        kit.extract_rules(tech_copy)


def test_extract_reader_refuses_a_missing_file(kit, tmp_path):
    with pytest.raises(KitError, match="can't be read"):
        kit.extract_rules(tmp_path / "sky130A.tech")


# inductance

def square(side, layer="met5"):
    half = side / 2
    return [
        Segment(-half, -half, half, -half, layer), Segment(half, -half, half, half, layer),
        Segment(half, half, -half, half, layer), Segment(-half, half, -half, -half, layer),
    ]


def test_square_loop_by_hand():
    # Grover's square loop, L = (2 mu0 a / pi)(ln(a / g) - 0.774), with g = 0.2235 (w + t) the
    # bar's own geometric mean distance. a = 100 um, w = 8 um, t = 1.26 um: g = 2.0696 um,
    # ln(48.318) = 3.8778, L = 8e-11 x 3.1038 = 248.3 pH.
    loop = model_module.inductance_matrix([(square(100.0), 8.0)], STACK)
    assert loop[0, 0] == pytest.approx(248.3e-12, rel=0.02, abs=0)


def test_square_loop_ignores_its_walk_start_and_sense():
    forward = model_module.inductance_matrix([(square(100.0), 8.0)], STACK)[0, 0]
    turned = square(100.0)[2:] + square(100.0)[:2]
    backward = [Segment(s.x1, s.y1, s.x0, s.y0, s.layer) for s in reversed(square(100.0))]
    assert model_module.inductance_matrix([(turned, 8.0)], STACK)[0, 0] == pytest.approx(forward, rel=1e-12, abs=0)
    assert model_module.inductance_matrix([(backward, 8.0)], STACK)[0, 0] == pytest.approx(forward, rel=1e-12, abs=0)


def test_filament_mutual_by_hand():
    # Greenhouse: two 100 um filaments 10 um apart, M = 2 l (ln(l/d + sqrt(1 + l^2/d^2))
    # - sqrt(1 + d^2/l^2) + d/l) nH with l in cm = 0.02 x (2.99822 - 1.00499 + 0.1) = 41.865 pH
    assert model_module.filament_mutual(0, 100, 0, 100, 10) == pytest.approx(41.865e-12, rel=1e-4, abs=0)


def test_mutual_sign_follows_the_current():
    one = [Segment(0, 0, 100, 0, "met5")]
    same = [Segment(0, 20, 100, 20, "met5")]
    opposite = [Segment(100, 20, 0, 20, "met5")]
    across = [Segment(50, 10, 50, 110, "met5")]
    assert model_module.inductance_matrix([(one, 4.0), (same, 4.0)], STACK)[0, 1] > 0
    assert model_module.inductance_matrix([(one, 4.0), (opposite, 4.0)], STACK)[0, 1] < 0
    assert model_module.inductance_matrix([(one, 4.0), (across, 4.0)], STACK)[0, 1] == 0


def test_strip_distance():
    # a strip's own geometric mean distance is w exp(-3/2), and far strips are their offset apart
    assert model_module.strip_distance(0.0, 8.0, 8.0) == pytest.approx(8.0 * math.exp(-1.5), rel=1e-9, abs=0)
    assert model_module.strip_distance(1000.0, 8.0, 2.0) == pytest.approx(1000.0, rel=1e-5, abs=0)
    assert model_module.strip_distance(10.0, 8.0, 4.0) == pytest.approx(model_module.strip_distance(10.0, 4.0, 8.0), rel=1e-12, abs=0)


def test_current_sheet_by_hand():
    # secondary of the signed-off cell: 4 turns, 280 to 204 um, d_avg = 242 um, rho = 0.157025:
    # 4 pi 1e-7 x 16 x 242e-6 x 0.635 x (2.57886 + 0.028265 + 0.003205) = 8.0652 nH
    assert model_module.current_sheet(4, 280.0, 204.0) == pytest.approx(8.0652e-9, rel=1e-4, abs=0)


@pytest.mark.parametrize("cell", ["transformer", "transformer_max"])
def test_current_sheet_against_partial_inductance(models, cell):
    model = models[cell]
    for name in WINDINGS:
        assert model.partial(name) == pytest.approx(model.current_sheet[name], rel=0.10, abs=0), name


def test_one_turn_against_grovers_square_loop(models):
    # transformer_min, one turn of 1.6 um each. The current runs on the centreline, so the loop's
    # side is outer - w: 48.8 um (primary) and 58.4 um (secondary). g = 0.2235 (1.6 + 1.26) =
    # 0.63921 um, L = 8e-7 a (ln(a / g) - 0.774):
    #   primary   3.904e-11 x (4.33525 - 0.774) = 0.13903 nH, against 0.14298 nH by the sums
    #   secondary 4.672e-11 x (4.51484 - 0.774) = 0.17477 nH, against 0.17359 nH by the sums
    # The primary's 12 um leads, 6.4 um apart, add more than the gap between them takes off
    # the loop, so its sums read 2.8% over the loop. The secondary's 7.2 um leads add a little
    # less than its gap takes off (0.7% under). Against a loop taken at the outer edge (50.4 and
    # 60 um) the secondary's sums read 4.0% under, and against one at the inner edge (47.2 and
    # 56.8 um) the primary's read 7.3% over, so 3% holds the loop to its centreline.
    model = models["transformer_min"]
    for name, loop in (("primary", 0.13903e-9), ("secondary", 0.17477e-9)):
        assert model.partial(name) == pytest.approx(loop, rel=0.03, abs=0), name


@pytest.mark.xfail(strict=True, raises=AssertionError, reason=(
    "one turn of 1.6 um: the current-sheet expression gives 0.162 and 0.202 nH against 0.143 "
    "and 0.174 nH by the partial sums, which agree with Grover's square loop"))
@pytest.mark.parametrize("name", list(WINDINGS))
def test_current_sheet_against_partial_inductance_on_one_turn(models, name):
    model = models["transformer_min"]
    sheet, partial = model.current_sheet[name], model.partial(name)
    assert partial == pytest.approx(sheet, rel=0.10, abs=0)


def test_twice_the_turns_against_the_current_sheet(kit):
    """Two turns of 8 um at 4 um against four of 3.5 um at 2 um, in the same 20 um band."""
    sizes = {"outer": 280.0, "gap": 6.0, "lead": 20.0, "primary": {"turns": 2, "width": 8.0, "spacing": 2.0}}
    values = {}
    for turns, width, spacing in ((2, 8.0, 4.0), (4, 3.5, 2.0)):
        layout, top, windings = drawn(kit, **sizes, secondary={"turns": turns, "width": width, "spacing": spacing})
        secondary = windings["secondary"]
        partial = model_module.inductance_matrix([(half, secondary.width) for half in secondary.halves], STACK).sum()
        sheet = model_module.current_sheet(secondary.turns, secondary.outer, secondary.inner)
        values[turns] = (partial, sheet)

    # both fill one band, so the expression's ratio is exactly 4, and the sums give 4.03
    for turns, (partial, sheet) in values.items():
        assert partial == pytest.approx(sheet, rel=0.10, abs=0), f"{turns} turns"
    assert values[4][0] / values[2][0] == pytest.approx(values[4][1] / values[2][1], rel=0.02, abs=0)


# geometry errors

@pytest.mark.parametrize("segments, message", [
    ([], "has no segments"),
    ([Segment(0, 0, 10, 10, "met5")], "is diagonal"),
    ([Segment(0, 0, 10, 0, "met3")], "is on 'met3', not on met4 or met5"),
    ([Segment(5, 5, 5, 5, "met5")], "has no length"),
])
def test_bad_segments_are_refused(segments, message):
    with pytest.raises(ModelError, match=message):
        model_module.inductance_matrix([(segments, 8.0)], STACK)


def test_segments_on_each_other_are_refused():
    one = [Segment(0, 0, 100, 0, "met5")]
    other = [Segment(50, 2, 150, 2, "met5")]
    with pytest.raises(ModelError, match="two met5 segments lie on each other at y = 0"):
        model_module.inductance_matrix([(one, 8.0), (other, 8.0)], STACK)


def test_garbled_windings_are_refused(kit):
    layout, top, windings = drawn(kit, "transformer")
    windings["primary"].halves[1] = []
    with pytest.raises(ModelError, match="primary half 2 has no segments"):
        model_module.build(kit, top, windings)

    layout, top, windings = drawn(kit, "transformer")
    first = windings["secondary"].halves[0][2]
    windings["secondary"].halves[0][2] = Segment(first.x0, first.y0, first.x1 + 1.0, first.y1, first.layer)
    with pytest.raises(ModelError, match="secondary half 1: segment .* is diagonal"):
        model_module.build(kit, top, windings)

    layout, top, windings = drawn(kit, "transformer")
    windings["secondary"].halves[1][0].layer = "metal5"
    with pytest.raises(ModelError, match="is on 'metal5'"):
        model_module.build(kit, top, windings)

    layout, top, windings = drawn(kit, "transformer")
    windings["primary"].marker = ()
    with pytest.raises(ModelError, match="the primary winding gives its marker as"):
        model_module.build(kit, top, windings)

    layout, top, windings = drawn(kit, "transformer")
    del windings["secondary"]
    with pytest.raises(ModelError, match="no secondary winding given"):
        model_module.build(kit, top, windings)

    layout, top, windings = drawn(kit, "transformer")
    windings["primary"].halves.append([])
    with pytest.raises(ModelError, match="the primary winding has 3 halves, not 2"):
        model_module.build(kit, top, windings)


def test_a_cell_without_its_winding_cells_is_refused(kit):
    layout, top, windings = drawn(kit, "transformer")
    other = layout.create_cell("other")
    with pytest.raises(ModelError, match="cell other places no other_primary or other_secondary"):
        model_module.build(kit, other, windings)


# resistance

def test_skin_factor_by_hand():
    # rho = 0.0275 ohm x 1.26 um; the skin depth is 2.149 um at 1.9 GHz and 1.241 um at 5.7 GHz,
    # so t / (delta (1 - exp(-t / delta))) = 1.26 / 0.95336 and 1.26 / 0.79136
    assert model_module.skin_factor(1.9e9, 1.26, 0.0275) == pytest.approx(1.32164, rel=1e-4, abs=0)
    assert model_module.skin_factor(5.7e9, 1.26, 0.0275) == pytest.approx(1.59219, rel=1e-4, abs=0)


def test_crowding_factor_by_hand():
    # 8 um at 2 um, 0.0275 ohm/sq: omega_crit = 2.4669e6 x 1.5625e5 x 0.0275 = 1.0600e10 rad/s,
    # (1.1938e10 / 1.0600e10)^2 = 1.2684 at 1.9 GHz and 11.415 at 5.7 GHz
    assert model_module.crowding_factor(1.9e9, 8.0, 2.0, 0.0275, 4) == pytest.approx(1.12684, rel=1e-4, abs=0)
    assert model_module.crowding_factor(5.7e9, 8.0, 2.0, 0.0275, 4) == pytest.approx(2.14155, rel=1e-4, abs=0)
    assert model_module.crowding_factor(5.7e9, 8.0, 2.0, 0.0275, 1) == 1.0


def test_half_resistance_by_hand(models):
    # p1 of the signed-off cell: 710.8 um of met5 (its marker and half its stub included) at
    # 7.91 um, 49.2 um of met4 at 7.975 um, two via4 landings of 25 cuts at 0.38 ohm:
    # 2.47117 + 0.28379 + 0.03040 = 2.78536 ohm
    half = models["transformer"].halves[0]
    assert (half.name, half.met5, half.met4, half.landings, half.cuts) == ("p1", pytest.approx(710.8), pytest.approx(49.2), 2, 25)
    assert half.resistance["dc"] == pytest.approx(2.78536, rel=1e-5, abs=0)


def test_loop_response_by_hand():
    # tau = 10 ps at 1.9 GHz: omega tau = 0.119381, so a loop of weight 1 nH adds
    # 1.4251e20 x 1e-11 / 1.014252 x 1e-9 = 1.40507 ohm and takes 0.014052 nH
    resistance, share = model_module.loop_response(1e-11, 1.9e9)
    assert resistance * 1e-9 == pytest.approx(1.40507, rel=1e-4, abs=0)
    assert share * 1e-9 == pytest.approx(-0.014052e-9, rel=1e-3, abs=0)


def fitted(fits, frequency):
    """Rise of resistance and shift of inductance that fitted loops give at frequency."""
    rise = sum(weight * model_module.loop_response(tau, frequency)[0] for tau, weight in fits)
    shift = sum(weight * model_module.loop_response(tau, frequency)[1] for tau, weight in fits)
    return rise, shift


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_loops_meet_a_known_pair_of_loops(order):
    # two loops of tau 5 and 40 ps, weights unequal in both windings and opposite between them
    taus = (5e-12, 40e-12)
    weights = [numpy.array([[2e-10, -1e-10], [-1e-10, 3e-10]]), numpy.array([[1e-10, 0.5e-10], [0.5e-10, 0.8e-10]])]
    pairs = [(taus[index], weights[index]) for index in order]
    dc = numpy.array([[5.0, 0.0], [0.0, 12.0]]) + 2j * math.pi * model_module.FILAMENT_DC * numpy.array([[1.6e-9, 1.5e-9], [1.5e-9, 7.9e-9]])
    impedances = {"dc": dc}
    for key, frequency in (("f0", model_module.F0), ("harmonic", 3 * model_module.F0)):
        rise, shift = fitted(pairs, frequency)
        impedances[key] = dc.real + rise + 2j * math.pi * frequency * (dc.imag / (2 * math.pi * model_module.FILAMENT_DC) + shift)
    fits = model_module.fit_loops(impedances)
    for frequency in (model_module.F0, 3 * model_module.F0):
        want_rise, want_shift = fitted(pairs, frequency)
        rise, shift = fitted(fits, frequency)
        assert numpy.allclose(rise, want_rise, rtol=2e-3, atol=2e-3 * abs(want_rise).max())
        assert numpy.allclose(shift, want_shift, rtol=2e-3, atol=2e-3 * abs(want_shift).max())


def test_loops_refuse_a_loss_that_no_loop_gives():
    # resistance that falls and inductance that rises with frequency can come from no loop
    inductance = numpy.array([[1.6e-9, 1.5e-9], [1.5e-9, 7.9e-9]])
    resistance = numpy.array([[5.0, 0.0], [0.0, 12.0]])
    impedances = {"dc": resistance + 2j * math.pi * model_module.FILAMENT_DC * inductance}
    for key, frequency, step in (("f0", model_module.F0, 1.0), ("harmonic", 3 * model_module.F0, 2.0)):
        moved = inductance + step * numpy.diag([0.01e-9, 0.02e-9])
        impedances[key] = resistance - step * numpy.diag([0.5, 1.0]) + 2j * math.pi * frequency * moved
    with pytest.raises(ModelError, match="no pair of loop time constants"):
        model_module.fit_loops(impedances)


def test_model_refuses_loops_that_miss_the_filament_solution(kit):
    layout, top, windings = drawn(kit, "transformer")
    model = model_module.build(kit, top, windings)
    model.loops[0].resistance *= 1.5
    with pytest.raises(ModelError, match="by the filament solution"):
        model_module.check_fit(model)


@pytest.mark.parametrize("cell", ["transformer", "transformer_max"])
def test_closed_forms_bound_the_filament_solution(kit, models, cell):
    """The 8 um and 20 um windings: the filament solution lies above DC and under the closed forms."""
    model = models[cell]
    layout, top, windings = drawn(kit, cell)
    stack = kit.extract_rules()["height"]
    for name in WINDINGS:
        dc = model.winding(name, 1e6)[0]
        for key, frequency in (("f0", F0), ("harmonic", HARMONIC_F0)):
            found = model.filament_resistance(name, key)
            closed = model_module.closed_form_resistance(model, windings, stack, name, frequency)
            assert dc < found < closed, (name, key, dc, found, closed)


def test_model_of_random_sizes(kit):
    """The sizing study models sizes that are not signed off, so the loops must fit over the range."""
    sizes, _ = transformer.random_sizes(kit, 8, 11)
    for number, size in enumerate(sizes):
        layout, top, windings = drawn(kit, **size)
        model = model_module.build(kit, top, windings)
        for name in WINDINGS:
            for frequency in (F0, HARMONIC_F0):
                assert model.winding(name, frequency)[1] == pytest.approx(model.partial(name), rel=0.03, abs=0), (number, name)
                assert model.winding(name, frequency)[0] >= model.winding(name, 1e6)[0], (number, name)


def test_mode_resistances_in_both_orders():
    # a negative mutual resistance costs more in antiphase; with 1:4 inductance the ratio is 1/2
    matrix = numpy.array([[2.0, -0.4], [-0.4, 8.0]]) + 1j * numpy.array([[1.0, 1.0], [1.0, 4.0]])
    in_phase, antiphase = model_module.mode_resistances(matrix, matrix.imag)
    assert (in_phase, antiphase) == (pytest.approx(2.0 + 2.0 - 0.4), pytest.approx(2.0 + 2.0 + 0.4))
    swapped = matrix.copy()
    swapped[0, 1] = swapped[1, 0] = 0.4 + 1j
    assert model_module.mode_resistances(swapped, swapped.imag) == (pytest.approx(4.4), pytest.approx(3.6))


# capacitance

def regions(**shapes):
    """{net: {layer: Region}} of boxes given in um, as net=[(layer, x0, y0, x1, y1), ...]."""
    nets = {}
    for net, boxes in shapes.items():
        nets[net] = {}
        for layer, x0, y0, x1, y1 in boxes:
            nets[net].setdefault(layer, db.Region()).insert(db.Box(round(x0 * 1000), round(y0 * 1000), round(x1 * 1000), round(y1 * 1000)))
    return nets


def test_lone_strip_by_hand(kit):
    # 1600 um2 at 6.32 aF/um2 and 416 um of edge at 38.85 aF/um: 26.274 fF, as Magic extracts it
    substrate, between = model_module.capacitances(regions(a=[("met5", 0, 0, 200, 8)]), kit.extract_rules(), 0.001)
    assert substrate["a"] == pytest.approx(26.2736e-15, rel=1e-4, abs=0)
    assert between == {}


@pytest.mark.parametrize("order", ["ab", "ba"])
def test_facing_strips_by_hand(kit, order):
    # 200 um facing at 2 um: 155 / 2.5 aF/um between them, and the facing edges keep
    # (2/pi) atan(0.02 x 6.32 x 2) = 0.15763 of their fringe: 10.112 + 8.392 + 1.225 fF each
    shapes = {"a": [("met5", 0, 0, 200, 8)], "b": [("met5", 0, 10, 200, 18)]}
    substrate, between = model_module.capacitances(regions(**{net: shapes[net] for net in order}), kit.extract_rules(), 0.001)
    assert between[("a", "b")] == pytest.approx(12.4e-15, rel=1e-4, abs=0)
    assert substrate["a"] == pytest.approx(19.7284e-15, rel=1e-4, abs=0)
    assert substrate["b"] == pytest.approx(19.7284e-15, rel=1e-4, abs=0)


@pytest.mark.parametrize("order", ["near_far", "far_near"])
def test_an_edge_takes_its_nearest_neighbour(kit, order):
    # a strip with neighbours at 2 um below and 6 um above: the sidewall to each is its own
    shapes = {"a": [("met5", 0, 0, 200, 8)], "near": [("met5", 0, -10, 200, -2)], "far": [("met5", 0, 14, 200, 22)]}
    names = ["a"] + (["near", "far"] if order == "near_far" else ["far", "near"])
    substrate, between = model_module.capacitances(regions(**{net: shapes[net] for net in names}), kit.extract_rules(), 0.001)
    assert between[("a", "near")] == pytest.approx(155 / 2.5 * 200 * 1e-18, rel=1e-6, abs=0)
    assert between[("a", "far")] == pytest.approx(155 / 6.5 * 200 * 1e-18, rel=1e-6, abs=0)


def test_crossing_by_hand(kit):
    # a met5 strip over an 8 um met4 strip of another net: 64 um2 at 68.33 aF/um2, and 16 um of
    # edge each way at 82.82 and 46.98 aF/um times (2/pi) atan(0.02 x 68.33 x 8) = 0.94193
    shapes = regions(a=[("met5", 0, 0, 200, 8)], b=[("met4", 50, -50, 58, 50)])
    substrate, between = model_module.capacitances(shapes, kit.extract_rules(), 0.001)
    assert between[("a", "b")] == pytest.approx(6.3293e-15, rel=1e-4, abs=0)
    assert substrate["a"] == pytest.approx(25.5561e-15, rel=1e-4, abs=0)
    assert substrate["b"] == pytest.approx(14.6589e-15, rel=1e-4, abs=0)


# {net: [(layer, x0, y0, x1, y1), ...]} in um
SHAPES = {
    "lone_strip": {"a": [("met5", 0, 0, 200, 8)]},
    "lone_met4_strip": {"a": [("met4", 0, 0, 200, 8)]},
    "facing_strips": {"a": [("met5", 0, 0, 200, 8)], "b": [("met5", 0, 10, 200, 18)]},
    "facing_strips_far": {"a": [("met5", 0, 0, 200, 8)], "b": [("met5", 0, 13, 200, 21)]},
    "facing_short_strip": {"a": [("met5", 0, 0, 200, 8)], "b": [("met5", 50, 10, 120, 14)]},
    "crossing": {"a": [("met5", 0, 0, 200, 8)], "b": [("met4", 50, -50, 58, 50)]},
    "met4_in_front": {"a": [("met5", 0, 0, 200, 8)], "b": [("met4", 0, 11, 200, 19)]},
    "met4_half_under": {"a": [("met5", 0, 0, 200, 8)], "b": [("met4", 0, 4, 200, 12)]},
    "two_turns": {"a": [("met5", 0, 0, 200, 8), ("met5", 0, 10, 200, 18)]},
    "crossing_under_two_turns": {"a": [("met5", 0, 0, 200, 8), ("met5", 0, 10, 200, 18)], "b": [("met4", 50, -20, 58, 40)]},
}

# the kit's magicrc names the substrate node
SUBSTRATE = "VSUBS"
SCALES = {"a": 1e-18, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "": 1.0}


def draw_shapes(kit, name, nets):
    """A layout of boxes given in um, a label on each, and the same boxes as {net: {layer: Region}}."""
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell(name)
    canvas = Canvas(kit, layout, cell)
    regions = {}
    for net, boxes in nets.items():
        for layer, x0, y0, x1, y1 in boxes:
            box = canvas.rect(layer, x0, y0, x1, y1)
            canvas.pin(layer, net, x0, y0, x1, y1)
            regions.setdefault(net, {}).setdefault(layer, db.Region()).insert(box.to_itype(layout.dbu))
    return layout, regions


def read_capacitors(text, nets):
    """{(node, node): F} of a netlist that ext2spice wrote, the substrate named SUBSTRATE."""
    found = {}
    for line in text.splitlines():
        words = line.split()
        if not words or words[0].startswith("*") or words[0].lower() in (".subckt", ".ends", ".end"):
            continue
        match = re.fullmatch(r"C\S*\s+(\S+)\s+(\S+)\s+(\d+(?:\.\d*)?(?:[eE][-+]?\d+)?)([afpnum]?)", line.strip())
        if not match:
            raise MagicError(f"line of Magic's netlist not read: {line!r}")
        key = tuple(sorted(match.group(1, 2)))
        found[key] = found.get(key, 0.0) + float(match.group(3)) * SCALES[match.group(4)]
    nodes = {node for key in found for node in key}
    if nodes != set(nets) | {SUBSTRATE}:
        raise MagicError(f"Magic's netlist has nodes {sorted(nodes)}, not {sorted(set(nets) | {SUBSTRATE})}")
    return found


def magic_capacitors(kit, layout, name, nets, run_dir):
    if shutil.which("magic") is None:
        raise MagicError("magic is not on PATH")
    run_dir.mkdir(parents=True)
    layout.write(str(run_dir / f"{name}.gds"))
    script = run_dir / "extract.tcl"
    script.write_text(f"gds read {name}.gds\nload {name}\nextract all\next2spice cthresh 0\next2spice\nquit -noprompt\n")
    command = ["magic", "-dnull", "-noconsole", "-rcfile", str(kit.magicrc), script.name]
    result = subprocess.run(command, cwd=run_dir, stdin=subprocess.DEVNULL, capture_output=True, text=True)
    (run_dir / "magic.out").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise MagicError(f"Magic failed in {run_dir} (see magic.out)")
    netlist = run_dir / f"{name}.spice"
    if not netlist.is_file():
        raise MagicError(f"Magic wrote no {netlist} (see {run_dir / 'magic.out'})")
    return read_capacitors(netlist.read_text(), nets)


@pytest.mark.parametrize("name", [
    "lone_strip", "lone_met4_strip", "facing_strips", "facing_strips_far", "facing_short_strip",
    "crossing", "met4_in_front", "met4_half_under", "two_turns",
    "crossing_under_two_turns",
])
def test_capacitance_of_shapes_against_magic(kit, tmp_path, name):
    """The capacitance model against Magic's extraction of the same boxes, to 0.01%."""
    nets = SHAPES[name]
    layout, regions = draw_shapes(kit, name, nets)
    magic = magic_capacitors(kit, layout, name, nets, tmp_path / name)
    substrate, between = model_module.capacitances(regions, kit.extract_rules(), layout.dbu)
    ours = {tuple(sorted((net, SUBSTRATE))): value for net, value in substrate.items()} | between
    errors = {key: ours[key] / magic[key] - 1 for key in set(ours) & set(magic)}
    worst = max(errors, key=lambda key: abs(errors[key]))
    print(f"capacitance.{name}.largest_error = {errors[worst]:+.3e} ({'-'.join(worst)})")
    assert set(ours) == set(magic) and abs(errors[worst]) <= 1e-4, (ours, magic)


@pytest.mark.parametrize("text, message", [
    ("* SPICE3 file\nC0 a VSUBS 26.2736f\n", None),
    ("C0 a VSUBS 26.2736x\n", "not read"),
    ("C0 a VSUBS\n", "not read"),
    ("R0 a VSUBS 5\nC0 a VSUBS 26.2736f\n", "not read"),
    ("C0 a VSUBS 26.2736f\nC1 a_0_0# VSUBS 1f\n", "has nodes"),
    ("C0 a b 1f\n", "has nodes"),
    ("", "has nodes"),
])
def test_magic_capacitor_reader(text, message):
    if message is None:
        assert read_capacitors(text, ["a"]) == {("VSUBS", "a"): pytest.approx(26.2736e-15, rel=1e-12, abs=0)}
    else:
        with pytest.raises(MagicError, match=message):
            read_capacitors(text, ["a"])


def test_magic_run_of_a_missing_cell_fails(kit, tmp_path):
    layout = db.Layout()
    layout.dbu = 0.001
    layout.create_cell("other")
    with pytest.raises(MagicError, match="Magic wrote no .*strip.spice"):
        magic_capacitors(kit, layout, "strip", {"a": []}, tmp_path / "run")


def extracted_caps(cell):
    result = subprocess.run(["signoff", "extract", CONFIG, cell], cwd=ROOT, capture_output=True, text=True)
    assert result.returncode == 0, result.stdout + result.stderr
    path = ROOT / "build/extracted" / f"{cell}.spice"
    assert path.is_file(), f"signoff extract wrote no {path}"
    caps = {}
    for line in path.read_text().splitlines():
        words = line.split()
        if words and words[0].upper().startswith("C"):
            key = tuple(sorted(words[1:3]))
            caps[key] = caps.get(key, 0.0) + float(words[3])
    return caps


@pytest.mark.parametrize("cell", sorted(transformer.SIGNED_OFF))
def test_capacitance_against_magic(models, cell):
    caps = extracted_caps(cell)
    substrate = {net for pair in caps for net in pair if "substrate" in net.lower()}
    assert len(substrate) == 1, f"the extracted netlist has substrate nodes {sorted(substrate)}, not one"
    (ground,) = substrate
    magic = {name: sum(caps.get(tuple(sorted((net, ground))), 0.0) for net in nets) for name, nets in WINDINGS.items()}
    magic["between"] = sum(caps.get(tuple(sorted((one, two))), 0.0) for one in WINDINGS["primary"] for two in WINDINGS["secondary"])
    model = models[cell]
    # Magic sees each tap and most of its winding as one net, pct or sct
    across = sum(value for pair, value in model.tap_between.items() if {pair[0][0], pair[1][0]} == {"p", "s"})
    ours = {name: model.substrate[name] + model.taps[name] for name in ("primary", "secondary")}
    ours["between"] = model.between + across
    for key in ours:
        assert magic[key] > 0, f"Magic gives no {key} capacitance"
        assert ours[key] == pytest.approx(magic[key], rel=0.03, abs=0), key


def test_node_capacitances_keep_the_totals(models):
    model = models["transformer"]
    nodes = model.nodes
    for name, (first, second, centre) in WINDINGS.items():
        total = model.substrate[name] + model.taps[name]
        assert sum(nodes[(node, "sub")] for node in (first, second, centre)) == pytest.approx(total, rel=1e-12, abs=0)
        assert nodes[(first, "sub")] == pytest.approx(model.substrate[name] / 6, rel=1e-12, abs=0)
        assert nodes[(centre, "sub")] == pytest.approx(model.substrate[name] * 2 / 3 + model.taps[name], rel=1e-12, abs=0)

    # every coupling lands somewhere but a tap's share of its own centre tap
    between = sum(value for (one, two), value in nodes.items() if two != "sub")
    own = sum(value for pair, value in model.tap_between.items() if pair[0][0] == pair[1][0])
    assert between == pytest.approx(model.between + sum(model.tap_between.values()) - own * 2 / 3, rel=1e-12, abs=0)


def test_the_one_side_tap_lands_on_the_centre_tap(models):
    # transformer_lo's primary tap crosses the whole cell on met4, and its metal's capacitance stays at pct
    model = models["transformer_lo"]
    assert model.taps["primary"] > 0.1 * model.substrate["primary"]
    nodes = model.nodes
    assert nodes[("p1", "sub")] == pytest.approx(nodes[("p2", "sub")], rel=1e-12, abs=0)
    assert nodes[("p1", "sub")] == pytest.approx(model.substrate["primary"] / 6, rel=1e-12, abs=0)


# the netlist in ngspice

def run_ngspice(deck):
    assert shutil.which("ngspice"), "ngspice is not on PATH"
    result = subprocess.run(["ngspice", "-b", str(deck)], cwd=deck.parent, capture_output=True, text=True)
    output = result.stdout + result.stderr
    assert result.returncode == 0, output
    values = {}
    for line in output.splitlines():
        found = re.match(r"^(\S+)\s+=\s+([-+0-9.eE]+)\s*$", line.strip())
        if found:
            values[found.group(1)] = float(found.group(2))
    assert values, f"ngspice printed no values:\n{output}"
    return values


FREQUENCIES = (1e7, 1.9e9, 2e9, 5.7e9, 6e9)


def ac_figures(kit, model, tmp_path, capacitance=True):
    """Lp, Rp, Ls, Rs, M and km from ngspice at each of FREQUENCIES: a 1 A AC current into the
    first terminal of one winding, its second grounded, every other port open. Above a
    winding's self-resonance its L is negative and km is None."""
    netlist = tmp_path / f"{model.cell}_{capacitance}.spice"
    netlist.write_text(model_module.render(model, capacitance))
    name = f"{model.cell}_model"
    deck = tmp_path / f"{model.cell}_{capacitance}_ac.spice"
    prints = "print real(v(p1a)) imag(v(p1a)) imag(v(s1a)-v(s2a)) real(v(s1b)) imag(v(s1b))"
    deck.write_text(
        "* the transformer model at a few frequencies\n"
        f".lib {kit.models} tt\n.include {netlist}\n"
        f"Xa p1a 0 pcta s1a s2a scta 0 {name}\nIa 0 p1a dc 0 ac 1\n"
        "Ra1 pcta 0 1e12\nRa2 s1a 0 1e12\nRa3 s2a 0 1e12\nRa4 scta 0 1e12\n"
        f"Xb p1b p2b pctb s1b 0 sctb 0 {name}\nIb 0 s1b dc 0 ac 1\n"
        "Rb1 p1b 0 1e12\nRb2 p2b 0 1e12\nRb3 pctb 0 1e12\nRb4 sctb 0 1e12\n"
        ".control\nset num_threads=1\nset numdgt=10\n"
        + "".join(f"ac lin 1 {frequency:g} {frequency:g}\n{prints}\n" for frequency in FREQUENCIES)
        + ".endc\n.end\n"
    )
    assert shutil.which("ngspice"), "ngspice is not on PATH"
    result = subprocess.run(["ngspice", "-b", str(deck)], cwd=tmp_path, capture_output=True, text=True)
    output = result.stdout + result.stderr
    assert result.returncode == 0, output
    rows = [re.findall(r"^(\S+) = ([-+0-9.eE]+)$", block, re.MULTILINE) for block in output.split("Doing analysis")[1:]]
    assert len(rows) == len(FREQUENCIES), output
    figures = {}
    for frequency, row in zip(FREQUENCIES, rows):
        values = {key: float(value) for key, value in row}
        assert len(values) == 5, output
        omega = 2 * math.pi * frequency
        lp, ls = values["imag(v(p1a))"] / omega, values["imag(v(s1b))"] / omega
        mutual = values["imag(v(s1a)-v(s2a))"] / omega
        figures[frequency] = {
            "lp": lp, "rp": values["real(v(p1a))"], "ls": ls, "rs": values["real(v(s1b))"],
            "m": mutual, "km": mutual / math.sqrt(lp * ls) if lp > 0 and ls > 0 else None,
            "qp": values["imag(v(p1a))"] / values["real(v(p1a))"], "qs": values["imag(v(s1b))"] / values["real(v(s1b))"],
        }
    return figures


@pytest.fixture(scope="module")
def inductive(kit, models, tmp_path_factory):
    return {cell: ac_figures(kit, models[cell], tmp_path_factory.mktemp(f"ac_{cell}"), capacitance=False) for cell in models}


@pytest.fixture(scope="module")
def whole(kit, models, tmp_path_factory):
    return ac_figures(kit, models["transformer"], tmp_path_factory.mktemp("ac_whole"), capacitance=True)


def test_netlist_at_a_low_frequency(models, inductive, whole):
    """At 10 MHz the netlist shows the partial-inductance sums and the DC resistance."""
    model = models["transformer"]
    for figures, tolerance in ((inductive["transformer"][1e7], 0.001), (whole[1e7], 0.01)):
        assert figures["lp"] == pytest.approx(model.partial("primary"), rel=tolerance, abs=0)
        assert figures["ls"] == pytest.approx(model.partial("secondary"), rel=tolerance, abs=0)
        assert figures["km"] == pytest.approx(model.partial_km(), abs=tolerance)
        assert figures["rp"] == pytest.approx(sum(half.resistance["dc"] for half in model.halves[:2]), rel=0.001, abs=0)
        assert figures["rs"] == pytest.approx(sum(half.resistance["dc"] for half in model.halves[2:]), rel=0.001, abs=0)

    # the winding capacitance across the winding resistance takes R^2 C off the apparent
    # inductance even at low frequency
    assert whole[1e7]["ls"] < inductive["transformer"][1e7]["ls"]


@pytest.mark.parametrize("cell", sorted(transformer.SIGNED_OFF))
def test_netlist_holds_the_filament_solution(models, inductive, cell):
    """ngspice on the written model at 10 MHz, f0 and 3 f0, capacitance left out.

    L of each winding within 3% of its partial-inductance sum, R at f0 and 3 f0 within 5% of the
    filament solution, and km within 0.01 of the partial-inductance estimate at the same frequency,
    which at f0 and 3 f0 is the filament solution's.
    """
    model = models[cell]
    for frequency, key in ((1e7, None), (F0, "f0"), (HARMONIC_F0, "harmonic")):
        figures = inductive[cell][frequency]
        for name, initial in (("primary", "p"), ("secondary", "s")):
            assert figures[f"l{initial}"] == pytest.approx(model.partial(name), rel=0.03, abs=0), (name, frequency)
            if key:
                assert figures[f"r{initial}"] == pytest.approx(model.filament_resistance(name, key), rel=0.05, abs=0), (name, frequency)
                assert figures[f"l{initial}"] == pytest.approx(model.filament_inductance(name, key), rel=0.01, abs=0), (name, frequency)
        estimate = model.filament_km(key) if key else model.partial_km()
        assert figures["km"] == pytest.approx(estimate, abs=0.01), frequency


@pytest.mark.parametrize("cell, key", [
    ("transformer", "f0"),
    pytest.param("transformer", "harmonic", marks=pytest.mark.xfail(strict=True, raises=AssertionError, reason=(
        "the filament solution puts km at 0.447 at 3 f0 against 0.436 by the sums at DC"))),
    ("transformer_min", "f0"),
    ("transformer_min", "harmonic"),
    ("transformer_max", "f0"),
    pytest.param("transformer_max", "harmonic", marks=pytest.mark.xfail(strict=True, raises=AssertionError, reason=(
        "the filament solution puts km at 0.348 at 3 f0 against 0.330 by the sums at DC"))),
    ("transformer_lead31", "f0"),
    pytest.param("transformer_lead31", "harmonic", marks=pytest.mark.xfail(strict=True, raises=AssertionError, reason=(
        "the filament solution puts km at 0.348 at 3 f0 against 0.330 by the sums at DC"))),
    ("transformer_lo", "f0"),
    pytest.param("transformer_lo", "harmonic", marks=pytest.mark.xfail(strict=True, raises=AssertionError, reason=(
        "the filament solution puts km at 0.478 at 3 f0 against 0.461 by the sums at DC"))),
    ("transformer_buf", "f0"),
    ("transformer_buf", "harmonic"),
])
def test_km_stays_near_the_sums_at_dc(models, cell, key):
    """The model's km at f0 and 3 f0 within 0.01 of the partial-inductance sums at DC."""
    model = models[cell]
    frequency = {"f0": F0, "harmonic": HARMONIC_F0}[key]
    km = model.km(frequency)
    assert km == pytest.approx(model.partial_km(), abs=0.01)


def differential(kit, model, tmp_path, winding, frequency=F0, netlist=None):
    """ngspice on the whole model with +-1 A AC into the terminals of one winding, the other open.

    Returns the impedance across the winding at frequency, its self-resonance, where that
    impedance turns capacitive, and the frequency where the impedance's magnitude peaks.
    The model is written from MODEL unless a netlist of it is given.
    """
    if netlist is None:
        netlist = tmp_path / f"{model.cell}.spice"
        netlist.write_text(model_module.render(model))
    first, second = ("p1 p2", "s1 s2") if winding == "primary" else ("s1 s2", "p1 p2")
    ports = {"primary": "a b c d e f", "secondary": "d e f a b c"}[winding]
    deck = tmp_path / f"differential_{winding}.spice"
    deck.write_text(
        f"* {winding} of the transformer model driven differentially\n"
        f".lib {kit.models} tt\n.include {netlist}\n"
        f"X1 {ports} 0 {model.cell}_model\n"
        "I1 0 a dc 0 ac 1\nI2 b 0 dc 0 ac 1\nEacross across 0 a b 1\n"
        "Rc c 0 1e12\nRd d 0 1e12\nRe e 0 1e12\nRf f 0 1e12\n"
        ".control\nset num_threads=1\nset numdgt=10\n"
        f"ac lin 1 {frequency:g} {frequency:g}\nprint real(v(across)) imag(v(across))\n"
        "ac dec 1000 1e9 1e11\nmeas ac resonance when vi(across)=0\n"
        "let slope = deriv(vm(across))\nmeas ac peak when slope=0 fall=1\n"
        ".endc\n.end\n"
    )
    values = run_ngspice(deck)
    assert "resonance" in values and "peak" in values, f"no self-resonance of the {winding} below 100 GHz"
    return complex(values["real(v(across))"], values["imag(v(across))"]), values["resonance"], values["peak"]


def test_self_resonance_and_q_by_hand(kit, models, tmp_path):
    """Self-resonance and Q at f0 of the secondary, driven across its terminals, against a hand figure.

    The centre taps and the primary float. By symmetry the primary then stays at ground, so each
    terminal sees a sixth of the secondary's capacitance to substrate and a sixth of the
    capacitance between the windings, and the winding sees half of that across it:
    C = (C_sub + C_between) / 12. The self-resonance is 1 / (2 pi sqrt(L C)) with L by the partial
    sums, and at f0 the impedance is (R + j omega L) parallel to C with R and L from the model.
    For the transformer cell that is 7.874 nH and 35.7 fF, 9.50 GHz. The primary is not held
    this way, because its first zero of reactance is the secondary's resonance coupled into it.
    """
    model, winding = models["transformer"], "secondary"
    capacitance = across_capacitance(model, winding)
    resistance, inductance = model.winding(winding, F0)
    omega = 2 * math.pi * F0
    hand = 1 / (1 / complex(resistance, omega * inductance) + 1j * omega * capacitance)
    resonance = 1 / (2 * math.pi * math.sqrt(model.partial(winding) * capacitance))

    impedance, found, _ = differential(kit, model, tmp_path, winding)
    print(f"transformer.srf_{winding}_ghz = {found / 1e9:.2f} (by hand {resonance / 1e9:.2f})")
    print(f"transformer.q_{winding}_f0 = {impedance.imag / impedance.real:.3f} (by hand {hand.imag / hand.real:.3f})")
    assert found == pytest.approx(resonance, rel=0.03, abs=0)
    assert impedance.imag / impedance.real == pytest.approx(hand.imag / hand.real, rel=0.005, abs=0)


def test_q_at_2_and_6_ghz(whole, inductive):
    """The figures of the datasheet, from the model with and without its capacitance."""
    for frequency in (2e9, 6e9):
        for key in ("qp", "qs"):
            print(f"transformer.{key}_{frequency / 1e9:g}ghz = {whole[frequency][key]:.3f} (inductive only {inductive['transformer'][frequency][key]:.3f})")
    assert whole[2e9]["qp"] > 0 and whole[2e9]["qs"] > 0


# the buffer's transformer over the buffer's band

BUFFER = "transformer_buf"
BUFFER_BAND = (1.5e9, 3e9, 4.5e9, 5.7e9, 7e9)

# the self-resonance must clear 6.63 GHz by half as much again
SRF_LEAST = 1.5 * 6.63e9


@pytest.mark.parametrize("frequency", BUFFER_BAND)
def test_buffer_model_holds_the_filament_solution(kit, models, frequency):
    """L of each winding within 3% and km within 0.01 of the filament solution at frequency.

    As in check_fit, the reference is the partial sums moved by the filament solution's own
    shift from DC, because the model's L is those sums moved by its loops.
    """
    model = models[BUFFER]
    _, _, windings = drawn(kit, BUFFER)
    filaments, groups = model_module.winding_filaments(windings, kit.extract_rules()["height"], model.res)
    solved = filament.impedance(filaments, groups, frequency)
    picks = [model.index(name) for name in WINDINGS]
    sums = numpy.array([[model.inductance[numpy.ix_(one, two)].sum() for two in picks] for one in picks])
    shift = solved.imag / (2 * math.pi * frequency) - model.filament["dc"].imag / (2 * math.pi * model_module.FILAMENT_DC)
    reference = sums + shift
    wanted_km = reference[0, 1] / math.sqrt(reference[0, 0] * reference[1, 1])

    for position, name in enumerate(WINDINGS):
        inductance = model.winding(name, frequency)[1]
        print(f"{BUFFER}.l_{name}_{frequency / 1e9:g}ghz_nh = {inductance * 1e9:.4f} (filament {reference[position, position] * 1e9:.4f})")
        assert inductance == pytest.approx(reference[position, position], rel=0.03, abs=0), name
    print(f"{BUFFER}.km_{frequency / 1e9:g}ghz = {model.km(frequency):.4f} (filament {wanted_km:.4f})")
    assert model.km(frequency) == pytest.approx(wanted_km, abs=0.01)


def across_capacitance(model, name):
    """Capacitance (F) that the node capacitors put across a winding driven differentially.

    Each terminal carries a sixth of the winding's capacitance to substrate and a sixth of the
    capacitance between the windings. The other winding's terminals couple equally to both of
    ours, so the capacitance between the windings counts as if they were grounded, and the
    winding sees a twelfth of the sum across it. The centre taps do not move, so the
    coupling of either tap's metal to this winding counts the same way.
    """
    taps = sum(value for pair, value in model.tap_between.items() if name in pair)
    return (model.substrate[name] + model.between + taps) / 12


@pytest.fixture(scope="module")
def buffer_across(kit, models, tmp_path_factory):
    """{winding: (impedance at 3 f0, resonance, peak)} by ngspice on the model that make models wrote."""
    netlist = ROOT / "build/models" / f"{BUFFER}.spice"
    assert netlist.is_file(), f"{netlist} is not built (make models)"
    folder = tmp_path_factory.mktemp("buffer_across")
    return {name: differential(kit, models[BUFFER], folder, name, HARMONIC_F0, netlist) for name in WINDINGS}


def test_buffer_self_resonance_of_coupled_windings(models, buffer_across):
    """Self-resonance and L at 3 f0 of each winding, driven across its terminals, against hand figures.

    The open winding still closes through its own capacitance, and here it resonates close to
    the driven one, so the driven winding peaks at the lower mode of two resonators coupled by km.
    That is the lower root of (1 - km^2) w^4 - (wp^2 + ws^2) w^2 + wp^2 ws^2 = 0, with
    w^2 = 1 / (L C) of each winding alone, L by the partial sums and C from across_capacitance.
    A doubled capacitance moves the peak by sqrt(2), far outside 3%. The hand L at 3 f0 takes the
    model's 2 x 2 winding matrix with each winding closed by its own C.
    """
    model = models[BUFFER]
    names = list(WINDINGS)
    own = [1 / (model.partial(name) * across_capacitance(model, name)) for name in names]
    total, product, km = sum(own), math.prod(own), model.partial_km()
    lower = math.sqrt((total - math.sqrt(total ** 2 - 4 * (1 - km ** 2) * product)) / (2 * (1 - km ** 2))) / (2 * math.pi)

    omega = 2 * math.pi * HARMONIC_F0
    matrix = model.windings(HARMONIC_F0)
    closing = [1 / (1j * omega * across_capacitance(model, name)) for name in names]
    for position, name in enumerate(names):
        other = 1 - position
        series = matrix[position, position] - matrix[position, other] ** 2 / (matrix[other, other] + closing[other])
        hand = 1 / (1 / series + 1 / closing[position])
        impedance, _, peak = buffer_across[name]
        print(f"{BUFFER}.srf_{name}_ghz = {peak / 1e9:.3f} (by hand {lower / 1e9:.3f})")
        print(f"{BUFFER}.l_{name}_3f0_nh = {impedance.imag / omega * 1e9:.4f} (by hand {hand.imag / omega * 1e9:.4f})")
        assert peak == pytest.approx(lower, rel=0.03, abs=0), name
        assert peak >= SRF_LEAST, name
        assert impedance.imag == pytest.approx(hand.imag, rel=0.01, abs=0), name


@pytest.mark.xfail(strict=True, raises=AssertionError, reason=(
    "self-resonance of transformer_buf: 1 / (2 pi sqrt(L C)) of each winding alone gives 16.44 GHz "
    "(primary) and 15.05 GHz (secondary), where ngspice finds both peaks at 13.17 GHz, the lower "
    "mode of the two windings coupled by km 0.429"))
@pytest.mark.parametrize("name", list(WINDINGS))
def test_buffer_self_resonance_of_one_winding(models, buffer_across, name):
    model = models[BUFFER]
    capacitance = across_capacitance(model, name)
    alone = 1 / (2 * math.pi * math.sqrt(model.partial(name) * capacitance))
    print(f"{BUFFER}.srf_{name}_alone_ghz = {alone / 1e9:.2f} (L {model.partial(name) * 1e9:.3f} nH, C {capacitance * 1e15:.2f} fF)")
    assert buffer_across[name][2] == pytest.approx(alone, rel=0.03, abs=0)


# the written model

def test_written_model(models, tmp_path):
    path = model_module.write(models["transformer"], tmp_path)
    lines = path.read_text().splitlines()
    assert lines[0] == "* generated by mostrix.models.transformer from the transformer cell; do not edit"
    subckt = [line for line in lines if line.startswith(".subckt")]
    assert subckt == [".subckt transformer_model p1 p2 pct s1 s2 sct sub"]
    resistors = [line.split() for line in lines if line.startswith("R") and "sky130_fd_pr__res_generic_m5" in line]
    halves = [words for words in resistors if not words[0].startswith("Rloop")]
    loops = [words for words in resistors if words[0].startswith("Rloop")]
    assert len(halves) == 4 and all(words[4] == "w=8" for words in halves)
    assert len(loops) == len(models["transformer"].loops) > 0
    assert all(words[2] == "0" and words[4] == f"w={model_module.LOOP_WIDTH:g}" for words in loops)
    assert not [line for line in lines if re.search(r"\bm\s*=", line)]


def test_command_line(tmp_path, capsys):
    assert model_module.main(["transformer_min", "--out", str(tmp_path)]) == 0
    assert (tmp_path / "transformer_min.spice").is_file()
    assert "transformer_min.km = " in capsys.readouterr().out


def test_command_line_refuses_an_unknown_cell(tmp_path, capsys):
    assert model_module.main(["transformer_huge", "--out", str(tmp_path)]) == 1
    assert "'transformer_huge' is not a signed-off transformer" in capsys.readouterr().err
