# ------------------------------------------------------------------------------
# test_ladder.py   Butterworth prototypes against tables and response
# ------------------------------------------------------------------------------
import math

import numpy as np
import pytest

from arclad.size.ladder import _transfer, butterworth, response

OMEGAS    = np.array([0.1, 0.5, 0.8, 0.95, 1.0, 1.05, 1.25, 2.0, 4.0])
TOLERANCE = 1e-6
HALF_DB   = 10 * math.log10(0.5)

TABLE = {
    1: (2.000,),
    2: (1.414, 1.414),
    3: (1.000, 2.000, 1.000),
    4: (0.765, 1.848, 1.848, 0.765),
    5: (0.618, 1.618, 2.000, 1.618, 0.618),
}


def worst_error(elements, load):
    """Largest relative departure of |H|^2/|H(0)|^2 from 1/(1 + omega^2n)."""
    power = response(elements, load, OMEGAS) ** 2
    return float(np.max(np.abs(power * (1 + OMEGAS ** (2 * len(elements))) - 1)))


def check_response(elements, load, ratio):
    """Butterworth shape, half power at 1 rad/s and the DC divider of RS and RL."""
    assert worst_error(elements, load) < TOLERANCE
    assert 20 * math.log10(response(elements, load, 1.0)) == pytest.approx(HALF_DB, abs=TOLERANCE)
    assert abs(_transfer(elements, load, 0.0)) == pytest.approx(ratio / (1 + ratio), rel=TOLERANCE)


# ------------------------------------------------------------------------------
# Equal terminations
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("order", sorted(TABLE))
def test_equal_terminations_match_the_table(order):
    elements, load = butterworth(order)
    assert elements == pytest.approx(TABLE[order], abs=1e-3)
    assert load == 1


@pytest.mark.parametrize("order", sorted(TABLE))
def test_equal_terminations_meet_the_response(order):
    check_response(*butterworth(order), 1.0)


# ------------------------------------------------------------------------------
# Unequal terminations
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("ratio, expected", [
    (7 / 9, (2, 4 / 3, 6 / 7)),
    (9 / 7, (2 / 3, 12 / 7, 14 / 9)),
])
def test_order_3_matches_the_recursion_written_out(ratio, expected):
    """Order 3 from the recursion, each step written out below.

    For n = 3 the sines are a = (1/2, 1, 1/2), b(1) = 1 - x + x^2 and
    b(2) = 1 + x + x^2.

    For r = 7/9, (1 - r)/(1 + r) = 1/8 and x = 1/2. Then g1 = 1/(1/2) = 2,
    b(1) = 3/4 and g2 = 2/(3/4 * 2) = 4/3, b(2) = 7/4 and
    g3 = 2/(7/4 * 4/3) = 6/7. The load resistance g4 is 7/9.

    For r = 9/7, (1 - r)/(1 + r) = -1/8 and x = -1/2. Then g1 = 1/(3/2) = 2/3,
    b(1) = 7/4 and g2 = 2/(7/4 * 2/3) = 12/7, b(2) = 3/4 and
    g3 = 2/(3/4 * 12/7) = 14/9. The load resistance g4 is 9/7.
    """
    elements, load = butterworth(3, ratio)
    assert elements == pytest.approx(expected, rel=1e-12)
    assert load == pytest.approx(ratio, rel=1e-12)


@pytest.mark.parametrize("ratio", [3.0, 1 / 3])
def test_order_5_unequal_meets_the_response(ratio):
    elements, load = butterworth(5, ratio)
    assert load == pytest.approx(ratio)
    check_response(elements, load, ratio)


def test_inverse_ratio_gives_the_reversed_ladder():
    """At odd order the ladder for 1/r is the one for r end for end, scaled by r."""
    elements, _ = butterworth(5, 3.0)
    inverse, load = butterworth(5, 1 / 3)
    scaled = [value * 3.0 if index % 2 == 0 else value / 3.0
              for index, value in enumerate(reversed(elements))]
    assert inverse == pytest.approx(scaled, rel=1e-12)
    assert load == pytest.approx(1 / 3)


@pytest.mark.parametrize("order", [2, 4])
def test_even_order_below_1_meets_the_response(order):
    elements, load = butterworth(order, 0.5)
    assert load == pytest.approx(2.0)
    check_response(elements, load, 0.5)


def test_tiny_load_keeps_values_finite():
    elements, load = butterworth(3, 1e-20)
    assert all(math.isfinite(value) for value in elements)
    check_response(elements, load, 1e-20)


# ------------------------------------------------------------------------------
# Refused input
# ------------------------------------------------------------------------------

REFUSED = {
    "order 0":            (0,   1.0,      "1 or more"),
    "order 2.5":          (2.5, 1.0,      "whole number"),
    "ratio 0":            (5,   0.0,      "above 0"),
    "ratio -1":           (5,   -1.0,     "above 0"),
    "ratio NaN":          (5,   math.nan, "finite"),
    "ratio inf":          (5,   math.inf, "finite"),
    "even order ratio 2": (4,   2.0,      "up to 1"),
}


@pytest.mark.parametrize("case", REFUSED)
def test_refused_input_raises(case):
    order, ratio, reason = REFUSED[case]
    with pytest.raises(ValueError, match=reason):
        butterworth(order, ratio)


# ------------------------------------------------------------------------------
# Reach of the response check
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("index", range(5))
def test_response_check_catches_one_element_off_by_2_percent(index):
    elements, load = butterworth(5, 3.0)
    changed = list(elements)
    changed[index] *= 1.02
    assert worst_error(changed, load) > TOLERANCE
