import math

import klayout.db as db
import numpy
import pytest

from mostrix.models import filament
from mostrix.models import transformer as model_module
from mostrix.models.filament import FilamentError

F0 = 1.9e9
HARMONIC = 5.7e9
LOW = 1e3


@pytest.fixture(scope="module")
def metals(kit):
    """{layer: (bottom, thickness, rsh, resistivity)} for met4 and met5."""
    sheets = kit.metal_res_model()
    heights = kit.extract_rules()["height"]
    found = {}
    for layer in ("met4", "met5"):
        bottom, thickness = heights[layer]
        rsh = sheets[layer]["rsh"]
        found[layer] = (bottom, thickness, rsh, rsh * thickness * 1e-6)
    return found


def drawn_bar(metals, layer, axis, across, start, end, width, size, index):
    bottom, thickness, _, resistivity = metals[layer]
    return filament.bar(axis, across, bottom, start, end, width, thickness, resistivity, size, index)


def inductance_at(impedance, frequency):
    return impedance.imag / (2 * math.pi * frequency)


def greenhouse_self(length, width, thickness):
    size = width + thickness
    return filament.MU0 / (2 * math.pi) * length * 1e-6 * (math.log(2 * length / size) + 0.50049 + size / (3 * length))


def grover_mutual(length, distance):
    ratio = distance / length
    return filament.MU0 / (2 * math.pi) * length * 1e-6 * (math.asinh(1 / ratio) - math.sqrt(1 + ratio ** 2) + ratio)


# skin depth

@pytest.mark.parametrize("frequency, depth", [(F0, 2.15), (HARMONIC, 1.24)])
def test_skin_depth_of_met5(metals, frequency, depth):
    resistivity = metals["met5"][3]
    assert resistivity == pytest.approx(3.465e-8, rel=1e-3, abs=0)
    assert filament.skin_depth(resistivity, frequency) == pytest.approx(depth, rel=0.005)


# DC limit

@pytest.mark.parametrize("width, start, end, size", [
    (5.0, 0.0, 100.0, 1.0),
    (8.0, 300.0, 0.0, 0.62),
    (2.0, -20.0, 30.0, 0.3),
])
def test_one_bar_at_low_frequency_reads_its_sheet_resistance(metals, width, start, end, size):
    rsh = metals["met5"][2]
    filaments = filament.gather(drawn_bar(metals, "met5", 0, 3.0, start, end, width, size, 0))
    assert len(filaments) > 1
    impedance = filament.impedance(filaments, [0], LOW)
    assert impedance[0, 0].real == pytest.approx(rsh * abs(end - start) / width, rel=0.005)


def series_bars(metals):
    """Three bars of a U on met5 and met4, walked in order, then a lone met5 bar."""
    rows = drawn_bar(metals, "met5", 0, 0.0, 0.0, 100.0, 5.0, 1.0, 0)
    rows += drawn_bar(metals, "met5", 1, 100.0, 0.0, 50.0, 3.0, 1.0, 1)
    rows += drawn_bar(metals, "met4", 0, 50.0, 100.0, 0.0, 4.0, 1.0, 2)
    rows += drawn_bar(metals, "met5", 1, -40.0, 60.0, -20.0, 6.0, 1.0, 3)
    figures = [metals["met5"][2] * 100 / 5, metals["met5"][2] * 50 / 3, metals["met4"][2] * 100 / 4, metals["met5"][2] * 80 / 6]
    return filament.gather(rows), figures


def test_bars_in_series_at_low_frequency_add_their_sheet_resistances(metals):
    filaments, figures = series_bars(metals)
    impedance = filament.impedance(filaments, [0, 0, 0, 1], LOW)
    assert impedance[0, 0].real == pytest.approx(sum(figures[:3]), rel=0.005)
    assert impedance[1, 1].real == pytest.approx(figures[3], rel=0.005)


def test_group_numbers_in_either_order_swap_the_matrix(metals):
    filaments, _ = series_bars(metals)
    forward = filament.impedance(filaments, [0, 0, 0, 1], F0)
    backward = filament.impedance(filaments, [1, 1, 1, 0], F0)
    assert forward[0, 0] != pytest.approx(forward[1, 1])
    assert backward == pytest.approx(forward[::-1, ::-1], rel=1e-9)


# round wire

def test_round_wire_against_the_skin_effect_asymptote(metals):
    """r = 10 delta of met5 at 5.7 GHz, 50 r long, in squares of delta / 2."""
    resistivity = metals["met5"][3]
    depth = filament.skin_depth(resistivity, HARMONIC)
    radius, size = 10 * depth, depth / 2
    reach = math.ceil(radius / size)

    # The rows are placed here because bar() draws rectangles only, and a rectangle is no
    # reference for the skin effect because its current crowds into the corners.
    rows = []
    for row in range(-reach, reach):
        for column in range(-reach, reach):
            across, height = (row + 0.5) * size, (column + 0.5) * size
            if math.hypot(across, height) < radius:
                rows.append((0, across, height, 0.0, 50 * radius, size, size, resistivity, 1, 0))
    filaments = filament.gather(rows)
    direct = resistivity * 50 * radius * 1e-6 / (len(filaments) * (size * 1e-6) ** 2)

    impedance = filament.impedance(filaments, [0], HARMONIC)
    assert impedance[0, 0].real == pytest.approx(direct * (radius / (2 * depth) + 0.25), rel=0.05)


# proximity

def column_currents(filaments, currents, index):
    """Current magnitude of each column of bar index, from low across to high."""
    picked = filaments.bar == index
    across = numpy.round(filaments.across[picked], 6)
    magnitude = numpy.abs(currents[picked])
    return [magnitude[across == column].sum() for column in numpy.unique(across)]


@pytest.mark.parametrize("second, crowded", [((200.0, 0.0), "facing"), ((0.0, 200.0), "far")])
def test_two_strips_crowd_by_the_sense_of_their_currents(metals, second, crowded):
    """Two met5 strips 10 um wide, 2 um apart, in one group; the second is walked either way."""
    rows = drawn_bar(metals, "met5", 0, -6.0, 0.0, 200.0, 10.0, 1.0, 0)
    rows += drawn_bar(metals, "met5", 0, 6.0, *second, 10.0, 1.0, 1)
    filaments = filament.gather(rows)
    currents = filament.currents(filaments, [0, 0], HARMONIC, 0)

    left, right = column_currents(filaments, currents, 0), column_currents(filaments, currents, 1)
    assert len(left) == len(right) == 10
    for index in (0, 1):
        assert currents[filaments.bar == index].sum() == pytest.approx(1.0, abs=1e-9)
    facing, far = (left[-1], right[0]), (left[0], right[-1])
    strong, weak = (facing, far) if crowded == "facing" else (far, facing)
    for high, low in zip(strong, weak):
        assert high > 1.5 * low


# convergence

@pytest.fixture(scope="module")
def windings(kit):
    layout = db.Layout()
    layout.dbu = 0.001
    _, drawn = model_module.draw_signed_off(kit, layout, "transformer")
    return drawn


def winding_filaments(windings, metals, size):
    rows, groups = [], []
    for group, name in enumerate(("primary", "secondary")):
        winding = windings[name]
        for half in winding.halves:
            for segment in half:
                if abs(segment.y1 - segment.y0) < 1e-6:
                    axis, across, start, end = 0, segment.y0, segment.x0, segment.x1
                else:
                    axis, across, start, end = 1, segment.x0, segment.y0, segment.y1
                rows += drawn_bar(metals, segment.layer, axis, across, start, end, winding.width, size, len(groups))
                groups.append(group)
    return filament.gather(rows), groups


def test_halving_the_filament_size_moves_the_winding_resistance_little(windings, metals):
    coarse, groups = winding_filaments(windings, metals, 1.24)
    fine, _ = winding_filaments(windings, metals, 0.62)
    assert len(fine) >= 2 * len(coarse)

    # near 6.55 and 17.5 ohm at 1.24 um, 6.62 and 17.69 ohm at 0.62 um
    before = filament.impedance(coarse, groups, HARMONIC).diagonal().real
    after = filament.impedance(fine, groups, HARMONIC).diagonal().real
    for name, low, high in zip(("primary", "secondary"), before, after):
        assert high == pytest.approx(low, rel=0.02), name


# inductance

@pytest.mark.parametrize("length, width, layer, size", [
    (100.0, 5.0, "met5", 5.0),
    (100.0, 5.0, "met5", 0.25),
    (300.0, 8.0, "met5", 0.5),
    (50.0, 2.0, "met4", 0.2),
])
def test_bar_inductance_against_greenhouse(metals, length, width, layer, size):
    filaments = filament.gather(drawn_bar(metals, layer, 1, 0.0, 0.0, length, width, size, 0))
    impedance = filament.impedance(filaments, [0], LOW)
    expected = greenhouse_self(length, width, metals[layer][1])
    assert inductance_at(impedance[0, 0], LOW) == pytest.approx(expected, rel=0.02, abs=0)


@pytest.mark.parametrize("length, distance", [(200.0, 50.0), (500.0, 100.0), (100.0, 100.0)])
def test_mutual_inductance_of_thin_bars_against_grover(metals, length, distance):
    rows = filament.bar(0, 0.0, 0.0, 0.0, length, 0.5, 0.5, metals["met5"][3], 1.0, 0)
    rows += filament.bar(0, distance, 0.0, 0.0, length, 0.5, 0.5, metals["met5"][3], 1.0, 1)
    impedance = filament.impedance(filament.gather(rows), [0, 1], LOW)
    assert inductance_at(impedance[0, 1], LOW) == pytest.approx(grover_mutual(length, distance), rel=0.01, abs=0)


# filament counts

@pytest.mark.parametrize("width, thickness, size, columns, layers", [
    (1.68, 1.26, 0.42, 4, 3),
    (1.68, 1.26, 0.419, 5, 4),
    (1.68, 1.26, 1.26, 2, 1),
    (1.68, 1.26, 1.259, 2, 2),
    (1.68, 1.26, 2.0, 1, 1),
    (0.54, 0.54, 0.18, 3, 3),
])
def test_filaments_are_never_larger_than_size(width, thickness, size, columns, layers):
    # 0.54 / 0.18 is 3.0000000000000004 in floating point
    filaments = filament.gather(filament.bar(0, 0.0, 0.0, 0.0, 10.0, width, thickness, 3.465e-8, size, 0))
    assert len(numpy.unique(numpy.round(filaments.across, 9))) == columns
    assert len(numpy.unique(numpy.round(filaments.height, 9))) == layers
    assert numpy.all(filaments.width <= size + 1e-12)
    assert numpy.all(filaments.thickness <= size + 1e-12)


# bad input

def error_of(call):
    try:
        call()
    except Exception as error:
        return error
    return None


def assert_refused(call):
    error = error_of(call)
    assert isinstance(error, FilamentError), f"raised {error!r}, not FilamentError"


GOOD_BAR = {"axis": 0, "across": 0.0, "bottom": 5.3711, "start": 0.0, "end": 100.0, "width": 5.0,
            "thickness": 1.26, "resistivity": 3.465e-8, "size": 1.0, "index": 0}


def two_bars():
    rows = filament.bar(**GOOD_BAR)
    rows += filament.bar(**{**GOOD_BAR, "across": 20.0, "start": 100.0, "end": 0.0, "index": 1})
    return filament.gather(rows)


def test_a_good_bar_and_the_shortest_length_are_taken():
    assert len(filament.bar(**GOOD_BAR)) == 10
    assert len(filament.bar(**{**GOOD_BAR, "end": 2e-9})) == 10
    assert len(filament.bar(**{**GOOD_BAR, "width": 1e-6})) == 2
    assert filament.impedance(two_bars(), [0, 1], F0).shape == (2, 2)


@pytest.mark.parametrize("change", [
    {"width": 0.0},
    {"width": -5.0},
    {"thickness": 0.0},
    {"size": 0.0},
    {"size": math.nan},
    {"resistivity": 0.0},
    {"end": 0.0},
    {"end": 0.5e-9},
    {"end": math.nan},
    {"start": math.inf},
    {"across": math.nan},
    {"axis": 2},
], ids=lambda change: ",".join(f"{key}={value}" for key, value in change.items()))
def test_bad_bar_is_refused(change):
    assert_refused(lambda: filament.bar(**{**GOOD_BAR, **change}))


def test_no_filaments_are_refused():
    assert_refused(lambda: filament.gather([]))


def test_a_bar_number_without_filaments_is_refused():
    rows = filament.bar(**GOOD_BAR) + filament.bar(**{**GOOD_BAR, "across": 20.0, "index": 2})
    assert_refused(lambda: filament.impedance(filament.gather(rows), [0, 0, 0], F0))


@pytest.mark.parametrize("frequency", [
    0.0,
    -F0,
    math.nan,
    math.inf,
])
def test_impedance_at_a_bad_frequency_is_refused(frequency):
    assert_refused(lambda: filament.impedance(two_bars(), [0, 1], frequency))


@pytest.mark.parametrize("groups", [
    [0],
    [0, 0, 0],
    [],
    [0, -1],
    [0, 2],
], ids=str)
def test_groups_that_do_not_match_the_bars_are_refused(groups):
    assert_refused(lambda: filament.impedance(two_bars(), groups, F0))


def test_currents_at_a_negative_frequency_are_refused():
    assert_refused(lambda: filament.currents(two_bars(), [0, 0], -F0, 0))


def test_currents_with_groups_that_do_not_match_the_bars_are_refused():
    assert_refused(lambda: filament.currents(two_bars(), [0], F0, 0))


def test_currents_in_a_group_without_bars_are_refused():
    assert_refused(lambda: filament.currents(two_bars(), [0, 0], F0, 3))


def test_bars_in_line_couple_alike_both_ways():
    # a 2 um and a 6 um bar along one line, each one filament wide, share a centre line, where
    # the distance falls back on the filaments' own geometric mean distances
    rows = filament.bar(0, 0.0, 5.3711, 0.0, 100.0, 2.0, 1.26, 3.465e-8, 2.0, 0)
    rows += filament.bar(0, 0.0, 5.3711, 150.0, 250.0, 6.0, 1.26, 3.465e-8, 6.0, 1)
    matrix = filament.inductance(filament.gather(rows))
    assert numpy.allclose(matrix, matrix.T, rtol=1e-12, atol=0)
