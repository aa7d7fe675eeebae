# ------------------------------------------------------------------------------
# test_wake.py   wake time reading and the wake bench
# ------------------------------------------------------------------------------
from pathlib import Path

import numpy as np
import pytest

from arclad.bench import run, wake

BENCHES = Path(__file__).resolve().parent.parent / "benches"

# ------------------------------------------------------------------------------
# Synthetic waveforms
# ------------------------------------------------------------------------------

STEP      = 0.5e-9
STOP      = 3.2e-6
EDGE      = 0.2e-6
TONE      = 10e6
PERIOD    = 1 / TONE
VDD       = 3.3
LEVEL     = 1.6
AMPLITUDE = 0.08
GATE      = 2.38
AWAKE     = EDGE + 0.5e-6
LATE      = EDGE + 1.5e-6


def waveform(level=None, amplitude=None, gate=None, stop=STOP):
    """Columns of a wake run: outputs at 0.1 V in sleep, settled from AWAKE on unless the callables say else."""
    time = np.arange(0, stop + STEP / 2, STEP)
    sleep = np.interp(time, [0, EDGE, EDGE + 1e-9, stop], [VDD, VDD, 0, 0])
    tone = np.sin(2 * np.pi * TONE * time)
    awake = time >= AWAKE
    dc = np.where(awake, LEVEL, 0.1) if level is None else level(time)
    swing = np.where(awake, AMPLITUDE, 0) if amplitude is None else amplitude(time)
    outp = dc + swing / 2 * tone
    outn = dc - swing / 2 * tone
    if gate is None:
        gate = np.where(time < EDGE, VDD, GATE + (VDD - GATE) * np.exp(-(time - EDGE) / 40e-9))
    else:
        gate = gate(time)
    columns = [sleep, 0.1 * tone, outp, outn, gate, np.full_like(time, VDD)]
    return {"time": time, **dict(zip(wake.COLUMNS, columns))}


def write(path, waves):
    data = np.column_stack([value for name in wake.COLUMNS for value in (waves["time"], waves[name])])
    np.savetxt(path, data)
    return path


def stepped(before, after, until):
    """A level of BEFORE from AWAKE until UNTIL, AFTER from then on, 0.1 V in sleep."""
    return lambda time: np.where(time < AWAKE, 0.1, np.where(time < until, before, after))


def settles(figures, start):
    """wake_us lies from START to one period later."""
    value = figures["wake_us"] * 1e-6 + EDGE
    return start <= value <= start + PERIOD + STEP


# ------------------------------------------------------------------------------
# Bands
# ------------------------------------------------------------------------------

def test_clean_wake_reads_within_a_period_of_the_step():
    assert settles(wake.figures(waveform()), AWAKE)


def test_dc_error_just_inside_the_band_counts_as_settled():
    figures = wake.figures(waveform(level=stepped(LEVEL * 1.0099, LEVEL, LATE)))
    assert settles(figures, AWAKE)


def test_dc_error_just_outside_the_band_alone_delays_the_wake():
    figures = wake.figures(waveform(level=stepped(LEVEL * 1.0101, LEVEL, LATE)))
    assert settles(figures, LATE)


def test_dc_error_below_the_level_delays_the_wake():
    figures = wake.figures(waveform(level=stepped(LEVEL * 0.9899, LEVEL, LATE)))
    assert settles(figures, LATE)


def test_amplitude_error_just_inside_the_band_counts_as_settled():
    low = AMPLITUDE * 10 ** (-0.49 / 20)
    figures = wake.figures(waveform(amplitude=stepped(low, AMPLITUDE, LATE)))
    assert settles(figures, AWAKE)


def test_amplitude_error_just_outside_the_band_alone_delays_the_wake():
    low = AMPLITUDE * 10 ** (-0.51 / 20)
    figures = wake.figures(waveform(amplitude=stepped(low, AMPLITUDE, LATE)))
    assert settles(figures, LATE)


def test_amplitude_high_just_outside_the_band_delays_the_wake():
    high = AMPLITUDE * 10 ** (0.51 / 20)
    figures = wake.figures(waveform(amplitude=stepped(high, AMPLITUDE, LATE)))
    assert settles(figures, LATE)


def test_a_response_that_leaves_the_band_again_counts_from_its_later_entry():
    leave, back = EDGE + 1.0e-6, EDGE + 1.3e-6

    def level(time):
        return np.where(time < AWAKE, 0.1, np.where((time >= leave) & (time < back), LEVEL * 1.05, LEVEL))

    assert settles(wake.figures(waveform(level=level)), back)


def test_differential_level_settling_at_zero_still_gives_a_wake_time():
    waves = waveform()
    tail = waves["time"] > STOP - 4 * PERIOD
    assert abs(np.mean(waves["outp"][tail] - waves["outn"][tail])) < 1e-9
    assert settles(wake.figures(waves), AWAKE)


def test_opposite_errors_on_the_two_outputs_delay_the_wake():
    waves = waveform()
    off = np.where((waves["time"] >= AWAKE) & (waves["time"] < LATE), LEVEL * 0.0101, 0)
    waves["outp"] = waves["outp"] + off
    waves["outn"] = waves["outn"] - off
    assert settles(wake.figures(waves), LATE)


def test_an_error_on_one_output_alone_delays_the_wake():
    waves = waveform()
    off = (waves["time"] >= AWAKE) & (waves["time"] < LATE)
    waves["outn"] = waves["outn"] + np.where(off, LEVEL * 0.0101, 0)
    assert settles(wake.figures(waves), LATE)


def test_gate_settling_time_follows_its_exponential():
    expected = 40e-9 * np.log((VDD - GATE) / (0.01 * GATE))
    assert wake.figures(waveform())["gate_us"] == pytest.approx(expected * 1e6, abs=0.003)


@pytest.mark.parametrize("error, settled", [(1.0099, False), (1.0101, True)])
def test_gate_band_is_one_percent(error, settled):
    def gate(time):
        return np.where(time < EDGE, VDD, np.where(time < LATE, GATE * error, GATE))

    value = wake.figures(waveform(gate=gate))["gate_us"] * 1e-6 + EDGE
    assert value == pytest.approx(LATE if settled else EDGE, abs=2 * STEP + PERIOD / wake.WINDOW_SAMPLES)


# ------------------------------------------------------------------------------
# Inputs that give no figure
# ------------------------------------------------------------------------------

def test_response_that_never_settles_fails():
    def level(time):
        return np.where(time < AWAKE, 0.1, LEVEL * (1 + 0.02 * (time - AWAKE) / STOP))

    with pytest.raises(wake.WakeError, match="does not settle"):
        wake.figures(waveform(level=level))


def test_run_cut_short_after_the_edge_fails():
    with pytest.raises(wake.WakeError, match="shorter than"):
        wake.figures(waveform(stop=EDGE + 5.5 * PERIOD))


def test_output_without_tone_fails():
    with pytest.raises(wake.WakeError, match="no tone"):
        wake.figures(waveform(amplitude=lambda time: np.zeros_like(time)))


def test_sleep_that_never_falls_fails():
    waves = waveform()
    waves["sleep"] = np.full_like(waves["time"], VDD)
    with pytest.raises(wake.WakeError, match="never falls"):
        wake.figures(waves)


def test_ibias_below_the_rail_fails():
    waves = waveform()
    waves["ibias"] = np.where(waves["time"] < EDGE, -0.57, waves["ibias"])
    with pytest.raises(wake.WakeError, match="leaves the rails"):
        wake.figures(waves)


@pytest.mark.parametrize("offset, leaves", [(-0.09, False), (-0.11, True), (VDD + 0.09, False), (VDD + 0.11, True)])
def test_ibias_rail_margin_is_a_tenth_of_a_volt(offset, leaves):
    waves = waveform()
    waves["ibias"] = np.where(waves["time"] < EDGE / 2, offset, waves["ibias"])
    if leaves:
        with pytest.raises(wake.WakeError, match="leaves the rails"):
            wake.figures(waves)
    else:
        assert wake.figures(waves)["wake_us"] < 1


def test_truncated_file_fails(tmp_path):
    path = write(tmp_path / "wake.txt", waveform())
    text = path.read_text()
    path.write_text(text[:len(text) // 2].rsplit(" ", 3)[0])
    with pytest.raises(wake.WakeError):
        wake.figures(wake.read(path))


def test_garbled_file_fails(tmp_path):
    path = write(tmp_path / "wake.txt", waveform())
    lines = path.read_text().splitlines()
    lines[100] = "time-step too small"
    path.write_text("\n".join(lines))
    with pytest.raises(wake.WakeError, match="not 12 numbers"):
        wake.read(path)


def test_missing_and_empty_files_fail(tmp_path):
    with pytest.raises(wake.WakeError, match="cannot read"):
        wake.read(tmp_path / "wake.txt")
    (tmp_path / "empty.txt").write_text("")
    with pytest.raises(wake.WakeError, match="no data"):
        wake.read(tmp_path / "empty.txt")


def test_file_with_a_column_missing_fails(tmp_path):
    waves = waveform()
    path = tmp_path / "wake.txt"
    np.savetxt(path, np.column_stack([waves["time"], waves["sleep"]] * 5))
    with pytest.raises(wake.WakeError, match="10 columns"):
        wake.read(path)


def test_post_script_prints_figures_and_exits_1_on_a_missing_file(tmp_path, capsys):
    path = write(tmp_path / "wake.txt", waveform())
    assert wake.main(["wake", str(path)]) == 0
    names = [line.split(" = ")[0] for line in capsys.readouterr().out.splitlines()]
    assert names == ["wake_us", "gate_us"]
    assert wake.main(["wake", str(tmp_path / "none.txt")]) == 1


@pytest.mark.parametrize("share, drifts", [(0.95, False), (1.05, True)])
def test_drift_over_the_settled_periods_is_a_tenth_of_the_band(share, drifts):
    rate = share * wake.DRIFT_SHARE * wake.DC_BAND / ((wake.SETTLED_PERIODS - 1) * PERIOD)

    def level(time):
        return np.where(time < AWAKE, 0.1, LEVEL * (1 + rate * (time - AWAKE)))

    if drifts:
        with pytest.raises(wake.WakeError, match="outp level does not settle"):
            wake.figures(waveform(level=level))
    else:
        assert wake.figures(waveform(level=level))["wake_us"] < 2


# ------------------------------------------------------------------------------
# Wake bench on the filter schematic
# ------------------------------------------------------------------------------

SLOW_LOW        = run.Corner("ss", 2.97, 0)
SLOW_LOW_22U    = run.Corner("ss", 2.97, 0, params={"ibias": 22e-6})
GATE_MOST_PF    = 5.0


@pytest.fixture(scope="session")
def typical_wake(lpf5_netlist, tmp_path_factory):
    folder = tmp_path_factory.mktemp("wake")
    figures = run.simulate(BENCHES / "wake.sp", lpf5_netlist[1], run.Corner(), folder)
    figures.update(wake.figures(wake.read(folder / "wake.txt")))
    return figures, folder / "wake.txt"


def test_wake_time_against_a_cycle_by_cycle_reading(typical_wake):
    figures, path = typical_wake
    data = np.loadtxt(path)
    time, sleep, signal, outp, outn, vdd = (data[:, index] for index in (0, 1, 3, 5, 7, 11))

    # Cycles between the input's rising zero crossings, the first from the edge
    start = np.argmax(sleep < vdd / 2)
    edge = time[start]
    rising = np.flatnonzero((signal[:-1] < 0) & (signal[1:] >= 0) & (time[:-1] > edge)) + 1
    bounds = np.concatenate([[start], rising])
    cycles = list(zip(bounds[:-1], bounds[1:]))
    swing = np.array([np.ptp(outp[a:b] - outn[a:b]) / 2 for a, b in cycles])
    levels = np.array([[outp[a:b].mean(), outn[a:b].mean()] for a, b in cycles])
    ends = time[bounds[1:]]

    # Last cycle outside the bands of the settled last four
    settled_swing, settled_levels = swing[-4:].mean(), levels[-4:].mean(axis=0)
    outside = (np.abs(20 * np.log10(swing / settled_swing)) > 0.5) | \
              np.any(np.abs(levels - settled_levels) > 0.01 * settled_levels, axis=1)
    second = ends[np.flatnonzero(outside)[-1] + 1] - edge
    assert abs(second * 1e6 - figures["wake_us"]) <= 1 / TONE * 1e6


def test_gate_settling_against_the_raw_samples_and_its_charge(typical_wake):
    figures, path = typical_wake
    data = np.loadtxt(path)
    time, sleep, gate, vdd = data[:, 0], data[:, 1], data[:, 9], data[:, 11]
    edge = time[np.argmax(sleep < vdd / 2)]

    # Last raw sample outside 1 % of the level over the last 0.8 us
    level = gate[time > time[-1] - 0.8e-6].mean()
    outside = np.flatnonzero(np.abs(gate - level) > 0.01 * level)
    assert abs((time[outside[-1] + 1] - edge) * 1e6 - figures["gate_us"]) <= 0.005

    # IBIAS moving the gate capacitance from VDD to its level
    charge_us = figures["cgate_pf"] * 1e-12 * (vdd[-1] - level) / 20e-6 * 1e6
    assert figures["gate_us"] == pytest.approx(charge_us, rel=0.3)


def test_sleep_switch_holds_the_ibias_pin_at_vdd(typical_wake):
    figures, _ = typical_wake
    assert figures["ibias_sleep_v"] == pytest.approx(3.3, abs=0.01)


# MH sits nearest triode, where its gate capacitance is largest, at mos_ss,
# 0 C and 2.97 V (the runs of the filter schematic's datasheet, Sections 2 and 9).
@pytest.mark.parametrize("corner", [SLOW_LOW, SLOW_LOW_22U], ids=["ss_cold_low", "ss_cold_low_22u"])
def test_header_gate_capacitance_where_mh_is_nearest_triode(lpf5_netlist, corner, tmp_path):
    figures = run.simulate(BENCHES / "wake.sp", lpf5_netlist[1], corner, tmp_path)
    assert figures["cgate_pf"] <= GATE_MOST_PF

    # The sleep op must reach its own solution, about 1 pA, and not the
    # transient fallback, which prints microamperes that no device carries.
    assert "Transient op started" not in (tmp_path / "deck.out").read_text()
    assert figures["isleep_ua"] < 1e-3


def test_sleep_current_at_fast_hot_high_is_the_drain_current_of_mh_and_the_sense(lpf5_netlist, tmp_path):
    corner = run.Corner("ff", 3.63, 80)
    sleeping = run.simulate(BENCHES / "wake.sp", lpf5_netlist[1], corner, tmp_path / "wake")
    devices = run.simulate(BENCHES / "leakage.sp", lpf5_netlist[1], corner, tmp_path / "leakage")
    assert devices["isleep_ua"] == pytest.approx(sleeping["isleep_ua"], rel=0.01)
    assert devices["mh_ua"] + devices["sense_ua"] == pytest.approx(devices["isleep_ua"], rel=0.01)
    assert devices["sense_ua"] < 0.1 * devices["mh_ua"]
    assert devices["mh_channel_ua"] + devices["mh_gidl_ua"] == pytest.approx(devices["mh_ua"], rel=0.03)
