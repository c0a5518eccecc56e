import re
import subprocess

import klayout.db as db
import pytest

from mostrix import geometry
from mostrix.build import build_cell
from mostrix.cells import bank, mim_cap
from mostrix.layout import LayoutError
from test_cells import labels


def every_label(path):
    layout = db.Layout()
    layout.read(str(path))
    found = []
    for cell in layout.each_cell():
        for index in layout.layer_indexes():
            found += [(cell.name, shape.text_string) for shape in cell.shapes(index).each() if shape.is_text()]
    return found


@pytest.mark.parametrize("cell", sorted(bank.SIGNED_OFF))
def test_unit_signed_off_sizes(kit, tmp_path, cell):
    path, _ = build_cell(kit, cell, tmp_path / "gds", tmp_path / "runs")
    assert set(labels(path, cell)) == set(bank.PORTS)

    # the MIM and resistor keep no labels of their own inside the unit
    assert {name for name, _ in every_label(path)} == {cell}
    for ring_cell, ring in ((f"{cell}_switch", f"{cell}_ring"), (f"{cell}_bias", f"{cell}_bias_ring")):
        result = geometry.check_ring(path, ring_cell, ring, kit)
        assert result.ok, result.messages


def test_unit_ends_are_signed_off(kit):
    low, high = bank.SIGNED_OFF["bank_unit_min"], bank.SIGNED_OFF["bank_unit_max"]
    assert low["w"] == bank.W_MIN and low["fingers"] == 2 and low["weight"] == 1
    assert bank.switch_fingers(low["w"], low["fingers"], low["weight"]) == (bank.W_MIN, 2)
    assert high["w"] == bank.W_MAX == bank.FINGER_MAX and high["weight"] == bank.WEIGHT_MAX
    assert bank.switch_fingers(high["w"], high["fingers"], high["weight"]) == (bank.FINGER_MAX, bank.FINGERS_MAX)
    model = kit.mim_model()
    assert mim_cap.square_side(kit, low["capacitance"]) == pytest.approx(2.01)
    assert mim_cap.capacitance(model, 30.0, 30.0) - high["capacitance"] * high["weight"] < 60


@pytest.mark.parametrize("w, fingers, drawn", [
    (8.0, 2, [(8.0, 2), (16.0, 2), (32.0, 2), (32.0, 4), (32.0, 8)]),
    (4.0, 4, [(4.0, 4), (8.0, 4), (16.0, 4), (32.0, 4), (32.0, 8)]),
    (2.5, 12, [(2.5, 12), (5.0, 12), (10.0, 12), (20.0, 12), (20.0, 24)]),
    (32.0, 2, [(32.0, 2), (32.0, 4), (32.0, 8), (32.0, 16), (32.0, 32)]),
])
def test_switch_fingers_of_a_five_bit_bank(w, fingers, drawn):
    assert [bank.switch_fingers(w, fingers, weight) for weight in bank.weights(5)] == drawn


def test_switch_fingers_keep_the_switch_width():
    assert sum(count for _, count in (bank.switch_fingers(8.0, 2, weight) for weight in bank.weights(5))) == 18
    for w in (1.0, 2.5, 7.77, 8.0, 16.01, 31.99, 32.0):
        for weight in range(1, bank.WEIGHT_MAX + 1):
            width, count = bank.switch_fingers(w, 2, weight)
            assert width * count == pytest.approx(w * 2 * weight)
            assert w <= width <= max(w, bank.FINGER_MAX)


def test_switch_fingers_of_a_weight_not_divisible():
    # an odd weight keeps the finger width; 12 doubles twice, then 3 multiplies the count
    assert bank.switch_fingers(8.0, 2, 3) == (8.0, 6)
    assert bank.switch_fingers(8.0, 2, 12) == (32.0, 6)
    assert bank.switch_fingers(5.0, 4, 12) == (20.0, 12)


@pytest.mark.parametrize("sizes, message", [
    ({"weight": 0}, "weight = 0 must be a whole number from 1 to 16"),
    ({"weight": 17}, "weight = 17 must be a whole number from 1 to 16"),
    ({"fingers": 3}, "fingers = 3 must be even"),
    ({"fingers": 0}, "fingers = 0 must be even"),
    ({"fingers": 66, "capacitance": 20.0}, r"draws 66 fingers of 2.5 um, outside 2 to 64 drawn fingers"),
    ({"fingers": 6, "weight": 11, "capacitance": 20.0}, r"draws 66 fingers of 2.5 um, outside 2 to 64 drawn fingers"),
    ({"w": 32.0, "fingers": 6, "weight": 11, "capacitance": 20.0}, r"draws 66 fingers of 32 um, outside 2 to 64"),
    ({"w": 0.99}, r"w = 0.99 um is outside 1.00 to 32.00 um"),
    ({"w": 32.01}, r"w = 32.01 um is outside 1.00 to 32.00 um"),
    ({"w": 2.505}, "off the 0.01 um grid"),
    ({"capacitance": 9.2}, r"outside the 9.2 to 1818.0 fF of one MIM"),
    ({"capacitance": 114.0, "weight": 16, "fingers": 4}, r"is 1824.0 fF, outside"),
])
def test_unit_refuses_bad_sizes(kit, tmp_path, sizes, message):
    with pytest.raises(LayoutError, match=message):
        bank.build(kit, db.Layout(), tmp_path / "run", **sizes)


def test_array_bits_weights_and_ports(kit, tmp_path):
    layout = db.Layout()
    layout.dbu = 0.001
    top = bank.draw_array(kit, layout, "bank", 3, 20.0, 1.0, 2, tmp_path / "run")
    path = tmp_path / "bank.gds"
    layout.write(str(path))
    assert bank.weights(3) == [1, 2, 4]
    assert set(labels(path, "bank")) == set(bank.array_ports(3)) == {"t", "bit0", "bit1", "bit2", "vb", "vss"}

    # one unit per bit, its MIM and switch scaled by the weight
    for bit, weight in enumerate(bank.weights(3)):
        unit = layout.cell(f"bank_bit{bit}")
        assert unit is not None and not top.is_empty()
        capm = layout.cell(f"bank_bit{bit}_mim_device").dbbox_per_layer(layout.layer(*kit.layer("capm")))
        assert capm.width() == pytest.approx(mim_cap.square_side(kit, 20.0 * weight))
        result = geometry.check_ring(path, f"bank_bit{bit}_switch", f"bank_bit{bit}_ring", kit)
        assert result.ok, result.messages
    assert layout.cell("bank_bit3") is None


@pytest.mark.parametrize("bits, capacitance, fingers, message", [
    (0, 20.0, 2, "bits = 0 must be a whole number from 1 to 5"),
    (6, 20.0, 2, "bits = 6 must be a whole number from 1 to 5"),
    (5, 120.0, 2, r"at weight 16 is 1920.0 fF"),
    (3, 20.0, 66, r"weight 1 draws 66 fingers of 1 um"),
])
def test_array_refuses_what_a_unit_cannot_take(kit, tmp_path, bits, capacitance, fingers, message):
    with pytest.raises(LayoutError, match=message):
        bank.draw_array(kit, db.Layout(), "bank", bits, capacitance, 1.0, fingers, tmp_path / "run")


@pytest.mark.parametrize("w, fingers, weight", [(32.0, 64, 1), (32.0, 4, 16), (2.0, 64, 1)])
def test_unit_takes_the_drawn_limit(kit, w, fingers, weight):
    bank.check_unit(kit, 20.0, w, fingers, weight)


def test_random_sizes_are_repeatable_and_accepted(kit):
    sizes, refused = bank.random_sizes(kit, 40, 11)
    assert (sizes, refused) == bank.random_sizes(kit, 40, 11)
    assert sizes != bank.random_sizes(kit, 40, 12)[0]
    assert len(sizes) == 40 and refused > 0
    for size in sizes:
        bank.check_unit(kit, **size)
    assert {size["weight"] for size in sizes} != {1}
    assert max(size["w"] for size in sizes) > bank.W_MAX / 2


def test_split_row_keeps_every_finger_near_a_tap(kit, tmp_path):
    # 64 fingers of 32 um need the tap column; the diffusion must lie within 15 um of tap (LU.2)
    path, _ = build_cell(kit, "bank_unit_max", tmp_path / "gds", tmp_path / "runs")
    layout = db.Layout()
    layout.read(str(path))
    top = layout.cell("bank_unit_max")
    diff = db.Region(top.begin_shapes_rec(layout.layer(*kit.layer("diff"))))
    tap = db.Region(top.begin_shapes_rec(layout.layer(*kit.layer("tap"))))
    reach = int(round(15.0 / layout.dbu))
    assert (diff - tap.sized(reach)).is_empty()
    assert len([cell for cell in layout.each_cell() if cell.name.startswith("bank_unit_max_row")]) == 2


def switch_op(kit, tmp_path, finger, count):
    """ngspice's on-resistance of a switch of count fingers of finger um, and its one finger's gds, at tt."""
    device = f"{kit.devices['nfet']} L={bank.SWITCH_L} W={finger * count:g} nf={count}"
    deck = "\n".join([
        "* bank switch on-resistance",
        f".lib {kit.models} tt",
        "Vg g 0 1.8",
        "Vd d 0 1m",
        "Vf f 0 1m",
        f"Xswitch d g 0 0 {device} m=1",
        f"Xfinger f g 0 0 {kit.devices['nfet']} L={bank.SWITCH_L} W={finger:g} nf=1 m=1",
        ".control",
        "set num_threads=1",
        "op",
        "let ron = 1m / (-i(vd))",
        f"let gds = @m.xfinger.m{kit.devices['nfet']}[gds]",
        "print ron gds",
        ".endc",
        ".end",
        "",
    ])
    path = tmp_path / "switch.sp"
    path.write_text(deck)
    result = subprocess.run(["ngspice", "-b", str(path)], cwd=tmp_path, capture_output=True, text=True)
    assert result.returncode == 0, result.stdout + result.stderr
    values = [float(value) for value in re.findall(r"^\S+\s*=\s*(\S+)$", result.stdout, re.M)]
    assert len(values) == 2, result.stdout[-2000:]
    return values


def wide_switch(kit, tmp_path):
    """On-resistance (ohm) of bank_unit_wide's switch: ngspice, the model's part by hand, and the layout's part by hand."""
    sizes = bank.SIGNED_OFF["bank_unit_wide"]
    finger, count = bank.switch_fingers(sizes["w"], sizes["fingers"], sizes["weight"])
    assert (finger, count) == (32.0, 8)
    simulated, gds = switch_op(kit, tmp_path, finger, count)

    # channel and the model's own source and drain resistance, rdsw over the width
    model = kit.mos_bin(kit.devices["nfet"], "tt", finger, bank.SWITCH_L)
    series = model["rdsw"] / (1 + model["prwg"] * 1.8) / finger ** model["wr"]
    by_hand = (1 / gds + series) / count

    # what only the layout has: licon, mcon, strips and via1 taps, counted on the drawn row
    path, _ = build_cell(kit, "bank_unit_wide", tmp_path / "gds", tmp_path / "runs")
    layout = db.Layout()
    layout.read(str(path))
    row = layout.cell("bank_unit_wide_row0")
    strips = count + 1
    licons = row.shapes(layout.layer(*kit.layer("licon"))).size() - count
    mcons = row.shapes(layout.layer(*kit.layer("mcon"))).size() - count
    sections = int(finger // bank.TAP_PITCH)
    sheet = kit.contact_res_model()
    strip = (sheet["rcn"] / (licons / strips) + sheet["rcl1"] / (mcons / strips)
             + sheet["rcvia"] / sections + 0.146 * sheet["rm1"] / 0.23 * finger / sections ** 2)

    # inner strips carry two fingers, the two end sources one
    drains, sources = count // 2, count // 2 + 1
    layout_only = strip * (drains / (count / 2) ** 2 + ((sources - 2) + 2 / 4) / (count / 2) ** 2)
    print(f"switch {simulated:.3f} ohm in ngspice, {by_hand:.3f} ohm by hand, strips and contacts {layout_only:.3f} ohm")
    return simulated, by_hand, layout_only


def test_wide_switch_on_resistance_by_hand(kit, tmp_path):
    simulated, by_hand, layout_only = wide_switch(kit, tmp_path)
    assert by_hand == pytest.approx(simulated, rel=0.2)
    assert 0.5 < layout_only < 2.0


@pytest.mark.xfail(strict=True, raises=AssertionError, reason=(
    "the switch's on-resistance by hand with its contacts and strips, 3.94 ohm, is 34% over ngspice's 2.94 ohm, "
    "because neither the schematic nor the capacitance-only extraction carries contact or wire resistance"))
def test_wide_switch_on_resistance_with_its_layout(kit, tmp_path):
    simulated, by_hand, layout_only = wide_switch(kit, tmp_path)
    assert by_hand + layout_only == pytest.approx(simulated, rel=0.2)
