"""met5 spiral transformer: a symmetric centre-tapped secondary around a symmetric centre-tapped primary.

Each winding is a square spiral of rings drawn as one centreline path from its first to its
second terminal. The path crosses from ring to ring in pairs at the side opposite the
terminals (rings 0-1, 2-3) and at the terminal side (rings 1-2), one of the two crossing
paths dipping to met4. Its midpoint, the centre tap, lies on the innermost ring. The
secondary has its terminals at the bottom. With leads on two sides the primary, inside it,
has its terminals at the left, and its leads pass under the secondary's left side on met4,
where no ring crosses. With leads on one side the primary's terminals are at the bottom
too, beside the secondary's, and its centre tap leaves at the top.
"""

import math
import random
from dataclasses import dataclass, field

import klayout.db as db

from mostrix.layout import Canvas, LayoutError, accepted_draws

# the fixed list of sizes in prim_sky130
SIGNED_OFF = {
    "transformer": {
        "outer": 280.0, "gap": 6.0, "lead": 20.0,
        "primary": {"turns": 2, "width": 8.0, "spacing": 2.0},
        "secondary": {"turns": 4, "width": 8.0, "spacing": 2.0},
    },
    "transformer_min": {
        "outer": 60.0, "gap": 3.2, "lead": 10.0,
        "primary": {"turns": 1, "width": 1.6, "spacing": 1.6},
        "secondary": {"turns": 1, "width": 1.6, "spacing": 1.6},
    },
    "transformer_max": {
        "outer": 400.0, "gap": 10.0, "lead": 30.0,
        "primary": {"turns": 4, "width": 6.0, "spacing": 3.0},
        "secondary": {"turns": 4, "width": 20.0, "spacing": 3.0},
    },
    "transformer_lo": {
        "outer": 400.0, "gap": 7.6, "lead": 27.6, "leads": "one_side",
        "primary": {"turns": 2, "width": 12.0, "spacing": 2.0},
        "secondary": {"turns": 4, "width": 10.0, "spacing": 2.0},
    },
    "transformer_buf": {
        "outer": 250.0, "gap": 6.0, "lead": 15.6, "leads": "one_side",
        "primary": {"turns": 4, "width": 6.0, "spacing": 2.0},
        "secondary": {"turns": 3, "width": 8.0, "spacing": 2.0},
    },
    "transformer_lead31": {
        "outer": 400.0, "gap": 10.0, "lead": 31.0,
        "primary": {"turns": 4, "width": 6.0, "spacing": 3.0},
        "secondary": {"turns": 4, "width": 20.0, "spacing": 3.0},
    },
}

PORTS = ("p1", "p2", "pct", "s1", "s2", "sct")
LEADS = ("two_sides", "one_side")

TURNS_MAX = 4
WIDTH_MAX = 20.0
OUTER_MIN = 40.0
OUTER_MAX = 400.0
MARKER = 2.0


@dataclass
class Segment:
    """A straight piece of a winding's centreline, in the cell's um."""

    x0: float
    y0: float
    x1: float
    y1: float
    layer: str

    @property
    def length(self):
        return abs(self.x1 - self.x0) + abs(self.y1 - self.y0)


@dataclass
class Winding:
    """One winding as drawn: its geometry, its two halves' paths for the lumped model, and its centre tap's path."""

    name: str
    turns: int
    width: float
    spacing: float
    outer: float
    inner: float
    halves: list = field(default_factory=list)
    tap: list = field(default_factory=list)
    vias: int = 0
    marker: tuple = ()


def ring_half_size(outer, width, spacing, ring):
    return outer / 2 - width / 2 - ring * (width + spacing)


def crossing_half_width(width, spacing):
    """Half the width of a crossing of two rings, from its centre to the end of its pieces."""
    return width / 2 + spacing + 1.5 * width + spacing


def _number(label, value):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise LayoutError(f"transformer {label} = {value!r} is not a finite number of um")
    return float(value)


def _winding_spec(name, spec):
    if not isinstance(spec, dict) or set(spec) != {"turns", "width", "spacing"}:
        raise LayoutError(f"transformer {name} = {spec!r} must give exactly turns, width and spacing")
    return spec["turns"], _number(f"{name} width", spec["width"]), _number(f"{name} spacing", spec["spacing"])


def check_winding(kit, name, turns, width, spacing, outer):
    rules = kit.rules
    if isinstance(turns, bool) or not isinstance(turns, int) or not 1 <= turns <= TURNS_MAX:
        raise LayoutError(f"transformer {name} turns = {turns} must be a whole number from 1 to {TURNS_MAX}")
    if not rules["met5_width"] - 1e-9 <= width <= WIDTH_MAX + 1e-9:
        raise LayoutError(f"transformer {name} width = {width} um is outside {rules['met5_width']} to {WIDTH_MAX} um")
    if spacing < rules["met5_space"] - 1e-9:
        raise LayoutError(f"transformer {name} spacing = {spacing} um is under the {rules['met5_space']} um met5 spacing")
    for label, value in (("width", width), ("spacing", spacing)):
        if not kit.on_grid(value / 2):
            raise LayoutError(f"transformer {name} {label} = {value} um is not an even number of {kit.grid} um grid steps")

    # the innermost ring must hold a crossing on each side and the centre tap's route
    inner = 2 * ring_half_size(outer, width, spacing, turns - 1) - width
    least = 2 * (crossing_half_width(width, spacing) + 2 * width + 2 * spacing)
    if inner < least - 1e-9:
        raise LayoutError(
            f"transformer {name} of {turns} turns of {width} um at {spacing} um leaves a hole of {inner:.3f} um "
            f"inside {outer:.3f} um, under the {least:.3f} um (8 x (width + spacing)) that its crossings need"
        )
    return inner


def least_gap(kit, primary):
    """The primary's leads land on met4 a met5 space inside the secondary."""
    return kit.rules["met5_space"] + primary["width"] / 2


def least_lead(kit, primary, secondary):
    """The least lead and its two terms, one set by each winding.

    Past the secondary a primary lead climbs back to met5 a met5 space out, and its marker
    lies beyond that via landing. A secondary lead's marker keeps a met5 space from ring 0.
    """
    space = kit.rules["met5_space"]
    terms = (space + 2 * primary["width"] + MARKER, space + secondary["width"] + MARKER)
    return max(terms), terms


def _reach(spec, side):
    """How far from the winding's axis its metal reaches where the axis crosses a side, in um.

    side "terminals" is the side of its leads, taken on either hand, and "far" the side
    opposite, taken on the right hand, where a centre tap leaves with leads on one side.
    """
    turns, width, spacing = spec["turns"], spec["width"], spec["spacing"]
    reach = [0.0]
    if side == "terminals":
        reach.append(1.5 * width + spacing)
        if turns >= 3:
            reach.append(2 * width + 2 * spacing)
    elif turns >= 2:
        reach.append(width + spacing)
    if (turns % 2 == 1) == (side == "far"):
        reach.append(2.5 * width + 2 * spacing if turns >= 3 else width / 2)
    return max(reach)


def one_side(kit, primary, secondary):
    """x of the primary's leads (either hand) and of its centre tap (right hand) with leads on one side.

    The primary's leads jog out on met4 past whatever the secondary has on its terminal
    side, and its centre tap rises on met4 past what the secondary has on the far side.
    The leads always stay under the secondary's bottom side, because a primary that fits
    in the secondary's hole leaves them room there. The tap is checked against the
    primary's own hole.
    """
    space = kit.rules["met5_space"]
    width = primary["width"]
    lead_x = width + primary["spacing"]

    def up(value):
        return round(math.ceil(value / kit.grid - 1e-6) * kit.grid, 6)

    leads = up(max(lead_x, width / 2 + space + _reach(secondary, "terminals")))
    tap = up(max(2 * lead_x, width / 2 + space + _reach(secondary, "far")))
    return leads, tap


def check(kit, outer, gap, lead, primary, secondary, leads="two_sides"):
    if leads not in LEADS:
        raise LayoutError(f"transformer leads = {leads!r} must be one of {', '.join(LEADS)}")
    outer, gap, lead = _number("outer", outer), _number("gap", gap), _number("lead", lead)
    secondary_turns, secondary_width, secondary_spacing = _winding_spec("secondary", secondary)
    primary_turns, primary_width, primary_spacing = _winding_spec("primary", primary)
    if not kit.on_grid(outer / 2):
        raise LayoutError(f"transformer outer = {outer} um is not an even number of {kit.grid} um grid steps")
    if not OUTER_MIN - 1e-9 <= outer <= OUTER_MAX + 1e-9:
        raise LayoutError(f"transformer outer = {outer} um is outside {OUTER_MIN:.0f} to {OUTER_MAX:.0f} um")
    if not kit.on_grid(gap):
        raise LayoutError(f"transformer gap = {gap} um is off the {kit.grid} um grid")
    if not kit.on_grid(lead):
        raise LayoutError(f"transformer lead = {lead} um is off the {kit.grid} um grid")
    inner = check_winding(kit, "secondary", secondary_turns, secondary_width, secondary_spacing, outer)
    primary_outer = inner - 2 * gap
    check_winding(kit, "primary", primary_turns, primary_width, primary_spacing, primary_outer)
    least = least_gap(kit, primary)
    if gap < least - 1e-9:
        raise LayoutError(
            f"transformer gap = {gap} um is under {least:.3f} um, the met5 spacing and half the primary's width, "
            f"the least that lets the primary's leads dip under the secondary"
        )

    least, (by_primary, by_secondary) = least_lead(kit, primary, secondary)
    if lead < least - 1e-9:
        raise LayoutError(
            f"transformer lead = {lead} um is under {least:.3f} um, the larger of {by_primary:.3f} um for the primary "
            f"(met5 spacing, twice its width and the marker) and {by_secondary:.3f} um for the secondary "
            f"(met5 spacing, its width and the marker)"
        )

    if leads == "one_side":
        space = kit.rules["met5_space"]
        width = primary["width"]
        _, tap_x = one_side(kit, primary, secondary)
        hole = 2 * ring_half_size(primary_outer, width, primary["spacing"], primary_turns - 1) - width
        room = hole / 2 - space - width / 2
        if tap_x > room + 1e-9:
            raise LayoutError(
                f"transformer with leads on one side raises the primary's centre tap at x = {tap_x:.3f} um, past the "
                f"{room:.3f} um that keep it inside the primary's {hole:.3f} um hole"
            )
    return primary_outer


# Random sizes are drawn over a box that holds every size check() accepts, and those it
# refuses are drawn again. No spacing past 48 um or gap past 184 um leaves a hole at outer
# 400 um, and the lead has no upper end, so its draws stop at an arbitrary 60 um.
DRAW_SPACING_MAX = 48.0
DRAW_GAP_MAX = 184.0
DRAW_LEAD_MAX = 60.0


def random_sizes(kit, count, seed):
    """count sizes drawn uniformly over what check() accepts, and the number of draws refused."""
    generator = random.Random(seed)

    def steps(low, high, step):
        return round(generator.randint(round(low / step), round(high / step)) * step, 6)

    def winding():
        return {
            "turns": generator.randint(1, TURNS_MAX),
            "width": steps(kit.rules["met5_width"], WIDTH_MAX, 2 * kit.grid),
            "spacing": steps(kit.rules["met5_space"], DRAW_SPACING_MAX, 2 * kit.grid),
        }

    def draw():
        return {
            "outer": steps(OUTER_MIN, OUTER_MAX, 2 * kit.grid),
            "gap": steps(0.0, DRAW_GAP_MAX, kit.grid),
            "lead": steps(0.0, DRAW_LEAD_MAX, kit.grid),
            "primary": winding(),
            "secondary": winding(),
            "leads": generator.choice(LEADS),
        }

    return accepted_draws(count, draw, lambda size: check(kit, **size))


class _Path:
    """A winding's centreline, drawn as it is walked, in the winding's own frame."""

    def __init__(self, x, y, layer):
        self.points = [(x, y)]
        self.layer = layer
        self.segments = []
        self.vias = []

    def to(self, x, y):
        x0, y0 = self.points[-1]
        if abs(x - x0) > 1e-9 or abs(y - y0) > 1e-9:
            self.segments.append(Segment(x0, y0, x, y, self.layer))
            self.points.append((x, y))

    def switch(self, layer):
        self.vias.append(self.points[-1])
        self.layer = layer


def _lead(path, x, start, sign, underpass, reverse, out=None):
    """Walks a lead along y from start (sign -1 runs down, +1 up) through its met4 underpass.

    With out the underpass jogs from x to out at its inner end, so the lead's outer part
    lies at x = out.
    """
    out = x if out is None else out
    stops = [start + sign * distance for distance in underpass]
    if not stops:
        return
    inner, outer = stops
    if reverse:
        path.to(out, outer)
        path.switch("met4")
        path.to(out, inner)
        path.to(x, inner)
        path.switch("met5")
    else:
        path.to(x, inner)
        path.switch("met4")
        path.to(out, inner)
        path.to(out, outer)
        path.switch("met5")


def walk(outer, turns, width, spacing, length, underpass, landing, out=None, far=None):
    """The centreline of a winding with its terminals at the bottom, and of its centre tap.

    length is the reach of every lead beyond the outer edge of ring 0, and underpass the span
    of that reach (from, to) that runs on met4. A centre tap that leaves on met4 climbs to
    met5 landing um short of its port. out moves the terminal leads' outer parts to x = +-out,
    and far sends the centre tap out at the top on met4 at x = far. Returns the terminal
    path from the first port to the second, the index of the first segment after the
    midpoint, and the centre tap's path from the midpoint to its port.
    """
    w, s = width, spacing
    a = [ring_half_size(outer, w, s, ring) for ring in range(turns)]
    e = w / 2 + s
    lead_x = w + s
    edge = a[0] + w / 2
    stops = underpass or ()

    start_x = -lead_x if out is None else -out
    path = _Path(start_x, -edge - length, "met5")
    _lead(path, -lead_x, -edge, -1, stops, reverse=True, out=start_x)
    path.to(-lead_x, -a[0])
    ring, side, midpoint, top = 0, "left", None, None
    while True:
        if side == "left":
            path.to(-a[ring], -a[ring])
            path.to(-a[ring], a[ring])
            partner = ring + 1 if ring % 2 == 0 else ring - 1
            if 0 <= partner < turns:
                if partner > ring:
                    path.to(-e, a[ring])
                    path.to(-e, a[partner])
                else:
                    path.to(-e - w - s, a[ring])
                    path.switch("met4")
                    path.to(e, a[ring])
                    path.to(e, a[partner])
                    path.switch("met5")
                ring = partner
            else:
                path.to(0.0, a[ring])
                midpoint, top = len(path.segments), True
            path.to(a[ring], a[ring])
            path.to(a[ring], -a[ring])
            side = "right"
        else:
            if ring == 0:
                break
            partner = ring + 1 if ring % 2 == 1 else ring - 1
            if 1 <= partner < turns:
                if partner > ring:
                    path.to(e, -a[ring])
                    path.switch("met4")
                    path.to(e, -a[partner])
                    path.to(-e - w - s, -a[partner])
                    path.switch("met5")
                else:
                    path.to(-e, -a[ring])
                    path.to(-e, -a[partner])
                ring = partner
            else:
                path.to(0.0, -a[ring])
                midpoint, top = len(path.segments), False
            side = "left"
    path.to(lead_x, -a[0])
    _lead(path, lead_x, -edge, -1, stops, reverse=False, out=-start_x)
    path.to(-start_x, -edge - length)

    # centre tap: straight out where no crossing lies between the midpoint and the outside,
    # else on met4 beside the crossings. A met4 tap runs under ring 0, so it climbs to met5 only
    # at its port. Any earlier and its met5 can reach back onto the ring, which shorts half the
    # winding without joining two nets.
    sign = 1 if top else -1
    inner = a[turns - 1]
    crossed = turns >= 3
    tap = _Path(0.0, sign * inner, "met5")
    if far is not None:
        tap.switch("met4")
        tap.to(far, sign * inner)
        tap.to(far, edge + length - landing)
        tap.switch("met5")
        tap.to(far, edge + length)
    elif crossed:
        side_x = lead_x + w + s
        tap.switch("met4")
        tap.to(side_x, sign * inner)
        tap.to(side_x, sign * (edge + length - landing))
        tap.switch("met5")
        tap.to(side_x, sign * (edge + length))
    else:
        _lead(tap, 0.0, sign * edge, sign, stops, reverse=False)
        tap.to(0.0, sign * (edge + length))
    return path, midpoint, tap


def _draw_path(canvas, path, width):
    half = width / 2
    for segment in path.segments:
        x0, x1 = sorted((segment.x0, segment.x1))
        y0, y1 = sorted((segment.y0, segment.y1))
        canvas.rect(segment.layer, x0 - half, y0 - half, x1 + half, y1 + half)
    for x, y in path.vias:
        canvas.via("met4", "met5", x - half, y - half, x + half, y + half)


def _transform(trans, segment):
    start = trans * db.DPoint(segment.x0, segment.y0)
    end = trans * db.DPoint(segment.x1, segment.y1)
    return Segment(start.x, start.y, end.x, end.y, segment.layer)


def _trim(path, distance):
    """The path without the first and last distance um, which lie beyond the markers."""
    segments = [Segment(s.x0, s.y0, s.x1, s.y1, s.layer) for s in path.segments]
    first, last = segments[0], segments[-1]
    first.y0 += distance if first.y1 > first.y0 else -distance
    last.y1 += distance if last.y0 > last.y1 else -distance
    return segments


def _winding(kit, layout, name, spec, outer, length, underpass, out=None, far=None):
    turns, width, spacing = spec["turns"], spec["width"], spec["spacing"]
    # A landing half a width from the port puts the via under the pin. Narrow traces pull it
    # back a little, or the tap's met5 would fall under the least met5 area (m5.4).
    landing = max(width / 2, math.ceil((kit.rules["met5_area"] / width - width) / kit.grid - 1e-6) * kit.grid)
    path, midpoint, tap = walk(outer, turns, width, spacing, length, underpass, landing, out, far)
    cell = layout.create_cell(name)
    canvas = Canvas(kit, layout, cell)
    _draw_path(canvas, path, width)
    _draw_path(canvas, tap, width)

    # markers across both terminal leads, a stub beyond each for the port
    edge = outer / 2 + length
    ends = {}
    for label, x in (("1", path.segments[0].x0), ("2", path.segments[-1].x1)):
        canvas.rect("met5_res", x - width / 2, -edge + width, x + width / 2, -edge + width + MARKER)
        ends[label] = (x - width / 2, -edge, x + width / 2, -edge + width)
    tip = tap.points[-1]
    sign = 1 if tip[1] > 0 else -1
    ends["ct"] = (tip[0] - width / 2, min(tip[1], tip[1] - sign * width), tip[0] + width / 2, max(tip[1], tip[1] - sign * width))

    segments = _trim(path, width + MARKER)
    info = Winding(
        name=name, turns=turns, width=width, spacing=spacing, outer=outer,
        inner=2 * ring_half_size(outer, width, spacing, turns - 1) - width,
        halves=[segments[:midpoint], segments[midpoint:]], tap=list(tap.segments), vias=len(path.vias), marker=(width, MARKER),
    )
    return cell, ends, info


def draw(kit, layout, name, outer, gap, lead, primary, secondary, leads="two_sides"):
    """Returns the cell and, for the lumped model, the two windings as drawn in the cell."""
    primary_outer = check(kit, outer, gap, lead, primary, secondary, leads)
    top = layout.create_cell(name)
    canvas = Canvas(kit, layout, top)

    band = secondary["turns"] * secondary["width"] + (secondary["turns"] - 1) * secondary["spacing"]
    secondary_cell, secondary_ends, secondary_info = _winding(kit, layout, f"{name}_secondary", secondary, outer, lead, ())
    canvas.place(secondary_cell)

    # With leads on two sides the primary turns so that its terminals face left, and its
    # leads dip to met4 under the secondary's left side. On one side they dip under the
    # bottom, jogging out past the secondary's leads, and the centre tap leaves at the top.
    space = kit.rules["met5_space"]
    width = primary["width"]
    underpass = (gap - space - width / 2, gap + band + space + width / 2)
    out, far = one_side(kit, primary, secondary) if leads == "one_side" else (None, None)
    primary_cell, primary_ends, primary_info = _winding(
        kit, layout, f"{name}_primary", primary, primary_outer, gap + band + lead, underpass, out, far)
    turn = db.DTrans(db.DTrans.R270) if leads == "two_sides" else db.DTrans()
    top.insert(db.DCellInstArray(primary_cell.cell_index(), turn))

    for port, (label, trans, ends) in {
        "p1": ("1", turn, primary_ends), "p2": ("2", turn, primary_ends), "pct": ("ct", turn, primary_ends),
        "s1": ("1", db.DTrans(), secondary_ends), "s2": ("2", db.DTrans(), secondary_ends), "sct": ("ct", db.DTrans(), secondary_ends),
    }.items():
        box = trans * db.DBox(*ends[label])
        canvas.pin("met5", port, box.left, box.bottom, box.right, box.top)

    primary_info.halves = [[_transform(turn, segment) for segment in half] for half in primary_info.halves]
    primary_info.tap = [_transform(turn, segment) for segment in primary_info.tap]
    primary_info.name, secondary_info.name = "primary", "secondary"
    return top, {"primary": primary_info, "secondary": secondary_info}


def build(kit, layout, run_dir=None, name="transformer", **parameters):
    values = {key: value for key, value in SIGNED_OFF["transformer"].items()}
    values.update(SIGNED_OFF.get(name, {}))
    values.update(parameters)
    top, _ = draw(kit, layout, name, **values)
    return top
