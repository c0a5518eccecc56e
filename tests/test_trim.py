from dataclasses import replace
from pathlib import Path

import pytest

from mostrix.kits import get_kit
from mostrix.lo import sizes, sizing, spice, study, trim

CASES = Path(__file__).resolve().parent / "cases" / "trim"
FF = 1e-15


@pytest.fixture(scope="module")
def committed(kit, tmp_path_factory):
    """The committed design, its transformer at every corner and its devices characterised at every corner."""
    design = sizing.design_from(sizes.read())
    corners = spice.corners()
    work = tmp_path_factory.mktemp("trim")
    models = {name: study.model_of(kit, design.geometry(), corner["res"]) for name, corner in corners.items()}
    found = {name: study.corner_devices(kit, corner, design, work / name) for name, corner in corners.items()}
    return design, models, found


def allowance_wiring(found, design):
    """Inner-node wiring (F) that gives each unit, at FOUND's corner, exactly the off capacitance of the plan's allowance."""
    inner = {}
    for instance, net in trim.BANKS.items():
        side = "secondary" if net.startswith("s") else "primary"
        off = found["units"][side]["off"]
        plate = found["mim"] * FF
        planned = 1 / (1 / off - 1 / plate)
        schematic = 1 / (1 / (off - study.OFF_WIRING) - 1 / plate)
        for bit in range(sizing.BITS):
            inner[f"{instance}_x{bit}"] = (planned - schematic) * getattr(design, f"{side}_unit") * 2 ** bit
    return inner


def layout(found, gates=0.0, redrawn=0.0, overlap=trim.MIM_OVERLAP):
    """A stand-in extraction: the plan's allowance on the inner nodes at the first design's units, the MIMs' plate overlap and 20 fF of routes as
    wiring on each tank net, GATES more on s1 and s2, and REDRAWN more again on them once the layout has been redrawn."""
    designs = []
    kit = get_kit("sky130")

    def extract(design):
        designs.append(design)
        ground = {}
        for net in ("p1", "p2", "s1", "s2"):
            side = "secondary" if net.startswith("s") else "primary"
            ground[net] = overlap * trim.mim_area(kit, design, side) + 20 * FF
            if side == "secondary":
                ground[net] += gates + (redrawn if len(designs) > 1 else 0.0)
        # the inner nodes' wiring is the switches' and the drops', which the trim does not resize
        return trim.Wiring(ground=ground, inner=allowance_wiring(found["tt"], designs[0]))

    return extract


@pytest.fixture(scope="module")
def baseline(kit, committed):
    design, models, found = committed
    return trim.trim(layout(found), design, models, found, kit)


# the wiring reader

def test_wiring_sums_by_hand():
    found = trim.wiring(CASES / "lo_core.spice")
    assert found.ground == pytest.approx({"p1": 3.75 * FF, "p2": 4.5 * FF, "s1": 30.1 * FF, "s2": 30 * FF}, rel=1e-12, abs=0)

    # both orders of p1 and s2 land on one coupling, and no coupling counts as ground
    assert found.coupling == pytest.approx({("p1", "s2"): 4 * FF, ("p2", "s1"): 2 * FF, ("s1", "s2"): 1.5 * FF}, rel=1e-12, abs=0)
    assert set(found.inner) == set(trim.INNER)
    assert found.inner["xcs1_x0"] == pytest.approx(1.2 * FF, rel=1e-12, abs=0)
    assert found.inner["xcs1_x1"] == pytest.approx(2.2 * FF, rel=1e-12, abs=0)
    assert found.inner["xcs1_x4"] == pytest.approx(16 * FF, rel=1e-12, abs=0)
    assert found.inner["xcp2_x4"] == pytest.approx(8 * FF, rel=1e-12, abs=0)

    # a capacitor from an inner node to a tank net is the tank net's only
    assert found.inner["xcp1_x0"] == pytest.approx(0.5 * FF, rel=1e-12, abs=0)
    assert found.inner["xcs2_x4"] == pytest.approx(16 * FF, rel=1e-12, abs=0)


def test_wiring_refuses_a_missing_file(tmp_path):
    with pytest.raises(trim.TrimError, match="absent.spice: No such file"):
        trim.wiring(tmp_path / "absent.spice")


@pytest.mark.parametrize("old, new, message", [
    ("Cw9 s1 vss 3e-14", "Cw9 s1 vss 3e-14f", r"lo_core.spice:16: '3e-14f' is not a capacitance"),
    ("Cw9 s1 vss 3e-14", "Cw9 s1 3e-14", r"lo_core.spice:16: 'Cw9 s1 3e-14' is not 'Cname net net value'"),
    ("Cw9 s1 vss 3e-14", "Cw9 s1 vss -3e-14", r"lo_core.spice:16: '-3e-14' is not a capacitance"),
    ("Cw9 s1 vss 3e-14", "Cw9 s1 s1 3e-14", r"lo_core.spice:16: Cw9 joins s1 to itself"),
    (".subckt lo_core", "* lo_core", r"lo_core.spice:7: a capacitor before any .subckt"),
    (".ends lo_core", ".ends lo_core\n.subckt other a b", r"lo_core.spice:43: a second .subckt"),
])
def test_wiring_refuses_a_garbled_netlist(tmp_path, old, new, message):
    path = tmp_path / "lo_core.spice"
    path.write_text((CASES / "lo_core.spice").read_text().replace(old, new))
    with pytest.raises(trim.TrimError, match=message):
        trim.wiring(path)


def test_wiring_refuses_a_netlist_without_subckt(tmp_path):
    path = tmp_path / "lo_core.spice"
    lines = [line for line in (CASES / "lo_core.spice").read_text().splitlines() if not line.startswith(("Cw", "CW", ".subckt"))]
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(trim.TrimError, match="lo_core.spice: no .subckt"):
        trim.wiring(path)


@pytest.mark.parametrize("net", ["s2", "p1", "xcp2_x3"])
def test_wiring_refuses_a_netlist_lacking_a_net(tmp_path, net):
    path = tmp_path / "lo_core.spice"
    lines = [line for line in (CASES / "lo_core.spice").read_text().splitlines() if not (line.startswith("Cw") and net in line.split())]
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(trim.TrimError, match=f"lo_core.spice: no wiring capacitor on {net}$"):
        trim.wiring(path)


# branches

def same(found, wanted):
    assert len(found) == len(wanted)
    for one, other in zip(found, wanted):
        assert one[:2] == other[:2]
        assert one[2:] == pytest.approx(other[2:], rel=1e-12, abs=0)


def test_no_wiring_and_no_allowance_is_the_schematic_tank(committed):
    design, _, found = committed
    branches = trim.tank_branches(trim.Wiring(), allowance=0.0)
    for corner in ("tt", "ss", "ff"):
        for code in (0, 5, study.CODES - 1):
            schematic = study.tank_branches(found[corner], design, code)
            same(branches(found[corner], design, code), schematic)


def test_allowance_wiring_gives_back_the_planned_off_state(committed):
    design, _, found = committed
    branches = trim.tank_branches(trim.Wiring(inner=allowance_wiring(found["tt"], design)))
    for code in (0, 10, study.CODES - 1):
        same(branches(found["tt"], design, code), study.tank_branches(found["tt"], design, code))


@pytest.mark.parametrize("off, allowance", [(0.5 * FF, 0.0), (0.6 * FF, 0.1 * FF)], ids=["bare", "allowance"])
def test_folded_off_by_hand(off, allowance):
    # 10 fF of MIM over a switch of 10 fF off, 10 fF of wiring beside the switch: 10 in series with 20
    assert trim.folded_off(off, 1.0, 10.0, 0.0, allowance) == pytest.approx(5 * FF, rel=1e-12, abs=0)
    assert trim.folded_off(off, 1.0, 10.0, 10 * FF, allowance) == pytest.approx(20 / 3 * FF, rel=1e-12, abs=0)


def test_folded_off_refuses_an_off_unit_over_its_mim():
    with pytest.raises(trim.TrimError, match="is not below its MIM"):
        trim.folded_off(1.2 * FF, 1.0, 10.0, 0.0, 0.1 * FF)


def test_inner_wiring_raises_only_the_off_units(committed):
    design, _, found = committed
    inner = trim.Wiring(inner={name: 5 * FF for name in trim.INNER})
    for code, changed in ((0, 2 * 2 * sizing.BITS), (study.CODES - 1, 0)):
        bare = trim.tank_branches(trim.Wiring())(found["ss"], design, code)
        wired = trim.tank_branches(inner)(found["ss"], design, code)
        moved = [(before, after) for before, after in zip(bare, wired) if after != before]
        assert len(moved) == changed
        for before, after in moved:
            assert before[:2] == after[:2] and before[3] == after[3]
            assert before[2] < after[2] < before[2] + 5 * FF


def test_net_wiring_is_a_branch_to_ground_or_a_bridge():
    wiring = trim.Wiring(ground={"s1": 30 * FF, "p2": 0.0}, coupling={("p1", "s2"): 4 * FF})
    assert trim.net_branches(wiring) == [("s1", "0", 30 * FF, 0.0), ("p1", "s2", 4 * FF, 0.0)]


# the loop

def secondary_at_ss(design, wiring, found):
    """Capacitance (F) from s1 to ground at ss with every unit off: wiring, units and padding."""
    branches = trim.tank_branches(wiring)(found["ss"], design, 0)
    return sum(value for first, second, value, _ in branches if {first, second} == {"s1", "0"})


def test_gate_wiring_comes_off_the_secondary_padding(kit, committed, baseline):
    design, models, found = committed
    extract = layout(found, gates=30 * FF)
    trimmed, record = trim.trim(extract, design, models, found, kit)
    assert len(record["rounds"]) == 2
    for name, move in record["rounds"][1]["moves"].items():
        assert abs(move) < trim.EDGE_LIMIT, name

    # The padding is in nominal fF, and ss's MIM is 14% above nominal. The units take a
    # little of the change, so s1's whole capacitance at ss is the figure that holds.
    base = baseline[0]
    fall = (base.secondary_padding - trimmed.secondary_padding) * found["ss"]["mim"]
    print(f"secondary padding {base.secondary_padding} to {trimmed.secondary_padding} fF, {fall:.1f} fF at ss")
    assert fall == pytest.approx(30, rel=0.2)
    whole = secondary_at_ss(base, layout(found)(base), found), secondary_at_ss(trimmed, extract(trimmed), found)
    # the units and the primary move a little too, so s1's whole to ground holds within 0.5%
    assert whole[1] == pytest.approx(whole[0], rel=0.005, abs=0)


def test_wiring_over_the_secondary_padding_is_refused(kit, committed):
    design, models, found = committed
    with pytest.raises(trim.TrimError, match="a secondary padding of -[0-9.]+ fF"):
        trim.trim(layout(found, gates=design.secondary_padding * FF + 50 * FF), design, models, found, kit)


def test_layout_that_does_not_settle_is_refused(kit, committed):
    design, models, found = committed
    with pytest.raises(trim.TrimError, match=r"second round moves f_high by [+][0-9.]+%.* not less than 0.2%"):
        trim.trim(layout(found, gates=30 * FF, redrawn=10 * FF), design, models, found, kit)


def test_units_under_the_smallest_mim_are_refused(kit, committed):
    # a band narrower than the corners' own spread leaves the units almost nothing to tune
    design, models, found = committed
    with pytest.raises(trim.TrimError, match=r"the primary unit of [0-9.]+ fF can't be drawn: bank_unit capacitance"):
        trim.trim(layout(found), design, models, found, kit, top=1.88e9, bottom=1.92e9)


def drifting(found, reference):
    """A characterisation whose off units per fF of MIM fall as the units grow past REFERENCE's, as a fixed switch's share does."""
    designs = []

    def characterise(design):
        designs.append(design)
        devices = {}
        for corner, values in found.items():
            units = {side: {**unit, "off": unit["off"] * (getattr(reference, f"{side}_unit") / getattr(design, f"{side}_unit")) ** 0.5}
                     for side, unit in values["units"].items()}
            devices[corner] = {**values, "units": units}
        return devices

    characterise.designs = designs
    return characterise


def test_devices_are_characterised_again_at_the_solved_units(committed, baseline):
    design, models, found = committed
    record = baseline[1]
    start = record["rounds"][0]["design"]
    wiring = layout(found, gates=30 * FF)(start)
    characterise = drifting(found, design)
    trimmed, devices = trim.settle(models, characterise, characterise(start), start, wiring, record["top"], record["bottom"])
    assert characterise.designs[-1] == trimmed and len(characterise.designs) > 2
    found_edges = trim.edges(models, devices, trimmed, trim.tank_branches(wiring))
    assert found_edges["f_high"] == pytest.approx(record["top"], rel=trim.SETTLED / 100, abs=0)
    assert found_edges["f_low"] == pytest.approx(record["bottom"], rel=trim.SETTLED / 100, abs=0)


def test_devices_that_do_not_settle_are_refused(committed, baseline, monkeypatch):
    design, models, found = committed
    record = baseline[1]
    start = record["rounds"][0]["design"]
    characterise = drifting(found, design)
    monkeypatch.setattr(trim, "PASSES", 1)
    with pytest.raises(trim.TrimError, match=r"still move f_high by [-+][0-9.]+% .* after the last solve \(PASSES = 1\)"):
        trim.settle(models, characterise, characterise(start), start, layout(found, gates=30 * FF)(start), record["top"], record["bottom"])


@pytest.mark.parametrize("field, value, message", [
    ("secondary_unit", 5.0, "the secondary unit of 5.0 fF can't be drawn"),
    ("primary_unit", 120.0, "the primary unit of 120.0 fF can't be drawn"),
    ("primary_padding", 4.0, "the primary padding of 4.0 fF can't be drawn"),
])
def test_check_names_what_can_t_be_drawn(kit, field, value, message):
    design = sizing.design_from(sizes.read())
    trim.check(kit, design)
    with pytest.raises(trim.TrimError, match=message):
        trim.check(kit, replace(design, **{field: value}))


def test_run_asks_for_the_extraction_first(kit, tmp_path):
    with pytest.raises(trim.TrimError, match="absent.spice: No such file.*\nlo_core must be drawn and extracted first"):
        trim.run(kit, tmp_path / "work", netlist=tmp_path / "absent.spice")


# the MIMs' own plate wiring

def test_mim_area_by_hand(kit, committed):
    design, _, _ = committed
    model = kit.mim_model()
    unit = design.primary_unit
    sides = [(design.primary_padding / model["area"]) ** 0.5 - model["dw"]] + [(unit * 2 ** bit / model["area"]) ** 0.5 - model["dw"] for bit in range(sizing.BITS)]
    assert trim.mim_area(kit, design, "primary") == pytest.approx(sum(side ** 2 for side in sides), rel=1e-12, abs=0)


def test_plate_overlap_against_the_extracted_mim_cap():
    # the signed-off mim_cap's extraction books 4.75656 fF between its plates beside the device
    assert trim.MIM_OVERLAP * 6.92 ** 2 == pytest.approx(4.75656e-15, rel=1e-4, abs=0)


def test_plate_wiring_is_taken_off_and_put_back_at_the_sizes_tried(kit, committed):
    design, _, found = committed
    wiring = layout(found)(design)
    fixed = trim.without_overlap(wiring, kit, design)
    assert fixed.ground["s1"] == pytest.approx(20 * FF, rel=1e-9, abs=0)
    smaller = replace(design, secondary_padding=design.secondary_padding / 2)
    added = dict((node, value) for node, _, value, _ in trim.overlap_branches(kit, smaller))
    assert added["s1"] < trim.MIM_OVERLAP * trim.mim_area(kit, design, "secondary")
    assert added["s1"] == pytest.approx(trim.MIM_OVERLAP * trim.mim_area(kit, smaller, "secondary"), rel=1e-12, abs=0)


def test_wiring_under_the_plates_own_is_refused(kit, committed):
    design, _, _ = committed
    wiring = trim.Wiring(ground={"p1": 1 * FF, "p2": 1 * FF, "s1": 1 * FF, "s2": 1 * FF})
    with pytest.raises(trim.TrimError, match="less than its MIMs'"):
        trim.without_overlap(wiring, kit, design)


def test_plate_wiring_held_fixed_does_not_settle_a_large_trim(kit, committed):
    # 120 fF per gate net, about what the drawn lo_core carries, takes a third of the
    # padding away, and a trim that holds its plate overlap fixed misses that in round 1
    design, models, found = committed
    with pytest.raises(trim.TrimError, match="second round moves"):
        trim.trim(layout(found, gates=100 * FF), design, models, found, kit, overlap=0.0)
    trimmed, record = trim.trim(layout(found, gates=100 * FF), design, models, found, kit)
    assert all(abs(move) < trim.EDGE_LIMIT for move in record["rounds"][1]["moves"].values())


# the committed layout's wiring record

def test_wiring_record_round_trip(tmp_path):
    found = trim.wiring(Path(__file__).resolve().parent / "cases" / "trim" / "lo_core.spice")
    path = tmp_path / "wiring.txt"
    trim.write_record(found, path)
    back = trim.read_record(path)
    for kind in ("ground", "coupling", "inner"):
        ours, theirs = getattr(found, kind), getattr(back, kind)
        assert set(ours) == set(theirs)
        for key in ours:
            assert theirs[key] == pytest.approx(ours[key], rel=1e-3, abs=0)


@pytest.mark.parametrize("old, new, message", [
    ("ground p1", "ground q1", "not a ground, coupling or inner line"),
    ("ground p1 ", "ground p1 x", "does not end in a capacitance"),
    ("# generated", "# written", "does not begin with"),
])
def test_wiring_record_refuses_a_garbled_file(tmp_path, old, new, message):
    path = tmp_path / "wiring.txt"
    trim.write_record(trim.wiring(Path(__file__).resolve().parent / "cases" / "trim" / "lo_core.spice"), path)
    text = path.read_text()
    assert old in text
    path.write_text(text.replace(old, new, 1))
    with pytest.raises(trim.TrimError, match=message):
        trim.read_record(path)


def test_wiring_record_refuses_a_missing_net_or_file(tmp_path):
    path = tmp_path / "wiring.txt"
    trim.write_record(trim.wiring(Path(__file__).resolve().parent / "cases" / "trim" / "lo_core.spice"), path)
    path.write_text("\n".join(line for line in path.read_text().splitlines() if not line.startswith("inner xcs2_x3")) + "\n")
    with pytest.raises(trim.TrimError, match="xcs2_x3"):
        trim.read_record(path)
    with pytest.raises(trim.TrimError, match="No such file"):
        trim.read_record(tmp_path / "absent.txt")
