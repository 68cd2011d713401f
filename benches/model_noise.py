"""In-band quantisation noise of the free-running ideal loop against the specification's NTF."""

import math

import numpy as np

from benches import whole
from model import linear
from model.loop import Modulator
from model.netlist import capacitors
from model.spectrum import tone_and_noise

RATE_HZ = 125e3
LENGTH = 2 ** 20
BAND_HZ = RATE_HZ / 1024
TONE_BIN = round(100.0 * LENGTH / RATE_HZ)
AMPLITUDE = 0.5

# a two-level quantizer of +-1 has a step of 2, so delta^2/12 = 1/3
ERROR_POWER = 1 / 3
NTF_NUMERATOR = (1.0, -2.0, 1.0)


def response(numerator, denominator, bins, length):
    """|H(e^jw)|^2 at the centre of each bin."""
    z = np.exp(2j * np.pi * np.asarray(bins, dtype=float) / length)
    return np.abs(np.polyval(numerator, z) / np.polyval(denominator, z)) ** 2


def predicted_noise(bins, length, error_power=ERROR_POWER, numerator=NTF_NUMERATOR,
                    denominator=linear.TARGET_DENOMINATOR):
    """Error power shaped by the NTF over the counted bins, each carrying 2/N of a white power."""
    if len(bins) == 0 or length <= 0:
        raise ValueError("no bins to integrate over")
    return float(np.sum(response(numerator, denominator, bins, length)) * error_power * 2 / length)


def excess_db(measured, predicted):
    if not (measured > 0 and predicted > 0 and math.isfinite(measured) and math.isfinite(predicted)):
        raise ValueError(f"cannot compare a noise of {measured} with {predicted}")
    return 10 * math.log10(measured / predicted)


def main():
    modulator = Modulator(capacitors(whole.ROOT / "analog/integrator.spice"))
    inputs = AMPLITUDE * np.sin(2 * np.pi * TONE_BIN * np.arange(LENGTH) / LENGTH)
    bits, _, _ = modulator.run(inputs.tolist())
    output = 2.0 * np.array(bits) - 1.0

    result = tone_and_noise(output, RATE_HZ, TONE_BIN * RATE_HZ / LENGTH, BAND_HZ)
    predicted = predicted_noise(result.bins, LENGTH)
    print(f"tone_dbfs = {10 * math.log10(2 * result.tone_power):.3f}")
    print(f"noise_dbfs = {10 * math.log10(2 * result.noise_power):.3f}")
    print(f"predicted_dbfs = {10 * math.log10(2 * predicted):.3f}")
    print(f"noise_bins = {len(result.bins)}")
    print(f"excess_db = {excess_db(result.noise_power, predicted):.3f}")


if __name__ == "__main__":
    whole.command("model_noise", main)
