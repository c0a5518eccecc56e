import pytest

from mostrix.kits import get_kit
from mostrix.lo import sizes, sizing, spice, study, trim

RATIO_TOLERANCE = 0.03


@pytest.fixture(scope="module")
def table(tmp_path_factory):
    """f2 over the loop's zero-phase frequency at every code and corner of the committed design, with the
    wiring of its extracted layout that the trim recorded."""
    kit = get_kit("sky130")
    design = sizing.design_from(sizes.read())
    corners = spice.corners()
    work = tmp_path_factory.mktemp("band")
    models = {name: study.model_of(kit, design.geometry(), corner["res"]) for name, corner in corners.items()}
    found = {name: study.corner_devices(kit, corner, design, work / name) for name, corner in corners.items()}
    return study.ratio_table(models, design, found, branches=trim.tank_branches(trim.read_record()))


@pytest.mark.parametrize("corner", ["tt", "ss", "ff"])
def test_upper_resonance_holds_three_times_the_fundamental_at_every_code(table, corner):
    ratios = {code: table[(corner, code)]["ratio"] for code in range(study.CODES)}
    print(f"{corner}: f2/f1 from {min(ratios.values()):.4f} to {max(ratios.values()):.4f}")
    for code, ratio in ratios.items():
        assert ratio == pytest.approx(3.0, rel=RATIO_TOLERANCE), f"code {code}"


@pytest.mark.parametrize("corner", ["tt", "ss", "ff"])
def test_frequency_falls_with_every_code_step(table, corner):
    # a binary bank must tune monotonically, or some codes would be missing from the band
    frequencies = [table[(corner, code)]["f"] for code in range(study.CODES)]
    assert all(later < earlier for earlier, later in zip(frequencies, frequencies[1:]))


@pytest.mark.parametrize("corner", ["tt", "ss", "ff"])
def test_third_harmonic_sees_more_impedance_than_the_fundamental(table, corner):
    for code in range(study.CODES):
        assert table[(corner, code)]["rp3"] > table[(corner, code)]["rp1"], f"code {code}"
