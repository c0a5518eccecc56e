"""The band trimmed on the extracted lo_core: its wiring capacitance read back and the padding and units solved again."""

import math
import subprocess
from dataclasses import dataclass, field
from pathlib import Path

from mostrix.cells import bank, mim_cap
from mostrix.layout import LayoutError
from mostrix.lo import sizes, sizing, spice, study
from mostrix.lo.tank import NODES, TankError

ROOT = spice.ROOT
EXTRACTED = ROOT / "build/extracted/lo_core.spice"
GDS = ROOT / "build/gds/lo_core.gds"

# each bank instance of lo_core and the tank net it hangs on
BANKS = {"xcs1": "s1", "xcs2": "s2", "xcp1": "p1", "xcp2": "p2"}
INNER = tuple(f"{instance}_x{bit}" for instance in BANKS for bit in range(sizing.BITS))

# the most that the second round may move either band edge, in percent
EDGE_LIMIT = 0.2

EDGES = {"f_high": ("ss", 0), "f_low": ("ff", study.CODES - 1)}

# Solves per round, each on devices characterised at the last one's units, and how near (%)
# the edges must come on them.
PASSES = 5
SETTLED = 0.05

# Magic books the top plate's overlap of the bottom plate as wiring beside the MIM device,
# about 0.1 fF per um2 of MIM (mim_cap's extraction: 4.76 fF beside a 6.92 um square). It
# follows the MIM's size, so the trim takes it off the extraction at the drawn sizes and puts
# it back at the sizes it tries. Two extractions of lo_core whose MIMs on each tank net differ
# by 77 and 86 um2 gave 7.4 and 8.1 fF less wiring on p1 and s1; without this term the second
# round moved both band edges by 0.3 to 0.4% (the Sizing document, section Trim on the
# extracted layout).
MIM_OVERLAP = 4.7566e-15 / 6.92 ** 2


class TrimError(study.StudyError):
    pass


@dataclass
class Wiring:
    """Wiring capacitance (F) of an extracted lo_core.

    ground holds each tank net's capacitance to every net that is no other tank net, and
    coupling that between two tank nets, keyed by the pair in the order of tank.NODES. inner
    holds each bank unit's inner node (xcs1_x0 and so on) against every net but the tank nets.
    A capacitor from an inner node to a tank net is counted on the tank net only, as ground,
    so that no capacitor enters the tank twice. Absent entries are zero.
    """

    ground: dict = field(default_factory=dict)
    coupling: dict = field(default_factory=dict)
    inner: dict = field(default_factory=dict)


# reading the extraction

def _statements(path, text):
    """(line number, words) of each statement, with continuation lines joined to their first line."""
    found = []
    for number, line in enumerate(text.splitlines(), start=1):
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        if words[0].startswith("+"):
            if not found:
                raise TrimError(f"{path}:{number}: a continuation line opens the netlist")
            found[-1][1].extend(line.replace("+", " ", 1).split())
            continue
        found.append((number, words))
    return found


def wiring(path):
    """The Wiring of the parasitic capacitors (C lines) of the flat netlist at PATH."""
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise TrimError(f"{path}: {error.strerror or error}") from None
    found = Wiring()
    seen = set()
    subckt = None
    for number, words in _statements(path, text):
        keyword = words[0].lower()
        if keyword == ".subckt":
            if subckt is not None:
                raise TrimError(f"{path}:{number}: a second .subckt, where a flat netlist has one (the first at line {subckt})")
            subckt = number
            continue
        if not keyword.startswith("c"):
            continue
        if subckt is None:
            raise TrimError(f"{path}:{number}: a capacitor before any .subckt")
        if len(words) != 4:
            raise TrimError(f"{path}:{number}: {' '.join(words)!r} is not 'Cname net net value'")
        first, second = words[1].lower(), words[2].lower()
        try:
            value = float(words[3])
        except ValueError:
            value = math.nan
        if not (math.isfinite(value) and value >= 0):
            raise TrimError(f"{path}:{number}: {words[3]!r} is not a capacitance in F")
        if first == second:
            raise TrimError(f"{path}:{number}: {words[0]} joins {first} to itself")
        seen.update((first, second))
        if first in NODES and second in NODES:
            pair = tuple(sorted((first, second), key=NODES.index))
            found.coupling[pair] = found.coupling.get(pair, 0.0) + value
            continue
        for net, other in ((first, second), (second, first)):
            if net in NODES:
                found.ground[net] = found.ground.get(net, 0.0) + value
            elif net in INNER and other not in NODES:
                found.inner[net] = found.inner.get(net, 0.0) + value
    if subckt is None:
        raise TrimError(f"{path}: no .subckt, so this is no extracted cell")
    missing = [net for net in NODES + INNER if net not in seen]
    if missing:
        raise TrimError(f"{path}: no wiring capacitor on {', '.join(missing)}")
    return found


# the tank with the wiring in

def inner_node(node, bit):
    instance = next(name for name, net in BANKS.items() if net == node)
    return f"{instance}_x{bit}"


def folded_off(off, scale, mim, inner, allowance=study.OFF_WIRING):
    """Off capacitance (F) of a unit of MIM fF with INNER F of wiring on its inner node.

    OFF is the unit's characterised off capacitance per fF of MIM and SCALE its MIM's at the
    corner against nominal. OFF holds the allowance that the plan took for this wiring before
    there was a layout, so the allowance is taken off first. What is left is the MIM in series
    with the switch's off capacitance, which we split, add the wiring to the switch's part
    and recombine.
    """
    plate = scale * 1e-15
    schematic = off - allowance
    if not 0 < schematic < plate:
        raise TrimError(f"an off unit of {off * 1e15:.4f} fF per fF, less {allowance * 1e15:.4f} for wiring, is not below its MIM's {scale:.4f} fF per fF")
    switch = 1 / (1 / schematic - 1 / plate)
    return 1 / (1 / (plate * mim) + 1 / (switch * mim + inner))


def bank_branches(found, design, code, wiring, allowance=study.OFF_WIRING):
    """study.bank_branches with each unit's inner wiring folded into its off state."""
    branches = []
    units = {"secondary": design.secondary_unit, "primary": design.primary_unit}
    padding = {"secondary": design.secondary_padding, "primary": design.primary_padding}
    for side, nodes in study.SIDES.items():
        unit = found["units"][side]
        for bit in range(sizing.BITS):
            mim = units[side] * 2 ** bit
            for node in nodes:
                # An on unit's inner wiring sits across its closed switch, a few ohm at most,
                # so it is left out.
                if code >> bit & 1:
                    branches.append((node, "0", unit["on"] * mim, unit["on_ohm"] / mim))
                else:
                    inner = wiring.inner.get(inner_node(node, bit), 0.0)
                    branches.append((node, "0", folded_off(unit["off"], found["mim"], mim, inner, allowance), unit["off_ohm"] / mim))
        if padding[side] > 0:
            for node in nodes:
                branches.append((node, "0", padding[side] * found["mim"] * 1e-15, 0.0))
    return branches


def net_branches(wiring):
    """Each tank net's wiring to ground, and each coupling between two tank nets as a bridge."""
    branches = [(net, "0", value, 0.0) for net, value in wiring.ground.items() if value > 0]
    branches += [(first, second, value, 0.0) for (first, second), value in wiring.coupling.items() if value > 0]
    return branches


def mim_area(kit, design, side):
    """um2 of the padding and the five units on one terminal of SIDE, their squares taken unsnapped."""
    model = kit.mim_model()

    def area(capacitance):
        return max(math.sqrt(max(capacitance, 0.0) / model["area"]) - model["dw"], 0.0) ** 2

    unit = getattr(design, f"{side}_unit")
    return area(getattr(design, f"{side}_padding")) + sum(area(unit * 2 ** bit) for bit in range(sizing.BITS))


def overlap_branches(kit, design, overlap=MIM_OVERLAP):
    """The MIMs' own plate wiring on each tank net at the design's sizes."""
    return [(node, "0", overlap * mim_area(kit, design, side), 0.0) for side, nodes in study.SIDES.items() for node in nodes]


def without_overlap(wiring, kit, design, overlap=MIM_OVERLAP):
    """WIRING, extracted from the layout of DESIGN, less the MIMs' own plate wiring at the design's sizes."""
    ground = dict(wiring.ground)
    for side, nodes in study.SIDES.items():
        for node in nodes:
            ground[node] = ground.get(node, 0.0) - overlap * mim_area(kit, design, side)
            if ground[node] < 0:
                raise TrimError(f"{node} has {wiring.ground.get(node, 0.0) * 1e15:.1f} fF of wiring, less than its MIMs' "
                                f"{overlap * mim_area(kit, design, side) * 1e15:.1f} fF of plate overlap alone")
    return Wiring(ground=ground, coupling=dict(wiring.coupling), inner=dict(wiring.inner))


def tank_branches(wiring, allowance=study.OFF_WIRING, kit=None, overlap=MIM_OVERLAP):
    """A function of (devices at a corner, design, code) that gives the tank's branches with WIRING in, for study.trim_band.

    With KIT, WIRING is taken to be without the MIMs' plate wiring, which is added back at the sizes of the design tried.
    """
    def branches(found, design, code):
        extra = overlap_branches(kit, design, overlap) if kit is not None else []
        return study.fixed_branches(found) + bank_branches(found, design, code, wiring, allowance) + net_branches(wiring) + extra

    return branches


def edges(models, found, design, branches=study.tank_branches):
    """f_high at ss with every unit off and f_low at ff with every unit on (Hz)."""
    return {name: study.evaluate(models[corner], branches(found[corner], design, code))["f"] for name, (corner, code) in EDGES.items()}


def solve(models, found, design, wiring, top, bottom, allowance=study.OFF_WIRING, kit=None, overlap=MIM_OVERLAP):
    """study.trim_band with the wiring in."""
    try:
        return study.trim_band(models, found, design, top, bottom, branches=tank_branches(wiring, allowance, kit, overlap))
    except (study.StudyError, TankError) as error:
        raise TrimError(f"with the extracted wiring {error}") from None


def check(kit, design):
    """Refuses padding or a unit that its primitive can't draw, by the checks of sizing.device_sizes."""
    for side in study.SIDES:
        padding = getattr(design, f"{side}_padding")
        unit = getattr(design, f"{side}_unit")
        try:
            mim_cap.square_side(kit, padding)
        except LayoutError as error:
            raise TrimError(f"the {side} padding of {padding} fF can't be drawn: {error}") from None
        try:
            bank.check_array(kit, sizing.BITS, unit, getattr(design, f"{side}_switch_w"), getattr(design, f"{side}_switch_fingers"))
        except LayoutError as error:
            raise TrimError(f"the {side} unit of {unit} fF can't be drawn: {error}") from None
    try:
        sizing.device_sizes(kit, design)
    except LayoutError as error:
        raise TrimError(f"the trimmed design can't be drawn: {error}") from None


# the loop

def settle(models, characterise, devices, design, wiring, top, bottom, allowance=study.OFF_WIRING, kit=None, overlap=MIM_OVERLAP):
    """The design solved on WIRING, and the devices characterised at its units.

    A unit's capacitance per fF of MIM depends on its size, so after each solve the devices
    are characterised again at the units it found, as plan_design does, until the solved
    design meets both edges on them within SETTLED %.
    """
    targets = {"f_high": top, "f_low": bottom}
    for _ in range(PASSES):
        design = solve(models, devices, design, wiring, top, bottom, allowance, kit, overlap)
        devices = characterise(design)
        found = edges(models, devices, design, tank_branches(wiring, allowance, kit, overlap))
        missed = {name: 100 * (found[name] / targets[name] - 1) for name in EDGES}
        if all(abs(miss) < SETTLED for miss in missed.values()):
            return design, devices
    misses = " and ".join(f"{name} by {miss:+.3f}%" for name, miss in missed.items())
    raise TrimError(f"the devices characterised at the solved units still move {misses} after the last solve (PASSES = {PASSES})")


def trim(extract, design, models, found, kit, top=None, bottom=None, limit=EDGE_LIMIT, allowance=study.OFF_WIRING, overlap=MIM_OVERLAP):
    """The design solved again on the wiring of its extracted layout, in two rounds, and a record of both.

    EXTRACT gives the Wiring of the layout drawn from a design. FOUND is the devices at each
    corner as study.corner_devices gives them, or a function of the design that characterises
    them again. TOP and BOTTOM default to the edges that DESIGN gives on the schematic, which
    the calibration on transients set. The first round may move an edge by any amount. The
    second, on the layout redrawn from the first's sizes, must move each by less than LIMIT %.
    OVERLAP is the MIMs' plate wiring per um2 (F), or 0 to hold the wiring fixed.
    """
    characterise = found if callable(found) else (lambda _: found)
    devices = characterise(design)
    planned = edges(models, devices, design)
    top = planned["f_high"] if top is None else top
    bottom = planned["f_low"] if bottom is None else bottom

    rounds = []
    for number in (1, 2):
        measured = extract(design)
        try:
            fixed = without_overlap(measured, kit, design, overlap) if overlap else measured
            branches = tank_branches(fixed, allowance, kit if overlap else None, overlap)
            before = edges(models, devices, design, branches)
            trimmed, devices = settle(models, characterise, devices, design, fixed, top, bottom, allowance, kit if overlap else None, overlap)
            check(kit, trimmed)
            after = edges(models, devices, trimmed, branches)
        except (study.StudyError, TankError) as error:
            raise TrimError(f"round {number}: {error}") from None
        moves = {name: 100 * (after[name] / before[name] - 1) for name in EDGES}
        rounds.append({"wiring": measured, "design": trimmed, "before": before, "after": after, "moves": moves})
        design = trimmed

    far = {name: move for name, move in rounds[1]["moves"].items() if not abs(move) < limit}
    if far:
        moved = " and ".join(f"{name} by {move:+.3f}%" for name, move in far.items())
        raise TrimError(f"the second round moves {moved}, not less than {limit}%: the redrawn layout's wiring has not settled")
    return design, {"top": top, "bottom": bottom, "rounds": rounds}


# the real flow

def run_quietly(command, root=ROOT):
    result = subprocess.run(command, cwd=root, capture_output=True, text=True)
    if result.returncode != 0:
        tail = "\n".join((result.stdout + result.stderr).strip().splitlines()[-20:])
        raise TrimError(f"{' '.join(command)} failed ({result.returncode}):\n{tail}")


def redraw(kit, design, out, signoff="signoff", netlist=EXTRACTED, gds=GDS):
    """The Wiring of lo_core drawn and extracted again on DESIGN, whose sizes file is written first, with signoff's logs in OUT."""
    sizing.write(kit, design)

    # The GDS rule does not name the sizes file, and a failed extraction must not leave the
    # old netlist to be read, so both files go first.
    Path(gds).unlink(missing_ok=True)
    Path(netlist).unlink(missing_ok=True)
    run_quietly(["make", str(Path(gds).relative_to(ROOT))])
    run_quietly([signoff, "extract", "signoff/lo_sky130.toml", "lo_core", "--out", str(out)])
    return wiring(netlist)


def run(kit, work, signoff="signoff", netlist=EXTRACTED, top=None, bottom=None):
    """The committed design trimmed on the extracted lo_core, with the sizes file written; returns the design and the record.

    The extraction on disk is taken to be of the committed sizes. When the second round is
    refused, the sizes file keeps the first round's design, from which the layout was redrawn.
    TOP and BOTTOM (Hz) are the edges of the tank solver to hold; by default the committed
    design's own on the schematic, which holds only for a design that is not trimmed yet.
    """
    try:
        first = wiring(netlist)
    except TrimError as error:
        raise TrimError(f"{error}\nlo_core must be drawn and extracted first (signoff extract signoff/lo_sky130.toml lo_core)") from None
    design = sizing.design_from(sizes.read())
    corners = spice.corners()
    models = {name: study.model_of(kit, design.geometry(), corner["res"]) for name, corner in corners.items()}
    characterised = []

    def characterise(trial):
        folder = Path(work) / f"devices{len(characterised)}"
        characterised.append(trial)
        return {name: study.corner_devices(kit, corner, trial, folder / name) for name, corner in corners.items()}

    def extract(trial):
        return first if trial == design else redraw(kit, trial, Path(work) / "extract", signoff, netlist)

    trimmed, record = trim(extract, design, models, characterise, kit, top, bottom)
    sizing.write(kit, trimmed)

    # the committed layout's own wiring, which the band tests take
    write_record(redraw(kit, trimmed, Path(work) / "extract", signoff, netlist), RECORD)
    return trimmed, record


RECORD = ROOT / "mostrix/lo/wiring.txt"
RECORD_HEADER = "# generated by mostrix.lo.trim from the extraction of the committed lo_core; do not edit"


def write_record(found, path=RECORD):
    """The Wiring of the committed layout as lines of kind, nets and fF."""
    lines = [RECORD_HEADER]
    lines += [f"ground {net} {value * 1e15:.4f}" for net, value in sorted(found.ground.items())]
    lines += [f"coupling {first} {second} {value * 1e15:.4f}" for (first, second), value in sorted(found.coupling.items())]
    lines += [f"inner {net} {value * 1e15:.4f}" for net, value in sorted(found.inner.items())]
    Path(path).write_text("\n".join(lines) + "\n")


def read_record(path=RECORD):
    """The Wiring that write_record wrote, refusing any other line."""
    path = Path(path)
    try:
        lines = path.read_text().splitlines()
    except OSError as error:
        raise TrimError(f"{path}: {error.strerror or error}") from None
    if not lines or lines[0] != RECORD_HEADER:
        raise TrimError(f"{path} does not begin with {RECORD_HEADER!r}")
    found = Wiring()
    for number, line in enumerate(lines[1:], 2):
        words = line.split()
        try:
            value = float(words[-1]) * 1e-15
        except (ValueError, IndexError):
            value = math.nan
        if not math.isfinite(value) or value < 0:
            raise TrimError(f"{path}:{number}: {line!r} does not end in a capacitance in fF")
        if words[0] == "ground" and len(words) == 3 and words[1] in NODES:
            found.ground[words[1]] = value
        elif words[0] == "coupling" and len(words) == 4 and words[1] in NODES and words[2] in NODES:
            found.coupling[(words[1], words[2])] = value
        elif words[0] == "inner" and len(words) == 3 and words[1] in INNER:
            found.inner[words[1]] = value
        else:
            raise TrimError(f"{path}:{number}: {line!r} is not a ground, coupling or inner line of the tank")
    missing = [net for net in NODES + INNER if net not in found.ground and net not in found.inner]
    if missing:
        raise TrimError(f"{path}: no wiring on {', '.join(missing)}")
    return found


def table(record):
    """Lines of the record for the sizing document: wiring per net (fF) and edge moves (%) of each round."""
    lines = [f"planned f_high at ss {record['top'] / 1e9:.4f} GHz, f_low at ff {record['bottom'] / 1e9:.4f} GHz"]
    for number, found in enumerate(record["rounds"], start=1):
        measured = found["wiring"]
        nets = " ".join(f"{net}={measured.ground.get(net, 0.0) * 1e15:.2f}" for net in NODES)
        couplings = " ".join(f"{first}-{second}={value * 1e15:.2f}" for (first, second), value in sorted(measured.coupling.items()))
        banks = " ".join(f"{instance}={sum(measured.inner.get(f'{instance}_x{bit}', 0.0) for bit in range(sizing.BITS)) * 1e15:.2f}"
                         for instance in BANKS)
        design = found["design"]
        lines += [
            f"round {number} wiring to ground (fF): {nets}",
            f"round {number} coupling (fF): {couplings or 'none'}",
            f"round {number} inner nodes, each bank's sum (fF): {banks}",
            f"round {number} moves f_high {found['moves']['f_high']:+.3f}%, f_low {found['moves']['f_low']:+.3f}%",
            f"round {number} padding {design.primary_padding} and {design.secondary_padding} fF, units {design.primary_unit} and {design.secondary_unit} fF (primary, secondary)",
        ]
    return lines
