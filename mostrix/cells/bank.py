"""Switched-capacitor bank unit and binary bank array for the oscillator's tank.

A unit is a MIM capacitor from the tank node t to an inner node x, an nfet switch from x to
vss with the bit on its gate, and a poly resistor from x to the bias port vb. The switch
sits in a p-tap ring and the resistor in its own, both tied to vss. An array places one
unit per bit, weighted 1, 2, 4 and so on, and joins t on met5, vb on met3 and the rings.
"""

import math
import random

from mostrix import magic
from mostrix.cells import guard_ring, mim_cap, poly_resistor, rows
from mostrix.layout import Canvas, LayoutError, accepted_draws, read_cell, take_pins

# the fixed list of sizes in prim_sky130, with the ends of every range
SIGNED_OFF = {
    "bank_unit": {"capacitance": 100.0, "w": 2.5, "fingers": 12, "weight": 1},
    "bank_unit_min": {"capacitance": 9.3, "w": 1.0, "fingers": 2, "weight": 1},
    "bank_unit_max": {"capacitance": 110.0, "w": 32.0, "fingers": 4, "weight": 16},
    "bank_unit_wide": {"capacitance": 50.0, "w": 8.0, "fingers": 2, "weight": 16},
}

PORTS = ("t", "g", "vb", "vss")

SWITCH_L = 0.15
FINGER_MAX = 32.0
W_MIN = 1.0
W_MAX = FINGER_MAX
FINGERS_MAX = 64
WEIGHT_MAX = 16
BITS_MAX = 5

# For a swing of up to about 1.25 V at the tank node, the off switch's drain must sit between
# 0.83 and 1.15 V, so that the two thirds of that swing that reach it neither forward-bias its
# junction nor stress it past 1.98 V; a larger swing takes it past both bounds. vb sets it
# through about 100 kOhm of res_xhigh_po, which draws 10 uA through a switch that is on.
BIAS = {"kind": "xhigh", "width": 0.35, "length": 8.5, "segments": 2}

VIA_PAD = 0.32
GATE_BAR_GAP = 0.3
RING_CLEARANCE = 0.5
RING_WIDTH = 0.42
GAP = 1.0
CAPM_VIA_SPACE = 0.2

# A long strip fed through one via1 adds the via and most of its own met1 to the switch, so
# a finger gets one pair of met2 taps (drain and source) for every TAP_PITCH of its width.
TAP_PITCH = 4.0

# a switch's diffusion within this of a tap, under the 15 um of LU.2; tap column between split rows
LATCHUP_REACH = 14.0
TAP_WIDTH = 0.42
TAP_GAP = 0.3


def switch_fingers(w, fingers, weight):
    """Finger width and finger count of the switch of a unit of this weight.

    The weight-1 switch has fingers of w. At higher weights the finger width doubles while it
    stays within FINGER_MAX and the weight divides by two, and the rest of the weight multiplies
    the count, so the switch is always w * fingers * weight wide.
    """
    width, rest = w, weight
    while rest % 2 == 0 and 2 * width <= FINGER_MAX + 1e-9:
        width, rest = 2 * width, rest // 2
    return round(width, 6), fingers * rest


def check_unit(kit, capacitance, w, fingers, weight):
    if isinstance(weight, bool) or not isinstance(weight, int) or not 1 <= weight <= WEIGHT_MAX:
        raise LayoutError(f"bank_unit weight = {weight} must be a whole number from 1 to {WEIGHT_MAX}")
    if isinstance(fingers, bool) or not isinstance(fingers, int) or fingers < 2 or fingers % 2:
        raise LayoutError(f"bank_unit fingers = {fingers} must be even and at least 2, so both ends of the switch are sources")
    grid = kit.mos_grid
    if abs(w / grid - round(w / grid)) > 1e-6:
        raise LayoutError(f"bank_unit w = {w} um is off the {grid} um grid that Magic's device generator draws")
    if not W_MIN - 1e-9 <= w <= W_MAX + 1e-9:
        raise LayoutError(f"bank_unit w = {w} um is outside {W_MIN:.2f} to {W_MAX:.2f} um")
    width, count = switch_fingers(w, fingers, weight)
    if count > FINGERS_MAX:
        raise LayoutError(
            f"bank_unit fingers = {fingers} at w = {w} um and weight {weight} draws {count} fingers of {width:g} um, "
            f"outside 2 to {FINGERS_MAX} drawn fingers"
        )
    model = kit.mim_model()
    limits = kit.mim_limits[kit.devices["mim"]]
    low = mim_cap.capacitance(model, limits["w_min"], limits["l_min"])
    high = mim_cap.capacitance(model, limits["w_max"], limits["l_max"])
    if not low <= capacitance * weight <= high:
        raise LayoutError(
            f"bank_unit capacitance = {capacitance} fF at weight {weight} is {capacitance * weight:.1f} fF, "
            f"outside the {low:.1f} to {high:.1f} fF of one MIM"
        )


def random_sizes(kit, count, seed):
    """count unit sizes drawn uniformly over what check_unit accepts, and the number of draws refused."""
    generator = random.Random(seed)
    model = kit.mim_model()
    limits = kit.mim_limits[kit.devices["mim"]]
    high = mim_cap.capacitance(model, limits["w_max"], limits["l_max"])
    grid = kit.mos_grid

    def draw():
        return {
            "capacitance": round(generator.randint(1, math.floor(10 * high)) / 10, 1),
            "w": round(generator.randint(round(W_MIN / grid), round(W_MAX / grid)) * grid, 6),
            "fingers": 2 * generator.randint(1, FINGERS_MAX // 2),
            "weight": generator.randint(1, WEIGHT_MAX),
        }

    return accepted_draws(count, draw, lambda size: check_unit(kit, **size))


def _rows(kit, layout, name, w, counts, run_dir):
    """Switch rows of these finger counts from Magic's generator, each centred on its diffusion."""
    params = {"w": w, "l": SWITCH_L, "guard": 0, "topc": 1, "botc": 1, "full_metal": 1}
    devices = {f"{name}_dev{index}": (kit.devices["nfet"], dict(params, nf=count)) for index, count in enumerate(counts)}
    gds = magic.generate(kit, devices, run_dir)
    diff = layout.layer(*kit.layer("diff"))
    return [read_cell(layout, gds[device], device, f"{name}_row{index}", centre_on=diff) for index, device in enumerate(devices)]


def _shifted(features, dx):
    return {
        "strips": [(x + dx, left + dx, right + dx) for x, left, right in features["strips"]],
        "fingers": [{"pads": [(x0 + dx, y0, x1 + dx, y1) for x0, y0, x1, y1 in finger["pads"]]} for finger in features["fingers"]],
    }


def _switch(kit, layout, name, w, fingers, run_dir):
    """The switch row, its buses and gate wiring, in a cell of its own; returns the cell and its nets."""
    diff = layout.layer(*kit.layer("diff"))
    [row] = _rows(kit, layout, name, w, [fingers], run_dir)
    features = rows.row_features(kit, row)
    cell = layout.create_cell(f"{name}_switch")
    canvas = Canvas(kit, layout, cell)

    # Wide fingers in a long row leave the middle of the diffusion more than 15 um from the
    # ring (LU.2), so such a row is split in two even halves with a tap column between them.
    pads_top = max(pad[3] for finger in features["fingers"] for pad in finger["pads"])
    across = features["strips"][-1][2] - features["strips"][0][1] + GATE_BAR_GAP + VIA_PAD
    tap_column = None
    if min(across, 2 * pads_top) / 2 + RING_CLEARANCE > LATCHUP_REACH:
        layout.delete_cell(row.cell_index())
        half = 2 * math.ceil(fingers / 4)
        halves = _rows(kit, layout, name, w, [half, fingers - half], run_dir / "split")
        widths = [part.dbbox_per_layer(diff).width() for part in halves]
        offsets = [kit.snap(-(TAP_WIDTH / 2 + TAP_GAP + widths[0] / 2)), kit.snap(TAP_WIDTH / 2 + TAP_GAP + widths[1] / 2)]
        parts = []
        for part, offset in zip(halves, offsets):
            canvas.place(part, offset, 0.0)
            parts.append(_shifted(rows.row_features(kit, part), offset))
        tap_column = (-TAP_WIDTH / 2, -w / 2, TAP_WIDTH / 2, w / 2)
    else:
        canvas.place(row)
        parts = [features]

    # The finger is cut into sections of one tap pair each. In every section the drains reach
    # an x bus a quarter section above its middle and the sources a vss bus as far below.
    sections = max(1, int(w // TAP_PITCH + 1e-9))
    height = w / sections
    middles = [kit.snap(-w / 2 + (index + 0.5) * height) for index in range(sections)]
    x_buses = [kit.snap(middle + height / 4) for middle in middles]
    s_buses = [kit.snap(middle - height / 4) for middle in middles]
    for part in parts:
        for index, (sx, _, _) in enumerate(part["strips"]):
            for y in s_buses if index % 2 == 0 else x_buses:
                box = (sx - VIA_PAD / 2, y - VIA_PAD / 2, sx + VIA_PAD / 2, y + VIA_PAD / 2)
                canvas.rect("met1", *box)
                canvas.rect("met2", *box)
                canvas.via("met1", "met2", *box)
    strips = [strip for part in parts for strip in part["strips"]]
    features = {"fingers": [finger for part in parts for finger in part["fingers"]]}

    # tap column, on every source bus; its implant meets the rows' own
    if tap_column is not None:
        x0, y0, x1, y1 = tap_column
        for layer in ("tap", "li1", "met1"):
            canvas.rect(layer, *tap_column)
        grow = kit.rules["implant_encl_diff"]
        canvas.rect("psdm", x0 - TAP_GAP + grow, y0 - grow, x1 + TAP_GAP - grow, y1 + grow)
        canvas.cuts("licon", *tap_column, enclosure=kit.rules["tap_encl_licon"])
        canvas.cuts("mcon", *tap_column, enclosure=kit.rules["met1_encl_mcon"])
        for y in s_buses:
            canvas.rect("met2", x0, y - VIA_PAD / 2, x1, y + VIA_PAD / 2)
            canvas.via("met1", "met2", x0, y - VIA_PAD / 2, x1, y + VIA_PAD / 2)
    left, right = strips[0][1], strips[-1][2]

    # gate pads alternate between the ends of the fingers, so a bar joins each end and a
    # connector on the left joins the bars
    pads = [pad for finger in features["fingers"] for pad in finger["pads"]]
    top = [pad for pad in pads if pad[1] > 0]
    bottom = [pad for pad in pads if pad[1] < 0]
    connector = (left - GATE_BAR_GAP - VIA_PAD, min(p[1] for p in bottom), left - GATE_BAR_GAP, max(p[3] for p in top))
    for group in (top, bottom):
        canvas.rect("met1", connector[0], min(p[1] for p in group), max(p[2] for p in group), max(p[3] for p in group))
    canvas.rect("met1", *connector)

    box = cell.dbbox()
    inner = tuple(kit.snap(value) for value in (
        box.left - RING_CLEARANCE, box.bottom - RING_CLEARANCE, box.right + RING_CLEARANCE, box.top + RING_CLEARANCE))
    canvas.place(guard_ring.draw(kit, layout, f"{name}_ring", inner, RING_WIDTH, "p"))
    return cell, {"x_buses": x_buses, "s_buses": s_buses, "strips": (left, right), "gate": connector, "inner": inner}


def _unit(kit, layout, name, capacitance, w, fingers, weight, run_dir):
    check_unit(kit, capacitance, w, fingers, weight)
    side = mim_cap.square_side(kit, capacitance * weight)
    top = layout.create_cell(name)
    canvas = Canvas(kit, layout, top)

    # switch in its ring
    finger_w, finger_count = switch_fingers(w, fingers, weight)
    switch, nets = _switch(kit, layout, name, finger_w, finger_count, run_dir / "switch")
    canvas.place(switch)
    inner = nets["inner"]
    ring_left, ring_right = inner[0] - RING_WIDTH, inner[2] + RING_WIDTH

    # MIM on the left, its bottom plate's tongue towards the switch
    mim = mim_cap.draw(kit, layout, f"{name}_mim", side, side, run_dir / "mim")
    mim_pins = take_pins(kit, mim)
    mim_x = kit.snap(ring_left - GAP - mim.dbbox().right)
    canvas.place(mim, mim_x, 0.0)
    tongue = mim_pins["c0"][1].moved(mim_x, 0.0)
    plate = mim_pins["c1"][1].moved(mim_x, 0.0)

    # bias resistor on the right, in its own ring
    bias = poly_resistor.draw(kit, layout, f"{name}_bias", BIAS["kind"], BIAS["width"], BIAS["length"], BIAS["segments"], run_dir / "bias")
    bias_pins = take_pins(kit, bias)
    bias_x = kit.snap(ring_right + GAP - bias.dbbox().left)
    canvas.place(bias, bias_x, 0.0)
    head_p = bias_pins["p"][1].moved(bias_x, 0.0)
    head_n = bias_pins["n"][1].moved(bias_x, 0.0)

    # x: the buses from the MIM's tongue, joined there, and the one nearest the resistor's head on to it
    buses = nets["x_buses"]
    via = kit.cuts["via2"]
    pad = via["size"] + 2 * max(via["below"], via["above"])
    drop = head_p.center().x
    head_y = head_p.center().y
    y = min(buses, key=lambda bus: abs(bus - head_y))
    for bus in buses:
        end = drop + VIA_PAD / 2 if bus == y else nets["strips"][1]
        canvas.rect("met2", tongue.left, bus - VIA_PAD / 2, end, bus + VIA_PAD / 2)
    landing = min(max(y, tongue.bottom + pad / 2), tongue.top - pad / 2)
    low, high = min(buses + [landing]), max(buses + [landing])
    canvas.rect("met2", tongue.left, low - pad / 2, tongue.right, high + pad / 2)
    reach = (landing - pad / 2, landing + pad / 2)
    if len(buses) > 1:
        reach = (max(low - pad / 2, tongue.bottom), min(high + pad / 2, tongue.top))
    canvas.via("met2", "met3", tongue.left + CAPM_VIA_SPACE, reach[0], tongue.right, reach[1])
    canvas.rect("met2", drop - VIA_PAD / 2, min(head_y, y) - VIA_PAD / 2, drop + VIA_PAD / 2, max(head_y, y) + VIA_PAD / 2)
    canvas.rect("met1", drop - VIA_PAD / 2, head_y - VIA_PAD / 2, drop + VIA_PAD / 2, head_y + VIA_PAD / 2)
    canvas.via("met1", "met2", drop - VIA_PAD / 2, head_y - VIA_PAD / 2, drop + VIA_PAD / 2, head_y + VIA_PAD / 2)

    # vss: each source bus down onto the right side of the ring, and the resistor's ring to it.
    # Several buses also reach the left side, so the ring carries the current both ways round.
    start = nets["strips"][0] if len(nets["s_buses"]) == 1 else ring_left
    for y in nets["s_buses"]:
        canvas.rect("met2", start, y - VIA_PAD / 2, ring_right, y + VIA_PAD / 2)
        canvas.via("met1", "met2", inner[2], y - VIA_PAD / 2, ring_right, y + VIA_PAD / 2)
        if len(nets["s_buses"]) > 1:
            canvas.via("met1", "met2", ring_left, y - VIA_PAD / 2, inner[0], y + VIA_PAD / 2)
    bias_ring = layout.cell(f"{name}_bias_ring").dbbox_per_layer(layout.layer(*kit.layer("met1"))).moved(bias_x, 0.0)
    canvas.rect("met1", ring_right - RING_WIDTH, inner[1] - RING_WIDTH, bias_ring.left + RING_WIDTH, inner[1])

    # ports
    gate = nets["gate"]
    canvas.pin("met4", "t", plate.left, plate.bottom, plate.right, plate.top)
    canvas.pin("met1", "g", *gate)
    canvas.pin("met1", "vb", head_n.left, head_n.bottom, head_n.right, head_n.top)
    canvas.pin("met1", "vss", inner[0], inner[1] - RING_WIDTH, inner[2], inner[1])
    ports = {"t": plate, "g": gate, "vb": head_n, "ring": (ring_left, inner[1] - RING_WIDTH, ring_right, inner[3] + RING_WIDTH)}
    return top, ports


def weights(bits):
    return [1 << bit for bit in range(bits)]


def check_array(kit, bits, capacitance, w, fingers, drawn=None):
    if isinstance(bits, bool) or not isinstance(bits, int) or not 1 <= bits <= BITS_MAX:
        raise LayoutError(f"bank_array bits = {bits} must be a whole number from 1 to {BITS_MAX}")
    drawn = weights(bits) if drawn is None else drawn
    if len(drawn) != bits:
        raise LayoutError(f"bank_array has {bits} bits and {len(drawn)} weights")
    for weight in drawn:
        check_unit(kit, capacitance, w, fingers, weight)


def draw_array(kit, layout, name, bits, capacitance, w, fingers, run_dir, drawn=None):
    """One unit per bit, weighted 1, 2, 4 and so on from bit0 unless drawn lists the weights, side by side."""
    check_array(kit, bits, capacitance, w, fingers, drawn)
    top = layout.create_cell(name)
    canvas = Canvas(kit, layout, top)
    placed = []
    x = 0.0
    for bit, weight in enumerate(weights(bits) if drawn is None else drawn):
        unit, ports = _unit(kit, layout, f"{name}_bit{bit}", capacitance, w, fingers, weight, run_dir / f"bit{bit}")
        take_pins(kit, unit)
        box = unit.dbbox()
        offset = kit.snap(x - box.left)
        canvas.place(unit, offset, 0.0)
        placed.append({key: _moved(value, offset) for key, value in ports.items()})
        x = offset + box.right + GAP
    floor = top.dbbox().bottom
    left = placed[0]["t"].left
    right = max(placed[-1]["ring"][2], placed[-1]["vb"].right + VIA_PAD)

    # t on a met5 strap above every unit. Magic merges a via4 over the MIM's own via3 array
    # into one contact and then finds it too narrow, so each plate rises on met4 to a landing
    # clear of the capm first.
    strap = kit.rules["met5_width"]
    strap_y = kit.snap(top.dbbox().top + GAP + strap / 2)
    landings = []
    for unit in placed:
        middle = unit["t"].center().x
        landings.append((middle - strap / 2, middle + strap / 2))
        canvas.rect("met4", middle - strap / 2, unit["t"].top - strap, middle + strap / 2, strap_y + strap / 2)
        canvas.via("met4", "met5", middle - strap / 2, strap_y - strap / 2, middle + strap / 2, strap_y + strap / 2)
    length = max(landings[-1][1] - landings[0][0], kit.rules["met5_area"] / strap)
    canvas.rect("met5", landings[0][0], strap_y - strap / 2, landings[0][0] + length, strap_y + strap / 2)
    canvas.pin("met5", "t", landings[0][0], strap_y - strap / 2, landings[0][0] + length, strap_y + strap / 2)

    # vss on a met1 bus below every unit, one stub from each switch ring
    bus = 2 * RING_WIDTH
    vss_y = kit.snap(floor - GAP - bus)
    for unit in placed:
        ring_left, ring_bottom, ring_right, _ = unit["ring"]
        middle = (ring_left + ring_right) / 2
        canvas.rect("met1", middle - bus / 2, vss_y, middle + bus / 2, ring_bottom + RING_WIDTH)
    canvas.rect("met1", left, vss_y, right, vss_y + bus)
    canvas.pin("met1", "vss", left, vss_y, right, vss_y + bus)

    # vb on a met3 bus under the vss bus, a via stack on each resistor's head
    via2 = kit.cuts["via2"]
    pad = via2["size"] + 2 * max(via2["below"], via2["above"])
    vb_y = kit.snap(vss_y - GAP - bus)
    for unit in placed:
        head = unit["vb"]
        cx, cy = head.center().x, head.center().y
        canvas.rect("met1", cx - VIA_PAD / 2, cy - VIA_PAD / 2, cx + VIA_PAD / 2, cy + VIA_PAD / 2)
        canvas.via("met1", "met2", cx - VIA_PAD / 2, cy - VIA_PAD / 2, cx + VIA_PAD / 2, cy + VIA_PAD / 2)
        canvas.rect("met2", cx - pad / 2, cy - pad / 2, cx + pad / 2, cy + pad / 2)
        canvas.via("met2", "met3", cx - pad / 2, cy - pad / 2, cx + pad / 2, cy + pad / 2)
        canvas.rect("met3", cx - pad / 2, vb_y, cx + pad / 2, cy + pad / 2)
    canvas.rect("met3", left, vb_y, right, vb_y + bus)
    canvas.pin("met3", "vb", left, vb_y, right, vb_y + bus)

    # bits on each switch's gate connector
    for bit, unit in enumerate(placed):
        canvas.pin("met1", f"bit{bit}", *unit["g"])
    return top


def _moved(value, dx):
    if isinstance(value, tuple):
        x0, y0, x1, y1 = value
        return (x0 + dx, y0, x1 + dx, y1)
    return value.moved(dx, 0.0)


def array_ports(bits):
    return ["t"] + [f"bit{bit}" for bit in range(bits)] + ["vb", "vss"]


def build(kit, layout, run_dir, name="bank_unit", **parameters):
    from pathlib import Path

    values = dict(SIGNED_OFF["bank_unit"])
    values.update(SIGNED_OFF.get(name, {}))
    values.update(parameters)
    top, _ = _unit(kit, layout, name, values["capacitance"], values["w"], values["fingers"], values["weight"], Path(run_dir))
    return top
