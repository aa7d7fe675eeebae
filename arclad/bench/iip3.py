# ------------------------------------------------------------------------------
# iip3.py   two-tone IIP3 of the iip3 bench
# ------------------------------------------------------------------------------
"""Figures of the iip3 bench's two-tone transient.

The iip3 bench writes iip3.txt with wrdata on a uniform time step: time and
the differential input, then time and the differential output.
``python3 -m arclad.bench.iip3`` is the bench's post script. It reads
iip3.txt from $SIGNOFF_DIR, or from the path given, and prints the figures
below.

    iip3_dbm        the lesser of iip3_low_dbm and iip3_high_dbm
    iip3_low_dbm    IIP3 of the lower product, at 2 LOW - HIGH
    iip3_high_dbm   IIP3 of the upper product, at 2 HIGH - LOW
    pin_dbm         mean of the two input tones' powers in dBm

The power of a tone is its differential peak amplitude referred to
LOAD_OHM, Vpk^2 / (2 LOAD_OHM), in dBm. The lower product's IIP3 is
(Pin_low + Pin_high + Pout_low - Pout_product) / 2, and the upper product's
takes the high tone in its place. This holds for tones of unequal level, and
for equal tones it is Pin + (Pfund - PIM3) / 2. Output levels enter only as
differences, so they need no reference.

Each amplitude is the rfft bin of one window, the last whole periods of
SPACING in the record, ending at its last sample. A record that is not a
whole number of periods long is therefore read on its last whole periods.
The time step must be uniform to STEP_SPREAD of itself and fine enough to
read up to PRODUCT_STOP. The window must hold PERIODS_LEAST periods or more
and a whole number of steps. The output's floor is the largest bin above DC
and up to PRODUCT_STOP that holds no product of the two tones. Each product
and each output tone must stand FLOOR_MARGIN_DB or more above the floor, and
each input tone must reach TONE_LEAST. An input that yields no figure exits
1 with the reason.
"""

import math
import sys

import numpy as np

from arclad.bench import post

# ------------------------------------------------------------------------------
# Tones and limits
# ------------------------------------------------------------------------------

LOW             = 7e6
HIGH            = 8e6
SPACING         = HIGH - LOW
LOWER_PRODUCT   = 2 * LOW - HIGH
UPPER_PRODUCT   = 2 * HIGH - LOW
LOAD_OHM        = 50
FLOOR_MARGIN_DB = 30
TONE_LEAST      = 1e-6
PRODUCT_STOP    = 32e6
PERIODS_LEAST   = 2
STEP_SPREAD     = 1e-6
STEP_SHARE      = 1e-3


class Iip3Error(Exception):
    """A two-tone transient that gives no figure."""


def read(path):
    """Time, differential input and differential output of the record at PATH."""
    data = post.load(path, Iip3Error, "four numbers")
    if data.shape[1] != 4:
        raise Iip3Error(f"{path} has {data.shape[1]} columns, not 4 (time, input, time, output)")

    time = data[:, 0]
    if np.any(data[:, 2] != time):
        raise Iip3Error(f"{path} has time columns that differ")
    if len(time) < 2:
        raise Iip3Error(f"{path} holds a single time point")
    if not np.all(np.diff(time) > 0):
        raise Iip3Error(f"{path} has a time that is not rising")
    return time, data[:, 1], data[:, 3]


def window(time):
    """Number of whole periods of SPACING in the window, and its number of samples."""
    step = (time[-1] - time[0]) / (len(time) - 1)
    spread = np.ptp(np.diff(time)) / step
    if spread >= STEP_SPREAD:
        raise Iip3Error(f"the time step spreads by {spread:.3g} of itself, not under {STEP_SPREAD:g}, "
                        f"so it is not uniform")
    if PRODUCT_STOP >= 1 / (2 * step):
        raise Iip3Error(f"the step of {step * 1e9:.4g} ns is too coarse to read up to {PRODUCT_STOP / 1e6:g} MHz")

    # Last whole periods
    span = time[-1] - time[0]
    cycle = 1 / SPACING
    periods = math.floor((span + STEP_SHARE * step) / cycle)
    if periods < PERIODS_LEAST:
        raise Iip3Error(f"the record spans {span * 1e6:.6g} us, shorter than {PERIODS_LEAST} periods "
                        f"of {SPACING / 1e6:g} MHz")
    steps = periods * cycle / step
    count = round(steps)
    if abs(steps - count) > STEP_SHARE:
        raise Iip3Error(f"{periods} periods of {SPACING / 1e6:g} MHz are {steps:.4f} steps of "
                        f"{step * 1e9:.4g} ns, not a whole number")
    return periods, count


def amplitudes(signal):
    """Peak amplitude of each rfft bin of SIGNAL."""
    return 2 / len(signal) * np.abs(np.fft.rfft(signal))


def dbm(amplitude):
    """Power of a tone of peak AMPLITUDE into LOAD_OHM, in dBm."""
    return 10 * math.log10(amplitude ** 2 / (2 * LOAD_OHM) / 1e-3)


def above(level, floor):
    """Whether LEVEL stands FLOOR_MARGIN_DB or more above FLOOR."""
    return level > 0 and level >= floor * 10 ** (FLOOR_MARGIN_DB / 20)


def figures(time, signal, output):
    """iip3_dbm, iip3_low_dbm, iip3_high_dbm and pin_dbm of one record."""
    periods, count = window(time)
    into = amplitudes(signal[-count - 1:-1])
    out = amplitudes(output[-count - 1:-1])

    def at(spectrum, frequency):
        return float(spectrum[round(frequency / SPACING) * periods])

    # Floor between the products
    bins = np.arange(1, round(PRODUCT_STOP / SPACING) * periods + 1)
    floor = float(np.max(out[bins[bins % periods != 0]]))

    # Tones
    for frequency in (LOW, HIGH):
        if not at(into, frequency) >= TONE_LEAST:
            raise Iip3Error(f"the input tone at {frequency / 1e6:g} MHz is {at(into, frequency):.3g} V, "
                            f"below {TONE_LEAST:g} V")
        if not above(at(out, frequency), floor):
            raise Iip3Error(f"the output tone at {frequency / 1e6:g} MHz is {at(out, frequency):.3g} V, "
                            f"less than {FLOOR_MARGIN_DB:g} dB above the floor of {floor:.3g} V")

    # Products
    for frequency in (LOWER_PRODUCT, UPPER_PRODUCT):
        if not above(at(out, frequency), floor):
            raise Iip3Error(f"the output holds no IM3 above the floor at {frequency / 1e6:g} MHz "
                            f"({at(out, frequency):.3g} V against a floor of {floor:.3g} V, "
                            f"less than {FLOOR_MARGIN_DB:g} dB above it)")

    # IIP3 of each product
    pin_low, pin_high = dbm(at(into, LOW)), dbm(at(into, HIGH))

    def level(frequency):
        return 20 * math.log10(at(out, frequency))

    low = (pin_low + pin_high + level(LOW) - level(LOWER_PRODUCT)) / 2
    high = (pin_low + pin_high + level(HIGH) - level(UPPER_PRODUCT)) / 2
    return {
        "iip3_dbm": min(low, high),
        "iip3_low_dbm": low,
        "iip3_high_dbm": high,
        "pin_dbm": (pin_low + pin_high) / 2,
    }


def main(argv):
    return post.main(argv, "arclad.bench.iip3", "iip3.txt", lambda path: figures(*read(path)), Iip3Error)


if __name__ == "__main__":
    sys.exit(main(sys.argv))
