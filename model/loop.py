"""The second-order CIFB loop of the modulator, cycle by cycle.

Both integrators are delaying and share one clock:

    v1[n+1] = p1 v1[n] + g1 (b1 (u[n] + e[n]) - a1 y[n])
    v2[n+1] = p2 v2[n] + g2 (c1 v1[n] - a2 y[n] - (c1 + a2) o2 + q2[n])
    y[n]    = sign(v2[n] - t)

with u and v normalised to VREF.  An ideal OTA gives p = g = 1.  A finite DC gain A leaks each
integrator through charge sharing at its summing node:

    g = 1 / (1 + (1 + Cs/Ci + Cp/Ci) / A)
    p = g (1 + (1 + Cp/Ci) / A)

where Cs is every capacitor that dumps into the node in PH2 and Ci the integrating one.

The error e[n] on the sample that C1 takes is, per cycle,

    e[n] = (f_p - f_n) + s[n] (h_p - h_n) + k (c_p - c_n) - o1 + (r_p[n] - r_n[n]) + q1[n]

where f is each leg's fine buffer offset averaged over both chopper states, h half the difference
between its two states and s[n] = +1 or -1 the state of CH in cycle n, c each coarse buffer's offset
and k the share of it that the fine buffer leaves on SAMP, and r the settling residue of the leg.
Every offset is the block's own, as its bench defines it: output less input for a buffer, INP less
INN at balance for an OTA, the differential trip point t for the comparator.  The top plates of C1 and
C3 sample VOCM, so in PH2 each summing node sits at VOCM plus its OTA's offset; o1 thus adds to the
input unreduced, and o2 to int2's input through C3 and C4 together.  The noise terms q1 (referred to
the input) and q2 (at int2's input) are drawn per cycle from a seeded generator.
"""

from dataclasses import dataclass, field

import numpy as np

from . import decimator

VCM = 1.0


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


@dataclass(frozen=True)
class Leg:
    """One input leg's offsets in volts."""
    fine: float = 0.0
    fine_chopped: float = 0.0
    coarse: float = 0.0


@dataclass(frozen=True)
class Offsets:
    """Block offsets in volts, each with the sign its bench measures."""
    positive: Leg = Leg()
    negative: Leg = Leg()
    coarse_share: float = 0.0
    int1: float = 0.0
    int2: float = 0.0
    comparator: float = 0.0

    def input(self, chopper):
        """e[n] without settling and noise, for CH = chopper (+1 or -1)."""
        p, n = self.positive, self.negative
        return ((p.fine - n.fine) + chopper * (p.fine_chopped - n.fine_chopped)
                + self.coarse_share * (p.coarse - n.coarse) - self.int1)


@dataclass(frozen=True)
class Settling:
    """Error left on a leg's SAMP at the end of PH1, signed, per volt of the step that PH1 began with."""
    rise: float = 0.0
    fall: float = 0.0

    def residue(self, step):
        return step * (self.rise if step > 0 else self.fall)


@dataclass(frozen=True)
class Noise:
    """Per-cycle rms in volts: q1 referred to the input, q2 at int2's input."""
    input_rms: float = 0.0
    second_rms: float = 0.0
    seed: int = 1


def chopper_state(cycle):
    """CH during the sample of cycle n of a frame: bit 2 of n, as the controller's chop register drives it."""
    return 1 if (cycle >> 2) & 1 else -1


@dataclass
class Modulator:
    capacitors: Capacitors = field(default_factory=Capacitors)
    ota_gain: float = float("inf")
    comparator_offset: float = 0.0
    offsets: Offsets = field(default_factory=Offsets)
    settling: Settling = field(default_factory=Settling)
    noise: Noise = field(default_factory=Noise)

    def __post_init__(self):
        self.generator = np.random.default_rng(self.noise.seed)
        self.last_decision = 1

    def integrators(self):
        caps = self.capacitors
        first = Integrator(caps.c1, caps.c2, self.ota_gain)
        second = Integrator(caps.c3 + caps.c4, caps.c5, self.ota_gain)
        return first, second

    def run(self, inputs, vref=1.0):
        """Bits y[0] .. y[N-1] and the states after the last cycle, from zero states.

        The DAC level that C1 held before cycle 0 is that of the last decision of the previous run.
        """
        caps = self.capacitors
        first, second = self.integrators()
        offsets = self.offsets
        threshold = (offsets.comparator - self.comparator_offset) / vref
        second_offset = (caps.c1_coefficient + caps.a2) * offsets.int2 / vref
        count = len(inputs)
        input_noise = self.generator.normal(0.0, self.noise.input_rms, count) if self.noise.input_rms else np.zeros(count)
        second_noise = self.generator.normal(0.0, self.noise.second_rms, count) if self.noise.second_rms else np.zeros(count)
        v1 = 0.0
        v2 = 0.0
        previous = self.last_decision
        bits = []
        for cycle, u in enumerate(inputs):
            # each leg's SAMP starts PH1 from the DAC level that its C1 took in the PH2 before
            positive_step = VCM + u * vref / 2 - (vref if previous > 0 else 0.0)
            negative_step = VCM - u * vref / 2 - (0.0 if previous > 0 else vref)
            residue = self.settling.residue(positive_step) - self.settling.residue(negative_step)
            error = (offsets.input(chopper_state(cycle)) + residue + input_noise[cycle]) / vref

            y = 1 if v2 - threshold >= 0 else -1
            bits.append(1 if y > 0 else 0)
            v1, v2 = (first.pole * v1 + first.charge_gain * (caps.b1 * (u + error) - caps.a1 * y),
                      second.pole * v2 + second.charge_gain * (caps.c1_coefficient * v1 - caps.a2 * y
                                                               - second_offset + second_noise[cycle] / vref))
            previous = y
        self.last_decision = previous
        return bits, v1, v2

    def frame(self, inputs, vref=1.0):
        """One incremental conversion of the inputs over VREF, one a cycle: the word, its flag, the volts it reads."""
        bits, _, _ = self.run(inputs, vref)
        code, overrange = decimator.word(bits, len(inputs))
        return code, overrange, decimator.code_to_volts(code, vref)

    def convert(self, volts, osr, vref=1.0):
        """One incremental conversion of a DC input: the word, its flag, and the volts it reads."""
        return self.frame([volts / vref] * osr, vref)
