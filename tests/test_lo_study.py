import math
from pathlib import Path

import pytest

from mostrix.cells import poly_resistor
from mostrix.lo import sizing, spice, study

ROOT = Path(__file__).resolve().parent.parent


# corners and runs

def test_corners_are_the_specification_s():
    corners = spice.corners()
    assert set(corners) == {"tt", "ss", "ff"}
    assert corners["ss"] == {"process": "ss", "vdd": 1.71, "temp": 85, "res": "high", "cap": "high", "params": {"vcore": 0.855}}
    assert corners["ff"]["res"] == corners["ff"]["cap"] == "low"


def test_header_loads_the_corner_s_files(kit):
    text = spice.header(kit, spice.corners()["ss"])
    for name in ("parameters_fet_ss.spice", "parameters_res_high.spice", "parameters_cap_high.spice", "res_high__cap_high.spice"):
        assert name in text
    assert ".temp 85" in text and ".param vcore=0.855" in text


def test_run_reads_printed_values(tmp_path):
    values = spice.run("* divider\nV1 a 0 1\nR1 a b 1k\nR2 b 0 3k\n.control\nop\nlet half = v(b)\nprint half\n.endc\n.end\n", tmp_path)
    assert values["half"] == pytest.approx(0.75, rel=1e-9, abs=0)


def test_run_uses_the_kit_s_compatibility_mode(tmp_path):
    spice.run("* divider\nV1 a 0 1\nR1 a 0 1k\n.control\nop\n.endc\n.end\n", tmp_path)
    assert "Compatibility modes selected: hs a" in (tmp_path / "run.out").read_text()


@pytest.mark.parametrize("deck", [
    "* broken\nV1 a 0 1\nR1 a 0 {nothere}\n.control\nop\n.endc\n.end\n",
    "* broken\nV1 a 0 1\nX1 a 0 nosuchcell\n.control\nop\n.endc\n.end\n",
])
def test_run_fails_on_an_ngspice_error(tmp_path, deck):
    with pytest.raises(spice.SpiceError):
        spice.run(deck, tmp_path)


# device capacitance against a hand figure

def test_capacitance_of_a_plain_capacitor(kit, tmp_path):
    # 1 pF between a and b, 0.5 pF from b to ground: a sees 1 pF, b sees 1.5 pF, between -1 pF
    from mostrix.lo import devices

    body = "Va_src a_dc 0 0\nVb_src b_dc 0 0\nC1 a b 1p\nC2 b 0 0.5p\n"
    found = devices.capacitances(kit, spice.corners()["tt"], body, ["a", "b"], tmp_path)
    assert found[("a", "a")] == pytest.approx(1e-12, rel=1e-6, abs=0)
    assert found[("b", "b")] == pytest.approx(1.5e-12, rel=1e-6, abs=0)
    assert found[("a", "b")] == pytest.approx(-1e-12, rel=1e-6, abs=0)


# the loop's zero phase

class Ring:
    """A stand-in tank whose gate transimpedance turns through 180 degrees at F."""

    def __init__(self, frequency, quality=5.0):
        self.frequency, self.quality = frequency, quality

    def gate_transimpedance(self, frequency):
        detune = self.quality * (frequency / self.frequency - self.frequency / frequency)
        return -100.0 / complex(1.0, detune)


@pytest.mark.parametrize("near", [1.8e9, 2.1e9])
def test_oscillation_finds_the_zero_phase(near):
    assert study.oscillation(Ring(1.95e9), near) == pytest.approx(1.95e9, rel=1e-6, abs=0)


def test_oscillation_refuses_a_tank_without_a_zero_phase():
    with pytest.raises(study.StudyError, match="does not pass through zero"):
        study.oscillation(Ring(4e9), 1.9e9)


# picking

def test_halved_tail_by_hand(kit):
    length = study.halved_tail(kit, 4.5)
    whole = poly_resistor.resistance(kit, sizing.TAIL_WIDTH, 4.5, 1)
    assert poly_resistor.resistance(kit, sizing.TAIL_WIDTH, length, 1) == pytest.approx(whole / 2, rel=0.01, abs=0)


def test_halved_tail_refuses_a_short_segment(kit):
    with pytest.raises(study.StudyError, match="can't be halved"):
        study.halved_tail(kit, 0.6)


@pytest.mark.parametrize("figures, least", [
    ({"h3h1_pct": 50.0, "startup_ns": 25.0}, 0.5),
    ({"h3h1_pct": 30.0, "startup_ns": 10.0}, 0.2),
    ({"h3h1_pct": 50.0}, -math.inf),
])
def test_margins_take_the_least(figures, least):
    assert study.margins(figures)[1] == pytest.approx(least)


def candidate(name, least, power):
    return {"name": name, "margins": ({}, least), "tran": {("ff", "low"): ({"power_mw": power}, []), ("ff", "high"): ({"power_mw": power - 1}, [])}}


@pytest.mark.parametrize("order", [0, 1])
def test_choose_takes_the_largest_least_margin_under_the_budget(order):
    rows = [candidate("one", 0.3, 7.0), candidate("two", 0.6, 7.5), candidate("three", 0.9, 9.0)]
    rows = rows if order == 0 else rows[::-1]
    assert study.choose(rows, 8.0)["name"] == "two"
    assert study.choose(rows, 9.0)["name"] == "three"
    with pytest.raises(study.StudyError, match="no candidate"):
        study.choose(rows, 6.9)




def test_pick_tail_takes_the_most_current_that_keeps_the_budget():
    sweep = {}
    for tail, power, voltage in ((4.0, 9.0, 0.35), (4.5, 8.3, 0.36), (5.0, 7.9, 0.28)):
        for corner in ("ss", "ff"):
            for code in ("low", "high"):
                sweep[(tail, corner, code)] = (({"power_mw": power if corner == "ff" else 5.0}, []), {"tail": voltage})
    assert study.pick_tail(sweep) == 4.5
    assert study.pick_tail(sweep, budget=9.0) == 4.0
    sweep[(4.5, "ss", "low")] = (({}, ["the final drain amplitude is 80 mV, not above 100 mV"]), {"tail": 0.36})
    with pytest.raises(study.StudyError, match="no tail"):
        study.pick_tail(sweep)


# decks

def test_bench_deck_refuses_a_bad_code(kit, tmp_path):
    if not (study.BENCHES / "tran.spice").is_file():
        pytest.fail("build/benches/tran.spice is not built; run make netlist")
    with pytest.raises(study.StudyError, match="is not low or high"):
        study.bench_deck(kit, spice.corners()["tt"], "tran", tmp_path / "sizes.spice", tmp_path / "model.spice", "middle")


def test_bench_deck_puts_the_high_code_on_every_band_source(kit, tmp_path):
    deck = study.bench_deck(kit, spice.corners()["tt"], "tran", tmp_path / "sizes.spice", tmp_path / "model.spice", "high")
    assert "foreach code high\n" in deck
    for bit in range(sizing.BITS):
        assert f"Vband{bit} band{bit} 0 0\n" in deck
    assert str(tmp_path / "sizes.spice") in deck and "mostrix/lo/sizes.spice" not in deck
