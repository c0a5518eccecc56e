import importlib.util
import itertools
import subprocess
from pathlib import Path

import klayout.db as db
import pytest

from mostrix.build import build_cell
from mostrix.cells import transformer
from mostrix.kits import get_kit
from mostrix.layout import LayoutError

ROOT = Path(__file__).resolve().parent.parent


def drawn(kit, name="transformer", **changes):
    values = dict(transformer.SIGNED_OFF["transformer"])
    values.update(changes)
    layout = db.Layout()
    layout.dbu = 0.001
    cell, windings = transformer.draw(kit, layout, name, **values)
    return layout, cell, windings


@pytest.mark.parametrize("cell", sorted(transformer.SIGNED_OFF))
def test_signed_off_cells(kit, tmp_path, cell):
    path, _ = build_cell(kit, cell, tmp_path / "gds", tmp_path / "runs")
    layout = db.Layout()
    layout.read(str(path))
    top = layout.cell(cell)
    found = {}
    for index in layout.layer_indexes():
        for shape in top.shapes(index).each():
            if shape.is_text():
                found[shape.text_string] = layout.get_info(index)
    assert sorted(found) == sorted(transformer.PORTS)
    assert {(info.layer, info.datatype) for info in found.values()} == {kit.layer("met5_label")}

    # one marker at the outer end of each half-winding, each one lead wide
    markers = list(db.Region(top.begin_shapes_rec(layout.layer(*kit.layer("met5_res")))).merged().each())
    assert len(markers) == 4
    sizes = sorted(tuple(sorted((round(m.bbox().width() * layout.dbu, 3), round(m.bbox().height() * layout.dbu, 3)))) for m in markers)
    spec = transformer.SIGNED_OFF[cell]
    widths = [spec["primary"]["width"]] * 2 + [spec["secondary"]["width"]] * 2
    assert sizes == sorted(tuple(sorted((width, transformer.MARKER))) for width in widths)


@pytest.mark.parametrize("turns", [1, 2, 3, 4])
def test_halves_are_equal_and_visit_every_ring(kit, turns):
    _, _, windings = drawn(kit, secondary={"turns": turns, "width": 8.0, "spacing": 2.0})
    secondary = windings["secondary"]
    first, second = (sum(segment.length for segment in half) for half in secondary.halves)
    assert first == pytest.approx(second, abs=1e-6)

    # every ring's four sides are walked once in each half's direction, so the path is a spiral
    tracks = {round(abs(segment.y0), 3) for half in secondary.halves for segment in half if segment.y0 == segment.y1}
    for ring in range(turns):
        assert round(transformer.ring_half_size(280.0, 8.0, 2.0, ring), 3) in tracks
    for half in secondary.halves:
        for segment in half:
            assert segment.x0 == segment.x1 or segment.y0 == segment.y1
            assert segment.layer in ("met5", "met4")


def test_primary_turns_to_face_left(kit):
    _, cell, windings = drawn(kit)
    start = windings["primary"].halves[0][0]
    assert start.x0 < -windings["secondary"].outer / 2
    assert windings["secondary"].halves[0][0].y0 < -windings["secondary"].outer / 2


# the least outer size that holds the primary's centre tap with leads on one side
ONE_SIDE_TAP = {
    "outer": 340.0, "gap": 5.6, "lead": 23.6, "leads": "one_side",
    "primary": {"turns": 4, "width": 8.0, "spacing": 1.6}, "secondary": {"turns": 3, "width": 20.0, "spacing": 1.6},
}


def pins(layout, cell, kit):
    return {shape.text_string: shape.text.trans.disp.to_dtype(layout.dbu)
            for shape in cell.shapes(layout.layer(*kit.layer("met5_label"))).each()}


@pytest.mark.parametrize("cell", ["transformer_lo", "transformer_buf"])
def test_leads_on_one_side(kit, cell):
    layout, top, windings = drawn(kit, cell, **transformer.SIGNED_OFF[cell])
    found = pins(layout, top, kit)
    # the four terminals on the bottom edge, each pin a lead's width tall
    spec = transformer.SIGNED_OFF[cell]
    widths = {"p": spec["primary"]["width"], "s": spec["secondary"]["width"]}
    edges = [found[name].y - widths[name[0]] / 2 for name in ("p1", "p2", "s1", "s2")]
    assert max(edges) - min(edges) < 1e-6
    assert found["pct"].y > 0 > found["p1"].y

    # each drain beside the opposite gate, the primary's leads outside the secondary's
    assert found["p1"].x < found["s1"].x < found["s2"].x < found["p2"].x
    assert abs(found["p1"].x + found["p2"].x) < 1e-6
    assert found["s2"].x - found["p1"].x <= 50.0
    assert found["p2"].x - found["s1"].x <= 50.0

    # the model sees the leads' jog, which runs on met4 under the secondary
    lead = windings["primary"].halves[0][:4]
    assert [segment.layer for segment in lead][:3] == ["met5", "met4", "met4"]
    assert lead[2].y0 == lead[2].y1 and lead[2].x1 > lead[2].x0


@pytest.mark.parametrize("changes, message", [
    ({"secondary": {"turns": 5, "width": 8.0, "spacing": 2.0}}, "secondary turns = 5 must be a whole number from 1 to 4"),
    ({"primary": {"turns": 0, "width": 8.0, "spacing": 2.0}}, "primary turns = 0 must be a whole number from 1 to 4"),
    ({"primary": {"turns": True, "width": 8.0, "spacing": 2.0}}, "primary turns = True must be a whole number"),
    ({"primary": {"turns": 2, "width": 1.59, "spacing": 2.0}}, r"primary width = 1.59 um is outside 1.6 to 20.0 um"),
    ({"secondary": {"turns": 1, "width": 20.01, "spacing": 2.0}}, r"secondary width = 20.01 um is outside 1.6 to 20.0 um"),
    ({"secondary": {"turns": 4, "width": 8.0, "spacing": 1.59}}, "under the 1.6 um met5 spacing"),
    ({"secondary": {"turns": 4, "width": 8.005, "spacing": 2.0}}, "not an even number of 0.005 um grid steps"),
    ({"outer": 400.01}, r"outer = 400.01 um is outside 40 to 400 um"),
    ({"outer": 39.99, "primary": {"turns": 1, "width": 1.6, "spacing": 1.6}, "secondary": {"turns": 1, "width": 1.6, "spacing": 1.6}},
     r"outer = 39.99 um is outside 40 to 400 um"),
    ({"outer": 280.005}, "not an even number"),
    # the secondary's hole, then the primary's, one step under 8 (w + s)
    ({"outer": 155.99, "primary": {"turns": 1, "width": 1.6, "spacing": 1.6}},
     r"secondary of 4 turns of 8.0 um at 2.0 um leaves a hole of 79.990 um inside 155.990 um, under the 80.000 um"),
    ({"outer": 203.99}, r"primary of 2 turns of 8.0 um at 2.0 um leaves a hole of 79.990 um inside 115.990 um, under the 80.000 um"),
    ({"gap": 5.595}, r"gap = 5.595 um is under 5.600 um"),
    ({"gap": 6.0025}, r"gap = 6.0025 um is off the 0.005 um grid"),
    # the least lead where the primary's term is the larger, then where the secondary's is
    ({"lead": 19.595}, r"lead = 19.595 um is under 19.600 um, the larger of 19.600 um for the primary .* and 11.600 um for the secondary"),
    ({"lead": 11.595, "primary": {"turns": 2, "width": 2.0, "spacing": 2.0}},
     r"lead = 11.595 um is under 11.600 um, the larger of 7.600 um for the primary .* and 11.600 um for the secondary"),
    ({"outer": 247.45, "gap": 6.75, "lead": 15.51, "primary": {"turns": 1, "width": 2.96, "spacing": 2.47},
      "secondary": {"turns": 3, "width": 12.19, "spacing": 2.62}}, r"lead = 15.51 um is under 15.790 um"),
    ({"lead": 20.0025}, r"lead = 20.0025 um is off the 0.005 um grid"),
    # garbled sizes
    ({"outer": float("nan")}, r"outer = nan is not a finite number of um"),
    ({"lead": None}, r"lead = None is not a finite number of um"),
    ({"secondary": {"turns": 4, "width": "8", "spacing": 2.0}}, r"secondary width = '8' is not a finite number of um"),
    ({"primary": {"turns": 2, "width": 8.0}}, r"primary = .* must give exactly turns, width and spacing"),
    ({"primary": {"turns": 2, "width": 8.0, "spacing": 2.0, "shield": True}}, r"primary = .* must give exactly turns, width and spacing"),
    ({"leads": "left"}, r"leads = 'left' must be one of two_sides, one_side"),
    # leads on one side: the primary's centre tap one step past its hole
    (dict(ONE_SIDE_TAP, outer=339.99), r"primary's centre tap at x = 58.800 um, past the 58.795 um .* primary's 128.790 um hole"),
])
def test_refuses_what_it_cannot_draw(kit, changes, message):
    with pytest.raises(LayoutError, match=message):
        drawn(kit, **changes)


# just inside each end that the signed-off cells do not hold
@pytest.mark.parametrize("changes", [
    ONE_SIDE_TAP,
    {"gap": 5.6, "lead": 19.6},
    {"lead": 11.6, "primary": {"turns": 2, "width": 2.0, "spacing": 2.0}},
    {"outer": 156.0, "lead": 11.6, "primary": {"turns": 1, "width": 1.6, "spacing": 1.6}},
    {"outer": 204.0},
    {"outer": 40.0, "gap": 2.4, "lead": 6.8, "primary": {"turns": 1, "width": 1.6, "spacing": 1.6}, "secondary": {"turns": 1, "width": 1.6, "spacing": 1.6}},
    {"outer": 400.0, "lead": 23.6, "secondary": {"turns": 1, "width": 20.0, "spacing": 1.6}},
])
def test_just_inside_the_ends(kit, changes):
    drawn(kit, **changes)


@pytest.mark.parametrize("width, landing", [(1.6, 0.9), (1.63, 0.825), (1.64, 0.82), (8.0, 4.0)])
def test_crossed_tap_lands_at_its_port(kit, width, landing):
    # Half a width back from the port, unless the tap's met5 would fall under 4 um2. The met5
    # reaches half a width past both ends of its centreline.
    secondary = {"turns": 3, "width": width, "spacing": 2.0}
    lead = transformer.least_lead(kit, {"width": 1.6}, secondary)[0]
    _, _, windings = drawn(kit, outer=400.0, gap=2.4, lead=lead, primary={"turns": 1, "width": 1.6, "spacing": 1.6}, secondary=secondary)
    tap = windings["secondary"].tap
    assert [segment.layer for segment in tap] == ["met4", "met4", "met5"]
    assert tap[-1].y1 == pytest.approx(200.0 + lead)
    assert tap[-1].length == pytest.approx(landing)
    assert (tap[-1].length + width) * width >= 4.0 - 1e-9


def test_random_sizes_are_repeatable_and_accepted(kit):
    sizes, refused = transformer.random_sizes(kit, 40, 11)
    assert (sizes, refused) == transformer.random_sizes(kit, 40, 11)
    assert refused > 0
    for size in sizes:
        transformer.check(kit, **size)
    assert {size["secondary"]["turns"] for size in sizes} == {1, 2, 3, 4}
    assert {size["leads"] for size in sizes} == set(transformer.LEADS)


# Windings drawn over the accepted range, read back as metal
GEOMETRY_SEED = 7
GEOMETRY_COUNT = 200
SLIT = 0.01


class Conductor:
    """met5 and met4 of a drawn cell as merged pieces, joined where a via4 landing meets both."""

    def __init__(self, kit, layout, cell):
        self.dbu = layout.dbu
        self.regions = {
            name: db.Region(cell.begin_shapes_rec(layout.layer(*kit.layer(name)))).merged()
            for name in ("met5", "met4", "via4", "met5_res")
        }
        # the cuts of one landing merge into one box when each grows by just over half the cut spacing
        grow = round((kit.cuts["via4"]["space"] / 2 + 0.01) / self.dbu)
        self.landings = [polygon.bbox() for polygon in self.regions["via4"].sized(grow).merged().each()]
        self.pins = {shape.text_string: shape.text.trans.disp for shape in cell.shapes(layout.layer(*kit.layer("met5_label"))).each()}

    def pieces(self, removed):
        """Pin names grouped by the piece of metal that holds them, after removed ({layer: region}) is cut away."""
        polygons = []
        for layer in ("met5", "met4"):
            region = self.regions[layer] - removed[layer] if layer in removed else self.regions[layer]
            polygons += [(layer, polygon, polygon.bbox()) for polygon in region.each()]
        parent = list(range(len(polygons)))

        def root(index):
            while parent[index] != index:
                parent[index] = parent[parent[index]]
                index = parent[index]
            return index

        def holding(point, layer):
            return [index for index, (own, polygon, box) in enumerate(polygons) if own == layer and box.contains(point) and polygon.inside(point)]

        for landing in self.landings:
            joined = holding(landing.center(), "met5") + holding(landing.center(), "met4")
            for index in joined[1:]:
                parent[root(index)] = root(joined[0])
        groups = {}
        for name, point in self.pins.items():
            found = holding(point, "met5")
            groups.setdefault(root(found[0]) if found else name, set()).add(name)
        count = len({root(index) for index in range(len(polygons))})
        return sorted(sorted(group) for group in groups.values()), count

    def slit(self, segment, width):
        """A thin cut across a segment's trace at the middle of its longest stretch clear of corners and landings."""
        horizontal = segment.y0 == segment.y1
        low, high = sorted((segment.x0, segment.x1) if horizontal else (segment.y0, segment.y1))
        across = segment.y0 if horizontal else segment.x0
        clear = [(low + width / 2, high - width / 2)]
        for landing in self.landings:
            box = landing.to_dtype(self.dbu)
            side = (box.bottom, box.top) if horizontal else (box.left, box.right)
            if side[1] < across - width / 2 or side[0] > across + width / 2:
                continue
            start, end = (box.left, box.right) if horizontal else (box.bottom, box.top)
            clear = [part for lower, upper in clear for part in ((lower, min(upper, start - 0.2)), (max(lower, end + 0.2), upper))]
        clear = [(lower, upper) for lower, upper in clear if upper - lower > 4 * SLIT]
        if not clear:
            return None
        lower, upper = max(clear, key=lambda part: part[1] - part[0])
        middle, reach = (lower + upper) / 2, width / 2 + 0.5
        if horizontal:
            box = db.DBox(middle - SLIT / 2, across - reach, middle + SLIT / 2, across + reach)
        else:
            box = db.DBox(across - reach, middle - SLIT / 2, across + reach, middle + SLIT / 2)
        return db.Region(box.to_itype(self.dbu))


def geometry_faults(kit, size):
    layout = db.Layout()
    layout.dbu = 0.001
    cell, windings = transformer.draw(kit, layout, "probe", **size)
    conductor = Conductor(kit, layout, cell)
    faults = []

    # with the markers cut out, every pin is on a piece of its own
    groups, count = conductor.pieces({"met5": conductor.regions["met5_res"]})
    if groups != [[port] for port in sorted(transformer.PORTS)] or count != len(transformer.PORTS):
        faults.append(f"with the markers cut out the pins are on {groups}, of {count} pieces")

    # met5 pieces keep the met5 spacing
    for pair in conductor.regions["met5"].space_check(round(kit.rules["met5_space"] / layout.dbu)).each():
        faults.append(f"met5 pieces {pair.distance() * layout.dbu:.3f} um apart at {pair.first.bbox().center().to_dtype(layout.dbu)}")

    # Every piece of a half carries the winding's current, so cutting it parts the two
    # terminals, and cutting the tap parts its pin from both. A piece that touches a part of
    # the winding it should not leaves the cut bridged.
    for name, (first, second, tap) in (("primary", ("p1", "p2", "pct")), ("secondary", ("s1", "s2", "sct"))):
        winding = windings[name]
        for where, segments in (("half", winding.halves[0] + winding.halves[1]), ("tap", winding.tap)):
            for segment in segments:
                cut = conductor.slit(segment, winding.width)
                if cut is None:
                    continue
                groups, _ = conductor.pieces({segment.layer: cut})
                if where == "half":
                    bridged = any(first in group and second in group for group in groups)
                else:
                    bridged = any(tap in group and len(group) > 1 for group in groups)
                if bridged:
                    faults.append(f"{name} {where} cut on {segment.layer} at ({segment.x0:g}, {segment.y0:g}) to ({segment.x1:g}, {segment.y1:g}) is bridged")
    return faults


def corner_sizes(kit):
    """Both ends of width and outer, every turn count, the least spacing, gap and lead, where check() accepts them."""
    sizes = {}
    for outer, secondary_turns, primary_turns, secondary_width, primary_width, leads in itertools.product(
            (transformer.OUTER_MIN, transformer.OUTER_MAX), range(1, 5), range(1, 5), (1.6, transformer.WIDTH_MAX), (1.6, transformer.WIDTH_MAX),
            transformer.LEADS):
        primary = {"turns": primary_turns, "width": primary_width, "spacing": 1.6}
        secondary = {"turns": secondary_turns, "width": secondary_width, "spacing": 1.6}
        size = {"outer": outer, "gap": transformer.least_gap(kit, primary), "lead": transformer.least_lead(kit, primary, secondary)[0],
                "primary": primary, "secondary": secondary, "leads": leads}
        try:
            transformer.check(kit, **size)
        except LayoutError:
            continue
        sizes[f"corner_{outer:g}_s{secondary_turns}x{secondary_width:g}_p{primary_turns}x{primary_width:g}_{leads}"] = size
    return sizes


def geometry_sizes():
    kit = get_kit("sky130")
    sizes = dict(transformer.SIGNED_OFF)
    widest = transformer.SIGNED_OFF["transformer_max"]
    sizes.update({f"max_lead{lead:g}": dict(widest, lead=lead) for lead in (23.6, 30.0, 31.0, 32.0)})
    sizes["outer371"] = {
        "outer": 371.7, "gap": 12.005, "lead": 9.825,
        "primary": {"turns": 2, "width": 2.84, "spacing": 3.07},
        "secondary": {"turns": 4, "width": 5.93, "spacing": 2.42},
    }
    sizes.update(corner_sizes(kit))
    drawn_sizes, _ = transformer.random_sizes(kit, GEOMETRY_COUNT, GEOMETRY_SEED)
    sizes.update({f"random_{index:03d}": size for index, size in enumerate(drawn_sizes)})
    return [pytest.param(size, id=name) for name, size in sorted(sizes.items())]


def test_corners_hold_every_turn_count(kit):
    corners = corner_sizes(kit)
    assert len(corners) > 30
    for leads in transformer.LEADS:
        side = [size for size in corners.values() if size["leads"] == leads]
        for winding in ("primary", "secondary"):
            assert {size[winding]["turns"] for size in side} == {1, 2, 3, 4}
            assert {size[winding]["width"] for size in side} == {1.6, 20.0}
        assert {size["outer"] for size in side} == {40.0, 400.0}


def test_leads_on_one_side_stay_under_the_secondary(kit):
    # check() leaves this out, because a primary that fits in the secondary's hole leaves its leads room
    sizes = list(corner_sizes(kit).values()) + transformer.random_sizes(kit, GEOMETRY_COUNT, GEOMETRY_SEED)[0]
    sizes = [size for size in sizes if size["leads"] == "one_side"]
    assert len(sizes) > 50
    for size in sizes:
        lead_x, _ = transformer.one_side(kit, size["primary"], size["secondary"])
        secondary = size["secondary"]
        hole = 2 * transformer.ring_half_size(size["outer"], secondary["width"], secondary["spacing"], secondary["turns"] - 1) - secondary["width"]
        assert lead_x + size["primary"]["width"] / 2 + kit.rules["met5_space"] <= hole / 2 + 1e-9


@pytest.mark.parametrize("size", geometry_sizes())
def test_windings_are_whole_and_apart(kit, size):
    assert geometry_faults(kit, size) == []


def test_extracted_markers():
    # LVS does not compare resistor bodies, so the markers' width and length are held here
    result = subprocess.run(["signoff", "extract", "signoff/prim_sky130.toml", "transformer"], cwd=ROOT, capture_output=True, text=True)
    assert result.returncode == 0, result.stdout + result.stderr
    lines = (ROOT / "build/extracted/transformer.spice").read_text().splitlines()
    resistors = [line.split() for line in lines if line.startswith("R") and "res_generic_m5" in line]
    spec = transformer.SIGNED_OFF["transformer"]
    pairs = {frozenset(words[1:3]): dict(word.split("=") for word in words[4:]) for words in resistors}
    expected = {
        frozenset(("p1", "pct")): spec["primary"]["width"], frozenset(("p2", "pct")): spec["primary"]["width"],
        frozenset(("s1", "sct")): spec["secondary"]["width"], frozenset(("s2", "sct")): spec["secondary"]["width"],
    }
    assert set(pairs) == set(expected)
    for nets, width in expected.items():
        assert float(pairs[nets]["w"]) == pytest.approx(width)
        assert float(pairs[nets]["l"]) == pytest.approx(transformer.MARKER)


def test_sweep_writes_netlists_as_xschem_does():
    # the sweep's schematics are written as text, and must read as xschem netlists the signed-off cells
    loader = importlib.util.spec_from_file_location("sweep_transformer", ROOT / "scripts" / "sweep_transformer.py")
    sweep = importlib.util.module_from_spec(loader)
    loader.loader.exec_module(sweep)
    for cell, size in transformer.SIGNED_OFF.items():
        netlisted = (ROOT / "build" / "netlist" / f"{cell}.spice").read_text().splitlines()
        assert sweep.schematic(cell, size).splitlines()[1:] == netlisted[1:], cell
