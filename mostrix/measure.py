"""Figures of the oscillator benches, read from the tables that the decks write."""

import argparse
import math
import os
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

PERIODS = 20
AMPLITUDE_FLOOR = 0.1
KICK_RATIO = 1000
FLATNESS = 0.02
UPPER_MODE = 3e9
SPECTRUM_SPAN = 10e-9
KICK_SPAN = 10e-9
STARTUP_SHARE = 0.9
LOOP_BAND = (1e9, 3e9)
HARMONIC = 3

# fewer samples than this in a period of the window make its peak meaningless
MIN_SAMPLES = 10

# wrdata prints nine significant digits, so a linearized grid repeats to about this share of a step
GRID_TOLERANCE = 1e-3

CODES = ("low", "high")
KICKS = (1, 2, 3)
TRANSIENT_BENCHES = ("tran", "kick", "mc")
BENCHES = TRANSIENT_BENCHES + ("loop",)

LOOP_RUNS = ("vinj", "iinj")
LOOP_QUANTITIES = ("v", "i")
WIRES = (1, 2)
PARTS = ("re", "im")

HELP = f"""\
Each bench's deck writes its tables into the run folder ($SIGNOFF_DIR, or the current folder
when that is unset), and this script prints the figures as "name = value" lines, one set for
each table. The low code (every bank unit on) gives f_low_ghz and the high code f_high_ghz.

  bench  tables                                 figures of each table
  tran   tran_low.txt tran_high.txt             f_low_ghz or f_high_ghz, h3h1_pct, hrr_db,
                                                power_mw, startup_ns, out_h3_mv, vmax_v
  kick   kick_low_N.txt kick_high_N.txt, N=1..3 f_ghz
  mc     mc_low.txt mc_high.txt                 f_low_ghz or f_high_ghz, h3h1_pct
  loop   loop_low.txt loop_high.txt             loop_peak_ghz, loop_gain_f1, phase_f1_deg,
                                                phase_f3_deg

Transient tables come from wrdata after linearize, with wr_singlescale and wr_vecnames set. The
header names the columns and the first is time. vd is v(d1) - v(d2) and vg is v(g1) - v(g2).
tran also needs power (W, drawn from the supplies and the reference) and one or more stress_*
columns (V across a terminal pair of a device of the core or the buffer). vout gives out_h3_mv, and vin with vout
gives hrr_db. The kick is at t = 0 and --kick gives its size in volts.

The window is the last {PERIODS} whole periods of vg, between rising zero crossings. Harmonics
come from correlation over exactly that window, and power_mw is the mean over it. The drain
envelope is the peak of |vd| in each period, and the final amplitude is its mean over the
window. startup_ns is the first time the envelope reaches {STARTUP_SHARE:.0%} of the final amplitude.
vmax_v is the largest |stress_*| from the kick to the end of the run, because the start-up can
overshoot the steady state. kick's f_ghz counts the periods of vg in the last 10 ns.

A table is refused, and nothing of it is printed, unless the final amplitude exceeds 100 mV
and {KICK_RATIO} times the kick, the envelope over the window moves by no more than {FLATNESS:.0%} of
the final amplitude from its lowest to its highest period, and the strongest line of vg over
the last 10 ns lies at or below 3 GHz. The reason goes to stderr.

Loop tables come from wrdata after two .ac runs with one sweep. Both gate wires are broken,
each by a voltage source VLOOPk from the secondary's side to the gate port gk, with a current
source from ground into gk. Run vinj drives the voltage sources with ac 1 and -1, and run iinj
drives the current sources with ac 1 and -1. The first column is frequency and the others are

  RUN_vk_re RUN_vk_im    v(gk) in that run
  RUN_ik_re RUN_ik_im    i(VLOOPk) in that run, with SPICE's sign

for RUN in vinj and iinj and k in 1 and 2. The loop gain T comes from Tian's formula on the
differential quantities (half the difference of the two wires), with the sign of an
oscillator's loop, so that 1 at 0 degrees just starts it. The peak of |T| between 1 and 3 GHz
must lie inside that band, or the table is refused. Phases are wrapped into (-270, 90].

Exit status 0 means every table was read, whether its figures were printed or refused. Status 1
means a table is missing, garbled or too short to measure, and then nothing is printed. Status 2
is a bad command line.
"""


class MeasureError(Exception):
    """Raised when a table cannot be measured at all (missing, garbled or too short)."""


# reading tables

def read_table(path, scale="time", required=()):
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no such file")
    lines = [(number, line) for number, line in enumerate(path.read_text(errors="replace").splitlines(), start=1) if line.strip()]
    if not lines:
        raise MeasureError(f"{path}: empty file")
    names = lines[0][1].split()
    if names[0] != scale:
        raise MeasureError(f"{path}: the first column is {names[0]!r}, not {scale!r}")
    repeated = sorted({name for name in names if names.count(name) > 1})
    if repeated:
        raise MeasureError(f"{path}: column {', '.join(repeated)} appears twice (a complex vector needs its own _re and _im columns)")
    missing = [name for name in required if name not in names]
    if missing:
        raise MeasureError(f"{path}: no column {', '.join(missing)}")

    rows = []
    for number, line in lines[1:]:
        fields = line.split()
        if len(fields) != len(names):
            raise MeasureError(f"{path}, line {number}: {len(fields)} values under {len(names)} columns")
        try:
            values = [float(text) for text in fields]
        except ValueError:
            raise MeasureError(f"{path}, line {number}: not a row of numbers: {line.strip()!r}") from None
        if not all(math.isfinite(value) for value in values):
            raise MeasureError(f"{path}, line {number}: a value is not finite: {line.strip()!r}")
        rows.append(values)
    if len(rows) < 2:
        raise MeasureError(f"{path}: {len(rows)} rows of data, too few to measure")

    data = np.array(rows)
    steps = np.diff(data[:, 0])
    if np.any(steps <= 0):
        number = lines[1 + int(np.argmax(steps <= 0)) + 1][0]
        raise MeasureError(f"{path}, line {number}: {scale} does not increase")
    return {name: data[:, index] for index, name in enumerate(names)}


def check_grid(path, time):
    steps = np.diff(time)
    step = np.median(steps)
    if np.max(np.abs(steps - step)) > GRID_TOLERANCE * step:
        raise MeasureError(f"{path}: the time grid is not uniform (the deck must linearize before wrdata)")


# transient waveforms

def rising_crossings(time, signal):
    below = signal[:-1] < 0
    above = signal[1:] >= 0
    index = np.nonzero(below & above)[0]
    share = -signal[index] / (signal[index + 1] - signal[index])
    return time[index] + share * (time[index + 1] - time[index])


def segment(time, signal, start, stop):
    """Samples strictly inside (start, stop) with the interpolated ends added."""
    inside = (time > start) & (time < stop)
    t = np.concatenate(([start], time[inside], [stop]))
    y = np.concatenate(([np.interp(start, time, signal)], signal[inside], [np.interp(stop, time, signal)]))
    return t, y


def harmonic(time, signal, start, stop, order, periods=PERIODS):
    """Peak amplitude and phase of one harmonic, by correlation over whole periods."""
    t, y = segment(time, signal, start, stop)
    span = stop - start
    angle = 2 * math.pi * order * periods * (t - start) / span
    real = np.trapezoid(y * np.cos(angle), t)
    imaginary = np.trapezoid(y * np.sin(angle), t)
    return 2 / span * complex(real, -imaginary)


def mean_over(time, signal, start, stop):
    t, y = segment(time, signal, start, stop)
    return np.trapezoid(y, t) / (stop - start)


def peak(time, magnitude, start, stop):
    """Time and value of the largest sample in [start, stop), refined by a parabola."""
    first, last = np.searchsorted(time, [start, stop])
    if last <= first:
        return None
    index = first + int(np.argmax(magnitude[first:last]))
    value, when = magnitude[index], time[index]
    if 0 < index < len(time) - 1:
        left, right = magnitude[index - 1], magnitude[index + 1]
        curvature = left - 2 * value + right
        if curvature < 0:
            offset = 0.5 * (left - right) / curvature
            value = value - 0.25 * (left - right) * offset
            when = when + offset * (time[index + 1] - time[index])
    return when, value


def strongest_line(time, signal, span=SPECTRUM_SPAN):
    keep = time >= time[-1] - span
    samples = signal[keep] - np.mean(signal[keep])
    step = (time[keep][-1] - time[keep][0]) / (len(samples) - 1)
    size = 16 * 2 ** math.ceil(math.log2(len(samples)))
    spectrum = np.abs(np.fft.rfft(samples * np.hanning(len(samples)), size))
    frequencies = np.fft.rfftfreq(size, step)
    return frequencies[1 + int(np.argmax(spectrum[1:]))]


@dataclass
class Transient:
    """One transient table, measured over the last whole periods of vg."""

    path: Path
    columns: dict
    kick: float

    def __post_init__(self):
        time, vg = self.columns["time"], self.columns["vg"]
        check_grid(self.path, time)
        crossings = rising_crossings(time, vg)
        if len(crossings) < PERIODS + 1:
            raise MeasureError(f"{self.path}: vg has {max(len(crossings) - 1, 0)} whole periods, {PERIODS} are needed")
        self.crossings = crossings[-PERIODS - 1:]
        self.start, self.stop = self.crossings[0], self.crossings[-1]
        self.period = (self.stop - self.start) / PERIODS
        step = time[1] - time[0]
        if self.period < MIN_SAMPLES * step:
            raise MeasureError(f"{self.path}: {self.period / step:.1f} samples in a period of vg, {MIN_SAMPLES} are needed")

        magnitude = np.abs(self.columns["vd"])
        self.envelope = np.array([peak(time, magnitude, a, b)[1] for a, b in zip(self.crossings[:-1], self.crossings[1:])])
        self.amplitude = float(np.mean(self.envelope))
        self.spread = float(np.max(self.envelope) - np.min(self.envelope)) / self.amplitude if self.amplitude > 0 else math.inf
        self.line = strongest_line(time, vg)

    def refusals(self):
        reasons = []
        if self.line > UPPER_MODE:
            reasons.append(f"the strongest line of vg is at {self.line / 1e9:.3f} GHz, above {UPPER_MODE / 1e9:g} GHz")
        if not self.amplitude > AMPLITUDE_FLOOR:
            reasons.append(f"the final drain amplitude is {1e3 * self.amplitude:.3g} mV, not above {1e3 * AMPLITUDE_FLOOR:g} mV")
        if not self.amplitude > KICK_RATIO * self.kick:
            reasons.append(f"the final drain amplitude is {self.amplitude / self.kick:.3g} times the kick, not above {KICK_RATIO}")
        if not self.spread <= FLATNESS:
            reasons.append(f"the drain envelope moves by {100 * self.spread:.2f}% over the last {PERIODS} periods, more than {100 * FLATNESS:g}%")
        return reasons

    def frequency(self):
        return float(PERIODS / (self.stop - self.start))

    def late_frequency(self, span=KICK_SPAN):
        time = self.columns["time"]
        if time[-1] - time[0] < span:
            raise MeasureError(f"{self.path}: the run is shorter than {span * 1e9:g} ns")
        crossings = rising_crossings(time, self.columns["vg"])
        crossings = crossings[crossings >= time[-1] - span]
        if len(crossings) < 2:
            raise MeasureError(f"{self.path}: vg has no whole period in the last {span * 1e9:g} ns")
        return float((len(crossings) - 1) / (crossings[-1] - crossings[0]))

    def harmonic(self, name, order):
        return abs(harmonic(self.columns["time"], self.columns[name], self.start, self.stop, order))

    def harmonic_ratio(self, name):
        first = self.harmonic(name, 1)
        return self.harmonic(name, HARMONIC) / first if first > 0 else math.inf

    def power(self):
        return float(mean_over(self.columns["time"], self.columns["power"], self.start, self.stop))

    def startup(self):
        time, magnitude = self.columns["time"], np.abs(self.columns["vd"])
        edges = self.stop - self.period * np.arange(0, math.floor((self.stop - max(time[0], 0.0)) / self.period) + 1)
        edges = np.append(edges, max(time[0], 0.0))[::-1]
        points = [peak(time, magnitude, a, b) for a, b in zip(edges[:-1], edges[1:]) if b > a]
        points = [point for point in points if point is not None]
        level = STARTUP_SHARE * self.amplitude
        for index, (when, value) in enumerate(points):
            if value >= level:
                if index == 0:
                    return when
                before, earlier = points[index - 1]
                return before + (level - earlier) / (value - earlier) * (when - before)
        raise MeasureError(f"{self.path}: the drain envelope never reaches {STARTUP_SHARE:.0%} of its final amplitude")

    def stress(self):
        after = self.columns["time"] >= 0
        names = [name for name in self.columns if name.startswith("stress_")]
        if not names:
            raise MeasureError(f"{self.path}: no stress_ column")
        return max(float(np.max(np.abs(self.columns[name][after]))) for name in names)


def decibels(numerator, denominator):
    if numerator == 0 or denominator == 0 or not math.isfinite(numerator / denominator):
        return math.nan
    return 20 * math.log10(numerator / denominator)


def transient_figures(bench, code, run):
    if bench == "kick":
        return {"f_ghz": run.late_frequency() / 1e9}
    figures = {f"f_{code}_ghz": run.frequency() / 1e9, "h3h1_pct": 100 * run.harmonic_ratio("vd")}
    if bench == "mc":
        return figures
    if "vin" in run.columns and "vout" in run.columns:
        figures["hrr_db"] = decibels(run.harmonic_ratio("vout"), run.harmonic_ratio("vin"))
    figures["power_mw"] = 1e3 * run.power()
    figures["startup_ns"] = 1e9 * run.startup()
    if "vout" in run.columns:
        figures["out_h3_mv"] = 1e3 * run.harmonic("vout", HARMONIC)
    figures["vmax_v"] = run.stress()
    return figures


# loop probe

def wrap_phase(degrees):
    """Phase in degrees, wrapped into (-270, 90]."""
    return 90.0 - (90.0 - degrees) % 360.0


def tian(a, b, c, d):
    """Bode's return ratio from Tian's two runs.

    The node is the one at the voltage source's negative terminal, where the current source
    drives in. a and b are its voltage and the current leaving it into the voltage source with
    the voltage source driven, and c and d are the same with the current source driven.
    """
    return (2 * (a * d - b * c) - a + d) / (2 * (b * c - a * d) + a - d + 1)


def loop_columns():
    return [f"{run}_{quantity}{wire}_{part}" for run in LOOP_RUNS for quantity in LOOP_QUANTITIES for wire in WIRES for part in PARTS]


def loop_gain(columns):
    def differential(run, quantity):
        wire = [columns[f"{run}_{quantity}{k}_re"] + 1j * columns[f"{run}_{quantity}{k}_im"] for k in WIRES]
        return (wire[0] - wire[1]) / 2

    # SPICE's i(VLOOPk) comes out of the source into the gate node, and Tian's b and d leave it
    a, b = differential("vinj", "v"), -differential("vinj", "i")
    c, d = differential("iinj", "v"), -differential("iinj", "i")

    # an oscillator's loop gain is the negative of the return ratio
    return -tian(a, b, c, d)


def interpolate(frequency, values, at):
    return complex(np.interp(at, frequency, values.real), np.interp(at, frequency, values.imag))


@dataclass
class Loop:
    path: Path
    frequency: np.ndarray
    gain: np.ndarray

    def __post_init__(self):
        low, high = LOOP_BAND
        if self.frequency[0] > low or self.frequency[-1] < high:
            raise MeasureError(f"{self.path}: the sweep does not cover {low / 1e9:g} to {high / 1e9:g} GHz")
        band = np.nonzero((self.frequency >= low) & (self.frequency <= high))[0]
        magnitude = np.abs(self.gain)
        index = band[int(np.argmax(magnitude[band]))]
        self.at_edge = index in (band[0], band[-1])
        self.peak, self.height = float(self.frequency[index]), float(magnitude[index])

        # vertex of the parabola through the largest sample and its neighbours
        if not self.at_edge:
            (f0, f1, f2), (m0, m1, m2) = self.frequency[index - 1:index + 2], magnitude[index - 1:index + 2]
            slope_left, slope_right = (m1 - m0) / (f1 - f0), (m2 - m1) / (f2 - f1)
            curvature = (slope_right - slope_left) / (f2 - f0)
            if curvature < 0:
                self.peak = float(0.5 * (f0 + f1) - slope_left / (2 * curvature))
                self.height = float(m0 + slope_left * (self.peak - f0) + curvature * (self.peak - f0) * (self.peak - f1))
        if 3 * self.peak > self.frequency[-1]:
            raise MeasureError(f"{self.path}: the sweep ends at {self.frequency[-1] / 1e9:g} GHz, below three times the peak at {self.peak / 1e9:.4g} GHz")

    def refusals(self):
        if self.at_edge:
            return [f"|T| peaks at the edge of {LOOP_BAND[0] / 1e9:g} to {LOOP_BAND[1] / 1e9:g} GHz ({self.peak / 1e9:g} GHz), not at a resonance"]
        return []

    def figures(self):
        first = interpolate(self.frequency, self.gain, self.peak)
        third = interpolate(self.frequency, self.gain, 3 * self.peak)
        return {
            "loop_peak_ghz": self.peak / 1e9,
            "loop_gain_f1": self.height,
            "phase_f1_deg": wrap_phase(math.degrees(np.angle(first))),
            "phase_f3_deg": wrap_phase(math.degrees(np.angle(third))),
        }


def read_loop(path):
    columns = read_table(path, "frequency", loop_columns())
    return Loop(Path(path), columns["frequency"], loop_gain(columns))


# benches

def tables(bench):
    if bench == "kick":
        return [(code, f"kick_{code}_{number}.txt") for code in CODES for number in KICKS]
    return [(code, f"{bench}_{code}.txt") for code in CODES]


def required_columns(bench):
    if bench == "tran":
        return ("vd", "vg", "power")
    return ("vd", "vg")


def measure_table(bench, code, path, kick=None):
    """Figures of one table, or the reasons it is refused."""
    if bench == "loop":
        loop = read_loop(path)
        reasons = loop.refusals()
        return ({}, reasons) if reasons else (loop.figures(), [])
    columns = read_table(path, "time", required_columns(bench))
    if bench == "tran" and not any(name.startswith("stress_") for name in columns):
        raise MeasureError(f"{path}: no stress_ column")
    run = Transient(Path(path), columns, kick)
    reasons = run.refusals()
    if reasons:
        return {}, reasons
    figures = transient_figures(bench, code, run)
    bad = [name for name, value in figures.items() if not math.isfinite(value)]
    for name in bad:
        reasons.append(f"{name} is not finite")
        del figures[name]
    return figures, reasons


def measure_bench(bench, folder, kick=None):
    results = []
    for code, name in tables(bench):
        figures, reasons = measure_table(bench, code, Path(folder) / name, kick)
        results.append((name, figures, reasons))
    return results


def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="python -m mostrix.measure",
        description="Prints the figures of a bench run from the tables its deck wrote.",
        epilog=HELP,
        formatter_class=argparse.RawDescriptionHelpFormatter,
    )
    parser.add_argument("bench", choices=BENCHES)
    parser.add_argument("--kick", type=float, help="size of the kick in volts (tran, kick and mc)")
    parser.add_argument("--dir", default=os.environ.get("SIGNOFF_DIR", "."), help="the run folder (default $SIGNOFF_DIR, else the current folder)")
    args = parser.parse_args(argv)
    if args.bench in TRANSIENT_BENCHES and not (args.kick is not None and math.isfinite(args.kick) and args.kick > 0):
        parser.error(f"{args.bench} needs --kick, a size above zero")

    try:
        results = measure_bench(args.bench, args.dir, args.kick)
    except MeasureError as exc:
        print(f"measure: {exc}", file=sys.stderr)
        return 1
    for name, figures, reasons in results:
        for reason in reasons:
            print(f"measure: {name} refused: {reason}", file=sys.stderr)
        for figure, value in figures.items():
            print(f"{figure} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
