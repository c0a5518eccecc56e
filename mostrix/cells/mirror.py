"""1:N current mirror with the reference (A) and output (B) units interleaved in common centroid.

Each row is a palindrome of two-finger units, so both devices share the row's centre, and a
second row repeats the first mirrored about the x axis. The reference is diode-connected
inside the cell: its drain, and every gate, is the port in.
"""

from mostrix.cells import rows as matched
from mostrix.layout import LayoutError

# the fixed list of sizes in prim_sky130, with the ends of every range
SIGNED_OFF = {
    "mirror": {"mos": "nfet", "w": 2.5, "l": 1.0, "fingers": 4, "ratio": 4, "rows": 2},
    "mirror_p": {"mos": "pfet", "w": 3.0, "l": 0.5, "fingers": 2, "ratio": 2, "rows": 1},
    "mirror_min": {"mos": "nfet", "w": 2.34, "l": 0.15, "fingers": 2, "ratio": 2, "rows": 1},
    "mirror_max": {"mos": "pfet", "w": 10.0, "l": 4.0, "fingers": 4, "ratio": 8, "rows": 2},
    "mirror_wide": {"mos": "nfet", "w": 2.34, "l": 0.5, "fingers": 16, "ratio": 1, "rows": 1},
    "mirror_long": {"mos": "nfet", "w": 5.0, "l": 0.5, "fingers": 2, "ratio": 40, "rows": 1},
    "mirror_long_p": {"mos": "pfet", "w": 2.34, "l": 0.15, "fingers": 4, "ratio": 40, "rows": 2},
}

PORTS = ("in", "out", "s", "b")

CONNECTORS = [("s", 0.8, "s"), ("in", 0.8, "out"), ("out", 0.8, "in")]

FINGERS_MAX = 16
RATIO_MAX = 40
UNITS_MAX = 41


def unit_pattern(reference, output):
    """A palindrome of reference (A) and output (B) units, the reference spread evenly."""
    half = (reference + output) // 2
    centre = []
    if (reference + output) % 2:
        centre = ["A"] if reference % 2 else ["B"]
    left = ["B"] * half
    pairs = reference // 2
    for index in range(pairs):
        left[half - 1 - ((2 * index + 1) * half) // (2 * pairs)] = "A"
    return left + centre + left[::-1]


def check(kit, mos, w, l, fingers, ratio, rows):
    if mos not in ("nfet", "pfet"):
        raise LayoutError(f"mirror device must be 'nfet' or 'pfet', not {mos!r}")
    matched.check_size(kit, "mirror", mos, w, l)
    if rows not in (1, 2):
        raise LayoutError(f"mirror is drawn in 1 or 2 rows, not {rows}")
    if not isinstance(fingers, int) or not 2 <= fingers <= FINGERS_MAX or fingers % (2 * rows):
        raise LayoutError(
            f"mirror fingers = {fingers} must be from 2 to {FINGERS_MAX} and a multiple of {2 * rows}, "
            f"so that each of the {rows} rows holds whole two-finger units of the reference"
        )
    if not isinstance(ratio, int) or not 1 <= ratio <= RATIO_MAX:
        raise LayoutError(f"mirror ratio = {ratio} must be a whole number from 1 to {RATIO_MAX}")
    reference = fingers // 2 // rows
    output = ratio * reference
    if reference + output > UNITS_MAX:
        raise LayoutError(f"mirror has {reference + output} units in a row, more than {UNITS_MAX}; use fewer fingers, a lower ratio or two rows")
    if reference % 2 and output % 2:
        raise LayoutError(
            f"mirror with {reference} reference and {output} output units in a row can't be laid out in common centroid; "
            "make one of the two counts even"
        )


def draw(kit, layout, name, mos, w, l, fingers, ratio, rows, run_dir):
    check(kit, mos, w, l, fingers, ratio, rows)
    reference = fingers // 2 // rows
    pattern = unit_pattern(reference, ratio * reference)
    nets = {"A": ("in", "in"), "B": ("in", "out")}
    return matched.draw(kit, layout, name, mos, w, l, [pattern] * rows, nets, CONNECTORS, run_dir)


def build(kit, layout, run_dir, name="mirror", **sizes):
    values = dict(SIGNED_OFF["mirror"])
    values.update(SIGNED_OFF.get(name, {}))
    values.update(sizes)
    return draw(kit, layout, name, values["mos"], values["w"], values["l"], values["fingers"], values["ratio"], values["rows"], run_dir)
