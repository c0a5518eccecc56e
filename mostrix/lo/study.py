"""The sizing study: the transformer, the band plan, and the pair, tail and bias, judged by ngspice.

Each step takes the kit and the design and writes its runs under a work folder of its own, so
that several can run at once. python -m mostrix.lo.study runs the study and prints its tables.
"""

import math
from dataclasses import replace
from pathlib import Path

import klayout.db as db
import numpy

from mostrix.cells import bank, mim_cap, transformer
from mostrix.layout import LayoutError
from mostrix.lo import buffer, devices, sizes, sizing, spice
from mostrix.lo.tank import HARMONIC, Tank, TankError, size
from mostrix.measure import MeasureError, measure_table
from mostrix.models import transformer as transformer_model

ROOT = spice.ROOT
BENCHES = ROOT / "build/benches"
BUFFER_CELL = "transformer_buf"

# The buffer pair's capacitance is taken with its common source at 0.4 V. The committed sizes
# put it at 0.20 to 0.35 V, which adds about 3.5 fF to each drain's load at tt; the band's
# calibration on transients takes that in.
BUFFER_SOURCE = 0.4
KICK = 100e-6
CODES = 2 ** sizing.BITS

# band edges with the schematic's margin of 2%
TOP, BOTTOM = 2.00 * 1.02e9, 1.80 * 0.98e9

# The extracted bank_unit of the primitives has 22.7 fF off against 13.9 fF on the schematic,
# per 100 fF of MIM, because the switch's drain node carries wiring. The top band edge is
# planned with that wiring, so that the layout does not take the margin.
OFF_WIRING = 0.088e-15

# a bank unit is characterised at 16 times its weight-1 size, in F and ohm per fF of MIM
REFERENCE_WEIGHT = 16


class StudyError(RuntimeError):
    pass


# the transformer

def model_of(kit, geometry, corner="nom", name="transformer_lo"):
    layout = db.Layout()
    layout.dbu = 0.001
    top, windings = transformer.draw(kit, layout, name, **geometry)
    return transformer_model.build(kit, top, windings, corner)


# devices

def buffer_bias(corner):
    """The buffer's gate bias (V), the tap of the vbuf divider."""
    return corner["vdd"] * sizing.BIAS_BOTTOM / (sizing.BIAS_TOP + sizing.BIAS_BOTTOM)


def buffer_device(kit, corner, design, folder):
    """Capacitance (F) of one buffer device with its drain on vbuf, its gate at the bias and its source at the tail."""
    return devices.nfet(kit, corner, design.buffer_w * design.buffer_fingers, design.buffer_l, design.buffer_fingers,
                        corner["vdd"], buffer_bias(corner), BUFFER_SOURCE, folder)


def mim_scale(kit, corner):
    """MIM capacitance at the corner's cap corner against its nominal value."""
    return mim_cap.capacitance(kit.mim_model(corner["cap"]), 10.0, 10.0) / mim_cap.capacitance(kit.mim_model("nom"), 10.0, 10.0)


def corner_devices(kit, corner, design, folder, vb=1.15, tail=0.3):
    """Capacitance (F) of the pair and the buffer load, and of each bank's units per fF of MIM, at one corner."""
    folder = Path(folder)
    pair = devices.pair(kit, corner, design, vb, tail, folder / "pair")
    buffer = buffer_device(kit, corner, design, folder / "buffer")
    gate = buffer["gate"] + buffer["bridge"]
    scale = mim_scale(kit, corner)
    coupling = mim_cap.capacitance(kit.mim_model(corner["cap"]), *(2 * [mim_cap.square_side(kit, design.coupling)])) * 1e-15
    units = {}
    for side, (unit, width, fingers) in bank_choices(design).items():
        reference = REFERENCE_WEIGHT * unit
        found = {}
        for state in ("on", "off"):
            finger, count = bank.switch_fingers(width, fingers, REFERENCE_WEIGHT)
            measured = devices.bank_unit(kit, corner, reference, finger, count, state == "on", folder / f"{side}_{state}")
            found[state] = measured["capacitance"] / reference + (OFF_WIRING if state == "off" else 0.0)
            found[f"{state}_ohm"] = measured["resistance"] * reference
        units[side] = found
    return {"pair": pair, "buffer": buffer, "load": coupling * gate / (coupling + gate), "units": units, "mim": scale}


def bank_choices(design):
    return {
        "secondary": (design.secondary_unit, design.secondary_switch_w, design.secondary_switch_fingers),
        "primary": (design.primary_unit, design.primary_switch_w, design.primary_switch_fingers),
    }


SIDES = {"primary": ("p1", "p2"), "secondary": ("s1", "s2")}


def fixed_branches(found):
    """Branches of the pair and the buffer load, the same at every code."""
    pair = found["pair"]
    branches = []
    for drain, gate in (("p1", "s2"), ("p2", "s1")):
        branches += [(drain, "0", pair["drain"] + found["load"], 0.0), (gate, "0", pair["gate"], 0.0), (drain, gate, pair["bridge"], 0.0)]
    return branches


def bank_branches(found, design, code):
    """Branches of both banks and the padding at a code; code 0 has every unit off."""
    branches = []
    units = {"secondary": design.secondary_unit, "primary": design.primary_unit}
    padding = {"secondary": design.secondary_padding, "primary": design.primary_padding}
    for side, nodes in SIDES.items():
        unit = found["units"][side]
        for bit in range(sizing.BITS):
            mim = units[side] * 2 ** bit
            state = "on" if code >> bit & 1 else "off"
            for node in nodes:
                branches.append((node, "0", unit[state] * mim, unit[f"{state}_ohm"] / mim))
        if padding[side] > 0:
            for node in nodes:
                branches.append((node, "0", padding[side] * found["mim"] * 1e-15, 0.0))
    return branches


def tank_branches(found, design, code):
    """Every branch of the tank at a code: the pair, the buffer load, both banks and the padding."""
    return fixed_branches(found) + bank_branches(found, design, code)


# the tank

def oscillation(tank, near):
    """Where the gate transimpedance turns through 180 degrees near NEAR: the loop phase is zero there."""
    def phase(frequency):
        value = tank.gate_transimpedance(frequency)
        return math.remainder(math.degrees(math.atan2(value.imag, value.real)) - 180.0, 360.0)

    low, high = near * 0.8, near * 1.25
    grid = numpy.linspace(low, high, 91)
    values = [phase(frequency) for frequency in grid]
    for index in range(len(grid) - 1):
        if values[index] > 0 >= values[index + 1] or values[index] < 0 <= values[index + 1]:
            if abs(values[index] - values[index + 1]) > 90:
                continue
            a, b = grid[index], grid[index + 1]
            for _ in range(50):
                middle = (a + b) / 2
                if (phase(a) > 0) == (phase(middle) > 0):
                    a = middle
                else:
                    b = middle
            return (a + b) / 2
    raise StudyError(f"the loop phase does not pass through zero between {low / 1e9:.3g} and {high / 1e9:.3g} GHz")


def evaluate(model, branches, low=0.8e9, high=8e9):
    """f (where the loop phase is zero), f2, Rp1 and Rp3 of a tank."""
    tank = Tank(model, branches)
    found = tank.resonances(low, high)
    frequency = oscillation(tank, found.f1)
    return {"f": frequency, "f1": found.f1, "f2": found.f2, "ratio": found.f2 / frequency,
            "rp1": abs(tank.drain_impedance(frequency)), "rp3": abs(tank.drain_impedance(HARMONIC * frequency)),
            "zt": abs(tank.gate_transimpedance(frequency))}


def size_for(model, branches, frequency, ratio=HARMONIC):
    """Capacitance per primary and secondary terminal that puts the loop's zero phase at FREQUENCY and f2 at RATIO times it."""
    target = frequency
    for _ in range(6):
        sized = size(model, branches, target, ratio * frequency / target)
        found = evaluate(model, branches + [(node, "0", sized.primary, 0.0) for node in SIDES["primary"]]
                         + [(node, "0", sized.secondary, 0.0) for node in SIDES["secondary"]])
        if abs(found["f"] / frequency - 1) < 1e-5:
            return sized, found
        target *= frequency / found["f"]
    raise StudyError(f"the loop's zero phase does not settle at {frequency / 1e9:.4g} GHz")


def plan_band(kit, model, design, found, top=TOP, bottom=BOTTOM, ratios=(HARMONIC, HARMONIC)):
    """Padding per terminal and weight-1 unit per side that put every unit off at TOP at ss and every unit on at BOTTOM at ff.

    The binding corners are those two, because ss has the most capacitance and ff the least.

    At each of the two edges the tank is sized for the capacitance that each side needs beyond
    the fixed devices. The padding MIM scales with the corner's MIM capacitance and the bank with
    its unit's on or off value at the corner (which holds the MIM's own corner), so each side
    gives two linear equations in the padding and the unit. The units' series resistance is left
    out of this step.
    """
    wanted = {}
    for corner, frequency, ratio in (("ss", top, ratios[0]), ("ff", bottom, ratios[1])):
        sized, _ = size_for(model, fixed_branches(found[corner]), frequency, ratio)
        wanted[corner] = {"primary": sized.primary, "secondary": sized.secondary}
    total = sum(2 ** bit for bit in range(sizing.BITS))
    plan = {}
    for side in SIDES:
        matrix = numpy.array([
            [found["ss"]["mim"] * 1e-15, total * found["ss"]["units"][side]["off"]],
            [found["ff"]["mim"] * 1e-15, total * found["ff"]["units"][side]["on"]],
        ])
        padding, unit = numpy.linalg.solve(matrix, [wanted["ss"][side], wanted["ff"][side]])
        plan[side] = {"padding": float(padding), "unit": float(unit)}
    return plan, wanted


def ratio_table(model_by_corner, design, found, corners=("tt", "ss", "ff"), branches=None):
    """{(corner, code): evaluate(...)} over every code of the bank; BRANCHES as trim_band takes them."""
    branches = tank_branches if branches is None else branches
    table = {}
    for corner in corners:
        for code in range(CODES):
            table[(corner, code)] = evaluate(model_by_corner[corner], branches(found[corner], design, code))
    return table


# transients on the schematic

def bench_deck(kit, corner, bench, sizes_path, models, code=None, benches=BENCHES):
    """The netlisted bench at a corner, on a sizes file and transformer models (a path or several) of the study's own."""
    text = (Path(benches) / f"{bench}.spice").read_text()
    if "mostrix/lo/sizes.spice" not in text:
        raise StudyError(f"{Path(benches) / bench}.spice does not include mostrix/lo/sizes.spice")
    lines = text.splitlines()
    body = "\n".join(lines[1:]).replace("mostrix/lo/sizes.spice", str(sizes_path))
    if code is not None:
        if code not in ("low", "high"):
            raise StudyError(f"code {code!r} is not low or high")
        body = body.replace("foreach code low high", f"foreach code {code}")
        if code == "high":
            for bit in range(sizing.BITS):
                body = body.replace(f"Vband{bit} band{bit} 0 {{vdd}}", f"Vband{bit} band{bit} 0 0")
    models = [models] if isinstance(models, (str, Path)) else list(models)
    return "\n".join([lines[0], spice.header(kit, corner), *(f".include {path}" for path in models), body]) + "\n"


def prepare(kit, design, geometry, folder):
    """Writes the study's sizes file and both transformer models into FOLDER; returns the sizes file's
    absolute path and those of the oscillator's and the buffer's models."""
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    sizes_path = folder / "sizes.spice"
    sizes_path.write_text(sizes.render({**sizing.design_values(design), **sizing.device_sizes(kit, design)}))
    model_path = transformer_model.write(model_of(kit, geometry), folder)
    buffer_path = transformer_model.write(model_of(kit, design.buffer_geometry(), name=BUFFER_CELL), folder)
    return sizes_path, (model_path, buffer_path)


def transient(kit, corner_name, design, geometry, folder, code=None, prepared=None, benches=BENCHES):
    """Figures of the tran bench at one corner (one code, or both), or the reasons they are refused."""
    folder = Path(folder)
    sizes_path, models = prepared or prepare(kit, design, geometry, folder)
    corner = spice.corners()[corner_name]
    spice.run(bench_deck(kit, corner, "tran", sizes_path, models, code, benches), folder)
    results = {}
    for each in (("low", "high") if code is None else (code,)):
        try:
            results[each] = measure_table("tran", each, folder / f"tran_{each}.txt", KICK)
        except MeasureError as error:
            results[each] = ({}, [str(error)])
    return results


OPERATING_POINT = ("core", "tail", "vb", "replica", "dc_power", "replica_current", "buffer_gate", "buffer_tail", "tail_current", "tail_vdsat")


def operating_point(kit, corner_name, design, geometry, folder, code="low", prepared=None):
    """DC figures of the tran bench's circuit: core current (A), tail, gate-bias and replica voltages (V),
    DC power (W), and the buffer's gate and tail voltages (V) with its tail mirror's current (A) and vdsat (V)."""
    folder = Path(folder)
    sizes_path, models = prepared or prepare(kit, design, geometry, folder)
    corner = spice.corners()[corner_name]
    deck = bench_deck(kit, corner, "tran", sizes_path, models, code)
    start, stop = deck.index(".control"), deck.index(".endc") + len(".endc")
    device = "@m.xdut.{}.msky130_fd_pr__nfet_01v8[{}]"
    deck = deck[:start] + "\n".join([
        ".control", "set num_threads=1", "op",
        "let core = -i(vcore)", "let tail = v(xdut.tail)", "let vb = v(sct)", "let replica = v(xdut.rs)",
        "let dc_power = -v(vcore) * i(vcore) - v(vbuf) * i(vbuf)",
        f"let replica_current = {device.format('xmr1', 'id')}",
        "let buffer_gate = v(xdut.bg1)", "let buffer_tail = v(xdut.btail)",
        f"let tail_current = {device.format('xmt2', 'id')}", f"let tail_vdsat = {device.format('xmt2', 'vdsat')}",
        f"print {' '.join(OPERATING_POINT)}", ".endc"]) + deck[stop:]
    values = spice.run(deck, folder)
    missing = [name for name in OPERATING_POINT if name not in values]
    if missing:
        raise StudyError(f"the operating point in {folder} printed no {', '.join(missing)}")
    return {name: values[name] for name in OPERATING_POINT}


def tail_headroom(values):
    """Volts by which the buffer's tail mirror output sits above its vdsat; negative in triode."""
    for name in ("buffer_tail", "tail_vdsat"):
        if name not in values or not math.isfinite(values[name]):
            raise StudyError(f"the operating point gives no {name}")
    return values["buffer_tail"] - values["tail_vdsat"]


def trim_band(models, found, design, top=TOP, bottom=BOTTOM, steps=12, branches=tank_branches):
    """Padding and units that meet the band edges at the binding corners and hold f2 at 3 f at both edge codes at tt.

    plan_band leaves out the units' series resistance and holds the ratio at the binding
    corners, which leaves the typical corner a percent or two off 3 across the band. This
    step solves the four conditions on the whole tank by Newton steps. BRANCHES gives the
    tank's branches from a corner's devices, a trial design and a code. The trim on the
    extracted layout passes its own, with the wiring in (mostrix.lo.trim).
    """
    names = ("primary_padding", "primary_unit", "secondary_padding", "secondary_unit")

    def residual(values):
        trial = replace(design, **dict(zip(names, values)))
        found_at = {}
        for corner, code in (("ss", 0), ("ff", CODES - 1), ("tt", 0), ("tt", CODES - 1)):
            found_at[(corner, code)] = evaluate(models[corner], branches(found[corner], trial, code))
        return numpy.array([
            math.log(found_at[("ss", 0)]["f"] / top), math.log(found_at[("ff", CODES - 1)]["f"] / bottom),
            math.log(found_at[("tt", 0)]["ratio"] / HARMONIC), math.log(found_at[("tt", CODES - 1)]["ratio"] / HARMONIC),
        ])

    values = numpy.array([getattr(design, name) for name in names], dtype=float)
    error = residual(values)
    for _ in range(steps):
        if numpy.abs(error).max() < 1e-4:
            break
        jacobian = numpy.zeros((4, 4))
        for column in range(4):
            moved = values.copy()
            moved[column] *= 1.01
            jacobian[:, column] = (residual(moved) - error) / (0.01 * values[column])
        values = values + numpy.linalg.solve(jacobian, -error)
        if (values <= 0).any():
            needs = " and ".join(f"a {name.replace('_', ' ')} of {value:.1f} fF" for name, value in zip(names, values) if value <= 0)
            raise StudyError(f"the band needs {needs}, and every padding and unit must be positive")
        error = residual(values)
    else:
        raise StudyError(f"the band does not settle: the edges and ratios are still off by {numpy.round(error, 5).tolist()}")
    return replace(design, **{name: round(float(value), 2) for name, value in zip(names, values)})


def plan_design(kit, design, geometry, folder, rounds=2, top=TOP, bottom=BOTTOM):
    """The design with the band plan of GEOMETRY, the devices characterised again after each round, then trimmed."""
    corners = spice.corners()
    models = {name: model_of(kit, geometry, corner["res"]) for name, corner in corners.items()}
    for number in range(rounds):
        found = {name: corner_devices(kit, corner, design, Path(folder) / f"devices{number}_{name}") for name, corner in corners.items()}
        plan, _ = plan_band(kit, models["tt"], design, found, top, bottom)
        for side in plan:
            if plan[side]["padding"] < 0:
                raise StudyError(f"the {side} needs {-plan[side]['padding']:.0f} fF less than its fixed capacitance to reach {top / 1e9:.4g} GHz at ss")
        design = replace(design, primary_padding=round(plan["primary"]["padding"], 1), secondary_padding=round(plan["secondary"]["padding"], 1),
                         primary_unit=round(plan["primary"]["unit"], 2), secondary_unit=round(plan["secondary"]["unit"], 2))
    for number in range(2):
        found = {name: corner_devices(kit, corner, design, Path(folder) / f"devices_trim{number}_{name}") for name, corner in corners.items()}
        design = trim_band(models, found, design, top, bottom)
    found = {name: corner_devices(kit, corner, design, Path(folder) / f"devices_{name}") for name, corner in corners.items()}
    return design, models, found


def loop(kit, corner_name, design, geometry, folder, prepared=None):
    """Figures of the loop bench at one corner for both codes, or the reasons they are refused."""
    folder = Path(folder)
    sizes_path, models = prepared or prepare(kit, design, geometry, folder)
    corner = spice.corners()[corner_name]
    spice.run(bench_deck(kit, corner, "loop", sizes_path, models), folder)
    results = {}
    for code in ("low", "high"):
        try:
            results[code] = measure_table("loop", code, folder / f"loop_{code}.txt")
        except MeasureError as error:
            results[code] = ({}, [str(error)])
    return results


# the study

def geometry(outer, secondary, primary, spacing=2.0):
    """A transformer of OUTER um, with SECONDARY and PRIMARY as (turns, width), at its least gap and lead."""
    (secondary_turns, secondary_width), (primary_turns, primary_width) = secondary, primary
    return {
        "outer": float(outer), "gap": max(6.0, 1.6 + primary_width / 2), "leads": sizing.LEADS,
        "lead": max(1.6 + 2 * primary_width + 2.0, 1.6 + secondary_width + 2.0),
        "primary": {"turns": primary_turns, "width": float(primary_width), "spacing": spacing},
        "secondary": {"turns": secondary_turns, "width": float(secondary_width), "spacing": spacing},
    }


# drawable geometries compared by the study, from the first transformer's 280 um up to the
# generator's largest outer size
CANDIDATES = {
    "A": geometry(280, (4, 8), (2, 8)),
    "B": geometry(350, (4, 10), (2, 12)),
    "C": geometry(350, (3, 10), (2, 12)),
    "D": geometry(350, (3, 8), (2, 16)),
    "E": geometry(300, (4, 8), (2, 12)),
    "F": geometry(400, (4, 10), (2, 12)),
    "G": geometry(400, (4, 12), (2, 14)),
    "H": geometry(350, (4, 12), (2, 16)),
    "I": geometry(400, (3, 12), (2, 16)),
}


def margins(figures):
    """Relative margin of each row that a tran run at ss with every unit on is held to, and the least."""
    found = {}
    if "h3h1_pct" in figures:
        found["h3h1"] = figures["h3h1_pct"] / 25 - 1
    if "startup_ns" in figures:
        found["startup"] = 1 - figures["startup_ns"] / 50
    return found, (min(found.values()) if len(found) == 2 else -math.inf)


def _compare_one(arguments):
    kit, base, name, work = arguments
    shape = CANDIDATES[name]
    row = {"name": name, "geometry": shape}
    model = model_of(kit, shape)
    row["model"] = {"lp_nh": model.partial("primary") * 1e9, "ls_nh": model.partial("secondary") * 1e9, "km": model.km(1.9e9),
                    "qp": 2 * math.pi * 1.9e9 * model.winding("primary", 1.9e9)[1] / model.winding("primary", 1.9e9)[0],
                    "qs": 2 * math.pi * 1.9e9 * model.winding("secondary", 1.9e9)[1] / model.winding("secondary", 1.9e9)[0]}
    try:
        design, _, _ = plan_design(kit, base, shape, Path(work) / name / "plan")
    except (StudyError, TankError) as error:
        row["refused"] = str(error)
        return row
    row["design"] = design
    prepared = prepare(kit, design, shape, Path(work) / name / "files")
    row["loop"] = {corner: loop(kit, corner, design, shape, Path(work) / name / f"loop_{corner}", prepared) for corner in ("ss", "ff")}
    row["tran"] = {}
    for corner, code in (("ss", "low"), ("ff", "low"), ("ff", "high")):
        row["tran"][(corner, code)] = transient(kit, corner, design, shape, Path(work) / name / f"tran_{corner}_{code}", code, prepared)[code]
    row["margins"] = margins(row["tran"][("ss", "low")][0])
    return row


def compare(kit, base, work, names=None, jobs=4):
    """Every candidate's model, band plan, loop gain and transients with the base core."""
    from concurrent.futures import ProcessPoolExecutor

    names = names or list(CANDIDATES)
    with ProcessPoolExecutor(jobs) as pool:
        return list(pool.map(_compare_one, [(kit, base, name, work) for name in names]))


def choose(rows, budget_mw):
    """The candidate with the largest least margin at ss with every unit on, among those under the core budget at ff."""
    best = None
    for row in rows:
        if "refused" in row:
            continue
        power = max(row["tran"][("ff", code)][0].get("power_mw", math.inf) for code in ("low", "high"))
        if power > budget_mw:
            continue
        if best is None or row["margins"][1] > best["margins"][1]:
            best = row
    if best is None:
        raise StudyError(f"no candidate meets the rows at ss with the core under {budget_mw} mW at ff")
    return best


def halved_tail(kit, length):
    """The tail segment length whose resistance is half that of LENGTH."""
    from mostrix.cells import poly_resistor

    wanted = poly_resistor.resistance(kit, sizing.TAIL_WIDTH, length, 1) / 2
    low, high = kit.poly_res["l_min"], length
    if poly_resistor.resistance(kit, sizing.TAIL_WIDTH, low, 1) > wanted:
        raise StudyError(f"a tail segment of {length} um can't be halved: {wanted:.1f} ohm is under the shortest segment's")
    for _ in range(60):
        middle = (low + high) / 2
        if poly_resistor.resistance(kit, sizing.TAIL_WIDTH, middle, 1) > wanted:
            high = middle
        else:
            low = middle
    return round((low + high) / 2, 2)


def _run_job(arguments):
    kit, design, shape, folder, key, corner, code, kinds, model_path, sizes_path, benches = arguments
    folder = Path(folder)
    prepared = prepare(kit, design, shape, folder)
    prepared = (sizes_path or prepared[0], (model_path or prepared[1][0], prepared[1][1]))
    found = {}
    if "tran" in kinds:
        found["tran"] = transient(kit, corner, design, shape, folder, code, prepared, benches or BENCHES)[code]
    if "op" in kinds:
        found["op"] = operating_point(kit, corner, design, shape, folder / "op", code, prepared)
    return key, found


def run_side_by_side(jobs, specs):
    """{key: {"tran": (figures, reasons), "op": values}} for specs of (kit, design, shape, folder, key,
    corner, code, kinds, model_path, sizes_path, benches); None keeps the study's own files."""
    from concurrent.futures import ProcessPoolExecutor

    with ProcessPoolExecutor(jobs) as pool:
        return dict(pool.map(_run_job, specs))


def transients(kit, design, shape, work, cases, jobs=6):
    """{(corner, code): (figures, reasons)} of the tran bench for each case, run side by side."""
    specs = [(kit, design, shape, Path(work) / f"{corner}_{code}", (corner, code), corner, code, ("tran",), None, None, None) for corner, code in cases]
    return {key: found["tran"] for key, found in run_side_by_side(jobs, specs).items()}


def calibrate(kit, design, shape, work, rounds=2, jobs=6):
    """Moves the planned band edges by what the transients show at the two binding corners.

    The tank is linear, and the pair's capacitance in oscillation is not what it is at the
    operating point, so the transient's frequency differs from the planned one by a few
    percent. Each round runs the tran bench at ss with every unit off and at ff with every
    unit on, and plans the band again for edges moved by the ratio of planned to found.
    """
    targets = (TOP, BOTTOM)
    history = []
    top, bottom = targets
    for number in range(rounds + 1):
        design, _, _ = plan_design(kit, design, shape, Path(work) / f"plan{number}", top=top, bottom=bottom)
        runs = transients(kit, design, shape, Path(work) / f"round{number}", [("ss", "high"), ("ff", "low")], jobs)
        high = runs[("ss", "high")][0].get("f_high_ghz")
        low = runs[("ff", "low")][0].get("f_low_ghz")
        history.append({"top": top, "bottom": bottom, "f_high_ss": high, "f_low_ff": low, "design": design})
        if high is None or low is None:
            raise StudyError(f"round {number} gives no frequency: {runs}")
        if number == rounds:
            break
        top *= targets[0] / (high * 1e9)
        bottom *= targets[1] / (low * 1e9)
    return design, history


# the core's power at ff, in oscillation, that leaves the buffer 2.4 mW of the 10.8 mW budget
CORE_BUDGET = 8.4
TAILS = (4.0, 4.5, 5.0, 5.5)
BASE = sizing.Design(pair_w=5.0, pair_l=0.15, pair_fingers=32, replica_w=5.0, replica_fingers=2, replica_ratio=8,
                     tail_length=4.5, secondary_switch_w=8.0, primary_switch_w=8.0)


def tail_sweep(kit, design, work, tails=TAILS, jobs=7):
    """Transients and operating points at ss and ff, both codes, for each tail length."""
    specs = [(kit, replace(design, tail_length=tail), design.geometry(), Path(work) / f"{tail}_{corner}_{code}", (tail, corner, code),
              corner, code, ("tran", "op"), None, None, None)
             for tail in tails for corner in ("ss", "ff") for code in ("low", "high")]
    return {key: (found["tran"], found["op"]) for key, found in run_side_by_side(jobs, specs).items()}


def pick_tail(sweep, budget=CORE_BUDGET, least_tail_voltage=0.3):
    """The shortest tail (the most current) that keeps the core under BUDGET at ff and 0.3 V across the tail at DC."""
    tails = sorted({key[0] for key in sweep})
    for tail in tails:
        powers = [sweep[(tail, "ff", code)][0][0].get("power_mw", math.inf) for code in ("low", "high")]
        voltages = [sweep[(tail, corner, code)][1]["tail"] for corner in ("ss", "ff") for code in ("low", "high")]
        starts = all(sweep[(tail, corner, code)][0][0] for corner in ("ss", "ff") for code in ("low", "high"))
        if starts and max(powers) <= budget and min(voltages) >= least_tail_voltage:
            return tail
    raise StudyError(f"no tail of {tails} keeps the core under {budget} mW at ff with {least_tail_voltage} V across it")


def run(kit, work, jobs=7):
    """The whole study; returns its tables and the design it writes."""
    work = Path(work)
    rows = compare(kit, BASE, work / "candidates", jobs=min(jobs, 5))
    chosen = choose(rows, CORE_BUDGET * 1.1)
    design = chosen["design"].with_geometry(chosen["geometry"])
    sweep = tail_sweep(kit, design, work / "tails", jobs=jobs)
    design = replace(design, tail_length=pick_tail(sweep))
    design, history = calibrate(kit, design, design.geometry(), work / "band", jobs=jobs)
    buffered = size_buffer(kit, design, work / "buffer", jobs=jobs)
    return {"rows": rows, "chosen": chosen["name"], "sweep": sweep, "history": history, "buffer": buffered, "design": buffered["design"]}


def main(argv=None):
    import argparse
    import pickle
    import sys

    from mostrix.kits import get_kit

    parser = argparse.ArgumentParser(prog="python -m mostrix.lo.study", description="Runs the sizing study and writes mostrix/lo/sizes.spice.")
    parser.add_argument("--work", default=str(ROOT / "build/study"))
    parser.add_argument("--jobs", type=int, default=7)
    parser.add_argument("--report", action="store_true", help="run the figures of the committed design instead of the study")
    parser.add_argument("--buffer", action="store_true", help="size the buffer on the committed core and write the sizes again")
    parser.add_argument("--band", action="store_true", help="plan and calibrate the band of the committed design again, tune the buffer again and write the sizes")
    parser.add_argument("--trim", action="store_true", help="trim the band on the extracted lo_core, redraw and extract it once, and write the sizes")
    parser.add_argument("--signoff", default="signoff", help="the signoff command that extracts the redrawn lo_core")
    parser.add_argument("--edges", nargs=2, type=float, metavar=("HIGH", "LOW"),
                        help="with --trim, the tank solver's f_high at ss and f_low at ff to hold (GHz), as make study-calibrate prints them")
    args = parser.parse_args(argv)
    kit = get_kit("sky130")
    args.work = str(Path(args.work).resolve())
    if args.report:
        found = report(kit, Path(args.work) / "report", args.jobs)
        with open(Path(args.work) / "report.pickle", "wb") as handle:
            pickle.dump(found, handle)
        for key in sorted(found["runs"], key=str):
            value = found["runs"][key]
            figures = value if key[0] == "op" else value[0]
            print(" ".join(str(part) for part in key), " ".join(f"{name}={float(number):.4g}" for name, number in figures.items()), *(value[1][:1] if key[0] != "op" else []))
        print(f"km {found['km']:.4f}, halved tail segment {found['halved']} um")
        for key in EDGE_CASES:
            selectivity, transimpedance = found["load"][key]
            print(f"load {key[0]} {key[1]} selectivity={selectivity:.2f} dB z21_h3={transimpedance:.1f} ohm pair_alone={found['compression'][key]:.2f} dB")
        return 0
    if args.buffer:
        found = size_buffer(kit, sizing.design_from(sizes.read()), Path(args.work) / "buffer", args.jobs)
        print(f"buffer transformer {found['chosen']}, fingers, coupling and tail ratio {found['choice']}")
        keep(kit, found, Path(args.work) / "buffer.pickle")
        return 0
    if args.trim:
        from mostrix.lo import trim

        try:
            edges = (args.edges[0] * 1e9, args.edges[1] * 1e9) if args.edges else (None, None)
            design, record = trim.run(kit, Path(args.work) / "trim", args.signoff, top=edges[0], bottom=edges[1])
        except trim.TrimError as error:
            print(f"study: {error}", file=sys.stderr)
            return 1
        for line in trim.table(record):
            print(line)
        Path(args.work).mkdir(parents=True, exist_ok=True)
        with open(Path(args.work) / "trim.pickle", "wb") as handle:
            pickle.dump({"design": design, **record}, handle)
        print(f"sizes: {sizes.PATH}")
        return 0
    if args.band:
        found = band_again(kit, sizing.design_from(sizes.read()), Path(args.work) / "band_again", args.jobs)
        for row in found["history"]:
            print(f"top {row['top'] / 1e9:.4f} bottom {row['bottom'] / 1e9:.4f}: f_high at ss {row['f_high_ss']}, f_low at ff {row['f_low_ff']}")
        keep(kit, found, Path(args.work) / "band_again.pickle")
        return 0
    found = run(kit, args.work, args.jobs)
    print(f"chosen {found['chosen']}: {found['design'].geometry()}")
    keep(kit, found, Path(args.work) / "results.pickle")
    return 0


def keep(kit, found, path):
    """Pickles a study's results at PATH and writes the sizes file of its design."""
    import pickle

    path.parent.mkdir(parents=True, exist_ok=True)
    with open(path, "wb") as handle:
        pickle.dump(found, handle)
    print(f"sizes: {sizing.write(kit, found['design'])}")



# the buffer

# drawable buffer transformers, the pair driving the inner winding and the outputs on the outer
BUFFER_CANDIDATES = {
    "J": geometry(220, (2, 10), (3, 8)),
    "K": geometry(250, (3, 8), (3, 8)),
    "L": geometry(250, (2, 10), (4, 6)),
    "M": geometry(250, (3, 8), (4, 6)),
    "N": geometry(220, (2, 8), (4, 6)),
    "O": {**geometry(250, (3, 10), (3, 8)), "gap": 12.0},
    "P": {**geometry(230, (3, 8), (3, 6)), "gap": 10.0},
    "Q": {**geometry(250, (3, 8), (4, 6)), "gap": 10.0},
}

# the least selectivity of the load: the 20 dB goal of hrr plus 3 dB for the pair's compression
SELECTIVITY_FLOOR = 23.0

# hrr with the schematic's margin, and the buffer's share of the power at ff
HRR_AIM = 15.0
POWER_AIM = 10.8


def buffer_corners(kit, design, geometry, folder):
    """{corner: buffer.Corner} of a buffer transformer with the design's pair."""
    found = {}
    for name, corner in spice.corners().items():
        pair = buffer_device(kit, corner, design, Path(folder) / f"pair_{name}")
        scale = mim_scale(kit, corner)
        found[name] = buffer.Corner(model_of(kit, geometry, corner["res"], BUFFER_CELL), pair["drain"] + pair["bridge"], scale)
    return found


def buffer_edges(runs):
    """The fundamentals that the buffer must handle, one for each (corner, code) of tran runs."""
    edges = []
    for (corner, code), (figures, reasons) in sorted(runs.items()):
        name = f"f_{code}_ghz"
        if name not in figures:
            raise StudyError(f"the tran run at {corner} with the {code} code gives no frequency: {reasons}")
        edges.append(buffer.Edge(corner, code, figures[name] * 1e9))
    return edges


def _compare_buffer(arguments):
    kit, design, name, edges, work = arguments
    shape = BUFFER_CANDIDATES[name]
    row = {"name": name, "geometry": shape}
    try:
        corners = buffer_corners(kit, design, shape, Path(work) / name)
        primary, secondary = buffer.tune(corners, edges)
    except (StudyError, TankError, buffer.BufferError, LayoutError) as error:
        row["refused"] = str(error)
        return row
    model = corners["tt"].model
    row["model"] = {"lp_nh": model.partial("primary") * 1e9, "ls_nh": model.partial("secondary") * 1e9, "km": model.partial_km()}
    row["tune"] = (primary, secondary)
    row["figures"] = buffer.figures(corners, edges, primary, secondary)
    row["least"] = buffer.least(row["figures"])
    return row


def compare_buffers(kit, design, edges, work, names=None, jobs=4):
    """Every buffer candidate tuned for the least selectivity over EDGES, with its figures."""
    from concurrent.futures import ProcessPoolExecutor

    names = names or list(BUFFER_CANDIDATES)
    with ProcessPoolExecutor(jobs) as pool:
        return list(pool.map(_compare_buffer, [(kit, design, name, edges, work) for name in names]))


def choose_buffer(rows, floor=SELECTIVITY_FLOOR):
    """The candidate with the largest least transimpedance at the harmonic among those that keep the floor of selectivity."""
    best = None
    for row in rows:
        if "refused" in row or row["least"][0] < floor:
            continue
        if best is None or row["least"][1] > best["least"][1]:
            best = row
    if best is None:
        raise StudyError(f"no buffer transformer keeps {floor} dB of selectivity at every band edge")
    return best


# the grid of the buffer's input and tail: coupling caps (fF), tail mirror ratios (even, as
# a mirror with one reference unit in a row needs above 19) and fingers of each buffer device
BUFFER_COUPLINGS = (100.0, 150.0, 200.0)
TAIL_RATIOS = (32, 40)
BUFFER_FINGERS = (8, 16)


def tuned(kit, design, edges, folder):
    """The design with the buffer's tuning caps chosen for its pair and transformer, and the load's figures."""
    corners = buffer_corners(kit, design, design.buffer_geometry(), folder)
    primary, secondary = buffer.tune(corners, edges)
    design = replace(design, buffer_primary_tune=round(primary * 1e15, 1), buffer_secondary_tune=round(secondary * 1e15, 1))
    return design, buffer.figures(corners, edges, design.buffer_primary_tune * 1e-15, design.buffer_secondary_tune * 1e-15)


def buffer_grid(kit, design, edges, work, couplings=BUFFER_COUPLINGS, ratios=TAIL_RATIOS, fingers=BUFFER_FINGERS, jobs=7):
    """Transients at every corner and code for each buffer device size, coupling cap and tail ratio."""
    specs, designs = [], {}
    for count in fingers:
        sized, _ = tuned(kit, replace(design, buffer_fingers=count), edges, Path(work) / f"tune_{count}")
        for coupling in couplings:
            for ratio in ratios:
                trial = replace(sized, coupling=coupling, tail_mirror_ratio=ratio)
                designs[(count, coupling, ratio)] = trial
                specs += [(kit, trial, trial.geometry(), Path(work) / f"{count}_{coupling}_{ratio}_{corner}_{code}", (count, coupling, ratio, corner, code),
                           corner, code, ("tran",), None, None, None) for corner in ("tt", "ss", "ff") for code in ("low", "high")]
    runs = {key: found["tran"] for key, found in run_side_by_side(jobs, specs).items()}
    return runs, designs


def pick_buffer(grid, hrr=HRR_AIM, power=POWER_AIM):
    """The (fingers, coupling, ratio) with the largest least out_h3 that holds hrr at every corner and code and the power at ff."""
    best = None
    for choice in sorted({key[:3] for key in grid}):
        runs = [grid[(*choice, corner, code)][0] for corner in ("tt", "ss", "ff") for code in ("low", "high")]
        if not all(run.get("hrr_db", -math.inf) >= hrr for run in runs):
            continue
        if max(grid[(*choice, "ff", code)][0].get("power_mw", math.inf) for code in ("low", "high")) > power:
            continue
        least = min(run.get("out_h3_mv", 0.0) for run in runs)
        if best is None or least > best[1]:
            best = (choice, least)
    if best is None:
        raise StudyError(f"no buffer of the grid holds hrr at {hrr} dB with the power under {power} mW at ff")
    return best


EDGE_CASES = [(corner, code) for corner in ("tt", "ss", "ff") for code in ("low", "high")]


def size_buffer(kit, design, work, jobs=7):
    """The buffer on the sized core: transformer, tuning, input and tail, then the band again with its load.

    The band edges of the core's transients set the fundamentals the load must reject. The
    buffer's input load is fixed capacitance on the primary, so the band is planned and
    calibrated again once the buffer is sized, and the tuning is solved again on the new edges.
    """
    work = Path(work)
    edges = buffer_edges(transients(kit, design, design.geometry(), work / "edges", EDGE_CASES, jobs))
    rows = compare_buffers(kit, design, edges, work / "candidates", jobs=min(jobs, len(BUFFER_CANDIDATES)))
    chosen = choose_buffer(rows)
    design = design.with_buffer_geometry(chosen["geometry"])
    grid, designs = buffer_grid(kit, design, edges, work / "grid", jobs=jobs)
    choice, _ = pick_buffer(grid)
    banded = band_again(kit, designs[choice], work, jobs)
    return {"rows": rows, "chosen": chosen["name"], "edges": edges, "grid": grid, "choice": choice, **banded}


def band_again(kit, design, work, jobs=7):
    """The band planned and calibrated again on the design's transformers and bank units, then the buffer tuned again.

    This is the last part of size_buffer, run where a primitive under the core changes and
    the choices of the study stand.
    """
    work = Path(work)
    design, history = calibrate(kit, design, design.geometry(), work / "band", jobs=jobs)
    final = transients(kit, design, design.geometry(), work / "final", EDGE_CASES, jobs)
    design, figures = tuned(kit, design, buffer_edges(final), work / "retune")
    return {"history": history, "final": final, "load": figures, "design": design}


def tran_harmonics(path, name, kick=KICK):
    """Complex amplitudes (V) of the fundamental and the third harmonic of column NAME of a tran table, and the frequency."""
    from mostrix import measure

    columns = measure.read_table(path, "time", ("vd", "vg", name))
    run = measure.Transient(Path(path), columns, kick)
    return (measure.harmonic(columns["time"], columns[name], run.start, run.stop, 1),
            measure.harmonic(columns["time"], columns[name], run.start, run.stop, HARMONIC), run.frequency())


def pair_alone(kit, corner_name, design, first, third, frequency, folder, periods=12):
    """What the buffer pair alone does to H3/H1 (dB): the third over the first harmonic of its differential
    drain current against that of a differential gate drive with complex amplitudes FIRST and THIRD at
    FREQUENCY. It is zero for a linear pair, and positive where the pair limits the fundamental more
    than the harmonic.

    The drains are held at vbuf, the tail is the design's mirror fed by its reference current,
    and the gates sit at the divider's bias. The last four periods are measured.
    """
    from mostrix import measure

    if not (abs(first) > 0 and abs(third) > 0 and math.isfinite(frequency) and frequency > 0):
        raise StudyError(f"no pair drive from {first!r} and {third!r} V at {frequency!r} Hz")
    corner = spice.corners()[corner_name]
    values = sizing.device_sizes(kit, design)
    reference = design.tail_current() / design.tail_mirror_ratio
    bias = buffer_bias(corner)

    def source(name, plus, minus, amplitude, order):
        phase = math.degrees(numpy.angle(amplitude)) + 90
        return f"{name} {plus} {minus} dc 0 sin(0 {abs(amplitude) / 2:.9g} {order * frequency:.9g} 0 0 {phase:.6g})"

    stop = periods / frequency
    step = 1 / (frequency * 200)
    deck = "\n".join([
        "* buffer pair alone", spice.header(kit, corner),
        "Vbuf vbuf 0 {vdd}", f"Iref vbuf bref {reference:.9g}",
        f"XMT1 bref bref 0 0 sky130_fd_pr__nfet_01v8 L={values['mt_l']} W={values['mt_in_w']} nf={values['mt_in_nf']} {devices.JUNCTIONS}",
        f"XMT2 btail bref 0 0 sky130_fd_pr__nfet_01v8 L={values['mt_l']} W={values['mt_out_w']} nf={values['mt_out_nf']} {devices.JUNCTIONS}",
        f"XMB1 d1 g1 btail 0 sky130_fd_pr__nfet_01v8 L={values['buf_l']} W={values['buf_w']} nf={values['buf_nf']} {devices.JUNCTIONS}",
        f"XMB2 d2 g2 btail 0 sky130_fd_pr__nfet_01v8 L={values['buf_l']} W={values['buf_w']} nf={values['buf_nf']} {devices.JUNCTIONS}",
        "Vd1 d1 0 {vdd}", "Vd2 d2 0 {vdd}", f"Vbias gm 0 {bias:.9g}",
        source("Vf1", "g1a", "gm", first, 1), source("Vh1", "g1", "g1a", third, HARMONIC),
        source("Vf2", "g2a", "gm", -first, 1), source("Vh2", "g2", "g2a", -third, HARMONIC),
        ".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames",
        f"tran {step:.6g} {stop:.6g} 0 {step:.6g}", "linearize",
        "let drive = v(g1) - v(g2)", "let current = i(vd2) - i(vd1)",
        "wrdata pair.txt drive current", ".endc", ".end",
    ]) + "\n"
    spice.run(deck, folder)
    columns = measure.read_table(Path(folder) / "pair.txt", "time", ("drive", "current"))
    start = stop - 4 / frequency
    ratios = []
    for name in ("drive", "current"):
        one = measure.harmonic(columns["time"], columns[name], start, stop, 1, periods=4)
        three = measure.harmonic(columns["time"], columns[name], start, stop, HARMONIC, periods=4)
        ratios.append(abs(three) / abs(one))
    return 20 * math.log10(ratios[1] / ratios[0])


# figures of the chosen design

def scaled_coupling(model_path, factor, out):
    """A copy of a written transformer model with every primary-to-secondary coupling times FACTOR."""
    lines = []
    count = 0
    for line in Path(model_path).read_text().splitlines():
        words = line.split()
        if words and words[0].startswith("K") and len(words) == 4 and {words[1][:2], words[2][:2]} == {"Lp", "Ls"}:
            value = float(words[3]) * factor
            if not abs(value) < 1:
                raise StudyError(f"{words[0]} of {model_path} would be {value:.4f}")
            words[3] = f"{value:.6g}"
            line = " ".join(words)
            count += 1
        lines.append(line)
    if count != 4:
        raise StudyError(f"{model_path} has {count} couplings between primary and secondary halves, not 4")
    Path(out).write_text("\n".join(lines) + "\n")
    return Path(out)


def cases(kit, design, work, specs, jobs=7):
    """{key: figures} for specs of (key, corner, code, model_path, sizes_path, "tran" or "op", benches), None for the study's own."""
    runs = [(kit, design, design.geometry(), Path(work) / "_".join(str(part) for part in key), key, corner, code, (bench,), model_path, sizes_path, benches)
            for key, corner, code, model_path, sizes_path, bench, benches in specs]
    kinds = {spec[0]: spec[5] for spec in specs}
    return {key: found[kinds[key]] for key, found in run_side_by_side(jobs, runs).items()}


def patched_sizes(patch, folder):
    """A copy of the committed sizes file with PATCH applied, as signoff plants a fault."""
    import shutil
    import subprocess

    folder = Path(folder)
    if folder.exists():
        shutil.rmtree(folder)
    (folder / "mostrix/lo").mkdir(parents=True)
    shutil.copy(sizes.PATH, folder / "mostrix/lo/sizes.spice")
    result = subprocess.run(["patch", "-p1", "-s", "-i", str(ROOT / patch)], cwd=folder, capture_output=True, text=True)
    if result.returncode != 0:
        raise StudyError(f"{patch} does not apply: {result.stdout}{result.stderr}")
    return folder / "mostrix/lo/sizes.spice"


# the buffer's primary tuning cap times these, to find the least detuning that fails hrr
DETUNINGS = (0.3, 0.45, 0.6, 0.8, 1.25, 1.5, 1.75, 2.0, 2.5, 3.0)


def report(kit, work, jobs=5):
    """Runs behind the study's tables: operating points, km moved by 0.03, the three faults at every corner,
    the buffer's primary tuning cap detuned, and the buffer's compression at every corner and code."""
    work = Path(work)
    work.mkdir(parents=True, exist_ok=True)
    design = sizing.design_from(sizes.read())
    model = model_of(kit, design.geometry())
    km = model.partial_km()
    nominal = transformer_model.write(model, work / "nominal")
    specs = [(("op", corner, code), corner, code, None, None, "op", None) for corner in ("tt", "ss", "ff") for code in ("low", "high")]
    specs += [(("tran", corner, code), corner, code, None, None, "tran", None) for corner, code in EDGE_CASES]
    for delta in (-0.03, 0.03):
        path = scaled_coupling(nominal, (km + delta) / km, work / f"km{delta:+.2f}.spice")
        specs += [(("km", delta, corner, code), corner, code, str(path), None, "tran", None) for corner in ("ss", "ff") for code in ("low", "high")]
    values = sizes.read()
    values["tail_l"] = halved = halved_tail(kit, design.tail_length)
    halved_path = work / "halved.spice"
    halved_path.write_text(sizes.render(values))
    specs += [(("tail", corner, code), corner, code, None, str(halved_path), "tran", None) for corner in ("tt", "ss", "ff") for code in ("low", "high")]
    missized = patched_sizes("tests/cases/faults/bank_unit_missized.patch", work / "missized")
    specs += [(("bank", corner, "low"), corner, "low", None, str(missized), "tran", None) for corner in ("tt", "ss", "ff")]
    detuned = patched_sizes("tests/cases/faults/buffer_cap_detuned.patch", work / "detuned")
    specs += [(("detuned", corner, code), corner, code, None, str(detuned), "tran", None) for corner, code in EDGE_CASES]
    for factor in DETUNINGS:
        values = sizes.read()
        values["tune_p_side"] = mim_cap.square_side(kit, design.buffer_primary_tune * factor)
        path = work / f"detune{factor}.spice"
        path.write_text(sizes.render(values))
        specs += [(("detune", factor, corner, code), corner, code, None, str(path), "tran", None) for corner, code in EDGE_CASES]
    found = cases(kit, design, work, specs, jobs)

    # the load's selectivity at each transient's frequency, and the compression of the pair alone
    runs = {(corner, code): found[("tran", corner, code)] for corner, code in EDGE_CASES}
    edges = buffer_edges(runs)
    corners = buffer_corners(kit, design, design.buffer_geometry(), work / "load")
    load = buffer.figures(corners, edges, design.buffer_primary_tune * 1e-15, design.buffer_secondary_tune * 1e-15)
    compression = {}
    for corner, code in EDGE_CASES:
        table = work / f"tran_{corner}_{code}" / f"tran_{code}.txt"
        first, third, frequency = tran_harmonics(table, "vin")
        compression[(corner, code)] = pair_alone(kit, corner, design, first, third, frequency, work / f"pair_{corner}_{code}")
    return {"km": km, "halved": halved, "runs": found, "load": load, "compression": compression}


if __name__ == "__main__":
    import sys

    sys.exit(main())
