import math
from dataclasses import replace
from pathlib import Path

import numpy
import pytest

from mostrix.layout import LayoutError
from mostrix.lo import buffer, sizes, sizing, study
from mostrix.lo.tank import Tank, TankError
from test_tank import Coupled

ROOT = Path(__file__).resolve().parent.parent

# stand-in windings near transformer_buf's
LP, LS, K = 4.5e-9, 4.4e-9, 0.43
FUNDAMENTAL = 1.9e9


def corners(mim=(1.0, 1.1, 0.9), drain=20e-15):
    return {name: buffer.Corner(Coupled(LP, LS, K, resistance=2.0), drain, scale) for name, scale in zip(("tt", "ss", "ff"), mim)}


EDGES = [buffer.Edge("ss", "low", 1.575e9), buffer.Edge("tt", "high", 2.13e9), buffer.Edge("ff", "high", 2.21e9)]


# the load against a hand solution of two coupled windings

def by_hand(frequency, primary, secondary, drain=20e-15):
    """Secondary voltage per unit primary current of two coupled windings, each closed by its own
    capacitance (half of each terminal's, across it) and the secondary by the load resistor."""
    omega = 2 * math.pi * frequency
    mutual = K * math.sqrt(LP * LS)
    resistance = 2 * 2.0
    shunt_p = 1j * omega * (drain + primary) / 2
    shunt_s = 1j * omega * (buffer.LOAD_CAPACITANCE + secondary) / 2 + 1 / buffer.LOAD_RESISTANCE

    # unknowns: primary voltage, secondary voltage, primary and secondary winding currents
    matrix = numpy.array([
        [1, 0, -(resistance + 1j * omega * LP), -1j * omega * mutual],
        [0, 1, -1j * omega * mutual, -(resistance + 1j * omega * LS)],
        [shunt_p, 0, 1, 0],
        [0, shunt_s, 0, 1],
    ], dtype=complex)
    voltages = numpy.linalg.solve(matrix, [0, 0, 1, 0])
    return voltages[1]


@pytest.mark.parametrize("frequency", [1.9e9, 5.7e9])
def test_load_transimpedance_by_hand(frequency):
    tank = buffer.load(corners()["tt"], 300e-15, 200e-15)
    assert abs(tank.transimpedance(frequency)) == pytest.approx(abs(by_hand(frequency, 300e-15, 200e-15)), rel=1e-6, abs=0)


def test_selectivity_by_hand():
    tank = buffer.load(corners()["tt"], 300e-15, 200e-15)
    hand = 20 * math.log10(abs(by_hand(3 * FUNDAMENTAL, 300e-15, 200e-15)) / abs(by_hand(FUNDAMENTAL, 300e-15, 200e-15)))
    assert buffer.selectivity(tank, FUNDAMENTAL) == pytest.approx(hand, abs=1e-6)


def test_mim_scale_acts_on_the_tuning_caps_only():
    scaled = buffer.load(buffer.Corner(Coupled(LP, LS, K, resistance=2.0), 20e-15, 1.1), 300e-15, 200e-15)
    nominal = buffer.load(buffer.Corner(Coupled(LP, LS, K, resistance=2.0), 20e-15, 1.0), 330e-15, 220e-15)
    assert scaled.transimpedance(5e9) == pytest.approx(nominal.transimpedance(5e9), rel=1e-9)


@pytest.mark.parametrize("primary, secondary", [(0.0, 200e-15), (300e-15, -1e-15), (300e-15, math.nan), (None, 200e-15)])
def test_load_refuses_a_tuning_cap_that_is_not_positive(primary, secondary):
    with pytest.raises(buffer.BufferError, match="tuning cap"):
        buffer.load(corners()["tt"], primary, secondary)


@pytest.mark.parametrize("fundamental", [0.0, -1e9, math.inf])
def test_selectivity_refuses_a_bad_frequency(fundamental):
    with pytest.raises(buffer.BufferError, match="no selectivity"):
        buffer.selectivity(buffer.load(corners()["tt"], 300e-15, 200e-15), fundamental)


def test_figures_refuse_no_edge_and_an_unknown_corner():
    with pytest.raises(buffer.BufferError, match="no band edge"):
        buffer.figures(corners(), [], 300e-15, 200e-15)
    with pytest.raises(buffer.BufferError, match="names corner 'sf'"):
        buffer.figures(corners(), [buffer.Edge("sf", "low", 1.6e9)], 300e-15, 200e-15)


@pytest.mark.parametrize("order", [1, -1])
def test_least_takes_each_figure_s_least(order):
    found = {("ss", "low"): (21.0, 400.0), ("ff", "high"): (24.0, 150.0), ("tt", "low"): (22.5, 300.0)}
    found = dict(list(found.items())[::order])
    assert buffer.least(found) == (21.0, 150.0)


def test_tune_meets_the_best_least_selectivity():
    found = corners()
    primary, secondary = buffer.tune(found, EDGES)
    best = buffer.least(buffer.figures(found, EDGES, primary, secondary))[0]
    for factor in (0.9, 1.1):
        assert buffer.least(buffer.figures(found, EDGES, primary * factor, secondary))[0] < best
        assert buffer.least(buffer.figures(found, EDGES, primary, secondary * factor))[0] < best


def test_tune_refuses_a_best_at_the_range_s_edge():
    with pytest.raises(buffer.BufferError, match="lies at the edge"):
        buffer.tune(corners(), EDGES, tune_range=(20e-15, 60e-15), points=5)


def test_tune_refuses_an_empty_range():
    with pytest.raises(buffer.BufferError, match="no tuning range"):
        buffer.tune(corners(), EDGES, tune_range=(1e-12, 1e-13))


# the tank's resistors

def test_resistor_stamps_its_conductance():
    plain = Tank(Coupled(LP, LS, K), [("s1", "0", 1e-13, 0.0)])
    loaded = Tank(Coupled(LP, LS, K), [("s1", "0", 1e-13, 0.0)], resistors=[("s1", "s2", 2000.0), ("p1", "0", 500.0)])
    difference = loaded.admittance(5e9) - plain.admittance(5e9)
    expected = numpy.zeros((4, 4))
    expected[2, 2] = expected[3, 3] = 1 / 2000.0
    expected[2, 3] = expected[3, 2] = -1 / 2000.0
    expected[0, 0] = 1 / 500.0
    assert numpy.allclose(difference, expected, rtol=0, atol=1e-15)


@pytest.mark.parametrize("resistor, message", [
    (("s1", "s1", 100.0), "joins a node to itself"),
    (("s1", "s2", 0.0), "not a positive number"),
    (("s1", "s2", -5.0), "not a positive number"),
    (("s1", "s2", math.inf), "not a positive number"),
    (("s1", "sct", 100.0), "none of"),
    (("s1", 100.0), "is not"),
])
def test_resistor_refusals(resistor, message):
    with pytest.raises(TankError, match=message):
        Tank(Coupled(LP, LS, K), resistors=[resistor])


# the study's picks

def row(name, selectivity, transimpedance):
    return {"name": name, "least": (selectivity, transimpedance)}


@pytest.mark.parametrize("order", [1, -1])
def test_choose_buffer_takes_the_most_transimpedance_over_the_floor(order):
    rows = [row("a", 23.5, 250.0), row("b", 22.9, 400.0), row("c", 25.0, 300.0), {"name": "d", "refused": "no room"}][::order]
    assert study.choose_buffer(rows)["name"] == "c"
    assert study.choose_buffer(rows, floor=22.9)["name"] == "b"
    with pytest.raises(study.StudyError, match="no buffer transformer"):
        study.choose_buffer(rows, floor=25.01)


def grid(choices):
    found = {}
    for choice, (hrr, out, power) in choices.items():
        for corner in ("tt", "ss", "ff"):
            for code in ("low", "high"):
                figures = {"hrr_db": hrr, "out_h3_mv": out if corner == "ss" else 2 * out, "power_mw": power if corner == "ff" else power - 2}
                found[(*choice, corner, code)] = (figures, [])
    return found


@pytest.mark.parametrize("order", [1, -1])
def test_pick_buffer_takes_the_most_output_that_holds_hrr_and_power(order):
    choices = {(8, 100.0, 32): (20.0, 60.0, 10.0), (8, 150.0, 40): (15.0, 90.0, 10.8), (16, 200.0, 40): (14.99, 120.0, 10.0), (16, 100.0, 40): (18.0, 100.0, 10.81)}
    found = grid(dict(list(choices.items())[::order]))
    assert study.pick_buffer(found)[0] == (8, 150.0, 40)
    assert study.pick_buffer(found, power=10.81)[0] == (16, 100.0, 40)
    with pytest.raises(study.StudyError, match="no buffer of the grid"):
        study.pick_buffer(found, hrr=20.01)


def test_pick_buffer_skips_a_run_that_printed_no_hrr():
    found = grid({(8, 100.0, 32): (20.0, 60.0, 10.0), (8, 150.0, 32): (20.0, 90.0, 10.0)})
    found[(8, 150.0, 32, "ss", "low")] = ({}, ["the final drain amplitude is 80 mV, not above 100 mV"])
    assert study.pick_buffer(found)[0] == (8, 100.0, 32)


def test_buffer_edges_refuse_a_run_without_frequency():
    runs = {("tt", "low"): ({"f_low_ghz": 1.67}, []), ("ss", "high"): ({}, ["refused"])}
    with pytest.raises(study.StudyError, match="gives no frequency"):
        study.buffer_edges(runs)
    assert study.buffer_edges({("tt", "low"): ({"f_low_ghz": 1.67}, [])}) == [buffer.Edge("tt", "low", 1.67e9)]


# sizes of the buffer

def test_tail_current_by_hand():
    design = replace(sizing.Design(), tail_mirror_ratio=32)
    assert design.tail_current() == pytest.approx(25e-6 * 32, rel=1e-12)


def test_device_sizes_refuse_what_the_buffer_s_primitives_cannot_draw(kit):
    design = sizing.Design()
    with pytest.raises(LayoutError, match="ratio = 42"):
        sizing.device_sizes(kit, replace(design, tail_mirror_ratio=42))
    with pytest.raises(LayoutError, match="cross_pair fingers = 6"):
        sizing.device_sizes(kit, replace(design, buffer_fingers=6))
    with pytest.raises(LayoutError, match="transformer outer = 410"):
        sizing.device_sizes(kit, replace(design, buffer_outer=410.0))


def test_mirror_rows_takes_one_row_where_it_can(kit):
    assert sizing.mirror_rows(kit, "nfet", 5.0, 0.5, 4, 1) == 1
    assert sizing.mirror_rows(kit, "nfet", 5.0, 0.5, 4, 32) == 2


# the buffer's tail at its operating point (design review row 7)

@pytest.mark.parametrize("values, headroom", [
    ({"buffer_tail": 0.21, "tail_vdsat": 0.09}, 0.12),
    ({"buffer_tail": 0.09, "tail_vdsat": 0.0901}, -0.0001),
])
def test_tail_headroom(values, headroom):
    assert study.tail_headroom(values) == pytest.approx(headroom, abs=1e-12)


@pytest.mark.parametrize("values", [{"buffer_tail": 0.2}, {"buffer_tail": math.nan, "tail_vdsat": 0.1}])
def test_tail_headroom_refuses_a_missing_figure(values):
    with pytest.raises(study.StudyError, match="gives no"):
        study.tail_headroom(values)


def test_tail_mirror_is_in_saturation_at_ss(kit, tmp_path):
    models = [ROOT / "build/models" / f"{cell}.spice" for cell in ("transformer_lo", study.BUFFER_CELL)]
    for path in models + [study.BENCHES / "tran.spice"]:
        assert path.is_file(), f"{path} is not built (make netlist models)"
    design = sizing.design_from(sizes.read())
    found = study.operating_point(kit, "ss", design, design.geometry(), tmp_path, "low", (sizes.PATH, models))
    print(f"ss: buffer tail {found['buffer_tail']:.3f} V, vdsat {found['tail_vdsat']:.3f} V, {found['tail_current'] * 1e3:.3f} mA")
    assert study.tail_headroom(found) > 0.05
    assert found["tail_current"] == pytest.approx(design.tail_current(), rel=0.15)


# the pair alone

@pytest.mark.parametrize("first, third, frequency", [(0.0, 0.01, 2e9), (0.1, 0.0, 2e9), (0.1, 0.05, 0.0), (0.1, 0.05, math.nan)])
def test_pair_alone_refuses_a_drive_without_both_harmonics(kit, tmp_path, first, third, frequency):
    with pytest.raises(study.StudyError, match="no pair drive"):
        study.pair_alone(kit, "tt", sizing.design_from(sizes.read()), first, third, frequency, tmp_path)


def test_pair_alone_is_linear_for_a_small_drive_and_not_for_a_large_one(kit, tmp_path):
    design = sizing.design_from(sizes.read())
    small = study.pair_alone(kit, "tt", design, 0.004, 0.002j, 2e9, tmp_path / "small")
    large = study.pair_alone(kit, "tt", design, 0.6, 0.3j, 2e9, tmp_path / "large")
    print(f"pair alone: {small:.3f} dB at 4 mV, {large:.3f} dB at 600 mV")
    assert abs(small) < 0.1
    assert abs(large) > 1.0
