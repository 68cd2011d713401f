"""The loop of model/loop.py with its comparator replaced by a gain k and an added error e.

With y = k v2 + e, the two integrator updates in z are

    (z - p1) V1 = g1 (b1 U - a1 Y)
    (z - p2) V2 = g2 (c1 V1 - a2 Y)

so that

    D(z) Y = k g1 g2 b1 c1 U + (z - p1)(z - p2) E
    D(z)   = (z - p1)(z - p2) + k g2 a2 (z - p1) + k g1 g2 a1 c1

An ideal OTA gives p = g = 1, and then D(z) = z^2 + (k a2 - 2) z + (1 - k a2 + k a1 c1).
"""

import math
from dataclasses import dataclass

from .loop import Modulator

# the specification's NTF (z - 1)^2 / (z^2 - 1.225 z + 0.4415) and STF numerator
TARGET_DENOMINATOR = (1.0, -1.225, 0.4415)
TARGET_STF = 0.2164


@dataclass(frozen=True)
class Loop:
    """D(z) = z^2 + d1 z + d0 and the STF numerator, each as intercept + slope k."""
    d1: tuple
    d0: tuple
    stf: tuple

    def denominator(self, k):
        return (1.0, self.d1[0] + self.d1[1] * k, self.d0[0] + self.d0[1] * k)

    def stf_numerator(self, k):
        return self.stf[0] + self.stf[1] * k


def loop(modulator=None):
    modulator = modulator or Modulator()
    caps = modulator.capacitors
    first, second = modulator.integrators()
    p1, g1 = first.pole, first.charge_gain
    p2, g2 = second.pole, second.charge_gain

    # (z - p1)(z - p2) = z^2 - (p1 + p2) z + p1 p2
    # k g2 a2 (z - p1) adds k g2 a2 to d1 and -k g2 a2 p1 to d0
    d1 = (-(p1 + p2), g2 * caps.a2)
    d0 = (p1 * p2, -g2 * caps.a2 * p1 + g1 * g2 * caps.a1 * caps.c1_coefficient)
    stf = (0.0, g1 * g2 * caps.b1 * caps.c1_coefficient)
    return Loop(d1, d0, stf)


def minimax_gain(lines):
    """The k that minimises the largest |r + s k| over lines (r, s), and that error.

    The optimum of a maximum of linear magnitudes lies where one of them is zero or two of
    them are equal in magnitude, so only those points are tried.
    """
    lines = list(lines)
    if not lines or any(not (math.isfinite(r) and math.isfinite(s)) for r, s in lines):
        raise ValueError(f"cannot fit a gain to {lines!r}")
    candidates = [-r / s for r, s in lines if s != 0]
    for index, (r1, s1) in enumerate(lines):
        for r2, s2 in lines[index + 1:]:
            for sign in (1, -1):
                if s1 != sign * s2:
                    candidates.append((sign * r2 - r1) / (s1 - sign * s2))
    if not candidates:
        raise ValueError("no line depends on the gain")

    def error(k):
        return max(abs(r + s * k) for r, s in lines)

    best = min(candidates, key=error)
    return best, error(best)


@dataclass(frozen=True)
class Fit:
    k: float
    ntf_error: float
    stf_error: float
    denominator: tuple


def fit(modulator=None, target=TARGET_DENOMINATOR, target_stf=TARGET_STF):
    """The quantizer gain that best fits D(z) to the target, coefficient by coefficient."""
    linear = loop(modulator)
    k, ntf_error = minimax_gain([(linear.d1[0] - target[1], linear.d1[1]),
                                 (linear.d0[0] - target[2], linear.d0[1])])
    if k <= 0:
        raise ValueError(f"the fit lands on a gain of {k}, which no comparator has")
    return Fit(k, ntf_error, abs(linear.stf_numerator(k) - target_stf), linear.denominator(k))
