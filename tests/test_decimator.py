import pytest

from model import decimator


def test_word_gain_matches_full_scale():
    assert decimator.word_gain(512) == 466946
    assert decimator.word_gain(128) == 7515253


def test_code_to_volts_scale_and_sign():
    assert decimator.code_to_volts(16384) == 0.5
    assert decimator.code_to_volts(-24576) == -0.75
    assert decimator.code_to_volts(24576, vref=1.2) == pytest.approx(0.9)


@pytest.mark.parametrize("bad", [32768, -32769, 1.5])
def test_code_to_volts_refuses_non_words(bad):
    with pytest.raises((ValueError, TypeError)):
        decimator.code_to_volts(bad)


def test_accumulators_weight_early_bits_most():
    # acc2 weights y[n] by M-1-n
    acc1, acc2 = decimator.accumulate([1, 0, 0, 0])
    assert (acc1, acc2) == (-2, 3 - 1 - 2)
    acc1, acc2 = decimator.accumulate([0, 0, 0, 1])
    assert (acc1, acc2) == (-2, -3 - 2 - 1)


def test_all_ones_saturates_and_flags():
    code, overrange = decimator.word([1] * 128, 128)
    assert code == 32767 and overrange
    code, overrange = decimator.word([0] * 512, 512)
    assert code == -32768 and overrange


def test_alternating_frame_reads_small_positive():
    # acc1 = 0, acc2 = M/2: num = 9 M/2
    code, overrange = decimator.word([1, 0] * 64, 128)
    assert code == (9 * 64 * 7515253 + 2 ** 23) >> 24
    assert not overrange


def test_first_and_last_bit_move_the_word_by_their_weights():
    base = [1, 0] * 64
    first = [0] + base[1:]
    last = base[:-1] + [1]
    code_base, _ = decimator.word(base, 128)
    code_first, _ = decimator.word(first, 128)
    code_last, _ = decimator.word(last, 128)
    # y[0] carries 9 (M-1) + 32, y[M-1] only 32, in units of 2 G / 2^24
    step = 2 * 7515253 / 2 ** 24
    assert code_base - code_first == pytest.approx((9 * 127 + 32) * step, abs=1)
    assert code_last - code_base == pytest.approx(32 * step, abs=1)


def test_frame_length_must_match_osr():
    with pytest.raises(ValueError):
        decimator.word([1, 0] * 64, 512)
    with pytest.raises(ValueError):
        decimator.word([1, 2] * 64, 128)


def test_overrange_threshold():
    # |acc1| = 122 > 121 at M = 128: 125 ones and 3 zeros
    code, overrange = decimator.word([0, 1, 0] + [1] * 124 + [0], 128)
    assert overrange
    assert code == 32485
    # |acc1| = 116 and no saturation
    code, overrange = decimator.word([0] * 4 + [1, 0] * 2 + [1] * 120, 128)
    assert (code, overrange) == (28432, False)


# accumulators that round to either side of both saturation edges, with |acc1| inside the overrange limit
EDGES = [
    (128, 104, 7758, 32767),
    (128, 108, 7744, 32768),
    (128, -108, -7744, -32768),
    (128, -112, -7730, -32769),
    (512, 434, 129268, 32767),
    (512, 434, 129272, 32768),
    (512, -486, -129088, -32768),
    (512, -486, -129092, -32769),
]


@pytest.mark.parametrize("osr, acc1, acc2, rounded", EDGES)
def test_saturation_edges(osr, acc1, acc2, rounded):
    bits = decimator.frame_for(acc1, acc2, osr)
    assert len(bits) == osr
    assert decimator.accumulate(bits) == (acc1, acc2)
    assert abs(acc1) <= decimator.overrange_limit(osr)
    code, overrange = decimator.word(bits, osr)
    assert code == min(max(rounded, -32768), 32767)
    assert overrange == (rounded in (32768, -32769))


def test_frame_for_reaches_both_ends():
    assert decimator.frame_for(128, 128 * 127 // 2, 128) == [1] * 128
    assert decimator.frame_for(-512, -512 * 511 // 2, 512) == [0] * 512
    assert decimator.frame_for(-2, 3 - 1 - 2, 4) == [1, 0, 0, 0]
    assert decimator.frame_for(-2, -3 - 2 - 1, 4) == [0, 0, 0, 1]


@pytest.mark.parametrize("acc1, acc2", [(3, 0), (0, 1), (130, 0), (0, 8130), (126, -8000)])
def test_frame_for_refuses_unreachable_accumulators(acc1, acc2):
    with pytest.raises(ValueError):
        decimator.frame_for(acc1, acc2, 128)
