import json

import klayout.db as db
import pytest

from mostrix.layout import LayoutError
from mostrix.lo import layout as lo_layout
from mostrix.lo import sizes, sizing

PORTS = "p1 p2 s1 s2 sct vcore vbuf vss ibias band0 band1 band2 band3 band4 bd1 bd2 outp outn".split()


@pytest.fixture(scope="module")
def drawn(kit, tmp_path_factory):
    layout = db.Layout()
    layout.dbu = 0.001
    core, tank = lo_layout.draw(kit, layout, sizes.read(), tmp_path_factory.mktemp("lo_core"))
    path = tmp_path_factory.mktemp("routes") / "lo_core.routes.json"
    lo_layout.write_routes(core, path)
    return layout, core, json.loads(path.read_text())


def test_every_port_is_labelled_once(drawn):
    _, core, _ = drawn
    assert sorted(core.pins) == sorted(PORTS)
    assert lo_layout.PORTS == tuple(PORTS)


def test_ports_lie_under_the_transformers_leads(kit, drawn):
    _, core, _ = drawn
    design = sizing.design_from(sizes.read())
    for geometry, name, terminals in (
        (design.geometry(), "transformer_lo", {"p1": "p1", "p2": "p2", "s1": "s1", "s2": "s2", "sct": "sct"}),
        (design.buffer_geometry(), "transformer_buf", {"p1": "bd1", "p2": "bd2", "s1": "outp", "s2": "outn"}),
    ):
        ends = lo_layout.lead_ends(kit, geometry, name)
        for terminal, port in terminals.items():
            _, (x0, _, x1, _) = core.pins[port]
            assert (x0, x1) == pytest.approx(ends[terminal])
    top = core.top.dbbox()
    assert core.pins["p1"][1][3] == pytest.approx(top.top)
    assert core.pins["bd1"][1][1] == pytest.approx(top.bottom)


def test_tank_routes_are_mirror_images(drawn):
    _, _, routes = drawn
    assert routes["cell"] == "lo_core"
    for left, right in (("p1", "p2"), ("s1", "s2")):
        bars = routes["nets"][left]
        other = routes["nets"][right]
        assert len(bars) == len(other)
        for one, two in zip(bars, other):
            assert (one["layer"], one["width"], one["share"]) == (two["layer"], two["width"], two["share"])
            for key in ("start", "end"):
                assert (-one[key][0], one[key][1]) == pytest.approx(tuple(two[key]))
        assert bars[0]["share"] == 1.0


def test_tank_routes_lie_on_drawn_metal(kit, drawn):
    layout, core, routes = drawn
    for net, bars in routes["nets"].items():
        for bar in bars:
            metal = db.Region(core.top.begin_shapes_rec(layout.layer(*kit.layer(bar["layer"])))).merged()
            (xa, ya), (xb, yb) = bar["start"], bar["end"]
            half = bar["width"] / 2
            box = db.DBox(min(xa, xb) - (half if xa == xb else 0), min(ya, yb) - (half if ya == yb else 0),
                          max(xa, xb) + (half if xa == xb else 0), max(ya, yb) + (half if ya == yb else 0))
            assert (db.Region(box.to_itype(layout.dbu)) - metal).is_empty(), f"{net} bar {bar} is not all drawn"


def test_bank_weights_follow_the_sizes_file(kit):
    values = sizes.read()
    design = sizing.design_from(values)
    args = (design.secondary_unit, design.secondary_switch_w, design.secondary_switch_fingers)
    assert lo_layout.bank_weights(kit, values, "cs", *args) == [1, 2, 4, 8, 16]
    missized = dict(values, cs4_side=values["cs0_side"], cs4_w=values["cs0_w"], cs4_nf=values["cs0_nf"])
    assert lo_layout.bank_weights(kit, missized, "cs", *args) == [1, 2, 4, 8, 1]


@pytest.mark.parametrize("change, words", [
    ({"cs4_side": 13.74}, "cs4_side"),
    ({"cs4_w": 250}, "cs4_w"),
    ({"cs0_w": 0}, "cs0_w"),
])
def test_bank_refuses_a_sizes_file_that_disagrees(kit, change, words):
    values = dict(sizes.read(), **change)
    design = sizing.design_from(values)
    with pytest.raises(LayoutError, match=words):
        lo_layout.bank_weights(kit, values, "cs", design.secondary_unit, design.secondary_switch_w, design.secondary_switch_fingers)


def test_a_sizes_file_without_a_bank_size_is_refused(kit):
    values = sizes.read()
    del values["cp2_w"]
    design = sizing.design_from(values)
    with pytest.raises(KeyError):
        lo_layout.bank_weights(kit, values, "cp", design.primary_unit, design.primary_switch_w, design.primary_switch_fingers)
