# ------------------------------------------------------------------------------
# test_overdrive.py   tone gain after a large input, and the overdrive bench
# ------------------------------------------------------------------------------
import math
import os
import subprocess
import sys
import tomllib
from pathlib import Path

import numpy as np
import pytest

from arclad.bench import overdrive, response, run
from arclad.bench.overdrive import TONE_LEAST

ROOT    = Path(__file__).resolve().parent.parent
BENCHES = ROOT / "benches"

# ------------------------------------------------------------------------------
# Synthetic runs
# ------------------------------------------------------------------------------

STEP       = 1e-9
TONE_START = 8e-6
STOP       = 11e-6
TONE       = 0.02
GAIN       = 10 ** (-2 / 20)


def waves(tone=TONE, gain=GAIN, rest=0.0, tone_start=TONE_START, stop=STOP):
    """Time, input and output of a run: a 1.2 V pulse at 0.5 us, then a 1 MHz tone from TONE_START."""
    time = np.arange(0, stop + STEP / 2, STEP)
    pulse = np.where((time >= 0.5e-6) & (time < 0.7e-6), 1.2, 0.0)
    sine = np.where(time >= tone_start, tone * np.sin(2 * np.pi * 1e6 * (time - tone_start)), 0.0)
    signal = pulse + sine
    return time, signal, gain * sine + rest


def write(path, time, signal, output):
    np.savetxt(path, np.column_stack([time, signal, time, output]))
    return path


def test_gain_and_rest_of_a_filtering_block():
    figures = overdrive.figures(*waves(rest=0.5e-3))
    assert figures["gain_db"] == pytest.approx(-2.0, abs=1e-4)
    assert figures["rest_mv"] == pytest.approx(0.5, abs=1e-6)


def test_gain_and_rest_of_a_block_held_in_a_second_state():
    figures = overdrive.figures(*waves(gain=0.01, rest=0.35))
    assert figures["gain_db"] == pytest.approx(-40.0, abs=1e-4)
    assert figures["rest_mv"] == pytest.approx(350.0, abs=1e-6)


def test_gain_of_a_doubled_output_is_six_decibels_higher():
    low = overdrive.figures(*waves(gain=0.5))["gain_db"]
    high = overdrive.figures(*waves(gain=1.0))["gain_db"]
    assert high - low == pytest.approx(20 * math.log10(2), abs=1e-4)


@pytest.mark.parametrize("share, reads", [(0.99, False), (1.01, True)])
def test_input_tone_least_is_one_millivolt(share, reads):
    run_waves = waves(tone=share * TONE_LEAST)
    if reads:
        assert overdrive.figures(*run_waves)["gain_db"] == pytest.approx(-2.0, abs=1e-3)
    else:
        with pytest.raises(overdrive.OverdriveError, match="less than"):
            overdrive.figures(*run_waves)


def test_tone_that_starts_half_a_period_early_fails():
    with pytest.raises(overdrive.OverdriveError, match="before the tone"):
        overdrive.figures(*waves(tone_start=TONE_START - 0.5e-6))


def test_run_shorter_than_four_periods_fails():
    with pytest.raises(overdrive.OverdriveError, match="shorter"):
        overdrive.figures(*waves(tone_start=0.9e-6, stop=3.8e-6))


def test_output_without_tone_fails():
    time, signal, _ = waves()
    with pytest.raises(overdrive.OverdriveError, match="no tone"):
        overdrive.figures(time, signal, np.zeros_like(time))


def test_file_reads_as_the_arrays(tmp_path):
    path = write(tmp_path / "overdrive.txt", *waves(rest=0.1))
    assert overdrive.evaluate(path) == pytest.approx(overdrive.figures(*waves(rest=0.1)))


def test_missing_empty_and_garbled_files_fail(tmp_path):
    with pytest.raises(overdrive.OverdriveError, match="cannot read"):
        overdrive.evaluate(tmp_path / "none.txt")
    (tmp_path / "empty.txt").write_text("")
    with pytest.raises(overdrive.OverdriveError, match="no data"):
        overdrive.evaluate(tmp_path / "empty.txt")
    (tmp_path / "garbled.txt").write_text("0 0 0 0\n1e-9 0.1 1e-9 nan-ish\n")
    with pytest.raises(overdrive.OverdriveError, match="not four numbers"):
        overdrive.evaluate(tmp_path / "garbled.txt")


def test_file_with_a_column_missing_or_times_that_differ_fails(tmp_path):
    time, signal, output = waves()
    np.savetxt(tmp_path / "three.txt", np.column_stack([time, signal, output]))
    with pytest.raises(overdrive.OverdriveError, match="3 columns"):
        overdrive.evaluate(tmp_path / "three.txt")
    np.savetxt(tmp_path / "apart.txt", np.column_stack([time, signal, time + STEP, output]))
    with pytest.raises(overdrive.OverdriveError, match="differ"):
        overdrive.evaluate(tmp_path / "apart.txt")
    np.savetxt(tmp_path / "back.txt", np.column_stack([time[::-1], signal, time[::-1], output]))
    with pytest.raises(overdrive.OverdriveError, match="not rising"):
        overdrive.evaluate(tmp_path / "back.txt")


def test_post_script_prints_figures_and_exits_1_on_a_missing_file(tmp_path):
    write(tmp_path / "overdrive.txt", *waves())
    command = [sys.executable, "-m", "arclad.bench.overdrive"]
    good = subprocess.run(command, capture_output=True, text=True, env={**os.environ, "SIGNOFF_DIR": str(tmp_path)})
    assert good.returncode == 0, good.stderr
    assert good.stdout.splitlines()[0].startswith("gain_db = -2")
    missing = subprocess.run(command + [str(tmp_path / "none.txt")], capture_output=True, text=True)
    assert missing.returncode == 1 and "cannot read" in missing.stderr


# ------------------------------------------------------------------------------
# Bench on the schematic
# ------------------------------------------------------------------------------

def dc_gain_row():
    """Least and most of the specification's DC gain row."""
    rows = tomllib.loads((ROOT / "signoff" / "lpf5.limits.toml").read_text())["spec"]
    found = [row for row in rows if row["name"] == "dc_gain"]
    assert len(found) == 1
    return found[0]["min"], found[0]["max"]


def test_tone_gain_without_a_pulse_equals_the_ac_gain_at_one_megahertz(lpf5_netlist, tmp_path):
    calm = run.Corner(params={"pulse_amplitude": 0})
    tone = run.simulate(BENCHES / "overdrive.sp", lpf5_netlist[1], calm, tmp_path / "overdrive")
    run.simulate(BENCHES / "ac.sp", lpf5_netlist[1], run.Corner(), tmp_path / "ac")
    frequencies, gains = response.read(tmp_path / "ac" / "ac.txt")
    at_tone = float(np.interp(6, np.log10(frequencies), 20 * np.log10(gains)))
    assert tone["gain_db"] == pytest.approx(at_tone, abs=0.05)
    assert abs(tone["rest_mv"]) < 0.1


# The corners of the row on the schematic: mos_ss, 2.97 V, 0 C and mos_ff, 3.63 V, 80 C.
ROW_CORNERS = {"ss_cold_low": run.Corner("ss", 2.97, 0), "ff_hot_high": run.Corner("ff", 3.63, 80)}


# The block holds a second state after the pulse at ss_cold_low, listed in
# signoff/pending as arclad:miss:overdrive_ss_cold_low.
@pytest.mark.parametrize("name", [
    pytest.param("ss_cold_low", marks=pytest.mark.xfail(
        reason="listed miss arclad:miss:overdrive_ss_cold_low, a second state after the pulse", strict=False)),
    "ff_hot_high"])
def test_block_filters_again_after_the_pulse(lpf5_netlist, name, tmp_path):
    least, most = dc_gain_row()
    figures = run.simulate(BENCHES / "overdrive.sp", lpf5_netlist[1], ROW_CORNERS[name], tmp_path)
    assert least <= figures["gain_db"] <= most, figures
