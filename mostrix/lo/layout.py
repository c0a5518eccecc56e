"""lo_core drawn from the library's primitives, every size read from the sizes file.

transformer_lo sits above lo_core with its leads on lo_core's top edge, and transformer_buf,
flipped, sits below with its leads on the bottom edge; both are centred on x = 0. The tank
half of p1 and s1 is drawn on the left and mirrored onto p2 and s2 on the right, so that the
two halves see the same wires. The tank routes are written beside the GDS for the model.
"""

import json
import math
from pathlib import Path

import klayout.db as db

from mostrix.cells import bank, cross_pair, mim_cap, mirror, poly_resistor, transformer
from mostrix.layout import Canvas, LayoutError, take_pins
from mostrix.lo import sizes, sizing

NAME = "lo_core"
PORTS = ("p1", "p2", "s1", "s2", "sct", "vcore", "vbuf", "vss", "ibias", "band0", "band1", "band2", "band3", "band4", "bd1", "bd2", "outp", "outn")

# port pads under the transformers' lead ends
PAD_DEPTH = 6.0

# clearance between primitives, and the bank bits' buses
GAP = 1.0
BUS = 0.5
BUS_PITCH = 1.2


def _trans(x, y, flip_x=False, flip_y=False):
    if flip_x and flip_y:
        return db.DCplxTrans(1.0, 180.0, False, x, y)
    if flip_x:
        return db.DCplxTrans(1.0, 180.0, True, x, y)
    return db.DCplxTrans(1.0, 0.0, flip_y, x, y)


class Part:
    """A primitive placed in lo_core, with its pins moved into lo_core's frame."""

    def __init__(self, cell, pins, trans):
        self.cell = cell
        self.trans = trans
        self.box = cell.dbbox().transformed(trans)
        self.pins = {name: (metal, box.transformed(trans)) for name, (metal, box) in pins.items()}

    def pin(self, name):
        return self.pins[name][1]


class Core:
    def __init__(self, kit, layout, name):
        self.kit = kit
        self.layout = layout
        self.top = layout.create_cell(name)
        self.canvas = Canvas(kit, layout, self.top)
        self.pins = {}
        self.routes = {}

    def place(self, cell, pins, x, y, flip_x=False, flip_y=False):
        trans = _trans(self.kit.snap(x), self.kit.snap(y), flip_x, flip_y)
        self.top.insert(db.DCellInstArray(cell.cell_index(), trans))
        return Part(cell, pins, trans)

    def rect(self, metal, x0, y0, x1, y1):
        return self.canvas.rect(metal, x0, y0, x1, y1)

    def stack(self, low, high, x0, y0, x1, y1):
        """Pads on every metal from low to high over the box, grown to each via's enclosure and area, with the vias."""
        metals = self.kit.metals
        first, last = metals.index(low), metals.index(high)
        if first >= last:
            raise LayoutError(f"no via stack from {low} to {high}")
        for index in range(first, last + 1):
            metal = metals[index]
            grow = 0.0
            for cut, side in ((self.kit.cut_below.get(metal), "above"), (self.kit.cut_below.get(metals[index + 1]) if index + 1 < len(metals) else None, "below")):
                if cut is None or (side == "above" and index == first) or (side == "below" and index == last):
                    continue
                rule = self.kit.cuts[cut]
                grow = max(grow, rule["size"] + 2 * rule[side])
            width = max(x1 - x0, grow)
            height = max(y1 - y0, grow)
            area = self.kit.rules.get(f"{metal}_area", 0.0)
            if width * height < area:
                height = width = max(width, height, math.sqrt(area) + self.kit.grid)
            cx, cy = (x0 + x1) / 2, (y0 + y1) / 2
            self.rect(metal, cx - width / 2, cy - height / 2, cx + width / 2, cy + height / 2)
        for index in range(first, last):
            rule = self.kit.cuts[self.kit.cut_below[metals[index + 1]]]
            least = rule["size"] + 2 * max(rule["below"], rule["above"])
            cx, cy = (x0 + x1) / 2, (y0 + y1) / 2
            half_x, half_y = max(x1 - x0, least) / 2, max(y1 - y0, least) / 2
            self.canvas.via(metals[index], metals[index + 1], cx - half_x, cy - half_y, cx + half_x, cy + half_y)

    def route(self, net, metal, start, end, width, share=1.0):
        """A tank route's straight bar, drawn and recorded for the transformer model."""
        (xa, ya), (xb, yb) = start, end
        if xa != xb and ya != yb:
            raise LayoutError(f"route bar of {net} from {start} to {end} is not straight")
        half = width / 2
        if xa == xb:
            self.rect(metal, xa - half, min(ya, yb), xa + half, max(ya, yb))
        else:
            self.rect(metal, min(xa, xb), ya - half, max(xa, xb), ya + half)
        if (xa, ya) != (xb, yb):
            snap = self.kit.snap
            bar = {"layer": metal, "start": [snap(xa), snap(ya)], "end": [snap(xb), snap(yb)], "width": snap(width), "share": round(share, 6)}
            self.routes.setdefault(net, []).append(bar)

    def pin(self, metal, net, x0, y0, x1, y1):
        if net in self.pins:
            raise LayoutError(f"port {net} is labelled twice")
        self.canvas.pin(metal, net, x0, y0, x1, y1)
        self.pins[net] = (metal, (x0, y0, x1, y1))


def lead_ends(kit, geometry, name):
    """{terminal: (left, right)} of the transformer's leads on its bottom edge."""
    scratch = db.Layout()
    scratch.dbu = 0.001
    cell, _ = transformer.draw(kit, scratch, name, **geometry)
    ends = {}
    for terminal, (_, box) in take_pins(kit, cell).items():
        if box.center().y < 0:
            ends[terminal] = (box.left, box.right)
    return ends


def _met3(cell):
    """Boxes of a primitive's met3 connectors, left to right."""
    layout = cell.layout()
    index = layout.find_layer(70, 20)
    return sorted((shape.dbbox() for shape in cell.shapes(index).each()), key=lambda box: box.left)


def _tongue(kit, mim):
    """The met4 that Magic draws over the MIM's via3 column on the bottom plate's tongue."""
    layout = mim.layout()
    device = layout.cell(f"{mim.name}_device")
    index = layout.find_layer(*kit.layer("met4"))
    boxes = sorted((shape.dbbox() for shape in device.shapes(index).each()), key=lambda box: box.width())
    if len(boxes) != 2:
        raise LayoutError(f"{mim.name} has {len(boxes)} met4 shapes, not the plate and the tongue")
    return boxes[0]


def bank_weights(kit, values, prefix, unit, w, fingers):
    """The weight of each bit of a bank as the sizes file gives its switch, refused where the bit's MIM disagrees."""
    drawn = []
    for bit in range(sizing.BITS):
        width = values[f"{prefix}{bit}_w"]
        weight = width / (w * fingers)
        if abs(weight - round(weight)) > 1e-6 or round(weight) < 1:
            raise LayoutError(f"{prefix}{bit}_w = {width} um is no whole number of {w * fingers:g} um switches")
        weight = round(weight)
        side = mim_cap.square_side(kit, unit * weight)
        if abs(side - values[f"{prefix}{bit}_side"]) > 1e-6:
            raise LayoutError(f"{prefix}{bit}_side = {values[f'{prefix}{bit}_side']} um, but weight {weight} of {unit} fF needs {side} um")
        drawn.append(weight)
    return drawn


class Library:
    """The primitives at the block's sizes, each drawn once and placed as often as needed."""

    def __init__(self, kit, layout, values, run_dir):
        self.kit = kit
        self.layout = layout
        self.values = values
        self.run_dir = Path(run_dir)
        self.cells = {}

    def get(self, name, draw):
        if name not in self.cells:
            cell = draw(self.run_dir / name)
            self.cells[name] = (cell, take_pins(self.kit, cell))
        return self.cells[name]

    def mim(self, name, side):
        return self.get(name, lambda run: mim_cap.draw(self.kit, self.layout, f"{NAME}_{name}", side, side, run))

    def resistor(self, name, kind, width, length, segments):
        return self.get(name, lambda run: poly_resistor.draw(self.kit, self.layout, f"{NAME}_{name}", kind, width, length, segments, run))

    def mirror(self, name, mos, w, l, fingers, ratio):
        rows = sizing.mirror_rows(self.kit, mos, w, l, fingers, ratio)
        return self.get(name, lambda run: mirror.draw(self.kit, self.layout, f"{NAME}_{name}", mos, w, l, fingers, ratio, rows, run))

    def pair(self, name, w, l, fingers):
        return self.get(name, lambda run: cross_pair.draw(self.kit, self.layout, f"{NAME}_{name}", w, l, fingers, 2, run))

    def bank(self, name, prefix, unit, w, fingers):
        drawn = bank_weights(self.kit, self.values, prefix, unit, w, fingers)
        return self.get(name, lambda run: bank.draw_array(self.kit, self.layout, f"{NAME}_{name}", sizing.BITS, unit, w, fingers, run, drawn))


class Side:
    """Drawing on one half of the tank: coordinates are given for the left half and mirrored for the right."""

    def __init__(self, core, sign, nets):
        self.core = core
        self.sign = sign
        self.nets = nets

    def x(self, value):
        return value if self.sign < 0 else -value

    def box(self, x0, y0, x1, y1):
        a, b = sorted((self.x(x0), self.x(x1)))
        return a, min(y0, y1), b, max(y0, y1)

    def rect(self, metal, x0, y0, x1, y1):
        return self.core.rect(metal, *self.box(x0, y0, x1, y1))

    def stack(self, low, high, x0, y0, x1, y1):
        return self.core.stack(low, high, *self.box(x0, y0, x1, y1))

    def place(self, item, x, y, flip_x=False):
        """Places a primitive at x for the left half; the right half gets its mirror image."""
        cell, pins = item
        if self.sign < 0:
            return self.core.place(cell, pins, x, y, flip_x=flip_x)
        return self.core.place(cell, pins, -x, y, flip_x=not flip_x)

    def route(self, net, metal, start, end, width, share=1.0):
        (xa, ya), (xb, yb) = start, end
        self.core.route(self.nets[net], metal, (self.x(xa), ya), (self.x(xb), yb), width, share)

    def left_of(self, box):
        """A box of the placed part as seen on the left half."""
        if self.sign < 0:
            return box
        return db.DBox(-box.right, box.bottom, -box.left, box.top)


# the tank's floorplan, in um from the top edge down and from the axis out
PAIR_TOP = -10.0
BANK_INNER = 36.0
PAD_INNER = 18.6
TAIL_GAP = 2.5
STUB_REACH = (-0.5, 2.5)
LANDING = (-6.5, -4.0)
CORRIDOR = (34.5, 35.5)
SCT_JOIN = (-4.5, -1.5)
SCT_HALF = 2.2
S_STRAP = 3.0
NECK = 3.0
NECK_MARGIN = 1.0

# capm keeps 1.34 um from met3 of another net (capm.11)
MIM_GAP = 2.0

# Magic merges a via4 over a MIM's own via3 contacts into one contact and finds it too narrow,
# so a plate reaches met5 through a met4 landing this far past its edge.
VIA4_CLEAR = 1.2
VIA4_LANDING = 1.6


# Capacitance per um of gate width, for sharing each tank net's current among its branches: about
# what the pair shows at its drain and at its gate at the operating point, and a thin-oxide gate.
DRAIN_FF_PER_UM = 1.0
GATE_FF_PER_UM = 1.5
GATE_FF_PER_UM2 = 8.5


def _shares(design):
    """The part of each tank net's RF current that goes to its bank, its padding, its coupling cap and the pair, by capacitance."""
    pair = design.pair_w * design.pair_fingers
    buffer = design.buffer_w * design.buffer_fingers * design.buffer_l * GATE_FF_PER_UM2
    coupling = design.coupling * buffer / (design.coupling + buffer)
    shares = {}
    for side, unit, padding, extra, device in (
        ("p", design.primary_unit, design.primary_padding, coupling, pair * DRAIN_FF_PER_UM),
        ("s", design.secondary_unit, design.secondary_padding, 0.0, pair * GATE_FF_PER_UM),
    ):
        bank_on = unit * (2 ** sizing.BITS - 1)
        total = bank_on + padding + extra + device
        shares[side] = {"bank": bank_on / total, "padding": padding / total, "coupling": extra / total, "pair": device / total}
    return shares


def _tank(core, lib, design, values, lo_ends):
    kit = core.kit
    shares = _shares(design)
    pair = lib.pair("pair", design.pair_w, design.pair_l, design.pair_fingers)
    pair_box = pair[0].dbbox()
    y_pair = PAIR_TOP - pair_box.top
    part = core.place(*pair, 0.0, y_pair)
    connectors = [box.moved(0.0, y_pair) for box in _met3(pair[0])]
    if len(connectors) != 10:
        raise LayoutError(f"the pair has {len(connectors)} met3 connectors, not 10")
    tank = {"pair": part, "connectors": connectors, "y_pair": y_pair}

    bank_p = lib.bank("bank_p", "cp", design.primary_unit, design.primary_switch_w, design.primary_switch_fingers)
    bank_s = lib.bank("bank_s", "cs", design.secondary_unit, design.secondary_switch_w, design.secondary_switch_fingers)
    pad_p = lib.mim("pad_p", values["pad_p_side"])
    pad_s = lib.mim("pad_s", values["pad_s_side"])
    coupling = lib.mim("coupling", values["cc_side"])
    tail = lib.resistor("tail", "high", sizing.TAIL_WIDTH, values["tail_l"], 1)
    vb_cap = lib.mim("vb_cap", values["vb_cap_side"])

    # tail resistors under the pair, tops joined on met2 to the pair's source connectors
    tail_box = tail[0].dbbox()
    pitch = tail_box.width() + GAP
    y_tail = part.box.bottom - TAIL_GAP - tail_box.top
    tails = [core.place(*tail, kit.snap((index - 1.5) * pitch), y_tail, flip_x=index >= sizing.TAIL_SEGMENTS / 2) for index in range(sizing.TAIL_SEGMENTS)]
    for which, net in (("n", "tail"), ("p", "vss")):
        heads = [item.pin(which) for item in tails]
        y0, y1 = heads[0].bottom + 0.35, heads[0].top - 0.35
        for head in heads:
            core.stack("met1", "met2", head.left + 0.5, y0, head.right - 0.5, y1)
        core.rect("met2", heads[0].left, y0, heads[-1].right, y1)
        tank[f"tail_{net}"] = (y0, y1)
    for item in tails:
        head, ring = item.pin("p"), item.pin("b")
        core.rect("met1", head.left, ring.top - 0.1, head.right, head.bottom)
    y0, y1 = tank["tail_tail"]
    # The source connectors run the pair's whole height, so that they cross the gate buses of
    # both rows and couple both gates alike to the tail.
    for box in (connectors[4], connectors[5]):
        core.rect("met3", box.left, y0, box.right, 2 * part.box.center().y - (part.box.bottom - TAIL_GAP / 2))
        core.canvas.via("met2", "met3", box.left, y0, box.right, y1)
    tank["tails"] = tails
    tank["tail_bottom"] = min(item.box.bottom for item in tails)

    # sct: both pads joined under the leads, down the axis to the VB caps
    sct_left, sct_right = lo_ends["sct"]
    core.rect("met4", -sct_right, SCT_JOIN[0], sct_right, SCT_JOIN[1])
    for x0, x1 in ((sct_left, sct_right), (-sct_right, -sct_left)):
        core.rect("met5", x0, -PAD_DEPTH, x1, 0.0)
        core.canvas.via("met4", "met5", x0, SCT_JOIN[0], x1, SCT_JOIN[1])
    core.pin("met5", "sct", sct_left, -PAD_DEPTH, sct_right, 0.0)
    tank["sides"] = []

    for sign, nets in ((-1, {"p": "p1", "s": "s1", "bg": "bg1"}), (1, {"p": "p2", "s": "s2", "bg": "bg2"})):
        side = Side(core, sign, nets)
        found = {}
        p_left, p_right = sorted((side.x(x) for x in lo_ends[nets["p"]]))
        s_left, s_right = sorted((side.x(x) for x in lo_ends[nets["s"]]))
        d_connector = side.left_of(connectors[3] if sign < 0 else connectors[6])
        g_connector = side.left_of(connectors[0] if sign < 0 else connectors[9])

        # port pads
        side.rect("met5", p_left, -PAD_DEPTH, p_right, 0.0)
        side.rect("met5", s_left, -PAD_DEPTH, s_right, 0.0)
        core.pin("met5", nets["p"], *side.box(p_left, -PAD_DEPTH, p_right, 0.0))
        core.pin("met5", nets["s"], *side.box(s_left, -PAD_DEPTH, s_right, 0.0))

        # drain: trunk down from the pad, stub across to the pair's connector
        stub = (y_pair + STUB_REACH[0], y_pair + STUB_REACH[1])
        p_middle = (p_left + p_right) / 2
        side.route("p", "met5", (p_middle, 0.0), (p_middle, stub[0]), p_right - p_left)
        side.rect("met4", p_left, stub[0], d_connector.right, stub[1])
        side.stack("met3", "met4", d_connector.left, stub[0], d_connector.right, stub[1])
        side.core.canvas.via("met4", "met5", *side.box(p_left, stub[0], p_right, stub[1]))
        side.route("p", "met4", (p_right, sum(stub) / 2), (d_connector.left, sum(stub) / 2), stub[1] - stub[0], shares["p"]["pair"])

        # gate: trunk down from the pad over the pair's outer connector
        # The pair maps onto itself mirrored about its x axis with the gates exchanged, so s2
        # lands as far above the middle as s1 lands below it.
        landing = (y_pair + LANDING[0], y_pair + LANDING[1]) if sign < 0 else (y_pair - LANDING[1], y_pair - LANDING[0])
        side.stack("met3", "met4", g_connector.left, landing[0], g_connector.right, landing[1])
        side.rect("met4", s_left + 0.5, landing[0], g_connector.right, landing[1])
        side.core.canvas.via("met4", "met5", *side.box(s_left + 0.5, landing[0], g_connector.left, landing[1]))

        # primary bank, its strap on the trunk
        bank_box = bank_p[0].dbbox()
        placed = side.place(bank_p, -BANK_INNER - bank_box.right, -PAD_DEPTH - bank_box.top)
        strap = side.left_of(placed.pin("t"))
        side.route("p", "met5", (p_left, strap.center().y), (strap.right, strap.center().y), strap.height(), shares["p"]["bank"])
        side.rect("met5", strap.right - 1.0, strap.bottom, p_left + 1.0, strap.top)
        found["bank_p"] = placed

        # primary padding, its plate on the stub
        mim_box = pad_p[0].dbbox()
        plate = pad_p[1]["c1"][1]
        placed = side.place(pad_p, -PAD_INNER + mim_box.left, stub[0] - 1.5 - plate.top, flip_x=True)
        plate = side.left_of(placed.pin("c1"))
        side.rect("met4", plate.left, plate.top, plate.right, stub[0])
        side.route("p", "met4", (plate.center().x, stub[0]), (plate.center().x, plate.center().y), plate.width(), shares["p"]["padding"])
        found["pad_p"] = placed

        # coupling cap under the padding, its tongue fed from the padding's plate
        cc_box = coupling[0].dbbox()
        tongue_own = _tongue(core.kit, coupling[0])
        x_cc = kit.snap(-PAD_INNER - cc_box.right - 0.5)
        y_cc = kit.snap(plate.bottom - MIM_GAP - cc_box.top)
        placed = side.place(coupling, x_cc, y_cc)
        tongue = db.DBox(tongue_own.left + x_cc, tongue_own.bottom + y_cc, tongue_own.right + x_cc, tongue_own.top + y_cc)
        side.rect("met4", tongue.left, tongue.top - 1.0, tongue.right, plate.bottom)
        side.route("p", "met4", (tongue.center().x, plate.bottom), (tongue.center().x, tongue.center().y), tongue.width(), shares["p"]["coupling"])
        found["coupling"] = placed
        found["coupling_plate"] = side.left_of(placed.pin("c1"))

        # secondary padding under the gate trunk
        mim_box = pad_s[0].dbbox()
        plate_own = pad_s[1]["c1"][1]
        s_middle = (s_left + s_right) / 2
        y_pad = kit.snap(tank["tail_bottom"] - 3.5 - mim_box.top)
        placed = side.place(pad_s, s_middle - plate_own.center().x, y_pad)
        plate = side.left_of(placed.pin("c1"))
        found["pad_s"] = placed

        # secondary bank below the primary's, its strap reached by a met5 strap from the trunk
        bank_box = bank_s[0].dbbox()
        y_strap = kit.snap(plate.bottom - 2.0 - S_STRAP / 2)
        placed = side.place(bank_s, -BANK_INNER - bank_box.right, y_strap + S_STRAP / 2 - bank_box.top)
        strap = side.left_of(placed.pin("t"))
        # Over the pair the trunk narrows to its outer edge: the pair is symmetric about its x axis,
        # not its y axis, so a full-width trunk would couple the gates unequally to the tail.
        neck = (part.box.top + NECK_MARGIN, part.box.bottom - NECK_MARGIN)
        narrow = (s_left, s_left + NECK)
        side.route("s", "met5", (s_middle, 0.0), (s_middle, neck[0]), s_right - s_left)
        side.route("s", "met5", (sum(narrow) / 2, neck[0]), (sum(narrow) / 2, neck[1]), NECK)
        side.route("s", "met5", (s_middle, neck[1]), (s_middle, y_strap), s_right - s_left)
        landing = (plate.top + VIA4_CLEAR, plate.top + VIA4_CLEAR + VIA4_LANDING)
        side.rect("met4", max(plate.left, s_left), plate.top - 0.5, min(plate.right, s_right), landing[1])
        side.core.canvas.via("met4", "met5", *side.box(max(plate.left, s_left), landing[0], min(plate.right, s_right), landing[1]))
        side.route("s", "met5", (s_right, y_strap), (strap.right, y_strap), S_STRAP, shares["s"]["bank"])
        side.rect("met5", strap.right - 1.0, strap.bottom, strap.right, strap.top)
        found["bank_s"] = placed
        found["y_strap"] = y_strap

        # VB cap, the plate towards the axis
        mim_box = vb_cap[0].dbbox()
        placed = side.place(vb_cap, -SCT_HALF + 0.5 + vb_cap[1]["c1"][1].left, y_strap - S_STRAP / 2 - 1.0 - mim_box.top, flip_x=True)
        found["vb_cap"] = placed
        tank["sides"].append((side, found))

    # sct down the axis onto both VB caps' plates
    plates = [found["vb_cap"].pin("c1") for _, found in tank["sides"]]
    core.rect("met4", -SCT_HALF, plates[0].bottom, SCT_HALF, SCT_JOIN[1])
    tank["sct_bottom"] = plates[0].bottom
    return tank


COLUMN_GAP = 1.2
SUPPLY_WIDTH = 2.0


def _edges(core, tank):
    """Bank bits, the banks' vb and vss, the tank's vss corridors and the bundle that joins both halves below the banks."""
    kit = core.kit
    banks = [(side, found[name]) for side, found in tank["sides"] for name in ("bank_p", "bank_s")]
    outer = max(abs(part.box.left) for _, part in banks)
    bands = [kit.snap(outer + COLUMN_GAP + bit * BUS_PITCH) for bit in range(sizing.BITS)]
    vcore_x = (bands[-1] + COLUMN_GAP + BUS / 2, bands[-1] + COLUMN_GAP + BUS / 2 + SUPPLY_WIDTH)
    vss_x = (vcore_x[1] + COLUMN_GAP, vcore_x[1] + COLUMN_GAP + SUPPLY_WIDTH)
    lowest = min(part.box.bottom for _, part in banks)
    bundle_top = kit.snap(lowest - 2.0 - sizing.BITS * BUS_PITCH)
    lines = {"vss": (bundle_top - SUPPLY_WIDTH, bundle_top), "vcore": (bundle_top - 2 * SUPPLY_WIDTH - GAP, bundle_top - SUPPLY_WIDTH - GAP)}
    for bit in range(sizing.BITS):
        top = lines["vcore"][0] - GAP - bit * BUS_PITCH
        lines[f"band{bit}"] = (top - BUS, top)
    top_of = {side.sign: max(part.box.top for s, part in banks if s is side) for side, _ in tank["sides"]}

    for side, found in tank["sides"]:
        column_top = top_of[side.sign]

        # bits: a met2 drop from each gate connector's foot to a met3 bus under the bank
        for name in ("bank_p", "bank_s"):
            part = found[name]
            base = part.box.bottom
            for bit in range(sizing.BITS):
                gate = side.left_of(part.pin(f"bit{bit}"))
                bus = (base - 1.0 - bit * BUS_PITCH - BUS, base - 1.0 - bit * BUS_PITCH)
                side.rect("met2", gate.left, gate.bottom, gate.right, gate.bottom + 0.32)
                side.core.canvas.via("met1", "met2", *side.box(gate.left, gate.bottom, gate.right, gate.bottom + 0.32))
                side.rect("met2", gate.left, bus[0], gate.right, gate.bottom + 0.32)
                side.rect("met3", -bands[bit] - BUS / 2, bus[0], gate.right, bus[1])
                side.stack("met2", "met3", gate.left, bus[0], gate.right, bus[1])
                side.stack("met2", "met3", -bands[bit] - BUS / 2, bus[0], -bands[bit] + BUS / 2, bus[1])

            # vb on to the vcore column, vss on to its column and the corridor
            vb = side.left_of(part.pin("vb"))
            side.rect("met3", -vcore_x[1], vb.bottom, vb.left + 1.0, vb.top)
            side.stack("met3", "met4", -vcore_x[1], vb.bottom, -vcore_x[0], vb.top)
            vss = side.left_of(part.pin("vss"))
            side.rect("met1", -vss_x[1], vss.bottom, -CORRIDOR[0], vss.top)
            side.stack("met1", "met4", -vss_x[1], vss.bottom, -vss_x[0], vss.top)
            side.stack("met1", "met3", -CORRIDOR[1], vss.bottom, -CORRIDOR[0], vss.top)

        # the columns down to the bundle
        for bit, x in enumerate(bands):
            line = lines[f"band{bit}"]
            side.rect("met2", -x - BUS / 2, line[0], -x + BUS / 2, column_top)
            side.stack("met2", "met3", -x - BUS / 2, line[0], -x + BUS / 2, line[1])
        for net, (x0, x1) in (("vcore", vcore_x), ("vss", vss_x)):
            line = lines[net]
            side.rect("met4", -x1, line[0], -x0, column_top)
            side.core.canvas.via("met3", "met4", *side.box(-x1, line[0], -x0, line[1]))

        # tank vss corridor: padding tongues, VB cap tongues and the tail
        pad = side.left_of(found["pad_p"].pin("c0"))
        side.rect("met3", -CORRIDOR[1], pad.bottom, pad.right, pad.top)
        vb_tongue = side.left_of(found["vb_cap"].pin("c0"))
        side.rect("met3", -CORRIDOR[1], vb_tongue.center().y - 1.0, vb_tongue.right, vb_tongue.center().y + 1.0)
        side.rect("met3", -CORRIDOR[1], lines["vss"][0], -CORRIDOR[0], pad.top)
        y0, y1 = tank["tail_vss"]
        side.rect("met2", -CORRIDOR[1], y0, 0.0, y1)
        side.core.canvas.via("met2", "met3", *side.box(-CORRIDOR[1], y0, -CORRIDOR[0], y1))

    # both halves' lines, and the pins at the left end
    span = vss_x[1]
    for net, (y0, y1) in lines.items():
        core.rect("met3", -span, y0, span, y1)
        core.pin("met3", net, -span, y0, -span + SUPPLY_WIDTH, y1)

    # the secondary paddings' tongues, joined across the axis and up to the tail's vss bar
    tongues = [found["pad_s"].pin("c0") for _, found in tank["sides"]]
    y0, y1 = tongues[0].center().y - 1.0, tongues[0].center().y + 1.0
    core.rect("met3", tongues[0].left, y0, tongues[1].right, y1)
    core.rect("met3", -0.25, y0, 0.25, tank["tail_vss"][1])
    core.canvas.via("met2", "met3", -0.25, tank["tail_vss"][0], 0.25, tank["tail_vss"][1])
    return {"lines": lines, "span": span}


TRACK = 0.6
TUNE_GAP = 2.4
TRACK_PITCH = 1.5
ROW_GAP = 2.5


class Channel:
    """Horizontal met3 tracks between two rows of primitives, reached by met4 verticals from the pins."""

    def __init__(self, core, top, nets):
        self.core = core
        self.y = {net: core.kit.snap(top - ROW_GAP / 2 - (index + 0.5) * TRACK_PITCH) for index, net in enumerate(nets)}
        self.bottom = top - ROW_GAP - len(nets) * TRACK_PITCH
        self.spans = {net: [] for net in nets}

    def drop(self, net, box, metal, width=0.5):
        """A via stack on the pin box (in lo_core's frame) and a met4 vertical from it to the net's track."""
        core = self.core
        y = self.y[net]
        cx = box.center().x
        narrow = min(width, box.width()) / 2
        half = width / 2
        if metal == "met3":
            height = min(box.height(), 1.0)
            y0 = box.center().y - height / 2 if box.height() < 1.0 else (box.top - height if y > box.top else box.bottom)
            core.stack("met3", "met4", cx - narrow, y0, cx + narrow, y0 + height)
        else:
            y0 = box.center().y - 0.5
            core.stack(metal, "met4", cx - narrow, y0, cx + narrow, y0 + 1.0)
        lo, hi = sorted((y0 + 0.5, y))
        core.rect("met4", cx - half, lo - 0.5, cx + half, hi + TRACK / 2)
        core.canvas.via("met3", "met4", cx - half, y - TRACK / 2, cx + half, y + TRACK / 2)
        self.spans[net].append((cx - half, cx + half))

    def reach(self, net, x):
        """The track runs on to x (a port or a column)."""
        self.spans[net].append((x, x))

    def finish(self):
        for net, spans in self.spans.items():
            if len(spans) < 2:
                raise LayoutError(f"track {net} joins {len(spans)} pin")
            left, right = min(a for a, _ in spans), max(b for _, b in spans)
            y = self.y[net]
            self.core.rect("met3", left, y - TRACK / 2, right, y + TRACK / 2)


def _row(core, parts, row, top):
    """Places (key, primitive, x) side by side, centred on one line under TOP; returns the row's bottom."""
    height = max(item[0].dbbox().height() for _, item, _ in row)
    for key, item, x in row:
        parts[key] = core.place(*item, x, top - height / 2 - item[0].dbbox().center().y)
    return top - height


def _lower(core, lib, design, values, tank, edges, buf_ends):
    kit = core.kit
    span = edges["span"]
    vss_column = (-span, -span + SUPPLY_WIDTH)
    rep = lib.mirror("replica", "nfet", design.replica_w, design.pair_l, design.replica_fingers, design.replica_ratio)
    rep_r = lib.resistor("replica_r", "high", sizing.TAIL_WIDTH, values["rep_r_l"], sizing.REPLICA_SEGMENTS)
    feed = lib.resistor("feed", "xhigh", sizing.BIAS_WIDTH, sizing.BIAS_LENGTH, 1)
    source = lib.mirror("source", "pfet", design.source_mirror_w, design.source_mirror_l, design.source_mirror_fingers, sizing.SOURCE_RATIO)
    split = lib.mirror("split", "nfet", design.split_mirror_w, design.tail_mirror_l, design.split_mirror_fingers, sizing.SPLIT_RATIO)
    tail = lib.mirror("buffer_tail", "nfet", design.tail_mirror_w, design.tail_mirror_l, design.tail_mirror_fingers, design.tail_mirror_ratio)
    gate_r = lib.resistor("gate_r", "xhigh", sizing.BIAS_WIDTH, values["bias_l"], 1)
    upper = lib.resistor("divider_top", "xhigh", sizing.BIAS_WIDTH, values["bias_l"], sizing.BIAS_TOP)
    lower = lib.resistor("divider_bottom", "xhigh", sizing.BIAS_WIDTH, values["bias_l"], sizing.BIAS_BOTTOM)
    buffer = lib.pair("buffer", design.buffer_w, design.buffer_l, design.buffer_fingers)
    tune_p = lib.mim("tune_p", values["tune_p_side"])
    tune_s = lib.mim("tune_s", values["tune_s_side"])

    # feed resistor on the axis under the VB caps, its head on sct
    plates = [found["vb_cap"].pin("c1") for _, found in tank["sides"]]
    box = feed[0].dbbox()
    part = core.place(*feed, 0.0, min(p.bottom for p in plates) - 2.0 - box.top)
    head = part.pin("n")
    core.stack("met1", "met4", head.left, head.center().y - 0.5, head.right, head.center().y + 0.5)
    core.rect("met4", -SCT_HALF, head.center().y - 0.5, SCT_HALF, tank["sct_bottom"])
    parts = {"feed": part}

    # row 1: replica resistor and mirror, source and split mirrors
    lines = edges["lines"]
    bottom = min(y0 for y0, _ in lines.values())
    channel_a = Channel(core, bottom, ["rs", "vrep", "bsrc"])
    row = [("replica_r", rep_r, -70.0), ("replica", rep, -35.0), ("source", source, 30.0), ("split", split, 62.0)]
    row_bottom = _row(core, parts, row, channel_a.bottom)

    # row 2: buffer tail mirror, gate and divider resistors
    channel_b = Channel(core, row_bottom, ["vbuf", "ibias", "bbias"])
    row = [("buffer_tail", tail, -62.0), ("gate_r1", gate_r, -18.0), ("gate_r2", gate_r, 18.0), ("divider_top", upper, 45.0), ("divider_bottom", lower, 70.0)]
    row_bottom = _row(core, parts, row, channel_b.bottom)

    # row 3: the buffer pair with its tuning caps, the pads on the bottom edge
    channel_c = Channel(core, row_bottom, ["btail", "bg", "vss"])
    box = buffer[0].dbbox()
    y_buffer = channel_c.bottom - box.top
    parts["buffer"] = core.place(*buffer, 0.0, y_buffer)
    connectors = [item.moved(0.0, y_buffer) for item in _met3(buffer[0])]
    channel_c.y["bg2"] = channel_c.y["bg"]
    channel_c.spans["bg2"] = []
    channel_c.y["bg1"] = channel_c.y.pop("bg")
    channel_c.spans["bg1"] = channel_c.spans.pop("bg")

    def rise(box, metal, y_line, x=None):
        """A met4 vertical from a pin up or down to one of the bundle's lines."""
        cx = box.center().x if x is None else x
        y0 = box.center().y - 0.5
        core.stack(metal, "met4", cx - 0.4, y0, cx + 0.4, y0 + 1.0)
        core.rect("met4", cx - 0.4, min(y0, y_line[0]), cx + 0.4, max(y0 + 1.0, y_line[1]))
        core.canvas.via("met3", "met4", cx - 0.4, y_line[0], cx + 0.4, y_line[1])

    # channel A: rs, vrep and bsrc, and the rises to vcore and vss
    pin = {key: (lambda name, key=key: parts[key].pin(name)) for key in parts}
    channel_a.drop("rs", pin["replica"]("s"), "met3")
    channel_a.drop("rs", pin["replica_r"]("p"), "met1")
    channel_a.drop("vrep", pin["replica"]("in"), "met3")
    channel_a.drop("vrep", pin["source"]("out"), "met3")
    channel_a.drop("vrep", pin["feed"]("p"), "met1")
    channel_a.drop("bsrc", pin["source"]("in"), "met3")
    channel_a.drop("bsrc", pin["split"]("out"), "met3")
    rise(pin["replica"]("out"), "met3", lines["vcore"])
    rise(pin["replica_r"]("n"), "met1", lines["vss"])
    rise(pin["split"]("s"), "met3", lines["vss"])

    # channel B: vbuf, ibias and bbias, the first two on to the left edge
    channel_b.drop("vbuf", pin["source"]("s"), "met3")
    channel_b.drop("vbuf", pin["source"]("b"), "met1")
    channel_b.drop("vbuf", pin["divider_top"]("p"), "met1")
    channel_b.drop("ibias", pin["split"]("in"), "met3")
    channel_b.drop("ibias", pin["buffer_tail"]("in"), "met3")
    for key in ("gate_r1", "gate_r2", "divider_top", "divider_bottom"):
        channel_b.drop("bbias", pin[key]("n"), "met1")
    for net in ("vbuf", "ibias"):
        channel_b.reach(net, -span)
        y = channel_b.y[net]
        core.pin("met3", net, -span, y - TRACK / 2, -span + SUPPLY_WIDTH, y + TRACK / 2)

    # channel C: btail, the buffer's gates and vss
    buffer_box = parts["buffer"]
    channel_c.drop("btail", pin["buffer_tail"]("out"), "met3")
    for connector in (connectors[4], connectors[5]):
        channel_c.drop("btail", db.DBox(connector.left, connector.center().y + 3.0, connector.right, connector.center().y + 4.5), "met3")
    channel_c.drop("bg1", pin["gate_r1"]("p"), "met1")
    channel_c.drop("bg2", pin["gate_r2"]("p"), "met1")
    landing = (y_buffer + 5.0, y_buffer + 7.5)
    channel_c.drop("bg1", db.DBox(connectors[1].left, landing[0], connectors[1].right, landing[1]), "met3")
    channel_c.drop("bg2", db.DBox(connectors[8].left, landing[0], connectors[8].right, landing[1]), "met3")
    channel_c.drop("vss", pin["buffer_tail"]("s"), "met3")
    channel_c.drop("vss", pin["divider_bottom"]("p"), "met1")
    ring = pin["buffer"]("b")
    channel_c.drop("vss", db.DBox(-0.5, ring.bottom, 0.5, ring.top), "met1")

    # the coupling caps' plates across to the corridors and down to the gate tracks
    for side, found in tank["sides"]:
        plate = found["coupling_plate"]
        y = plate.center().y
        side.rect("met4", -CORRIDOR[1], y - 0.5, plate.left + 0.5, y + 0.5)
        track = channel_c.y[side.nets["bg"]]
        side.rect("met4", -CORRIDOR[1], track - TRACK / 2, -CORRIDOR[0], y + 0.5)
        side.core.canvas.via("met3", "met4", *side.box(-CORRIDOR[1], track - TRACK / 2, -CORRIDOR[0], track + TRACK / 2))
        channel_c.spans[side.nets["bg"]].append(tuple(sorted((side.x(-CORRIDOR[1]), side.x(-CORRIDOR[0])))))

    # drains: stubs out to the trunks that come up from the pads, tuning caps under the stubs
    stub = (y_buffer + STUB_REACH[0], y_buffer + STUB_REACH[1])
    tune_box = tune_s[0].dbbox()
    tune_p_box = tune_p[0].dbbox()
    plate_p = tune_p[1]["c1"][1]
    y_tune_p = kit.snap(stub[0] - 1.0 - plate_p.top)
    tune_p_bottom = y_tune_p + tune_p_box.bottom
    edge = kit.snap(min(y_buffer + buffer[0].dbbox().bottom, tune_p_bottom) - MIM_GAP - VIA4_CLEAR - VIA4_LANDING - tune_box.height() - 1.0 - MIM_GAP)
    vss_bottom = (edge, edge + 1.0)
    core.rect("met3", -span, vss_bottom[0], span, vss_bottom[1])
    for sign, nets, d_index in ((-1, {"d": "bd1", "o": "outp", "p": "p1"}, 3), (1, {"d": "bd2", "o": "outn", "p": "p2"}, 6)):
        side = Side(core, sign, nets)
        d_connector = side.left_of(connectors[d_index])
        d_left, d_right = sorted(side.x(x) for x in buf_ends["p1" if sign < 0 else "p2"])
        o_left, o_right = sorted(side.x(x) for x in buf_ends["s1" if sign < 0 else "s2"])
        side.rect("met4", d_left, stub[0], d_connector.right, stub[1])
        side.stack("met3", "met4", d_connector.left, stub[0], d_connector.right, stub[1])
        side.rect("met5", d_left, edge, d_right, stub[1])
        side.core.canvas.via("met4", "met5", *side.box(d_left, stub[0], d_right, stub[1]))
        core.pin("met5", nets["d"], *side.box(d_left, edge, d_right, edge + PAD_DEPTH))

        placed = side.place(tune_p, -buffer[0].dbbox().right - TUNE_GAP + tune_p_box.left, y_tune_p, flip_x=True)
        plate = side.left_of(placed.pin("c1"))
        side.rect("met4", plate.left, plate.top, plate.right, stub[0])
        tongue = side.left_of(placed.pin("c0"))
        side.rect("met3", tongue.left, vss_bottom[0], tongue.right, tongue.top)

        placed = side.place(tune_s, (o_left + o_right) / 2 - tune_s[1]["c1"][1].center().x, edge + 1.0 + MIM_GAP - tune_box.bottom, flip_x=True)
        plate = side.left_of(placed.pin("c1"))
        landing = (plate.top + VIA4_CLEAR, plate.top + VIA4_CLEAR + VIA4_LANDING)
        side.rect("met4", max(o_left, plate.left), plate.top - 0.5, min(o_right, plate.right), landing[1])
        side.rect("met5", o_left, edge, o_right, landing[1])
        side.core.canvas.via("met4", "met5", *side.box(max(o_left, plate.left), landing[0], min(o_right, plate.right), landing[1]))
        core.pin("met5", nets["o"], *side.box(o_left, edge, o_right, edge + PAD_DEPTH))
        tongue = side.left_of(placed.pin("c0"))
        side.rect("met3", tongue.left, vss_bottom[0], tongue.right, tongue.top)

        # vss spine from the bottom line through channel C to the bundle
        spine = (-120.0, -118.0)
        side.rect("met4", spine[0], vss_bottom[0], spine[1], lines["vss"][1])
        side.core.canvas.via("met3", "met4", *side.box(spine[0], vss_bottom[0], spine[1], vss_bottom[1]))
        side.core.canvas.via("met3", "met4", *side.box(spine[0], lines["vss"][0], spine[1], lines["vss"][1]))
        channel_c.spans["vss"].append(tuple(sorted((side.x(spine[0]), side.x(spine[1])))))
        y = channel_c.y["vss"]
        side.core.canvas.via("met3", "met4", *side.box(spine[0], y - TRACK / 2, spine[1], y + TRACK / 2))

    for channel in (channel_a, channel_b, channel_c):
        channel.finish()
    return parts


def draw(kit, layout, values, run_dir, name=NAME):
    design = sizing.design_from(values)
    core = Core(kit, layout, name)
    lib = Library(kit, layout, values, run_dir)
    lo_ends = lead_ends(kit, design.geometry(), "transformer_lo")
    buf_ends = lead_ends(kit, design.buffer_geometry(), "transformer_buf")
    tank = _tank(core, lib, design, values, lo_ends)
    edges = _edges(core, tank)
    lower = _lower(core, lib, design, values, tank, edges, buf_ends)
    return core, tank


def build(kit, layout, run_dir, name=NAME, path=sizes.PATH):
    core, _ = draw(kit, layout, sizes.read(path), Path(run_dir), name)
    return core.top


def write_routes(core, path):
    """The tank routes as drawn, for the transformer model."""
    text = json.dumps({"cell": core.top.name, "nets": core.routes}, indent=1)
    Path(path).write_text(text + "\n")


def main(argv=None):
    import argparse
    import sys

    from mostrix.kits import KitError, get_kit
    from mostrix.magic import MagicError

    parser = argparse.ArgumentParser(prog="python -m mostrix.lo.layout")
    parser.add_argument("--kit", default="sky130")
    parser.add_argument("--sizes", default=str(sizes.PATH))
    parser.add_argument("--out", default="build/gds")
    parser.add_argument("--runs", default="build/magic")
    args = parser.parse_args(argv)
    try:
        kit = get_kit(args.kit)
        layout = db.Layout()
        layout.dbu = 0.001
        core, _ = draw(kit, layout, sizes.read(args.sizes), Path(args.runs) / NAME)
        out = Path(args.out)
        out.mkdir(parents=True, exist_ok=True)
        layout.write(str(out / f"{NAME}.gds"))
        write_routes(core, out / f"{NAME}.routes.json")
    except (KitError, LayoutError, MagicError, sizes.SizesError) as error:
        print(f"lo_core: {error}", file=sys.stderr)
        return 1
    box = core.top.dbbox()
    print(f"{NAME}: {out / (NAME + '.gds')} {box.width():.2f} x {box.height():.2f} um")
    return 0


if __name__ == "__main__":
    raise SystemExit(main())
