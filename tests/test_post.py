import math
from types import SimpleNamespace

import numpy
import pytest

from mostrix.kits import get_kit
from mostrix.lo import post
from mostrix.models import routes as route_model

ROOT = post.study.ROOT
ROUTES = ROOT / "tests/cases/routes/lo_core.routes.json"
F0 = 1.9e9


class Plain:
    """Four uncoupled halves of 1 nH in the model's order and senses."""

    def __init__(self):
        self.halves = [SimpleNamespace(name=name) for name in ("p1", "p2", "s1", "s2")]
        self.nodes = {}

    def impedance(self, frequency):
        return numpy.eye(4) * 2j * math.pi * frequency * 1e-9


def test_routes_add_their_loop_to_the_differential_drain_inductance():
    kit = get_kit("sky130")
    routes = route_model.read(ROUTES)
    routed = post.Routed(Plain(), kit, routes)
    added = routed.impedance(F0) - Plain().impedance(F0)
    lumped = route_model.lump(kit, routes, F0)
    for one, two, drive in (("p1", "p2", [1, 1, 0, 0]), ("s1", "s2", [0, 0, 1, 1])):
        vector = numpy.array(drive, dtype=float)
        loop = (vector @ added @ vector).imag / (2 * math.pi * F0)
        assert loop == pytest.approx(route_model.loop(lumped.names, lumped.inductance, one, two), rel=1e-6)
    assert routed.halves[0].name == "p1"


def test_a_route_that_lacks_a_half_is_refused():
    kit = get_kit("sky130")
    routes = route_model.read(ROUTES)
    routes.nets.pop("s2")
    with pytest.raises(post.PostError, match="s2"):
        post.Routed(Plain(), kit, routes).impedance(F0)


# 1% of the extracted frequency and 2 points of h3h1, each side of each limit, the lumped run above and below
@pytest.mark.parametrize("extracted, lumped, holds", [
    (1.6000, 1.6158, True), (1.6000, 1.5842, True), (1.6000, 1.6162, False), (1.6000, 1.5838, False),
])
def test_frequency_limit(extracted, lumped, holds):
    found = post.compare({"f_low_ghz": extracted, "h3h1_pct": 60.0}, {"f_low_ghz": lumped, "h3h1_pct": 60.0})
    assert found["holds"] is holds


@pytest.mark.parametrize("extracted, lumped, holds", [(60.0, 61.99, True), (61.99, 60.0, True), (60.0, 62.01, False), (62.01, 60.0, False)])
def test_h3h1_limit(extracted, lumped, holds):
    assert post.compare({"f_low_ghz": 1.6, "h3h1_pct": extracted}, {"f_low_ghz": 1.6, "h3h1_pct": lumped})["holds"] is holds


def test_a_run_without_a_figure_is_refused():
    with pytest.raises(post.PostError, match="lumped run gives no h3h1_pct"):
        post.compare({"f_low_ghz": 1.6, "h3h1_pct": 60.0}, {"f_low_ghz": 1.6})


def test_the_extracted_deck_swaps_the_core_and_renames_inner_probes(tmp_path):
    kit = get_kit("sky130")
    netlist = tmp_path / "lo_core.spice"
    netlist.write_text(".subckt lo_core p1\n.ends\n")
    corner = post.spice.corners()["tt"]
    deck = post.extracted_deck(kit, corner, "low", netlist)
    assert ".subckt lo_core" not in deck and ".subckt lo_bank" not in deck
    assert f".include {netlist}" in deck
    assert "xdut.xcs1_x0" in deck and "xdut.xcs1.x0" not in deck


def test_the_lumped_deck_adds_each_tank_net_and_coupling():
    kit = get_kit("sky130")
    wiring = SimpleNamespace(ground={"p1": 1e-13, "p2": 1e-13, "s1": 2e-13, "s2": 2e-13}, coupling={("s1", "s2"): 2e-14})
    deck = post.lumped_deck(kit, post.spice.corners()["tt"], "low", wiring)
    assert "Cwire_p1 p1 0 1e-13" in deck and "Cwire_s1_s2 s1 s2 2e-14" in deck
    assert deck.index("Cwire_p1") < deck.index(".control")
    with pytest.raises(post.PostError, match="s2"):
        post.lumped_lines(SimpleNamespace(ground={"p1": 1e-13, "p2": 1e-13, "s1": 2e-13}, coupling={}))


def test_sct_by_hand_adds_the_plates_the_bar_and_the_pads(tmp_path):
    kit = get_kit("sky130")
    netlist = tmp_path / "lo_core.spice"
    netlist.write_text(".subckt lo_core sct vss\nCw0 sct vss 100f\nCw1 vss p1 5f\n.ends\n")
    found = post.sct_by_hand(kit, tmp_path / "run", netlist)
    assert found["extracted"] == pytest.approx(100e-15, rel=1e-12, abs=0)
    assert found["hand"] == pytest.approx(found["plates"] + found["wires"] + found["pads"], rel=1e-12, abs=0)

    # two VB plates of 21.82 um by the kit's met4-over-met3 overlap and edge, 84.03 aF/um2 and 70.52 aF/um
    side = 21.82
    assert found["plates"] == pytest.approx(2 * (84.03e-18 * side ** 2 + 70.52e-18 * 4 * side), rel=0.01, abs=0)
    assert 5e-15 < found["wires"] < 30e-15 and 1e-15 < found["pads"] < 10e-15
