"""Series impedance of lo_core's tank routes, to be lumped at the transformer's ports."""

import json
import math
from dataclasses import dataclass
from pathlib import Path

import numpy

from mostrix.models import filament

NETS = ("p1", "p2", "pct", "s1", "s2", "sct")
LAYERS = ("met1", "met2", "met3", "met4", "met5")
PAIRS = (("p1", "p2"), ("s1", "s2"))
FILE_KEYS = ("cell", "nets")
BAR_KEYS = ("layer", "start", "end", "width", "share")
TINY = 1e-6

# filaments no wider or thicker than this share of the skin depth at the frequency solved
FILAMENT_SHARE = 1.0

# a route matrix may miss passivity by this share of its largest entry, as rounding
PASSIVE_TOLERANCE = 1e-9


class RoutesError(ValueError):
    pass


@dataclass(frozen=True)
class Bar:
    """A straight centre line in um, walked from start to end, and its share of the net's current."""

    layer: str
    start: tuple
    end: tuple
    width: float
    share: float

    @property
    def axis(self):
        """0 for a bar along x, 1 along y, as filament.bar takes it."""
        return 0 if abs(self.end[1] - self.start[1]) < TINY else 1

    @property
    def across(self):
        return self.start[1 - self.axis]

    @property
    def length(self):
        return abs(self.end[self.axis] - self.start[self.axis])

    def box(self):
        """(x0, y0, x1, y1) of the drawn metal."""
        half = self.width / 2
        (x0, x1), (y0, y1) = sorted((self.start[0], self.end[0])), sorted((self.start[1], self.end[1]))
        return x0 - half, y0 - half, x1 + half, y1 + half


@dataclass
class Routes:
    cell: str
    source: str
    nets: dict


# reading

def _number(value):
    return isinstance(value, (int, float)) and not isinstance(value, bool) and math.isfinite(value)


def _keys(found, wanted, where):
    unknown = sorted(set(found) - set(wanted))
    missing = [key for key in wanted if key not in found]
    if unknown:
        raise RoutesError(f"{where} has unknown key{'s' if len(unknown) > 1 else ''} {', '.join(unknown)}")
    if missing:
        raise RoutesError(f"{where} has no {', '.join(missing)}")


def _bar(entry, where):
    if not isinstance(entry, dict):
        raise RoutesError(f"{where} is not an object")
    _keys(entry, BAR_KEYS, where)
    layer = entry["layer"]
    if layer not in LAYERS:
        raise RoutesError(f"{where} is on {layer!r}, not on one of {', '.join(LAYERS)}")
    points = []
    for key in ("start", "end"):
        point = entry[key]
        if not isinstance(point, list) or len(point) != 2 or not all(_number(value) for value in point):
            raise RoutesError(f"{where} has {key} {point!r}, not [x, y] in um")
        points.append(tuple(float(value) for value in point))
    start, end = points
    along_x, along_y = abs(end[0] - start[0]), abs(end[1] - start[1])
    if along_x < TINY and along_y < TINY:
        raise RoutesError(f"{where} has no length, it starts and ends at {start}")
    if along_x >= TINY and along_y >= TINY:
        raise RoutesError(f"{where} runs from {start} to {end}, not along x or y")
    width, share = entry["width"], entry["share"]
    if not _number(width) or width <= 0:
        raise RoutesError(f"{where} has width {width!r}, not a positive number of um")
    if not _number(share) or not 0 < share <= 1:
        raise RoutesError(f"{where} has share {share!r}, outside (0, 1]")
    return Bar(layer=layer, start=start, end=end, width=float(width), share=float(share))


def _overlap(one, two):
    a, b = one.box(), two.box()
    return min(a[2], b[2]) - max(a[0], b[0]) > TINY and min(a[3], b[3]) - max(a[1], b[1]) > TINY


def _check_overlaps(nets, where):
    """Refuses metal of two nets on each other, and one net's parallel pieces on each other."""
    placed = [(name, index, bar) for name, bars in nets.items() for index, bar in enumerate(bars)]
    for first, (name_a, index_a, bar_a) in enumerate(placed):
        for name_b, index_b, bar_b in placed[first + 1:]:
            if bar_a.layer != bar_b.layer or not _overlap(bar_a, bar_b):
                continue
            if name_a != name_b:
                raise RoutesError(f"{where}: net {name_a}, bar {index_a} and net {name_b}, bar {index_b} lie on each other on {bar_a.layer}")

            # a branch may start on its trunk, but a piece along the same metal counts it twice
            if bar_a.axis == bar_b.axis:
                low = max(min(bar_a.start[bar_a.axis], bar_a.end[bar_a.axis]), min(bar_b.start[bar_b.axis], bar_b.end[bar_b.axis]))
                high = min(max(bar_a.start[bar_a.axis], bar_a.end[bar_a.axis]), max(bar_b.start[bar_b.axis], bar_b.end[bar_b.axis]))
                if high - low > TINY:
                    raise RoutesError(f"{where}: net {name_a}, bars {index_a} and {index_b} run along each other on {bar_a.layer}")


def read(path):
    """The routes of a routes file. Errors name the net and the bar, counted from 0 as in the file."""
    path = Path(path)
    try:
        text = path.read_text()
    except FileNotFoundError:
        raise RoutesError(f"{path}: no such routes file") from None
    except OSError as error:
        raise RoutesError(f"{path}: {error.strerror}") from None
    try:
        document = json.loads(text)
    except json.JSONDecodeError as error:
        raise RoutesError(f"{path}: not JSON ({error})") from None

    if not isinstance(document, dict):
        raise RoutesError(f"{path} does not hold an object")
    _keys(document, FILE_KEYS, str(path))
    cell, found = document["cell"], document["nets"]
    if not isinstance(cell, str) or not cell:
        raise RoutesError(f"{path}: cell {cell!r} is not a name")
    if not isinstance(found, dict) or not found:
        raise RoutesError(f"{path}: nets is not an object of at least one net")

    nets = {}
    for name, bars in found.items():
        if name not in NETS:
            raise RoutesError(f"{path}: net {name!r} is not one of the transformer's {', '.join(NETS)}")
        if not isinstance(bars, list) or not bars:
            raise RoutesError(f"{path}: net {name} is not a list of at least one bar")
        nets[name] = [_bar(entry, f"{path}: net {name}, bar {index}") for index, entry in enumerate(bars)]
    _check_overlaps(nets, str(path))
    return Routes(cell=cell, source=str(path), nets=nets)


# impedance

def _metals(kit, corner):
    """{layer: (bottom, thickness, rsh, dw)} of the routing metals, in um and ohm/sq."""
    heights = kit.extract_rules(metals=kit.wire_metals)["height"]
    sheets = kit.metal_res_model(corner, metals=kit.wire_metals)
    return {layer: (*heights[layer], sheets[layer]["rsh"], sheets[layer]["dw"]) for layer in LAYERS}


def impedances(kit, routes, frequency, corner="nom"):
    """The net names and their impedance matrix (ohm) at frequency.

    Z_ab is the sum over the bars i of net a and j of net b of share_i share_j Z_ij, with the
    bars' Z_ij from a filament solution that drives every bar in the sense it is walked.
    Two routes walked the same way therefore have a positive mutual inductance.
    """
    metals = _metals(kit, corner)
    names = list(routes.nets)
    rows, weights = [], []
    for position, name in enumerate(names):
        for bar in routes.nets[name]:
            bottom, thickness, rsh, _ = metals[bar.layer]
            resistivity = rsh * thickness * 1e-6
            size = FILAMENT_SHARE * filament.skin_depth(resistivity, frequency)
            rows += filament.bar(bar.axis, bar.across, bottom, bar.start[bar.axis], bar.end[bar.axis], bar.width, thickness, resistivity, size, len(weights))
            weights.append((position, bar.share))

    bars = filament.impedance(filament.gather(rows), list(range(len(weights))), frequency)
    share = numpy.zeros((len(names), len(weights)))
    for index, (position, value) in enumerate(weights):
        share[position, index] = value
    return names, share @ bars @ share.T


def loop(names, inductance, one, two):
    """Inductance of the loop out along route ONE and back along route TWO, both walked from the ports."""
    a, b = names.index(one), names.index(two)
    return inductance[a, a] + inductance[b, b] - 2 * inductance[a, b]


@dataclass
class Lumped:
    """The routes at one frequency. elements holds each net's resistors as (layer, device, w, l) in um."""

    routes: Routes
    frequency: float
    names: list
    impedance: numpy.ndarray
    elements: dict

    @property
    def inductance(self):
        return self.impedance.imag / (2 * math.pi * self.frequency)

    @property
    def resistance(self):
        return numpy.diag(self.impedance.real)

    def couplings(self):
        inductance = self.inductance
        return [
            (one, two, inductance[a, b] / math.sqrt(inductance[a, a] * inductance[b, b]))
            for a, one in enumerate(self.names) for b, two in enumerate(self.names) if a < b
        ]

    def loops(self):
        return [(one, two, loop(self.names, self.inductance, one, two)) for one, two in PAIRS if one in self.names and two in self.names]


def lump(kit, routes, frequency, corner="nom"):
    """The routes' series inductance, resistance and couplings at frequency, refused if not passive.

    Each net's resistance is carried by one element of each metal it uses, of the width of its
    first bar there and of the length that gives the filament solution's figure at that corner,
    shared among the metals as their DC parts are.
    """
    names, matrix = impedances(kit, routes, frequency, corner)
    metals = _metals(kit, corner)
    found = Lumped(routes=routes, frequency=frequency, names=names, impedance=matrix, elements={})

    for one, two, factor in found.couplings():
        if not abs(factor) < 1:
            raise RoutesError(f"{routes.source}: the routes of {one} and {two} couple by k = {factor:.4f} at {frequency / 1e9:g} GHz")
    inductance = found.inductance
    if numpy.linalg.eigvalsh(inductance).min() <= PASSIVE_TOLERANCE * abs(inductance).max():
        raise RoutesError(f"{routes.source}: the routes' inductance matrix at {frequency / 1e9:g} GHz is not positive definite")
    loss = (matrix.real + matrix.real.T) / 2
    if numpy.linalg.eigvalsh(loss).min() < -PASSIVE_TOLERANCE * abs(loss).max():
        raise RoutesError(f"{routes.source}: the routes' resistance matrix at {frequency / 1e9:g} GHz has a negative eigenvalue")

    for position, name in enumerate(names):
        parts = {}
        for bar in routes.nets[name]:
            rsh = metals[bar.layer][2]
            width, part = parts.get(bar.layer, (bar.width, 0.0))
            parts[bar.layer] = (width, part + bar.share ** 2 * rsh * bar.length / bar.width)
        total = sum(part for _, part in parts.values())
        elements = []
        for layer in sorted(parts, key=LAYERS.index, reverse=True):
            width, part = parts[layer]
            _, _, rsh, dw = metals[layer]
            if width - 2 * dw <= 0:
                raise RoutesError(f"{routes.source}: net {name} has {width} um of {layer}, no wider than the kit's model takes off it")
            target = matrix[position, position].real * part / total
            elements.append((layer, kit.wire_metals[layer]["model"], width, target * (width - 2 * dw) / rsh))
        found.elements[name] = elements
    return found


# report

def figures(kit, routes, frequencies, corner="nom"):
    """Rows (name, value) of the routes, their mutual L and their loops at each frequency of {label: Hz}.

    Inductances are in nH and resistances in ohm.
    """
    rows = []
    for label, frequency in frequencies.items():
        found = lump(kit, routes, frequency, corner)
        inductance = found.inductance
        for position, name in enumerate(found.names):
            rows.append((f"route_{name}_{label}_nh", inductance[position, position] * 1e9))
            rows.append((f"route_{name}_{label}_ohm", found.resistance[position]))
        for a, one in enumerate(found.names):
            for b, two in enumerate(found.names[a + 1:], a + 1):
                rows.append((f"mutual_{one}_{two}_{label}_nh", inductance[a, b] * 1e9))
        for one, two, value in found.loops():
            rows.append((f"loop_{one}_{two}_{label}_nh", value * 1e9))
    return rows


def report(kit, routes, frequencies, corner="nom"):
    """A table of the routes and loops at each frequency of {label: Hz}, in nH and ohm."""
    found = {label: lump(kit, routes, frequency, corner) for label, frequency in frequencies.items()}
    header = ["route"] + [f"{unit} at {label}" for label in frequencies for unit in ("L (nH)", "R (ohm)")]
    lines = [header]
    names = next(iter(found.values())).names
    for position, name in enumerate(names):
        row = [name]
        for lumped in found.values():
            row += [f"{lumped.inductance[position, position] * 1e9:.4f}", f"{lumped.resistance[position]:.4f}"]
        lines.append(row)
    for one, two in PAIRS:
        if one in names and two in names:
            row = [f"{one}/{two} loop"]
            for lumped in found.values():
                row += [f"{loop(names, lumped.inductance, one, two) * 1e9:.4f}", ""]
            lines.append(row)
    widths = [max(len(line[column]) for line in lines) for column in range(len(header))]
    text = [f"routes of {routes.cell} from {routes.source}"]
    text += ["  ".join(value.ljust(width) for value, width in zip(line, widths)).rstrip() for line in lines]
    return "\n".join(text)
