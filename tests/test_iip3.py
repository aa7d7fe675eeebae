# ------------------------------------------------------------------------------
# test_iip3.py   two-tone IIP3 reading of the iip3 bench
# ------------------------------------------------------------------------------
import math

import numpy as np
import pytest

from arclad.bench import iip3

# ------------------------------------------------------------------------------
# Synthetic two-tone records
# ------------------------------------------------------------------------------

STEP      = 0.25e-9
START     = 1e-6
STOP      = 3e-6
POINTS    = 8001
TONE      = 0.025
CLOSED    = 7.0
CUBIC     = 4 / (3 * 2 * iip3.LOAD_OHM * 1e-3 * 10 ** (CLOSED / 10))
PRODUCT   = 0.75 * CUBIC * TONE ** 3
TOLERANCE = 0.1


def record(low=TONE, high=TONE, cubic=CUBIC, extra=None, points=POINTS, step=STEP):
    """Time, input and output of two tones through y = x - CUBIC x^3, plus EXTRA sines at the output."""
    time = START + step * np.arange(points)
    signal = low * np.sin(2 * np.pi * iip3.LOW * time) + high * np.sin(2 * np.pi * iip3.HIGH * time)
    output = signal - cubic * signal ** 3
    for frequency, amplitude in (extra or {}).items():
        output = output + amplitude * np.sin(2 * np.pi * frequency * time)
    return time, signal, output


def write(path, time, signal, output):
    np.savetxt(path, np.column_stack([time, signal, time, output]))
    return path


def measure(tmp_path, *columns):
    return iip3.figures(*iip3.read(write(tmp_path / "iip3.txt", *columns)))


# ------------------------------------------------------------------------------
# Closed form of the cubic
# ------------------------------------------------------------------------------

def test_equal_tones_read_the_closed_form(tmp_path):
    figures = measure(tmp_path, *record())
    assert figures["iip3_dbm"] == pytest.approx(CLOSED, abs=TOLERANCE)
    assert figures["pin_dbm"] == pytest.approx(10 * math.log10(TONE ** 2 / 100 / 1e-3), abs=1e-6)


@pytest.mark.parametrize("low, high", [(0.030, 0.020), (0.020, 0.030)])
def test_unequal_tones_read_the_closed_form_on_both_sides(tmp_path, low, high):
    figures = measure(tmp_path, *record(low=low, high=high))
    assert figures["iip3_low_dbm"] == pytest.approx(CLOSED, abs=TOLERANCE)
    assert figures["iip3_high_dbm"] == pytest.approx(CLOSED, abs=TOLERANCE)


# The cubic's products are -PRODUCT sin(2 pi f t), so an extra one in phase doubles one side's IM3.
@pytest.mark.parametrize("frequency, worse, better", [
    (iip3.LOWER_PRODUCT, "iip3_low_dbm", "iip3_high_dbm"),
    (iip3.UPPER_PRODUCT, "iip3_high_dbm", "iip3_low_dbm"),
])
def test_the_worse_side_is_reported(tmp_path, frequency, worse, better):
    figures = measure(tmp_path, *record(extra={frequency: -PRODUCT}))
    assert figures[worse] == pytest.approx(CLOSED - 10 * math.log10(2), abs=TOLERANCE)
    assert figures[better] == pytest.approx(CLOSED, abs=TOLERANCE)
    assert figures["iip3_dbm"] == figures[worse]


def test_record_of_no_whole_number_of_periods_is_read_on_its_last_periods(tmp_path):
    figures = measure(tmp_path, *record(points=round(2.37e-6 / STEP) + 1))
    assert figures["iip3_dbm"] == pytest.approx(CLOSED, abs=TOLERANCE)


# ------------------------------------------------------------------------------
# Limits
# ------------------------------------------------------------------------------

# The floor is a sine at 12.5 MHz, a bin between the products of a 2 us window.
@pytest.mark.parametrize("margin_db, passes", [(30.05, True), (29.95, False)])
def test_im3_must_stand_30_db_above_the_floor(tmp_path, margin_db, passes):
    columns = record(extra={12.5e6: PRODUCT * 10 ** (-margin_db / 20)})
    if passes:
        assert measure(tmp_path, *columns)["iip3_dbm"] == pytest.approx(CLOSED, abs=TOLERANCE)
    else:
        with pytest.raises(iip3.Iip3Error, match="no IM3 above the floor"):
            measure(tmp_path, *columns)


@pytest.mark.parametrize("points, passes", [(POINTS - 1, False), (POINTS, True)])
def test_record_needs_two_periods(tmp_path, points, passes):
    if passes:
        assert measure(tmp_path, *record(points=points))["iip3_dbm"] == pytest.approx(CLOSED, abs=TOLERANCE)
    else:
        with pytest.raises(iip3.Iip3Error, match="shorter than 2 periods"):
            measure(tmp_path, *record(points=points))


# Moving one sample by half the spread widens one step and narrows the next by it.
@pytest.mark.parametrize("spread, passes", [(0.9e-6, True), (1.1e-6, False)])
def test_time_step_spread_is_held_under_a_millionth(tmp_path, spread, passes):
    time, signal, output = record()
    time[POINTS // 2] += spread / 2 * STEP
    if passes:
        assert measure(tmp_path, time, signal, output)["iip3_dbm"] == pytest.approx(CLOSED, abs=TOLERANCE)
    else:
        with pytest.raises(iip3.Iip3Error, match="not uniform"):
            measure(tmp_path, time, signal, output)


@pytest.mark.parametrize("step, passes", [(12.5e-9, True), (15.625e-9, False)])
def test_step_must_read_up_to_32_mhz(tmp_path, step, passes):
    columns = record(points=round(2e-6 / step) + 1, step=step)
    if passes:
        assert measure(tmp_path, *columns)["iip3_dbm"] == pytest.approx(CLOSED, abs=TOLERANCE)
    else:
        with pytest.raises(iip3.Iip3Error, match="too coarse"):
            measure(tmp_path, *columns)


# ------------------------------------------------------------------------------
# Inputs that give no figure
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("columns, reason", [
    (record(cubic=0), "no IM3 above the floor"),
    (record(high=0), "input tone at 8 MHz"),
    (record(points=6668, step=0.3e-9), "not a whole number"),
], ids=["no_im3", "one_tone", "step_not_dividing_the_period"])
def test_record_without_a_figure_fails(tmp_path, columns, reason):
    with pytest.raises(iip3.Iip3Error, match=reason):
        measure(tmp_path, *columns)


def garbled(path):
    lines = write(path, *record()).read_text().splitlines()
    lines[100] = "time-step too small"
    path.write_text("\n".join(lines))


def three_columns(path):
    time, signal, output = record()
    np.savetxt(path, np.column_stack([time, signal, output]))


def differing_times(path):
    time, signal, output = record()
    np.savetxt(path, np.column_stack([time, signal, time + STEP / 2, output]))


@pytest.mark.parametrize("fault, reason", [
    (lambda path: None, "cannot read"),
    (garbled, "not four numbers"),
    (three_columns, "3 columns"),
    (differing_times, "differ"),
    (lambda path: path.write_text(""), "no data"),
], ids=["missing", "garbled", "three_columns", "differing_times", "empty"])
def test_faulty_file_fails(tmp_path, fault, reason):
    path = tmp_path / "iip3.txt"
    fault(path)
    with pytest.raises(iip3.Iip3Error, match=reason):
        iip3.read(path)


def test_post_script_prints_figures_and_exits_1_on_a_bad_file_and_2_on_a_bad_command(tmp_path, capsys):
    path = write(tmp_path / "iip3.txt", *record())
    assert iip3.main(["iip3", str(path)]) == 0
    lines = capsys.readouterr().out.splitlines()
    assert lines[0].startswith("iip3_dbm = ")
    assert [line.split(" = ")[0] for line in lines] == ["iip3_dbm", "iip3_low_dbm", "iip3_high_dbm", "pin_dbm"]
    assert iip3.main(["iip3", str(tmp_path / "none.txt")]) == 1
    assert iip3.main(["iip3", str(path), str(path)]) == 2
