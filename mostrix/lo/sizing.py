"""The oscillator core's design: the study's choices and every device size that follows from them.

The study (mostrix.lo.study) picks a Design and writes it, with the device sizes that
device_sizes derives, into mostrix/lo/sizes.spice. The lo_core schematic includes that file and
the layout reads it, so both hold the same sizes.
"""

from dataclasses import dataclass, fields

from mostrix.cells import bank, cross_pair, mim_cap, mirror, poly_resistor, transformer
from mostrix.layout import LayoutError
from mostrix.lo import sizes

BITS = 5

# Both transformers bring their leads out on the side that faces lo_core, so each drain
# lies beside the opposite gate.
LEADS = "one_side"

# The tail is four equal res_high_po segments in parallel, so that halving it is a change of
# length, and the replica's resistor is six of the same segments in series.
TAIL_WIDTH = 5.73
TAIL_SEGMENTS = 4
REPLICA_SEGMENTS = 6

# the secondary's centre tap is held by this much MIM
VB_CAP = 1000.0
VB_CAPS = 2

# The reference splits equally between the diodes of two nfet mirrors. One is the buffer's
# tail, and the other (1:1) feeds a pfet mirror (1:2) that gives the replica the whole reference.
# The tail's diode is two fingers of 10 um, which keeps its 1:40 output to 80 extracted
# devices. The split mirror's is four of 5 um, the same width, because a 1:1 mirror of
# one-unit rows can't be drawn in common centroid.
IBIAS = 50e-6
SPLIT_RATIO = 1
SOURCE_RATIO = 2

# The buffer's gate bias divides vbuf by equal res_xhigh_po segments, 7 of 12 below the tap
# for about 1.05 V, and each gate takes it through one more segment.
BIAS_WIDTH = 0.35
BIAS_LENGTH = 8.5
BIAS_TOP = 5
BIAS_BOTTOM = 7


@dataclass(frozen=True)
class Design:
    """The choices of the study, capacitances in fF and sizes in um."""

    outer: float = 400.0
    gap: float = 7.6
    lead: float = 27.6
    primary_turns: int = 2
    primary_width: float = 12.0
    primary_spacing: float = 2.0
    secondary_turns: int = 4
    secondary_width: float = 10.0
    secondary_spacing: float = 2.0
    pair_w: float = 5.0
    pair_l: float = 0.15
    pair_fingers: int = 32
    tail_length: float = 4.5
    replica_w: float = 5.0
    replica_fingers: int = 2
    replica_ratio: int = 3
    secondary_unit: float = 30.0
    secondary_switch_w: float = 8.0
    secondary_switch_fingers: int = 2
    primary_unit: float = 25.0
    primary_switch_w: float = 8.0
    primary_switch_fingers: int = 2
    primary_padding: float = 300.0
    secondary_padding: float = 300.0
    coupling: float = 100.0
    buffer_w: float = 5.0
    buffer_fingers: int = 8
    buffer_l: float = 0.15
    buffer_outer: float = 250.0
    buffer_gap: float = 6.0
    buffer_lead: float = 15.6
    buffer_primary_turns: int = 4
    buffer_primary_width: float = 6.0
    buffer_primary_spacing: float = 2.0
    buffer_secondary_turns: int = 3
    buffer_secondary_width: float = 8.0
    buffer_secondary_spacing: float = 2.0
    buffer_primary_tune: float = 190.0
    buffer_secondary_tune: float = 110.0
    source_mirror_w: float = 10.0
    source_mirror_l: float = 1.0
    source_mirror_fingers: int = 4
    tail_mirror_w: float = 10.0
    tail_mirror_l: float = 0.5
    tail_mirror_fingers: int = 2
    tail_mirror_ratio: int = 32
    split_mirror_w: float = 5.0
    split_mirror_fingers: int = 4

    def _geometry(self, prefix):
        def field(name):
            return getattr(self, prefix + name)

        return {
            "outer": field("outer"), "gap": field("gap"), "lead": field("lead"), "leads": LEADS,
            **{winding: {key: field(f"{winding}_{key}") for key in ("turns", "width", "spacing")} for winding in ("primary", "secondary")},
        }

    def _with_geometry(self, prefix, geometry):
        from dataclasses import replace

        values = {f"{prefix}{key}": geometry[key] for key in ("outer", "gap", "lead")}
        for winding in ("primary", "secondary"):
            values.update({f"{prefix}{winding}_{key}": geometry[winding][key] for key in ("turns", "width", "spacing")})
        return replace(self, **values)

    def geometry(self):
        """The oscillator's transformer as transformer.draw takes it."""
        return self._geometry("")

    def with_geometry(self, geometry):
        return self._with_geometry("", geometry)

    def buffer_geometry(self):
        """The buffer's transformer as transformer.draw takes it."""
        return self._geometry("buffer_")

    def with_buffer_geometry(self, geometry):
        return self._with_geometry("buffer_", geometry)

    def tail_current(self, reference=IBIAS):
        """The buffer's tail current (A): its mirror's share of the reference, times its ratio."""
        return reference / 2 * self.tail_mirror_ratio

def device_sizes(kit, design):
    """{parameter: value} of every device of lo_core, refused where a primitive can't draw it."""
    geometry = design.geometry()
    transformer.check(kit, **geometry)
    poly_resistor.check(kit, "high", TAIL_WIDTH, design.tail_length, 1)
    values = {
        "pair_w": design.pair_w * design.pair_fingers, "pair_l": design.pair_l, "pair_nf": design.pair_fingers,
        "tail_l": design.tail_length,
        "rep_in_w": design.replica_w * design.replica_fingers, "rep_in_nf": design.replica_fingers,
        "rep_out_w": design.replica_w * design.replica_fingers * design.replica_ratio,
        "rep_out_nf": design.replica_fingers * design.replica_ratio, "rep_l": design.pair_l,
        "rep_r_l": design.tail_length,
        "vb_cap_side": mim_cap.square_side(kit, VB_CAP), "vb_cap_m": VB_CAPS,
    }
    for prefix, unit, width, fingers in (
        ("cs", design.secondary_unit, design.secondary_switch_w, design.secondary_switch_fingers),
        ("cp", design.primary_unit, design.primary_switch_w, design.primary_switch_fingers),
    ):
        bank.check_array(kit, BITS, unit, width, fingers)
        for bit, weight in enumerate(bank.weights(BITS)):
            values[f"{prefix}{bit}_side"] = mim_cap.square_side(kit, unit * weight)
            values[f"{prefix}{bit}_w"] = round(width * fingers * weight, 6)
            values[f"{prefix}{bit}_nf"] = bank.switch_fingers(width, fingers, weight)[1]
    values["pad_p_side"] = mim_cap.square_side(kit, design.primary_padding)
    values["pad_s_side"] = mim_cap.square_side(kit, design.secondary_padding)

    # the buffer and its bias
    buffer_geometry = design.buffer_geometry()
    transformer.check(kit, **buffer_geometry)
    cross_pair.check(kit, design.buffer_w, design.buffer_l, design.buffer_fingers, 2)
    values["cc_side"] = mim_cap.square_side(kit, design.coupling)
    values["buf_w"] = design.buffer_w * design.buffer_fingers
    values["buf_nf"] = design.buffer_fingers
    values["buf_l"] = design.buffer_l
    values["tune_p_side"] = mim_cap.square_side(kit, design.buffer_primary_tune)
    values["tune_s_side"] = mim_cap.square_side(kit, design.buffer_secondary_tune)
    for prefix, mos, w, l, fingers, ratio in (
        ("ms", "pfet", design.source_mirror_w, design.source_mirror_l, design.source_mirror_fingers, SOURCE_RATIO),
        ("ma", "nfet", design.split_mirror_w, design.tail_mirror_l, design.split_mirror_fingers, SPLIT_RATIO),
        ("mt", "nfet", design.tail_mirror_w, design.tail_mirror_l, design.tail_mirror_fingers, design.tail_mirror_ratio),
    ):
        mirror_rows(kit, mos, w, l, fingers, ratio)
        values[f"{prefix}_in_w"] = round(w * fingers, 6)
        values[f"{prefix}_in_nf"] = fingers
        values[f"{prefix}_out_w"] = round(w * fingers * ratio, 6)
        values[f"{prefix}_out_nf"] = fingers * ratio
        values[f"{prefix}_l"] = l
    split, tail = design.split_mirror_w * design.split_mirror_fingers, design.tail_mirror_w * design.tail_mirror_fingers
    if abs(split - tail) > 1e-9:
        raise LayoutError(
            f"the split mirror's diode is {split:g} um wide and the tail mirror's {tail:g} um; they take equal shares "
            "of the reference only at the same width and length"
        )
    poly_resistor.check(kit, "xhigh", BIAS_WIDTH, BIAS_LENGTH, 1)
    values["bias_l"] = BIAS_LENGTH
    return values


def mirror_rows(kit, mos, w, l, fingers, ratio):
    """The rows (1 or 2) that the mirror primitive draws these sizes in, refused where neither can."""
    refusals = []
    for rows in (1, 2):
        try:
            mirror.check(kit, mos, w, l, fingers, ratio, rows)
            return rows
        except LayoutError as error:
            refusals.append(str(error))
    raise LayoutError(" and ".join(refusals))


def design_values(design):
    """The design's own fields as parameters named design_FIELD."""
    return {f"design_{field.name}": getattr(design, field.name) for field in fields(design)}


def design_from(values):
    """The Design that a sizes file records."""
    known = {field.name: field.type for field in fields(Design)}
    found = {}
    for name, value in values.items():
        if name.startswith("design_"):
            field = name[len("design_"):]
            if field not in known:
                raise sizes.SizesError(f"design_{field} is no field of the design")
            found[field] = int(value) if known[field] in (int, "int") else float(value)
    missing = sorted(set(known) - set(found))
    if missing:
        raise sizes.SizesError(f"the sizes give no {', '.join('design_' + name for name in missing)}")
    return Design(**found)


def write(kit, design, path=sizes.PATH):
    """Writes the sizes file of DESIGN and returns its path."""
    values = {**design_values(design), **device_sizes(kit, design)}
    path.write_text(sizes.render(values))
    return path
