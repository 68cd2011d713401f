"""Levels of the ideal incremental conversion over a dense DC sweep at OSR 512 and 128."""

import math

import numpy as np

from benches import whole
from model.loop import Modulator
from model.netlist import capacitors

SPAN = 0.9
POINTS = 60_001
RANGE_V = 2.0


def worst(inputs, errors):
    """The input with the largest error magnitude, and that error."""
    inputs = np.asarray(inputs, dtype=float)
    errors = np.asarray(errors, dtype=float)
    if inputs.ndim != 1 or inputs.size == 0 or inputs.shape != errors.shape:
        raise ValueError(f"{inputs.shape} inputs against {errors.shape} errors")
    if not (np.all(np.isfinite(inputs)) and np.all(np.isfinite(errors))):
        raise ValueError("the sweep holds NaN or infinite values")
    index = int(np.argmax(np.abs(errors)))
    return float(inputs[index]), float(errors[index])


def levels(largest_error):
    """2 V over twice the largest error."""
    if not (math.isfinite(largest_error) and largest_error > 0):
        raise ValueError(f"no levels from a largest error of {largest_error}")
    return RANGE_V / (2 * largest_error)


def sweep(modulator, osr, inputs):
    return np.array([modulator.convert(float(volts), osr)[2] - volts for volts in inputs])


def main():
    modulator = Modulator(capacitors(whole.ROOT / "analog/integrator.spice"))
    inputs = np.linspace(-SPAN, SPAN, POINTS)
    for osr in (512, 128):
        volts, error = worst(inputs, sweep(modulator, osr, inputs))
        print(f"levels_{osr} = {levels(abs(error)):.2f}")
        print(f"worst_input_{osr}_mv = {volts * 1e3:.4f}")
        print(f"worst_error_{osr}_uv = {error * 1e6:.3f}")
    print(f"points = {POINTS}")


if __name__ == "__main__":
    whole.command("model_levels", main)
