import os
import subprocess
import sys
from pathlib import Path

import pytest

from mostrix.lo.symmetry import SymmetryError, compare, coordinates, placed_mirrors, read, value

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests/cases/symmetry"
TANK = [("p1", "p2"), ("s1", "s2")]


def failing(path, pairs=TANK):
    return [(row.pair, row.net) for row in compare(read(CASES / path), pairs) if not row.passed]


@pytest.mark.parametrize("word, farads", [
    ("1e-15", 1e-15), ("10f", 1e-14), ("0.01p", 1e-14), ("2.5fF", 2.5e-15), ("1n", 1e-9),
    ("2u", 2e-6), ("3m", 3e-3), ("1MEG", 1e6), ("2k", 2e3), ("0", 0.0),
])
def test_value_suffixes(word, farads):
    assert value(word) == pytest.approx(farads, rel=1e-12)


def test_read_sums_capacitors_between_the_same_nets():
    capacitances = read(CASES / "balanced.spice")
    assert capacitances[frozenset(("p1", "s1"))] == pytest.approx(3e-15, rel=1e-12)
    assert capacitances[frozenset(("p2", "vss"))] == pytest.approx(1e-14, rel=1e-12)
    assert len(capacitances) == 11


def test_balanced_tank_passes():
    assert failing("balanced.spice") == []


# just inside and just past 2% of the larger side, each side the larger
@pytest.mark.parametrize("first, second, passed", [
    (1.0, 1.0203, True), (1.0203, 1.0, True), (1.0, 1.0205, False), (1.0205, 1.0, False),
])
def test_tolerance_edge(first, second, passed):
    capacitances = {frozenset(("p1", "vss")): first * 1e-15, frozenset(("p2", "vss")): second * 1e-15}
    rows = compare(capacitances, [("p1", "p2")])
    assert [(row.net, row.passed) for row in rows] == [("total", passed), ("vss", passed)]


def test_coupling_on_one_side_fails():
    assert failing("one_sided.spice") == [(("p1", "p2"), "tail")]


def test_couplings_compared_with_their_mirror():
    rows = [row for row in compare(read(CASES / "crossed.spice"), TANK) if not row.passed]
    found = {(row.pair, row.net, row.partner): (row.first, row.second) for row in rows}
    assert found[(("p1", "p2"), "s1", "s2")] == pytest.approx((3e-15, 1e-15))
    assert found[(("s1", "s2"), "p1", "p2")] == pytest.approx((3e-15, 1e-15))


@pytest.mark.parametrize("name, message", [
    ("absent.spice", "absent.spice: cannot be read"),
    ("empty.spice", "empty.spice: empty"),
    ("garbled_value.spice", "garbled_value.spice:3: '1.0x' is not a number"),
    ("short_line.spice", "short_line.spice:3: capacitor needs"),
    ("negative.spice", "negative.spice:3: '-10f' is not a finite"),
    ("not_finite.spice", "not_finite.spice:3: '1e999' is not a finite"),
    ("continued.spice", "continued.spice:4: a continuation"),
    ("no_ends.spice", "no_ends.spice: no .ends"),
    ("no_capacitor.spice", "no_capacitor.spice: no capacitor"),
])
def test_unreadable_netlist_refused(name, message):
    with pytest.raises(SymmetryError, match=message.replace(".", r"\.")):
        read(CASES / name)


def test_net_missing_from_netlist_refused():
    with pytest.raises(SymmetryError, match="net s2 has no capacitance"):
        compare(read(CASES / "lacking.spice"), TANK)


def run(*words):
    environment = dict(os.environ, PYTHONPATH=str(ROOT))
    return subprocess.run([sys.executable, "-m", "mostrix.lo.symmetry", *map(str, words)],
                          cwd=ROOT, env=environment, capture_output=True, text=True)


@pytest.mark.parametrize("name, code, last", [
    ("balanced.spice", 0, "symmetry: PASS"),
    ("one_sided.spice", 1, "symmetry: FAIL (1 rows past 2%)"),
    ("crossed.spice", 1, "symmetry: FAIL (5 rows past 2%)"),
    ("lacking.spice", 2, None),
    ("garbled_value.spice", 2, None),
    ("absent.spice", 2, None),
])
def test_command_exit_codes(name, code, last):
    result = run(CASES / name, "--pair", "p1", "p2", "--pair", "s1", "s2")
    assert result.returncode == code, result.stdout + result.stderr
    if last is None:
        assert result.stdout == "" and result.stderr.startswith("symmetry: ")
    else:
        assert result.stdout.splitlines()[-1] == last


PLACED = dict(mirrors=[("bg1", "bg2")], prefixes=[("xcp1_", "xcp2_")])


def test_named_and_placed_nets_are_mirrored():
    rows = compare(read(CASES / "named_by_place.spice"), TANK, **PLACED)
    assert sorted((row.pair, row.net) for row in rows if not row.passed) == [(("s1", "s2"), "tail"), (("s1", "s2"), "total")]
    partners = {row.net: row.partner for row in rows}
    assert partners["xcp1_x0"] == "xcp2_x0" and partners["bg1"] == "bg2"
    assert partners["net_n38_685_n21_935"] == "net_37_505_n21_935"


def test_without_the_maps_the_named_nets_fail():
    rows = compare(read(CASES / "named_by_place.spice"), TANK)
    failed = {row.net for row in rows if not row.passed}
    assert failed >= {"xcp1_x0", "bg1"} and "net_n38_685_n21_935" not in failed


def test_magic_coordinates():
    assert coordinates("net_107_03_n21_935") == (107.03, -21.935)
    assert coordinates("net_n5_0") == (-5.0, 0.0)
    assert coordinates("xcp1_x0") is None and coordinates("net_a_1") is None


# the nearer mirror image wins, whichever order the nets come in; past the reach nothing is paired
@pytest.mark.parametrize("nets, expected", [
    (["net_10_0", "net_n11_0", "net_n12_0"], "net_n11_0"),
    (["net_10_0", "net_n12_0", "net_n11_0"], "net_n11_0"),
    (["net_10_0", "net_n9_5_0", "net_n11_0"], "net_n9_5_0"),
    (["net_10_0", "net_n11_0", "net_n9_5_0"], "net_n9_5_0"),
])
def test_placed_mirror_takes_the_nearest(nets, expected):
    assert placed_mirrors(nets)["net_10_0"] == expected


def test_placed_mirror_stops_at_its_reach():
    assert "net_10_0" not in placed_mirrors(["net_10_0", "net_n13_1_0"])
    assert "net_10_0" not in placed_mirrors(["net_10_0", "net_n10_1"])


def run_placed(*arguments):
    return subprocess.run([sys.executable, "-m", "mostrix.lo.symmetry", str(CASES / "named_by_place.spice"), "--pair", "p1", "p2", "--pair", "s1", "s2",
                           "--mirror", "bg1", "bg2", "--prefix", "xcp1_", "xcp2_", *arguments],
                          cwd=ROOT, capture_output=True, text=True, env={**os.environ, "PYTHONPATH": str(ROOT)})


def test_a_listed_miss_does_not_fail_the_check():
    result = run_placed("--listed", "s1", "s2", "tail", "--listed", "s1", "s2", "total")
    assert result.returncode == 0 and "listed miss" in result.stdout
    assert run_placed().returncode == 1


def test_a_listed_miss_that_passes_fails_the_check():
    result = run_placed("--listed", "s1", "s2", "tail", "--listed", "s1", "s2", "total", "--listed", "p1", "p2", "vss")
    assert result.returncode == 1 and "no longer fails" in result.stdout
