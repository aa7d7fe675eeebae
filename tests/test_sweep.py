# ------------------------------------------------------------------------------
# test_sweep.py   power-sweep check of the two-tone IIP3
# ------------------------------------------------------------------------------
import math

import numpy as np
import pytest

from arclad.bench import sweep
from arclad.bench.sweep import Level, SweepError

# ------------------------------------------------------------------------------
# Lines of slope 1 and 3
# ------------------------------------------------------------------------------

GAIN_DB = -2.0
IIP3    = 7.0
INPUTS  = tuple(sweep.dbm(0.025) + offset for offset in sweep.LEVELS_DB)


def levels(lower=IIP3, upper=IIP3, cubic=3.0, linear=1.0, top_db=0.0):
    """Levels on exact lines, with the products' intercepts LOWER and UPPER in dBm."""
    made = []
    for pin in INPUTS:
        fundamental = GAIN_DB + linear * (pin - INPUTS[-1]) + INPUTS[-1]
        extra = top_db if pin == INPUTS[-1] else 0.0
        product = {name: GAIN_DB + cubic * (pin - INPUTS[-1]) + 3 * INPUTS[-1] - 2 * value + extra
                   for name, value in (("lower", lower), ("upper", upper))}
        made.append(Level(pin, fundamental, fundamental, product["lower"], product["upper"]))
    return made


def test_exact_lines_give_the_intercept():
    lines = sweep.compare(levels(), IIP3)
    assert lines[-1].startswith("iip3  sweep +7.000 dBm")


@pytest.mark.parametrize("error", [0.99, -0.99])
def test_bench_just_inside_the_tolerance_passes(error):
    sweep.compare(levels(), IIP3 + error)


@pytest.mark.parametrize("error", [1.01, -1.01])
def test_bench_just_past_the_tolerance_fails(error):
    with pytest.raises(SweepError, match="beyond 1.0 dB"):
        sweep.compare(levels(), IIP3 + error)


@pytest.mark.parametrize("lower, upper", [(6.0, 7.5), (7.5, 6.0)])
def test_the_lesser_product_is_the_sweeps_figure(lower, upper):
    lines = sweep.compare(levels(lower, upper), 6.0)
    assert "sweep +6.000 dBm" in lines[-1]
    with pytest.raises(SweepError):
        sweep.compare(levels(lower, upper), 7.5)


def test_products_just_inside_the_slope_tolerance_pass():
    sweep.compare(levels(cubic=3.19), IIP3)


@pytest.mark.parametrize("cubic", [3.21, 2.79])
def test_products_just_past_the_slope_tolerance_fail(cubic):
    with pytest.raises(SweepError, match="not 3 within"):
        sweep.compare(levels(cubic=cubic), IIP3)


def test_compression_at_the_bench_level_alone_fails():
    with pytest.raises(SweepError, match="at the bench's level"):
        sweep.compare(levels(top_db=1.3), IIP3)


def test_fundamental_off_slope_one_fails():
    with pytest.raises(SweepError, match="not 1 within"):
        sweep.compare(levels(linear=1.06), IIP3)


def test_too_few_or_repeated_levels_fail():
    with pytest.raises(SweepError, match="fewer than 5"):
        sweep.compare(levels()[-4:], IIP3)
    with pytest.raises(SweepError, match="fewer than 5"):
        sweep.compare(levels()[:4] + levels()[:4], IIP3)


def test_a_bench_figure_that_is_not_finite_fails():
    with pytest.raises(SweepError, match="not finite"):
        sweep.compare(levels(), math.nan)


# ------------------------------------------------------------------------------
# Spectrum of one run
# ------------------------------------------------------------------------------

STEP = 0.25e-9


def record(path, cubic=2.66, stop=3e-6, amplitude=0.025):
    time = 1e-6 + STEP * np.arange(round((stop - 1e-6) / STEP) + 1)
    signal = amplitude * (np.sin(2 * np.pi * 7e6 * time) + np.sin(2 * np.pi * 8e6 * time))
    output = signal - cubic * signal ** 3
    np.savetxt(path, np.column_stack([time, signal, time, output]))
    return path


def test_spectrum_reads_the_cubic_products(tmp_path):
    read = sweep.spectrum(record(tmp_path / "iip3.txt"))
    product = 20 * math.log10(0.75 * 2.66 * 0.025 ** 3)
    assert read["lower"] == pytest.approx(product, abs=0.01)
    assert read["upper"] == pytest.approx(product, abs=0.01)
    assert read["low"] == pytest.approx(20 * math.log10(0.025 - 2.25 * 2.66 * 0.025 ** 3), abs=0.001)


def test_spectrum_of_a_window_that_is_not_whole_fails(tmp_path):
    with pytest.raises(SweepError, match="not a whole number"):
        sweep.spectrum(record(tmp_path / "iip3.txt", stop=2.5e-6))


def test_spectrum_with_no_products_fails(tmp_path):
    with pytest.raises(SweepError, match="above the floor"):
        sweep.spectrum(record(tmp_path / "iip3.txt", cubic=0))


def test_spectrum_of_a_missing_or_garbled_file_fails(tmp_path):
    with pytest.raises(SweepError, match="cannot read"):
        sweep.spectrum(tmp_path / "none.txt")
    garbled = tmp_path / "garbled.txt"
    garbled.write_text("1e-6 0 1e-6 0\n1.25e-6 x 1.25e-6 0\n")
    with pytest.raises(SweepError, match="not four numbers"):
        sweep.spectrum(garbled)
    short = tmp_path / "short.txt"
    short.write_text("1e-6 0 1e-6\n")
    with pytest.raises(SweepError, match="four columns"):
        sweep.spectrum(short)


# ------------------------------------------------------------------------------
# Level of the bench
# ------------------------------------------------------------------------------

def test_bench_amplitude_is_read_from_the_deck():
    assert sweep.bench_amplitude(sweep.BENCHES / "iip3.sp") == pytest.approx(0.025)


@pytest.mark.parametrize("text", ["", ".param tone_amplitude = x\n",
                                  ".param tone_amplitude = 0.02\n.param tone_amplitude = 0.03\n"],
                         ids=["missing", "garbled", "twice"])
def test_deck_without_one_amplitude_fails(tmp_path, text):
    deck = tmp_path / "iip3.sp"
    deck.write_text(text)
    with pytest.raises(SweepError, match="no single tone_amplitude"):
        sweep.bench_amplitude(deck)


# ------------------------------------------------------------------------------
# Fine copy of the bench
# ------------------------------------------------------------------------------

def test_the_fine_copy_replaces_the_bench_transient_alone(tmp_path):
    copy = sweep.fine_deck(sweep.BENCHES / "iip3.sp", tmp_path)
    bench = (sweep.BENCHES / "iip3.sp").read_text().splitlines()
    lines = copy.read_text().splitlines()
    changed = [(old, new) for old, new in zip(bench, lines) if old != new]
    assert len(lines) == len(bench)
    assert len(changed) == 1 and changed[0][1] == sweep.FINE


@pytest.mark.parametrize("text", ["* no transient\n.end\n", "tran 1n 3u 1u 2n\ntran 1n 3u 1u 2n\n.end\n"])
def test_a_deck_without_one_transient_fails(tmp_path, text):
    deck = tmp_path / "deck.sp"
    deck.write_text(text)
    with pytest.raises(sweep.SweepError, match="tran lines, not one"):
        sweep.fine_deck(deck, tmp_path / "work")
