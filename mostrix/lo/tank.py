"""The oscillator's transformer tank by nodal analysis, and the capacitance that tunes it."""

import math
from collections.abc import Mapping
from dataclasses import dataclass

import numpy

NODES = ("p1", "p2", "s1", "s2")
GROUND = "0"

# centre taps and substrate are AC ground
GROUNDED = (GROUND, "pct", "sct", "sub")

WINDINGS = {"primary": ("p1", "pct", "p2"), "secondary": ("s1", "sct", "s2")}
HARMONIC = 3

# device 1 has its drain on p1 and its gate on s2
GATES = ("s2", "s1")

# peak search
GRID_POINTS = 600
REFINE_STEPS = 60

# capacitance solver
SOLVE_STEPS = 40
SOLVE_HALVINGS = 8
SOLVE_TOLERANCE = 1e-8
JACOBIAN_SHARE = 1e-3


class TankError(ValueError):
    pass


# lossless relations

def lossless_resonances(wp, ws, k):
    """(w1, w2) of two coupled lossless tanks of own frequencies wp and ws, any unit.

    w1^2 and w2^2 are the roots of (1 - k^2) w^4 - (wp^2 + ws^2) w^2 + wp^2 ws^2 = 0.
    """
    if not (wp > 0 and ws > 0):
        raise TankError(f"tank frequencies must be positive, not {wp} and {ws}")
    if not abs(k) < 1:
        raise TankError(f"coupling {k} is not below 1 in size")
    keep = 1 - k * k
    total = wp * wp + ws * ws
    root = math.sqrt(total * total - 4 * keep * wp * wp * ws * ws)
    return math.sqrt((total - root) / (2 * keep)), math.sqrt((total + root) / (2 * keep))


def tank_ratios(k, ratio=HARMONIC):
    """(wp / w1, ws / w1) of the uncoupled tanks that put w2 at RATIO w1 with coupling k.

    The relation is symmetric in the two tanks. The primary takes the higher frequency, so
    the secondary sits near w1, where it lifts the gate swing, and attenuates the harmonic.
    """
    if not ratio > 1:
        raise TankError(f"the ratio of the resonances must exceed 1, not {ratio}")
    if not 0 <= k < 1:
        raise TankError(f"coupling {k} is not in [0, 1)")
    keep = 1 - k * k
    total = keep * (1 + ratio * ratio)
    product = keep * ratio * ratio
    discriminant = total * total - 4 * product
    if discriminant < 0:
        largest = (ratio * ratio - 1) / (ratio * ratio + 1)
        raise TankError(f"no pair of tanks puts f2 at {ratio:g} f1 with k = {k:g}: equal tanks already split further above k = {largest:g}")
    root = math.sqrt(discriminant)
    return math.sqrt((total + root) / 2), math.sqrt((total - root) / 2)


def ratio_sensitivity(k, ratio=HARMONIC, step=0.01):
    """Relative change of f2 / f1 when k rises by STEP, with the tanks sized for RATIO at k."""
    wp, ws = tank_ratios(k, ratio)
    w1, w2 = lossless_resonances(wp, ws, k + step)
    return w2 / w1 / ratio - 1


# peaks

@dataclass
class Peak:
    frequency: float
    value: float


@dataclass
class Resonances:
    f1: float
    f2: float
    rp1: float
    rp3: float

    @property
    def ratio(self):
        return self.f2 / self.f1


def _refine(function, low, high, steps):
    """Golden-section search for the largest value of FUNCTION between low and high, on a log axis."""
    shrink = (math.sqrt(5) - 1) / 2
    left, right = math.log(low), math.log(high)
    inner_left = right - shrink * (right - left)
    inner_right = left + shrink * (right - left)
    value_left, value_right = function(math.exp(inner_left)), function(math.exp(inner_right))
    for _ in range(steps):
        if value_left > value_right:
            right, inner_right, value_right = inner_right, inner_left, value_left
            inner_left = right - shrink * (right - left)
            value_left = function(math.exp(inner_left))
        else:
            left, inner_left, value_left = inner_left, inner_right, value_right
            inner_right = left + shrink * (right - left)
            value_right = function(math.exp(inner_right))
    if value_left > value_right:
        return Peak(math.exp(inner_left), value_left)
    return Peak(math.exp(inner_right), value_right)


def find_peaks(function, low, high, points=GRID_POINTS, steps=REFINE_STEPS):
    """Local maxima of FUNCTION(f) strictly inside (low, high): a log grid, then a golden-section refinement."""
    if not (0 < low < high and math.isfinite(high)):
        raise TankError(f"no frequency range from {low} to {high} Hz")
    if points < 3:
        raise TankError(f"a grid of {points} points has no inner point")
    grid = numpy.geomspace(low, high, points)
    values = numpy.array([function(frequency) for frequency in grid], dtype=float)
    bad = ~numpy.isfinite(values)
    if bad.any():
        raise TankError(f"the function is not finite at {grid[bad][0] / 1e9:.6g} GHz")
    peaks = []
    for index in range(1, points - 1):
        if values[index] > values[index - 1] and values[index] >= values[index + 1]:
            peaks.append(_refine(function, grid[index - 1], grid[index + 1], steps))
    return peaks


def resonances(function, low, high, points=GRID_POINTS):
    """The two peaks of |FUNCTION(f)| between low and high, f1 < f2, with Rp1 = |Z(f1)| and Rp3 = |Z(f2)|."""
    peaks = find_peaks(lambda frequency: abs(function(frequency)), low, high, points)
    if len(peaks) != 2:
        where = ", ".join(f"{peak.frequency / 1e9:.4g}" for peak in peaks) or "none"
        count = f"{len(peaks)} peak" + ("" if len(peaks) == 1 else "s")
        raise TankError(f"|Z| has {count} between {low / 1e9:.4g} and {high / 1e9:.4g} GHz (at {where} GHz), not two")
    first, second = sorted(peaks, key=lambda peak: peak.frequency)
    return Resonances(f1=first.frequency, f2=second.frequency, rp1=first.value, rp3=second.value)


# nodal model

def _check_node(node, what, allowed):
    if not isinstance(node, str) or node not in allowed:
        raise TankError(f"{what} names node {node!r}, which is none of {', '.join(allowed)}")


def _check_model(model):
    missing = [name for name in ("halves", "impedance", "nodes") if not hasattr(model, name)]
    if missing:
        raise TankError(f"the transformer model has no {' and no '.join(missing)}")
    if not callable(model.impedance):
        raise TankError("the transformer model's impedance is not a function of frequency")

    halves = list(model.halves)
    if len(halves) != 4:
        raise TankError(f"the transformer model has {len(halves)} halves, not 4")
    ports = NODES + GROUNDED[1:]
    ends = []
    for position, half in enumerate(halves):
        if not (hasattr(half, "start") and hasattr(half, "end")):
            raise TankError(f"half {position + 1} of the transformer model has no start or end node")
        _check_node(half.start, f"half {position + 1}", ports)
        _check_node(half.end, f"half {position + 1}", ports)
        ends.append(frozenset((half.start, half.end)))
    wanted = [frozenset(pair) for first, centre, second in WINDINGS.values() for pair in ((first, centre), (centre, second))]
    if sorted(ends, key=sorted) != sorted(wanted, key=sorted):
        raise TankError(f"the halves join {[tuple(sorted(pair)) for pair in ends]}, not p1-pct-p2 and s1-sct-s2")

    if not isinstance(model.nodes, Mapping):
        raise TankError("the transformer model's nodes are not a map of node pairs to capacitance")
    for key, value in model.nodes.items():
        if not (isinstance(key, tuple) and len(key) == 2):
            raise TankError(f"the transformer model gives capacitance on {key!r}, not on a pair of nodes")
        for node in key:
            _check_node(node, f"the model's capacitor {key}", ports)
        if key[0] == key[1]:
            raise TankError(f"the model's capacitor {key} joins a node to itself")
        if not (isinstance(value, (int, float)) and math.isfinite(value) and value >= 0):
            raise TankError(f"the model's capacitor {key} is {value!r} F")
    return halves


def _check_branch(branch):
    if not (isinstance(branch, (tuple, list)) and len(branch) == 4):
        raise TankError(f"branch {branch!r} is not (node_a, node_b, C, R_series)")
    first, second, capacitance, resistance = branch
    for node in (first, second):
        _check_node(node, f"branch {branch!r}", NODES + (GROUND,))
    if first == second:
        raise TankError(f"branch {branch!r} joins a node to itself")
    if not (isinstance(capacitance, (int, float)) and math.isfinite(capacitance) and capacitance > 0):
        raise TankError(f"branch {branch!r} has a capacitance that is not positive")
    if not (isinstance(resistance, (int, float)) and math.isfinite(resistance) and resistance >= 0):
        raise TankError(f"branch {branch!r} has a series resistance that is negative or not finite")
    return first, second, float(capacitance), float(resistance)


def _check_resistor(resistor):
    if not (isinstance(resistor, (tuple, list)) and len(resistor) == 3):
        raise TankError(f"resistor {resistor!r} is not (node_a, node_b, R)")
    first, second, resistance = resistor
    for node in (first, second):
        _check_node(node, f"resistor {resistor!r}", NODES + (GROUND,))
    if first == second:
        raise TankError(f"resistor {resistor!r} joins a node to itself")
    if not (isinstance(resistance, (int, float)) and math.isfinite(resistance) and resistance > 0):
        raise TankError(f"resistor {resistor!r} is not a positive number of ohm")
    return first, second, float(resistance)


def _stamp(matrix, first, second, admittance):
    one = NODES.index(first) if first in NODES else None
    two = NODES.index(second) if second in NODES else None
    if one is not None:
        matrix[one, one] += admittance
    if two is not None:
        matrix[two, two] += admittance
    if one is not None and two is not None:
        matrix[one, two] -= admittance
        matrix[two, one] -= admittance


class Tank:
    """The transformer with the caller's branches, over the nodes p1, p2, s1 and s2.

    BRANCHES are (node_a, node_b, C, R_series) with "0" for ground, and RESISTORS are
    (node_a, node_b, R), such as a load across the secondary. PRIMARY and SECONDARY are the
    capacitance added from each primary and each secondary terminal to ground, which the
    solver sizes. They may be negative while it searches.
    """

    def __init__(self, model, branches=(), primary=0.0, secondary=0.0, resistors=()):
        self.halves = _check_model(model)
        self.model = model
        self.branches = [_check_branch(branch) for branch in branches]
        self.resistors = [_check_resistor(resistor) for resistor in resistors]
        for name, value in (("primary", primary), ("secondary", secondary)):
            if not (isinstance(value, (int, float)) and math.isfinite(value)):
                raise TankError(f"the {name} capacitance {value!r} is not a number")
        self.primary, self.secondary = float(primary), float(secondary)

        # each half a branch from its start node to its end node
        self.incidence = numpy.zeros((len(NODES), len(self.halves)))
        for column, half in enumerate(self.halves):
            if half.start in NODES:
                self.incidence[NODES.index(half.start), column] += 1
            if half.end in NODES:
                self.incidence[NODES.index(half.end), column] -= 1

    def capacitors(self):
        """Every capacitor as (node_a, node_b, C, R_series)."""
        found = [(first, second, value, 0.0) for (first, second), value in self.model.nodes.items()]
        found += self.branches
        for node in NODES:
            found.append((node, GROUND, self.primary if node.startswith("p") else self.secondary, 0.0))
        return found

    def capacitance(self):
        """Node capacitance matrix (F) of the capacitors, series resistance left out."""
        matrix = numpy.zeros((len(NODES), len(NODES)))
        for first, second, value, _ in self.capacitors():
            _stamp(matrix, first, second, value)
        return matrix

    def halves_impedance(self, frequency):
        """The model's impedance matrix (ohm) of the four halves, checked."""
        if not (math.isfinite(frequency) and frequency > 0):
            raise TankError(f"no admittance at {frequency} Hz")
        impedance = numpy.asarray(self.model.impedance(frequency), dtype=complex)
        if impedance.shape != (len(self.halves), len(self.halves)):
            raise TankError(f"the model's impedance at {frequency / 1e9:.4g} GHz is {impedance.shape}, not 4 x 4")
        if not numpy.isfinite(impedance).all():
            raise TankError(f"the model's impedance at {frequency / 1e9:.4g} GHz is not finite")
        return impedance

    def admittance(self, frequency):
        """Node admittance matrix (S) over NODES at frequency."""
        omega = 2 * math.pi * frequency
        matrix = self.incidence @ numpy.linalg.inv(self.halves_impedance(frequency)) @ self.incidence.T
        for first, second, value, resistance in self.capacitors():
            if value:
                _stamp(matrix, first, second, 1 / (resistance + 1 / (1j * omega * value)))
        for first, second, resistance in self.resistors:
            _stamp(matrix, first, second, 1 / resistance)
        return matrix

    def voltages(self, frequency):
        """Node voltages (V) with 1 A into p1 and 1 A out of p2."""
        drive = numpy.array([1.0, -1.0, 0.0, 0.0], dtype=complex)
        try:
            found = numpy.linalg.solve(self.admittance(frequency), drive)
        except numpy.linalg.LinAlgError as error:
            raise TankError(f"the tank has no solution at {frequency / 1e9:.6g} GHz: {error}") from None
        return dict(zip(NODES, found))

    def drain_impedance(self, frequency):
        """Differential impedance (ohm) from p1 to p2."""
        found = self.voltages(frequency)
        return found["p1"] - found["p2"]

    def gate_transimpedance(self, frequency, gates=GATES):
        """Gate voltage of device 1 against device 2 per unit differential drain current (ohm).

        GATES names the nodes of the two gates, device 1 (drain p1) first.
        """
        for gate in gates:
            _check_node(gate, "a gate", ("s1", "s2"))
        if len(gates) != 2 or gates[0] == gates[1]:
            raise TankError(f"the gates {gates!r} are not two secondary terminals")
        found = self.voltages(frequency)
        return found[gates[0]] - found[gates[1]]

    def transimpedance(self, frequency):
        """Differential secondary voltage per unit differential primary current (ohm)."""
        found = self.voltages(frequency)
        return found["s1"] - found["s2"]

    def resonances(self, low, high, points=GRID_POINTS):
        return resonances(self.drain_impedance, low, high, points)

    def windings(self, frequency):
        """Impedance matrix (ohm) of the two windings, each from terminal to terminal."""
        impedance = self.halves_impedance(frequency)
        signs = numpy.zeros((2, len(self.halves)))
        for row, (first, centre, second) in enumerate(WINDINGS.values()):
            for column, half in enumerate(self.halves):
                if (half.start, half.end) in ((first, centre), (centre, second)):
                    signs[row, column] = 1
                elif (half.start, half.end) in ((centre, first), (second, centre)):
                    signs[row, column] = -1
        return signs @ impedance @ signs.T


# solver

@dataclass
class Sizing:
    """Capacitance (F) added to each primary and each secondary terminal, and the tank it makes."""

    primary: float
    secondary: float
    tank: Tank
    resonances: Resonances
    steps: int


def _differential(matrix, nodes):
    vector = numpy.zeros(len(NODES))
    vector[NODES.index(nodes[0])], vector[NODES.index(nodes[1])] = 0.5, -0.5
    return vector @ matrix @ vector


def first_guess(tank, f1, ratio=HARMONIC):
    """Capacitance per primary and secondary terminal from the lossless relations.

    L and k of the windings are taken at f1, and the capacitance that the tank already has is
    taken off each side's differential need. Bridging capacitance is counted on both sides.
    """
    omega = 2 * math.pi * f1
    inductance = tank.windings(f1).imag / omega
    if inductance[0, 0] <= 0 or inductance[1, 1] <= 0:
        raise TankError(f"the windings are not inductive at {f1 / 1e9:.4g} GHz")
    k = abs(inductance[0, 1]) / math.sqrt(inductance[0, 0] * inductance[1, 1])
    primary, secondary = tank_ratios(k, ratio)
    present = tank.capacitance()
    guesses = []
    for side, own in ((0, primary), (1, secondary)):
        wanted = 1 / (inductance[side, side] * (own * omega) ** 2)
        held = _differential(present, NODES[2 * side: 2 * side + 2])

        # per-terminal capacitance to ground counts half across the winding
        guesses.append(2 * (wanted - held))
    return guesses


def size(model, branches, f1, ratio=HARMONIC, steps=SOLVE_STEPS):
    """Capacitance per primary and per secondary terminal that puts the lower resonance at f1 and the upper at RATIO f1.

    Newton steps on the log of both resonances, with a forward-difference Jacobian and halved
    steps where a step does not bring the resonances closer.
    """
    if not (math.isfinite(f1) and f1 > 0):
        raise TankError(f"no tank is sized for f1 = {f1} Hz")
    low, high = f1 / 2, 2 * ratio * f1
    target = numpy.log([f1, ratio * f1])

    def evaluate(values):
        tank = Tank(model, branches, *values)
        found = tank.resonances(low, high)
        return tank, found, numpy.log([found.f1, found.f2]) - target

    values = numpy.array(first_guess(Tank(model, branches), f1, ratio))
    scale = max(numpy.abs(values).max(), 1e-15)
    try:
        tank, found, error = evaluate(values)
    except TankError as failure:
        raise TankError(f"the first guess of {values[0] * 1e15:.4g} and {values[1] * 1e15:.4g} fF per terminal gives no two resonances: {failure}") from None

    for step in range(steps + 1):
        if numpy.abs(error).max() < SOLVE_TOLERANCE:
            break
        if step == steps:
            raise TankError(f"no capacitance found in {steps} steps: the last gave {found.f1 / 1e9:.6g} and {found.f2 / 1e9:.6g} GHz")
        jacobian = numpy.zeros((2, 2))
        for column in range(2):
            moved = values.copy()
            delta = JACOBIAN_SHARE * max(abs(values[column]), scale)
            moved[column] += delta
            jacobian[:, column] = (evaluate(moved)[2] - error) / delta
        change = numpy.linalg.solve(jacobian, -error)
        for _ in range(SOLVE_HALVINGS):
            try:
                trial = evaluate(values + change)
            except TankError:
                trial = None
            if trial is not None and numpy.abs(trial[2]).max() < numpy.abs(error).max():
                break
            change /= 2
        else:
            raise TankError(f"no step brings the resonances nearer {f1 / 1e9:.4g} and {ratio * f1 / 1e9:.4g} GHz than {found.f1 / 1e9:.6g} and {found.f2 / 1e9:.6g} GHz")
        values = values + change
        tank, found, error = trial

    if (values <= 0).any():
        raise TankError(
            f"no positive solution: f1 = {f1 / 1e9:.4g} GHz and f2 = {ratio:g} f1 need {values[0] * 1e15:.4g} fF on each primary "
            f"terminal and {values[1] * 1e15:.4g} fF on each secondary terminal, so the fixed capacitance is already too large")
    return Sizing(primary=float(values[0]), secondary=float(values[1]), tank=tank, resonances=found, steps=step)
