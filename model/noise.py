"""Per-cycle noise of the loop, as estimates from .noise and kT/C.

ngspice has no periodic noise analysis, so every term is an estimate.  Each side's capacitor takes kT/C
when its phase opens in PH1 and again in PH2, and the two sides are independent, so a differential
sample on C1, and the charge that C3 and C4 hand to C5, carry

    q1^2 = 4 k T / C1
    q2^2 = 4 k T (C3 + C4) / C5^2

A block's noise density e, white over the sampled band of fs/2, gives one sample a second at rate fs

    q = e sqrt(fs / 2)

and what lies above that band folds into it when sampled, which adds the band's integral of the output
noise, referred to the input.  Flicker noise within the converter's band is folded into the white
level that gives the same power over the band:

    e^2 = (integral of e(f)^2 from f_low to f_high) / (f_high - f_low)
"""

import math

BOLTZMANN = 1.380649e-23


def kelvin(celsius):
    return celsius + 273.15


def sampled_kt_c(capacitance, temperature):
    """Differential rms of a sample on a capacitor per side, in volts."""
    if not capacitance > 0 or not temperature > 0:
        raise ValueError(f"capacitance {capacitance} F and temperature {temperature} K must be positive")
    return math.sqrt(4 * BOLTZMANN * temperature / capacitance)


def transferred_kt_c(sampling, integrating, temperature):
    """Differential rms that the sampling capacitors' kT/C charge leaves on the integrating one, in volts."""
    if not integrating > 0:
        raise ValueError(f"integrating capacitance {integrating} F must be positive")
    return sampled_kt_c(sampling, temperature) * sampling / integrating


def per_sample(density, rate):
    """rms of one sample of a density held white up to rate/2."""
    if not density >= 0 or not rate > 0:
        raise ValueError(f"density {density} and rate {rate} Hz must not be negative")
    return density * math.sqrt(rate / 2)


def band_density(rms, low, high):
    """The white density that carries an in-band rms over low to high."""
    if not 0 <= low < high or not rms >= 0:
        raise ValueError(f"band {low} to {high} Hz and rms {rms} do not make a density")
    return rms / math.sqrt(high - low)


def combined(*terms):
    """rms of independent terms."""
    if any(not term >= 0 for term in terms):
        raise ValueError(f"an rms is negative or undefined: {terms}")
    return math.sqrt(sum(term * term for term in terms))


def capacitance(current, frequency, volts=1.0):
    """A capacitor's value from the magnitude of its AC current at a frequency."""
    if not frequency > 0 or not volts > 0:
        raise ValueError(f"frequency {frequency} Hz and drive {volts} V must be positive")
    value = abs(current) / (2 * math.pi * frequency * volts)
    if not value > 0:
        raise ValueError("the capacitor draws no current")
    return value
