"""Converter offset in shorted-input mode at OSR 512, from the block offsets of this sample."""

from benches import blocks, whole
from model.loop import Leg, Modulator, Offsets
from model.netlist import capacitors

OSR = 512

# the settle deck costs about 150 s a run, too much for every sample, so the coarse buffer's share is bounded
# by the settling row instead: at most 50 uV is left of a 1.0 V step, so at most 5e-5 of any precharge error
COARSE_SHARE = 50e-6 / 1.0


def main():
    gain_db = blocks.ota_gain()
    fine = blocks.fine_legs()
    coarse_p, coarse_n = blocks.coarse_legs()
    int1, int2 = blocks.ota_pair()
    trip = blocks.comparator()

    fine_p, chopped_p = blocks.chopped(*fine["p"])
    fine_n, chopped_n = blocks.chopped(*fine["n"])
    offsets = Offsets(positive=Leg(fine_p, chopped_p, coarse_p), negative=Leg(fine_n, chopped_n, coarse_n),
                      coarse_share=COARSE_SHARE, int1=int1, int2=int2, comparator=trip)
    modulator = Modulator(capacitors(whole.ROOT / "analog/integrator.spice"), ota_gain=10 ** (gain_db / 20),
                          offsets=offsets)

    # the shorted mux puts VREF on both buffer inputs, so the differential input is zero
    code, overrange, volts = modulator.convert(0.0, OSR)
    if overrange:
        raise RuntimeError(f"the shorted-input frame is flagged overrange (code {code})")

    print(f"ota_gain_db = {gain_db:.3f}")
    print(f"code = {code}")
    print(f"offset_mv = {abs(volts) * 1e3:.4f}")
    print(f"signed_offset_mv = {volts * 1e3:.4f}")
    # the chopped parts cancel in this mean, and the frame leaves only 4/(M-1) of them
    print(f"input_referred_mv = {offsets.input(0) * 1e3:.4f}")
    print(f"fine_p_uv = {fine_p * 1e6:.3f}")
    print(f"fine_n_uv = {fine_n * 1e6:.3f}")
    print(f"fine_p_chopped_uv = {chopped_p * 1e6:.3f}")
    print(f"fine_n_chopped_uv = {chopped_n * 1e6:.3f}")
    print(f"coarse_p_mv = {coarse_p * 1e3:.4f}")
    print(f"coarse_n_mv = {coarse_n * 1e3:.4f}")
    print(f"int1_mv = {int1 * 1e3:.4f}")
    print(f"int2_mv = {int2 * 1e3:.4f}")
    print(f"comparator_mv = {trip * 1e3:.4f}")


if __name__ == "__main__":
    whole.command("model_offset", main)
