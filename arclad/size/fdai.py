# ------------------------------------------------------------------------------
# fdai.py   design equations (1) to (6) of the FDAI
# ------------------------------------------------------------------------------
"""Design equations of the floating differential active inductor.

The equations are those of A Fifth-Order 20-MHz Transistorized-LC-Ladder LPF,
Section II. M2 and M4 are the gyrator devices, M3 the positive Gm at the
inner node Y and M1 the negative Gm at the port. Conductances are in S,
capacitance in F, frequency in Hz and temperature in degrees Celsius. Cy is
the single-ended capacitance of one inner node, twice the differential
capacitor Cy/2 that joins YP and YN.
"""

import math

BOLTZMANN = 1.380649e-23
KELVIN    = 273.15


def inductance(cy, gm2):
    """Equation (1), the inductance of one half."""
    return cy / gm2 ** 2


def parallel_resistance(gm2, gds2):
    """Equation (2), the parallel resistance at one port."""
    return 1 / (gm2 + gds2)


def series_resistance(gm2, gm3, gds2, gds3):
    """Equation (3), zero when gm3 equals 2 gm2 and gds is negligible."""
    return (gm3 - 2 * gm2 + gds3 + 2 * gds2) / gm2 ** 2


def enhanced_q(gm1, gm2, gds2, cy, frequency):
    """Equation (4), the Q raised by the negative Gm of M1."""
    return gm2 ** 2 / ((gm2 - gm1 + gds2) * 2 * math.pi * frequency * cy)


def thermal(temperature, gamma):
    """4kT times gamma."""
    return 4 * BOLTZMANN * (temperature + KELVIN) * gamma


def noise_voltage(gm2, gm3, temperature, gamma):
    """Equation (5), input-referred noise voltage in V^2/Hz."""
    return thermal(temperature, gamma) / gm2 ** 2 * (gm2 + gm3 / 2)


def noise_current(gm3, temperature, gamma):
    """Equation (6), input-referred noise current in A^2/Hz."""
    return thermal(temperature, gamma) * gm3 / 2


def gamma(noise, gm, temperature):
    """Excess noise factor of a drain noise power at its gm."""
    return noise / (4 * BOLTZMANN * (temperature + KELVIN) * gm)
