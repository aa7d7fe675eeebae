# ------------------------------------------------------------------------------
# test_response.py   figures of the ac bench's sweep
# ------------------------------------------------------------------------------
import math
import os
import subprocess
import sys

import numpy as np
import pytest

from arclad.bench import response
from arclad.bench.response import DC_MOST, PEAKING_STOP, POINTS_LEAST

NAMES  = ["gain_db", "f3db_mhz", "peaking_db"]
GAIN   = 10 ** (-2 / 20)
CORNER = 20e6
DROP   = 10 * math.log10(2)

# ngspice's ac dec 100 1e4 200e6 writes 431 points with both ends exact.
GRID = np.geomspace(1e4, 200e6, 431)

# ------------------------------------------------------------------------------
# Sweeps
# ------------------------------------------------------------------------------


def butterworth(frequencies, corner, gain=GAIN):
    """Fifth-order Butterworth magnitude."""
    return gain / np.sqrt(1 + (frequencies / corner) ** 10)


def shape(*corners):
    """Gains on GRID, straight in dB against log frequency between (Hz, dB) corners."""
    hertz, decibels = zip(*corners)
    return 10 ** (np.interp(np.log10(GRID), np.log10(hertz), decibels) / 20)


def text(frequencies, gains):
    return "".join(f" {frequency:.10e}  {gain:.10e} \n" for frequency, gain in zip(frequencies, gains))


def changed(index, frequency=None, gain=None):
    """Text of the 20 MHz sweep with one point replaced."""
    frequencies, gains = GRID.copy(), butterworth(GRID, CORNER)
    frequencies[index] = frequencies[index] if frequency is None else frequency
    gains[index] = gains[index] if gain is None else gain
    return text(frequencies, gains)


def write(folder, content):
    path = folder / "ac.txt"
    path.write_text(content)
    return path


def figures(folder, gains):
    return response.figures(*response.read(write(folder, text(GRID, gains))))


def run(path, capsys):
    code = response.main(["response", str(path)])
    out, err = capsys.readouterr()
    return code, out, err


def printed(out):
    lines = [line.split(" = ") for line in out.splitlines()]
    assert [name for name, _ in lines] == NAMES
    assert all(math.isfinite(float(value)) for _, value in lines)


def refused(code, out, err, expected=1):
    assert code == expected
    assert out == ""
    assert err.strip() and err.count("\n") == 1 and "Traceback" not in err


# ------------------------------------------------------------------------------
# Hand checks
# ------------------------------------------------------------------------------


@pytest.mark.parametrize("corner", [10e6, 20e6])
def test_butterworth_by_hand(tmp_path, corner):
    values = figures(tmp_path, butterworth(GRID, corner))

    # Interpolation over one 0.01-decade step errs by under 0.05 % at the corner.
    assert values["gain_db"] == pytest.approx(-2, abs=1e-6)
    assert values["f3db_mhz"] == pytest.approx(corner / 1e6, rel=0.005)
    assert values["peaking_db"] < 1e-6


# ------------------------------------------------------------------------------
# Peaking
# ------------------------------------------------------------------------------


def rise(start):
    """A 2 dB rise from START, held to 40 MHz."""
    return shape((1e4, 0), (start, 0), (start * 1.07, 2), (40e6, 2), (200e6, -40))


PEAKS = [
    ("dip then rise",     shape((1e4, 0), (3e6, 0), (4.5e6, -3), (5.5e6, -3), (10e6, 0), (20e6, 0), (200e6, -40)), 3),
    ("rise then fall",    shape((1e4, 0), (3e6, 0), (6e6, 2), (9e6, 2), (200e6, -40)),                             2),
    ("rise below stop",   rise(13.5e6),                                                                            2),
    ("rise above stop",   rise(15.5e6),                                                                            0),
    ("lower rise first",  shape((1e4, 0), (2e6, 0), (3e6, 1), (4e6, 1), (5e6, 0), (7e6, 0), (8e6, 2), (9e6, 2),
                                (11e6, 0), (20e6, 0), (200e6, -40)),                                               2),
    ("higher rise first", shape((1e4, 0), (2e6, 0), (3e6, 2), (4e6, 2), (5e6, 0), (7e6, 0), (8e6, 1), (9e6, 1),
                                (11e6, 0), (20e6, 0), (200e6, -40)),                                               2),
]


@pytest.mark.parametrize("gains, expected", [case[1:] for case in PEAKS], ids=[case[0] for case in PEAKS])
def test_peaking(tmp_path, gains, expected):
    assert figures(tmp_path, gains)["peaking_db"] == pytest.approx(expected, abs=1e-9)


# ------------------------------------------------------------------------------
# First -3 dB point
# ------------------------------------------------------------------------------


def test_first_fall_is_reported(tmp_path):
    gains = shape((1e4, 0), (4e6, 0), (6e6, -6), (8e6, -6), (10e6, 0), (20e6, 0), (200e6, -40))

    # Crossing on the straight 4 to 6 MHz segment, at 4.90 MHz
    expected = 4 * 1.5 ** (DROP / 6)
    assert figures(tmp_path, gains)["f3db_mhz"] == pytest.approx(expected, rel=1e-9)


# ------------------------------------------------------------------------------
# Limits of the sweep
# ------------------------------------------------------------------------------

# Each sweep is a 5 MHz Butterworth, so that a sweep ending at 15 MHz still crosses -3 dB.
LIMITS = [
    ("first point at DC_MOST",        DC_MOST,           200e6,                431,              0, ""),
    ("first point above DC_MOST",     DC_MOST * 1.001,   200e6,                431,              1, "starts"),
    ("last point at PEAKING_STOP",    1e4,               PEAKING_STOP,         431,              0, ""),
    ("last point below PEAKING_STOP", 1e4,               PEAKING_STOP * 0.999, 431,              1, "ends"),
    ("POINTS_LEAST points",           1e4,               200e6,                POINTS_LEAST,     0, ""),
    ("one point fewer",               1e4,               200e6,                POINTS_LEAST - 1, 1, "lines"),
]


@pytest.mark.parametrize("start, stop, points, expected, word", [case[1:] for case in LIMITS],
                         ids=[case[0] for case in LIMITS])
def test_limits(tmp_path, capsys, start, stop, points, expected, word):
    frequencies = np.geomspace(start, stop, points)
    code, out, err = run(write(tmp_path, text(frequencies, butterworth(frequencies, 5e6))), capsys)

    if expected:
        refused(code, out, err)
        assert word in err
    else:
        assert code == 0, err
        printed(out)


# ------------------------------------------------------------------------------
# Bad inputs
# ------------------------------------------------------------------------------

BAD = [
    pytest.param(None,                                                        id="missing file"),
    pytest.param("",                                                          id="empty file"),
    pytest.param(changed(5).replace(f"{GRID[5]:.10e}", "frequency"),          id="not a number"),
    pytest.param(changed(0).replace(" \n", " 0.0 \n"),                        id="three columns"),
    pytest.param(changed(6, frequency=GRID[5]),                               id="repeated frequency"),
    pytest.param(changed(6, frequency=GRID[4]),                               id="falling frequency"),
    pytest.param(changed(0, frequency=0),                                     id="zero frequency"),
    pytest.param(changed(0, frequency=-1e4),                                  id="negative frequency"),
    pytest.param(changed(9, gain=0),                                          id="zero gain"),
    pytest.param(changed(9, gain=-GAIN),                                      id="negative gain"),
    pytest.param(changed(9, frequency=math.nan),                              id="nan frequency"),
    pytest.param(changed(430, frequency=math.inf),                            id="inf frequency"),
    pytest.param(changed(9, gain=math.nan),                                   id="nan gain"),
    pytest.param(changed(9, gain=math.inf),                                   id="inf gain"),
    pytest.param(text(GRID, np.full(len(GRID), GAIN)),                        id="never 3 dB down"),
    pytest.param(changed(1, gain=GAIN / 2),                                   id="3 dB down at point 2"),
]


@pytest.mark.parametrize("content", BAD)
def test_bad_input(tmp_path, capsys, content):
    path = tmp_path / "ac.txt" if content is None else write(tmp_path, content)
    refused(*run(path, capsys))


# ------------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------------


def command(folder, *arguments):
    """A run of the post script in FOLDER, with SIGNOFF_DIR removed from its environment."""
    environment = {name: value for name, value in os.environ.items() if name != "SIGNOFF_DIR"}
    return subprocess.run([sys.executable, "-m", "arclad.bench.response", *arguments],
                          cwd=folder, env=environment, capture_output=True, text=True)


def test_command_line(tmp_path):
    write(tmp_path, text(GRID, butterworth(GRID, CORNER)))
    result = command(tmp_path, "ac.txt")

    assert result.returncode == 0, result.stderr
    printed(result.stdout)


def test_command_line_without_signoff_dir(tmp_path):
    write(tmp_path, text(GRID, butterworth(GRID, CORNER)))
    result = command(tmp_path)

    refused(result.returncode, result.stdout, result.stderr, 2)


def test_empty_file_gives_one_line(tmp_path):
    write(tmp_path, "")
    result = command(tmp_path, "ac.txt")

    refused(result.returncode, result.stdout, result.stderr)


def test_signoff_dir_is_read(tmp_path, capsys, monkeypatch):
    write(tmp_path, text(GRID, butterworth(GRID, CORNER)))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    code = response.main(["response"])
    out, err = capsys.readouterr()

    assert code == 0, err
    printed(out)


def test_two_arguments_are_a_usage_fault(tmp_path, capsys):
    path = write(tmp_path, text(GRID, butterworth(GRID, CORNER)))
    code = response.main(["response", str(path), str(path)])

    refused(code, *capsys.readouterr(), 2)
