# ------------------------------------------------------------------------------
# test_size_check.py   sizing report against an ngspice run of the core
# ------------------------------------------------------------------------------
import copy

import numpy as np
import pytest

from arclad import InputError, spice
from arclad.size import check
from arclad.spice import SpiceError

# ------------------------------------------------------------------------------
# Cross-check runs
# ------------------------------------------------------------------------------


def test_cross_check_at_typical(sizing, tmp_path):
    simulated = check.simulate(sizing, tmp_path, "tt", 27)
    assert check.compare(check.predicted(sizing), simulated) == []


def test_vcm_sits_at_the_natural_common_mode(sizing, tmp_path):
    simulated = check.simulate(sizing, tmp_path, "tt", 27)
    assert abs(simulated["cm_offset_mv"]) <= 10


def test_cross_check_at_slow_cold(sizing, tmp_path):
    simulated = check.simulate(sizing, tmp_path, "ss", 0)
    tolerances = {name: check.TOLERANCES[name] for name in check.CORNER_FIGURES}
    assert check.compare(check.predicted(sizing, "ss_0c"), simulated, tolerances) == []
    assert simulated["vint_v"] <= 2.77


def test_report_without_levels_fails(sizing, tmp_path):
    broken = copy.deepcopy(sizing)
    del broken["nodes_v"]
    with pytest.raises(InputError):
        check.simulate(broken, tmp_path)


def test_report_without_a_device_fails(sizing, tmp_path):
    broken = copy.deepcopy(sizing)
    del broken["devices"]["M3"]
    with pytest.raises(InputError):
        check.simulate(broken, tmp_path)


# ------------------------------------------------------------------------------
# Comparison
# ------------------------------------------------------------------------------

EXPECTED = {"ga_us": 1000.0, "gb_us": 900.0, "gc_us": 1000.0, "gain_db": -2.5, "vcm_v": 0.8,
            "cm_offset_mv": 3.0, "vint_v": 2.5, "branches_ma": 3.2, "f3db_mhz": 20.0, "noise_nv": 18.0}


def moved(name, factor):
    """EXPECTED with one figure moved by FACTOR times its tolerance, up or down."""
    kind, limit = check.TOLERANCES[name]
    figures = dict(EXPECTED)
    step = limit * abs(figures[name]) if kind == "relative" else limit
    figures[name] += factor * step
    return figures


@pytest.mark.parametrize("name", check.FIGURES)
@pytest.mark.parametrize("factor", [1.01, -1.01])
def test_just_past_each_tolerance_fails(name, factor):
    misses = check.compare(EXPECTED, moved(name, factor))
    assert [miss[0] for miss in misses] == [name]


@pytest.mark.parametrize("name", check.FIGURES)
@pytest.mark.parametrize("factor", [0.99, -0.99])
def test_just_inside_each_tolerance_passes(name, factor):
    assert check.compare(EXPECTED, moved(name, factor)) == []


@pytest.mark.parametrize("value", [None, "x", float("nan"), float("inf")])
def test_garbled_figure_fails(value):
    with pytest.raises(InputError):
        check.compare(EXPECTED, dict(EXPECTED, gain_db=value))


def test_missing_figure_fails():
    simulated = dict(EXPECTED)
    del simulated["noise_nv"]
    with pytest.raises(InputError):
        check.compare(EXPECTED, simulated)


def test_zero_expected_relative_figure_fails():
    with pytest.raises(InputError):
        check.compare(dict(EXPECTED, ga_us=0.0), EXPECTED)


# ------------------------------------------------------------------------------
# Output parsing
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("output", ["", "level 0.8\n", "level 0.8 2.5\nlevel 0.8 2.5\n", "level 0.8 x\n",
                                    "level 0.8 nan\n"])
def test_output_without_one_good_line_fails(output):
    assert spice.echoed("level 0.8 2.5\n", "level", 2) == [0.8, 2.5]
    with pytest.raises(SpiceError):
        spice.echoed(output, "level", 2)


def test_f3db_of_sampled_single_pole():
    frequencies = np.geomspace(1e4, 1e9, 1001)
    gains = np.abs(1 / (1 + 1j * frequencies / 7e6))
    assert check.f3db(frequencies, gains) == pytest.approx(7e6, rel=1e-3)


def test_f3db_without_a_crossing_fails():
    frequencies = np.geomspace(1e4, 1e9, 101)
    with pytest.raises(SpiceError):
        check.f3db(frequencies, np.ones_like(frequencies))
