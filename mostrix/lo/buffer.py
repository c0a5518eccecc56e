"""The buffer's load: a transformer tuned on both windings near the third harmonic.

The buffer pair drives the transformer's primary, and the secondary drives the next stage,
taken as 100 fF on each output and 2 kOhm across. A MIM on every terminal tunes each winding.
The load must pass the third harmonic of every fundamental of the band and reject the
fundamental, at every corner, so the tuning caps are chosen for the largest least selectivity
over the band's edges.
"""

import math
from dataclasses import dataclass

import numpy
from scipy.optimize import minimize

from mostrix.lo.tank import HARMONIC, Tank, TankError

# the next stage's input, per output and across the outputs
LOAD_CAPACITANCE = 100e-15
LOAD_RESISTANCE = 2000.0

PRIMARY, SECONDARY = ("p1", "p2"), ("s1", "s2")

# tuning caps are searched between these, per terminal (F)
TUNE_RANGE = (20e-15, 1.5e-12)
TUNE_GRID = 13


class BufferError(ValueError):
    pass


@dataclass(frozen=True)
class Corner:
    """What the load is made of at one corner: the transformer model, the pair's capacitance on
    each drain (F) and the MIM capacitance against its nominal value."""

    model: object
    drain: float
    mim: float


@dataclass(frozen=True)
class Edge:
    """One fundamental that the buffer sees: a corner's name, a code and the frequency (Hz)."""

    corner: str
    code: str
    fundamental: float


def load(corner, primary_tune, secondary_tune):
    """The tank of the load at a corner, with the tuning caps (F per terminal, nominal)."""
    for name, value in (("primary", primary_tune), ("secondary", secondary_tune)):
        if not (isinstance(value, (int, float)) and math.isfinite(value) and value > 0):
            raise BufferError(f"the {name} tuning cap {value!r} F is not positive")
    branches = []
    for node in PRIMARY:
        branches += [(node, "0", corner.drain, 0.0), (node, "0", primary_tune * corner.mim, 0.0)]
    for node in SECONDARY:
        branches += [(node, "0", LOAD_CAPACITANCE, 0.0), (node, "0", secondary_tune * corner.mim, 0.0)]
    return Tank(corner.model, branches, resistors=[("s1", "s2", LOAD_RESISTANCE)])


def selectivity(tank, fundamental):
    """dB by which the load passes the third harmonic of FUNDAMENTAL more than the fundamental itself."""
    if not (math.isfinite(fundamental) and fundamental > 0):
        raise BufferError(f"no selectivity at {fundamental} Hz")
    passed, rejected = abs(tank.transimpedance(HARMONIC * fundamental)), abs(tank.transimpedance(fundamental))
    if not (passed > 0 and rejected > 0):
        raise BufferError(f"the load passes nothing at {fundamental / 1e9:.4g} GHz or its third harmonic")
    return 20 * math.log10(passed / rejected)


def figures(corners, edges, primary_tune, secondary_tune):
    """{(corner, code): (selectivity in dB, |Z21| at the third harmonic in ohm)} over EDGES."""
    if not edges:
        raise BufferError("no band edge to judge the load at")
    found = {}
    for edge in edges:
        if edge.corner not in corners:
            raise BufferError(f"edge {edge} names corner {edge.corner!r}, which has no load")
        tank = load(corners[edge.corner], primary_tune, secondary_tune)
        found[(edge.corner, edge.code)] = (selectivity(tank, edge.fundamental), abs(tank.transimpedance(HARMONIC * edge.fundamental)))
    return found


def least(found):
    """The least selectivity (dB) and the least transimpedance at the harmonic (ohm) of figures()."""
    return min(value[0] for value in found.values()), min(value[1] for value in found.values())


def tune(corners, edges, tune_range=TUNE_RANGE, points=TUNE_GRID):
    """Tuning caps per primary and per secondary terminal (F) with the largest least selectivity over EDGES.

    A log grid over TUNE_RANGE on both sides finds the best region, and a simplex on the log
    of both caps refines it. A best point on the range's edge is refused, because a wider
    range would then do better.
    """
    low, high = tune_range
    if not 0 < low < high:
        raise BufferError(f"no tuning range from {low} to {high} F")

    def cost(logs):
        primary, secondary = numpy.exp(logs)
        if not (low <= primary <= high and low <= secondary <= high):
            return math.inf
        try:
            return -least(figures(corners, edges, primary, secondary))[0]
        except TankError:
            return math.inf

    grid = numpy.geomspace(low, high, points)
    start = min(((cost(numpy.log([one, two])), one, two) for one in grid for two in grid), key=lambda item: item[0])
    if not math.isfinite(start[0]):
        raise BufferError("no tuning caps in the range give the load a finite selectivity")
    found = minimize(cost, numpy.log(start[1:]), method="Nelder-Mead", options={"xatol": 1e-4, "fatol": 1e-4, "maxiter": 400})
    primary, secondary = (float(value) for value in numpy.exp(found.x))
    for name, value in (("primary", primary), ("secondary", secondary)):
        if value < low * 1.01 or value > high / 1.01:
            raise BufferError(f"the best {name} tuning cap, {value * 1e15:.0f} fF, lies at the edge of {low * 1e15:.0f} to {high * 1e15:.0f} fF")
    return primary, secondary
