import klayout.db as db
import pytest

from mostrix import geometry
from mostrix.build import build_cell
from mostrix.cells import cross_pair, guard_ring, guarded, mirror
from mostrix.layout import LayoutError


def labels(path, cell):
    layout = db.Layout()
    layout.read(str(path))
    top = layout.cell(cell)
    found = {}
    for index in layout.layer_indexes():
        info = layout.get_info(index)
        for shape in top.shapes(index).each():
            if shape.is_text():
                found[shape.text_string] = (info.layer, info.datatype)
    return found


def test_cross_pair_signed_off_size(kit, tmp_path):
    path, box = build_cell(kit, "cross_pair", tmp_path / "gds", tmp_path / "runs")
    assert set(labels(path, "cross_pair")) == set(cross_pair.PORTS)
    assert geometry.check_centroid(path, "cross_pair", ["g1", "g2"], kit).ok
    assert geometry.check_centroid(path, "cross_pair", ["d1", "d2"], kit, terminal="drain").ok
    assert geometry.check_ring(path, "cross_pair", "cross_pair_ring", kit).ok
    assert box.width() < 25 and box.height() < 25


def test_port_labels_sit_on_metal_label_layers(kit, tmp_path):
    path, _ = build_cell(kit, "cross_pair", tmp_path / "gds", tmp_path / "runs")
    found = labels(path, "cross_pair")
    assert found["b"] == kit.layer("met1_label")
    for port in ("d1", "d2", "g1", "g2", "s"):
        assert found[port] == kit.layer("met3_label")


@pytest.mark.parametrize("fingers, w", [(4, 5.0), (12, 2.34)])
def test_cross_pair_other_sizes(kit, tmp_path, fingers, w):
    layout = db.Layout()
    layout.dbu = 0.001
    cross_pair.build(kit, layout, tmp_path / "run", name="pair", w=w, fingers=fingers)
    path = tmp_path / "pair.gds"
    layout.write(str(path))
    assert geometry.check_centroid(path, "pair", ["g1", "g2"], kit).ok
    assert geometry.check_ring(path, "pair", "pair_ring", kit).ok


# just inside each end of every range; both corners are also signed off whole
@pytest.mark.parametrize("cell", ["cross_pair_min", "cross_pair_max"])
def test_cross_pair_range_ends(kit, tmp_path, cell):
    sizes = cross_pair.SIGNED_OFF[cell]
    ends = {"w": (2.34, cross_pair.W_MAX), "l": (0.15, cross_pair.L_MAX), "fingers": (cross_pair.FINGERS_MIN, cross_pair.FINGERS_MAX)}
    side = 0 if cell.endswith("min") else 1
    assert all(sizes[key] == pytest.approx(pair[side]) for key, pair in ends.items())
    path, _ = build_cell(kit, cell, tmp_path / "gds", tmp_path / "runs")
    assert set(labels(path, cell)) == set(cross_pair.PORTS)
    for nets, terminal in ((["g1", "g2"], "gate"), (["d1", "d2"], "drain")):
        result = geometry.check_centroid(path, cell, nets, kit, terminal=terminal)
        assert result.ok, result.messages
        assert [group["gates"] for group in result.figures["groups"].values()] == [sizes["fingers"]] * 2
    assert geometry.check_ring(path, cell, f"{cell}_ring", kit).ok


# long gates get a contact at both ends of each finger, and 0.24 um gates at one end
@pytest.mark.parametrize("w, l, fingers", [(3.0, 0.24, 4), (2.5, 0.26, 4), (4.0, 1.73, 8)])
def test_cross_pair_gate_contacts(kit, tmp_path, w, l, fingers):
    layout = db.Layout()
    layout.dbu = 0.001
    cross_pair.build(kit, layout, tmp_path / "run", name="pair", w=w, l=l, fingers=fingers)
    path = tmp_path / "pair.gds"
    layout.write(str(path))
    result = geometry.check_centroid(path, "pair", ["g1", "g2"], kit)
    assert result.ok, result.messages
    assert [group["gates"] for group in result.figures["groups"].values()] == [fingers, fingers]


@pytest.mark.parametrize("sizes, message", [
    ({"w": 2.33}, r"w = 2.33 um is outside 2.34 to 10.00 um"),
    ({"w": 10.01}, r"w = 10.01 um is outside 2.34 to 10.00 um"),
    ({"l": 0.14}, r"l = 0.14 um is outside 0.15 to 4.00 um"),
    ({"l": 4.01}, r"l = 4.01 um is outside 0.15 to 4.00 um"),
    ({"w": 5.005}, "w = 5.005 um is off the 0.01 um grid"),
    ({"l": 0.155}, "l = 0.155 um is off the 0.01 um grid"),
    ({"fingers": 0}, "must be a multiple of 4 from 4 to 32"),
    ({"fingers": 36}, "must be a multiple of 4 from 4 to 32"),
    ({"fingers": 6}, "must be a multiple of 4 from 4 to 32"),
    ({"rows": 4}, "is drawn in 2 rows"),
])
def test_cross_pair_refuses_bad_sizes(kit, tmp_path, sizes, message):
    layout = db.Layout()
    with pytest.raises(LayoutError, match=message):
        cross_pair.build(kit, layout, tmp_path / "run", **sizes)


@pytest.mark.parametrize("cell", sorted(guarded.SIGNED_OFF))
def test_guarded_cells(kit, tmp_path, cell):
    path, _ = build_cell(kit, cell, tmp_path / "gds", tmp_path / "runs")
    found = labels(path, cell)
    assert sorted(found) == sorted(guarded.ports(cell))
    assert set(found.values()) == {kit.layer("met1_label")}
    for ring, kind in guarded.ring_cells(cell):
        result = geometry.check_ring(path, cell, ring, kit, kind=kind)
        assert result.ok, result.messages


def test_n_ring_in_nwell(kit, tmp_path):
    for well in ("ring", "full"):
        layout = db.Layout()
        layout.dbu = 0.001
        guard_ring.draw(kit, layout, "nring", (0.0, 0.0, 8.0, 4.0), 0.42, "n", well)
        path = tmp_path / f"nring_{well}.gds"
        layout.write(str(path))
        assert geometry.check_ring(path, "nring", "nring", kit, kind="n").ok
        assert geometry.check_ring(path, "nring", "nring", kit, kind="p").ok


# the smallest hole and width of each style, just inside the check
@pytest.mark.parametrize("inner, width, kind, well", [
    ((0, 0, 0.63, 0.63), 0.41, "p", "ring"),
    ((0, 0, 0.63, 5.0), 0.415, "n", "full"),
    ((0, 0, 1.70, 1.70), 0.42, "n", "ring"),
    ((0, 0, 1.64, 3.0), 0.545, "n", "ring"),
])
def test_guard_ring_range_ends(kit, tmp_path, inner, width, kind, well):
    layout = db.Layout()
    layout.dbu = 0.001
    guard_ring.draw(kit, layout, "ring", inner, width, kind, well)
    path = tmp_path / "ring.gds"
    layout.write(str(path))
    result = geometry.check_ring(path, "ring", "ring", kit, kind=kind)
    assert result.ok, result.messages


@pytest.mark.parametrize("width", [0.415, 0.765, 0.885])
def test_guard_ring_cuts_keep_their_size(kit, tmp_path, width):
    # an odd number of grid steps puts the ring's centre line between grid points
    layout = db.Layout()
    layout.dbu = 0.001
    cell = guard_ring.draw(kit, layout, "ring", (0, 0, 16.65, 5.2), width, "p")
    for cut in ("licon", "mcon"):
        boxes = [shape.dbbox() for shape in cell.shapes(layout.layer(*kit.layer(cut))).each()]
        assert boxes
        for box in boxes:
            assert box.width() == pytest.approx(0.17) and box.height() == pytest.approx(0.17), box
            assert kit.on_grid(box.left) and kit.on_grid(box.bottom), box


@pytest.mark.parametrize("inner, width, kind, well, message", [
    ((0, 0, 6, 6), 0.405, "p", "ring", "under 0.410 um"),
    ((0, 0, 0.625, 6), 0.42, "p", "ring", r"hole 0.625 x 6.000 um is under 0.630 um"),
    ((0, 0, 6, 0.625), 0.42, "n", "full", r"hole 6.000 x 0.625 um is under 0.630 um"),
    ((0, 0, 1.695, 6), 0.42, "n", "ring", r"hole 1.695 x 6.000 um is under 1.700 um"),
    ((0, 0, 6, 6.0025), 0.42, "p", "ring", "off the 0.005 um grid"),
    ((0, 0, 6, 6), 0.42, "x", "ring", "must be 'p' or 'n'"),
])
def test_guard_ring_refuses_bad_input(kit, inner, width, kind, well, message):
    with pytest.raises(LayoutError, match=message):
        guard_ring.draw(kit, db.Layout(), "ring", inner, width, kind, well)


def test_guard_ring_refuses_bad_well(kit):
    with pytest.raises(LayoutError, match="must be 'ring' or 'full'"):
        guard_ring.draw(kit, db.Layout(), "ring", (0, 0, 6, 6), 0.42, "n", "half")


def test_ring_around_content(kit, tmp_path):
    layout = db.Layout()
    layout.dbu = 0.001
    content = layout.create_cell("content")
    content.shapes(layout.layer(*kit.layer("diff"))).insert(db.DBox(0, 0, 3, 2))
    content.shapes(layout.layer(*kit.layer("poly"))).insert(db.DBox(1.4, -0.2, 1.55, 2.2))
    top = layout.create_cell("top")
    top.insert(db.DCellInstArray(content.cell_index(), db.DTrans()))
    ring = guard_ring.draw_around(kit, layout, "top_ring", content, 0.5)
    top.insert(db.DCellInstArray(ring.cell_index(), db.DTrans()))
    path = tmp_path / "top.gds"
    layout.write(str(path))
    assert geometry.check_ring(path, "top", "top_ring", kit).ok


def test_ring_around_nothing_is_refused(kit):
    layout = db.Layout()
    with pytest.raises(LayoutError, match="is empty"):
        guard_ring.draw_around(kit, layout, "ring", layout.create_cell("empty"), 0.5)


def test_moved_row_breaks_the_real_pair(kit, tmp_path):
    path, _ = build_cell(kit, "cross_pair", tmp_path / "gds", tmp_path / "runs")
    layout = db.Layout()
    layout.read(str(path))
    top = layout.cell("cross_pair")
    row = next(instance for instance in top.each_inst() if instance.cell.name == "cross_pair_row")
    row.transform(db.DTrans(0.5, 0.0))
    moved = tmp_path / "moved.gds"
    layout.write(str(moved))
    result = geometry.check_centroid(moved, "cross_pair", ["g1", "g2"], kit)
    # the moved row leaves its gate stubs behind, so most of its ten gates float
    assert not result.ok
    assert any("of 20 gates float" in message for message in result.messages)


@pytest.mark.parametrize("cell", sorted(mirror.SIGNED_OFF))
def test_mirror_signed_off_sizes(kit, tmp_path, cell):
    sizes = mirror.SIGNED_OFF[cell]
    path, _ = build_cell(kit, cell, tmp_path / "gds", tmp_path / "runs")
    assert set(labels(path, cell)) == set(mirror.PORTS)
    result = geometry.check_centroid(path, cell, ["in", "out"], kit, terminal="drain")
    assert result.ok, result.messages
    groups = result.figures["groups"]
    assert groups["in"]["gates"] == sizes["fingers"]
    assert groups["out"]["gates"] == sizes["fingers"] * sizes["ratio"]
    kind = "p" if sizes["mos"] == "nfet" else "n"
    assert geometry.check_ring(path, cell, f"{cell}_ring", kit, kind=kind).ok


@pytest.mark.parametrize("reference, output", [(1, 4), (2, 8), (2, 2), (1, 8), (8, 8), (2, 14), (3, 6), (2, 3)])
def test_mirror_pattern_is_a_palindrome(reference, output):
    pattern = mirror.unit_pattern(reference, output)
    assert pattern == pattern[::-1]
    assert pattern.count("A") == reference and pattern.count("B") == output


def test_mirror_pattern_interleaves_the_reference():
    assert "".join(mirror.unit_pattern(2, 8)) == "BBABBBBABB"
    assert "".join(mirror.unit_pattern(1, 4)) == "BBABB"


@pytest.mark.parametrize("sizes, message", [
    ({"mos": "nmos"}, "must be 'nfet' or 'pfet'"),
    ({"w": 10.01}, r"mirror w = 10.01 um is outside 2.34 to 10.00 um"),
    ({"w": 2.33}, r"mirror w = 2.33 um is outside 2.34 to 10.00 um"),
    ({"l": 4.01}, r"mirror l = 4.01 um is outside 0.15 to 4.00 um"),
    ({"l": 0.505}, "off the 0.01 um grid"),
    ({"rows": 3}, "1 or 2 rows, not 3"),
    ({"fingers": 18, "rows": 1, "ratio": 1}, "must be from 2 to 16"),
    ({"fingers": 2, "rows": 2}, "a multiple of 4"),
    ({"fingers": 0}, "must be from 2 to 16"),
    ({"ratio": 0}, "from 1 to 40"),
    ({"ratio": 41, "fingers": 4, "rows": 2}, "from 1 to 40"),
    ({"ratio": 20, "fingers": 4, "rows": 1}, "42 units in a row, more than 41"),
    ({"ratio": 1, "fingers": 2, "rows": 1}, "can't be laid out in common centroid"),
])
def test_mirror_refuses_bad_sizes(kit, tmp_path, sizes, message):
    with pytest.raises(LayoutError, match=message):
        mirror.build(kit, db.Layout(), tmp_path / "run", **sizes)


# the longest rows: 41 units of one reference and 40 outputs, and 16 units of even counts
@pytest.mark.parametrize("mos, fingers, ratio, rows", [("nfet", 2, 40, 1), ("pfet", 4, 40, 2), ("nfet", 16, 1, 1)])
def test_mirror_longest_rows(kit, tmp_path, mos, fingers, ratio, rows):
    layout = db.Layout()
    layout.dbu = 0.001
    mirror.build(kit, layout, tmp_path / "run", name="long", mos=mos, w=2.34, l=0.15, fingers=fingers, ratio=ratio, rows=rows)
    path = tmp_path / "long.gds"
    layout.write(str(path))
    result = geometry.check_centroid(path, "long", ["in", "out"], kit, terminal="drain")
    assert result.ok, result.messages
    assert result.figures["groups"]["out"]["gates"] == fingers * ratio
