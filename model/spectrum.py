"""A tone and the noise beside it in a Hann-windowed spectrum.

Each bin is scaled to the power it carries, so a sine of amplitude A sums to A^2/2 over its bins and
white noise of variance s^2 gives 2 s^2 / N a bin, whatever the window:

    P[k] = 2 |X[k]|^2 / (N sum w^2)
"""

import math
from dataclasses import dataclass

import numpy as np


@dataclass(frozen=True)
class Spectrum:
    tone_power: float
    noise_power: float
    tone_bin: int
    bins: tuple
    sndr_db: float
    bin_hz: float

    def __getitem__(self, name):
        return getattr(self, name)


def hann(length):
    """The periodic Hann window, which sums its leakage into exactly three bins."""
    return 0.5 - 0.5 * np.cos(2 * np.pi * np.arange(length) / length)


def bin_powers(samples):
    """One-sided power per bin of the windowed record."""
    window = hann(len(samples))
    spectrum = np.fft.rfft(samples * window)
    return 2 * np.abs(spectrum) ** 2 / (len(samples) * np.sum(window ** 2))


def record(samples):
    values = np.asarray(samples, dtype=float)
    if values.ndim != 1 or values.size < 64:
        raise ValueError(f"a spectrum needs a one-dimensional record of at least 64 samples, not shape {values.shape}")
    if not np.all(np.isfinite(values)):
        raise ValueError("the record holds NaN or infinite samples")
    return values


def noise_bins(length, rate_hz, band_hz, tone_bin, guard_bins):
    """Bins up to band_hz, without DC, the tone and the leakage of either."""
    last = math.floor(band_hz * length / rate_hz)
    return tuple(k for k in range(guard_bins + 1, last + 1) if abs(k - tone_bin) > guard_bins)


def tone_and_noise(samples, rate_hz, tone_hz, band_hz, guard_bins=3):
    """Tone power, in-band noise power and SNDR of a record."""
    values = record(samples)
    length = values.size
    if not (rate_hz > 0 and 0 < tone_hz < band_hz <= rate_hz / 2):
        raise ValueError(f"need 0 < tone {tone_hz} < band {band_hz} <= rate/2 {rate_hz / 2}")
    if guard_bins < 2:
        raise ValueError("the Hann main lobe spans two bins either side, so guard_bins must be at least 2")

    powers = bin_powers(values)

    # the peak within the guard of the nominal bin, so an incoherent tone is found too
    nominal = round(tone_hz * length / rate_hz)
    low = max(nominal - guard_bins, 0)
    high = min(nominal + guard_bins, powers.size - 1)
    tone_bin = low + int(np.argmax(powers[low:high + 1]))
    if tone_bin - guard_bins <= guard_bins:
        raise ValueError(f"the tone at bin {tone_bin} is inside the leakage of DC")

    tone_power = float(np.sum(powers[tone_bin - guard_bins:tone_bin + guard_bins + 1]))
    bins = noise_bins(length, rate_hz, band_hz, tone_bin, guard_bins)
    if not bins:
        raise ValueError("no bin is left to count as noise")
    noise_power = float(np.sum(powers[list(bins)]))
    if noise_power <= 0:
        raise ValueError("the record has no noise in the band")
    return Spectrum(tone_power, noise_power, tone_bin, bins, 10 * math.log10(tone_power / noise_power),
                    rate_hz / length)
