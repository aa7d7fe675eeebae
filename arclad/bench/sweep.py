# ------------------------------------------------------------------------------
# sweep.py   power-sweep check of the two-tone IIP3
# ------------------------------------------------------------------------------
"""IIP3 of lpf5 from a power sweep, against the iip3 bench's figure.

``python3 -m arclad.bench.sweep --netlist NETLIST --work FOLDER`` runs
benches/iip3.sp at typical as signed off, for the bench's figure through
its post script, and then at LEVELS_DB about the bench's own level, the
bench's own tone_amplitude, with the transient of the bench's long form,
FINE. The bench's short form leaves a numerical floor that stands within
30 dB of the products at -18 dB, so the sweep takes the finer step, and
the comparison covers the short form's step as well.
Each run's output is read here on its own, by an FFT of the whole record
less its last point, and each tone's input power is the set amplitude
referred to 50 ohm, so the check shares no reading with the post script.

For each product, the line of slope 1 through the fundamentals and the
line of slope 3 through the products are fitted over the sweep and
intersected, and the lesser intercept of the two products is the sweep's
IIP3. The check fails when the free-fit slopes leave the small-signal
region (SLOPE_TOLERANCE), when the products rise by more than
SLOPE_TOLERANCE from 3 dB per dB between the bench's level and the level
6 dB below it, or when the two figures differ by more than TOLERANCE_DB.
"""

import math
import re
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from arclad.bench import post, run
from arclad.spice import SpiceError

BENCHES = Path(__file__).resolve().parents[2] / "benches"

# ------------------------------------------------------------------------------
# Levels and tolerances
# ------------------------------------------------------------------------------

LEVELS_DB       = (-18, -15, -12, -9, -6, -3, 0)
LEVELS_LEAST    = 5
CHECK_DB        = -6
LOAD_OHM        = 50
LOW             = 7e6
HIGH            = 8e6
SPACING         = HIGH - LOW
FLOOR_MARGIN_DB = 20
TOLERANCE_DB    = 1.0
SLOPE_TOLERANCE = 0.2
LINEAR_SLOPE    = 0.05
FINE            = "tran 0.25n 3u 1u 0.25n"


class SweepError(Exception):
    """A power sweep that gives no verdict, or misses."""


@dataclass(frozen=True)
class Level:
    pin_dbm: float
    low:     float
    high:    float
    lower:   float
    upper:   float


# ------------------------------------------------------------------------------
# One run
# ------------------------------------------------------------------------------

def dbm(amplitude):
    return 10 * math.log10(amplitude ** 2 / (2 * LOAD_OHM) / 1e-3)


def spectrum(path):
    """Output levels in dB at 7, 8, 6 and 9 MHz of one run, each clear of the floor."""
    data = post.load(path, SweepError, "four numbers")
    if data.shape[1] != 4 or np.any(data[:, 0] != data[:, 2]):
        raise SweepError(f"{path} does not hold four columns of time, input, time and output")
    time, output = data[:-1, 0], data[:-1, 3]
    if len(time) < 2:
        raise SweepError(f"{path} holds too few samples")
    step = np.diff(data[:, 0])
    if np.ptp(step) > 1e-6 * np.mean(step):
        raise SweepError(f"{path} is not on a uniform step")

    periods = len(time) * np.mean(step) * SPACING
    if abs(periods - round(periods)) > 1e-3 or round(periods) < 2:
        raise SweepError(f"{path} spans {periods:.4g} periods of {SPACING:g} Hz, not a whole number of two or more")
    periods = round(periods)

    amplitudes = np.abs(np.fft.rfft(output)) * 2 / len(output)
    bins = {name: round(frequency / SPACING) * periods
            for name, frequency in (("low", LOW), ("high", HIGH), ("lower", 2 * LOW - HIGH),
                                    ("upper", 2 * HIGH - LOW))}
    empty = [index for index in range(1, 4 * bins["high"]) if index % periods]
    floor = np.max(amplitudes[empty])
    levels = {name: amplitudes[index] for name, index in bins.items()}
    for name, value in levels.items():
        if value < floor * 10 ** (FLOOR_MARGIN_DB / 20):
            raise SweepError(f"{path}: the {name} line stands less than {FLOOR_MARGIN_DB} dB above the floor")
    return {name: 20 * math.log10(value) for name, value in levels.items()}


# ------------------------------------------------------------------------------
# Fit
# ------------------------------------------------------------------------------

def slope(inputs, outputs):
    return float(np.polyfit(inputs, outputs, 1)[0])


def intercept(levels, fundamental, product):
    """IIP3 in dBm of one product, from lines of slope 1 and 3; raises outside the small-signal region."""
    inputs = np.array([level.pin_dbm for level in levels])
    fundamentals = np.array([getattr(level, fundamental) for level in levels])
    products = np.array([getattr(level, product) for level in levels])

    linear, cubic = slope(inputs, fundamentals), slope(inputs, products)
    if abs(linear - 1) > LINEAR_SLOPE:
        raise SweepError(f"the {fundamental} tone rises {linear:.3f} dB per dB, not 1 within {LINEAR_SLOPE}")
    if abs(cubic - 3) > SLOPE_TOLERANCE:
        raise SweepError(f"the {product} product rises {cubic:.3f} dB per dB, not 3 within {SLOPE_TOLERANCE}")

    gain = np.mean(fundamentals - inputs)
    offset = np.mean(products - 3 * inputs)
    return float((gain - offset) / 2), cubic


def level_slope(bench, lower, product):
    """Rise of PRODUCT in dB per dB from LOWER to the bench's level BENCH."""
    return (getattr(bench, product) - getattr(lower, product)) / (bench.pin_dbm - lower.pin_dbm)


def compare(levels, bench_dbm):
    """Lines of the check; raises SweepError on a miss."""
    if len(levels) < LEVELS_LEAST or len({level.pin_dbm for level in levels}) != len(levels):
        raise SweepError(f"the sweep holds {len(levels)} distinct levels, fewer than {LEVELS_LEAST}")
    if not math.isfinite(bench_dbm):
        raise SweepError("the bench's figure is not finite")

    ordered = sorted(levels, key=lambda level: level.pin_dbm)
    lines, sides = [], {}
    for fundamental, product in (("low", "lower"), ("high", "upper")):
        sides[product], cubic = intercept(ordered, fundamental, product)
        lines.append(f"{product:5} product  slope {cubic:.3f} dB/dB  intercept {sides[product]:+.3f} dBm")

    # The highest level is the bench's own.
    bench_level = ordered[-1]
    lower = min(ordered, key=lambda level: abs(level.pin_dbm - (bench_level.pin_dbm + CHECK_DB)))
    for product in ("lower", "upper"):
        rise = level_slope(bench_level, lower, product)
        lines.append(f"{product:5} product  {rise:.3f} dB/dB from {lower.pin_dbm:+.2f} to "
                     f"{bench_level.pin_dbm:+.2f} dBm")
        if abs(rise - 3) > SLOPE_TOLERANCE:
            raise SweepError(f"at the bench's level the {product} product rises {rise:.3f} dB per dB, "
                             f"not 3 within {SLOPE_TOLERANCE}")

    sweep_dbm = min(sides.values())
    error = bench_dbm - sweep_dbm
    lines.append(f"iip3  sweep {sweep_dbm:+.3f} dBm  bench {bench_dbm:+.3f} dBm  error {error:+.3f} dB")
    if abs(error) > TOLERANCE_DB:
        raise SweepError(f"the bench's IIP3 is {error:+.3f} dB from the sweep's, beyond {TOLERANCE_DB} dB")
    return lines


# ------------------------------------------------------------------------------
# Runs
# ------------------------------------------------------------------------------

def bench_amplitude(deck):
    """The tone amplitude that DECK sets."""
    found = re.findall(r"^\.param\s+tone_amplitude\s*=\s*(\S+)\s*$", Path(deck).read_text(), re.M)
    try:
        amplitude = float(found[0]) if len(found) == 1 else None
    except ValueError:
        amplitude = None
    if amplitude is None or not amplitude > 0:
        raise SweepError(f"{deck} sets no single tone_amplitude as a number")
    return amplitude


def fine_deck(deck, folder):
    """A copy of DECK in FOLDER with its one transient line replaced by FINE."""
    lines = Path(deck).read_text().splitlines()
    found = [index for index, line in enumerate(lines) if line.split()[:1] == ["tran"]]
    if len(found) != 1:
        raise SweepError(f"{deck} holds {len(found)} tran lines, not one")
    lines[found[0]] = FINE
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    copy = folder / "iip3_fine.sp"
    copy.write_text("\n".join(lines) + "\n")
    return copy


def check(netlist, work):
    """Runs the bench and the sweep at typical; returns the lines of the check."""
    work = Path(work)
    deck = BENCHES / "iip3.sp"
    bench = bench_amplitude(deck)
    try:
        bench_dbm = run.simulate(deck, netlist, run.Corner(), work / "bench")["iip3_dbm"]
    except SpiceError as error:
        raise SweepError(f"the bench gives no figure: {error}") from error

    fine = fine_deck(deck, work)
    levels = []
    for offset in LEVELS_DB:
        amplitude = bench * 10 ** (offset / 20)
        folder = work / f"level_{offset:+d}"
        corner = run.Corner(params={"tone_amplitude": amplitude} if offset else {})
        try:
            run.simulate(fine, netlist, corner, folder)
        except SpiceError as error:
            raise SweepError(f"the run at {offset:+d} dB gives no figure: {error}") from error
        read = spectrum(folder / "iip3.txt")
        levels.append(Level(dbm(amplitude), read["low"], read["high"], read["lower"], read["upper"]))
    return compare(levels, bench_dbm)


def main(argv):
    return post.check_main(argv, "arclad.bench.sweep", __doc__.splitlines()[0], check, SweepError,
                           "power-sweep check of IIP3")


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
