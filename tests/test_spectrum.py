import math

import numpy as np
import pytest

from model.spectrum import tone_and_noise

LENGTH = 2 ** 16
RATE = 1000.0


def sine(amplitude, cycles, length=LENGTH):
    return amplitude * np.sin(2 * np.pi * cycles * np.arange(length) / length + 0.3)


def white(sigma, seed=1, length=LENGTH):
    return np.random.default_rng(seed).normal(0.0, sigma, length)


def expected_db(amplitude, sigma, counted):
    return 10 * math.log10((amplitude ** 2 / 2) / (sigma ** 2 * 2 * counted / LENGTH))


def test_coherent_sine_in_white_noise():
    amplitude, sigma = 0.5, 1e-3
    result = tone_and_noise(sine(amplitude, 1201) + white(sigma), RATE, 1201 * RATE / LENGTH, RATE / 2)
    assert result.tone_bin == 1201
    assert result.tone_power == pytest.approx(amplitude ** 2 / 2, rel=1e-3)
    assert result.noise_power == pytest.approx(sigma ** 2 * 2 * len(result.bins) / LENGTH, rel=0.03)
    assert result.sndr_db == pytest.approx(expected_db(amplitude, sigma, len(result.bins)), abs=0.2)
    assert result["sndr_db"] == result.sndr_db


def test_incoherent_sine_is_found_and_kept_out_of_the_noise():
    amplitude, sigma = 0.5, 0.01
    cycles = 3000.37
    result = tone_and_noise(sine(amplitude, cycles) + white(sigma, seed=2), RATE, 2998 * RATE / LENGTH, RATE / 2)
    assert result.tone_bin == 3000
    assert result.sndr_db == pytest.approx(expected_db(amplitude, sigma, len(result.bins)), abs=0.3)


def test_twice_the_amplitude_reads_six_db_more():
    noise = white(1e-3, seed=3)
    small = tone_and_noise(sine(0.25, 811) + noise, RATE, 811 * RATE / LENGTH, RATE / 2)
    large = tone_and_noise(sine(0.5, 811) + noise, RATE, 811 * RATE / LENGTH, RATE / 2)
    assert large.sndr_db - small.sndr_db == pytest.approx(20 * math.log10(2), abs=0.02)


def test_noise_bins_leave_out_dc_the_tone_and_the_band_above():
    guard = 3
    band = 2000 * RATE / LENGTH
    result = tone_and_noise(sine(0.5, 700) + white(1e-3) + 0.2, RATE, 700 * RATE / LENGTH, band, guard)
    counted = set(result.bins)
    assert min(counted) == guard + 1 and max(counted) == 2000
    assert not counted & set(range(700 - guard, 700 + guard + 1))
    assert len(counted) == 2000 - guard - (2 * guard + 1)
    # the offset of 0.2 stays out of the noise
    assert result.noise_power < 2 * 1e-6 * 2 * len(counted) / LENGTH


def test_in_band_noise_only():
    # noise only above the band must not count
    high = np.sin(2 * np.pi * 20000 * np.arange(LENGTH) / LENGTH) * 0.1
    quiet = tone_and_noise(sine(0.5, 700) + white(1e-4), RATE, 700 * RATE / LENGTH, 5000 * RATE / LENGTH)
    loud = tone_and_noise(sine(0.5, 700) + white(1e-4) + high, RATE, 700 * RATE / LENGTH, 5000 * RATE / LENGTH)
    assert loud.sndr_db == pytest.approx(quiet.sndr_db, abs=0.05)


@pytest.mark.parametrize("samples", [None, [], [0.1] * 10, np.zeros((256, 2))])
def test_missing_or_short_records_are_refused(samples):
    with pytest.raises((ValueError, TypeError)):
        tone_and_noise(samples, RATE, 10.0, RATE / 2)


def test_nan_is_refused():
    values = sine(0.5, 101) + white(1e-3)
    values[500] = np.nan
    with pytest.raises(ValueError):
        tone_and_noise(values, RATE, 101 * RATE / LENGTH, RATE / 2)


@pytest.mark.parametrize("tone, band", [(100.0, 50.0), (0.0, 100.0), (100.0, 600.0)])
def test_tone_outside_the_band_is_refused(tone, band):
    with pytest.raises(ValueError):
        tone_and_noise(sine(0.5, 101), RATE, tone, band)
