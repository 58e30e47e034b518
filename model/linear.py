"""Linear third-order type-II loop"""

import cmath
import math


def open_loop_gain(frequency, p):
    """Loop gain at frequency for icp, kvco, r1, c1, c2 and ndiv in p.

    The pump polarity absorbs the sign of Kvco, so only its size enters.
    """
    s = 2j * math.pi * frequency
    c_series = p["c1"] * p["c2"] / (p["c1"] + p["c2"])
    impedance = (1 + s * p["r1"] * p["c1"]) / (s * (p["c1"] + p["c2"]) * (1 + s * p["r1"] * c_series))
    return p["icp"] * abs(p["kvco"]) * impedance / (p["ndiv"] * s)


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
