"""The linearised loop on the netlist's capacitor counts against the specification's NTF and STF."""

from benches import whole
from model import linear
from model.loop import Modulator
from model.netlist import capacitors


def main():
    caps = capacitors(whole.ROOT / "analog/integrator.spice")
    result = linear.fit(Modulator(caps))
    print(f"k = {result.k:.5f}")
    print(f"d1 = {result.denominator[1]:.5f}")
    print(f"d0 = {result.denominator[2]:.5f}")
    print(f"ntf_error = {result.ntf_error:.6f}")
    print(f"stf_error = {result.stf_error:.6f}")


if __name__ == "__main__":
    whole.command("model_ntf", main)
