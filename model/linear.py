"""Linear third-order type-II loop"""

import cmath
import math


def open_loop_gain(frequency, p):
    """Loop gain at frequency for icp, kvco, r1, c1, c2 and ndiv in p.

    The pump polarity absorbs the sign of Kvco, so only its size enters.
    The other loads on vctrl enter when p has them: c_node in parallel with
    C2, and the varactor path as varactor_r in series with varactor_c, whose
    node the oscillator follows. delay, from an oscillator edge to the fb edge
    that it makes, lags the loop.
    """
    s = 2j * math.pi * frequency
    admittance = s * p["c2"] + s * p["c1"] / (1 + s * p["r1"] * p["c1"]) + s * p.get("c_node", 0.0)
    follow = 1.0
    if p.get("varactor_c", 0.0) > 0:
        lag = 1 + s * p["varactor_r"] * p["varactor_c"]
        admittance += s * p["varactor_c"] / lag
        follow = 1 / lag
    lag = cmath.exp(-s * p.get("delay", 0.0))
    return p["icp"] * abs(p["kvco"]) * follow * lag / (admittance * p["ndiv"] * s)


def crossover(p):
    """Unity-gain frequency by bisection on a log scale, and the phase margin there."""
    low, high = 1e3, 1e10
    if not abs(open_loop_gain(low, p)) > 1 > abs(open_loop_gain(high, p)):
        raise ValueError("loop gain does not cross unity between 1 kHz and 10 GHz")
    for _ in range(200):
        middle = math.sqrt(low * high)
        if abs(open_loop_gain(middle, p)) > 1:
            low = middle
        else:
            high = middle
    frequency = math.sqrt(low * high)
    margin = 180 + math.degrees(cmath.phase(open_loop_gain(frequency, p)))
    return frequency, margin
