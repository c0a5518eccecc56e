"""Tests of the geometry checks on small layouts drawn with klayout.db."""

import os
import random
import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

from mostrix.geometry import GeometryError, check_centroid, check_ring, main

ROOT = Path(__file__).resolve().parents[1]


class Drawing:
    CHAIN = ["licon", "li1", "mcon", "met1", "via1", "met2", "via2", "met3", "via3", "met4", "via4", "met5"]
    PAD = {"poly": 0.33, "li1": 0.33, "met1": 0.33, "met2": 0.4, "met3": 0.4, "met4": 1.5, "met5": 1.5}

    def __init__(self, kit):
        self.kit = kit
        self.layout = db.Layout()
        self.layout.dbu = 0.001

    def cell(self, name):
        return self.layout.cell(name) or self.layout.create_cell(name)

    def shapes(self, cell, name):
        return cell.shapes(self.layout.layer(*self.kit.layer(name)))

    def box(self, cell, name, x1, y1, x2, y2):
        self.shapes(cell, name).insert(db.DBox(x1, y1, x2, y2))

    def square(self, cell, name, x, y, size):
        self.box(cell, name, x - size / 2, y - size / 2, x + size / 2, y + size / 2)

    def cut(self, cell, name, x, y):
        size = self.kit.cuts[name]["size"]
        self.square(cell, name, x, y, size)

    def label(self, cell, metal, text, x, y):
        self.shapes(cell, f"{metal}_label").insert(db.DText(text, x, y))

    def stack(self, cell, x, y, lower, upper, skip=()):
        start = 0 if lower == "poly" else self.CHAIN.index(lower) + 1
        for name in self.CHAIN[start : self.CHAIN.index(upper) + 1]:
            if name in skip:
                continue
            if name in self.PAD:
                self.square(cell, name, x, y, self.PAD[name])
            else:
                self.cut(cell, name, x, y)
        if lower == "poly":
            self.square(cell, "poly", x, y, self.PAD["poly"])

    def write(self, path):
        self.layout.write(str(path))
        return str(path)


# ---------------------------------------------------------------------------------------------
# two-row array
# Fingers A are on nets[0] and B on nets[1], and each row ends in a dummy on net b.

PITCH = 1.2
BUS_LEVELS = {"A": 0, "B": 1, "D": 2}


def bus_y(row, level):
    return -0.85 - 0.8 * level if row == 0 else 3.85 + 0.8 * level


def draw_finger(drawing, cell, x, y0, yc, row):
    if row == 0:
        drawing.box(cell, "poly", x - 0.075, yc, x + 0.075, y0 + 1.2)
    else:
        drawing.box(cell, "poly", x - 0.075, y0 - 0.2, x + 0.075, yc)
    drawing.stack(cell, x, yc, "poly", "li1")
    drawing.cut(cell, "mcon", x, yc)


def draw_array(
    drawing,
    cell,
    patterns=("ABBA", "BAAB"),
    shift=None,
    nets=("g1", "g2"),
    label_metal="met1",
    skip=(),
    hier=False,
    short=False,
):
    # shift maps (row, index in the pattern) to an x displacement in um
    shift = shift or {}
    top = drawing.cell(cell)

    # With hier the fingers are cells of their own inside a core cell, which the top cell places
    # rotated and mirrored. The g1 label is then drawn in the top cell and the g2 label in the core.
    core = drawing.cell(f"{cell}_core") if hier else top
    to_top = db.DCplxTrans(1.0, 90.0, True, 10.0, -4.0) if hier else db.DCplxTrans()
    if hier:
        top.insert(db.DCellInstArray(core.cell_index(), to_top))
    n = len(patterns[0]) + 2
    xmax = (n - 1) * PITCH
    for row, pattern in enumerate(patterns):
        y0 = 0.0 if row == 0 else 2.0
        drawing.box(core, "diff", -0.5, y0, xmax + 0.5, y0 + 1.0)
        drawing.box(core, "nsdm", -0.625, y0 - 0.125, xmax + 0.625, y0 + 1.125)
        for level in BUS_LEVELS.values():
            yc = bus_y(row, level)
            drawing.box(core, "met1", -2.0, yc - 0.15, xmax + 2.0, yc + 0.15)
        for i, kind in enumerate("D" + pattern + "D"):
            xc = i * PITCH + (shift.get((row, i - 1), 0.0) if kind != "D" else 0.0)
            yc = bus_y(row, BUS_LEVELS[kind])
            if hier:
                name = f"{cell}_finger_{row}_{kind}"
                if drawing.layout.cell(name) is None:
                    draw_finger(drawing, drawing.cell(name), 0.0, y0, yc, row)
                core.insert(db.DCellInstArray(drawing.layout.cell(name).cell_index(), db.DTrans(xc, 0.0)))
            else:
                draw_finger(drawing, core, xc, y0, yc, row)

    # rows joined on met2
    for level, x in ((0, -1.6), (1, xmax + 1.6)):
        y_low, y_high = bus_y(0, level), bus_y(1, level)
        drawing.cut(core, "via1", x, y_low)
        drawing.cut(core, "via1", x, y_high)
        drawing.box(core, "met2", x - 0.15, y_low - 0.15, x + 0.15, y_high + 0.15)
    if short:
        drawing.box(core, "met1", -2.0, bus_y(0, 1), -1.8, bus_y(0, 0))
    for name, level, x in ((nets[0], 0, -1.0), (nets[1], 1, xmax + 1.0)):
        yc = bus_y(0, level)
        if label_metal != "met1":
            drawing.stack(core, x, yc, "met1", label_metal, skip=skip)
        if level == 1 and hier:
            drawing.label(core, label_metal, name, x, yc)  # one label down in the hierarchy, one in the top cell
        else:
            point = to_top * db.DPoint(x, yc)
            drawing.label(top, label_metal, name, point.x, point.y)
    for row in (0, 1):
        point = to_top * db.DPoint(-1.0, bus_y(row, 2))
        drawing.label(top, "met1", "b", point.x, point.y)
    return top


def write_array(kit, tmp_path, name="array", **options):
    drawing = Drawing(kit)
    draw_array(drawing, name, **options)
    return drawing.write(tmp_path / f"{name}.gds")


# ---------------------------------------------------------------------------------------------
# one-row mirror on gate net g, for drain grouping


def write_drain_row(kit, tmp_path, sd_nets):
    drawing = Drawing(kit)
    cell = drawing.cell("mirror")
    n = len(sd_nets)
    xmax = (n - 1) * PITCH
    drawing.box(cell, "diff", -0.4, 0.0, xmax + 0.4, 1.0)
    drains = [net for net in dict.fromkeys(sd_nets) if net != "s"]
    levels = {net: 1.65 + 0.8 * k for k, net in enumerate(drains)}
    levels.update({"s": -0.65, "g": -1.45})
    for net, yc in levels.items():
        drawing.box(cell, "met1", -1.0, yc - 0.15, xmax + 1.0, yc + 0.15)
        drawing.label(cell, "met1", net, -0.6, yc)
    for i, net in enumerate(sd_nets):
        x, yc = i * PITCH, levels[net]
        drawing.cut(cell, "licon", x, 0.5)
        drawing.box(cell, "li1", x - 0.165, min(0.335, yc - 0.165), x + 0.165, max(0.665, yc + 0.165))
        drawing.cut(cell, "mcon", x, yc)
    for j in range(n - 1):
        x, yc = (j + 0.5) * PITCH, levels["g"]
        drawing.box(cell, "poly", x - 0.075, yc, x + 0.075, 1.2)
        drawing.stack(cell, x, yc, "poly", "li1")
        drawing.cut(cell, "mcon", x, yc)
    return drawing.write(tmp_path / "mirror.gds")


# ---------------------------------------------------------------------------------------------
# guard ring around one device

SIDE = 6.12  # centre-line square of the ring, from (0, 0) in the ring cell
HALF = {"tap": 0.205, "psdm": 0.33, "nsdm": 0.33, "li1": 0.165, "met1": 0.145, "nwell": 0.385}
ROW_LAYERS = {"licon": "tap", "mcon": "li1"}


def pitch(kit, contact):
    return kit.cuts[contact]["size"] + kit.cuts[contact]["space"]


def row_centres(kit, contact, change=None):
    # change ("gap", g) leaves g um clear after the fourth contact, edge to edge
    # change ("start", s) puts the first centre s um from the corner
    step = pitch(kit, contact)
    size = kit.cuts[contact]["size"]
    if change is None:
        n = int(SIDE / step + 1e-9)
        return [i * SIDE / n for i in range(n + 1)]
    what, value = change
    if what == "gap":
        centres = [i * step for i in range(4)]
        centres.append(centres[-1] + size + value)
    else:
        centres = [value]
    while centres[-1] + step <= SIDE - step + 1e-9:
        centres.append(centres[-1] + step)
    return centres + [SIDE]


def draw_ring(drawing, cell, kind="p", remove=None, remove_layers=(), rows=None, nwell=True, bar=False):
    # remove is a box in ring-cell um, cut from each layer in remove_layers (contacts by centre)
    # rows maps (contact, side) to a row_centres change
    rows = rows or {}
    implant = "psdm" if kind == "p" else "nsdm"
    layers = ["tap", implant, "li1", "met1"] + (["nwell"] if kind == "n" and nwell else [])
    for name in layers:
        half = HALF[name]
        band = db.Region(db.DBox(-half, -half, SIDE + half, SIDE + half).to_itype(drawing.layout.dbu))
        band -= db.Region(db.DBox(half, half, SIDE - half, SIDE - half).to_itype(drawing.layout.dbu))
        if name in remove_layers:
            band -= db.Region(remove.to_itype(drawing.layout.dbu))
        drawing.shapes(cell, name).insert(band)
    for contact in ("licon", "mcon"):
        for side in ("bottom", "top", "left", "right"):
            centres = row_centres(drawing.kit, contact, rows.get((contact, side)))
            if side in ("left", "right"):
                centres = [c for c in centres if 1e-9 < c < SIDE - 1e-9]
            for c in centres:
                x, y = {"bottom": (c, 0.0), "top": (c, SIDE), "left": (0.0, c), "right": (SIDE, c)}[side]
                if contact in remove_layers and remove.contains(db.DPoint(x, y)):
                    continue
                drawing.cut(cell, contact, x, y)
    if bar:
        drawing.box(cell, "met1", 0.0, SIDE / 2 - 0.15, SIDE, SIDE / 2 + 0.15)


RING_AT = db.DTrans(-SIDE / 2 + 0.3, -SIDE / 2 + 0.1)


def write_ring(kit, tmp_path, kind="p", content_at=(0.0, 0.0), places=1, nested=False, **options):
    drawing = Drawing(kit)
    top = drawing.cell("guarded")
    ring = drawing.cell("guarded_ring")
    draw_ring(drawing, ring, kind=kind, **options)
    holder, at = top, RING_AT
    if nested:
        # The wrapper is moved by (1, 2) and the ring back by the same, to keep the ring in place.
        holder = drawing.cell("guarded_wrapper")
        top.insert(db.DCellInstArray(holder.cell_index(), db.DTrans(1.0, 2.0)))
        at = db.DTrans(-1.0, -2.0) * RING_AT
    for k in range(places):
        holder.insert(db.DCellInstArray(ring.cell_index(), db.DTrans(0.0, 20.0 * k) * at))
    x, y = content_at
    drawing.box(top, "diff", x - 1.0, y - 0.5, x + 1.0, y + 0.5)
    drawing.box(top, "poly", x - 0.075, y - 0.7, x + 0.075, y + 0.7)
    # met1 strap from the device to the ring, drawn in the top cell
    drawing.box(top, "met1", -0.15, 0.8, 0.15, SIDE / 2 + 0.1 + 0.05)
    return drawing.write(tmp_path / "guarded.gds")


# ---------------------------------------------------------------------------------------------
# centroid


def test_symmetric_pair_passes(kit, tmp_path):
    result = check_centroid(write_array(kit, tmp_path), "array", ["g1", "g2"], kit)
    assert result.ok, result.messages
    assert result.messages == []
    groups = result.figures["groups"]
    assert groups["g1"]["gates"] == 4 and groups["g2"]["gates"] == 4  # the dummies on b are in neither
    assert result.figures["gates"] == 12
    assert result.figures["array"]["centroid"] == pytest.approx((3.0, 1.5))
    for group in groups.values():
        assert group["offset"] == pytest.approx((0.0, 0.0), abs=1e-9)


def test_one_finger_moved_fails(kit, tmp_path):
    path = write_array(kit, tmp_path, shift={(0, 1): 0.5})
    result = check_centroid(path, "array", ["g1", "g2"], kit)
    assert not result.ok
    assert any("group g2" in m and "in x" in m for m in result.messages)


def test_a_floating_gate_fails(kit, tmp_path):
    path = write_array(kit, tmp_path)
    layout = db.Layout()
    layout.read(str(path))
    top = layout.cell("array")
    licon = layout.layer(*kit.layer("licon"))
    poly = db.Region(top.begin_shapes_rec(layout.layer(*kit.layer("poly"))))
    diff = db.Region(top.begin_shapes_rec(layout.layer(*kit.layer("diff"))))
    # cut the gate contacts of the finger whose gate lies furthest left
    gate = min((diff & poly).merged().each(), key=lambda polygon: polygon.bbox().left)
    finger = next(p for p in poly.merged().each() if p.bbox().overlaps(gate.bbox()))
    doomed = [shape for shape in top.shapes(licon).each() if shape.bbox().overlaps(finger.bbox())]
    assert doomed
    for shape in doomed:
        top.shapes(licon).erase(shape)
    cut = tmp_path / "cut.gds"
    layout.write(str(cut))
    result = check_centroid(cut, "array", ["g1", "g2"], kit)
    assert not result.ok
    assert any("1 of 12 gates float" in m for m in result.messages)


@pytest.mark.parametrize("moved, other", [("g1", "g2"), ("g2", "g1")])
def test_either_group_displaced_fails(kit, tmp_path, moved, other):
    index = 0 if moved == "g1" else 1  # in ABBA, index 0 is an A finger and index 1 a B finger
    path = write_array(kit, tmp_path, shift={(0, index): 0.3})
    result = check_centroid(path, "array", ["g1", "g2"], kit)
    assert not result.ok
    groups = result.figures["groups"]
    assert groups[moved]["offset"][0] == pytest.approx(0.3 / 8)
    assert groups[other]["offset"][0] == pytest.approx(-0.3 / 8)
    assert any(f"group {moved}:" in m for m in result.messages)


def test_groups_apart_in_y_fail(kit, tmp_path):
    result = check_centroid(write_array(kit, tmp_path, patterns=("AAAA", "BBBB")), "array", ["g1", "g2"], kit)
    assert not result.ok
    assert all(m.endswith("in y") for m in result.messages), result.messages
    assert result.figures["groups"]["g1"]["offset"] == pytest.approx((0.0, -1.0))


# One g1 finger moved by s shifts g1 by s/4 and the array by s/8, which leaves an offset of s/8.
@pytest.mark.parametrize("move, ok", [(0.039, True), (0.040, True), (0.041, False)])
def test_one_grid_step_is_the_limit(kit, tmp_path, move, ok):
    path = write_array(kit, tmp_path, shift={(1, 1): move})
    result = check_centroid(path, "array", ["g1", "g2"], kit)
    assert result.figures["groups"]["g1"]["offset"][0] == pytest.approx(move / 8)
    assert result.ok is ok, result.messages


def test_drain_grouping(kit, tmp_path):
    # fingers group as ABBA, all on gate net g
    path = write_drain_row(kit, tmp_path, ["d1", "s", "d2", "s", "d1"])
    result = check_centroid(path, "mirror", ["d1", "d2"], kit, terminal="drain")
    assert result.ok, result.messages
    assert result.figures["groups"]["d1"]["gates"] == 2
    assert result.figures["groups"]["d2"]["gates"] == 2


def test_drain_grouping_unbalanced_fails(kit, tmp_path):
    path = write_drain_row(kit, tmp_path, ["d1", "s", "d1", "s", "d2"])
    result = check_centroid(path, "mirror", ["d1", "d2"], kit, terminal="drain")
    assert not result.ok
    assert result.figures["groups"]["d1"]["gates"] == 3
    assert result.figures["groups"]["d2"]["gates"] == 1


def test_gate_grouping_sees_one_net_in_the_mirror(kit, tmp_path):
    path = write_drain_row(kit, tmp_path, ["d1", "s", "d2", "s", "d1"])
    result = check_centroid(path, "mirror", ["d1", "d2"], kit, terminal="gate")
    assert not result.ok
    assert "net d1 has no gates (no gate poly on it)" in result.messages


@pytest.mark.parametrize("metal", ["li1", "met2", "met3", "met4", "met5"])
def test_labels_through_the_via_stack(kit, tmp_path, metal):
    # The via stack starts at met1, so an li1 label gets a pad of its own that reaches no gate.
    if metal == "li1":
        drawing = Drawing(kit)
        draw_array(drawing, "array")
        top = drawing.cell("array")
        drawing.label(top, "li1", "g3", 0.0, 1.2)
        drawing.square(top, "li1", 0.0, 1.2, 0.33)  # no licon under it
        result = check_centroid(drawing.write(tmp_path / "a.gds"), "array", ["g1", "g2", "g3"], kit)
        assert result.messages == ["net g3 has no gates (no gate poly on it)"]
        return
    result = check_centroid(write_array(kit, tmp_path, label_metal=metal), "array", ["g1", "g2"], kit)
    assert result.ok, result.messages


@pytest.mark.parametrize("cut", ["via1", "via2", "via3", "via4"])
def test_a_missing_via_leaves_the_label_off_the_gates(kit, tmp_path, cut):
    path = write_array(kit, tmp_path, label_metal="met5", skip=(cut,))
    result = check_centroid(path, "array", ["g1", "g2"], kit)
    assert not result.ok
    assert "net g1 has no gates (no gate poly on it)" in result.messages


def test_hierarchy_does_not_matter(kit, tmp_path):
    flat = check_centroid(write_array(kit, tmp_path), "array", ["g1", "g2"], kit)
    deep = check_centroid(write_array(kit, tmp_path, name="deep", hier=True), "deep", ["g1", "g2"], kit)
    assert deep.ok, deep.messages
    assert deep.figures["groups"]["g1"]["gates"] == 4
    # rotated 90 degrees and mirrored, (x, y) becomes (y, x), then moved by (10, -4)
    x, y = flat.figures["array"]["centroid"]
    assert deep.figures["array"]["centroid"] == pytest.approx((y + 10.0, x - 4.0))
    moved = check_centroid(
        write_array(kit, tmp_path, name="moved", hier=True, shift={(0, 0): 0.5}), "moved", ["g1", "g2"], kit
    )
    assert not moved.ok


def test_unknown_net_and_shorted_nets_fail(kit, tmp_path):
    path = write_array(kit, tmp_path)
    result = check_centroid(path, "array", ["g1", "g3"], kit)
    assert not result.ok
    assert any(m.startswith("net g3 has no label") for m in result.messages)
    shorted = check_centroid(write_array(kit, tmp_path, name="short", short=True), "short", ["g1", "g2"], kit)
    assert not shorted.ok
    assert "nets g1 and g2 are one net (shorted)" in shorted.messages


def test_one_name_on_two_nets_fails(kit, tmp_path):
    drawing = Drawing(kit)
    top = draw_array(drawing, "array")
    drawing.label(top, "met1", "g1", -1.0, bus_y(0, 1))  # g1 written on the g2 bus too
    result = check_centroid(drawing.write(tmp_path / "a.gds"), "array", ["g1", "g2"], kit)
    assert not result.ok
    assert any(m.startswith("label g1 names 2 separate nets") for m in result.messages)


@pytest.mark.parametrize("above, ok", [(0.151, False), (0.15, True)])
def test_label_on_the_edge_of_its_metal_counts(kit, tmp_path, above, ok):
    drawing = Drawing(kit)
    top = draw_array(drawing, "array", nets=("g1", "x"))
    drawing.label(top, "met1", "g2", PITCH * 5 + 1.0, bus_y(0, 1) + above)  # the g2 bus's top edge, or just above
    result = check_centroid(drawing.write(tmp_path / "a.gds"), "array", ["g1", "g2"], kit)
    assert result.ok is ok, result.messages
    if not ok:
        assert result.messages == ["label g2 at (7, -1.499) on met1 is over no met1 shape"]


def test_many_gates(kit, tmp_path):
    path = write_array(kit, tmp_path, patterns=("ABBA" * 60, "BAAB" * 60))
    result = check_centroid(path, "array", ["g1", "g2"], kit)
    assert result.ok, result.messages
    assert result.figures["gates"] == 2 * 242


# ---------------------------------------------------------------------------------------------
# guard ring


@pytest.mark.parametrize("nested", [False, True])
def test_ring_passes(kit, tmp_path, nested):
    result = check_ring(write_ring(kit, tmp_path, nested=nested), "guarded", "guarded_ring", kit)
    assert result.ok, result.messages
    assert result.figures["placements"] == 1
    for name in ("tap", "li1", "met1"):
        assert result.figures["layers"][name] == {"polygons": 1, "holes": 1}
    assert result.figures["rows"]["licon"]["bottom"]["contacts"] == 19


def test_n_ring(kit, tmp_path):
    assert check_ring(write_ring(kit, tmp_path, kind="n"), "guarded", "guarded_ring", kit, kind="n").ok
    bare = check_ring(write_ring(kit, tmp_path, kind="n", nwell=False), "guarded", "guarded_ring", kit, kind="n")
    assert not bare.ok
    assert len(bare.messages) == 1 and bare.messages[0].startswith(f"nwell {kit.layer('nwell')}: does not cover the n-tap ring")


CUT_BOX = db.DBox(SIDE - 0.6, 2.0, SIDE + 0.6, 3.0)  # a piece of the right side
ALL_LAYERS = ("tap", "psdm", "li1", "met1", "licon", "mcon")


def test_ring_with_a_side_segment_deleted_fails(kit, tmp_path):
    path = write_ring(kit, tmp_path, remove=CUT_BOX, remove_layers=ALL_LAYERS)
    result = check_ring(path, "guarded", "guarded_ring", kit)
    assert not result.ok
    for name in ("tap", "li1", "met1"):
        assert any(m.startswith(f"{name}: the ring") and "not closed" in m for m in result.messages)
    # no frame left for the contact rows
    assert "licon: rows not checked, no closed ring on tap, li1, met1 to measure them by" in result.messages


@pytest.mark.parametrize("layer", ["tap", "li1", "met1"])
def test_ring_with_a_segment_deleted_in_one_layer_fails(kit, tmp_path, layer):
    path = write_ring(kit, tmp_path, remove=CUT_BOX, remove_layers=(layer,))
    result = check_ring(path, "guarded", "guarded_ring", kit)
    assert not result.ok
    assert len(result.messages) == 1, result.messages
    message = result.messages[0]
    assert message.startswith(f"{layer}: the ring") and "is not closed (no hole)" in message
    half = HALF[layer]
    x = SIDE + half - 0.001 + RING_AT.disp.x  # the open stretch of the outer edge, in top-cell um
    assert f"open at ({x:g}, {2.0 + RING_AT.disp.y:g})" in message


@pytest.mark.parametrize("contact", ["licon", "mcon"])
@pytest.mark.parametrize("over, ok", [(0.01, False), (-0.01, True)])
def test_contact_row_gap_limit(kit, tmp_path, contact, over, ok):
    gap = 2 * pitch(kit, contact) + over
    path = write_ring(kit, tmp_path, rows={(contact, "bottom"): ("gap", gap)})
    result = check_ring(path, "guarded", "guarded_ring", kit)
    assert result.ok is ok, result.messages
    assert result.figures["rows"][contact]["bottom"]["largest_gap"] == pytest.approx(gap)
    if not ok:
        assert len(result.messages) == 1
        assert result.messages[0].startswith(f"{contact} row on the bottom side")
        assert f"gap of {gap:g} um" in result.messages[0]


@pytest.mark.parametrize("contact", ["licon", "mcon"])
@pytest.mark.parametrize("over, ok", [(0.01, False), (-0.01, True)])
def test_contact_row_corner_limit(kit, tmp_path, contact, over, ok):
    # end gap from the ring's outer edge to the contact's near edge
    size = kit.cuts[contact]["size"]
    half = HALF[ROW_LAYERS[contact]]
    start = 2 * pitch(kit, contact) + over - half + size / 2
    path = write_ring(kit, tmp_path, rows={(contact, "bottom"): ("start", start)})
    result = check_ring(path, "guarded", "guarded_ring", kit)
    assert result.ok is ok, result.messages
    if not ok:
        assert len(result.messages) == 1 and "the first contact starts" in result.messages[0]


def test_content_outside_the_hole_fails(kit, tmp_path):
    path = write_ring(kit, tmp_path, content_at=(SIDE / 2 + 2.0, 0.0))
    result = check_ring(path, "guarded", "guarded_ring", kit)
    assert not result.ok
    for name in ("tap", "li1", "met1"):
        assert any(m.startswith(f"{name}: devices (diff/poly) at") for m in result.messages)


def test_two_holes_fail(kit, tmp_path):
    result = check_ring(write_ring(kit, tmp_path, bar=True), "guarded", "guarded_ring", kit)
    assert not result.ok
    assert any(m.startswith("met1: the ring has 2 holes") for m in result.messages)


def test_ring_placed_twice_or_never_fails(kit, tmp_path):
    twice = check_ring(write_ring(kit, tmp_path, places=2), "guarded", "guarded_ring", kit)
    assert not twice.ok and "places the ring cell guarded_ring 2 times" in twice.messages[0]
    never = check_ring(write_ring(kit, tmp_path, places=0), "guarded", "guarded_ring", kit)
    assert not never.ok and never.messages == ["guarded does not place the ring cell guarded_ring"]


def test_ring_as_the_top_cell(kit, tmp_path):
    drawing = Drawing(kit)
    draw_ring(drawing, drawing.cell("lonely"))
    path = drawing.write(tmp_path / "lonely.gds")
    result = check_ring(path, "lonely", "lonely", kit)
    assert result.ok, result.messages
    assert result.figures["content"] is None


# ---------------------------------------------------------------------------------------------
# unreadable input and the command line


def garbled(tmp_path):
    path = tmp_path / "garbled.gds"
    path.write_bytes(random.Random(130).randbytes(4096))
    return str(path)


def bad_inputs(kit, tmp_path):
    return {
        "missing": (str(tmp_path / "nothing.gds"), "array"),
        "garbled": (garbled(tmp_path), "array"),
        "wrong cell": (write_array(kit, tmp_path), "no_such_cell"),
    }


@pytest.mark.parametrize("case", ["missing", "garbled", "wrong cell"])
def test_unreadable_input_raises(kit, tmp_path, case):
    path, cell = bad_inputs(kit, tmp_path)[case]
    with pytest.raises(GeometryError):
        check_centroid(path, cell, ["g1", "g2"], kit)
    with pytest.raises(GeometryError):
        check_ring(path, cell, "ring", kit)


def test_no_gates_unknown_ring_cell_and_bad_arguments_raise(kit, tmp_path):
    drawing = Drawing(kit)
    drawing.box(drawing.cell("empty"), "met1", 0, 0, 1, 1)
    path = drawing.write(tmp_path / "empty.gds")
    with pytest.raises(GeometryError, match="no gates"):
        check_centroid(path, "empty", ["g1", "g2"], kit)
    ring = write_ring(kit, tmp_path)
    with pytest.raises(GeometryError, match="no ring cell"):
        check_ring(ring, "guarded", "ring_typo", kit)
    with pytest.raises(GeometryError, match="kind"):
        check_ring(ring, "guarded", "guarded_ring", kit, kind="x")
    array = write_array(kit, tmp_path)
    with pytest.raises(GeometryError, match="at least two nets"):
        check_centroid(array, "array", ["g1", "g1"], kit)
    with pytest.raises(GeometryError, match="terminal"):
        check_centroid(array, "array", ["g1", "g2"], kit, terminal="source")


@pytest.mark.parametrize("case", ["missing", "garbled", "wrong cell"])
def test_cli_exits_2_on_unreadable_input(kit, tmp_path, capsys, case):
    path, cell = bad_inputs(kit, tmp_path)[case]
    assert main(["centroid", path, cell, "--nets", "g1", "g2"]) == 2
    assert capsys.readouterr().out.splitlines()[-1].startswith("geometry FAIL: ")
    assert main(["ring", path, cell, "--ring", "ring"]) == 2


def test_cli_pass_and_fail(kit, tmp_path, capsys):
    good = write_array(kit, tmp_path)
    assert main(["centroid", good, "array", "--nets", "g1", "g2"]) == 0
    lines = capsys.readouterr().out.splitlines()
    assert lines[-1] == "geometry PASS"
    assert lines[0].startswith("g1: 4 gates")
    bad = write_array(kit, tmp_path, name="bad", shift={(0, 0): 0.5})
    assert main(["centroid", bad, "bad", "--nets", "g1", "g2", "--terminal", "gate"]) == 1
    assert capsys.readouterr().out.splitlines()[-1].startswith("geometry FAIL: group g1")
    ring = write_ring(kit, tmp_path, kind="n", nwell=False)
    assert main(["ring", ring, "guarded", "--ring", "guarded_ring", "--kind", "n"]) == 1
    assert capsys.readouterr().out.splitlines()[-1].startswith("geometry FAIL: nwell")
    assert main(["ring", ring, "guarded", "--ring", "guarded_ring"]) == 0


def test_cli_as_a_module(kit, tmp_path):
    env = dict(os.environ, PYTHONPATH=str(ROOT))
    ring = write_ring(kit, tmp_path, remove=CUT_BOX, remove_layers=("met1",))
    run = subprocess.run(
        [sys.executable, "-m", "mostrix.geometry", "ring", ring, "guarded", "--ring", "guarded_ring"],
        capture_output=True, text=True, env=env, cwd=ROOT,
    )
    assert run.returncode == 1, run.stdout + run.stderr
    assert run.stdout.splitlines()[-1].startswith("geometry FAIL: met1: the ring")
    run = subprocess.run(
        [sys.executable, "-m", "mostrix.geometry", "ring", str(tmp_path / "none.gds"), "x", "--ring", "y"],
        capture_output=True, text=True, env=env, cwd=ROOT,
    )
    assert run.returncode == 2 and run.stdout.startswith("geometry FAIL: ")
