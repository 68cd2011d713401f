"""SNDR of a -1 dBFS tone near 100 Hz over 1024 OSR-512 conversions, the model's terms from this corner's blocks."""

import math
import os
import pathlib

from benches import blocks, whole
from model import noise, spectrum
from model.loop import Modulator, Noise, Offsets, Settling
from model.netlist import capacitors

OSR = 512
CLOCK_HZ = 125e3
FRAMES = 1024
RATE_HZ = CLOCK_HZ / OSR
BAND_HZ = RATE_HZ / 2
LOW_HZ = RATE_HZ / FRAMES
# 419 is prime, so the tone's 419 periods over the record visit every phase once
TONE_HZ = 419 * RATE_HZ / FRAMES
AMPLITUDE = 10 ** (-1 / 20)
SEED = 1


def tone(frame):
    """The frame's input over VREF, one value a cycle."""
    start = frame * OSR
    return [AMPLITUDE * math.sin(2 * math.pi * TONE_HZ * (start + cycle) / CLOCK_HZ) for cycle in range(OSR)]


def main():
    temperature = noise.kelvin(float(os.environ["SIGNOFF_TEMP"]))
    caps = capacitors(whole.ROOT / "analog/integrator.spice")
    gain_db = blocks.ota_gain()
    settled = blocks.settle()
    units = blocks.unit_capacitors()
    fine_density, fine_wide = blocks.fine_noise(BAND_HZ)
    ota_band, ota_wide = blocks.ota_noise(LOW_HZ, BAND_HZ)

    # a 1.0 V step of the settle bench, rising and falling
    settling = Settling(rise=settled["rise_residue_v"] / 1.0, fall=settled["fall_residue_v"] / -1.0)

    c1 = caps.c1 * units["c1"]
    transferred = caps.c3 * units["c3"] + caps.c4 * units["c4"]
    c5 = caps.c5 * units["c5"]
    kt_c1 = noise.sampled_kt_c(c1, temperature)
    kt_c34 = noise.transferred_kt_c(transferred, c5, temperature)
    fine = noise.combined(noise.per_sample(fine_density, CLOCK_HZ), fine_wide)
    ota = noise.combined(noise.per_sample(noise.band_density(ota_band, LOW_HZ, BAND_HZ), CLOCK_HZ), ota_wide)
    # both legs' fine buffers, independent
    input_rms = noise.combined(kt_c1, fine, fine, ota)

    modulator = Modulator(caps, ota_gain=10 ** (gain_db / 20), offsets=Offsets(), settling=settling,
                          noise=Noise(input_rms=input_rms, second_rms=kt_c34, seed=SEED))
    words = []
    for frame in range(FRAMES):
        code, overrange, volts = modulator.frame(tone(frame))
        if overrange:
            raise RuntimeError(f"frame {frame} is flagged overrange (code {code})")
        words.append(volts)
    result = spectrum.tone_and_noise(words, RATE_HZ, TONE_HZ, BAND_HZ)

    # the words, for the datasheet's spectrum (doc/plots.py)
    (pathlib.Path(os.environ["SIGNOFF_DIR"]) / "words.txt").write_text("".join(f"{volts:.9f}\n" for volts in words))

    print(f"sndr_db = {result.sndr_db:.3f}")
    print(f"tone_rms_mv = {math.sqrt(result.tone_power) * 1e3:.4f}")
    print(f"noise_rms_uv = {math.sqrt(result.noise_power) * 1e6:.3f}")
    print(f"ota_gain_db = {gain_db:.3f}")
    print(f"settle_rise_ppm = {settling.rise * 1e6:.4f}")
    print(f"settle_fall_ppm = {settling.fall * 1e6:.4f}")
    print(f"c1_pf = {c1 * 1e12:.4f}")
    print(f"c34_pf = {transferred * 1e12:.4f}")
    print(f"c5_pf = {c5 * 1e12:.4f}")
    print(f"kt_c1_uv = {kt_c1 * 1e6:.3f}")
    print(f"kt_c34_uv = {kt_c34 * 1e6:.3f}")
    print(f"fine_density_nv = {fine_density * 1e9:.3f}")
    print(f"fine_wide_uv = {fine_wide * 1e6:.3f}")
    print(f"fine_uv = {fine * 1e6:.3f}")
    print(f"ota_band_uv = {ota_band * 1e6:.3f}")
    print(f"ota_wide_uv = {ota_wide * 1e6:.3f}")
    print(f"ota_uv = {ota * 1e6:.3f}")
    print(f"input_rms_uv = {input_rms * 1e6:.3f}")


if __name__ == "__main__":
    whole.command("model_sndr", main)
