import klayout.db as db
import pytest

from mostrix import geometry
from mostrix.build import build_cell
from mostrix.cells import cross_pair, guard_ring
from mostrix.kits import get_kit
from mostrix.layout import LayoutError


@pytest.fixture(scope="module")
def kit():
    return get_kit("sky130")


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


@pytest.mark.parametrize("sizes, message", [
    ({"w": 2.33}, "least that holds the three source and drain buses"),
    ({"w": 5.002}, "off the 0.005 um grid"),
    ({"l": 0.145}, "l = 0.145 um is outside"),
    ({"w": 101.0}, "w = 101.0 um is outside"),
    ({"fingers": 6}, "must be a multiple of 4"),
    ({"fingers": 0}, "must be a multiple of 4"),
    ({"rows": 4}, "is drawn in 2 rows"),
])
def test_cross_pair_refuses_bad_sizes(kit, tmp_path, sizes, message):
    layout = db.Layout()
    with pytest.raises(LayoutError, match=message):
        cross_pair.build(kit, layout, tmp_path / "run", **sizes)


def test_guard_ring_signed_off(kit, tmp_path):
    path, box = build_cell(kit, "guard_ring", tmp_path / "gds", tmp_path / "runs")
    assert labels(path, "guard_ring") == {"b": kit.layer("met1_label")}
    assert geometry.check_ring(path, "guard_ring", "guard_ring_ring", kit).ok


def test_n_ring_in_nwell(kit, tmp_path):
    for well in ("ring", "full"):
        layout = db.Layout()
        layout.dbu = 0.001
        guard_ring.draw(kit, layout, "nring", (0.0, 0.0, 8.0, 4.0), 0.42, "n", well)
        path = tmp_path / f"nring_{well}.gds"
        layout.write(str(path))
        assert geometry.check_ring(path, "nring", "nring", kit, kind="n").ok
        assert geometry.check_ring(path, "nring", "nring", kit, kind="p").ok


@pytest.mark.parametrize("inner, width, kind, message", [
    ((0, 0, 6, 6), 0.40, "p", "under 0.410 um"),
    ((0, 0, 0.25, 6), 0.42, "p", "hole 0.250 x 6.000 um"),
    ((0, 0, 6, 6), 0.42, "x", "must be 'p' or 'n'"),
    ((0, 0, 6, 0.4), 0.42, "p", "left side of the ring has no room for a contact"),
])
def test_guard_ring_refuses_bad_input(kit, inner, width, kind, message):
    with pytest.raises(LayoutError, match=message):
        guard_ring.draw(kit, db.Layout(), "ring", inner, width, kind)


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
