# ------------------------------------------------------------------------------
# response.py   gain, -3 dB frequency and peaking of the ac bench
# ------------------------------------------------------------------------------
"""Figures of the ac bench's sweep.

The ac bench writes ac.txt with wrdata: frequency in Hz and the magnitude of
the differential gain, one point a line. ``python3 -m arclad.bench.response``
is the bench's post script. It reads ac.txt from $SIGNOFF_DIR, or from the
path given, and prints gain_db (at the first point, which stands for DC),
f3db_mhz (the first fall 3 dB below it, interpolated in dB against log
frequency) and peaking_db (the largest rise above the lowest gain at any
lower frequency, from the first point up to 15 MHz). An input that yields
no figure exits 1 with the reason.
"""

import math
import sys

import numpy as np

from arclad.bench import post
from arclad.size.check import f3db
from arclad.size.core import peaking
from arclad.spice import SpiceError

# ------------------------------------------------------------------------------
# Limits of the sweep
# ------------------------------------------------------------------------------

DC_MOST      = 100e3
PEAKING_STOP = 15e6
POINTS_LEAST = 20


class ResponseError(Exception):
    """An ac sweep that gives no figure."""


def read(path):
    """Frequencies and gain magnitudes of the sweep at PATH."""
    data = post.load(path, ResponseError, "two numbers")
    if data.shape[1] != 2 or len(data) < POINTS_LEAST:
        raise ResponseError(f"{path} holds {data.shape[0]} lines of {data.shape[1]} columns; "
                            f"{POINTS_LEAST} or more lines of frequency and gain are needed")
    frequencies, gains = data[:, 0], data[:, 1]
    if not (np.all(frequencies > 0) and np.all(np.diff(frequencies) > 0)):
        raise ResponseError(f"{path} has frequencies that are not positive and rising")
    if not np.all(gains > 0):
        raise ResponseError(f"{path} has a gain that is not positive")
    return frequencies, gains


def figures(frequencies, gains):
    """gain_db, f3db_mhz and peaking_db of one sweep."""
    if frequencies[0] > DC_MOST:
        raise ResponseError(f"the sweep starts at {frequencies[0]:g} Hz, above {DC_MOST:g} Hz, "
                            f"so its first point does not stand for DC")
    if frequencies[-1] < PEAKING_STOP:
        raise ResponseError(f"the sweep ends at {frequencies[-1]:g} Hz, below {PEAKING_STOP:g} Hz")

    try:
        corner = f3db(frequencies, gains)
    except SpiceError as error:
        raise ResponseError(f"{error} up to {frequencies[-1]:g} Hz") from error

    decibels = 20 * np.log10(gains)
    inside = frequencies < PEAKING_STOP
    stop = np.interp(math.log10(PEAKING_STOP), np.log10(frequencies), decibels)
    return {
        "gain_db": float(decibels[0]),
        "f3db_mhz": corner / 1e6,
        "peaking_db": peaking(np.append(decibels[inside], stop)),
    }


def main(argv):
    return post.main(argv, "arclad.bench.response", "ac.txt", lambda path: figures(*read(path)), ResponseError)


if __name__ == "__main__":
    sys.exit(main(sys.argv))
