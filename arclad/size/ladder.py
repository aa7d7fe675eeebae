# ------------------------------------------------------------------------------
# ladder.py   Butterworth LC-ladder prototypes, unequal terminations
# ------------------------------------------------------------------------------
"""Element values of the doubly terminated Butterworth LC-ladder prototype.

1. Prototype

The prototype has its 3 dB cut-off at 1 rad/s. A Norton source drives it,
a unit current in parallel with a source conductance of 1 S. Element 1 is
a shunt capacitor at the source, element 2 a series inductor, and so on in
turn up to element n. For n = 5 the ladder is shunt C1, series L2, shunt
C3, series L4, shunt C5 and the load resistor. The ratio r = RL/RS sets the
terminations. Capacitances are in farads and inductances in henries.

2. Load value

The load value g(n+1) follows the rule of Matthaei, Young and Jones. It is
a resistance after a shunt capacitor and a conductance after a series
inductor, each relative to the source, as the table below gives.

    order    last element       g(n+1)
    odd      shunt capacitor    RL/RS = r
    even     series inductor    GL/GS = 1/r

3. Recursion

The values come from the closed form of Takahasi in the form given by
Weinberg, with k running from 1 to n - 1 in the last line.

    a(k)             = sin((2k - 1) pi / 2n)
    b(k)             = 1 - 2 x cos(k pi / n) + x^2
    g(1)             = 2 a(1) / (1 - x)
    g(k) g(k + 1)    = 4 a(k) a(k + 1) / b(k)

The parameter x is the real n-th root of (1 - r) / (1 + r). The reflection
coefficient at the source is -x^n at DC, and the transducer gain is
(1 - x^2n) / (1 + omega^2n). For r = 1 the parameter x is 0 and g(k) is
2 a(k).

4. Ratios above and below 1

Every value of r above 0 is reachable at odd order. The parameter x is
negative for r above 1 and positive for r below 1. Both cases return the
same topology, with the shunt capacitor at the source, and neither is
turned into the dual ladder. The ladder for 1/r is the ladder for r turned
end for end and scaled to a source of 1 ohm.

At even order the DC reflection -x^n cannot be positive, so this topology
reaches only RL/RS up to 1. A larger ratio raises ValueError. The dual
ladder, with a series inductor at a Thevenin source of 1 ohm, takes the
values returned for 1/r and reaches RL/RS = r.

At even order the negative root -x gives a second ladder with the same
response and a smaller g(1). The positive root is returned.
"""

import math
import operator

import numpy as np


# ------------------------------------------------------------------------------
# Prototype
# ------------------------------------------------------------------------------

def butterworth(order, ratio=1.0):
    """Return (elements, load) of the prototype of this order for RL/RS = ratio.

    elements is the tuple g(1)..g(n) of farads and henries, from the source
    end. load is g(n+1), the load resistance RL/RS at odd order and the
    load conductance GL/GS = 1/ratio at even order.
    """
    order = _whole_order(order)
    ratio = _finite_ratio(ratio)
    reflection = (ratio - 1) / (ratio + 1)
    if order % 2 == 0 and reflection > 0:
        raise ValueError(f"order {order} reaches RL/RS up to 1 only, not {ratio:g}, "
                         f"so build the dual ladder from the values for 1/{ratio:g}")
    root = -math.copysign(abs(reflection) ** (1 / order), reflection)

    # Take 1 - x from 1 - x^n so that a tiny RL, where x rounds to 1, keeps g(1) finite.
    gap = (2 * ratio / (1 + ratio)) / sum(root ** power for power in range(order))

    sines = [math.sin((2 * k - 1) * math.pi / (2 * order)) for k in range(1, order + 1)]
    elements = [2 * sines[0] / gap]
    for k in range(1, order):
        divisor = 1 - 2 * root * math.cos(k * math.pi / order) + root * root
        elements.append(4 * sines[k - 1] * sines[k] / (divisor * elements[-1]))

    load = ratio if order % 2 else 1 / ratio
    return tuple(elements), load


def _whole_order(order):
    try:
        order = operator.index(order)
    except TypeError:
        raise ValueError(f"order must be a whole number, not {order!r}") from None
    if order < 1:
        raise ValueError(f"order must be 1 or more, not {order}")
    return order


def _finite_ratio(ratio):
    try:
        ratio = float(ratio)
    except (TypeError, ValueError):
        raise ValueError(f"ratio must be a number, not {ratio!r}") from None
    if not math.isfinite(ratio):
        raise ValueError(f"ratio must be finite, not {ratio}")
    if ratio <= 0:
        raise ValueError(f"ratio must be above 0, not {ratio:g}")
    return ratio


# ------------------------------------------------------------------------------
# Response
# ------------------------------------------------------------------------------

def response(elements, load, omega):
    """|H(j omega)| / |H(0)| of the Norton ladder with source conductance 1.

    H is the load voltage per unit source current. load is g(n+1) as
    butterworth returns it. omega is in rad/s, a number or an array, and
    the result has its shape.
    """
    gain = np.abs(_transfer(elements, load, omega)) / abs(_transfer(elements, load, 0.0))
    return float(gain) if gain.ndim == 0 else gain


def _transfer(elements, load, omega):
    """Complex load voltage per unit source current, from chain matrices."""
    if len(elements) == 0:
        raise ValueError("the ladder holds no element")
    s = 1j * np.asarray(omega, dtype=float)
    a, b, c, d = np.ones_like(s), np.zeros_like(s), np.zeros_like(s), np.ones_like(s)

    # Shunt and series elements in turn
    for index, value in enumerate(elements):
        if index % 2 == 0:
            a, c = a + b * s * value, c + d * s * value
        else:
            b, d = b + a * s * value, d + c * s * value

    resistance = load if len(elements) % 2 else 1 / load
    return resistance / (a * resistance + b + c * resistance + d)
