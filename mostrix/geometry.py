"""Geometry checks that read a drawn cell back from its GDS file."""

import argparse
import sys
from dataclasses import dataclass, field
from fractions import Fraction
from pathlib import Path

import klayout.db as db


class GeometryError(Exception):
    """Raised when the input cannot be checked at all (missing file, unknown cell, no gates)."""


@dataclass
class Result:
    ok: bool
    messages: list = field(default_factory=list)
    figures: dict = field(default_factory=dict)


TERMINALS = ("gate", "drain")
KINDS = ("p", "n")
RING_LAYERS = ("tap", "li1", "met1")
# Each contact row is measured against the first of its layers that forms a closed ring.
ROW_FRAMES = {"licon": ("tap", "li1", "met1"), "mcon": ("li1", "met1", "tap")}
SIDES = ("bottom", "top", "left", "right")


# ---------------------------------------------------------------------------------------------
# reading


def _load(gds_path, cell):
    path = Path(gds_path)
    if not path.is_file():
        raise GeometryError(f"{path}: no such file")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as exc:
        raise GeometryError(f"{path}: not a readable layout ({exc})") from None
    top = layout.cell(cell)
    if top is None:
        names = sorted(c.name for c in layout.top_cells())
        raise GeometryError(f"{path}: there is no cell {cell!r} (top cells: {', '.join(names) or 'none'})")
    return layout, top


def _layer(layout, kit, name):
    return layout.layer(*kit.layer(name))


def _um(value, dbu):
    return float(value) * dbu


def _format(value):
    text = f"{float(value):.4f}".rstrip("0").rstrip(".")
    return "0" if text in ("", "-0") else text


def _point(x, y, dbu):
    return f"({_format(_um(x, dbu))}, {_format(_um(y, dbu))})"


def _box(box, dbu):
    return f"({_format(_um(box.left, dbu))}, {_format(_um(box.bottom, dbu))})-({_format(_um(box.right, dbu))}, {_format(_um(box.top, dbu))})"


def _interior_point(polygon):
    # We take the vertex mean of the largest trapezoid because the bbox centre of an L-shaped or
    # ring polygon can lie outside it.
    best = max(polygon.decompose_trapezoids(), key=lambda p: p.area())
    points = list(best.each_point())
    return db.Point(
        round(sum(p.x for p in points) / len(points)),
        round(sum(p.y for p in points) / len(points)),
    )


def _area_moments(polygon):
    area = Fraction(0)
    mx = Fraction(0)
    my = Fraction(0)
    for piece in polygon.decompose_trapezoids():
        points = list(piece.each_point())
        a2 = 0
        cx6 = 0
        cy6 = 0
        for i, p in enumerate(points):
            q = points[(i + 1) % len(points)]
            cross = p.x * q.y - q.x * p.y
            a2 += cross
            cx6 += (p.x + q.x) * cross
            cy6 += (p.y + q.y) * cross
        if a2 == 0:
            continue
        # The sign of a2 cancels in the centroid, which makes the winding of each piece irrelevant.
        a = Fraction(abs(a2), 2)
        area += a
        mx += a * Fraction(cx6, 3 * a2)
        my += a * Fraction(cy6, 3 * a2)
    return area, mx, my


# ---------------------------------------------------------------------------------------------
# centroid


class _Nets:
    def __init__(self, layout, top, kit):
        self.kit = kit

        # Extraction runs on a flat copy to keep every net in the top circuit, whatever the hierarchy.
        self.layout = db.Layout()
        self.layout.dbu = layout.dbu
        self.top = self.layout.create_cell(top.name)
        self.top.copy_tree(top)
        self.top.flatten(-1, True)
        self.dbu = self.layout.dbu

        # layers
        l2n = db.LayoutToNetlist(db.RecursiveShapeIterator(self.layout, self.top, []))
        self.l2n = l2n
        self.flat = {}
        self.regions = {}
        names = ["diff", "tap", "poly", "licon"]
        for metal in kit.metals:
            if metal != kit.metals[0]:
                names.append(kit.cut_below[metal])
            names.append(metal)
        for name in names:
            self.regions[name] = l2n.make_polygon_layer(_layer(self.layout, kit, name), name)
        diff = self.regions["diff"]
        poly = self.regions["poly"]
        self.regions["sd"] = diff - poly
        l2n.register(self.regions["sd"], "sd")

        # connectivity
        regions = self.regions
        for name in ["sd", "tap", "poly", "licon"]:
            l2n.connect(regions[name])
        for name in ["sd", "tap", "poly"]:
            l2n.connect(regions[name], regions["licon"])
        lower = kit.metals[0]
        l2n.connect(regions["licon"], regions[lower])
        l2n.connect(regions[lower])
        for metal in kit.metals[1:]:
            cut = kit.cut_below[metal]
            l2n.connect(regions[cut])
            l2n.connect(regions[lower], regions[cut])
            l2n.connect(regions[cut], regions[metal])
            l2n.connect(regions[metal])
            lower = metal

        l2n.extract_netlist()

    def flat_region(self, name):
        if name not in self.flat:
            if name == "sd":
                region = self.flat_region("diff") - self.flat_region("poly")
            else:
                region = db.Region(self.top.begin_shapes_rec(_layer(self.layout, self.kit, name)))
            self.flat[name] = region.merged()
        return self.flat[name]

    def net_at(self, name, point):
        net = self.l2n.probe_net(self.regions[name], point)
        return None if net is None else net.cluster_id

    def labels(self):
        found = []
        for metal in self.kit.metals:
            layer = _layer(self.layout, self.kit, f"{metal}_label")
            texts = [(s.text_string, s.text_pos) for s in self.top.shapes(layer).each() if s.is_text()]
            if not texts:
                continue
            shapes = self.flat_region(metal)
            for text, point in texts:
                # a label on the edge of its shape counts
                near = shapes.interacting(db.Region(db.Box(point.x - 1, point.y - 1, point.x + 1, point.y + 1)))
                net = None
                for polygon in near.each():
                    if polygon.inside(point):
                        net = self.net_at(metal, _interior_point(polygon))
                        break
                found.append((text, metal, point, net))
        return found


def check_centroid(gds_path, cell, nets, kit, terminal="gate"):
    """Checks that the gate groups on the named nets share the centroid of the whole array."""
    if terminal not in TERMINALS:
        raise GeometryError(f"terminal must be one of {', '.join(TERMINALS)}, not {terminal!r}")
    names = list(dict.fromkeys(nets))
    if len(names) < 2:
        raise GeometryError(f"a centroid check needs at least two nets, got {names}")
    layout, top = _load(gds_path, cell)
    traced = _Nets(layout, top, kit)
    dbu = traced.dbu
    gates = list((traced.flat_region("diff") & traced.flat_region("poly")).merged().each())
    if not gates:
        raise GeometryError(f"{gds_path}: cell {cell!r} has no gates (poly over diff)")

    messages = []
    label_nets = {}
    for text, metal, point, net in traced.labels():
        if text not in names:
            continue
        if net is None:
            messages.append(f"label {text} at {_point(point.x, point.y, dbu)} on {metal} is over no {metal} shape")
            continue
        label_nets.setdefault(text, {}).setdefault(net, []).append(f"{metal} {_point(point.x, point.y, dbu)}")

    group_net = {}
    for name in names:
        found = label_nets.get(name, {})
        if not found:
            if not any(m.startswith(f"label {name} ") for m in messages):
                labels = ", ".join(f"{m} {kit.layer(m + '_label')}" for m in kit.metals)
                messages.append(f"net {name} has no label on any label layer ({labels})")
            continue
        if len(found) > 1:
            where = "; ".join(", ".join(places) for places in found.values())
            messages.append(f"label {name} names {len(found)} separate nets (labels at {where})")
            continue
        group_net[name] = next(iter(found))
    seen = {}
    for name, net in list(group_net.items()):
        if net in seen:
            messages.append(f"nets {seen[net]} and {name} are one net (shorted)")
            del group_net[name]
        else:
            seen[net] = name

    # nets of each gate
    step = max(1, round(kit.grid / dbu))
    if terminal == "drain":
        # indexed for per-gate overlap queries
        sd = db.Shapes()
        sd.insert(traced.flat_region("sd"))
    gate_nets = []
    for gate in gates:
        if terminal == "gate":
            net = traced.net_at("poly", _interior_point(gate))
            gate_nets.append({net} - {None})
        else:
            # diffusion one grid step either side
            near = db.Region([shape.polygon for shape in sd.each_overlapping(gate.bbox().enlarged(step, step))])
            beside = (db.Region(gate).sized(step) - db.Region(gate)) & near
            gate_nets.append({traced.net_at("sd", _interior_point(p)) for p in beside.each()} - {None})

    # a gate whose poly reaches no labelled net floats
    labelled = {net for _, _, _, net in traced.labels() if net is not None}
    floating = [gate for gate in gates if traced.net_at("poly", _interior_point(gate)) not in labelled]
    if floating:
        where = db.Box()
        for gate in floating:
            where += gate.bbox()
        messages.append(f"{len(floating)} of {len(gates)} gates float, their poly reaching no labelled net (within {_box(where, dbu)})")

    groups = {name: [] for name in names}
    for index, member_of in enumerate(gate_nets):
        owners = [name for name in names if name in group_net and group_net[name] in member_of]
        for name in owners:
            groups[name].append(index)
        if len(owners) > 1:
            centre = gates[index].bbox().center()
            messages.append(f"gate at {_point(centre.x, centre.y, dbu)} belongs to {' and '.join(owners)} at once")

    for name in names:
        if name in group_net and not groups[name]:
            what = "gate poly" if terminal == "gate" else "source/drain diffusion beside a gate"
            messages.append(f"net {name} has no gates (no {what} on it)")

    moments = [_area_moments(g) for g in gates]

    def centroid(indices):
        area = sum(moments[i][0] for i in indices)
        return area, sum(moments[i][1] for i in indices) / area, sum(moments[i][2] for i in indices) / area

    figures = {"terminal": terminal, "grid": kit.grid, "gates": len(gates), "groups": {}}
    members = sorted({i for indices in groups.values() for i in indices})
    if members:
        area, ax, ay = centroid(members)
        figures["array"] = {"gates": len(members), "area": _um(area, dbu) * dbu, "centroid": (_um(ax, dbu), _um(ay, dbu))}
        limit = Fraction(str(kit.grid)) / Fraction(repr(dbu))
        for name in names:
            if not groups[name]:
                continue
            garea, gx, gy = centroid(groups[name])
            dx, dy = gx - ax, gy - ay
            figures["groups"][name] = {
                "gates": len(groups[name]),
                "area": _um(garea, dbu) * dbu,
                "centroid": (_um(gx, dbu), _um(gy, dbu)),
                "offset": (_um(dx, dbu), _um(dy, dbu)),
            }
            off = [axis for axis, d in (("x", dx), ("y", dy)) if abs(d) > limit]
            if off:
                messages.append(
                    f"group {name}: centroid {_point(gx, gy, dbu)} is off the array centroid {_point(ax, ay, dbu)} "
                    f"by ({_format(_um(dx, dbu))}, {_format(_um(dy, dbu))}) um, more than one grid step "
                    f"({kit.grid} um) in {' and '.join(off)}"
                )
    return Result(ok=not messages, messages=messages, figures=figures)


# ---------------------------------------------------------------------------------------------
# guard ring


def _placements(layout, parent, target, trans=None):
    trans = trans or db.ICplxTrans()
    found = []
    for inst in layout.cell(parent).each_inst():
        child = inst.cell_index
        if child != target and target not in layout.cell(child).called_cells():
            continue
        for element in inst.cell_inst.each_cplx_trans():
            t = trans * element
            if child == target:
                found.append(t)
            else:
                found.extend(_placements(layout, child, target, t))
    return found


def _ring_shape(name, region, dbu):
    polygons = list(region.each())
    if not polygons:
        return [f"{name}: the ring has no {name} shapes"], None, None
    if len(polygons) > 1:
        pieces = ", ".join(_box(p.bbox(), dbu) for p in polygons[:6])
        more = "" if len(polygons) <= 6 else f" and {len(polygons) - 6} more"
        return [f"{name}: the ring is broken into {len(polygons)} pieces ({pieces}{more})"], None, None
    polygon = polygons[0]
    if polygon.holes() == 0:
        # open stretch of the bbox rim
        bbox = polygon.bbox()
        rim = db.Region(bbox) - db.Region(bbox.enlarged(-1, -1))
        gaps = ", ".join(_box(p.bbox(), dbu) for p in (rim - region).merged().each())
        where = f"; the outline is open at {gaps}" if gaps else ""
        return [f"{name}: the ring {_box(bbox, dbu)} is not closed (no hole){where}"], None, None
    if polygon.holes() > 1:
        holes = ", ".join(_box(db.Polygon(list(polygon.each_point_hole(i))).bbox(), dbu) for i in range(polygon.holes()))
        return [f"{name}: the ring has {polygon.holes()} holes ({holes}), not one"], None, None
    hole = db.Polygon(list(polygon.each_point_hole(0)))
    if hole.area() == 0:
        return [f"{name}: the ring's hole has no area"], None, None
    return [], polygon, hole


def _row_findings(contact, side, boxes, frame, hole, pitch, dbu):
    # frame and hole are bounding boxes. The side's strip lies between them and runs the full frame
    # length, corners included.
    if side in ("bottom", "top"):
        lo, hi = (frame.bottom, hole.bottom) if side == "bottom" else (hole.top, frame.top)
        ends = (frame.left, frame.right)
        inside = [b for b in boxes if lo <= b.center().y <= hi]
        spans = sorted((b.left, b.right) for b in inside)
        across, coord = f"y {_format(_um(lo, dbu))}..{_format(_um(hi, dbu))}", "x"
    else:
        lo, hi = (frame.left, hole.left) if side == "left" else (hole.right, frame.right)
        ends = (frame.bottom, frame.top)
        inside = [b for b in boxes if lo <= b.center().x <= hi]
        spans = sorted((b.bottom, b.top) for b in inside)
        across, coord = f"x {_format(_um(lo, dbu))}..{_format(_um(hi, dbu))}", "y"
    limit = 2 * pitch
    where = f"{contact} row on the {side} side ({across})"
    if not spans:
        return [f"no {contact} on the {side} side ({across})"], 0, None

    # Gaps run from the ring's outer edge at the corner to the first contact, between contact edges,
    # and from the last contact to the far corner. Overlapping contacts (two rows) leave no gap, and
    # a gap of exactly two pitches passes.
    messages = []
    largest = 0
    first = spans[0][0] - ends[0]
    largest = max(largest, first)
    if first > limit:
        messages.append(
            f"{where}: the first contact starts {_format(_um(first, dbu))} um from the corner at "
            f"{coord}={_format(_um(ends[0], dbu))}, more than two pitches ({_format(_um(limit, dbu))} um)"
        )
    reach = spans[0][1]
    for low, high in spans[1:]:
        gap = low - reach
        largest = max(largest, gap)
        if gap > limit:
            messages.append(
                f"{where}: gap of {_format(_um(gap, dbu))} um between contacts ending at {coord}={_format(_um(reach, dbu))} "
                f"and starting at {coord}={_format(_um(low, dbu))}, more than two pitches ({_format(_um(limit, dbu))} um)"
            )
        reach = max(reach, high)
    last = ends[1] - reach
    largest = max(largest, last)
    if last > limit:
        messages.append(
            f"{where}: the last contact ends {_format(_um(last, dbu))} um from the corner at "
            f"{coord}={_format(_um(ends[1], dbu))}, more than two pitches ({_format(_um(limit, dbu))} um)"
        )
    return messages, len(spans), largest


def check_ring(gds_path, cell, ring_cell, kit, kind="p"):
    """Checks that the guard ring in ring_cell, as placed in cell, is closed around the devices."""
    if kind not in KINDS:
        raise GeometryError(f"kind must be one of {', '.join(KINDS)}, not {kind!r}")
    layout, top = _load(gds_path, cell)
    ring = layout.cell(ring_cell)
    if ring is None:
        raise GeometryError(f"{gds_path}: there is no ring cell {ring_cell!r}")
    dbu = layout.dbu
    figures = {"kind": kind, "layers": {}, "rows": {}}
    if ring.cell_index() == top.cell_index():
        placements = [db.ICplxTrans()]
    else:
        placements = _placements(layout, top.cell_index(), ring.cell_index())
    figures["placements"] = len(placements)
    if len(placements) != 1:
        if not placements:
            message = f"{cell} does not place the ring cell {ring_cell}"
        else:
            spots = ", ".join(_point(t.disp.x, t.disp.y, dbu) for t in placements[:6])
            message = f"{cell} places the ring cell {ring_cell} {len(placements)} times (at {spots}), not once"
        return Result(ok=False, messages=[message], figures=figures)
    trans = placements[0]

    def ring_region(name):
        return db.Region(ring.begin_shapes_rec(_layer(layout, kit, name))).transformed(trans).merged()

    def content_region():
        if ring.cell_index() == top.cell_index():
            return db.Region()
        region = db.Region()
        for name in ("diff", "poly"):
            shapes = top.begin_shapes_rec(_layer(layout, kit, name))
            shapes.unselect_cells([ring.cell_index()])
            region += db.Region(shapes)
        return region.merged()

    # ring layers
    messages = []
    content = content_region()
    figures["content"] = None if content.is_empty() else _box(content.bbox(), dbu)
    frames = {}
    for name in RING_LAYERS:
        region = ring_region(name)
        found, polygon, hole = _ring_shape(name, region, dbu)
        figures["layers"][name] = {
            "polygons": region.count(),
            "holes": sum(p.holes() for p in region.each()),
        }
        messages.extend(found)
        if polygon is None:
            continue
        frames[name] = (polygon.bbox(), hole.bbox())
        outside = content - db.Region(hole)
        if not outside.is_empty():
            messages.append(
                f"{name}: devices (diff/poly) at {_box(outside.bbox(), dbu)} lie outside the ring's hole {_box(hole.bbox(), dbu)}"
            )

    # nwell under an n-tap ring
    if kind == "n":
        tap = ring_region("tap")
        nwell = db.Region(top.begin_shapes_rec(_layer(layout, kit, "nwell"))).merged()
        bare = (tap - nwell).merged()
        if not tap.is_empty() and not bare.is_empty():
            spots = ", ".join(_box(p.bbox(), dbu) for p in list(bare.each())[:6])
            messages.append(f"nwell {kit.layer('nwell')}: does not cover the n-tap ring at {spots}")

    # contact rows
    for contact, frame_layers in ROW_FRAMES.items():
        frame_layer = next((f for f in frame_layers if f in frames), None)
        if frame_layer is None:
            messages.append(f"{contact}: rows not checked, no closed ring on {', '.join(frame_layers)} to measure them by")
            continue
        frame, hole = frames[frame_layer]
        boxes = [p.bbox() for p in ring_region(contact).each()]
        cut = kit.cuts[contact]
        pitch = round((cut["size"] + cut["space"]) / dbu)
        rows = {"pitch": _um(pitch, dbu), "frame": frame_layer}
        for side in SIDES:
            found, count, largest = _row_findings(contact, side, boxes, frame, hole, pitch, dbu)
            messages.extend(found)
            rows[side] = {"contacts": count, "largest_gap": None if largest is None else _um(largest, dbu)}
        figures["rows"][contact] = rows
    return Result(ok=not messages, messages=messages, figures=figures)


# ---------------------------------------------------------------------------------------------
# command line


def _summary(result):
    lines = []
    figures = result.figures
    for name, group in figures.get("groups", {}).items():
        cx, cy = group["centroid"]
        dx, dy = group["offset"]
        lines.append(
            f"{name}: {group['gates']} gate{'' if group['gates'] == 1 else 's'}, centroid ({_format(cx)}, {_format(cy)}) um, offset ({_format(dx)}, {_format(dy)}) um"
        )
    return lines


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m mostrix.geometry", description=__doc__.splitlines()[0])
    sub = parser.add_subparsers(dest="command", required=True)
    centroid = sub.add_parser("centroid", help="common-centroid symmetry of gate groups")
    centroid.add_argument("gds")
    centroid.add_argument("cell")
    centroid.add_argument("--nets", nargs="+", required=True, help="the net names of the groups")
    centroid.add_argument("--terminal", choices=TERMINALS, default="gate")
    ring = sub.add_parser("ring", help="guard-ring closure")
    ring.add_argument("gds")
    ring.add_argument("cell")
    ring.add_argument("--ring", required=True, help="the subcell that holds the ring")
    ring.add_argument("--kind", choices=KINDS, default="p")
    parser.add_argument("--kit", default="sky130", help="process kit (default sky130)")
    args = parser.parse_args(argv)

    from mostrix.kits import KitError, get_kit

    try:
        kit = get_kit(args.kit)
        if args.command == "centroid":
            result = check_centroid(args.gds, args.cell, args.nets, kit, terminal=args.terminal)
        else:
            result = check_ring(args.gds, args.cell, args.ring, kit, kind=args.kind)
    except (GeometryError, KitError) as exc:
        print(f"geometry FAIL: {exc}")
        return 2
    for line in _summary(result):
        print(line)
    for message in result.messages:
        print(message)
    if result.ok:
        print("geometry PASS")
        return 0
    reason = result.messages[0]
    if len(result.messages) > 1:
        reason += f" (and {len(result.messages) - 1} more)"
    print(f"geometry FAIL: {reason}")
    return 1


if __name__ == "__main__":
    sys.exit(main())
