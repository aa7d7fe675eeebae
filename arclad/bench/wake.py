# ------------------------------------------------------------------------------
# wake.py   wake time and header gate settling of the wake bench
# ------------------------------------------------------------------------------
"""Figures of the wake bench's transient.

The wake bench writes wake.txt with wrdata on a uniform time step: a column
of time and a column of voltage for each of SLEEP, the differential input,
OUTP, OUTN, IBIAS and VDD, in that order. ``python3 -m arclad.bench.wake``
is the bench's post script. It reads wake.txt from $SIGNOFF_DIR, or from the
path given, and prints the figures below.

    wake_us   from the SLEEP edge until each output's DC level is within
              1 % of its settled level and the differential tone's
              amplitude within 0.5 dB of its settled amplitude, to the end
              of the run
    gate_us   from the SLEEP edge until IBIAS, which is MH's gate, is within
              1 % of its settled level, to the end of the run

The SLEEP edge is SLEEP's first fall through half of VDD, and the tone's
period comes from the input's rising zero crossings after it. Each output's
DC level and the tone amplitude are read over every window of one period,
the amplitude as the fundamental of the window, and a window counts at its
end. wake_us is therefore one period at least and errs late by at most one
period. The settled values are those of the run's last SETTLED_PERIODS
periods. A run that is not settled before them, or that still drifts over
them by a tenth of a band between their first and last period, gives no
figure. The DC level is judged on each output's own level, because the
differential level settles near zero, where a 1 % band has no width (design
review, DR15). Every sample of IBIAS must lie between the rails, to
RAIL_MARGIN, which is well short of a junction's forward bias. The sleep
switch's release kicks IBIAS some 15 mV above VDD at typical.
``fundamental`` is the same amplitude reading over a stretch of whole
periods, for the transient check of f-3dB. An input that yields no figure
exits 1 with the reason.
"""

import sys

import numpy as np

from arclad.bench import post

# ------------------------------------------------------------------------------
# Bands and reading
# ------------------------------------------------------------------------------

COLUMNS         = ("sleep", "input", "outp", "outn", "ibias", "vdd")
DC_BAND         = 0.01
TONE_BAND_DB    = 0.5
GATE_BAND       = 0.01
SETTLED_PERIODS = 4
WINDOW_SAMPLES  = 100
CROSSINGS_LEAST = 4
DRIFT_SHARE     = 0.1
TONE_LEAST      = 1e-3
INPUT_LEAST     = 1e-3
RAIL_MARGIN     = 0.1


class WakeError(Exception):
    """A wake transient that gives no figure."""


def read(path):
    """The bench's waveforms at PATH, as a dict of time and the named columns."""
    data = post.load(path, WakeError, f"{2 * len(COLUMNS)} numbers")
    if data.shape[1] != 2 * len(COLUMNS):
        raise WakeError(f"{path} has {data.shape[1]} columns, not {2 * len(COLUMNS)} "
                        f"(time and voltage of {', '.join(COLUMNS)})")

    time = data[:, 0]
    if np.any(data[:, 0::2] != time[:, None]):
        raise WakeError(f"{path} has time columns that differ")
    if len(time) < 2 or not np.all(np.diff(time) > 0):
        raise WakeError(f"{path} has a time that is not rising")
    waves = {name: data[:, 2 * index + 1] for index, name in enumerate(COLUMNS)}
    waves["time"] = time
    return waves


def edge(time, sleep, vdd):
    """Time of SLEEP's first fall through half of VDD, from high."""
    high = sleep > vdd / 2
    if not high[0]:
        raise WakeError("SLEEP is not high at the start of the run")
    falls = np.flatnonzero(high[:-1] & ~high[1:])
    if len(falls) == 0:
        raise WakeError("SLEEP never falls through half of VDD")
    index = falls[0]
    level = vdd[index] / 2
    fraction = (sleep[index] - level) / (sleep[index] - sleep[index + 1])
    return time[index] + fraction * (time[index + 1] - time[index])


def period(time, signal, start):
    """The tone's period from SIGNAL's rising zero crossings after START."""
    after = time >= start
    time, signal = time[after], signal[after]
    if len(signal) < 2 or np.ptp(signal) < 2 * INPUT_LEAST:
        raise WakeError("the input carries no tone after the SLEEP edge")
    rising = np.flatnonzero((signal[:-1] < 0) & (signal[1:] >= 0))
    if len(rising) < CROSSINGS_LEAST:
        raise WakeError(f"the input crosses zero upwards {len(rising)} times after the SLEEP edge, "
                        f"fewer than {CROSSINGS_LEAST}")
    crossings = time[rising] - signal[rising] * (time[rising + 1] - time[rising]) / (
        signal[rising + 1] - signal[rising])
    steps = np.diff(crossings)
    if np.ptp(steps) > 0.01 * np.median(steps):
        raise WakeError("the input's zero crossings are not evenly spaced, so it is not one steady tone")
    return float((crossings[-1] - crossings[0]) / (len(crossings) - 1))


def windows(grid, signal, length, frequency):
    """Mean and fundamental amplitude of SIGNAL over every window of LENGTH samples."""
    totals = np.concatenate([[0], np.cumsum(signal)])
    turns = signal * np.exp(-2j * np.pi * frequency * grid)
    rotated = np.concatenate([[0], np.cumsum(turns)])
    mean = (totals[length:] - totals[:-length]) / length
    amplitude = 2 * np.abs(rotated[length:] - rotated[:-length]) / length
    return mean, amplitude


def fundamental(time, signal, frequency, start):
    """Amplitude of SIGNAL at FREQUENCY over the whole periods from START to the end of the run."""
    cycle = 1 / frequency
    periods = int(np.floor((time[-1] - start) / cycle * (1 + 1e-9)))
    if start < time[0] or periods < 1:
        raise WakeError(f"the run holds no whole period of {frequency:g} Hz after {start:g} s")
    grid = start + cycle / WINDOW_SAMPLES * np.arange(periods * WINDOW_SAMPLES)
    return float(windows(grid, np.interp(grid, time, signal), len(grid), frequency)[1][0])


def settle(ends, inside):
    """End of the first window of the run of in-band windows that lasts to the end."""
    if not inside[-1]:
        return None
    outside = np.flatnonzero(~inside)
    return ends[0] if len(outside) == 0 else ends[outside[-1] + 1]


def drifting(first, last, most, name):
    """Fails when a figure moves by more than MOST between the first and last settled period."""
    if abs(last - first) > most:
        raise WakeError(f"the {name} does not settle: it moves by {abs(last - first):.3g} over the run's "
                        f"last {SETTLED_PERIODS} tone periods, more than {most:.3g}")


def figures(waves):
    """wake_us and gate_us of one run."""
    time, vdd = waves["time"], waves["vdd"]
    if np.min(vdd) <= 0:
        raise WakeError("VDD is not positive throughout the run")
    low, high = np.min(waves["ibias"]), np.max(waves["ibias"] - vdd)
    if low < -RAIL_MARGIN or high > RAIL_MARGIN:
        raise WakeError(f"IBIAS leaves the rails by more than {RAIL_MARGIN * 1e3:g} mV "
                        f"({low:.4g} V at its lowest, {high:.4g} V above VDD at its highest)")

    released = edge(time, waves["sleep"], vdd)
    cycle = period(time, waves["input"], released)
    frequency = 1 / cycle
    step = cycle / WINDOW_SAMPLES
    count = int(np.floor((time[-1] - released) / step)) + 1
    if count < (SETTLED_PERIODS + 2) * WINDOW_SAMPLES:
        raise WakeError(f"the run ends {(time[-1] - released) * 1e6:.4g} us after the SLEEP edge, "
                        f"shorter than {SETTLED_PERIODS + 2} tone periods")
    grid = released + step * np.arange(count)

    def sampled(name):
        return np.interp(grid, time, waves[name])

    tone = sampled("outp") - sampled("outn")
    _, tone_amplitude = windows(grid, tone, WINDOW_SAMPLES, frequency)
    means = {name: windows(grid, sampled(name), WINDOW_SAMPLES, frequency)[0] for name in ("outp", "outn")}
    ends = grid[WINDOW_SAMPLES:]

    # Settled values over the last whole periods
    tail = SETTLED_PERIODS * WINDOW_SAMPLES
    reference = grid[-tail]
    settled_tone = windows(grid[-tail:], tone[-tail:], tail, frequency)[1][0]
    settled_input = windows(grid[-tail:], sampled("input")[-tail:], tail, frequency)[1][0]
    if settled_input < INPUT_LEAST or settled_tone < TONE_LEAST * settled_input:
        raise WakeError(f"the settled tone is {settled_tone:.3g} V at the output against {settled_input:.3g} V "
                        f"at the input, so there is no tone to judge")

    first = len(grid) - tail
    decibels = 20 * np.log10(np.maximum(tone_amplitude, 1e-30) / settled_tone)
    drifting(decibels[first], decibels[-1], DRIFT_SHARE * TONE_BAND_DB, "tone amplitude")
    inside = np.abs(decibels) <= TONE_BAND_DB
    for name in ("outp", "outn"):
        level = np.mean(sampled(name)[-tail:])
        drifting(means[name][first], means[name][-1], DRIFT_SHARE * DC_BAND * abs(level), f"{name} level")
        inside &= np.abs(means[name] - level) <= DC_BAND * abs(level)
    settled = settle(ends, inside)
    if settled is None or settled > reference:
        raise WakeError(f"the output does not settle before the run's last {SETTLED_PERIODS} tone periods")

    gate = sampled("ibias")
    gate_level = np.mean(gate[-tail:])
    drifting(np.mean(gate[-tail:-tail + WINDOW_SAMPLES]), np.mean(gate[-WINDOW_SAMPLES:]),
             DRIFT_SHARE * GATE_BAND * abs(gate_level), "IBIAS level")
    gate_settled = settle(grid, np.abs(gate - gate_level) <= GATE_BAND * abs(gate_level))
    if gate_settled is None or gate_settled > reference:
        raise WakeError(f"IBIAS does not settle before the run's last {SETTLED_PERIODS} tone periods")

    return {
        "wake_us": (settled - released) * 1e6,
        "gate_us": (gate_settled - released) * 1e6,
    }


def main(argv):
    return post.main(argv, "arclad.bench.wake", "wake.txt", lambda path: figures(read(path)), WakeError)


if __name__ == "__main__":
    sys.exit(main(sys.argv))
