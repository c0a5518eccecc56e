import os
import subprocess
import sys
from pathlib import Path

import pytest

from mostrix.lo.symmetry import SymmetryError, compare, read, value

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
