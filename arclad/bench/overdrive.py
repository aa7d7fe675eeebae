# ------------------------------------------------------------------------------
# overdrive.py   tone gain after the overdrive bench's large input
# ------------------------------------------------------------------------------
"""Figures of the overdrive bench's transient.

The overdrive bench writes overdrive.txt with wrdata on a uniform time
step: time and the differential input, then time and the differential
output. ``python3 -m arclad.bench.overdrive`` is the bench's post script.
It reads overdrive.txt from $SIGNOFF_DIR, or from the path given, and
prints the figures below.

    gain_db    the differential output's fundamental at TONE_FREQUENCY over
               the input's, over the run's last TONE_PERIODS periods
    offset_mv  the differential output's mean over the same periods, its
               DC level, since the tone's whole periods average out

The bench ends its run TONE_PERIODS periods after the tone starts, so the
periods read are the tone's own. The input must carry at least TONE_LEAST
of tone there and none before, to TONE_LEAST as well, so that a bench whose
tone starts elsewhere gives no figure. An input that yields no figure exits
1 with the reason.
"""

import math
import sys

import numpy as np

from arclad.bench import post, wake

# ------------------------------------------------------------------------------
# Tone
# ------------------------------------------------------------------------------

TONE_FREQUENCY = 1e6
TONE_PERIODS   = 3
TONE_LEAST     = 1e-3


class OverdriveError(Exception):
    """An overdrive transient that gives no figure."""


def read(path):
    """Time, differential input and differential output of the run at PATH."""
    return post.traces(path, OverdriveError)


def figures(time, signal, output):
    """gain_db and offset_mv of one run."""
    period = 1 / TONE_FREQUENCY
    start = time[-1] - TONE_PERIODS * period
    if start - period < time[0]:
        raise OverdriveError(f"the run is shorter than {TONE_PERIODS + 1} periods of {TONE_FREQUENCY:g} Hz")

    try:
        into = wake.fundamental(time, signal, TONE_FREQUENCY, start)
        out = wake.fundamental(time, output, TONE_FREQUENCY, start)
    except wake.WakeError as error:
        raise OverdriveError(str(error)) from error
    if into < TONE_LEAST:
        raise OverdriveError(f"the input carries {into:.3g} V of tone at {TONE_FREQUENCY:g} Hz over the "
                             f"last {TONE_PERIODS} periods, less than {TONE_LEAST:g} V")

    before = (time > start - period) & (time < start)
    settled = float(np.max(np.abs(signal[before] - np.mean(signal[before]))))
    if settled >= TONE_LEAST:
        raise OverdriveError(f"the input moves by {settled:.3g} V in the period before the tone, "
                             f"so the tone does not start {TONE_PERIODS} periods before the end")
    if out <= 0:
        raise OverdriveError("the output carries no tone")
    during = time >= start
    offset = float(np.trapezoid(output[during], time[during]) / (time[-1] - start))
    return {"gain_db": 20 * math.log10(out / into), "offset_mv": offset * 1e3}


def evaluate(path):
    return figures(*read(path))


def main(argv):
    return post.main(argv, "arclad.bench.overdrive", "overdrive.txt", evaluate, OverdriveError)


if __name__ == "__main__":
    sys.exit(main(sys.argv))
