import pytest

from benches import measure


def test_figures_reads_name_value_lines():
    text = "Circuit: x\ncode = 24576\nivdda_ua = 812.5\nnoise line\n"
    assert measure.figures(text, ["code"]) == {"code": 24576.0, "ivdda_ua": 812.5}


@pytest.mark.parametrize("text", ["code = nan\n", "code = 12,5\n", "code = inf\n"])
def test_figures_refuses_garbled_values(text):
    with pytest.raises(ValueError):
        measure.figures(text)


def test_figures_refuses_a_missing_figure():
    with pytest.raises(ValueError):
        measure.figures("ivdda_ua = 1\n", ["code"])


def test_word_bit_order_and_sign():
    low, high = 0.0, 1.2
    levels = [low] * 16
    levels[0] = high
    assert measure.word(levels, 1.2) == 1
    levels = [low] * 16
    levels[15] = high
    assert measure.word(levels, 1.2) == -32768
    # 24576 = 0x6000: bits 13 and 14
    levels = [low] * 16
    levels[13] = levels[14] = high
    assert measure.word(levels, 1.2) == 24576


def test_word_refuses_a_middle_level_and_a_short_bus():
    with pytest.raises(ValueError):
        measure.word([0.6] + [0.0] * 15, 1.2)
    with pytest.raises(ValueError):
        measure.word([0.0] * 15, 1.2)


def test_error_in_millivolts_is_a_magnitude():
    assert measure.error_mv(0.7483, 0.75) == pytest.approx(1.7)
    assert measure.error_mv(0.75, 0.7483) == pytest.approx(1.7)
