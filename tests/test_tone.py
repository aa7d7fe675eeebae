# ------------------------------------------------------------------------------
# test_tone.py   transient check of the -3 dB frequency
# ------------------------------------------------------------------------------
import math

import numpy as np
import pytest

from arclad.bench import tone
from arclad.bench.tone import Tone, ToneError

# ------------------------------------------------------------------------------
# Butterworth response of the fifth order
# ------------------------------------------------------------------------------

CORNER  = 20e6
DC_DB   = -2.0
TONES   = (1e6, CORNER, 1.5 * CORNER)


def butterworth_db(frequency):
    return DC_DB - 10 * math.log10(1 + (frequency / CORNER) ** 10)


def tones(errors=(0, 0, 0), frequencies=TONES):
    return [Tone(frequency, butterworth_db(frequency), butterworth_db(frequency) + error)
            for frequency, error in zip(frequencies, errors)]


def test_matching_response_passes():
    lines = tone.compare(tones(), CORNER)
    assert lines[-1].startswith("f3db")
    assert tone.transient_f3db(tones()) == pytest.approx(CORNER, rel=0.001)


@pytest.mark.parametrize("index", [0, 1, 2])
@pytest.mark.parametrize("sign", [1, -1])
def test_gain_error_just_inside_the_tolerance_passes(index, sign):
    errors = [0, 0, 0]
    errors[index] = sign * 0.19
    tone.compare(tones(errors), tone.transient_f3db(tones(errors)))


@pytest.mark.parametrize("index", [0, 1, 2])
@pytest.mark.parametrize("sign", [1, -1])
def test_gain_error_just_past_the_tolerance_fails(index, sign):
    errors = [0, 0, 0]
    errors[index] = sign * 0.21
    with pytest.raises(ToneError, match="transient gain at"):
        tone.compare(tones(errors), tone.transient_f3db(tones(errors)))


@pytest.mark.parametrize("share", [1.019, 1 / 1.019])
def test_corner_just_inside_the_tolerance_passes(share):
    tone.compare(tones(), tone.transient_f3db(tones()) * share)


@pytest.mark.parametrize("share", [1.021, 1 / 1.021])
def test_corner_just_past_the_tolerance_fails(share):
    with pytest.raises(ToneError, match="-3 dB point"):
        tone.compare(tones(), tone.transient_f3db(tones()) * share)


def test_tones_in_any_order_give_one_corner():
    assert tone.transient_f3db(tones()[::-1]) == tone.transient_f3db(tones())


def test_swapped_pair_of_frequencies_fails():
    measured = tones()
    swapped = [measured[0],
               Tone(measured[1].frequency, measured[1].ac_db, measured[2].tran_db),
               Tone(measured[2].frequency, measured[2].ac_db, measured[1].tran_db)]
    with pytest.raises(ToneError, match="does not fall"):
        tone.compare(swapped, CORNER)


def test_two_tones_or_a_repeated_frequency_fail():
    with pytest.raises(ToneError, match="three tones"):
        tone.compare(tones()[:2], CORNER)
    with pytest.raises(ToneError, match="three tones"):
        tone.compare(tones(frequencies=(1e6, CORNER, CORNER)), CORNER)


def test_gain_that_is_not_finite_fails():
    measured = tones()
    measured[1] = Tone(CORNER, butterworth_db(CORNER), float("nan"))
    with pytest.raises(ToneError, match="not finite"):
        tone.compare(measured, CORNER)


def test_ac_gain_outside_the_sweep_fails():
    frequencies = np.logspace(4, 8, 50)
    with pytest.raises(ToneError, match="outside"):
        tone.gain_at(frequencies, np.ones(50), 2e8)


# ------------------------------------------------------------------------------
# Tone runs
# ------------------------------------------------------------------------------

def write(path, frequency, gain, stop=3e-6, step=0.1e-9):
    time = np.arange(0, stop + step / 2, step)
    signal = 0.01 * np.sin(2 * np.pi * frequency * time)
    output = gain * 0.01 * np.sin(2 * np.pi * frequency * time - 1.0) + 1e-3
    np.savetxt(path, np.column_stack([time, signal, time, output]))
    return path


@pytest.mark.parametrize("frequency", TONES)
def test_tone_gain_of_a_known_sine(tmp_path, frequency):
    path = write(tmp_path / "tone.txt", frequency, 0.5)
    assert tone.tone_gain(path, frequency) == pytest.approx(20 * math.log10(0.5), abs=0.001)


def test_tone_run_without_a_settled_period_fails(tmp_path):
    path = write(tmp_path / "tone.txt", 1e6, 0.5, stop=1.5e-6)
    with pytest.raises(ToneError, match="no whole period"):
        tone.tone_gain(path, 1e6)


def test_tone_run_without_output_fails(tmp_path):
    path = write(tmp_path / "tone.txt", CORNER, 0)
    with pytest.raises(ToneError, match="no tone"):
        tone.tone_gain(path, CORNER)


def test_missing_and_garbled_tone_runs_fail(tmp_path):
    with pytest.raises(ToneError, match="cannot read"):
        tone.tone_gain(tmp_path / "none.txt", CORNER)
    path = write(tmp_path / "tone.txt", CORNER, 0.5)
    lines = path.read_text().splitlines()
    lines[10] = "nan nan"
    path.write_text("\n".join(lines))
    with pytest.raises(ToneError, match="not four numbers|four columns"):
        tone.tone_gain(path, CORNER)
