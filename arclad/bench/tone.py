# ------------------------------------------------------------------------------
# tone.py   transient check of the filter's -3 dB frequency
# ------------------------------------------------------------------------------
"""The .ac response of lpf5 against sines in a transient.

``python3 -m arclad.bench.tone --netlist NETLIST --work FOLDER`` runs the ac
bench at typical, then benches/tone.sp with a sine at 1 MHz, at the .ac
f-3dB and at 1.5 times it. Each tone's gain is the fundamental of the
differential output over that of the input, read over the whole periods
from SETTLE_START to the end of the run with the amplitude reading of the
wake bench. The check holds each transient gain within GAIN_TOLERANCE_DB of
the .ac gain at its frequency. It also takes the transient's -3 dB point,
3 dB below its gain at the lowest frequency, on the line in dB against log
frequency through the two upper tones, and holds it within F3DB_TOLERANCE
of the .ac f-3dB. The command prints each figure and exits 1 on a miss or on
a run that gives no figure.
"""

import math
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from arclad.bench import post, response, run, wake
from arclad.spice import SpiceError

BENCHES = Path(__file__).resolve().parents[2] / "benches"

# ------------------------------------------------------------------------------
# Tones and tolerances
# ------------------------------------------------------------------------------

LOW_FREQUENCY     = 1e6
HIGH_SHARE        = 1.5
SETTLE_START      = 1e-6
GAIN_TOLERANCE_DB = 0.2
F3DB_TOLERANCE    = 0.02
SILENT_SHARE      = 1e-5


class ToneError(Exception):
    """A transient check that gives no verdict, or misses."""


@dataclass(frozen=True)
class Tone:
    frequency: float
    ac_db:     float
    tran_db:   float


def gain_at(frequencies, gains, frequency):
    """The .ac gain in dB at FREQUENCY, interpolated in dB against log frequency."""
    if not frequencies[0] <= frequency <= frequencies[-1]:
        raise ToneError(f"{frequency:g} Hz lies outside the .ac sweep")
    return float(np.interp(math.log10(frequency), np.log10(frequencies), 20 * np.log10(gains)))


def read(path):
    """Time, input and differential output of one tone run."""
    return post.traces(path, ToneError)


def tone_gain(path, frequency):
    """Gain in dB of one tone run, output fundamental over input fundamental."""
    time, signal, output = read(path)
    try:
        into = wake.fundamental(time, signal, frequency, SETTLE_START)
        out = wake.fundamental(time, output, frequency, SETTLE_START)
    except wake.WakeError as error:
        raise ToneError(f"{path}: {error}") from error
    if into <= 0 or out <= SILENT_SHARE * into:
        raise ToneError(f"{path} carries no tone at {frequency:g} Hz")
    return 20 * math.log10(out / into)


def transient_f3db(tones):
    """-3 dB point of the transient, from its lowest tone and its two highest."""
    low, middle, high = sorted(tones, key=lambda tone: tone.frequency)
    if not high.tran_db < middle.tran_db:
        raise ToneError(f"the transient gain does not fall from {middle.frequency:g} Hz "
                        f"to {high.frequency:g} Hz")
    target = low.tran_db - 3
    slope = (math.log10(high.frequency) - math.log10(middle.frequency)) / (high.tran_db - middle.tran_db)
    return 10 ** (math.log10(middle.frequency) + (target - middle.tran_db) * slope)


def compare(tones, ac_f3db):
    """Lines of the check; raises ToneError on a miss."""
    if len(tones) != 3 or len({tone.frequency for tone in tones}) != 3:
        raise ToneError(f"the check needs three tones at distinct frequencies, not {len(tones)}")
    if not all(math.isfinite(value) for tone in tones for value in (tone.ac_db, tone.tran_db)):
        raise ToneError("a gain is not finite")

    lines, misses = [], []
    for tone in sorted(tones, key=lambda tone: tone.frequency):
        error = tone.tran_db - tone.ac_db
        lines.append(f"{tone.frequency / 1e6:8.3f} MHz  ac {tone.ac_db:8.3f} dB  tran {tone.tran_db:8.3f} dB  "
                     f"error {error:+.3f} dB")
        if abs(error) > GAIN_TOLERANCE_DB:
            misses.append(f"the transient gain at {tone.frequency / 1e6:.3f} MHz is {error:+.3f} dB "
                          f"from the .ac gain, beyond {GAIN_TOLERANCE_DB} dB")

    corner = transient_f3db(tones)
    share = corner / ac_f3db - 1
    lines.append(f"f3db  ac {ac_f3db / 1e6:.3f} MHz  tran {corner / 1e6:.3f} MHz  error {share * 100:+.2f} %")
    if abs(share) > F3DB_TOLERANCE:
        misses.append(f"the transient -3 dB point is {share * 100:+.2f} % from the .ac f-3dB, "
                      f"beyond {F3DB_TOLERANCE * 100:g} %")
    if misses:
        raise ToneError("; ".join(misses))
    return lines


def check(netlist, work):
    """Runs the ac bench and the three tones at typical; returns the lines of the check."""
    work = Path(work)
    corner = run.Corner()
    try:
        figures = run.simulate(BENCHES / "ac.sp", netlist, corner, work / "ac")
        frequencies, gains = response.read(work / "ac" / "ac.txt")
    except (SpiceError, response.ResponseError) as error:
        raise ToneError(f"the ac bench gives no response: {error}") from error
    ac_f3db = figures["f3db_mhz"] * 1e6

    tones = []
    for frequency in (LOW_FREQUENCY, ac_f3db, HIGH_SHARE * ac_f3db):
        folder = work / f"tone_{frequency / 1e6:.3f}"
        tone_corner = run.Corner(params={"tone_frequency": frequency})
        try:
            run.simulate(BENCHES / "tone.sp", netlist, tone_corner, folder)
        except SpiceError as error:
            raise ToneError(f"the tone at {frequency:g} Hz does not run: {error}") from error
        tones.append(Tone(frequency, gain_at(frequencies, gains, frequency),
                          tone_gain(folder / "tone.txt", frequency)))
    return compare(tones, ac_f3db)


def main(argv):
    return post.check_main(argv, "arclad.bench.tone", __doc__.splitlines()[0], check, ToneError,
                           "transient check of f-3dB")


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
