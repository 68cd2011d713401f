"""The second-order CIFB loop of the modulator, cycle by cycle.

Both integrators are delaying and share one clock:

    v1[n+1] = p1 v1[n] + g1 (b1 u[n] - a1 y[n])
    v2[n+1] = p2 v2[n] + g2 (c1 v1[n] - a2 y[n])
    y[n]    = sign(v2[n] + offset)

with u and v normalised to VREF.  An ideal OTA gives p = g = 1.  A finite DC gain A leaks each
integrator through charge sharing at its summing node:

    g = 1 / (1 + (1 + Cs/Ci + Cp/Ci) / A)
    p = g (1 + (1 + Cp/Ci) / A)

where Cs is every capacitor that dumps into the node in PH2 and Ci the integrating one.
"""

from dataclasses import dataclass, field

from . import decimator


@dataclass(frozen=True)
class Capacitors:
    """Unit counts per side, exactly as drawn."""
    c1: int = 9
    c2: int = 80
    c3: int = 45
    c4: int = 18
    c5: int = 100

    @property
    def a1(self):
        return self.c1 / self.c2

    @property
    def b1(self):
        return self.c1 / self.c2

    @property
    def c1_coefficient(self):
        return self.c3 / self.c5

    @property
    def a2(self):
        return self.c4 / self.c5


@dataclass(frozen=True)
class Integrator:
    sampling: float
    integrating: float
    gain: float = float("inf")
    parasitic: float = 0.0

    @property
    def charge_gain(self):
        if self.gain == float("inf"):
            return 1.0
        loss = (1 + (self.sampling + self.parasitic) / self.integrating) / self.gain
        return 1 / (1 + loss)

    @property
    def pole(self):
        if self.gain == float("inf"):
            return 1.0
        return self.charge_gain * (1 + (1 + self.parasitic / self.integrating) / self.gain)


@dataclass
class Modulator:
    capacitors: Capacitors = field(default_factory=Capacitors)
    ota_gain: float = float("inf")
    comparator_offset: float = 0.0

    def integrators(self):
        caps = self.capacitors
        first = Integrator(caps.c1, caps.c2, self.ota_gain)
        second = Integrator(caps.c3 + caps.c4, caps.c5, self.ota_gain)
        return first, second

    def run(self, inputs):
        """Bits y[0] .. y[N-1] and the states after the last cycle, from zero states."""
        caps = self.capacitors
        first, second = self.integrators()
        v1 = 0.0
        v2 = 0.0
        bits = []
        for u in inputs:
            y = 1 if v2 + self.comparator_offset >= 0 else -1
            bits.append(1 if y > 0 else 0)
            v1, v2 = (first.pole * v1 + first.charge_gain * (caps.b1 * u - caps.a1 * y),
                      second.pole * v2 + second.charge_gain * (caps.c1_coefficient * v1 - caps.a2 * y))
        return bits, v1, v2

    def convert(self, volts, osr, vref=1.0):
        """One incremental conversion of a DC input: the word, its flag, and the volts it reads."""
        bits, _, _ = self.run([volts / vref] * osr)
        code, overrange = decimator.word(bits, osr)
        return code, overrange, decimator.code_to_volts(code, vref)
