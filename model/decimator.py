"""Controller arithmetic: the second-order cascade-of-integrators filter and the output word."""

WORD_BITS = 16
ACC_BITS = 18
SHIFT = 24

# K = a2 / (a1 c1) = 32/9, so the filter works on 9 acc2 + 32 acc1
K_NUMERATOR = 32
K_DENOMINATOR = 9


def frame_levels(osr):
    """M(M-1)/2, the weight of the first bit of a frame."""
    return osr * (osr - 1) // 2


def word_gain(osr):
    """G = round(2^(15 + SHIFT) / (9 M(M-1)/2)): one full scale for every OSR."""
    denominator = K_DENOMINATOR * frame_levels(osr)
    return (2 ** (15 + SHIFT) + denominator // 2) // denominator


def overrange_limit(osr):
    """|acc1| above 0.95 M flags an overloaded frame."""
    return (95 * osr) // 100


def accumulate(bits):
    """acc1 = sum of y, acc2 = sum of acc1 before each step, with y = +1 for a one."""
    acc1 = 0
    acc2 = 0
    for bit in bits:
        if bit not in (0, 1):
            raise ValueError(f"bit {bit!r} is not 0 or 1")
        acc2 += acc1
        acc1 += 1 if bit else -1
    limit = 2 ** (ACC_BITS - 1)
    if not (-limit <= acc1 < limit and -limit <= acc2 < limit):
        raise OverflowError("accumulator beyond 18 bits")
    return acc1, acc2


def frame_for(acc1, acc2, osr):
    """A frame of bits whose accumulators end at acc1 and acc2.

    With p ones at positions k, acc1 = 2p - M and acc2 = 2 S - M(M-1)/2, where S sums the weights M-1-k of the
    ones. The ones take the heaviest weights that still leave the rest reachable.
    """
    ones, odd_ones = divmod(acc1 + osr, 2)
    weight, odd_weight = divmod(acc2 + frame_levels(osr), 2)
    if odd_ones or odd_weight or not 0 <= ones <= osr:
        raise ValueError(f"no frame at OSR {osr} ends at acc1 = {acc1}, acc2 = {acc2}")
    if not ones * (ones - 1) // 2 <= weight <= ones * (2 * osr - ones - 1) // 2:
        raise ValueError(f"no frame at OSR {osr} ends at acc1 = {acc1}, acc2 = {acc2}")
    bits = []
    for position in range(osr):
        step = osr - 1 - position
        take = ones > 0 and weight - step >= (ones - 1) * (ones - 2) // 2
        if take:
            ones -= 1
            weight -= step
        bits.append(1 if take else 0)
    return bits


def word(bits, osr):
    """The frame's 16-bit word and overrange flag from its bits y[0] .. y[M-1]."""
    if len(bits) != osr:
        raise ValueError(f"a frame at OSR {osr} has {osr} bits, not {len(bits)}")
    acc1, acc2 = accumulate(bits)
    numerator = K_DENOMINATOR * acc2 + K_NUMERATOR * acc1
    scaled = (numerator * word_gain(osr) + 2 ** (SHIFT - 1)) >> SHIFT

    top = 2 ** (WORD_BITS - 1) - 1
    bottom = -(2 ** (WORD_BITS - 1))
    saturated = scaled > top or scaled < bottom
    code = min(max(scaled, bottom), top)
    overrange = abs(acc1) > overrange_limit(osr) or saturated
    return code, overrange


def code_to_volts(code, vref=1.0):
    """Differential input that a word stands for: full scale 2^15 is VREF."""
    if not isinstance(code, int):
        raise TypeError("a word is an integer")
    if not -(2 ** 15) <= code < 2 ** 15:
        raise ValueError(f"{code} is no 16-bit word")
    return code / 2 ** 15 * vref
