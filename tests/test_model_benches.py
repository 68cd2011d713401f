import math

import numpy as np
import pytest

from benches import model_levels, model_noise
from model import linear
from model.loop import Capacitors, Modulator


def test_ideal_denominator_from_the_unit_counts():
    # d1 = k a2 - 2, d0 = 1 - k a2 + k a1 c1 with a1 = 0.1125, c1 = 0.45, a2 = 0.18
    loop = linear.loop(Modulator())
    assert loop.denominator(4.0) == pytest.approx((1.0, 0.72 - 2, 1 - 0.72 + 4 * 0.050625))
    assert loop.stf_numerator(4.0) == pytest.approx(4 * 0.050625)


@pytest.mark.parametrize("gain", [float("inf"), 300.0])
def test_denominator_matches_the_cycle_by_cycle_recurrence(gain):
    # the loop's own updates with y = k v2 + e, an impulse in e, against Y = (z - p1)(z - p2) / D(z) E
    modulator = Modulator(ota_gain=gain)
    caps = modulator.capacitors
    first, second = modulator.integrators()
    k = 3.7
    v1 = v2 = 0.0
    outputs = []
    for n in range(12):
        y = k * v2 + (1.0 if n == 0 else 0.0)
        outputs.append(y)
        v1, v2 = (first.pole * v1 + first.charge_gain * (-caps.a1 * y),
                  second.pole * v2 + second.charge_gain * (caps.c1_coefficient * v1 - caps.a2 * y))
    numerator = np.poly([first.pole, second.pole])
    denominator = np.array(linear.loop(modulator).denominator(k))
    expected = []
    remainder = list(numerator) + [0.0] * 11
    for n in range(12):
        expected.append(remainder[n])
        for index in range(3):
            remainder[n + index] -= expected[n] * denominator[index]
    assert outputs == pytest.approx(expected, abs=1e-12)


@pytest.mark.parametrize("lines, k, error", [
    ([(-1.0, 1.0), (-3.0, 1.0)], 2.0, 1.0),
    ([(-3.0, 1.0), (-1.0, 1.0)], 2.0, 1.0),
    ([(-1.0, 1.0), (4.0, -2.0)], 5 / 3, 2 / 3),
    ([(4.0, -2.0), (-1.0, 1.0)], 5 / 3, 2 / 3),
    ([(-2.0, 1.0)], 2.0, 0.0),
])
def test_minimax_gain(lines, k, error):
    fitted, largest = linear.minimax_gain(lines)
    assert fitted == pytest.approx(k)
    assert largest == pytest.approx(error, abs=1e-12)


@pytest.mark.parametrize("lines", [[], [(float("nan"), 1.0)], [(1.0, 0.0), (2.0, 0.0)]])
def test_minimax_gain_refuses_what_it_cannot_fit(lines):
    with pytest.raises(ValueError):
        linear.minimax_gain(lines)


def test_planned_counts_fit_the_specification():
    result = linear.fit(Modulator())
    assert result.k == pytest.approx(1.3335 / 0.309375)
    assert result.ntf_error < 0.005 and result.stf_error < 0.003


def test_one_unit_less_in_c4_misses_the_ntf():
    assert linear.fit(Modulator(Capacitors(c4=17))).ntf_error > 0.005


def test_worst_in_either_order():
    assert model_levels.worst([0.1, 0.2, 0.3], [1e-4, -3e-4, 2e-4]) == (0.2, -3e-4)
    assert model_levels.worst([0.3, 0.2, 0.1], [2e-4, -3e-4, 1e-4]) == (0.2, -3e-4)


@pytest.mark.parametrize("inputs, errors", [([], []), ([0.1, 0.2], [1e-4]), ([0.1, 0.2], [1e-4, float("nan")])])
def test_worst_refuses_garbled_sweeps(inputs, errors):
    with pytest.raises(ValueError):
        model_levels.worst(inputs, errors)


def test_levels_from_the_largest_error():
    assert model_levels.levels(1e-3) == pytest.approx(1000)
    assert model_levels.levels(0.5e-3) == pytest.approx(2000)
    for bad in (0.0, -1e-3, float("nan")):
        with pytest.raises(ValueError):
            model_levels.levels(bad)


def test_flat_noise_integral():
    bins = range(4, 104)
    assert model_noise.predicted_noise(bins, 2 ** 16, numerator=(1.0,), denominator=(1.0,)) == pytest.approx(
        100 * 2 / 2 ** 16 / 3)


def test_second_order_difference_against_its_closed_form():
    # |1 - z^-1|^4 = 16 sin^4(w/2), and the integral of sin^4 is 3x/8 - sin 2x/4 + sin 4x/32
    length = 2 ** 20
    last = 1024
    x = math.pi * (last + 0.5) / length
    closed = 16 * (3 * x / 8 - math.sin(2 * x) / 4 + math.sin(4 * x) / 32) / math.pi * 2 / 3
    summed = model_noise.predicted_noise(range(0, last + 1), length, numerator=(1.0, -2.0, 1.0),
                                         denominator=(1.0, 0.0, 0.0))
    assert summed == pytest.approx(closed, rel=1e-3)


def test_specification_ntf_is_flat_far_below_its_poles():
    bins = [10]
    shaped = model_noise.predicted_noise(bins, 2 ** 20)
    difference = model_noise.predicted_noise(bins, 2 ** 20, denominator=(1.0, 0.0, 0.0))
    assert shaped / difference == pytest.approx(1 / 0.2165 ** 2, rel=1e-3)


def test_excess_in_either_order():
    assert model_noise.excess_db(1.0, 2.0) == pytest.approx(-10 * math.log10(2))
    assert model_noise.excess_db(2.0, 1.0) == pytest.approx(10 * math.log10(2))
    for measured, predicted in ((0.0, 1.0), (1.0, float("nan")), (-1.0, 1.0)):
        with pytest.raises(ValueError):
            model_noise.excess_db(measured, predicted)
