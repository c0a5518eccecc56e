"""The tran bench on lo_core's extraction, and on its schematic with the extraction's tank-net wiring lumped at the ports."""

import re
import time
from pathlib import Path

import numpy

from mostrix.lo import sizes, spice, study, trim
from mostrix.measure import MeasureError, measure_table

EXTRACTED = study.ROOT / "build/extracted/lo_core.spice"
ROUTED = study.ROOT / "build/models/transformer_lo_routed.spice"
BUFFER_MODEL = study.ROOT / "build/models/transformer_buf.spice"
TANK = ("p1", "p2", "s1", "s2")

# agreement asked of the lumped schematic against the extraction
FREQUENCY_SHARE = 0.01
H3H1_POINTS = 2.0


class PostError(RuntimeError):
    pass


def _without_core(body):
    """The bench's text without its schematic lo_core and lo_bank subcircuits."""
    for name in ("lo_core", "lo_bank"):
        found = re.search(rf"^\.subckt {name} .*?^\.ends\s*$", body, flags=re.S | re.M)
        if not found:
            raise PostError(f"the bench holds no subcircuit {name}")
        body = body[:found.start()] + body[found.end():]
    return body


def extracted_deck(kit, corner, code, netlist=EXTRACTED, models=(ROUTED, BUFFER_MODEL)):
    """The tran bench at a corner and code on the extracted lo_core, inner probes renamed as the flat netlist names them."""
    deck = study.bench_deck(kit, corner, "tran", sizes.PATH, list(models), code)
    deck = _without_core(deck)
    deck = re.sub(r"xdut\.(\w+)\.(\w+)", r"xdut.\1_\2", deck)
    head, found, tail = deck.rpartition("\n.end\n")
    if not found:
        raise PostError("the tran bench does not end with .end")
    return f"{head}\n.include {Path(netlist).resolve()}\n.end\n{tail}"


def lumped_lines(wiring):
    """Capacitors at lo_core's tank ports for the extraction's wiring (a trim.Wiring): to ground, and between the tank nets."""
    lines = []
    for net in TANK:
        if net not in wiring.ground:
            raise PostError(f"the wiring gives no capacitance on {net}")
        lines.append(f"Cwire_{net} {net} 0 {wiring.ground[net]:.6g}")
    for (one, two), value in sorted(wiring.coupling.items()):
        lines.append(f"Cwire_{one}_{two} {one} {two} {value:.6g}")
    return lines


def lumped_deck(kit, corner, code, wiring, models=(ROUTED, BUFFER_MODEL)):
    """The tran bench on the schematic with the tank nets' wiring added as lumped capacitors."""
    deck = study.bench_deck(kit, corner, "tran", sizes.PATH, list(models), code)
    marker = ".control"
    if marker not in deck:
        raise PostError("the tran bench has no .control block")
    return deck.replace(marker, "\n".join(lumped_lines(wiring)) + "\n" + marker, 1)


def run_tran(deck, folder, code):
    folder = Path(folder)
    started = time.perf_counter()
    spice.run(deck, folder)
    seconds = time.perf_counter() - started
    try:
        figures, _ = measure_table("tran", code, folder / f"tran_{code}.txt", study.KICK)
    except MeasureError as error:
        raise PostError(f"{folder}: the tran table is refused: {error}") from None
    return figures, seconds


def compare(extracted, lumped, frequency="f_low_ghz"):
    """The lumped schematic against the extraction: frequency share and h3h1 points apart, and whether both hold."""
    for name, figures in (("extracted", extracted), ("lumped", lumped)):
        for key in (frequency, "h3h1_pct"):
            if key not in figures:
                raise PostError(f"the {name} run gives no {key}")
    share = abs(lumped[frequency] - extracted[frequency]) / extracted[frequency]
    points = abs(lumped["h3h1_pct"] - extracted["h3h1_pct"])
    return {"frequency_share": share, "h3h1_points": points, "holds": share <= FREQUENCY_SHARE and points <= H3H1_POINTS}


def lumped_check(kit, work, netlist=EXTRACTED):
    """The extracted tran at tt with every unit on against the schematic with the tank wiring lumped."""
    corner = spice.corners()["tt"]
    wiring = trim.wiring(netlist)
    extracted, extracted_seconds = run_tran(extracted_deck(kit, corner, "low", netlist), Path(work) / "extracted", "low")
    lumped, lumped_seconds = run_tran(lumped_deck(kit, corner, "low", wiring), Path(work) / "lumped", "low")
    return {"extracted": extracted, "lumped": lumped, "seconds": (extracted_seconds, lumped_seconds), "wiring": wiring,
            **compare(extracted, lumped)}


class Routed:
    """A transformer model with lo_core's routes in series with its halves, for the tank solver (mostrix.lo.tank).

    Each route runs from the winding's terminal to the devices, so it carries its half's
    current in the half's own sense on p2 and s2 and against it on p1 and s1, whose halves
    start at the terminal.
    """

    SENSE = {"p1": -1.0, "p2": 1.0, "s1": -1.0, "s2": 1.0}

    def __init__(self, model, kit, routes):
        self.model = model
        self.kit = kit
        self.routes = routes
        self.halves = model.halves
        self.nodes = model.nodes
        self._cache = {}

    def __getattr__(self, name):
        return getattr(self.model, name)

    def impedance(self, frequency):
        from mostrix.models import routes as route_model

        key = round(frequency, -3)
        if key not in self._cache:
            names, matrix = route_model.impedances(self.kit, self.routes, frequency)
            order = [half.name for half in self.halves]
            missing = [name for name in order if name not in names]
            if missing:
                raise PostError(f"the routes give no {', '.join(missing)}")
            index = [names.index(name) for name in order]
            sense = [self.SENSE[name] for name in order]
            self._cache[key] = matrix[numpy.ix_(index, index)] * numpy.outer(sense, sense)
        return self.model.impedance(frequency) + self._cache[key]


PLAIN = study.ROOT / "build/models/transformer_lo.spice"
ROUTES = study.ROOT / "build/gds/lo_core.routes.json"


def route_effect(kit, work, netlist=EXTRACTED, routes_path=ROUTES):
    """The extracted tran with and without the routes in the model at every corner and code, and f2/f1 of the tank solver both ways."""
    from mostrix.lo import sizing
    from mostrix.models import routes as route_model

    design = sizing.design_from(sizes.read())
    routes = route_model.read(routes_path)
    found = {}
    for name, corner in spice.corners().items():
        devices = study.corner_devices(kit, corner, design, Path(work) / f"devices_{name}")
        model = study.model_of(kit, design.geometry(), corner["res"])
        for code, number in (("low", study.CODES - 1), ("high", 0)):
            branches = study.tank_branches(devices, design, code=number)
            plain = study.evaluate(model, branches)
            routed = study.evaluate(Routed(model, kit, routes), branches)
            found[(name, code, "ratio")] = (plain["ratio"], routed["ratio"])
            found[(name, code, "f_tank")] = (plain["f"] / 1e9, routed["f"] / 1e9)
            for label, models in (("plain", (PLAIN, BUFFER_MODEL)), ("routed", (ROUTED, BUFFER_MODEL))):
                figures, seconds = run_tran(extracted_deck(kit, corner, code, netlist, models), Path(work) / f"{label}_{name}_{code}", code)
                found[(name, code, label)] = (figures, seconds)
    return found


def calibrated_edges(kit, work, planned, netlist=EXTRACTED):
    """The tank solver's edges moved by the extracted transients' miss of the band's aims, as study.calibrate does on the schematic.

    PLANNED is (f_high at ss, f_low at ff) in Hz that the last trim held.
    """
    corners = spice.corners()
    high, _ = run_tran(extracted_deck(kit, corners["ss"], "high", netlist), Path(work) / "ss_high", "high")
    low, _ = run_tran(extracted_deck(kit, corners["ff"], "low", netlist), Path(work) / "ff_low", "low")
    found = (high["f_high_ghz"] * 1e9, low["f_low_ghz"] * 1e9)
    return found, (planned[0] * study.TOP / found[0], planned[1] * study.BOTTOM / found[1])


def sct_by_hand(kit, run_dir, netlist=EXTRACTED):
    """sct's capacitance from its drawn shapes and the kit's rules, against the extraction's (both in F).

    sct is the VB caps' top plates, the met4 bar that joins both lead pads under the leads and
    runs down the axis to the plates, and the two met5 pads. The plates couple to their own
    bottom plates as Magic books it (overlap and edge of met4 over met3), the bar and the pads
    to the substrate by area and perimeter. Crossings of other nets are left out.
    """
    import klayout.db as db

    from mostrix.kits import sky130
    from mostrix.lo import layout as lo_layout
    from mostrix.lo.symmetry import read

    layout = db.Layout()
    layout.dbu = 0.001
    core, tank = lo_layout.draw(kit, layout, sizes.read(), run_dir)
    rules = kit.extract_rules(metals={metal: sky130.WIRE_METALS[metal] for metal in ("met3", "met4", "met5")})
    area = {metal: rules["area"][metal] * 1e-18 for metal in ("met4", "met5")}
    edge = {metal: rules["perimeter"][metal] * 1e-18 for metal in ("met4", "met5")}
    overlap, side = rules["overlap"][("met4", "met3")] * 1e-18, rules["sideoverlap"][("met4", "met3")] * 1e-18
    plates = sum(overlap * box.width() * box.height() + side * 2 * (box.width() + box.height()) for box in (found["vb_cap"].pin("c1") for _, found in tank["sides"]))
    left, right = core.pins["sct"][1][0], core.pins["sct"][1][2]
    bar = (2 * right, lo_layout.SCT_JOIN[1] - lo_layout.SCT_JOIN[0])
    down = (2 * lo_layout.SCT_HALF, lo_layout.SCT_JOIN[1] - tank["sct_bottom"])
    wires = sum(area["met4"] * width * length + edge["met4"] * 2 * (width + length) for width, length in (bar, down))
    pad = (right - left, lo_layout.PAD_DEPTH)
    pads = 2 * (area["met5"] * pad[0] * pad[1] + edge["met5"] * 2 * sum(pad))
    extracted = sum(value for nets, value in read(netlist).items() if "sct" in nets)
    return {"plates": plates, "wires": wires, "pads": pads, "hand": plates + wires + pads, "extracted": extracted}


def main(argv=None):
    import argparse
    import sys

    from mostrix.kits import get_kit

    parser = argparse.ArgumentParser(prog="python -m mostrix.lo.post")
    parser.add_argument("--work", default="build/study/post")
    parser.add_argument("--routes", action="store_true", help="the tran bench with and without the routes at every corner and code")
    parser.add_argument("--hand", action="store_true", help="sct's capacitance by hand from its drawn shapes against the extraction")
    parser.add_argument("--calibrate", nargs=2, type=float, metavar=("HIGH", "LOW"),
                        help="the edges (GHz) that the last trim held; prints them moved by the extracted transients' miss")
    args = parser.parse_args(argv)
    kit = get_kit("sky130")
    work = Path(args.work).resolve()
    try:
        if args.hand:
            found = sct_by_hand(kit, work / "hand")
            print(" ".join(f"{key} {value * 1e15:.1f} fF" for key, value in found.items()))
            print(f"hand against extraction: {100 * (found['hand'] / found['extracted'] - 1):+.1f}%")
            return 0
        if args.calibrate:
            found, edges = calibrated_edges(kit, work, (args.calibrate[0] * 1e9, args.calibrate[1] * 1e9))
            print(f"extracted tran: f_high at ss {found[0] / 1e9:.4f} GHz, f_low at ff {found[1] / 1e9:.4f} GHz, "
                  f"against {study.TOP / 1e9:.4f} and {study.BOTTOM / 1e9:.4f}")
            print(f"edges to hold: --edges {edges[0] / 1e9:.4f} {edges[1] / 1e9:.4f}")
            return 0
        if args.routes:
            found = route_effect(kit, work)
            print("corner code  f2/f1 plain  f2/f1 routed  tran f plain  tran f routed  h3h1 plain  h3h1 routed  s/ns")
            for name in spice.corners():
                for code in ("low", "high"):
                    key = "f_low_ghz" if code == "low" else "f_high_ghz"
                    plain, seconds = found[(name, code, "plain")]
                    routed, _ = found[(name, code, "routed")]
                    ratios = found[(name, code, "ratio")]
                    print(f"{name:6} {code:5} {ratios[0]:11.4f} {ratios[1]:13.4f} {plain[key]:13.4f} {routed[key]:14.4f} {plain['h3h1_pct']:11.2f} {routed['h3h1_pct']:12.2f} {seconds / 40:5.2f}")
            return 0
        found = lumped_check(kit, work)
    except (PostError, study.StudyError, spice.SpiceError) as error:
        print(f"post: {error}", file=sys.stderr)
        return 1
    for label in ("extracted", "lumped"):
        figures = found[label]
        print(f"{label}: f_low {figures['f_low_ghz']:.4f} GHz, h3h1 {figures['h3h1_pct']:.2f}%")
    print(f"frequency apart {100 * found['frequency_share']:.2f}% (at most {100 * FREQUENCY_SHARE:g}%), h3h1 {found['h3h1_points']:.2f} points (at most {H3H1_POINTS:g})")
    print(f"seconds: extracted {found['seconds'][0]:.0f}, lumped {found['seconds'][1]:.0f}, for 40 ns")
    print("lumped check: " + ("holds" if found["holds"] else "MISSED"))
    return 0 if found["holds"] else 1


if __name__ == "__main__":
    raise SystemExit(main())
