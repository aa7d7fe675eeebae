# ------------------------------------------------------------------------------
# test_overdrive.py   tone gain after a large input, and the overdrive bench
# ------------------------------------------------------------------------------
import math
import os
import re
import subprocess
import sys
import tomllib
from pathlib import Path

import numpy as np
import pytest

from arclad import InputError
from arclad.bench import overdrive, response, run
from arclad.bench.overdrive import TONE_LEAST
from arclad.study import overdrive as study
from arclad.study import sense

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


def waves(tone=TONE, gain=GAIN, offset=0.0, tone_start=TONE_START, stop=STOP):
    """Time, input and output of a run: a 1.2 V pulse at 0.5 us, then a 1 MHz tone from TONE_START."""
    time = np.arange(0, stop + STEP / 2, STEP)
    pulse = np.where((time >= 0.5e-6) & (time < 0.7e-6), 1.2, 0.0)
    sine = np.where(time >= tone_start, tone * np.sin(2 * np.pi * 1e6 * (time - tone_start)), 0.0)
    signal = pulse + sine
    return time, signal, gain * sine + offset


def write(path, time, signal, output):
    np.savetxt(path, np.column_stack([time, signal, time, output]))
    return path


def test_gain_and_offset_of_a_filtering_block():
    figures = overdrive.figures(*waves(offset=0.5e-3))
    assert figures["gain_db"] == pytest.approx(-2.0, abs=1e-4)
    assert figures["offset_mv"] == pytest.approx(0.5, abs=1e-4)


def test_gain_and_offset_of_a_block_held_in_a_second_state():
    figures = overdrive.figures(*waves(gain=0.01, offset=0.35))
    assert figures["gain_db"] == pytest.approx(-40.0, abs=1e-4)
    assert figures["offset_mv"] == pytest.approx(350.0, abs=1e-4)


def test_offset_that_settles_during_the_tone_reads_as_its_mean():
    time, signal, output = waves()
    tail = np.where(time >= TONE_START, 0.3 * (time - TONE_START) / (STOP - TONE_START), 0.0)
    assert overdrive.figures(time, signal, output + tail)["offset_mv"] == pytest.approx(150.0, abs=1e-3)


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
    path = write(tmp_path / "overdrive.txt", *waves(offset=0.1))
    assert overdrive.evaluate(path) == pytest.approx(overdrive.figures(*waves(offset=0.1)))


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
    with pytest.raises(overdrive.OverdriveError, match="four columns"):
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
    assert abs(tone["offset_mv"]) < 0.1


# The corners of the row on the schematic: mos_ss, 2.97 V, 0 C and mos_ff, 3.63 V, 80 C.
ROW_CORNERS = {"ss_cold_low": run.Corner("ss", 2.97, 0), "ff_hot_high": run.Corner("ff", 3.63, 80)}


@pytest.mark.parametrize("name", sorted(ROW_CORNERS))
def test_block_filters_again_after_the_pulse(lpf5_netlist, name, tmp_path):
    least, most = dc_gain_row()
    figures = run.simulate(BENCHES / "overdrive.sp", lpf5_netlist[1], ROW_CORNERS[name], tmp_path)
    assert least <= figures["gain_db"] <= most, figures


# ------------------------------------------------------------------------------
# Study of every corner
# ------------------------------------------------------------------------------

def rows(*entries):
    """Runs of (corner, case, gain) or (corner, case, gain, offset), the offset 0 mV unless given."""
    return [{"corner": entry[0], "case": entry[1], "gain_db": entry[2],
             "offset_mv": entry[3] if len(entry) > 3 else 0.0} for entry in entries]


def bench_default(name):
    """The value that benches/overdrive.sp gives parameter NAME."""
    found = re.search(rf"^\.param {name} += (\S+)$", (BENCHES / "overdrive.sp").read_text(), re.M)
    assert found, name
    return float(found.group(1))


def test_calm_run_drives_no_pulse_where_the_bench_would():
    assert bench_default("pulse_amplitude") > 0 and bench_default("burst_amplitude") == 0
    assert study.RUNS[study.CALM]["pulse_amplitude"] == 0
    assert "burst_amplitude" not in study.RUNS[study.CALM]
    for case, settings in study.CASES.items():
        assert settings.get("pulse_amplitude", bench_default("pulse_amplitude")) > 0 \
            or settings.get("burst_amplitude", 0) > 0, case


def test_study_corners_follow_both_includes():
    found = sense.corners(study.CORNERS)
    assert {"tt", "hot_18u_cm_up", "ss_hot_wcs", "ss_cold_low_22u_cm_up"} <= set(found)
    assert found["ss_hot_wcs"].cap == "wcs" and found["hot_18u_cm_up"].params["cm_offset"] == 0.05


def test_gain_row_is_the_specification_s():
    assert study.gain_row() == dc_gain_row()


def test_gain_row_of_a_missing_file_or_one_without_the_row_fails(tmp_path):
    with pytest.raises(InputError, match="cannot read"):
        study.gain_row(tmp_path / "none.toml")
    (tmp_path / "limits.toml").write_text('[[spec]]\nname = "f3db"\nmin = 17\nmax = 23\n')
    with pytest.raises(InputError, match="no single DC gain row"):
        study.gain_row(tmp_path / "limits.toml")


@pytest.mark.parametrize("departure, misses", [(0.099, False), (0.101, True), (-0.101, True)])
def test_case_recovers_within_a_tenth_of_a_decibel(departure, misses):
    judged, found = study.judge(rows(("tt", "calm", -2.0), ("tt", "pulse_1.2", -2.0 + departure)), -4, 0)
    assert bool(found) == misses
    assert judged[1]["departure_db"] == pytest.approx(departure)


@pytest.mark.parametrize("gain, misses", [(-3.999, False), (-4.001, True), (0.001, True)])
def test_calm_run_is_held_to_the_gain_row(gain, misses):
    _, found = study.judge(rows(("ss", "calm", gain)), -4, 0)
    assert bool(found) == misses


def test_second_state_fails_and_is_the_worst_in_either_order():
    first = rows(("tt", "calm", -2.0), ("tt", "pulse_0.8", -2.05), ("ss", "calm", -3.0), ("ss", "pulse_1.2", -38.0))
    for table in (first, first[::-1]):
        judged, found = study.judge(table, -4, 0)
        assert len(found) == 1 and "ss pulse_1.2" in found[0]
        farthest = study.worst(judged)
        assert (farthest["corner"], farthest["case"]) == ("ss", "pulse_1.2")


def test_worst_takes_the_larger_departure_of_either_sign():
    table = rows(("tt", "calm", -2.0), ("tt", "pulse_0.8", -2.03), ("tt", "wake_0.5", -1.95))
    for ordered in (table, table[::-1]):
        assert study.worst(study.judge(ordered, -4, 0)[0])["case"] == "wake_0.5"


@pytest.mark.parametrize("shift, misses", [(0.99, False), (1.01, True), (-1.01, True)])
def test_case_recovers_within_a_millivolt_of_offset(shift, misses):
    judged, found = study.judge(rows(("tt", "calm", -2.0, 0.2), ("tt", "wake_0.5", -2.0, 0.2 + shift)), -4, 0)
    assert bool(found) == misses
    assert judged[1]["offset_departure_mv"] == pytest.approx(shift)


def test_worst_offset_in_either_order():
    table = rows(("ss", "calm", -3.0, 0.0), ("ss", "pulse_0.4", -3.0, 0.3), ("ss", "burst_5m_0.6", -3.0, -0.5))
    for ordered in (table, table[::-1]):
        assert study.worst(study.judge(ordered, -4, 0)[0], "offset_departure_mv")["case"] == "burst_5m_0.6"


def test_run_without_gain_or_corner_without_calm_run_fails():
    _, found = study.judge(rows(("tt", "calm", -2.0), ("tt", "pulse_0.4", math.nan), ("tt", "pulse_0.8", -2.0, math.nan),
                                ("ff", "pulse_0.4", -2.0)), -4, 0)
    assert sum("no gain or offset" in message for message in found) == 2
    assert any("no calm run" in message for message in found)
