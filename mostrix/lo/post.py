"""The tran bench on lo_core's extraction, and on its schematic with the extraction's tank-net wiring lumped at the ports."""

import re
import time
from pathlib import Path

import numpy

from mostrix.lo import spice, study, trim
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
    deck = study.bench_deck(kit, corner, "tran", study.sizes.PATH, list(models), code)
    deck = _without_core(deck)
    deck = re.sub(r"xdut\.(\w+)\.(\w+)", r"xdut.\1_\2", deck)
    return deck.replace("\n.end", f"\n.include {Path(netlist).resolve()}\n.end", 1) if "\n.end" in deck else deck + f".include {Path(netlist).resolve()}\n"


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
    deck = study.bench_deck(kit, corner, "tran", study.sizes.PATH, list(models), code)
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
