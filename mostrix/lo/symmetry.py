"""Balance of the extracted capacitances of differential pairs of nets."""

import argparse
import math
import re
import sys
from collections import namedtuple
from pathlib import Path

TOLERANCE = 0.02

# Magic names a net by the lower left corner of a shape, so mirrored nets differ by the shape's width
MIRROR_REACH = 3.0
TOTAL = "total"

SUFFIXES = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6}
# a trailing F is the unit, so 2pF and 2p read alike
NUMBER = re.compile(r"([+-]?(?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)(meg|[fpnumk])?f?", re.IGNORECASE)


class SymmetryError(ValueError):
    pass


# C(pair[0], net) against C(pair[1], partner), in F
Row = namedtuple("Row", "pair net partner first second difference passed")


def value(word):
    found = NUMBER.fullmatch(word)
    if not found:
        raise ValueError(f"{word!r} is not a number")
    number = float(found.group(1)) * SUFFIXES.get((found.group(2) or "").lower(), 1.0)
    if not (math.isfinite(number) and number >= 0):
        raise ValueError(f"{word!r} is not a finite value of zero or more")
    return number


def read(path):
    """{frozenset of two nets: F} of every capacitor of a flat extracted netlist."""
    try:
        lines = Path(path).read_text().splitlines()
    except (OSError, UnicodeDecodeError) as exc:
        raise SymmetryError(f"{path}: cannot be read ({exc})") from exc
    if not any(line.strip() for line in lines):
        raise SymmetryError(f"{path}: empty")

    state, previous, capacitances = "before", None, {}
    for number, line in enumerate(lines, 1):
        words = line.split()
        where = f"{path}:{number}"
        if not words or words[0].startswith("*"):
            continue
        card = words[0].lower()
        if card.startswith("+"):
            # a capacitor is read from its own line alone, so a continued one is refused
            if previous not in ("subckt", "device"):
                raise SymmetryError(f"{where}: a continuation may only follow a device or .subckt line")
            continue
        if card == ".subckt" and state == "before":
            state, previous = "inside", "subckt"
        elif card == ".ends" and state == "inside":
            state, previous = "after", None
        elif card == ".end" and state == "after":
            previous = None
        elif state != "inside" or card.startswith("."):
            raise SymmetryError(f"{where}: unexpected {words[0]} {'in' if state == 'inside' else 'outside'} the .subckt")
        elif card.startswith("c"):
            if len(words) != 4:
                raise SymmetryError(f"{where}: capacitor needs two nets and a value, not {len(words) - 1} fields")
            try:
                farads = value(words[3])
            except ValueError as exc:
                raise SymmetryError(f"{where}: {exc}") from exc
            # both ends on one net hold no charge
            if words[1] != words[2]:
                key = frozenset(words[1:3])
                capacitances[key] = capacitances.get(key, 0.0) + farads
            previous = "capacitor"
        else:
            previous = "device"

    if state == "before":
        raise SymmetryError(f"{path}: no .subckt line")
    if state == "inside":
        raise SymmetryError(f"{path}: no .ends line")
    if not capacitances:
        raise SymmetryError(f"{path}: no capacitor")
    return capacitances


def coordinates(net):
    """(x, y) in um of a net that Magic named by its position, as net_107_03_n21_935 for (107.03, -21.935)."""
    found = re.fullmatch(r"net_(n?\d+(?:_\d+)?)_(n?\d+(?:_\d+)?)", net)
    if not found:
        return None

    def number(text):
        whole, _, fraction = text.lstrip("n").partition("_")
        return (-1 if text.startswith("n") else 1) * float(f"{whole}.{fraction or 0}")

    return number(found.group(1)), number(found.group(2))


def placed_mirrors(nets, reach=MIRROR_REACH):
    """Nets named by position, each mapped onto the one at the same height nearest its mirror image in x = 0."""
    placed = {net: coordinates(net) for net in nets}
    placed = {net: point for net, point in placed.items() if point is not None}
    found = {}
    for net, (x, y) in placed.items():
        near = [(abs(other_x + x), other) for other, (other_x, other_y) in placed.items() if abs(other_y - y) < 1e-6 and other != net]
        near = [item for item in near if item[0] <= reach]
        if near:
            found[net] = min(near)[1]
    return found


def compare(capacitances, pairs, tolerance=TOLERANCE, mirrors=(), prefixes=()):
    """Rows of every coupling of each pair against its mirror, and of the totals, worst first.

    mirrors are more nets that map onto each other without being checked, and prefixes are
    pairs of name prefixes that do the same for whole groups (xcp1_ and xcp2_).
    """
    if not (math.isfinite(tolerance) and 0 <= tolerance < 1):
        raise SymmetryError(f"tolerance {tolerance} is not between 0 and 1")
    nets = set().union(*capacitances)
    mirror = {}
    for first, second in pairs:
        if first == second:
            raise SymmetryError(f"net {first} is paired with itself")
        for net in (first, second):
            if net not in nets:
                raise SymmetryError(f"net {net} has no capacitance in the netlist")
            if net in mirror:
                raise SymmetryError(f"net {net} is in more than one pair")
        mirror[first], mirror[second] = second, first
    for first, second in mirrors:
        if first in mirror or second in mirror:
            raise SymmetryError(f"net {first} or {second} is mirrored twice")
        mirror[first], mirror[second] = second, first
    for first, second in prefixes:
        for net in nets:
            for one, two in ((first, second), (second, first)):
                if net.startswith(one) and net not in mirror:
                    mirror[net] = two + net[len(one):]

    for net, partner in placed_mirrors(nets - set(mirror)).items():
        mirror[net] = partner

    def between(one, two):
        return capacitances.get(frozenset((one, two)), 0.0)

    def total(net):
        return sum(farads for key, farads in capacitances.items() if net in key)

    def row(pair, net, partner, one, two):
        difference = abs(one - two) / max(one, two) if max(one, two) > 0 else 0.0
        return Row(pair, net, partner, one, two, difference, abs(one - two) <= tolerance * max(one, two))

    rows = []
    for first, second in pairs:
        pair = (first, second)
        rows.append(row(pair, TOTAL, TOTAL, total(first), total(second)))
        for net in sorted(nets - {first, second}):
            partner = mirror.get(net, net)
            one, two = between(first, net), between(second, partner)
            if one or two:
                rows.append(row(pair, net, partner, one, two))
    return sorted(rows, key=lambda row: -row.difference)


def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="python -m mostrix.lo.symmetry",
        description="Checks that the extracted capacitances of each pair of nets match within the tolerance.",
    )
    parser.add_argument("netlist")
    parser.add_argument("--pair", nargs=2, action="append", required=True, metavar=("A", "B"))
    parser.add_argument("--mirror", nargs=2, action="append", default=[], metavar=("A", "B"))
    parser.add_argument("--prefix", nargs=2, action="append", default=[], metavar=("A", "B"))
    parser.add_argument("--tolerance", type=float, default=TOLERANCE)
    parser.add_argument("--listed", nargs=3, action="append", default=[], metavar=("A", "B", "NET"),
                        help="a row of pair A/B against NET that is a listed miss: it must fail, and does not fail the check")
    args = parser.parse_args(argv)

    try:
        rows = compare(read(args.netlist), [tuple(pair) for pair in args.pair], args.tolerance,
                       [tuple(pair) for pair in args.mirror], [tuple(pair) for pair in args.prefix])
    except SymmetryError as exc:
        print(f"symmetry: {exc}", file=sys.stderr)
        return 2

    worst = {}
    for row in rows:
        worst.setdefault(row.pair, row)
    listed = {((first, second), net) for first, second, net in args.listed}
    failing = [row for row in rows if not row.passed and (row.pair, row.net) not in listed]
    missed = [row for row in rows if not row.passed and (row.pair, row.net) in listed]
    stale = listed - {(row.pair, row.net) for row in missed}
    shown = [row for row in rows if not row.passed or worst[row.pair] is row]
    print(f"{'pair':<12} {'net':<16} {'A (fF)':>10} {'B (fF)':>10} {'diff (%)':>9}")
    for row in shown:
        net = row.net if row.net == row.partner else f"{row.net}/{row.partner}"
        note = "  listed miss" if row in missed else ""
        print(f"{'/'.join(row.pair):<12} {net:<16} {row.first * 1e15:>10.4f} {row.second * 1e15:>10.4f} {row.difference * 100:>9.2f}{note}")
    for pair, net in sorted(stale):
        print(f"symmetry: the listed miss of {'/'.join(pair)} against {net} no longer fails; take it off the list")
    if failing or stale:
        extra = f", {len(stale)} listed misses that pass" if stale else ""
        print(f"symmetry: FAIL ({len(failing)} rows past {args.tolerance * 100:g}%{extra})")
        return 1
    print(f"symmetry: PASS ({len(missed)} listed misses)" if missed else "symmetry: PASS")
    return 0

if __name__ == "__main__":
    sys.exit(main())
