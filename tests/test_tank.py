import cmath
import math
import re
import shutil
import subprocess
from dataclasses import dataclass

import klayout.db as db
import numpy
import pytest

from mostrix.lo.tank import Tank, TankError, find_peaks, lossless_resonances, ratio_sensitivity, resonances, size, tank_ratios
from mostrix.models import transformer as model_module

F1 = 1.9e9
LOW, HIGH = F1 / 2, 6 * F1

# stand-in windings near the transformer cell's
LP, LS, K = 1.65e-9, 7.87e-9, 0.44
CP, CS = 1.2e-12, 1.6e-12


@dataclass
class Half:
    name: str
    start: str
    end: str


class Coupled:
    """Ideal coupled inductors with the transformer model's interface, walked like its halves."""

    def __init__(self, lp, ls, k, resistance=0.0, split=0.5):
        self.halves = [Half("p1", "p1", "pct"), Half("p2", "pct", "p2"), Half("s1", "s1", "sct"), Half("s2", "sct", "s2")]

        # each winding's halves couple by SPLIT, so a winding is 2 own (1 + split) from terminal to terminal
        own_p, own_s = lp / (2 * (1 + split)), ls / (2 * (1 + split))
        mutual = k * math.sqrt(lp * ls) / 4
        self.inductance = numpy.array([
            [own_p, split * own_p, mutual, mutual],
            [split * own_p, own_p, mutual, mutual],
            [mutual, mutual, own_s, split * own_s],
            [mutual, mutual, split * own_s, own_s],
        ])
        assert numpy.linalg.eigvalsh(self.inductance).min() > 0
        self.resistance = resistance
        self.nodes = {}

    def impedance(self, frequency):
        return 2j * math.pi * frequency * self.inductance + self.resistance * numpy.eye(4)


def to_ground(primary, secondary, resistance=0.0):
    return [("p1", "0", primary, resistance), ("p2", "0", primary, resistance), ("s1", "0", secondary, resistance), ("s2", "0", secondary, resistance)]


def tank_frequencies(lp, ls, cp, cs):
    """Own frequencies (rad/s) of the two windings with cp and cs per terminal, half of it across each winding."""
    return 1 / math.sqrt(lp * cp / 2), 1 / math.sqrt(ls * cs / 2)


def degrees(value):
    return math.degrees(cmath.phase(value))


def turn(angle):
    """An angle in degrees folded into [-180, 180)."""
    return (angle + 180) % 360 - 180


# lossless relations

@pytest.mark.parametrize("k, wp, ws", [
    # 1 - k^2 = 0.8064, so wp^2 + ws^2 = 0.8064 (1 + 9) = 8.064 and wp^2 ws^2 = 0.8064 * 9 = 7.2576;
    # wp^2 and ws^2 are the roots of y^2 - 8.064 y + 7.2576 = 0, (8.064 +- sqrt(35.9977)) / 2 =
    # 7.03190 and 1.03210, so wp = 2.65177 and ws = 1.01592
    (0.44, 2.65177, 1.01592),
    # 1 - k^2 = 0.6279: sum 6.279, product 5.6511, roots (6.279 +- sqrt(16.8214)) / 2 = 5.19020
    # and 1.08880, so wp = 2.27820 and ws = 1.04346
    (0.61, 2.27820, 1.04346),
    # uncoupled, the tanks are the resonances themselves
    (0.0, 3.0, 1.0),
])
def test_tank_ratios_by_hand(k, wp, ws):
    found = tank_ratios(k)
    assert found == pytest.approx((wp, ws), abs=2e-5)
    assert lossless_resonances(*found, k) == pytest.approx((1.0, 3.0), rel=1e-9)


def test_tank_ratios_reach_ends_at_equal_tanks():
    # equal tanks split by sqrt((1 + k) / (1 - k)), which is 3 at k = 0.8
    wp, ws = tank_ratios(0.7999)
    assert wp > ws > 0
    with pytest.raises(TankError, match="k = 0.8001"):
        tank_ratios(0.8001)


@pytest.mark.parametrize("k, ratio, message", [
    (-0.01, 3, "not in"),
    (1.0, 3, "not in"),
    (0.44, 1.0, "must exceed 1"),
    (0.44, math.nan, "must exceed 1"),
])
def test_tank_ratios_refuse(k, ratio, message):
    with pytest.raises(TankError, match=message):
        tank_ratios(k, ratio)


@pytest.mark.parametrize("wp, ws, k, message", [
    (0.0, 1.0, 0.4, "positive"),
    (1.0, -1.0, 0.4, "positive"),
    (1.0, 1.0, 1.0, "below 1"),
    (1.0, 1.0, -1.0, "below 1"),
])
def test_lossless_resonances_refuse(wp, ws, k, message):
    with pytest.raises(TankError, match=message):
        lossless_resonances(wp, ws, k)


def test_ratio_sensitivity_by_hand():
    """Tanks held, f2 / f1 against k.

    With u = 4 (1 - k^2) wp^2 ws^2 / (wp^2 + ws^2)^2 and q = sqrt(1 - u), (f2 / f1)^2 =
    (1 + q) / (1 - q), so q = (r^2 - 1) / (r^2 + 1) = 0.8 at r = 3, and
    d ln(f2 / f1) / dk = k / (q (1 - k^2)). At k = 0.436 that is 0.436 / (0.8 * 0.80990) =
    0.67292, 0.673% per 0.01. Since dq / dk = k u / (q (1 - k^2)), the second derivative is
    (1 + k^2) / (q (1 - k^2)^2) - k^2 u / (q^3 (1 - k^2)^2) = 2.2679 - 0.2038 = 2.0641 with
    u = 0.36, which adds 0.0103% over a step of +0.01. The step moves ln(f2 / f1) by 0.0068324,
    so f2 / f1 rises by 0.6856%.
    At k = 0.61 the slope is 0.61 / (0.8 * 0.6279) = 1.2144, 1.21% per 0.01.
    """
    assert ratio_sensitivity(0.436) == pytest.approx(0.006856, abs=2e-6)
    assert ratio_sensitivity(0.436, step=1e-6) / 1e-6 == pytest.approx(0.67292, rel=1e-4)
    assert ratio_sensitivity(0.61, step=1e-6) / 1e-6 == pytest.approx(1.2144, rel=1e-4)

    # a fall in k narrows the split
    assert ratio_sensitivity(0.436, step=-0.01) < 0


# peaks

def parallel(resistance, frequency, quality):
    """Impedance function of a parallel RLC tank of peak RESISTANCE at FREQUENCY."""
    omega0 = 2 * math.pi * frequency

    def impedance(at):
        omega = 2 * math.pi * at
        return resistance / (1 + 1j * quality * (omega / omega0 - omega0 / omega))
    return impedance


@pytest.mark.parametrize("lower, upper", [(50.0, 250.0), (250.0, 50.0)])
def test_resonances_pick_by_frequency(lower, upper):
    first, second = parallel(lower, 1.9e9, 20), parallel(upper, 5.7e9, 20)
    found = resonances(lambda at: first(at) + second(at), 0.5e9, 20e9)

    # each tank's reactance moves the other's peak a little, so the peaks are also taken from a dense grid
    for start, stop, frequency, height in ((1e9, 3e9, found.f1, found.rp1), (4e9, 8e9, found.f2, found.rp3)):
        dense = numpy.linspace(start, stop, 200001)
        values = numpy.abs(first(dense) + second(dense))
        assert frequency == pytest.approx(dense[values.argmax()], abs=(stop - start) / 200000)
        assert height == pytest.approx(values.max(), rel=1e-6)
    assert found.rp1 == pytest.approx(lower, rel=0.02)
    assert found.rp3 == pytest.approx(upper, rel=0.02)


@pytest.mark.parametrize("frequencies, count", [
    ((), "0 peaks"),
    ((1.9e9,), "1 peak "),
    ((1.9e9, 3.8e9, 5.7e9), "3 peaks"),
])
def test_resonances_refuse_anything_but_two_peaks(frequencies, count):
    tanks = [parallel(100.0, frequency, 20) for frequency in frequencies]
    with pytest.raises(TankError, match=count):
        resonances(lambda at: sum((tank(at) for tank in tanks), 1e-3 * at / 1e9), 0.5e9, 20e9)


def test_a_peak_on_the_range_end_is_no_peak():
    tanks = [parallel(100.0, 1.9e9, 20), parallel(100.0, 5.7e9, 20)]
    with pytest.raises(TankError, match="1 peak "):
        resonances(lambda at: tanks[0](at) + tanks[1](at), 0.5e9, 5.7e9)


def test_peaks_are_refined_past_the_grid():
    tank = parallel(100.0, 1.9e9, 5)
    (peak,) = find_peaks(lambda at: abs(tank(at)), 1e9, 4e9, points=7)
    assert peak.frequency == pytest.approx(1.9e9, rel=1e-6)
    assert peak.value == pytest.approx(100.0, rel=1e-12)


@pytest.mark.parametrize("low, high, points, function, message", [
    (2e9, 1e9, 100, abs, "no frequency range"),
    (0.0, 1e9, 100, abs, "no frequency range"),
    (1e9, math.inf, 100, abs, "no frequency range"),
    (1e9, 2e9, 2, abs, "no inner point"),
    (1e9, 2e9, 100, lambda at: math.nan if at > 1.5e9 else 1.0, "not finite at 1.5"),
])
def test_find_peaks_refuses(low, high, points, function, message):
    with pytest.raises(TankError, match=message):
        find_peaks(function, low, high, points)


# the nodal model on the stand-in

@pytest.mark.parametrize("k", [0.2, 0.44, 0.61])
def test_nodal_model_meets_the_lossless_relation(k):
    tank = Tank(Coupled(LP, LS, k), to_ground(CP, CS))
    found = tank.resonances(0.3e9, 30e9)
    wp, ws = tank_frequencies(LP, LS, CP, CS)
    w1, w2 = lossless_resonances(wp, ws, k)
    assert found.f1 == pytest.approx(w1 / (2 * math.pi), rel=0.001)
    assert found.f2 == pytest.approx(w2 / (2 * math.pi), rel=0.001)


def test_model_capacitance_counts_and_centre_taps_are_ground():
    stand_in = Coupled(LP, LS, K, resistance=1.0)
    stand_in.nodes = {("p1", "sub"): CP, ("p2", "sub"): CP, ("s1", "sub"): CS, ("s2", "sub"): CS, ("pct", "sct"): 1e-12, ("sct", "sub"): 1e-12}
    from_model = Tank(stand_in).resonances(LOW, HIGH)
    stand_in.nodes = {}
    from_branches = Tank(stand_in, to_ground(CP, CS)).resonances(LOW, HIGH)
    assert from_model.f1 == pytest.approx(from_branches.f1, rel=1e-9)
    assert from_model.f2 == pytest.approx(from_branches.f2, rel=1e-9)
    assert from_model.rp1 == pytest.approx(from_branches.rp1, rel=1e-9)


def test_sized_terminals_are_capacitors_to_ground():
    stand_in = Coupled(LP, LS, K, resistance=1.0)
    sized = Tank(stand_in, to_ground(100e-15, 50e-15), primary=CP, secondary=CS)
    branches = Tank(stand_in, to_ground(100e-15, 50e-15) + to_ground(CP, CS))
    for frequency in (1e9, 2e9, 6e9):
        assert sized.drain_impedance(frequency) == pytest.approx(branches.drain_impedance(frequency), rel=1e-12)


def test_series_resistance_of_a_branch():
    """A capacitor in series with R across the drains, against the same sum by hand."""
    stand_in = Coupled(LP, LS, 0.0)
    frequency, capacitance, resistance = 2e9, 300e-15, 40.0
    bare = Tank(stand_in).drain_impedance(frequency)
    loaded = Tank(stand_in, [("p1", "p2", capacitance, resistance)]).drain_impedance(frequency)
    branch = resistance + 1 / (2j * math.pi * frequency * capacitance)
    assert loaded == pytest.approx(1 / (1 / bare + 1 / branch), rel=1e-12)


def test_halves_walked_either_way():
    """A half walked from the centre tap out, with its coupling signs turned to match, is the same winding."""
    walked = Coupled(LP, LS, K, resistance=1.0)
    turned = Coupled(LP, LS, K, resistance=1.0)
    turned.halves[0] = Half("p1", "pct", "p1")
    turned.halves[3] = Half("s2", "s2", "sct")
    signs = numpy.diag([-1.0, 1.0, 1.0, -1.0])
    turned.inductance = signs @ turned.inductance @ signs
    one, two = Tank(walked, to_ground(CP, CS)), Tank(turned, to_ground(CP, CS))
    for frequency in (1e9, F1, 6e9):
        assert two.drain_impedance(frequency) == pytest.approx(one.drain_impedance(frequency), rel=1e-12)
        assert two.gate_transimpedance(frequency) == pytest.approx(one.gate_transimpedance(frequency), rel=1e-12)
        assert two.windings(frequency) == pytest.approx(one.windings(frequency), rel=1e-12)


def test_dot_sense_moves_only_the_gate_phase():
    """With the mutual inductance negative the resonances and |Z| stay, since they follow k^2,
    and the gate voltage turns over, so device 1 would then take its gate from s1."""
    plus = Tank(Coupled(LP, LS, K, resistance=1.0), to_ground(CP, CS))
    minus = Tank(Coupled(LP, LS, -K, resistance=1.0), to_ground(CP, CS))
    found, swapped = plus.resonances(LOW, HIGH), minus.resonances(LOW, HIGH)
    assert (swapped.f1, swapped.f2) == pytest.approx((found.f1, found.f2), rel=1e-9)
    assert (swapped.rp1, swapped.rp3) == pytest.approx((found.rp1, found.rp3), rel=1e-9)
    for frequency in (found.f1, found.f2):
        assert minus.gate_transimpedance(frequency) == pytest.approx(-plus.gate_transimpedance(frequency), rel=1e-9)
        assert minus.gate_transimpedance(frequency, gates=("s1", "s2")) == pytest.approx(plus.gate_transimpedance(frequency), rel=1e-9)


def test_gates_on_the_wrong_sides_flip_the_phase():
    """Each device inverts, so its gate must swing against its own drain at f1 (near 180
    degrees) and with it at f2 (near 0), which keeps the loop from the upper mode. With the
    gates swapped the loop would sit in the upper mode."""
    tank = Tank(Coupled(LP, LS, K, resistance=2.0), to_ground(CP, CS))
    found = tank.resonances(LOW, HIGH)
    right = [degrees(tank.gate_transimpedance(frequency)) for frequency in (found.f1, found.f2)]
    wrong = [degrees(tank.gate_transimpedance(frequency, gates=("s1", "s2"))) for frequency in (found.f1, found.f2)]
    assert abs(turn(right[0] - 180)) < 20
    assert abs(turn(right[1])) < 20
    for one, two in zip(right, wrong):
        assert turn(two - one - 180) == pytest.approx(0, abs=1e-9)


@pytest.mark.parametrize("gates", [("s1", "s1"), ("p1", "s2"), ("s2",)])
def test_gates_must_be_two_secondary_terminals(gates):
    with pytest.raises(TankError):
        Tank(Coupled(LP, LS, K)).gate_transimpedance(F1, gates=gates)


def test_an_uncoupled_primary_shows_one_peak():
    tank = Tank(Coupled(LP, LS, 0.0, resistance=1.0), to_ground(CP, CS))
    with pytest.raises(TankError, match="1 peak "):
        tank.resonances(LOW, HIGH)


# refusals of the inputs

def without(name):
    def change(stand_in):
        delattr(stand_in, name)
    return change


def replace(name, value):
    def change(stand_in):
        setattr(stand_in, name, value)
    return change


@pytest.mark.parametrize("change, message", [
    (without("nodes"), "no nodes"),
    (without("halves"), "no halves"),
    (replace("impedance", 1.0), "not a function"),
    (replace("halves", [Half("p1", "p1", "pct"), Half("p2", "pct", "p2"), Half("s1", "s1", "sct")]), "3 halves"),
    (replace("halves", [Half("p1", "p1", "p2"), Half("p2", "pct", "p2"), Half("s1", "s1", "sct"), Half("s2", "sct", "s2")]), "not p1-pct-p2"),
    (replace("halves", [Half("p1", "p1", "pct"), Half("p2", "pct", "p3"), Half("s1", "s1", "sct"), Half("s2", "sct", "s2")]), "'p3'"),
    (replace("halves", [("p1", "pct")] * 4), "no start or end"),
    (replace("nodes", [("p1", "sub", 1e-15)]), "not a map"),
    (replace("nodes", {("p1", "gnd"): 1e-15}), "'gnd'"),
    (replace("nodes", {("p1",): 1e-15}), "not on a pair"),
    (replace("nodes", {("p1", "p1"): 1e-15}), "to itself"),
    (replace("nodes", {("p1", "sub"): -1e-15}), "-1e-15 F"),
    (replace("nodes", {("p1", "sub"): math.nan}), "nan F"),
    (replace("nodes", {("p1", "sub"): "1f"}), "'1f' F"),
])
def test_garbled_models_are_refused(change, message):
    stand_in = Coupled(LP, LS, K)
    change(stand_in)
    with pytest.raises(TankError, match=re.escape(message)):
        Tank(stand_in)


@pytest.mark.parametrize("impedance, message", [
    (lambda frequency: numpy.eye(3), "not 4 x 4"),
    (lambda frequency: numpy.full((4, 4), math.nan), "not finite"),
])
def test_garbled_impedance_is_refused(impedance, message):
    stand_in = Coupled(LP, LS, K)
    stand_in.impedance = impedance
    with pytest.raises(TankError, match=message):
        Tank(stand_in).drain_impedance(F1)


@pytest.mark.parametrize("branch, message", [
    (("p1", "0", 1e-15), "not (node_a"),
    (("p1", "gnd", 1e-15, 0.0), "'gnd'"),
    (("pct", "0", 1e-15, 0.0), "'pct'"),
    (("p1", "p1", 1e-15, 0.0), "to itself"),
    (("p1", "0", 0.0, 0.0), "not positive"),
    (("p1", "0", -1e-15, 0.0), "not positive"),
    (("p1", "0", math.inf, 0.0), "not positive"),
    (("p1", "0", 1e-15, -1.0), "negative"),
    (("p1", "0", 1e-15, math.nan), "negative"),
])
def test_garbled_branches_are_refused(branch, message):
    with pytest.raises(TankError, match=re.escape(message)):
        Tank(Coupled(LP, LS, K), [branch])


def test_least_inputs_are_taken():
    stand_in = Coupled(LP, LS, K)
    stand_in.nodes = {("p1", "sub"): 0.0}
    tank = Tank(stand_in, [("p1", "0", 1e-18, 0.0), ("s1", "p2", 1e-18, 1e-12)])
    assert math.isfinite(abs(tank.drain_impedance(F1)))
    assert len(find_peaks(abs, 1.0, 2.0, points=3)) == 0


@pytest.mark.parametrize("frequency", [0.0, -1e9, math.nan])
def test_no_admittance_off_the_frequency_axis(frequency):
    with pytest.raises(TankError, match="no admittance"):
        Tank(Coupled(LP, LS, K)).admittance(frequency)


# the solver

def needed(k=K):
    """Capacitance (F) per primary and secondary terminal of the lossless stand-in at F1 and 3 F1."""
    wp, ws = tank_ratios(k)
    omega = 2 * math.pi * F1
    return 2 / (LP * (wp * omega) ** 2), 2 / (LS * (ws * omega) ** 2)


def test_solver_round_trip_on_the_stand_in():
    fixed = to_ground(100e-15, 50e-15)
    sizing = size(Coupled(LP, LS, K), fixed, F1)
    primary, secondary = needed()
    assert sizing.primary == pytest.approx(primary - 100e-15, rel=0.001)
    assert sizing.secondary == pytest.approx(secondary - 50e-15, rel=0.001)

    found = Tank(Coupled(LP, LS, K), fixed + to_ground(sizing.primary, sizing.secondary)).resonances(LOW, HIGH)
    assert found.f1 == pytest.approx(F1, rel=0.001)
    assert found.ratio == pytest.approx(3, rel=0.001)


def test_solver_round_trip_with_loss_and_bridges():
    fixed = to_ground(100e-15, 50e-15) + [("p1", "s2", 20e-15, 0.0), ("p2", "s1", 20e-15, 0.0), ("s1", "0", 100e-15, 30.0), ("s2", "0", 100e-15, 30.0)]
    stand_in = Coupled(LP, LS, K, resistance=2.0)
    sizing = size(stand_in, fixed, F1)
    found = Tank(stand_in, fixed + to_ground(sizing.primary, sizing.secondary)).resonances(LOW, HIGH)
    assert found.f1 == pytest.approx(F1, rel=0.001)
    assert found.ratio == pytest.approx(3, rel=0.001)


@pytest.mark.parametrize("side", ["primary", "secondary"])
@pytest.mark.parametrize("share", [0.99, 1.01])
def test_solver_refuses_where_no_positive_solution_exists(side, share):
    """Fixed capacitance on one side of 1% under and 1% over all that the side needs."""
    primary, secondary = needed()
    fixed = to_ground(share * primary, 50e-15) if side == "primary" else to_ground(100e-15, share * secondary)
    if share < 1:
        sizing = size(Coupled(LP, LS, K), fixed, F1)
        assert getattr(sizing, side) == pytest.approx((1 - share) * {"primary": primary, "secondary": secondary}[side], rel=0.01)
    else:
        with pytest.raises(TankError, match="no positive solution"):
            size(Coupled(LP, LS, K), fixed, F1)


@pytest.mark.parametrize("f1", [0.0, -1.9e9, math.nan])
def test_solver_refuses_a_frequency_that_is_none(f1):
    with pytest.raises(TankError, match="no tank is sized"):
        size(Coupled(LP, LS, K), [], f1)


def test_solver_refuses_windings_that_are_not_inductive():
    stand_in = Coupled(LP, LS, K)
    stand_in.impedance = lambda frequency: -2j * math.pi * frequency * stand_in.inductance
    with pytest.raises(TankError, match="not inductive"):
        size(stand_in, [], F1)


# the transformer cell, against ngspice

# illustrative fixed capacitance: junctions and buffer input, a bank unit through its switch, the pair's Cgd
FIXED = [
    ("p1", "0", 110e-15, 0.0), ("p2", "0", 110e-15, 0.0),
    ("s1", "0", 60e-15, 0.0), ("s2", "0", 60e-15, 0.0),
    ("s1", "0", 105e-15, 20.0), ("s2", "0", 105e-15, 20.0),
    ("p1", "s2", 15e-15, 0.0), ("p2", "s1", 15e-15, 0.0),
]


@pytest.fixture(scope="module")
def cell(kit):
    layout = db.Layout()
    layout.dbu = 0.001
    top, windings = model_module.draw_signed_off(kit, layout, "transformer")
    model = model_module.build(kit, top, windings, "nom")
    return model, size(model, FIXED, F1)


def test_solver_round_trip_on_the_transformer_cell(cell):
    model, sizing = cell
    found = Tank(model, FIXED + to_ground(sizing.primary, sizing.secondary)).resonances(LOW, HIGH)
    print(f"transformer.tank_cp_ff = {sizing.primary * 1e15:.2f}")
    print(f"transformer.tank_cs_ff = {sizing.secondary * 1e15:.2f}")
    print(f"transformer.tank_rp1_ohm = {found.rp1:.2f}")
    print(f"transformer.tank_rp3_ohm = {found.rp3:.2f}")
    print(f"transformer.tank_rp3_rp1 = {found.rp3 / found.rp1:.3f}")
    transimpedance = sizing.tank.gate_transimpedance(found.f1)
    print(f"transformer.tank_gate_ohm = {abs(transimpedance):.2f} at {degrees(transimpedance):.1f} degrees")
    assert found.f1 == pytest.approx(F1, rel=0.001)
    assert found.ratio == pytest.approx(3, rel=0.001)
    assert abs(turn(degrees(transimpedance) - 180)) < 20


NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


def read_ngspice(output, prints, peaks):
    """Values of PRINTS, and (value, frequency) of the measures PEAKS {name: (from, to)}, from ngspice's output.

    A measure whose window holds no point prints 0 at 0 and no error, so a peak must lie
    strictly inside its window.
    """
    values = {}
    for name in prints:
        found = re.findall(rf"^{re.escape(name)} = ({NUMBER})\s*$", output, re.MULTILINE)
        assert len(found) == 1, f"ngspice printed {name} {len(found)} times:\n{output}"
        values[name] = float(found[0])
    for name, (start, stop) in peaks.items():
        found = re.findall(rf"^{re.escape(name)}\s+=\s+({NUMBER}) at=\s+({NUMBER})\s*$", output, re.MULTILINE)
        assert len(found) == 1, f"ngspice measured {name} {len(found)} times:\n{output}"
        value, frequency = float(found[0][0]), float(found[0][1])
        assert start < frequency < stop and value > 0, f"{name} peaks at {frequency} Hz, on or off its window {start} to {stop}"
        values[name] = (value, frequency)
    return values


@pytest.mark.parametrize("output, message", [
    ("vr(across) = 1.0\nvr(across) = 2.0\npeak = 3.0 at= 2e9\n", "printed vr(across) 2 times"),
    ("vi(across) = 2.0\npeak = 3.0 at= 2e9\n", "printed vr(across) 0 times"),
    ("vr(across) = 1.0x\npeak = 3.0 at= 2e9\n", "printed vr(across) 0 times"),
    ("vr(across) = 1.0\n", "measured peak 0 times"),
    ("vr(across) = 1.0\npeak = 0.000000e+00 at= 0.000000e+00\n", "on or off its window"),
    ("vr(across) = 1.0\npeak = 3.0 at= 3e9\n", "on or off its window"),
])
def test_ngspice_reader_refuses_missing_and_garbled_output(output, message):
    with pytest.raises(AssertionError, match=re.escape(message)):
        read_ngspice(output, ["vr(across)"], {"peak": (1e9, 3e9)})


WINDOW = (0.8, 1.25)
WINDOW_POINTS = 4001


def test_against_ngspice(kit, cell, tmp_path):
    """The written model with the same capacitors, driven differentially at the drains with the
    centre taps and substrate grounded: the peaks and |Z| there, and the gate transimpedance at f1,
    within 2% of the nodal model."""
    model, sizing = cell
    found = sizing.resonances
    netlist = tmp_path / f"{model.cell}.spice"
    netlist.write_text(model_module.render(model, capacitance=True))

    lines = []
    for number, (first, second, capacitance, resistance) in enumerate(FIXED + to_ground(sizing.primary, sizing.secondary)):
        if resistance:
            lines.append(f"R{number} {first} mid{number} {resistance:.10g}")
            lines.append(f"C{number} mid{number} {second} {capacitance:.10g}")
        else:
            lines.append(f"C{number} {first} {second} {capacitance:.10g}")
    windows = {name: (frequency * WINDOW[0], frequency * WINDOW[1]) for name, frequency in (("peak1", found.f1), ("peak2", found.f2))}
    control = ["set num_threads=1", "set numdgt=10", f"ac lin 1 {found.f1:.10g} {found.f1:.10g}", "print vr(across) vi(across) vr(gate) vi(gate)"]
    for name, (start, stop) in windows.items():
        control += [f"ac lin {WINDOW_POINTS} {start:.10g} {stop:.10g}", f"meas ac {name} max vm(across) from={start:.10g} to={stop:.10g}"]
    deck = tmp_path / "tank.spice"
    deck.write_text("\n".join([
        "* transformer tank driven differentially at the drains",
        f".lib {kit.models} tt",
        f".include {netlist}",
        f"Xtank p1 p2 0 s1 s2 0 0 {model.cell}_model",
        "I1 0 p1 dc 0 ac 1",
        "I2 p2 0 dc 0 ac 1",
        "Eacross across 0 p1 p2 1",
        "Egate gate 0 s2 s1 1",
        *lines,
        ".control", *control, ".endc",
        ".end", "",
    ]))

    assert shutil.which("ngspice"), "ngspice is not on PATH"
    result = subprocess.run(["ngspice", "-b", deck.name], cwd=tmp_path, stdin=subprocess.DEVNULL, capture_output=True, text=True)
    output = result.stdout + result.stderr
    assert result.returncode == 0, output
    values = read_ngspice(output, ["vr(across)", "vi(across)", "vr(gate)", "vi(gate)"], windows)

    drain = complex(values["vr(across)"], values["vi(across)"])
    gate = complex(values["vr(gate)"], values["vi(gate)"])
    ours_gate = sizing.tank.gate_transimpedance(found.f1)
    ours_drain = sizing.tank.drain_impedance(found.f1)
    print(f"transformer.tank_ngspice_z_f1_ohm = {abs(drain):.3f} at {degrees(drain):.2f} degrees (numpy {abs(ours_drain):.3f} at {degrees(ours_drain):.2f})")
    print(f"transformer.tank_ngspice_gate_ohm = {abs(gate):.3f} at {degrees(gate):.2f} degrees (numpy {abs(ours_gate):.3f} at {degrees(ours_gate):.2f})")
    for name, frequency, peak in (("peak1", found.f1, found.rp1), ("peak2", found.f2, found.rp3)):
        print(f"transformer.tank_ngspice_{name} = {values[name][0]:.3f} ohm at {values[name][1] / 1e9:.5f} GHz (numpy {peak:.3f} ohm at {frequency / 1e9:.5f} GHz)")
        assert values[name][1] == pytest.approx(frequency, rel=0.02)
        assert values[name][0] == pytest.approx(peak, rel=0.02)
    assert abs(drain - ours_drain) < 0.02 * abs(drain)
    assert abs(gate - ours_gate) < 0.02 * abs(gate)
