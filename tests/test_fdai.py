# ------------------------------------------------------------------------------
# test_fdai.py   hand checks of the FDAI design equations
# ------------------------------------------------------------------------------
import math

import pytest

from arclad.size import fdai

CY          = 47.3e-12
GM1         = 2.10e-3
GM2         = 2.16e-3
GM3         = 4.33e-3
GDS2        = 11.9e-6
GDS3        = 23.6e-6
FREQUENCY   = 20e6
TEMPERATURE = 27
GAMMA       = 1.15
TOLERANCE   = 1e-9

# Shared hand figures at the point above
# gm2^2      = (2.16 mS)^2 = 4.6656e-6 S^2
# 4kT        = 4 * 1.380649e-23 J/K * 300.15 K = 1.6576071894e-20 J
# 4kT gamma  = 1.6576071894e-20 J * 1.15 = 1.90624826781e-20 J
FOUR_KT_GAMMA = 1.90624826781e-20


def near(expected):
    """Relative match only. Set abs to 0 because the default 1e-12 would pass any noise figure."""
    return pytest.approx(expected, rel=TOLERANCE, abs=0)


# ------------------------------------------------------------------------------
# Equation (1), inductance
# ------------------------------------------------------------------------------

def test_inductance_by_hand():
    # L = cy / gm2^2 = 47.3e-12 F / 4.6656e-6 S^2 = 10.1380315500686 uH
    assert fdai.inductance(CY, GM2) == near(10.1380315500686e-6)


def test_inductance_falls_as_gm2_squared():
    assert fdai.inductance(CY, 2 * GM2) == near(fdai.inductance(CY, GM2) / 4)
    assert fdai.inductance(2 * CY, GM2) == near(2 * fdai.inductance(CY, GM2))


# ------------------------------------------------------------------------------
# Equation (2), parallel resistance
# ------------------------------------------------------------------------------

def test_parallel_resistance_by_hand():
    # gm2 + gds2 = 2.16 mS + 11.9 uS = 2.1719 mS
    # Rp = 1 / 2.1719e-3 S = 460.426354804549 ohm
    assert fdai.parallel_resistance(GM2, GDS2) == near(460.426354804549)


def test_parallel_resistance_adds_gds2_to_gm2():
    assert fdai.parallel_resistance(GM2, 0) == near(1 / GM2)
    conductance = 1 / fdai.parallel_resistance(GM2, GDS2) - 1 / fdai.parallel_resistance(GM2, 0)
    assert conductance == near(GDS2)


# ------------------------------------------------------------------------------
# Equation (3), series resistance
# ------------------------------------------------------------------------------

def test_series_resistance_by_hand():
    # gm3 - 2 gm2   = 4.33 mS - 4.32 mS = 10 uS
    # gds3 + 2 gds2 = 23.6 uS + 23.8 uS = 47.4 uS
    # Rs = 57.4e-6 S / 4.6656e-6 S^2 = 12.3028120713306 ohm
    assert fdai.series_resistance(GM2, GM3, GDS2, GDS3) == near(12.3028120713306)


def test_series_resistance_changes_sign_at_twice_gm2():
    excess = 10e-6

    assert fdai.series_resistance(GM2, 2 * GM2, 0, 0) == 0
    assert fdai.series_resistance(GM2, 2 * GM2 + excess, 0, 0) == near(excess / GM2 ** 2)
    assert fdai.series_resistance(GM2, 2 * GM2 - excess, 0, 0) == near(-excess / GM2 ** 2)


def test_series_resistance_counts_gds2_twice():
    twice = fdai.series_resistance(GM2, 2 * GM2, GDS2, 0)
    once = fdai.series_resistance(GM2, 2 * GM2, 0, GDS2)
    assert once == near(GDS2 / GM2 ** 2)
    assert twice == near(2 * once)


# ------------------------------------------------------------------------------
# Equation (4), enhanced Q
# ------------------------------------------------------------------------------

def test_enhanced_q_by_hand():
    # gm2 - gm1 + gds2 = 2.16 mS - 2.10 mS + 11.9 uS = 71.9 uS
    # 2 pi f cy        = 2 pi * 20e6 Hz * 47.3e-12 F = 5.94389330059189e-3 S
    # Q = 4.6656e-6 S^2 / (71.9e-6 S * 5.94389330059189e-3 S) = 10.9171080119138
    assert fdai.enhanced_q(GM1, GM2, GDS2, CY, FREQUENCY) == near(10.9171080119138)


def test_enhanced_q_without_m1_is_rp_over_omega_l():
    omega_l = 2 * math.pi * FREQUENCY * fdai.inductance(CY, GM2)
    plain = fdai.parallel_resistance(GM2, GDS2) / omega_l
    assert fdai.enhanced_q(0, GM2, GDS2, CY, FREQUENCY) == near(plain)


def test_enhanced_q_turns_negative_past_gm2_plus_gds2():
    assert fdai.enhanced_q(GM2, GM2, GDS2, CY, FREQUENCY) > fdai.enhanced_q(GM1, GM2, GDS2, CY, FREQUENCY)
    assert fdai.enhanced_q(GM2 + 2 * GDS2, GM2, GDS2, CY, FREQUENCY) < 0


# ------------------------------------------------------------------------------
# Equations (5) and (6), input-referred noise
# ------------------------------------------------------------------------------

def test_noise_voltage_by_hand():
    # gm2 + gm3/2 = 2.16 mS + 2.165 mS = 4.325 mS
    # vn^2 = 1.90624826781e-20 J * 4.325e-3 S / 4.6656e-6 S^2 = 1.76708756821807e-17 V^2/Hz
    assert fdai.noise_voltage(GM2, GM3, TEMPERATURE, GAMMA) == near(1.76708756821807e-17)


def test_noise_voltage_halves_the_gm3_term():
    alone = fdai.noise_voltage(GM2, 0, TEMPERATURE, GAMMA)
    assert alone == near(FOUR_KT_GAMMA / GM2)
    assert fdai.noise_voltage(GM2, 2 * GM2, TEMPERATURE, GAMMA) == near(2 * alone)


def test_noise_current_by_hand():
    # in^2 = 1.90624826781e-20 J * 4.33e-3 S / 2 = 4.12702749980865e-23 A^2/Hz
    assert fdai.noise_current(GM3, TEMPERATURE, GAMMA) == near(4.12702749980865e-23)


def test_noise_current_is_the_gm3_term_of_the_noise_voltage():
    voltage = fdai.noise_voltage(GM2, GM3, TEMPERATURE, GAMMA)
    current = fdai.noise_current(GM3, TEMPERATURE, GAMMA)
    assert voltage == near(FOUR_KT_GAMMA / GM2 + current / GM2 ** 2)


def test_noise_follows_absolute_temperature():
    assert fdai.noise_current(GM3, -273.15, GAMMA) == 0
    ratio = fdai.noise_current(GM3, 80, GAMMA) / fdai.noise_current(GM3, 0, GAMMA)
    assert ratio == near(353.15 / 273.15)


# ------------------------------------------------------------------------------
# Excess noise factor
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("temperature", [0, 27, 80])
@pytest.mark.parametrize("factor", [2 / 3, 1.15, 2.0])
def test_gamma_inverts_the_thermal_noise(temperature, factor):
    noise = 4 * 1.380649e-23 * (temperature + 273.15) * factor * GM2
    assert fdai.gamma(noise, GM2, temperature) == near(factor)


def test_gamma_of_twice_the_input_noise_current_of_m3():
    noise = 2 * fdai.noise_current(GM3, TEMPERATURE, GAMMA)
    assert fdai.gamma(noise, GM3, TEMPERATURE) == near(GAMMA)
