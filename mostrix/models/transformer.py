"""Lumped model of a met5 transformer, computed from the windings that the generator draws.

Each half-winding is a kit resistor for its DC resistance and an inductor coupled to the other
halves, with capacitance from the drawn metal and Magic's rules. A few shorted R-L loops, coupled
to both windings, carry the loss and the inductance that current crowding moves between DC and
3 f0, fitted to a filament solution of the drawn windings. The coupling km is an assumption: no
field solver is installed, so km is the partial-inductance (Greenhouse) estimate.
"""

import argparse
import math
import sys
import time
from dataclasses import dataclass, field
from pathlib import Path

import jinja2
import klayout.db as db
import numpy

from mostrix.cells import transformer
from mostrix.kits import KitError, get_kit
from mostrix.layout import Canvas, LayoutError
from mostrix.models import filament, routes
from mostrix.models.routes import RoutesError

MU0 = 4e-7 * math.pi
F0 = 1.9e9
HARMONIC = 3
TINY = 1e-6

# Mohan et al., square spiral, current-sheet coefficients c1 to c4
SQUARE = (1.27, 2.07, 0.18, 0.13)

# Magic spreads an edge's fringe over the distance d in front of it as (2/pi) atan(m d), with
# m = 0.02 /um times the area or overlap capacitance (aF/um2) of the pair of layers
FRINGE_MULT = 0.02

HALVES = {"primary": ("p1", "p2", "pct"), "secondary": ("s1", "s2", "sct")}
PORTS = ("p1", "p2", "pct", "s1", "s2", "sct", "sub")

# filaments no wider or thicker than this share of the skin depth at 3 f0
FILAMENT_SHARE = 1.0

# time constants tried for the loops, as omega0 tau
LOOP_GRID = numpy.geomspace(0.01, 10.0, 60)

# inductance and resistance element of every loop
LOOP_INDUCTANCE = 1e-9
LOOP_WIDTH = 2.0

# the loops must meet the filament solution this well at f0 and 3 f0
LOOP_RESISTANCE_ERROR = 0.01
LOOP_INDUCTANCE_ERROR = 0.002

# share of a half-winding's capacitance at its terminal and at the centre tap
TERMINAL_SHARE = 1 / 3


class ModelError(ValueError):
    pass


# geometry checks

def check_segments(segments, what, layers):
    if not segments:
        raise ModelError(f"{what} has no segments")
    for segment in segments:
        where = f"{what}: segment ({segment.x0}, {segment.y0}) to ({segment.x1}, {segment.y1})"
        if segment.layer not in layers:
            raise ModelError(f"{where} is on {segment.layer!r}, not on {' or '.join(sorted(layers))}")
        across, along = abs(segment.x1 - segment.x0), abs(segment.y1 - segment.y0)
        if across < TINY and along < TINY:
            raise ModelError(f"{where} has no length")
        if across > TINY and along > TINY:
            raise ModelError(f"{where} is diagonal")


def _axis(segment):
    """(axis, fixed coordinate, start, end) of a horizontal ("x") or vertical ("y") segment."""
    if abs(segment.y1 - segment.y0) < TINY:
        return "x", segment.y0, segment.x0, segment.x1
    return "y", segment.x0, segment.y0, segment.y1


# inductance

def current_sheet(turns, outer, inner):
    """L (H) of a square spiral of outer and inner diameter in um.

    Mohan, Hershenson, Boyd and Lee, "Simple Accurate Expressions for Planar Spiral
    Inductances" (IEEE JSSC, 1999), section III, the current-sheet expression:
    L = mu0 n^2 d_avg c1 / 2 (ln(c2 / rho) + c3 rho + c4 rho^2).
    """
    if turns < 1 or not 0 < inner < outer:
        raise ModelError(f"a spiral of {turns} turns from {inner} to {outer} um has no current sheet")
    c1, c2, c3, c4 = SQUARE
    average = (outer + inner) / 2 * 1e-6
    fill = (outer - inner) / (outer + inner)
    return MU0 * turns ** 2 * average * c1 / 2 * (math.log(c2 / fill) + c3 * fill + c4 * fill ** 2)


def bar_self(length, width, thickness):
    """Self inductance (H) of a straight bar of rectangular section, all sizes in um.

    Greenhouse, "Design of Planar Rectangular Microelectronic Inductors" (IEEE Trans. PHP,
    1974), the self-inductance of a straight segment:
    L = (mu0 / 2 pi) l (ln(2 l / (w + t)) + 0.50049 + (w + t) / 3 l).
    """
    size = width + thickness
    return MU0 / (2 * math.pi) * length * 1e-6 * (math.log(2 * length / size) + 0.50049 + size / (3 * length))


def strip_distance(offset, width_a, width_b, height=0.0):
    """Geometric mean distance (um) of two parallel thin strips whose centres lie offset apart.

    For strips in one plane, ln g is the mean of ln |x - y| over both widths, in closed form
    with H(u) = u^2 (ln |u| - 3/2) / 2 (Grover, "Inductance Calculations", the chapter on
    geometric mean distances). A strip on another layer, height above, is taken as
    sqrt(g^2 + height^2).
    """
    def primitive(u):
        return 0.0 if abs(u) < TINY else u * u * (math.log(abs(u)) - 1.5) / 2

    x0, x1 = -width_a / 2, width_a / 2
    y0, y1 = offset - width_b / 2, offset + width_b / 2
    mean = (primitive(x1 - y0) - primitive(x0 - y0) - primitive(x1 - y1) + primitive(x0 - y1)) / (width_a * width_b)
    return math.hypot(math.exp(mean), height)


def filament_mutual(a0, a1, b0, b1, distance):
    """Mutual inductance (H) of two parallel filaments, a0 < a1 and b0 < b1 along their axis (um).

    Grover, "Inductance Calculations", the chapter on parallel straight filaments, in the
    form with the ends of both filaments: M = (mu0 / 4 pi) (G(a1 - b0) - G(a0 - b0) -
    G(a1 - b1) + G(a0 - b1)), G(u) = u asinh(u / d) - sqrt(u^2 + d^2). For two equal
    filaments face to face this is Greenhouse's M = (mu0 / 2 pi) l (asinh(l / d) -
    sqrt(1 + d^2 / l^2) + d / l).
    """
    def primitive(u):
        return u * math.asinh(u / distance) - math.hypot(u, distance)

    total = primitive(a1 - b0) - primitive(a0 - b0) - primitive(a1 - b1) + primitive(a0 - b1)
    return MU0 / (4 * math.pi) * total * 1e-6


def inductance_matrix(groups, stack):
    """Partial-inductance sums between groups of segments, in H.

    groups is a list of (segments, width); stack gives (bottom, thickness) in um for each
    layer. Entry [i][i] is the inductance of group i with its segments in series, [i][j] the
    mutual inductance of groups i and j, each segment carrying current in its walk direction.
    Perpendicular segments contribute nothing.
    """
    pieces = []
    for index, (segments, width) in enumerate(groups):
        check_segments(segments, f"group {index}", set(stack))
        for segment in segments:
            axis, fixed, start, end = _axis(segment)
            bottom, thickness = stack[segment.layer]
            pieces.append((index, axis, fixed, start, end, width, segment.layer, bottom + thickness / 2, thickness))

    matrix = numpy.zeros((len(groups), len(groups)))
    for group, _, _, start, end, width, _, _, thickness in pieces:
        matrix[group, group] += bar_self(abs(end - start), width, thickness)
    for first in range(len(pieces)):
        group_a, axis_a, fixed_a, start_a, end_a, width_a, layer_a, height_a, thickness_a = pieces[first]
        for second in range(first + 1, len(pieces)):
            group_b, axis_b, fixed_b, start_b, end_b, width_b, layer_b, height_b, _ = pieces[second]
            if axis_a != axis_b:
                continue
            offset, height = abs(fixed_a - fixed_b), abs(height_a - height_b)
            shared = min(max(start_a, end_a), max(start_b, end_b)) - max(min(start_a, end_a), min(start_b, end_b))
            if height < TINY and offset < (width_a + width_b) / 2 - TINY and shared > TINY:
                raise ModelError(f"two {layer_a} segments lie on each other at {'y' if axis_a == 'x' else 'x'} = {fixed_a}")
            if height < TINY and offset < TINY and abs(width_a - width_b) < TINY:
                # pieces of one bar in line
                distance = 0.2235 * (width_a + thickness_a)
            else:
                distance = strip_distance(offset, width_a, width_b, height)
            sign = math.copysign(1, end_a - start_a) * math.copysign(1, end_b - start_b)
            mutual = sign * filament_mutual(min(start_a, end_a), max(start_a, end_a), min(start_b, end_b), max(start_b, end_b), distance)
            if group_a == group_b:
                matrix[group_a, group_a] += 2 * mutual
            else:
                matrix[group_a, group_b] += mutual
                matrix[group_b, group_a] += mutual
    return matrix


# resistance

def skin_factor(frequency, thickness, sheet):
    """R(f) / R(dc) of a thin strip, from its thickness (um) and sheet resistance.

    Yue and Wong, "Physical Modeling of Spiral Inductors on Silicon" (IEEE Trans. Electron
    Devices, 2000), section II, series resistance: the current flows in an effective
    thickness delta (1 - exp(-t / delta)).
    """
    resistivity = sheet * thickness * 1e-6
    depth = math.sqrt(resistivity / (math.pi * frequency * MU0)) * 1e6
    return thickness / (depth * (1 - math.exp(-thickness / depth)))


def crowding_factor(frequency, width, spacing, sheet, turns):
    """R(f) / R(dc) of the turns of a spiral from current crowding.

    Kuhn and Ibrahim, "Analysis of Current Crowding Effects in Multiturn Spiral Inductors"
    (IEEE Trans. MTT, 2001), the first-order expressions: omega_crit = (3.1 / mu0)
    (W + S) / W^2 R_sheet and R = R_dc (1 + (omega / omega_crit)^2 / 10). A winding of one
    turn has no turn of its own beside it, so it gets no crowding.
    """
    if turns < 2:
        return 1.0
    critical = 3.1 / MU0 * (width + spacing) * 1e-6 / (width * 1e-6) ** 2 * sheet
    return 1 + (2 * math.pi * frequency / critical) ** 2 / 10


def via_cuts(kit, width):
    """via4 cuts in one landing of a winding of this width, as Canvas.via fills it."""
    layout = db.Layout()
    layout.dbu = 0.001
    canvas = Canvas(kit, layout, layout.create_cell("landing"))
    return canvas.via("met4", "met5", -width / 2, -width / 2, width / 2, width / 2)


# capacitance

def _pieces(band, regions, dbu, edge_axis, origin, normal):
    """(layer, net, t0, t1, near, far) of every box of REGIONS inside an edge's band, in um."""
    found = []
    for (layer, net), region in regions.items():
        for polygon in (region & band).each():
            for part in polygon.decompose_convex():
                box = part.bbox()
                if edge_axis == "x":
                    t0, t1 = box.left, box.right
                    distances = ((box.bottom - origin) * normal, (box.top - origin) * normal)
                else:
                    t0, t1 = box.bottom, box.top
                    distances = ((box.left - origin) * normal, (box.right - origin) * normal)
                found.append((layer, net, t0 * dbu, t1 * dbu, min(distances) * dbu, max(distances) * dbu))
    return found


def capacitances(nets, rules, dbu):
    """Capacitance (F) of each net to substrate and between nets, by Magic's default rules.

    nets is {net: {layer: Region}} in database units. Each layer's area that no lower layer
    covers goes to substrate, and area over another net's lower layer couples to it.
    Every edge carries a fringe to substrate over the free distance d in front of it,
    (2/pi) atan(m d) of the full perimeter figure when a shape of the same layer lies
    within the halo and all of it otherwise, less what a lower layer in front of it covers.
    An edge facing another net's edge couples to it by sidewall / (d + offset), and an edge
    over or under another net's shape in front of it by the side-overlap figure.
    Returns ({net: F}, {(net, net): F}).
    """
    layers = sorted(rules["height"], key=lambda layer: rules["height"][layer][0])
    halo = rules["halo"]
    to_substrate = {net: 0.0 for net in nets}
    between = {}

    def couple(one, two, value):
        key = tuple(sorted((one, two)))
        between[key] = between.get(key, 0.0) + value

    regions = {(layer, net): nets[net].get(layer, db.Region()).merged() for net in nets for layer in layers}
    for (layer, net), region in regions.items():
        if region.is_empty():
            continue
        rank = layers.index(layer)
        below = db.Region()
        for lower in layers[:rank]:
            for other in nets:
                below += regions[(lower, other)]
        below.merge()

        # area
        to_substrate[net] += (region - below).area() * dbu * dbu * rules["area"][layer]
        for lower in layers[:rank]:
            for other in nets:
                if other != net and (layer, lower) in rules["overlap"]:
                    couple(net, other, (region & regions[(lower, other)]).area() * dbu * dbu * rules["overlap"][(layer, lower)])

        # edges
        substrate_mult = FRINGE_MULT * rules["area"][layer]
        perimeter = rules["perimeter"][layer]
        sidewall, offset = rules["sidewall"][layer]
        reach = round(halo / dbu)
        for polygon in region.each():
            for edge in polygon.each_edge():
                if edge.dx() and edge.dy():
                    raise ModelError(f"{layer} of {net} has an edge that is not horizontal or vertical")
                if edge.dy() == 0:
                    edge_axis, origin, normal = "x", edge.p1.y, 1 if edge.dx() > 0 else -1
                    start, end = sorted((edge.p1.x, edge.p2.x))
                    band = db.Box(start, origin, end, origin + normal * reach)
                else:
                    edge_axis, origin, normal = "y", edge.p1.x, -1 if edge.dy() > 0 else 1
                    start, end = sorted((edge.p1.y, edge.p2.y))
                    band = db.Box(origin, start, origin + normal * reach, end)
                pieces = _pieces(db.Region(band), regions, dbu, edge_axis, origin, normal)
                marks = sorted({start * dbu, end * dbu} | {t for piece in pieces for t in piece[2:4] if start * dbu < t < end * dbu})
                for left, right in zip(marks, marks[1:]):
                    length, middle = right - left, (left + right) / 2
                    here = [piece for piece in pieces if piece[2] < middle < piece[3]]
                    facing = [piece for piece in here if piece[0] == layer]
                    nearest = min(facing, key=lambda piece: piece[4]) if facing else None
                    free = nearest[4] if nearest else halo
                    share = 2 / math.pi * math.atan(substrate_mult * free) if nearest else 1.0
                    for other_layer, other, _, _, near, far in here:
                        if other_layer == layer:
                            continue
                        pair = rules["overlap"].get((layer, other_layer), rules["overlap"].get((other_layer, layer)))
                        mult = FRINGE_MULT * pair
                        if layers.index(other_layer) < rank:
                            shade = 2 / math.pi * (math.atan(substrate_mult * min(far, free)) - math.atan(substrate_mult * min(near, free)))
                            share -= max(shade, 0.0)
                        if other != net:
                            seen = 2 / math.pi * (math.atan(mult * min(far, free)) - math.atan(mult * min(near, free)))
                            couple(net, other, rules["sideoverlap"][(layer, other_layer)] * length * seen)
                    to_substrate[net] += perimeter * length * max(share, 0.0)

                    # each of two facing edges takes half of the sidewall capacitance
                    if nearest and nearest[1] != net:
                        couple(net, nearest[1], sidewall / (nearest[4] + offset) * length / 2)

    # aF to F
    return {net: value * 1e-18 for net, value in to_substrate.items()}, {key: value * 1e-18 for key, value in between.items()}


def split_taps(regions, windings, dbu):
    """The regions with each centre tap's metal as a net of its own, NAME_tap.

    The tap sits at the centre tap's potential all along, so its capacitance belongs there
    and not spread along the winding. With leads on one side the primary's tap crosses the
    whole transformer.
    """
    nets = {}
    for name, layers in regions.items():
        half = windings[name].width / 2
        tap = {layer: db.Region() for layer in layers}
        for segment in windings[name].tap:
            x0, x1 = sorted((segment.x0, segment.x1))
            y0, y1 = sorted((segment.y0, segment.y1))
            tap[segment.layer].insert(db.DBox(x0 - half, y0 - half, x1 + half, y1 + half).to_itype(dbu))
        nets[name] = {layer: region - tap[layer] for layer, region in layers.items()}
        nets[f"{name}_tap"] = {layer: region & tap[layer] for layer, region in layers.items()}
    return nets


def winding_regions(kit, top, names):
    """{winding: {layer: Region}} of the winding cells placed in TOP, in its frame."""
    layout = top.layout()
    found = {}
    for instance in top.each_inst():
        child = layout.cell(instance.cell_index)
        for name in names:
            if child.name == f"{top.name}_{name}":
                found[name] = {
                    layer: db.Region(child.begin_shapes_rec(layout.layer(*kit.layer(layer)))).transformed(instance.cplx_trans)
                    for layer in kit.metal_res
                }
    missing = [name for name in names if name not in found]
    if missing:
        raise ModelError(f"cell {top.name} places no {' or '.join(f'{top.name}_{name}' for name in missing)}")
    return found


# the model

@dataclass
class Half:
    """One half-winding, walked from its first node to its last."""

    name: str
    winding: str
    start: str
    end: str
    width: float
    met5: float
    met4: float
    landings: int
    cuts: int
    resistance: dict = field(default_factory=dict)
    met4_element: float = 0.0


@dataclass
class Loop:
    """A shorted loop of resistance and inductance, coupled to the halves by mutual inductances (H)."""

    tau: float
    resistance: float
    inductance: float
    mutual: numpy.ndarray


@dataclass
class Model:
    cell: str
    halves: list
    inductance: numpy.ndarray
    current_sheet: dict
    loops: list
    filament: dict
    substrate: dict
    between: float
    res: dict
    devices: dict
    seconds: float = 0.0
    nodes: dict = field(default_factory=dict)
    taps: dict = field(default_factory=dict)
    tap_between: dict = field(default_factory=dict)

    def index(self, winding):
        return [position for position, half in enumerate(self.halves) if half.winding == winding]

    def impedance(self, frequency):
        """Impedance matrix (ohm) between the four halves at frequency, no capacitance."""
        omega = 2 * math.pi * frequency
        matrix = 1j * omega * self.inductance.astype(complex)
        matrix += numpy.diag([half.resistance["dc"] for half in self.halves])
        for loop in self.loops:
            matrix += omega ** 2 * numpy.outer(loop.mutual, loop.mutual) / (loop.resistance + 1j * omega * loop.inductance)
        return matrix

    def windings(self, frequency):
        """Impedance matrix (ohm) between the two windings, terminal to terminal, centre taps open."""
        picks = [self.index(name) for name in HALVES]
        matrix = self.impedance(frequency)
        return numpy.array([[matrix[numpy.ix_(one, two)].sum() for two in picks] for one in picks])

    def winding(self, name, frequency):
        """Series R (ohm) and L (H) of a winding from terminal to terminal, centre tap open."""
        position = list(HALVES).index(name)
        value = self.windings(frequency)[position, position]
        return value.real, value.imag / (2 * math.pi * frequency)

    def mutual(self, frequency):
        return self.windings(frequency)[0, 1].imag / (2 * math.pi * frequency)

    def km(self, frequency):
        return coupling_of(self.windings(frequency), frequency)

    def partial(self, name):
        """Terminal-to-terminal L (H) of a winding by the partial-inductance sums."""
        picked = self.index(name)
        return self.inductance[numpy.ix_(picked, picked)].sum()

    def partial_km(self):
        primary, secondary = self.index("primary"), self.index("secondary")
        mutual = self.inductance[numpy.ix_(primary, secondary)].sum()
        return mutual / math.sqrt(self.partial("primary") * self.partial("secondary"))

    def filament_resistance(self, name, key):
        """A winding's resistance (ohm) by the filament solution at f0 or HARMONIC f0, on its DC value."""
        position = list(HALVES).index(name)
        rise = self.filament[key][position, position].real - self.filament["dc"][position, position].real
        return sum(half.resistance["dc"] for half in self.halves if half.winding == name) + rise

    def filament_inductance(self, name, key):
        """A winding's inductance (H) by the partial sums, moved as the filament solution moves it."""
        position = list(HALVES).index(name)
        return self.partial(name) + self.filament_shift(key)[position, position]

    def filament_km(self, key):
        shift = self.filament_shift(key)
        picks = [self.index(name) for name in HALVES]
        matrix = numpy.array([[self.inductance[numpy.ix_(one, two)].sum() for two in picks] for one in picks]) + shift
        return matrix[0, 1] / math.sqrt(matrix[0, 0] * matrix[1, 1])

    def filament_shift(self, key):
        """How far the filament solution moves the winding inductance matrix (H) from DC to f0 or HARMONIC f0."""
        frequency = {"f0": F0, "harmonic": HARMONIC * F0}[key]
        return self.filament[key].imag / (2 * math.pi * frequency) - self.filament["dc"].imag / (2 * math.pi * FILAMENT_DC)


def coupling_of(matrix, frequency):
    inductance = matrix.imag / (2 * math.pi * frequency)
    return inductance[0, 1] / math.sqrt(inductance[0, 0] * inductance[1, 1])


def half_resistance(half, model):
    """DC resistance of a half and of its met5, met4 and via4 parts, in ohm."""
    metal5, metal4 = model["met5"], model["met4"]
    parts = {
        "met5": metal5["rsh"] * half.met5 / (half.width - 2 * metal5["dw"]),
        "met4": metal4["rsh"] * half.met4 / (half.width - 2 * metal4["dw"]),
        "via4": half.landings * model["via4"] / half.cuts,
    }
    return {"dc": sum(parts.values()), **{f"{layer}_dc": value for layer, value in parts.items()}}


# the filament solution

FILAMENT_DC = 1e6


def winding_filaments(windings, stack, res):
    """The filaments of the walked centrelines of both windings, and the winding of each bar."""
    rows, groups = [], []
    for group, name in enumerate(HALVES):
        winding = windings[name]
        for segments in winding.halves:
            for segment in segments:
                axis, fixed, start, end = _axis(segment)
                bottom, thickness = stack[segment.layer]
                resistivity = res[segment.layer]["rsh"] * thickness * 1e-6
                size = FILAMENT_SHARE * filament.skin_depth(resistivity, HARMONIC * F0)
                rows += filament.bar(0 if axis == "x" else 1, fixed, bottom, start, end, winding.width, thickness, resistivity, size, len(groups))
                groups.append(group)
    return filament.gather(rows), groups


def filament_impedances(windings, stack, res):
    """Winding impedance matrices (ohm) by the filament solution at DC, f0 and HARMONIC f0."""
    filaments, groups = winding_filaments(windings, stack, res)
    matrix = filament.inductance(filaments)
    resistance, inductance = filament.uniform(filaments, groups, matrix)
    found = {key: filament.impedance(filaments, groups, frequency, matrix) for key, frequency in (("f0", F0), ("harmonic", HARMONIC * F0))}
    found["dc"] = resistance + 2j * math.pi * FILAMENT_DC * inductance
    return found


def loop_response(tau, frequency):
    """What one loop of unit weight adds to resistance (ohm per H) and to inductance (share) at frequency.

    A loop of resistance R and inductance L, coupled by M to a winding, adds
    omega^2 M^2 / (R + j omega L): with c = M^2 / L and tau = L / R that is
    c omega^2 tau / (1 + (omega tau)^2) of resistance and -c (omega tau)^2 / (1 + (omega tau)^2)
    of inductance.
    """
    x = 2 * math.pi * frequency * tau
    return (2 * math.pi * frequency) ** 2 * tau / (1 + x * x), -x * x / (1 + x * x)


def fit_loops(impedances):
    """Time constants and weights of loops that move the winding matrix as the filament solution does.

    For each pair of time constants on LOOP_GRID each entry of the 2 x 2 weight matrices c is
    fitted by least squares to the rise of resistance and the fall of inductance at f0 and
    HARMONIC f0, scaled by their size at HARMONIC f0. Only pairs whose weight matrices are both
    positive semidefinite can be built from loops. Returns [(tau, c)] of the best pair.
    """
    omega = 2 * math.pi * F0
    rise = {key: impedances[key].real - impedances["dc"].real for key in ("f0", "harmonic")}
    shift = {key: impedances[key].imag / (2 * math.pi * frequency) - impedances["dc"].imag / (2 * math.pi * FILAMENT_DC)
             for key, frequency in (("f0", F0), ("harmonic", HARMONIC * F0))}
    dc = impedances["dc"]
    best = None
    for first in range(len(LOOP_GRID)):
        for second in range(first + 1, len(LOOP_GRID)):
            taus = (LOOP_GRID[first] / omega, LOOP_GRID[second] / omega)
            weights = numpy.zeros((2, 2, 2))
            residual = 0.0
            for one, two in ((0, 0), (1, 1), (0, 1)):
                resistance_scale = max(abs(rise["harmonic"][one, two]), 1e-3 * math.sqrt(dc.real[one, one] * dc.real[two, two]))
                inductance_scale = max(abs(shift["harmonic"][one, two]), 1e-4 * math.sqrt(dc.imag[one, one] * dc.imag[two, two]) / (2 * math.pi * FILAMENT_DC))
                rows, targets = [], []
                for key, frequency in (("f0", F0), ("harmonic", HARMONIC * F0)):
                    responses = [loop_response(tau, frequency) for tau in taus]
                    rows.append([response[0] / resistance_scale for response in responses])
                    targets.append(rise[key][one, two] / resistance_scale)
                    rows.append([response[1] / inductance_scale for response in responses])
                    targets.append(shift[key][one, two] / inductance_scale)
                rows, targets = numpy.array(rows), numpy.array(targets)
                solution = numpy.linalg.lstsq(rows, targets, rcond=None)[0]
                weights[:, one, two] = weights[:, two, one] = solution
                residual += float(numpy.sum((rows @ solution - targets) ** 2))
            if all(numpy.linalg.eigvalsh(weight).min() >= 0 for weight in weights) and (best is None or residual < best[0]):
                best = (residual, [(tau, weight) for tau, weight in zip(taus, weights)])
    if best is None:
        raise ModelError("no pair of loop time constants moves the windings as the filament solution does")
    return best[1]


def build_loops(fitted, halves):
    """Loops from fitted (tau, weight) pairs: one per positive eigenvalue, coupled equally to both halves of a winding."""
    loops = []
    for tau, weight in fitted:
        values, vectors = numpy.linalg.eigh(weight)
        for value, vector in zip(values, vectors.T):
            if value <= 1e-6 * max(abs(values)):
                continue
            per_winding = math.sqrt(value * LOOP_INDUCTANCE) * vector
            mutual = numpy.array([per_winding[list(HALVES).index(half.winding)] / 2 for half in halves])
            loops.append(Loop(tau=tau, resistance=LOOP_INDUCTANCE / tau, inductance=LOOP_INDUCTANCE, mutual=mutual))
    return loops


def build(kit, top, windings, corner="nom"):
    """The lumped model of a transformer cell TOP that transformer.draw returned with WINDINGS."""
    started = time.perf_counter()
    for name in HALVES:
        if name not in windings:
            raise ModelError(f"no {name} winding given")
        if len(windings[name].halves) != 2:
            raise ModelError(f"the {name} winding has {len(windings[name].halves)} halves, not 2")
    rules = kit.extract_rules()
    stack = rules["height"]
    res = kit.metal_res_model(corner)

    halves, groups = [], []
    for name, (first, second, centre) in HALVES.items():
        winding = windings[name]
        cuts = via_cuts(kit, winding.width)
        for position, segments in enumerate(winding.halves):
            what = f"{name} half {position + 1}"
            check_segments(segments, what, set(stack))
            landings = sum(1 for one, two in zip(segments, segments[1:]) if one.layer != two.layer)

            # the marker and half the port's stub lie beyond the walked centreline
            if len(winding.marker) != 2:
                raise ModelError(f"the {name} winding gives its marker as {winding.marker!r}, not (width, length)")
            beyond = winding.marker[1] + winding.width / 2
            half = Half(
                name=(first, second)[position], winding=name,
                start=(first, centre)[position], end=(centre, second)[position], width=winding.width,
                met5=sum(s.length for s in segments if s.layer == "met5") + beyond,
                met4=sum(s.length for s in segments if s.layer == "met4"), landings=landings, cuts=cuts,
            )
            half.resistance = half_resistance(half, res)

            # the via4 cuts ride on the met4 element as the met4 length of the same resistance,
            # because the kit's via4 model takes its resistance from a library that sky130.lib.spice
            # does not load
            metal4 = res["met4"]
            half.met4_element = half.met4 + half.resistance["via4_dc"] * (half.width - 2 * metal4["dw"]) / metal4["rsh"]
            halves.append(half)
            groups.append((segments, winding.width))

    inductance = inductance_matrix(groups, stack)
    if numpy.linalg.eigvalsh(inductance).min() <= 0:
        raise ModelError("the partial inductances of the halves are not passive")

    impedances = filament_impedances(windings, stack, res)
    loops = build_loops(fit_loops(impedances), halves)
    mutuals = numpy.array([loop.mutual for loop in loops]).reshape(len(loops), len(halves))
    whole = numpy.block([[inductance, mutuals.T], [mutuals, numpy.diag([loop.inductance for loop in loops]).reshape(len(loops), len(loops))]])
    if numpy.linalg.eigvalsh(whole).min() <= 0:
        raise ModelError("the coupled inductors of the model with its loops are not passive")

    sheet = {name: current_sheet(windings[name].turns, windings[name].outer, windings[name].inner) for name in HALVES}
    to_substrate, between = capacitances(split_taps(winding_regions(kit, top, HALVES), windings, top.layout().dbu), rules, top.layout().dbu)
    body = ("primary", "secondary")
    model = Model(
        cell=top.name, halves=halves, inductance=inductance, current_sheet=sheet, loops=loops, filament=impedances,
        substrate={name: to_substrate[name] for name in HALVES}, between=between.pop(body, 0.0), res=res,
        devices={layer: kit.metal_res[layer]["model"] for layer in kit.metal_res},
        taps={name: to_substrate[f"{name}_tap"] for name in HALVES}, tap_between=between,
    )
    check_fit(model)
    model.nodes = node_capacitances(model)
    model.seconds = time.perf_counter() - started
    return model


def check_fit(model):
    """Refuses a model whose loops miss the filament solution at f0 or HARMONIC f0."""
    for key, frequency in (("f0", F0), ("harmonic", HARMONIC * F0)):
        ours = model.windings(frequency)
        for position, name in enumerate(HALVES):
            resistance = model.filament_resistance(name, key)
            if abs(ours[position, position].real / resistance - 1) > LOOP_RESISTANCE_ERROR:
                raise ModelError(f"the loops give the {name} {ours[position, position].real:.4g} ohm at {frequency / 1e9:g} GHz against {resistance:.4g} ohm by the filament solution")
            wanted = model.filament_inductance(name, key)
            got = ours[position, position].imag / (2 * math.pi * frequency)
            if abs(got / wanted - 1) > LOOP_INDUCTANCE_ERROR:
                raise ModelError(f"the loops give the {name} {got * 1e9:.4g} nH at {frequency / 1e9:g} GHz against {wanted * 1e9:.4g} nH by the filament solution")
        if abs(coupling_of(ours, frequency) - model.filament_km(key)) > LOOP_INDUCTANCE_ERROR:
            raise ModelError(f"the loops give km {coupling_of(ours, frequency):.4f} at {frequency / 1e9:g} GHz against {model.filament_km(key):.4f} by the filament solution")


def node_capacitances(model):
    """Capacitors {(node, node): F} of the model.

    In differential use the voltage along a half falls linearly from its terminal to the centre
    tap, so a third of the half's capacitance at the terminal stores the same energy as the
    whole spread along it. Each half is half of its winding, so a terminal carries a sixth of
    the winding's capacitance and the centre tap two thirds, which keeps the total for common
    mode. The capacitance between the windings is shared in the product of those parts.
    """
    shares = {}
    for name, (first, second, centre) in HALVES.items():
        shares[name] = {first: TERMINAL_SHARE / 2, second: TERMINAL_SHARE / 2, centre: 1 - TERMINAL_SHARE}
        shares[f"{name}_tap"] = {centre: 1.0}
    nodes = {}
    for name in HALVES:
        for node, share in shares[name].items():
            nodes[(node, "sub")] = model.substrate[name] * share
        centre = HALVES[name][2]
        nodes[(centre, "sub")] += model.taps.get(name, 0.0)

    # the taps' own coupling to their winding lands between the terminals and the centre tap
    pairs = {("primary", "secondary"): model.between, **model.tap_between}
    for (net_one, net_two), value in sorted(pairs.items()):
        if net_one.startswith("secondary"):
            net_one, net_two = net_two, net_one
        for one, share_one in shares[net_one].items():
            for two, share_two in shares[net_two].items():
                if one != two:
                    nodes[(one, two)] = nodes.get((one, two), 0.0) + value * share_one * share_two
    return nodes


# netlist

TEMPLATE = Path(__file__).with_name("transformer.spice.j2")


def lump_routes(kit, routed, corner="nom"):
    """Routes read from a routes file, lumped at f0 for the netlist and at HARMONIC f0 for the record."""
    return {key: routes.lump(kit, routed, frequency, corner) for key, frequency in (("f0", F0), ("harmonic", HARMONIC * F0))}


def route_context(lumped):
    """What the template needs of routes lumped by lump_routes."""
    at_f0, harmonic = lumped["f0"], lumped["harmonic"]
    rows = [
        (name, at_f0.inductance[position, position] * 1e9, at_f0.resistance[position],
         harmonic.inductance[position, position] * 1e9, harmonic.resistance[position])
        for position, name in enumerate(at_f0.names)
    ]
    loops = [(one, two, value * 1e9, other * 1e9) for (one, two, value), (_, _, other) in zip(at_f0.loops(), harmonic.loops())]
    elements = []
    for position, name in enumerate(at_f0.names):
        resistors = at_f0.elements[name]
        nodes = [f"{name}_winding"] + [f"{name}_route{number}" for number in range(1, len(resistors) + 1)] + [name]
        elements.append({"name": f"route_{name}", "nodes": nodes, "inductance": at_f0.inductance[position, position], "resistors": resistors})
    return {
        "cell": at_f0.routes.cell, "source": at_f0.routes.source, "names": at_f0.names, "rows": rows, "loops": loops,
        "elements": elements, "pairs": [(f"Lroute_{one}", f"Lroute_{two}", factor) for one, two, factor in at_f0.couplings()],
    }


def render(model, capacitance=True, routed=None):
    """The model's netlist, with the routes lumped by lump_routes in series with their ports if ROUTED is given."""
    environment = jinja2.Environment(
        loader=jinja2.FileSystemLoader(TEMPLATE.parent), undefined=jinja2.StrictUndefined,
        trim_blocks=True, lstrip_blocks=True, keep_trailing_newline=True,
    )
    environment.filters["number"] = lambda value: f"{value:.6g}"
    template = environment.get_template(TEMPLATE.name)
    count = len(model.halves)
    selfs = numpy.diag(model.inductance)
    halves = [{**vars(half), "main": selfs[position]} for position, half in enumerate(model.halves)]
    pairs = [
        (f"L{model.halves[one].name}", f"L{model.halves[two].name}", model.inductance[one, two] / math.sqrt(selfs[one] * selfs[two]))
        for one in range(count) for two in range(one + 1, count)
    ]
    metal5 = model.res["met5"]
    loops = []
    for number, loop in enumerate(model.loops, 1):
        length = loop.resistance * (LOOP_WIDTH - 2 * metal5["dw"]) / metal5["rsh"]
        loops.append({"name": f"loop{number}", "inductance": loop.inductance, "width": LOOP_WIDTH, "length": length, "tau": loop.tau})
        for position, half in enumerate(model.halves):
            pairs.append((f"L{half.name}", f"Lloop{number}", loop.mutual[position] / math.sqrt(selfs[position] * loop.inductance)))
    resistance = {name: model.winding(name, F0)[0] for name in HALVES}
    terminal = {port: port for port in PORTS}
    context = None
    if routed is not None:
        context = route_context(routed)
        terminal.update({name: f"{name}_winding" for name in context["names"]})
    return template.render(
        model=model, halves=halves, ports=PORTS, pairs=pairs, loops=loops, capacitance=capacitance, f0=F0,
        lp=model.partial("primary"), ls=model.partial("secondary"), km=model.partial_km(), resistance_f0=resistance,
        terminal=terminal, routes=context,
    )


def write(model, folder, name=None, routed=None):
    """Writes NAME.spice (the cell's name by default) into folder, its subcircuit named after the cell."""
    path = Path(folder) / f"{name or model.cell}.spice"
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(render(model, routed=routed))
    return path


def draw_signed_off(kit, layout, cell):
    """Draws a signed-off transformer into LAYOUT, which the caller keeps while it uses the cell."""
    if cell not in transformer.SIGNED_OFF:
        raise ModelError(f"{cell!r} is not a signed-off transformer; those are {', '.join(sorted(transformer.SIGNED_OFF))}")
    sizes = transformer.SIGNED_OFF[cell]
    return transformer.draw(kit, layout, cell, **sizes)


def closed_form_resistance(model, windings, stack, name, frequency):
    """A winding's resistance (ohm) at frequency by the skin and crowding expressions, for comparison."""
    winding = windings[name]
    total = 0.0
    for half in model.halves:
        if half.winding != name:
            continue
        total += half.resistance["via4_dc"]
        for layer in ("met5", "met4"):
            sheet = model.res[layer]["rsh"]
            total += half.resistance[f"{layer}_dc"] * skin_factor(frequency, stack[layer][1], sheet) * crowding_factor(frequency, half.width, winding.spacing, sheet, winding.turns)
    return total


def mode_resistances(matrix, inductance):
    """Loss of the windings (ohm, on the primary) with the secondary current at +-sqrt(Lp / Ls) of the primary's.

    The first figure is for currents in phase (into both dotted terminals), the second in antiphase.
    """
    ratio = math.sqrt(inductance[0, 0] / inductance[1, 1])
    resistance = matrix.real
    common = resistance[0, 0] + ratio ** 2 * resistance[1, 1]
    return common + 2 * ratio * resistance[0, 1], common - 2 * ratio * resistance[0, 1]


def figures(model, windings=None, stack=None):
    """The model's figures as (name, value) rows."""
    rows = []
    for name, key in (("primary", "lp"), ("secondary", "ls")):
        initial = key[1]
        rows.append((f"{key}_sheet_nh", model.current_sheet[name] * 1e9))
        rows.append((f"{key}_partial_nh", model.partial(name) * 1e9))
        rows.append((f"{key}_10mhz_nh", model.winding(name, 1e7)[1] * 1e9))
        rows.append((f"{key}_f0_nh", model.winding(name, F0)[1] * 1e9))
        rows.append((f"{key}_3f0_nh", model.winding(name, HARMONIC * F0)[1] * 1e9))
        rows.append((f"r{initial}_dc_ohm", sum(half.resistance["dc"] for half in model.halves if half.winding == name)))
        rows.append((f"r{initial}_f0_ohm", model.winding(name, F0)[0]))
        rows.append((f"r{initial}_3f0_ohm", model.winding(name, HARMONIC * F0)[0]))
        rows.append((f"r{initial}_filament_f0_ohm", model.filament_resistance(name, "f0")))
        rows.append((f"r{initial}_filament_3f0_ohm", model.filament_resistance(name, "harmonic")))
        if windings is not None:
            rows.append((f"r{initial}_closed_f0_ohm", closed_form_resistance(model, windings, stack, name, F0)))
            rows.append((f"r{initial}_closed_3f0_ohm", closed_form_resistance(model, windings, stack, name, HARMONIC * F0)))
        rows.append((f"c{initial}_sub_ff", model.substrate[name] * 1e15))
        rows.append((f"c{initial}_tap_sub_ff", model.taps[name] * 1e15))
    rows.append(("cps_ff", model.between * 1e15))
    rows.append(("c_tap_couple_ff", sum(model.tap_between.values()) * 1e15))
    rows.append(("km", model.partial_km()))
    rows.append(("km_f0", model.km(F0)))
    rows.append(("km_3f0", model.km(HARMONIC * F0)))
    harmonic = model.windings(HARMONIC * F0)
    inductance = harmonic.imag / (2 * math.pi * HARMONIC * F0)
    in_phase, antiphase = mode_resistances(harmonic, inductance)
    rows.append(("r_in_phase_3f0_ohm", in_phase))
    rows.append(("r_antiphase_3f0_ohm", antiphase))
    rows.append(("loops", len(model.loops)))
    rows.append(("model_seconds", model.seconds))
    return rows


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m mostrix.models.transformer", description="Writes the lumped model of signed-off transformer cells.")
    parser.add_argument("cells", nargs="+")
    parser.add_argument("--kit", default="sky130")
    parser.add_argument("--out", default="build/models")
    parser.add_argument("--routes", help="routes file of the block around the transformer, to put in series with its ports")
    parser.add_argument("--name", help="file name of the model without .spice, the cell's name by default")
    parser.add_argument("--report", action="store_true", help="print the routes at f0 and 3 f0 and write no model")
    args = parser.parse_args(argv)
    if (args.routes or args.name) and len(args.cells) > 1:
        parser.error("--routes and --name take one cell")
    if args.report and not args.routes:
        parser.error("--report needs --routes")
    try:
        kit = get_kit(args.kit)
        routed = routes.read(args.routes) if args.routes else None
        if args.report:
            print(routes.report(kit, routed, {"f0": F0, f"{HARMONIC} f0": HARMONIC * F0}))
            return 0
        for cell in args.cells:
            layout = db.Layout()
            layout.dbu = 0.001
            top, windings = draw_signed_off(kit, layout, cell)
            model = build(kit, top, windings)
            lumped = lump_routes(kit, routed) if routed else None
            path = write(model, args.out, args.name, lumped)
            print(f"{cell}: {path}")
            rows = figures(model, windings, kit.extract_rules()["height"])
            if routed:
                rows += routes.figures(kit, routed, {"f0": F0, f"{HARMONIC}f0": HARMONIC * F0})
            for name, value in rows:
                print(f"{cell}.{name} = {value:.4g}")
    except (KitError, LayoutError, ModelError, RoutesError) as error:
        print(f"model: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
